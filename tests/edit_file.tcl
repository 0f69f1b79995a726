# Shared by the bench tests (cycle_bench.test, noise_bench.test): applies
# EDITS, a list of regsub pattern/replacement pairs, line by line to the
# file PATH.
proc edit_file {path edits} {
    set f [open $path]; set text [read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        foreach {pattern replacement} $edits {
            regsub -- $pattern $line $replacement line
        }
        lappend out $line
    }
    set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
}
