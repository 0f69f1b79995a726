# Drawing procs for the layout check's test layouts (tests/layout_check.test)

namespace eval lc {
    variable W 200       ;# gate width, 1.0 um
    variable L 30        ;# gate length, 0.15 um
    variable pitch 140   ;# gate pitch, 0.7 um
    variable sd 60       ;# row diffusion beyond its outer gates, 0.3 um
    variable isl 40      ;# island diffusion beyond its gate, 0.2 um
    variable ext 30      ;# poly end cap, 0.15 um
    variable stub 40     ;# poly from the diffusion to the contact pad, 0.2 um
    variable pad 66      ;# poly and li pad around a gate contact, 0.33 um
    variable cut 34      ;# contact, 0.17 um
    variable liw 34      ;# li from a gate pad, 0.17 um
    variable m1w 46      ;# met1 track, 0.23 um
    variable tp 96       ;# track pitch, 0.48 um
    variable t0 60       ;# first track beyond the pad centre, 0.3 um
    variable rowgap 120  ;# between rows of one ring, 0.6 um
    variable margin 120  ;# ring to the rows and tracks inside it, 0.6 um
    variable ringw 120   ;# ring width, 0.6 um
    variable wext 40     ;# nwell beyond an n-tap ring, 0.2 um
    variable pwext 60    ;# nwell beyond a pmos row in a p-tap ring, 0.3 um
}

proc lc::rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Centre of a cut of size CUT at X,Y.
proc lc::cutrect {layer x y} {
    variable cut
    set h [expr {$cut / 2}]
    lc::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# One row ROW, {TYPE SIDE FINGERS ?ISLANDS?} (doc/layout.md, section Test
# layouts of the layout check), with its diffusion bottom at YB, first gate
# at X0. Draws
# diffusion, gates, pads and the tracks of nets other than TIE; returns
# {bbox ties}: the box of what it drew and, per TIE gate, {x ypad dir} for
# the li that lc::group runs to the ring.
proc lc::row {row x0 yb tie} {
    variable W; variable L; variable pitch; variable sd; variable isl
    variable ext; variable stub; variable pad; variable liw; variable m1w
    lassign $row type side fingers islands
    if {$islands eq ""} {set islands 0}
    set diff [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    set dir [expr {$side eq "top" ? 1 : -1}]
    # gate left edges and y shifts
    set gates {}
    set i 0
    foreach f $fingers {
        lassign $f net dx dy
        if {$dx eq ""} {set dx 0}
        if {$dy eq ""} {set dy 0}
        lappend gates [list $net [expr {$x0 + $i * $pitch + $dx}] [expr {$yb + $dy}]]
        incr i
    }
    set xs [lmap g $gates {lindex $g 1}]
    set xlo [tcl::mathfunc::min {*}$xs]
    set xhi [expr {[tcl::mathfunc::max {*}$xs] + $L}]
    if {!$islands} {
        lc::rect $diff [expr {$xlo - $sd}] $yb [expr {$xhi + $sd}] [expr {$yb + $W}]
    }
    set bx0 [expr {$xlo - $sd}]
    set bx1 [expr {$xhi + $sd}]
    set by0 [expr {$yb - $ext}]
    set by1 [expr {$yb + $W + $ext}]
    # nets other than TIE get a met1 track each, in order of first gate
    set nets {}
    foreach g $gates {
        set net [lindex $g 0]
        if {$net ne $tie && $net ni $nets} {lappend nets $net}
    }
    set ties {}
    set labelled {}
    foreach g $gates {
        lassign $g net x y
        set xc [expr {$x + $L / 2}]
        if {$islands} {
            lc::rect $diff [expr {$x - $isl}] $y [expr {$x + $L + $isl}] [expr {$y + $W}]
        }
        # poly: end cap on the far side, stub to the pad on the near side
        if {$dir > 0} {
            set pe [expr {$y - $ext}]
            set edge [expr {$y + $W}]
        } else {
            set pe [expr {$y + $W + $ext}]
            set edge $y
        }
        set yp [expr {$edge + $dir * ($stub + $pad / 2)}]
        lc::rect poly $x $pe [expr {$x + $L}] [expr {$edge + $dir * $stub}]
        set h [expr {$pad / 2}]
        lc::rect poly [expr {$xc - $h}] [expr {$yp - $h}] [expr {$xc + $h}] [expr {$yp + $h}]
        lc::rect li [expr {$xc - $h}] [expr {$yp - $h}] [expr {$xc + $h}] [expr {$yp + $h}]
        lc::cutrect pc $xc $yp
        set by0 [expr {min($by0, $yp - $h)}]
        set by1 [expr {max($by1, $yp + $h)}]
        if {$net eq $tie} {
            lappend ties [list $xc $yp $dir]
            continue
        }
        # the net's label on the poly stub of its first gate
        if {$net ni $labelled} {
            lappend labelled $net
            set s0 [expr {$edge + $dir * 10}]
            set s1 [expr {$edge + $dir * 30}]
            box values $x [expr {min($s0, $s1)}] [expr {$x + $L}] [expr {max($s0, $s1)}]
            label $net c poly
        }
        # li from the pad to the net's track, a contact up to met1 there
        set k [lsearch -exact $nets $net]
        set yt [lc::track_y $yb $dir $k]
        lc::rect li [expr {$xc - $liw / 2}] $yp [expr {$xc + $liw / 2}] $yt
        lc::cutrect mcon $xc $yt
    }
    # the tracks
    set k 0
    foreach net $nets {
        set yt [lc::track_y $yb $dir $k]
        set nx {}
        foreach g $gates {
            if {[lindex $g 0] eq $net} {lappend nx [expr {[lindex $g 1] + $L / 2}]}
        }
        set tx0 [expr {[tcl::mathfunc::min {*}$nx] - 40}]
        set tx1 [expr {[tcl::mathfunc::max {*}$nx] + 40}]
        lc::rect m1 $tx0 [expr {$yt - $m1w / 2}] $tx1 [expr {$yt + $m1w / 2}]
        set bx0 [expr {min($bx0, $tx0)}]
        set bx1 [expr {max($bx1, $tx1)}]
        set by0 [expr {min($by0, $yt - $m1w / 2)}]
        set by1 [expr {max($by1, $yt + $m1w / 2)}]
        incr k
    }
    return [list [list $bx0 $by0 $bx1 $by1] $ties]
}

# Rows (bottom to top, all starting at X0) inside one tap ring of KIND
# (ntap or ptap) whose li carries NET. Options:
#   -x0 X -y0 Y  the first gate's left edge and the bottom of everything
#   -gap 1       a 0.5 um gap in the ring's right side, half way up
# Gates on NET are tied to the ring by li. Returns the ring's outer box.
proc lc::group {kind net rows args} {
    variable margin; variable ringw; variable rowgap; variable ext
    variable wext; variable pwext; variable liw; variable cut
    array set o {-x0 0 -y0 0 -gap 0}
    array set o $args
    set y [expr {$o(-y0) + $ringw + $margin}]
    set bb {}
    set ties {}
    set pboxes {}
    foreach row $rows {
        lassign $row type side
        # the diffusion's bottom: above the pads and tracks of a row with
        # its contacts below, else above the poly end caps
        if {$side eq "bot"} {
            set yb [expr {$y + [lc::reach_below $row $net]}]
        } else {
            set yb [expr {$y + $ext}]
        }
        lassign [lc::row $row $o(-x0) $yb $net] rb rt
        set ties [concat $ties $rt]
        if {$type eq "p"} {lappend pboxes $rb}
        if {$bb eq {}} {
            set bb $rb
        } else {
            lassign $bb a b c d
            lassign $rb e f g h
            set bb [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
        }
        set y [expr {[lindex $rb 3] + $rowgap}]
    }
    lassign $bb bx0 by0 bx1 by1
    set ix0 [expr {$bx0 - $margin}]
    set iy0 [expr {min($o(-y0) + $ringw, $by0 - $margin)}]
    set ix1 [expr {$bx1 + $margin}]
    set iy1 [expr {$by1 + $margin}]
    set ox0 [expr {$ix0 - $ringw}]
    set oy0 [expr {$iy0 - $ringw}]
    set ox1 [expr {$ix1 + $ringw}]
    set oy1 [expr {$iy1 + $ringw}]
    # wells: over the whole ring for an n-tap ring, else around each pmos row
    if {$kind eq "ntap"} {
        lc::rect nwell [expr {$ox0 - $wext}] [expr {$oy0 - $wext}] [expr {$ox1 + $wext}] [expr {$oy1 + $wext}]
    } else {
        foreach pb $pboxes {
            lassign $pb a b c d
            lc::rect nwell [expr {$a - $pwext}] [expr {$b - $pwext}] [expr {$c + $pwext}] [expr {$d + $pwext}]
        }
    }
    # the ring's sides; a gap takes 0.5 um out of the right side
    set ym [expr {($oy0 + $oy1) / 2}]
    set sides [list \
        [list $ox0 $oy0 $ox1 $iy0] \
        [list $ox0 $iy1 $ox1 $oy1] \
        [list $ox0 $iy0 $ix0 $iy1]]
    if {$o(-gap)} {
        lappend sides [list $ix1 $iy0 $ox1 [expr {$ym - 50}]] [list $ix1 [expr {$ym + 50}] $ox1 $iy1]
    } else {
        lappend sides [list $ix1 $iy0 $ox1 $iy1]
    }
    set tapl [expr {$kind eq "ntap" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "ntap" ? "nsc" : "psc"}]
    set c [expr {($ringw - $cut) / 2}]
    foreach s $sides {
        lc::rect $tapl {*}$s
        lc::rect li {*}$s
    }
    foreach s $sides {
        lassign $s a b cc d
        lc::rect $cont [expr {$a + $c}] [expr {$b + $c}] [expr {$cc - $c}] [expr {$d - $c}]
    }
    # the ties: li from each gate pad of NET to the ring
    foreach t $ties {
        lassign $t x yp dir
        set ye [expr {$dir > 0 ? $iy1 + $ringw / 2 : $iy0 - $ringw / 2}]
        lc::rect li [expr {$x - $liw / 2}] $yp [expr {$x + $liw / 2}] $ye
    }
    # the ring's label, on its left side half way up
    box values [expr {$ox0 + 20}] [expr {$ym - 20}] [expr {$ix0 - 20}] [expr {$ym + 20}]
    label $net c li
    return [list $ox0 $oy0 $ox1 $oy1]
}

# Centre of track K of a row whose diffusion starts at YB (before any
# gate's own shift), on side DIR (1 above, -1 below).
proc lc::track_y {yb dir k} {
    variable W; variable stub; variable pad; variable t0; variable tp
    set edge [expr {$dir > 0 ? $yb + $W : $yb}]
    return [expr {$edge + $dir * ($stub + $pad / 2 + $t0 + $k * $tp)}]
}

# How far a SIDE bot row reaches below its diffusion: pad and tracks.
proc lc::reach_below {row tie} {
    variable stub; variable pad; variable t0; variable tp; variable m1w
    set nets {}
    foreach f [lindex $row 2] {
        set net [lindex $f 0]
        if {$net ne $tie && $net ni $nets} {lappend nets $net}
    }
    set r [expr {$stub + $pad}]
    if {[llength $nets]} {
        set r [expr {max($r, $stub + $pad / 2 + $t0 + ([llength $nets] - 1) * $tp + $m1w / 2)}]
    }
    return $r
}

# Draws cell NAME with BODY (Tcl, run inside the cell) and writes NAME.gds
# in the current folder, then quits; any error exits 1 (Magic's quit
# exits 0 whatever happened).
proc lc::layout {name body} {
    if {[catch {
        snap internal
        cellname create $name
        load $name
        snap internal
        uplevel #0 $body
        select clear
        gds write $name
    } err]} {
        puts stderr "layout $name: FAILED: $err"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
