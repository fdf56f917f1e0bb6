"""Tests of the corner header handling of the command-bench runner."""

import pytest

from sim import spice

PARAMETERS = """* resistor parameters
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*45.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0}
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    parameters = tmp_path / "parameters_res_high.spice"
    parameters.write_text(PARAMETERS)
    header = tmp_path / "header.spice"
    header.write_text(f"* ss_hot\n.include {parameters}\n.temp 85\n.param vdd=1.71\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    for name, value in (("HEADER", header), ("NETLIST", tmp_path / "cells.spice"),
                        ("DIR", run_folder), ("CORNER", "ss_hot")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return run_folder


def test_header_keeps_the_corner_as_it_is(corner):
    text = spice.header()
    assert ".temp 85" in text
    assert "parameters_res_high.spice" in text


def test_header_replaces_the_temperature(corner):
    text = spice.header(temp=27)
    assert ".temp 27" in text
    assert ".temp 85" not in text


def test_header_scales_only_the_high_po_sheet(corner):
    text = spice.header(res_scale=0.95)
    copy = corner / "parameters_res_scaled.spice"
    assert str(copy) in text
    scaled = copy.read_text()
    assert "{0.95*(325.0+corner_factor*45.0)}" in scaled
    assert "{2000.0+corner_factor*300.0}" in scaled


def test_header_fails_without_a_resistor_sheet(corner, tmp_path):
    (tmp_path / "parameters_res_high.spice").write_text("* nothing here\n")
    with pytest.raises(spice.SimulationError):
        spice.header(res_scale=1.05)


def test_header_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.header()


def test_read_wrdata_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path)
    path.write_text("time v(a)\n0 1 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "missing.txt")


def test_measured_fails_on_a_missing_measure():
    assert spice.measured("tpd = 1.5e-9 targ=2e-9\n", "tpd") == pytest.approx(1.5e-9)
    with pytest.raises(spice.SimulationError):
        spice.measured("other = 1\n", "tpd")


def test_parameter_falls_back_to_its_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CLK_EDGE", raising=False)
    assert spice.parameter("clk_edge", 200e-12) == 200e-12
    with pytest.raises(spice.SimulationError):
        spice.parameter("clk_edge")


def test_parameter_of_the_corner_wins(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CLK_EDGE", "4e-10")
    assert spice.parameter("clk_edge", 200e-12) == 4e-10


def test_parameter_rejects_a_garbled_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CLK_EDGE", "400ps")
    with pytest.raises(spice.SimulationError):
        spice.parameter("clk_edge", 200e-12)


def test_solver_takes_klu_for_a_transient():
    assert spice.solver("* deck\n.tran 50p 1u 0 250p\n") == ".options klu\n"
    assert spice.solver(".control\n  tran 1n 2u 0 1n\n.endc\n") == ".options klu\n"


def test_solver_keeps_the_default_for_noise_and_operating_points():
    assert spice.solver(".tran 1n 1u\n.noise v(out) vin dec 10 1 1meg\n") == ""
    assert spice.solver(".control\nop\ndc vin 0 1 0.1\n.endc\n") == ""
    assert spice.solver("* the word transient alone\n") == ""


def test_timed_gives_the_exit_code_and_cpu_and_runs_side_threads_niced(tmp_path):
    import threading

    log = tmp_path / "run.log"
    code, seconds = spice.timed(["sh", "-c", "nice; exit 3"], tmp_path, log)
    assert code == 3 and seconds >= 0
    assert log.read_text().strip() == "0"

    # Run the same from a side thread, which takes the lower priority
    found = {}
    thread = threading.Thread(target=lambda: found.update(result=spice.timed(["sh", "-c", "nice"], tmp_path, log)))
    thread.start()
    thread.join()
    assert found["result"][0] == 0
    assert log.read_text().strip() == str(spice.SIDE_NICENESS)
