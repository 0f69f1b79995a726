# MOS table lookup: interpolation over the grid and inverse lookups in VGS
# Plan: architecture section 3.2; grid and orientation: design review R1;
# cgg_total: design review R3. One table set is resident at a time.
#
# Interpolation. A request falls in one cell of the grid (W, L, VSB, VDS,
# VGS) and, between table temperatures, of temperature too. Each quantity
# is the multilinear blend of the cell's corner values. gm, gds and id are
# blended in their logarithms (they vary exponentially with VGS below
# threshold) where every corner value of the cell is above zero, and
# linearly otherwise: id and gm are exactly 0 at VDS = 0, so every cell
# that touches VDS = 0 blends them linearly. When blended in logarithms
# their W and L weights are taken in log W and log L, so that a power law
# (id ~ W / L) is met exactly between grid widths and lengths: with
# weights linear in W, nfet_01v8 at W 1.5 um (between 1 and 2 um) came out
# 7.3 % low in id against ngspice (tt, 27 C, L 0.5 um, VGS 0.8 V, VDS
# 0.6 V, VSB 0.2 V), with weights in log W 0.8 % low. A corner of weight
# zero (the request lies on a grid plane) is left out, so that a grid
# point returns its stored value. Derived quantities (gm/ID, gm/gds, ID/W,
# Cgg/W, fT) are formed from the interpolated stored ones.
#
# Orientation. Terminal voltages come signed, as a simulation shows them.
# A PMOS is turned into the NMOS frame of the tables by negating VGS, VDS
# and VSB; then, if VDS < 0, drain and source trade places:
#     VGS' = VGS - VDS,  VSB' = VSB + VDS,  VDS' = -VDS.
# Every quantity returned belongs to that oriented device: id is the
# current from its drain to its source (a magnitude), cgs, cgd and cdd
# name its oriented terminals, and vth is a magnitude as the tables keep it.
#
# Off-grid requests are errors that name the axis and its range; the only
# allowance is rounding: 1 uV on a voltage (a switch that ngspice shows at
# VDS = -1e-9 V has VSB' = -1e-9 V) and 1e-9 relative on W and L.
package require Tcl 8.6
package require math::interpolate

namespace eval ::sucsize::lookup {
    namespace export lookup lookup_vgs lookup_worst resident_size
    variable stored {id gm gds gmb vth cgg cgg_total cgs cgd cdd}
    variable units {id A gm S gds S gmb S vth V cgg F cgg_total F cgs F cgd F cdd F
                    gmid 1/V gmgds V/V idw A/um cggw F/um ft Hz}
    # Stored quantities each derived one is made of.
    variable derived {gmid {gm id} gmgds {gm gds} idw id cggw cgg_total ft {gm cgg_total}}
    variable logq {id gm gds}
    # Scaled by the finger count: nf fingers are nf devices of the finger width.
    variable extensive {id gm gds gmb cgg cgg_total cgs cgd cdd}
    variable vtol 1e-6
    variable rtol 1e-9
    # The one resident set: {key {file dev inode mtime size} table TABLE}.
    variable cache {}
    # Headers of the sets read in this process (no values): key -> {id
    # header}, the id naming the set in the grid-point cache.
    variable headers {}
    variable next_id 0
    # Grid-point cache: "id k offset" -> {values logs positive}, the values
    # of quantity k at one (W, L, VSB, VDS) grid point over the whole VGS
    # axis, as the set held them. The sizing's lookups alternate devices
    # and corners, and with one set resident each switch read a whole set
    # again (`sucsize size quantizer` at 0e1c180: 3,096 reads of 18 MB);
    # the grid points they touch are few (doc/budget.md, section Sizing
    # stage), so those are kept while the whole sets are not.
    variable points
    array set points {}
    variable npoints 0
    # The same, a whole cell at once: "id k offsets" -> Points' list.
    variable cells
    array set cells {}
    # Sets whose header has met a request's kit, device, corner and
    # temperature: "id kit device corner temp" -> 1.
    variable checked
    array set checked {}
    # A count bound on the grid-point cache (9 kB a point of id, gm or gds
    # with its logarithms, 5 kB of another quantity): past it, the cache
    # starts again empty.
    variable points_max 10000
    # Quantities whose points Points takes whenever it reads a set.
    variable prefetch {id gm gds cgg cgg_total}
    # The (W, L) part of Corners' list: "id w l" -> list. The sizing asks
    # a few widths and lengths at many voltages.
    variable corners
    array set corners {}
    # Sets by the file name a request gave: name -> {{dev inode mtime
    # size} {id header key}}, so that a file met again costs one stat.
    variable byname
    array set byname {}
    # Blend's lambdas: "K,KIND" -> lambda.
    variable sums
    array set sums {}
}

proc ::sucsize::lookup::Fail {code msg} {
    return -code error -errorcode [list SUCSIZE LOOKUP $code] $msg
}

# Table file of DEVICE at CORNER and TEMP under DIR (the characteriser's
# naming).
proc ::sucsize::lookup::table_file {dir device corner temp} {
    ::sucsize::characterise::table_file $dir $device $corner $temp
}

# Reads FILE, or returns it from the cache when it is the resident set. The
# old set is dropped before the new one is read, so one set is resident. A
# file rewritten since it was read is read again: the key holds its inode
# (table::write renames a new file in) besides mtime, whose one-second
# steps alone miss a rewrite within the second.
proc ::sucsize::lookup::Load {file} {
    Read $file [Key $file]
}

# The key of FILE as it is now: {file dev inode mtime size}.
proc ::sucsize::lookup::Key {file} {
    # one stat, not two (isfile, then stat): every lookup makes this call
    if {[catch {file stat $file st}] || $st(type) ne "file"} { Fail table "no table file $file" }
    list [file normalize $file] $st(dev) $st(ino) $st(mtime) $st(size)
}

# Load with the key of FILE taken by the caller.
proc ::sucsize::lookup::Read {file key} {
    variable cache
    if {[dict exists $cache key] && [dict get $cache key] eq $key} {
        return [dict get $cache table]
    }
    set cache {}
    set table [::sucsize::table::read $file]
    set cache [dict create key $key table $table]
    return $table
}

# Forgets the resident set, the headers and the grid-point cache.
proc ::sucsize::lookup::drop {} {
    variable cache
    variable headers
    variable byname
    set cache {}
    set headers {}
    array unset byname
    array set byname {}
    Forget
}

# Empties the grid-point cache.
proc ::sucsize::lookup::Forget {} {
    variable points
    variable cells
    variable checked
    variable npoints
    variable corners
    array unset corners
    array set corners {}
    array unset points
    array set points {}
    array unset cells
    array set cells {}
    array unset checked
    array set checked {}
    set npoints 0
}

# Header of FILE (the set less its values) and the set's id: {id header
# key}. Read once for each key: a file rewritten since has another key.
proc ::sucsize::lookup::Header {file} {
    variable headers
    variable next_id
    variable byname
    if {[catch {file stat $file st}] || $st(type) ne "file"} { Fail table "no table file $file" }
    set stamp [list $st(dev) $st(ino) $st(mtime) $st(size)]
    if {[info exists byname($file)] && [lindex $byname($file) 0] eq $stamp} {
        return [lindex $byname($file) 1]
    }
    set key [list [file normalize $file] {*}$stamp]
    if {[dict exists $headers $key]} {
        set got [list {*}[dict get $headers $key] $key]
    } else {
        set h [dict remove [Read $file $key] data]
        set id [incr next_id]
        dict set headers $key [list $id $h]
        set got [list $id $h $key]
    }
    set byname($file) [list $stamp $got]
    return $got
}

# Ids of the sets that a lookup of DEVICE at CORNER and TEMP under the
# tables folder TABLES reads, one stat each: a memo of figures made from
# lookups is keyed on them, so that a set rewritten since is never
# answered from the memo (a rewritten set gets a new id).
proc ::sucsize::lookup::set_ids {device corner temp tables} {
    lmap t [Temps $temp] { lindex [Header [table_file $tables $device $corner $t]] 0 }
}

# Values of quantity K (its index in the set's quantities) at the grid
# points CORNERS (Corners' {offset w g}) of set ID, header H, from FILE
# with key KEY: one {values logs positive} a corner, over the whole VGS
# axis. values as the set holds them; logs their logarithms (0.0 where a
# value is not above zero, a place the blend never reads); positive 1 when
# every value is above zero. The set is read only when a point is missing.
proc ::sucsize::lookup::Points {file key id h k corners} {
    variable points
    variable cells
    variable npoints
    variable points_max
    variable prefetch
    variable logq
    set ck "$id $k [lmap c $corners { lindex $c 0 }]"
    if {[info exists cells($ck)]} { return $cells($ck) }
    if {$npoints >= $points_max} { Forget }
    set out {}
    set have 0
    foreach c $corners {
        set off [lindex $c 0]
        set pk "$id $k $off"
        if {![info exists points($pk)]} {
            if {!$have} {
                # Once the set is read, the points of every quantity that
                # an operating point asks (size::mos) are taken with this
                # one's: fewer reads later.
                set data [dict get [Read $file $key] data]
                set have 1
                set ks [list $k]
                foreach q $prefetch {
                    set kq [lsearch -exact [dict get $h quantities] $q]
                    if {$kq >= 0 && $kq ni $ks} { lappend ks $kq }
                }
            }
            foreach kq $ks {
                set pq "$id $kq $off"
                if {![info exists points($pq)]} {
                    set points($pq) [Extract $data $h $kq $off \
                        [expr {[lindex [dict get $h quantities] $kq] in $logq}]]
                    incr npoints
                }
            }
        }
        lappend out $points($pk)
    }
    set cells($ck) $out
}

# Values of quantity K at grid point OFF of a set (header H, values DATA)
# over the whole VGS axis, as Points keeps them; the logarithms only for a
# quantity blended in them (LOG 1), else {}.
proc ::sucsize::lookup::Extract {data h k off log} {
    set sv [dict get $h stride vgs]
    set sq [dict get $h stride quantity]
    set nv [llength [dict get $h "axis vgs"]]
    set vals {}
    for {set j 0} {$j < $nv} {incr j} {
        binary scan $data @[expr {4 * ($j * $sv + $k * $sq + $off)}]r v
        lappend vals $v
    }
    set pos 1
    if {!$log} {
        foreach v $vals { if {!($v > 0)} { set pos 0 } }
        return [list $vals {} $pos]
    }
    set logs [lmap v $vals {
        if {$v > 0} { expr {log($v)} } else { set pos 0; expr {0.0} }
    }]
    list $vals $logs $pos
}

proc ::sucsize::lookup::Rss {} {
    if {[catch {open /proc/self/status} fh]} { Fail memory "no /proc/self/status on this machine" }
    set text [read $fh]
    close $fh
    if {![regexp -line {^VmRSS:\s+(\d+) kB$} $text -> kb]} { Fail memory "no VmRSS line in /proc/self/status" }
    return $kb
}

# Resident size of one loaded set: VmRSS of this process before and after
# loading the set of DEVICE, CORNER, TEMP (the cache dropped first).
# Returns a dict {file bytes before_kB after_kB set_kB}.
proc ::sucsize::lookup::resident_size {device corner temp args} {
    set o [dict merge {-tables build/tables} $args]
    if {[dict size $o] != 1} { Fail usage "resident_size takes -tables DIR only, got: $args" }
    set file [table_file [dict get $o -tables] $device $corner $temp]
    if {![file isfile $file]} { Fail table "no table file $file" }
    drop
    set before [Rss]
    Load $file
    set after [Rss]
    dict create file $file bytes [file size $file] before_kB $before after_kB $after \
        set_kB [expr {$after - $before}]
}

# Checks and orients a request of DEVICE with options ARGS. Returns a dict
# with the oriented voltages (VGS' as "vgs" when given; "gmid" or "idw"
# otherwise), w, l, nf, the set's coordinates and, to go back to the
# caller's frame, pol, swapped and vds_pol (VDS after the PMOS sign).
proc ::sucsize::lookup::Request {device args} {
    variable vtol
    set devices $::sucsize::characterise::devices
    set corners $::sucsize::characterise::corners
    set kits [dict keys $::sucsize::ngspice::kits]
    if {$device ni $devices} { Fail device "unknown device \"$device\"; the tables hold [join $devices {, }]" }
    set o [dict create -nf 1 -tables build/tables -kit sky130A]
    set known {-corner -temp -w -L -l -vgs -vds -vsb -nf -tables -kit -gmid -idw}
    if {[llength $args] % 2} { Fail usage "options come in pairs, got: $args" }
    foreach {k v} $args {
        if {$k ni $known} { Fail usage "unknown option \"$k\"; expected [join $known {, }]" }
        if {$k eq "-l"} { set k -L }
        dict set o $k $v
    }
    foreach k {-corner -temp -w -L -vds -vsb} {
        if {![dict exists $o $k]} { Fail usage "option $k is missing" }
    }
    set given [lmap k {-vgs -gmid -idw} { if {[dict exists $o $k]} { set k } else continue }]
    if {[llength $given] != 1} { Fail usage "give one of -vgs, -gmid, -idw (got [llength $given])" }
    set kit [dict get $o -kit]
    if {$kit ni $kits} { Fail kit "unknown kit \"$kit\"; this tool knows [join $kits {, }]" }
    set corner [dict get $o -corner]
    if {$corner ni $corners} { Fail corner "unknown corner \"$corner\"; the tables hold [join $corners {, }]" }
    foreach k [list -temp -w -L -vds -vsb {*}$given] {
        if {![string is double -strict [dict get $o $k]]} { Fail usage "$k \"[dict get $o $k]\" is not a number" }
    }
    foreach k {-w -L} {
        if {[dict get $o $k] <= 0} { Fail usage "$k must be above zero, got [dict get $o $k]" }
    }
    set nf [dict get $o -nf]
    if {![string is integer -strict $nf] || $nf < 1} { Fail usage "-nf must be a whole number of fingers, got \"$nf\"" }
    set pol [expr {[string match p* $device] ? -1 : 1}]
    set vds [expr {$pol * double([dict get $o -vds])}]
    set vsb [expr {$pol * double([dict get $o -vsb])}]
    set r [dict create device $device kit $kit corner $corner temp [dict get $o -temp] \
        w [dict get $o -w] l [dict get $o -L] nf $nf tables [dict get $o -tables] \
        pol $pol vds_pol $vds swapped 0 \
        given "-vds [dict get $o -vds] -vsb [dict get $o -vsb]"]
    if {$vds < 0} {
        dict set r swapped 1
        set vsb [expr {$vsb + $vds}]
        set vds [expr {-$vds}]
    }
    dict set r vds $vds
    dict set r vsb $vsb
    if {[dict exists $o -vgs]} {
        set vgs [expr {$pol * double([dict get $o -vgs])}]
        if {[dict get $r swapped]} { set vgs [expr {$vgs + $vds}] }
        dict set r vgs $vgs
        dict set r given "-vgs [dict get $o -vgs] [dict get $r given]"
    }
    foreach k {gmid idw} {
        if {[dict exists $o -$k]} { dict set r $k [dict get $o -$k] }
    }
    return $r
}

# The table temperatures a request at TEMP reads: TEMP itself when it is
# one, else the two neighbours. Never beyond the tables' range.
proc ::sucsize::lookup::Temps {temp} {
    set temps [lsort -real $::sucsize::characterise::temps]
    set lo [lindex $temps 0]
    set hi [lindex $temps end]
    if {$temp < $lo || $temp > $hi} {
        Fail temp "temperature $temp C is outside the tables' range $lo .. $hi C"
    }
    foreach t $temps {
        if {$temp == $t} { return [list $t] }
    }
    for {set i 0} {[lindex $temps $i+1] < $temp} {incr i} {}
    lrange $temps $i $i+1
}

# The header of the set of request R at table temperature TEMP, checked
# against the request. Returns {id header key} (Header's).
proc ::sucsize::lookup::Set {r temp} {
    variable checked
    set file [table_file [dict get $r tables] [dict get $r device] [dict get $r corner] $temp]
    set got [Header $file]
    set ck "[lindex $got 0] [dict get $r kit] [dict get $r device] [dict get $r corner] $temp"
    if {[info exists checked($ck)]} { return $got }
    set t [lindex $got 1]
    set kits [dict keys $::sucsize::ngspice::kits]
    set kit [dict get $t kit]
    if {$kit ni $kits} { Fail kit "table $file is for kit \"$kit\"; this tool knows [join $kits {, }]" }
    if {$kit ne [dict get $r kit]} { Fail kit "table $file is for kit $kit, the request for kit [dict get $r kit]" }
    foreach k {device corner} {
        if {[dict get $t $k] ne [dict get $r $k]} {
            Fail table "table $file holds $k [dict get $t $k], not [dict get $r $k]"
        }
    }
    if {![string is double -strict [dict get $t temp]] || [dict get $t temp] != $temp} {
        Fail table "table $file holds temperature [dict get $t temp] C, not $temp C"
    }
    foreach a {w l vsb vds vgs} {
        if {$a ni [dict get $t axes]} { Fail table "table $file has no $a axis" }
    }
    set checked($ck) 1
    return $got
}

# Weighted grid points of value V on AXIS of table T: {index 1.0 1.0} or
# {index w g index+1 w g}, w the linear weight and g the weight for
# quantities blended in logarithms (in log W and log L on those axes). An
# error names the axis and its range when V is off the axis by more than
# the rounding allowance.
proc ::sucsize::lookup::Cell {t axis v r file} {
    variable vtol
    variable rtol
    set vals [dict get $t "axis $axis"]
    set lo [lindex $vals 0]
    set hi [lindex $vals end]
    set wl [expr {$axis eq "w" || $axis eq "l"}]
    set tol [expr {$wl ? $rtol * abs($v) : $vtol}]
    if {$v < $lo - $tol || $v > $hi + $tol} {
        set unit [expr {$wl ? "um" : "V"}]
        set what [expr {$wl ? "" : " (oriented, from [dict get $r given])"}]
        Fail range "$axis = $v $unit$what is outside the table's $axis axis $lo .. $hi $unit ($file)"
    }
    if {$wl && $lo <= 0} { Fail table "table $file has a $axis axis from $lo um, not above zero" }
    set v [expr {min(max(double($v), $lo), $hi)}]
    # the last grid point at or below v (the axis rises: table::read checks)
    set i [lsearch -bisect -real $vals $v]
    set x0 [lindex $vals $i]
    if {$v == $x0} { return [list $i 1.0 1.0] }
    set x1 [lindex $vals $i+1]
    set f [expr {($v - $x0) / double($x1 - $x0)}]
    set g [expr {$wl ? log($v / $x0) / log($x1 / double($x0)) : $f}]
    list $i [expr {1.0 - $f}] [expr {1.0 - $g}] [expr {$i + 1}] $f $g
}

# Corners of the (W, L, VSB, VDS) cell of request R in table T: a list of
# {offset w g} (weights as Cell gives them), offsets in values with VGS and
# quantity at index 0.
# ID, the set's id, keeps the (W, L) part for the next request of the
# same set, width and length (the products are made axis by axis, so the
# part is what the whole product starts from).
proc ::sucsize::lookup::Corners {t r file {id {}}} {
    variable corners
    if {$id eq ""} { return [Grid $t $r $file {w l vsb vds} {{0 1.0 1.0}}] }
    set wk "$id [dict get $r w] [dict get $r l]"
    if {![info exists corners($wk)]} {
        if {[array size corners] >= 1000} {
            array unset corners
            array set corners {}
        }
        set corners($wk) [Grid $t $r $file {w l} {{0 1.0 1.0}}]
    }
    Grid $t $r $file {vsb vds} $corners($wk)
}

# Corners' product over the axes AXES, from the corners FROM.
proc ::sucsize::lookup::Grid {t r file axes from} {
    set stride [dict get $t stride]
    set corners $from
    foreach a $axes {
        set next {}
        set sa [dict get $stride $a]
        foreach {i wt wg} [Cell $t $a [dict get $r $a] $r $file] {
            foreach c $corners {
                lassign $c off cw cg
                lappend next [list [expr {$off + $i * $sa}] [expr {$cw * $wt}] [expr {$cg * $wg}]]
            }
        }
        set corners $next
    }
    return $corners
}

# The VGS column of request R: for each stored quantity of QS and each VGS
# index of IDX, the value blended over (W, L, VSB, VDS) and temperature,
# linearly ("lin") and in logarithms ("log", empty where a corner value is
# not above zero or the quantity is not blended in logarithms). Returns a
# dict {vgs AXIS idx IDX f F q {lin LIST log LIST ?full F?} ...} (full:
# Blend's). MODE "all" takes
# every VGS index; "at" the one or two around the request's VGS', whose
# fraction of the way to the second is F.
proc ::sucsize::lookup::Column {r qs mode} {
    variable logq
    set sets [Temps [dict get $r temp]]
    set cols {}
    set axes {}
    foreach temp $sets {
        set file [table_file [dict get $r tables] [dict get $r device] [dict get $r corner] $temp]
        lassign [Set $r $temp] id t key
        set ax [lmap a {w l vsb vds vgs} { dict get $t "axis $a" }]
        if {[llength $axes] && $ax ne $axes} { Fail table "table $file has a grid unlike its neighbour's in temperature" }
        set axes $ax
        set vgsaxis [dict get $t "axis vgs"]
        set f 0.0
        if {$mode eq "all"} {
            set idx {}
            for {set j 0} {$j < [llength $vgsaxis]} {incr j} { lappend idx $j }
        } else {
            set cell [Cell $t vgs [dict get $r vgs] $r $file]
            set idx [lmap {i wt wg} $cell { set i }]
            if {[llength $idx] == 2} { set f [lindex $cell 4] }
        }
        set corners [Corners $t $r $file $id]
        set col {}
        foreach q $qs {
            set k [lsearch -exact [dict get $t quantities] $q]
            if {$k < 0} { Fail table "table $file holds no $q" }
            set pts [Points $file $key $id $t $k $corners]
            dict set col $q [Blend $corners $pts $idx [expr {$q in $logq}]]
        }
        lappend cols $temp $col
    }
    set out [dict create vgs $vgsaxis idx $idx f $f]
    if {[llength $sets] == 1} { return [dict merge $out [lindex $cols 1]] }
    # Between table temperatures: linear in temperature, in the same terms
    # (values or logarithms) as the grid axes.
    lassign $cols t1 c1 t2 c2
    set temp [dict get $r temp]
    foreach q $qs {
        set lin [lmap a [dict get $c1 $q lin] b [dict get $c2 $q lin] {
            ::math::interpolate::interp-linear [list $t1 $a $t2 $b] $temp
        }]
        set log [lmap a [dict get $c1 $q log] b [dict get $c2 $q log] {
            expr {$a eq "" || $b eq "" ? "" : [::math::interpolate::interp-linear [list $t1 $a $t2 $b] $temp]}
        }]
        dict set out $q [dict create lin $lin log $log]
    }
    return $out
}

# One quantity of the column, {lin LIST log LIST full F}, from its values
# PTS at the cell's CORNERS (Points' lists) at the VGS indices IDX (a run
# of them). Each sum runs over the corners in their order from 0.0, as the
# sum at one VGS index always has; the logarithms only where every
# corner's value is above zero (LOG 1), "" elsewhere and for a quantity
# not blended in logarithms. full is 1 when no logarithm is "".
proc ::sucsize::lookup::Blend {corners pts idx log} {
    set n [llength $idx]
    if {!$n} { return [list lin {} log {} full 0] }
    set a [lindex $idx 0]
    set b [lindex $idx end]
    set run [expr {$b - $a + 1 == $n}]
    set ws {}
    set gs {}
    set vs {}
    set ls {}
    set pos 1
    foreach c $corners p $pts {
        lassign $c - wt wg
        lassign $p vals logs ok
        lappend ws $wt
        lappend gs $wg
        if {$run} {
            lappend vs [lrange $vals $a $b]
            lappend ls [lrange $logs $a $b]
        } else {
            lappend vs [lmap j $idx { lindex $vals $j }]
            lappend ls [lmap j $idx { lindex $logs $j }]
        }
        if {!$ok} { set pos 0 }
    }
    set k [llength $corners]
    set lin [apply [Sum $k lin] {*}$ws {*}$vs]
    if {!$log} { return [list lin $lin log [lrepeat $n ""] full 0] }
    if {$pos} { return [list lin $lin log [apply [Sum $k log] {*}$gs {*}$ls] full 1] }
    set pairs {}
    foreach v $vs l $ls { lappend pairs $v $l }
    list lin $lin log [apply [Sum $k masked] {*}$gs {*}$pairs] full 0
}

# The sum over K corners, element by element, as a lambda: KIND lin
# (weights w, values), log (weights g, logarithms) or masked (weights g,
# then values and logarithms of each corner: "" where a value is not
# above zero). One expression a VGS index: ((0.0 + w0 v0) + w1 v1) + ...,
# the order of the corners. Made once for each K and KIND.
proc ::sucsize::lookup::Sum {k kind} {
    variable sums
    if {[info exists sums($k,$kind)]} { return $sums($k,$kind) }
    set params {}
    set loop {}
    set terms {}
    set test {}
    for {set c 0} {$c < $k} {incr c} { lappend params w$c }
    switch -- $kind {
        lin - log {
            for {set c 0} {$c < $k} {incr c} {
                lappend params c$c
                lappend loop v$c "\$c$c"
                lappend terms "\$w$c * \$v$c"
            }
            set e "0.0 + [join $terms { + }]"
        }
        masked {
            for {set c 0} {$c < $k} {incr c} {
                lappend params c$c d$c
                lappend loop v$c "\$c$c" l$c "\$d$c"
                lappend terms "\$w$c * \$l$c"
                lappend test "\$v$c > 0"
            }
            set e "[join $test { && }] ? 0.0 + [join $terms { + }] : \"\""
        }
    }
    set sums($k,$kind) [list $params "lmap [join $loop] {expr {$e}}" ::sucsize::lookup]
}

# Ends of quantity Q in the cell from column position J to J+1: {log a b}
# (logarithms) when both ends are above zero at every corner, else {lin a b}.
proc ::sucsize::lookup::Ends {col q j} {
    set a [lindex [dict get $col $q log] $j]
    set b [lindex [dict get $col $q log] $j+1]
    if {$a ne "" && $b ne ""} { return [list log $a $b] }
    list lin [lindex [dict get $col $q lin] $j] [lindex [dict get $col $q lin] $j+1]
}

proc ::sucsize::lookup::At {ends f} {
    lassign $ends m a b
    set v [expr {$a + $f * ($b - $a)}]
    expr {$m eq "log" ? exp($v) : $v}
}

# Value of stored quantity Q at column position J plus fraction F of the
# next cell.
proc ::sucsize::lookup::Value {col q j f} {
    if {$f == 0} {
        set l [lindex [dict get $col $q log] $j]
        return [expr {$l ne "" ? exp($l) : [lindex [dict get $col $q lin] $j]}]
    }
    At [Ends $col $q $j] $f
}

# Stored quantities that QTY needs; an error names the known quantities.
proc ::sucsize::lookup::Needs {qty} {
    variable stored
    variable derived
    if {$qty in $stored} { return [list $qty] }
    if {[dict exists $derived $qty]} { return [dict get $derived $qty] }
    Fail quantity "unknown quantity \"$qty\"; stored: [join $stored {, }]; derived: [join [dict keys $derived] {, }]"
}

# QTY of request R at column position J + F.
proc ::sucsize::lookup::Quantity {r col qty j f} {
    variable extensive
    set nf [dict get $r nf]
    foreach q [Needs $qty] {
        set v($q) [Value $col $q $j $f]
        if {$q in $extensive} { set v($q) [expr {$nf * $v($q)}] }
    }
    # The finger count cancels in every ratio: idw and cggw are per total
    # width, nf x W.
    set wt [expr {$nf * double([dict get $r w])}]
    switch -- $qty {
        gmid {
            if {$v(id) <= 0} { Fail undefined "gm/ID is undefined where id is $v(id) A (VDS' = [dict get $r vds] V)" }
            return [expr {$v(gm) / $v(id)}]
        }
        gmgds {
            if {$v(gds) <= 0} { Fail undefined "gm/gds is undefined where gds is $v(gds) S" }
            return [expr {$v(gm) / $v(gds)}]
        }
        idw  { return [expr {$v(id) / $wt}] }
        cggw { return [expr {$v(cgg_total) / $wt}] }
        ft   { return [expr {$v(gm) / (2 * acos(-1) * $v(cgg_total))}] }
        default { return $v($qty) }
    }
}

# Text that places a request, for error messages.
proc ::sucsize::lookup::Where {r} {
    format "%s at %s, %s C, W %s um, L %s um, VDS' %s V, VSB' %s V" [dict get $r device] \
        [dict get $r corner] [dict get $r temp] [dict get $r w] [dict get $r l] \
        [dict get $r vds] [dict get $r vsb]
}

# gm/ID at both ends of column cell J: {r0 r1}, or {} where id is not above
# zero at an end.
proc ::sucsize::lookup::GmidEnds {col j} {
    set gm [Ends $col gm $j]
    set id [Ends $col id $j]
    set i0 [At $id 0.0]
    set i1 [At $id 1.0]
    if {$i0 <= 0 || $i1 <= 0} { return {} }
    list [expr {[At $gm 0.0] / $i0}] [expr {[At $gm 1.0] / $i1}]
}

# Position {j f} in full column COL where gm/ID = G on the monotonic
# branch: from the VGS of peak gm/ID upward (strong inversion side). Within
# a cell log(gm) and log(id) are linear in VGS, so log(gm/ID) is too and the
# crossing is exact in closed form; in a cell blended linearly (near VDS =
# 0) gm/ID = (a + b f) / (c + d f), also solved in closed form.
proc ::sucsize::lookup::SolveGmid {r col G} {
    set axis [dict get $col vgs]
    set n [llength $axis]
    set peak {}
    set ends {}
    for {set j 0} {$j < $n - 1} {incr j} {
        set e [GmidEnds $col $j]
        lappend ends $e
        if {![llength $e]} continue
        foreach side {0 1} x $e {
            if {$peak eq "" || $x > [lindex $peak 0]} { set peak [list $x [expr {$j + $side}]] }
        }
    }
    if {$peak eq ""} {
        Fail undefined "gm/ID is undefined on the whole VGS axis: id is not above zero ([Where $r])"
    }
    lassign $peak gmax jp
    # The branch: cells from the peak's grid point upward, up to the first
    # cell where id is not above zero.
    set branch {}
    set gmin $gmax
    for {set j $jp} {$j < $n - 1} {incr j} {
        set e [lindex $ends $j]
        if {![llength $e]} break
        lappend branch $j
        set gmin [expr {min($gmin, [lindex $e 0], [lindex $e 1])}]
    }
    set vtop [lindex $axis [expr {[llength $branch] ? [lindex $branch end] + 1 : $jp}]]
    if {![string is double -strict $G] || $G <= 0 || $G < $gmin || $G > $gmax} {
        Fail range [format "gm/ID = %s 1/V is outside the range %.6g .. %.6g 1/V of the monotonic branch (VGS' %s .. %s V) of %s" \
            $G $gmin $gmax [lindex $axis $jp] $vtop [Where $r]]
    }
    foreach j $branch {
        lassign [lindex $ends $j] r0 r1
        if {($G - $r0) * ($G - $r1) > 0} continue
        if {$r0 == $r1} { return [list $j 0.0] }
        lassign [Ends $col gm $j] mg ga gb
        lassign [Ends $col id $j] mi ia ib
        if {$mg eq "log" && $mi eq "log"} {
            set f [expr {(log($G) - ($ga - $ia)) / (($gb - $ib) - ($ga - $ia))}]
        } elseif {$mg eq "lin" && $mi eq "lin"} {
            set f [expr {($ga - $G * $ia) / (($gb - $ga) - $G * ($ib - $ia))}]
        } else {
            # One blended in logarithms, the other linearly: gm/ID is still
            # monotonic in the cell; bisection to double precision.
            set a 0.0
            set b 1.0
            for {set k 0} {$k < 60} {incr k} {
                set m [expr {($a + $b) / 2}]
                set x [expr {[At [Ends $col gm $j] $m] / [At [Ends $col id $j] $m]}]
                if {($x - $G) * ($r0 - $G) > 0} { set a $m } else { set b $m }
            }
            set f [expr {($a + $b) / 2}]
        }
        # Rounding only: the crossing lies in the cell.
        return [list $j [expr {min(max($f, 0.0), 1.0)}]]
    }
    Fail range "gm/ID = $G 1/V: no crossing found on the branch of [Where $r]"
}

# Position {j f} in full column COL where id / W = J (A/um, W the finger
# width: nf cancels). id rises with VGS; the first crossing from VGS = 0.
proc ::sucsize::lookup::SolveIdw {r col J} {
    set axis [dict get $col vgs]
    set n [llength $axis]
    if {![string is double -strict $J] || $J <= 0} { Fail range "-idw $J: ID/W must be above zero" }
    set target [expr {$J * [dict get $r w]}]
    set lo {}
    set hi {}
    # Ends and At written out: this loop runs for every inverse lookup.
    set lg [dict get $col id log]
    set ln [dict get $col id lin]
    # The test for "" makes a string of each number it meets, which costs
    # more than the blend: skipped when the column has no "".
    set full [expr {[dict exists $col id full] && [dict get $col id full]}]
    for {set j 0} {$j < $n - 1} {incr j} {
        set a [lindex $lg $j]
        set b [lindex $lg $j+1]
        if {$full || ($a ne "" && $b ne "")} {
            set m log
            set i0 [expr {exp($a + 0.0 * ($b - $a))}]
            set i1 [expr {exp($a + 1.0 * ($b - $a))}]
        } else {
            set m lin
            set a [lindex $ln $j]
            set b [lindex $ln $j+1]
            set i0 [expr {$a + 0.0 * ($b - $a)}]
            set i1 [expr {$a + 1.0 * ($b - $a)}]
        }
        if {$j == 0} {
            set lo $i0
            set hi $i0
        }
        foreach x [list $i0 $i1] {
            if {$x < $lo} { set lo $x }
            if {$x > $hi} { set hi $x }
        }
        if {($target - $i0) * ($target - $i1) > 0} continue
        if {$i0 == $i1} { return [list $j 0.0] }
        if {$m eq "log"} {
            set f [expr {(log($target) - $a) / ($b - $a)}]
        } else {
            set f [expr {($target - $a) / ($b - $a)}]
        }
        return [list $j [expr {min(max($f, 0.0), 1.0)}]]
    }
    set w [dict get $r w]
    Fail range [format "ID/W = %s A/um is outside the range %.6g .. %.6g A/um over VGS' %s .. %s V of %s" \
        $J [expr {$lo / $w}] [expr {$hi / $w}] [lindex $axis 0] [lindex $axis end] [Where $r]]
}

# Column and position {col j f} for request R: at its VGS' when it
# gives -vgs (the column then holds the two grid points around it), else
# at the VGS solved for its -gmid or -idw (the column holds the whole axis).
proc ::sucsize::lookup::Solve {r qs} {
    if {[dict exists $r vgs]} {
        set col [Column $r [lsort -unique $qs] at]
        return [list $col 0 [dict get $col f]]
    }
    # gm/ID needs gm and id along the axis, ID/W id alone.
    if {[dict exists $r gmid]} {
        set col [Column $r [lsort -unique [list gm id {*}$qs]] all]
        lassign [SolveGmid $r $col [dict get $r gmid]] j f
    } else {
        set col [Column $r [lsort -unique [list id {*}$qs]] all]
        lassign [SolveIdw $r $col [dict get $r idw]] j f
    }
    list $col $j $f
}

# lookup DEV QTY -corner C -temp T -w W -L L -vds V -vsb V
#        (-vgs V | -gmid G | -idw J) ?-nf N? ?-tables DIR? ?-kit K?
# QTY of device DEV (finger width W, length L in um; nf fingers) at the
# terminal voltages as a simulation shows them, or at the VGS where gm/ID
# = G (1/V) on the monotonic branch, or where ID/W = J (A/um).
proc ::sucsize::lookup::lookup {device qty args} {
    set qs [Needs $qty]
    set r [Request $device {*}$args]
    lassign [Solve $r $qs] col j f
    Quantity $r $col $qty $j $f
}

# lookup_vgs DEV (-gmid G | -idw J) -corner C -temp T -w W -L L -vds V -vsb V ...
# The VGS, in the caller's frame (signed as the device shows it), where
# gm/ID = G or ID/W = J.
proc ::sucsize::lookup::lookup_vgs {device args} {
    set r [Request $device {*}$args]
    if {[dict exists $r vgs]} { Fail usage "lookup_vgs takes -gmid or -idw, not -vgs" }
    lassign [Solve $r {}] col j f
    set axis [dict get $col vgs]
    set v [lindex $axis $j]
    if {$f > 0} { set v [expr {$v + $f * ([lindex $axis $j+1] - $v)}] }
    # Back from the oriented frame: VGS = VGS' + VDS when drain and source
    # were swapped (VDS < 0 in the NMOS frame), then the PMOS sign.
    if {[dict get $r swapped]} { set v [expr {$v + [dict get $r vds_pol]}] }
    expr {[dict get $r pol] * $v}
}

# lookup_worst DEV QTY -corners {C ...} -pick min|max OPTIONS
# The corner where QTY is least (min) or greatest (max), as {corner value};
# the first listed corner wins a tie. OPTIONS are lookup's, less -corner.
proc ::sucsize::lookup::lookup_worst {device qty args} {
    if {[llength $args] % 2} { Fail usage "options come in pairs, got: $args" }
    set o [dict create]
    set rest {}
    foreach {k v} $args {
        if {$k in {-corners -pick}} { dict set o $k $v } elseif {$k eq "-corner"} {
            Fail usage "lookup_worst takes -corners, not -corner"
        } else { lappend rest $k $v }
    }
    foreach k {-corners -pick} {
        if {![dict exists $o $k]} { Fail usage "option $k is missing" }
    }
    set pick [dict get $o -pick]
    if {$pick ni {min max}} { Fail usage "-pick must be min or max, got \"$pick\"" }
    set corners [dict get $o -corners]
    if {[catch {llength $corners} n] || !$n} { Fail usage "-corners must be a list of corners, got \"$corners\"" }
    set best {}
    foreach c $corners {
        set v [lookup $device $qty -corner $c {*}$rest]
        if {$best eq "" || ($pick eq "min" ? $v < [lindex $best 1] : $v > [lindex $best 1])} {
            set best [list $c $v]
        }
    }
    return $best
}

# Command line: sucsize lookup ...
#   DEV QTY OPTIONS                        one value
#   vgs DEV (-gmid G | -idw J) OPTIONS     the VGS
#   worst DEV QTY -corners L -pick min|max OPTIONS
#   --memory DEV CORNER TEMP ?-tables DIR? resident size of one loaded set
proc ::sucsize::lookup::main {argv} {
    variable units
    set first [lindex $argv 0]
    switch -- $first {
        --memory {
            if {[llength $argv] < 4} { Fail usage "--memory takes DEV CORNER TEMP ?-tables DIR?" }
            lassign $argv - device corner temp
            set m [resident_size $device $corner $temp {*}[lrange $argv 4 end]]
            return [format "resident size of one loaded set: %d kB (VmRSS %d kB before, %d kB after loading %s, %d bytes)" \
                [dict get $m set_kB] [dict get $m before_kB] [dict get $m after_kB] [dict get $m file] [dict get $m bytes]]
        }
        vgs {
            if {[llength $argv] < 2} { Fail usage "vgs takes DEV and options" }
            set v [lookup_vgs {*}[lrange $argv 1 end]]
            return [format "vgs %.6g V" $v]
        }
        worst {
            if {[llength $argv] < 3} { Fail usage "worst takes DEV QTY and options" }
            lassign [lookup_worst {*}[lrange $argv 1 end]] c v
            return [format "%s %s %.6g %s" $c [lindex $argv 2] $v [dict get $units [lindex $argv 2]]]
        }
        default {
            if {[llength $argv] < 2} { Fail usage "lookup takes DEV QTY and options" }
            set qty [lindex $argv 1]
            set v [lookup {*}$argv]
            return [format "%s %.6g %s" $qty $v [dict get $units $qty]]
        }
    }
}
