comparator decision bench

* clock and inputs: +10m, -1m, +1m, +1m, -10m, -1m, -1m, +1m, one decision per period
* Periods 3 and 4 and periods 5 to 7 repeat a decision. The output latch keeps its
* levels there, so only ready shows each new decision.
* periods sets the number of clock pulses, and the post script judges exactly that many
.param tper=40n
.param periods=8
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 10n 100p 100p {tper/2-100p} {tper} {periods})
vdiff d 0 pwl(0 10m 40n 10m 40.1n -1m 80n -1m 80.1n 1m 160n 1m 160.1n -10m 200n -10m
+ 200.1n -1m 280n -1m 280.1n 1m 340n 1m)
einp inp 0 value={vcm + v(d)/2}
einn inn 0 value={vcm - v(d)/2}

xdut clk inp inn outp outn rdy vdd vss comparator_late

* the load of a sequencer input on each output
cloadp outp 0 5f
cloadn outn 0 5f
cloadr rdy 0 5f

.control
set wr_singlescale
set wr_vecnames
tran 20p 330n
wrdata decision.dat v(clk) v(inp) v(inn) v(outp) v(outn) v(rdy)
.endc

.end
