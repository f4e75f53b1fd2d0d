# sibvref datasheet

sibvref is a 0.600 V bandgap reference for the ADC of a SKY130 microcontroller. It runs from the
logic supply (1.62 to 1.98 V) over -40 to 125 C and draws 25.6 uA (startup bench at tt). Besides
Vref it gives the ADC a temperature voltage (the VBE of a unit pnp) and has a test port, through
which the production tester reads the diode, amplifier and output nodes one at a time. The test port
is opened by a small controller, sibvref_tac, which sits in the microcontroller's logic and takes a
serial unlock key from the tester.

The reference uses Banba's resistor division. Two matched PMOS branches feed Q1 (one pnp unit) and
Q2 (eight units), each with a resistor R2 to ground, and an amplifier forces the sensed tap of the
PTAT resistor to the voltage of Q1's emitter. A third branch copies the current into Rref:

Vref = Rref (VBE1 / R2 + dVBE / R_low) = k VBE1 + m dVBE, with k = Rref / R2 and m = Rref / R_low.

Because Vref is set by resistor ratios rather than by a stack of junctions, it sits well below the
supply. A static 4-bit trim selects which of 16 taps the amplifier senses, so it moves R_low and the
PTAT term alone. Trimming to 600.0 mV at 27 C therefore also cancels the first-order slope.

## Block diagram

```
 vdd ──┬─────────────┬─────────────┬─────────────┬──────────── bias: tails, cascodes, start-up sense
       M1/MC1        M2/MC2        M3/MC3        M4/MC4       (each unit with 0.3 V of degeneration)
       │ va          │ vb          │ vref        │ vtemp
  R2A ─┤       R2B ──┤            Rref ║ Cout    Q3 (1)
       Q1 (1)        R_up ─┬─ 16 taps ──► tap selector ◄── trim0..trim3
       │             R_low ┘              │ vs
       │             │ ve2                ▼
       │             Q2 (8)         amplifier (va, vs) ──► mirror gate
 vss ──┴─────────────┴─────────────────────────────────────────────────
 test port: va, vs, ve2, vref, vtemp ──► multiplexer ──► buffer ──► tp_out
            tp_en, tp_sel0..2 ◄── sibvref_tac ◄── clk, rst_n, cs_n, sdi (tester)
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, the logic's own domain |
| vref | output | 0.600 V after trim, source impedance Rref (about 210 kOhm) with 40 pF on chip |
| vtemp | output | VBE of Q3 at the branch current, for the ADC against a full scale of 2 Vref |
| trim0 to trim3 | input | static tap code from the trim register, trim0 the LSB; a higher code gives a higher Vref |
| tp_en | input | test port on, from sibvref_tac |
| tp_sel0 to tp_sel2 | input | test-port channel, tp_sel0 the LSB, from sibvref_tac |
| tp_out | output | buffered channel, high impedance while tp_en is low |

The SPICE port order is `sibvref vdd vss vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1
tp_sel2 tp_out`. vref is for high-impedance inputs only, such as a comparator or a buffer's gate,
with at most 2 pF of static capacitance. It must not feed a sampling capacitor or the ADC's
reference input, which needs a reference buffer (see Loading vref and vtemp). vtemp may be sampled
by a capacitor of at most 1 pF, reset to 0 V and connected for at least 0.6 us. A 2 pF capacitor
does not settle at ss. The test port drives the tester's 100 kOhm and 10 pF.

| tp_sel | Node on tp_out |
|---|---|
| 0 | va, Q1's emitter and an amplifier input |
| 1 | vs, the sensed tap and the other amplifier input |
| 2 | ve2, Q2's emitter |
| 3 | vref |
| 4 | vtemp |
| 5 | vref, with the buffer's input pair and load swapped |
| 6, 7 | none, buffer off |

## Electrical characteristics

The figures are the worst of each sign-off run at the five corners: tt (1.8 V, 27 C), ss (1.62 V,
-40 C, passives high), ff (1.98 V, 125 C, passives low), fs (1.62 V, 125 C, passives high) and sf
(1.62 V, -40 C, passives low). A row with a temperature in its name runs at each corner's process
and supply at that temperature. "Extracted" means that the drawn core (diodes, resistors, mirror
and amplifier) is simulated from its extracted netlist with capacitance, while the start-up, the
tap selector and the test port are schematic. All figures come from `signoff run
signoff/sibvref.toml`.

| Parameter | Limit | tt | ss | ff | fs | sf | Bench | Netlist |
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

The reference loop's margin is read with the loop broken at the mirror gate, between the
amplifier's output and the gates of the mirror units, by Tian's method: a voltage and a current are
injected there in turn and combined. The amplifier's bias loop through vt stays closed. The
test-port buffer's loop is broken at its inverting input, with the buffer driving 100 kOhm and
10 pF on tp_out.

The controller passes its Icarus testbench with no failure and no unknown output after reset. Routed
on sky130hd at 50 MHz with a 5% derate, its worst setup slack is 13.0 ns and its worst hold slack
0.24 ns, and the routed block has no routing, DRC or antenna violation. The DRC is the flow's own
KLayout deck for sky130hd, which checks the metal and via layers, not the cells' front-end rules. It
is timed at the cell library's slow (1.60 V, 100 C) and fast (1.95 V, -40 C) corners. The library
has no view at 125 C or at 1.62 V, so these two corners stand in for the macro's range.

![Vref against temperature after trim](plots/vref_temperature.png)

![Vref of each trim code at 27 C](plots/trim_codes.png)

![Output noise density](plots/noise_density.png)

![Supply rejection](plots/psrr.png)

![Start-up](plots/startup.png)

## Operation

Vref starts without help. A start-up circuit pulls the mirror gate low until the branch current
passes 60 to 74% of nominal at 27 C (68 to 82% at -40 C and 49 to 64% at 125 C, where the diodes
conduct at a lower current), and it is off once the loop runs. Its pull-down then carries less than
0.1 nA at every process, passives corner, supply and temperature (review_startup_release and the dc
bench in `make sweeps` and `make crossings`). Vref has a source impedance of about 210 kOhm and 40
pF of its own, so its output pole sits near 18 kHz (41 pF with the load, measured by the model
bench) and filters the loop's noise. You must not load vref with a resistive path to ground. 1 nA
drawn from vref moves it by 0.2 mV.

The temperature voltage vtemp falls by about 1.9 mV/C, from 826 mV at -40 C to 519 mV at 125 C
(trim bench at tt, extracted core). Digitise it against 2 Vref and calibrate it at two
temperatures, -40 and 125 C in production or any two points in use. The remaining error of the
fitted line is at most 2.3 C at every corner (trim bench).

### Supply current

The macro draws 25.6 uA at tt with the port off (startup bench). The current is set by Vref over
the resistors, so it moves with the passives corner far more than with the supply or the
temperature. Budget 31.4 uA, the largest below (ss with the passives low, 1.98 V, -40 C). The op
current of the dc bench, which these figures are, agrees with the startup bench's transient
within 0.01 uA at the five corners.

| Supply current (uA) | 1.62 V, -40 C | 1.62 V, 27 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 27 C | 1.98 V, 125 C |
|---|---|---|---|---|---|---|
| tt | 25.1 | 25.3 | 24.7 | 25.8 | 25.8 | 25.1 |
| tt, passives low | 29.5 | 29.7 | 28.9 | 30.2 | 30.3 | 29.4 |
| ss, passives high | 22.9 | 23.0 | 22.3 | 23.5 | 23.5 | 22.7 |
| ss, passives low | 30.6 | 30.6 | 29.7 | 31.4 | 31.3 | 30.2 |
| ff, passives low | 28.5 | 28.7 | 28.3 | 29.2 | 29.3 | 28.8 |
| ff, passives high | 21.3 | 21.5 | 21.3 | 21.8 | 22.0 | 21.7 |
| fs, passives high | 21.6 | 21.9 | 22.0 | 22.2 | 22.4 | 22.4 |
| fs, passives low | 29.0 | 29.2 | 29.1 | 29.6 | 29.8 | 29.6 |
| sf, passives low | 30.2 | 30.2 | 29.3 | 31.0 | 30.9 | 29.8 |

These come from the dc bench in `make crossings` on the extracted core.

### Power-up and brown-out

After a 10 us supply ramp, Vref is within 1%, 0.29 mV (1 LSB of 12 bits at 1.2 V) and 0.1 mV of
its final value at these times (startup bench, extracted core, 10 ns steps). The last two columns
are the slowest of the cold crossings in `signoff/cold.toml`, fs at 1.62 V and -40 C with the
passives high, and ss at 1.98 V and -40 C with the passives high.

| Settled within | tt | ss | ff | fs | sf | fs, 1.62 V, -40 C | ss, 1.98 V, -40 C |
|---|---|---|---|---|---|---|---|
| 1% (us) | 85.6 | 79.1 | 95.5 | 132.6 | 55.6 | 91.3 | 78.2 |
| 0.29 mV (us) | 111.9 | 111.0 | 117.0 | 167.8 | 75.1 | 123.6 | 110.1 |
| 0.1 mV (us) | 121.1 | 122.2 | 124.6 | 180.1 | 81.9 | 135.0 | 121.3 |

Until the amplifier's bias has settled, 20 to 60 us after the ramp starts, the start-up and the
amplifier pull the mirror gate against each other and the start-up's detector toggles at about 3
MHz. It stops for good by 59 us at the five corners and the cold crossings (startup bench), and
vtemp is then within 0.001% of its operating point.

On a slow supply ramp Vref follows the supply below about 1.3 V and then approaches its final value.
It is within 0.29 mV of its final value above the supply in the table, and it never rises more than
5.2 mV above it (tt, near 1.2 V). Below that supply you must not use Vref as a reference, for
example for a brown-out comparator.

| Supply above which Vref is within 0.29 mV | tt | ss | ff | fs | sf | Bench |
|---|---|---|---|---|---|---|
| 1 ms ramp (V) | 1.30 | 1.53 | 1.57 | 1.51 | 1.59 | startup_ramp, extracted |
| 10 ms ramp (V) | 1.40 | 1.49 | 1.49 | 1.44 | 1.58 | review_slow_ramp, schematic |

A dip of the supply to 0.5 V or 1.0 V for 10 us, with 3 us edges, is followed by Vref within 1% in
at most 50 us and within 0.29 mV in at most 81 us after the supply returns (startup_dip, extracted).
After the 0.5 V dip Vref first runs up to 197 mV above its final value at ff and 19 mV at fs while
the loop recovers, because the amplifier's output sink follows the mirror current that the loop is
correcting. At the other corners and dips the overshoot is below 0.5 mV. Do not use Vref for about
80 us after a deep brown-out. A 100 us sag to 1.3 V with 1 us edges is followed by Vref within 1% in
at most 35 us and within 0.29 mV in at most 67 us after the supply returns, with at most 2.2 mV of
overshoot (review_sag, extracted, 10 ns steps). At sf the start-up's detector toggles while the
supply sits at 1.3 V, and stops as it returns.

### Supply rejection

The amplifier's output is referred to vdd, so the supply does not reach the mirror's gate-source
voltage. The rejection is at least 40 dB from 10 Hz to 1 MHz at every corner (psrr_band row), and
43.0 dB at worst, at sf near 500 kHz (psrr bench, extracted core).

| PSRR (dB) | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| 1 kHz | 71.7 | 69.9 | 70.8 | 62.0 | 50.1 |
| 10 kHz | 54.8 | 54.1 | 53.9 | 54.7 | 49.1 |
| 100 kHz | 47.6 | 48.7 | 45.6 | 50.1 | 45.7 |
| 1 MHz | 63.8 | 61.5 | 63.6 | 74.4 | 50.7 |
| Worst, 10 Hz to 1 MHz | 47.5 | 48.4 | 45.3 | 49.6 | 43.0 |

A 100 mV supply step with 1 us edges moves Vref by at most 0.60 mV (supply_step bench, extracted
core, 0.33 to 0.60 mV over the corners).

### Loading vref and vtemp

vref is meant for high-impedance inputs. A sampling capacitor takes its charge from Cout and
Rref cannot replace it quickly. A 2 pF MIM capacitor, reset to 0 V and connected through a kit
transmission gate for 0.5 us, takes Vref down by these amounts (review_adc_vref, schematic):

| vref under a 2 pF sample | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| Droop at the first sample (mV) | 28.2 | 28.4 | 27.8 | 28.4 | 27.8 |
| Droop after ten samples at 1 MS/s (mV) | 151 | 162 | 138 | 167 | 132 |
| Droop at a steady 1 MS/s (mV) | 189 | 214 | 164 | 227 | 153 |
| Recovery to 0.1 mV after one sample (us) | 48.7 | 57.7 | 39.8 | 65.4 | 36.0 |

The ADC therefore needs a reference buffer between vref and its capacitor array.

vtemp is the emitter of a diode biased with the branch current, and the ADC may sample it. A 1 pF
MIM capacitor, reset to 0 V and connected for 0.6 us through the same switch, is within 0.29 mV of
vtemp 0.30 to 0.54 us after the switch closes, and at most 0.06 mV low when it opens
(review_adc_vtemp, schematic). Connected for 0.5 us, it is still 0.72 mV low at ss and 0.20 mV low
at fs. A 2 pF capacitor connected for 0.6 us is 72.5 mV low at ss, 6.4 mV at fs and 1.8 mV at tt
(the same bench with c_side=31.6).

### Turning the test port on

When tp_en rises with channel 3 selected, Vref moves up by 2.0 to 2.7 mV at tt, ss and sf and down
by 2.7 to 3.2 mV at ff and fs, and is back within 0.1 mV 21 to 39 us later (review_port_turn_on,
schematic). With the port on at 125 C, Vref sits up to 120 uV lower because the port draws leakage
through Rref (port bench). Wait at least 50 us after the port turns on before you read channel 3 or
5.

## Trim

Each part is trimmed once at 27 C. The tester reads Vref through the test port for each of the 16
codes and picks the code whose reading is nearest 600.0 mV, the lower code on a tie
(`sibvref.measure.pick_code`, which the trim bench and the production screen share). The buffer of
the test port has an input offset of about 2.1 mV sigma (channel 3 in the port bench's 20 mismatch
samples at 27 C), so a reading on channel 3 alone is not good enough. Channel 5 selects vref with
the buffer's input pair and load swapped, so its offset changes sign, and the mean of the two
readings keeps only the buffer's systematic error. That error was at most 129 uV in 20 mismatch
samples at 27 C (port bench, tt), and the model's screen includes it.

A procedure that works:

1. Assert rst_n, then start clk and keep it running.
2. Send the key frame 16'hA53C, then the command 8'hB0 (port on, channel 3).
3. For each code from 0 to 15, set the trim register, wait 100 us, and read tp_out. The wait is
   more than ten times the output's 8.7 us time constant. A code change was not simulated as a
   transient.
4. Send the key again (it changes nothing while the port is unlocked) and the command 8'hD0
   (channel 5), then read tp_out for each code again.
5. Take the mean of the two readings of each code, pick the code, and store it.
6. Send 8'h00 to turn the port off, or reset the controller.

A step is about 1.62 mV (trim bench). Before trim, Vref at code 7 spreads by 2.97 mV (1 sigma of the
trim bench's 60 samples on the extracted core at tt, `make yield`). Every one of those 60 dice, and
of 20 at ss and 20 at fs, meets the Vref window, 60 ppm/C and 3 C after trim. TC after trim has a
mean of 27.3 ppm/C and a sigma of 8.4 ppm/C at tt, and at most 52.3 ppm/C over the three corners
(doc/yield.rst lists every die). The production screen, run through the model over 2000 parts at tt
(`make screen`), gives these yields:

| Screen result | Share of parts |
|---|---|
| Trimmed Vref inside 598.5 to 601.5 mV | 100.0% |
| TC after trim at most 60 ppm/C | 99.7% |
| Temperature error at most 3 C | 100.0% |
| All three | 99.7% |
| Outside the trim reach | 0.1% |
| Code differs from the one an ideal reading would pick | 2.65% |

![Screen through the model](plots/screen.png)

The six parts that miss 60 ppm/C carry a large error that trim does not see as PTAT, so trim turns
it into slope. The codes reach dice from 10.2 mV above 600 mV to 12.5 mV below, about 3.2 and 3.9
sigma of the untrimmed spread (3.2 mV sigma, dc row). The model draws each diode's mismatch as a 27
C shift scaled by absolute temperature, so its TC yield is an estimate that the transistor runs
above do not confirm.

## Test port and controller

sibvref_tac (`rtl/sibvref_tac.sv`) turns a serial stream from the tester into tp_en and tp_sel.
It must run on a free-running clk of up to 50 MHz while the tester talks to it.

| Port | Direction | Description |
|---|---|---|
| clk | input | tester clock, at most 50 MHz, running while the tester talks |
| rst_n | input | asynchronous reset, active low |
| cs_n | input | frame select, active low |
| sdi | input | serial data, sampled at each rising clk edge while cs_n is low, MSB first |
| tp_en | output | to the macro's tp_en |
| tp_sel[2:0] | output | to the macro's tp_sel2 to tp_sel0 |

A frame is the bits sampled while cs_n is low, and it ends at the first rising clk edge with cs_n
high. The outputs change at that edge.

| Frame | Length | Effect |
|---|---|---|
| Key | 16 bits, 16'hA53C | unlocks the port; sent again while unlocked, it changes nothing |
| Command | 8 bits while unlocked: bit 7 tp_en, bits 6 to 4 tp_sel, bits 3 to 0 zero | sets the port; with bit 7 low, tp_en and tp_sel go to 0 and the port stays unlocked |
| Anything else | a wrong key, any other length, a command with a reserved bit set, or a command while locked | locks the port and turns it off (tp_en and tp_sel 0) |

Reset locks the port and turns it off. Note that a frame never ends while clk is stopped, so a
tester that stops clk must do so only with cs_n high after the closing edge.

## Model

`sibvref/model.py` gives Vref and vtemp of a part at any temperature of the sweep and any code. Its
parameters come from block testbenches (`sibvref/blocks.py`): VBE of Q1, Q2 and Q3 against current
and temperature, the four resistors, the mirror's ratios and gate voltage, the amplifier's input
difference at the operating point, and the leakage that the tap selector and the port multiplexer
draw from each node. The tap of each code is taken from the resistor array's design. The model
solves the loop for the diode currents and returns

Vref = (1 + e3) / (1 + e2) (k VBE1 + m dVBE + G Vos), with G = k + m,

corrected for the leakage at each node. Note that dVBE is measured: in this kit the one-to-eight
dVBE exceeds VT ln 8 by 0.55 mV at -40 C, 0.74 mV at 27 C and 1.16 mV at 125 C, which m (4.87)
turns into 2.7 to 5.6 mV at vref. The offset's whole gain to vref, with the diode currents moving,
is 5.86. These figures come from the model bench at tt.

The model bench runs everything and compares the model with the whole macro:

```
signoff sim signoff/sibvref.toml model --corner tt
```

It prints the worst difference from -40 to 125 C (138 uV at tt on the extracted core), the model's
noise from the blocks' noise densities (85 uV rms at tt, against 89 uV from `.noise` of the
macro), and the TC after trim over 1000 parts drawn from the blocks' mismatch. The noise shares at
tt are 56 uV from Q1, 40 uV from Q2, 38 uV from the amplifier, 21 uV from the resistors and below
20 uV from each other source. `make screen` runs the production procedure above over 2000
parts.

![Model against the macro](plots/model.png)

## Layout

The core (diodes, resistors, mirror and amplifier) is drawn as one cell, sibvref_core, 770 by
177 um. It has no DRC error in the kit's KLayout deck or in Magic and matches its schematic in
LVS (673 devices, 27 ports). The pnp is the kit's fixed device, placed by reference. Q1 sits in
the middle of a 5 by 5 array with the eight Q2 units around it and Q3 and dummies in the ring.

The resistors are one array of 0.69 by 20 um units in five rows of 51. The top and bottom rows
are dummies, and every row has dummy units at both ends. Each matched resistor has the same share
of its units in each of the three active rows, within one unit: R2A and R2B 14, 15 and 14, Rref 7
in each, and R_low 10 in each. All four share one centroid.

Each mirror unit is four fingers, drawn as a 4 by 4 Latin square: every unit has one finger in
every row and in every column, and the cascodes sit on their own units' fingers. Every unit and
every cascode therefore has a finger at each end of some row. The degeneration strings are four
rows of 82 units, with one string of each branch in each of the two active rows between dummy
rows. In the amplifier the input pair is drawn in two rows, D A B B A A B B A D over D B A A B B A
A B D, on a well of its own, the load and the folding cascodes as D A B D over D B A D, and the
two sink stacks in mirrored columns. The kit's models carry no well-proximity terms, so the layout
is made to need none. Every gate of a matched group sits at least 3 um from any n-well edge, and
every member's nearest gate sits at the same distance from the well's edges along the row and
across it. `make layout` prints each group's centroids and these distances, and fails where the
members differ by more than 1 um. The output capacitor, the start-up, the tap selector and the
test port are not drawn yet.

![Layout of sibvref_core](layout.png)

The plots are written by `doc/make_plots.py` from runs of the trim, noise, psrr and startup benches
at the five corners and of the model bench at tt (those of a sign-off run by default; the present
plots come from `signoff sim` of the same benches on the same netlists) and from `make screen`.
