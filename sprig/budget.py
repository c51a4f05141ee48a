"""Set-point error budget at 9 V after the 7 V, 27 C trim, from named block and whole-circuit runs.

Run as `python3 -m sprig.budget` (make error-budget). Each term is printed in mV at VOUT beside the run that gave it,
and their sum against the +/-100 mV limit of the set-point rows. A run that fails or prints no figure stops it.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from . import post

CONFIG = "signoff/sprig.toml"
OUT = Path("build/budget")
LIMIT_MV = 100.0
SAMPLES = 20
SETPOINT = 9.0
TRIMMED = 7.0
CORNERS = ("tt", "ss_cold", "ff_hot")


class BudgetError(Exception):
    """A run failed or did not print a figure that the budget needs."""


def simulate(bench, name, *options):
    """{run folder name: {figure: value}} of one signoff sim of a bench, and whether any run was unsettled.

    A run that was not settled still prints its figures, as comments; the budget uses them and says so.
    """
    out = OUT / name
    subprocess.run(["signoff", "sim", CONFIG, bench, "--out", str(out), *options], capture_output=True, text=True)
    runs, unsettled = {}, False
    for folder in sorted((out / "spec" / bench).glob("*")):
        found = post.printed(folder)
        unsettled |= any(mark for _, mark in found.values())
        runs[folder.name] = {key: value for key, (value, _) in found.items()}
    if not runs:
        raise BudgetError(f"signoff sim {bench} left no run folder in {out}")
    return runs, unsettled


def figure(runs, key):
    values = [run[key] for run in runs.values() if key in run]
    if len(values) != len(runs):
        raise BudgetError(f"{len(runs) - len(values)} of {len(runs)} runs printed no {key}")
    return np.array(values)


def terms():
    """[(term, mV at VOUT, the run that gave it)]."""
    found = []

    # offset at VFB, left after a ratio trim at 7 V as 2/7 of ten times itself at 9 V
    offsets = figure(simulate("scint", "offset", "--corner", "tt", "--samples", str(SAMPLES), "--seed", "1")[0], "offset_mv")
    spread = abs(offsets.mean()) + 3 * offsets.std(ddof=1)
    found.append(("offset", 10 * spread * (SETPOINT - TRIMMED) / TRIMMED,
                  f"scint bench, tt, {SAMPLES} mismatch samples from seed 1: mean {offsets.mean():.2f} mV, sigma "
                  f"{offsets.std(ddof=1):.2f} mV at VFB"))

    # ratio: half a trim step at 9 V and the string's voltage coefficient between 7 and 9 V
    divider, _ = simulate("divider", "ratio", "--corner", "tt")
    step = float(figure(divider, "step_pct")[0])
    found.append(("ratio", 0.5 * step / 100 * SETPOINT * 1e3, f"divider bench, tt: {step:.3f} % a code"))

    # ripple shape and drift, from the ripple bench at 8 V: the spread of the mean's error between the corners is the
    # part that a trim at one corner leaves, split into half the spread of the peak-to-peak and the rest
    ripple, unsettled = simulate("ripple", "ripple", "--corner", ",".join(CORNERS))
    means, swings = figure(ripple, "mean_v"), figure(ripple, "pp_mv")
    note = ", from runs that failed the settled check" if unsettled else ""
    shape = (swings.max() - swings.min()) / 2
    found.append(("ripple", shape, f"ripple bench at 8 V, {', '.join(CORNERS)}: peak-to-peak {swings.min():.0f} to "
                                   f"{swings.max():.0f} mV{note}"))
    errors = 1e3 * (means - 8.0)
    found.append(("drift", max(0.0, np.ptp(errors) - shape) * SETPOINT / 8.0,
                  f"ripple bench at 8 V, {', '.join(CORNERS)}: mean errors {errors.min():.1f} to {errors.max():.1f} mV, "
                  f"less the ripple term, scaled to 9 V{note}"))
    return found


def main():
    try:
        found = terms()
    except BudgetError as error:
        sys.exit(f"error-budget: {error}")
    print(f"{'term':<8} {'mV':>7}  run")
    for name, value, source in found:
        print(f"{name:<8} {value:7.1f}  {source}")
    total = sum(value for _, value, _ in found)
    verdict = "within" if total <= LIMIT_MV else "over"
    print(f"{'sum':<8} {total:7.1f}  {verdict} the +/-{LIMIT_MV:.0f} mV set-point limit "
          "(block benches on the schematic, ripple runs on the extracted core)")


if __name__ == "__main__":
    main()
