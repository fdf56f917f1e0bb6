"""Tests of the CI time table."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import time_table  # noqa: E402


def make_run(spec, bench, point, start, end, log=None):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    command = folder / ("command.log.cmd" if log is not None else "run.log.cmd")
    command.write_text("cd here && run\n")
    os.utime(command, (start, start))
    output = folder / ("command.log" if log is not None else "run.log")
    output.write_text(log or "done\n")
    os.utime(output, (end, end))


def test_table_gives_wall_minutes_cpu_and_the_last_run(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "loop_dc", "tt", 1000, 1600, "spice: loop_dc took 540.0 s of CPU\nmodel: build took 60.0 s of CPU\n")
    make_run(spec, "loop_dc", "tt_sample_1", 1000, 1300, "spice: loop_dc took 300.0 s of CPU\n")
    make_run(spec, "ota1_loop", "ss_cold", 1100, 1160)
    runs = time_table.collect(spec)
    text = time_table.table(runs, [("spec", 700.0)], {"loop_dc": 20.0})

    # loop_dc: 10 min wall at tt, 15 min of CPU, 900 of 960 s
    assert "| loop_dc | 10.0 |" in text
    assert "| 1 of 5.0 to 5.0 | 15.0 | 94% | 50% of 20.0 min |" in text
    assert "| ota1_loop |  | 1.0 |  |  |  |  | 1.0 | 6% | 3% of 30.0 min |" in text
    assert "The last to end was loop_dc at tt, which started 0.0 minutes in and ran 10.0." in text
    assert "| spec | 700 |" in text


def test_point_names_split_the_sample():
    assert time_table.point_name(Path("tt_sample_3")) == ("tt", "sample 3")
    assert time_table.point_name(Path("ss_cold")) == ("ss_cold", "")


def test_a_run_without_its_command_line_fails(tmp_path):
    folder = tmp_path / "spec" / "loop_dc" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("nothing\n")
    with pytest.raises(time_table.RecordError):
        time_table.collect(tmp_path / "spec")


def test_an_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(time_table.RecordError):
        time_table.collect(tmp_path / "spec")


def test_timeouts_read_each_bench_and_default_to_thirty(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "loop_tone"\nminutes = 60\n\n[[bench]]\nname = "loop_dc"\n')
    assert time_table.timeouts(config) == {"loop_tone": 60.0, "loop_dc": 30.0}
    config.write_text('kind = "models"\n')
    with pytest.raises(time_table.RecordError):
        time_table.timeouts(config)


def test_a_command_without_cpu_lines_counts_its_wall_time(tmp_path):
    make_run(tmp_path / "spec", "decimator_flow", "tt", 1000, 1300, "flow: routed\n")
    assert time_table.collect(tmp_path / "spec")[0]["cpu"] == pytest.approx(300.0)
