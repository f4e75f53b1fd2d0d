# Design notes

Each entry is a failure met while the first cut was built, with its cause and its fix. Figures are
from `signoff sim` on the schematic at the corner named.

## Amplifier noise (noise row)

The first amplifier used nfet_01v8 loads of W = 10, L = 2 in weak inversion. The noise bench gave
236 uV at tt against 150 uV, and its shares put 150 uV on each load device, almost all flicker.
The loads were changed to long nfet_01v8_lvt devices with a large area (now W = 16, L = 16), which
gave 114 uV at tt. The flicker noise of Q1 (55 uV) then became the largest single share.

## Offset drift of the second stage (tc row)

With the load at W/L = 0.25 and the second stage at W = 6, L = 4, the second stage did not run at
the load's current density. The systematic offset then drifted with temperature, vs - va reached
1.9 mV at ff 125 C and the box TC at ff was 105 ppm/C. The second stage now has six times the load's
W/L, and the TC at ff fell to 21 ppm/C.

## Headroom of the first stage at ff 125 C (psrr and tc rows)

The load's gate voltage of 0.61 V at ff 125 C left the input pair 0.15 V of Vsd, close to triode.
The loop gain at 1 kHz fell to 49 dB and PSRR at ff to 36 dB. Halving the load's density (W/L from
0.25 to 0.5, then 1) brought the pair 0.15 V above saturation and PSRR to 47 dB.

## Supply rejection at ss, -40 C (psrr row)

PSRR at ss was 42.6 dB while the loop gain at 1 kHz was 61 dB. At ss, 1.62 V, -40 C the tail units
(L = 1) had only 0.13 V of Vsd, and their low output resistance let supply ripple through the
mirror-loaded first stage. The tail devices were lengthened to L = 4 at the tail unit's W/L, and
the Miller capacitor was cut from 2 pF to 1.3 pF to restore the loop gain at 1 kHz. PSRR at ss
rose to 47.8 dB.

## Saturation margins (design review R4)

The margin run at ss, 1.62 V, -40 C gave the amplifier tail 80 mV above saturation against 100 mV,
and at ff, 1.98 V, 125 C the input pair had 88 mV. A wider, shorter pair (W = 60, L = 3, 0.017
uA/um) lowered Vsg for the tail, and a wider load (W = 16, L = 16) lowered the pair's drain. The
larger load moved the mirror pole down and the phase margin fell to 51 degrees at ss, so the zero
resistor was raised from one unit to four (40 kOhm), which brought the phase margin back to 64 to 67
degrees.

## Kit model bins

- pfet_01v8_lvt has no model above L = 20 um, so a bias source of L = 24 um failed to load.
  The bias sources are a third of a unit in width instead.
- pfet_01v8 at W = 0.42, L = 20 stops ngspice at ss with a negative Pclm. The start-up pull-up is
  two devices of W = 0.42, L = 8 in series.

## Testbench traps

- `reset` in ngspice takes the temperature back to the corner's `.temp`. The trim bench set 27 C
  once before stepping the codes, so at ff the codes were stepped at 125 C. It now sets the
  temperature after each reset.
- `.noise` aborted with no AC magnitude on its input source. The noise bench sets one on Vdd.
- The start-up transient with a 50 ns step had not finished after five minutes. A 0.2 us step
  resolves the 10 us ramp and runs in a few seconds.


## Untrimmed spread (vref_spread, stretch)

Three attempts were made, each judged by the dc bench with 30 mismatch samples at tt.

1. Mirror units of W = 10, L = 4 (40 um2, gm/ID 8) and an amplifier pair of W = 40, L = 4 gave
   8.8 to 10.8 % at 3 sigma against 5 %. The mirror units set most of it, because their current
   mismatch is gm/ID times a threshold mismatch of 1.7 mV.
2. Mirror units of W = 20, L = 8 (160 um2) at the same gm/ID gave 5.3 %, and with the pair of
   attempt 3, 4.96 %. They were taken out again, because their 4 pF on vg broke the start-up
   (see the next section).
3. An amplifier pair of W = 90, L = 3 (270 um2 a device) is kept. With the 40 um2 mirror units the
   spread is 8.5 %.

4. Each 40 um2 mirror unit got ten resistor units (0.3 V) of source degeneration, which cuts its
   current mismatch by about 3.4 with no more gate load on vg, and the pair grew to W = 160, L = 7
   (1120 um2 a device). The spread is 2.8 % at 3 sigma on the extracted core, and the row is met.

About 1.4 % of parts (normal estimate from 4.8 mV at 1 sigma) were expected outside the trim
reach. The screen counts 2.4 % (see "Trim reach (screen)" below).

## Start-up against the loop (startup row, design review R1)

With the 160 um2 mirror units, the bias and sense sources were W = 6.6, in another width bin of
the kit's pfet_01v8_lvt model than the units. The sense current fell against the branch current,
the start-up held vg until 84 to 90% of nominal, and 7 of 30 start-up samples at ss ended in a
sustained oscillation near 1.1 V. A weaker pull-down, a delay capacitor on the detector and a
buffered detector did not cure it (the buffered detector left 8 of 30 failing). Moving the
sources into the units' bin and the threshold back to 75% made all 30 samples at ss start, but
then the nominal run at tt oscillated near 1.2 V from the first microseconds. The same run settles
with a Miller capacitor of 2 pF or with the 40 um2 units: the 4 pF gate load had left the loop too
little margin at the currents above nominal that the start-up's overshoot passes through, and a
large oscillation there does not die out. A 2 pF Miller capacitor would cost the PSRR at ss, so
the mirror went back to 40 um2 units. All 30 samples then start at tt, ss and ff.

## Input pair at fs, 125 C (tc row, design review R11)

At fs, 1.62 V, 125 C the pair's threshold is only 0.11 V, so the pair (W = 90, L = 3) sat at
Vsg = 0.07 V with va at 0.50 V and its drains at 0.44 to 0.47 V. It ran 29 to 57 mV above triode,
and the box TC there was 171 ppm/C. The tail at ss, -40 C needs the opposite, a small Vsg, because
va is 0.81 V there. Three pairs of about 1100 um2 were tried:

- W = 90, L = 12 moved Vsg up by 0.1 V at fs, but left the tail 56 mV above saturation at ss.
- W = 280, L = 4 gave the tail 170 mV at ss, but Vsg fell to 15 mV at fs and Vref to 578 mV.
- W = 160, L = 7 (W/L 23) is kept. With a load in deeper weak inversion (W = 32, L = 16), the pair
  keeps 91 to 122 mV at fs and the tail 111 mV at ss. The box TC at fs is now 24 ppm/C.

At sf, 1.62 V, -40 C (slow PMOS) the tail keeps only 45 mV. Every row is met there, and the
margin is recorded in doc/design_review.rst.

## Load mirror pole (phase_margin row)

A first-stage load of W = 48, L = 20 cut the amplifier's offset from 0.58 to 0.52 mV, but its gate
capacitance put the mirror's pole near 300 kHz, and the loop's phase margin at tt fell from 61 to
47 degrees. The load went back to W = 32, L = 16.

## Cascode gate after the degeneration (design review R4)

The degeneration drops 0.3 V ahead of each mirror unit, so vc had to move down. With the cascode
gate diode at W = 0.42, L = 12, MC3 (whose drain is Vref at 0.6 V) kept only 21 mV at fs, 125 C.
At L = 9 MC3 keeps 125 mV at fs and M1 100 mV at ss.

## Recentring the trim (design review R13)

The nominal pick was code 9, so the reach was lopsided. Adding two thirds of a unit to R2 moved
the pick to code 7, but it raised k by 1.6% and the box TC at tt rose from 19 to 34 ppm/C, because
the trim then lands on a more CTAT curve. Only R_low may move the pick without moving the curve,
and no whole-unit R_low does it with a step below 1.8 mV. Rref and R2 went to 21 and 43 units
(k up 0.12%), with a string of 24 units under two shunt units and the taps on its upper 16 nodes.
The pick is now code 7 or 8 at the five corners, with the box TC at 17 to 24 ppm/C.

## Supply rejection at fs (psrr row)

The degeneration lowers the loop gain at 1 kHz to about 52 dB, which left PSRR at fs at 45.8 dB.
The Miller capacitor was cut from 1.3 to 1.06 pF, which raised PSRR to 47.5 dB at fs, and the
zero resistor was raised from four to twelve units, which kept the phase margin at 57 degrees or
more.

## Zero-current operating point (design review R12)

The loop check first compared vs and va alone. An operating point of the macro with the start-up
left out, reached from nodes set near 0 V, has va at 0.22 mV and vs at 0.25 mV, so it passed. The
check now also asks for va above 0.3 V, which a conducting Q1 gives at every corner. The record is
kept in tests/cases/operating_points_sf_0c.txt.

## Start-up fault not caught

With the planted start-up fault, the reference stayed off at ff and fs, and the post script exited
with an error. signoff counts a run with no figure as an error, not as a failing row, so the fault
was not caught. A reference that does not start now reports the run's length (300 us) as its
settling time, which is a lower bound, and the startup row fails.

## Loop gain away from the nominal current (design review R18)

The first version of the bench left the start-up out, and the operating points at most offsets
were false (the zero-current point, or Vref at 0.26 V). With the start-up in place the loop
regulates from about 0.85 to 2.1 times the nominal current. Below that the start-up pulls vg.

## Model missed the macro by 1.1 mV at 125 C (model_agreement)

The first model took the diodes, resistors, mirror and amplifier from their block testbenches and
agreed with the macro within 40 uV up to 85 C, then drifted to 1.1 mV at 125 C. The macro's
operating point at 125 C showed the cause: the voltage of the sensed tap above the string's foot
was 5.39 mV where the design's tap position gives 5.47 mV. The string carries only 1/49 of Q2's
current (33 nA), and the tap selector's switches draw about 0.1 nA from each tap at 125 C, which
bends the string. The model now measures what the tap selector and the port multiplexer draw from
every node over temperature and solves the section with those currents. It agrees within 27 uV
from -40 to 125 C.

## Characterisation point off the temperature grid

The block testbenches first ran at 5 C steps from -40 C, which has no point at 27 C, and the
model could not trim. The grid now adds 27 C.

## Controller in ngspice (system bench)

Two traps came up when the controller ran through d_cosim. With separate low and high input
thresholds, the analog-to-digital bridge passed an unknown level on each edge, so Icarus saw two
rising edges and shifted each bit twice. The bridges now use one threshold at half the supply.
ngspice's Icarus link also maps a vector MSB first, so tp_sel reached the macro reversed (channel 3
became 6). A small wrapper, benches/system/sibvref_tac_cosim.sv, gives the deck scalar ports in a
fixed order.

## Command with the port off

The controller's first version kept tp_sel from a command with bit 7 low, so 8'h50 left tp_sel at
5 with tp_en low. The port was off, but the outputs did not match the reset state that "port off"
means everywhere else. Such a command now clears tp_sel too, and the testbench's model does the
same.

## Trim reach (screen)

Three attempts bear on the reach: the spread was cut from 8.8 to 2.8 % at 3 sigma (attempts 1 to
4 under "Untrimmed spread"), and the pick was recentred twice ("Recentring the trim"). The screen
still finds 2.4% of parts outside the trim reach. The reach is lopsided about the mean
(-10.2 and +12.5 mV), and 16 codes of at most 1.8 mV cannot span 3 sigma of the 4.75 mV spread on
each side (28.5 mV) in any case. A balanced reach with the present step would leave about 1.1%
outside, and a step of 1.76 mV (a 22-unit string) about 0.5%. Either needs a new resistor array.
Fewer parts outside would need a smaller non-PTAT spread, that is, larger mirror units and
amplifier pair. This was left open in signoff/pending.

The larger mirror units and amplifier pair of R27 and R30 took the untrimmed spread to 3.2 mV sigma
(dc, 30 samples at tt, extracted). With the same codes, `make screen` now finds 2 of 2000 parts
(0.1%) outside the reach, which covers about 3.2 sigma above 600 mV and 3.9 sigma below, and the
row was taken off signoff/pending.

## Start-up on slow ramps and dips (design review R21)

A 10 us ramp couples enough charge through the mirror to start the core with no start-up circuit,
so the planted start-up fault passed the startup row at tt. The supply events below now share one
post script, benches/startup_settle.py.

| Bench | Supply event | Run | Settling timed from |
|---|---|---|---|
| startup | 0 to vdd in 10 us | 300 us | the start of the ramp |
| startup_ramp | 0 to vdd in 1 ms | 1.3 ms | the end of the ramp |
| startup_dip | vdd to 0.5 V or 1.0 V for 10 us, 3 us edges | 326 us | the end of the dip |
| review_slow_ramp (make sweeps) | 0 to vdd in 10 ms | 10.3 ms | the end of the ramp |
| review_sag (make sweeps) | vdd to 1.3 V for 100 us, 10 us edges | 430 us | the end of the sag |

Each deck feeds the supply through 10 Ohm and takes an op at the full supply before its
transient. The event ends where vdd enters 1 mV of its last value for good. A run is accepted only
where the op and the last point of the transient both pass the loop check, a run that starts at
the full supply also passes it at its first point, and Vref ends within 0.29 mV of the op. Any
other run prints the length of its record after the event as each settling time, so that its row
fails with a figure.

Two traps came up:

- Trapezoidal integration rang on va and vs while the loop slewed, with steps down to 4 ns, and
  the 10 us ramp at tt took 23 s of CPU instead of 5 s. Gear removes the ringing and gives the
  same settling time within 1 us.
- At ss the op's gmin and source stepping failed and fell back on the zero-current point, so the
  decks set nodesets on vref, va and vs. A uic transient starts from the nodesets too, which
  carried the core past its start-up (the overshoot at ss read 19 mV instead of 122 mV), so the
  ramp decks hold the same nodes at zero with `.ic`.

With the start-up fault, the 1 ms ramp leaves Vref below 20 mV, or the op fails the loop check,
at every corner, and the startup_slow_ramp row fails at 301 us.

## Vref high while the supply rises (design review R22)

With the two-stage amplifier (NMOS mirror load, second stage MN2), Vref peaks 122 mV above its
final value at vdd = 1.35 V on a 1 ms ramp at ss, -40 C (49 mV at tt, 58 mV at sf, on the
schematic). The start-up releases vg at 1.08 V, and its pull-down carries
no current after that. Up to about 1.36 V the amplifier's first stage then lacks headroom: va is
0.80 V at -40 C and the pair's threshold 0.68 V, so the tail node sits at vdd, with 0 to 3 mV
across the tail devices (Vdsat 59 to 72 mV), and the pair carries 1 to 47 nA of the 666 nA tail.

| vdd (V) | Vref (mV) | vs - va (mV) | Tail current (nA) | o1 (V) | vg (V) |
|---|---|---|---|---|---|
| 1.10 | 408 | -80 | 1 | 0.63 | 0.006 |
| 1.20 | 534 | -0.8 | 5 | 0.64 | 0.007 |
| 1.30 | 667 | +18.5 | 22 | 0.67 | 0.007 |
| 1.34 | 716 | +26.1 | 47 | 0.57 | 0.021 |
| 1.40 | 598 | 0.0 | 209 | 0.52 | 0.208 |
| 1.62 (end) | 598.9 | -0.2 | 666 | 0.52 | 0.426 |

o1 stays above its regulated 0.52 V, so MN2 holds vg near ground and the mirror is fully on, with
M3 in triode (Vds 94 mV against a Vdsat of 163 mV at 1.20 V). The mirror then acts as a current
source degenerated from vdd, and Vref rises by 1.3 mV for each mV of supply. From 1.21 V vs is
above va, but the starved first stage does not pull o1 down until its tail current reaches 50 to
90 nA near 1.35 V. A DC sweep of the supply at ss shows no such excursion (Vref 594.5 to 598.9 mV
from 1.24 to 1.62 V, lower below), so it comes from the first stage's slew at a few tens of
nanoamperes and not from the loop's DC solution. The 10 ms ramp still shows 74 mV.

The folded amplifier below removed the slew excursion at every corner but tt, where the 1 ms ramp
still peaked 6.2 mV high at 1.2 V (limit 6 mV). This one is a DC effect. A DC sweep of the supply
at tt put the peak at 6.5 mV at 1.2 V, with M3 carrying 1.2% more than M1. Below about 1.3 V the
cascodes leave saturation, and MC1 and MC2, whose drains sit at va (0.686 V) against vref
(0.600 V) for MC3, hold the drains of M1 and M2 higher than M3's. M1 and M2 lose current first and
the loop pulls vg down, which M3 follows. Three attempts:

| Attempt | Peak above the final Vref, tt |
|---|---|
| Cascode-gate diode XMCB at W = 0.3 and 0.6 um (0.42 um) | 6.9 and 6.5 mV (DC sweep) |
| Mirror units at W = 20 um (10 um) | 6.9 mV (DC sweep) |
| MC3 at half width, W = 5 um | 0 at every corner (1 ms ramp), Vref at 1.8 V 0.67 mV lower |

The narrower MC3 needs more Vsg, so it holds d3 up with d1 and d2 and M3 leaves saturation with
M1 and M2. The half-width MC3 then cut PSRR at 1 kHz at sf from 79 dB to 50 dB, flat from 100 Hz
to 1 MHz. At sf, -40 C, the cascode gate vc sits at 0.115 V, MN3 is barely saturated and vc moves
by 27% of the supply ripple against vdd. Every mirror drain moves with it, and M3, with less Vsd
than M1 and M2, no longer cancels against them. Two sink sizes for MN3 (W = 8, L = 4 and W = 16,
L = 16) did not help (50.8 and 48.7 dB). MC3 was then sized between the two limits:

| MC3 width (um) | Peak above final Vref, 1 ms ramp, tt | PSRR at 1 kHz, sf |
|---|---|---|
| 10 | 6.2 mV | 79 dB |
| 8 | 3.7 mV | 61 dB |
| 7 | 2.1 mV (4.6 mV extracted) | 56 dB (58.5 dB extracted) |
| 6 | 0.7 mV (2.6 mV extracted) | 53 dB (54 dB extracted) |
| 5 | 0 (0.3 mV extracted) | 50 dB (50 dB extracted) |

The figures are on the schematic unless marked. The extracted core peaks higher than the
schematic, so MC3 is 6 um wide, which leaves margin on both rows. The other corners show no peak
at any of these widths.

## Supply rejection above the loop's bandwidth (design review R20, R29)

The landed amplifier held vg to vss above its dominant pole, so rejection fell below 40 dB near
3.7 kHz and to 21.8 to 25.0 dB near 400 kHz (psrr bench, worst from 10 Hz to 1 MHz), and a
100 mV supply step with 1 us edges moved Vref by 5.4 to 6.5 mV. The amplifier was redrawn as a
folded first stage on a PMOS load to vdd, with a PMOS second stage and an NMOS sink. These
failures came up on the way (schematic, psrr and loop benches):

- The first cut put 1.5 uA in the second stage. Its low gm left the loop at 33 degrees of phase
  margin at tt and 0 at ff. Raising the stage to 4.5 uA gave 50 to 72 degrees.
- Worst rejection at sf was 41.6 dB near 100 kHz. The tail had 0.12 V across it at sf, -40 C,
  where an L = 4 device's output resistance is low. An ideal current source in place of the tail
  gave 48.7 dB, so the tail was the path. The tail went to L = 8 and the pair to a higher W/L,
  and the worst rejection at sf rose to 48.8 dB.
- The op of the supply-step deck at ss stopped converging: gmin and source stepping failed and
  the op fell back on a transient op that sat 274 mV off, while vs - va still passed the loop
  check (the transient drifted by 274 mV before the step). The cause was not isolated. With the
  sizes that were kept, dynamic gmin stepping converges at every corner in the psrr, startup and
  supply-step decks, and the start-up decks also set nodesets.
- The systematic offset then still drifted from -35 uV at tt to -350 uV at fs, because the
  second-stage PMOS (L = 2) and the load (L = 10) had different thresholds, so o1 sat 57 mV above
  xa. Matching L (W = 36, L = 10) cut it to -130 uV but put 3 pF on o1, and the zero resistor
  then had to rise to 240 kOhm for 60 degrees at ff, which let vg float above 300 kHz and cut
  the worst rejection at sf to 42.4 dB.
- The offset under mismatch was 0.87 mV sigma against 0.49 mV for the landed amplifier (30
  samples at tt, review_mismatch). A device of the load's size (W = 4, L = 10) has 1.3 mV sigma of
  Vgs (40 samples), against 0.34 mV for a pair device.

The amplifier that was kept has a 3 uA tail, 2 uA sinks, a strong-inversion load of W = 2,
L = 20, a short second-stage PMOS near the load's density (o1 within 55 mV of xa), a 2 pF Miller
capacitor and the 120 kOhm zero resistor. Its offset is 0.5 mV sigma, its systematic offset below
30 uV at every corner, its phase margin 63 to 80 degrees and its worst rejection 50.1 to 54.5 dB.
The supply step moves Vref by 0.17 to 0.22 mV.

## Layout of the folded amplifier (design review R23)

The kit's latch-up rule holds every diffusion within 15 um of a contacted tap, which the long
sink stacks and the 60 um tail devices would break without extra taps. P-tap strips run beside every
NMOS stack, the second-stage sink is drawn as two parallel stacks of W = 24 um, and the two tail
devices are drawn apart. The amplifier cell grew from about 121 x 68 um to 230 x 84 um, mostly for
the 134 um row of the input pair with its dummies.

## Sampling switch of the loading benches (review_adc_vtemp)

The first sampling switch, 2 um NMOS and 4 um PMOS, left vtemp's 1 pF sample 15.9 mV short at
ss, because the switch itself had not settled in 0.5 us. A switch four times wider (8 and 16 um)
measures the source and not the switch.

## Loop gain below the start-up's release point (design review R18)

The review asks for the loop's phase margin from half to twice the nominal branch current. Below
about 0.85 times the start-up holds vg, so review_loop_current cannot reach half the current with
the start-up in place. A version of the bench opened the start-up after the nominal op and walked
the offset source in small steps, each op starting from the last (fs, schematic). With 5 mV steps
the first step fell to 7% of nominal with vs - va at 4 mV, and with 2 mV steps the walk had fallen
to 6% by 10 mV. The ops' gmin and source stepping failed and their transient fallback settled near
the zero-current point, which is a solution once the start-up is open. The bench was put back to its
landed form, with the start-up in place, from 0.85 to about 2 times the current
(doc/design_review.rst, R18).

## Mirror units for the non-PTAT budget (design review R27, R30)

The 40 um2 units left M3 0.46% sigma against M1 and M2 (review_mismatch, 30 samples at tt,
schematic). Three times the area as W = 30, L = 4 gave only 0.343%, because the wider unit runs at
a higher gm/ID and its degeneration resistors keep their own mismatch (about 0.2% of current a
branch by the kit's res_high_po terms). W = 15, L = 8 gave 0.297% and W = 10, L = 12 0.259%, but
the L = 12 units sat only 19 mV above saturation at ss, 1.62 V, -40 C, and M3 under 1 mV. W = 15,
L = 8 was kept. Its units had 90 mV at ss, so the cascode gate was moved. Widening the cascode-gate
diode raised vc, which raised the units' drains and took them to -37 mV (W = 0.7). Lengthening it
lowers vc. L = 11 balanced the mirror but pushed MN3, the sink of the vc branch, 7 mV below
saturation at sf. L = 10 leaves every unit and cascode at least 99.6 mV above saturation at ss,
sf, fs and ff, and MN3 10 mV at sf (review_margins, schematic).

## Resistor array rows (design review R37)

With three active rows the trim string first took columns whose free middle-row places summed
to an odd count, so no placement of R2A and R2B could balance about the centre. One string unit
was moved by a column. RM split one, two and one over the rows runs its ts and RM_2 nets across the
other groups at the row ends, and four metal2 tracks there were too few. A fifth track at the same
pitch fixed it, after a small test cell with the track, the row risers and the half-column links
passed DRC and LVS. By resistance R_low is mostly its main part, so 56% of R_low lies in the outer
rows against R2's 65%, where the landed array had none.

## Mirror as a Latin square (design review R37)

The first cut stacked each cascode finger on its unit finger with nothing joining the fingers of
one unit, so LVS saw four unit-and-cascode stacks that netgen cannot merge into one device. A
drain channel over each unit row joins them. A vdd line beside the left end dummy's gate strap
then ran 0.135 um from it (metal1 spacing, both DRC decks) and was moved 0.6 um out. The extra
wiring raised vg's wire capacitance from 51 to 99 fF against about 3 pF of gate, and the phase
margin at tt did not move (65.7 degrees, extracted).

## Test buffer at the crossings (design review R38)

With the pair's wells on its common source, the buffer read ve2 3.57 mV low at fs, 1.62 V, 125 C
with the passives low (port bench, extracted core), because the pair's source sat only 72 to 80 mV
above the drains that the NMOS load holds. The wells now go to vdd. The body effect lifts the
common source 0.29 V above ve2 there, and the error fell to 0.31 mV. The first stage's gain of
about 38 then left the offset between the output device's Vgs and the load's, which the swap of
channel 5 cannot cancel, and the 20-sample mean of channels 3 and 5 reached -199 uV against 300.
The pair was lengthened to L = 2 at the same W/L, which raises the gain to about 66 and brings the
worst sample to -98 uV (extracted). The cost is the tail's headroom with vtemp (0.86 V) selected
when cold: 0.12 V at ss and 0.074 V at sf, where the tail current falls from 1.70 to 1.45 uA. The
buffer still tracks within 0.1 mV there.

## Amplifier offset and drift (design review R34, R40)

The folded amplifier's offset drifted 90 uV sigma from -40 to 125 C (review_mismatch, 30 samples
at tt, schematic), with 506 uV sigma at 27 C. Its sinks ran at gm/ID 14, so their Vth mismatch
reached the input almost one for one, and the tail (L = 8) and the sink bias (L = 4) copied vt at
different lengths. The redesign went through these failures:
- A pair of three times the area at the landed W/L of 45 left the tail only 61 mV at sf, -40 C,
  where the pair's Vsg is about 0.69 V. The area was kept and W/L raised to 154. The tail's margin
  at sf and the pair's at fs, 125 C sum to about 250 mV whatever the W/L, which only sets the
  balance.
- Strong-inversion sinks (W = 4, four in series) needed the folding nodes at 0.47 to 0.70 V, far
  above what the pair leaves at fs. The combined library draws nfet_01v8 mismatch as a Vth shift
  alone, with no voff term, so a stack's share of the offset falls with its length and hardly with
  its inversion level. The sinks are four W = 40, L = 20 devices in series, in moderate inversion.
- With a 2 pF Miller capacitor the phase margin fell to 3 to 21 degrees. The larger pair's gate
  capacitance shorts va to vs above about 0.7 MHz, and a two-device L = 40 load moved the mirror
  pole to about 0.2 MHz. A single L = 20 load and 4.6 pF restored 61 to 87 degrees.
- A 30-unit zero resistor let the start-up at tt lock into a 10 MHz oscillation. Sixteen units
  are used.
- Start-up took 170 us at fs, and on a slow ramp vref ran 21 mV above final. The sink bias's large
  gate area lagged the tail, the fold overloaded, and the pair's channel charge drained only
  through the fold's spare current. XMBS became 1.5 tail units, XMN21 a single device, and the
  load current rose from 0.3 to 0.47 uA a side, which gives 1.8 mV and 109 us.
- Too little second-stage current, or too wide an XMP2, left o1 far from xa, so XMLB left
  saturation at fs and the systematic offset reached 142 uV. XMP2 is W = 3, L = 4 at 3.3 uA.
The result is 218 uV sigma of offset and 27.7 uV sigma of drift (the same run), with the
macro at 26.36 uA at tt. The larger pair and Miller capacitor also slow the recovery from a deep
dip: after a 10 us dip to 0.5 V at ff Vref now peaks 317.8 mV above its final value (86.6 mV with
the landed amplifier, startup_dip, schematic). The second stage's sink takes its bias from vt,
which follows the mirror current that the loop is correcting, so that positive feedback is left
for the brown-out fix (design review R36).

## Amplifier layout (design review R37)

The pair is drawn in two rows (D A B B A A B B A D over D B A A B B A A B D) on a well of its own,
the load and cascodes as two-row D A B D over D B A D, and the sink stacks in two mirrored
columns. A staggered lower cascode row first moved XMCA's centroid 2.5 um from XMCB's, and the
cells were put on shared x positions. A tail drain and the XMBS gate pad came 0.1 um apart on
metal2, which the script's own check stopped, and the lower supply row now shifts until no pins
share a column. The planted layout fault no longer applied to the new script and was rewritten as
the same slip. On the extracted core the loop keeps 67.2 degrees at tt and 54.7 at ff, 8 and 7
degrees below the schematic: the pair well's 1.37 pF on the tail costs about 2.5 degrees, its
gate-to-drain fringe and the load nodes most of the rest of the amplifier's 4 degrees, and the
other leaves about 4 degrees more.

## Extracted core after the amplifier and mirror changes (psrr_band, startup_overshoot, trim_yield)

The first sign-off run on the new core missed three rows of the project's own, each met on the
schematic:
- psrr_band: 38.4 dB at sf and 39.6 dB at ff, against 45.4 dB at sf on the schematic, in a valley
  at 250 to 450 kHz near the loop's unity gain. Deleting groups of extracted capacitors from the
  sf deck showed no single cause: vt's wiring, vg's, the resistor array's nets and the pair well's
  1.37 pF on the tail were each worth 1 to 2.5 dB, and all of them together the whole 7 dB. The
  schematic's margin was too small for the drawn core. A smaller Miller capacitor lost phase
  margin (35 degrees at 3.2 pF), and 20 zero-resistor units helped ff but cost sf. 7.2 pF with 16
  units gives at least 42.9 dB at every corner and 80 to 98 degrees of phase margin.
- startup_overshoot: 7.2 mV at tt on a 1 ms ramp, against 1.8 mV on the schematic. The drawn
  mirror's fingers (W = 3.75 a unit finger, 2.5 a cascode finger) sit in other model bins than the
  schematic's single devices, which moves the point where the cascodes of M1 and M2 leave
  saturation. The vref cascode was narrowed again, from W = 6 to 4.5, which gives 5.2 mV. W = 4
  gave 2.7 mV but left PSRR at 1 kHz at sf at 48.2 dB. Identical cascodes with the mirror held off
  at low supply remain the fix at the cause (design review R35).
- trim_yield: 28 of 30 dice, the same as the landed macro. The untrimmed spread had fallen only
  from 4.97 to 4.06 mV sigma on the extracted core. Over the 30 dice the slope after trim moved
  0.69 mV per mV of error before trim, more than the 0.55 of a constant error, and a further
  1.32 mV sigma of slope did not show at 27 C at all. 300 schematic samples showed the
  degeneration strings' own mismatch to be a large share of the mirror's: two parallel strings of
  twenty units a branch took M2 against M1 from 0.328 to 0.263% and Vref from 3.36 to 2.79 mV
  sigma. With them the row gives 30 of 30 and the spread before trim 3.3 mV sigma (dc bench, 30
  samples, extracted).

## Start-up detector at the cold crossings (startup_cold, startup_pulldown_off)

The detector's pull-up, two pfet_01v8 of W = 0.42, L = 8 in series with their gates on vss,
carried 0.36 to 1.18 uA over process, supply and temperature, where its comment said 20 nA. MS
(W = 1, L = 1) had to sink it, so it released vg at 0.51 to 0.75 V of sense, while the sense
voltage in operation is 0.74 to 0.76 V at every corner. At fs, 1.98 V, -40 C the pull-up won at
DC: det sat at 1.148 V and the pull-down took 52.7 uA from vg with the loop check still passed
(dc bench, signoff/cold.toml, extracted core). At -40 C with 1.98 V (tt, ss) and at fs, 1.62 V,
-40 C, the loop through MS, det, the pull-down, vg and the sense copy ran in a limit cycle near
7 MHz. The startup bench's 0.2 us step had integrated the cycle away. With a 10 ns step the
startup runs at those four crossings had not finished after 30 minutes, since the cycle holds
the step near a nanosecond. No sign-off corner put -40 C with 1.98 V.

Fix: MS is W = 4 and the pull-up is eight of the same devices in series. The pull-up carries 87 to
291 nA (170 nA at tt), and the release falls to 0.36 to 0.61 V of sense (review_startup_release at
the five corners' processes, 1.62 and 1.98 V, -40, 27 and 125 C). The operating sense voltage is
0.739 to 0.756 V over the same supplies and temperatures at the nine process and passives pairs of
benches/review/crossings.toml, so the release is at least 0.13 V below it, at 68 to 82% of the
branch current at -40 C and 49 to 64% at 125 C. There the pull-down carries at most 0.034 nA and det
sits below 3 mV (dc bench, extracted core, `make crossings`). The supply current at tt falls from
26.07 to 25.55 uA. The startup bench now limits its step to 10 ns and prints vtemp's error over the
run's last 50 us and the detector's last change of state, the dc bench prints the pull-down's
current, and signoff/cold.toml holds the four crossings. A pull-up of one W = 0.42, L = 1 device in
a scratch copy leaves the dc rows met at the five corners (2.2 nA at ff) and takes 29 to 46 uA at
the cold crossings with Vref 1.6 to 4.4% high and the loop check passed, and a W = 4, L = 0.5
pull-up fails the pull-down row at every corner.

Tried and not kept, all at fs, 1.62 V, -40 C and tt on the extracted core with a 10 ns step:
- Hysteresis, a second detector of three or eight times MS's width enabled by the inverted det.
  The detector still changed state every 0.5 to 0.8 us while the loop came up, and the start-up
  was slower (at fs, -40 C with eight times, Vref had not settled by 80 us).
- 0.3 or 1 pF on det. With 1 pF det sat in its linear region against the amplifier until 75 us
  and the pull-down stayed partly on, and with 0.3 pF a slow cycle still ran at 100 us.
- MS W = 2. Start-up within 10% of W = 4 (80.6 against 85.6 us at tt), with 0.1 V instead of
  0.13 V of margin at fs, 1.98 V, -40 C.

What stays: for the first 20 to 60 us after the ramp the amplifier's folding bias vnb charges its
80 pF of gate, and until it does the amplifier pulls vg up against the start-up. The detector then
toggles at about 3 MHz, 80 to 382 times, and stops for good 21 to 59 us after the ramp starts at
the five corners and the four crossings. The earlier detector did the same at tt (394 changes,
the last at 47 us). The start-up takes longer than with the earlier detector, 85.6 against 69.0
us to 1% at tt, because the current is released lower and vnb charges more slowly.

review_sag now runs on the extracted core with 1 us edges and a 10 ns step, and prints the
detector's changes. After a 100 us sag to 1.3 V Vref is within 1% in at most 34.6 us (ss) after
the supply returns. At sf the detector toggles through the sag while the supply sits at 1.3 V and
stops as it returns.

Over 30 mismatch samples at ss on the extracted core (startup bench, 10 ns step) every sample
starts and regulates. Vref is within 1% in 74.3 to 85.8 us, vtemp ends within 0.0003% of its op,
and the detector stops toggling 39.8 to 50.5 us after the ramp starts. The same run at fs and sf
was not made again with this detector.

The lower release also made ngspice's op harder to find. At ss, sample 1, the dc bench's gmin and
source stepping failed and the transient fallback stopped in the fight above (vs - va 47 mV), and
the sign-off run's supply_step deck did the same at sf (vs - va 47 mV). That deck gave its supply
as a PWL source alone, which source stepping cannot ramp. It now has a dc value as the other
supply-event decks have, and every deck that takes an op of the macro starts with det at 0 V
(benches/released.inc). All 30 dc samples at ss and the supply step at every corner then
regulate.

## Sign of the current return in the loop decks (phase_margin, buffer_phase_margin)

benches/loop.sp, benches/buffer.sp and review_loop_current took the current return as
-(1 - i) / i, with i the probe current from the driving side into the load. With the current
injected on the driving side, the return is (1 - i) / i. The extra sign leaves T right only where
the load side's impedance is far below the driving side's, and tian_loop_gain's own tests, which
fed it the returns directly, could not see it. On a loop of known gain with comparable impedances
(1 mS into 100 kOhm and 1 pF, inverted, through 10 kOhm into 50 kOhm and 10 pF, exact margin
12.6 degrees) the decks' arithmetic gave 154 degrees. tests/test_loop_decks.py now runs each
deck's own probe lines and arithmetic on that loop in ngspice and holds T to 1e-6 at every point.
With the sign corrected the reference loop has 70.9 degrees at ff and 80.9 at tt, where the decks
had read 80.3 and 89.8, and the buffer 77.5 degrees at worst (sf), where they had read 79.4.
Every margin in this file above this entry was read with the negated return.

## Figures from earlier circuits in the datasheet and README

The datasheet's and README's tables had been written before the amplifier, the mirror units, the
resistor array and the test buffer were redesigned. On the present netlists PSRR at 1 kHz at sf is
50.1 dB (53.9 in the tables), the worst in band 43.0 dB at sf near 500 kHz (45.8), the noise 89,
96 and 120 uV at tt, ff and sf (101, 111 and 128), the ramp's excursion 5.2 mV at tt (2.58), the
supply step 0.60 mV at sf (0.44) and the test port's tracking 0.24 mV at fs (1.83). The supply
rejection sentence claimed 45 dB over the band. The pin table let the ADC's 2 pF capacitor sample
vtemp, but 2 pF reset to 0 V and connected for 0.6 us through review_adc_vtemp's switch is still
72.5 mV low at ss when the switch opens (6.4 mV at fs, 1.8 mV at tt; review_adc_vtemp with
c_side=31.6, schematic). Every table and figure is now taken from the sign-off run of the present
circuit or from the run named beside it. The sign-off run after every op started with the start-up
released moved the 0.5 V dip's recovery at ss from 49.2 to 49.6 us.

The trim_reach row came off signoff/pending (see "Trim reach (screen)"), and the design review's
later work that carries a figure not yet built or met went onto it, each under its own key.

## Runs not made yet

Mismatch has been run at tt (dc, trim, port and the review_mismatch bench, the last at -40, 27 and
125 C in one run a sample), on the trim bench at ss and fs (`make yield`), and for the start-up at
ss with the present detector (at fs and sf only with the earlier one). The trim and start-up
mismatch runs are on the extracted core. review_mismatch reads devices by name, so it runs on the
schematic only. Mismatch has not been run on the supply-step,
ramp and dip benches. The production screen's model still draws the diodes' mismatch as a 27 C
shift and the amplifier's offset as a constant, so its TC yield is an estimate.

## vtemp sampling bench timed the switch's opening (review_adc_vtemp)

The bench gave the time after which vtemp stayed within 0.29 mV of its rest value, over a window
that ran on past the switch's opening. The opening gate edge kicks vtemp by about 0.85 mV at tt for
some 50 ns, so its "0.51 to 0.55 us" was the end of that kick, while the capacitor had settled
well before. The bench now reads vtemp and the capacitor at the instant the switch starts to open
and times the capacitor's settling only while it is connected, with the connection time
(t_connect, 0.6 us) and the capacitor's side (c_side, 1 pF) as parameters. At 0.5 us the 1 pF
sample does not settle at ss (0.72 mV low), and the run's post fails there.
