# SIZES
# Finger patterns list the unit fingers of each mirror row from left to right (D is a dummy).
set mirror_w 2                          ;# one finger of every mirror row
set mirror_l 4
set bias_p_row   {D C R C C R C D}      ;# XMC (C) and XMCR (R), gate ICTL
set bias_n_row   {D M M D}              ;# XMNR, gate NBR
set stage_p_row  {D P P P P D}          ;# XMPk, gate ICTL
set stage_n_row  {D N N N N N N N N D}  ;# XMNk, gate NBR
# Each restorer keeper sits on the centroid of its limit device, and XMRL0 on that of XMB.
set ib_row       {D K B J L K B D}      ;# XMB (B), XMRL0 (L), XMRL1 (K), XMKL1 (J), gate IB
set rb_row       {D E F G F D}          ;# XMRD (E), XMRL2 (F), XMKL2 (G), gate RB
set switch_w 1
set switch_l 0.35
set input_w 0.42
set input_l 0.5
set inv_w 0.42
set inv_l 0.15
set out_p_w 1
set out_n_w 0.5
set res_l 430
set mim_w 19
set mim_l 19

# RESISTOR ARRAY ORDER
# Bars from the top of the array down. The signal end of every bar faces the lanes on the left.
set res_bars {D PC A1 B1 A2 B2 A3 B3 B1 B2 B3 PR QR B3 B2 B1 B3 A3 B2 A2 B1 A1 PC D}
set res_supply {PC VDD PR VDD A1 VDD A2 VDD A3 VDD QR VSS B1 VSS B2 VSS B3 VSS}

# FLOORPLAN (um)
set track0 3.2                          ;# first track above the devices, one per um
set local_y -3.2                        ;# stage source tracks below the devices
set feed_y {B3 -5.6 B2 -6.6 B1 -7.6 A3 -8.6 A2 -9.6 A1 -10.6 QR -11.6 PR -12.6 PC -13.6 VDD -14.6 VSS -15.6}
set lane_x {PC 1.5 PR 2.4 QR 3.3 A1 4.2 A2 5.1 A3 6.0 B1 6.9 B2 7.8 B3 8.7}
set res_x 226.6                         ;# centre of the resistor array
set res_y -27.5
set bias_x 10
set stage_x {79.5 176.8 274.1}
set restorer_x 371.35
set mim_x 225
set right_x 487
set vss_x 492.5
set right_lane_vdd 444.6
set right_lane_vss 445.5

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc track {index} { return [expr {$::track0 + $index}] }
proc feed {net} { return [dict get $::feed_y $net] }

# From a metal1 point up or down on metal2 to a metal3 track.
proc riser {x y ytrack} {
    via1 $x $y
    m2v $x $y $ytrack
    via2 $x $ytrack
}

# From a metal1 point on metal2 to another metal1 point straight below.
proc drop {x y yto} {
    via1 $x $y
    m2v $x $y $yto
    via1 $x $yto
}

# MIRROR ROW
# Fingers of one width and length in a row, rings shared. Returns the finger centres.
# Dummies have gate, source and drain tied to the ring.
proc mirror_row {prefix type lvt x0 pattern} {
    set w $::mirror_w
    set l $::mirror_l
    set sx [sd_x $l]
    set gy [gate_y $type $w]
    set ry [rail_y $type $w]
    set centres {}
    set index 0
    foreach role $pattern {
        set c [expr {$x0 + $l / 2.0 + 0.8 + $index * [pitch $l]}]
        device ${prefix}$index [generator $type $lvt] $c 0 w $w l $l nf 1 viagb 100
        if {$role eq "D"} {
            rect metal1 [expr {$c-$sx-0.115}] [expr {-$gy-0.115}] [expr {$c+$sx+0.115}] [expr {-$gy+0.115}]
            rect metal1 [expr {$c-$sx-0.115}] [expr {-$gy}] [expr {$c-$sx+0.115}] 0
            rect metal1 [expr {$c+$sx-0.115}] [expr {-$gy}] [expr {$c+$sx+0.115}] 0
            rect metal1 [expr {$c-0.5}] $ry [expr {$c+0.5}] [expr {-$gy}]
        }
        lappend centres $c
        incr index
    }
    set reals [lsearch -all -not -exact $pattern D]
    set first [lindex $centres [lindex $reals 0]]
    set last [lindex $centres [lindex $reals end]]
    rect metal1 [expr {$first-$l/2.0+0.02}] [expr {$gy-0.115}] [expr {$last+$l/2.0-0.02}] [expr {$gy+0.115}]
    rect metal1 [expr {[lindex $centres 0]-$l/2.0-0.69}] [expr {$ry-0.115}] [expr {[lindex $centres end]+$l/2.0+0.69}] [expr {$ry+0.115}]
    return $centres
}

# Row helpers: source down, drain up, gate up from the first real finger
proc row_drain {c ytrack} { riser [expr {$c + [sd_x $::mirror_l]}] 0 $ytrack }
proc row_source {c yto} { riser [expr {$c - [sd_x $::mirror_l]}] 0 $yto }
proc row_source_rail {type c} { drop [expr {$c - [sd_x $::mirror_l]}] 0 [rail_y $type $::mirror_w] }
proc row_gate {type c ytrack} { riser $c [gate_y $type $::mirror_w] $ytrack }
proc row_tie {type c yfeed} { riser $c [rail_y $type $::mirror_w] $yfeed }

# SMALL DEVICE
# A transistor with its own ring, lifted so that its ring rail lines up with the mirror rows.
# Source comes out to the left on metal1, the gate to the right. Returns the three pins.
proc small {name type lvt w l x} {
    set y [expr {$w / 2.0 - 1.0}]
    device $name [generator $type $lvt] $x $y w $w l $l nf 1 viagb 100
    set sx [sd_x $l]
    set gy [expr {$y + [gate_y $type $w]}]
    set gx [expr {$x + $l / 2.0 + 1.15}]
    rect metal1 [expr {$x-$sx-0.76}] [expr {$y-0.13}] [expr {$x-$sx}] [expr {$y+0.13}]
    rect metal1 $x [expr {$gy-0.115}] [expr {$gx+0.16}] [expr {$gy+0.115}]
    # The lower gate contact alone is under the minimum metal1 area.
    set bottom [expr {2 * $y - $gy}]
    rect metal1 [expr {$x-$l/2.0-0.2}] [expr {$bottom-0.115}] [expr {$x+$l/2.0+0.2}] [expr {$bottom+0.115}]
    return [list [expr {$x-$sx-0.6}] $y [expr {$x+$sx}] $y $gx $gy]
}
proc pin_up {pins which ytrack} {
    set i [dict get {s 0 d 2 g 4} $which]
    riser [lindex $pins $i] [lindex $pins [expr {$i+1}]] $ytrack
}
proc source_rail {pins type} {
    drop [lindex $pins 0] [lindex $pins 1] [rail_y $type $::mirror_w]
}

# STAGE
# One ring stage: NMOS starve row, switch pair, PMOS starve row. Drawn once, placed three times.
load hakea_vco_stage
set n_centres [mirror_row XN n 0 0 $stage_n_row]
set n_end [expr {[lindex $n_centres end] + $mirror_l / 2.0 + 0.8}]
set mj_x [expr {$n_end + 2.0}]
set mi_x [expr {$mj_x + 4.0}]
set mj [small XMJ n 1 $switch_w $switch_l $mj_x]
set mi [small XMI p 1 $switch_w $switch_l $mi_x]
set p_x0 [expr {$mi_x + 2.03}]
set p_centres [mirror_row XP p 1 $p_x0 $stage_p_row]
set stage_width [expr {[lindex $p_centres end] + $mirror_l / 2.0 + 0.8 + 2.0}]

# Rails of the switch pair join the rows
rect metal1 [expr {$n_end-0.2}] [expr {[rail_y n 2]-0.115}] $mj_x [expr {[rail_y n 2]+0.115}]
rect metal1 $mi_x [expr {[rail_y p 2]-0.115}] [expr {$p_x0+0.3}] [expr {[rail_y p 2]+0.115}]
rect nwell [expr {$mi_x-1.0}] -2.095 [expr {$p_x0+0.5}] 2.095

# Starve rows
set stage_reals_n [lsearch -all -not -exact $stage_n_row D]
set stage_reals_p [lsearch -all -not -exact $stage_p_row D]
foreach i $stage_reals_n {
    set c [lindex $n_centres $i]
    row_drain $c [track 3]
    row_source $c $local_y
}
foreach i $stage_reals_p {
    set c [lindex $p_centres $i]
    row_drain $c [track 2]
    row_source $c $local_y
}
row_gate n [lindex $n_centres [lindex $stage_reals_n 0]] [track 1]
row_gate p [lindex $p_centres [lindex $stage_reals_p 0]] [track 0]
pin_up $mj s [track 3]
pin_up $mi s [track 2]
set q_first [lindex $mj 0]
set p_first [lindex $mi 0]
m3h [track 3] [expr {[lindex $n_centres [lindex $stage_reals_n 0]] + [sd_x $mirror_l]}] $q_first
m3h [track 2] $p_first [expr {[lindex $p_centres end-1] + [sd_x $mirror_l]}]
set b_riser [lindex $n_centres end]
set a_riser [lindex $p_centres end]
m3h $local_y [expr {[lindex $n_centres 1] - [sd_x $mirror_l]}] $b_riser
m3h $local_y [expr {[lindex $p_centres 1] - [sd_x $mirror_l]}] $a_riser
via2 $b_riser $local_y
via2 $a_riser $local_y
set starve_n_box [uses_box [row_uses XN [llength $stage_n_row]]]
set starve_p_box [uses_box [row_uses XP [llength $stage_p_row]]]
select top cell
set stage_bbox [select bbox]
select clear
save hakea_vco_stage

# TOP CELL
load hakea_vco

# Stages, with the ring closed on tracks 4 to 6
set ring_nets {N1 N2 N3}
set mj_dx [expr {$mj_x + [sd_x $switch_l]}]
set mj_gx [expr {[lindex $mj 4]}]
set mj_gy [expr {[lindex $mj 5]}]
set mi_dx [expr {$mi_x + [sd_x $switch_l]}]
set mi_gx [expr {[lindex $mi 4]}]
set mi_gy [expr {[lindex $mi 5]}]
set switch_y [expr {$switch_w / 2.0 - 1.0}]
foreach x $stage_x k {1 2 3} {
    box [u $x] 0 [u $x] 0
    getcell hakea_vco_stage
    move to [expr {[u $x] + [lindex $stage_bbox 0]}] [lindex $stage_bbox 1]
    select clear
    set out [track [expr {3 + $k}]]
    set in [track [expr {3 + ($k + 1) % 3 + 1}]]
    riser [expr {$x + $mj_dx}] $switch_y $out
    riser [expr {$x + $mi_dx}] $switch_y $out
    riser [expr {$x + $mj_gx}] $mj_gy $in
    riser [expr {$x + $mi_gx}] $mi_gy $in
    foreach riser_x [list $b_riser $a_riser] net [list B$k A$k] {
        m2v [expr {$x + $riser_x}] [feed $net] $local_y
        via2 [expr {$x + $riser_x}] [feed $net]
    }
    row_tie n [expr {$x + [lindex $n_centres 0]}] [feed VSS]
    row_tie p [expr {$x + [lindex $p_centres 0]}] [feed VDD]
    rect metal3 [expr {$x + $p_first}] [expr {[track 2]-0.2}] [expr {$x + $p_first + 1}] [expr {[track 2]+0.2}]
    label P$k FreeSans 0.1 0 0 0 c metal3
    rect metal3 [expr {$x + $q_first}] [expr {[track 3]-0.2}] [expr {$x + $q_first + 1}] [expr {[track 3]+0.2}]
    label Q$k FreeSans 0.1 0 0 0 c metal3
}

# BIAS
# XMC and XMCR interleaved under one gate, XMNR beside them
set bias_p [mirror_row XB p 1 $bias_x $bias_p_row]
set bias_n_x [expr {[lindex $bias_p end] + $mirror_l / 2.0 + 0.8 + 2.0}]
set bias_n [mirror_row XR n 0 $bias_n_x $bias_n_row]
foreach role $bias_p_row c $bias_p {
    switch $role {
        C { row_drain $c [track 0]; row_source $c [feed PC] }
        R { row_drain $c [track 1]; row_source $c [feed PR] }
    }
}
foreach role $bias_n_row c $bias_n {
    if {$role eq "M"} { row_drain $c [track 1]; row_source $c [feed QR] }
}
row_gate p [lindex $bias_p 1] [track 0]
row_gate n [lindex $bias_n 1] [track 1]
row_tie p [lindex $bias_p 0] [feed VDD]
row_tie p [lindex $bias_p end] [feed VDD]
row_tie n [lindex $bias_n 0] [feed VSS]
row_tie n [lindex $bias_n end] [feed VSS]

# Ring, control and reference tracks
set stage_end [expr {[lindex $stage_x end] + $stage_width}]
m3h [track 0] 1.0 [expr {[lindex $stage_x end] + [lindex $p_centres 1]}]
m3h [track 1] [expr {[lindex $bias_p [lsearch $bias_p_row R]] + [sd_x $mirror_l]}] [expr {[lindex $stage_x end] + [lindex $n_centres 1]}]
m3h [track 4] [expr {[lindex $stage_x 0] + $mj_dx}] [expr {[lindex $stage_x 1] + $mi_gx}]
m3h [track 5] [expr {$mim_x - 2}] [expr {[lindex $stage_x 2] + $mi_gx}]
m3h [track 6] [expr {[lindex $stage_x 0] + $mj_gx}] $restorer_x
rect metal3 [expr {[lindex $stage_x 1] + 10}] [expr {[track 1]-0.2}] [expr {[lindex $stage_x 1] + 11}] [expr {[track 1]+0.2}]
label NBR FreeSans 0.1 0 0 0 c metal3

# RESTORER
# Track use here: 0 RP1, 1 RN1, 2 IB, 3 RB, 4 KP, 5 KN, 6 N3, 7 R1, 8 R2, 9 R3, 10 OUT
set ib_c [mirror_row XI p 1 $restorer_x $ib_row]
set rb_x [expr {[lindex $ib_c end] + $mirror_l / 2.0 + 0.8 + 2.0}]
set rb_c [mirror_row XD n 0 $rb_x $rb_row]
set restorer_span {}
foreach {row type centres} [list $ib_row p $ib_c $rb_row n $rb_c] {
    foreach role $row c $centres {
        set index [dict get {B 2 L 3 K 0 J 4 E 3 F 1 G 5 D -1} $role]
        if {$index < 0} continue
        row_drain $c [track $index]
        row_source_rail $type $c
        dict lappend restorer_span R$index [expr {$c + [sd_x $mirror_l]}]
    }
}
row_gate p [lindex $ib_c 1] [track 2]
row_gate n [lindex $rb_c 1] [track 3]
row_tie p [lindex $ib_c 0] [feed VDD]
row_tie n [lindex $rb_c 0] [feed VSS]

# Inputs, keeper and output stages: name, type, width, length, source, drain, gate (track or rail)
set small_n {
    XMSN  n input R1 R7 R6
    XMKN  n inv R5 R7 R8
    XMRN2 n inv rail R8 R7
    XMRN3 n inv rail R9 R8
    XMRN4 n out rail R10 R9
}
set small_p {
    XMSP  p input R0 R7 R6
    XMKP  p inv R4 R7 R8
    XMRP2 p inv rail R8 R7
    XMRP3 p inv rail R9 R8
    XMRP4 p out rail R10 R9
}
set small_x [expr {[lindex $rb_c end] + $mirror_l / 2.0 + 0.8 + 2.2}]
foreach {list rail_from} [list $small_n [expr {[lindex $rb_c end]}] $small_p 0] {
    set first $small_x
    foreach {name type size s d g} $list {
        switch $size {
            input { set w $input_w; set l $input_l }
            inv { set w $inv_w; set l $inv_l }
            out { set w [expr {$type eq "p" ? $out_p_w : $out_n_w}]; set l $inv_l }
        }
        set pins [small $name $type 0 $w $l $small_x]
        foreach pin {s d g} net [list $s $d $g] {
            if {$net eq "rail"} {
                source_rail $pins $type
            } else {
                set t [track [string range $net 1 end]]
                pin_up $pins $pin $t
                set x [lindex $pins [dict get {s 0 d 2 g 4} $pin]]
                dict lappend restorer_span $net $x
            }
        }
        set small_x [expr {$small_x + 3.2}]
    }
    set last [expr {$small_x - 3.2}]
    set ry [rail_y $type 2]
    if {$type eq "n"} {
        rect metal1 $rail_from [expr {$ry-0.115}] $last [expr {$ry+0.115}]
    } else {
        rect metal1 [expr {$first-1.6}] [expr {$ry-0.115}] $last [expr {$ry+0.115}]
        rect nwell [expr {$first-1.8}] -2.095 [expr {$last+1.4}] 1.2
        riser [expr {$first-1.6}] $ry [feed VDD]
    }
    set small_x [expr {$small_x + 1.3}]
}
dict lappend restorer_span R2 [lindex $ib_c 1] $right_x
dict lappend restorer_span R6 $restorer_x
dict lappend restorer_span R10 $right_x
foreach net [dict keys $restorer_span] {
    set xs [lsort -real [dict get $restorer_span $net]]
    m3h [track [string range $net 1 end]] [lindex $xs 0] [lindex $xs end]
}

# RESISTOR ARRAY
# The generator draws the bars upright; a clockwise turn lays them along x, first bar on top.
set bars [llength $res_bars]
select clear
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XR l $res_l nx $bars viagl 100 viagr 100
select cell XR
rotate 90
set bbox [select bbox]
move to [expr {[u $res_x] - ([lindex $bbox 2] - [lindex $bbox 0]) / 2}] [expr {[u $res_y] - ([lindex $bbox 3] - [lindex $bbox 1]) / 2}]
select clear
set bar_pitch 0.83
set end_inner [expr {$res_l / 2.0 - 0.055}]  ;# inner edge of the end contact
set end_outer [expr {$res_l / 2.0 + 2.05}]
set ring_edge [expr {($bars - 1) / 2.0 * $bar_pitch + 0.625}]
set lane_low {}
for {set k 0} {$k < $bars} {incr k} {
    set net [lindex $res_bars $k]
    set y [expr {$res_y - ($k - ($bars - 1) / 2.0) * $bar_pitch}]
    set left [expr {$res_x - $end_outer}]
    set right [expr {$res_x + $end_outer}]
    if {$net eq "D"} {
        set ring_y [expr {$y > $res_y ? $res_y + $ring_edge + 0.1 : $res_y - $ring_edge - 0.1}]
        foreach x0 [list $left $right] x1 [list [expr {$res_x - $end_inner}] [expr {$res_x + $end_inner}]] {
            rect metal1 $x0 [expr {$y-0.125}] $x1 [expr {$y+0.125}]
            rect metal1 $x0 $y $x1 $ring_y
        }
        continue
    }
    set lane [dict get $lane_x $net]
    rect metal1 [expr {$lane-0.13}] [expr {$y-0.13}] [expr {$res_x - $end_inner}] [expr {$y+0.13}]
    via1 $lane $y
    dict lappend lane_low $net $y
    set supply [dict get $res_supply $net]
    set lane [expr {$supply eq "VDD" ? $right_lane_vdd : $right_lane_vss}]
    rect metal1 [expr {$res_x + $end_inner}] [expr {$y-0.13}] [expr {$lane+0.13}] [expr {$y+0.13}]
    via1 $lane $y
    dict lappend lane_low $supply $y
}
foreach net [dict keys $lane_low] {
    set low [lindex [lsort -real [dict get $lane_low $net]] 0]
    if {$net eq "VDD"} {
        set x $right_lane_vdd
    } elseif {$net eq "VSS"} {
        set x $right_lane_vss
    } else {
        set x [dict get $lane_x $net]
    }
    m2v $x [expr {$low-0.13}] [feed $net]
    via2 $x [feed $net]
}
foreach x {100 200 300} {
    riser $x [expr {$res_y + $ring_edge - 0.115 + 0.23}] [feed VSS]
}

# Feed tracks, from the lanes to the furthest tap
set feed_end [dict create \
    PC [lindex $bias_p end-1] PR [lindex $bias_p end-2] QR [lindex $bias_n end-1] \
    A1 [expr {[lindex $stage_x 0] + $a_riser}] A2 [expr {[lindex $stage_x 1] + $a_riser}] A3 [expr {[lindex $stage_x 2] + $a_riser}] \
    B1 [expr {[lindex $stage_x 0] + $b_riser}] B2 [expr {[lindex $stage_x 1] + $b_riser}] B3 [expr {[lindex $stage_x 2] + $b_riser}]]
dict for {net x} $feed_end {
    m3h [feed $net] [dict get $lane_x $net] $x
}
m3h [feed VDD] $bias_x $right_x
m3h [feed VSS] $bias_x $vss_x

# MIM ARRAY
# Above the ring stages, bottom plates resting on the top VSS track
set vss_top [track 13]
select clear
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC w $mim_w l $mim_l nx 3 tconnect 0
select cell XC
set bbox [select bbox]
set mim_half_h [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 400.0}]
set mim_y [expr {$vss_top - 0.2 + $mim_half_h}]
move to [expr {[u $mim_x] - ([lindex $bbox 2] - [lindex $bbox 0]) / 2}] [expr {[u $mim_y] - ([lindex $bbox 3] - [lindex $bbox 1]) / 2}]
select clear
set mim_pitch [expr {$mim_w + 3.06}]
foreach k {0 1 2} index {4 5 6} {
    set x [expr {$mim_x + ($k - 1) * $mim_pitch - 0.73}]
    rect metal4 [expr {$x-1}] [track $index] [expr {$x+1}] $mim_y
    via3 $x [track $index]
    rect metal3 [expr {$x+1}] [expr {[track $index]-0.2}] [expr {$x+2}] [expr {[track $index]+0.2}]
    label N[expr {$k+1}] FreeSans 0.1 0 0 0 c metal3
}
m3h $vss_top [expr {$mim_x - 30}] $vss_x
m2v $vss_x [feed VSS] $vss_top
via2 $vss_x $vss_top
via2 $vss_x [feed VSS]

# PORTS
# Metal1 pads on the track ends, in the schematic's port order
pad VDD $right_x [feed VDD]
pad VSS $vss_x [feed VSS]
pad ICTL 1.0 [track 0]
pad IB $right_x [track 2]
pad OUT $right_x [track 10]

# PICTURE GROUPS
proc shifted {box dx} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}
set stage_box [lmap v $stage_bbox {expr {$v / 200.0}}]
foreach x $stage_x k {1 2 3} {
    group "stage $k" [shifted $stage_box $x]
}
group "NMOS starve" [shifted $starve_n_box [lindex $stage_x 0]]
group "PMOS starve" [shifted $starve_p_box [lindex $stage_x 0]]
group "references" [uses_box [concat [row_uses XB [llength $bias_p_row]] [row_uses XR [llength $bias_n_row]]]]
group "restorer mirrors" [uses_box [concat [row_uses XI [llength $ib_row]] [row_uses XD [llength $rb_row]]]]
group "restorer and output stages" [uses_box {XMSN XMKN XMRN2 XMRN3 XMRN4 XMSP XMKP XMRP2 XMRP3 XMRP4}]
group "ring caps" [uses_box XC]
group "resistor array" [uses_box XR]
write_groups

select top cell
puts "BBOX [select bbox]"
select clear
writeall force
gds write $::env(GDS)
quit -noprompt
