#!/usr/bin/env python3
"""Test-access controller on the transistor macro"""

import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from sibvref.spice import RunError, environment, run_deck

RTL = os.path.join(ROOT, "rtl", "sibvref_tac.sv")
WRAPPER = os.path.join(ROOT, "benches", "system", "sibvref_tac_cosim.sv")
TOP = "sibvref_tac_cosim"
STARTED = f"{TOP}: started"

KEY = 0xA53C
WRONG_KEY = 0xA53D
COMMAND = 0xB0
TRIM_CODE = 7
SETTLED_V = 3e-3

# tester timing, 10 MHz clock with 2 ns edges
PERIOD = 100e-9
EDGE = 2e-9
TIME_STEP = 20e-9

# schedule in clock cycles
RESET_START = 4
RESET_END = 12
WRONG_KEY_START = 20
REFUSED_COMMAND_START = 45
KEY_START = 65
COMMAND_START = 90
SETTLE_CYCLES = 100

# bridges
INPUT_DELAY = 0.2e-9
CLOCK_TO_OUTPUT = 0.5e-9
OUTPUT_EDGE = 1e-9

LINES = ("clk", "rst_n", "cs_n", "sdi")
PINS = ("tp_en", "tp_sel0", "tp_sel1", "tp_sel2")


def log(message):
    print(f"system: {message}", flush=True)


def fail(message, status=1):
    print(f"system: {message}", flush=True)
    sys.exit(status)


class Tester:
    """Levels that the tester drives on rst_n, cs_n and sdi, changed on falling clk edges."""

    def __init__(self):
        self.initial = {"rst_n": 1, "cs_n": 1, "sdi": 0}
        self.changes = {name: [] for name in self.initial}

    def drive(self, name, cycle, level):
        self.changes[name].append(((cycle + 0.5) * PERIOD, level))

    def frame(self, start, value, bits):
        """Shift a frame MSB first and return the time of the rising clk edge that closes it."""
        self.drive("cs_n", start, 0)
        for index in range(bits):
            self.drive("sdi", start + index, (value >> (bits - 1 - index)) & 1)
        self.drive("cs_n", start + bits, 1)
        self.drive("sdi", start + bits, 0)
        return (start + bits + 1) * PERIOD


def clock_changes(stop):
    changes = []
    cycle = 1
    while cycle * PERIOD < stop:
        changes += [(cycle * PERIOD, 1), ((cycle + 0.5) * PERIOD, 0)]
        cycle += 1
    return changes


def pwl(initial, changes):
    """A PWL source text with EDGE-long ramps, wrapped onto continuation lines."""
    level_text = ("0", "{vdd}")
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    pairs = [f"{time * 1e9:.4f}n {level_text[value]}" for time, value in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def compile_controller(folder):
    """Build the vvp image of the controller under its d_cosim wrapper."""
    sources = os.path.join(folder, "sibvref_tac.f")
    image = os.path.join(folder, "sibvref_tac.vvp")
    with open(sources, "w") as handle:
        # the RTL carries no timescale, so give every file the same default
        handle.write(f"+timescale+1ns/1ps\n{RTL}\n{WRAPPER}\n")
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", image, "-c", sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        fail(f"iverilog did not start: {error}")
    with open(os.path.join(folder, "iverilog.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(image):
        fail("iverilog failed, see iverilog.log")
    return image


MEASURES = (
    ("loop_locked", "loop_error", "locked"),
    ("loop_end", "loop_error", "end"),
    ("diode_end", "v(xdut.xopen.va)", "end"),
    ("out_locked", "v(tp_out)", "locked"),
    ("track_end", "track_error", "end"),
) + tuple((f"{pin}_{tag}_v", f"v({pin}_logic)", tag) for pin in PINS for tag in ("locked", "end"))


def deck(image, tester, stop, times):
    # drive the tester lines
    drivers = []
    for name in LINES:
        if name == "clk":
            wave = pwl(0, clock_changes(stop))
        else:
            wave = pwl(tester.initial[name], tester.changes[name])
        drivers += [f"V{name} {name}_drive 0 {wave}", f"R{name} {name}_drive {name} 1k"]

    # drive the port pins
    drivers += [f"R{pin} {pin}_logic {pin} 1k" for pin in PINS]

    # read the figures
    probes = [f"meas tran {name} find {signal} at={times[tag]:.6e}" for name, signal, tag in MEASURES]
    probes += [f'echo "{name} = $&{name}"' for name, _, _ in MEASURES]
    saved = ["v(tp_out)", "v(vref)", "v(xdut.xopen.va)", "v(xdut.xopen.vs)"] + [f"v({pin}_logic)" for pin in PINS]
    saved_text = " ".join(saved)
    driver_text = "\n".join(drivers)
    probe_text = "\n".join(probes)
    command_time = times["command"]
    return f"""sibvref test-access controller on the macro
.include {environment("SIGNOFF_HEADER")}
.include {environment("SIGNOFF_NETLIST")}
.include {ROOT}/ip/sibvref.spice
.param trim_code={TRIM_CODE}
Vdd vdd 0 {{vdd}}
.include {ROOT}/benches/macro.inc
Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

* tester and port pins, 1 kOhm from the 1.8 V domain
{driver_text}

* controller between its bridges
* A single threshold keeps the input bridge from passing X, because 0 to X to 1 clocks Verilog twice.
Ainputs [clk rst_n cs_n sdi] [clk_d rst_n_d cs_n_d sdi_d] tac_inputs
.model tac_inputs adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay={INPUT_DELAY:.3e} fall_delay={INPUT_DELAY:.3e}
Atac [clk_d rst_n_d cs_n_d sdi_d] [tp_en_d tp_sel0_d tp_sel1_d tp_sel2_d] tac
.model tac d_cosim simulation="ivlng" sim_args=["{image}"] delay={CLOCK_TO_OUTPUT:.3e}
Aoutputs [tp_en_d tp_sel0_d tp_sel1_d tp_sel2_d] [tp_en_logic tp_sel0_logic tp_sel1_logic tp_sel2_logic] tac_outputs
.model tac_outputs dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise={OUTPUT_EDGE:.3e} t_fall={OUTPUT_EDGE:.3e}

.control
set num_threads=1
save {saved_text}
tran {TIME_STEP:.3e} {stop:.6e}

let loop_error = v(xdut.xopen.vs) - v(xdut.xopen.va)
let track_error = v(tp_out) - v(vref)
let settle_error = abs(track_error)
{probe_text}

* time the port only where it ends inside the window, so that a refused unlock fails no measure
if abs(track_end) < {SETTLED_V}
  meas tran port_settled when settle_error={SETTLED_V} cross=last from={command_time:.6e}
  echo "port_settled = $&port_settled"
else
  echo "system: tp_out ends outside {SETTLED_V * 1e3:g} mV of vref"
end
.endc
.end
"""


def main():
    folder = environment("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # compile the controller
    log("compiling rtl/sibvref_tac.sv with Icarus")
    image = compile_controller(folder)

    # plan the tester sequence
    tester = Tester()
    tester.drive("rst_n", RESET_START, 0)
    tester.drive("rst_n", RESET_END, 1)
    tester.frame(WRONG_KEY_START, WRONG_KEY, 16)
    tester.frame(REFUSED_COMMAND_START, COMMAND, 8)
    tester.frame(KEY_START, KEY, 16)
    command_close = tester.frame(COMMAND_START, COMMAND, 8)
    stop = command_close + SETTLE_CYCLES * PERIOD
    times = {
        "locked": (KEY_START - 0.5) * PERIOD,
        "command": command_close,
        "end": stop - PERIOD,
    }

    # simulate the macro with the controller
    log(f"simulating {stop * 1e6:.1f} us at {corner}: wrong key, refused command, key, command 0x{COMMAND:02X}")
    found = run_deck("system", deck(image, tester, stop, times))
    with open(os.path.join(folder, "system.log")) as handle:
        if STARTED not in handle.read():
            fail("the controller never started inside ngspice, see system.log")

    # check the reference loop
    missing = [name for name, _, _ in MEASURES if name not in found]
    if missing:
        fail(f"ngspice printed no {', '.join(missing)}")
    loop_error_mv = max(abs(found["loop_locked"]), abs(found["loop_end"])) * 1e3
    if loop_error_mv > 5 or found["diode_end"] < 0.3:
        fail(f"loop_check: vs - va reaches {loop_error_mv:.3f} mV and va is {found['diode_end']:.4f} V, "
             "so the loop does not regulate", 3)

    # report the figures
    for tag, moment in (("locked", "before the key"), ("end", "at the end")):
        levels = ", ".join(f"{name} {found[f'{name}_{tag}_v']:.3f} V" for name in PINS)
        log(f"controller outputs {moment}: {levels}")
    for name in PINS:
        print(f"{name}_locked_v = {found[f'{name}_locked_v']:.4f}")
    for name in PINS:
        print(f"{name}_v = {found[f'{name}_end_v']:.4f}")
    print(f"loop_error_mv = {loop_error_mv:.4f}")
    print(f"off_level_mv = {abs(found['out_locked']) * 1e3:.4f}")
    print(f"track_error_mv = {abs(found['track_end']) * 1e3:.4f}")
    if "port_settled" not in found:
        fail(f"tp_out never came within {SETTLED_V * 1e3:g} mV of vref, so port_on_us cannot be read")
    print(f"port_on_us = {(found['port_settled'] - command_close) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        fail(str(error))
