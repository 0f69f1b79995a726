# Table plots (sucsize plot): the data each plot gets, and its failures
# lib/sucsize/plot.tcl reads grid points with table::value and writes
# gm/ID, ID/W, gm/gds and fT = gm / (2 pi cgg_total) for gnuplot. The
# data of one curve (nfet_01v8, tt, 27 C, W 1 um, L 0.35 um, VDS 0.9 V,
# VSB 0) is compared with a hand calculation from three table points; small
# made-up tables (written here, in a scratch folder) drive the left-out
# counts and the failure cases: a missing, garbled or misplaced table, a
# missing gnuplot and gnuplots that fail in four ways (each a shell script
# put first on PATH in a child process). One case plots all four devices
# from build/tables.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
# The kit's place comes from PDK_ROOT, as in the Makefile; unset, the file
# stops here and counts as a failure.
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: it names the folder that holds sky130A" }

set work [file join $root build test plot_[pid]]
file delete -force $work
file mkdir $work

# bin/sucsize plot ARGS in a child process, with PATH set to PATHVAR when it
# is given: {exit-code output}.
proc plot_cli {args} {
    set env {}
    if {[lindex $args 0] eq "-path"} {
        set env [list /usr/bin/env PATH=[lindex $args 1]]
        set args [lrange $args 2 end]
    }
    set code [catch {exec {*}$env [info nameofexecutable] [file join $::root bin sucsize] plot {*}$args 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $code $out
}
proc near {got want {rel 1e-5}} { expr {abs($got - $want) <= $rel * abs($want)} }
# Rows of a data file, as lists of numbers (comment lines left out).
proc data_rows {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set rows {}
    foreach line [split [string trim $text] \n] {
        if {[string index $line 0] ne "#"} { lappend rows $line }
    }
    return $rows
}

# Small made-up tables of DEVICE at 27 C for the five corners under DIR:
# W 1 um, L 0.35 and 1 um, VSB 0, VDS 0.9 V, VGS 0, 0.5, 1.0, 1.5 V, with
#   id = (1 + 0.1 k) 1 uA/V^2 VGS^2 / (L / 1 um),  gm = (1 + 0.1 k) 2 uA/V^2 VGS / (L / 1 um),
#   gds = 10 nS (1 + VGS / 1 V),  cgg_total = 1 fF (1 + VGS / 1 V),
# k the corner's place in tt ss ff sf fs; so id = 0 at VGS 0 (ten points
# left out), and gm is set to 0 at tt, L 1 um, VGS 1.0 V (one more).
proc tiny_tables {dir device} {
    set quantities $::sucsize::characterise::quantities
    set vgsaxis {0 0.5 1.0 1.5}
    set k 0
    foreach corner {tt ss ff sf fs} {
        set values {}
        foreach vgs $vgsaxis {
            foreach q $quantities {
                foreach l {0.35 1} {
                    set f [expr {1 + 0.1 * $k}]
                    lappend values [switch -- $q {
                        id { expr {$f * 1e-6 * $vgs * $vgs / $l} }
                        gm { expr {($corner eq "tt" && $l == 1 && $vgs == 1.0) ? 0 : $f * 2e-6 * $vgs / $l} }
                        gds { expr {1e-8 * (1 + $vgs)} }
                        cgg_total { expr {1e-15 * (1 + $vgs)} }
                        vth { expr {0.5} }
                        default { expr {0.0} }
                    }]
                }
            }
        }
        set header [dict create kit sky130A device $device corner $corner temp 27 \
            generator "tests/plot.test (made-up values)" models none axes {w l vsb vds vgs} \
            layout {vsb vds vgs quantity w l} quantities $quantities units $::sucsize::characterise::units \
            "axis w" 1 "axis l" {0.35 1} "axis vsb" 0 "axis vds" 0.9 "axis vgs" $vgsaxis]
        ::sucsize::table::write [::sucsize::characterise::table_file $dir $device $corner 27] \
            $header [binary format r* $values]
        incr k
    }
}
# A folder on PATH with one executable, gnuplot, holding BODY (sh).
proc fake_gnuplot {name body} {
    set dir [file join $::work fake_$name]
    file mkdir $dir
    set fh [open [file join $dir gnuplot] w]
    puts $fh "#!/bin/sh\n# fake gnuplot for tests/plot.test: $name\n$body"
    close $fh
    file attributes [file join $dir gnuplot] -permissions 0755
    return $dir
}

tiny_tables [file join $work tiny] nfet_01v8

# ---- ratios of one point, against a hand calculation
# id 1 uA, gm 20 uS, gds 0.1 uS, cgg_total 2 fF, W 1 um:
#   ID/W 1e-6 A/um, gm/ID 20 /V, gm/gds 200, fT = 20e-6 / (2 pi 2e-15) = 1.59155e9 Hz.
test ratios-1 {one point against the hand calculation} -body {
    set r [::sucsize::plot::ratios 1e-6 2e-5 1e-7 2e-15 1]
    list [dict get $r keep] [near [dict get $r idw] 1e-6] [near [dict get $r gmid] 20] \
        [near [dict get $r gmgds] 200] [near [dict get $r ft] 1.59155e9]
} -result {1 1 1 1 1}
# W 2 um halves ID/W: 0.5e-6 A/um; the other ratios keep their values.
test ratios-2 {ID/W divides by the finger width} -body {
    dict get [::sucsize::plot::ratios 1e-6 2e-5 1e-7 2e-15 2] idw
} -result 5e-7
test ratios-3 {id just above 0 is kept; 0 and below are left out} -body {
    lmap id {1e-30 0 -1e-15} { dict get [::sucsize::plot::ratios $id 2e-5 1e-7 2e-15 1] keep }
} -result {1 0 0}
test ratios-4 {gm just above 0 is kept; 0 and below are left out, with the reason} -body {
    lmap gm {1e-30 0 -1e-12} {
        set r [::sucsize::plot::ratios 1e-6 $gm 1e-7 2e-15 1]
        expr {[dict get $r keep] ? "kept" : [dict get $r why]}
    }
} -result {kept {gm <= 0} {gm <= 0}}
test ratios-5 {gds and cgg_total at 0 leave the point out, each with its reason} -body {
    list [dict get [::sucsize::plot::ratios 1e-6 2e-5 0 2e-15 1] why] \
        [dict get [::sucsize::plot::ratios 1e-6 2e-5 1e-7 0 1] why]
} -result {{gds <= 0} {cgg_total <= 0}}
test ratios-6 {a value that is not a number fails} -body {
    ::sucsize::plot::ratios 1e-6 abc 1e-7 2e-15 1
} -returnCodes error -result {gm "abc" is not a finite number}
test ratios-7 {NaN fails} -body {
    ::sucsize::plot::ratios NaN 2e-5 1e-7 2e-15 1
} -returnCodes error -result {id "NaN" is not a finite number}
test ratios-8 {a width of 0 um fails} -body {
    ::sucsize::plot::ratios 1e-6 2e-5 1e-7 2e-15 0
} -returnCodes error -result {width 0 um is not above 0}

test grid-1 {an operating point off the grid fails, naming the axis} -body {
    set t [::sucsize::table::read [file join $work tiny nfet_01v8 tt_27.tbl]]
    ::sucsize::plot::curve $t 1 0.35 0.95 0
} -returnCodes error -result {vds 0.95 is not on the grid of nfet_01v8 tt 27 C (0.9)}

# ---- the command on the made-up tables
test tiny-1 {counts: 40 grid points, 11 left out (10 with id 0, 1 with gm 0)} -body {
    lassign [plot_cli -tables [file join $work tiny] -out [file join $work out_tiny] -devices nfet_01v8] code out
    list $code [lindex [split $out \n] 0] [llength [glob -nocomplain -directory [file join $work out_tiny] *.png]]
} -result {0 {nfet_01v8: 40 grid points (5 corners x 2 L x VGS), 29 plotted, 11 left out (10 with id <= 0, 1 with gm <= 0)} 3}
# ss (k = 1), L 0.35 um, VGS 0.5 V, hand calculation:
#   id = 1.1 x 1e-6 x 0.25 / 0.35 = 7.85714e-7 A; gm = 1.1 x 2e-6 x 0.5 / 0.35 = 3.14286e-6 S
#   gm/ID = 4.0 /V; gm/gds = 3.14286e-6 / 1.5e-8 = 209.524; fT = 3.14286e-6 / (2 pi 1.5e-15) = 3.33467e8 Hz
test tiny-2 {data file of ss, L 0.35 um: VGS 0 left out; first row against the calculation above} -body {
    set rows [data_rows [file join $work out_tiny nfet_01v8_ss_L0.35.dat]]
    lassign [lindex $rows 0] vgs id gm gds cgg idw gmid gmgds ft ftghz
    list [llength $rows] $vgs [near $id 7.85714e-7] [near $gmid 4.0] [near $gmgds 209.524] \
        [near $ft 3.33467e8] [near $ftghz 0.333467]
} -result {3 0.5 1 1 1 1 1}
test tiny-3 {data file of tt, L 1 um: VGS 0 and 1.0 V left out} -body {
    lmap r [data_rows [file join $work out_tiny nfet_01v8_tt_L1.dat]] { lindex $r 0 }
} -result {0.5 1.5}

test missing-1 {a missing table fails, naming it} -body {
    file mkdir [file join $work gap nfet_01v8]
    foreach c {tt ss ff fs} {
        file copy [file join $work tiny nfet_01v8 ${c}_27.tbl] [file join $work gap nfet_01v8]
    }
    plot_cli -tables [file join $work gap] -out [file join $work out_gap] -devices nfet_01v8
} -result [list 1 "sucsize: plot: no table [file join $work gap nfet_01v8 sf_27.tbl] (make it with sucsize characterise)"]
test garbled-1 {a garbled table fails} -body {
    file copy -force [file join $work tiny] [file join $work garbled]
    set fh [open [file join $work garbled nfet_01v8 ff_27.tbl] w]; puts $fh "id gm\n1 2"; close $fh
    plot_cli -tables [file join $work garbled] -out [file join $work out_garbled] -devices nfet_01v8
} -result [list 1 "sucsize: plot: table [file join $work garbled nfet_01v8 ff_27.tbl]: is not a table file (first line \"id gm\")"]
test garbled-2 {a table cut short fails} -body {
    file copy -force [file join $work tiny] [file join $work cut]
    set f [file join $work cut nfet_01v8 fs_27.tbl]
    set fh [open $f rb]; set bytes [read $fh]; close $fh
    set fh [open $f wb]; puts -nonewline $fh [string range $bytes 0 end-4]; close $fh
    lassign [plot_cli -tables [file join $work cut] -out [file join $work out_cut] -devices nfet_01v8] code out
    list $code [string match "*fs_27.tbl: data holds * bytes, header asks *" $out]
} -result {1 1}
test misplaced-1 {the tt table in the ss place fails} -body {
    file copy -force [file join $work tiny] [file join $work swapped]
    file copy -force [file join $work tiny nfet_01v8 tt_27.tbl] [file join $work swapped nfet_01v8 ss_27.tbl]
    plot_cli -tables [file join $work swapped] -out [file join $work out_swapped] -devices nfet_01v8
} -result [list 1 "sucsize: plot: table [file join $work swapped nfet_01v8 ss_27.tbl] is for corner tt, not ss"]
test device-1 {an unknown device fails} -body {
    plot_cli -tables [file join $work tiny] -out [file join $work out_x] -devices nfet_99
} -result {1 {sucsize: plot: unknown device "nfet_99"; expected one of nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}}
test option-1 {an unknown option fails} -body {
    plot_cli -corners tt
} -result {1 {sucsize: plot: unknown option "-corners"; expected -tables -out -devices}}

# ---- gnuplot missing or failing
test gnuplot-1 {no gnuplot on PATH fails} -body {
    plot_cli -path [file join $work empty_path] -tables [file join $work tiny] -out [file join $work out_g1] -devices nfet_01v8
} -result {1 {sucsize: plot: gnuplot is not on PATH (Debian package gnuplot-nox)}}
test gnuplot-2 {a gnuplot that exits 3 fails} -body {
    set dir [fake_gnuplot exit3 "echo 'line 4: undefined variable' >&2\nexit 3"]
    lassign [plot_cli -path $dir:/usr/bin:/bin -tables [file join $work tiny] -out [file join $work out_g2] -devices nfet_01v8] code out
    list $code [string match "*sucsize: plot: gnuplot failed on *nfet_01v8_gmid_idw.gp*" $out]
} -result {1 1}
test gnuplot-3 {a gnuplot that exits 0 and writes no PNG fails} -body {
    set dir [fake_gnuplot nopng "exit 0"]
    lassign [plot_cli -path $dir:/usr/bin:/bin -tables [file join $work tiny] -out [file join $work out_g3] -devices nfet_01v8] code out
    list $code [string match "*sucsize: plot: gnuplot did not write *nfet_01v8_gmid_idw.png" $out]
} -result {1 1}
test gnuplot-4 {a gnuplot that prints a warning and exits 0 fails} -body {
    set dir [fake_gnuplot warns "echo 'warning: Skipping data file with no valid points' >&2\nexit 0"]
    lassign [plot_cli -path $dir:/usr/bin:/bin -tables [file join $work tiny] -out [file join $work out_g4] -devices nfet_01v8] code out
    list $code [string match "*nfet_01v8_gmid_idw.gp: warning: Skipping data file with no valid points" $out]
} -result {1 1}
test gnuplot-5 {a gnuplot that writes something other than a PNG fails} -body {
    set dir [fake_gnuplot junk "out=\$(sed -n \"s/^set output '\\(.*\\)'\$/\\1/p\" \"\$1\")\necho junk > \"\$out\""]
    lassign [plot_cli -path $dir:/usr/bin:/bin -tables [file join $work tiny] -out [file join $work out_g5] -devices nfet_01v8] code out
    list $code [string match "*nfet_01v8_gmid_idw.png is not a PNG file" $out]
} -result {1 1}

# ---- the tables of build/tables
# nfet_01v8, tt, 27 C, W 1 um, L 0.35 um, VDS 0.9 V, VSB 0; stored values
# (tables of commit 547ef39, 32-bit floats) and the ratios worked out from them:
#   VGS 0.3 V: id 2.333328e-10 A, gm 6.186186e-9 S, gds 8.583805e-11 S, cgg_total 1.368096e-15 F
#     gm/ID = 6.186186e-9 / 2.333328e-10 = 26.5123 /V; gm/gds = 72.0681
#     fT = 6.186186e-9 / (2 pi x 1.368096e-15 = 8.59600e-15) = 7.19659e5 Hz
#   VGS 0.6 V: id 3.617821e-7 A, gm 7.575212e-6 S, gds 1.072193e-7 S, cgg_total 2.024381e-15 F
#     gm/ID = 20.9386 /V; gm/gds = 70.6516; fT = 7.575212e-6 / 1.27196e-14 = 5.95556e8 Hz
#   VGS 1.2 V: id 8.480582e-5 A, gm 2.613486e-4 S, gds 9.605172e-6 S, cgg_total 2.562543e-15 F
#     gm/ID = 3.08173 /V; gm/gds = 27.2092; fT = 2.613486e-4 / 1.61009e-14 = 1.62319e10 Hz
# ID/W = id / 1 um.
set hand {
    0.3 {2.333328e-10 6.186186e-9 8.583805e-11 1.368096e-15 2.333328e-10 26.5123 72.0681 7.19659e5}
    0.6 {3.617821e-7 7.575212e-6 1.072193e-7 2.024381e-15 3.617821e-7 20.9386 70.6516 5.95556e8}
    1.2 {8.480582e-5 2.613486e-4 9.605172e-6 2.562543e-15 8.480582e-5 3.08173 27.2092 1.62319e10}
}
test hand-1 {nfet_01v8 tt, L 0.35 um: three rows of the data file against the hand calculation} -body {
    lassign [set ::real [plot_cli -tables [file join $root build tables] -out [file join $work out_real] \
        -devices nfet_01v8]] code out
    if {$code} { error "sucsize plot failed: $out" }
    set rows [data_rows [file join $work out_real nfet_01v8_tt_L0.35.dat]]
    set result {}
    dict for {vgs want} $hand {
        set row [lsearch -inline -index 0 -real $rows $vgs]
        if {$row eq ""} { lappend result "$vgs: no row"; continue }
        lappend result $vgs [lmap got [lrange $row 1 8] w $want { near $got $w 2e-5 }]
    }
    set result
} -result {0.3 {1 1 1 1 1 1 1 1} 0.6 {1 1 1 1 1 1 1 1} 1.2 {1 1 1 1 1 1 1 1}}
test hand-2 {nfet_01v8 (the run of hand-1): 73 VGS points a curve, none left out, three PNGs} -body {
    lassign $::real code out
    list $code [lindex [split $out \n] 0] \
        [llength [data_rows [file join $work out_real nfet_01v8_tt_L0.35.dat]]] \
        [llength [glob -nocomplain -directory [file join $work out_real] *.png]]
} -result {0 {nfet_01v8: 730 grid points (5 corners x 2 L x VGS), 730 plotted, 0 left out} 73 3}

test all-1 {all four devices from build/tables: 12 PNGs, no point left out} -body {
    lassign [plot_cli -tables [file join $root build tables] -out [file join $work out_all]] code out
    list $code [regexp -all {730 plotted, 0 left out} $out] \
        [llength [glob -nocomplain -directory [file join $work out_all] *.png]] \
        [string trim [lindex [split $out \n] end]]
} -match glob -result {0 4 12 *pfet_01v8_lvt_ft_gmid.png}

file delete -force $work
cleanupTests
