"""Small-signal loop: amplifier, held gate, native follower and the load block."""

import math

import control
import numpy as np

from model import spice
from post import NoFigure, stability_figures  # bench/ is on the path through model.spice

# load block of the benches
C_LOAD = 200e-12
R_ESR = 1.0
# estimated wiring between the core's output and the pin, as in the top level
R_STRAP = 0.31
C_ROUTE = 0.3e-12
C_FB_ROUTE = 20e-15
# the reference's source impedance in the benches, and what loads vref on
# chip: both routes and the filter's 11 MIM units of 1.79 pF
R_REFERENCE = 10e3
C_VREF = 15e-15 + 30e-15 + 11 * 1.79e-12

s = control.tf("s")


def follower_slopes(blocks, gate, out):
    """gm and gm + gmb + gds of the follower from its current surface."""
    gm = float(blocks.follower(gate, out, dx=1, grid=False))
    g_out = -float(blocks.follower(gate, out, dy=1, grid=False))
    return gm, g_out


def small_signal(blocks, load):
    """Every small-signal figure of the core at a load current."""
    from model.steady import operating_point
    gate, out = operating_point(blocks, load)
    figures = blocks.point(load)
    figures["gm"], figures["g_out"] = follower_slopes(blocks, gate, out)
    return figures


def pin_admittance(blocks):
    """The load block, the route and the divider at the pin."""
    return C_LOAD * s / (1 + R_ESR * C_LOAD * s) + C_ROUTE * s + blocks.g_divider


def external_admittance(blocks):
    """What the core's output drives through its strap."""
    y_pin = pin_admittance(blocks)
    return y_pin / (1 + R_STRAP * y_pin)


def loop_parts(blocks, figures):
    """Follower gain A_f, gate impedance Z_g and amplifier transconductance Gm.

    At the output, (gm + s Cgs)(vg - vo) - (gmb + gds) vo = Y_ext vo.
    At the gate, i_ea = (g_ea + s C_hold) vg + s Cgs (vg - vo), with C_hold = C_gate - Cgs.
    The follower's source-to-body capacitance is left out beside the 200 pF.
    """
    c_gs = figures["c_gs"]
    c_hold = figures["c_gate"] - c_gs
    follower = (figures["gm"] + c_gs * s) / (figures["g_out"] + c_gs * s + external_admittance(blocks))
    gate = 1 / (figures["g_ea"] + c_hold * s + c_gs * s * (1 - follower))
    amplifier = figures["gm_ea"] / (1 + s / (2 * math.pi * figures["pole_ea"]))
    return follower, gate, amplifier


def divider_resistance(blocks):
    """Thevenin resistance of the divider at fb: beta (1 - beta) R_total."""
    return blocks.beta * (1 - blocks.beta) / blocks.g_divider


def feedback(blocks, figures):
    """beta(s): the divider into the amplifier's input and the route at fb."""
    c_fb = figures.get("c_fb", 0.0) + C_FB_ROUTE
    return blocks.beta / (1 + divider_resistance(blocks) * c_fb * s)


def loop_gain(blocks, load):
    """T(s) = beta(s) Gm Z_g A_f / (1 + R_strap Y_pin), broken at the amplifier's feedback input.

    The divider senses the pin, past the strap from the core's output.
    """
    figures = small_signal(blocks, load)
    follower, gate, amplifier = loop_parts(blocks, figures)
    strap = 1 / (1 + R_STRAP * pin_admittance(blocks))
    return control.minreal(feedback(blocks, figures) * amplifier * gate * follower * strap, verbose=False)


def response(system, frequency):
    return np.asarray(system(2j * math.pi * np.asarray(frequency)), dtype=complex)


def margins(system, low=1.0, high=1e9, points=2000):
    """Phase margin and unity-gain frequency, read as the transistors' loop bench reads them."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    try:
        return stability_figures(frequency, response(system, frequency))
    except NoFigure as error:
        raise spice.MeasureError(f"model loop: {error}") from None
