"""Cycle means, settling, ripple and re-enable time of the output waveform."""

import numpy as np

CLOCK_PERIOD = 50e-9
SETTLE_WINDOW = 0.5e-6
SETTLED_MV = 5.0
FINAL_WINDOW = 1.5e-6


class MeasureError(Exception):
    """The waveform does not hold what the measurement needs."""


class Unsettled(MeasureError):
    """The circuit was not settled where the measurement needs it to be."""


def threshold(v):
    low, high = float(np.min(v)), float(np.max(v))
    if high - low < 0.5:
        raise MeasureError(f"the logic signal swings only {high - low:.3g} V")
    return (low + high) / 2


def crossings(t, v, level, rising=True):
    """Times where v passes level, upwards (or downwards), by linear interpolation."""
    above = v > level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def edges(t, logic, rising=True):
    return crossings(t, logic, threshold(logic), rising)


def sample(t, v, at):
    return np.interp(at, t, v)


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], with the ends interpolated."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[sample(t, v, start)], v[inside], [sample(t, v, stop)]])
    return np.trapezoid(values, times) / (stop - start)


def cycle_means(t, v, pen_rises):
    """(starts, ends, means) of v over each regulation cycle, from one PEN rising edge to the next."""
    starts, ends = pen_rises[:-1], pen_rises[1:]
    return starts, ends, np.array([window_mean(t, v, a, b) for a, b in zip(starts, ends)])


def whole_cycles_mean(t, v, pen_rises, start, stop):
    """Mean of v over the whole regulation cycles inside [start, stop]."""
    inside = pen_rises[(pen_rises >= start) & (pen_rises <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"no whole regulation cycle lies between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return window_mean(t, v, inside[0], inside[-1])


def check_settled(t, v, pen_rises, event, window=SETTLE_WINDOW, tolerance_mv=SETTLED_MV):
    """Raise Unsettled unless the two cycle-mean windows before the event agree within the tolerance."""
    first = whole_cycles_mean(t, v, pen_rises, event - 2 * window, event - window)
    second = whole_cycles_mean(t, v, pen_rises, event - window, event)
    if abs(second - first) * 1e3 > tolerance_mv:
        raise Unsettled(f"before {event * 1e6:.3f} us the output moved {1e3 * (second - first):.1f} mV "
                        f"between two {window * 1e6:.2f} us windows (at most {tolerance_mv} mV)")
    return second


def final_mean(t, v, length=FINAL_WINDOW):
    """Mean over the last length of the run."""
    return window_mean(t, v, t[-1] - length, t[-1])


def check_final(t, v, length=FINAL_WINDOW, tolerance_mv=SETTLED_MV):
    """Raise Unsettled if the two halves of the final window differ by more than the tolerance."""
    stop = t[-1]
    early = window_mean(t, v, stop - length, stop - length / 2)
    late = window_mean(t, v, stop - length / 2, stop)
    if abs(late - early) * 1e3 > tolerance_mv:
        raise Unsettled(f"the final window still moves: its halves differ by {1e3 * (late - early):.1f} mV")


def settle_time(t, v, pen_rises, event, final, tolerance):
    """Time from the event to the end of the last cycle whose mean lies farther than tolerance from final (0 if none)."""
    starts, ends, means = cycle_means(t, v, pen_rises)
    later = ends > event
    if not np.any(later):
        raise MeasureError("no regulation cycle ends after the event")
    bad = later & (np.abs(means - final) > tolerance)
    if not np.any(bad):
        return 0.0
    last = np.flatnonzero(bad)[-1]
    if last == len(means) - 1:
        raise Unsettled("the last regulation cycle of the run is still outside the band")
    return ends[last] - event


def ripple(t, v, length=2e-6):
    """Peak-to-peak of v over the last length of the run."""
    if t[-1] - t[0] < length:
        raise MeasureError(f"the run is shorter than the {length * 1e6:.2f} us ripple window")
    window = v[t >= t[-1] - length]
    return float(window.max() - window.min())


def clock_period(t, clock):
    rises = edges(t, clock)
    if len(rises) < 3:
        raise MeasureError("fewer than three clock edges")
    return float(np.median(np.diff(rises)))


def reenable_cycles(t, vout, ph1, clock, target, pull_start):
    """Clock periods from VOUT falling through target after pull_start to the next rising edge of PH1."""
    falls = crossings(t, vout, target, rising=False)
    falls = falls[falls >= pull_start]
    if len(falls) == 0:
        raise MeasureError(f"the output never fell below {target:.4f} V after the pull")
    pump = edges(t, ph1)
    later = pump[pump > falls[0]]
    if len(later) == 0:
        raise MeasureError("the pump clock never restarted after the pull")
    return (later[0] - falls[0]) / clock_period(t, clock)


def idle_before(t, pen, event, level, cycles=2, period=CLOCK_PERIOD):
    """Raise Unsettled unless PEN stayed below level for the given number of cycles before the event."""
    span = (t >= event - cycles * period) & (t <= event)
    if event - cycles * period < t[0] or np.any(pen[span] > level):
        raise Unsettled(f"PEN was not low for {cycles} cycles before {event * 1e6:.3f} us")
