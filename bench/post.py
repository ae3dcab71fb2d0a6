#!/usr/bin/env python3
"""Figures of the Atarail benches, computed from the columns each deck writes.

Usage: post.py BENCH [RUN_FOLDER]  (the folder defaults to $SIGNOFF_DIR)
"""

import itertools
import math
import os
import sys

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

NOMINAL_BIAS = 10e-6
NOMINAL_BIAS_CP = 2.5e-6
TARGET_GAIN = 1.5
REGULATION_BAND = 0.02

# transient deck timing
STEP_ON = 30e-6
STEP_OFF = 40e-6
RUN_END = 50e-6
SETTLED_WINDOWS = ((27e-6, 30e-6), (37e-6, 40e-6), (47e-6, 50e-6))
LEVEL_WINDOW = 0.5e-6
# recovery after the step: vout back within this of its level before the release
RECOVERY_BAND = 10e-3

# cp_step deck timing: from the operating point, 0.5 to 2 mA at 5 us, back at 12 us
CP_STEP_ON = 5e-6
CP_STEP_OFF = 12e-6
CP_RUN_END = 20e-6
CP_SETTLED_WINDOWS = ((4e-6, 5e-6), (11e-6, 12e-6), (19e-6, 20e-6))

# settling: final value over the run's last microsecond
FINAL_WINDOW = 1e-6

# accuracy deck: the light end before the load rises at 2 us, the heavy end
# the run's last microsecond, which must have settled to 20 ppm
ACCURACY_LIGHT = (1e-6, 2e-6)
ACCURACY_SETTLED = 20e-6

# quiescent deck timing
IDLE_WINDOW = (40e-6, 50e-6)

# off deck: a 10 us supply ramp with en low, on from 20 to 40 us, off again,
# then on from 80 us until dvdd falls at 95 us with en still high
RAMP_PHASE = (0.0, 19.5e-6)
ON_WINDOWS = ((35e-6, 40e-6), (90e-6, 95e-6))
OFF_WINDOW = (70e-6, 80e-6)
DVDD_LOST_WINDOW = (125e-6, 130e-6)
EN_LOW = 0.3
DVDD_PRESENT = 1.0

# bias_startup: the reference counts as running above a quarter of nominal
RUNNING_FRACTION = 0.25
STARTUP_LEAK_FRACTION = 0.01

# bias_loop: a positive loop's phase at the first frequency may sit this far from 180 degrees
DC_PHASE_TOLERANCE = 1.0

HEADROOM_START = 1.2
DROPOUT_FRACTION = 0.005


class MeasureError(Exception):
    """The data can't give a figure: a missing, empty or garbled file or column."""


class NoFigure(Exception):
    """The circuit isn't doing its job, so no figure may be printed."""


# Reading

def read_table(path):
    """Header and rows of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = lines[0]
    if any(len(line) != len(header) for line in lines[1:]):
        raise MeasureError(f"{path}: rows don't match the header {header}")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return header, rows


def read_columns(path, names):
    header, rows = read_table(path)
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = rows[:, header.index(name)]
    return columns


def read_complex(path, names):
    """Read an AC file, where each complex vector is a real and an imaginary column."""
    header, rows = read_table(path)
    vectors = header[1::2]
    if header[2::2] != vectors:
        raise MeasureError(f"{path}: columns don't come in real and imaginary pairs")
    columns = {"frequency": rows[:, 0]}
    for name in names:
        if name not in vectors:
            raise MeasureError(f"{path}: no vector {name}")
        index = 1 + 2 * vectors.index(name)
        columns[name] = rows[:, index] + 1j * rows[:, index + 1]
    return columns


def read_values(path, names):
    """Read 'name = number' lines, as ngspice's print writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            if "=" not in line:
                continue
            key, _, text = line.partition("=")
            try:
                values[key.strip()] = float(text.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}") from None
    for name in names:
        if name not in values:
            raise MeasureError(f"{path}: no value {name}")
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    return values


# Helpers

def window_mask(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if not mask.any():
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    return mask


def window_mean(time, value, start, stop):
    """Time-weighted mean over a window, so uneven steps don't bias it."""
    mask = window_mask(time, start, stop)
    if mask.sum() == 1:
        return float(value[mask][0])
    return float(trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def check_operating_point(values):
    """Raise NoFigure unless the output is on target and the bias runs."""
    target = TARGET_GAIN * values["vref"]
    error = values["vout"] / target - 1
    if abs(error) > REGULATION_BAND:
        raise NoFigure(f"operating point: vout {values['vout']:.4f} V is {100 * error:+.2f}% from {target:.4f} V")
    check_bias(values)


def check_bias(values, name="ib_ea", nominal=NOMINAL_BIAS):
    current = abs(values[name])
    if current < 0.5 * nominal:
        raise NoFigure(f"operating point: bias current {name} {1e6 * current:.3f} uA is under half of nominal")


def check_cp_output(values):
    """Raise NoFigure unless the charge-pump output is on target."""
    target = TARGET_GAIN * values["vref"]
    error = values["vcp"] / target - 1
    if abs(error) > REGULATION_BAND:
        raise NoFigure(f"operating point: vcp {values['vcp']:.4f} V is {100 * error:+.2f}% from {target:.4f} V")


def settling(time, vout, vref, cause, name="vout"):
    """Final vout and the time after which vout stays within 2% of it.

    cause: why vout could have stayed in its band all along, for the message;
    name: the output's name in the messages.
    """
    # The final value is a mean over the run's last microsecond, because a single
    # last sample would always sit inside its own band, even on an oscillating output.
    end = float(time[-1])
    final = window_mean(time, vout, end - FINAL_WINDOW, end)
    target = TARGET_GAIN * float(vref[-1])
    if abs(final / target - 1) > REGULATION_BAND:
        raise NoFigure(f"final {name} {final:.4f} V is {100 * (final / target - 1):+.2f}% from {target:.4f} V")
    outside = np.abs(vout / final - 1) >= REGULATION_BAND
    if not outside.any():
        raise NoFigure(f"{name} never left the 2% band, so {cause}")
    last = int(np.flatnonzero(outside)[-1])
    if time[last] >= end - FINAL_WINDOW:
        raise NoFigure(f"{name} is outside its band at the end of the run")
    # crossing of the band edge between the last outside sample and the next one
    edge = final * (1 + REGULATION_BAND * np.sign(vout[last] - final))
    fraction = (edge - vout[last]) / (vout[last + 1] - vout[last])
    settle = time[last] + min(max(fraction, 0.0), 1.0) * (time[last + 1] - time[last])
    return final, float(settle)


def overshoot(vout, final):
    return max(0.0, 100 * (float(vout.max()) - final) / final)


def rising_crossings(time, value):
    """Times where value rises through zero, interpolated between samples."""
    index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def interpolate_log(frequency, value, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the swept range")
    return float(np.interp(math.log10(at), np.log10(frequency), value))


# Figures

def transient_figures(time, vout, vref):
    return step_figures(time, vout, vref, STEP_ON, STEP_OFF, RUN_END, SETTLED_WINDOWS)


def step_figures(time, vout, vref, step_on, step_off, run_end, windows, name="vout"):
    """Settled error, droop, release and peak of a load step and its release."""
    target = TARGET_GAIN * vref
    error = np.abs(vout / target - 1) * 100
    settled = np.zeros_like(time, dtype=bool)
    for start, stop in windows:
        settled |= window_mask(time, start, stop)
    figures = {"error_pct": float(error[settled].max())}

    before_step = window_mean(time, vout, step_on - LEVEL_WINDOW, step_on)
    level_error = before_step / window_mean(time, target, step_on - LEVEL_WINDOW, step_on) - 1
    if abs(level_error) > REGULATION_BAND:
        raise NoFigure(f"{name} before the step is {100 * level_error:+.2f}% from target", figures)
    figures["droop_mv"] = 1000 * (before_step - float(vout[window_mask(time, step_on, step_off)].min()))
    before_release = window_mean(time, vout, step_off - LEVEL_WINDOW, step_off)
    figures["release_mv"] = 1000 * (float(vout[window_mask(time, step_off, run_end)].max()) - before_release)
    figures["peak_v"] = float(vout.max())
    return figures


def crosstalk(time, quiet, vref, start, stop):
    """Largest move, either way, of an output that carries no step, from its level just before start.

    The output must sit on target then, so that a dead output can't pass as a quiet one.
    """
    level = window_mean(time, quiet, start - LEVEL_WINDOW, start)
    target = TARGET_GAIN * window_mean(time, vref, start - LEVEL_WINDOW, start)
    if abs(level / target - 1) > REGULATION_BAND:
        raise NoFigure(f"the quiet output sits {100 * (level / target - 1):+.2f}% from target before the step")
    return 1000 * float(np.abs(quiet[window_mask(time, start, stop)] - level).max())


def recovery_figures(time, vout, vref, band=RECOVERY_BAND):
    """Time from the step's start until vout stays within band of its settled level before the release.

    The level is the mean over the last LEVEL_WINDOW before the release, and
    vout must be inside the band all through that window.
    """
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(vref))):
        raise MeasureError("a value of vout or vref is not finite")
    level = window_mean(time, vout, STEP_OFF - LEVEL_WINDOW, STEP_OFF)
    target = TARGET_GAIN * window_mean(time, vref, STEP_OFF - LEVEL_WINDOW, STEP_OFF)
    if abs(level / target - 1) > REGULATION_BAND:
        raise NoFigure(f"vout before the release is {100 * (level / target - 1):+.2f}% from target")
    during = window_mask(time, STEP_ON, STEP_OFF)
    time, vout = time[during], vout[during]
    outside = np.abs(vout - level) >= band
    if not outside.any():
        raise NoFigure(f"vout never left {1000 * band:g} mV of its level, so the step did not reach the output")
    last = int(np.flatnonzero(outside)[-1])
    if time[last] >= STEP_OFF - LEVEL_WINDOW or last == len(time) - 1:
        raise NoFigure(f"vout is still more than {1000 * band:g} mV from its level just before the release")
    # crossing of the band edge between the last outside sample and the next one
    edge = level + band * np.sign(vout[last] - level)
    fraction = (edge - vout[last]) / (vout[last + 1] - vout[last])
    recovered = time[last] + min(max(fraction, 0.0), 1.0) * (time[last + 1] - time[last])
    return {"recovery_us": 1e6 * float(recovered - STEP_ON)}


def startup_figures(time, vout, vref, vds, vcp):
    """Settling and overshoot of both outputs, and the largest VDS, either way round, of any native."""
    final, settle = settling(time, vout, vref, "the supply ramp did not reach the regulator")
    final_cp, settle_cp = settling(time, vcp, vref, "the supply ramp did not reach the charge-pump output", "vcp")
    return {
        "settle_us": 1e6 * settle,
        "overshoot_pct": overshoot(vout, final),
        "max_vds_v": float(max(np.abs(value).max() for value in vds)),
        "cp_settle_us": 1e6 * settle_cp,
        "cp_overshoot_pct": overshoot(vcp, final_cp),
    }


def wake_settling(time, vout, vref, en, dvdd, rises, name="vout"):
    """Final vout and its settling time from en's last rise through dvdd/2."""
    crossings = rising_crossings(time, en - dvdd / 2)
    if crossings.size != rises:
        raise NoFigure(f"en rose through dvdd/2 {crossings.size} times, not {rises}")
    rise = float(crossings[-1])
    final, settle = settling(time, vout, vref, "the regulator never woke", name)
    if settle <= rise:
        raise NoFigure(f"{name} was within its band {1e6 * (rise - settle):.3g} us before en rose, "
                       "so the regulator was not off")
    return final, settle - rise


def wake_figures(time, vout, vref, en, dvdd, vds, vgd, rises=1, name="wake_us", vcp=None):
    """Wake time after en's last rise, overshoot, and the largest VDS and VGD of any native device.

    Both voltages are taken in magnitude, since a native can be stressed either way round.
    With vcp the charge-pump output's wake time and overshoot come too, under cp_ names.
    """
    final, wake = wake_settling(time, vout, vref, en, dvdd, rises)
    figures = {
        name: 1e6 * wake,
        "overshoot_pct": overshoot(vout, final),
        "max_vds_v": float(max(np.abs(value).max() for value in vds)),
        "max_vgd_v": float(max(np.abs(value).max() for value in vgd)),
    }
    if vcp is not None:
        final_cp, wake_cp = wake_settling(time, vcp, vref, en, dvdd, rises, "vcp")
        figures[f"cp_{name}"] = 1e6 * wake_cp
        figures["cp_overshoot_pct"] = overshoot(vcp, final_cp)
    return figures


# the native devices of both pass cells
NATIVES = ("cascode", "follower", "catchup", "cascode_cp", "follower_cp", "catchup_cp")


def read_wake(path):
    """Columns of a wake or rewake run, with each native's VDS and VGD gathered into tuples."""
    data = read_columns(path, ["time", "vout", "vref", "en", "dvdd", "vcp"]
                        + [f"vds_{device}" for device in NATIVES]
                        + [f"vgd_{device}" for device in NATIVES])
    vds = tuple(data[f"vds_{device}"] for device in NATIVES)
    vgd = tuple(data[f"vgd_{device}"] for device in NATIVES)
    return data, vds, vgd


def off_figures(time, supply, vdd, vout, vref, en, dvdd, current, vcp):
    """Outputs through a supply ramp with en low, current after a power-down, outputs after dvdd is lost.

    With dvdd present both outputs must have woken in both of the on windows,
    so that the power-down and the loss of dvdd start from working outputs.
    """
    setting = float(supply[-1])
    late = window_mask(time, *OFF_WINDOW)
    reached = window_mean(time, vdd, *OFF_WINDOW)
    if supply[late].min() < (1 - REGULATION_BAND) * setting or abs(reached / setting - 1) > REGULATION_BAND:
        raise NoFigure(f"vdd {reached:.4f} V late in the run never reached the supply's {setting:.4f} V")
    ramp = window_mask(time, *RAMP_PHASE)
    if en[ramp].max() >= EN_LOW:
        raise NoFigure(f"en reached {float(en[ramp].max()):.3f} V during the ramp, so the regulator was not held off")
    if dvdd.max() >= DVDD_PRESENT:
        target = TARGET_GAIN * window_mean(time, vref, *OFF_WINDOW)
        for (start, stop), (output, wave) in itertools.product(ON_WINDOWS, (("vout", vout), ("vcp", vcp))):
            level = window_mean(time, wave, start, stop)
            if abs(level / target - 1) > REGULATION_BAND:
                raise NoFigure(f"{output} {level:.4f} V from {1e6 * start:g} to {1e6 * stop:g} us is not on target, "
                               "so the power-down did not start from a working output")
        lost = window_mask(time, *DVDD_LOST_WINDOW)
        if dvdd[lost].max() >= EN_LOW:
            raise NoFigure("dvdd is still up at the end of the run, so its loss was not tested")
    lost = window_mask(time, *DVDD_LOST_WINDOW)
    return {
        "off_output_v": float(vout[ramp].max()),
        "off_current_ua": 1e6 * window_mean(time, current, *OFF_WINDOW),
        "dvdd_lost_v": float(vout[lost].max()),
        "cp_off_output_v": float(vcp[ramp].max()),
        "cp_dvdd_lost_v": float(vcp[lost].max()),
    }


def loop_gain(voltage_run, current_run):
    """Loop gain by Tian's method from the two injections at the break.

    voltage_run: V(return) and V(forward) with the series source at 1 V.
    current_run: the current through the series source, from the forward side
    to the return side (ngspice's sign), with 1 A injected into the return node.
    Middlebrook's combination of the voltage and current gains gives T.
    """
    v_return, v_forward = voltage_run
    i_source = current_run
    voltage_gain = -v_return / v_forward
    i_forward = -i_source
    i_return = i_forward - 1
    current_gain = -i_return / i_forward
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def stability_figures(frequency, gain):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise NoFigure(f"loop gain {magnitude[0]:.3g} is not above 1 at {frequency[0]:g} Hz")
    if np.real(gain[0]) <= 0:
        raise NoFigure("loop gain is not positive at the lowest frequency, so the feedback is not negative")
    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise NoFigure("loop gain stays above 1 over the whole sweep")
    index = int(below[0])
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    ugf = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at_ugf = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    figures = {"pm_deg": 180 + float(phase_at_ugf), "ugf_hz": float(ugf)}
    beyond = np.flatnonzero(phase <= -180)
    if beyond.size and beyond[0] > 0:
        index = int(beyond[0])
        fraction = (-180 - phase[index - 1]) / (phase[index] - phase[index - 1])
        log_m = np.log10(magnitude[index - 1:index + 1])
        figures["gm_db"] = -20 * float(log_m[0] + fraction * (log_m[1] - log_m[0]))
    return figures


def self_bias_loop_figures(frequency, gain):
    """Margins of a loop that may be positive at DC, such as a beta multiplier's.

    The gain margin is taken wherever the loop gain lies on the negative real
    axis (at the lowest frequency for a positive loop), and the phase margin is
    the angle between T and -1 wherever |T| crosses 1, on whichever side it
    passes. The smallest of each is kept, and a loop whose gain stays under 1
    has no phase margin.
    """
    magnitude = np.abs(gain)
    if np.real(gain[0]) < 0 and magnitude[0] >= 1:
        raise NoFigure(f"positive loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz, "
                       "so the operating point is not a stable one")
    log_m = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # crossings of the negative real axis
    gain_margins = []
    turns = (phase - 180) / 360
    if abs(turns[0] - round(turns[0])) * 360 <= DC_PHASE_TOLERANCE:
        gain_margins.append(-20 * float(log_m[0]))
    for index in range(1, len(gain)):
        start, stop = turns[index - 1], turns[index]
        for level in range(math.floor(min(start, stop)) + 1, math.floor(max(start, stop)) + 1):
            fraction = (level - start) / (stop - start)
            gain_margins.append(-20 * float(log_m[index - 1] + fraction * (log_m[index] - log_m[index - 1])))

    # crossings of |T| = 1
    phase_margins = []
    for index in range(1, len(gain)):
        if (log_m[index - 1] < 0) != (log_m[index] < 0):
            fraction = -log_m[index - 1] / (log_m[index] - log_m[index - 1])
            angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            wrapped = (angle + 180) % 360 - 180
            phase_margins.append(180 - abs(float(wrapped)))

    figures = {"peak_db": 20 * float(log_m.max())}
    if gain_margins:
        figures["gm_db"] = min(gain_margins)
    note = ""
    if phase_margins:
        figures["pm_deg"] = min(phase_margins)
    else:
        note = "the loop gain stays under 1 over the whole sweep, so there is no phase margin"
    return figures, note


def psrr_figures(frequency, vout, vdd):
    rejection = -20 * np.log10(np.abs(vout / vdd))
    return {
        "psrr_1mhz_db": interpolate_log(frequency, rejection, 1e6),
        "psrr_10mhz_db": interpolate_log(frequency, rejection, 10e6),
    }


def noise_figures(frequency, density, low=10.0, high=1e6):
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"the noise sweep does not span {low:g} to {high:g} Hz")
    mask = (frequency >= low) & (frequency <= high)
    power = trapezoid(density[mask] ** 2, frequency[mask])
    return {"vn_uvrms": 1e6 * math.sqrt(power)}


def quiescent_figures(time, rail, load, vout, vref, vcp):
    start, stop = IDLE_WINDOW
    target = TARGET_GAIN * window_mean(time, vref, start, stop)
    for name, wave in (("vout", vout), ("vcp", vcp)):
        level = window_mean(time, wave, start, stop)
        if abs(level / target - 1) > REGULATION_BAND:
            raise NoFigure(f"idle {name} {level:.4f} V is {100 * (level / target - 1):+.2f}% from target")
    return {"iq_ua": 1e6 * window_mean(time, rail - load, start, stop)}


def headroom_figures(vref, vout):
    order = np.argsort(vref)
    vref, vout = vref[order], vout[order]
    if abs(vref[0] - HEADROOM_START) > 1e-6:
        raise MeasureError(f"the sweep starts at {vref[0]:g} V, not {HEADROOM_START:g} V")
    shortfall = vout / (TARGET_GAIN * vref) - (1 - DROPOUT_FRACTION)
    if shortfall[0] < 0:
        raise NoFigure(f"vout is already {DROPOUT_FRACTION:.1%} low at {HEADROOM_START:g} V")
    low = np.flatnonzero(shortfall < 0)
    if not low.size:
        edge = float(vref[-1])
        note = f"no dropout up to {edge:g} V, so the margin is at least the figure"
    else:
        index = int(low[0])
        fraction = shortfall[index - 1] / (shortfall[index - 1] - shortfall[index])
        edge = float(vref[index - 1] + fraction * (vref[index] - vref[index - 1]))
        note = ""
    return {"margin_mv": 1000 * TARGET_GAIN * (edge - HEADROOM_START)}, note


def bias_startup_figures(time, current, startup_current, ramp_end):
    final = float(current[-1])
    if not 0.5 * NOMINAL_BIAS <= final <= 2 * NOMINAL_BIAS:
        raise NoFigure(f"final ib_ea {1e6 * final:.4g} uA is outside half to twice nominal")
    leak = float(startup_current[-1])
    if leak > STARTUP_LEAK_FRACTION * NOMINAL_BIAS:
        raise NoFigure(f"the start-up branch still carries {1e9 * leak:.4g} nA at the end")
    level = RUNNING_FRACTION * NOMINAL_BIAS
    below = np.flatnonzero(current < level)
    if not below.size:
        return {"late_us": 0.0}
    last = int(below[-1])
    fraction = (level - current[last]) / (current[last + 1] - current[last])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return {"late_us": max(0.0, 1e6 * float(crossing - ramp_end))}


def accuracy_figures(vout, vref, name="error_pct"):
    error = 100 * (vout / (TARGET_GAIN * vref) - 1)
    return [(name, float(error.max())), (name, float(error.min()))]


def accuracy_levels(time, wave, vref, name):
    """An output and vref at the light end (before the load rises) and the heavy end (the run's last microsecond).

    The heavy end must have settled: its last two half microseconds may differ
    by no more than ACCURACY_SETTLED of the level.
    """
    end = float(time[-1])
    light = window_mean(time, wave, *ACCURACY_LIGHT)
    heavy = window_mean(time, wave, end - FINAL_WINDOW, end)
    early = window_mean(time, wave, end - FINAL_WINDOW, end - FINAL_WINDOW / 2)
    late = window_mean(time, wave, end - FINAL_WINDOW / 2, end)
    if abs(late - early) > ACCURACY_SETTLED * abs(heavy):
        raise NoFigure(f"{name} still moves {1e6 * (late - early):.3g} uV in the run's last microsecond")
    references = [window_mean(time, vref, *ACCURACY_LIGHT), window_mean(time, vref, end - FINAL_WINDOW, end)]
    return np.array([light, heavy]), np.array(references)


def offset_figures(values):
    """Offset of the core as a unity-gain buffer, output less reference."""
    check_bias(values)
    offset = values["vout"] - values["vref"]
    if abs(offset) > REGULATION_BAND * values["vref"]:
        raise NoFigure(f"operating point: vout {values['vout']:.4f} V does not follow vref {values['vref']:.4f} V")
    return {"offset_mv": 1000 * offset}


# Benches

def run(bench, folder):
    path = lambda name: os.path.join(folder, name)
    if bench == "transient":
        data = read_columns(path("tran.txt"), ["time", "vout", "vref", "vcp"])
        figures = transient_figures(data["time"], data["vout"], data["vref"])
        figures["crosstalk_mv"] = crosstalk(data["time"], data["vcp"], data["vref"], STEP_ON, RUN_END)
        return list(figures.items())
    if bench == "cp_step":
        data = read_columns(path("tran.txt"), ["time", "vcp", "vref", "vout"])
        try:
            figures = step_figures(data["time"], data["vcp"], data["vref"], CP_STEP_ON, CP_STEP_OFF, CP_RUN_END,
                                   CP_SETTLED_WINDOWS, "vcp")
        except NoFigure as reason:
            raise NoFigure(reason.args[0], {f"cp_{name}": value for name, value in reason.args[1].items()}) from None
        figures = {f"cp_{name}": value for name, value in figures.items()}
        figures["vout_move_mv"] = crosstalk(data["time"], data["vout"], data["vref"], CP_STEP_ON, CP_RUN_END)
        return list(figures.items())
    if bench == "startup":
        data = read_columns(path("tran.txt"), ["time", "vout", "vref", "vcp"]
                            + [f"vds_{device}" for device in NATIVES])
        return list(startup_figures(data["time"], data["vout"], data["vref"],
                                    tuple(data[f"vds_{device}"] for device in NATIVES), data["vcp"]).items())
    if bench in ("wake", "rewake"):
        data, vds, vgd = read_wake(path("tran.txt"))
        rises, name = (1, "wake_us") if bench == "wake" else (2, "rewake_us")
        return list(wake_figures(data["time"], data["vout"], data["vref"], data["en"], data["dvdd"],
                                 vds, vgd, rises, name, data["vcp"]).items())
    if bench == "off":
        data = read_columns(path("tran.txt"), ["time", "supply", "vdd", "vout", "vref", "en", "dvdd", "i_off",
                                               "vcp"])
        return list(off_figures(data["time"], data["supply"], data["vdd"], data["vout"], data["vref"],
                                data["en"], data["dvdd"], data["i_off"], data["vcp"]).items())
    if bench in ("loop", "cp_loop"):
        values = read_values(path("op.txt"), ["vout", "vref", "ib_ea", "vcp"])
        check_operating_point(values)
        check_cp_output(values)
        if bench == "cp_loop":
            check_bias(read_values(path("op.txt"), ["ib_ea_cp"]), "ib_ea_cp", NOMINAL_BIAS_CP)
        voltage = read_complex(path("ac_voltage.txt"), ["fb_return", "fb_forward"])
        current = read_complex(path("ac_current.txt"), ["i_break"])
        if not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
            raise MeasureError("the two injection runs have different frequencies")
        gain = loop_gain((voltage["fb_return"], voltage["fb_forward"]), current["i_break"])
        return list(stability_figures(voltage["frequency"], gain).items())
    if bench == "bias_loop":
        current = abs(read_values(path("op.txt"), ["ib_ea"])["ib_ea"])
        if not 0.5 * NOMINAL_BIAS <= current <= 2 * NOMINAL_BIAS:
            raise NoFigure(f"operating point: ib_ea {1e6 * current:.4g} uA is outside half to twice nominal")
        voltage = read_complex(path("ac_voltage.txt"), ["pb_return", "pb_forward"])
        current = read_complex(path("ac_current.txt"), ["i_break"])
        if not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
            raise MeasureError("the two injection runs have different frequencies")
        gain = loop_gain((voltage["pb_return"], voltage["pb_forward"]), current["i_break"])
        figures, note = self_bias_loop_figures(voltage["frequency"], gain)
        if note:
            print(f"note: {note}")
        return list(figures.items())
    if bench == "psrr":
        values = read_values(path("op.txt"), ["vout", "vref", "ib_ea", "vcp"])
        check_operating_point(values)
        check_cp_output(values)
        data = read_complex(path("ac.txt"), ["vout", "vdd", "vcp"])
        figures = psrr_figures(data["frequency"], data["vout"], data["vdd"])
        figures.update({f"cp_{name}": value for name, value in
                        psrr_figures(data["frequency"], data["vcp"], data["vdd"]).items()})
        return list(figures.items())
    if bench == "noise":
        values = read_values(path("op.txt"), ["vout", "vref", "ib_ea", "vcp"])
        check_operating_point(values)
        check_cp_output(values)
        data = read_columns(path("noise.txt"), ["frequency", "onoise_spectrum"])
        data_cp = read_columns(path("noise_cp.txt"), ["frequency", "onoise_spectrum"])
        figures = noise_figures(data["frequency"], data["onoise_spectrum"])
        figures["cp_vn_uvrms"] = noise_figures(data_cp["frequency"], data_cp["onoise_spectrum"])["vn_uvrms"]
        return list(figures.items())
    if bench == "quiescent":
        data = read_columns(path("tran.txt"), ["time", "i_rail", "i_load", "vout", "vref", "vcp"])
        return list(quiescent_figures(data["time"], data["i_rail"], data["i_load"],
                                      data["vout"], data["vref"], data["vcp"]).items())
    if bench == "headroom":
        values = read_values(path("op.txt"), ["vout", "vref", "ib_ea", "vcp"])
        check_operating_point(values)
        check_cp_output(values)
        data = read_columns(path("sweep.txt"), ["vref_sweep", "vout", "vcp"])
        figures, note = headroom_figures(data["vref_sweep"], data["vout"])
        if note:
            print(f"note: {note}")
        figures_cp, note = headroom_figures(data["vref_sweep"], data["vcp"])
        if note:
            print(f"note: charge-pump output: {note}")
        figures["cp_margin_mv"] = figures_cp["margin_mv"]
        return list(figures.items())
    if bench == "accuracy":
        values = read_values(path("op.txt"), ["vout", "vref", "ib_ea", "vcp"])
        check_operating_point(values)
        check_cp_output(values)
        data = read_columns(path("tran.txt"), ["time", "vout", "vref", "vcp"])
        vout, vref = accuracy_levels(data["time"], data["vout"], data["vref"], "vout")
        vcp, vref_cp = accuracy_levels(data["time"], data["vcp"], data["vref"], "vcp")
        return accuracy_figures(vout, vref) + accuracy_figures(vcp, vref_cp, "cp_error_pct")
    if bench == "bias_startup":
        ramp = read_values(path("ramp.txt"), ["ramp_end"])["ramp_end"]
        data = read_columns(path("tran.txt"), ["time", "ib_ea", "i_startup"])
        return list(bias_startup_figures(data["time"], data["ib_ea"], data["i_startup"], ramp).items())
    if bench == "offset":
        return list(offset_figures(read_values(path("op.txt"), ["vout", "vref", "ib_ea"])).items())
    raise MeasureError(f"no bench {bench}")


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: no run folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    try:
        figures = run(argv[1], folder)
    except NoFigure as reason:
        print(f"no figure: {reason.args[0]}")
        for name, value in (reason.args[1].items() if len(reason.args) > 1 else []):
            print(f"{name} = {value:.6g}")
        return 0
    except MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
