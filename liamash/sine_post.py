import argparse
import os
import sys

import numpy as np

from liamash import loop, spectrum, waves


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the whole-core sine record")
    parser.add_argument("--table", default="sine.txt")
    parser.add_argument("--flush", type=int, default=16)
    parser.add_argument("--points", type=int, default=1024)
    parser.add_argument("--cycles", type=int, default=5)
    parser.add_argument("--osr", type=int, default=32)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        table = waves.read_table(os.path.join(folder, args.table),
                                 ["time", "clk", "y1_out", "y2_out1", "y2_out0"])
        edges = waves.rising_edges(table["time"], table["clk"], vdd / 2)
        # streams are registered on the falling edge, so each rising edge sees a settled value
        y1 = waves.logic_levels(table["time"], table["y1_out"], edges, vdd)
        y2 = 2 * waves.logic_levels(table["time"], table["y2_out1"], edges, vdd) \
            + waves.logic_levels(table["time"], table["y2_out0"], edges, vdd)
        record = loop.recombine(y1, y2)[args.flush:]
        if len(record) < args.points:
            raise ValueError(f"{len(record)} samples after the flush, {args.points} needed")
        record = record[:args.points]
        sndr = spectrum.sndr_db(record, args.osr, args.cycles)
        hd2 = spectrum.harmonic_dbc(record, args.osr, args.cycles, 2)
        hd3 = spectrum.harmonic_dbc(record, args.osr, args.cycles, 3)
    except (OSError, ValueError) as error:
        sys.exit(f"sine_post: {error}")

    amplitude = np.abs(np.fft.rfft(record * spectrum.hann_periodic(len(record))))[args.cycles]
    signal_dbfs = 20 * np.log10(4 * amplitude / len(record) / 3)
    print(f"sndr_db = {sndr:.2f}")
    print(f"hd2_dbc = {hd2:.2f}")
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"signal_dbfs = {signal_dbfs:.2f}")
    print(f"ones_density = {np.mean(y1):.4f}")


if __name__ == "__main__":
    main()
