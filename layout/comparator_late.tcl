set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here strongarm.tcl]

# pair order: A on inp, B on inn
set pair_order {B A B A A A B B B A B A}

# latch row, mirrored about the ready inverter
set row {
    {vss outn} {xm20 xm21 outp} {outn -} {xm19 xm22 sp} {vss* vdd*} {xm11 xm12 on} {sp sp}
    break
    {{} xn} {{} xm9 clk} {{} vdd} {{} xm7 clk} {on on} {xm3 xm5 op} {xn vdd}
    break
    {vss n5} {xm24 xm28 sp} {- vdd} {xm23 xm27 outp} {rdyb n5}
    break
    {vss vdd} {xm31 xm32 rdyb} {rdy rdy}
    break
    {rdyb n5} {xm25 xm29 outn} {- rdyb} {xm26 xm30 sn} {vss n5}
    break
    {xp vdd} {xm4 xm6 on} {op op} {{} xm8 clk} {{} vdd} {{} xm10 clk} {{} xp}
    break
    {sn sn} {xm13 xm14 op} {vss* vdd*} {xm15 xm18 sn} {outp -} {xm16 xm17 outn} {vss outp}
}

lassign [strongarm::draw comparator_late [file join $root cells comparator_late.spice] \
    [file join $root build gds comparator_late.gds] $pair_order $row] width height
puts "cell $width x $height um"
puts "generated comparator_late"
quit -noprompt
