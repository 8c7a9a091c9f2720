import numpy as np

HIGH = 0.7
LOW = 0.3


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: empty or ragged table")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: values not finite or time not increasing")
    return {name: data[:, header.index(name)] for name in names}


def rising_edges(time, clock, threshold):
    above = clock >= threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - clock[starts]) / (clock[starts + 1] - clock[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def logic_levels(time, signal, at_times, vdd):
    """Logic values at the given times; a level between 30% and 70% of vdd is an error."""
    values = np.interp(at_times, time, signal)
    high = values >= HIGH * vdd
    low = values <= LOW * vdd
    if not np.all(high | low):
        first = np.nonzero(~(high | low))[0][0]
        raise ValueError(f"undefined logic level {values[first]:.3f} V at {at_times[first]:.4g} s")
    return high.astype(int)
