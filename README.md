# sibvref

sibvref is a sub-1 V bandgap reference for the ADC of a SKY130 microcontroller. It gives the ADC a
0.600 V reference by Banba's resistor division, a temperature voltage (the VBE of a unit pnp), and a
test port through which the production tester reads the diode, amplifier and output nodes one at a
time. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C and draws 25.6 uA with the port
off (startup bench at tt, extracted core). A small synthesisable controller, sibvref_tac, opens the
test port when the tester sends its key. The core (diodes, resistors, mirror and amplifier) is
drawn, and every transistor row below runs on its extracted netlist. The user guide is the
datasheet, `doc/datasheet.md`.

## Block diagram

```
 vdd ──┬─────────────┬─────────────┬─────────────┬──────────── bias: vt (tails), vc (cascodes)
       Rs (100k)     Rs (100k)     Rs (100k)     Rs (100k)     start-up sense ──► sibvref_startup ──► vg
       M1/MC1        M2/MC2        M3/MC3        M4/MC4
       │ va          │ vb          │ vref        │ vtemp
  R2A ─┤       R2B ──┤            Rref ║ Cout    Q3 (1)
       Q1 (1)        R_up ─┬─ 16 taps ──► sibvref_trim ──► vs
       │             R_low ┘
       │             │ ve2
       │             Q2 (8)
 vss ──┴─────────────┴────────────────────────────────────────
 sibvref_ea (folded, output referred to vdd): va, vs ──► vg (mirror gate)
 test port: va, vs, ve2, vref, vtemp ──► sibvref_tpmux ──► sibvref_tpbuf ──► tp_out
```

The amplifier forces the sensed tap vs to va. M1 and M2 carry equal currents, so the current in the
part of R below the tap is VT ln 8 / R_low, and R2A and R2B each carry VBE1 / R2. M3 copies the
branch current into Rref, which gives Vref = Rref (VBE1 / R2 + VT ln 8 / R_low). Every resistor is
made of one res_high_po unit (W = 0.69 um, L = 20 um, about 10 kOhm). Rref has 21 units and R2 43,
so k = 21/43. R_low is four units in series with the lower part of a 24-unit string that two units
shunt, and the 16 taps sit on the string's upper 16 nodes. The selected tap drives only the
amplifier's gate, so moving it changes R_low, the PTAT term, alone.

Trim moves only the PTAT term, so any error before trim that is not PTAT becomes slope after
trim, about 5.6 ppm/C for each mV. The matched parts are sized for that. Each mirror unit is
120 um2 (W = 15 um, L = 8 um) with 0.3 V of source degeneration, made of two parallel strings of
twenty resistor units so that the strings' own mismatch stays small. The untrimmed spread is
1.6% at 3 sigma (dc row, 30 samples at tt, extracted core), and every one of the trim bench's 30
mismatch samples meets the Vref window, 60 ppm/C and 3 C together after trim (trim_yield row).

The amplifier is a folded two-stage design: a pfet_01v8_lvt pair of 4160 um2 a device folds into
NMOS sinks (four L = 20 um devices in series) and cascodes onto a PMOS load to vdd, and a PMOS
second stage with an NMOS sink drives vg, with a 7.2 pF Miller capacitor from vg to the first
stage's output. Its output is therefore referred to vdd at every frequency, so the mirror's
source-gate voltage does not carry supply ripple and the supply rejection does not rest on the
loop gain alone. The tail and the sink bias copy one bias at the same length, so the folding ratio
holds over temperature, and the offset drifts by about 30 uV sigma from -40 to 125 C
(review_mismatch, 30 samples at tt, schematic).

## Results

Figures from `signoff run signoff/sibvref.toml` at the five sign-off corners. In every transistor
row the core is the netlist extracted from its layout (capacitance only), and the start-up, tap
selector and test port are schematic. signoff labels such rows "on the schematic", because not every
block has a layout. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, passives high), ff (1.98 V,
125 C, passives low), fs (1.62 V, 125 C, passives high) and sf (1.62 V, -40 C, passives low). A row
with a temperature in its name is run at each corner's process and supply at that temperature.

| Row | Limit | tt | ss | ff | fs | sf | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Vref after trim at 27 C (mV) | 598.5 to 601.5 (599 to 601 at tt) | 600.12 | 599.31 | 599.50 | 599.32 | 600.23 | trim | extracted |
| Box TC, -40 to 125 C, after trim (ppm/C) | at most 60 | 18.6 | 22.6 | 20.0 | 26.0 | 21.8 | trim | extracted |
| Temperature error after a two-point fit (C) | at most 3 | 2.18 | 2.26 | 2.14 | 2.25 | 2.09 | trim | extracted |
| Largest trim step (mV) | at most 1.8 | 1.62 | 1.62 | 1.62 | 1.62 | 1.61 | trim | extracted |
| Noise, 10 Hz to 100 kHz (uV) | at most 150 | 89 | 84 | 96 | 80 | 120 | noise | extracted |
| PSRR at 1 kHz (dB) | at least 45 | 71.7 | 69.9 | 70.8 | 62.0 | 50.1 | psrr | extracted |
| Worst PSRR from 10 Hz to 1 MHz (dB) | at least 40 | 47.5 | 48.4 | 45.3 | 49.6 | 43.0 | psrr | extracted |
| Vref excursion for a 100 mV supply step, 1 us edges (mV) | at most 1 | 0.39 | 0.37 | 0.48 | 0.33 | 0.60 | supply_step | extracted |
| Vref shift with the port on, at 125 C (uV) | at most 500 | 107 | 120 | 89 | 120 | 100 | port | extracted |
| Test-port tracking, six readings, -40 and 125 C (mV) | at most 3 | 0.18 | 0.27 | 0.13 | 0.24 | 0.12 | port | extracted |
| Test-port output with the port off (mV) | at most 1 | 0.038 | 0.040 | 0.038 | 0.032 | 0.052 | port | extracted |
| Test-port tracking at fs with the passives low, 1.62 V, 125 C (mV) | at most 3 |  |  |  | 0.16 |  | port (signoff/crossing.toml) | extracted |
| Supply current, port off (uA) | at most 30 | 25.6 |  |  |  |  | startup | extracted |
| Reference loop phase margin, broken at the mirror gate (deg) | at least 45 | 80.9 | 90.4 | 70.9 | 81.7 | 77.5 | loop | extracted |
| Loop phase margin at trim codes 0 and 15 (deg) | at least 45 |  | 91.9 |  |  |  | loop | extracted |
| Test-buffer phase margin, 100 kOhm and 10 pF (deg) | at least 45 | 82.3 | 82.7 | 77.7 | 83.5 | 77.5 | buffer | extracted |
| Start-up from a 10 us ramp, within 1% (us) | at most 200 | 85.6 | 79.1 | 95.5 | 132.6 | 55.6 | startup | extracted |
| vtemp against its op over the start-up run's last 50 us (%) | at most 1 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | startup | extracted |
| Start-up pull-down current in operation (nA) | at most 100 | < 0.001 | < 0.001 | 0.027 | 0.007 | < 0.001 | dc | extracted |
| Start-up from a 1 ms ramp, within 1% after the ramp ends (us) | at most 200 | 0 | 0 | 0 | 0 | 0 | startup_ramp | extracted |
| Vref above its final value during a 1 ms ramp (mV) | at most 6 | 5.21 | 0 | 0 | 0 | 0 | startup_ramp | extracted |
| Recovery after a 10 us dip to 0.5 V or 1.0 V, within 1% (us) | at most 200 | 28.9 | 49.6 | 41.2 | 39.0 | 34.0 | startup_dip | extracted |
| Untrimmed spread, 3 sigma of 30 samples (%, stretch) | at most 5 | 1.6 |  |  |  |  | dc | extracted |
| Samples meeting the Vref window, 60 ppm/C and 3 C after trim, 30 samples | at least 0.96 | 1.00 (30 of 30) |  |  |  |  | trim | extracted |
| Mean of channels 3 and 5 against Vref, 27 C, 20 mismatch samples (uV) | -300 to 300 | -129 |  |  |  |  | port | extracted |
| tp_out against Vref after unlock through sibvref_tac (mV) | at most 3 | 0.029 |  |  |  |  | system | extracted, RTL |
| tp_out after a wrong key (mV) | at most 1 | 0.001 |  |  |  |  | system | extracted, RTL |
| Model against the macro, -40 to 125 C (uV) | at most 1500 | 138 |  |  |  |  | model | model, extracted |
| TC after trim, 3 sigma of 1000 parts (ppm/C, stretch) | at most 150 | 47 |  |  |  |  | model | model |
| Controller testbench failures, unknown outputs after reset | 0 | 0, 0 | | | | | logic | RTL |
| Controller setup and hold slack, 50 MHz, 5% derate (ns) | at least 0 | 13.0, 0.24 | | | | | flow | routed |
| Controller routing, DRC and antenna violations | 0 | 0 | | | | | flow | routed |

`signoff run signoff/core.toml` checks the drawn core on its own: zero DRC errors in the kit's
KLayout deck and in Magic, an LVS match of 673 devices and 27 ports, and Vref of the core alone at
code 7 within 594 to 606 mV at the five corners (596.6 mV at worst, ff). Its layout is pictured in
`doc/layout.png`. Each run also plants a fault in a copy of the project and sees it caught: the
amplifier's inputs swapped in the layout script fail LVS.

The model rows compare `sibvref/model.py`, built from block testbenches, with the whole macro. The
controller rows come from Icarus (`rtl/sibvref_tac.sv` and its testbenches), from one run of the
controller through ngspice's d_cosim on the transistor macro, and from the kit's OpenROAD flow
(`flow/`). Each run of signoff/sibvref.toml plants three faults in a copy and sees them caught: the
start-up detector's pull-up on the wrong net (the start-up from a 1 ms ramp then fails at every
corner), an inverted trim3 in the tap decoder (the macro then sits 16.6 mV from the model) and the
controller's key compared on 15 bits. `signoff run signoff/crossing.toml` holds the test port's
tracking at fs with the passives low (1.62 V, 125 C), where ve2 sits near 0.43 V.
`signoff run signoff/cold.toml` runs the startup and dc benches at four cold crossings (fs at
1.62 V, and ss, tt and fs at 1.98 V, all at -40 C). There Vref is within 1% of its operating
point 58.7 to 91.3 us after a 10 us ramp starts, vtemp ends within 0.001% of its own, and the
start-up's pull-down carries less than 0.001 nA once the loop runs. Every row of the specification
is met. The production screen (`make screen`, 2000 parts through the model at tt) finds 0.1% of
parts outside the trim reach, which covers about 3.2 sigma of the untrimmed spread above 600 mV and
3.9 sigma below. `signoff/pending` lists the design review's later work that is not built yet: the
dip overshoot bound, the port reading at every corner, the ripple run, the screen's accept step and
the model's mismatch terms.

The datasheet, `doc/datasheet.md`, is the user guide: pins, characteristics with plots, the trim
procedure, the test-port protocol, the model and the layout.

## Getting started

The project needs these tools on the machine: `signoff` (the project's sign-off), ngspice 45 with
its Icarus link for d_cosim, Icarus Verilog, GNU make, Python 3, OpenROAD with Yosys and
OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130A kit under `$PDK_ROOT` (default
`/opt/pdk`). signoff runs KLayout, Magic and netgen for the drawn core. The layout is drawn with
gdstk, which `make` installs from PyPI. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, two commands do all the set-up that they need:

```
make test       # installs the Python packages and runs the unit tests
make signoff    # installs the same, draws the core and runs signoff run on every configuration
```

`.ci/run` runs both and prints `signoff/pending`. While you work on one bench, run it at one corner:

```
signoff sim signoff/sibvref.toml noise --corner tt
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core and its four leaves into `build/layout/` (GDS is never committed) |
| `make gmid` | writes the gm/ID tables of the four MOSFET types into `build/gmid/` (look a point up with `tools/gmid_point.py`) |
| `make netlists` | writes the regular netlists again from their scripts |
| `make sweeps` | the design-review runs that stay outside CI, results in `doc/design_review.rst` |
| `make screen` | the production trim-and-screen through the model, 2000 parts at tt, into `build/screen/` |
| `make plots` | the datasheet's plots from the last sign-off run and screen, into `doc/plots/` |
| `make crossings` | each block's shortest bench at ss with the passives low and at ff with the passives high, the test port at fs with the passives low, and the dc bench (supply current and the start-up's pull-down) over every process, passives corner, supply and temperature, from `benches/review/crossings.toml` |
| `make yield` | the trim bench over 60 mismatch samples at tt and 20 at ss and fs on the extracted core, each die listed in `doc/yield.rst` |

`python3 layout/sibvref_core.py --picture` also writes `doc/layout.png`.

## Ports

The SPICE port order is `sibvref vdd vss vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1
tp_sel2 tp_out`.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, the same domain as the logic |
| vref | output | 0.600 V after trim, source impedance Rref (210 kOhm) with 40 pF |
| vtemp | output | VBE of Q3 at the branch current, for the ADC against 2 Vref |
| trim0 to trim3 | input | static tap code, trim0 the LSB; a higher code gives a higher Vref |
| tp_en | input | test port on |
| tp_sel0 to tp_sel2 | input | channel, tp_sel0 the LSB |
| tp_out | output | buffered channel, high impedance while the port is off |

| Channel code | Node on tp_out |
|---|---|
| 0 | va (VBE1, amplifier input) |
| 1 | vs (sensed tap, amplifier input) |
| 2 | ve2 (emitter of Q2) |
| 3 | vref |
| 4 | vtemp |
| 5 | vref, with the buffer's input pair swapped |
| 6, 7 | none, buffer off |

## Trim

Trim is set once at 27 C to bring Vref to 0.600 V, and each step moves only the PTAT term, so the
trim also cancels the first-order slope. A step is about 1.6 mV at every corner and the 16 codes
span about 23 mV. The nominal part picks code 7 at tt (6 to 8 over the corners, extracted), so code
7 is the default before trim, and the reach about it is about -10 and +13 mV (trim bench at tt).
Before trim, Vref at code 7 spreads by 2.97 mV (1 sigma, the trim bench with 60 samples at tt on
the extracted core, from `make yield`, which lists every die in `doc/yield.rst`).

The bench `trim` steps the codes at 27 C, picks the code nearest 600.0 mV with
`sibvref.measure.pick_code` (the same function that the production screen uses), and sweeps
-40 to 125 C in 5 C steps at that code. Every operating point is checked: the loop regulates when
vs - va is within 5 mV and va (a conducting Q1) is above 0.3 V. The trim bench redoes a point that
fails from a 10 us supply ramp, and the plain decks stop with an error.

The buffer has an input offset of about 2.1 mV sigma on channel 3 (the port bench's 20 mismatch
samples at 27 C, 5.9 mV at worst). To read Vref through the port without it, read channels 3 and 5
and take the mean: channel 5 swaps the buffer's input pair and load, so the offset changes sign.
The mean keeps the buffer's systematic error, at most 129 uV in the same 20 samples (row
`port_mean_error`). The datasheet gives the whole production procedure and the
screen's yields.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the two levels above (sibvref_core, sibvref); `make_resistors.py` and `make_switches.py` write the regular netlists |
| `layout/` | the gdstk device library, one script a leaf, `sibvref_core.py` that places them, and each leaf's own DRC and LVS configuration |
| `benches/` | the sign-off testbenches (plain ngspice decks, and the trim, model, screen and system commands), their scripts, `logic/` for the controller's Icarus testbenches, `system/` for its d_cosim wrapper, and `review/` for the design-review runs |
| `sibvref/` | measurement code used by the benches (box TC, two-point fit, phase margin, settling, tap pick, noise shares), the model and its block testbenches, and the port protocol |
| `rtl/` | the test-access controller sibvref_tac |
| `flow/` | the controller's OpenROAD flow settings, constraints and the script that runs and times it |
| `tests/` | pytest tests of that code and of the kit's resistor noise; `cases/` holds recorded operating points, `faults/` the planted faults |
| `tools/` | gm/ID tables and their lookup |
| `signoff/` | the sign-off configurations (the macro, the drawn core, the macro at the test port's crossing, and the macro at the cold crossings), the copy of the locked limits, and the pending list |
| `doc/` | the datasheet and its plots (`make_plots.py`), the design review table, the design notes and the layout picture |
