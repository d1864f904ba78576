"""The model's equations, with parameters taken from the block simulations."""

import math
import re

import numpy as np
from scipy.optimize import brentq

CODES = range(6)
LOW = 1e6
HIGH = 50e6


class ModelError(ValueError):
    """A parameter or a result that the model can't give."""


def spice_number(text):
    """A SPICE value with its scale suffix, such as 0.5p or 25."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.strip(),
                         re.IGNORECASE)
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
              "g": 1e9, "t": 1e12, None: 1.0}
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * scales[suffix]


def _y(sections, tag, port):
    """Half-circuit admittance at the differential port pair dp/dn, sp/sn, inp/inn or outp/outn."""
    pairs = {"d": ("dp", "dn"), "s": ("sp", "sn"), "g": ("inp", "inn"), "o": ("outp", "outn")}
    positive, negative = pairs[port]
    values = sections.get(tag)
    if values is None:
        raise ModelError(f"no simulation for {tag!r}")
    for name in (f"i(v{positive})", f"i(v{negative})"):
        if name not in values:
            raise ModelError(f"{tag!r} has no {name}")
    return -(complex(values[f"i(v{positive})"]) - complex(values[f"i(v{negative})"]))


def _single(sections, tag, port):
    values = sections.get(tag)
    if values is None:
        raise ModelError(f"no simulation for {tag!r}")
    if f"i(v{port})" not in values:
        raise ModelError(f"{tag!r} has no i(v{port})")
    return -complex(values[f"i(v{port})"])


def _positive(value, name):
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} is {value:.4g}, not a positive figure")
    return value


def parameters(pair, core, loads, source_resistance):
    """Every parameter of the model, from the pair, core and load simulations."""
    def at(frequency):
        return f"{frequency:g}"

    p = {}

    # pair and degeneration
    p["gm"] = _positive(_y(pair, f"drive g {at(LOW)}", "d").real, "pair gm")
    p["g_ds_pair"] = _y(pair, f"drive d {at(LOW)}", "d").real
    y_ss = _y(pair, f"drive s {at(LOW)}", "s").real
    y_ds = _y(pair, f"drive s {at(LOW)}", "d").real
    p["g_tail"] = y_ss + y_ds
    p["gm_tail"] = _positive(_single(pair, f"drive b {at(LOW)}", "sp").real, "tail gm")
    p["rd"] = _positive(2 / _y(core, f"code 5 drive s {at(LOW)}", "s").real, "Rd")
    p["c_in"] = _y(pair, f"drive g {at(HIGH)}", "g").imag / (2 * math.pi * HIGH)
    p["r_source"] = source_resistance

    # mirror, per code; the input trim DAC hangs on the diode nodes too
    p["g_trim_dp"] = _y(loads, f"drive d {at(LOW)}", "d").real
    p["g_dp"] = []
    p["g_mirror"] = []
    p["g_out"] = []
    for code in CODES:
        y_dd = _y(core, f"code {code} drive d {at(LOW)}", "d").real + p["g_trim_dp"]
        p["g_dp"].append(_positive(y_dd, f"diode node conductance at code {code}"))
        p["g_mirror"].append(_positive(_y(core, f"code {code} drive d {at(LOW)}", "o").real,
                                       f"mirror transconductance at code {code}"))
        y_oo = _y(core, f"code {code} drive o {at(LOW)}", "o").real + _y(loads, f"drive o {at(LOW)}", "o").real
        p["g_out"].append(_positive(y_oo, f"output conductance at code {code}"))
    p["rl"] = _positive(1 / -_single(core, f"code 5 drive c {at(LOW)}", "outp").real, "RL")
    p["g_loads"] = _y(loads, f"drive o {at(LOW)}", "o").real

    # capacitances and gate-net poles at the 10 dB code
    omega = 2 * math.pi * HIGH
    p["c_dp"] = (_y(core, f"code 5 drive d {at(HIGH)}", "d") + _y(pair, f"drive d {at(HIGH)}", "d")
                 + _y(loads, f"drive d {at(HIGH)}", "d")).imag / omega
    p["c_out"] = (_y(core, f"code 5 drive o {at(HIGH)}", "o") + _y(loads, f"drive o {at(HIGH)}", "o")).imag / omega
    unit = _y(core, f"code 0 drive d {at(HIGH)}", "o")
    if unit.real <= 0:
        raise ModelError(f"the unit output gives no transconductance at {at(HIGH)} Hz")
    p["tau_unit"] = -unit.imag / (omega * unit.real)
    p["tau_gate"] = []
    for k in range(1, 6):
        block = (_y(core, f"code {k} drive d {at(HIGH)}", "o") - _y(core, f"code {k - 1} drive d {at(HIGH)}", "o"))
        if block.real <= 0:
            raise ModelError(f"gain block {k} adds no transconductance at {at(HIGH)} Hz")
        p["tau_gate"].append(-block.imag / (omega * block.real))
    return p


def architecture(p, code):
    """K, F and R_out of the architecture's gain equation at one code."""
    k = p["g_mirror"][0] / p["g_dp"][code]
    f = p["g_mirror"][code] / p["g_mirror"][0]
    r_out = 1 / p["g_out"][code]
    return k, f, r_out


def pair_transconductance(p, diode=None, code=5):
    """Degenerated pair into the diode node, per side.

    R_s is Rd/2 in parallel with the tail's output resistance. The pair's own output
    conductance couples the diode node back to the source node, which adds
    (g_ds/gm)(R_s + 1/g_dp) to R_s + 1/gm.
    """
    diode = p["g_dp"][code] if diode is None else diode
    r_s = 1 / (2 / p["rd"] + p["g_tail"])
    return 1 / (r_s + 1 / p["gm"] + p["g_ds_pair"] / p["gm"] * (r_s + 1 / diode))


def gain(p, code):
    """Differential gain Av = K F R_out / (R_s + 1/gm)."""
    k, f, r_out = architecture(p, code)
    return k * f * r_out * pair_transconductance(p, code=code)


def gain_db(p, code):
    return 20 * math.log10(gain(p, code))


def gain_error_db(model, transistors):
    """Largest |model - transistors| over the codes."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ModelError(f"{model.size} model gains against {transistors.size} transistor gains")
    if not (np.isfinite(model).all() and np.isfinite(transistors).all()):
        raise ModelError("a gain is not finite")
    return float(np.max(np.abs(model - transistors)))


def response(p, frequency, code=5):
    """Complex gain at a frequency, from the poles at the input, diode node, gate nets and output."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    mirror = p["g_mirror"][0] / (1 + s * p["tau_unit"]) + sum(
        (p["g_mirror"][k] - p["g_mirror"][k - 1]) / (1 + s * p["tau_gate"][k - 1]) for k in range(1, code + 1))
    diode = p["g_dp"][code] + s * p["c_dp"]
    output = p["g_out"][code] + s * p["c_out"]
    source = 1 / (1 + s * p["r_source"] * p["c_in"])
    return source * pair_transconductance(p, diode, code) * mirror / diode / output


def poles_mhz(p, code=5):
    return {
        "output": p["g_out"][code] / (2 * math.pi * p["c_out"]) / 1e6,
        "mirror": p["g_dp"][code] / (2 * math.pi * p["c_dp"]) / 1e6,
        "unit_gate": 1 / (2 * math.pi * p["tau_unit"]) / 1e6,
        "gate": [1 / (2 * math.pi * tau) / 1e6 for tau in p["tau_gate"]],
    }


def bandwidth_hz(p, code=5):
    """-3 dB frequency of the model's response."""
    reference = abs(response(p, 1e3, code))
    def excess(log_frequency):
        return 20 * math.log10(abs(response(p, 10 ** log_frequency, code)) / reference) + 3.0103
    if excess(3) < 0 or excess(12) > 0:
        raise ModelError("the model's response does not cross -3 dB between 1 kHz and 1 THz")
    return 10 ** brentq(excess, 3, 12, xtol=1e-6)


HARMONICS = 9
PERIOD_SAMPLES = 256


def static_transfer(pair_sweep, mirror_sweep, load_sweep):
    """Output voltage against input voltage from the three block transfers.

    Each sweep is (x, y) with y taken relative to its value at x = 0. The pair gives
    differential drain current against input, the mirror output current into held
    outputs against diode current, and the load the current into the blocks at the
    outputs against output voltage. The outputs settle where mirror and load currents
    cancel. The result is memoryless: it holds at 10 MHz only as far as the poles
    leave the waveform undistorted.
    """
    curves = []
    for name, (x, y) in (("pair", pair_sweep), ("mirror", mirror_sweep), ("load", load_sweep)):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.size < 5 or x.shape != y.shape or not (np.isfinite(x).all() and np.isfinite(y).all()):
            raise ModelError(f"{name} sweep is missing or not finite")
        if not (np.diff(x) > 0).all():
            raise ModelError(f"{name} sweep does not increase")
        zero = np.interp(0.0, x, y)
        curves.append((x, y - zero))
    (pair_x, pair_y), (mirror_x, mirror_y), (load_x, load_y) = curves
    if not (np.diff(load_y) > 0).all():
        raise ModelError("load current is not monotonic in the output voltage")

    def transfer(vin):
        vin = np.asarray(vin, dtype=float)
        if np.any(vin < pair_x[0]) or np.any(vin > pair_x[-1]):
            raise ModelError("input outside the pair's sweep")
        drain = np.interp(vin, pair_x, pair_y)
        if np.any(drain < mirror_x[0]) or np.any(drain > mirror_x[-1]):
            raise ModelError("drain current outside the mirror's sweep")
        output_current = -np.interp(drain, mirror_x, mirror_y)
        if np.any(output_current < load_y[0]) or np.any(output_current > load_y[-1]):
            raise ModelError("output current outside the load's sweep")
        return np.interp(output_current, load_y, load_x)

    return transfer


def spectrum_dbc(transfer, amplitude, harmonics=HARMONICS):
    """Harmonics of the output for a sine input of the given peak, relative to the fundamental."""
    phase = 2 * np.pi * np.arange(PERIOD_SAMPLES) / PERIOD_SAMPLES
    output = transfer(amplitude * np.sin(phase))
    lines = np.abs(np.fft.rfft(output)) / PERIOD_SAMPLES
    fundamental = lines[1]
    if not fundamental > 0:
        raise ModelError("no fundamental at the output")
    return [20 * math.log10(max(lines[h], 1e-30) / fundamental) for h in range(1, harmonics + 1)]


def thd_dbc(spectrum):
    """Total harmonic distortion from harmonics 2 and up, in dBc."""
    spectrum = np.asarray(spectrum, dtype=float)
    if spectrum.size < 2 or not np.isfinite(spectrum).all():
        raise ModelError("spectrum is missing or not finite")
    return 10 * math.log10(np.sum(10 ** (spectrum[1:] / 10)))


def worst_thd(codes, thds):
    """(code, THD) of the code with the most distortion; a tie goes to the first code."""
    thds = np.asarray(thds, dtype=float)
    if len(codes) != thds.size or thds.size == 0 or not np.isfinite(thds).all():
        raise ModelError("THD by code is missing or not finite")
    index = int(np.argmax(thds))
    return codes[index], float(thds[index])


def amplitude_for_swing(transfer, swing_ppd, largest):
    """Input peak that gives the wanted differential peak-to-peak output."""
    phase = 2 * np.pi * np.arange(PERIOD_SAMPLES) / PERIOD_SAMPLES
    def excess(amplitude):
        output = transfer(amplitude * np.sin(phase))
        return output.max() - output.min() - swing_ppd
    if excess(largest) < 0:
        raise ModelError(f"{swing_ppd * 1e3:.0f} mVppd is out of reach within {largest * 1e3:.0f} mV of input")
    return brentq(excess, 1e-6, largest, xtol=1e-9)


def linearity(transfer, span, points=121):
    """Output against input over the span, and its error from the small-signal line in % of full scale."""
    vin = np.linspace(-span, span, points)
    vout = transfer(vin)
    small = 1e-3 * span
    slope = (transfer(small) - transfer(-small)) / (2 * small)
    full_scale = np.max(np.abs(vout))
    error = 100 * (vout - slope * vin) / full_scale
    return vin, vout, error


DB_PER_NEPER = 20 / math.log(10)


def instance_sigma(width, length, coefficients, slope):
    """Relative sigma of one MOS instance's current (or gm) at fixed gate voltage.

    slope is d ln(I)/dV_GS for the current (gm/I) or d ln(gm)/dV_GS for gm.
    """
    area_um2 = width * length * 1e12
    if not area_um2 > 0:
        raise ModelError(f"instance of {width:g} x {length:g} m has no area")
    vt = coefficients["vt_v_um"] / math.sqrt(area_um2)
    mobility = coefficients["mobility_um"] / math.sqrt(area_um2)
    return math.sqrt((slope * vt) ** 2 + mobility ** 2
                     + (coefficients["dw_m"] / width) ** 2 + (coefficients["dl_m"] / length) ** 2)


def group_vt_sigma(instances, coefficients):
    """Sigma of a group's V_T in V, each instance drawn once and weighted by width."""
    total = sum(width for width, _, _ in instances)
    return math.sqrt(sum((width / total * coefficients["vt_v_um"] / math.sqrt(width * length * 1e12)) ** 2
                         for width, length, _ in instances))


def group_sigma(instances, coefficients, slope):
    """Relative sigma of a group's total, its instances weighted by width."""
    total = sum(width for width, _, _ in instances)
    return math.sqrt(sum((width / total * instance_sigma(width, length, coefficients, slope)) ** 2
                         for width, length, _ in instances))


def step_sigma_db(block_gm, block_sigma):
    """Sigma of each adjacent gain step in dB from the blocks' gm and relative gm sigmas.

    block_gm[0] is the unit, block_gm[k] gain block k. The diode and the loads are common
    to both codes of a step, so only the blocks' own errors move it. Each side errs on its
    own, and the differential gain is their mean.
    """
    gm = np.asarray(block_gm, dtype=float)
    sigma = np.asarray(block_sigma, dtype=float)
    if gm.shape != sigma.shape or gm.size < 2 or not (gm > 0).all() or not (sigma >= 0).all():
        raise ModelError("block transconductances or sigmas are missing or not positive")
    steps = []
    for code in range(1, gm.size):
        after = gm[:code + 1].sum()
        before = gm[:code].sum()
        weights = np.array([gm[j] * ((j <= code) / after - (j < code) / before) for j in range(gm.size)])
        side = math.sqrt(np.sum((weights * sigma) ** 2))
        steps.append(DB_PER_NEPER * side / math.sqrt(2))
    return steps


def offset_sigma_mv(groups):
    """Untrimmed output offset sigma in mV: root-sum-square of the groups' sigmas in V."""
    values = np.asarray(list(groups.values()), dtype=float)
    if values.size == 0 or not np.isfinite(values).all() or (values < 0).any():
        raise ModelError("offset groups are missing or not finite")
    return 1e3 * math.sqrt(np.sum(values ** 2))


OFFSET_SIGMAS = ("gm_over_i", "diode", "blocks", "load", "pair_v", "tails_v")


def offset_groups(p, code, sigmas):
    """Output offset sigma of each device group at one code in V: (input part, output part).

    The input part (diodes, pair, tails) moves the diode nodes apart and reaches the outputs
    through every live finger, so it follows the code's gain K·F·R_out. The output part
    (mirrors, RL) is the output devices' and loads' own error. Every block carries its DC
    current at every code, so that part changes only with R_out.

    sigmas holds the diode's gm/I (gm_over_i), the relative current sigmas of the diode group
    (diode), of the unit and each gain block (blocks) and of RL (load), and the pair's and the
    tails' differential input offsets in V (pair_v, tails_v).
    """
    missing = [key for key in OFFSET_SIGMAS if key not in sigmas]
    if missing:
        raise ModelError(f"no offset sigma {', '.join(missing)}")
    blocks = np.asarray(sigmas["blocks"], dtype=float)
    scalars = np.array([sigmas[key] for key in OFFSET_SIGMAS if key != "blocks"], dtype=float)
    if not (np.isfinite(blocks).all() and np.isfinite(scalars).all()):
        raise ModelError("an offset sigma is not finite")
    if blocks.size != len(p["g_mirror"]):
        raise ModelError(f"{blocks.size} block sigmas for {len(p['g_mirror'])} codes")
    r_out = 1 / p["g_out"][code]
    live_current = p["g_mirror"][code] / sigmas["gm_over_i"]
    block_current = np.diff(p["g_mirror"], prepend=0.0) / sigmas["gm_over_i"]
    input_part = {
        "diodes": r_out * math.sqrt(2) * live_current * sigmas["diode"],
        "pair": gain(p, code) * sigmas["pair_v"],
        "tails": gain(p, code) * sigmas["tails_v"],
    }
    output_part = {
        "mirrors": r_out * math.sqrt(2 * np.sum((block_current * blocks) ** 2)),
        "rl": r_out * math.sqrt(2) * block_current.sum() * sigmas["load"],
    }
    return input_part, output_part


def resistor_sigma(instances, coefficients):
    """Relative sigma of rppd segments in parallel."""
    per_segment = []
    for width, length, _ in instances:
        area_um2 = width * length * 1e12
        per_segment.append(math.sqrt((coefficients["sheet_pct_um"] / 100) ** 2 / area_um2
                                     + (coefficients["w_m"] / width) ** 2
                                     + (coefficients["l_m"] / length) ** 2))
    return math.sqrt(sum(sigma ** 2 for sigma in per_segment)) / len(per_segment)
