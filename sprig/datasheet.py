"""Writes doc/datasheet.md and its plots from one signoff run, a .noise run and the drawn core's picture.

Run as `python3 -m sprig.datasheet SIGNOFF_FOLDER NOISE_FOLDER DOC_FOLDER [TRIM_LONG_FOLDER]`, where SIGNOFF_FOLDER is the out folder of
`signoff run signoff/sprig.toml` (holding spec/table.md, spec/values.csv and the run folders) and run.txt, the line
that names that run, which .ci/run writes beside it. The open items come from signoff/pending as it stands. Where the signoff run
measured no trimmed set point, the set-point plot comes from a make trim-long folder, if one is given.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, model, post, raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
PENDING = Path("signoff/pending")
EXTRACTED = "transistors, core extracted"
CONFIGURATIONS = (Path("signoff/sprig.limits.toml"), Path("signoff/sprig.toml"))
SOURCES = {"fullscale_model": "model", "model_agreement": "model against transistors, core extracted",
           "buffer_pm": "schematic", "ota_pm_phase1": "schematic", "ota_pm_phase2": "schematic",
           "bias_startup": "schematic", "ready_bench": "RTL and model", "ready_reset": "RTL",
           "ready_setup_slow": "routed layout", "ready_setup_fast": "routed layout", "ready_hold_slow": "routed layout",
           "ready_hold_fast": "routed layout", "ready_route": "routed layout"}
NOISE = ("vfb_noise_uv", "vout_noise_mv", "vfb_density_100k_nv", "vfb_density_10meg_nv")


class DatasheetError(Exception):
    """An input of the datasheet is missing or can't be read."""


def row_names(paths=CONFIGURATIONS):
    """{about: name} of the [[spec]] rows of the configuration, since signoff's table names each row by its about."""
    names = {}
    for path in paths:
        try:
            rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        names |= {row["about"]: row["name"] for row in rows if "about" in row}
    return names


def read_table(path, names=None):
    """[{column: text}] of the rows of signoff's spec/table.md, each with its row name under "name"."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if len(lines) < 3 or not re.match(r"^\|[-| ]+\|$", lines[1]):
        raise DatasheetError(f"{path}: no table")
    columns = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if columns[:2] != ["Row", "Limit"] or "Status" not in columns:
        raise DatasheetError(f"{path}: columns {columns}")
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    if any(len(row) != len(columns) for row in rows):
        raise DatasheetError(f"{path}: a row does not have {len(columns)} columns")
    table = [dict(zip(columns, row)) for row in rows]
    known = row_names() if names is None else names
    for row in table:
        if row["Row"] not in known:
            raise DatasheetError(f"{path}: no [[spec]] row is about '{row['Row']}'")
        row["name"] = known[row["Row"]]
    return table


def read_values(path):
    """[(row, where, value)] of signoff's spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            found = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if found and not {"row", "where", "value"} <= set(found[0]):
        raise DatasheetError(f"{path}: columns {list(found[0])}")
    try:
        return [(entry["row"], entry["where"], float(entry["value"])) for entry in found]
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: a value is not a number") from None


def read_noise(folder):
    """{figure: value} printed by the noise bench's tt run."""
    found = {name: value for name, (value, _) in post.printed(Path(folder) / "spec" / "noise" / "tt").items()}
    if missing := [name for name in NOISE if name not in found]:
        raise DatasheetError(f"the noise run in {folder} printed no {', '.join(missing)}")
    return found


def wave(path, *names):
    w = raw.read(path)
    if missing := [name for name in names if name not in w]:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return w


def source_of(row):
    return SOURCES.get(row, EXTRACTED)


def plot_startup(spec, target, run):
    w = wave(spec / "startup" / "tt" / "startup.raw", "v(vout)")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(1e6 * w["time"], w["v(vout)"], linewidth=0.8)
    axis.set(xlabel="time (us)", ylabel="VOUT (V)", title="Start-up from supply ramps and EN at VIN = 0.7 V, tt")
    finish(figure, axis, target, f"{run}, startup bench, {EXTRACTED}")


def plot_ripple(spec, target, run):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        w = wave(spec / "ripple" / corner / "ripple.raw", "v(vout)")
        t, vout = w["time"], w["v(vout)"]
        keep = t >= t[-1] - 1e-6
        axis.plot(1e9 * (t[keep] - t[keep][0]), 1e3 * (vout[keep] - vout[keep].mean()), linewidth=0.8, label=corner)
    axis.set(xlabel="time (ns)", ylabel="VOUT - mean (mV)", title="Output ripple at 8 V, last 1 us of the run")
    axis.legend(fontsize=8)
    finish(figure, axis, target, f"{run}, ripple bench, {EXTRACTED}")


def cycle_trace(t, vout, pen, event):
    rises = measure.edges(t, pen)
    starts, ends, means = measure.cycle_means(t, vout, rises)
    return 1e6 * (starts - event), means


def plot_step(spec, target, run):
    folder = spec / "step" / "tt"
    w = wave(folder / "step0.raw", "v(vout)", "v(pen)", "v(vinsrc)")
    m = model.read_trace(folder / "model_step0" / "model.trace")
    event = measure.crossings(w["time"], w["v(vinsrc)"], 0.79)[0]
    # the model's run starts earlier than the transistors', at the same clock phase
    later = measure.crossings(m["time"], m["v(vinsrc)"], 0.79)[0]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(1e6 * (w["time"] - event), w["v(vout)"], linewidth=0.4, color="0.75", label="transistors, VOUT")
    axis.step(*cycle_trace(w["time"], w["v(vout)"], w["v(pen)"], event), where="post", label="transistors, cycle means")
    axis.step(*cycle_trace(m["time"], m["v(vout)"], m["v(pen)"], later), where="post", label="model, cycle means")
    axis.set(xlabel="time from the step (us)", ylabel="VOUT (V)", xlim=(-1, 4), ylim=(7.6, 8.2),
             title="Program step of VIN from 0.78 to 0.80 V, tt, first instant")
    axis.legend(fontsize=8)
    finish(figure, axis, target, f"{run}, step bench, {EXTRACTED} and model")


def signoff_setpoints(values):
    """[(corner, volts, error in mV, unsettled)] of the set-point rows of a signoff run."""
    return [(corner, int(row[9]), value, False) for row, where, value in values
            if re.fullmatch(r"setpoint_[579]v", row) for corner in CORNERS if where.startswith(corner)]


def trim_setpoints(folder):
    """[(corner, volts, error in mV, unsettled)] printed by the trim bench runs of a make trim-long folder."""
    found = []
    for place in sorted(Path(folder).glob("spec/trim/*/")):
        corner = place.name.split("_sample_")[0]
        figures = post.printed(place)
        found += [(corner, volts, *figures[f"err{volts}_mv"]) for volts in (5, 7, 9) if f"err{volts}_mv" in figures]
    if not found:
        raise DatasheetError(f"{folder} holds no trim bench figures")
    return found


def plot_setpoint(points, target, caption):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for volts, colour in ((5, "C0"), (7, "C1"), (9, "C2")):
        for index, corner in enumerate(CORNERS):
            for unsettled in (False, True):
                chosen = [value for place, level, value, mark in points
                          if place == corner and level == volts and mark == unsettled]
                axis.plot(np.full(len(chosen), 3 * index + (volts - 7) / 4), chosen, "o", color=colour,
                          markerfacecolor="none" if unsettled else colour,
                          label=f"{volts} V" if index == 0 and not unsettled else None)
    axis.axhline(100, color="0.5", linewidth=0.8)
    axis.axhline(-100, color="0.5", linewidth=0.8)
    axis.set_xticks([0, 3, 6], CORNERS)
    axis.set(ylabel="error after trim (mV)", title="Set point after the 7 V, 27 C trim, four samples a corner")
    axis.legend(fontsize=8)
    finish(figure, axis, target, caption)


def finish(figure, axis, target, caption):
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target, dpi=110)
    plt.close(figure)


def results_table(table):
    lines = ["| row | quantity | limit | figure | unit | where | from | status |", "|---|---|---|---|---|---|---|---|"]
    for row in table:
        lines.append(f"| {row['name']} | {row['Row']} | {row['Limit']} | {row['Worst'] or '-'} | {row['Unit']} | "
                     f"{row['Where'] or '-'} | {source_of(row['name'])} | {row['Status']} |")
    return "\n".join(lines)


def read_step(spec):
    """{corner: {figure: (value, unsettled)}} printed by the step bench at each corner, where unsettled marks a
    figure printed as a comment because its run failed a settled check."""
    found = {}
    for corner in CORNERS:
        found[corner] = post.printed(spec / "step" / corner)
        if "block_voc_v" not in found[corner]:
            raise DatasheetError(f"the step bench printed no block figures at {corner}")
    return found


def model_table(step):
    rows = [("pump open-circuit voltage, every cycle / after idle cycles", "block_voc_v", "block_vocidle_v", "V"),
            ("pump output resistance, every cycle / after idle cycles", "block_rout_kohm", "block_routidle_kohm", "kOhm"),
            ("k_i, k_p", "block_ki", "block_kp", ""),
            ("charge balance offset at VFB", "block_offset_mv", None, "mV"),
            ("decision threshold on u_i + k_p e", "block_vth_mv", None, "mV"),
            ("integral limits", "block_limh_mv", "block_liml_mv", "mV"),
            ("decision delay", "block_delay_ns", None, "ns"),
            ("divider and buffer lag", "block_taufb_ns", None, "ns"),
            ("model: untrimmed error at 7 V", "model_untrimmed7_mv", None, "mV"),
            ("model: full-scale settling, peak VOUT", "model_fullscale_us", "model_fullscale_peak_v", "us, V"),
            ("model: program-step settling, mean of four instants", "model_mean_settle_us", None, "us")]
    lines = ["| quantity | " + " | ".join(CORNERS) + " | unit |", "|---|" + "---|" * len(CORNERS) + "---|"]
    for label, first, second, unit in rows:
        cells = []
        for corner in CORNERS:
            values = [step[corner].get(name) for name in (first, second) if name]
            cells.append(" / ".join("-" if value is None else f"{value[0]:.4g}" + " (unsettled)" * value[1]
                                    for value in values))
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {unit} |")
    return "\n".join(lines + ["", "A figure marked unsettled comes from runs that failed the settled check, so no row "
                                   "takes it."])


def text(run, table, values, noise, plots, pending, step):
    open_rows = [row["name"] for row in table if not row["Status"].startswith("met") and "stretch" not in row["Status"]]
    stretch = [row for row in table if "stretch" in row["Status"]]
    lines = [
        "# SPRIG datasheet",
        "",
        "SPRIG is a programmable high-voltage generator for SKY130. It regulates VOUT to ten times VIN, 5 to 9 V from",
        "VIN of 0.5 to 0.9 V, from a 1.8 V core supply and a 3.3 V I/O supply, for the program pulses of an on-die",
        "floating-gate weight store. A ten-stage Dickson pump is gated once a 50 ns clock cycle by a delta-sigma loop:",
        "a switched-capacitor stage takes the charge Cs (VIN - VFB), a PI integrator sums it, and a StrongARM",
        "comparator decides whether the next cycle pumps. READY reports a regulated output from the duty of the pump.",
        "",
        f"This page and its plots are generated by `make datasheet` (sprig/datasheet.py). Every figure below comes",
        f"from {run}, unless its caption names another run. Its rows were judged by",
        "`signoff run signoff/sprig.toml`, whose whole-circuit benches simulate the extracted layout of the core",
        "(charge balance, OTA and comparators) with the schematics of the other blocks.",
        "",
        "## Ports",
        "",
        "| port | direction | level | function |",
        "|---|---|---|---|",
        "| VDD | supply | 1.8 V | core control blocks |",
        "| VDDIO | supply | 3.3 V | buffer, level shifter, bias mirror |",
        "| VDDP | supply | 3.3 V | pump and its clock drivers |",
        "| VSS | ground | 0 V | the one ground and substrate |",
        "| VIN | input | 0.5 to 0.9 V | set point, VOUT = 10 VIN |",
        "| VOUT | output | 5 to 9 V | regulated output for a 20 pF wordline and 10 uA |",
        "| CLK | input | 1.8 V, 20 MHz | clock |",
        "| EN | input | 1.8 V | low holds the pump off, resets the integrator and READY, and turns the bias off |",
        "| TRIM[3:0] | input | 1.8 V | divider tap, code 8 nominal, 0.4 % of output a code (-3.2 % to +2.8 %) |",
        "| PEN | output | 1.8 V | the pump enable of each cycle |",
        "| DMAX[4:0] | input | 1.8 V | READY's duty bound, in enabled cycles out of 32 |",
        "| READY | output | 1.8 V | regulated output, from the duty of PEN (see READY) |",
        "",
        "## Absolute maximum ratings",
        "",
        "| quantity | rating |",
        "|---|---|",
        "| VIN | 0.92 V |",
        "| VDD | 1.98 V |",
        "| VDDIO, VDDP | 3.6 V |",
        "",
        "Nothing on the die stops the pump at a fixed voltage, because the design holds no voltage reference. At VIN =",
        "0.92 V the junctions of the pump reach their 10.5 V rating (`make stress-092` on an earlier commit, recorded",
        "in the design notes), so 0.92 V is the absolute maximum. An open divider is an unprotected failure: the loop then sees",
        "no feedback and the pump runs to its open-circuit voltage, which exceeds every device rating.",
        "",
        "## Operating conditions",
        "",
        "| quantity | range |",
        "|---|---|",
        "| VDD | 1.62 to 1.98 V |",
        "| VDDIO, VDDP | 3.0 to 3.6 V |",
        "| temperature | -30 to 100 C |",
        "| CLK | 20 MHz |",
        "| load | 20 pF and 10 uA |",
        "",
        "The sign-off corners are tt (27 C, 1.8 and 3.3 V), ss_cold (-30 C, 1.62 and 3.0 V, resistors and capacitors",
        "low) and ff_hot (100 C, 1.98 and 3.6 V, resistors and capacitors high). The set point is trimmed once, at",
        "7 V and 27 C, with TRIM[3:0]. The set point holds with the 10 uA DC load. Started with no DC load, the output",
        "settles well above its set point, outside the +/-100 mV of the set-point rows.",
        "",
        "## Electrical characteristics",
        "",
        "Each row is the specification's, with the worst figure over the corners and mismatch samples that it holds",
        "(signoff's table of the run). A row whose figure is missing was not measured in that run. Signoff writes",
        "\"on the schematic\" where a run simulates any block from its schematic; in the whole-circuit runs that is",
        "every block but the drawn core, which is simulated as its extracted layout.",
        "",
        results_table(table),
        "",
        "Stretch rows gate nothing and are printed as they stand: " + ", ".join(
            f"{row['name']} ({row['Worst']} {row['Unit']}, {row['Status'].replace(' (stretch)', '')})" if row["Worst"]
            else f"{row['name']} (not measured)" for row in stretch) + ".",
        "",
        "The ripple figure is the peak-to-peak in the last 2 us of one run. The limit cycle does not repeat, so other",
        "windows of the same run read more, and where a ripple row is met, it is met in that window only.",
        "",
        "Rows not met or not measured in the run: " + (", ".join(open_rows) if open_rows else "none") + ". Their figures",
        "and reasons are in the pending list of the design (`signoff/pending`), summarised at the end.",
        "",
        "## Loop model",
        "",
        "The loop model (`model/sprig_model.sv`) takes its parameters at each corner from block runs of the pump, the",
        "divider with its buffer, and the extracted core, made by the step bench of the run; the model's figures",
        "below come from it with those parameters, after its own 7 V trim for the full-scale step.",
        "",
        model_table(step),
        "",
        "## Output noise",
        "",
        "ngspice has no periodic noise analysis and its devices are silent in a transient, so the output noise is an",
        "estimate from a `.noise` run of the feedback path alone (divider at code 8 and buffer, VOUT held at 8 V, tt,",
        "schematic, `make datasheet`). The buffer's output carries "
        f"{noise['vfb_noise_uv']:.0f} uV rms from 1 kHz to 100 MHz ({noise['vfb_density_100k_nv']:.0f} nV/rtHz at",
        f"100 kHz, {noise['vfb_density_10meg_nv']:.0f} nV/rtHz at 10 MHz). The charge balance samples it every cycle,",
        "so all of it folds into the loop's band, and ten times it is an upper estimate of the output's random noise:",
        f"{noise['vout_noise_mv']:.1f} mV rms, small against the ripple. The sampling noise of Cs and the OTA's",
        "noise are not in this estimate.",
        "",
        "## READY",
        "",
        "READY is synthesised logic (`rtl/sprig_ready.sv`) on CLK's falling edge. It counts enabled cycles of PEN in",
        "frames of 32 cycles. It is asserted at the end of the first frame that holds 1 to DMAX enabled cycles, at the",
        "earliest at the 34th falling edge of CLK after EN rises, since EN's release passes two flops. It is deasserted",
        "as soon as a frame's running count exceeds DMAX, after 16 cycles in a row with PEN low, and at once when EN",
        "falls, and a frame in which it falls cannot assert it. DMAX is taken at each frame's start. After a program",
        "step of 0.2 V the pump's duty can stay under DMAX at corners where the pump is strong, so READY can stay",
        "asserted while the output moves to its new set point. A downward step leaves the pump idle, and READY falls 16",
        "cycles later. READY's testbench (model and RTL), reset test and slow and fast timing after routing with the",
        "kit's stock OpenROAD flow are the ready_* rows above. LVS of READY is not run, because the stock flow's LVS",
        "target fails as installed.",
        "",
        "## Curves",
        "",
    ]
    for name, caption in plots:
        lines += [f"![{caption}]({name})", ""] if name else []
        lines += [caption, ""]
    lines += ["## Open items", "", "The design's pending list (`signoff/pending`) when this page was built:", "", "```", pending.strip(),
              "```", ""]
    return "\n".join(lines)


def read_run(folder):
    """The line that names the run of a folder, written beside it by .ci/run or make trim-long."""
    try:
        return (Path(folder) / "run.txt").read_text().strip()
    except OSError as error:
        raise DatasheetError(f"{error.filename}: {error.strerror}") from None


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: python3 -m sprig.datasheet SIGNOFF_FOLDER NOISE_FOLDER DOC_FOLDER [TRIM_LONG_FOLDER]")
    signoff, noise_folder, doc = map(Path, argv[:3])
    trim_folder = Path(argv[3]) if len(argv) == 4 else None
    spec = signoff / "spec"
    try:
        run = read_run(signoff)
        try:
            pending = PENDING.read_text()
        except OSError as error:
            raise DatasheetError(f"{error.filename}: {error.strerror}") from None
        table = read_table(spec / "table.md")
        values = read_values(spec / "values.csv")
        noise = read_noise(noise_folder)
        step = read_step(spec)
        plots = []
        plot_startup(spec, doc / "datasheet_startup.png", run)
        plots.append(("datasheet_startup.png", f"Start-up from supply ramps and EN at VIN = 0.7 V, tt ({run}, "
                                                f"{EXTRACTED})."))
        plot_ripple(spec, doc / "datasheet_ripple.png", run)
        plots.append(("datasheet_ripple.png", f"Ripple at 8 V at the three corners ({run}, {EXTRACTED})."))
        plot_step(spec, doc / "datasheet_step.png", run)
        plots.append(("datasheet_step.png", f"Program step at tt, transistors and model, at the first of the four "
                                             f"instants ({run}, {EXTRACTED}; the model with its parameters from the "
                                             "same bench's block runs). Where a run fails the settled check, as in "
                                             "this run, the program_step row takes no figure from it."))
        points = signoff_setpoints(values)
        if points:
            plot_setpoint(points, doc / "datasheet_setpoint.png", f"{run}, trim bench, {EXTRACTED}")
            plots.append(("datasheet_setpoint.png", f"Set point after trim ({run}, {EXTRACTED})."))
        elif trim_folder is not None:
            made = read_run(trim_folder)
            plot_setpoint(trim_setpoints(trim_folder), doc / "datasheet_setpoint.png",
                          f"{made}, trim bench, 5 us runs at 0.25 ns, {EXTRACTED}")
            plots.append(("datasheet_setpoint.png", f"Set point after trim, from {made} (5 us runs at a 0.25 ns step "
                                                     f"cap, {EXTRACTED}), because {run} measured no trimmed set "
                                                     "point. Open markers come from runs that failed the settled "
                                                     "check, so no row takes them. The set-point rows fail at 5 V at "
                                                     "ss_cold on a mismatch sample whose error at 7 V needs more than "
                                                     "the top trim code, which is not among these samples."))
        else:
            plots.append(("", f"The set point after trim is not drawn, because {run} measured no trimmed set point."))
        plots.append(("sprig_core_layout.png", "The drawn core, sprig_core (make layout)."))
    except (DatasheetError, raw.RawError, measure.MeasureError, model.ModelError) as error:
        sys.exit(f"datasheet: {error}")
    (doc / "datasheet.md").write_text(text(run, table, values, noise, plots, pending, step))
    print(f"wrote {doc / 'datasheet.md'}")



if __name__ == "__main__":
    main(sys.argv[1:])
