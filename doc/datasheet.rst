Atarail datasheet
=================

.. |run| replace:: signoff run signoff/atarail.toml on commit 4d5c826

Atarail is a capless 1.8 V linear regulator for the supply of the LO divider
and prescaler in a SKY130 radio transceiver. It takes the 3.0 to 3.6 V chip
rail, supplies 0.5 to 10 mA and needs no external capacitor. Every measured
figure in this datasheet, in the text, the tables and the plots, comes from
|run|, with the core extracted from its layout, unless the text says
otherwise. Figures from the loop model say so, and figures worked out by hand
say so too.

The output is the source of a native NMOS follower (nfet_03v3_nvt). When the
load steps, the follower's 1/gm answers within nanoseconds while its gate is
held by a 25 pF MIM capacitor (cap_mim_m3_1) to vss. A folded-cascode error
amplifier compares two thirds of the output with the reference and moves that
gate, so the output settles at 1.5 times vref. The gate capacitor also sets
the loop's dominant pole. A second native device above the follower is a drain
cascode on vcasc, an RC-filtered copy of the rail about 0.45 V below it, which
cuts the supply ripple that reaches the follower's drain. A beta-multiplier
current reference biases the amplifier, and a 50 uA bleed at the output keeps
the follower conducting at light load.

With en low the regulator is off. A native device still conducts at VGS = 0,
so a pfet_g5v0d10v5 head switch cuts the rail above the cascode, and the vcasc
filter and the catch-up device hang from the switch's drain (vdd_sw). The
bias cell is off, and the follower's gate and the output are pulled to vss, so
the divider and the bleed draw nothing.

::

   en ──► enable ──pd, pd_b──► bias, head switch, gate and vout pull-downs
   vdd ──► bias ──ib_ea───► ea ──gate──┬──► follower (native) ──► vout ──► load
             │      vref ──► inp        │        ▲ drain            │   0.5 to 10 mA,
             │        fb ──► inn      cgate      │                  │   200 pF via 1 ohm
             ├──ib_casc──► cbias ──vcasc──► cascode (native) ◄── vdd_sw ◄── head switch ◄── vdd
             │                 ▲                                    │
             │                 └── catch-up (native, gate on gate)  │
             └──ib_bleed─► bleed (50 uA sink at vout)     fbdiv: vout ──► fb = 2/3 vout

The catch-up device drags vcasc up behind the gate while vcasc lags a fast
supply ramp, so the amplifier can't wind the gate up during start-up. It is
off in regulation.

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
     - Chip rail. Carries the load current and the regulator's own
       quiescent current, about 200 uA at tt, 27 C (see the quiescent rows
       below). With en low it carries well under a microamp.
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
     - Reference. It drives the gate of the amplifier's NMOS input pair and
       draws no DC current.
   * - vout
     - output
     - 1.8 V
     - Regulated output at 1.5 times vref. It sources current only.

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
   * - Load current
     - 0.5
     -
     - 10
     - mA
     -
   * - Reference voltage, vref
     -
     - 1.2
     -
     - V
     - through its source impedance, 10 kohm in every bench
   * - Load capacitance
     -
     - 200
     -
     - pF
     - the load block's decoupling, in series with 1 ohm
   * - External capacitor
     -
     - none
     -
     -
     -

Electrical characteristics
--------------------------

Every figure in this section and in the plots below comes from |run|. In every
run of the regulator the core (the amplifier, both native arrays, the gate
capacitor and the vcasc filter) is the netlist extracted from the drawn core,
with capacitance only, while the enable, the bias cell, the divider and the
bleed are their schematics, and the wiring outside the core is estimated: the
top level adds 0.28 ohm from the vdd pin to the cascode drains (the core's
hand figure) and 0.31 ohm from the follower to the vout pin (a trial
extraction of the core with wire resistance). signoff's own
table calls these figures "schematic", because those four cells have no
layout yet, so the Source column names them "extracted core". Only the core
is signed off as drawn. The bias start-up row simulates the bias cell alone
with the enable and the schematics of its loads, and says "schematic". The model_droop row is the
loop model's droop against the transistors' at the same corner, and its Source
column names the run of the bench model, whose block runs use the same
extracted core.

.. include:: characteristics.rst

The peak output misses its stretch row by 14 mV at ss, 85 C, 3.0 V (see
`Release overshoot and peak`_).

Loop model figures
~~~~~~~~~~~~~~~~~~

The bench model of the same run gives the loop model's figures at each corner
at its own supply and temperature. They come from the model, fed by block runs
of the extracted core with the bias cell, divider and bleed as schematics, and
only the droop is held to the transistors. Phase margin is the least over 0.5,
2 and 10 mA, supply rejection is at 10 mA and noise at 0.5 mA, 10 Hz to 1 MHz,
with the reference left out.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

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
   * - Transistors' droop, same bench
     - 135.4
     - 114.0
     - 154.0
     - mV
   * - Release, 10 to 0.5 mA
     - 126.7
     - 107.2
     - 141.2
     - mV
   * - Transistors' release, same bench
     - 127.8
     - 109.4
     - 142.0
     - mV
   * - Phase margin
     - 75.3
     - 78.3
     - 71.7
     - deg
   * - Unity-gain frequency
     - 1.15
     - 0.93
     - 1.42
     - MHz
   * - Supply rejection at 1 MHz
     - 54.5
     - 56.2
     - 54.7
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
     - 0.081
     - 0.082
     - 0.081
     - \%

The transistors' release is from the same transient runs of the bench model,
read afterwards with its own figure code. The model's supply rejection is not
held to the transistors by any row. ``make records`` on the same commit runs
the psrr bench at tt, 3.3 V, 27 C and gives 54.3 dB at 1 MHz against the
model's 54.5 dB (doc/model.rst); the psrr row's own tt runs, at 3.0 and 3.6 V
and -40 and 85 C, give 46.1 to 56.4 dB.

doc/model.rst sets the model's figures beside the transistors' at tt, 3.3 V and
27 C, from ``make records``.

Typical performance
-------------------

Each plot names its runs in its legend. Where the run at tt, 3.3 V and 27 C
does not exist, the plot shows tt at the supply, temperature and load where
that figure is worst at tt. The dashed black lines are the loop model at tt,
3.3 V and 27 C, which doc/datasheet.py computes from the block runs that the
bench model left in the same run. The model is described in doc/model.rst.

.. figure:: atarail_load_step.png

   Output on the 0.5 to 10 mA load step at 30 us and its release at 40 us,
   with 10 ns edges and 200 pF via 1 ohm at vout. The runs are tt at 3.3 V and
   27 C and the run with the largest droop, with the model at tt dashed.
   Extracted core and model, |run|.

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

   Output from the start of a 10 us supply ramp into a resistive load, for
   the tt run that settles last and the slowest run of all. Extracted core,
   |run|.

Power-down
----------

en high turns the regulator on, en low or open turns it off, and so does a
missing dvdd whatever en does. The enable cell shifts en to the rail's domain
with g5v0d10v5 devices and draws no static current when off. With en low the
head switch is open, so the native cascode and follower, which still conduct
at VGS = 0, see no rail; the bias cell's branches and its start-up chain are
switched off; the follower's gate and vout are pulled to vss through small
NMOS; and the divider and the bleed, which hang from vout, draw nothing.

On a wake the head switch's gate falls through a long NMOS (0.42/20 um), so
the switch closes slowly on its Miller plateau rather than at once, which
keeps the whole rail off the native cascode while vcasc is still low. In the
plot below vout starts to move about 0.5 us after en's rise. The reference's
start-up branch is re-armed by the power-down and starts the bias again, and
the amplifier then brings the gate up as on a supply ramp. The wake-up time
runs from en's mid-point to the moment after which vout stays within 2% of
its final value.

.. figure:: atarail_wake.png

   Output on a wake with the rail up, from en's rise, for the tt run that
   settles last and the slowest run of all, into a resistive load. Extracted
   core, |run|.

Over tt, ss and ff, 3.0 and 3.6 V, -40 and 85 C and 0.5 and 10 mA, the
wake-up takes 1.73 to 4.58 us (slowest at ss, 85 C, 3.0 V, 10 mA) with at
most 0.35% overshoot, and a wake whose en falls for 1 us in its middle
settles 4.51 us after en's last rise at worst. No native device sees more
than 2.34 V from drain to source on these wakes. With en low the regulator
draws 0.042 uA from vdd, dvdd and the en driver together at tt, 27 C, 3.6 V
and 0.053 uA at ff, 85 C, 3.6 V, the 100 kohm load's share included. vout
stays under 8.8 mV through a 10 us supply ramp with en low, and falls to
20.7 mV or less within 30 us when dvdd is lost while en is driven high. These
rows are in the table above; all of them are from |run|.

The quiescent current, at 0.5 mA load with the bias cell, the bleed and the
divider included, is 198.7 uA at tt, 3.3 V, 27 C and at most 230.6 uA at
tt over supply and temperature (85 C, 3.6 V). At every corner over supply
and temperature it is at most 270.4 uA (ff, 85 C, 3.6 V), which is the figure to
budget.

If the load side holds vout up after en falls, the off regulator sinks
current from it: 62 to 105 uA at 1.745 V, mostly through the vout pull-down,
whose gate is then at the rail, and 9.7 uA through the divider (schematic
runs in the review of the power-down circuit, Design review). The natives
then see 3.1 to 3.16 V from gate to drain. On a wake at 3.6 V the catch-up
device's gate is still near vss while its drain is at the rail, 3.5 V from
gate to drain for about a microsecond; the wake benches print it as
max_vgd_v, and no row holds it.

Layout
------

The core is drawn as one cell, atarail_core. It holds the error amplifier,
the head switch, the cascode and follower arrays, the gate capacitor and the
vcasc filter. The enable, the bias cell, the divider and the bleed are not
drawn yet, so the finished regulator will be larger than the core.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Value
     - From
   * - Size of atarail_core
     - 455.9 x 147.1 um, 67,046 um2
     - signoff run signoff/atarail_core.toml on commit 4d5c826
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
below. Only the gate stays open: every femtofarad from vdd to the gate costs
supply rejection. vcasc must reach the bias cell, because with vcasc open it
sits at the rail, the cascode falls into triode, and the 1 MHz rejection at
3.0 V, 85 C fell to 29.5 dB at ff in a run of the earlier core (Design review
of the plan, finding 11).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - atarail_core port
     - Joins
   * - vdd
     - the rail, through the pass cell's own vdd bus; carries the load current
   * - vss
     - ground
   * - vref
     - the 1.2 V reference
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

Application notes
-----------------

Reference source impedance
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench drives vref from a 1.2 V source through 10 kohm. The pin is the
gate of the amplifier's input pair, so the source impedance does not move the
output at DC, and the accuracy rows include it. At high frequency the 10 kohm
and the pair's gate capacitance make a second pole of the loop near 17 MHz,
as found on the amplifier's block bench with its schematic (Design failures,
Error amplifier). A much higher source impedance will therefore cost phase
margin. No source impedance other than 10 kohm was simulated.

The noise rows leave the reference out, since the bench holds the source ideal
and makes the 10 kohm noiseless. Both reach vout with the regulator's gain of
1.5, up to about the loop's unity-gain frequency, which bench/post.py puts at
0.83 to 1.53 MHz over the loop runs. By hand, the 10 kohm alone is 14.1 nV/rtHz
at 85 C, or 21 nV/rtHz at vout, which is at most about 21 uVrms from 10 Hz to
1 MHz. Added in power to the highest figure of the noise row (50.4 uVrms at
ss, 85 C, 3.6 V, 0.5 mA), it gives about 55 uVrms. The reference's own noise
comes on top, times 1.5.

In the start-up and transient benches the reference already stands at 1.2 V
through its 10 kohm when the supply ramp begins. The 10 kohm and the pair's
gate capacitance have a time constant near 10 ns by hand, short against the 10
us ramp, and the output settles 8.6 to 12.1 us after the ramp starts. A
reference that rises with the supply or after it was not simulated, so the
start-up rows do not cover that case.

Load decoupling
~~~~~~~~~~~~~~~

Every bench loads vout with 200 pF through 1 ohm, beside the load current (a
current sink, or a resistor during start-up). The loop was run with that load
block at 0.5, 2 and 10 mA at tt, ss and ff, 3.0 and 3.6 V and -40 and 85 C.
Its phase margin was at least 70.1 degrees and its gain margin, which
bench/post.py gives beside it, at least 18.6 dB. The load steps in the transient
bench drive the same block. No other capacitance, ESR or added decoupling at
vout was simulated, and this datasheet gives no figure for one.

Release overshoot and peak
~~~~~~~~~~~~~~~~~~~~~~~~~~

The follower can source current but can't sink it. When the load falls from
10 to 0.5 mA in 10 ns, the gate still holds the voltage for 10 mA, and the
follower's current charges the 200 pF until the loop lowers the gate.
Meanwhile only the remaining load, the 50 uA bleed and the divider discharge
the output. The output rises by 127.8 mV at tt, 3.3 V, 27 C, to 1.928 V (the
bench model's transient run), and by up to 163.7 mV at ss, 85 C, 3.0 V, where
it peaks at 1.964 V. The stretch row peak, which holds the output at most
1.95 V for the load's 1.8 V devices, is missed there by 14 mV and stays open.
The output is above 1.95 V for about 50 ns and above 1.9 V for about 140 ns
of that release, and the load sees this peak. Halving the bleed for the
quiescent budget raised the worst rise from 155.8 to 163.7 mV. The release row itself (at most 250 mV) is met. An active pull-down for
the release is planned beyond the specification.
