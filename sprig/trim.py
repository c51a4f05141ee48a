"""Single-point production trim of one mismatch sample, run as a command bench.

The sample is simulated at 7 V and 27 C with code 8 (nominal supplies, the corner's process), the code is set from
the known step of 0.4 % a code, and the set point is then checked at 5, 7 and 9 V at the corner's own temperature and
supplies. Prints the untrimmed error, the code, the three trimmed errors in mV and the limit trips of the four runs.
Each run lasts RUN_TIME, which must hold the final window of its limit cycle after the start from the staircase. A run
that fails the settled check fails the sample, and the runs after it are not simulated.

With SPRIG_LONG_RUNS=1 in the environment (make trim-long, outside CI) every run lasts LONG_RUN_TIME at a step cap of
LONG_STEP, and every run is simulated even after an unsettled one, so that each sample prints all its figures.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, post, raw

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.004
NOMINAL = {"vdd": 1.8, "vddio": 3.3}
RUN_TIME = 2.4e-6
STEP_CAP = 1e-9
LONG_RUN_TIME = 5e-6
LONG_STEP = 0.25e-9
SAVED = " ".join(("v(vout)", "v(pen)", "v(clk)", "v(vinsrc)") + post.LIMITS)
FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector")


class TrimError(Exception):
    """A simulation failed or its waveform can't give the set point."""


def code_for(error_mv, setpoint_v=7.0):
    """The code that moves the set point nearest to zero error, from code 8."""
    return int(min(15, max(0, 8 - round(error_mv / (1e3 * STEP * setpoint_v)))))


def header_at(text, temperature=None, supplies=None):
    """The corner's header with its temperature and supply parameters replaced."""
    if temperature is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature}", text)
        if count != 1:
            raise TrimError("the header holds no single .temp line")
    for name, value in (supplies or {}).items():
        text, count = re.subn(rf"(?m)^\.param\s+{name}\s*=\s*\S+", f".param {name}={value}", text)
        if count != 1:
            raise TrimError(f"the header holds no single .param {name}")
    return text


def long_runs():
    return os.environ.get("SPRIG_LONG_RUNS") == "1"


def step_cap():
    return LONG_STEP if long_runs() else STEP_CAP


def deck(header, netlist, vin, code, source=None, stop=RUN_TIME, title="trim run", wave="run.raw"):
    """A regulated run on the staircase of VIN (source, a VIN source line, may step it). The extracted core in the
    netlist comes first, so the schematic one that sprig_top.spice includes is ignored."""
    return "\n".join([
        f"{title} at VIN = {vin} V, code {code}",
        header,
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/sprig_top.spice"',
        f".param code={code} vin0={vin}",
        source or f"vvin vinsrc 0 {vin}",
        "ven ensrc 0 {vdd}",
        "ren ensrc en 1k",
        f'.include "{ROOT}/benches/regulated.inc"',
        ".control",
        "set num_threads=1",
        f"save {SAVED}",
        f"tran 0.5n {stop:.4g} 0 {step_cap():.4g}",
        f"write {wave} {SAVED}",
        f"shell env PYTHONPATH={ROOT} python3 -m sprig.cputime --ngspice",
        ".endc",
        ".end",
        "",
    ])


def run(folder, name, text, wave="run.raw", wanted=None):
    """Simulate one deck in its own folder and return its waveform, which the deck writes to wave and which must
    hold the wanted vectors (by default those of a regulated run)."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (place / "run.log").write_text(log)
    if done.returncode != 0 or FAILURES.search(log):
        problem = FAILURES.search(log)
        raise TrimError(f"{name}: ngspice failed ({problem[0] if problem else f'exit {done.returncode}'}); see {place}/run.log")
    w = raw.read(place / wave)
    if missing := [key for key in (wanted or SAVED.split()) if key not in w]:
        raise TrimError(f"{name}: {wave} lacks {', '.join(missing)}")
    return w


def simulate(folder, name, text, doubts):
    """Run one deck in its own folder and return the mean output over its final window and its limit trips.

    A run whose final window still moves adds its reason to doubts, and its figures are still returned.
    """
    w = run(folder, name, text)
    t, vout = w["time"], w["v(vout)"]
    rises = measure.edges(t, w["v(pen)"])
    try:
        measure.check_final(t, vout, rises)
    except measure.Unsettled as error:
        doubts.append(f"{name}: {error}")
    return measure.final_mean(t, vout, rises), post.trips(w)


def environment(bench):
    """(run folder, corner header text, netlist path) that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_DIR"], Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"]
    except (KeyError, OSError) as error:
        sys.exit(f"{bench}: the signoff environment is incomplete ({error})")


def main():
    folder, header, netlist = environment("trim")
    doubts = []
    try:
        long = long_runs()
        stop = LONG_RUN_TIME if long else RUN_TIME
        trimming = header_at(header, temperature=27, supplies=NOMINAL)
        mean, trips = simulate(folder, "trim7", deck(trimming, netlist, 0.7, 8, stop=stop), doubts)
        untrimmed = 1e3 * (mean - 7.0)
        code = code_for(untrimmed)
        figures = {"untrimmed_mv": untrimmed, "code": code}
        # an unsettled run already fails the sample, so the checks after it are not simulated, except in long runs
        for volts in (5, 7, 9):
            if doubts and not long:
                break
            mean, count = simulate(folder, f"check{volts}", deck(header, netlist, volts / 10, code, stop=stop), doubts)
            figures[f"err{volts}_mv"] = 1e3 * (mean - volts)
            trips += count
        figures["limit_trips"] = trips
    except (TrimError, raw.RawError, measure.MeasureError) as error:
        sys.exit(f"trim: {error}")
    post.report("trim", figures, doubts)


if __name__ == "__main__":
    main()
