import argparse
import os
import sys

import numpy as np

from liamash import blocks, loop, model, waves
from liamash.model_bench import measure

CLOCKS = 272
WINDOW = 256
RECORD = "record"


def sampled_streams(table, vdd):
    """y1 and the thermometer count once a clock, a quarter period after the comparators decide."""
    edges = waves.rising_edges(table["time"], table["clk"], vdd / 2)
    times = edges + blocks.PERIOD / 4
    times = times[times < table["time"][-1]]
    y1 = waves.logic_levels(table["time"], table["y1"], times, vdd)
    y2 = sum(waves.logic_levels(table["time"], table[name], times, vdd) for name in ("t1", "t2", "t3"))
    return y1, y2


def recombined_mean(y1, y2, window=WINDOW):
    """Mean of Y (full scale 1) over the last `window` recombined outputs."""
    output = loop.recombine(y1, y2)
    if len(output) < window:
        raise ValueError(f"{len(output)} recombined outputs, {window} needed")
    return float(np.mean(output[-window:])) / 3


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against a transistor record at a DC input")
    parser.parse_args(argv)
    try:
        text = os.environ.get("SIGNOFF_VIN_DC")
        if text is None:
            raise blocks.BlockError("SIGNOFF_VIN_DC is not set")
        vin = float(text)
        env = blocks.environment()
        folder, root = env["SIGNOFF_DIR"], os.getcwd()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(env["SIGNOFF_VREFP"]) - float(env["SIGNOFF_VREFN"])

        deck = blocks.write_deck(RECORD, folder, root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        with open(deck) as handle:
            lines = handle.read().replace(".param vin_dc=0\n", f".param vin_dc={vin!r}\n", 1)
        if f".param vin_dc={vin!r}" not in lines:
            raise blocks.BlockError("the record deck has no vin_dc line")
        with open(deck, "w") as handle:
            handle.write(lines)
        blocks.simulate(deck, folder)
        table = blocks.read_table(folder, "record.txt", ["clk", "y1", "t1", "t2", "t3"])
        y1, y2 = sampled_streams(table, vdd)
        if len(y1) != CLOCKS:
            raise blocks.BlockError(f"{len(y1)} clocks in the record, {CLOCKS} expected")

        parameters, printed = measure(noise=False)
        m1, m2 = model.run(np.full(CLOCKS, vin / vref), parameters, noise=False)
        core = recombined_mean(y1, y2)
        behaviour = recombined_mean(m1, m2)
        streams_equal = float(np.mean((m1 == y1) & (m2 == y2)))
    except (blocks.BlockError, ValueError, OSError, KeyError) as error:
        sys.exit(f"agree: {error}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print(f"input_fs = {vin / vref:.6g}")
    print(f"core_mean_fs = {core:.6g}")
    print(f"model_mean_fs = {behaviour:.6g}")
    print(f"equal_clocks_share = {streams_equal:.4f}")
    print(f"error_signed_pct = {100 * (behaviour - core):.4f}")
    print(f"error_pct = {100 * abs(behaviour - core):.4f}")


if __name__ == "__main__":
    main()
