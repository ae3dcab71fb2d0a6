"""Load step: the follower's table, its gate held by Cg against Cgs, and the loop's recovery."""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from model import spice
from model.loop import C_FB_ROUTE, C_LOAD, R_ESR, R_STRAP, divider_resistance
from model.steady import amplifier_current, operating_point

# load block of the transient bench: a base resistor and a 9.5 mA step with 10 ns edges
R_BASE = 3.6e3
STEP = 9.5e-3
EDGE = 10e-9
STEP_ON = 30e-6
STEP_OFF = 40e-6
RUN_START = 29e-6
RUN_END = 50e-6


def step_current(time, step=STEP):
    """The bench's pwl, 0 to the step (9.5 mA) in 10 ns at 30 us and back in 10 ns at 40 us."""
    rise = np.clip((time - STEP_ON) / EDGE, 0.0, 1.0)
    fall = np.clip((time - STEP_OFF) / EDGE, 0.0, 1.0)
    return step * (rise - fall)


def pin_voltage(blocks, out, cap, sink):
    """The pin between the strap and the load block, which holds no charge of its own."""
    conductance = 1 / R_STRAP + 1 / R_ESR + 1 / R_BASE + blocks.g_divider
    return (out / R_STRAP + cap / R_ESR - blocks.bleed - sink) / conductance


def derivatives(blocks, time, state, scale=1.0, step=STEP):
    """d/dt of (gate, out, cap, amplifier current, fb).

    Gate:   C_gate dvg/dt - Cgs dvo/dt = i_ea - g_ea (vg - vg0)
    Output: Cgs (dvg/dt - dvo/dt) = (vo - vp)/R_strap - I_f(vg, vo)
    Load:   C_L dvc/dt = (vp - vc)/R_esr
    Feedback: R_th C_fb dvfb/dt = beta vp - vfb, the divider behind its Thevenin resistance.
    Amplifier: i_ea follows its table I_ea(vfb) through its pole.
    """
    gate, out, cap, amplifier, fb = state
    pin = pin_voltage(blocks, out, cap, step_current(time, step))
    current = blocks.follower_current(gate, out)
    point = blocks.point(min(max(current, blocks.light.load), blocks.full.load))
    c_gate, c_gs = scale * point["c_gate"], point["c_gs"]
    gate_net = amplifier - point["g_ea"] * (gate - blocks.gate_hold)
    out_net = (out - pin) / R_STRAP - current
    # solve [[C_gate, -Cgs], [Cgs, -Cgs]] [dvg, dvo] = [gate_net, out_net]
    determinant = -c_gate * c_gs + c_gs * c_gs
    d_gate = (-c_gs * gate_net + c_gs * out_net) / determinant
    d_out = (c_gate * out_net - c_gs * gate_net) / determinant
    d_cap = (pin - cap) / (R_ESR * C_LOAD)
    tau = 1 / (2 * math.pi * point["pole_ea"])
    d_amplifier = (amplifier_current(blocks, fb) - amplifier) / tau
    d_fb = (blocks.beta * pin - fb) / (divider_resistance(blocks) * (point["c_fb"] + C_FB_ROUTE))
    return [d_gate, d_out, d_cap, d_amplifier, d_fb]


def held_gate_drop(blocks, step=STEP):
    """The pin's drop when the follower alone carries the step with its gate held at its settled light-load value.

    Only the follower's table, the strap and the load block enter: I_f(v_g0, v_o) = v_p / R_base + step
    + G_div v_p + I_bleed with v_p = v_o - R_strap I_f. What the droop adds to it, the loop sets.
    """
    gate, out = operating_point(blocks, None, resistance=R_BASE)

    def pin(out):
        return out - R_STRAP * blocks.follower_current(gate, out)

    def residual(out):
        level = pin(out)
        return blocks.follower_current(gate, out) - (level / R_BASE + step + blocks.g_divider * level + blocks.bleed)

    low, high = blocks.out_range
    if not residual(low) > 0 > residual(high):
        raise spice.MeasureError(f"the follower's table from {low:.3f} to {high:.3f} V can't carry the step "
                                 f"with its gate held at {gate:.3f} V")
    return pin(out) - pin(brentq(residual, low, high, xtol=1e-9))


def load_step(blocks, scale=1.0, step=STEP):
    """Time and pin voltage through a step of the base load and its release, from the settled light load."""
    gate, out = operating_point(blocks, None, resistance=R_BASE)
    pin = pin_voltage(blocks, out, out - R_STRAP * blocks.follower_current(gate, out), 0.0)
    # the cap sits at the pin once settled; one more pass puts the strap drop right
    pin = pin_voltage(blocks, out, pin, 0.0)
    state = [gate, out, pin, amplifier_current(blocks, blocks.beta * pin), blocks.beta * pin]

    # fine steps round each edge, coarser while the loop settles
    segments = [(RUN_START, STEP_ON, 50e-9)]
    for edge, end in ((STEP_ON, STEP_OFF), (STEP_OFF, RUN_END)):
        segments += [(edge, edge + EDGE, 0.5e-9), (edge + EDGE, edge + 1e-6, 2e-9), (edge + 1e-6, end, 50e-9)]
    times, pins = [], []
    for start, stop, largest in segments:
        solution = solve_ivp(lambda t, y: derivatives(blocks, t, y, scale, step), (start, stop), state,
                             method="Radau", max_step=largest, rtol=1e-6, atol=[1e-7, 1e-7, 1e-7, 1e-12, 1e-7])
        if not solution.success:
            raise spice.MeasureError(f"load step: the solver stopped at {solution.t[-1]:.4g} s: "
                                     f"{solution.message}")
        state = solution.y[:, -1]
        for time, (gate, out, cap, _, _) in zip(solution.t, solution.y.T):
            times.append(time)
            pins.append(pin_voltage(blocks, out, cap, step_current(time, step)))
    return np.array(times), np.array(pins)
