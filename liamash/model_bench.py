import argparse
import dataclasses
import json
import math
import os
import sys

from liamash import blocks, model

INT2 = "spice/liamash_int2.spice"
PARAMETERS = "parameters.json"


def read_capacitors(netlist, root, folder, header):
    """Every capacitor of both integrators, from the netlists with the kit's unit values."""
    with open(netlist) as handle:
        stage1 = blocks.capacitors(handle.read(), "liamash_int1")
    with open(os.path.join(root, INT2)) as handle:
        text = handle.read()
    stage2 = blocks.capacitors(text, "liamash_int2")
    element = blocks.capacitors(text, "liamash_int2_element")
    sizes = sorted({(w, l) for _, w, l, _ in stage1 + stage2 + element})
    deck = os.path.join(folder, "capacitor.sp")
    with open(deck, "w") as handle:
        handle.write(blocks.capacitor_deck(sizes, header))
    units = blocks.unit_values(blocks.simulate(deck, folder), sizes)

    def pair(found, side_p, side_n):
        return [blocks.capacitance(found, side_p, units), blocks.capacitance(found, side_n, units)]

    values = {
        "cs1": pair(stage1, ("botp", "topp"), ("botn", "topn")),
        "ci1": pair(stage1, ("sumn", "v1p"), ("sump", "v1n")),
        "ca": pair(stage2, ("sharep", "capt"), ("sharen", "cant")),
        "cb": pair(stage2, ("sharep", "cbpt"), ("sharen", "cbnt")),
        "ci2": pair(stage2, ("sumn", "v2p"), ("sump", "v2n")),
        "cc": pair(element, ("sharep", "topp"), ("sharen", "topn")),
    }
    return {name: sum(sides) / 2 for name, sides in values.items()}, values


def measure(noise=True):
    """Parameters of the model from the block runs at the corner that signoff sets."""
    env = blocks.environment()
    folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    root = os.getcwd()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise blocks.BlockError("SIGNOFF_VDD is not set")
    vref = float(env["SIGNOFF_VREFP"]) - float(env["SIGNOFF_VREFN"])
    temp = float(env["SIGNOFF_TEMP"])
    printed = {}

    caps, sides = read_capacitors(netlist, root, folder, header)
    g1 = caps["cs1"] / caps["ci1"]
    a, b = caps["ca"] / caps["ci2"], caps["cb"] / caps["ci2"]
    c = 3 * caps["cc"] / caps["ci2"]
    for name, value in caps.items():
        printed[f"{name}_ff"] = 1e15 * value

    names = ["gain", "settle", "comparator"] + (["noise"] if noise else [])
    logs = {}
    for name in names:
        deck = blocks.write_deck(name, folder, root, header, netlist)
        logs[name] = blocks.simulate(deck, folder)

    gain = blocks.gain_parameters(
        blocks.read_table(folder, "gain.txt", ["phi2", "v1", "err1", "v2", "err2"]), vdd, g1, a)
    settle = blocks.settle_parameters(
        blocks.read_table(folder, "settle.txt", ["phi2", "phi2d", "v1", "v2", "x1", "x2"]), vdd)
    thresholds, hysteresis = blocks.comparator_parameters(logs["comparator"])

    sampling = 2 * model.kt_over_c(caps["cs1"], temp)
    if noise:
        integration = blocks.figure(logs["noise"], "phi2_input_noise_v") ** 2
    else:
        integration = 0.0
    noise_rms = math.sqrt(sampling + integration) / vref if noise else 0.0

    window = settle["window_s"]
    taus = []
    for stage in (settle["stage1"], settle["stage2"]):
        taus.append(model.effective_tau(stage["step_v"] / vref, stage["error"],
                                        stage["slew_v_per_s"] / vref, window))
    parameters = model.Parameters(
        g1=g1, a=a, b=b, c=(c, c, c),
        gain1_db=gain["gain1_db"], gain2_db=gain["gain2_db"],
        tau1=taus[0], slew1=settle["stage1"]["slew_v_per_s"] / vref,
        tau2=taus[1], slew2=settle["stage2"]["slew_v_per_s"] / vref,
        window=window,
        retained1=settle["stage1"]["feedback"] * g1,
        retained2=settle["stage2"]["feedback"] * (a + b + c), offset1=gain["offset1_v"] / vref,
        threshold1=thresholds[0] / vref, hysteresis1=hysteresis[0] / vref,
        flash_thresholds=tuple(t / vref for t in thresholds[1:]),
        flash_hysteresis=tuple(h / vref for h in hysteresis[1:]),
        noise_rms=noise_rms)

    printed.update({
        "g1": g1, "a": a, "b": b, "c": c,
        "cs1_mismatch_pct": 100 * (sides["cs1"][0] / sides["cs1"][1] - 1),
        "gain1_db": gain["gain1_db"], "gain2_db": gain["gain2_db"],
        "offset1_mv": 1000 * gain["offset1_v"],
        "tau1_ns": 1e9 * parameters.tau1, "tau1_tail_ns": 1e9 * settle["stage1"]["tau_s"],
        "slew1_v_per_us": 1e-6 * settle["stage1"]["slew_v_per_s"],
        "tau2_ns": 1e9 * parameters.tau2, "tau2_tail_ns": 1e9 * settle["stage2"]["tau_s"],
        "slew2_v_per_us": 1e-6 * settle["stage2"]["slew_v_per_s"],
        "window_ns": 1e9 * parameters.window,
        "feedback1": settle["stage1"]["feedback"], "feedback2": settle["stage2"]["feedback"],
        "settling_error1_pct": 100 * settle["stage1"]["error"],
        "settling_error2_pct": 100 * settle["stage2"]["error"],
        "threshold1_mv": 1000 * thresholds[0], "hysteresis1_mv": 1000 * hysteresis[0],
        "flash_low_mv": 1000 * thresholds[1], "flash_mid_mv": 1000 * thresholds[2],
        "flash_high_mv": 1000 * thresholds[3],
        "flash_hysteresis_max_mv": 1000 * max(abs(h) for h in hysteresis[1:]),
    })
    if noise:
        printed["noise_sampling_uv"] = 1e6 * math.sqrt(sampling)
        printed["noise_integration_uv"] = 1e6 * math.sqrt(integration)
        printed["noise_input_uv"] = 1e6 * vref * noise_rms
    return parameters, printed


def load_parameters(path):
    """Parameters written by a model run; a missing or garbled field fails."""
    with open(path) as handle:
        values = json.load(handle)
    for name in ("c", "flash_thresholds", "flash_hysteresis"):
        if isinstance(values.get(name), list):
            values[name] = tuple(values[name])
    try:
        return model.Parameters(**values)
    except TypeError as error:
        raise ValueError(f"{path}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model of the cascade with block-run parameters")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        parameters, printed = measure()
        with open(os.path.join(os.environ["SIGNOFF_DIR"], PARAMETERS), "w") as handle:
            json.dump(dataclasses.asdict(parameters), handle, indent=1)
        sndr = model.sndr_db(parameters, seed=args.seed)
        dynamic_range = model.dynamic_range_db(parameters, seed=args.seed)
        ideal = model.sndr_db(model.Parameters.ideal())
    except (blocks.BlockError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print(f"sndr_ideal_db = {ideal:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"dr_db = {dynamic_range:.2f}")


if __name__ == "__main__":
    main()
