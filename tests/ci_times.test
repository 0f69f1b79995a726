# CI times tests: .ci/times and .ci/stage.sh
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set t0 1797700000

# RUNS and RCRUNS: lists of {bench where seconds} for the sign-off folder and
# the rc folder; seconds "" leaves the log out; RCRUNS "none" leaves the rc
# folder out. STAGES: the stage file's text. REF: the reference file's text
# (.ci/reference's), "none" leaves it out; DOC: the budget document's text,
# "none" leaves it out. Returns {exit-code output}.
proc times {runs stages {rcruns {{cycle tt 8} {track tt 1}}} {ref "reference\t2.00\t2.10,2.00,2.05\n"}
            {doc "# Budget\n\nSlowest host's reference figure: 2.00 core-s (a test figure)\n"}} {
    set work [file join $::root build test times_[incr ::cases]_[pid]]
    file delete -force $work
    file mkdir $work/signoff
    if {$rcruns ne "none"} { file mkdir $work/rc }
    foreach {top list} [list signoff $runs rc [expr {$rcruns eq "none" ? {} : $rcruns}]] {
        foreach run $list {
            lassign $run bench where seconds
            set d [file join $work $top spec $bench $where]
            file mkdir $d
            close [open $d/run.log.cmd w]
            exec touch -d @$::t0 $d/run.log.cmd
            if {$seconds ne ""} {
                close [open $d/run.log w]
                exec touch -d @[expr {$::t0 + $seconds}] $d/run.log
            }
        }
    }
    set f [open $work/stages.tsv w]; puts -nonewline $f $stages; close $f
    foreach {name text} [list reference.tsv $ref budget.md $doc] {
        if {$text ne "none"} { set f [open $work/$name w]; puts -nonewline $f $text; close $f }
    }
    set code [catch {exec [file join $::root .ci times] $work/signoff $work/rc $work/stages.tsv \
        $work/reference.tsv $work/budget.md 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
    }
    file delete -force $work
    list $code $out
}
set stages "tables\t600\t310\t0\ntest\t70\t65\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\nrc\t300\t160\t0\nreference\t0\t0\t0\n"

# the figures of one output line
proc line_of {out pattern} {
    foreach line [split $out \n] {
        if {[regexp -- $pattern $line]} { return [regexp -all -inline {[0-9.]+} $line] }
    }
    return "no line $pattern"
}

test times-1 {longest run second in folder order: bound = 1 + (600 + 70 + 2500 + 300)/2 + 30/2 = 1 + 1735 + 15 = 1751 s} -body {
    lassign [times {{cycle tt 10} {cycle tt_sample_1 30} {track tt 2}} $stages] code out
    list $code [line_of $out {^cycle }] [line_of $out {^two-core}]
} -result {0 {2 40 30.0} {1751 29.2 1 600 70 0 2500 300 2 30.0 2}}

test times-2 {longest run first in folder order: the same bound} -body {
    lassign [times {{cycle tt 30} {cycle tt_sample_1 10} {track tt 2}} $stages] code out
    list $code [line_of $out {^cycle }] [line_of $out {^two-core}]
} -result {0 {2 40 30.0} {1751 29.2 1 600 70 0 2500 300 2 30.0 2}}

test times-2b {the sizes stage is serial, the tool check's runs parallel: bound = (1 + 80) + (600 + 70 + 20 + 2500 + 300)/2 + 30/2 = 81 + 1745 + 15 = 1841 s} -body {
    lassign [times {{cycle tt 10} {cycle tt_sample_1 30}} "tables\t600\t310\t0\ntest\t70\t65\t0\nsizes\t80\t80\t0\ncheck\t20\t6\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\nrc\t300\t160\t0\nreference\t0\t0\t0\n"] code out
    list $code [line_of $out {^two-core}]
} -result {0 {1841 30.7 81 600 70 20 2500 300 2 30.0 2}}

test times-2c {the test stage is parallel, not serial: test 700 core-s adds 350 s, bound = 1 + (600 + 700 + 2500 + 300)/2 + 30/2 = 1 + 2050 + 15 = 2066 s} -body {
    lassign [times {{cycle tt 30}} "tables\t600\t310\t0\ntest\t700\t360\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\nrc\t300\t160\t0\nreference\t0\t0\t0\n"] code out
    list $code [line_of $out {^two-core}]
} -result {0 {2066 34.4 1 600 700 0 2500 300 2 30.0 2}}

test times-2d {the layout check stage is serial: layoutcheck 4 core-s adds 4 s, bound = (1 + 4) + (600 + 70 + 2500 + 300)/2 + 30/2 = 5 + 1735 + 15 = 1755 s} -body {
    lassign [times {{cycle tt 30}} "tables\t600\t310\t0\ntest\t70\t65\t0\nlayout\t1\t1\t0\nlayoutcheck\t4\t4\t0\nsignoff\t2500\t400\t0\nrc\t300\t160\t0\nreference\t0\t0\t0\n"] code out
    list $code [line_of $out {^two-core}]
} -result {0 {1755 29.2 5 600 70 0 2500 300 2 30.0 2}}

test times-2e {the loop study runs beside the sizing: the larger counts, here the study: bound = (1 + max(80, 100)) + 1745 + 15 = 1861 s} -body {
    lassign [times {{cycle tt 10} {cycle tt_sample_1 30}} "tables\t600\t310\t0\ntest\t70\t65\t0\nstudy\t100\t100\t0\nsizes\t80\t80\t0\ncheck\t20\t6\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\nrc\t300\t160\t0\nreference\t0\t0\t0\n"] code out
    list $code [line_of $out {^two-core}]
} -result {0 {1861 31.0 101 600 70 20 2500 300 2 30.0 2}}

test times-2f {the same with the sizing the larger (100 against the study's 80): bound = (1 + 100) + 1745 + 15 = 1861 s} -body {
    lassign [times {{cycle tt 10} {cycle tt_sample_1 30}} "tables\t600\t310\t0\ntest\t70\t65\t0\nstudy\t80\t80\t0\nsizes\t100\t100\t0\ncheck\t20\t6\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\nrc\t300\t160\t0\nreference\t0\t0\t0\n"] code out
    list $code [line_of $out {^two-core}]
} -result {0 {1861 31.0 101 600 70 20 2500 300 2 30.0 2}}

test times-3 {the longest run in another bench is the one taken} -body {
    lassign [times {{cycle tt 10} {track tt 50}} $stages] code out
    list $code [line_of $out {^track }] [regexp {\(track\)} $out]
} -result {0 {1 50 50.0} 1}

test times-4 {the stage sum: 600 + 70 + 1 + 2500 + 300 = 3471} -body {
    lassign [times {{cycle tt 10}} $stages] code out
    list $code [line_of $out {^sum }]
} -result {0 3471}

test times-5 {a run folder with no log fails} -body {
    lassign [times {{cycle tt 10} {cycle ss_hot ""}} $stages] code out
    list $code [regexp {run folders with no log: .*cycle/ss_hot} $out]
} -result {2 1}

test times-6 {no run folder at all fails} -body {
    lassign [times {} $stages] code out
    list $code [regexp {no run folder} $out]
} -result {2 1}

test times-7 {a garbled stage line fails} -body {
    lassign [times {{cycle tt 10}} "tables\t600\t310\t0\ntest\t70\t65\t0\nlayout\tone\t1\t0\nsignoff\t2500\t400\t0\nrc\t300\t160\t0\nreference\t0\t0\t0\n"] code out
    list $code [regexp {stage line 3 does not parse} $out]
} -result {2 1}

test times-8 {a stage file without the sign-off stage fails} -body {
    lassign [times {{cycle tt 10}} "tables\t600\t310\t0\ntest\t70\t65\t0\nlayout\t1\t1\t0\nrc\t300\t160\t0\nreference\t0\t0\t0\n"] code out
    list $code [regexp {no signoff stage} $out]
} -result {2 1}

test times-9 {a stage file without the tables stage fails} -body {
    lassign [times {{cycle tt 10}} "test\t70\t65\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\nrc\t300\t160\t0\nreference\t0\t0\t0\n"] code out
    list $code [regexp {no tables stage} $out]
} -result {2 1}

# ---- the wire-resistance (rc) runs and stage

test times-rc-1 {the rc runs are their own benches, cycle_rc and track_rc, beside cycle and track} -body {
    lassign [times {{cycle tt 10} {track tt 2}} $stages {{cycle tt 8} {cycle ss_hot 6} {track tt 1}}] code out
    list $code [line_of $out {^cycle }] [line_of $out {^cycle_rc }] [line_of $out {^track }] [line_of $out {^track_rc }]
} -result {0 {1 10 10.0} {2 14 8.0} {1 2 2.0} {1 1 1.0}}

test times-rc-2 {the longest run is an rc run, second in folder order: bound = 1 + (600 + 70 + 2500 + 300)/2 + 44/2 = 1 + 1735 + 22 = 1758 s} -body {
    lassign [times {{cycle tt 10} {track tt 2}} $stages {{cycle ss_hot 40} {cycle tt 44} {track tt 3}}] code out
    list $code [line_of $out {^cycle_rc }] [line_of $out {^two-core}] [regexp {\(cycle_rc\)} $out]
} -result {0 {2 84 44.0} {1758 29.3 1 600 70 0 2500 300 2 44.0 2} 1}

test times-rc-3 {the longest run is an rc run, first in folder order: the same bound} -body {
    lassign [times {{cycle tt 10} {track tt 2}} $stages {{cycle ss_hot 44} {cycle tt 40} {track tt 3}}] code out
    list $code [line_of $out {^cycle_rc }] [line_of $out {^two-core}] [regexp {\(cycle_rc\)} $out]
} -result {0 {2 84 44.0} {1758 29.3 1 600 70 0 2500 300 2 44.0 2} 1}

test times-rc-4 {a sign-off run just longer than the longest rc run is the one taken: 45 over 44, bound = 1 + 1735 + 22.5 = 1758.5, printed 1758 (round half to even)} -body {
    lassign [times {{cycle tt 45}} $stages {{cycle tt 44}}] code out
    list $code [line_of $out {^two-core}] [regexp {\(cycle\)} $out]
} -result {0 {1758 29.3 1 600 70 0 2500 300 2 45.0 2} 1}

test times-rc-5 {a stage file without the rc stage fails} -body {
    lassign [times {{cycle tt 10}} "tables\t600\t310\t0\ntest\t70\t65\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\nreference\t0\t0\t0\n"] code out
    list $code [regexp {no rc stage} $out]
} -result {2 1}

test times-rc-6 {an rc folder with no run folder fails} -body {
    lassign [times {{cycle tt 10}} $stages {}] code out
    list $code [regexp {no run folder under \S+/rc} $out]
} -result {2 1}

test times-rc-7 {no rc folder at all fails} -body {
    lassign [times {{cycle tt 10}} $stages none] code out
    list $code [regexp {no rc folder} $out]
} -result {2 1}

test times-rc-8 {an rc run folder with no log fails} -body {
    lassign [times {{cycle tt 10}} $stages {{cycle tt 8} {track ff_cold ""}}] code out
    list $code [regexp {run folders with no log: \S+/rc/spec/track/ff_cold} $out]
} -result {2 1}

test times-rc-9 {.ci/run runs the rc stage after the sign-off stage, the reference stage after both, and gives their files to .ci/times} -body {
    set f [open [file join $root .ci run]]; set text [read $f]; close $f
    set a [string first "\nstage signoff signoff run signoff/quantizer.toml\n" $text]
    set b [string first "\nstage rc signoff sim signoff/quantizer_rc.toml cycle track --corner tt,ss_hot,ff_cold --samples 0\n" $text]
    set c [string first "\nstage reference .ci/reference build/ci/reference.tsv\n" $text]
    list [expr {$a >= 0 && $b > $a && $c > $b}] \
        [regexp {\n\.ci/times build/signoff/quantizer build/signoff/quantizer_rc\.sim\.cycle\+track build/ci/stages\.tsv build/ci/reference\.tsv doc/budget\.md } $text]
} -result {1 1}

# ---- the reference workload: the bound scaled to the slowest host

# the reference file's text for LEAST core-s
proc ref {least} { return "reference\t$least\t$least,3.50\n" }
# the budget document's text with the slowest host's figure FIG
proc doc {fig} { return "# Sign-off budget\n\nSlowest host's reference figure: $fig core-s (a test line)\n\nmore text\n" }
set runs1 {{cycle tt 10} {cycle tt_sample_1 30} {track tt 2}}

test times-ref-1 {the scaling at a hand-computed point: bound 1751 s (times-1), this host 2.00, slowest 2.40 core-s: factor 1.2, 1751 x 1.2 = 2101.2 s = 35.0 min} -body {
    lassign [times $runs1 $stages {{cycle tt 8} {track tt 1}} [ref 2.00] [doc 2.40]] code out
    list $code [line_of $out {^reference workload}] [line_of $out {^two-core bound scaled}]
} -result {0 {2.00 2.00 3.50 2.40 1.200} {1751 1.200 2101 35.0}}

test times-ref-2 {a faster host scales up: this host 2.40, slowest 2.60 core-s: factor 1.0833, 1751 x 1.0833 = 1896.9 s} -body {
    lassign [times $runs1 $stages {{cycle tt 8} {track tt 1}} [ref 2.40] [doc 2.60]] code out
    list $code [line_of $out {^two-core bound scaled}] [regexp {slower than the slowest} $out]
} -result {0 {1751 1.083 1897 31.6} 0}

test times-ref-3 {the other order, this host the slower: 2.60 against 2.40 recorded: this host is the slowest seen, factor 1, never below} -body {
    lassign [times $runs1 $stages {{cycle tt 8} {track tt 1}} [ref 2.60] [doc 2.40]] code out
    list $code [line_of $out {^reference workload}] [line_of $out {^two-core bound scaled}] [regexp {slower than the slowest recorded} $out]
} -result {0 {2.60 2.60 3.50 2.40 0.923} {1751 1.000 1751 29.2} 1}

test times-ref-4 {just past equal: this host 2.41 against 2.40 is held at factor 1; 2.39 scales by 1.004 (1751 x 2.40 / 2.39 = 1758.3 s)} -body {
    lassign [times $runs1 $stages {{cycle tt 8} {track tt 1}} [ref 2.41] [doc 2.40]] code1 out1
    lassign [times $runs1 $stages {{cycle tt 8} {track tt 1}} [ref 2.39] [doc 2.40]] code2 out2
    list $code1 [line_of $out1 {^two-core bound scaled}] $code2 [line_of $out2 {^two-core bound scaled}]
} -result {0 {1751 1.000 1751 29.2} 0 {1751 1.004 1758 29.3}}

test times-ref-5 {the reference stage is serial: 13 core-s add 13 s, bound = (1 + 13) + 1735 + 15 = 1764 s} -body {
    lassign [times $runs1 "tables\t600\t310\t0\ntest\t70\t65\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\nrc\t300\t160\t0\nreference\t13\t13\t0\n"] code out
    list $code [line_of $out {^two-core bound,}]
} -result {0 {1764 29.4 14 600 70 0 2500 300 2 30.0 2}}

test times-ref-6 {a stage file without the reference stage fails} -body {
    lassign [times $runs1 "tables\t600\t310\t0\ntest\t70\t65\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\nrc\t300\t160\t0\n"] code out
    list $code [regexp {no reference stage} $out]
} -result {2 1}

test times-ref-7 {no reference file fails} -body {
    lassign [times $runs1 $stages {{cycle tt 8}} none] code out
    list $code [regexp {no reference file} $out]
} -result {2 1}

test times-ref-8 {a garbled reference file fails: a word for the figure, an empty file, two lines, a zero figure, a missing field} -body {
    set got {}
    foreach text [list "reference\tfast\t2.0\n" "" "reference\t2.0\t2.0\nreference\t2.1\t2.1\n" "reference\t0\t0\n" "reference\t2.0\n"] {
        lassign [times $runs1 $stages {{cycle tt 8}} $text] code out
        lappend got $code [regexp {reference file \S+ does not parse} $out]
    }
    set got
} -result {2 1 2 1 2 1 2 1 2 1}

test times-ref-9 {no budget document fails} -body {
    lassign [times $runs1 $stages {{cycle tt 8}} [ref 2.00] none] code out
    list $code [regexp {no budget document} $out]
} -result {2 1}

test times-ref-10 {a budget document without the slowest host's line, with a garbled one, with two, or with a zero figure fails} -body {
    set got {}
    foreach text [list "# Budget\nno figure here\n" [doc two] "[doc 2.40][doc 2.50]" [doc 0] [doc 2.40ms]] {
        lassign [times $runs1 $stages {{cycle tt 8}} [ref 2.00] $text] code out
        lappend got $code [regexp {reference figure} $out]
    }
    set got
} -result {2 1 2 1 2 1 2 1 2 1}

test times-ref-11 {the committed budget document holds exactly one slowest host's figure that parses} -body {
    lassign [times $runs1 $stages {{cycle tt 8}} [ref 2.00] [read [set f [open [file join $root doc budget.md]]]][close $f]] code out
    list $code [regexp {^[0-9]+\.[0-9]{2}$} [lindex [line_of $out {^reference workload}] 3]]
} -result {0 1}

# ---- .ci/reference: the workload itself

# Runs .ci/reference with a fake ngspice and a fake GNU time first on PATH:
# the fake ngspice prints DECISIONS decision lines; the fake time runs the
# command and writes the next line of TIMES (one a run) as its time file.
# PDK, when given, is PDK_ROOT. Returns {exit-code output reference-file}.
proc reference_run {decisions times {pdk {}}} {
    set work [file join $::root build test reference_[incr ::cases]_[pid]]
    file delete -force $work
    file mkdir $work/bin
    set f [open $work/bin/ngspice w]
    puts $f "#!/bin/bash\nfor ((k = 1; k <= $decisions; k++)); do echo \"reference_decision \$k \$((k % 2))\"; done"
    close $f
    set f [open $work/times w]; puts -nonewline $f [join $times \n]\n; close $f
    set f [open $work/bin/time w]
    puts $f "#!/bin/bash\n# fake GNU time: -f FORMAT -o FILE COMMAND...\nout=\$4; shift 4\n\"\$@\"; rc=\$?"
    puts $f "n=\$(cat '$work/count' 2>/dev/null || echo 0); n=\$((n + 1)); echo \$n > '$work/count'"
    puts $f "sed -n \"\${n}p\" '$work/times' > \"\$out\"\nexit \$rc"
    close $f
    file attributes $work/bin/ngspice -permissions 0755
    file attributes $work/bin/time -permissions 0755
    if {$pdk eq ""} { set pdk $::env(PDK_ROOT) }
    set code [catch {exec env PATH=$work/bin:$::env(PATH) PDK_ROOT=$pdk [file join $::root .ci reference] $work/ci/reference.tsv 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
    }
    set text none
    if {[file exists $work/ci/reference.tsv]} { set f [open $work/ci/reference.tsv]; set text [read $f]; close $f }
    file delete -force $work
    list $code $out $text
}

test reference-1 {the least of five runs, least first: 2.60 (2.50 + 0.10)} -body {
    reference_run 48 {{2.50 0.10} {3.00 0.10} {3.00 0.10} {3.00 0.20} {3.10 0.00}}
} -result [list 0 {} "reference\t2.60\t2.60,3.10,3.10,3.20,3.10\n"]

test reference-2 {the least of five runs, least last: 2.60} -body {
    reference_run 48 {{3.10 0.00} {3.00 0.10} {3.00 0.10} {3.00 0.20} {2.50 0.10}}
} -result [list 0 {} "reference\t2.60\t3.10,3.10,3.10,3.20,2.60\n"]

test reference-3 {a run that prints 47 of its 48 decisions fails, no file written} -body {
    lassign [reference_run 47 {{2.50 0.10} {2.50 0.10} {2.50 0.10} {2.50 0.10} {2.50 0.10}}] code out text
    list $code [regexp {run 1 printed 47 of 48 decisions} $out] $text
} -result {2 1 none}

test reference-4 {a garbled time file fails, no file written} -body {
    lassign [reference_run 48 {{2.50 0.10} {2.50 x}}] code out text
    list $code [regexp {run 2's time file does not parse} $out] $text
} -result {2 1 none}

test reference-5 {a missing time line fails} -body {
    lassign [reference_run 48 {{2.50 0.10}}] code out text
    list $code [regexp {run 2's time file does not parse} $out] $text
} -result {2 1 none}

test reference-6 {a kit folder with no sky130A models fails} -body {
    set nokit [file join $root build test nokit_[pid]]
    file mkdir $nokit
    lassign [reference_run 48 {{2.50 0.10}} $nokit] code out text
    file delete -force $nokit
    list $code [regexp {no model folder} $out] $text
} -result {2 1 none}

# ---- .ci/stage.sh: a stage's time recorded, or CI failed

# Sources .ci/stage.sh in a scratch folder and runs `stage probe COMMAND`
# (COMMAND: bash words) with time_cmd set to a fake time command that runs
# the command and then copies WRITES into the time file: "none" writes
# nothing, "dir" makes a folder of that name, any other text is written as
# the file (backslash sequences such as \n read as Tcl reads them). WRITES
# "real" keeps /usr/bin/time. OLD, when given, is left in the time file
# before the stage runs (an earlier run's). Returns {output stages.tsv}, the
# output ending in the line "rc=N status=N".
proc stage_run {writes command {old {}}} {
    set work [file join $::root build test stage_[incr ::cases]_[pid]]
    file delete -force $work
    file mkdir $work/build/ci
    close [open $work/build/ci/stages.tsv w]
    if {$old ne ""} {
        set f [open $work/build/ci/probe.time w]; puts $f $old; close $f
    }
    set fake $work/fake_time
    set f [open $fake w]
    puts $f "#!/bin/bash\n# fake GNU time: -f FORMAT -o FILE COMMAND...\nout=\$4; shift 4\n\"\$@\"; rc=\$?"
    switch -- $writes {
        none - real {}
        dir { puts $f {mkdir -p "$out"} }
        default {
            set t [open $work/time_text w]
            puts -nonewline $t [subst -nocommands -novariables $writes]
            close $t
            puts $f {cat "${0%/*}/time_text" > "$out"}
        }
    }
    puts $f {exit $rc}
    close $f
    file attributes $fake -permissions 0755
    set set_time [expr {$writes eq "real" ? "" : "time_cmd='$fake'"}]
    set script "cd '$work' && status=0 && source '[file join $::root .ci stage.sh]' && $set_time
stage probe $command; echo \"rc=\$? status=\$status\""
    catch {exec bash -c $script 2>@1} out
    set f [open $work/build/ci/stages.tsv]; set tsv [read $f]; close $f
    file delete -force $work
    list $out $tsv
}

test stage-1 {a time line is recorded: user 3.25 + system 0.75 = 4 core-s, wall 6 s} -body {
    stage_run {3.25 0.75 6.00\n} true
} -result [list "==== probe: true\nrc=0 status=0" "probe\t4\t6\t0\n"]

test stage-2 {a failed command: GNU time's "Command exited" line is passed over, the time recorded with exit 3, CI failed} -body {
    stage_run {Command exited with non-zero status 3\n3.25 0.75 6.00\n} {sh -c 'exit 3'}
} -result [list "==== probe: sh -c exit 3\nCI: stage probe failed (exit 3)\nrc=3 status=1" "probe\t4\t6\t3\n"]

test stage-3 {a command killed by a signal: "Command terminated" is passed over, exit 137 recorded} -body {
    # bash, the fake's shell, prints its own "Killed" line: only the last two lines are taken
    lassign [stage_run {Command terminated by signal 9\n0.50 0.00 1.00\n} {sh -c 'kill -9 $$'}] out tsv
    list [lrange [split $out \n] end-1 end] $tsv
} -result [list {{CI: stage probe failed (exit 137)} {rc=137 status=1}} "probe\t0\t1\t137\n"]

test stage-4 {no time file: CI fails, nothing recorded} -body {
    stage_run none true
} -result [list "==== probe: true\nCI: stage probe: no time file (build/ci/probe.time); its time is not recorded\nrc=1 status=1" ""]

test stage-5 {no time file from this run, an earlier run's left behind: not read, CI fails} -body {
    stage_run none true "9.00 1.00 10.00"
} -result [list "==== probe: true\nCI: stage probe: no time file (build/ci/probe.time); its time is not recorded\nrc=1 status=1" ""]

test stage-6 {a time file that can't be read as a file (a folder): CI fails, nothing recorded} -body {
    stage_run dir true
} -result [list "==== probe: true\nCI: stage probe: no time file (build/ci/probe.time); its time is not recorded\nrc=1 status=1" ""]

test stage-7 {a garbled time line: CI fails, nothing recorded} -body {
    stage_run {3.25 x 6.00\n} true
} -result [list "==== probe: true\nCI: stage probe: time file build/ci/probe.time does not parse: 3.25 x 6.00|; its time is not recorded\nrc=1 status=1" ""]

test stage-8 {an empty time file: CI fails, nothing recorded} -body {
    stage_run {} true
} -result [list "==== probe: true\nCI: stage probe: time file build/ci/probe.time does not parse: ; its time is not recorded\nrc=1 status=1" ""]

test stage-9 {a time line with two figures: CI fails} -body {
    lindex [stage_run {3.25 6.00\n} true] 1
} -result ""

test stage-10 {two time lines: CI fails, neither recorded} -body {
    stage_run {3.25 0.75 6.00\n1.00 1.00 1.00\n} true
} -result [list "==== probe: true\nCI: stage probe: time file build/ci/probe.time does not parse: 3.25 0.75 6.00|1.00 1.00 1.00|; its time is not recorded\nrc=1 status=1" ""]

test stage-11 {a failed command whose time file is missing: both lines, its own exit code kept} -body {
    stage_run none {sh -c 'exit 4'}
} -result [list "==== probe: sh -c exit 4\nCI: stage probe failed (exit 4)\nCI: stage probe: no time file (build/ci/probe.time); its time is not recorded\nrc=4 status=1" ""]

test stage-12 {GNU time itself (/usr/bin/time) on a passing and a failing command: both recorded} -body {
    list [regexp {^probe\t0\t0\t0\n$} [lindex [stage_run real true] 1]] \
        [regexp {^probe\t0\t0\t1\n$} [lindex [stage_run real false] 1]]
} -result {1 1}

cleanupTests
