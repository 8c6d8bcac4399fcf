# Late comparator

The late comparator (cell comparator_late) makes the low-noise decisions of the converter. It is a StrongARM latch on sg13_lv_nmos and sg13_lv_pmos with an nmos input pair, a clocked nmos tail and pmos reset devices. Two inverters buffer the latch nodes with equal loads, a NOR latch holds the decision while the StrongARM is reset, and a NOR gate with an inverter gives the ready output that clocks the sequencer.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | low resets the latch nodes to vdd, high evaluates |
| inp, inn | input | comparator nodes of the two sides, common mode 0.48 V to 0.72 V |
| outp | output | high when inp was above inn at the last evaluation, held through reset |
| outn | output | complement of outp, held through reset |
| rdy | output | rises when the evaluation has decided, falls when clk falls |
| vdd, vss | supply | 1.2 V +- 10 % |

## Operation

While clk is low, the four pmos reset devices hold the drains of the input pair (xn, xp) and the latch nodes (on, op) at vdd, both buffer outputs (sp, sn) are low and the NOR latch keeps the previous decision. When clk rises, the tail conducts and the input pair discharges xn and xp at rates set by inp and inn. The cross-coupled nmos devices then pass the imbalance to on and op, and the cross-coupled pmos devices regenerate it to full levels. With inp above inn, xn and on fall first, so sp rises, which sets outp high and outn low. rdy is the OR of sp and sn, so it rises one gate after the first latch node falls, when the decision is already stored in the NOR latch.

## Devices

| devices | type | w (um) | l (um) | fingers | function |
|---|---|---|---|---|---|
| xm1a to xm1f | nmos | 6 x 4 | 0.26 | 6 x 2 | input on inp, drain xn |
| xm2a to xm2f | nmos | 6 x 4 | 0.26 | 6 x 2 | input on inn, drain xp |
| xm0 | nmos | 4 | 0.13 | 2 | clocked tail |
| xm3, xm4 | nmos | 2 | 0.13 | 1 | cross-coupled latch |
| xm5, xm6 | pmos | 2 | 0.13 | 1 | cross-coupled latch |
| xm7 to xm10 | pmos | 1 | 0.13 | 1 | reset of on, op, xn, xp |
| xm11 to xm14 | nmos, pmos | 0.5, 1 | 0.13 | 1 | buffers sp, sn |
| xm15 to xm22 | nmos, pmos | 0.5, 1 | 0.13 | 1 | NOR latch outp, outn |
| xm23 to xm28 | nmos, pmos | 0.5, 1 | 0.13 | 1 | ready (NOR and inverter) |

Each side of the input pair is six two-finger devices of 4 um, 24 um and 12 fingers in all, so that the layout can interleave the two sides.

## Sizing

### Noise

During evaluation each input device integrates its drain current onto the capacitance of its drain and latch node. With the current noise of one device at 4kT gamma gm (one-sided), the charge noise over the window is 2kT gamma times the integral of gm, while the signal charge is the input times the same integral. Referred to the differential input, the noise of the two devices is

    vn^2 = 4 k T gamma / G,   G = integral of gm dt over the window

The window ends when the latch nodes have fallen to vdd / 2, after which the cross-coupled pair has more gain than the input pair and later noise is divided by it. Writing the integral as the gm/Id ratio times the charge that each side removes,

    G = (gm / Id) x Q,   Q = Cx x vdd + Con x vdd / 2

where Cx is the capacitance at xn and Con that at on. For 0.3 mV at 125 C (kT = 5.50e-21 J) and gamma = 1, G must be at least 4 kT / vn^2 = 2.20e-20 / 9e-8 = 244 fF (S s). At the worst common mode of 0.72 V the pair is in moderate inversion with gm/Id of about 7.5, so Q must be about 33 fC, which at 1.08 V is about 30 fF at each drain. Twelve 2 um fingers of the input pair give about 20 fF of drain junction and overlap capacitance, and the latch, reset and buffer devices add the rest. Halving the pair would halve both gm and the drain capacitance and raise the noise by about the square root of two (from the hand figure, to about 0.43 mV).

The integral is measured on the schematic by `bash tools/integration.sh` (benches/comparator_late_integration.sp, 0.5 mV input, each corner of the specification at both common modes):

| corner | vcm (V) | window (ps) | G (fF) | gm/Id (1/V) | vn, gamma = 1 (uV rms) |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.48 | 298 | 397 | 13.6 | 204 |
| tt, 1.2 V, 27 C | 0.72 | 206 | 283 | 8.1 | 242 |
| ss, 1.08 V, 125 C | 0.48 | 376 | 310 | 11.6 | 266 |
| ss, 1.08 V, 125 C | 0.72 | 303 | 240 | 7.5 | 303 |
| ff, 1.32 V, -40 C | 0.48 | 248 | 485 | 14.4 | 163 |
| ff, 1.32 V, -40 C | 0.72 | 163 | 328 | 8.3 | 198 |

The worst figure, 0.30 mV at ss and 0.72 V, leaves 0.1 mV under the late noise row for the latch devices and for a noise factor above one. The noise rows themselves are measured by the noise bench of the comparator release (.noise on the static case and replay in .tran), which is not built yet.

### Common mode

The comparator nodes start at vdd - 0.6 V and move towards vref / 2, so the input pair sees 0.48 V at 1.08 V and 0.72 V at 1.32 V. At 0.48 V and ss the pair is near weak inversion, which raises gm/Id and lengthens the window, so the low end costs speed, not noise. The decision bench runs both common modes at every corner.

### Offset

The kit's mismatch model gives the threshold of an lv nmos a sigma of 3.9 mV um / sqrt(W L) for each instance. The six instances of one side, 6.24 um2 in all, give 1.56 mV, so the pair has a sigma of 2.2 mV and a 3 sigma offset near 7 mV before the latch devices, which the integration gain divides. This is well inside the 55 mV box. The offset Monte Carlo of the comparator release measures it.

### Decision time

The 750 ns after sampling hold 11 comparisons, about 68 ns a step at the slow corner. A step holds the decision, the sequencer's register and steering decode, and the settling of the steered weight to well under an LSB. A quarter of the step, 17 ns, is given to the comparator, which is the limit of the project's row late_decision_time (time from the rising clock to rdy at 1 mV input). The extracted cell needs under 1 ns at every corner (Verification below), so the row is not what sizes the comparator.

## Layout

layout/comparator_late.tcl draws the cell in Magic from the sizes in cells/comparator_late.spice, so a change of size needs no change of the generator. `make` writes build/gds/comparator_late.gds. The cell is 19.44 um x 20.60 um (400 um2).

The input pair is one row of the twelve two-finger devices in the order A B B A A B B A A B B A, with a dummy gate on its own diffusion at each end tied to vss. Every finger reaches the tail through the same vias, and the clocked tail device has its source in the middle and its drains at both ends for that reason. A ptap ring on vss surrounds the pair and the tail. The latch, reset, buffer and NOR-latch devices form one row mirrored about the ready gate in the middle, under one nwell with an ntap row beneath the vdd strap. The drain buses of xn and xp have equal length and lie between vss shields, and on and op lie between a vss and a vdd shield. inp and inn run on Metal2 across the whole width of the cell. Every port is labelled on drawn metal in the top cell.

The extraction of `signoff extract signoff/sar_adc.toml comparator_late` gives equal wiring on the matched nets:

| nets | wiring capacitance (fF) |
|---|---|
| xn, xp | 10.09, 10.06 |
| on, op | 4.95, 4.96 |
| sp, sn | 4.14, 4.25 |
| inp, inn | 10.68, 10.67 |

The clock couples 0.16 fF to inp and 0.06 fF to inn, because the clock track runs below the input tracks, behind a tail shield.

The decision bench runs on the resistive extraction (parasitics = "rc"). An earlier drawing, in which the middle source of the pair met the tail drain in Metal1, passed on the capacitive extraction but gave about 1.1 mV of offset and two wrong decisions at ff and 0.72 V on the resistive one.

## Verification

signoff run signoff/sar_adc.toml holds comparator_late to the kit's DRC deck, LVS with device sizes and extraction, and runs benches/comparator_decision.sp on the extracted netlist at tt, ss and ff with the input common mode at 0.48 V and 0.72 V. The bench clocks the comparator at 25 MHz with +10 mV, -1 mV, +1 mV, -10 mV, +1 mV and -1 mV, and its post script (benches/comparator_decision.tcl) prints the number of wrong decisions and the slowest time to rdy at 1 mV.

| row | figure | limit |
|---|---|---|
| late_decisions | comparator_decision.wrong_decisions | at most 0 |
| late_decision_time | comparator_decision.decision_ns | at most 17 ns |

A decision is taken as right when, just before clk falls, outp and outn are at full levels (above 0.9 vdd and below 0.1 vdd) with the sign of the input and rdy is high.

On the resistive extraction `signoff run signoff/sar_adc.toml` gives no wrong decision and these decision times at 1 mV:

| corner | vcm 0.48 V (ns) | vcm 0.72 V (ns) |
|---|---|---|
| tt, 1.2 V, 27 C | 0.528 | 0.420 |
| ss, 1.08 V, 125 C | 0.777 | 0.699 |
| ff, 1.32 V, -40 C | 0.374 | 0.276 |

The noise and offset rows of the specification (late_noise, late_noise_static, late_offset) stay on signoff/pending until the noise and offset benches of the comparator release are built.
