import pytest

from sprig import datasheet

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ripple | <= 300 | 133 | mV | ff_hot | 73.9 | 133 | met |
| fullscale_model | <= 30 | 7.2 | us | ss_cold | 3.1 | 7.2 | met |
"""


def test_table_rows_and_sources(case):
    (case / "table.md").write_text(TABLE)
    rows = datasheet.read_table(case / "table.md")
    assert [row["Row"] for row in rows] == ["ripple", "fullscale_model"]
    assert rows[1]["Worst"] == "7.2" and rows[0]["Status"] == "met"
    assert datasheet.source_of("fullscale_model") == "model"
    assert datasheet.source_of("ripple") == datasheet.EXTRACTED
    assert datasheet.source_of("buffer_pm") == "schematic"


@pytest.mark.parametrize("text", ["", "no table here\n", TABLE.replace("| met |\n", "|\n", 1),
                                  TABLE.replace("| Row | Limit", "| Name | Bound")],
                         ids=["empty", "prose", "short_row", "columns"])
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
    assert "| fullscale_model | <= 30 | 7.2 | us | ss_cold | model | met |" in text
    assert "DMAX[4:0]" in text and "READY" in text and "estimate" in text and "program_step" in text
    for name in ("startup", "ripple", "step", "setpoint"):
        assert (case / "doc" / f"datasheet_{name}.png").stat().st_size > 1000


def test_a_run_without_its_name_fails(case, monkeypatch):
    folders = signoff_run(case)
    (case / "signoff" / "run.txt").unlink()
    monkeypatch.setattr(datasheet, "PENDING", case / "signoff" / "run.txt")
    with pytest.raises(SystemExit):
        datasheet.main([str(folder) for folder in folders])
