# Device sizes of a design: designs/NAME/sizes.tcl
# The one file that holds a size (architecture section 1). It is written by
# `sucsize size` and read by the schematic writer, the layout generator and
# the tool check. It is Tcl of two commands only, read in a safe interpreter
# that knows nothing else:
#   device NAME MODEL w W l L ?m M? eq TEXT src TEXT
#       finger width W and length L in um, M parallel fingers (MOS; 1 when
#       left out); a res_high_po or cap_mim_m3_1 is one body of W x L um.
#       eq names the equation or rule that set the size, src where it comes
#       from.
#   intent NAME CORNER PHASE QUANTITY VALUE ?QUANTITY VALUE ...?
#       what the sizing asked of device NAME at specification corner CORNER
#       with the clock phase PHASE (track or decide) held: id in A, gm and
#       gds in S, for the whole device (all fingers); gated against the
#       operating point at that corner (design review R9).
package require Tcl 8.6

namespace eval ::sucsize::sizes {
    namespace export read write
    variable models {
        nfet_01v8 mos nfet_01v8_lvt mos pfet_01v8 mos pfet_01v8_lvt mos
        res_high_po res cap_mim_m3_1 cap
    }
    variable phases {track decide}
    variable quantities {id gm gds}
}

proc ::sucsize::sizes::Fail {msg} {
    return -level 2 -code error -errorcode {SUCSIZE SIZES} $msg
}

# A plain positive decimal number (Tcl's [string is double] takes 0x10, Inf).
proc ::sucsize::sizes::Number {what v} {
    if {![regexp {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $v]} {
        Fail "$what \"$v\" is not a number"
    }
    return $v
}

proc ::sucsize::sizes::Device {file args} {
    variable models
    variable Read
    if {[llength $args] < 2} { Fail "$file: device line needs a name and a model: $args" }
    set args [lassign $args name model]
    if {![dict exists $models $model]} {
        Fail "$file: device $name has model \"$model\"; expected one of [join [dict keys $models] {, }]"
    }
    if {[dict exists $Read devices $name]} { Fail "$file: device $name is given twice" }
    if {[llength $args] % 2} { Fail "$file: device $name: options must come in pairs: $args" }
    set d [dict create model $model]
    foreach {k v} $args {
        if {$k ni {w l m eq src}} { Fail "$file: device $name: unknown key \"$k\"" }
        if {[dict exists $d $k]} { Fail "$file: device $name: $k is given twice" }
        dict set d $k $v
    }
    foreach k {w l eq src} {
        if {![dict exists $d $k]} { Fail "$file: device $name has no $k" }
    }
    foreach k {w l} {
        if {[Number "$file: device $name $k" [dict get $d $k]] <= 0} {
            Fail "$file: device $name: $k must be above zero"
        }
    }
    if {![dict exists $d m]} { dict set d m 1 }
    set m [dict get $d m]
    if {![string is integer -strict $m] || $m < 1} {
        Fail "$file: device $name: m \"$m\" must be a whole number of fingers, 1 or more"
    }
    if {[dict get $models $model] ne "mos" && $m != 1} {
        Fail "$file: device $name: a $model is one body (m 1), got m $m"
    }
    foreach k {eq src} {
        if {[string trim [dict get $d $k]] eq ""} { Fail "$file: device $name: $k is empty" }
    }
    dict set Read devices $name $d
    return
}

proc ::sucsize::sizes::Intent {file args} {
    variable phases
    variable quantities
    variable Read
    if {[llength $args] < 5 || [llength $args] % 2 == 0} {
        Fail "$file: intent needs NAME CORNER PHASE and quantity-value pairs: $args"
    }
    set args [lassign $args name corner phase]
    if {$phase ni $phases} { Fail "$file: intent $name $corner: phase \"$phase\"; expected [join $phases { or }]" }
    set e [dict create device $name corner $corner phase $phase]
    foreach {q v} $args {
        if {$q ni $quantities} { Fail "$file: intent $name $corner: quantity \"$q\"; expected one of [join $quantities {, }]" }
        if {[dict exists $e $q]} { Fail "$file: intent $name $corner: $q is given twice" }
        if {[Number "$file: intent $name $corner $q" $v] <= 0} { Fail "$file: intent $name $corner: $q must be above zero" }
        dict set e $q $v
    }
    dict lappend Read intent $e
    return
}

# Evaluates TEXT in a safe interpreter that knows only the commands of
# ALIASES, a list {name target-prefix ...}: the reader of every file the
# tool takes as Tcl (sizes, targets, the loop's requirements). Returns
# {code result options} of the evaluation, for the caller to word its own
# errors.
proc ::sucsize::sizes::safe_eval {text aliases} {
    set i [interp create -safe]
    try {
        foreach c [interp eval $i {info commands}] {
            if {$c ne "rename"} { interp eval $i [list rename $c {}] }
        }
        interp eval $i {rename rename {}}
        foreach {name target} $aliases { interp alias $i $name {} {*}$target }
        set code [catch {interp eval $i $text} msg opts]
    } finally {
        interp delete $i
    }
    list $code $msg $opts
}

# read FILE: dict with devices (name -> {model w l m eq src}, in file order)
# and intent (a list of dicts {device corner phase ?id? ?gm? ?gds?}). Any
# other command, a bad value, an intent for a device that the file does not
# size, or a file that sizes nothing is an error.
proc ::sucsize::sizes::read {file} {
    variable Read
    if {![file readable $file]} { Fail "sizes file $file cannot be read" }
    set fh [open $file]
    set text [::read $fh]
    close $fh
    set Read [dict create devices {} intent {}]
    lassign [safe_eval $text [list device [list ::sucsize::sizes::Device $file] \
        intent [list ::sucsize::sizes::Intent $file]]] code msg opts
    if {$code} {
        set line ""
        regexp {line (\d+)\)} [dict get $opts -errorinfo] -> line
        if {[lindex [dict get $opts -errorcode] 0] eq "SUCSIZE"} { Fail $msg }
        Fail "$file[expr {$line ne "" ? " line $line" : ""}]: $msg"
    }
    if {![dict size [dict get $Read devices]]} { Fail "$file sizes no device" }
    foreach e [dict get $Read intent] {
        if {![dict exists $Read devices [dict get $e device]]} {
            Fail "$file: intent for [dict get $e device], which the file does not size"
        }
    }
    return $Read
}

# One device's entry, or an error naming the file's devices.
proc ::sucsize::sizes::device {sizes name} {
    if {![dict exists $sizes devices $name]} {
        Fail "no size for device $name"
    }
    dict get $sizes devices $name
}

# write FILE HEADER SIZES: HEADER is comment text (lines without #), SIZES a
# dict as [read] returns. Numbers are written as given; the caller rounds.
proc ::sucsize::sizes::write {file header sizes} {
    set out {}
    foreach line [split [string trimright $header] \n] {
        lappend out [string trimright "# $line"]
    }
    lappend out ""
    dict for {name d} [dict get $sizes devices] {
        set head [list device $name [dict get $d model] w [dict get $d w] l [dict get $d l]]
        if {[dict get $d m] != 1 || [string match *fet* [dict get $d model]]} {
            lappend head m [dict get $d m]
        }
        lappend out "$head \\"
        lappend out "    eq [list [dict get $d eq]] \\"
        lappend out "    src [list [dict get $d src]]"
    }
    if {[llength [dict get $sizes intent]]} {
        lappend out "" "# sizing intent (design review R9): whole device, at the corner and phase named"
        foreach e [dict get $sizes intent] {
            set line [list intent [dict get $e device] [dict get $e corner] [dict get $e phase]]
            foreach q {id gm gds} {
                if {[dict exists $e $q]} { lappend line $q [dict get $e $q] }
            }
            lappend out $line
        }
    }
    set tmp $file.tmp
    set fh [open $tmp w]
    puts $fh [join $out \n]
    close $fh
    file rename -force $tmp $file
}
