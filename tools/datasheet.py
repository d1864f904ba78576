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
BLOCK_NAMES = {"hg_core": "core", "hg_pair": "pair", "hg_latch": "latch", "hg_trimdac": "trim DACs",
               "hg_cmfb": "CMFB", "hg_select": "select drivers"}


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


def extracted_label(cells):
    """'extracted core', or 'extracted core, pair and latch', in the order of BLOCK_NAMES."""
    unknown = [cell for cell in cells if cell not in BLOCK_NAMES]
    if unknown:
        raise DatasheetError(f"no short name for the drawn cell {unknown[0]}")
    names = [BLOCK_NAMES[cell] for cell in BLOCK_NAMES if cell in cells]
    if not names:
        return "schematic"
    if len(names) == 1:
        return f"extracted {names[0]}"
    return "extracted " + ", ".join(names[:-1]) + " and " + names[-1]


def row_source(row, benches, drawn):
    bench = row["figure"].split(".")[0]
    if bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[bench]
    if bench not in benches:
        raise DatasheetError(f"row {row['name']}: no bench {bench}")
    if "deck" not in benches[bench]:
        raise DatasheetError(f"row {row['name']}: bench {bench} has no deck to read")
    text = re.sub(r"\n\s*\+", " ", deck_cells(benches[bench]["deck"]))
    used = [cell for cell in drawn
            if re.search(rf"^\s*X\S*\s.*\s{cell}\s*$", text, re.IGNORECASE | re.MULTILINE)]
    return extracted_label(used)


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


def row_conditions(row_name, where):
    """A Results row's conditions: where signoff found its figure, and this datasheet's note if any."""
    if row_name in ROW_CONDITIONS:
        return f"{where}, {ROW_CONDITIONS[row_name]}"
    return where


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
            where = row_conditions(row_name, status["where"])
        source = row_source(row, benches, drawn)
        lines.append(f"| {row.get('about', row_name)} | {limit_text(row)} | {figure} | {where} | "
                     f"{source} | {run_label if figure else ''} | {status_text(row, status, reason)} |")
    return lines


# figures from the sign-off run

def sample_figures(run, bench, names, count, corner="typ", log="run.log"):
    """Each mismatch sample's printed figures of one bench, {sample: {name: value}}, samples 1 to count."""
    values = {}
    for folder in sorted((Path(run) / "spec" / bench).glob(f"{corner}_sample_*")):
        number = folder.name.rsplit("_", 1)[1]
        if not number.isdigit():
            raise DatasheetError(f"{folder}: not a numbered sample")
        values[int(number)] = measured(read_printed, folder / log, names)
    if sorted(values) != list(range(1, count + 1)):
        raise DatasheetError(f"{bench} bench: samples {sorted(values)}, expected 1 to {count}")
    return values


def sampled_row(config_rows, figure):
    """Name and sample count of the row that judges a bench figure over mismatch samples."""
    found = [(name, row) for name, row in config_rows.items() if row.get("figure") == figure]
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} rows judge {figure}, expected 1")
    name, row = found[0]
    if not isinstance(row.get("samples"), int) or row["samples"] < 2:
        raise DatasheetError(f"row {name} ({figure}) has no mismatch samples")
    return name, row["samples"]


def sample_table(values, digits=2, columns=10):
    """Samples in rows of ten."""
    count = len(values)
    lines = ["| Samples | " + " | ".join(str(k) for k in range(1, columns + 1)) + " |",
             "|---|" + "---|" * columns]
    for first in range(1, count + 1, columns):
        lines.append(f"| {first} to {min(first + columns - 1, count)} | " + " | ".join(
            f"{values[k]:.{digits}f}" for k in range(first, min(first + columns, count + 1))) + " |")
    return lines


UNTRIMMED_FIGURES = ["untrimmed_mv", "untrimmed_output_mv", "untrimmed_input_mv"]
# The trim bench's sigma of the untrimmed offset on the same 30 seeds with every drawn finger as its
# own instance, before parallel fingers were joined (note on what the benches cost, "Parallel fingers
# as one instance"): a second draw, set beside this run's sigma and the model's.
UNJOINED_UNTRIMMED_SIGMA_MV = 8.10
# Conditions added to a Results row whose figure is one draw of a sampled sigma
ROW_CONDITIONS = {"offset_untrimmed": "one draw, see Untrimmed offset"}
SEARCH_FIGURES = [f"offset_code{code}_mv" for code in range(GAIN_CODES)] + ["offset_codes_mv"]
CAL_FIGURES = ["done_ns", "offset_mv", "trim_code", "itrim_code", "done_held"]
# ngspice prints six significant digits, so a largest magnitude is checked to this much
PRINT_TOLERANCE = 1e-4
THD_LIMIT_DBC = -46


def search_offsets(run, count):
    """Offset at every code after both searches, by sample, with each sample's largest magnitude.

    The bench's own offset_codes_mv must be that largest magnitude.
    """
    samples = sample_figures(run, "search", SEARCH_FIGURES, count)
    lines = ["| Sample | " + " | ".join(f"code {code}" for code in range(GAIN_CODES)) + " | largest |",
             "|---|" + "---|" * (GAIN_CODES + 1)]
    largest = {}
    for sample, figures in sorted(samples.items()):
        offsets = [figures[f"offset_code{code}_mv"] for code in range(GAIN_CODES)]
        largest[sample] = max(abs(value) for value in offsets)
        if abs(largest[sample] - figures["offset_codes_mv"]) > PRINT_TOLERANCE * max(1.0, largest[sample]):
            raise DatasheetError(f"search bench, sample {sample}: offset_codes_mv = {figures['offset_codes_mv']}, "
                                 f"but the largest magnitude over the codes is {largest[sample]}")
        lines.append(f"| {sample} | " + " | ".join(f"{value:.2f}" for value in offsets)
                     + f" | {largest[sample]:.2f} |")
    by_code = {code: max(abs(figures[f"offset_code{code}_mv"]) for figures in samples.values())
               for code in range(GAIN_CODES)}
    return samples, largest, by_code, lines


def calibration_table(run, corners):
    figures = {corner: measured(read_printed, run_folder(run, "cal", corner) / "run.log", CAL_FIGURES)
               for corner in corners}
    lines = ["| Corner | done after en (ns) | Output trim code | Input trim code | Offset at 10 dB (mV) | "
             "done held after en falls |", "|---|---|---|---|---|---|"]
    for corner in corners:
        values = figures[corner]
        for name in ("trim_code", "itrim_code"):
            if values[name] != int(values[name]) or not 0 <= values[name] <= 63:
                raise DatasheetError(f"cal bench at {corner}: {name} = {values[name]} is not a 6-bit code")
        lines.append(f"| {corner} | {values['done_ns']:.1f} | {int(values['trim_code'])} | "
                     f"{int(values['itrim_code'])} | {values['offset_mv']:.2f} | "
                     f"{'yes' if values['done_held'] else 'no'} |")
    return figures, lines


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


def word(bits, threshold):
    """Code of six logic waveforms, MSB first."""
    return sum((bit > threshold).astype(int) << (len(bits) - 1 - index) for index, bit in enumerate(bits))


def first_edge(t, v, threshold, rising):
    """Time of the first crossing of threshold in the given direction."""
    above = v > threshold
    crossings = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if crossings.size == 0:
        raise DatasheetError(f"the calibration record has no {'rising' if rising else 'falling'} edge")
    return float(t[crossings[0] + 1])


def calibration_record(path):
    """The calibration transient: vd, cal, ocal, done, then t5..t0 and i5..i0, with both codes over time."""
    t, vectors = measured(read_wrdata, path, vectors=16)
    vdiff, cal, ocal, done = vectors[:4]
    threshold = np.max(done) / 2
    if not np.max(done) > 0:
        raise DatasheetError(f"{path}: done never rises")
    return {"t": t, "vdiff": vdiff, "cal": cal, "ocal": ocal, "done": done,
            "trim": word(vectors[4:10], threshold), "itrim": word(vectors[10:16], threshold),
            "ocal_falls": first_edge(t, ocal, threshold, rising=False),
            "done_rises": first_edge(t, done, threshold, rising=True)}


def plot_calibration(record, path):
    t = record["t"] * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(t, record["vdiff"] * 1e3)
    axes[0].set_ylabel("outp - outn (mV)")
    axes[1].step(t, record["trim"], where="post", color="C2", label="output DAC")
    axes[1].step(t, record["itrim"], where="post", color="C3", label="input DAC")
    axes[1].set_ylabel("trim code")
    axes[1].legend(fontsize=8)
    for name in ("cal", "ocal", "done"):
        axes[2].plot(t, record[name], label=name)
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (ns), typ")
    axes[2].legend(fontsize=8)
    for item in axes:
        item.grid(True, alpha=0.3)
    save(figure, path)


# latch decision noise

LATCH_NOISE_FIGURES = ["t_int_ns", "latch_density_nv", "latch_noise_uv", "amp_noise_uv",
                       "decision_noise_uv"]


def extracted_in_run(folder):
    """The cells that a bench run simulated from their extraction, from its netlists folder."""
    names = [path.name for path in (Path(folder) / "netlists").glob("*.spice")]
    if not names:
        raise DatasheetError(f"{folder}/netlists holds no netlist")
    if not any(name.startswith("hg_core.") for name in names):
        raise DatasheetError(f"{folder}/netlists has no hg_core")
    return [name.split(".")[0] for name in names if ".schematic." not in name]


def netlist_source(folder):
    """The source of a bench run, from its netlists folder."""
    return extracted_label(extracted_in_run(folder))


def latch_sigma(block_runs):
    """The latch's offset sigma, its unit and where, from its own configuration's sign-off run."""
    for block, config, folder, _ in block_runs:
        if block != "hg_latch":
            continue
        rows, _, _ = read_config(config)
        if "latch_offset" not in rows:
            raise DatasheetError(f"{config} has no row latch_offset")
        try:
            status = read_statuses(folder, rows).get("latch_offset")
        except TableError as error:
            raise DatasheetError(str(error)) from None
        if status is None or not status["worst"]:
            raise DatasheetError(f"{folder} has no figure for latch_offset")
        return f"{status['worst']} {status['unit']}".strip()
    raise DatasheetError("no sign-off run of hg_latch")


def latch_noise(folder, corners):
    """Decision-noise figures by corner from the latchnoise runs' post logs, and the run's source."""
    figures = {corner: measured(read_printed, run_folder(folder, "latchnoise", corner) / "post.log",
                                LATCH_NOISE_FIGURES)
               for corner in corners}
    return figures, netlist_source(folder)


# model

MODEL_PART_NUMBERS = ["offset_input_sigma_mv", "offset_output_sigma_mv"]
MODEL_BY_CODE = {
    "offset_by_code": ["input_mv", "output_mv", "total_mv"],
    "thd_by_code": ["thd_dbc", "input_peak_mv", "hd2_dbc", "hd3_dbc"],
}


def read_model_parts(path, corner):
    """The offset's two parts and the THD at every code from one corner's model file.

    thd_dbc must be the worst of the codes and thd_code that code.
    """
    try:
        model = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None

    def fail(message):
        raise DatasheetError(f"{path}: {message}")

    def number(value, name):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{name} is not a finite number")
        return float(value)

    if not isinstance(model, dict):
        fail("not an object")
    if model.get("corner") != corner:
        fail(f"corner is {model.get('corner')!r}, not {corner!r}")
    parts = {}
    for key in MODEL_PART_NUMBERS + ["thd_dbc", "thd_code"] + list(MODEL_BY_CODE):
        if key not in model:
            fail(f"no {key}")
    for key in MODEL_PART_NUMBERS + ["thd_dbc"]:
        parts[key] = number(model[key], key)
    for key, columns in MODEL_BY_CODE.items():
        record = model[key]
        if not isinstance(record, dict) or record.get("code") != list(range(GAIN_CODES)):
            fail(f"{key} is not given for codes 0 to {GAIN_CODES - 1}")
        parts[key] = {}
        for column in columns:
            values = record.get(column)
            if not isinstance(values, list) or len(values) != GAIN_CODES:
                fail(f"{key}.{column} is not a list of {GAIN_CODES} numbers")
            parts[key][column] = [number(value, f"{key}.{column}[{index}]") for index, value in enumerate(values)]
    thds = parts["thd_by_code"]["thd_dbc"]
    worst_code = int(np.argmax(thds))
    if model["thd_code"] != worst_code or abs(parts["thd_dbc"] - thds[worst_code]) > 1e-9:
        fail(f"thd_dbc is {parts['thd_dbc']} at code {model['thd_code']}, "
             f"but the worst code is {worst_code} at {thds[worst_code]}")
    parts["thd_code"] = worst_code
    return parts


def thd_code_lines(models, corners):
    """THD at 300 mVppd by code and corner, with the input peak that each code needs at the first corner."""
    first = corners[0]
    lines = ["| Code | differential input peak at " + first + " (mV) | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for code in range(GAIN_CODES):
        lines.append(f"| {code} ({2 * code} dB) | {models[first]['thd_by_code']['input_peak_mv'][code]:.1f} | "
                     + " | ".join(f"{models[corner]['thd_by_code']['thd_dbc'][code]:.1f}" for corner in corners)
                     + " |")
    return lines


def plot_thd(models, corners, limit, path):
    figure, axes = plt.subplots(figsize=(7, 3.5))
    for corner in corners:
        axes.plot(range(GAIN_CODES), models[corner]["thd_by_code"]["thd_dbc"], "o-", label=corner)
    axes.axhline(limit, color="k", linestyle="--", linewidth=1, label=f"{limit:g} dBc (stretch)")
    axes.set_xlabel("gain code (2 dB a code)")
    axes.set_ylabel("THD at 300 mVppd, 10 MHz (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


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
                               ("untrimmed offset at 10 dB, sigma (mV)", "offset_sigma_mv", 2),
                               ("its input part at 10 dB, sigma (mV)", "offset_input_sigma_mv", 2),
                               ("its output part, sigma (mV)", "offset_output_sigma_mv", 2),
                               ("THD at 10 MHz, 300 mVppd, worst code (dBc)", "thd_dbc", 1),
                               ("code of that THD", "thd_code", 0)]:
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
    text += ["", "The output swing is the same at every code, so the input grows as the code falls. THD at "
             "10 MHz and 300 mVppd at each code (dBc), with the input that each code needs:", ""]
    text += thd_code_lines(models, corners)
    by_code = typ["offset_by_code"]
    lines = ["| Code | input part | output part | total |", "|---|---|---|---|"]
    for code in range(GAIN_CODES):
        lines.append(f"| {code} | {by_code['input_mv'][code]:.2f} | {by_code['output_mv'][code]:.2f} | "
                     f"{by_code['total_mv'][code]:.2f} |")
    text += ["", "The untrimmed offset has two parts. The input part (pair, tails and diodes) moves the diode "
             "nodes apart and reaches the outputs through every live finger, so it follows the gain. The "
             "output part (the output devices and RL) is the same at every code. The model's sigma of each "
             f"at {typ['corner']} (mV):", ""] + lines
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
    text += ["", "THD at 10 MHz (dBc) against the differential output swing (mVppd) at the 10 dB code:",
             ""] + lines

    record = typ["records"]["spectrum"]
    lines = ["| Harmonic | " + " | ".join(f"{int(value)}" for value in record["harmonic"]) + " |",
             "|---|" + "---|" * len(record["harmonic"]),
             "| dBc | " + " | ".join(f"{value:.1f}" for value in record["dbc"]) + " |"]
    text += ["", f"The spectrum at 300 mVppd and 10 MHz at the 10 dB code, {typ['corner']}:", ""] + lines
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


# sections

def untrimmed_section(run, config_rows, values, model):
    """The untrimmed offset's samples, and its two parts beside the model's sigmas."""
    _, count = sampled_row(config_rows, "trim.untrimmed_mv")
    samples = sample_figures(run, "trim", UNTRIMMED_FIGURES, count)
    for sample, figures in samples.items():
        difference = figures["untrimmed_mv"] - figures["untrimmed_output_mv"]
        if abs(figures["untrimmed_input_mv"] - difference) > PRINT_TOLERANCE * max(1.0, abs(difference)):
            raise DatasheetError(f"trim bench, sample {sample}: untrimmed_input_mv = "
                                 f"{figures['untrimmed_input_mv']} is not untrimmed_mv less "
                                 f"untrimmed_output_mv ({difference})")
    totals = {sample: figures["untrimmed_mv"] for sample, figures in samples.items()}
    if "offset_untrimmed" not in values or "trim_span" not in values:
        raise DatasheetError("the sign-off run has no figure of offset_untrimmed or trim_span")
    sigma = next(iter(values["offset_untrimmed"].values()))[0]
    ratio = next(iter(values["trim_span"].values()))[0]
    if abs(statistics.stdev(totals.values()) - sigma) > 0.01 * sigma:
        raise DatasheetError(f"the trim samples give a sigma of {statistics.stdev(totals.values()):.3f} mV, "
                             f"the sign-off run {sigma:.3f} mV")
    # the trim DAC's half range in mV, and the sigmas that it spans with this draw and the unjoined one
    half_range = sigma / ratio
    span_unjoined = half_range / UNJOINED_UNTRIMMED_SIGMA_MV
    span_low, span_high = sorted([1 / ratio, span_unjoined])
    parts = ["| Figure | trim bench sigma (mV) | trim bench mean (mV) | model sigma (mV) |",
             "|---|---|---|---|"]
    for label, name, key in [("total at 10 dB", "untrimmed_mv", "offset_sigma_mv"),
                             ("output part, null state", "untrimmed_output_mv", "offset_output_sigma_mv"),
                             ("input part at 10 dB", "untrimmed_input_mv", "offset_input_sigma_mv")]:
        column = [figures[name] for figures in samples.values()]
        parts.append(f"| {label} ({name}) | {statistics.stdev(column):.2f} | {statistics.mean(column):.2f} | "
                     f"{model[key]:.2f} |")
    return ["## Untrimmed offset", "",
            f"Before the calibration the differential output offset at the 10 dB code has a sigma of "
            f"{sigma:.2f} mV and a mean of {statistics.mean(totals.values()):.2f} mV over {count} mismatch "
            f"samples at typ (trim bench, sign-off run). The {count}-sample sigma moves with the draw: the "
            f"same bench gave {UNJOINED_UNTRIMMED_SIGMA_MV:.2f} mV on the same seeds before parallel fingers "
            f"were joined, and the model gives {model['offset_sigma_mv']:.2f} mV. Over the output trim DAC's "
            f"half range this run's sigma is {ratio:.3f}, so that DAC spans {span_low:.1f} to "
            f"{span_high:.1f} sigma ({span_unjoined:.1f} with the {UNJOINED_UNTRIMMED_SIGMA_MV:.2f} mV "
            f"draw). The samples, in mV:", ""] \
        + sample_table(totals) + [
            "", "The offset has two parts. The output part is the output devices' and RL's own, and the "
            "trim bench takes it in the null state, with every output gate on V_base. The input part, from "
            "the pair, its tails and the diodes, is the total at 10 dB less the output part. It reaches the "
            "outputs through every live finger, so it follows the gain code, while the output part is the "
            "same at every code. The model's sigmas are at typ (`make model`):", ""] + parts


def calibration_section(run, config_rows, corners):
    """The cal bench at each corner and the offset at every code after the search bench's two searches."""
    _, cal_lines = calibration_table(run, corners)
    _, count = sampled_row(config_rows, "search.offset_codes_mv")
    _, largest, by_code, search_lines = search_offsets(run, count)
    worst_sample, worst_offset = worst(largest)
    lines = [
        "## Calibration", "",
        "A rising edge of en raises cal and ocal and loads both trim words with 100000. cal shorts the "
        "inputs to vicm, selects every gain block and starts the latch clock. While ocal is high every "
        "output gate sits on V_base (the null state), so the outputs show only the offset of the output "
        "devices and RL. Once the amplifier has settled, the controller searches the output DAC (t0 .. t5) "
        "in this state, one bit at a time from the MSB, and keeps a bit if outp is still above outn. Then "
        "ocal falls. The output DAC's half-unit cell moves to outp, and the gain blocks and the unit "
        "rejoin the live diode nodes at the 10 dB code. The controller searches the input DAC (i0 .. i5) "
        "the same way at 10 dB, so that search takes in the output half code. After its last bit cal "
        "falls, done rises and the input DAC's half-unit cell moves. Both words and done hold after en "
        "falls, until rst_n or the next rising edge of en.", "",
        "The cal bench at each corner (sign-off run), with the offset read at the 10 dB code:", ""]
    lines += cal_lines
    lines += [
        "", "The input DAC's step at the output follows the code as the input part of the offset does, "
        "so the two searches trim the offset at every code, not at 10 dB alone. The search bench runs both "
        f"searches on transistors in each of {count} mismatch samples at typ and then gives the offset at "
        f"every code (sign-off run, mV). The largest magnitude is {worst_offset:.2f} mV, in sample "
        f"{worst_sample}, and by code it is " + ", ".join(f"{by_code[code]:.2f}" for code in range(GAIN_CODES))
        + " mV at codes 0 to 5.", ""]
    return lines + search_lines


def common_mode_section(run, config_rows):
    """The cm bench's settled output common mode against vocm over its mismatch samples."""
    row, count = sampled_row(config_rows, "cm.cm_error_mv")
    samples = {sample: figures["cm_error_mv"]
               for sample, figures in sample_figures(run, "cm", ["cm_error_mv"], count).items()}
    worst_sample, _ = worst({sample: abs(value) for sample, value in samples.items()})
    return ["## Output common mode", "",
            "The common-mode loop holds a replica node at vocm, so the outputs sit at vocm only as far as "
            "the V_base and sense replicas match the live array. The cm bench reads the settled output "
            "common mode against vocm from an operating point at the 10 dB code, in each of "
            f"{count} mismatch samples at typ (sign-off run, row {row}). The mean is "
            f"{statistics.mean(samples.values()):.2f} mV, the sigma {statistics.stdev(samples.values()):.2f} mV "
            f"and the largest {samples[worst_sample]:.2f} mV, in sample {worst_sample}. The samples, in mV:", ""] \
        + sample_table(samples)


# document

INTRO = """\
hammock-gain is a fully differential programmable gain amplifier on IHP SG13G2 (sg13_lv devices). \
It is placed between the column read-out of an image sensor and the column ADC, and sets 0 to 10 dB \
of gain in 2 dB steps from five thermometer-coded pins. At 10 dB its bandwidth is at least 80 MHz \
into 0.5 pF on each output. A rising edge of en starts a calibration that trims the output offset \
in two parts, with a StrongARM latch, a successive-approximation controller and two 6-bit current \
DACs: one at the outputs, and one into the diode nodes whose step follows the gain code. done rises \
when both trims are found.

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
| cal | in | from the controller, shorts the inputs, selects every gain block and clocks the latch |
| ocal | in | from the controller, high through the output DAC's search: every output gate on V_base (the null state) and the output DAC's half-unit cell on outn |
| done | in | from the controller, calibration finished (moves the input DAC's half-unit cell) |
| t0 .. t5 | in | output trim code from the controller (a 1 steers that cell to outp, which lowers outp) |
| i0 .. i5 | in | input trim code from the controller (a 1 steers that cell to the diode node dn, which raises outn) |
| clk | in | latch clock |
| cmp | out | latch decision, 1 when outp is above outn |

The calibration controller drives cal, ocal, done, t0 .. t5 and i0 .. i5 from clk, rst_n, en and cmp."""


def write(arguments):
    corners = arguments.corners.split(",")
    for corner in corners:
        if not (Path(arguments.model) / f"{corner}.json").is_file():
            raise DatasheetError(f"{arguments.model}/{corner}.json is missing: run make model first, "
                                 "because the datasheet is never written without the model")
    models = {corner: measured(read_model, Path(arguments.model) / f"{corner}.json", corner)
              for corner in corners}
    for corner in corners:
        models[corner].update(read_model_parts(Path(arguments.model) / f"{corner}.json", corner))
    model_time = max((Path(arguments.model) / f"{corner}.json").stat().st_mtime for corner in corners)
    model_time = datetime.datetime.fromtimestamp(model_time, datetime.timezone.utc)

    name = Path(arguments.config).stem
    pending = read_pending(arguments.pending)
    main_run = describe_run(arguments.run, arguments.config)
    drawn = drawn_cells(arguments.config)
    main_source = extracted_label(drawn)
    block_runs = []
    for config in arguments.block_config:
        block = Path(config).stem
        folder = Path(arguments.runs) / block
        if not (folder / "report.json").is_file():
            raise DatasheetError(f"no report in {folder}, run signoff run {config} first")
        block_runs.append((block, config, folder, describe_run(folder, config)))
    plots = Path(arguments.plots)
    plots.mkdir(parents=True, exist_ok=True)
    out = Path(arguments.out)

    def image(filename):
        return Path(os.path.relpath(plots / filename, out.parent)).as_posix()

    pictures = []
    for cell in drawn:
        png = Path(arguments.layout_png.format(cell=cell))
        if not png.is_file():
            raise DatasheetError(f"{png} is missing: run make layout-png")
        pictures.append((cell, Path(os.path.relpath(png, out.parent)).as_posix()))

    # runs
    runs = ["| Run | Command | Verdict | Written |", "|---|---|---|---|",
            f"| sign-off | `{main_run['command']}` | {main_run['verdict']} | {main_run['written']} |"]
    for block, _, _, run in block_runs:
        runs.append(f"| {block} sign-off | `{run['command']}` | {run['verdict']} | {run['written']} |")
    runs.append(f"| curves | `{arguments.curves_command}` | | {folder_time(arguments.curves)} |")
    runs.append(f"| calibration record | `{arguments.cal_command}` | | {folder_time(arguments.cal)} |")
    runs.append(f"| latch decision noise | `{arguments.latchnoise_command}` | | "
                f"{folder_time(arguments.latchnoise)} |")
    runs.append(f"| model | `make model` | | {model_time:%Y-%m-%d %H:%M} UTC |")
    stale = []
    for label, run in [("sign-off", main_run)] + [(f"{block} sign-off", run) for block, _, _, run in block_runs]:
        if run["changed"]:
            stale.append(f"The {label} run was made before these source files changed in the tree: "
                         + ", ".join(f"`{item}`" for item in run["changed"]) + ".")

    # rows
    rows = ["| Row | Limit | Worst | Where | Source | Run | Status |", "|---|---|---|---|---|---|---|"]
    rows += row_lines(arguments.config, arguments.run, "sign-off", pending, name)
    for block, config, folder, _ in block_runs:
        rows += row_lines(config, folder, f"{block} sign-off", pending, block)

    # offsets and common mode
    config_rows, _, _ = read_config(arguments.config)
    try:
        values = read_values(arguments.run)
    except TableError as error:
        raise DatasheetError(str(error)) from None
    typ = "typ" if "typ" in models else corners[0]
    untrimmed_lines = untrimmed_section(arguments.run, config_rows, values, models[typ])
    common_mode_lines = common_mode_section(arguments.run, config_rows)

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
    calibration_lines = calibration_section(arguments.run, config_rows, corners)
    noise_figures, amplifier_source = latch_noise(arguments.latchnoise, corners)
    noise_cells = extracted_in_run(arguments.latchnoise)
    noise_corner, noise_worst = worst({corner: noise_figures[corner]["decision_noise_uv"]
                                       for corner in corners})
    noise_lines = ["| Corner | T_int (ns) | Latch density (nV/rtHz) | Latch (uV rms) | "
                   "Amplifier (uV rms) | Decision noise (uV rms) |", "|---|---|---|---|---|---|"]
    for corner in corners:
        figures = noise_figures[corner]
        noise_lines.append(f"| {corner} | {figures['t_int_ns']:.2f} | {figures['latch_density_nv']:.1f} | "
                           f"{figures['latch_noise_uv']:.0f} | {figures['amp_noise_uv']:.0f} | "
                           f"{figures['decision_noise_uv']:.0f} |")
    record = calibration_record(run_folder(arguments.cal, "cal", "typ") / "cal.txt")
    plot_calibration(record, plots / "calibration.png")
    plot_thd(models, corners, THD_LIMIT_DBC, plots / "thd_by_code.png")

    # curves
    shown, bandwidth_table, _ = plot_gain(arguments.curves, corners, plots / "gain_response.png")
    noise_10mhz = plot_noise(arguments.curves, corners, plots / "input_noise.png")
    bandwidth_lines = ["| Code | " + " | ".join(shown) + " |", "|---|" + "---|" * len(shown)]
    for code in range(GAIN_CODES):
        bandwidth_lines.append(f"| {code} | " + " | ".join(
            f"{bandwidth_table[code][corner]:.1f}" for corner in shown) + " |")

    text = ["This file is generated by `make datasheet` (tools/datasheet.py) and is not edited by hand.",
            "", "# hammock-gain datasheet", "", INTRO, "",
            "Every figure below names the run that made it and its source: the extracted blocks "
            f"({', '.join(drawn)} from their drawn layouts, capacitance only, with every other block as "
            "its schematic), the schematic, or the Python model. In the whole amplifier's runs each drawn "
            "block is simulated less its dummy devices, and with the fingers that share all four nets and "
            "their size as one instance with the kit's multiplier m, which keeps the nominal figures and "
            "draws the width and length offsets once for such an instance (note on what the benches cost).", "",
            "\n".join(runs)]
    if stale:
        text += [""] + stale
    text += ["", "## Operating conditions", "", CONDITIONS, "", "## Pins", "", PINS,
             "", "## Results", "",
             "Each row of the sign-off configuration is listed with its limit and its worst figure "
             "over the corners or samples. The status words are this datasheet's: a pending row "
             "is still open in the project, with the reason given, and an unmet row missed its "
             "limit in the run named.", ""] + rows
    text += [""] + untrimmed_lines
    text += ["", "## Gain", "",
             "The gain at 1 MHz at each code, in dB, from the gain bench at each corner (sign-off "
             f"run, {main_source}). The spread is the largest less the smallest over the corners. "
             f"The largest step error is {step_worst:.3f} dB at {step_corner}.", ""] + gain_lines
    text += ["", f"The -3 dB bandwidth at each code, in MHz, from the curves run ({main_source}):",
             ""] + bandwidth_lines
    text += ["", "## Gain change", "",
             "The step bench walks the code from 0 to 5 and back with 50 mV DC at the input, one "
             "step every 20 ns. The settling time runs from the gain bit's edge until outp - outn "
             f"stays within {SETTLING_FRACTION:.0%} of the step of its final value, which is its "
             f"mean over the last {FINAL_FRACTION * (ends[0] - changes[0]) * 1e9:g} ns before the next change. "
             "The worst is "
             f"{settle_worst * 1e9:.2f} ns, at {settle_corner} on the change from code "
             f"{WALK[slowest_index]} to {WALK[slowest_index + 1]} (sign-off run, {main_source}). "
             "Times in ns:", ""] + settle_lines
    text += [""] + calibration_lines
    text += ["", "Each decision of the latch during the search carries noise, which adds to its "
             f"{latch_sigma(block_runs)} sigma of offset (latch bench, 20 samples at typ, "
             f"{'extracted latch' if 'hg_latch' in drawn else 'schematic'}, hg_latch sign-off run). "
             "ngspice has no periodic noise analysis and its devices are silent in a transient, so "
             "this figure is an estimate from .noise (latch decision noise run). The latch alone "
             f"({'extracted' if 'hg_latch' in noise_cells else 'schematic'}) is "
             "held at the state that a transient shows halfway through its integration phase, and "
             "its input pair's white density S_v is averaged over the integration time T_int, "
             "which gives S_v / (2 T_int). The amplifier's own output noise in calibration (inputs "
             f"shorted, 10 dB code, {amplifier_source}) is weighted by the same average from 1 MHz "
             "up, and the two add in power. The largest is "
             f"{noise_worst:.0f} uV rms at {noise_corner}.", ""] + noise_lines
    text += [""] + common_mode_lines
    text += ["", "## Model", "",
             "These figures come from the Python model (`make model`), which takes its parameters "
             "from block simulations at the same corner. Records too long for the transistor "
             "benches, the full linearity sweep, THD against swing and the spectrum, come from the "
             "model alone.", ""] + model_sections(models, corners)
    text += ["", "## Plots", "",
             f"The response at every code at {' and '.join(shown)} (curves run, {main_source}):", "",
             f"![gain against frequency]({image('gain_response.png')})", "",
             f"The slowest gain change, code {WALK[slowest_index]} to {WALK[slowest_index + 1]} "
             f"at {settle_corner}, with the output common mode (sign-off run, {main_source}):", "",
             f"![gain change]({image('gain_step.png')})", "",
             f"The input-referred noise at the 10 dB code (curves run, {main_source}). At 10 MHz "
             "it reads " + ", ".join(f"{noise_10mhz[corner]:.2f}" for corner in corners)
             + " nV/rtHz at " + ", ".join(corners) + ".", "",
             f"![input noise]({image('input_noise.png')})", "",
             "The calibration at typ (calibration record run). ocal falls at "
             f"{record['ocal_falls'] * 1e9:.0f} ns and done rises at {record['done_rises'] * 1e9:.0f} ns. "
             f"The searches end at output code {int(record['trim'][-1])} and input code "
             f"{int(record['itrim'][-1])}.",
             "", f"![calibration]({image('calibration.png')})", "",
             "THD at 10 MHz and 300 mVppd against the gain code, from the model at each corner. The "
             f"dashed line is the stretch row's {THD_LIMIT_DBC:g} dBc:", "",
             f"![THD against code]({image('thd_by_code.png')})", "",
             "The drawn blocks, from `make layout-png`, each captioned with its size:"]
    for cell, picture in pictures:
        text += ["", f"![{cell} layout]({picture})"]
    out.write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/hammock_gain.toml")
    parser.add_argument("--run", default="build/signoff/hammock_gain")
    parser.add_argument("--block-config", nargs="*",
                        default=sorted(str(path) for path in Path("signoff").glob("hg_*.toml")
                                       if not path.name.endswith(".limits.toml")))
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--model", default="build/model")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--curves", default="build/datasheet/curves")
    parser.add_argument("--curves-command", required=True)
    parser.add_argument("--cal", default="build/datasheet/cal")
    parser.add_argument("--cal-command", required=True)
    parser.add_argument("--latchnoise", default="build/datasheet/latchnoise")
    parser.add_argument("--latchnoise-command", required=True)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--layout-png", default="doc/{cell}_layout.png")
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
