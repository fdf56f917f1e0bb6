"""Tests of the sampling-instant search on an ideal comparator."""

import pytest

from sim import aperture

# An ideal comparator whose internal clock clki follows CLK by 100 ps, and whose
# master freezes the input 150 ps after clki, each delay a matched line. The
# slave takes the master while the delayed clock is high.
STUB = """* ideal comparator with a known aperture
.model closed_low sw vt={low} vh=1e-3 ron=0.1 roff=1e12
.model closed_high sw vt={high} vh=1e-3 ron=0.1 roff=1e12

.subckt comparator INP INN CLK OUTP OUTN VDDD VSS
Ebuffer clkb VSS CLK VSS 2
Rbuffer clkb lead 50
Tbuffer lead VSS clki VSS z0=50 td=100p
Rclki clki VSS 50
Eclock clkx VSS clki VSS 2
Rclock clkx near 50
Tclock near VSS clkd VSS z0=50 td={aperture}
Rclkd clkd VSS 50
Ediff diff VSS INP INN 1
Smaster diff master VSS clkd closed_low
Cmaster master VSS 1p
Ebuffer2 copy VSS master VSS 1
Sslave copy slave clkd VSS closed_high
Cslave slave VSS 1p
Bp rawp VSS V = v(VDDD) * (0.5 + 0.5 * tanh((v(slave) - {trip}) / 1e-5))
Bn rawn VSS V = v(VDDD) * (0.5 - 0.5 * tanh((v(slave) - {trip}) / 1e-5))
Rp rawp OUTP 1k
Rn rawn OUTN 1k
Cp OUTP VSS 10f
Cn OUTN VSS 10f
.ends comparator

.subckt retimer D DB CLK Q QB DOUT VDDD VSS
Rq Q VSS 1k
Rqb QB VSS 1k
Rdout DOUT VSS 1k
.ends retimer

.subckt dac D DB VGP VGN VREFP VREFN VDDA VSS
Rp VGP VSS 1meg
Rn VGN VSS 1meg
.ends dac

.subckt dac_k0 D DB SUMP SUMN VREFP VREFN VDDA VSS
Rp SUMP VSS 1meg
Rn SUMN VSS 1meg
.ends dac_k0
"""


def ideal(tmp_path, monkeypatch, delay, trip=0.4e-3, vddd=1.8):
    header = tmp_path / "header.spice"
    header.write_text("* ideal\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STUB.format(aperture=f"{delay:.6g}", trip=trip, low=-vddd / 2, high=vddd / 2))
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", folder),
                        ("CORNER", "tt"), ("VDD", 1.8), ("VDDD", vddd)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


@pytest.mark.parametrize("delay", [150e-12, 320e-12])
def test_search_finds_a_known_aperture(tmp_path, monkeypatch, delay):
    print(f"searching an ideal comparator that samples {delay * 1e12:.0f} ps after clki", flush=True)
    ideal(tmp_path, monkeypatch, delay)
    found = aperture.find()
    assert found["clki_s"] == pytest.approx(delay, abs=3e-12)
    assert found["pin_s"] == pytest.approx(delay + 100e-12, abs=4e-12)
    assert found["up_s"] == pytest.approx(found["down_s"], abs=3e-12)


def test_replay_rejects_a_flipped_bracket_end():
    lines = ["aperture_run 0 -3E-10 0 1.8 0 1.8", "aperture_run 1 9E-10 0 1.8 0 1.8"]
    with pytest.raises(aperture.ApertureError):
        aperture.replay("\n".join(lines), 1, 1.8)


def test_replay_rejects_a_run_at_the_wrong_offset():
    lines = ["aperture_run 0 -3E-10 0 1.8 1.8 0", "aperture_run 1 8E-10 0 1.8 0 1.8"]
    with pytest.raises(aperture.ApertureError):
        aperture.replay("\n".join(lines), 1, 1.8)


def test_edge_lead_needs_both_edges():
    with pytest.raises(aperture.ApertureError):
        aperture.edge_lead("aperture_clki_edge 3.6E-08\n")
    with pytest.raises(aperture.ApertureError):
        aperture.edge_lead("aperture_clki_edge 3.6E-08\naperture_pin_edge 3.7E-08\n")
