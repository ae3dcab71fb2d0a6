Atarail datasheet
=================

.. |run| replace:: signoff run signoff/atarail.toml on commit 85596b2

Atarail is a capless linear regulator with two 1.8 V outputs for a SKY130
radio transceiver. The main output, vout, supplies the LO divider and
prescaler with 0.5 to 10 mA. The second output, vcp, supplies the
synthesizer's charge pump with 0.5 to 2 mA from a loop of its own, so that the
divider's load steps don't reach it. Atarail takes the 3.0 to 3.6 V chip rail
and needs no external capacitor. Every measured figure in this datasheet, in
the text, the tables and the plots, comes from |run|, with the main core
extracted from its layout and the rest of the regulator from its schematics,
unless the text says otherwise. Figures from the loop model say so, and
figures worked out by hand say so too.

The main output is the source of a native NMOS follower (nfet_03v3_nvt). When
the load steps, the follower's 1/gm answers within nanoseconds while its gate
is held by a 25 pF MIM capacitor (cap_mim_m3_1) to vss. A folded-cascode error
amplifier compares two thirds of the output with the reference and moves that
gate, so the output settles at 1.5 times vref. The gate capacitor also sets
the loop's dominant pole. A second native device above the follower is a drain
cascode on vcasc, an RC-filtered copy of the rail about 0.45 V below it, which
cuts the supply ripple that reaches the follower's drain. A beta-multiplier
current reference biases the amplifier, and a 50 uA bleed at the output keeps
the follower conducting at light load.

The charge-pump output is the same circuit at a quarter of the width. A second
atarail_ea runs on 2.5 uA in place of 10 uA, and atarail_pass_cp holds a
4 x 125 um native cascode and follower with their own head switch, catch-up
device and vcasc precharge diode. Its gate is held by 17.9 pF, and it has its
own vcasc filter, its own divider and a 10 uA bleed. The two outputs share
only the bias cell, the reference and the enable. A 19.7 pF MIM capacitor on
vref (atarail_cref) spreads the charge that the main input pair throws onto
vref on a main load step, which the charge pump's amplifier would otherwise
integrate into vcp.

With en low the regulator is off. A native device still conducts at VGS = 0,
so each output has a pfet_g5v0d10v5 head switch that cuts the rail above its
cascode, and each vcasc filter and catch-up device hangs from its own
switch's drain. The bias cell is off, and both followers' gates and both
outputs are pulled to vss, so the dividers and the bleeds draw nothing.

::

   en ──► enable ──pd, pd_b──► bias, head switches, gate and output pull-downs
   vdd ──► bias ──ib_ea───► ea ──gate──┬──► follower (native) ──► vout ──► load
             │      vref ──► inp        │        ▲ drain            │   0.5 to 10 mA,
             │        fb ──► inn      cgate      │                  │   200 pF via 1 ohm
             ├──ib_casc──► cbias ──vcasc──► cascode (native) ◄── vdd_sw ◄── head switch ◄── vdd
             │                 ▲                                    │
             │                 └── catch-up (native, gate on gate)  │
             ├──ib_bleed─► bleed (50 uA sink at vout)     fbdiv: vout ──► fb = 2/3 vout
             │
             ├──ib_ea_cp──► ea ──gate_cp──► follower ──► vcp ──► charge pump, 0.5 to 2 mA,
             │   vref ──► inp      │          ▲            │     100 pF via 1 ohm
             │  fb_cp ──► inn   cgate_cp   cascode on its own vcasc, own head switch
             ├──ib_casc_cp─► cbias ──vcasc_cp──► charge pump's cascode
             └──ib_bleed_cp─► bleed (10 uA at vcp)        fbdiv: vcp ──► fb_cp = 2/3 vcp
   vref ──► cref (19.7 pF to vss)

The catch-up device drags vcasc up behind the gate while vcasc lags a fast
supply ramp, so the amplifier can't wind the gate up during start-up. It is
off in regulation. The charge pump's catch-up device does the same for its
own vcasc.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 62

   * - Pin
     - Direction
     - Voltage
     - Description
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - Chip rail. Carries the load current of both outputs and the
       regulator's own quiescent current, which the quiescent rows and the
       current budget below give. With en low it carries well under a
       microamp.
   * - vss
     - ground
     - 0 V
     - Ground and substrate.
   * - dvdd
     - supply
     - 1.62 to 1.98 V
     - Logic supply of the enable input. It carries only the enable's
       switching current. With dvdd absent the regulator is off whatever en
       does.
   * - en
     - input
     - 0 or dvdd
     - Enable, high is on. A weak pull-down of two 0.42/20 um NMOS holds an
       open pin off, and draws 0.22 to 0.65 uA from a high en (the enable's
       block bench, schematic, at ss, tt and ff, each at its own supply and
       temperature, commit 6520fa5). Every bench drives it through 1 kohm
       with 1 ns edges.
   * - vref
     - input
     - 1.2 V
     - Reference. It drives the gates of both amplifiers' NMOS input pairs
       and carries the 19.7 pF of atarail_cref to vss (see `Reference pin`_).
       It draws no DC current.
   * - vout
     - output
     - 1.8 V
     - Main output at 1.5 times vref, for the LO divider and prescaler. It
       sources current only.
   * - vcp
     - output
     - 1.8 V
     - Charge-pump output at 1.5 times vref, from its own loop. It sources
       current only.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Notes
   * - Supply voltage, vdd
     - 3.0
     - 3.3
     - 3.6
     - V
     -
   * - Logic supply, dvdd
     - 1.62
     - 1.8
     - 1.98
     - V
     - 1.62 V at ss and 1.98 V at ff in every bench
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - Load current, vout
     - 0.5
     -
     - 10
     - mA
     -
   * - Load current, vcp
     - 0.5
     -
     - 2
     - mA
     -
   * - Reference voltage, vref
     -
     - 1.2
     -
     - V
     - through its source impedance, 10 kohm in every bench
   * - Load capacitance, vout
     -
     - 200
     -
     - pF
     - the load block's decoupling, in series with 1 ohm
   * - Load capacitance, vcp
     -
     - 100
     -
     - pF
     - the charge pump's decoupling, in series with 1 ohm
   * - External capacitor
     -
     - none
     -
     -
     -

Electrical characteristics
--------------------------

Every figure in this section and in the plots below comes from |run|. In every
run of the regulator the main core (its amplifier, both native arrays, the
gate capacitor and the vcasc filter) is the netlist extracted from the drawn
core, with capacitance only. The charge pump's core (atarail_core_cp), the
reference capacitor, the enable, the bias cell, both dividers and both bleeds
are their schematics, and the wiring outside the drawn core is estimated. The
top level adds 0.28 ohm from the vdd pin to the main cascode drains (the
core's hand figure) and 0.31 ohm from the main follower to the vout pin (a
trial extraction of the core with wire resistance). The charge pump's straps
are taken at a quarter of the main ones' width, which gives 1.1 ohm on the vdd
side and 1.2 ohm on the vcp side.

signoff's own table calls these figures "schematic", because those cells have
no layout yet. The Source column names them "extracted core", and "extracted
core, schematic charge pump" for a row about vcp or both outputs. Only the
main core is signed off as drawn. The bias start-up row simulates the bias
cell alone with the enable and the schematics of its loads, and says
"schematic". The rows named model_* hold the loop model of the main output to
the transistors at the same corner, and their Source column says "model
against the extracted core".

The accuracy rows take each output's light end from the operating point and
its heavy end from the last microsecond of a 14 us transient, in which both
loads rise together from 2 to 2.5 us. The headroom bench holds vout at 10 mA
and vcp at 2 mA on a 3.0 V rail and ramps vref from 1.2 to 1.8 V over 240 us.
The headroom row is how far 1.5 times vref has risen above 1.8 V when vout
falls 0.5% short of it.

.. include:: characteristics.rst

Two stretch rows are missed. The peak output reaches 1.963 V at ss, 85 C,
3.0 V, 13 mV above its 1.95 V (see `Release overshoot and peak`_). The
quiescent current reaches 344.0 uA at ff, 85 C, 3.6 V against the stretch
row's 300 uA, while the quiescent row, which is at tt, stays at 293.4 uA or
less. Every part of the budget below except the dividers draws more at 85 C,
and the ff corner adds to that.

Current budget
~~~~~~~~~~~~~~

The quiescent row gives the current of both outputs at tt over supply and
temperature, and the quiescent_corners row gives it at every corner. The
highest figure of quiescent_corners, 344.0 uA at ff, 85 C, 3.6 V, is the one
to budget. The table below splits the current at tt into its parts.

.. include:: current_budget.rst

Loop model figures
~~~~~~~~~~~~~~~~~~

The bench model of |run| gives the loop model's figures for the main output at
each corner, at the corner's own supply and temperature. The model is fed by
block runs of the extracted core with the bias cell, divider and bleed as
schematics, and the charge-pump output runs in its own loop beside the core in
those runs. Phase margin is the least over 0.5, 2 and 10 mA, with the
unity-gain frequency at the same load. Supply rejection is at 10 mA, and noise
is at 0.5 mA from 10 Hz to 1 MHz with the reference left out.

At each corner the bench model also runs the transient, loop and psrr benches
on the transistors, and the transistors' figures in the table come from those
runs. The model_droop, model_recovery, model_gain_margin and model_psrr rows
hold the model to the same figures. The model_phase_margin row takes the
largest difference over the three loads, which need not be at the load of the
least margin. No row holds the release, the unity-gain frequency or the noise
to the transistors. The transistors' release, least phase margin and
unity-gain frequency were read from the bench model's runs afterwards with the
figure code of bench/post.py.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Model figure
     - tt, 3.3 V, 27 C
     - ss, 3.0 V, -40 C
     - ff, 3.6 V, 85 C
     - Unit
   * - Droop, 0.5 to 10 mA
     - 135.4
     - 111.5
     - 154.9
     - mV
   * - Transistors' droop
     - 135.3
     - 114.0
     - 153.8
     - mV
   * - Release, 10 to 0.5 mA
     - 126.6
     - 107.2
     - 141.2
     - mV
   * - Transistors' release
     - 127.4
     - 109.2
     - 141.4
     - mV
   * - Recovery to within 10 mV after the step
     - 0.342
     - 0.407
     - 0.277
     - us
   * - Transistors' recovery
     - 0.342
     - 0.418
     - 0.274
     - us
   * - Phase margin, least over the loads
     - 75.3
     - 78.3
     - 71.7
     - deg
   * - Transistors' phase margin, least over the loads
     - 74.4
     - 77.4
     - 70.9
     - deg
   * - Unity-gain frequency at that load
     - 1.15
     - 0.93
     - 1.42
     - MHz
   * - Transistors' unity-gain frequency
     - 1.13
     - 0.92
     - 1.41
     - MHz
   * - Gain margin at 10 mA
     - 29.2
     - 31.0
     - 27.2
     - dB
   * - Transistors' gain margin at 10 mA
     - 29.3
     - 31.1
     - 27.6
     - dB
   * - Supply rejection at 1 MHz, 10 mA
     - 50.4
     - 53.0
     - 49.2
     - dB
   * - Transistors' supply rejection
     - 50.2
     - 52.2
     - 49.5
     - dB
   * - Output noise
     - 44.2
     - 39.3
     - 47.0
     - uVrms
   * - Load regulation, 0.5 to 10 mA
     - -0.010
     - -0.013
     - -0.014
     - mV
   * - Line regulation at 10 mA
     - 0.026
     - 0.056
     - 0.011
     - mV/V
   * - Output error sigma from mismatch
     - 0.094
     - 0.095
     - 0.094
     - \%

The model's equations and its agreement with the transistors are described in
Loop model.

Typical performance
-------------------

Each plot names its runs in its legend. Where the run at tt, 3.3 V and 27 C
does not exist, the plot shows tt at the supply, temperature and load where
that figure is worst at tt. The dashed black lines are the loop model at tt,
3.3 V and 27 C, which doc/datasheet.py computes from the block runs that the
bench model left in the same run.

.. figure:: atarail_load_step.png

   vout on the 0.5 to 10 mA load step at 30 us and its release at 40 us,
   with 10 ns edges, 200 pF via 1 ohm at vout and vcp held at 2 mA. The
   runs are tt at 3.3 V and 27 C and the run with the largest droop, with the
   model at tt dashed. Extracted core and model, |run|.

.. figure:: atarail_loop_gain.png

   Loop gain T by Tian's method at the feedback node, at the lightest and the
   heaviest load, with the phase margin and the unity-gain frequency of each,
   and the model at tt, 3.3 V and 27 C at 0.5 and 10 mA dashed. Extracted
   core and model, |run|.

.. figure:: atarail_supply_rejection.png

   Supply rejection at 10 mA, on tt where its 1 MHz figure is least and on
   the run with the least rejection at 10 MHz, and the model at tt, 3.3 V and
   27 C dashed. Extracted core and model, |run|.

.. figure:: atarail_noise.png

   Output noise density on tt where the noise row is highest, with the
   reference and its 10 kohm left out, and the model at tt, 3.3 V and 27 C
   dashed. Extracted core and model, |run|.

.. figure:: atarail_startup.png

   vout from the start of a 10 us supply ramp into a resistive load, for
   the tt run that settles last and the slowest run of all. Extracted core,
   |run|.

Charge-pump output
------------------

vcp is regulated by a loop of its own, so that the main output's 10 mA steps
reach it only through what the two outputs share. Its amplifier, pass cell,
gate capacitor, vcasc filter, divider and bleed are its own. It shares the
rail, the bias cell, the enable and the reference with the main output.

Each output's vcasc filter hangs from its own switched rail and takes its own
1.5 uA sink from the bias cell, and each pass cell has its own precharge
diode. A short on either output therefore leaves the other's cascode gate
alone. Hand runs of composed decks with the extracted core at ss, -40 C,
3.0 V, with vcp shorted to vss through 1 ohm for 10 us, show the difference
(Design failures, Charge-pump output). With a vcasc shared between the
outputs, vcasc fell from 2.62 to 1.21 V and vout fell to 1.149 V. With a
vcasc for each output, vout stayed within 1.4 mV during the short. No bench
shorts an output, so no row holds this.

On a main load step the main input pair throws charge onto vref, and the
charge pump's amplifier, whose input pair sits on the same vref, would
integrate it into vcp. The 19.7 pF of atarail_cref spreads that charge over a
few hundred nanoseconds, within which the main loop takes it back. The
crosstalk row holds the largest move of vcp, loaded with 2 mA, from its level
just before the main output's 0.5 to 10 mA step, over that step and its
release (30 to 50 us of the transient bench).

vcp is still settling from the supply ramp when the step comes, and the row
takes that slow tail in with the kicks at the edges. At ss, -40 C, 3.0 V,
where the row is largest, vcp falls by 1.0 mV from 20 to 30 us and by another
0.40 mV from 30 to 50 us, so the 0.41 mV there is mostly the tail. Taken from
vcp's level just before each edge, the kick is at most 0.34 mV on the step
and 0.46 mV on the release, both at ff, 85 C, 3.0 V. These two figures were
read from the waveforms of the same transient runs.

.. figure:: atarail_crosstalk.png

   vout on its 0.5 to 10 mA step at 30 us and its release at 40 us (top),
   and the move of vcp, held at 2 mA, from its level before the step
   (bottom). The runs are tt at 3.3 V and 27 C and the run with the largest
   crosstalk, shown once where they are the same run. The dotted lines are
   the crosstalk row's limit. Extracted core and schematic charge pump,
   |run|.

The cp_step bench steps vcp from 0.5 to 2 mA at 5 us and back at 12 us, with
10 ns edges and vout held at 0.5 mA. The cp_droop row holds the droop. The
bench also prints three figures that no row holds. On the release vcp rises
by 45.9 to 82.1 mV (cp_release_mv) and peaks at 1.882 V at most (cp_peak_v,
ss, 85 C, 3.0 V), below the 1.95 V of the main output's peak row. vout moves
by 0.14 to 0.34 mV over the step and the release (vout_move_mv, largest at
ff, 85 C, 3.0 V).

.. figure:: atarail_cp_step.png

   vcp on its 0.5 to 2 mA step at 5 us and its release at 12 us, with 100 pF
   via 1 ohm at vcp and vout held at 0.5 mA. The runs are the tt run with the
   largest droop and the run with the largest droop of all, shown once where
   they are the same run. Extracted core and schematic charge pump, |run|.

The headroom bench prints the charge pump's margin beside the main one
(cp_margin_mv), and no row holds it. With vcp at 2 mA on a 3.0 V rail it is
733 to 899 mV, least at ss, -40 C. At ff, 85 C vcp had not dropped out when
vref reached 1.8 V, so its 899 mV there is a lower bound.

Power-down
----------

en high turns the regulator on, en low or open turns it off, and so does a
missing dvdd whatever en does. The enable cell shifts en to the rail's domain
with g5v0d10v5 devices and draws no static current when off. With en low both
head switches are open, so the native cascodes and followers of both outputs,
which still conduct at VGS = 0, see no rail. The bias cell's branches and its
start-up chain are switched off. Both followers' gates and both outputs are
pulled to vss through small NMOS, and the dividers and the bleeds, which hang
from the outputs, draw nothing.

On a wake each head switch's gate falls through long NMOS, so the switch
closes slowly on its Miller plateau rather than at once, which keeps the whole
rail off its native cascode while its vcasc is still low. The main switch's
gate falls through one 0.42/20 um device. The charge pump's switch has a
quarter of the main one's Miller capacitance, so its gate falls through four
such devices in series, which sink a quarter of the current and close it
together with the main one. In the plot below vout starts to move about
0.5 us after en's rise. The reference's start-up branch is re-armed by the
power-down and starts the bias again, and each amplifier then brings its gate
up as on a supply ramp. The wake-up time runs from en's mid-point to the
moment after which the output stays within 2% of its final value, and each
output has its own row.

.. figure:: atarail_wake.png

   vout on a wake with the rail up, from en's rise, for the tt run that
   settles last and the slowest run of all, into a resistive load. Extracted
   core, |run|.

vcp wakes more slowly than vout. Its slowest wake takes 8.15 us, at ss,
-40 C, 3.0 V with vcp at 2 mA, and after an en that fell for 1 us in the
middle of a wake it settles 8.11 us after en's last rise. vout's slowest are
4.58 and 4.51 us, at ss, 85 C, 3.0 V and 10 mA. No native device of either
output sees more than 2.35 V from drain to source on these wakes. With en low
the regulator draws 0.081 uA from vdd, dvdd and the en driver together at tt,
27 C, 3.6 V and 0.099 uA at ff, 85 C, 3.6 V, including the current of the
100 kohm on each output. The table above holds these rows and the levels of
both outputs while off.

If the load side holds vout up after en falls, the off regulator sinks 62 to
105 uA from it at 1.745 V, mostly through the vout pull-down, whose gate is
then at the rail, and 9.7 uA through the divider (schematic runs in the review
of the power-down circuit, Design review). The natives then see 3.1 to 3.16 V
from gate to drain. On a wake at 3.6 V the catch-up device's gate is still
near vss while its drain is at the rail. The wake benches print the largest
gate-to-drain voltage of every native of both pass cells as max_vgd_v, which
no row holds. It reaches 3.58 V on a wake and on a wake with an off pulse
alike, at ss, -40 C, 3.6 V, 0.5 mA.

Layout
------

The main output's core is drawn as one cell, atarail_core. It holds the
error amplifier, the head switch, the cascode and follower arrays, the gate
capacitor and the vcasc filter. The charge pump's core, the reference
capacitor, the enable, the bias cell, the dividers and the bleeds are not
drawn yet, so the finished regulator will be larger than the core.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Value
     - From
   * - Size of atarail_core
     - 455.9 x 147.1 um, 67,046 um2
     - signoff run signoff/atarail_core.toml on commit 85596b2
   * - vdd pin to the cascode drains through the head switch's straps
     - 0.28 ohm, which the top level adds as a strap
     - hand figure in layout/atarail_pass.tcl
   * - Follower sources to the vout pin
     - 0.22 ohm by hand, 0.31 ohm on average in a trial extraction with
       wire resistance, which the top level takes
     - layout/atarail_pass.tcl

.. figure:: atarail_core.png

   atarail_core, drawn by ``make layout`` and pictured by ``make picture``.

vdd and vout are the pass cell's own buses on metal2 to metal4, 159 x 8 um
each, along the top and bottom of the pass cell. They are reached from metal5
over the pass cell, where 10 mA needs no extra strap. vss is the metal4 bus
along the bottom and up the right side. vref, fb and ib enter at the
amplifier's left edge on metal2, pd and pd_b at the top edge between the
arrays and the filter. The core's ports join the rest of the regulator as
below. Only the gate stays open, because every femtofarad from vdd to the gate
costs supply rejection. vcasc must reach the bias cell. With vcasc open it
sits at the rail, the cascode falls into triode, and the 1 MHz rejection at
3.0 V, 85 C fell to 29.5 dB at ff in a run of the earlier core (Design review
of the plan, finding 11).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - atarail_core port
     - Joins
   * - vdd
     - the rail through the pass cell's own vdd bus, and carries vout's load
       current
   * - vss
     - ground
   * - vref
     - the 1.2 V reference, which atarail_cref and the charge pump's
       amplifier share
   * - fb
     - atarail_fbdiv's fb
   * - gate
     - nothing: a probe of the held gate, to stay unconnected
   * - vcasc
     - atarail_bias's ib_casc, which sinks the filter's 1.5 uA
   * - vout
     - the output pin and atarail_fbdiv's and atarail_bleed's vout
   * - ib
     - atarail_bias's ib_ea
   * - pd, pd_b
     - atarail_enable's pd and pd_b

The charge pump's core, atarail_core_cp, has the same ports. Its ib and vcasc
join the bias cell's ib_ea_cp and ib_casc_cp, and its vout is the vcp pin with
the charge pump's own divider and bleed.

Application notes
-----------------

Reference pin
~~~~~~~~~~~~~

vref carries the 19.7 pF of atarail_cref to vss beside the gates of both
amplifiers' input pairs, so the reference's source drives a capacitive load.
The capacitor is part of the regulator and keeps the main output's load steps
out of vcp (see `Charge-pump output`_). A buffered reference must be stable
into it.

Every bench drives vref from a 1.2 V source through 10 kohm. vref reaches only
gates and the capacitor, so the source impedance does not move either output
at DC, and the accuracy rows include it. By hand, the 10 kohm and the 19.7 pF
make a pole at 0.81 MHz, a time constant of 0.2 us. Above that pole the
capacitor rather than the source sets the impedance at vref. At 17 MHz, where
the 10 kohm and the input pair's gate capacitance alone once made a second
pole of the amplifier (Design failures, Error amplifier), the capacitor is
about 0.5 kohm. A source impedance much higher than 10 kohm lowers the pole
and lengthens the time over which the charge from a main load step leaves
vref, which can raise the crosstalk at vcp. No source impedance other than
10 kohm was simulated.

The noise rows leave the reference out, since the bench holds the source ideal
and makes the 10 kohm noiseless. Noise on vref reaches each output with the
gain of 1.5, up to about that output's loop crossover. By hand, the 10 kohm
alone is 14.1 nV/rtHz at 85 C, and the 19.7 pF rolls it off above 0.81 MHz,
which leaves about 12 uVrms on vref from 10 Hz to 1 MHz, or up to about
18 uVrms at either output. Added in power to the highest figure of each noise
row (50.3 uVrms at vout at ss, 85 C, 3.6 V and 50.8 uVrms at vcp at tt, 85 C,
3.6 V, both at 0.5 mA), it gives about 53.4 and 53.9 uVrms. The reference's
own noise comes on top, times 1.5.

In the start-up and transient benches the reference already stands at 1.2 V
on the capacitor when the supply ramp begins. The 0.2 us time constant is
short against the 10 us ramp, and vout settles 8.6 to 12.1 us and vcp 10.3 to
16.3 us after the ramp starts. A reference that rises with the supply or after
it was not simulated, so the start-up rows do not cover that case.

Load decoupling
~~~~~~~~~~~~~~~

Every bench loads vout with 200 pF through 1 ohm and vcp with 100 pF through
1 ohm, beside the load current (a current sink, or a resistor during
start-up). The loop bench runs the main loop with its load block at 0.5, 2 and
10 mA, and the cp_loop bench runs the charge pump's loop at 0.5 and 2 mA with
vout at 10 mA, at tt, ss and ff, 3.0 and 3.6 V and -40 and 85 C. bench/post.py
gives the gain margin and the unity-gain frequency beside each phase margin,
and no row holds them. The main loop's gain margin is at least 19.3 dB and its
unity-gain frequency 0.82 to 1.52 MHz. The charge pump's loop has at least
26.1 dB of gain margin and crosses over at 0.38 to 0.71 MHz. Both least gain
margins are at ff, 85 C, 3.6 V, 0.5 mA, where the least phase margins are as
well. The load steps in the transient and cp_step benches drive the same
blocks. No other capacitance, ESR or added decoupling at either output was
simulated, and this datasheet gives no figure for one.

Release overshoot and peak
~~~~~~~~~~~~~~~~~~~~~~~~~~

The main follower can source current but can't sink it. When the load falls
from 10 to 0.5 mA in 10 ns, the gate still holds the voltage for 10 mA, and
the follower's current charges the 200 pF until the loop lowers the gate.
Meanwhile only the remaining load, the 50 uA bleed and the divider discharge
the output. The output rises by 127.4 mV at tt, 3.3 V, 27 C, to 1.927 V, and
by up to 163.4 mV at ss, 85 C, 3.0 V, where it peaks at 1.963 V. The stretch
row peak, which holds the output at most 1.95 V for the load's 1.8 V devices,
is missed there by 13 mV and stays open. In that run the output is above
1.95 V for about 55 ns and above 1.9 V for about 150 ns of the release (read
from its waveform), and the load sees this peak. The release row itself (at
most 250 mV) is met. An active pull-down for the release is planned beyond
the specification.

The charge pump's follower can't sink current either, so vcp rises on its own
2 to 0.5 mA release in the same way (see `Charge-pump output`_).
