package ifneeded coirra::decision 0.1 [list source [file join $dir decision.tcl]]
package ifneeded coirra::config 0.1 [list source [file join $dir config.tcl]]
package ifneeded coirra::results 0.1 [list source [file join $dir results.tcl]]
package ifneeded coirra::integration 0.1 [list source [file join $dir integration.tcl]]
