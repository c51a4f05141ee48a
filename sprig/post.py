"""Figures of the whole-circuit benches, read from the raw files that each deck writes in its run folder.

Run as `python3 -m sprig.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR. Prints `name = value` lines. A run
that was not settled where the bench needs it prints its figures as comments and exits non-zero, as does a missing
or broken waveform.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, raw, stress

STEP_BAND = 30e-3
STARTUP_BAND = 100e-3
FAR_BELOW = 0.5
PULL_DEPTH = 0.1
RIPPLE_WINDOW = 2e-6
STEP_FINAL_DELAY = 3.5e-6
LIMITS = ("v(xtop.xcore.limh)", "v(xtop.xcore.liml)")
PRINTED = re.compile(r"(?m)^\s*(\*\s*unsettled run:\s*)?([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


class Run:
    """The figures of one bench and the reasons, if any, why its run was not settled."""

    def __init__(self):
        self.figures, self.doubts = {}, []

    def check(self, function, *arguments, where=""):
        try:
            return function(*arguments)
        except measure.Unsettled as error:
            self.doubts.append(f"{where}{error}")


def load(folder, name, limits=True):
    vectors = raw.read(Path(folder) / name)
    wanted = ("v(vout)", "v(pen)", "v(clk)", "v(vinsrc)") + (LIMITS if limits else ())
    if missing := [key for key in wanted if key not in vectors]:
        raise measure.MeasureError(f"{name} lacks {', '.join(missing)}")
    return vectors


def trips(w):
    return measure.limit_trips(w["time"], w["v(clk)"], *(w[key] for key in LIMITS))


def setpoint(w, at):
    return 10 * measure.sample(w["time"], w["v(vinsrc)"], at)


def startup(folder, run):
    # every decision from RUN until the output is within FAR_BELOW of its set point must pump
    w = load(folder, "startup.raw", limits=False)
    t, vout = w["time"], w["v(vout)"]
    enable = measure.edges(t, w["v(en)"])
    if len(enable) != 1:
        raise measure.MeasureError(f"EN rose {len(enable)} times")
    if "v(xtop.run)" not in w:
        raise measure.MeasureError("startup.raw lacks v(xtop.run)")
    released = measure.edges(t, w["v(xtop.run)"])
    near = measure.crossings(t, vout, setpoint(w, t[-1]) - FAR_BELOW)
    if len(released) != 1 or len(near) == 0:
        raise measure.MeasureError(f"RUN rose {len(released)} times, and the output came within {FAR_BELOW} V of its "
                                   f"set point {len(near)} times")
    rises = measure.edges(t, w["v(pen)"])
    final = measure.final_mean(t, vout, rises)
    run.check(measure.check_final, t, vout, rises)
    settle = run.check(measure.settle_time, t, vout, rises, enable[0], final, STARTUP_BAND)
    run.figures |= {"error_mv": 1e3 * (final - setpoint(w, t[-1])), "mean_v": final, "pp_mv": 1e3 * measure.ripple(t, vout),
                    "pumping_pct": 100 * measure.pumping_share(t, w["v(clk)"], w["v(pen)"], released[0], near[0])}
    if settle is not None:
        run.figures["settle_us"] = 1e6 * settle


def ripple(folder, run):
    # the final window's halves cover the ripple window, so they show that the ripple was taken on a settled run
    w = load(folder, "ripple.raw")
    t, vout = w["time"], w["v(vout)"]
    rises = measure.edges(t, w["v(pen)"])
    run.check(measure.check_final, t, vout, rises, RIPPLE_WINDOW)
    supply = -(w["i(vdd)"] + w["i(vddio)"])
    run.figures |= {"pp_mv": 1e3 * measure.ripple(t, vout, RIPPLE_WINDOW),
                    "mean_v": measure.final_mean(t, vout, rises, RIPPLE_WINDOW),
                    "iq_ua": 1e6 * measure.window_mean(t, supply, t[-1] - RIPPLE_WINDOW, t[-1]), "limit_trips": trips(w)}


def step_run(folder, name, run):
    """(settle time or None, limit trips) of one step run."""
    w = load(folder, name)
    return step_wave(w, name, run), trips(w)


def step_wave(w, name, run):
    """Settle time of one step run's waveform, or None where a check of its settling failed."""
    t, vout = w["time"], w["v(vout)"]
    vin = w["v(vinsrc)"]
    steps = measure.crossings(t, vin, (vin.min() + vin.max()) / 2)
    if len(steps) != 1:
        raise measure.MeasureError(f"{name}: VIN stepped {len(steps)} times")
    rises = measure.edges(t, w["v(pen)"])
    # a final window that opens too early would take the settling tail into the final mean, so the run is not
    # judged; the shortest final window must still open late enough for the figures to be printed
    shortest = measure.fixed_windows(rises, 2, measure.FINAL_WINDOW / 2)
    if shortest is None or shortest[0] - steps[0] < STEP_FINAL_DELAY:
        raise measure.MeasureError(f"{name}: the final window does not open {STEP_FINAL_DELAY * 1e6:.1f} us after the step")
    bounds = run.check(measure.final_window, t, rises, measure.FINAL_WINDOW, vout, where=f"{name}: ")
    if bounds is not None and bounds[0][0] - steps[0] < STEP_FINAL_DELAY:
        run.doubts.append(f"{name}: the final window that holds the partial-period error opens "
                          f"{1e6 * (bounds[0][0] - steps[0]):.2f} us after the step, under {STEP_FINAL_DELAY * 1e6:.1f} us")
    run.check(measure.check_settled, t, vout, rises, steps[0], where=f"{name}: ")
    run.check(measure.check_final, t, vout, rises, where=f"{name}: ")
    final = measure.final_mean(t, vout, rises)
    return run.check(measure.settle_time, t, vout, rises, steps[0], final, STEP_BAND, where=f"{name}: ")


def step(folder, run):
    step_figures(run, [step_run(folder, f"step{index}.raw", run) for index in range(4)])


def step_figures(run, results):
    """The figures of the step runs' (settle time, trips); the worst and the mean come only with all four."""
    times = [time for time, _ in results]
    run.figures |= {f"settle{index}_us": 1e6 * value for index, value in enumerate(times) if value is not None}
    if len(times) == 4 and None not in times:
        run.figures |= {"settle_us": 1e6 * max(times), "mean_settle_us": 1e6 * float(np.mean(times))}
    run.figures["limit_trips"] = sum(count for _, count in results)


def pull(folder, run):
    w = load(folder, "pull.raw")
    t, vout, pen = w["time"], w["v(vout)"], w["v(pen)"]
    starts = measure.edges(t, w["v(pull)"])
    if len(starts) != 1:
        raise measure.MeasureError(f"the pull started {len(starts)} times")
    run.check(measure.check_settled, t, vout, measure.edges(t, pen), starts[0])
    run.check(measure.fell_before, t, pen, starts[0])
    target = setpoint(w, starts[0]) - PULL_DEPTH
    run.figures["reenable_cycles"] = measure.reenable_cycles(t, vout, w["v(xtop.ph1)"], w["v(clk)"], target, starts[0])
    run.figures["limit_trips"] = trips(w)


def stress_figures(folder, run):
    run.figures |= stress.post(folder)


def printed(folder):
    """{figure: (value, unsettled)} that the logs in folder print as report() writes them, unsettled where a figure
    stands as a comment because its run failed a settled check."""
    text = "".join(log.read_text(errors="replace") for log in sorted(Path(folder).glob("*.log")))
    return {name: (float(value), bool(mark)) for mark, name, value in PRINTED.findall(text)}


def report(bench, figures, doubts, fail=True):
    """Print the figures, as comments if the run was not settled, and exit non-zero with the doubts (or, where fail
    is false, print them as comments too)."""
    mark = "* unsettled run: " if doubts else ""
    for name, value in figures.items():
        print(f"{mark}{name} = {value:.6g}")
    if doubts and fail:
        sys.exit(f"{bench}: " + "; ".join(doubts))
    for doubt in doubts:
        print(f"* unsettled: {doubt}")


BENCHES = {"startup": startup, "ripple": ripple, "step": step, "pull": pull, "stress": stress_figures}


def main(argv):
    if not argv or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m sprig.post {{{','.join(BENCHES)}}} [FOLDER]")
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        sys.exit("no folder given and SIGNOFF_DIR is not set")
    run = Run()
    try:
        BENCHES[argv[0]](folder, run)
    except (raw.RawError, measure.MeasureError, stress.StressError) as error:
        sys.exit(f"{argv[0]}: {error}")
    report(argv[0], run.figures, run.doubts)


if __name__ == "__main__":
    main(sys.argv[1:])
