# Loop bench tests: benches/loop.sp with an ideal quantizer in place of the cell
#
# Each case runs the bench through `signoff sim ... loop --schematic
# --corner tt --samples 0` on a scratch copy of the project whose schematic
# is tests/cases/ideal_quantizer.spice (a bench-only stand-in: it samples
# the input difference as trk falls and gives its sign while lat is high),
# so the deck runs under signoff's own header and its post, `sucsize fft`,
# runs as in the sign-off. About 20 s a case with 2048 decisions.
#
# What the ideal loop shows (doc/loop.md, sections Loop equations and Noise
# transfer function):
#   - the record obeys the loop's equations, sample by sample, and every
#     decision is the sign of r2 (the filter is the one the note derives);
#   - q = y - STF x = y[n] + x[n-2] equals e filtered by (1 + z^-2)^2, with
#     e = y - r2, the quantization error of a unit-gain quantizer (a time-
#     domain identity, which holds only if NTF = (1 + z^-2)^2 and
#     STF = -z^-2);
#   - the noise shape: the power of q in fs/4 +- fs/256 against the analytic
#     |1 + z^-2|^4 applied, bin by bin, to the measured spectrum of e (a
#     second calculation of the NTF, from the record), within 1 dB, and the
#     same in octave bands from 8 bins off fs/4 to the band's ends;
#   - the post prints notch_db of 50 dB or more (the design review's case
#     R7 asks 50 dB of an ideal loop);
#   - a dead loop (outp held high, every decision a one) prints no notch
#     figure, so the row fails (the second review's case S2);
#   - the loop study's behavioural model (lib/sucsize/size/loop.tcl,
#     simulate), started from the record's states and driven by its x,
#     makes the bench's decisions.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize
source [file join [file dirname [file normalize [info script]]] edit_file.tcl]

# Runs the loop bench on a copy whose cell is the ideal quantizer, with the
# stand-in edited by EDITS and signoff sim's further arguments ARGS.
# Returns a dict: log (the run's log), post (the post's output), values
# {name value ...} of every "name = number" line of both, and rows (the
# record's data rows, each a list t y yn u x r1).
proc run_loop {edits args} {
    set work [file join $::root build test loop_bench_[incr ::runs]_[pid]]
    file delete -force $work
    file mkdir $work
    foreach part {signoff benches designs bin lib} {
        file copy [file join $::root $part] $work
    }
    set cell [file join $work designs quantizer quantizer.spice]
    file copy -force [file join $::root tests cases ideal_quantizer.spice] $cell
    edit_file $cell $edits
    exec sh -c "cd '$work' && signoff sim signoff/quantizer.toml loop --schematic --corner tt --samples 0 $args --out build/loop >sim.out 2>&1 || true"
    set dir [lindex [glob -nocomplain -type d [file join $work build loop spec loop tt*]] 0]
    set out [dict create log {} post {} values {} rows {}]
    foreach {key name} {log run.log post post.log} {
        set p [file join $dir $name]
        if {[file exists $p]} {
            set f [open $p]; dict set out $key [read $f]; close $f
        }
    }
    if {[dict get $out log] eq ""} {
        set f [open [file join $work sim.out]]; set text [read $f]; close $f
        file delete -force $work
        error "no run log: $text"
    }
    set rec [file join $dir loop.rec]
    if {[file exists $rec]} {
        set f [open $rec]; set lines [split [read $f] \n]; close $f
        foreach line [lrange $lines 2 end] {
            if {[string trim $line] ne ""} { dict lappend out rows [regexp -all -inline {\S+} $line] }
        }
    }
    foreach text [list [dict get $out log] [dict get $out post]] {
        foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)(?:\s|$)} $text] {
            dict set out values $name $value
        }
    }
    file delete -force $work
    return $out
}

proc value {r name} {
    if {[dict exists $r values $name]} { return [dict get $r values $name] }
    return none
}

# column NAME of the record rows (t y yn u x r1)
proc column {rows name} {
    set i [lsearch {t y yn u x r1} $name]
    set out {}
    foreach row $rows { lappend out [lindex $row $i] }
    return $out
}

# The noise-shape check on record rows: a dict of the largest identity
# error, the in-band power of q measured and computed from e through the
# analytic NTF (dB), and per octave band {lo hi measured analytic}.
proc ntf_check {rows} {
    set y [column $rows y]
    set u [column $rows u]
    set x [column $rows x]
    set n [llength $y]
    set e {}
    foreach yi $y ui $u { lappend e [expr {$yi - $ui}] }
    set q {}
    set worst 0.0
    for {set i 0} {$i < $n} {incr i} {
        if {$i < 4} {
            # before four samples the record's own past is missing: the
            # identity is checked from n = 4, and q's first samples are
            # taken from e's filter so that both spectra see one sequence
            set f [lindex $e $i]
            if {$i >= 2} { set f [expr {$f + 2*[lindex $e $i-2]}] }
            lappend q $f
            continue
        }
        set qi [expr {[lindex $y $i] + [lindex $x $i-2]}]
        set fi [expr {[lindex $e $i] + 2*[lindex $e $i-2] + [lindex $e $i-4]}]
        set worst [expr {max($worst, abs($qi - $fi))}]
        lappend q $qi
    }
    # the post's own power per bin (periodic Hann): its scale is common to
    # both spectra, so it drops out of every comparison below
    set pq [::sucsize::fft::power $q]
    set pe [::sucsize::fft::power $e]
    set pi [expr {acos(-1)}]
    set c [expr {$n/4}]
    set b [expr {$n/256}]
    set meas 0.0; set calc 0.0
    for {set m [expr {$c - $b}]} {$m <= $c + $b} {incr m} {
        set ntf [expr {16*pow(cos(2*$pi*$m/$n), 4)}]
        set meas [expr {$meas + [lindex $pq $m]}]
        set calc [expr {$calc + $ntf*[lindex $pe $m]}]
    }
    set bands {}
    for {set lo 8} {$lo < $c} {set lo [expr {2*$lo}]} {
        set hi [expr {min(2*$lo, $c + 1)}]
        set bm 0.0; set bc 0.0
        for {set m 0} {$m <= $n/2} {incr m} {
            set d [expr {abs($m - $c)}]
            if {$d < $lo || $d >= $hi} continue
            set ntf [expr {16*pow(cos(2*$pi*$m/$n), 4)}]
            set bm [expr {$bm + [lindex $pq $m]}]
            set bc [expr {$bc + $ntf*[lindex $pe $m]}]
        }
        lappend bands [list $lo $hi [expr {10*log10($bm)}] [expr {10*log10($bc)}]]
    }
    return [dict create worst $worst band_meas [expr {10*log10($meas)}] \
                band_calc [expr {10*log10($calc)}] bands $bands]
}

test loop-bench-1 {with an ideal quantizer the record obeys the loop equations, every decision is the sign of r2, no capture is undecided, and the post prints a notch of 50 dB or more with the tone at -6 dBFS} -body {
    set r [run_loop {}]
    set ::ideal $r
    set rows [dict get $r rows]
    set worst1 0.0; set worst2 0.0; set signs 0
    for {set i 2} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows $i] - y - u x r1
        lassign [lindex $rows $i-2] - y2 - u2 x2 r12
        set worst1 [expr {max($worst1, abs($r1 - (-$r12 - ($x2 - $y2))))}]
        set worst2 [expr {max($worst2, abs($u - (-$u2 - ($r12 + $x2 - 2*$y2))))}]
    }
    foreach row $rows {
        lassign $row - y - u
        if {($u >= 0) != ($y > 0)} { incr signs }
    }
    list [llength $rows] [expr {$worst1 < 1e-3}] [expr {$worst2 < 1e-3}] $signs \
        [value $r loop_undecided] [value $r loop_wrong] \
        [expr {abs([value $r tone_dbfs] + 6.02) < 0.1}] [expr {[value $r notch_db] >= 50}]
} -result {2048 1 1 0 0.0000000000e+00 0.0000000000e+00 1 1}

test loop-bench-2 {noise transfer function of the ideal loop: q = y + x[n-2] equals e through (1+z^-2)^2, and its power in fs/4 +- fs/256 and in octave bands from 8 bins out is the analytic |1+z^-2|^4 applied to the spectrum of e, within 1 dB} -body {
    set c [ntf_check [dict get $::ideal rows]]
    puts [format "loop-bench-2: identity error %.2g; in band: q %.2f dB, analytic %.2f dB; octave bands (lo hi q analytic): %s" \
        [dict get $c worst] [dict get $c band_meas] [dict get $c band_calc] [dict get $c bands]]
    set out [list [expr {[dict get $c worst] < 1e-3}] \
                 [expr {abs([dict get $c band_meas] - [dict get $c band_calc]) <= 1.0}]]
    foreach band [dict get $c bands] {
        lassign $band lo hi meas calc
        lappend out [expr {abs($meas - $calc) <= 1.0}]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test loop-bench-3 {the noise-shape check fails a loop whose second resonator feeds back 1.5 y in place of 2 y (an NTF that is not (1+z^-2)^2)} -body {
    # the record of the ideal run with u taken from a filter with the wrong
    # coefficient: the identity no longer holds
    set rows {}
    foreach row [dict get $::ideal rows] {
        lassign $row t y yn u x r1
        lappend rows [list $t $y $yn [expr {$u + 0.5*$y}] $x $r1]
    }
    set c [ntf_check $rows]
    list [expr {[dict get $c worst] < 1e-3}] \
        [expr {abs([dict get $c band_meas] - [dict get $c band_calc]) <= 1.0}]
} -result {0 0}

test loop-bench-4 {a dead loop (outp held high: every decision a one) prints no notch figure and no SQNR, so both rows fail} -body {
    set r [run_loop {{^b_outp .*} {b_outp  outp  vss v = v(lat, vss)}}]
    set y [lsort -unique [column [dict get $r rows] y]]
    list [llength [dict get $r rows]] $y [value $r notch_db] [value $r sqnr_db] \
        [regexp {constant|no notch} [dict get $r post]]
} -result {2048 1.0000000000e+00 none none 1}

# The loop study's model against the transistor-level bench with an ideal
# comparator: a second calculation of the model, which the study's OTA
# requirements rest on. The model starts from the states the record holds
# before row j0 (each cell holds its input's last output, r1[m] = a1[m-1]
# and r2[m] = a2[m-1]) and takes the record's x; its decisions then come
# from its own loop, not the bench's. The bench's cells miss the equations
# by up to about 2.4e-5 a sample (doc/loop.md, section Step and
# tolerance), and the resonators' poles lie on the unit circle, so the
# model keeps every such difference and its u drifts from the bench's with
# the cycles: the smallest |u| of the bench and the model's error there
# say how near a decision came to flipping.
test loop-bench-5 {the loop study's model, started from the ideal run's states at row 2 and driven by its x, makes the bench's 256 decisions that follow} -body {
    if {![info exists ::ideal]} { set ::ideal [run_loop {}] }
    set rows [dict get $::ideal rows]
    set j0 2
    lassign [lindex $rows $j0] - - - u0 - r10
    lassign [lindex $rows $j0-1] - y1 - u1 x1 r11
    set cell [dict create]
    foreach c {a1 r1 a2 r2} {
        dict set cell $c {g 1.0 e_lin 0.0 sr_t 0.0 sr_tau 0.0 tau_t 0.0 swing 0.0 sigma 0.0}
    }
    set m [::sucsize::size::loop::simulate [dict create n 256 start 0 k 1 amp 0.0 phase 0.0 \
        k1 1.0 k2 1.0 seed 1 ideal 1 keep 1 x [lrange [column $rows x] $j0 end] \
        init [list $r10 $r11 $u0 $u1 $y1 $x1] cell $cell q {off 0.0 sigma 0.0 hyst 0.0 late 0.0}]]
    set same 0; set worst 0.0; set low {inf - -}; set i 0
    foreach y [dict get $m y] u [dict get $m u] row [lrange $rows $j0 [expr {$j0 + 255}]] {
        lassign $row - yb - ub
        if {$y == $yb} { incr same }
        set worst [expr {max($worst, abs($u - $ub))}]
        if {abs($ub) < [lindex $low 0]} { set low [list [expr {abs($ub)}] $i [expr {abs($u - $ub)}]] }
        incr i
    }
    set out [format "%d of 256 decisions equal; largest |u_model - u_bench| %.3g" $same $worst]
    puts [format "loop-bench-5: %s; smallest bench |u| %.3g (decision %d), model's |u| error there %.3g" $out {*}$low]
    set out
} -match glob -result {256 of 256 decisions equal; largest |u_model - u_bench| *}

cleanupTests
