# switch sizes, total width and fingers, and the read device, as in the schematic
set clamp_width 40
set clamp_fingers 4
set global_width 120
set global_fingers 12
set read_width 12
set read_fingers 2
set read_device nfet_01v8_lvt

# unit capacitor and array pitch
set unit_side 11.0
set plate_margin 0.2
# the gap leaves room for a vss shield 1.4 um from each capm edge (capm.11 asks 1.34)
set unit_gap 2.8
set shield_width 0.4
set plate [expr {$unit_side + 2 * $plate_margin}]
set pitch [expr {$plate + $unit_gap}]
set columns 17

# channel between the two active rows, every track between two vss shields
# a vss track outside each edge shield gives the edge tracks the surroundings of the inner ones
set margin 2.0
set track_width 0.5
set track_pitch 0.9
set slots 37
set edge_tracks {1 35}
set band_gap 18
proc slot_y {s} {
    global margin track_width track_pitch
    return [expr {$margin + $track_width / 2 + $s * $track_pitch}]
}
set h_band_bottom [expr {[slot_y 3] - $track_width / 2}]
set h_band_top [expr {[slot_y 17] + $track_width / 2}]
set x_band_bottom [expr {[slot_y 19] - $track_width / 2}]
set x_band_top [expr {[slot_y 33] + $track_width / 2}]
set channel [expr {[slot_y [expr {$slots - 1}]] + $track_width / 2 + $margin}]

# the p side of every cell on the left, the n side mirrored on the right
set center_x [expr {($columns - 1) * $pitch / 2.0}]
set track_order {p0 n0 p1 n1 p2 n2 p3 n3}

# Row two is row one turned through 180 degrees with every cell index moved by two, so every
# capacitor has its centroid on the array's centre and every column holds the two sides of one
# cell, whose stubs run side by side through the channel. Each row is split by a dummy unit and
# every capacitor has exactly one unit beside a dummy.
set row_one {p0 n2 p1 n3 p2 n0 p3 n1 d p3 n1 p2 n0 p1 n3 p0 n2}
set row_two {n0 p2 n1 p3 n2 p0 n3 p1 d n3 p1 n2 p0 n1 p3 n0 p2}

set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/layout/hold_array.gds}

proc rect {type x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $type
}

proc cut {types xc yc {w 0.4} {h 0.4}} {
    foreach type $types {
        rect $type [expr {$xc - $w / 2}] [expr {$yc - $h / 2}] [expr {$xc + $w / 2}] [expr {$yc + $h / 2}]
    }
}

proc column_x {j} {
    global pitch
    return [expr {$j * $pitch}]
}

proc mirror {side x} {
    global center_x
    if {$side eq "n"} {return [expr {2 * $center_x - $x}]}
    return $x
}

proc h_track {net} {
    global track_order
    return [slot_y [expr {2 * [lsearch $track_order $net] + 3}]]
}

proc x_track {net} {
    global track_order
    return [slot_y [expr {2 * [lsearch $track_order $net] + 19}]]
}

# unit capacitor, its bottom plate widened by grow where a dummy is tied
proc unit {cx yb {grow {0 0 0 0}}} {
    global unit_side plate_margin plate
    lassign $grow left bottom right top
    set half [expr {$plate / 2}]
    rect m3 [expr {$cx - $half - $left}] [expr {$yb - $bottom}] [expr {$cx + $half + $right}] [expr {$yb + $plate + $top}]
    set c0 [expr {$plate_margin}]
    rect mimcap [expr {$cx - $half + $c0}] [expr {$yb + $c0}] [expr {$cx + $half - $c0}] [expr {$yb + $plate - $c0}]
    set c1 [expr {2 * $plate_margin}]
    rect mimcc [expr {$cx - $half + $c1}] [expr {$yb + $c1}] [expr {$cx + $half - $c1}] [expr {$yb + $plate - $c1}]
    set c2 [expr {$c1 - 0.005}]
    rect m4 [expr {$cx - $half + $c2}] [expr {$yb + $c2}] [expr {$cx + $half - $c2}] [expr {$yb + $plate - $c2}]
}

proc device {type name ox oy width fingers} {
    box values [format %.3fum $ox] [format %.3fum $oy] [format %.3fum $ox] [format %.3fum $oy]
    magic::gencell sky130::sky130_fd_pr__$type $name w [expr {double($width) / $fingers}] l 0.15 nf $fingers \
        guard 1 full_metal 1 viagl 100
}

# geometry of the generated devices, from the device origin
proc stripe_x {ox i} {return [expr {$ox + 0.57 + 0.48 * $i}]}
proc ring_right {ox fingers} {return [expr {$ox + 0.455 + 0.48 * $fingers + 0.77}]}
proc ring_center {fingers} {return [expr {(1.14 + 0.48 * $fingers) / 2}]}

proc via1_on_stripe {ox i yc} {
    set x [stripe_x $ox $i]
    rect m1 [expr {$x - 0.13}] [expr {$yc - 0.36}] [expr {$x + 0.13}] [expr {$yc + 0.36}]
    rect via1 [expr {$x - 0.13}] [expr {$yc - 0.3}] [expr {$x + 0.13}] [expr {$yc + 0.3}]
}

# gate pads joined by a met1 strap below, one above and a wire on the right
proc gate_frame {ox oy fingers diff_top pad_gap} {
    set right [expr {[stripe_x $ox $fingers] - 0.57 + 0.455 + 0.23 + 0.165}]
    set wire [expr {$right + 0.18}]
    rect m1 [expr {$ox + 0.665}] [expr {$oy + 0.395}] $wire [expr {$oy + 0.625}]
    set top0 [expr {$oy + $diff_top + $pad_gap}]
    rect m1 [expr {$ox + 1.145}] $top0 $wire [expr {$top0 + 0.23}]
    rect m1 $right [expr {$oy + 0.395}] $wire [expr {$top0 + 0.23}]
    return [list $right [expr {$top0 + 0.23}]]
}

cellname rename (UNNAMED) hold_array
load hold_array
snap internal

set clamp_finger_width [expr {double($clamp_width) / $clamp_fingers}]
set read_finger_width [expr {double($read_width) / $read_fingers}]
set p_diff_top [expr {0.83 + $clamp_finger_width}]
set n_diff_top [expr {0.785 + $read_finger_width}]

# source and drain straps 1.2 um inside the diffusion ends
set p_low 2.03
set p_high [expr {$p_diff_top - 1.2}]
set n_low 1.985
set n_high [expr {$n_diff_top - 1.2}]

# active rows: p units of row one mirror into n units, row two swaps the sides
set y_one $channel
set y_two [expr {-$plate}]
set y_top [expr {$channel + $pitch}]
set y_bottom [expr {-$plate - $pitch}]

set grow 1.6
for {set j 0} {$j < $columns} {incr j} {
    set cx [column_x $j]
    set net [lindex $row_one $j]
    set below [lindex $row_two $j]

    # centre dummies, both plates to the vss shield at the channel edge
    if {$net eq "d"} {
        unit $cx $y_one [list 0 $grow 0 0]
        rect via3 [expr {$cx - 4.0}] [expr {$y_one - 1.2}] [expr {$cx + 4.0}] [expr {$y_one - 0.4}]
        rect m4 [expr {$cx - 4.0}] [expr {$y_one - 1.2}] [expr {$cx + 4.0}] [expr {$y_one + 0.5}]
        rect m3 [expr {$cx - 0.5}] [expr {[slot_y [expr {$slots - 1}]] - 0.25}] [expr {$cx + 0.5}] $y_one
        cut via2 $cx [slot_y [expr {$slots - 1}]]
        unit $cx $y_two [list 0 0 0 $grow]
        rect via3 [expr {$cx - 4.0}] 0.4 [expr {$cx + 4.0}] 1.2
        rect m4 [expr {$cx - 4.0}] -0.5 [expr {$cx + 4.0}] 1.2
        rect m3 [expr {$cx - 0.5}] 0 [expr {$cx + 0.5}] [expr {[slot_y 0] + 0.25}]
        cut via2 $cx [slot_y 0]
        continue
    }

    unit $cx $y_one
    rect m3 [expr {$cx - 4.5}] $x_band_bottom [expr {$cx - 3.5}] [expr {$y_one + 0.5}]
    cut via2 [expr {$cx - 4.0}] [x_track $net]
    rect m4 [expr {$cx + 1.5}] $h_band_bottom [expr {$cx + 2.5}] [expr {$y_one + 1.0}]
    cut {m3 via2 via3} [expr {$cx + 2.0}] [h_track $net] 0.8 0.8

    unit $cx $y_two
    rect m3 [expr {$cx - 2.5}] -0.5 [expr {$cx - 1.5}] $x_band_top
    cut via2 [expr {$cx - 2.0}] [x_track $below]
    rect m4 [expr {$cx + 3.5}] -1.0 [expr {$cx + 4.5}] $h_band_top
    cut {m3 via2 via3} [expr {$cx + 4.0}] [h_track $below] 0.8 0.8
}

# vss shields in every column gap, metal3 and metal4, from the dummy rows to the channel edge
for {set j -1} {$j < $columns} {incr j} {
    set gx [expr {[column_x $j] + $pitch / 2}]
    set w3 [expr {$shield_width / 2}]
    rect m3 [expr {$gx - $w3}] [expr {[slot_y [expr {$slots - 1}]] - 0.25}] [expr {$gx + $w3}] [expr {$y_top + $plate - 0.5}]
    rect m4 [expr {$gx - 0.5}] [expr {$y_one - 0.5}] [expr {$gx + 0.5}] [expr {$y_top + $plate - 0.5}]
    cut via2 $gx [slot_y [expr {$slots - 1}]]
    cut m3 $gx [slot_y [expr {$slots - 1}]] 0.8 0.8
    rect m3 [expr {$gx - $w3}] [expr {$y_bottom + 0.5}] [expr {$gx + $w3}] [expr {[slot_y 0] + 0.25}]
    rect m4 [expr {$gx - 0.5}] [expr {$y_bottom + 0.5}] [expr {$gx + 0.5}] 0.5
    cut via2 $gx [slot_y 0]
    cut m3 $gx [slot_y 0] 0.8 0.8
    foreach yc [list [expr {$y_one + $plate / 2}] [expr {$y_top + $plate / 2}] [expr {$y_two + $plate / 2}] [expr {$y_bottom + $plate / 2}]] {
        rect via3 [expr {$gx - 0.17}] [expr {$yc - 2.0}] [expr {$gx + 0.17}] [expr {$yc + 2.0}]
    }
}

# dummy ring, both plates tied to vdd above and to vss below
set left [column_x -1]
set right [column_x $columns]
for {set j -1} {$j <= $columns} {incr j} {
    set cx [column_x $j]
    set l [expr {$j == -1 ? $grow : 0}]
    set r [expr {$j == $columns ? $grow : 0}]
    unit $cx $y_top [list $l 0 $r $grow]
    rect via3 [expr {$cx - 4.0}] [expr {$y_top + $plate + 0.4}] [expr {$cx + 4.0}] [expr {$y_top + $plate + 1.2}]
    rect m4 [expr {$cx - 4.0}] [expr {$y_top + $plate - 0.5}] [expr {$cx + 4.0}] [expr {$y_top + $plate + 1.2}]
    unit $cx $y_bottom [list $l $grow $r 0]
    rect via3 [expr {$cx - 4.0}] [expr {$y_bottom - 1.2}] [expr {$cx + 4.0}] [expr {$y_bottom - 0.4}]
    rect m4 [expr {$cx - 4.0}] [expr {$y_bottom - 1.2}] [expr {$cx + 4.0}] [expr {$y_bottom + 0.5}]
}
rect m4 [expr {$left - 7.0}] [expr {$y_top + $plate + 0.4}] [expr {$right + 7.0}] [expr {$y_top + $plate + 1.2}]
rect m4 [expr {$left - 7.0}] [expr {$y_bottom - 1.2}] [expr {$right + 7.0}] [expr {$y_bottom - 0.4}]
foreach {cx sign} [list $left -1 $right 1] {
    unit $cx $y_one [expr {$sign < 0 ? [list $grow 0 0 0] : [list 0 0 $grow 0]}]
    unit $cx $y_two [expr {$sign < 0 ? [list $grow 0 0 0] : [list 0 0 $grow 0]}]
    set bar [expr {$cx + $sign * 6.6}]
    rect m4 [expr {$bar - 0.4}] [expr {$y_one + 0.5}] [expr {$bar + 0.4}] [expr {$y_top + $plate + 1.2}]
    rect m4 [expr {$bar - 0.4}] [expr {$y_bottom - 1.2}] [expr {$bar + 0.4}] [expr {$y_two + $plate - 0.5}]
    foreach yb [list $y_one $y_top $y_two $y_bottom] {
        rect via3 [expr {$bar - 0.3}] [expr {$yb + 1.0}] [expr {$bar + 0.3}] [expr {$yb + $plate - 1.0}]
        rect m4 $bar [expr {$yb + 1.0}] [expr {$cx + $sign * 5.0}] [expr {$yb + $plate - 1.0}]
    }
}

# switches beside the array, p side drawn on the left and mirrored
set clamp_pitch [expr {max(6.0, 2 * [ring_center $clamp_fingers] + 2.9)}]
set clamp_end -22.5
set first_clamp [expr {$clamp_end - 4 * $clamp_pitch}]
set global_origin [expr {$first_clamp - 3.0 - [ring_right 0 $global_fingers]}]
set read_shift [expr {$clamp_pitch / 2}]
set p_row [expr {$channel + 0.8}]
set n_row [expr {-($n_diff_top + 0.87 + 0.845)}]
set bus_top [expr {$y_top + $plate + $grow + 3.0}]
set bus_bottom [expr {$y_bottom - $grow - 3.0}]
set bus_left [expr {$global_origin - 1.0}]
set track_left [expr {$first_clamp - 1.5}]

# buses
# a vss shield on either side of every cell's phase bus, so each phase line has the same load
set top_buses {vdd smpb shield_t0 bpb0 shield_t1 bpb1 shield_t2 bpb2 shield_t3 bpb3 shield_t4}
set bottom_buses {vss vrd shield_b0 rd0 shield_b1 rd1 shield_b2 rd2 shield_b3 rd3 shield_b4}
proc bus_y {name} {
    global top_buses bottom_buses bus_top bus_bottom
    set i [lsearch $top_buses $name]
    if {$i >= 0} {return [expr {$bus_top + 2.0 * $i}]}
    set i [lsearch $bottom_buses $name]
    return [expr {$bus_bottom - 2.0 * $i}]
}
foreach name [concat $top_buses $bottom_buses] {
    set y [bus_y $name]
    rect m2 $bus_left [expr {$y - 0.5}] [mirror n $bus_left] [expr {$y + 0.5}]
}

# tracks across the whole channel, shields a little longer and tied to vss at both ends
foreach net $track_order {
    foreach y [list [x_track $net] [h_track $net]] {
        rect m2 $track_left [expr {$y - $track_width / 2}] [mirror n $track_left] [expr {$y + $track_width / 2}]
    }
}
set shield_left [expr {$track_left - 3.0}]
foreach s [concat [lsearch -all [lrepeat $slots x] x] ] {
    if {$s % 2 && [lsearch $edge_tracks $s] < 0} continue
    set y [slot_y $s]
    rect m2 $shield_left [expr {$y - $track_width / 2}] [mirror n $shield_left] [expr {$y + $track_width / 2}]
    foreach side {p n} {
        cut via2 [mirror $side [expr {$shield_left + 0.5}]] $y
    }
}
foreach side {p n} {
    set x [mirror $side [expr {$shield_left + 0.5}]]
    rect m3 [expr {$x - 0.5}] [expr {[bus_y shield_b4] - 0.5}] [expr {$x + 0.5}] [expr {[bus_y shield_t4] + 0.5}]
    foreach name [concat vss [lsearch -all -inline [concat $top_buses $bottom_buses] shield_*]] {
        cut via2 $x [bus_y $name]
    }
}

# dummy ring to its supply
foreach cx [list $left $center_x $right] {
    rect m4 [expr {$cx - 0.5}] [expr {$y_top + $plate + 0.4}] [expr {$cx + 0.5}] [expr {[bus_y vdd] + 0.5}]
    cut {m3 via2 via3} $cx [bus_y vdd] 0.8 0.8
    rect m4 [expr {$cx - 0.5}] [expr {[bus_y vss] - 0.5}] [expr {$cx + 0.5}] [expr {$y_bottom - 0.4}]
    cut {m3 via2 via3} $cx [bus_y vss] 0.8 0.8
}

foreach side {p n} {
    # global clamp
    set center [mirror $side [expr {$global_origin + [ring_center $global_fingers]}]]
    set ox [expr {$center - [ring_center $global_fingers]}]
    set oy $p_row
    device pfet_01v8 xg$side $ox $oy $global_width $global_fingers
    for {set i 0} {$i <= $global_fingers} {incr i} {
        if {$i % 2} {via1_on_stripe $ox $i [expr {$oy + $p_low}]} else {via1_on_stripe $ox $i [expr {$oy + $p_high}]}
    }
    rect m2 [expr {$ox + 0.4}] [expr {$oy + $p_high - 0.5}] [expr {[stripe_x $ox $global_fingers] + 0.17}] [expr {$oy + $p_high + 0.5}]
    cut via2 $center [expr {$oy + $p_high}]
    rect m3 [expr {$center - 0.5}] [expr {$oy + $p_high - 0.5}] [expr {$center + 0.5}] [expr {[bus_y vdd] + 0.5}]
    cut via2 $center [bus_y vdd]
    lassign [gate_frame $ox $oy $global_fingers $p_diff_top 0.205] gx gy
    rect m1 $gx [expr {$gy - 0.23}] [expr {$gx + 0.32}] [expr {[bus_y smpb] + 0.5}]
    cut via1 [expr {$gx + 0.16}] [bus_y smpb] 0.26 0.4
    rect m1 [expr {$ox - 0.16}] [expr {$oy + $p_diff_top}] [expr {$ox + 0.16}] [expr {[bus_y vdd] + 0.5}]
    cut via1 $ox [bus_y vdd] 0.26 0.4

    # cell clamps, h to the shared node
    for {set k 0} {$k < 4} {incr k} {
        set center [mirror $side [expr {$first_clamp + $clamp_pitch * $k + [ring_center $clamp_fingers]}]]
        set ox [expr {$center - [ring_center $clamp_fingers]}]
        device pfet_01v8 xb$side$k $ox $oy $clamp_width $clamp_fingers
        for {set i 0} {$i <= $clamp_fingers} {incr i} {
            if {$i % 2} {via1_on_stripe $ox $i [expr {$oy + $p_high}]} else {via1_on_stripe $ox $i [expr {$oy + $p_low}]}
        }
        rect m2 [expr {$ox + 0.4}] [expr {$oy + $p_high - 0.5}] [expr {[stripe_x $ox $clamp_fingers] + 0.17}] [expr {$oy + $p_high + 0.5}]
        cut via2 $center [expr {$oy + $p_high}]
        rect m3 [expr {$center - 0.5}] $h_band_bottom [expr {$center + 0.5}] [expr {$oy + $p_high + 0.5}]
        cut via2 $center [h_track $side$k]
        lassign [gate_frame $ox $oy $clamp_fingers $p_diff_top 0.205] gx gy
        # every gate riser runs past the outermost bus, so every phase line crosses the same buses
        rect m1 $gx [expr {$gy - 0.23}] [expr {$gx + 0.32}] [expr {[bus_y shield_t4] + 0.5}]
        cut via1 [expr {$gx + 0.16}] [bus_y bpb$k] 0.26 0.4
        rect m1 [expr {$ox - 0.16}] [expr {$oy + $p_diff_top}] [expr {$ox + 0.16}] [expr {[bus_y vdd] + 0.5}]
        cut via1 $ox [bus_y vdd] 0.26 0.4
    }
    set end [expr {[stripe_x [expr {$first_clamp + 3 * $clamp_pitch}] $clamp_fingers] + 0.3}]
    rect m2 [mirror $side [expr {$global_origin + 0.4}]] [expr {$oy + $p_low - 0.5}] [mirror $side $end] [expr {$oy + $p_low + 0.5}]

    # read switches, x to vrd
    set oy $n_row
    for {set k 0} {$k < 4} {incr k} {
        set center [mirror $side [expr {$first_clamp + $clamp_pitch * $k + [ring_center $clamp_fingers] + $read_shift}]]
        set ox [expr {$center - [ring_center $read_fingers]}]
        device $read_device xr$side$k $ox $oy $read_width $read_fingers
        for {set i 0} {$i <= $read_fingers} {incr i} {
            if {$i % 2} {via1_on_stripe $ox $i [expr {$oy + $n_high}]} else {via1_on_stripe $ox $i [expr {$oy + $n_low}]}
        }
        rect m2 [expr {$ox + 0.4}] [expr {$oy + $n_high - 0.5}] [expr {[stripe_x $ox $read_fingers] + 0.17}] [expr {$oy + $n_high + 0.5}]
        cut via2 $center [expr {$oy + $n_high}]
        rect m3 [expr {$center - 0.5}] [expr {$oy + $n_high - 0.5}] [expr {$center + 0.5}] $x_band_top
        cut via2 $center [x_track $side$k]
        lassign [gate_frame $ox $oy $read_fingers $n_diff_top 0.16] gx gy
        rect m1 $gx [expr {[bus_y shield_b4] - 0.5}] [expr {$gx + 0.32}] [expr {$oy + 0.625}]
        cut via1 [expr {$gx + 0.16}] [bus_y rd$k] 0.26 0.4
        rect m1 [expr {$ox - 0.16}] [expr {[bus_y vss] - 0.5}] [expr {$ox + 0.16}] [expr {$oy + 0.5}]
        cut via1 $ox [bus_y vss] 0.26 0.4
    }
    set tap [expr {$first_clamp + $read_shift - 0.5}]
    set end [expr {$first_clamp + 3 * $clamp_pitch + [ring_center $clamp_fingers] + $read_shift - [ring_center $read_fingers]}]
    set end [expr {[stripe_x $end $read_fingers] + 0.3}]
    rect m2 [mirror $side [expr {$tap - 0.5}]] [expr {$oy + $n_low - 0.5}] [mirror $side $end] [expr {$oy + $n_low + 0.5}]
    set tap [mirror $side $tap]
    cut via2 $tap [expr {$oy + $n_low}]
    rect m3 [expr {$tap - 0.5}] [expr {[bus_y vrd] - 0.5}] [expr {$tap + 0.5}] [expr {$oy + $n_low + 0.5}]
    cut via2 $tap [bus_y vrd]
}

# vss shields between the switch verticals where they cross the channel
set shield_bottom [expr {[slot_y 0] - $track_width / 2}]
set shield_top [expr {[slot_y [expr {$slots - 1}]] + $track_width / 2}]
foreach side {p n} {
    for {set k 0} {$k <= 4} {incr k} {
        set center [expr {$first_clamp + $clamp_pitch * $k + [ring_center $clamp_fingers]}]
        set offsets [expr {$k < 4 ? {-1.5 1.5} : {-1.5}}]
        foreach offset $offsets {
            set x [mirror $side [expr {$center + $offset}]]
            rect m3 [expr {$x - $shield_width / 2}] $shield_bottom [expr {$x + $shield_width / 2}] $shield_top
            foreach s [list 0 $band_gap [expr {$slots - 1}]] {
                cut m3 $x [slot_y $s] 0.8 0.8
                cut via2 $x [slot_y $s]
            }
        }
    }
}

# ports
proc port_label {name x y layer} {
    box values [format %.3fum [expr {$x - 0.2}]] [format %.3fum [expr {$y - 0.2}]] [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y + 0.2}]]
    label $name center $layer
}
for {set k 0} {$k < 4} {incr k} {
    port_label xp$k [expr {$track_left + 0.5}] [x_track p$k] m2
    port_label hp$k [expr {$track_left + 0.5}] [h_track p$k] m2
    port_label xn$k [expr {[mirror n $track_left] - 0.5}] [x_track n$k] m2
    port_label hn$k [expr {[mirror n $track_left] - 0.5}] [h_track n$k] m2
}
foreach name [lsearch -all -inline -not [concat $top_buses $bottom_buses] shield_*] {
    port_label $name [expr {$bus_left + 0.5}] [bus_y $name] m2
}

file mkdir [file dirname $out]
gds write $out
quit -noprompt
