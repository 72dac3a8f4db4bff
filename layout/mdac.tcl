# ------------------------------------------------------------------------------
# mdac.tcl  -  Stage-1 core layout, Magic batch script
# ------------------------------------------------------------------------------

set out_gds [expr {[info exists env(MDAC_GDS)] ? $env(MDAC_GDS) : "build/layout/mdac.gds"}]

cellname rename (UNNAMED) mdac
load mdac
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# Cuts are painted after every wire, because a metal painted later over a
# contact in Magic can replace it.
set cuts {}

proc cut {type x y} { lappend ::cuts [list $type $x $y] }

proc draw_cut {type x y} {
    switch $type {
        via1 {
            rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        via2 {
            rect m2   [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            rect m3   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        via3 {
            rect m3   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
            rect m4   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        mcon {
            rect li   [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
            rect m1   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# One generated cell per device kind and size, placed by its origin
array set generated {}

proc place {generator params x y} {
    set key "$generator $params"
    if {![info exists ::generated($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$generator scratch {*}$params
        set ::generated($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    getcell $::generated($key) child 0 0 parent [grid $x]um [grid $y]um
    select clear
}

# ------------------------------------------------------------------------------
# Device kinds
# ------------------------------------------------------------------------------

# Generator, body, offset of the diffusion centre above the cell origin with
# the gate contact below, and gate to gate contact distance, as the kit's
# generator draws them without a guard ring. A flipped device has the offset
# negated.
array set kind {
    n   {sky130_fd_pr__nfet_01v8      VSS 0.155 0.275}
    nl  {sky130_fd_pr__nfet_01v8_lvt  VSS 0.155 0.275}
    p   {sky130_fd_pr__pfet_01v8      VDD 0.180 0.320}
    pl  {sky130_fd_pr__pfet_01v8_lvt  VDD 0.180 0.320}
}

set unit_cap {w 5 l 5}

# ------------------------------------------------------------------------------
# Opamp
# ------------------------------------------------------------------------------

# name   kind  W      L     nf  drain  gate   source
set opamp {
    MB1    pl  12     1     3   IBIAS  IBIAS  VDD
    MB2    pl  12     1     3   nbias  IBIAS  VDD
    MB3    n   4      0.5   1   nbias  nbias  VSS
    MB4    pl  12     1     3   ncas   IBIAS  VDD
    MB5    n   0.42   1     1   ncas   ncas   VSS
    MB6    n   4      0.5   1   pcas   nbias  VSS
    MB7    pl  1.5    0.5   1   pcas   pcas   VDD
    MB8    n   1.75   0.3   1   repd   s1p    VSS
    MB10   n   1.75   0.3   1   repd   s1n    VSS
    MB9    pl  3      0.35  1   repd   cmref  VDD
    MB11   pl  3      0.35  1   repd   cmref  VDD
    MC1    nl  2      1     1   cmd    repd   cmt
    MC2    nl  2      1     1   cmref  VCM    cmt
    MC3    pl  1      1     1   cmd    cmd    VDD
    MC4    pl  1      1     1   cmref  cmd    VDD
    MC5    n   1      0.5   1   cmt    nbias  VSS
    M1a    nl  8      0.45  2   foldn  sump   tail
    M1b    nl  8      0.45  2   foldn  sump   tail
    M2a    nl  8      0.45  2   foldp  sumn   tail
    M2b    nl  8      0.45  2   foldp  sumn   tail
    M3a    n   16     0.5   4   tail   nbias  VSS
    M3b    n   16     0.5   4   tail   nbias  VSS
    M4a    pl  52.8   1     12  foldn  IBIAS  VDD
    M4b    pl  52.8   1     12  foldn  IBIAS  VDD
    M5a    pl  52.8   1     12  foldp  IBIAS  VDD
    M5b    pl  52.8   1     12  foldp  IBIAS  VDD
    M6     pl  40     0.35  10  s1n    pcas   foldn
    M7     pl  40     0.35  10  s1p    pcas   foldp
    M8     n   6      0.3   2   s1n    ncas   kn
    M9     n   6      0.3   2   s1p    ncas   kp
    M10    n   4.9    0.9   1   kn     s1n    VSS
    M11    n   4.9    0.9   1   kn     s1p    VSS
    M12    n   4.9    0.9   1   kp     s1n    VSS
    M13    n   4.9    0.9   1   kp     s1p    VSS
    MOFF1  n   0.42   0.15  1   nbias  PD     VSS
    MOFF2  n   0.42   0.15  1   ncas   PD     VSS
    MOFF3  n   0.42   0.15  1   s1n    PD     VSS
    MOFF4  n   0.42   0.15  1   s1p    PD     VSS
    MEQ1   nl  2      0.15  1   sump   SABH   eqm1
    MEQ2   nl  2      0.15  1   eqm1   SBBH   sumn
    MEQ3   nl  2      0.15  1   sump   SBBH   eqm2
    MEQ4   nl  2      0.15  1   eqm2   SABH   sumn
    MEQ5   p   2      0.15  1   sump   SA     eqm1
    MEQ6   p   2      0.15  1   eqm1   SB     sumn
    MEQ7   p   2      0.15  1   sump   SB     eqm2
    MEQ8   p   2      0.15  1   eqm2   SA     sumn
    DL     nl  8      0.45  2   VSS    VSS    VSS
    DR     nl  8      0.45  2   VSS    VSS    VSS
}

set device [dict create]
foreach {name k w l nf d g s} $opamp {
    dict set device $name [list $k $w $l $nf $d $g $s]
}

# Output units, eight per device (M14 to M17)
for {set i 1} {$i <= 8} {incr i} {
    dict set device M14_$i [list n  1.75 0.3  1 OUTN s1n  VSS]
    dict set device M15_$i [list n  1.75 0.3  1 OUTP s1p  VSS]
    dict set device M16_$i [list pl 3    0.35 1 OUTN cmfb VDD]
    dict set device M17_$i [list pl 3    0.35 1 OUTP cmfb VDD]
}

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

# Each path and side has twelve transmission gates. The gate nets are given
# for path A, path B takes the other phase of each.
# kind  nmos W  node         gate    other
set switch_kinds {
    IS  6  cs        sample  in
    IF  6  cf        sample  in
    TV  4  top       early   VCM
    TS  4  top       amp     sum
    FB  4  cf        amp     out
    DU  4  cs        up      refhi
    DM  3  cs        mid     VCM
    DD  4  cs        dn      reflo
    CO  3  cmo       sample  VCM
    CR  3  cmc       sample  cmref
    CA  3  cmo       amp     out
    CC  3  cmc       amp     cmfb
}

foreach path {A B} {
    set other [expr {$path eq "A" ? "B" : "A"}]
    foreach side {P N} {
        set node_suffix "[string tolower $path][string tolower $side]"
        set nets [dict create \
            in     IN$side \
            sum    [expr {$side eq "P" ? "sump" : "sumn"}] \
            out    OUT$side \
            refhi  [expr {$side eq "P" ? "VREFP" : "VREFN"}] \
            reflo  [expr {$side eq "P" ? "VREFN" : "VREFP"}] \
            VCM    VCM  cmref cmref  cmfb cmfb]
        set gates [dict create \
            sample [list S$path    S${path}B] \
            amp    [list S$other   S${other}B] \
            early  [list S${path}E S${path}EB] \
            up     [list UP$path   UP${path}B] \
            mid    [list MID$path  MID${path}B] \
            dn     [list DN$path   DN${path}B]]
        foreach {sw wn node gate far} $switch_kinds {
            set a ${node}_$node_suffix
            set b [dict get $nets $far]
            lassign [dict get $gates $gate] gn gp
            dict set device MN$sw$path$side [list nl $wn           0.15 1 $a $gn $b]
            dict set device MP$sw$path$side [list p  [expr {2 * $wn}] 0.15 1 $a $gp $b]
        }
    }
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# Common-centroid map of the Cs and Cf units, seen from above, first line at
# the top. Each unit is point-symmetric to its twin about the array centre.
# D is a dummy, shorted to VSS.
set centroid_map {
    {D    D    D    D    D    D}
    {D    ASP  AFP  BSP  BFP  D}
    {D    ASN  AFN  BSN  BFN  D}
    {D    BFN  BSN  AFN  ASN  D}
    {D    BFP  BSP  AFP  ASP  D}
    {D    D    D    D    D    D}
}

# CMFB units in a row of their own, mirrored about the axis
set cmfb_row {D CMAP CMBP CMBN CMAN D}

# top plate, bottom plate
proc unit_nets {code} {
    if {$code eq "D"} { return {VSS VSS} }
    if {[string match CM* $code]} {
        set suffix [string tolower [string range $code 2 3]]
        return [list cmc_$suffix cmo_$suffix]
    }
    set suffix [string tolower "[string index $code 0][string index $code 2]"]
    set plate  [expr {[string index $code 1] eq "S" ? "cs" : "cf"}]
    return [list top_$suffix ${plate}_$suffix]
}

# Compensation and servo capacitors
# name  W      top    bottom
set big_caps {
    CCP  13     s1p    zp
    CRC  16     cmref  repd
    CCN  13     s1n    zn
}

# Nulling resistor length
set rz_length 4

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows from the bottom. P rows sit in one well with an n-tap strip, N rows
# get a p-tap strip. Every list is mirrored about the cell's axis. The P
# switch rows are flipped, gates on top, so that the source and drain of each
# PMOS sit right above those of its NMOS and both share one set of tracks.
set out_units_left  {M14_1 M15_1 M15_2 M14_2 M14_3 M15_3 M15_4 M14_4}
set out_units_right {M14_5 M15_5 M15_6 M14_6 M14_7 M15_7 M15_8 M14_8}
set load_units_left  {M16_1 M17_1 M17_2 M16_2 M16_3 M17_3 M17_4 M16_4}
set load_units_right {M16_5 M17_5 M17_6 M16_6 M16_7 M17_7 M17_8 M16_8}

# Two row pairs, so that the channel that every transmission gate spans
# stays short. The top-plate switches sit next to the axis, where the
# summing nodes are.
proc switch_row {type kinds} {
    set left {}
    set right {}
    foreach sw $kinds {
        lappend left M$type${sw}AP M$type${sw}BP
        set right [linsert $right 0 M$type${sw}BN M$type${sw}AN]
    }
    return [list $left $right]
}
set plate_switches {IS IF DU DM DD}
set loop_switches  {CO CR CC CA FB TV TS}
lassign [switch_row N $plate_switches] nplate_left nplate_right
lassign [switch_row P $plate_switches] pplate_left pplate_right
lassign [switch_row N $loop_switches]  nloop_left nloop_right
lassign [switch_row P $loop_switches]  ploop_left ploop_right

# The output units are flipped over their load units, one over the other,
# so both drains of each branch share one track. SPACE_ keeps the place of
# a device of the row below.
# label type flip left right
set rows [list \
    [list bigcap  C 0 {CCP CRC CCN} {}] \
    [list fold    P 0 {MB7 MC3 MB9 MB1 M4a M5a} {M5b M4b MB2 MB11 MC4 MB4}] \
    [list cascode P 0 [concat $load_units_left M6] [concat M7 $load_units_right]] \
    [list output  N 1 [concat $out_units_left SPACE_M6] [concat SPACE_M7 $out_units_right]] \
    [list input   N 0 [concat MOFF1 MB3 MB5 MC5 MC1 RZP MB10 M10 M12 MOFF3 M8 M3a DL M1a M2a] \
                      [concat M2b M1b DR M3b M9 MOFF4 M13 M11 MB8 RZN MC2 MB6 MOFF2]] \
    [list nloop   N 0 [concat $nloop_left MEQ1 MEQ3] [concat MEQ4 MEQ2 $nloop_right]] \
    [list ploop   P 1 [concat $ploop_left MEQ5 MEQ7] [concat MEQ8 MEQ6 $ploop_right]] \
    [list nplate  N 0 $nplate_left $nplate_right] \
    [list pplate  P 1 $pplate_left $pplate_right] \
    [list cmfbcap C 0 $cmfb_row {}] \
]
for {set r [expr {[llength $centroid_map] - 1}]} {$r >= 0} {incr r -1} {
    lappend rows [list array$r C 0 [lindex $centroid_map $r] {}]
}

# Nets kept apart. The summing nodes and top plates (victims) must not see
# the high-swing nodes of the opamp (aggressors): a femtofarad from s1n to
# sump is multiplied by the first-stage gain and was measured to lower beta
# most at ff. Each of them gets an empty track on either side, victims and
# aggressors take opposite ends of a channel, and their trunks stay four
# slots apart.
set victims    {sump sumn top_ap top_an top_bp top_bn}
set aggressors {s1p s1n foldn foldp OUTP OUTN zp zn cf_ap cf_an cf_bp cf_bn cmo_ap cmo_an cmo_bp cmo_bn}
set quiet      [concat $victims $aggressors]

proc net_class {net} {
    if {[lsearch -exact $::victims $net] >= 0}    { return victim }
    if {[lsearch -exact $::aggressors $net] >= 0} { return aggressor }
    return other
}

# The fold sources take their pins at the ends where M4 and M5 meet, so
# foldn and foldp get equal tracks of half the array's length.
set pin_end {M4a inner M4b inner M5a outer M5b outer}

set gap       1.0
set tap_every 4
set track     0.7
set axis      0.0
set cap_x0    -27.2

# ------------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------------

# Each pin is {x y net side via row}: side N runs a stub up to the channel
# above its row, side S down to the channel below.
set pins {}
proc pin {x y net side via row} { lappend ::pins [list $x $y $net $side $via $row] }

proc item_width {name} {
    if {[string match RZ* $name]} { return 0.9 }
    if {[string match SPACE_* $name]} { return [item_width [string range $name 6 end]] }
    if {[regexp {^M1[45]_(.*)$} $name - unit]} { return [item_width M16_$unit] }
    lassign [dict get $::device $name] k w l nf
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

proc item_margin {name} { return [expr {[string match RZ* $name] ? 1.0 : 0.0}] }

# Gate contact at the bottom of the row (flip 0) or at its top (flip 1)
proc place_mos {name x row_y row flip} {
    lassign [dict get $::device $name] k wt l nf d g s
    lassign $::kind($k) generator body yc gp
    set w  [expr {$wt / double($nf)}]
    set dx [expr {$l + 0.29}]
    if {$flip} {
        set bottom $row_y
        set gate_y [expr {$bottom + $w + $gp}]
        place $generator [list w $w l $l nf $nf guard 0 topc 1 botc 0] $x [expr {$bottom + $w / 2.0 + $yc}]
        set stripe_y [expr {$bottom + 0.16}]
        set stripe_side S
        set tab_y0 [expr {$gate_y - 0.125}]
        set tab_y1 [expr {$gate_y + 0.3}]
        set gate_pin [list [expr {$gate_y + 0.09}] N]
        set top [expr {$gate_y + 0.165}]
    } else {
        set gate_y [expr {$row_y + 0.75}]
        set bottom [expr {$gate_y + $gp}]
        place $generator [list w $w l $l nf $nf guard 0 topc 0 botc 1] $x [expr {$bottom + $w / 2.0 - $yc}]
        set stripe_y [expr {$bottom + $w - 0.16}]
        set stripe_side N
        set tab_y0 [expr {$gate_y - 0.3}]
        set tab_y1 [expr {$gate_y + 0.125}]
        set gate_pin [list [expr {$gate_y - 0.09}] S]
        set top [expr {$bottom + $w + 0.13}]
    }

    # source and drain stripes, each its own stub on a single finger
    if {$nf == 1 || $flip} {
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$x + ($j - $nf / 2.0) * $dx}]
            pin $sx $stripe_y [expr {$j % 2 ? $s : $d}] $stripe_side via1 $row
        }
    } else {
        # Several fingers: drains joined by an M1 bar above the diffusion,
        # sources by an M2 bar over the stripe tops, one stub each. A stub
        # per stripe would run parallel to its neighbours up to the channel.
        set first [expr {$x - $nf / 2.0 * $dx}]
        set last  [expr {$x + $nf / 2.0 * $dx}]
        set last_source [expr {$first + (2 * (($nf - 1) / 2) + 1) * $dx}]
        set bar_y [expr {$stripe_y + 0.51}]
        for {set j 0} {$j <= $nf} {incr j 2} {
            set sx [expr {$first + $j * $dx}]
            rect m1 [expr {$sx - 0.13}] [expr {$stripe_y - 0.16}] [expr {$sx + 0.13}] [expr {$bar_y + 0.13}]
        }
        set last_drain [expr {$first + 2 * ($nf / 2) * $dx}]
        rect m1 [expr {$first - 0.13}] [expr {$bar_y - 0.13}] [expr {$last_drain + 0.13}] [expr {$bar_y + 0.13}]
        for {set j 1} {$j <= $nf} {incr j 2} {
            cut via1 [expr {$first + $j * $dx}] $stripe_y
        }
        rect m2 [expr {$first + $dx - 0.13}] [expr {$stripe_y - 0.16}] [expr {$last_source + 0.13}] [expr {$stripe_y + 0.16}]
        set toward $x
        if {[dict exists $::pin_end $name]} {
            set inward [expr {($x < $::axis) == ([dict get $::pin_end $name] eq "inner")}]
            set toward [expr {$inward ? $last : $first}]
        }
        set drain_x  $first
        set source_x [expr {$first + $dx}]
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$first + $j * $dx}]
            if {$j % 2 == 0 && abs($sx - $toward) < abs($drain_x - $toward)}  { set drain_x $sx }
            if {$j % 2 == 1 && abs($sx - $toward) < abs($source_x - $toward)} { set source_x $sx }
        }
        pin $drain_x  $bar_y    $d N via1 $row
        pin $source_x $stripe_y $s N m2   $row
        set top [expr {$bar_y + 0.3}]
    }

    # gate bar and tab
    set g0 [expr {$x - ($nf - 1) / 2.0 * $dx - 0.145}]
    set g1 [expr {$x + ($nf - 1) / 2.0 * $dx + 0.145}]
    rect m1 $g0 [expr {$gate_y - 0.125}] $g1 [expr {$gate_y + 0.125}]
    rect m1 [expr {$x - 0.16}] $tab_y0 [expr {$x + 0.16}] $tab_y1
    pin $x [lindex $gate_pin 0] $g [lindex $gate_pin 1] via1 $row
    return $top
}

proc place_resistor {name x row_y row} {
    set nets [expr {$name eq "RZP" ? {zp OUTP} : {zn OUTN}}]
    set half [expr {$::rz_length / 2.0}]
    set y [expr {$row_y + $half + 3.1}]
    place sky130_fd_pr__res_high_po_0p35 [list w 1 l $::rz_length wmax 1 guard 0] $x $y
    pin $x [expr {$y - $half - 1.8}] [lindex $nets 0] S via1 $row
    pin $x [expr {$y + $half + 1.8}] [lindex $nets 1] N via1 $row
    return [expr {$y + $half + 2.1}]
}

proc tap_strip {type x0 x1 y} {
    set diff [expr {$type eq "P" ? "nsd" : "psd"}]
    set cont [expr {$type eq "P" ? "nsc" : "psc"}]
    rect $diff $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect li    [expr {$x0 + 0.1}] [expr {$y - 0.17}] [expr {$x1 - 0.1}] [expr {$y + 0.17}]
    rect $cont [expr {$x0 + 0.18}] [expr {$y - 0.085}] [expr {$x1 - 0.18}] [expr {$y + 0.085}]
}

proc tap_net {type} { return [expr {$type eq "P" ? "VDD" : "VSS"}] }

proc row_span {names} {
    set width 0.0
    foreach name $names {
        set width [expr {$width + [item_width $name] + 2 * [item_margin $name] + $::gap}]
    }
    return $width
}

proc place_device_row {row type flip left right row_y} {
    set x [expr {$::axis - [row_span $left] - $::gap / 2.0}]
    set x0 $x
    set top $row_y
    set taps {}
    set count 0
    foreach name [concat $left $right] {
        if {$count % $::tap_every == 0} { lappend taps [expr {$x + $::gap / 2.0}] }
        incr count
        set margin [item_margin $name]
        set x [expr {$x + $::gap + $margin}]
        set width [item_width $name]
        set centre [expr {$x + $width / 2.0}]
        if {[string match SPACE_* $name]} {
            set t $top
        } elseif {[string match RZ* $name]} {
            set t [place_resistor $name $centre $row_y $row]
        } else {
            set t [place_mos $name $centre $row_y $row $flip]
        }
        if {$t > $top} { set top $t }
        set x [expr {$x + $width + $margin}]
    }
    lappend taps [expr {$x + $::gap / 2.0}]
    set x1 [expr {$x + $::gap}]

    # tap strip under the gate contacts, or over them in a flipped row
    set tap_y [expr {$flip ? $top + 0.6 : $row_y}]
    tap_strip $type $x0 $x1 $tap_y
    foreach tx $taps {
        cut mcon $tx $tap_y
        pin $tx $tap_y [tap_net $type] [expr {$flip ? "N" : "S"}] via1 $row
    }
    set bottom [expr {$flip ? $row_y : $row_y - 0.3}]
    return [list $x0 $x1 $bottom [expr {$flip ? $tap_y + 0.3 : $top}]]
}

# Nets that a row sends down to the channel below it, known before placement
proc nets_down {row_spec} {
    lassign $row_spec label type flip left right
    set nets {}
    foreach name [concat $left $right] {
        if {[string match SPACE_* $name]} {
            continue
        } elseif {$type eq "C"} {
            lappend nets [lindex [cap_nets $name] 1]
        } elseif {[string match RZ* $name]} {
            lappend nets [expr {$name eq "RZP" ? "zp" : "zn"}]
        } elseif {$flip} {
            lassign [dict get $::device $name] k w l nf d g s
            lappend nets $d $s
        } else {
            lappend nets [lindex [dict get $::device $name] 5]
        }
    }
    if {$type ne "C" && !$flip} { lappend nets [tap_net $type] }
    return [lsort -unique $nets]
}

# ------------------------------------------------------------------------------
# Capacitor placement
# ------------------------------------------------------------------------------

set cap_pitch_gap 1.3

proc cap_nets {code} {
    foreach {name w top bottom} $::big_caps {
        if {$code eq $name} { return [list $top $bottom $w] }
    }
    return [concat [unit_nets $code] 5]
}

proc place_cap {w top bottom x row_y row} {
    set hx [expr {$w / 2.0 + 0.93}]
    set hy [expr {$w / 2.0 + 0.2}]
    set y  [expr {$row_y + $hy}]
    place sky130_fd_pr__cap_mim_m3_1 [list w $w l $w] [expr {$x + $hx}] $y
    pin [expr {$x + 0.2 + $w / 2.0}] [expr {$y + $w / 2.0 - 0.6}] $top N m4 $row
    pin [expr {$x + 0.2 + $w + 0.6}] [expr {$y - $hy + 0.45}] $bottom S m3 $row
    return [list [expr {$x + 2 * $hx}] [expr {$row_y + 2 * $hy}]]
}

# A row of six units leaves a corridor at the axis for the trunks of the
# array's nets.
set corridor 8.0
set cap_spans [dict create]

proc place_cap_row {row names row_y} {
    set x $::cap_x0
    set x0 $x
    set top $row_y
    set index 0
    foreach code $names {
        lassign [cap_nets $code] t b w
        lassign [place_cap $w $t $b $x $row_y $row] x1 ytop
        set x [expr {$x1 + $::cap_pitch_gap}]
        if {$ytop > $top} { set top $ytop }
        incr index
        if {[llength $names] == 6 && $index == 3} {
            dict lappend ::cap_spans $row [list $x0 $x1]
            set x [expr {$x + $::corridor}]
            set x0 $x
        }
    }
    set x1 [expr {$x - $::cap_pitch_gap}]
    dict lappend ::cap_spans $row [list $x0 $x1]
    return [list $::cap_x0 $x1 $row_y $top]
}

# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------

# Channel c lies below row c. Its lower tracks take the nets that row c - 1
# sends up, its upper tracks those that row c sends down, so stubs from the
# two sides never overlap. Under a flipped row both sides carry the same
# nets at the same places, and each of those nets gets one middle track.
set tracks [dict create]
proc track_key {pin} {
    lassign $pin x y net side via row
    set channel [expr {$side eq "N" ? $row + 1 : $row}]
    if {[dict exists $::tracks "$channel M $net"]} { return "$channel M $net" }
    return "$channel [expr {$side eq "N" ? "L" : "U"}] $net"
}

proc build_channel {channel lower upper shared y0} {
    set middle {}
    if {$shared} {
        foreach net $lower { if {[lsearch -exact $upper $net] >= 0} { lappend middle $net } }
    }
    set order {}
    foreach class {aggressor other victim} {
        foreach net $lower {
            if {[lsearch -exact $middle $net] < 0 && [net_class $net] eq $class} { lappend order L $net }
        }
    }
    foreach net $middle { lappend order M $net }
    foreach class {victim other aggressor} {
        foreach net $upper {
            if {[lsearch -exact $middle $net] < 0 && [net_class $net] eq $class} { lappend order U $net }
        }
    }
    set y [expr {$y0 + 0.35}]
    set previous_quiet 0
    foreach {group net} $order {
        set is_quiet [expr {[lsearch -exact $::quiet $net] >= 0}]
        if {$group ne "M" && ($is_quiet || $previous_quiet) && $y > $y0 + 0.35} { set y [expr {$y + $::track}] }
        dict set ::tracks "$channel $group $net" $y
        set y [expr {$y + $::track}]
        set previous_quiet $is_quiet
    }
    return [expr {$y - 0.35}]
}

proc nets_up {row} {
    set nets {}
    foreach p $::pins {
        lassign $p x y net side via r
        if {$r == $row && $side eq "N"} { lappend nets $net }
    }
    return [lsort -unique $nets]
}

set row_top   -0.6
set extent    {}
set well      {}
set row_index 0
foreach row_spec $rows {
    lassign $row_spec label type flip left right
    set lower [expr {$row_index > 0 ? [nets_up [expr {$row_index - 1}]] : {}}]
    set upper [nets_down $row_spec]
    set clear [expr {$row_index > 0 && [lindex $rows $row_index-1 1] eq "C" ? 1.4 : 0.6}]
    set y [build_channel $row_index $lower $upper $flip [expr {$row_top + $clear}]]

    if {$type eq "C"} {
        lassign [place_cap_row $row_index $left [expr {$y + 1.3}]] x0 x1 row_bottom row_top
    } else {
        set row_y [expr {$y + ($flip ? 0.5 : 0.9)}]
        lassign [place_device_row $row_index $type $flip $left $right $row_y] x0 x1 row_bottom row_top
        if {$type eq "P"} {
            lappend well [list $row_index [expr {$x0 - 0.5}] [expr {$row_bottom - 0.5}] [expr {$x1 + 0.5}] [expr {$row_top + 0.4}]]
        }
    }
    lappend extent [list $x0 $x1]
    incr row_index
}
set cell_top [build_channel $row_index [nets_up [expr {$row_index - 1}]] {} 0 [expr {$row_top + 1.4}]]

# wells of the P rows, joined where two P rows are adjacent
set previous {}
foreach w $well {
    lassign $w index x0 y0 x1 y1
    if {$previous ne "" && [lindex $previous 0] == $index - 1} {
        lassign $previous - px0 py0 px1 py1
        set y0 $py1
        set x0 [expr {min($x0, $px0)}]
        set x1 [expr {max($x1, $px1)}]
    }
    rect nwell $x0 $y0 $x1 $y1
    set previous [list $index $x0 $y0 $x1 $y1]
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# Trunks on M4 join the tracks of one net. Nets that reach the capacitor rows
# keep their trunk beside the capacitors, where no M4 of theirs lies.
set cell_left  1e9
set cell_right -1e9
set cap_x1     -1e9
set cap_rows   {}
set index 0
foreach e $extent {
    set cell_left  [expr {min($cell_left,  [lindex $e 0])}]
    set cell_right [expr {max($cell_right, [lindex $e 1])}]
    if {[lindex $rows $index 1] eq "C"} {
        set cap_x1 [expr {max($cap_x1, [lindex $e 1])}]
        lappend cap_rows $index
    }
    incr index
}

set net_tracks [dict create]
dict for {key y} $tracks {
    lassign $key channel group net
    dict lappend net_tracks $net [list $channel $group $y]
}

set slots [dict create]
set trunk_pitch 0.8
proc free_slot {want lo hi reserve blocked class} {
    set best ""
    for {set k [expr {int(ceil($lo / $::trunk_pitch))}]} {$k * $::trunk_pitch <= $hi} {incr k} {
        set x [expr {$k * $::trunk_pitch}]
        set free 1
        foreach span $blocked {
            if {$x > [lindex $span 0] && $x < [lindex $span 1]} { set free 0 }
        }
        for {set j [expr {$k - $reserve}]} {$j <= $k + $reserve} {incr j} {
            if {[dict exists $::slots $j]} { set free 0 }
        }
        if {$class ne "other"} {
            for {set j [expr {$k - 4}]} {$j <= $k + 4} {incr j} {
                if {[dict exists $::slots $j] && [dict get $::slots $j] ni [list $class other]} { set free 0 }
            }
        }
        if {!$free} { continue }
        if {$best eq "" || abs($x - $want) < abs($best * $::trunk_pitch - $want)} { set best $k }
    }
    if {$best eq ""} { error "no trunk slot in $lo .. $hi" }
    for {set j [expr {$best - $reserve}]} {$j <= $best + $reserve} {incr j} { dict set ::slots $j $class }
    return [expr {$best * $::trunk_pitch}]
}

set trunk [dict create]
set trunk_order {}
foreach net [lsort [dict keys $net_tracks]] {
    if {[llength [dict get $net_tracks $net]] < 2} { continue }
    if {[lsearch -exact $quiet $net] >= 0} { set trunk_order [linsert $trunk_order 0 $net] } else { lappend trunk_order $net }
}
foreach net $trunk_order {
    set sum 0.0
    set count 0
    foreach p $pins {
        if {[lindex $p 2] eq $net} { set sum [expr {$sum + [lindex $p 0]}]; incr count }
    }
    # A trunk that passes a capacitor row keeps to either side of it. One
    # that starts in the channel above only has to miss the top-plate stubs.
    set channels {}
    foreach t [dict get $net_tracks $net] { lappend channels [lindex $t 0] }
    set low  [tcl::mathfunc::min {*}$channels]
    set high [tcl::mathfunc::max {*}$channels]
    set blocked {}
    foreach r $cap_rows {
        if {$low <= $r && $high >= $r + 1} {
            foreach span [dict get $cap_spans $r] {
                lappend blocked [list [expr {[lindex $span 0] - 1.0}] [expr {[lindex $span 1] + 1.0}]]
            }
        } elseif {$low == $r + 1} {
            foreach p $pins {
                lassign $p px py pnet side via prow
                if {$prow == $r && $side eq "N"} { lappend blocked [list [expr {$px - 0.8}] [expr {$px + 0.8}]] }
            }
        }
    }
    set lo [expr {$cell_left + 0.5}]
    set hi [expr {$cell_right - 0.5}]
    set reserve [expr {[lsearch -exact $quiet $net] >= 0 ? 1 : 0}]
    dict set trunk $net [free_slot [expr {$sum / $count}] $lo $hi $reserve $blocked [net_class $net]]
}

# stubs from every pin to its track
foreach p $pins {
    lassign $p x y net side via row
    set ty [dict get $tracks [track_key $p]]
    switch $via {
        via1 { cut via1 $x $y; rect m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]; cut via2 $x $ty }
        m2   { rect m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]; cut via2 $x $ty }
        m3   { cut via2 $x $y; rect m2 [expr {$x - 0.14}] [expr {min($y, $ty)}] [expr {$x + 0.14}] [expr {max($y, $ty)}]; cut via2 $x $ty }
        m4   { rect m4 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]; cut via3 $x $ty }
    }
}

# tracks, extended to their trunk
set track_left [dict create]
dict for {key y} $tracks {
    lassign $key channel group net
    set x0 1e9
    set x1 -1e9
    foreach p $pins {
        if {[track_key $p] eq $key} {
            set x0 [expr {min($x0, [lindex $p 0])}]
            set x1 [expr {max($x1, [lindex $p 0])}]
        }
    }
    if {[dict exists $trunk $net]} {
        set tx [dict get $trunk $net]
        set x0 [expr {min($x0, $tx)}]
        set x1 [expr {max($x1, $tx)}]
        cut via3 $tx $y
    }
    if {$x1 - $x0 < 0.4} { set x1 [expr {$x0 + 0.4}] }
    dict set track_left $net [list [expr {$x0 - 0.2}] $y]
    rect m3 [expr {$x0 - 0.3}] [expr {$y - 0.19}] [expr {$x1 + 0.3}] [expr {$y + 0.19}]
}

# trunks
dict for {net tx} $trunk {
    set y0 1e9
    set y1 -1e9
    foreach t [dict get $net_tracks $net] {
        set y0 [expr {min($y0, [lindex $t 2])}]
        set y1 [expr {max($y1, [lindex $t 2])}]
    }
    rect m4 [expr {$tx - 0.2}] [expr {$y0 - 0.2}] [expr {$tx + 0.2}] [expr {$y1 + 0.2}]
}

foreach c $cuts { draw_cut {*}$c }

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

set ports {
    VDD VSS INP INN OUTP OUTN VREFP VREFN VCM IBIAS SA SAB SB SBB SAE SAEB SBE
    SBEB UPA UPAB MIDA MIDAB DNA DNAB UPB UPBB MIDB MIDBB DNB DNBB SABH SBBH PD
}
set probed {
    cmref repd cs_ap cs_an cs_bp cs_bn cf_ap cf_an cf_bp cf_bn top_ap top_an top_bp top_bn
    sump sumn cmfb s1p s1n cmo_ap cmo_an cmo_bp cmo_bn cmc_ap cmc_an cmc_bp cmc_bn
}

proc label_net {net} {
    lassign [dict get $::track_left $net] x y
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c metal3
}

set index 1
foreach net $ports {
    label_net $net
    port make $index
    incr index
}
foreach net $probed { label_net $net }

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "mdac: [llength $pins] pins, [dict size $tracks] tracks, [dict size $trunk] trunks, bbox [box values]"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
