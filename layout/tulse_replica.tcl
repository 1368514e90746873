# Replica bitline path of TULSE, drawn from the kit's device generators with hand-placed wires

# sizes (um)
set cell_n6_w 1.26
set cell_n2_w 0.57
set cell_n1_w 0.57
set cell_n3_w 1.26
set cell_n4_w 0.42
set cell_p1_w 0.64
set cell_p2_w 0.42
set cell_p2_l 0.30
set length 0.15

set nand_p_w 0.42
set nand_n_w 0.84
# replica wordline drivers, by group, about 0.3 um of PMOS for each cell gate
array set wl_inv_p_w {0 2.0 1 0.42 2 0.64 4 1.26}
array set wl_inv_n_w {0 1.0 1 0.42 2 0.42 4 0.64}

set pre_p_w 4

set det_p_w 2
set det_n_w 0.42
set det_n_l 1

set sae_nand_p_w 0.84
set sae_nand_n_w 1.26
set sae_inv_p_w 4
set sae_inv_n_w 2

set mim_w 14
set mim_l 14

# grid
set rail_half 0.24
set rbl_bus_y -0.70
set stack_gap 0.30
set well_gap 0.60
set rail_clear 0.60
set first_track 0.80
set track_pitch 0.50
set column_gap 0.14
set bus_pitch 1.30
set bus_base 3.60

# m3 buses, counted up from bus_base; the code wordlines are spaced wide to keep
# one group's edge from coupling into another's
array set bus_level {RWL 0 saeb 1 RWL0 1 DET 2 RWL1 2 RWL2 3 RWL4 4}

source layout/draw.tcl
load tulse_replica -silent

proc via3_at {x y} {
    square metal3 $x $y 0.30
    square metal4 $x $y 0.30
    square via3 $x $y 0.16
}

# device geometry relative to the generated cell's origin
proc dev_geom {type w l pad} {
    set p [expr {[string match p* $type] ? 1 : 0}]
    set off [expr {$p ? 0.18 : 0.155}]
    set padoff [expr {$p ? 0.14 : 0.12}]
    set ext [expr {$w / 2.0 + ($p ? 0.31 : 0.285)}]
    if {$pad eq "top"} {
        set db [expr {-($w / 2.0 + $off)}]
        set pady [expr {$w / 2.0 + $padoff}]
    } else {
        set db [expr {-($w / 2.0 - $off)}]
        set pady [expr {-($w / 2.0 + $padoff)}]
    }
    set strip [expr {$l / 2.0 + 0.145}]
    set padx [expr {max(0.145, $l / 2.0 - 0.02)}]
    return [list $ext $db [expr {$db + $w}] $pady $strip $padx]
}

# column: {name flip lefttracks righttracks nmos pmos}
# device: {name type w l leftnet gatenet rightnet gateside}; nmos listed up from VSS, pmos up to VDD
proc column_height {nmos pmos} {
    global stack_gap well_gap rail_clear
    set h [expr {2 * $rail_clear + $well_gap}]
    foreach list [list $nmos $pmos] {
        set n 0
        foreach d $list {
            lassign $d name type w l
            set h [expr {$h + 2 * [lindex [dev_geom $type $w $l top] 0]}]
            incr n
        }
        if {$n > 1} { set h [expr {$h + ($n - 1) * $stack_gap}] }
    }
    return $h
}

proc column_offset {nmos pmos} {
    global first_track
    set edge 0
    foreach d [concat $nmos $pmos] {
        lassign $d name type w l
        set edge [expr {max($edge, $l / 2.0 + 0.26)}]
    }
    return [expr {max($first_track, $edge + 0.30)}]
}

proc column_extent {left right nmos pmos} {
    global track_pitch
    set off [column_offset $nmos $pmos]
    set l [expr {$off + (max(1, [llength $left]) - 1) * $track_pitch + 0.19}]
    set r [expr {$off + (max(1, [llength $right]) - 1) * $track_pitch + 0.19}]
    return [list $l $r]
}

proc build_column {col x0 left right nmos pmos} {
    global stack_gap rail_clear vdd_y bus_level bus_base bus_pitch rbl_bus_y rail_half
    set off [column_offset $nmos $pmos]
    set tx {}
    set i 0
    foreach net $left { dict set tx L,$net [expr {$x0 - $off - $i * 0.5}]; incr i }
    set i 0
    foreach net $right { dict set tx R,$net [expr {$x0 + $off + $i * 0.5}]; incr i }
    set points {}
    set stubs {}
    set joins {}

    # place devices, NMOS up from the VSS rail and PMOS down from the VDD rail
    set placed {}
    set y [expr {$rail_half / 2 + $rail_clear}]
    set k 0
    foreach d $nmos {
        lassign $d name type w l ln gn rn gs
        set geom [dev_geom $type $w $l top]
        set ext [lindex $geom 0]
        set yo [expr {$y + $ext}]
        lappend placed [list $d top $yo $geom [expr {$k == 0 ? "vss" : ""}]]
        set y [expr {$yo + $ext + $stack_gap}]
        incr k
    }
    set ntop [expr {$y - $stack_gap}]
    set y [expr {$vdd_y - $rail_clear}]
    set k 0
    set pl {}
    set pbottom $y
    foreach d [lreverse $pmos] {
        lassign $d name type w l ln gn rn gs
        set pad [expr {$k == 0 ? "bottom" : "top"}]
        set geom [dev_geom $type $w $l $pad]
        set ext [lindex $geom 0]
        set yo [expr {$y - $ext}]
        set pl [linsert $pl 0 [list $d $pad $yo $geom [expr {$k == 0 ? "vdd" : ""}]]]
        set y [expr {$yo - $ext - $stack_gap}]
        set pbottom [expr {$yo - $ext}]
        incr k
    }
    if {[llength $pmos]} {
        global column_edge
        lassign $column_edge wl wr
        rect nwell [expr {$x0 - $wl - 0.07}] [expr {$pbottom - 0.20}] [expr {$x0 + $wr + 0.07}] [expr {$vdd_y + 0.60}]
    }
    set placed [concat $placed $pl]

    foreach entry $placed {
        lassign $entry d pad yo geom rail
        lassign $d name type w l ln gn rn gs
        lassign $geom ext db dt py sx px
        device ${col}_$name $type $w $l $pad $x0 $yo
        set ybot [expr {$yo + $db}]
        set ytop [expr {$yo + $dt}]
        set ymid [expr {($ybot + $ytop) / 2}]
        set ypad [expr {$yo + $py}]
        foreach side {L R} net [list $ln $rn] {
            set s [expr {$side eq "L" ? -1 : 1}]
            set xs [expr {$x0 + $s * $sx}]
            if {[dict exists $tx $side,$net]} {
                set xt [dict get $tx $side,$net]
                rect metal1 $xs [expr {$ymid - 0.115}] $xt [expr {$ymid + 0.115}]
                via1_at $xt $ymid
                dict lappend points $side,$net $ymid
                lappend stubs [list $side $ymid $net]
            } elseif {$rail eq "vss" && $net eq "VSS"} {
                rect metal1 [expr {$xs - 0.115}] 0 [expr {$xs + 0.115}] [expr {$ybot + 0.1}]
            } elseif {$rail eq "vdd" && $net eq "VDD"} {
                rect metal1 [expr {$xs - 0.115}] [expr {$ytop - 0.1}] [expr {$xs + 0.115}] $vdd_y
            } else {
                lappend joins [list $side $net $xs $ybot $ytop $s]
            }
        }
        set xt [dict get $tx $gs,$gn]
        rect metal1 $x0 [expr {$ypad - 0.115}] $xt [expr {$ypad + 0.115}]
        via1_at $xt $ypad
        dict lappend points $gs,$gn $ypad
        lappend stubs [list $gs $ypad $gn]
    }

    # strips of one net on one side, in neighbouring devices, joined by a short line
    set spans {}
    while {[llength $joins]} {
        set a [lindex $joins 0]
        set joins [lrange $joins 1 end]
        lassign $a side net xs ybot ytop s
        set mate -1
        foreach b $joins {
            incr mate
            if {[lindex $b 0] eq $side && [lindex $b 1] eq $net} break
        }
        if {$mate < 0 || [lindex $joins $mate 1] ne $net || [lindex $joins $mate 0] ne $side} {
            error "$col: $net on side $side has no track, rail or partner"
        }
        lassign [lindex $joins $mate] - - xs2 ybot2 ytop2
        set joins [lreplace $joins $mate $mate]
        set lo [expr {min($ybot, $ybot2)}]
        set hi [expr {max($ytop, $ytop2)}]
        set outer [expr {max(abs($xs - $x0), abs($xs2 - $x0)) + 0.115}]
        rect metal1 [expr {$x0 + $s * 0.30}] $lo [expr {$x0 + $s * max(0.47, $outer)}] $hi
        lappend spans [list $side $lo $hi $net]
    }

    # stubs keep clear of each other and of the joining lines
    foreach a $stubs {
        lassign $a side y net
        foreach b $stubs {
            if {$a eq $b} continue
            lassign $b side2 y2 net2
            if {$side eq $side2 && abs($y - $y2) < 0.46 && $y != $y2} {
                error "$col: stubs of $net and $net2 on side $side are [expr {abs($y - $y2)}] apart"
            }
        }
        foreach span $spans {
            lassign $span side2 lo hi net2
            if {$side eq $side2 && $net ne $net2 && $y > $lo - 0.25 && $y < $hi + 0.25} {
                error "$col: stub of $net crosses the $net2 line on side $side"
            }
        }
    }

    # tracks, run on to their rail or bus
    dict for {key ys} $points {
        lassign [split $key ,] side net
        set xt [dict get $tx $key]
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        if {$net eq "VSS"} {
            set lo 0
            via1_at $xt 0
            global ground_tracks
            lappend ground_tracks [list $xt $hi]
        } elseif {$net eq "VDD"} {
            set hi $vdd_y
            via1_at $xt $vdd_y
        } elseif {$net eq "RBL"} {
            set lo $rbl_bus_y
            via1_at $xt $rbl_bus_y
        } elseif {[info exists bus_level($net)]} {
            set yb [expr {$bus_base + $bus_level($net) * $bus_pitch}]
            set lo [expr {min($lo, $yb)}]
            set hi [expr {max($hi, $yb)}]
            via2_at $xt $yb
            global bus_span
            dict lappend bus_span $net $xt
        }
        rect metal2 [expr {$xt - 0.10}] $lo [expr {$xt + 0.10}] $hi

        # pads close together on one track are filled in, to leave no narrow notch
        set pads [lsort -real [concat $ys [list $lo $hi]]]
        foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
            if {$b - $a < 0.8} { rect metal2 [expr {$xt - 0.16}] $a [expr {$xt + 0.16}] $b }
        }
        global track_of
        dict set track_of $col,$net $xt
        dict set track_of $col,$net,lo $lo
        dict set track_of $col,$net,hi $hi
    }
}

# columns, left to right
set n n
set p phvt
set columns {}
proc add_column {name left right nmos pmos} {
    global columns
    lappend columns [list $name $left $right $nmos $pmos]
}

add_column sae_inv {SAE} {saeb} \
    [list [list xs6 nfet_01v8 $sae_inv_n_w $length SAE saeb VSS R]] \
    [list [list xs5 pfet_01v8_hvt $sae_inv_p_w $length SAE saeb VDD R]]
add_column sae_nand {saeb RWL DET} {VDD} \
    [list [list xs4 nfet_01v8 $sae_nand_n_w $length VSS RWL sae_s L] \
          [list xs3 nfet_01v8 $sae_nand_n_w $length saeb DET sae_s L]] \
    [list [list xs2 pfet_01v8_hvt $sae_nand_p_w $length saeb DET VDD L] \
          [list xs1 pfet_01v8_hvt $sae_nand_p_w $length saeb RWL VDD L]]
add_column det {RBL} {DET} \
    [list [list xn nfet_01v8 $det_n_w $det_n_l VSS RBL DET L]] \
    [list [list xp pfet_01v8_hvt $det_p_w $length VDD RBL DET L]]
add_column pre {RWL} {RBL} {} \
    [list [list xpre pfet_01v8 $pre_p_w $length VDD RWL RBL L]]
foreach group {0 1 2 4} code {VDD CODE0 CODE1 CODE2} {
    add_column g$group [list g${group}b $code RWL$group] {RWL VSS VDD} \
        [list [list n4 nfet_01v8 $nand_n_w $length VSS $code g${group}s L] \
              [list n3 nfet_01v8 $nand_n_w $length g${group}b RWL g${group}s R] \
              [list i2 nfet_01v8 $wl_inv_n_w($group) $length RWL$group g${group}b VSS L]] \
        [list [list n2 pfet_01v8_hvt $nand_p_w $length g${group}b $code VDD L] \
              [list n1 pfet_01v8_hvt $nand_p_w $length g${group}b RWL VDD R] \
              [list i1 pfet_01v8_hvt $wl_inv_p_w($group) $length RWL$group g${group}b VDD L]]
}

proc replica_cell {name bitline wordline} {
    global cell_n6_w cell_n2_w cell_n1_w cell_n3_w cell_n4_w cell_p1_w cell_p2_w cell_p2_l length
    add_column $name [list $bitline $wordline] {Q VDD VSS} \
        [list [list n4 nfet_01v8 $cell_n4_w $length VSS Q VSS R] \
              [list n1 nfet_01v8 $cell_n1_w $length F VDD VSS R] \
              [list n2 nfet_01v8 $cell_n2_w $length F VDD Q R] \
              [list n6 nfet_01v8 $cell_n6_w $length $bitline $wordline Q L] \
              [list n3 nfet_01v8_lvt $cell_n3_w $length QB Q VSS R]] \
        [list [list p2 pfet_01v8_hvt $cell_p2_w $cell_p2_l QB Q VDD R] \
              [list p1 pfet_01v8_hvt $cell_p1_w $length VDD VDD Q R]]
}

# replica row: a dummy at each end, the largest code group nearest its gate so that
# every code group sees about the same wordline load, load cells and a dummy under the MIM
replica_cell dummy0 VSS VSS
foreach name {c4a c4b c4c c4d} { replica_cell $name RBL RWL4 }
foreach name {c2a c2b} { replica_cell $name RBL RWL2 }
replica_cell c1a RBL RWL1
foreach name {n0a n0b n0c n0d n0e n0f} { replica_cell $name RBL RWL0 }
foreach name {l0 l1 l2 l3} { replica_cell $name RBL VSS }
replica_cell dummy1 VSS VSS

# row height from the tallest column
set vdd_y 0
foreach c $columns {
    lassign $c name left right nmos pmos
    set vdd_y [expr {max($vdd_y, [column_height $nmos $pmos])}]
}
set vdd_y [g $vdd_y]

set x 0
set bus_span {}
set track_of {}
set ground_tracks {}
set column_x {}
foreach c $columns {
    lassign $c name left right nmos pmos
    lassign [column_extent $left $right $nmos $pmos] wl wr
    set x0 [expr {$x + $wl}]
    dict set column_x $name $x0
    set column_edge [list $wl $wr]
    build_column $name $x0 $left $right $nmos $pmos
    set x [expr {$x0 + $wr + $column_gap}]
}
set row_end [expr {$x - $column_gap}]

# rails with their taps, and the RBL bus
rect metal1 -0.1 [expr {-$rail_half}] [expr {$row_end + 0.1}] $rail_half
rect psd 0.2 -0.22 [expr {$row_end - 0.2}] 0.22
rect locali 0.3 -0.17 [expr {$row_end - 0.3}] 0.17
rect psubdiffcont 0.4 -0.085 [expr {$row_end - 0.4}] 0.085
rect viali 0.4 -0.085 [expr {$row_end - 0.4}] 0.085
rect metal1 -0.1 [expr {$vdd_y - $rail_half}] [expr {$row_end + 0.1}] [expr {$vdd_y + $rail_half}]
rect nwell -0.3 [expr {$vdd_y - 0.6}] [expr {$row_end + 0.3}] [expr {$vdd_y + 0.6}]
rect nsd 0.2 [expr {$vdd_y - 0.22}] [expr {$row_end - 0.2}] [expr {$vdd_y + 0.22}]
rect locali 0.3 [expr {$vdd_y - 0.17}] [expr {$row_end - 0.3}] [expr {$vdd_y + 0.17}]
rect nsubdiffcont 0.4 [expr {$vdd_y - 0.085}] [expr {$row_end - 0.4}] [expr {$vdd_y + 0.085}]
rect viali 0.4 [expr {$vdd_y - 0.085}] [expr {$row_end - 0.4}] [expr {$vdd_y + 0.085}]
set rbl_x [lsort -real [dict values [dict filter $track_of script {k v} {string match *,RBL $k}]]]
rect metal1 [expr {[lindex $rbl_x 0] - 0.16}] [expr {$rbl_bus_y - 0.2}] [expr {[lindex $rbl_x end] + 0.16}] [expr {$rbl_bus_y + 0.2}]

# m3 buses
dict for {net xs} $bus_span {
    set yb [expr {$bus_base + $bus_level($net) * $bus_pitch}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yb - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yb + 0.2}]
}

# load capacitor over the load cells, top plate to RBL left of it, bottom plate to VSS
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcload w $mim_w l $mim_l
set mim_def [instance list celldef xcload]
select cell xcload
delete
set plate_x [expr {$mim_w / 2.0 + 0.93}]
set plate_y [expr {$mim_l / 2.0 + 0.2}]
set tap_x [dict get $track_of n0f,RBL]
set tap_y [expr {$vdd_y - 1.6}]
set capm_right [expr {$mim_w / 2.0 - 0.73}]

# the bottom plate reaches VSS through a via beside the capacitor's right edge, so the MIM
# is moved right until a ground track lies under that margin
set mim_x [expr {$tap_x + 1.55 + $plate_x}]
set gnd_x ""
foreach track [lsort -real -index 0 $ground_tracks] {
    lassign $track xv hi
    if {$xv - 0.5 - $capm_right >= $mim_x && $hi > 2} {
        set mim_x [expr {$xv - 0.5 - $capm_right}]
        set gnd_x $xv
        set gnd_y [expr {min($hi, $vdd_y / 2.0)}]
        break
    }
}
if {$gnd_x eq ""} { error "no ground track under the right margin of the MIM" }
set mim_y [expr {($vdd_y + 0.6 + $rbl_bus_y - 0.2) / 2.0}]
getcell $mim_def child 0 0 parent [um $mim_x] [um $mim_y]
identify xcload
rect metal4 [expr {$tap_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$mim_x - $mim_w / 2.0 + 0.5}] [expr {$tap_y + 0.3}]
via3_at $tap_x $tap_y
via2_at $tap_x $tap_y
rect metal2 [expr {$tap_x - 0.1}] [dict get $track_of n0f,RBL,hi] [expr {$tap_x + 0.1}] $tap_y
via2_at $gnd_x $gnd_y

# ports
set port_list {}
set x_rwl [expr {[tcl::mathfunc::min {*}[dict get $bus_span RWL]] - 0.8}]
rect metal3 $x_rwl [expr {$bus_base - 0.2}] [expr {$x_rwl + 1}] [expr {$bus_base + 0.2}]
port_label RWL metal3 $x_rwl $bus_base 1 signal
foreach code {CODE0 CODE1 CODE2} index {2 3 4} {
    set key [lindex [dict keys $track_of *,$code] 0]
    port_label $code metal2 [dict get $track_of $key] [expr {[dict get $track_of $key,lo] + 0.25}] $index signal
}
port_label SAE metal2 [dict get $track_of sae_inv,SAE] [expr {[dict get $track_of sae_inv,SAE,lo] + 0.25}] 5 signal
port_label VDD metal1 0.2 $vdd_y 6 power
port_label VSS metal1 0.2 0 7 ground

select top cell
puts "tulse_replica: [box values] internal units, row end [format %.2f $row_end] um, rail pitch [format %.2f $vdd_y] um"
writeall force
gds write tulse_replica.gds
quit -noprompt
