"""Records of the loop model at tt, drawn beside the transistors' own benches."""

import argparse
import contextlib
import io
import math
import os
import subprocess
import sys
import textwrap

import numpy as np
from PIL import Image

from model import bench, errors, loop, noise, psrr, spice, step
# bench/ is on the path through model.spice
from post import NoFigure, loop_gain, read_columns, read_complex, run as bench_figures
from post import interpolate_log, noise_figures, transient_figures

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/atarail.toml"
RECORDS = os.path.join("build", "records")
DOC = os.path.join(spice.ROOT, "doc")
CORNER = "tt"
VDD = 3.3
TEMP = 27.0

# model sweeps, each step from the transient bench's 0.5 mA base load
BASE_LOAD = 0.5e-3
STEPS = (0.5e-3, 1.5e-3, 4.5e-3, 9.5e-3)
GATE_SCALES = (0.5, 0.71, 1.0, 1.41, 2.0)
DRAWS = 1000
SEED = 1
PLOT_BAND = (10.0, 100e6)
NOISE_LOADS = (0.5e-3, 10e-3)

DPI = 100
LOAD_COLORS = {0.5e-3: "tab:blue", 2e-3: "tab:green", 10e-3: "tab:red"}
PATH_COLORS = {"drain": "tab:orange", "gate": "tab:purple", "bias": "tab:gray", "input": "tab:olive"}
STEP_WINDOW = (29.9e-6, 31.5e-6)
RELEASE_WINDOW = (39.9e-6, 41.5e-6)

TABLE_BEGIN = ".. records begin"
TABLE_END = ".. records end"


class RecordsError(Exception):
    """A run, a run folder or a file that the records need is missing."""


# Runs

def model_command(out):
    return ["signoff", "sim", CONFIG, "model", "--corner", CORNER, "--out", os.path.join(out, "model_tt")]


def transistor_command(out):
    return ["signoff", "sim", CONFIG, "loop", "psrr", "noise", "transient", "--corner", CORNER,
            "--at", f"vdd={VDD:g}", "--at", f"temp={TEMP:g}", "-j", "2",
            "--out", os.path.join(out, "transistors")]


def run_signoff(command):
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=spice.ROOT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise RecordsError(f"'{' '.join(command)}' exited with {result.returncode}")


def source_commit():
    """The commit the runs were made from, marked when files outside the records differ from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=spice.ROOT, capture_output=True, text=True).stdout

    commit = git("rev-parse", "--short", "HEAD").strip() or "an unknown commit"
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line[3:].startswith("doc/model")]
    return f"{commit} with local changes to {', '.join(changed)}" if changed else commit


# Reading the model bench's run

def header_temperature(path):
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".temp"):
                return float(line.split()[1])
    raise RecordsError(f"{path}: no .temp line")


def read_model_run(out):
    """Blocks, mismatch samples and temperature of the model bench's run."""
    folder = os.path.abspath(os.path.join(out, "model_tt", "spec", "model", CORNER))
    for name in ("header.spice", "cells.spice"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise RecordsError(f"{os.path.join(folder, name)}: missing, so there is no model run to read")
    try:
        blocks = bench.read_run(folder)
        offsets, betas = bench.read_mismatch(folder, bench.read_points(folder)["light"])
    except spice.MeasureError as error:
        raise RecordsError(f"model run: {error}") from None
    except NoFigure as reason:
        raise RecordsError(f"model run: {reason.args[0]}") from None
    return {"blocks": blocks, "offsets": offsets, "betas": betas,
            "temperature": header_temperature(os.path.join(folder, "header.spice"))}


# Reading the transistors' runs

def run_folder(out, bench_name, iload=None):
    """The run folder of one bench at tt, 3.3 V, 27 C and, where the row sets one, a load."""
    name = f"{CORNER}_temp_{TEMP:.1f}_vdd_{VDD:g}"
    if iload is not None:
        name = f"{CORNER}_iload_{iload:g}_temp_{TEMP:.1f}_vdd_{VDD:g}"
    folder = os.path.join(out, "transistors", "spec", bench_name, name)
    if not os.path.isdir(folder):
        raise RecordsError(f"{folder}: missing from the transistors' run")
    return folder


def figures_of(bench_name, folder):
    try:
        return dict(bench_figures(bench_name, folder))
    except NoFigure as reason:
        raise RecordsError(f"{folder}: no figure, {reason.args[0]}") from None


def transistor_loop(folder):
    voltage = read_complex(os.path.join(folder, "ac_voltage.txt"), ["fb_return", "fb_forward"])
    current = read_complex(os.path.join(folder, "ac_current.txt"), ["i_break"])
    gain = loop_gain((voltage["fb_return"], voltage["fb_forward"]), current["i_break"])
    return voltage["frequency"], gain


def transistor_psrr(folder):
    data = read_complex(os.path.join(folder, "ac.txt"), ["vout", "vdd"])
    return data["frequency"], -20 * np.log10(np.abs(data["vout"] / data["vdd"]))


def transistor_noise(folder):
    data = read_columns(os.path.join(folder, "noise.txt"), ["frequency", "onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"]


def transistor_transient(folder):
    data = read_columns(os.path.join(folder, "tran.txt"), ["time", "vout", "vref"])
    return data["time"], data["vout"], data["vref"]


def read_transistor_run(out):
    runs = {"loop": {}, "noise": {}}
    for load in bench.LOADS:
        folder = run_folder(out, "loop", load)
        runs["loop"][load] = (transistor_loop(folder), figures_of("loop", folder))
    for load in NOISE_LOADS:
        folder = run_folder(out, "noise", load)
        runs["noise"][load] = (transistor_noise(folder), figures_of("noise", folder))
    folder = run_folder(out, "psrr")
    runs["psrr"] = (transistor_psrr(folder), figures_of("psrr", folder))
    folder = run_folder(out, "transient")
    runs["transient"] = (transistor_transient(folder), figures_of("transient", folder))
    return runs


# Model sweeps

def droop_mv(blocks, scale=1.0, size=step.STEP):
    """Model droop of one load step from the settled base load."""
    time, pin = step.load_step(blocks, scale=scale, step=size)
    return transient_figures(time, pin, np.full_like(time, blocks.vref))["droop_mv"]


def error_draws(offset_sigma, ratio_sigma, beta, vref, count=DRAWS, seed=SEED):
    """Output errors in % of independent offset (V) and divider ratio (fraction) draws."""
    offsets, ratios = errors.draws(offset_sigma, ratio_sigma, count, seed)
    return np.array([errors.output_error_pct(beta, offset, beta * (1 + ratio), vref)
                     for offset, ratio in zip(offsets, ratios)])


def band(frequency, low=PLOT_BAND[0], high=PLOT_BAND[1]):
    return (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))


def model_records(model):
    blocks, temperature = model["blocks"], model["temperature"]
    figures = bench.model_figures(blocks, temperature)
    records = {"figures": figures, "margins": {}, "loop": {}, "noise": {}, "paths": {}}

    frequency = np.logspace(math.log10(PLOT_BAND[0]), math.log10(PLOT_BAND[1]), 561)
    for load in bench.LOADS:
        system = loop.loop_gain(blocks, load)
        records["margins"][load] = loop.margins(system)
        records["loop"][load] = (frequency, loop.response(system, frequency))

    block_frequency = blocks.full.frequency
    rejection = psrr.rejection_db(blocks, blocks.full.load, block_frequency)
    records["psrr"] = (block_frequency, rejection)
    records["psrr_10mhz_db"] = interpolate_log(block_frequency, rejection, 10e6)
    for path in psrr.PATHS:
        records["paths"][path] = psrr.rejection_db(blocks, blocks.full.load, block_frequency, (path,))
    for load in NOISE_LOADS:
        noise_frequency, density = noise.output_density(blocks, load, temperature)
        records["noise"][load] = ((noise_frequency, density),
                                  noise_figures(noise_frequency, density)["vn_uvrms"])

    records["step"] = step.load_step(blocks)
    records["step_droops"] = [droop_mv(blocks, size=size) for size in STEPS]
    records["gate_droops"] = [droop_mv(blocks, scale=scale) for scale in GATE_SCALES]

    sigmas = errors.sigma_error_pct(model["offsets"], model["betas"], blocks.beta, blocks.vref)
    records["sigmas"] = sigmas
    records["draws"] = error_draws(sigmas["offset_sigma_mv"] / 1000, sigmas["ratio_sigma_pct"] / 100,
                                   blocks.beta, blocks.vref)
    records["samples"] = [errors.output_error_pct(blocks.beta, offset, beta, blocks.vref)
                          for offset, beta in zip(model["offsets"], model["betas"])]
    return records


# Plots

def runs_note(out, commit):
    return (f"Model: {' '.join(model_command(out))} (block runs, core extracted, bias, divider and bleed "
            f"as schematics). Transistors: {' '.join(transistor_command(out))} (extracted core, other "
            f"blocks as schematics). Both from commit {commit}.")


def finish(figure, path, note):
    figure.text(0.01, 0.005, note, fontsize=6.5, wrap=True, va="bottom")
    # A 256-colour palette keeps a four-panel plot well under 150 kB, which its
    # antialiased curves in full colour are not.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > 150e3:
        raise RecordsError(f"{path} is {size / 1e3:.0f} kB, over the 150 kB a record may take")
    print(f"wrote {os.path.relpath(path, spice.ROOT)} ({size / 1e3:.0f} kB)")


def plot_small_signal(records, transistors, path, note):
    figure, axes = plt.subplots(2, 2, figsize=(10, 7.6))
    magnitude, phase, rejection, density = axes.flat

    for load in bench.LOADS:
        color = LOAD_COLORS[load]
        frequency, gain = records["loop"][load]
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color,
                           label=f"model {1e3 * load:g} mA")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=color)
        (frequency, gain), _ = transistors["loop"][load]
        inside = band(frequency)
        magnitude.semilogx(frequency[inside], 20 * np.log10(np.abs(gain[inside])), color=color,
                           linestyle="--", label=f"transistors {1e3 * load:g} mA")
        phase.semilogx(frequency[inside], np.degrees(np.unwrap(np.angle(gain)))[inside], color=color,
                       linestyle="--")
    magnitude.axhline(0, color="black", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Loop gain magnitude")
    magnitude.legend(fontsize=7, ncol=2)
    phase.axhline(-180, color="black", linewidth=0.6)
    phase.set_ylabel("loop gain phase (deg)")
    phase.set_title("Loop gain phase")

    frequency, total = records["psrr"]
    inside = band(frequency)
    rejection.semilogx(frequency[inside], total[inside], color="black", label="model, all paths")
    for name, values in records["paths"].items():
        rejection.semilogx(frequency[inside], values[inside], color=PATH_COLORS[name], linewidth=1,
                           label=f"model, {name} path")
    (frequency, values), _ = transistors["psrr"]
    rejection.semilogx(frequency, values, color="tab:red", linestyle="--", label="transistors")
    rejection.set_ylabel("supply rejection (dB)")
    rejection.set_title("Supply rejection at 10 mA")
    rejection.legend(fontsize=7)

    for load in NOISE_LOADS:
        color = LOAD_COLORS[load]
        (frequency, values), _ = records["noise"][load]
        inside = band(frequency)
        density.loglog(frequency[inside], 1e9 * values[inside], color=color,
                       label=f"model {1e3 * load:g} mA")
        ((frequency, values), _) = transistors["noise"][load]
        density.loglog(frequency, 1e9 * values, color=color, linestyle="--",
                       label=f"transistors {1e3 * load:g} mA")
    density.set_ylabel("output noise (nV/rtHz)")
    density.set_title("Output noise, reference excluded")
    density.legend(fontsize=7)

    for axis in axes.flat:
        axis.set_xlim(*PLOT_BAND)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    finish(figure, path, note)


def plot_load_step(records, transistors, blocks, path, note):
    figure, axes = plt.subplots(2, 2, figsize=(10, 7.6))
    time, pin = records["step"]
    (bench_time, vout, _), _ = transistors["transient"]
    for axis, (start, stop), title in ((axes[0, 0], STEP_WINDOW, "Load step, 0.5 to 10 mA"),
                                       (axes[0, 1], RELEASE_WINDOW, "Release, 10 to 0.5 mA")):
        inside = (time >= start) & (time <= stop)
        axis.plot(1e6 * time[inside], pin[inside], color="black", label="model")
        inside = (bench_time >= start) & (bench_time <= stop)
        axis.plot(1e6 * bench_time[inside], vout[inside], color="tab:red", linestyle="--",
                  label="transistors")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("vout (V)")
        axis.set_title(title)
        axis.legend(fontsize=7)

    sizes, scales = axes[1]
    sizes.plot([1e3 * (BASE_LOAD + size) for size in STEPS], records["step_droops"], "o-",
               color="black", label="model")
    sizes.plot([10], [transistors["transient"][1]["droop_mv"]], "s", color="tab:red",
               label="transistors")
    sizes.set_xlabel("load after the step (mA), from 0.5 mA in 10 ns")
    sizes.set_ylabel("droop (mV)")
    sizes.set_title("Droop against step size")
    sizes.legend(fontsize=7)

    capacitance = 1e12 * blocks.full.c_gate
    scales.plot([scale * capacitance for scale in GATE_SCALES], records["gate_droops"], "o-",
                color="black", label="model, 0.5 to 10 mA")
    scales.plot([capacitance], [transistors["transient"][1]["droop_mv"]], "s", color="tab:red",
                label="transistors, as drawn")
    scales.set_xlabel("gate capacitance at 10 mA (pF), 0.5x to 2x")
    scales.set_ylabel("droop (mV)")
    scales.set_title("Droop against gate capacitance")
    scales.legend(fontsize=7)

    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    finish(figure, path, note)


def plot_error(records, path, note):
    draws = records["draws"]
    sigma = float(np.std(draws, ddof=1))
    worst = float(draws[np.argmax(np.abs(draws))])
    figure, axis = plt.subplots(figsize=(7.5, 4.6))
    axis.hist(draws, bins=40, color="tab:blue", alpha=0.8, label=f"model, {len(draws)} draws")
    axis.plot(records["samples"], np.zeros(len(records["samples"])), "|", color="black", markersize=14,
              label=f"{len(records['samples'])} block mismatch samples")
    axis.axvline(-sigma, color="black", linestyle=":", linewidth=1, label="one sigma")
    axis.axvline(sigma, color="black", linestyle=":", linewidth=1)
    axis.axvline(worst, color="tab:red", linewidth=1, label="worst draw")
    axis.set_xlabel("output error from 1.5 vref (%)")
    axis.set_ylabel("draws")
    axis.set_title(f"Output error from offset and divider mismatch: sigma {sigma:.3f} %, "
                   f"worst {worst:+.3f} %", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    finish(figure, path, note)


# Table

def difference(model, transistors, unit):
    """Model against transistors: dB apart in dB, degrees and percent in degrees, else percent."""
    if unit == "dB":
        return f"{model - transistors:+.2f} dB"
    percent = f"{100 * (model - transistors) / transistors:+.1f} %"
    return f"{model - transistors:+.1f} deg ({percent})" if unit == "deg" else percent


def comparison_rows(records, transistors):
    figures = records["figures"]
    (_, bench_transient), (_, psrr_figures) = transistors["transient"], transistors["psrr"]
    rows = [
        ("Droop", "0.5 to 10 mA step", figures["model_droop_mv"], bench_transient["droop_mv"], "mV"),
        ("Release", "10 to 0.5 mA release", figures["model_release_mv"], bench_transient["release_mv"], "mV"),
        ("Peak", "highest vout", figures["model_peak_v"], bench_transient["peak_v"], "V"),
    ]
    for load in bench.LOADS:
        margins = records["margins"][load]
        _, measured = transistors["loop"][load]
        rows.append(("Phase margin", f"{1e3 * load:g} mA", margins["pm_deg"], measured["pm_deg"], "deg"))
        rows.append(("Unity-gain frequency", f"{1e3 * load:g} mA", margins["ugf_hz"] / 1e6,
                     measured["ugf_hz"] / 1e6, "MHz"))
    rows.append(("Supply rejection", "1 MHz, 10 mA", figures["model_psrr_1mhz_db"],
                 psrr_figures["psrr_1mhz_db"], "dB"))
    rows.append(("Supply rejection", "10 MHz, 10 mA", records["psrr_10mhz_db"],
                 psrr_figures["psrr_10mhz_db"], "dB"))
    for load in NOISE_LOADS:
        _, model_noise = records["noise"][load]
        _, measured = transistors["noise"][load]
        rows.append(("Output noise", f"10 Hz to 1 MHz, {1e3 * load:g} mA", model_noise,
                     measured["vn_uvrms"], "uV"))
    return rows


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *[line(row) for row in rows], rule])


def table_text(records, transistors, out, commit):
    rows = []
    for name, condition, model, measured, unit in comparison_rows(records, transistors):
        rows.append((name, condition, f"{model:.4g}", f"{measured:.4g}", unit,
                     difference(model, measured, unit)))
    sweeps = [("Step size", f"0.5 to {1e3 * (BASE_LOAD + size):g} mA", f"{droop:.4g}")
              for size, droop in zip(STEPS, records["step_droops"])]
    sweeps += [("Gate capacitance", f"{scale:g}x nominal, 0.5 to 10 mA", f"{droop:.4g}")
               for scale, droop in zip(GATE_SCALES, records["gate_droops"])]
    draws = records["draws"]
    sigma = float(np.std(draws, ddof=1))
    worst = float(np.max(np.abs(draws)))
    wrap = lambda text: textwrap.fill(text, width=96, break_long_words=False, break_on_hyphens=False)
    return "\n".join([
        TABLE_BEGIN,
        "",
        wrap(f"The model's figures come from ``{' '.join(model_command(out))}`` and the transistors' from "
        f"``{' '.join(transistor_command(out))}``, both from commit {commit}. The transistors' runs "
        "simulate the extracted core with the bias, divider and bleed as schematics. "
        "These tables are written by ``make records``."),
        "",
        rst_table(("Figure", "Condition", "Model", "Transistors", "Unit", "Model against transistors"),
                  rows),
        "",
        wrap("The model's droop against the step size and the gate capacitance, the latter scaled "
             "by the model alone, comes from the same run."),
        "",
        rst_table(("Sweep", "Setting", "Model droop (mV)"), sweeps),
        "",
        wrap(f"Over {len(draws)} model draws from the block sigmas (offset "
             f"{records['sigmas']['offset_sigma_mv']:.3f} mV, divider ratio "
             f"{records['sigmas']['ratio_sigma_pct']:.3f} %), the output error has a sigma of "
             f"{sigma:.3f} % and a worst draw of {worst:.3f} %."),
        "",
        TABLE_END,
    ])


def write_table(path, text):
    if not os.path.isfile(path):
        raise RecordsError(f"{path}: missing")
    with open(path) as handle:
        document = handle.read()
    start, end = document.find(TABLE_BEGIN), document.find(TABLE_END)
    if start < 0 or end < start:
        raise RecordsError(f"{path}: no '{TABLE_BEGIN}' and '{TABLE_END}' lines round the table")
    with open(path, "w") as handle:
        handle.write(document[:start] + text + document[end + len(TABLE_END):])
    print(f"wrote the table in {os.path.relpath(path, spice.ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=RECORDS, help="folder of the two runs, under the project's root")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    arguments = parser.parse_args(argv)
    out = arguments.out

    if not arguments.reuse:
        run_signoff(model_command(out))
        run_signoff(transistor_command(out))
    with contextlib.chdir(spice.ROOT):
        model = read_model_run(out)
        transistors = read_transistor_run(out)
    records = model_records(model)

    commit = source_commit()
    note = runs_note(out, commit)
    plot_small_signal(records, transistors, os.path.join(DOC, "model_small_signal.png"), note)
    plot_load_step(records, transistors, model["blocks"], os.path.join(DOC, "model_load_step.png"), note)
    plot_error(records, os.path.join(DOC, "model_error.png"),
               f"Model: {' '.join(model_command(out))}, the bench's mismatch samples of the amplifier "
               f"and divider (core extracted), commit {commit}.")
    write_table(os.path.join(DOC, "model.rst"), table_text(records, transistors, out, commit))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordsError, spice.MeasureError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
