"""Supply rejection: the drain, gate and bias paths into the held core, divided by 1 + T."""

import numpy as np

from model import loop

PATHS = {
    "drain": ("core", "out"),
    "gate": ("core", "gate"),
    "bias": ("bias", None),
}


def open_loop(blocks, load, frequency, paths=("drain", "gate", "bias")):
    """Pin voltage per volt of rail with the amplifier's input held, for the chosen paths.

    Gate:   -(g_ea + s C_gate) vg + s Cgs vo + i_gate = 0
    Output: (gm + s Cgs) vg - (g_out + s Cgs) vo + i_out = Y_ext vo
    The injected currents i_gate and i_out are those the block runs found at the held nodes.
    """
    figures = loop.small_signal(blocks, load)
    point = blocks.full if load >= (blocks.light.load + blocks.full.load) / 2 else blocks.light
    if not np.allclose(frequency, point.frequency):
        raise ValueError("supply paths are known only at the block runs' frequencies")
    i_gate = np.zeros(len(frequency), dtype=complex)
    i_out = np.zeros(len(frequency), dtype=complex)
    for path in paths:
        rail, node = PATHS[path]
        if node in (None, "gate"):
            i_gate += point.supply_gate[rail]
        if node in (None, "out"):
            i_out += point.supply_out[rail]
    s = 2j * np.pi * frequency
    y_gate = figures["g_ea"] + s * figures["c_gate"]
    y_out = figures["g_out"] + s * figures["c_gs"] + loop.response(loop.external_admittance(blocks), frequency)
    forward = figures["gm"] + s * figures["c_gs"]
    back = s * figures["c_gs"]
    # vg = (back vo + i_gate) / y_gate, put into the output's equation
    out = (i_out + forward * i_gate / y_gate) / (y_out - forward * back / y_gate)
    y_pin = loop.response(loop.pin_admittance(blocks), frequency)
    return out / (1 + loop.R_STRAP * y_pin)


def closed_loop(blocks, load, frequency, paths=("drain", "gate", "bias")):
    gain = loop.response(loop.loop_gain(blocks, load), frequency)
    return open_loop(blocks, load, frequency, paths) / (1 + gain)


def rejection_db(blocks, load, frequency, paths=("drain", "gate", "bias")):
    return -20 * np.log10(np.abs(closed_loop(blocks, load, frequency, paths)))
