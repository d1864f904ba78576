import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_table  # noqa: E402


def test_printed_figures_by_bench_and_corner(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ac typ: gain_db=9.8, bw_mhz=126.3, peaking_db=0.0\n"
                   "noise ss_hot: vn_nv=11.4\nrow noise, met on the schematic\n")
    printed = model_table.read_printed(log, ["typ", "ss_hot"])
    assert model_table.number(printed["ac"]["typ"]["bw_mhz"], 1) == "126.3"
    assert model_table.number(printed["noise"]["ss_hot"]["vn_nv"], 1) == "11.4"


def write_samples(folder, bench, log_name, texts):
    for index, text in enumerate(texts):
        sample = folder / "spec" / bench / f"typ_sample_{index + 1}"
        sample.mkdir(parents=True)
        (sample / log_name).write_text(text)


def test_samples_by_figure(tmp_path):
    write_samples(tmp_path, "gain", "post.log", ["gain_code0_db = 1.0\ngain_code1_db = 3.0\n",
                                                 "gain_code0_db = 0.5\ngain_code1_db = 2.4\n"])
    samples = model_table.read_samples(tmp_path, "gain", "post.log", ["gain_code0_db", "gain_code1_db"])
    steps = [sample["gain_code1_db"] - sample["gain_code0_db"] for sample in samples]
    assert model_table.sigma(steps) == pytest.approx(0.1 / math.sqrt(2))


@pytest.mark.parametrize("text, message", [
    ("gain_code0_db = 1.0\n", "no gain_code1_db"),
    ("gain_code0_db = 1.0\ngain_code1_db = 2,5\n", "not a number"),
    ("gain_code0_db = 1.0\ngain_code1_db = nan\n", "not finite"),
])
def test_a_sample_without_every_figure_fails(tmp_path, text, message):
    write_samples(tmp_path, "gain", "post.log", ["gain_code0_db = 1.0\ngain_code1_db = 3.0\n", text])
    with pytest.raises(model_table.SampleError, match=message):
        model_table.read_samples(tmp_path, "gain", "post.log", ["gain_code0_db", "gain_code1_db"])


# untrimmed offset in two parts

RECORD = {
    "offset_sigma_mv": 7.7, "offset_input_sigma_mv": 7.04, "offset_output_sigma_mv": 3.12,
    "offset_by_code": {"code": list(range(6)), "input_mv": [2.2, 2.8, 3.5, 4.5, 5.6, 7.04],
                       "output_mv": [3.1, 3.1, 3.1, 3.1, 3.1, 3.12], "total_mv": [3.8, 4.1, 4.7, 5.5, 6.4, 7.7]},
    "offset_groups_mv": {"mirrors": 2.46, "diodes": 6.73, "pair": 1.93, "tails": 0.71, "rl": 1.93},
    "offset_parts": {"input": ["diodes", "pair", "tails"], "output": ["mirrors", "rl"]},
}


def trim_samples(output, inputs):
    # the bench's input part is the total less the output part
    return [{"untrimmed_mv": o + i, "untrimmed_output_mv": o, "untrimmed_input_mv": i}
            for o, i in zip(output, inputs)]


def row_of(lines, label):
    return next(line for line in lines if line.startswith(f"| {label} |"))


def test_offset_parts_beside_the_trim_bench():
    # output part 1, 3 (sigma sqrt(2)); input part -2, 2 (sigma 2 sqrt(2)); total -1, 5 (sigma 3 sqrt(2))
    lines = model_table.offset_lines(RECORD, trim_samples([1.0, 3.0], [-2.0, 2.0]), "model run", "trim run")
    assert row_of(lines, "output part") == "| output part | 3.12 | 1.41 | untrimmed_output_mv |"
    assert row_of(lines, "input part at 10 dB") == "| input part at 10 dB | 7.04 | 2.83 | untrimmed_input_mv |"
    assert row_of(lines, "total at 10 dB") == "| total at 10 dB | 7.70 | 4.24 | untrimmed_mv |"
    assert "`model run`" in lines[0] and "`trim run` (2 samples)" in lines[0]
    assert row_of(lines, "0") == "| 0 | 2.20 | 3.10 | 3.80 |"
    assert row_of(lines, "diodes") == "| diodes | input | 6.73 |"
    assert row_of(lines, "rl") == "| rl | output | 1.93 |"


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("offset_output_sigma_mv"), "no offset_output_sigma_mv"),
    (lambda record: record.pop("offset_by_code"), "no offset_by_code"),
    (lambda record: record["offset_parts"]["output"].remove("rl"), "group rl in no part"),
])
def test_offset_parts_fail_on_a_record_without_them(change, message):
    record = {key: (dict(value) if isinstance(value, dict) else value) for key, value in RECORD.items()}
    record["offset_parts"] = {part: list(names) for part, names in RECORD["offset_parts"].items()}
    change(record)
    with pytest.raises(model_table.SampleError, match=message):
        model_table.offset_lines(record, trim_samples([1.0, 3.0], [-2.0, 2.0]), "model", "trim")


def test_offset_parts_need_two_samples():
    with pytest.raises(model_table.SampleError, match="1 mismatch samples"):
        model_table.offset_lines(RECORD, trim_samples([1.0], [2.0]), "model", "trim")


def test_trim_samples_need_both_parts(tmp_path):
    write_samples(tmp_path, "trim", "run.log", ["untrimmed_mv = 3.0\nuntrimmed_output_mv = 1.0\n"
                                                "untrimmed_input_mv = 2.0\n", "untrimmed_mv = 3.0\n"])
    with pytest.raises(model_table.SampleError, match="no untrimmed_input_mv, untrimmed_output_mv"):
        model_table.read_samples(tmp_path, "trim", "run.log", model_table.TRIM_FIGURES)


# THD by code

def test_thd_by_code_and_corner():
    typ = [-32.8, -38.4, -43.2, -47.6, -51.8, -55.9]
    ss_cold = [-34.0, -39.0, -44.0, -48.0, -52.0, -57.1]
    records = {"typ": {"thd_by_code": {"code": list(range(6)), "thd_dbc": typ}},
               "ss_cold": {"thd_by_code": {"code": list(range(6)), "thd_dbc": ss_cold}}}
    lines = model_table.thd_lines(records)
    assert lines[0] == "| Code | typ | ss_cold |"
    assert lines[2] == "| 0 | -32.8 | -34.0 |"
    assert lines[7] == "| 5 | -55.9 | -57.1 |"
    records["ss_cold"]["thd_by_code"]["thd_dbc"].pop()
    with pytest.raises(model_table.SampleError, match="ss_cold"):
        model_table.thd_lines(records)
    with pytest.raises(model_table.SampleError, match="no thd_by_code"):
        model_table.thd_lines({"typ": {}})


def test_sigma_of_one_sample_is_no_figure():
    assert model_table.number(model_table.sigma([1.0])) == "no figure"


def whole_record():
    record = {"corner": "typ", "gain_db": {"model": [0, 2, 4, 6, 8, 10], "transistors": [0, 2, 4, 6, 8, 10]},
              "gain_error_db": 0.0002, "bw_mhz": 155.5, "noise_nv": 9.72, "noise_groups": {"pair": 4.8},
              "step_sigma_db": [0.0175, 0.015, 0.013, 0.012, 0.011], "thd_dbc": -32.75, "thd_code": 0,
              "thd_by_code": {"code": list(range(6)), "thd_dbc": [-32.75, -38.4, -43.2, -47.6, -51.8, -55.9]}}
    record.update(RECORD)
    return record


def run_table(tmp_path, trim_texts, gain=True):
    import json
    nominal = tmp_path / "nominal"
    (nominal / "spec" / "model" / "typ").mkdir(parents=True)
    (nominal / "spec" / "model" / "typ" / "model.json").write_text(json.dumps(whole_record()))
    mismatch = tmp_path / "mismatch"
    if gain:
        write_samples(mismatch, "gain", "post.log", ["".join(f"gain_code{c}_db = {2 * c + s}\n" for c in range(6))
                                                     for s in (0.0, 0.1)])
    else:
        (mismatch / "spec").mkdir(parents=True)
    write_samples(mismatch, "trim", "run.log", trim_texts)
    for name in ("nominal", "mismatch"):
        (tmp_path / f"{name}.status").write_text("0\n")
        (tmp_path / f"{name}.log").write_text("")
    (tmp_path / "collect").mkdir()
    out = tmp_path / "model.md"
    status = model_table.main([
        "--corners", "typ", "--collect", str(tmp_path / "collect"), "--out", str(out),
        "--nominal", f"{nominal}|{tmp_path / 'nominal.log'}|{tmp_path / 'nominal.status'}|nominal run",
        "--mismatch", f"{mismatch}|{tmp_path / 'mismatch.log'}|{tmp_path / 'mismatch.status'}|mismatch run"])
    return status, out.read_text()


def test_table_from_both_runs(tmp_path):
    status, text = run_table(tmp_path, ["untrimmed_mv = -1\nuntrimmed_output_mv = 1\nuntrimmed_input_mv = -2\n",
                                        "untrimmed_mv = 5\nuntrimmed_output_mv = 3\nuntrimmed_input_mv = 2\n"])
    assert status == 0
    assert "| input part at 10 dB | 7.04 | 2.83 | untrimmed_input_mv |" in text
    assert "| THD at 300 mVppd, worst code, model (dBc) | -32.8 |" in text
    assert "## Failures" not in text


def test_table_fails_without_the_output_part(tmp_path):
    status, text = run_table(tmp_path, ["untrimmed_mv = -1\nuntrimmed_output_mv = 1\nuntrimmed_input_mv = -2\n",
                                        "untrimmed_mv = 5\n"])
    assert status == 1
    assert "## Failures" in text and "no untrimmed_input_mv, untrimmed_output_mv" in text
    assert "| input part at 10 dB |" not in text


def test_table_keeps_the_offset_parts_without_gain_samples(tmp_path):
    status, text = run_table(tmp_path, ["untrimmed_mv = -1\nuntrimmed_output_mv = 1\nuntrimmed_input_mv = -2\n",
                                        "untrimmed_mv = 5\nuntrimmed_output_mv = 3\nuntrimmed_input_mv = 2\n"],
                             gain=False)
    assert status == 1
    assert "- No mismatch samples of the gain bench were found at typ." in text
    assert "| output part | 3.12 | 1.41 | untrimmed_output_mv |" in text
