# SIZES
# Device sizes are the schematic's (spice/hagro_comparator.spice). The pairs are split into
# groups of fingers at the schematic's finger width, and every other device is drawn one
# finger per unit, so that each keeps its schematic's model bin.
set first_finger 12.0      ;# input pair, um per finger
set first_group 6          ;# fingers per half of XM1A or XM1B
set second_finger 8.0      ;# second pair
set second_group 4
set pair_length 0.5
set dummy_group 2          ;# fingers of each end dummy

set first_load 16.0        ;# XR1A, XR1B
set second_load 38.0       ;# XR2A, XR2B
set pole_width 10.0        ;# XC1A, XC1B, across the cell
set pole_length 8.0        ;# XC1A, XC1B, down the cell

set tail_width 4.0         ;# bias unit, w = 4, l = 1
set tail_length 1.0
set first_tail 24
set second_tail 8

# PLACES
set edge 26.0              ;# half width of the cell
set track_pitch 0.74

# HELPERS
units microns
snap internal
drc off
cellname create hagro_comparator
load hagro_comparator

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square metal3 $x $y 0.19
    square via2 $x $y 0.14
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.28}] [expr {$y - 0.22}] [expr {$x + 0.28}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.28}] [expr {$y - 0.22}] [expr {$x + 0.28}] [expr {$y + 0.22}]
    square via3 $x $y 0.16
}

# from metal 1 up to the given metal
proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {via3 $x $y}
}

proc hwire {layer x1 x2 y half} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pin {net layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $net center $layer
}

# Every generated cell used here is symmetric about its origin, which lands on (x, y).
proc place {device name x y orient args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    switch $orient {
        r90 {clockwise 90}
        flip {sideways}
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

# ROWS, TOP DOWN
# Stage A's wiring lies left of x = 0 and mirrors stage B's on the right.
set pitch [expr {$pair_length + 0.29}]
set tail_half [expr {$tail_width / 2.0 + 0.655}]
set dummy_half [expr {$dummy_group * $pitch / 2.0 + 0.57}]
set first_half [expr {4 * ($first_group * $pitch / 2.0 + 0.57) + 2 * $dummy_half}]
set second_half [expr {4 * ($second_group * $pitch / 2.0 + 0.57) + 2 * $dummy_half}]

set top 0.0
set y_tail1 [expr {$top - 0.5 - $tail_half}]
set y_pair1 [expr {$y_tail1 - $tail_half - 0.265 - 1.4 - 0.265 - $first_half}]
set y_join [expr {$y_pair1 - $first_half - 1.1}]
set y_row3 [expr {$y_join - 5.8}]
set y_tail2 [expr {$y_row3 - 4.2 - 1.0 - 0.5 - $tail_half}]
set y_pair2 [expr {$y_tail2 - $tail_half - 0.265 - 1.4 - 0.265 - $second_half}]
set y_split [expr {$y_pair2 - $second_half - 0.265 - 0.8}]
set y_load2 [expr {$y_split - 0.8 - 2.75}]
set y_feed [expr {$y_load2 - 2.75 - 0.9}]
set rail_vdd [expr {$y_load2 - 2.75 - 2.0}]
set track_top [expr {$rail_vdd - 2 * $tail_half - 0.9}]
set rail_vss [expr {$track_top - 8 * $track_pitch - 5.2}]
set bottom [expr {$rail_vss - 0.5}]

# TAILS
# One row of w = 4 fingers under a VDD rail: the even columns are VDD, run up to the ring,
# the odd ones are the tail node, strapped in metal 2, and the gates are joined below.
proc tail {name fingers y} {
    global tail_width tail_length tail_half
    place sky130_fd_pr__pfet_01v8 $name 0 $y none w $tail_width l $tail_length nf $fingers \
        topc 0 botc 1 viagt 100
    set step [expr {$tail_length + 0.29}]
    set diff_top [expr {$y + $tail_half - 0.475}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {($k - $fingers / 2.0) * $step}]
        if {$k % 2 == 0} {
            vwire metal1 $x [expr {$diff_top - 0.2}] [expr {$y + $tail_half}] 0.115
        } else {
            via1 $x [expr {$y - 0.6}]
        }
    }
    set reach [expr {($fingers / 2.0 - 1) * $step}]
    hwire metal2 [expr {-$reach - 0.13}] [expr {$reach + 0.13}] [expr {$y - 0.6}] 0.25
    set pad_y [expr {$y - $tail_half + 0.515}]
    set reach [expr {($fingers - 1) / 2.0 * $step + 0.48}]
    hwire metal1 -$reach $reach $pad_y 0.115
    stack 0 $pad_y 3
}

tail xmt1 $first_tail $y_tail1
tail xmt2 $second_tail $y_tail2

# INPUT PAIRS
# Each pair is a column of groups turned on their side, end dummy, A, B, B, A, end dummy,
# with neighbouring rings shared. Every group has the tail on its outer columns, so that
# each drain column sees the same neighbours. Drains and the tail are strapped in metal 2
# across the fingers: A's drains left of the centre line, B's right of it, the tail further
# out on both sides. A's gates are joined on the left and B's on the right.
proc pair {prefix y w fingers out_x tail_x drain_cover tail_cover} {
    global pitch pair_length dummy_group
    set group_half [expr {$fingers * $pitch / 2.0 + 0.57}]
    set dummy_half [expr {$dummy_group * $pitch / 2.0 + 0.57}]
    set half [expr {4 * $group_half + 2 * $dummy_half}]
    set gate_x [expr {$w / 2.0 + 0.32}]
    set groups [list \
        dummy [expr {$y + 4 * $group_half + $dummy_half}] $dummy_group {viagl 100} \
        a [expr {$y + 3 * $group_half}] $fingers {} \
        b [expr {$y + $group_half}] $fingers {} \
        b [expr {$y - $group_half}] $fingers {} \
        a [expr {$y - 3 * $group_half}] $fingers {} \
        dummy [expr {$y - 4 * $group_half - $dummy_half}] $dummy_group {viagr 100}]

    set index 0
    foreach {kind gy count ring} $groups {
        # the generator's drain columns are the even ones, here the tail's
        set cover [list viadrn $tail_cover viasrc $drain_cover]
        if {$kind eq "dummy"} {set cover {}}
        place sky130_fd_pr__pfet_01v8_lvt ${prefix}_$index 0 $gy r90 \
            w $w l $pair_length nf $count {*}$cover {*}$ring

        # gate pads joined down each side, over the dummies' end columns too
        set span [expr {($count - 1) / 2.0 * $pitch + 0.23}]
        if {$kind eq "dummy"} {set span [expr {$count / 2.0 * $pitch + 0.115}]}
        foreach side {-1 1} {
            vwire metal1 [expr {$side * $gate_x}] [expr {$gy - $span}] [expr {$gy + $span}] 0.115
        }
        switch $kind {
            a {via1 -$gate_x $gy}
            b {via1 $gate_x $gy}
        }

        for {set k 0} {$k <= $count} {incr k} {
            set sy [expr {$gy + ($count / 2.0 - $k) * $pitch}]
            if {$kind eq "dummy"} {
                # dummies are off: gate, drain and source all on the tail
                foreach side {-1 1} {
                    hwire metal1 [expr {$side * ($w / 2.0 - 0.1)}] [expr {$side * ($gate_x - 0.05)}] $sy 0.115
                    via1 [expr {$side * $tail_x}] $sy
                }
            } elseif {$k % 2 == 0} {
                foreach side {-1 1} {via1 [expr {$side * $tail_x}] $sy}
            } elseif {$kind eq "a"} {
                via1 -$out_x $sy
            } else {
                via1 $out_x $sy
            }
        }
        incr index
    }

    # one well over the column, tied to the tail through the outer ring sides
    set well_x [expr {$w / 2.0 + 0.83 + 0.265}]
    rect nwell -$well_x [expr {$y - $half - 0.265}] $well_x [expr {$y + $half + 0.265}]
    foreach side {-1 1} {
        via1 [expr {$side * $tail_x}] [expr {$y + $half}]
        via1 [expr {$side * $tail_x}] [expr {$y - $half}]
        vwire metal2 [expr {$side * $tail_x}] [expr {$y - $half - 0.16}] [expr {$y + $half + 0.16}] 0.25
    }

    # gate straps over A's and B's outer groups, equal in length
    set reach [expr {3 * $group_half + ($fingers - 1) / 2.0 * $pitch + 0.23}]
    foreach side {-1 1} {
        vwire metal2 [expr {$side * $gate_x}] [expr {$y - $reach}] [expr {$y + $reach}] 0.2
    }
    return [list $half $gate_x [expr {$y + $reach}] [expr {$y + 3 * $group_half + ($fingers / 2.0 - 1) * $pitch}]]
}

# Metal 1 covers only the middle of each drain column, under the drain straps, which keeps
# the drains' coupling to the tail columns and to the gates low.
set out1_x 0.9
set tail1_x 2.6
set out2_x 0.9
set tail2_x 2.0
lassign [pair xm1 $y_pair1 $first_finger $first_group $out1_x $tail1_x 20 50] half1 gate1_x gate1_top drain1_top
lassign [pair xm2 $y_pair2 $second_finger $second_group $out2_x $tail2_x 30 60] half2 gate2_x gate2_top drain2_top

# tails down to the pairs
foreach side {-1 1} {
    vwire metal2 [expr {$side * $tail1_x}] [expr {$y_pair1 + $half1}] [expr {$y_tail1 - 0.35}] 0.25
    vwire metal2 [expr {$side * $tail2_x}] [expr {$y_pair2 + $half2}] [expr {$y_tail2 - 0.35}] 0.25
}

# FIRST STAGE LOADS AND POLE CAPACITORS
# Load segments run across, top down: dummy, XR1A, XR1B, dummy. A's drain end is on the left
# and B's on the right. The pole capacitors stand either side, bottom-plate contacts outward.
proc loads {name y length} {
    place sky130_fd_pr__res_high_po_0p69 $name 0 $y r90 w 0.69 l $length nx 4 viagt 100 viagb 100
}
proc segment_y {y i} {
    return [expr {$y + (1.5 - $i) * 1.17}]
}

# Drain-end drops, VSS-end bars and the ring ties of one load row. Each drop runs the full
# height of the row on both sides, so that A and B cross the same pads.
proc load_wiring {y length drop_x bar_x} {
    set pad_inner [expr {$length / 2.0 - 0.055}]
    set ring_x [expr {$length / 2.0 + 2.645}]
    foreach side {-1 1} own {1 2} {
        set bar [expr {$side * $bar_x}]
        foreach i {0 1 2 3} {
            if {$i != $own} {via1 $bar [segment_y $y $i]}
        }
        vwire metal2 $bar [expr {[segment_y $y 0] + 0.16}] [expr {[segment_y $y 3] - 0.16}] 0.2
        foreach i {0 3} {
            set sy [segment_y $y $i]
            rect metal1 [expr {$side * ($pad_inner + 2.0)}] [expr {$sy - 0.295}] \
                [expr {$side * ($ring_x - 0.05)}] [expr {$sy + 0.295}]
        }
        via1 [expr {$side * $drop_x}] [segment_y $y $own]
    }
}

loads xr1 $y_row3 $first_load
load_wiring $y_row3 $first_load 8.4 9.6
set pole_x [expr {$first_load / 2.0 + 2.73 + 1.0 + $pole_width / 2.0 + 0.93}]
place sky130_fd_pr__cap_mim_m3_1 xc1a -$pole_x $y_row3 flip w $pole_width l $pole_length
place sky130_fd_pr__cap_mim_m3_1 xc1b $pole_x $y_row3 none w $pole_width l $pole_length

# load ring and VSS ends to the capacitors' bottom plates
foreach side {-1 1} {
    via2 [expr {$side * 9.6}] $y_row3
    hwire metal3 [expr {$side * 9.6}] [expr {$side * ($pole_x - $pole_width / 2.0 - 0.8)}] $y_row3 0.3
}

# FIRST STAGE OUTPUTS
# Each drain strap runs down to a junction, then across to its capacitor's top plate, and a
# trunk carries it past its load to the second pair's gates.
set plate_x [expr {$pole_x - 0.73}]
foreach side {-1 1} {
    set xo [expr {$side * $out1_x}]
    set xt [expr {$side * 8.4}]
    set xp [expr {$side * $plate_x}]
    vwire metal2 $xo $y_join [expr {$drain1_top + 0.16}] 0.2
    hwire metal2 $xo $xp $y_join 0.2
    via2 $xp $y_join
    via3 $xp $y_join
    vwire metal4 $xp [expr {$y_row3 + 3.0}] [expr {$y_join + 0.22}] 0.5
    vwire metal2 $xt [expr {$gate2_top - 0.4}] [expr {$y_join + 0.2}] 0.2
    hwire metal2 $xt [expr {$side * $gate2_x}] [expr {$gate2_top - 0.2}] 0.2
}

# SECOND STAGE LOADS AND OUTPUTS
loads xr2 $y_load2 $second_load
load_wiring $y_load2 $second_load 19.8 20.75
foreach side {-1 1} {
    set xo [expr {$side * $out2_x}]
    vwire metal2 $xo $y_split [expr {$drain2_top + 0.16}] 0.2
    hwire metal2 $xo [expr {$side * 19.8}] $y_split 0.2
}

# OUTPUT ROW
# PMOS under the VDD rail, NMOS on the VSS rail, one finger each, with metal 3 tracks between
# the rows. Nets on PMOS stubs alone sit highest and those on NMOS stubs lowest, so that the
# stubs of one column never meet. XM3A and XM3B, mirrored about the centre line, have their
# own well on TAIL3 and hang lower, clear of the VDD rail. Their gates are fed from above,
# not from a track, so that OUT2A and OUT2B meet the same neighbours.
set tracks {
    VBP 0 TAIL3 1 OUT4 2 OUT 3 OUT3 4 MIRROR 5 UNBIASED 6 BIASED 7 VBN 8
}
proc track_y {net} {
    global tracks track_top track_pitch
    return [expr {$track_top - [dict get $tracks $net] * $track_pitch}]
}
set track_ends [dict create]
proc track_reach {net x} {
    global track_ends
    if {[dict exists $track_ends $net]} {
        lassign [dict get $track_ends $net] low high
        dict set track_ends $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_ends $net [list $x $x]
    }
}

# A terminal's stub: metal 2 from a source or drain, metal 1 from a gate, to the net's track.
proc stub {net x y layer} {
    global tracks
    if {![dict exists $tracks $net]} return
    set ty [track_y $net]
    if {$layer eq "metal2"} {
        vwire metal2 $x $y $ty 0.13
        via2 $x $ty
    } else {
        vwire metal1 $x $y $ty 0.13
        via1 $x $ty
        via2 $x $ty
    }
    track_reach $net $x
}

# Metal 1 on a signal column only at its end toward the tracks, to keep its coupling to the
# rail column low. The generator's drain is the left column.
proc cover {terminals body w anchor} {
    lassign $terminals gate left right
    set part [expr {min(100, max(30, round(100 * 0.7 / $w)))}]
    set result {}
    foreach net [list $left $right] key {viadrn viasrc} {
        if {$net ne $body} {lappend result $key $anchor$part}
    }
    return $result
}

# One finger: kind p hangs from the VDD rail, kind n stands on the VSS rail. Terminals are
# {gate left right}; side puts the gate stub right (1) or left (-1) of the device. A body
# other than the rail is tied through the ring side that would have met the rail.
proc mos {kind device w l x terminals side body name {drop 0}} {
    global rail_vdd rail_vss tracks
    if {$kind eq "p"} {
        set half [expr {$w / 2.0 + 0.655}]
        set y [expr {$rail_vdd - $half - $drop}]
        place sky130_fd_pr__$device $name $x $y none w $w l $l nf 1 topc 0 botc 1 viagt 100 \
            {*}[cover $terminals $body $w +]
        set edge [expr {$y + $half}]
        set column_end [expr {$edge - 0.475 - $w}]
        set via_y [expr {$column_end + 0.16}]
        set pad_y [expr {$y - $half + 0.515}]
    } else {
        set half [expr {$w / 2.0 + 0.63}]
        set y [expr {$rail_vss + $half}]
        place sky130_fd_pr__$device $name $x $y none w $w l $l nf 1 topc 1 botc 0 viagb 100 \
            {*}[cover $terminals $body $w -]
        set edge [expr {$y - $half}]
        set column_end [expr {$edge + 0.475 + $w}]
        set via_y [expr {$column_end - 0.16}]
        set pad_y [expr {$y + $half - 0.51}]
    }
    lassign $terminals gate left right
    set sd [expr {$l / 2.0 + 0.145}]
    set xg [expr {$x + $side * ($sd + 0.48)}]

    # gate pad out to its stub beside the drain
    set pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]
    rect metal1 [expr {$x - $side * $pad_half}] [expr {$pad_y - 0.115}] [expr {$xg + $side * 0.13}] [expr {$pad_y + 0.115}]
    stub $gate $xg $pad_y metal1

    foreach net [list $left $right] xs [list [expr {$x - $sd}] [expr {$x + $sd}]] {
        if {$net eq $body} {
            vwire metal1 $xs $column_end $edge 0.115
        }
        if {[dict exists $tracks $net]} {
            via1 $xs $via_y
            stub $net $xs $via_y metal2
        }
    }
}

# Each device: {device w l {gate left right} side body x}. The NMOS row is placed on its own,
# closer in than the PMOS wells allow, to keep OUT3 and OUT4 short.
set p_lvt pfet_01v8_lvt
set n_lvt nfet_01v8_lvt
set pmos [list \
    xmo1  {pfet_01v8 2 0.15 {OUT4 VDD OUT} 1 VDD -12.665} \
    xmh2  {pfet_01v8 0.42 0.15 {BIASED VDD OUT4} 1 VDD -10.585} \
    xmt3e {pfet_01v8 4 1 {VBP TAIL3 VDD} -1 VDD -8.08} \
    xmt4a {pfet_01v8 4 1 {VBP VDD OUT4} 1 VDD -5.15} \
    xm3b  [list $p_lvt 2 0.35 {OUT2A TAIL3 OUT3} -1 TAIL3 -1.14] \
    xm3a  [list $p_lvt 2 0.35 {OUT2B MIRROR TAIL3} 1 TAIL3 1.14] \
    xmt3a {pfet_01v8 4 1 {VBP TAIL3 VDD} -1 VDD 5.15} \
    xmt3b {pfet_01v8 4 1 {VBP TAIL3 VDD} -1 VDD 8.08} \
    xmt3c {pfet_01v8 4 1 {VBP TAIL3 VDD} -1 VDD 11.01} \
    xmt3d {pfet_01v8 4 1 {VBP TAIL3 VDD} -1 VDD 13.94} \
    xmt3f {pfet_01v8 4 1 {VBP TAIL3 VDD} -1 VDD 16.87} \
    xme1  {pfet_01v8 0.42 0.15 {UNBIASED VDD BIASED} 1 VDD 19.375} \
]
set nmos [list \
    xmo2  {nfet_01v8 0.84 0.15 {OUT4 VSS OUT} 1 VSS -12.665} \
    xmh1  {nfet_01v8 0.42 0.15 {UNBIASED OUT3 VSS} 1 VSS -5.4} \
    xm4   [list $n_lvt 4 0.15 {OUT3 VSS OUT4} 1 VSS -3.27] \
    xmnb  [list $n_lvt 2 0.25 {MIRROR VSS OUT3} -1 VSS -1.09] \
    xmna  [list $n_lvt 2 0.25 {MIRROR MIRROR VSS} 1 VSS 1.09] \
    xmd1  {nfet_01v8 4 1 {VBN UNBIASED VSS} -1 VSS 5.15} \
    xme2  {nfet_01v8 0.42 0.15 {UNBIASED VSS BIASED} 1 VSS 19.375} \
]
foreach {name spec} $pmos {
    lassign $spec device w l terminals side body x
    set drop [expr {$body eq "TAIL3" ? 0.6 : 0}]
    mos p $device $w $l $x $terminals $side $body $name $drop
}
foreach {name spec} $nmos {
    lassign $spec device w l terminals side body x
    mos n $device $w $l $x $terminals $side $body $name
}

# wells: VDD either side, TAIL3 under XM3A and XM3B
set well_top [expr {$rail_vdd + 0.265}]
set well_bottom [expr {$rail_vdd - 2 * $tail_half - 0.265}]
rect nwell [expr {-12.665 - 1.055 - 0.265}] $well_bottom [expr {-5.15 + 1.215 + 0.265}] $well_top
rect nwell [expr {5.15 - 1.215 - 0.265}] $well_bottom [expr {19.375 + 0.79 + 0.265}] $well_top
rect nwell [expr {-1.14 - 0.89 - 0.265}] [expr {$rail_vdd - 0.6 - 3.31 - 0.265}] \
    [expr {1.14 + 0.89 + 0.265}] [expr {$rail_vdd - 0.6 + 0.265}]

# second stage outputs down over their loads and across to the gates of XM3B and XM3A
set feed_x [expr {1.14 + 0.32 + 0.48}]
set feed_pad [expr {$rail_vdd - 0.6 - 2 * 1.655 + 0.515}]
foreach side {-1 1} {
    set x [expr {$side * 19.8}]
    set xg [expr {$side * $feed_x}]
    vwire metal2 $x [expr {$y_feed - 0.2}] [expr {$y_split + 0.2}] 0.2
    hwire metal2 $x $xg $y_feed 0.2
    vwire metal2 $xg $feed_pad [expr {$y_feed + 0.2}] 0.13
    via1 $xg $feed_pad
}

# BIAS DETECT PULL-UP
# XMD2 (l = 20) stands on end beside the second pair: VDD at the top, UNBIASED at the bottom,
# its gate on VSS.
set pull_x 14.5
place sky130_fd_pr__pfet_01v8 xmd2 $pull_x $y_pair2 r90 w 0.42 l 20 nf 1 topc 0 botc 1 viagt 100
set pull_top [expr {$y_pair2 + 10.145}]
set pull_bottom [expr {$y_pair2 - 10.145}]
via1 [expr {$pull_x + 0.18}] $pull_top
via1 [expr {$pull_x + 0.865}] $pull_top
hwire metal2 [expr {$pull_x + 0.05}] [expr {$edge - 0.7}] $pull_top 0.2
via2 [expr {$edge - 0.7}] $pull_top
via3 [expr {$edge - 0.7}] $pull_top
via1 [expr {$pull_x - 0.35}] $y_pair2
hwire metal2 [expr {$pull_x - 0.48}] [expr {$edge - 2.5}] $y_pair2 0.2
via2 [expr {$edge - 2.5}] $y_pair2
via3 [expr {$edge - 2.5}] $y_pair2
via1 [expr {$pull_x + 0.18}] $pull_bottom
set unbiased_x [expr {$edge - 1.5}]
hwire metal2 [expr {$pull_x + 0.05}] $unbiased_x $pull_bottom 0.2
vwire metal2 $unbiased_x [track_y UNBIASED] [expr {$pull_bottom + 0.2}] 0.2
via2 $unbiased_x [track_y UNBIASED]
track_reach UNBIASED $unbiased_x

# PIN TRACKS
foreach net {VBP OUT VBN} {track_reach $net [expr {0.19 - $edge}]}
track_reach VBP [expr {$edge - 0.19}]

# TRACKS
dict for {net ends} $track_ends {
    lassign $ends low high
    set y [track_y $net]
    hwire metal3 [expr {$low - 0.19}] [expr {$high + 0.19}] $y 0.22
}

# VBP SPINE
# One metal 3 line down the centre feeds both tails and the output row's track, crossing
# A's and B's wiring alike.
vwire metal3 0 [track_y VBP] [expr {$y_tail1 - $tail_half + 0.515 + 0.19}] 0.2

# SUPPLIES
# VDD rails over each PMOS row, the VSS rail under the NMOS row, and metal 4 straps down both
# edges, VDD outermost. The capacitors' bottom-plate contacts lie under the VSS straps.
foreach rail [list [expr {$y_tail1 + $tail_half}] [expr {$y_tail2 + $tail_half}] $rail_vdd] {
    rect metal1 -$edge [expr {$rail - 0.115}] $edge [expr {$rail + 0.5}]
    foreach side {-1 1} {stack [expr {$side * ($edge - 0.7)}] [expr {$rail + 0.2}] 4}
}
rect metal1 -$edge $bottom $edge [expr {$rail_vss + 0.115}]
foreach side {-1 1} {
    stack [expr {$side * ($edge - 2.5)}] [expr {$rail_vss - 0.2}] 4
    stack [expr {$side * ($edge - 2.355)}] $y_load2 4
    rect metal4 [expr {$side * ($edge - 1.2)}] $bottom [expr {$side * ($edge - 0.2)}] $top
    rect metal4 [expr {$side * ($edge - 3.0)}] $bottom [expr {$side * ($edge - 2.0)}] $top
}

# PINS
set in_y [expr {$y_pair1 + 3 * ($first_group * $pitch / 2.0 + 0.57)}]
hwire metal2 -$edge -$gate1_x $in_y 0.2
hwire metal2 $gate1_x $edge $in_y 0.2
pin IN metal2 -$edge [expr {$in_y - 0.2}] [expr {-$edge + 0.6}] [expr {$in_y + 0.2}]
pin REF metal2 [expr {$edge - 0.6}] [expr {$in_y - 0.2}] $edge [expr {$in_y + 0.2}]
foreach net {VBP OUT VBN} {
    set y [track_y $net]
    pin $net metal3 -$edge [expr {$y - 0.22}] [expr {-$edge + 0.6}] [expr {$y + 0.22}]
}
pin VDD metal1 -$edge [expr {$top - 0.615}] [expr {-$edge + 1.0}] $top
pin VSS metal1 -$edge $bottom [expr {-$edge + 1.0}] [expr {$rail_vss + 0.115}]

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/hagro_comparator.gds
quit -noprompt
