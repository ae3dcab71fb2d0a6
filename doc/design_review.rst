Design review
=============

The plan was read before any design work by reviewers who had no part in it
and who got only the requirements and the plan. They worked concrete cases by
hand from the kit's model cards. A second reading of the plan later added two
cases. Every case below held for the plan as it stood, and the plan was changed
for each.
The figures in the failing cases are the reviewers' hand estimates from the
model cards, unless the fix says that a simulation confirmed them. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Supply ripple at 1 MHz, 10 mA, reaches the output through the
       follower's gds and through Cgd into the held gate. The two paths are in
       phase and sum to about -26 dB, and a loop crossing near 0.5 MHz wins
       back 1 to 2 dB, so the 30 dB row fails.
     - high
     - A second native device in series above the follower, as a drain
       cascode on vcasc, an RC-filtered node 0.45 V under the rail. PMOS bias
       filters return to vdd.
     - psrr row at every corner on the extracted core; the follower's gm,
       gmb, gds and Cgd are printed by the pass cell's block bench
       (bench/blocks/pass_op.spice), since the extracted core has no device
       names to probe
   * - The budget took the native follower's threshold as 0.45 V. The card
       gives +0.10 V at ss, -40 C and -0.22 V at ff, 85 C with 1.8 V of
       source-body voltage, so the gate must span 1.45 to 1.95 V.
     - medium
     - Budget rewritten from the card. The amplifier must also reach down to
       1.45 V.
     - pass-cell operating point at 0.6 and 10 mA, ss and ff
       (bench/blocks/pass_op.spice), headroom and loop benches
   * - At ss, -40 C and 3.0 V the input pair's threshold leaves the tail node
       at 0.13 to 0.19 V, and a tail sized for 0.2 V of overdrive falls into
       triode. The bias current is also 0.6 to 0.7 of nominal there.
     - medium
     - Pair at gm/Id of 18 or more (W/L of 25 or more), tail in weak
       inversion (W/L of 100 or more) with 50 mV above VDSAT. The headroom
       sweep starts at 1.2 V.
     - tail_margin_mv of the amplifier's block bench at the corner crossings
       (doc/crossings.rst); the headroom bench printed it until the core was
       extracted
   * - A dead reference leaves vout near 0.1 V, yet settle time measured
       against the run's own final value is short and the overshoot is zero,
       so both start-up rows pass. A reference that kicks and dies, or whose
       start-up branch never turns off, passes bias_startup.
     - high
     - The startup bench prints nothing when the final value is more than 2%
       off target. late_us is the time beyond which the current stays above a
       quarter of nominal, and no figure is printed when the final current is
       outside half to twice nominal or the start-up branch still carries 1%
       of it. AC and noise benches check their operating point the same way.
     - planted fault open_startup, which must fail bias_startup, and the tests
       of the post script
   * - A signed error fails a row with a lone max only by being negative, as
       the 10 mA window always sits a little low.
     - medium
     - transient.error_pct and the model's droop error are absolute, droop_mv
       is positive. Only accuracy.error_pct is signed, against both bounds.
     - function_typical, and the tests of the post script
   * - On the 10 to 0.5 mA release at 85 C and 3.6 V the follower can't sink,
       so vout rises about 150 mV toward the limit of the load's 1.8 V
       devices, and no row reads it.
     - medium
     - The transient bench prints release_mv and peak_v, carried as stretch
       rows (peak at most 1.95 V). An active pull-down is later work.
     - stretch rows release and peak
   * - While vout is still near 0 on a 3.6 V rail a single follower sees about
       3.5 V from drain to source, beyond the 3.3 V the kit documents.
     - low
     - The cascode of the first case splits the rail.
     - max_vds_v of the startup bench
   * - The CPU budget of CI left out several benches and the planted faults.
     - low
     - Recounted at 385 runs and about 3,700 s, plus about 2,400 s of faults
       and layout checks. Faults aim at short benches.
     - CI run time
   * - Accuracy, droop and 1 MHz rejection are judged on the schematic only,
       although the specification asks for them on the extracted core. With
       1.5 pF from the vdd straps to the gate, 5% of the ripple reaches the
       gate (about -26 dB), which the schematic can't show.
     - high
     - An analog configuration for the drawn core, with DRC, LVS and
       extraction, and every bench of the regulator run on its extracted
       netlist.
     - signoff/atarail_core.toml, and the accuracy, droop and psrr rows of
       signoff/atarail.toml, whose runs hold the extracted core
   * - On a 10 us ramp to 3.6 V at ff and 0.5 mA, vcasc lags the rail by its
       RC, so the follower stays drain-limited while the amplifier drives the
       gate to the rail. When the cascode catches up the wound-up gate lets
       vout overshoot by 10 to 20%.
     - high
     - Confirmed in simulation before the fix (16% at tt, 85 C, 3.6 V,
       10 mA, and 12.7% at ff). A native device in the pass cell (Mcatch,
       4/0.5) runs from vdd to vcasc with its gate on the follower's gate. It
       drags vcasc up behind the gate while vcasc lags, so the gate can't wind
       up, and it is off in regulation. A gate clamp to vcasc was not used,
       because a native diode conducts backwards with its gate and source
       together.
     - startup_overshoot at every corner, and the row startup_windup at ff,
       3.6 V, 0.5 mA

Review of the first circuit
---------------------------

A reviewer read the landed schematic design and its benches before the core
was drawn, and ran the psrr bench with the supply split between the blocks. The
findings below held for that circuit. Each was fixed in the circuit, the layout
or the documents, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The amplifier and bias schematics were typed out by scripts as devices
       joined only by net labels, with no wires, so the amplifier could not
       be read from its schematic.
     - medium
     - Every leaf cell is now a wired xschem schematic with the reason for
       each size beside its device. The scripts are deleted, and regular
       arrays use xschem instance arrays.
     - netlists compared line by line and the transient bench at tt before
       and after (doc/schematic_redraw.rst)
   * - The core netlist held estimated wire loads as ideal R and C, which LVS
       refuses, and the extraction gives no resistance for the 10 mA straps.
     - medium
     - The core holds no ideal element. The straps of the 10 mA path get
       their widths from a hand figure in layout/atarail_pass.tcl (0.22 ohm
       from the vdd pin to the cascode drains, fed at one end, and the same
       from the follower sources to vout).
     - lvs of signoff/atarail_core.toml
   * - Supply rejection at ff, 85 C, 3.0 V, 10 mA was 34.7 dB at 1 MHz, 4.7 dB
       from the row, with the drain path through the cascode's gds setting
       it. 0.2 pF from vdd to the gate would have cost 3.7 dB more.
     - high
     - The amplifier's bias doubled to 10 uA and the vcasc filter grew to
       33 pF, which gave 41.7 dB on the schematic (doc/supply_rejection.rst
       has each step). Quiescent current rose to 258 uA at tt.
     - psrr row at every corner on the extracted core
   * - The gate capacitor and the vcasc filter were top-level cells, so an
       extraction of the amplifier and arrays alone would miss their coupling
       to vdd, and the wire estimates tied gate and vcasc only to vss.
     - high
     - The core takes in both capacitor cells, so the gate and vcasc nets are
       extracted whole. Metal5 is empty, the bottom plates are on vss, and
       the gate rises between the amplifier and the arrays, away from every
       vdd strap. The extraction gives 1.3 fF from vdd to the gate and 89 fF
       from vdd to vcasc, nearly all of it the cascode's own drain stripes
       beside its gate fingers.
     - psrr row on the extracted core, and the extracted netlist of
       signoff/atarail_core.toml
   * - The README said that the cascode keeps supply ripple from reaching the
       output through the follower's drain, which is not true as built.
     - low
     - The README now says how much of the ripple passes the cascode and what
       removes the rest.
     - doc/supply_rejection.rst

Review of the start-up catch-up
-------------------------------

The catch-up device (Mcatch in the pass cell) changes the architecture, so it
went through the same kind of review. The reviewer worked candidate faults
through schematic simulations of the whole regulator, with the device and
with a copy of the pass cell without it, and found no fault. The candidates
and the figures that cleared them are below (schematic, `signoff sim` at tt,
ss and ff over 3.0 and 3.6 V, -40 and 85 C, and 0.5 and 10 mA unless the row
says otherwise).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Candidate
     - Result
   * - Conduction in regulation
     - vcasc stays at least 0.645 V above the gate (ss, 3.0 V, 85 C, 10 mA),
       and the device carries at most 1.4 pA
   * - Load step and release
     - the gap stays above 0.644 V, and droop and release move by under
       0.1 mV
   * - Headroom sweep to 1.8 V at 3.0 V
     - margin of at least 704 mV with the device, 591 mV without it, because
       it lifts vcasc near dropout
   * - Stability where it conducts (vref 1.5 to 1.7 V, ss, 3.0 V, 85 C)
     - phase margin 84 to 92 deg
   * - Loop, supply rejection and noise in regulation
     - phase margin within 0.001 deg, rejection within 0.05 dB, noise within
       0.001 uV of the cell without the device
   * - Start-up on 10 us and 1 ms ramps
     - overshoot at most 0.52% and 0.007%
   * - Supply dip to 2.0 V for 10 us
     - recovery overshoot at most 1.0%, against 10.3% without the device
   * - Power cycling, 3.6 V off for 3 us and back in 10 us
     - every case returns to 1.800 V with a peak of at most 1.809 V
   * - Voltage across the device
     - at most 1.41 V drain to source and 3.25 V source to body, under what
       the cascode already sees
   * - Mismatch (by hand)
     - a 10 mV threshold spread against a 0.645 V gap, with picoamps of
       current

Not run in that review: accuracy with mismatch samples, bias_startup, ramps
faster than 10 us and overload current. The drawn core must contain Mcatch.

Review of the drawn core
------------------------

A reviewer who had no part in the layout read the layout scripts, the layout
picture, the extracted netlist's gate, vcasc and vdd nets, and the waveforms of
the transient, startup and psrr benches on the extracted core, and ran trial
extractions of changed copies. One finding was serious and is fixed. The minor
ones are listed with what was done about them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Nothing kept the level above from running vdd on metal5 over the two
       MIM arrays. In trial extractions a vdd sheet over the gate capacitor
       gave 0.92 pF from vdd to the gate and 30.9 dB at 1 MHz (ff, 85 C,
       3.0 V), and over both arrays 29.8 dB at tt, 85 C, 3.0 V.
     - high
     - A vss shield on metal5 over both arrays, landed on their metal4 vss
       rings. It adds about 0.9 pF from the gate to vss. The psrr bench on
       the extracted core gave 41.0 to 41.3 dB at 85 C, 3.0 V afterwards.
     - drc and lvs of signoff/atarail_core.toml, psrr row on the extracted
       core
   * - The 10 mA vout port is the pass cell's bus inside the cell, and fb
       enters at the opposite edge, so the divider's route is long.
     - low
     - vdd and vout are meant to be reached from metal5 over the pass cell,
       which the shields leave free. The README says so. The divider sits
       outside the core and senses vout at the regulator's pin.
     - README, Layout
   * - The ring sides between the NMOS and the n-well, and the two tap rows
       of the amplifier, are strapped in local interconnect only, with about
       2 to 4 kohm to their free ends.
     - low
     - Not changed. DRC's latch-up spacing is met, and metal1 risers cross
       those sides. Strapping them in metal1 is the first change for the
       next layout pass.
     - none beyond DRC
   * - The hand figure for the follower sources to the vout pin matched the
       vdd side's 0.22 ohm, while a trial extraction with wire resistance gave
       0.31 ohm on average and 7.3 mV at the worst finger (ff, 85 C, 3.0 V,
       10 mA).
     - low
     - Still under the 0.5 ohm aim. Droop moved from 165.3 to 168.0 mV in
       that trial. The signed-off runs extract capacitance only.
     - droop row on the extracted core
   * - The gate is a labelled metal2 port on the most coupling-sensitive net.
     - low
     - It is a port of the core for probing, and the README says it must stay
       unconnected.
     - README, Layout
   * - With the vcasc filter at 10 us, vcasc is still 130 mV short of its
       final value at the 30 us load step at ss, 85 C, 3.0 V, so droop reads
       164.3 mV against 160.9 mV with the step at 90 us.
     - low
     - The figure is conservative, and the transient's timing is fixed by the
       locked rows.
     - droop row
   * - The offset row's 20 samples are nearly the same draws at every corner.
       40 samples at tt gave a sigma of 0.94 mV and a worst of +3.47 mV.
     - low
     - Still inside 5 mV. The row's seeds are signoff's own.
     - offset row of signoff/atarail_core.toml

Not checked in that review: antenna rules, electromigration against the kit's
tables, latch-up beyond geometry and DRC, density and fill, thermal coupling
from the pass arrays, and ESD. The loop, noise, headroom, quiescent, accuracy
and bias start-up benches were read from a full sign-off run, not rerun by the
reviewer.

Review of the loop model
------------------------

The model went through three readings. Short tests with known answers
(tests/test_model.py) were written by someone who had not written the model,
and their failures were kept in as expected failures until the fixes below
went in. The records' comparison with the transistors at tt (doc/model.rst)
found the two largest gaps. A reviewer with no part in the model then read
model/, the block decks and the tests, and ran the model on copies of the
bench's ss and ff runs, transistor transients with the step moved, and an AC
run of the divider into the core's fb input, all at tt, ss and ff as named.
The droop figures are the bench's droop_error_pct, from ``signoff sim
signoff/atarail.toml model`` on the extracted core with the bias cell, divider
and bleed as schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The load step drove the amplifier from beta times the pin at once,
       while fb lags the pin by about 10 ns behind the divider's 20 kohm and
       the 0.45 pF into the amplifier's input. The model's droop fell 4.7 to
       5.2 mV short of the transistors'.
     - high
     - fb is a fifth state of the load step, ``R_th C_fb dv_fb/dt = beta
       v_pin - v_fb``. droop_error_pct went from 3.89, 4.75 and 3.22 % to
       2.16, 3.36 and 1.11 % at tt, ss and ff.
     - model_droop row
   * - The model held fb and vref at ideal sources. It gave 42.7 dB of supply
       rejection at 1 MHz against the transistors' 46.9 dB at tt, 3.3 V,
       27 C, and 4.6 to 4.7 degrees more phase margin.
     - medium
     - The loop gain carries ``beta(s)`` with the capacitance into fb read
       from the block run, and the ripple into fb and vref is a fourth supply
       path. The model now gives 46.93 dB and about 1 degree more margin.
     - doc/model.rst table from ``make records``
   * - The transient bench's step comes at 30 us, before the vcasc filter has
       settled from the supply ramp, with vcasc 103 to 156 mV short. The
       transistors' droop reads 1.4 to 3.6 mV above that of the settled
       circuit.
     - medium for the comparison, low for the droop row
     - Not changed. The bench's droop is the larger, so the droop row's
       figure is the conservative one, and moving the step to 130 us would
       triple the transient runs' time in CI. doc/model.rst gives the
       settled figures.
     - droop and model_droop rows
   * - The operating point accepted an amplifier table that rises with fb,
       so a swapped sign gave a droop in place of an error.
     - medium
     - The operating point refuses such a table.
     - test_amplifier_table_of_the_wrong_sign_gives_no_operating_point
   * - The loop gain stopped at the core's output, though the divider senses
       the pin past the 0.15 ohm strap. T was off by 2 % at 100 MHz.
     - low
     - T carries ``1 / (1 + R_strap Y_pin)``.
     - test_loop_gain_from_the_node_equations and
       test_closed_loop_solves_the_node_equations
   * - The bench read no operating point against its target, so a dead bias
       with a leakage-sized current would have gone through.
     - medium
     - The bench holds each operating point to 2 % of 1.5 vref and the
       amplifier's bias to half of nominal, as the post script does, and
       prints no figure otherwise.
     - model bench
   * - The amplifier's noise was referred to the output through the DC beta,
       though the loop gain now carries beta(s).
     - low
     - It is referred through ``|beta(s)|``, 0.16 % at 1 MHz.
     - model_noise_uv
   * - An operating point that could not be solved with a load resistance
       raised a TypeError from its own error message.
     - low
     - The message names the resistance.
     - test_load_resistance_with_no_balance_gives_measure_error
   * - The offsets of the mismatch samples were read from the rising sweep
       only, so the sweep's lag biased them by about 0.2 mV.
     - low
     - Both directions are averaged, as for the amplifier's table.
     - model_offset_sigma_mv
   * - The requirements listed neither scipy nor control, and the bench called
       a numpy function that older numpy lacks.
     - low
     - Both are in requirements.txt, and the bench integrates with the post
       script's own function.
     - CI from a clean clone
   * - ``R_th C_fb`` comes out about 1 ns short of the fb lag that an AC run
       of the divider into the core's input gives at ss, probably the
       divider's own capacitance.
     - low
     - Not changed. It moves the droop by about 0.06 mV and the margin by
       about 0.5 degree.
     - none
   * - The load block's values, the strap and the reference's resistance are
       typed into model/step.py and model/loop.py from the decks.
     - low
     - Not changed. A change in the decks would show as a droop_error_pct
       that no longer agrees.
     - model_droop row

The reviewer found the node equations at the gate and output, the strap, the
load step's mass matrix, the break point of the loop, the division by 1 + T,
the noise referral and the error formulas sound, and every sign read from the
held-node admittances right. Cgd to the cascode's mid node is already inside
the gate capacitance and Cgs as the block run reads them with the cascode
working. Holding Cgs at its light or full value moves the ss droop by about
1 mV, removing the supply's 1 ohm moves it by 0.09 mV, and a follower sweep ten
times slower moves the gate by 0.17 to 0.32 mV at both ends of the droop path.
The planted fault bleed_ratio moved the model's droop from 125.07 to 119.71 mV
at tt in the reviewer's run, before the fixes above. Run again on the fixed
model, it moves the droop from 127.33 to 121.90 mV, and its comment gives
those figures. Not checked in that review: model/records.py and
its tests, the transistors' loop, psrr and noise benches beyond the figures in
doc/model.rst, the fault's quiescent figures, and other supply and temperature
points.

Review of the drawn core and the plan for power-down
----------------------------------------------------

One reviewer read the landed design after the model (drawn core, extracted
netlist, model, benches and open list) and ran single benches in private
copies. A second reviewer read the plan for power-down and the charge-pump
output against the built design and ran single-device and pass-cell decks on
the kit's models. Their figures are their own runs. The findings and what now
covers each are below. The charge-pump findings are planned for the
charge-pump output and are covered by its benches once they exist.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The README and datasheet said that the core's gate and vcasc ports
       stay unconnected. vcasc must be joined to the bias cell's ib_casc.
       Left open, vcasc sits at the rail, the cascode falls into triode and
       1 MHz rejection at 3.0 V, 85 C falls to 31.9 dB at tt and 29.5 dB at
       ff.
     - high
     - A port table for atarail_core in the README and the datasheet gives
       what each port joins. Only the gate stays open.
     - psrr rows on the whole regulator; the top level's LVS once it is
       drawn
   * - The droop agreement row can't see the loop part of the model. At ss,
       85 C, 3.0 V the held-gate drop is 152.8 of the model's 161.5 mV, and
       the amplifier's pole divided by 100 or its current and pole times 10
       both still pass 15 %.
     - high for the row's purpose
     - The model bench also runs the loop bench at 0.5, 2 and 10 mA, the
       psrr bench and the transient bench at its corner, holds its phase
       margin, gain margin at 10 mA, 1 MHz rejection and recovery to within
       10 mV to them, and prints the held-gate drop beside the droop.
     - model_phase_margin, model_gain_margin, model_psrr and model_recovery
       rows at tt, ss and ff; model_held_drop_mv printed (doc/model.rst)
   * - Quiescent current was judged at tt, 3.3 V, 27 C only. At tt it rises
       to 297.8 uA at 3.6 V, 85 C, and to 348.6 uA at ff.
     - medium
     - The locked row runs at tt over supply and temperature. The bleed is
       1:10 (50 uA) and the divider 60 kohm units (10 uA), so the main
       output has room for the charge pump. A stretch row prints the
       current at every corner, and the datasheet gives its maximum.
     - quiescent row at tt over supply and temperature; quiescent_corners
       stretch row
   * - SIGNOFF PASS covers the drawn core only, with the bias cell, divider,
       bleed and top level still schematics, and the core's 10 mA straps are
       missing from a capacitance-only extraction.
     - medium
     - The README's results say what the pass covers. The top level's
       strap estimates take the core's own figures: 0.28 ohm on the vdd side
       (hand figure, 0.22 ohm before the head switch's plates were added)
       and 0.31 ohm on the vout side (trial RC extraction).
     - netlist/atarail.spice; the drawn top level later
   * - A 0.1 to 2 mA charge-pump load can't droop less than 100 mV with its
       gate held (144 mV at ss, 85 C, 3.0 V with 500 um of follower).
     - high
     - The charge pump's load range is 0.5 to 2 mA (79 mV static at that
       corner), and cp_droop stays at 100 mV. Its follower is 500 um and its
       gate capacitor 17.9 pF.
     - cp_droop row at every corner (cp_step bench)
   * - With the vcasc filter and the catch-up device on the unswitched rail,
       vcasc sleeps at the rail with 3.6 V across the cascode's oxide, and a
       wake at ss, -40 C, 3.6 V puts 3.46 V peak across the follower.
       Parking vcasc at vss with the filter on vdd draws 62 uA.
     - high
     - The filter's top and the catch-up device's drain sit on the head
       switch's drain (vdd_sw), so vcasc sleeps at vss with no current.
     - off_current and off_current_hot (ff, 85 C, 3.6 V, 100 kohm); the
       wake bench's max_vds_v and the wake_vds row
   * - The plan's current budget halved the main amplifier to 55 uA, the
       setting that gave 37.5 dB at 1 MHz at ff, 85 C, 3.0 V, and a 35 uA
       charge-pump amplifier into 25 pF takes 5.5 us to slew on a wake at
       ss, -40 C.
     - medium
     - The main amplifier keeps its 10 uA bias (110 uA in all). The room
       comes from the bleed, the dividers and the charge pump's own gate
       capacitor, sized with its amplifier: 2.5 uA (28 uA in all) into
       17.9 pF.
     - psrr, quiescent and wake_time rows; cp_wake_time and cp_rewake at
       every corner

Review of the power-down circuit
--------------------------------

A reviewer who had no part in the power-down read the enable cell, the bias
cell's off switches, the pass cell's head switch, soft start, precharge and
pull-downs, the wake, rewake and off benches and their rows, and hunted
failures at mode changes in schematic simulations of the whole regulator (tt,
ss and ff, 3.0 and 3.6 V, -40 and 85 C). No failure of the circuit itself
turned up. Two of the findings showed a circuit broken on purpose in a
private copy passing every power-down row, and both are fixed in the off
bench. The figures are the reviewer's schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - No row saw the off state after a power-down from on, since the off
       bench only ramped vdd with en low. A bias cell without its pb and nb
       off switches passed every power-down row, and still drew 135.4 uA
       100 us after a real power-down (tt, 27 C, 3.3 V).
     - medium
     - The off bench now wakes the regulator at 20 us and drops en at 40 us,
       and off_current is the current 30 to 40 us later. It prints no figure
       unless vout was on target before the power-down.
     - off_current, off_current_hot
   * - Losing dvdd while on was held by no row. An enable cell without its
       weak pull-up on the off-sense node passed the off rows, yet kept the
       regulator on at 10.14 mA after dvdd fell with en high (ss, -40 C,
       3.0 V).
     - medium
     - The off bench wakes the regulator again at 80 us and drops dvdd at
       95 us with en still driven high. The output must be under 0.1 V 30 us
       later.
     - off_dvdd_loss
   * - wake_vds held only forward VDS, and the rewake bench's VDS was held by
       no row. On a wake at 3.6 V the catch-up device's gate is still near
       vss while vdd_sw is at the rail: 3.52 to 3.55 V from gate to drain for
       about 1 us (ff and ss, -40 C, 3.6 V). The 10 us supply ramp gives
       2.98 V.
     - low
     - VDS is now taken in magnitude, rewake_vds holds the rewake bench, and
       both benches print the largest gate-drain voltage of the natives as
       max_vgd_v. That figure has no row and the 3.5 V stays: the gate can
       only rise once the reference runs, which on a wake comes after the
       switch has closed.
     - wake_vds, rewake_vds; max_vgd_v printed
   * - A load side that holds vout up after en falls pushes current into the
       off regulator: 62 to 105 uA at 1.745 V, mostly the vout pull-down
       with its gate at vdd, plus 9.7 uA of divider. The natives then sit
       with 3.1 to 3.16 V from gate to drain.
     - low
     - Not changed. The datasheet gives the sink current for the
       integrator.
     - datasheet, Power-down

Found sound in the same runs: rewakes after full regulation with en off for
30 ns, 300 ns and 3 us at every corner (worst 4.34 us, overshoot at most
0.98%, native VDS at most 2.86 V, no supply inrush above about 10.4 mA);
10 and 100 ns en pulses from off (no output); en toggling at 1 MHz and
200 kHz; en rising during a vdd ramp; fast vdd ramps with en low (output at
most 13.9 mV); dvdd arriving after vdd; load steps during a wake; the
start-up branch off after every wake. Not checked: mismatch, the extracted
core, a slow or mid-level en, brown-out while on, and en falling at the
instant of a load step.

Review of the charge-pump output
--------------------------------

A reviewer who had no part in the charge-pump output read it and the model's
new rows, and hunted coupling between the two outputs in single benches and
in hand runs of composed decks (signoff's corner header and start-up file,
the extracted core, the other cells as schematics), on the design as it
stood then, with vcasc shared between the outputs and no filter on vref. The
hand runs reproduced signoff's own figures where the two overlap. The
figures below are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A 1 ohm short on vcp for 10 us (ss, -40 C, 3.0 V, vout at 10 mA,
       vcp at 2 mA) drove the charge pump's catch-up device backwards from
       the shared vcasc, which fell from 2.62 to 1.21 V. vout fell to
       1.149 V and rose to 2.50 V when the short ended, above 1.95 V for
       1.03 us. A short on vout took vcasc down with the main switched rail
       and left vcp at 1.10 V, then 2.46 V. A current limit on the head
       switches would lower the same rails.
     - high
     - The charge pump has its own vcasc: an atarail_cbias filter on its
       own switched rail, a precharge diode in atarail_pass_cp and a 1.5 uA
       sink from the bias cell. The same decks on the new design keep vout
       within 1.4 mV during a vcp short and 6.2 mV after it, and vcp within
       2.5 and 6.0 mV for a vout short (ss, -40 C, 3.0 V and ff, 85 C,
       3.6 V; doc/failures.rst).
     - no row yet, since no bench shorts an output; the short bench of
       the output protection must print the other output's move
   * - The model's new rows can't see the amplifier's second pole. With
       the model's pole multiplied by 0.4 to 10 (tt, model changed alone on
       the block files), droop, recovery, phase margin and rejection all
       stayed inside their limits. The gain margin moved from 29.15 dB to
       25.68 dB at half the pole and 32.61 dB at twice it, against the loop
       bench's 28.55 dB.
     - medium
     - The model bench holds its gain margin at 10 mA to the loop bench's,
       at most 2 dB apart.
     - model_gain_margin row at tt, ss and ff
   * - The crosstalk row held vcp at 0.5 mA and stepped vout at 30 us,
       while vcasc was still settling. With vcp at 2 mA it was 1.787 mV at
       ff, 85 C, 3.0 V, and 1.856 mV with the step at 100 us, against the
       row's 2 mV. About half came through vref, which the main step kicked
       by 5.56 mV through its 10 kohm.
     - low
     - The transient bench holds vcp at 2 mA. A 19.7 pF MIM on vref
       (atarail_cref) spreads the kick over a few hundred nanoseconds, in
       which the main loop takes it back, and the charge pump's own vcasc
       removes the other half. The step stays at 30 us, because moving it
       would triple the bench's time and the late step added 4 %.
     - crosstalk row at every corner
   * - doc/model.rst gave the model's agreement from a commit before the
       charge pump. cp_step printed the main output's move as crosstalk_mv,
       the name of the transient bench's figure for vcp.
     - low
     - doc/model.rst takes its figures from the CI run. cp_step prints
       vout_move_mv.
     - doc/model.rst

Found sound in the same runs: cp_psrr is lowest with the main output at
10 mA (0.3 dB under 0.5 mA), so the psrr bench's pairing is the right one;
cp_loop gave 81.49 deg with the main output at 0.5 or 10 mA (ff, 85 C,
3.6 V); cp_step starts from a converged operating point with vcp flat to
1 nV; loading the other output moves vout by 16 nV and vcp by 0.23 uV in
DC, so the accuracy bench's linked sweep loses nothing; wakes with crossed
loads and load steps during a wake gave cp_wake 7.93 to 8.17 us and at most
2.41 V of native VDS; power-down from 10 and 2 mA kept every native within
1.97 V of VDS and 2.04 V of gate-drain voltage; the planted fault
cp_cascode_gate gave 23.56 dB; no coupling through the bias cell or the
enable showed once vcasc was out of the path. Not checked: mismatch, the
noise, headroom and off benches, start-up beyond four hand runs, the sf and
fs corners, the model changed at ss or ff, and the charge pump's own output
after a short on it, which belongs to the output protection. The design with
the charge pump's own vcasc and the vref filter was then run through every
row in the CI run that the README's results give.
