import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from liamash import loop, model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "liamash_logic.sv"
BENCH = ROOT / "tests" / "cases" / "logic_tb.sv"
RESET_BENCH = ROOT / "tests" / "cases" / "logic_reset_tb.sv"

SYNC_FLOPS = 2
FLUSH = 16
SUM = 256
WIDTH = 16
FRAME = FLUSH + SUM + WIDTH
TEST_MODES = (0b01, 0b10)
RESET_READS_MIN = 1000


def cascade(x):
    """The model's streams y1 (0, 1) and y2 (0..3) for the input x, and its recombination.

    The recombination takes any two streams and returns 3Y[n] for n from 1, so that its
    element j is 3Y[j + 1].
    """
    y1, y2 = model.run(x, model.Parameters.ideal(), noise=False)
    return y1, y2, loop.recombine


def frame_schedule(tm, three_y):
    """Frames that the logic must send, as (edge at which tvalid rises, code).

    tm[k] is the mode that falling edge k takes, three_y[j] is 3Y[j + 1], and the logic leaves
    reset in mode 00. A test mode taken at edge a restarts the sequence, which sums 3Y[n] for n
    from a + 2 + 16 over 256 clocks and raises tvalid at edge a + 274 for 16 clocks, then
    repeats every 288 clocks while the mode holds. A frame counts only when tvalid falls before
    the next mode reaches the sequence and within the record.
    """
    tm = np.asarray(tm, dtype=int)
    three_y = np.asarray(three_y, dtype=int)
    if len(three_y) != len(tm) - 1:
        raise ValueError("3Y must start one clock after tm")
    frames = []
    start = 0
    while start < len(tm):
        stop = start
        while stop < len(tm) and tm[stop] == tm[start]:
            stop += 1
        if tm[start] in TEST_MODES:
            first = start + SYNC_FLOPS + FLUSH
            while first + SUM + WIDTH <= min(stop + SYNC_FLOPS, len(tm) - 1):
                frames.append((first + SUM, int(three_y[first - 1:first - 1 + SUM].sum())))
                first += FRAME
        start = stop
    return frames


def thermometer(y2):
    return (1 << np.asarray(y2, dtype=int)) - 1


def ones(t):
    t = np.asarray(t, dtype=int)
    return (t & 1) + ((t >> 1) & 1) + ((t >> 2) & 1)


# name, tm, input x of the model, or a source in place of the model
PLAN = [
    ("normal, model sine", 0b00, 0.7 * np.sin(2 * np.pi * 5 * np.arange(400) / 400), None),
    ("tm = 11, random streams", 0b11, np.zeros(320), "random"),
    ("tm = 01 at x = 0", 0b01, np.zeros(600), None),
    ("tm = 10 at x = +0.25", 0b10, np.full(600, 0.25), None),
    ("tm = 01, lowest sum", 0b01, np.zeros(300), "low"),
    ("tm = 10, highest sum", 0b10, np.zeros(300), "high"),
    ("normal, model at x = -0.5", 0b00, np.full(60, -0.5), None),
    ("tm = 10, random streams", 0b10, np.zeros(900), "random"),
    ("tm = 01, random streams", 0b01, np.zeros(900), "random"),
    ("tm = 10, model at a slow sine", 0b10, 0.6 * np.sin(2 * np.pi * np.arange(600) / 1500), None),
    ("tm = 01 at x = 0, changed in the sum", 0b01, np.zeros(150), None),
    ("tm = 10 at x = +0.25 after the change", 0b10, np.full(320, 0.25), None),
    ("tm = 01 at x = 0, changed in the flush", 0b01, np.zeros(10), None),
    ("tm = 10 at x = -0.25 after the change", 0b10, np.full(320, -0.25), None),
    ("tm = 01 at x = +0.5, changed in the sum", 0b01, np.full(200, 0.5), None),
    ("tm = 11 after the change", 0b11, np.zeros(300), "random"),
    ("tm = 10 at x = -0.5, changed in the sum", 0b10, np.full(200, -0.5), None),
    ("normal after the change, model at x = 0.5", 0b00, np.full(300, 0.5), None),
]


def bench_record(plan, seed=5):
    """tm, y1 and the flash bits t for each falling edge of the record, and the model's 3Y."""
    rng = np.random.default_rng(seed)
    x = np.concatenate([segment[2] for segment in plan])
    y1, y2, recombine = cascade(x)
    t = thermometer(y2)
    tm = np.concatenate([np.full(len(segment[2]), segment[1]) for segment in plan])
    start = 0
    for _, _, segment_x, source in plan:
        stop = start + len(segment_x)
        if source == "high":
            y1[start:stop], t[start:stop] = 1, 0b111
        elif source == "low":
            y1[start:stop], t[start:stop] = 0, 0b000
        elif source == "random":
            y1[start:stop] = rng.integers(0, 2, stop - start)
            t[start:stop] = rng.integers(0, 8, stop - start)
        start = stop
    return tm, y1, t, recombine(y1, ones(t))


def write_record(folder, tm, y1, t, frames):
    words = (np.asarray(tm) << 4) | (np.asarray(y1) << 3) | np.asarray(t)
    (folder / "stimulus.hex").write_text("".join(f"{word:02x}\n" for word in words))
    (folder / "frames.hex").write_text(
        "".join(f"{edge:08x}{code & 0xFFFF:04x}\n" for edge, code in frames))


def run_icarus(folder, sources, plusargs=()):
    folder = Path(folder)
    program = folder / "bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder,
                         capture_output=True, text=True)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp exited with {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def echo(text):
    """Testbench lines go out as comments, so that only the figures below are read."""
    for line in text.splitlines():
        print(f"# {line}")


def read_count(text, name):
    """The one line 'name = N' of a testbench log, N a count."""
    found = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of {name}, expected one")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", found[0])
    if not match:
        raise ValueError(f"garbled line: {found[0]!r}")
    return int(match.group(1))


def run_bench(folder):
    tm, y1, t, three_y = bench_record(PLAN)
    frames = frame_schedule(tm, three_y)
    write_record(folder, tm, y1, t, frames)

    start = 0
    for name, _, segment_x, _ in PLAN:
        codes = [code for edge, code in frames
                 if start <= edge - SUM - FLUSH - SYNC_FLOPS < start + len(segment_x)]
        print(f"# edge {start}: {name}, model codes {codes}")
        start += len(segment_x)

    text = run_icarus(folder, [RTL, BENCH], [f"+clocks={len(tm)}", f"+frames={len(frames)}"])
    echo(text)
    failures = read_count(text, "errors")
    if read_count(text, "frames_read") != len(frames):
        failures = max(failures, 1)
    print(f"failures = {failures}")


def run_reset(folder):
    text = run_icarus(folder, [RTL, RESET_BENCH])
    echo(text)
    reads = read_count(text, "reads")
    if reads < RESET_READS_MIN:
        raise ValueError(f"{reads} output reads, expected at least {RESET_READS_MIN}")
    print(f"unknown_outputs = {read_count(text, 'unknown')}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus benches of liamash_logic")
    parser.add_argument("bench", choices=["bench", "reset"])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (run_bench if args.bench == "bench" else run_reset)(folder)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
