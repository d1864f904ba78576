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


@pytest.mark.parametrize("text, message", [
    ("", "empty log"),
    ("PASS reset: cal 0\n", "is not 'failures = N'"),
    ("PASS reset: cal 0\nfailures = 0\nbench timed out\n", "is not 'failures = N'"),
    ("PASS reset: cal 0\nfailures = -1\n", "is not 'failures = N'"),
    ("PASS reset: cal 0\nfailures = 0.5\n", "is not 'failures = N'"),
    ("failures = 0\n", "no check ran"),
    ("FAIL sweep: trim 40\nfailures = 0\n", "1 FAIL lines against failures = 0"),
    ("PASS reset: cal 0\nfailures = 2\n", "0 FAIL lines against failures = 2"),
    ("PASS reset: cal 0\nVCD warning: no dump\nfailures = 0\n", "unexpected line"),
])
def test_check_log_garbled(tmp_path, text, message):
    path = tmp_path / "bench.log"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_check_log(path, "failures")


def test_check_log_missing(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_check_log(tmp_path / "absent.log", "failures")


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


@pytest.mark.parametrize("text, message", [
    ("worst slack max 1.0\nworst slack min 0.2\n", "no time unit"),
    (" time 1ns\nworst slack max 1.0\n", "no worst min slack"),
    (" time 1ns\nworst slack max abc\nworst slack min 0.2\n", "is not a number"),
    (" time 1ns\nworst slack max nan\nworst slack min 0.2\n", "is not finite"),
    (" time 1ns\nworst slack max 1.0\nworst slack max 2.0\nworst slack min 0.2\n", "given twice"),
])
def test_worst_slack_garbled(tmp_path, text, message):
    path = tmp_path / "timing.log"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_worst_slack(path)


# violations

def test_route_drc(cases, tmp_path):
    assert count_route_drc(cases / "route_drc.rpt") == 2
    clean = tmp_path / "clean.rpt"
    clean.write_text("")
    assert count_route_drc(clean) == 0


def test_route_drc_garbled(tmp_path):
    path = tmp_path / "drc.rpt"
    path.write_text("Segmentation fault\n")
    with pytest.raises(MeasurementError, match="unexpected line"):
        count_route_drc(path)
    with pytest.raises(MeasurementError, match="cannot read"):
        count_route_drc(tmp_path / "absent.rpt")


def test_antenna(cases, tmp_path):
    assert count_antenna(cases / "antenna.log") == 3
    path = tmp_path / "antenna.log"
    path.write_text("[ERROR ORD-0005] odb file not found\n")
    with pytest.raises(MeasurementError, match="no antenna summary"):
        count_antenna(path)


def test_klayout_drc(cases, tmp_path):
    assert count_klayout_drc(cases / "klayout_drc.lyrdb") == 3
    clean = tmp_path / "clean.lyrdb"
    clean.write_text("<report-database><categories/><items/></report-database>")
    assert count_klayout_drc(clean) == 0


@pytest.mark.parametrize("text, message", [
    ("<report-database><categories/><items>", "unclosed token|no element found"),
    ("<html><categories/></html>", "not a KLayout report database"),
    ("<report-database><items/></report-database>", "not a KLayout report database"),
])
def test_klayout_drc_garbled(tmp_path, text, message):
    path = tmp_path / "drc.lyrdb"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        count_klayout_drc(path)
