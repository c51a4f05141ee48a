"""The program step of VIN from 0.78 to 0.80 V at four instants a quarter of a regulation period apart, run as a
command bench. The first run steps at a fixed instant, and the PEN rises before its step give the regulation period
that places the other three. A run that fails the settled check fails the bench, and the runs after it are not
simulated. With SPRIG_LONG_RUNS=1 (make step-long, outside CI) each step comes LONG_FIRST after the start, at the trim
bench's long step cap, and all four runs are simulated.
"""

import sys

import numpy as np

from . import measure, post, raw, trim

FROM, TO = 0.78, 0.80
FIRST = 2.0e-6
LONG_FIRST = 4.0e-6
AFTER = 5.8e-6
PERIOD_FROM = 0.4e-6


def source(at):
    return f"vvin vinsrc 0 pwl(0 {FROM} {at:.6g} {FROM} {at + 1e-9:.6g} {TO})"


def regulation_period(w, stop):
    """Mean interval of the PEN rises between PERIOD_FROM and stop."""
    rises = measure.edges(w["time"], w["v(pen)"])
    rises = rises[(rises > PERIOD_FROM) & (rises < stop)]
    if len(rises) < 2:
        raise measure.MeasureError(f"fewer than two PEN rises between {PERIOD_FROM * 1e6:.1f} and {stop * 1e6:.2f} us")
    return float(np.mean(np.diff(rises)))


def main():
    folder, header, netlist = trim.environment("step")
    run = post.Run()
    long = trim.long_runs()
    first = LONG_FIRST if long else FIRST
    results, at = [], first
    try:
        for quarter in range(4):
            wave = f"../step{quarter}.raw"
            text = trim.deck(header, netlist, FROM, 8, source(at), at + AFTER, "program step", wave)
            w = trim.run(folder, f"step{quarter}", text, wave)
            if quarter == 0:
                period = regulation_period(w, at)
            results.append(post.step_run(folder, f"step{quarter}.raw", run))
            if run.doubts and not long:
                break
            at = first + (quarter + 1) * period / 4
        post.step_figures(run, results)
    except (trim.TrimError, raw.RawError, measure.MeasureError) as error:
        sys.exit(f"step: {error}")
    post.report("step", run.figures, run.doubts)


if __name__ == "__main__":
    main()
