# tclsh tests/cases/matching_netlist.tcl ?PATH? writes matching_extracted.spice, or PATH
set cases [file dirname [file normalize [info script]]]
set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $cases matching_extracted.spice]}]

# drain gate source bulk model and parameters, numbered X0 on in this order
set devices {
    {vdd__label6xt9 clk__label4xt4 xn vdd__label6xt0 sg13_lv_pmos ad=0.365p pd=1.73u as=0.515p ps=3.03u w=1u l=0.13u pre_layout=0}
    {rdy__label5xt0 rdyb vdd__label6xt2 vdd__label6xt0 sg13_lv_pmos ad=0.515p pd=3.03u as=0.515p ps=3.03u w=1u l=0.13u pre_layout=0}
    {tail__a_n1574_1140t1 inp__label0xt2 xn__a_n1190_1140t2 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0}
    {vdd__label6xt3 op__a_n750_3060t2 sn__a_416_2560t1 vdd__label6xt0 sg13_lv_pmos ad=0.54725p pd=2.73u as=0.1545p ps=1.63u w=0.3u l=0.13u pre_layout=0}
    {outp__label3xt0 sn__a_416_2560t2 vss__label7xt7 vss sg13_lv_nmos ad=0.1825p pd=1.23u as=0.31125p ps=1.73u w=0.5u l=0.13u pre_layout=0}
    {xp__a_n1446_1140t2 inn__label1xt2 tail__a_n1574_1140t1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0}
    {outp__label3xt1 outn__label2xt2 n1 vdd__label6xt0 sg13_lv_pmos ad=1.03p pd=5.03u as=0.73p ps=2.73u w=2u l=0.13u pre_layout=0}
    {n1 sn__a_416_2560t2 vdd__label6xt3 vdd__label6xt0 sg13_lv_pmos ad=0.73p pd=2.73u as=0.54725p ps=2.73u w=2u l=0.13u pre_layout=0}
    {vss__label7xt3 sp outn__label2xt1 vss sg13_lv_nmos ad=0.31125p pd=1.73u as=0.1825p ps=1.23u w=0.5u l=0.13u pre_layout=0}
    {xn__a_n1190_1140t5 inp__label0xt0 tail__a_n1574_1140t4 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0}
    {vss__label7xt7 op__a_n750_3060t2 sn__a_416_2560t0 vss sg13_lv_nmos ad=0.31125p pd=1.73u as=0.515p ps=3.03u w=1u l=0.13u pre_layout=0}
    {vdd__label6xt1 sp n2 vdd__label6xt0 sg13_lv_pmos ad=0.54725p pd=2.73u as=0.73p ps=2.73u w=2u l=0.13u pre_layout=0}
    {outn__label2xt1 outp__label3xt3 vss__label7xt33 vss sg13_lv_nmos ad=0.1825p pd=1.23u as=0.2575p ps=2.03u w=0.5u l=0.13u pre_layout=0}
    {vss__label7xt1 sn n4 vss sg13_lv_nmos ad=0.2575p pd=2.03u as=0.1825p ps=1.23u w=0.5u l=0.13u pre_layout=0}
    {n3 sp__a_n1540_2560t2 vss__label7xt25 vss sg13_lv_nmos ad=0.1825p pd=1.23u as=0.2575p ps=2.03u w=0.5u l=0.13u pre_layout=0}
    {op__a_n750_3060t1 on__a_n1368_2960t2 xp__a_n1446_1140t0 vss sg13_lv_nmos ad=1.03p pd=5.03u as=1.03p ps=5.03u w=2u l=0.13u pre_layout=0}
    {sp__a_n1540_2560t1 on vdd__label6xt1 vdd__label6xt0 sg13_lv_pmos ad=0.1545p pd=1.63u as=0.54725p ps=2.73u w=0.3u l=0.13u pre_layout=0}
    {n4 outn__label2xt3 rdyb__a_n261_2410t1 vss sg13_lv_nmos ad=0.1825p pd=1.23u as=0.2575p ps=2.03u w=0.5u l=0.13u pre_layout=0}
    {tail__a_n1574_1140t4 inn__label1xt0 xp__a_n1446_1140t5 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0}
    {vss__label7xt30 clk__label4xt0 tail__a_n1574_1140t10 vss sg13_lv_nmos ad=0.39p pd=2.39u as=0.69p ps=4.69u w=2u l=0.13u pre_layout=0}
    {n2 outp__label3xt3 outn__label2xt0 vdd__label6xt0 sg13_lv_pmos ad=0.73p pd=2.73u as=1.03p ps=5.03u w=2u l=0.13u pre_layout=0}
    {n5__a_n562_3470t0 sn rdyb__a_n261_2410t0 vdd__label6xt0 sg13_lv_pmos ad=0.515p pd=3.03u as=0.365p ps=1.73u w=1u l=0.13u pre_layout=0}
    {rdyb__a_n261_2410t2 outp__label3xt2 n3 vss sg13_lv_nmos ad=0.2575p pd=2.03u as=0.1825p ps=1.23u w=0.5u l=0.13u pre_layout=0}
    {vdd__label6xt8 sp__a_n1540_2560t2 n5__a_n562_3470t1 vdd__label6xt0 sg13_lv_pmos ad=0.365p pd=1.73u as=0.515p ps=3.03u w=1u l=0.13u pre_layout=0}
    {rdyb__a_n261_2410t0 outn__label2xt3 n5__a_n562_3470t2 vdd__label6xt0 sg13_lv_pmos ad=0.365p pd=1.73u as=0.515p ps=3.03u w=1u l=0.13u pre_layout=0}
    {tail__a_n1574_1140t11 clk__label4xt0 vss__label7xt30 vss sg13_lv_nmos ad=0.69p pd=4.69u as=0.39p ps=2.39u w=2u l=0.13u pre_layout=0}
    {n5 outp__label3xt2 vdd__label6xt8 vdd__label6xt0 sg13_lv_pmos ad=0.515p pd=3.03u as=0.365p ps=1.73u w=1u l=0.13u pre_layout=0}
    {sp__a_n1540_2560t0 on vss__label7xt3 vss sg13_lv_nmos ad=0.515p pd=3.03u as=0.31125p ps=1.73u w=1u l=0.13u pre_layout=0}
    {op__a_n750_3060t0 on__a_n1368_2960t2 vdd__label6xt4 vdd__label6xt0 sg13_lv_pmos ad=0.6225p pd=2.73u as=1.03p ps=5.03u w=2u l=0.13u pre_layout=0}
    {xn__a_n1190_1140t0 op on__a_n1368_2960t0 vss sg13_lv_nmos ad=1.03p pd=5.03u as=1.03p ps=5.03u w=2u l=0.13u pre_layout=0}
    {vdd__label6xt11 clk__label4xt2 op__a_n750_3060t0 vdd__label6xt0 sg13_lv_pmos ad=0.365p pd=1.73u as=0.6225p ps=2.73u w=1u l=0.13u pre_layout=0}
    {on__a_n1368_2960t1 clk__label4xt3 vdd__label6xt9 vdd__label6xt0 sg13_lv_pmos ad=0.6225p pd=2.73u as=0.365p ps=1.73u w=1u l=0.13u pre_layout=0}
    {rdy__label5xt1 rdyb vss__label7xt5 vss sg13_lv_nmos ad=0.2575p pd=2.03u as=0.2575p ps=2.03u w=0.5u l=0.13u pre_layout=0}
    {vdd__label6xt5 op on__a_n1368_2960t1 vdd__label6xt0 sg13_lv_pmos ad=1.03p pd=5.03u as=0.6225p ps=2.73u w=2u l=0.13u pre_layout=0}
    {xp clk__label4xt1 vdd__label6xt11 vdd__label6xt0 sg13_lv_pmos ad=0.515p pd=3.03u as=0.365p ps=1.73u w=1u l=0.13u pre_layout=0}
    {vss__label7xt28 outn__label2xt2 outp__label3xt0 vss sg13_lv_nmos ad=0.2575p pd=2.03u as=0.1825p ps=1.23u w=0.5u l=0.13u pre_layout=0}
}

set capacitors {}
proc wires {femtofarads args} {
    foreach pair $args {
        lappend ::capacitors [list {*}[lsort $pair] $femtofarads]
    }
}

# Wiring totals in fF, each the sum of the groups below that touch the net:
#   xn   4 x 0.9817 vss + 2 x 0.6843 xp + 4 x 0.4863 tail + 4 x 0.6463 inp
#        + 2 x 0.0578 vdd + 2 x 0.0557 clk = 3.9268 + 1.3686 + 1.9452 + 2.5852 + 0.1156 + 0.1114 = 10.0528
#   xp   4 x 0.9877 vss + 2 x 0.6843 xn + 4 x 0.4859 tail + 4 x 0.64825 inn
#        + 2 x 0.0570 vdd + 2 x 0.0557 clk = 3.9508 + 1.3686 + 1.9436 + 2.5930 + 0.1140 + 0.1114 = 10.0814
#   on   2 x 0.9 op + 2 x 0.6 vdd + 2 x 0.0402 clk + 4 x 0.7308 vss = 1.8 + 1.2 + 0.0804 + 2.9232 = 6.0036
#   op   2 x 0.9 on + 2 x 0.6 vdd + 2 x 0.0401 clk + 4 x 0.7307 vss = 1.8 + 1.2 + 0.0802 + 2.9228 = 6.0030
#   sp   2 x 0.9 vss + 2 x 0.75 vdd + 0.146 outn = 1.8 + 1.5 + 0.146 = 3.446
#   sn   2 x 0.9 vss + 2 x 0.75 vdd + 0.150 outp = 1.8 + 1.5 + 0.150 = 3.450
#   inp  4 x 0.6463 xn + 2 x 0.02931 clk + 4 x 0.9 tail + 4 x 0.8 vss = 2.5852 + 0.05862 + 3.6 + 3.2 = 9.44382
#   inn  4 x 0.64825 xp + 2 x 0.02924 clk + 4 x 0.9 tail + 4 x 0.8 vss = 2.5930 + 0.05848 + 3.6 + 3.2 = 9.45148
# so xn and xp differ by 0.0286 fF, 0.284 % of their mean and the most of the four pairs
# (on and op 0.010 %, sp and sn 0.116 %, inp and inn 0.081 %), and clk couples
# 0.05862 fF to inp and 0.05848 fF to inn, 0.00014 fF apart.

# xn and xp
wires 0.9817 {xn__a_n1190_1140n2 vss} {xn__a_n1190_1140n5 vss} {xn__a_n1190_1140t2 vss} {xn__a_n1190_1140t5 vss}
wires 0.9877 {xp__a_n1446_1140n1 vss} {xp__a_n1446_1140n5 vss} {xp__a_n1446_1140t2 vss} {xp__a_n1446_1140t5 vss}
wires 0.6843 {xn__a_n1190_1140n2 xp__a_n1446_1140n1} {xn__a_n1190_1140t2 xp__a_n1446_1140t2}
wires 0.4863 {xn__a_n1190_1140n2 tail__a_n1574_1140n15} {xn__a_n1190_1140n5 tail__a_n1574_1140n3} \
    {xn__a_n1190_1140t2 tail__a_n1574_1140t1} {xn__a_n1190_1140t5 tail__a_n1574_1140t4}
wires 0.4859 {xp__a_n1446_1140n1 tail__a_n1574_1140n15} {xp__a_n1446_1140n5 tail__a_n1574_1140n3} \
    {xp__a_n1446_1140t2 tail__a_n1574_1140t1} {xp__a_n1446_1140t5 tail__a_n1574_1140t4}
wires 0.6463 {xn__a_n1190_1140n2 inp__label0xn2} {xn__a_n1190_1140n5 inp__label0xn1} \
    {xn__a_n1190_1140t2 inp__label0xt2} {xn__a_n1190_1140t5 inp__label0xt0}
wires 0.64825 {xp__a_n1446_1140n1 inn__label1xn3} {xp__a_n1446_1140n5 inn__label1xn1} \
    {xp__a_n1446_1140t2 inn__label1xt2} {xp__a_n1446_1140t5 inn__label1xt0}
wires 0.0578 {xn__a_n1190_1140n2 vdd__label6xn13} {xn__a_n1190_1140t5 vdd__label6xt0}
wires 0.0570 {xp__a_n1446_1140n1 vdd__label6xn13} {xp__a_n1446_1140t5 vdd__label6xt0}
wires 0.0557 {xn__a_n1190_1140n2 clk__label4xn1} {xn__a_n1190_1140t5 clk__label4xn3} \
    {xp__a_n1446_1140n1 clk__label4xn1} {xp__a_n1446_1140t5 clk__label4xn3}

# inputs
wires 0.02931 {inp__label0xn2 clk__label4xn1} {inp__label0xt0 clk__label4xn3}
wires 0.02924 {inn__label1xn1 clk__label4xn1} {inn__label1xt2 clk__label4xn3}
wires 0.9 {inp__label0xn1 tail__a_n1574_1140n3} {inp__label0xn2 tail__a_n1574_1140n15} \
    {inp__label0xt0 tail__a_n1574_1140t4} {inp__label0xt2 tail__a_n1574_1140t1} \
    {inn__label1xn1 tail__a_n1574_1140n3} {inn__label1xn3 tail__a_n1574_1140n15} \
    {inn__label1xt0 tail__a_n1574_1140t4} {inn__label1xt2 tail__a_n1574_1140t1}
wires 0.8 {inp__label0xn1 vss} {inp__label0xn2 vss} {inp__label0xt0 vss} {inp__label0xt2 vss} \
    {inn__label1xn1 vss} {inn__label1xn3 vss} {inn__label1xt0 vss} {inn__label1xt2 vss}

# on and op
wires 0.9 {on__a_n1368_2960n0 op__a_n750_3060n0} {on__a_n1368_2960t0 op__a_n750_3060t0}
wires 0.6 {on__a_n1368_2960n1 vdd__label6xt0} {on__a_n1368_2960t1 vdd__label6xn13} \
    {op__a_n750_3060n1 vdd__label6xt0} {op__a_n750_3060t1 vdd__label6xn13}
wires 0.0402 {on__a_n1368_2960n0 clk__label4xn1} {on__a_n1368_2960t0 clk__label4xn3}
wires 0.0401 {op__a_n750_3060n0 clk__label4xn1} {op__a_n750_3060t0 clk__label4xn3}
wires 0.7308 {on__a_n1368_2960n0 vss} {on__a_n1368_2960n1 vss} {on__a_n1368_2960t0 vss} {on__a_n1368_2960t1 vss}
wires 0.7307 {op__a_n750_3060n0 vss} {op__a_n750_3060n1 vss} {op__a_n750_3060t0 vss} {op__a_n750_3060t1 vss}

# sp and sn
wires 0.9 {sp__a_n1540_2560n0 vss} {sp__a_n1540_2560t0 vss} {sn__a_416_2560n0 vss} {sn__a_416_2560t0 vss}
wires 0.75 {sp__a_n1540_2560n0 vdd__label6xn13} {sp__a_n1540_2560t0 vdd__label6xt0} \
    {sn__a_416_2560n0 vdd__label6xn13} {sn__a_416_2560t0 vdd__label6xt0}
wires 0.146 {sp__a_n1540_2560n0 outn__label2xn0}
wires 0.150 {sn__a_416_2560n0 outp__label3xn0}

# other nets
wires 0.2729 {clk__label4xn1 vss}
wires 0.2775 {clk__label4xn1 vdd__label6xn13}
wires 0.1361 {clk__label4xn1 rdyb__a_n261_2410n0}
wires 0.0998 {clk__label4xn3 n5__a_n562_3470n1}
wires 0.8122 {tail__a_n1574_1140t1 vss} {tail__a_n1574_1140t4 vss}
wires 0.5962 {vdd__label6xt0 vss}
wires 0.1987 {vdd__label6xn13 vss}
wires 0.35 {outn__label2xn0 outp__label3xn0}
wires 0.42 {rdy__label5xt0 vss}
wires 0.3 {rdyb__a_n261_2410n0 vss}

# the pieces of each net, in name order
set pieces [dict create]
foreach device $devices {
    foreach piece [lrange $device 0 3] {
        dict set pieces [regsub {__.*$} $piece {}] $piece 1
    }
}
foreach capacitor $capacitors {
    foreach piece [lrange $capacitor 0 1] {
        dict set pieces [regsub {__.*$} $piece {}] $piece 1
    }
}

set ports {clk inp inn outp outn rdy vdd vss}
foreach port $ports {
    dict set pieces $port $port 1
}

set lines [list "* comparator_late, extracted by Magic" ".subckt comparator_late $ports"]

# long device lines go on from w= on a continuation line, so that the reader joins them
set index 0
foreach device $devices {
    set line "X$index $device"
    if {[string length $line] > 140} {
        set break [string first " w=" $line]
        set line "[string range $line 0 $break-1]\n+[string range $line $break end]"
    }
    lappend lines $line
    incr index
}

# each net's pieces in a chain of 25 ohm links
set index 0
dict for {net names} $pieces {
    set names [lsort [dict keys $names]]
    foreach first [lrange $names 0 end-1] second [lrange $names 1 end] {
        lappend lines "Rw$index $first $second 25"
        incr index
    }
}

# capacitors in order of their pieces
set index 0
foreach capacitor [lsort -index 0 [lsort -index 1 $capacitors]] {
    lassign $capacitor first second femtofarads
    lappend lines [format "Cw%d %s %s %.6g" $index $first $second [expr {$femtofarads * 1e-15}]]
    incr index
}
lappend lines ".ends comparator_late"

set channel [open $path w]
puts $channel [join $lines \n]
close $channel
