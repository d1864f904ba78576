"""Collect the model bench's records per corner and write doc/model.md."""

import argparse
import json
import math
import re
import shutil
import statistics
import sys
from pathlib import Path

from results_table import read_printed

VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SampleError(ValueError):
    pass


def read_samples(folder, bench, log_name, names):
    """Each mismatch sample's printed figures of one bench: [{name: value}].

    A sample that lacks a figure, or prints one that is not a finite number, is an error.
    """
    samples = []
    for path in sorted((Path(folder) / "spec" / bench).glob(f"*/{log_name}")):
        if "sample" not in path.parent.name and not re.search(r"\d+$", path.parent.name):
            continue
        values = {}
        for line in path.read_text(errors="replace").splitlines():
            match = VALUE_LINE.match(line)
            if match and match.group(1) in names:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SampleError(f"{path}: {match.group(1)} = {match.group(2)} is not a number") from None
                if not math.isfinite(values[match.group(1)]):
                    raise SampleError(f"{path}: {match.group(1)} is not finite")
        missing = [name for name in names if name not in values]
        if missing:
            raise SampleError(f"{path}: no {', '.join(missing)}")
        samples.append(values)
    return samples


def model_figure(record, key, corner):
    """One figure of a corner's model record, or SampleError when the record lacks it."""
    if key not in record:
        raise SampleError(f"the model record at {corner} has no {key}")
    return record[key]


def sigma(values):
    return statistics.stdev(values) if len(values) > 1 else math.nan


def number(value, digits=3):
    if value is None:
        return "no figure"
    value = float(value)
    return "no figure" if math.isnan(value) else f"{value:.{digits}f}"


TRIM_FIGURES = ["untrimmed_mv", "untrimmed_input_mv", "untrimmed_output_mv"]
OFFSET_ROWS = [
    ("total at 10 dB", "offset_sigma_mv", "untrimmed_mv"),
    ("input part at 10 dB", "offset_input_sigma_mv", "untrimmed_input_mv"),
    ("output part", "offset_output_sigma_mv", "untrimmed_output_mv"),
]


def offset_lines(record, trim_samples, model_command, bench_command):
    """The untrimmed offset's parts, model against the trim bench's samples, and the model's groups."""
    if len(trim_samples) < 2:
        raise SampleError(f"the trim bench gave {len(trim_samples)} mismatch samples, too few for a sigma")
    for key in ("offset_by_code", "offset_groups_mv", "offset_parts"):
        model_figure(record, key, "typ")
    lines = [f"The model's offsets come from `{model_command}` and the trim bench's from `{bench_command}`"
             f" ({len(trim_samples)} samples). The trim bench takes the output part in the null state,"
             " with every output gate on V_base, and the input part as the total at 10 dB less the"
             " output part.", "",
             "| Untrimmed offset | model sigma (mV) | trim bench sigma (mV) | trim bench figure |",
             "|---|---|---|---|"]
    for label, model_key, bench_key in OFFSET_ROWS:
        lines.append(f"| {label} | {number(model_figure(record, model_key, 'typ'), 2)} | "
                     f"{number(sigma([sample[bench_key] for sample in trim_samples]), 2)} | {bench_key} |")

    by_code = record["offset_by_code"]
    lines += ["", "The model's sigma of each part at every code (mV). The input part follows the gain and"
              " the output part stays put:", "",
              "| Code | input part | output part | total |", "|---|---|---|---|"]
    for index, code in enumerate(by_code["code"]):
        lines.append(f"| {code} | {number(by_code['input_mv'][index], 2)} | "
                     f"{number(by_code['output_mv'][index], 2)} | {number(by_code['total_mv'][index], 2)} |")

    part_of = {group: part for part, names in record["offset_parts"].items() for group in names}
    lines += ["", "| Offset group | part | model sigma at 10 dB (mV) |", "|---|---|---|"]
    for group, value in record["offset_groups_mv"].items():
        if group not in part_of:
            raise SampleError(f"the model record at typ puts offset group {group} in no part")
        lines.append(f"| {group} | {part_of[group]} | {number(value, 2)} |")
    return lines


def thd_lines(records):
    """THD at 300 mVppd by code and corner from the model records."""
    lines = ["| Code | " + " | ".join(records) + " |", "|---|" + "---|" * len(records)]
    columns = {}
    for corner, record in records.items():
        by_code = model_figure(record, "thd_by_code", corner)
        if by_code.get("code") != list(range(6)) or len(by_code.get("thd_dbc", [])) != 6:
            raise SampleError(f"the model record at {corner} has no THD for each of codes 0 to 5")
        columns[corner] = by_code["thd_dbc"]
    for code in range(6):
        lines.append(f"| {code} | " + " | ".join(number(columns[corner][code], 1) for corner in records) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--nominal", required=True, help="folder|log|status|command of the corner run")
    parser.add_argument("--mismatch", required=True, help="folder|log|status|command of the sampled run")
    parser.add_argument("--collect", required=True, help="folder for CORNER.json")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    nominal_folder, nominal_log, nominal_status, nominal_command = arguments.nominal.split("|")
    mismatch_folder, mismatch_log, mismatch_status, mismatch_command = arguments.mismatch.split("|")

    # records per corner
    records = {}
    failures = []
    for corner in corners:
        source = Path(nominal_folder) / "spec" / "model" / corner / "model.json"
        if not source.exists():
            failures.append(f"The model bench wrote no record at {corner}.")
            continue
        target = Path(arguments.collect) / f"{corner}.json"
        shutil.copyfile(source, target)
        records[corner] = json.loads(source.read_text())
    for status_file, command in ((nominal_status, nominal_command), (mismatch_status, mismatch_command)):
        status = Path(status_file).read_text().strip() if Path(status_file).exists() else "missing"
        if status != "0":
            failures.append(f"`{command}` ended with status {status}.")
    printed = read_printed(nominal_log, corners) if Path(nominal_log).exists() else {}

    gain_names = [f"gain_code{code}_db" for code in range(6)]
    gain_samples = []
    trim_samples = []
    for bench, log_name, names, target in (("gain", "post.log", gain_names, gain_samples),
                                           ("trim", "run.log", TRIM_FIGURES, trim_samples)):
        try:
            target += read_samples(mismatch_folder, bench, log_name, names)
        except SampleError as error:
            failures.append(f"{error}.")

    lines = [
        f"Generated by `make model` (tools/model_table.py) from `{nominal_command}` and `{mismatch_command}`."
        " Do not edit.",
        "",
        "# Model against transistors",
        "",
        "Every model figure comes from the model bench, whose parameters are block simulations at the"
        " same corner. The transistor gains come from the same bench's whole-amplifier run. Both use"
        " the extracted hg_core (capacitance only) and the schematics of the other blocks, as do the"
        " ac, noise, gain and trim benches quoted here.",
        "",
        "## Gain at 1 MHz",
        "",
        "| Code | " + " | ".join(f"{corner} model | {corner} transistors" for corner in records) + " |",
        "|---|" + "---|---|" * len(records),
    ]
    for code in range(6):
        cells = []
        for corner, record in records.items():
            cells += [number(record["gain_db"]["model"][code]), number(record["gain_db"]["transistors"][code])]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    cells = []
    for record in records.values():
        cells += [number(record["gain_error_db"], 4), ""]
    lines.append("| largest difference (dB) | " + " | ".join(cells) + " |")

    lines += ["", "## Other figures", "",
              "| Figure | " + " | ".join(records) + " |", "|---|" + "---|" * len(records)]

    def row(label, values):
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    def figures(key, digits):
        values = []
        for corner, record in records.items():
            try:
                values.append(number(model_figure(record, key, corner), digits))
            except SampleError as error:
                failures.append(f"{error}.")
                values.append("no figure")
        return values

    row("bandwidth at 10 dB, model (MHz)", [number(record["bw_mhz"], 1) for record in records.values()])
    row("bandwidth at 10 dB, ac bench (MHz)",
        [number(printed.get("ac", {}).get(corner, {}).get("bw_mhz"), 1) for corner in records])
    row("noise at 10 MHz, model (nV/rtHz)", [number(record["noise_nv"], 2) for record in records.values()])
    row("noise at 10 MHz, noise bench (nV/rtHz)",
        [number(printed.get("noise", {}).get(corner, {}).get("vn_nv"), 2) for corner in records])
    row("THD at 300 mVppd, worst code, model (dBc)", figures("thd_dbc", 1))
    row("code of that THD", figures("thd_code", 0))
    row("largest step sigma, model (dB)", [number(max(record["step_sigma_db"]), 4) for record in records.values()])
    row("untrimmed offset sigma at 10 dB, model (mV)", figures("offset_sigma_mv", 2))
    row("its input part at 10 dB, model (mV)", figures("offset_input_sigma_mv", 2))
    row("its output part, model (mV)", figures("offset_output_sigma_mv", 2))

    lines += ["", "The THD is memoryless: the model composes the DC transfers of the pair, the mirror and"
              " the output load at each code, so it holds at 10 MHz only as far as the poles leave the"
              " waveform alone. The output swing is the same at every code, so the input grows as the"
              " code falls and code 0 distorts most.", "",
              "## THD at 300 mVppd by code, model (dBc)", ""]
    try:
        lines += thd_lines(records)
    except SampleError as error:
        failures.append(f"{error}.")

    lines += ["", "## Noise by group at 10 MHz, model (nV/rtHz, input-referred, each group alone)", "",
              "| Group | " + " | ".join(records) + " |", "|---|" + "---|" * len(records)]
    groups = sorted({group for record in records.values() for group in record["noise_groups"]})
    for group in groups:
        row(group, [number(record["noise_groups"].get(group), 2) for record in records.values()])

    lines += ["", "## Mismatch at typ", ""]
    if "typ" not in records:
        failures.append("The model bench wrote no record at typ, so the mismatch tables are missing.")
    elif not gain_samples:
        failures.append("No mismatch samples of the gain bench were found at typ.")
    else:
        model_steps = records["typ"]["step_sigma_db"]
        lines += [f"The gain bench ran {len(gain_samples)} mismatch samples and the trim bench"
                  f" {len(trim_samples)}.", "",
                  "| Step | model sigma (dB) | gain bench sigma (dB) |", "|---|---|---|"]
        for step in range(1, 6):
            measured = sigma([sample[f"gain_code{step}_db"] - sample[f"gain_code{step - 1}_db"]
                              for sample in gain_samples])
            lines.append(f"| {step - 1} to {step} | {number(model_steps[step - 1], 4)} | {number(measured, 4)} |")
        lines += [""]
    if "typ" in records:
        try:
            lines += offset_lines(records["typ"], trim_samples, nominal_command, mismatch_command)
        except SampleError as error:
            failures.append(f"{error}.")

    if failures:
        lines += ["", "## Failures", ""] + [f"- {failure}" for failure in failures]
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
