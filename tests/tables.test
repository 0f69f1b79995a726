# Tests of the built tables: all 60 sets of `make tables`, as the tools read them
# Reads build/tables (a missing or broken set fails here, never skips): the
# header of every set against its place, the grid of architecture section
# 3.1, the sign of every PMOS set, the corner order of the drain current and
# the narrow-width finding of the design review (R2).
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
set tables [file join $root build tables]

set devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
set corners {tt ss ff sf fs}
set temps {-40 27 125}
# Grid indices: W 1 um, W 5 um, L 0.35 um, VSB 0, VDS 0.9 V, VGS 0.8 V.
set at {w 1 l 0 vsb 0 vds 12 vgs 32}

test sets-1 {60 sets, each header naming its own device, corner and temperature, on the plan's grid} -body {
    set grid [::sucsize::characterise::grid]
    set bad {}
    set n 0
    foreach d $devices {
        foreach c $corners {
            foreach t $temps {
                set h [::sucsize::table::read [file join $tables $d ${c}_$t.tbl]]
                incr n
                if {[dict get $h device] ne $d || [dict get $h corner] ne $c || [dict get $h temp] != $t
                    || [dict get $h kit] ne "sky130A"} { lappend bad "$d $c $t: header" }
                foreach a {w l vsb vds vgs} {
                    if {[dict get $h "axis $a"] ne [dict get $grid $a]} { lappend bad "$d $c $t: axis $a" }
                }
            }
        }
    }
    list $n $bad
} -result {60 {}}

# vth is left out: the kit's pfet_01v8_lvt has a BSIM4 threshold below zero
# at ff and fs, 125 C (-0.04 and -0.12 V in the tables of 3724690), a
# property of the models, not of the sign convention.
test sign-1 {every PMOS set holds a conducting device's id, gm and cgg_total above zero (W 1, L 0.35, VGS 0.8, VDS 0.9)} -body {
    set bad {}
    foreach d {pfet_01v8 pfet_01v8_lvt} {
        foreach c $corners {
            foreach t $temps {
                set h [::sucsize::table::read [file join $tables $d ${c}_$t.tbl]]
                foreach q {id gm cgg_total} {
                    if {[::sucsize::table::value $h $q $at] <= 0} { lappend bad "$d $c $t $q" }
                }
            }
        }
    }
    set bad
} -result {}

# The corner order of the drain current, as the kit's continuous models give
# it (tables of 3724690, W 1, L 0.35, VGS 0.8, VDS 0.9, 27 C): the skew
# corners lie outside ss and ff, and "sf" holds the fastest NMOS and the
# slowest PMOS, "fs" the reverse (nfet_01v8: sf 14.0, ff 12.2, tt 9.1, ss 6.6,
# fs 5.4 uA; pfet_01v8: fs 276, ff 138, tt 90, ss 59, sf 29 nA). A designer
# reading "sf" as slow NMOS would pick the wrong skew for a worst case. The
# kit's sf parameters lower the NMOS threshold by 27 mV and the PMOS one's
# offset by 37 mV, which makes the PMOS threshold larger in magnitude.
proc ids {device} {
    set r {}
    foreach c {tt ss ff sf fs} {
        dict set r $c [::sucsize::table::value [::sucsize::table::read \
            [file join $::tables $device ${c}_27.tbl]] id $::at]
    }
    # corners from the largest current to the smallest
    lmap {c v} [lsort -stride 2 -index 1 -real -decreasing $r] { set c }
}
test order-1 {nfet_01v8 drain current at 27 C, largest first: sf ff tt ss fs} -body {
    ids nfet_01v8
} -result {sf ff tt ss fs}

test order-2 {pfet_01v8 drain current at 27 C, largest first: fs ff tt ss sf} -body {
    ids pfet_01v8
} -result {fs ff tt ss sf}

# Design review R2: gm/W of nfet_01v8 at W = 1 um is 18 % below W = 5 um
# (tt, L 0.35 um, VGS 0.8 V, VDS 0.9 V). The tables of 3724690 give 98.5
# against 119.5 uS/um, 17.6 % below; the window 15 to 20 % holds the
# finding and fails a table without the width axis (0 %).
test r2-1 {gm/W at W 1 um is 15 to 20 % below W 5 um (design review R2)} -body {
    set h [::sucsize::table::read [file join $tables nfet_01v8 tt_27.tbl]]
    set g1 [::sucsize::table::value $h gm $at]
    set g5 [::sucsize::table::value $h gm [dict replace $at w 3]]
    set below [expr {100.0 * (1 - ($g1 / 1.0) / ($g5 / 5.0))}]
    expr {$below > 15 && $below < 20 ? "ok" : "gm/W at 1 um is [format %.1f $below] % below 5 um"}
} -result ok

cleanupTests
