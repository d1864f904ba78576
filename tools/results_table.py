"""Write a markdown table of sign-off results from one or more `signoff sim` runs."""

import argparse
import csv
import datetime
import re
import sys
import tomllib
from pathlib import Path

# printed figures shown for benches that no nominal row judges, in this order
BENCH_FIGURES = {
    "gain": ["gain_code0_db", "gain_code5_db", "step_error_db"],
    "ac": ["gain_db", "bw_mhz", "peaking_db"],
    "noise": ["vn_nv"],
    "power": ["power_mw"],
    "step": ["overshoot_mv", "pair_vsd_min_v"],
    "trim": ["untrimmed_mv", "untrimmed_output_mv", "untrimmed_input_mv", "trim_half_range_mv", "offset_ratio"],
    "search": ["trim_code", "itrim_code", "decision_disagreements", "residual_before_mv", "offset_mv",
               "offset_codes_mv"],
    "cm": ["cm_error_mv"],
    "loop": ["phase_margin_deg", "unity_gain_mhz", "dc_loop_gain_db", "vc_v"],
    "startup": ["settle_us", "cm_error_mv", "vc_v"],
    "cal": ["done_ns", "offset_mv", "trim_code", "itrim_code", "done_held"],
    "run": ["done_ns", "step_error_db", "trim_before_en"],
    "latch": ["offset_mv", "hysteresis_mv"],
    "fullscale": ["gain_small_db", "compression_db", "pair_vsd_min_v", "tail_vsd_min_v"],
}

NOMINAL_LINE = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")
ROW_LINE = re.compile(r"^row (\w+), (.+)$")


class TableError(Exception):
    pass


def read_files(config):
    """Parsed contents of a configuration and every file it includes, each include before its includer."""
    files = []
    seen = set()

    def visit(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            visit(Path(name))
        files.append(data)

    visit(Path(config))
    return files


def read_config(config):
    """Rows, corners and drawn cells of a configuration and the files it includes, by name."""
    rows = {}
    corners = {}
    drawn = []
    for data in read_files(config):
        for row in data.get("spec", []):
            rows[row["name"]] = row
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        drawn.extend(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))
    return rows, corners, drawn


def read_values(folder):
    """Figures of values.csv as {row: {where: (value, unit, netlist)}}."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    values = {}
    for record in records:
        try:
            value = float(record["value"])
            values.setdefault(record["row"], {})[record["where"]] = (
                value, record["unit"], record["netlist"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}: unreadable record {record}") from None
    return values


def read_statuses(folder, rows):
    """Limit and status of each row in table.md, matched to its row by the row's about."""
    path = Path(folder) / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    by_about = {row.get("about", name): name for name, row in rows.items()}
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: unreadable line {line!r}")
        about, limit, worst, unit, where, least, greatest, status = cells
        if about not in by_about:
            raise TableError(f"{path}: no row is about {about!r}")
        statuses[by_about[about]] = {"limit": limit, "worst": worst, "unit": unit, "where": where,
                                     "least": least, "greatest": greatest, "status": status}
    return statuses


def read_printed(log, corners):
    """Figures that each bench printed at nominal devices, as {bench: {corner: {name: text}}}."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{log}: {error}") from None
    printed = {}
    for line in lines:
        match = NOMINAL_LINE.match(line)
        if not match or match.group(2) not in corners:
            continue
        bench, corner, figures = match.groups()
        pairs = dict(item.split("=", 1) for item in figures.split(", "))
        printed.setdefault(bench, {})[corner] = pairs
    return printed


def describe(status):
    if status is None:
        return "no status"
    if not status["worst"]:
        return status["status"]
    unit = f" {status['unit']}" if status["unit"] else ""
    return f"{status['status']}, worst {status['worst']}{unit} at {status['where']}"


def with_unit(limit, unit):
    return f"{limit} {unit}" if unit and limit != "no limit" else limit


def met(status):
    return status is not None and status["status"].startswith(("met", "measured"))


def read_verdicts(log):
    """signoff's own line on each row in a run's log, by row."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{log}: {error}") from None
    return {match.group(1): match.group(2) for match in map(ROW_LINE.match, lines) if match}


def format_value(value):
    return f"{value:.4g}"


def row_table(names, rows, values, statuses, corners):
    lines = ["| Row | Limit | Specified at | " + " | ".join(corners) + " | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    missing = []
    for name in names:
        row = rows[name]
        status = statuses.get(name)
        figures = values.get(name, {})
        cells = []
        for corner in corners:
            if corner in figures:
                value, unit, _ = figures[corner]
                cells.append(format_value(value))
            else:
                cells.append("no figure")
                if met(status):
                    missing.append(f"{name} at {corner}")
        specified = ", ".join(row.get("corners", [])) or "every corner"
        limit = with_unit(status["limit"], row.get("unit", "")) if status else "no limit found"
        lines.append(f"| {name} | {limit} | {specified} | " + " | ".join(cells)
                     + f" | {describe(status)} |")
    return lines, missing


def sample_table(names, rows, values, statuses):
    lines = ["| Row | Limit | Statistic | Samples | Figure | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        row = rows[name]
        status = statuses[name]
        statistic = row.get("statistic", "every sample")
        count = len(values.get(name, {})) if statistic == "every sample" else row["samples"]
        lines.append(f"| {name} | {with_unit(status['limit'], row.get('unit', ''))} | {statistic} | "
                     f"{count} | {status['worst'] or 'no figure'} | {status['where']} | "
                     f"{status['least']} | {status['greatest']} | {status['status']} |")
    return lines


def corner_table(names, corners):
    lines = ["| Corner | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    for name in names:
        if name not in corners:
            raise TableError(f"corner {name} is not in the configuration")
        corner = corners[name]
        passives = corner.get("res", "typical")
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{passives} |")
    return lines


def printed_table(printed, benches, corners, row_corners, bench_corners):
    lines = ["| Bench | Figure | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    missing = []
    for bench in benches:
        for figure in BENCH_FIGURES[bench]:
            cells = []
            for corner in corners:
                text = printed.get(bench, {}).get(corner, {}).get(figure)
                if corner not in bench_corners.get(bench, row_corners):
                    cells.append("")
                elif text is None:
                    missing.append(f"{bench}.{figure} at {corner}")
                    cells.append("no figure")
                else:
                    cells.append(text)
            lines.append(f"| {bench} | {figure} | " + " | ".join(cells) + " |")
    return lines, missing


def parse_run(text):
    parts = text.split("|")
    if len(parts) != 4:
        raise argparse.ArgumentTypeError(f"{text!r} is not FOLDER|LOG|STATUS|COMMAND")
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--target", required=True, help="the make target that runs this")
    parser.add_argument("--title", required=True)
    parser.add_argument("--intro", default="", help="a paragraph placed under the title")
    parser.add_argument("--corners", required=True, help="corner names, with commas")
    parser.add_argument("--benches", required=True, help="benches whose printed figures are listed")
    parser.add_argument("--bench-corners", action="append", default=[],
                        help="BENCH=CORNERS for a bench run at other corners than the rows")
    parser.add_argument("--started", required=True, help="file holding the start in seconds")
    parser.add_argument("--ended", required=True, help="file holding the end in seconds")
    parser.add_argument("--run", type=parse_run, action="append", required=True,
                        help="FOLDER|LOG|STATUS|COMMAND of one signoff sim run")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        write(arguments)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


def write(arguments):
    corners = arguments.corners.split(",")
    benches = arguments.benches.split(",")
    unknown = [bench for bench in benches if bench not in BENCH_FIGURES]
    if unknown:
        raise TableError(f"no figure list for bench {', '.join(unknown)}")
    bench_corners = {}
    for item in arguments.bench_corners:
        bench, _, names = item.partition("=")
        if bench not in benches or not names:
            raise TableError(f"--bench-corners {item!r} names no listed bench or no corner")
        bench_corners[bench] = names.split(",")
    printed_corners = list(corners)
    for names in bench_corners.values():
        printed_corners += [name for name in names if name not in printed_corners]
    rows, corner_definitions, drawn = read_config(arguments.config)
    try:
        started = float(Path(arguments.started).read_text())
        ended = float(Path(arguments.ended).read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"run times: {error}") from None
    date = datetime.datetime.fromtimestamp(started, datetime.timezone.utc)

    values, statuses, printed, verdicts, runs = {}, {}, {}, {}, []
    for folder, log, status_file, command in arguments.run:
        try:
            status = Path(status_file).read_text().strip()
        except OSError as error:
            raise TableError(f"{status_file}: {error}") from None
        runs.append((command, status))
        # an earlier run keeps what it judged, so a later one adds only rows and corners
        for name, figures in read_values(folder).items():
            for where, figure in figures.items():
                values.setdefault(name, {}).setdefault(where, figure)
        for name, status in read_statuses(folder, rows).items():
            statuses.setdefault(name, status)
        for name, verdict in read_verdicts(log).items():
            verdicts.setdefault(name, verdict)
        for bench, by_corner in read_printed(log, printed_corners).items():
            for corner, figures in by_corner.items():
                printed.setdefault(bench, {}).setdefault(corner, figures)

    netlists = sorted({netlist for figures in values.values() for *_, netlist in figures.values()})
    if not netlists:
        raise TableError("the runs left no figure")
    nominal = [name for name in statuses if not rows[name].get("samples")]
    sampled = [name for name in statuses if rows[name].get("samples")]

    text = [f"# {arguments.title}", "",
            f"This file is generated by `{arguments.target}` (tools/results_table.py) and is not "
            "edited by hand. "
            f"It comes from the run of {date:%Y-%m-%d} (UTC), which took "
            f"{(ended - started) / 60:.0f} min of wall time and made these calls:", ""]
    for command, status in runs:
        text.append(f"    {command}    (exit {status})")
    if drawn:
        # signoff's status words name the schematic for a models configuration even where a
        # listed cell has its layout, so the netlists are named from the configuration instead
        source = (f"a run with {', '.join(drawn)} simulated from its extracted layout (capacitance only) and "
                  "every other block from its schematic. The status words below are signoff's, "
                  "which say 'schematic' for this configuration")
    else:
        source = f"the {' and '.join(netlists)}, as signoff reported it"
    text += ["", f"Every figure comes from {source}. "
             "Exit 1 means that a row was missed or a run failed, and the tables show which."]
    if arguments.intro:
        text += ["", arguments.intro]
    text += ["", "## Corners", ""] + corner_table(printed_corners, corner_definitions)

    lines, missing = row_table(nominal, rows, values, statuses, corners)
    text += ["", "## Rows at nominal devices", "",
             "Each row is judged at every corner below, including corners that the specification "
             "does not name for it. The status is signoff's, over the corners shown.", ""] + lines
    if sampled:
        text += ["", "## Mismatch rows", ""] + sample_table(sampled, rows, values, statuses)

    lines, unprinted = printed_table(printed, benches, printed_corners, corners,
                                      bench_corners)
    text += ["", "## Printed figures at nominal devices", "",
             "These are the figures that each bench printed, as the run's log gives them.", ""]
    text += lines

    misses = [f"{name}: {verdicts.get(name, describe(status))}"
              for name, status in statuses.items() if not met(status)]
    misses += [f"{item}: no figure" for item in missing + unprinted]
    text += ["", "## Misses", ""]
    text += [f"- {miss}" for miss in misses] if misses else ["None."]

    Path(arguments.out).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    sys.exit(main())
