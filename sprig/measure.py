"""Cycle means, averaging windows, settling, ripple, re-enable time and limit trips of the output waveform."""

import numpy as np

CLOCK_PERIOD = 50e-9
SETTLED_MV = 5.0
SETTLE_WINDOW = 0.5e-6
FINAL_WINDOW = 1.5e-6
PATTERN_LIMIT = 1.25e-6
PARTIAL_MV = 2.0
LIMIT_SKIP = 100e-9

# A window of length L that starts anywhere in a gap pattern misses the pattern's mean by at most A / L, where A is
# the peak-to-peak of the running sum of (cycle mean - pattern mean) x cycle length. Cycle means that ramp over 30 mV
# through runs of seven and eight regulation cycles of 3,3,...,4 clocks, the tt pattern at 8 V, give A of 5.5 mV us
# (7,8 in turn) to 6.3 mV us (7,7,8), so 3.2 us keeps the error under 2 mV there. A run whose pattern does not repeat
# gets the shortest windows whose bound, from its own cycle means, stays under 2 mV, and FIXED_WINDOW serves only
# where no waveform is given.
FIXED_WINDOW = 3.2e-6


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


def gap_counts(pen_rises, period=CLOCK_PERIOD):
    """Regulation cycle lengths in whole clock periods."""
    return np.rint(np.diff(pen_rises) / period).astype(int)


def repeat(counts, least, count, period=CLOCK_PERIOD):
    """(cycles, periods) of the shortest repeat of the gap pattern at the end of counts, or None.

    A repeat of `cycles` regulation cycles counts only if `count` windows of whole periods, each at least `least`
    long, fit at the end of counts and every cycle in them matches the one a period later. None if the pattern is
    longer than PATTERN_LIMIT or does not repeat over that span.
    """
    for cycles in range(1, len(counts) + 1):
        span = counts[-cycles:].sum() * period
        if span > PATTERN_LIMIT * (1 + 1e-6):
            return None
        periods = int(np.ceil(least / span - 1e-6))
        need = count * periods * cycles
        if need <= len(counts):
            tail = counts[-need:]
            if np.array_equal(tail[cycles:], tail[:-cycles]):
                return cycles, periods
    return None


def windows(pen_rises, anchor, count, least, period=CLOCK_PERIOD, t=None, v=None):
    """(bounds, fixed) of `count` adjacent averaging windows that end at the last PEN rise at or before anchor.

    bounds holds count + 1 times in order. Each window spans whole periods of the PEN gap pattern and is at least
    least long. Where the pattern is longer than PATTERN_LIMIT or no repeat is found, fixed is True and each window is
    the shortest whole number of regulation cycles, at least least long, whose partial-period error (partial_error,
    from the waveform t, v) stays under PARTIAL_MV; without a waveform it is FIXED_WINDOW. A window that does not fit
    is an error.
    """
    rises = pen_rises[pen_rises <= anchor]
    if len(rises) < 2:
        raise Unsettled(f"no whole regulation cycle ends before {anchor * 1e6:.3f} us")
    found = repeat(gap_counts(rises, period), least, count, period)
    if found:
        cycles, periods = found
        index = len(rises) - 1 - cycles * periods * np.arange(count + 1)
        return rises[index[::-1]], False
    if t is None:
        bounds = fixed_windows(rises, count, max(FIXED_WINDOW, least))
        if bounds is None:
            raise MeasureError(f"{count} windows of {max(FIXED_WINDOW, least) * 1e6:.2f} us do not fit between the "
                               f"first PEN rise at {rises[0] * 1e6:.3f} us and {anchor * 1e6:.3f} us")
        return bounds, True
    best = None
    length = least
    while (bounds := fixed_windows(rises, count, length)) is not None:
        error = partial_error(t, v, pen_rises, bounds)
        if error * 1e3 <= PARTIAL_MV:
            return bounds, True
        best = min(best or (error, length), (error, length))
        length += period
    if best is None:
        # too few PEN rises for the windows: the output is still climbing or the run is too short to judge it
        raise Unsettled(f"{count} windows of {least * 1e6:.2f} us do not fit between the first PEN rise at "
                        f"{rises[0] * 1e6:.3f} us and {anchor * 1e6:.3f} us")
    raise Unsettled(f"the gap pattern does not repeat within {PATTERN_LIMIT * 1e6:.2f} us before {anchor * 1e6:.3f} us, "
                    f"and no {count} windows that fit there keep the partial-period error under {PARTIAL_MV} mV (least "
                    f"{best[0] * 1e3:.2f} mV with {best[1] * 1e6:.2f} us windows)")


def fixed_windows(rises, count, length):
    """count adjacent windows of at least length, whole regulation cycles, ending at the last rise; None if they do not fit."""
    bounds = [rises[-1]]
    for _ in range(count):
        earlier = rises[rises <= bounds[-1] - length * (1 - 1e-9)]
        if len(earlier) == 0:
            return None
        bounds.append(earlier[-1])
    return np.array(bounds[::-1])


def partial_error(t, v, pen_rises, bounds):
    """Bound in V on how far the shortest window can miss the mean of whole periods of the gap pattern.

    A is the peak-to-peak of the running sum of (cycle mean - mean) x cycle length over all the windows, with the
    mean that makes it least, so that the pattern's own mean need not be known.
    """
    inside = pen_rises[(pen_rises >= bounds[0]) & (pen_rises <= bounds[-1])]
    starts, ends, means = cycle_means(t, v, inside)
    times = np.concatenate([[starts[0]], ends]) - starts[0]
    running = np.concatenate([[0.0], np.cumsum(means * (ends - starts))])

    def spread(mean):
        return np.ptp(running - mean * times)

    low, high = float(means.min()), float(means.max())
    for _ in range(100):
        lower, upper = low + (high - low) / 3, high - (high - low) / 3
        low, high = (low, upper) if spread(lower) < spread(upper) else (lower, high)
    return spread(low) / np.min(np.diff(bounds))


def check_partial(t, v, pen_rises, bounds):
    error = partial_error(t, v, pen_rises, bounds)
    if error * 1e3 > PARTIAL_MV:
        raise Unsettled(f"the cycle means swing so far that a {np.min(np.diff(bounds)) * 1e6:.2f} us window may miss "
                        f"their mean by {error * 1e3:.2f} mV (at most {PARTIAL_MV} mV)")


def check_settled(t, v, pen_rises, event, least=SETTLE_WINDOW, tolerance_mv=SETTLED_MV):
    """Raise Unsettled unless the two averaging windows before the event agree within the tolerance.

    Returns the mean of the later window.
    """
    bounds, fixed = windows(pen_rises, event, 2, least, t=t, v=v)
    first, second = (window_mean(t, v, a, b) for a, b in zip(bounds[:-1], bounds[1:]))
    if abs(second - first) * 1e3 > tolerance_mv:
        raise Unsettled(f"before {event * 1e6:.3f} us the output moved {1e3 * (second - first):.1f} mV between two "
                        f"windows of {(bounds[1] - bounds[0]) * 1e6:.2f} us (at most {tolerance_mv} mV)")
    if fixed:
        check_partial(t, v, pen_rises, bounds)
    return second


def final_window(t, pen_rises, least=FINAL_WINDOW, v=None):
    """(bounds, fixed) of the final window's two halves, each at least least / 2 long."""
    return windows(pen_rises, t[-1], 2, least / 2, t=None if v is None else t, v=v)


def final_mean(t, v, pen_rises, least=FINAL_WINDOW):
    """Mean over the final window. Where no window keeps the partial-period error in bound, the shortest final
    window is used (or the last `least` of the run, where even that does not fit), and check_final, which every
    caller applies, fails the run."""
    try:
        bounds, _ = final_window(t, pen_rises, least, v)
    except Unsettled:
        rises = pen_rises[pen_rises <= t[-1]]
        bounds = fixed_windows(rises, 2, least / 2) if len(rises) else None
        if bounds is None:
            bounds = [max(t[0], t[-1] - least), t[-1]]
    return window_mean(t, v, bounds[0], bounds[-1])


def check_final(t, v, pen_rises, least=FINAL_WINDOW, tolerance_mv=SETTLED_MV):
    """Raise Unsettled if the two halves of the final window differ by more than the tolerance."""
    bounds, fixed = final_window(t, pen_rises, least, v)
    early, late = (window_mean(t, v, a, b) for a, b in zip(bounds[:-1], bounds[1:]))
    if abs(late - early) * 1e3 > tolerance_mv:
        raise Unsettled(f"the final window from {bounds[0] * 1e6:.3f} us still moves: its halves differ by "
                        f"{1e3 * (late - early):.1f} mV (at most {tolerance_mv} mV)")
    if fixed:
        check_partial(t, v, pen_rises, bounds)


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


def fell_before(t, pen, event, earliest=20e-9, latest=5e-9):
    """Raise Unsettled unless PEN fell between earliest and latest before the event and is low at the event."""
    level = threshold(pen)
    falls = crossings(t, pen, level, rising=False)
    near = falls[(falls >= event - earliest) & (falls <= event - latest)]
    if len(near) == 0 or sample(t, pen, event) > level:
        raise Unsettled(f"PEN did not fall {latest * 1e9:.0f} to {earliest * 1e9:.0f} ns before {event * 1e6:.3f} us "
                        f"and stay low until then")


def pumping_share(t, clock, pen, start, stop):
    """Share of the clock cycles from start to stop whose decision enabled the pump, PEN sampled at each falling edge."""
    level = threshold(clock)
    falls = crossings(t, clock, level, rising=False)
    falls = falls[(falls > start) & (falls < stop)]
    if len(falls) == 0:
        raise MeasureError(f"no clock cycle between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return float(np.mean(sample(t, pen, falls) > threshold(pen)))


def limit_trips(t, clock, high, low, skip=LIMIT_SKIP):
    """Clock cycles in which either integral-limit output is high, sampled at each falling clock edge after skip."""
    level = threshold(clock)
    falls = crossings(t, clock, level, rising=False)
    falls = falls[falls > t[0] + skip]
    if len(falls) == 0:
        raise MeasureError(f"no falling clock edge after the first {skip * 1e9:.0f} ns")
    return int(np.count_nonzero((sample(t, high, falls) > level) | (sample(t, low, falls) > level)))
