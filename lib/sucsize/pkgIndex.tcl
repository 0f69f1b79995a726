# Package index of sucsize
# One package, one source line per module as modules land.
package ifneeded sucsize 0.1 [string map [list @dir@ [list $dir]] {
    source [file join @dir@ size trackhold.tcl]
    source [file join @dir@ sizes.tcl]
    source [file join @dir@ spec.tcl]
    source [file join @dir@ size device.tcl]
    source [file join @dir@ size buffer.tcl]
    source [file join @dir@ size preamp.tcl]
    source [file join @dir@ size latch.tcl]
    source [file join @dir@ size quantizer.tcl]
    source [file join @dir@ netlist.tcl]
    source [file join @dir@ ngspice.tcl]
    source [file join @dir@ table.tcl]
    source [file join @dir@ characterise.tcl]
    source [file join @dir@ acgate.tcl]
    source [file join @dir@ plot.tcl]
    source [file join @dir@ passive.tcl]
    source [file join @dir@ mismatch.tcl]
    source [file join @dir@ lookup.tcl]
    source [file join @dir@ check.tcl]
    source [file join @dir@ noise.tcl]
    package provide sucsize 0.1
}]
