"""Readers for the records behind the datasheet: bench logs, gain tables and model files."""

import json
import math
import re

import numpy as np

from hgmeas.wrdata import MeasurementError, read_lines, read_wrdata

GAIN_CODES = 6
PRINTED_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_printed(path, names):
    """The figures `names` from the `name = value` lines of a bench log, as floats.

    A name printed twice takes its last value, as ngspice's echo does. A name that is
    missing, or whose value is not a finite number, is an error.
    """
    printed = {}
    for line in read_lines(path):
        match = PRINTED_LINE.match(line)
        if match:
            printed[match.group(1)] = match.group(2)

    figures = {}
    for name in names:
        if name not in printed:
            raise MeasurementError(f"{path}: no line '{name} = ...'")
        try:
            value = float(printed[name])
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {printed[name]} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} is not finite")
        figures[name] = value
    return figures


def read_gains(path):
    """Gain in dB at codes 0 to 5 from the gain bench's gain.txt."""
    codes, (gains,) = read_wrdata(path)
    if not np.array_equal(codes, np.arange(GAIN_CODES)):
        raise MeasurementError(f"{path}: codes are not 0 to {GAIN_CODES - 1} in order")
    return [float(gain) for gain in gains]


def worst(values, largest=True):
    """(key, value) of the largest value of a dict, or the smallest; ties go to the first key."""
    if not values:
        raise MeasurementError("no values to pick a worst from")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"value at {key} is not a finite number")
    pick = max if largest else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


# model files

MODEL_NUMBERS = ["gain_error_db", "bw_mhz", "noise_nv", "offset_sigma_mv", "thd_dbc"]
MODEL_RECORDS = {
    "linearity": ["vin_mv", "vout_mv", "error_pct"],
    "thd_vs_swing": ["vout_mvppd", "thd_dbc"],
    "spectrum": ["harmonic", "dbc"],
}


def read_model(path, corner):
    """One corner's model file, checked against the layout that make model writes."""
    try:
        with open(path, encoding="utf-8") as handle:
            model = json.load(handle)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None

    def fail(text):
        raise MeasurementError(f"{path}: {text}")

    def number(value, name):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{name} is not a finite number")
        return float(value)

    def numbers(value, name, length=None):
        if not isinstance(value, list) or not value:
            fail(f"{name} is not a list of numbers")
        if length is not None and len(value) != length:
            fail(f"{name} holds {len(value)} values, not {length}")
        return [number(item, f"{name}[{index}]") for index, item in enumerate(value)]

    if not isinstance(model, dict):
        fail("not an object")
    for key in ["corner", "source", "parameters", "codes", "gain_db", "noise_groups",
                "step_sigma_db", "records"] + MODEL_NUMBERS:
        if key not in model:
            fail(f"no {key}")
    if model["corner"] != corner:
        fail(f"corner is {model['corner']!r}, not {corner!r}")
    if model["source"] != "model":
        fail(f"source is {model['source']!r}, not 'model'")

    checked = {"corner": corner}
    checked["codes"] = numbers(model["codes"], "codes", GAIN_CODES)
    if checked["codes"] != list(range(GAIN_CODES)):
        fail(f"codes are not 0 to {GAIN_CODES - 1}")
    gains = model["gain_db"]
    if not isinstance(gains, dict):
        fail("gain_db is not an object")
    checked["gain_db"] = {side: numbers(gains.get(side), f"gain_db.{side}", GAIN_CODES)
                          for side in ("model", "transistors")}
    for key in MODEL_NUMBERS:
        checked[key] = number(model[key], key)
    checked["step_sigma_db"] = numbers(model["step_sigma_db"], "step_sigma_db", GAIN_CODES - 1)

    groups = model["noise_groups"]
    if not isinstance(groups, dict) or not groups:
        fail("noise_groups is not an object of numbers")
    checked["noise_groups"] = {name: number(value, f"noise_groups.{name}")
                               for name, value in groups.items()}

    parameters = model["parameters"]
    if not isinstance(parameters, dict):
        fail("parameters is not an object")
    checked["parameters"] = {}
    for name, entry in parameters.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("unit"), str) \
                or not isinstance(entry.get("from"), str):
            fail(f"parameter {name} lacks a unit or a source")
        checked["parameters"][name] = {"value": number(entry.get("value"), f"parameters.{name}"),
                                       "unit": entry["unit"], "from": entry["from"]}

    records = model["records"]
    if not isinstance(records, dict):
        fail("records is not an object")
    checked["records"] = {}
    for record, columns in MODEL_RECORDS.items():
        if not isinstance(records.get(record), dict):
            fail(f"no record {record}")
        lists = {column: numbers(records[record].get(column), f"records.{record}.{column}")
                 for column in columns}
        if len({len(values) for values in lists.values()}) != 1:
            fail(f"record {record} has columns of different lengths")
        checked["records"][record] = lists
    return checked
