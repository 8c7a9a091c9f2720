import argparse
import os
import sys

from liamash import testcode, waves, worst

IDEAL_CODE = 192


def read_mode(log):
    """The tm code that the deck applied, as it printed it; only mode 10 has a gain error."""
    with open(log) as handle:
        figures = worst.read_figures(handle)
    if len(figures.get("tm_code", [])) != 1:
        raise ValueError(f"{log}: no single tm_code line")
    return round(figures["tm_code"][0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain-check code of the test mode")
    parser.add_argument("--table", default="testmode.txt")
    parser.add_argument("--ideal", type=int, default=IDEAL_CODE)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        table = waves.read_table(os.path.join(folder, args.table), ["time", "clk", "tdo", "tvalid"])
        edges = waves.rising_edges(table["time"], table["clk"], vdd / 2)
        tdo = waves.logic_levels(table["time"], table["tdo"], edges, vdd)
        tvalid = waves.logic_levels(table["time"], table["tvalid"], edges, vdd)
        code = testcode.read_code(tdo, tvalid)
        mode = read_mode(os.path.join(folder, "run.log"))
    except (OSError, ValueError) as error:
        sys.exit(f"testmode_post: {error}")

    print(f"code = {code}")
    if mode == 2:
        print(f"gain_error_pct = {100.0 * (code - args.ideal) / args.ideal:.3f}")


if __name__ == "__main__":
    main()
