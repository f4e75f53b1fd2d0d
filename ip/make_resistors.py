#!/usr/bin/env python3
"""Write the resistor array netlist"""

import argparse

UNIT = "sky130_fd_pr__res_high_po w=0.69 l=20"

REF_UNITS = 21
R2_UNITS = 43
MAIN_UNITS = 4
SECTION_UNITS = 24
UNTAPPED_UNITS = 8
PARALLEL_UNITS = 2
DUMMY_UNITS = 118


def chain(name, top, bottom, count, lines):
    """Series string of count units from top to bottom, nets name_1 .. name_{count-1}."""
    nets = [top] + [f"{name}_{index}" for index in range(1, count)] + [bottom]
    for index in range(count):
        lines.append(f"X{name}{index + 1} {nets[index]} {nets[index + 1]} vss {UNIT}")


def netlist(ref_units, r2_units, main_units):
    lines = [
        "* sibvref resistor array",
        "* Written by ip/make_resistors.py; edit the script, not this file.",
        "",
        ".subckt sibvref_resistors va vb ve2 vref "
        + " ".join(f"t{code}" for code in range(16)) + " vss",
        "",
    ]

    lines.append(f"* R2A, CTAT branch of Q1, {r2_units} units for k = {ref_units}/{r2_units}")
    chain("R2A", "va", "vss", r2_units, lines)
    lines.append("")

    lines.append(f"* R2B, CTAT branch of Q2, {r2_units} units")
    chain("R2B", "vb", "vss", r2_units, lines)
    lines.append("")

    lines.append(f"* Rref, {ref_units} units for about 2.9 uA at 0.600 V")
    chain("RREF", "vref", "vss", ref_units, lines)
    lines.append("")

    # trim section: code c senses t_c, where t15 sits UNTAPPED_UNITS above the bottom of the string
    # and t0 one unit below vb, so a higher code means a smaller R_low and a higher Vref
    lines.append(f"* trim string, {SECTION_UNITS} units, the upper 16 nodes carrying the taps")
    nodes = ["ts"] + [f"ts_{index}" for index in range(1, UNTAPPED_UNITS)]
    nodes += [f"t{code}" for code in range(15, -1, -1)] + ["vb"]
    for index in range(SECTION_UNITS):
        lines.append(f"XRT{index + 1} {nodes[index + 1]} {nodes[index]} vss {UNIT}")
    lines.append("")

    lines.append(f"* trim shunt, {PARALLEL_UNITS} units across the string for a step of about 0.5% of R_low")
    for index in range(PARALLEL_UNITS):
        lines.append(f"XRP{index + 1} vb ts vss {UNIT}")
    lines.append("")

    lines.append(f"* main part of R_low, {main_units} units")
    chain("RM", "ts", "ve2", main_units, lines)
    lines.append("")

    lines.append("* dummies, a full row above and below, two columns at each end of every row and the spare places")
    for index in range(DUMMY_UNITS):
        lines.append(f"XRD{index + 1} vss vss vss {UNIT}")
    lines.append("")
    lines.append(".ends sibvref_resistors")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ref", type=int, default=REF_UNITS)
    parser.add_argument("--r2", type=int, default=R2_UNITS)
    parser.add_argument("--main", type=int, default=MAIN_UNITS)
    parser.add_argument("--out", default="ip/sibvref_resistors.spice")
    args = parser.parse_args()
    with open(args.out, "w") as handle:
        handle.write(netlist(args.ref, args.r2, args.main))
    print(f"make_resistors: wrote {args.out}")


if __name__ == "__main__":
    main()
