import math
import os
import re
import subprocess

import numpy as np

from liamash import loop, waves
from liamash.worst import read_figures

DECKS = "benches/model"
PERIOD = 125e-9
MIM = "sky130_fd_pr__cap_mim_m3_1"
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
PARAMETER = re.compile(r"^([a-z]+)=(\S+)$", re.IGNORECASE)

# clocks at whose end the gain deck reads its levels, and the target of each
STAGE1_LEVELS = {12: 0.1, 15: 0.2, 18: 0.3, 24: -0.1, 27: -0.2, 30: -0.3}
STAGE2_LEVELS = {12: 0.4 / 3, 15: 0.8 / 3, 18: 0.4, 24: -0.4 / 3, 27: -0.8 / 3, 30: -0.4}


class BlockError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
             "SIGNOFF_VREFP", "SIGNOFF_VREFN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def joined_lines(text):
    """SPICE lines with their continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def subckt_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def expand(path, root, header, netlist, defined=None, seen=None):
    """The deck with its $ROOT includes inlined once each, less the cells that the netlist holds.

    signoff drops a deck's own copies of its cells; a command's decks must do the same, since
    ngspice keeps the first of two definitions without a word.
    """
    with open(path) as handle:
        text = handle.read()
    if defined is None:
        with open(netlist) as handle:
            defined = subckt_names(handle.read())
    seen = set() if seen is None else seen
    output = []
    skipping = False
    for line in text.splitlines():
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in defined:
            skipping = True
        if skipping:
            if ENDS.match(line):
                skipping = False
            continue
        include = INCLUDE.match(line)
        if include:
            target = include.group(1)
            target = target.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
            target = target.replace("$ROOT", root)
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if target in (header, netlist):
                output.append(f'.include "{target}"')
                continue
            if target in seen:
                continue
            seen.add(target)
            output.append(expand(target, root, header, netlist, defined, seen))
            continue
        output.append(line.replace("$ROOT", root))
    return "\n".join(output)


def write_deck(name, folder, root, header, netlist):
    text = expand(os.path.join(root, DECKS, f"{name}.sp"), root, header, netlist, seen=set())
    with open(netlist) as handle:
        flat = "xota_vctrl" in handle.read()
    if flat:
        # the extraction of liamash_int1 is flat, so its control node carries the flat name
        text = text.replace("xint1.xota.vctrl", "xint1.xota_vctrl")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text + "\n")
    return deck


def simulate(deck, folder):
    """Runs one deck in ngspice; a failed run or an error line in its log raises."""
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BlockError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*error", line, re.IGNORECASE) or "aborted" in line.lower():
            raise BlockError(f"{deck}: {line.strip()} (see {log})")
    return text


def figure(text, name):
    values = read_figures(text.splitlines()).get(name, [])
    if len(values) != 1 or not math.isfinite(values[0]):
        raise BlockError(f"figure {name}: {len(values)} values found, one finite value needed")
    return values[0]


def capacitors(text, subckt):
    """MIM devices of one subckt as (nodes, width, length, multiplier)."""
    found = []
    inside = False
    for line in joined_lines(text):
        match = SUBCKT.match(line)
        if match:
            inside = match.group(1).lower() == subckt
            continue
        if ENDS.match(line):
            inside = False
            continue
        words = line.split()
        if not inside or not words[0].lower().startswith("x") or MIM not in words:
            continue
        nodes = frozenset(words[1:words.index(MIM)])
        values = {}
        for word in words[words.index(MIM) + 1:]:
            parameter = PARAMETER.match(word)
            if not parameter:
                raise BlockError(f"unread capacitor field {word!r} in {line!r}")
            try:
                values[parameter.group(1).lower()] = float(parameter.group(2))
            except ValueError:
                raise BlockError(f"unread capacitor value {word!r} in {line!r}")
        if "w" not in values or "l" not in values:
            raise BlockError(f"capacitor without w or l: {line!r}")
        found.append((nodes, values["w"], values["l"], values.get("m", 1.0) * values.get("mult", 1.0)))
    return found


def capacitance(found, nodes, units):
    """Sum of the devices between two nodes, from the unit value of each size."""
    total = 0.0
    for between, width, length, count in found:
        if between == frozenset(nodes):
            if (width, length) not in units:
                raise BlockError(f"no unit value for a {width} x {length} um capacitor")
            total += count * units[(width, length)]
    if total <= 0:
        raise BlockError(f"no capacitor between {' and '.join(nodes)}")
    return total


def capacitor_deck(sizes, header):
    """A deck that reads the kit's value of one capacitor of each size by an ac current."""
    lines = ["liamash model capacitors: the kit's value of each capacitor size", f'.include "{header}"']
    for k, (width, length) in enumerate(sizes):
        lines.append(f"v{k} n{k} 0 dc 0 ac 1")
        lines.append(f"x{k} n{k} 0 {MIM} w={width} l={length}")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for k in range(len(sizes)):
        lines.append(f"let c{k} = imag(i(v{k})) / (-2 * pi * 1meg)")
        lines.append(f'echo "unit_{k}_f = $&c{k}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_values(text, sizes):
    units = {}
    for k, size in enumerate(sizes):
        value = figure(text, f"unit_{k}_f")
        if not 1e-16 < value < 1e-11:
            raise BlockError(f"capacitor {size[0]} x {size[1]} um reads {value} F")
        units[size] = value
    return units


def phase_edges(time, phase, vdd, rising):
    threshold = vdd / 2
    above = phase >= threshold
    if rising:
        starts = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        starts = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - phase[starts]) / (phase[starts + 1] - phase[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def clock_ends(time, phi2, vdd, clocks):
    """Times 0.5 ns before phi2 opens at the end of each clock, as the ota bench reads them."""
    falls = phase_edges(time, phi2, vdd, rising=False)
    ends = {}
    for clock in clocks:
        after = falls[(falls > clock * PERIOD - 5e-9) & (falls < clock * PERIOD + 10e-9)]
        if len(after) != 1:
            raise BlockError(f"phi2 edge of clock {clock} not found")
        ends[clock] = after[0] - 0.5e-9
    return ends


def gain_parameters(table, vdd, g1, a):
    """DC gains of both amplifiers, as in the ota bench, and the stage-1 offset from the holds.

    Each level is held for two clocks at zero input, so its drift over those clocks is 2 g1
    times the input-referred offset; the mean over levels of both signs cancels the leak. The
    levels scale with the coefficients read from the netlists, so that a wrong capacitor reaches
    the model rather than stopping the run.
    """
    clocks = sorted(set(STAGE1_LEVELS) | {k - 2 for k in STAGE1_LEVELS})
    ends = clock_ends(table["time"], table["phi2"], vdd, clocks)
    read = {name: {k: float(np.interp(t, table["time"], table[name])) for k, t in ends.items()}
            for name in ("v1", "err1", "v2", "err2")}
    v1, err1, v2, err2 = read["v1"], read["err1"], read["v2"], read["err2"]
    sense2 = 1.0 if v2[18] > 0 else -1.0
    for k, target in STAGE1_LEVELS.items():
        target *= g1 / loop.G1
        if abs(v1[k] - target) > 0.05:
            raise BlockError(f"stage 1 at {v1[k]:.4f} V at clock {k}, {target} V expected")
    # Stage 2 integrates its own offset on every clock of the run, up to 0.1 V at a mismatch
    # sample, so its levels are judged about a straight drift and its swing against the range.
    clocks2 = sorted(STAGE2_LEVELS)
    residual = [sense2 * v2[k] - STAGE2_LEVELS[k] * a / loop.A for k in clocks2]
    drift = np.polyval(np.polyfit(clocks2, residual, 1), clocks2)
    for k, left, line in zip(clocks2, residual, drift):
        if abs(left - line) > 0.067 or abs(v2[k]) > 0.6:
            raise BlockError(f"stage 2 at {v2[k]:.4f} V at clock {k}, "
                             f"{STAGE2_LEVELS[k] * a / loop.A + line:.4f} V expected")

    def worst(v, err):
        pairs = ((18, 15), (12, 24), (27, 30))
        gains = []
        for high, low in pairs:
            if err[high] == err[low]:
                raise BlockError("summing-node error does not change between levels")
            gains.append(20 * math.log10(abs((v[high] - v[low]) / (err[high] - err[low]))))
        return min(gains)

    drifts = [(v1[k] - v1[k - 2]) / 2 for k in STAGE1_LEVELS]
    return {"gain1_db": worst(v1, err1), "gain2_db": worst(v2, err2),
            "offset1_v": float(np.mean(drifts)) / g1}


def step_response(time, wave, summing, start, final_time, high, low):
    """Slew rate and time constant of one settling step.

    The slew rate is the mean slope between 20% and 60% of the travel, which skips the
    capacitive jump at the start. The time constant is fitted to the logarithm of the error
    between `high` and `low` shares of the step, and the feedback factor to the summing-node
    difference against the output error over the same points.
    """
    v_start = float(np.interp(start, time, wave))
    v_final = float(np.interp(final_time, time, wave))
    step = v_final - v_start
    if abs(step) < 0.1:
        raise BlockError(f"step of {step:.4f} V is too small to read")
    inside = (time >= start) & (time <= final_time)
    t = time[inside]
    share = (wave[inside] - v_start) / step
    error = np.abs(1 - share)

    def crossing(level):
        index = np.nonzero(share >= level)[0]
        if len(index) == 0:
            raise BlockError(f"the step never reaches {100 * level:.0f}%")
        k = index[0]
        if k == 0:
            return t[0]
        return t[k - 1] + (level - share[k - 1]) / (share[k] - share[k - 1]) * (t[k] - t[k - 1])

    slew = 0.4 * abs(step) / (crossing(0.6) - crossing(0.2))
    first = np.nonzero(error <= high)[0]
    if len(first) == 0:
        raise BlockError(f"the error never falls below {high}")
    below = np.nonzero(error[first[0]:] <= low)[0]
    if len(below) == 0:
        raise BlockError(f"the error never falls below {low}")
    segment = slice(first[0], first[0] + below[0] + 1)
    if segment.stop - segment.start < 5:
        raise BlockError("too few points on the settling tail")
    slope = np.polyfit(t[segment], np.log(np.maximum(error[segment], 1e-12)), 1)[0]
    if not slope < 0:
        raise BlockError("the settling tail does not decay")
    short = (v_final - wave[inside])[segment]
    feedback = abs(np.polyfit(short, summing[inside][segment], 1)[0])
    if not 0 < feedback < 1:
        raise BlockError(f"feedback factor {feedback:.3f} read from the settling tail")
    return {"step_v": step, "slew_v_per_s": slew, "tau_s": -1 / slope, "v_start": v_start,
            "v_final": v_final, "feedback": feedback}


def settle_parameters(table, vdd):
    """Both amplifiers after the largest stage-1 step, and the phi2 window of a normal clock."""
    time = table["time"]
    rises = phase_edges(time, table["phi2d"], vdd, rising=True)
    falls = phase_edges(time, table["phi2"], vdd, rising=False)
    normal_rise = rises[(rises > 1.4 * PERIOD) & (rises < 1.6 * PERIOD)]
    normal_fall = falls[(falls > 1.9 * PERIOD) & (falls < 2.1 * PERIOD)]
    step_rise = rises[(rises > 2.4 * PERIOD) & (rises < 2.6 * PERIOD)]
    if len(normal_rise) != 1 or len(normal_fall) != 1 or len(step_rise) != 1:
        raise BlockError("the phase edges of the settle run were not found")
    if np.any((falls > 2.6 * PERIOD) & (falls < 4.9 * PERIOD)):
        raise BlockError("phi2 was not held after the step")
    window = float(normal_fall[0] - normal_rise[0])
    final_time = step_rise[0] + 2.4 * PERIOD
    if time[-1] < final_time:
        raise BlockError("the settle run ends before the held value")
    stage1 = step_response(time, table["v1"], table["x1"], step_rise[0], final_time, 0.05, 0.001)
    stage2 = step_response(time, table["v2"], table["x2"], step_rise[0], final_time, 0.05, 0.005)
    for stage, name in ((stage1, "v1"), (stage2, "v2")):
        at_window = float(np.interp(step_rise[0] + window, time, table[name]))
        stage["error"] = (stage["v_final"] - at_window) / stage["step_v"]
    return {"window_s": window, "stage1": stage1, "stage2": stage2}


def comparator_parameters(text):
    """Thresholds and hysteresis in volts, stage-1 comparator first, then the flash from low to high."""
    thresholds = [figure(text, f"threshold_mv_{k}") / 1000 for k in range(1, 5)]
    hysteresis = [figure(text, f"hysteresis_mv_{k}") / 1000 for k in range(1, 5)]
    if not thresholds[1] < thresholds[2] < thresholds[3]:
        raise BlockError(f"flash thresholds out of order: {thresholds[1:]}")
    return thresholds, hysteresis


def read_table(folder, name, columns):
    try:
        return waves.read_table(os.path.join(folder, name), ["time"] + columns)
    except (OSError, ValueError) as error:
        raise BlockError(str(error))
