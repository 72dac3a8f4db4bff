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
    set vdd [supply]
    if {[file exists [file join $dir segments.txt]]} {
        lassign [ramp_segments $dir $latency $vdd] even odd compared differing
        figure overlap_samples $compared %d
        figure overlap_code_errors $differing %d
        if {$compared == 0} {
            error "no warm-up samples repeat a step of the segment before"
        }
    } else {
        set table [adc::read_table [file join $dir ramp.txt]]
        set edges [adc::crossings $table clk [expr {$vdd / 2}] rise]
        set pairs [adc::samples $table $edges vin $::bitNames $vdd $latency $first]
        lassign [adc::by_path $pairs] even odd
    }

    set missing {}
    set inl {}
    set ends {}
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
        if {![catch {adc::end_transitions $record} levels]} {
            lassign $levels low high
            figure t1_${path}_mv [expr {1000 * $low}]
            figure t63_${path}_mv [expr {1000 * $high}]
            lappend ends {*}[adc::end_errors $low $high]
        }
    }
    figure samples [expr {[llength $even] + [llength $odd]}] %d
    figure missing_codes [adc::worst $missing] %d
    if {[info exists failed]} {
        error "INL could not be taken on both paths"
    }
    figure inl_lsb [adc::worst $inl]

    # Offset and gain error of both paths together, from T1 and T63
    lassign [adc::end_transitions [concat $even $odd]] low high
    lassign [adc::end_errors $low $high] lowError highError
    figure t1_mv [expr {1000 * $low}]
    figure t63_mv [expr {1000 * $high}]
    figure offset_lsb [expr {($lowError + $highError) / 2}]
    figure gain_error_lsb [expr {$highError - $lowError}]
    figure end_transition_lsb [adc::worst [lmap value $ends {expr {abs($value)}}]]
}

# Joined record of a segmented ramp, split by path. A sample's path is the
# parity of its edge, which every segment shares because each starts from the
# same clock. Warm-up samples that repeat a step of the segment before are
# compared with it. Returns {even odd compared differing}.
proc ramp_segments {dir latency vdd} {
    set even {}
    set odd {}
    set codes [dict create]
    set compared 0
    set differing 0
    set channel [open [file join $dir segments.txt] r]
    set rows [split [string trim [read $channel]] "\n"]
    close $channel
    foreach row $rows {
        lassign $row name origin increment first last lead
        set table [adc::read_table [file join $dir $name ramp.txt]]
        set edges [adc::crossings $table clk [expr {$vdd / 2}] rise]
        set stop [expr {4 + 2 * ($last - $first + $lead + 1)}]
        if {$stop + $latency > [llength $edges]} {
            error "segment $name ends before the code of its last step is read"
        }
        for {set k 6} {$k < $stop} {incr k} {
            set step [expr {$first - $lead + ($k - 4) / 2}]
            set input [adc::value_at $table vin [lindex $edges $k]]
            set code [adc::code_at $table $::bitNames $vdd [lindex $edges [expr {$k + $latency}]]]
            set key [list $origin $increment $step [expr {$k % 2}]]
            if {$step < $first} {
                if {[dict exists $codes $key]} {
                    incr compared
                    if {[dict get $codes $key] != $code} {
                        incr differing
                        puts "ramp: segment $name gives code $code at step $step, the segment before [dict get $codes $key]"
                    }
                }
                continue
            }
            dict set codes $key $code
            if {$k % 2 == 0} {
                lappend even [list $input $code]
            } else {
                lappend odd [list $input $code]
            }
        }
    }
    return [list $even $odd $compared $differing]
}

# One record with two power-down releases: the first from floating nodes
# where leakage holds them after a long power-down, the second from floating
# nodes at VDD.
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

# Stage-1 residue as stage 2 holds it, per path. Stage 2's path A samples
# stage 1's path A residue, so each residue is read on the voltage held across
# Cs and Cf of the same stage-2 path once its top-plate switch is off. The
# ideal residue comes from stage 1's own held charge and decision, so a
# tracking delay is no settling error, while a comparator kick or a late step
# on the stage-1 output is. The held samples of the sine and of the DC levels
# give each path's lag and offset.
proc residue {dir latency first} {
    set table [adc::read_table [file join $dir residue.txt]]
    set vdd [supply]
    set half [expr {$vdd / 2}]
    set edges [adc::crossings $table clk $half rise]
    set errors [dict create a {} b {}]
    set endErrors [dict create a {} b {}]
    set lags [dict create a {} b {}]
    set drift 0.0
    set decisionErrors 0

    # Phases of each path: stage 1 samples path A in P1, stage 2 in P2
    foreach path {a b} sampling {p1h p2h} early {p1eh p2eh} \
            nextLate {p2h p1h} nextEarly {p2eh p1eh} nextEarlyBar {p2ebr p1ebr} {
        set phase($path) $sampling
        set earlyFalls($path) [adc::crossings $table $early $half fall]
        set nextPhase($path) $nextLate
        set nextOpen($path) [adc::crossings $table $nextEarly $half fall]
        set nextOpenBar($path) [adc::crossings $table $nextEarlyBar $half rise]
        set nextLateFalls($path) [adc::crossings $table $nextLate $half fall]
    }

    for {set k $first} {$k + 1 < [llength $edges]} {incr k} {
        set start [lindex $edges $k]
        set end [lindex $edges [expr {$k + 1}]]
        set middle [expr {($start + $end) / 2}]
        set path [expr {[adc::value_at $table p2h $middle] > $half ? "a" : "b"}]

        # Stage 1 held charge: the early phase has just opened the top
        # plates, and the input switches, on the late phase, are still on.
        set instant [first_between $earlyFalls($path) [expr {$start - 2e-9}] [expr {$start + 4e-9}]]
        if {$instant eq ""} {
            error "path $path: no fall of its early phase near the edge at [format %.4g $start] s"
        }
        if {[adc::value_at $table $phase($path) $instant] < $half} {
            error "path $path: its late phase has fallen before its early phase at [format %.4g $instant] s"
        }
        set held [adc::value_at $table held$path $instant]

        set d [expr {([adc::value_at $table dh $middle] > $half) + ([adc::value_at $table dl $middle] > $half)}]
        if {abs(2.0 * $held - ($d - 1) * 0.6) > 0.675} {
            incr decisionErrors
            puts [format "residue: decision %d for a held %.1f mV at %.4g s lies outside the redundancy" $d [expr {1000 * $held}] $start]
        }

        # Stage 2 held charge: both devices of its top-plate switch are off.
        # Read before its late phase falls, because the floating bottom
        # plates then take the input switches' charge and the voltage across
        # the capacitors moves by several mV while the top-plate charge does
        # not.
        set low [expr {$end - 1e-9}]
        set high [expr {$end + 4e-9}]
        set open [first_between $nextOpen($path) $low $high]
        set openBar [first_between $nextOpenBar($path) $low $high]
        set lateFall [first_between $nextLateFalls($path) $low $high]
        if {$open eq "" || $openBar eq "" || $lateFall eq ""} {
            error "path $path: stage 2 does not hold the residue after the edge at [format %.4g $end] s"
        }
        set open [expr {max($open, $openBar)}]
        if {$open >= $lateFall} {
            error "path $path: stage 2's late phase falls before its top-plate switch is off at [format %.4g $open] s"
        }
        set held2 [adc::value_at $table held2$path $open]
        dict lappend errors $path [adc::residue_error_pct $held $held2 0.6 $d]

        # Movement of the held voltage up to the late phase's own fall
        set lateHigh [expr {0.9 * [adc::value_at $table $nextPhase($path) $open]}]
        set lateStart [first_between [adc::crossings $table $nextPhase($path) $lateHigh fall] $open $lateFall]
        if {$lateStart eq ""} {
            set lateStart $open
        }
        set drift [expr {max($drift, abs([adc::value_at $table held2$path $lateStart] - $held2))}]

        # Former reading at the stage-1 output, CLK - 0.1 ns
        set residue [adc::value_at $table res [expr {$end - 0.1e-9}]]
        dict lappend endErrors $path [adc::residue_error_pct $held $residue 0.6 $d]

        set step 20e-12
        set slope [expr {([adc::value_at $table vin [expr {$instant + $step}]] - [adc::value_at $table vin [expr {$instant - $step}]]) / (2 * $step)}]
        dict lappend lags $path [list [adc::value_at $table vin $instant] $held $slope]
    }

    foreach path {a b} {
        set values [dict get $errors $path]
        figure settling_${path}_pct [adc::worst $values]
        figure output_settling_${path}_pct [adc::worst [dict get $endErrors $path]]
        figure amplifications_$path [llength $values] %d
        lassign [adc::lag_fit [dict get $lags $path]] lag offset
        set lag_$path [expr {1e12 * $lag}]
        figure lag_${path}_ps [set lag_$path]
        figure held_offset_${path}_mv [expr {1000 * $offset}]
    }
    figure held2_drift_mv [expr {1000 * $drift}]
    figure lag_mismatch_ps [expr {abs($lag_a - $lag_b)}]
    figure decision_errors $decisionErrors %d
}

# First time of a sorted list inside an interval, or empty
proc first_between {times low high} {
    foreach time $times {
        if {$time > $low && $time < $high} {
            return $time
        }
    }
    return ""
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
