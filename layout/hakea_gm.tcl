# SIZES
set mirror_w 2                          ;# one finger of every mirror row
set mirror_l 4
set pair_w 5                            ;# one finger of the input pair
set pair_l 1
set filter_w 0.42                       ;# XMF
set filter_l 16
set switch_w 1                          ;# XMSW
set switch_l 0.5
set res_l 430
set degen_l 66
set mim_w 40
set mim_l 40

# FINGER PATTERNS
# Unit fingers from left to right, D for a dummy. Each role gives gate, drain and source.
# XMO1 (O) and XMO2 (P) sit on the centroids of their loads' three fingers.
set pmos_row {D I R R I D A B A O P B B A D}
set pmos_roles {
    I {IB IB VDD}
    R {IB NB VDD}
    A {D1 D1 L1}
    B {D2 D2 L2}
    O {D1 NO O1}
    P {D2 ICTL O2}
}
set pair_row {D A B B A A B B A D}
set pair_roles {
    A {INP D1 S1}
    B {INN D2 S2}
}
set nmos_row {D N S D M A B R A B R A B R R B A R B A R B A M D}
set nmos_roles {
    N {NO NO N1}
    S {NO ICTL N2}
    M {NB NB SD}
    A {NBF S1 T1}
    B {NBF S2 T2}
    R {NBF ICTL E1}
}

# RESISTOR ARRAY ORDER
# Bars from the top of the array down, each with the nets at its left and right end.
set res_bars {
    D   -   -
    RO1a VDD ro1
    RO2a VDD ro3
    RO2b ro4 ro3
    RO1b ro2 ro1
    RO1c ro2 O1
    RO2c ro4 O2
    RL1 L1 VDD
    RL2 L2 VDD
    RT1a T1 VSS
    RT2a T2 VSS
    RRa E1 VSS
    RDa SD rd1
    RDb VSS rd1
    RDc VSS rd1
    RRb E1 VSS
    RT2b T2 VSS
    RT1b T1 VSS
    RN1a N1 rn1
    RN2a N2 rn3
    RN2b rn4 rn3
    RN1b rn2 rn1
    RN1c rn2 VSS
    RN2c rn4 VSS
    D   -   -
}
set left_lanes {VDD VSS SD T1 T2 E1 L1 L2 N1 N2 ro2 ro4 rn2 rn4}
set right_lanes {VDD VSS O1 O2 rd1 ro1 ro3 rn1 rn3}

# FLOORPLAN (um)
# Tracks above the devices and feeds below them, one metal3 line a net, one um apart.
set track_nets {IB NB NBF D1 D2 NO ICTL S1 S2 INP INN SETTLEB}
set feed_nets {VSS VDD SD T1 T2 E1 L1 L2 O1 O2 N1 N2}
set track0 3.2
set feed0 -4.6
set mim_track 13                        ;# VSS line under the bias filter MIM
set row_x 15                            ;# left end of the device line, right of the lanes
set group_gap 4
set lane_x0 1.5
set lane_pitch 0.9
set res_y -28.6
set pad_x 1.0

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc net_y {net} {
    set i [lsearch -exact $::track_nets $net]
    if {$i >= 0} { return [expr {$::track0 + $i}] }
    set i [lsearch -exact $::feed_nets $net]
    if {$i >= 0} { return [expr {$::feed0 - $i}] }
    error "no track for $net"
}

# From a metal1 point on metal2 to the net's metal3 line, remembering the x for the line's span
set span [dict create]
proc tap {net x y} {
    set ty [net_y $net]
    via1 $x $y
    rect metal2 [expr {$x-0.13}] [expr {min($y,$ty)}] [expr {$x+0.13}] [expr {max($y,$ty)}]
    via2 $x $ty
    dict lappend ::span $net $x
}

# FINGER ROW
# Single fingers with shared rings, source left, drain right, each pin on its own riser.
# Dummies have gate, source and drain tied to the ring, and the end dummies tie the ring to
# the supply. Returns the right end of the row.
proc finger_row {prefix type lvt w l x0 pattern roles} {
    set sx [sd_x $l]
    set gy [gate_y $type $w]
    set ry [rail_y $type $w]
    set supply [expr {$type eq "p" ? "VDD" : "VSS"}]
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
        } else {
            lassign [dict get $roles $role] gate drain source
            tap $gate $c $gy
            tap $drain [expr {$c+$sx}] 0
            tap $source [expr {$c-$sx}] 0
        }
        lappend centres $c
        incr index
    }
    tap $supply [lindex $centres 0] $ry
    tap $supply [lindex $centres end] $ry
    # Overlapping rings leave a metal1 gap under the minimum spacing, so a rail runs along the row.
    set left [expr {[lindex $centres 0]-$l/2.0-0.69}]
    set right [expr {[lindex $centres end]+$l/2.0+0.69}]
    rect metal1 $left [expr {$ry-0.115}] $right [expr {$ry+0.115}]
    return [expr {$right + 0.3}]
}

# NB WELL DEVICE
# A pfet alone in its own well, the well and the source both on NB. The source comes out to the
# left on metal1 and runs down to the ring rail.
proc nb_well_device {name w l x0 gate drain} {
    set sx [sd_x $l]
    set gy [gate_y p $w]
    set ry [rail_y p $w]
    set c [expr {$x0 + $l / 2.0 + 1.2}]
    device $name [generator p 1] $c 0 w $w l $l nf 1 viagb 100
    set xs [expr {$c-$sx-0.6}]
    rect metal1 [expr {$xs-0.13}] -0.13 [expr {$c-$sx}] 0.13
    rect metal1 [expr {$xs-0.13}] $ry [expr {$xs+0.13}] 0.13
    rect metal1 [expr {$xs-0.13}] [expr {$ry-0.115}] $c [expr {$ry+0.115}]
    # The lower gate contact alone is under the minimum metal1 area.
    rect metal1 [expr {$c-$l/2.0-0.2}] [expr {-$gy-0.115}] [expr {$c+$l/2.0+0.2}] [expr {-$gy+0.115}]
    # The gate rises left of centre, clear of the drain's via on a short device.
    set gx [expr {$c - min(0.5, $l / 4.0)}]
    rect metal1 [expr {$gx-0.16}] [expr {$gy-0.115}] $c [expr {$gy+0.115}]
    tap NB $xs 0
    tap $gate $gx $gy
    tap $drain [expr {$c+$sx}] 0
    return [expr {$c + $l / 2.0 + 1.2}]
}

# RESISTOR ARRAY
# The generator draws the bars upright; a clockwise turn lays them along x, first bar on top.
# Returns the y of every bar. Dummy bars get both ends tied to the ring.
set bar_pitch 0.83
proc res_array {name l bars x y} {
    select clear
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $bars viagl 100 viagr 100
    select cell $name
    rotate 90
    set bbox [select bbox]
    move to [expr {[u $x] - ([lindex $bbox 2] - [lindex $bbox 0]) / 2}] [expr {[u $y] - ([lindex $bbox 3] - [lindex $bbox 1]) / 2}]
    select clear
    set ys {}
    for {set k 0} {$k < $bars} {incr k} {
        lappend ys [expr {$y - ($k - ($bars - 1) / 2.0) * $::bar_pitch}]
    }
    return $ys
}
proc end_inner {l} { return [expr {$l / 2.0 - 0.055}] }   ;# inner edge of the end contact
proc end_outer {l} { return [expr {$l / 2.0 + 2.05}] }
proc ring_edge {bars} { return [expr {($bars - 1) / 2.0 * $::bar_pitch + 0.625}] }
proc dummy_bar {l bars x y yb} {
    set ring_y [expr {$yb > $y ? $y + [ring_edge $bars] + 0.1 : $y - [ring_edge $bars] - 0.1}]
    foreach x0 [list [expr {$x-[end_outer $l]}] [expr {$x+[end_outer $l]}]] x1 [list [expr {$x-[end_inner $l]}] [expr {$x+[end_inner $l]}]] {
        rect metal1 $x0 [expr {$yb-0.125}] $x1 [expr {$yb+0.125}]
        rect metal1 $x0 $yb $x1 $ring_y
    }
}

# TOP CELL
load hakea_gm

# Device line, left to right: PMOS mirrors, input pair, NMOS mirrors, bias filter
set x [finger_row XP p 1 $mirror_w $mirror_l $row_x $pmos_row $pmos_roles]
set x [finger_row XI n 1 $pair_w $pair_l [expr {$x + $group_gap}] $pair_row $pair_roles]
set x [finger_row XN n 0 $mirror_w $mirror_l [expr {$x + $group_gap}] $nmos_row $nmos_roles]
set nmos_end $x
set x [nb_well_device XMSW $switch_w $switch_l [expr {$x + $group_gap}] SETTLEB NBF]
set x [nb_well_device XMF $filter_w $filter_l [expr {$x + $group_gap}] NB NBF]

# DEGENERATION
# Twelve units in series, a serpentine of end jumpers, between a dummy at each end
set degen_bars 14
set degen_x [expr {$x + $group_gap + [end_outer $degen_l] + 1.5}]
set degen_ys [res_array XRG $degen_l $degen_bars $degen_x 0]
set inner [end_inner $degen_l]
set outer [end_outer $degen_l]
for {set k 1} {$k < 12} {incr k} {
    set side [expr {$k % 2 ? 1 : -1}]
    set y1 [lindex $degen_ys $k]
    set y2 [lindex $degen_ys [expr {$k+1}]]
    rect metal1 [expr {$degen_x+$side*$inner}] [expr {$y2-0.125}] [expr {$degen_x+$side*$outer}] [expr {$y1+0.125}]
}
dummy_bar $degen_l $degen_bars $degen_x 0 [lindex $degen_ys 0]
dummy_bar $degen_l $degen_bars $degen_x 0 [lindex $degen_ys end]
tap S1 [expr {$degen_x-$outer+0.4}] [lindex $degen_ys 1]
tap S2 [expr {$degen_x-$outer+1.4}] [lindex $degen_ys 12]
tap VSS $degen_x [expr {-[ring_edge $degen_bars]-0.115}]
set right_end [expr {$degen_x + $outer + 2}]

# LOAD, MIRROR AND TAIL RESISTORS
set bars [expr {[llength $res_bars] / 3}]
set lane_left [dict create]
foreach net $left_lanes { dict set lane_left $net [expr {$lane_x0 + [dict size $lane_left] * $lane_pitch}] }
set res_x [expr {[lindex [dict values $lane_left] end] + 0.85 + [end_outer $res_l]}]
set lane_right [dict create]
foreach net $right_lanes { dict set lane_right $net [expr {$res_x + [end_outer $res_l] + 0.85 + [dict size $lane_right] * $lane_pitch}] }
set res_ys [res_array XR $res_l $bars $res_x $res_y]
set inner [end_inner $res_l]
set outer [end_outer $res_l]
set lane_ys [dict create]
foreach {name left right} $res_bars y $res_ys {
    if {$name eq "D"} {
        dummy_bar $res_l $bars $res_x $res_y $y
        continue
    }
    foreach net [list $left $right] side {-1 1} lanes [list $lane_left $lane_right] {
        set lane [dict get $lanes $net]
        rect metal1 [expr {$lane+0.13*$side}] [expr {$y-0.13}] [expr {$res_x+$side*$inner}] [expr {$y+0.13}]
        via1 $lane $y
        dict lappend lane_ys "$side $net" $y
    }
}
dict for {key ys} $lane_ys {
    lassign $key side net
    set lane [dict get [expr {$side < 0 ? $lane_left : $lane_right}] $net]
    set ys [lsort -real $ys]
    if {[lsearch -exact $feed_nets $net] >= 0} {
        m2v $lane [expr {[lindex $ys 0]-0.13}] [net_y $net]
        via2 $lane [net_y $net]
        dict lappend span $net $lane
    } else {
        m2v $lane [expr {[lindex $ys 0]-0.13}] [expr {[lindex $ys end]+0.13}]
    }
}
foreach tie_x [list [expr {$right_end + 5}] [expr {$right_end + 25}] [expr {$right_end + 45}]] {
    tap VSS $tie_x [expr {$res_y + [ring_edge $bars] + 0.115}]
}

# BIAS FILTER MIM
# Above the NMOS row's diode end, bottom plate resting on its own VSS line, top plate down to NBF
set vss_top [expr {$track0 + $mim_track}]
set mim_x [expr {$nmos_end - 22}]
select clear
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCF w $mim_w l $mim_l wmax $mim_w lmax $mim_l
select cell XCF
set bbox [select bbox]
set mim_half_h [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 400.0}]
set mim_y [expr {$vss_top - 0.2 + $mim_half_h}]
move to [expr {[u $mim_x] - ([lindex $bbox 2] - [lindex $bbox 0]) / 2}] [expr {[u $mim_y] - ([lindex $bbox 3] - [lindex $bbox 1]) / 2}]
select clear
set top_x [expr {$mim_x - 0.73}]
rect metal4 [expr {$top_x-1}] [net_y NBF] [expr {$top_x+1}] $mim_y
via3 $top_x [net_y NBF]
dict lappend span NBF $top_x
set vss_x [expr {$nmos_end + $group_gap / 2.0}]
m3h $vss_top [expr {$mim_x - $mim_w / 2.0}] $vss_x
m2v $vss_x [net_y VSS] $vss_top
via2 $vss_x $vss_top
via2 $vss_x [net_y VSS]
dict lappend span VSS $vss_x

# PORTS
# Metal1 pads on the line ends, in the schematic's port order
proc port_pad {name x y} {
    pad $name $x $y
    dict lappend ::span $name $x
}
port_pad VDD [dict get $lane_left VDD] [net_y VDD]
port_pad VSS [dict get $lane_left VSS] [net_y VSS]
foreach net {INP INN IB SETTLEB ICTL} {
    port_pad $net $pad_x [net_y $net]
}

# SETTLEB BRIDGE
# The SETTLEB line steps up to metal4 a few um short of the XMSW gate. In one metal3 run from the
# left edge, the gate that holds the bias-filter node sees twice the kit's antenna ratio.
set settle_y [net_y SETTLEB]
set settle_gate [lindex [lsort -real [dict get $span SETTLEB]] end]
set bridge_near [expr {$settle_gate - 1.5}]
set bridge_far [expr {$settle_gate - 5}]
dict set span SETTLEB [list $pad_x $bridge_far]
m3h $settle_y $bridge_near $settle_gate
via3 $bridge_near $settle_y
via3 $bridge_far $settle_y
rect metal4 [expr {$bridge_far-0.2}] [expr {$settle_y-0.2}] [expr {$bridge_near+0.2}] [expr {$settle_y+0.2}]

# Metal3 lines over their taps
dict for {net xs} $span {
    set xs [lsort -real $xs]
    m3h [net_y $net] [lindex $xs 0] [lindex $xs end]
}

# PICTURE GROUPS
group "PMOS mirrors and loads" [uses_box [row_uses XP [llength $pmos_row]]]
group "input pair" [uses_box [row_uses XI [llength $pair_row]]]
group "NMOS mirrors and tails" [uses_box [row_uses XN [llength $nmos_row]]]
group "switch" [uses_box XMSW]
group "bias filter" [uses_box XMF]
group "filter cap" [uses_box XCF]
group "degeneration" [uses_box XRG]
group "mirror and tail resistors" [uses_box XR]
write_groups

select top cell
puts "BBOX [select bbox]"
select clear
writeall force
gds write $::env(GDS)
quit -noprompt
