Design review
=============

The table keeps each fault found in the plan of sibvref before design work, with the fix that the
design carries and the test or run that covers it. Findings R1 to R10 came from the first review of
the plan, and S1 to S4 from a second reading of the plan and the specification. Runs marked
"outside CI" were made with ``make sweeps`` (``signoff sim`` on the schematic), and their results
are recorded in the last column.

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
       res_high_po, turns on its detector, at 66% to 79% of nominal over the corners.
     - ``startup`` row at every corner in CI. Outside CI, ``review_forced_vg`` at tt, ss and ff and
       -40, 27 and 125 C: the amplifier stops pushing the current up below 51% of nominal at
       worst (ss, -40 C) and the start-up holds to 78% there, so the margin is at least 27% of
       nominal, and it pulls under 0.06 nA at nominal. Outside CI, ``startup`` with 30 mismatch
       samples at tt, ss and ff: every sample settles, in 51.6 to 52.2 us at ss.
   * - R2
     - high
     - The noise budget took the amplifier's noise gain as m and counted M3 alone, so its own
       allocations added to about 170 uV.
     - Cout of 40 pF, and the amplifier's load made of long low-threshold devices whose flicker
       noise stays below the pair's.
     - ``noise`` row at every corner, with each block's and the largest devices' shares printed by
       ``benches/noise_shares.py``.
   * - R3
     - high
     - The NMOS second stage holds vg to vss above the dominant pole, so supply ripple reaches the
       mirror whole and only loop gain rejects it.
     - Loop gain of 59.1 to 64.0 dB at 1 kHz (Miller capacitor of 1.3 pF), tail devices of L = 4
       for the first stage's own supply rejection.
     - ``psrr`` row at every corner; ``loop`` prints ``gain_1k_db``.
   * - R4
     - high
     - At ss, 1.62 V, -40 C a pfet_01v8 mirror and a tail copied from a mirror unit run out of
       headroom, and the test buffer must still read vtemp at 0.86 V.
     - pfet_01v8_lvt mirror, wide weak-inversion tails with their own bias gate, input-pair wells on
       their sources, amplifier pair at 0.011 uA/um.
     - Outside CI, ``review_margins`` at ss/1.62/-40, ss/1.62/125, ff/1.98/125, ff/1.62/125 and
       ff/1.62/-40: every amplifier and mirror device keeps at least 125 mV of Vds above Vdsat.
       ``port_tracking`` row: the buffer follows all five channels within 0.4 mV at -40 and 125 C
       at every corner.
   * - R5
     - high
     - Trimming at 27 C leaves curvature, and M3's drain at 0.60 V against M1 and M2 following VBE
       adds a mirror error of about 30 ppm/C.
     - Cascoded mirror on one cascode gate, k = 20/41 chosen with the kit's pnp and resistor TC so
       that the trim lands near the lowest-box-TC curve.
     - ``tc`` row at every corner. Outside CI, ``review_mirror_ratio`` at ss/1.62 V:
       I(M3)/I(M1) is within 0.016% from -40 to 125 C.
   * - R6
     - medium
     - A planned step of 0.75% of R_low gives 2.2 to 2.7 mV at vref, so the nearest code can miss
       vref_typical by luck.
     - Trim shunt of three units across a 16-unit string, a step of about 0.5% of R_low.
     - ``trim`` prints every code's Vref; ``trim_step`` row holds the largest step to 1.8 mV at every
       corner (1.67 mV).
   * - R7
     - medium
     - With the loop's true gains the untrimmed 3-sigma spread is past the trim reach.
     - Not fixed. The amplifier pair is 270 um2 a device. Mirror units of 160 um2 brought the
       spread to 4.96%, but their gate load broke the start-up, so the units stay at 40 um2 and
       the spread is 8.5% at 3 sigma (about 50 mV), twice the trim reach of about 25 mV.
     - ``vref_spread`` stretch row with 30 samples in CI (missed). Both the spread and the trim
       reach stay open in signoff/pending, and the production screen that reports the share of
       parts outside the reach is not built yet.
   * - R8
     - medium
     - An M3 longer than M1 and M2 breaks the cancellation of the mirror's output conductance and
       costs PSRR.
     - M1 to M4 are identical units of one array.
     - ``psrr`` row at every corner.
   * - R9
     - low
     - The intrinsic temperature error is 1.9 C, not 1.5 C, because the branch current falls with
       Rref's TC.
     - Budget of 2.0 C intrinsic.
     - ``temp_error`` row at every corner (1.8 to 2.1 C).
   * - R10
     - high
     - A tree of small sense switches adds hundreds of kOhm inside the loop at ss, 1.62 V, -40 C.
     - One level of 16 wide transmission gates from a static decoder, 1.5 to 1.8 kOhm at ss,
       -40 C, with no pfet_01v8_lvt in any switch.
     - ``phase_margin_trim_ends`` row at ss with codes 0 and 15 (70 and 73 degrees); ``noise``
       prints the selector's share.
   * - S1
     - high
     - Production trim reads Vref through the test buffer, whose offset (about 2 mV sigma) can put
       a part outside ``vref_trimmed`` while the trim bench, reading vref directly, passes.
     - Code 5 selects vref with the buffer's input pair and load swapped, so that the mean of codes
       3 and 5 cancels the offset. The screen that uses that reading is not built yet.
     - ``port_tracking`` row reads code 5. The model's trim-and-screen is listed in signoff/pending.
   * - S2
     - high
     - Only leaf blocks are drawn and checked, so a swap of va and vs in the assembled core layout
       would pass every row.
     - Not built yet. The core is to be drawn as one cell sibvref_core in a configuration of kind
       analog, with DRC, LVS and the trim and noise benches on its extracted netlist.
     - Listed in signoff/pending (``core_layout``, ``core_extracted``).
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
     - Not built yet. The controller must fix the key, MSB-first order and the 8-bit field layout,
       and take a frame at the first clk edge with cs_n high, which the master must supply.
     - Listed in signoff/pending (``tac``).
