Design review
=============

The table keeps each fault found in the plan of sibvref, with the fix that the design carries and
the test or run that covers it. Findings R1 to R10 came from the first review of the plan, S1 to S4
from a second reading of the plan and the specification, R11 to R18 from the review of the first
cut, R19 to R33 from the review of the landed macro (see Review of the landed macro), and R34 to R42
from the review of the folded amplifier. The amplifier was redrawn for R20 and again for R34, so the
figures in R1 to R29 describe the circuit of their time unless a row gives a newer run. Rows in CI
run on the extracted core at the five corners. Runs marked "outside CI" were made with ``make
sweeps`` (``signoff sim`` on the schematic, its mismatch runs on the extracted core) or ``make
crossings`` (on the extracted core), and their results are recorded in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 35

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - R1
     - high
     - Below about half of the nominal branch current at -40 C both diodes are off, va and vs are
       each I R2 and the amplifier sees only its offset, so a start-up that lets go early can leave
       Vref near 0.1 V.
     - The start-up pulls vg low until the sense copy of the branch current, through 800 kOhm of
       res_high_po, turns on its detector, at 73% to 89% of nominal over the corners.
     - ``startup`` row at every corner in CI. Outside CI, ``review_forced_vg`` at tt, ss and ff and
       -40, 27 and 125 C: the amplifier stops pushing the current up below 51% of nominal at
       worst (-40 C) and the start-up holds to 88% at ss, -40 C, so the margin is at least 36.8%
       of nominal, and it pulls under 0.06 nA at nominal. Outside CI, ``startup`` with 30 mismatch
       samples at ss on the extracted core with the present detector (R43): every sample settles
       within 1% in 74.3 to 85.8 us. The same run at fs and sf was made only with the earlier
       detector.
   * - R2
     - high
     - The noise budget took the amplifier's noise gain as m and counted M3 alone, so its own
       allocations added to about 170 uV.
     - Cout of 40 pF, and the amplifier's load made of long low-threshold devices whose flicker
       noise stays below the pair's. The mirror's source degeneration also cuts the units' noise.
     - ``noise`` row at every corner (80 to 120 uV, extracted), with each block's and the largest
       devices' shares printed by ``benches/noise_shares.py``. On the extracted core the core's
       devices are counted together as one share.
   * - R3
     - high
     - The NMOS second stage holds vg to vss above the dominant pole, so supply ripple reaches the
       mirror whole and only loop gain rejects it.
     - Loop gain of 48.1 to 54.9 dB at 1 kHz. The mirror's degeneration lowers the loop gain and
       the supply's path into the mirror by the same factor, so PSRR holds. The Miller capacitor
       is 1.06 pF.
     - ``psrr`` row at every corner (50.1 to 71.7 dB, extracted); ``loop`` prints ``gain_1k_db``.
   * - R4
     - high
     - At ss, 1.62 V, -40 C a pfet_01v8 mirror and a tail copied from a mirror unit run out of
       headroom, and the test buffer must still read vtemp at 0.86 V.
     - pfet_01v8_lvt mirror, wide weak-inversion tails with their own bias gate, input-pair wells on
       their sources, and NMOS bias sinks in weak inversion.
     - Outside CI, ``review_margins`` at the same points (figures of the present amplifier under
       R34). ``port_tracking`` row: the buffer follows all five channels within 0.27 mV at -40 and
       125 C at every corner (extracted).
   * - R5
     - high
     - Trimming at 27 C leaves curvature, and M3's drain at 0.60 V against M1 and M2 following VBE
       adds a mirror error of about 30 ppm/C.
     - Cascoded mirror on one cascode gate, and k = 21/43 chosen with the kit's pnp and resistor
       TC so that the trim lands near the lowest-box-TC curve.
     - ``tc`` row at every corner (18.6 to 26.0 ppm/C, extracted). Outside CI,
       ``review_mirror_ratio`` at ss/1.62 V: I(M3)/I(M1) is within 0.019% from -40 to 125 C.
   * - R6
     - medium
     - A planned step of 0.75% of R_low gives 2.2 to 2.7 mV at vref, so the nearest code can miss
       vref_typical by luck.
     - A 24-unit string under two shunt units, a step of about 0.5% of R_low.
     - ``trim`` prints every code's Vref; ``trim_step`` row holds the largest step to 1.8 mV at
       every corner (1.62 mV).
   * - R7
     - medium
     - With the loop's true gains the untrimmed 3-sigma spread is past the trim reach.
     - Mirror units with 0.3 V of source degeneration and a larger amplifier pair, both enlarged
       again under R27 and R30. The spread is 1.6% at 3 sigma (3.2 mV sigma; dc, 30 samples at tt,
       extracted). The codes move Vref from 10.2 mV below code 7 to 12.5 mV above it (trim bench,
       tt), so the reach covers about 3.2 sigma above 600 mV and 3.9 sigma below.
     - ``vref_spread`` stretch row with 30 samples in CI (met). Outside CI, ``make screen``: 2 of
       2000 parts (0.1%) lie outside the reach.
   * - R8
     - medium
     - An M3 longer than M1 and M2 breaks the cancellation of the mirror's output conductance and
       costs PSRR.
     - M1 to M4 are identical units of one array, each on the same degeneration.
     - ``psrr`` row at every corner.
   * - R9
     - low
     - The intrinsic temperature error is 1.9 C, not 1.5 C, because the branch current falls with
       Rref's TC.
     - Budget of 2.0 C intrinsic.
     - ``temp_error`` row at every corner (2.09 to 2.26 C, extracted).
   * - R10
     - high
     - A tree of small sense switches adds hundreds of kOhm inside the loop at ss, 1.62 V, -40 C.
     - One level of 16 wide transmission gates from a static decoder, 1.5 to 1.8 kOhm at ss,
       -40 C, with no pfet_01v8_lvt in any switch.
     - ``phase_margin_trim_ends`` row at ss with codes 0 and 15 (95.0 and 91.9 degrees); ``noise``
       prints the selector's share.
   * - S1
     - high
     - Production trim reads Vref through the test buffer, whose offset (about 2 mV sigma) can put
       a part outside ``vref_trimmed`` while the trim bench, reading vref directly, passes.
     - Code 5 selects vref with the buffer's input pair and load swapped, so that the mean of codes
       3 and 5 cancels the offset. The production screen reads that mean.
     - ``port_tracking`` row reads code 5, and ``port_mean_error`` (see R15) bounds the mean under
       mismatch. Outside CI, ``make screen`` trims 2000 parts through the model from that mean.
   * - S2
     - high
     - Only leaf blocks are drawn and checked, so a swap of va and vs in the assembled core layout
       would pass every row.
     - The core is drawn as one cell, sibvref_core, with its four leaves as subcells, and
       signoff/core.toml holds it to zero DRC errors and an LVS match. Every row of
       signoff/sibvref.toml runs on its extracted netlist.
     - ``core`` configuration in CI, with the planted fault ``ea_inputs_swapped`` (va and vs
       swapped at the amplifier's pair in the layout script), which LVS catches.
   * - S3
     - medium
     - The port bench selected only channel 3, so a dead decoder, a stuck buffer or swapped
       channels would pass.
     - The port bench steps channels 3, 0, 1, 2, 4 and 5 and turns the port off again.
     - ``port_tracking`` (at most 3 mV) and ``port_off`` (at most 1 mV on 100 kOhm) rows at -40 and
       125 C at every corner.
   * - S4
     - medium
     - The serial protocol leaves the frame end and the bit positions open, so a frame that ends
       with cs_n rising and no further clk edge never takes effect.
     - sibvref_tac takes the key 16'hA53C MSB first and the command {tp_en, tp_sel, 4'b0000}, and
       a frame ends at the first rising clk edge with cs_n high. The datasheet tells the tester
       to keep clk running while it talks to the port.
     - ``logic_bench`` row: the Icarus testbench compares the controller with its own model of the
       protocol over directed cases and 2000 random frames (0 failures), and ``logic_reset`` (0
       unknown outputs). The planted fault ``tac_key_15_bits`` is caught by ``logic_bench``.
   * - R11
     - high
     - At fs, 1.62 V, 125 C the amplifier's input pair sat about 0.1 V from triode (va 0.50 V, the
       pair's threshold 0.11 V), and Vref fell 17 mV between 75 and 125 C (box TC 171 ppm/C).
     - fs and sf are corners of the sign-off. The pair is W = 160, L = 7 (W/L 23), which raises its
       Vsg at fs while leaving the tail its headroom at ss, and the load (W = 32, L = 16) sits in
       deep weak inversion, so the pair's drains stay low at 125 C.
     - Every row at five corners in CI (box TC 26.0 ppm/C at fs, extracted). Outside CI,
       ``review_margins`` at fs and sf (see R4): the pair keeps 107 mV at fs.
   * - R12
     - high
     - The trim bench's operating point at sf, 1.62 V, 0 C converged after gmin stepping to a
       false Vref of 490 mV, which a start-up transient does not reach.
     - Every operating-point bench checks that vs - va is within 5 mV and that va is above 0.3 V.
       A point of the macro with no current has vs and va both near 0 V and equal, so the
       difference alone would pass it. The trim bench redoes a point that fails from a 10 us
       supply ramp (300 us transient) and fails if the loop still does not regulate; the plain
       decks stop with an error.
     - ``tests/test_measure.py`` on two operating points recorded at sf, 1.62 V, 0 C
       (``tests/cases/operating_points_sf_0c.txt``): the regulating point passes and the
       zero-current point, reached with the start-up left out, fails. The check runs in every
       ``trim``, ``dc``, ``noise``, ``psrr``, ``loop``, ``buffer`` and ``port`` run in CI. The
       false point of the first cut did not recur at sf in this design, so the trim bench's
       restart path has not fired in CI. It was run once at tt in a scratch copy that sent code 7
       and the -40 and 125 C points through it: the restarted points equal the operating points
       to six digits.
   * - R13
     - high
     - Trim moves only the PTAT term, so a constant or gain error before trim is trimmed out by a
       slope of about 5.6 ppm/C per mV. The first cut carried about 12 mV of it (M3 against M1
       and M2, and the amplifier's offset), and its code range was lopsided about the nominal
       pick (-13.6 and +9.8 mV).
     - Mirror degeneration of 0.3 V (M3 against M1 and M2 at 0.40% sigma, 2.4 mV at vref) and an
       amplifier offset of 0.49 mV sigma (2.9 mV at vref). With Rref against R2 (about 0.5 mV) the
       non-PTAT error is about 3.8 mV at 1 sigma, 0.3 mV over the plan's budget of 3.5 mV. Rref of
       21 units, R2 of 43 and the 24-unit trim string put the nominal pick at code 7 with k within
       0.12% of the first cut's.
     - Outside CI, ``review_mismatch`` with 30 samples at tt: offset 0.49 mV sigma, M3 against M1
       and M2 0.40%, Vref at code 7 4.8 mV sigma. Outside CI, ``trim`` with 30 samples at tt:
       every sample is trimmed inside 598.5 to 601.5 mV (599.3 to 600.7 mV) and 60 ppm/C (at most
       56.5, mean 32.4 ppm/C), with a temperature error of at most 2.56 C, at codes 1 to 12.
   * - R14
     - high
     - dVBE of one unit against eight exceeds VT ln 8 by 0.5 to 1 mV in the kit, which the model's
       m VT ln 8 would turn into 2.3 to 4.6 mV at vref.
     - The model bench measures VBE of Q1 and the eight Q2 units against current at each
       temperature and solves the loop for the diode currents. The excess of dVBE over VT ln 8 at
       the operating currents is 0.55, 0.74 and 1.16 mV at -40, 27 and 125 C. The offset enters
       with k + m (5.36), and with the diode currents moving its whole gain is 5.86.
     - ``model_agreement`` row at tt: 138 uV worst from -40 to 125 C against the extracted macro.
       The first model left out the leakage that the tap selector draws from the taps at 125 C and
       missed by 1.1 mV there (doc/notes.md); the leakage is now measured and modelled.
   * - R15
     - medium
     - The mean of channels 3 and 5 cancels the buffer's random offset but not its gain error or
       the systematic offset of its output stage, so a reading 0.85 mV high picks a code whose
       true Vref is 598.45 mV.
     - The row ``port_mean_error`` bounds the mean to 0.3 mV at 27 C over 20 mismatch samples at
       tt. The screen measures the buffer's systematic offset (-34 uV), gain error (-0.075%) and
       the spread of the mean (46 uV sigma) in a block testbench and adds them to every reading.
     - ``port_mean_error`` row: at most 129 uV over 20 samples (extracted). Outside CI, ``make
       screen``: 2.65% of 2000 parts pick another code than an exact reading would, and all land
       inside 598.5 to 601.5 mV.
   * - R16
     - medium
     - The sequence reset, key, 8'hB0, key, 8'hD0 locks the controller at the second key, and a
       tester that stops clk with cs_n high never ends a frame.
     - A correct key while unlocked changes nothing, and clk runs freely while the tester talks to
       the port.
     - ``logic_bench`` row: the testbench runs both sequences, including clk stopped with cs_n high
       right after the last bit. The screen also sends key, 8'hB0, key, 8'hD0 to its own model of
       the protocol for every part. The mixed-signal rows ``controller_port`` and
       ``controller_locked`` run the controller in Icarus through d_cosim on the transistor macro
       at tt: a wrong key leaves tp_out at 1 uV, and after the key and 8'hB0 tp_out follows vref
       within 0.029 mV.
   * - R17
     - medium
     - A planted fault inside the drawn core cannot move a figure of the model, since the model's
       block benches measure the faulty block too.
     - The model takes each code's tap from the resistor array's design, not from a measurement.
       The planted fault ``trim3_inverted`` inverts trim3 in the decoder's script and netlist.
     - ``trim3_inverted`` in CI: the model picks code 7, the macro senses tap 15 there and sits
       16.6 mV away, so ``model_agreement`` fails.
   * - R18
     - medium
     - With 160 um2 mirror units the loop oscillated in a large-signal cycle at currents above
       nominal, which the start-up's overshoot passes through, while the phase margin at nominal
       current looked sound.
     - The mirror's units grew to 120 um2 for R27, with the degeneration lowering the loop's gain
       at every current and a 7.2 pF Miller capacitor for the larger gate load.
     - Outside CI, ``review_loop_current``: a DC source in series with the amplifier's vs input
       moves the closed loop to other branch currents. On the extracted core with the probe
       arithmetic of R44 the phase margin is 74.4 to 90.9 degrees at ss from 0.85 to 1.64 times
       the nominal current, 51.9 to 71.3 degrees at ff from 0.69 to 1.94 times and 68.3 to 97.5
       degrees at fs from 0.69 to 1.67 times. At ss the loop stops regulating near 1.9 times,
       where Vref would pass 1 V, and at 0.69 times the start-up still pulls vg, so the loop gain
       stays below unity. Below the start-up's release the current is a state of the start-up,
       which the 30-sample start-up runs cover (R1). Outside CI,
       ``review_pulldown`` (schematic): with the amplifier driven to its full pull-up on vg, the
       start-up's pull-down still holds vg at 37 to 140 mV at the five corners (29 to 59 uA drawn
       in all), so the mirror is fully on.

Review of the landed macro
--------------------------

Findings R19 to R24 and R29 came from the review of the landed macro, tried as its ADC and its
integrator would use it, and from a review of the revised plan. Figures marked extracted come from
``signoff run signoff/sibvref.toml`` on the drawn core. The others are outside CI, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 35

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - R19
     - high
     - vref has a source impedance of about 210 kOhm with 40 pF, and a 2 pF sample took 26 to
       29 mV from it, while the datasheet told the integrator to load vref with the ADC's
       reference input.
     - vref is for high-impedance inputs only, and the datasheet says so with the droop of one
       sample. The ADC reference buffer (R32, R33) is later work.
     - Outside CI, ``review_adc_vref`` at five corners: a 2 pF MIM capacitor reset to 0 V and
       connected for 0.5 us through a kit transmission gate takes 27.8 to 28.4 mV at the first
       sample, 132 to 167 mV after ten at 1 MS/s and 153 to 227 mV at a steady 1 MS/s. vref
       recovers to 0.1 mV in 36 to 65 us. ``review_adc_vtemp``: 1 pF connected to vtemp for 0.6 us
       is within 0.29 mV 0.30 to 0.54 us after the switch closes and at most 0.06 mV low as it
       opens. For 0.5 us it is 0.72 mV low at ss, and 2 pF for 0.6 us is 72.5 mV low at ss.
   * - R20
     - high
     - The amplifier held vg to vss above its dominant pole, so rejection fell below 40 dB at
       3.7 kHz and to 21.8 to 25.0 dB near 400 kHz, and a 100 mV supply step moved Vref by 5.4 to
       6.5 mV.
     - The amplifier is folded: a PMOS pair into NMOS sinks and cascodes, a PMOS load to vdd, a
       PMOS second stage with an NMOS sink, and the Miller capacitor (2 pF, 120 kOhm) from vg to
       the first stage's output. vg then follows vdd at every frequency.
     - ``psrr_band`` (worst from 10 Hz to 1 MHz, at least 40 dB) and ``supply_step`` (100 mV with
       1 us edges, port off, at most 1 mV) at every corner: 43.0 to 49.6 dB and 0.33 to 0.60 mV,
       extracted. The landed amplifier, put back in a scratch copy, fails both rows at every
       corner on the schematic (21.8 to 25.0 dB, 5.4 to 6.5 mV). The noise row (at most 120 uV,
       sf), the phase-margin rows (at least 70.9 degrees, ff) and the start-up rows are met, and
       the R18 runs were repeated.
   * - R21
     - high
     - The startup bench could not see a dead start-up: the 10 us ramp couples enough charge to
       start the core, so the planted start-up fault passed at tt.
     - The start-up benches also ramp vdd over 1 ms and dip it to 0.5 V and 1.0 V for 10 us, and
       each run ends with the loop check and Vref against its op. A 10 ms ramp and a 100 us sag
       to 1.3 V run in ``make sweeps``.
     - ``startup_slow_ramp`` (0 us after the ramp at every corner) and ``startup_dip`` (at most
       49.6 us, ss) rows, extracted. The planted fault ``startup_pullup`` now points at
       ``startup_slow_ramp`` and fails it at every corner (300.9 to 301.6 us). Applied to a
       scratch copy with the earlier start-up detector, the same fault also failed
       ``startup_dip`` at both levels at every corner (300.1 to 300.3 us, schematic).
   * - R22
     - medium
     - While vdd rose through 1.2 to 1.4 V, Vref ran up to 114 mV above its final value at ss on a
       1 ms ramp. The cause was the first stage's slew with a starved tail (design notes).
     - The folded amplifier removed the slew excursion. A DC excursion of 6.5 mV at 1.2 V (tt)
       remained, from the cascodes of M1 and M2 leaving saturation before M3's, and MC3 was cut to
       60% of their width, which trades PSRR at 1 kHz at sf (50.1 dB, extracted) against the
       excursion. The datasheet gives the supply above which Vref is valid.
     - ``startup_overshoot`` (at most 6 mV on the 1 ms ramp) at every corner: 5.21 mV at tt and 0
       elsewhere, extracted. With the landed amplifier the row read 49.1, 122.2, 0.8, 1.0 and
       57.6 mV at tt, ss, ff, fs and sf (schematic), so it fails only at the cold corners and tt,
       where the excursion occurs. The 0.5 V dip is not bounded: after it Vref runs up to 197 mV
       high at ff (startup_dip, 3 us edges, extracted), and the datasheet says so.
   * - R23
     - medium
     - The pair was drawn A B B A with no dummies, the va-side gates 1.035 um from the n-well edge
       and the vs-side gates 16 um or more.
     - Every matched group is drawn with dummies at both ends (the pair D A B B A D) and every gate
       sits at least 3 um from any n-well edge, at equal distances within its group.
     - ``make layout`` prints each group's centroids and smallest gate-to-well distance: pair,
       mirror units and cascodes 3.000 um, first-stage load 3.290 um, folding cascodes 5.180 um,
       folding sinks 5.035 um, every group's members on one centroid (MC3, at 60% width, 1.0 um
       above the other cascodes). ``signoff run signoff/core.toml``: DRC clean, LVS match.
   * - R24
     - medium
     - Rref was not interleaved with R2 or R_low, its centroid 33 um from R2's, with one end dummy
       in each row.
     - Rref is spread through all three rows, R2A and R2B interleaved in the outer rows, R_low in
       the middle, and two dummy columns at each end of every row.
     - ``make layout`` prints R2A, R2B, Rref, R_low, RM and the shunt on one centroid
       (55.345, 38.040 um). DRC and LVS of the core.
   * - R29
     - high
     - A capacitor from vg to vdd deepens the rejection valley, because its current and the loop's
       correction are in antiphase.
     - No such capacitor. The amplifier's output is referred to vdd (R20).
     - ``psrr_band`` at every corner, extracted (43.0 dB at worst, sf).

Review of the folded amplifier
------------------------------

Findings R34 to R42 came from the review of the macro with the folded amplifier, run as its
integrator would run it and over mismatch samples of the extracted core. R27 and R30, the yield
after trim, are closed here with them. R35, R36, R41 and R42 are later work (see below).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 35

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - R27
     - high
     - One die in ten failed after trim: 54 of 60 extracted dice at tt met the Vref window, 60
       ppm/C and 3 C together, and the untrimmed spread was 5.0 mV sigma, about twice the
       non-PTAT budget.
     - Mirror units of 120 um2 (W = 15, L = 8), each degenerated by two parallel strings of twenty
       resistor units, an amplifier pair of 4160 um2 a device with an offset that no longer
       drifts (R34), and a resistor array with the same share of every resistor in each row
       (R37).
     - ``trim_yield`` row in CI (the trim bench's pass figure over 30 samples at tt, mean at least
       0.96): 30 of 30, extracted. The landed macro, with only the pass figure added, gives 28 of 30
       and fails it. Outside CI, ``make yield``: 60 of 60 dice at tt and 20 of 20 at ss and at fs
       pass, with TC after trim at most 50.1, 51.0 and 52.3 ppm/C (mean 27.3 and sigma 8.4 ppm/C at
       tt, against 35.6 and 13.7 for the landed macro's 30 dice). The dice are listed in `Trim under
       mismatch`_.
   * - R30
     - high
     - A non-PTAT budget of 3.0 mV leaves about 1% of dice above 60 ppm/C, and degeneration alone
       cannot reach a lower one.
     - Budget 2.5 mV, with rejection no longer resting on loop gain (R29), then larger mirror
       units and pair, and a Miller capacitor for the larger gate loads.
     - Outside CI, ``review_mismatch`` (30 samples at tt, schematic): Vref 2.68 mV sigma, the
       amplifier's offset 238 uV, M3 against M1 and M2 0.228% and M2 against M1 0.256%. Over 300
       schematic samples the doubled degeneration strings took M2 against M1 from 0.328 to 0.263%
       and Vref from 3.36 to 2.79 mV sigma. The spread before trim is 2.97 mV sigma over the 60
       extracted dice at tt (3.49 and 3.25 mV at ss and fs) and 3.11 mV by the model's own terms
       (model bench at tt), against the 2.5 mV budget and 5.0 mV before. The budget is not reached,
       and the yield aim is met with room. A slope of about 1.3 mV sigma across -40 to 125 C remains
       that a 27 C reading cannot see (the kit's pnp mismatch, R25). The screen on vs - va is later
       work (R26).
   * - R34
     - high
     - The folded amplifier's offset drifted 88 uV sigma from -40 to 125 C, 5.2 ppm/C at vref for
       each sigma, because its sinks ran near weak inversion and the tail (L = 8) and the sink
       bias (L = 4) copied vt at different lengths.
     - The tail and the sink bias are one device type at L = 8, so the folding ratio is a width
       ratio. The pair takes 1.5 uA a side of the fold's 1.97 uA, the load 0.47 uA. The sinks are
       four L = 20 devices in series, in moderate inversion. The combined library draws nfet_01v8
       mismatch as a Vth shift alone, with no voff term, so a stack's share of the offset falls
       with its length rather than with its inversion level. The pair is 3.7 times the landed
       area at W/L 154, which keeps the tail's headroom at sf and the pair's at fs. The larger
       gate loads need a 7.2 pF Miller capacitor.
     - Outside CI, ``review_mismatch`` at -40, 27 and 125 C with 30 samples at tt, schematic (each
       sample prints its own drift): the offset drifts 30.7 uV sigma from -40 to 125 C (limit 40,
       90.3 uV before) with 238 uV sigma at 27 C (506 uV before). The noise row at sf falls from 128
       to 120 uV (extracted). ``review_margins`` (schematic): every device but the lower three of
       each sink stack, which run in triode inside their stack, keeps at least 79 mV of Vds above
       Vdsat at ss, ss at 125 C, ff, ff at 1.62 V and at 1.62 V, -40 C, fs and sf, except the narrow
       vref cascode MC3 (61 mV at ff, 1.62 V), the tail diode MT (55 mV at fs) and the cascode-gate
       sink MN3 (10 mV at sf). ``review_loop_current``: see R18. ``startup`` over 30 samples: see
       R1.
   * - R37
     - medium
     - R2A and R2B sat in the resistor array's outer rows and R_low in its middle row, with no
       dummy row above or below, and the pair's A side was 7.7 um from its well's end where the B
       side was 30 um.
     - Dummy rows above and below the array, and each matched resistor with the same share of its
       units in each active row (R2A and R2B 14, 15 and 14, Rref 7, R_low 10). The mirror is a 4
       by 4 Latin square of unit fingers, the amplifier's pair, load and cascodes are two-row
       arrangements, and its sink stacks two mirrored columns, so that every member of a matched
       group has a gate at each end position.
     - ``make layout`` prints each resistor's units per row, each group's centroid, and each
       member's nearest-gate distance to the well edge in x and y, and stops where members differ
       by more than 1 um. Every group now prints a spread of 0.000 um in x and y, and every
       centroid of the resistor array lies on Rref's. DRC and LVS (673 devices) pass in
       ``signoff/core.toml``. By resistance R_low is mostly its main part (four units split one,
       two and one), so 56% of R_low lies in the outer rows against 65% of R2.
   * - R38
     - medium
     - At fs, 1.62 V, passives low, 125 C the test port read ve2 3.60 mV off, because the buffer's
       pair sat 72 to 80 mV above the drains that its NMOS load holds.
     - The pair's wells go to vdd. The body effect lifts the common source 0.29 V above ve2 there,
       and the pair is lengthened to L = 2 at the same W/L for a first-stage gain of about 66,
       which keeps the mean of channels 3 and 5 within its row.
     - ``port_tracking_crossing`` in CI (``signoff/crossing.toml``, corner fs with the passives
       low): 0.16 mV against at most 3. The landed buffer in a scratch copy of the present macro
       gives 3.46 mV and fails it. The cost is the tail's headroom when cold with vtemp (0.86 V)
       selected: 0.12 V at ss and 0.074 V at sf, where the tail current falls from 1.70 to
       1.45 uA and the buffer still tracks within 0.1 mV (port bench, schematic).
   * - R39
     - low
     - The supply current was judged at tt alone, while every crossing with the passives low
       draws more, and the reference buffer's bias will add about 1 uA.
     - The datasheet gives the supply current over process, passives, supply and temperature,
       with its maximum. The tt row keeps 25.6 + 1 uA against 30 uA, 3.4 uA of margin.
     - ``supply_current`` row at tt: 25.55 uA, extracted. Outside CI, ``make crossings`` runs the
       dc bench at 1.62 and 1.98 V and -40, 27 and 125 C at the five corners and the four
       passives crossings: 21.3 to 31.4 uA, the largest at ss with the passives low, 1.98 V,
       -40 C. The op current agrees with the startup bench's within 0.01 uA at the five corners.
   * - R40
     - low
     - The amplifier's comments stated currents about 1.5 times its operating point, and the
       start-up's comment a 6 uA pull-up that the PMOS second stage far exceeds.
     - Every comment's current comes from an operating point at tt of the present circuit, and
       the start-up's from ``review_pulldown``.
     - Reading ip/ against an operating point at tt (schematic): pair 1.51 uA a side, sinks
       1.97 uA, load and cascodes 0.47 uA, second stage 3.31 uA, macro 26.36 uA.
       ``review_pulldown``: see R18.

Later work
----------

These findings of the same reviews are left to later changes, each with its rule. Those with a
figure not yet built or met stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Id
     - Rule
   * - R25
     - The model characterises each diode's mismatch at every temperature of the sweep, and its
       spread of TC after trim is compared with a transistor trim Monte Carlo.
   * - R26
     - The trim procedure accepts or rejects each part: the pick returns the code, the corrected
       residual and whether the target lies inside the reach, and the screen reports shipped,
       rejected and escaped parts.
   * - R28
     - Block mismatch runs are made at 27 C, each buffer instance of the reading's testbench is
       biased on its own, and the known reading error is subtracted.
   * - R31
     - The mean of channels 3 and 5 stays within 0.1 mV of the tt correction at every corner, and
       the screen counts false rejects as well as escapes.
   * - R32
     - The ADC reference buffer's droop row fixes its loop transconductance, and its stability
       holds at full load and over the capacitor's range.
   * - R33
     - The ADC reference buffer is a macro of its own, biased from sibvref's ibias port.
   * - R35
     - MC1 to MC4 are identical, and the ramp excursion is removed at its cause, by holding the
       mirror off until every cascode can saturate or by a cascode bias that lets all four leave
       together. Until then MC3 stays narrow (W = 4.5), which holds the 1 ms ramp excursion to
       5.2 mV at tt and costs PSRR at 1 kHz at sf (50.1 dB) and a small tilt.
   * - R36
     - The second stage's sink takes its bias from a branch that does not follow the current that
       the loop is correcting, and a row bounds the excursion after dips to 0.5, 0.8 and 1.0 V to
       6 mV. With the present amplifier Vref runs 197 mV above its final value after the 0.5 V dip
       at ff (86.6 mV with the landed amplifier, 317.8 mV with a 4.6 pF Miller capacitor).
   * - R41
     - The mean of vref under 50 mV of 10 MHz supply ripple moves by at most 0.29 mV.
   * - R42
     - The dip and ramp rows and the datasheet state settling to 0.29 mV beside 1%.

Review of the start-up at the cold crossings
--------------------------------------------

R43 came from runs of the whole macro at -40 C with the high supply and with fs transistors, with
the start-up bench's step cut to 10 ns.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 35

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - R43
     - high
     - At 1.98 V and -40 C, or fs cold, the start-up released near operation, cycling at 7 MHz or
       holding 52.7 uA on vg.
     - Release 0.13 V lower: weaker pull-up, wider detector.
     - startup and dc rows, ``signoff/cold.toml``.

Review of the loop benches
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 35

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - R44
     - high
     - The loop decks negated Tian's current return: 80.3 degrees for 70.9 at ff, 154 for a known
       12.6.
     - Sign corrected. Earlier margins in this file used the negated return.
     - ``tests/test_loop_decks.py`` on a known loop.

Crossings
---------

``make crossings`` ran the dc, loop, buffer, port, startup, psrr, supply_step and startup_ramp
benches once, outside CI, at ss with the passives low (1.62 V, -40 C) and at ff with the passives
high (1.62 V, 125 C), on the extracted core with the folded amplifier. Phase margin is 60.7 and
66.2 degrees (62.1 at the trim ends), buffer phase margin 80.8 and 85.0 degrees, start-up in 38.4
and 72.3 us, PSRR at 1 kHz 72.8 and 69.7 dB and at worst 46.1 and 49.4 dB, the supply step 0.37
and 0.31 mV, port shift up to 125 uV, tracking within 0.66 mV, and the untrimmed spread 3.2% at 3
sigma. Two rows that the specification sets at tt alone are missed there: the supply current at
ss with the passives low is 31.0 uA, and the mean of channels 3 and 5 at 27 C is -371 uV in the
worst of 20 samples at ff with the passives high (12 of the 40 samples of both crossings
outside 300 uV). The second is
the reading correction at each corner's process and supply, later work (R31).

Production screen
-----------------

``make screen`` (``signoff sim signoff/sibvref.toml screen --corner tt``, outside CI) builds the
model from its block testbenches at tt, draws 2000 parts from the blocks' mismatch (block seeds 7
and 11, population seed 5), and runs the tester's procedure on each: the key and 8'hB0, a reading
of every code on channel 3, the key again and 8'hD0, a reading of every code on channel 5, and the
tap pick on the mean. The readings carry the buffer's systematic offset (-34 uV), gain error
(-0.075%) and mismatch (46 uV sigma on the mean, 1.34 mV on the half-difference, which cancels).

.. list-table::
   :header-rows: 1

   * - Result
     - Parts of 2000
   * - Trimmed Vref inside 598.5 to 601.5 mV
     - 2000
   * - TC after trim at most 60 ppm/C (worst 71.4)
     - 1994 (99.7%)
   * - Temperature error at most 3 C (worst 2.51 C)
     - 2000
   * - All three
     - 1994 (99.7%)
   * - Outside the trim reach
     - 2 (0.1%)
   * - Another code than an exact reading would pick
     - 53 (2.65%)

The six parts that miss 60 ppm/C were trimmed to code 0 or 14. They carry a large non-PTAT error,
which the trim turns into slope, and one of them also lies outside the reach. The trim bench's 30
transistor samples (below) all pass. At the screen's yield of 99.7%, 30 passes in 30 has a chance of
about 91%. The codes reach dice from 10.2 mV above 600 mV to 12.5 mV below, about 3.2 and 3.9
sigma of the 3.2 mV untrimmed spread (dc, extracted), so the reach meets the plan's 3 sigma on each
side.

Trim under mismatch
-------------------

``make yield`` (outside CI) runs the trim bench on the extracted core over 60 mismatch samples at
tt and 20 at ss and at fs, with ``signoff sim signoff/sibvref.toml trim --corner C --samples N``,
and ``benches/review/yield_table.py`` writes the tables below from its runs. Vref at code 7 is the
reading before trim. A die passes when its trimmed Vref lies in 598.5 to 601.5 mV and it meets
60 ppm/C and 3 C together. The first 30 samples at tt are the ones that the ``trim_yield`` row
runs in CI.

.. include:: yield.rst

