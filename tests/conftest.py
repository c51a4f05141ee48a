import shutil
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def case(request):
    """A fresh folder under tests/cases for the inputs this test writes."""
    folder = CASES / request.node.name.replace("[", "_").replace("]", "")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def regulation(means, cycle=200e-9, start=0.0, ripple=0.08):
    """A waveform whose regulation cycles have the given means, to within a few uV.

    Each cycle starts at a PEN rising edge, and VOUT within it is a symmetric triangle about the cycle's mean, so its
    trapezoidal mean is the mean given. Returns t, vout and pen (0 to 1.8 V, high for the first 50 ns of a cycle).
    """
    corners = np.array([0.0, 49e-9, 50e-9, cycle / 2, cycle - 1e-12])
    shape = ripple * (np.abs(corners / cycle - 0.5) - 0.25)
    logic = np.array([1.8, 1.8, 0.0, 0.0, 0.0])
    t = np.concatenate([start + index * cycle + corners for index in range(len(means))] + [[start + len(means) * cycle]])
    vout = np.concatenate([mean + shape for mean in means] + [[means[-1] + shape[0]]])
    pen = np.concatenate([logic for _ in means] + [[1.8]])
    return t, vout, pen
