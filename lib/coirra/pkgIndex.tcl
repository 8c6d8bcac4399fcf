foreach name {decision config results integration slow matching budget paper reference ngspice search convert plot study} {
    package ifneeded coirra::$name 0.1 [list source [file join $dir $name.tcl]]
}
