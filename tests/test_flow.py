from pathlib import Path

import pytest

from liamash import flow

CASES = Path(__file__).parent / "cases" / "flow"


def test_drc_report_is_counted():
    assert flow.count_drc((CASES / "route_drc.rpt").read_text()) == 3
    assert flow.count_drc("") == 0


def test_antenna_takes_the_last_check():
    assert flow.read_antenna((CASES / "route.log").read_text()) == 1


def test_antenna_check_missing_fails():
    with pytest.raises(ValueError):
        flow.read_antenna("[INFO DRT-0199]   Number of violations = 0.\n")


def test_slacks_are_read():
    assert flow.read_slacks((CASES / "sta_ff.log").read_text()) == (41.2592, 0.0884)


@pytest.mark.parametrize("text", [
    "worst slack max 41.2592\n",
    "worst slack max 41.2592\nworst slack min 0.0x84\n",
    "worst slack max 41.2592\nworst slack min 0.0884\nworst slack min 0.0884\n",
    "",
])
def test_slacks_missing_or_garbled_fail(text):
    with pytest.raises(ValueError):
        flow.read_slacks(text)


def test_slacks_fail_on_missing_constraints():
    text = (CASES / "sta_ff.log").read_text()
    text += "Warning: There are 13 unconstrained endpoints.\n  sel_fs4\n"
    with pytest.raises(ValueError):
        flow.read_slacks(text)


def test_worst_slack_in_either_order():
    assert flow.worst({"setup slow": 39.7, "hold fast": -0.02}) == ("hold fast", -0.02)
    assert flow.worst({"hold fast": 0.09, "setup slow": -1.5}) == ("setup slow", -1.5)
    with pytest.raises(ValueError):
        flow.worst({})


def test_power_of_the_typical_corner():
    text = (CASES / "finish.rpt").read_text()
    assert flow.read_power(text) == pytest.approx(5.37e-05)
    assert flow.read_power(text, "slow") == pytest.approx(4.15e-05)


def test_power_missing_corner_fails():
    text = (CASES / "finish.rpt").read_text()
    with pytest.raises(ValueError):
        flow.read_power(text.split("Corner: typical")[0])
    with pytest.raises(ValueError):
        flow.read_power("")


def test_cells_leave_out_taps():
    assert flow.read_cells((CASES / "report.json").read_text()) == (346, pytest.approx(11111.3))
    with pytest.raises(ValueError):
        flow.read_cells('{"finish__design__die__area": 11111.3}')


def test_missing_report_fails_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", lambda work, cores: None)
    assert flow.main(["--out", str(tmp_path)]) == 1
    assert "5_route_drc.rpt" in capsys.readouterr().err


def test_failed_flow_fails_the_run(tmp_path, monkeypatch):
    def broken(work, cores):
        raise RuntimeError("the flow exited with 2")
    monkeypatch.setattr(flow, "run_flow", broken)
    assert flow.main(["--out", str(tmp_path)]) == 1
