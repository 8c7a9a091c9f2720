import numpy as np
import pytest

from liamash import timing_post, waves

VDD = 1.8
PERIOD = 125e-9


def square(time, period, high_from, high_to):
    phase = np.mod(time, period)
    return np.where((phase >= high_from) & (phase < high_to), VDD, 0.0)


def table(bit_delay=4e-9, stream_delay=1e-9, clocks=24):
    time = np.arange(0, clocks * PERIOD, 0.05e-9)
    clock = square(time, PERIOD, 0, PERIOD / 2)
    # each bit toggles every second clock, the given delay after the rising edge
    bit = square(time - bit_delay, 2 * PERIOD, 0, PERIOD)
    stream = square(time - PERIOD / 2 - stream_delay, 2 * PERIOD, 0, PERIOD)
    columns = {"time": time, "clk": clock, "y1_out": stream, "y2_out1": stream, "y2_out0": stream}
    for name in timing_post.STAGE_BITS:
        columns[name] = bit
    return columns


def test_known_delays():
    figures = timing_post.stage_timing(table(), VDD, 2 * PERIOD)
    assert figures["bits_valid_ns"] == pytest.approx(4.0, abs=0.1)
    assert figures["bits_first_change_ns"] == pytest.approx(4.0, abs=0.1)
    assert figures["streams_delay_max_ns"] == pytest.approx(1.0, abs=0.1)


def test_late_bit_is_the_worst():
    columns = table()
    columns["t2"] = square(columns["time"] - 9e-9, 2 * PERIOD, 0, PERIOD)
    figures = timing_post.stage_timing(columns, VDD, 2 * PERIOD)
    assert figures["t2_valid_ns"] == pytest.approx(9.0, abs=0.1)
    assert figures["bits_valid_ns"] == pytest.approx(9.0, abs=0.1)
    assert figures["bits_first_change_ns"] == pytest.approx(4.0, abs=0.1)


def test_stream_measured_from_the_falling_edge():
    figures = timing_post.stage_timing(table(stream_delay=2e-9), VDD, 2 * PERIOD)
    assert figures["streams_delay_max_ns"] == pytest.approx(2.0, abs=0.1)


def test_bit_that_never_moves_fails():
    columns = table()
    columns["y1"] = np.zeros_like(columns["time"])
    with pytest.raises(ValueError):
        timing_post.stage_timing(columns, VDD, 2 * PERIOD)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("time clk y1\n0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(ValueError, match="no column"):
        waves.read_table(path, ["time", "clk"] + timing_post.STAGE_BITS)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("time clk\n0 0\n1e-9 nan\n")
    with pytest.raises(ValueError):
        waves.read_table(path, ["time", "clk"])
