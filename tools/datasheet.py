"""Write doc/datasheet.md and its plots from the latest sign-off run, the model and the datasheet benches."""

import argparse
import datetime
import fnmatch
import hashlib
import json
import math
import os
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hgmeas import MeasurementError, bandwidth, read_wrdata, settling_time  # noqa: E402
from hgmeas.records import GAIN_CODES, read_gains, read_model, read_printed, worst  # noqa: E402
from results_table import TableError, read_config, read_files, read_statuses, read_values  # noqa: E402

CORNERS = ["typ", "ss_cold", "ss_hot", "ff_cold"]
WALK = [0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0]
SETTLING_FRACTION = 0.01
FINAL_FRACTION = 0.2
PLOT_DPI = 80
SOURCE_OF_BENCH = {"model": "model", "sar": "RTL", "flow": "routed netlist"}
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class DatasheetError(Exception):
    pass


# runs

def describe_run(folder, config):
    """Command, verdict and write time of a signoff run, with the inputs that differ from the tree."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        inputs = report.get("inputs", {})
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    changed = []
    for name, digest in sorted(inputs.items()):
        # a rebuilt GDS or vvp differs by its time stamp alone, so only sources are compared
        if name.startswith("build/"):
            continue
        try:
            if hashlib.sha256(Path(name).read_bytes()).hexdigest() != digest:
                changed.append(name)
        except OSError:
            changed.append(name)
    return {"command": f"signoff run {config}", "verdict": f"SIGNOFF {verdict}",
            "written": f"{written:%Y-%m-%d %H:%M} UTC", "changed": changed}


def folder_time(folder):
    times = [path.stat().st_mtime for path in Path(folder).rglob("run.log")]
    if not times:
        raise DatasheetError(f"{folder} holds no run.log")
    written = datetime.datetime.fromtimestamp(max(times), datetime.timezone.utc)
    return f"{written:%Y-%m-%d %H:%M} UTC"


def run_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    return folder


def measured(function, *arguments, **options):
    try:
        return function(*arguments, **options)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


# configuration rows

def read_pending(path):
    entries = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def pending_reason(name, row, pending):
    for key, reason in pending:
        if key == row or fnmatch.fnmatchcase(f"{name}:spec:{row}", key):
            return reason
    return None


def deck_cells(deck, seen=None):
    """Every line of a deck and the files that it includes, as text."""
    seen = set() if seen is None else seen
    path = Path(deck)
    if path in seen:
        return ""
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{deck}: {error}") from None
    parts = [text]
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        if match:
            parts.append(deck_cells(match.group(1), seen))
    return "\n".join(parts)


def row_source(row, benches, drawn):
    bench = row["figure"].split(".")[0]
    if bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[bench]
    if bench not in benches:
        raise DatasheetError(f"row {row['name']}: no bench {bench}")
    if "deck" not in benches[bench]:
        raise DatasheetError(f"row {row['name']}: bench {bench} has no deck to read")
    text = re.sub(r"\n\s*\+", " ", deck_cells(benches[bench]["deck"]))
    for cell in drawn:
        if re.search(rf"^\s*X\S*\s.*\s{cell}\s*$", text, re.IGNORECASE | re.MULTILINE):
            return "extracted core"
    return "schematic"


def read_benches(config):
    return {bench["name"]: bench for data in read_files(config) for bench in data.get("bench", [])}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}" if low != high else f"exactly {low:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    else:
        text = "reported"
    if row.get("statistic"):
        text = f"{row['statistic']} {text}" if text != "reported" else f"{row['statistic']}, reported"
    return text


def status_text(row, status, reason):
    if status is None:
        text = "not in this run"
    elif status["status"].startswith("met"):
        text = "met"
    elif status["status"].startswith("missed"):
        text = "unmet"
    elif status["status"].startswith("measured"):
        text = "measured"
    else:
        text = status["status"].split(" (")[0]
    if row.get("stretch"):
        text += " (stretch)"
    if reason is None:
        return text
    if status is None or not status["worst"]:
        return f"pending: {reason}" + (" (stretch)" if row.get("stretch") else "")
    return f"{text}, pending: {reason}"


def drawn_cells(config):
    """Cells simulated from their extracted layout: a [[cell]] with a layout key, or every listed cell
    when [library] has one."""
    _, _, drawn = read_config(config)
    for data in read_files(config):
        library = data.get("library", {})
        if library.get("layout"):
            drawn += library.get("cells", [])
    return drawn


def row_lines(config, run, run_label, pending, name):
    rows, _, _ = read_config(config)
    drawn = drawn_cells(config)
    benches = read_benches(config)
    try:
        statuses = read_statuses(run, rows)
        read_values(run)
    except TableError as error:
        raise DatasheetError(str(error)) from None
    lines = []
    for row_name, row in rows.items():
        status = statuses.get(row_name)
        reason = pending_reason(name, row_name, pending)
        figure = ""
        where = ""
        if status is not None and status["worst"]:
            unit = f" {status['unit']}" if status["unit"] else ""
            figure = f"{status['worst']}{unit}"
            where = status["where"]
        source = row_source(row, benches, drawn)
        lines.append(f"| {row.get('about', row_name)} | {limit_text(row)} | {figure} | {where} | "
                     f"{source} | {run_label if figure else ''} | {status_text(row, status, reason)} |")
    return lines


# figures from the sign-off run

def untrimmed_samples(run, count):
    values = {}
    for folder in sorted((Path(run) / "spec" / "trim").glob("typ_sample_*")):
        sample = int(folder.name.rsplit("_", 1)[1])
        values[sample] = measured(read_printed, folder / "run.log", ["untrimmed_mv"])["untrimmed_mv"]
    if sorted(values) != list(range(1, count + 1)):
        raise DatasheetError(f"trim bench: samples {sorted(values)}, expected 1 to {count}")
    return values


def gain_table(run, corners):
    gains = {corner: measured(read_gains, run_folder(run, "gain", corner) / "gain.txt")
             for corner in corners}
    lines = ["| Code | " + " | ".join(corners) + " | Spread |",
             "|---|" + "---|" * len(corners) + "---|"]
    for code in range(GAIN_CODES):
        values = [gains[corner][code] for corner in corners]
        lines.append(f"| {code} ({2 * code} dB) | " + " | ".join(f"{value:.2f}" for value in values)
                     + f" | {max(values) - min(values):.2f} |")
    return gains, lines


def step_changes(config):
    post = read_benches(config)["step"].get("post", "")
    match = re.search(r"--changes (\S+) --end (\S+)", post)
    if not match:
        raise DatasheetError("the step bench's post line gives no --changes and --end")
    changes = [float(item) for item in match.group(1).split(",")]
    if len(changes) != len(WALK) - 1:
        raise DatasheetError(f"the step bench has {len(changes)} changes, the walk {len(WALK) - 1}")
    return changes, float(match.group(2))


def settling(run, config, corners):
    changes, end = step_changes(config)
    ends = changes[1:] + [end]
    records = {}
    times = {}
    for corner in corners:
        t, (vdiff, common_mode) = measured(read_wrdata, run_folder(run, "step", corner) / "step.txt",
                                           vectors=2)
        records[corner] = (t, vdiff, common_mode)
        for index, (change, stop) in enumerate(zip(changes, ends)):
            times.setdefault(index, {})[corner] = measured(
                settling_time, t, vdiff, change, stop, SETTLING_FRACTION,
                final_fraction=FINAL_FRACTION)
    return changes, ends, records, times


# plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def plot_gain(curves, corners, path):
    figure, axes = plt.subplots(figsize=(7, 4))
    bandwidths = {}
    for corner in corners:
        f, (response,) = measured(read_wrdata, run_folder(curves, "curves", corner) / "ac_code5.txt",
                                  complex_values=True)
        bandwidths[corner] = measured(bandwidth, f, response)[0]
    slowest, _ = worst(bandwidths, largest=False)
    shown = ["typ"] + ([slowest] if slowest != "typ" else [])
    table = {}
    for corner, style in zip(shown, ["-", "--"]):
        for code in range(GAIN_CODES):
            f, (response,) = measured(read_wrdata, run_folder(curves, "curves", corner)
                                      / f"ac_code{code}.txt", complex_values=True)
            table.setdefault(code, {})[corner] = measured(bandwidth, f, response)[0] / 1e6
            axes.semilogx(f, 20 * np.log10(np.abs(response)), style, color=f"C{code}",
                          label=f"code {code}" if corner == "typ" else None)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-20, 15)
    axes.grid(True, which="both", alpha=0.3)
    title = f"{shown[0]} solid" + (f", {shown[1]} dashed" if len(shown) > 1 else "")
    axes.legend(ncol=3, fontsize=8, title=title, title_fontsize=8)
    save(figure, path)
    return shown, table, bandwidths


def plot_noise(curves, corners, path):
    figure, axes = plt.subplots(figsize=(7, 3.5))
    at_10mhz = {}
    for corner in corners:
        f, (density,) = measured(read_wrdata, run_folder(curves, "curves", corner)
                                 / "noise_spectrum.txt")
        at_10mhz[corner] = float(np.interp(np.log(10e6), np.log(f), density)) * 1e9
        axes.loglog(f, density * 1e9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)
    return at_10mhz


def plot_step(record, change, corner, path):
    t, vdiff, common_mode = record
    shown = (t >= change - 5e-9) & (t <= change + 20e-9)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    top.plot((t[shown] - change) * 1e9, vdiff[shown] * 1e3)
    top.set_ylabel("outp - outn (mV)")
    bottom.plot((t[shown] - change) * 1e9, common_mode[shown] * 1e3, color="C1")
    bottom.set_ylabel("common mode (mV)")
    bottom.set_xlabel(f"time from the gain change (ns), {corner}")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    save(figure, path)


def plot_calibration(path_in, path):
    t, vectors = measured(read_wrdata, path_in, vectors=9)
    vdiff, cal, done, *bits = vectors
    threshold = np.max(done) / 2
    code = sum((bit > threshold).astype(int) << (5 - index) for index, bit in enumerate(bits))
    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(t * 1e9, vdiff * 1e3)
    axes[0].set_ylabel("outp - outn (mV)")
    axes[1].step(t * 1e9, code, where="post", color="C2")
    axes[1].set_ylabel("trim code")
    axes[2].plot(t * 1e9, cal, label="cal")
    axes[2].plot(t * 1e9, done, label="done")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (ns), typ")
    axes[2].legend(fontsize=8)
    for item in axes:
        item.grid(True, alpha=0.3)
    save(figure, path)
    return int(code[-1])


# latch decision noise

LATCH_NOISE_FIGURES = ["t_int_ns", "latch_density_nv", "latch_noise_uv", "amp_noise_uv",
                       "decision_noise_uv"]


def netlist_source(folder):
    """Whether a bench run simulated hg_core from its extraction, from its netlists folder."""
    names = [path.name for path in (Path(folder) / "netlists").glob("*.spice")]
    if not names:
        raise DatasheetError(f"{folder}/netlists holds no netlist")
    if not any(name.startswith("hg_core.") for name in names):
        raise DatasheetError(f"{folder}/netlists has no hg_core")
    extracted = [name for name in names if ".schematic." not in name]
    return "extracted core" if extracted else "schematic"


def latch_noise(folder, corners):
    """Decision-noise figures by corner from the latchnoise runs' post logs, and the run's source."""
    figures = {corner: measured(read_printed, run_folder(folder, "latchnoise", corner) / "post.log",
                                LATCH_NOISE_FIGURES)
               for corner in corners}
    return figures, netlist_source(folder)


# model

def model_sections(models, corners):
    text = []
    header = "| Code | " + " | ".join(f"{corner} model | {corner} transistors" for corner in corners) + " |"
    lines = [header, "|---|" + "---|---|" * len(corners)]
    for code in range(GAIN_CODES):
        cells = []
        for corner in corners:
            gains = models[corner]["gain_db"]
            cells.append(f"{gains['model'][code]:.2f} | {gains['transistors'][code]:.2f}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    text += ["The model's gain at each code against the transistors' (dB):", ""] + lines

    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, key, digits in [("gain against transistors, largest difference (dB)", "gain_error_db", 4),
                               ("bandwidth at 10 dB (MHz)", "bw_mhz", 1),
                               ("input noise at 10 MHz (nV/rtHz)", "noise_nv", 2),
                               ("untrimmed offset, sigma (mV)", "offset_sigma_mv", 2),
                               ("THD at 10 MHz, 300 mVppd (dBc)", "thd_dbc", 1)]:
        lines.append(f"| {label} | " + " | ".join(f"{models[corner][key]:.{digits}f}"
                                                  for corner in corners) + " |")
    for step in range(5):
        lines.append(f"| step {step} to {step + 1}, sigma (dB) | " + " | ".join(
            f"{models[corner]['step_sigma_db'][step]:.3f}" for corner in corners) + " |")
    groups = sorted({group for corner in corners for group in models[corner]["noise_groups"]})
    for group in groups:
        lines.append(f"| noise of {group} (nV/rtHz) | " + " | ".join(
            f"{models[corner]['noise_groups'][group]:.2f}" if group in models[corner]["noise_groups"]
            else "" for corner in corners) + " |")
    text += ["", "Its figures by corner:", ""] + lines

    typ = models["typ"] if "typ" in models else models[corners[0]]
    lines = ["| Parameter | Value | Unit | Taken from |", "|---|---|---|---|"]
    for name, entry in typ["parameters"].items():
        lines.append(f"| {name} | {entry['value']:.4g} | {entry['unit']} | {entry['from']} |")
    text += ["", f"The parameters that the model took from the block simulations at {typ['corner']}:",
             ""] + lines

    record = typ["records"]["linearity"]
    points = list(zip(record["vin_mv"], record["vout_mv"], record["error_pct"]))
    stride, shown = thinned(points)
    lines = ["| Input (mV) | Output (mV) | Error (%) |", "|---|---|---|"]
    for vin, vout, error in shown:
        lines.append(f"| {vin:.1f} | {vout:.1f} | {error:.3f} |")
    text += ["", f"The full linearity sweep at the 10 dB code, {typ['corner']}, one point in {stride} of its "
             f"{len(points)} (`make model` keeps them all in build/model/{typ['corner']}.json):", ""] + lines

    lines = ["| Corner | " + " | ".join(f"{swing:g}" for swing in
                                          typ["records"]["thd_vs_swing"]["vout_mvppd"]) + " |",
             "|---|" + "---|" * len(typ["records"]["thd_vs_swing"]["vout_mvppd"])]
    for corner in corners:
        record = models[corner]["records"]["thd_vs_swing"]
        if record["vout_mvppd"] != typ["records"]["thd_vs_swing"]["vout_mvppd"]:
            raise DatasheetError(f"model {corner}: THD sweep at other swings than {typ['corner']}")
        lines.append(f"| {corner} | " + " | ".join(f"{value:.1f}" for value in record["thd_dbc"]) + " |")
    text += ["", "THD at 10 MHz (dBc) against the differential output swing (mVppd):", ""] + lines

    record = typ["records"]["spectrum"]
    lines = ["| Harmonic | " + " | ".join(f"{int(value)}" for value in record["harmonic"]) + " |",
             "|---|" + "---|" * len(record["harmonic"]),
             "| dBc | " + " | ".join(f"{value:.1f}" for value in record["dbc"]) + " |"]
    text += ["", f"The spectrum at 300 mVppd and 10 MHz, {typ['corner']}:", ""] + lines
    return text


def thinned(points, rows=24):
    """Every stride-th point and the last, so a long sweep fits in about rows + 1 lines."""
    if not points:
        raise DatasheetError("the model's linearity sweep is empty")
    stride = max(1, math.ceil((len(points) - 1) / rows))
    shown = points[::stride]
    if (len(points) - 1) % stride:
        shown.append(points[-1])
    return stride, shown


# document

INTRO = """\
hammock-gain is a fully differential programmable gain amplifier on IHP SG13G2 (sg13_lv devices). \
It is placed between the column read-out of an image sensor and the column ADC, and sets 0 to 10 dB \
of gain in 2 dB steps from five thermometer-coded pins. At 10 dB its bandwidth is at least 80 MHz \
into 0.5 pF on each output. A rising edge of en starts a calibration that trims the output offset \
with a 6-bit current DAC, a StrongARM latch and a successive-approximation controller, and done \
rises when the trim is found.

The input pair is degenerated by Rd, and NMOS mirrors copy its signal current into loads RL = Rd/2. \
Every gain block carries its full current at every code, because an unselected block keeps its gate \
on V_base, a signal-free replica of the mirror gate. The load current and the output common mode \
therefore stay put when the gain changes."""

CONDITIONS = """\
| Quantity | Value | Note |
|---|---|---|
| vdd | 1.08 to 1.32 V | |
| temperature | -20 to 85 C | |
| input common mode vicm | 0.30 V | reference input |
| output common mode vocm | 0.45 V | reference input |
| ibias | 10 uA | sunk from the ibias pin |
| clk | 50 MHz | needed only while cal is high |
| source | 50 ohm differential | 25 ohm a side |
| load | 0.5 pF | each output |

The pair's gates must sit low because the tail, the pair and the NMOS diode stack up from the \
diode's V_GS, so vicm is 0.30 V. en may rise no earlier than 2 us after vdd, ibias, vicm and vocm \
are valid, because the output common mode needs that long to settle before the search can use it."""

PINS = """\
| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| inp, inn | in | differential input |
| outp, outn | out | differential output |
| vicm | in | input common-mode reference, also shorts the inputs during calibration |
| vocm | in | output common-mode reference |
| ibias | in | 10 uA bias current |
| g1 .. g5 | in | thermometer gain code, g1 adds the first 2 dB and 11111 is 10 dB |
| cal | in | from the controller, shorts the inputs and clocks the latch |
| done | in | from the controller, calibration finished (moves the half-unit trim cell) |
| t0 .. t5 | in | trim code from the controller (a 1 steers that cell to outp, which lowers outp) |
| clk | in | latch clock |
| cmp | out | latch decision, 1 when outp is above outn |

The controller (rtl/hg_cal.sv) has the ports clk, rst_n, en and cmp in, and cal, trim[5:0] and done out."""


def write(arguments):
    corners = arguments.corners.split(",")
    for corner in corners:
        if not (Path(arguments.model) / f"{corner}.json").is_file():
            raise DatasheetError(f"{arguments.model}/{corner}.json is missing: run make model first, "
                                 "because the datasheet is never written without the model")
    models = {corner: measured(read_model, Path(arguments.model) / f"{corner}.json", corner)
              for corner in corners}
    model_time = max((Path(arguments.model) / f"{corner}.json").stat().st_mtime for corner in corners)
    model_time = datetime.datetime.fromtimestamp(model_time, datetime.timezone.utc)

    name = Path(arguments.config).stem
    pending = read_pending(arguments.pending)
    main_run = describe_run(arguments.run, arguments.config)
    core_run = None
    if Path(arguments.core_run, "report.json").is_file():
        core_run = describe_run(arguments.core_run, arguments.core_config)
    plots = Path(arguments.plots)
    plots.mkdir(parents=True, exist_ok=True)
    out = Path(arguments.out)

    def image(filename):
        return Path(os.path.relpath(plots / filename, out.parent)).as_posix()

    if not Path(arguments.layout_png).is_file():
        raise DatasheetError(f"{arguments.layout_png} is missing: run make layout-png")
    layout = Path(os.path.relpath(arguments.layout_png, out.parent)).as_posix()

    # runs
    runs = ["| Run | Command | Verdict | Written |", "|---|---|---|---|",
            f"| sign-off | `{main_run['command']}` | {main_run['verdict']} | {main_run['written']} |"]
    if core_run:
        runs.append(f"| core sign-off | `{core_run['command']}` | {core_run['verdict']} | "
                    f"{core_run['written']} |")
    runs.append(f"| curves | `{arguments.curves_command}` | | {folder_time(arguments.curves)} |")
    runs.append(f"| calibration record | `{arguments.cal_command}` | | {folder_time(arguments.cal)} |")
    runs.append(f"| latch decision noise | `{arguments.latchnoise_command}` | | "
                f"{folder_time(arguments.latchnoise)} |")
    runs.append(f"| model | `make model` | | {model_time:%Y-%m-%d %H:%M} UTC |")
    stale = []
    for label, run in [("sign-off", main_run), ("core sign-off", core_run)]:
        if run and run["changed"]:
            stale.append(f"The {label} run was made before these source files changed in the tree: "
                         + ", ".join(f"`{item}`" for item in run["changed"]) + ".")

    # rows
    rows = ["| Row | Limit | Worst | Where | Source | Run | Status |", "|---|---|---|---|---|---|---|"]
    rows += row_lines(arguments.config, arguments.run, "sign-off", pending, name)
    if core_run:
        rows += row_lines(arguments.core_config, arguments.core_run, "core sign-off", pending,
                          Path(arguments.core_config).stem)

    # untrimmed offset
    config_rows, _, _ = read_config(arguments.config)
    count = config_rows["offset_untrimmed"]["samples"]
    samples = untrimmed_samples(arguments.run, count)
    try:
        values = read_values(arguments.run)
    except TableError as error:
        raise DatasheetError(str(error)) from None
    sigma = next(iter(values["offset_untrimmed"].values()))[0]
    ratio = next(iter(values["trim_span"].values()))[0]
    if abs(statistics.stdev(samples.values()) - sigma) > 0.01 * sigma:
        raise DatasheetError(f"the trim samples give a sigma of {statistics.stdev(samples.values()):.3f} mV, "
                             f"the sign-off run {sigma:.3f} mV")
    mean = statistics.mean(samples.values())
    sample_lines = ["| Samples | " + " | ".join(str(k) for k in range(1, 11)) + " |",
                    "|---|" + "---|" * 10]
    for first in range(1, count + 1, 10):
        sample_lines.append(f"| {first} to {min(first + 9, count)} | " + " | ".join(
            f"{samples[k]:.2f}" for k in range(first, min(first + 10, count + 1))) + " |")

    # gain and settling
    gains, gain_lines = gain_table(arguments.run, corners)
    steps = {corner: max(abs(b - a - 2) for a, b in zip(gains[corner], gains[corner][1:]))
             for corner in corners}
    step_corner, step_worst = worst(steps)
    changes, ends, records, times = settling(arguments.run, arguments.config, corners)
    settle_lines = ["| Change | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    worst_by_change = {}
    for index in range(len(changes)):
        settle_lines.append(f"| {WALK[index]} to {WALK[index + 1]} at {changes[index] * 1e9:g} ns | "
                            + " | ".join(f"{times[index][corner] * 1e9:.2f}" for corner in corners)
                            + " |")
        corner, value = worst(times[index])
        worst_by_change[index] = (corner, value)
    slowest_index, (settle_corner, settle_worst) = max(
        worst_by_change.items(), key=lambda item: item[1][1])
    plot_step(records[settle_corner], changes[slowest_index], settle_corner, plots / "gain_step.png")

    # calibration
    cal_lines = ["| Corner | done after en (ns) | Trim code | Offset (mV) | done held after en falls |",
                 "|---|---|---|---|---|"]
    for corner in corners:
        figures = measured(read_printed, run_folder(arguments.run, "cal", corner) / "run.log",
                           ["done_ns", "trim_code", "offset_mv", "done_held"])
        cal_lines.append(f"| {corner} | {figures['done_ns']:.1f} | {int(figures['trim_code'])} | "
                         f"{figures['offset_mv']:.2f} | {'yes' if figures['done_held'] else 'no'} |")
    noise_figures, amplifier_source = latch_noise(arguments.latchnoise, corners)
    noise_corner, noise_worst = worst({corner: noise_figures[corner]["decision_noise_uv"]
                                       for corner in corners})
    noise_lines = ["| Corner | T_int (ns) | Latch density (nV/rtHz) | Latch (uV rms) | "
                   "Amplifier (uV rms) | Decision noise (uV rms) |", "|---|---|---|---|---|---|"]
    for corner in corners:
        figures = noise_figures[corner]
        noise_lines.append(f"| {corner} | {figures['t_int_ns']:.2f} | {figures['latch_density_nv']:.1f} | "
                           f"{figures['latch_noise_uv']:.0f} | {figures['amp_noise_uv']:.0f} | "
                           f"{figures['decision_noise_uv']:.0f} |")
    record_code = plot_calibration(run_folder(arguments.cal, "cal", "typ") / "cal.txt",
                                   plots / "calibration.png")

    # curves
    shown, bandwidth_table, _ = plot_gain(arguments.curves, corners, plots / "gain_response.png")
    noise_10mhz = plot_noise(arguments.curves, corners, plots / "input_noise.png")
    bandwidth_lines = ["| Code | " + " | ".join(shown) + " |", "|---|" + "---|" * len(shown)]
    for code in range(GAIN_CODES):
        bandwidth_lines.append(f"| {code} | " + " | ".join(
            f"{bandwidth_table[code][corner]:.1f}" for corner in shown) + " |")

    text = ["This file is generated by `make datasheet` (tools/datasheet.py) and is not edited by hand.",
            "", "# hammock-gain datasheet", "", INTRO, "",
            "Every figure below names the run that made it and its source: the extracted core "
            "(hg_core from its drawn layout, capacitance only, with every other block as its "
            "schematic), the schematic, or the Python model.", "",
            "\n".join(runs)]
    if stale:
        text += [""] + stale
    text += ["", "## Operating conditions", "", CONDITIONS, "", "## Pins", "", PINS,
             "", "## Results", "",
             "Each row of the sign-off configuration is listed with its limit and its worst figure "
             "over the corners or samples. The status words are this datasheet's: a pending row "
             "is still open in the project, with the reason given, and an unmet row missed its "
             "limit in the run named.", ""] + rows
    text += ["", "## Untrimmed offset", "",
             f"Before the calibration the differential output offset at the 10 dB code has a sigma "
             f"of {sigma:.2f} mV and a mean of {mean:.2f} mV over {count} mismatch samples at typ "
             f"(trim bench, sign-off run, extracted core). Over the trim DAC's half range that is a sigma of {ratio:.3f}, so "
             f"the DAC spans {1 / ratio:.1f} sigma. The samples, in mV:", ""] + sample_lines
    text += ["", "## Gain", "",
             "The gain at 1 MHz at each code, in dB, from the gain bench at each corner (sign-off "
             "run, extracted core). The spread is the largest less the smallest over the corners. "
             f"The largest step error is {step_worst:.3f} dB at {step_corner}.", ""] + gain_lines
    text += ["", "The -3 dB bandwidth at each code, in MHz, from the curves run (extracted core):",
             ""] + bandwidth_lines
    text += ["", "## Gain change", "",
             "The step bench walks the code from 0 to 5 and back with 50 mV DC at the input, one "
             "step every 20 ns. The settling time runs from the gain bit's edge until outp - outn "
             f"stays within {SETTLING_FRACTION:.0%} of the step of its final value, which is its "
             f"mean over the last {FINAL_FRACTION * (ends[0] - changes[0]) * 1e9:g} ns before the next change. "
             "The worst is "
             f"{settle_worst * 1e9:.2f} ns, at {settle_corner} on the change from code "
             f"{WALK[slowest_index]} to {WALK[slowest_index + 1]} (sign-off run, extracted core). "
             "Times in ns:", ""] + settle_lines
    text += ["", "## Calibration", "",
             "A rising edge of en raises cal, which shorts the inputs to vicm, selects every gain "
             "block and starts the latch clock. The controller loads trim with 100000 and waits "
             "four clock cycles for the amplifier to settle. It then spends two cycles on each bit "
             "from the MSB, one to settle the trial and one for the latch to decide, and keeps the "
             "bit if outp is still above outn. After bit 0 cal falls and done rises, and the "
             "half-unit trim cell moves. At 50 MHz this takes about 18 cycles. The trim and done "
             "hold after en falls, until rst_n or the next rising edge of en.", "",
             "The cal bench at each corner (sign-off run, extracted core):", ""] + cal_lines
    text += ["", "Each decision of the latch during the search carries noise, which adds to its "
             "0.91 mV sigma of offset (latch bench, 20 samples at typ, schematic). ngspice has no "
             "periodic noise analysis and its devices are silent in a transient, so this figure is "
             "an estimate from .noise (latch decision noise run). The latch alone (schematic) is "
             "held at the state that a transient shows halfway through its integration phase, and "
             "its input pair's white density S_v is averaged over the integration time T_int, "
             "which gives S_v / (2 T_int). The amplifier's own output noise in calibration (inputs "
             f"shorted, 10 dB code, {amplifier_source}) is weighted by the same average from 1 MHz "
             "up, and the two add in power. The largest is "
             f"{noise_worst:.0f} uV rms at {noise_corner}.", ""] + noise_lines
    text += ["", "## Model", "",
             "These figures come from the Python model (`make model`), which takes its parameters "
             "from block simulations at the same corner. Records too long for the transistor "
             "benches, the full linearity sweep, THD against swing and the spectrum, come from the "
             "model alone.", ""] + model_sections(models, corners)
    text += ["", "## Plots", "",
             f"The response at every code at {' and '.join(shown)} (curves run, extracted core):", "",
             f"![gain against frequency]({image('gain_response.png')})", "",
             f"The slowest gain change, code {WALK[slowest_index]} to {WALK[slowest_index + 1]} "
             f"at {settle_corner}, with the output common mode (sign-off run, extracted core):", "",
             f"![gain change]({image('gain_step.png')})", "",
             "The input-referred noise at the 10 dB code (curves run, extracted core). At 10 MHz "
             "it reads " + ", ".join(f"{noise_10mhz[corner]:.2f}" for corner in corners)
             + " nV/rtHz at " + ", ".join(corners) + ".", "",
             f"![input noise]({image('input_noise.png')})", "",
             "The calibration search at typ (calibration record run, extracted core). The gain pins "
             f"are at 0 dB until 500 ns and en falls at 600 ns. The search ends at code {record_code}.",
             "", f"![calibration]({image('calibration.png')})", "",
             "The drawn core (144 x 123 um), from `make layout-png`:", "",
             f"![hg_core layout]({layout})"]
    out.write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/hammock_gain.toml")
    parser.add_argument("--run", default="build/signoff/hammock_gain")
    parser.add_argument("--core-config", default="signoff/hg_core.toml")
    parser.add_argument("--core-run", default="build/signoff/hg_core")
    parser.add_argument("--model", default="build/model")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--curves", default="build/datasheet/curves")
    parser.add_argument("--curves-command", required=True)
    parser.add_argument("--cal", default="build/datasheet/cal")
    parser.add_argument("--cal-command", required=True)
    parser.add_argument("--latchnoise", default="build/datasheet/latchnoise")
    parser.add_argument("--latchnoise-command", required=True)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--layout-png", default="doc/hg_core_layout.png")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--out", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        write(arguments)
    except (DatasheetError, TableError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
