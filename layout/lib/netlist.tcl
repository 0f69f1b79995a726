# Layout library: the schematic and the sizes file

# A SPICE value with an optional scale suffix, returned in um for lengths
# written in metres, else as written (the schematic writes w and l in um).
proc layoutlib::spice_value {v} {
    set v [string tolower $v]
    if {[regexp {^([-+0-9.e]+)u$} $v -> n]} {return $n}
    if {[regexp {^([-+0-9.e]+)n$} $v -> n]} {return [expr {$n * 1e-3}]}
    if {[string is double -strict $v] && $v != 0 && abs($v) < 1e-3} {
        return [expr {$v * 1e6}]
    }
    return $v
}

# Reads subckt CELL from PATH: devices keyed by instance name, each a dict
# of kind (mos/res/cap), model, nodes and params (w l m as written).
# layoutlib::take_sizes then puts the sizes file's w l m in params.
proc layoutlib::read_netlist {path cell} {
    variable dev
    variable pins
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[;$].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    set dev [dict create]
    set inside 0
    foreach line $lines {
        set toks [regexp -all -inline {\S+} $line]
        set kw [string tolower [lindex $toks 0]]
        if {$kw eq ".subckt"} {
            if {[lindex $toks 1] eq $cell} {
                set inside 1
                set pins [lrange $toks 2 end]
            }
            continue
        }
        if {$kw eq ".ends"} {
            if {$inside} break
            continue
        }
        if {!$inside || [string index $kw 0] eq "."} continue
        set pos {}
        set par [dict create]
        foreach t [lrange $toks 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $t -> k v]} {
                dict set par [string tolower $k] [layoutlib::spice_value $v]
            } else {
                lappend pos $t
            }
        }
        set model [lindex $pos end]
        set nodes [lrange $pos 0 end-1]
        if {[string match *fet* $model]} {
            set kind mos
        } elseif {[string match *res_* $model]} {
            set kind res
        } elseif {[string match *cap_mim* $model]} {
            set kind cap
        } else {
            error "quantizer layout: no drawing rule for model $model ([lindex $toks 0])"
        }
        if {![dict exists $par m]} {dict set par m 1}
        dict set dev [lindex $toks 0] [dict create kind $kind model $model \
            nodes $nodes params $par]
    }
    if {![info exists pins]} {error "quantizer layout: no subckt $cell in $path"}
    return [dict keys $dev]
}

# Joins the sizes file's entries (SIZES as ::sucsize::sizes::read returns
# them, read from SFILE) to the netlist's devices: every device's w, l and
# m are taken from SIZES from here on. The netlist's own values are only
# compared: a netlist whose size, model or device list differs from the
# sizes file was written from other sizes (a stale netlist), and drawing it
# would pair the schematic of one design with the layout of another, so
# every such device is named and the run stops.
proc layoutlib::take_sizes {sizes sfile} {
    variable dev
    set bad {}
    set sized [dict get $sizes devices]
    dict for {name d} $dev {
        if {![dict exists $sized $name]} {
            lappend bad "device $name is in the netlist but has no size in $sfile"
            continue
        }
        set s [dict get $sized $name]
        if {[dict get $d model] ne "sky130_fd_pr__[dict get $s model]"} {
            lappend bad "device $name: model [dict get $d model] in the netlist, [dict get $s model] in $sfile"
            continue
        }
        set p [dict get $d params]
        set keys {w l}
        if {[dict get $d kind] eq "mos"} {lappend keys m mult}
        foreach k $keys {
            set want [dict get $s [expr {$k eq "mult" ? "m" : $k}]]
            if {![dict exists $p $k]} {
                lappend bad "device $name: the netlist gives no $k ($sfile: $want)"
            } elseif {![string is double -strict [dict get $p $k]]
                    || abs([dict get $p $k] - $want) > 1e-9 * abs($want)} {
                lappend bad "device $name: $k=[dict get $p $k] in the netlist, $want in $sfile"
            }
        }
        dict set dev $name params [dict create w [dict get $s w] l [dict get $s l] m [dict get $s m]]
    }
    dict for {name s} $sized {
        if {![dict exists $dev $name]} {
            lappend bad "device $name is sized in $sfile but is not in the netlist"
        }
    }
    if {[llength $bad]} {
        error "quantizer layout: the netlist does not match $sfile (stale netlist? run sucsize netlist):\n  [join $bad "\n  "]"
    }
}

proc layoutlib::param {name key} {
    variable dev
    return [dict get $dev $name params $key]
}

proc layoutlib::node {name idx} {
    variable dev
    return [lindex [dict get $dev $name nodes] $idx]
}

