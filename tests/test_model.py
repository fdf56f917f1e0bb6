"""Tests of the real-number model's package, build and run."""

import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sim import idle, measure, model, pulse

CASES = Path(__file__).parent / "cases"
NOMINAL = json.loads((CASES / "model_nominal.json").read_text())


# Parameter package

def test_resample_keeps_a_line():
    table = model.resample([-2.0, 0.0, 2.0], [-4.0, 0.0, 4.0], -1.0, 1.0, 5)
    assert np.allclose(table, [-2.0, -1.0, 0.0, 1.0, 2.0])


def test_resample_rejects_a_short_span():
    with pytest.raises(model.ModelError):
        model.resample([-0.5, 0.5], [-1.0, 1.0], -1.0, 1.0, 5)


def test_resample_rejects_falling_or_garbled_tables():
    with pytest.raises(model.ModelError):
        model.resample([1.0, -1.0], [1.0, -1.0], -1.0, 1.0, 3)
    with pytest.raises(model.ModelError):
        model.resample([-1.0, np.nan, 1.0], [0.0, 0.0, 0.0], -1.0, 1.0, 3)


def test_package_names_every_parameter():
    text = model.package(NOMINAL, "test corner")
    assert text.startswith("// test corner")
    for name, _ in model.SCALARS:
        assert f"localparam real {name} = " in text
    assert "localparam int TRIM1_CODE = 3;" in text


def test_package_rejects_a_missing_or_garbled_parameter():
    missing = dict(NOMINAL)
    del missing["g_res_s"]
    with pytest.raises(model.ModelError):
        model.package(missing, "test")
    garbled = dict(NOMINAL, dac_high_v="high")
    with pytest.raises(model.ModelError):
        model.package(garbled, "test")
    with pytest.raises(model.ModelError):
        model.package(dict(NOMINAL, trim2_code=8), "test")


def test_rescaled_scales_conductances_only():
    result = {key: {"code": 4, "ratios": [1.0] * 8, "error_pct": 2.0} for key in ("integrator1", "integrator2")}
    case = model.rescaled(NOMINAL, result, 1.25)
    assert case["g_in1_s"] == pytest.approx(NOMINAL["g_in1_s"] / 1.25)
    assert case["sum_response"] == NOMINAL["sum_response"]
    assert case["trim1_code"] == 4
    assert case["rc2_s"] == pytest.approx(1.02 * 31.25e-9 / 0.3)


def test_read_bits_rejects_short_or_garbled_files(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n1\n")
    assert list(model.read_bits(path, 3)) == [1, -1, 1]
    with pytest.raises(model.ModelError):
        model.read_bits(path, 4)
    path.write_text("1\n0\nx\n")
    with pytest.raises(model.ModelError):
        model.read_bits(path, 3)
    with pytest.raises(model.ModelError):
        model.read_bits(tmp_path / "none.txt", 3)


# Model behaviour with the design's nominal values

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    return model.build(folder, model.package(NOMINAL, "nominal test values")), folder


def test_model_follows_a_dc_input_in_both_signs(binary):
    path, folder = binary
    for offset in (0.3, -0.3):
        bits = model.run(path, folder, 288, offset=offset, name="dc")
        assert bits[32:].mean() == pytest.approx(offset, abs=0.02)


def test_model_tone_reaches_the_loop_sqnr(binary):
    # A 16384-sample record of the ideal loop with its resonator reads about 59 dB
    path, folder = binary
    length, tone_bin = 16384, 51
    bits = model.run(path, folder, 64 + length, amplitude=0.5, frequency=tone_bin / length / 31.25e-9,
                     name="tone")[64:]
    assert measure.band_sndr(bits, tone_bin, length // 64) > 57.0


def test_package_rejects_a_missing_or_uneven_response():
    missing = dict(NOMINAL)
    del missing["dac_response"]
    with pytest.raises(model.ModelError):
        model.package(missing, "test")
    with pytest.raises(model.ModelError):
        model.package(dict(NOMINAL, x1_response=NOMINAL["x1_response"][:-1]), "test")
    with pytest.raises(model.ModelError):
        model.package(dict(NOMINAL, sum_response=[0.0, 0.5]), "test")


def test_read_sums_rejects_short_or_garbled_files(tmp_path):
    path = tmp_path / "sums.txt"
    path.write_text("31.4 0.1 0.2 0.3\n62.7 0.2 0.3 0.4\n")
    times, values, x1, x2 = model.read_sums(path, 2)
    assert times[1] == pytest.approx(62.7e-9) and values[0] == 0.1 and x2[1] == 0.4
    with pytest.raises(model.ModelError):
        model.read_sums(path, 3)
    path.write_text("31.4 0.1 0.2 0.3\n62.7 x 0.3 0.4\n")
    with pytest.raises(model.ModelError):
        model.read_sums(path, 2)
    with pytest.raises(model.ModelError):
        model.read_sums(tmp_path / "none.txt", 2)


def test_model_pulse_response_of_the_nominal_values(binary):
    # The nominal direct path of 1.16 units and the strings' 1 ns delay put the
    # first sample near 2 and the third near 3.8, in either bit polarity
    path, folder = binary
    for index in (pulse.SETTLE, pulse.SETTLE + 1):
        result = model.pulse_response(path, folder, index)
        assert result["l1"] == pytest.approx(1.98, abs=0.03)
        assert result["l2"] == pytest.approx(2.82, abs=0.03)
        assert result["l3"] == pytest.approx(3.80, abs=0.03)


def test_model_takes_a_given_first_decision_and_runs_without_noise(binary):
    path, folder = binary
    low = model.run(path, folder, 40, offset=1e-3, noise=0.0, name="low", extra=["+first_decision=0"])
    high = model.run(path, folder, 40, offset=1e-3, noise=0.0, name="high", extra=["+first_decision=1"])
    assert low[1] == -1 and high[1] == 1
    quiet = [model.run(path, folder, 200, offset=1e-3, noise=0.0, seed=seed, name="quiet") for seed in (1, 2)]
    assert np.array_equal(*quiet)
    with pytest.raises(model.ModelError):
        model.run(path, folder, 40, noise=-1.0)


def test_read_x2_rejects_short_or_garbled_files(tmp_path):
    path = tmp_path / "x2.txt"
    path.write_text("0.01\n-0.02\n0.03\n")
    assert list(model.read_x2(path, 3)) == pytest.approx([0.01, -0.02, 0.03])
    with pytest.raises(model.ModelError):
        model.read_x2(path, 4)
    path.write_text("0.01\nnan\n0.03\n")
    with pytest.raises(model.ModelError):
        model.read_x2(path, 3)
    path.write_text("0.01\nx\n0.03\n")
    with pytest.raises(model.ModelError):
        model.read_x2(path, 3)
    with pytest.raises(model.ModelError):
        model.read_x2(tmp_path / "none.txt", 3)


def test_lost_x2_of_the_nominal_resonator():
    # g_in1 / -g_res = 33.3, so a lost 1 mV holds x2 at 33.3 mV
    assert model.lost_x2(NOMINAL, 1e-3) == pytest.approx(33.3e-3, rel=1e-3)
    assert model.lost_x2(NOMINAL, -2e-3) == pytest.approx(-66.6e-3, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.lost_x2(dict(NOMINAL, g_res_s=3e-7), 1e-3)
    with pytest.raises(model.ModelError):
        model.lost_x2({key: value for key, value in NOMINAL.items() if key != "g_in1_s"}, 1e-3)


def test_model_x2_tells_a_lost_input_from_a_kept_one(binary):
    # +60 mV for the first 8 cycles leaves the nominal loop alternating with
    # 1 mV lost, while 3 mV from rest is kept
    path, folder = binary
    bits, x2 = model.run(path, folder, 2113, offset=1e-3, noise=0.0, prefix=0.06, prefix_cycles=8,
                         name="lost", extra=["+first_decision=0"], x2=True)
    assert len(x2) == 2113 and idle.toggle_rate(bits[65:]) == 1.0
    assert idle.lost_share(x2[65:], model.lost_x2(NOMINAL, 1e-3)) == pytest.approx(1.0, abs=0.05)
    bits, x2 = model.run(path, folder, 2113, offset=3e-3, noise=0.0, name="kept",
                         extra=["+first_decision=0"], x2=True)
    assert abs(idle.lost_share(x2[65:], model.lost_x2(NOMINAL, 3e-3))) < 0.1


def test_direct_path_test_bug_still_applies():
    # small_input's record of the model that loses 1 mV rests on this patch
    patch = Path(__file__).parent / "faults" / "model_direct_path_strong.patch"
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=model.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
