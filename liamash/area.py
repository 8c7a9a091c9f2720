import argparse
import re
import sys

# footprint of one device: drawn size plus the diffusion, spacing or contact heads around it (um)
MOS_LENGTH_EXTRA = 1.2
MOS_WIDTH_EXTRA = 0.6
MIM_EXTRA = 1.0
RESISTOR_WIDTH_EXTRA = 1.0
RESISTOR_LENGTH_EXTRA = 3.0


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(texts):
    """Subcircuit name -> list of (instance name, target, parameters) from SPICE texts."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            line = re.sub(r"'[^']*'", "0", line)
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                subcircuits[current].append((words[0], positional[-1].lower(), parameters))
    return subcircuits


def number(parameters, name, default=None):
    if name not in parameters:
        if default is None:
            raise ValueError(f"no {name}")
        return default
    try:
        return float(parameters[name])
    except ValueError:
        raise ValueError(f"{name}={parameters[name]} is not a number") from None


def device_area(target, parameters):
    count = number(parameters, "m", 1.0) * number(parameters, "mult", 1.0) * number(parameters, "mf", 1.0)
    width = number(parameters, "w")
    length = number(parameters, "l")
    if "fet" in target:
        return count * (length + MOS_LENGTH_EXTRA) * (width + MOS_WIDTH_EXTRA)
    if "cap_mim" in target:
        return count * (width + MIM_EXTRA) * (length + MIM_EXTRA)
    if "res_" in target:
        return count * (width + RESISTOR_WIDTH_EXTRA) * (length + RESISTOR_LENGTH_EXTRA)
    raise ValueError(f"no footprint for {target}")


def raw_area(subcircuits, name, skip=()):
    """Sum of device footprints of a subcircuit, through its hierarchy, leaving out `skip`."""
    if name not in subcircuits:
        raise ValueError(f"subcircuit {name} is not defined")
    total = 0.0
    for instance, target, parameters in subcircuits[name]:
        if target in skip:
            continue
        if target.startswith("sky130_fd_pr__"):
            try:
                total += device_area(target, parameters)
            except ValueError as error:
                raise ValueError(f"{name}.{instance}: {error}") from None
        else:
            total += raw_area(subcircuits, target, skip)
    return total


def estimate(subcircuits, top, drawn, drawn_area):
    """Area of `top` from the ratio of drawn to raw area of the cell `drawn`."""
    scale = drawn_area / raw_area(subcircuits, drawn)
    rest = raw_area(subcircuits, top, skip={drawn})
    return scale, scale * rest


def main(argv=None):
    parser = argparse.ArgumentParser(description="area estimate of the core from its netlists")
    parser.add_argument("--top", default="liamash_core")
    parser.add_argument("--drawn", default="liamash_int1")
    parser.add_argument("--drawn-um2", type=float, required=True)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    try:
        texts = [open(path).read() for path in args.netlists]
        subcircuits = read_subcircuits(texts)
        scale, rest = estimate(subcircuits, args.top.lower(), args.drawn.lower(), args.drawn_um2)
    except (OSError, ValueError) as error:
        sys.exit(f"area: {error}")
    print(f"drawn_um2 = {args.drawn_um2:.0f}")
    print(f"scale = {scale:.2f}")
    print(f"rest_estimate_um2 = {rest:.0f}")
    print(f"core_estimate_um2 = {args.drawn_um2 + rest:.0f}")


if __name__ == "__main__":
    main()
