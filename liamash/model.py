"""Behavioural model of the MASH 1-1 cascade, written as its loop equations.

Voltages are normalized to Vref = vrefp - vrefn, so full scale is +-1. At clock n the
comparators decide Y1[n] from V1[n] and the flash decides its three thermometer bits from V2[n],
each against its own threshold, moved by half its hysteresis toward the side it last decided.
Then, with the stage-1 input offset and the sampled noise added to X,

    V1[n+1] = p1 V1[n] + k1 g1 (X[n] - Y1[n])
    V2[n+1] = p2 V2[n] + k2 (a V1[n] - b Y1[n] - sum_k c_k (2 t_k[n] - 1) / 3)

where each element's c_k is three times its capacitor over Ci2, so that an exact element gives
c = 0.5.
less the settling error of each amplifier at the end of phi2. A finite DC gain A, with
mu = 1 / A and G the sum of the switched capacitors over the integrating one, gives the pole
p = (1 + mu) k and the charge gain k = 1 / (1 + mu + mu G). The settling error of an output
step s follows a slew limit SR and a time constant tau over the phi2 window T: s exp(-T / tau)
while |s| <= SR tau, otherwise the output slews for |s| / SR - tau and leaves
sign(s) SR tau exp(-(T - t_slew) / tau). The time constant is the one with which this form
gives the error that the settle run leaves after its largest step, for the slew rate of that
step. Only part of that output error stays in the integrator: the sampling capacitors leave
with the charge beta x s_out, and in phi1 the amplifier settles the rest out, so the state keeps
beta G s_out with beta the feedback factor of phi2. The comparators see the state.

The noise is an estimate from .noise and kT/C, since ngspice has no periodic noise analysis and
its devices are silent in transient: the sampling noise 2 kT / Cs1 of phi1 and the output noise
of the phi2 network from .noise referred to the input through g1, drawn as seeded Gaussian
samples. Flicker noise and the noise of stage 2 and of the comparators are left out.

The outputs are the streams of the transistor block: y1 in {0, 1} and y2 in {0..3}, the count
of thermometer bits. They are recombined by liamash.loop.recombine as
Y = z^-1 Y1 + d (1 - z^-1) Y2 with d = 1, in units of FS/3.

The dynamic range is the power of a full-scale sine, 0.5 FS^2, over the in-band error power of
a record at -60 dBFS, with the window and bins of the SNDR.
"""

import math
import random
from dataclasses import dataclass, fields

import numpy as np

from liamash import loop, spectrum

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15

CLOCKS = 65536
CYCLES = 255
OSR = 32
DECIMATION = 32
LEVEL_DBFS = -3.0
RANGE_LEVEL_DBFS = -60.0


def kt_over_c(capacitance, temp_c):
    """Variance in V^2 of the charge sampled on one capacitor."""
    if not capacitance > 0:
        raise ValueError(f"capacitance {capacitance} is not positive")
    return BOLTZMANN * (temp_c + CELSIUS_ZERO) / capacitance


@dataclass
class Parameters:
    g1: float
    a: float
    b: float
    c: tuple
    gain1_db: float
    gain2_db: float
    tau1: float
    slew1: float
    tau2: float
    slew2: float
    window: float
    retained1: float
    retained2: float
    offset1: float
    threshold1: float
    hysteresis1: float
    flash_thresholds: tuple
    flash_hysteresis: tuple
    noise_rms: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            values = value if isinstance(value, tuple) else (value,)
            if field.name in ("c", "flash_thresholds", "flash_hysteresis") and len(values) != 3:
                raise ValueError(f"{field.name} needs three values, got {len(values)}")
            for item in values:
                if not isinstance(item, (int, float)) or math.isnan(item):
                    raise ValueError(f"parameter {field.name} is not a number: {item!r}")
        for name in ("g1", "a", "b", "window"):
            if not getattr(self, name) > 0:
                raise ValueError(f"parameter {name} must be positive")
        if min(self.c) <= 0:
            raise ValueError("every stage-2 dac element must be positive")
        for name in ("tau1", "tau2", "noise_rms"):
            if getattr(self, name) < 0:
                raise ValueError(f"parameter {name} must not be negative")
        for name in ("retained1", "retained2"):
            if not 0 <= getattr(self, name) <= 1:
                raise ValueError(f"parameter {name} must lie between 0 and 1")
        for name in ("slew1", "slew2"):
            if not getattr(self, name) > 0:
                raise ValueError(f"parameter {name} must be positive")

    @classmethod
    def ideal(cls):
        """The loop of liamash.loop: exact coefficients, infinite gain and speed, no noise."""
        threshold = 2 * loop.C / 3
        return cls(g1=loop.G1, a=loop.A, b=loop.B, c=(loop.C, loop.C, loop.C),
                   gain1_db=math.inf, gain2_db=math.inf,
                   tau1=0.0, slew1=math.inf, tau2=0.0, slew2=math.inf, window=57.8e-9,
                   retained1=1.0, retained2=1.0,
                   offset1=0.0, threshold1=0.0, hysteresis1=0.0,
                   flash_thresholds=(-threshold, 0.0, threshold),
                   flash_hysteresis=(0.0, 0.0, 0.0), noise_rms=0.0)

    def without_noise(self):
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        values["noise_rms"] = 0.0
        return Parameters(**values)


def integrator_terms(gain_db, switched):
    """Pole and charge gain of an integrator whose amplifier has a finite DC gain."""
    if math.isinf(gain_db):
        return 1.0, 1.0
    mu = 10 ** (-gain_db / 20)
    charge = 1 / (1 + mu + mu * switched)
    return (1 + mu) * charge, charge


def settling_error(step, tau, slew, window):
    """Error left at the end of phi2 by an output step, linear settling after a slew limit."""
    if tau <= 0:
        return 0.0
    size = abs(step)
    linear = slew * tau
    if size <= linear:
        return step * math.exp(-window / tau)
    slewing = size / slew - tau
    sign = 1.0 if step > 0 else -1.0
    if slewing >= window:
        return step - sign * slew * window
    return sign * linear * math.exp(-(window - slewing) / tau)


def effective_tau(step, error, slew, window):
    """Time constant with which `settling_error` leaves the share `error` of `step` after `window`."""
    share = abs(error)
    if not 0 <= share < 1 or not slew > 0 or not window > 0 or step == 0:
        raise ValueError(f"no time constant for a share of {error} after a step of {step}")
    if share < 1e-9:
        return 0.0
    low, high = 0.0, 10 * window
    if abs(settling_error(step, high, slew, window) / step) < share:
        raise ValueError(f"a share of {error} exceeds the slew limit alone")
    for _ in range(200):
        middle = (low + high) / 2
        if abs(settling_error(step, middle, slew, window) / step) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def run(x, parameters, seed=1, noise=True, start=(0.0, 0.0)):
    """Streams y1 (0, 1) and y2 (0..3) of the cascade for the input samples x (full scale 1)."""
    p = parameters
    p1, k1 = integrator_terms(p.gain1_db, p.g1)
    p2, k2 = integrator_terms(p.gain2_db, p.a + p.b + sum(p.c) / 3)
    stage1 = k1 * p.g1
    a, b = k2 * p.a, k2 * p.b
    elements = [k2 * value / 3 for value in p.c]
    thresholds = list(p.flash_thresholds)
    half_widths = [h / 2 for h in p.flash_hysteresis]
    half_width1 = p.hysteresis1 / 2

    samples = [float(value) for value in np.asarray(x, dtype=float)]
    if not all(math.isfinite(value) for value in samples):
        raise ValueError("input samples are not finite")
    if noise and p.noise_rms > 0:
        draw = random.Random(seed)
        noise_samples = [draw.gauss(0.0, p.noise_rms) for _ in samples]
    else:
        noise_samples = [0.0] * len(samples)

    v1, v2 = float(start[0]), float(start[1])
    last1 = 1.0
    last_bits = [1.0, 1.0, 1.0]
    y1 = np.zeros(len(samples), dtype=int)
    y2 = np.zeros(len(samples), dtype=int)
    for n, xn in enumerate(samples):
        big_y1 = 1.0 if v1 >= p.threshold1 - last1 * half_width1 else -1.0
        last1 = big_y1
        dac2 = 0.0
        count = 0
        for k in range(3):
            bit = 1.0 if v2 >= thresholds[k] - last_bits[k] * half_widths[k] else -1.0
            last_bits[k] = bit
            if bit > 0:
                count += 1
            dac2 += elements[k] * bit
        y1[n] = 1 if big_y1 > 0 else 0
        y2[n] = count

        target2 = p2 * v2 + a * v1 - b * big_y1 - dac2
        target1 = p1 * v1 + stage1 * (xn + p.offset1 + noise_samples[n] - big_y1)
        v2 = target2 - p.retained2 * settling_error(target2 - v2, p.tau2, p.slew2, p.window)
        v1 = target1 - p.retained1 * settling_error(target1 - v1, p.tau1, p.slew1, p.window)
    return y1, y2


def decimate(samples, factor=DECIMATION):
    """Third-order sinc filter and decimation, unity gain at DC."""
    samples = np.asarray(samples, dtype=float)
    if factor < 1 or len(samples) < 3 * factor:
        raise ValueError("record too short for the decimation filter")
    taps = np.ones(factor) / factor
    filtered = np.convolve(np.convolve(np.convolve(samples, taps), taps), taps)
    return filtered[3 * (factor - 1):len(samples):factor]


def tone(level_dbfs, length, cycles=CYCLES, clocks=CLOCKS):
    """A sine of the given level with `cycles` periods in every run of `clocks` samples."""
    n = np.arange(length)
    return 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * cycles * n / clocks)


def record(parameters, level_dbfs, clocks=CLOCKS, cycles=CYCLES, seed=1, noise=True):
    """Recombined output Y (full scale 1) of a coherent tone; the first output is dropped."""
    flush = 16
    x = tone(level_dbfs, clocks + flush + 1, cycles, clocks)
    y1, y2 = run(x, parameters, seed=seed, noise=noise)
    return loop.recombine(y1, y2)[flush:flush + clocks] / 3


def sndr_db(parameters, level_dbfs=LEVEL_DBFS, clocks=CLOCKS, cycles=CYCLES, seed=1, noise=True):
    samples = record(parameters, level_dbfs, clocks, cycles, seed, noise)
    return spectrum.sndr_db(samples, OSR, cycles)


def dynamic_range_db(parameters, clocks=CLOCKS, cycles=CYCLES, seed=1, noise=True):
    """Full-scale sine power 0.5 FS^2 over the in-band error power at -60 dBFS."""
    return sndr_db(parameters, RANGE_LEVEL_DBFS, clocks, cycles, seed, noise) - RANGE_LEVEL_DBFS
