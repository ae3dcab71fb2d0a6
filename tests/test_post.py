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


# Transient

def transient_wave(offset_low=0.0, offset_high=0.0, droop=0.12, release=0.08):
    time = np.linspace(0, 50e-6, 50001)
    vout = np.full_like(time, 1.8 * (1 + offset_low))
    high_load = (time > 30e-6) & (time <= 40e-6)
    vout[high_load] = 1.8 * (1 + offset_high)
    dip = (time > 30e-6) & (time < 30.2e-6)
    vout[dip] -= droop * np.sin(np.pi * (time[dip] - 30e-6) / 0.2e-6)
    bump = (time > 40e-6) & (time < 40.2e-6)
    vout[bump] += release * np.sin(np.pi * (time[bump] - 40e-6) / 0.2e-6)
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


# Start-up

def startup_wave(bump=0.0):
    time = np.linspace(0, 30e-6, 30001)
    rising = np.clip(time - 5e-6, 0, None)
    vout = 1.8 * (1 - np.exp(-rising / 1e-6))
    vout += bump * np.exp(-((time - 12e-6) / 0.3e-6) ** 2)
    return time, vout, np.full_like(time, 1.2)


def test_startup_settle_time_of_an_exponential():
    time, vout, vref = startup_wave()
    figures = post.startup_figures(time, vout, vref, np.zeros_like(time), np.zeros_like(time))
    assert figures["settle_us"] == pytest.approx(5 + math.log(50), abs=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_startup_overshoot_and_late_settling():
    time, vout, vref = startup_wave(bump=0.09)
    figures = post.startup_figures(time, vout, vref, np.zeros_like(time), np.zeros_like(time))
    # the bump sits on the exponential 7 time constants in
    expected = 100 * (1.8 * (1 - math.exp(-7)) + 0.09 - 1.8) / 1.8
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["settle_us"] > 12


@pytest.mark.parametrize("cascode_peak, follower_peak", [(3.1, 2.2), (2.2, 3.1)])
def test_startup_max_vds_in_either_order(cascode_peak, follower_peak):
    time, vout, vref = startup_wave()
    cascode = cascode_peak * np.exp(-((time - 6e-6) / 1e-6) ** 2)
    follower = follower_peak * np.exp(-((time - 7e-6) / 1e-6) ** 2)
    figures = post.startup_figures(time, vout, vref, cascode, follower)
    assert figures["max_vds_v"] == pytest.approx(3.1, abs=1e-6)


def test_startup_refuses_an_output_still_ringing_at_the_end():
    time, vout, vref = startup_wave()
    vout = vout * (1 + 0.03 * np.sin(2 * np.pi * time / 0.5e-6))
    with pytest.raises(post.NoFigure, match="at the end"):
        post.startup_figures(time, vout, vref, np.zeros_like(time), np.zeros_like(time))


def test_startup_refuses_a_dead_regulator():
    time, vout, vref = startup_wave()
    with pytest.raises(post.NoFigure):
        post.startup_figures(time, 0.06 * vout, vref, vout, vout)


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


def no_vds(time):
    return (np.zeros_like(time),) * 3


def test_wake_time_of_an_exponential_from_the_mid_point_of_en():
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    figures = post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time))
    # en crosses 0.81 V halfway up its 1 us edge, at 2.5 us, just as vout starts to rise
    assert figures["wake_us"] == pytest.approx(0.4 * math.log(50), abs=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_rewake_counts_from_the_last_rise():
    # en high at 2 us, low again from 3.5 to 4.5 us; vout restarts after the second rise
    time, vout, vref = wake_wave([2e-6, 4.5e-6])
    en, dvdd = enable_wave(time, [(2e-6, 3.5e-6), (4.5e-6, 1.0)])
    figures = post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time), rises=2, name="rewake_us")
    assert list(figures) == ["rewake_us", "overshoot_pct", "max_vds_v", "max_vgd_v"]
    assert figures["rewake_us"] == pytest.approx(0.4 * math.log(50), abs=2e-3)


def test_wake_overshoot_above_the_final_value():
    time, vout, vref = wake_wave([2e-6])
    vout = vout + 0.09 * np.exp(-((time - 5e-6) / 0.2e-6) ** 2)
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    figures = post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), no_vds(time))
    expected = 100 * (1.8 * (1 - math.exp(-2.5 / 0.4)) + 0.09 - 1.8) / 1.8
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["wake_us"] > 2.5


@pytest.mark.parametrize("peaks", [(3.1, 2.2, 1.4), (1.4, 3.1, 2.2), (2.2, 1.4, 3.1)])
def test_wake_max_vds_over_the_three_natives(peaks):
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    vds = tuple(peak * np.exp(-((time - (3 + index) * 1e-6) / 1e-6) ** 2) for index, peak in enumerate(peaks))
    figures = post.wake_figures(time, vout, vref, en, dvdd, vds, no_vds(time))
    assert figures["max_vds_v"] == pytest.approx(3.1, abs=1e-6)
    figures = post.wake_figures(time, vout, vref, en, dvdd, no_vds(time), vds)
    assert figures["max_vgd_v"] == pytest.approx(3.1, abs=1e-6)
    assert figures["max_vds_v"] == pytest.approx(0, abs=1e-9)


def test_wake_stress_counts_either_polarity():
    time, vout, vref = wake_wave([2e-6])
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    vds = (np.full_like(time, 1.0), -3.4 * np.exp(-((time - 3e-6) / 1e-6) ** 2), np.full_like(time, 2.0))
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


def wake_columns(time, vout, vref, en, dvdd):
    names = ["time", "vout", "vref", "en", "dvdd", "vds_cascode", "vds_follower", "vds_catchup",
             "vgd_cascode", "vgd_follower", "vgd_catchup"]
    return names, [time, vout, vref, en, dvdd, *no_vds(time), *no_vds(time)]


def test_wake_bench_prints_no_figure_when_nothing_woke(tmp_path, capsys):
    time, vout, vref = wake_wave([2e-6], final=0.0)
    en, dvdd = enable_wave(time, [(2e-6, 1.0)])
    write_columns(tmp_path / "tran.txt", *wake_columns(time, vout, vref, en, dvdd))
    assert post.main(["post.py", "wake", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("no figure: final vout")


def test_rewake_bench_prints_its_figures(tmp_path, capsys):
    time, vout, vref = wake_wave([2e-6, 4.5e-6])
    en, dvdd = enable_wave(time, [(2e-6, 3.5e-6), (4.5e-6, 1.0)])
    write_columns(tmp_path / "tran.txt", *wake_columns(time, vout, vref, en, dvdd))
    assert post.main(["post.py", "rewake", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["rewake_us", "overshoot_pct", "max_vds_v", "max_vgd_v"]


def test_wake_needs_every_native(capsys):
    assert post.main(["post.py", "wake", os.path.join(CASES, "wake_no_catchup")]) == 1
    assert "no column vds_catchup" in capsys.readouterr().err


# Held off

def off_wave(vdd=3.3, logic=1.0, en_peak=0.0, woke=True, current=0.4e-6):
    """The off deck's timeline: ramp with en low, on 20 to 40 us, off, on from 80 us, dvdd lost at 95 us."""
    time = np.linspace(0, 130e-6, 13001)
    supply = vdd * np.clip(time / 10e-6, 0, 1)
    on = ((time > 22e-6) & (time < 40e-6)) | ((time > 82e-6) & (time < 96e-6))
    vout = 0.05 * np.exp(-((time - 6e-6) / 1e-6) ** 2) + (1.8 * on if woke and logic else 0.0)
    vout = vout + 0.03 * np.exp(-((time - 127e-6) / 1e-6) ** 2)
    vref = np.full_like(time, 1.2)
    en = 1.8 * (((time >= 20e-6) & (time < 40e-6)) | (time >= 80e-6)) + en_peak * np.exp(-((time - 15e-6) / 1e-6) ** 2)
    dvdd = 1.8 * logic * (time < 95.5e-6)
    # the ramp's charging current and the on windows' load die out before the late window
    rail = current + 50e-6 * (time < 10e-6) + 20e-6 * on + 2e-6 * ((time > 72e-6) & (time < 76e-6))
    return time, supply, supply - 1.0 * rail, vout, vref, en, dvdd, rail


@pytest.mark.parametrize("logic", [1.0, 0.0])
def test_off_figures_of_a_known_wave(logic):
    figures = post.off_figures(*off_wave(logic=logic))
    assert figures["off_output_v"] == pytest.approx(0.05, abs=1e-6)
    # 2 uA from 72 to 76 us over the 10 us window adds 0.8 uA
    assert figures["off_current_ua"] == pytest.approx(0.4 + 0.8, abs=5e-3)
    assert figures["dvdd_lost_v"] == pytest.approx(0.03, abs=1e-6)


def test_off_refuses_a_supply_short_of_its_setting():
    time, supply, vdd, vout, vref, en, dvdd, rail = off_wave()
    with pytest.raises(post.NoFigure, match="never reached"):
        post.off_figures(time, supply, 0.9 * vdd, vout, vref, en, dvdd, rail)
    with pytest.raises(post.NoFigure, match="never reached"):
        post.off_figures(time, np.minimum(supply, 3.3 * time / 78e-6), vdd, vout, vref, en, dvdd, rail)


def test_off_refuses_an_enable_not_held_low_through_the_ramp():
    with pytest.raises(post.NoFigure, match="not held off"):
        post.off_figures(*off_wave(en_peak=0.9))


def test_off_refuses_a_power_down_that_never_started_from_on():
    with pytest.raises(post.NoFigure, match="did not start from a working output"):
        post.off_figures(*off_wave(woke=False))


def test_off_without_dvdd_needs_no_wake():
    figures = post.off_figures(*off_wave(logic=0.0, woke=False))
    assert figures["dvdd_lost_v"] == pytest.approx(0.03, abs=1e-6)


def test_off_refuses_a_dvdd_that_never_fell():
    time, supply, vdd, vout, vref, en, dvdd, rail = off_wave()
    with pytest.raises(post.NoFigure, match="its loss was not tested"):
        post.off_figures(time, supply, vdd, vout, vref, en, np.full_like(time, 1.8), rail)


def test_off_output_is_taken_in_the_ramp_phase_only():
    time, supply, vdd, vout, vref, en, dvdd, rail = off_wave()
    figures = post.off_figures(time, supply, vdd, vout, vref, en, dvdd, rail)
    # the on windows reach 1.8 V, and only the ramp's 50 mV bump counts
    assert figures["off_output_v"] < 0.1
    assert figures["dvdd_lost_v"] < 0.1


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


# Supply rejection, noise, quiescent current

def test_psrr_known_attenuation_at_both_frequencies():
    frequency = np.logspace(3, 8, 501)
    vdd = np.ones_like(frequency, dtype=complex)
    vout = 0.01 * np.sqrt(frequency / 1e6) + 0j
    figures = post.psrr_figures(frequency, vout, vdd)
    assert figures["psrr_1mhz_db"] == pytest.approx(40, abs=0.01)
    assert figures["psrr_10mhz_db"] == pytest.approx(30, abs=0.01)


def test_noise_of_a_white_density():
    frequency = np.logspace(1, 6, 201)
    density = np.full_like(frequency, 100e-9)
    figures = post.noise_figures(frequency, density)
    assert figures["vn_uvrms"] == pytest.approx(100e-9 * math.sqrt(1e6 - 10) * 1e6, rel=1e-6)


def test_noise_refuses_a_short_sweep():
    frequency = np.logspace(2, 6, 101)
    with pytest.raises(post.MeasureError):
        post.noise_figures(frequency, np.ones_like(frequency))


def test_quiescent_current_is_rail_less_load():
    time = np.linspace(0, 50e-6, 5001)
    figures = post.quiescent_figures(time, np.full_like(time, 700e-6), np.full_like(time, 500e-6),
                                     np.full_like(time, 1.8), np.full_like(time, 1.2))
    assert figures["iq_ua"] == pytest.approx(200, rel=1e-9)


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


@pytest.mark.parametrize("errors", [(0.2, -0.4), (-0.4, 0.2)])
def test_accuracy_prints_worst_high_then_worst_low(errors):
    vref = np.full(2, 1.2)
    vout = 1.8 * (1 + np.array(errors) / 100)
    figures = post.accuracy_figures(vout, vref)
    assert figures == [("error_pct", pytest.approx(0.2)), ("error_pct", pytest.approx(-0.4))]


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
    write_columns(tmp_path / "tran.txt", ["time", "vout", "vref"], [time, vout, vref])
    assert post.main(["post.py", "transient", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["error_pct", "droop_mv", "release_mv", "peak_v"]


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
