"""Tests of the DAC timing bench's edge measurement."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dac_timing", ROOT / "benches" / "dac_timing.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 31.25e-9
VDDD = 1.8


def record(edge_after, pin_lead=0.15e-9):
    """CLK pin and clki rising every period, each drive toggling edge_after past the clki edge."""
    time = np.arange(0, 131e-9, 5e-12)
    phase = np.mod(time - 5e-9, PERIOD)
    pin = np.where(phase < PERIOD / 2, VDDD, 0.0)
    clki = np.where(np.mod(time - 5e-9 - pin_lead, PERIOD) < PERIOD / 2, VDDD, 0.0)
    count = np.floor((time - 5e-9 - pin_lead - edge_after) / PERIOD)
    toggled = np.where(np.mod(count, 2) == 0, 1.4, 0.4)
    data = {"time": time, "v(clk)": pin, "v(xq.xcmp.clki)": clki}
    for index, node in enumerate(bench.DRIVES):
        data[node] = toggled if index % 2 == 0 else 1.8 - toggled
    data["v(dout)"] = np.where(toggled > 0.9, VDDD, 0.0)
    return data


def test_edges_run_from_the_sampling_instant_and_from_the_pin():
    sampled, pinned = bench.edge_times(record(16.2e-9), 0.2e-9, VDDD)
    assert sampled.size == 12
    assert sampled == pytest.approx(16.0e-9, abs=10e-12)
    assert pinned == pytest.approx(16.35e-9, abs=10e-12)


def test_a_later_instant_reads_earlier_edges():
    early, _ = bench.edge_times(record(16.2e-9), 0.1e-9, VDDD)
    late, _ = bench.edge_times(record(16.2e-9), 0.3e-9, VDDD)
    assert early - late == pytest.approx(np.full(12, 0.2e-9), abs=1e-12)


def test_a_drive_that_never_moves_fails():
    data = record(16.2e-9)
    data[bench.DRIVES[0]] = np.full(data["time"].size, 1.4)
    with pytest.raises(ValueError):
        bench.edge_times(data, 0.2e-9, VDDD)


def test_dout_runs_from_the_pin():
    dout = bench.dout_times(record(16.2e-9), VDDD)
    assert dout.size == 3
    assert dout == pytest.approx(16.35e-9, abs=10e-12)


def test_dout_counts_the_pin_to_clki_delay():
    early = bench.dout_times(record(16.2e-9, pin_lead=0.1e-9), VDDD)
    late = bench.dout_times(record(16.2e-9, pin_lead=0.3e-9), VDDD)
    assert early - late == pytest.approx(np.full(3, -0.2e-9), abs=1e-12)


def test_a_dout_that_never_moves_fails():
    data = record(16.2e-9)
    data["v(dout)"] = np.full(data["time"].size, VDDD)
    with pytest.raises(ValueError):
        bench.dout_times(data, VDDD)
