# sibvref

sibvref is a sub-1 V bandgap reference for the ADC of a SKY130 microcontroller. It gives the ADC a
0.600 V reference by Banba's resistor division, a temperature voltage (the VBE of a unit pnp), and
a test port through which the production tester reads the diode, amplifier and output nodes one at
a time. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C and draws about 26 uA with the
port off.

## Block diagram

```
 vdd ──┬────────────┬────────────┬────────────┬───────────── bias: vt (tails), vc (cascodes)
       M1/MC1       M2/MC2       M3/MC3       M4/MC4         start-up sense ──► sibvref_startup ──► vg
       │ va         │ vb         │ vref       │ vtemp
  R2A ─┤      R2B ──┤           Rref ║ Cout   Q3 (1)
       Q1 (1)       R_up ─┬─ 16 taps ──► sibvref_trim ──► vs
       │            R_low ┘
       │            │ ve2
       │            Q2 (8)
 vss ──┴────────────┴──────────────────────────────────────────
 sibvref_ea: va, vs ──► vg (mirror gate)
 test port: va, vs, ve2, vref, vtemp ──► sibvref_tpmux ──► sibvref_tpbuf ──► tp_out
```

The amplifier forces the sensed tap vs to va. M1 and M2 carry equal currents, so the current in the
part of R below the tap is VT ln 8 / R_low, and R2A and R2B each carry VBE1 / R2. M3 copies the
branch current into Rref, which gives Vref = Rref (VBE1 / R2 + VT ln 8 / R_low). Every resistor is
made of one res_high_po unit (W = 0.69 um, L = 20 um, about 10 kOhm), with Rref of 20 units and R2 of
41, so k = 20/41. The trim tap is sensed, never switched in the branch: the selected tap drives only
the amplifier's gate, and moving it changes R_low, the PTAT term, alone.

## Results

Figures from `signoff run signoff/sibvref.toml` on the schematic (no block is drawn yet), at the
three sign-off corners: tt/1.8 V/27 C, ss/1.62 V/-40 C with resistors and capacitors high, and
ff/1.98 V/125 C with resistors and capacitors low. A row with a temperature in its name is run at
each corner's process and supply at that temperature.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Vref after trim at 27 C | 598.5 to 601.5 mV (599 to 601 at tt) | 599.51 | 600.19 | 600.46 | trim |
| Box TC, -40 to 125 C, after trim | at most 60 ppm/C | 21.2 | 19.6 | 28.6 | trim |
| Temperature error after a two-point fit | at most 3 C | 2.00 | 2.06 | 1.68 | trim |
| Largest trim step | at most 1.8 mV | 1.67 | 1.67 | 1.67 | trim |
| Noise, 10 Hz to 100 kHz | at most 150 uV | 115 | 107 | 129 | noise |
| PSRR at 1 kHz | at least 45 dB | 49.8 | 48.3 | 50.4 | psrr |
| Vref shift with the port on, at 125 C | at most 500 uV | 99 | 109 | 82 | port |
| Test-port tracking, six readings, -40 and 125 C | at most 3 mV | 0.32 | 0.38 | 0.28 | port |
| Test-port output with the port off | at most 1 mV | 0.035 | 0.034 | 0.034 | port |
| Supply current, port off | at most 30 uA | 25.6 | | | startup |
| Reference loop phase margin | at least 45 deg | 63.6 | 64.6 | 63.1 | loop |
| Loop phase margin at trim codes 0 and 15 | at least 45 deg | | 70.4 | | loop |
| Test-buffer phase margin, 100 kOhm and 10 pF | at least 45 deg | 86.8 | 87.4 | 82.6 | buffer |
| Start-up from a 10 us ramp, within 1% | at most 200 us | 42.7 | 51.7 | 34.3 | startup |
| Untrimmed spread, 3 sigma of 30 samples (stretch) | at most 5% | 8.5 (missed) | | | dc |

The rows not built yet (the model, the test-access controller and its flow, the drawn and
extracted core) and every miss are listed, with their reasons, in `signoff/pending`.

## Getting started

The project needs these tools on the machine: `signoff` (the project's sign-off), ngspice 45, GNU
make, Python 3 and the SKY130A kit under `$PDK_ROOT` (default `/opt/pdk`). Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

On a fresh machine, two commands do all the set-up that they need:

```
make test       # installs the Python packages and runs the unit tests
make signoff    # installs the same and runs signoff run on every configuration in signoff/
```

`.ci/run` runs both and prints `signoff/pending`. While you work on one bench, run it at one corner:

```
signoff sim signoff/sibvref.toml noise --corner tt
```

Other targets: `make gmid` writes the gm/ID tables of the four MOSFET types at the three corners
into `build/gmid/` (look a point up with `tools/gmid_point.py`), `make netlists` writes the regular
netlists again from their scripts, and `make sweeps` makes the design-review runs that stay outside CI (their results are in `doc/design_review.rst`).

## Ports

The SPICE port order is `sibvref vdd vss vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1
tp_sel2 tp_out`.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, the same domain as the logic |
| vref | output | 0.600 V after trim, source impedance Rref (200 kOhm) with 40 pF |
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
trim also cancels the first-order slope. A step is about 1.67 mV at every corner and the 16 codes
span about 25 mV. The bench `trim` steps the codes at 27 C, picks the code nearest 600.0 mV with
`sibvref.measure.pick_code` (the same function that the production screen will use), and sweeps
-40 to 125 C in 5 C steps at that code.

The buffer has an input offset of about 2 mV sigma. To read Vref through the port without it, read
codes 3 and 5 and take the mean: code 5 swaps the buffer's input pair and load, so the offset
changes sign.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the two levels above (sibvref_core, sibvref); `make_resistors.py` and `make_switches.py` write the regular netlists |
| `benches/` | the sign-off testbenches (plain ngspice decks, and the trim command), their scripts, and `review/` for the design-review runs |
| `sibvref/` | measurement code used by the benches (box TC, two-point fit, phase margin, settling, tap pick, noise shares) |
| `tests/` | pytest tests of that code and of the kit's resistor noise |
| `tools/` | gm/ID tables and their lookup |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | the design review table and the design notes |
