"""Block runs that give the real-number model its parameters, at the corner and sample of the step bench.

Run alone as a command bench with `python3 -m sprig.blocks`; the step bench calls parameters().
"""

import json
import sys
from pathlib import Path

import numpy as np

from . import measure, raw, trim

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 50e-9
BEFORE = 1e-9
KEYS = ("VOC", "ROUT", "VOCIDLE", "ROUTIDLE", "TPACKET", "RATIO", "FBOFFSET", "RDIV", "TAUFB", "KI", "KP", "OFFSET", "VTH", "LIMH", "LIML",
        "BLEED", "DELAY")

# pump
HELD = (6.0, 9.0)
PACKET_AT = 8.0
PUMP_STOP = 0.8e-6
PUMP_CYCLES = 6
IDLE_PERIOD = 3
PUMP_CAP = 0.25e-9
PUMP_SETTLED = 0.02

# divider
DIVIDER_POINTS = (5.0, 9.0)
DIVIDER_STEP_AT = 8.0
DIVIDER_STEP = 0.1
STEP_TIME = 20e-9
DIVIDER_STOP = 120e-9
DIVIDER_CAP = 0.1e-9

# core: decision k falls on the clock's rise at FIRST_RISE + k PERIOD, and the e of its cycle is set in the cycle's
# phase 1, SET_AFTER past the rise before it
VIN = 0.8
FIRST_RISE = 25e-9
SET_AFTER = 8e-9
CORE_CAP = 1e-9
SCHEDULE = (
    ("offset", 8, 0.0),
    ("search", 20, 0.0),
    ("steps", 2, -10e-3), ("steps", 3, 10e-3), ("steps", 2, -10e-3),
    ("high", 11, 50e-3), ("high", 5, 25e-3),
    ("low", 13, -50e-3), ("low", 5, -25e-3),
)
FIRST_DECISION = 3

# threshold search: the bench reads u_i in phase 1 and sets e so that the next decision sees the trial x, which
# halves its step after each decision down to SEARCH_FLOOR and then dithers about the threshold
SEARCH_GAIN = 3.2
SEARCH_FIRST = 32e-3
SEARCH_FLOOR = 0.3e-3
SEARCH_SETTLE = 7



class BlockError(measure.MeasureError):
    """A block run's waveform does not give its parameter."""


def control(saved, stop, cap):
    return [
        ".control",
        "set num_threads=1",
        f"save {' '.join(saved)}",
        f"tran 0.1n {stop:.6g} 0 {cap:.4g}",
        f"write run.raw {' '.join(saved)}",
        f"shell env PYTHONPATH={ROOT} python3 -m sprig.cputime --ngspice",
        ".endc",
        ".end",
        "",
    ]


# pump

PUMP_SAVED = ("v(clki)",) + tuple(f"i(vhold{volts:g}{idle})" for idle in ("", "i") for volts in HELD)


def pump_deck(header, netlist):
    lines = [
        "pump block run: every cycle pumped into held outputs",
        header,
        f'.include "{netlist}"',
        ".func stage_step(vout) {(vout - 1.33*vddio + 2.20) / 10}",
        ".func node_odd(k, vout) {vddio - 0.04 - 0.08*(vddio - 3.3) + k*stage_step(vout)}",
        ".func node_even(k, vout) {node_odd(k - 1, vout) - 0.93 + 0.5*(vddio - 3.3)}",
        "",
        "* supplies through their source resistance",
        "vdd vddsrc 0 {vdd}",
        "rdd vddsrc vdd 1",
        "vddio vddiosrc 0 {vddio}",
        "rddio vddiosrc vddio 1",
        "vddp vddpsrc 0 {vddio}",
        "rddp vddpsrc vddp 1",
        "",
        "* CLKI from 50 Ohm with 1 ns edges, rising at 50 ns; PEN held high",
        "vclki clkisrc 0 pulse({vdd} 0 24.5n 1n 1n 24n 50n)",
        "rclki clkisrc clki 50",
        "vpen pensrc 0 {vdd}",
        "rpen pensrc pen 1k",
        "* PEN high across one falling edge of CLKI in three, as in regulation",
        "vpenidle penidlesrc 0 pulse(0 {vdd} 55n 1n 1n 38n 150n)",
        "rpenidle penidlesrc penidle 1k",
    ]
    for volts, name, enable in [(volts, f"{volts:g}", "pen") for volts in HELD] + \
            [(volts, f"{volts:g}i", "penidle") for volts in HELD]:
        lines += [
            "",
            f"* held at {volts:g} V from the regulation staircase, "
            + ("pumped every cycle" if enable == "pen" else "pumped after two idle cycles"),
            f"xgate{name} vdd vddio 0 clki {enable} ph1_{name} ph2_{name} sprig_clkgate",
            f"cw_ph1_{name} ph1_{name} 0 30f",
            f"cw_ph2_{name} ph2_{name} 0 30f",
            f"xpump{name} vddp 0 ph1_{name} ph2_{name} out{name} sprig_pump",
            f"rhold{name} out{name} hold{name} 10",
            f"vhold{name} hold{name} 0 {volts}",
            f".ic v(ph1_{name})=0 v(ph2_{name})={{vddio}}",
            ".ic " + " ".join(f"v(xpump{name}.n{k})={{node_{'odd' if k % 2 else 'even'}({k}, {volts})}}"
                              for k in range(1, 11)),
        ]
    return "\n".join(lines + control(PUMP_SAVED, PUMP_STOP, PUMP_CAP))


def cycle_rises(t, clock, count):
    """The last count + 1 rising edges of the clock, which bound its last count whole cycles."""
    rises = measure.edges(t, clock)
    if len(rises) < count + 1:
        raise BlockError(f"the run holds {max(len(rises) - 1, 0)} whole clock cycles, fewer than {count}")
    return rises[-count - 1:]


def pump_current(t, current, rises, settled=PUMP_SETTLED):
    """Mean output current over the cycles between rises; the halves must agree within the settled share."""
    half = len(rises) // 2
    if half < 1 or len(rises) % 2 == 0:
        raise BlockError("the pump current needs an even number of whole cycles")
    early = measure.window_mean(t, current, rises[0], rises[half])
    late = measure.window_mean(t, current, rises[half], rises[-1])
    mean = measure.window_mean(t, current, rises[0], rises[-1])
    if mean <= 0:
        raise BlockError(f"the pump delivers {mean * 1e6:.3g} uA")
    if abs(late - early) > settled * mean:
        raise measure.Unsettled(f"the pump current still moves from {early * 1e6:.3f} to {late * 1e6:.3f} uA")
    return mean


def pump_line(points):
    """(Voc, Rout) of I = (Voc - V) / Rout through the (V, I) points."""
    (v1, i1), (v2, i2) = sorted(points)
    if not i1 > i2 > 0:
        raise BlockError(f"the pump gives {i1 * 1e6:.3g} uA at {v1:g} V and {i2 * 1e6:.3g} uA at {v2:g} V")
    rout = (v2 - v1) / (i1 - i2)
    return v1 + i1 * rout, rout


def packet_time(t, current, rises):
    """Median time from a rise to the centroid of the current over the cycle that it starts."""
    times = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (t > start) & (t < stop)
        times_in = np.concatenate([[start], t[inside], [stop]])
        values = np.concatenate([[measure.sample(t, current, start)], current[inside],
                                 [measure.sample(t, current, stop)]])
        charge = np.trapezoid(values, times_in)
        if charge <= 0:
            raise BlockError(f"no charge reaches the output in the cycle from {start * 1e9:.1f} ns")
        times.append(np.trapezoid(values * (times_in - start), times_in) / charge)
    return float(np.median(times))


def pump_figures(w):
    t = w["time"]
    rises = cycle_rises(t, w["v(clki)"], PUMP_CYCLES)
    points = [(volts, pump_current(t, w[f"i(vhold{volts:g})"], rises)) for volts in HELD]
    voc, rout = pump_line(points)
    # a packet after idle cycles, as in regulation: each of its three-cycle periods carries one packet
    idle = [(volts, IDLE_PERIOD * pump_current(t, w[f"i(vhold{volts:g}i)"], rises)) for volts in HELD]
    vocidle, routidle = pump_line(idle)
    (v1, p1), (v2, p2) = [(volts, packet_time(t, w[f"i(vhold{volts:g})"], rises)) for volts in HELD]
    tpacket = p1 + (p2 - p1) * (PACKET_AT - v1) / (v2 - v1)
    return ({"VOC": voc, "ROUT": rout, "VOCIDLE": vocidle, "ROUTIDLE": routidle, "TPACKET": tpacket},
            {"tpacket6_ns": 1e9 * p1, "tpacket9_ns": 1e9 * p2})


# divider and buffer

DIVIDER_LEVELS = DIVIDER_POINTS + (DIVIDER_STEP_AT,)
DIVIDER_SAVED = tuple(f"v(vout{index})" for index in range(3)) + tuple(f"v(vfb{index})" for index in range(3)) + \
    ("i(vhold2)",)


def divider_deck(header, netlist):
    lines = [
        "divider block run: ratio and offset at two outputs, current and step response at 8 V",
        header,
        f'.include "{netlist}"',
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vddio vddio 0 {vddio}",
        "",
        "* code 8 through 50 Ohm",
        "vtrimlow trimlowsrc 0 0",
        "vtrimhigh trimhighsrc 0 {vdd}",
        "rtrimlow trimlowsrc trimlow 50",
        "rtrimhigh trimhighsrc trimhigh 50",
    ]
    for index, volts in enumerate(DIVIDER_LEVELS):
        if index == 2:
            lines += ["", f"* {volts:g} V, then {DIVIDER_STEP * 1e3:g} mV more with a 1 ns edge, through 1 kOhm",
                      f"vhold{index} hold{index} 0 {volts}",
                      f"vstep step{index} hold{index} pwl(0 0 {STEP_TIME - 0.5e-9:.4g} 0 {STEP_TIME + 0.5e-9:.4g} "
                      f"{DIVIDER_STEP})",
                      f"rsrc{index} step{index} vout{index} 1k"]
        else:
            lines += ["", f"* held at {volts:g} V through 1 kOhm",
                      f"vhold{index} hold{index} 0 {volts}",
                      f"rsrc{index} hold{index} vout{index} 1k"]
        lines += [
            f"xdiv{index} vout{index} vdd 0 trimlow trimlow trimlow trimhigh vtap{index} sprig_divider",
            f"xbias{index} vdd vddio 0 vdd ok{index} vcm{index} vlimh{index} vliml{index} iota{index} ibbuf{index} "
            "sprig_bias",
            f"xmota{index} iota{index} iota{index} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 "
            "pd=8.58 ps=17.16",
            f"xbuf{index} vddio 0 vtap{index} vfb{index} ibbuf{index} sprig_buffer",
            f"cw_vtap{index} vtap{index} 0 5f",
            f"cfb{index} vfb{index} 0 200f",
            f".nodeset v(xbias{index}.enb)=0 v(xbias{index}.su)=0 v(xbias{index}.ok)={{vdd}} v(xbias{index}.okb)=0",
            f".nodeset v(xbias{index}.vbn)=0.6 v(xbias{index}.vbp)={{vdd-0.75}} v(vcm{index})={{vdd/2}}",
        ]
    return "\n".join(lines + control(DIVIDER_SAVED, DIVIDER_STOP, DIVIDER_CAP))


def before(t, v, at):
    """Mean of v from the start of the run to at."""
    return measure.window_mean(t, v, t[0], at)


def feedback_line(points):
    """(ratio, offset) of VFB = ratio VOUT + offset through the (VOUT, VFB) points."""
    (v1, f1), (v2, f2) = sorted(points)
    if v2 - v1 < 1.0:
        raise BlockError(f"the divider points {v1:.3f} and {v2:.3f} V lie too close for a ratio")
    ratio = (f2 - f1) / (v2 - v1)
    if not 0.05 < ratio < 0.2:
        raise BlockError(f"the feedback ratio {ratio:.4g} is not near 1/10")
    return ratio, f1 - ratio * v1


def time_constant(t, v, start, initial, final, share=1 - np.exp(-1)):
    """Time from start until v first passes the given share of its change from initial to final."""
    if abs(final - initial) < 1e-6:
        raise BlockError("the step moves the output by under 1 uV")
    level = initial + share * (final - initial)
    passes = measure.crossings(t, v, level, rising=final > initial)
    passes = passes[passes > start]
    if len(passes) == 0:
        raise BlockError(f"the output never passes {share:.0%} of its step")
    return float(passes[0] - start)


def divider_figures(w):
    t = w["time"]
    steady = STEP_TIME - 1e-9
    points = [(before(t, w[f"v(vout{index})"], steady), before(t, w[f"v(vfb{index})"], steady)) for index in range(2)]
    ratio, offset = feedback_line(points)
    vout, current = before(t, w["v(vout2)"], steady), -before(t, w["i(vhold2)"], steady)
    if current <= 0:
        raise BlockError(f"the divider draws {current * 1e6:.3g} uA at {vout:.2f} V")
    initial = before(t, w["v(vfb2)"], steady)
    final = initial + ratio * (w["v(vout2)"][-1] - vout)
    tau = time_constant(t, w["v(vfb2)"], STEP_TIME, initial, final)
    return {"RATIO": ratio, "FBOFFSET": offset, "RDIV": vout / current, "TAUFB": tau}, {}


# core

CORE_SAVED = ("v(clki)", "v(pen)", "v(run)", "v(vin)", "v(vfb)", "v(vcm)", "v(xcore.cib)", "v(xcore.mid)",
              "v(xcore.vint)", "v(xcore.limh)", "v(xcore.liml)")


def decision_time(k):
    return FIRST_RISE + k * PERIOD


def segments():
    """[(name, first decision, last decision, e)] of the schedule."""
    rows, k = [], FIRST_DECISION
    for name, count, e in SCHEDULE:
        rows.append((name, k, k + count - 1, e))
        k += count
    return rows


def core_stop():
    return decision_time(segments()[-1][2]) + 0.6 * PERIOD


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def schedule_source():
    """e of each decision, set in the phase 1 before it with 1 ns edges."""
    points, level = [(0, 0.0)], 0.0
    for _, first, _, e in segments():
        if e != level:
            at = decision_time(first - 1) + SET_AFTER
            points += [(at, level), (at + 1e-9, e)]
            level = e
    return pwl(points)


def window_source(first, last, start, stop):
    """1 from start to stop past each decision from first to last, 0 elsewhere, with 0.5 ns edges."""
    points = [(0, 0.0)]
    for k in range(first, last + 1):
        at = decision_time(k)
        points += [(at + start, 0.0), (at + start + 0.5e-9, 1.0), (at + stop, 1.0), (at + stop + 0.5e-9, 0.0)]
    return pwl(points)


def core_deck(header, netlist):
    search = next(row for row in segments() if row[0] == "search")
    first, last = search[1] - 1, search[2] - 1
    # the trial x moves SEARCH_FIRST after the first decision and halves after each, as a current into 1 pF over 10 ns
    amplitude = SEARCH_FIRST * 1e-12 / 10e-9
    floor = SEARCH_FLOOR / SEARCH_FIRST
    start = decision_time(first)
    return "\n".join([
        "core block run: the extracted core with its phases and bias under a schedule of e",
        header,
        f'.include "{netlist}"',
        ".option chgtol=1e-16",
        "",
        "* supplies through their source resistance",
        "vdd vddsrc 0 {vdd}",
        "rdd vddsrc vdd 1",
        "vddio vddiosrc 0 {vddio}",
        "rddio vddiosrc vddio 1",
        "",
        "* clock from 50 Ohm with 1 ns edges, rising at 25 ns; EN clears the synchroniser, BIASOK releases RUN",
        "vclk clksrc 0 pulse(0 {vdd} 24.5n 1n 1n 24n 50n)",
        "rclk clksrc clk 50",
        "ven ensrc 0 pwl(0 0 10n 0 11n {vdd})",
        "ren ensrc en 1k",
        "vok oksrc 0 pwl(0 0 40n 0 41n {vdd})",
        "rok oksrc ok 1k",
        "",
        "* bias, phases, core and the clock gate as the load on PEN; IBBUF sinks into a resistor near the level of",
        "* the buffer's diode",
        "xbias vdd vddio 0 vdd biasok vcm vlimh vliml ibota ibbuf sprig_bias",
        "rbuf ibbuf 0 120k",
        "xphases vdd 0 clk en ok clki p1 p1b p1e p1eb p2 p2b p2e p2eb run sprig_phases",
        "xcore vdd 0 vin vfb vcm vlimh vliml ibota clki p1 p1b p1e p1eb p2 p2b p2e p2eb run pen sprig_core",
        "xgate vdd vddio 0 clki pen ph1 ph2 sprig_clkgate",
        "cw_ph1 ph1 0 30f",
        "cw_ph2 ph2 0 30f",
        "",
        "* wire loads of sprig_top",
        "cw_biasok biasok 0 10f",
        "cw_vcm vcm 0 20f",
        "cw_vlimh vlimh 0 10f",
        "cw_vliml vliml 0 10f",
        "cw_ibota ibota 0 10f",
        "cw_vfb vfb 0 20f",
        "cw_clki clki 0 20f",
        "cw_p1 p1 0 10f",
        "cw_p1b p1b 0 10f",
        "cw_p1e p1e 0 10f",
        "cw_p1eb p1eb 0 10f",
        "cw_p2 p2 0 10f",
        "cw_p2b p2b 0 10f",
        "cw_p2e p2e 0 10f",
        "cw_p2eb p2eb 0 10f",
        "cw_run run 0 15f",
        "",
        f"* VIN at {VIN} V and VFB = VIN - e, both through 1 kOhm",
        f"vvin vinsrc 0 {VIN}",
        "rvin vinsrc vin 1k",
        f"vsched esched 0 {schedule_source()}",
        f"bvfb vfbsrc 0 v = {VIN} - v(esched) - v(ehold)",
        "rvfb vfbsrc vfb 1k",
        "",
        "* threshold search: the trial x steps against each decision 5 to 15 ns after it, once PEN is latched, and e",
        "* follows from the trial and u_i 16 to 22 ns after it, so that VFB has settled before phase 2 connects Cs",
        f"vstep stepwin 0 {window_source(first, last, 5e-9, 15e-9)}",
        f"btrial 0 trial i = v(stepwin) * {amplitude:.6g} * max({floor:.6g}, exp(-(time - {start:.6g}) * "
        f"{np.log(2) / PERIOD:.6g})) * (1 - 2 * v(pen) / {{vdd}})",
        "ctrial trial 0 1p",
        "rtrial trial 0 1e12",
        f"bwant want 0 v = (v(trial) - v(xcore.cib) + v(vcm)) / {SEARCH_GAIN}",
        f"vtrack track 0 {window_source(first, last, 16e-9, 22e-9)}",
        "strack want ehold track 0 tracker",
        "chold ehold 0 1p",
        ".model tracker sw vt=0.5 vh=0.1 ron=100 roff=1e13",
        "",
        "* starting states: the bias running, the latches low, the search at zero",
        ".nodeset v(xbias.enb)=0 v(xbias.su)=0 v(xbias.ok)={vdd} v(xbias.okb)=0 v(biasok)={vdd}",
        ".nodeset v(xbias.vbn)=0.6 v(xbias.vbp)={vdd-0.75} v(vcm)={vdd/2}",
        ".nodeset v(xcore.xscint_top)={vdd/2} v(xcore.xscint_bottom)=0.8 v(xcore.xscint_p1load)={vdd/2}",
        ".ic v(pen)=0 v(xcore.limh)=0 v(xcore.liml)=0 v(ph1)=0 v(ph2)={vddio} v(trial)=0 v(ehold)=0",
    ] + control(CORE_SAVED, core_stop(), CORE_CAP))


def decisions(t, clock, run, period=PERIOD):
    """Rising clock edges whose whole cycle before them ran with RUN high and whose next half cycle is in the run."""
    rises = measure.edges(t, clock)
    level = measure.threshold(run)
    rises = rises[(rises - period >= t[0]) & (rises + period / 2 <= t[-1])]
    rises = rises[measure.sample(t, run, rises - period) > level]
    if len(rises) < 2:
        raise BlockError(f"the run holds {len(rises)} decisions with RUN high")
    return rises


def cycles(w, period=PERIOD, before=BEFORE):
    """Per decision: time, u_i (s), VINT - MID (z) and e at the end of the phase 2 before it, and the PEN, LIMH and
    LIML that it latches for the next cycle."""
    t = w["time"]
    at = decisions(t, w["v(clki)"], w["v(run)"], period)
    end = at - before
    # every logic output is read at the clock's own threshold, so a limit that never trips reads low
    level = measure.threshold(w["v(clki)"])
    latched = {name: measure.sample(t, w[key], at + period / 2) > level
               for name, key in (("pen", "v(pen)"), ("high", "v(xcore.limh)"), ("low", "v(xcore.liml)"))}
    return latched | {
        "time": at,
        "s": measure.sample(t, w["v(xcore.cib)"] - w["v(vcm)"], end),
        "z": measure.sample(t, w["v(xcore.vint)"] - w["v(xcore.mid)"], end),
        "e": measure.sample(t, w["v(vin)"] - w["v(vfb)"], end),
    }


def fitted(name, target, e, other, apart):
    """(gain on e, coefficient of other) of target fitted on e, other and a constant."""
    target, e, other = (np.asarray(v, dtype=float) for v in (target, e, other))
    if len(e) < 4 or np.ptp(e) < 5e-3:
        raise BlockError(f"{name}: {len(e)} cycles spanning {np.ptp(e) * 1e3 if len(e) else 0:.3g} mV of e are too "
                         "few for a fit")
    (gain, coefficient, _), _, rank, _ = np.linalg.lstsq(np.column_stack([e, other, np.ones_like(e)]), target,
                                                         rcond=None)
    if rank < 3:
        raise BlockError(f"{name}: {apart} cannot be told apart")
    return gain, coefficient


def integrator_gain(steps, e, previous):
    """(k_i, share of it taken in the next cycle) from the change of u_i per cycle against the cycle's e and the e
    of the cycle before: a step of e reaches u_i partly one cycle late, and k_i is the sum of both parts."""
    now, late = fitted("k_i", steps, e, previous, "the e of each cycle and of the cycle before")
    gain = now + late
    if gain <= 0:
        raise BlockError(f"u_i moves against e (k_i {gain:.4g})")
    return float(gain), float(late / gain)


def proportional_gain(z, e, s):
    """(k_p, share of u_i) from VINT - MID at the end of phase 2 against e and u_i; the charge that the Cz reset
    leaves depends on where u_i holds VINT, so u_i is fitted as well."""
    gain, share = fitted("k_p", z, e, s, "e and u_i")
    if gain <= 0:
        raise BlockError(f"VINT moves against e (k_p {gain:.4g})")
    return float(gain), float(share)


def offset(steps, e, ki):
    """The e at VFB that holds u_i still, from u_i[n] = u_i[n-1] + k_i (e - offset)."""
    if len(steps) < 3:
        raise BlockError(f"{len(steps)} cycles at e = 0 are too few for the offset")
    return float(np.mean(np.asarray(e) - np.asarray(steps) / ki))


def flips(x, pen):
    """(rising, falling) threshold of the decisions on x: each flip lies between the decision before it and the one
    that flips, and each direction takes the tightest bracket that its flips give."""
    x, pen = np.asarray(x, dtype=float), np.asarray(pen, dtype=bool)
    index = np.arange(1, len(pen))
    up = index[~pen[:-1] & pen[1:]]
    down = index[pen[:-1] & ~pen[1:]]
    if len(up) == 0 or len(down) == 0:
        raise BlockError(f"the decisions flip up {len(up)} and down {len(down)} times")
    rising = (x[up - 1].max() + x[up].min()) / 2
    falling = (x[down].max() + x[down - 1].min()) / 2
    return float(rising), float(falling)


def limit(s, tripped, what):
    """The u_i past which a limit trips, between the farthest state that did not trip and the nearest that did.

    s is signed so that the limit is passed upwards.
    """
    s, tripped = np.asarray(s, dtype=float), np.asarray(tripped, dtype=bool)
    if not tripped.any():
        raise BlockError(f"{what}: no decision tripped the limit")
    nearest = s[tripped].min()
    below = s[~tripped & (s < nearest)]
    if len(below) == 0:
        raise BlockError(f"{what}: every decision below {nearest * 1e3:.2f} mV tripped")
    if (s[~tripped] > nearest).any():
        raise BlockError(f"{what}: decisions at {s[~tripped].max() * 1e3:.2f} mV did not trip while "
                         f"{nearest * 1e3:.2f} mV did")
    return float((below.max() + nearest) / 2)


def bleed(before, after):
    """(share, step) of after = (1 - share) before + step over the tripped cycles: the share of u_i that a tripped
    cycle removes, and the charge that its switches leave, as u_i."""
    before, after = np.asarray(before, dtype=float), np.asarray(after, dtype=float)
    if len(before) < 2 or np.ptp(before) < 20e-3:
        raise BlockError(f"{len(before)} tripped cycles spanning {np.ptp(before) * 1e3 if len(before) else 0:.3g} mV "
                         "of u_i are too few for the bleed")
    gain, step = np.polyfit(before, after, 1)
    share = 1 - float(gain)
    if not 0 < share < 1:
        raise BlockError(f"a tripped cycle keeps {gain:.3g} of u_i")
    return share, float(step)


def delay(t, pen, at, period=PERIOD):
    """Longest time from each instant in at to the first PEN crossing of its threshold in the half cycle after it."""
    level = measure.threshold(pen)
    edges = np.sort(np.concatenate([measure.crossings(t, pen, level), measure.crossings(t, pen, level, rising=False)]))
    if len(at) == 0:
        raise BlockError("no decision flipped PEN")
    delays = []
    for instant in at:
        later = edges[(edges > instant) & (edges < instant + period / 2)]
        if len(later) == 0:
            raise BlockError(f"PEN did not move within half a cycle of the decision at {instant * 1e9:.1f} ns")
        delays.append(later[0] - instant)
    return float(max(delays))


def members(c, name):
    """Mask of the decisions of the named segments."""
    mask = np.zeros(len(c["time"]), dtype=bool)
    for segment, first, last, _ in segments():
        if segment == name:
            mask |= (c["time"] > decision_time(first) - PERIOD / 2) & (c["time"] < decision_time(last) + PERIOD / 2)
    if not mask.any():
        raise BlockError(f"the run holds no decision of its {name} segment")
    return mask


def core_figures(w):
    c = cycles(w)
    s, z, e = c["s"], c["z"], c["e"]
    tripped = c["high"] | c["low"]

    # one cycle from each decision to the next, integrated unless the decision before it tripped
    steps = np.diff(s)
    free = ~tripped[:-1]
    # a tripped cycle leaves a step of its own on u_i in the cycle after it, so that cycle joins no fit
    settled = free & ~np.concatenate([[False], tripped[:-2]])
    ki, late = integrator_gain(steps[settled], e[1:][settled], e[:-1][settled])
    near = settled & (members(c, "offset") | members(c, "search") | members(c, "steps"))[1:]
    kp, follow = proportional_gain(z[1:][near], e[1:][near], s[1:][near])
    quiet = members(c, "offset")[1:] & free
    quiet[np.flatnonzero(quiet)[:1]] = False
    offset_v = offset(steps[quiet], e[1:][quiet], ki)

    # the search settles in SEARCH_SETTLE decisions, and its later flips place the threshold
    search = np.flatnonzero(members(c, "search"))[SEARCH_SETTLE - 1:]
    x = s + kp * e
    rising, falling = flips(x[search], c["pen"][search])

    limh = limit(s, c["high"], "LIMH")
    liml = -limit(-s, c["low"], "LIML")
    held = tripped[:-1]
    share, step = bleed(s[:-1][held], s[1:][held])

    stepping = np.flatnonzero(members(c, "steps"))
    rises = [k for k in stepping if k > 0 and c["pen"][k] and not c["pen"][k - 1]]
    falls = [k for k in stepping if k > 0 and c["pen"][k - 1] and not c["pen"][k]]
    if not rises or not falls:
        raise BlockError(f"the steps of e flip PEN up {len(rises)} and down {len(falls)} times")
    rise = delay(w["time"], w["v(pen)"], c["time"][rises])
    fall = delay(w["time"], w["v(pen)"], c["time"][falls])
    figures = {"KI": ki, "KP": kp, "OFFSET": offset_v, "VTH": (rising + falling) / 2, "LIMH": limh, "LIML": liml,
               "BLEED": share, "DELAY": max(rise, fall)}
    kept = s[1:][held] / s[:-1][held]
    return figures, {"ki_late": late, "z_per_u": follow, "vth_rise_mv": 1e3 * rising, "vth_fall_mv": 1e3 * falling,
                     "bleed_step_mv": 1e3 * step, "kept_high": float(np.mean(kept[s[:-1][held] > 0])),
                     "kept_low": float(np.mean(kept[s[:-1][held] < 0])), "trips": int(np.count_nonzero(tripped)),
                     "delay_rise_ns": 1e9 * rise, "delay_fall_ns": 1e9 * fall}


def measured(folder, header, netlist):
    """(parameters, details) from new block runs in subfolders of folder."""
    figures, details = {}, {}
    for name, deck, saved, measure_run in (
            ("blocks_pump", pump_deck, PUMP_SAVED, pump_figures),
            ("blocks_divider", divider_deck, DIVIDER_SAVED, divider_figures),
            ("blocks_core", core_deck, CORE_SAVED, core_figures)):
        w = trim.run(folder, name, deck(header, netlist), "run.raw", saved)
        try:
            found, more = measure_run(w)
        except measure.MeasureError as error:
            raise type(error)(f"{name}: {error}") from None
        figures |= found
        details |= more
    return {key: figures[key] for key in KEYS}, details


def parameters(folder, header, netlist):
    """The model's parameters in SI units, simulated anew and written to folder/model_parameters.json."""
    values, _ = measured(folder, header, netlist)
    write(folder, values)
    return values


def write(folder, values):
    (Path(folder) / "model_parameters.json").write_text(json.dumps(values, indent=2) + "\n")


PRINTED = (("VOC", "voc_v", 1), ("ROUT", "rout_kohm", 1e-3), ("VOCIDLE", "vocidle_v", 1),
           ("ROUTIDLE", "routidle_kohm", 1e-3), ("TPACKET", "tpacket_ns", 1e9), ("RATIO", "ratio", 1),
           ("FBOFFSET", "fboffset_mv", 1e3), ("RDIV", "rdiv_mohm", 1e-6), ("TAUFB", "taufb_ns", 1e9), ("KI", "ki", 1),
           ("KP", "kp", 1), ("OFFSET", "offset_mv", 1e3), ("VTH", "vth_mv", 1e3), ("LIMH", "limh_mv", 1e3),
           ("LIML", "liml_mv", 1e3), ("BLEED", "bleed", 1), ("DELAY", "delay_ns", 1e9))


def main():
    folder, header, netlist = trim.environment("blocks")
    try:
        values, details = measured(folder, header, netlist)
    except (trim.TrimError, raw.RawError, measure.MeasureError) as error:
        sys.exit(f"blocks: {error}")
    write(folder, values)
    for key, name, scale in PRINTED:
        print(f"{name} = {values[key] * scale:.6g}")
    for name, value in details.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
