# Generated cases

Each line names a generated file of this folder and the script that writes it. The other files are written by hand.

- decision_ideal.dat: decision_tables.tcl, the bench's eight periods on an ideal comparator at 1.2 V, written with wr_singlescale
- decision_no_singlescale.dat: decision_tables.tcl, the same run written without wr_singlescale
- decision_cut.dat: decision_tables.tcl, the same run stopped at 90 ns
- decision_appended.dat: decision_tables.tcl, the rows of decision_cut.dat written twice
- decision_late_outputs.dat: decision_tables.tcl, the periods of decision_ideal.dat with outputs that start to switch with ready and take 0.3 ns
- decision_no_ready.dat: decision_tables.tcl, the periods of decision_ideal.dat with ready low in period 6
- slow_run.dat: slow_tables.tcl, a two-period run of the slow-decision bench at 1.2 V with +0.25 mV after +10 mV, outp high at 0.97 vdd and outn at 0.02 vdd at ready 0.8 ns after the clock
- slow_garbled.dat: slow_tables.tcl, the same run with a value on line 5 that is not a number
- matching_extracted.spice: matching_netlist.tcl, a small netlist in the form of the resistive extraction of comparator_late, whose wiring totals and clock couplings the script adds up by hand in its comments (xn 10.0528 fF and xp 10.0814 fF, clk to inp 0.05862 fF and to inn 0.05848 fF)
- reference_paper.tsv: tools/reference_tables.tcl run from the root on reference_paper.md (`tclsh tools/reference_tables.tcl tests/cases/reference_paper.md tests/cases/reference_paper.tsv`), typed by hand from the Markdown and equal to the script's output byte for byte
