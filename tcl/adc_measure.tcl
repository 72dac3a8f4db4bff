# ------------------------------------------------------------------------------
# adc_measure.tcl  -  Code stream, linearity and settling measurements
# ------------------------------------------------------------------------------

namespace eval ::adc {
    variable bits     6
    variable lsb      0.01875
    variable fullscale 1.2
}

# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict: names (column names) and rows (lists of numbers).
proc ::adc::read_table {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path does not start with a time column"
    }

    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $lineNumber has [llength $fields] fields, expected [llength $names]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path line $lineNumber has a field that is no number: $field"
            }
        }
        lappend rows $fields
    }
    return [dict create names $names rows $rows]
}

proc ::adc::column_index {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "no column $name in the waveform table"
    }
    return $index
}

# Times at which a column crosses a level in one direction, interpolated.
proc ::adc::crossings {table name level {direction rise}} {
    set column [column_index $table $name]
    set times {}
    set previous {}
    foreach row [dict get $table rows] {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous lastTime lastValue
            if {$direction eq "rise"} {
                set crossed [expr {$lastValue < $level && $value >= $level}]
            } elseif {$direction eq "fall"} {
                set crossed [expr {$lastValue > $level && $value <= $level}]
            } else {
                error "direction must be rise or fall, not $direction"
            }
            if {$crossed} {
                set fraction [expr {($level - $lastValue) / double($value - $lastValue)}]
                lappend times [expr {$lastTime + $fraction * ($time - $lastTime)}]
            }
        }
        set previous [list $time $value]
    }
    return $times
}

# Linear interpolation of a column at one time.
proc ::adc::value_at {table name time} {
    set column [column_index $table $name]
    set rows [dict get $table rows]
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time < [lindex $rows $low 0] || $time > [lindex $rows $high 0]} {
        error "time $time lies outside the record"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# ------------------------------------------------------------------------------
# Output code
# ------------------------------------------------------------------------------

# Code from the analog levels of the output bits, least significant first.
# A bit between 20 % and 80 % of the supply is caught mid-transition and fails.
proc ::adc::code_at {table bitNames supply time} {
    set code 0
    set weight 1
    foreach name $bitNames {
        set level [value_at $table $name $time]
        if {$level > 0.8 * $supply} {
            incr code $weight
        } elseif {$level >= 0.2 * $supply} {
            error "bit $name is at [format %.3f $level] V at [format %.4g $time] s, neither 0 nor 1"
        }
        set weight [expr {$weight * 2}]
    }
    return $code
}

# Ideal code of a differential input, offset binary, clipped to the range.
proc ::adc::ideal_code {input} {
    variable lsb
    variable bits
    set top [expr {(1 << $bits) - 1}]
    set code [expr {int(floor($input / $lsb)) + (1 << ($bits - 1))}]
    return [expr {min($top, max(0, $code))}]
}

# Samples of a converter run: the input at each sampling edge and the code read
# latency edges later. Returns a list of {input code} pairs.
proc ::adc::samples {table edges inputName bitNames supply latency {first 0}} {
    set pairs {}
    for {set k $first} {$k + $latency < [llength $edges]} {incr k} {
        set input [value_at $table $inputName [lindex $edges $k]]
        set code [code_at $table $bitNames $supply [lindex $edges [expr {$k + $latency}]]]
        lappend pairs [list $input $code]
    }
    return $pairs
}

# Largest code error against the ideal code of each sampled input.
proc ::adc::code_error {pairs} {
    if {[llength $pairs] == 0} {
        error "no samples to judge"
    }
    set worst 0
    foreach pair $pairs {
        lassign $pair input code
        set worst [expr {max($worst, abs($code - [ideal_code $input]))}]
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Linearity from a ramp
# ------------------------------------------------------------------------------

# Transition level of code k: the input between the n-th and (n+1)-th sorted
# sample, where n samples gave a code below k. Unlike a first-crossing search,
# this takes a code that flickers on a flat ramp step at its average.
proc ::adc::transitions {pairs} {
    variable bits
    set count [expr {1 << $bits}]
    set inputs [lsort -real [lmap pair $pairs {lindex $pair 0}]]
    set total [llength $inputs]
    set levels [dict create]
    for {set k 1} {$k < $count} {incr k} {
        set below 0
        foreach pair $pairs {
            if {[lindex $pair 1] < $k} {
                incr below
            }
        }
        if {$below == 0 || $below == $total} {
            continue
        }
        set level [expr {([lindex $inputs [expr {$below - 1}]] + [lindex $inputs $below]) / 2.0}]
        dict set levels $k $level
    }
    return $levels
}

# Largest INL in LSB, endpoint fit through the first and last transitions.
proc ::adc::inl {pairs} {
    variable bits
    set last [expr {(1 << $bits) - 1}]
    set levels [transitions $pairs]
    if {![dict exists $levels 1] || ![dict exists $levels $last]} {
        error "the ramp does not reach both end transitions, so no endpoint fit"
    }
    set low [dict get $levels 1]
    set high [dict get $levels $last]
    set step [expr {($high - $low) / double($last - 1)}]
    if {$step <= 0} {
        error "end transitions are reversed"
    }
    set worst 0.0
    dict for {k level} $levels {
        set deviation [expr {($level - $low) / $step - ($k - 1)}]
        set worst [expr {max($worst, abs($deviation))}]
    }
    return $worst
}

# Codes never produced in the record.
proc ::adc::missing_codes {pairs} {
    variable bits
    set seen [dict create]
    foreach pair $pairs {
        dict set seen [lindex $pair 1] 1
    }
    set missing 0
    for {set k 0} {$k < (1 << $bits)} {incr k} {
        if {![dict exists $seen $k]} {
            incr missing
        }
    }
    return $missing
}

# Splits alternating samples into the two paths: {even odd}.
proc ::adc::by_path {pairs} {
    set even {}
    set odd {}
    set index 0
    foreach pair $pairs {
        if {$index % 2 == 0} {
            lappend even $pair
        } else {
            lappend odd $pair
        }
        incr index
    }
    return [list $even $odd]
}

# ------------------------------------------------------------------------------
# Wake-up and settling
# ------------------------------------------------------------------------------

# Time from release to the read edge after which every code lies within
# tolerance of the expected code. Fails if the last code is still off.
proc ::adc::wake_time {reads expected release tolerance} {
    if {[llength $reads] == 0} {
        error "no codes read after release"
    }
    set settled ""
    foreach read $reads {
        lassign $read time code
        if {$time < $release} {
            continue
        }
        if {abs($code - $expected) <= $tolerance} {
            if {$settled eq ""} {
                set settled $time
            }
        } else {
            set settled ""
        }
    }
    if {$settled eq ""} {
        return ""
    }
    return [expr {$settled - $release}]
}

# Residue error of one amplification in percent of full scale, against
# 2 Vin - (d - 1) Vref. Without d, d comes from ideal thresholds at +-Vref/4.
proc ::adc::residue_error_pct {input residue reference {d ""}} {
    variable fullscale
    if {$d eq ""} {
        set quarter [expr {$reference / 4.0}]
        if {$input > $quarter} {
            set d 2
        } elseif {$input < -$quarter} {
            set d 0
        } else {
            set d 1
        }
    } elseif {$d ni {0 1 2}} {
        error "decision $d is not 0, 1 or 2"
    }
    set ideal [expr {2.0 * $input - ($d - 1) * $reference}]
    return [expr {100.0 * abs($residue - $ideal) / $fullscale}]
}

# Least-squares lag of held samples behind their source: each sample is a
# list {source held slope}, and source - held = lag * slope + offset.
# Returns {lag offset}.
proc ::adc::lag_fit {samples} {
    set n [llength $samples]
    if {$n < 3} {
        error "a lag needs at least three samples, got $n"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach sample $samples {
        lassign $sample source held slope
        set y [expr {$source - $held}]
        set sx [expr {$sx + $slope}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $slope * $slope}]
        set sxy [expr {$sxy + $slope * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det <= 1e-12 * $n * $sxx || $sxx == 0.0} {
        error "the samples' slopes do not vary, so lag and offset cannot be told apart"
    }
    set lag [expr {($n * $sxy - $sx * $sy) / $det}]
    set offset [expr {($sy - $lag * $sx) / $n}]
    return [list $lag $offset]
}

proc ::adc::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Offset and gain from the end transitions
# ------------------------------------------------------------------------------

# First and last code transitions T1 and T63 of a ramp record: {low high}.
proc ::adc::end_transitions {pairs} {
    variable bits
    set last [expr {(1 << $bits) - 1}]
    set levels [transitions $pairs]
    if {![dict exists $levels 1] || ![dict exists $levels $last]} {
        error "the ramp does not reach both end transitions"
    }
    return [list [dict get $levels 1] [dict get $levels $last]]
}

# Errors of T1 and T63 in LSB against their ideal levels, one LSB inside
# each end of full scale: {low high}.
proc ::adc::end_errors {low high} {
    variable lsb
    variable fullscale
    set ideal [expr {$fullscale / 2 - $lsb}]
    return [list [expr {($low + $ideal) / $lsb}] [expr {($high - $ideal) / $lsb}]]
}
