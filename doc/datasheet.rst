Atarail datasheet
=================

.. |run| replace:: signoff run signoff/atarail.toml on commit 96d0e78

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
current reference biases the amplifier, and a 100 uA bleed at the output keeps
the follower conducting at light load.

::

   vdd ──► bias ──ib_ea───► ea ──gate──┬──► follower (native) ──► vout ──► load
             │      vref ──► inp        │        ▲ drain            │   0.5 to 10 mA,
             │        fb ──► inn      cgate      │                  │   200 pF via 1 ohm
             ├──ib_casc──► cbias ──vcasc──► cascode (native, drain at vdd)
             │                 ▲                                    │
             │                 └── catch-up (native, gate on gate)  │
             └──ib_bleed─► bleed (100 uA sink at vout)    fbdiv: vout ──► fb = 2/3 vout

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
       quiescent current of about 260 uA.
   * - vss
     - ground
     - 0 V
     - Ground and substrate.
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
with capacitance only, while the bias cell, the divider and the bleed are
their schematics. signoff's own table calls these figures "schematic", because
those three cells have no layout yet, so the Source column names them
"extracted core". The bias start-up row simulates the bias cell alone with the
schematics of its loads, and says "schematic". The model_droop row is the
loop model's droop against the transistors' at the same corner, and its Source
column names the run of the bench model, whose block runs use the same
extracted core.

.. include:: characteristics.rst

The peak output misses its stretch row by 6 mV at ss, 85 C, 3.0 V (see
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
     - 127.3
     - 105.0
     - 144.9
     - mV
   * - Transistors' droop, same bench
     - 130.1
     - 108.7
     - 146.6
     - mV
   * - Release, 10 to 0.5 mA
     - 119.5
     - 101.4
     - 132.5
     - mV
   * - Phase margin
     - 79.4
     - 81.8
     - 76.6
     - deg
   * - Unity-gain frequency
     - 1.15
     - 0.94
     - 1.43
     - MHz
   * - Supply rejection at 1 MHz
     - 46.9
     - 46.6
     - 47.0
     - dB
   * - Output noise
     - 35.5
     - 31.5
     - 38.0
     - uVrms
   * - Load regulation, 0.5 to 10 mA
     - -0.010
     - -0.012
     - -0.014
     - mV
   * - Line regulation at 10 mA
     - 0.026
     - 0.055
     - 0.011
     - mV/V
   * - Output error sigma from mismatch
     - 0.069
     - 0.069
     - 0.070
     - \%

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

Layout
------

The core is drawn as one cell, atarail_core. It holds the error amplifier,
the cascode and follower arrays, the gate capacitor and the vcasc filter. The
bias cell, the divider and the bleed are not drawn yet, so the finished
regulator will be larger than the core.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Value
     - From
   * - Size of atarail_core
     - 447.3 x 147.1 um, 65,784 um2
     - ``make layout``

.. figure:: atarail_core.png

   atarail_core, drawn by ``make layout`` and pictured by ``make picture``.

vdd and vout are the pass cell's own buses on metal2 to metal4, 151.5 x 8 um
each, along the top and bottom of the arrays. They are reached from metal5
over the pass cell, where 10 mA needs no extra strap. vss is the metal4 bus
along the bottom and up the right side. The core's gate and vcasc ports are
for probing only and must stay unconnected, because every femtofarad from vdd
to the gate costs supply rejection.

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
0.86 to 1.6 MHz over the loop runs. By hand, the 10 kohm alone is 14.1 nV/rtHz
at 85 C, or 21 nV/rtHz at vout, which is at most about 21 uVrms from 10 Hz to
1 MHz. Added in power to the highest figure of the noise row (40.3 uVrms at
ss, 85 C, 3.6 V, 0.5 mA), it gives about 45 uVrms. The reference's own noise
comes on top, times 1.5.

In the start-up and transient benches the reference already stands at 1.2 V
through its 10 kohm when the supply ramp begins. The 10 kohm and the pair's
gate capacitance have a time constant near 10 ns by hand, short against the 10
us ramp, and the output settles 5.7 to 8.1 us after the ramp starts. A
reference that rises with the supply or after it was not simulated, so the
start-up rows do not cover that case.

Load decoupling
~~~~~~~~~~~~~~~

Every bench loads vout with 200 pF through 1 ohm, beside the load current (a
current sink, or a resistor during start-up). The loop was run with that load
block at 0.5, 2 and 10 mA at tt, ss and ff, 3.0 and 3.6 V and -40 and 85 C.
Its phase margin was at least 74.8 degrees and its gain margin, which
bench/post.py gives beside it, at least 21 dB. The load steps in the transient
bench drive the same block. No other capacitance, ESR or added decoupling at
vout was simulated, and this datasheet gives no figure for one.

Release overshoot and peak
~~~~~~~~~~~~~~~~~~~~~~~~~~

The follower can source current but can't sink it. When the load falls from
10 to 0.5 mA in 10 ns, the gate still holds the voltage for 10 mA, and the
follower's current charges the 200 pF until the loop lowers the gate.
Meanwhile only the remaining load, the 100 uA bleed and the divider discharge
the output. The output rises by 121 mV at tt, 3.3 V, 27 C, to 1.921 V, and by
up to 156 mV at ss, 85 C, 3.0 V, where it peaks at 1.956 V. The stretch row
peak, which holds the output at most 1.95 V for the load's 1.8 V devices, is
missed there by 6 mV and stays open. The output is above 1.95 V for about
30 ns and above 1.9 V for about 120 ns of that release, and the load sees this
peak. The release row itself (at most 250 mV) is met. An active pull-down for
the release is planned beyond the specification.
