import numpy as np
import pytest

from conftest import limit_cycle, regulation, with_limits
from sprig import post, raw

CYCLE = 200e-9


def measured(bench, folder):
    run = post.Run()
    getattr(post, bench)(folder, run)
    return run


def step_file(folder, index, offsets_mv, before=10, after=30, trips=()):
    """A step run: VIN steps from 0.78 to 0.80 V at the start of cycle `before`, the output follows the offsets."""
    means = [7.8] * before + [8.0 + 1e-3 * mv for mv in offsets_mv] + [8.0] * after
    t, vout, pen = regulation(means, CYCLE)
    event = before * CYCLE
    vin = np.where(t < event, 0.78, 0.80)
    raw.write(folder / f"step{index}.raw", with_limits({"time": t, "v(vout)": vout, "v(pen)": pen, "v(vinsrc)": vin}, trips))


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
    raw.write(case / "step2.raw", with_limits({"time": t, "v(vout)": vout, "v(pen)": pen,
                                               "v(vinsrc)": np.where(t < 10 * CYCLE, 0.78, 0.80)}))
    run = measured("step", case)
    assert len(run.doubts) == 1 and "before" in run.doubts[0]


def test_main_prints_an_unsettled_run_as_comments_and_fails(case, capsys):
    for index in range(4):
        step_file(case, index, [50])
    t, vout, pen = regulation(list(7.7 + 0.01 * np.arange(10)) + [8.0] * 31, CYCLE)
    raw.write(case / "step0.raw", with_limits({"time": t, "v(vout)": vout, "v(pen)": pen,
                                               "v(vinsrc)": np.where(t < 10 * CYCLE, 0.78, 0.80)}))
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


def test_step_fails_on_a_slow_tail(case):
    # 100 mV exp(-t / 3 us) from the step on the tt limit cycle, with the final window opening 3.5 us after it
    for index in range(4):
        step_file(case, index, [50])
    clocks = [3] * 6 + [4]
    t, vout, pen = limit_cycle(clocks, 8, lambda t: np.where(t > 3.05e-6, 0.1 * np.exp(-(t - 3.05e-6) / 3e-6), -0.02))
    raw.write(case / "step1.raw", with_limits({"time": t, "v(vout)": vout, "v(pen)": pen,
                                               "v(vinsrc)": np.where(t < 3.05e-6, 0.78, 0.80)}))
    run = measured("step", case)
    assert len(run.doubts) == 1 and run.doubts[0].startswith("step1.raw: the final window")
    with pytest.raises(SystemExit) as stop:
        post.main(["step", str(case)])
    assert stop.value.code not in (0, None)


def test_step_sums_the_limit_trips_of_its_runs(case):
    for index in range(4):
        step_file(case, index, [50], trips=[3, 4] if index == 2 else [])
    step_file(case, 3, [50], trips=[30])
    assert measured("step", case).figures["limit_trips"] == 3


def test_step_fails_without_the_limit_outputs(case):
    for index in range(4):
        step_file(case, index, [50])
    vectors = raw.read(case / "step3.raw")
    del vectors["v(xtop.xcore.liml)"]
    raw.write(case / "step3.raw", vectors)
    with pytest.raises(post.measure.MeasureError, match="liml"):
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


def startup_file(case, means, vin, climb=None):
    """A start-up waveform: EN rises at 0.5 us and RUN at 0.9 us, a 50 ns clock runs, and from 1 us the output
    follows regulation cycles of the given means. climb, if given, is (level, pen) of a straight climb from 0 V at
    0.9 us to level at 3 us with PEN held at pen, and the cycles then start at 3 us."""
    start = 1e-6 if climb is None else 3e-6
    t, vout, pen = regulation(means, CYCLE, start=start)
    if climb is None:
        head = ([0.0], [0.0], [0.0])
    else:
        head = (np.linspace(0, 3e-6, 3001)[:-1], np.interp(np.linspace(0, 3e-6, 3001)[:-1], [0, 0.9e-6, 3e-6], [0, 0, climb[0]]),
                np.where(np.linspace(0, 3e-6, 3001)[:-1] < 0.9e-6, 0.0, climb[1]))
    t, vout, pen = (np.concatenate([a, b]) for a, b in zip(head, (t, vout, pen)))
    vectors = with_limits({"time": t, "v(vout)": vout, "v(pen)": pen, "v(vinsrc)": 0 * t + vin,
                           "v(en)": np.where(t < 0.5e-6, 0.0, 1.8), "v(xtop.run)": np.where(t < 0.9e-6, 0.0, 1.8)})
    raw.write(case / "startup.raw", vectors)


def test_startup_error_and_settling(case):
    startup_file(case, [1.0 * k for k in range(1, 8)] + [7.02] * 60, 0.7)
    figures = measured("startup", case).figures
    assert figures["error_mv"] == pytest.approx(20.0, abs=1e-3)
    # the last cycle outside 100 mV is the one at 6 V, which ends 6 cycles after 1 us, and EN rose at 0.5 us
    assert figures["settle_us"] == pytest.approx(0.5 + 6 * 0.2, abs=1e-5)


@pytest.mark.parametrize("level, share", [(1.8, 100.0), (0.0, 0.0)])
def test_startup_pumping_share(case, level, share):
    # a climb to 6.6 V with PEN held high (or low) throughout, then regulation at 7 V
    startup_file(case, [7.0] * 60, 0.7, climb=(6.6, level))
    assert measured("startup", case).figures["pumping_pct"] == pytest.approx(share)


def test_startup_still_rising_in_its_final_window_fails(case):
    # the output climbs from 8.80 to 8.99 V through the last 1.6 us, as at ss_cold and VIN = 0.9 V
    startup_file(case, [1.0 * k for k in range(1, 9)] + list(np.linspace(8.6, 8.99, 30)), 0.9)
    run = measured("startup", case)
    assert any("final window" in doubt for doubt in run.doubts)
    with pytest.raises(SystemExit) as stop:
        post.main(["startup", str(case)])
    assert stop.value.code not in (0, None)


def ripple_file(case, trips=()):
    t, vout, pen = regulation([8.0] * 30, CYCLE, ripple=0.3)
    raw.write(case / "ripple.raw", with_limits({"time": t, "v(vout)": vout, "v(pen)": pen, "v(vinsrc)": 0 * t + 0.8,
                                                "i(vdd)": 0 * t - 150e-6, "i(vddio)": 0 * t - 100e-6}, trips))


def test_ripple_and_quiescent_current(case):
    ripple_file(case, trips=[40, 41, 60])
    run = measured("ripple", case)
    assert run.figures["pp_mv"] == pytest.approx(150.0, abs=1e-6)
    assert run.figures["iq_ua"] == pytest.approx(250.0, abs=1e-6)
    assert run.figures["mean_v"] == pytest.approx(8.0, abs=1e-6)
    assert run.figures["limit_trips"] == 3 and not run.doubts


def test_ripple_fails_on_a_drift_in_its_window(case):
    t, vout, pen = regulation(list(8.0 + 0.002 * np.arange(30)), CYCLE)
    raw.write(case / "ripple.raw", with_limits({"time": t, "v(vout)": vout, "v(pen)": pen, "v(vinsrc)": 0 * t + 0.8,
                                                "i(vdd)": 0 * t, "i(vddio)": 0 * t}))
    assert measured("ripple", case).doubts


def pull_file(case, phase, trips=()):
    """PEN pulses of 40 ns every 250 ns, rising at phase within each period, and a 5 ns pull from 2.0 us."""
    t = np.linspace(0, 3e-6, 300001)
    pen = np.where(((t - phase) % 250e-9 < 40e-9) & (t < 2.3e-6), 1.8, 0.0)
    vout = 7.0 - 0.15 * np.clip((t - 2.0e-6) / 5e-9, 0, 1)
    ph1 = np.where((t > 2.085e-6) & (t < 2.11e-6), 3.3, 0.0)
    pull = np.where(t > 2.0e-6, 1.8, 0.0)
    raw.write(case / "pull.raw", with_limits({"time": t, "v(vout)": vout, "v(pen)": pen, "v(vinsrc)": 0 * t + 0.7,
                                              "v(xtop.ph1)": ph1, "v(pull)": pull}, trips))


def test_pull_counts_cycles_to_the_pump_clock(case):
    # PEN falls at 1.99 us, 10 ns before the pull
    pull_file(case, phase=200e-9, trips=[10])
    run = measured("pull", case)
    # VOUT passes 6.9 V 2/3 of the way into the 5 ns pull, PH1 rises at 2.085 us
    assert run.figures["reenable_cycles"] == pytest.approx((2.085e-6 - 2.0e-6 - 5e-9 * 2 / 3) / 50e-9, abs=1e-3)
    assert run.figures["limit_trips"] == 1 and not run.doubts


@pytest.mark.parametrize("phase", [180e-9, 10e-9, 230e-9], ids=["fell_30_ns_before", "fell_long_before", "pen_high"])
def test_pull_fails_unless_pen_fell_just_before_it(case, phase):
    pull_file(case, phase)
    assert any("PEN did not fall" in doubt for doubt in measured("pull", case).doubts)


@pytest.mark.parametrize("bench", ["ripple", "pull"])
def test_regulated_benches_fail_without_the_limit_outputs(case, bench):
    if bench == "ripple":
        ripple_file(case)
    else:
        pull_file(case, phase=200e-9)
    vectors = raw.read(case / f"{bench}.raw")
    del vectors["v(xtop.xcore.limh)"]
    raw.write(case / f"{bench}.raw", vectors)
    with pytest.raises(SystemExit) as stop:
        post.main([bench, str(case)])
    assert "limh" in str(stop.value.code)
