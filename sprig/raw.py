"""ngspice raw files (binary or ASCII, real data) as numpy arrays."""

import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    """The file is missing, cut off or not an ngspice raw file."""


def read(path):
    """{vector name in lower case: array}. Every vector has the length of time."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    for marker in (b"Binary:\n", b"Values:\n"):
        head, found, body = data.partition(marker)
        if found:
            break
    else:
        raise RawError(f"{path}: no Binary: or Values: section")
    header = head.decode("ascii", errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header gives no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not a transient")
    if not re.search(r"(?m)^Variables:", header):
        raise RawError(f"{path}: the header has no Variables: list")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", re.split(r"(?m)^Variables:", header, maxsplit=1)[-1])
    if len(names) != count or count < 2 or points < 2:
        raise RawError(f"{path}: {len(names)} variable names for {count} variables and {points} points")
    if marker == b"Binary:\n":
        if len(body) != 8 * count * points:
            raise RawError(f"{path}: {len(body)} bytes of data where {8 * count * points} were announced")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        table = _ascii(path, body.decode("ascii", errors="replace"), count, points)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: the data holds a value that is not finite")
    time = table[:, 0]
    if names[0].lower() != "time" or np.any(np.diff(time) < 0):
        raise RawError(f"{path}: the first vector is not a rising time")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def _ascii(path, text, count, points):
    words = text.split()
    numbers = []
    position = 0
    for _ in range(points):
        try:
            int(words[position])
            numbers.append([float(word) for word in words[position + 1:position + 1 + count]])
        except (IndexError, ValueError):
            raise RawError(f"{path}: the values end or break at point {len(numbers)} of {points}") from None
        if len(numbers[-1]) != count:
            raise RawError(f"{path}: point {len(numbers) - 1} is cut off")
        position += 1 + count
    if position != len(words):
        raise RawError(f"{path}: more values follow the {points} points announced")
    return np.array(numbers)


def write(path, vectors):
    """Write {name: array} as a binary raw file, time first; the tests make their inputs with it."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    lines = ["Title: sprig", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
