.. ==============================================================================
.. datasheet.rst   GURNA receive LNA datasheet
.. ==============================================================================

GURNA receive LNA
=================

1. Description
--------------

GURNA is the per-channel receive low-noise amplifier of a 2D-array ultrasound
beamformer on SKY130 at 1.8 V. One bias current runs through an inductorless
current-reuse stack. A source follower in deep n-well buffers the transducer
element and is AC-coupled through MIM capacitors to one gate of an NMOS
differential pair, whose tail is the follower's drain. pfet_01v8 current
sources load the pair, and a five-transistor OTA holds the output common mode
through res_high_po averaging resistors, which also set the high-range gain.
A res_high_po shunt between the outputs, closed at its midpoint by a
transmission gate, selects the low range from one pin.

The features are listed below.

- Two gain ranges from one CMOS pin: 18 dB for weak deep echoes and 10 dB for
  near-field returns.
- Low second harmonic, with the pair and loads drawn in common centroid.
- About 0.55 mW at 1.8 V with the reference current, within 0.65 mW.
- 1.62 to 1.98 V supply, 0 to 85 C.
- Drives one NMOS sampling switch into 1 pF on each output at 40 MHz.
- The whole channel drawn as one 150 x 150 um tile, half a wavelength at
  5 MHz, with its input pad at the centre, and judged after extraction; a
  Verilog-A model, fitted per corner from block runs, carries the long
  harmonic sweeps.

2. Pins and block diagram
-------------------------

The pins of gurna_lna are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description and level
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground and substrate
   * - in
     - input
     - transducer element, DC-biased inside at about 0.9 V through 1.2 MOhm
   * - outp, outn
     - output
     - differential output, common mode 0.63 V (slow_cold) to 0.81 V (fast_hot)
       in the high range and about 38 mV lower in the low range
   * - low_range
     - input
     - CMOS level from the same supply; high selects the 10 dB range, low the
       18 dB range
   * - blank
     - input
     - CMOS level from the same supply; high during transmit and the element's
       ring-down, low to receive (section 5.5)
   * - ibias
     - input
     - reference current into the pin, 10 uA at 27 C from a PTAT source (section
       5.1); the pin sits at about 0.73 V

The channel and its cells are shown below.

.. code-block:: text

    vdd ──────────┬──────────────────────────────────┬──────────
              M5 load ◄────────── vload ─────────── M6 load
                  │                                  │
     outn ────────┼──Ravg──┬── vsense ──┬──Ravg─────┼──────── outp
                  │        └─► OTA ◄── vcm + junction (Cp)
                  │        Cm from vsense to the load gates
                  ├──Rsh/2──── TG (low_range) ──Rsh/2┤
                  │                                  │
         g1 ──────┤ M1                           M2 ├────── g2 ──Rb── vgate, Cg2
         │        └─────────────── junction ─────────┘
    vgate─Rb                          │
         Cc                    MF follower, deep n-well
         └──────────── source ────────┤  gate = in ◄── transducer
                                  MK sink ◄── vsink (filtered)
    vss ──────────────────────────────┴──────────────────────────

The cells are gurna_core (MK with its replica MKR, MF, M1, M2, M5, M6, Cc,
the gate networks, the vsink filter, the blanking switches with their buffer
and receive latch, and the deep n-well's supply filter), gurna_cmfb (Ravg,
the OTA, Cm and the reference from vcm and the junction), gurna_range (the
shunt halves, the transmission gate and its buffer) and gurna_bias (the
mirror from ibias, the replicas for in, vgate and vcm, and the current that
feeds the sink replica).

3. Electrical characteristics
-----------------------------

The characteristics below hold from 1.62 to 1.98 V and 0 to 85 C with the
testbench surroundings of every run: the transducer element (5 pF with a
motional branch of 10 kOhm, 0.81 mH and 1.25 pF), a 10/0.15 um nfet_01v8
sampler into a 1 pF MIM on each output, clocked at 40 MHz by two inverters
with real edges, and the PTAT reference of section 5.1. Gains, amplitudes and
noise are referred to the input pin. HD2 is read on the continuous
differential output, with the samplers clocked from the channel's supply. The
outputs also carry a common-mode tone at the signal frequency, which NMOS
samplers mix into the held samples, so there HD2 misses -40 dBc at 1.62 V and
85 C. Min and Max are over the four locked corners (tt, slow_cold, slow_hot
and fast_hot, with their samples where a row has them), Typ is tt (the median
of its samples for a mismatch row), and Crossings is the worst over the
crossings of section 3.2. The column From says which view gave each figure.

The table is written by ``python3 -m gurna.datasheet`` (``make tables``)
from the clean-clone CI run of commit 321f05c (``.ci/run``, in which gurna
ended SIGNOFF OPEN on the pending row psrr_mismatch alone and every other
configuration SIGNOFF PASS) and from ``make crossings`` at commit 3825f1d.
Every transistor figure is from the four cells extracted alone, with the
routes between them taken from the drawn tile, and the model rows compare
the model with them. The flat tile's own rows are given in section 6.

.. include:: datasheet_characteristics.rst

3.1 Power
~~~~~~~~~

Power is the supply current averaged over the echo bench's whole transient,
with the reference current counted as drawn from vdd and the sampler clock on
a supply of its own. Its limit (0.65 mW) holds at the typical corner. At
fast_hot the supply is 1.98 V and the PTAT reference gives more current into
low resistors, so the channel takes 0.81 mW there. The power at every corner
is given in the following table.

.. include:: datasheet_power.rst

3.2 Crossings
~~~~~~~~~~~~~

The locked corners pair slow transistors with high resistors and fast ones
with low resistors. Five crossings pair each process with the other end of
the supply, temperature or resistor range, and every block's shortest bench
runs there by ``make crossings`` (doc/crossings.rst). Two of them stay in CI
with the row that came closest to its limit: HD2 on mismatch in the low range
with slow transistors at 0 C, 1.62 V and low resistors, and the high range's
echo gain with fast transistors at 85 C, 1.62 V and low resistors.

4. Typical curves
-----------------

The curves below are drawn by gurna/figures.py (``make datasheet``) and
gurna/sweeps.py (``make sweeps``) from the run folders that each caption
names. Every transistor curve is from the four cells extracted, with the
routes from the tile, in the same testbench surroundings as section 3.

4.1 Gain against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~

The differential gain from the pin in both ranges at the four locked corners
(curves bench, ``make datasheet`` at commit 3d0811c) is shown below.
The gain falls by a few tenths of a dB from 100 kHz to 5 MHz, most in the
high range at slow_hot, and the high range rolls off first because its outputs
see the larger resistance.

.. image:: datasheet_gain.png

4.2 Second harmonic
~~~~~~~~~~~~~~~~~~~

HD2 against the input amplitude at 5 MHz and against frequency at the
specification's amplitudes is shown below (model lines and extracted
transistor checkpoints, ``make sweeps`` at commit 9d99fa1, table in
doc/sweeps.rst). The dotted lines mark the amplitude at which the levels
bench shows a stacked device leaving saturation (86 to 94 mVpp in the high
range and 135 to 157 mVpp in the low range), past which only transistor
points are given. The model agrees with 9 of the 14 checkpoints below the
marks within 3 dB and misses 5 by 3.4 to 12.4 dB, near HD2 notches and below
the high range's full input (section 7.4), so where they differ the
transistor points are the figures to use.

.. image:: hd2_sweeps.png

4.3 Input noise density
~~~~~~~~~~~~~~~~~~~~~~~

The input-referred noise density in the high range from 100 kHz to 100 MHz,
from .noise with the samplers held tracking (``make datasheet`` at commit
3d0811c), is shown below. ngspice has no periodic noise
analysis, so with the samplers clocked these curves are an estimate. The
flicker noise of the pair and the follower lifts the density to about
60 nV/rtHz at 100 kHz, while from 3 to 100 MHz it stays between 10 and
12.5 nV/rtHz. The shaded band is the 1 to 10 MHz average of the noise row.

.. image:: datasheet_noise.png

4.4 Common-mode loop
~~~~~~~~~~~~~~~~~~~~

The loop gain and phase of the common-mode loop at tt, read by the Tian probe
between the CMFB output and the load gates in both ranges with the samplers
tracking and holding (cmloop bench, ``make datasheet`` at commit
3d0811c), are shown below.

.. image:: datasheet_cmloop.png

4.5 Echo record
~~~~~~~~~~~~~~~

The held samples of the typical echo run (``make echo``, echo bench at tt)
are shown below over the whole record: a Hann-windowed 5 MHz burst of 60 mVpp
at the pin in the high range, then 100 mVpp in the low range after low_range
rises at 5 us.

.. image:: datasheet_echo_tt.png

4.6 Offset
~~~~~~~~~~

The untrimmed offset at the pair's gates over the 30 mismatch samples at tt
(offset bench, ``make datasheet`` at commit 3d0811c) is shown below.

.. image:: datasheet_offset.png

5. Application notes
--------------------

5.1 Reference current
~~~~~~~~~~~~~~~~~~~~~

The channel takes 10 uA at 27 C into ibias from the chip's shared bias
generator, which drives a PTAT voltage across a res_high_po resistor of the
same die. The benches model it as 440.36 mV x T / 300.15 K across a
W = 1.41 um, L = 190 um res_high_po (44 kOhm at tt), mirrored 1:1 into the
pin. Every level inside is a replica current in resistors of the same kind,
so the levels do not follow the resistor corner, while the current and with
it every saturation voltage does. The transconductance then tracks the
averaging resistors closely enough to hold the gain within its window. With a
fixed 10 uA the low range's gain would reach 7.42 dB at fast_hot and miss its
8 dB floor (``make review``, schematic, commit 2e36a61).

5.2 Range switching
~~~~~~~~~~~~~~~~~~~

low_range is buffered inside gurna_range, so it can come straight from
logic on the same supply. It closes the transmission gate between the two
shunt halves, and it also lowers vcm by about 38 mV in the bias cell, because
the low range keeps its best HD2 at a lower output common mode. The CMFB
reference follows vcm through 2 MOhm and 3.2 pF, so the output common mode
settles with a time constant of about 6.4 us after low_range changes, while
the differential gain changes within a clock period. The echo bench switches
the range 2 us before its low-range burst.

5.3 Start-up
~~~~~~~~~~~~

After a 1 us supply ramp both outputs come within 10 mV of their operating
point within 100 us at every corner (row startup). The gate networks of in,
g1 and g2 (1.2 MOhm each) and the vsink filter (300 kOhm) set the time. The
startup bench prints a settling time past its 200 us record where the outputs
never settle, and it also holds the settled output common mode within 50 mV
of vcm (row startup_level), because a loop with its sense inverted can
settle to a latched state that op also finds. With the CMFB's sense
inverted, that figure reads 790 to 1,130 mV over the corners (startup
bench, schematic, commit 22568e9).

blank must be low while the supply rises. Driven from logic on the same
supply, blank is still low when the receive latch decides, so the latch sets
and blank acts from power-up. The channel then settles only after blank falls,
and start-up with blank high fails the 100 us of row startup_blank at the slow
corners, whose figures are for blank rising with the supply through 1 kOhm.

5.4 Input coupling
~~~~~~~~~~~~~~~~~~

The element connects straight to in. The pin is biased inside at about 0.9 V
through 1.2 MOhm from a follower replica, which MI opens while blank is high,
so the element must carry no DC path of its own. The input capacitance is set by the follower's gate
(200/1 um) and is part of the model (section 7). The follower drives g1
through 7.2 pF (Cc), and g2 is held at the same DC level through its own
1.2 MOhm and a 7.3 pF MOS capacitor, so the coupling corner lies near 20 kHz.

5.5 Transmit blanking
~~~~~~~~~~~~~~~~~~~~~

After every transmit pulse the T/R switch lets about 1 Vpp of the pulse
reach the pin. blank must be high from before the pulse reaches the element
until its ring-down has died away, and the channel receives again within
2 us after blank falls (row recovery_blank). The timing is given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Interval
     - Value
     - Note
   * - blank high before the pulse
     - at least 0.2 us
     - the switches settle within a few ns
   * - blank high after the pulse ends
     - at least 1.5 us
     - the element rings down with 2 Lm / Rm = 0.162 us, so the pin's
       residual is about 0.13 mV by then
   * - blank during start-up
     - low
     - driven from logic on the same supply, blank acts from power-up, and
       the channel settles only after it falls (section 5.3)
   * - recovery after blank falls, to within 1 mV
     - at most 2 us
     - at most 0.0012 us at every corner and 0 us on every mismatch sample
       in the CI run (section 3); only the edge of blank itself, for about
       1 ns, exceeds 1 mV

The recovery bench's figures in the closing CI run named in section 3 are
given in the following table, at the locked corners and on the worst of the
30 samples at tt: blank_us is the time from blank's fall until the
differential output stays within 1 mV of its level before the burst,
pin_residual_mv the pin's residual when blank falls, and pedestal_mv the
output step that a toggle of blank with no burst leaves.

.. include:: datasheet_blank.rst

The blind time after a pulse is therefore the pulse, the 1.5 us of
ring-down and the recovery. While blank is high the core does four things,
each through a switch drawn in the core with a half-size dummy that takes
its charge when it opens:

- MG joins g1 to g2, and MR1 and MR2 open the gate networks from vgate, so
  the two gates float on Cc and MC2 and the burst leaves no net charge on Cc;
- MI opens the pin's 1.2 MOhm from its bias, because the burst's asymmetric
  swing would otherwise pump charge through it (design notes, note 22);
- MK2 ties vsink to its replica, and MS lifts MC3 (22 of the 27 pF on vsink)
  off vss, so the charge that the burst couples onto the sink's gate settles
  before blank falls (note 24);
- the buffer inside the core makes both phases of blank for these switches.

Receive power is unchanged, since every switch is static while blank is low.
The deep n-well's supply filter (section 5.6) is not switched.

A 1 Vpp, 1 us, 5 MHz burst at the pin under blank is shown below (recovery
bench, ``make datasheet`` at commit 3d0811c, every cell extracted, routes
from the tile). During blank the output still swings, because
MG joins the gates with kOhms against 7 pF, so the samples taken then must
be discarded.

.. image:: datasheet_blank.png

Without blank the same burst leaves a net charge on Cc, which g1 returns
through its 1.2 MOhm with about 8.6 us, and an echo at three times the full
input (0.18 Vpp in the high range) overloads the channel briefly. Both
recoveries, as the time after the burst until the differential output stays
within 5 mV and within 1 mV of its level before it, are given in the
following two tables (overload bench, ``make recovery``, samplers tracking;
each table names its run), the 1 Vpp burst first.

.. include:: datasheet_overload.rst

.. include:: datasheet_overload_echo.rst

At 1540 m/s, 27 us is a blind depth of about 21 mm, against about 2.3 mm for
the 3 us of blank and recovery. The unblanked burst is shown below.

.. image:: datasheet_recovery.png

5.6 Supply rejection
~~~~~~~~~~~~~~~~~~~~

The follower's deep n-well is fed from vdd through MW, a triode pfet of
0.42/20 um (1.2 to 2.4 MOhm over the corners), with MCW (1 pF) to vss, a
corner of 70 to 140 kHz. The well draws only leakage. Before the filter,
the 50 fF that Magic extracts from the follower's source to the deep n-well
put the supply ripple on g1. The transfer from vdd to the differential
output at 5 MHz, with the samplers tracking, is given in the following table
(psrr bench, ``make psrr``, which names its run in the table). psrr_high_db
and psrr_low_db are the transfer in each range, and psrr_high_input_db and
psrr_low_input_db the rejection referred to the input, the 5 MHz gain minus
that transfer.

.. include:: datasheet_psrr.rst

The row psrr_mismatch asks for 60 dB on the worst sample and is missed by
1.1 dB on two samples of 30 (design notes, notes 31 and 36). The remaining ripple
enters through the loads' supply, puts about half of itself on the outputs'
common mode at 5 MHz, and is turned differential mostly by the pair's and
the averaging resistors' mismatch.
Both views are shown below.

.. image:: datasheet_psrr.png

6. Layout
---------

The whole channel is drawn as one tile, gurna_lna_open, 150 x 150 um, so that
one channel sits under one element of a 2D array at half a wavelength in
tissue at 5 MHz (154 um). Each cell is drawn by one Magic Tcl script
(layout/CELL.tcl, built by ``make layout``), and the tile's script places the
four cells and draws the rails, the in pad and every route between them.
Nothing of the channel remains a schematic. The tile leaves out the strap
between vload_ota and vload_core, so that the common-mode loop keeps its
probe point, and gurna_lna adds it in SPICE. The floorplan gives the cells'
boxes, the channels, the rails' widths and their drop.

The tile is shown below (``make plots``, from the GDS, with the MIM layers
hidden), with the in pad and the bias corner outlined.

.. image:: layout_gurna_lna_open.png

The placement of the cells in the tile is given in the following table, in
um from the tile's lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 44

   * - Cell
     - x
     - y
     - Orientation and what sets its size
   * - gurna_core
     - 0.76 to 93.52
     - 4.25 to 149.16
     - unrotated; MC1 and MC3 on vsink (27 pF of nfet_01v8_lvt gate) under
       Cc, which lies under the in pad, the gate-network resistors above and
       below Cc, and the stack in a column at the left
   * - gurna_cmfb
     - 95.20 to 135.88
     - 4.00 to 79.12
     - turned 90 degrees clockwise; its two MIMs side by side, with the
       1.2 um that metal3 keeps from a MIM's bottom plate
   * - gurna_range
     - 137.00 to 149.41
     - 4.00 to 24.25
     - unrotated; the shunt halves and the transmission gate
   * - gurna_bias
     - 96.20 to 149.77
     - 86.50 to 148.50
     - unrotated, in the top-right corner; its five resistors (1,823 um2 of
       poly at the minimum pitch, most of it R5)

The area of each cell, signoff's figure from each cell's own configuration
in the closing CI run named in section 3, is given in the following table.
The tile's own configuration gives 22,500 um2 in the same run, so the cells
fill 89 % of it.

.. include:: datasheet_areas.rst

The pins of the tile are given in the following table. The five through
nets run from edge to edge in two bands, one along the top edge on metal5
and one along the right edge on metal4, joined by via4 where a net's lines
cross, so that tiles abut in both directions. Four tiles mirrored about
their shared edges bring their bias corners together, and their pads stay
on a 150 um grid.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Layer
     - Place, in um from the tile's lower-left corner
   * - in
     - metal5
     - pad of 30 x 30 um centred at (75, 75), over Cc's top plates (g1),
       which shield every other node from it
   * - vdd
     - metal5, metal4
     - y 147.0 to 150.0 across the top; x 147.0 to 150.0 down the right edge
   * - vss
     - metal5, metal4
     - y 142.4 to 145.4; x 143.2 to 146.2
   * - ibias
     - metal5, metal4
     - y 139.2 to 140.8; x 141.4 to 142.4
   * - low_range
     - metal5, metal4
     - y 136.0 to 137.6; x 139.6 to 140.6
   * - blank
     - metal5, metal4
     - y 132.8 to 134.4; x 137.8 to 138.8
   * - outp, outn
     - metal4
     - x 136.2 and 136.85 at the bottom edge, ending 0.15 um inside it
   * - vload_ota, vload_core
     - metal2, metal4
     - (115.65, 3.83) and (7.10, 3.95), in the bottom channel, for the strap
       of the level above

The matching that each cell carries is listed below.

- gurna_core: the pair and the loads in common centroid, ABBA over BAAB in
  units of two fingers, with a dummy at each end of every row; the follower
  in its own deep n-well with its body on its source, the well tied to the
  filtered net well; the sink replica MKR, three branches of three devices in
  series, on the sink's own vss line; Cc as a 2 x 2 MIM array; the blanking
  switches with their dummies side by side.
- gurna_cmfb: the input pair ABBA with a dummy finger at each end, the
  averaging resistors interleaved ABBA, and the tail row with M6 in the
  middle and a dummy at each end.
- gurna_range: the shunt halves interleaved ABBA with a dummy at each end.
- gurna_bias: the nfet mirror as one row A B C B A of 8/8 um fingers (MB0,
  MB1, MB2) and the pfet rail in three rows B C D E over A A A A over
  E D C B of 4/8 um fingers (MP0 to MP4), each with dummies, so that every
  output's centroid lies on its diode's.

The tile's own configuration judges it extracted flat (capacitance only):
zero DRC errors in KLayout's and Magic's rules with the density rules, an
LVS match, the echo gains and the common-mode loop's phase margins at tt,
slow_hot and fast_hot, and a planted fault that crosses the core's outputs on
their way into the tile's routes, which LVS must catch. Antenna rules are not
run. In the closing CI run named in section 3 the flat tile gives echo gains
of 17.62, 17.21 and 17.19 dB in the high range and 9.95, 10.28 and 9.50 dB in
the low range, and phase margins of 72.24, 72.59 and 70.50 degrees (high) and
72.08, 72.42 and 70.31 degrees (low), at tt, slow_hot and fast_hot, within
0.01 dB and 0.01 degree of the cells with extracted routes at the same
corners. The locked rows of section 3 are judged on the four cells extracted
alone with the routes' capacitance from the tile (the flat tile's
capacitance less that of its cells, written by ``make layout``), so that the
model bench still fits from the cells' own runs.

The drawn cells are shown below.

.. image:: layout_gurna_core.png

.. image:: layout_gurna_cmfb.png

.. image:: layout_gurna_range.png

.. image:: layout_gurna_bias.png

7. Model
--------

The Verilog-A model (model/gurna_lna.va, compiled by OpenVAF with
``make model``) has the ports of gurna_lna in their order (vdd, vss, in, outp,
outn, low_range, blank, ibias) and drops into every testbench in place of the
transistors. It is continuous-time only. low_range and blank act through
logistic functions of their pin voltages, with no event operators. The signal
path is a pin with a second-order charge, a coupling high-pass whose output is
held while blank is high, a transconductor with one pole and a second-order
term, and an R || C load per side to the output common mode.

7.1 Equations
~~~~~~~~~~~~~

The model's equations, with sigma the smooth range select and eta the smooth
blank, are given below (v = V(in) - vin_bias).

.. code-block:: text

   select       sigma = 1 / (1 + exp(-(V(low_range) - vswitch) / vwidth))
   blank        eta   = 1 / (1 + exp(-(V(blank) - vblank) / vblank_width))
   pin          I(in) = d/dt (cin V(in) + cin2 v^2) + v / rin
   coupling     Vg (1 + ghold eta + s tc) = s tc V(in),    tc = 1 / (2 pi fc)
   pole         Vd = (Vg + vn) / (1 + s tp),               tp = 1 / (2 pi fp)
   lag          Vl = Vd / (1 + s tm),                      tm = 1 / (2 pi fm)
   noise        vn^2 = noise_white + noise_flicker / f
   gm           i = gm (Vd + k2 Vd^2 + k2m Vd Vl + k2d td d/dt(Vd^2 / 2)),
                out of outp and into outn,                 td = 1 / (2 pi fd)
   load         G = 1/rcore + 1/ravg + 2 sigma/rshunt + 2 (1 - sigma)/roff
   per side     I(out) = -/+ i + G (V(out) - vocm) + cload dV(out)/dt
   supply       I(vdd) = idd,   I(ibias) = V(ibias) / ribias

gm, rcore, cload, vocm, cin2, k2, k2m, k2d and fm move from their high-range
to their low-range values with sigma. At a tone of frequency f the second
harmonic of the output current is that of gm Vd^2 times
k2 + k2m / (1 + j f / fm) + j k2d f / fd, with fd fixed at 10 MHz, so the
term turns in phase with frequency and its derivative part can place a
notch, as the low range's block shows near 10 MHz (design notes, note 32). The pin's
second-order charge puts a second harmonic on the pin through the source
impedance of the transducer, which the channel then amplifies with its own.
While blank is high the coupling's corner rises from fc to (1 + ghold) fc,
which stands for the gate switch joining g1 and g2 while the gate resistors
are open. The load resistors carry their thermal noise, and the core's output
resistance is noiseless because its noise is part of vn.

7.2 Fit
~~~~~~~

The model bench (``model`` in signoff/gurna.toml) fits every parameter but the
second-order ones at each corner from block runs of the cells and never from a
run of the whole channel, whose 5 MHz gain and noise are only compared. The
block runs are the core with its outputs held at vcm (transconductance against
frequency, output admittance, short-circuit output noise, pin admittance, in
both ranges' common mode), the CMFB's averaging resistors and output
capacitance, the range shunt at the low range's own common mode, and a
transient of the core with a 5 MHz tone at the pin while blank ramps from 35 %
to 65 % of the supply. At each blank level the hold is the one that cuts the
model's transconductance by the same ratio as the transistors', and a logistic
fit gives ghold, vblank and vblank_width. The hold is read in a transient
because the gate resistors open under blank, so an operating point would
leave the pair's gates floating.

The modelhd2 bench fits the second-order parameters of each range from the
core, the CMFB and the bias cell (with the range shunt in the low range),
whose pin is driven by an ideal source at the range's full input (60 or 100
mVpp) and whose outputs drive the samplers on their 40 MHz clock. The tone is
set in turn to 1, 2, 4, 5 and 10 MHz, which divide the clock, and each record
is read over its last two periods before 2.2 us, where the hd2 testbench reads
the channel. At each frequency the model runs in the same block with no term,
with k2 = 1 and with a term turned by -45 degrees, so that the part of the
second harmonic that the clocked samplers fold back onto itself (at 10 MHz) is
taken into account. k2, k2m, k2d and fm give the least relative error of the
complex second harmonic over the five frequencies, with fm at most 50 MHz; the
term is linear in k2, k2m and k2d. cin2 is fitted from the second harmonic of
the source current in one more run at 5 MHz with the samplers tracking,
because the clock's kicks swamp that current. The channel's hd2 runs are only
compared.

The parameters of the model bench at each corner are given in the following
table, written by ``python3 -m gurna.datasheet`` from the closing CI run
named in section 3 (extracted core, CMFB and range shunt, bias cell
schematic).

.. include:: datasheet_model.rst

The second-order parameters from the modelhd2 bench at tt in the same run,
with the fit's worst miss against the block over the five frequencies, are
given in the following table.

.. include:: datasheet_model_hd2.rst

The second-order parameters at the other corners come from the HD2 sweeps
(doc/sweeps.rst, section 3, written by ``make sweeps``).

7.3 Agreement
~~~~~~~~~~~~~

The model against the transistors in the channel's own ac and noise
testbenches at each corner, from the closing CI run named in section 3
(every cell extracted, with the routes from the tile), is given in the
following table. The rows model_gain_high and model_gain_low hold the 5 MHz
gain within 0.5 dB, and the project's row model_noise holds the noise within
1 dB.

.. include:: datasheet_agreement.rst

At tt the model's HD2 in the hd2 testbench is -57.84 dBc in the high range
and -50.90 dBc in the low range against -59.62 and -51.15 dBc from the
transistors (modelhd2 bench in the same run), within the 3 dB of the rows
model_hd2_high and model_hd2_low. In a transient
at tt with 60 mVpp at 5 MHz and the samplers tracking, the model reads the
high range's gain while blanked as 16.1 dB against 15.9 dB from the
transistors (schematic, with the model bench's parameters at tt, commit
799a38d). After blank falls the transistors' gain stays 0.3 to 0.4 dB low for
more than 3 us while the gate networks settle, and the model's returns at
once.

7.4 Range of use
~~~~~~~~~~~~~~~~

The HD2 sweeps (``make sweeps`` at commit 9d99fa1, doc/sweeps.rst and the
plot below) place the model, with each corner's parameters from a fresh model
bench, in the hd2 testbench over amplitude and frequency, and run the
extracted channel (bias cell schematic) at checkpoints. Their section 5 lists
every checkpoint with its figures. Of the 14 checkpoints below the saturation
marks, 9 agree within 3 dB and 5 miss; the figures below are from that table.

- Within 3 dB: at each range's full input at tt from 2 to 10 MHz in the high
  range (0.4 to 2.1 dB) and at 2 and 5 MHz in the low range (0.4 dB), the low
  range at 25 mVpp (0.0 dB), and at 10 MHz the high range at slow_hot and
  fast_hot (0.2 and 0.9 dB) and the low range at fast_hot (1.2 dB).
- Missed, the model reading better than the transistors: the low range at
  10 MHz at tt (-68.4 against -60.1 dBc, 8.3 dB) and at slow_cold (-51.0
  against -47.6 dBc, 3.4 dB).
- Missed, the model reading worse: the high range at 20 mVpp at tt (-67.6
  against -76.3 dBc), the high range at 10 MHz at slow_cold (-56.6 against
  -69.0 dBc) and the low range at 10 MHz at slow_hot (-58.2 against
  -64.9 dBc).

The model can therefore be used for HD2 at the full input from 2 to 5 MHz at
tt in both ranges, and at 10 MHz in the high range. It is not to be used near
the notches where the transistors' HD2 falls below about -60 dBc, because a
few degrees of phase there move the notch's depth by many dB, nor below the
full input in the high range, whose second harmonic turns with amplitude
beyond what a second-order term can follow. At slow_hot the fit misses its
own high-range block by 8.9 dB (sweeps, section 3), so the model's high-range
HD2 there is not to be used away from 10 MHz. Above the saturation marks (86
to 94 mVpp in the high range and 135 to 157 mVpp in the low range) the model
has no compression and is not used. The gain, bandwidth and noise hold at
every corner with blank low (section 7.3). With blank high only the tt
transient of section 7.3 was compared. The misses stay listed in
signoff/pending (design notes, note 32).

8. Known limits
---------------

The limits below are known and are not hidden by any row.

- Stretch rows. HD2 at typical without mismatch meets -50 dBc in both
  ranges. The noise stretch of 9 nV/rtHz at typical is missed
  (about 11 nV/rtHz); three sizing attempts reached 9.96 nV/rtHz at best,
  and the 9 nV/rtHz would need the pair's gm nearly doubled, which the power
  row does not allow (design notes, note 12).
- Supply rejection on mismatch. The row psrr_mismatch misses its 60 dB on
  two of 30 samples at tt (58.9 dB, against 59.2 dB before the core was
  redrawn for the tile) after three recorded attempts and stays pending
  (section 5.6, design notes, notes 31 and 36).
- Blanking. Samples taken while blank is high are not valid, and the edge
  of blank itself can put about 1 mV on the output for under 1 ns
  (section 5.5). The pedestal that blank leaves is -0.71 to -0.79 mV over
  the corners and -0.85 mV on the worst sample at tt, within the 1 mV of
  recovery_blank by only 0.15 mV, because the tile's blank line couples
  0.29 fF onto in (design notes, note 41). Moving that line away from the
  core is left for the next release.
- Area. The tile closes at 150 x 150 um, but its cells fill 89 % of it and
  none of the gate-network or bias resistors lies under a MIM, because Cc
  already covers MC1 and MC3 (section 6; design notes, note 37). Halving MC1
  would cost 3 to 4 dB of low-range HD2 (design notes, note 11).
- Noise. Noise with the samplers clocked is estimated from .noise with them
  tracking, because ngspice has no periodic noise analysis and its devices
  are silent in transient.
- Routes. The locked rows are judged on the four cells extracted alone with
  the routes' capacitance taken from the tile, in which coupling from a route
  into a cell is lumped to vss; the tile's own rows judge the flat tile
  (section 6). Capacitance-only extraction sees no rail drop, and the tile's
  rails' drop is estimated by hand (floorplan, section 3.1).
- The model's HD2 holds only within the range given in section 7.4: 5 of
  the 14 checkpoints below the saturation marks miss its 3 dB (by 3.4 to
  12.4 dB, near HD2 notches and below the high range's full input), and
  they stay in signoff/pending. It has no compression, so the HD2 curves
  past the saturation marks are transistor points.
- Next release. Four channels as a 2 x 2 subarray with one shared bias,
  drawn at exactly two tile pitches, is the next release. The tile is laid
  out for it: its bias sits in one corner and its rails run from edge to
  edge, so four tiles mirrored about their shared edges bring their bias
  corners together at the quad's centre.
