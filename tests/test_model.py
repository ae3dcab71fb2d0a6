import math
import os
import re
import sys
import types

import numpy as np
import pytest
from scipy.interpolate import RectBivariateSpline

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench, errors, loop, noise, psrr, spice, steady, step  # noqa: E402
from model.blocks import Blocks, Point, read_amplifier, read_blocks, read_follower, read_point  # noqa: E402
from post import recovery_figures, transient_figures  # noqa: E402

# Synthetic core
SLOPE = 1.3
THERMAL = 0.02585        # V, kT/q near 27 C
VREF = 1.2
BETA = 2 / 3
LIGHT = 0.5e-3
FULL = 10e-3
OVERDRIVE = 0.3          # V, gate above output where the follower carries LIGHT
FREQUENCY = np.logspace(1, 9, 161)


def follower_law(gate, out, slope=SLOPE):
    return LIGHT * np.exp((gate - out - OVERDRIVE) / (slope * THERMAL))


def follower_surface(slope=SLOPE):
    gates = np.arange(1.9, 2.4001, 0.005)
    outs = np.arange(1.4, 1.9501, 0.005)
    grid_gate, grid_out = np.meshgrid(gates, outs, indexing="ij")
    surface = RectBivariateSpline(gates, outs, follower_law(grid_gate, grid_out, slope))
    return surface, (gates[0], gates[-1]), (outs[0], outs[-1])


def lumped_point(load, slope, figures):
    out = 1.8 + loop.R_STRAP * load
    gate = out + OVERDRIVE + slope * THERMAL * math.log(load / LIGHT)
    gm = load / (slope * THERMAL)
    zero = np.zeros(len(FREQUENCY), dtype=complex)
    return Point(load=load, gate=gate, out=out, gm=gm, g_out=gm, frequency=FREQUENCY,
                 supply_gate={"core": zero.copy(), "bias": zero.copy()},
                 supply_out={"core": zero.copy(), "bias": zero.copy()},
                 noise_ea=np.zeros(len(FREQUENCY)), **figures)


def synthetic_blocks(slope=SLOPE, table_sign=1.0, table_peak=20e-9, g_divider=1e-6, **overrides):
    """Exponential follower, tanh amplifier and the same lumped figures at both loads."""
    figures = dict(gm_ea=100e-6, pole_ea=100e6, g_ea=10e-9, c_gate=20e-12, c_gs=5e-12)
    figures.update(overrides)
    surface, gate_range, out_range = follower_surface(slope)
    fb = np.arange(1.0, 1.4001, 1e-3)
    light = lumped_point(LIGHT, slope, figures)
    return Blocks(vref=VREF, beta=BETA, g_divider=g_divider, bleed=0.0, ib_ea=10e-6,
                  gate_hold=light.gate, fb_table=fb,
                  ea_table=-table_sign * table_peak * np.tanh((fb - VREF) / 10e-3),
                  follower=surface, gate_range=gate_range, out_range=out_range,
                  light=light, full=lumped_point(FULL, slope, figures))


def node_parts(blocks, load):
    """Small-signal figures, then s, the pin admittance, the strap division and beta(s) from the load block.

    beta(s) is the divider's ratio behind its Thevenin resistance beta (1 - beta) R
    into the amplifier's input and the route at fb.
    """
    figures = loop.small_signal(blocks, load)
    s = 2j * math.pi * FREQUENCY
    y_pin = loop.C_LOAD * s / (1 + loop.R_ESR * loop.C_LOAD * s) + loop.C_ROUTE * s + blocks.g_divider
    strap = 1 / (1 + loop.R_STRAP * y_pin)
    thevenin = BETA * (1 - BETA) / blocks.g_divider
    beta = BETA / (1 + s * thevenin * (figures["c_fb"] + loop.C_FB_ROUTE))
    return figures, s, y_pin, strap, beta


# Loop margins

def test_one_pole_margin_in_closed_form():
    gain, pole = 10.0, 2 * math.pi * 10e3
    unity = pole * math.sqrt(gain ** 2 - 1)
    figures = loop.margins(gain / (1 + loop.s / pole))
    assert figures["ugf_hz"] == pytest.approx(unity / (2 * math.pi), rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(unity / pole)), abs=0.1)
    assert "gm_db" not in figures


@pytest.mark.parametrize("second_hz", [1e6, 2e6])
def test_two_pole_margin_in_closed_form(second_hz):
    gain, first, second = 1000.0, 2 * math.pi * 1e3, 2 * math.pi * second_hz
    # |T| = 1 is a quadratic in w^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    figures = loop.margins(gain / ((1 + loop.s / first) * (1 + loop.s / second)))
    assert figures["ugf_hz"] == pytest.approx(unity / (2 * math.pi), rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.1)


def test_three_pole_gain_margin_in_closed_form():
    # the phase reaches -180 at w = p tan(60), where |T| = A0 / 8
    gain, pole = 4.0, 2 * math.pi * 1e5
    unity = pole * math.sqrt(gain ** (2 / 3) - 1)
    figures = loop.margins(gain / (1 + loop.s / pole) ** 3)
    assert figures["gm_db"] == pytest.approx(20 * math.log10(8 / gain), abs=0.05)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(unity / pole)), abs=0.1)


def test_margins_refuse_positive_feedback():
    with pytest.raises(spice.MeasureError):
        loop.margins(-1000 / (1 + loop.s / 1e3))


# Loop of the synthetic core

def test_half_the_gate_capacitance_doubles_the_unity_gain_frequency():
    # above the gate pole T = beta gm_ea A_f / (s (C_gate - Cgs)), with A_f near 1
    c_gate, c_gs, gm_ea = 50e-12, 0.5e-12, 100e-6
    nominal = loop.margins(loop.loop_gain(synthetic_blocks(c_gate=c_gate, c_gs=c_gs), 2e-3))
    halved = loop.margins(loop.loop_gain(synthetic_blocks(c_gate=c_gate / 2, c_gs=c_gs), 2e-3))
    assert nominal["ugf_hz"] == pytest.approx(BETA * gm_ea / (2 * math.pi * (c_gate - c_gs)), rel=0.02)
    assert halved["ugf_hz"] / nominal["ugf_hz"] == pytest.approx(2, rel=0.02)


def test_amplifier_of_the_wrong_sign_gives_no_margin():
    blocks = synthetic_blocks(gm_ea=-100e-6)
    with pytest.raises(spice.MeasureError):
        loop.margins(loop.loop_gain(blocks, 2e-3))


def test_amplifier_table_of_the_wrong_sign_gives_no_operating_point():
    with pytest.raises(spice.MeasureError):
        steady.operating_point(synthetic_blocks(table_sign=-1.0), LIGHT)


def test_load_resistance_with_no_balance_gives_measure_error():
    blocks = synthetic_blocks()
    blocks.ea_table = np.abs(blocks.ea_table) + 1e-9
    with pytest.raises(spice.MeasureError):
        steady.operating_point(blocks, None, resistance=step.R_BASE)


def test_follower_slopes_of_the_exponential_law():
    blocks = synthetic_blocks()
    gm, g_out = loop.follower_slopes(blocks, 2.1, 1.8)
    assert gm == pytest.approx(LIGHT / (SLOPE * THERMAL), rel=1e-3)
    assert g_out == pytest.approx(gm, rel=1e-3)


def test_loop_gain_from_the_node_equations():
    blocks = synthetic_blocks()
    figures, s, y_pin, strap, beta = node_parts(blocks, FULL)
    follower = (figures["gm"] + s * figures["c_gs"]) / (figures["g_out"] + s * figures["c_gs"] + y_pin * strap)
    gate = 1 / (figures["g_ea"] + s * figures["c_gate"] - s * figures["c_gs"] * follower)
    amplifier = figures["gm_ea"] / (1 + s / (2 * math.pi * figures["pole_ea"]))
    expected = beta * amplifier * gate * follower * strap
    gain = loop.response(loop.loop_gain(blocks, FULL), FREQUENCY)
    np.testing.assert_allclose(gain, expected, rtol=1e-6)


# Load step

@pytest.mark.parametrize("c_gs", [2e-12, 8e-12])
def test_droop_of_an_exponential_follower_with_its_gate_held(c_gs):
    """A slow amplifier leaves the gate held by C_gate against Cgs through the edge.

    The follower then needs n UT ln(10 mA / 0.5 mA) more Vgs, the gate follows the
    output by Cgs / C_gate, and the strap adds its drop.
    """
    c_gate = 20e-12
    blocks = synthetic_blocks(c_gate=c_gate, c_gs=c_gs)
    expected = (SLOPE * THERMAL * math.log(FULL / LIGHT) / (1 - c_gs / c_gate)
                + loop.R_STRAP * step.STEP)
    time, pin = step.load_step(blocks)
    figures = transient_figures(time, pin, np.full_like(time, VREF))
    before = pin[(time > step.STEP_ON - 0.5e-6) & (time < step.STEP_ON)].mean()
    held = pin[(time > step.STEP_ON + 0.1e-6) & (time < step.STEP_ON + 0.3e-6)].mean()
    assert figures["droop_mv"] == pytest.approx(1000 * expected, rel=0.03)
    assert before - held == pytest.approx(expected, rel=0.03)


def test_droop_check_fails_with_twice_the_slope_factor():
    c_gate, c_gs = 20e-12, 5e-12
    expected = (SLOPE * THERMAL * math.log(FULL / LIGHT) / (1 - c_gs / c_gate)
                + loop.R_STRAP * step.STEP)
    time, pin = step.load_step(synthetic_blocks(slope=2 * SLOPE, c_gate=c_gate, c_gs=c_gs))
    droop = transient_figures(time, pin, np.full_like(time, VREF))["droop_mv"]
    assert droop != pytest.approx(1000 * expected, rel=0.03)
    assert droop / (1000 * expected) == pytest.approx(2, rel=0.05)


def linear_amplifier(blocks, transconductance):
    """The amplifier's table made a straight line through vref, so that it never slews."""
    blocks.ea_table = -transconductance * (blocks.fb_table - VREF)
    return blocks


def step_figures(blocks):
    time, pin = step.load_step(blocks)
    reference = np.full_like(time, VREF)
    return transient_figures(time, pin, reference)["droop_mv"], recovery_figures(time, pin, reference)["recovery_us"]


@pytest.mark.parametrize("transconductance, c_gate", [(20e-6, 20e-12), (40e-6, 20e-12), (60e-6, 40e-12)])
def test_recovery_of_a_linear_amplifier_on_the_held_gate(transconductance, c_gate):
    """With the follower carrying the full load, the output follows the gate, which

    (C_gate - Cgs) dvg/dt = -G beta e takes back as exp(-t / tau), tau = (C_gate - Cgs) / (G beta),
    so the droop falls to 10 mV after tau ln(droop / 10 mV).
    """
    c_gs = 5e-12
    blocks = linear_amplifier(synthetic_blocks(c_gate=c_gate, c_gs=c_gs), transconductance)
    droop, recovery = step_figures(blocks)
    tau = (c_gate - c_gs) / (transconductance * BETA)
    assert recovery == pytest.approx(1e6 * tau * math.log(droop / 10), rel=0.01)


def test_recovery_doubles_with_half_the_amplifier():
    fast = step_figures(linear_amplifier(synthetic_blocks(c_gate=20e-12, c_gs=5e-12), 40e-6))
    slow = step_figures(linear_amplifier(synthetic_blocks(c_gate=20e-12, c_gs=5e-12), 20e-6))
    assert slow[0] == pytest.approx(fast[0], rel=0.01)
    assert slow[1] / fast[1] == pytest.approx(2, rel=0.01)


def held_drop_of_the_exponential_law(blocks, slope=SLOPE):
    """n UT ln(I_full / I_light) + R_strap (I_full - I_light), the full current found by fixed-point iteration."""
    gate, out = steady.operating_point(blocks, None, resistance=step.R_BASE)
    light = blocks.follower_current(gate, out)
    drop = 0.0
    for _ in range(50):
        pin = out - loop.R_STRAP * light - drop
        full = pin / step.R_BASE + step.STEP + blocks.g_divider * pin + blocks.bleed
        drop = slope * THERMAL * math.log(full / light) + loop.R_STRAP * (full - light)
    return drop


@pytest.mark.parametrize("slope", [SLOPE, 2 * SLOPE])
def test_held_gate_drop_of_an_exponential_follower(slope):
    blocks = synthetic_blocks(slope=slope)
    expected = held_drop_of_the_exponential_law(blocks, slope)
    assert step.held_gate_drop(blocks) == pytest.approx(expected, rel=2e-3)
    # about n UT ln 20 and the strap's 3 mV, so twice the slope gives nearly twice the drop
    assert expected == pytest.approx(slope * THERMAL * math.log(20) + loop.R_STRAP * step.STEP, rel=0.01)


def test_held_gate_drop_is_nothing_without_a_step():
    assert step.held_gate_drop(synthetic_blocks(), step=0.0) == pytest.approx(0.0, abs=1e-6)


def test_held_gate_drop_is_under_the_droop_by_the_gate_coupling():
    # with a slow amplifier the droop is the held drop with the gate pulled down by Cgs / C_gate
    blocks = synthetic_blocks(c_gate=20e-12, c_gs=5e-12)
    time, pin = step.load_step(linear_amplifier(blocks, 0.2e-6))
    droop = transient_figures(time, pin, np.full_like(time, VREF))["droop_mv"]
    held = step.held_gate_drop(blocks)
    assert 1000 * (held - loop.R_STRAP * step.STEP) / (1 - 5 / 20) + 1000 * loop.R_STRAP * step.STEP == \
        pytest.approx(droop, rel=0.03)


def test_held_gate_drop_refuses_a_step_beyond_the_table():
    # with the output no lower than 1.75 V the held gate gives at most about 2.2 mA
    blocks = synthetic_blocks()
    blocks.out_range = (1.75, blocks.out_range[1])
    with pytest.raises(spice.MeasureError, match="can't carry"):
        step.held_gate_drop(blocks)


# Supply rejection

def test_output_injection_without_loop_gain():
    blocks = synthetic_blocks(gm_ea=0.0, c_gs=0.0)
    injected = 2e-3
    blocks.full.supply_out["core"][:] = injected
    y_pin = node_parts(blocks, FULL)[2]
    gate, out = steady.operating_point(blocks, FULL)
    g_out = blocks.follower_current(gate, out) / (SLOPE * THERMAL)
    # i = g_out vo + Y_pin vp with vo = vp (1 + R_strap Y_pin)
    expected = injected / (y_pin + g_out * (1 + loop.R_STRAP * y_pin))
    np.testing.assert_allclose(psrr.open_loop(blocks, FULL, FREQUENCY), expected, rtol=1e-3)
    np.testing.assert_allclose(psrr.closed_loop(blocks, FULL, FREQUENCY), expected, rtol=1e-3)


def injected_blocks():
    blocks = synthetic_blocks()
    blocks.full.supply_out["core"][:] = 2e-3 * (1 + 1j * FREQUENCY / 1e6)
    blocks.full.supply_gate["core"][:] = 1e-6 * (1j * FREQUENCY / 1e5)
    blocks.full.supply_gate["bias"][:] = 3e-7
    return blocks


def node_solution(blocks, load):
    """Pin voltage from the gate and output equations with the amplifier driven by beta v_pin.

    Gate:   -(g_ea + s C_gate) vg + (s Cgs - Gm beta(s) H) vo + i_gate = 0
    Output: (gm + s Cgs) vg - (g_out + s Cgs + Y_ext) vo + i_out = 0
    with H = 1 / (1 + R_strap Y_pin) from the core output to the pin.
    """
    figures, s, y_pin, strap, beta = node_parts(blocks, load)
    point = blocks.full
    i_gate = point.supply_gate["core"] + point.supply_gate["bias"]
    i_out = point.supply_out["core"] + point.supply_out["bias"]
    amplifier = figures["gm_ea"] / (1 + s / (2 * math.pi * figures["pole_ea"]))
    pins = []
    for index in range(len(FREQUENCY)):
        matrix = np.array([
            [-(figures["g_ea"] + s[index] * figures["c_gate"]),
             s[index] * figures["c_gs"] - amplifier[index] * beta[index] * strap[index]],
            [figures["gm"] + s[index] * figures["c_gs"],
             -(figures["g_out"] + s[index] * figures["c_gs"] + y_pin[index] * strap[index])],
        ])
        out = np.linalg.solve(matrix, [-i_gate[index], -i_out[index]])[1]
        pins.append(strap[index] * out)
    return np.array(pins)


def test_closed_loop_divides_by_one_plus_loop_gain():
    blocks = injected_blocks()
    gain = loop.response(loop.loop_gain(blocks, FULL), FREQUENCY)
    np.testing.assert_allclose(psrr.closed_loop(blocks, FULL, FREQUENCY),
                               psrr.open_loop(blocks, FULL, FREQUENCY) / (1 + gain), rtol=1e-9)


def test_closed_loop_solves_the_node_equations_without_a_strap(monkeypatch):
    monkeypatch.setattr(loop, "R_STRAP", 0.0)
    blocks = injected_blocks()
    np.testing.assert_allclose(psrr.closed_loop(blocks, FULL, FREQUENCY), node_solution(blocks, FULL),
                               rtol=1e-6)


def test_closed_loop_solves_the_node_equations():
    blocks = injected_blocks()
    np.testing.assert_allclose(psrr.closed_loop(blocks, FULL, FREQUENCY), node_solution(blocks, FULL),
                               rtol=1e-6)


# Noise

def test_divider_density_of_a_known_resistor():
    # 90 kohm with beta = 2/3 is 30 kohm over 60 kohm, 20 kohm at fb
    blocks = synthetic_blocks(g_divider=1 / 90e3)
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 20e3)
    assert noise.divider_density(blocks, 27.0) == pytest.approx(expected, rel=1e-9)


# Output error

def linear_sweep(crossing, sign=1.0):
    fb = np.linspace(1.1, 1.3, 201)
    return fb, -sign * 1e-4 * (fb - crossing)


@pytest.mark.parametrize("shift", [1.5e-3, -1.5e-3])
def test_offset_of_a_linear_sweep(shift):
    fb, current = linear_sweep(VREF + shift)
    assert errors.offset(fb, current, VREF) == pytest.approx(shift, abs=1e-9)


def test_offset_refuses_a_sweep_of_the_wrong_sign():
    fb, current = linear_sweep(VREF + 1.5e-3, sign=-1.0)
    with pytest.raises(spice.MeasureError):
        errors.offset(fb, current, VREF)


def test_offset_refuses_a_sweep_that_does_not_cross():
    fb, current = linear_sweep(1.35)
    with pytest.raises(spice.MeasureError):
        errors.offset(fb, current, VREF)


@pytest.mark.parametrize("offset_v, ratio, expected", [
    (1.2e-3, 1.0, 0.1),
    (0.0, 1.002, 100 * (1 / 1.002 - 1)),
    (-1.2e-3, 0.998, 100 * (0.999 / 0.998 - 1)),
])
def test_output_error_of_known_offset_and_ratio(offset_v, ratio, expected):
    assert errors.output_error_pct(BETA, offset_v, BETA * ratio, VREF) == pytest.approx(expected, rel=1e-9)


def test_sigma_of_two_offsets():
    figures = errors.sigma_error_pct([-1e-3, 1e-3], [BETA, BETA], BETA, VREF)
    assert figures["offset_sigma_mv"] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert figures["error_sigma_pct"] == pytest.approx(100 * math.sqrt(2) * 1e-3 / VREF, rel=1e-9)
    assert figures["ratio_sigma_pct"] == pytest.approx(0, abs=1e-12)


# Bench figures

NOISE_FREQUENCY = np.linspace(10, 1e6, 1001)

@pytest.fixture
def bench_parts(monkeypatch):
    """model_figures with every part it calls replaced by a known answer."""
    margins = {}
    monkeypatch.setattr(step, "load_step", lambda blocks: (np.zeros(2), np.zeros(2)))
    monkeypatch.setattr(bench, "transient_figures",
                        lambda *args: {"droop_mv": 100.0, "release_mv": 90.0, "peak_v": 1.9, "error_pct": 0.1})
    monkeypatch.setattr(bench, "recovery_figures", lambda *args: {"recovery_us": 0.4})
    monkeypatch.setattr(step, "held_gate_drop", lambda blocks: 0.08)
    monkeypatch.setattr(loop, "loop_gain", lambda blocks, load: load)
    monkeypatch.setattr(loop, "margins", lambda load: margins[load])
    monkeypatch.setattr(psrr, "rejection_db", lambda blocks, load, frequency: 60 - 10 * np.log10(frequency))
    monkeypatch.setattr(noise, "output_density",
                        lambda blocks, load, temperature: (NOISE_FREQUENCY, np.full(len(NOISE_FREQUENCY), 100e-9)))
    monkeypatch.setattr(errors, "regulation", lambda blocks: (-2e-5, 1e-4))
    blocks = types.SimpleNamespace(vref=VREF, light=types.SimpleNamespace(load=LIGHT),
                                   full=types.SimpleNamespace(load=FULL, frequency=FREQUENCY))
    return blocks, margins


@pytest.mark.parametrize("phase_margins", [(60.0, 70.0, 80.0), (80.0, 70.0, 60.0), (70.0, 55.0, 80.0)])
def test_bench_keeps_the_least_phase_margin_with_its_own_frequency(bench_parts, phase_margins):
    blocks, margins = bench_parts
    for index, (load, margin) in enumerate(zip(bench.LOADS, phase_margins)):
        margins[load] = {"pm_deg": margin, "ugf_hz": 1e6 * (index + 1)}
    figures = bench.model_figures(blocks, 27.0)
    worst = int(np.argmin(phase_margins))
    assert figures["model_pm_deg"] == min(phase_margins)
    assert figures["model_ugf_hz"] == 1e6 * (worst + 1)


def test_bench_noise_and_rejection_of_known_curves(bench_parts):
    blocks, margins = bench_parts
    for load in bench.LOADS:
        margins[load] = {"pm_deg": 70.0, "ugf_hz": 1e6}
    figures = bench.model_figures(blocks, 27.0)
    # 100 nV/rtHz from 10 Hz to 1 MHz, and 60 dB less 10 dB a decade read at 1 MHz
    assert figures["model_noise_uv"] == pytest.approx(100e-3 * math.sqrt(1e6 - 10), rel=1e-9)
    assert figures["model_psrr_1mhz_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["model_load_regulation_mv"] == pytest.approx(-0.02, rel=1e-9)
    assert figures["model_line_regulation_mv_per_v"] == pytest.approx(0.1, rel=1e-9)


# Block files

def write_rows(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_ac(path, gate_a, out_a, fb_a=0, ref_a=0):
    columns = [np.broadcast_to(np.asarray(value, dtype=complex), FREQUENCY.shape)
               for value in (gate_a, out_a, fb_a, ref_a)]
    names = ["frequency"]
    values = [FREQUENCY]
    for name, column in zip(("gate_a", "out_a", "fb_a", "ref_a"), columns):
        names += [name, name]
        values += [column.real, column.imag]
    write_rows(path, names, values)


POINT_FIGURES = dict(gm_ea=3e-4, pole_ea=2e6, g_ea=5e-8, c_gate=40e-12, c_gs=6e-12, gm=1.5e-2, g_out=1.6e-2,
                     c_fb=0.4e-12)


def write_point(folder, figures=POINT_FIGURES):
    os.makedirs(folder, exist_ok=True)
    s = 2j * math.pi * FREQUENCY
    write_ac(os.path.join(folder, "ac_fb.txt"), -figures["gm_ea"] / (1 + s / (2 * math.pi * figures["pole_ea"])), 0,
             -s * figures["c_fb"])
    write_ac(os.path.join(folder, "ac_gate.txt"), -(figures["g_ea"] + s * figures["c_gate"]),
             figures["gm"] + s * figures["c_gs"])
    write_ac(os.path.join(folder, "ac_out.txt"), s * figures["c_gs"], -(figures["g_out"] + s * figures["c_gs"]))
    write_ac(os.path.join(folder, "ac_core_supply.txt"), 1e-10, -5e-4)
    write_ac(os.path.join(folder, "ac_bias_supply.txt"), -5e-10, 5e-6)
    write_rows(os.path.join(folder, "noise.txt"), ["frequency", "inoise_spectrum"],
               [FREQUENCY, 1e-7 * np.ones(len(FREQUENCY))])


FOLLOWER_OUTS = np.arange(1.7, 1.9001, 0.01)


def write_follower(path, current=follower_law):
    up = np.arange(2.0, 2.3001, 0.002)
    gate = np.concatenate([up, up[-2::-1]])
    time = 1e-9 * np.arange(len(gate))
    rows = [[], [], [], []]
    for out in FOLLOWER_OUTS:
        for column, values in zip(rows, (time, gate, np.full(len(gate), out), current(gate, out))):
            column.extend(values)
    write_rows(path, ["time", "gate", "out", "out_a"], rows)


def write_amplifier(path, slope=-1e-4, lag=0.0):
    up = np.arange(1.1, 1.3001, 1e-3)
    fb = np.concatenate([up, up[-2::-1]])
    # the current lags the sweep by the same amount both ways
    delay = np.concatenate([np.full(len(up), lag), np.full(len(up) - 1, -lag)])
    write_rows(path, ["time", "fb", "gate_a"], [1e-9 * np.arange(len(fb)), fb, slope * (fb - delay - VREF)])


LOADS_TEXT = "ib_ea_a = 1e-5\nbeta = {beta}\ndivider_a = 2e-5\nbleed_a = 1e-4\n"


def write_loads(path, text=LOADS_TEXT.format(beta="6.6666666667e-01")):
    with open(path, "w") as handle:
        handle.write(text)


def write_corner(folder):
    light, full = os.path.join(folder, "light"), os.path.join(folder, "full")
    write_point(light)
    write_point(full)
    write_loads(os.path.join(light, "loads.txt"))
    write_follower(os.path.join(light, "follower.txt"))
    write_amplifier(os.path.join(light, "amplifier.txt"))
    points = {}
    for name, where, load in (("light", light, LIGHT), ("full", full, FULL)):
        points[name] = dict(folder=where, load=load, vref_v=VREF, out_v=1.8, gate_v=2.1, core_v=1.8)
    return points


def garble(path, row, column, text):
    with open(path) as handle:
        lines = handle.read().splitlines()
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_simulation_error_is_a_measure_error():
    assert issubclass(spice.SimulationError, spice.MeasureError)


def test_point_figures_of_known_admittances(tmp_path):
    write_point(str(tmp_path))
    point = read_point(str(tmp_path), LIGHT, 2.1, 1.8)
    for name, value in POINT_FIGURES.items():
        assert getattr(point, name) == pytest.approx(value, rel=1e-6), name


def drop_out_a(path):
    write_ac(path, np.ones(len(FREQUENCY)), np.ones(len(FREQUENCY)))
    with open(path) as handle:
        lines = [" ".join(line.split()[:3]) for line in handle]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


POINT_GARBLES = {
    "missing file": (lambda folder: os.remove(os.path.join(folder, "ac_out.txt")), "missing"),
    "missing column": (lambda folder: drop_out_a(os.path.join(folder, "ac_gate.txt")), "no vector out_a"),
    "not a number": (lambda folder: garble(os.path.join(folder, "ac_gate.txt"), 5, 1, "1.2.3e-4"), "unparsed"),
    "not finite": (lambda folder: garble(os.path.join(folder, "ac_out.txt"), 7, 3, "nan"), "not finite"),
    "infinite noise": (lambda folder: garble(os.path.join(folder, "noise.txt"), 3, 1, "inf"), "not finite"),
    "amplifier of the wrong sign": (lambda folder: write_ac(os.path.join(folder, "ac_fb.txt"), 3e-4, 0), "gm_ea"),
    "noise at other frequencies":
        (lambda folder: garble(os.path.join(folder, "noise.txt"), 2, 0, "1.5e1"), "other frequencies"),
}


@pytest.mark.parametrize("garbling, message", POINT_GARBLES.values(), ids=POINT_GARBLES.keys())
def test_point_refuses_a_garbled_folder(tmp_path, garbling, message):
    write_point(str(tmp_path))
    garbling(str(tmp_path))
    with pytest.raises(spice.MeasureError, match=message):
        read_point(str(tmp_path), LIGHT, 2.1, 1.8)


@pytest.fixture
def corner(tmp_path):
    return write_corner(str(tmp_path))


def test_blocks_of_a_synthetic_corner(corner):
    blocks = read_blocks(corner["light"], corner["full"])
    assert blocks.beta == pytest.approx(BETA, rel=1e-9)
    assert blocks.g_divider == pytest.approx(2e-5 / 1.8, rel=1e-9)
    assert blocks.bleed == pytest.approx(1e-4, rel=1e-9)
    assert blocks.follower_current(2.13, 1.81) == pytest.approx(float(follower_law(2.13, 1.81)), rel=2e-3)

    # the amplifier balances at fb = vref, and the follower carries the load, divider and bleed
    gate, out = steady.operating_point(blocks, LIGHT)
    pin = VREF / BETA
    current = LIGHT + 2e-5 + 1e-4
    assert out - loop.R_STRAP * current == pytest.approx(pin, abs=0.1e-3)
    assert gate - out == pytest.approx(OVERDRIVE + SLOPE * THERMAL * math.log(current / LIGHT), abs=0.5e-3)


def falling_follower(gate, out):
    return follower_law(gate, out, -SLOPE if abs(out - 1.8) < 1e-6 else SLOPE)


CORNER_GARBLES = {
    "no loads file": (lambda light: os.remove(os.path.join(light, "loads.txt")), "missing"),
    "no beta": (lambda light: write_loads(os.path.join(light, "loads.txt"), "ib_ea_a = 1e-5\n"), "no value beta"),
    "beta not a number":
        (lambda light: write_loads(os.path.join(light, "loads.txt"), LOADS_TEXT.format(beta="two-thirds")),
         "unparsed line"),
    "beta not finite":
        (lambda light: write_loads(os.path.join(light, "loads.txt"), LOADS_TEXT.format(beta="nan")),
         "beta is not finite"),
    "no follower file": (lambda light: os.remove(os.path.join(light, "follower.txt")), "missing"),
    "follower current falls with its gate":
        (lambda light: write_follower(os.path.join(light, "follower.txt"), falling_follower), "does not rise"),
    "follower current not finite":
        (lambda light: garble(os.path.join(light, "follower.txt"), 40, 3, "inf"), "not finite"),
    "amplifier rises through zero":
        (lambda light: write_amplifier(os.path.join(light, "amplifier.txt"), slope=1e-4), "does not fall"),
    "amplifier column missing":
        (lambda light: write_rows(os.path.join(light, "amplifier.txt"), ["time", "fb"], [[0, 1, 2], [1.1, 1.2, 1.3]]),
         "expected fb gate_a"),
}


@pytest.mark.parametrize("garbling, message", CORNER_GARBLES.values(), ids=CORNER_GARBLES.keys())
def test_blocks_refuse_a_garbled_corner(corner, garbling, message):
    garbling(corner["light"]["folder"])
    with pytest.raises(spice.MeasureError, match=message):
        read_blocks(corner["light"], corner["full"])


def test_blocks_refuse_loads_in_the_wrong_order(corner):
    with pytest.raises(spice.MeasureError, match="not below"):
        read_blocks(dict(corner["light"], load=FULL), dict(corner["full"], load=LIGHT))


def test_follower_refuses_levels_out_of_order(tmp_path):
    path = str(tmp_path / "follower.txt")
    write_follower(path)
    with open(path) as handle:
        header, *rows = handle.read().splitlines()
    # the first two levels swapped
    per_level = len(rows) // len(FOLLOWER_OUTS)
    rows = rows[per_level:2 * per_level] + rows[:per_level] + rows[2 * per_level:]
    with open(path, "w") as handle:
        handle.write("\n".join([header] + rows) + "\n")
    with pytest.raises(spice.MeasureError, match="out of order"):
        read_follower(path)


def test_amplifier_lag_cancels_between_the_two_sweeps(tmp_path):
    path = str(tmp_path / "amplifier.txt")
    write_amplifier(path, lag=2e-3)
    fb, current = read_amplifier(path)
    np.testing.assert_allclose(current, -1e-4 * (fb - VREF), rtol=0, atol=1e-12)


# Agreement with the transistors' benches

def margins_of(*margins):
    return {load: {"pm_deg": margin, "ugf_hz": 1e6} for load, margin in zip(bench.LOADS, margins)}


@pytest.mark.parametrize("model, transistors, error, load_ma, theirs", [
    ((75.0, 79.0, 80.0), (73.0, 77.5, 79.5), 2.0, 0.5, 73.0),
    ((80.0, 79.0, 75.0), (79.5, 77.5, 73.0), 2.0, 10.0, 73.0),
    ((70.0, 79.0, 80.0), (73.0, 77.5, 83.5), 3.5, 10.0, 83.5),
    ((73.0, 75.0, 83.5), (70.0, 79.0, 80.0), 4.0, 2.0, 79.0),
])
def test_phase_margin_agreement_keeps_the_largest_difference_either_way(model, transistors, error, load_ma,
                                                                        theirs):
    figures = bench.phase_margin_agreement(margins_of(*model), margins_of(*transistors))
    assert figures["pm_error_deg"] == pytest.approx(error, abs=1e-12)
    assert figures["pm_error_load_ma"] == pytest.approx(load_ma, rel=1e-12)
    assert figures["transistor_pm_deg"] == theirs
    assert figures["model_pm_at_load_deg"] == model[[0.5, 2.0, 10.0].index(load_ma)]


PM_GARBLES = {
    "a load missing": (lambda margins: margins.pop(bench.LOADS[1]), "loads"),
    "no margin": (lambda margins: margins[bench.LOADS[0]].pop("pm_deg"), "no figure pm_deg"),
    "margin not finite": (lambda margins: margins[bench.LOADS[2]].update(pm_deg=math.nan), "not a finite"),
    "margin not a number": (lambda margins: margins[bench.LOADS[2]].update(pm_deg="78"), "not a finite"),
}


@pytest.mark.parametrize("garbling, message", PM_GARBLES.values(), ids=PM_GARBLES.keys())
@pytest.mark.parametrize("side", ["model", "transistors"])
def test_phase_margin_agreement_refuses_garbled_margins(side, garbling, message):
    sides = {"model": margins_of(75.0, 79.0, 80.0), "transistors": margins_of(73.0, 77.5, 79.5)}
    garbling(sides[side])
    with pytest.raises(spice.MeasureError, match=message):
        bench.phase_margin_agreement(sides["model"], sides["transistors"])


def test_phase_margin_agreement_refuses_no_loads():
    with pytest.raises(spice.MeasureError):
        bench.phase_margin_agreement({}, {})


@pytest.mark.parametrize("ours, theirs", [(54.5, 53.9), (53.9, 54.5)])
def test_psrr_agreement_either_way(ours, theirs):
    figures = bench.psrr_agreement({"model_psrr_1mhz_db": ours}, {"psrr_1mhz_db": theirs, "psrr_10mhz_db": 37.0})
    assert figures["psrr_error_db"] == pytest.approx(0.6, abs=1e-9)
    assert figures["transistor_psrr_1mhz_db"] == theirs


@pytest.mark.parametrize("model, transistors, message", [
    ({}, {"psrr_1mhz_db": 54.0}, "no figure model_psrr_1mhz_db"),
    ({"model_psrr_1mhz_db": 54.0}, {"psrr_10mhz_db": 37.0}, "no figure psrr_1mhz_db"),
    ({"model_psrr_1mhz_db": 54.0}, {"psrr_1mhz_db": math.inf}, "not a finite"),
])
def test_psrr_agreement_refuses_missing_figures(model, transistors, message):
    with pytest.raises(spice.MeasureError, match=message):
        bench.psrr_agreement(model, transistors)


@pytest.mark.parametrize("ours, error", [(0.44, 10.0), (0.36, 10.0), (0.8, 100.0), (0.2, 50.0)])
def test_transient_agreement_of_known_recoveries(ours, error):
    figures = bench.transient_agreement({"model_droop_mv": 135.0, "model_recovery_us": ours},
                                        {"droop_mv": 150.0, "recovery_us": 0.4, "release_mv": 120.0})
    assert figures["recovery_error_pct"] == pytest.approx(error, rel=1e-9)
    assert figures["transistor_recovery_us"] == 0.4
    assert figures["droop_error_pct"] == pytest.approx(10.0, rel=1e-9)
    assert figures["transistor_droop_mv"] == 150.0


@pytest.mark.parametrize("model, transistors, message", [
    ({"model_droop_mv": 135.0}, {"droop_mv": 150.0, "recovery_us": 0.4}, "no figure model_recovery_us"),
    ({"model_droop_mv": 135.0, "model_recovery_us": 0.4}, {"droop_mv": 150.0}, "no figure recovery_us"),
    ({"model_droop_mv": 135.0, "model_recovery_us": 0.4}, {"droop_mv": 150.0, "recovery_us": 0.0}, "positive"),
    ({"model_droop_mv": 135.0, "model_recovery_us": 0.4}, {"droop_mv": -1.0, "recovery_us": 0.4}, "positive"),
    ({"model_droop_mv": math.nan, "model_recovery_us": 0.4}, {"droop_mv": 150.0, "recovery_us": 0.4}, "finite"),
])
def test_transient_agreement_refuses_missing_or_garbled_figures(model, transistors, message):
    with pytest.raises(spice.MeasureError, match=message):
        bench.transient_agreement(model, transistors)


def test_bench_prints_the_held_drop_and_the_recovery_of_the_model_step(bench_parts):
    blocks, margins = bench_parts
    for load in bench.LOADS:
        margins[load] = {"pm_deg": 70.0, "ugf_hz": 1e6}
    figures = bench.model_figures(blocks, 27.0)
    assert figures["model_held_drop_mv"] == pytest.approx(80.0, rel=1e-12)
    assert figures["model_recovery_us"] == 0.4


def test_bench_reads_the_recovery_of_its_own_step(bench_parts, monkeypatch):
    blocks, margins = bench_parts
    for load in bench.LOADS:
        margins[load] = {"pm_deg": 70.0, "ugf_hz": 1e6}
    time = np.linspace(29e-6, 50e-6, 21001)
    pin = np.where(time < 30e-6, 1.8, 1.79 - 0.12 * np.exp(-(time - 30e-6) / 0.3e-6))
    monkeypatch.setattr(step, "load_step", lambda blocks: (time, pin))
    monkeypatch.setattr(bench, "recovery_figures", recovery_figures)
    assert bench.model_figures(blocks, 27.0)["model_recovery_us"] == pytest.approx(0.3 * math.log(12), abs=2e-3)



# The transistors' runs, each with spice.run replaced by a writer of known files

LOOP_FREQUENCY = np.logspace(1, 9, 641)


def write_complex(path, frequency, columns):
    names, values = ["frequency"], [frequency]
    for name, column in columns.items():
        names += [name, name]
        values += [np.real(column), np.imag(column)]
    write_rows(path, names, values)


def two_pole_loop(frequency, load):
    """T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 1 kHz and p2 = load x 1 GHz (0.5, 2 and 10 MHz)."""
    s = 2j * math.pi * frequency
    return 1000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * load * 1e9)))


def two_pole_margin(load):
    gain, first, second = 1000.0, 2 * math.pi * 1e3, 2 * math.pi * load * 1e9
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def fake_run(vout=1.8, skip=()):
    """A stand-in for spice.run that writes what the loop, psrr and transient decks would.

    The loop deck's files give the two-pole loop of its .param iload by Tian's method, with an
    amplifier input that draws no current: v_return = -T v_forward, and only 1e-12 A through the break.
    """
    calls = []

    def run(text, folder, name, outputs):
        calls.append((name, text))
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "op.txt"), "w") as handle:
            handle.write(f"vout = {vout}\nvref = 1.2\nib_ea = -1e-5\nvcp = 1.8\n")
        if name == "loop":
            load = float(re.search(r"^\.param iload=(\S+)$", text, re.M).group(1))
            gain = two_pole_loop(LOOP_FREQUENCY, load)
            forward = 1 / (1 + gain)
            write_complex(os.path.join(folder, "ac_voltage.txt"), LOOP_FREQUENCY,
                          {"fb_return": -gain * forward, "fb_forward": forward})
            write_complex(os.path.join(folder, "ac_current.txt"), LOOP_FREQUENCY,
                          {"i_break": np.full(len(LOOP_FREQUENCY), -1e-12 + 0j)})
        elif name == "psrr":
            frequency = np.logspace(3, 8, 201)
            write_complex(os.path.join(folder, "ac.txt"), frequency,
                          {"vout": 0.01 * np.sqrt(frequency / 1e6) + 0j, "vdd": np.ones(len(frequency)) + 0j,
                           "vcp": 0.02 * np.sqrt(frequency / 1e6) + 0j})
        elif name == "transient":
            time = np.linspace(0, 50e-6, 50001)
            level = np.where(time < 30e-6, 1.8, 1.79 - 0.12 * np.exp(-(time - 30e-6) / 0.3e-6))
            write_rows(os.path.join(folder, "tran.txt"), ["time", "vout", "vref"],
                       [time, vout / 1.8 * level, np.full(len(time), 1.2)])
        for output in skip:
            os.remove(os.path.join(folder, output))

    return run, calls


@pytest.fixture
def corner_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return str(tmp_path)


def test_transistor_loop_at_each_load_of_its_own_deck(corner_environment, monkeypatch):
    run, calls = fake_run()
    monkeypatch.setattr(spice, "run", run)
    margins = bench.transistor_loop(corner_environment)
    assert sorted(margins) == sorted(bench.LOADS)
    for load in bench.LOADS:
        assert margins[load]["pm_deg"] == pytest.approx(two_pole_margin(load), abs=0.05)
    # one run a load, each in its own folder and with its own load
    assert [name for name, _ in calls] == ["loop"] * 3
    for load, (_, text) in zip(bench.LOADS, calls):
        assert f".param iload={load:.9g}" in text.splitlines()
        assert "Iload vout 0 {iload}" in text.splitlines()
    assert len({os.path.basename(bench.loop_folder(corner_environment, load)) for load in bench.LOADS}) == 3


def test_transistor_loop_refuses_an_output_off_target(corner_environment, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(vout=1.7)[0])
    with pytest.raises(bench.NoFigure, match="operating point"):
        bench.transistor_loop(corner_environment)


def test_transistor_loop_fails_without_its_current_run(corner_environment, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(skip=["ac_current.txt"])[0])
    with pytest.raises(spice.MeasureError, match="missing"):
        bench.transistor_loop(corner_environment)


def test_transistor_psrr_of_a_known_attenuation(corner_environment, monkeypatch):
    run, calls = fake_run()
    monkeypatch.setattr(spice, "run", run)
    figures = bench.transistor_psrr(corner_environment)
    assert figures["psrr_1mhz_db"] == pytest.approx(40, abs=0.01)
    assert figures["psrr_10mhz_db"] == pytest.approx(30, abs=0.01)
    assert [name for name, _ in calls] == ["psrr"]


def test_transistor_psrr_fails_with_a_garbled_run(corner_environment, monkeypatch):
    run, _ = fake_run()

    def garbled(text, folder, name, outputs):
        run(text, folder, name, outputs)
        garble(os.path.join(folder, "ac.txt"), 10, 1, "4.2e-3.1")

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(spice.MeasureError, match="unparsed"):
        bench.transistor_psrr(corner_environment)


def test_transistor_transient_gives_its_droop_and_recovery(corner_environment, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run()[0])
    figures = bench.transistor_transient(corner_environment)
    assert figures["droop_mv"] == pytest.approx(130, abs=0.5)
    assert figures["recovery_us"] == pytest.approx(0.3 * math.log(12), abs=2e-3)


def test_transistor_transient_refuses_an_output_off_target(corner_environment, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(vout=1.7)[0])
    with pytest.raises(bench.NoFigure):
        bench.transistor_transient(corner_environment)


# Gain margin at the full load

@pytest.mark.parametrize("ours, theirs", [(29.15, 28.55), (28.55, 29.15)])
def test_gain_margin_agreement_either_way(ours, theirs):
    figures = bench.gain_margin_agreement({10e-3: {"gm_db": ours, "pm_deg": 70.0}},
                                          {10e-3: {"gm_db": theirs, "pm_deg": 71.0}})
    assert figures["gm_error_db"] == pytest.approx(0.6, abs=1e-9)
    assert figures["model_gm_db"] == ours
    assert figures["transistor_gm_db"] == theirs


def test_gain_margin_agreement_reads_the_full_load_only():
    model = {0.5e-3: {"gm_db": 10.0}, 10e-3: {"gm_db": 30.0}}
    transistors = {0.5e-3: {"gm_db": 20.0}, 10e-3: {"gm_db": 31.0}}
    assert bench.gain_margin_agreement(model, transistors)["gm_error_db"] == pytest.approx(1.0, abs=1e-9)


def test_gain_margin_of_three_equal_poles():
    # T = 2 / (1 + s/p)^3 reaches -180 degrees at p tan 60 deg, where |T| = 2/8
    pole = 2 * math.pi * 1e5
    system = 2 / (1 + loop.s / pole) ** 3
    model = {10e-3: loop.margins(system)}
    transistors = {10e-3: {"gm_db": 20 * math.log10(4)}}
    figures = bench.gain_margin_agreement(model, transistors)
    assert figures["model_gm_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["gm_error_db"] < 0.01


@pytest.mark.parametrize("model, transistors, message", [
    ({}, {10e-3: {"gm_db": 28.0}}, "no loop at"),
    ({10e-3: {"gm_db": 28.0}}, {2e-3: {"gm_db": 28.0}}, "no loop at"),
    ({10e-3: {"pm_deg": 70.0}}, {10e-3: {"gm_db": 28.0}}, "no figure gm_db"),
    ({10e-3: {"gm_db": 28.0}}, {10e-3: {"gm_db": math.nan}}, "not a finite"),
])
def test_gain_margin_agreement_refuses_missing_figures(model, transistors, message):
    with pytest.raises(spice.MeasureError, match=message):
        bench.gain_margin_agreement(model, transistors)
