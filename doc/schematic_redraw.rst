Schematic redraw
================

The leaf schematics were first typed out by three scripts as devices joined
only by net labels. They are now drawn by hand in xschem: supply at the top,
vss at the bottom, signal flow from left to right, wires between device pins,
and the reason for each size written beside its device. Net labels remain for
ports and for bias lines that cross the sheet. The pass cell, both capacitors
and the bleed use instance arrays (Mc[16:1], Mf[16:1], C[14:1], C[6:1] and
Mo[4:1]), so a count is one edit. The scripts are gone.

This record shows that the redraw changed no device and no simulated figure.
Sizes changed afterwards for supply rejection and the amplifier's range
(C[20:1] in the filter, the bias and the mirror), and doc/supply_rejection.rst
and doc/crossings.rst record those.
Everything below was run on the schematic netlists on 2026-12-25.

Netlists
--------

The netlists before the redraw come from ``make netlists`` on the last commit
that still had the scripts, copied to build/before. The netlists after it come
from ``make netlists`` on the drawn schematics. Each netlist is put in one form
(continuation lines joined, the sch_path comment dropped, runs of spaces
squeezed, lines sorted) and the two forms are compared with diff. For the
cells with instance arrays the instance name is set aside as well, because
XMf1 became ``XMf_1_``.

.. code-block:: bash

   canon() {
     awk 'NR > 1 && /^\+/ { line = line " " substr($0, 2); next }
          { if (NR > 1) print line; line = $0 } END { print line }' "$1" |
       grep -v '^\*\* sch_path' | sed -E "$2" | tr -s ' ' | sort
   }
   for cell in bias ea fbdiv; do
     diff <(canon build/before/atarail_$cell.spice '') \
          <(canon build/netlist/atarail_$cell.spice '')
   done
   for cell in pass cbias cgate bleed; do
     diff <(canon build/before/atarail_$cell.spice 's/^X[^ ]+ /X /') \
          <(canon build/netlist/atarail_$cell.spice 's/^X[^ ]+ /X /')
   done

Every diff came back empty. Port order, pin directions, node names, models,
W, L, nf and the junction expressions are unchanged.

============= ======= ======================================================
Cell          Devices Outcome
============= ======= ======================================================
atarail_bias  18      identical, names included
atarail_ea    18      identical, names included
atarail_fbdiv 5       identical, names included
atarail_pass  33      identical apart from names (XMc1 became ``XMc_1_`` and so on)
atarail_cbias 11      identical apart from the six capacitor names
atarail_cgate 14      identical apart from names
atarail_bleed 5       identical apart from the four output names
============= ======= ======================================================

Array names in ngspice
----------------------

By default xschem writes the members of Mf[16:1] as XMf[16] to XMf[1].
ngspice simulates such a netlist (the device becomes
m.xpass.xmf[1].msky130_fd_pr__nfet_03v3_nvt), but its @device[param] syntax
ends the device name at the first bracket, so
``@m.xpass.xmf[1].msky130_fd_pr__nfet_03v3_nvt[gm]`` fails with "no such
device or model name m.xpass.xmf". Angle brackets fail in the same place.
xschem/xschemrc therefore loads the kit's settings and sets
``bus_replacement_char`` to ``__``, and the Makefile netlists with it. The
members come out as follows.

============= ====================================================
Cell          Instance names in the netlist
============= ====================================================
atarail_pass  ``XMc_16_`` to ``XMc_1_``, ``XMf_16_`` to ``XMf_1_``, XMcatch
atarail_cgate ``XC_14_`` to ``XC_1_``
atarail_cbias ``XC_6_`` to ``XC_1_`` (R1 to R5 keep their names)
atarail_bleed ``XMo_4_`` to ``XMo_1_`` (Mi keeps its name)
============= ====================================================

The psrr bench and the pass_op block bench read the follower and cascode
slices as ``xmf_1_`` and ``xmc_1_`` and multiply by 16, as before.

Figures
-------

``signoff sim -j 2 signoff/atarail.toml transient --corner tt`` printed the
same lines before and after the redraw, digit for digit.

============== ========== ======== ========== ======
Run at tt      error_pct  droop_mv release_mv peak_v
============== ========== ======== ========== ======
-40 C, 3.0 V   0.0030395  105.36   102.43     1.9024
-40 C, 3.6 V   0.002131   95.942   91.825     1.8918
85 C, 3.0 V    0.0014339  162.34   155.42     1.9554
85 C, 3.6 V    0.00077844 148.42   139.9      1.9399
-40 C, 3.3 V   0.0024656  99.716   95.962     1.8959
27 C, 3.3 V    0.0016019  129.3    123.45     1.9234
85 C, 3.3 V    0.00099723 154.13   146.53     1.9465
============== ========== ======== ========== ======

Because the psrr and pass_op benches were edited for the new names, they were
run before and after as well: ``signoff sim -j 2 signoff/atarail.toml
transient psrr --corner tt`` and the pass_op bench from a trial configuration
in build/. Their values.csv files are identical. At tt the psrr bench gives
35.2 to 44.8 dB at 1 MHz, and the follower's gm (one slice times 16) is 121.7
to 237.3 mS.

A whole ``signoff run -j 2 signoff/atarail.toml``, made after the corner
crossings were added, ended ``SIGNOFF OPEN`` with only model_droop open, as
before, and gave the same worst figures as the README's results for every row
but accuracy. The accuracy row samples mismatch, and its draws depend on the
order of the devices in the netlist, which the redraw changed (sorted, the
netlists are the same). With the same three seeds at ss, -40 C, 3.6 V
(``signoff sim -j 2 signoff/atarail.toml accuracy --corner ss --samples 3
--at vdd=3.6 --at temp=-40``), the old netlists gave -0.135 to +0.186 % and
the new ones -0.055 to +0.204 %, so every sample is a new draw. Over the whole
row the worst error moved from +0.252 % at ss,
-40 C, 3.6 V to +0.304 % at ss, 85 C, 3.6 V (sample 18 of 20), still far
inside 1.5 %.

The planted fault open_startup now renames the label on Msu's drain wire in
the drawn bias schematic. With it applied in a copy, ``signoff sim
signoff/atarail.toml bias_startup --corner tt`` gave no figure in 8 of 8 runs
(final ib_ea near 0 uA), and without it late_us is 0 in all 8. In the whole
run above, signoff's own fault check caught it as well.
