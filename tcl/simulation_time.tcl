# ------------------------------------------------------------------------------
# simulation_time.tcl  -  CPU time table of the benches at one corner
# ------------------------------------------------------------------------------

# Reads the run folders of a whole sign-off run and writes the table of
# doc/simulation_time.md to standard output. Every bench must have a run at
# the corner, or the script fails. The CPU time is ngspice's own analysis
# time, and the wall time is that of the longest run of a bench.

set runs   [lindex $argv 0]
set corner [lindex $argv 1]
if {$runs eq "" || $corner eq ""} {
    puts stderr "usage: tclsh tcl/simulation_time.tcl RUN_FOLDER CORNER"
    exit 2
}

# Benches that simulate the whole converter
set whole {convert ramp wake powerdown}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc seconds {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([0-9.eE+-]+?)([fpnum]?)s?$} $value -> number unit]} {
        error "cannot read the time $value"
    }
    if {$unit eq ""} {
        return $number
    }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

# A number with an SPICE scale suffix, as Tcl reads it
proc number {text} {
    set scale {f e-15 p e-12 n e-9 u e-6 m e-3 k e3 meg e6 g e9}
    if {[regexp -nocase {^([0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> value unit]} {
        if {$unit eq ""} {
            return $value
        }
        return "${value}[dict get $scale [string tolower $unit]]"
    }
    return $text
}

# Stop time given as {expression} of the deck's own .param values
proc evaluate {expression deck} {
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} [join [regexp -all -inline -line {^\s*\.param\s+.*$} $deck] "\n"]] {
        dict set values $name [string trim $value "{}"]
    }
    for {set depth 0} {$depth < 10} {incr depth} {
        set tokens [regexp -all -inline {[A-Za-z_]\w*|[0-9.]+(?:[eE][-+]?[0-9]+)?(?:meg|[fpnumkgFPNUMKG])?|\S} $expression]
        set text ""
        set changed 0
        foreach token $tokens {
            if {[dict exists $values $token]} {
                append text "([dict get $values $token])"
                set changed 1
            } else {
                append text [number $token]
            }
        }
        set expression $text
        if {!$changed} {
            break
        }
    }
    if {[catch {expr $expression} result]} {
        error "cannot evaluate the stop time $expression"
    }
    return $result
}

# Simulated time: the stop time of the transient analysis, times the number
# of runs that the control block makes. A deck with no transient (AC and
# operating point only) gives an empty time.
proc simulated {deck} {
    set total 0.0
    set stops {}
    foreach line [split $deck "\n"] {
        if {[regexp -nocase {^\s*\.?tran\s+(\S+)\s+(\{[^\}]*\}|\S+)} $line -> step stop]} {
            if {[string match {$*} $stop]} {
                continue
            }
            if {[string match "\{*" $stop]} {
                lappend stops [evaluate [string trim $stop "{}"] $deck]
                continue
            }
            lappend stops [seconds $stop]
        }
    }
    if {[llength $stops] == 0 && [regexp {set record = (\S+)} $deck -> record]} {
        lappend stops $record
    }
    if {[llength $stops] == 0} {
        return ""
    }
    set runs [regexp -all -line {^\s*run\s*$} $deck]
    set runs [expr {max(1, $runs)}]
    return [expr {[lindex $stops 0] * $runs}]
}

proc cpu_seconds {log} {
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} [read_file $log] -> cpu]} {
        puts stderr "no analysis time in $log"
        exit 1
    }
    return $cpu
}

# A bench is one run at the corner, or segments side by side, each in its own
# folder below the corner. Segments add up in CPU and simulated time, and the
# longest one sets the wall time.
set rows {}
foreach folder [lsort [glob -nocomplain -directory [file join $runs spec] -type d *]] {
    set bench [file tail $folder]
    set log [file join $folder $corner run.log]
    set deck [file join $folder $corner run.sp]
    if {[file exists $log] && [file exists $deck]} {
        set cpu [cpu_seconds $log]
        lappend rows [list $bench $cpu [simulated [read_file $deck]] $cpu]
        continue
    }
    set segments [lsort [glob -nocomplain [file join $folder $corner * run.log]]]
    if {[llength $segments] == 0} {
        puts stderr "bench $bench has no run at $corner under $runs"
        exit 1
    }
    set cpu 0.0
    set time 0.0
    set wall 0.0
    foreach log $segments {
        set deck [file join [file dirname $log] run.sp]
        if {![file exists $deck]} {
            puts stderr "no deck beside $log"
            exit 1
        }
        set seconds [cpu_seconds $log]
        set cpu [expr {$cpu + $seconds}]
        set wall [expr {max($wall, $seconds)}]
        set simulated [simulated [read_file $deck]]
        if {$simulated eq ""} {
            puts stderr "segment deck $deck has no transient"
            exit 1
        }
        set time [expr {$time + $simulated}]
    }
    lappend rows [list "$bench ([llength $segments] segments)" $cpu $time $wall]
}
if {[llength $rows] == 0} {
    puts stderr "no bench runs at $corner under $runs"
    exit 1
}

puts "| Bench | CPU time (min) | Wall time (min) | Simulated time (us) | CPU-min per simulated us |"
puts "|---|---|---|---|---|"
set wholeCpu 0.0
set wholeTime 0.0
foreach row $rows {
    lassign $row bench cpu time wall
    set minutes [expr {$cpu / 60.0}]
    set wallMinutes [expr {$wall / 60.0}]
    if {$time eq ""} {
        puts [format "| %s | %.2f | %.2f | no transient | |" $bench $minutes $wallMinutes]
        continue
    }
    puts [format "| %s | %.2f | %.2f | %.3f | %.1f |" $bench $minutes $wallMinutes [expr {$time * 1e6}] [expr {$minutes / ($time * 1e6)}]]
    if {[lindex $bench 0] in $whole} {
        set wholeCpu [expr {$wholeCpu + $minutes}]
        set wholeTime [expr {$wholeTime + $time * 1e6}]
    }
}
if {$wholeTime > 0} {
    puts ""
    puts [format "Whole converter: %.1f CPU-min over %.2f simulated us, %.1f CPU-min per simulated us." \
        $wholeCpu $wholeTime [expr {$wholeCpu / $wholeTime}]]
}

# Every run folder of the sign-off, all corners, mismatch samples and segments
set total 0.0
set count 0
foreach log [concat [glob -nocomplain [file join $runs spec * * run.log]] \
                    [glob -nocomplain [file join $runs spec * * * run.log]]] {
    set total [expr {$total + [cpu_seconds $log]}]
    incr count
}
puts ""
puts [format "All runs: %d ngspice runs, %.1f CPU-min." $count [expr {$total / 60.0}]]
