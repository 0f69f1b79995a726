# Table files: a text header and packed 32-bit floats
# One file holds one set (device, corner, temperature). The header is a line
# "sucsize-table 1", then "key value" lines (each value a Tcl list), then the
# line "end"; the values follow as little-endian 32-bit floats in the order
# that the "layout" line gives: every axis of "axes" and the pseudo-axis
# "quantity" (the list of "quantities"), the last varying fastest. 32-bit floats keep six significant digits, more than the
# models' own accuracy, at half the size of doubles (14 MB a MOS set).
# A reader refuses a file whose header lacks a key, whose counts do not
# agree, or whose data is short or long: nothing is read from a cut file.
package require Tcl 8.6

namespace eval ::sucsize::table {
    namespace export write read value offset text_header source_commit
    # The repository root, for the commit that table headers name.
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable magic "sucsize-table 1"
    variable required {kit device corner temp generator axes layout quantities units encoding values}
}

proc ::sucsize::table::Fail {file msg} {
    return -code error -errorcode [list SUCSIZE TABLE] "table $file: $msg"
}

# Writes HEADER (a dict: the required keys less encoding and values, plus
# "axis NAME" keys for every name in axes; layout is axes and "quantity" in
# the order of DATA) and DATA (packed floats) to FILE.
# The file appears whole or not at all: it is written beside its place and
# renamed.
proc ::sucsize::table::write {file header data} {
    variable magic
    set n 1
    foreach a [dict get $header axes] { set n [expr {$n * [llength [dict get $header "axis $a"]]}] }
    set n [expr {$n * [llength [dict get $header quantities]]}]
    if {[string length $data] != 4 * $n} {
        Fail $file "[string length $data] bytes of data for $n values"
    }
    dict set header encoding float32-le
    dict set header values $n
    file mkdir [file dirname $file]
    set tmp $file.part[pid]
    set fh [open $tmp wb]
    puts $fh $magic
    dict for {k v} $header { puts $fh [list $k $v] }
    puts $fh end
    puts -nonewline $fh $data
    close $fh
    file rename -force $tmp $file
    return $file
}

# Reads FILE; returns its header dict with the packed values under "data"
# and "stride" (the step of each axis, in values) added.
proc ::sucsize::table::read {file} {
    variable magic
    variable required
    if {[catch {open $file rb} fh]} { Fail $file "cannot be opened" }
    # The header is read with gets and the values with one read on the
    # binary channel, so the values stay a byte array: string commands on
    # the whole file turn 14 MB of bytes into characters and back (1.1 s a
    # set, and twice the memory, when this reader did so).
    try {
        if {[gets $fh line] < 0} { Fail $file "is empty" }
        if {$line ne $magic} { Fail $file "is not a table file (first line \"[string range $line 0 40]\")" }
        set header {}
        while 1 {
            # A line cut by the end of the file is no header line either.
            if {[gets $fh line] < 0 || ([eof $fh] && $line ne "end")} { Fail $file "header has no \"end\" line" }
            if {$line eq "end"} { break }
            if {[catch {llength $line} len] || $len != 2} { Fail $file "unparsed header line \"[string range $line 0 60]\"" }
            dict set header {*}$line
        }
        set bytes [::read $fh]
    } finally {
        close $fh
    }
    foreach k $required {
        if {![dict exists $header $k]} { Fail $file "header has no \"$k\" line" }
    }
    if {[dict get $header encoding] ne "float32-le"} {
        Fail $file "encoding \"[dict get $header encoding]\"; only float32-le is read"
    }
    set block 1
    foreach a [dict get $header axes] {
        if {![dict exists $header "axis $a"]} { Fail $file "header has no \"axis $a\" line" }
        set vals [dict get $header "axis $a"]
        if {![llength $vals]} { Fail $file "axis $a is empty" }
        set prev {}
        foreach v $vals {
            if {![string is double -strict $v]} { Fail $file "axis $a holds \"$v\", not a number" }
            if {$prev ne "" && $v <= $prev} { Fail $file "axis $a does not rise at $v" }
            set prev $v
        }
        set block [expr {$block * [llength $vals]}]
    }
    set n [expr {$block * [llength [dict get $header quantities]]}]
    if {$n != [dict get $header values]} {
        Fail $file "header says [dict get $header values] values, axes give $n"
    }
    set have [string length $bytes]
    if {$have != 4 * $n} { Fail $file "data holds $have bytes, header asks [expr {4 * $n}]" }
    set layout [dict get $header layout]
    if {[lsort $layout] ne [lsort [list quantity {*}[dict get $header axes]]]} {
        Fail $file "layout \"$layout\" does not name each axis and quantity once"
    }
    set s {}
    set step 1
    foreach a [lreverse $layout] {
        dict set s $a $step
        set len [expr {$a eq "quantity" ? [llength [dict get $header quantities]]
                                         : [llength [dict get $header "axis $a"]]}]
        set step [expr {$step * $len}]
    }
    dict set header stride $s
    dict set header data $bytes
    return $header
}

# Offset (in values) of quantity Q at the grid indices IDX (a dict axis ->
# index) in TABLE.
proc ::sucsize::table::offset {table q idx} {
    set k [lsearch -exact [dict get $table quantities] $q]
    if {$k < 0} { return -code error -errorcode {SUCSIZE TABLE} "no quantity \"$q\" in the table" }
    set stride [dict get $table stride]
    set off [expr {$k * [dict get $stride quantity]}]
    foreach a [dict get $table axes] { incr off [expr {[dict get $stride $a] * [dict get $idx $a]}] }
    return $off
}

# The stored value of quantity Q at grid indices IDX.
proc ::sucsize::table::value {table q idx} {
    binary scan [dict get $table data] @[expr {4 * [offset $table $q $idx]}]r v
    return $v
}

# Text tables (passive tables, mismatch coefficients): a first line MAGIC,
# "# key: value" header lines, then a tab-separated column line and rows.
# TEXT is the file's content; WHAT names the file in errors ("passive
# table FILE"). Returns {HEADER LINES}: the header dict and the lines from
# the column line on. Refuses an empty file, another first line and a
# header line that does not parse.
proc ::sucsize::table::text_header {text magic what} {
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    if {![llength $lines]} { return -code error -errorcode {SUCSIZE TABLE} "$what is empty" }
    if {[lindex $lines 0] ne $magic} {
        return -code error -errorcode {SUCSIZE TABLE} \
            "$what: first line \"[string range [lindex $lines 0] 0 40]\" is not \"$magic\""
    }
    set header {}
    set k 1
    for {} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {[string index $line 0] ne "#"} break
        if {![regexp {^# ([a-zA-Z_]+): (.*)$} $line -> key value]} {
            return -code error -errorcode {SUCSIZE TABLE} \
                "$what: unparsed header line \"[string range $line 0 60]\""
        }
        dict set header $key $value
    }
    list $header [lrange $lines $k end]
}

# The commit of the source that writes a table, for its header; "unknown"
# outside a git checkout.
proc ::sucsize::table::source_commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} c]} { return unknown }
    return $c
}
