* ==============================================================================
* parts.spice   testbench parts around the GURNA channel
* ==============================================================================

* ------------------------------------------------------------------------------
* Transducer element
* ------------------------------------------------------------------------------
* Off-chip piezo element in Butterworth-Van Dyke form, series resonant at 5 MHz.
* The deck places the echo source from drive to ground. Set noisy=0 to drop the
* motional resistor's thermal noise, for runs that need the LNA's noise alone.
* The second port is named ground, not gnd, because ngspice ties every node
* called gnd to node 0, even a subcircuit port.
*
*   C0   clamped capacitance     5 pF
*   Rm   motional resistance     10 kOhm
*   Lm   motional inductance     0.81 mH
*   Cm   motional capacitance    1.25 pF

.subckt bench_transducer pin ground drive noisy=1
c0       pin         ground      5p
rm       pin         motional_r  10k      noisy={noisy}
lm       motional_r  motional_l  0.81m
cm       motional_l  drive       1.25p
.ends bench_transducer

* ------------------------------------------------------------------------------
* Sampler
* ------------------------------------------------------------------------------
* One track-and-hold switch of the receive ADC, tracking while gate is high.
* The hold cap has its top plate on hold and its bottom plate (metal3) on vss.
*
*   switch   nfet_01v8      W = 10 um, L = 0.15 um
*   hold     cap_mim_m3_1   22.21 x 22.21 um, 1.00 pF at nominal

.subckt bench_sampler in hold gate vss
xswitch  in    gate  hold  vss  sky130_fd_pr__nfet_01v8  W=10 L=0.15 nf=1
+        ad=2.9  as=2.9  pd=20.58  ps=20.58  nrd=0.029  nrs=0.029  sa=0 sb=0 sd=0
xhold    hold  vss   sky130_fd_pr__cap_mim_m3_1  W=22.21 L=22.21
.ends bench_sampler

* ------------------------------------------------------------------------------
* Sampler clock driver
* ------------------------------------------------------------------------------
* Two inverters between the deck's 40 MHz pulse and the gates of both samplers.
* Into those two gates the 10 to 90 % edges are 37 to 65 ps at every corner.
*
*   first    nfet_01v8 W = 1 um, pfet_01v8 W = 2 um
*   second   nfet_01v8 W = 4 um, pfet_01v8 W = 8 um (2 fingers each)

.subckt bench_clock vdd vss clk_in clk_out
xn1      clk_b    clk_in  vss   vss  sky130_fd_pr__nfet_01v8  W=1 L=0.15 nf=1
+        ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
xp1      clk_b    clk_in  vdd   vdd  sky130_fd_pr__pfet_01v8  W=2 L=0.15 nf=1
+        ad=0.58  as=0.58  pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0
xn2      clk_out  clk_b   vss   vss  sky130_fd_pr__nfet_01v8  W=4 L=0.15 nf=2
+        ad=0.58  as=1.16  pd=4.58  ps=9.16  nrd=0.0725  nrs=0.0725  sa=0 sb=0 sd=0
xp2      clk_out  clk_b   vdd   vdd  sky130_fd_pr__pfet_01v8  W=8 L=0.15 nf=2
+        ad=1.16  as=2.32  pd=8.58  ps=17.16  nrd=0.03625  nrs=0.03625  sa=0 sb=0 sd=0
.ends bench_clock

* ------------------------------------------------------------------------------
* Sampler pair
* ------------------------------------------------------------------------------
* One sampler on each output and their clock driver, on a supply of its own so
* that the channel's power leaves the clock out. The holds are hold_p and
* hold_n inside. Each output reaches its sampler through about 100 um of
* metal2 beyond the tile's edge, at about 0.1 fF/um to the substrate.

.subckt bench_samplers vdd_clock vss outp outn clock_in
xclock     vdd_clock vss clock_in clock       bench_clock
croute_p   outp vss                           10f
croute_n   outn vss                           10f
xsample_p  outp hold_p clock vss              bench_sampler
xsample_n  outn hold_n clock vss              bench_sampler
.ends bench_samplers

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------
* The chip's shared PTAT reference as seen by one channel. A PTAT voltage across
* a kit resistor sets the current, and an ideal 1:1 mirror pulls the same
* current from vdd into ibias. The voltage gives exactly 10 uA at 27 C through
* the resistor's nominal value, so the current follows the resistor's corner
* and temperature coefficient.
*
*   vptat    440.362 mV x T / 300.15 K
*   rset     res_high_po   W = 1.41 um, L = 190 um, 44.036 kOhm at tt and 27 C
*   mirror   F element     gain 1

.subckt bench_reference vdd vss ibias
bptat    ptat    vss      v = 0.44036203 * (temper + 273.15) / 300.15
xrset    ptat    sense    vss  sky130_fd_pr__res_high_po  W=1.41 L=190
vsense   sense   vss      0
fmirror  vdd     ibias    vsense  1
.ends bench_reference
