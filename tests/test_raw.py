import numpy as np
import pytest

from sprig import raw


def sample(case):
    path = case / "wave.raw"
    t = np.linspace(0, 1e-6, 101)
    raw.write(path, {"time": t, "v(vout)": 7 + 0.01 * np.sin(t * 1e7), "v(pen)": (t > 5e-7) * 1.8})
    return path, t


def test_round_trip(case):
    path, t = sample(case)
    vectors = raw.read(path)
    assert list(vectors) == ["time", "v(vout)", "v(pen)"]
    assert vectors["time"] == pytest.approx(t)
    assert vectors["v(pen)"][-1] == 1.8


def test_truncated_file_fails(case):
    path, _ = sample(case)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(raw.RawError, match="bytes of data"):
        raw.read(path)


def test_garbled_header_fails(case):
    path, _ = sample(case)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 101", b"No. Points: lots"))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_file_fails(case):
    with pytest.raises(raw.RawError):
        raw.read(case / "absent.raw")


def test_text_that_is_no_raw_file_fails(case):
    path = case / "log.raw"
    path.write_text("ngspice-45 done\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_ascii_values_cut_off_fail(case):
    path = case / "ascii.raw"
    path.write_text("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
                    "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0\n\t1\n1\t1e-9\n\t2\n2\t2e-9\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_ascii_values_read(case):
    path = case / "ascii.raw"
    path.write_text("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                    "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0\n\t1\n1\t1e-9\n\t2\n")
    assert raw.read(path)["v(a)"] == pytest.approx([1, 2])


def test_not_finite_values_fail(case):
    path = case / "nan.raw"
    raw.write(path, {"time": [0, 1e-9, 2e-9], "v(a)": [0, np.nan, 1]})
    with pytest.raises(raw.RawError, match="not finite"):
        raw.read(path)
