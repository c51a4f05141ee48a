import numpy as np
import pytest

from conftest import regulation
from sprig import post, raw

CYCLE = 200e-9


def measured(bench, folder):
    run = post.Run()
    getattr(post, bench)(folder, run)
    return run


def step_file(folder, index, offsets_mv, before=10, after=30):
    """A step run: VIN steps from 0.78 to 0.80 V at the start of cycle `before`, the output follows the offsets."""
    means = [7.8] * before + [8.0 + 1e-3 * mv for mv in offsets_mv] + [8.0] * after
    t, vout, pen = regulation(means, CYCLE)
    event = before * CYCLE
    vin = np.where(t < event, 0.78, 0.80)
    clock = 1.8 * ((t % 50e-9) < 25e-9)
    raw.write(folder / f"step{index}.raw", {"time": t, "v(vout)": vout, "v(pen)": pen, "v(clk)": clock, "v(vinsrc)": vin})


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_step_takes_the_worst_of_four(case, order):
    tails = {0: [50], 1: [50, 50, 50], 2: [50, 50], 3: [50, 50, 50, 50, 50]}
    for index, which in enumerate(order):
        step_file(case, index, tails[which])
    figures = measured("step", case).figures
    assert figures["settle_us"] == pytest.approx(1.0, abs=1e-5)
    assert figures["mean_settle_us"] == pytest.approx(0.55, abs=1e-5)


def test_step_fails_when_a_run_was_unsettled_before_the_step(case):
    for index in range(4):
        step_file(case, index, [50])
    t, vout, pen = regulation(list(7.7 + 0.01 * np.arange(10)) + [8.0] * 31, CYCLE)
    raw.write(case / "step2.raw", {"time": t, "v(vout)": vout, "v(pen)": pen, "v(clk)": 0 * t,
                                   "v(vinsrc)": np.where(t < 10 * CYCLE, 0.78, 0.80)})
    run = measured("step", case)
    assert len(run.doubts) == 1 and "before" in run.doubts[0]


def test_main_prints_an_unsettled_run_as_comments_and_fails(case, capsys):
    for index in range(4):
        step_file(case, index, [50])
    t, vout, pen = regulation(list(7.7 + 0.01 * np.arange(10)) + [8.0] * 31, CYCLE)
    raw.write(case / "step0.raw", {"time": t, "v(vout)": vout, "v(pen)": pen, "v(clk)": 0 * t,
                                   "v(vinsrc)": np.where(t < 10 * CYCLE, 0.78, 0.80)})
    with pytest.raises(SystemExit) as stop:
        post.main(["step", str(case)])
    assert stop.value.code not in (0, None)
    printed = capsys.readouterr().out
    assert "* unsettled run: settle_us = " in printed and "\nsettle_us" not in "\n" + printed


def test_step_fails_when_the_final_window_opens_too_early(case):
    for index in range(4):
        step_file(case, index, [50], after=20)
    with pytest.raises(post.measure.MeasureError, match="3.5 us"):
        measured("step", case)


def test_step_fails_on_a_missing_run(case):
    for index in range(3):
        step_file(case, index, [50])
    with pytest.raises(raw.RawError):
        measured("step", case)


def test_main_exits_non_zero_on_a_truncated_file(case, capsys):
    for index in range(4):
        step_file(case, index, [50])
    data = (case / "step1.raw").read_bytes()
    (case / "step1.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(SystemExit) as stop:
        post.main(["step", str(case)])
    assert stop.value.code not in (0, None)
    assert "settle_us" not in capsys.readouterr().out


def test_startup_error_and_settling(case):
    means = [1.0 * k for k in range(1, 8)] + [7.02] * 60
    t, vout, pen = regulation(means, CYCLE, start=1e-6)
    t = np.concatenate([[0.0], t])
    vout = np.concatenate([[0.0], vout])
    pen = np.concatenate([[0.0], pen])
    en = np.where(t < 0.5e-6, 0.0, 1.8)
    raw.write(case / "startup.raw", {"time": t, "v(vout)": vout, "v(pen)": pen, "v(clk)": 0 * t, "v(vinsrc)": 0 * t + 0.7,
                                     "v(en)": en})
    figures = measured("startup", case).figures
    assert figures["error_mv"] == pytest.approx(20.0, abs=1e-3)
    # the last cycle outside 100 mV is the one at 6 V, which ends 6 cycles after 1 us, and EN rose at 0.5 us
    assert figures["settle_us"] == pytest.approx(0.5 + 6 * 0.2, abs=1e-5)


def test_ripple_and_quiescent_current(case):
    t, vout, pen = regulation([8.0] * 30, CYCLE, ripple=0.3)
    raw.write(case / "ripple.raw", {"time": t, "v(vout)": vout, "v(pen)": pen, "v(clk)": 0 * t, "v(vinsrc)": 0 * t + 0.8,
                                    "i(vdd)": 0 * t - 150e-6, "i(vddio)": 0 * t - 100e-6})
    figures = measured("ripple", case).figures
    assert figures["pp_mv"] == pytest.approx(150.0, abs=1e-6)
    assert figures["iq_ua"] == pytest.approx(250.0, abs=1e-6)


def pull_file(case, last_decision):
    t = np.linspace(0, 3e-6, 300001)
    pen = np.where((t % 250e-9 < 40e-9) & (t < 1.8e-6), 1.8, 0.0)
    pen = np.where((t > last_decision) & (t < last_decision + 40e-9), 1.8, pen)
    vout = 7.0 - 0.15 * np.clip((t - 2.0e-6) / 5e-9, 0, 1)
    ph1 = np.where((t > 2.085e-6) & (t < 2.11e-6), 3.3, 0.0)
    pull = np.where(t > 2.0e-6, 1.8, 0.0)
    clock = 1.8 * ((t % 50e-9) < 25e-9)
    raw.write(case / "pull.raw", {"time": t, "v(vout)": vout, "v(pen)": pen, "v(clk)": clock, "v(vinsrc)": 0 * t + 0.7,
                                  "v(xtop.ph1)": ph1, "v(pull)": pull})


def test_pull_counts_cycles_to_the_pump_clock(case):
    pull_file(case, last_decision=1.75e-6)
    # VOUT passes 6.9 V 2/3 of the way into the 5 ns pull, PH1 rises at 2.085 us
    assert measured("pull", case).figures["reenable_cycles"] == pytest.approx((2.085e-6 - 2.0e-6 - 5e-9 * 2 / 3) / 50e-9, abs=1e-3)


def test_pull_fails_unless_pen_was_low_for_two_cycles(case):
    pull_file(case, last_decision=1.93e-6)
    assert any("PEN was not low" in doubt for doubt in measured("pull", case).doubts)
