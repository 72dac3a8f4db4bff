# ------------------------------------------------------------------------------
# ramp_segments.tcl  -  Ramp bench as segments run side by side
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

# Name, origin (V), increment (V), first and last step of the record. Every
# segment runs three warm-up steps below its first, so its record starts ten
# edges after the .ic start of the boosted rail and CMFB, past the pipeline
# latency. The last two repeat steps of the segment before, and the post
# compares their codes. The fine segments step 1/8 LSB from 0.3125 to
# 1.6875 LSB above -0.6 V and from 62.3125 to 63.6875 LSB, so the ideal T1
# and T63 fall mid-way between two fine steps and no transition falls where
# fine and coarse steps meet.
set segments {
    {coarse_1  -0.6328125    9.375m      0   45}
    {coarse_2  -0.6328125    9.375m     46   91}
    {coarse_3  -0.6328125    9.375m     92  135}
    {fine_low  -0.594140625  2.34375m    0   11}
    {fine_high  0.568359375  2.34375m    0   11}
}
set lead 3

proc usage {} {
    puts stderr "usage: tclsh tcl/ramp_segments.tcl ?-jobs N? ?-latency N?"
    exit 2
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "ramp_segments.tcl: $name is not set"
        exit 1
    }
    return $::env($name)
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Sets one .param line of the deck. The line must be there exactly once.
proc set_param {deck name value} {
    set pattern "(?n)^\\.param\\s+$name\\s*=.*$"
    set count [regexp -all $pattern $deck]
    if {$count != 1} {
        error "benches/ramp.sp has $count .param lines for $name, expected one"
    }
    regsub $pattern $deck [format ".param %-9s = %s" $name $value] deck
    return $deck
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

set options [dict create -jobs [llength $segments] -latency 6]
foreach {key value} $argv {
    if {![dict exists $options $key] || ![string is integer -strict $value] || $value < 1} {
        usage
    }
    dict set options $key $value
}
set jobs [dict get $options -jobs]

set header  [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set dir     [need SIGNOFF_DIR]
need SIGNOFF_VDD

# ------------------------------------------------------------------------------
# Segment decks
# ------------------------------------------------------------------------------

# The SPICE levels are inlined with $ROOT replaced, as for a plain deck,
# because ngspice leaves $ROOT in a d_cosim argument as it stands.
set source [read_text [file join $root benches ramp.sp]]
set title [lindex [split $source "\n"] 0]
set body {}
foreach line [lrange [split $source "\n"] 1 end] {
    if {[regexp {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> path]} {
        lappend body [string map [list {$ROOT} $root] [read_text [file join $root $path]]]
    } else {
        lappend body [string map [list {$ROOT} $root] $line]
    }
}
set body [join $body "\n"]

set table {}
foreach segment $segments {
    lassign $segment name origin increment first last
    set deck $body
    foreach {param value} [list origin $origin increment $increment first $first last $last lead $lead] {
        set deck [set_param $deck $param $value]
    }
    set folder [file join $dir $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder run.sp] "$title, segment $name\n.include $header\n.include $netlist\n$deck"
    lappend table [list $name $origin $increment $first $last $lead]
}

# Segment list for the post, in the order of the record
set channel [open [file join $dir segments.txt] w]
foreach row $table {
    puts $channel $row
}
close $channel

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Each segment is one ngspice run in its own folder. The longest segments are
# listed first, so they start first.
set queue [lmap segment $segments {lindex $segment 0}]
set running 0
set failed {}

proc finished {name channel} {
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend ::failed "$name: ngspice exited with an error"
    }
    incr ::running -1
    start_next
}

proc start_next {} {
    while {$::running < $::jobs && [llength $::queue] > 0} {
        set name [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
        set folder [file join $::dir $name]
        set command [list sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"]
        set channel [open "|$command" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $name $channel]
        incr ::running
    }
    if {$::running == 0} {
        set ::done 1
    }
}

start_next
vwait done

# ------------------------------------------------------------------------------
# Checks and figures
# ------------------------------------------------------------------------------

set dips {}
foreach row $table {
    set name [lindex $row 0]
    set folder [file join $dir $name]
    set log [file join $folder run.log]
    if {![file exists $log]} {
        lappend failed "$name: no run.log"
        continue
    }
    set text [read_text $log]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error} $line]} {
            lappend failed "$name: $line"
        }
    }
    if {![file exists [file join $folder ramp.txt]]} {
        lappend failed "$name: no ramp.txt"
    }
    if {[regexp -line {^r4_cm_dip_mv = (\S+)} $text -> dip]} {
        lappend dips $dip
    } else {
        lappend failed "$name: no r4_cm_dip_mv"
    }
}
if {[llength $failed] > 0} {
    foreach message $failed {
        puts "ramp_segments.tcl: $message"
    }
    exit 1
}
puts "r4_cm_dip_mv = [tcl::mathfunc::max {*}$dips]"

set post [list tclsh [file join $root tcl post.tcl] ramp -latency [dict get $options -latency] -dir $dir]
if {[catch {exec {*}$post 2>@1} output]} {
    puts $output
    exit 1
}
puts $output
