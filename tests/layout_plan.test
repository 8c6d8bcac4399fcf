package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout strongarm.tcl]
set netlist [file join $root cells comparator_late.spice]
set devices [layout::read_devices $netlist]
set late_order {B A B A A A B B B A B A}

# the latch row of layout/comparator_late.tcl
set late_row {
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
set late_drawn {xm1a xm1b xm1c xm1d xm1e xm1f xm2a xm2b xm2c xm2d xm2e xm2f xmd1 xmd2 xm0}

proc row_with {from to} {
    set text [string map [list $from $to] $::late_row]
    if {$text eq $::late_row} {
        error "the late row does not hold '$from'"
    }
    return $text
}

# pair order

test plan-pair-late {the late order puts B at the left end and A at the right end, A at 2, 4, 5, 6, 10 and 12} -body {
    set placed [strongarm::pair_row $devices $late_order]
    set positions {}
    foreach entry $placed number [layout::iota 12] {
        if {[lindex $entry 0] eq "A"} {
            lappend positions [expr {$number + 1}]
        }
    }
    list [lmap entry $placed {lindex $entry 1}] $positions
} -result {{xm2a xm1a xm2b xm1b xm1c xm1d xm2c xm2d xm2e xm1e xm2f xm1f} {2 4 5 6 10 12}}

test plan-pair-other {another order with six devices a side is drawn as given} -body {
    lmap entry [strongarm::pair_row $devices {A B B A A B B A A B B A}] {lindex $entry 0}
} -result {A B B A A B B A A B B A}

test plan-pair-short-a {an order with one A too few fails and names the side and both counts} -body {
    strongarm::pair_row $devices {B A B A A A B B B B A}
} -returnCodes error -result {the pair order has 5 devices on side A and the netlist 6 (gate on inp)}

test plan-pair-long-b {an order with one B too many fails} -body {
    strongarm::pair_row $devices {B A B A A A B B B A B A B}
} -returnCodes error -result {the pair order has 7 devices on side B and the netlist 6 (gate on inn)}

test plan-pair-unknown {a side other than A and B fails with its name} -body {
    strongarm::pair_row $devices {B A B A A A B C B A B A}
} -returnCodes error -result {the pair order names the side 'C'; the sides are A (gate on inp) and B (gate on inn)}

test plan-pair-garbled {a comma in the order is an unknown side} -body {
    strongarm::pair_row $devices {B A B, A A A B B B A B A}
} -returnCodes error -result {the pair order names the side 'B,'; the sides are A (gate on inp) and B (gate on inn)}

test plan-pair-empty {an empty order fails} -body {
    strongarm::pair_row $devices {}
} -returnCodes error -result {the pair order is empty}

test plan-pair-length {a pair device of another length fails} -body {
    set changed $devices
    dict set changed xm2f l 0.3
    strongarm::pair_row $changed $late_order
} -returnCodes error -result {xm2f: every pair device must have the model, finger and length of xm1a}

test plan-pair-one-finger {a one-finger pair device fails} -body {
    set changed $devices
    dict set changed xm1c ng 1
    strongarm::pair_row $changed $late_order
} -returnCodes error -result {xm1c: the pair row is drawn for two-finger devices}

# dummies and tail

test plan-dummies {the late comparator has a dummy for each end of the pair} -body {
    strongarm::pair_dummies $devices [strongarm::pair_row $devices $late_order]
} -result {xmd1 xmd2}

test plan-dummies-missing {a netlist without the dummies fails} -body {
    set changed [dict remove $devices xmd1 xmd2]
    strongarm::pair_dummies $changed [strongarm::pair_row $changed $late_order]
} -returnCodes error -result {the pair row needs one dummy at each end (gate on vss, one side on tail), and the netlist has 0}

test plan-dummies-one {one dummy is not enough} -body {
    set changed [dict remove $devices xmd2]
    strongarm::pair_dummies $changed [strongarm::pair_row $changed $late_order]
} -returnCodes error -result {the pair row needs one dummy at each end (gate on vss, one side on tail), and the netlist has 1}

test plan-dummies-shorted {a dummy with both sides on tail is not the drawn form} -body {
    set changed $devices
    dict set changed xmd1 nets {tail vss tail vss}
    strongarm::pair_dummies $changed [strongarm::pair_row $changed $late_order]
} -returnCodes error -result {xmd1: a pair dummy must have one side on tail and the other on vss}

test plan-dummies-width {a dummy of another finger fails} -body {
    set changed $devices
    dict set changed xmd2 finger 1.0
    strongarm::pair_dummies $changed [strongarm::pair_row $changed $late_order]
} -returnCodes error -result {xmd2: a pair dummy must have the model, finger and length of xm2a}

test plan-tail {the tail is the clocked device on tail} -body {
    strongarm::tail_device $devices
} -result xm0

test plan-tail-missing {a netlist without a tail fails} -body {
    strongarm::tail_device [dict remove $devices xm0]
} -returnCodes error -result {the netlist needs exactly one tail device (drain tail, gate clk, source vss), and it has 0}

# latch row

test plan-row-late {the late row matches the netlist} -body {
    strongarm::check_row $devices $late_row $late_drawn
} -result {}

test plan-row-unknown {a device that is not in the netlist fails} -body {
    strongarm::check_row $devices [row_with {xm31 xm32 rdyb} {xm99 xm32 rdyb}] $late_drawn
} -returnCodes error -result {the latch row names xm99, which is not a device of the netlist}

test plan-row-missing {a row without the inverter fails and names both devices} -body {
    strongarm::check_row $devices [row_with "break\n    {vss vdd} {xm31 xm32 rdyb} {rdy rdy}" ""] $late_drawn
} -returnCodes error -result {the latch row leaves out xm31, xm32}

test plan-row-twice {a device drawn twice fails} -body {
    strongarm::check_row $devices [row_with {{xm26 xm30 sn}} {{xm24 xm30 sn}}] $late_drawn
} -returnCodes error -result {the latch row draws xm24 twice}

test plan-row-kind {a pmos in the nmos column fails} -body {
    strongarm::check_row $devices [row_with {xm31 xm32 rdyb} {xm32 xm31 rdyb}] $late_drawn
} -returnCodes error -result {xm32 is a sg13_lv_pmos in the nmos column of the latch row}

test plan-row-gate {a gate on the wrong track fails} -body {
    strongarm::check_row $devices [row_with {xm31 xm32 rdyb} {xm31 xm32 rdy}] $late_drawn
} -returnCodes error -result {the latch row gives xm31 the gate net rdy, and the netlist rdyb}

test plan-row-strip {a strip on the wrong net fails} -body {
    strongarm::check_row $devices [row_with {{rdy rdy}} {{rdy rdz}}] $late_drawn
} -returnCodes error -result {the latch row puts xm32 between vdd and rdz, and the netlist between rdy and vdd}

test plan-row-joined {an uncontacted strip between devices of two stacks fails} -body {
    strongarm::check_row $devices [row_with {{xm23 xm27 outp}} {{xm25 xm27 outp}}] $late_drawn
} -returnCodes error -result {the latch row gives xm25 the gate net outp, and the netlist outn}

test plan-row-joined-nets {an uncontacted strip that would join two nets fails} -body {
    strongarm::check_row $devices [row_with {{xm23 xm27 outp}} {{xm25 xm27 outn}}] $late_drawn
} -returnCodes error -result {the uncontacted nmos strip between xm24 and xm25 would join n3 and n4}

test plan-row-uncontacted-shared {an uncontacted strip on a net that other devices reach fails} -body {
    strongarm::check_row $devices [row_with {{outp -}} {{- -}}] $late_drawn
} -returnCodes error -result {the uncontacted nmos strip between xm15 and xm16 is outp, which other devices reach too}

test plan-row-uncontacted-widths {devices of two widths beside an uncontacted strip fail} -body {
    set changed $devices
    dict set changed xm18 finger 1.5
    strongarm::check_row $changed $late_row $late_drawn
} -returnCodes error -result {xm18 and xm17 beside an uncontacted pmos strip must have one width}

test plan-row-uncontacted-end {an uncontacted strip at the end of a group fails} -body {
    strongarm::check_row $devices [row_with {{vss n5} {xm24 xm28 sp}} {{- n5} {xm24 xm28 sp}}] $late_drawn
} -returnCodes error -result {an uncontacted nmos strip must lie between two gates}

test plan-row-pair {a pair device in the latch row fails} -body {
    strongarm::check_row $devices [row_with {xm31 xm32 rdyb} {xm1a xm32 rdyb}] $late_drawn
} -returnCodes error -result {the latch row names xm1a, which the pair row draws}

test plan-row-entry {an entry of four words fails} -body {
    strongarm::check_row $devices [row_with {{rdy rdy}} {{rdy rdy rdy rdy}}] $late_drawn
} -returnCodes error -result {the latch row entry {rdy rdy rdy rdy} is neither a side {nmos pmos} nor a gate {nmos pmos net}}

test plan-row-alternation {two sides together fail} -body {
    strongarm::check_row $devices [row_with {{rdy rdy}} {{rdy rdy} {vss vdd}}] $late_drawn
} -returnCodes error -result {the latch row must alternate sides and gates from a side to a side, and {vss vdd} breaks that}

test plan-row-gate-end {a group that ends on a gate fails} -body {
    strongarm::check_row $devices [row_with {{xm31 xm32 rdyb} {rdy rdy}} {{xm31 xm32 rdyb}}] $late_drawn
} -returnCodes error -result {the latch row must alternate sides and gates from a side to a side, and {xm31 xm32 rdyb} breaks that}

test plan-row-breaks {two breaks together fail} -body {
    strongarm::check_row $devices [row_with "break\n    {vss vdd}" "break\n    break\n    {vss vdd}"] $late_drawn
} -returnCodes error -result {the latch row has an empty group: a break at its start or end, or two breaks together}

test plan-row-shield {only vss and vdd strips tie to the shields} -body {
    strongarm::check_row $devices [row_with {{sp sp}} {{sp* sp}}] $late_drawn
} -returnCodes error -result {only an nmos vss or a pmos vdd strip ties to a shield, not the nmos strip sp*}

test plan-row-lone-strip {a strip with no gate beside it fails} -body {
    strongarm::check_row $devices [row_with {{{} xn} {{} xm9 clk}} {{vss xn} {{} xm9 clk}}] $late_drawn
} -returnCodes error -result {the nmos strip vss has no nmos gate beside it}

# lanes

test plan-lanes {lanes are centred, with a pitch inside a group and a wider step at a break} -body {
    strongarm::place_lanes {{a b} {c d e} {f g} break {h i} {j k l} {m n}} 0.43 0.51
} -result {{-1.115 {a b}} {-0.685 {c d e}} {-0.255 {f g}} {-0.255 break} {0.255 {h i}} {0.685 {j k l}} {1.115 {m n}}}

test plan-lanes-late {the late row is symmetric about the ready inverter's gate} -body {
    set lanes [strongarm::place_lanes $late_row 0.43 0.51]
    set places {}
    foreach lane $lanes {
        if {[lindex $lane 1] ne "break"} {
            lappend places [lindex $lane 0]
        }
    }
    list [lindex [lsearch -inline -index 1 $lanes {xm31 xm32 rdyb}] 0] [expr {[lindex $places 0] + [lindex $places end]}]
} -result {0.000 0.0}

# rule values

test plan-rules-no-kit {without the kit's rule set the generator stops} -body {
    layout::load_rules
} -returnCodes error -result {the kit's rule set sg13g2::ruleset is missing: start Magic with the kit's magicrc}

test plan-rules-not-loaded {a rule asked before loading fails} -body {
    layout::rule contact_size
} -returnCodes error -result {the rule values are not loaded: call layout::load_rules first}

# values as the kit's ihp-sg13g2.tcl states them
set kit_rules {
    poly_surround 0.07 diff_surround 0.07 gate_to_diffcont 0.19 gate_to_polycont 0.22
    gate_extension 0.18 diff_extension 0.18 contact_size 0.16 via_size 0.20 metal_surround 0.05
    sub_surround 0.31 diff_spacing 0.21 poly_spacing 0.18 diff_poly_space 0.07 diff_gate_space 0.07
    metal_spacing 0.18 mmetal_spacing 0.21 res_to_cont 0.20 res_diff_spacing 0.18
}

test plan-rules-pitches {the latch-row pitch and break and the pair pitch follow from the kit's rules} -setup {
    namespace eval ::sg13g2 {}
    set ::sg13g2::ruleset $kit_rules
} -body {
    layout::load_rules
    list [layout::grid_up [expr {[layout::rule pad_width] / 2.0 + [layout::rule stripe] / 2.0 + [layout::rule metal_spacing]}]] \
        [layout::grid_up [expr {2 * [layout::strip_half] + [layout::rule diff_spacing]}]] \
        [layout::grid_up [expr {0.26 / 2.0 + [layout::rule gate_to_diffcont]}]] \
        [format %.3f [layout::stripe_inset]]
} -cleanup {
    namespace delete ::sg13g2
    set layout::rules {}
} -result {0.43 0.51 0.32 0.020}

test plan-rules-missing {a rule set without via_size fails} -setup {
    namespace eval ::sg13g2 {}
    set ::sg13g2::ruleset [dict remove $kit_rules via_size]
} -body {
    layout::load_rules
} -cleanup {
    namespace delete ::sg13g2
    set layout::rules {}
} -returnCodes error -result {the kit's rule set has no via_size}

test plan-rules-garbled {a rule that is not a size fails} -setup {
    namespace eval ::sg13g2 {}
    set ::sg13g2::ruleset [dict replace $kit_rules metal_spacing 0.1.8]
} -body {
    layout::load_rules
} -cleanup {
    namespace delete ::sg13g2
    set layout::rules {}
} -returnCodes error -result {the kit's rule metal_spacing is not a size: 0.1.8}

test plan-grid-up {sizes round up to 10 nm, and a size on the grid stays} -body {
    list [layout::grid_up 0.43] [layout::grid_up 0.255] [layout::grid_up 0.4301] [layout::grid_up 0.51]
} -result {0.43 0.26 0.44 0.51}

cleanupTests
