# Layout pictures: layout/picture.py on a tiny GDS and on broken inputs
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test layout_picture_[pid]]
file delete -force $work
file mkdir $work

# The first of $PYTHON_EXE and python3 that imports klayout, looked for
# once; an error (so a failed case) when neither does.
proc klayout_python {} {
    if {[info exists ::klayout_python]} { return $::klayout_python }
    set candidates {}
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        lappend candidates $::env(PYTHON_EXE)
    }
    lappend candidates python3
    foreach py $candidates {
        if {![catch {exec $py -c "import klayout.db, klayout.lay" 2>@1}]} {
            return [set ::klayout_python $py]
        }
    }
    error "no Python that imports klayout.db and klayout.lay (tried: $candidates)"
}

# Writes a GDS at PATH: one box on 65/20 and one on 68/20 in a cell CELL.
proc tiny_gds {path {cell quantizer}} {
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(sys.argv[2])
cell.shapes(layout.layer(65, 20)).insert(db.DBox(-2.0, 0.0, 2.0, 4.0))
cell.shapes(layout.layer(68, 20)).insert(db.DBox(-3.0, 1.0, 3.0, 2.0))
layout.write(sys.argv[1])
}
    exec [klayout_python] -c $code $path $cell 2>@1
    return $path
}

# Writes LINES (a list, fields already joined by tabs) under the
# floorplan's header to a file NAME in the scratch folder.
proc floorplan {name lines} {
    set path [file join $::work $name]
    set fh [open $path w]
    puts $fh "# group\tring\tnet\tx0_um\ty0_um\tx1_um\ty1_um\tdevices"
    foreach line $lines { puts $fh $line }
    close $fh
    return $path
}

set g_pre "g_pre\tntap\tvdd\t-2.500\t-0.500\t2.500\t4.500\tdummy,xm_pre_b,xm_pre_a"

# Runs picture.py; returns {status output}. A run that could not start
# is an error, not a status.
proc picture {gds floorplan out} {
    set py [klayout_python]
    set script [file join $::root layout picture.py]
    if {[catch {exec $py $script $gds $floorplan $out 2>@1} text opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "picture.py did not run: $text"
        }
        return [list [lindex $code 2] $text]
    }
    return [list 0 $text]
}

# Width and height of a PNG from its IHDR chunk; an error if the file is
# not a PNG.
proc png_size {path} {
    set fh [open $path rb]
    set head [read $fh 24]
    close $fh
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} {
        error "$path is not a PNG"
    }
    binary scan [string range $head 16 23] IuIu w h
    return [list $w $h]
}

proc pngs {out} {
    lsort [glob -nocomplain -tails -directory $out *.png]
}

test picture-written {a tiny GDS: both PNGs written, non-empty, at their sizes} -body {
    set gds [tiny_gds [file join $work tiny.gds]]
    set out [file join $work out_written]
    lassign [picture $gds [floorplan written.floorplan [list $g_pre]] $out] status text
    set r [list $status [pngs $out]]
    foreach name {quantizer_layout.png quantizer_preamp.png} {
        set p [file join $out $name]
        if {[file exists $p]} {
            lappend r [expr {[file size $p] > 0}] [png_size $p]
        }
    }
    set r
} -result {0 {quantizer_layout.png quantizer_preamp.png} 1 {700 1800} 1 {1200 900}}

test picture-same-bytes {the same GDS twice: the same PNG bytes} -body {
    set gds [tiny_gds [file join $work same.gds]]
    set fp [floorplan same.floorplan [list $g_pre]]
    set r {}
    foreach run {1 2} {
        lappend r [lindex [picture $gds $fp [file join $work out_same$run]] 0]
    }
    foreach name {quantizer_layout.png quantizer_preamp.png} {
        set bytes {}
        foreach run {1 2} {
            set fh [open [file join $work out_same$run $name] rb]
            lappend bytes [read $fh]
            close $fh
        }
        lappend r [expr {[lindex $bytes 0] eq [lindex $bytes 1] && [string length [lindex $bytes 0]] > 0}]
    }
    set r
} -result {0 0 1 1}

test picture-no-gds {a GDS that is not there: exit 2, no PNG} -body {
    set out [file join $work out_no_gds]
    lassign [picture [file join $work absent.gds] [floorplan no_gds.floorplan [list $g_pre]] $out] status text
    list $status [regexp {missing or unreadable} $text] [pngs $out]
} -result {2 1 {}}

test picture-not-gds {a file that is not a GDS: exit 2, no PNG} -body {
    set bad [file join $work bad.gds]
    set fh [open $bad w]; puts $fh "not a GDS stream"; close $fh
    set out [file join $work out_not_gds]
    lassign [picture $bad [floorplan not_gds.floorplan [list $g_pre]] $out] status text
    list $status [regexp {cannot read} $text] [pngs $out]
} -result {2 1 {}}

test picture-no-cell {a GDS without a cell named quantizer: exit 2, no PNG} -body {
    set gds [tiny_gds [file join $work other.gds] other]
    set out [file join $work out_no_cell]
    lassign [picture $gds [floorplan no_cell.floorplan [list $g_pre]] $out] status text
    list $status [regexp {no cell named quantizer} $text] [pngs $out]
} -result {2 1 {}}

test picture-no-g_pre {a floorplan without a g_pre row: exit 2, no PNG} -body {
    set gds [tiny_gds [file join $work no_g_pre.gds]]
    set fp [floorplan no_g_pre.floorplan [list "g_th\tptap\tvss\t-2.500\t-0.500\t2.500\t4.500\txm_sw_a"]]
    set out [file join $work out_no_g_pre]
    lassign [picture $gds $fp $out] status text
    list $status [regexp {no g_pre row} $text] [pngs $out]
} -result {2 1 {}}

test picture-garbled-fields {a floorplan line of three fields after a good g_pre line: exit 2, no PNG} -body {
    set gds [tiny_gds [file join $work fields.gds]]
    set fp [floorplan fields.floorplan [list $g_pre "g_th\tptap\tvss"]]
    set out [file join $work out_fields]
    lassign [picture $gds $fp $out] status text
    list $status [regexp {line 3: 3 tab-separated fields} $text] [pngs $out]
} -result {2 1 {}}

test picture-garbled-number {a g_pre ring corner that is not a number: exit 2, no PNG} -body {
    set gds [tiny_gds [file join $work number.gds]]
    set fp [floorplan number.floorplan [list "g_pre\tntap\tvdd\t-2.500\tlow\t2.500\t4.500\tdummy"]]
    set out [file join $work out_number]
    lassign [picture $gds $fp $out] status text
    list $status [regexp {line 2: a ring corner is not a number} $text] [pngs $out]
} -result {2 1 {}}

test picture-g_pre-elsewhere {a g_pre ring box away from the layout (another build's floorplan): exit 2, no PNG} -body {
    set gds [tiny_gds [file join $work elsewhere.gds]]
    set fp [floorplan elsewhere.floorplan [list "g_pre\tntap\tvdd\t100.000\t100.000\t110.000\t110.000\tdummy"]]
    set out [file join $work out_elsewhere]
    lassign [picture $gds $fp $out] status text
    list $status [regexp {outside the layout} $text] [pngs $out]
} -result {2 1 {}}

file delete -force $work
cleanupTests
