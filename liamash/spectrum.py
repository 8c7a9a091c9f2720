import numpy as np


def hann_periodic(length):
    n = np.arange(length)
    return 0.5 - 0.5 * np.cos(2 * np.pi * n / length)


def sndr_db(samples, osr, signal_bin, window=True):
    """In-band SNDR of a coherent record.

    The signal is its bin and one bin either side, DC is bins 0 and 1, and the band ends at
    bin N / (2 osr).  With window=False the record is taken as it stands (rectangular).
    """
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 64 or not np.all(np.isfinite(samples)):
        raise ValueError("record too short or not finite")
    band_edge = length // (2 * osr)
    if not 2 <= signal_bin - 1 or signal_bin + 1 > band_edge:
        raise ValueError(f"signal bin {signal_bin} outside the band 2..{band_edge}")

    weights = hann_periodic(length) if window else np.ones(length)
    power = np.abs(np.fft.rfft(samples * weights)) ** 2

    signal_bins = [signal_bin - 1, signal_bin, signal_bin + 1]
    noise_bins = [k for k in range(2, band_edge + 1) if k not in signal_bins]
    signal = power[signal_bins].sum()
    noise = power[noise_bins].sum()
    if signal <= 0 or noise <= 0:
        raise ValueError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)


def harmonic_dbc(samples, osr, signal_bin, order):
    """Power of harmonic `order` against the signal, each as its bin and one bin either side.

    Only a harmonic inside the band is accepted, since one outside it is not part of the SNDR.
    """
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 64 or not np.all(np.isfinite(samples)):
        raise ValueError("record too short or not finite")
    band_edge = length // (2 * osr)
    harmonic_bin = order * signal_bin
    if order < 2 or harmonic_bin + 1 > band_edge:
        raise ValueError(f"harmonic {order} of bin {signal_bin} is outside the band 2..{band_edge}")

    power = np.abs(np.fft.rfft(samples * hann_periodic(length))) ** 2
    signal = power[signal_bin - 1:signal_bin + 2].sum()
    harmonic = power[harmonic_bin - 1:harmonic_bin + 2].sum()
    if signal <= 0 or harmonic <= 0:
        raise ValueError("no signal or no harmonic power")
    return 10 * np.log10(harmonic / signal)
