import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
CLOCK = 50e-9


@pytest.fixture
def case(request):
    """A fresh folder under tests/cases for the inputs this test writes."""
    folder = CASES / request.node.name.replace("[", "_").replace("]", "")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def command_bench(case, monkeypatch, spice, header):
    """A command bench's run folder, header and netlist, with a stand-in ngspice (a Python script taking the
    format fields python, root and tests) first on the path."""
    root = Path(__file__).resolve().parent.parent
    tools = case / "bin"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(spice.format(python=sys.executable, root=str(root), tests=str(root / "tests")))
    program.chmod(0o755)
    (case / "header.spice").write_text(header)
    (case / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(case))
    monkeypatch.setenv("SIGNOFF_HEADER", str(case / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(case / "cells.spice"))
    return case


def regulation(means, cycle=200e-9, start=0.0, ripple=0.08):
    """A waveform whose regulation cycles have the given means, to within a few uV.

    cycle is one length for every cycle, or a list of lengths taken in turn. Each cycle starts at a PEN rising edge,
    and VOUT within it is a symmetric triangle about the cycle's mean, so its trapezoidal mean is the mean given.
    Returns t, vout and pen (0 to 1.8 V, high for the first 50 ns of a cycle).
    """
    lengths = np.resize(np.atleast_1d(np.asarray(cycle, dtype=float)), len(means))
    begins = start + np.concatenate([[0.0], np.cumsum(lengths)])
    logic = np.array([1.8, 1.8, 0.0, 0.0, 0.0])
    times, values, pens = [], [], []
    for begin, length, mean in zip(begins, lengths, means):
        corners = np.array([0.0, 49e-9, 50e-9, length / 2, length - 1e-12])
        times.append(begin + corners)
        values.append(mean + ripple * (np.abs(corners / length - 0.5) - 0.25))
        pens.append(logic)
    t = np.concatenate(times + [[begins[-1]]])
    vout = np.concatenate(values + [[means[-1] + ripple / 4]])
    pen = np.concatenate(pens + [[1.8]])
    return t, vout, pen


def gap_pattern(clocks, level=8.0, swing=0.03):
    """Lengths and means of one period of a limit cycle whose true mean is level.

    clocks holds each regulation cycle's length in clock periods (3, 3, ..., 4). Each cycle adds one packet and loses
    a droop in proportion to its length, so the period ends where it began, and the packet is scaled for the cycle
    means to span swing.
    """
    counts = np.asarray(clocks, dtype=float)
    steps = 1 - counts * len(counts) / counts.sum()
    means = np.concatenate([[0.0], np.cumsum(steps[:-1])])
    means *= swing / (means.max() - means.min())
    lengths = CLOCK * counts
    return lengths, means + level - np.sum(lengths * means) / np.sum(lengths)


def limit_cycle(clocks, periods, tail=None, level=8.0, swing=0.03):
    """t, vout and pen of a limit cycle repeated for the given periods.

    tail, a function of time, is added to every cycle mean at the cycle's middle.
    """
    lengths, means = gap_pattern(clocks, level, swing)
    lengths, means = np.tile(lengths, periods), np.tile(means, periods)
    if tail is not None:
        means = means + tail(np.cumsum(lengths) - lengths / 2)
    return regulation(list(means), list(lengths))


def with_limits(vectors, trips=()):
    """The vectors on a 1 ns grid, with a 50 ns clock rising at 25 ns, and the integral-limit outputs held high for one
    cycle after each of the clock's rising edges listed (counted from 0)."""
    t = np.union1d(vectors["time"], np.arange(0, vectors["time"][-1], 1e-9))
    vectors = {"time": t} | {name: np.interp(t, vectors["time"], value) for name, value in vectors.items() if name != "time"}
    vectors["v(clk)"] = np.where((t % 50e-9) >= 25e-9, 1.8, 0.0)
    held = np.zeros_like(t)
    for cycle in trips:
        held = np.where((t > cycle * 50e-9 + 27e-9) & (t < cycle * 50e-9 + 73e-9), 1.8, held)
    vectors["v(xtop.xcore.limh)"], vectors["v(xtop.xcore.liml)"] = held, np.zeros_like(t)
    return vectors
