# Schematic writer: a topology and a sizes file -> the schematic netlist
# Device sizes live only in the sizes file (architecture section 1); the
# topology holds the devices, their nets and their models and no size, so
# the schematic is written, never edited. The written file is compared byte
# for byte with a rebuilt copy (signoff's rebuilt check), so it holds no
# date, host, commit or output path: the same inputs give the same bytes.
#
# Topology format (designs/NAME/topology.spice): SPICE, one .subckt ...
# .ends block or more; inside, comment lines, blank lines, and device lines
#   NAME NODE... MODEL
# with MODEL sky130_fd_pr__ and a model of the sizes file (4 nodes for a
# MOS, 3 for res_high_po, 2 for cap_mim_m3_1), no KEY=VALUE and no inline
# comment, on one line or continued on '+' lines. The leading comment block
# describes the topology file itself; the writer puts its own header in its
# place and copies every other line as it stands, the sizes added at the
# end of each device.
package require Tcl 8.6

namespace eval ::sucsize::netlist {
    namespace export write main
    # the repository root, for the default files
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable prefix sky130_fd_pr__
    variable nodes {mos 4 res 3 cap 2}
    variable what {mos {a MOS has 4 (drain, gate, source, body)}
        res {a res_high_po has 3 (two ends and body)}
        cap {a cap_mim_m3_1 has 2 (the two plates)}}
}

proc ::sucsize::netlist::Fail {msg} {
    return -level 2 -code error -errorcode {SUCSIZE NETLIST} $msg
}

# FILE as the header names it: relative to the repository root when it lies
# inside it, so that a build elsewhere or an absolute path writes the same
# header; else as given.
proc ::sucsize::netlist::Shown {file} {
    variable root
    set f [file normalize $file]
    if {[string first $root/ $f] == 0} {
        return [string range $f [string length $root/] end]
    }
    return $file
}

# read_topology FILE: dict with
#   head    the leading comment lines (dropped from the output)
#   lines   the other lines, each {text TEXT} or {device NAME TEXT}
#   devices NAME -> {model MODEL kind KIND nodes LIST line N}, in file order
#   cells   the .subckt names
proc ::sucsize::netlist::read_topology {file} {
    variable prefix
    variable nodes
    variable what
    if {![file isfile $file] || ![file readable $file]} { Fail "topology file $file cannot be read" }
    set fh [open $file]
    set text [read $fh]
    close $fh
    set kinds $::sucsize::sizes::models
    set raw [split [string trimright $text \n] \n]
    set k 0
    set head {}
    while {$k < [llength $raw] && [string index [string trimleft [lindex $raw $k]] 0] eq "*"} {
        lappend head [lindex $raw $k]
        incr k
    }
    # logical lines: a '+' line belongs to the line above
    set logical {}
    for {} {$k < [llength $raw]} {incr k} {
        set line [lindex $raw $k]
        set t [string trim $line]
        if {[string index $t 0] eq "+"} {
            if {![llength $logical] || [lindex $logical end 0] eq "comment"} {
                Fail "$file line [expr {$k + 1}]: a '+' line continues nothing"
            }
            lset logical end 1 "[lindex $logical end 1] [string range $t 1 end]"
            lset logical end 2 [concat [lindex $logical end 2] [list $line]]
            continue
        }
        set kind [expr {$t eq "" || [string index $t 0] eq "*" ? "comment" : "card"}]
        lappend logical [list $kind $t [list $line] [expr {$k + 1}]]
    }
    set lines {}
    set devices [dict create]
    set cells {}
    set inside ""
    foreach item $logical {
        lassign $item kind t phys n
        if {$kind eq "comment"} {
            foreach p $phys { lappend lines [list text $p] }
            continue
        }
        set toks [regexp -all -inline {\S+} $t]
        set first [string tolower [lindex $toks 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} { Fail "$file line $n: .subckt inside .subckt $inside" }
            if {[llength $toks] < 2} { Fail "$file line $n: .subckt without a name" }
            set inside [lindex $toks 1]
            lappend cells $inside
            foreach p $phys { lappend lines [list text $p] }
            continue
        }
        if {$first eq ".ends"} {
            if {$inside eq ""} { Fail "$file line $n: .ends without .subckt" }
            set inside ""
            foreach p $phys { lappend lines [list text $p] }
            continue
        }
        if {$first eq ".end"} {
            foreach p $phys { lappend lines [list text $p] }
            continue
        }
        if {[string index $first 0] eq "."} {
            Fail "$file line $n: \"[lindex $toks 0]\" is not read here (a topology holds .subckt, devices and .ends)"
        }
        if {![regexp {^[a-z][a-z0-9_]*$} $first]} {
            Fail "$file line $n: unparsed line \"$t\""
        }
        set name [lindex $toks 0]
        if {$inside eq ""} { Fail "$file line $n: device $name is outside a .subckt" }
        if {[regexp {\s[;$]} " $t"]} {
            Fail "$file line $n: device $name has an inline comment; put it on a line of its own"
        }
        foreach tok $toks {
            if {[string first = $tok] >= 0} {
                Fail "$file line $n: device $name carries \"$tok\"; sizes and parameters live only in the sizes file"
            }
        }
        if {[dict exists $devices $name]} {
            Fail "$file line $n: device $name is given twice (first on line [dict get $devices $name line])"
        }
        set model [lindex $toks end]
        set short [expr {[string match $prefix* $model] ? [string range $model [string length $prefix] end] : ""}]
        if {$short eq "" || ![dict exists $kinds $short]} {
            Fail "$file line $n: device $name has model \"$model\"; expected $prefix and one of [join [dict keys $kinds] {, }]"
        }
        set kind [dict get $kinds $short]
        set want [dict get $nodes $kind]
        set nets [lrange $toks 1 end-1]
        if {[llength $nets] != $want} {
            Fail "$file line $n: device $name has [llength $nets] nodes; [dict get $what $kind]"
        }
        dict set devices $name [dict create model $short kind $kind nodes $nets line $n]
        foreach p [lrange $phys 0 end-1] { lappend lines [list text $p] }
        lappend lines [list device $name [lindex $phys end]]
    }
    if {$inside ne ""} { Fail "$file: .subckt $inside has no .ends" }
    if {![dict size $devices]} { Fail "topology file $file has no device" }
    return [dict create head $head lines $lines devices $devices cells $cells]
}

# The size parameters of one device, as the kit's subcircuits take them:
# w and l in um (the kit's continuous models set .option scale=1.0u); for
# a MOS, m fingers and mult = m, because the kit divides the mismatch term
# of each of the four MOS models by sqrt(l*w*mult) (the continuous models,
# models_fet.spice), so that the term is that of m fingers. Numbers are
# written as the sizes file gives them.
proc ::sucsize::netlist::Params {kind d} {
    set p "w=[dict get $d w] l=[dict get $d l]"
    if {$kind eq "mos"} {
        append p " m=[dict get $d m] mult=[dict get $d m]"
    }
    return $p
}

# text TOPOLOGY SIZES: the schematic netlist as a string. Every mismatch
# between the two files is an error naming the device, all of them at once.
proc ::sucsize::netlist::text {topology sizesfile} {
    if {[catch {::sucsize::sizes::read $sizesfile} sizes]} { Fail $sizes }
    set topo [read_topology $topology]
    set tname [Shown $topology]
    set sname [Shown $sizesfile]
    set sized [dict get $sizes devices]
    set problems {}
    dict for {name d} [dict get $topo devices] {
        if {![dict exists $sized $name]} {
            lappend problems "device $name ($tname line [dict get $d line]) has no size in $sname"
        } elseif {[dict get $sized $name model] ne [dict get $d model]} {
            lappend problems "device $name: model [dict get $d model] in $tname, [dict get $sized $name model] in $sname"
        }
    }
    dict for {name d} $sized {
        if {![dict exists $topo devices $name]} {
            lappend problems "device $name is sized in $sname but is not in $tname"
        }
    }
    if {[llength $problems]} { Fail [join $problems \n] }

    set cells [join [dict get $topo cells] {, }]
    set out [list \
        "* Schematic netlist of subckt $cells: GENERATED, do not edit." \
        "* Written by `sucsize netlist` (lib/sucsize/netlist.tcl) from" \
        "*   $tname (devices, nets and models) and" \
        "*   $sname (w, l and m of every device)." \
        "* Change those files, then write this one again with" \
        "*   bin/sucsize netlist -topology $tname -sizes $sname -out FILE" \
        "* (signoff's rebuilt check compares the committed schematic with a copy" \
        "* built so). w and l in um; a MOS is m parallel fingers of width w, with" \
        "* mult = m so that the kit's mismatch term is that of m fingers; a" \
        "* res_high_po or cap_mim_m3_1 is one body of w x l."]
    foreach item [dict get $topo lines] {
        if {[lindex $item 0] eq "text"} {
            lappend out [lindex $item 1]
            continue
        }
        lassign $item - name line
        set d [dict get $topo devices $name]
        lappend out "[string trimright $line] [Params [dict get $d kind] [dict get $sized $name]]"
    }
    return [join $out \n]\n
}

# write TOPOLOGY SIZES OUT: writes the schematic to OUT (through a
# temporary file, so that a failed run leaves no half-written schematic).
proc ::sucsize::netlist::write {topology sizesfile out} {
    set t [text $topology $sizesfile]
    file mkdir [file dirname $out]
    set tmp $out.tmp
    set fh [open $tmp w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $t
    close $fh
    file rename -force $tmp $out
    return $out
}

# main ARGV: `sucsize netlist [-topology F] [-sizes F] [-out F]`, the
# quantizer's files by default. A bad option is a SUCSIZE ARG error.
proc ::sucsize::netlist::main {argv} {
    variable root
    set opts [dict create \
        -topology [file join $root designs quantizer topology.spice] \
        -sizes [file join $root designs quantizer sizes.tcl] \
        -out [file join $root build size quantizer.spice]]
    if {[llength $argv] % 2} {
        return -code error -errorcode {SUCSIZE ARG} "options come in pairs: $argv"
    }
    foreach {k v} $argv {
        if {![dict exists $opts $k]} {
            return -code error -errorcode {SUCSIZE ARG} \
                "unknown option \"$k\"; expected [join [dict keys $opts] {, }]"
        }
        dict set opts $k $v
    }
    write [dict get $opts -topology] [dict get $opts -sizes] [dict get $opts -out]
}
