Design review
=============

Each finding of the plan's design review, each case of the second review that held for the plan, each finding of the review of the release 2 plan, each case of the repairs of the signed-off late comparator and each finding of the review of the release 3 plan has a row below. The last column names the test or run that covers it, or the part that is not built yet and the pending row that holds it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 25 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Late comparator noise counted in every late er(k)
     - With 0.4 mV of late noise, er(10) is at least 1.3 LSB against q(10) of at most 0, so no weight set passes.
     - high
     - Late noise is transition noise, Csum(M) x sigma2, held by the noise and SNDR rows. Early steps keep 3 sigma1. The printed tables are checked in their own table mode.
     - tests/budget.test, late-noise-design (0.4 mV of late noise changes no er(k) and gives 0.42 LSB rms of transition noise), late-noise-table (the same in table mode fails at er(10) = 1.2526 LSB) and early-noise-table. tests/paper.test, table5-* and table6-* (Tables 5 and 6 reproduced in table mode). tests/search.test, late-noise-search (the search with 0.4 mV of late noise gives the weights and margin it gives without, and 0.4336 LSB rms of transition noise).
   * - R2
     - Unit capacitor too small for the mismatch rows
     - A 2 um unit fails 38 of 300 seeds at the switch at comparison 2, so a 20-sample row passes by chance.
     - high
     - Switch-over and unit are chosen together from the margin report and at least 150 seeds before the array is drawn.
     - The unit and switch-over study (Behavioural converter and weight study, Unit and switch-over study, ``make study``), 150 seeds at every plate and switch-over with every combination of +-55 mV. It is repeated on extracted weights with the cdac (pending cell:cdac and the mismatch rows).
   * - R3
     - Capacitors read from the netlist text
     - cap_cmim mismatch and corners live inside the kit's model, so every sample and corner would print the nominal figure.
     - high
     - The linearity bench measures weights, Cs and node capacitance with ngspice on the signoff header and the extracted netlist.
     - Not built yet (pending cell:cdac and the linearity rows). The unit test on two seeds and the spread of Cu(1) comes with the linearity bench.
   * - R4
     - Node parasitic Cp missing from Csum and Dos
     - With Cp of 18 units and the late offset at +55 mV an end code is cut and DNL reaches 0.56 LSB.
     - high
     - Cp is an engine input inside every Csum(k) and Dos, with two spare levels. The linearity bench reports whether the end codes are reached.
     - tests/budget.test, parasitic-late (Cp leaves the late er(k) and adds Cp x 55 mV to Dos), parasitic-early (Cp x (8 + 1 + 7) mV on an early er(k)) and parasitic-levels (571 units give 1144 levels against 1145.13 needed at 55 mV and 1147.11 with Cp = 18 units). review-r4-total (at Cp = 30 units and 55 mV, 574 units are the least total that provides the levels with the two spare levels, and 573 units meet 2^N + 2 Dos only without them). tests/search.test, review-r4-search (the search keeps the margin of 0.335 LSB at Cp = 30 units and raises the total from 572 to 574 units). The end codes come with the linearity bench. The late comparator's input capacitance, about 26 fF a side from its operating point, is an input to the first estimate.
   * - R5
     - Weight-plate capacitance that does not scale with the weight
     - 1 fF on both plates of weight 8 gives DNL 0.555 LSB, and offset subtraction from the zero-input code adds a code.
     - high
     - Identical stubs, switches from a repeated unit finger, at most 0.05 unit of non-proportional capacitance per plate, offset from a sub-LSB estimate.
     - tests/convert.test, offset-near-edge (with Dos 0.001 LSB either side of 60 the single code at zero input differs by one, while the rounded sub-LSB estimate subtracts 60 in both and gives the same outputs), offset-estimate-dos (the estimate at 55 mV is the budget's Dos), and edges-small-hand and edges-missing-hand (DNL over the codes with both edges inside +-1 V, lost end codes reported). The plate-capacitance check of the cdac is not built yet (pending cell:cdac).
   * - R6
     - CI time on a 2-core machine
     - Eight extracted conversions at three corners take 60 to 120 minutes on 2 cores.
     - high
     - A 60-minute budget, the reduced CI form of the conversion bench, and every flow step timed when it first runs. The budget was later set for the 8 cores that CI runs on (C4 below).
     - .ci/run prints the time of each step. The closing note of each issue gives the times of make and signoff run on 8 and on 2 cores.
   * - R7
     - Decap fill in the SAR logic breaks the standby row
     - About 1100 um2 of decap fill leaks about 57 nA at tt, over the 50 nA row.
     - high
     - Fill cells only, a standby budget, and a header on the logic supply if the cells exceed 30 nA.
     - Not built yet (pending cell:sar_logic, sar_adc:spec:standby).
   * - R8
     - Schematic stage missing from the locked pending list
     - A bench declared before its cell is drawn leaves ROW/schematic uncovered and the verdict becomes FAIL.
     - medium
     - The locked list holds ``sar_adc:spec:*/schematic``.
     - The locked list. With comparator_late drawn and no other cell declared, signoff run found nothing under the row and asked for its removal, so the project's copy drops it. It returns when a cell is declared before its layout.
   * - R9
     - The halved-pair fault may fail nothing
     - A comparator designed at 0.2 mV gives about 0.28 mV with the pair halved, still inside the 0.4 mV row.
     - medium
     - The fault's target follows the measured noise. Where the row holds, it fails the characterisation check against the datasheet.
     - Not built yet (pending fault:late_pair_halved). The late comparator is sized for about 0.3 mV (doc/comparator_late.md, Noise), where halving the pair gives about 0.43 mV, over the row.
   * - R10
     - en changing during a conversion
     - en falling and rising again while clk is low resumes the old conversion and gives a mixed code.
     - medium
     - en low resets the sequencer at once, and the first conversion after en rises has a full tracking phase.
     - Not built yet (pending cell:sar_logic, stretch:first_conversion).

Second review
-------------

These cases were found by reading the plan and the specification. None of the parts they concern is built yet, so each rule is written here and the case is named in the reason of the pending row that holds the part.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 8 22 17

   * - No.
     - Finding
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - The offset rows pass offsets outside the +-55 mV box
     - The locked rows bound mean plus 3 sigma only. A signed offset with mean -20 mV and sigma 15 mV reads +25 mV and passes while samples reach -65 mV. With the weights 273, 144, 76, 40, 21, 11, 6, 3, 2 and 1, 65 mV gives er(1) = 577 x 0.065 = 37.5 LSB against q(1) = 32, so DNL fails by several LSB.
     - high
     - The offset bench reports the signed offset. Beside each locked offset row the project adds a row with min = -55 mV on the same figure (mean minus 3 sigma).
     - Not built yet (pending sar_adc:spec:early_offset, sar_adc:spec:late_offset, comparators:offset_mc).
   * - S2
     - The carry-code row tests one major carry
     - The CI form converts only zero and the two codes beside mid-scale. A late-settling second weight at ss that gives 2 LSB at codes 255 and 256 would pass.
     - high
     - The conversion bench converts both codes of every major carry at every corner. Run time is recovered by merging parallel unit capacitors in the simulated netlist, not by dropping codes.
     - Not built yet (pending sar_adc:spec:carry_codes).
   * - S3
     - The en-switched logic header loses the reset and the switch controls
     - With the logic supply collapsed, the reset acts on unpowered registers, the one-hot chain can wake with two tokens, and switch gates falling to 0 V turn pmos switches on during sleep.
     - high
     - Reset is held until the switched supply is up. Switch controls, d and done are driven from isolation cells on the permanent vdd, whose leakage is counted in the standby budget.
     - Not built yet (pending cell:sar_logic, sar_adc:spec:standby, stretch:first_conversion).
   * - S4
     - Nothing defines how long d and done stay valid
     - If the decision registers are cleared when clk rises, a done that rises 2 ns before clk at ss gives the hub a 2 ns window, and en low at the end of a burst clears d before it is read.
     - medium
     - The decisions are copied into output registers at done and held until the next done and through en low. done stays high until the next falling clk edge or en low.
     - Not built yet (pending cell:sar_logic, sar_adc:spec:rate).
   * - S5
     - The planned capacitor array is about twice the area row
     - At 55 mV the weights must sum to at least 572 units, so both sides need 2168 units. At 3 um x 3 um the plates alone take 19,500 um2, and at the 4.2 um pitch the array takes 38,200 um2 against the 20,000 um2 stretch row.
     - medium
     - The unit study of release 1 reports the array area beside DNL and energy, and chooses unit size, plate shape and legal pitch together, with Cs and the large weights drawn from larger plates.
     - Not built yet (pending convert:loop for the study, stretch:array_area).

Review of the release 2 plan
----------------------------

These cases were worked on the schematic and the extraction of the late comparator. The rows name the issue that builds the part and the test or run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 8 22 17

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The static .noise point is in triode
     - Held at mid-window at ss and 0.72 V, the pair has a Vds of 77 mV against a Vdsat of 242 mV, and its gm is 1.8 to 2.2 times its window average. The static figure read 0.347 mV while a replay from the same densities read 0.514 mV.
     - high
     - The static point holds the pair's drains where it is saturated, and the density is integrated over T_eff = G / gm_op from the noiseless .tran. G ends on a fixed differential split of the latch nodes, not on a common-mode crossing.
     - Not built yet. "Late comparator noise: .noise on the static case and seeded replay in .tran, at every corner" compares the static and the replayed figure at one point as its second simulation (pending sar_adc:spec:late_noise_static, comparators:noise_replay).
   * - C2
     - Latch-device densities taken at the static point
     - At the static point the latch sits at its crowbar trip (gm of xm3 0.081 mS), while its window average is 0.246 mS, so a gate source of 4kT gamma / gm_static injects at least three times the true noise.
     - high
     - Every replay source is sized from the gm(t) of the same noiseless .tran (4kT gamma x integral of gm / integral of gm^2). The static figure states that it leaves latch regeneration out.
     - Not built yet. The same noise issue, with unit tests of the source sizing on a hand-computed gm(t) (pending comparators:noise_replay).
   * - C3
     - The replayed figure cannot resolve 0.35 mV from 0.4 mV
     - trnoise draws anew in every run. With 240 decisions a 0.35 mV design fails the row in 9 % of runs, the halved pair escapes in 34 %, and sources that inject nothing give a sigma of 0, which passes a max row.
     - high
     - Seeded trrandom sources, inputs at about +-1.5 times the static figure centred on the offset, decisions for a standard error of 10 %, a fit that fails on separated outcomes and on a sigma far below the static figure, clock edges off the noise grid.
     - Not built yet. The same noise issue, with fit tests on a behavioural comparator of known noise (pending sar_adc:spec:late_noise).
   * - C4
     - The CI time budget of the conversions
     - At 45 s a conversion, the carry codes take 15 minutes a corner and 51 minutes on the resistive extraction, past the CI budget and the default run limit of signoff.
     - high
     - The budget is set for the 8 cores that CI runs on, with 240 core-minutes of carry codes spread over the cores and at most 4 minutes an extracted conversion. A 2-core machine is a known risk, reported and not met by dropping codes.
     - In part now: .ci/run prints the time of every step, and the closing note of "Repairs of the first review" gives them on 8 and on 2 cores. The rest comes with the timing run of the sequencer and of the conversion bench (pending cell:sar_logic, sar_adc:spec:carry_codes).
   * - C5
     - The halved-pair fault is not reliably caught by a noise row
     - The halved pair raises the noise by 1.30 to 1.40. The replay row lets it escape in about a third of runs for a 0.30 mV design, and the static row catches it at ss only.
     - high
     - The fault is aimed at the integration gain G through a characterisation goal that holds G within 10 % of the datasheet value. Halving the pair drops G to 0.51 to 0.59 of its value at every corner.
     - Not built yet. The [[fault]] entry of the noise issue (pending fault:late_pair_halved).

Repairs of the signed-off late comparator
-----------------------------------------

These cases were found on the extracted netlist and the drawing of the signed-off late comparator. Each was repaired in the cell, its layout generator, its benches or its document.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 8 22 17

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - rdy rises before the decision reaches the outputs
     - On the decision bench's own waveforms the rising output crossed vdd / 2 143 to 154 ps after rdy at tt and 231 to 252 ps after at ss, and reached 0.9 vdd up to 430 ps after.
     - high
     - rdy is sp.outp + sn.outn (an AOI22 and an inverter), so it follows the rising output and still rises on a repeated decision. The buffers have a strong nmos and a weak pmos, so their threshold lies below the latch's metastable level and both stay low until the latch resolves. The NOR latch pull-ups are 2 um.
     - Rows late_slow_outputs_at_ready and late_slow_decision_time (benches/comparator_slow.tcl, bisection to within 1.2e-7 V of the balance point after +10 mV and after -10 mV, every corner and common mode on the extracted cell), row late_balance_ready (rdy at the latch's resting point, an operating point with clk high and equal inputs, on the same bench) and tests/slow.test. On the schematic, the first drawing's ready gave -0.077 to -0.068 of vdd on the slow-decision bench.
   * - L2
     - The decision bench judges the outputs only just before clk falls
     - rdy rising with the outputs between levels passes late_decisions, and a sequence that alternates the sign every period never shows two equal decisions in a row.
     - high
     - The figure outputs_at_ready_vdd (the smallest part of the swing either output has made at the rising rdy) and the row late_outputs_at_ready (at least 0.9). Eight periods with +1 mV and -1 mV each repeated once.
     - Row late_outputs_at_ready on the extracted cell at every corner and common mode, and the ready tests of tests/decision.test. The first drawing gave -0.1315 of vdd at ss and 0.72 V.
   * - L3
     - Only side A of the pair has devices at a diffusion edge
     - The row A B B A A B B A A B B A put side A at both ends, with the dummies on their own diffusion. The kit's PSP has no stress parameters, so no simulation shows the offset this gives.
     - medium
     - The order B A B A A A B B B A B A, with one device of each side at the ends and equal centroid and second moment for both sides. The dummies xmd1 and xmd2 stand on the pair's diffusion and are listed in the schematic.
     - LVS of signoff run, which counts the dummies (45 devices), and the pair-order tests of tests/layout_plan.test. No simulation shows the stress offset itself, because the kit's PSP parameters for it are zero.
   * - L4
     - The clock couples unequally to inp and inn
     - The clock riser on Metal3 and the clock's Metal2 track beside the input tracks gave 0.160 fF clk to inp against 0.064 fF clk to inn. The document's reason for it was wrong.
     - medium
     - The clock enters at the top edge on Metal3 in the middle of the cell and runs straight down to the tail gate, crossing inp and inn once each over the middle source of the pair. No clock track runs beside the input tracks.
     - Row late_clock_coupling_match (at most 0.01 fF, benches/comparator_matching.tcl on the extracted netlist) and tests/matching.test. The drawing gives 0.059 fF to inp and 0.058 fF to inn.
   * - L5
     - About 80 unnamed dimensions in the layout generator
     - Rule values were written as numbers in layout/common.tcl and layout/comparator_late.tcl, and the procedures were global, so the early comparator could not be drawn by the same generator.
     - medium
     - Rule values come from $sg13g2::ruleset or are named once in the namespace strongarm of layout/strongarm.tcl, whose procedure strongarm::draw takes the netlist, the cell name, the pair order and the latch-row order. layout/comparator_late.tcl gives the late comparator's inputs.
     - tests/layout_plan.test (orders with a wrong count, an unknown side or device) and tests/build.test (prerequisites of the GDS rule, a wrong order, other sizes). The early comparator is drawn by the same procedure in release 2 (pending cell:comparator_early).
   * - L6
     - Document figures
     - The offset estimate counted the input pair only (3 sigma about 7 mV), while a 40-seed Monte Carlo on the extracted cell gave a sigma near 3 mV. The 30 fF needed at each drain held only with the latch node ignored. The noise hand figure at tt was 10 to 25 % below a probit fit of the same input-pair noise.
     - low
     - The offset estimate adds the cross-coupled nmos divided by the gain of the integration (4.0 mV sigma at 0.72 V and 3.0 mV at 0.48 V, tt). The drain capacitance needed is about 24 fF with the latch node counted. The document states the limits of the hand figure.
     - Late comparator, Sizing. The offset and noise rows are built by the offset and noise issues of release 2 (pending sar_adc:spec:late_offset, sar_adc:spec:late_noise).
   * - L7
     - Shortest reset and register setup not stated
     - A reset far under 2.5 ns, or a register clocked by rdy itself, can give a wrong decision.
     - medium
     - Operation states both conditions.
     - Late comparator, Operation. No bench runs either case.

Review of the release 3 plan
----------------------------

These cases were worked on the release 3 part of the plan with the kit's Liberty, extraction table and rules, and two of them (D5, D6) come from planning runs. None of the parts they concern is built yet. Each row names the part that will cover it and the pending row that holds it open, whose reason names the rule.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 8 22 17

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A 20 ns standard-cell delay line breaks the energy and standby rows
     - 20 ns at ff takes 81 cells of sg13g2_dlygate4sd3_1, 18 to 37 pJ a conversion against the 20 pJ row, 27 nA of leakage against the 50 nA row, and 648 more transistors in every transistor-level conversion.
     - high
     - A switch finger on every unit, so that a share settles in tens of picoseconds. The delay is sized from a settling run of the drawn cdac at ss and kept to about ten cells, with an analog delay cell biased only while en is high if more is needed. The sequencer's energy and leakage come from the Liberty.
     - Not built yet. The settling run of the cdac (pending cell:cdac), the energy and standby budget of the sequencer (pending cell:sar_logic) and the conversion and standby benches (pending sar_adc:spec:energy, sar_adc:spec:standby).
   * - D2
     - Plate trunks to an edge switch bank cannot stay under 0.05 unit
     - A weight at the centre of a 175 um array needs about 87 um of TopMetal1 to an edge switch bank, 7 to 18 fF (0.5 to 1.3 unit at 3 um). Weight 6 at +0.52 unit gave DNL -0.52 LSB in a behavioural run.
     - high
     - Every unit carries its own switch finger, so that no plate net leaves its unit cell. Only the comparator nodes, vref, vss and the gate lines cross the array.
     - Not built yet. The plate-capacitance check of the cdac at 0.05 unit on the extracted netlist (pending cell:cdac) and the linearity rows (pending sar_adc:spec:dnl_max and the other linearity rows).
   * - D3
     - The plate-side switch junction makes the weights 19 % larger than Cs / 512
     - A 0.3 um switch puts 2.7 fF of junction beside a 14 fF weight unit, precharged with it, while a Cs unit has none. +-1 V then spans about 860 codes, which the normalised DNL and INL do not show.
     - medium
     - The weight unit's plate is drawn smaller by its junction and stub, so that it delivers the same charge as a Cs unit within 1 % at tt. A project row holds the codes spanned by +-1 V to 1024 within 2 % at every corner.
     - tests/convert.test, gain-weights-larger (weights 10 % larger than Cs / 512 span 89 % to 92 % of the 1022 codes of nominal weights, with DNL within +-0.2 LSB) and gain-nominal. The gain row of the linearity bench is not built yet (pending cell:cdac).
   * - D4
     - The array-area row needs a plate of at most 2.3 um
     - 2,168 plates of 3 um take about 28,100 um2 at the MIM spacing pitch of 3.6 um, before dummies and switches, against the 20,000 um2 stretch row.
     - medium
     - The unit study compares plates of 2.0, 2.3 and 3.0 um and keeps the smallest for which no seed exceeds 0.45 LSB of DNL. If that plate cannot meet the area row, the row stays a printed stretch miss.
     - The unit and switch-over study (Behavioural converter and weight study, Unit and switch-over study), which gives the array area of every plate beside its DNL and energy. The area of the drawn cdac is not built yet (pending stretch:array_area).
   * - D5
     - A switch finger on every unit makes a transistor-level conversion 4 to 8 minutes longer
     - 2,000 static sg13_lv_nmos fingers beside the extracted late comparator took a 90 ns transient from 12.7 s to 184 s, so 2,300 to 4,600 fingers would add 4 to 8 minutes to every conversion against the plan's limit of 4 minutes.
     - high
     - The conversion benches simulate a netlist in which the identical parallel branches of each weight are merged by a committed script. It is compared with the whole netlist at one code at tt (equal codes, node voltages within 0.1 mV at every comparison), and the whole netlist is converted once outside CI.
     - Not built yet. The conversion bench and its comparison of the merged and the whole netlist (pending sar_adc:spec:carry_codes), timed when it first runs.
   * - D6
     - A first sequencer uses 21.2 pJ, over the 20 pJ row
     - +0.3 V at tt with the extracted late comparator, 2.8 um plates, 0.5 um switches per unit, 11 flip-flops clocked by every rdy and a five-cell delay line used 21.2 pJ (array 5.11, bottom plates 1.28, comparator 3.00, gate lines 3.96, sequencer 5.45, delay line 2.41).
     - high
     - An energy table with a lever for each part: the unit from the study, the switch width from the settling run, only the active stage of the sequencer clocked, fewer delay cells. Each part's issue measures its share at tt.
     - Not built yet. The energy shares of the cdac and the sequencer (pending cell:cdac, cell:sar_logic) and the energy row of the conversion bench (pending sar_adc:spec:energy).
