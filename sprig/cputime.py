"""Time taken by each run of a signoff run, and its cost per simulated microsecond.

Run as `python3 -m sprig.cputime build/signoff/sprig/spec`. Every ngspice run is one thread, so the time from a
run's first command file to its last log is its CPU time as long as the machine had a core for each run. The
simulated time is read from the raw files that the run wrote, so probe transients, which write none, count as time
but not as simulated microseconds.
"""

import sys
from pathlib import Path

from . import raw


def runs(spec):
    """[(bench, point, seconds, simulated seconds)] for every run folder under spec/BENCH/POINT."""
    found = []
    for folder in sorted(path for path in Path(spec).glob("*/*") if path.is_dir()):
        starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
        ends = [path.stat().st_mtime for path in folder.rglob("*.log")]
        if not starts or not ends:
            continue
        simulated = 0.0
        for wave in folder.rglob("*.raw"):
            try:
                simulated += float(raw.read(wave)["time"][-1])
            except raw.RawError:
                pass
        found.append((folder.parent.name, folder.name, max(ends) - min(starts), simulated))
    return found


def main(argv):
    if len(argv) != 1 or not Path(argv[0]).is_dir():
        sys.exit("usage: python3 -m sprig.cputime SPEC_FOLDER")
    rows = runs(argv[0])
    if not rows:
        sys.exit(f"{argv[0]} holds no run folder")
    print(f"{'bench':<10} {'run':<28} {'seconds':>9} {'sim us':>8} {'s/us':>7}")
    for bench, point, seconds, simulated in rows:
        rate = f"{seconds / (simulated * 1e6):7.1f}" if simulated else "      -"
        print(f"{bench:<10} {point:<28} {seconds:9.1f} {simulated * 1e6:8.2f} {rate}")
    print(f"total {sum(row[2] for row in rows):.0f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
