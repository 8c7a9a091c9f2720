import argparse
import glob
import os
import sys

import numpy as np

from liamash import loop, model, spectrum
from liamash.model_bench import PARAMETERS, load_parameters

LEVELS = list(range(-80, 0, 5)) + [-3, -2, -1, 0]
CLOCK_HZ = 8e6
FLUSH = 16
SUM = 256
GAIN_IDEAL = 192
FS4 = 0.25


def corner_parameters(runs, corner):
    paths = glob.glob(os.path.join(runs, "spec", "model", corner, PARAMETERS))
    if len(paths) != 1:
        raise ValueError(f"no parameters of a model run at {corner} under {runs}")
    return load_parameters(paths[0])


def worst_corner(figures):
    """The corner of the lowest SNDR."""
    if not figures:
        raise ValueError("no corners to pick from")
    return min(figures, key=figures.get)


def amplitude_sweep(parameters, levels=LEVELS, clocks=model.CLOCKS):
    return [model.sndr_db(parameters, level, clocks) for level in levels]


def test_code(parameters, level, seed=1):
    """Sum of 3Y over 256 clocks after 16 flush clocks, as the test-mode logic forms it."""
    y1, y2 = model.run(np.full(FLUSH + SUM + 1, level), parameters, seed=seed)
    return int(np.sum(loop.recombine(y1, y2)[FLUSH:FLUSH + SUM]))


def plot_amplitude(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, values in curves.items():
        axes.plot(LEVELS, values, marker=".", label=corner)
    axes.axhline(58, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 125 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def plot_spectrum(samples, corner, sndr, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    window = spectrum.hann_periodic(len(samples))
    amplitude = np.abs(np.fft.rfft(samples * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(amplitude)) * CLOCK_HZ / len(samples)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.semilogx(frequency[1:], 20 * np.log10(np.maximum(amplitude[1:], 1e-12)), linewidth=0.4)
    axes.axvline(125e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("amplitude (dBFS)")
    axes.set_title(f"{corner}, -3 dBFS, 65536 clocks, Hann: {sndr:.1f} dB", fontsize=9)
    axes.set_ylim(-160, 5)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweeps of the model on the parameters of model runs")
    parser.add_argument("what", choices=["amplitude", "spectrum", "codes"])
    parser.add_argument("--runs", required=True)
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--png")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        if args.what == "amplitude":
            curves = {corner: amplitude_sweep(corner_parameters(args.runs, corner)) for corner in corners}
            print("| level (dBFS) | " + " | ".join(corners) + " |")
            print("|---" * (len(corners) + 1) + "|")
            for k, level in enumerate(LEVELS):
                print(f"| {level} | " + " | ".join(f"{curves[c][k]:.1f}" for c in corners) + " |")
            peak = {c: max(curves[c]) for c in corners}
            print("peak SNDR: " + ", ".join(f"{c} {peak[c]:.1f} dB" for c in corners))
            if args.png:
                plot_amplitude(curves, args.png)
        elif args.what == "spectrum":
            figures = {c: model.sndr_db(corner_parameters(args.runs, c)) for c in corners}
            worst = worst_corner(figures)
            samples = model.record(corner_parameters(args.runs, worst), model.LEVEL_DBFS)
            print(", ".join(f"{c} {figures[c]:.2f} dB" for c in corners) + f"; worst corner {worst}")
            if args.png:
                plot_spectrum(samples, worst, figures[worst], args.png)
        else:
            rows = []
            for sample in range(1, args.samples + 1):
                paths = glob.glob(os.path.join(args.runs, "spec", "model", f"*_sample_{sample}", PARAMETERS))
                if len(paths) != 1:
                    raise ValueError(f"no parameters of mismatch sample {sample}")
                parameters = load_parameters(paths[0])
                zero = test_code(parameters, 0.0)
                gain = test_code(parameters, FS4)
                rows.append((sample, 100 * parameters.offset1, zero, gain))
            print("| sample | stage-1 offset (% FS) | zero code | gain code | gain error (%) | tester's gain |")
            print("|---|---|---|---|---|---|")
            for sample, offset, zero, gain in rows:
                print(f"| {sample} | {offset:+.3f} | {zero} | {gain} | {100 * (gain - GAIN_IDEAL) / GAIN_IDEAL:+.2f} "
                      f"| {(gain - zero) / GAIN_IDEAL:.3f} |")
            gains = [100 * (g - GAIN_IDEAL) / GAIN_IDEAL for _, _, _, g in rows]
            zeros = [z for _, _, z, _ in rows]
            print(f"gain error {min(gains):+.2f} to {max(gains):+.2f} %, zero code {min(zeros)} to {max(zeros)}")
    except (ValueError, OSError) as error:
        sys.exit(f"model_runs: {error}")


if __name__ == "__main__":
    main()
