import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sprig import cputime, raw

ROOT = Path(__file__).resolve().parent.parent


def run_folder(spec, bench, point, logs, waves=(), cmd_time=None, log_time=None):
    """spec/bench/point with the logs {relative path: text} and raw files {relative path: last time}."""
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd here && ngspice -b run.sp\n")
    for name, text in logs.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    for name, stop in dict(waves).items():
        t = np.linspace(0, stop, 11)
        raw.write(folder / name, {"time": t, "v(vout)": 0 * t + 8})
    if cmd_time is not None:
        os.utime(folder / "run.log.cmd", (cmd_time, cmd_time))
        for name in logs:
            os.utime(folder / name, (log_time, log_time))
    return folder


def project(case):
    spec = case / "spec"
    run_folder(spec, "ripple", "tt", {"run.log": "Circuit: ripple\nngspice 101 cpu time 180.25 s\n", "post.log": "pp_mv = 100\n"},
               {"ripple.raw": 4.5e-6})
    run_folder(spec, "trim", "tt_s1", {"run.log": "err5_mv = 3\n", "trim7/run.log": "ngspice 7 cpu time 100.00 s\n",
                                       "check5/run.log": "x\nngspice 8 cpu time 90.00 s\nngspice 8 cpu time 95.50 s\n"},
               {"trim7/run.raw": 2.5e-6, "check5/run.raw": 2.5e-6})
    run_folder(spec, "ota", "tt", {"run.log": "Total elapsed time (seconds) = 3.1\n"}, cmd_time=1000.0, log_time=1012.5)
    return spec


def test_runs_take_the_ngspice_cpu_line_or_else_the_wall_clock(case):
    rows = {(bench, point): rest for bench, point, *rest in cputime.runs(project(case))}
    assert rows["ripple", "tt"] == pytest.approx([180.25, "cpu", 4.5e-6])
    assert rows["trim", "tt_s1"] == pytest.approx([195.5, "cpu", 5e-6])
    assert rows["ota", "tt"] == pytest.approx([12.5, "wall", 0.0])


def test_report_prints_runs_bench_totals_and_the_budget(case, capsys):
    cputime.main([str(project(case))])
    out = capsys.readouterr().out
    assert "ripple     tt" in out and "40.1" in out
    assert "trim       total     195.5 s     5.00 sim us" in out
    assert "total 9.5 simulated us" in out
    assert "total 388 CPU s, within the budget of 9000 CPU s" in out
    assert "1 of 3 runs are timed by the wall clock" in out


def test_a_total_over_the_budget_is_printed_and_is_no_failure(case, capsys):
    spec = case / "spec"
    run_folder(spec, "stress", "ff_hot", {"run.log": "ngspice 5 cpu time 9500.00 s\n"})
    cputime.main([str(spec)])
    assert "total 9500 CPU s, 500 s over the budget of 9000 CPU s" in capsys.readouterr().out


def test_an_unreadable_raw_file_fails_and_names_it(case):
    spec = project(case)
    wave = spec / "trim" / "tt_s1" / "check5" / "run.raw"
    wave.write_bytes(wave.read_bytes()[:-8])
    with pytest.raises(SystemExit) as stop:
        cputime.main([str(spec)])
    assert str(wave) in str(stop.value.code)


def test_a_run_folder_without_a_log_fails_and_names_it(case):
    spec = project(case)
    (spec / "pull" / "ss_cold").mkdir(parents=True)
    with pytest.raises(SystemExit) as stop:
        cputime.main([str(spec)])
    assert str(spec / "pull" / "ss_cold") in str(stop.value.code) and "no log" in str(stop.value.code)


def test_a_run_with_neither_cpu_line_nor_command_file_fails(case):
    spec = case / "spec"
    folder = run_folder(spec, "pull", "tt", {"run.log": "no figure\n"})
    (folder / "run.log.cmd").unlink()
    with pytest.raises(SystemExit) as stop:
        cputime.main([str(spec)])
    assert str(folder) in str(stop.value.code)


def test_a_missing_spec_folder_fails(case):
    with pytest.raises(SystemExit) as stop:
        cputime.main([str(case / "absent")])
    assert stop.value.code not in (0, None)


def test_the_control_block_line_prints_the_cpu_time_of_ngspice(case):
    (case / "deck.sp").write_text("cpu line of a small deck\nv1 a 0 pulse(0 1 0 1n 1n 10n 20n)\nr1 a b 1k\nc1 b 0 1p\n"
                                  ".control\ntran 0.1n 2u\nshell env PYTHONPATH=$ROOT python3 -m sprig.cputime --ngspice\n"
                                  ".endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=case, capture_output=True, text=True,
                          env=os.environ | {"ROOT": str(ROOT)})
    found = cputime.LINE.findall(done.stdout)
    assert done.returncode == 0 and len(found) == 1 and 0 <= float(found[0][1]) < 60


def test_the_line_fails_outside_ngspice():
    with pytest.raises(SystemExit) as stop:
        cputime.main(["--ngspice"])
    assert "no ngspice process" in str(stop.value.code)
