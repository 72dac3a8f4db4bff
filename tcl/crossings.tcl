# ------------------------------------------------------------------------------
# crossings.tcl  -  Block benches at the crossings of the ranges
# ------------------------------------------------------------------------------

# Runs each block's shortest bench once at every crossing of the supply,
# temperature and passive ranges that the three sign-off corners leave out,
# and writes a Markdown table of the figures and row verdicts.

set config  signoff/snepa.toml
set out     build/crossings
set jobs    [expr {[llength $argv] > 0 ? [lindex $argv 0] : 4}]
set benches [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : {startup clocks boost trip stability residue}}]

# Name, corner and extra settings. The last two are corners of their own,
# because res and cap are fixed by a corner.
set crossings {
    {ss_hot       ss        {--at temp=85}}
    {ff_low_hot   ff        {--at vdd=1.62}}
    {ff_cold      ff        {--at temp=-40}}
    {ss_high_cold ss        {--at vdd=1.98}}
    {ss_rc_low    ss_rc_low {}}
    {ff_rc_high   ff_rc_high {}}
}

file mkdir $out
set extra [file join $out crossings.toml]
set channel [open $extra w]
puts $channel "# Written by tcl/crossings.tcl: sign-off corners plus two passive crossings"
puts $channel "include = \"$config\""
foreach {name process vdd temp res} {
    ss_rc_low  ss 1.62 -40 low
    ff_rc_high ff 1.98 85  high
} {
    puts $channel "\n\[\[corner\]\]\nname    = \"$name\"\nprocess = \"$process\""
    puts $channel "vdd     = $vdd\ntemp    = $temp\nres     = \"$res\"\ncap     = \"$res\""
}
close $channel

# ---- Run queue -----------------------------------------------------------------
set queue {}
foreach bench $benches {
    foreach crossing $crossings {
        lassign $crossing name corner settings
        lappend queue [list $bench $name $corner $settings]
    }
}

proc command {bench name corner settings} {
    global extra out
    return [list signoff sim $extra $bench --corner $corner {*}$settings --samples 0 --out [file join $out $bench.$name]]
}

# Each run leaves its exit status in a file of its own when it ends.
proc start {run} {
    global out
    lassign $run bench name corner settings
    set log [file join $out $bench.$name.log]
    file delete -force $log.rc
    set line "[join [command $bench $name $corner $settings]] > $log 2>&1; echo \$? > $log.rc"
    exec sh -c $line &
    return $log.rc
}

set active {}
while {[llength $queue] > 0 || [llength $active] > 0} {
    while {[llength $active] < $jobs && [llength $queue] > 0} {
        lappend active [start [lindex $queue 0]]
        set queue [lrange $queue 1 end]
    }
    after 2000
    set active [lmap marker $active {
        if {[file exists $marker]} continue
        set marker
    }]
}

# ---- Table ---------------------------------------------------------------------
set table [file join $out results_[join $benches _].md]
set channel [open $table w]
puts $channel "| Bench | Crossing | Rows missed | Figures | Command |"
puts $channel "|---|---|---|---|---|"
set failures 0
foreach bench $benches {
    foreach crossing $crossings {
        lassign $crossing name corner settings
        set log [file join $out $bench.$name.log]
        set text ""
        if {[file exists $log]} {
            set handle [open $log]
            set text [read $handle]
            close $handle
        }
        set figures ""
        regexp -line "^$bench \[^:\]*: (.*)\$" $text -> figures
        set missed [lmap line [regexp -all -inline -line {^row \S+, missed.*$} $text] {
            lindex [regexp -inline {^row (\S+),} $line] 1
        }]
        if {$figures eq ""} {
            set missed "no figures: see $log"
        }
        if {$missed ne ""} {
            incr failures
        }
        set shown [string map {| /} $figures]
        puts $channel "| $bench | $name | [join $missed {, }] | $shown | `[join [command $bench $name $corner $settings]]` |"
    }
}
close $channel
puts "crossings: [expr {[llength $benches] * [llength $crossings]}] runs, $failures with a missed row or no figures; table in $table"
