"""READY's self-checking testbench on the loop model and its reset test, compiled and run in Icarus as one command bench.

Both benches are built and run in the run folder ($SIGNOFF_DIR, or the folder given as the argument). Prints the
testbench's count of failures and the reset test's count of unknown outputs. Exits non-zero when a tool is missing, a
compile or a run fails, a run does not end with $finish, or a figure line is missing, repeated or unreadable.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/sprig_ready.sv"
MODEL = "model/sprig_model.sv"
TOOLS = ("iverilog", "vvp")

# run name, top module, sources and the figure it prints
BENCHES = (
    ("testbench", "sprig_ready_tb", ("tb/sprig_ready_tb.sv", MODEL, RTL), "failures"),
    ("reset", "sprig_ready_reset", ("tb/sprig_ready_reset.sv", RTL), "reset_unknowns"),
)

# both runs take well under a second, so this only catches a hung simulation
TIMEOUT = 300

FINISH = re.compile(r"^\S.*: \$finish called at \d+")
TROUBLE = re.compile(r"(?im)(^|:\s*)(error|fatal|internal error|sorry)\b|segmentation fault|assertion failed")
FAILURE = "fail at "
SHOWN = 20


class ReadyError(Exception):
    """A compile or a run failed, or its log can't give the figures."""


def tail(text, lines=8):
    return " | ".join(text.strip().splitlines()[-lines:]) or "no output"


def figure(text, name):
    """The count that the log prints exactly once as `name = N`."""
    found = [line.strip() for line in text.splitlines() if line.split("=", 1)[0].strip() == name]
    if not found:
        raise ReadyError(f"no '{name} = N' line")
    if len(found) > 1:
        raise ReadyError(f"{len(found)} '{name} =' lines")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if match is None:
        raise ReadyError(f"unreadable line '{found[0]}'")
    return int(match.group(1))


def execute(command, folder, what):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ReadyError(f"{what} did not end within {TIMEOUT} s") from None
    except OSError as error:
        raise ReadyError(f"{what} could not start ({error})") from None


def simulate(folder, name, top, sources):
    """The log of one compiled and finished run."""
    program = folder / f"{name}.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program)] + [str(ROOT / source) for source in sources]
    done = execute(command, folder, f"{name}: iverilog")
    text = done.stdout + done.stderr
    (folder / f"{name}.compile.log").write_text(text)
    if done.returncode != 0 or TROUBLE.search(text) or not program.is_file():
        raise ReadyError(f"{name}: iverilog failed (exit {done.returncode}): {tail(text)}")

    done = execute(["vvp", "-n", program.name], folder, f"{name}: vvp")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or TROUBLE.search(log):
        raise ReadyError(f"{name}: the simulation failed (exit {done.returncode}): {tail(log)}")
    lines = log.strip().splitlines()
    if not lines or not FINISH.match(lines[-1]):
        raise ReadyError(f"{name}: the simulation did not end with $finish: {tail(log)}")
    return log


def results(folder):
    """(figures, cases, failure lines) of both runs."""
    figures = {}
    for name, top, sources, wanted in BENCHES:
        log = simulate(folder, name, top, sources)
        figures[wanted] = figure(log, wanted)
        if name == "testbench":
            cases = figure(log, "cases")
            if cases == 0:
                raise ReadyError("testbench: no case ran")
            failed = [line for line in log.splitlines() if line.startswith(FAILURE)]
            if len(failed) != figures[wanted]:
                raise ReadyError(f"testbench: {figures[wanted]} failures counted but {len(failed)} printed")
    return figures, cases, failed


def main(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        sys.exit("ready: no folder given and SIGNOFF_DIR is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            sys.exit(f"ready: {tool} is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures, cases, failed = results(folder)
    except (ReadyError, OSError) as error:
        sys.exit(f"ready: {error}")
    for line in failed[:SHOWN]:
        print(f"* {line}")
    if len(failed) > SHOWN:
        print(f"* and {len(failed) - SHOWN} more in testbench.log")
    print(f"* {cases} cases")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
