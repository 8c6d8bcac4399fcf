# Late comparator

The late comparator (cell comparator_late) makes the low-noise decisions of the converter. It is a StrongARM latch on sg13_lv_nmos and sg13_lv_pmos with an nmos input pair, a clocked nmos tail and pmos reset devices. Two inverters buffer the latch nodes with equal loads, a NOR latch holds the decision while the StrongARM is reset, and an AOI22 gate with an inverter gives the ready output on which the sequencer stores the decision.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | low resets the latch nodes to vdd, high evaluates |
| inp, inn | input | comparator nodes of the two sides, common mode 0.48 V to 0.72 V |
| outp | output | high when inp was above inn at the last evaluation, held through reset |
| outn | output | complement of outp, held through reset |
| rdy | output | rises once both outputs hold the new decision, falls when clk falls |
| vdd, vss | supply | 1.2 V +- 10 % |

## Operation

While clk is low, the four pmos reset devices hold the drains of the input pair (xn, xp) and the latch nodes (on, op) at vdd, both buffer outputs (sp, sn) are low and the NOR latch keeps the previous decision. clk must stay low for at least 2.5 ns, the shortest reset that the benches run. A much shorter reset fails at the slow corner, where the outputs keep the previous decision in place of the new one. When clk rises, the tail conducts and the input pair discharges xn and xp at rates set by inp and inn. The cross-coupled nmos devices then pass the imbalance to on and op, and the cross-coupled pmos devices regenerate it to full levels. With inp above inn, xn and on fall first, so sp rises, which pulls outn low, and outp rises once outn is low.

rdy is sp.outp + sn.outn. The rising output is the last step of the chain, so rdy rises after it, and when a decision repeats the one before, the held output is already high and rdy follows sp alone. rdy rises too soon after the outputs for the setup of a register, so a register that stores outp or outn on rdy needs its clock delayed by at least its setup time. The buffers have a strong nmos and a weak pmos, which puts their threshold below the level at which a balanced latch rests (the threshold of its own inverters). While the latch has not resolved, sp and sn both stay low, rdy stays low and the NOR latch keeps the previous decision. So rdy cannot rise with an output between levels, however slow the decision is. Two benches hold this on the extracted cell, and an operating point at the latch's resting point holds rdy low for a decision that does not resolve at all (Verification below).

## Devices

| devices | type | w (um) | l (um) | fingers | function |
|---|---|---|---|---|---|
| xm1a to xm1f | nmos | 6 x 4 | 0.26 | 6 x 2 | input on inp, drain xn |
| xm2a to xm2f | nmos | 6 x 4 | 0.26 | 6 x 2 | input on inn, drain xp |
| xm0 | nmos | 4 | 0.13 | 2 | clocked tail |
| xmd1, xmd2 | nmos | 2 | 0.26 | 1 | dummies at the ends of the pair's diffusion, gate and outer side on vss |
| xm3, xm4 | nmos | 2 | 0.13 | 1 | cross-coupled latch |
| xm5, xm6 | pmos | 2 | 0.13 | 1 | cross-coupled latch |
| xm7 to xm10 | pmos | 1 | 0.13 | 1 | reset of on, op, xn, xp |
| xm11 to xm14 | nmos, pmos | 1, 0.3 | 0.13 | 1 | buffers sp, sn, threshold below the latch's |
| xm15 to xm22 | nmos, pmos | 0.5, 2 | 0.13 | 1 | NOR latch outp, outn |
| xm23 to xm30 | nmos, pmos | 0.5, 1 | 0.13 | 1 | ready, AOI22 of sp, outp, sn, outn |
| xm31, xm32 | nmos, pmos | 0.5, 1 | 0.13 | 1 | ready inverter |

Each side of the input pair is six two-finger devices of 4 um, 24 um and 12 fingers in all, so that the layout can interleave the two sides.

## Sizing

### Noise

During evaluation each input device integrates its drain current onto the capacitance of its drain and latch node. With the current noise of one device at 4kT gamma gm (one-sided), the charge noise over the window is 2kT gamma times the integral of gm, while the signal charge is the input times the same integral. Referred to the differential input, the noise of the two devices is

    vn^2 = 4 k T gamma / G,   G = integral of gm dt over the window

The window ends when the latch nodes have fallen to vdd / 2, after which the cross-coupled pair has more gain than the input pair and later noise is divided by it. Writing the integral as the gm/Id ratio times the charge that each side removes,

    G = (gm / Id) x Q,   Q = Cx x vdd + Con x vdd / 2

where Cx is the capacitance at xn and Con that at on. For 0.3 mV at 125 C (kT = 5.50e-21 J) and gamma = 1, G must be at least 4 kT / vn^2 = 2.20e-20 / 9e-8 = 244 fF (S s). At the worst common mode of 0.72 V the pair is in moderate inversion with gm/Id of about 7.5, so Q must be about 33 fC. With the 11.5 fF of the latch node charged to vdd / 2, each drain needs about 24 fF at 1.08 V (30 fF would be needed only if the latch node took no charge). Twelve 2 um fingers of the input pair give about 16 fF of drain junction and overlap capacitance, and the latch and reset devices bring Cx to about 19 fF, so the study below finds G slightly under the target at this corner. Halving the pair would halve both gm and the drain capacitance and raise the noise by about the square root of two (from the hand figure, to about 0.43 mV).

The integral is measured on the schematic by `tclsh tools/integration.tcl` (0.5 mV input, each corner of the specification at both common modes). Each of its decks runs on its own and is kept under build/integration.

<!-- results integration -->
Written by `tclsh tools/results.tcl` from the table of `make integration` (schematic netlist). The study ended 2026-12-24 01:35 UTC, on cells/comparator_late.spice, signoff/sar_adc.limits.toml, tools/integration.tcl, lib/coirra/integration.tcl and lib/coirra/config.tcl as committed in e74c50f7e7d0.

| corner | vcm (V) | vdd (V) | temp (C) | window (ps) | G (fF) | gm/Id (1/V) | vn, gamma = 1 (uV rms) | latch common mode at the end (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.48 | 1.2 | 27 | 293 | 396.3 | 13.7 | 205 | 0.600 |
| tt | 0.72 | 1.2 | 27 | 203 | 284.3 | 8.2 | 241 | 0.600 |
| ss | 0.48 | 1.08 | 125 | 369 | 310.5 | 11.7 | 266 | 0.540 |
| ss | 0.72 | 1.08 | 125 | 298 | 240.5 | 7.5 | 302 | 0.540 |
| ff | 0.48 | 1.32 | -40 | 240 | 478.1 | 14.5 | 164 | 0.660 |
| ff | 0.72 | 1.32 | -40 | 159 | 328.5 | 8.4 | 198 | 0.660 |

<!-- end results -->

The window of the study ends on the common mode of on and op, which the last column shows at vdd / 2 for every row. The noise bench of the comparator release ends it on a fixed differential split of the latch nodes instead, which every decision reaches.

The unit test of the study (`tclsh tests/integration.test`) holds G at ss, 0.72 V to a hand estimate made from operating points alone. One input device with the clock high and its drain held at 0.81 V gives gm/Id = 8.76. The device capacitances at the reset operating point give Cx = 18.6 fF and Con = 11.5 fF, so Q = 26.4 fC and G = 231 fF, against 241 fF from the transient. The test fails when the ratio leaves 0.7 to 1.4, so a factor of two either way is caught. It also checks the corner name, supply and temperature that ngspice reports for every row against the corners of signoff/sar_adc.limits.toml, and the model section that each deck loads.

The worst figure, 0.30 mV at ss and 0.72 V, leaves 0.1 mV under the late noise row for the latch devices and for a noise factor above one.

The hand figure has limits. It counts the input pair only, with gamma = 1. Its window ends when the latch common mode reaches vdd / 2, so it misses the noise that the pair still integrates while a small input regenerates slowly near threshold. The review of the signed-off cell found it 10 to 25 % below a probit fit of a transient replay of the same input-pair noise at tt. The noise rows themselves are measured by the noise bench of the comparator release (.noise on the static case and replay in .tran), which is not built yet.

### Common mode

The comparator nodes start at vdd - 0.6 V and move towards vref / 2, so the input pair sees 0.48 V at 1.08 V and 0.72 V at 1.32 V. At 0.48 V and ss the pair is near weak inversion, which raises gm/Id and lengthens the window, so the low end costs speed, not noise. The decision bench runs both common modes at every corner.

### Offset

The kit's mismatch model gives each instance a threshold sigma of 3.9 mV um / sqrt(W L) for lv nmos and 2.2 mV um / sqrt(W L) for lv pmos. The six instances of one side, 6.24 um2 in all, give 1.56 mV, so the pair alone has a sigma of 2.2 mV.

The latch devices add their own offset, divided by the gain of the integration before they act. The cross-coupled nmos xm3 and xm4 (0.26 um2, 7.6 mV each) start to conduct when xn and xp have fallen by about a threshold, about 0.4 V, and by then the pair has amplified the input by about (gm/Id) x 0.4 V. With gm/Id from the integration study (8.2 at tt and 0.72 V, 13.7 at 0.48 V), their 10.8 mV of differential threshold refers to 3.3 mV and 2.0 mV at the input. The cross-coupled pmos act later, behind a further gain, and the reset devices are off during evaluation, so both are left out. The estimate of the offset sigma is

    sqrt(2.2^2 + 3.3^2) = 4.0 mV at 0.72 V,   sqrt(2.2^2 + 2.0^2) = 3.0 mV at 0.48 V

or 12 mV at 3 sigma at the worst common mode. A 40-seed Monte Carlo of the review on the extracted cell gave a sigma near 3 mV (Coirra architecture, Comparators). Both are well inside the 55 mV box. The offset bench of the comparator release measures it at every corner.

### Decision time

The 750 ns after sampling hold 11 comparisons, about 68 ns a step at the slow corner. A step holds the decision, the sequencer's register and steering decode, and the settling of the steered weight to well under an LSB. A quarter of the step, 17 ns, is given to the comparator, which is the limit of the project's row late_decision_time (time from the rising clock to rdy at 1 mV input). The extracted cell needs under 2 ns at every corner (Verification below), so the row is not what sizes the comparator.

## Layout

layout/strongarm.tcl draws a StrongARM comparator in Magic from the sizes in its netlist. layout/comparator_late.tcl calls its procedure `strongarm::draw` with the inputs of the late comparator: the netlist cells/comparator_late.spice, the cell name, the pair order and the order of the latch row. A change of size therefore needs no change of the generator. Rule values come from the kit's rule set (`$sg13g2::ruleset`, read by layout/common.tcl once Magic has loaded the kit's magicrc), and the cell's own clearances are named once in the strongarm namespace. The lane pitch of the latch row (0.43 um), the step between its diffusion groups (0.51 um) and the finger pitches of the pair and the tail follow from those rules and from the gate lengths in the netlist. The generator stops before it draws anything on a pair order whose side counts differ from the netlist, on a side other than A and B, and on a latch row that names an unknown device, leaves a device out or places one between strips of other nets. `make` writes build/gds/comparator_late.gds. The cell is 18.68 um x 20.60 um (385 um2).

### Input pair

The twelve two-finger devices share one diffusion in the order B A B A A A B B B A B A, where A is a device on inp (xm1a to xm1f) and B a device on inn (xm2a to xm2f). Side A stands at positions 2, 4, 5, 6, 10 and 12. Both sides have their centroid at the middle of the row and the same sum of squared distances from it (71.5 device pitches squared), and the two ends hold one device of each side (B on the left, A on the right). A linear gradient along the row, a quadratic one and any edge effect that is symmetric about the centre therefore cancel. The kit's PSP parameters for diffusion length and well proximity are zero, so no simulation would show the offset of an unbalanced edge.

A dummy gate of the pair's finger and length (xmd1, xmd2) closes the diffusion at each end, so that the end devices see the same neighbouring gate as the inner ones. Its gate and its outer side are on vss and its inner side is the end source of the row on tail. The dummies are real devices in the extraction and are listed in the schematic for that reason. signoff's LVS drops only a device whose drain, gate and source are one net, and netgen with the kit's set-up keeps and counts a device whose drain and source are one net, so a dummy with both sides on tail would be matched as well. The outer side is tied to vss because it then meets the ptap ring directly and adds no junction to the tail. A schematic without the dummies fails LVS with 17 nmos devices in the layout against 16 in the schematic, parallel ones counted as one.

Every finger reaches the tail through the same vias, and the clocked tail device has its source in the middle and its drains at both ends for that reason. A ptap ring on vss surrounds the pair and the tail.

### Latch row

The latch, reset, buffer, NOR-latch and ready devices form one row under one nwell, with an ntap row beneath the vdd rail. The row is mirrored about the gate of the ready inverter (xm31, xm32) in the middle. The AOI22 is split into its two halves on either side of the inverter (xm23, xm24, xm27 and xm28 on the sp side, xm25, xm26, xm29 and xm30 on the sn side). The latch and reset devices of each side follow, and the buffers and the NOR latch stand at the ends. Only the pmos of the AOI22 cannot be mirrored, because xm27 and xm28 lie at vdd and xm29 and xm30 at rdyb. The n5 strips at the ends of both halves are joined on Metal2 across the AOI22, which passes over the sp and the sn gate alike.

The tracks between the nmos and the pmos are, from the bottom, sp and sn (one track, split in the middle), outp, outn, vss, on, op, vdd, rdyb and clk. The drain buses of xn and xp have equal length and lie between vss shields, and on and op lie between a vss and a vdd shield. rdyb has the top track, so that the strip of xm29 and xm30 meets it without running through the channel beside the sn gate. With rdyb on the bottom track, that strip gave sn 0.12 fF more coupling to rdyb than sp, and the wiring of sp and sn differed by 2.3 %.

### Clock and inputs

inp and inn run on Metal2 across the whole width of the cell, between two tail tracks. The clock enters at the top edge on Metal3 (port clk) in the middle of the cell, meets the track of the reset gates and runs straight down to the tail gate. It crosses inp and inn once each, over the middle source of the pair, with a device of each side on either hand, and no clock track runs beside the input tracks. The previous drawing, with the clock on Metal2 beside the tail track and a Metal3 riser past the pair, gave 0.160 fF from clk to inp against 0.064 fF to inn. Every port is labelled on drawn metal in the top cell.

The tables below give the wiring capacitance of the matched nets and the coupling of the clock to the inputs in the resistive extraction of the sign-off run that each names. The nets of a pair are close but not equal. The difference of each pair, in percent of its mean, is the figure that the row late_wiring_match holds to at most 1 %. The matching bench (benches/comparator_matching.tcl) reads the same extracted netlist and prints the largest of these differences.

<!-- results wiring comparator_late xn,xp on,op sp,sn inp,inn -->
Written by `tclsh tools/results.tcl` from the extracted netlist of the `signoff run signoff/sar_adc.toml` that ended 2026-12-24 01:20 UTC (signoff 1.6c, verdict OPEN). Its inputs were benches/comparator_decision.sp, cells/comparator_late.spice and tests/faults/redundant_step_dropped.patch as committed in e74c50f7e7d0, and build/gds/comparator_late.gds with sha256 0b385bfd0c44eec24e2dfebceca2f6242dcb9268ac4aa48647811477734060ec.

| nets | wiring capacitance (fF) | difference (% of mean) |
|---|---|---|
| xn, xp | 10.053, 10.081 | 0.285 |
| on, op | 6.003, 6.003 | 0.002 |
| sp, sn | 3.446, 3.450 | 0.120 |
| inp, inn | 10.511, 10.513 | 0.022 |

<!-- end results -->

The clock crosses inp and inn once each, so both couplings are small and close. Their difference, in the last line, is the figure that the row late_clock_coupling_match holds to at most 0.01 fF.

<!-- results coupling comparator_late clk inp inn -->
Written by `tclsh tools/results.tcl` from the extracted netlist of the `signoff run signoff/sar_adc.toml` that ended 2026-12-24 01:20 UTC (signoff 1.6c, verdict OPEN). Its inputs were benches/comparator_decision.sp, cells/comparator_late.spice and tests/faults/redundant_step_dropped.patch as committed in e74c50f7e7d0, and build/gds/comparator_late.gds with sha256 0b385bfd0c44eec24e2dfebceca2f6242dcb9268ac4aa48647811477734060ec.

| from | to | coupling capacitance (fF) |
|---|---|---|
| clk | inp | 0.05862 |
| clk | inn | 0.05848 |
| clk | difference | 0.00014 |

<!-- end results -->

The decision bench runs on the resistive extraction (parasitics = "rc"). An earlier drawing, in which the middle source of the pair met the tail drain in Metal1, passed on the capacitive extraction but gave about 1.1 mV of offset and two wrong decisions at ff and 0.72 V on the resistive one.

### Size

The previous drawing was 19.44 um x 20.60 um. The latch row has grown from 36 lanes in six groups to 41 lanes in seven, because the AOI22 and the inverter take 13 lanes where the NOR gate and the inverter took 8, and it now sets the width of the cell (17.68 um of lanes and 0.5 um to each edge). The cell is still 0.76 um narrower, because the lane pitch and the group step follow the kit's rules (0.43 um and 0.51 um in place of 0.45 um and 0.6 um) and because the dummies moved onto the pair's diffusion, which shortens the pair row by 1.28 um. The height is unchanged, since the channel still holds nine tracks and the widest latch-row devices were 2 um before.

## Verification

signoff run signoff/sar_adc.toml holds comparator_late to the kit's DRC deck, LVS with device sizes and extraction, and runs benches/comparator_decision.sp on the extracted netlist at tt, ss and ff with the input common mode at 0.48 V and 0.72 V. The bench clocks the comparator at 25 MHz for the number of periods that its `.param periods` states (eight), with +10 mV, -1 mV, +1 mV, +1 mV, -10 mV, -1 mV, -1 mV and +1 mV. Each sign is repeated once at 1 mV, because the NOR latch holds the last decision and a ready that looked only at the outputs would see nothing change. Its post script (benches/comparator_decision.tcl) reads that count from the deck as run, judges exactly that many complete periods, and prints the number of wrong decisions, a line for each wrong decision that names the period, its input and the output that missed its level, the slowest time to rdy at 1 mV, and the level of the outputs at the rising rdy. A waveform with another number of periods, time that does not increase, a repeated column or columns of unequal length fails the run.

A decision is taken as right when, just before clk falls, outp and outn are at full levels (above 0.9 vdd and below 0.1 vdd) with the sign of the input and rdy is high. The decision time is the slowest time from the rising clock to the rising rdy, both at vdd / 2, over the 1 mV periods. The level at ready (outputs_at_ready_vdd) is taken where rdy first rises through vdd / 2 in each period. It is the part of the swing that each output has made towards the level that the input's sign gives it (v / vdd for the output that ends high, 1 - v / vdd for the one that ends low), and the figure is the smallest over both outputs and every period. A period in which rdy does not rise leaves the figure out and fails the run. The rows late_decisions, late_decision_time and late_outputs_at_ready are the project's own. With the ready of the first drawing (the OR of sp and sn), `signoff run signoff/sar_adc.toml` gave -0.1315 at ss and 0.72 V on the extracted cell, because the rising output was still below vss when rdy rose.

<!-- results signoff late_decisions late_decision_time late_outputs_at_ready -->
Written by `tclsh tools/results.tcl` from the figures of the extracted netlists in the `signoff run signoff/sar_adc.toml` that ended 2026-12-24 01:20 UTC (signoff 1.6c, verdict OPEN). Its inputs were benches/comparator_decision.sp, cells/comparator_late.spice and tests/faults/redundant_step_dropped.patch as committed in e74c50f7e7d0, and build/gds/comparator_late.gds with sha256 0b385bfd0c44eec24e2dfebceca2f6242dcb9268ac4aa48647811477734060ec.

| corner | vcm | late_decisions | late_decision_time | late_outputs_at_ready |
|---|---|---|---|---|
| limit |  | at most 0 decisions | at most 17 ns | at least 0.9 vdd |
| tt, 1.2 V, 27 C | 0.48 | 0 | 1.0034 | 0.9776 |
| tt, 1.2 V, 27 C | 0.72 | 0 | 0.8939 | 0.9778 |
| ss, 1.08 V, 125 C | 0.48 | 0 | 1.5574 | 0.9841 |
| ss, 1.08 V, 125 C | 0.72 | 0 | 1.4801 | 0.9841 |
| ff, 1.32 V, -40 C | 0.48 | 0 | 0.6802 | 0.9748 |
| ff, 1.32 V, -40 C | 0.72 | 0 | 0.5798 | 0.9748 |

<!-- end results -->

The slow-decision bench (benches/comparator_slow.tcl, a command bench on the same extracted netlist, corners and common modes) holds the same level at ready for decisions near the balance point. Each run has two clock periods, a first evaluation of 2.5 ns with the prior input, a reset of 2.5 ns and a second evaluation of 6 ns with the input under test. After a prior input of +10 mV, and again after -10 mV, the bench bisects the input of the second period from -1 mV to +1 mV in 14 steps. Each bisection is a `.control` loop of 16 runs in one ngspice process, and both run at once. Over all 32 runs the bench prints the smallest level at ready (slow_outputs_at_ready_vdd, taken towards the levels the outputs hold just before clk falls) and the slowest time to rdy (slow_decision_ns). A run in which rdy does not rise, whose outputs do not end at full levels within the second evaluation, whose table does not hold the input of the bisection, or whose outputs do not hold the prior decision when the second evaluation starts fails the bench. So does an ngspice log with an error, a fatal error, an aborted or interrupted analysis, a time step too small or a circuit that was not parsed, whatever the exit code.

The bisection ends at a bracket of 2 mV / 2^14 = 1.2e-7 V, because the balance point is not defined more closely than that. In the 24-step bisection of the previous bench (signoff 1.6c, commit abd743c), the balance points after +10 mV and after -10 mV lay 0.7e-7 V to 2.9e-7 V apart at the six corners and common modes. A narrower bracket therefore adds runs without telling more about the circuit. With its bracket of 1.2e-10 V and 52 separate ngspice runs a case, the previous bench gave a slowest decision of 2.88 ns at ss and 0.48 V, against 2.26 ns in the table below.

A decision that never resolves is held by an operating point instead of a transient. The same bench solves the cell with clk high and both inputs at vcm, which finds the latch at rest between its two states, and prints rdy there as a fraction of vdd (balance_ready_vdd). The operating point must put on and op within 0.01 vdd of each other and between 0.1 vdd and 0.9 vdd, so that a latch that has decided, or one held in reset, fails the bench instead of passing it. The project's row late_balance_ready holds rdy at or below 0.1 vdd there, the level that the decision benches take as a full low. In the signoff run of the table below, the bench printed sp and sn at 0.032 V to 0.038 V at the resting point, at every corner and common mode. The rows late_slow_outputs_at_ready, late_slow_decision_time and late_balance_ready are the project's own. On the schematic with the first drawing's ready, `signoff sim signoff/sar_adc.toml comparator_slow --schematic` gave -0.077 to -0.068 of vdd at every corner.

<!-- results signoff late_slow_outputs_at_ready late_slow_decision_time late_balance_ready -->
Written by `tclsh tools/results.tcl` from the figures of the extracted netlists in the `signoff run signoff/sar_adc.toml` that ended 2026-12-24 01:20 UTC (signoff 1.6c, verdict OPEN). Its inputs were benches/comparator_decision.sp, cells/comparator_late.spice and tests/faults/redundant_step_dropped.patch as committed in e74c50f7e7d0, and build/gds/comparator_late.gds with sha256 0b385bfd0c44eec24e2dfebceca2f6242dcb9268ac4aa48647811477734060ec.

| corner | vcm | late_slow_outputs_at_ready | late_slow_decision_time | late_balance_ready |
|---|---|---|---|---|
| limit |  | at least 0.9 vdd | at most 17 ns | at most 0.1 vdd |
| tt, 1.2 V, 27 C | 0.48 | 0.9776 | 1.3737 | 5e-06 |
| tt, 1.2 V, 27 C | 0.72 | 0.9776 | 1.3074 | 5.18e-06 |
| ss, 1.08 V, 125 C | 0.48 | 0.9841 | 2.2589 | 1e-05 |
| ss, 1.08 V, 125 C | 0.72 | 0.9841 | 2.1223 | 1.01e-05 |
| ff, 1.32 V, -40 C | 0.48 | 0.9747 | 0.9056 | 3.96e-05 |
| ff, 1.32 V, -40 C | 0.72 | 0.9747 | 0.7713 | 4.01e-05 |

<!-- end results -->

The matching rows come from the capacitors of the extracted netlist, which are the same at every corner.

<!-- results signoff late_wiring_match late_clock_coupling_match -->
Written by `tclsh tools/results.tcl` from the figures of the extracted netlists in the `signoff run signoff/sar_adc.toml` that ended 2026-12-24 01:20 UTC (signoff 1.6c, verdict OPEN). Its inputs were benches/comparator_decision.sp, cells/comparator_late.spice and tests/faults/redundant_step_dropped.patch as committed in e74c50f7e7d0, and build/gds/comparator_late.gds with sha256 0b385bfd0c44eec24e2dfebceca2f6242dcb9268ac4aa48647811477734060ec.

| corner | late_wiring_match | late_clock_coupling_match |
|---|---|---|
| limit | at most 1 % | at most 0.01 fF |
| tt, 1.2 V, 27 C | 0.285 | 0.0001 |
| ss, 1.08 V, 125 C | 0.285 | 0.0001 |
| ff, 1.32 V, -40 C | 0.285 | 0.0001 |

<!-- end results -->

The noise and offset rows of the specification (late_noise, late_noise_static, late_offset) stay on signoff/pending until the noise and offset benches of the comparator release are built.
