# Tests of the passive tables (design review R8)
# Builds the three passive corners into a folder of its own with the
# command line (three ngspice processes, two at once), then checks the
# lookups against a second ngspice run of the kit's devices at ss_hot and
# against hand calculations from the kit's model formulas and parameter
# files, and checks every refusal: off-table width, length, side and
# temperature, unknown corner, kit nokit, missing, empty and garbled table
# files, and a failed ngspice run.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
set P ::sucsize::passive

proc near {got want rel} { expr {abs($got - $want) <= $rel * abs($want)} }
proc cli {args} {
    set code [catch {exec [file join $::root bin sucsize] {*}$args 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $code $out
}
# The error message of SCRIPT, or "no error: RESULT".
proc err {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error: $msg"
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f text} { set fh [open $f w]; puts -nonewline $fh $text; close $fh }

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sucsize-passive-test-[pid]]
file delete -force $tmp
file mkdir $tmp
set out [file join $tmp out]
set tables [file join $out passive]
set cases [file join $root tests cases]

# ---- the tables, built as a user builds them
set built [cli characterise -passives -out $out -jobs 2]
puts "characterise -passives: exit [lindex $built 0]"
puts [lindex $built 1]

test cli-1 {characterise -passives writes two tables a corner and prints the residuals} -body {
    lassign $built code text
    list $code [lmap f [lsort [glob -nocomplain -tails -directory $tables *.tsv]] { set f }] \
        [regexp {lin_resid_%} $text] [regexp {passive corners 3, processes 3, 2 at once; core-s} $text]
} -result {0 {cap_mim_m3_1_high.tsv cap_mim_m3_1_low.tsv cap_mim_m3_1_nom.tsv res_high_po_high.tsv res_high_po_low.tsv res_high_po_nom.tsv} 1 1}

test table-1 {each table's header names kit, corner, MOS corner, temperatures, units and the generator} -body {
    set t [slurp [file join $tables res_high_po_high.tsv]]
    lmap s {"# kit: sky130A" "# corner: high" "# res: high" "# cap: high" "# process: ss"
            "# sw_polycd_m: 5.5e-9" "# temperatures_C: -40 27 125" "# units: temp_C C, w_um um, head_ohm ohm"
            "# generator: sucsize characterise -passives"} { expr {[string first $s $t] >= 0} }
} -result {1 1 1 1 1 1 1 1 1}

test table-2 {the fit's residual at the check lengths and sizes is below 1e-4 % (the model is a line)} -body {
    set worst 0.0
    foreach label {low nom high} {
        foreach row [dict get [${P}::load $tables res_high_po $label] rows] {
            set worst [expr {max($worst, abs([dict get $row lin_resid_pct]), abs([dict get $row cpar_resid_pct]))}]
        }
        foreach row [dict get [${P}::load $tables cap_mim_m3_1 $label] rows] {
            set worst [expr {max($worst, abs([dict get $row resid_pct]))}]
        }
    }
    expr {$worst < 1e-4}
} -result 1

# ---- second simulation (design review R8): the kit's devices in a deck of
# their own at ss_hot: ss FET parameters (sw_polycd), res high, cap high,
# .temp 125; R from an .op at 1 V, C from an AC run at 10 MHz (the tables
# use 1 MHz).
set second [file join $tmp second]
set deck [join [list \
    "* second simulation: res_high_po 2.85 x 4.6 um, cap_mim_m3_1 10 x 10 um at ss_hot" \
    {*}[::sucsize::ngspice::model_lines ss -res high -cap high -passives 1] \
    ".temp 125" \
    "v_buf buf_a 0 dc 1" \
    "xr_buf_a buf_a 0 0 sky130_fd_pr__res_high_po w=2.85 l=4.6" \
    "v_hold hold_a 0 dc 0 ac 1" \
    "xc_hold_a hold_a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10" \
    .control op "print i(v_buf)" "ac lin 1 10meg 10meg" "print imag(i(v_hold))" .endc .end] \n]
set second_err {}
if {[catch {::sucsize::ngspice::run $second "$deck\n"} msg]} { set second_err $msg }
proc second_value {name} {
    global second second_err
    if {$second_err ne ""} { error "second simulation failed: $second_err" }
    set log [slurp [file join $second run.log]]
    set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "(?m)^[string map {( \\( ) \\)} $name] = ($num)" $log -> v]} { error "no $name in the second simulation's log" }
    return $v
}

test second-R {R of res_high_po 2.85 x 4.6 um at ss_hot: table within 1 % of an ngspice .op} -body {
    set direct [expr {-1.0 / [second_value i(v_buf)]}]
    set table [${P}::r_high_po 2.85 4.6 -corner ss_hot -tables $tables]
    puts [format "second-R: ngspice %.3f ohm, table %.3f ohm, error %+.2e %%" $direct $table \
        [expr {100.0 * ($table - $direct) / $direct}]]
    near $table $direct 0.01
} -result 1

test second-C {C of cap_mim_m3_1 10 x 10 um at ss_hot: table within 1 % of an ngspice AC run} -body {
    set direct [expr {-[second_value imag(i(v_hold))] / (2 * acos(-1) * 10e6)}]
    set table [${P}::c_mim 10 10 -corner ss_hot -tables $tables]
    puts [format "second-C: ngspice %.4f fF, table %.4f fF, error %+.2e %%" [expr {$direct * 1e15}] \
        [expr {$table * 1e15}] [expr {100.0 * ($table - $direct) / $direct}]]
    near $table $direct 0.01
} -result 1

# ---- hand calculations from the kit's model formulas (models_resistors,
# models_capacitors) and parameter files. The values are read from the
# files, and the worked numbers below are checked against them too.
proc kitfile {name} {
    slurp [file join [::sucsize::ngspice::model_dir] $name]
}
# {A+corner_factor*B} of .param NAME in FILE, at corner_factor = 1.
proc kitparam {file name} {
    set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\\.param\\s+$name\\s*=\\s*\\{\\s*($num)\\s*\\+\\s*corner_factor\\s*\\*\\s*($num)\\s*\\}" [kitfile $file] -> a b]} {
        error "no $name in $file"
    }
    expr {$a + $b}
}
proc kitconst {file name} {
    set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "$name\\s*=\\s*($num)" [kitfile $file] -> v]} { error "no $name in $file" }
    return $v
}

# R of res_high_po w = 2.85 um, l = 4.6 um at ss_hot (res high, ss, 125 C):
#   rsh (res high)      = 325 + 45                     = 370 ohm/sq
#   head factor         = 1 + 0.125                    = 1.125
#   sw_polycd (ss)      = 5.5e-9 m
#   weff = w + (-0.001 + 2e6 sw_polycd) + 2 sw_polycd  = 2.85 + 0.010 + 1.1e-8 = 2.860000011 um
#   rhead = 345.8312 x 1.125 / (weff + 0.1558)          = 389.0601 / 3.0158 = 129.0072 ohm
#   rbody(30 C) = 370 x (4.6 + 0.247) / weff            = 1793.390 / 2.86 = 627.0594 ohm
#   tc at 125 C: 1 + 0.514e-3 x 95 + 0.122e-5 x 95^2  = 1 + 0.04883 + 0.0110105 = 1.0598405
#   R = 129.0072 + 627.0594 x 1.0598405                = 129.0072 + 664.5830 = 793.590 ohm
test hand-R {R at ss_hot from the model formula and the kit's parameter files} -body {
    set rsh [kitparam parameters_res_high.spice sw_sky130_fd_pr__res_high_po_rs]
    set head [kitparam parameters_res_high.spice sw_poly_head_res]
    set cd [kitparam parameters_fet_ss.spice sw_polycd]
    set tc1 [kitconst models_resistors.spice {\.param\s+tc1sky130_fd_pr__res_generic_pobody}]
    set tc2 [kitconst models_resistors.spice {\.param\s+tc2sky130_fd_pr__res_generic_pobody}]
    set ps [kitconst models_resistors.spice {rhead_ps}]
    set weff [expr {2.85 + (-0.001 + $cd * 2e6) + 2 * $cd}]
    set dt [expr {125 - 30}]
    set hand [expr {$ps * $head / ($weff + 0.1558) + $rsh * (4.6 + 0.247) / $weff * (1 + $tc1 * $dt + $tc2 * $dt * $dt)}]
    set table [${P}::r_high_po 2.85 4.6 -corner ss_hot -tables $tables]
    puts [format "hand-R: hand %.3f ohm, table %.3f ohm" $hand $table]
    list [near $hand 793.590 1e-5] [near $table $hand 1e-4]
} -result {1 1}

# The same resistor at tt (nom, 27 C): weff = 2.849 um,
#   rhead = 345.8312 / 3.0048 = 115.0929 ohm; rbody(30 C) = 325 x 4.847 / 2.849 = 552.9133 ohm
#   tc at 27 C: 1 + 0.514e-3 x (-3) + 0.122e-5 x 9 = 0.99847298
#   R = 115.0929 + 552.9133 x 0.99847298 = 667.1619 ohm
test hand-R-tt {R at tt (nom, 27 C) from the model formula} -body {
    set table [${P}::r_high_po 2.85 4.6 -corner tt -tables $tables]
    near $table 667.1619 1e-4
} -result 1

# MIM at cap high: ca = 2e-15 + 2.3e-16 = 2.23e-15 F/um^2, dw = 1.5e-7 + 9.5e-8 m = 0.245 um
#   area 2.23e-15 F/um^2, edge ca dw = 5.4635e-16 F/um, offset ca dw^2 = 1.338558e-16 F
#   C(10 x 10 um) = 2.23e-15 x 10.245^2 = 2.23e-15 x 104.960025 = 2.340609e-13 F
test hand-C {MIM terms at cap high from ca and dw of the kit's parameter file} -body {
    set ca [kitparam parameters_cap_high.spice sw_cap_mim_ca]
    set dw [expr {[kitparam parameters_cap_high.spice sw_cap_mim_dw] * 1e6}]
    set row [lindex [dict get [${P}::load $tables cap_mim_m3_1 high] rows] 0]
    list [near $ca 2.23e-15 1e-9] [near $dw 0.245 1e-9] \
        [near [dict get $row area_F_per_um2] $ca 1e-6] [near [dict get $row edge_F_per_um] [expr {$ca * $dw}] 1e-5] \
        [near [dict get $row offset_F] [expr {$ca * $dw * $dw}] 1e-4] \
        [near [${P}::c_mim 10 10 -cap high -temp 125 -tables $tables] 2.340609e-13 1e-5]
} -result {1 1 1 1 1 1}

# Capacitance to b of res_high_po 2.85 x 4.6 um at ss_hot:
#   1.06e-4 F/m^2 = 1.06e-16 F/um^2, sw_fox_poly_cap (cap high) = 1.19,
#   weff 2.860000011 um, both halves: weff (l + 2.08) = 2.86 x 6.68 = 19.1048 um^2
#   Cpar = 1.06e-16 x 1.19 x 19.1048 = 1.2614e-16 x 19.1048 = 2.409879e-15 F
test hand-Cpar {res_high_po capacitance to b at ss_hot from the model formula} -body {
    set fox [kitparam parameters_cap_high.spice sw_fox_poly_cap]
    list [near $fox 1.19 1e-9] [near [${P}::r_high_po_cpar 2.85 4.6 -corner ss_hot -tables $tables] 2.409879e-15 1e-5]
} -result {1 1}

test hand-head {the head has no temperature coefficient: head_ohm moves only by the 0.247 um body allowance} -body {
    # w = 2.85 um at res high: head_ohm(125) - head_ohm(-40) = per_um_ohm(125) - per_um_ohm(-40), times 0.247 um
    set rows [dict get [${P}::load $tables res_high_po high] rows]
    foreach r $rows {
        if {[dict get $r w_um] == 2.85} { set h([dict get $r temp_C]) [dict get $r head_ohm]; set k([dict get $r temp_C]) [dict get $r per_um_ohm] }
    }
    near [expr {$h(125) - $h(-40)}] [expr {0.247 * ($k(125) - $k(-40))}] 1e-3
} -result 1

# ---- corners of the specification
test corner-1 {ss_hot is res high, cap high, 125 C; ff_cold is res low, cap low, -40 C; tt is nom} -body {
    list [${P}::spec_corner ss_hot] [${P}::spec_corner ff_cold] [${P}::spec_corner tt]
} -result {{process ss temp 125 res high cap high} {process ff temp -40 res low cap low} {process tt temp 27 res nom cap nom}}

test corner-2 {-corner ss_hot gives the same R as -res high -temp 125; ff_cold as -res low -temp -40} -body {
    list [expr {[${P}::r_high_po 0.35 9.1 -corner ss_hot -tables $tables] == [${P}::r_high_po 0.35 9.1 -res high -temp 125 -tables $tables]}] \
         [expr {[${P}::r_high_po 0.35 9.1 -corner ff_cold -tables $tables] == [${P}::r_high_po 0.35 9.1 -res low -temp -40 -tables $tables]}] \
         [expr {[${P}::c_mim 2 2 -corner ff_cold -tables $tables] == [${P}::c_mim 2 2 -cap low -temp -40 -tables $tables]}]
} -result {1 1 1}

test corner-3 {R at ss_hot is above R at ff_cold, and each way round the order of the corners is kept} -body {
    set hot [${P}::r_high_po 2.85 4.6 -corner ss_hot -tables $tables]
    set cold [${P}::r_high_po 2.85 4.6 -corner ff_cold -tables $tables]
    list [expr {$hot > $cold}] [expr {[${P}::c_mim 2 2 -corner ss_hot -tables $tables] > [${P}::c_mim 2 2 -corner ff_cold -tables $tables]}]
} -result {1 1}

test corner-4 {sf and fs (sw_polycd as tt) read the nom table} -body {
    expr {[${P}::r_high_po 0.35 9.1 -corner sf -tables $tables] == [${P}::r_high_po 0.35 9.1 -res nom -temp 27 -tables $tables]}
} -result 1

test corner-5 {unknown specification corner is an error naming the corners} -body {
    err { ${P}::r_high_po 2.85 4.6 -corner ss_warm -tables $tables }
} -result {unknown corner "ss_warm"; the limits file has tt, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs}

test corner-6 {unknown res and cap corners are errors} -body {
    list [err { ${P}::r_high_po 2.85 4.6 -res typ -temp 27 -tables $tables }] \
         [err { ${P}::c_mim 2 2 -cap highest -temp 27 -tables $tables }]
} -result {{r_high_po w=2.85 l=4.6: unknown res corner "typ"; expected one of low nom high} {c_mim w=2 l=2: unknown cap corner "highest"; expected one of low nom high}}

test corner-7 {a corner whose MOS process has another sw_polycd than the table's is refused for R, not for the MIM} -body {
    set lim [file join $cases passive_limits_mixed.toml]
    list [string match {corner tt_high has MOS corner tt (sw_polycd 0.0 m);*made at ss*} \
            [err { ${P}::r_high_po 2.85 4.6 -corner tt_high -limits $lim -tables $tables }]] \
         [expr {[${P}::c_mim 2 2 -corner tt_high -limits $lim -tables $tables] == [${P}::c_mim 2 2 -cap high -temp 27 -tables $tables]}]
} -result {1 1}

test corner-8 {a limits file that is not TOML, has no corners, or names a res corner of its own is refused} -body {
    spit [file join $tmp bad.toml] "\[\[corner\]\nname = \"tt\"\nprocess = \n"
    spit [file join $tmp none.toml] "kind = \"analog\"\n"
    list [string match {limits file * is not TOML:*} [err { ${P}::spec_corners [file join $tmp bad.toml] }]] \
         [string match {limits file * has no \[\[corner\]\] entries} [err { ${P}::spec_corners [file join $tmp none.toml] }]] \
         [string match {*corner odd has res "extreme"; expected one of low nom high} \
            [err { ${P}::spec_corners [file join $cases passive_limits_badres.toml] }]] \
         [string match {limits file * cannot be read} [err { ${P}::spec_corners [file join $tmp nofile.toml] }]]
} -result {1 1 1 1}

# ---- off-table requests: just past each end, and between table points
test range-width {a width that is not a table width, just past either end or between, is an error naming the widths} -body {
    list [err { ${P}::r_high_po 5.74 4.6 -res nom -temp 27 -tables $tables }] \
         [string match {*width 0.34 um is not a table width*} [err { ${P}::r_high_po 0.34 4.6 -res nom -temp 27 -tables $tables }]] \
         [string match {*width 2.86 um is not a table width*} [err { ${P}::r_high_po 2.86 4.6 -res nom -temp 27 -tables $tables }]] \
         [string is double [${P}::r_high_po 5.73 4.6 -res nom -temp 27 -tables $tables]]
} -result {{r_high_po w=5.74 l=4.6: width 5.74 um is not a table width (0.35, 0.69, 1.41, 2.85, 5.73 um)} 1 1 1}

test range-length {a length just past either end of the table's 0.5 to 50 um is an error; the ends are in} -body {
    list [err { ${P}::r_high_po 2.85 50.001 -res nom -temp 27 -tables $tables }] \
         [err { ${P}::r_high_po 2.85 0.499 -res nom -temp 27 -tables $tables }] \
         [string is double -strict [${P}::r_high_po 2.85 50 -res nom -temp 27 -tables $tables]] \
         [string is double -strict [${P}::r_high_po 2.85 0.5 -res nom -temp 27 -tables $tables]] \
         [err { ${P}::r_high_po 2.85 -1 -res nom -temp 27 -tables $tables }]
} -result {{r_high_po w=2.85 l=50.001: length 50.001 um is outside the table's range 0.5 to 50 um} {r_high_po w=2.85 l=0.499: length 0.499 um is outside the table's range 0.5 to 50 um} 1 1 {r_high_po w=2.85 l=-1: length "-1" is not a positive number of um}}

test range-temp {a temperature just past either end or between table temperatures is an error naming the range} -body {
    list [err { ${P}::r_high_po 2.85 4.6 -res nom -temp 126 -tables $tables }] \
         [string match {*temperature -41 C is not a table temperature*} [err { ${P}::c_mim 2 2 -cap nom -temp -41 -tables $tables }]] \
         [string match {*temperature 26 C is not a table temperature*} [err { ${P}::r_high_po 2.85 4.6 -res nom -temp 26 -tables $tables }]]
} -result {{r_high_po w=2.85 l=4.6: temperature 126 C is not a table temperature (-40, 27, 125 C; table range -40 to 125 C; not interpolated)} 1 1}

test range-mim {a MIM side just past either end of 1 to 30 um is an error; the ends are in} -body {
    list [err { ${P}::c_mim 30.01 2 -cap nom -temp 27 -tables $tables }] \
         [err { ${P}::c_mim 2 0.99 -cap nom -temp 27 -tables $tables }] \
         [string is double -strict [${P}::c_mim 30 1 -cap nom -temp 27 -tables $tables]]
} -result {{c_mim w=30.01 l=2: width 30.01 um is outside the table's range 1 to 30 um} {c_mim w=2 l=0.99: length 0.99 um is outside the table's range 1 to 30 um} 1}

test usage-1 {-corner with -res, neither, or an unknown option are errors} -body {
    list [err { ${P}::r_high_po 2.85 4.6 -corner tt -res nom -tables $tables }] \
         [err { ${P}::r_high_po 2.85 4.6 -tables $tables }] \
         [string match {*unknown option "-cornr"*} [err { ${P}::c_mim 2 2 -cornr tt }]] \
         [err { ${P}::c_mim 2 2 -corner }]
} -result {{r_high_po w=2.85 l=4.6: give -corner, or -res and -temp, not both} {r_high_po w=2.85 l=4.6: give -corner, or -res and -temp} 1 {c_mim w=2 l=2: option -corner has no value}}

# ---- the kit
test kit-1 {characterise -passives -kit nokit fails before any run and writes nothing} -body {
    set o [file join $tmp nokit]
    lassign [cli characterise -passives -out $o -kit nokit] code text
    list $code [string match {*unknown kit "nokit"*} $text] [file exists [file join $o passive]]
} -result {1 1 0}

test kit-2 {a lookup for kit nokit, and a table made for kit nokit, are refused} -body {
    set d [file join $tmp kit2]
    file mkdir $d
    spit [file join $d res_high_po_nom.tsv] [string map {"# kit: sky130A" "# kit: nokit"} [slurp [file join $tables res_high_po_nom.tsv]]]
    list [string match {passive table * is for kit sky130A, not nokit} [err { ${P}::r_high_po 2.85 4.6 -res nom -temp 27 -tables $tables -kit nokit }]] \
         [string match {passive table * is for kit nokit, not sky130A} [err { ${P}::r_high_po 2.85 4.6 -res nom -temp 27 -tables $d }]]
} -result {1 1}

# ---- missing, empty and garbled table files: each refused
proc garble {name edit} {
    set d [file join $::tmp garble-$name]
    file mkdir $d
    set text [slurp [file join $::tables res_high_po_nom.tsv]]
    spit [file join $d res_high_po_nom.tsv] [apply [list text $edit] $text]
    err { ${::P}::r_high_po 2.85 4.6 -res nom -temp 27 -tables $d }
}
test file-missing {no table file} -body {
    string match {passive table * cannot be read (made by sucsize characterise -passives)} \
        [err { ${P}::r_high_po 2.85 4.6 -res nom -temp 27 -tables [file join $tmp nowhere] }]
} -result 1
test file-empty {an empty table file} -body {
    string match {passive table * is empty} [garble empty { return "" }]
} -result 1
test file-magic {a file that is not a passive table} -body {
    string match {*first line "temp_C*" is not "# sucsize passive table 1"} [garble magic { regsub {^(#[^\n]*\n)+} $text {} }]
} -result 1
test file-number {a row that holds a word where a number belongs} -body {
    string match {*holds "x*", not a number} [garble number { regsub {\n27\t2.85\t} $text "\n27\t2.85\tx" }]
} -result 1
test file-cut {a file cut short loses rows} -body {
    string match {passive table * has no row for 125 C, w = 2.85 um} [garble cut { join [lrange [split $text \n] 0 end-3] \n }]
} -result 1
test file-fields {a row with a field missing} -body {
    string match {*has 7 fields, not 8} [garble fields { regsub {\n(27\t2.85\t[^\t]+)\t[^\t]+} $text "\n\\1" }]
} -result 1
test file-columns {a column line that differs} -body {
    string match {*column line "temp_C	w_um	head_ohm	per_um	*" is not*} [garble columns { string map {per_um_ohm per_um} $text }]
} -result 1
test file-header {a header line without its key, and a key missing} -body {
    list [string match {*unparsed header line "# kit sky130A"} [garble hdr1 { string map {"# kit: sky130A" "# kit sky130A"} $text }]] \
         [string match {*header has no "sw_polycd_m" line} [garble hdr2 { regsub {# sw_polycd_m: [^\n]*\n} $text {} }]]
} -result {1 1}
test file-twice {a row given twice} -body {
    string match {*row 27 2.85 is given twice} [garble twice {
        set l [split $text \n]
        set k [lsearch -glob $l "27\t2.85\t*"]
        join [linsert $l $k [lindex $l $k]] \n
    }]
} -result 1

# ---- helpers that pick a worst or fit a line: hand cases, both orders
test worst-1 {the worst residual keeps its sign, whichever order the values come in} -body {
    list [${P}::worst {1.0 -2.0}] [${P}::worst {-2.0 1.0}] [${P}::worst {2.0 -1.0}] [${P}::worst {-1.0 2.0}] [${P}::worst {}]
} -result {-2.0 -2.0 2.0 2.0 0.0}

test worst-2 {worst_resid on a line, check points in both orders} -body {
    # line 1 + 2x; points (1, 3.03) +0.990 %, (2, 4.9) -2.041 %
    list [format %.3f [${P}::worst_resid {1 2} {{1 3.03} {2 4.9}}]] [format %.3f [${P}::worst_resid {1 2} {{2 4.9} {1 3.03}}]]
} -result {-2.041 -2.041}

test fit-1 {line2 and mim_fit3 on hand data} -body {
    # R = 100 ohm + 300 ohm/um L: (0.5, 250), (50, 15100)
    # C = 2e-15 W L + 3e-16 (W + L) + 4.5e-17: (1,1) 2.645e-15, (8,8) 1.32845e-13, (30,30) 1.818045e-12
    set l [${P}::line2 0.5 250 50 15100]
    set m [${P}::mim_fit3 {{1 1 2.645e-15} {8 8 1.32845e-13} {30 30 1.818045e-12}}]
    list [near [lindex $l 0] 100 1e-12] [near [lindex $l 1] 300 1e-12] \
        [near [lindex $m 0] 2e-15 1e-9] [near [lindex $m 1] 3e-16 1e-7] [near [lindex $m 2] 4.5e-17 1e-6]
} -result {1 1 1 1 1}

test fit-2 {three MIM sizes that do not fix the terms are refused} -body {
    err { ${P}::mim_fit3 {{8 8 1e-13} {8 8 1e-13} {30 30 1e-12}} }
} -result {MIM sizes {8 8 1e-13} {8 8 1e-13} {30 30 1e-12} do not fix area, edge and offset}

test wrdata-1 {result files: missing, cut, garbled, or lacking a vector are refused} -body {
    set f [file join $tmp w.txt]
    set r {}
    lappend r [string match {no result file *} [err { ${P}::read_wrdata [file join $tmp none.txt] {ir_0_0} }]]
    spit $f " a ir_0_0\n"
    lappend r [string match {*holds 1 lines*} [err { ${P}::read_wrdata $f {ir_0_0} }]]
    spit $f " a ir_0_0\n 1.0 nan-ish\n"
    lappend r [string match {*ir_0_0 is "nan-ish", not a number} [err { ${P}::read_wrdata $f {ir_0_0} }]]
    spit $f " a ir_0_0\n 1.0 -1e-3\n"
    lappend r [string match {*lacks ir_0_1} [err { ${P}::read_wrdata $f {ir_0_0 ir_0_1} }]]
    lappend r [${P}::read_wrdata $f {ir_0_0}]
} -result {1 1 1 1 {ir_0_0 -1e-3}}

# ---- a failed ngspice run leaves no table, not even the old one
proc fake_ngspice {dir body} {
    file mkdir $dir
    spit [file join $dir ngspice] "#!/bin/sh\n$body\n"
    file attributes [file join $dir ngspice] -permissions 0755
}
proc with_path {dir script} {
    set old $::env(PATH)
    set ::env(PATH) "$dir:$old"
    try { uplevel 1 $script } finally { set ::env(PATH) $old }
}
test fail-1 {ngspice that exits 1: no tables left, FAILED printed, exit 1} -body {
    set o [file join $tmp fail1]
    file mkdir [file join $o passive]
    foreach f [glob -directory $tables *_high.tsv] { file copy -force $f [file join $o passive] }
    fake_ngspice [file join $tmp fake1] {echo "fake ngspice: exits 1"; exit 1}
    with_path [file join $tmp fake1] { lassign [cli characterise -passives -out $o -corners high -jobs 2] code text }
    list $code [regexp {FAILED: passive high: ngspice exited 1} $text] [glob -nocomplain -directory [file join $o passive] *]
} -result {1 1 {}}

test fail-2 {ngspice that exits 0 and writes no results: no tables left} -body {
    set o [file join $tmp fail2]
    file mkdir [file join $o passive]
    foreach f [glob -directory $tables *_low.tsv] { file copy -force $f [file join $o passive] }
    fake_ngspice [file join $tmp fake2] {echo "fake ngspice: writes nothing"; exit 0}
    with_path [file join $tmp fake2] { lassign [cli characterise -passives -out $o -corners low -jobs 2] code text }
    list $code [regexp {FAILED: passive low: no result file} $text] [glob -nocomplain -directory [file join $o passive] *]
} -result {1 1 {}}

test cli-2 {unknown passive corner and unknown option are usage errors} -body {
    list [cli characterise -passives -out [file join $tmp u] -corners typ] \
         [lindex [cli characterise -passives -out [file join $tmp u] -widths 1] 0]
} -result {{1 {sucsize: characterise: unknown passive corner "typ"; expected one of low nom high}} 1}

file delete -force $tmp
cleanupTests
