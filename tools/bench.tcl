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

proc write_document {document text name} {
    set channel [open $document w]
    puts -nonewline $channel $text
    close $channel
    puts "$name: $document written"
}

# runs main when the script is run as a command rather than sourced by a test
proc command_line {name script} {
    global argv argv0 root
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize $script]} {
        return
    }
    set document [file join $root doc performance.md]
    if {[llength $argv] == 1} {
        set document [lindex $argv 0]
    } elseif {[llength $argv] > 1} {
        puts stderr "usage: tclsh tools/[file tail $script] ?DOCUMENT?"
        exit 1
    }
    if {[catch {main $document} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

# The document's text, checked before any run, the machine line and the
# command that pins a run to one core, where taskset is there to do it.
proc prepare {document} {
    set text [read_text $document]
    replace_block $text {} $document
    set pin {}
    if {[auto_execok taskset] ne ""} {
        set pin {taskset -c 0}
    }
    list $text [machine] $pin
}

# seconds and output of one run of coirra
proc timed {pin command options} {
    global root
    set begun [clock microseconds]
    if {[catch {exec {*}$pin [info nameofexecutable] [file join $root bin coirra] $command {*}$options} output]} {
        error "coirra $command $options failed: $output"
    }
    list [expr {([clock microseconds] - $begun) / 1e6}] $output
}
