import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "liamash_logic"
LIBRARY = "sky130_fd_sc_hd"
TIMING_CORNERS = ("ss_n40C_1v60", "ff_n40C_1v95")
DERATE = 0.05
POWER_CORNER = "typical"
POWER_VOLTS = 1.8

STA_SCRIPT = """read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_spef {results}/6_final.spef
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops -generated_clocks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
"""


def count_drc(text):
    """Violations listed in the detailed router's DRC report."""
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def read_antenna(text):
    """Nets that break the antenna rule at the router's last check."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not found:
        raise ValueError("no antenna check in the routing log")
    return int(found[-1])


def read_slacks(text):
    """Worst setup and hold slack (ns) of one OpenSTA run; a warning of check_setup voids it."""
    warnings = re.findall(r"^Warning: There (?:are|is) .*", text, flags=re.MULTILINE)
    if warnings:
        raise ValueError("constraints incomplete: " + "; ".join(warnings))
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines of worst slack {kind}, expected one")
        try:
            slacks[kind] = float(found[0])
        except ValueError:
            raise ValueError(f"garbled slack: {found[0]!r}") from None
    return slacks["max"], slacks["min"]


def worst(slacks):
    """The smallest of named slacks, as (name, value)."""
    if not slacks:
        raise ValueError("no slack to judge")
    name = min(slacks, key=slacks.get)
    return name, slacks[name]


def read_power(text, corner=POWER_CORNER):
    """Total power (W) of one corner in the power part of the flow's final report."""
    start = text.find("report_power")
    if start < 0:
        raise ValueError("no power report")
    block = re.search(rf"^Corner: {corner}\s*$(.*?)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                      text[start:], flags=re.MULTILINE | re.DOTALL)
    if not block or "Corner:" in block.group(1):
        raise ValueError(f"no power report at corner {corner}")
    return float(block.group(5))


def read_cells(metrics):
    """Standard cells that carry logic (taps and fill left out) and the die area (um2)."""
    values = json.loads(metrics)
    try:
        cells = values["finish__design__instance__count__stdcell"]
        taps = values["finish__design__instance__count__class:tap_cell"]
        return cells - taps, values["finish__design__die__area"]
    except KeyError as missing:
        raise ValueError(f"no metric {missing}") from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing {path}")
    return path.read_text()


def run_flow(work, cores):
    environment = dict(os.environ, TMPDIR="/tmp")
    flow_home = Path(environment.setdefault("FLOW_HOME", "/opt/orfs/flow"))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, env=environment, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"the flow exited with {done.returncode}, see {work / 'flow.log'}")


def run_sta(work, results, corner):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    liberty = kit / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib"
    read(liberty)
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, results=results, design=DESIGN,
                                        early=1 - DERATE, late=1 + DERATE))
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=work,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (work / f"sta_{corner}.log").write_text(text)
    if done.returncode != 0:
        raise RuntimeError(f"OpenSTA exited with {done.returncode} at {corner}")
    return read_slacks(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock ORFS flow of liamash_logic, then OpenSTA")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    work = Path(args.out).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"

    try:
        run_flow(work, args.cores)
        drc = count_drc(read(reports / "5_route_drc.rpt"))
        antenna = read_antenna(read(logs / "5_2_route.log"))
        for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
            read(results / name)

        slacks = {}
        for corner in TIMING_CORNERS:
            slacks[f"setup {corner}"], slacks[f"hold {corner}"] = run_sta(work, results, corner)
        where, slack = worst(slacks)

        power = read_power(read(reports / "6_finish.rpt"))
        cells, die_area = read_cells(read(logs / "6_report.json"))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in slacks.items():
        kind, corner = name.split()
        print(f"{kind}_slack_ns_{corner} = {value:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"# worst slack: {where}")
    print(f"worst_slack_ns = {slack:.4f}")
    print(f"cells = {cells}")
    print(f"die_area_um2 = {die_area:.0f}")
    print(f"logic_ua = {power / POWER_VOLTS * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
