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


def write_codes(runs, offsets, zero_codes, gain_codes):
    for sample, (offset, zero, gain) in enumerate(zip(offsets, zero_codes, gain_codes), start=1):
        run = runs / "offset" / "spec" / "offset" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"offset_mv = {offset}\n")
        for prefix, code in (("tt_sample_", gain), ("tt_tm_code_1_sample_", zero)):
            run = runs / "testmode" / "spec" / "testmode" / f"{prefix}{sample}"
            run.mkdir(parents=True)
            error = 100 * (gain - 192) / 192
            text = f"code = {code}\n" + (f"gain_error_pct = {error:.3f}\n" if prefix == "tt_sample_" else "")
            (run / "post.log").write_text(text)
    for bench in ("offset", "testmode"):
        (runs / bench / "exit_status").write_text("0\n")


def test_codes_name_the_offset_extremes(tmp_path):
    runs = tmp_path / "runs"
    write_codes(runs, [0.3, 2.2, -0.7, 1.1], [0, 3, -1, 1], [192, 195, 190, 191])
    document = tmp_path / "crossed.rst"
    crossed.main(["codes", "--runs", str(runs), "--samples", "4", "--document", str(document)])
    text = " ".join(document.read_text().split())
    assert ("most negative offset is -0.70 mV, at sample 3, with a gain code of 190, a zero code of -1 "
            "and a tester's gain of 0.995") in text
    assert ("most positive offset is 2.20 mV, at sample 2, with a gain code of 195, a zero code of 3 "
            "and a tester's gain of 1.000") in text


def test_codes_name_the_extremes_in_either_order(tmp_path):
    runs = tmp_path / "runs"
    write_codes(runs, [-0.7, 2.2], [-1, 3], [190, 195])
    document = tmp_path / "crossed.rst"
    crossed.main(["codes", "--runs", str(runs), "--samples", "2", "--document", str(document)])
    text = " ".join(document.read_text().split())
    assert "most negative offset is -0.70 mV, at sample 1" in text
    assert "most positive offset is 2.20 mV, at sample 2" in text


def test_codes_judge_a_gain_error(tmp_path):
    runs = tmp_path / "runs"
    write_codes(runs, [0.1, 0.2], [0, 0], [192, 182])
    document = tmp_path / "crossed.rst"
    with pytest.raises(SystemExit):
        crossed.main(["codes", "--runs", str(runs), "--samples", "2", "--document", str(document)])
    assert "-5.21 fail" in document.read_text()


def test_codes_fail_on_a_missing_sample(tmp_path):
    runs = tmp_path / "runs"
    write_codes(runs, [0.1, 0.2, 0.3], [0, 0, 0], [192, 192, 192])
    for log in (runs / "testmode" / "spec" / "testmode" / "tt_tm_code_1_sample_2").iterdir():
        log.unlink()
    document = tmp_path / "crossed.rst"
    with pytest.raises(SystemExit):
        crossed.main(["codes", "--runs", str(runs), "--samples", "3", "--document", str(document)])
    assert "missing" in document.read_text()


def test_codes_fail_on_a_garbled_offset(tmp_path):
    runs = tmp_path / "runs"
    write_codes(runs, [0.1, 0.2], [0, 0], [192, 192])
    (runs / "offset" / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("offset_mv = ?\n")
    document = tmp_path / "crossed.rst"
    with pytest.raises(SystemExit):
        crossed.main(["codes", "--runs", str(runs), "--samples", "2", "--document", str(document)])


def test_codes_need_a_sample_count(tmp_path):
    with pytest.raises(SystemExit):
        crossed.main(["codes", "--runs", str(tmp_path), "--document", str(tmp_path / "crossed.rst")])


def write_vcm_logs(runs, gate_peaks, left_out=()):
    for corner, peaks in gate_peaks.items():
        folder = runs / "spec" / "vcmwell" / corner
        folder.mkdir(parents=True)
        lines = []
        for run, _ in crossed.VCM_RUNS:
            for name, _, _ in crossed.VCM_FIGURES:
                if (corner, f"{run}_{name}") not in left_out:
                    lines.append(f"{run}_{name} = 0.25")
        lines += [f"well_xint2_xcc1_xchp_peak_ua = {peak}" for peak in peaks]
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    (runs / "exit_status").write_text("0\n")


def gate_row(text):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if "xcore.xint2.xcc1.xchp" in line)
    return [cell.strip(" *-") for cell in lines[index:index + 3]]


def test_vcm_gate_table_takes_the_larger_order(tmp_path):
    runs = tmp_path / "runs"
    write_vcm_logs(runs, {"ss_cold": [0.3, 2.5], "ff_hot": [7.5, 0.4]})
    document = tmp_path / "crossed.rst"
    crossed.main(["vcm-well", "--runs", str(runs), "--document", str(document)])
    text = document.read_text()
    assert gate_row(text) == ["``xcore.xint2.xcc1.xchp``", "2.5", "7.5"]
    assert "supply first, ``ff_hot``" in text
    assert "largest one-clock mean returned into the vdd source" in text


def test_vcm_table_fails_on_a_missing_figure(tmp_path):
    runs = tmp_path / "runs"
    write_vcm_logs(runs, {"ss_cold": [0.3], "ff_hot": [0.4]},
                   left_out={("ff_hot", "supplyfirst_vdd_returned_clock_peak_ua")})
    document = tmp_path / "crossed.rst"
    with pytest.raises(SystemExit):
        crossed.main(["vcm-well", "--runs", str(runs), "--document", str(document)])
    assert "missing" in document.read_text()


def test_vcm_table_fails_on_a_garbled_figure(tmp_path):
    runs = tmp_path / "runs"
    write_vcm_logs(runs, {"ss_cold": [0.3], "ff_hot": [0.4]},
                   left_out={("ss_cold", "powerup_well_dac_peak_ua")})
    log = runs / "spec" / "vcmwell" / "ss_cold" / "run.log"
    log.write_text(log.read_text() + "powerup_well_dac_peak_ua = \n")
    document = tmp_path / "crossed.rst"
    with pytest.raises(SystemExit):
        crossed.main(["vcm-well", "--runs", str(runs), "--document", str(document)])


def write_records(runs, figures):
    for (folder, corner, _, _, _), values in zip(crossed.SWING_RECORDS, figures):
        run = runs / folder / "spec" / "sine" / f"{corner}_run"
        run.mkdir(parents=True)
        (run / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
        (runs / folder / "exit_status").write_text("0\n")


def test_records_table_reads_each_record(tmp_path):
    runs = tmp_path / "runs"
    write_records(runs, [{"sndr_db": 70.1, "hd3_dbc": -74.2}, {"sndr_db": 71.3, "hd3_dbc": -76.0}])
    document = tmp_path / "crossed.rst"
    crossed.main(["records", "--runs", str(runs), "--document", str(document)])
    text = document.read_text()
    assert "70.10" in text and "-74.20" in text and "71.30" in text and "-76.00" in text
    assert "68.42" in text and "-67.79" in text
    assert text.index("70.10") < text.index("71.30")


def test_records_table_fails_on_a_missing_figure(tmp_path):
    runs = tmp_path / "runs"
    write_records(runs, [{"sndr_db": 70.1, "hd3_dbc": -74.2}, {"sndr_db": 71.3}])
    document = tmp_path / "crossed.rst"
    with pytest.raises(SystemExit):
        crossed.main(["records", "--runs", str(runs), "--document", str(document)])
    assert "missing" in document.read_text()


def test_records_table_fails_on_a_failed_run(tmp_path):
    runs = tmp_path / "runs"
    write_records(runs, [{"sndr_db": 70.1, "hd3_dbc": -74.2}, {"sndr_db": 71.3, "hd3_dbc": -76.0}])
    (runs / crossed.SWING_RECORDS[0][0] / "exit_status").write_text("1\n")
    with pytest.raises(SystemExit):
        crossed.main(["records", "--runs", str(runs), "--document", str(tmp_path / "crossed.rst")])
