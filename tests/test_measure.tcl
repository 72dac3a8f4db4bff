# ------------------------------------------------------------------------------
# test_measure.tcl  -  Known-answer tests of the measurement code
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl adc_measure.tcl]

# ------------------------------------------------------------------------------
# Synthetic converter records
# ------------------------------------------------------------------------------

# Rows of a record with a 10 ns clock rising at k*10 + 1 ns, the input held
# over each edge, and the code read at edge j equal to codes(j).
proc record {inputs codes {supply 1.8}} {
    set rows {}
    set period 10e-9
    foreach input $inputs code $codes k [lsearch -all $inputs *] {
        set base [expr {$k * $period}]
        set bits {}
        for {set b 0} {$b < 6} {incr b} {
            lappend bits [expr {($code >> $b) & 1 ? $supply : 0.0}]
        }
        foreach {offset clock} {0 0.0 0.9e-9 0.0 1.1e-9 1.8 6.0e-9 1.8 6.2e-9 0.0} {
            lappend rows [list [expr {$base + $offset}] $clock $input {*}$bits]
        }
    }
    return [dict create names {time clk vin d0 d1 d2 d3 d4 d5} rows $rows]
}

proc write_record {path table} {
    set channel [open $path w]
    puts $channel " [join [dict get $table names] {  }]"
    foreach row [dict get $table rows] {
        puts $channel " [join [lmap value $row {format %.7e $value}] {  }]"
    }
    close $channel
}

# Inputs of a half-LSB ramp over the full scale, each held for two samples.
proc ramp_inputs {} {
    set inputs {}
    for {set i 0} {$i < 128} {incr i} {
        set level [expr {-0.6 + ($i + 0.5) * $adc::lsb / 2}]
        lappend inputs $level $level
    }
    return $inputs
}

proc pairs_of {inputs transfer} {
    lmap input $inputs {list $input [{*}$transfer $input]}
}

proc shifted {k shift input} {
    set code [adc::ideal_code $input]
    set edge [expr {-0.6 + $k * $adc::lsb}]
    if {$code == $k && $input < $edge + $shift * $adc::lsb} {
        return [expr {$k - 1}]
    }
    return $code
}

proc scaled {gain input} {
    adc::ideal_code [expr {$input * $gain}]
}

# ------------------------------------------------------------------------------
# Ideal code
# ------------------------------------------------------------------------------

test ideal-zero "mid-scale input gives code 32" -body {
    adc::ideal_code 0.001
} -result 32

test ideal-scale "two LSB above mid-scale is code 34" -body {
    adc::ideal_code [expr {2.5 * $adc::lsb}]
} -result 34

test ideal-sign "a negative input lies below mid-scale" -body {
    adc::ideal_code [expr {-1.5 * $adc::lsb}]
} -result 30

test ideal-clip "inputs beyond full scale clip to 0 and 63" -body {
    list [adc::ideal_code -0.7] [adc::ideal_code 0.7] [adc::ideal_code -0.599] [adc::ideal_code 0.599]
} -result {0 63 0 63}

# ------------------------------------------------------------------------------
# Waveform reading
# ------------------------------------------------------------------------------

test crossings-rise-fall "rising and falling clock edges are told apart" -body {
    set table [record {0 0} {0 0}]
    set rise [adc::crossings $table clk 0.9 rise]
    set fall [adc::crossings $table clk 0.9 fall]
    list [lmap t $rise {format %.2f [expr {$t * 1e9}]}] [lmap t $fall {format %.2f [expr {$t * 1e9}]}]
} -result {{1.00 11.00} {6.10 16.10}}

test code-bit-order "bit d0 is the least significant" -body {
    set table [record {0 0} {1 32}]
    set edges [adc::crossings $table clk 0.9 rise]
    list [adc::code_at $table {d0 d1 d2 d3 d4 d5} 1.8 [lindex $edges 0]] \
         [adc::code_at $table {d0 d1 d2 d3 d4 d5} 1.8 [lindex $edges 1]]
} -result {1 32}

test code-mid-level "a bit caught between levels fails" -body {
    set table [record {0 0} {0 1}]
    adc::code_at $table {d0 d1 d2 d3 d4 d5} 1.8 8e-9
} -returnCodes error -match glob -result {bit d0 is at*neither 0 nor 1}

test read-garbled "a field that is no number fails" -body {
    adc::read_table [file join $root tests cases garbled_wave.txt]
} -returnCodes error -match glob -result {*no number: nan}

test read-truncated "a short line fails" -body {
    adc::read_table [file join $root tests cases truncated_wave.txt]
} -returnCodes error -match glob -result {*has 5 fields, expected 9}

test read-missing "a missing file fails" -body {
    adc::read_table [file join $root tests cases no_such_wave.txt]
} -returnCodes error -match glob -result {no waveform file*}

test column-missing "a missing column fails" -body {
    adc::column_index [record {0} {0}] vout
} -returnCodes error -result {no column vout in the waveform table}

# ------------------------------------------------------------------------------
# Code error
# ------------------------------------------------------------------------------

test samples-latency "codes are paired with the input sampled latency edges earlier" -body {
    set inputs {0.3 -0.3 0.1 0.0 0.0}
    set codes {0 0 48 15 37}
    set table [record $inputs $codes]
    set edges [adc::crossings $table clk 0.9 rise]
    adc::samples $table $edges vin {d0 d1 d2 d3 d4 d5} 1.8 2
} -result {{0.3 48} {-0.3 15} {0.1 37}}

test code-error-known "the largest error is found whatever its position" -body {
    list [adc::code_error {{0.001 32} {0.001 34} {0.001 31}}] \
         [adc::code_error {{0.001 31} {0.001 32} {0.001 34}}]
} -result {2 2}

test code-error-empty "no samples fails" -body {
    adc::code_error {}
} -returnCodes error -result {no samples to judge}

# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

test inl-ideal "an ideal converter has no INL and no missing code" -body {
    set pairs [pairs_of [ramp_inputs] adc::ideal_code]
    list [format %.3f [adc::inl $pairs]] [adc::missing_codes $pairs]
} -result {0.000 0}

test inl-half "one transition moved by half an LSB gives 0.5 LSB" -body {
    format %.3f [adc::inl [pairs_of [ramp_inputs] {shifted 40 0.5}]]
} -result 0.500

test inl-gain "an endpoint fit removes a gain error" -body {
    set inputs {}
    for {set i 0} {$i < 1200} {incr i} {
        lappend inputs [expr {-0.6 + ($i + 0.5) * 1.2 / 1200}]
    }
    expr {[adc::inl [pairs_of $inputs {scaled 1.05}]] < 0.1}
} -result 1

test inl-no-end "a ramp that misses an end transition fails" -body {
    set inputs [lrange [ramp_inputs] 8 end]
    adc::inl [pairs_of $inputs adc::ideal_code]
} -returnCodes error -match glob -result {*both end transitions*}

test missing-one "a code swallowed by its neighbour is missing" -body {
    adc::missing_codes [pairs_of [ramp_inputs] {shifted 41 1.2}]
} -result 1

test missing-per-path "a code missing in one path is found when the paths are split" -body {
    set merged {}
    set index 0
    foreach input [ramp_inputs] {
        if {$index % 2 == 0} {
            set code [shifted 41 1.2 $input]
        } else {
            set code [adc::ideal_code $input]
        }
        lappend merged [list $input $code]
        incr index
    }
    lassign [adc::by_path $merged] even odd
    list [adc::missing_codes $merged] [adc::missing_codes $even] [adc::missing_codes $odd]
} -result {0 1 0}

# ------------------------------------------------------------------------------
# Worst, wake-up and residue
# ------------------------------------------------------------------------------

test worst-orders "the worst is the largest in any order" -body {
    list [adc::worst {1 3 2}] [adc::worst {3 1 2}] [adc::worst {2 1 3}] [adc::worst {-1 -3}]
} -result {3 3 3 -1}

test worst-empty "nothing to judge fails" -body {
    adc::worst {}
} -returnCodes error -result {no values to take the worst of}

test wake-settle "wake-up ends at the first code of the final good run" -body {
    set reads {{1e-7 0} {2e-7 20} {3e-7 31} {4e-7 40} {5e-7 32} {6e-7 33} {7e-7 32}}
    format %.1f [expr {1e9 * [adc::wake_time $reads 32 0.5e-7 1]}]
} -result 450.0

test wake-never "codes that never settle give no time" -body {
    adc::wake_time {{1e-7 0} {2e-7 32} {3e-7 10}} 32 0 1
} -result {}

test residue-ideal "an exact residue has no error in any segment" -body {
    lmap case {{0.29 -0.02} {0.10 0.20} {-0.29 0.02}} {
        format %.3f [adc::residue_error_pct {*}$case 0.6]
    }
} -result {0.000 0.000 0.000}

test residue-scale "6 mV off is 0.5 % of full scale" -body {
    list [format %.3f [adc::residue_error_pct 0.59 0.586 0.6]] \
         [format %.3f [adc::residue_error_pct -0.59 -0.586 0.6]]
} -result {0.500 0.500}

# ------------------------------------------------------------------------------
# Bench post-processing
# ------------------------------------------------------------------------------

proc run_post {mode directory args} {
    set script [file join $::root tcl post.tcl]
    set status [catch {exec env SIGNOFF_VDD=1.8 [info nameofexecutable] $script $mode -dir $directory {*}$args 2>@1} output]
    return [list $status $output]
}

test post-convert "the convert figures come from the waveform" -setup {
    set directory [makeDirectory convert_case]
    set inputs {0.0 0.0 0.3 0.3 -0.3 -0.3 0.0 0.0 0.0 0.0}
    set codes  {0 0 32 32 48 49 16 16 32 32}
    write_record [file join $directory convert.txt] [record $inputs $codes]
} -body {
    lassign [run_post convert $directory -latency 2] status output
    list $status [regexp -inline -line {^code_error_lsb = .*$} $output] [regexp -inline -line {^samples = .*$} $output]
} -cleanup {
    removeDirectory convert_case
} -result {0 {{code_error_lsb = 1}} {{samples = 8}}}

test post-garbled "a garbled waveform fails the bench" -setup {
    set directory [makeDirectory garbled_case]
    file copy [file join $root tests cases garbled_wave.txt] [file join $directory convert.txt]
} -body {
    lindex [run_post convert $directory] 0
} -cleanup {
    removeDirectory garbled_case
} -result 1

test post-missing "a missing waveform fails the bench" -setup {
    set directory [makeDirectory empty_case]
} -body {
    lindex [run_post ramp $directory] 0
} -cleanup {
    removeDirectory empty_case
} -result 1

test post-ramp "ramp figures are the worse path" -setup {
    set directory [makeDirectory ramp_case]
    set inputs [ramp_inputs]
    set codes {0 0}
    set index 0
    foreach input $inputs {
        lappend codes [expr {$index % 2 == 0 ? [shifted 41 1.2 $input] : [adc::ideal_code $input]}]
        incr index
    }
    write_record [file join $directory ramp.txt] [record [concat $inputs {0 0}] $codes]
} -body {
    lassign [run_post ramp $directory -latency 2] status output
    list $status [regexp -inline -line {^missing_codes = .*$} $output] [regexp -inline -line {^missing_codes_odd = .*$} $output]
} -cleanup {
    removeDirectory ramp_case
} -result {0 {{missing_codes = 1}} {{missing_codes_odd = 0}}}

# ------------------------------------------------------------------------------
# Segmented ramp
# ------------------------------------------------------------------------------

# Ideal transfer with T1 and T63 moved up by the given fractions of an LSB
proc moved_ends {low high input} {
    set code [adc::ideal_code $input]
    set position [expr {($input + 0.6) / $adc::lsb}]
    if {$code == 1 && $position < 1 + $low} {
        return 0
    }
    if {$code == 63 && $position < 63 + $high} {
        return 62
    }
    return $code
}

# One segment folder as ramp_segments.tcl leaves it: steps first - lead to
# last, the deck's four edges before the first step, and latency edges after.
proc write_segment {directory name origin increment first last lead latency transfer} {
    set inputs {}
    for {set k 0} {$k < 4} {incr k} {
        lappend inputs [expr {$origin + ($first - $lead) * $increment}]
    }
    for {set step [expr {$first - $lead}]} {$step <= $last} {incr step} {
        set level [expr {$origin + $step * $increment}]
        lappend inputs $level $level
    }
    for {set k 0} {$k < $latency} {incr k} {
        lappend inputs [lindex $inputs end]
    }
    set codes {}
    for {set k 0} {$k < [llength $inputs]} {incr k} {
        set source [expr {$k < $latency ? [lindex $inputs 0] : [lindex $inputs [expr {$k - $latency}]]}]
        lappend codes [{*}$transfer $source]
    }
    file mkdir [file join $directory $name]
    write_record [file join $directory $name ramp.txt] [record $inputs $codes]
    return [list $name $origin $increment $first $last $lead]
}

proc segmented_ramp {directory transfer} {
    set lsb $adc::lsb
    set rows {}
    lappend rows [write_segment $directory coarse_1 [expr {-0.6 + $lsb / 4}] [expr {$lsb / 2}] 0 63 2 2 $transfer]
    lappend rows [write_segment $directory coarse_2 [expr {-0.6 + $lsb / 4}] [expr {$lsb / 2}] 64 127 2 2 $transfer]
    lappend rows [write_segment $directory fine_low [expr {-0.6 + 0.3125 * $lsb}] [expr {$lsb / 8}] 0 11 2 2 $transfer]
    lappend rows [write_segment $directory fine_high [expr {-0.6 + 62.3125 * $lsb}] [expr {$lsb / 8}] 0 11 2 2 $transfer]
    set channel [open [file join $directory segments.txt] w]
    puts $channel [join $rows "\n"]
    close $channel
}

# Figures of a post output, rounded to 1e-4 against the rounding of the
# record's text
proc rounded {output pattern} {
    set result {}
    foreach {- name value} [regexp -all -inline -line "^($pattern) = (\\S+)\$" $output] {
        lappend result $name [format %.4f [expr {round($value * 1e4) / 1e4}]]
    }
    return $result
}

test end-errors "end transitions in LSB against their ideal levels" -body {
    lmap value [adc::end_errors -0.571875 0.6] {format %.3f $value}
} -result {0.500 1.000}

test post-ramp-segments "a segmented ramp is joined and its ends are found to 1/8 LSB" -setup {
    set directory [makeDirectory segment_case]
    segmented_ramp $directory {moved_ends 0 0}
} -body {
    lassign [run_post ramp $directory -latency 2] status output
    list $status [rounded $output {overlap\w*|samples|missing_codes|inl_lsb|end_transition_lsb|offset_lsb|gain_error_lsb}]
} -cleanup {
    removeDirectory segment_case
} -result {0 {overlap_samples 2.0000 overlap_code_errors 0.0000 samples 304.0000 missing_codes 0.0000 inl_lsb 0.0000 offset_lsb 0.0000 gain_error_lsb 0.0000 end_transition_lsb 0.0000}}

test post-ramp-ends "moved end transitions give offset and gain error" -setup {
    set directory [makeDirectory segment_ends_case]
    segmented_ramp $directory {moved_ends 0.5 0.375}
} -body {
    lassign [run_post ramp $directory -latency 2] status output
    list $status [rounded $output {t1_mv|t63_mv|end_transition_lsb|offset_lsb|gain_error_lsb}]
} -cleanup {
    removeDirectory segment_ends_case
} -result {0 {t1_mv -571.9000 t63_mv 588.3000 offset_lsb 0.4375 gain_error_lsb -0.1250 end_transition_lsb 0.5000}}

# Record with a pd column: PD high for edges below 2 and from 8 to 9.
proc wake_record {codes} {
    set table [record [lrepeat [llength $codes] [expr {11.5 * $adc::lsb}]] $codes]
    set rows {}
    foreach row [dict get $table rows] {
        set edge [expr {int(floor(([lindex $row 0] - 0.5e-9) / 10e-9))}]
        set high [expr {$edge < 2 || ($edge >= 8 && $edge < 10)}]
        lappend rows [linsert $row 3 [expr {$high ? 1.8 : 0.0}]]
    }
    dict set table names {time clk vin pd d0 d1 d2 d3 d4 d5}
    dict set table rows $rows
    return $table
}

test post-wake "each release is timed to its own settled codes" -setup {
    set directory [makeDirectory wake_case]
    write_record [file join $directory wake.txt] [wake_record {0 0 5 43 44 43 43 43 0 0 20 30 43 42 43 43}]
} -body {
    lassign [run_post wake $directory] status output
    list $status [regexp -all -inline -line {^(wakeup_\w+|pd_code|expected_code) = .*$} $output]
} -cleanup {
    removeDirectory wake_case
} -result {0 {{wakeup_low_us = 0.01055} wakeup_low_us {wakeup_high_us = 0.02055} wakeup_high_us {expected_code = 43} expected_code {pd_code = 0} pd_code {wakeup_us = 0.02055} wakeup_us}}

test post-wake-stale "a code read while PD is high is reported" -setup {
    set directory [makeDirectory wake_stale_case]
    write_record [file join $directory wake.txt] [wake_record {0 0 43 43 43 43 43 43 43 0 43 43 43 43 43 43}]
} -body {
    lassign [run_post wake $directory] status output
    list $status [regexp -inline -line {^pd_code = .*$} $output]
} -cleanup {
    removeDirectory wake_stale_case
} -result {0 {{pd_code = 43}}}

# ------------------------------------------------------------------------------
# Signs and worst-of picks
# ------------------------------------------------------------------------------

# Transition k moved down by shift LSB: code k appears early.
proc early {k shift input} {
    set code [adc::ideal_code $input]
    set edge [expr {-0.6 + $k * $adc::lsb}]
    if {$code == $k - 1 && $input >= $edge - $shift * $adc::lsb} {
        return $k
    }
    return $code
}

# Transition a moved by shiftA and transition b by shiftB, in LSB
proc two_moves {a shiftA b shiftB input} {
    foreach k [list $a $b] shift [list $shiftA $shiftB] {
        if {$shift > 0} {
            set code [shifted $k $shift $input]
        } else {
            set code [early $k [expr {-$shift}] $input]
        }
        if {$code != [adc::ideal_code $input]} {
            return $code
        }
    }
    return [adc::ideal_code $input]
}

test code-error-below "a code below the ideal one counts by its size, worse first or last" -body {
    list [adc::code_error {{0.001 29} {0.001 33}}] \
         [adc::code_error {{0.001 33} {0.001 29}}]
} -result {3 3}

test inl-below "a transition moved down counts by its size, worse first or last" -body {
    list [format %.3f [adc::inl [pairs_of [ramp_inputs] {two_moves 20 -0.5 40 0.25}]]] \
         [format %.3f [adc::inl [pairs_of [ramp_inputs] {two_moves 20 0.25 40 -0.5}]]]
} -result {0.500 0.500}

test wake-two-off "a code 2 LSB off is not settled" -body {
    set reads {{1e-7 0} {2e-7 30} {3e-7 34} {4e-7 32} {5e-7 33} {6e-7 32}}
    format %.1f [expr {1e9 * [adc::wake_time $reads 32 0 1]}]
} -result 400.0

# Ramp record whose two paths have the given transfer functions
proc path_ramp {even odd} {
    set codes {0 0}
    set index 0
    set inputs [ramp_inputs]
    foreach input $inputs {
        lappend codes [{*}[expr {$index % 2 == 0 ? $even : $odd}] $input]
        incr index
    }
    return [record [concat $inputs {0 0}] $codes]
}

test post-ramp-odd "a code missing on the odd path alone is found" -setup {
    set directory [makeDirectory ramp_odd_case]
    write_record [file join $directory ramp.txt] [path_ramp adc::ideal_code {shifted 41 1.2}]
} -body {
    lassign [run_post ramp $directory -latency 2] status output
    list $status [regexp -inline -line {^missing_codes = .*$} $output]
} -cleanup {
    removeDirectory ramp_odd_case
} -result {0 {{missing_codes = 1}}}

test post-ramp-inl "the INL figure is the worse path, either path" -setup {
    set first [makeDirectory ramp_inl_even]
    set second [makeDirectory ramp_inl_odd]
    write_record [file join $first ramp.txt] [path_ramp {shifted 30 1.0} {shifted 30 0.5}]
    write_record [file join $second ramp.txt] [path_ramp {shifted 30 0.5} {shifted 30 1.0}]
} -body {
    lmap directory [list $first $second] {
        lassign [run_post ramp $directory -latency 2] status output
        list $status [regexp -inline -line {^inl_lsb = .*$} $output]
    }
} -cleanup {
    removeDirectory ramp_inl_even
    removeDirectory ramp_inl_odd
} -result {{0 {{inl_lsb = 1}}} {0 {{inl_lsb = 1}}}}

# Figures of the wake post-processing on a record of the given codes, with
# the lines that match a pattern; the record's folder is removed again.
proc wake_post {name codes pattern} {
    set directory [makeDirectory $name]
    write_record [file join $directory wake.txt] [wake_record $codes]
    lassign [run_post wake $directory] status output
    removeDirectory $name
    return [list $status [regexp -all -inline -line $pattern $output]]
}

test post-wake-worse-first "the wake figure is the slower release when it comes first" -body {
    wake_post wake_first_case {0 0 0 0 5 43 43 43 0 0 43 43 43 43 43 43} {^wakeup_us = .*$}
} -result {0 {{wakeup_us = 0.03055}}}

test post-wake-tolerance "codes 2 LSB off delay the wake figure" -body {
    wake_post wake_tolerance_case {0 0 41 45 41 43 43 43 0 0 43 43 43 43 43 43} {^wakeup_low_us = .*$}
} -result {0 {{wakeup_low_us = 0.03055}}}

test post-wake-never "a release that never settles fails and prints no wake figure" -body {
    wake_post wake_never_case {0 0 20 30 43 43 30 20 0 0 43 43 43 43 43 43} {^wakeup(?:_low)?_us = .*$}
} -result {1 {}}

test post-wake-offset "codes settled 2 LSB off the input's code never wake" -body {
    lindex [wake_post wake_offset_case {0 0 45 45 45 45 45 45 0 0 45 45 45 45 45 45} {^wakeup_us = .*$}] 0
} -result 1

test post-wake-wrong "wrong codes after each release are counted, zeros are not" -body {
    wake_post wake_wrong_case {0 0 0 4 43 43 43 43 0 0 19 8 0 43 43 43} {^wrong_codes\w* = .*$}
} -result {0 {{wrong_codes_low = 1} {wrong_codes_high = 2} {wrong_codes = 3}}}

# ------------------------------------------------------------------------------
# Residue bench
# ------------------------------------------------------------------------------

# Residue record: one row every 50 ps, a 10 ns clock rising at k*10 + 1 ns.
# Path A samples in the periods after odd edges and amplifies after even
# ones, path B the reverse. Each sample is {source slope held d residue}:
# the source at its early-phase fall (edge + 0.1 ns), its slope in V/s, the
# held voltage, the decision and the residue at the end of amplification.
# Stage 2 holds each residue less kick, from its own early-phase fall.
proc residue_record {samples {kick 0.0}} {
    set period 10e-9
    set count [llength $samples]
    set rows {}
    for {set n 0} {$n <= ($count * $period + 4e-9) / 50e-12} {incr n} {
        set t [expr {$n * 50e-12}]
        set k [expr {int(floor(($t - 1e-9) / $period))}]
        set nearest [expr {int(round(($t - 1e-9) / $period))}]
        set clk [expr {$k >= 0 && $t - 1e-9 - $k * $period < 5e-9 ? 1.8 : 0.0}]

        # Phases: high from edge j + 0.6 ns to edge j + 1 plus 0.3 ns (late)
        # or 0.1 ns (early), with 0.1 ns ramps centred on those times
        set phases {}
        foreach parity {1 0} {
            foreach tail {0.3e-9 0.1e-9} {
                set value 0.0
                foreach j [list [expr {$k - 1}] $k [expr {$k + 1}]] {
                    if {($j % 2 + 2) % 2 != $parity} {
                        continue
                    }
                    set rise [expr {1e-9 + $j * $period + 0.6e-9}]
                    set fall [expr {1e-9 + ($j + 1) * $period + $tail}]
                    set up [expr {min(1.0, max(0.0, ($t - $rise) / 0.1e-9 + 0.5))}]
                    set down [expr {min(1.0, max(0.0, ($fall - $t) / 0.1e-9 + 0.5))}]
                    set value [expr {max($value, 1.8 * $up * $down)}]
                }
                lappend phases $value
            }
        }
        lassign $phases p1h p1eh p2h p2eh

        set clamp [expr {min(max($nearest, 0), $count - 1)}]
        lassign [lindex $samples $clamp] source slope
        set vin [expr {$source + $slope * ($t - (1e-9 + $nearest * $period + 0.1e-9))}]
        set even [expr {2 * int(round(($t - 1e-9) / (2 * $period)))}]
        set odd [expr {2 * int(round(($t - 1e-9 - $period) / (2 * $period))) + 1}]
        set helda [lindex $samples [expr {min(max($even, 0), $count - 1)}] 2]
        set heldb [lindex $samples [expr {min(max($odd, 0), $count - 1)}] 2]
        set decided [expr {int(floor(($t - 2e-9) / $period))}]
        set d [lindex $samples [expr {min(max($decided, 0), $count - 1)}] 3]
        set amplified [expr {int(floor(($t - 3e-9) / $period))}]
        set residue [lindex $samples [expr {min(max($amplified, 0), $count - 1)}] 4]
        set dh [expr {$d == 2 ? 1.8 : 0.0}]
        set dl [expr {$d >= 1 ? 1.8 : 0.0}]
        set held2 [expr {$residue - $kick}]
        lappend rows [list $t $clk $vin $residue $helda $heldb $p1h $p2h $p1eh $p2eh $dh $dl \
            $held2 $held2 [expr {1.8 - $p1eh}] [expr {1.8 - $p2eh}]]
    }
    return [dict create names {time clk vin res helda heldb p1h p2h p1eh p2eh dh dl held2a held2b p1ebr p2ebr} rows $rows]
}

# Samples with a lag per path and residue errors in volts. Path A takes the
# even samples. The last one lies above +Vref/4 and was decided as d = 1.
proc residue_samples {lagA lagB errorA errorB} {
    set samples {}
    set index 0
    foreach {source slope d} {
        0.59 0 2   -0.59 0 0   0.12 0 1   -0.12 0 1
        0.1 1e8 1  -0.1 -1e8 1 0.3 -1e8 2 -0.3 1e8 0
        0.05 5e7 1 0.16 0 1
    } {
        set path [expr {$index % 2 == 0 ? "A" : "B"}]
        set held [expr {$source - [set lag$path] * $slope}]
        set residue [expr {2 * $held - ($d - 1) * 0.6 + ($index == 6 || $index == 7 ? [set error$path] : 0.0)}]
        lappend samples [list $source $slope $held $d $residue]
        incr index
    }
    return $samples
}

test post-residue "residue errors, lags and decisions come from the held charge" -setup {
    set directory [makeDirectory residue_case]
    write_record [file join $directory residue.txt] [residue_record [residue_samples 50e-12 20e-12 0.003 -0.0012]]
} -body {
    lassign [run_post residue $directory] status output
    list $status [regexp -all -inline -line {^(?:settling|lag|decision)\w* = .*$} $output]
} -cleanup {
    removeDirectory residue_case
} -result {0 {{settling_a_pct = 0.25} {lag_a_ps = 50} {settling_b_pct = 0.1} {lag_b_ps = 20} {lag_mismatch_ps = 30} {decision_errors = 0}}}

test post-residue-worse-path "the settling figure of each path is its own worst" -setup {
    set directory [makeDirectory residue_swap_case]
    write_record [file join $directory residue.txt] [residue_record [residue_samples 20e-12 50e-12 -0.0012 0.003]]
} -body {
    lassign [run_post residue $directory] status output
    list $status [regexp -all -inline -line {^(settling_\w+|lag_mismatch_ps) = .*$} $output]
} -cleanup {
    removeDirectory residue_swap_case
} -result {0 {{settling_a_pct = 0.1} settling_a_pct {settling_b_pct = 0.25} settling_b_pct {lag_mismatch_ps = 30} lag_mismatch_ps}}

test post-residue-decision "a decision outside the redundancy is counted" -setup {
    set directory [makeDirectory residue_decision_case]
    set samples [residue_samples 0 0 0 0]
    lset samples 0 3 0
    lset samples 0 4 [expr {2 * 0.59 + 0.6}]
    write_record [file join $directory residue.txt] [residue_record $samples]
} -body {
    lassign [run_post residue $directory] status output
    list $status [regexp -inline -line {^decision_errors = .*$} $output]
} -cleanup {
    removeDirectory residue_decision_case
} -result {0 {{decision_errors = 1}}}

test post-residue-held "settling is judged on the voltage stage 2 holds" -setup {
    set directory [makeDirectory residue_held_case]
    write_record [file join $directory residue.txt] [residue_record [residue_samples 0 0 0 0] 0.006]
} -body {
    lassign [run_post residue $directory] status output
    list $status [regexp -all -inline -line {^(?:output_)?settling_\w* = .*$} $output]
} -cleanup {
    removeDirectory residue_held_case
} -result {0 {{settling_a_pct = 0.5} {output_settling_a_pct = 0} {settling_b_pct = 0.5} {output_settling_b_pct = 0}}}

test post-residue-missing-phase "a record without the early phases fails" -setup {
    set directory [makeDirectory residue_phase_case]
    set table [residue_record [residue_samples 0 0 0 0]]
    set rows [lmap row [dict get $table rows] {lreplace $row 8 8 0.0}]
    dict set table rows $rows
    write_record [file join $directory residue.txt] $table
} -body {
    lindex [run_post residue $directory] 0
} -cleanup {
    removeDirectory residue_phase_case
} -result 1

test lag-fit-known "lag and offset are told apart" -body {
    lassign [adc::lag_fit {{0.1 0.1 0} {0.2 0.195 1e8} {-0.2 -0.195 -1e8} {0.3 0.3005 -1e7}}] lag offset
    list [format %.1f [expr {$lag * 1e12}]] [format %.2f [expr {$offset * 1e3}]]
} -result {50.0 0.00}

test lag-fit-flat "equal slopes cannot give a lag" -body {
    adc::lag_fit {{0.1 0.1 1e8} {0.2 0.2 1e8} {0.3 0.3 1e8}}
} -returnCodes error -match glob -result {*cannot be told apart*}

test residue-decision-given "a given decision replaces the ideal one" -body {
    list [format %.3f [adc::residue_error_pct 0.16 -0.28 0.6 2]] \
         [format %.3f [adc::residue_error_pct 0.16 0.32 0.6 1]] \
         [format %.3f [adc::residue_error_pct 0.16 0.32 0.6]]
} -result {0.000 0.000 50.000}
