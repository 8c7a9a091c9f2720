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


def write_codes(runs, zero_codes, gain_codes):
    folder = runs / "spec" / "testmode"
    for sample, (zero, gain) in enumerate(zip(zero_codes, gain_codes), start=1):
        for prefix, code in (("tt_sample_", gain), ("tt_tm_code_1_sample_", zero)):
            run = folder / f"{prefix}{sample}"
            run.mkdir(parents=True)
            error = 100 * (gain - 192) / 192
            text = f"code = {code}\n" + (f"gain_error_pct = {error:.3f}\n" if prefix == "tt_sample_" else "")
            (run / "post.log").write_text(text)
    (runs / "exit_status").write_text("0\n")


def test_codes_name_the_zero_code_extremes(tmp_path):
    runs = tmp_path / "runs"
    zero = [0] * crossed.SAMPLES
    zero[20], zero[29] = -3, 5
    gain = [192] * crossed.SAMPLES
    gain[20], gain[29] = 189, 194
    write_codes(runs, zero, gain)
    document = tmp_path / "crossed.rst"
    crossed.main(["codes", "--runs", str(runs), "--document", str(document)])
    text = " ".join(document.read_text().split())
    assert "most negative zero code is -3, at sample 21, whose gain code is 189" in text
    assert "most positive is 5, at sample 30, whose gain code is 194" in text


def test_codes_fail_on_a_missing_sample(tmp_path):
    runs = tmp_path / "runs"
    write_codes(runs, [0] * crossed.SAMPLES, [192] * crossed.SAMPLES)
    for log in (runs / "spec" / "testmode" / "tt_tm_code_1_sample_7").iterdir():
        log.unlink()
    document = tmp_path / "crossed.rst"
    with pytest.raises(SystemExit):
        crossed.main(["codes", "--runs", str(runs), "--document", str(document)])
    assert "missing" in document.read_text()
