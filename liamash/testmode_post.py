import argparse
import os
import sys

from liamash import testcode, waves

IDEAL_CODE = 192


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
    except (OSError, ValueError) as error:
        sys.exit(f"testmode_post: {error}")

    print(f"code = {code}")
    print(f"gain_error_pct = {100.0 * (code - args.ideal) / args.ideal:.3f}")


if __name__ == "__main__":
    main()
