import functools

import pytest

from hgmeas.cli import main
from hgmeas.logic import (
    count_antenna,
    count_klayout_drc,
    count_route_drc,
    read_check_log,
    read_worst_slack,
)
from hgmeas.wrdata import MeasurementError


def figures(capsys, *argv):
    code = main([str(argument) for argument in argv])
    out, err = capsys.readouterr()
    assert code == 0, err
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def fails(capsys, *argv, message):
    code = main([str(argument) for argument in argv])
    out, err = capsys.readouterr()
    assert code == 1
    assert out == ""
    assert message in err


# logic bench logs

def test_check_log(cases):
    assert read_check_log(cases / "logic_bench.log", "failures") == (1, 4)
    assert read_check_log(cases / "logic_reset.log", "reset_failures") == (2, 3)


def test_sar_adds_both_logs(capsys, cases):
    result = figures(capsys, "sar", cases / "logic_bench.log", cases / "logic_reset.log")
    assert result == {"failures": 3, "bench_failures": 1, "reset_failures": 2, "checks": 7}


def test_sar_logs_swapped(capsys, cases):
    fails(capsys, "sar", cases / "logic_reset.log", cases / "logic_bench.log",
          message="is not 'failures = N'")


# timing

def test_worst_slack_ns(cases):
    assert read_worst_slack(cases / "flow_timing_slow.log") == pytest.approx((3.8656, 0.3283))


def test_worst_slack_ps_in_ns(cases):
    assert read_worst_slack(cases / "flow_timing_ps.log") == pytest.approx((2.5, -0.045))


@pytest.mark.parametrize("slow, fast, corner", [
    ("flow_timing_slow.log", "flow_timing_ps.log", "fast"),
    ("flow_timing_ps.log", "flow_timing_slow.log", "slow"),
])
def test_flow_worst_of_corners(capsys, cases, slow, fast, corner):
    result = figures(capsys, "flow", "--timing", f"slow={cases / slow}", "--timing", f"fast={cases / fast}",
                     "--route-drc", cases / "route_drc.rpt", "--antenna", cases / "antenna.log",
                     "--klayout", cases / "klayout_drc.lyrdb")
    assert result["slack_ns"] == pytest.approx(-0.045)
    assert result[f"hold_slack_{corner}_ns"] == pytest.approx(-0.045)
    assert result[f"setup_slack_{corner}_ns"] == pytest.approx(2.5)
    assert result["violations"] == 2 + 3 + 3


def test_flow_needs_both_corners(capsys, cases):
    fails(capsys, "flow", "--timing", f"slow={cases / 'flow_timing_slow.log'}",
          "--route-drc", cases / "route_drc.rpt", "--antenna", cases / "antenna.log",
          "--klayout", cases / "klayout_drc.lyrdb", message="no --timing report for the fast corner")


# violations

def test_route_drc(cases, tmp_path):
    assert count_route_drc(cases / "route_drc.rpt") == 2
    clean = tmp_path / "clean.rpt"
    clean.write_text("")
    assert count_route_drc(clean) == 0


def test_antenna(cases):
    assert count_antenna(cases / "antenna.log") == 3


def test_klayout_drc(cases, tmp_path):
    assert count_klayout_drc(cases / "klayout_drc.lyrdb") == 3
    clean = tmp_path / "clean.lyrdb"
    clean.write_text("<report-database><categories/><items/></report-database>")
    assert count_klayout_drc(clean) == 0


# missing and garbled inputs

check_log = functools.partial(read_check_log, total_name="failures")

GARBLED = [
    (check_log, "", "empty log"),
    (check_log, "PASS reset: cal 0\n", "is not 'failures = N'"),
    (check_log, "PASS reset: cal 0\nfailures = 0\nbench timed out\n", "is not 'failures = N'"),
    (check_log, "PASS reset: cal 0\nfailures = -1\n", "is not 'failures = N'"),
    (check_log, "PASS reset: cal 0\nfailures = 0.5\n", "is not 'failures = N'"),
    (check_log, "failures = 0\n", "no check ran"),
    (check_log, "FAIL sweep: trim 40\nfailures = 0\n", "1 FAIL lines against failures = 0"),
    (check_log, "PASS reset: cal 0\nfailures = 2\n", "0 FAIL lines against failures = 2"),
    (check_log, "PASS reset: cal 0\nVCD warning: no dump\nfailures = 0\n", "unexpected line"),
    (read_worst_slack, "worst slack max 1.0\nworst slack min 0.2\n", "no time unit"),
    (read_worst_slack, " time 1ns\nworst slack max 1.0\n", "no worst min slack"),
    (read_worst_slack, " time 1ns\nworst slack max abc\nworst slack min 0.2\n", "is not a number"),
    (read_worst_slack, " time 1ns\nworst slack max nan\nworst slack min 0.2\n", "is not finite"),
    (read_worst_slack, " time 1ns\nworst slack max 1.0\nworst slack max 2.0\nworst slack min 0.2\n",
     "given twice"),
    (count_route_drc, "Segmentation fault\n", "unexpected line"),
    (count_antenna, "[ERROR ORD-0005] odb file not found\n", "no antenna summary"),
    (count_klayout_drc, "<report-database><categories/><items>", "unclosed token|no element found"),
    (count_klayout_drc, "<html><categories/></html>", "not a KLayout report database"),
    (count_klayout_drc, "<report-database><items/></report-database>", "not a KLayout report database"),
]


@pytest.mark.parametrize("reader, text, message", GARBLED)
def test_garbled_input_fails(tmp_path, reader, text, message):
    path = tmp_path / "report"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        reader(path)


@pytest.mark.parametrize("reader", [check_log, read_worst_slack, count_route_drc, count_antenna,
                                    count_klayout_drc])
def test_missing_input_fails(tmp_path, reader):
    with pytest.raises(MeasurementError, match="cannot read"):
        reader(tmp_path / "absent")
