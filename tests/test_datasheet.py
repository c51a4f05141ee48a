import pytest

from sprig import datasheet

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak-to-peak ripple at 8 V | at most 300 | 133 | mV | ff_hot | 73.9 | 133 | met on the schematic |
| model: VIN step from 0.5 to 0.9 V settles within 100 mV of 9 V | at most 30 | 7.2 | us | ss_cold | 3.1 | 7.2 | met on the schematic |
| peak-to-peak ripple at 8 V, stretch | at most 150 | 133 | mV | ff_hot | 73.9 | 133 | met on the schematic (stretch) |
| cycle-averaged output within 30 mV of its final mean after VIN steps from 0.78 to 0.80 V, worst of four step instants | at most 3 |  | us |  |  |  | not measured |
"""


def test_table_rows_and_sources(case):
    (case / "table.md").write_text(TABLE)
    rows = datasheet.read_table(case / "table.md")
    assert [row["name"] for row in rows] == ["ripple", "fullscale_model", "ripple_stretch", "program_step"]
    assert rows[1]["Worst"] == "7.2" and rows[0]["Status"] == "met on the schematic"
    assert datasheet.source_of("fullscale_model") == "model"
    assert datasheet.source_of("ripple") == datasheet.EXTRACTED
    assert datasheet.source_of("buffer_pm") == "schematic"


@pytest.mark.parametrize("text", ["", "no table here\n", TABLE.replace("| met on the schematic |\n", "|\n", 1),
                                  TABLE.replace("| Row | Limit", "| Name | Bound"),
                                  TABLE.replace("peak-to-peak ripple at 8 V |", "a row of no configuration |")],
                         ids=["empty", "prose", "short_row", "columns", "unknown_row"])
def test_a_garbled_table_fails(case, text):
    (case / "table.md").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(case / "table.md")


def test_values_and_a_garbled_value(case):
    (case / "values.csv").write_text("row,where,value,unit,netlist\nsetpoint_5v,tt/1,-13.2,mV,x\n")
    assert datasheet.read_values(case / "values.csv") == [("setpoint_5v", "tt/1", -13.2)]
    (case / "values.csv").write_text("row,where,value,unit,netlist\nsetpoint_5v,tt/1,lots,mV,x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(case / "values.csv")


def test_missing_inputs_fail(case):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(case / "table.md")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_noise(case)


def signoff_run(root):
    """A signoff out folder with the tables, the waveforms and the noise log that the datasheet reads."""
    from conftest import regulation
    from sprig import raw

    spec = root / "signoff" / "spec"
    (spec / "startup" / "tt").mkdir(parents=True)
    (spec / "table.md").write_text(TABLE)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nsetpoint_5v,tt/1,-13.2,mV,x\n"
                                     "setpoint_9v,ss_cold/2,47.2,mV,x\n")
    (root / "signoff" / "run.txt").write_text("the signoff run of commit abc1234 on 2026-12-21")
    t, vout, pen = regulation([7.0] * 40, 150e-9)
    raw.write(spec / "startup" / "tt" / "startup.raw", {"time": t, "v(vout)": vout})
    for corner in datasheet.CORNERS:
        (spec / "ripple" / corner).mkdir(parents=True)
        raw.write(spec / "ripple" / corner / "ripple.raw", {"time": t, "v(vout)": vout + 1})
    (spec / "step" / "tt" / "model_step0").mkdir(parents=True)
    for corner in datasheet.CORNERS:
        (spec / "step" / corner).mkdir(parents=True, exist_ok=True)
        (spec / "step" / corner / "command.log").write_text(
            "block_voc_v = 23.9\nblock_ki = 0.18\n* unsettled run: model_mean_settle_us = 0.7\nmodel_fullscale_us = 4.2\n")
    t, vout, pen = regulation([7.8] * 20 + [8.0] * 30, 150e-9)
    raw.write(spec / "step" / "tt" / "step0.raw",
              {"time": t, "v(vout)": vout, "v(pen)": pen, "v(vinsrc)": 0.78 + 0.02 * (t > 3e-6)})
    lines = [f"{a:.6e} {b:.6f} {int(c > 0.9)} {0.78 + 0.02 * (a > 3e-6):.2f} 0.0 0" for a, b, c in zip(t, vout, pen)]
    (spec / "step" / "tt" / "model_step0" / "model.trace").write_text("\n".join(lines) + "\n")
    (root / "noise" / "spec" / "noise" / "tt").mkdir(parents=True)
    (root / "noise" / "spec" / "noise" / "tt" / "run.log").write_text(
        "vfb_noise_uv = 378.7\nvout_noise_mv = 3.787\nvfb_density_100k_nv = 93.9\nvfb_density_10meg_nv = 30.5\n")
    (root / "doc").mkdir()
    return root / "signoff", root / "noise", root / "doc"


def test_the_datasheet_names_its_run_and_draws_its_curves(case, monkeypatch):
    folders = signoff_run(case)
    (case / "signoff" / "pending").write_text("sprig:spec:program_step  not measured in this run\n")
    monkeypatch.setattr(datasheet, "PENDING", case / "signoff" / "pending")
    datasheet.main([str(folder) for folder in folders])
    text = (case / "doc" / "datasheet.md").read_text()
    assert "the signoff run of commit abc1234 on 2026-12-21" in text and "0.92 V" in text
    assert ("| fullscale_model | model: VIN step from 0.5 to 0.9 V settles within 100 mV of 9 V | at most 30 | 7.2 | us "
            "| ss_cold | model | met on the schematic |") in text
    assert "Rows not met or not measured in the run: program_step." in text
    assert "ripple_stretch (133 mV, met on the schematic)" in text
    assert "| pump open-circuit voltage, every cycle / after idle cycles | 23.9 / - | 23.9 / - | 23.9 / - | V |" in text
    assert "| model: program-step settling, mean of four instants | 0.7 (unsettled) |" in text
    assert "DMAX[4:0]" in text and "READY" in text and "estimate" in text and "program_step" in text
    for name in ("startup", "ripple", "step", "setpoint"):
        assert (case / "doc" / f"datasheet_{name}.png").stat().st_size > 1000


def test_a_run_without_its_name_fails(case, monkeypatch):
    folders = signoff_run(case)
    (case / "signoff" / "run.txt").unlink()
    monkeypatch.setattr(datasheet, "PENDING", case / "signoff" / "run.txt")
    with pytest.raises(SystemExit):
        datasheet.main([str(folder) for folder in folders])


def test_the_set_point_comes_from_a_long_trim_run_where_the_signoff_run_has_none(case, monkeypatch):
    folders = signoff_run(case)
    (case / "signoff" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    (case / "signoff" / "pending").write_text("sprig:spec:setpoint_5v  not measured\n")
    monkeypatch.setattr(datasheet, "PENDING", case / "signoff" / "pending")
    trim = case / "trim-long"
    for place, text in (("tt_sample_1", "err5_mv = -13.2\n* unsettled run: err9_mv = 22.7\n"),
                        ("ss_cold_sample_3", "err7_mv = 14.7\n")):
        (trim / "spec" / "trim" / place).mkdir(parents=True)
        (trim / "spec" / "trim" / place / "command.log").write_text(text)
    assert sorted(datasheet.trim_setpoints(trim)) == [("ss_cold", 7, 14.7, False), ("tt", 5, -13.2, False),
                                                      ("tt", 9, 22.7, True)]
    with pytest.raises(SystemExit):
        datasheet.main([str(folder) for folder in folders] + [str(trim)])
    (trim / "run.txt").write_text("make trim-long on commit abc1234 on 2026-12-21")
    datasheet.main([str(folder) for folder in folders] + [str(trim)])
    text = (case / "doc" / "datasheet.md").read_text()
    assert "from make trim-long on commit abc1234 on 2026-12-21" in text
    assert (case / "doc" / "datasheet_setpoint.png").stat().st_size > 1000


def test_set_points_of_a_signoff_run_by_corner():
    values = [("setpoint_5v", "tt sample 1", -13.2), ("setpoint_9v_stretch", "tt sample 1", 3.0),
              ("setpoint_9v", "ff_hot sample 4", -61.7), ("ripple", "tt", 133.0)]
    assert datasheet.signoff_setpoints(values) == [("tt", 5, -13.2, False), ("ff_hot", 9, -61.7, False)]


def test_a_long_trim_folder_without_figures_fails(case):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_setpoints(case)
