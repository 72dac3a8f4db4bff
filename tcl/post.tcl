# ------------------------------------------------------------------------------
# post.tcl  -  Figures of the converter benches from their waveforms
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] adc_measure.tcl]

set bitNames {d0 d1 d2 d3 d4 d5}

proc usage {} {
    puts stderr "usage: tclsh tcl/post.tcl convert|ramp|wake|residue ?-latency N? ?-first N? ?-dir DIR?"
    exit 2
}

proc supply {} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set, so the logic threshold is unknown"
    }
    return $::env(SIGNOFF_VDD)
}

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

proc convert {dir latency first} {
    set table [adc::read_table [file join $dir convert.txt]]
    set vdd [supply]
    set edges [adc::crossings $table clk [expr {$vdd / 2}] rise]
    set pairs [adc::samples $table $edges vin $::bitNames $vdd $latency $first]

    set index $first
    foreach pair $pairs {
        lassign $pair input code
        puts [format "sample %3d  input %8.2f mV  code %2d  ideal %2d" \
            $index [expr {1000 * $input}] $code [adc::ideal_code $input]]
        incr index
    }
    figure samples [llength $pairs] %d
    figure code_error_lsb [adc::code_error $pairs] %d
}

proc ramp {dir latency first} {
    set table [adc::read_table [file join $dir ramp.txt]]
    set vdd [supply]
    set edges [adc::crossings $table clk [expr {$vdd / 2}] rise]
    set pairs [adc::samples $table $edges vin $::bitNames $vdd $latency $first]
    lassign [adc::by_path $pairs] even odd

    set missing {}
    set inl {}
    foreach path {even odd} {
        set record [set $path]
        set count [adc::missing_codes $record]
        figure missing_codes_$path $count %d
        lappend missing $count
        if {[catch {adc::inl $record} value]} {
            puts "ramp: no INL for the $path samples: $value"
            set failed 1
        } else {
            figure inl_${path}_lsb $value
            lappend inl $value
        }
    }
    figure samples [llength $pairs] %d
    figure missing_codes [adc::worst $missing] %d
    if {[info exists failed]} {
        error "INL could not be taken on both paths"
    }
    figure inl_lsb [adc::worst $inl]
}

# One record with two power-down releases: the first from floating nodes at
# VSS, the second from floating nodes at VDD.
proc wake {dir latency first} {
    set vdd [supply]
    set table [adc::read_table [file join $dir wake.txt]]
    set edges [adc::crossings $table clk [expr {$vdd / 2}] rise]
    set releases [adc::crossings $table pd [expr {$vdd / 2}] fall]
    set entries [adc::crossings $table pd [expr {$vdd / 2}] rise]
    if {[llength $releases] != 2} {
        error "expected two PD releases, found [llength $releases]"
    }
    set end [lindex [dict get $table rows] end 0]
    set expected [adc::ideal_code [adc::value_at $table vin [lindex $edges end]]]

    set powerDownCode 0
    foreach edge $edges {
        if {[adc::value_at $table pd $edge] > $vdd / 2} {
            set code [adc::code_at $table $::bitNames $vdd $edge]
            set powerDownCode [expr {max($powerDownCode, $code)}]
        }
    }

    set times {}
    foreach start $releases run {low high} {
        set stop $end
        foreach entry $entries {
            if {$entry > $start} {
                set stop $entry
                break
            }
        }
        set reads {}
        foreach edge $edges {
            if {$edge > $start && $edge < $stop} {
                lappend reads [list $edge [adc::code_at $table $::bitNames $vdd $edge]]
            }
        }
        set time [adc::wake_time $reads $expected $start 1]
        if {$time eq ""} {
            set time [expr {$stop - $start}]
            puts "wake $run: codes never settled within 1 LSB of $expected before PD rose again; the figure is the time PD stayed low, a lower bound"
        }
        figure wakeup_${run}_us [expr {1e6 * $time}]
        lappend times [expr {1e6 * $time}]
    }
    figure expected_code $expected %d
    figure pd_code $powerDownCode %d
    figure wakeup_us [adc::worst $times]
}

# Stage-1 residue at the end of each amplification, per path.
proc residue {dir latency first} {
    set table [adc::read_table [file join $dir residue.txt]]
    set vdd [supply]
    set edges [adc::crossings $table clk [expr {$vdd / 2}] rise]
    set errors [dict create a {} b {}]
    for {set k $first} {$k + 1 < [llength $edges]} {incr k} {
        set start [lindex $edges $k]
        set end [lindex $edges [expr {$k + 1}]]
        set input [adc::value_at $table vin $start]
        set residue [adc::value_at $table res [expr {$end - 0.1e-9}]]
        set middle [expr {($start + $end) / 2}]
        set path [expr {[adc::value_at $table pa $middle] > $vdd / 2 ? "a" : "b"}]
        dict lappend errors $path [adc::residue_error_pct $input $residue 0.6]
    }
    foreach path {a b} {
        set values [dict get $errors $path]
        figure settling_${path}_pct [adc::worst $values]
        figure amplifications_$path [llength $values] %d
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[llength $argv] < 1} {
    usage
}
set mode [lindex $argv 0]
set options [dict create -latency 6 -first 0 -dir ""]
foreach {key value} [lrange $argv 1 end] {
    if {![dict exists $options $key] || $value eq ""} {
        usage
    }
    dict set options $key $value
}
set dir [dict get $options -dir]
if {$dir eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "post.tcl: SIGNOFF_DIR is not set and no -dir was given"
        exit 1
    }
    set dir $env(SIGNOFF_DIR)
}
if {$mode ni {convert ramp wake residue}} {
    usage
}
if {[catch {$mode $dir [dict get $options -latency] [dict get $options -first]} message]} {
    puts "post.tcl $mode: $message"
    exit 1
}
