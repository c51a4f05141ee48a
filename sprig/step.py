"""The program step of VIN from 0.78 to 0.80 V on the transistors and on the loop model, run as one command bench.

Block runs at the corner give the model its parameters first. The first transistor run steps at a fixed instant, and
the PEN rises before its step give the regulation period that places the other three a quarter of it apart. A
transistor run that fails the settled check stops the transistor runs, whose figures are then printed as comments;
the model is stepped at all four instants in any case, and through the full-scale step from a settled 5 V after its
own 7 V trim. With SPRIG_LONG_RUNS=1 (make step-long, outside CI) each step comes LONG_FIRST after the start, at the
trim bench's long step cap, and all four transistor runs are simulated.
"""

import sys

import numpy as np

from . import blocks, measure, model, post, raw, trim

FROM, TO = 0.78, 0.80
FIRST = 2.0e-6
LONG_FIRST = 4.0e-6
AFTER = 5.8e-6
PERIOD_FROM = 0.4e-6
# The model's limit cycle wanders as the circuit's does, so its runs are longer than the transistors' and hold its
# windows' partial-period error within bound. The lead is a whole number of clock periods, so each model step comes
# at the clock phase of its transistor step.
MODEL_LEAD = 4e-6
MODEL_AFTER = 12e-6


def source(at):
    return f"vvin vinsrc 0 pwl(0 {FROM} {at:.6g} {FROM} {at + 1e-9:.6g} {TO})"


def regulation_period(w, stop):
    """Mean interval of the PEN rises between PERIOD_FROM and stop."""
    rises = measure.edges(w["time"], w["v(pen)"])
    rises = rises[(rises > PERIOD_FROM) & (rises < stop)]
    if len(rises) < 2:
        raise measure.MeasureError(f"fewer than two PEN rises between {PERIOD_FROM * 1e6:.1f} and {stop * 1e6:.2f} us")
    return float(np.mean(np.diff(rises)))


def transistor_steps(folder, header, netlist, first, long, run):
    """(the four step instants, [(settle time or None, trips)] of the transistor step runs simulated)."""
    results, at = [], first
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
    return [first + quarter * period / 4 for quarter in range(4)], results


def model_steps(program, folder, parameters, instants, run):
    """(the model's settle time at each instant, None where its run fails a settled check; its limit trips)."""
    times, trips = [], 0
    for quarter, at in enumerate(instants):
        at += MODEL_LEAD
        w = model.run(program, folder, f"model_step{quarter}", parameters, FROM, TO, at, at + MODEL_AFTER)
        times.append(post.step_wave(w, f"model_step{quarter}", run))
        trips += model.trip_cycles(w)
    return times, trips


def table(folder):
    """The model's figures beside the transistors', from the log of one step bench run in folder."""
    found = post.printed(folder)
    if not found:
        sys.exit(f"step: no figures in the logs of {folder}")

    def shown(name):
        return f"{found[name][0]:.6g}" + "*" * found[name][1] if name in found else "-"

    lines = [f"{'figure':<28} {'transistors':>12} {'model':>12}"]
    for name in [f"settle{index}_us" for index in range(4)] + ["mean_settle_us", "settle_us", "limit_trips"]:
        lines.append(f"{name:<28} {shown(name):>12} {shown('model_' + name):>12}")
    for name in ("model_error_pct", "model_fullscale_us", "model_fullscale_peak_v", "model_untrimmed7_mv", "model_code"):
        lines.append(f"{name:<28} {'':>12} {shown(name):>12}")
    if any(mark for _, mark in found.values()):
        lines.append("* from runs that failed the settled check, printed as comments, which no row takes")
    return "\n".join(lines)


def main():
    if sys.argv[1:2] == ["--table"] and len(sys.argv) == 3:
        print(table(sys.argv[2]))
        return
    folder, header, netlist = trim.environment("step")
    long = trim.long_runs()
    transistors, loop, fullscale = post.Run(), post.Run(), post.Run()
    try:
        parameters = blocks.parameters(folder, header, netlist)
        program = model.build(folder)

        untrimmed = model.untrimmed_error(program, folder, parameters, fullscale.check)
        code = trim.code_for(1e3 * untrimmed)
        settle, peak = model.fullscale(program, folder, model.trimmed(parameters, code), fullscale.check)
        fullscale.figures |= {"model_untrimmed7_mv": 1e3 * untrimmed, "model_code": code,
                              "model_fullscale_peak_v": peak}
        if settle is not None:
            fullscale.figures["model_fullscale_us"] = 1e6 * settle

        instants, results = transistor_steps(folder, header, netlist, LONG_FIRST if long else FIRST, long, transistors)
        post.step_figures(transistors, results)
        times, trips = model_steps(program, folder, parameters, instants, loop)
        loop.figures |= {f"model_settle{index}_us": 1e6 * value for index, value in enumerate(times) if value is not None}
        loop.figures["model_limit_trips"] = trips
        if None not in times:
            mean = float(np.mean(times))
            loop.figures |= {"model_settle_us": 1e6 * max(times), "model_mean_settle_us": 1e6 * mean}
            measured = transistors.figures.get("mean_settle_us")
            if measured is not None and not transistors.doubts:
                loop.figures["model_error_pct"] = abs(100 * (1e6 * mean - measured) / measured)
    except (trim.TrimError, raw.RawError, measure.MeasureError, model.ModelError) as error:
        sys.exit(f"step: {error}")

    print("* block runs, transistors: the model's parameters")
    for key, name, scale in blocks.PRINTED:
        print(f"block_{name} = {scale * parameters[key]:.6g}")
    print("* transistors: the four program steps")
    post.report("step", transistors.figures, transistors.doubts, fail=False)
    print("* model: the program step at the same instants")
    post.report("step", loop.figures, loop.doubts, fail=False)
    print("* model: its own 7 V trim and the full-scale step from a settled 5 V")
    post.report("step", fullscale.figures, fullscale.doubts, fail=False)


if __name__ == "__main__":
    main()
