"""Figures of the whole-circuit benches, read from the raw files that each deck writes in its run folder.

Run as `python3 -m sprig.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR. Prints `name = value` lines. A run
that was not settled where the bench needs it prints its figures as comments and exits non-zero, as does a missing
or broken waveform.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw, stress

STEP_BAND = 30e-3
STARTUP_BAND = 100e-3
PULL_DEPTH = 0.1
RIPPLE_WINDOW = 2e-6


class Run:
    """The figures of one bench and the reasons, if any, why its run was not settled."""

    def __init__(self):
        self.figures, self.doubts = {}, []

    def check(self, function, *arguments):
        try:
            return function(*arguments)
        except measure.Unsettled as error:
            self.doubts.append(str(error))


def load(folder, name):
    vectors = raw.read(Path(folder) / name)
    wanted = ("v(vout)", "v(pen)", "v(clk)", "v(vinsrc)")
    if missing := [key for key in wanted if key not in vectors]:
        raise measure.MeasureError(f"{name} lacks {', '.join(missing)}")
    return vectors


def setpoint(w, at):
    return 10 * measure.sample(w["time"], w["v(vinsrc)"], at)


def startup(folder, run):
    w = load(folder, "startup.raw")
    t, vout = w["time"], w["v(vout)"]
    enable = measure.edges(t, w["v(en)"])
    if len(enable) != 1:
        raise measure.MeasureError(f"EN rose {len(enable)} times")
    final = measure.final_mean(t, vout)
    rises = measure.edges(t, w["v(pen)"])
    settle = run.check(measure.settle_time, t, vout, rises, enable[0], final, STARTUP_BAND)
    run.figures |= {"error_mv": 1e3 * (final - setpoint(w, t[-1])), "mean_v": final, "pp_mv": 1e3 * measure.ripple(t, vout)}
    if settle is not None:
        run.figures["settle_us"] = 1e6 * settle


def ripple(folder, run):
    w = load(folder, "ripple.raw")
    t, vout = w["time"], w["v(vout)"]
    start = t[-1] - RIPPLE_WINDOW
    run.check(measure.check_settled, t, vout, measure.edges(t, w["v(pen)"]), start)
    supply = -(w["i(vdd)"] + w["i(vddio)"])
    run.figures |= {"pp_mv": 1e3 * measure.ripple(t, vout, RIPPLE_WINDOW), "mean_v": measure.window_mean(t, vout, start, t[-1]),
                    "iq_ua": 1e6 * measure.window_mean(t, supply, start, t[-1])}


def step_run(folder, name, run):
    w = load(folder, name)
    t, vout = w["time"], w["v(vout)"]
    vin = w["v(vinsrc)"]
    steps = measure.crossings(t, vin, (vin.min() + vin.max()) / 2)
    if len(steps) != 1:
        raise measure.MeasureError(f"{name}: VIN stepped {len(steps)} times")
    if t[-1] - measure.FINAL_WINDOW - steps[0] < 3.5e-6:
        raise measure.MeasureError(f"{name}: the final window opens less than 3.5 us after the step")
    rises = measure.edges(t, w["v(pen)"])
    run.check(measure.check_settled, t, vout, rises, steps[0])
    run.check(measure.check_final, t, vout)
    final = measure.final_mean(t, vout)
    return run.check(measure.settle_time, t, vout, rises, steps[0], final, STEP_BAND)


def step(folder, run):
    times = [step_run(folder, f"step{index}.raw", run) for index in range(4)]
    run.figures |= {f"settle{index}_us": 1e6 * value for index, value in enumerate(times) if value is not None}
    if None not in times:
        run.figures |= {"settle_us": 1e6 * max(times), "mean_settle_us": 1e6 * float(np.mean(times))}


def pull(folder, run):
    w = load(folder, "pull.raw")
    t, vout, pen = w["time"], w["v(vout)"], w["v(pen)"]
    starts = measure.edges(t, w["v(pull)"])
    if len(starts) != 1:
        raise measure.MeasureError(f"the pull started {len(starts)} times")
    run.check(measure.check_settled, t, vout, measure.edges(t, pen), starts[0])
    run.check(measure.idle_before, t, pen, starts[0], measure.threshold(pen))
    target = setpoint(w, starts[0]) - PULL_DEPTH
    run.figures["reenable_cycles"] = measure.reenable_cycles(t, vout, w["v(xtop.ph1)"], w["v(clk)"], target, starts[0])


def stress_figures(folder, run):
    run.figures |= stress.post(folder)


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
    mark = "* unsettled run: " if run.doubts else ""
    for name, value in run.figures.items():
        print(f"{mark}{name} = {value:.6g}")
    if run.doubts:
        sys.exit(f"{argv[0]}: " + "; ".join(run.doubts))


if __name__ == "__main__":
    main(sys.argv[1:])
