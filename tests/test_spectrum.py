import numpy as np
import pytest

from liamash import loop, spectrum

POINTS = 1024
CYCLES = 5
OSR = 32


def ideal_record(flush):
    n = np.arange(POINTS + flush + 1)
    x = 10 ** (-3 / 20) * np.sin(2 * np.pi * CYCLES * (n - flush - 1) / POINTS)
    y1, y2 = loop.run(x)
    return loop.recombine(y1, y2)[flush:flush + POINTS]


def mean_sndr(window):
    # the end term of the unwindowed record depends on where the record starts, so average
    # the noise over sixteen starts
    noise = [10 ** (-spectrum.sndr_db(ideal_record(flush), OSR, CYCLES, window) / 10)
             for flush in range(12, 28)]
    return -10 * np.log10(np.mean(noise))


def test_known_tone_ratio():
    n = np.arange(POINTS)
    record = np.sin(2 * np.pi * CYCLES * n / POINTS) + 0.01 * np.sin(2 * np.pi * 11 * n / POINTS)
    assert spectrum.sndr_db(record, OSR, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_tone_out_of_band_is_not_noise():
    n = np.arange(POINTS)
    record = np.sin(2 * np.pi * CYCLES * n / POINTS) + 0.1 * np.sin(2 * np.pi * 40 * n / POINTS) \
        + 0.001 * np.sin(2 * np.pi * 9 * n / POINTS)
    assert spectrum.sndr_db(record, OSR, CYCLES) == pytest.approx(60.0, abs=0.01)


def test_ideal_loop_windowed():
    assert mean_sndr(window=True) == pytest.approx(70, abs=3)


def test_ideal_loop_rectangular():
    assert mean_sndr(window=False) == pytest.approx(48, abs=4)


def test_signal_outside_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.ones(POINTS), OSR, 17)


def test_short_or_broken_record_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.ones(10), OSR, CYCLES)
    record = np.sin(2 * np.pi * CYCLES * np.arange(POINTS) / POINTS)
    record[3] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, OSR, CYCLES)


def test_recombination_known_values():
    # y1 = 1 then 0 with y2 from 0 to 3: 6*1 - 3 + 2*3 = 9, then 6*0 - 3 + 0 = -3
    assert list(loop.recombine([1, 0, 1], [0, 3, 3])) == [9, -3]


def test_recombination_rejects_bad_streams():
    with pytest.raises(ValueError):
        loop.recombine([0, 1, 2], [0, 1, 2])
    with pytest.raises(ValueError):
        loop.recombine([0, 1], [0, 1, 2])


def test_ideal_loop_tracks_dc():
    for level in (-0.5, 0.25, 0.6):
        y1, y2 = loop.run(np.full(4096, level))
        assert np.mean(loop.recombine(y1, y2)[16:]) / 3 == pytest.approx(level, abs=2e-3)


def test_third_harmonic_known_level():
    n = np.arange(POINTS)
    record = np.sin(2 * np.pi * CYCLES * n / POINTS) + 0.001 * np.sin(2 * np.pi * 3 * CYCLES * n / POINTS) \
        + 0.01 * np.sin(2 * np.pi * 2 * CYCLES * n / POINTS)
    assert spectrum.harmonic_dbc(record, OSR, CYCLES, 3) == pytest.approx(-60.0, abs=0.01)
    assert spectrum.harmonic_dbc(record, OSR, CYCLES, 2) == pytest.approx(-40.0, abs=0.01)


def test_harmonic_outside_band_fails():
    record = np.sin(2 * np.pi * 7 * np.arange(POINTS) / POINTS)
    with pytest.raises(ValueError):
        spectrum.harmonic_dbc(record, OSR, 7, 3)
