.. ==============================================================================
.. design_notes.rst   design failures met, with cause and fix
.. ==============================================================================

GURNA design notes
==================

Each design failure met while building the channel is kept here with its
cause and its fix. Figures name the run that gave them. Notes 1 to 8 are from
schematics; later notes say whether a figure is from the schematic or from
the extracted layout.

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

9. Second harmonic from the tail current
----------------------------------------

The worst HD2 on mismatch sat 1.5 to 1.7 dB inside its limit (-41.5 dBc, high
range, fast_hot and -41.7 dBc, low range, slow_cold), with -48 and -45 dBc of
it already present without mismatch. Splitting the slow_cold low-range run by
node showed the follower's drain current, which is the pair's tail, moving
4.8 uA at 5 MHz on 196 uA. A tail moved by a fraction m scales the pair's gm
by m/2 and gives HD2 of about m/4, here -44 dBc. The sink works at 0.20 V of
VDS, where its output conductance is still 60 uS and climbs to 150 uS at
0.15 V, and vsink carries 0.45 mV of the source swing. A longer sink (4 um,
twice as wide) made it worse, because its larger Cgd and drain capacitance
outweigh its lower conductance. With an ideal sink the HD2 fell at three of
the four corners, so the sink's term partly cancels the others and cannot be
taken out alone.

A sweep of vcm gave the useful lever. At every corner the high range is best
30 to 50 mV above the low range, where M1 needs the headroom, while the low
range is best lower. vcm is now 8 mV higher in the high range and 38 mV lower
in the low range, through 1.7 MOhm of res_high_po switched to vss by an nfet
on low_range in the bias cell. The worst HD2 on mismatch became -43.0 dBc
(high, fast_hot) and -43.6 dBc (low, slow_cold) on the schematic (hd2 bench,
30 samples, commit 605fca3). Because the reference of the CMFB follows vcm
through 2 MOhm and 3.2 pF, the output common mode settles with a time
constant of about 6.4 us after low_range changes.

Two other attempts were not kept. A resistor from vdd to vcm, to raise vcm at
fast_hot where the sampler leaves room, also flattened vcm's temperature
slope and left slow_hot 45 mV low. A pair of 120 um gained 2.8 dB at fast_hot
in the high range but lost 1.3 to 3 dB in the low range.

10. Contact heads of split resistors
------------------------------------

Drawing each shunt half as two series segments, for a common-centroid row,
added one contact head (about 220 Ohm) a segment. The shunt read 7 % above
the schematic's single resistor and shunt_on missed at slow_hot (9.12 kOhm
against 9.0). The schematics now carry the segments themselves: two 6.55 um
segments a shunt half and two 13.34 um segments an averaging resistor, sized
so that each total keeps its value with its heads.

11. Size of the vsink capacitor
-------------------------------

MC1 (27 pF of nfet_01v8_lvt gate) takes 3200 um2 of the core. Halving it
would save 1600 um2, but it cost 3 to 4 dB of low-range HD2 at tt and
slow_cold without mismatch (schematic with the drawn CMFB and range shunt
extracted), for the reason in note 7. It is kept.

12. Noise stretch row
---------------------

The noise split (``make review``) puts 58 % of the output noise power in the
pair, 25 % in the follower and sink and 13 % in the loads at tt. Three
attempts were run on the noise bench at tt, schematic, against 10.96 nV/rtHz:

- one lever at a time: loads of 40/1 um gave 10.85, a sink of 3 um length
  10.89 and a pair of 120 um 10.46 nV/rtHz;
- 18 % more stack current, within the power row: 10.59 nV/rtHz;
- all four together: 9.96 nV/rtHz, at 0.63 mW and with the HD2 losses of
  note 9.

The 9 nV/rtHz stretch would need the pair's gm nearly doubled, which the
power row does not allow, so noise_stretch stays printed as missed. None of
the attempts was kept.

13. Layout
----------

- The kit's device generators draw at the origin whatever the box, so each
  device is drawn, moved and placed before the next.
- A via centred on a 5 nm grid point shrank by one step when its edges were
  rounded and lost its cut in the GDS, which opened outp and outn. Via
  centres are now on the 10 nm grid.
- The substrate ring procedure fills its inside with p-well, which turned the
  range buffer's pfets into nfets until the ring was drawn first.
- The MIM generator leaves metal4 strips on the bottom plates. A first
  metal4 join of the Cc top plates shorted g1 to source; the plates are now
  joined through the gap between the rows.
- Pair dummies that shared the junction diffusion, with the gate on vss, were
  not dropped by LVS. They now sit on their own diffusion with every terminal
  on vss.
- Magic read stale .mag files of an earlier run, so every script deletes its
  own files first.
- Magic's extraction gives no diode for the follower's p-well in deep n-well,
  only a linear 50 fF from source to vdd, so note 2 cannot recur. Its
  nonlinearity and leakage are not modelled.

14. Area
--------

The three drawn cells take 17,600 um2 (core 13,943, CMFB 3,403, range shunt
251 um2, from their sign-off runs), against 10,000 um2 aimed at. The core is
set by MC1 (3,200 um2, note 11), the four bias resistors of 1.2 MOhm and
300 kOhm (about 3,200 um2, held by the noise of the gate networks) and MC2
(900 um2). The Cc MIMs (3,600 um2) cover MC1 only, because Cc and MC1 are of
equal size; the resistors and MC2 lie beside them. The CMFB is set by its two
MIMs (2,756 um2), which cover its devices and its 2 MOhm resistor. Note 37
gives the cells as redrawn for the tile.

15. Tools
---------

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
- xschem takes a subcircuit's ports from its symbol, so a new pin needs
  ``make symbols`` before ``make netlists``; otherwise xschem exits with 10
  and drops the pin from the .subckt line.
- ngspice vectors made in one plot are gone after the next analysis, so the
  review benches keep values across analyses in ``set`` variables.

16. Model gain in the low range
-------------------------------

The first fit took the core's transconductance and output conductance at the
high range's output common mode only. The model then read the low range's
gain 0.20 dB above the transistors at tt, 40 % of the 0.5 dB row. The range
shunt run at the low range's own common mode (0.666 V against 0.70 V) moved
its resistance by 0.08 % only, so the transmission gate was not the cause.
At the lower common mode the core's output conductance rises by about a
fifth and its gm falls by 0.4 %. The model bench now runs the core at both
ranges' common mode (gm_low, rcore_low), which brought the error to 0.05 dB
at tt (model bench, extracted, commit a0b0163).

17. Second-order term of the model
----------------------------------

A second-order term fitted from the core's short-circuit current with its
outputs held overstated the channel's HD2 by 9.5 dB (high) and 7.7 dB (low)
at tt. Held outputs cut the common-mode loop that makes the junction's swing
cancel (note 1). The term is now fitted from the core with its CMFB and bias
cell driving the tracking samplers, which gives -57.1 against -58.5 dBc
(high) and -51.9 against -51.5 dBc (low) at tt (modelhd2 bench, extracted).
The term still does not follow the transistors over amplitude and frequency
(doc/sweeps.rst), because the cancellation depends on the loop's response at
the tone and its harmonic.

18. Supply coupling through the deep n-well
-------------------------------------------

After extraction the supply rejection at 5 MHz fell from -51.8 dB (schematic)
to -43.5 dB at tt. Magic extracts 50 fF from the follower's p-well, which is
its source, to the deep n-well tied to vdd, and the source drives g1 through
Cc. Removing that one capacitor from the extracted netlist restored -51.8 dB
(psrr bench, commit 00a8380). The fix is to feed the deep n-well through an
RC filter from vdd, since it draws only leakage. It would change the core's
ports and layout and was not built in this revision, so the datasheet gives
the figure as a known limit.

19. Cost of the hd2 bench
-------------------------

The 154 hd2 runs of CI took nine tenths of its CPU time. Saving only the pin
and the outputs and solving with KLU cut one run by about a fifth with no
change to any figure. A record that ends at 2.2 us with its last two periods
fitted cut the time points by 45 % in all. A shorter record does not serve,
because the gate and reference networks still drift after the tone starts and
HD2 on the worst mismatch samples creeps by about 0.1 dB a microsecond. A
larger maximum step does not serve either: 0.25 ns moved HD2 on one sample by
0.25 dB, and ngspice's ``option interp`` writes wrong points once the maximum
step exceeds the print step. The same 0.5 ns step in the 60 us hd2long record
moved its gate drift from 0.025 to 0.33 mV, so that record keeps 0.2 ns and
takes KLU alone. Gear integration with a 0.4 to 0.6 ns step saved a further
quarter but moved HD2 at tt and on slow_cold sample 4 by up to 0.15 dB, so
it was not kept. Parallel extracted channels slow one another
through the shared caches. With the old deck one hd2 run took 99 s of CPU
among eight and 70 s beside four others, and with the new deck 35 s alone and
39 s beside three others. A clean-clone CI with four runs at once took 7,365 s
of CPU, 2.3 % over the 2 hours, so signoff now runs at most two at once, as a
2-core machine would, and the same CI took 7,189 s. Note 40 revisits the
step against a 0.1 ns reference.

20. A latched common-mode loop voided its benches
-------------------------------------------------

With the CMFB's sense inverted the loop latches, its 1 kHz loop gain reads
-162 dB, and no 0 dB crossing exists. cmloop's ``meas`` of the crossing then
failed, which is an ngspice error that voids the run, and startup's settle
``meas`` failed the same way. Both benches now find the crossing and the last
settle by vector operations, cmloop checks that the loop's phase at 1 kHz
lies within -135 to +45 degrees (a correct loop reads -63 to -78 degrees at
every corner), and each prints a failing figure (a margin of 0, a settling
time of 1000 us past the 200 us record) in place of a failed measure.

21. Charge lost in the transient
--------------------------------

While blank is high the pair's gates and the pin hold their charge on
capacitance alone, through a 1 Vpp burst at the pin. At ngspice's default
reltol of 1e-3 the integration lost about 0.05 % of that swing's charge, which
moved the pin by 0.25 mV and left the output 0.6 to 0.75 mV off after blank
fell (recovery bench, schematic, tt, trial runs before commit d072dbd). At a
reltol of 1e-5 the same run held the pin within 0.01 mV. On the extracted
core at commit 5ab2378, reltol 1e-4 left 0.021 mV on the pin and 3e-5 left
0.015 mV, with the output's largest error after blank 0.50 and 0.48 mV, so
the recovery testbench sets reltol to 1e-4, which costs a sixth less than
1e-5, and the overload testbench to 1e-5.

22. Charge pumped through the bias resistors
--------------------------------------------

Holding the gates is not enough. The burst drives the pin, and the gates
through Cc, with asymmetric waveforms, so the 1.2 MOhm resistors from inb and
vgate carry a net current for the 1 us of the burst and the ring-down after
it. With R3 left on inb the pin kept 1.29 mV, which read -4.1 mV at the output
8 us later. With R1 and R2 left on vgate the output read 3.7 mV (recovery
bench, schematic, tt, reltol 1e-5, trial runs before commit d072dbd). While
blank is high, MI opens R3 from inb and MR1 and MR2 open R1 and R2 from vgate,
so the pin and the gates float and return to their own charge.

23. Holding the gates at a copy of vgate
----------------------------------------

The first blanking held g1 and g2 at a copy of vgate (trial runs on the
schematic in a prototype deck, not kept). A five-transistor OTA buffer,
enabled by blank, sat 4.5 to 6 mV below vgate at both slow corners, where its
input pair and load share 1.62 V, and its output rose as soon as it was
disabled, before the gate switches had opened. Holding the gates at vgate
itself, which is a 110 kOhm replica, left a common-mode step of 1 to 2.6 mV
on the gates when blank fell. Through the follower's drain, which sits only
0.16 V above its source, that step moved the source and so g1 alone. The
gates are now joined to each other by MG and float with R1 and R2 open, so
the burst leaves no net charge on Cc and no copy of vgate is needed.

24. Sink gate moved by the burst
--------------------------------

With the gates and the pin floating, the output still drifted 1.0 mV at tt,
8 us after blank fell. The burst swings the sink's drain by about 0.5 V and
its Cgd rectifies onto vsink, which left vsink 0.25 mV high, and vsink
relaxes through 300 kOhm and 27 pF with 8 us (recovery bench, schematic, tt,
trial run before commit d072dbd). MK2 now ties vsink to the replica while
blank is high. With all 27 pF on vsink, the replica's 16 kOhm settles too
slowly, so 22 pF of it (MC3) is switched off at its ground side while blank
is high and keeps its charge. MK2 at 1 um still left 1.3 mV at slow_cold, so
it is 2 um with a 1 um dummy (MKD).

25. Supply ripple through a switch gate
---------------------------------------

MC3's switch was first placed between MC3 and vsink, with its gate on the
inverted blank, which sits at vdd while receiving. The gate's channel
capacitance coupled the supply ripple onto vsink, and the supply rejection on
the worst of 30 samples at tt fell to 59.9 dB referred to the input (psrr
bench, schematic, commit d072dbd). Moving the switch to MC3's ground side,
where its channel is held at vss, gave 61.3 dB (psrr bench, schematic, commit
32bc550). The remaining dummy MKD on vsink has its gate at vdd too, but it is
1 um wide.

26. Model ports after the blank pin
-----------------------------------

The blank pin moved ibias to the eighth port of gurna_lna, while the model
kept seven. The channel's decks place the model on the instance line of the
channel, so every model run of the model bench failed in ngspice with an
incomplete netlist, and the sweep decks kept an instance line of their own
without blank. The model now has the channel's port order, the sweep decks
tie blank low through 1 kOhm as every channel bench does, and a test compares
the model's ports with the top cell's.

27. Gate hold read from an operating point
------------------------------------------

The first fit of the blank hold swept blank in DC steps with a 1 MHz ac run at
each, which gave a hold of about 1000 times the gate network's conductance at
tt. Under blank the gate resistors open, so that operating point leaves the
pair's gates floating and their level is set by leakage, which no transient
ever reaches. The hold is now read in a transient (the blank block run), with
a 5 MHz tone at the pin while blank ramps from 35 % to 65 % of the supply. It
gives a hold of 237 and a half-on level of 0.92 V at tt, and the model then
reads the blanked 5 MHz gain of the channel as 16.1 dB against 15.9 dB from
the transistors (transient at 60 mVpp, samplers tracking, schematic, commit
799a38d).

28. Second harmonic of the pin
------------------------------

The output term is fitted from block runs whose pin is driven by an ideal
source, and no form of that term followed the checkpoints. Replacing the
transducer by an ideal source in the sweep testbench moved the transistors'
HD2 by 0.4 to 2.4 dB in the high range and by up to 11.6 dB in the low range
(10 MHz, tt, schematic). The follower's input charge has a second-order part
(486 fF/V in the high range and 326 fF/V in the low range at tt), and through
the transducer's 5 pF it puts a second harmonic of -55 to -60 dBc on the pin,
which adds to the amplifier's own with a phase that turns with frequency. The
model's pin now carries that charge (cin2), fitted from the second harmonic of
the source current in the block run. The pin's second harmonic of the model
then agrees with the transistors within 0.4 dB and 7 degrees at 2, 5 and
10 MHz (sweep testbench, schematic, tt).

29. Samplers in the second-order fit
------------------------------------

The block runs first held the samplers tracking. Against the clocked samplers
of the hd2 testbench that turned the block's second harmonic by 30 degrees at
5 MHz and 80 degrees at 10 MHz in the high range, while the range shunt and
the wire loads moved it by 2 degrees or less. The block runs now clock the
samplers at 40 MHz, at tone frequencies that divide the clock. The clock then
folds products back onto the second harmonic: at 8 MHz the third harmonic
(40 - 24 = 16 MHz), which the model has no term for, so 8 MHz is left out of
the fit, and at 10 MHz the second harmonic onto itself (40 - 20 = 20 MHz),
which the model shares. The fit therefore runs the model with a real and a
turned trial term at each frequency and takes the folded part into account.

30. Pin charge under the clock
------------------------------

Read from the clocked block runs, the pin's second-order charge scattered from
-257 to 1628 fF/V over frequency in the high range, because the clock's kicks
reach the pin through the follower and swamp a second-harmonic current of
about 14 nA. It is read from one more run of the same block at 5 MHz with the
samplers tracking, which gives 486 fF/V at tt.

31. Supply rejection on mismatch
--------------------------------

The row psrr_mismatch asks for 60 dB of supply rejection at 5 MHz, referred
to the pin, on the worst of 30 samples at tt. With the deep n-well tied to
vdd the worst sample gave 56.1 dB (make psrr, extracted, commit 00a8380).
The well is now fed through MW, a 0.42/20 um triode pfet, with MCW (1 pF) to
vss, and the worst sample gives 59.23 dB (psrr bench, extracted core, commit
1065a85), while the schematic's worst is 61.27 dB. On the worst schematic
sample of commit d072dbd, a quiet supply for the core alone lifted 59.9 to
77.7 dB, and on that of commit 32bc550 a quiet supply for the loads' sources
and n-well alone lifted 61.27 to 79.7 dB, so the ripple enters through the
loads (psrr bench, schematic, trial runs of those commits). Their own mismatch is
not what turns it differential (third attempt below). Three attempts were run
on the schematic's worst sample:

- a capacitor from the load gates to vdd (0.5, 1 and 2 pF), meant to hold the
  loads' gate-source voltage: 61.18, 61.09 and 60.90 dB, and to vss (1 and
  3 pF): 56.9 and 51.6 dB;
- the deep n-well filter above, which is kept;
- loads of 120/2 um, four times the area: 61.28 dB on that sample, with the
  common-mode phase margin down from 72.6 to 67.3 degrees and HD2 at tt
  2.4 dB worse, so not kept.

The row stays pending at its best figure.

A later look at the worst sample (sample 4 at tt of the clean-clone CI run
of commit 84d52c1, high range, -41.20 dB from vdd to the output) ran the
psrr bench's ripple alone with each device group's mismatch applied by
itself, drawn as in that sample (a by-hand run with the functions of
gurna.mismatch, not committed): the pair alone gives -45.35 dB, the
averaging resistors -46.32 dB, the loads -48.35 dB and every other group
-51.5 to -51.9 dB, the same as no mismatch (-51.51 dB). The nominal run puts
0.48 V/V of the ripple on the outputs' common mode at 5 MHz, where the
common-mode loop has little gain left, while the load gates follow vdd
within 0.045 V/V. The common-mode ripple across the pair's mismatched drain
conductances, and the Miller capacitor's current through the mismatched
averaging resistors, are the likely paths that turn it differential; no run
separated them further. A fix therefore lies in less
common-mode ripple or in drain conductances that matter less (cascoded
loads), both changes to the drawn core and CMFB that were not made in this
release.

32. Model HD2 of the extracted low range
----------------------------------------

With the core's blanking devices drawn, the modelhd2 bench on the extracted
cells gave the model's low-range HD2 in the hd2 testbench as -58.83 dBc
against -51.83 dBc from the transistors at tt, 6.99 dB off against the 3 dB
of the row model_hd2_low (clean-clone CI of commit a0b5718). The block's
second harmonic in the low range falls from -44.4 dBc at 1 MHz to -47.8 dBc
at 5 MHz and then to -59.1 dBc at 10 MHz, where its phase turns back by about
25 degrees: a notch near 10 MHz. A direct part with one lagged part cannot
drop that steeply and turn back, so the least-error fit traded the 1 to
5 MHz points, 3.2 to 4.6 dB low, against 10 MHz, 3.5 dB high. The term gained a
derivative part, j k2d f / fd with fd = 10 MHz, the second harmonic of
drive squared taken through a time derivative. It is linear in k2d, so the
fit needs no further trial runs. The block tones are now read over the same
last two periods before 2.2 us as the hd2 testbench reads the channel, in
place of ten periods after 1.9 us; the 1 MHz record then ends at 2.2 us
instead of 12 us. At tt the fit's worst miss against the block fell from
4.68 to 0.66 dB in the low range (3.38 dB in the high range, at 1 MHz), and
the rows read 0.34 dB (low) and 2.03 dB (high) against 6.99 and 2.27 dB.
The bench's CPU time fell from 578 s to 278 s (``signoff sim
signoff/gurna.toml modelhd2 --corner tt``, extracted core, CMFB and range
shunt, bias schematic, before and after commit 9d99fa1).


33. Cost of the release's new runs
----------------------------------

Each run that this release adds to CI was counted as bench x runs x seconds
before it joined, and the counts were checked against the clean-clone CI
runs of commit 5ab2378 (the first with the new rows) and commit 84d52c1, both
with eight signoff jobs on 8 cores. Seconds are the spans of the run folders'
file times, one ngspice thread a run, so they are close to CPU seconds.

- recovery: 4 corners and 30 samples at tt, each a probe of the burst, the
  burst and a toggle of blank alone. At reltol 1e-4 throughout it took
  34 x 21 s = 729 s (commit 5ab2378). The probe, which only scales the
  drive, now runs at the default tolerance, and the burst and the toggle at
  1e-4 (note 21) with the record ending 10 us after blank falls (commit
  8777eb1), which gives 34 x 11.8 s = 402 s (commit 84d52c1).
- psrr: 30 samples at tt, 34 s in all.
- startup_level: no new run; the startup run prints cm_error_mv.
- sink_hold_phase: four recovery runs of the planted fault, 50 s.
- modelhd2: 578 s to 268 s after note 32.

The first of these CI runs took 7,528 s of CPU and 26 min 36 s of wall time,
over the two hours, and the second 5,988 s and 18 min 11 s. Of the 1,540 s
between them, the recovery and modelhd2 cuts give about 640 s; the benches
that did not change (hd2, hd2long, echo, model) ran about 900 s faster in the
second run, which was made in a later session and may have had another
machine of the same kind, so that part is not counted as a saving.

34. Start-up under blank
------------------------

A system may power the channel up with blank high and keep it high for its
first milliseconds. While blank is high the gates and the pin float, so they
start from whatever the supply ramp left on them and begin to relax only
when blank falls, g1 through Cc and g2 through MC2 with time constants that
differ over the corners. With the start-up run of the startup testbench
(supply ramp with blank high, blank falling 10 us after it) the schematic
gave 86 to 98 us at the four locked corners, against the 100 us of the row
startup_blank. These attempts did not hold it:

- gating the internal blank with a latch alone, so that the switches kept
  receive positions until blank first fell, still left the gate networks to
  settle from power-up through their 1.2 MOhm;
- a faster sink filter: 78 to 107 us;
- joining the gates by MG with no hold: the pin still settled alone;
- holding the gates and the pin but not the sink, or dropping the sink hold:
  61 to 100 us.

The kept circuit is a receive latch in the core. ML1 and ML2 form the latch,
whose sizes (ML1P outdrives ML2P) put received low as the supply rises, and
MLS sets it while blank is low. Until received is set, MH1 ties g1 past R1 to
vgate1 and MHI ties the pin past R3 to inb, MG joins g2 to g1, and blank has
no effect, because the blank buffer is a NAND of blank and received (MB1,
MB1Q) and MG's gate a NOR (MJ). So the gates and the pin follow their
replicas at low impedance until the first receive. The start-up capacitors
first drawn on the latch were removed, because the latch reset correctly
without them after supply ramps of 1 us, 100 us and 1 ms at every locked
corner. blank_start_us then reads 8.3, 63.4, 58.7 and 10.0 us at tt,
slow_cold, slow_hot and fast_hot (startup bench, extracted core, bias cell
schematic, commit 8e97ba1), with recovery_blank and its pedestal unchanged.

35. Sink replica beside the sink
--------------------------------

The sink replica moved from the bias cell into the core, so that only its
current crosses the tile (review finding G1). At 4.3/2 um its threshold
sigma of 1.16 mV set most of the channel's gain spread, which was 0.083 dB
sigma at tt. A single long device of 12/8 um matched well but tracked the
sink poorly over the corners, with 178 uA of stack current at slow_cold and
362 uA at fast_hot (schematic). The replica is now three parallel branches
of three 4.85/2 um devices in series, 87 um2 at the sink's own length, drawn
on the sink's top vss line. The stack draws 241 uA at tt, and the 5 MHz
gain sigma over 30 samples at tt fell to 0.046 dB (psrr bench's gain,
extracted core, commit 8e97ba1).

36. Blank feeds in the redrawn core
-----------------------------------

The first redraw of the core for the tile (commit bb959f9) ran the blank
buffer's outputs on metal2 and metal3 over the column. The recovery bench
then read blank_us 1000 us with a pedestal of 3.07 mV at tt, because the
feeds coupled onto vsink, g1 and the pin (vsink to blank_n 2.7 fF). Moving the
feeds to metal4 left -2.21 mV, from a g1 riser beside the blank_b drop
(0.97 fF to g1 against 0.21 fF to g2). Joining g1 at Cc's lower plate left
-0.755 mV, from the feeds' fringe onto the follower's gate, where each fF
costs about 2 mV. A metal3 vss plate over the follower and the sink brought
the pedestal to -0.19 mV (in to blank_b 0.20 fF, recovery bench, extracted
core, commit 8247f00). The same redraw had lowered the nominal supply
rejection to 62.9 and 62.0 dB, and the plate restored 67.1 and 65.2 dB
(psrr bench, tt). On 30 samples its worst is 58.74 dB against 59.23 dB for
the old layout in the same run, and 100 schematic samples give the same mean
either way (67.07 against 66.97 dB), so the loss is the drawn core's
coupling, not the circuit.

37. Area of the tile
--------------------

The area of note 14 had to close inside one 150 um tile.
The gate-network resistors and MC2 could not go under MIMs: the core's only
MIM is Cc, and MC1 and MC3 already fill the area under it, so a resistor moved
there would push the same area of MOS capacitance out. The area was won by
packing instead. The core became a 93 x 145 um column, 13,443 um2 with the
sink replica, the receive latch and their switches added. The CMFB's width is
now set by the 1.2 um that metal3 must keep from a MIM's bottom plate rather
than by its devices, and its MIMs were made as tall as its reference
resistor, which gives 75.1 x 40.7 um (3,056 um2). The bias cell's resistors
take 1,823 um2 of poly at the minimum pitch, most of it R5, and the cell
measures 53.6 x 62.0 um (3,321 um2). Its first arrangement, 51.3 x 67.2 um,
did not leave room for the CMFB and the channels in the tile's right
column.

38. Bias cell drawn
-------------------

- R1 to R4 of the bias cell were made 0.35 um wide at their old resistance to
  save area. The width bias of narrow poly at the process corners moved vcm
  by -9, -9 and +10 mV at slow_cold, slow_hot and fast_hot, with tt
  unchanged, and every margin of the levels bench stayed positive
  (make levels, schematic, commit 7042616).
- The extracted mirror gave 1.3 % less output current than the schematic at
  tt, because the kit's threshold depends on the finger width and one 16 um
  device does not simulate like four 4 um fingers. The schematic now writes
  each mirror device as its drawn unit times mult (bias bench, commit
  042392f).
- Four dummies floated although LVS passed, because LVS drops shorted
  dummies; only the net names of the extracted netlist showed it. Their row
  lines now run over them.
- The cell's DRC traps were metal1 slivers where bars snapped to the 10 nm
  grid beside the generator's 5 nm metal, poly.9 between the resistors and
  the ring's tap, licon.14 between the nfet row's gate contacts and the deep
  n-well's ring, and metal3 paths that ran half a width past the cell's edge
  and so changed its size.

39. Routes of the tile
----------------------

- The first route extraction took the tile by cell in Magic, whose top-level
  nets are the routes. Its corrections where the rails and the pad cover a
  cell came out negative on some routes (vdd -23.5 fF, vsinkb -4.4 fF,
  junction -1.3 fF to vss). The routes are now the flat tile's capacitance
  less that of each cell extracted alone, pair by pair, which leaves no
  negative pair (vdd 58.8, vsinkb 0.65 fF). A pair below -0.01 fF stops the
  build with its name.
- The flat extraction ends some capacitor lines with a comment, and the first
  parser dropped those lines, so vss to itail read -6.6 fF. Comments are now
  stripped, and a capacitor line that cannot be read fails the build.
- With four tracks in the bottom channel, outp saw 10.0 fF from vload_core
  against 0.6 fF for outn, which turns common-mode swing on the load gates
  into a differential signal. A second vload_core line on the far side of
  the outputs evens it to 14.5 and 14.3 fF. In the first placement vcm beside
  junction took 7.7 fF and ibias beside vdd 37.6 fF, until the tracks were
  reordered.
- DRC traps met while placing: metal3 within 1.34 um of a MIM's bottom plate
  (capm.11, capm.2b_a), which brought the range shunt's outputs down on
  metal2 beside the CMFB; metal4 outputs at 0.5 um pitch (m4.2); a 5 nm step
  where the tile's metal2, snapped to 10 nm, met the range shunt's line on a
  5 nm grid; output routes whose square ends reached past the tile's edge;
  and the bias cell's p implant 0.13 um from the tile's right edge, which
  fails psdm spacing against a mirrored neighbour. The tile's edges were
  checked once by hand against mirrored copies (a 3 x 3 arrangement of
  mirrored tiles, KLayout's deck on the seams and Magic's full DRC on the
  whole), which CI does not repeat.
- The routes cost 0.013 dB of high-range gain and 0.67 MHz of bandwidth at
  tt (ac bench, every cell extracted, with the route file and with its
  capacitors set to zero, commit 42c8845).

40. Cost of CI with the tile
----------------------------

The first clean-clone CI run with the tile (commit 5d677fd, eight signoff
jobs on 8 cores, /usr/bin/time -v) passed but took 9,049 s of CPU and
28 min 43 s of wall time, over the two hours. By the times of their run
folders the 124 hd2 runs took 5,034 s (40.6 s each, against about 30 s in
the CI run of commit 84d52c1), the recovery runs 679 s, hd2long 506 s,
modelhd2 408 s and the echo runs 352 s, with the tile's own configuration
about 300 s more. Two causes were found. On this machine one hd2 run of
commit d4bb172 took 38.5 s of CPU alone, so the machine ran about 1.3 times
slower than the one of the earlier CI. The redrawn core, with the sink
replica's nine devices and the receive latch, and the extracted bias cell
added about 13 % (43.7 s for the same run of commit 5d677fd, both by hand
with one ngspice thread).

The hd2 testbench's maximum step, 0.2 ns, set most of its 13,300 time
points a run. Eight runs (tt, slow_cold and fast_hot nominal, and the worst
sample of each range at each corner in that CI run) were repeated at 0.1,
0.2, 0.4 and 0.5 ns, and at 0.4 ns with Gear integration (by hand, with
signoff's start-up file). Against 0.1 ns the 0.2 ns step moved HD2 by up to
0.32 dB, 0.4 ns by up to 0.95 dB, and 0.5 ns by up to 0.19 dB, each at its
largest where HD2 lies far below the limit (-52 to -65 dBc). 0.5 ns divides
the 40 MHz clock's half period, while 0.4 ns does not. On the worst samples
(-43.3 dBc high, fast_hot; -44.7 dBc low, slow_cold) the 0.5 ns step moved
HD2 by 0.00 and 0.02 dB. The hd2 testbench now steps 0.5 ns and changes the
tone and the range by alter in place of alterparam and a reset, which gave
the same figures to 0.01 dB, at 23.3 s a run among eight. The echo
testbench at 0.5 ns gave the same gains to 0.01 dB and the power within
0.2 % of 0.1 ns at tt, slow_hot and fast_hot, at 45 s a run against 70 s.
hd2long keeps 0.2 ns, because its gate drift is a charge balance (note 19).
The closing clean-clone CI runs then took 5,841 s of CPU and 19 min 43 s
(commit 321f05c) and 7,144 s and 23 min 26 s (commit fec342e, the same
figures), because this machine's speed varies by about a fifth; at its
slower speed the run keeps only 56 s under two hours. Steps of 0.625 and
1.25 ns saved a further 10 and 25 % but moved HD2 by up to 0.38 and 0.78 dB
against 0.1 ns (same eight runs), so they were not taken.

41. Blank pedestal through the tile's top band
----------------------------------------------

In the closing CI run (commit 321f05c) the pedestal that a toggle of blank
leaves on the output reads -0.71 to -0.79 mV at the locked corners and
-0.85 mV on the worst of 30 samples at tt, against -0.19 mV on the redrawn
core with estimated routes (note 36). recovery_blank still reads 0 us,
because the step stays inside its 1 mV, but with 0.15 mV to spare. The
route file gives 0.287 fF from in to blank, and the recovery bench at tt
with that one capacitor removed gave -0.185 mV (by hand, on the CI clone),
so the whole rise comes from it. The coupling lies where the core's in pin
and its in wiring meet the tile's metal5 blank line, the innermost line of
the top band, 2.8 um above the pin. Bringing the pad's stub down to metal4
below y 112 um cut it only to 0.198 fF (by hand, not kept), because the rest
comes from the core's own in wiring under the band. The fix is to move the
blank line away from the core (the band's order) or the core's in pin lower,
both changes to the tile's top edge that the four-channel release redraws,
so it was left for that release and is listed in the datasheet's known
limits.
