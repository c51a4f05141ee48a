import numpy as np
import pytest

from sprig import measure, model, post

NOMINAL = {"VOC": 25.0, "ROUT": 500e3, "VOCIDLE": 25.0, "ROUTIDLE": 500e3, "TPACKET": 32e-9, "RATIO": 0.1, "FBOFFSET": 0.0, "RDIV": 4.5e6,
           "TAUFB": 10e-9, "KI": 0.2, "KP": 3.0, "OFFSET": 0.0, "VTH": 0.0, "LIMH": 0.05, "LIML": -0.05,
           "BLEED": 1 / 6, "DELAY": 1.5e-9}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def settled_mean(w):
    rises = measure.edges(w["time"], w["v(pen)"])
    return measure.final_mean(w["time"], w["v(vout)"], rises)


def test_pumping_every_cycle_follows_the_pump_line(program, case):
    # from 5 V with VIN at 0.9 V every decision pumps, so each packet moves VOUT (VOC - VOUT) T / (ROUT CL) up, and
    # the load (10 uA and VOUT / RDIV) discharges CL between them. RUN comes at the second falling clock edge (100 ns),
    # so the first decision is at 125 ns and its packet TPACKET later.
    w = model.run(program, case, "slew", NOMINAL, 0.5, 0.9, 0.0, 1.0e-6, start=(5.0, 0.0))
    period, tau = 50e-9, NOMINAL["RDIV"] * model.LOAD_CAPACITANCE
    floor = model.LOAD_CURRENT * NOMINAL["RDIV"]
    vout, now = 5.0, 0.0
    for packet in 157e-9 + period * np.arange(17):
        vout = (vout + floor) * np.exp(-(packet - now) / tau) - floor
        vout += (NOMINAL["VOC"] - vout) * period / (NOMINAL["ROUT"] * model.LOAD_CAPACITANCE)
        now = packet
    assert measure.sample(w["time"], w["v(vout)"], 0.98e-6) == pytest.approx(vout, abs=0.02)


def test_regulated_mean_follows_the_ratio_and_the_offset(program, case):
    base = settled_mean(model.run(program, case, "base", NOMINAL, 0.7, stop=8e-6))
    shifted = settled_mean(model.run(program, case, "offset", {**NOMINAL, "OFFSET": 5e-3}, 0.7, stop=8e-6))
    scaled = settled_mean(model.run(program, case, "ratio", {**NOMINAL, "RATIO": 0.101}, 0.7, stop=8e-6))
    assert base == pytest.approx(7.0, abs=0.04)
    # 5 mV of offset at VFB is 50 mV lower at the output, and a 1 % higher ratio 1 % lower
    assert shifted - base == pytest.approx(-0.05, abs=0.01)
    assert scaled / base == pytest.approx(1 / 1.01, abs=2e-3)


def test_integral_limit_holds_and_bleeds(program, case):
    w = model.run(program, case, "limit", NOMINAL, 0.5, 0.9, 0.0, 0.6e-6, start=(5.0, 0.0))
    state, tripped = w["ui"], w["trip"] > 0.9
    assert state.max() < NOMINAL["LIMH"] + NOMINAL["KI"] * 0.45
    assert np.any(tripped)
    # a cycle after a trip keeps five sixths of the state and integrates nothing
    index = np.flatnonzero(tripped[:-1] & (np.diff(state) != 0))[0] + 1
    assert state[index] == pytest.approx(state[index - 1] * 5 / 6, rel=1e-4)


def test_settled_start_sits_inside_the_limits():
    vout, state = model.settled_state({**NOMINAL, "VTH": 0.2}, 0.8)
    assert vout == pytest.approx(8.0) and state == pytest.approx(0.03)
    vout, state = model.settled_state({**NOMINAL, "OFFSET": 2e-3}, 0.8)
    assert vout == pytest.approx(7.98) and state == pytest.approx(-0.006)


def test_trim_code_lowers_the_ratio():
    assert model.trimmed(NOMINAL, 13)["RATIO"] == pytest.approx(0.1 / 1.02)
    assert model.trimmed(NOMINAL, 3)["RATIO"] == pytest.approx(0.1 / 0.98)


def test_fullscale_step_settles_and_peaks(program, case):
    run = post.Run()
    settle, peak = model.fullscale(program, case, NOMINAL, run.check)
    assert not run.doubts
    assert 2e-6 < settle < 8e-6 and 9.0 < peak < 9.4


def test_a_weak_pump_never_reaches_the_band(program, case):
    run = post.Run()
    settle, peak = model.fullscale(program, case, {**NOMINAL, "VOC": 8.5}, run.check)
    assert settle is None and peak < 8.5 and run.doubts


@pytest.mark.parametrize("text", ["", "1e-9 5.0 0 0.5 0.0 0\n", "1e-9 5.0 0 0.5 0.0 0\n2e-9 5.0 x 0.5 0.0 0\n",
                                  "1e-9 5.0 0 0.5 0.0 0\n2e-9 5.0 0 0.5\n", "2e-9 5.0 0 0.5 0.0 0\n1e-9 5.0 0 0.5 0.0 0\n"],
                         ids=["empty", "one_line", "garbled", "short_line", "backwards"])
def test_a_short_or_garbled_trace_fails(case, text):
    (case / "model.trace").write_text(text)
    with pytest.raises(model.ModelError):
        model.read_trace(case / "model.trace")


def test_a_missing_trace_fails(case):
    with pytest.raises(model.ModelError):
        model.read_trace(case / "none.trace")


def test_trip_cycles_count_each_held_cycle_once(program, case):
    w = model.run(program, case, "trips", NOMINAL, 0.5, 0.9, 0.0, 0.6e-6, start=(5.0, 0.0))
    high = w["trip"] > 0.9
    edges_high = {round((t - 25e-9) / 50e-9) for t in w["time"][high] if abs((t - 25e-9) / 50e-9 - round((t - 25e-9) / 50e-9)) < 1e-3}
    assert model.trip_cycles(w) == len(edges_high) > 0
    assert model.trip_cycles(model.run(program, case, "none", NOMINAL, 0.8, stop=2e-6)) == 0


def test_a_packet_after_an_idle_cycle_follows_the_idle_line(program, case):
    # from 5 V every cycle pumps, so only the first packet after RUN follows VOCIDLE and ROUTIDLE
    stronger = {**NOMINAL, "VOCIDLE": 35.0}
    first = 157e-9
    w = model.run(program, case, "idle", stronger, 0.5, 0.9, 0.0, 0.3e-6, start=(5.0, 0.0))
    base = model.run(program, case, "every", NOMINAL, 0.5, 0.9, 0.0, 0.3e-6, start=(5.0, 0.0))
    share = 50e-9 / (NOMINAL["ROUT"] * model.LOAD_CAPACITANCE)
    jump = measure.sample(w["time"], w["v(vout)"], first + 5e-9) - measure.sample(base["time"], base["v(vout)"], first + 5e-9)
    assert jump == pytest.approx(10.0 * share, rel=0.02)
    # the packets after it follow the pumping line, so the gap does not grow
    later = measure.sample(w["time"], w["v(vout)"], first + 105e-9) - measure.sample(base["time"], base["v(vout)"], first + 105e-9)
    assert later == pytest.approx(jump * (1 - share) ** 2, rel=0.05)
