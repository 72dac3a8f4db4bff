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
    set wrong 0
    set unsettled {}
    foreach start $releases run {low high} {
        set stop $end
        foreach entry $entries {
            if {$entry > $start} {
                set stop $entry
                break
            }
        }
        set reads {}
        set wrongHere 0
        foreach edge $edges {
            if {$edge > $start && $edge < $stop} {
                set code [adc::code_at $table $::bitNames $vdd $edge]
                lappend reads [list $edge $code]
                if {$code != 0 && abs($code - $expected) > 1} {
                    incr wrongHere
                }
            }
        }
        figure wrong_codes_$run $wrongHere %d
        incr wrong $wrongHere
        set time [adc::wake_time $reads $expected $start 1]
        if {$time eq ""} {
            lappend unsettled $run
            puts "wake $run: codes never settled within 1 LSB of $expected before PD rose again"
            continue
        }
        figure wakeup_${run}_us [expr {1e6 * $time}]
        lappend times [expr {1e6 * $time}]
    }
    figure expected_code $expected %d
    figure pd_code $powerDownCode %d
    figure wrong_codes $wrong %d

    # A record that never settles has no wake-up time, however long it was.
    if {[llength $unsettled] > 0} {
        error "no wake-up time: the [join $unsettled { and }] release never settled"
    }
    figure wakeup_us [adc::worst $times]
}

# Stage-1 residue at the end of each amplification, per path. The ideal
# residue is taken from the voltage held on Cs and Cf, with the stage's own
# decision, so a tracking delay is no settling error. The held samples of
# the sine and of the DC levels together give each path's lag and offset.
proc residue {dir latency first} {
    set table [adc::read_table [file join $dir residue.txt]]
    set vdd [supply]
    set edges [adc::crossings $table clk [expr {$vdd / 2}] rise]
    set errors [dict create a {} b {}]
    set lags [dict create a {} b {}]
    set decisionErrors 0
    foreach path {a b} sampling {p1h p2h} early {p1eh p2eh} {
        set phase($path) $sampling
        set earlyFalls($path) [adc::crossings $table $early [expr {$vdd / 2}] fall]
    }
    for {set k $first} {$k + 1 < [llength $edges]} {incr k} {
        set start [lindex $edges $k]
        set end [lindex $edges [expr {$k + 1}]]
        set middle [expr {($start + $end) / 2}]
        set path [expr {[adc::value_at $table p2h $middle] > $vdd / 2 ? "a" : "b"}]

        # Held charge: the early phase has just opened the top plates, and
        # the input switches, on the late phase, are still on.
        set instant ""
        foreach fall $earlyFalls($path) {
            if {$fall > $start - 2e-9 && $fall < $start + 4e-9} {
                set instant $fall
                break
            }
        }
        if {$instant eq ""} {
            error "path $path: no fall of its early phase near the edge at [format %.4g $start] s"
        }
        if {[adc::value_at $table $phase($path) $instant] < $vdd / 2} {
            error "path $path: its late phase has fallen before its early phase at [format %.4g $instant] s"
        }
        set held [adc::value_at $table held$path $instant]

        set d [expr {([adc::value_at $table dh $middle] > $vdd / 2) + ([adc::value_at $table dl $middle] > $vdd / 2)}]
        if {abs(2.0 * $held - ($d - 1) * 0.6) > 0.675} {
            incr decisionErrors
            puts [format "residue: decision %d for a held %.1f mV at %.4g s lies outside the redundancy" $d [expr {1000 * $held}] $start]
        }
        set residue [adc::value_at $table res [expr {$end - 0.1e-9}]]
        dict lappend errors $path [adc::residue_error_pct $held $residue 0.6 $d]

        set step 20e-12
        set slope [expr {([adc::value_at $table vin [expr {$instant + $step}]] - [adc::value_at $table vin [expr {$instant - $step}]]) / (2 * $step)}]
        dict lappend lags $path [list [adc::value_at $table vin $instant] $held $slope]
    }
    foreach path {a b} {
        set values [dict get $errors $path]
        figure settling_${path}_pct [adc::worst $values]
        figure amplifications_$path [llength $values] %d
        lassign [adc::lag_fit [dict get $lags $path]] lag offset
        set lag_$path [expr {1e12 * $lag}]
        figure lag_${path}_ps [set lag_$path]
        figure held_offset_${path}_mv [expr {1000 * $offset}]
    }
    figure lag_mismatch_ps [expr {abs($lag_a - $lag_b)}]
    figure decision_errors $decisionErrors %d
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
