import json
import math

import pytest

from hgmeas import MeasurementError
from hgmeas.records import read_gains, read_model, read_printed, worst

CAL_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tdone               =  4.052610e-07
done_ns = 355.211
offset_mv = 0.369503
t4v                 =  1.200000e+00
trim_code = 31
done_held = 1
"""


# bench logs

def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CAL_LOG)
    figures = read_printed(log, ["done_ns", "trim_code", "tdone"])
    assert figures == {"done_ns": 355.211, "trim_code": 31.0, "tdone": 4.05261e-07}


def test_printed_takes_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv = 1.5\noffset_mv = 0.25\n")
    assert read_printed(log, ["offset_mv"]) == {"offset_mv": 0.25}


def test_printed_name_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CAL_LOG.replace("trim_code = 31\n", ""))
    with pytest.raises(MeasurementError, match="trim_code"):
        read_printed(log, ["trim_code"])


@pytest.mark.parametrize("value", ["nan", "31x", "inf"])
def test_printed_value_garbled(tmp_path, value):
    log = tmp_path / "run.log"
    log.write_text(CAL_LOG.replace("trim_code = 31", f"trim_code = {value}"))
    with pytest.raises(MeasurementError, match="trim_code"):
        read_printed(log, ["trim_code"])


def test_printed_log_missing(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_printed(tmp_path / "typ" / "run.log", ["done_ns"])


# gain tables

def test_gains(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("# gain_db per gain code\n" + "".join(
        f"{code} {2 * code - 0.2:.3f}\n" for code in range(6)))
    assert read_gains(path) == pytest.approx([-0.2, 1.8, 3.8, 5.8, 7.8, 9.8])


def test_gains_out_of_order(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("0 -0.2\n1 1.8\n3 5.8\n2 3.8\n4 7.8\n5 9.8\n")
    with pytest.raises(MeasurementError):
        read_gains(path)


def test_gains_code_missing(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("0 -0.2\n1 1.8\n2 3.8\n3 5.8\n4 7.8\n")
    with pytest.raises(MeasurementError, match="codes"):
        read_gains(path)


def test_gains_unparsed_line(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("0 -0.2\n1 1.8\n2 3.8\nError: no such vector g\n4 7.8\n5 9.8\n")
    with pytest.raises(MeasurementError):
        read_gains(path)


# worst of several

def test_worst_largest_in_both_orders():
    assert worst({"typ": 3.1, "ss_hot": 7.7}) == ("ss_hot", 7.7)
    assert worst({"ss_hot": 7.7, "typ": 3.1}) == ("ss_hot", 7.7)


def test_worst_smallest_in_both_orders():
    assert worst({"typ": 123.5, "ss_hot": 104.4}, largest=False) == ("ss_hot", 104.4)
    assert worst({"ss_hot": 104.4, "typ": 123.5}, largest=False) == ("ss_hot", 104.4)


def test_worst_of_negative_values():
    assert worst({"typ": -3.4, "ff_cold": -0.5}) == ("ff_cold", -0.5)


def test_worst_refuses_nan():
    with pytest.raises(MeasurementError, match="ss_hot"):
        worst({"typ": 3.1, "ss_hot": math.nan})


def test_worst_of_nothing():
    with pytest.raises(MeasurementError):
        worst({})


# model files

def test_model_case(cases):
    model = read_model(cases / "model_typ.json", "typ")
    assert model["gain_db"]["transistors"][5] == pytest.approx(9.82)
    assert model["gain_error_db"] == pytest.approx(0.03)
    assert model["noise_groups"]["diodes"] == pytest.approx(5.1)
    assert model["parameters"]["gm_pair_ms"] == {"value": 1.93, "unit": "mS", "from": "hg_pair op"}
    assert model["records"]["thd_vs_swing"]["thd_dbc"] == [-60.2, -50.1]


def changed_model(cases, tmp_path, change):
    model = json.loads((cases / "model_typ.json").read_text())
    change(model)
    path = tmp_path / "typ.json"
    path.write_text(json.dumps(model))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda model: model.pop("thd_dbc"), "no thd_dbc"),
    (lambda model: model.update(corner="ss_hot"), "corner"),
    (lambda model: model.update(source="schematic"), "source"),
    (lambda model: model["gain_db"]["model"].pop(), "gain_db.model holds 5"),
    (lambda model: model.update(bw_mhz="118"), "bw_mhz"),
    (lambda model: model.update(codes=[0, 1, 2, 3, 5, 4]), "codes"),
    (lambda model: model["step_sigma_db"].append(0.02), "step_sigma_db"),
    (lambda model: model["records"]["linearity"]["error_pct"].pop(), "different lengths"),
    (lambda model: model["records"].pop("spectrum"), "spectrum"),
    (lambda model: model["parameters"]["gm_pair_ms"].pop("from"), "gm_pair_ms"),
])
def test_model_garbled(cases, tmp_path, change, message):
    with pytest.raises(MeasurementError, match=message):
        read_model(changed_model(cases, tmp_path, change), "typ")


def test_model_nan(cases, tmp_path):
    path = tmp_path / "typ.json"
    path.write_text((cases / "model_typ.json").read_text().replace('"noise_nv": 11.2', '"noise_nv": NaN'))
    with pytest.raises(MeasurementError, match="noise_nv"):
        read_model(path, "typ")


def test_model_missing(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_model(tmp_path / "typ.json", "typ")


def test_model_not_json(tmp_path):
    path = tmp_path / "typ.json"
    path.write_text('{"corner": "typ",')
    with pytest.raises(MeasurementError, match="not JSON"):
        read_model(path, "typ")
