# Atarail

Atarail is a capless 1.8 V regulator for the LO divider and prescaler supply of
a SKY130 radio transceiver. It takes the 3.0 to 3.6 V chip rail and holds a 0.5
to 10 mA load within 250 mV when the load steps in 10 ns, with no external
capacitor. The output is the source of a native NMOS follower
(nfet_03v3_nvt), whose 1/gm answers a load step within nanoseconds while its
gate is held by a 25 pF cap_mim_m3_1 capacitor. A folded-cascode error
amplifier compares two thirds of the output with the 1.2 V reference and moves
that gate, and the gate capacitor sets the loop's dominant pole. A second
native device above the follower is a drain cascode whose gate sits on vcasc,
an RC-filtered copy of the rail about 0.45 V below it. It splits the rail
between two 3.3 V devices during start-up and cuts the ripple that reaches the
follower's drain, though not all of it: at 3.0 V its VDS is only about 0.45 V,
and about -18 dB of the rail still reaches the middle node. The follower passes
a tenth of that to vout, and the loop, which crosses unity near 1.5 MHz, takes
off the rest (doc/supply_rejection.rst).

The transceiver switches Atarail off between bursts with en, a 1.8 V logic
input referred to its own logic supply dvdd. A native device still conducts at
VGS = 0, so power-down cuts the rail: a pfet_g5v0d10v5 head switch sits
between vdd and the cascode drains, and the vcasc filter and the catch-up
device hang from its drain (vdd_sw). With en low the switch is open, the bias
cell is off, and the follower's gate and vout are pulled to vss, so the
divider and bleed draw nothing. On a wake the switch's gate is released through a
long NMOS, so the switch closes slowly on its Miller plateau rather than at
once, the reference starts again, and the amplifier brings the gate up as it
would on a supply ramp.

The synthesizer's charge pump gets its own 1.8 V, vcp, from a second loop, so
that the divider's 10 mA steps don't reach it. It is the main output at a
quarter of the width: a second atarail_ea on 2.5 uA, a 4 x 125 um native
cascode and follower with their own head switch, catch-up device and
precharge diode (atarail_pass_cp), a 17.9 pF gate capacitor, its own vcasc
filter, and its own divider and 10 uA bleed, for a 0.5 to 2 mA load with
100 pF through 1 ohm. It shares only the bias cell, the reference and the
enable, so a short on either output leaves the other's cascode gate alone. A
20 pF capacitor
on vref (atarail_cref) spreads the charge that the main input pair throws onto
the reference on a main load step, which the charge pump's amplifier would
otherwise integrate into vcp.

```
en ──► enable ──pd, pd_b──► bias, head switch, gate and vout pull-downs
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
vref ──► cref (20 pF to vss)
```

## Results

The figures below come from `bash .ci/run` in a fresh clone of commit 85596b2
with an empty HOME, on 2026-12-26, which ran `signoff run` on
signoff/atarail.toml and signoff/atarail_core.toml. Both configurations ended
SIGNOFF PASS. The run took 42 min 38 s on 8 cores, over the 25 minutes aimed
for (see below).

What that pass covers: signoff/atarail_core.toml signs off the drawn core
(amplifier, head switch, pass arrays, gate capacitor and vcasc filter of the
main output), its DRC, LVS, extraction, offset row and planted layout fault.
In every run of the whole regulator the main core is the netlist extracted
from that layout, with capacitance only, but the enable, the bias cell, the
divider, the bleed, the vref filter and the whole charge-pump output are
their xschem schematics, and the wiring outside the core is estimated:
netlist/atarail.spice adds 0.28 ohm from the vdd pin to the cascode drains
(the core's hand figure) and 0.31 ohm from the follower to the vout pin (a
trial extraction of the core with wire resistance), and 1.1 and 1.2 ohm for
the charge pump's straps (a quarter of the main width). signoff labels these
rows "met on the schematic" because those cells and the top level have no
layout. The regulator as a whole is not drawn, so its pass is not a sign-off
of a drawn regulator.

Each row runs at tt, ss and ff, over 3.0 and 3.6 V and -40 and 85 C, except
quiescent (tt only), quiescent_nominal (tt, 3.3 V, 27 C), function_typical (tt
at -40, 27 and 85 C), headroom (3.0 V), startup_windup (ff, 3.6 V), off_current
(tt, 27 C, 3.6 V) and off_current_hot (ff, 85 C, 3.6 V). The benches with a
load current run at 0.5 and 10 mA on vout, with vcp at 0.5 and 2 mA. The worst
value is given with the place where it fell. The model rows compare the loop
model with the transistors at tt, ss and ff, each at its own supply and
temperature; the model's own figures are in doc/model.rst and the datasheet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| accuracy | -1.5 to 1.5 % | +0.185 % (range -0.161 to +0.185) | ss, -40 C, 3.6 V, mismatch sample 14 of 20 | met, extracted core |
| droop | at most 250 mV | 171.9 mV | ss, 85 C, 3.0 V | met, extracted core |
| phase_margin | at least 50 deg | 70.9 deg | ff, 85 C, 3.6 V, 0.5 mA | met, extracted core |
| psrr (1 MHz) | at least 30 dB | 43.9 dB | ss, -40 C, 3.6 V | met, extracted core |
| psrr_10mhz (stretch) | at least 30 dB | 34.4 dB | ff, 85 C, 3.0 V | met, extracted core |
| quiescent (both outputs) | at most 300 uA | 293.4 uA (range 205.4 to 293.4) | tt, 85 C, 3.6 V | met, extracted core |
| quiescent_nominal (stretch) | at most 255 uA | 254.5 uA | tt, 3.3 V, 27 C | met, extracted core |
| quiescent_corners (stretch) | at most 300 uA | 344.0 uA (range 181.5 to 344.0) | ff, 85 C, 3.6 V | missed, listed as open |
| startup_time | at most 20 us | 12.07 us | ss, 85 C, 3.0 V, 10 mA | met, extracted core |
| startup_overshoot | at most 5 % | 0.59 % | ff, 85 C, 3.6 V, 0.5 mA | met, extracted core |
| noise | at most 150 uVrms | 50.3 uVrms | ss, 85 C, 3.6 V, 0.5 mA | met, extracted core |
| function_typical | at most 1.5 % | 0.0050 % | tt, -40 C | met, extracted core |
| function | at most 1.5 % | 0.0103 % | ss, -40 C, 3.0 V | met, extracted core |
| headroom | at least 0 mV | 618.5 mV | ss, 85 C, 3.0 V | met, extracted core |
| bias_startup | at most 2 us | 0 us | every corner and ramp | met, schematic bias cell and enable with schematic loads |
| model_droop | at most 15 % | 2.17 % (range 0.07 to 2.17) | ss, 3.0 V, -40 C | met, model against the extracted core |
| model_phase_margin | at most 5 deg | 0.94 deg | ss, 0.5 mA | met, model against the extracted core |
| model_gain_margin | at most 2 dB | 0.39 dB | ff, 10 mA | met, model against the extracted core |
| model_psrr | at most 2 dB | 0.73 dB | ss, 10 mA | met, model against the extracted core |
| model_recovery | at most 15 % | 2.65 % | ss | met, model against the extracted core |
| release (stretch) | at most 250 mV | 163.4 mV | ss, 85 C, 3.0 V | met, extracted core |
| peak (stretch) | at most 1.95 V | 1.963 V | ss, 85 C, 3.0 V | missed, listed as open |
| startup_windup | at most 5 % | 0.59 % | ff, 85 C, 3.6 V, 0.5 mA | met, extracted core |
| wake_time | at most 10 us | 4.58 us (range 1.72 to 4.58) | ss, 85 C, 3.0 V, 10 mA | met, extracted core |
| wake_overshoot | at most 5 % | 0.45 % | ff, 85 C, 3.6 V, 0.5 mA | met, extracted core |
| wake_vds (both outputs) | at most 3.3 V | 2.35 V | ff, 85 C, 3.6 V, 0.5 mA | met, extracted core |
| rewake | at most 10 us | 4.51 us | ss, 85 C, 3.0 V, 10 mA | met, extracted core |
| rewake_vds (both outputs) | at most 3.3 V | 2.35 V | ff, 85 C, 3.6 V, 0.5 mA | met, extracted core |
| off_current | at most 1 uA | 0.0813 uA | tt, 27 C, 3.6 V | met, extracted core |
| off_current_hot (stretch) | at most 1 uA | 0.0992 uA | ff, 85 C, 3.6 V | met, extracted core |
| off_output | at most 0.1 V | 8.8 mV | ss, 85 C, 3.6 V, dvdd absent | met, extracted core |
| off_dvdd_loss | at most 0.1 V | 20.7 mV | ss, 85 C, 3.0 V | met, extracted core |
| crosstalk | at most 2 mV | 0.41 mV | ss, -40 C, 3.0 V | met, extracted core, schematic charge pump |
| cp_accuracy | -1.5 to 1.5 % | +0.229 % (range -0.104 to +0.229) | ss, 85 C, 3.6 V, mismatch sample 14 of 20 | met, schematic charge pump |
| cp_droop | at most 100 mV | 83.2 mV | ss, 85 C, 3.0 V | met, schematic charge pump |
| cp_phase_margin | at least 50 deg | 81.7 deg | ff, 85 C, 3.6 V, 0.5 mA | met, schematic charge pump |
| cp_psrr (1 MHz) | at least 30 dB | 41.3 dB | ff, 85 C, 3.0 V | met, schematic charge pump |
| cp_noise | at most 60 uVrms | 50.8 uVrms | tt, 85 C, 3.6 V, 0.5 mA | met, schematic charge pump |
| cp_startup_time | at most 20 us | 16.35 us | ss, -40 C, 3.0 V, 2 mA | met, schematic charge pump |
| cp_startup_overshoot | at most 5 % | 0.09 % | ff, -40 C, 3.0 V, 2 mA | met, schematic charge pump |
| cp_wake_time | at most 10 us | 8.15 us (range 3.51 to 8.15) | ss, -40 C, 3.0 V, 2 mA | met, schematic charge pump |
| cp_wake_overshoot | at most 5 % | 0.06 % | ff, -40 C, 3.0 V, 2 mA | met, schematic charge pump |
| cp_rewake | at most 10 us | 8.11 us | ss, -40 C, 3.0 V, 2 mA | met, schematic charge pump |
| cp_off_output | at most 0.1 V | 2.0 mV | ss, 85 C, 3.6 V, dvdd absent | met, schematic charge pump |
| cp_off_dvdd_loss | at most 0.1 V | 0.53 mV | ss, 85 C, 3.0 V | met, schematic charge pump |
| offset (atarail_core.toml) | -5 to 5 mV | -1.87 mV (range -1.87 to +1.81) | ss, mismatch sample 20 of 20 | met, extracted core |

The rows of the charge-pump output run on its schematics inside the same
regulator runs, whose main core is extracted.

The current of each part, from the quiescent bench of the same run (both
outputs at 0.5 mA; each amplifier's line includes its vcasc filter):

| Part | tt, 3.3 V, 27 C | tt, 3.6 V, 85 C |
|---|---|---|
| bias cell and enable | 31.2 uA | 36.1 uA |
| main amplifier and vcasc filter | 111.0 uA | 130.3 uA |
| main divider | 10.1 uA | 9.7 uA |
| main bleed | 50.3 uA | 58.7 uA |
| charge-pump amplifier and vcasc filter | 30.0 uA | 35.1 uA |
| charge-pump divider | 10.1 uA | 9.7 uA |
| charge-pump bleed | 12.0 uA | 13.7 uA |
| total | 254.5 uA | 293.4 uA |

The drawn core passes DRC in KLayout's deck and Magic's full rules and matches
its schematic in LVS in the same run. The planted fault open_startup, which
disconnects the reference's start-up device, is caught by bias_startup. The
planted fault bleed_ratio, the bleed mirror typed 1:40 (in both outputs'
bleeds, which share the cell), is caught by quiescent (541.1 uA at tt, 85 C,
3.6 V). The planted fault startup_kick, the reference's start-up device sized
for a supply ramp, is caught by wake_overshoot (23.6 % at ff, 85 C, 3.0 V,
10 mA; 17 of 24 runs above 5 %). The planted fault cp_cascode_gate, the charge
pump's vcasc port tied to its own supply, is caught by cp_psrr (23.9 dB at ss,
85 C, 3.0 V; 9 of 12 runs under 30 dB). The planted layout fault swapped_pair,
which cross-connects one finger pair of the input pair's drains, is caught by
LVS.

The run took 42 min 38 s, against 17 min before the charge-pump output. The
regulator's circuit is about twice the size, and every operating point in
this simulator mode needs true gmin stepping; the headroom and accuracy
benches now read transients in place of DC sweeps, which took a first run on
commit 901fa14 from 55 min 54 s down to this one (doc/failures.rst). The
25 minutes asked of CI are not met, and the item stays in signoff/pending.
Everything else still open is there too: the peak and quiescent_corners
stretch rows, and four budget targets missed at the corner crossings
(doc/crossings.rst), which CI does not run.

## Using it

| Command | What it does |
|---|---|
| `make sim` | Netlists the cells, draws the core and runs the transient bench at tt, 27 C (start-up, 0.5 to 10 mA step and release, with vcp held at 2 mA), printing its figures |
| `make layout` | Draws the core with Magic into build/gds/atarail_core.gds |
| `make picture` | Redraws doc/atarail_core.png from the drawn core with KLayout |
| `make check` | The test command: netlists, the layout, the post script's tests, then `signoff run` on every configuration in signoff/ |
| `make crossings` | The block benches, bias start-up, loop and supply rejection at ten corner crossings (bench/crossings.toml); run by hand, never by CI |
| `make records` | Runs the model bench and the transistors' loop, psrr, noise and transient benches at tt, 3.3 V, 27 C into build/records, then redraws the model's plots and tables in doc/model.rst; never run by CI |
| `make datasheet` | Redraws the datasheet's plots, doc/characteristics.rst and doc/current_budget.rst from the last `signoff run signoff/atarail.toml` in build/signoff/atarail; never run by CI |

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice, xschem, Magic, the sky130A PDK under `$PDK_ROOT`,
GNU make, patch, and Python 3 with the packages in requirements.txt. `.ci/run`
installs what a registry serves and stops with a plain message when one of the
others is missing. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failure is on the list of open items
in signoff/pending, which CI prints after each run.

## Cells

Leaf cells are xschem schematics under xschem/, drawn and wired by hand with
the reason for each size written beside its device, and netlisted to
build/netlist by `make netlists`. Changes are made in xschem itself. The
netlister reads xschem/xschemrc, which loads the kit's settings and sets one of
ours: the pass cell, both capacitors and the bleed use instance arrays (such as
Mf[16:1]), and their members are written as XMf_16_ to XMf_1_ rather than with
brackets, which ngspice's @device[param] syntax can't read.
doc/schematic_redraw.rst records how the drawn schematics were checked against
the netlists they replaced. The core and the top level are hand-written SPICE
under netlist/.

| Cell | Ports | Contents |
|---|---|---|
| atarail_enable | vdd dvdd vss en pd pd_b | weak pull-down on en, level shifter to the vdd domain in g5v0d10v5 devices; pd high means off |
| atarail_bias | vdd vss ib_ea ib_bleed ib_casc pd pd_b ib_ea_cp ib_bleed_cp ib_casc_cp | 8:1 beta multiplier on res_high_po with a start-up branch that turns off, 10, 5 and 1.5 uA at tt for the main output, 2.5, 1 and 1.5 uA for the charge pump's; off switches on pb, nb and the start-up chain |
| atarail_ea | vdd vss inp inn out ib | NMOS-input folded cascode in g5v0d10v5 devices, tail 40 uA |
| atarail_pass | vdd vdd_sw vcasc gate vout vss pd pd_b | head switch Ms[16:1] (pfet_g5v0d10v5, 2000 um at L = 0.5 um) with its soft-start gate drive, native cascode and follower arrays Mc[16:1] and Mf[16:1], 125 um each at L = 0.5 um, the start-up catch-up device, the vcasc precharge diode and the gate and vout pull-downs |
| atarail_cbias | vdd vcasc vss | 300 kohm of res_high_po from its vdd (the switched rail) and 33 pF of MIM (C[20:1]), which make vcasc |
| atarail_cgate | gate vss | 14 MIM units (C[14:1]), 25 pF, top plate on gate |
| atarail_fbdiv | vout fb vss | three 60 kohm res_high_po units and two dummies |
| atarail_bleed | vout vss ib | 1:10 NMOS mirror (Mi and Mo[4:1]), 50 uA at vout (10 uA at vcp) |
| atarail_pass_cp | vdd vdd_sw vcasc gate vout vss pd pd_b | the pass cell at a quarter of the width for the charge pump: Ms[4:1], Mc[4:1] and Mf[4:1], catch-up device, vcasc precharge diode, soft start of four 0.42 / 20 um devices in series, gate and vout pull-downs |
| atarail_cgate_cp | gate vss | 10 MIM units (C[10:1]), 17.9 pF |
| atarail_cref | vref vss | 11 MIM units (C[11:1]), 19.7 pF on the reference |
| atarail_core | vdd vss vref fb gate vcasc vout ib pd pd_b | atarail_ea, atarail_pass, atarail_cgate and atarail_cbias, drawn as one cell |
| atarail_core_cp | vdd vss vref fb gate vcasc vout ib pd pd_b | atarail_ea, atarail_pass_cp, atarail_cgate_cp and atarail_cbias, hand-written SPICE, not drawn |
| atarail | vdd vss dvdd en vref vout vcp | every block, with estimated wire loads outside the drawn core |

The core's ports join the rest of the regulator as below. Only the gate is
left open, and vcasc must reach the bias cell: with vcasc open it sits at the
rail, the cascode falls into triode, and 1 MHz rejection at 3.0 V, 85 C fell
from 41.3 to 29.5 dB at ff in a run of the earlier core (Design review of the
plan, finding 11).

| atarail_core port | Joins |
|---|---|
| vdd | the rail, through the pass cell's own vdd bus (carries the load current) |
| vss | ground |
| vref | the 1.2 V reference |
| fb | atarail_fbdiv's fb |
| gate | nothing: a probe of the held gate, to stay unconnected |
| vcasc | atarail_bias's ib_casc, which sinks the filter's 1.5 uA |
| vout | the output pin and atarail_fbdiv's and atarail_bleed's vout |
| ib | atarail_bias's ib_ea |
| pd, pd_b | atarail_enable's pd and pd_b |

| atarail pin | Function |
|---|---|
| vdd | 3.0 to 3.6 V rail |
| vss | ground |
| dvdd | 1.62 to 1.98 V logic supply of the enable input |
| en | enable, dvdd logic, high is on; a weak pull-down holds an open pin off |
| vref | 1.2 V reference |
| vout | 1.5 vref, 0.5 to 10 mA |
| vcp | 1.5 vref, 0.5 to 2 mA, for the synthesizer's charge pump |

vref carries the 19.7 pF of atarail_cref to vss, so the reference's source
sees a capacitive load (a pole near 0.8 MHz with the benches' 10 kohm).

The top level is written as atarail_split, whose two feedback nodes are each
brought out on two ports, and atarail, which joins them. The loop and cp_loop
benches open a loop between its two ports, so the product itself carries no
probe.

## Layout

The core (amplifier, both native arrays, the gate capacitor and the vcasc
filter) is drawn as one cell, atarail_core, by short Magic Tcl scripts under
layout/. Each block has its own script, which places the kit's devices
through Magic's generators and draws its straps by coordinates, and
layout/atarail_core.tcl places the four blocks and draws the straps between
them. `make layout` writes build/gds/atarail_core.gds, and `make picture`
redraws doc/atarail_core.png from it with KLayout.

![atarail_core](doc/atarail_core.png)

The amplifier, the pass arrays and the vcasc filter stand in one row under a
vdd rail, with the gate capacitor under the amplifier and the arrays. The gate
rises between the amplifier and the arrays, and vcasc between the arrays and
the filter, so neither runs beside a vdd strap. The amplifier's input pair is
an ABBA array of eight fingers a side with a dummy at each end, the folding
PMOS and the NMOS mirror are interdigitated between dummies, and a p-tap ring
and an n-well ring enclose the NMOS and PMOS. The 16 cascode and 16 follower
units stand in two rows inside their own p-tap ring, with the middle node
between them and the catch-up device at the right. The head switch's 16
units stand in a third row above the cascodes, in their own n-well and n-tap
ring, between the vdd bus and the vdd_sw plate that feeds the cascode drains.
Its gate pull-up Msw_off shares that well, the soft-start sink Msw_ramp stands
upright outside the arrays' ring, and the vcasc precharge diode sits beside the
catch-up device. Both MIM arrays have their bottom plates on vss and a vss
shield on metal5.

| Figure | Value | From |
|---|---|---|
| size | 455.9 x 147.1 um, 67,046 um2 | signoff's area figure |
| wiring capacitance, whole cell | 7.92 pF, the metal5 shields included | signoff's atarail_core.wiring_fF |
| gate net wiring, in all | 2.46 pF, of which 2.21 pF to vss, 122 fF to vout and 118 fF to the middle node | extracted netlist |
| gate to vdd, vdd_sw and the switch's gate | 1.25 fF (limit 0.2 pF) | extracted netlist |
| vcasc to vdd, vdd_sw and the switch's gate | 89.5 fF (limit 0.25 pF), nearly all the cascode's drain stripes (vdd_sw) beside its gate fingers | extracted netlist |
| vdd pin to cascode drains | 0.28 ohm through the head switch's straps and the vdd_sw plate | hand figure in layout/atarail_pass.tcl |
| follower sources to the vout pin | 0.22 ohm by hand; 0.31 ohm on average in a trial extraction with wire resistance, which the top level takes | hand figure and comment in layout/atarail_pass.tcl |

Every figure of the table but the hand figures comes from the run of
signoff/atarail_core.toml in the CI run behind the results above, the net
capacitances by summing the extracted netlist's capacitors on each net
(build/signoff/atarail_core/netlists/atarail_core.spice).

For the integrator, vdd and vout are the pass cell's own buses (metal2 to
metal4, 159 x 8 um each, at the top and bottom of the pass cell) and are
reached from metal5 over the pass cell, where 10 mA needs no extra strap. vss is
the metal4 bus along the bottom and up the right side. vref, fb and ib enter at
the amplifier's left edge on metal2, and pd and pd_b at the top edge between
the arrays and the filter. The gate is for probing only and must stay
unconnected, because every femtofarad from vdd to the gate costs supply
rejection. vcasc must be joined to the bias cell's ib_casc (see the port table
under Cells).

## Benches

Every bench is a plain ngspice deck under bench/. The supply comes through
1 ohm, the reference through 10 kohm, and each output drives its load block (a
current sink, or a resistor through start-up, with 200 pF through 1 ohm at
vout and 100 pF through 1 ohm at vcp). vcp's load follows the main load
across its own range: 0.5 mA with 0.5 mA, 2 mA with 10 mA, and 0.74 mA with
the loop bench's 2 mA. The transient bench holds vcp at 2 mA, where the main
step moves it most, and cp_step holds vout at 0.5 mA.
dvdd comes from the corner's logic supply, and en from a dvdd-level source
through 1 kohm with 1 ns edges. Every bench but wake, rewake and off holds en
high from the start, so the start-up rows ramp vdd with en already high. The
decks write their waveforms to the run folder and bench/post.py turns them
into figures. It prints no figure, and says why, when the circuit is not doing
its job (output more than 2% off target, bias under half of nominal, or for
bias_startup a final current outside half to twice nominal or a start-up
branch still on). Block benches for each cell are under bench/blocks. They
are design aids that print their figures from the deck itself, and no row in
signoff/ reads them. They run on the schematics, so the follower's gm, gmb,
gds and Cgd (pass_op) and the tail's margin (ea_open_loop) are read there,
since the extracted core has no device names to probe. The one exception is bias_loop, which measures the bias
cell's own loop by Tian's method and leaves its margins to the post script.
bench/crossings.toml holds rows on the block benches at the corner crossings,
and doc/crossings.rst records its run.

| Bench | Analysis | Figures |
|---|---|---|
| transient | start-up at 0.5 mA, step to 10 mA at 30 us in 10 ns, back at 40 us; vcp held at 0.5 mA | error_pct, droop_mv, release_mv, peak_v, crosstalk_mv (largest move of vcp from 30 to 50 us) |
| cp_step | from the operating point, vcp stepped from 0.5 to 2 mA at 5 us in 10 ns, back at 12 us; vout held at 0.5 mA | cp_error_pct, cp_droop_mv, cp_release_mv, cp_peak_v, crosstalk_mv (largest move of vout) |
| startup | 10 us supply ramp into resistive loads | settle_us, overshoot_pct, max_vds_v (every native of both pass cells), cp_settle_us, cp_overshoot_pct |
| loop | AC loop gain by Tian's method at fb | pm_deg, ugf_hz, gm_db |
| cp_loop | AC loop gain by Tian's method at the charge pump's fb, vcp at 0.5 and 2 mA, vout at 10 mA | pm_deg, ugf_hz, gm_db |
| psrr | AC on the supply at 10 mA, vcp at 2 mA | psrr_1mhz_db, psrr_10mhz_db, cp_psrr_1mhz_db, cp_psrr_10mhz_db |
| noise | .noise at vout, then at vcp, reference resistor noiseless | vn_uvrms, cp_vn_uvrms (10 Hz to 1 MHz) |
| quiescent | transient at 0.5 mA on both outputs, idle | iq_ua; each part's current written for the datasheet's budget |
| headroom | 10 mA (vcp 2 mA), vref ramped from 1.2 to 1.8 V over 240 us at 3.0 V | margin_mv, cp_margin_mv |
| accuracy | operating point at the light end, then both loads raised together (0.5 to 10 mA and 0.5 to 2 mA) and the heavy end read after 11.5 us, 20 mismatch samples | error_pct, cp_error_pct (each worst high, worst low) |
| bias_startup | bias cell with the enable and its real loads, 10 us and 1 ms ramps | late_us |
| wake | en rises with the rail up, resistive loads | wake_us, overshoot_pct, max_vds_v and max_vgd_v (every native of both pass cells), cp_wake_us, cp_overshoot_pct |
| rewake | as wake, with en low for 1 us during the wake | rewake_us, overshoot_pct, max_vds_v, max_vgd_v, cp_rewake_us, cp_overshoot_pct |
| off | 100 kohm loads; 10 us supply ramp with en low, dvdd present or absent; with dvdd present a wake at 20 us, power-down at 40 us, a wake at 80 us and dvdd lost at 95 us with en high | off_output_v, off_current_ua (70 to 80 us), dvdd_lost_v (125 to 130 us), cp_off_output_v, cp_dvdd_lost_v |
| offset (atarail_core.toml) | the extracted core as a unity-gain buffer at 10 mA, 20 mismatch samples | offset_mv |
| model | command `python3 -m model.bench`: block runs at the corner feed the Python model, then the transient, loop (0.5, 2 and 10 mA) and psrr benches run on the transistors | droop_error_pct, recovery_error_pct, pm_error_deg, psrr_error_db, their transistor_* figures and model_* figures |

The bench model (model/bench.py) is one command. At each corner it finds the
regulator's operating points at 0.5 and 10 mA, then runs the decks under
bench/model on the extracted core, the bias cell, divider and bleed with the
gate, output and feedback input held there. They give the amplifier's current
against fb, the follower's current against its gate and output, the held
nodes' admittances (amplifier gm, output conductance and pole, gate
capacitance, Cgs, follower gm and output conductance), the supply's currents
into the gate and output from the core's rail and the bias cell's, the
amplifier's noise referred to fb, and the divider ratio, divider current,
bleed and bias current. Twelve fixed-seed mismatch samples give the offset and
divider ratio sigmas. The model in model/ takes only these figures. Its droop
and its recovery after the step are then held to those of
bench/transient.spice, its phase margin to bench/loop.spice at 0.5, 2 and
10 mA and its 1 MHz supply rejection to bench/psrr.spice, each run by the
model bench at the same corner. The
model's equations and its agreement with the transistors are in doc/model.rst.

## Documents

doc/design_review.rst keeps the reviews of the plan and of the built
design, and the test that covers each finding. doc/failures.rst keeps the
design failures met on the way. doc/schematic_redraw.rst records the check
that the wired schematics netlist to the same devices as the typed-out ones
they replaced. doc/crossings.rst records the run at the corner crossings and
the rows it missed, on the power-down design, and a later run of the
charge-pump output's step, loop and rejection there; the enable and the
switches have no rows of their own there. doc/supply_rejection.rst records
how the 1 MHz figure was raised before the core was drawn. doc/model.rst
describes the loop model and sets its figures beside the transistors' at
each corner. doc/datasheet.rst is the datasheet for integrators, with the
pins, both outputs, the power-down, the current budget and the layout. Its
characteristics table, budget and plots are made by doc/datasheet.py from the
run folder of signoff/atarail.toml in the CI run above.
