# Khaviq source array

# Device sizes
set res_w 0.35
set res_l 108
set res_fingers 6
set ms_w 16
set ms_l 1
set sw_w 0.42
set sw_l 7.5
set cap_w 8
set cap_l 8
set cap_fingers 22

# Inner grid, odd both ways so that bit 0 takes the centre; a ring of dummies surrounds it
set columns 21
set rows 13
set output build/layout/khaviq_array.gds

# Routing pitches
set track_pitch 0.8
set trunk_pitch 1.2
set bus_width 12.0
# Straps on metal4 over a vssa shield on metal3, so that iout and the switch lines cross no vdda metal
set strap_width 6.0
set shield_margin 0.2
# Band of tracks over the cells; empty slots (-) keep rep and iout off the switch lines
set nets {rep - iout - vssa swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7}
# gbus runs alone above Ms over a vdda strip of metal1, clear of the band
set trunks [concat $nets gbus]

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc round2 {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

# Draw a kit device into a cell of its own
proc device {name kind params} {
    load $name -silent
    box values 0 0 0 0
    units internal
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    units microns
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# Fit the snake's finger length so that the extracted length, bends included, equals res_l
if {$res_fingers % 2} {error "khaviq_array: res_fingers must be even, so that both ends face the rails"}
set finger_l [expr {($res_l - 1.07) / $res_fingers - 0.13}]
set res_box [device khaviq_res sky130_fd_pr__res_xhigh_po_0p35 \
    [list w $res_w l $finger_l nx $res_fingers snake 1 guard 1 viagt 100 m 1]]
device khaviq_ms sky130_fd_pr__pfet_01v8 [list w $ms_w l $ms_l nf 1 m 1 guard 1]]
device khaviq_sw sky130_fd_pr__pfet_01v8 [list w $sw_w l $sw_l nf 1 m 1 guard 0 topc 0 botc 1]
set cap_box [device khaviq_cap_device sky130_fd_pr__pfet_01v8_lvt \
    [list w $cap_w l $cap_l nf $cap_fingers m 1 guard 1 topc 1 botc 0 viagb 100]]
puts "khaviq_array: devices drawn, resistor fingers of $finger_l um"

set res_width [expr {[lindex $res_box 2] - [lindex $res_box 0]}]
set res_height [expr {[lindex $res_box 3] - [lindex $res_box 1]}]
set pitch_y [round2 [expr {$res_height + 0.9}]]

# Resistor at the left, its ends at the bottom and its guard ring under the vssa rail
set xr [round2 [expr {0.1 + $res_width / 2.0}]]
set yr [round2 [expr {0.3 + $res_height / 2.0}]]
set end_x [expr {($res_fingers - 1) / 2.0 * ($res_w + 0.48)}]
set pad_y0 [expr {$yr - $res_height / 2.0 + 0.775}]
set pad_y1 [expr {$pad_y0 + 2.16}]

# Ms with its guard ring just above the vdda rail
set xm [round2 [expr {0.1 + $res_width + 1.0 + 0.98 + $ms_l / 2.0}]]
set ym [round2 [expr {1.5 + $ms_w / 2.0 + 0.83}]]
set ms_top [expr {$ym + $ms_w / 2.0}]
set ms_bottom [expr {$ym - $ms_w / 2.0}]

# Msw turned upright beside Ms, gate contact on its right
set xw [round2 [expr {$xm + $ms_l / 2.0 + 0.8 + 0.6 + 0.18 + $sw_w / 2.0 + 0.13}]]
set yw [round2 [expr {$ms_top - 1.0 - $sw_l / 2.0 - 0.26}]]
set sw_pad_x0 [expr {$xw - 0.18 - $sw_w / 2.0}]
set sw_pad_x1 [expr {$xw - 0.18 + $sw_w / 2.0}]
set sw_gate_x0 [expr {$xw + $sw_w / 2.0 + 0.025}]
set well_x0 [expr {$xm - $ms_l / 2.0 - 0.98}]
set well_x1 [round2 [expr {$xw - 0.18 + $sw_w / 2.0 + 0.85}]]

# Vertical strips for out and swb, crossed by the row's tracks
set strip_x [round2 [expr {$well_x1 + 0.6}]]
set strip_offsets {0 1.5}
set pitch_x [round2 [expr {$strip_x + 1.9 + 0.6}]]
set band_y0 1.8
set band_y1 [expr {$band_y0 + [llength $nets] * $track_pitch}]
set out_route_y [expr {$yw - $sw_l / 2.0 - 0.26 - 1.0}]
set gate_y [expr {$ms_top + 0.205}]
set rep_y [expr {$band_y0 + [lsearch $nets rep] * $track_pitch}]
set iout_y [expr {$band_y0 + [lsearch $nets iout] * $track_pitch}]
set vssa_y [expr {$band_y0 + [lsearch $nets vssa] * $track_pitch}]

# gbus track above Ms, at the foot of a vdda strip that fills the space up to the vssa rail
# The track keeps to the foot because the well and vdda metal lie below it and the vssa rail above.
set ring_top [expr {$ms_top + 0.745}]
set shield_y0 [expr {$ms_top + 0.62}]
set shield_y1 [expr {$pitch_y - 1.5}]
set gbus_track [expr {$shield_y0 + 0.15}]
set riser_x0 [expr {$xm - 0.2}]
set riser_x1 [expr {$xm + 0.2}]

# Build the unit cell
load khaviq_array_unit -silent
box values 0 0 0 0
getcell khaviq_res child 0 0 parent ${xr}um ${yr}um
getcell khaviq_ms child 0 0 parent ${xm}um ${ym}um
getcell khaviq_sw 270 child 0 0 parent ${xw}um ${yw}um

# Paint one well for Ms and Msw, over the full height so that rows merge
rect nwell $well_x0 0 $well_x1 $pitch_y

# Paint the supply rails
rect m1 0 0.2 $pitch_x 1.2
rect m1 0 [expr {$pitch_y - 1.2}] $pitch_x [expr {$pitch_y - 0.2}]

# Connect the resistor to vdda and to the source of Ms
set t1 [expr {$xr - $end_x}]
set t2 [expr {$xr + $end_x}]
rect m1 [expr {$t1 - 0.175}] 0.7 [expr {$t1 + 0.175}] [expr {$pad_y0 + 0.6}]
rect mcon [expr {$t1 - 0.085}] [expr {$pad_y0 + 0.3}] [expr {$t1 + 0.085}] [expr {$pad_y0 + 0.47}]
rect m1 [expr {$t2 - 0.175}] [expr {$pad_y1 - 0.6}] [expr {$xm - $ms_l / 2.0 - 0.03}] [expr {$pad_y1 - 0.2}]
rect mcon [expr {$t2 - 0.085}] [expr {$pad_y1 - 0.485}] [expr {$t2 + 0.085}] [expr {$pad_y1 - 0.315}]

# Tie the well through the guard ring of Ms
set ring_y [expr {$ms_bottom - 0.83}]
rect m1 [expr {$xm - 0.4}] 0.7 [expr {$xm + 0.4}] [expr {$ring_y + 0.145}]
rect mcon [expr {$xm - 0.28}] [expr {$ring_y - 0.085}] [expr {$xm - 0.11}] [expr {$ring_y + 0.085}]
rect mcon [expr {$xm + 0.11}] [expr {$ring_y - 0.085}] [expr {$xm + 0.28}] [expr {$ring_y + 0.085}]

# Join the drain of Ms to the upper end of Msw
set join_y [expr {$yw + $sw_l / 2.0 + 0.03}]
rect m1 [expr {$xm + $ms_l / 2.0 + 0.03}] $join_y $sw_pad_x1 [expr {$join_y + 0.23}]

# Route out and swb to their strips, and raise the gate of Ms to the gbus track
set pad_bottom [expr {$yw - $sw_l / 2.0 - 0.26}]
rect m1 $sw_pad_x0 $out_route_y $sw_pad_x1 [expr {$pad_bottom + 0.23}]
rect m1 $sw_pad_x0 $out_route_y [expr {$strip_x + 0.4}] [expr {$out_route_y + 0.3}]
rect m1 $sw_gate_x0 [expr {$yw - 0.15}] [expr {$strip_x + 1.9}] [expr {$yw + 0.15}]
rect m1 $riser_x0 $gate_y $riser_x1 [expr {$gbus_track + 0.4}]

# Span each strip only over the tracks it can take, to keep crossings few
set out_bottom [expr {min($rep_y, $iout_y) - 0.1}]
set out_top [expr {max(max($rep_y, $iout_y) + 0.5, $out_route_y + 0.3)}]
set swb_bottom [expr {$vssa_y - 0.1}]
if {$yw - 0.15 < max($out_top, $band_y1) + 0.3} {error "khaviq_array: Msw too short for the strips below its gate route"}
rect m1 $strip_x $out_bottom [expr {$strip_x + 0.4}] $out_top
rect m1 [expr {$strip_x + 1.5}] $swb_bottom [expr {$strip_x + 1.9}] [expr {$yw + 0.15}]

# Paint the vdda strip under the gbus track and tie it to the guard ring of Ms
rect m1 0 $shield_y0 [expr {$riser_x0 - 0.15}] $shield_y1
rect m1 [expr {$riser_x1 + 0.15}] $shield_y0 $pitch_x $shield_y1
foreach side {-1 1} {
    set cut [expr {$xm + $side * 1.015}]
    rect mcon [expr {$cut - 0.085}] $ring_top [expr {$cut + 0.085}] [expr {$ring_top + 0.17}]
}

# Widen the strip down over the resistor and the strips
# Metal1 wider than 3 um needs 0.28 um to its neighbours (met1.3), hence the gaps to Ms and Msw.
rect m1 0 [expr {$band_y1 + 0.3}] [expr {$xm - 1.04}] $shield_y0
rect m1 [expr {$sw_gate_x0 + 0.51}] [expr {$yw + 0.43}] $pitch_x $shield_y0

# Shield the band from the well with vssa metal1 at both sides of Ms, clear of the source route on the left
# Nothing is placed over the gate of Ms, which would couple gbus to vssa instead.
set fence_top [expr {$out_route_y - 0.2}]
foreach {x0 x1 y0} [list [expr {$well_x0 - 0.2}] [expr {$xm - 0.92}] [expr {$iout_y - 0.2}] [expr {$xm + 0.92}] $well_x1 1.5] {
    rect m1 $x0 $y0 $x1 $fence_top
    rect via1 [expr {($x0 + $x1) / 2.0 - 0.13}] [expr {$vssa_y + 0.07}] [expr {($x0 + $x1) / 2.0 + 0.13}] [expr {$vssa_y + 0.33}]
}

# Shield the band from the strap with vssa metal3, tied to the vssa track
set strap_x0 0.5
set strap_x1 [expr {$strap_x0 + $strap_width}]
rect m3 [expr {$strap_x0 - $shield_margin}] [expr {$band_y0 - 0.3}] [expr {$strap_x1 + $shield_margin}] [expr {$band_y1}]
rect via2 [expr {$strap_x0 + 0.5}] [expr {$vssa_y + 0.04}] [expr {$strap_x1 - 0.5}] [expr {$vssa_y + 0.36}]

# Stack vdda from the rail up to the column strap
rect m2 0.5 0.2 3.3 1.2
rect via1 0.6 0.3 3.2 1.1
rect via2 0.6 0.3 3.2 1.1
rect via3 0.6 0.3 3.2 1.1
puts "khaviq_array: unit cell $pitch_x x $pitch_y um"

# Place the bits and the replica about the centre
set total_columns [expr {$columns + 2}]
set total_rows [expr {$rows + 2}]
set centre_i [expr {$columns / 2}]
set centre_j [expr {$rows / 2}]
set role [dict create]
for {set i 0} {$i < $total_columns} {incr i} {
    for {set j 0} {$j < $total_rows} {incr j} {
        dict set role $i,$j dummy
    }
}
dict set role [expr {$centre_i + 1}],[expr {$centre_j + 1}] bit0

# List the point-symmetric pairs of the inner grid by distance from the centre
set pairs {}
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        if {$j * $columns + $i >= $centre_j * $columns + $centre_i} continue
        set dx [expr {($i - $centre_i) * $pitch_x}]
        set dy [expr {($j - $centre_j) * $pitch_y}]
        lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $i $j]
    }
}
set pairs [lsort -real -index 0 $pairs]

# Give the outermost pairs to the inner dummies, the rest by largest deficit
set groups {bit1 bit2 bit3 bit4 bit5 bit6 bit7 replica}
set targets {1 2 4 8 16 32 64 4}
set active [expr {[::tcl::mathop::+ {*}$targets]}]
set inner_dummies [expr {[llength $pairs] - $active}]
if {$inner_dummies < 0} {error "khaviq_array: grid too small for the units"}
set taken [lrepeat [llength $groups] 0]
for {set slot 0} {$slot < $active} {incr slot} {
    set best -1
    set best_deficit -1e9
    foreach target $targets count $taken index [lsearch -all $groups *] {
        if {$count >= $target} continue
        set deficit [expr {double($target) * ($slot + 1) / $active - $count}]
        if {$deficit > $best_deficit + 1e-9} {
            set best $index
            set best_deficit $deficit
        }
    }
    lset taken $best [expr {[lindex $taken $best] + 1}]
    lassign [lindex $pairs $slot] distance i j
    set group [lindex $groups $best]
    dict set role [expr {$i + 1}],[expr {$j + 1}] $group
    dict set role [expr {$columns - $i}],[expr {$rows - $j}] $group
}

# Place the units and pick their tracks
load khaviq_array -silent
box values 0 0 0 0
set width [expr {$total_columns * $pitch_x}]
set height [expr {$total_rows * $pitch_y}]
set channel [expr {[llength $trunks] * $trunk_pitch + 1.0}]
set trunk_top [dict create]
for {set j 0} {$j < $total_rows} {incr j} {
    set y [expr {$j * $pitch_y}]
    set reach [dict create]
    for {set i 0} {$i < $total_columns} {incr i} {
        set x [expr {$i * $pitch_x}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell khaviq_array_unit child 0 0 parent ${x}um ${y}um
        set group [dict get $role $i,$j]
        set sx [expr {$x + $strip_x}]
        # Tie a dummy's output, switch gate and gate to vdda
        if {$group eq "dummy"} {
            rect m1 $sx [expr {$y + 1.0}] [expr {$sx + 1.9}] [expr {$y + 1.4}]
            rect m1 $sx [expr {$y + 1.0}] [expr {$sx + 0.4}] [expr {$y + $out_bottom + 0.1}]
            rect m1 [expr {$sx + 1.5}] [expr {$y + 1.0}] [expr {$sx + 1.9}] [expr {$y + $swb_bottom + 0.1}]
            rect m1 [expr {$x + $riser_x0 - 0.15}] [expr {$y + $shield_y0}] [expr {$x + $riser_x1 + 0.15}] [expr {$y + $shield_y1}]
            continue
        }
        if {$group eq "replica"} {
            set picks [list 0 rep 1 vssa]
        } else {
            set picks [list 0 iout 1 swb[string range $group 3 end]]
        }
        foreach {strip net} $picks {
            set vx [expr {$sx + [lindex $strip_offsets $strip]}]
            set ty [expr {$y + $band_y0 + [lsearch $nets $net] * $track_pitch}]
            rect via1 [expr {$vx + 0.07}] [expr {$ty + 0.07}] [expr {$vx + 0.33}] [expr {$ty + 0.33}]
            dict set reach $net [expr {$vx + 0.5}]
        }
        set ty [expr {$y + $gbus_track}]
        rect via1 [expr {$x + $riser_x0 + 0.07}] [expr {$ty + 0.07}] [expr {$x + $riser_x1 - 0.07}] [expr {$ty + 0.33}]
        dict set reach gbus [expr {$x + $riser_x1 + 0.3}]
    }

    # Run each track only as far as its last unit, to keep its load small
    # vssa runs the whole row in every row, because the shields of every unit hang from it.
    dict set reach vssa $width
    dict for {net end} $reach {
        if {$net eq "gbus"} {
            set ty [expr {$y + $gbus_track}]
            # Carry the vdda strip on to the trunk
            rect m1 [expr {-$channel + [lsearch $trunks gbus] * $trunk_pitch - 0.3}] [expr {$y + $shield_y0}] 0 [expr {$y + $shield_y1}]
        } else {
            set ty [expr {$y + $band_y0 + [lsearch $nets $net] * $track_pitch}]
        }
        set tx [expr {-$channel + [lsearch $trunks $net] * $trunk_pitch}]
        rect m2 $tx $ty $end [expr {$ty + 0.4}]
        rect via2 [expr {$tx + 0.1}] [expr {$ty + 0.04}] [expr {$tx + 0.5}] [expr {$ty + 0.36}]
        if {$net ne "vssa"} {dict set trunk_top $net [expr {$ty + 0.4}]}
    }

    # Join the vssa rail to its trunk on metal2, over the vdda strip under the gbus trunk
    set tx [expr {-$channel + [lsearch $trunks vssa] * $trunk_pitch}]
    set ry [expr {$y + $pitch_y - 1.2}]
    rect m2 $tx [expr {$ry + 0.1}] -0.4 [expr {$ry + 0.9}]
    rect via2 [expr {$tx + 0.1}] [expr {$ry + 0.2}] [expr {$tx + 0.5}] [expr {$ry + 0.8}]
    rect m1 -1.0 $ry 0 [expr {$ry + 1.0}]
    rect via1 -0.93 [expr {$ry + 0.17}] -0.47 [expr {$ry + 0.83}]
    dict set trunk_top vssa [expr {$ry + 0.9}]
}
puts "khaviq_array: [expr {$total_columns * $total_rows}] units placed"

# Build the gbus capacitor
load khaviq_cap -silent
box values 0 0 0 0
getcell khaviq_cap_device child 0 0 parent 0um 0um
set cap_half [expr {([lindex $cap_box 2] - [lindex $cap_box 0]) / 2.0}]
set finger_pitch [expr {$cap_l + 0.29}]
set sd_first [expr {-$cap_fingers / 2.0 * $finger_pitch}]
set cap_gate_x0 [expr {$sd_first + 0.165}]
set cap_gate_x1 [expr {-$sd_first - 0.165}]
set cap_gate_y0 [expr {$cap_w / 2.0 + 0.025}]
set cap_gate_y1 [expr {$cap_w / 2.0 + 0.45}]
set tie_x [expr {$cap_half - 0.29}]
set tie_y0 [expr {-$cap_w / 2.0 - 1.3}]
set tie_y1 [expr {-$cap_w / 2.0 - 0.54}]

# Join the gates on metal1 and metal2
rect m1 $cap_gate_x0 $cap_gate_y0 $cap_gate_x1 $cap_gate_y1
rect m2 $cap_gate_x0 $cap_gate_y0 $cap_gate_x1 $cap_gate_y1
rect via1 [expr {$cap_gate_x0 + 0.2}] [expr {$cap_gate_y0 + 0.0825}] [expr {$cap_gate_x1 - 0.2}] [expr {$cap_gate_y0 + 0.3425}]

# Tie the diffusion to the guard ring, and both up to the bus under a vdda plate
for {set k 0} {$k <= $cap_fingers} {incr k} {
    set sd [expr {$sd_first + $k * $finger_pitch}]
    rect m1 [expr {$sd - 0.115}] $tie_y1 [expr {$sd + 0.115}] [expr {-$cap_w / 2.0 - 0.18}]
}
rect m1 -$tie_x $tie_y0 $tie_x $tie_y1
rect m3 -$tie_x $tie_y0 $tie_x [expr {$cap_gate_y1 + 0.35}]
foreach layer {via1 via2 via3} {
    rect $layer [expr {1.0 - $tie_x}] [expr {$tie_y0 + 0.13}] [expr {$tie_x - 1.0}] [expr {$tie_y0 + 0.63}]
}

# Carry the well past the gate bar, so that its edge field ends on vdda
rect nwell [expr {-$cap_half}] 0 $cap_half [expr {$cap_gate_y1 + 1.5}]

# Place the capacitor under the vdda bus, its well 1.38 um above the top row's
set bus_y [expr {$height + 1.0}]
set cap_x [round2 [expr {0.5 + $cap_half}]]
set cap_y [round2 [expr {$height + 1.38 + [lindex $cap_box 3]}]]
load khaviq_array -silent
box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
getcell khaviq_cap child 0 0 parent ${cap_x}um ${cap_y}um

# Branch gbus from its trunk to the gates, over a vdda strip of metal1 that also runs under the trunk
set tx [expr {-$channel + [lsearch $trunks gbus] * $trunk_pitch}]
set ty [expr {$cap_y + $cap_gate_y0}]
set branch_top [expr {$cap_y + $cap_gate_y1}]
rect m2 $tx $ty [expr {$cap_x + $cap_gate_x0 + 0.5}] $branch_top
rect via2 [expr {$tx + 0.1}] [expr {$ty + 0.05}] [expr {$tx + 0.5}] [expr {$ty + 0.37}]
dict set trunk_top gbus $branch_top
rect m1 [expr {$tx - 0.3}] -4.0 [expr {$tx + 0.9}] [expr {$branch_top + 0.2}]
rect m1 $tx [expr {$ty - 0.2}] [expr {$cap_x - $cap_half + 0.4}] [expr {$branch_top + 0.2}]
puts "khaviq_array: gbus capacitor of $cap_fingers gates $cap_w x $cap_l um placed"

# Draw the signal trunks with their pins at the bottom
foreach net $trunks {
    if {$net eq "-"} continue
    set tx [expr {-$channel + [lsearch $trunks $net] * $trunk_pitch}]
    rect m3 $tx -4.0 [expr {$tx + 0.6}] [dict get $trunk_top $net]
    box values ${tx}um -4.0um [expr {$tx + 0.6}]um -3.4um
    label $net c metal3
    port make
}

# Strap vdda down every column from a bus along the top
for {set i 0} {$i < $total_columns} {incr i} {
    set x [expr {$i * $pitch_x}]
    rect m4 [expr {$x + $strap_x0}] 0 [expr {$x + $strap_x1}] $bus_y
}
rect m4 0 $bus_y $width [expr {$bus_y + $bus_width}]
set pin_x [expr {$width / 2.0}]
box values [expr {$pin_x - 1.0}]um ${bus_y}um [expr {$pin_x + 1.0}]um [expr {$bus_y + 2.0}]um
label vdda c metal4
port make

# Write the layout
select top cell
puts "khaviq_array: [box values] um"
file mkdir [file dirname $output]
gds write $output
puts "khaviq_array: wrote $output"
quit -noprompt
