"""Model bench: block simulations at the corner feed the model, which is held to the transistors' own benches.

The model's droop, recovery, phase margin and supply rejection are set beside
the transient, loop and psrr benches, each run here at the same corner.
"""

import math
import os
import sys

import numpy as np

from model import errors, loop, noise, psrr, spice, step
from model.blocks import average_sweep, read_blocks
from post import NoFigure, check_operating_point, noise_figures, read_columns, recovery_figures, transient_figures
from post import run as bench_figures

DECKS = os.path.join(spice.ROOT, "bench", "model")
LOADS = (0.5e-3, 2e-3, 10e-3)
SAMPLES = 12
BENCHES = os.path.join(spice.ROOT, "bench")


def deck(name, params=None, header_text=None):
    return spice.compose(os.path.join(DECKS, f"{name}.spice"), os.environ["SIGNOFF_HEADER"],
                         os.environ["SIGNOFF_NETLIST"], params, header_text)


LOAD_POINTS = (("light", 0.5e-3), ("full", 10e-3))
# the charge pump's load at each, as the benches pair them
CP_LOADS = {"light": 0.5e-3, "full": 2e-3}


def read_points(folder):
    """The light and full operating points of a block run, with the folders of their held runs."""
    points = {}
    for load, amps in LOAD_POINTS:
        values = spice.read_values(os.path.join(folder, f"op_{load}.txt"),
                                   ["gate_v", "core_v", "out_v", "fb_v", "vref_v"])
        points[load] = dict(values, folder=os.path.join(folder, load), load=amps)
    return points


def read_run(folder):
    """The model's Blocks from a finished run of this bench, each operating point checked."""
    points = read_points(folder)
    blocks = read_blocks(points["light"], points["full"])
    for point in points.values():
        check_operating_point({"vout": point["out_v"], "vref": point["vref_v"], "ib_ea": blocks.ib_ea})
    return blocks


def simulate_blocks(folder):
    """Operating points, then every block held at the light and full operating points."""
    spice.run(deck("op"), folder, "op", ["op_light.txt", "op_full.txt"])
    points = read_points(folder)
    for load, point in points.items():
        params = {name: point[name] for name in ("gate_v", "core_v", "out_v", "fb_v")}
        params["cp_load"] = CP_LOADS[load]
        spice.run(deck("core", params), point["folder"], "core",
                  ["loads.txt", "amplifier.txt", "ac_fb.txt", "ac_gate.txt", "ac_out.txt",
                   "ac_core_supply.txt", "ac_bias_supply.txt", "noise.txt"])

    light = points["light"]
    params = {name: light[name] for name in ("gate_v", "core_v", "fb_v")}
    params["gate_full"] = points["full"]["gate_v"]
    spice.run(deck("follower", params), light["folder"], "follower", ["follower.txt"])
    return points


def mismatch_header(seed):
    """The corner's header with mismatch on and the sample's own seed."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    if ".param MC_MM_SWITCH=0" not in header or ".option seed=" not in header:
        raise spice.SimulationError("the corner's header has no mismatch switch or seed to set")
    return "\n".join(".param MC_MM_SWITCH=1" if line.startswith(".param MC_MM_SWITCH=") else
                     f".option seed={seed}" if line.startswith(".option seed=") else line
                     for line in header.splitlines())


def simulate_mismatch(folder, light):
    """Fixed-seed mismatch samples of the amplifier and the divider."""
    params = {name: light[name] for name in ("gate_v", "core_v", "out_v")}
    for seed in range(1, SAMPLES + 1):
        spice.run(deck("mismatch", params, mismatch_header(seed)), os.path.join(folder, "mismatch", str(seed)),
                  "mismatch", ["divider.txt", "amplifier.txt"])
    return read_mismatch(folder, light)


def read_mismatch(folder, light):
    """Amplifier offsets and divider ratios of the samples."""
    offsets, betas = [], []
    for seed in range(1, SAMPLES + 1):
        where = os.path.join(folder, "mismatch", str(seed))
        header_row, rows = spice.read_table(os.path.join(where, "amplifier.txt"))
        if header_row[-2:] != ["fb", "gate_a"]:
            raise spice.SimulationError(f"{where}/amplifier.txt: no fb and gate_a columns")
        # both ways of the sweep averaged, so its lag drops out
        fb = np.arange(rows[:, -2].min() + 1e-4, rows[:, -2].max() - 0.5e-4, 1e-4)
        current = average_sweep(rows[:, -2], rows[:, -1], fb)
        offsets.append(errors.offset(fb, current, light["vref_v"]))
        betas.append(spice.read_values(os.path.join(where, "divider.txt"), ["beta"])["beta"])
    return offsets, betas


def transistor_transient(folder):
    """The regulator's own transient bench at this corner: its figures and the recovery after the step."""
    where = os.path.join(folder, "transient")
    spice.run(deck_path(os.path.join(BENCHES, "transient.spice")), where, "transient", ["tran.txt"])
    data = read_columns(os.path.join(where, "tran.txt"), ["time", "vout", "vref"])
    figures = transient_figures(data["time"], data["vout"], data["vref"])
    figures.update(recovery_figures(data["time"], data["vout"], data["vref"]))
    return figures


def loop_folder(folder, load):
    return os.path.join(folder, f"loop_{1000 * load:g}ma")


def transistor_loop(folder):
    """The loop bench at each load of the phase margin row, read as the loop bench reads it."""
    margins = {}
    for load in LOADS:
        where = loop_folder(folder, load)
        spice.run(deck_path(os.path.join(BENCHES, "loop.spice"), {"iload": load}), where, "loop",
                  ["op.txt", "ac_voltage.txt", "ac_current.txt"])
        margins[load] = dict(bench_figures("loop", where))
    return margins


def transistor_psrr(folder):
    """The psrr bench at its 10 mA, read as the psrr bench reads it."""
    where = os.path.join(folder, "psrr")
    spice.run(deck_path(os.path.join(BENCHES, "psrr.spice")), where, "psrr", ["op.txt", "ac.txt"])
    return dict(bench_figures("psrr", where))


def deck_path(path, params=None):
    return spice.compose(path, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], params)


def _figure(figures, name, side):
    """One figure of a side, which must be there and finite."""
    if name not in figures:
        raise spice.MeasureError(f"{side}: no figure {name}")
    value = figures[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise spice.MeasureError(f"{side}: {name} = {value!r} is not a finite number")
    return float(value)


def phase_margin_agreement(model, transistors):
    """The largest |model - transistors| phase margin over the loads, with the load and both margins there.

    model and transistors: load in A to the margins of that load.
    """
    if not model or set(model) != set(transistors):
        raise spice.MeasureError(f"phase margins at loads {sorted(model)} A for the model but "
                                 f"{sorted(transistors)} A for the transistors")
    worst = None
    for load in sorted(model):
        ours = _figure(model[load], "pm_deg", f"model at {load:g} A")
        theirs = _figure(transistors[load], "pm_deg", f"loop bench at {load:g} A")
        if worst is None or abs(ours - theirs) > worst[0]:
            worst = (abs(ours - theirs), load, ours, theirs)
    error, load, ours, theirs = worst
    return {"pm_error_deg": error, "pm_error_load_ma": 1000 * load,
            "model_pm_at_load_deg": ours, "transistor_pm_deg": theirs}


def gain_margin_agreement(model, transistors, load=LOADS[-1]):
    """Gain margin of both sides at the full load and their difference in dB.

    The phase margin hardly moves with the amplifier's second pole, which sets
    where the phase reaches -180 degrees, so this is the figure that sees it.
    """
    if load not in model or load not in transistors:
        raise spice.MeasureError(f"no loop at {load:g} A to take the gain margin from")
    ours = _figure(model[load], "gm_db", f"model at {load:g} A")
    theirs = _figure(transistors[load], "gm_db", f"loop bench at {load:g} A")
    return {"model_gm_db": ours, "transistor_gm_db": theirs, "gm_error_db": abs(ours - theirs)}


def psrr_agreement(model, transistors):
    """1 MHz supply rejection of both sides at 10 mA and their difference in dB."""
    ours = _figure(model, "model_psrr_1mhz_db", "model")
    theirs = _figure(transistors, "psrr_1mhz_db", "psrr bench")
    return {"transistor_psrr_1mhz_db": theirs, "psrr_error_db": abs(ours - theirs)}


def relative_error_pct(ours, theirs, name):
    if not theirs > 0:
        raise spice.MeasureError(f"the transistors' {name} {theirs!r} is not a positive number")
    return abs(ours - theirs) / theirs * 100


def transient_agreement(model, transistors):
    """Droop and recovery of both sides, and the model's error on each in % of the transistors'."""
    droop = _figure(transistors, "droop_mv", "transient bench")
    recovery = _figure(transistors, "recovery_us", "transient bench")
    return {
        "transistor_droop_mv": droop,
        "droop_error_pct": relative_error_pct(_figure(model, "model_droop_mv", "model"), droop, "droop"),
        "transistor_recovery_us": recovery,
        "recovery_error_pct": relative_error_pct(_figure(model, "model_recovery_us", "model"), recovery,
                                                 "recovery"),
    }


def model_margins(blocks):
    """The model's margins at each load of the phase margin row."""
    return {load: loop.margins(loop.loop_gain(blocks, load)) for load in LOADS}


def model_figures(blocks, temperature):
    figures = {}
    time, pin = step.load_step(blocks)
    reference = np.full_like(time, blocks.vref)
    figures.update({f"model_{name}": value for name, value in transient_figures(time, pin, reference).items()
                    if name in ("droop_mv", "release_mv", "peak_v")})
    figures["model_held_drop_mv"] = 1000 * step.held_gate_drop(blocks)
    figures["model_recovery_us"] = recovery_figures(time, pin, reference)["recovery_us"]

    worst = None
    for margin in model_margins(blocks).values():
        if worst is None or margin["pm_deg"] < worst["pm_deg"]:
            worst = margin
    figures["model_pm_deg"] = worst["pm_deg"]
    figures["model_ugf_hz"] = worst["ugf_hz"]

    frequency = blocks.full.frequency
    rejection = psrr.rejection_db(blocks, blocks.full.load, frequency)
    figures["model_psrr_1mhz_db"] = float(np.interp(6.0, np.log10(frequency), rejection))
    frequency, density = noise.output_density(blocks, blocks.light.load, temperature)
    figures["model_noise_uv"] = noise_figures(frequency, density)["vn_uvrms"]

    load_v, line = errors.regulation(blocks)
    figures["model_load_regulation_mv"] = 1000 * load_v
    figures["model_line_regulation_mv_per_v"] = 1000 * line
    return figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    points = simulate_blocks(folder)
    blocks = read_run(folder)
    offsets, betas = simulate_mismatch(folder, points["light"])
    transient = transistor_transient(folder)
    margins = transistor_loop(folder)
    rejection = transistor_psrr(folder)

    figures = model_figures(blocks, temperature)
    figures.update({f"model_{name}": value for name, value in
                    errors.sigma_error_pct(offsets, betas, blocks.beta, blocks.vref).items()})
    figures.update(transient_agreement(figures, transient))
    loop_margins = model_margins(blocks)
    figures.update(phase_margin_agreement(loop_margins, margins))
    figures.update(gain_margin_agreement(loop_margins, margins))
    figures.update(psrr_agreement(figures, rejection))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise spice.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    except NoFigure as reason:
        print(f"model: no figure: {reason.args[0]}", file=sys.stderr)
        sys.exit(1)
