#!/usr/bin/env python3
"""Figures and electrical characteristics of the Atarail datasheet, from a signoff run.

Usage: datasheet.py RUN_FOLDER [--out DIR] [--config FILE] [--commit HASH]
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import post  # noqa: E402

sys.path.insert(0, ROOT)
from model import bench as model_bench, loop as model_loop  # noqa: E402
from model import noise as model_noise, psrr as model_psrr, step as model_step  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
DPI = 100
MEASURED_COLORS = ("tab:blue", "tab:red", "tab:green")
MODEL_COLOR = "black"

# transient deck timing, zoomed round each load edge
STEP_WINDOW = (29.8e-6, 31.5e-6)
RELEASE_WINDOW = (39.8e-6, 41.5e-6)
CP_STEP_WINDOW = (4.8e-6, 7.0e-6)
CP_RELEASE_WINDOW = (11.8e-6, 14.0e-6)

# Benches that sweep iload on vout load vcp with 0.5 mA plus 1.5/9.5 of vout's
# load above 0.5 mA, so vcp spans 0.5 to 2 mA while vout spans 0.5 to 10 mA.
PAIRED_LOAD_BENCHES = ("loop", "noise", "startup", "wake", "rewake")
# benches whose iload is vcp's, with vout's fixed load
CP_LOAD_BENCHES = {"cp_loop": 10e-3}

# quiescent deck's load on each output
LOAD_RESISTANCE = 3.6e3
BUDGET_TOLERANCE_UA = 0.1
LOAD_TOLERANCE_UA = 0.01

CP_CORE = "atarail_core_cp"
OUTPUTS = ("vout", "vcp", "both")

# datasheet wording of each row: the output it is about, its parameter and the
# conditions that its bench fixes
PARAMETERS = {
    "accuracy": ("vout", "Output error from 1.5 vref", "0.5 to 10 mA, untrimmed"),
    "droop": ("vout", "Load-step droop", "0.5 to 10 mA step in 10 ns"),
    "phase_margin": ("vout", "Loop phase margin", ""),
    "psrr": ("vout", "Supply rejection", "1 MHz, 10 mA"),
    "psrr_10mhz": ("vout", "Supply rejection", "10 MHz, 10 mA"),
    "quiescent": ("both", "Quiescent current", "both outputs at 0.5 mA, bias, bleeds and dividers included"),
    "startup_time": ("vout", "Start-up time", "10 us supply ramp, to within 2%"),
    "startup_overshoot": ("vout", "Start-up overshoot", "10 us supply ramp"),
    "noise": ("vout", "Output noise, rms", "10 Hz to 1 MHz, reference excluded"),
    "function_typical": ("vout", "Settled output error", "start-up and both load steps"),
    "function": ("vout", "Settled output error", "start-up and both load steps"),
    "headroom": ("vout", "Output headroom", "10 mA, target raised until the output is 0.5% short"),
    "bias_startup": ("both", "Bias start-up delay", "after the supply ramp ends"),
    "model_droop": ("vout", "Model droop error", "loop model against the transient bench, each corner at its "
                    "own supply and temperature"),
    "model_phase_margin": ("vout", "Model phase margin error", "loop model against the loop bench, largest "
                           "over 0.5, 2 and 10 mA, each corner at its own supply and temperature"),
    "model_gain_margin": ("vout", "Model gain margin error", "loop model against the loop bench at 10 mA, "
                          "each corner at its own supply and temperature"),
    "model_psrr": ("vout", "Model supply rejection error", "loop model against the psrr bench, 1 MHz, 10 mA, "
                   "each corner at its own supply and temperature"),
    "model_recovery": ("vout", "Model recovery error", "loop model against the transient bench, until vout "
                       "stays within 10 mV after the 0.5 to 10 mA step, each corner at its own supply and "
                       "temperature"),
    "release": ("vout", "Release overshoot", "10 to 0.5 mA release in 10 ns"),
    "peak": ("vout", "Peak output", "over start-up, step and release"),
    "startup_windup": ("vout", "Start-up overshoot", "10 us supply ramp, where vcasc lags furthest"),
    "wake_time": ("vout", "Wake-up time", "en's rise with the rail up, to within 2%"),
    "wake_overshoot": ("vout", "Wake-up overshoot", "en's rise with the rail up"),
    "wake_vds": ("both", "Native VDS on a wake-up", "largest of cascode, follower and catch-up of either output"),
    "rewake": ("vout", "Wake-up time after a 1 us off pulse", "from en's last rise, to within 2%"),
    "rewake_vds": ("both", "Native VDS on a wake-up with a 1 us off pulse",
                   "largest of cascode, follower and catch-up of either output"),
    "off_current": ("both", "Off current", "30 us after en falls, vdd, dvdd and en together, "
                    "100 kohm on each output"),
    "off_current_hot": ("both", "Off current", "30 us after en falls, vdd, dvdd and en together, "
                        "100 kohm on each output"),
    "off_output": ("vout", "Output while off", "en low through a 10 us supply ramp, 100 kohm load"),
    "off_dvdd_loss": ("vout", "Output after dvdd is lost", "30 us after dvdd falls with en high, 100 kohm load"),
    "quiescent_corners": ("both", "Quiescent current", "both outputs at 0.5 mA, bias, bleeds and dividers "
                          "included"),
    "quiescent_nominal": ("both", "Quiescent current", "both outputs at 0.5 mA, against the plan's budget"),
    "crosstalk": ("vcp", "Crosstalk from vout's load step", "largest move at 2 mA while vout steps from "
                  "0.5 to 10 mA and back in 10 ns"),
    "cp_accuracy": ("vcp", "Output error from 1.5 vref", "0.5 to 2 mA, untrimmed"),
    "cp_droop": ("vcp", "Load-step droop", "0.5 to 2 mA step in 10 ns, vout at 0.5 mA"),
    "cp_phase_margin": ("vcp", "Loop phase margin", ""),
    "cp_psrr": ("vcp", "Supply rejection", "1 MHz, 2 mA, vout at 10 mA"),
    "cp_noise": ("vcp", "Output noise, rms", "10 Hz to 1 MHz, reference excluded"),
    "cp_startup_time": ("vcp", "Start-up time", "10 us supply ramp, to within 2%"),
    "cp_startup_overshoot": ("vcp", "Start-up overshoot", "10 us supply ramp"),
    "cp_wake_time": ("vcp", "Wake-up time", "en's rise with the rail up, to within 2%"),
    "cp_wake_overshoot": ("vcp", "Wake-up overshoot", "en's rise with the rail up"),
    "cp_rewake": ("vcp", "Wake-up time after a 1 us off pulse", "from en's last rise, to within 2%"),
    "cp_off_output": ("vcp", "Output while off", "en low through a 10 us supply ramp, 100 kohm load"),
    "cp_off_dvdd_loss": ("vcp", "Output after dvdd is lost", "30 us after dvdd falls with en high, "
                         "100 kohm load"),
}

# parts of the quiescent current: name and its current from the quiescent
# bench's columns, in A
BUDGET_PARTS = (
    ("Bias cell and enable", lambda data: data["i_bias"] + data["i_logic"]),
    ("Main amplifier and vcasc filter", lambda data: data["i_core"] - data["i_pin"]),
    ("Main divider", lambda data: data["i_pin"] - data["vout"] / LOAD_RESISTANCE - data["i_bleed"]),
    ("Main bleed", lambda data: data["i_bleed"]),
    ("Charge-pump amplifier and vcasc filter", lambda data: data["i_core_cp"] - data["i_pin_cp"]),
    ("Charge-pump divider", lambda data: data["i_pin_cp"] - data["vcp"] / LOAD_RESISTANCE - data["i_bleed_cp"]),
    ("Charge-pump bleed", lambda data: data["i_bleed_cp"]),
)
BUDGET_COLUMNS = ["time", "i_rail", "i_load", "vout", "vref", "vcp", "i_logic", "i_bias", "i_core", "i_core_cp",
                  "i_pin", "i_pin_cp", "i_bleed", "i_bleed_cp"]

NOTES = {
    "shared": "Taken by bench/post.py from the run at tt, {vdd} V and {temp} C that "
              "another row on the same bench made.",
    "tt-mean": "Mean of the row's tt runs, because it has no run at tt, {vdd} V and {temp} C.",
    "no-tt": "The row has no tt run.",
}


class DatasheetError(Exception):
    """The run folder can't give the datasheet: a missing or garbled file, row or column."""


# Configuration

def read_config(path):
    """Rows and corners of a signoff configuration, with the files it includes."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows, corners, cells = [], [], list(config.get("cell", []))
    for include in includes:
        included = read_config(os.path.join(ROOT, include))
        rows += included["rows"]
        corners += included["corners"]
        cells += included["cells"]
    rows += config.get("spec", [])
    corners += config.get("corner", [])
    for row in config.get("spec", []):
        if not {"name", "figure"} <= set(row):
            raise DatasheetError(f"{path}: a [[spec]] row has no name or figure")
    for corner in config.get("corner", []):
        if not {"name", "vdd", "temp"} <= set(corner):
            raise DatasheetError(f"{path}: a [[corner]] has no name, vdd or temp")
    if not rows or "tt" not in {corner["name"] for corner in corners}:
        raise DatasheetError(f"{path}: no [[spec]] rows or no tt corner")
    return {"rows": rows, "corners": corners, "cells": cells}


def drawn_cells(config):
    return [cell["name"] for cell in config["cells"] if "layout" in cell]


def simulated_cells(folder):
    """Subcircuits that signoff supplied to one bench run."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path) as handle:
        return {line.split()[1] for line in handle
                if line.lower().startswith(".subckt ") and len(line.split()) > 1}


# Run figures

def parse_where(where, corners):
    """Corner, supply, temperature and other parameters of a place in values.csv."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"values.csv: place {where!r} names no corner of the configuration")
    corner = corners[words[0]]
    place = {"corner": words[0], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
             "sample": None, "params": {}}
    rest = words[1:]
    if len(rest) >= 2 and rest[-2] == "sample":
        place["sample"] = rest[-1]
        rest = rest[:-2]
    for word in rest:
        key, equals, text = word.partition("=")
        try:
            number = float(text)
        except ValueError:
            number = None
        if not equals or number is None:
            raise DatasheetError(f"values.csv: unparsed condition {word!r} in {where!r}")
        if key in ("vdd", "temp"):
            place[key] = number
        else:
            place["params"][key] = number
    return place


def read_run_values(run, config):
    """Figures of spec/values.csv, each with its parsed place."""
    if not os.path.isdir(run):
        raise DatasheetError(f"{run}: no such run folder")
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    corners = {corner["name"]: corner for corner in config["corners"]}
    units = {row["name"]: row.get("unit", "") for row in config["rows"]}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is {lines[0] if lines else 'empty'}, not {VALUES_HEADER}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} columns, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = line
        if row not in units:
            raise DatasheetError(f"{path}:{number}: row {row!r} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if unit != units[row]:
            raise DatasheetError(f"{path}:{number}: unit {unit!r} of {row}, not {units[row]!r}")
        if not netlist:
            raise DatasheetError(f"{path}:{number}: no netlist named")
        values.append({"row": row, "where": where, "value": value, "netlist": netlist,
                       "place": parse_where(where, corners)})
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def is_nominal(place, corners):
    corner = corners["tt"]
    return (place["corner"] == "tt" and place["sample"] is None and not place["params"]
            and place["vdd"] == float(corner["vdd"]) and place["temp"] == float(corner["temp"]))


def run_folder(run, bench, where):
    folder = os.path.join(run, "spec", bench, where.replace(" ", "_").replace("=", "_"))
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such bench run")
    return folder


def bench_of(row):
    return row["figure"].partition(".")[0]


def shared_nominal(row, rows, values, corners, run):
    """This row's figure at tt nominal, from a nominal run that another row on its bench made."""
    bench, _, figure = row["figure"].partition(".")
    for other in rows:
        if other is row or bench_of(other) != bench:
            continue
        for entry in values:
            if entry["row"] != other["name"] or not is_nominal(entry["place"], corners):
                continue
            folder = run_folder(run, bench, entry["where"])
            try:
                figures = post.run(bench, folder)
            except post.NoFigure:
                return None
            found = dict(figures)
            recorded = found.get(other["figure"].partition(".")[2])
            if recorded is None or not math.isclose(recorded, entry["value"], rel_tol=1e-4, abs_tol=1e-9):
                raise DatasheetError(f"{folder}: bench/post.py gives {other['name']} = {recorded}, "
                                     f"the run recorded {entry['value']:g}, so post.py changed since the run")
            return found.get(figure)
    return None


# Characteristics

def format_number(value):
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def format_list(words, unit=""):
    words = list(words)
    text = words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
    return text + unit


def format_volts(values):
    return format_list([f"{value:.1f}" for value in sorted(values)], " V")


def format_degrees(values):
    return format_list([f"{value:g}" for value in sorted(values)], " C")


def cp_load(iload):
    """vcp's load on a paired bench, beside vout's iload."""
    return 0.5e-3 + (iload - 0.5e-3) * 1.5 / 9.5


def format_loads(values):
    return format_list([f"{1000 * value:g}" for value in sorted(values)], " mA")


def format_param(key, values, bench="", output="vout"):
    values = sorted(values)
    if key == "iload":
        if bench in PAIRED_LOAD_BENCHES and output == "vcp":
            return f"{format_loads(cp_load(value) for value in values)} with vout at {format_loads(values)}"
        if bench in PAIRED_LOAD_BENCHES and output == "both":
            return f"vout at {format_loads(values)}, vcp at {format_loads(cp_load(value) for value in values)}"
        if bench in CP_LOAD_BENCHES and output == "vcp":
            return f"{format_loads(values)} with vout at {format_loads([CP_LOAD_BENCHES[bench]])}"
        if bench in CP_LOAD_BENCHES:
            return f"vcp at {format_loads(values)}"
        return format_loads(values)
    if key == "ramp":
        return format_list([f"{1e6 * value:g} us" if value < 1e-4 else f"{1000 * value:g} ms"
                            for value in values]) + " ramps"
    return f"{key} " + format_list([f"{value:g}" for value in values])


def operating_range(config):
    vdds = [float(corner["vdd"]) for corner in config["corners"]]
    temps = [float(corner["temp"]) for corner in config["corners"]]
    return {"corners": [corner["name"] for corner in config["corners"]],
            "vdd": {min(vdds), max(vdds)}, "temp": {min(temps), max(temps)}}


def sweep_text(entries, span, bench="", output="vout"):
    """What a row was run over, where that differs from the full operating range."""
    places = [entry["place"] for entry in entries]
    corners = [name for name in span["corners"] if any(place["corner"] == name for place in places)]
    words = []
    if corners != span["corners"]:
        words.append(format_list(corners) + " only")
    vdds = {place["vdd"] for place in places}
    if vdds != span["vdd"]:
        words.append(format_volts(vdds))
    temps = {place["temp"] for place in places}
    if temps != span["temp"]:
        words.append(format_degrees(temps))
    keys = sorted({key for place in places for key in place["params"]})
    for key in keys:
        words.append(format_param(key, {place["params"][key] for place in places if key in place["params"]},
                                  bench, output))
    samples = {place["sample"] for place in places if place["sample"] is not None}
    if samples:
        words.append(f"{len(samples)} mismatch samples")
    return ", ".join(words)


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = ""
    return text + " (stretch)" if row.get("stretch") else text


def source_text(row, output, entries, drawn, run):
    """Where a row's figures come from.

    signoff's netlist column says "schematic" while any cell of a run has no
    layout, even where a drawn cell in the same run was extracted. So a drawn
    cell that the row's own runs simulated is named as well, and a row about
    vcp says when the charge pump's own core was a schematic beside it.
    """
    netlists = sorted({entry["netlist"] for entry in entries})
    if bench_of(row) == "model":
        return "model against the extracted core"
    if netlists != ["schematic"] or not drawn:
        return format_list(netlists)
    simulated = simulated_cells(run_folder(run, bench_of(row), entries[0]["where"]))
    extracted = [cell for cell in drawn if cell in simulated]
    if not extracted:
        return "schematic"
    text = "extracted core" if extracted == ["atarail_core"] else "extracted " + format_list(extracted)
    if output in ("vcp", "both") and CP_CORE not in extracted:
        text += ", schematic charge pump"
    return text


def wording(row):
    if row["name"] not in PARAMETERS:
        raise DatasheetError(f"row {row['name']} has no datasheet wording in doc/datasheet.py")
    output, parameter, fixed = PARAMETERS[row["name"]]
    if output not in OUTPUTS:
        raise DatasheetError(f"row {row['name']}: output {output!r} is not one of {', '.join(OUTPUTS)}")
    return output, parameter, fixed


def characteristics(config, values, run):
    """One line of the table for each row of the configuration, in its order."""
    corners = {corner["name"]: corner for corner in config["corners"]}
    span = operating_range(config)
    drawn = drawn_cells(config)
    lines = []
    for row in config["rows"]:
        output, parameter, fixed = wording(row)
        entries = [entry for entry in values if entry["row"] == row["name"]]
        line = {"name": row["name"], "output": output, "parameter": parameter, "unit": row.get("unit", ""),
                "limit": limit_text(row), "min": "", "typical": "", "max": "", "note": None}
        if not entries:
            line.update(conditions=fixed, source="not measured")
            lines.append(line)
            continue
        # the model compares at the corners themselves, so its sweep says nothing more
        sweep = "" if bench_of(row) == "model" else sweep_text(entries, span, bench_of(row), output)
        line["conditions"] = ", ".join(text for text in (fixed, sweep) if text)
        numbers = [entry["value"] for entry in entries]
        line["min"] = format_number(min(numbers))
        line["max"] = format_number(max(numbers))
        nominal = [entry["value"] for entry in entries if is_nominal(entry["place"], corners)]
        typical_tt = [entry["value"] for entry in entries if entry["place"]["corner"] == "tt"]
        shared = None if nominal else shared_nominal(row, config["rows"], values, corners, run)
        if nominal:
            line["typical"] = format_number(float(np.mean(nominal)))
        elif shared is not None:
            line["typical"], line["note"] = format_number(shared), "shared"
        elif typical_tt:
            line["typical"], line["note"] = format_number(float(np.mean(typical_tt))), "tt-mean"
        else:
            line["typical"], line["note"] = "none", "no-tt"
        line["source"] = source_text(row, output, entries, drawn, run)
        lines.append(line)
    return lines


def characteristics_rst(lines, config, run_name):
    span = operating_range(config)
    tt = next(corner for corner in config["corners"] if corner["name"] == "tt")
    text = [
        f".. Generated by doc/datasheet.py from {run_name}. Do not edit.",
        "",
        f"Min and max are over {format_list(span['corners'])} at {format_volts(span['vdd'])} and "
        f"{format_degrees(span['temp'])}, unless the conditions say otherwise. Typical is tt at "
        f"{float(tt['vdd']):.1f} V and {float(tt['temp']):g} C where that run exists, and a note "
        "says what it is elsewhere. The Output column names the output that a row is about, vout (the main "
        "output) or vcp (the charge-pump output), and says both where the figure takes in the two together. "
        "A load in the conditions is the row's own output's unless an output is named with it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 18 7 27 7 8 7 5 11 10",
        "",
    ]
    header = ["Parameter", "Output", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"]
    text.append(f"   * - {header[0]}")
    text += [f"     - {word}" for word in header[1:]]
    used = []
    for line in lines:
        typical = line["typical"]
        if line["note"]:
            typical += f" [#{line['note']}]_"
            if line["note"] not in used:
                used.append(line["note"])
        cells = [line["parameter"], line["output"], line["conditions"], line["min"], typical, line["max"],
                 line["unit"], line["limit"], line["source"]]
        # a cell of punctuation alone, such as %, would read as a section underline
        cells = ["\\" + cell if cell and not any(char.isalnum() for char in cell) else cell for cell in cells]
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    text.append("")
    for note in used:
        text += [f".. [#{note}] " + NOTES[note].format(vdd=f"{float(tt['vdd']):.1f}", temp=f"{float(tt['temp']):g}"), ""]
    return "\n".join(text)


# Waveforms

def place_label(entry):
    place = entry["place"]
    words = [place["corner"], f"{place['vdd']:.1f} V", f"{place['temp']:g} C"]
    if "iload" in place["params"]:
        words.append(f"{1000 * place['params']['iload']:g} mA")
    return ", ".join(words)


def worst(values, row, direction, corner=None):
    """The entry of a row with the least (direction -1) or greatest (+1) value."""
    entries = [entry for entry in values if entry["row"] == row
               and (corner is None or entry["place"]["corner"] == corner)]
    if not entries:
        raise DatasheetError(f"values.csv: no figure of {row}" + (f" at {corner}" if corner else ""))
    return max(entries, key=lambda entry: direction * entry["value"])


def nominal_entry(values, rows, bench, corners):
    names = {row["name"] for row in rows if bench_of(row) == bench}
    for entry in values:
        if entry["row"] in names and is_nominal(entry["place"], corners):
            return entry
    return None


def transient_wave(run, entry):
    data = post.read_columns(os.path.join(run_folder(run, "transient", entry["where"]), "tran.txt"),
                             ["time", "vout", "vref"])
    return data["time"], data["vout"]


def check_recorded(folder, entry, row, figure):
    """Refuse a run whose figure of row bench/post.py no longer gives, where the entry is that row's."""
    if entry["row"] == row and not math.isclose(figure, entry["value"], rel_tol=1e-4, abs_tol=1e-9):
        raise DatasheetError(f"{folder}: bench/post.py gives {row} = {figure:g}, the run recorded "
                             f"{entry['value']:g}, so post.py changed since the run")


def crosstalk_wave(run, entry):
    """vout, vcp's move in mV from its level before vout's step, and the crosstalk figure."""
    folder = run_folder(run, "transient", entry["where"])
    data = post.read_columns(os.path.join(folder, "tran.txt"), ["time", "vout", "vref", "vcp"])
    time, vcp = data["time"], data["vcp"]
    figure = post.crosstalk(time, vcp, data["vref"], post.STEP_ON, post.RUN_END)
    check_recorded(folder, entry, "crosstalk", figure)
    level = post.window_mean(time, vcp, post.STEP_ON - post.LEVEL_WINDOW, post.STEP_ON)
    return time, data["vout"], 1000 * (vcp - level), figure


def cp_step_wave(run, entry):
    """vcp through its own load step and release, and its droop."""
    folder = run_folder(run, "cp_step", entry["where"])
    data = post.read_columns(os.path.join(folder, "tran.txt"), ["time", "vcp", "vref", "vout"])
    figures = post.step_figures(data["time"], data["vcp"], data["vref"], post.CP_STEP_ON, post.CP_STEP_OFF,
                                post.CP_RUN_END, post.CP_SETTLED_WINDOWS, "vcp")
    check_recorded(folder, entry, "cp_droop", figures["droop_mv"])
    return data["time"], data["vcp"], figures["droop_mv"]


def startup_wave(run, entry):
    folder = run_folder(run, "startup", entry["where"])
    data = post.read_columns(os.path.join(folder, "tran.txt"),
                             ["time", "vout", "vref", "vcp"] + [f"vds_{device}" for device in post.NATIVES])
    vds = tuple(data[f"vds_{device}"] for device in post.NATIVES)
    figures = post.startup_figures(data["time"], data["vout"], data["vref"], vds, data["vcp"])
    return data["time"], data["vout"], figures["settle_us"]


def wake_wave(run, entry):
    """vout and en against the time from en's rise through dvdd/2, and the wake time."""
    folder = run_folder(run, "wake", entry["where"])
    data, vds, vgd = post.read_wake(os.path.join(folder, "tran.txt"))
    figures = post.wake_figures(data["time"], data["vout"], data["vref"], data["en"], data["dvdd"], vds, vgd,
                                vcp=data["vcp"])
    rise = float(post.rising_crossings(data["time"], data["en"] - data["dvdd"] / 2)[-1])
    return data["time"] - rise, data["vout"], data["en"], figures["wake_us"]


def current_budget(path):
    """Mean current of each part over the quiescent bench's idle window in uA, the total last.

    The load is taken out as the deck computes it, and every part must draw
    current, since a swapped or reversed strap current cancels in the sum.
    """
    data = post.read_columns(path, BUDGET_COLUMNS)
    time = data["time"]

    def mean(wave):
        return 1e6 * post.window_mean(time, wave, *post.IDLE_WINDOW)

    total = post.quiescent_figures(time, data["i_rail"], data["i_load"], data["vout"], data["vref"],
                                   data["vcp"])["iq_ua"]
    load_error = mean(data["i_load"] - (data["vout"] + data["vcp"]) / LOAD_RESISTANCE)
    if abs(load_error) > LOAD_TOLERANCE_UA:
        raise DatasheetError(f"{path}: i_load is {load_error:+.3f} uA from vout and vcp over "
                             f"{LOAD_RESISTANCE / 1e3:g} kohm each, so it is not the deck's load")

    parts = [(name, mean(part(data))) for name, part in BUDGET_PARTS]
    for name, value in parts:
        if value <= 0:
            raise DatasheetError(f"{path}: {name.lower()} comes to {value:.2f} uA, "
                                 "so a current column is swapped or of the wrong sign")
    summed = sum(value for _, value in parts)
    if abs(summed - total) > BUDGET_TOLERANCE_UA:
        raise DatasheetError(f"{path}: the parts sum to {summed:.2f} uA, but i_rail - i_load is {total:.2f} uA")
    return parts + [("Total", total)]


def loop_curve(run, entry):
    folder = run_folder(run, "loop", entry["where"])
    voltage = post.read_complex(os.path.join(folder, "ac_voltage.txt"), ["fb_return", "fb_forward"])
    current = post.read_complex(os.path.join(folder, "ac_current.txt"), ["i_break"])
    if not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
        raise DatasheetError(f"{folder}: the two injection runs have different frequencies")
    gain = post.loop_gain((voltage["fb_return"], voltage["fb_forward"]), current["i_break"])
    return voltage["frequency"], gain


def supply_curve(run, entry):
    data = post.read_complex(os.path.join(run_folder(run, "psrr", entry["where"]), "ac.txt"), ["vout", "vdd"])
    return data["frequency"], -20 * np.log10(np.abs(data["vout"] / data["vdd"]))


def noise_curve(run, entry):
    data = post.read_columns(os.path.join(run_folder(run, "noise", entry["where"]), "noise.txt"),
                             ["frequency", "onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"]


# Plots
#
# Each takes the measured curves and, drawn dashed over them, any curves of the
# loop model as (label, x, y) with the same units.

def new_figure(rows=1, columns=1, height=3.0, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(6.4, height), dpi=DPI, **options)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def plot_step(path, measured, windows, titles, ylabel, model=(), peak_limit=None, legend="upper right"):
    """An output zoomed round a load step and its release, one panel each."""
    figure, axes = new_figure(1, 2, height=3.0, sharey=True)
    for axis, (start, stop), title in zip(axes, windows, titles):
        for color, (label, time, wave) in zip(MEASURED_COLORS, measured):
            mask = (time >= start) & (time <= stop)
            axis.plot(1e6 * time[mask], wave[mask], color=color, linewidth=1.2, label=label)
        for label, time, wave in model:
            mask = (time >= start) & (time <= stop)
            axis.plot(1e6 * time[mask], wave[mask], "--", color=MODEL_COLOR, linewidth=1.0, label=label)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (us)")
        axis.set_xlim(1e6 * start, 1e6 * stop)
        axis.grid(alpha=0.3)
    if peak_limit is not None:
        axes[1].axhline(peak_limit, color="gray", linestyle=":", linewidth=1.0, label=f"peak row, {peak_limit:g} V")
    axes[0].set_ylabel(ylabel)
    axes[1].legend(fontsize=7, loc=legend)
    save(figure, path)


def plot_load_step(path, measured, model=(), peak_limit=None):
    plot_step(path, measured, (STEP_WINDOW, RELEASE_WINDOW), ("0.5 to 10 mA", "10 to 0.5 mA"), "vout (V)",
              model, peak_limit)


def plot_cp_step(path, measured):
    plot_step(path, measured, (CP_STEP_WINDOW, CP_RELEASE_WINDOW), ("vcp 0.5 to 2 mA", "vcp 2 to 0.5 mA"),
              "vcp (V)", legend="lower right")


def plot_crosstalk(path, measured, limit_mv=None):
    """measured: (label, time, vout, vcp's move in mV) for each run."""
    figure, axes = new_figure(2, 2, height=4.4, sharex="col", sharey="row",
                              gridspec_kw={"height_ratios": [2, 3]})
    for column, ((start, stop), title) in enumerate(zip((STEP_WINDOW, RELEASE_WINDOW),
                                                       ("vout 0.5 to 10 mA", "vout 10 to 0.5 mA"))):
        main, quiet = axes[0][column], axes[1][column]
        for color, (label, time, vout, move) in zip(MEASURED_COLORS, measured):
            mask = (time >= start) & (time <= stop)
            main.plot(1e6 * time[mask], vout[mask], color=color, linewidth=1.2)
            quiet.plot(1e6 * time[mask], move[mask], color=color, linewidth=1.2, label=label)
        if limit_mv is not None:
            for sign in (1, -1):
                quiet.axhline(sign * limit_mv, color="gray", linestyle=":", linewidth=1.0,
                              label=f"crosstalk row, {limit_mv:g} mV" if sign > 0 else None)
        main.set_title(title, fontsize=9)
        quiet.set_xlabel("time (us)")
        quiet.set_xlim(1e6 * start, 1e6 * stop)
        for axis in (main, quiet):
            axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("vout (V)")
    axes[1][0].set_ylabel("vcp move (mV)")
    axes[1][1].legend(fontsize=7, loc="lower right")
    save(figure, path)


def plot_loop_gain(path, measured, model=()):
    figure, (magnitude, phase) = new_figure(2, 1, height=4.4, sharex=True)
    curves = [(label, frequency, gain, "-", color) for color, (label, frequency, gain) in zip(MEASURED_COLORS, measured)]
    curves += [(label, frequency, gain, "--", MODEL_COLOR) for label, frequency, gain in model]
    for label, frequency, gain, style, color in curves:
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=color, linewidth=1.2, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=color, linewidth=1.2)
    magnitude.axhline(0, color="gray", linewidth=0.8)
    phase.axhline(-180, color="gray", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=7, loc="lower left")
    save(figure, path)


def draw_curves(line, measured, model, x_scale=1.0, y_scale=1.0):
    """Measured curves solid in their colours, the model's dashed in black."""
    for color, (label, x, y) in zip(MEASURED_COLORS, measured):
        line(x_scale * x, y_scale * y, linestyle="-", color=color, linewidth=1.2, label=label)
    for label, x, y in model:
        line(x_scale * x, y_scale * y, linestyle="--", color=MODEL_COLOR, linewidth=1.0, label=label)


def plot_supply_rejection(path, measured, model=(), limit=None):
    figure, axis = new_figure(height=3.2)
    draw_curves(axis.semilogx, measured, model)
    if limit is not None:
        axis.axhline(limit, color="gray", linestyle=":", linewidth=1.0, label=f"psrr rows, {limit:g} dB")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    save(figure, path)


def plot_noise(path, measured, model=()):
    figure, axis = new_figure(height=3.2)
    draw_curves(axis.loglog, measured, model, y_scale=1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper right")
    save(figure, path)


def plot_startup(path, measured, model=(), limit_us=None):
    figure, axis = new_figure(height=3.2)
    draw_curves(axis.plot, measured, model, x_scale=1e6)
    if limit_us is not None:
        axis.axvline(limit_us, color="gray", linestyle=":", linewidth=1.0, label=f"startup_time row, {limit_us:g} us")
    axis.set_xlabel("time from the start of the supply ramp (us)")
    axis.set_ylabel("vout (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, path)


def plot_wake(path, measured, limit_us=None):
    """measured: (label, time from en's rise, vout, en) for each run."""
    figure, (enable, output) = new_figure(2, 1, height=4.0, sharex=True, gridspec_kw={"height_ratios": [1, 3]})
    for color, (label, time, vout, en) in zip(MEASURED_COLORS, measured):
        enable.plot(1e6 * time, en, color=color, linewidth=1.2)
        output.plot(1e6 * time, vout, color=color, linewidth=1.2, label=label)
    if limit_us is not None:
        output.axvline(limit_us, color="gray", linestyle=":", linewidth=1.0, label=f"wake_time row, {limit_us:g} us")
    enable.set_ylabel("en (V)")
    output.set_ylabel("vout (V)")
    output.set_xlabel("time from en's rise through dvdd/2 (us)")
    output.set_xlim(-1, 1.5 * limit_us if limit_us else None)
    for axis in (enable, output):
        axis.grid(alpha=0.3)
    output.legend(fontsize=7, loc="lower right")
    save(figure, path)


# Datasheet

def row_by_name(config, name):
    for row in config["rows"]:
        if row["name"] == name:
            return row
    raise DatasheetError(f"the configuration has no row {name}")


def plot_data(config, values, run):
    """The curves of every plot, read before anything is written."""
    corners = {corner["name"]: corner for corner in config["corners"]}
    plots = {}

    typical = nominal_entry(values, config["rows"], "transient", corners) or worst(values, "droop", +1, "tt")
    deepest = worst(values, "droop", +1)
    plots["load_step"] = [(place_label(entry) + suffix, *transient_wave(run, entry))
                          for entry, suffix in ((typical, ""), (deepest, ", largest droop"))]

    hardest = worst(values, "phase_margin", -1, "tt")
    same_place = [entry for entry in values if entry["row"] == "phase_margin"
                  and entry["place"]["corner"] == "tt" and "iload" in entry["place"]["params"]
                  and (entry["place"]["vdd"], entry["place"]["temp"])
                  == (hardest["place"]["vdd"], hardest["place"]["temp"])]
    same_place.sort(key=lambda entry: entry["place"]["params"]["iload"])
    loop = []
    for entry in (same_place[0], same_place[-1]) if same_place else (hardest,):
        frequency, gain = loop_curve(run, entry)
        figures = post.stability_figures(frequency, gain)
        loop.append((f"{place_label(entry)}, PM {figures['pm_deg']:.1f} deg at "
                     f"{figures['ugf_hz'] / 1e6:.2f} MHz", frequency, gain))
    plots["loop_gain"] = loop

    tt_rejection = worst(values, "psrr", -1, "tt")
    worst_rejection = worst(values, "psrr_10mhz", -1)
    supply = [(place_label(tt_rejection), *supply_curve(run, tt_rejection))]
    if worst_rejection["where"] != tt_rejection["where"]:
        supply.append((place_label(worst_rejection) + ", least at 10 MHz", *supply_curve(run, worst_rejection)))
    plots["supply_rejection"] = supply

    noisiest = worst(values, "noise", +1, "tt")
    frequency, density = noise_curve(run, noisiest)
    total = post.noise_figures(frequency, density)["vn_uvrms"]
    plots["noise"] = [(f"{place_label(noisiest)}, {total:.1f} uVrms from 10 Hz to 1 MHz", frequency, density)]

    startup = []
    for entry, suffix in ((worst(values, "startup_time", +1, "tt"), ""),
                          (worst(values, "startup_time", +1), ", slowest")):
        time, vout, settle = startup_wave(run, entry)
        startup.append((f"{place_label(entry)}{suffix}, settled at {settle:.2f} us", time, vout))
    plots["startup"] = startup

    wake = []
    for entry, suffix in ((worst(values, "wake_time", +1, "tt"), ""),
                          (worst(values, "wake_time", +1), ", slowest")):
        time, vout, en, settle = wake_wave(run, entry)
        wake.append((f"{place_label(entry)}{suffix}, settled at {settle:.2f} us", time, vout, en))
    plots["wake"] = wake

    plots["crosstalk"] = crosstalk_curves(config, values, run)
    plots["cp_step"] = cp_step_curves(values, run)
    return plots


def crosstalk_curves(config, values, run):
    """vout and vcp's move at tt and where the crosstalk row is largest, or once where those are one run."""
    corners = {corner["name"]: corner for corner in config["corners"]}
    typical = nominal_entry(values, config["rows"], "transient", corners) or worst(values, "crosstalk", +1, "tt")
    loudest = worst(values, "crosstalk", +1)
    runs = [(loudest, ", largest crosstalk")]
    if typical["where"] != loudest["where"]:
        runs.insert(0, (typical, ""))
    curves = []
    for entry, suffix in runs:
        time, vout, move, figure = crosstalk_wave(run, entry)
        curves.append((f"{place_label(entry)}{suffix}, {figure:.2f} mV", time, vout, move))
    return curves


def cp_step_curves(values, run):
    typical = worst(values, "cp_droop", +1, "tt")
    deepest = worst(values, "cp_droop", +1)
    runs = [(deepest, ", largest droop")]
    if typical["where"] != deepest["where"]:
        runs.insert(0, (typical, ""))
    curves = []
    for entry, suffix in runs:
        time, vcp, droop = cp_step_wave(run, entry)
        curves.append((f"{place_label(entry)}{suffix}, droop {droop:.1f} mV", time, vcp))
    return curves


def budget_data(config, values, run):
    """Current of each part at the quiescent_nominal row's run and where the quiescent row is highest."""
    columns = []
    for entry in (worst(values, "quiescent_nominal", +1), worst(values, "quiescent", +1)):
        folder = run_folder(run, "quiescent", entry["where"])
        parts = current_budget(os.path.join(folder, "tran.txt"))
        check_recorded(folder, entry, entry["row"], parts[-1][1])
        columns.append((place_label(entry), parts))
    row = row_by_name(config, "quiescent")
    entries = [entry for entry in values if entry["row"] == "quiescent"]
    return {"columns": columns, "source": source_text(row, "both", entries, drawn_cells(config), run)}


def budget_rst(budget, run_name):
    start, stop = post.IDLE_WINDOW
    text = [
        f".. Generated by doc/datasheet.py from {run_name}. Do not edit.",
        "",
        f"Current of each part from vdd and dvdd with both outputs at 0.5 mA, in uA, as the mean from "
        f"{1e6 * start:g} to {1e6 * stop:g} us of the quiescent bench. The columns are the quiescent_nominal "
        f"row's run and the quiescent row's highest, from {run_name} ({budget['source']}). The loads' own "
        "current is left out. A divider has no probe of its own, so its share is its core's output current "
        f"less the load and the bleed. The parts must sum to the total within {BUDGET_TOLERANCE_UA:g} uA.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 46 27 27",
        "",
        "   * - Part",
    ]
    text += [f"     - {label}" for label, _ in budget["columns"]]
    names = [name for name, _ in budget["columns"][0][1]]
    for index, name in enumerate(names):
        text.append(f"   * - {name}")
        text += [f"     - {parts[index][1]:.1f}" for _, parts in budget["columns"]]
    text.append("")
    return "\n".join(text)


def model_curves(run, corners):
    """The loop model at tt, from the block runs that the model bench left in the run."""
    folder = os.path.join(run, "spec", "model", "tt")
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no model bench run at tt")
    try:
        blocks = model_bench.read_run(folder)
    except (post.MeasureError, ValueError) as error:
        raise DatasheetError(f"model at tt: {error}") from None
    tt = corners["tt"]
    label = f"model, tt {tt['vdd']:g} V {tt['temp']:g} C"
    time, vout = model_step.load_step(blocks)
    frequency = blocks.full.frequency
    frequency = frequency[frequency <= 1e9]
    curves = {"load_step": [(label, time, vout)]}
    curves["loop_gain"] = [(f"{label}, {1e3 * load:g} mA", frequency,
                            model_loop.response(model_loop.loop_gain(blocks, load), frequency))
                           for load in (blocks.light.load, blocks.full.load)]
    rejection = model_psrr.rejection_db(blocks, blocks.full.load, frequency)
    inside = frequency <= 1e8
    curves["supply_rejection"] = [(f"{label}, 10 mA", frequency[inside], rejection[inside])]
    noise_frequency, density = model_noise.output_density(blocks, blocks.light.load, float(tt["temp"]))
    inside = noise_frequency <= 1e7
    curves["noise"] = [(f"{label}, 0.5 mA", noise_frequency[inside], density[inside])]
    return curves


def write_plots(plots, config, out, model):
    paths = {name: os.path.join(out, f"atarail_{name}.png") for name in plots}
    plot_load_step(paths["load_step"], plots["load_step"], model=model["load_step"],
                   peak_limit=row_by_name(config, "peak").get("max"))
    plot_loop_gain(paths["loop_gain"], plots["loop_gain"], model=model["loop_gain"])
    plot_supply_rejection(paths["supply_rejection"], plots["supply_rejection"], model=model["supply_rejection"],
                          limit=row_by_name(config, "psrr").get("min"))
    plot_noise(paths["noise"], plots["noise"], model=model["noise"])
    plot_startup(paths["startup"], plots["startup"], limit_us=row_by_name(config, "startup_time").get("max"))
    plot_wake(paths["wake"], plots["wake"], limit_us=row_by_name(config, "wake_time").get("max"))
    plot_crosstalk(paths["crosstalk"], plots["crosstalk"], limit_mv=row_by_name(config, "crosstalk").get("max"))
    plot_cp_step(paths["cp_step"], plots["cp_step"])
    return list(paths.values())


def head_commit():
    try:
        result = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("no --commit given and git can't name the checkout's commit") from None
    return result.stdout.strip()


def main(argv):
    parser = argparse.ArgumentParser(description="Figures and characteristics table of the Atarail datasheet")
    parser.add_argument("run", help="run folder of signoff run, such as build/signoff/atarail")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the plots and the table")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "atarail.toml"))
    parser.add_argument("--commit", help="commit that the run was made on (default: the checkout's)")
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
        values = read_run_values(args.run, config)
        lines = characteristics(config, values, args.run)
        plots = plot_data(config, values, args.run)
        budget = budget_data(config, values, args.run)
        model = model_curves(args.run, {corner["name"]: corner for corner in config["corners"]})
        commit = args.commit or head_commit()
        if not os.path.isdir(args.out):
            raise DatasheetError(f"{args.out}: no such output folder")
    except (DatasheetError, post.MeasureError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    except post.NoFigure as reason:
        print(f"datasheet.py: no figure: {reason.args[0]}", file=sys.stderr)
        return 1

    config_name = os.path.relpath(os.path.abspath(args.config), ROOT)
    run_name = f"signoff run {config_name} on commit {commit}"
    table = os.path.join(args.out, "characteristics.rst")
    with open(table, "w") as handle:
        handle.write(characteristics_rst(lines, config, run_name))
    budget_table = os.path.join(args.out, "current_budget.rst")
    with open(budget_table, "w") as handle:
        handle.write(budget_rst(budget, run_name))
    for path in [table, budget_table] + write_plots(plots, config, args.out, model):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
