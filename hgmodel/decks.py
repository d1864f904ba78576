"""ngspice decks of the model bench: the whole amplifier as reference, and its blocks."""

CODES = range(6)
FREQUENCIES = (1e6, 10e6, 50e6)
INNER_NETS = ("dp", "dn", "sp", "sn", "vc", "vrep", "pbias", "nbias")
TRIM_BITS = tuple(f"t{bit}" for bit in range(6)) + tuple(f"i{bit}" for bit in range(6))
PIN_NETS = ("inp", "inn", "outp", "outn", "vicm", "vocm", "cal", "ocal", "done", "clk") + TRIM_BITS

# Every operating point takes ngspice's own order: direct Newton, gmin stepping, source stepping.
# Skipping gmin stepping saved iterations, but source stepping then failed at ss_cold under the
# planted select_bit_copied fault. Each ac analysis solves its own operating point, so keepopinfo
# hands that one over instead of a second op.
OPERATING_POINT_OPTIONS = ["option keepopinfo"]

# A sweep's first point lies at the end of its range, where gmin stepping takes fewer iterations
# than source stepping.
SWEEP_OPTIONS = ["option noopiter"]


def _head(title, header, netlist):
    return [f"hammock-gain model: {title}", f".include {header}", f".include {netlist}", ""]


def _fixture(root, code):
    return [
        f".param code={code} trim=32 itrim=32 ocalon=0 calon=0 doneon=1 tclk=1",
        f".include {root}/bench/common/supply.spice",
        f".include {root}/bench/common/state.spice",
        f".include {root}/bench/common/code.spice",
        f".include {root}/bench/common/fixture.spice",
        "",
        "Vsig vsig 0 dc 0 ac 1",
        "Ecmp srcp vicm vsig 0 0.5",
        "Ecmn srcn vicm vsig 0 -0.5",
    ]


def reference(root, header, netlist, output="reference.txt"):
    """Whole amplifier: port voltages at each code's operating point and the gain at 1 MHz."""
    nets = [f"v(xdut.{net})" for net in INNER_NETS] + [f"v({net})" for net in PIN_NETS]
    lines = _head("whole amplifier, operating point and gain at each code", header, netlist)
    lines += _fixture(root, 0)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        *OPERATING_POINT_OPTIONS,
        f"echo \"\" > {output}",
    ]

    # The gain bits move with alter, because a reset would parse the whole deck again.
    for code in CODES:
        if code > CODES[0]:
            lines += [f"alter vg{k} = {'$vtop' if code >= k else 0}" for k in range(1, 6)]
        lines += [
            "ac lin 1 1e6 1e6",
            "let g = db(mag(v(outp)-v(outn)))",
            f"echo \"# gain {code}\" >> {output}",
            f"echo \"gain_db = $&g\" >> {output}",
            "setplot previous",
            f"echo \"# op {code}\" >> {output}",
            f"print {' '.join(nets)} >> {output}",
        ]
        if code == CODES[0]:
            lines += ["let vtop = v(vdd)", "set vtop = \"$&vtop\""]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _held(name, node, value):
    return f"V{name} {node} 0 dc {value:.9g} ac 0"


def _drive_lines(output, tag, drives, measured, frequencies=FREQUENCIES, after_first=()):
    """ac runs, one per frequency, with the given sources driven (name, magnitude, phase).

    The lines after_first follow the first run, while its operating point is the plot before.
    """
    lines = []
    for name, magnitude, phase in drives:
        lines.append(f"alter @v{name}[acmag]={magnitude}")
        lines.append(f"alter @v{name}[acphase]={phase}")
    for number, frequency in enumerate(frequencies):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        lines.append(f"echo \"# {tag} {frequency:g}\" >> {output}")
        lines.append(f"print {' '.join(f'i(v{port})' for port in measured)} >> {output}")
        if number == 0:
            lines += after_first
    for name, _, _ in drives:
        lines.append(f"alter @v{name}[acmag]=0")
    return lines


def _differential(positive, negative):
    return [(positive, 0.5, 0), (negative, 0.5, 180)]


PAIR_PORTS = ("inp", "inn", "sp", "sn", "dp", "dn")


def pair(header, netlist, op, output="pair.txt"):
    """hg_pair alone with every port held at the amplifier's operating point."""
    lines = _head("hg_pair, ports held", header, netlist)
    lines += [
        f".param vdd={op['vdd']:.9g}",
        "Xpair vdd 0 inp inn vicm cal pbias sp sn dp dn hg_pair",
        "Vvdd vdd 0 dc {vdd}",
    ]
    for port in PAIR_PORTS + ("vicm", "cal", "pbias"):
        lines.append(_held(port, port, op[port]))
    measured = PAIR_PORTS + ("pbias",)
    lines += ["", ".control", "set num_threads=1", "op",
              f"echo \"# op\" > {output}",
              f"print {' '.join(f'i(v{port})' for port in measured)} >> {output}"]
    lines += _drive_lines(output, "drive g", _differential("inp", "inn"), measured)
    lines += _drive_lines(output, "drive s", _differential("sp", "sn"), measured)
    lines += _drive_lines(output, "drive d", _differential("dp", "dn"), measured)
    lines += _drive_lines(output, "drive b", [("pbias", 1, 0)], measured, frequencies=(1e6,))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


CORE_PORTS = ("dp", "dn", "sp", "sn", "outp", "outn", "vc", "vrep", "pbias", "nbias")
SELECT_SLOPE_MV = 5


def _core_instances(selects=True):
    lines = ["Xcore vdd 0 dp dn sp sn outp outn vc vrep pbias nbias"
             " + live1 live2 live3 live4 live5 base1 base2 base3 base4 base5"
             " baseb1 baseb2 baseb3 baseb4 baseb5 liveu baseu basebu hg_core".replace(" + ", "\n+ ")]
    if selects:
        lines += _selects()
        lines += [f"Vg{k} g{k} 0 dc 0" for k in range(1, 6)]
        lines += ["Vcal cal 0 dc 0", "Vocal ocal 0 dc 0"]
    return lines


def _code_alters(code, op, vdd):
    lines = [f"alter @vg{k}[dc]={vdd * (code >= k):.9g}" for k in range(1, 6)]
    lines += [f"alter @v{port}[dc]={op[port]:.9g}" for port in CORE_PORTS]
    return lines


def core(header, netlist, ops, output="core.txt"):
    """hg_core with its select drivers, ports held at each code's operating point."""
    vdd = ops[5]["vdd"]
    lines = _head("hg_core with select drivers, ports held", header, netlist)
    lines += [f".param vdd={vdd:.9g}", "Vvdd vdd 0 dc {vdd}"]
    lines += _core_instances()
    for port in CORE_PORTS:
        lines.append(_held(port, port, ops[5][port]))
    measured = ("dp", "dn", "sp", "sn", "outp", "outn", "vc")
    lines += ["", ".control", "set num_threads=1", *OPERATING_POINT_OPTIONS, f"echo \"\" > {output}"]
    for code in CODES:
        lines += _code_alters(code, ops[code], vdd)
        operating_point = ["setplot previous", f"echo \"# op {code}\" >> {output}",
                           f"print {' '.join(f'i(v{port})' for port in measured)} >> {output}"]
        last = code == CODES[-1]
        lines += _drive_lines(output, f"code {code} drive d", _differential("dp", "dn"), measured,
                              frequencies=FREQUENCIES if last else (FREQUENCIES[0], FREQUENCIES[-1]),
                              after_first=operating_point)
        lines += _drive_lines(output, f"code {code} drive o", _differential("outp", "outn"), measured,
                              frequencies=(FREQUENCIES[0], FREQUENCIES[-1]) if last else (FREQUENCIES[0],))
        if last:
            lines += _drive_lines(output, f"code {code} drive s", _differential("sp", "sn"), measured,
                                  frequencies=(1e6,))
            lines += _drive_lines(output, f"code {code} drive c", [("vc", 1, 0)], measured,
                                  frequencies=(1e6,))

    # mirror slope: the gain at code 0 with both diode nodes raised
    step = SELECT_SLOPE_MV / 1e3
    lines += _code_alters(0, ops[0], vdd)
    lines += [f"alter @vdp[dc]={ops[0]['dp'] + step:.9g}", f"alter @vdn[dc]={ops[0]['dn'] + step:.9g}"]
    lines += _drive_lines(output, "slope drive d", _differential("dp", "dn"), measured,
                          frequencies=(1e6,))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _load_instances(op, alone=True):
    """Trim DACs and latch. Alone, they hold their own diode nodes and calibration pins."""
    lines = ["Xtrim vdd 0 outp outn dp dn " + " ".join(TRIM_BITS) + " ocal done nbias hg_trimdac",
             "Xlatch vdd 0 outp outn clk cal cmp hg_latch"]
    ports = TRIM_BITS + ("done", "clk", "nbias")
    if alone:
        ports += ("cal", "ocal", "dp", "dn")
    for port in ports:
        lines.append(_held(port, port, op[port]))
    return lines


def loads(header, netlist, op, load_capacitance, output="loads.txt"):
    """Trim DAC, latch and the output capacitors on held outputs."""
    lines = _head("trim DAC, latch and output load, outputs held", header, netlist)
    lines += [f".param vdd={op['vdd']:.9g}", "Vvdd vdd 0 dc {vdd}"]
    lines += _load_instances(op)
    lines += [_held("outp", "outp", op["outp"]), _held("outn", "outn", op["outn"]),
              f"Cop outp 0 {load_capacitance:.6g}", f"Con outn 0 {load_capacitance:.6g}"]
    measured = ("outp", "outn", "dp", "dn")
    lines += ["", ".control", "set num_threads=1", "op", f"echo \"# op\" > {output}",
              f"print {' '.join(f'i(v{port})' for port in measured)} >> {output}"]
    lines += _drive_lines(output, "drive o", _differential("outp", "outn"), measured)
    lines += _drive_lines(output, "drive d", _differential("dp", "dn"), measured,
                          frequencies=(FREQUENCIES[0], FREQUENCIES[-1]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PAIR_SWEEP_V = 0.3
MIRROR_SWEEP_A = 200e-6
LOAD_SWEEP_V = 0.8
# 151 points gave the same THD at every code as 301 (within 0.01 dB at typ) in three quarters of the time
SWEEP_POINTS = 151


def _step(span):
    return 2 * span / (SWEEP_POINTS - 1)


def _held_core(op, drains=True):
    ports = [port for port in CORE_PORTS if drains or port not in ("dp", "dn")]
    return [_held(port, port, op[port]) for port in ports]


def _select_code(code, vdd, null=False):
    return [f"Vg{k} g{k} 0 dc {vdd * (code >= k):.9g}" for k in range(1, 6)] + [
        "Vcal cal 0 dc 0", f"Vocal ocal 0 dc {vdd * null:.9g}"]


def _selects():
    # the unit's driver has its gain bit tied high, as in hg_pga
    return [f"Xsel{k} vdd 0 g{k} cal ocal live{k} base{k} baseb{k} hg_select" for k in range(1, 6)] + [
        "XselU vdd 0 vdd cal ocal liveu baseu basebu hg_select"]


def _levels(circuit):
    """DC values of the circuit's independent sources, and its lines with those values left out."""
    levels = {}
    shape = []
    for line in circuit:
        words = line.split()
        if words and words[0][0].lower() in "vi" and "dc" in words[:-1]:
            place = words.index("dc") + 1
            try:
                float(words[place])
            except ValueError:
                pass
            else:
                levels[words[0].lower()] = words[place]
                words[place] = "*"
        shape.append(" ".join(words))
    return levels, shape


def _sweep_deck(title, header, netlist, circuits, span, outputs):
    """One deck that sweeps at every code and writes each output to {stem}_code{code}.txt.

    The circuits at the codes may differ only in their sources' DC values, which move
    with alter between sweeps, so each sweep sees exactly the circuit of its own code.
    outputs holds (stem, measured sources, scale). A scale is an expression of v(sweep)
    that the file gets in place of the sweep value, and such outputs come last.
    """
    first = circuits[CODES[0]]
    levels, shape = _levels(first)
    step = _step(span)
    lines = _head(title, header, netlist) + first
    lines += ["", ".control", "set num_threads=1", *SWEEP_OPTIONS]
    for code in CODES:
        moved, moved_shape = _levels(circuits[code])
        if moved_shape != shape:
            raise ValueError(f"{title}: the circuit at code {code} differs in more than its sources' levels")
        lines += [f"alter @{name}[dc]={value}" for name, value in moved.items() if value != levels[name]]
        levels = moved
        lines.append(f"dc Vsweep {-span:.6g} {span + step / 2:.6g} {step:.6g}")
        for stem, measured, scale in outputs:
            if scale:
                lines += [f"let drive = {scale}", "setscale drive"]
            lines.append(f"wrdata {stem}_code{code}.txt {' '.join(f'i(v{port})' for port in measured)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _core_at(code, vdd):
    return _core_instances(selects=False) + _selects() + _select_code(code, vdd)


def pair_and_mirror_sweep(header, netlist, ops, diode_currents, pair_stem="pair_sweep",
                          mirror_stem="mirror_sweep"):
    """Two DC transfers on one sweep at each code, the pair's and the core's current mirror.

    The pair's differential drain current is taken against differential input, with its drains
    held at the diode node's operating point through their own sources, so the core only lends
    its degeneration resistor. The core's output currents into held outputs are taken against
    a differential current into its diodes. The pair meets the core at sp and sn alone, where
    the core holds nothing but Rd (the bench checks this in the netlist), so at DC the two
    transfers share no device and one sweep serves both.
    """
    gain = f"{0.5 * MIRROR_SWEEP_A / PAIR_SWEEP_V:.9g}"
    circuits = {}
    for code in CODES:
        op = ops[code]
        circuits[code] = [
            f".param vdd={op['vdd']:.9g}", "Vvdd vdd 0 dc {vdd}", "Vsweep sweep 0 dc 0",
            "Xpair vdd 0 inp inn vicm cal pbias sp sn pdp pdn hg_pair",
            _held("mp", "pdp", op["dp"]), _held("mn", "pdn", op["dn"]),
            _held("vicm", "vicm", op["vicm"]),
            "Einp inp vicm sweep 0 0.5", "Einn inn vicm sweep 0 -0.5",
            f"Idp 0 dp dc {diode_currents[code]:.9g}", f"Gdp 0 dp sweep 0 {gain}",
            f"Idn 0 dn dc {diode_currents[code]:.9g}", f"Gdn 0 dn sweep 0 -{gain}"]
        circuits[code] += _core_at(code, op["vdd"])
        circuits[code] += [port for port in _held_core(op, drains=False) if not port.startswith(("Vsp", "Vsn"))]
    return _sweep_deck("hg_pair and hg_core DC transfers, core outputs held", header, netlist, circuits,
                       PAIR_SWEEP_V, [(pair_stem, ("mp", "mn"), None),
                                      (mirror_stem, ("outp", "outn"), f"2*{gain}*v(sweep)")])


def load_sweep(header, netlist, ops, stem="load_sweep"):
    """Current into the core, trim DAC and latch at the outputs against differential output voltage, at each code."""
    circuits = {}
    for code in CODES:
        op = ops[code]
        circuits[code] = [
            f".param vdd={op['vdd']:.9g}", "Vvdd vdd 0 dc {vdd}", "Vsweep sweep 0 dc 0",
            f"Voutp outp xp dc {op['outp']:.9g}", f"Voutn outn xn dc {op['outn']:.9g}",
            "Exp xp 0 sweep 0 0.5", "Exn xn 0 sweep 0 -0.5"]
        circuits[code] += _core_at(code, op["vdd"])
        circuits[code] += [port for port in _held_core(op)
                           if not port.startswith(("Voutp", "Voutn", "Vnbias"))]
        circuits[code] += _load_instances(op, alone=False)
    return _sweep_deck("output load DC transfer, mirror gates held", header, netlist, circuits,
                       LOAD_SWEEP_V, [(stem, ("outp", "outn"), None)])


NOISE_FREQUENCY = 10e6


def _noise_lines(output, source):
    return ["", ".control", "set num_threads=1",
            f"noise v(no) {source} lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
            "setplot noise1", f"print all > {output}", ".endc", ".end"]


def _sensed(ports):
    return [f"H{port} h{port} 0 V{port} 1" for port in ports]


def pair_noise(header, netlist, op, source_weight, output="pair_noise.txt"):
    """hg_pair's noise as the current it drives into the diode nodes once its sources are free.

    source_weight is the share of a source-node current that reaches the drain with Rd
    and the pair in place.
    """
    lines = _head("hg_pair noise currents, ports held", header, netlist)
    lines += [f".param vdd={op['vdd']:.9g}", "Xpair vdd 0 inp inn vicm cal pbias sp sn dp dn hg_pair",
              "Vvdd vdd 0 dc {vdd}"]
    lines += [_held(port, port, op[port]) for port in PAIR_PORTS + ("vicm", "cal", "pbias")]
    lines += _sensed(("dp", "dn", "sp", "sn"))
    lines.append(f"Bno no 0 v=v(hdp)-v(hdn)+{source_weight:.9g}*(v(hsp)-v(hsn))")
    lines += _noise_lines(output, "Vvicm")
    return "\n".join(lines) + "\n"


def core_noise(header, netlist, op, source_weight, output_weight, output="core_noise.txt"):
    """hg_core's noise at the 10 dB code, referred to a current into the diode nodes."""
    lines = _head("hg_core noise currents at code 5, ports held", header, netlist)
    lines += [f".param vdd={op['vdd']:.9g}", "Vvdd vdd 0 dc {vdd}"]
    lines += _core_at(5, op["vdd"])
    lines += _held_core(op)
    lines += _sensed(("dp", "dn", "sp", "sn", "outp", "outn"))
    lines.append(f"Bno no 0 v=v(hdp)-v(hdn)+{source_weight:.9g}*(v(hsp)-v(hsn))"
                 f"-{output_weight:.9g}*(v(houtp)-v(houtn))")
    lines += _noise_lines(output, "Vvc")
    return "\n".join(lines) + "\n"


def loads_noise(header, netlist, op, output_weight, output="loads_noise.txt"):
    """Trim DACs' and latch noise at the outputs and diode nodes, referred to a current into the diode nodes."""
    lines = _head("trim DAC and latch noise currents, outputs and diode nodes held", header, netlist)
    lines += [f".param vdd={op['vdd']:.9g}", "Vvdd vdd 0 dc {vdd}"]
    lines += _load_instances(op)
    lines += [_held("outp", "outp", op["outp"]), _held("outn", "outn", op["outn"])]
    lines += _sensed(("dp", "dn", "outp", "outn"))
    lines.append(f"Bno no 0 v=v(hdp)-v(hdn)-{output_weight:.9g}*(v(houtp)-v(houtn))")
    lines += _noise_lines(output, "Vnbias")
    return "\n".join(lines) + "\n"
