"""Device voltages against their ratings, through the stress bench's two runs.

The device list is the flattened netlist that the run simulated (the deck with its subcircuits and the cells), so
every g5v0d10v5 transistor with its well, every MIM capacitor, every junction diode and every 1.8 V transistor is held
to its rating.
"""

import re
from pathlib import Path

import numpy as np

from . import raw

# ratings in volts: gate to any terminal, and drain, source, body among themselves
HIGH_VOLTAGE = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$", re.I)
LOW_VOLTAGE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$", re.I)
DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?diode_\w+$", re.I)
GATE_LIMIT, JUNCTION_LIMIT, MIM_LIMIT, CORE_LIMIT = 5.5, 10.5, 5.0, 1.98
RUNS = ("stress_step.raw", "stress_en.raw")


class StressError(Exception):
    """The netlist or a waveform can't give every device's voltages."""


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt, and the top-level instances under ''."""
    found, inside = {"": ([], [])}, [""]
    text = re.sub(r"\n\+", " ", text)
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside.append(words[1].lower())
            found[inside[-1]] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif first == ".ends":
            if len(inside) == 1:
                raise StressError(f"an .ends has no .subckt: {line}")
            inside.pop()
        elif first == ".control":
            inside.append(".control")
        elif first == ".endc":
            inside.pop()
        elif first[0] == "x" and inside[-1] != ".control":
            plain = [word.lower() for word in words[1:] if "=" not in word and word.lower() != "params:"]
            found[inside[-1]][1].append((first, plain[:-1], plain[-1]))
    if len(inside) != 1:
        raise StressError(f"the netlist ends inside {inside[-1]}")
    return found


def devices(text, top="sprig_top"):
    """[(path, model, [global nodes])] of every kit device under the instances of top."""
    circuits = subcircuits(text)
    if top not in circuits:
        raise StressError(f"the netlist defines no {top}")
    found = []

    def walk(name, path, mapping, depth):
        if depth > 20:
            raise StressError(f"{name} nests too deeply")
        for instance, nodes, model in circuits[name][1]:
            where = f"{path}.{instance}" if path else instance
            named = [mapping.get(node, node if node in ("0", "gnd") else f"{path}.{node}") for node in nodes]
            if model in circuits:
                ports = circuits[model][0]
                if len(ports) != len(named):
                    raise StressError(f"{where} gives {len(named)} nodes to {model}, which has {len(ports)} ports")
                walk(model, where, dict(zip(ports, named)), depth + 1)
            elif model.startswith("sky130_fd_pr__"):
                found.append((where, model, named))
            else:
                raise StressError(f"{where} instantiates {model}, which the netlist does not define")

    tops = [(instance, nodes) for instance, nodes, model in circuits[""][1] if model == top]
    if len(tops) != 1:
        raise StressError(f"the deck instantiates {top} {len(tops)} times")
    instance, nodes = tops[0]
    walk(top, instance, dict(zip(circuits[top][0], nodes)), 0)
    return found


def pairs(model, nodes):
    """[(node, node, limit)] that the device's rating bounds."""
    if HIGH_VOLTAGE.match(model) or LOW_VOLTAGE.match(model):
        drain, gate, source, body = nodes[:4]
        if LOW_VOLTAGE.match(model):
            return [(a, b, CORE_LIMIT) for a, b in ((gate, source), (gate, drain), (gate, body), (drain, source), (drain, body), (source, body))]
        found = [(gate, other, GATE_LIMIT) for other in (source, drain, body)]
        found += [(a, b, JUNCTION_LIMIT) for a, b in ((drain, source), (drain, body), (source, body))]
        # a high-voltage pmos sits in its own n-well, whose junction to the substrate carries the body's voltage
        return found + [(body, "0", JUNCTION_LIMIT)] * bool(re.search("pfet", model, re.I))
    if MIM.match(model):
        return [(nodes[0], nodes[1], MIM_LIMIT)]
    if DIODE.match(model):
        return [(nodes[0], nodes[1], JUNCTION_LIMIT)]
    return []


def kind(model):
    for name, pattern in (("hv", HIGH_VOLTAGE), ("core", LOW_VOLTAGE), ("mim", MIM), ("diode", DIODE)):
        if pattern.match(model):
            return name
    return "other"


def shares(vectors, listed):
    """{device path: (share in %, pair)} over one run."""
    def voltage(node):
        if node in ("0", "gnd"):
            return 0.0
        key = f"v({node})"
        if key not in vectors:
            raise StressError(f"the run saved no {key}")
        return vectors[key]

    result = {}
    for path, model, nodes in listed:
        worst = (0.0, "")
        for a, b, limit in pairs(model, nodes):
            swing = np.max(np.abs(voltage(a) - voltage(b)))
            worst = max(worst, (100 * float(swing) / limit, f"{a} to {b}"))
        result[path] = worst
    return result


def post(folder):
    folder = Path(folder)
    text = "\n".join((folder / name).read_text(errors="replace") for name in ("cells.spice", "run.sp") if (folder / name).exists())
    if not text:
        raise StressError(f"{folder} holds neither cells.spice nor run.sp")
    listed = devices(text)
    counts = {}
    for _, model, _ in listed:
        counts[kind(model)] = counts.get(kind(model), 0) + 1
    for needed in ("hv", "mim", "core"):
        if not counts.get(needed):
            raise StressError(f"the netlist lists no {needed} device")
    figures, worst = {}, (0.0, "", "")
    for name in RUNS:
        vectors = raw.read(folder / name)
        found = shares(vectors, listed)
        path, (share, pair) = max(found.items(), key=lambda item: item[1][0])
        print(f"* {name}: worst {share:.1f} % at {path} ({pair})")
        worst = max(worst, (share, path, pair))
        figures[f"{name.split('.')[0].split('_')[1]}_pct"] = share
        figures[f"{name.split('.')[0].split('_')[1]}_vout_peak_v"] = float(np.max(vectors["v(vout)"]))
        for group in ("hv", "mim", "core", "diode"):
            members = [found[path][0] for path, model, _ in listed if kind(model) == group]
            if members:
                figures[f"{group}_pct"] = max(figures.get(f"{group}_pct", 0.0), max(members))
    figures["worst_pct"] = worst[0]
    figures |= {f"{group}_devices": float(count) for group, count in counts.items()}
    return figures
