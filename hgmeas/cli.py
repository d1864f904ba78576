"""Command line: python3 -m hgmeas SUBCOMMAND FILE [options], printing `name = value` figures."""

import argparse
import math
import sys

import numpy as np

from hgmeas.figures import (
    against,
    bandwidth,
    excursion,
    overshoot,
    phase_margin,
    settle_time,
    step_error_db,
    step_levels,
    time_average,
    tone_amplitude,
)
from hgmeas.logic import (
    count_antenna,
    count_klayout_drc,
    count_route_drc,
    read_check_log,
    read_worst_slack,
)
from hgmeas.latchnoise import (
    integration_time,
    latch_density,
    white_spread,
    white_window_noise,
    window_noise,
)
from hgmeas.noise import group_noise, read_noise_summary
from hgmeas.records import read_printed
from hgmeas.wrdata import MeasurementError, read_wrdata

GAIN_CODES = 6
CM_ERROR_FRACTION = 0.1
FLOW_CORNERS = ("slow", "fast")


def gain(arguments):
    codes, (gains,) = read_wrdata(arguments.file)
    if not np.array_equal(codes, np.arange(GAIN_CODES)):
        raise MeasurementError(
            f"{arguments.file}: codes {_list(codes)}, expected 0 to {GAIN_CODES - 1} in order")
    figures = {f"gain_code{code}_db": value for code, value in enumerate(gains)}
    figures["step_error_db"] = step_error_db(gains)
    return figures


def ac(arguments):
    f, (response,) = read_wrdata(arguments.file, complex_values=True)
    corner, peaking_db = bandwidth(f, response)
    return {
        "gain_db": _db(abs(response[0])),
        "bw_mhz": corner / 1e6,
        "peaking_db": peaking_db,
    }


def loop(arguments):
    f, (return_ratio,) = read_wrdata(arguments.file, complex_values=True)
    margin, unity_gain_frequency = phase_margin(f, return_ratio)
    return {
        "phase_margin_deg": margin,
        "unity_gain_mhz": unity_gain_frequency / 1e6,
        "dc_loop_gain_db": _db(abs(return_ratio[0])),
    }


def step(arguments):
    t, (vdiff, common_mode) = read_wrdata(arguments.file, vectors=2)
    changes = arguments.changes
    ends = changes[1:] + [arguments.end]
    if any(end <= change for change, end in zip(changes, ends)):
        raise MeasurementError(f"changes {_list(changes)} and end {arguments.end:g} do not increase")

    overshoots = []
    againsts = []
    common_mode_steps = []
    finals = []
    for change, end in zip(changes, ends):
        overshoots.append(overshoot(t, vdiff, change, end))
        againsts.append(against(t, vdiff, change, end))
        common_mode_steps.append(excursion(t, common_mode, change, end))
        finals.append(step_levels(t, vdiff, change, end)[1])

    figures = {
        "overshoot_mv": 1e3 * max(overshoots),
        "against_mv": 1e3 * max(againsts),
        "cm_step_mv": 1e3 * max(common_mode_steps),
    }
    for index, final in enumerate(finals):
        figures[f"step_final_mv_{index}"] = 1e3 * final
    return figures


def run(arguments):
    t, (vdiff, done) = read_wrdata(arguments.file, vectors=2)
    amplitude = _check_positive(arguments.amplitude, "--amplitude")
    done_time = _rise_time(t, done, _check_positive(arguments.vdd, "--vdd") / 2)

    gains = []
    for start, stop in arguments.windows:
        if start < done_time:
            raise MeasurementError(f"window at {start:g} s starts before done rose at {done_time:g} s")
        gains.append(_db(tone_amplitude(t, vdiff, arguments.freq, start, stop) / amplitude))

    figures = {f"gain_code{index}_db": value for index, value in enumerate(gains)}
    figures["step_error_db"] = step_error_db(gains)
    return figures


def startup(arguments):
    t, (outp, outn, vocm) = read_wrdata(arguments.file, vectors=3)
    common_mode = (outp + outn) / 2
    settled = settle_time(t, common_mode, vocm, arguments.tol, arguments.start)
    tail_start = t[-1] - CM_ERROR_FRACTION * (t[-1] - t[0])
    return {
        "settle_us": (settled - arguments.start) * 1e6,
        "cm_error_mv": 1e3 * time_average(t, common_mode - vocm, tail_start, t[-1]),
    }


def noise(arguments):
    input_density, output_density, devices = read_noise_summary(arguments.file)
    groups = group_noise(input_density, output_density, devices)
    figures = {"vn_nv": 1e9 * input_density}
    for group, (density, share) in groups.items():
        figures[f"noise_{group}_nv"] = 1e9 * density
        figures[f"noise_{group}_pct"] = share
    return figures


def latchnoise(arguments):
    timing = read_printed(arguments.timing, ["t_start", "t_end", "t_decide"])
    t_int = integration_time(timing["t_start"], timing["t_end"])
    if timing["t_decide"] <= timing["t_end"]:
        raise MeasurementError(f"{arguments.timing}: the decision comes before regeneration starts")
    transconductance = read_printed(arguments.gain, ["gm_pins"])["gm_pins"]
    _, output_density, devices = read_noise_summary(arguments.parts)
    reference = read_printed(arguments.parts, ["frequency"])["frequency"]
    density = latch_density(output_density, devices, transconductance)

    f, (latch_spectrum,) = read_wrdata(arguments.latch_spectrum)
    spread = white_spread(f, latch_spectrum, reference, t_int)
    if spread > arguments.white_tolerance:
        raise MeasurementError(f"the latch's density moves by {100 * spread:.0f} % over its band, "
                               "so it is not white")
    latch_noise = white_window_noise(density, t_int)

    f, (amplifier_spectrum,) = read_wrdata(arguments.amplifier)
    amplifier_noise = window_noise(f, amplifier_spectrum, t_int, arguments.start)
    return {
        "t_int_ns": 1e9 * t_int,
        "t_decide_ns": 1e9 * (timing["t_decide"] - timing["t_start"]),
        "gm_pins_ms": 1e3 * transconductance,
        "latch_density_nv": 1e9 * density,
        "latch_white_spread_pct": 100 * spread,
        "latch_noise_uv": 1e6 * latch_noise,
        "amp_noise_uv": 1e6 * amplifier_noise,
        "decision_noise_uv": 1e6 * math.hypot(latch_noise, amplifier_noise),
    }


def sar(arguments):
    bench_failures, bench_checks = read_check_log(arguments.bench, "failures")
    reset_failures, reset_checks = read_check_log(arguments.reset, "reset_failures")
    return {
        "failures": bench_failures + reset_failures,
        "bench_failures": bench_failures,
        "reset_failures": reset_failures,
        "checks": bench_checks + reset_checks,
    }


def flow(arguments):
    corners = dict(arguments.timing)
    if len(corners) != len(arguments.timing):
        raise MeasurementError("a corner is given twice in --timing")
    for corner in FLOW_CORNERS:
        if corner not in corners:
            raise MeasurementError(f"no --timing report for the {corner} corner")

    figures = {}
    for corner, path in corners.items():
        setup, hold = read_worst_slack(path)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["slack_ns"] = min(figures.values())

    route = count_route_drc(arguments.route_drc)
    antenna = count_antenna(arguments.antenna)
    klayout = count_klayout_drc(arguments.klayout)
    figures["route_drc"] = route
    figures["antenna_nets"] = antenna
    figures["klayout_drc"] = klayout
    figures["violations"] = route + antenna + klayout
    return figures


def _rise_time(t, done, threshold):
    high = done > threshold
    if high[0]:
        raise MeasurementError("done is high at the start of the record")
    edges = np.diff(high.astype(int))
    rises = np.nonzero(edges == 1)[0]
    if rises.size == 0:
        raise MeasurementError("done never rises")
    if np.any(edges == -1):
        raise MeasurementError(f"done falls again at {t[np.nonzero(edges == -1)[0][0] + 1]:g} s")
    k = rises[0]
    return t[k] + (threshold - done[k]) / (done[k + 1] - done[k]) * (t[k + 1] - t[k])


def _db(ratio):
    if not ratio > 0:
        raise MeasurementError("gain of zero has no value in dB")
    return 20 * math.log10(ratio)


def _check_positive(value, name):
    if value <= 0:
        raise MeasurementError(f"{name} must be positive")
    return value


def _list(values):
    return ",".join(f"{value:g}" for value in values)


# option types

def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return value


def _numbers(text):
    return [_number(item) for item in text.split(",")]


def _corner_file(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=FILE")
    return corner, path


def _windows(text):
    windows = []
    for item in text.split(","):
        bounds = item.split(":")
        if len(bounds) != 2:
            raise argparse.ArgumentTypeError(f"{item!r} is not START:STOP")
        windows.append((_number(bounds[0]), _number(bounds[1])))
    return windows


class _Parser(argparse.ArgumentParser):
    # Usage errors exit 1 like every other failure, not with argparse's 2.
    def error(self, message):
        raise MeasurementError(message)


def _parser():
    parser = _Parser(prog="python3 -m hgmeas",
                     description="Figures from ngspice wrdata files and the logic's logs and reports.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    command = commands.add_parser("gain", help="gain per code and worst step error")
    command.add_argument("file", help="lines of 'code gain_db' for codes 0 to 5")
    command.set_defaults(measure=gain)

    command = commands.add_parser("ac", help="gain, bandwidth and peaking")
    command.add_argument("file", help="wrdata of one complex gain vector")
    command.set_defaults(measure=ac)

    command = commands.add_parser("loop", help="phase margin of a return ratio")
    command.add_argument("file", help="wrdata of one complex return ratio")
    command.set_defaults(measure=loop)

    command = commands.add_parser(
        "step", help="overshoot, move against the step, common-mode excursion and final values")
    command.add_argument("file", help="wrdata of vdiff and the output common mode")
    command.add_argument("--changes", type=_numbers, required=True, help="change times in s")
    command.add_argument("--end", type=_number, required=True, help="end of the last window in s")
    command.set_defaults(measure=step)

    command = commands.add_parser("run", help="tone gain per window after calibration")
    command.add_argument("file", help="wrdata of vdiff and done")
    command.add_argument("--freq", type=_number, required=True, help="tone frequency in Hz")
    command.add_argument("--amplitude", type=_number, required=True, help="input amplitude in V")
    command.add_argument("--windows", type=_windows, required=True, help="START:STOP,... in s")
    command.add_argument("--vdd", type=_number, required=True, help="supply in V")
    command.set_defaults(measure=run)

    command = commands.add_parser("startup", help="common-mode settling after power-up")
    command.add_argument("file", help="wrdata of outp, outn and vocm")
    command.add_argument("--from", dest="start", type=_number, required=True, help="start in s")
    command.add_argument("--tol", type=_number, required=True, help="settling band in V")
    command.set_defaults(measure=startup)

    command = commands.add_parser("noise", help="input-referred noise and its split by block")
    command.add_argument("file", help="print all of a one-point .noise summary")
    command.set_defaults(measure=noise)

    command = commands.add_parser("latchnoise", help="latch decision noise from .noise")
    command.add_argument("timing", help="t_start, t_end and t_decide of one decision")
    command.add_argument("gain", help="gm_pins, latch pins to pin current")
    command.add_argument("parts", help="print all of the latch's one-point .noise summary")
    command.add_argument("latch_spectrum", help="wrdata of the latch's pin-current noise")
    command.add_argument("amplifier", help="wrdata of the amplifier's output noise")
    command.add_argument("--from", dest="start", type=_number, required=True,
                         help="lowest frequency of the amplifier's noise in Hz")
    command.add_argument("--white-tolerance", type=_number, default=0.25,
                         help="largest change of the latch's power density over its band")
    command.set_defaults(measure=latchnoise)

    command = commands.add_parser("sar", help="failed checks of the calibration logic's bench")
    command.add_argument("bench", help="log of the self-checking bench")
    command.add_argument("reset", help="log of the reset test")
    command.set_defaults(measure=sar)

    command = commands.add_parser("flow", help="worst slack and violations of the routed logic")
    command.add_argument("--timing", type=_corner_file, action="append", required=True,
                         help="CORNER=FILE of report_units and report_worst_slack, slow and fast")
    command.add_argument("--route-drc", required=True, help="detailed router's DRC report")
    command.add_argument("--antenna", required=True, help="log of check_antennas")
    command.add_argument("--klayout", required=True, help="KLayout DRC report database")
    command.set_defaults(measure=flow)

    return parser


def main(argv=None):
    try:
        arguments = _parser().parse_args(argv)
        figures = arguments.measure(arguments)
    except MeasurementError as error:
        print(f"hgmeas: {error}", file=sys.stderr)
        return 1

    # Round before printing so that a tiny negative never prints as -0.0000.
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {round(value, 4) + 0.0:.4f}")
    return 0
