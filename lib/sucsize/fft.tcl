# Loop bench post: notch depth, SQNR and tone level of the closed fs/4 loop
# from the record that benches/loop.sp writes into its run folder (loop.rec).
# The definitions are those of the loop note (doc/loop.md, section FFT
# figures); tools/fftcheck.py computes the same figures a second time with
# numpy.
#
# The record: line 1 '# loop record:' and key value pairs (n, k and amp
# required, other keys ignored), line 2 the column names (the first is the
# scale), then one row per decision. Only column y, the decision as the DAC
# gives it, enters the figures.
#
# Withheld (a line saying why, no figure, exit 0): a record with more or
# fewer rows than n, a constant record (a dead loop: notch_db is a ratio of
# two noise densities and needs no tone, second design review case S2), and
# a tone more than 1 dB from 20 log10(amp) (notch_db and sqnr_db only). A
# record that can't be read is an error naming the file and the line.

package require math::fourier

namespace eval ::sucsize::fft {
    # the tone's bins k - lobe .. k + lobe: a coherent tone under the
    # periodic Hann window fills k - 1 .. k + 1; the main lobe of a tone off
    # its bin spans k +- 2
    variable lobe 2
    # how far the tone may lie from the header's amp before the noise
    # figures are withheld
    variable level_tol_db 1.0
    # the periodic Hann window's noise bandwidth in bins, N sum w^2 / (sum w)^2
    variable enbw 1.5
}

# Plain decimal or e-notation, as ngspice writes it; no hex, no nan or inf,
# which Tcl's own number parser would take.
proc ::sucsize::fft::IsNumber {s} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s
}

proc ::sucsize::fft::Fail {path line code why} {
    set where [expr {$line eq "" ? "'$path'" : "'$path' line $line"}]
    return -code error -errorcode [list SUCSIZE FFT $code] "$where: $why"
}

# Reads the record file PATH into a dict: n k amp (from the header), names
# (the columns), y (column y, one value a row) and rows (how many).
proc ::sucsize::fft::read_record {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {SUCSIZE FFT missing} "no record '$path'"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set lines [split $text \n]

    set head [lindex $lines 0]
    if {![regexp {^#\s*loop record:(.*)$} $head -> pairs]} {
        Fail $path 1 header "no '# loop record:' header line"
    }
    set pairs [regexp -all -inline {\S+} $pairs]
    if {[llength $pairs] % 2} {
        Fail $path 1 header "the header's keys and values do not pair: '$head'"
    }
    set header [dict create]
    foreach {key value} $pairs {
        if {[dict exists $header $key]} {
            Fail $path 1 header "key '$key' given twice in the header"
        }
        dict set header $key $value
    }
    foreach key {n k amp} {
        if {![dict exists $header $key]} {
            Fail $path 1 header "the header has no '$key'"
        }
        if {![IsNumber [dict get $header $key]]} {
            Fail $path 1 header "the header's $key '[dict get $header $key]' is not a number"
        }
    }
    # ngspice may write a whole number in e-notation: 2.048e+03 is 2048
    foreach key {n k} {
        set v [expr {double([dict get $header $key])}]
        if {$v != floor($v)} {
            Fail $path 1 header "the header's $key '[dict get $header $key]' is not a whole number"
        }
        set $key [expr {entier($v)}]
    }
    set amp [expr {double([dict get $header amp])}]
    if {$amp <= 0} {
        Fail $path 1 header "the header's amp $amp is not above 0"
    }
    if {$n < 4 || ($n & ($n - 1))} {
        Fail $path 1 header "n $n is not a power of two (4 or more)"
    }
    variable lobe
    if {$k - $lobe < 0 || $k + $lobe > $n / 2} {
        Fail $path 1 header "the tone's bins [expr {$k - $lobe}] to [expr {$k + $lobe}] leave the bins 0 to [expr {$n / 2}]"
    }
    if {![llength [InBand $n $k]]} {
        Fail $path 1 header "no bin of fs/4 +- fs/256 lies outside the tone's bins (n $n, k $k)"
    }

    if {[llength $lines] < 2 || [string trim [lindex $lines 1]] eq ""} {
        Fail $path 2 names "no column names on line 2"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 1]]
    set col [lsearch -all -exact $names y]
    if {[llength $col] != 1} {
        Fail $path 2 names "[expr {[llength $col] ? "two columns" : "no column"}] named y in '[string trim [lindex $lines 1]]'"
    }
    set fields [llength $names]

    set y {}
    set no 2
    foreach line [lrange $lines 2 end] {
        incr no
        if {[string trim $line] eq ""} continue
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $fields} {
            Fail $path $no row "[llength $row] fields, the column names give $fields"
        }
        foreach v $row {
            if {![IsNumber $v]} {
                Fail $path $no row "'$v' is not a number"
            }
        }
        lappend y [expr {double([lindex $row $col])}]
    }
    dict create n $n k $k amp $amp names $names y $y rows [llength $y]
}

# The tone's bins and the in-band bins outside them (fs/4 +- fs/256).
proc ::sucsize::fft::ToneBins {k} {
    variable lobe
    set out {}
    for {set m [expr {$k - $lobe}]} {$m <= $k + $lobe} {incr m} { lappend out $m }
    return $out
}

proc ::sucsize::fft::InBand {n k} {
    set tone [ToneBins $k]
    set out {}
    for {set m 0} {$m <= $n / 2} {incr m} {
        if {abs($m - $n / 4.0) <= $n / 256.0 && $m ni $tone} { lappend out $m }
    }
    return $out
}

# Power per bin P[m], m = 0 .. N/2, of the list Y (N a power of two, so
# that math::fourier::dft takes its fast transform): periodic Hann window,
# scaled so that a coherent tone of amplitude A sums to A^2/2 over its bins
# and a bin holds the noise power of one bin's width.
# The record is real, so it is transformed as N/2 complex points z[i] =
# wy[2i] + j wy[2i+1] (even samples real, odd imaginary), and the spectrum
# of the whole record taken apart from Z: with E[k] = (Z[k] + Z*[N/2-k])/2
# and O[k] = (Z[k] - Z*[N/2-k])/(2j), X[k] = E[k] + exp(-2 pi j k/N) O[k].
# Half the transform's cost of an N-point one (the loop study transforms
# 96 records of 16384 in each run; doc/budget.md, section Issue 22).
proc ::sucsize::fft::power {y} {
    variable enbw
    set n [llength $y]
    set h [expr {$n / 2}]
    set pi [expr {acos(-1)}]
    set z {}
    set wsum 0.0
    for {set i 0} {$i < $n} {incr i 2} {
        set w0 [expr {0.5 - 0.5 * cos(2 * $pi * $i / $n)}]
        set w1 [expr {0.5 - 0.5 * cos(2 * $pi * ($i + 1) / $n)}]
        set wsum [expr {$wsum + $w0 + $w1}]
        lappend z [list [expr {$w0 * [lindex $y $i]}] [expr {$w1 * [lindex $y [expr {$i + 1}]]}]]
    }
    set Z [::math::fourier::dft $z]
    set scale [expr {2.0 / ($enbw * $wsum * $wsum)}]
    set p {}
    for {set k 0} {$k <= $h} {incr k} {
        lassign [lindex $Z [expr {$k % $h}]] ar ai
        lassign [lindex $Z [expr {($h - $k) % $h}]] br bi
        set er [expr {($ar + $br) / 2.0}]
        set ei [expr {($ai - $bi) / 2.0}]
        set or [expr {($ai + $bi) / 2.0}]
        set oi [expr {($br - $ar) / 2.0}]
        set c [expr {cos(2 * $pi * $k / $n)}]
        set s [expr {-sin(2 * $pi * $k / $n)}]
        set xr [expr {$er + $or * $c - $oi * $s}]
        set xi [expr {$ei + $or * $s + $oi * $c}]
        lappend p [expr {$scale * ($xr * $xr + $xi * $xi)}]
    }
    return $p
}

# Figures from a record dict R: a dict with withheld (the line that says
# which figures are withheld and why, or empty),
# and tone_dbfs, level_dbfs, notch_db, sqnr_db where they exist. P, when
# given, is the record's power per bin (power of its y), so that a caller
# that needs the spectrum too transforms once.
proc ::sucsize::fft::estimate {r {p {}}} {
    variable level_tol_db
    set n [dict get $r n]
    set k [dict get $r k]
    set y [dict get $r y]
    set out [dict create withheld {} level_dbfs [expr {20 * log10([dict get $r amp])}]]
    if {[dict get $r rows] != $n} {
        dict set out withheld "no figure: the record holds [dict get $r rows] decisions, its header says n $n"
        return $out
    }
    if {[llength [lsort -real -unique $y]] == 1} {
        dict set out withheld "no figure: every decision is [format %g [lindex $y 0]], a dead loop (a constant record has no tone)"
        return $out
    }
    if {![llength $p]} { set p [power $y] }
    set tone [ToneBins $k]
    set inband [InBand $n $k]
    set ptone 0.0
    set sum_all 0.0
    set n_all 0
    for {set m 0} {$m <= $n / 2} {incr m} {
        if {$m in $tone} {
            set ptone [expr {$ptone + [lindex $p $m]}]
        } else {
            set sum_all [expr {$sum_all + [lindex $p $m]}]
            incr n_all
        }
    }
    set sum_in 0.0
    foreach m $inband { set sum_in [expr {$sum_in + [lindex $p $m]}] }
    dict set out bins_all $n_all
    dict set out bins_in [llength $inband]
    if {$ptone <= 0} {
        dict set out withheld "no figure: the tone's bins hold no power"
        return $out
    }
    dict set out tone_dbfs [expr {10 * log10($ptone / 0.5)}]
    set off [expr {[dict get $out tone_dbfs] - [dict get $out level_dbfs]}]
    if {abs($off) > $level_tol_db} {
        dict set out withheld [format "no notch_db, no sqnr_db: the tone is %+.2f dB from its level %.4f dBFS (amp %s), more than %g dB" \
            $off [dict get $out level_dbfs] [dict get $r amp] $level_tol_db]
        return $out
    }
    set mean_in [expr {$sum_in / [llength $inband]}]
    if {$mean_in <= 0} {
        dict set out withheld "no notch_db, no sqnr_db: the in-band bins hold no power"
        return $out
    }
    set mean_all [expr {$sum_all / $n_all}]
    dict set out notch_db [expr {10 * log10($mean_all / $mean_in)}]
    dict set out sqnr_db [expr {10 * log10($ptone / ($mean_in * $n / 128.0))}]
    return $out
}

# The lines that the post prints for estimate E of a record of N decisions
# at tone bin K.
proc ::sucsize::fft::report {e n k} {
    variable lobe
    set lines {}
    if {[dict exists $e bins_in]} {
        lappend lines [format "loop fft: N %d, tone bins %d to %d, %d Nyquist bins, %d in-band bins, level %.4f dBFS" \
            $n [expr {$k - $lobe}] [expr {$k + $lobe}] [dict get $e bins_all] [dict get $e bins_in] [dict get $e level_dbfs]]
    }
    if {[dict exists $e tone_dbfs]} {
        lappend lines [format "tone_dbfs = %.4f" [dict get $e tone_dbfs]]
    }
    if {[dict get $e withheld] ne ""} {
        lappend lines [dict get $e withheld]
    } else {
        lappend lines [format "notch_db = %.4f" [dict get $e notch_db]]
        lappend lines [format "sqnr_db = %.4f" [dict get $e sqnr_db]]
    }
    join $lines \n
}

# Writes the power per bin of record dict R to PATH, a line a bin: bin m,
# frequency in MHz at fs = 200 MHz, and P[m] in dB against a full-scale
# sine's power (dBFS in one bin), for the loop note's spectrum plot.
proc ::sucsize::fft::write_spectrum {r path} {
    set n [dict get $r n]
    if {[dict get $r rows] != $n} {
        return -code error -errorcode {SUCSIZE FFT rows} "no spectrum: the record holds [dict get $r rows] decisions, its header says n $n"
    }
    set p [power [dict get $r y]]
    set f [open $path w]
    puts $f "# bin  f_mhz  p_dbfs (periodic Hann, power per bin, written by sucsize fft -spectrum)"
    set m 0
    foreach v $p {
        # a bin with no power at all (a synthetic record) is written at -300 dB
        set db [expr {$v > 0 ? 10 * log10($v / 0.5) : -300.0}]
        puts $f [format "%d %.6f %.4f" $m [expr {200.0 * $m / $n}] $db]
        incr m
    }
    close $f
}

# sucsize fft [-spectrum OUT] [RECORD]: RECORD defaults to
# $SIGNOFF_DIR/loop.rec (the bench's post runs in the project's root with
# SIGNOFF_DIR set); -spectrum also writes the power per bin to OUT.
proc ::sucsize::fft::main {argv} {
    set spectrum {}
    if {[lindex $argv 0] eq "-spectrum"} {
        if {[llength $argv] < 2} {
            return -code error -errorcode {SUCSIZE USAGE} "fft: -spectrum needs a file"
        }
        set spectrum [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] > 1} {
        return -code error -errorcode {SUCSIZE USAGE} "fft takes one record file, got: $argv"
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) loop.rec]
    } else {
        return -code error -errorcode {SUCSIZE USAGE} "fft: no record given and SIGNOFF_DIR is not set"
    }
    set r [read_record $path]
    if {$spectrum ne ""} { write_spectrum $r $spectrum }
    report [estimate $r] [dict get $r n] [dict get $r k]
}
