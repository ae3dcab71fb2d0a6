"""Supply rejection: the drain, gate, bias and input paths into the held core, divided by 1 + T."""

import numpy as np

from model import loop

# each path: the rail it starts from and the held node its current enters
PATHS = {
    "drain": [("core", "out")],
    "gate": [("core", "gate")],
    "bias": [("bias", "gate"), ("bias", "out")],
    "input": [("core", "fb"), ("core", "ref"), ("bias", "fb"), ("bias", "ref")],
}
ALL = tuple(PATHS)


def injected(point, paths, node, size):
    """Sum of the currents that the chosen paths put into one held node, per volt of rail."""
    table = {"gate": point.supply_gate, "out": point.supply_out, "fb": point.supply_fb, "ref": point.supply_ref}[node]
    current = np.zeros(size, dtype=complex)
    for path in paths:
        for rail, into in PATHS[path]:
            if into == node and table is not None:
                current += table[rail]
    return current


def open_loop(blocks, load, frequency, paths=ALL):
    """Pin voltage per volt of rail with the loop broken at the amplifier's feedback input.

    Gate:   -(g_ea + s C_gate) vg + s Cgs vo + i_gate + Gm (v_ref - v_fb) = 0
    Output: (gm + s Cgs) vg - (g_out + s Cgs) vo + i_out = Y_ext vo
    with v_ref = i_ref Z_ref and v_fb = i_fb Z_fb, the input currents through the
    reference's and the divider's source impedances. The injected currents are
    those the block runs found at the held nodes.
    """
    figures = loop.small_signal(blocks, load)
    point = blocks.full if load >= (blocks.light.load + blocks.full.load) / 2 else blocks.light
    if not np.allclose(frequency, point.frequency):
        raise ValueError("supply paths are known only at the block runs' frequencies")
    size = len(frequency)
    s = 2j * np.pi * frequency

    r_fb = loop.divider_resistance(blocks)
    z_fb = r_fb / (1 + s * r_fb * (figures["c_fb"] + loop.C_FB_ROUTE))
    z_ref = loop.R_REFERENCE / (1 + s * loop.R_REFERENCE * loop.C_VREF)
    v_input = injected(point, paths, "ref", size) * z_ref - injected(point, paths, "fb", size) * z_fb
    amplifier = figures["gm_ea"] / (1 + s / (2 * np.pi * figures["pole_ea"]))
    i_gate = injected(point, paths, "gate", size) + amplifier * v_input
    i_out = injected(point, paths, "out", size)

    y_gate = figures["g_ea"] + s * figures["c_gate"]
    y_out = figures["g_out"] + s * figures["c_gs"] + loop.response(loop.external_admittance(blocks), frequency)
    forward = figures["gm"] + s * figures["c_gs"]
    back = s * figures["c_gs"]
    # vg = (back vo + i_gate) / y_gate, put into the output's equation
    out = (i_out + forward * i_gate / y_gate) / (y_out - forward * back / y_gate)
    y_pin = loop.response(loop.pin_admittance(blocks), frequency)
    return out / (1 + loop.R_STRAP * y_pin)


def closed_loop(blocks, load, frequency, paths=ALL):
    gain = loop.response(loop.loop_gain(blocks, load), frequency)
    return open_loop(blocks, load, frequency, paths) / (1 + gain)


def rejection_db(blocks, load, frequency, paths=ALL):
    return -20 * np.log10(np.abs(closed_loop(blocks, load, frequency, paths)))
