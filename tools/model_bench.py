#!/usr/bin/env python3
# ------------------------------------------------------------------------
# model_bench.py    model against transistors at one corner
# ------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
from collections import Counter

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post_run  # noqa: E402
import tune_fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ["model/orchid_tune_model_tb.sv", "model/orchid_tune_model.sv", "model/rbank_model.sv",
                 "model/replica_model.sv", "model/biquad_model.sv", "rtl/tune_ctrl.sv"]
TARGET_HZ = 1.0e6
TONE_HZ = 1.0e6
WARM_C = 105.0
TUNE_TEMPERATURES = [-40.0, 27.0]
SWEEP_SCALES = [round(0.70 + 0.01 * k, 2) for k in range(71)]

# adc_bridge's default rise delay, which the macro's comparator input keeps
ADC_BRIDGE_DELAY = 1.0e-9

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
COSIM_IMAGE = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------
def read_figures(text, names):
    """Last 'name = number' of each name in text; every name must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"{name} = {found[name]} is not a number")
        if not math.isfinite(value):
            raise BenchError(f"{name} = {found[name]} is not finite")
        figures[name] = value
    return figures


def inline(path):
    """Text of a project deck with its project-relative includes expanded."""
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match and not os.path.isabs(match.group(1)):
                lines.append(inline(match.group(1)))
            else:
                lines.append(line.rstrip("\n") + "\n")
    return "".join(lines)


def capacitor_counts(path):
    """Units of C2 (each side) and Cx in the cap_core subcircuit."""
    pairs = Counter()
    sizes = set()
    inside = False
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                inside = len(fields) > 1 and fields[1] == "cap_core"
            elif fields[0].lower() == ".ends":
                inside = False
            elif inside and len(fields) >= 4 and fields[3] == "sky130_fd_pr__cap_mim_m3_1":
                pairs[(fields[1], fields[2])] += 1
                sizes.add(tuple(sorted(fields[4:])))
    c2 = pairs[("vgp", "outp")]
    cx = pairs[("xp", "xn")] + pairs[("xn", "xp")]
    if c2 == 0 or cx == 0 or pairs[("vgn", "outn")] != c2:
        raise BenchError(f"{path}: cap_core holds {dict(pairs)}, not C2 on both sides and Cx")
    if len(sizes) != 1:
        raise BenchError(f"{path}: cap_core holds MIM units of {len(sizes)} sizes")
    return c2, cx


# ------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------
def run_spice(body_path, header, netlist, folder, name):
    """One ngspice run of a project deck behind the corner's header and cells."""
    os.makedirs(folder, exist_ok=True)
    text = link_cosim(inline(body_path), folder).replace("$ROOT", ROOT)
    deck = f"* {name} at the corner of {os.path.basename(folder)}\n" \
           f".include {header}\n.include {netlist}\n{text}"
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BenchError("SPICE_USERINIT_DIR not set, so ngspice would start without the kit's settings")
    deck_path = os.path.join(folder, f"{name}.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({errors[0] if errors else 'exit ' + str(result.returncode)})")
    return log


def link_cosim(text, folder):
    """Deck text with each d_cosim image linked into folder by a lower-case name.

    ngspice lowers the case of a model's string parameters, so an image under a
    folder whose path has capitals is not found and the logic stays dead."""
    def link(match):
        target = os.path.join(ROOT, match.group(1))
        name = os.path.basename(target).lower()
        path = os.path.join(folder, name)
        if os.path.lexists(path):
            os.remove(path)
        os.symlink(target, path)
        return f'sim_args=["./{name}"]'
    return COSIM_IMAGE.sub(link, text)


def header_at(header, temp, folder):
    """Copy of the corner's header at another temperature."""
    with open(header) as handle:
        text = handle.read()
    text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    if count != 1:
        raise BenchError(f"{header}: {count} .temp lines, expected one")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ------------------------------------------------------------------------
# block fits
# ------------------------------------------------------------------------
def bank_params(figures):
    """Fixed part, six section resistances and the switch of each bank."""
    r_switch = figures["r_switch"]
    if r_switch <= 0:
        raise BenchError(f"switch resistance {r_switch} ohm")
    params = {}
    for bank in ("lpf", "rep"):
        g_fixed = figures[f"g_{bank}_0"]
        if g_fixed <= 0:
            raise BenchError(f"{bank} bank: fixed conductance {g_fixed} S")
        params[f"{bank}_g_fixed"] = g_fixed
        params[f"{bank}_r_switch"] = r_switch
        for k in range(6):
            g_section = figures[f"g_{bank}_{2 ** k}"] - g_fixed
            if g_section <= 0:
                raise BenchError(f"{bank} bank: section {k} adds {g_section} S")
            r_section = 1.0 / g_section - 2 ** (5 - k) * r_switch
            if r_section <= 0:
                raise BenchError(f"{bank} bank: section {k} is below its switch")
            params[f"{bank}_r_section{k}"] = r_section
    return params


def bank_conductance(params, bank, code):
    """G(code) as the model computes it."""
    total = params[f"{bank}_g_fixed"]
    for k in range(6):
        if code >> k & 1:
            total += 1.0 / (params[f"{bank}_r_section{k}"] + 2 ** (5 - k) * params[f"{bank}_r_switch"])
    return total


BANK_FIGURES = ["r_switch"] + [f"g_{bank}_{code}" for bank in ("lpf", "rep")
                               for code in (0, 1, 2, 4, 8, 16, 32)]
REPLICA_CODES = (0, 63)
REPLICA_FIGURES = ["v_offset"] + [f"{name}_{code}" for code in REPLICA_CODES
                                  for name in ("t_dis_ns", "t_charge_ns", "t_comp_ns", "vhalf", "slope_v_ns")]
OPAMP_FIGURES = ["a0", "amp_re", "amp_im", "c_unit"]
ARRAY_HALVES = ["c1p", "c1n", "c2p", "c2n"]


def replica_params(figures, bank, vdda):
    """Node capacitance at both ends of the code range, threshold, delays and offset."""
    vhalf = sum(figures[f"vhalf_{code}"] for code in REPLICA_CODES) / len(REPLICA_CODES)
    if not 0 < vhalf < vdda:
        raise BenchError(f"vhalf {vhalf} V outside the supply {vdda} V")
    log_term = math.log(vdda / (vdda - vhalf))
    capacitance = {}
    delays = []
    offset = figures["v_offset"]
    for code in REPLICA_CODES:
        t_charge = figures[f"t_charge_ns_{code}"] * 1e-9
        slope = figures[f"slope_v_ns_{code}"] * 1e9
        if t_charge <= 0 or slope <= 0:
            raise BenchError(f"code {code}: charge time {t_charge} s, slope {slope} V/s")
        capacitance[code] = t_charge * bank_conductance(bank, "rep", code) / log_term
        delays.append(figures[f"t_comp_ns_{code}"] * 1e-9 - offset / slope + ADC_BRIDGE_DELAY)
    return {
        "c_rep": capacitance[0],
        "c_rep_step": (capacitance[63] - capacitance[0]) / 63,
        "vdda": vdda,
        "vhalf": vhalf,
        "v_offset": offset,
        "t_delay": sum(delays) / len(delays),
        "t_dis": sum(figures[f"t_dis_ns_{code}"] for code in REPLICA_CODES) * 1e-9 / len(REPLICA_CODES),
    }


def opamp_params(figures, tone_hz=TONE_HZ):
    """a0 / ((1 + s/wp1)(1 + s/wp2)) through the DC gain and the gain at the tone."""
    a0 = figures["a0"]
    gain = complex(figures["amp_re"], figures["amp_im"])
    if a0 <= 1 or abs(gain) <= 1 or gain.imag >= 0:
        raise BenchError(f"op-amp gain {a0} at DC, {gain} at the tone is not a lowpass amplifier's")
    w = 2 * math.pi * tone_hz
    inverse = 1 / gain
    total = a0 * inverse.imag / w
    product = (1 - a0 * inverse.real) / (w * w)
    if product <= 0:
        tau1, tau2 = total, 0.0
    else:
        root = math.sqrt(max(total * total - 4 * product, 0.0))
        tau1, tau2 = (total + root) / 2, (total - root) / 2
    if tau1 <= 0:
        raise BenchError(f"no dominant pole in {gain} at {tone_hz} Hz")
    return {
        "a0": a0,
        "gbw_hz": a0 / (2 * math.pi * tau1),
        "f_p2_hz": 1 / (2 * math.pi * tau2) if tau2 > 0 else 1.0e15,
    }


def block_params(header, netlist, folder, vdda, temp):
    """Every model parameter from the block runs at one corner."""
    bank_log = run_spice("benches/model_bank.sp", header, netlist, folder, "bank")
    bank = bank_params(read_figures(bank_log, BANK_FIGURES))
    replica_log = run_spice("benches/model_replica.sp", header, netlist, folder, "replica")
    replica = replica_params(read_figures(replica_log, REPLICA_FIGURES), bank, vdda)
    opamp_log = run_spice("benches/model_opamp.sp", header, netlist, folder, "opamp")
    opamp_figures = read_figures(opamp_log, OPAMP_FIGURES)
    opamp = opamp_params(opamp_figures)
    c2_units, cx_units = capacitor_counts("spice/cap_core.spice")
    unit = opamp_figures["c_unit"]
    if not 0.5e-12 < unit < 2e-12:
        raise BenchError(f"MIM unit {unit} F")
    caps_log = run_spice("benches/caps.sp", header, netlist, folder, "caps")
    caps_figures = read_figures(caps_log, [f"{half}_pf" for half in ARRAY_HALVES])
    array = {f"{half}_array": caps_figures[f"{half}_pf"] * 1e-12 for half in ARRAY_HALVES}
    c2, cx = array_capacitances(array, c2_units * unit, cx_units * unit)
    params = {**bank, **replica, **opamp, "c2": c2, "cx": cx, "f_tone": TONE_HZ, "temp": temp}
    return params, unit


def array_capacitances(figures, c2_drawn, cx_drawn):
    """C2 and the half of C1 that the model takes as cx, each the mean of both halves.

    The array's wiring adds about 1 % to its units, which the unit count alone
    leaves out. A half more than 5 % from its drawn units is a broken array."""
    c2 = (figures["c2p_array"] + figures["c2n_array"]) / 2
    c1 = (figures["c1p_array"] + figures["c1n_array"]) / 2
    for name, drawn in [("c2p", c2_drawn), ("c2n", c2_drawn), ("c1p", 2 * cx_drawn), ("c1n", 2 * cx_drawn)]:
        value = figures[f"{name}_array"]
        if not abs(value / drawn - 1) < 0.05:
            raise BenchError(f"array's {name} {value} F against {drawn} F drawn")
    return c2, c1 / 2


# ------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------
def compile_model(folder):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "orchid_tune_model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run_model(image, params, extra=()):
    """One wake-up of the model; returns its figures and the cutoff at each code."""
    arguments = [f"+{name}={value:.9g}" for name, value in params.items()] + list(extra)
    result = subprocess.run(["vvp", "-n", image] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise BenchError(f"model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    names = ["code", "fc_mhz", "f0_mhz", "q", "k_dc", "t_ready_us"]
    if any(argument.startswith("+warm_temp") for argument in extra):
        names.append("fc_warm_mhz")
    figures = read_figures(result.stdout, names)
    by_code = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "code_fc_mhz":
            by_code[int(fields[1])] = float(fields[2])
    return figures, by_code


# ------------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------------
def run_transistors(header, netlist, folder):
    """The tune bench's circuit and fit at this corner."""
    log = run_spice("benches/tune.sp", header, netlist, folder, "tune")
    if "ready never rose" in log:
        raise BenchError("transistors: ready never rose")
    figures = read_figures(log, ["code"])
    try:
        fit = tune_fit.fit_run(folder)
    except tune_fit.FitError as error:
        raise BenchError(f"transistors: {error}")
    return int(round(figures["code"])), fit


# ------------------------------------------------------------------------
# modes
# ------------------------------------------------------------------------
def corner_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def compare(header, netlist, folder, vdda, temp):
    params, unit = block_params(header, netlist, os.path.join(folder, "blocks"), vdda, temp)
    image = compile_model(os.path.join(folder, "model"))
    model, by_code = run_model(image, params, ["+all_codes"])
    code_transistor, fit = run_transistors(header, netlist, os.path.join(folder, "tune"))
    code_model = int(round(model["code"]))
    fc_model = model["fc_mhz"] * 1e6
    fc_transistor = fit["fc_hz"]
    if code_transistor not in by_code:
        raise BenchError(f"model listed no cutoff at code {code_transistor}")
    at_same_code = by_code[code_transistor] * 1e6
    return [
        ("code_model", f"{code_model}"),
        ("code_transistor", f"{code_transistor}"),
        ("code_diff", f"{abs(code_model - code_transistor)}"),
        ("fc_model_mhz", f"{fc_model / 1e6:.6f}"),
        ("fc_transistor_mhz", f"{fc_transistor / 1e6:.6f}"),
        ("fc_error_pct", f"{(fc_model / fc_transistor - 1) * 100:.4f}"),
        ("fc_model_same_code_mhz", f"{at_same_code / 1e6:.6f}"),
        ("fc_error_same_code_pct", f"{(at_same_code / fc_transistor - 1) * 100:.4f}"),
        ("q_model", f"{model['q']:.5f}"),
        ("q_transistor", f"{fit['q']:.5f}"),
        ("k_model", f"{model['k_dc']:.6f}"),
        ("k_transistor", f"{fit['k_dc']:.6f}"),
        ("c_rep_model_pf", f"{params['c_rep'] * 1e12:.4f}"),
        ("t_delay_model_ns", f"{params['t_delay'] * 1e9:.4f}"),
        ("gbw_model_mhz", f"{params['gbw_hz'] / 1e6:.3f}"),
        ("mim_unit_model_pf", f"{unit * 1e12:.5f}"),
        ("c2_model_pf", f"{params['c2'] * 1e12:.4f}"),
        ("cx_model_pf", f"{params['cx'] * 1e12:.4f}"),
    ]


def drift(header, netlist, folder, vdda):
    """Tuned at each of TUNE_TEMPERATURES, then warmed to WARM_C without a retune."""
    image = compile_model(os.path.join(folder, "model"))
    warm_header = header_at(header, WARM_C, os.path.join(folder, "warm"))
    warm, warm_unit = block_params(warm_header, netlist, os.path.join(folder, "warm"), vdda, WARM_C)
    lines = []
    for temp in TUNE_TEMPERATURES:
        label = f"m{abs(temp):g}" if temp < 0 else f"{temp:g}"
        tune_folder = os.path.join(folder, f"tune_{label}")
        params, unit = block_params(header_at(header, temp, tune_folder), netlist, tune_folder, vdda, temp)
        span = WARM_C - temp
        params["lpf_tc_g"] = (bank_conductance(warm, "lpf", 63) / bank_conductance(params, "lpf", 63) - 1) / span
        params["rep_tc_g"] = (bank_conductance(warm, "rep", 63) / bank_conductance(params, "rep", 63) - 1) / span
        params["tc_c"] = (warm_unit / unit - 1) / span
        params["tc_gbw"] = (warm["gbw_hz"] / params["gbw_hz"] - 1) / span
        model, _ = run_model(image, params, [f"+warm_temp={WARM_C:g}"])
        change = (model["fc_warm_mhz"] / model["fc_mhz"] - 1) * 100
        lines += [
            (f"code_tuned_{label}", f"{int(round(model['code']))}"),
            (f"fc_tuned_{label}_mhz", f"{model['fc_mhz']:.6f}"),
            (f"fc_warm_from_{label}_mhz", f"{model['fc_warm_mhz']:.6f}"),
            (f"drift_from_{label}_pct", f"{change:.4f}"),
            (f"drift_from_{label}_pct_per_k", f"{change / span:.5f}"),
            (f"tc_g_lpf_from_{label}_ppm_per_k", f"{params['lpf_tc_g'] * 1e6:.1f}"),
            (f"tc_c_from_{label}_ppm_per_k", f"{params['tc_c'] * 1e6:.1f}"),
            (f"tc_gbw_from_{label}_ppm_per_k", f"{params['tc_gbw'] * 1e6:.1f}"),
        ]
    return lines


def sweep(header, netlist, folder, vdda, temp, table_path, plot_path):
    """Tuned cutoff over the RC range, and the cutoff at every code."""
    params, _ = block_params(header, netlist, os.path.join(folder, "blocks"), vdda, temp)
    image = compile_model(os.path.join(folder, "model"))
    rows = []
    for scale in SWEEP_SCALES:
        model, by_code = run_model(image, {**params, "rc_scale": scale}, ["+all_codes"])
        rows.append((scale, int(round(model["code"])), model["fc_mhz"], by_code))
    write_sweep_table(table_path, rows)
    write_sweep_plot(plot_path, rows)
    inside = [row for row in rows if 0 < row[1] < 63]
    worst = max(inside, key=lambda row: abs(row[2] * 1e6 / TARGET_HZ - 1))
    return [
        ("sweep_points", f"{len(rows)}"),
        ("sweep_in_range_from", f"{min(row[0] for row in inside):.2f}"),
        ("sweep_in_range_to", f"{max(row[0] for row in inside):.2f}"),
        ("sweep_worst_in_range_pct", f"{(worst[2] * 1e6 / TARGET_HZ - 1) * 100:.4f}"),
        ("sweep_worst_in_range_at", f"{worst[0]:.2f}"),
    ]


def write_sweep_table(path, rows):
    lines = [
        ".. Generated by tools/model_bench.py --sweep (make sweep). Do not edit.",
        "",
        "1. Tuned cutoff over the RC range",
        "==================================",
        "",
        "The real-number model was tuned at the typical corner (tt, 1.8 V, 27 C) with its parameters",
        "taken from that corner's block runs, while rc_scale multiplied the RC product of the replica",
        "and the filter together. The table gives the final code and the tuned -3 dB cutoff. A code of",
        "0 or 63 means that the range of the bank is exhausted.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - RC product",
        "     - Code",
        "     - Cutoff (MHz)",
        "     - Error (%)",
    ]
    for scale, code, fc_mhz, _ in rows:
        lines += [f"   * - {scale:.2f}", f"     - {code}", f"     - {fc_mhz:.4f}",
                  f"     - {(fc_mhz - 1) * 100:+.2f}"]
    lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def write_sweep_plot(path, rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (tuned, codes) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    tuned.plot([row[0] for row in rows], [(row[2] - 1) * 100 for row in rows], ".-", linewidth=1)
    tuned.axhline(3, color="grey", linewidth=0.8)
    tuned.axhline(-3, color="grey", linewidth=0.8)
    tuned.set_xlabel("RC product (rc_scale)")
    tuned.set_ylabel("tuned cutoff error (%)")
    tuned.grid(alpha=0.3)
    for scale, _, _, by_code in rows:
        if scale in (0.75, 1.00, 1.25):
            ordered = sorted(by_code)
            codes.plot(ordered, [by_code[code] for code in ordered], linewidth=1, label=f"rc_scale {scale:.2f}")
    codes.axhline(1.0, color="grey", linewidth=0.8)
    codes.set_xlabel("code")
    codes.set_ylabel("cutoff (MHz)")
    codes.legend(fontsize=7)
    codes.grid(alpha=0.3)
    figure.suptitle("real-number model at tt, block parameters from the same run (make sweep)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drift", action="store_true")
    parser.add_argument("--sweep", nargs=2, metavar=("TABLE", "PLOT"))
    options = parser.parse_args(argv)
    return post_run.report("model_bench", lambda: run(options), BenchError)


def run(options):
    header, netlist, folder, vdda, temp = corner_environment()
    if options.drift:
        return drift(header, netlist, folder, vdda)
    if options.sweep:
        return sweep(header, netlist, folder, vdda, temp, *options.sweep)
    return compare(header, netlist, folder, vdda, temp)


if __name__ == "__main__":
    sys.exit(main())
