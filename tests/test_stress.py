import numpy as np
import pytest

from sprig import raw, stress

NETLIST = """* a deck and its cells in small
.subckt sprig_top VDD VOUT VSS
xa VOUT mid VSS sprig_a
xb mid VSS VDD sprig_b
.ends sprig_top
.subckt sprig_a TOP MID VSS
xm1 TOP MID MID TOP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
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
    assert found["xtop.xa.xm1"] == (pytest.approx(100 * 11.0 / 10.5), "vout to 0")


@pytest.mark.parametrize("first, second", [(9.0, 8.0), (8.0, 9.0)])
def test_post_takes_the_worst_of_both_runs(case, first, second):
    (case / "run.sp").write_text(NETLIST)
    raw.write(case / "stress_step.raw", waves(first, first - 4.5, 0.0))
    raw.write(case / "stress_en.raw", waves(second, second - 4.5, 0.0))
    figures = stress.post(case)
    assert figures["worst_pct"] == pytest.approx(100 * 4.5 / 1.98)
    assert figures["mim_pct"] == pytest.approx(100 * 4.5 / 5.0)
    assert figures["hv_devices"] == 1 and figures["mim_devices"] == 2 and figures["core_devices"] == 2


def test_a_node_missing_from_the_run_fails(case):
    (case / "run.sp").write_text(NETLIST)
    vectors = waves(9.0, 4.0, 0.0)
    del vectors["v(xtop.xb.out)"]
    raw.write(case / "stress_step.raw", vectors)
    raw.write(case / "stress_en.raw", waves(9.0, 4.0, 0.0))
    with pytest.raises(stress.StressError, match="xtop.xb.out"):
        stress.post(case)


def test_an_undefined_subcircuit_fails():
    with pytest.raises(stress.StressError, match="sprig_b"):
        stress.devices(NETLIST.replace(".subckt sprig_b", ".subckt sprig_c"))


def test_a_netlist_without_high_voltage_devices_fails(case):
    (case / "run.sp").write_text(NETLIST.replace("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__pfet_01v8"))
    raw.write(case / "stress_step.raw", waves(9.0, 4.0, 0.0))
    raw.write(case / "stress_en.raw", waves(9.0, 4.0, 0.0))
    with pytest.raises(stress.StressError, match="hv"):
        stress.post(case)
