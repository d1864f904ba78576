import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).parent.parent
_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)

PENDING = """hammock_gain:spec:model_gain  the model is not built yet
bandwidth_120                 stretch row missed: 104.1 MHz at ss_hot
hg_*:spec:slack               no flow yet
"""

CONFIG = """
[[bench]]
name = "step"
deck = "bench/step.spice"
post = "python3 -m hgmeas step $SIGNOFF_DIR/step.txt --changes 20e-9,40e-9 --end 60e-9"
"""


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    pending = datasheet.read_pending(path)
    assert datasheet.pending_reason("hammock_gain", "model_gain", pending) == "the model is not built yet"
    assert datasheet.pending_reason("hammock_gain", "bandwidth_120", pending).startswith("stretch row")
    assert datasheet.pending_reason("hg_core", "slack", pending) == "no flow yet"
    assert datasheet.pending_reason("hammock_gain", "slack", pending) is None
    assert datasheet.pending_reason("hammock_gain", "noise", pending) is None


def test_limits():
    assert datasheet.limit_text({"min": 80, "unit": "MHz"}) == "at least 80 MHz"
    assert datasheet.limit_text({"max": 6, "unit": "mV"}) == "at most 6 mV"
    assert datasheet.limit_text({"min": -10, "max": 10, "unit": "mV"}) == "-10 to 10 mV"
    assert datasheet.limit_text({"min": 32, "max": 32}) == "exactly 32"
    assert datasheet.limit_text({"max": 0.25, "statistic": "sigma"}) == "sigma at most 0.25"
    assert datasheet.limit_text({"stretch": True, "statistic": "sigma"}) == "sigma, reported"


@pytest.mark.parametrize("row, status, reason, expected", [
    ({}, {"status": "met on the schematic"}, None, "met"),
    ({}, {"status": "missed on the schematic"}, None, "unmet"),
    ({"stretch": True}, {"status": "missed on the schematic (stretch)"}, None, "unmet (stretch)"),
    ({"stretch": True}, {"status": "missed on the schematic (stretch)", "worst": "104.39"},
     "out of reach so far", "unmet (stretch), pending: out of reach so far"),
    ({"stretch": True}, {"status": "not measured (stretch)", "worst": ""}, "no model yet",
     "pending: no model yet (stretch)"),
    ({}, {"status": "not measured", "worst": ""}, "the model is not built yet",
     "pending: the model is not built yet"),
    ({}, None, None, "not in this run"),
])
def test_statuses(row, status, reason, expected):
    assert datasheet.status_text(row, status, reason) == expected


def test_sources(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "bench" / "common").mkdir(parents=True)
    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "top.spice").write_text(
        ".subckt top a b\nXcore a b vc\n+ live1 hg_core\n.ends top\n")
    (tmp_path / "bench" / "common" / "fixture.spice").write_text(".include circuit/top.spice\n")
    (tmp_path / "bench" / "ac.spice").write_text("ac\n.include bench/common/fixture.spice\n.end\n")
    (tmp_path / "bench" / "latch.spice").write_text("latch\nXl a b c hg_latch\n.end\n")
    benches = {"ac": {"deck": "bench/ac.spice"}, "latch": {"deck": "bench/latch.spice"}}
    drawn = ["hg_core"]
    assert datasheet.row_source({"name": "bandwidth", "figure": "ac.bw_mhz"}, benches, drawn) \
        == "extracted core"
    assert datasheet.row_source({"name": "latch", "figure": "latch.offset_mv"}, benches, drawn) \
        == "schematic"
    assert datasheet.row_source({"name": "bandwidth", "figure": "ac.bw_mhz"}, benches, []) == "schematic"
    assert datasheet.row_source({"figure": "model.thd_dbc"}, benches, drawn) == "model"
    assert datasheet.row_source({"figure": "sar.failures"}, benches, drawn) == "RTL"
    assert datasheet.row_source({"figure": "flow.slack_ns"}, benches, drawn) == "routed netlist"
    with pytest.raises(datasheet.DatasheetError, match="no bench trim"):
        datasheet.row_source({"name": "trim_span", "figure": "trim.offset_ratio"}, benches, drawn)


def test_sources_of_several_drawn_blocks(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "ac.spice").write_text("ac\nXp a b hg_pair\nXc a b\n+ c hg_core\nXt a hg_trimdac\n.end\n")
    (tmp_path / "bench" / "latch.spice").write_text("latch\nXl a b c hg_latch\n.end\n")
    benches = {"ac": {"deck": "bench/ac.spice"}, "latch": {"deck": "bench/latch.spice"}}
    drawn = ["hg_trimdac", "hg_latch", "hg_core", "hg_pair"]
    assert datasheet.row_source({"name": "bandwidth", "figure": "ac.bw_mhz"}, benches, drawn) \
        == "extracted core, pair and trim DACs"
    assert datasheet.row_source({"name": "latch", "figure": "latch.offset_mv"}, benches, drawn) \
        == "extracted latch"
    assert datasheet.row_source({"name": "bandwidth", "figure": "ac.bw_mhz"}, benches, ["hg_pair"]) \
        == "extracted pair"


@pytest.mark.parametrize("cells, expected", [
    ([], "schematic"),
    (["hg_core"], "extracted core"),
    (["hg_latch", "hg_core"], "extracted core and latch"),
    (["hg_core", "hg_latch"], "extracted core and latch"),
    (["hg_trimdac", "hg_pair", "hg_core"], "extracted core, pair and trim DACs"),
])
def test_extracted_label(cells, expected):
    assert datasheet.extracted_label(cells) == expected


def test_extracted_label_unknown_cell():
    with pytest.raises(datasheet.DatasheetError, match="hg_mystery"):
        datasheet.extracted_label(["hg_core", "hg_mystery"])


def write_step(folder, tau, levels, changes, stop):
    step = 20e-12
    t = np.arange(0, stop + step / 2, step)
    v = np.full_like(t, levels[0])
    for change, before, after in zip(changes, levels, levels[1:]):
        later = t > change
        v[later] += (after - before) * (1 - np.exp(-(t[later] - change) / tau))
    folder.mkdir(parents=True)
    rows = np.column_stack([t, v, t, np.full_like(t, 0.45)])
    np.savetxt(folder / "step.txt", rows, fmt="%.10e")


def two_changes(tmp_path, monkeypatch):
    """A configuration with a step bench of two changes, and a run folder with typ in it."""
    monkeypatch.setattr(datasheet, "WALK", [0, 1, 0])
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    run = tmp_path / "run"
    write_step(run / "spec" / "step" / "typ", 1e-9, [0.05, 0.06, 0.05], [20e-9, 40e-9], 60e-9)
    return config, run


def test_settling_worst_over_corners(tmp_path, monkeypatch):
    config, run = two_changes(tmp_path, monkeypatch)
    write_step(run / "spec" / "step" / "ss_hot", 2e-9, [0.05, 0.06, 0.05], [20e-9, 40e-9], 60e-9)
    for corners in (["typ", "ss_hot"], ["ss_hot", "typ"]):
        changes, _, _, times = datasheet.settling(run, config, corners)
        assert changes == [20e-9, 40e-9]
        assert datasheet.worst(times[0]) == ("ss_hot", pytest.approx(2e-9 * np.log(100), rel=5e-3))


def test_settling_run_folder_missing(tmp_path, monkeypatch):
    config, run = two_changes(tmp_path, monkeypatch)
    with pytest.raises(datasheet.DatasheetError, match="ss_hot is missing"):
        datasheet.settling(run, config, ["typ", "ss_hot"])


def test_settling_walk_and_changes_disagree(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    with pytest.raises(datasheet.DatasheetError, match="2 changes"):
        datasheet.settling(tmp_path / "run", config, ["typ"])


def test_gain_table(tmp_path):
    run = tmp_path / "run"
    for corner, offset in [("typ", 0.0), ("ss_hot", -0.3)]:
        folder = run / "spec" / "gain" / corner
        folder.mkdir(parents=True)
        (folder / "gain.txt").write_text("".join(f"{code} {2 * code + offset}\n" for code in range(6)))
    gains, lines = datasheet.gain_table(run, ["typ", "ss_hot"])
    assert gains["ss_hot"][5] == pytest.approx(9.7)
    assert lines[2] == "| 0 (0 dB) | 0.00 | -0.30 | 0.30 |"


def test_gain_table_garbled(tmp_path):
    folder = tmp_path / "run" / "spec" / "gain" / "typ"
    folder.mkdir(parents=True)
    (folder / "gain.txt").write_text("0 0\n1 2\n2 nan\n3 6\n4 8\n5 10\n")
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        datasheet.gain_table(tmp_path / "run", ["typ"])


@pytest.mark.parametrize("corners, garble, message", [
    ("typ,ss_hot", None, "ss_hot.json is missing"),
    ("typ", '"bw_mhz": 118.0,', "no bw_mhz"),
    ("typ", None, "no offset_input_sigma_mv"),
])
def test_no_datasheet_without_the_model(tmp_path, capsys, cases, corners, garble, message):
    model = tmp_path / "model"
    model.mkdir()
    text = (cases / "model_typ.json").read_text()
    (model / "typ.json").write_text(text.replace(garble, "") if garble else text)
    out = tmp_path / "datasheet.md"
    status = datasheet.main(["--model", str(model), "--corners", corners, "--out", str(out),
                             "--curves-command", "curves", "--cal-command", "cal",
                             "--latchnoise-command", "latchnoise"])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_drawn_cells(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "core.toml").write_text('[library]\ncells = ["hg_core"]\nlayout = "build/gds/{cell}.gds"\n')
    (tmp_path / "top.toml").write_text('[library]\ncells = ["hg_pair", "hg_core"]\n\n'
                                       '[[cell]]\nname = "hg_core"\nlayout = "build/gds/hg_core.gds"\n')
    (tmp_path / "plain.toml").write_text('[library]\ncells = ["hg_pair", "hg_core"]\n')
    assert datasheet.drawn_cells("core.toml") == ["hg_core"]
    assert datasheet.drawn_cells("top.toml") == ["hg_core"]
    assert datasheet.drawn_cells("plain.toml") == []


# latch decision noise

def write_latchnoise(folder, corner, total, netlists=("hg_core.schematic.spice", "hg_latch.schematic.spice")):
    run = folder / "spec" / "latchnoise" / corner
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"t_int_ns = 0.89\nlatch_density_nv = 9.2\nlatch_noise_uv = 218\n"
                                  f"amp_noise_uv = 434\ndecision_noise_uv = {total}\n")
    (folder / "netlists").mkdir(exist_ok=True)
    for name in netlists:
        (folder / "netlists" / name).write_text("* netlist\n")


@pytest.mark.parametrize("first, second", [(486.0, 506.0), (506.0, 486.0)])
def test_latch_noise_by_corner(tmp_path, first, second):
    write_latchnoise(tmp_path, "typ", first)
    write_latchnoise(tmp_path, "ss_hot", second)
    figures, source = datasheet.latch_noise(tmp_path, ["typ", "ss_hot"])
    assert figures["typ"]["decision_noise_uv"] == first
    assert figures["ss_hot"]["decision_noise_uv"] == second
    assert source == "schematic"
    corner, value = datasheet.worst({corner: figures[corner]["decision_noise_uv"] for corner in figures})
    assert (corner, value) == (("ss_hot", 506.0) if second > first else ("typ", 506.0))


def test_latch_noise_source_names_each_extracted_block(tmp_path):
    write_latchnoise(tmp_path, "typ", 486.0, netlists=("hg_core.spice", "hg_latch.spice", "hg_pair.schematic.spice"))
    assert datasheet.latch_noise(tmp_path, ["typ"])[1] == "extracted core and latch"


def test_latch_noise_source_follows_the_netlists(tmp_path):
    write_latchnoise(tmp_path, "typ", 486.0, netlists=("hg_core.spice", "hg_latch.schematic.spice"))
    assert datasheet.latch_noise(tmp_path, ["typ"])[1] == "extracted core"
    (tmp_path / "netlists" / "hg_core.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no hg_core"):
        datasheet.latch_noise(tmp_path, ["typ"])


def test_latch_noise_fails_on_a_missing_corner_or_figure(tmp_path):
    write_latchnoise(tmp_path, "typ", "garbled")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.latch_noise(tmp_path, ["typ"])
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.latch_noise(tmp_path, ["ss_hot"])


@pytest.mark.parametrize("count, stride, rows", [(121, 5, 25), (3, 1, 3), (50, 3, 18), (1, 1, 1)])
def test_thinned_keeps_both_ends(count, stride, rows):
    points = [(float(k), 2.0 * k, 0.0) for k in range(count)]
    got_stride, shown = datasheet.thinned(points)
    assert (got_stride, len(shown)) == (stride, rows)
    assert shown[0] == points[0] and shown[-1] == points[-1]
    assert [row[0] for row in shown] == sorted(row[0] for row in shown)


def test_thinned_fails_on_an_empty_sweep():
    with pytest.raises(datasheet.DatasheetError, match="empty"):
        datasheet.thinned([])


# two-part trim: samples, calibration, common mode

def write_sample_logs(run, bench, texts, corner="typ"):
    for index, text in enumerate(texts, start=1):
        folder = run / "spec" / bench / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def figure_lines(**figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


ROWS = {
    "offset_untrimmed": {"figure": "trim.untrimmed_mv", "samples": 3, "statistic": "sigma"},
    "offset_every_code": {"figure": "search.offset_codes_mv", "samples": 2, "max": 6},
    "cm_mismatch": {"figure": "cm.cm_error_mv", "samples": 3, "min": -20, "max": 20},
}


def test_sampled_row_by_figure():
    assert datasheet.sampled_row(ROWS, "cm.cm_error_mv") == ("cm_mismatch", 3)
    with pytest.raises(datasheet.DatasheetError, match="0 rows judge cm.offset_mv"):
        datasheet.sampled_row(ROWS, "cm.offset_mv")
    with pytest.raises(datasheet.DatasheetError, match="no mismatch samples"):
        datasheet.sampled_row({"cm": {"figure": "cm.cm_error_mv"}}, "cm.cm_error_mv")


def test_sample_figures_need_every_sample_and_figure(tmp_path):
    write_sample_logs(tmp_path, "cm", [figure_lines(cm_error_mv=1.5), figure_lines(cm_error_mv=-2.5)])
    assert datasheet.sample_figures(tmp_path, "cm", ["cm_error_mv"], 2) == {
        1: {"cm_error_mv": 1.5}, 2: {"cm_error_mv": -2.5}}
    with pytest.raises(datasheet.DatasheetError, match="expected 1 to 3"):
        datasheet.sample_figures(tmp_path, "cm", ["cm_error_mv"], 3)
    with pytest.raises(datasheet.DatasheetError, match="no line 'offset_mv"):
        datasheet.sample_figures(tmp_path, "cm", ["cm_error_mv", "offset_mv"], 2)
    (tmp_path / "spec" / "cm" / "typ_sample_x").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="not a numbered sample"):
        datasheet.sample_figures(tmp_path, "cm", ["cm_error_mv"], 2)


def search_logs(run, offsets, largest=None):
    texts = []
    for index, values in enumerate(offsets):
        figures = {f"offset_code{code}_mv": value for code, value in enumerate(values)}
        figures["offset_codes_mv"] = largest[index] if largest else max(abs(value) for value in values)
        texts.append(figure_lines(**figures))
    write_sample_logs(run, "search", texts)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_search_offsets_by_sample_and_code(tmp_path, order):
    # sample A's largest is code 0 at -3.2 mV, sample B's code 5 at 2.5 mV
    offsets = [[-3.2, -2.0, 1.1, 0.4, 0.2, 0.3], [0.5, 0.7, -1.0, 1.9, 2.2, 2.5]]
    search_logs(tmp_path, [offsets[index] for index in order])
    _, largest, by_code, lines = datasheet.search_offsets(tmp_path, 2)
    first = order.index(0) + 1
    assert largest[first] == pytest.approx(3.2)
    assert datasheet.worst(largest) == (first, pytest.approx(3.2))
    assert by_code == pytest.approx({0: 3.2, 1: 2.0, 2: 1.1, 3: 1.9, 4: 2.2, 5: 2.5})
    assert lines[1 + first] == f"| {first} | -3.20 | -2.00 | 1.10 | 0.40 | 0.20 | 0.30 | 3.20 |"


def test_search_offsets_check_the_bench_largest(tmp_path):
    search_logs(tmp_path, [[-3.2, 0, 0, 0, 0, 1.0], [0.5, 0, 0, 0, 0, 0]], largest=[1.0, 0.5])
    with pytest.raises(datasheet.DatasheetError, match="sample 1: offset_codes_mv = 1.0"):
        datasheet.search_offsets(tmp_path, 2)


def test_search_offsets_fail_on_a_missing_code(tmp_path):
    write_sample_logs(tmp_path, "search", [figure_lines(offset_code0_mv=1, offset_codes_mv=1)] * 2)
    with pytest.raises(datasheet.DatasheetError, match="offset_code1_mv"):
        datasheet.search_offsets(tmp_path, 2)


def write_cal(run, corner, **changes):
    figures = dict(done_ns=612.3, offset_mv=-0.42, trim_code=35, itrim_code=27, done_held=1)
    figures.update(changes)
    folder = run / "spec" / "cal" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(figure_lines(**{k: v for k, v in figures.items() if v is not None}))


def test_calibration_table(tmp_path):
    write_cal(tmp_path, "typ")
    write_cal(tmp_path, "ss_hot", trim_code=28, itrim_code=40, done_held=0)
    figures, lines = datasheet.calibration_table(tmp_path, ["typ", "ss_hot"])
    assert lines[2] == "| typ | 612.3 | 35 | 27 | -0.42 | yes |"
    assert lines[3] == "| ss_hot | 612.3 | 28 | 40 | -0.42 | no |"


@pytest.mark.parametrize("change, message", [
    ({"itrim_code": None}, "no line 'itrim_code"),
    ({"trim_code": 35.5}, "trim_code = 35.5 is not a 6-bit code"),
    ({"itrim_code": 64}, "itrim_code = 64.0 is not a 6-bit code"),
    ({"done_ns": "nan"}, "done_ns is not finite"),
])
def test_calibration_table_fails_on_a_bad_figure(tmp_path, change, message):
    write_cal(tmp_path, "typ", **change)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.calibration_table(tmp_path, ["typ"])


def test_calibration_section_names_the_worst_sample(tmp_path):
    write_cal(tmp_path, "typ")
    search_logs(tmp_path, [[0.5, 0.7, -1.0, 1.9, 2.2, 2.5], [-3.2, -2.0, 1.1, 0.4, 0.2, 0.3]])
    text = "\n".join(datasheet.calibration_section(tmp_path, ROWS, ["typ"]))
    assert "ocal" in text and "i0 .. i5" in text
    assert "The largest magnitude is 3.20 mV, in sample 2" in text
    assert "3.20, 2.00, 1.10, 1.90, 2.20, 2.50 mV at codes 0 to 5" in text


UNTRIMMED = [(4.0, 1.0), (-2.0, 3.0), (7.0, -1.0)]   # (input part, output part)


def write_trim(run, samples, swap=False):
    texts = []
    for input_part, output_part in samples:
        total = input_part + output_part
        texts.append(figure_lines(untrimmed_mv=total, untrimmed_output_mv=output_part,
                                  untrimmed_input_mv=-input_part if swap else input_part))
    write_sample_logs(run, "trim", texts)


MODEL_PARTS = {"offset_sigma_mv": 7.7, "offset_input_sigma_mv": 7.04, "offset_output_sigma_mv": 3.12}


def test_untrimmed_section_gives_both_parts(tmp_path):
    import statistics
    write_trim(tmp_path, UNTRIMMED)
    totals = [a + b for a, b in UNTRIMMED]
    values = {"offset_untrimmed": {"typ": (statistics.stdev(totals), "mV", "")}, "trim_span": {"typ": (0.16, "", "")}}
    lines = datasheet.untrimmed_section(tmp_path, ROWS, values, MODEL_PARTS)
    text = "\n".join(lines)
    # inputs 4, -2, 7: sigma 4.58, mean 3; outputs 1, 3, -1: sigma 2, mean 1
    assert "| input part at 10 dB (untrimmed_input_mv) | 4.58 | 3.00 | 7.04 |" in text
    assert "| output part, null state (untrimmed_output_mv) | 2.00 | 1.00 | 3.12 |" in text
    assert f"| total at 10 dB (untrimmed_mv) | {statistics.stdev(totals):.2f} | 4.00 | 7.70 |" in text
    # half range 2.65 / 0.16 = 16.5 mV: 6.2 sigma of this draw, 2.0 of the unjoined 8.10 mV draw
    assert "spans 2.0 to 6.2 sigma (2.0 with the 8.10 mV draw)" in text
    assert ("The 3-sample sigma moves with the draw: the same bench gave 8.10 mV on the same seeds "
            "before parallel fingers were joined, and the model gives 7.70 mV.") in text


def test_untrimmed_row_says_that_its_sigma_is_one_draw():
    assert datasheet.row_conditions("offset_untrimmed", "typ, sigma of 30 samples") == \
        "typ, sigma of 30 samples, one draw, see Untrimmed offset"
    assert datasheet.row_conditions("trim_span", "typ, sigma of 30 samples") == "typ, sigma of 30 samples"


def test_untrimmed_section_refuses_a_swapped_input_part(tmp_path):
    import statistics
    write_trim(tmp_path, UNTRIMMED, swap=True)
    values = {"offset_untrimmed": {"typ": (statistics.stdev([5.0, 1.0, 6.0]), "mV", "")},
              "trim_span": {"typ": (0.16, "", "")}}
    with pytest.raises(datasheet.DatasheetError, match="sample 1: untrimmed_input_mv = -4.0"):
        datasheet.untrimmed_section(tmp_path, ROWS, values, MODEL_PARTS)


def test_untrimmed_section_checks_the_signoff_sigma(tmp_path):
    write_trim(tmp_path, UNTRIMMED)
    values = {"offset_untrimmed": {"typ": (1.0, "mV", "")}, "trim_span": {"typ": (0.16, "", "")}}
    with pytest.raises(datasheet.DatasheetError, match="the sign-off run 1.000 mV"):
        datasheet.untrimmed_section(tmp_path, ROWS, values, MODEL_PARTS)
    with pytest.raises(datasheet.DatasheetError, match="no figure of offset_untrimmed"):
        datasheet.untrimmed_section(tmp_path, ROWS, {}, MODEL_PARTS)


@pytest.mark.parametrize("values, worst", [([3.0, -7.5, 6.0], "-7.50 mV, in sample 2"),
                                           ([-6.0, 7.5, 3.0], "7.50 mV, in sample 2"),
                                           ([8.0, -7.5, 3.0], "8.00 mV, in sample 1")])
def test_common_mode_section_worst_by_magnitude(tmp_path, values, worst):
    write_sample_logs(tmp_path, "cm", [figure_lines(cm_error_mv=value) for value in values])
    text = "\n".join(datasheet.common_mode_section(tmp_path, ROWS))
    assert f"the largest {worst}" in text
    assert "row cm_mismatch" in text


def test_common_mode_section_fails_without_every_sample(tmp_path):
    write_sample_logs(tmp_path, "cm", [figure_lines(cm_error_mv=1.0)] * 2)
    with pytest.raises(datasheet.DatasheetError, match="cm bench: samples \\[1, 2\\], expected 1 to 3"):
        datasheet.common_mode_section(tmp_path, ROWS)


# model: offset parts and THD by code

def model_parts(**changes):
    model = {
        "corner": "typ", "offset_input_sigma_mv": 7.04, "offset_output_sigma_mv": 3.12, "thd_dbc": -32.75,
        "thd_code": 0,
        "offset_by_code": {"code": list(range(6)), "input_mv": [2.3, 2.9, 3.6, 4.5, 5.6, 7.04],
                           "output_mv": [3.1] * 5 + [3.12], "total_mv": [3.9, 4.2, 4.8, 5.5, 6.4, 7.7]},
        "thd_by_code": {"code": list(range(6)), "thd_dbc": [-32.75, -38.4, -43.2, -47.6, -51.8, -55.9],
                        "input_peak_mv": [155.0, 123.0, 98.0, 78.0, 62.0, 49.0],
                        "hd2_dbc": [-80.0] * 6, "hd3_dbc": [-33.0, -38.5, -43.3, -47.7, -51.9, -56.0]},
    }
    model.update(changes)
    return model


def write_model(tmp_path, model):
    import json
    path = tmp_path / "typ.json"
    path.write_text(json.dumps(model))
    return path


def test_model_parts_read(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not 'ss_hot'"):
        datasheet.read_model_parts(write_model(tmp_path, model_parts()), "ss_hot")
    parts = datasheet.read_model_parts(write_model(tmp_path, model_parts()), "typ")
    assert parts["offset_input_sigma_mv"] == 7.04
    assert parts["thd_code"] == 0
    assert parts["thd_by_code"]["input_peak_mv"][0] == 155.0


def test_thd_worst_must_match_its_codes(tmp_path):
    # a model that kept the 10 dB figure as its worst
    wrong = model_parts(thd_dbc=-55.9, thd_code=5)
    with pytest.raises(datasheet.DatasheetError, match="worst code is 0"):
        datasheet.read_model_parts(write_model(tmp_path, wrong), "typ")
    reversed_codes = model_parts(thd_dbc=-32.75, thd_code=5)
    reversed_codes["thd_by_code"]["thd_dbc"] = reversed_codes["thd_by_code"]["thd_dbc"][::-1]
    assert datasheet.read_model_parts(write_model(tmp_path, reversed_codes), "typ")["thd_code"] == 5


@pytest.mark.parametrize("change, message", [
    (lambda model: model.pop("offset_output_sigma_mv"), "no offset_output_sigma_mv"),
    (lambda model: model["thd_by_code"]["thd_dbc"].pop(), "thd_by_code.thd_dbc is not a list of 6"),
    (lambda model: model["offset_by_code"].update(code=[5, 4, 3, 2, 1, 0]), "offset_by_code is not given"),
    (lambda model: model["thd_by_code"]["hd3_dbc"].__setitem__(2, "x"), "hd3_dbc\\[2\\] is not a finite"),
])
def test_model_parts_fail_on_a_missing_figure(tmp_path, change, message):
    model = model_parts()
    change(model)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_model_parts(write_model(tmp_path, model), "typ")


def test_thd_code_table():
    models = {"typ": model_parts(), "ss_cold": model_parts()}
    models["ss_cold"]["thd_by_code"] = dict(models["typ"]["thd_by_code"],
                                            thd_dbc=[-34.0, -39.0, -44.0, -48.0, -52.0, -57.1])
    lines = datasheet.thd_code_lines(models, ["typ", "ss_cold"])
    assert lines[0] == "| Code | differential input peak at typ (mV) | typ | ss_cold |"
    assert lines[2] == "| 0 (0 dB) | 155.0 | -32.8 | -34.0 |"
    assert lines[7] == "| 5 (10 dB) | 49.0 | -55.9 | -57.1 |"


# calibration record

def test_calibration_record_codes_and_edges(tmp_path, write_wrdata):
    # output code 35 (100011) from 200 ns, input code 12 (001100) from 400 ns, ocal falls at 250 ns
    t = np.arange(0, 600e-9, 1e-9)
    high = 1.2
    late = t >= 200e-9
    later = t >= 400e-9
    ocal = np.where((t >= 50e-9) & (t < 250e-9), high, 0.0)
    cal = np.where((t >= 50e-9) & (t < 450e-9), high, 0.0)
    done = np.where(t >= 450e-9, high, 0.0)
    trim_bits = [np.full_like(t, high * bit) * late for bit in (1, 0, 0, 0, 1, 1)]
    input_bits = [np.full_like(t, high * bit) * later for bit in (0, 0, 1, 1, 0, 0)]
    path = write_wrdata(tmp_path / "cal.txt", t, np.zeros_like(t), cal, ocal, done, *trim_bits, *input_bits,
                        single_scale=True)
    record = datasheet.calibration_record(path)
    assert int(record["trim"][-1]) == 35 and int(record["itrim"][-1]) == 12
    assert int(record["trim"][100]) == 0
    assert record["ocal_falls"] == pytest.approx(250e-9)
    assert record["done_rises"] == pytest.approx(450e-9)


def test_calibration_record_of_the_old_layout_fails(tmp_path, write_wrdata):
    t = np.arange(0, 10e-9, 1e-9)
    path = write_wrdata(tmp_path / "cal.txt", t, *([np.zeros_like(t)] * 9), single_scale=True)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.calibration_record(path)


def write_latch_run(tmp_path, worst):
    tmp_path.mkdir(parents=True, exist_ok=True)
    config = tmp_path / "hg_latch.toml"
    config.write_text('[[spec]]\nname = "latch_offset"\nfigure = "latch.offset_mv"\nmax = 1.0\n'
                      'statistic = "sigma"\nsamples = 20\nunit = "mV"\nabout = "latch offset sigma"\n')
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        f"| latch offset sigma | at most 1 | {worst} | mV | typ | | | met |\n")
    return config, folder


def test_latch_sigma_from_its_own_run(tmp_path):
    config, folder = write_latch_run(tmp_path, "0.719")
    runs = [("hg_core", "core.toml", tmp_path / "core", {}), ("hg_latch", str(config), folder, {})]
    assert datasheet.latch_sigma(runs) == "0.719 mV"
    with pytest.raises(datasheet.DatasheetError, match="no sign-off run of hg_latch"):
        datasheet.latch_sigma(runs[:1])
    config, folder = write_latch_run(tmp_path / "empty", "")
    with pytest.raises(datasheet.DatasheetError, match="no figure"):
        datasheet.latch_sigma([("hg_latch", str(config), folder, {})])
