"""Block testbenches that give the model its parameters"""

import os

from sibvref.measure import MeasureError, read_columns
from sibvref.model import DEFAULT_CODE, GRID, Blocks, DiodeCurve, mean_and_sigma, operating_point
from sibvref.spice import ROOT, RunError, environment, mismatch_header, run_deck

# diode currents of the VBE tables, A
CURRENT_LOW = 0.2e-6
CURRENT_HIGH = 5e-6
CURRENT_STEP = 0.05e-6

# forced resistor terminals, V
RESISTOR_BIAS = {"va": 0.65, "vb": 0.66, "ve2": 0.60, "vref": 0.60}


def _deck(title, cells, body, control, header=None, netlist=False):
    """A deck around leaf cells of the core (from ip/), or around the cells under sign-off."""
    files = [f"{ROOT}/ip/{cell}.spice" for cell in cells]
    if netlist:
        files.append(environment("SIGNOFF_NETLIST"))
    includes = "\n".join(f".include {path}" for path in files)
    return f"""{title}
.include {header or environment("SIGNOFF_HEADER")}
{includes}
{body}
.control
set num_threads=1
{control}
.endc
.end
"""


def _taps(prefix=""):
    return " ".join(f"{prefix}t{code}" for code in range(16))


def _path(name):
    return os.path.join(environment("SIGNOFF_DIR"), name)


# resistor array
def resistors(temps):
    """Rref, R2A, R2B and the string from vb to ve2 (ohms) at each temperature."""
    bias = RESISTOR_BIAS
    body = "\n".join(f"V{node} {node} 0 {value}" for node, value in bias.items())
    body += f"\nXr va vb ve2 vref {_taps()} 0 sibvref_resistors"
    control = []
    for index, temp in enumerate(temps):
        control += [f"set temp={temp}", "op",
                    f"let ref_{index} = {bias['vref']} / i(Vvref)",
                    f"let r2a_{index} = {bias['va']} / i(Vva)",
                    f"let string_{index} = -i(Vve2)",
                    f"let total_{index} = {bias['vb'] - bias['ve2']} / string_{index}",
                    f"let r2b_{index} = {bias['vb']} / (i(Vvb) - string_{index})"]
        control += [f'echo "{name}_{index} = $&{name}_{index}"' for name in ("ref", "r2a", "r2b", "total")]
    found = run_deck("resistors", _deck("sibvref resistor array", ["sibvref_resistors"], body, "\n".join(control)))
    # ngspice's current through a source runs from + to -, so every value here is negative
    tables = {name: {} for name in ("ref", "r2a", "r2b", "total")}
    for index, temp in enumerate(temps):
        for name in tables:
            tables[name][temp] = -found[f"{name}_{index}"]
    return tables


# diode array
def diodes(temps):
    """VBE of Q1, the eight Q2 units and Q3 against emitter current at each temperature."""
    body = "Iq1 0 va 1u\nIq2 0 ve2 1u\nIq3 0 vtemp 1u\nXd va ve2 vtemp 0 sibvref_diodes"
    control = []
    for index, temp in enumerate(temps):
        control.append(f"set temp={temp}")
        for source, node in (("Iq1", "va"), ("Iq2", "ve2"), ("Iq3", "vtemp")):
            control += [f"dc {source} {CURRENT_LOW} {CURRENT_HIGH} {CURRENT_STEP}",
                        f"wrdata {_path(f'diode_{node}_{index}.txt')} v({node})"]
    control.append('echo "diodes_done = 1"')
    found = run_deck("diodes", _deck("sibvref diode array", ["sibvref_diodes"], body, "\n".join(control)))
    if found.get("diodes_done") != 1:
        raise RunError("the diode sweeps did not finish")
    curves = []
    for node in ("va", "ve2", "vtemp"):
        currents, vbe = None, {}
        for index, temp in enumerate(temps):
            scale, columns = read_columns(_path(f"diode_{node}_{index}.txt"), [node])
            currents = currents or scale
            if len(scale) != len(currents):
                raise MeasureError(f"diode sweep of {node} at {temp} C has {len(scale)} points")
            vbe[temp] = columns[node]
        curves.append(DiodeCurve(currents=currents, vbe=vbe))
    return curves


# mirror
MIRROR_FIXTURE = """Vdd vdd 0 {vdd}
Vg vg 0 {vdd - 0.8}
Vva va 0 {drain_a}
Vvb vb 0 {drain_b}
Vvref vref 0 {drain_ref}
Vvtemp vtemp 0 {drain_temp}
* start-up sense load, as in sibvref_startup
Rsense sense 0 800k
Xm vdd vg va vb vref vtemp vt sense 0 sibvref_mirror"""

DRAIN_PARAMETERS = ".param drain_a=0.65 drain_b=0.66 drain_ref=0.6 drain_temp=0.6 vg_op=0.9 vg_shift=0"


def _drains(point):
    return [f"alterparam drain_a={point.va:.6f}", f"alterparam drain_b={point.vb:.6f}",
            f"alterparam drain_ref={point.vref:.6f}", f"alterparam drain_temp={point.vtemp:.6f}"]


def mirror(temps, points, vdd, gate_low=0.3, gate_step=0.5e-3):
    """Gate voltage for the branch current, and the ratios of M2, M3 and M4 to M1, at each point."""
    body = DRAIN_PARAMETERS + "\n" + MIRROR_FIXTURE
    control = []
    for index, (temp, point) in enumerate(zip(temps, points)):
        control += _drains(point) + ["reset", f"set temp={temp}",
                                     f"dc Vg {vdd - 1.4:.4f} {vdd - gate_low:.4f} {gate_step}",
                                     f"wrdata {_path(f'mirror_{index}.txt')} i(Vva) i(Vvb) i(Vvref) i(Vvtemp)"]
    control.append('echo "mirror_done = 1"')
    found = run_deck("mirror", _deck("sibvref mirror", ["sibvref_mirror"], body, "\n".join(control)))
    if found.get("mirror_done") != 1:
        raise RunError("the mirror sweeps did not finish")

    names = ["i1", "i2", "i3", "i4"]
    gate, ratio2, ratio3, ratio4 = {}, {}, {}, {}
    for index, (temp, point) in enumerate(zip(temps, points)):
        scale, columns = read_columns(_path(f"mirror_{index}.txt"), names)
        currents = columns["i1"]
        # the sweep runs up in gate voltage, so the current falls
        for step in range(1, len(scale)):
            if currents[step - 1] >= point.i1 > currents[step]:
                share = (currents[step - 1] - point.i1) / (currents[step - 1] - currents[step])
                break
        else:
            raise MeasureError(f"the mirror never carries {point.i1:.3e} A at {temp} C")
        value = {name: columns[name][step - 1] + share * (columns[name][step] - columns[name][step - 1])
                 for name in names}
        gate[temp] = scale[step - 1] + share * (scale[step] - scale[step - 1])
        ratio2[temp] = value["i2"] / value["i1"] - 1
        ratio3[temp] = value["i3"] / value["i1"] - 1
        ratio4[temp] = value["i4"] / value["i1"] - 1
    return gate, ratio2, ratio3, ratio4


# amplifier
AMPLIFIER_FIXTURE = """Vdd vdd 0 {vdd}
Vg vg 0 {vg_op}
Vva va 0 {drain_a}
Vvb vb 0 {drain_b}
Vvref vref 0 {drain_ref}
Vvtemp vtemp 0 {drain_temp}
Rsense sense 0 800k
Xm vdd vg va vb vref vtemp vt sense 0 sibvref_mirror
* Servo vs so that the output sits at the mirror's gate voltage (plus vg_shift). The amplifier's
* output rises with vs - va, so this feedback is negative.
Vtarget target vg {vg_shift}
Eservo vs va target vgo 1
Xa vdd 0 va vs vgo vt sibvref_ea"""


def amplifier(temps, points, gates, shift=0.01):
    """Input difference vs - va that holds the output at the mirror's gate voltage, and the gain."""
    body = DRAIN_PARAMETERS + "\n" + AMPLIFIER_FIXTURE
    control = []
    for index, (temp, point) in enumerate(zip(temps, points)):
        for tag, value in (("a", 0), ("b", shift)):
            control += _drains(point) + [f"alterparam vg_op={gates[temp]:.6f}", f"alterparam vg_shift={value}",
                                         "reset", f"set temp={temp}", "op",
                                         f"let input_{tag}{index} = v(vs) - v(va)",
                                         f"let output_{tag}{index} = v(vgo) - v(vg)",
                                         f'echo "input_{tag}{index} = $&input_{tag}{index}"',
                                         f'echo "output_{tag}{index} = $&output_{tag}{index}"']
    found = run_deck("amplifier", _deck("sibvref amplifier", ["sibvref_mirror", "sibvref_ea"], body,
                                        "\n".join(control)))
    offset, gain = {}, {}
    for index, temp in enumerate(temps):
        offset[temp] = found[f"input_a{index}"]
        change = found[f"input_b{index}"] - found[f"input_a{index}"]
        if change <= 0:
            raise MeasureError(f"the amplifier's output does not rise with vs - va at {temp} C")
        gain[temp] = (found[f"output_b{index}"] - found[f"output_a{index}"]) / change
    return offset, gain


# mismatch, one deck of many instances at 27 C
def mismatch(point, gate, count, seed):
    """Sigmas of each block under device mismatch, from count instances drawn with a fixed seed."""
    header = mismatch_header(seed)
    lines = [DRAIN_PARAMETERS, "Vdd vdd 0 {vdd}", f"Vg vg 0 {gate:.6f}",
             f"Vva va 0 {point.va:.6f}", f"Vvb vb 0 {point.vb:.6f}",
             f"Vvref vref 0 {point.vref:.6f}", f"Vvtemp vtemp 0 {point.vtemp:.6f}",
             f"Vvs vs 0 {point.vs:.6f}"]
    control = ["op"]
    for index in range(count):
        tag = f"n{index}"
        # diodes at the operating currents
        lines += [f"Iq1_{tag} 0 va_{tag} {point.iq1:.6e}", f"Iq2_{tag} 0 ve2_{tag} {point.iq2:.6e}",
                  f"Iq3_{tag} 0 vtemp_{tag} {point.i1:.6e}",
                  f"Xd_{tag} va_{tag} ve2_{tag} vtemp_{tag} 0 sibvref_diodes"]
        # resistors on their forced terminals
        lines += [f"Vra_{tag} ra_{tag} 0 0.65", f"Vrb_{tag} rb_{tag} 0 0.66", f"Vre_{tag} re_{tag} 0 0.60",
                  f"Vrr_{tag} rr_{tag} 0 0.60",
                  f"Xr_{tag} ra_{tag} rb_{tag} re_{tag} rr_{tag} {_taps(tag + '_')} 0 sibvref_resistors"]
        # mirror units on the operating drains
        lines += [f"Vm1_{tag} va m1_{tag} 0", f"Vm2_{tag} vb m2_{tag} 0", f"Vm3_{tag} vref m3_{tag} 0",
                  f"Vm4_{tag} vtemp m4_{tag} 0",
                  f"Xm_{tag} vdd vg m1_{tag} m2_{tag} m3_{tag} m4_{tag} vt_{tag} sense_{tag} 0 sibvref_mirror",
                  f"Rsense_{tag} sense_{tag} 0 800k"]
        # amplifier with its own bias mirror and servo
        lines += [f"Xb_{tag} vdd vg bva_{tag} bvb_{tag} bvref_{tag} bvtemp_{tag} bvt_{tag} bsense_{tag} 0 sibvref_mirror",
                  f"Vba_{tag} bva_{tag} va 0", f"Vbb_{tag} bvb_{tag} vb 0", f"Vbr_{tag} bvref_{tag} vref 0",
                  f"Vbt_{tag} bvtemp_{tag} vtemp 0", f"Rbsense_{tag} bsense_{tag} 0 800k",
                  f"Eservo_{tag} as_{tag} va vg ao_{tag} 1",
                  f"Xa_{tag} vdd 0 va as_{tag} ao_{tag} bvt_{tag} sibvref_ea"]
        control += [
            f"let q1_{tag} = v(va_{tag})", f"let q2_{tag} = v(ve2_{tag})", f"let q3_{tag} = v(vtemp_{tag})",
            f"let ref_{tag} = -0.60 / i(Vrr_{tag})", f"let r2a_{tag} = -0.65 / i(Vra_{tag})",
            f"let str_{tag} = -i(Vre_{tag})", f"let total_{tag} = -0.06 / str_{tag}",
            f"let r2b_{tag} = -0.66 / (i(Vrb_{tag}) - str_{tag})",
            f"let m1_{tag} = i(Vm1_{tag})", f"let m2_{tag} = i(Vm2_{tag})", f"let m3_{tag} = i(Vm3_{tag})",
            f"let m4_{tag} = i(Vm4_{tag})", f"let offset_{tag} = v(as_{tag}) - v(va)"]
        control += [f'echo "{name}_{tag} = $&{name}_{tag}"'
                    for name in ("q1", "q2", "q3", "ref", "r2a", "r2b", "total", "m1", "m2", "m3", "m4", "offset")]
    deck = _deck("sibvref block mismatch", ["sibvref_diodes", "sibvref_resistors", "sibvref_mirror", "sibvref_ea"],
                 "\n".join(lines), "\n".join(control), header)
    found = run_deck(f"mismatch_seed{seed}", deck)

    def column(name):
        return [found[f"{name}_n{index}"] for index in range(count)]

    def relative(name):
        values = column(name)
        mean = sum(values) / len(values)
        return mean_and_sigma(value / mean - 1 for value in values)[1]

    # each unit's error, from the three ratios to M1 (each ratio holds two units' errors)
    m1 = column("m1")
    unit = 0.0
    for name in ("m2", "m3", "m4"):
        unit += mean_and_sigma(value / first for value, first in zip(column(name), m1))[1] ** 2 / 2
    sigmas = {
        "q1": mean_and_sigma(column("q1"))[1], "q2": mean_and_sigma(column("q2"))[1],
        "q3": mean_and_sigma(column("q3"))[1], "unit": (unit / 3) ** 0.5,
        "r_ref": relative("ref"), "r2a": relative("r2a"), "r2b": relative("r2b"), "r_total": relative("total"),
        "offset": mean_and_sigma(column("offset"))[1],
    }
    return sigmas, column("offset")


# test-port buffer
BUFFER_FIXTURE = """.param vin=0.6 channel=3
Vdd vdd 0 {vdd}
* tail bias from the core itself, its mirror gate held at the operating point
Vg vg 0 GATE
Xcore vdd 0 cva t7 cve2 cvref cvtemp cvgo vg vt csense TAPS sibvref_core
Rsense csense 0 800k
Vva va 0 VA
Vvs vs 0 VS
Vve2 ve2 0 VE2
Vvref vref 0 {vin}
Vvtemp vtemp 0 VTEMP
Etp_en tp_en 0 vdd 0 1
Etp_sel0 tp_sel0 0 vdd 0 {channel-2*floor(channel/2)}
Etp_sel1 tp_sel1 0 vdd 0 {floor(channel/2)-2*floor(channel/4)}
Etp_sel2 tp_sel2 0 vdd 0 {floor(channel/4)-2*floor(channel/8)}"""


def buffer(point, gate, count, seed, levels=(-0.01, 0.0, 0.01)):
    """Error of the port reading of Vref on channels 3 and 5: nominal against the input level, and
    the sigmas of the half-difference (which the mean cancels) and of the mean under mismatch."""
    fixture = BUFFER_FIXTURE.replace("TAPS", _taps())
    for name, value in (("GATE", gate), ("VA", point.va), ("VTEMP", point.vtemp), ("VS", point.vs),
                        ("VE2", point.va - point.dvbe)):
        fixture = fixture.replace(name, f"{value:.6f}")

    def instance(tag):
        return [f"Xmux{tag} vdd 0 va vs ve2 vref vtemp tp_en tp_sel0 tp_sel1 tp_sel2 in{tag} on{tag} swap{tag} sibvref_tpmux",
                f"Xbuf{tag} vdd 0 in{tag} out{tag} out{tag} vt on{tag} swap{tag} sibvref_tpbuf",
                f"Rload{tag} out{tag} 0 100k", f"Cload{tag} out{tag} 0 10p"]

    # nominal, at three input levels
    control = []
    for level_index, level in enumerate(levels):
        for channel in (3, 5):
            tag = f"c{channel}_l{level_index}"
            control += [f"alterparam vin={point.vref + level:.6f}", f"alterparam channel={channel}", "reset", "op",
                        f"let error_{tag} = v(out_n) - v(vref)", f'echo "error_{tag} = $&error_{tag}"']
    found = run_deck("buffer", _deck("sibvref test-port buffer", [], fixture + "\n" + "\n".join(instance("_n")),
                                     "\n".join(control), netlist=True))
    nominal = {}
    for channel in (3, 5):
        errors = [found[f"error_c{channel}_l{index}"] for index in range(len(levels))]
        slope = (errors[-1] - errors[0]) / (levels[-1] - levels[0])
        nominal[channel] = (errors[levels.index(0.0)], slope)

    # mismatch, every instance read on both channels
    lines = []
    for index in range(count):
        lines += instance(f"_{index}")
    control = []
    for channel in (3, 5):
        control += [f"alterparam vin={point.vref:.6f}", f"alterparam channel={channel}", "reset", "op"]
        for index in range(count):
            tag = f"c{channel}_{index}"
            control += [f"let error_{tag} = v(out_{index}) - v(vref)", f'echo "error_{tag} = $&error_{tag}"']
    found = run_deck(f"buffer_seed{seed}", _deck("sibvref test-port buffer mismatch", [],
                                                 fixture + "\n" + "\n".join(lines), "\n".join(control),
                                                 mismatch_header(seed), netlist=True))
    three = [found[f"error_c3_{index}"] for index in range(count)]
    five = [found[f"error_c5_{index}"] for index in range(count)]
    half_difference = mean_and_sigma((a - b) / 2 for a, b in zip(three, five))[1]
    mean = mean_and_sigma((a + b) / 2 for a, b in zip(three, five))
    return nominal, half_difference, mean


# every block, in the order that their operating points need
def characterise(vdd, log=print):
    """The model's parameters, from the block testbenches over temperature."""
    log("resistor array over temperature")
    resistance = resistors(GRID)
    log("diode array over temperature and current")
    q1, q2, q3 = diodes(GRID)
    model = Blocks(r_ref=resistance["ref"], r2a=resistance["r2a"], r2b=resistance["r2b"],
                   r_total=resistance["total"], q1=q1, q2=q2, q3=q3)

    # the mirror and amplifier run at the operating points of an ideal loop
    points = [operating_point(model, temp, DEFAULT_CODE) for temp in GRID]
    log("mirror at the branch current")
    gates, model.ratio2, model.ratio3, model.ratio4 = mirror(GRID, points, vdd)
    log("amplifier at the mirror's gate voltage")
    model.offset, gain = amplifier(GRID, points, gates)
    log("leakage of the tap selector and the port multiplexer")
    model.leak = leakage(GRID, points, DEFAULT_CODE)
    return model, gates, gain


# noise of each block at the operating point, 10 Hz to 100 kHz
NOISE_SWEEP = "dec 20 10 100k"


def _spectrum(run, name):
    """Control lines of one .noise run whose output spectrum goes to a file."""
    return [run, "setplot previous", f"wrdata {_path(f'noise_{name}.txt')} onoise_spectrum", "setplot const"]


def _read_spectrum(name):
    frequency, columns = read_columns(_path(f"noise_{name}.txt"), ["density"])
    return frequency, columns["density"]


def noise(point, gate):
    """Noise densities: amplifier at its input (V), a mirror unit's drain (A), each resistor's
    short-circuit current (A), and Q1's and Q2's VBE (V)."""
    parameters = (f".param drain_a={point.va:.6f} drain_b={point.vb:.6f} drain_ref={point.vref:.6f} "
                  f"drain_temp={point.vtemp:.6f} vg_op={gate:.6f} vg_shift=0")

    # amplifier, its servo opened above a fraction of a hertz by a large RC
    lines = [parameters, AMPLIFIER_FIXTURE.replace("Eservo vs va target vgo 1",
                                                    "Eservo servo va target vgo 1\nRservo servo held 1e12\n"
                                                    "Cservo held 0 1\nVin vs held 0 ac 1")]
    control = [f"noise v(vgo) Vin {NOISE_SWEEP}", "setplot previous",
               f"wrdata {_path('noise_amplifier.txt')} inoise_spectrum", "setplot const"]
    run_deck("noise_amplifier", _deck("sibvref amplifier noise", ["sibvref_mirror", "sibvref_ea"],
                                      "\n".join(lines), "\n".join(control)))

    # mirror unit M1, read as a current through a zero-volt source
    lines = [parameters, MIRROR_FIXTURE.replace("Vg vg 0 {vdd - 0.8}", "Vg vg 0 {vg_op} ac 1")
             .replace("Vva va 0 {drain_a}", "Vva vaf 0 {drain_a}\nVmeter va vaf 0"), "Hunit unit 0 Vmeter 1"]
    control = _spectrum(f"noise v(unit) Vg {NOISE_SWEEP}", "unit")
    run_deck("noise_mirror", _deck("sibvref mirror noise", ["sibvref_mirror"], "\n".join(lines), "\n".join(control)))

    # resistors, each on its own source
    lines = [f"Vva va 0 {point.va:.6f}", f"Vvb vb 0 {point.vb:.6f}", f"Vve2 ve2 0 {point.va - point.dvbe:.6f}",
             f"Vvref vref 0 {point.vref:.6f} ac 1", f"Xr va vb ve2 vref {_taps()} 0 sibvref_resistors",
             "Hr_ref n_ref 0 Vvref 1", "Hr2a n_r2a 0 Vva 1", "Hr_total n_total 0 Vve2 1"]
    control = []
    for name in ("ref", "r2a", "total"):
        control += _spectrum(f"noise v(n_{name}) Vvref {NOISE_SWEEP}", f"r_{name}")
    run_deck("noise_resistors", _deck("sibvref resistor noise", ["sibvref_resistors"], "\n".join(lines),
                                      "\n".join(control)))

    # diodes at their operating currents
    lines = [f"Iq1 0 va {point.iq1:.6e} ac 1", f"Iq2 0 ve2 {point.iq2:.6e} ac 1", "Iq3 0 vtemp 1u",
             "Xd va ve2 vtemp 0 sibvref_diodes"]
    control = _spectrum(f"noise v(va) Iq1 {NOISE_SWEEP}", "q1") + _spectrum(f"noise v(ve2) Iq2 {NOISE_SWEEP}", "q2")
    run_deck("noise_diodes", _deck("sibvref diode noise", ["sibvref_diodes"], "\n".join(lines), "\n".join(control)))

    frequency, amplifier_density = _read_spectrum("amplifier")
    densities = {"amplifier": amplifier_density}
    for name in ("unit", "r_ref", "r_r2a", "r_total", "q1", "q2"):
        scale, values = _read_spectrum(name)
        if len(scale) != len(frequency):
            raise MeasureError(f"noise spectrum {name} has {len(scale)} points, not {len(frequency)}")
        densities[name] = values
    return frequency, densities


# output capacitor, as placed in the macro
def output_capacitance(load=2e-12, frequency=1e3):
    """Cout from the macro's own capacitor lines, plus the ADC's reference input."""
    with open(os.path.join(ROOT, "ip", "sibvref.spice")) as handle:
        lines = [line.split() for line in handle if line.upper().startswith("XCOUT")]
    if not lines:
        raise MeasureError("no output capacitor in ip/sibvref.spice")
    body = ["Iac 0 vref dc 0 ac 1", "Rdc vref 0 1e12"]
    body += [" ".join([fields[0], "vref", "0"] + fields[3:]) for fields in lines]
    control = [f"ac lin 1 {frequency} {frequency}", f"let farad = 1 / (2 * pi * {frequency} * abs(v(vref)))",
               'echo "farad = $&farad"']
    found = run_deck("output_capacitance", _deck("sibvref output capacitor", [], "\n".join(body), "\n".join(control)))
    return found["farad"] + load


# leakage of the tap selector and the port multiplexer, from the netlist under sign-off
def leakage(temps, points, code):
    """Currents that the tap selector and the port multiplexer (port off) draw from each node."""
    nodes = ["va", "vs", "ve2", "vref", "vtemp"]
    body = [".param " + " ".join(f"level_{node}=0.5" for node in nodes), "Vdd vdd 0 {vdd}"]
    body += [f"V{node} {node} 0 {{level_{node}}}" for node in nodes]
    # every tap sits at the sensed tap's level, so the closed switch carries no current
    body += [f"Vt{tap} t{tap} 0 {{level_vs}}" for tap in range(16)]
    body += [f"Etrim{bit} trim{bit} 0 vdd 0 {(code >> bit) & 1}" for bit in range(4)]
    body += [f"Xtrim vdd 0 {_taps()} trim0 trim1 trim2 trim3 vs_selector sibvref_trim",
             "Vselector vs_selector vs 0",
             "Xmux vdd 0 va vs ve2 vref vtemp 0 0 0 0 tp_in tp_on tp_swap sibvref_tpmux"]
    control = []
    for index, (temp, point) in enumerate(zip(temps, points)):
        levels = {"va": point.va, "vs": point.vs, "ve2": point.va - point.dvbe, "vref": point.vref,
                  "vtemp": point.vtemp}
        control += [f"alterparam level_{node}={levels[node]:.6f}" for node in nodes]
        control += ["reset", f"set temp={temp}", "op"]
        # a source that feeds the block shows a negative current
        names = [f"t{tap}" for tap in range(16)] + nodes
        for name in names:
            source = f"Vt{name[1:]}" if name.startswith("t") else f"V{name}"
            control += [f"let leak_{name}_{index} = -i({source})", f'echo "leak_{name}_{index} = $&leak_{name}_{index}"']
    deck = _deck("sibvref selector and multiplexer leakage", [], "\n".join(body), "\n".join(control),
                 netlist=True)
    found = run_deck("leakage", deck)
    table = {}
    for index, temp in enumerate(temps):
        table[temp] = {"taps": [found[f"leak_t{tap}_{index}"] for tap in range(16)]}
        for node in nodes:
            table[temp][node] = found[f"leak_{node}_{index}"]
    return table
