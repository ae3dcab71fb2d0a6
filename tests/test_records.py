import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.interpolate import RectBivariateSpline

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import records, step  # noqa: E402
from model.blocks import Blocks, Point  # noqa: E402

VREF = 1.2
BETA = 2 / 3
FOLLOWER_GM = 0.05
FOLLOWER_VT = 0.1


def linear_blocks():
    """A regulator of linear blocks: a 50 mS follower, a 0.33 mS amplifier and a 30 pF gate."""
    gates = np.arange(1.4, 2.6001, 0.01)
    outs = np.arange(1.5, 2.1001, 0.02)
    current = FOLLOWER_GM * (gates[:, None] - outs[None, :] - FOLLOWER_VT)
    follower = RectBivariateSpline(gates, outs, current)
    fb = np.arange(1.0, 1.4001, 1e-3)
    frequency = np.logspace(1, 9, 161)
    zeros = np.zeros(len(frequency), dtype=complex)

    def point(load, gate, out):
        return Point(load=load, gate=gate, out=out, gm_ea=3.3e-4, pole_ea=36e6, g_ea=1.4e-8,
                     c_gate=30e-12, c_gs=2.2e-12, gm=FOLLOWER_GM, g_out=FOLLOWER_GM, frequency=frequency,
                     supply_gate={"core": zeros, "bias": zeros}, supply_out={"core": zeros, "bias": zeros},
                     noise_ea=np.full(len(frequency), 20e-9))

    light_gate = 1.8 + FOLLOWER_VT + 0.5e-3 / FOLLOWER_GM
    full_gate = 1.8 + FOLLOWER_VT + 10e-3 / FOLLOWER_GM
    return Blocks(vref=VREF, beta=BETA, g_divider=1 / 550e3, bleed=10e-6, ib_ea=10e-6, gate_hold=light_gate,
                  fb_table=fb, ea_table=3.3e-4 * (VREF - fb), follower=follower,
                  gate_range=(gates[0], gates[-1]), out_range=(outs[0], outs[-1]),
                  light=point(0.5e-3, light_gate, 1.8), full=point(10e-3, full_gate, 1.8))


# Step size

def test_step_current_takes_its_size():
    times = np.array([29e-6, 30.005e-6, 35e-6, 40.005e-6, 45e-6])
    assert step.step_current(times, 2e-3) == pytest.approx([0, 1e-3, 2e-3, 1e-3, 0], abs=1e-12)
    assert step.step_current(times) == pytest.approx(step.step_current(times, 9.5e-3), abs=0)


def test_load_step_default_is_the_bench_step():
    blocks = linear_blocks()
    default_time, default_pin = step.load_step(blocks)
    time, pin = step.load_step(blocks, step=step.STEP)
    assert np.array_equal(default_time, time)
    assert np.array_equal(default_pin, pin)


def test_droop_of_no_step_is_zero():
    assert records.droop_mv(linear_blocks(), size=0.0) == pytest.approx(0.0, abs=1e-3)


def test_droop_grows_with_step_and_falls_with_gate_capacitance():
    blocks = linear_blocks()
    sizes = [records.droop_mv(blocks, size=size) for size in (1e-3, 4.5e-3, 9.5e-3)]
    assert 0 < sizes[0] < sizes[1] < sizes[2]
    assert records.droop_mv(blocks, scale=2.0) < records.droop_mv(blocks, scale=0.5)


# Mismatch draws

def test_offset_alone_moves_the_output_by_its_share_of_vref():
    errors = records.error_draws(1e-3, 0.0, BETA, VREF, count=1000)
    offsets, _ = records.errors.draws(1e-3, 0.0, 1000, records.SEED)
    assert errors == pytest.approx(100 * offsets / VREF, rel=1e-9)


def test_ratio_alone_moves_the_output_against_it():
    errors = records.error_draws(0.0, 0.01, BETA, VREF, count=1000)
    _, ratios = records.errors.draws(0.0, 0.01, 1000, records.SEED)
    assert errors == pytest.approx(100 * (1 / (1 + ratios) - 1), rel=1e-9)


# Table

def test_table_goes_between_its_lines(tmp_path):
    document = tmp_path / "model.rst"
    document.write_text(f"Title\n\n{records.TABLE_BEGIN}\nold\n{records.TABLE_END}\n\nAfter\n")
    records.write_table(str(document), f"{records.TABLE_BEGIN}\nnew\n{records.TABLE_END}")
    assert document.read_text() == f"Title\n\n{records.TABLE_BEGIN}\nnew\n{records.TABLE_END}\n\nAfter\n"


def test_differences_in_db_degrees_and_percent():
    assert records.difference(42.0, 46.0, "dB") == "-4.00 dB"
    assert records.difference(83.0, 78.0, "deg") == "+5.0 deg (+6.4 %)"
    assert records.difference(125.0, 130.0, "mV") == "-3.8 %"


# Missing runs

def test_missing_runs_stop_the_records(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.records", "--reuse", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_missing_transistor_run_stops_the_records(tmp_path):
    with pytest.raises(records.RecordsError, match="missing from the transistors' run"):
        records.run_folder(str(tmp_path), "loop", 0.5e-3)
