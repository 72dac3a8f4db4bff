# ------------------------------------------------------------------------------
# results_table.tcl  -  README results table from a sign-off run
# ------------------------------------------------------------------------------

# Reads the rows of a limits file and the values.csv of a whole sign-off run,
# and writes one Markdown table row per limit row: its limit, its figure at
# each corner, where the figure comes from, and whether it is met. The source
# is the netlist column of values.csv (schematic or extracted), or for a row
# without any value the kind that its about line names (model, logic). Rows
# without any value are listed as not built. Every value must be a number, or
# the script fails.

set limits [lindex $argv 0]
set values [lindex $argv 1]
if {$limits eq "" || $values eq ""} {
    puts stderr "usage: tclsh tcl/results_table.tcl LIMITS_TOML VALUES_CSV"
    exit 2
}
foreach path [list $limits $values] {
    if {![file exists $path]} {
        puts stderr "results_table: no file $path"
        exit 1
    }
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---- Limit rows ----------------------------------------------------------------
set rows {}
set text [read_file $limits]
set blocks [lrange [split [string map {"\[\[spec\]\]" "\x01"} $text] "\x01"] 1 end]
foreach block $blocks {
    set block [lindex [split [string map {"\[\[" "\x02"} $block] "\x02"] 0]
    set row [dict create name "" min "" max "" unit "" stretch 0 corners {tt ss ff} samples 0 about ""]
    foreach line [split $block "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            set value [string trim $value {"}]
            switch -- $key {
                name - min - max - unit - samples - about { dict set row $key $value }
                stretch { dict set row stretch [expr {$value eq "true"}] }
                corners { dict set row corners [regexp -all -inline {[a-z]+} $value] }
            }
        }
    }
    lappend rows $row
}

# ---- Values --------------------------------------------------------------------
set figures [dict create]
set sources [dict create]
set lines [split [string trim [read_file $values]] "\n"]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "results_table: $values does not start with the expected header"
    exit 1
}
foreach line [lrange $lines 1 end] {
    lassign [split $line ,] name where value unit netlist
    if {![string is double -strict $value]} {
        puts stderr "results_table: value '$value' of $name at $where is no number"
        exit 1
    }
    if {$netlist eq ""} {
        puts stderr "results_table: value of $name at $where names no netlist"
        exit 1
    }
    # Mismatch samples count at their corner, crossings are left out
    if {[string match "*=*" $where]} {
        continue
    }
    regexp {^(\w+) sample \d+$} $where -> where
    dict lappend figures $name.$where $value
    if {![dict exists $sources $name] || $netlist ni [dict get $sources $name]} {
        dict lappend sources $name $netlist
    }
}

# The value furthest beyond, or nearest to, the limit that binds
proc worst {row values} {
    set max [dict get $row max]
    set min [dict get $row min]
    if {$max ne "" && $min ne ""} {
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        return [expr {$max - $high < $low - $min ? $high : $low}]
    }
    if {$max ne ""} {
        return [tcl::mathfunc::max {*}$values]
    }
    return [tcl::mathfunc::min {*}$values]
}

proc met {row value} {
    set ok 1
    if {[dict get $row max] ne "" && $value > [dict get $row max]} { set ok 0 }
    if {[dict get $row min] ne "" && $value < [dict get $row min]} { set ok 0 }
    return $ok
}

puts "| Row | Limit | tt | ss | ff | From | Status |"
puts "|---|---|---|---|---|---|---|"
foreach row $rows {
    set name [dict get $row name]
    if {[dict get $row max] ne "" && [dict get $row min] ne ""} {
        set limit "[dict get $row min] to [dict get $row max]"
    } elseif {[dict get $row max] ne ""} {
        set limit "at most [dict get $row max]"
    } else {
        set limit "at least [dict get $row min]"
    }
    append limit " [dict get $row unit]"
    set cells {}
    set missed {}
    set any 0
    foreach corner {tt ss ff} {
        if {$corner ni [dict get $row corners] || ![dict exists $figures $name.$corner]} {
            lappend cells ""
            continue
        }
        set value [worst $row [dict get $figures $name.$corner]]
        set any 1
        lappend cells [format %.4g $value]
        if {![met $row $value]} {
            lappend missed $corner
        }
    }
    if {[dict exists $sources $name]} {
        set from [join [dict get $sources $name] ", "]
    } elseif {![regexp {^([a-z]+)} [dict get $row about] -> from]} {
        puts stderr "results_table: row $name has no value and no kind in its about line"
        exit 1
    }
    if {!$any} {
        set status "not built"
    } elseif {[llength $missed] == 0} {
        set status met
    } else {
        set status "missed at [join $missed {, }]"
    }
    if {[dict get $row stretch]} {
        set name "$name (stretch)"
    }
    if {[dict get $row samples] > 0} {
        set name "$name ([dict get $row samples] seeds)"
    }
    puts "| $name | $limit | [join $cells { | }] | $from | $status |"
}
