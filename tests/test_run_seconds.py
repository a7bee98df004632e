import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import run_seconds  # noqa: E402


def make_run(folder, relative, seconds, name="run.log"):
    run = folder / relative
    run.mkdir(parents=True, exist_ok=True)
    (run / f"{name}.cmd").write_text("cd . && ngspice -b run.sp\n")
    log = run / name
    log.write_text("done\n")
    now = time.time()
    os.utime(log, (now + seconds, now + seconds))
    return log


def by_key(found):
    return {(section, bench, point): seconds for section, bench, point, seconds in found}


def test_known_seconds_by_section_bench_and_point(tmp_path):
    make_run(tmp_path, "spec/lane/tt", 600, "command.log")
    make_run(tmp_path, "spec/mux4/ss_s2", 45)
    make_run(tmp_path, "faults/ckdiv_driver_width/spec/ckdiv/ff", 20)
    found = by_key(run_seconds.runs(tmp_path))
    assert set(found) == {("spec", "lane", "tt"), ("spec", "mux4", "ss_s2"),
                          ("faults", "ckdiv_driver_width", "spec/ckdiv/ff")}
    assert found["spec", "lane", "tt"] == pytest.approx(600, abs=2)
    assert found["spec", "mux4", "ss_s2"] == pytest.approx(45, abs=2)
    sums = run_seconds.totals(run_seconds.runs(tmp_path))
    assert sums["spec"][0] == 2
    assert sums["spec"][1] == pytest.approx(645, abs=4)
    assert sums["faults"][0] == 1


def test_nested_signoff_run_is_not_counted_twice(tmp_path):
    make_run(tmp_path, "faults/precursor_uninverted", 160)
    make_run(tmp_path, "faults/precursor_uninverted", 1, "patch.log")
    make_run(tmp_path, "faults/precursor_uninverted/run/spec/deemph/tt", 80, "command.log")
    make_run(tmp_path, "faults/precursor_uninverted/run/spec/deemph/ss", 70, "command.log")
    found = by_key(run_seconds.runs(tmp_path))
    assert set(found) == {("faults", "precursor_uninverted", "."),
                          ("faults", "precursor_uninverted", "run/spec/deemph/tt"),
                          ("faults", "precursor_uninverted", "run/spec/deemph/ss")}
    assert found["faults", "precursor_uninverted", "."] == pytest.approx(1, abs=2)
    count, seconds, _, _ = run_seconds.totals(run_seconds.runs(tmp_path))["faults"]
    assert count == 3
    assert seconds == pytest.approx(151, abs=6)


def test_a_log_beside_a_folder_without_runs_counts(tmp_path):
    make_run(tmp_path, "spec/lane", 300)
    (tmp_path / "spec" / "lane" / "run").mkdir()
    (tmp_path / "spec" / "lane" / "run" / "waves.npz").write_text("")
    found = by_key(run_seconds.runs(tmp_path))
    assert found["spec", "lane", "."] == pytest.approx(300, abs=2)


@pytest.mark.parametrize("first, second", [(300, 500), (500, 300)])
def test_longest_run_in_either_order(tmp_path, first, second):
    make_run(tmp_path, "spec/retime/a_first", first)
    make_run(tmp_path, "spec/retime/b_second", second)
    [row] = run_seconds.table(run_seconds.runs(tmp_path))
    section, bench, count, seconds, longest, point = row
    assert (section, bench, count) == ("spec", "retime", 2)
    assert seconds == pytest.approx(800, abs=4)
    assert longest == pytest.approx(500, abs=2)
    assert point == ("b_second" if second > first else "a_first")
    _, _, longest, where = run_seconds.totals(run_seconds.runs(tmp_path))["spec"]
    assert where == f"retime, {point}"


def test_largest_bench_first(tmp_path):
    make_run(tmp_path, "spec/ckdiv/tt", 30)
    make_run(tmp_path, "spec/lane/tt", 700)
    make_run(tmp_path, "faults/search_wrong_sense/spec/logic/.", 90)
    rows = run_seconds.table(run_seconds.runs(tmp_path))
    assert [row[1] for row in rows] == ["lane", "ckdiv", "search_wrong_sense"]


def test_command_without_log_fails(tmp_path):
    make_run(tmp_path, "spec/lane/tt", 100)
    run = tmp_path / "spec/lane/ss"
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("cd . && ngspice -b run.sp\n")
    with pytest.raises(run_seconds.RunFolderError, match="no log"):
        run_seconds.runs(tmp_path)


def test_log_written_before_it_was_made_fails(tmp_path):
    make_run(tmp_path, "spec/lane/tt", -100)
    with pytest.raises(run_seconds.RunFolderError, match="before it was created"):
        run_seconds.runs(tmp_path)


def test_garbled_stat_output_fails(tmp_path, monkeypatch):
    log = make_run(tmp_path, "spec/lane/tt", 100)

    def garbled(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, "1797851608.78 soon\n", "")

    monkeypatch.setattr(run_seconds.subprocess, "run", garbled)
    with pytest.raises(run_seconds.RunFolderError, match="unreadable"):
        run_seconds.log_times([log])


def test_command_line_fails_on_missing_or_empty_folder(tmp_path, capsys):
    assert run_seconds.main([str(tmp_path / "absent")]) == 1
    assert run_seconds.main([str(tmp_path)]) == 1
    make_run(tmp_path, "spec/lane/tt", 100)
    assert run_seconds.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| spec | lane | 1 | 100 | 100 (tt) |" in out
    assert "spec: 1 runs, 100 s, longest 100 s (lane, tt)" in out
