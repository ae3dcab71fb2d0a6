Corner crossings
================

The locked corners pair each process with its own passives (ss with high
resistors and capacitors, ff with low ones, tt with typical ones) and sweep
supply and temperature over both ends in every row. They leave two things out.
The block benches under bench/blocks never run at a corner in CI, and no corner
sets the transistors against passives from the other end. The specification
asks for each block's shortest bench to be run once, outside CI, at the
crossings that the ranges allow. This record is that run.

Crossings
---------

The configuration bench/crossings.toml holds ten corners, all at the 3.0 V end
of the supply, where headroom is least. Slow and cold and fast and hot keep the
passives that the locked corners give their process, so slow_cold is the
locked ss corner at its own supply and temperature. The other eight set the
passives against the transistors at both ends of the temperature range.

=============== ======= ================= =========== ======
Crossing        Process Resistors and cap Temperature Supply
=============== ======= ================= =========== ======
slow_cold       ss      high              -40 C       3.0 V
fast_hot_low    ff      low               85 C        3.0 V
ss_rc_low_cold  ss      low               -40 C       3.0 V
ss_rc_low_hot   ss      low               85 C        3.0 V
ff_rc_high_cold ff      high              -40 C       3.0 V
ff_rc_high_hot  ff      high              85 C        3.0 V
tt_rc_high_cold tt      high              -40 C       3.0 V
tt_rc_high_hot  tt      high              85 C        3.0 V
tt_rc_low_cold  tt      low               -40 C       3.0 V
tt_rc_low_hot   tt      low               85 C        3.0 V
=============== ======= ================= =========== ======

The benches are the block benches bias_op, bias_loop, ea_open_loop, pass_op
and passives, the bias cell's bias_startup bench at 10 us and 1 ms ramps, and
the regulator's loop (0.5, 2 and 10 mA) and psrr benches. Each row of the
configuration bounds a figure that has a limit in the specification or a
target in the architecture's budget table, and its ``about`` names the source.
The pass cell bench now also prints each native device's VDS - VDSAT and the
output pole (gm + gmb) / (2 pi 200 pF), so that the budget's lines on drain
room and on the output pole can be rows.

The configuration includes no locked limits file. signoff accepts it: the lock
check passes with the note "this configuration includes no locked
\*.limits.toml, so its limits are its own", and every other check runs as in
the locked configuration. ``make crossings`` runs it. CI runs only the
configurations in signoff/, so it never runs this one.

Run
---

Every figure below comes from one run, on 2026-12-25 at 21:47 UTC in a clone
of commit 9aeae77, with the power-down (enable, bias cell off switches, head
switch and pull-downs) in every netlist, of

.. code-block:: bash

   make crossings    # signoff run -j 2 bench/crossings.toml

on the schematic netlists and benches of that commit, with the amplifier
biased at 10 uA, the vcasc filter at 33 pF and the amplifier's mirror at
10/8. It took 77 s and ended in ``SIGNOFF OPEN``, with 17 of 21 rows met, the
stretch row met and the four misses on the open list. An earlier run at
13:05 UTC, before the power-down, missed the same four rows; the figures
below replace its figures. No figure comes from an extracted
layout, and no mismatch sample was run. ``make crossings`` leaves every
crossing's value in build/signoff/crossings/spec/values.csv.

======================= ======================================= ========================== ================ ========== ======
Block                   Figure                                  Limit (source)             Worst crossing   Worst      Result
======================= ======================================= ========================== ================ ========== ======
Current reference       bias_op.ib_ea_ua                        5 to 20 uA (A1)            ff_rc_high_cold  6.76 uA    met
Current reference       bias_op.ib_ea_2v25_ua                   >= 5 uA (A2)               ff_rc_high_cold  6.60 uA    met
Current reference       bias_op.startup_na                      <= 100 nA (A1)             ff_rc_high_hot   0.00001 nA met
Current reference       bias_op.startup_max_na                  <= 100 nA (A1)             ff_rc_high_hot   0.00001 nA met
Current reference       bias_startup.late_us                    <= 2 us (L)                every one        0 us       met
Current reference       bias_loop.gm_db                         >= 0 dB (N)                ss_rc_low_hot    8.74 dB    met
Current reference       bias_loop.peak_db                       <= 0 dB (N)                ss_rc_low_hot    -8.74 dB   met
Error amplifier         ea_open_loop.tail_margin_mv             >= 50 mV (A3)              slow_cold        125 mV     met
Error amplifier         ea_open_loop.out_max_v                  >= 2.55 V (A4)             ss_rc_low_hot    2.10 V     missed
Error amplifier         ea_open_loop.out_min_v                  <= 0.85 V (A4)             ss_rc_low_hot    1.05 V     missed
Error amplifier         ea_open_loop.offset_uv                  -18 to 18 mV (S1)          fast_hot_low     -32.9 uV   met
Error amplifier         ea_open_loop.vn_reg_out_uvrms           <= 150 uV (S7)             ss_rc_low_hot    31.1 uV    met
Pass cell               pass_op.gate_light                      1.45 to 1.95 V (A5)        fast_hot_low     1.501 V    met
Pass cell               pass_op.gate_full                       1.45 to 1.95 V (A5)        slow_cold        1.959 V    missed
Pass cell               pass_op.sat_f_mv_full                   >= 0 mV (A6)               slow_cold        428 mV     met
Pass cell               pass_op.sat_c_mv_full                   >= 0 mV (A6)               fast_hot_low     259 mV     met
Pass cell               pass_op.droop_mv                        <= 250 mV (S2)             ss_rc_low_hot    171.3 mV   met
Pass cell               pass_op.out_pole_mhz_light              >= 12 MHz (A7)             ff_rc_high_hot   10.97 MHz  missed
Divider                 passives.fb_ratio                       0.65667 to 0.67667 (S1)    every one        0.66667    met
Regulator               loop.pm_deg                             >= 50 deg (S3)             fast_hot_low     69.7 deg   met
Regulator               psrr.psrr_1mhz_db                       >= 30 dB (S4)              ff_rc_high_hot   45.0 dB    met
Regulator (stretch)     psrr.psrr_10mhz_db                      >= 30 dB (S)               fast_hot_low     33.7 dB    met
======================= ======================================= ========================== ================ ========== ======

The sources are the specification's rows (S1 accuracy, S2 droop, S3 phase
margin, S4 supply rejection at 1 MHz, S7 noise, S the stretch row), the locked
row bias_startup (L), the architecture's Benches and rows section (A1, a
running reference and a start-up branch that is off), and its budget table (A2
start-up, A3 input pair tail, A4 EA output range, A5 follower VGS, A6 cascode
drain room, A7 the output pole in the unity-gain line). N is the Nyquist
criterion, since no margin is written for the bias cell's own loop. Two rows
hold a block's share to the whole regulator's limit, which is looser than the
block's own budget: the amplifier's noise against 150 uV, and its systematic
offset against the whole 1.5%. The output range rows use the bench's own
definition of the range, the levels where the gain stays above 60 dB, stepped
in 50 mV.

Missed figures at each crossing
-------------------------------

Figures in bold miss their limit. The gate columns are the follower's gate at
0.6 and 10 mA with 1.8 V out, which the amplifier must reach.

=============== ========= ========= ============ ============ =========
Crossing        out max V out min V gate 0.6 mA  gate 10 mA   pole MHz
Limit           >= 2.55   <= 0.85   1.45 to 1.95 1.45 to 1.95 >= 12
=============== ========= ========= ============ ============ =========
slow_cold       **2.30**  0.80      1.839        **1.959**    17.21
fast_hot_low    **2.10**  **1.05**  1.501        1.670        **11.05**
ss_rc_low_cold  **2.30**  0.80      1.834        1.948        17.43
ss_rc_low_hot   **2.10**  **1.05**  1.627        1.804        **11.22**
ff_rc_high_cold **2.30**  0.80      1.738        1.852        16.96
ff_rc_high_hot  **2.10**  **1.05**  1.507        1.682        **10.96**
tt_rc_high_cold **2.30**  0.80      1.789        1.906        17.12
tt_rc_high_hot  **2.10**  **1.05**  1.572        1.751        **11.04**
tt_rc_low_cold  **2.30**  0.80      1.784        1.896        17.32
tt_rc_low_hot   **2.10**  **1.05**  1.565        1.738        **11.14**
=============== ========= ========= ============ ============ =========

At every crossing the gate's whole operating span lies inside the range where
the amplifier keeps 60 dB of gain, with at least 0.34 V to spare at the top
(slow_cold, 2.30 against 1.959 V) and 0.45 V at the bottom (fast_hot_low, 1.05
against 1.50 V). The budget asked for 0.6 V on each side.

The bias cell's own loop
------------------------

The beta multiplier with its filter capacitor C1 on pb is a second feedback
loop, inside the reference. bench/blocks/bias_loop.spice opens it at MP1's
gate, where pb leaves the core loop, and measures it by Tian's method as the
loop bench does for the regulator. ``make crossings`` derives the opened cell,
atarail_bias_open, from the bias cell's own netlist with sed, so it can't
drift from the schematic. The bias cell keeps its real loads (the amplifier,
the bleed and the cascode filter).

The loop is positive. Its gain at 1 Hz is -0.34 to -0.37 over the crossings
(8.7 to 9.3 dB of gain margin), set by the 8:1 pair and R1, and it only falls
with frequency, so it never reaches 1. There is therefore no phase margin to print,
and the post script says so. A loop gain that stays under 1 at every frequency
can't encircle -1, so the loop is stable at every crossing. The rows hold the
gain margin at 0 dB or more and the peak loop gain at 0 dB or less, which is
stability itself, because no margin is written for this loop.

Misses and attempts
-------------------

The first run of this configuration (12:15 UTC, amplifier at 5 uA) missed the
same four rows, with the range at 0.65 to 2.50 V cold and 0.90 to 2.30 V hot.
Doubling the amplifier's bias for supply rejection (doc/supply_rejection.rst)
took the range to 0.85 to 2.30 V cold and 1.20 to 2.10 V hot, because every
device of the folded cascode then runs at twice its current density. The misses
are listed in signoff/pending with their figures.

EA output range, bottom (ea_open_loop.out_min_v)
   The weak vcn diode and the NMOS mirror set the bottom. Three changes were
   tried at fast_hot_low, ss_rc_low_hot, slow_cold and ff_rc_high_cold, each
   with the amplifier bench alone. The mirror at 10/8 (from 5/8) brought the
   bottom from 1.20 to 1.05 V hot and 0.90 to 0.80 V cold, with the gain up
   from 79 to 80 dB, and it is built. The vcn diode at 3/12 (from 1.5/12) on
   top of the old mirror pushed the mirror toward triode and cost 5 dB of
   gain. All three together (mirror 10/8, vcn diode 3/12 and vcp diode 8/6)
   gave 0.90 V hot but only 62 dB of gain. The 0.85 V target is 1.45 V less the
   budget's 0.6 V of spare, and the gate never goes under 1.50 V.

EA output range, top (ea_open_loop.out_max_v)
   The top is 2.30 V cold and 2.10 V hot at 3.0 V, against 2.55 V. It is set
   by the PMOS stack: vcp plus the cascode's threshold. A wider vcp diode (6/6)
   raised it by 50 mV and cost 8 dB of gain, because the folding PMOS, now at
   40 uA, need more of the rail than before. The bare gate range is covered
   with 0.35 V to spare, and the locked headroom row, which raises the target
   at 10 mA until the output drops, keeps 626 mV of margin at ss, 85 C,
   3.0 V (CI run of commit 4d5c826).

Follower gate at 10 mA (pass_op.gate_full)
   At slow_cold the gate must sit at 1.959 V to hold 1.8 V at 10 mA, 9 mV
   above the 1.95 V top of the budget's gate range (1.955 V before the head
   switch, whose drop lowers the follower's drain). The follower's VGS there
   is about +0.16 V against the budget's +0.11 V estimate. This is the process and
   temperature of the locked ss corner, not an effect of the passives. The
   amplifier reaches 2.30 V at slow_cold, so the regulator still holds its
   output. No attempt was made, since the budget's range is an estimate from
   the model cards and the headroom row covers the need.

Output pole at 0.6 mA (pass_op.out_pole_mhz_light)
   At every 85 C crossing the follower's (gm + gmb) / (2 pi 200 pF) at 0.6 mA
   is 10.96 to 11.22 MHz, against the budget's 12 MHz. The follower is in weak
   inversion there, and gm / Id is 22 /V, close to the weak-inversion ceiling
   of 1 / (n kT/q) at 85 C, so a wider follower would buy little. 12 MHz would
   need about 25 /V. The regulator's phase margin at the same crossings is
   69.7 deg or more (fast_hot_low, 0.5 mA). No attempt was made.

Charge-pump output
------------------

The charge-pump output came after the run above. Its cp_step and cp_loop
benches and the psrr bench, on the schematic core with the charge-pump cells,
ran once at the ten crossings with ``signoff sim bench/crossings.toml cp_step
cp_loop psrr`` on commit e964cee. The block benches and the rest of the
regulator were not run again.

================ =========================== ============ ================ ========= ======
Block            Figure                      Limit        Worst crossing   Worst     Result
================ =========================== ============ ================ ========= ======
Charge pump      cp_step.cp_droop_mv         <= 100 mV    ss_rc_low_hot    82.7 mV   met
Charge pump      cp_loop.pm_deg              >= 50 deg    fast_hot_low     81.8 deg  met
Charge pump      psrr.cp_psrr_1mhz_db        >= 30 dB     ff_rc_high_hot   39.4 dB   met
Regulator        psrr.psrr_1mhz_db           >= 30 dB     ss_rc_low_hot    45.7 dB   met
Regulator        psrr.psrr_10mhz_db          >= 30 dB (S) fast_hot_low     34.4 dB   met
================ =========================== ============ ================ ========= ======

cp_loop ran at 0.5 and 2 mA with vout at 10 mA, and the psrr bench at 10 mA
with vcp at 2 mA. The main output's worst 1 MHz rejection at the crossings is
45.7 dB, against 45.0 dB in the run above, before the charge pump and its
19.7 pF on vref were added.

Not run
-------

The passive crossings were run at 3.0 V only, so the 3.6 V end of the supply
was not run against the crossed passives. No mismatch sample, extracted
netlist, noise or transient bench of the regulator was run at the crossings.
