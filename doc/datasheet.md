# sibvref datasheet

sibvref is a 0.600 V bandgap reference for the ADC of a SKY130 microcontroller. It runs from the
logic supply (1.62 to 1.98 V) over -40 to 125 C and draws 25 uA. Besides Vref it gives the ADC a
temperature voltage (the VBE of a unit pnp) and has a test port, through which the production
tester reads the diode, amplifier and output nodes one at a time. The test port is opened by a
small controller, sibvref_tac, which sits in the microcontroller's logic and takes a serial unlock
key from the tester.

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
tp_sel2 tp_out`. Load vref with no more than the ADC's reference input (2 pF and its sampling
charge) and vtemp with the ADC's 2 pF sampling capacitor. The test port drives the tester's
100 kOhm and 10 pF.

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
| Vref after trim at 27 C (mV) | 598.5 to 601.5 | 599.91 | 600.52 | 599.35 | 600.45 | 600.14 | trim | extracted |
| Box TC, -40 to 125 C, after trim (ppm/C) | at most 60 | 18.1 | 16.9 | 19.6 | 24.4 | 22.9 | trim | extracted |
| Temperature error after a two-point fit (C) | at most 3 | 2.21 | 2.23 | 2.17 | 2.09 | 2.06 | trim | extracted |
| Largest trim step (mV) | at most 1.8 | 1.62 | 1.62 | 1.62 | 1.62 | 1.62 | trim | extracted |
| Noise, 10 Hz to 100 kHz (uV rms) | at most 150 | 108 | 96 | 125 | 107 | 131 | noise | extracted |
| PSRR at 1 kHz (dB) | at least 45 | 50.4 | 49.1 | 51.5 | 47.2 | 49.3 | psrr | extracted |
| Supply current, port off (uA) | at most 30 | 24.9 | | | | | startup | extracted |
| Start-up from a 10 us ramp, to within 1% (us) | at most 200 | 45.5 | 55.3 | 36.5 | 58.1 | 37.0 | startup | extracted |
| Reference loop phase margin (deg) | at least 45 | 58.4 | 61.9 | 54.3 | 61.9 | 55.9 | loop | extracted |
| Loop phase margin at codes 0 and 15 (deg) | at least 45 | | 63.0 | | | | loop | extracted |
| Vref shift with the port on, at 125 C (uV) | at most 500 | 109 | 120 | 91 | 114 | 97 | port | extracted |
| Port tracking, six readings, -40 and 125 C (mV) | at most 3 | 0.32 | 0.49 | 0.26 | 1.82 | 0.24 | port | extracted |
| Port output while off, -40 and 125 C (mV) | at most 1 | 0.035 | 0.034 | 0.034 | 0.031 | 0.042 | port | extracted |
| Buffer phase margin, 100 kOhm and 10 pF (deg) | at least 45 | 85.2 | 84.9 | 81.5 | 86.9 | 80.0 | buffer | extracted |
| Mean of channels 3 and 5 against Vref, 27 C, 20 mismatch samples (uV) | -300 to 300 | -240 | | | | | port | extracted |
| tp_out against Vref after unlock through sibvref_tac (mV) | at most 3 | 0.059 | | | | | system | extracted, RTL |
| tp_out after a wrong key (mV) | at most 1 | 0.001 | | | | | system | extracted, RTL |
| Model against the macro, -40 to 125 C (uV) | at most 1500 | 27 | | | | | model | model, extracted |
| Untrimmed spread, 3 sigma of 30 samples (%, stretch) | at most 5 | 2.8 | | | | | dc | extracted |
| TC after trim, 3 sigma of 1000 parts (ppm/C, stretch) | at most 150 | 66 | | | | | model | model |

The controller passes its Icarus testbench with no failure and no unknown output after reset. Routed
on sky130hd at 50 MHz with a 5% derate, its worst setup slack is 13.0 ns and its worst hold slack
0.24 ns, and the routed block has no routing, DRC or antenna violation. The DRC is the flow's own
KLayout deck for sky130hd, which checks the metal and via layers, not the cells' front-end rules. It is timed at the cell
library's slow (1.60 V, 100 C) and fast (1.95 V, -40 C) corners. The library has no view at 125 C
or at 1.62 V, so these two corners stand in for the macro's range.

![Vref against temperature after trim](plots/vref_temperature.png)

![Vref of each trim code at 27 C](plots/trim_codes.png)

![Output noise density](plots/noise_density.png)

![Supply rejection](plots/psrr.png)

![Start-up](plots/startup.png)

## Operation

Vref starts without help. A start-up circuit pulls the mirror gate low until the branch current
passes about three quarters of nominal, and Vref is within 1% of its final value 60 us after a
10 us supply ramp at the slowest corner. Vref has a source impedance of about 210 kOhm and 40 pF of its own, so
its output pole sits near 18 kHz (41 pF with the load, measured by the model bench) and filters
the loop's noise. You must not load vref with a
resistive path to ground. 1 nA drawn from vref moves it by 0.2 mV.

The temperature voltage vtemp falls by about 1.9 mV/C, from 826 mV at -40 C to 519 mV at 125 C
(trim bench at tt, extracted core). Digitise it against 2 Vref and calibrate it at two temperatures, -40 and 125 C in
production or any two points in use. The remaining error of
the fitted line is at most 2.3 C at every corner (trim bench).

## Trim

Each part is trimmed once at 27 C. The tester reads Vref through the test port for each of the 16
codes and picks the code whose reading is nearest 600.0 mV, the lower code on a tie
(`sibvref.measure.pick_code`, which the trim bench and the production screen share). The buffer
of the test port has an input offset of about 3 mV sigma (3.5 mV on channel 3 in the port
bench's 20 mismatch samples at 27 C, 2.5 mV in the screen's buffer testbench of 30 samples), so a
reading on channel 3 alone is not good enough. Channel 5 selects vref with the buffer's input pair and load swapped, so its offset
changes sign, and the mean of the two readings keeps only the buffer's systematic error. That
error was at most 240 uV in 20 mismatch samples at 27 C, and the model's screen includes it.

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

A step is about 1.62 mV (trim bench). Before trim, Vref at code 7 spreads by about 4.8 mV
(1 sigma of the model's 1000 parts, 4.75 mV, and of the trim bench's 30 samples on the schematic,
4.8 mV), and the codes reach 10.2 mV below and 12.5 mV above the mean. The production screen, run through the
model over 2000 parts at tt, gives these yields:

| Screen result | Share of parts |
|---|---|
| Trimmed Vref inside 598.5 to 601.5 mV | 98.8% |
| TC after trim at most 60 ppm/C | 96.3% |
| Temperature error at most 3 C | 100.0% |
| All three | 96.2% |
| Outside the trim reach | 2.4% |
| Code differs from the one an ideal reading would pick | 5.6% |

![Screen through the model](plots/screen.png)

Most of the yield loss comes from the parts outside the reach. The reach covers 2.1 sigma below
the mean and 2.6 sigma above it, which falls short of the design target of 3 sigma on each side.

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
dVBE exceeds VT ln 8 by 0.55 mV at -40 C, 0.73 mV at 27 C and 1.15 mV at 125 C, which m (4.87)
turns into 2.7 to 5.6 mV at vref. The offset's whole gain to vref, with the diode currents moving,
is 5.87. These figures come from the model bench at tt.

The model bench runs everything and compares the model with the whole macro:

```
signoff sim signoff/sibvref.toml model --corner tt
```

It prints the worst difference from -40 to 125 C (27 uV at tt on the extracted core), the model's
noise from the blocks' noise densities (104 uV rms at tt, against 108 uV from `.noise` of the
macro), and the TC after trim over 1000 parts drawn from the blocks' mismatch. The noise shares at
tt are 70 uV from the amplifier, 56 uV from Q1, 40 uV from Q2, 21 uV from the PTAT resistor and
below 20 uV from each other source. `make screen` runs the production procedure above over 2000
parts.

![Model against the macro](plots/model.png)

## Layout

The core (diodes, resistors, mirror and amplifier) is drawn as one cell, sibvref_core, 516 by
126 um. It has no DRC error in the kit's KLayout deck or in Magic and matches its schematic in
LVS (259 devices, 27 ports). The pnp is the kit's fixed device, placed by reference. Q1 sits in
the middle of a 5 by 5 array with the eight Q2 units around it and Q3 and dummies in the ring.
The resistors are one array of 0.69 by 20 um units with dummies at the ends, and the mirror units
and the amplifier's pair are common-centroid. The output capacitor, the start-up, the tap selector
and the test port are not drawn yet.

![Layout of sibvref_core](layout.png)

The plots are written by `doc/make_plots.py` from the last sign-off run and `make screen`.
