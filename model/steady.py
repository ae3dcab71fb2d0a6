"""DC state of the regulator from the block tables: the amplifier balanced, the follower carrying the load."""

import numpy as np
from scipy.optimize import fsolve

from model import spice
from model.loop import R_STRAP


def amplifier_current(blocks, fb):
    """Amplifier current into the gate at its table's gate voltage."""
    return float(np.interp(fb, blocks.fb_table, blocks.ea_table))


def pin_voltage(blocks, out, current):
    return out - R_STRAP * current


def operating_point(blocks, load, resistance=None):
    """Gate and core output with a load current at the pin, or a load resistance when given."""
    if not blocks.ea_table[0] > 0 > blocks.ea_table[-1]:
        raise spice.MeasureError("the amplifier current does not fall as fb rises, so the loop is not negative")
    where = f"{load:g} A" if resistance is None else f"{resistance:g} ohm"

    def residual(state):
        gate, out = state
        current = blocks.follower_current(gate, out)
        pin = pin_voltage(blocks, out, current)
        sink = pin / resistance if resistance else load
        balance = amplifier_current(blocks, blocks.beta * pin) - blocks.point(
            min(max(sink, blocks.light.load), blocks.full.load))["g_ea"] * (gate - blocks.gate_hold)
        return [balance * 1e6, (current - sink - blocks.g_divider * pin - blocks.bleed) * 1e3]

    start = [blocks.light.gate, blocks.light.out]
    state, _, found, message = fsolve(residual, start, full_output=True)
    if found != 1 or max(abs(value) for value in residual(state)) > 1e-6:
        raise spice.MeasureError(f"no operating point at {where}: {message}")
    gate, out = (float(value) for value in state)
    if not (blocks.gate_range[0] < gate < blocks.gate_range[1] and blocks.out_range[0] < out < blocks.out_range[1]):
        raise spice.MeasureError(f"operating point {gate:.3f} V, {out:.3f} V lies outside the follower table")
    return gate, out
