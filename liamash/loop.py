import numpy as np

G1 = 0.25
A = 2.0
B = 0.5
C = 0.5


def stage2_level(v2, c=C):
    threshold = 2 * c / 3
    if v2 >= threshold:
        return 3
    if v2 >= 0:
        return 2
    if v2 >= -threshold:
        return 1
    return 0


def run(x):
    """Ideal MASH 1-1 loop: returns the bit y1 (0, 1) and the flash code y2 (0..3) per clock."""
    v1 = 0.0
    v2 = 0.0
    y1 = np.zeros(len(x), dtype=int)
    y2 = np.zeros(len(x), dtype=int)
    for n, xn in enumerate(x):
        y1[n] = 1 if v1 >= 0 else 0
        y2[n] = stage2_level(v2)
        big_y1 = 2 * y1[n] - 1
        big_y2 = (2 * y2[n] - 3) / 3
        v2 = v2 + A * v1 - B * big_y1 - C * big_y2
        v1 = v1 + G1 * (xn - big_y1)
    return y1, y2


def recombine(y1, y2):
    """3Y[n] = 6 y1[n-1] - 3 + 2 (y2[n] - y2[n-1]), in units of FS/3; the first sample is dropped."""
    y1 = np.asarray(y1, dtype=int)
    y2 = np.asarray(y2, dtype=int)
    if len(y1) != len(y2) or len(y1) < 2:
        raise ValueError("streams of unequal or too short length")
    if set(np.unique(y1)) - {0, 1} or set(np.unique(y2)) - {0, 1, 2, 3}:
        raise ValueError("stream values out of range")
    return 6 * y1[:-1] - 3 + 2 * (y2[1:] - y2[:-1])
