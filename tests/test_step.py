import pytest

from conftest import command_bench
from sprig import step

# a stand-in for ngspice: a limit cycle of three-clock regulation cycles at 10 VIN, which reaches the new set point
# 300 ns after the step (steady) or drifts on (drift)
SPICE = """#!{python}
import os, re, sys
from pathlib import Path

sys.path[:0] = [{root!r}, {tests!r}]
import numpy as np
from conftest import regulation, with_limits
from sprig import raw

deck = Path(sys.argv[-1]).read_text()
at = float(re.search(r"(?m)^vvin vinsrc 0 pwl\\(0 \\S+ (\\S+)", deck)[1])
stop = float(re.search(r"(?m)^tran \\S+ (\\S+)", deck)[1])
wave = re.search(r"(?m)^write (\\S+)", deck)[1]
count = int(stop / 150e-9) + 2
begins = 150e-9 * np.arange(count)
drift = 0.02 * (begins / 1e-6) if os.environ["FAKE_SPICE"] == "drift" else 0.0
means = np.where(begins < at + 300e-9, 7.8, 8.0) + drift
t, vout, pen = regulation(list(means), 150e-9)
vectors = with_limits({{"time": t, "v(vout)": vout, "v(pen)": pen, "v(vinsrc)": np.where(t < at, 0.78, 0.80)}})
keep = vectors["time"] <= stop
raw.write(wave, {{name: value[keep] for name, value in vectors.items()}})
print("ngspice 4243 cpu time 20.00 s")
"""


@pytest.fixture
def signoff(case, monkeypatch):
    return command_bench(case, monkeypatch, SPICE, ".temp 27\n.param vdd=1.8\n.param vddio=3.3\n")


def test_four_steps_a_quarter_period_apart(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "steady")
    step.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {"settle0_us", "settle1_us", "settle2_us", "settle3_us", "settle_us", "limit_trips"} <= set(figures)
    assert 0.2 < float(figures["settle_us"]) < 0.6
    steps = [(signoff / f"step{index}" / "run.sp").read_text() for index in range(4)]
    instants = [float(text.split("pwl(0 0.78 ")[1].split()[0]) for text in steps]
    # the regulation period is three clocks, so the instants lie 37.5 ns apart
    assert instants[0] == pytest.approx(step.FIRST) and all(b - a == pytest.approx(37.5e-9) for a, b in zip(instants, instants[1:]))


def test_an_unsettled_first_run_stops_the_bench(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "drift")
    with pytest.raises(SystemExit) as stop:
        step.main()
    assert "step0.raw" in str(stop.value.code)
    lines = capsys.readouterr().out.splitlines()
    assert lines and all(line.startswith("* unsettled run: ") for line in lines)
    assert not (signoff / "step1").exists()


def test_long_runs_simulate_all_four_steps(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "drift")
    monkeypatch.setenv("SPRIG_LONG_RUNS", "1")
    with pytest.raises(SystemExit):
        step.main()
    assert (signoff / "step3").is_dir()
    text = (signoff / "step0" / "run.sp").read_text()
    assert f"pwl(0 0.78 {step.LONG_FIRST:.6g} " in text and " 0 2.5e-10\n" in text
