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
