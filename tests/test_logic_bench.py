import numpy as np
import pytest

from liamash import logic_bench, loop

CLOCKS = 700


def three_y_with(y1_pulse=None, y2_step=None):
    y1 = np.zeros(CLOCKS, dtype=int)
    y2 = np.zeros(CLOCKS, dtype=int)
    if y1_pulse is not None:
        y1[y1_pulse] = 1
    if y2_step is not None:
        y2[y2_step:] = 3
    return loop.recombine(y1, y2)


def modes(*runs):
    tm = np.concatenate([np.full(length, mode) for mode, length in runs])
    return np.r_[tm, np.zeros(CLOCKS - len(tm), dtype=int)]


def test_frame_timing_and_repeat():
    start = 10
    tm = modes((0b00, start), (0b10, CLOCKS - start))
    frames = logic_bench.frame_schedule(tm, three_y_with())
    assert [edge for edge, _ in frames] == [start + 274, start + 274 + 288]
    assert [code for _, code in frames] == [-768, -768]


@pytest.mark.parametrize("offset, code", [(-1, -768), (0, -762), (255, -762), (256, -768)])
def test_window_follows_y1_of_the_clock_before(offset, code):
    start = 10
    first = start + 2 + 16
    tm = modes((0b00, start), (0b01, 400))
    three_y = three_y_with(y1_pulse=first + offset - 1)
    assert logic_bench.frame_schedule(tm, three_y) == [(start + 274, code)]


def test_flash_step_adds_its_difference():
    tm = modes((0b00, 10), (0b10, 400))
    assert logic_bench.frame_schedule(tm, three_y_with(y2_step=100)) == [(284, -768 + 6)]


def test_mode_change_restarts_and_drops_the_cut_frame():
    tm = modes((0b00, 10), (0b10, 150), (0b01, 300))
    assert logic_bench.frame_schedule(tm, three_y_with()) == [(160 + 274, -768)]


def test_frame_cut_in_its_last_bit_is_dropped():
    # tvalid falls at edge a + 290, and the next mode takes two edges to reach the sequence
    for length, frames in ((287, 0), (288, 1)):
        tm = modes((0b00, 10), (0b01, length))
        assert len(logic_bench.frame_schedule(tm, three_y_with())) == frames


def test_normal_modes_send_no_frame():
    tm = modes((0b00, 300), (0b11, CLOCKS - 300))
    assert logic_bench.frame_schedule(tm, three_y_with()) == []


def test_misaligned_3y_fails():
    with pytest.raises(ValueError):
        logic_bench.frame_schedule(modes((0b01, CLOCKS)), np.zeros(CLOCKS, dtype=int))


def test_ideal_codes_of_the_model():
    for x, ideal in ((0.0, 0), (0.25, 192)):
        y1, y2, recombine = logic_bench.cascade(np.full(600, x))
        assert abs(recombine(y1, y2)[300:556].sum() - ideal) <= 8


def test_flash_bits_are_counted():
    assert list(logic_bench.thermometer([0, 1, 2, 3])) == [0b000, 0b001, 0b011, 0b111]
    assert list(logic_bench.ones([0b000, 0b100, 0b101, 0b111])) == [0, 1, 2, 3]


def test_count_is_read():
    assert logic_bench.read_count("# x\nerrors = 0\nchecks = 12\n", "errors") == 0
    assert logic_bench.read_count("errors = 17\n", "errors") == 17


@pytest.mark.parametrize("text", ["", "checks = 3\n", "errors = \n", "errors = 1.5\n",
                                  "errors = -1\n", "errors = 0\nerrors = 0\n"])
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        logic_bench.read_count(text, "errors")


@pytest.mark.parametrize("bench, log", [
    ("bench", "checks = 6780\nframes_read = 14\n"),
    ("bench", "checks = 6780\nframes_read = 14\nerrors = none\n"),
    ("reset", "frames = 3\nreads = 2638\n"),
    ("reset", "frames = 3\nreads = 2638\nunknown = ?\n"),
    ("reset", "frames = 3\nreads = 12\nunknown = 0\n"),
])
def test_testbench_output_missing_or_garbled_fails(tmp_path, monkeypatch, capsys, bench, log):
    monkeypatch.setattr(logic_bench, "run_icarus", lambda folder, sources, plusargs=(): log)
    assert logic_bench.main([bench, "--out", str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_icarus_failure_fails(tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial $display(\"errors = 0\") endmodule\n")
    with pytest.raises(RuntimeError):
        logic_bench.run_icarus(tmp_path, [broken])
