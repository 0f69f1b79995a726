# Layout library
set layoutlib_dir [file join [file dirname [file normalize [info script]]] lib]
foreach part {base netlist devices rows rings route} {
    source [file join $layoutlib_dir $part.tcl]
}
unset layoutlib_dir part
