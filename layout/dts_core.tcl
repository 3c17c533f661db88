# SIZES
# Transistors are drawn as single-finger units: w is one unit's width and n the
# number of units, so that n times w is the schematic's w times m.
#   device     type  w     l     n   drain   gate    source
set sizes {
    MBS        nlv   0.5   0.13  1   SP      BS      VCM
    MBR        nlv   0.5   0.13  1   SN      BR      VCM
    MBSP       nhv   1     0.45  1   SP      BSP     P
    MBRN       nhv   1     0.45  1   SN      BRN     N
    MPRST      nlv   0.8   0.13  1   P       PRST    VCM
    MNRST      nlv   0.8   0.13  1   N       NRST    VCM
    MSL        nlv   1     0.13  1   FB      SL      VREF
    MSB        nhv   4     0.6   1   BUS     SB      FB
    MTSTN      nlv   0.5   0.13  1   T       TST     VTST
    MTSTP      plv   0.5   0.13  1   T       TSTB    VTST
    MTCM       nlv   0.5   0.13  1   TM      TSTB    VCM
    MTROW      nlv   0.5   0.13  1   T       TROW    TM
    MTSHP      nlv   0.3   0.13  1   T       TROWB   P
    MTSHN      nlv   0.3   0.13  1   TN      TROWB   N
    MTNCN      nlv   0.5   0.13  1   TN      TROW    VCM
    MTNCP      plv   0.5   0.13  1   VCM     TROWB   TN
    MINVN      nlv   0.3   0.13  1   TSTB    TST     VSS
    MINVP      plv   0.6   0.13  1   TSTB    TST     VDD
    MRINVN     nlv   0.3   0.13  1   TROWB   TROW    VSS
    MRINVP     plv   0.6   0.13  1   VDD     TROW    TROWB
    fold.M1    plv   4     0.5   80  TAIL    VBP     VDD
    fold.M2    plv   4     0.13  10  F1      N       TAIL
    fold.M3    plv   4     0.13  10  F2      P       TAIL
    fold.M4    nlv   2     1     27  F1      VBN     VSS
    fold.M5    nlv   2     1     27  F2      VBN     VSS
    fold.M6    nlv   6     0.3   8   LEFT    VBCN    F1
    fold.M7    nlv   6     0.3   8   XN      VBCN    F2
    fold.M8    plv   8     0.5   2   LOADL   LEFT    VDD
    fold.M9    plv   8     0.5   2   LOADR   LEFT    VDD
    fold.M10   plv   5     0.3   4   LEFT    VBCP    LOADL
    fold.M11   plv   5     0.3   4   XP      VBCP    LOADR
    fold.M12   nhv   6     0.6   2   BUS     CCEN    CCTOP
    out.M1     plv   6     1     2   BUS     GP      VDD
    out.M2     nlv   3     1     2   BUS     GN      VSS
    out.M3     nlv   5     0.5   2   XP      VBFN    XN
    out.M4     plv   5     0.5   4   XN      VBFP    XP
    out.M5     plv   1     0.13  1   ENB     EN      VDD
    out.M6     nlv   0.5   0.13  1   ENB     EN      VSS
    out.M7     plv   1     0.13  1   GP      EN      VDD
    out.M8     nlv   0.5   0.13  1   GN      ENB     VSS
    out.M9     nlv   2     0.13  1   GP      EN      XP
    out.M10    plv   4     0.13  1   GP      ENB     XP
    out.M11    nlv   2     0.13  1   GN      EN      XN
    out.M12    plv   4     0.13  1   GN      ENB     XN
    bias.M1    nlv   2     1     1   VBND    VBND    VSS
    bias.M2    nlv   2     0.5   1   IBAMP   IBAMP   VBND
    bias.M3    nlv   1     1     1   FEEDP   VBND    VSS
    bias.M4    nlv   1     0.5   1   VBPD    IBAMP   FEEDP
    bias.M5    plv   4     0.5   1   VBPD    VBPD    VDD
    bias.M6    nlv   1     1     1   FEEDCP  VBND    VSS
    bias.M7    nlv   1     0.5   1   VBCP    IBAMP   FEEDCP
    bias.M8    plv   0.55  1.5   1   VBCP    VBCP    VDD
    bias.M9    plv   4     0.5   1   VBCN    VBPD    VDD
    bias.M10   nlv   0.55  2     1   VBCN    VBCN    VSS
    bias.M11   plv   4     0.5   1   VBFN    VBPD    VDD
    bias.M12   nlv   4     0.5   1   VBFN    VBFN    NSTACK
    bias.M13   nlv   0.45  1     1   NSTACK  NSTACK  VSS
    bias.M14   nlv   1     1     1   FEEDFP  VBND    VSS
    bias.M15   nlv   1     0.5   1   VBFP    IBAMP   FEEDFP
    bias.M16   plv   8     0.5   1   PSTACK  VBFP    VBFP
    bias.M17   plv   0.9   1     1   VDD     PSTACK  PSTACK
    bias.M18   nlv   0.15  2     1   VBND    VDD     VBN
    bias.M19   plv   0.3   1     1   VBPD    VSS     VBP
}

# Capacitors are cap_cmim, top plate first.
#   device     w      l      top     bottom
set capacitors {
    CS         9.95   9.95   SP      TS
    CR         9.95   9.95   SN      TR
    CFP        9.95   9.95   P       VREF
    CF         9.95   9.95   N       FB
    CTP        9.95   9.95   P       T
    CTN        9.95   9.95   N       TN
    CHS        8.2    8.2    TS      VSS
    CHR        8.2    8.2    TR      VSS
    fold.CC    44.6   44.6   CCTOP   F2
    bias.C1    8      8      VBFN    VSS
    bias.C2    8      8      VDD     VBFP
    bias.C3    36.5   36.5   VBCN    VSS
    bias.C4    12.9   12.9   VDD     VBCP
    bias.C5    25.8   25.8   VBN     VSS
    bias.C6    25.8   25.8   VDD     VBP
}

set ports {TS TR BUS VCM VREF VTST BS BR BSP BRN NRST PRST SL SB TST TROW EN CCEN IBAMP VDD VSS}

set size_of [dict create]
foreach {device type w l n drain gate source} $sizes {
    dict set size_of $device [list $type $w $l $n $drain $gate $source]
}
set capacitor_of [dict create]
foreach {device w l top bottom} $capacitors {
    dict set capacitor_of $device [list $w $l $top $bottom]
}

# MIRROR
# The islands are drawn as mirror images about a vertical axis: island P's devices and
# capacitor units on the left, island N's on the right. Each device below faces its image
# across the axis, and a device without one faces a dummy of its own size.
set images {
    fold.M3 fold.M2    MBSP MBRN    MBS MBR    MPRST MNRST    MTSHP MTSHN
    MTSTN MTNCN    MTSTP MTNCP    MINVN MRINVN    MINVP MRINVP
}
set image_of [dict create]
foreach {left right} $images {
    dict set image_of $left $right
    dict set image_of $right $left
}

# The island nets have their spines in a corridor on the axis, in these pairs from the
# centre out, with a shield spine on VSS at the centre and on either side. T and TN sit
# on the islands in normal rows and SP and SN in D1. An empty pair is a shield spine and,
# in the channels, a VSS line: T and TN step from VCM to VTST in test rows, and beside P or
# SP their coupling would add to the test charge (9 fF beside P read 6 % at fast_hot). TM,
# between MTROW and MTCM, is off the islands in normal rows and has no image, so it only
# joins its two devices on metal 1 and takes no track.
set corridor {{P N} {SP SN} {} {T TN}}
set local {TM}

# GEOMETRY
set unit_gap 0.6                ;# between unit diffusions
set track_pitch 1.0
set spine_pitch 1.2
set ring_space 1.0              ;# devices to guard ring
set ring_width 0.6
set cap_pitch 14.0
set cap_gap 1.0                 ;# above each capacitor row
set array_gap 10.0              ;# between the halves of the capacitor array
set corridor_half [expr {([llength $corridor] + 1) * $spine_pitch}]
set corridor_gap [expr {2 * $corridor_half + 1.2}]    ;# rows with island terminals

# PLACEMENT
# Unit counts come from the sizes table. Rows run from the bottom up. A unit named d is a
# dummy of its neighbour's size with every terminal on the row's body net.
proc unit_count {device} {
    return [lindex [dict get $::size_of $device] 3]
}

proc share {total part parts} {
    return [expr {$total / $parts + ($part < $total % $parts ? 1 : 0)}]
}

proc every {args} {
    set list {}
    foreach device $args {
        lappend list {*}[lrepeat [unit_count $device] $device]
    }
    return $list
}

proc part {device part parts} {
    return [lrepeat [share [unit_count $device] $part $parts] $device]
}

# a and b as abba, over one share of their units when a pair of devices spans rows
proc interleave {a b {part 0} {parts 1}} {
    set na [share [unit_count $a] $part $parts]
    set nb [share [unit_count $b] $part $parts]
    set list {}
    while {$na >= 2 && $nb >= 2} {
        lappend list $a $b $b $a
        incr na -2
        incr nb -2
    }
    while {$na > 0 || $nb > 0} {
        if {$na > 0} {
            lappend list $a
            incr na -1
        }
        if {$nb > 0} {
            lappend list $b
            incr nb -1
        }
    }
    return $list
}

# The left half of a row whose right half is its image. With abbabaab repeated, each half
# holds as many units of a as of b and the two devices share one centroid on the axis.
proc centroid {a b} {
    if {[unit_count $a] != [unit_count $b]} {
        error "$a and $b need the same number of units"
    }
    set pattern [list $a $b $b $a $b $a $a $b]
    set list {}
    for {set i 0} {$i < [unit_count $a]} {incr i} {
        lappend list [lindex $pattern [expr {$i % 8}]]
    }
    return $list
}

# Mirrored rows give their left half only, from the outer end in. Rows with island
# terminals leave the corridor free.
set floorplan [list \
    [list caps [list fold.CC bias.C3]] \
    [list mos sinks nlv VSS [concat d [interleave fold.M4 fold.M5 0 2] d]] \
    [list mos sinks nlv VSS [concat d [interleave fold.M5 fold.M4 1 2] d]] \
    [list mos cascodes nlv VSS [concat [every out.M2 out.M3 out.M8 out.M6 out.M9 out.M11] \
        d [interleave fold.M6 fold.M7] d \
        [every bias.M1 bias.M2 bias.M18 bias.M3 bias.M4 bias.M6 bias.M7 bias.M10 bias.M12 \
        bias.M13 bias.M14 bias.M15]]] \
    [list mos hv nhv VSS [every MSB fold.M12]] \
    [list mos loads plv VDD [concat [every out.M1 out.M4 out.M7 out.M5 out.M10 out.M12] \
        d [interleave fold.M10 fold.M11] d d [interleave fold.M8 fold.M9] d \
        [every bias.M5 bias.M19 bias.M8 bias.M9 bias.M11 bias.M16 bias.M17]]] \
    [list caps [list bias.C5 bias.C6 bias.C4]] \
    [list caps [list bias.C1 bias.C2]] \
    [list mos tail plv VDD [concat d [part fold.M1 0 2] d]] \
    [list mos tail plv VDD [concat d [part fold.M1 1 2] d]] \
    [list mirror pair plv TAIL [concat d [centroid fold.M3 fold.M2]] $unit_gap] \
    [list mirror test plv VDD {d MINVP MTSTP} $corridor_gap] \
    [list mirror switches nlv VSS {d MSL MINVN MTSTN MTCM MTROW MTSHP MPRST MBS d} $corridor_gap] \
    [list mirror transfer nhv VSS {d MBSP d} $corridor_gap] \
]

# MBSP has a row of its own. Drawn as a 6 um thin-oxide switch in a shared row, the height
# of its units made the two stubs of MTSHP, T beside P, run 6 um side by side, 1.6 fF more on
# the test charge (the test-mode error at fast_hot read 1.5 %).

# The capacitor array is split about the axis, and units on the right are drawn as images.
# CS and CR alternate in both rows, and the feedback and test units of island P face those
# of island N.
lappend floorplan \
    {array {d   d    d    d    d    d}} \
    {array {d   d    CTP  CTN  d    d}} \
    {array {d   CFP  CFP  CF   CF   d}} \
    {array {d   CS   CR   CS   CR   d}} \
    {array {d   CR   CS   CR   CS   d}} \
    {array {d   d    d    d    d    d}} \
    {array {CHS CHR}}

# DRAWING HELPERS
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

proc lowest {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc highest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# NETS AND TRACKS
# Every other net has one metal 4 spine in a bank on the left. Each transistor row has a
# channel of metal 3 tracks below it for gates and one inside its guard ring above it for
# drains and sources, each capacitor row one below it, and each terminal drops a stub onto
# its net's track. A channel holds the island tracks nearest to its devices.
set spines [dict create]
set bank_size 0
set spine_edge -4.0
set shield_ys {}

proc corridor_x {net} {
    set index 0
    foreach pair $::corridor {
        incr index
        set at [lsearch -exact $pair $net]
        if {$at >= 0} {
            return [expr {$::axis + (2 * $at - 1) * $index * $::spine_pitch}]
        }
    }
    return ""
}

proc shield_xs {} {
    global axis corridor_half corridor spine_pitch
    set xs [list [expr {$axis - $corridor_half}] $axis [expr {$axis + $corridor_half}]]
    set index 0
    foreach pair $corridor {
        incr index
        if {[llength $pair] == 0} {
            lappend xs [expr {$axis - $index * $spine_pitch}] [expr {$axis + $index * $spine_pitch}]
        }
    }
    return $xs
}

proc spine_x {net} {
    global spines spine_edge spine_pitch bank_size
    if {![dict exists $spines $net]} {
        set x [corridor_x $net]
        if {$x eq ""} {
            set x [expr {$spine_edge - $bank_size * $spine_pitch}]
            incr bank_size
        }
        dict set spines $net [list $x {}]
    }
    return [lindex [dict get $spines $net] 0]
}

proc spine_reach {net y} {
    global spines
    set x [spine_x $net]
    set ys [lindex [dict get $spines $net] 1]
    lappend ys $y
    dict set spines $net [list $x $ys]
}

# Past the island lines and their shield come the references, the fast nodes and bias
# lines of the amplifier, and the switch gates last, in mirror order so that BS and BR,
# BSP and BRN, PRST and NRST carry matched loads. No island net runs beside FB, TS or TR,
# because such a coupling adds to CF, CS or CR and moves the gain (10 fF beside FB is 3.5 %).
set critical {FB VREF TAIL VSS VCM TS TR XN XP GP GN F2 F1 LEFT LOADR LOADL CCTOP VBCN VBCP VBN VBP BUS SL PRST BSP BS BR BRN NRST}

# each track of a matched pair runs as far as the longer one
set matched {BS BR BSP BRN PRST NRST TS TR}

proc track_order {nets} {
    set first [lmap net $::critical {expr {$net in $nets ? $net : [continue]}}]
    return [concat $first [lmap net [lsort $nets] {expr {$net in $first ? [continue] : $net}}]]
}

proc track_span {net taps} {
    set xs [lmap tap $taps {expr {[lindex $tap 0] eq $net ? [lindex $tap 1] : [continue]}}]
    lappend xs [spine_x $net]
    return [list [lowest $xs] [highest $xs]]
}

# The lines of a channel, nearest to the devices first. A pair of island nets shares a line
# when each keeps to its own side of the axis, and is stacked otherwise, with a shield line
# on its outer side as well. A shield line on VSS always separates the island lines from
# the rest, and the lines of the pairs on either side of an empty pair.
proc channel_lines {taps} {
    set nets [lsort -unique [lmap tap $taps {lindex $tap 0}]]
    set lines {}
    set stacked {}
    set shield 0
    foreach pair $::corridor {
        if {[llength $pair] == 0} {
            set shield 1
            continue
        }
        set present [lmap net $pair {expr {$net in $nets ? $net : [continue]}}]
        if {$shield && [llength $present] && [llength $lines]} {
            lappend lines [list VSS]
        }
        if {[llength $present]} {
            set shield 0
        }
        if {[llength $present] == 2} {
            set left [lindex [track_span [lindex $pair 0] $taps] 1]
            set right [lindex [track_span [lindex $pair 1] $taps] 0]
            if {$left + 1.0 < $right} {
                lappend lines $present
                continue
            }
            lappend stacked $present
        }
        foreach net $present {
            lappend lines [list $net]
        }
    }
    set rest [track_order [lmap net $nets {expr {[corridor_x $net] eq "" ? $net : [continue]}}]]
    if {[llength $lines]} {
        set rest [concat VSS [lsearch -all -inline -not -exact $rest VSS]]
    }
    if {[llength $stacked]} {
        set lines [concat [list VSS] $lines]
    }
    foreach net $rest {
        lappend lines [list $net]
    }
    return [list $lines $stacked]
}

proc channel_height {taps} {
    return [expr {[llength [lindex [channel_lines $taps] 0]] * $::track_pitch}]
}

# Draws the tracks of one channel from y0 in the given direction, taps being a list of
# {net x}. Returns the y of each net's track, and the y that its stubs reach, which for
# both nets of a stacked pair is the far line, so that their stubs match.
proc channel {taps y0 direction} {
    global track_pitch matched
    lassign [channel_lines $taps] lines stacked

    set spans [dict create]
    set island {}
    foreach line $lines {
        foreach net $line {
            dict set spans $net [track_span $net $taps]
            if {[corridor_x $net] ne ""} {
                lappend island {*}[dict get $spans $net]
            }
        }
    }
    foreach {a b} $matched {
        if {[dict exists $spans $a] && [dict exists $spans $b]} {
            set end [highest [list [lindex [dict get $spans $a] 1] [lindex [dict get $spans $b] 1]]]
            dict set spans $a [lreplace [dict get $spans $a] 1 1 $end]
            dict set spans $b [lreplace [dict get $spans $b] 1 1 $end]
        }
    }
    if {[llength $island]} {
        dict set spans VSS [list [lowest [concat $island [dict get $spans VSS]]] \
            [highest [concat $island [dict get $spans VSS]]]]
    }

    set tracks [dict create]
    set i 0
    foreach line $lines {
        set y [expr {$y0 + $direction * ($i + 0.5) * $track_pitch}]
        foreach net $line {
            lassign [dict get $spans $net] left right
            rect m3 [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {$right + 0.2}] [expr {$y + 0.15}]
            square via3 [spine_x $net] $y 0.15
            spine_reach $net $y
            if {$net eq "VSS" && [llength $island]} {
                foreach x [shield_xs] {
                    if {$x > $left && $x < $right} {
                        square via3 $x $y 0.15
                        lappend ::shield_ys $y
                    }
                }
            }
            dict set tracks $net $y
        }
        incr i
    }
    set reach $tracks
    foreach pair $stacked {
        lassign $pair near far
        dict set reach $near [dict get $tracks $far]
    }
    return [list $tracks $reach]
}

# TRANSISTOR ROWS
proc device_cell {type w l} {
    set name [list $type $w $l]
    if {[info exists ::cells($name)]} {
        return $::cells($name)
    }
    set generator [dict get {nlv sg13_lv_nmos plv sg13_lv_pmos nhv sg13_hv_nmos} $type]
    set ::cells($name) [magic::gencell_makecell sg13g2::$generator w $w l $l nf 1 m 1 \
        guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    return $::cells($name)
}

proc half_width {device} {
    return [expr {[lindex [dict get $::size_of $device] 2] / 2.0 + 0.19 + 0.15}]
}

# Units are {device dummy}, where a dummy takes the size of the unit before it, or of the
# next one at the start of a row.
proc resolve {names} {
    set units {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        set name [lindex $names $i]
        if {$name ne "d"} {
            lappend units [list $name 0]
        } elseif {$i == 0} {
            lappend units [list [lindex $names 1] 1]
        } else {
            lappend units [list [lindex $units end 0] 1]
        }
    }
    return $units
}

proc mirror_unit {unit} {
    lassign $unit device dummy
    if {!$dummy && [dict exists $::image_of $device]} {
        return [list [dict get $::image_of $device] 0]
    }
    return [list $device 1]
}

proc units_width {units} {
    set width [expr {-$::unit_gap}]
    foreach unit $units {
        set width [expr {$width + 2 * [half_width [lindex $unit 0]] + $::unit_gap}]
    }
    return $width
}

# centres of units laid from x, each with its side of the axis (0 off the axis)
proc arrange {units x side} {
    set plan {}
    foreach unit $units {
        set half [half_width [lindex $unit 0]]
        lappend plan [list [expr {$x + $half}] {*}$unit $side]
        set x [expr {$x + 2 * $half + $::unit_gap}]
    }
    return $plan
}

# island nets by their spine's distance from the axis, then TM, then the rest
proc rank {net} {
    set index 0
    foreach pair $::corridor {
        if {$net in $pair} {
            return $index
        }
        incr index
    }
    return [expr {$net in $::local ? $index : 99}]
}

# Drain, gate and source nets, in the order drawn from left to right. On either side of
# the axis the terminal on the innermost island net faces the axis, and a unit with none
# is drawn as the image of its counterpart.
proc unit_nets {device dummy side body} {
    if {$dummy} {
        return [list $body $body $body]
    }
    lassign [lrange [dict get $::size_of $device] 4 6] drain gate source
    set inward [expr {[rank $drain] < [rank $source]}]
    if {($side < 0 && $inward) || ($side > 0 && !$inward)} {
        return [list $source $gate $drain]
    }
    return [list $drain $gate $source]
}

# Taps are a diffusion strip with a narrower contact strip down its middle.
proc ring {x0 y0 x1 y1 diffusion contact} {
    global ring_width
    set inset [expr {($ring_width - 0.26) / 2.0}]
    foreach {layer a t} [list $diffusion 0 $ring_width $contact $inset 0.26] {
        set left [expr {$x0 + $a}]
        set bottom [expr {$y0 + $a}]
        set right [expr {$x1 - $a}]
        set top [expr {$y1 - $a}]
        rect $layer $left $bottom $right [expr {$bottom + $t}]
        rect $layer $left [expr {$top - $t}] $right $top
        rect $layer $left $bottom [expr {$left + $t}] $top
        rect $layer [expr {$right - $t}] $bottom $right $top
    }
}

proc row {y name type body plan} {
    global size_of ring_space ring_width

    # units and their terminals
    set units {}
    set height 0.0
    set gate_taps {}
    set side_taps {}
    set straps [dict create]
    foreach unit $plan {
        lassign $unit xc device dummy side
        lassign [dict get $size_of $device] kind w l
        set nets [unit_nets $device $dummy $side $body]
        set reach [expr {$l / 2.0 + 0.19}]
        lappend units [list $xc $w $l $nets]
        foreach net [list [lindex $nets 0] [lindex $nets 2]] x [list [expr {$xc - $reach}] [expr {$xc + $reach}]] {
            if {$net in $::local} {
                dict lappend straps $net [list $x $w]
            } else {
                lappend side_taps [list $net $x]
            }
        }
        lappend gate_taps [list [lindex $nets 1] $xc]
        set height [expr {max($height, $w)}]
    }
    set first [lindex $plan 0]
    set last [lindex $plan end]
    set left [expr {[lindex $first 0] - [half_width [lindex $first 1]]}]
    set right [expr {[lindex $last 0] + [half_width [lindex $last 1]]}]
    puts "row $name: [llength $plan] units, [format %.1f [expr {$right - $left}]] um"

    # channels
    set ring_left [expr {$left - $ring_space - $ring_width}]
    set gate_top [expr {$y + [channel_height $gate_taps]}]
    set ring_bottom [expr {$gate_top + 0.7}]
    set row_y [expr {$ring_bottom + $ring_width + $ring_space + 0.3}]
    set side_bottom [expr {$row_y + $height + 0.5}]
    set ring_top [expr {$side_bottom + [channel_height $side_taps] + $ring_space + $ring_width}]

    lassign [channel $gate_taps $gate_top -1] gate_tracks gate_reach
    lassign [channel $side_taps $side_bottom 1] side_tracks side_reach

    # units
    foreach unit $units {
        lassign $unit xc w l nets
        place [device_cell $type $w $l] $xc [expr {$row_y + $w / 2.0}]
    }

    # stubs
    # Drains and sources are taken up from the top ends of their columns, so that the
    # two stubs of one unit run side by side only as far as the channel.
    foreach unit $units {
        lassign $unit xc w l nets
        set reach [expr {$l / 2.0 + 0.19}]
        set ytop [expr {$row_y + $w + 0.025}]
        set ygate [expr {$row_y - 0.125}]
        foreach net [list [lindex $nets 0] [lindex $nets 2]] side {-1 1} {
            set xs [expr {$xc + $side * $reach}]
            rect m1 [expr {$xs - 0.13}] [expr {max($ytop - 0.3, $row_y + 0.2)}] [expr {$xs + 0.13}] [expr {$ytop + 0.35}]
            if {$net in $::local} {
                continue
            }
            set yt [dict get $side_tracks $net]
            set yr [dict get $side_reach $net]
            square via1 $xs [expr {$ytop + 0.15}] 0.13
            rect m2 [expr {$xs - 0.15}] [expr {$ytop}] [expr {$xs + 0.15}] [expr {$yr + 0.2}]
            square via2 $xs $yt 0.15
        }

        # The gate contact is brought down on metal 1 so that its via clears the
        # drain and source vias of short units.
        set yt [dict get $gate_tracks [lindex $nets 1]]
        set yr [dict get $gate_reach [lindex $nets 1]]
        rect m1 [expr {$xc - 0.13}] [expr {$ygate - 0.7}] [expr {$xc + 0.13}] $ygate
        square via1 $xc [expr {$ygate - 0.5}] 0.13
        rect m2 [expr {$xc - 0.15}] [expr {$yr - 0.2}] [expr {$xc + 0.15}] [expr {$ygate - 0.35}]
        square via2 $xc $yt 0.15
    }

    # A local net joins two neighbouring terminals on metal 1 across the top of the units.
    dict for {net ends} $straps {
        set xs [lmap end $ends {lindex $end 0}]
        set from [lowest $xs]
        set to [highest $xs]
        foreach tap $side_taps {
            if {[lindex $tap 1] > $from && [lindex $tap 1] < $to} {
                error "$net cannot be strapped past [lindex $tap 0] in row $name"
            }
        }
        set ytop [expr {$row_y + [highest [lmap end $ends {lindex $end 1}]] + 0.025}]
        foreach end $ends {
            lassign $end x top
            rect m1 [expr {$x - 0.13}] [expr {$row_y + $top}] [expr {$x + 0.13}] [expr {$ytop + 0.35}]
        }
        rect m1 [expr {$from - 0.13}] [expr {$ytop + 0.05}] [expr {$to + 0.13}] [expr {$ytop + 0.35}]
    }

    # guard ring and body
    set ring_right [expr {$right + $ring_space + $ring_width}]
    if {$type eq "plv"} {
        rect nwell [expr {$ring_left - 0.4}] [expr {$ring_bottom - 0.4}] \
            [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
        ring $ring_left $ring_bottom $ring_right $ring_top nsd nsc
    } else {
        ring $ring_left $ring_bottom $ring_right $ring_top psd psc
    }
    set xt [expr {$ring_left + $ring_width / 2.0}]
    set yt [expr {$ring_top + 1.0}]
    rect m1 [expr {$xt - 0.18}] [expr {$ring_top - $ring_width / 2.0}] [expr {$xt + 0.18}] [expr {$ring_top + 0.8}]
    square via1 $xt [expr {$ring_top + 0.5}] 0.15
    rect m2 [expr {$xt - 0.15}] [expr {$ring_top + 0.35}] [expr {$xt + 0.15}] [expr {$yt + 0.2}]
    square via2 $xt $yt 0.15
    channel [list [list $body $xt]] [expr {$yt - $::track_pitch / 2.0}] 1

    return [expr {$yt + 1.5}]
}

proc plain_row {y name type body names} {
    return [row $y $name $type $body [arrange [resolve $names] 0.0 0]]
}

proc mirrored_row {y name type body names gap} {
    set left [resolve $names]
    set right [lreverse [lmap unit $left {mirror_unit $unit}]]
    set x [expr {$::axis - $gap / 2.0 - [units_width $left]}]
    set plan [concat [arrange $left $x -1] [arrange $right [expr {$::axis + $gap / 2.0}] 1]]
    return [row $y $name $type $body $plan]
}

# CAPACITOR ROWS
proc capacitor_cell {w l} {
    set name [list cap $w $l]
    if {![info exists ::cells($name)]} {
        set ::cells($name) [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
    }
    return $::cells($name)
}

proc capacitor_size {name} {
    return [lrange [dict get $::capacitor_of [expr {$name eq "d" ? "CS" : $name}]] 0 1]
}

proc capacitor_pitch {name} {
    return [expr {max($::cap_pitch, [lindex [capacitor_size $name] 0] + 4.0)}]
}

proc capacitors_width {names} {
    set width 0.0
    foreach name $names {
        set width [expr {$width + [capacitor_pitch $name]}]
    }
    return $width
}

# Both plates leave the unit below it: the bottom plate through a metal 5 tab on one
# side, the top plate through a TopMetal1 tab on the other that comes down to metal 5
# clear of the MIM contact. The top tab is on the right, or on the left for an image.
proc capacitor_taps {cx cy w l side} {
    set yb [expr {$cy - $l / 2.0 - 0.6}]
    set xbottom [expr {$cx - $side * ($w / 2.0 - 0.2)}]
    rect m5 [expr {$xbottom - 0.8}] [expr {$yb - 2.0}] [expr {$xbottom + 0.8}] $yb
    square via4 $xbottom [expr {$yb - 1.4}] 0.2
    set xtop [expr {$cx + $side * ($w / 2.0 - 1.2)}]
    rect m6 [expr {$xtop - 1.0}] [expr {$yb - 4.2}] [expr {$xtop + 1.0}] [expr {$yb + 0.8}]
    square via5 $xtop [expr {$yb - 3.3}] 0.4
    rect m5 [expr {$xtop - 1.0}] [expr {$yb - 5.4}] [expr {$xtop + 1.0}] [expr {$yb - 2.4}]
    square via4 $xtop [expr {$yb - 4.9}] 0.2
    return [list [list $xbottom [expr {$yb - 1.4}]] [list $xtop [expr {$yb - 4.9}]]]
}

# An array row is split in two halves about the axis, the right half drawn as images.
proc capacitor_row {y names {mirrored 0}} {
    global capacitor_of cap_gap

    # units and their plates
    if {$mirrored} {
        if {[llength $names] % 2} {
            error "array row {$names} has no middle"
        }
        set half [expr {[llength $names] / 2}]
        set halves [list [lrange $names 0 [expr {$half - 1}]] [lrange $names $half end]]
        set starts [list [expr {$::axis - $::array_gap / 2.0 - [capacitors_width [lindex $halves 0]]}] \
            [expr {$::axis + $::array_gap / 2.0}]]
        set sides {1 -1}
    } else {
        set halves [list $names]
        set starts {0.0}
        set sides {1}
    }
    set units {}
    set taps {}
    set height 0.0
    foreach group $halves x $starts side $sides {
        foreach name $group {
            lassign [capacitor_size $name] w l
            set plates [expr {$name eq "d" ? {VSS VSS} : [lrange [dict get $capacitor_of $name] 2 3]}]
            set pitch [capacitor_pitch $name]
            set cx [expr {$x + $pitch / 2.0}]
            lappend units [list $cx $w $l $plates $side]
            lappend taps [list [lindex $plates 1] [expr {$cx - $side * ($w / 2.0 - 0.2)}]] \
                [list [lindex $plates 0] [expr {$cx + $side * ($w / 2.0 - 1.2)}]]
            set x [expr {$x + $pitch}]
            set height [expr {max($height, $l)}]
        }
    }
    set top [expr {$y + [channel_height $taps]}]
    set bottom [expr {$top + 6.6}]

    # units, bottoms aligned
    set stubs {}
    foreach unit $units {
        lassign $unit cx w l plates side
        set cy [expr {$bottom + $l / 2.0}]
        place [capacitor_cell $w $l] $cx $cy
        lassign [capacitor_taps $cx $cy $w $l $side] bottom_tap top_tap
        lappend stubs [list [lindex $plates 1] {*}$bottom_tap] [list [lindex $plates 0] {*}$top_tap]
    }

    lassign [channel $taps $top -1] tracks reach
    foreach stub $stubs {
        lassign $stub net xs ys
        set yt [dict get $tracks $net]
        set yr [dict get $reach $net]
        rect m4 [expr {$xs - 0.2}] [expr {$yr - 0.2}] [expr {$xs + 0.2}] [expr {$ys + 0.2}]
        square via3 $xs $yt 0.15
    }
    return [expr {$bottom + $height + 0.6 + $cap_gap}]
}

# BUILD
load dts_core

# The axis lies as far right as the widest mirrored half needs.
set axis 0.0
foreach part $floorplan {
    switch [lindex $part 0] {
        mirror {
            lassign $part kind name type body names gap
            set half [expr {$gap / 2.0 + [units_width [resolve $names]]}]
        }
        array {
            set names [lindex $part 1]
            set half [expr {$array_gap / 2.0 + [capacitors_width [lrange $names 0 [expr {[llength $names] / 2 - 1}]]]}]
        }
        default {
            set half 0.0
        }
    }
    set axis [expr {max($axis, $half)}]
}

# BUS takes the spine next to the core, so that the bus, which 32 channels share, carries
# as little of each channel's wiring as it can.
foreach net [concat BUS $critical] {
    spine_x $net
}
set y 0.0
foreach part $floorplan {
    set rest [lrange $part 1 end]
    switch [lindex $part 0] {
        mos {set y [plain_row $y {*}$rest]}
        mirror {set y [mirrored_row $y {*}$rest]}
        caps {set y [capacitor_row $y {*}$rest]}
        array {set y [capacitor_row $y {*}$rest 1]}
    }
}

# SPINES AND PORTS
dict for {net spine} $spines {
    lassign $spine x ys
    if {$ys eq ""} {
        continue
    }
    rect m4 [expr {$x - 0.15}] [expr {[lowest $ys] - 0.3}] [expr {$x + 0.15}] [expr {[highest $ys] + 0.3}]
}

# The shields run the height of the corridor.
set corridor_ys $shield_ys
foreach pair $corridor {
    foreach net $pair {
        lappend corridor_ys {*}[lindex [dict get $spines $net] 1]
    }
}
foreach x [shield_xs] {
    rect m4 [expr {$x - 0.15}] [expr {[lowest $corridor_ys] - 0.3}] [expr {$x + 0.15}] [expr {[highest $corridor_ys] + 0.3}]
}

proc spine_label {net} {
    lassign [dict get $::spines $net] x ys
    set top [expr {[highest $ys] + 0.3}]
    box [grid [expr {$x - 0.15}]]um [grid [expr {$top - 0.3}]]um [grid [expr {$x + 0.15}]]um [grid $top]um
    label $net c m4
}

set index 1
foreach port $ports {
    spine_label $port
    port make $index
    incr index
}
foreach island {P N} {
    spine_label $island
}

# OUTPUT
select top cell
puts "dts_core: [box width] um x [box height] um"
puts "axis: [format %.2f $axis] um"
gds write dts_core.gds
quit -noprompt
