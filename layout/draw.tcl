# Set-up and drawing helpers of the layout scripts, on Magic's internal grid of 5 nm

# every script writes into build/layout, from the project's root
file mkdir build/layout
cd build/layout
drc off
snap internal

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return [format %.3fum [g $v]] }
proc i {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }

proc via1_at {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2_at {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.20
    square via2 $x $y 0.14
}

# a device from the kit's generator, one cell per size and gate contact (top, bottom or none),
# placed with its origin at x y
array set generated {}
proc device {name type w l pad x y} {
    global generated
    set key "$type $w $l $pad"
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type gen_tmp w $w l $l nf 1 guard 0 \
            topc [expr {$pad eq "top"}] botc [expr {$pad eq "bottom"}]
        set generated($key) [instance list celldef gen_tmp]
        select cell gen_tmp
        delete
    }
    box values 0 0 0 0
    getcell $generated($key) child 0 0 parent [um $x] [um $y]
    identify $name
}

# a port label on the shape under x y
proc port_label {name layer x y index use} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
    port make $index
    port use $use
    port class inout
}
