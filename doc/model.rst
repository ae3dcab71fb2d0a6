Loop model
==========

The loop model describes the regulator with a few lumped figures that block
simulations of the transistors give at one corner. The command bench
``model`` of signoff/atarail.toml runs those block simulations on the
extracted core, with the bias, divider and bleed as schematics, feeds the
model, prints its figures and holds them to the regulator's own benches, which
it runs itself at the same corner: the droop (row model_droop, at most 15 %)
and the recovery after the step (model_recovery, at most 15 %) to the
transient bench, the phase margin at 0.5, 2 and 10 mA to the loop bench
(model_phase_margin, at most 5 degrees apart) and the 1 MHz supply rejection
at 10 mA to the psrr bench (model_psrr, at most 2 dB apart). The model is
Python under model/ (numpy, scipy and control).

The modules
-----------

**blocks.** Every figure is read at the light (0.5 mA) and full (10 mA)
operating points and taken linear in load between them. The amplifier is
``Gm = gm / (1 + s/p)``, its gate-side conductance ``g_ea``, the gate node's
whole capacitance ``C_gate`` (gate capacitor, follower and amplifier) and the
follower's ``Cgs`` are read from the held-node admittances at 100 kHz. The
follower is a current surface ``I_f(v_g, v_o)`` and the amplifier a large
signal table ``I_ea(fb)``.

**steady.** The DC state balances the amplifier, ``I_ea(beta v_pin) = g_ea
(v_g - v_g0)``, and the follower carries the load, ``I_f(v_g, v_o) = I_load +
G_div v_pin + I_bleed``, with ``v_pin = v_o - R_strap I_f``.

**loop.** The loop gain is broken at the amplifier's input, ``T(s) = beta(s) Gm
Z_g A_f H``, with the follower's gain ``A_f = (gm + s Cgs) / (g_out + s Cgs +
Y_ext)``, the gate impedance ``Z_g = 1 / (g_ea + s C_hold + s Cgs (1 - A_f))``
and ``C_hold = C_gate - Cgs``. ``Y_ext`` is the 200 pF load with its 1 ohm,
the output route and the divider behind the 0.15 ohm strap, and ``H = 1 / (1 +
R_strap Y_pin)`` carries the core's output to the pin, where the divider
senses. The divider reaches the amplifier through its Thevenin resistance
``R_th = beta (1 - beta) / G_div`` into the amplifier's input capacitance and
the route at fb, ``beta(s) = beta / (1 + s R_th C_fb)``. Its margins are read
by the same function that reads the loop bench.

**step.** The load step is four states in time, ``C_gate dv_g/dt - Cgs
dv_o/dt = i_ea - g_ea (v_g - v_g0)``, ``Cgs (dv_g/dt - dv_o/dt) = (v_o -
v_pin)/R_strap - I_f(v_g, v_o)``, ``C_L dv_c/dt = (v_pin - v_c)/R_esr``, and
``i_ea`` following ``I_ea(v_fb)`` through the amplifier's pole, with ``R_th
C_fb dv_fb/dt = beta v_pin - v_fb``. It starts
settled on the transient bench's 3.6 kohm base load and takes the bench's
9.5 mA step with 10 ns edges, or any other step size. The held-gate drop is
the pin's drop when the follower alone carries the step with its gate fixed
at its settled light-load value, ``I_f(v_g0, v_o) = v_pin / R_base + I_step +
G_div v_pin + I_bleed``, read from the follower's table: what the droop adds
to it, the gate's coupling through Cgs and the loop set.

**psrr.** The supply rejection is the pin's ripple with the loop broken at the
amplifier's input, divided by ``1 + T``. The ripple comes from the currents
that four paths drive into the held nodes: the drain path into the output and
the gate path into the gate from the core's rail, the bias path into both from
the bias cell's rail, and the input path into fb and vref from both rails,
which the amplifier sees through the divider's ``R_th`` and the reference's
10 kohm. The paths can be taken one at a time.

**noise.** The output noise adds the amplifier's noise referred to fb, ``e_ea
|T / (1 + T)| / |beta(s)|``, and the divider's, ``e_div |T / (1 + T)| / beta``
with ``e_div^2 = 4kT beta (1 - beta) / G_div``, since the divider's noise passes
the same RC at fb as the output does. The block run sweeps the amplifier's noise to
1 GHz, so the model's density goes beyond the 1 MHz of the noise bench.

**errors.** The output error is ``(vref + V_os) / beta`` against ``vref /
beta_nom``, over the offsets and divider ratios of the mismatch samples, and
over independent normal draws from their sigmas. Load and line regulation come
from the DC state.

Where the parameters come from
------------------------------

Each deck runs at the corner of the bench with the extracted core and the
other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Deck
     - What the model takes from it
   * - bench/model/op.spice
     - The regulator's operating point at 0.5 and 10 mA (gate, core output,
       pin, fb and vref), at which the other decks hold the blocks
   * - bench/model/core.spice
     - At each point, the bias, divider and bleed currents and beta; the
       amplifier table from a slow fb sweep up and back; Gm and its pole,
       g_ea, C_gate, Cgs, gm, g_out and the capacitance into fb from the
       held-node admittances; the currents into the held gate, output, fb
       and vref from separate core and bias rail ripple; the amplifier's
       noise at fb. The charge-pump output runs in its own loop on the
       core's rail (0.5 mA at the light point, 2 mA at the full one), so
       the ripple its cascode puts on vcasc and its amplifier on vref is in
       those currents
   * - bench/model/follower.spice
     - The follower's current against its gate and output, swept round the
       light point and up to the full load's gate
   * - bench/model/mismatch.spice
     - The amplifier's offset and the divider ratio over 12 fixed-seed
       mismatch samples at the light point

How well it agrees
------------------

At each corner, at the corner's own supply and temperature, the model bench
runs its own copies of bench/transient.spice, of bench/loop.spice at 0.5, 2
and 10 mA (the load given as ``.param iload``) and of bench/psrr.spice, each
in its own folder under the run's (transient, loop_0.5ma, loop_2ma,
loop_10ma, psrr), and reads them with bench/post.py's own reading of those
benches. It prints these figures beside the model's:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - What it is
   * - droop_error_pct
     - \|model_droop_mv - transistor_droop_mv\| in % of the transistors', row model_droop
   * - recovery_error_pct
     - \|model_recovery_us - transistor_recovery_us\| in % of the transistors', row model_recovery. The
       recovery (post.py's recovery_figures) is the time from the step's start at 30 us until vout stays
       within 10 mV of its level, the mean over the 0.5 us before the release at 40 us
   * - pm_error_deg
     - The largest \|model - transistors\| phase margin of the three loads, row model_phase_margin;
       pm_error_load_ma is the load where it falls, model_pm_at_load_deg and transistor_pm_deg the two
       margins there (model_pm_deg stays the model's least margin over the loads)
   * - gm_error_db
     - \|model_gm_db - transistor_gm_db\|, the gain margins at 10 mA, row model_gain_margin. The phase
       margin hardly moves with the amplifier's second pole, which sets where the phase reaches -180
       degrees, and the gain margin does
   * - psrr_error_db
     - \|model_psrr_1mhz_db - transistor_psrr_1mhz_db\| at 10 mA, row model_psrr
   * - model_held_drop_mv
     - The held-gate drop of the step (module step), printed beside model_droop_mv, no row

The figures below come from the model bench in the CI run of commit 85596b2
(``bash .ci/run`` in a fresh clone), the model against the extracted core,
with the enable, bias, divider, bleed and the charge-pump output as
schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt model
     - tt transistors
     - ss model
     - ss transistors
     - ff model
     - ff transistors
   * - Supply, temperature
     - 3.3 V, 27 C
     -
     - 3.0 V, -40 C
     -
     - 3.6 V, 85 C
     -
   * - Droop (mV)
     - 135.42
     - 135.33
     - 111.52
     - 113.99
     - 154.92
     - 153.79
   * - Held-gate drop (mV)
     - 127.19
     -
     - 105.03
     -
     - 145.05
     -
   * - Recovery (us)
     - 0.342
     - 0.342
     - 0.407
     - 0.418
     - 0.277
     - 0.274
   * - Phase margin where the
       difference is largest (deg)
     - 79.10 at 2 mA
     - 78.23
     - 78.30 at 0.5 mA
     - 77.36
     - 77.09 at 2 mA
     - 76.29
   * - Gain margin, 10 mA (dB)
     - 29.15
     - 29.32
     - 31.05
     - 31.06
     - 27.19
     - 27.58
   * - Supply rejection, 1 MHz,
       10 mA (dB)
     - 50.42
     - 50.21
     - 52.98
     - 52.25
     - 49.16
     - 49.47

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - droop_error_pct (at most 15)
     - recovery_error_pct (at most 15)
     - pm_error_deg (at most 5)
     - gm_error_db (at most 2)
     - psrr_error_db (at most 2)
   * - tt
     - 0.07
     - 0.08
     - 0.87
     - 0.16
     - 0.21
   * - ss
     - 2.17
     - 2.65
     - 0.94
     - 0.01
     - 0.73
   * - ff
     - 0.73
     - 1.07
     - 0.80
     - 0.39
     - 0.31

The transistors' 1 MHz rejection at 10 mA is 4 to 5 dB under the figures of
the run before the charge-pump output (54.3 dB at tt), because the main
output now shares its rail with the charge pump and its reference with the
vref filter. The model bench's core deck runs the charge-pump output in its
own loop on the core's rail and the model takes the filter in the
reference's impedance, so both sides moved together.

The model's droop is within 2.5 mV of the transistors'. On commit 6378202,
before the power-down, it was 1.6 to 3.7 mV under them, and a review put
almost all of that on the transient bench: its step comes at 30 us, when the
vcasc filter had not yet settled from the 10 us supply ramp (vcasc 103 to
156 mV short of its final value), and trial copies with the step at 130 us
came within 0.3 % of the model. With the vcasc precharge diode of the
power-down the filter starts nearer its final value; that was not measured
on this commit. The bench's timing was kept, since its droop is the larger
and so the conservative figure for the droop row.

The held-gate drop is 94 % of the droop at every corner (127.2 of 135.4 mV
at tt, 105.0 of 111.5 mV at ss, 145.1 of 154.9 mV at ff), so the droop says
little about the loop, which is why a review (Design review of the plan,
finding 12) asked for the other rows. The recovery, the phase margin
and the supply rejection are set by the amplifier, its pole and the gate
capacitor. With the block files of a tt run of the model bench on commit
2e36b44, before the charge-pump output, changing the model alone gave:

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Model changed
     - droop_error_pct
     - recovery_error_pct
     - pm_error_deg
     - psrr_error_db
   * - none
     - 0.02
     - 0.9
     - 1.4
     - 0.2
   * - amplifier's pole divided by 100
     - 0.9
     - 684
     - 51.9
     - 19.2
   * - amplifier's current, table and pole times 10
     - 6.9
     - 74
     - 57.2
     - 15.2
   * - amplifier's current and table halved
     - 0.4
     - 113
     - 8.7
     - 7.1
   * - gate capacitance (C_gate) halved
     - 7.3
     - 59
     - 14.6
     - 9.5

The droop row passes every one of these, and each of the new rows misses
every one. A later review changed the amplifier's second pole alone, by
0.4 to 10 times, on the block files of a tt run of commit 6cc381b: droop,
recovery, phase margin and rejection all stayed inside their rows, and the
gain margin moved from 29.15 dB to 25.68 dB at half the pole and 32.61 dB at
twice it, against the loop bench's 28.55 dB. The model_gain_margin row was
added for it.

Records at tt
-------------

``make records`` runs the model bench and the transistors' loop, psrr, noise
and transient benches at tt, 3.3 V and 27 C into build/records/, then draws the
plots below and writes the tables that follow. It reads the model bench's block
files with the bench's own functions and simulates nothing twice. CI does not
run it. The loop bench runs at each load of the phase margin row (0.5, 2 and
10 mA), the noise bench at both loads of the noise row (0.5 and 10 mA), and the
psrr bench at the 10 mA its deck sets. The transient bench has no load
parameter, and its step is the 0.5 to 10 mA one.

.. image:: model_small_signal.png

Loop gain, supply rejection with each path of the model, and output noise.
Solid lines are the model, dashed lines the transistors.

.. image:: model_load_step.png

The load step and release, model against transistors, and the model's droop
against the step size and the gate capacitance.

.. image:: model_error.png

The model's output error over 1000 draws from the sigmas of the bench's 12
mismatch samples, which are marked below the histogram.

.. records begin

The model's figures come from ``signoff sim signoff/atarail.toml model --corner tt --out
build/records/model_tt`` and the transistors' from ``signoff sim signoff/atarail.toml loop psrr
noise transient --corner tt --at vdd=3.3 --at temp=27 -j 2 --out build/records/transistors``,
both from commit 4d5c826. The transistors' runs simulate the extracted core with the bias,
divider and bleed as schematics. These tables are written by ``make records``.

====================  ======================  =====  ===========  ====  =========================
Figure                Condition               Model  Transistors  Unit  Model against transistors
====================  ======================  =====  ===========  ====  =========================
Droop                 0.5 to 10 mA step       135.4  135.4        mV    +0.0 %
Release               10 to 0.5 mA release    126.7  127.8        mV    -0.9 %
Peak                  highest vout            1.927  1.928        V     -0.1 %
Phase margin          0.5 mA                  75.27  73.85        deg   +1.4 deg (+1.9 %)
Unity-gain frequency  0.5 mA                  1.148  1.138        MHz   +0.9 %
Phase margin          2 mA                    79.1   77.65        deg   +1.4 deg (+1.9 %)
Unity-gain frequency  2 mA                    1.149  1.138        MHz   +1.0 %
Phase margin          10 mA                   80.43  79.07        deg   +1.4 deg (+1.7 %)
Unity-gain frequency  10 mA                   1.131  1.111        MHz   +1.8 %
Supply rejection      1 MHz, 10 mA            54.53  54.3         dB    +0.23 dB
Supply rejection      10 MHz, 10 mA           36.6   37.3         dB    -0.70 dB
Output noise          10 Hz to 1 MHz, 0.5 mA  44.22  44.41        uV    -0.4 %
Output noise          10 Hz to 1 MHz, 10 mA   43.49  43.62        uV    -0.3 %
====================  ======================  =====  ===========  ====  =========================

The model's droop against the step size and the gate capacitance, the latter scaled by the model
alone, comes from the same run.

================  ===========================  ================
Sweep             Setting                      Model droop (mV)
================  ===========================  ================
Step size         0.5 to 1 mA                  23.24
Step size         0.5 to 2 mA                  50.71
Step size         0.5 to 5 mA                  93.95
Step size         0.5 to 10 mA                 135.4
Gate capacitance  0.5x nominal, 0.5 to 10 mA   145.2
Gate capacitance  0.71x nominal, 0.5 to 10 mA  139.2
Gate capacitance  1x nominal, 0.5 to 10 mA     135.4
Gate capacitance  1.41x nominal, 0.5 to 10 mA  132.8
Gate capacitance  2x nominal, 0.5 to 10 mA     131.1
================  ===========================  ================

Over 1000 model draws from the block sigmas (offset 0.807 mV, divider ratio 0.068 %), the output
error has a sigma of 0.094 % and a worst draw of 0.388 %.

.. records end


Where the model and the transistors differ
------------------------------------------

No figure of the table differs by more than 10 %. The model's first version
held the amplifier's fb and vref inputs at ideal sources. It gave 42.7 dB of
supply rejection at 1 MHz against the transistors' 46.9 dB and 4.6 to 4.7
degrees more phase margin, and its droop fell 4.7 to 5.2 mV short. Trial
copies of the psrr and loop benches, with fb fed from an ideal buffer of the
divider and vref held by a 1 mohm source, reproduced that model's figures to
0.01 dB and 0.5 degree. The capacitance into the amplifier's fb input reads
0.43 to 0.45 pF, which behind the divider's 20 kohm is a pole near 14 to
18 MHz. The model now carries that pole in its loop gain and in its load step,
and the ripple that reaches fb and vref as a fourth supply path. The table
above is the model after those changes.

The remaining differences are these. Supply rejection at 10 MHz is 0.7 dB
lower in the model. The phase margin is about 1.4 degrees higher at tt (1.4
to 1.6 degrees at the three corners in the model bench's runs above), and a
review put part of that on the divider's own capacitance at fb, which the model
leaves out. The amplifier's transconductance pole is fitted as one pole up to
20 MHz and reads about 4 degrees short at 30 MHz, so the model's gain margin
(24.2, 27.4 and 30.6 dB at 0.5, 2 and 10 mA on commit ed01c21, not
recomputed since) was only a guide against the transistors' 23.1, 26.6 and
30.0 dB there. The model's noise density beyond 1 MHz has
no transistor figure to meet, since the noise bench sweeps to 1 MHz only.

The droop against the gate capacitance is the model's alone. It says that the
droop hardly depends on the gate capacitor, since doubling it saves about
4 mV, while halving it cuts the recovery from 0.34 to 0.14 us at tt. The output pulls the held gate down by only Cgs/C_gate, about 7 %, so the
droop is mostly the follower's own gate-source voltage rising to carry the
step.
