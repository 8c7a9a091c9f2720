import argparse
import csv
import math
import os
import subprocess
import sys
import textwrap
import tomllib

from liamash import worst

DOCUMENT = "doc/crossed_corners.rst"
CONFIG = "corners/crossed.toml"
LIMITS = "signoff/liamash.limits.toml"
PROJECT = "signoff/liamash.toml"

TITLE = "Crossed corners and mismatch"
INTRODUCTION = """\
The locked corners pair slow transistors with cold and the low supply, and fast transistors with
hot and the high supply. The runs below cross them, set the passives against the transistors, and
add the current that the core returns into the external vcm and the threshold mismatch of the
comparators. They are made outside CI, each by its own make target, and every figure is read from
the run logs of that target."""

CROSSED_ROWS = ["ota_dc_gain", "ota_phase_margin", "cmfb_phase_margin", "settling_error",
                "bias_startup", "decision_time"]
NONOVERLAP = {"name": "nonoverlap", "figure": "clockgen.nonoverlap_ns", "min": 1, "unit": "ns"}
SAMPLE_FIGURES = ["fs4_error_pct", "pin_p0125_error_pct", "pin_n0125_error_pct",
                  "pin_p0375_error_pct", "pin_n0375_error_pct", "pin_p0625_error_pct",
                  "pin_n0625_error_pct", "input_error_pct"]

VCM_CORNERS = ["ss_cold", "ff_hot"]
VCM_FIGURES = [
    ("vcm_drawn_mean_ua", "uA", "mean current drawn from the vcm source"),
    ("vcm_drawn_peak_ua", "uA", "peak current drawn from the vcm source"),
    ("vcm_returned_peak_ua", "uA", "peak current returned into the vcm source"),
    ("vcm_returned_clock_peak_ua", "uA", "largest one-clock mean returned into the vcm source"),
    ("vrefp_drawn_peak_ua", "uA", "peak current drawn from the vrefp source"),
    ("vrefp_drawn_clock_peak_ua", "uA", "largest one-clock mean drawn from the vrefp source"),
    ("vrefp_returned_peak_ua", "uA", "peak current returned into the vrefp source"),
    ("vrefn_drawn_peak_ua", "uA", "peak current drawn from the vrefn source"),
    ("vrefn_returned_peak_ua", "uA", "peak current returned into the vrefn source"),
    ("vdd_returned_peak_ua", "uA", "peak current returned into the vdd source"),
    ("vdd_returned_clock_peak_ua", "uA", "largest one-clock mean returned into the vdd source"),
    ("well_mean_ua", "uA", "mean current of all mid-rail wells"),
    ("well_peak_ua", "uA", "peak current of all mid-rail wells"),
    ("well_int1_peak_ua", "uA", "peak well current, stage-1 switches"),
    ("well_int2_peak_ua", "uA", "peak well current, stage-2 switches"),
    ("well_ota1_peak_ua", "uA", "peak well current, OTA1 CMFB switches"),
    ("well_ota2_peak_ua", "uA", "peak well current, OTA2 CMFB switches"),
    ("well_dac_peak_ua", "uA", "peak well current, DAC reference gates of both stages"),
    ("v1_peak_v", "V", "highest stage-1 output"),
    ("v2_peak_v", "V", "highest stage-2 output"),
]
VCM_RUNS = [("powerup", "power-up"), ("supplyfirst", "supply first"), ("overload", "overload")]

# 1024-clock sine records at the ends of the stage-1 swing: (run folder, corner, setting, what,
# figures of the same record before the replica cascode bias, on revision af5c072)
SWING_RECORDS = [
    ("ff_hot_1v62", "ff_hot", "--at vdd=1.62", "-3 dBFS at ff_hot with the supply at 1.62 V",
     {"sndr_db": 68.42, "hd3_dbc": -69.67}),
    ("ss_cold_m1dbfs", "ss_cold", "--at level_dbfs=-1", "-1 dBFS at ss_cold",
     {"sndr_db": 67.24, "hd3_dbc": -67.79}),
]
SWING_BEFORE_REVISION = "af5c072"

MISMATCH_ROWS = [("stage1_threshold_sigma", "stage-1", "tt_stage1_1_sample_"),
                 ("flash_threshold_sigma", "flash (taps 16 and 8)", "tt_sample_")]
SAMPLES = 30
IDEAL_GAIN_CODE = 192
GAIN_PREFIX = "tt_sample_"
ZERO_PREFIX = "tt_tm_code_1_sample_"


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def read_run(folder):
    """Figures of one run folder, from the deck's log and the post script's."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            with open(path) as handle:
                for key, values in worst.read_figures(handle).items():
                    figures.setdefault(key, []).extend(values)
    return figures


def exit_status(folder, problems):
    path = os.path.join(folder, "exit_status")
    try:
        with open(path) as handle:
            status = int(handle.read().strip())
    except (OSError, ValueError):
        problems.append(f"{path}: no exit status")
        return
    if status != 0:
        problems.append(f"{folder}: signoff sim exited with {status}")


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown revision"
    text = f"revision {head.stdout.strip()}"
    return text + " with uncommitted changes" if changes.stdout.strip() else text


def number(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    if not parts:
        return "not judged"
    text = " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")
    return text + " (stretch)" if row.get("stretch") else text


def judge(row, values, where, problems):
    """Worst of the printed values against the row, as the text of one cell."""
    if not values:
        problems.append(f"{row['figure']} missing at {where}")
        return "missing"
    if "min" in row:
        value = min(values)
    elif "max" in row:
        value = max(values)
    else:
        return number(values[-1])
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    if met:
        return number(value)
    if not row.get("stretch"):
        problems.append(f"{row['name']} fails at {where}: {value:g}")
    return f"{number(value)} fail"


def section(heading, *parts):
    """A section of the document; text parts are wrapped, tables kept as they are."""
    blocks = [f"{heading}\n{'-' * len(heading)}"]
    for part in parts:
        blocks.append(part if part.startswith("..") else textwrap.fill(part, width=100, break_on_hyphens=False))
    return "\n\n".join(blocks)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines)


def crossed_rows():
    locked = {row["name"]: row for row in read_toml(LIMITS).get("spec", [])}
    rows = [locked[name] for name in CROSSED_ROWS]
    rows.append(NONOVERLAP)
    sample = [row for row in read_toml(PROJECT).get("spec", []) if row["figure"].startswith("sample.")]
    rows.extend(sample)
    judged = {row["figure"] for row in sample}
    rows.extend({"name": name.removesuffix("_pct"), "figure": f"sample.{name}", "unit": "% FS"}
                for name in SAMPLE_FIGURES if f"sample.{name}" not in judged)
    return rows


def crossed_section(runs, corners, problems):
    config = {corner["name"]: corner for corner in read_toml(CONFIG)["corner"]}
    corner_rows = []
    for name in corners:
        corner = config[name]
        corner_rows.append([f"``{name}``", corner["process"], f"{corner['temp']:g}",
                            f"{corner['vdd']:g}", corner.get("res", "typical")])

    rows = crossed_rows()
    benches = sorted({row["figure"].split(".")[0] for row in rows})
    for bench in benches:
        exit_status(os.path.join(runs, bench), problems)
    table = []
    for row in rows:
        bench, figure = row["figure"].split(".")
        cells = [row["name"], f"``{row['figure']}``", limit_text(row)]
        for corner in corners:
            figures = read_run(os.path.join(runs, bench, "spec", bench, corner))
            cells.append(judge(row, figures.get(figure, []), f"{corner} ({bench})", problems))
        table.append(cells)

    return section(
        "Crossed corners",
        "Each bench runs once at each crossed corner with vcm at 0.9 V and the references at 1.2 V "
        "and 0.6 V. The passives follow the transistors except at the last two corners, where "
        "they go against them.",
        list_table(["Corner", "Transistors", "Temperature (C)", "Supply (V)", "Resistors and capacitors"],
                   corner_rows),
        "The rows are those of the specification at the locked corners, with the clock "
        "generator's non-overlap and the input error of the stage-1 sampling bench. The sampling "
        "bench's single levels are shown without a judgement, because its row bounds the worst of "
        "them. A figure that misses its bound is marked fail, and one that is absent from its log "
        "is marked missing.",
        list_table(["Row", "Figure", "Bound"] + [f"``{corner}``" for corner in corners], table),
        f"Made by ``make crossed`` on {revision()}, from the logs in "
        f"``{runs}/BENCH/spec/BENCH/CORNER``.",
    )


def vcm_section(runs, problems):
    exit_status(runs, problems)
    figures = {corner: read_run(os.path.join(runs, "spec", "vcmwell", corner)) for corner in VCM_CORNERS}
    table = []
    for name, unit, about in VCM_FIGURES:
        cells = [about, unit]
        for run, _ in VCM_RUNS:
            for corner in VCM_CORNERS:
                values = figures[corner].get(f"{run}_{name}", [])
                if not values:
                    problems.append(f"{run}_{name} missing at {corner}")
                cells.append(number(values[-1]) if values else "missing")
        table.append(cells)

    gates = {key for corner in VCM_CORNERS for key in figures[corner]
             if key.startswith("well_") and key.endswith("_peak_ua")}
    gates = sorted(gates, key=lambda key: -max(max(figures[corner].get(key, [0])) for corner in VCM_CORNERS))
    gate_table = []
    for key in gates:
        cells = ["``xcore." + key.removeprefix("well_").removesuffix("_peak_ua").replace("_x", ".x") + "``"]
        for corner in VCM_CORNERS:
            # the deck prints a gate once for each power-up order
            values = figures[corner].get(key, [])
            cells.append(number(max(values)) if values else "below 0.1")
        gate_table.append(cells)

    header = ["Figure", "Unit"] + [f"{label}, ``{corner}``" for _, label in VCM_RUNS for corner in VCM_CORNERS]
    return section(
        "Current into vcm",
        "A pmos well of a mid-rail gate on vcm would be forward biased into the external vcm by "
        "any node above it. The stage-1 gates therefore have their wells on vrefp, the top of the "
        "input range, and the stage-2 gates and both amplifiers' cmfb switches sit on a well node "
        "held at the higher of vdd and vcm. The DAC gates, each with a terminal on vrefp or vrefn, "
        "have their wells on vrefp in both stages. The references, vcm and the input may come up "
        "before the supply or after it. The whole core is powered up from a 1 us supply ramp with "
        "the references, vcm and the input already up, and runs 40 clocks with a small input "
        "(power-up), and then 40 clocks with +-0.6 V a side, twice full scale, so that both "
        "integrators rail (overload). A second run ramps the references, vcm and the input in "
        "1 us from 1.5 us, after the supply, and runs to 24 clocks past the ramp (supply first). "
        "Each source sits behind 20 ohm with 100 pF on the pin. Drawn current flows out of a source "
        "into the core, and returned current flows back into it, so current returned into vdd "
        "back-powers the supply. The well currents are the junction currents of the pmos of every "
        "mid-rail gate and every DAC gate, positive into the well.",
        list_table(header, table),
        "The gates whose wells carry more than 0.1 uA at their peak in any run are listed below.",
        list_table(["Gate", "Peak at ``ss_cold`` (uA)", "Peak at ``ff_hot`` (uA)"], gate_table),
        f"Made by ``make vcm-well`` on {revision()}, from the logs in ``{runs}/spec/vcmwell/CORNER``.",
    )


def mismatch_section(runs, problems):
    exit_status(runs, problems)
    sigma = {}
    values_csv = os.path.join(runs, "spec", "values.csv")
    try:
        with open(values_csv) as handle:
            for entry in csv.DictReader(handle):
                sigma[entry["row"]] = entry
    except OSError:
        problems.append(f"{values_csv} missing")
    rows = {row["name"]: row for row in read_toml(CONFIG).get("spec", [])}

    table = []
    folder = os.path.join(runs, "spec", "threshold")
    for name, label, prefix in MISMATCH_ROWS:
        offsets = []
        for sample in range(1, SAMPLES + 1):
            values = read_run(os.path.join(folder, f"{prefix}{sample}")).get("offset_mv", [])
            if len(values) != 1:
                problems.append(f"{name}: no single offset_mv in sample {sample}")
            offsets.extend(values[:1])
        mean = sum(offsets) / len(offsets) if offsets else math.nan
        entry = sigma.get(name)
        if entry is None:
            problems.append(f"{name}: no sigma in {values_csv}")
            sigma_text = "missing"
        else:
            value = float(entry["value"])
            if f"sigma of {SAMPLES} samples" not in entry["where"]:
                problems.append(f"{name}: {entry['where']}")
            sigma_text = number(value)
            if value > rows[name]["max"]:
                problems.append(f"{name}: sigma {value:g} mV over {rows[name]['max']:g} mV")
                sigma_text += " fail"
        table.append([label, str(len(offsets)), number(mean) if offsets else "missing", sigma_text,
                      number(min(offsets)) if offsets else "missing",
                      number(max(offsets)) if offsets else "missing",
                      f"<= {rows[name]['max']:g}"])

    return section(
        "Comparator threshold mismatch",
        f"The comparator bench runs {SAMPLES} fixed-seed mismatch samples at ``tt`` in two "
        "settings. For the stage-1 comparator both references sit at vcm and the ideal threshold "
        "is zero. For a flash comparator the references are ladder taps 16 and 8 and the "
        "threshold is read against the unloaded ladder ratio. Thresholds are in mV, and sigma is "
        "the one that signoff judges.",
        list_table(["Comparator", "Samples", "Mean", "Sigma", "Least", "Greatest", "Bound on sigma"], table),
        f"Made by ``make comparator-mismatch`` on {revision()}, from the logs in ``{folder}``.",
    )


def single(figures, key, label, sample, problems):
    values = figures.get(key, [])
    if len(values) != 1:
        problems.append(f"sample {sample}: no single {label}")
        return None
    return values[0]


def codes_section(runs, samples, problems):
    rows = {row["name"]: row for row in read_toml(CONFIG).get("spec", [])}
    offset_folder = os.path.join(runs, "offset")
    testmode_folder = os.path.join(runs, "testmode")
    exit_status(offset_folder, problems)
    exit_status(testmode_folder, problems)
    table = []
    offsets = {}
    codes = {}
    for sample in range(1, samples + 1):
        offset_figures = read_run(os.path.join(offset_folder, "spec", "offset", f"{GAIN_PREFIX}{sample}"))
        gain_figures = read_run(os.path.join(testmode_folder, "spec", "testmode", f"{GAIN_PREFIX}{sample}"))
        zero_figures = read_run(os.path.join(testmode_folder, "spec", "testmode", f"{ZERO_PREFIX}{sample}"))
        offset = single(offset_figures, "offset_mv", "offset", sample, problems)
        gain_code = single(gain_figures, "code", "gain code", sample, problems)
        gain_error = single(gain_figures, "gain_error_pct", "gain error", sample, problems)
        zero_code = single(zero_figures, "code", "zero code", sample, problems)
        if offset is not None:
            offsets[sample] = offset
        if gain_code is not None and zero_code is not None:
            codes[sample] = (gain_code, zero_code)
        where = f"sample {sample}"
        table.append([
            str(sample),
            "missing" if offset is None else f"{offset:.2f}",
            "missing" if gain_code is None else number(gain_code),
            "missing" if gain_error is None else judge(rows["gain_code_mismatch"], [gain_error], where, problems),
            "missing" if zero_code is None else judge(rows["zero_code_mismatch"], [zero_code], where, problems),
            "missing" if sample not in codes else f"{(codes[sample][0] - codes[sample][1]) / IDEAL_GAIN_CODE:.3f}",
        ])

    def extreme(sample, words):
        if sample not in codes:
            return f"The {words} offset is {offsets[sample]:.2f} mV, at sample {sample}, whose codes are missing."
        gain_code, zero_code = codes[sample]
        return (f"The {words} offset is {offsets[sample]:.2f} mV, at sample {sample}, with a gain code of "
                f"{number(gain_code)}, a zero code of {number(zero_code)} and a tester's gain of "
                f"{(gain_code - zero_code) / IDEAL_GAIN_CODE:.3f}.")

    if offsets:
        low = min(offsets, key=lambda sample: (offsets[sample], sample))
        high = max(offsets, key=lambda sample: (offsets[sample], -sample))
        extremes = f"{extreme(low, 'most negative')} {extreme(high, 'most positive')}"
    else:
        extremes = "No offset was read, so the extremes are not known."

    return section(
        "Test codes at mismatch samples",
        f"The offset bench and the testmode bench run at the first {samples} fixed-seed mismatch "
        "samples at ``tt``, because signoff runs samples from the first. The testmode bench runs "
        "the whole core with its logic once for the gain code (tm = 10, +FS/4 selected) and once "
        "for the zero code (tm = 01, vcm selected). The first instances of liamash_core are those "
        "of the offset bench in the same order, so a sample gives the devices of stage 1 the same "
        "mismatch in both benches, and the offset (mV) is that of the offset bench. The tester's "
        "gain is the gain code less the zero code, over 192. The gain error is judged against "
        "+-4% and the zero code against +-8 codes.",
        list_table(["Sample", "Offset (mV)", "Gain code", "Gain error (%)", "Zero code", "Tester's gain"], table),
        extremes,
        f"Made by ``make code-extremes`` on {revision()}, from the logs in ``{runs}``.",
    )


def records_section(runs, problems):
    table = []
    for folder, corner, setting, what, before in SWING_RECORDS:
        path = os.path.join(runs, folder)
        exit_status(path, problems)
        logs = os.path.join(path, "spec", "sine")
        names = sorted(os.listdir(logs)) if os.path.isdir(logs) else []
        figures = read_run(os.path.join(logs, names[0])) if len(names) == 1 else {}
        if len(names) != 1:
            problems.append(f"{logs}: not exactly one run")
        cells = []
        for key in ("sndr_db", "hd3_dbc"):
            values = figures.get(key, [])
            if len(values) != 1:
                problems.append(f"{folder}: no single {key}")
                cells.append("missing")
            else:
                cells.append(f"{values[0]:.2f}")
        table.append([what, f"``signoff sim signoff/liamash.toml sine --corner {corner} {setting}``",
                      f"{before['sndr_db']:.2f}", f"{before['hd3_dbc']:.2f}", *cells])
    return section(
        "Sine records at the ends of the swing",
        "The sine bench records 1024 clocks of the whole core with its logic, liamash_int1 from its "
        "extraction, at two settings where the amplifiers swing near the ends of their headroom. "
        f"The figures before the replica cascode bias come from the same commands on revision "
        f"{SWING_BEFORE_REVISION}. One record of this loop scatters by about 1.5 dB in SNDR, and its "
        "in-band HD3 near -75 dBc is mostly quantization noise, so the ota bench's gain over the "
        "swing is the figure that judges the amplifiers.",
        list_table(["Record", "Command", "SNDR before (dB)", "HD3 before (dBc)", "SNDR (dB)",
                    "HD3 (dBc)"], table),
        f"Made by ``make swing-records`` on {revision()}, from the logs in ``{runs}``.",
    )


SECTIONS = {"crossed": "Crossed corners", "vcm-well": "Current into vcm",
            "mismatch": "Comparator threshold mismatch", "codes": "Test codes at mismatch samples",
            "records": "Sine records at the ends of the swing"}


def read_sections(path):
    """The document's sections by heading, so that one target rewrites only its own."""
    sections = {}
    if not os.path.exists(path):
        return sections
    with open(path) as handle:
        lines = handle.read().splitlines()
    heading = None
    for index, line in enumerate(lines):
        if index + 1 < len(lines) and line in SECTIONS.values() and set(lines[index + 1]) == {"-"}:
            heading = line
            sections[heading] = []
        if heading:
            sections[heading].append(line)
    return {name: "\n".join(body).strip() for name, body in sections.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the crossed-corner, vcm and mismatch runs")
    parser.add_argument("part", choices=sorted(SECTIONS))
    parser.add_argument("--runs", required=True)
    parser.add_argument("--corners", default="")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--document", default=DOCUMENT)
    args = parser.parse_args(argv)

    problems = []
    if args.part == "crossed":
        text = crossed_section(args.runs, args.corners.split(","), problems)
    elif args.part == "vcm-well":
        text = vcm_section(args.runs, problems)
    elif args.part == "records":
        text = records_section(args.runs, problems)
    elif args.part == "codes":
        if args.samples < 1:
            parser.error("codes needs --samples")
        text = codes_section(args.runs, args.samples, problems)
    else:
        text = mismatch_section(args.runs, problems)

    sections = read_sections(args.document)
    sections[SECTIONS[args.part]] = text
    body = [TITLE, "=" * len(TITLE), "", INTRODUCTION]
    for heading in SECTIONS.values():
        body += ["", sections.get(heading, f"{heading}\n{'-' * len(heading)}\n\nNot run yet.")]
    with open(args.document, "w") as handle:
        handle.write("\n".join(body) + "\n")

    for text in problems:
        print(f"crossed: {text}", file=sys.stderr)
    if problems:
        sys.exit(f"crossed: {len(problems)} problems; {args.document} marks them")


if __name__ == "__main__":
    main()
