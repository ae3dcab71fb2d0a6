"""Block figures at one operating point, read from the block simulations, as model parameters."""

import math
import os
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline

from model import spice

# The capacitances are read where the gate node is already capacitive and the
# amplifier's own poles are still far off.
CAPACITIVE_AT = 100e3


@dataclass
class Point:
    """Small-signal figures of the core at one load, from its held-node admittances."""
    load: float          # A, load current of the operating point
    gate: float          # V, gate of the follower
    out: float           # V, the core's output before its strap
    gm_ea: float         # S, amplifier transconductance
    pole_ea: float       # Hz, amplifier's transconductance pole
    g_ea: float          # S, amplifier output conductance
    c_gate: float        # F, all capacitance at the gate with the output still: Cg + Cgs + Cgd + amplifier
    c_gs: float          # F, follower gate to output
    gm: float            # S, follower gate transconductance
    g_out: float         # S, follower output conductance with the gate still: gm + gmb + gds
    frequency: np.ndarray
    supply_gate: dict    # path name: current into the gate per volt of rail
    supply_out: dict     # path name: current into the output per volt of rail
    noise_ea: np.ndarray  # V/rtHz, amplifier noise referred to fb, with its bias
    c_fb: float = 0.0    # F, amplifier input capacitance at fb
    supply_fb: dict = None   # path name: current into fb per volt of rail
    supply_ref: dict = None  # path name: current into vref per volt of rail


@dataclass
class Blocks:
    """Everything the model takes from the block simulations at one corner."""
    vref: float
    beta: float          # divider ratio fb/vout
    g_divider: float     # S, divider conductance
    bleed: float         # A, bleed sink at vout
    ib_ea: float         # A, amplifier bias current
    gate_hold: float     # V, gate at which the amplifier table was taken
    fb_table: np.ndarray     # V, feedback input of the amplifier table
    ea_table: np.ndarray     # A, amplifier output current into the gate
    follower: RectBivariateSpline  # A, follower current against (gate, out)
    gate_range: tuple
    out_range: tuple
    light: Point
    full: Point

    def follower_current(self, gate, out):
        return float(self.follower(gate, out, grid=False))

    def point(self, load):
        """Small-signal figures at any load, linear between the light and full points."""
        if not self.light.load <= load <= self.full.load:
            raise ValueError(f"load {load:g} A outside {self.light.load:g} to {self.full.load:g} A")
        share = (load - self.light.load) / (self.full.load - self.light.load)
        values = {}
        for name in ("gm_ea", "pole_ea", "g_ea", "c_gate", "c_gs", "c_fb"):
            low, high = getattr(self.light, name), getattr(self.full, name)
            values[name] = low + share * (high - low)
        return values


def _positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise spice.MeasureError(f"block figure {name} = {value!r} is not a positive number")
    return value


def _at(frequency, values, at):
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    return values[index], frequency[index]


def read_point(folder, load, gate, out):
    """Lumped small-signal figures from the held-node AC runs of the core deck."""
    def admittances(name):
        columns = spice.read_complex(os.path.join(folder, name), ["gate_a", "out_a", "fb_a", "ref_a"])
        return columns["frequency"], columns["gate_a"], columns["out_a"], columns["fb_a"], columns["ref_a"]

    frequency, fb_gate, _, fb_fb, _ = admittances("ac_fb.txt")
    _, gate_gate, gate_out, _, _ = admittances("ac_gate.txt")
    _, out_gate, out_out, _, _ = admittances("ac_out.txt")
    _, core_gate, core_out, core_fb, core_ref = admittances("ac_core_supply.txt")
    _, bias_gate, bias_out, bias_fb, bias_ref = admittances("ac_bias_supply.txt")
    omega = 2 * math.pi * frequency

    # amplifier: i_gate = Gm (vref - fb), Gm = gm / (1 + s / p)
    transconductance = -fb_gate
    gm_ea = _positive("gm_ea", float(transconductance[0].real))
    # 1/Gm = 1/gm + s/(gm p): the slope of its imaginary part over the decades below the pole
    band = (frequency >= 1e5) & (frequency <= 2e7)
    slope = np.polyfit(omega[band], (1 / transconductance[band]).imag, 1)[0]
    pole_ea = _positive("pole_ea", 1 / (2 * math.pi * gm_ea * slope))

    c_gate_y, _ = _at(frequency, -gate_gate.imag / omega, CAPACITIVE_AT)
    c_gs_y, _ = _at(frequency, out_gate.imag / omega, CAPACITIVE_AT)
    c_fb_y, _ = _at(frequency, -fb_fb.imag / omega, CAPACITIVE_AT)
    noise = spice.read_table(os.path.join(folder, "noise.txt"))
    header, rows = noise
    if header[-1] != "inoise_spectrum" or rows.shape[1] != 2:
        raise spice.MeasureError(f"{folder}/noise.txt: no inoise_spectrum column")
    noise_frequency, noise_density = rows[:, 0], rows[:, 1]
    if not np.allclose(noise_frequency, frequency, rtol=1e-6):
        raise spice.MeasureError(f"{folder}: noise and AC runs use other frequencies")

    return Point(
        load=load, gate=gate, out=out,
        gm_ea=gm_ea, pole_ea=pole_ea,
        g_ea=_positive("g_ea", float(-gate_gate[0].real)),
        c_gate=_positive("c_gate", float(c_gate_y)),
        c_gs=_positive("c_gs", float(c_gs_y)),
        gm=_positive("gm", float(gate_out[0].real)),
        g_out=_positive("g_out", float(-out_out[0].real)),
        frequency=frequency,
        supply_gate={"core": core_gate, "bias": bias_gate},
        supply_out={"core": core_out, "bias": bias_out},
        noise_ea=noise_density,
        c_fb=_positive("c_fb", float(c_fb_y)),
        supply_fb={"core": core_fb, "bias": bias_fb},
        supply_ref={"core": core_ref, "bias": bias_ref},
    )


def average_sweep(x, y, grid):
    """y on a grid of x from a sweep that goes up and comes back, the two ways averaged.

    A slow sweep lags by the same time both ways, so the mean of the rising and
    falling branches cancels the lag to first order.
    """
    turn = int(np.argmax(x))
    rising = slice(0, turn + 1)
    falling = slice(turn, len(x))
    if turn == 0 or turn == len(x) - 1:
        raise spice.MeasureError("the sweep does not go up and come back")
    up = np.interp(grid, x[rising], y[rising])
    down = np.interp(grid, x[falling][::-1], y[falling][::-1])
    return (up + down) / 2


def read_follower(path, step=4e-3):
    """The follower's current on a (gate, out) grid, as a smooth surface."""
    header, rows = spice.read_table(path)
    if header[-3:] != ["gate", "out", "out_a"]:
        raise spice.MeasureError(f"{path}: expected gate out out_a, found {header}")
    gate, out, current = rows[:, -3], rows[:, -2], rows[:, -1]
    # each output level is one run, and starts where time does
    starts = np.flatnonzero(np.diff(rows[:, 0]) < 0) + 1
    runs = np.split(np.arange(len(gate)), starts)
    low, high = gate.min(), gate.max()
    gates = np.arange(low + step, high - step / 2, step)
    outs, surface = [], []
    for run in runs:
        level = out[run]
        if np.ptp(level) > 1e-6:
            raise spice.MeasureError(f"{path}: the output moved within one level")
        outs.append(float(level[0]))
        surface.append(average_sweep(gate[run], current[run], gates))
    outs = np.array(outs)
    if len(outs) < 4 or not np.all(np.diff(outs) > 0):
        raise spice.MeasureError(f"{path}: output levels {outs} are too few or out of order")
    grid = np.array(surface).T
    if not np.all(np.diff(grid, axis=0) > 0):
        raise spice.MeasureError(f"{path}: follower current does not rise with its gate everywhere")
    return RectBivariateSpline(gates, outs, grid), (gates[0], gates[-1]), (outs[0], outs[-1])


def read_amplifier(path, step=1e-3):
    """Amplifier current into the gate against its feedback input."""
    header, rows = spice.read_table(path)
    if header[-2:] != ["fb", "gate_a"]:
        raise spice.MeasureError(f"{path}: expected fb gate_a, found {header}")
    fb, current = rows[:, -2], rows[:, -1]
    grid = np.arange(fb.min() + step, fb.max() - step / 2, step)
    table = average_sweep(fb, current, grid)
    if not (table[0] > 0 > table[-1]):
        raise spice.MeasureError(f"{path}: amplifier current does not fall through zero as fb rises")
    return grid, table


def read_blocks(light, full):
    """Blocks of one corner from the run folders of the light and full operating points."""
    loads = spice.read_values(os.path.join(light["folder"], "loads.txt"),
                              ["ib_ea_a", "beta", "divider_a", "bleed_a"])
    if not light["load"] < full["load"]:
        raise spice.MeasureError("the light load is not below the full load")
    follower, gate_range, out_range = read_follower(os.path.join(light["folder"], "follower.txt"))
    fb, ea = read_amplifier(os.path.join(light["folder"], "amplifier.txt"))
    return Blocks(
        vref=light["vref_v"],
        beta=_positive("beta", loads["beta"]),
        g_divider=_positive("g_divider", loads["divider_a"] / light["out_v"]),
        bleed=_positive("bleed", loads["bleed_a"]),
        ib_ea=_positive("ib_ea", loads["ib_ea_a"]),
        gate_hold=light["gate_v"],
        fb_table=fb, ea_table=ea,
        follower=follower, gate_range=gate_range, out_range=out_range,
        light=read_point(light["folder"], light["load"], light["gate_v"], light["core_v"]),
        full=read_point(full["folder"], full["load"], full["gate_v"], full["core_v"]),
    )
