"""Runs of the real-number loop model in Icarus, read back as waveforms that the transistor measurements accept."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import blocks, measure, trim

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "sprig_model.sv", ROOT / "model" / "sprig_model_run.sv"]
LOGIC_HIGH = 1.8
FULLSCALE = (0.5, 0.9)
FULLSCALE_BAND = 0.1
FULLSCALE_START = 2e-6
FULLSCALE_AFTER = 60e-6
TRIM_RUN = 12e-6
# the wordline load of the regulated benches
LOAD_CAPACITANCE = 20e-12
LOAD_CURRENT = 10e-6


class ModelError(Exception):
    """The model did not compile or run, or its trace can't be read."""


def trip_cycles(w):
    """Clock cycles in which the integral limit held the state."""
    high = w["trip"] > LOGIC_HIGH / 2
    # the run top's clock rises at 25 ns, and a trip is set at a rising edge and held for its cycle
    return len(np.unique(np.floor((w["time"][high] - 24e-9) / measure.CLOCK_PERIOD)))


def build(folder):
    """Compile the model and its run top into folder; returns the vvp file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    target = Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return target


def settled_state(parameters, vin):
    """(VOUT, u_i) that regulation holds at vin: the integrator stands still where the mean error equals the offset."""
    vout = (vin - parameters["OFFSET"] - parameters["FBOFFSET"]) / parameters["RATIO"]
    state = parameters["VTH"] - parameters["KP"] * parameters["OFFSET"]
    margin = 0.2 * (parameters["LIMH"] - parameters["LIML"])
    return vout, float(np.clip(state, parameters["LIML"] + margin, parameters["LIMH"] - margin))


def read_trace(path):
    """{time, v(vout), v(pen), v(vinsrc), ui, trip} from a trace; PEN and the trip flag scaled to 0 and 1.8 V."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines])
    except ValueError:
        raise ModelError(f"{path}: a line is not six numbers") from None
    if rows.ndim != 2 or rows.shape[1] != 6 or len(rows) < 2:
        raise ModelError(f"{path}: {len(lines)} lines, not a trace of six columns")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise ModelError(f"{path}: time runs backwards")
    return {"time": rows[:, 0], "v(vout)": rows[:, 1], "v(pen)": LOGIC_HIGH * rows[:, 2], "v(vinsrc)": rows[:, 3],
            "ui": rows[:, 4], "trip": LOGIC_HIGH * rows[:, 5]}


def run(program, folder, name, parameters, vin0, vin1=None, step=1.0, stop=10e-6, start=None):
    """One model run from the settled state of vin0 (or start, a (VOUT, u_i) pair), VIN stepped to vin1 at step."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    vout0, state0 = start or settled_state(parameters, vin0)
    given = {**{key: parameters[key] for key in blocks.KEYS}, "VOUT0": vout0, "UI0": state0, "CL": LOAD_CAPACITANCE,
             "IL": LOAD_CURRENT, "VIN0": vin0, "VIN1": vin0 if vin1 is None else vin1, "TSTEP": step,
             "TSTOP": stop}
    arguments = [f"+{key}={value:.9g}" for key, value in given.items()] + ["+TRACE=model.trace"]
    done = subprocess.run(["vvp", "-n", str(Path(program).resolve()), *arguments], cwd=place, capture_output=True,
                          text=True)
    (place / "run.log").write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise ModelError(f"{name}: the model run failed; see {place}/run.log")
    return read_trace(place / "model.trace")


def fail(reason):
    raise measure.Unsettled(reason)


def untrimmed_error(program, folder, parameters, check):
    """Mean output error at VIN = 0.7 V and code 8, in V, over the final window of a settled run. check is a
    post.Run's check, which records a final window that still moves."""
    w = run(program, folder, "trim7", parameters, 0.7, stop=TRIM_RUN)
    t, vout = w["time"], w["v(vout)"]
    rises = measure.edges(t, w["v(pen)"])
    check(measure.check_final, t, vout, rises, where="model trim7: ")
    return measure.final_mean(t, vout, rises) - 7.0


def trimmed(parameters, code):
    """Parameters with the divider tap of code, each code above 8 raising the output by one trim step."""
    return {**parameters, "RATIO": parameters["RATIO"] / (1 + trim.STEP * (code - 8))}


def fullscale(program, folder, parameters, check):
    """(settle time in s or None, peak VOUT) of the full-scale step from a settled 5 V, against 9 V within
    FULLSCALE_BAND. check records a run still outside the band at its end."""
    low, high = FULLSCALE
    w = run(program, folder, "fullscale", parameters, low, high, FULLSCALE_START, FULLSCALE_START + FULLSCALE_AFTER)
    t, vout = w["time"], w["v(vout)"]
    rises = measure.edges(t, w["v(pen)"])
    peak = float(vout[t >= FULLSCALE_START].max())
    if len(rises[rises > FULLSCALE_START]) < 2:
        check(fail, f"the output reached only {peak:.3f} V, and PEN stopped rising", where="model fullscale: ")
        return None, peak
    settle = check(measure.settle_time, t, vout, rises, FULLSCALE_START, 10 * high, FULLSCALE_BAND,
                   where="model fullscale: ")
    return settle, peak
