import pytest

from conftest import command_bench
from sprig import trim

HEADER = """.lib something
.option seed=3
.temp -30
.param vdd=1.62
.param vddio=3.0
"""


@pytest.mark.parametrize("error, code", [(0, 8), (13, 8), (15, 7), (28, 7), (56, 6), (-28, 9), (-84, 11), (400, 0), (-400, 15)])
def test_code_moves_against_the_error_by_its_step(error, code):
    # one code is 0.4 % of 7 V, 28 mV
    assert trim.code_for(error) == code


def test_header_takes_the_trim_conditions():
    text = trim.header_at(HEADER, temperature=27, supplies=trim.NOMINAL)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and ".param vddio=3.3\n" in text
    assert ".option seed=3" in text and "-30" not in text


def test_header_without_a_temperature_fails():
    with pytest.raises(trim.TrimError):
        trim.header_at(HEADER.replace(".temp -30\n", ""), temperature=27)


def test_deck_sets_the_code_and_the_input():
    text = trim.deck(HEADER, "/tmp/cells.spice", 0.9, 6)
    assert ".param code=6 vin0=0.9" in text and "vvin vinsrc 0 0.9" in text
    assert text.splitlines()[0].startswith("trim run") and text.rstrip().endswith(".end")


# a stand-in for ngspice that writes a regulated waveform at 10 VIN plus an offset, or fails as its mode says
SPICE = """#!{python}
import os, re, sys
from pathlib import Path

sys.path[:0] = [{root!r}, {tests!r}]
import numpy as np
from conftest import regulation, with_limits
from sprig import raw

deck = Path(sys.argv[-1]).read_text()
mode = os.environ["FAKE_SPICE"]
if mode == "fail":
    print("Error: no such device")
    sys.exit(0)
vin = float(re.search(r"(?m)^vvin vinsrc 0 (\\S+)", deck)[1])
stop = float(re.search(r"(?m)^tran \\S+ (\\S+)", deck)[1])
count = int(stop / 150e-9) + 1
drift = 0.004 if mode == "drift" else 0.0
t, vout, pen = regulation(list(10 * vin + 0.03 + drift * np.arange(count)), 150e-9)
vectors = with_limits({{"time": t, "v(vout)": vout, "v(pen)": pen, "v(vinsrc)": 0 * t + vin}}, [20] if vin == 0.9 else [])
if mode == "nolimits":
    del vectors["v(xtop.xcore.limh)"]
keep = vectors["time"] <= stop
raw.write("run.raw", {{name: value[keep] for name, value in vectors.items()}})
print("ngspice 4242 cpu time 12.50 s")
"""


@pytest.fixture
def signoff(case, monkeypatch):
    """A trim run folder, header and netlist, with the stand-in ngspice first on the path."""
    return command_bench(case, monkeypatch, SPICE, HEADER)


def test_trim_prints_its_figures_and_the_limit_trips_of_all_runs(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "steady")
    trim.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 30 mV high at 7 V is one code of 28 mV
    assert float(figures["untrimmed_mv"]) == pytest.approx(30, abs=0.01) and figures["code"] == "7"
    assert float(figures["err9_mv"]) == pytest.approx(30, abs=0.01)
    assert figures["limit_trips"] == "1"
    text = (signoff / "check9" / "run.sp").read_text()
    assert f"tran 0.5n {trim.RUN_TIME:.4g}" in text and "-m sprig.cputime --ngspice" in text
    assert "ngspice 4242 cpu time" in (signoff / "trim7" / "run.log").read_text()


def test_trim_fails_on_a_failed_simulation(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "fail")
    with pytest.raises(SystemExit) as stop:
        trim.main()
    assert "ngspice failed" in str(stop.value.code)
    assert capsys.readouterr().out == ""


def test_trim_prints_an_unsettled_run_as_comments_and_fails(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "drift")
    with pytest.raises(SystemExit) as stop:
        trim.main()
    assert "final window" in str(stop.value.code)
    lines = capsys.readouterr().out.splitlines()
    assert lines and all(line.startswith("* unsettled run: ") for line in lines)
    # the unsettled 7 V run fails the sample, so no check run follows it
    assert (signoff / "trim7").is_dir() and not (signoff / "check5").exists()
    assert not any("err5_mv" in line for line in lines)


def test_trim_fails_without_the_limit_outputs(signoff, monkeypatch):
    monkeypatch.setenv("FAKE_SPICE", "nolimits")
    with pytest.raises(SystemExit) as stop:
        trim.main()
    assert "limh" in str(stop.value.code)


def test_long_runs_simulate_every_run_after_an_unsettled_one(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "drift")
    monkeypatch.setenv("SPRIG_LONG_RUNS", "1")
    with pytest.raises(SystemExit):
        trim.main()
    lines = capsys.readouterr().out.splitlines()
    assert all(line.startswith("* unsettled run: ") for line in lines)
    assert any("err9_mv" in line for line in lines)
    text = (signoff / "check9" / "run.sp").read_text()
    assert f"tran 0.5n {trim.LONG_RUN_TIME:.4g} 0 {trim.LONG_STEP:.4g}" in text
