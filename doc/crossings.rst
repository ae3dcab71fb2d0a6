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

Every figure below comes from one run, on 2026-12-25 at 12:15 UTC, of

.. code-block:: bash

   make crossings    # signoff run -j 2 bench/crossings.toml

on the schematic netlists and benches committed with this record. It took 48 s
on two cores and ended in ``SIGNOFF FAIL``, with 17 of 21 rows met and the
stretch row met. No figure comes from an extracted layout, and no mismatch
sample was run.

======================= ======================================= ========================== ================ ========== ======
Block                   Figure                                  Limit (source)             Worst crossing   Worst      Result
======================= ======================================= ========================== ================ ========== ======
Current reference       bias_op.ib_ea_ua                        2.5 to 10 uA (A1)          ff_rc_high_cold  3.41 uA    met
Current reference       bias_op.ib_ea_2v25_ua                   >= 2.5 uA (A2)             ff_rc_high_cold  3.34 uA    met
Current reference       bias_op.startup_na                      <= 50 nA (A1)              ff_rc_high_hot   0.017 nA   met
Current reference       bias_op.startup_max_na                  <= 50 nA (A1)              ff_rc_high_hot   0.018 nA   met
Current reference       bias_startup.late_us                    <= 2 us (L)                every one        0 us       met
Current reference       bias_loop.gm_db                         >= 0 dB (N)                ss_rc_low_hot    8.74 dB    met
Current reference       bias_loop.peak_db                       <= 0 dB (N)                ss_rc_low_hot    -8.74 dB   met
Error amplifier         ea_open_loop.tail_margin_mv             >= 50 mV (A3)              slow_cold        161 mV     met
Error amplifier         ea_open_loop.out_max_v                  >= 2.55 V (A4)             ss_rc_low_hot    2.30 V     missed
Error amplifier         ea_open_loop.out_min_v                  <= 0.85 V (A4)             ss_rc_low_hot    0.90 V     missed
Error amplifier         ea_open_loop.offset_uv                  -18 to 18 mV (S1)          fast_hot_low     -31.7 uV   met
Error amplifier         ea_open_loop.vn_reg_out_uvrms           <= 150 uV (S7)             ss_rc_low_hot    38.2 uV    met
Pass cell               pass_op.gate_light                      1.45 to 1.95 V (A5)        fast_hot_low     1.501 V    met
Pass cell               pass_op.gate_full                       1.45 to 1.95 V (A5)        slow_cold        1.955 V    missed
Pass cell               pass_op.sat_f_mv_full                   >= 0 mV (A6)               slow_cold        462 mV     met
Pass cell               pass_op.sat_c_mv_full                   >= 0 mV (A6)               fast_hot_low     260 mV     met
Pass cell               pass_op.droop_mv                        <= 250 mV (S2)             ss_rc_low_hot    171.5 mV   met
Pass cell               pass_op.out_pole_mhz_light              >= 12 MHz (A7)             ff_rc_high_hot   10.97 MHz  missed
Divider                 passives.fb_ratio                       0.65667 to 0.67667 (S1)    every one        0.66667    met
Regulator               loop.pm_deg                             >= 50 deg (S3)             fast_hot_low     81.2 deg   met
Regulator               psrr.psrr_1mhz_db                       >= 30 dB (S4)              fast_hot_low     34.7 dB    met
Regulator (stretch)     psrr.psrr_10mhz_db                      >= 30 dB (S)               fast_hot_low     32.4 dB    met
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
definition of the range, the levels where the gain stays above 60 dB.

Values at each crossing
-----------------------

Figures in bold miss their limit.

Current reference (bias_op, bias_startup, bias_loop)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============== ========= ========= =========== ========= ========== ========= ========== =======
Crossing        ib_ea uA  at 2.25 V start-up nA 3.0-3.6 V late 10 us late 1 ms loop gm dB peak dB
Limit           2.5 to 10 >= 2.5    <= 50       <= 50     <= 2 us    <= 2 us   >= 0       <= 0
=============== ========= ========= =========== ========= ========== ========= ========== =======
slow_cold       3.467     3.390     4e-07       4.5e-07   0.0        0.0       9.28       -9.28
fast_hot_low    6.755     6.631     0.017       0.018     0.0        0.0       8.78       -8.78
ss_rc_low_cold  4.686     4.585     4e-07       4.4e-07   0.0        0.0       8.98       -8.98
ss_rc_low_hot   6.869     6.741     0.0054      0.0057    0.0        0.0       8.74       -8.74
ff_rc_high_cold 3.415     3.338     2.2e-06     2.6e-06   0.0        0.0       9.31       -9.31
ff_rc_high_hot  4.980     4.888     0.017       0.018     0.0        0.0       9.14       -9.14
tt_rc_high_cold 3.441     3.364     9.4e-07     1.1e-06   0.0        0.0       9.29       -9.29
tt_rc_high_hot  5.018     4.925     0.0096      0.01      0.0        0.0       9.12       -9.12
tt_rc_low_cold  4.647     4.548     9.2e-07     1e-06     0.0        0.0       8.99       -8.99
tt_rc_low_hot   6.812     6.686     0.0095      0.01      0.0        0.0       8.76       -8.76
=============== ========= ========= =========== ========= ========== ========= ========== =======

Error amplifier (ea_open_loop)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============== ======= ========= ========= ========= ========
Crossing        tail mV out max V out min V offset uV noise uV
Limit           >= 50   >= 2.55   <= 0.85   +-18000   <= 150
=============== ======= ========= ========= ========= ========
slow_cold       161     **2.50**  0.65      -23.1     26.5
fast_hot_low    295     **2.35**  **0.90**  -31.7     38.2
ss_rc_low_cold  161     **2.50**  0.65      -23.1     26.5
ss_rc_low_hot   255     **2.30**  **0.90**  -27.3     38.2
ff_rc_high_cold 200     **2.50**  0.65      -25.9     26.5
ff_rc_high_hot  295     **2.35**  **0.90**  -31.7     38.2
tt_rc_high_cold 180     **2.50**  0.65      -24.5     26.5
tt_rc_high_hot  275     **2.35**  **0.90**  -29.5     38.2
tt_rc_low_cold  180     **2.50**  0.65      -24.5     26.5
tt_rc_low_hot   275     **2.35**  **0.90**  -29.5     38.2
=============== ======= ========= ========= ========= ========

Pass cell (pass_op)
~~~~~~~~~~~~~~~~~~~

=============== ============ ============ ========= ========= ======== ========= =============
Crossing        gate 0.6 mA  gate 10 mA   Mf sat mV Mc sat mV droop mV pole MHz  fb ratio
Limit           1.45 to 1.95 1.45 to 1.95 >= 0      >= 0      <= 250   >= 12     0.6567-0.6767
=============== ============ ============ ========= ========= ======== ========= =============
slow_cold       1.839        **1.955**    462       607       113.3    17.23     0.66667
fast_hot_low    1.501        1.666        759       260       168.6    **11.05** 0.66667
ss_rc_low_cold  1.834        1.945        575       495       112.4    17.44     0.66667
ss_rc_low_hot   1.627        1.799        643       347       171.5    **11.22** 0.66667
ff_rc_high_cold 1.738        1.850        550       536       111.2    16.95     0.66667
ff_rc_high_hot  1.507        1.678        641       383       168.8    **10.97** 0.66667
tt_rc_high_cold 1.789        1.903        506       572       112.0    17.11     0.66667
tt_rc_high_hot  1.572        1.746        583       426       170.3    **11.04** 0.66667
tt_rc_low_cold  1.784        1.893        619       458       111.3    17.31     0.66667
tt_rc_low_hot   1.565        1.734        701       304       169.9    **11.14** 0.66667
=============== ============ ============ ========= ========= ======== ========= =============

Regulator (loop, psrr)
~~~~~~~~~~~~~~~~~~~~~~

=============== ========= ======= ======== ======== =========
Crossing        PM 0.5 mA PM 2 mA PM 10 mA 1 MHz dB 10 MHz dB
Limit           >= 50     >= 50   >= 50    >= 30    >= 30
=============== ========= ======= ======== ======== =========
slow_cold       84.8      86.1    86.6     39.6     38.0
fast_hot_low    81.2      84.1    85.3     34.7     32.4
ss_rc_low_cold  82.5      84.6    85.5     39.0     36.7
ss_rc_low_hot   81.4      84.2    85.4     35.6     33.5
ff_rc_high_cold 84.7      86.0    86.6     39.3     37.5
ff_rc_high_hot  83.9      85.8    86.5     34.9     33.6
tt_rc_high_cold 84.7      86.1    86.6     39.5     37.8
tt_rc_high_hot  83.9      85.8    86.6     35.4     34.1
tt_rc_low_cold  82.5      84.6    85.4     38.9     36.4
tt_rc_low_hot   81.3      84.2    85.4     35.2     32.9
=============== ========= ======= ======== ======== =========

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

Misses
------

None of the four misses is mended here. They stay listed under
corner_crossings in signoff/pending.

EA output range, top (ea_open_loop.out_max_v)
   The top of the range with 60 dB of gain is 2.50 V cold and 2.30 to 2.35 V
   hot at 3.0 V, against 2.55 V. The budget asks the range to cover 1.45 to
   1.95 V with 0.6 V to spare at 3.0 V, and the row reads the spare as part of
   the target. The bare range is covered with 0.35 V to spare or more. The top
   is set by the PMOS stack: vcp leaves 0.36 V across Mpsn cold and 0.48 V hot
   (foldn at 2.64 and 2.52 V), and out tops out 0.14 to 0.22 V under foldn. The
   bench steps the output in 50 mV, so the figure is good to one step.

EA output range, bottom (ea_open_loop.out_min_v)
   The bottom is 0.65 V cold and 0.90 V at every hot crossing, against 0.85 V
   (1.45 V less the 0.6 V spare). The weak vcn diode leaves 0.54 V across the
   Mnmn mirror cold and 0.77 V hot, and out can't go much below that plus the
   cascode's VDSAT.

Follower gate at 10 mA (pass_op.gate_full)
   At slow_cold the gate must sit at 1.955 V to hold 1.8 V at 10 mA, 5 mV
   above the 1.95 V top of the budget's gate range. The follower's VGS there is
   +0.155 V against the budget's +0.11 V estimate. This is the process and
   temperature of the locked ss corner, not an effect of the passives, but CI
   never runs pass_op. The amplifier reaches 2.50 V at slow_cold, so the
   regulator still holds its output, and the README's results give the
   headroom row 704 mV of margin at ss, -40 C, 3.0 V.

Output pole at 0.6 mA (pass_op.out_pole_mhz_light)
   At every 85 C crossing the follower's (gm + gmb) / (2 pi 200 pF) at 0.6 mA
   is 10.97 to 11.22 MHz, against the budget's 12 MHz. The follower is in weak
   inversion there, and gm / Id is 22 /V, close to the weak-inversion ceiling
   of 1 / (n kT/q) at 85 C, so a wider follower would buy little. 12 MHz would
   need about 25 /V. The regulator's phase margin at the same crossings is
   81.2 deg or more, so the target seems too tight rather than the loop at
   risk.

Not run
-------

The passive crossings were run at 3.0 V only, so the 3.6 V end of the supply
was not run against the crossed passives. No mismatch sample, extracted
netlist, noise or transient bench of the regulator was run at the crossings.
