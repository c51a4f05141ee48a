import pytest

from conftest import command_bench
from sprig import step
from test_model import NOMINAL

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
    # the block runs are tested on their own; here they give the nominal parameters of the model's tests
    monkeypatch.setattr(step.blocks, "parameters", lambda folder, header, netlist: dict(NOMINAL))
    return command_bench(case, monkeypatch, SPICE, ".temp 27\n.param vdd=1.8\n.param vddio=3.3\n")


def printed(out):
    """{name: value} of the figure lines, and of the lines printed as comments of unsettled runs."""
    lines = out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("*"))
    mark = "* unsettled run: "
    comments = dict(line[len(mark):].split(" = ") for line in lines if line.startswith(mark))
    return figures, comments


def test_four_steps_a_quarter_period_apart(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "steady")
    step.main()
    figures, comments = printed(capsys.readouterr().out)
    assert {"settle0_us", "settle1_us", "settle2_us", "settle3_us", "settle_us", "limit_trips"} <= set(figures)
    assert 0.2 < float(figures["settle_us"]) < 0.6 and not [name for name in comments if not name.startswith("model")]
    steps = [(signoff / f"step{index}" / "run.sp").read_text() for index in range(4)]
    instants = [float(text.split("pwl(0 0.78 ")[1].split()[0]) for text in steps]
    # the regulation period is three clocks, so the instants lie 37.5 ns apart
    assert instants[0] == pytest.approx(step.FIRST) and all(b - a == pytest.approx(37.5e-9) for a, b in zip(instants, instants[1:]))


def test_model_figures_beside_the_transistors(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "steady")
    step.main()
    figures, comments = printed(capsys.readouterr().out)
    assert float(figures["block_ki"]) == pytest.approx(0.2) and float(figures["block_rout_kohm"]) == pytest.approx(500)
    assert 1 < float(figures["model_fullscale_us"]) < 30 and 9.0 < float(figures["model_fullscale_peak_v"]) < 9.5
    # the model's limit cycle wanders too, so its step figures may stand as comments
    either = comments | figures
    model_mean, measured = float(either["model_mean_settle_us"]), float(figures["mean_settle_us"])
    assert float(either["model_error_pct"]) == pytest.approx(abs(100 * (model_mean - measured) / measured), rel=1e-4)
    # the model is stepped at the transistors' four instants
    for index in range(4):
        assert (signoff / f"model_step{index}" / "model.trace").exists()


def test_an_unsettled_first_run_stops_the_transistor_runs(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "drift")
    step.main()
    figures, comments = printed(capsys.readouterr().out)
    assert "settle0_us" in comments and not {"settle_us", "settle0_us", "limit_trips"} & set(figures)
    assert "model_fullscale_us" in figures and "model_error_pct" not in figures | comments
    assert not (signoff / "step1").exists() and (signoff / "model_step3").exists()


def test_a_failed_block_run_fails_the_bench(signoff, monkeypatch):
    def broken(folder, header, netlist):
        raise step.trim.TrimError("blocks_pump: ngspice failed")

    monkeypatch.setattr(step.blocks, "parameters", broken)
    monkeypatch.setenv("FAKE_SPICE", "steady")
    with pytest.raises(SystemExit) as stop:
        step.main()
    assert "blocks_pump" in str(stop.value.code)


def test_long_runs_simulate_all_four_steps(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "drift")
    monkeypatch.setenv("SPRIG_LONG_RUNS", "1")
    step.main()
    assert (signoff / "step3").is_dir()
    text = (signoff / "step0" / "run.sp").read_text()
    assert f"pwl(0 0.78 {step.LONG_FIRST:.6g} " in text and " 0 2.5e-10\n" in text
