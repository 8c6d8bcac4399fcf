proc machine {} {
    set model ""
    if {![catch {open /proc/cpuinfo r} channel]} {
        foreach line [split [read $channel] \n] {
            if {[regexp {^model name\s*:\s*(.+)$} $line -> model]} {
                break
            }
        }
        close $channel
    }
    if {$model eq ""} {
        error "cannot read the processor's model from /proc/cpuinfo"
    }
    # --all, so that a run under taskset still counts every core
    set cores [string trim [exec nproc --all]]
    return "$model, $cores cores, tclsh [info patchlevel]"
}

# the text with the lines between the markers replaced
proc replace_block {text lines where} {
    set first [string first "$::opening\n" $text]
    if {$first < 0} {
        error "$where has no line '$::opening'"
    }
    set after [expr {$first + [string length $::opening] + 1}]
    set last [string first $::closing $text $after]
    if {$last < 0} {
        error "$where has no line '$::closing' after '$::opening'"
    }
    return "[string range $text 0 [expr {$after - 1}]][join $lines \n]\n[string range $text $last end]"
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}
