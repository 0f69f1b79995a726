# ngspice: model includes, batch runs, a worker pool and the raw-file reader
# The decks load the kit's continuous models (libs.tech/combined/continuous,
# the files that `signoff` includes), never the binned library. Every run
# has its own folder with a .spiceinit that sets one thread: ngspice starts
# two OpenMP threads by default, and the pool already keeps every core busy.
package require Tcl 8.6

namespace eval ::sucsize::ngspice {
    namespace export model_lines run pool read_raw cores
    # The kits this tool knows, and the folder of continuous models in each.
    variable kits {sky130A libs.tech/combined/continuous}
    variable mos_corners {tt ss ff sf fs}
    variable rescap_corners {low nom high}
}

proc ::sucsize::ngspice::Fail {code msg} {
    return -code error -errorcode [list SUCSIZE NGSPICE $code] $msg
}

# The model folder of KIT under $PDK_ROOT; an error when PDK_ROOT is unset,
# the kit is unknown or its folder is missing.
proc ::sucsize::ngspice::model_dir {{kit sky130A}} {
    variable kits
    if {![dict exists $kits $kit]} {
        Fail kit "unknown kit \"$kit\"; this tool knows [join [dict keys $kits] {, }]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail kit "PDK_ROOT is not set: it names the folder that holds $kit"
    }
    set dir [file join $::env(PDK_ROOT) $kit [dict get $kits $kit]]
    if {![file isdirectory $dir]} { Fail kit "no model folder $dir" }
    return $dir
}

# SPICE lines that load the MOS corner CORNER with resistor and capacitor
# corners RES and CAP (low, nom, high). MISMATCH 1 turns on the kit's
# per-instance mismatch draws (MC_MM_SWITCH), as its *_mm libraries do.
# The same switches and files as the kit's sky130.lib.spice, less the bipolar,
# diode and legacy discrete files that no table uses (loading them costs
# about 10 s a process instead of 0.2 s).
proc ::sucsize::ngspice::model_lines {corner args} {
    variable mos_corners
    variable rescap_corners
    set o [dict merge {-res nom -cap nom -mismatch 0 -kit sky130A -passives 0} $args]
    if {[dict size $o] != 5} { Fail usage "model_lines: unknown option in $args" }
    if {$corner ni $mos_corners} {
        Fail corner "unknown corner \"$corner\"; expected one of $mos_corners"
    }
    foreach k {res cap} {
        if {[dict get $o -$k] ni $rescap_corners} {
            Fail corner "unknown $k corner \"[dict get $o -$k]\"; expected one of $rescap_corners"
        }
    }
    set dir [model_dir [dict get $o -kit]]
    set mm [expr {[dict get $o -mismatch] ? 1 : 0}]
    set lines [list ".param MC_MM_SWITCH=$mm" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    set files [list parameters_fet_$corner.spice \
        parameters_res_[dict get $o -res].spice parameters_cap_[dict get $o -cap].spice \
        models_global.spice models_fet.spice]
    if {[dict get $o -passives]} { lappend files models_resistors.spice models_capacitors.spice }
    foreach f $files {
        set path [file join $dir $f]
        if {![file readable $path]} { Fail kit "missing model file $path" }
        lappend lines ".include $path"
    }
    return $lines
}

# Cores this process may use: nproc honours the affinity mask, as signoff does.
proc ::sucsize::ngspice::cores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n] || $n < 1} {
        Fail cores "nproc did not give a core count: $n"
    }
    return $n
}

# Writes DECK (text) to DIR/run.sp with a one-thread .spiceinit and returns
# the argv that runs it: ngspice in batch mode under GNU time, which writes
# wall and core seconds to DIR/run.time.
proc ::sucsize::ngspice::prepare {dir deck} {
    file mkdir $dir
    foreach f {run.sp run.log run.time .spiceinit} { file delete -force [file join $dir $f] }
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "* one thread: the worker pool gives each run its own core"
    puts $fh "set num_threads=1"
    close $fh
    set fh [open [file join $dir run.sp] w]
    puts -nonewline $fh $deck
    close $fh
    foreach tool {ngspice /usr/bin/time} {
        if {[auto_execok $tool] eq ""} { Fail tool "$tool is not on this machine" }
    }
    list /usr/bin/time -f "%e %U %S" -o run.time ngspice -b run.sp
}

# Reads DIR/run.log after a run; an error when ngspice stopped with an error
# or the log is missing. Returns the log's text.
proc ::sucsize::ngspice::check_log {dir} {
    set log [file join $dir run.log]
    if {![file readable $log]} { Fail run "no ngspice log in $dir" }
    set fh [open $log]
    set text [read $fh]
    close $fh
    foreach pattern {{(?i)fatal error} {(?m)^Error[: ]} {(?i)simulation\(s\) aborted}
                     {(?m)^\s*Error on line} {(?i)no such vector}} {
        if {[regexp -- $pattern $text line]} {
            Fail run "ngspice reported an error in $dir: [string trim $line]"
        }
    }
    return $text
}

# Runs one deck in DIR, waits, and returns {wall user system} seconds.
proc ::sucsize::ngspice::run {dir deck} {
    set cmd [prepare $dir $deck]
    set here [pwd]
    cd $dir
    set code [catch {exec {*}$cmd >& run.log} msg]
    cd $here
    if {$code} { Fail run "ngspice failed in $dir (see run.log): $msg" }
    check_log $dir
    read_time $dir
}

proc ::sucsize::ngspice::read_time {dir} {
    set f [file join $dir run.time]
    if {[catch {open $f} fh]} { Fail run "no run.time in $dir" }
    set t [string trim [read $fh]]
    close $fh
    # GNU time puts "Command exited with non-zero status N" first on a failure.
    set last [lindex [split $t \n] end]
    if {[llength $last] != 3 || ![string is double -strict [lindex $last 0]]} {
        Fail run "unreadable run.time in $dir: $t"
    }
    return $last
}

# After the pool has run a deck that `prepare` wrote: an error unless the
# job exited 0 and its log holds no ngspice error; returns {wall user
# system} from run.time. The pool writes the job's output to job.log, which
# is copied to run.log where check_log reads it.
proc ::sucsize::ngspice::finished {result} {
    set run [dict get $result dir]
    if {[dict get $result exit] ne "0"} { Fail run "ngspice exited [dict get $result exit]" }
    file copy -force [file join $run job.log] [file join $run run.log]
    check_log $run
    read_time $run
}

# Worker pool. JOBS is a list of dicts {dir DIR argv ARGV}: each ARGV runs in
# its DIR with output to DIR/job.log, at most CORES at once. Returns a list,
# in job order, of dicts {dir exit wall} (wall seconds from start to exit).
# A job that fails does not stop the others; the caller reads the exits.
proc ::sucsize::ngspice::pool {jobs cores} {
    variable P
    if {![string is integer -strict $cores] || $cores < 1} {
        Fail usage "pool: core count \"$cores\" is not a positive integer"
    }
    array unset P
    set P(queue) [lseq 0 [llength $jobs]]
    set P(running) 0
    set P(jobs) $jobs
    set P(result) [lrepeat [llength $jobs] {}]
    set P(done) 0
    while {[llength $P(queue)] || $P(running)} {
        while {[llength $P(queue)] && $P(running) < $cores} {
            set P(queue) [lassign $P(queue) i]
            Start $i
        }
        # A job that could not start never runs: wait only for running ones.
        if {$P(running)} { vwait [namespace current]::P(done) }
    }
    set result $P(result)
    array unset P
    return $result
}

# lseq is Tcl 8.7; this is the 8.6 stand-in for 0 .. n-1.
proc ::sucsize::ngspice::lseq {from to} {
    set l {}
    for {set i $from} {$i < $to} {incr i} { lappend l $i }
    return $l
}

# The job's output comes back through the pipe and is copied to job.log;
# end of file on the pipe means the job has exited, and close (blocking)
# then reaps it and gives its exit status. (With the output redirected in
# the pipeline itself, Tcl hands back an empty channel at once and the pool
# would start every job together.)
proc ::sucsize::ngspice::Start {i} {
    variable P
    set job [lindex $P(jobs) $i]
    set dir [dict get $job dir]
    file mkdir $dir
    set here [pwd]
    cd $dir
    set code [catch {
        set log [open job.log w]
        open |[list {*}[dict get $job argv] 2>@1] r
    } ch]
    cd $here
    if {$code} {
        catch {close $log}
        lset P(result) $i [dict create dir $dir exit "cannot start: $ch" wall 0]
        incr P(done)
        return
    }
    incr P(running)
    fconfigure $ch -blocking 0
    fileevent $ch readable [list [namespace current]::Reap $i $ch $log [clock milliseconds]]
}

proc ::sucsize::ngspice::Reap {i ch log t0} {
    variable P
    puts -nonewline $log [read $ch]
    if {![eof $ch]} { return }
    fileevent $ch readable {}
    fconfigure $ch -blocking 1
    set status 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        # A job that wrote to stderr but exited 0 is not a failure here:
        # 2>@1 already sent its stderr into the log.
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2]
                          : [lindex $ec 0] eq "NONE" ? 0 : $msg}]
    }
    close $log
    set dir [dict get [lindex $P(jobs) $i] dir]
    lset P(result) $i [dict create dir $dir exit $status \
        wall [expr {([clock milliseconds] - $t0) / 1000.0}]]
    incr P(running) -1
    incr P(done)
}

# Reads an ngspice binary raw file (set filetype=binary; several plots when
# written with appendwrite). Returns a list of plots, each a dict
# {plotname S flags S vars {NAME ...} npoints N data BYTES}, where BYTES
# holds npoints x nvars little-endian doubles, point after point.
proc ::sucsize::ngspice::read_raw {file} {
    if {[catch {open $file rb} fh]} { Fail raw "cannot open raw file $file" }
    try {
        return [ReadRaw $fh $file]
    } finally {
        close $fh
    }
}

# The header is read with gets and the data with read on the binary
# channel: string commands on the whole file would turn 30 MB of bytes into
# characters and back, which costs seconds.
proc ::sucsize::ngspice::ReadRaw {fh file} {
    set plots {}
    while {[gets $fh line] >= 0} {
        set plot [dict create]
        set vars {}
        # Header: "Key: value" lines up to "Variables:", one line per
        # variable, then "Binary:".
        while {$line ne "Binary:"} {
            if {[string index $line 0] eq "\t"} {
                lassign [split $line \t] - k name
                if {$k ne [llength $vars] || $name eq ""} {
                    Fail raw "raw file $file: variable line \"[string trim $line]\" out of order"
                }
                lappend vars $name
            } elseif {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
                dict set plot $key $value
            } else {
                Fail raw "raw file $file: unparsed header line \"[string range $line 0 60]\""
            }
            if {[gets $fh line] < 0} { Fail raw "raw file $file: header cut off" }
        }
        foreach key {Plotname Flags {No. Variables} {No. Points}} {
            if {![dict exists $plot $key]} { Fail raw "raw file $file: no \"$key\" line" }
        }
        set nvars [dict get $plot {No. Variables}]
        set npoints [dict get $plot {No. Points}]
        if {![string is integer -strict $nvars] || ![string is integer -strict $npoints]
            || $nvars != [llength $vars]} {
            Fail raw "raw file $file: header counts do not match ($nvars variables, [llength $vars] listed)"
        }
        if {[dict get $plot Flags] ne "real"} {
            Fail raw "raw file $file: flags \"[dict get $plot Flags]\"; only real data is read"
        }
        set n [expr {8 * $nvars * $npoints}]
        set data [read $fh $n]
        if {[string length $data] != $n} {
            Fail raw "raw file $file: data cut off ([string length $data] of $n bytes)"
        }
        lappend plots [dict create plotname [dict get $plot Plotname] flags real \
            vars $vars npoints $npoints data $data]
    }
    if {![llength $plots]} { Fail raw "raw file $file is empty" }
    return $plots
}
