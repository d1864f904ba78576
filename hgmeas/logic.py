"""Figures from the calibration logic's bench logs and its flow's reports."""

import re
import xml.etree.ElementTree as ElementTree

from hgmeas.wrdata import MeasurementError, read_lines

_COUNT = re.compile(r"^(\w+) = (\d+)$")
_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
_TIME_UNIT = re.compile(r"^\s*time (\d*)(ns|ps)$")
_ANTENNA = re.compile(r"Found (\d+) net violations\.$")
_TIME_SCALE = {"ns": 1.0, "ps": 1e-3}


def read_check_log(path, total_name):
    """Failures and checks of a testbench log of PASS and FAIL lines ending in `total_name = N`.

    The FAIL lines must add up to N, and a bench that ran no check fails.
    """
    lines = [line for line in read_lines(path) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty log")
    match = _COUNT.match(lines[-1])
    if not match or match.group(1) != total_name:
        raise MeasurementError(f"{path}: last line {lines[-1]!r} is not '{total_name} = N'")
    total = int(match.group(2))

    passed = failed = 0
    for line in lines[:-1]:
        if line.startswith("PASS "):
            passed += 1
        elif line.startswith("FAIL "):
            failed += 1
        elif _COUNT.match(line) and line.startswith("checks = "):
            continue
        else:
            raise MeasurementError(f"{path}: unexpected line {line!r}")

    if passed + failed == 0:
        raise MeasurementError(f"{path}: no check ran")
    if failed != total:
        raise MeasurementError(f"{path}: {failed} FAIL lines against {total_name} = {total}")
    return total, passed + failed


def read_worst_slack(path):
    """(setup, hold) worst slack in ns from report_units and report_worst_slack -max and -min."""
    scale = None
    slacks = {}
    for line in read_lines(path):
        unit = _TIME_UNIT.match(line)
        if unit:
            scale = float(unit.group(1) or 1) * _TIME_SCALE[unit.group(2)]
            continue
        match = _SLACK.match(line.strip())
        if match:
            if match.group(1) in slacks:
                raise MeasurementError(f"{path}: worst {match.group(1)} slack given twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: slack {match.group(2)!r} is not a number") from None
            if value != value or abs(value) == float("inf"):
                raise MeasurementError(f"{path}: slack {match.group(2)!r} is not finite")
            slacks[match.group(1)] = value

    if scale is None:
        raise MeasurementError(f"{path}: no time unit (report_units)")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasurementError(f"{path}: no worst {kind} slack")
    return slacks["max"] * scale, slacks["min"] * scale


def count_route_drc(path):
    """Violations in the detailed router's DRC report, which is empty when clean."""
    count = 0
    for line in read_lines(path):
        if line.strip().startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise MeasurementError(f"{path}: unexpected line {line!r}")
    return count


def count_antenna(path):
    """Nets that break the antenna rules, from the last summary of check_antennas."""
    counts = [int(match.group(1)) for line in read_lines(path)
              for match in [_ANTENNA.search(line)] if match]
    if not counts:
        raise MeasurementError(f"{path}: no antenna summary")
    return counts[-1]


def count_klayout_drc(path):
    """Markers in a KLayout report database (.lyrdb)."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise MeasurementError(f"{path}: not a KLayout report database")
    items = root.find("items")
    return 0 if items is None else len(items.findall("item"))
