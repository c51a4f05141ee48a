"""CPU time of each run of a signoff run, its cost per simulated microsecond, and the total against the CI budget.

Run as `python3 -m sprig.cputime build/signoff/sprig/spec`. ngspice 45 prints no CPU time of its own in batch mode
(its "Total elapsed time" and "Total analysis time" are wall-clock), so each deck ends its control block with

    shell env PYTHONPATH=$ROOT python3 -m sprig.cputime --ngspice

which prints the kernel's count of the CPU seconds of the ngspice process above it. A run whose logs hold no such line
is timed from its first command file to its last log, which is its CPU time only while every run had a core.
"""

import os
import re
import sys
from pathlib import Path

from . import raw

BUDGET = 9000
LINE = re.compile(r"ngspice (\d+) cpu time (\d+(?:\.\d+)?) s")


class CpuError(Exception):
    """A run folder can't be timed, or one of its waveforms can't be read."""


def ngspice_seconds():
    """(process id, CPU seconds) of the nearest ngspice process above this one."""
    process = os.getppid()
    while process > 1:
        stat = Path(f"/proc/{process}/stat").read_text()
        name, fields = stat[stat.index("(") + 1:stat.rindex(")")], stat[stat.rindex(")") + 2:].split()
        if name == "ngspice":
            return process, (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        process = int(fields[1])
    raise CpuError("no ngspice process runs above this one")


def run_seconds(folder):
    """(seconds, how) of one run folder: "cpu" from the ngspice lines in its logs, or "wall" from its file times."""
    logs = sorted(folder.rglob("*.log"))
    if not logs:
        raise CpuError(f"{folder} holds no log")
    found = {}
    for log in logs:
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise CpuError(f"{log}: {error.strerror}") from None
        # a process that printed twice counts once, with its later total
        for process, seconds in LINE.findall(text):
            found[log, process] = max(found.get((log, process), 0.0), float(seconds))
    if found:
        return sum(found.values()), "cpu"
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    if not starts:
        raise CpuError(f"{folder} holds no ngspice CPU line and no command file to time it by")
    return max(log.stat().st_mtime for log in logs) - min(starts), "wall"


def simulated_seconds(folder):
    total = 0.0
    for wave in sorted(folder.rglob("*.raw")):
        try:
            total += float(raw.read(wave)["time"][-1])
        except raw.RawError as error:
            raise CpuError(str(error)) from None
    return total


def runs(spec):
    """[(bench, point, seconds, how, simulated seconds)] for every run folder under spec/BENCH/POINT."""
    return [(folder.parent.name, folder.name, *run_seconds(folder), simulated_seconds(folder))
            for folder in sorted(path for path in Path(spec).glob("*/*") if path.is_dir())]


def report(rows):
    lines = [f"{'bench':<10} {'run':<28} {'seconds':>9} {'from':>5} {'sim us':>8} {'s/us':>7}"]
    for bench, point, seconds, how, simulated in rows:
        rate = f"{seconds / (simulated * 1e6):7.1f}" if simulated else "      -"
        lines.append(f"{bench:<10} {point:<28} {seconds:9.1f} {how:>5} {simulated * 1e6:8.2f} {rate}")
    lines.append("")
    benches, simulated = {}, {}
    for bench, _, seconds, _, span in rows:
        benches[bench] = benches.get(bench, 0.0) + seconds
        simulated[bench] = simulated.get(bench, 0.0) + span
    lines += [f"{bench:<10} total {seconds:9.1f} s {simulated[bench] * 1e6:8.2f} sim us" for bench, seconds in benches.items()]
    total = sum(benches.values())
    verdict = "within" if total <= BUDGET else f"{total - BUDGET:.0f} s over"
    lines.append(f"total {total:.0f} CPU s, {verdict} the budget of {BUDGET} CPU s")
    lines.append(f"total {sum(simulated.values()) * 1e6:.1f} simulated us, every transient run with its block runs, "
                 "at its own step cap")
    if walled := sum(row[3] == "wall" for row in rows):
        lines.append(f"{walled} of {len(rows)} runs are timed by the wall clock, as their logs hold no ngspice CPU line")
    return "\n".join(lines)


def main(argv):
    if argv == ["--ngspice"]:
        try:
            process, seconds = ngspice_seconds()
        except (CpuError, OSError, ValueError) as error:
            sys.exit(f"cputime: {error}")
        print(f"ngspice {process} cpu time {seconds:.2f} s")
        return
    if len(argv) != 1 or not Path(argv[0]).is_dir():
        sys.exit("usage: python3 -m sprig.cputime SPEC_FOLDER, or --ngspice from an ngspice control block")
    try:
        rows = runs(argv[0])
    except CpuError as error:
        sys.exit(f"cputime: {error}")
    if not rows:
        sys.exit(f"cputime: {argv[0]} holds no run folder")
    print(report(rows))


if __name__ == "__main__":
    main(sys.argv[1:])
