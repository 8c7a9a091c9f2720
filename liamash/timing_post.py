import argparse
import os
import sys

import numpy as np

from liamash import waves

STAGE_BITS = ["y1", "t1", "t2", "t3"]
STREAMS = ["y1_out", "y2_out1", "y2_out0"]


def crossings(time, signal, threshold):
    """Times at which a signal crosses a threshold in either direction."""
    above = signal >= threshold
    starts = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def delays_after(events, edges):
    """Delay of each event from the last edge before it; events before the first edge are dropped."""
    events = np.asarray(events)
    edges = np.asarray(edges)
    events = events[events > edges[0]] if len(edges) else events[:0]
    if len(events) == 0:
        raise ValueError("no change after the first clock edge")
    index = np.searchsorted(edges, events, side="right") - 1
    return events - edges[index]


def stage_timing(table, vdd, settle_time):
    time = table["time"]
    clock = table["clk"]
    rising = waves.rising_edges(time, clock, vdd / 2)
    falling = waves.rising_edges(time, -clock, -vdd / 2)
    rising = rising[rising >= settle_time]
    falling = falling[falling >= settle_time]
    if len(rising) < 4 or len(falling) < 4:
        raise ValueError("fewer than four clock edges after the start-up")

    figures = {}
    bit_delays = []
    for name in STAGE_BITS:
        delay = delays_after(crossings(time, table[name], vdd / 2), rising)
        bit_delays.append(delay)
        figures[f"{name}_valid_ns"] = 1e9 * delay.max()
    bit_delays = np.concatenate(bit_delays)
    figures["bits_valid_ns"] = 1e9 * bit_delays.max()
    figures["bits_first_change_ns"] = 1e9 * bit_delays.min()

    stream_delays = np.concatenate([delays_after(crossings(time, table[name], vdd / 2), falling)
                                    for name in STREAMS])
    figures["streams_delay_max_ns"] = 1e9 * stream_delays.max()
    figures["streams_delay_min_ns"] = 1e9 * stream_delays.min()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="stage-bit and stream timing of the whole core")
    parser.add_argument("--table", default="timing.txt")
    parser.add_argument("--settle", type=float, default=1.5e-6,
                        help="time after which edges count (s)")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        table = waves.read_table(os.path.join(folder, args.table),
                                 ["time", "clk"] + STAGE_BITS + STREAMS)
        figures = stage_timing(table, vdd, args.settle)
    except (OSError, ValueError) as error:
        sys.exit(f"timing_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
