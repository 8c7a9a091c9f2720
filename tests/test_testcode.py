import numpy as np
import pytest

from liamash import testcode, waves

VDD = 1.8


def frame(code, before=5, after=3, bits=16):
    word = [(code >> (bits - 1 - k)) & 1 for k in range(bits)]
    tdo = [0] * before + word + [0] * after
    tvalid = [0] * before + [1] * bits + [0] * after
    return tdo, tvalid


def test_reads_positive_and_negative_codes():
    assert testcode.read_code(*frame(192)) == 192
    assert testcode.read_code(*frame(0x8001)) == -32767
    assert testcode.read_code(*frame((-5) & 0xFFFF)) == -5


def test_msb_first():
    assert testcode.read_code(*frame(0x4000)) == 16384
    assert testcode.read_code(*frame(0x0002)) == 2


def test_short_frame_fails():
    with pytest.raises(ValueError, match="15 bits"):
        testcode.read_code(*frame(192, bits=15))


def test_record_cut_inside_frame_fails():
    tdo, tvalid = frame(192, after=0)
    with pytest.raises(ValueError):
        testcode.read_code(tdo, tvalid)


def test_no_frame_fails():
    with pytest.raises(ValueError):
        testcode.read_code([0] * 40, [0] * 40)


def test_garbled_waveform_fails():
    period = 125e-9
    time = np.arange(0, 40 * period, period / 50)
    clock = np.where((time % period) < period / 2, VDD, 0.0)
    tdo = np.full_like(time, VDD / 2)
    edges = waves.rising_edges(time, clock, VDD / 2)
    with pytest.raises(ValueError, match="undefined logic level"):
        waves.logic_levels(time, tdo, edges, VDD)


def test_edges_of_a_clock():
    period = 125e-9
    time = np.linspace(0, 10 * period, 10001)
    clock = VDD * (np.sin(2 * np.pi * time / period) > 0)
    edges = waves.rising_edges(time, clock, VDD / 2)
    assert len(edges) == 10
    assert np.diff(edges) == pytest.approx(np.full(9, period), rel=1e-3)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "testmode.txt"
    path.write_text("time clk tdo tvalid\n0 0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(ValueError):
        waves.read_table(path, ["time", "clk", "tdo", "tvalid"])
    path.write_text("time clk tdo\n0 0 0\n")
    with pytest.raises(ValueError, match="no column tvalid"):
        waves.read_table(path, ["time", "clk", "tdo", "tvalid"])
