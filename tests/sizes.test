# Tests of the sizes file reader and writer (lib/sucsize/sizes.tcl)
# Inputs: tests/cases/sizes/ (written here; README there lists them). A
# good file reads to the expected entries; each error that the reader
# raises is raised, with the file and the device, command or value named;
# a write then read gives back the same entries, and writing them again
# gives the same bytes.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
set S ::sucsize::sizes

set cases [file join $root tests cases sizes]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sucsize-sizes-test-[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# SIZES with each device's and each intent's keys sorted, devices and
# intent lines left in their order: two reads compare equal when they hold
# the same entries, whatever order the reader set the keys in.
proc canon {sizes} {
    set devs {}
    dict for {name d} [dict get $sizes devices] {
        lappend devs $name [lsort -stride 2 -index 0 $d]
    }
    list $devs [lmap e [dict get $sizes intent] { lsort -stride 2 -index 0 $e }]
}
# {errorcode message} of reading case NAME, or "no error".
proc readcase {name} {
    set f [file join $::cases $name]
    if {[catch {$::S\::read $f} msg opts]} {
        return [list [dict get $opts -errorcode] [string map [list $f FILE] $msg]]
    }
    return "no error"
}

# ---- a good file

test good-1 {a good file gives its devices in file order, m 1 where left out} -body {
    set s [$S\::read [file join $cases good.tcl]]
    dict for {name d} [dict get $s devices] {
        lappend out $name [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d m]
    }
    set out
} -result {xm_in_a pfet_01v8_lvt 2 0.35 8 xm_sw nfet_01v8 1 0.35 1 xr_load res_high_po 0.35 9.1 1 xc_hold cap_mim_m3_1 2 2 1}

test good-2 {eq and src are kept as written} -body {
    set d [dict get [$S\::read [file join $cases good.tcl]] devices xm_sw]
    list [dict get $d eq] [dict get $d src]
} -result {{R_on below R_max} {thesis section 5.2, equation 5-10}}

test good-3 {intent lines are kept in order, quantities as written} -body {
    dict get [$S\::read [file join $cases good.tcl]] intent
} -result {{device xm_in_a corner tt phase decide id 5e-05 gm 0.0006} {device xm_sw corner ss_hot phase track gds 0.004}}

test good-4 {device gives one entry and fails naming a device the file does not size} -body {
    set s [$S\::read [file join $cases good.tcl]]
    list [dict get [$S\::device $s xr_load] l] [catch {$S\::device $s xm_ghost} msg] $msg
} -result {9.1 1 {no size for device xm_ghost}}

# ---- every error the reader raises

foreach {name file want} {
    unknown-command  unknown_command.tcl     {FILE: invalid command name "puts"}
    unknown-model    unknown_model.tcl       {FILE: device xm_a has model "nfet_05v0_nvt"; expected one of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po, cap_mim_m3_1}
    bad-number       bad_number.tcl          {FILE: device xm_a w "0x10" is not a number}
    w-zero           w_zero.tcl              {FILE: device xm_a: w must be above zero}
    m-zero           m_zero.tcl              {FILE: device xm_a: m "0" must be a whole number of fingers, 1 or more}
    res-m-two        res_m_two.tcl           {FILE: device xr_a: a res_high_po is one body (m 1), got m 2}
    duplicate        duplicate.tcl           {FILE: device xm_a is given twice}
    no-eq            no_eq.tcl               {FILE: device xm_a has no eq}
    intent-unsized   intent_unsized.tcl      {FILE: intent for xm_ghost, which the file does not size}
    intent-phase     intent_bad_phase.tcl    {FILE: intent xm_a tt: phase "hold"; expected track or decide}
    intent-quantity  intent_bad_quantity.tcl {FILE: intent xm_a tt: quantity "vth"; expected one of id, gm, gds}
    unbalanced       unbalanced.tcl          {FILE: missing close-brace}
    empty            empty.tcl               {FILE sizes no device}
    comments-only    comments_only.tcl       {FILE sizes no device}
    missing          no_such_file.tcl        {sizes file FILE cannot be read}
} {
    test error-$name "$file fails: $want" -body {
        readcase $file
    } -result [list {SUCSIZE SIZES} $want]
}

test error-m-one {m 1, the least finger count, is read (the case just inside m-zero's limit)} -body {
    dict get [$S\::read [file join $cases good.tcl]] devices xm_sw m
} -result 1

# ---- write and read back

test roundtrip-1 {write then read gives the same devices (in order, every key) and intent} -body {
    set s [$S\::read [file join $cases good.tcl]]
    set f [file join $tmp once.tcl]
    $S\::write $f "sizes written by tests/sizes.test\nsecond header line" $s
    set back [$S\::read $f]
    list [expr {[canon $back] eq [canon $s]}] [dict keys [dict get $back devices]] \
        [llength [dict get $back intent]]
} -result {1 {xm_in_a xm_sw xr_load xc_hold} 2}

test roundtrip-2 {writing what was read from a written file gives the same bytes} -body {
    set f1 [file join $tmp once.tcl]
    set f2 [file join $tmp twice.tcl]
    $S\::write $f2 "sizes written by tests/sizes.test\nsecond header line" [$S\::read $f1]
    list [expr {[slurp $f1] eq [slurp $f2]}] [file exists $f2.tmp]
} -result {1 0}

test roundtrip-3 {the written file starts with the header as comments and writes m for every MOS} -body {
    set t [slurp [file join $tmp once.tcl]]
    list [string match "# sizes written by tests/sizes.test\n# second header line\n\n*" $t] \
        [regexp -line {^device xm_sw nfet_01v8 w 1 l 0.35 m 1 \\$} $t] \
        [regexp -line {^device xc_hold cap_mim_m3_1 w 2 l 2 \\$} $t]
} -result {1 1 1}

file delete -force $tmp
cleanupTests
