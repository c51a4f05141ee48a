"""Device voltages against their ratings, through the stress bench's one run.

The device list is the flattened netlist that the run simulated (the deck with its subcircuits and the cells), so
every g5v0d10v5 transistor with its well, every MIM capacitor, every junction diode and every 1.8 V transistor is held
to its rating. A 1.8 V pair may pass 1.98 V at a switching edge for less than 1 ns if it stays at or under 2.2 V;
such excursions are left out of its share and counted apart.

`python3 -m sprig.stress saves LIST NETLIST...` writes the vectors that the run must save into LIST.
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

# ratings in volts: gate to any terminal, and drain, source, body among themselves
HIGH_VOLTAGE = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$", re.I)
LOW_VOLTAGE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$", re.I)
DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?diode_\w+$", re.I)
GATE_LIMIT, JUNCTION_LIMIT, MIM_LIMIT, CORE_LIMIT = 5.5, 10.5, 5.0, 1.98

# the edge allowance of 1.8 V devices, whose rating is also the highest VDD
EDGE_LIMIT, EDGE_TIME = 2.2, 1e-9

# Pair voltages are read to the nearest mV, inside the solver's own tolerance (reltol 1e-3, 2 mV at 2 V). A node held
# at VDD = 1.98 V otherwise reads a few uV over its rating, and one long excursion then swallows every edge on it.
RESOLUTION = 1e-3

RUN = "stress.raw"
GROUPS = ("hv", "mim", "core", "diode")

# events: before EN falls and at the end of the run the output must sit within STEADY_BAND of 10 VIN, with the pump
# idle for at least one clock period, over the last STEADY_WINDOW
STEADY_WINDOW = 0.3e-6
STEADY_BAND = 0.3

class StressError(Exception):
    """The netlist or a waveform can't give every device's voltages, or the run missed its events."""


def strip(text):
    """The netlist without ngspice's inline `$` comments and with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    return "\n".join(re.sub(r"\s\$.*$", "", line) for line in text.split("\n"))


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt, and the top-level instances under ''."""
    found, inside = {"": ([], [])}, [""]
    for line in strip(text).split("\n"):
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


def rated_nodes(listed):
    """Every node that a rated pair of the device list reads, ground left out."""
    found = {node for _, model, nodes in listed for pair in pairs(model, nodes) for node in pair[:2]}
    return sorted(found - {"0", "gnd"})


def excursions(t, swing, level):
    """[(first, last, start, stop)] of each run of samples above level, with the crossing times interpolated.

    A run that is still above level at either end of the waveform gets an infinite length there, since its length
    is not known.
    """
    above = swing > level
    if not above.any():
        return []
    change = np.flatnonzero(np.diff(above.astype(np.int8)))
    firsts = list(change[~above[change]] + 1)
    lasts = list(change[above[change]])
    if above[0]:
        firsts.insert(0, 0)
    if above[-1]:
        lasts.append(len(swing) - 1)
    found = []
    for first, last in zip(firsts, lasts):
        if first == 0:
            start = -np.inf
        else:
            share = (level - swing[first - 1]) / (swing[first] - swing[first - 1])
            start = t[first - 1] + share * (t[first] - t[first - 1])
        if last == len(swing) - 1:
            stop = np.inf
        else:
            share = (swing[last] - level) / (swing[last] - swing[last + 1])
            stop = t[last] + share * (t[last + 1] - t[last])
        found.append((first, last, start, stop))
    return found


def judge(t, swing, limit, core):
    """(share in %, [(peak, length)] of the allowed edges) of one pair, read to RESOLUTION.

    For a 1.8 V pair, each excursion above the rating that stays at or under EDGE_LIMIT and lasts less than
    EDGE_TIME is allowed: its samples are left out of the share and it is returned apart.
    """
    steps = np.round(np.asarray(swing) / RESOLUTION)
    rating = round(limit / RESOLUTION)
    if not core:
        return 100 * float(np.max(steps)) / rating, []
    counted = np.ones(len(steps), dtype=bool)
    allowed = []
    for first, last, start, stop in excursions(t, steps, rating):
        peak = float(np.max(steps[first:last + 1]))
        if peak <= round(EDGE_LIMIT / RESOLUTION) and stop - start < EDGE_TIME:
            counted[first:last + 1] = False
            allowed.append((peak * RESOLUTION, stop - start))
    return 100 * float(np.max(steps[counted])) / rating, allowed


def shares(vectors, listed):
    """{device path: (share in %, pair, [(peak, length)] of allowed edges)} over one run."""
    t = vectors["time"]

    def voltage(node):
        if node in ("0", "gnd"):
            return np.zeros(len(t))
        key = f"v({node})"
        if key not in vectors:
            raise StressError(f"the run saved no {key}")
        return vectors[key]

    result = {}
    for path, model, nodes in listed:
        worst, edges = (0.0, ""), []
        core = kind(model) == "core"
        for a, b, limit in pairs(model, nodes):
            share, allowed = judge(t, np.abs(voltage(a) - voltage(b)), limit, core)
            worst = max(worst, (share, f"{a} to {b}"))
            edges += allowed
        result[path] = (worst[0], worst[1], edges)
    return result


def steady(t, vout, pen, end, target, what):
    """Raise StressError unless the output regulates at its target over the window that ends at end.

    A slewing or recovering output pumps in every clock period, so an idle period shows that the loop regulates.
    """
    start = end - STEADY_WINDOW
    mean = measure.window_mean(t, vout, start, end)
    inside = np.concatenate([[start], t[(t > start) & (t < end)], [end]])
    low = np.interp(inside, t, pen) < measure.threshold(pen)
    idle = float(np.sum(np.diff(inside)[low[:-1] & low[1:]]))
    if abs(mean - target) > STEADY_BAND or idle < measure.CLOCK_PERIOD:
        raise StressError(f"{what}: over {STEADY_WINDOW * 1e6:.1f} us before {end * 1e6:.2f} us the output averaged "
                          f"{mean:.3f} V against a target of {target:.2f} V, and PEN was low for {idle * 1e9:.0f} ns")
    return mean


def events(vectors):
    """Figures of the full-scale step and the EN restart; raise StressError where the run misses either."""
    for key in ("v(vout)", "v(vin)", "v(en)", "v(pen)"):
        if key not in vectors:
            raise StressError(f"the run saved no {key}")
    t, vout, vin, en, pen = (vectors[key] for key in ("time", "v(vout)", "v(vin)", "v(en)", "v(pen)"))
    if np.ptp(vin) < 0.1 or np.ptp(en) < 0.5:
        raise StressError(f"VIN moved {np.ptp(vin):.3f} V and EN {np.ptp(en):.3f} V, where a step and an EN restart "
                          "are needed")
    steps = measure.crossings(t, vin, (vin.min() + vin.max()) / 2)
    level = (en.min() + en.max()) / 2
    falls, rises = measure.crossings(t, en, level, rising=False), measure.crossings(t, en, level)
    if len(steps) != 1 or len(falls) != 1 or len(rises) != 1 or not steps[0] < falls[0] < rises[0]:
        raise StressError(f"the run holds {len(steps)} VIN steps, {len(falls)} EN falls and {len(rises)} EN rises, "
                          "where one step, then EN low and high again, are needed")
    target = 10 * float(vin[-1])
    figures = {"vin_v": float(vin[-1])}
    figures["settled_v"] = steady(t, vout, pen, falls[0], target, "before EN fell")
    figures["final_v"] = steady(t, vout, pen, t[-1], target, "at the end of the run")
    during = (t >= steps[0]) & (t <= falls[0])
    after = t >= rises[0]
    figures["step_peak_v"] = float(np.max(vout[during]))
    figures["restart_peak_v"] = float(np.max(vout[after]))
    figures["vout_peak_v"] = float(np.max(vout))
    return figures


def netlist(folder):
    folder = Path(folder)
    text = "\n".join((folder / name).read_text(errors="replace") for name in ("cells.spice", "run.sp") if (folder / name).exists())
    if not text:
        raise StressError(f"{folder} holds neither cells.spice nor run.sp")
    return text


def post(folder):
    listed = devices(netlist(folder))
    counts = {}
    for _, model, _ in listed:
        counts[kind(model)] = counts.get(kind(model), 0) + 1
    for needed in ("hv", "mim", "core"):
        if not counts.get(needed):
            raise StressError(f"the netlist lists no {needed} device")
    vectors = raw.read(Path(folder) / RUN)
    found = shares(vectors, listed)
    path, (share, pair, _) = max(found.items(), key=lambda item: item[1][0])
    print(f"* worst {share:.1f} % at {path} ({pair})")

    figures = {"worst_pct": share}
    for group in GROUPS:
        members = [(found[path][0], path) for path, model, _ in listed if kind(model) == group]
        if members:
            figures[f"{group}_pct"], where = max(members)
            print(f"* {group}: {figures[f'{group}_pct']:.1f} % at {where} ({found[where][1]})")
    edges = [(peak, length, path) for path, (_, _, allowed) in found.items() for peak, length in allowed]
    figures["edge_devices"] = float(len({path for _, _, path in edges}))
    if edges:
        figures["edge_peak_v"] = max(edges)[0]
        figures["edge_longest_ns"] = 1e9 * max(length for _, length, _ in edges)
    figures |= events(vectors)
    figures |= {f"{group}_devices": float(count) for group, count in counts.items()}
    return figures


def saves(text):
    """The vectors that the run must save: every rated node of the device list, and those that the events read."""
    return [f"v({node})" for node in sorted(set(rated_nodes(devices(text))) | {"vin", "en", "pen", "vout"})]


def main(argv):
    """Write the vectors to save for the netlist in the files given into LIST, one a line.

    The deck calls this on its own run folder before the run, so the list follows the netlist that is simulated,
    an extracted core included. On a failure LIST names a vector that no circuit has, so that the run stops rather
    than saving every node.
    """
    if len(argv) < 3 or argv[0] != "saves":
        sys.exit("usage: python3 -m sprig.stress saves LIST NETLIST...")
    listing = Path(argv[1])
    try:
        names = saves("\n".join(Path(name).read_text(errors="replace") for name in argv[2:]))
    except (OSError, StressError) as error:
        listing.write_text("v(no_stress_device_list)\n")
        sys.exit(f"stress: {error}")
    listing.write_text("\n".join(names) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
