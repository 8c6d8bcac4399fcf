package require Tcl 8.6
package require coirra::decision
package require coirra::config
package require coirra::ngspice
package provide coirra::integration 0.1

namespace eval ::coirra::integration {
    namespace export main deck read_log input_devices
    variable columns {corner vcm_v vdd_v temp_c window_ps gm_integral_ff gm_over_id noise_uv end_common_v}
    variable common_modes {0.48 0.72}
    variable boltzmann 1.380649e-23
    variable cell comparator_late
}

# Instances of the cell whose gate is inp or inn, by side. Only the kit's
# transistor subcircuits (x lines) are read, which is all the cell holds.
proc ::coirra::integration::input_devices {path cell} {
    set text [::coirra::decision::text_of $path netlist]
    regsub -all {\n\+} $text " " text

    set inside 0
    set found 0
    set sides [dict create inp {} inn {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index [lindex $words 0] 0] ne "x" || [llength $words] < 6} {
            continue
        }
        lassign $words name drain gate source bulk model
        if {$gate in {inp inn}} {
            dict lappend sides $gate [list $name $model]
        }
    }
    if {$found == 0} {
        error "$path holds no subcircuit $cell"
    }
    foreach side {inp inn} {
        if {[llength [dict get $sides $side]] == 0} {
            error "$cell in $path has no device with its gate on $side"
        }
    }
    return $sides
}

proc ::coirra::integration::deck_name {corner vcm} {
    return [dict get $corner name]_$vcm
}

proc ::coirra::integration::deck {corner vcm netlist devices} {
    variable cell
    dict with corner {}
    foreach part {res cap} {
        if {![info exists $part]} {
            set $part typ
        }
    }
    set parameters {}
    if {[info exists params]} {
        dict for {key value} $params {
            lappend parameters ".param $key=$value"
        }
    }

    set save {}
    set sums {}
    foreach side {inp inn} {
        set gm {}
        set id {}
        foreach device [dict get $devices $side] {
            lassign $device instance model
            foreach quantity {gm ids} {
                set vector "@n.xdut.$instance.n$model\[$quantity\]"
                lappend save "+ $vector"
                if {$quantity eq "gm"} {
                    lappend gm $vector
                } else {
                    lappend id $vector
                }
            }
        }
        lappend sums "let gm_$side = [join $gm { + }]" "let id_$side = [join $id { + }]"
    }

    return [join [list \
        "late comparator integration gain, corner $name, vcm $vcm V" \
        "" \
        "* models, temperature and supply of the corner" \
        ".lib cornerMOSlv.lib mos_$process" \
        ".lib cornerRES.lib res_$res" \
        ".lib cornerCAP.lib cap_$cap" \
        ".temp $temp" \
        ".options reltol=1e-4 num_threads=1" \
        ".param vdd=$vdd vcm=$vcm" \
        {*}$parameters \
        ".include $netlist" \
        "" \
        "* clock, and inputs 0.5 mV apart about the common mode" \
        "vvdd vdd 0 {vdd}" \
        "vvss vss 0 0" \
        "vclk clk 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)" \
        "vinp inp 0 {vcm + 0.5m}" \
        "vinn inn 0 {vcm - 0.5m}" \
        "xdut clk inp inn outp outn rdy vdd vss $cell" \
        "" \
        ".control" \
        "save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.on) v(xdut.op)" \
        {*}$save \
        "tran 1p 6n" \
        "" \
        "* gm and current of each side of the input pair" \
        {*}$sums \
        "let gm_side = (gm_inp + gm_inn) / 2" \
        "let id_side = (id_inp + id_inn) / 2" \
        "let common = (v(xdut.on) + v(xdut.op)) / 2" \
        "let input = (v(inp) + v(inn)) / 2" \
        "" \
        "* window from the rising clock until on and op average vdd / 2" \
        "meas tran supply avg v(vdd) from=0 to=6n" \
        "meas tran input_common avg input from=0 to=6n" \
        "let half = supply / 2" \
        "meas tran t_clock when v(clk)=\$&half rise=1" \
        "meas tran t_end when common=\$&half fall=1" \
        "meas tran end_common find common at=t_end" \
        "meas tran gm_integral integ gm_side from=t_clock to=t_end" \
        "meas tran id_integral integ id_side from=t_clock to=t_end" \
        "let window = t_end - t_clock" \
        "" \
        "* the decision, outp high for inp above inn" \
        "meas tran outp_end find v(outp) at=5.9n" \
        "meas tran outn_end find v(outn) at=5.9n" \
        "echo \"decision outp_v \$&outp_end outn_v \$&outn_end\"" \
        "echo \"result vdd_v \$&supply vcm_v \$&input_common window_s \$&window gm_integral_s \$&gm_integral id_integral_c \$&id_integral end_common_v \$&end_common\"" \
        ".endc" \
        "" \
        ".end" \
        ""] \n]
}

# What ngspice ran, from its own log: the corner from the title it echoes,
# the temperature of the analysis, the figures of the result line and the
# levels of the decision line, which must be outp high.
proc ::coirra::integration::read_log {text} {
    set circuits [regexp -all -inline -line {^Circuit: (.*)$} $text]
    if {[llength $circuits] == 0} {
        error "no circuit title in the log"
    }
    if {![regexp {corner ([A-Za-z0-9_-]+), vcm} [lindex $circuits 1] -> corner]} {
        error "no corner in the circuit title '[string trim [lindex $circuits 1]]'"
    }

    set temperatures [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $text]
    if {[llength $temperatures] == 0} {
        error "no analysis temperature in the log"
    }
    if {[llength $temperatures] > 2} {
        error "more than one analysis temperature in the log"
    }
    set temperature [lindex $temperatures 1]
    if {![::coirra::ngspice::number $temperature]} {
        error "garbled analysis temperature '$temperature'"
    }

    set result [dict merge [dict create corner $corner temp_c $temperature] \
        [::coirra::ngspice::line_values $text result {vdd_v vcm_v window_s gm_integral_s id_integral_c end_common_v}]]
    set line [lindex [regexp -inline -line {^result\M.*$} $text] 0]
    foreach key {vdd_v window_s gm_integral_s id_integral_c} {
        if {[dict get $result $key] <= 0} {
            error "result line with a $key that is not positive: '[string trim $line]'"
        }
    }

    set decision [::coirra::ngspice::line_values $text decision {outp_v outn_v}]
    dict with decision {}
    set vdd [dict get $result vdd_v]
    if {!($outp_v > 0.9 * $vdd && $outn_v < 0.1 * $vdd)} {
        error [format "the comparator did not decide outp high for inp 0.5 mV above inn:\
            outp %.3f V and outn %.3f V at 5.9 ns (full levels are over %.3f V and under %.3f V)" \
            $outp_v $outn_v [expr {0.9 * $vdd}] [expr {0.1 * $vdd}]]
    }
    return [dict merge $result $decision]
}

proc ::coirra::integration::row {result} {
    variable boltzmann
    dict with result {}
    set kelvin [expr {$temp_c + 273.15}]
    set noise [expr {1e6 * sqrt(4 * $boltzmann * $kelvin / $gm_integral_s)}]
    return [list $corner \
        [format %.4g $vcm_v] \
        [format %.4g $vdd_v] \
        [format %.4g $temp_c] \
        [format %.0f [expr {1e12 * $window_s}]] \
        [format %.1f [expr {1e15 * $gm_integral_s}]] \
        [format %.1f [expr {$gm_integral_s / $id_integral_c}]] \
        [format %.0f $noise] \
        [format %.3f $end_common_v]]
}

proc ::coirra::integration::main {root arguments} {
    variable columns
    variable common_modes
    variable cell

    set options [dict create \
        -limits [file join $root signoff sar_adc.limits.toml] \
        -work [file join $root build integration] \
        -jobs 2]
    if {[llength $arguments] % 2} {
        error "usage: integration.tcl ?-limits FILE? ?-work FOLDER? ?-jobs COUNT?"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "unknown option $option (options: [join [dict keys $options] {, }])"
        }
        dict set options $option $value
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs takes a count of 1 or more, not '$jobs'"
    }
    set work [file normalize [dict get $options -work]]

    set corners [::coirra::config::corners [dict get $options -limits]]
    set netlist [file join $root cells $cell.spice]
    set devices [input_devices $netlist $cell]

    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set env(PDK) ihp-sg13g2
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "no ngspice start-up file of ihp-sg13g2 at $spiceinit"
    }
    file mkdir $work
    file copy -force $spiceinit $work

    set names {}
    foreach corner $corners {
        foreach vcm $common_modes {
            set name [deck_name $corner $vcm]
            set channel [open [file join $work $name.sp] w]
            puts -nonewline $channel [deck $corner $vcm $netlist $devices]
            close $channel
            lappend names $name
        }
    }

    set logs [::coirra::ngspice::run ngspice $work $names $jobs]

    set lines [list [join $columns \t]]
    foreach name $names {
        if {[catch {read_log [dict get $logs $name]} result]} {
            error "$name: $result, see [file join $work $name.log]"
        }
        lappend lines [join [row $result] \t]
    }
    set table [join $lines \n]\n
    set channel [open [file join $work integration.tsv] w]
    puts -nonewline $channel $table
    close $channel
    return $table
}
