# Device operating points for the sizing procs, from the tables
# Every sizing figure of a transistor comes from the lookup (architecture
# section 3.2) at a specification corner: the corner's MOS process and
# temperature pick the table set, its vdd the supply. Voltages are signed
# as a simulation shows them (a PMOS has VGS, VDS and VSB below zero); the
# lookup orients them. Figures are for the whole device: M fingers of W x L.
package require Tcl 8.6

namespace eval ::sucsize::size {
    variable tables build/tables
    variable limits {}
    # temperatures of the tables: a specification corner must sit on one
    variable table_temps {-40 27 125}
    # corner's: {name limits file dev inode mtime size} -> the corner
    variable corner_memo
    array set corner_memo {}
    # Memo's: {command tables corner set-ids} -> {code value errorcode}
    variable memo
    array set memo {}
    variable nmemo 0
    # a count bound on it: past it, the memo starts again empty
    variable memo_max 100000
    # vsb_floor's: {tables device process temp} -> the VSB axis's far end
    variable vsb_ends
    array set vsb_ends {}
}

# The value of COMMAND (a list: a proc of this namespace and its
# arguments) whose figures come from lookups of the devices DEVS at corner
# NAME, kept for the same command, tables folder, corner and table sets:
# the sizing asks the same bias diode, pair solve and operating point
# again for every candidate that shares them. An error is kept too, and
# raised again with its errorcode.
proc ::sucsize::size::Memo {devs name command} {
    variable tables
    variable memo
    variable nmemo
    variable memo_max
    set c [corner $name]
    if {[catch {
        lmap d $devs { ::sucsize::lookup::set_ids $d [dict get $c process] [dict get $c temp] $tables }
    } ids]} {
        # no set to key on: the command raises the error itself
        return [uplevel 1 $command]
    }
    set key [list $command $tables $c $ids]
    if {![info exists memo($key)]} {
        if {$nmemo >= $memo_max} {
            array unset memo
            array set memo {}
            set nmemo 0
        }
        set code [catch {uplevel 1 $command} value opts]
        set memo($key) [list $code $value [expr {$code ? [dict get $opts -errorcode] : ""}]]
        incr nmemo
    }
    lassign $memo($key) code value ec
    if {$code} { return -code error -errorcode $ec $value }
    return $value
}

proc ::sucsize::size::corner {name} {
    variable limits
    variable corner_memo
    # Every lookup of the sizing asks its corner: kept a corner and limits
    # file (one stat a call, where the readers below make six).
    set file [expr {$limits eq "" ? [::sucsize::passive::default_limits] : $limits}]
    if {[catch {file stat $file st}]} { return [Corner $name] }
    set key [list $name $limits $file $st(dev) $st(ino) $st(mtime) $st(size)]
    if {![info exists corner_memo($key)]} { set corner_memo($key) [Corner $name] }
    return $corner_memo($key)
}

proc ::sucsize::size::Corner {name} {
    variable limits
    set c [::sucsize::passive::spec_corner $name $limits]
    set doc [::sucsize::spec::load $limits]
    foreach e [dict get $doc corner] {
        if {[dict get $e name] eq $name} { dict set c vdd [dict get $e vdd] }
    }
    return $c
}

# Options for the lookup at corner NAME with W, L, M.
proc ::sucsize::size::Where {name w l m} {
    variable tables
    set c [corner $name]
    list -corner [dict get $c process] -temp [dict get $c temp] -w $w -L $l -nf $m -tables $tables
}

# id gm gds cgg cgg_total of DEV at corner NAME, W x L, M fingers, with
# ARGS -vgs V -vds V -vsb V (signed). id is a magnitude, the rest whole-device.
proc ::sucsize::size::mos {dev name w l m args} {
    Memo [list $dev] $name [list Mos $dev $name $w $l $m {*}$args]
}

proc ::sucsize::size::Mos {dev name w l m args} {
    set o [Where $name $w $l $m]
    set r {}
    foreach q {id gm gds cgg cgg_total} {
        dict set r $q [::sucsize::lookup::lookup $dev $q {*}$o {*}$args]
    }
    return $r
}

proc ::sucsize::size::q {dev qty name w l m args} {
    ::sucsize::lookup::lookup $dev $qty {*}[Where $name $w $l $m] {*}$args
}

# Signed VGS at which DEV (M fingers of W x L) carries |ID| = I, with ARGS
# -vds V -vsb V.
proc ::sucsize::size::vgs_for {dev name w l m i args} {
    set j [expr {$i / ($m * double($w))}]
    ::sucsize::lookup::lookup_vgs $dev {*}[Where $name $w $l $m] -idw $j {*}$args
}

# |VGS| of a diode-connected DEV from a rail (VSB 0) carrying I: VDS = VGS,
# found by repeating the inverse lookup until VGS moves by under 0.1 mV.
proc ::sucsize::size::diode {dev name w l m i} {
    Memo [list $dev] $name [list Diode $dev $name $w $l $m $i]
}

proc ::sucsize::size::Diode {dev name w l m i} {
    set pol [expr {[string match p* $dev] ? -1 : 1}]
    set v 0.6
    for {set k 0} {$k < 30} {incr k} {
        set new [expr {abs([vgs_for $dev $name $w $l $m $i -vds [expr {$pol * $v}] -vsb 0])}]
        if {abs($new - $v) < 1e-4} { return $new }
        set v $new
    }
    error "diode: $dev at $name carrying $i A: VGS did not settle within 30 steps (last $v V)"
}

# Finger widths (um) that the sizing may give DEV: the W axis of its table
# at corner NAME (design review R2; B8: the kit's models are binned in width
# at 7 um, so the widest point, 10 um, is characterised, never scaled).
proc ::sucsize::size::widths {dev name} {
    variable tables
    set c [corner $name]
    set t [lindex [::sucsize::lookup::Header [::sucsize::lookup::table_file $tables $dev [dict get $c process] [dict get $c temp]]] 1]
    dict get $t "axis w"
}

# The body bias (V) at the far end of DEV's VSB axis at corner NAME,
# signed as a simulation shows it (below zero for a PMOS; the table stores
# magnitudes). Kept for the same tables folder, device, process and
# temperature: the latch's stack asks it at every step.
proc ::sucsize::size::vsb_floor {dev name} {
    variable tables
    variable vsb_ends
    set c [corner $name]
    set key [list $tables $dev [dict get $c process] [dict get $c temp]]
    if {![info exists vsb_ends($key)]} {
        set t [lindex [::sucsize::lookup::Header [::sucsize::lookup::table_file $tables $dev [dict get $c process] [dict get $c temp]]] 1]
        set vsb_ends($key) [lindex [lsort -real [dict get $t "axis vsb"]] end]
    }
    expr {[string match p* $dev] ? -$vsb_ends($key) : $vsb_ends($key)}
}

# Resistance (ohm) and body capacitance (F, both ends) of a res_high_po.
proc ::sucsize::size::res {name w l} {
    variable tables
    variable limits
    set o [list -corner $name -tables [file join $tables passive]]
    if {$limits ne ""} { lappend o -limits $limits }
    list [::sucsize::passive::r_high_po $w $l {*}$o] [::sucsize::passive::r_high_po_cpar $w $l {*}$o]
}

proc ::sucsize::size::mim {name w l} {
    variable tables
    variable limits
    set o [list -corner $name -tables [file join $tables passive]]
    if {$limits ne ""} { lappend o -limits $limits }
    ::sucsize::passive::c_mim $w $l {*}$o
}

# Overlap capacitance of one side (gate to drain), F: half of what cgg_total
# adds to cgg (BSIM4 cgso + cgdo, equal for a symmetric device).
proc ::sucsize::size::cov {op} {
    expr {([dict get $op cgg_total] - [dict get $op cgg]) / 2.0}
}
