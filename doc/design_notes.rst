.. ==============================================================================
.. design_notes.rst   design failures met, with cause and fix
.. ==============================================================================

GURNA design notes
==================

Each design failure met while building the first cut of the channel is kept
here with its cause and its fix. Figures name the run that gave them; all are
from schematics.

1. Second harmonic from the junction's swing
--------------------------------------------

The first transistor runs of the core at tt, with an ideal common-mode loop,
gave -34 to -40 dBc of HD2 in the high range with no mismatch at all. The
single-ended drive moves the junction node by half the input, while the
common-mode loop holds the outputs still, so the common-mode part of both pair
devices' VDS moves with the input. Times the differential swing, the VDS
dependence of the drain current gives a second harmonic that the differential
output does not cancel. A DC sweep of the pair alone with resistor loads
showed the same term falling from -29.6 to -53.9 dBc as VDS rose by 0.2 V.

The fix has two parts. The CMFB amplifier now takes its reference from vcm
through 2 MOhm and from the junction through 3.2 pF, so the output common mode
follows the junction at 5 MHz and both devices' VDS swing symmetrically. The
stack levels also keep the pair's VDS well above VDSsat (the levels bench).
With the first levels and the CMFB amplifier as drawn (crossover 6.6 MHz) the
hd2 bench gave -49.7 dBc (high) and -44.7 dBc (low) at tt.

2. Parasitic deep n-well diode model
------------------------------------

The follower's p-well to deep n-well junction was first drawn with the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn (720 um2). Reverse biased by 1.6 V
it sank 30 uA to ground in ngspice, which took 18 uA from the follower. The
diode is left out of the schematic. Its capacitance (about 0.2 pF) comes back
with extraction.

3. Noise of the sink's bias filter
----------------------------------

With 1.8 pF after the 1.2 MOhm filter resistor, the resistor's noise reached
the input through gm(MK)/gm(MF) and took 13 % of the output noise power at tt.
The filter capacitor became 7.3 pF. Note 7 later added about 20 pF of MOS
capacitance, and the resistor dropped to 300 kOhm so that vsink settles
within the start-up time (162 us at slow_cold with 1.2 MOhm).

4. Sink replica at the wrong VDS
--------------------------------

The sink replica in the bias cell is diode connected (VDS near 0.7 V) while
the core's sink works at 0.23 V. At a 1:50 ratio the core drew 280 uA instead
of 250 uA. The replica is sized 1:44 (4.5 um) for 246 uA at tt.

5. Loop break for the Tian probe
--------------------------------

With Cm between vsense and the CMFB output, a break between that output and
the load gates leaves the inner loop vsense, amplifier, Cm closed, and it is
positive feedback. The return ratio then had a right-half-plane pole near
3 kHz and a phase that read 400 degrees. Cm's lower plate is now a port of its
own (miller), tied at the top level to the load gates, so every loop crosses
the break. The probe then reads 73 degrees at 6.6 MHz at tt, against 70.9
degrees at 7.6 MHz from a break at the amplifier's input.

6. Sampler kicks in the HD2 fit
-------------------------------

The 40 MHz sampler clock is the eighth harmonic of the tone, and its charge
kicks on the outputs left a fit of five harmonics with a residual 17 dB below
the fundamental, which the HD2 measure refuses. The waveform is periodic in
200 ns, so the hd2 bench fits 40 harmonics of 5 MHz.

7. Tail current moved by the sink's gate
----------------------------------------

In the low range at slow_cold HD2 stayed at -41 to -45 dBc while every device
had margin, and the second harmonic sat on one output only. The junction moved
17 mV where the pair's midpoint moves 22 mV, so the two devices' VGS swings
were unequal and their square-law terms no longer cancelled. The tail current
moved at 5 MHz because the sink's Cgd put 1 mV of the source swing on vsink.
Doubling the sink's width made it worse (-37.4 dBc), while 29 pF on vsink made
it better (-47.9 dBc). An nfet_01v8_lvt MOS capacitor of about 20 pF now sits
under the MIMs on vsink (-46.9 dBc).

8. Headroom at the cold corner
------------------------------

The first sign-off run missed hd2_high_mismatch at slow_cold (-38.27 dBc,
sample 13), where the pair had 17 mV of VDS margin at the high-range peak.
Every level is PTAT, while the margins needed hold a constant swing part, so
the cold corner is short while the hot one has excess that the samplers cannot
use. The attempts below were run with the hd2 bench, nominal at the four
corners and on 30 samples where named.

- Source and junction 13 mV lower, vcm 20 mV higher: high range -55.4 dBc at
  slow_cold, but low range -39.2 dBc there, because the sink lost margin.
- vcm 25 mV higher: slow_cold and tt improved, slow_hot fell to -46.7 dBc. At
  an output peak of 0.92 V the sampler nearly opens, and its nonlinearity
  times the output common mode (which follows the junction) gives HD2.
- Cm 1.2 pF (crossover 10.5 MHz): high range better at slow_cold, worse at
  slow_hot, phase margin down to 60 degrees.
- Loads of 120/2 um: offset 0.94 to 0.64 mV sigma, worst sample unchanged
  (-38.4 dBc).
- Sink and follower twice as wide, levels lowered: high range -52.7 dBc at
  slow_cold, low range -37.4 dBc (note 7).

The fix kept is a soft clamp on vcm (an nfet_01v8 diode, 1/8 um, with
77 kOhm) so that vcm rises 134 mV from slow_cold to slow_hot instead of
170 mV, with 8 um lengths in the bias mirrors so that the fast_hot levels no
longer climb with vdd, and the note 7 capacitor. The sign-off run named in the
README meets every HD2 row, -41.3 dBc worst on mismatch.

9. Tools
--------

- ngspice keeps device parameters saved with the control-block ``save``
  command constant through a transient. The levels bench saves them with
  ``.save`` in the netlist.
- xschem's make_symbol keeps an existing symbol, so ``make symbols`` removes
  it first.
- ngspice ties any node named gnd to node 0, even a subcircuit port, so the
  transducer's second port is named ground.
- The mismatch draws follow the order of the instances, so gathering the
  samplers into one testbench part changed every sample. The worst HD2 on
  mismatch moved from -41.19 to -41.26 dBc (high range, fast_hot) with no
  change to the circuit.
