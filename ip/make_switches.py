#!/usr/bin/env python3
"""Write the trim selector and test-port multiplexer netlists."""
import sys

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"


def geometry(w, nf=1, l=0.15):
    """Drain on the inner strips, source on the outer ones."""
    wf = w / nf
    if nf == 1:
        inner = outer = 1
    else:
        inner = nf // 2
        outer = nf + 1 - inner
    area = lambda n: f"{0.29 * wf * n:.4g}"
    perimeter = lambda n: f"{2 * (wf + 0.29) * n:.4g}"
    text = f"w={w:g} l={l:g}"
    if nf > 1:
        text += f" nf={nf}"
    return text + f" ad={area(inner)} as={area(outer)} pd={perimeter(inner)} ps={perimeter(outer)}"


LOGIC_N = geometry(0.42, l=0.25)
LOGIC_P = geometry(0.84, l=0.25)
DRIVE_N = geometry(1.0, l=0.25)
DRIVE_P = geometry(2.0, l=0.25)


class Netlist:
    def __init__(self):
        self.lines = []

    def comment(self, text):
        self.lines.append(f"* {text}")

    def blank(self):
        self.lines.append("")

    def device(self, name, d, g, s, b, model, geo):
        self.lines.append(f"X{name} {d} {g} {s} {b} {model} {geo}")

    def inverter(self, name, a, y, n=LOGIC_N, p=LOGIC_P):
        self.device(f"{name}_n", y, a, "vss", "vss", NFET, n)
        self.device(f"{name}_p", y, a, "vdd", "vdd", PFET, p)

    def nand(self, name, inputs, y):
        node = "vss"
        for i, a in enumerate(reversed(inputs)):
            top = y if i == len(inputs) - 1 else f"{name}_stack{i}"
            self.device(f"{name}_n{i}", top, a, node, "vss", NFET, LOGIC_N)
            node = top
        for i, a in enumerate(inputs):
            self.device(f"{name}_p{i}", y, a, "vdd", "vdd", PFET, LOGIC_P)

    def nor(self, name, inputs, y):
        for i, a in enumerate(inputs):
            self.device(f"{name}_n{i}", y, a, "vss", "vss", NFET, LOGIC_N)
        node = "vdd"
        for i, a in enumerate(reversed(inputs)):
            bottom = y if i == len(inputs) - 1 else f"{name}_stack{i}"
            self.device(f"{name}_p{i}", bottom, a, node, "vdd", PFET, LOGIC_P)
            node = bottom

    def text(self):
        return "\n".join(self.lines) + "\n"


def trim(wn, nfn, wp):
    net = Netlist()
    taps = " ".join(f"t{c}" for c in range(16))
    codes = " ".join(f"trim{k}" for k in range(4))
    net.comment("sibvref trim tap selector")
    net.comment("Written by ip/make_switches.py; edit the script, not this file.")
    net.blank()
    net.lines.append(f".subckt sibvref_trim vdd vss {taps} {codes} vs")
    net.blank()

    net.comment("Buffer the code bits")
    net.comment("Logic devices are 0.42/0.84 um at L=0.25 because pfet_01v8 at L=0.15 leaks")
    net.comment("0.2 uA/um at ff 125 C")
    for k in range(4):
        net.inverter(f"in{k}a", f"trim{k}", f"trim{k}_b")
        net.inverter(f"in{k}b", f"trim{k}_b", f"trim{k}_buf")
    net.blank()

    bit = lambda k, v: f"trim{k}_buf" if v else f"trim{k}_b"
    net.comment("Predecode trim1 and trim0")
    for j in range(4):
        net.nand(f"low{j}", [bit(1, j >> 1 & 1), bit(0, j & 1)], f"low{j}_b")
    net.blank()

    net.comment("Predecode trim3 and trim2")
    for j in range(4):
        net.nand(f"high{j}", [bit(3, j >> 1 & 1), bit(2, j & 1)], f"high{j}_b")
    net.blank()

    net.comment("Decode the tap selects")
    for c in range(16):
        net.nor(f"sel{c}", [f"high{c >> 2}_b", f"low{c & 3}_b"], f"sel{c}")
        net.inverter(f"sel{c}i", f"sel{c}", f"sel{c}_b")
    net.blank()

    net.comment("Connect the selected tap to vs")
    net.comment(f"The NMOS is nfet_01v8_lvt at {wn:g} um for 1.8 kOhm at 0.82 V, ss 1.62 V -40 C. nfet_01v8")
    net.comment("would need 30 um there and break the capacitance and leakage limits on vs.")
    net.comment("The low threshold adds no leakage because an off gate sits at least 0.47 V")
    net.comment(f"below both terminals. The PMOS is off at every tap voltage and is kept at {wp:g} um.")
    for c in range(16):
        net.device(f"tap{c}_n", "vs", f"sel{c}", f"t{c}", "vss", NLVT, geometry(wn, nfn))
        net.device(f"tap{c}_p", "vs", f"sel{c}_b", f"t{c}", "vdd", PFET, geometry(wp))
    net.blank()
    net.lines.append(".ends sibvref_trim")
    return net.text()


def tpmux(wn, nfn, wp):
    net = Netlist()
    net.comment("sibvref test-port multiplexer")
    net.comment("Written by ip/make_switches.py; edit the script, not this file.")
    net.blank()
    net.lines.append(".subckt sibvref_tpmux vdd vss va vs ve2 vref vtemp tp_en tp_sel0 tp_sel1 tp_sel2 out bufen swap")
    net.blank()

    net.comment("Buffer the enable and channel code")
    net.comment("Logic devices are 0.42/0.84 um at L=0.25 because pfet_01v8 at L=0.15 leaks")
    net.comment("0.2 uA/um at ff 125 C")
    for name in ["tp_en", "tp_sel0", "tp_sel1", "tp_sel2"]:
        net.inverter(f"{name}a", name, f"{name}_b")
        net.inverter(f"{name}b", f"{name}_b", f"{name}_buf")
    net.blank()

    bit = lambda k, v: f"tp_sel{k}_buf" if v else f"tp_sel{k}_b"
    code = lambda c: ["tp_en_buf", bit(2, c >> 2 & 1), bit(1, c >> 1 & 1), bit(0, c & 1)]
    net.comment("Decode the channels")
    channels = [("va", 0), ("vs", 1), ("ve2", 2), ("vtemp", 4)]
    for node, c in channels:
        net.nand(f"{node}_dec", code(c), f"{node}_on_b")
        net.inverter(f"{node}_deci", f"{node}_on_b", f"{node}_on")
    net.blank()

    net.comment("Decode vref for codes 3 and 5")
    net.nand("code3_dec", code(3), "code3_b")
    net.nand("code5_dec", code(5), "code5_b")
    net.nand("vref_dec", ["code3_b", "code5_b"], "vref_on")
    net.inverter("vref_deci", "vref_on", "vref_on_b")
    net.blank()

    net.comment("Drive swap for code 5")
    net.comment("Output drivers are 1/2 um for about 1 ns into 50 fF")
    net.inverter("swap_drv", "code5_b", "swap", DRIVE_N, DRIVE_P)
    net.blank()

    net.comment("Drive bufen for codes 0 to 5")
    net.nand("upper_dec", ["tp_sel2_buf", "tp_sel1_buf"], "upper_b")
    net.nand("bufen_dec", ["tp_en_buf", "upper_b"], "bufen_b")
    net.inverter("bufen_drv", "bufen_b", "bufen", DRIVE_N, DRIVE_P)
    net.blank()

    net.comment("Connect the selected channel to out")
    net.comment(f"The NMOS is nfet_01v8_lvt at {wn:g} um for 3.8 kOhm at 0.86 V, ss 1.62 V -40 C, where")
    net.comment("nfet_01v8 would need 50 um. The low threshold adds no leakage because an off")
    net.comment("gate sits at least 0.40 V below both terminals. The PMOS is off at every")
    net.comment(f"channel voltage and is kept at {wp:g} um. out is on the inner strips to cut the")
    net.comment("leakage that a selected channel collects from the other gates.")
    for node in ["va", "vs", "ve2", "vref", "vtemp"]:
        net.device(f"{node}_sw_n", "out", f"{node}_on", node, "vss", NLVT, geometry(wn, nfn))
        net.device(f"{node}_sw_p", "out", f"{node}_on_b", node, "vdd", PFET, geometry(wp))
    net.blank()
    net.lines.append(".ends sibvref_tpmux")
    return net.text()


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "ip"
    with open(f"{folder}/sibvref_trim.spice", "w") as f:
        f.write(trim(10, 2, 1))
    with open(f"{folder}/sibvref_tpmux.spice", "w") as f:
        f.write(tpmux(12, 4, 1))
    print("wrote", folder)
