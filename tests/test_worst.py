import pytest

from liamash import worst


def test_lower_bound_picks_lowest_in_both_orders():
    assert worst.pick_worst([62.0, 48.5], "min") == 48.5
    assert worst.pick_worst([48.5, 62.0], "min") == 48.5


def test_upper_bound_picks_highest_in_both_orders():
    assert worst.pick_worst([0.4, 3.2], "max") == 3.2
    assert worst.pick_worst([3.2, 0.4], "max") == 3.2


def test_empty_or_unknown_fails():
    with pytest.raises(ValueError):
        worst.pick_worst([], "min")
    with pytest.raises(ValueError):
        worst.pick_worst([1.0], "worst")


def test_command_reads_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("pm_phi1_deg = 71.2\nnoise line\npm_phi2_deg = 64.9\n")
    worst.main([str(log), "phase_margin_deg=min:pm_phi1_deg,pm_phi2_deg"])
    assert capsys.readouterr().out.strip() == "phase_margin_deg = 64.9"
    log.write_text("pm_phi2_deg = 64.9\npm_phi1_deg = 71.2\n")
    worst.main([str(log), "phase_margin_deg=max:pm_phi1_deg,pm_phi2_deg"])
    assert capsys.readouterr().out.strip() == "phase_margin_deg = 71.2"


def test_command_fails_on_missing_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pm_phi1_deg = 71.2\n")
    with pytest.raises(SystemExit):
        worst.main([str(log), "phase_margin_deg=min:pm_phi1_deg,pm_phi2_deg"])
