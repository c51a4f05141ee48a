import numpy as np
import pytest

from sprig import raw, stress

NETLIST = """* a deck and its cells in small
.subckt sprig_top VDD VOUT VSS
xa VOUT mid VSS sprig_a
xb mid VSS VDD sprig_b
.ends sprig_top
.subckt sprig_a TOP MID VSS
xm1 TOP MID MID TOP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 $ a size note, w=1
xc1 TOP MID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends sprig_a
.subckt sprig_b IN VSS VDD
xm2 out IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm3 out IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends sprig_b
vdd vdd 0 1.8
xtop vdd vout 0 sprig_top
.control
xignored a b c d
.endc
"""

STEP, FALL, RISE, END = 0.2e-6, 3e-6, 4.5e-6, 7e-6


def test_devices_are_flattened_with_their_nodes():
    found = stress.devices(NETLIST)
    assert [(path, nodes) for path, _, nodes in found] == [
        ("xtop.xa.xm1", ["vout", "xtop.mid", "xtop.mid", "vout"]),
        ("xtop.xa.xc1", ["vout", "xtop.mid"]),
        ("xtop.xa.xc2", ["xtop.mid", "0"]),
        ("xtop.xb.xm2", ["xtop.xb.out", "xtop.mid", "0", "0"]),
        ("xtop.xb.xm3", ["xtop.xb.out", "xtop.mid", "vdd", "vdd"]),
    ]


def waves(top, middle, inner):
    t = np.linspace(0, 1e-6, 5)
    return {"time": t, "v(vout)": np.full(5, top), "v(xtop.mid)": np.full(5, middle), "v(vdd)": np.full(5, 1.8),
            "v(xtop.xb.out)": np.full(5, inner)}


def run(first_gap, second_gap, end=END, restart=True):
    """The stress run in small: VOUT from 5 to 9 V after the step, a droop while EN is low, back to 9 V.

    The mid node sits first_gap below VOUT until EN falls and second_gap below it afterwards.
    """
    t = np.arange(0, end + 1e-9, 5e-9)
    vin = np.where(t < STEP, 0.5, 0.9)
    if restart:
        en = np.where((t >= FALL) & (t < RISE), 0.0, 1.8)
        vout = np.interp(t, [0, STEP, 2e-6, FALL, RISE, 5.5e-6, end], [5, 5, 9, 9, 8.2, 9, 9])
    else:
        en = np.where(t >= FALL, 0.0, 1.8)
        vout = np.interp(t, [0, STEP, 2e-6, FALL, end], [5, 5, 9, 9, 9 - 0.6e6 * (end - FALL)])
    gap = np.where(t < FALL, first_gap, second_gap)
    # the pump runs every cycle while the output climbs, idles one cycle in three at 9 V and stops while EN is low
    regulating = ((t >= 2e-6) & (t < FALL)) | (t >= 5.5e-6)
    pen = np.where(regulating, np.where(t % 150e-9 < 100e-9, 1.8, 0.0), np.where(en > 0.9, 1.8, 0.0))
    return {"time": t, "v(vout)": vout, "v(xtop.mid)": vout - gap, "v(vdd)": np.full(len(t), 1.8),
            "v(xtop.xb.out)": np.zeros(len(t)), "v(vin)": vin, "v(en)": en, "v(pen)": pen}


def excursion(peak, length, start=2e-9, base=1.0, end=6e-9):
    """A pair's swing that rises from base, passes 1.98 V at start, holds peak and falls back after length."""
    edge = 20e-12
    stop = start + length
    t = np.array([0, start - edge, start, start + edge, stop - edge, stop, stop + edge, end])
    v = np.array([base, base, stress.CORE_LIMIT, peak, peak, stress.CORE_LIMIT, base, base])
    return t, v


def test_shares_against_each_rating():
    found = stress.shares(waves(9.0, 4.0, 0.0), stress.devices(NETLIST))
    # mim from vout to mid: 5.0 V of 5.0 V; pmos gate to source 5.0 of 5.5; mim from mid to ground 4.0 of 5.0
    assert found["xtop.xa.xc1"][0] == pytest.approx(100.0)
    assert found["xtop.xa.xm1"][0] == pytest.approx(100 * 5.0 / 5.5)
    assert found["xtop.xa.xc2"][0] == pytest.approx(80.0)
    # the 1.8 V nmos sees the mid node on its gate: 4.0 V of 1.98 V
    assert found["xtop.xb.xm2"][0] == pytest.approx(100 * 4.0 / 1.98)


def test_a_high_voltage_well_is_held_to_the_junction_rating():
    found = stress.shares(waves(11.0, 7.0, 0.0), stress.devices(NETLIST))
    assert found["xtop.xa.xm1"][:2] == (pytest.approx(100 * 11.0 / 10.5), "vout to 0")


def test_a_short_edge_under_the_edge_limit_is_allowed():
    share, allowed = stress.judge(*excursion(2.1, 0.5e-9), stress.CORE_LIMIT, core=True)
    assert share == pytest.approx(100.0)
    assert allowed == [(pytest.approx(2.1), pytest.approx(0.5e-9))]


def test_a_plateau_of_one_and_a_half_nanoseconds_counts():
    share, allowed = stress.judge(*excursion(2.1, 1.5e-9), stress.CORE_LIMIT, core=True)
    assert share == pytest.approx(100 * 2.1 / 1.98)
    assert allowed == []


def test_a_short_spike_over_the_edge_limit_counts():
    share, allowed = stress.judge(*excursion(2.3, 0.3e-9), stress.CORE_LIMIT, core=True)
    assert share == pytest.approx(100 * 2.3 / 1.98)
    assert allowed == []


def test_the_edge_allowance_is_for_1v8_devices_alone():
    t, v = excursion(5.2, 0.5e-9)
    share, allowed = stress.judge(t, v, stress.GATE_LIMIT, core=False)
    assert share == pytest.approx(100 * 5.2 / 5.5) and allowed == []


@pytest.mark.parametrize("order", ["spike first", "plateau first"])
def test_a_pair_takes_its_worst_excursion_in_either_order(order):
    spike, plateau = excursion(2.15, 0.4e-9, start=2e-9), excursion(2.05, 2e-9, start=5e-9, end=10e-9)
    if order == "plateau first":
        spike, plateau = excursion(2.15, 0.4e-9, start=5e-9, end=10e-9), excursion(2.05, 2e-9, start=2e-9)
    t = np.concatenate([spike[0], plateau[0]]) if order == "spike first" else np.concatenate([plateau[0], spike[0]])
    v = np.concatenate([spike[1], plateau[1]]) if order == "spike first" else np.concatenate([plateau[1], spike[1]])
    keep = np.concatenate([[True], np.diff(t) > 0])
    share, allowed = stress.judge(t[keep], v[keep], stress.CORE_LIMIT, core=True)
    assert share == pytest.approx(100 * 2.05 / 1.98)
    assert allowed == [(pytest.approx(2.15), pytest.approx(0.4e-9))]


def test_an_excursion_cut_off_by_the_end_of_the_run_counts():
    t = np.array([0, 1e-9, 1.1e-9, 1.2e-9])
    share, allowed = stress.judge(t, np.array([1.0, 1.0, 1.98, 2.05]), stress.CORE_LIMIT, core=True)
    assert share == pytest.approx(100 * 2.05 / 1.98) and allowed == []


def with_spike(vectors, node, at, length, depth):
    """The run with node pulled down by depth for length from at, on edges of 20 ps."""
    edge = 20e-12
    extra = np.array([at - edge, at, at + length, at + length + edge])
    t = np.union1d(vectors["time"], extra)
    result = {key: np.interp(t, vectors["time"], value) for key, value in vectors.items()}
    result[node] = result[node] - np.where((t >= at) & (t <= at + length), depth, 0.0)
    return result


def test_edges_of_a_device_are_reported_apart(case):
    (case / "run.sp").write_text(NETLIST)
    raw.write(case / "stress.raw", with_spike(run(4.5, 4.5), "v(xtop.xb.out)", 6e-6, 0.4e-9, 0.35))
    figures = stress.post(case)
    # the pmos sees 2.15 V from its source (VDD) to its drain for about 0.4 ns, which is allowed; the worst of both
    # 1.8 V devices is still the mid node on their gates
    assert figures["edge_devices"] == 1
    assert figures["edge_peak_v"] == pytest.approx(2.15)
    assert figures["edge_longest_ns"] == pytest.approx(0.42, abs=0.01)
    assert figures["core_pct"] == pytest.approx(100 * 4.85 / 1.98)


@pytest.mark.parametrize("first, second", [(4.5, 5.0), (5.0, 4.5)])
def test_post_takes_the_worst_of_both_events(case, first, second):
    (case / "run.sp").write_text(NETLIST)
    raw.write(case / "stress.raw", run(first, second))
    figures = stress.post(case)
    # the 1.8 V nmos gate reads the mid node, at most 9.0 - 4.5 V; the mim from vout to mid holds the 5.0 V gap
    assert figures["worst_pct"] == pytest.approx(100 * 4.5 / 1.98)
    assert figures["core_pct"] == pytest.approx(100 * 4.5 / 1.98)
    assert figures["mim_pct"] == pytest.approx(100 * 5.0 / 5.0)
    assert figures["hv_devices"] == 1 and figures["mim_devices"] == 2 and figures["core_devices"] == 2
    assert figures["vout_peak_v"] == pytest.approx(9.0)
    assert figures["final_v"] == pytest.approx(9.0)


def test_a_node_missing_from_the_run_fails(case):
    (case / "run.sp").write_text(NETLIST)
    vectors = run(4.5, 4.5)
    del vectors["v(xtop.xb.out)"]
    raw.write(case / "stress.raw", vectors)
    with pytest.raises(stress.StressError, match="xtop.xb.out"):
        stress.post(case)


def test_a_run_that_ends_before_the_output_is_back_fails(case):
    (case / "run.sp").write_text(NETLIST)
    raw.write(case / "stress.raw", run(4.5, 4.5, end=5.2e-6))
    with pytest.raises(stress.StressError, match="end of the run"):
        stress.post(case)


def test_a_run_whose_output_still_climbs_when_en_falls_fails(case):
    (case / "run.sp").write_text(NETLIST)
    vectors = run(4.5, 4.5)
    vectors["v(pen)"] = np.where(vectors["time"] < FALL, 1.8, vectors["v(pen)"])
    raw.write(case / "stress.raw", vectors)
    with pytest.raises(stress.StressError, match="before EN fell"):
        stress.post(case)


def test_a_run_without_the_en_restart_fails(case):
    (case / "run.sp").write_text(NETLIST)
    raw.write(case / "stress.raw", run(4.5, 4.5, restart=False))
    with pytest.raises(stress.StressError, match="EN rises"):
        stress.post(case)


def test_a_missing_run_fails(case):
    (case / "run.sp").write_text(NETLIST)
    with pytest.raises(raw.RawError):
        stress.post(case)


def test_an_undefined_subcircuit_fails():
    with pytest.raises(stress.StressError, match="sprig_b"):
        stress.devices(NETLIST.replace(".subckt sprig_b", ".subckt sprig_c"))


def test_a_netlist_without_high_voltage_devices_fails(case):
    (case / "run.sp").write_text(NETLIST.replace("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__pfet_01v8"))
    raw.write(case / "stress.raw", run(4.5, 4.5))
    with pytest.raises(stress.StressError, match="hv"):
        stress.post(case)


def test_the_save_list_holds_every_rated_node_and_the_event_signals(case):
    (case / "run.sp").write_text(NETLIST)
    stress.main(["saves", str(case / "stress.saves"), str(case / "run.sp")])
    assert (case / "stress.saves").read_text().split() == [
        "v(en)", "v(pen)", "v(vdd)", "v(vin)", "v(vout)", "v(xtop.mid)", "v(xtop.xb.out)"]


def test_a_save_list_that_cannot_be_made_stops_the_run(case):
    (case / "run.sp").write_text(NETLIST.replace(".subckt sprig_b", ".subckt sprig_c"))
    with pytest.raises(SystemExit) as stop:
        stress.main(["saves", str(case / "stress.saves"), str(case / "run.sp")])
    assert "sprig_b" in str(stop.value.code)
    assert (case / "stress.saves").read_text().split() == ["v(no_stress_device_list)"]
