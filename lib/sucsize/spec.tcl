# The locked specification (signoff/quantizer.limits.toml), read as
# architecture section 1 says: Python's standard tomllib turns the TOML into
# JSON, tcllib json parses it. One reader for every module that needs the
# specification's corners or rows.
package require Tcl 8.6
package require json

namespace eval ::sucsize::spec {
    variable cache {}
}

proc ::sucsize::spec::Fail {code msg} {
    return -level 2 -code error -errorcode [list SUCSIZE SPEC $code] $msg
}

# The limits file of the project: signoff/quantizer.limits.toml under the
# project's root (two folders above this file's folder).
proc ::sucsize::spec::default_file {} {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    file join $root signoff quantizer.limits.toml
}
set ::sucsize::spec::default [::sucsize::spec::default_file]

# The whole file as a dict (tcllib json's form). Cached per file while its
# mtime and size stay the same.
proc ::sucsize::spec::load {{file {}}} {
    variable cache
    variable default
    if {$file eq ""} { set file $default }
    if {![file readable $file]} { Fail limits "limits file $file cannot be read" }
    set stamp [list [file mtime $file] [file size $file]]
    if {[dict exists $cache $file] && [lindex [dict get $cache $file] 0] eq $stamp} {
        return [lindex [dict get $cache $file] 1]
    }
    if {[auto_execok python3] eq ""} { Fail tool "python3 is not on this machine (it reads the TOML limits file)" }
    set py {import sys, json, tomllib
with open(sys.argv[1], "rb") as f:
    json.dump(tomllib.load(f), sys.stdout)}
    if {[catch {exec python3 -c $py $file 2>@1} text]} {
        Fail limits "limits file $file is not TOML: [lindex [split [string trim $text] \n] end]"
    }
    set doc [::json::json2dict $text]
    dict set cache $file [list $stamp $doc]
    return $doc
}

# One binding or stretch row by name: the row's dict (name figure min/max
# unit ...). An unknown row is an error that names the file's rows.
proc ::sucsize::spec::row {name {file {}}} {
    set doc [load $file]
    set names {}
    foreach r [expr {[dict exists $doc spec] ? [dict get $doc spec] : {}}] {
        if {[dict get $r name] eq $name} { return $r }
        lappend names [dict get $r name]
    }
    Fail row "the specification has no row \"$name\"; it has [join $names {, }]"
}

# The limit of row NAME and its sense: {max 2.0} or {min 1.0}. A row with
# both bounds or none is an error (the sizing designs to one side).
proc ::sucsize::spec::limit {name {file {}}} {
    set r [row $name $file]
    set got {}
    foreach k {min max} {
        if {[dict exists $r $k]} { lappend got $k [dict get $r $k] }
    }
    if {[llength $got] != 2} { Fail row "row $name has [expr {[llength $got] / 2}] bounds; the sizing needs one" }
    foreach {k v} $got {
        if {![string is double -strict $v]} { Fail row "row $name: $k \"$v\" is not a number" }
    }
    return $got
}
