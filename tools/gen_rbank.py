#!/usr/bin/env python3
# ------------------------------------------------------------------------
# gen_rbank.py    writes spice/rbank.spice from one resistor unit
# ------------------------------------------------------------------------
import sys

# ------------------------------------------------------------------------
# bank sizes
# ------------------------------------------------------------------------
# One res_high_po unit of about 17.2 kohm. The fixed part is 11 strings of
# 4 units, section k holds 2^(5-k) units in series. Switches are
# (width, fingers) at L 0.35, scaled with their section for an equal Ron share.
# The nfet and the pfet of a switch have as many fingers, which the drawn cell
# aligns.
UNIT_W = 0.35
UNIT_L = 16.28
FIXED_STRINGS = 11
FIXED_UNITS = 4
SWITCH_L = 0.35
NSWITCH = {5: (224, 32), 4: (112, 16), 3: (56, 8), 2: (28, 4), 1: (14, 2), 0: (7, 1)}
PSWITCH = {5: (56, 32), 4: (28, 16), 3: (14, 8), 2: (7, 4), 1: (3.5, 2), 0: (1.75, 1)}

# Dummy channels on vrep are a quarter of the size of the replica's switches.
# On the drawn core, at the typical corner, half-size dummies left the
# in-use product of crossing time and cutoff falling by about 0.2 % over the
# codes, where the filter's switch nodes already pull it down at the high
# bits, and with none the switches' channels made it rise by about 0.45 %.
NDUMMY = {bit: (w / 4, max(nf // 4, 1)) for bit, (w, nf) in NSWITCH.items()}
PDUMMY = {bit: (w / 4, max(nf // 4, 1)) for bit, (w, nf) in PSWITCH.items()}

# (name, end a, end b) of the seven banks; switches sit at end b
FILTER_BANKS = [("x1p", "inp", "xp"), ("x1n", "inn", "xn"), ("x2p", "xp", "vgp"),
                ("x2n", "xn", "vgn"), ("x3p", "outp", "xp"), ("x3n", "outn", "xn")]
REPLICA_BANK = ("xrep", "vdd", "vrep")

RULE = "* " + "-" * 72


def section_units(bit):
    return 2 ** (5 - bit)


def junctions(w, nf):
    """ad, as, pd, ps of a multi-finger device with 0.29 um diffusion ends."""
    wf = w / nf
    ad = (nf + 1) // 2 * wf * 0.29
    as_ = (nf + 2) // 2 * wf * 0.29
    pd = 2 * ((nf + 1) // 2) * (wf + 0.29)
    ps = 2 * ((nf + 2) // 2) * (wf + 0.29)
    return ad, as_, pd, ps


def fet(name, d, g, s, b, model, w, nf):
    ad, as_, pd, ps = junctions(w, nf)
    return (f"{name:<6} {d:<4} {g:<4} {s:<4} {b:<4} sky130_fd_pr__{model:<15} "
            f"w={w:<5g} l={SWITCH_L} nf={nf} ad={ad:.3f} as={as_:.3f} pd={pd:.2f} ps={ps:.2f}")


def unit(name, n1, n2):
    return f"{name:<9} {n1:<7} {n2:<7} vss sky130_fd_pr__res_high_po w={UNIT_W} l={UNIT_L}"


# ------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------
def bank_lines():
    out = [RULE, "* rbank", RULE,
           ".subckt rbank a b c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 vdd vss", ""]
    out.append(f"* fixed part, {FIXED_STRINGS} strings of {FIXED_UNITS} units (6.25 kohm)")
    for string in range(FIXED_STRINGS):
        nodes = ["a"] + [f"f{string}_{i}" for i in range(1, FIXED_UNITS)] + ["b"]
        for i in range(FIXED_UNITS):
            out.append(unit(f"xf{string}_{i+1}", nodes[i], nodes[i + 1]))
    out.append("")
    for bit in range(5, -1, -1):
        count = section_units(bit)
        out.append(f"* section {bit}, {count} unit{'s' if count > 1 else ''} in series")
        nodes = ["a"] + [f"n{bit}_{i}" for i in range(1, count)] + [f"s{bit}"]
        for i in range(count):
            out.append(unit(f"xr{bit}_{i+1}", nodes[i], nodes[i + 1]))
        if bit == 5:
            out += ["* The lvt nfet carries the switch, because no channel rises above vdd/2",
                    "* and a regular nfet hardly conducts there at ss, -40 C. The pfet is regular",
                    "* and small, since an off lvt pfet with zero Vsg in the replica bank leaks",
                    "* about 0.65 uA/um at ff, 105 C.",
                    "* Ron about 0.4 % of the section at slow"]
        w, nf = NSWITCH[bit]
        pw, pnf = PSWITCH[bit]
        out.append(fet(f"xn{bit}", f"s{bit}", f"c{bit}", "b", "vss", "nfet_01v8_lvt", w, nf))
        out.append(fet(f"xp{bit}", f"s{bit}", f"cb{bit}", "b", "vdd", "pfet_01v8", pw, pnf))
        out.append("")
    out += [".ends rbank", ""]
    return out


def core_lines():
    codes = "c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 vdd vss"
    out = [RULE, "* rbank_core", RULE,
           ".subckt rbank_core inp inn xp xn vgp vgn outp outn vrep c0 c1 c2 c3 c4 c5",
           "+ cb0 cb1 cb2 cb3 cb4 cb5 vdd vss", "", "* filter banks"]
    for name, a, b in FILTER_BANKS:
        out.append(f"{name:<6} {a:<4} {b:<4} {codes} rbank")
    name, a, b = REPLICA_BANK
    out += ["",
            "* replica bank",
            "* The switches sit at vrep, not at vdd. While vrep charges from 0 to vdd/2 its",
            "* switches conduct about as well as the filter's at vdd/2, so the replica's Ron",
            "* tracks the filter's over the corners. At vdd only the small pfet would conduct.",
            f"{name:<6} {a:<4} {b:<4} {codes} rbank",
            "",
            "* dummy channels on vrep",
            "* Each replica switch has a quarter-size twin with drain and source on vrep,",
            "* driven by the complement, which sets how far the node's capacitance",
            "* moves with the code."]
    for bit in range(5, -1, -1):
        w, nf = NDUMMY[bit]
        pw, pnf = PDUMMY[bit]
        out.append(fet(f"xdn{bit}", "vrep", f"cb{bit}", "vrep", "vss", "nfet_01v8_lvt", w, nf))
        out.append(fet(f"xdp{bit}", "vrep", f"c{bit}", "vrep", "vdd", "pfet_01v8", pw, pnf))
    out += ["", ".ends rbank_core"]
    return out


def netlist():
    head = [RULE, "* rbank.spice    switched res_high_po banks of the tuned filter", RULE,
            "* Generated by tools/gen_rbank.py. Edit the generator, not this file.", ""]
    return "\n".join(head + bank_lines() + core_lines()) + "\n"


def main(argv):
    path = argv[1] if len(argv) > 1 else "spice/rbank.spice"
    with open(path, "w") as handle:
        handle.write(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
