import argparse
import os
import re
import sys

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def pick_worst(values, sense):
    """The worst of several figures: the lowest for a lower bound, the highest for an upper bound."""
    values = list(values)
    if not values:
        raise ValueError("no figures to pick from")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise ValueError(f"unknown sense {sense}")


def read_figures(lines):
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the worst of figures from a run log")
    parser.add_argument("log")
    parser.add_argument("rule", nargs="+", help="name=min:figure,figure,... or name=max:...")
    args = parser.parse_args(argv)

    log = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.log)
    with open(log) as handle:
        figures = read_figures(handle)
    for rule in args.rule:
        name, _, spec = rule.partition("=")
        sense, _, parts = spec.partition(":")
        values = []
        for part in parts.split(","):
            if part not in figures:
                sys.exit(f"worst: figure {part} missing from {log}")
            values.extend(figures[part])
        print(f"{name} = {pick_worst(values, sense):.6g}")


if __name__ == "__main__":
    main()
