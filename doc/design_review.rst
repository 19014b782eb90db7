Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the specification and
the plan, worked concrete cases through them and simulated nothing. A second reading of the plan
added cases C1 to C3, a review of the first cut, which reran it and tried one change on a copy,
added R9 to R12, a review of the finished channel added R13 to R19, and a review of the plan
beyond the specification added R20 to R24, and a review of the repaired channel and of the
drawing plan added R25 to R31. The table keeps each finding, its severity, what was
done and the run or test that now covers it. Figures come from ``signoff run
signoff/channel.toml``, in the CI run of commit f4b706d for R13 to R20 and in ``make test`` on
commit dbdf849 for R21, R23 and R24, with trim_dac extracted from its layout and the other blocks
as schematics, for R18, R19, R22, R27 and R29 from ``signoff run`` of channel.toml,
trim_dac.toml and range_bias.toml on commit d17817b, with trim_dac and range_bias extracted, and
for R25, R26, R28, R30 and R31 from the CI run of commit 3089ffb, with all five blocks extracted,
unless the last column names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - At slow_cold with the line at 1.02 V the NMOS half of the test-side gate is off. A long
       PMOS would then need 0.44 V of overdrive, ITRIM would climb toward VDD and the line current
       collapse.
     - serious
     - Test-side PMOS 4/0.5 (short and wide). At slow_cold, high range, code 31 it runs in weak
       inversion (overdrive -0.02 V) with 106 mV across it, the MSB unit keeps 0.45 V of VSD and
       the line error is 0.09% of full scale. A first cut at 2/0.5 had 121 mV across it.
     - testline prints ``itrim_minus_tline_*_mv``, ``test_gate_overdrive_*_v`` and the MSB unit's
       VSD in both modes at every corner. At the crossing ff, 70 C, 1.62 V (``make crossings``,
       extracted array) the PMOS has 23 mV across it, the MSB unit keeps 0.29 V of VSD in circuit
       and 0.54 V in test mode, and the line error is 0.73% of full scale.
   * - R2
     - A fine DC sweep per code would take 2.5 to 5 min a run and 35 to 65 min of CI.
     - serious
     - Thresholds by bisection to 20 uV inside one ngspice session (``measure/linearity.py``).
       With the folded units each operating point from scratch grew costly, so the search now
       runs a coarse DC sweep of INP over a narrow bracket and a fine one at 20 uV across the
       crossing, each point starting from the last (``measure/fixture.py``).
     - CI wall time and the longest bench's time are in the README's results.
   * - R3
     - X at trip sits near VDD - 1 V with pfet_01v8, squeezing M2 and the tail at slow_cold.
     - minor
     - Mirror load and output PMOS are pfet_01v8_lvt at an inversion coefficient near 1, which
       lifts X to about VDD - 0.5 V. At slow_cold M2 then has 0.67 V to spare and a tail unit
       0.11 V. The price is DAC headroom at fast_hot, where the MSB unit keeps 0.31 V of VSD.
     - transfer prints ``m2_headroom_*`` and ``tail_headroom_*`` (VDS - VDSAT) at codes 0 and 31
       at every corner; disc_block prints the same for the block alone. testline prints the MSB
       unit's VSD in circuit and in test mode.
   * - R4
     - Full scale of 0.60 uA would be above 0.4 of a tail that runs a few percent low.
     - minor
     - IREF is 0.30 uA, so full scale is 0.58 uA. The tail still ran 3 to 7% low with 20 units,
       so it has 22 units and full scale is 0.36 to 0.37 of it.
     - transfer prints ``full_scale_over_tail`` at every corner.
   * - R5
     - VBP settles in microseconds and a TEST edge kicks it, so a 10 ns strobe would read the
       line too early.
     - minor
     - Strobe period 10 us. The tester reads the line in the last quarter of the read phase.
     - channel prints ``line_settle_*_pct``, the largest gap between the reading 1 us after the
       edge and the one at the end of the phase, at every corner. It is up to 4.4% of full scale
       in the high range at slow_cold, more than the test-line limit, so the late read is needed.
   * - R6
     - m=255 on the kit's pfet may load the line with one off gate instead of 255.
     - minor
     - 255 repeated instances from tools/offgates.py. One device of 255 times the width was
       tried first and has no model bin.
     - testline prints ``line_leak_255_pa`` and ``line_leak_1_pa`` at every corner.
   * - R7
     - trim_dac had no VSS, yet holds the bit inverters.
     - minor
     - VSS is a port of trim_dac.
     - transfer at code 31, and LVS of the drawn array in ``signoff run signoff/trim_dac.toml``
       (75 devices and 9 ports match).
   * - R8
     - codes_ok could not see a lost trim path or a swapped bit order.
     - minor
     - A code counts only if it fires above the previous code and its line current rises and
       lies within 10% of k times the nominal LSB.
     - ``tests/test_channel_post.py`` (swapped bits, halved reference, lost path). The planted
       fault ``x_gate_held_off`` holds the X-side gate off in a copy; it first failed the
       function row and now fails the test-line row at DC (R24). With the first rule it left 35, 32 and 33 codes of 64 at tt, slow_cold and fast_hot,
       because a firing level only had to move by any amount. R11 sharpened the rule.
   * - C1
     - Nothing selects one pixel for the shared line. With TEST on all 256 pixels a high-range
       read puts about 149 uA on the line.
     - serious
     - The sequencer latches an 8-bit tester address with START and raises TEST at that pixel
       alone. TEST is a registered one-hot word of 256 bits, so no decoder glitch reaches a pixel.
     - The logic bench (row ``seq_bench``) checks at every change of TEST that at most one bit is
       high and only the addressed one, over sweeps at pixels 0, 165 and 255. The channel bench
       drives the 255 off gates on the line from the other 255 bits and prints their highest
       level (``others_test_max_v``).
   * - C2
     - Thresholds found at DC hide the charge that a code change moves onto X and VBP while the
       input is ramped.
     - serious
     - The channel bench takes every code's firing level from the ramp (about 13 mV/us through
       100 kOhm) and own rows hold those levels to the specification's DNL, INL and range
       limits. The first run found 4 LSB of ramped DNL from long bit switches, fixed by making
       every switch 0.42/0.5. VBP has no added decoupling: about 20 pF would be needed to cut
       the MSB kick tenfold.
     - channel rows ``ramp_dnl_low``, ``ramp_dnl_high``, ``ramp_inl_high``, ``ramp_range_low``
       and ``ramp_range_high`` at every corner. The first cut missed them (0.76 LSB of ramped DNL,
       1.04 LSB of INL, three attempts in the failure notes). After R9 and the redrawn array they
       are met, at most 0.23 and 0.13 LSB of DNL and 0.27 LSB of INL (fast_hot).
   * - C3
     - After reset the outputs equal those of the first fire phase, and DONE's strobe was open,
       so tester and sequencer could disagree by one phase.
     - minor
     - The strobe that samples START enters fire for code 0, phase p is entered on strobe p + 1,
       and DONE rises on strobe 129 with TEST low. The table is in the README.
     - The channel bench reads every phase at the times this table gives, and the logic bench
       (row ``seq_bench``) checks every output after every strobe against it. The planted fault
       ``done_one_strobe_early`` raises DONE on strobe 128 and must fail that row.
   * - R9
     - X rested at the rail. With INP on M2, X sat near VDD until a hit, every on unit had almost
       no VSD and left triode on the way to the trip point, so the ramped firing levels moved by
       up to 0.76 LSB (DNL) and 1.04 LSB (INL) more than the DC thresholds.
     - serious
     - INP is on M1, the diode side, and INN on M2, which drives X. X now rests near the pair's
       common source (0.13 to 0.20 V in the testline runs), every unit stays saturated until the
       decision, the threshold falls with code and OUT falls on a hit.
     - channel rows ``ramp_dnl_low``, ``ramp_dnl_high``, ``ramp_inl_high`` and ``function`` at
       every corner, and transfer with mismatch: ramped DNL at most 0.23 LSB (low) and 0.13 LSB
       (high), INL 0.27 LSB, 64 codes, at fast_hot, with the extracted array.
   * - R10
     - A code step kicks VBP (about 20 mV at the MSB step, dac_block), and with falling thresholds
       the top code is crossed first, a few microseconds after its step.
     - minor
     - The channel bench times VBP's settling after the MSB step to within 0.1 LSB of code 16
       (a band of 0.1/(16 gm/Id), with gm/Id read off a range_bias diode unit) and the earliest
       start of a decision, the last moment before a firing at which X is still within 0.1 V of
       its rest. An own row holds the difference above zero.
     - channel row ``vbp_settle_margin`` at every corner (``vbp_settle_us``,
       ``first_crossing_us``, ``settle_margin_us``). With the ramp from 0.82 V the margin was
       0.05 us at fast_hot, so the tester's ramp now starts at 0.80 V and rises at 15.9 mV/us.
       VBP settles in at most 1.8 us and the margin is at least 0.79 us (fast_hot).
   * - R11
     - codes_ok passed about half the codes with no trim path, because a firing level only had to
       move by any amount.
     - minor
     - A code counts only if its firing level falls by at least a quarter of the smallest step
       that the specification's shift allows (20 mV/31 low, 30 mV/31 high), and its line current
       rises and lies within 10% of k times the nominal LSB (R8).
     - ``tests/test_linearity.py`` and ``tests/test_channel_post.py`` (a lost path that still
       drifts by 30 uV or 0.1 mV a code). In the CI run of commit d354ec5 the planted fault
       ``x_gate_held_off`` left 2 codes of 64 at tt, slow_cold and fast_hot, the two code 0s.
   * - R12
     - The unit mismatch deck named the kit's install path and set its own seed.
     - minor
     - unit_mismatch is a bench of channel.toml with no row. signoff supplies models and seed.
     - ``make unit-mismatch`` (two mismatch draws of 200 units at tt: sigma 2.6 and 2.9% at
       9.2 nA, schematic).
   * - R13
     - The model's range row was nearly a read-back. Its pair term Vc atanh(I/It) was fitted to
       disc's own threshold over 0 to 0.65 uA, which holds both full-scale currents, and the
       fitted It (1.87 uA at slow_cold) was not the tail's 1.57 uA.
     - serious
     - The pair term is predicted from one operating point of disc at balance: the tail's own
       current, the pair devices' gm and n = 1 + gmbs/gm, through the EKV law of two devices on
       one source. Only the untrimmed threshold is taken from disc's own run. The weak-inversion
       atanh law with the same gm missed the high range's INL bow by 0.12 to 0.15 LSB and stays
       printed for comparison.
     - own rows ``model_code_error_low``, ``model_code_error_high`` and ``model_inl_bow`` at every
       corner: at most 1.37% (low) and 0.86% (high) at fast_hot, INL difference at most 0.080 LSB
       (slow_cold), with ``model_it_ua`` equal to ``tail_ua`` (1.569 to 1.605 uA). ``tests/test_model.py`` and ``tests/test_model_bench.py``.
   * - R14
     - The noise estimate left out the DAC and the bias, because its deck fed X from a bench
       source.
     - serious
     - .noise of the whole channel at codes 0 and 31 in both ranges, INP at each threshold, the
       worst printed as the estimate.
     - model bench at every corner: worst 70.9, 66.8 and 69.1 uV rms at tt, slow_cold and fast_hot, each at
       code 31 of the low range.
   * - R15
     - A hit lifted X to within 0.08 V of VDD, the on units left saturation and kicked VBP, so the
       threshold was off by 0.9 to 2 LSB for about 2 us, and the falling edge saw the untrimmed
       threshold.
     - serious
     - out_stage's PMOS is now regular-threshold and trips 0.95 to 1.10 V below VDD, and a clamp
       whose level follows a replica of it holds X at least 0.46 V below VDD during a hit. It
       carries a few picoamperes at the trip, so it adds no offset. A first clamp on the lvt
       stage had to conduct 0.23 uA at the trip to fit in 0.1 V of room, which raised the offset
       spread to 5.3 mV and the noise estimate to 320 uV (doc/failures.md).
     - own row ``after_hit`` (recovery bench) at every corner: at most 0.069 LSB (fast_hot), and ``trim_hold_pct``
       97.2 to 100.3%, X's top at least 0.46 V below VDD.
   * - R16
     - The tester's ramp stopped 11 mV (3.1 sigma of the offset) above code 0's firing level at
       fast_hot.
     - serious
     - The ramp runs from 0.78 V to 0.96 V at 21.2 mV/us, starting later so that VBP still
       settles before the first crossing.
     - own row ``ramp_headroom`` (at least 17.5 mV, 5 sigma of 3.5 mV) at every corner:
       at least 43.4 mV (fast_hot), and ``vbp_settle_margin`` at
       least 0.95 us.
   * - R17
     - Notes beside devices in steer and disc, the voltage table and dac_block's bias disagreed
       with the corner runs.
     - minor
     - Notes restated from DC runs at the three corners. dac_block now holds ITRIM at the trip
       level of an out_stage replica at each corner (``trip_v``).
     - the netlists read against testline, disc_block and dac_block at every corner, and the
       README's voltage table.
   * - R18
     - Bit 2's drain net carried 1.09 fF a unit against 1.5 to 1.7 fF for the others.
     - minor
     - The bit switches sit in a row under the LSB, every bit is centred on them, and bit 4's
       tracks run under VDD plates. The first folded drawing, with the switches at the array's
       edge, gave 3.02 fF a unit for bit 0 against 0.60 fF for bit 4 (doc/failures.md).
     - ``make drain-caps`` on the extracted array: 0.74, 0.86, 1.00, 0.89 and 0.67 fF a unit for
       bits 0 to 4, within 20% of their mean of 0.83 fF. Closed.
   * - R19
     - The drawn array (4068 um2) is larger than a whole 55 um pixel.
     - serious
     - The array is redrawn with folded units in two rows of 16 (R22, R27), and range_bias is
       drawn in the same unit.
     - trim_dac 1109 um2 (32.1 x 34.5 um, goal 1200 um2) and range_bias 571 um2 (26.7 x 21.4 um,
       goal 600 um2), the area goals of trim_dac.toml and range_bias.toml; with disc, out_stage
       and steer drawn the floor plan fits the pixel (R28). Closed.
   * - R20
     - The planned second-ramp run could not fail, and another path for the trim current during
       a hit keeps the falling-edge defect.
     - serious
     - The clamp of R15. The recovery bench reads VBP 1 us after INP returns and finds the
       falling-edge threshold on a 2 mV/us ramp.
     - recovery at every corner: falling edge 4.9 to 8.0 mV below the rising one on that ramp, which is the lag of
       both edges (a DC sweep up and down shows no hysteresis). With out_stage drawn and its
       clamp shrunk, 6.1 to 8.9 mV (CI run of commit 3089ffb).
   * - R21
     - The SIGN sweep cannot be measured with today's ramp.
     - serious
     - The SIGN sweep is its own bench, ``sign``, driven by the sequencer's SIGN screen (low
       range, levels -31 to +31) with its own ramp from 0.80 V to 0.98 V, and its post script
       expects the threshold to rise with the level. Its ramp headroom is taken against level
       -31's and level +31's firing levels. The first run showed the levels of SIGN high firing
       early against those of SIGN low, a step of up to 0.50 LSB across zero at fast_hot, from
       ITRIM's load leaving X. steer now hangs a MOS capacitor on X in its place (doc/failures.md).
     - sign at every corner (``make test`` on commit dbdf849, levels read from OUT): 63 of 63
       levels, ramped DNL 0.07, 0.08 and 0.12 LSB, headroom 41.7, 47.1 and 36.4 mV at tt,
       slow_cold and fast_hot; rows sign_function, sign_ramp_dnl, sign_ramp_headroom and
       sign_settle_margin.
   * - R22
     - A unit strip 18.3 um long cannot make a ring inside 55 um.
     - serious
     - Each unit is two 0.42/9 devices in series, folded side by side (R27). End dummies share
       their row's VBP strip, and the dummy rows above and below carry their own short strip on
       VDD. VBP's load rose by 3% (1.52 to 1.57 pF at tt, ``dac_block``).
     - trim_dac is 34.5 um high in its LEF abstract.
   * - R23
     - The per-pixel latch of the plan had no reset.
     - serious
     - pixel_cfg is a register clocked by the strobe and written when its select and WR are
       high. RST_N clears it to code 0, SIGN low and MASK high, so every pixel is silent until
       written. The whole-circuit bench writes a pattern with MASK high before its sweep and
       checks that HIT stays at rest while the discriminator fires.
     - seq_reset counts 0 unknown bits over the sequencer and a pixel register after reset;
       seq_bench checks every pixel masked at code 0 after reset (0 failures), and the planted
       fault mask_cleared_on_reset fails it; masked_silent is 1 at every corner (commit dbdf849).
   * - R24
     - A SIGN sweep and a second ramp in the whole-circuit bench would take CI to 40 to 55 min.
     - serious
     - The whole-circuit bench keeps its sweep. The recovery row is its own short bench, and
       ``x_gate_held_off`` is aimed at testline, which fails at DC; with steer drawn it is aimed
       at steer's own line bench.
     - CI wall time and each bench's run time in the README (1067 s for the CI run of commit
       3089ffb). The SIGN sweep is its own bench of three runs, about 370 s each.
   * - R25
     - A 20 mV, 110 kHz ripple on VDD moved the ramped firing levels by +-0.25 mV at slow_cold
       (ramped DNL 0.09 to 0.47 LSB), although VBP follows VDD.
     - serious
     - The ripple bench (``ripple``) repeats the tester's ramp at eight phases of that ripple
       across code 16's threshold, low range, and prints the spread and the DC slope. The cause
       is the slow decision: out_stage's output PMOS puts about 0.3 pF on X, the firing level
       lags the DC threshold by 17 to 27 mV, and the ripple moves the trip and that lag. A
       smaller output PMOS cut the spread to 0.16 LSB but let a code step's drain charge fire OUT,
       so the design keeps it until the units steer their current (doc/failures.md, four
       attempts). The datasheet states both figures and that a line read must average over the
       ripple. Open.
     - ripple_spread (own row, at most 0.5 LSB): 0.37, 0.77 and 0.27 LSB at tt, slow_cold and fast_hot; missed at slow_cold and listed in
       signoff/pending.
   * - R26
     - With IREF 20% low the low range is 19.0 mV at tt, under the specification's 20 mV.
     - minor
     - The datasheet gives IREF's tolerance from the smallest low-range shift of the CI run:
       IREF may run 15% low. Closed.
     - transfer and channel at every corner, 10 samples (range rows).
   * - R27
     - Two 0.42/9 devices folded along one stripe shorten nothing.
     - serious
     - The two halves stand side by side as two stripes under one 9 um strip, joined at their
       far ends by a diffusion bridge, so a unit row is 9.9 um high.
     - trim_dac 34.5 um and range_bias 21.4 um high in their LEF abstracts, DRC and LVS clean in
       trim_dac.toml and range_bias.toml. Closed.
   * - R28
     - The area budgets could not be met.
     - serious
     - Every block's budget is an area goal of its configuration, and tools/floorplan.py places
       the five outlines and pixel_cfg's cells in one 55 um pixel.
     - ``area_um2`` of trim_dac 1114, range_bias 571, disc 387, out_stage 317 and steer 56 um2
       (``signoff run`` of each configuration); the floor plan's outlines take 2740 of 3025 um2
       with no overflow (``make floorplan``). Closed.
   * - R29
     - A folded unit is a different device from one 0.42/18.
     - serious
     - The folded pair is the unit everywhere: the plan file, the generated trim_dac schematic,
       range_bias's schematic and layout, the array, dac_block, unit_mismatch, bias and model
       benches, and the gm/Id replicas of the whole-circuit decks.
     - bias_full_scale 0.580, 0.582 and 0.580 uA at tt, slow_cold and fast_hot (range_bias.toml,
       range_bias extracted); the folded unit's sigma 2.55 and 2.76% in two draws (``make
       unit-mismatch``). Closed.
   * - R30
     - steer's planned row measured the DAC's output conductance.
     - serious
     - steer's bench feeds the extracted steer from trim_dac with its units and bit switches,
       VBP from a 16-unit diode. signoff judges a row only on extracted blocks, so trim_dac's
       extracted netlist stands where the row's text names its schematic; it holds the same
       units and switches. X is held at the extracted out_stage's trip and Y at the extracted
       disc's mirror level.
     - steer_line_error 0.15, 0.08 and 0.24% of full scale at tt, slow_cold and fast_hot (steer.toml); the planted fault x_gate_held_off fails it at
       every corner. Closed.
   * - R31
     - An extracted block cannot show its placement.
     - serious
     - For trim_dac the common-centroid order and the dummies are stated in
       layout/trim_dac.plan, and for disc the order D A B B A D of the pair and of the mirror and
       the tail's end dummies in layout/disc.tcl; the datasheet shows both. The offset spread
       stays the model bench's 100 schematic pairs.
     - reading layout/trim_dac.tcl, its plan, layout/disc.tcl and the pictures; disc.toml's
       LVS catches the planted x_mirror_swap. Closed.
   * - R32
     - The settling time was stated for any code step; only the MSB step was timed.
     - minor
     - The datasheet narrows it to that step and says larger steps settle more slowly.
     - channel's ``vbp_settle_us``; no bench times a larger step.
