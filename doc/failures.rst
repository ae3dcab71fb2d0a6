Design failures
===============

Each entry is a failure met while building the regulator, with its cause and
the fix that went in. Tool traps that cost a run are kept too, because they
will catch the next person. The figures under Drawn core come from the
extracted core (signoff's DRC, LVS and extraction, and trial extractions of
changed copies where an entry says so). The figures under Loop model come
from the model bench's block runs of the extracted core with the bias cell,
divider and bleed as schematics. Every other figure comes from a
schematic simulation: the cell's own block bench under bench/blocks, run with
`signoff sim`, `make crossings`, or under Regulator the named bench of the
whole regulator.

Current reference
-----------------

Start-up branch left on at ss, 3.6 V
   A pull-up of two PMOS with their gates on vss gave 0.8 uA, more than the
   10 um sense device could sink at ss, -40 C. The sense node floated to 2.1 V,
   the start-up device conducted and ib_ea rose 7.9%. The pull-up is now four
   0.42/20 PMOS with their gates on the NMOS bias line, and the sense device is
   20 um wide.

Supply ripple on the PMOS gate line
   The large drain of the 8x NMOS sat on the PMOS gate line, so 1 MHz ripple
   moved ib_ea by -13 dB. An NMOS cascode on that device and a filter capacitor
   from the gate line to vdd brought it to about -27 dB.

Cascode squeezed the 8x device
   With the cascode's bias diode at 1/4 the 8x device had 85 mV of VDS at ss,
   -40 C. The diode is now 1/8.

Reference 9.3 us late on a 10 us ramp
   The start-up device had its source on the NMOS gate line, so it limited
   itself and could not discharge the filter capacitor. Its source is now on
   vss and the reference starts during the ramp.

Parameter named ln
   A trial netlist named a parameter ln, which ngspice reads as its log
   function, and every device failed with an undefined parameter. It was
   renamed.

Error amplifier
---------------

PMOS drain and source swapped
   The pfet3 symbol has its source on the top pin, and the first netlist had
   every PMOS reversed. The schematic generator now puts the source label on
   the top pin for PMOS, and the netlist was read device by device.

Cascode bias diode too weak
   With the vcp diode at W/L of 0.25, vcp sat at 1.1 V and the folding PMOS
   lost about 0.9 V of headroom. At W/L of 1 they sat 30 mV from triode. The
   diode is now 4/6, which leaves 80 to 180 mV.

Mirror 15 mV from triode
   Shrinking the NMOS mirror to 5/8 for its pole left it 15 mV from triode. The
   vcn diode went from 2/10 to 1.5/12, which gives 126 to 259 mV of margin.

Second pole at 17 MHz
   The mirror and the 10 kohm reference resistance against the pair's gate
   capacitance made a second pole at 17 to 18 MHz. A 5/8 mirror and a 120/1.8
   pair (from 150/2) moved it to 20 to 29 MHz.

Block bench loaded by the divider
   The amplifier bench hung the 30 kohm divider on out, which needs more than
   the 20 uA the amplifier can source, so out stuck at 0.58 V. The bench closes
   its DC loop through a controlled-source copy of the divider, as the real
   divider sits on vout.

Regulator
---------

Start-up overshoot of 5 to 16%
   The startup bench (`signoff sim`, tt and ff) showed it. On a 10 us supply
   ramp vcasc lagged the rail by up to 1.5 V through its 3 us RC. The follower sat drain-limited with vout tracking its drain, and the
   amplifier wound the gate up to 2.7 V. When the cascode caught up, vout went
   to 2.08 V (16%, tt, 85 C, 3.6 V, 10 mA) until the gate slewed down. A diode
   clamp from the gate to the follower's drain or to vcasc was rejected,
   because a native device conducts tens of uA backwards at ff with its gate
   and source together. The fix is a small native device (Mcatch, 4/0.5) from
   vdd to vcasc with its gate on the follower's gate. It drags vcasc up behind
   the gate while vcasc lags, so the gate can't wind up, and it is off in
   regulation with vcasc 0.5 V or more above the gate. In the full
   `signoff run` overshoot is now under 0.6% and settling under 10.2 us at tt,
   ss and ff.

Supply rejection with 4.7 dB of margin
   The psrr bench gave 34.7 dB at 1 MHz at ff, 85 C, 3.0 V, with the drain
   path through the cascode's gds setting it, and 0.2 pF from vdd to the gate
   would have cost 3.7 dB more. The amplifier's bias went from 5 to 10 uA and
   the vcasc filter from 10 to 33 pF, which gave 41.7 dB on the schematic
   (doc/supply_rejection.rst has every step).

Power-down
----------

The figures here come from schematic runs of the whole regulator through the
wake deck's first form, at the named corner, with an ideal stand-in for the
enable cell (pd and pd_b switched at once) while that cell was being drawn.

Wake put the whole rail across the cascode
   With the head switch's gate on pd, vdd_sw reached the rail in about 0.4 us
   while vcasc and the middle node were still near vss. The cascode saw
   3.00 V at ss, -40 C, 3.0 V and 3.43 V at ff, 85 C, 3.6 V, over the 3.3 V
   that the native is documented for. The switch now has a gate of its own,
   sw_gate, pulled up hard while powered down and released through a
   microamp sink, so it sits on its Miller plateau as vdd_sw rises. That
   alone left 3.29 V at ss, -40 C, 3.6 V, because the reference starts about
   1.2 us after the rail is up there. A 5 V NMOS diode from vdd_sw to vcasc
   (Mpre) now drags vcasc up behind vdd_sw and is off once the filter has
   settled. The largest VDS of any native on a wake fell to 2.27 V.

Bias kick overshot the wake by 7 to 9%
   On a wake the rail is already up, so the reference's start-up device
   pulled pb down at full strength and ib_ea peaked at 117 uA (tt, 27 C),
   twelve times nominal. The amplifier's folding sources followed to 285 uA,
   slewed the gate at 8 V/us and vout overshot by 7.0% (tt, 27 C, 3.3 V,
   10 mA) and 8.4% (ff, 85 C, 3.6 V, 0.5 mA). The start-up device went from
   2/1 um to 0.42/10 um, which held the peak to 12.6 to 13 uA at the three
   corners (bias cell alone) and the overshoot to 0.3% or less. The planted
   fault startup_kick puts the old size back.

Accuracy sweep took 16 minutes of CI
   Every point of the accuracy bench's DC load sweep needs gmin stepping in
   signoff's simulator mode, with or without the power-down devices and even
   with ideal bias currents, so a 20-point sweep took about 30 s a run on the
   extracted core and 16 minutes for the row's 240 runs on 8 cores. Raising
   itl2, rshunt or gmin did not change it. The sweep now has five points from
   0.5 to 10 mA. Over the 240 runs of the 20-point sweep the error was
   monotonic in load to within 0.009 % of the five-point extremes.

Drawn core
----------

Dummy with its gate on vss kept by LVS
   A dummy finger with source and drain on one net but its gate on vss was
   kept by signoff's LVS as a device, and the match failed. LVS drops a dummy
   only when gate, source and drain share one net, so every dummy in the
   amplifier is tied whole to its neighbour's net.

Via on a narrow source stripe
   A via1 straight on a 0.23 um source stripe of the amplifier broke the
   one-direction metal1 overlap rule. Every via now gets its own metal1 pad.

Latch-up rule in the amplifier
   The rings alone left parts of the amplifier too far from a tap. Two tap
   rows, under the pair and above the NMOS cascodes, are joined to the ring in
   local interconnect.

vcasc beside the vdd plate
   With the cascode gates contacted at both ends, vcasc metal ran under the
   vdd plate and the extraction gave 122 fF from vcasc to vdd. The gates are
   now contacted at the bottom only (89 fF, nearly all of it the cascode's own
   drain stripes beside its gate fingers).

Capacitors open to vdd on metal5
   A metal5 vss shield over the gate capacitor was first left out, because it
   added 0.9 pF from the gate to vss in the extraction. That left nothing to
   stop the level above from running vdd over the arrays, and in trial
   extractions a vdd sheet over both dropped supply rejection to 29.8 dB at
   1 MHz (tt, 85 C, 3.0 V). Capacitance to vss is harmless, so both arrays now
   carry a vss shield on metal5.

vcasc pin on the wrong side
   The pass cell first brought vcasc out at its left end, beside the gate pin,
   while the filter stands at its right. The pin now leaves at the right, next
   to the catch-up device, so vcasc and the gate never share a channel.

Wide metal2 too close
   The new vcasc pin started 0.2 um from the 143 um wide mid plate, and the
   wide-metal spacing rule asks 0.28 um (KLayout's m2.3ab, Magic's met2.3b).
   It starts 0.3 um away now.

Amplifier range at twice the bias
   Doubling the amplifier's bias for supply rejection ran every device of the
   folded cascode at twice its current density, and the range with 60 dB of
   gain shrank from 0.90 to 2.30 V to 1.20 to 2.10 V at the hot crossings
   (make crossings). The mirror went from 5/8 to 10/8, which brought the
   bottom back to 1.05 V. doc/crossings.rst has the attempts.

Bias bench without its loads
   Once the core was one drawn cell, the amplifier and capacitor cells were no
   longer listed on their own, and the bias_startup deck, which loads the
   reference with them, failed with "unknown subckt". The deck now includes
   their schematic netlists, and the crossings configuration lists the leaf
   cells with the core as hand-written SPICE.

Device probes on the extracted core
   The extraction renumbers devices and flattens x1/n into x1_n, so the psrr
   deck's @m probes of the follower, the headroom deck's tail probes and the
   startup deck's v(xpass.mid) failed with "no such vector". The follower's
   and the tail's operating points are read by the block benches on the
   schematic, and the startup deck reads xpass_mid.

Array names in ngspice
   ngspice's @device[param] ends a device name at the first bracket, so the
   members of an xschem instance array (XMf[1]) could not be probed. The
   project's xschemrc writes them as ``XMf_1_``.

Pass cell and passives
----------------------

Threshold step at the 0.6 um bin edge
   A longer native channel for supply rejection hit a threshold about 0.13 V
   higher at L = 0.6 um. The longer follower grew its 0.6 to 10 mA VGS change
   to 160 to 210 mV (droop near 236 mV at ff), so both arrays stay at 0.5 um.

Gate-drain capacitance read 1000 times low
   BSIM4's operating-point cgd leaves out the overlap capacitance, which is
   nearly all of it here (1.5 fF against 0.53 pF). The benches add cgdo, which
   agrees with an AC measurement on one slice (34.0 against 33.9 fF).

Poly resistors 2% off
   The first lengths came from the sheet resistance alone. The model adds a
   head resistance of about 346/(W + 0.156) ohm and uses L + 0.247 um, so the
   lengths were set again from simulation.

No model for a 125 um native device
   A bare ngspice run binned the device on its total width, which is over the
   101 um bin limit. Binning goes by finger width with the hsa compatibility
   mode, which the sign-off runner sets.

Loop model
----------

DC sweeps that needed gmin stepping at every point
   Under the sign-off runner's ngspice settings (the hsa compatibility mode),
   every point of a DC sweep of the held core needed gmin stepping. The
   follower's 2,200-point table ran for over 7 minutes at tt before it was
   stopped, and the amplifier's 200 points took about 40 s, where ngspice
   without that mode finished the same deck in 2 s. The block decks now sweep
   in a slow transient that goes up and comes back, and the model averages
   the two directions so that the sweep's lag drops out. All block runs of a
   corner now take about 25 s.

Output capacitance read from the wrong admittance
   The capacitance at the core's output was first read as the imaginary part
   of its own admittance at 100 kHz, which gave -1.5 pF at tt. The cascode and
   the vcasc filter give the follower's 17.6 mS output conductance a phase
   that swamps a few picofarads there. The model now leaves the follower's
   source-to-body capacitance out beside the 200 pF, and takes Cgs from the
   gate's current when the output is driven, which reads 2.2 pF at tt.

A noise plot that was not where its name said
   After five AC runs in the same deck, `setplot noise1` found no plot of that
   name in the bench's run, though a shorter deck had one. The core deck now
   takes the spectrum with `setplot previous` right after the noise run.

Port names and file names in the control language
   The regulator's fb is a port of atarail_split, so its node is xreg.fb and
   not xreg.xregulator.fb. A file name written as op_$tag.txt was read as the
   variable tag.txt. The operating-point deck sets the whole file name in a
   variable.

Transistor decks run by hand outside signoff gave other figures
   Before the model bench ran its own loop and psrr decks, a trial ran the
   same composed decks by hand with ngspice, on the header and cells of a
   model run at tt. They gave 76.91 degrees of phase margin at 2 mA and
   53.88 dB at 1 MHz, where the same decks run by the model bench under
   ``signoff sim`` gave 77.65 degrees and 54.30 dB: the hand run's log says
   that no compatibility mode was selected, and signoff's runs select hs and
   a. The rows' figures come only from the bench under signoff; a deck
   tried by hand is compared only with another run by hand.

Charge-pump output
------------------

Noise at 58 uV with six gate capacitor units
   The charge pump's first gate capacitor had six units (10.7 pF). A trial
   deck of its core alone, with ideal bias currents and vcasc (not kept),
   gave 57.9 uV at ss, 85 C, 3.0 V and 58.5 uV at 3.6 V against the 60 uV
   row. More amplifier current did not help (57.8 uV at 3.5 uA), since the
   divider's thermal noise dominates inside the loop's bandwidth. Ten units
   (17.9 pF) move the crossover down to about 0.5 MHz, which gave 48 to
   51 uV in the same deck, and the slew on a wake still fits.

Charge-pump cascode at 3.3 V on a wake
   The charge pump's pass cell first took the main cell's soft start, one
   0.42 / 20 um ramp device. Its head switch has a quarter of the main one's
   Miller capacitance, so it closed four times faster, and on a wake at tt,
   -40 C, 3.6 V the charge pump's cascode saw 3.31 V and its catch-up device
   3.50 V while vcasc was still low (wake bench). Four ramp devices in series
   sink a quarter of the current, the switch closes with the main one, and
   the largest native VDS on that wake fell to 2.52 V.

A short on either output took the other out of regulation
   The charge-pump output first shared the main core's vcasc, with its own
   catch-up device between its switched rail and vcasc. A review of that
   design shorted vcp to vss through 1 ohm for 10 us (ss, -40 C, 3.0 V,
   10 mA on vout and 2 mA on vcp, hand runs of composed decks with the
   extracted core and signoff's start-up file): the charge pump's switched
   rail fell below vcasc, its catch-up device conducted backwards and pulled
   vcasc from 2.62 to 1.21 V, and vout fell to 1.149 V and rose to 2.50 V
   when the short ended. A short on vout took vcasc down with the main
   switched rail, which feeds the filter, and left vcp at 1.10 V. No row
   saw it, since no bench shorts an output. The charge pump now has its own
   vcasc: an atarail_cbias filter on its own switched rail, a precharge
   diode in its pass cell, and a 1.5 uA sink from the bias cell. In the
   same decks on the new design, vout stays within 1.4 mV during a vcp short
   and 6.2 mV after it, and vcp within 2.5 and 6.0 mV for a vout short (ss,
   -40 C, 3.0 V and ff, 85 C, 3.6 V).

CI took 56 minutes with the charge-pump output
   The first CI run with the charge-pump output (commit 901fa14) took 55 min
   54 s, against 17 min before it. The circuit is about twice the size, and
   two benches leaned on DC solves that need gmin stepping at every point in
   this simulator mode: the headroom sweep's 121 points took 665 s a run,
   and the accuracy bench's operating point and five DC points 26.5 s a run,
   240 times. Removing the enable or the bias cell from a trial deck let
   dynamic gmin stepping succeed, so their positive-feedback loops are the
   likely cause, but no direct Newton solution was found. The headroom bench
   now ramps vref over 240 us in a transient (33 s a run at tt, margins 8 to
   10 mV under the DC sweep's at tt from the loop's lag), and the accuracy
   bench takes the light end from the operating point and the heavy end from
   a 14 us transient (13.9 s a run at tt, with the last microsecond checked
   for settling). cp_step runs with the main transient's 5 ns step in place
   of 2 ns (81.86 against 81.61 mV at tt, 85 C, 3.0 V).

Coarser time steps that changed the figures
   To save time the wake and rewake benches were tried with a 20 ns step in
   place of 5 ns: the largest native VDS at tt, -40 C, 3.6 V fell from 2.50
   to 2.18 V, a spike the coarser step passed over. The off bench at 100 ns
   in place of 20 ns gave dvdd_lost_v of 3.9 mV against 0.13 mV at tt,
   27 C, 3.0 V. Both went back to their steps. The quiescent bench at
   100 ns gave the same figures to five digits and keeps it.

Model's supply rejection 1.9 dB off once the charge pump shared vcasc
   With the charge-pump output and the vref filter in place, the model bench
   at ff gave 48.13 dB at 1 MHz against the transistors' 50.02 dB, where
   the row allows 2 dB. The core deck held only the main core, so the ripple
   that the charge pump's cascode and catch-up device put on vcasc, and its
   amplifier on vref, never reached the block runs. The core deck now runs
   the charge-pump output in its own loop on the core's rail, and the model
   takes the filter's 19.7 pF in the reference's impedance. The model bench
   then gave 0.18, 0.68 and 0.33 dB at tt, ss and ff.

Benches
-------

Figure names turned into numbers
   In a .control block a tag such as 0p6ma was read as the number 0. The
   pass-cell bench names its cases light and full.

Two runs of one bench at once
   Running signoff sim twice at once on the same configuration and bench
   empties the other run's folder. Block studies run one after another, each
   designer from a configuration of their own.

Device current not saved in a transient
   An @m device current read after a transient gave "no such vector", because
   ngspice saves device currents only when a .save names them.

Loop variable inside a device path
   A foreach variable in the middle of an @m device path was not expanded, so
   the psrr deck reads one follower instance and multiplies by the 16
   identical instances.

Measure that finds nothing voids the run
   A .meas with no crossing voids the run before the deck can print why, and a
   failed .meas keeps an old value. The sign-off benches use no .meas, and every
   figure they give is computed by the post script from the waveforms they
   write.
