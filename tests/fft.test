# Tests of the loop bench's FFT post, `sucsize fft` (lib/sucsize/fft.tcl),
# and of its second calculation, tools/fftcheck.py (numpy)
#
# Records: the ideal-loop records committed in tests/cases/loop (made by
# tests/cases/loop/ideal_loop.tcl; its README says how), records of that
# generator made here at other levels, and synthetic records whose figures
# have a closed form. Every case runs both commands as the sign-off would,
# through their command lines. Scratch files: build/test/fft_PID.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases loop]
set work [file join $root build test fft_[pid]]
file delete -force $work
file mkdir $work

# Writes TEXT to a scratch file named NAME; returns its path.
proc write {name text} {
    set path [file join $::work $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

proc slurp {path} {
    set f [open $path]; set text [read $f]; close $f
    return $text
}

# Runs the Tcl post (tool tcl) or the numpy checker (tool numpy) on PATH;
# returns {exit output}, stderr in the output.
proc post {tool path} {
    switch -- $tool {
        tcl { set cmd [list tclsh [file join $::root bin sucsize] fft $path] }
        numpy { set cmd [list python3 [file join $::root tools fftcheck.py] $path] }
    }
    set code [catch {exec {*}$cmd 2>@1} out opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "($ec)"}]
    }
    list $code $out
}

# The figure NAME printed in OUT, or "none".
proc figure {out name} {
    if {[regexp -line "^$name = (\\S+)\$" $out -> v]} { return $v }
    return none
}

# An ideal-loop record of the generator at amplitude AMP (phase 0.3, start
# 64, N 2048), its header's amp set to HEADER_AMP; returns its path.
proc ideal {name k amp header_amp} {
    set path [file join $::work $name]
    exec tclsh [file join $::cases ideal_loop.tcl] -n 2048 -k $k -amp $amp -phase 0.3 -start 64 -out $path
    set text [slurp $path]
    if {![regsub {^(# loop record: .* amp )\S+} $text "\\1$header_amp" text]} {
        error "no amp in the generator's header"
    }
    write $name $text
}

# A record in the bench's format whose y column holds the list Y, header
# "n N k K amp AMP start 64"; the other columns are the bench's but unused.
proc synthetic {name n k amp y} {
    set lines [list "# loop record: n $n k $k amp $amp start 64" \
        " t                 y                 yn                u                 x                 r1"]
    set i 0
    foreach v $y {
        lappend lines [format "% .10e % .10e % .10e % .10e % .10e % .10e" \
            [expr {(64 + $i) * 5e-9}] $v [expr {-$v}] 0.0 0.0 0.0]
        incr i
    }
    write $name [join $lines \n]\n
}

# The lines of the committed k = 509 record, edited by SCRIPT (a body with
# the variable lines, a list of the file's lines, index 0 the header),
# written as NAME.
proc edited {name script} {
    set lines [split [slurp [file join $::cases ideal_n2048_k509.rec]] \n]
    set lines [apply [list lines "$script\nreturn \$lines"] $lines]
    write $name [join $lines \n]
}

# ---- the committed records: the two calculations agree
set records [lsort [glob -nocomplain -directory $cases *.rec]]

test fft-records-found {the case folder holds the ideal-loop records} -body {
    lmap r $records { file tail $r }
} -match glob -result {*ideal_n2048_k509.rec*ideal_n2048_k511.rec*}

foreach rec $records {
    test fft-agree-[file rootname [file tail $rec]] "[file tail $rec]: Tcl and numpy print the same figures, each within 0.1 dB" -body {
        lassign [post tcl $rec] tcl_code tcl_out
        lassign [post numpy $rec] np_code np_out
        set names {}
        set worst 0.0
        foreach name {tone_dbfs notch_db sqnr_db} {
            set a [figure $tcl_out $name]
            set b [figure $np_out $name]
            if {$a eq "none" && $b eq "none"} continue
            if {$a eq "none" || $b eq "none"} { return "$name: tcl $a, numpy $b" }
            lappend names $name
            set worst [expr {max($worst, abs($a - $b))}]
        }
        # no figure at all would compare nothing: that is no agreement
        list $tcl_code $np_code [expr {[llength $names] > 0}] [expr {$worst <= 0.1}]
    } -result {0 0 1 1}
}

# the commands of tests/cases/loop/README give the committed files: the
# records are the generator's, not edited since
foreach k {509 511} {
    test fft-records-made-k$k "ideal_n2048_k$k.rec is the generator's output for the README's arguments" -body {
        set path [file join $work made_k$k.rec]
        exec tclsh [file join $cases ideal_loop.tcl] -n 2048 -k $k -amp 0.5 -phase 0.3 -start 64 -out $path
        expr {[slurp $path] eq [slurp [file join $cases ideal_n2048_k$k.rec]]}
    } -result 1
}

# ---- hand calculation
# y[n] = 0.5 sin(2 pi k n/N) + a cos(2 pi m1 n/N) + b cos(2 pi m2 n/N).
# The periodic Hann window is w[n] = 1/2 - (e^(j2pi n/N) + e^(-j2pi n/N))/4,
# so sum w = N/2, and a term c e^(j2pi m n/N) windowed has a DFT of c N/2 at
# bin m and -c N/4 at m - 1 and m + 1, nothing elsewhere (the bins are whole
# numbers). A cosine c cos(2 pi m n/N), 2 <= m <= N/2 - 2, is half of that
# at m and half at -m (which lands at N - m, above N/2): X[m] = c N/4,
# X[m +- 1] = -c N/8. With P[m] = 2 |X[m]|^2 / (1.5 (N/2)^2):
#   P[m] = c^2/3, P[m +- 1] = c^2/12, together c^2/2,
# the same for the sine. So the tone's bins hold P_tone = 0.5^2/2 = 1/8, and
#   tone_dbfs = 10 log10((1/8) / (1/2)) = -6.0206 dBFS.
# With the lobes of m1 wholly in B_all and out of the band, and those of m2
# wholly in B_in, over |B_all| = N/2 + 1 - 5 and |B_in| bins:
#   mean over B_all = (a^2 + b^2) / (2 |B_all|), mean over B_in = b^2 / (2 |B_in|)
#   notch_db = 10 log10(|B_in| (a^2 + b^2) / (|B_all| b^2))
#   sqnr_db  = 10 log10((1/8) / (b^2/(2 |B_in|) x N/128)) = 10 log10(32 |B_in| / (N b^2))
# N = 2048: |B_all| = 1020; B_in is bins 504 to 520 less the tone's five,
# |B_in| = 12. a = 0.3, b = 0.001:
#   notch_db = 10 log10(12 x 0.090001 / (1020 x 1e-6)) = 30.2483 dB
#   sqnr_db  = 10 log10(384 / (2048 x 1e-6)) = 52.7300 dB
proc hand {n k a m1 b m2} {
    set pi [expr {acos(-1)}]
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        lappend y [expr {0.5 * sin(2 * $pi * $k * $i / $n) + $a * cos(2 * $pi * $m1 * $i / $n)
            + $b * cos(2 * $pi * $m2 * $i / $n)}]
    }
    return $y
}
proc closed_form {n a b bins_in} {
    set bins_all [expr {$n / 2 + 1 - 5}]
    dict create tone_dbfs [expr {10 * log10(0.125 / 0.5)}] \
        notch_db [expr {10 * log10($bins_in * ($a * $a + $b * $b) / ($bins_all * $b * $b))}] \
        sqnr_db [expr {10 * log10(32.0 * $bins_in / ($n * $b * $b))}]
}

foreach {k m1 m2} {509 100 515 511 900 506} {
    set rec [synthetic hand_k$k.rec 2048 $k 0.5 [hand 2048 $k 0.3 $m1 0.001 $m2]]
    foreach tool {tcl numpy} {
        test fft-hand-k$k-$tool "$tool: tone at $k, a = 0.3 at bin $m1, b = 0.001 at bin $m2: the closed forms within 0.01 dB" -body {
            set want [closed_form 2048 0.3 0.001 12]
            lassign [post $tool $rec] code out
            set got {}
            foreach name {tone_dbfs notch_db sqnr_db} {
                set v [figure $out $name]
                lappend got $name [expr {$v ne "none" && abs($v - [dict get $want $name]) <= 0.01}]
            }
            list $code [regexp {12 in-band bins} $out] {*}$got
        } -result {0 1 tone_dbfs 1 notch_db 1 sqnr_db 1}
    }
}

test fft-hand-values {the closed forms at a = 0.3, b = 0.001 are the figures written above} -body {
    dict map {name v} [closed_form 2048 0.3 0.001 12] { format %.4f $v }
} -result {tone_dbfs -6.0206 notch_db 30.2483 sqnr_db 52.7300}

# ---- the ideal loop's notch
foreach {k why} {511 {R7 (design review): k = N/4 - 1} 509 {the bench's tone bin}} {
    foreach tool {tcl numpy} {
        test fft-ideal-k$k-$tool "$tool: the ideal loop at $why gives notch_db of 50 dB or more" -body {
            lassign [post $tool [file join $cases ideal_n2048_k$k.rec]] code out
            set notch [figure $out notch_db]
            list $code [expr {$notch ne "none" && $notch >= 50}]
        } -result {0 1}
    }
}

# ---- no figure: a line saying why, exit 0
set withheld [dict create \
    all_ones [list [synthetic all_ones.rec 2048 509 0.5 [lrepeat 2048 1]] {dead loop} none] \
    all_minus [list [synthetic all_minus.rec 2048 509 0.5 [lrepeat 2048 -1]] {dead loop} none] \
    rows_2047 [list [edited rows_2047.rec { set lines [lrange $lines 0 end-2] }] {holds 2047 decisions, its header says n 2048} none] \
    low_2db [list [ideal low_2db.rec 509 [expr {0.5 * 10 ** (-2 / 20.0)}] 0.5] {tone is -2.0. dB from its level} number] \
    low_1.1db [list [ideal low_1.1db.rec 509 [expr {0.5 * 10 ** (-1.1 / 20.0)}] 0.5] {tone is -1.1. dB from its level} number] \
    high_1.1db [list [ideal high_1.1db.rec 509 [expr {0.5 * 10 ** (1.1 / 20.0)}] 0.5] {tone is \+1.1. dB from its level} number]]

dict for {case spec} $withheld {
    lassign $spec rec why tone
    foreach tool {tcl numpy} {
        test fft-none-$case-$tool "$tool: [file tail $rec] prints no notch_db or sqnr_db and says why, exit 0" -body {
            lassign [post $tool $rec] code out
            set t [figure $out tone_dbfs]
            list $code [figure $out notch_db] [figure $out sqnr_db] \
                [expr {$t eq "none" ? "none" : "number"}] [regexp -- $why $out]
        } -result [list 0 none none $tone 1]
    }
}

set low_0.9 [ideal low_0.9db.rec 509 [expr {0.5 * 10 ** (-0.9 / 20.0)}] 0.5]
foreach tool {tcl numpy} {
    test fft-low-0.9db-$tool "$tool: a tone 0.9 dB low is within 1 dB of its level: figures" -body {
        lassign [post $tool ${low_0.9}] code out
        list $code [format %.2f [expr {[figure $out tone_dbfs] - 20 * log10(0.5)}]] \
            [string is double -strict [figure $out notch_db]] [string is double -strict [figure $out sqnr_db]]
    } -result {0 -0.90 1 1}
}

# ---- errors: exit 1, the file (and the line) on stderr
set errors [dict create \
    missing [list [file join $work no_such.rec] {no record '[^']*no_such.rec'}] \
    no_header [list [edited no_header.rec { set lines [lrange $lines 1 end] }] {no_header.rec' line 1: no '# loop record:' header}] \
    no_k [list [edited no_k.rec { lset lines 0 [string map {{ k 509} {}} [lindex $lines 0]] }] {no_k.rec' line 1: the header has no 'k'}] \
    garbled [list [edited garbled.rec { lset lines 99 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 99] {\1one}] }] {garbled.rec' line 100: 'one' is not a number}] \
    short_row [list [edited short_row.rec { lset lines 99 [regsub {\s+\S+\s*$} [lindex $lines 99] {}] }] {short_row.rec' line 100: 5 fields, the column names give 6}] \
    k_edge [list [edited k_edge.rec { lset lines 0 [string map {{k 509} {k 1023}} [lindex $lines 0]] }] {k_edge.rec' line 1: the tone's bins 1021 to 1025 leave the bins 0 to 1024}] \
    n_2000 [list [edited n_2000.rec { lset lines 0 [string map {{n 2048} {n 2000}} [lindex $lines 0]]; set lines [lrange $lines 0 2001] }] {n_2000.rec' line 1: n 2000 is not a power of two}]]

dict for {case spec} $errors {
    lassign $spec rec msg
    foreach tool {tcl numpy} {
        test fft-error-$case-$tool "$tool: [file tail $rec] can't be read: exit 1, the message names the file" -body {
            lassign [post $tool $rec] code out
            list $code [figure $out notch_db] [regexp -- $msg $out]
        } -result {1 none 1}
    }
}

# ---- the spectrum file of the loop note's plot
test fft-spectrum-tone {-spectrum: a coherent tone of amplitude 0.5 at bin 509 fills bins 508 to 510 in the ratio 1:4:1 of its 0.125 power, so bin 509 reads 10 log10(0.125 x 4/6 / 0.5) = -7.7815 dBFS and bin 508 -13.8021 dBFS; N/2 + 1 lines after the header} -body {
    set n 2048
    set pi [expr {acos(-1)}]
    set y {}
    for {set i 0} {$i < $n} {incr i} { lappend y [expr {0.5*sin(2*$pi*509*$i/$n)}] }
    set path [synthetic spectrum_tone.rec $n 509 0.5 $y]
    set out [file join $work spectrum_tone.txt]
    exec tclsh [file join $root bin sucsize] fft -spectrum $out $path
    set lines [lrange [split [string trim [slurp $out]] \n] 1 end]
    lassign [lindex $lines 509] m f p509
    lassign [lindex $lines 508] - - p508
    list [llength $lines] $m [format %.4f $f] [format %.4f $p509] [format %.4f $p508]
} -result {1025 509 49.7070 -7.7815 -13.8021}

test fft-spectrum-short {-spectrum on a record of 2047 rows: an error naming the count, exit 1, no spectrum file} -body {
    set y [lrange [lrepeat 1024 1 -1] 0 end-1]
    set path [synthetic spectrum_short.rec 2048 509 0.5 $y]
    set out [file join $work spectrum_short.txt]
    file delete $out
    set code [catch {exec tclsh [file join $root bin sucsize] fft -spectrum $out $path 2>@1} msg opts]
    list [lindex [dict get $opts -errorcode] 2] [regexp {2047 decisions} $msg] [file exists $out]
} -result {1 1 0}

test fft-spectrum-usage {-spectrum with no file: a usage error, exit 2} -body {
    catch {exec tclsh [file join $root bin sucsize] fft -spectrum 2>@1} msg opts
    lindex [dict get $opts -errorcode] 2
} -result 2

test fft-usage {no record and no SIGNOFF_DIR: a usage error naming it, exit 2} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {exec tclsh [file join $root bin sucsize] fft 2>@1} out opts]
    array set ::env $saved
    list [lindex [dict get $opts -errorcode] 2] [regexp {SIGNOFF_DIR is not set} $out]
} -result {2 1}

test fft-default-record {SIGNOFF_DIR set: the record is its loop.rec} -body {
    file copy -force [file join $cases ideal_n2048_k509.rec] [file join $work loop.rec]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $work
    catch {exec tclsh [file join $root bin sucsize] fft 2>@1} out
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    figure $out notch_db
} -result [figure [lindex [post tcl [file join $cases ideal_n2048_k509.rec]] 1] notch_db]

file delete -force $work
test fft-power-half {the power per bin from the half-length complex transform equals the periodic-Hann power of a full N-point math::fourier::dft of the same record (1024 random values, seed 7) to 1e-9 of the largest bin, at every bin 0 .. N/2} -setup {
    lappend ::auto_path [file join $::root lib]
    package require sucsize
    package require math::fourier
} -body {
    expr {srand(7)}
    set n 1024
    set y {}
    for {set i 0} {$i < $n} {incr i} { lappend y [expr {2 * rand() - 1}] }
    set p [::sucsize::fft::power $y]
    set pi [expr {acos(-1)}]
    set wy {}
    set wsum 0.0
    set i 0
    foreach v $y {
        set w [expr {0.5 - 0.5 * cos(2 * $pi * $i / $n)}]
        lappend wy [expr {$w * $v}]
        set wsum [expr {$wsum + $w}]
        incr i
    }
    set x [::math::fourier::dft $wy]
    set scale [expr {2.0 / (1.5 * $wsum * $wsum)}]
    set worst 0.0
    set top 0.0
    foreach v $p { set top [expr {max($top, $v)}] }
    for {set m 0} {$m <= $n / 2} {incr m} {
        lassign [lindex $x $m] re im
        set d [expr {abs($scale * ($re * $re + $im * $im) - [lindex $p $m])}]
        set worst [expr {max($worst, $d)}]
    }
    list [llength $p] [expr {$worst < 1e-9 * $top}]
} -result {513 1}

cleanupTests
