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
}

proc ::sucsize::size::corner {name} {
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
    set t [::sucsize::lookup::Load [::sucsize::lookup::table_file $tables $dev [dict get $c process] [dict get $c temp]]]
    dict get $t "axis w"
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
