import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import post  # noqa: E402


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_values(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value:.9e}\n")


def write_complex(path, frequency, vectors):
    """An AC file as wrdata writes it, each vector as a real and an imaginary column."""
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    columns = [frequency]
    for value in vectors.values():
        columns += [np.real(value), np.imag(value)]
    write_columns(path, names, columns)


def printed(capsys):
    """The figures that main printed, in order, as (name, value) pairs."""
    figures = []
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures.append((name, float(value)))
    return figures


def quiet_wave(time, moves, level=1.8, ramp=0.0):
    """An output that ramps up to level and then carries half-sine moves of 0.2 us, each (start, height)."""
    quiet = np.full_like(time, level)
    if ramp:
        quiet[time < ramp] = level * time[time < ramp] / ramp
    for start, height in moves:
        bump = (time > start) & (time < start + 0.2e-6)
        quiet[bump] += height * np.sin(np.pi * (time[bump] - start) / 0.2e-6)
    return quiet


# Transient

def step_wave(step_on, step_off, end, offset_low, offset_high, droop, release):
    """1.8 V with its level offsets, a 0.2 us half-sine droop at step_on and release bump at step_off."""
    time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    wave = np.full_like(time, 1.8 * (1 + offset_low))
    high_load = (time > step_on) & (time <= step_off)
    wave[high_load] = 1.8 * (1 + offset_high)
    dip = (time > step_on) & (time < step_on + 0.2e-6)
    wave[dip] -= droop * np.sin(np.pi * (time[dip] - step_on) / 0.2e-6)
    bump = (time > step_off) & (time < step_off + 0.2e-6)
    wave[bump] += release * np.sin(np.pi * (time[bump] - step_off) / 0.2e-6)
    return time, wave


def transient_wave(offset_low=0.0, offset_high=0.0, droop=0.12, release=0.08):
    time, vout = step_wave(30e-6, 40e-6, 50e-6, offset_low, offset_high, droop, release)
    vout[time < 10e-6] = 1.8 * time[time < 10e-6] / 10e-6
    return time, vout, np.full_like(time, 1.2)


def test_transient_known_droop_and_release():
    time, vout, vref = transient_wave()
    figures = post.transient_figures(time, vout, vref)
    assert figures["droop_mv"] == pytest.approx(120, abs=0.5)
    assert figures["release_mv"] == pytest.approx(80, abs=0.5)
    assert figures["peak_v"] == pytest.approx(1.88, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("low, high, worst", [(0.003, -0.006, 0.6), (-0.006, 0.003, 0.6)])
def test_transient_error_takes_the_worst_window_in_either_order(low, high, worst):
    time, vout, vref = transient_wave(offset_low=low, offset_high=high)
    assert post.transient_figures(time, vout, vref)["error_pct"] == pytest.approx(worst, rel=1e-6)


def test_transient_gives_no_droop_when_off_target():
    time, vout, vref = transient_wave(offset_low=0.05)
    with pytest.raises(post.NoFigure) as caught:
        post.transient_figures(time, vout, vref)
    assert caught.value.args[1]["error_pct"] == pytest.approx(5, rel=1e-6)


# Crosstalk

@pytest.mark.parametrize("first, second", [(1.5e-3, -0.9e-3), (-0.9e-3, 1.5e-3),
                                           (-1.5e-3, 0.9e-3), (0.9e-3, -1.5e-3)])
def test_crosstalk_takes_the_larger_move_either_way(first, second):
    time, _, vref = transient_wave()
    # the level before the step sits 10 mV over target, and a 5 mV move before the step must not count
    vcp = quiet_wave(time, [(20e-6, 5e-3), (30.5e-6, first), (40.5e-6, second)], level=1.81, ramp=10e-6)
    assert post.crosstalk(time, vcp, vref, post.STEP_ON, post.RUN_END) == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("level", [1.70, 1.90, 0.0])
def test_crosstalk_refuses_a_quiet_output_off_target(level):
    time, _, vref = transient_wave()
    vcp = quiet_wave(time, [(30.5e-6, 1e-3)], level=level, ramp=10e-6)
    with pytest.raises(post.NoFigure, match="quiet output"):
        post.crosstalk(time, vcp, vref, post.STEP_ON, post.RUN_END)


def test_transient_bench_prints_no_figure_for_a_dead_charge_pump_output(tmp_path, capsys):
    time, vout, vref = transient_wave()
    write_columns(tmp_path / "tran.txt", ["time", "vout", "vref", "vcp"], [time, vout, vref, np.zeros_like(time)])
    assert post.main(["post.py", "transient", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert output.startswith("no figure: the quiet output")
    assert "crosstalk_mv" not in output


def test_transient_bench_needs_vcp(tmp_path, capsys):
    time, vout, vref = transient_wave()
    write_columns(tmp_path / "tran.txt", ["time", "vout", "vref"], [time, vout, vref])
    assert post.main(["post.py", "transient", str(tmp_path)]) == 1
    assert "no column vcp" in capsys.readouterr().err


# Charge-pump load step

def cp_step_wave(offset_low=0.0, offset_high=0.0, droop=0.06, release=0.04):
    """vcp from the operating point: 0.5 to 2 mA at 5 us and back at 12 us, to 20 us."""
    time, vcp = step_wave(5e-6, 12e-6, 20e-6, offset_low, offset_high, droop, release)
    return time, vcp, np.full_like(time, 1.2)


CP_STEP_COLUMNS = ["time", "vcp", "vref", "vout"]


def test_step_figures_at_the_charge_pump_timing():
    time, vcp, vref = cp_step_wave()
    windows = ((4e-6, 5e-6), (11e-6, 12e-6), (19e-6, 20e-6))
    figures = post.step_figures(time, vcp, vref, 5e-6, 12e-6, 20e-6, windows)
    assert figures["droop_mv"] == pytest.approx(60, abs=0.5)
    assert figures["release_mv"] == pytest.approx(40, abs=0.5)
    assert figures["peak_v"] == pytest.approx(1.84, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(0, abs=1e-6)


def test_cp_step_bench_prints_known_figures(tmp_path, capsys):
    time, vcp, vref = cp_step_wave()
    vout = quiet_wave(time, [(5.1e-6, -1.2e-3), (12.1e-6, 0.7e-3)])
    write_columns(tmp_path / "tran.txt", CP_STEP_COLUMNS, [time, vcp, vref, vout])
    assert post.main(["post.py", "cp_step", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert [name for name, _ in figures] == ["cp_error_pct", "cp_droop_mv", "cp_release_mv", "cp_peak_v",
                                             "vout_move_mv"]
    figures = dict(figures)
    assert figures["cp_droop_mv"] == pytest.approx(60, abs=0.5)
    assert figures["cp_release_mv"] == pytest.approx(40, abs=0.5)
    assert figures["cp_peak_v"] == pytest.approx(1.84, abs=1e-3)
    assert figures["vout_move_mv"] == pytest.approx(1.2, abs=1e-3)


def test_cp_step_release_counts_from_the_level_under_load(tmp_path, capsys):
    # under load vcp sits 0.4% low, at 1.7928 V, and the release bump to 1.84 V counts from there
    time, vcp, vref = cp_step_wave(offset_high=-0.004)
    write_columns(tmp_path / "tran.txt", CP_STEP_COLUMNS, [time, vcp, vref, np.full_like(time, 1.8)])
    assert post.main(["post.py", "cp_step", str(tmp_path)]) == 0
    figures = dict(printed(capsys))
    assert figures["cp_droop_mv"] == pytest.approx(67.2, abs=0.5)
    assert figures["cp_release_mv"] == pytest.approx(47.2, abs=0.5)
    assert figures["vout_move_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("low, high", [(0.003, -0.006), (-0.006, 0.003)])
def test_cp_step_error_takes_the_worst_window_in_either_order(tmp_path, capsys, low, high):
    time, vcp, vref = cp_step_wave(offset_low=low, offset_high=high)
    write_columns(tmp_path / "tran.txt", CP_STEP_COLUMNS, [time, vcp, vref, np.full_like(time, 1.8)])
    assert post.main(["post.py", "cp_step", str(tmp_path)]) == 0
    assert dict(printed(capsys))["cp_error_pct"] == pytest.approx(0.6, rel=1e-5)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_cp_step_prints_no_droop_when_vcp_is_off_target(tmp_path, capsys, offset):
    time, vcp, vref = cp_step_wave(offset_low=offset)
    write_columns(tmp_path / "tran.txt", CP_STEP_COLUMNS, [time, vcp, vref, np.full_like(time, 1.8)])
    assert post.main(["post.py", "cp_step", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert output.startswith("no figure: vcp before the step")
    assert "droop_mv" not in output and "vout_move_mv" not in output


def test_cp_step_refusal_prints_the_settled_error_under_its_own_name(tmp_path, capsys):
    time, vcp, vref = cp_step_wave(offset_low=0.05)
    write_columns(tmp_path / "tran.txt", CP_STEP_COLUMNS, [time, vcp, vref, np.full_like(time, 1.8)])
    assert post.main(["post.py", "cp_step", str(tmp_path)]) == 0
    assert printed(capsys) == [("cp_error_pct", pytest.approx(5, rel=1e-5))]


@pytest.mark.parametrize("level", [1.70, 1.90])
def test_cp_step_prints_no_crosstalk_when_the_main_output_is_off_target(tmp_path, capsys, level):
    time, vcp, vref = cp_step_wave()
    write_columns(tmp_path / "tran.txt", CP_STEP_COLUMNS, [time, vcp, vref, np.full_like(time, level)])
    assert post.main(["post.py", "cp_step", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("no figure: the quiet output")


def test_cp_step_bench_needs_the_main_output(tmp_path, capsys):
    time, vcp, vref = cp_step_wave()
    write_columns(tmp_path / "tran.txt", ["time", "vcp", "vref"], [time, vcp, vref])
    assert post.main(["post.py", "cp_step", str(tmp_path)]) == 1
    assert "no column vout" in capsys.readouterr().err


# Start-up

def startup_wave(bump=0.0, tau=1e-6):
    time = np.linspace(0, 30e-6, 30001)
    rising = np.clip(time - 5e-6, 0, None)
    vout = 1.8 * (1 - np.exp(-rising / tau))
    vout += bump * np.exp(-((time - 12e-6) / 0.3e-6) ** 2)
    return time, vout, np.full_like(time, 1.2)


def startup_overshoot(bump, tau=1e-6):
    """Overshoot of startup_wave, whose bump sits on the exponential 7 us in."""
    return 100 * (1.8 * (1 - math.exp(-7e-6 / tau)) + bump - 1.8) / 1.8


def healthy_vcp():
    return startup_wave(tau=1.5e-6)[1]


def test_startup_settle_time_of_an_exponential():
    time, vout, vref = startup_wave()
    figures = post.startup_figures(time, vout, vref, quiet_natives(time), healthy_vcp())
    assert figures["settle_us"] == pytest.approx(5 + math.log(50), abs=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_startup_cp_settle_time_of_a_slower_exponential():
    time, vout, vref = startup_wave()
    figures = post.startup_figures(time, vout, vref, quiet_natives(time), healthy_vcp())
    assert figures["cp_settle_us"] == pytest.approx(5 + 1.5 * math.log(50), abs=2e-3)
    assert figures["settle_us"] == pytest.approx(5 + math.log(50), abs=2e-3)
    assert figures["cp_overshoot_pct"] == pytest.approx(0, abs=1e-4)


def test_startup_overshoot_and_late_settling():
    time, vout, vref = startup_wave(bump=0.09)
    figures = post.startup_figures(time, vout, vref, quiet_natives(time), healthy_vcp())
    assert figures["overshoot_pct"] == pytest.approx(startup_overshoot(0.09), abs=0.01)
    assert figures["settle_us"] > 12


@pytest.mark.parametrize("bump, bump_cp", [(0.09, 0.045), (0.045, 0.09)])
def test_startup_overshoot_of_each_output(bump, bump_cp):
    time, vout, vref = startup_wave(bump=bump)
    vcp = startup_wave(bump=bump_cp)[1]
    figures = post.startup_figures(time, vout, vref, quiet_natives(time), vcp)
    assert figures["overshoot_pct"] == pytest.approx(startup_overshoot(bump), abs=0.01)
    assert figures["cp_overshoot_pct"] == pytest.approx(startup_overshoot(bump_cp), abs=0.01)
    assert figures["cp_settle_us"] > 12


def quiet_natives(time):
    return tuple(np.zeros_like(time) for _ in post.NATIVES)


@pytest.mark.parametrize("cascode_peak, follower_peak", [(3.1, 2.2), (2.2, 3.1)])
def test_startup_max_vds_in_either_order(cascode_peak, follower_peak):
    time, vout, vref = startup_wave()
    cascode = cascode_peak * np.exp(-((time - 6e-6) / 1e-6) ** 2)
    follower = follower_peak * np.exp(-((time - 7e-6) / 1e-6) ** 2)
    vds = (cascode, follower) + quiet_natives(time)[2:]
    figures = post.startup_figures(time, vout, vref, vds, healthy_vcp())
    assert figures["max_vds_v"] == pytest.approx(3.1, abs=1e-6)


@pytest.mark.parametrize("device", range(6))
@pytest.mark.parametrize("sign", [1, -1])
def test_startup_max_vds_over_every_native_either_way_round(device, sign):
    time, vout, vref = startup_wave()
    vds = list(quiet_natives(time))
    vds[device] = sign * 3.4 * np.exp(-((time - 7e-6) / 1e-6) ** 2)
    vds[(device + 1) % 6] = 2.2 * np.exp(-((time - 6e-6) / 1e-6) ** 2)
    figures = post.startup_figures(time, vout, vref, tuple(vds), healthy_vcp())
    assert figures["max_vds_v"] == pytest.approx(3.4, abs=1e-6)


def test_startup_refuses_an_output_still_ringing_at_the_end():
    time, vout, vref = startup_wave()
    vout = vout * (1 + 0.03 * np.sin(2 * np.pi * time / 0.5e-6))
    with pytest.raises(post.NoFigure, match="at the end"):
        post.startup_figures(time, vout, vref, quiet_natives(time), healthy_vcp())


def test_startup_refuses_a_dead_regulator():
    time, vout, vref = startup_wave()
    with pytest.raises(post.NoFigure):
        post.startup_figures(time, 0.06 * vout, vref, (vout,) * 6, healthy_vcp())


@pytest.mark.parametrize("fault", ["low", "dead", "ringing"])
def test_startup_refuses_a_charge_pump_output_that_does_not_settle(fault):
    time, vout, vref = startup_wave()
    vcp = {"low": 0.06 * healthy_vcp(),
           "dead": np.zeros_like(time),
           "ringing": healthy_vcp() * (1 + 0.03 * np.sin(2 * np.pi * time / 0.5e-6))}[fault]
    with pytest.raises(post.NoFigure):
        post.startup_figures(time, vout, vref, quiet_natives(time), vcp)


STARTUP_COLUMNS = ["time", "vout", "vref", "vcp"] + [f"vds_{device}" for device in post.NATIVES]


def test_startup_bench_prints_both_outputs(tmp_path, capsys):
    time, vout, vref = startup_wave()
    stress = 2.6 * np.exp(-((time - 6e-6) / 1e-6) ** 2)
    zero = np.zeros_like(time)
    write_columns(tmp_path / "tran.txt", STARTUP_COLUMNS,
                  [time, vout, vref, healthy_vcp(), stress, 0.5 * stress, zero, zero, zero, zero])
    assert post.main(["post.py", "startup", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert [name for name, _ in figures] == ["settle_us", "overshoot_pct", "max_vds_v", "cp_settle_us",
                                             "cp_overshoot_pct"]
    assert dict(figures)["cp_settle_us"] == pytest.approx(5 + 1.5 * math.log(50), abs=2e-3)
    assert dict(figures)["max_vds_v"] == pytest.approx(2.6, abs=1e-5)


def test_startup_bench_needs_vcp(tmp_path, capsys):
    time, vout, vref = startup_wave()
    zero = np.zeros_like(time)
    columns = [name for name in STARTUP_COLUMNS if name != "vcp"]
    write_columns(tmp_path / "tran.txt", columns, [time, vout, vref] + [zero] * 6)
    assert post.main(["post.py", "startup", str(tmp_path)]) == 1
    assert "no column vcp" in capsys.readouterr().err


def test_startup_max_vds_covers_the_charge_pump_natives(tmp_path, capsys):
    time, vout, vref = startup_wave()
    main_stress = 2.2 * np.exp(-((time - 6e-6) / 1e-6) ** 2)
    cp_stress = 3.4 * np.exp(-((time - 7e-6) / 1e-6) ** 2)
    write_columns(tmp_path / "tran.txt", STARTUP_COLUMNS,
                  [time, vout, vref, healthy_vcp(), main_stress, main_stress, main_stress,
                   0.5 * cp_stress, cp_stress, 0.5 * cp_stress])
    assert post.main(["post.py", "startup", str(tmp_path)]) == 0
    assert dict(printed(capsys))["max_vds_v"] == pytest.approx(3.4, abs=1e-5)


# Wake and rewake

def enable_wave(time, edges, dvdd=1.62, edge=1e-6):
    """en through each (rise, fall) pair, with slow edges so that the mid-point matters."""
    en = np.zeros_like(time)
    for rise, fall in edges:
        en = np.maximum(en, dvdd * np.clip((time - rise) / edge, 0, 1) * np.clip((fall + edge - time) / edge, 0, 1))
    return en, np.full_like(time, dvdd)


def wake_wave(starts, delay=0.5e-6, tau=0.4e-6, final=1.8):
    """vout rising as an exponential from delay after each start, reset to zero at the next one."""
    time = np.linspace(0, 22e-6, 22001)
    vout = np.zeros_like(time)
    for start in starts:
        rising = time >= start + delay
        vout[rising] = final * (1 - np.exp(-(time[rising] - start - delay) / tau))
    return time, vout, np.full_like(time, 1.2)


def cp_wake_wave(starts, final=1.8):
    """vcp waking later and slower than vout: 1 us after each start with a 0.6 us time constant."""
    return wake_wave(starts, delay=1e-6, tau=0.6e-6, final=final)[1]


# en's mid-point comes 0.5 us after its start, so vcp settles 0.5 us + 0.6 us * ln(50) after it
CP_WAKE_US = 0.5 + 0.6 * math.log(50)

NATIVES = ["cascode", "follower", "catchup", "cascode_cp", "follower_cp", "catchup_cp"]


def no_vds(time):
    return (np.zeros_like(time),) * 6


def test_wake_time_of_an_exponential_from_the_mid_point_of_en():
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    figures = post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time))
    # en crosses 0.81 V halfway up its 1 us edge, at 2.5 us, just as vout starts to rise
    assert figures["wake_us"] == pytest.approx(0.4 * math.log(50), abs=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_wake_time_of_each_output():
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    figures = post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time), vcp=cp_wake_wave([2e-6]))
    assert list(figures) == ["wake_us", "overshoot_pct", "max_vds_v", "max_vgd_v", "cp_wake_us", "cp_overshoot_pct"]
    assert figures["wake_us"] == pytest.approx(0.4 * math.log(50), abs=2e-3)
    assert figures["cp_wake_us"] == pytest.approx(CP_WAKE_US, abs=2e-3)
    assert figures["cp_overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_rewake_counts_from_the_last_rise():
    # en high at 2 us, low again from 3.5 to 4.5 us; vout restarts after the second rise
    time, vout, vref = wake_wave([2e-6, 4.5e-6])
    en, dvdd = enable_wave(time, [(2e-6, 3.5e-6), (4.5e-6, 1.0)])
    figures = post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time), rises=2, name="rewake_us")
    assert list(figures) == ["rewake_us", "overshoot_pct", "max_vds_v", "max_vgd_v"]
    assert figures["rewake_us"] == pytest.approx(0.4 * math.log(50), abs=2e-3)


def test_cp_rewake_counts_from_the_last_rise():
    # vcp reaches 1.77 V before it restarts at 5.5 us, and counting from the first rise would give 2.5 us more
    time, vout, vref = wake_wave([2e-6, 4.5e-6])
    en, dvdd = enable_wave(time, [(2e-6, 3.5e-6), (4.5e-6, 1.0)])
    figures = post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time), rises=2, name="rewake_us",
                                vcp=cp_wake_wave([2e-6, 4.5e-6]))
    assert figures["cp_rewake_us"] == pytest.approx(CP_WAKE_US, abs=2e-3)
    assert "cp_wake_us" not in figures


def test_wake_overshoot_above_the_final_value():
    time, vout, vref = wake_wave([2e-6])
    vout = vout + 0.09 * np.exp(-((time - 5e-6) / 0.2e-6) ** 2)
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    figures = post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time))
    expected = 100 * (1.8 * (1 - math.exp(-2.5 / 0.4)) + 0.09 - 1.8) / 1.8
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["wake_us"] > 2.5


@pytest.mark.parametrize("bump, bump_cp", [(0.09, 0.045), (0.045, 0.09)])
def test_wake_overshoot_of_each_output(bump, bump_cp):
    # both bumps at 8 us, where vout is 5.5 us and vcp 5 us into its rise
    time, vout, vref = wake_wave([2e-6])
    bump_shape = np.exp(-((time - 8e-6) / 0.2e-6) ** 2)
    vcp = cp_wake_wave([2e-6]) + bump_cp * bump_shape
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    figures = post.wake_figures(time, vout + bump * bump_shape, vref, en, dvdd, no_vds(time), no_vds(time), vcp=vcp)
    assert figures["overshoot_pct"] == pytest.approx(100 * (bump - 1.8 * math.exp(-5.5 / 0.4)) / 1.8, abs=0.01)
    assert figures["cp_overshoot_pct"] == pytest.approx(100 * (bump_cp - 1.8 * math.exp(-5 / 0.6)) / 1.8, abs=0.01)


@pytest.mark.parametrize("peak_at", range(6))
def test_wake_max_vds_over_the_six_natives(peak_at):
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    peaks = np.roll([3.1, 2.2, 1.4, 2.9, 1.1, 2.6], peak_at)
    vds = tuple(peak * np.exp(-((time - (3 + index) * 1e-6) / 1e-6) ** 2) for index, peak in enumerate(peaks))
    figures = post.wake_figures(time, vout, vref, en, dvdd, vds, no_vds(time))
    assert figures["max_vds_v"] == pytest.approx(3.1, abs=1e-6)
    figures = post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), vds)
    assert figures["max_vgd_v"] == pytest.approx(3.1, abs=1e-6)
    assert figures["max_vds_v"] == pytest.approx(0, abs=1e-9)


def test_wake_stress_counts_either_polarity():
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    vds = (np.full_like(time, 1.0), np.full_like(time, -2.0), np.full_like(time, 2.0),
           np.full_like(time, 1.5), -3.4 * np.exp(-((time - 3e-6) / 1e-6) ** 2), np.full_like(time, 2.4))
    figures = post.wake_figures(time, vout, vref, en, dvdd, vds, vds)
    assert figures["max_vds_v"] == pytest.approx(3.4, abs=1e-6)
    assert figures["max_vgd_v"] == pytest.approx(3.4, abs=1e-6)


def test_wake_refuses_a_regulator_that_never_woke():
    time, vout, vref = wake_wave([2e-6], final=0.0)
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    with pytest.raises(post.NoFigure):
        post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time))


def test_wake_refuses_a_regulator_that_was_never_off():
    time, _, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    with pytest.raises(post.NoFigure, match="never left"):
        post.wake_figures(time, np.full_like(time, 1.8), vref, en, dvdd, no_vds(time), no_vds(time))


def test_wake_refuses_an_output_up_before_en_rose():
    # vout is up by 1.5 us, before en's mid-point at 7.5 us
    time, vout, vref = wake_wave([0.0], delay=0.0, tau=0.2e-6)
    en, dvdd = enable_wave(time, [(7e-6, 1.0)])
    with pytest.raises(post.NoFigure, match="not off"):
        post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time))


def test_wake_refuses_an_output_still_ringing_at_the_end():
    time, vout, vref = wake_wave([2e-6])
    vout = vout * (1 + 0.05 * np.sin(2 * np.pi * time / 0.3e-6))
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    with pytest.raises(post.NoFigure, match="at the end"):
        post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time))


def test_rewake_refuses_a_single_rise():
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    with pytest.raises(post.NoFigure, match="1 times, not 2"):
        post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time), rises=2, name="rewake_us")


@pytest.mark.parametrize("fault, match", [("dead", "final"), ("never off", "never left"),
                                          ("up early", "not off"), ("ringing", "at the end")])
def test_wake_refuses_a_charge_pump_output_that_did_not_wake(fault, match):
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    vcp = {"dead": cp_wake_wave([2e-6], final=0.0),
           "never off": np.full_like(time, 1.8),
           "up early": cp_wake_wave([-1e-6]),
           "ringing": cp_wake_wave([2e-6]) * (1 + 0.05 * np.sin(2 * np.pi * time / 0.3e-6))}[fault]
    with pytest.raises(post.NoFigure, match=match):
        post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time), vcp=vcp)


def wake_columns(time, vout, vref, en, dvdd, vcp, vds=None, vgd=None):
    """Columns in the wake deck's order, the main cell's natives before vcp and the charge pump's after it."""
    vds = vds or no_vds(time)
    vgd = vgd or no_vds(time)
    names = (["time", "vout", "vref", "en", "dvdd"] + [f"vds_{device}" for device in NATIVES[:3]]
             + [f"vgd_{device}" for device in NATIVES[:3]] + ["vcp"]
             + [f"vds_{device}" for device in NATIVES[3:]] + [f"vgd_{device}" for device in NATIVES[3:]])
    return names, [time, vout, vref, en, dvdd, *vds[:3], *vgd[:3], vcp, *vds[3:], *vgd[3:]]


def test_wake_bench_prints_no_figure_when_nothing_woke(tmp_path, capsys):
    time, vout, vref = wake_wave([2e-6], final=0.0)
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    write_columns(tmp_path / "tran.txt", *wake_columns(time, vout, vref, en, dvdd, cp_wake_wave([2e-6], final=0.0)))
    assert post.main(["post.py", "wake", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("no figure: final vout")


def test_wake_bench_prints_no_figure_when_vcp_did_not_wake(tmp_path, capsys):
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    write_columns(tmp_path / "tran.txt", *wake_columns(time, vout, vref, en, dvdd, cp_wake_wave([2e-6], final=0.0)))
    assert post.main(["post.py", "wake", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert output.startswith("no figure")
    assert "wake_us" not in output


@pytest.mark.parametrize("bench", ["startup", "wake"])
def test_refusal_for_a_dead_vcp_names_vcp(tmp_path, capsys, bench):
    if bench == "startup":
        time, vout, vref = startup_wave()
        zero = np.zeros_like(time)
        write_columns(tmp_path / "tran.txt", STARTUP_COLUMNS, [time, vout, vref, 0.06 * healthy_vcp()] + [zero] * 6)
    else:
        time, vout, vref = wake_wave([2e-6])
        en, dvdd = enable_wave(time, [(2e-6, 1.0)])
        write_columns(tmp_path / "tran.txt",
                      *wake_columns(time, vout, vref, en, dvdd, cp_wake_wave([2e-6], final=0.0)))
    assert post.main(["post.py", bench, str(tmp_path)]) == 0
    reason = capsys.readouterr().out.splitlines()[0]
    assert reason.startswith("no figure")
    assert "vcp" in reason and "vout" not in reason


def test_rewake_bench_prints_its_figures(tmp_path, capsys):
    time, vout, vref = wake_wave([2e-6, 4.5e-6])
    en, dvdd = enable_wave(time, [(2e-6, 3.5e-6), (4.5e-6, 1.0)])
    write_columns(tmp_path / "tran.txt", *wake_columns(time, vout, vref, en, dvdd, cp_wake_wave([2e-6, 4.5e-6])))
    assert post.main(["post.py", "rewake", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert [name for name, _ in figures] == ["rewake_us", "overshoot_pct", "max_vds_v", "max_vgd_v",
                                             "cp_rewake_us", "cp_overshoot_pct"]
    assert dict(figures)["cp_rewake_us"] == pytest.approx(CP_WAKE_US, abs=2e-3)


@pytest.mark.parametrize("device", NATIVES)
def test_wake_bench_reads_every_native_by_name(tmp_path, capsys, device):
    # the peak sits on one native at a time, so a column left out of the maximum shows
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    peak = 3.2 * np.exp(-((time - 3e-6) / 1e-6) ** 2)
    vds = tuple(peak if name == device else np.full_like(time, 0.1 * (index + 1)) for index, name in enumerate(NATIVES))
    vgd = tuple(-stress for stress in vds)
    write_columns(tmp_path / "tran.txt", *wake_columns(time, vout, vref, en, dvdd, cp_wake_wave([2e-6]), vds, vgd))
    assert post.main(["post.py", "wake", str(tmp_path)]) == 0
    figures = dict(printed(capsys))
    assert figures["max_vds_v"] == pytest.approx(3.2, abs=1e-5)
    assert figures["max_vgd_v"] == pytest.approx(3.2, abs=1e-5)


def test_wake_needs_every_native(capsys):
    assert post.main(["post.py", "wake", os.path.join(CASES, "wake_no_catchup")]) == 1
    assert "no column vds_catchup" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["vcp"] + [f"{kind}_{device}" for kind in ("vds", "vgd") for device in NATIVES[3:]])
def test_wake_needs_vcp_and_the_charge_pump_natives(tmp_path, capsys, missing):
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    names, columns = wake_columns(time, vout, vref, en, dvdd, cp_wake_wave([2e-6]))
    index = names.index(missing)
    write_columns(tmp_path / "tran.txt", names[:index] + names[index + 1:], columns[:index] + columns[index + 1:])
    assert post.main(["post.py", "wake", str(tmp_path)]) == 1
    assert f"no column {missing}" in capsys.readouterr().err


# Held off

def off_wave(vdd=3.3, logic=1.0, en_peak=0.0, woke=True, current=0.4e-6, cp_woke=(True, True)):
    """The off deck's timeline: ramp with en low, on 20 to 40 us, off, on from 80 us, dvdd lost at 95 us.

    vcp has its own bumps, 70 mV in the ramp and 40 mV after dvdd is lost, against vout's 50 and 30 mV.
    """
    time = np.linspace(0, 130e-6, 13001)
    supply = vdd * np.clip(time / 10e-6, 0, 1)
    first, second = (time > 22e-6) & (time < 40e-6), (time > 82e-6) & (time < 96e-6)
    on = first | second
    vout = 0.05 * np.exp(-((time - 6e-6) / 1e-6) ** 2) + (1.8 * on if woke and logic else 0.0)
    vout = vout + 0.03 * np.exp(-((time - 127e-6) / 1e-6) ** 2)
    cp_on = (first & cp_woke[0]) | (second & cp_woke[1])
    vcp = 0.07 * np.exp(-((time - 7e-6) / 1e-6) ** 2) + (1.8 * cp_on if woke and logic else 0.0)
    vcp = vcp + 0.04 * np.exp(-((time - 128e-6) / 1e-6) ** 2)
    vref = np.full_like(time, 1.2)
    en = 1.8 * (((time >= 20e-6) & (time < 40e-6)) | (time >= 80e-6)) + en_peak * np.exp(-((time - 15e-6) / 1e-6) ** 2)
    dvdd = 1.8 * logic * (time < 95.5e-6)
    # the ramp's charging current and the on windows' load die out before the late window
    rail = current + 50e-6 * (time < 10e-6) + 20e-6 * on + 2e-6 * ((time > 72e-6) & (time < 76e-6))
    return time, supply, supply - 1.0 * rail, vout, vref, en, dvdd, rail, vcp


@pytest.mark.parametrize("logic", [1.0, 0.0])
def test_off_figures_of_a_known_wave(logic):
    figures = post.off_figures(*off_wave(logic=logic))
    assert figures["off_output_v"] == pytest.approx(0.05, abs=1e-6)
    # 2 uA from 72 to 76 us over the 10 us window adds 0.8 uA
    assert figures["off_current_ua"] == pytest.approx(0.4 + 0.8, abs=5e-3)
    assert figures["dvdd_lost_v"] == pytest.approx(0.03, abs=1e-6)
    assert figures["cp_off_output_v"] == pytest.approx(0.07, abs=1e-6)
    assert figures["cp_dvdd_lost_v"] == pytest.approx(0.04, abs=1e-6)


def test_off_refuses_a_supply_short_of_its_setting():
    time, supply, vdd, vout, vref, en, dvdd, rail, vcp = off_wave()
    with pytest.raises(post.NoFigure, match="never reached"):
        post.off_figures(time, supply, 0.9 * vdd, vout, vref, en, dvdd, rail, vcp)
    with pytest.raises(post.NoFigure, match="never reached"):
        post.off_figures(time, np.minimum(supply, 3.3 * time / 78e-6), vdd, vout, vref, en, dvdd, rail, vcp)


def test_off_refuses_an_enable_not_held_low_through_the_ramp():
    with pytest.raises(post.NoFigure, match="not held off"):
        post.off_figures(*off_wave(en_peak=0.9))


def test_off_refuses_a_power_down_that_never_started_from_on():
    with pytest.raises(post.NoFigure, match="did not start from a working output"):
        post.off_figures(*off_wave(woke=False))


@pytest.mark.parametrize("cp_woke", [(False, True), (True, False)])
def test_off_refuses_a_charge_pump_output_that_missed_an_on_window(cp_woke):
    with pytest.raises(post.NoFigure, match="^vcp .* did not start from a working output"):
        post.off_figures(*off_wave(cp_woke=cp_woke))


def test_off_without_dvdd_needs_no_wake():
    figures = post.off_figures(*off_wave(logic=0.0, woke=False))
    assert figures["dvdd_lost_v"] == pytest.approx(0.03, abs=1e-6)
    assert figures["cp_dvdd_lost_v"] == pytest.approx(0.04, abs=1e-6)


def test_off_refuses_a_dvdd_that_never_fell():
    time, supply, vdd, vout, vref, en, dvdd, rail, vcp = off_wave()
    with pytest.raises(post.NoFigure, match="its loss was not tested"):
        post.off_figures(time, supply, vdd, vout, vref, en, np.full_like(time, 1.8), rail, vcp)


def test_off_output_is_taken_in_the_ramp_phase_only():
    figures = post.off_figures(*off_wave())
    # the on windows reach 1.8 V, and only the ramp's bumps count
    assert figures["off_output_v"] < 0.1
    assert figures["dvdd_lost_v"] < 0.1
    assert figures["cp_off_output_v"] < 0.1
    assert figures["cp_dvdd_lost_v"] < 0.1


OFF_COLUMNS = ["time", "supply", "vdd", "vout", "vref", "en", "dvdd", "i_off", "vcp"]


def test_off_bench_prints_both_outputs(tmp_path, capsys):
    write_columns(tmp_path / "tran.txt", OFF_COLUMNS, off_wave())
    assert post.main(["post.py", "off", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert [name for name, _ in figures] == ["off_output_v", "off_current_ua", "dvdd_lost_v",
                                             "cp_off_output_v", "cp_dvdd_lost_v"]
    assert dict(figures)["cp_off_output_v"] == pytest.approx(0.07, abs=1e-5)
    assert dict(figures)["cp_dvdd_lost_v"] == pytest.approx(0.04, abs=1e-5)


def test_off_bench_needs_vcp(tmp_path, capsys):
    write_columns(tmp_path / "tran.txt", OFF_COLUMNS[:-1], off_wave()[:-1])
    assert post.main(["post.py", "off", str(tmp_path)]) == 1
    assert "no column vcp" in capsys.readouterr().err


def test_off_bench_fails_on_a_garbled_file(capsys):
    assert post.main(["post.py", "off", os.path.join(CASES, "off_garbled")]) == 1
    assert "unparsed value" in capsys.readouterr().err


# Loop

def two_pole(frequency, dc_gain=1000.0, first=1e3, second=2e6, sign=1.0):
    s = 1j * frequency
    return sign * dc_gain / ((1 + s / first) * (1 + s / second))


def test_stability_of_a_two_pole_loop():
    frequency = np.logspace(1, 9, 801)
    figures = post.stability_figures(frequency, two_pole(frequency))
    # |T| = 1 solved on a dense grid, independently of the interpolation
    dense = np.logspace(5, 7, 200001)
    index = np.argmin(np.abs(np.abs(two_pole(dense)) - 1))
    expected_pm = 180 + np.degrees(np.angle(two_pole(dense[index])))
    assert figures["ugf_hz"] == pytest.approx(dense[index], rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(expected_pm, abs=0.1)
    assert "gm_db" not in figures


def test_gain_margin_of_a_three_pole_loop():
    frequency = np.logspace(1, 9, 1601)
    gain = two_pole(frequency, second=1e6) / (1 + 1j * frequency / 1e6)
    figures = post.stability_figures(frequency, gain)
    # phase crossing solved on a dense grid, independently of the interpolation
    dense = np.logspace(5, 7, 200001)
    dense_gain = two_pole(dense, second=1e6) / (1 + 1j * dense / 1e6)
    phase = np.degrees(np.unwrap(np.angle(dense_gain)))
    index = np.argmin(np.abs(phase + 180))
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(abs(dense_gain[index])), abs=0.1)


def test_stability_refuses_positive_feedback():
    frequency = np.logspace(1, 9, 801)
    with pytest.raises(post.NoFigure):
        post.stability_figures(frequency, two_pole(frequency, sign=-1.0))


def positive_loop(frequency, dc_gain=0.35, first=3e5, second=3e6):
    s = 1j * frequency
    return -dc_gain / ((1 + s / first) * (1 + s / second))


def test_self_bias_loop_margin_is_the_dc_gain():
    frequency = np.logspace(0, 9, 361)
    figures, note = post.self_bias_loop_figures(frequency, positive_loop(frequency))
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(0.35), abs=1e-3)
    assert figures["peak_db"] == pytest.approx(20 * math.log10(0.35), abs=1e-3)
    assert "pm_deg" not in figures
    assert "no phase margin" in note


def test_self_bias_loop_refuses_a_positive_gain_above_one():
    frequency = np.logspace(0, 9, 361)
    with pytest.raises(post.NoFigure):
        post.self_bias_loop_figures(frequency, positive_loop(frequency, dc_gain=1.5))


@pytest.mark.parametrize("dc_gain, later, expected", [(0.5, 0.8, 0.8), (0.9, 0.5, 0.9)])
def test_self_bias_loop_keeps_the_smallest_gain_margin(dc_gain, later, expected):
    # the phase turns a full circle, and the second crossing of the negative
    # real axis lies midway between the last two points
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4, 1e5])
    gain = np.array([-dc_gain, 0.3j, 0.3, -0.3j, -later - 0.1j, -later + 0.1j])
    figures, _ = post.self_bias_loop_figures(frequency, gain)
    expected_gain = math.hypot(expected, 0.1) if expected == later else expected
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(expected_gain), abs=1e-6)


def test_self_bias_loop_phase_margin_of_a_negative_loop():
    frequency = np.logspace(1, 9, 801)
    figures, note = post.self_bias_loop_figures(frequency, two_pole(frequency))
    assert figures["pm_deg"] == pytest.approx(post.stability_figures(frequency, two_pole(frequency))["pm_deg"], abs=1e-6)
    assert note == ""


def test_bias_loop_refuses_a_dead_reference(tmp_path, capsys):
    (tmp_path / "op.txt").write_text("ib_ea = 1.0e-09\n")
    assert post.main(["post.py", "bias_loop", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("no figure")


def test_bias_loop_fails_without_its_ac_runs(tmp_path):
    (tmp_path / "op.txt").write_text("ib_ea = 5.0e-06\n")
    assert post.main(["post.py", "bias_loop", str(tmp_path)]) == 1


def test_tian_on_a_known_loop(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(os.path.join(CASES, "tian_loop.spice"), tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.spice"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    voltage = post.read_complex(str(tmp_path / "ac_voltage.txt"), ["fb_return", "fb_forward"])
    current = post.read_complex(str(tmp_path / "ac_current.txt"), ["i_break"])
    gain = post.loop_gain((voltage["fb_return"], voltage["fb_forward"]), current["i_break"])
    assert np.real(gain) == pytest.approx(1000 * (1 / (1 / 10e3 + 1 / 1e3)) / (10e3 + 1 / (1 / 10e3 + 1 / 1e3)), rel=1e-6)


# Operating point and AC runs of the benches

OPERATING_POINT = {"vout": 1.8, "vref": 1.2, "ib_ea": -post.NOMINAL_BIAS, "vcp": 1.8}
AC_FREQUENCY = np.logspace(1, 9, 321)
CP_LOOP_INPUT = 1e6
CP_LOOP_OUTPUT = 2e3


def cp_loop_gain(frequency):
    return two_pole(frequency, dc_gain=300.0, first=2e3, second=1.5e6)


def write_tian_runs(folder, frequency, gain):
    """Both injections at a break between an amplifier's output resistance and its input resistance.

    The amplifier's gain is scaled so that the loop gain, A Zi / (Zi + Zo), is exactly gain.
    """
    zi, zo = CP_LOOP_INPUT, CP_LOOP_OUTPUT
    amplifier = gain * (zi + zo) / zi
    v_forward = 1 / (1 + amplifier + zo / zi)
    write_complex(os.path.join(folder, "ac_voltage.txt"), frequency,
                  {"fb_return": v_forward - 1, "fb_forward": v_forward})
    # 1 A into the return node with the break shorted; ngspice's current runs from forward to return
    shorted = 1 / (1 / zi + (1 + amplifier) / zo)
    write_complex(os.path.join(folder, "ac_current.txt"), frequency, {"i_break": -shorted / zi})


def write_bench(folder, bench, **changes):
    """A run folder of a bench that reads op.txt, with a working operating point unless changes say otherwise."""
    values = dict(OPERATING_POINT)
    if bench == "cp_loop":
        values["ib_ea_cp"] = -post.NOMINAL_BIAS_CP
    values.update(changes)
    write_values(os.path.join(folder, "op.txt"), {name: value for name, value in values.items() if value is not None})
    if bench in ("loop", "cp_loop"):
        write_tian_runs(folder, AC_FREQUENCY, cp_loop_gain(AC_FREQUENCY))
    elif bench == "psrr":
        frequency = np.logspace(3, 8, 501)
        write_complex(os.path.join(folder, "ac.txt"), frequency,
                      {"vout": 0.01 * np.sqrt(frequency / 1e6) + 0j, "vdd": np.ones_like(frequency, dtype=complex),
                       "vcp": 0.02 * np.sqrt(frequency / 1e6) + 0j})
    elif bench == "noise":
        frequency = np.logspace(1, 6, 201)
        write_columns(os.path.join(folder, "noise.txt"), ["frequency", "onoise_spectrum"],
                      [frequency, np.full_like(frequency, 100e-9)])
        write_columns(os.path.join(folder, "noise_cp.txt"), ["frequency", "onoise_spectrum"],
                      [frequency, np.full_like(frequency, 40e-9)])
    elif bench == "headroom":
        vref = np.arange(1.2, 1.8001, 0.005)
        write_columns(os.path.join(folder, "sweep.txt"), ["vref_sweep", "vout", "vcp"],
                      [vref, np.minimum(1.5 * vref, 2.4), np.minimum(1.5 * vref, 2.25)])
    elif bench == "accuracy":
        time, vout, vref = accuracy_wave(1.8, 1.8)
        write_columns(os.path.join(folder, "tran.txt"), ["time", "vout", "vref", "vcp"], [time, vout, vref, vout])


OP_BENCHES = ["loop", "cp_loop", "psrr", "noise", "headroom", "accuracy"]


@pytest.mark.parametrize("vcp", [1.70, 1.90])
@pytest.mark.parametrize("bench", OP_BENCHES)
def test_benches_refuse_an_off_target_vcp(tmp_path, capsys, bench, vcp):
    write_bench(tmp_path, bench, vcp=vcp)
    assert post.main(["post.py", bench, str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert output.startswith("no figure: operating point: vcp")
    assert " = " not in output


@pytest.mark.parametrize("bench", OP_BENCHES)
def test_benches_give_figures_from_a_working_operating_point(tmp_path, capsys, bench):
    write_bench(tmp_path, bench, vcp=1.83)
    assert post.main(["post.py", bench, str(tmp_path)]) == 0
    assert printed(capsys)


@pytest.mark.parametrize("bench", OP_BENCHES)
def test_benches_need_vcp_in_the_operating_point(tmp_path, capsys, bench):
    write_bench(tmp_path, bench, vcp=None)
    assert post.main(["post.py", bench, str(tmp_path)]) == 1
    assert "no value vcp" in capsys.readouterr().err


def test_charge_pump_output_check():
    post.check_cp_output({"vcp": 1.83, "vref": 1.2})
    post.check_cp_output({"vcp": 1.77, "vref": 1.2})
    for vcp in (1.70, 1.90, 0.0):
        with pytest.raises(post.NoFigure, match="vcp"):
            post.check_cp_output({"vcp": vcp, "vref": 1.2})


def test_tian_runs_of_the_test_give_back_their_loop_gain(tmp_path):
    write_tian_runs(tmp_path, AC_FREQUENCY, cp_loop_gain(AC_FREQUENCY))
    voltage = post.read_complex(str(tmp_path / "ac_voltage.txt"), ["fb_return", "fb_forward"])
    current = post.read_complex(str(tmp_path / "ac_current.txt"), ["i_break"])
    gain = post.loop_gain((voltage["fb_return"], voltage["fb_forward"]), current["i_break"])
    assert gain == pytest.approx(cp_loop_gain(AC_FREQUENCY), rel=1e-6)


def test_cp_loop_phase_margin_of_a_known_loop(tmp_path, capsys):
    write_bench(tmp_path, "cp_loop")
    assert post.main(["post.py", "cp_loop", str(tmp_path)]) == 0
    figures = dict(printed(capsys))
    # |T| = 1 solved on a dense grid, independently of the interpolation
    dense = np.logspace(4, 7, 300001)
    index = np.argmin(np.abs(np.abs(cp_loop_gain(dense)) - 1))
    assert figures["ugf_hz"] == pytest.approx(dense[index], rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(cp_loop_gain(dense[index]))), abs=0.1)


@pytest.mark.parametrize("changes", [{"vcp": 1.70}, {"vcp": 1.90}, {"vout": 1.70},
                                     {"ib_ea_cp": -1.2e-6}, {"ib_ea_cp": 1.2e-6}, {"ib_ea": -4e-6}])
def test_cp_loop_refuses_a_broken_operating_point(tmp_path, capsys, changes):
    write_bench(tmp_path, "cp_loop", **changes)
    assert post.main(["post.py", "cp_loop", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("no figure: operating point")


@pytest.mark.parametrize("current", [-1.3e-6, 1.3e-6])
def test_cp_loop_holds_its_bias_to_its_own_nominal(tmp_path, capsys, current):
    # 1.3 uA is just over half of the charge pump's 2.5 uA, and far under half of the main 10 uA
    write_bench(tmp_path, "cp_loop", ib_ea_cp=current)
    assert post.main(["post.py", "cp_loop", str(tmp_path)]) == 0
    assert "pm_deg" in dict(printed(capsys))


@pytest.mark.parametrize("value", [None, float("nan")])
def test_cp_loop_needs_its_bias_current(tmp_path, capsys, value):
    write_bench(tmp_path, "cp_loop", ib_ea_cp=value)
    assert post.main(["post.py", "cp_loop", str(tmp_path)]) == 1
    assert "ib_ea_cp" in capsys.readouterr().err


def test_loop_bench_does_not_ask_for_the_charge_pump_bias(tmp_path, capsys):
    write_bench(tmp_path, "loop")
    assert post.main(["post.py", "loop", str(tmp_path)]) == 0
    assert [name for name, _ in printed(capsys)] == ["pm_deg", "ugf_hz"]


# Supply rejection, noise, quiescent current

def test_psrr_known_attenuation_at_both_frequencies():
    frequency = np.logspace(3, 8, 501)
    vdd = np.ones_like(frequency, dtype=complex)
    vout = 0.01 * np.sqrt(frequency / 1e6) + 0j
    figures = post.psrr_figures(frequency, vout, vdd)
    assert figures["psrr_1mhz_db"] == pytest.approx(40, abs=0.01)
    assert figures["psrr_10mhz_db"] == pytest.approx(30, abs=0.01)


def test_psrr_bench_prints_both_outputs(tmp_path, capsys):
    # vcp carries twice the ripple of vout, 6 dB less rejection
    write_bench(tmp_path, "psrr")
    assert post.main(["post.py", "psrr", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert [name for name, _ in figures] == ["psrr_1mhz_db", "psrr_10mhz_db", "cp_psrr_1mhz_db", "cp_psrr_10mhz_db"]
    figures = dict(figures)
    assert figures["psrr_1mhz_db"] == pytest.approx(40, abs=0.01)
    assert figures["psrr_10mhz_db"] == pytest.approx(30, abs=0.01)
    assert figures["cp_psrr_1mhz_db"] == pytest.approx(40 - 20 * math.log10(2), abs=0.01)
    assert figures["cp_psrr_10mhz_db"] == pytest.approx(30 - 20 * math.log10(2), abs=0.01)


def test_psrr_bench_needs_the_charge_pump_ripple(tmp_path, capsys):
    write_bench(tmp_path, "psrr")
    frequency = np.logspace(3, 8, 501)
    write_complex(tmp_path / "ac.txt", frequency, {"vout": 0.01 * np.ones_like(frequency, dtype=complex),
                                                   "vdd": np.ones_like(frequency, dtype=complex)})
    assert post.main(["post.py", "psrr", str(tmp_path)]) == 1
    assert "no vector vcp" in capsys.readouterr().err


def test_noise_of_a_white_density():
    frequency = np.logspace(1, 6, 201)
    density = np.full_like(frequency, 100e-9)
    figures = post.noise_figures(frequency, density)
    assert figures["vn_uvrms"] == pytest.approx(100e-9 * math.sqrt(1e6 - 10) * 1e6, rel=1e-6)


def test_noise_refuses_a_short_sweep():
    frequency = np.logspace(2, 6, 101)
    with pytest.raises(post.MeasureError):
        post.noise_figures(frequency, np.ones_like(frequency))


def test_noise_bench_reads_vcp_noise_from_its_own_file(tmp_path, capsys):
    # 100 nV/rtHz on vout and 40 nV/rtHz on vcp
    write_bench(tmp_path, "noise")
    assert post.main(["post.py", "noise", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert [name for name, _ in figures] == ["vn_uvrms", "cp_vn_uvrms"]
    figures = dict(figures)
    assert figures["vn_uvrms"] == pytest.approx(100e-9 * math.sqrt(1e6 - 10) * 1e6, rel=1e-5)
    assert figures["cp_vn_uvrms"] == pytest.approx(40e-9 * math.sqrt(1e6 - 10) * 1e6, rel=1e-5)


@pytest.mark.parametrize("fault, message", [("missing", "missing"), ("short", "does not span"),
                                            ("garbled", "unparsed value")])
def test_noise_bench_fails_on_a_bad_charge_pump_file(tmp_path, capsys, fault, message):
    write_bench(tmp_path, "noise")
    path = tmp_path / "noise_cp.txt"
    if fault == "missing":
        path.unlink()
    elif fault == "short":
        frequency = np.logspace(2, 6, 101)
        write_columns(path, ["frequency", "onoise_spectrum"], [frequency, np.full_like(frequency, 40e-9)])
    else:
        path.write_text(path.read_text().replace("4.000000000000e-08", "4.0e-08x", 1))
    assert post.main(["post.py", "noise", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def quiescent_wave(vout=1.8, vcp=1.8):
    time = np.linspace(0, 50e-6, 5001)
    return (time, np.full_like(time, 700e-6), np.full_like(time, 500e-6), np.full_like(time, vout),
            np.full_like(time, 1.2), np.full_like(time, vcp))


def test_quiescent_current_is_rail_less_load():
    figures = post.quiescent_figures(*quiescent_wave())
    assert figures["iq_ua"] == pytest.approx(200, rel=1e-9)


@pytest.mark.parametrize("output", ["vout", "vcp"])
@pytest.mark.parametrize("level", [1.70, 1.90, 0.0])
def test_quiescent_refuses_an_idle_output_off_target(output, level):
    with pytest.raises(post.NoFigure, match=f"idle {output}"):
        post.quiescent_figures(*quiescent_wave(**{output: level}))


def test_quiescent_takes_vcp_over_the_idle_window():
    # vcp is off target only before 40 us, outside the idle window
    time, rail, load, vout, vref, vcp = quiescent_wave()
    vcp[time < 39e-6] = 0.0
    assert post.quiescent_figures(time, rail, load, vout, vref, vcp)["iq_ua"] == pytest.approx(200, rel=1e-9)
    vcp[time > 45e-6] = 1.70
    with pytest.raises(post.NoFigure, match="idle vcp"):
        post.quiescent_figures(time, rail, load, vout, vref, vcp)


def test_quiescent_bench_needs_vcp(tmp_path, capsys):
    time, rail, load, vout, vref, vcp = quiescent_wave()
    write_columns(tmp_path / "tran.txt", ["time", "i_rail", "i_load", "vout", "vref", "vcp"],
                  [time, rail, load, vout, vref, vcp])
    assert post.main(["post.py", "quiescent", str(tmp_path)]) == 0
    assert printed(capsys) == [("iq_ua", pytest.approx(200, rel=1e-5))]
    write_columns(tmp_path / "tran.txt", ["time", "i_rail", "i_load", "vout", "vref"], [time, rail, load, vout, vref])
    assert post.main(["post.py", "quiescent", str(tmp_path)]) == 1
    assert "no column vcp" in capsys.readouterr().err


# Headroom and accuracy

def test_headroom_finds_the_dropout_edge():
    vref = np.arange(1.2, 1.8001, 0.005)
    vout = np.minimum(1.5 * vref, 2.4)
    figures, note = post.headroom_figures(vref, vout)
    edge = 2.4 / (1.5 * 0.995)
    assert figures["margin_mv"] == pytest.approx(1500 * (edge - 1.2), abs=0.5)
    assert note == ""


def test_headroom_refuses_an_output_already_low():
    vref = np.arange(1.2, 1.8001, 0.005)
    with pytest.raises(post.NoFigure):
        post.headroom_figures(vref, np.full_like(vref, 1.7))


def test_headroom_bench_prints_the_margin_of_each_output(tmp_path, capsys):
    # vout is clipped at 2.4 V and vcp at 2.25 V
    write_bench(tmp_path, "headroom")
    assert post.main(["post.py", "headroom", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert [name for name, _ in figures] == ["margin_mv", "cp_margin_mv"]
    figures = dict(figures)
    assert figures["margin_mv"] == pytest.approx(1500 * (2.4 / (1.5 * 0.995) - 1.2), abs=0.5)
    assert figures["cp_margin_mv"] == pytest.approx(1500 * (2.25 / (1.5 * 0.995) - 1.2), abs=0.5)


def test_headroom_bench_notes_a_charge_pump_output_without_dropout(tmp_path, capsys):
    write_bench(tmp_path, "headroom")
    vref = np.arange(1.2, 1.8001, 0.005)
    write_columns(tmp_path / "sweep.txt", ["vref_sweep", "vout", "vcp"], [vref, np.minimum(1.5 * vref, 2.4), 1.5 * vref])
    assert post.main(["post.py", "headroom", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "note: charge-pump output: no dropout up to 1.8 V" in output
    assert "cp_margin_mv = 900" in output


def test_headroom_bench_refuses_a_charge_pump_output_already_low(tmp_path, capsys):
    write_bench(tmp_path, "headroom")
    vref = np.arange(1.2, 1.8001, 0.005)
    write_columns(tmp_path / "sweep.txt", ["vref_sweep", "vout", "vcp"],
                  [vref, np.minimum(1.5 * vref, 2.4), np.full_like(vref, 1.7)])
    assert post.main(["post.py", "headroom", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert output.startswith("no figure")
    assert "margin_mv" not in output


@pytest.mark.parametrize("errors", [(0.2, -0.4), (-0.4, 0.2)])
def test_accuracy_prints_worst_high_then_worst_low(errors):
    vref = np.full(2, 1.2)
    vout = 1.8 * (1 + np.array(errors) / 100)
    figures = post.accuracy_figures(vout, vref)
    assert figures == [("error_pct", pytest.approx(0.2)), ("error_pct", pytest.approx(-0.4))]


def accuracy_wave(light, heavy, vref_light=1.2, vref_heavy=1.2, drift=0.0):
    """The accuracy deck's run: light levels until the load rises at 2 to 2.5 us, then an
    exponential to the heavy levels (tau 1 us), plus a drift in V/s from 10 us on."""
    time = np.linspace(0, 14e-6, 1401)
    rise = np.where(time < 2.5e-6, 0.0, 1 - np.exp(-(time - 2.5e-6) / 1e-6))
    wave = light + (heavy - light) * rise + drift * np.clip(time - 10e-6, 0, None)
    vref = vref_light + (vref_heavy - vref_light) * rise
    return time, wave, vref


def test_accuracy_levels_of_a_known_wave():
    time, vout, vref = accuracy_wave(1.80, 1.79, 1.19, 1.21)
    levels, references = post.accuracy_levels(time, vout, vref, "vout")
    assert levels == pytest.approx([1.80, 1.79], abs=1e-6)
    assert references == pytest.approx([1.19, 1.21], abs=1e-6)


def test_accuracy_refuses_a_heavy_end_still_moving():
    # 1 mV/us is 0.5 mV across the last microsecond's halves, against 36 uV allowed
    time, vout, vref = accuracy_wave(1.80, 1.79, drift=1e3)
    with pytest.raises(post.NoFigure, match="vcp still moves"):
        post.accuracy_levels(time, vout, vref, "vcp")


@pytest.mark.parametrize("reverse", [False, True])
def test_accuracy_bench_prints_each_output_worst_high_then_worst_low(tmp_path, capsys, reverse):
    write_bench(tmp_path, "accuracy")
    errors, errors_cp = (0.2, -0.4), (-0.7, 0.9)
    if reverse:
        errors, errors_cp = errors[::-1], errors_cp[::-1]
    references = (1.19, 1.21)
    time, vout, vref = accuracy_wave(*(1.5 * r * (1 + e / 100) for r, e in zip(references, errors)), *references)
    _, vcp, _ = accuracy_wave(*(1.5 * r * (1 + e / 100) for r, e in zip(references, errors_cp)), *references)
    write_columns(tmp_path / "tran.txt", ["time", "vout", "vref", "vcp"], [time, vout, vref, vcp])
    assert post.main(["post.py", "accuracy", str(tmp_path)]) == 0
    assert printed(capsys) == [("error_pct", pytest.approx(0.2, abs=1e-4)),
                               ("error_pct", pytest.approx(-0.4, abs=1e-4)),
                               ("cp_error_pct", pytest.approx(0.9, abs=1e-4)),
                               ("cp_error_pct", pytest.approx(-0.7, abs=1e-4))]


def test_accuracy_bench_refuses_an_unsettled_run(tmp_path, capsys):
    write_bench(tmp_path, "accuracy")
    time, vout, vref = accuracy_wave(1.8, 1.8)
    _, vcp, _ = accuracy_wave(1.8, 1.79, drift=1e3)
    write_columns(tmp_path / "tran.txt", ["time", "vout", "vref", "vcp"], [time, vout, vref, vcp])
    assert post.main(["post.py", "accuracy", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert output.startswith("no figure: vcp still moves")
    assert "error_pct" not in output


def test_accuracy_bench_needs_the_charge_pump_output(tmp_path, capsys):
    write_bench(tmp_path, "accuracy")
    time, vout, vref = accuracy_wave(1.8, 1.8)
    write_columns(tmp_path / "tran.txt", ["time", "vout", "vref"], [time, vout, vref])
    assert post.main(["post.py", "accuracy", str(tmp_path)]) == 1
    assert "no column vcp" in capsys.readouterr().err


def test_operating_point_checks():
    nominal = post.NOMINAL_BIAS
    post.check_operating_point({"vout": 1.81, "vref": 1.2, "ib_ea": -nominal})
    with pytest.raises(post.NoFigure):
        post.check_operating_point({"vout": 1.70, "vref": 1.2, "ib_ea": -nominal})
    with pytest.raises(post.NoFigure):
        post.check_operating_point({"vout": 1.80, "vref": 1.2, "ib_ea": -0.4 * nominal})


# Core offset

@pytest.mark.parametrize("vout, offset", [(1.2031, 3.1), (1.1969, -3.1)])
def test_offset_is_output_less_reference_with_its_sign(vout, offset):
    values = {"vout": vout, "vref": 1.2, "ib_ea": -post.NOMINAL_BIAS}
    assert post.offset_figures(values)["offset_mv"] == pytest.approx(offset, abs=1e-6)


def test_offset_refuses_a_buffer_that_does_not_follow():
    with pytest.raises(post.NoFigure):
        post.offset_figures({"vout": 1.8, "vref": 1.2, "ib_ea": -post.NOMINAL_BIAS})
    with pytest.raises(post.NoFigure):
        post.offset_figures({"vout": 1.2, "vref": 1.2, "ib_ea": -0.4 * post.NOMINAL_BIAS})


def test_offset_needs_every_value(tmp_path):
    (tmp_path / "op.txt").write_text("vout = 1.2\nvref = 1.2\n")
    assert post.main(["post.py", "offset", str(tmp_path)]) == 1


# Bias start-up

def bias_wave(crossings, final=post.NOMINAL_BIAS):
    """A current that sits at zero and steps to final at each rising time, dropping back between."""
    time = np.linspace(0, 30e-6, 30001)
    current = np.zeros_like(time)
    for rise, fall in crossings:
        current[(time >= rise) & (time < fall)] = final
    return time, current, np.zeros_like(time)


def test_bias_running_before_the_ramp_ends_is_zero():
    time, current, leak = bias_wave([(3e-6, 1.0)])
    assert post.bias_startup_figures(time, current, leak, 10e-6)["late_us"] == 0.0


def test_bias_late_by_a_known_time():
    time = np.linspace(0, 30e-6, 30001)
    current = np.clip((time - 11e-6) / 1e-6, 0, 1) * post.NOMINAL_BIAS
    figures = post.bias_startup_figures(time, current, np.zeros_like(time), 10e-6)
    assert figures["late_us"] == pytest.approx(1.25, abs=1e-3)


@pytest.mark.parametrize("starts", [[(2e-6, 6e-6), (12e-6, 1.0)], [(12e-6, 1.0), (2e-6, 6e-6)]])
def test_bias_kick_that_dies_counts_from_the_last_start(starts):
    time, current, leak = bias_wave(starts)
    assert post.bias_startup_figures(time, current, leak, 10e-6)["late_us"] == pytest.approx(2.0, abs=2e-3)


@pytest.mark.parametrize("share", [0.4, 2.2])
def test_bias_refuses_a_final_current_out_of_range(share):
    time, current, leak = bias_wave([(3e-6, 1.0)], final=share * post.NOMINAL_BIAS)
    with pytest.raises(post.NoFigure):
        post.bias_startup_figures(time, current, leak, 10e-6)


def test_bias_refuses_a_startup_branch_left_on():
    time, current, leak = bias_wave([(3e-6, 1.0)])
    with pytest.raises(post.NoFigure):
        post.bias_startup_figures(time, current, leak + 0.012 * post.NOMINAL_BIAS, 10e-6)


# Bad input

@pytest.mark.parametrize("case", ["garbled_value.txt", "missing_column.txt", "short_row.txt", "not_finite.txt"])
def test_garbled_columns_fail(case):
    with pytest.raises(post.MeasureError):
        post.read_columns(os.path.join(CASES, case), ["time", "vout", "vref"])


def test_unpaired_ac_columns_fail():
    with pytest.raises(post.MeasureError):
        post.read_complex(os.path.join(CASES, "unpaired_ac.txt"), ["vout", "vdd"])


def test_garbled_values_fail():
    with pytest.raises(post.MeasureError):
        post.read_values(os.path.join(CASES, "garbled_op.txt"), ["vout", "vref", "ib_ea"])


def test_missing_run_folder_fails(tmp_path, capsys):
    assert post.main(["post.py", "transient", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_unknown_bench_fails(tmp_path):
    assert post.main(["post.py", "nobench", str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    time, vout, vref = transient_wave()
    vcp = quiet_wave(time, [(30.5e-6, -1.1e-3), (40.5e-6, 0.6e-3)], ramp=10e-6)
    write_columns(tmp_path / "tran.txt", ["time", "vout", "vref", "vcp"], [time, vout, vref, vcp])
    assert post.main(["post.py", "transient", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert [name for name, _ in figures] == ["error_pct", "droop_mv", "release_mv", "peak_v", "crosstalk_mv"]
    assert dict(figures)["crosstalk_mv"] == pytest.approx(1.1, abs=1e-3)


# Recovery after the load step

def recovery_wave(amplitude=0.12, tau=0.3e-6, level=1.79, bumps=()):
    """vout settling to level from the step as an exponential, with (time, height, width) bumps on it."""
    time = np.linspace(0, 50e-6, 50001)
    vout = np.full_like(time, 1.8)
    after = time >= 30e-6
    vout[after] = level - amplitude * np.exp(-(time[after] - 30e-6) / tau)
    for start, height, width in bumps:
        vout[(time >= start) & (time < start + width)] += height
    return time, vout, np.full_like(time, 1.2)


@pytest.mark.parametrize("amplitude", [0.12, -0.12])
def test_recovery_of_an_exponential_from_below_and_above(amplitude):
    time, vout, vref = recovery_wave(amplitude=amplitude)
    # 120 mV falls to 10 mV after tau ln 12
    assert post.recovery_figures(time, vout, vref)["recovery_us"] == pytest.approx(0.3 * math.log(12), abs=2e-3)


def test_recovery_doubles_with_the_time_constant():
    short = post.recovery_figures(*recovery_wave(tau=0.3e-6))["recovery_us"]
    long = post.recovery_figures(*recovery_wave(tau=0.6e-6))["recovery_us"]
    assert long / short == pytest.approx(2, rel=5e-3)


@pytest.mark.parametrize("height", [0.015, -0.015])
def test_recovery_counts_from_the_last_excursion(height):
    time, vout, vref = recovery_wave(bumps=[(35e-6, height, 0.1e-6)])
    assert post.recovery_figures(time, vout, vref)["recovery_us"] == pytest.approx(5.1, abs=2e-3)


def test_recovery_ignores_the_release():
    time, vout, vref = recovery_wave(bumps=[(40.001e-6, 0.1, 0.2e-6)])
    assert post.recovery_figures(time, vout, vref)["recovery_us"] == pytest.approx(0.3 * math.log(12), abs=2e-3)


def test_recovery_refuses_an_output_still_out_before_the_release():
    # a 30 mV bump 0.3 us before the release lies inside the level's own window
    with pytest.raises(post.NoFigure, match="before the release"):
        post.recovery_figures(*recovery_wave(bumps=[(39.7e-6, 0.03, 0.1e-6)]))


def test_recovery_of_a_slow_drift_is_taken_against_the_level_it_reached():
    # 120 mV with a 5 us time constant: 18 mV off its end value at 39.5 us, but within 10 mV of the
    # mean over the last 0.5 us from tau ln(120 mV / (10 mV + 18.9 mV)) on
    time, vout, vref = recovery_wave(tau=5e-6)
    level = 1.79 - 0.12 * np.mean(np.exp(-(time[(time >= 39.5e-6) & (time <= 40e-6)] - 30e-6) / 5e-6))
    expected = 5 * math.log(0.12 / (1.79 - level + 0.01))
    assert post.recovery_figures(time, vout, vref)["recovery_us"] == pytest.approx(expected, abs=5e-3)


def test_recovery_refuses_a_step_that_never_reached_the_output():
    with pytest.raises(post.NoFigure, match="never left"):
        post.recovery_figures(*recovery_wave(amplitude=0.005))


def test_recovery_refuses_an_output_off_target():
    with pytest.raises(post.NoFigure, match="from target"):
        post.recovery_figures(*recovery_wave(level=1.7))


def test_recovery_refuses_a_value_that_is_not_finite():
    time, vout, vref = recovery_wave()
    vout[35000] = np.nan
    with pytest.raises(post.MeasureError, match="not finite"):
        post.recovery_figures(time, vout, vref)
