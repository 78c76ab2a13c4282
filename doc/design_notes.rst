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
stack levels also keep the pair's VDS well above VDSsat (the levels bench). In
the scratch runs the fix moved HD2 at tt from -37.6 to -48.9 dBc once the loop
crossed over near 60 MHz, and to -52.8 dBc with an ideal loop. With the
CMFB amplifier as drawn (crossover 6.6 MHz) the hd2 bench gives -49.7 dBc
(high) and -44.7 dBc (low) at tt.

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
The filter capacitor is now 7.3 pF, which puts its share under 1 nV/rtHz.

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

7. Tools
--------

- ngspice keeps device parameters saved with the control-block ``save``
  command constant through a transient. The levels bench saves them with
  ``.save`` in the netlist.
- xschem's make_symbol keeps an existing symbol, so ``make symbols`` removes
  it first.
- ngspice ties any node named gnd to node 0, even a subcircuit port, so the
  transducer's second port is named ground.
