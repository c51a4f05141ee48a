import numpy as np
import pytest

from conftest import limit_cycle, regulation
from sprig import measure

CYCLE = 200e-9
SEVEN = [3] * 6 + [4]
EIGHT = [3] * 7 + [4]


def tail(t):
    return 0.1 * np.exp(-t / 3e-6)


def stepped(offsets_mv, final=8.0, before=10, after=30, sign=1):
    """Cycle means that sit at 7.9 V, then follow the offsets (mV) and settle at final."""
    means = [7.9] * before + [final + sign * 1e-3 * mv for mv in offsets_mv] + [final] * after
    return regulation(means, CYCLE), before * CYCLE


def test_cycle_means_are_the_means_given():
    wanted = [8.0, 8.013, 7.991, 8.2, 8.0]
    t, vout, pen = regulation(wanted)
    _, _, means = measure.cycle_means(t, vout, measure.edges(t, pen))
    assert means == pytest.approx(wanted[1:], abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_ends_with_the_last_cycle_outside_the_band(sign):
    (t, vout, pen), event = stepped([150, 90, 60, 40, 31, 29, 20, 10], sign=sign)
    settle = measure.settle_time(t, vout, measure.edges(t, pen), event, 8.0, 30e-3)
    assert settle == pytest.approx(5 * CYCLE, abs=2e-12)


def test_settle_time_is_zero_when_no_cycle_leaves_the_band():
    (t, vout, pen), event = stepped([20, 10])
    assert measure.settle_time(t, vout, measure.edges(t, pen), event, 8.0, 30e-3) == 0.0


def test_settle_time_fails_when_the_run_ends_outside_the_band():
    (t, vout, pen), event = stepped([150, 90], after=0)
    with pytest.raises(measure.Unsettled):
        measure.settle_time(t, vout, measure.edges(t, pen), event, 7.8, 30e-3)


def test_final_mean_of_a_settled_run():
    t, vout, pen = regulation([8.05] * 40)
    rises = measure.edges(t, pen)
    assert measure.final_mean(t, vout, rises) == pytest.approx(8.05, abs=1e-6)
    measure.check_final(t, vout, rises)


def test_final_mean_fails_on_a_slow_tail():
    # a tail of 100 mV exp(-t / 3 us) ends a 3.6 us run still 30 mV out, and its final window would pass it
    cycles = np.arange(18)
    t, vout, pen = regulation(list(8.0 + 0.1 * np.exp(-(cycles * CYCLE + 0.1e-6) / 3e-6)))
    with pytest.raises(measure.Unsettled):
        measure.check_final(t, vout, measure.edges(t, pen))


def test_check_settled_passes_a_flat_run_and_fails_a_drift():
    t, vout, pen = regulation([8.0] * 20)
    rises = measure.edges(t, pen)
    assert measure.check_settled(t, vout, rises, 3.8e-6) == pytest.approx(8.0, abs=1e-6)
    t, vout, pen = regulation(list(8.0 + 0.004 * np.arange(20)))
    with pytest.raises(measure.Unsettled):
        measure.check_settled(t, vout, measure.edges(t, pen), 3.8e-6)


def test_check_settled_fails_when_its_windows_do_not_fit():
    t, vout, pen = regulation([8.0] * 20, cycle=600e-9)
    with pytest.raises(measure.MeasureError, match="do not fit"):
        measure.check_settled(t, vout, measure.edges(t, pen), 1.7e-6)


@pytest.mark.parametrize("clocks", [SEVEN, EIGHT], ids=["seven", "eight"])
def test_windows_span_whole_periods_of_the_gap_pattern(clocks):
    t, vout, pen = limit_cycle(clocks, 8)
    period = 50e-9 * sum(clocks)
    bounds, fixed = measure.windows(measure.edges(t, pen), 5.3e-6, 2, measure.SETTLE_WINDOW)
    assert not fixed and np.diff(bounds) == pytest.approx([period, period], abs=1e-12)
    assert bounds[-1] <= 5.3e-6 < bounds[-1] + 200e-9


@pytest.mark.parametrize("clocks", [SEVEN, EIGHT], ids=["seven", "eight"])
def test_steady_limit_cycle_passes(clocks):
    # the cycle means follow a 30 mV pattern of seven or eight cycles, which no fixed 0.5 us window follows
    t, vout, pen = limit_cycle(clocks, 6)
    rises = measure.edges(t, pen)
    measure.check_settled(t, vout, rises, 4.1e-6)
    measure.check_final(t, vout, rises)
    assert measure.final_mean(t, vout, rises) == pytest.approx(8.0, abs=1e-3)


@pytest.mark.parametrize("clocks", [SEVEN, EIGHT], ids=["seven", "eight"])
def test_slow_tail_on_the_limit_cycle_fails(clocks):
    t, vout, pen = limit_cycle(clocks, 5, tail)
    rises = measure.edges(t, pen)
    with pytest.raises(measure.Unsettled, match="before"):
        measure.check_settled(t, vout, rises, 3.3e-6)
    with pytest.raises(measure.Unsettled, match="final window"):
        measure.check_final(t, vout, rises)


def test_mixed_pattern_passes_wherever_its_windows_end():
    # runs of seven and eight cycles in turn repeat only every 2.35 us, so some windows are the fixed length
    clocks = SEVEN + EIGHT
    t, vout, pen = limit_cycle(clocks, 7)
    rises = measure.edges(t, pen)
    fixed = []
    for end in np.arange(7e-6, 9.5e-6, 0.1e-6):
        fixed.append(measure.windows(rises, end, 2, measure.SETTLE_WINDOW)[1])
        measure.check_settled(t, vout, rises, end)
        keep = t <= end
        measure.check_final(t[keep], vout[keep], rises[rises <= end])
        assert measure.final_mean(t[keep], vout[keep], rises[rises <= end]) == pytest.approx(8.0, abs=2e-3)
    assert any(fixed) and not all(fixed)


def test_slow_tail_on_the_mixed_pattern_fails():
    t, vout, pen = limit_cycle(SEVEN + EIGHT, 3, tail)
    rises = measure.edges(t, pen)
    with pytest.raises(measure.Unsettled):
        measure.check_final(t, vout, rises)


def test_fixed_windows_fail_when_the_pattern_swings_too_far():
    # 100 mV swings over runs of seven, seven and eight cycles can't be averaged to 2 mV in 3.2 us
    t, vout, pen = limit_cycle(SEVEN + SEVEN + EIGHT, 5, swing=0.1)
    rises = measure.edges(t, pen)
    end = next(end for end in np.arange(7e-6, 10e-6, 50e-9) if measure.windows(rises, end, 2, 0.5e-6)[1])
    bounds, _ = measure.windows(rises, end, 2, measure.SETTLE_WINDOW)
    assert measure.partial_error(t, vout, rises, bounds) > 2e-3
    with pytest.raises(measure.Unsettled):
        measure.check_settled(t, vout, rises, end)


def test_partial_error_of_the_tt_pattern_is_under_two_millivolts():
    for clocks in (SEVEN + EIGHT, SEVEN + SEVEN + EIGHT, SEVEN + EIGHT + EIGHT):
        t, vout, pen = limit_cycle(clocks, 6)
        rises = measure.edges(t, pen)
        bounds = np.array([0.5e-6, 0.5e-6 + measure.FIXED_WINDOW, 0.5e-6 + 2 * measure.FIXED_WINDOW])
        bounds = np.array([rises[rises >= bound][0] for bound in bounds])
        assert measure.partial_error(t, vout, rises, bounds) < 2e-3


def test_ripple_is_the_peak_to_peak_of_the_last_window():
    t, vout, pen = regulation([8.0] * 30, ripple=0.12)
    assert measure.ripple(t, vout) == pytest.approx(0.06, abs=1e-9)
    t, vout, pen = regulation([8.0] * 30 + [8.5] + [8.0] * 5, ripple=0.12)
    assert measure.ripple(t, vout) == pytest.approx(0.56, abs=1e-9)


def test_window_outside_the_run_fails():
    t, vout, _ = regulation([8.0] * 5)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, vout, -1e-9, 1e-7)


def test_a_flat_logic_signal_has_no_threshold():
    with pytest.raises(measure.MeasureError):
        measure.threshold(np.full(100, 1.8))


def pull_waveform(cross, restart):
    """VOUT falls linearly through 6.9 V at cross, and PH1 first rises at restart; the clock is 50 ns."""
    t = np.linspace(0, 2e-6, 200001)
    vout = 7.0 - (t - cross) * 1e6 * 0.1 - 0.1
    vout = np.where(t < cross - 1e-6, 7.0, np.maximum(vout, 6.7))
    clock = np.where((t % 50e-9) < 25e-9, 1.8, 0.0)
    ph1 = np.where((t > restart) & (t < restart + 25e-9), 3.3, 0.0)
    ph1 = np.where((t > restart - 200e-9) & (t < restart - 190e-9), 0.0, ph1)
    return t, vout, ph1, clock


def test_reenable_counts_periods_from_the_crossing_to_the_rising_pump_clock():
    t, vout, ph1, clock = pull_waveform(cross=1.012e-6, restart=1.087e-6)
    cycles = measure.reenable_cycles(t, vout, ph1, clock, 6.9, 0.9e-6)
    assert cycles == pytest.approx(1.5, abs=1e-3)


def test_reenable_fails_when_the_pump_never_restarts():
    t, vout, ph1, clock = pull_waveform(cross=1.012e-6, restart=5e-6)
    with pytest.raises(measure.MeasureError):
        measure.reenable_cycles(t, vout, 0 * ph1 + np.where(t < 0.5e-6, 3.3 * (t % 100e-9 < 25e-9), 0.0), clock, 6.9, 0.9e-6)


def pen_pulse(fall):
    t = np.linspace(0, 1e-6, 10001)
    return t, np.where((t > fall - 40e-9) & (t < fall), 1.8, 0.0)


@pytest.mark.parametrize("fall", [0.794e-6, 0.790e-6, 0.781e-6])
def test_pen_fell_just_before_the_event(fall):
    measure.fell_before(*pen_pulse(fall), 0.8e-6)


@pytest.mark.parametrize("fall", [0.797e-6, 0.775e-6, 0.7e-6, 0.83e-6])
def test_pen_fell_too_early_too_late_or_not_at_all(fall):
    with pytest.raises(measure.Unsettled, match="PEN did not fall"):
        measure.fell_before(*pen_pulse(fall), 0.8e-6)


def limit_waves(highs, lows):
    """Clock of 50 ns rising at 25 ns, and the limit outputs held high for one cycle after the rising edges listed."""
    t = np.linspace(0, 1e-6, 20001)
    clock = np.where((t % 50e-9) >= 25e-9, 1.8, 0.0)

    def held(cycles):
        out = np.zeros_like(t)
        for cycle in cycles:
            out = np.where((t > cycle * 50e-9 + 27e-9) & (t < cycle * 50e-9 + 73e-9), 1.8, out)
        return out

    return t, clock, held(highs), held(lows)


def test_limit_trips_count_cycles_with_either_output_high():
    t, clock, high, low = limit_waves([5, 6, 12], [6, 15])
    assert measure.limit_trips(t, clock, high, low) == 4


def test_limit_trips_skip_the_first_100_ns():
    # the decision at 25 ns is sampled at 50 ns, the one at 125 ns at 150 ns
    t, clock, high, low = limit_waves([0], [])
    assert measure.limit_trips(t, clock, high, low) == 0
    t, clock, high, low = limit_waves([0, 2], [])
    assert measure.limit_trips(t, clock, high, low) == 1


def scattered(count, wander=None, seed=7):
    """t, vout and pen of regulation cycles of 3 and 4 clocks in a seeded order that does not repeat, whose means sit
    5 mV apart by length about 8 V, plus wander (a function of time) if given."""
    clocks = np.random.default_rng(seed).choice([3, 4], size=count, p=[0.7, 0.3])
    lengths = 50e-9 * clocks
    means = 8.0 + 0.005 * (3.3 - clocks)
    if wander is not None:
        means = means + wander(np.cumsum(lengths) - lengths / 2)
    return regulation(list(means), list(lengths))


def test_a_pattern_that_never_repeats_gets_the_shortest_windows_in_bound():
    t, vout, pen = scattered(80)
    rises = measure.edges(t, pen)
    bounds, fixed = measure.windows(rises, t[-1], 2, measure.SETTLE_WINDOW, t=t, v=vout)
    assert fixed and measure.SETTLE_WINDOW <= np.min(np.diff(bounds)) < measure.FIXED_WINDOW
    assert measure.partial_error(t, vout, rises, bounds) * 1e3 <= measure.PARTIAL_MV
    shorter = measure.fixed_windows(rises, 2, np.min(np.diff(bounds)) - 200e-9)
    assert shorter is None or measure.partial_error(t, vout, rises, shorter) * 1e3 > measure.PARTIAL_MV
    measure.check_settled(t, vout, rises, t[-1])


def test_a_wandering_pattern_that_never_repeats_fails_as_unsettled():
    # a 40 mV swing of the cycle means over 6 us, judged where it is steepest
    t, vout, pen = scattered(50, wander=lambda x: 0.02 * np.sin(2 * np.pi * x / 6e-6))
    rises = measure.edges(t, pen)
    with pytest.raises(measure.Unsettled):
        measure.check_settled(t, vout, rises, 6.0e-6)


def test_a_run_with_too_few_pen_rises_is_unsettled_and_still_gives_a_mean():
    # PEN stays high while the output climbs, so no pair of final windows fits
    t = np.linspace(0, 3e-6, 3001)
    vout = 7.0 + 0.1 * t / 3e-6
    pen = np.where((t > 0.1e-6) & (t < 2.9e-6), 1.8, 0.0)
    rises = measure.edges(t, pen)
    with pytest.raises(measure.Unsettled):
        measure.check_final(t, vout, rises)
    assert measure.final_mean(t, vout, rises) == pytest.approx(7.0 + 0.1 * 2.25 / 3, abs=1e-6)
