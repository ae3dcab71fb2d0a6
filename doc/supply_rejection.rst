Supply rejection
================

Supply ripple reaches vout along three paths. The drain path runs through the
cascode's gds to the middle node and on through the follower's gds. The gate
path runs from vdd into the held gate through any capacitance between them
(the follower's own Cgd goes to the middle node, so it counts here only
through that node). The bias path moves vcasc, ib_ea and the amplifier. The
loop divides what reaches vout by 1 + T, and T is still near 1 at 1 MHz.

The cascode does not stop the drain path. At 3.0 V and 10 mA it sits at about
0.45 V of VDS, where its gds is 17 mS against 120 mS of gm (ff, 85 C), so
about -18 dB of the ripple reaches the middle node, and the follower passes
14/144 of that to vout. Fed one at a time, the pass cell's drains gave
-34.3 dB at vout, the bias cell and vcasc filter -46 dB and the amplifier
-56 dB (schematic, ff, 85 C, 3.0 V, 10 mA, before the changes below). Gate
coupling is the sensitive one. Every 0.1 pF from vdd to the gate is 1/250 of
the 25 pF gate capacitor, and it cost about 2 dB.

Levers
------

Each row below is the psrr bench at ff, 85 C, 3.0 V and 10 mA, the worst
corner, on the schematic netlists with the change made in the netlist alone
(`signoff sim signoff/atarail.toml psrr --corner ff --at vdd=3.0 --at
temp=85`, and the loop bench over all corners, loads, supplies and
temperatures for the lowest phase margin). The coupling estimates of the top
level were not in these runs.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Change
     - 1 MHz (dB)
     - 10 MHz (dB)
     - lowest phase margin (deg)
   * - none (ib_ea 5 uA, vcasc 10 pF)
     - 34.7
     - 32.4
     - 81.1
   * - ib_casc 1.5 to 2.6 uA, vcasc 0.77 V under the rail
     - 34.1
     - 32.2
     - 81.3
   * - ib_casc 1.5 to 0.64 uA, vcasc 0.19 V under the rail
     - 35.1
     - 32.5
     - 81.2
   * - vcasc 10 to 30 pF
     - 37.5
     - 34.8
     - 81.1
   * - ib_ea 5 to 10 uA
     - 38.3
     - 32.3
     - 75.0
   * - ib_ea 7.5 uA, vcasc 30 pF
     - 39.5
     - 34.7
     - 77.9
   * - ib_ea 7.5 uA, vcasc 40 pF
     - 39.9
     - 35.1
     - 77.9
   * - ib_ea 10 uA, vcasc 20 pF
     - 40.5
     - 34.0
     - 75.1
   * - ib_ea 10 uA, vcasc 30 pF
     - 41.4
     - 34.7
     - 75.1
   * - ib_ea 10 uA, vcasc 33 pF, a full array of 20 units (built)
     - 41.7
     - 34.9
     - 75.1

Moving the rail's split toward the cascode (a larger vcasc drop) made things
slightly worse, because the follower's VDS shrinks as the cascode's grows.
Doubling the amplifier's bias doubles its transconductance, so the loop
crosses unity at 1.5 MHz instead of 0.86 MHz and divides the ripple by about
twice as much at 1 MHz. It costs 60 uA of quiescent current (258 uA at tt,
against 300 uA allowed). The bleed stays at 100 uA, because it also sets the
release overshoot. The extra 23 pF on vcasc is fourteen more MIM units, and it
mostly helps at 10 MHz, where the loop no longer does.

With 30 pF on vcasc and the top level's estimates of the most coupling that
the drawn core may add (0.2 pF from vdd to the gate and 0.25 pF to vcasc),
the same bench gave 37.4 dB, and 37.7 dB with the gate estimate alone. The
drawn core adds far less (1.3 fF to the gate and 89 fF to vcasc, most of it
the cascode's own), and those estimates left the top level once the core was
extracted. The row's figures on the extracted core are in the README.
