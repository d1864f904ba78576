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


def test_samples_need_every_figure(tmp_path):
    for index, text in enumerate(["gain_code0_db = 1.0\ngain_code1_db = 3.0\n", "gain_code0_db = 1.0\n",
                                  "gain_code0_db = 0.5\ngain_code1_db = 2.4\n"]):
        folder = tmp_path / "spec" / "gain" / f"typ_sample{index + 1}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    samples = model_table.read_samples(tmp_path, "gain", "post.log", ["gain_code0_db", "gain_code1_db"])
    assert len(samples) == 2
    steps = [sample["gain_code1_db"] - sample["gain_code0_db"] for sample in samples]
    assert model_table.sigma(steps) == pytest.approx(0.1 / math.sqrt(2))


def test_sigma_of_one_sample_is_no_figure():
    assert model_table.number(model_table.sigma([1.0])) == "no figure"
