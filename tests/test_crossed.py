import pytest

from liamash import crossed

ROW = {"name": "ota_dc_gain", "figure": "ota.dc_gain_db", "min": 56}


def test_missing_figure_is_marked_and_counted():
    problems = []
    assert crossed.judge(ROW, [], "ss_85c_1v62", problems) == "missing"
    assert problems


def test_worst_value_is_judged():
    problems = []
    assert crossed.judge(ROW, [74.4, 55.0], "ss_85c_1v62", problems) == "55 fail"
    assert len(problems) == 1
    problems = []
    assert crossed.judge(ROW, [74.4, 70.1], "ss_85c_1v62", problems) == "70.1"
    assert not problems


def test_stretch_failure_is_shown_but_not_counted():
    problems = []
    row = {"name": "decision_time", "figure": "comparator.decision_ns", "max": 5, "stretch": True}
    assert crossed.judge(row, [6.2], "ff_85c_1v62", problems) == "6.2 fail"
    assert not problems


def test_table_marks_a_missing_log(tmp_path):
    runs = tmp_path / "runs"
    folder = runs / "ota" / "spec" / "ota" / "ss_85c_1v62"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("dc_gain_db = 74.4\nphase_margin_deg = 78\n")
    document = tmp_path / "crossed.rst"
    with pytest.raises(SystemExit):
        crossed.main(["crossed", "--runs", str(runs), "--corners", "ss_85c_1v62",
                      "--document", str(document)])
    text = document.read_text()
    assert "74.4" in text
    assert "missing" in text
    assert "Not run yet." in text
