# TULSE array: tulse_cell and tulse_ccell drawn once each from the kit's device generators, placed 16 x 17

# cell pitch and device columns (um)
set cell_w 3.6
set cell_h 6.2
set x_left 0.5
set x_mid 1.6
set x_right 2.9

# rows of devices: bottom of the lower NMOS, top of the upper NMOS, bottom of the PMOS
set y_low 0.55
set y_up 3.48
set y_p 5.0
set nwell_y 3.85

# jogs between the gate joins under the PMOS, and the wordline's metal3
set y_q_jog 3.85
set y_qb_jog 4.3
set y_wl 3.85

set rows 17
set columns 16

source layout/draw.tcl

# a device placed by the bottom of its diffusion; returns the diffusion's bottom, top, the gate
# pad's centre and the source and drain strips' offset from the gate
proc cell_device {name type w l pad x bottom} {
    set p [string match p* $type]
    set off [expr {$p ? 0.18 : 0.155}]
    switch $pad {
        top { set origin [expr {$bottom + $w / 2.0 + $off}] }
        bottom { set origin [expr {$bottom + $w / 2.0 - $off}] }
        default { set origin [expr {$bottom + $w / 2.0}] }
    }
    device $name $type $w $l $pad $x $origin
    set top [expr {$bottom + $w}]
    set pad_y [expr {$pad eq "top" ? $top + 0.275 : $bottom - 0.32}]
    return [list $bottom $top $pad_y [expr {$l / 2.0 + 0.145}]]
}

# metal1 strip over a device's source or drain, run on to y
proc strip_to {x y1 y2} { rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

proc draw_cell {name n2_w n1_w} {
    global cell_w cell_h x_left x_mid x_right y_low y_up y_p nwell_y y_q_jog y_qb_jog y_wl
    load $name -silent
    set c $x_left
    set a $x_mid
    set b $x_right

    # lower NMOS: footer N1, feedback N5, Schmitt foot N4
    lassign [cell_device n1 nfet_01v8 $n1_w 0.15 top $c $y_low] - n1_top n1_pad
    cell_device n5 nfet_01v8 0.42 0.15 none $a $y_low
    cell_device n4 nfet_01v8 0.42 0.15 none $b $y_low
    set low_top [expr {$y_low + 0.42}]

    # upper NMOS: access N6, pull-down N2, Schmitt N3 (lvt); tops aligned for the gate pads
    lassign [cell_device n6 nfet_01v8 1.26 0.15 top $c [expr {$y_up - 1.26}]] n6_bottom - pad_n
    lassign [cell_device n2 nfet_01v8 $n2_w 0.15 top $a [expr {$y_up - $n2_w}]] n2_bottom
    lassign [cell_device n3 nfet_01v8_lvt 1.26 0.15 top $b [expr {$y_up - 1.26}]] n3_bottom

    # PMOS, both hvt with their gate pads facing the NMOS pads
    lassign [cell_device p1 pfet_01v8_hvt 0.64 0.15 bottom $a $y_p] - p1_top pad_p
    lassign [cell_device p2 pfet_01v8_hvt 0.42 0.30 bottom $b $y_p] - p2_top - p2_sx

    # Q: N6 and N2 drains side by side, P1 drain by metal2, gates of P2, N3 and N4 (poly)
    rect metal1 [expr {$c + 0.105}] [expr {max($n6_bottom, $n2_bottom)}] [expr {$a - 0.105}] $y_up
    via1_at [expr {$a - 0.22}] [expr {$y_up - 0.16}]
    via1_at [expr {$a - 0.22}] [expr {$y_p + 0.32}]
    rect metal2 [expr {$a - 0.32}] [expr {$y_up - 0.16}] [expr {$a - 0.12}] [expr {$y_p + 0.32}]
    rect metal1 [expr {$b - 0.145}] [expr {$pad_n - 0.115}] [expr {$b + 0.145}] [expr {$pad_p + 0.115}]
    set q_via [expr {$b - 0.44}]
    rect metal1 $q_via [expr {$y_q_jog - 0.16}] $b [expr {$y_q_jog + 0.16}]
    via1_at $q_via $y_q_jog
    rect metal2 [expr {$a - 0.32}] [expr {$y_q_jog - 0.1}] $q_via [expr {$y_q_jog + 0.1}]
    rect poly [expr {$b - 0.075}] [expr {$low_top + 0.05}] [expr {$b + 0.075}] [expr {$n3_bottom - 0.05}]

    # QB: N3 and P2 drains by metal2, gates of P1, N2 and N5 (poly)
    set qb_x [expr {$b + 0.25}]
    via1_at [expr {$b + 0.22}] [expr {$y_up - 0.63}]
    via1_at [expr {$b + $p2_sx}] [expr {$y_p + 0.21}]
    rect metal2 [expr {$qb_x - 0.1}] [expr {$y_up - 0.63}] [expr {$qb_x + 0.1}] [expr {$y_p + 0.21}]
    rect metal1 [expr {$a - 0.145}] [expr {$pad_n - 0.115}] [expr {$a + 0.145}] [expr {$pad_p + 0.115}]
    set qb_via [expr {$a + 0.4}]
    rect metal1 $a [expr {$y_qb_jog - 0.16}] $qb_via [expr {$y_qb_jog + 0.16}]
    via1_at $qb_via $y_qb_jog
    rect metal2 $qb_via [expr {$y_qb_jog - 0.1}] [expr {$qb_x + 0.1}] [expr {$y_qb_jog + 0.1}]
    rect poly [expr {$a - 0.075}] [expr {$low_top + 0.05}] [expr {$a + 0.075}] [expr {$n2_bottom - 0.05}]

    # F: N1 drain to N2 source over the lower row
    # A short N2 leaves no room for two vias side by side, so its F via moves below the diffusion.
    set f_y [expr {min($n2_bottom + 0.16, $y_up - 0.66)}]
    strip_to [expr {$a + 0.22}] [expr {$f_y - 0.16}] $n2_bottom
    via1_at [expr {$c + 0.22}] [expr {$y_low + 0.16}]
    via1_at [expr {$a + 0.22}] $f_y
    rect metal2 [expr {$c + 0.12}] [expr {$y_low + 0.06}] [expr {$a + 0.32}] [expr {$y_low + 0.26}]
    rect metal2 [expr {$a + 0.12}] [expr {$y_low + 0.06}] [expr {$a + 0.32}] $f_y

    # X: N5 and N4 side by side, N3 above N4
    rect metal1 [expr {$a + 0.105}] $y_low [expr {$b - 0.105}] $low_top
    strip_to [expr {$b - 0.22}] $y_low $y_up

    # WWL: N1 gate and N5 drain, up to the row's metal3 line
    rect metal1 [expr {$c - 0.145}] [expr {$n1_pad - 0.115}] [expr {$a - 0.105}] [expr {$n1_pad + 0.115}]
    strip_to [expr {$a - 0.22}] $y_low [expr {$n1_pad + 0.115}]
    set wwl_x [expr {$a - 0.48}]
    via1_at $wwl_x $n1_pad
    via2_at $wwl_x $n1_pad
    rect metal3 0 [expr {$n1_pad - 0.2}] $cell_w [expr {$n1_pad + 0.2}]

    # WL: N6 gate, up to the row's metal3 line
    set wl_x [expr {$c + 0.4}]
    rect metal1 [expr {$c - 0.145}] [expr {$pad_n - 0.115}] $wl_x [expr {$pad_n + 0.115}]
    via1_at $wl_x $y_wl
    via2_at $wl_x $y_wl
    rect metal3 0 [expr {$y_wl - 0.2}] $cell_w [expr {$y_wl + 0.2}]

    # BL: N6 source to the column's metal2 line
    via1_at [expr {$c - 0.22}] [expr {$y_up - 0.63}]
    rect metal2 [expr {$c - 0.32}] 0 [expr {$c - 0.12}] $cell_h

    # sources on the rails
    strip_to [expr {$c - 0.22}] 0 $y_low
    strip_to [expr {$b + 0.22}] 0 $y_low
    strip_to [expr {$a + 0.22}] $p1_top $cell_h
    strip_to [expr {$b - $p2_sx}] $p2_top $cell_h

    # rails with their taps; a mirrored neighbour draws the same rail over the shared edge
    rect metal1 0 -0.24 $cell_w 0.24
    rect psd 0.2 -0.22 [expr {$cell_w - 0.2}] 0.22
    rect locali 0.3 -0.17 [expr {$cell_w - 0.3}] 0.17
    rect psubdiffcont 0.4 -0.085 [expr {$cell_w - 0.4}] 0.085
    rect viali 0.4 -0.085 [expr {$cell_w - 0.4}] 0.085
    rect nwell 0 $nwell_y $cell_w [expr {$cell_h + 0.4}]
    rect metal1 0 [expr {$cell_h - 0.24}] $cell_w [expr {$cell_h + 0.24}]
    rect nsd 0.2 [expr {$cell_h - 0.22}] [expr {$cell_w - 0.2}] [expr {$cell_h + 0.22}]
    rect locali 0.3 [expr {$cell_h - 0.17}] [expr {$cell_w - 0.3}] [expr {$cell_h + 0.17}]
    rect nsubdiffcont 0.4 [expr {$cell_h - 0.085}] [expr {$cell_w - 0.4}] [expr {$cell_h + 0.085}]
    rect viali 0.4 [expr {$cell_h - 0.085}] [expr {$cell_w - 0.4}] [expr {$cell_h + 0.085}]

    # inner nets named as in the schematic
    foreach {net x y layer} [list Q [expr {$a - 0.22}] [expr {$y_up - 0.16}] metal1 \
                                 QB [expr {$b + 0.22}] [expr {$y_up - 0.63}] metal1 \
                                 F [expr {$c + 0.22}] [expr {$y_low + 0.16}] metal1 \
                                 X [expr {$b - 0.22}] [expr {$y_low + 0.21}] metal1] {
        box values [i $x] [i $y] [i $x] [i $y]
        label $net c $layer
    }
    return [list $n1_pad $y_wl]
}

# the calibration cell has the weak read stack: N2 and N1 at 0.57 um
set lines(tulse_cell) [draw_cell tulse_cell 0.84 0.84]
set lines(tulse_ccell) [draw_cell tulse_ccell 0.57 0.57]

# row 16, the calibration row, is the farthest from the columns
proc row_cell {row} {
    global rows
    return [expr {$row == $rows - 1 ? "tulse_ccell" : "tulse_cell"}]
}

# array: even rows upright, odd rows mirrored, so that neighbouring rows share a rail
load tulse_array -silent
for {set row 0} {$row < $rows} {incr row} {
    set cell [row_cell $row]
    for {set column 0} {$column < $columns} {incr column} {
        box values 0 0 0 0
        set x [expr {$column * $cell_w}]
        if {$row % 2} {
            getcell $cell v child 0 0 parent [um $x] [um [expr {($row + 1) * $cell_h}]]
        } else {
            getcell $cell child 0 0 parent [um $x] [um [expr {$row * $cell_h}]]
        }
        identify xr${row}c${column}
    }
}

# supply straps on the left joining the rails of every row pair
set width [expr {$columns * $cell_w}]
set vss_x -0.6
set vdda_x -1.4
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$row * $cell_h}]
    if {$row % 2} {
        rect metal1 [expr {$vdda_x - 0.2}] [expr {$y - 0.24}] 0 [expr {$y + 0.24}]
        via1_at $vdda_x $y
    } else {
        rect metal1 [expr {$vss_x - 0.2}] [expr {$y - 0.24}] 0 [expr {$y + 0.24}]
        via1_at $vss_x $y
    }
}
set top_y [expr {$rows * $cell_h}]
rect metal2 [expr {$vss_x - 0.2}] -0.24 [expr {$vss_x + 0.2}] [expr {$top_y - 0.24}]
rect metal2 [expr {$vdda_x - 0.2}] [expr {$cell_h - 0.24}] [expr {$vdda_x + 0.2}] [expr {$top_y + 0.24}]

# ports, in the schematic's order: bitlines leave at the bottom towards the columns, wordlines
# at the left towards the decoder
set index 1
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $cell_w + $x_left - 0.22}]
    rect metal2 [expr {$x - 0.1}] -0.8 [expr {$x + 0.1}] 0.3
    port_label BL$column metal2 $x -0.6 $index signal
    incr index
}
foreach {prefix key} {WL 1 WWL 0} {
    for {set row 0} {$row < $rows} {incr row} {
        set y [lindex $lines([row_cell $row]) $key]
        if {$row % 2} { set y [expr {($row + 1) * $cell_h - $y}] } else { set y [expr {$row * $cell_h + $y}] }
        rect metal3 -2.0 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}]
        port_label $prefix$row metal3 -1.8 $y $index signal
        incr index
    }
}
port_label VDDA metal2 $vdda_x [expr {$cell_h + 1}] $index power
port_label VSS metal2 $vss_x 1 [incr index] ground

select top cell
puts "tulse_array: [box values] internal units, cell [format %.2f $cell_w] x [format %.2f $cell_h] um"
writeall force
gds write tulse_array.gds
quit -noprompt
