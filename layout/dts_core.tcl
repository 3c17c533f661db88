# SIZES
# Transistors are drawn as single-finger units: w is one unit's width and n the
# number of units, so that n times w is the schematic's w times m.
#   device     type  w     l     n   drain   gate    source
set sizes {
    MBS        nlv   0.5   0.13  1   SP      BS      VCM
    MBR        nlv   0.5   0.13  1   SN      BR      VCM
    MBSP       nlv   6     0.13  1   SP      BSP     P
    MBRN       nlv   6     0.13  1   SN      BRN     N
    MPRST      nlv   0.8   0.13  1   P       PRST    VCM
    MNRST      nlv   0.8   0.13  1   N       NRST    VCM
    MSL        nlv   1     0.13  1   FB      SL      VREF
    MSB        nhv   4     0.6   1   BUS     SB      FB
    MTSTN      nlv   0.5   0.13  1   T       TST     VTST
    MTSTP      plv   0.5   0.13  1   T       TSTB    VTST
    MTCM       nlv   0.5   0.13  1   T       TSTB    VCM
    MINVN      nlv   0.3   0.13  1   TSTB    TST     VSS
    MINVP      plv   0.6   0.13  1   TSTB    TST     VDD
    fold.M1    plv   4     0.5   80  TAIL    VBP     VDD
    fold.M2    plv   3.5   0.13  20  F1      N       TAIL
    fold.M3    plv   3.5   0.13  20  F2      P       TAIL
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
    CTN        9.95   9.95   N       VCM
    CBAL       2.4    2.4    P       VSS
    CHS        8.2    8.2    TS      VSS
    CHR        8.2    8.2    TR      VSS
    fold.CC    48.2   48.2   CCTOP   F2
    bias.C1    8      8      VBFN    VSS
    bias.C2    8      8      VDD     VBFP
    bias.C3    36.5   36.5   VBCN    VSS
    bias.C4    12.9   12.9   VDD     VBCP
    bias.C5    25.8   25.8   VBN     VSS
    bias.C6    25.8   25.8   VDD     VBP
}

set ports {TS TR BUS VCM VREF VTST BS BR BSP BRN NRST PRST SL SB TST EN CCEN IBAMP VDD VSS}

set size_of [dict create]
foreach {device type w l n drain gate source} $sizes {
    dict set size_of $device [list $type $w $l $n $drain $gate $source]
}
set capacitor_of [dict create]
foreach {device w l top bottom} $capacitors {
    dict set capacitor_of $device [list $w $l $top $bottom]
}

# PLACEMENT
# Rows run from the bottom up. A unit named d is a dummy of its neighbour's size with
# every terminal on the row's body net.
proc abba {a b pairs} {
    set units {}
    for {set i 0} {$i < $pairs} {incr i} {
        lappend units $a $b $b $a
    }
    return $units
}

proc repeat {device count} {
    return [lrepeat $count $device]
}

# The hv row (SB and the Cc switch) sits between the N and P output rows, so that BUS
# runs over three short tracks.
set floorplan [list \
    [list caps [list fold.CC bias.C3]] \
    [list mos sinks nlv VSS [concat d [abba fold.M4 fold.M5 7] d]] \
    [list mos sinks nlv VSS [concat d [abba fold.M5 fold.M4 6] fold.M4 fold.M5 d]] \
    [list mos cascodes nlv VSS [concat [repeat out.M2 2] [repeat out.M3 2] out.M8 out.M6 \
        out.M9 out.M11 d [abba fold.M6 fold.M7 4] d \
        bias.M1 bias.M2 bias.M18 bias.M3 bias.M4 bias.M6 bias.M7 bias.M10 bias.M12 \
        bias.M13 bias.M14 bias.M15]] \
    [list mos hv nhv VSS [concat MSB [repeat fold.M12 2]]] \
    [list mos loads plv VDD [concat [repeat out.M1 2] [repeat out.M4 4] out.M7 out.M5 \
        out.M10 out.M12 d [abba fold.M10 fold.M11 2] d d [abba fold.M8 fold.M9 1] d \
        bias.M5 bias.M19 bias.M8 bias.M9 bias.M11 bias.M16 bias.M17]] \
    [list caps [list bias.C5 bias.C6 bias.C4]] \
    [list caps [list bias.C1 bias.C2]] \
    [list mos tail plv VDD [concat d [repeat fold.M1 40] d]] \
    [list mos tail plv VDD [concat d [repeat fold.M1 40] d]] \
    [list mos pair plv TAIL [concat d [abba fold.M2 fold.M3 10] d]] \
    [list mos test plv VDD [list MTSTP MINVP]] \
    [list mos switches nlv VSS [list MBS MBR MBSP MBRN MPRST MNRST MSL MTSTN MTCM MINVN]] \
]

# The unit capacitors sit in a ring of dummies. CS and CR alternate in both rows, and
# the feedback and test units on island P mirror those on island N about the centre.
# A row may give its own track order, here so that both islands have a quiet track on
# their outer side.
lappend floorplan \
    {caps {d   d    d    d    d    d}} \
    {caps {CBAL d    CTP  CTN  d    d} {T VSS P N VCM}} \
    {caps {d   CFP  CFP  CF   CF   d}} \
    {caps {d   CS   CR   CS   CR   d}} \
    {caps {d   CR   CS   CR   CS   d}} \
    {caps {d   d    d    d    d    d}} \
    {caps {CHS CHR}}

# GEOMETRY
set unit_gap 0.6                ;# between unit diffusions
set track_pitch 1.0
set spine_pitch 1.2
set ring_space 1.0              ;# devices to guard ring
set ring_width 0.6
set cap_pitch 14.0
set cap_gap 1.0                 ;# above each capacitor row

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

# NETS AND TRACKS
# Every net has one metal 4 spine on the left. Each transistor row has a channel of
# metal 3 tracks below it for gates and one inside its guard ring above it for drains
# and sources, and each terminal drops a metal 2 stub onto its net's track.
set spines [dict create]
set spine_edge -4.0

proc spine_x {net} {
    global spines spine_edge spine_pitch
    if {![dict exists $spines $net]} {
        dict set spines $net [list [expr {$spine_edge - [dict size $spines] * $spine_pitch}] {}]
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

# Draws the tracks of one channel: taps is a list of {net x}, the tracks stack from
# y0 in the given direction in the order of nets, and the y of each net's track is
# returned.
proc channel {taps y0 direction nets} {
    global track_pitch matched

    # track ends, matched pairs to the longer of the two
    set ends [dict create]
    foreach tap $taps {
        lassign $tap net x
        if {![dict exists $ends $net] || $x > [dict get $ends $net]} {
            dict set ends $net $x
        }
    }
    foreach {a b} $matched {
        if {[dict exists $ends $a] && [dict exists $ends $b]} {
            set end [expr {max([dict get $ends $a], [dict get $ends $b])}]
            dict set ends $a $end
            dict set ends $b $end
        }
    }

    set tracks [dict create]
    set i 0
    foreach net $nets {
        set y [expr {$y0 + $direction * ($i + 0.5) * $track_pitch}]
        dict set tracks $net $y
        set left [spine_x $net]
        set right [expr {max($left, [dict get $ends $net])}]
        rect m3 [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {$right + 0.2}] [expr {$y + 0.15}]
        square via3 $left $y 0.15
        spine_reach $net $y
        incr i
    }
    return $tracks
}

# The island nets take the inner spines and the nearest tracks, in mirror order about
# TAIL, so that islands P and N see the same wiring. No island net runs beside FB, TS
# or TR, because such a coupling adds to CF, CS or CR and moves the gain (10 fF beside
# FB is 3.5 %). The fast nodes and bias lines of the amplifier follow, and the switch
# gates last, in mirror order so that BS and BR, BSP and BRN, PRST and NRST carry
# matched loads.
set critical {FB VREF SP P TAIL N SN VSS TS TR XN XP GP GN F2 F1 LEFT LOADR LOADL CCTOP VBCN VBCP VBN VBP BUS SL PRST BSP BS BR BRN NRST}

# The mirrored capacitors of island N lie further from the spines than those of island
# P, so each track of a matched pair runs as far as the longer one.
set matched {P N SP SN TS TR}

proc track_order {taps} {
    set nets [lsort -unique [lmap tap $taps {lindex $tap 0}]]
    set first [lmap net $::critical {expr {$net in $nets ? $net : [continue]}}]
    return [concat $first [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
}

proc channel_height {taps} {
    global track_pitch
    set nets [lsort -unique [lmap tap $taps {lindex $tap 0}]]
    return [expr {[llength $nets] * $track_pitch}]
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

proc row {y name type body units} {
    global size_of unit_gap ring_space ring_width

    # units and their terminals
    set plan {}
    set x 0.0
    set height 0.0
    set previous {}
    for {set i 0} {$i < [llength $units]} {incr i} {
        set device [lindex $units $i]
        if {$device eq "d"} {
            set neighbour [expr {$i == 0 ? [lindex $units 1] : $previous}]
            set size [dict get $size_of $neighbour]
            set nets [list $body $body $body]
        } else {
            set size [dict get $size_of $device]
            set nets [lrange $size 4 6]
            set previous $device
        }
        lassign $size kind w l
        set half [expr {$l / 2.0 + 0.19 + 0.15}]
        set xc [expr {$x + $half}]
        lappend plan [list $xc $w $l $nets]
        set x [expr {$xc + $half + $unit_gap}]
        set height [expr {max($height, $w)}]
    }
    set right [expr {$x - $unit_gap}]
    puts "row $name: [llength $units] units, [format %.1f $right] um"

    # channels
    set gate_taps {}
    set side_taps {}
    foreach unit $plan {
        lassign $unit xc w l nets
        set reach [expr {$l / 2.0 + 0.19}]
        lappend side_taps [list [lindex $nets 0] [expr {$xc - $reach}]]
        lappend side_taps [list [lindex $nets 2] [expr {$xc + $reach}]]
        lappend gate_taps [list [lindex $nets 1] $xc]
    }
    set ring_left [expr {-$ring_space - $ring_width}]

    set gate_top [expr {$y + [channel_height $gate_taps]}]
    set ring_bottom [expr {$gate_top + 0.7}]
    set row_y [expr {$ring_bottom + $ring_width + $ring_space + 0.3}]
    set side_bottom [expr {$row_y + $height + 0.5}]
    set ring_top [expr {$side_bottom + [channel_height $side_taps] + $ring_space + $ring_width}]

    set gate_tracks [channel $gate_taps $gate_top -1 [track_order $gate_taps]]
    set side_tracks [channel $side_taps $side_bottom 1 [track_order $side_taps]]

    # units
    foreach unit $plan {
        lassign $unit xc w l nets
        set cell [device_cell $type $w $l]
        place $cell $xc [expr {$row_y + $w / 2.0}]
    }

    # stubs
    # Drains and sources are taken up from the top ends of their columns, so that the
    # two stubs of one unit run side by side only as far as the channel.
    foreach unit $plan {
        lassign $unit xc w l nets
        set reach [expr {$l / 2.0 + 0.19}]
        set ytop [expr {$row_y + $w + 0.025}]
        set ygate [expr {$row_y - 0.125}]
        foreach net [list [lindex $nets 0] [lindex $nets 2]] side {-1 1} {
            set xs [expr {$xc + $side * $reach}]
            set yt [dict get $side_tracks $net]
            rect m1 [expr {$xs - 0.13}] [expr {max($ytop - 0.3, $row_y + 0.2)}] [expr {$xs + 0.13}] [expr {$ytop + 0.35}]
            square via1 $xs [expr {$ytop + 0.15}] 0.13
            rect m2 [expr {$xs - 0.15}] [expr {$ytop}] [expr {$xs + 0.15}] [expr {$yt + 0.2}]
            square via2 $xs $yt 0.15
        }

        # The gate contact is brought down on metal 1 so that its via clears the
        # drain and source vias of short units.
        set yt [dict get $gate_tracks [lindex $nets 1]]
        rect m1 [expr {$xc - 0.13}] [expr {$ygate - 0.7}] [expr {$xc + 0.13}] $ygate
        square via1 $xc [expr {$ygate - 0.5}] 0.13
        rect m2 [expr {$xc - 0.15}] [expr {$yt - 0.2}] [expr {$xc + 0.15}] [expr {$ygate - 0.35}]
        square via2 $xc $yt 0.15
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
    channel [list [list $body $xt]] [expr {$yt - $::track_pitch / 2.0}] 1 [list $body]

    return [expr {$yt + 1.5}]
}

# CAPACITOR ROWS
proc capacitor_cell {w l} {
    set name [list cap $w $l]
    if {![info exists ::cells($name)]} {
        set ::cells($name) [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
    }
    return $::cells($name)
}

# Both plates leave the unit below it: the bottom plate through a metal 5 tab on the
# left, the top plate through a TopMetal1 tab on the right that comes down to metal 5
# clear of the MIM contact.
proc capacitor_taps {cx cy w l} {
    set yb [expr {$cy - $l / 2.0 - 0.6}]
    set left [expr {$cx - $w / 2.0 - 0.6}]
    rect m5 $left [expr {$yb - 2.0}] [expr {$left + 1.6}] $yb
    set xbottom [expr {$left + 0.8}]
    square via4 $xbottom [expr {$yb - 1.4}] 0.2
    set xtop [expr {$cx + $w / 2.0 - 1.2}]
    rect m6 [expr {$xtop - 1.0}] [expr {$yb - 4.2}] [expr {$xtop + 1.0}] [expr {$yb + 0.8}]
    square via5 $xtop [expr {$yb - 3.3}] 0.4
    rect m5 [expr {$xtop - 1.0}] [expr {$yb - 5.4}] [expr {$xtop + 1.0}] [expr {$yb - 2.4}]
    square via4 $xtop [expr {$yb - 4.9}] 0.2
    return [list [list $xbottom [expr {$yb - 1.4}]] [list $xtop [expr {$yb - 4.9}]]]
}

proc capacitor_row {y names {order {}}} {
    global capacitor_of cap_pitch cap_gap

    # units and their plates
    set units {}
    set taps {}
    set x 0.0
    set height 0.0
    foreach name $names {
        if {$name eq "d"} {
            lassign [dict get $capacitor_of CS] w l
            set plates {VSS VSS}
        } else {
            lassign [dict get $capacitor_of $name] w l top bottom
            set plates [list $top $bottom]
        }
        set pitch [expr {max($cap_pitch, $w + 4.0)}]
        set cx [expr {$x + $pitch / 2.0}]
        lappend units [list $cx $w $l $plates]
        lappend taps [list [lindex $plates 1] [expr {$cx - $w / 2.0 + 0.2}]] \
            [list [lindex $plates 0] [expr {$cx + $w / 2.0 - 1.2}]]
        set x [expr {$x + $pitch}]
        set height [expr {max($height, $l)}]
    }
    set bottom [expr {$y + [channel_height $taps] + 6.6}]

    # units, bottoms aligned
    set stubs {}
    foreach unit $units {
        lassign $unit cx w l plates
        set cy [expr {$bottom + $l / 2.0}]
        place [capacitor_cell $w $l] $cx $cy
        lassign [capacitor_taps $cx $cy $w $l] bottom_tap top_tap
        lappend stubs [list [lindex $plates 1] {*}$bottom_tap] [list [lindex $plates 0] {*}$top_tap]
    }

    if {$order eq ""} {
        set order [track_order $taps]
    }
    set tracks [channel $taps $y 1 $order]
    foreach stub $stubs {
        lassign $stub net xs ys
        set yt [dict get $tracks $net]
        rect m4 [expr {$xs - 0.2}] [expr {$yt - 0.2}] [expr {$xs + 0.2}] [expr {$ys + 0.2}]
        square via3 $xs $yt 0.15
    }
    return [expr {$bottom + $height + 0.6 + $cap_gap}]
}

# BUILD
load dts_core
# BUS takes the spine next to the core, so that the bus, which 32 channels share, carries
# as little of each channel's wiring as it can.
foreach net [concat BUS $critical] {
    spine_x $net
}
set y 0.0
foreach part $floorplan {
    if {[lindex $part 0] eq "mos"} {
        set y [row $y {*}[lrange $part 1 end]]
    } else {
        set y [capacitor_row $y {*}[lrange $part 1 end]]
    }
}

# SPINES AND PORTS
dict for {net spine} $spines {
    lassign $spine x ys
    if {$ys eq ""} {
        continue
    }
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
}
set index 1
foreach port $ports {
    lassign [dict get $spines $port] x ys
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    box [grid [expr {$x - 0.15}]]um [grid [expr {$top - 0.3}]]um [grid [expr {$x + 0.15}]]um [grid $top]um
    label $port c m4
    port make $index
    incr index
}
foreach island {P N} {
    lassign [dict get $spines $island] x ys
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    box [grid [expr {$x - 0.15}]]um [grid [expr {$top - 0.3}]]um [grid [expr {$x + 0.15}]]um [grid $top]um
    label $island c m4
}

# OUTPUT
select top cell
puts "dts_core: [box width] um x [box height] um"
gds write dts_core.gds
quit -noprompt
