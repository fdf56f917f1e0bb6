"""Tests of the sampling-instant search on an ideal comparator."""

import pytest

from sim import aperture, trip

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


def recorded_log(direction, aperture_s, vddd=1.8):
    """Echo lines of the bisection on a comparator that sees a step arriving before aperture_s."""
    lines = []
    old, new = ((0.0, vddd), (vddd, 0.0))[::direction]

    def late(offset):
        seen = offset < aperture_s
        lines.append(f"{aperture.TAG} {len(lines)} {offset:.6g} {old[0]:g} {old[1]:g} "
                     f"{' '.join(f'{value:g}' for value in (new if seen else old))}")
        return not seen

    trip.bisect(late, *aperture.BRACKET, decisions=aperture.RUNS)
    return "\n".join(lines)


@pytest.mark.parametrize("direction, aperture_s", [(1, 196e-12), (-1, 184e-12), (1, 0.5e-12)])
def test_replay_finds_a_known_arrival_in_both_directions(direction, aperture_s):
    offset, resolution = aperture.replay(recorded_log(direction, aperture_s), direction, 1.8)
    assert resolution == pytest.approx(1.2e-9 / 2**10 / 2)
    assert abs(offset - aperture_s) <= resolution


def test_replay_rejects_the_other_direction():
    with pytest.raises(aperture.ApertureError, match="step down"):
        aperture.replay(recorded_log(1, 196e-12), -1, 1.8)
    with pytest.raises(aperture.ApertureError, match="step up"):
        aperture.replay(recorded_log(-1, 196e-12), 1, 1.8)


def test_replay_rejects_a_flipped_bracket_end():
    lines = ["aperture_run 0 -3E-10 0 1.8 0 1.8", "aperture_run 1 9E-10 0 1.8 0 1.8"]
    with pytest.raises(aperture.ApertureError):
        aperture.replay("\n".join(lines), 1, 1.8)


def test_replay_rejects_a_run_at_the_wrong_offset():
    lines = ["aperture_run 0 -3E-10 0 1.8 1.8 0", "aperture_run 1 8E-10 0 1.8 0 1.8"]
    with pytest.raises(aperture.ApertureError):
        aperture.replay("\n".join(lines), 1, 1.8)


def test_replay_rejects_a_short_or_garbled_log():
    log = recorded_log(1, 196e-12)
    with pytest.raises(aperture.ApertureError, match="stopped after 11"):
        aperture.replay(log.rsplit("\n", 1)[0], 1, 1.8)
    with pytest.raises(aperture.ApertureError):
        aperture.replay(log.replace(" 1.8 0\n", " 1.8 x\n", 1), 1, 1.8)


def test_edge_lead_needs_both_edges():
    with pytest.raises(aperture.ApertureError):
        aperture.edge_lead("aperture_clki_edge 3.6E-08\n")
    with pytest.raises(aperture.ApertureError):
        aperture.edge_lead("aperture_clki_edge 3.6E-08\naperture_pin_edge 3.7E-08\n")
