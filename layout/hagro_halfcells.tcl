# SIZES
# A change to either of the first two goes into spice/hagro_halfcells.spice in the same commit.
set resistor_length 33.5   ;# each timing-resistor segment, um
set mim_side 14.07         ;# each MIM plate, square, um

set reset_width 16         ;# reset PMOS, as the schematic's
set enable_width 14        ;# enable NMOS, as the schematic's

set pitch 2.1              ;# logic columns, rings apart
set rail_vdd 27.0
set track_top 13.5
set track_pitch 0.74
set gate_offset 0.70       ;# gate stubs run beside the drain, clear of its via

# HELPERS
units microns
snap internal
drc off
cellname create hagro_halfcells
load hagro_halfcells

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

proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {via3 $x $y}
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
    set def [instance list celldef $name]
    return [cellname list property $def FIXED_BBOX]
}

# LOGIC ROW
# Each column holds a PMOS under the VDD rail and an NMOS on the VSS rail, one finger each, so
# that every device keeps the model bin of its schematic width. Terminals are
# {gate left right}, and a rail net on a side is tied to its rail.
set columns {
    {xdr1    {pfet_01v8_hvt 12 {ph1b VDD ph1}}     {nfet_01v8 4 {ph1b VSS ph1}}}
    {xna1_b  {pfet_01v8_hvt 2 {pdb VDD ph1b}}      {nfet_01v8 3 {pdb VSS n1a}}}
    {xna1_a  {pfet_01v8_hvt 2 {q VDD ph1b}}        {nfet_01v8 3 {q n1a ph1b}}}
    {xck1    {pfet_01v8_hvt 1 {q VDD clkb}}        {nfet_01v8 0.42 {q VSS clkb}}}
    {xck2    {pfet_01v8_hvt 3 {clkb VDD CLK}}      {nfet_01v8 1.5 {clkb VSS CLK}}}
    {xnq_c   {pfet_01v8 4 {VSS VDD p1a}}           {nfet_01v8 0.84 {VSS q VSS}}}
    {xnq_a   {pfet_01v8 4 {TRIP1 p1a p2a}}         {nfet_01v8 0.84 {TRIP1 VSS q}}}
    {xnq_b   {pfet_01v8 4 {qb p2a q}}              {nfet_01v8 0.84 {qb VSS q}}}
    {xpdi    {pfet_01v8_hvt 0.84 {PD VDD pdb}}     {nfet_01v8 0.42 {PD VSS pdb}}}
    {xnqb_b  {pfet_01v8 4 {q qb p2b}}              {nfet_01v8 0.84 {q qb VSS}}}
    {xnqb_a  {pfet_01v8 4 {TRIP2 p2b p1b}}         {nfet_01v8 0.84 {TRIP2 qb VSS}}}
    {xnqb_c  {pfet_01v8 4 {PD p1b VDD}}            {nfet_01v8 0.84 {PD VSS qb}}}
    {xdm2    {pfet_01v8_hvt 3 {dummyb dummy VDD}}  {nfet_01v8 1.5 {dummyb dummy VSS}}}
    {xdm1    {pfet_01v8_hvt 1 {qb dummyb VDD}}     {nfet_01v8 0.42 {qb dummyb VSS}}}
    {xna2_a  {pfet_01v8_hvt 2 {qb ph2b VDD}}       {nfet_01v8 3 {qb ph2b n1b}}}
    {xna2_b  {pfet_01v8_hvt 2 {pdb ph2b VDD}}      {nfet_01v8 3 {pdb n1b VSS}}}
    {xdr2    {pfet_01v8_hvt 12 {ph2b ph2 VDD}}     {nfet_01v8 4 {ph2b ph2 VSS}}}
}

# Tracks in metal 3 between the rows, top down. Nets local to a PMOS stack sit highest and
# those local to an NMOS stack lowest, so that stubs in one column never meet.
set tracks {
    p1a 0 p1b 0 p2a 1 p2b 1 ph1b 2 ph2b 2 pdb 3 q 4 qb 5 clkb 6 dummyb 6
    PD 7 TRIP1 8 TRIP2 8 ph1 9 ph2 9 CLK 9 dummy 9 n1a 10 n1b 10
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

# A terminal's stub: metal 2 from a source or drain, metal 1 from a gate, down or up to the
# net's track, with the vias there.
proc stub {net x y layer} {
    global tracks
    if {[dict exists $tracks $net]} {
        set ty [track_y $net]
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
            via2 $x $ty
        } else {
            rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
            via1 $x $ty
            via2 $x $ty
        }
        track_reach $net $x
    }
}

# Half the height of a one-finger device with its ring, from the generator's geometry
proc half_height {kind w} {
    return [expr {$w / 2.0 + ($kind eq "p" ? 0.655 : 0.63)}]
}

proc mos {kind device w x y terminals name} {
    global gate_offset tracks
    set fixed [place sky130_fd_pr__$device $name $x $y none w $w l 0.15 nf 1 \
        topc [expr {$kind eq "n"}] botc [expr {$kind eq "p"}] \
        viagt [expr {$kind eq "p" ? 100 : 0}] viagb [expr {$kind eq "n" ? 100 : 0}]]
    set half [lindex $fixed 3]
    lassign $terminals gate left right
    set xg [expr {$x + $gate_offset}]
    if {$kind eq "p"} {
        set rail VDD
        set edge [expr {$y + $half}]
        set column_end [expr {$y + $half - 0.475 - $w}]
        set via_y [expr {$column_end + 0.16}]
        set pad_y [expr {$y - $half + 0.515}]
    } else {
        set rail VSS
        set edge [expr {$y - $half}]
        set column_end [expr {$y - $half + 0.475 + $w}]
        set via_y [expr {$column_end - 0.16}]
        set pad_y [expr {$y + $half - 0.51}]
    }

    # gate pad out to the stub beside the drain
    rect metal1 [expr {$x - 0.145}] [expr {$pad_y - 0.115}] [expr {$xg + 0.13}] [expr {$pad_y + 0.115}]

    foreach net [list $left $right] side {-0.22 0.22} {
        set xs [expr {$x + $side}]
        if {$net eq $rail} {
            rect metal1 [expr {$xs - 0.115}] $column_end [expr {$xs + 0.115}] $edge
        } elseif {[dict exists $tracks $net]} {
            via1 $xs $via_y
            stub $net $xs $via_y metal2
        }
    }
    return [list $xg $pad_y]
}

set index 0
set well_bottom $rail_vdd
foreach column $columns {
    lassign $column name pmos nmos
    set x [expr {($index - 8) * $pitch}]

    lassign $pmos device w terminals
    set half [half_height p $w]
    set well_bottom [expr {min($well_bottom, $rail_vdd - 2 * $half - 0.265)}]
    lassign [mos p $device $w $x [expr {$rail_vdd - $half}] $terminals ${name}_p] xg pad_p
    set gate [lindex $terminals 0]
    if {$gate ne "VSS"} {stub $gate $xg $pad_p metal1}

    lassign $nmos device w terminals
    set half [half_height n $w]
    lassign [mos n $device $w $x $half $terminals ${name}_n] xg pad_n
    if {$gate ne "VSS"} {
        stub $gate $xg $pad_n metal1
    } else {
        # a grounded gate: both pads joined, and the NMOS pad tied to its own source
        rect metal1 [expr {$xg - 0.13}] $pad_n [expr {$xg + 0.13}] $pad_p
        rect metal1 [expr {$x + 0.105}] [expr {$pad_n - 0.3}] [expr {$x + 0.335}] $pad_n
    }
    incr index
}

# one well over the whole PMOS row, to avoid notches between devices of unequal width
set row_end [expr {8 * $pitch + 1.055}]
rect nwell -$row_end $well_bottom $row_end [expr {$rail_vdd + 0.265}]

# TIMING RESISTORS
# Six segments across, top down: dummy, R1A, R2A, R2B, R1B, dummy. Cell 1 leaves on the
# left and cell 2 on the right.
set rail_top [expr {$rail_vdd + 0.5}]
set resistor_y [expr {$rail_top + 0.6 + 6.26}]
place sky130_fd_pr__res_high_po_1p41 xr 0 $resistor_y r90 w 1.41 l $resistor_length nx 6 \
    viagl 100 viagr 100 viagt 0 viagb 0
set pad_x [expr {($resistor_length - 0.16) / 2 + 1.0775}]
proc segment_y {i} {
    global resistor_y
    return [expr {$resistor_y + (2.5 - $i) * 1.89}]
}
proc pad {side i} {
    global pad_x
    set x [expr {$side * $pad_x}]
    set y [segment_y $i]
    return [list $x $y]
}

# dummies tied to the ring at both ends
foreach side {-1 1} {
    lassign [pad $side 0] x y
    rect metal1 [expr {$x - 0.65}] $y [expr {$x + 0.65}] [expr {$resistor_y + 6.0}]
    lassign [pad $side 5] x y
    rect metal1 [expr {$x - 0.65}] $y [expr {$x + 0.65}] [expr {$resistor_y - 6.0}]
}

# SWITCHES
# The reset and enable switches of each cell stand beyond the logic row and the VSS strap.
set x_reset [expr {8 * $pitch + 3.4}]
set x_enable [expr {$x_reset + 3.0}]
set x_bot [expr {$x_enable - 0.22}]
set y_enable [half_height n $enable_width]
set y_reset [expr {$rail_vdd - [half_height p $reset_width]}]
foreach side {-1 1} phase {ph1 ph2} enable {{ph1 VSS bot1} {ph2 bot2 VSS}} reset {{ph1 VDD X1} {ph2 X2 VDD}} {
    lassign [mos n nfet_01v8 $enable_width [expr {$side * $x_enable}] $y_enable $enable xme$phase] xg pad_y
    stub $phase $xg $pad_y metal1
    lassign [mos p pfet_01v8_hvt $reset_width [expr {$side * $x_reset}] $y_reset $reset xmr$phase] xg pad_y
    stub $phase $xg $pad_y metal1
}

# string VSS ends straight down to the enable drains
set enable_top [expr {2 * $y_enable - 0.785 - 0.16}]
foreach side {-1 1} i {4 3} {
    lassign [pad $side $i] x y
    set xb [expr {$side * $x_bot}]
    rect metal1 $x [expr {$y - 0.3}] $xb [expr {$y + 0.3}]
    via1 $xb $y
    via1 $xb $enable_top
    rect metal2 [expr {$xb - 0.13}] $enable_top [expr {$xb + 0.13}] $y
}

# middle nodes m1 and m2, inside the pads unless that meets the VSS strap or a VSS-end line
set strap_x [expr {8 * $pitch + 1.5}]
set x_mid [expr {$pad_x - 0.6}]
if {abs($x_mid - $strap_x) < 0.9 || abs($x_mid - $x_bot) < 0.6} {
    set x_mid [expr {$pad_x + 0.6}]
}
foreach {x i j} [list $x_mid 1 4 -$x_mid 2 3] {
    via1 $x [segment_y $i]
    via1 $x [segment_y $j]
    rect metal2 [expr {$x - 0.13}] [segment_y $i] [expr {$x + 0.13}] [segment_y $j]
}

# MIM PLATES
# A B over B A, each column's bottom-plate strap on its outer side. The X buses run in metal 4
# down the gap, and each lower plate crosses under the other bus in metal 3.
set mim_half [expr {$mim_side / 2.0}]
set bottom_row [expr {$resistor_y + 6.26 + 2.5 + $mim_half + 0.2}]
set top_row [expr {$bottom_row + $mim_side + 0.93}]
set column_x [expr {4.0 + $mim_half + 0.535}]
foreach {name x y orient} [list xc1a -$column_x $top_row flip xc2a $column_x $top_row none \
                               xc2b -$column_x $bottom_row flip xc1b $column_x $bottom_row none] {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y $orient w $mim_side l $mim_side
}
set plate_edge 4.0
set plate_bottom [expr {$bottom_row - $mim_half - 0.2}]
set bus_low [expr {$plate_bottom - 1.2}]

# lower and upper bottom plates joined
foreach side {-1 1} {
    rect metal3 [expr {$side * ($column_x - $mim_half - 0.93)}] [expr {$bottom_row + $mim_half}] \
        [expr {$side * ($column_x + $mim_half + 0.93)}] [expr {$top_row - $mim_half}]
}

foreach side {-1 1} {
    # bus and upper plate
    rect metal4 [expr {$side * 0.5}] [expr {$bus_low - 0.4}] [expr {$side * 1.3}] [expr {$top_row + 1.0}]
    rect metal4 [expr {$side * 0.5}] [expr {$top_row - 1.0}] [expr {$side * ($plate_edge + 0.2)}] [expr {$top_row + 1.0}]

    # lower plate of the other column, under this bus
    set y [expr {$bottom_row - $side * 1.5}]
    rect metal4 [expr {-$side * 1.78}] [expr {$y - 0.5}] [expr {-$side * ($plate_edge + 0.2)}] [expr {$y + 0.5}]
    via3 [expr {-$side * 2.0}] $y
    via3 [expr {$side * 0.9}] $y
    rect metal3 [expr {-$side * 2.0}] [expr {$y - 0.22}] [expr {$side * 0.9}] [expr {$y + 0.22}]
}

# X ROUTES
set x_trunk [expr {max($pad_x + 2.75, $x_enable + 1.6)}]
set edge [expr {$x_trunk + 1.0}]
foreach side {-1 1} i {1 2} net {X1 X2} {
    set xt [expr {$side * $x_trunk}]
    lassign [pad $side $i] x y

    # string end out over the ring to the trunk
    rect metal1 [expr {$x - $side * 1.0}] [expr {$y - 0.3}] $xt [expr {$y + 0.3}]
    stack $xt $y 4

    # trunk from the reset drain up to the plates
    set y_drain [expr {$rail_vdd - 0.475 - 0.3}]
    set x_drain [expr {$side * ($x_reset - 0.22)}]
    stack $x_drain $y_drain 4
    rect metal4 $x_drain [expr {$y_drain - 0.22}] $xt [expr {$y_drain + 0.22}]
    rect metal4 [expr {$xt - 0.4}] [expr {$y_drain - 0.22}] [expr {$xt + 0.4}] [expr {$bus_low + 0.4}]
    rect metal4 [expr {$side * 0.9}] [expr {$bus_low - 0.4}] $xt [expr {$bus_low + 0.4}]

    # pin
    rect metal4 $xt [expr {$y - 0.4}] [expr {$side * $edge}] [expr {$y + 0.4}]
    box [expr {$side * $edge - 0.4 * ($side + 1)}] [expr {$y - 0.4}] [expr {$side * $edge + 0.4 * (1 - $side)}] [expr {$y + 0.4}]
    label $net center metal4
}

# TRACKS
track_reach TRIP1 [expr {0.19 - $edge}]
track_reach TRIP2 [expr {$edge - 0.19}]
dict for {net ends} $track_ends {
    lassign $ends low high
    set y [track_y $net]
    if {$high - $low < 0.3} {
        # a net that only joins its PMOS and NMOS still needs the least metal 3 area
        set low [expr {$low - 0.15}]
        set high [expr {$high + 0.15}]
    }
    rect metal3 [expr {$low - 0.19}] [expr {$y - 0.22}] [expr {$high + 0.19}] [expr {$y + 0.22}]
}

# SUPPLIES
rect metal1 -$edge [expr {$rail_vdd - 0.115}] $edge $rail_top
rect metal1 -$edge -0.4 $edge 0.115
set strap_top [expr {$plate_bottom - 1.5}]
foreach side {-1 1} {
    set x [expr {$side * (8 * $pitch + 1.5)}]
    rect metal2 [expr {$x - 0.5}] -0.4 [expr {$x + 0.5}] [expr {$strap_top + 0.2}]
    via1 [expr {$x - 0.25}] -0.15
    via1 [expr {$x + 0.25}] -0.15
    via1 $x [expr {$resistor_y - 6.0}]
    via1 $x [expr {$resistor_y + 6.0}]
    rect metal3 [expr {$x - 0.5}] $strap_top [expr {$x + 0.5}] [expr {$plate_bottom + 0.5}]
    via2 $x [expr {$strap_top + 0.2}]
}
box [expr {-$edge}] [expr {$rail_vdd - 0.115}] [expr {-$edge + 1.0}] $rail_top
label VDD center metal1
box [expr {-$edge}] -0.4 [expr {-$edge + 1.0}] 0.115
label VSS center metal1

# PINS ON THE LOWER EDGE
foreach {net x} [list PD [expr {$gate_offset}] CLK [expr {(4 - 8) * $pitch + 0.22}]] {
    set y [track_y $net]
    via3 $x $y
    rect metal4 [expr {$x - 0.22}] -0.4 [expr {$x + 0.22}] $y
    box [expr {$x - 0.22}] -0.4 [expr {$x + 0.22}] 0.0
    label $net center metal4
}
foreach {net side} {TRIP1 -1 TRIP2 1} {
    set y [track_y $net]
    set x [expr {$side * $edge}]
    box [expr {min($x, $x - $side * 0.6)}] [expr {$y - 0.22}] [expr {max($x, $x - $side * 0.6)}] [expr {$y + 0.22}]
    label $net center metal3
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/hagro_halfcells.gds
quit -noprompt
