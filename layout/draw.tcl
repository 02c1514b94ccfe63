# Drawing helpers shared by the layout scripts. Every coordinate is given in um and handed to
# Magic in internal units of 5 nm.
snap internal
proc u {value} { return [expr {int(round($value * 200))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc via {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
proc via1 {x y} { via via1 $x $y 0.16 }
proc via2 {x y} { via via2 $x $y 0.2 }
proc via3 {x y} { via via3 $x $y 0.2 }
proc m2v {x y1 y2} { rect metal2 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2 }
proc m3h {y x1 x2} { rect metal3 [expr {min($x1,$x2)-0.2}] [expr {$y-0.2}] [expr {max($x1,$x2)+0.2}] [expr {$y+0.2}] }

# Unit geometry of a generated transistor with its ring
proc sd_x {l} { return [expr {$l / 2.0 + 0.145}] }
proc gate_y {type w} { return [expr {$w / 2.0 + ($type eq "p" ? 0.205 : 0.16) + 0.115}] }
proc rail_y {type w} { return [expr {-($w / 2.0) - ($type eq "p" ? 0.83 : 0.785)}] }
proc pitch {l} { return [expr {$l + 1.43}] }
proc generator {type lvt} {
    return sky130_fd_pr__[expr {$type eq "p" ? "pfet" : "nfet"}]_01v8[expr {$lvt ? "_lvt" : ""}]
}

# Generated device centred on (x, y)
proc device {name gen x y args} {
    select clear
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set bbox [select bbox]
    set dx [expr {[u $x] - ([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
    set dy [expr {[u $y] - ([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
    move to [expr {[lindex $bbox 0] + $dx}] [expr {[lindex $bbox 1] + $dy}]
    select clear
}

# Port pad on metal1 and metal2, labelled on metal1
proc pad {name x y} {
    rect metal2 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
    via1 $x $y
    via2 $x $y
    rect metal1 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
    label $name FreeSans 0.1 0 0 0 c metal1
    port make
}

# PICTURE GROUPS
# Named boxes around groups of uses, in um, written to groups.txt for the layout pictures
set groups {}
proc uses_box {uses} {
    set box {}
    foreach use $uses {
        select clear
        select cell $use
        if {[instance list self] ne $use} { error "no use $use for a picture group" }
        lassign [select bbox] x1 y1 x2 y2
        if {$box ne {}} {
            lassign $box a b c d
            set x1 [expr {min($a, $x1)}]
            set y1 [expr {min($b, $y1)}]
            set x2 [expr {max($c, $x2)}]
            set y2 [expr {max($d, $y2)}]
        }
        set box [list $x1 $y1 $x2 $y2]
    }
    select clear
    return [lmap v $box {expr {$v / 200.0}}]
}
proc row_uses {prefix count} {
    set uses {}
    for {set i 0} {$i < $count} {incr i} { lappend uses $prefix$i }
    return $uses
}
proc group {name box} { lappend ::groups [list {*}$box $name] }
proc write_groups {} {
    set out [open groups.txt w]
    foreach entry $::groups { puts $out [format "%.3f\t%.3f\t%.3f\t%.3f\t%s" {*}$entry] }
    close $out
}
