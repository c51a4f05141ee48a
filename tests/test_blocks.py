import json

import numpy as np
import pytest

from conftest import command_bench
from sprig import blocks, measure, raw, trim

HEADER = ".temp 27\n.param vdd=1.8\n.param vddio=3.3\n"
GRID = 0.1e-9


def square(t, rises, high, low=0.0, edge=0.4e-9):
    """A logic signal that rises at each rise and falls half a period later, with linear edges."""
    points = [(0.0, low)]
    for at in rises:
        points += [(at - edge / 2, low), (at + edge / 2, high),
                   (at + 25e-9 - edge / 2, high), (at + 25e-9 + edge / 2, low)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def steps(t, changes, start, edge=0.2e-9):
    """A level that starts at start and moves to each (time, value) of changes over a short edge centred there."""
    points, level = [(0.0, start)], start
    for at, value in changes:
        points += [(at - edge / 2, level), (at + edge / 2, value)]
        level = value
    times, values = zip(*points)
    return np.interp(t, times, values)


# pump

def pump_wave(currents=(36e-6, 30e-6), centroids=(33e-9, 36e-9), cycles=16, drift=0.0, idle=(39e-6, 33e-6)):
    """Each held output takes a triangular pulse a cycle, centred the given time after CLKI rises, of the mean
    current given; drift adds that share of the current over the run. The outputs pumped after two idle cycles take
    a pulse every third cycle, whose charge a pumped cycle would carry at the idle current given."""
    t = np.arange(0, cycles * 50e-9 + GRID / 2, GRID)
    rises = 50e-9 * np.arange(1, cycles)
    vectors = {"time": t, "v(clki)": 1.8 - square(t, rises - 25e-9, 1.8)}
    phase = (t - 50e-9) % 50e-9
    third = np.floor((t - 50e-9) / 50e-9) % 3 == 0
    for volts, current, centre, spaced in zip(blocks.HELD, currents, centroids, idle):
        pulse = np.clip(1 - np.abs(phase - centre) / 5e-9, 0, None) * (t >= 50e-9)
        vectors[f"i(vhold{volts:g})"] = pulse * current * 10 * (1 + drift * t / t[-1])
        vectors[f"i(vhold{volts:g}i)"] = pulse * third * spaced * 10 * (1 + drift * t / t[-1])
    return vectors


def test_pump_gives_voc_rout_and_the_packet_time_at_8_v():
    figures, details = blocks.pump_figures(pump_wave())
    # 36 uA at 6 V and 30 uA at 9 V: 500 kOhm from 24 V
    assert figures["ROUT"] == pytest.approx(500e3, rel=1e-3)
    assert figures["VOC"] == pytest.approx(24.0, rel=1e-3)
    # 33 ns at 6 V and 36 ns at 9 V give 35 ns at 8 V
    assert figures["TPACKET"] == pytest.approx(35e-9, abs=0.05e-9)
    assert details["tpacket6_ns"] == pytest.approx(33, abs=0.05)
    assert details["tpacket9_ns"] == pytest.approx(36, abs=0.05)


def test_pump_after_idle_cycles_gives_its_own_line():
    figures, _ = blocks.pump_figures(pump_wave())
    # a packet of 39 uA a cycle at 6 V and 33 uA at 9 V, one cycle in three: 500 kOhm from 25.5 V
    assert figures["ROUTIDLE"] == pytest.approx(500e3, rel=1e-3)
    assert figures["VOCIDLE"] == pytest.approx(25.5, rel=1e-3)
    figures, _ = blocks.pump_figures(pump_wave(idle=(36e-6, 33e-6)))
    assert figures["ROUTIDLE"] == pytest.approx(1e6, rel=1e-3)


def test_pump_packet_time_follows_either_order():
    figures, _ = blocks.pump_figures(pump_wave(centroids=(36e-9, 33e-9)))
    assert figures["TPACKET"] == pytest.approx(34e-9, abs=0.05e-9)


def test_pump_line_takes_its_points_in_either_order():
    points = [(9.0, 30e-6), (6.0, 36e-6)]
    assert blocks.pump_line(points) == pytest.approx(blocks.pump_line(points[::-1]))
    assert blocks.pump_line(points)[1] == pytest.approx(500e3)


def test_pump_that_gives_more_at_the_higher_output_fails():
    with pytest.raises(blocks.BlockError):
        blocks.pump_line([(6.0, 30e-6), (9.0, 36e-6)])


def test_pump_current_still_moving_fails():
    with pytest.raises(measure.Unsettled):
        blocks.pump_figures(pump_wave(drift=0.2))


def test_pump_run_too_short_fails():
    with pytest.raises(blocks.BlockError):
        blocks.pump_figures(pump_wave(cycles=5))


def test_pump_that_delivers_nothing_fails():
    with pytest.raises(blocks.BlockError):
        blocks.pump_figures(pump_wave(currents=(0.0, 0.0)))


# divider and buffer

def divider_wave(ratio=0.1, offset=-2e-3, tau=4e-9, current=1.7e-6, stop=120e-9):
    t = np.arange(0, stop + GRID / 2, GRID)
    after = np.clip(t - blocks.STEP_TIME, 0, None)
    vout2 = 8.0 + blocks.DIVIDER_STEP * (t > blocks.STEP_TIME)
    vfb2 = ratio * 8.0 + offset + ratio * blocks.DIVIDER_STEP * (1 - np.exp(-after / tau))
    return {"time": t, "v(vout0)": 5.0 + 0 * t, "v(vout1)": 9.0 + 0 * t, "v(vout2)": vout2,
            "v(vfb0)": ratio * 5.0 + offset + 0 * t, "v(vfb1)": ratio * 9.0 + offset + 0 * t, "v(vfb2)": vfb2,
            "i(vhold2)": -current + 0 * t}


def test_divider_gives_ratio_offset_resistance_and_time_constant():
    figures, _ = blocks.divider_figures(divider_wave())
    assert figures["RATIO"] == pytest.approx(0.1, rel=1e-6)
    assert figures["FBOFFSET"] == pytest.approx(-2e-3, abs=1e-7)
    assert figures["RDIV"] == pytest.approx(8.0 / 1.7e-6, rel=1e-6)
    assert figures["TAUFB"] == pytest.approx(4e-9, rel=0.02)


def test_divider_points_in_either_order_give_the_same_line():
    points = [(9.0, 0.9), (5.0, 0.502)]
    assert blocks.feedback_line(points) == pytest.approx(blocks.feedback_line(points[::-1]))
    assert blocks.feedback_line([(5.0, 0.502), (9.0, 0.9)])[1] == pytest.approx(0.0045)


def test_time_constant_of_a_falling_step():
    t = np.arange(0, 100e-9, GRID)
    v = 1.0 - 0.01 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 7e-9))
    assert blocks.time_constant(t, v, 10e-9, 1.0, 0.99) == pytest.approx(7e-9, rel=0.02)


def test_feedback_that_never_follows_fails():
    with pytest.raises(blocks.BlockError):
        blocks.divider_figures(divider_wave(tau=1e-6))


def test_divider_that_draws_nothing_fails():
    with pytest.raises(blocks.BlockError):
        blocks.divider_figures(divider_wave(current=0.0))


# core

TRUE = {"KI": 0.18, "KP": 2.8, "OFFSET": 6e-3, "VTH": 10e-3, "LIMH": 50e-3, "LIML": -47e-3, "BLEED": 1 / 6}


def core_wave(ki=0.18, kp=2.8, offset=6e-3, vth=10e-3, limh=50e-3, liml=-47e-3, share=1 / 6, step=1e-3, rise=2e-9,
              fall=3e-9, residue=-11e-3, late=0.0, follow=0.0):
    """The vectors of the core run from a cycle model that follows the bench's schedule and threshold search.

    late is the share of each change of e that reaches u_i one cycle later, and follow the share of u_i that
    VINT - MID takes.
    """
    rows = blocks.segments()
    search = next(row for row in rows if row[0] == "search")
    last = rows[-1][2]
    s, trial, hold = 0.0, 0.0, 0.0
    e_before, tripped, pen = 0.0, False, False
    states = {}
    for k in range(blocks.FIRST_DECISION - 1, last + 1):
        segment = next((row for row in rows if row[1] <= k <= row[2]), None)
        e = 0.0
        if segment and segment[0] == "search":
            e = (trial - s) / blocks.SEARCH_GAIN
            hold = e
        elif segment:
            e = segment[3] + (hold if k > search[2] else 0.0)
        if tripped:
            s = (1 - share) * s + step
        elif k >= blocks.FIRST_DECISION:
            s += ki * (e - offset) - ki * late * (e - e_before)
        x = s + kp * e
        pen = x > vth
        tripped = s > limh or s < liml
        states[k] = (s, kp * e + residue + follow * s, e, pen, s > limh, s < liml)
        if search[1] - 1 <= k <= search[2] - 1:
            size = max(blocks.SEARCH_FLOOR, blocks.SEARCH_FIRST * 0.5 ** (k - search[1] + 1))
            trial += -size if pen else size
        e_before = e

    t = np.arange(0, blocks.core_stop() + GRID / 2, GRID)
    times = {k: blocks.decision_time(k) for k in states}
    def held(index, start=-10e-9):
        return [(times[k] + start, states[k][index]) for k in sorted(states)]
    def latched(index, delays=(2e-9, 2e-9)):
        changes, level = [], 0.0
        for k in sorted(states):
            value = 1.8 if states[k][index] else 0.0
            if value != level:
                changes.append((times[k] + (delays[0] if value else delays[1]), value))
                level = value
        return steps(t, changes, 0.0)
    u = steps(t, held(0), 0.0)
    e = steps(t, [(times[k] - 42e-9, states[k][2]) for k in sorted(states)], 0.0)
    return {"time": t, "v(clki)": square(t, blocks.FIRST_RISE + 50e-9 * np.arange(len(t) * GRID // 50e-9), 1.8),
            "v(run)": steps(t, [(100e-9, 1.8)], 0.0), "v(vin)": 0.8 + 0 * t, "v(vfb)": 0.8 - e, "v(vcm)": 0.9 + 0 * t,
            "v(xcore.cib)": 0.9 + u, "v(xcore.mid)": 0.9 + u, "v(xcore.vint)": 0.9 + u + steps(t, held(1), residue),
            "v(pen)": latched(3, (rise, fall)), "v(xcore.limh)": latched(4), "v(xcore.liml)": latched(5)}


@pytest.fixture(scope="module")
def core():
    return blocks.core_figures(core_wave())


def test_core_gives_the_gains_and_the_offset(core):
    figures, details = core
    assert figures["KI"] == pytest.approx(TRUE["KI"], rel=1e-3)
    assert figures["KP"] == pytest.approx(TRUE["KP"], rel=1e-3)
    assert figures["OFFSET"] == pytest.approx(TRUE["OFFSET"], abs=0.02e-3)
    assert details["ki_late"] == pytest.approx(0, abs=1e-3) and details["z_per_u"] == pytest.approx(0, abs=1e-3)


def test_core_proportional_gain_is_told_apart_from_u_i():
    figures, details = blocks.core_figures(core_wave(follow=-0.13))
    assert figures["KP"] == pytest.approx(TRUE["KP"], rel=1e-3)
    assert details["z_per_u"] == pytest.approx(-0.13, abs=1e-3)


def test_core_threshold_lies_within_the_search_step(core):
    figures, details = core
    assert figures["VTH"] == pytest.approx(TRUE["VTH"], abs=blocks.SEARCH_FLOOR)
    assert details["vth_rise_mv"] == pytest.approx(10, abs=0.3) and details["vth_fall_mv"] == pytest.approx(10, abs=0.3)


def test_core_limits_and_bleed(core):
    figures, details = core
    assert figures["LIMH"] == pytest.approx(TRUE["LIMH"], abs=3e-3)
    assert figures["LIML"] == pytest.approx(TRUE["LIML"], abs=3e-3)
    assert figures["BLEED"] == pytest.approx(TRUE["BLEED"], rel=1e-3)
    assert details["bleed_step_mv"] == pytest.approx(1.0, abs=1e-3)
    assert details["trips"] >= 4


@pytest.mark.parametrize("rise, fall", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_core_delay_is_the_slower_edge(rise, fall):
    figures, details = blocks.core_figures(core_wave(rise=rise, fall=fall))
    assert figures["DELAY"] == pytest.approx(3e-9, abs=0.05e-9)
    assert details["delay_rise_ns"] == pytest.approx(rise * 1e9, abs=0.05)
    assert details["delay_fall_ns"] == pytest.approx(fall * 1e9, abs=0.05)


@pytest.mark.parametrize("vth, offset", [(-30e-3, -4e-3), (25e-3, 3e-3)])
def test_core_search_finds_a_threshold_far_from_zero(vth, offset):
    figures, _ = blocks.core_figures(core_wave(vth=vth, offset=offset))
    assert figures["VTH"] == pytest.approx(vth, abs=0.5e-3)
    assert figures["OFFSET"] == pytest.approx(offset, abs=0.02e-3)


def test_core_gain_late_share_is_part_of_ki():
    figures, details = blocks.core_figures(core_wave(late=0.2))
    assert figures["KI"] == pytest.approx(TRUE["KI"], rel=1e-3)
    assert details["ki_late"] == pytest.approx(0.2, abs=1e-3)


def test_core_limits_in_their_own_order():
    figures, _ = blocks.core_figures(core_wave(limh=40e-3, liml=-58e-3))
    assert figures["LIMH"] == pytest.approx(40e-3, abs=3e-3) and figures["LIML"] == pytest.approx(-58e-3, abs=3e-3)


def test_core_without_a_trip_fails():
    with pytest.raises(blocks.BlockError, match="LIMH"):
        blocks.core_figures(core_wave(limh=1.0))


def test_core_without_a_clock_fails():
    w = core_wave()
    w["v(clki)"] = 0 * w["time"]
    with pytest.raises(measure.MeasureError):
        blocks.core_figures(w)


def test_core_cut_short_fails():
    w = core_wave()
    keep = w["time"] < 1.5e-6
    with pytest.raises(blocks.BlockError):
        blocks.core_figures({name: value[keep] for name, value in w.items()})


def test_flips_take_the_tightest_bracket_of_each_direction():
    x = np.array([1, 3, 2, 1.5, 2.2, 2.1, 1.9]) * 1e-3
    pen = x > 2.05e-3
    rising, falling = blocks.flips(x, pen)
    # up from 1 and 1.5 to 3 and 2.2, down from 3 and 2.1 to 2 and 1.9
    assert rising == pytest.approx(1.85e-3) and falling == pytest.approx(2.05e-3)


def test_limit_with_an_untripped_state_past_a_tripped_one_fails():
    with pytest.raises(blocks.BlockError):
        blocks.limit(np.array([40, 52, 55, 49]) * 1e-3, np.array([False, True, False, False]), "LIMH")


def test_limit_lies_between_the_nearest_states():
    s = np.array([10, 44, 52, 47, 53, 48.5, -60]) * 1e-3
    assert blocks.limit(s, s > 50e-3, "LIMH") == pytest.approx(50.25e-3)


# the bench, with a stand-in for ngspice that writes each deck's waveform from the models above

SPICE = """#!{python}
import os, sys
from pathlib import Path

sys.path[:0] = [{root!r}, {tests!r}]
from sprig import raw
import test_blocks

title = Path(sys.argv[-1]).read_text().split(None, 1)[0]
mode = os.environ["FAKE_SPICE"]
if mode == "fail":
    print("Error: unknown subckt")
    sys.exit(0)
vectors = {{"pump": test_blocks.pump_wave, "divider": test_blocks.divider_wave, "core": test_blocks.core_wave}}[title]()
if mode == "missing" and title == "core":
    del vectors["v(xcore.liml)"]
raw.write("run.raw", vectors)
if mode == "cut" and title == "divider":
    data = Path("run.raw").read_bytes()
    Path("run.raw").write_bytes(data[:len(data) - 100])
print("ngspice 4244 cpu time 3.00 s")
"""


@pytest.fixture
def signoff(case, monkeypatch):
    return command_bench(case, monkeypatch, SPICE, HEADER)


def test_parameters_are_written_and_printed(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "good")
    values = blocks.parameters(signoff, HEADER, str(signoff / "cells.spice"))
    assert list(values) == list(blocks.KEYS)
    assert json.loads((signoff / "model_parameters.json").read_text()) == pytest.approx(values)
    assert values["ROUT"] == pytest.approx(500e3, rel=1e-3) and values["KI"] == pytest.approx(0.18, rel=1e-3)
    blocks.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["rout_kohm"]) == pytest.approx(500, rel=1e-3)
    assert float(figures["offset_mv"]) == pytest.approx(6, abs=0.02)
    assert float(figures["taufb_ns"]) == pytest.approx(4, rel=0.02)
    for name in ("blocks_pump", "blocks_divider", "blocks_core"):
        text = (signoff / name / "run.sp").read_text()
        assert "-m sprig.cputime --ngspice" in text and "set num_threads=1" in text
        assert f'.include "{signoff / "cells.spice"}"' in text and ".param vdd=1.8" in text


def test_parameters_are_simulated_anew(signoff, monkeypatch):
    monkeypatch.setenv("FAKE_SPICE", "good")
    (signoff / "model_parameters.json").write_text(json.dumps({key: 0.0 for key in blocks.KEYS}))
    values = blocks.parameters(signoff, HEADER, str(signoff / "cells.spice"))
    assert json.loads((signoff / "model_parameters.json").read_text())["VOC"] == pytest.approx(values["VOC"])
    assert values["VOC"] == pytest.approx(24.0, rel=1e-3)


@pytest.mark.parametrize("mode, error, words", [("fail", trim.TrimError, "ngspice failed"),
                                                ("missing", trim.TrimError, "v(xcore.liml)"),
                                                ("cut", raw.RawError, "bytes")])
def test_a_failed_block_run_raises(signoff, monkeypatch, mode, error, words):
    monkeypatch.setenv("FAKE_SPICE", mode)
    with pytest.raises(error, match=words.replace("(", r"\(").replace(")", r"\)")):
        blocks.parameters(signoff, HEADER, str(signoff / "cells.spice"))
    assert not (signoff / "model_parameters.json").exists()


def test_bench_exits_non_zero_on_a_failed_run(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SPICE", "fail")
    with pytest.raises(SystemExit) as stop:
        blocks.main()
    assert "ngspice failed" in str(stop.value.code)
    assert capsys.readouterr().out == ""


def test_decks_write_only_their_vectors():
    for deck, saved in ((blocks.pump_deck, blocks.PUMP_SAVED), (blocks.divider_deck, blocks.DIVIDER_SAVED),
                        (blocks.core_deck, blocks.CORE_SAVED)):
        text = deck(HEADER, "/tmp/cells.spice")
        assert f"write run.raw {' '.join(saved)}" in text and f"save {' '.join(saved)}" in text
        cap = float(text.split("\ntran ")[1].split()[3])
        assert cap <= 1e-9
    assert blocks.core_stop() + blocks.PUMP_STOP + blocks.DIVIDER_STOP < 5e-6
