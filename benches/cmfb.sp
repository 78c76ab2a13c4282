* GURNA cmfb testbench, OTA transconductance
* ==============================================================================
* cmfb.sp   OTA transconductance from the output common mode
* ==============================================================================

.include build/xschem/gurna_bias.spice
.include benches/parts.spice

* ------------------------------------------------------------------------------
* Amplifier and its bias
* ------------------------------------------------------------------------------
* Both outputs follow the bias cell's vcm, which puts the pair's two gates at
* the corner's own level. miller is tied to vload as in the channel, and vload
* is held below the diode level to keep M2 and M4 saturated at every corner.

xdut      vdd 0 out out vcm junction vload vload itail       gurna_cmfb
xbias     vdd 0 ibias inb vgate vsinkb vcm itail 0           gurna_bias
xref      vdd 0 ibias                                        bench_reference
vdd       vdd 0 {vdd}

ecopy     copy 0 vcm 0 1
vdrive    out copy dc 0 ac 1
vjunction junction 0 0.4
vload     vload 0 0.5

.control
ac lin 1 100k 100k
let gm = 1e6 * mag(i(vload)) / mag(v(out))
echo "gm_us = $&gm"
.endc
.end
