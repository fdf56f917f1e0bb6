"""Tests of the figure reader of the decimator benches."""

import pytest

from sim import figures

LOG = """checked 891 outputs
failures = 3
setup_slack_ns = 8.4775
hold_slack_ns = -0.0125
"""


# Known answers

def test_reads_count_and_slack():
    assert figures.count(LOG, "failures") == 3
    assert figures.read(LOG, "setup_slack_ns") == pytest.approx(8.4775)
    assert figures.read(LOG, "hold_slack_ns") == pytest.approx(-0.0125)


def test_name_is_whole_line_start():
    text = "total_failures = 5\nfailures = 2\n"
    assert figures.count(text, "failures") == 2


# Missing or garbled input

def test_missing_figure_fails():
    with pytest.raises(figures.FigureError):
        figures.count("checked 891 outputs\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(figures.FigureError):
        figures.count("failures = 0\nfailures = 4\n", "failures")


@pytest.mark.parametrize("value", ["", "x", "1.5", "nan", "0 0"])
def test_garbled_count_fails(value):
    with pytest.raises(figures.FigureError):
        figures.count(f"failures = {value}\n", "failures")


def test_negative_count_fails():
    with pytest.raises(figures.FigureError):
        figures.count("violations = -1\n", "violations")


@pytest.mark.parametrize("value", ["inf", "-inf", "nan", "INF"])
def test_infinite_slack_fails(value):
    with pytest.raises(figures.FigureError):
        figures.read(f"setup_slack_ns = {value}\n", "setup_slack_ns")


def test_unconstrained_slack_fails():
    text = "setup_slack_ns = 1000000000000000019884624838656.0000\n"
    with pytest.raises(figures.FigureError):
        figures.read(text, "setup_slack_ns", largest=1e3)
    assert figures.read("setup_slack_ns = -999\n", "setup_slack_ns", largest=1e3) == -999
