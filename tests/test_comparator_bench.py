"""Tests of the comparator benches' search and delay decks on an ideal comparator."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

from sim import blocks

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("comparator_delay", ROOT / "benches" / "comparator_delay.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# An ideal master-slave comparator: the master tracks the input while CLK is
# low, the slave takes it on the rising edge, and each output settles through
# 1 kOhm and 1 pF, so it crosses VDDD/2 exactly 1 ns * ln 2 after the edge.
STUB = """* ideal comparator and retimer
.model closed_low sw vt=-0.9 vh=1e-3 ron=0.1 roff=1e12
.model closed_high sw vt=0.9 vh=1e-3 ron=0.1 roff=1e12

.subckt comparator INP INN CLK OUTP OUTN VDDD VSS
Eclki clki VSS CLK VSS 1
Ediff diff VSS INP INN 1
Smaster diff master VSS CLK closed_low
Cmaster master VSS 1p
Ebuffer copy VSS master VSS 1
Sslave copy slave CLK VSS closed_high
Cslave slave VSS 1p
Bp rawp VSS V = v(VDDD) * (0.5 + 0.5 * tanh((v(slave) - {trip}) / {width}))
Bn rawn VSS V = v(VDDD) * (0.5 - 0.5 * tanh((v(slave) - {trip}) / {width}))
Rp rawp OUTP 1k
Rn rawn OUTN 1k
Cp OUTP VSS 1p
Cn OUTN VSS 1p
Cinp INP VSS 40f
Cinn INN VSS 40f
.ends comparator

.subckt retimer D DB CLK Q QB DOUT VDDD VSS
Rq Q VSS 1k
Rqb QB VSS 1k
Rdout DOUT VSS 1k
.ends retimer
"""


def ideal(tmp_path, monkeypatch, trip, width=1e-5):
    header = tmp_path / "header.spice"
    header.write_text("* ideal\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STUB.format(trip=trip, width=width))
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", folder),
                        ("CORNER", "tt"), ("VDD", 1.8), ("VDDD", 1.8)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


@pytest.mark.parametrize("trip", [3.37e-3, -17.2e-3])
def test_search_deck_finds_known_trip(tmp_path, monkeypatch, trip):
    print(f"searching an ideal comparator tripping at {trip * 1e3:+.2f} mV", flush=True)
    ideal(tmp_path, monkeypatch, trip)
    point = bench.find_trip("trip")
    assert abs(point - trip) <= 100e-3 / 2**10 / 2


def test_delay_deck_measures_known_delay(tmp_path, monkeypatch):
    print("measuring both overdrives of an ideal comparator", flush=True)
    ideal(tmp_path, monkeypatch, 3.37e-3)
    waves = bench.delay_runs(3.37e-3)
    for sign in (+1, -1):
        assert bench.delay(waves[sign], sign) == pytest.approx(1e-9 * math.log(2), abs=10e-12)


def test_delay_deck_catches_a_wrong_sign(tmp_path, monkeypatch):
    ideal(tmp_path, monkeypatch, 3.37e-3)
    waves = bench.delay_runs(3.37e-3)
    with pytest.raises(bench.trip.TripError):
        bench.delay(waves[+1], -1)


def test_delay_limit_is_the_locked_row():
    assert bench.spice.locked_limit("comparator_delay.delay_ns", "max") == 8


def test_bench_prints_both_delays_and_the_margin(tmp_path, monkeypatch, capsys):
    ideal(tmp_path, monkeypatch, -17.2e-3)
    bench.main()
    printed = capsys.readouterr().out.splitlines()
    delays = [float(line.split("=")[1]) for line in printed if line.startswith("delay_ns =")]
    margins = [float(line.split("=")[1]) for line in printed if line.startswith("delay_margin_ns =")]
    assert delays == pytest.approx([0.6931, 0.6931], abs=0.01)
    assert margins == pytest.approx([8 - 0.6931], abs=0.01)


def test_memory_deck_finds_the_same_trip_after_either_decision(tmp_path, monkeypatch):
    print("searching an ideal comparator after a high and after a low decision", flush=True)
    # Sharpen the stub's outputs, because a 16-decision search ends within a microvolt of the trip
    ideal(tmp_path, monkeypatch, -2.3e-3, width=1e-8)
    points = blocks.comparator_memory()
    resolution = 2 * blocks.MEMORY_BRACKET / 2**(blocks.MEMORY_DECISIONS - 2) / 2
    assert abs(points["high"] + 2.3e-3) <= resolution
    assert abs(points["low"] + 2.3e-3) <= resolution
