import numpy as np
import pytest

from conftest import regulation
from sprig import measure

CYCLE = 200e-9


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
    assert measure.final_mean(t, vout) == pytest.approx(8.05, abs=1e-6)
    measure.check_final(t, vout)


def test_final_mean_fails_on_a_slow_tail():
    # a tail of 100 mV exp(-t / 3 us) ends a 3.6 us run still 30 mV out, and its final window would pass it
    cycles = np.arange(18)
    t, vout, pen = regulation(list(8.0 + 0.1 * np.exp(-(cycles * CYCLE + 0.1e-6) / 3e-6)))
    with pytest.raises(measure.Unsettled):
        measure.check_final(t, vout)


def test_check_settled_passes_a_flat_run_and_fails_a_drift():
    t, vout, pen = regulation([8.0] * 20)
    rises = measure.edges(t, pen)
    assert measure.check_settled(t, vout, rises, 3.8e-6) == pytest.approx(8.0, abs=1e-6)
    t, vout, pen = regulation(list(8.0 + 0.004 * np.arange(20)))
    with pytest.raises(measure.Unsettled):
        measure.check_settled(t, vout, measure.edges(t, pen), 3.8e-6)


def test_check_settled_needs_whole_cycles_in_each_window():
    t, vout, pen = regulation([8.0] * 20, cycle=600e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_settled(t, vout, measure.edges(t, pen), 10e-6)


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


def test_idle_before_needs_two_low_cycles():
    t = np.linspace(0, 1e-6, 10001)
    pen = np.where((t > 0.80e-6) & (t < 0.82e-6), 1.8, 0.0)
    measure.idle_before(t, pen, 0.95e-6, 0.9)
    with pytest.raises(measure.Unsettled):
        measure.idle_before(t, pen, 0.85e-6, 0.9)
