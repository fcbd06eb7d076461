drc off
cellname create delay_cell
load delay_cell

# HELPERS
proc snap {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# one 0.2 um cut with its own landing
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stacked vias from metal1 up to metal4, with pads above the minimum area
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# Place a kit device centred at (x, y) and return its contact and finger centres.
proc device {model w l nf x y topc botc conn {cover 100}} {
    global made
    set key "$model $w $l $nf $topc $botc $conn $cover"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf m 1 diffcov $cover \
            topc $topc botc $botc conn_gates $conn viagate 0 viasrc 0 viadrn 0 guard 0 doports 0]
    }
    load delay_cell
    box values 0 0 0 0
    # the generator centres the device's bounding box, so a gate contacted on one side
    # only moves the diffusion 0.095 um away from that side
    set shift [expr {$topc == $botc ? 0 : ($topc ? 0.095 : -0.095)}]
    getcell $made($key) child 0 0 parent ${x}um [snap [expr {$y + $shift}]]um
    set pitch [expr {$l + 0.38}]
    set contacts {}
    set fingers {}
    for {set i 0} {$i <= $nf} {incr i} {lappend contacts [snap [expr {$x + ($i - $nf / 2.0) * $pitch}]]}
    for {set i 0} {$i < $nf} {incr i} {lappend fingers [snap [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]]}
    return [list $contacts $fingers]
}

# half the height of a contact stripe's metal1
proc reach_of {w cover} {return [expr {($w - 0.14) * $cover / 200.0}]}

proc width {l nf} {return [expr {$nf * ($l + 0.38) + 0.3}]}

# Gate pads of split-gate devices: each pad grows away from the channel to the metal1
# minimum area, and a pad joins its bus 0.25 um further out.
proc pads {fingers y w side} {
    foreach x $fingers {
        rect m1 [expr {$x - 0.13}] [expr {$y + $side * ($w / 2 + 0.14)}] [expr {$x + 0.13}] [expr {$y + $side * ($w / 2 + 0.49)}]
    }
}

proc jog {x y w side} {
    rect m1 [expr {$x - 0.13}] [expr {$y + $side * ($w / 2 + 0.14)}] [expr {$x + 0.13}] [expr {$y + $side * ($w / 2 + 0.74)}]
}

# Diode load: the gate's outer pad joins the drain contact on its right, past the end of the
# source contact on its left.
proc diode {xf y w side cover} {
    set xd [expr {$xf + 0.34}]
    rect m1 [expr {$xd - 0.15}] [expr {$y + $side * ([reach_of $w $cover] - 0.2)}] [expr {$xd + 0.03}] [expr {$y + $side * ($w / 2 + 0.3)}]
    rect m1 [expr {$xf - 0.13}] [expr {$y + $side * ($w / 2 + 0.14)}] [expr {$xd + 0.03}] [expr {$y + $side * ($w / 2 + 0.3)}]
}

proc bus_y {y w side} {return [expr {$y + $side * ($w / 2 + 0.89)}]}

proc bus {x1 x2 y w side} {
    set c [bus_y $y $w $side]
    rect m1 $x1 [expr {$c - 0.15}] $x2 [expr {$c + 0.15}]
}

# Bus over the pads of a device whose gates the generator already joins
proc gate_bus {x1 x2 y w side} {
    rect m1 $x1 [expr {$y + $side * ($w / 2 + 0.14)}] $x2 [expr {$y + $side * ($w / 2 + 0.44)}]
}

# Contacts carry metal2 only where they meet a track or a line, which keeps the drains'
# metal2 away from their neighbours.
proc tap3 {x yt} {
    via via1 $x $yt
    via via2 $x $yt
    rect m2 [expr {$x - 0.1}] [expr {$yt - 0.375}] [expr {$x + 0.1}] [expr {$yt + 0.375}]
}

# contact carried out on metal2 from its far end to a metal1 line at yt
proc reach {x y w yt {cover 100}} {
    set side [expr {$yt > $y ? 1 : -1}]
    set yf [expr {$y + $side * ([reach_of $w $cover] - 0.2)}]
    via via1 $x $yf
    rect m2 [expr {$x - 0.1}] [expr {$yf - $side * 0.145}] [expr {$x + 0.1}] [expr {$yt + $side * 0.145}]
    via via1 $x $yt
}

proc track {x1 x2 y} {rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]}

# an inner net named as in the schematic, on its line at x
proc name {net layer x y} {
    box values [snap [expr {$x + 0.05}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.25}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
}

# Dummy with drain, source and gate joined on metal1, reaching out to the line at yt
proc dummy {model w l x y side yt} {
    set topc [expr {$side > 0}]
    set botc [expr {$side < 0}]
    lassign [device $model $w $l 1 $x $y $topc $botc 0] contacts fingers
    set far [expr {$yt == "" ? $y + $side * ($w / 2 + 0.3) : $yt}]
    rect m1 [expr {[lindex $contacts 0] - 0.15}] [expr {$y + $side * ($w / 2 - 0.3)}] \
        [expr {[lindex $contacts 1] + 0.15}] $far
    return $contacts
}

# Band switch of n fingers from x: alternate contacts reach the rail and tap the track that the slice's
# group shares from x0; returns the contacts and the gate's ends
proc band_switch {model n x x0 y topc rail track_line net} {
    global w_switch
    set xc [expr {$x + [width 0.13 $n] / 2}]
    lassign [device $model $w_switch 0.13 $n $xc $y $topc 1 1] contacts fingers
    set i 0
    foreach c $contacts {
        if {$i % 2 == 0} {reach $c $y $w_switch $rail} else {tap3 $c $track_line}
        incr i
    }
    track $x0 [expr {[lindex $contacts end] + 0.15}] $track_line
    name $net m3 $x0 $track_line
    return [list $contacts [expr {[lindex $fingers 0] - 0.13}] [expr {[lindex $fingers end] + 0.13}]]
}

# FLOORPLAN
# Rows, by the centre of their diffusion: outp loads (P1) and outn loads (P2) mirrored about
# the vbp bus, tail legs and nmos switches below (N), the input pair at the left end.
set w_load 3.9
set w_switch 4.0
set w_pair 10.0
set y1 0.0
set y2 -5.68
set gap 0.45
set load_cover 50
set track_offset [expr {min(1.2, [reach_of $w_load $load_cover] - 0.25)}]

set track_outp [expr {$y1 + $track_offset}]
set track_vp [expr {$y1 - $track_offset}]
set track_outn [expr {$y2 - $track_offset}]
set track_vn [expr {$y2 + $track_offset}]
set y_pair [expr {($track_outp + $track_outn) / 2}]
# two tail tracks over the pair, one on either side of the vbp crossing, so that outp and
# outn see the same tail metal
set track_pair_tails [list [expr {$y_pair + 1.5}] [expr {$y_pair - 1.5}]]
set track_pair_tail [lindex $track_pair_tails 1]
set rail_vdd1 [expr {$y1 + $w_load / 2 + 0.86}]
set rail_vdd2 [expr {$y2 - $w_load / 2 - 0.86}]

# Tail row as high as the well's taps allow, with 0.7 um between the vbn bus and the inn bus
# above it, so that inn carries no more than inp.
set y3 [expr {min($rail_vdd2 - 2.85, [bus_y $y_pair $w_pair -1] - 3.29)}]
set track_tail [expr {$y3 + 1.2}]
set track_ts [expr {$y3 - 1.2}]
set rail_vss [expr {$y3 - $w_switch / 2 - 0.81}]
set y_vbp [bus_y $y1 $w_load -1]
set y_vbn [expr {$y3 + $w_switch / 2 + 0.29}]

set units {12 2 4 4 6 6 8 8}
set switches {0 1 2 2 3 3 4 4}

set x_well 8.8
set x_loads 9.5

# INPUT PAIR
# XM1 (inp, outn) takes fingers 0 3 4 7 8 and XM2 (inn, outp) fingers 1 2 5 6 9, so the
# drains alternate outn, outp, outn, ... with the tail between them.
set x [expr {0.6 + [width 0.13 1] / 2}]
set dummies [dummy sg13_lv_nmos $w_pair 0.13 $x $y_pair 1 ""]
foreach c $dummies {foreach t $track_pair_tails {tap3 $c $t}}
set x0_pair [expr {$x - [width 0.13 1] / 2}]

set x [expr {$x + [width 0.13 1] / 2 + 0.3 + [width 0.13 10] / 2}]
lassign [device sg13_lv_nmos $w_pair 0.13 10 $x $y_pair 1 1 0] contacts fingers
set x_tail_link [lindex $contacts 5]
pads $fingers $y_pair $w_pair 1
pads $fingers $y_pair $w_pair -1
foreach i {0 3 4 7 8} {jog [lindex $fingers $i] $y_pair $w_pair 1}
foreach i {1 2 5 6 9} {jog [lindex $fingers $i] $y_pair $w_pair -1}
bus 0.15 [expr {[lindex $fingers 8] + 0.13}] $y_pair $w_pair 1
bus 0.15 [expr {[lindex $fingers 9] + 0.13}] $y_pair $w_pair -1
foreach i {0 4 8} {tap3 [lindex $contacts $i] $track_outn}
foreach i {2 6 10} {tap3 [lindex $contacts $i] $track_outp}
foreach i {1 3 5 7 9} {foreach t $track_pair_tails {tap3 [lindex $contacts $i] $t}}
set x_outp0 [expr {[lindex $contacts 2] - 0.15}]
set x_outn0 [expr {[lindex $contacts 0] - 0.15}]

set x [expr {$x + [width 0.13 10] / 2 + 0.3 + [width 0.13 1] / 2}]
set dummies [dummy sg13_lv_nmos $w_pair 0.13 $x $y_pair 1 ""]
foreach c $dummies {foreach t $track_pair_tails {tap3 $c $t}}
foreach t $track_pair_tails {track [expr {$x0_pair + 0.05}] [expr {[lindex $dummies 1] + 0.15}] $t}

# inputs enter at the left edge on the height of the outputs, so that stages abut
set y_inp [bus_y $y_pair $w_pair 1]
set y_inn [bus_y $y_pair $w_pair -1]
stack 0.35 $y_inp
stack 0.35 $y_inn
rect m4 0.2 [expr {$track_outp - 0.15}] 0.5 [expr {$y_inp + 0.15}]
rect m4 0.2 [expr {$y_inn - 0.15}] 0.5 [expr {$track_outn + 0.15}]
via via3 0.35 $track_outp
via via3 0.35 $track_outn
rect m3 0 [expr {$track_outp - 0.2}] 0.6 [expr {$track_outp + 0.2}]
rect m3 0 [expr {$track_outn - 0.2}] 0.6 [expr {$track_outn + 0.2}]

# LOAD ROWS
# Each group puts its diode and vbp loads on alternate fingers, drains shared between a
# diode finger and a vbp finger, and its two pmos switches beside them. P2 mirrors P1.
proc load_row {y side track_out track_source rail_vdd x prefix} {
    global w_load w_switch gap units switches y_vbp load_cover
    dummy sg13_lv_pmos $w_load 0.3 [expr {$x + [width 0.3 1] / 2}] $y $side $rail_vdd
    set x [expr {$x + [width 0.3 1] + $gap}]
    set links {}
    set k 0
    foreach m $units n $switches {
        # loads
        set xc [expr {$x + [width 0.3 $m] / 2}]
        lassign [device sg13_lv_pmos $w_load 0.3 $m $xc $y 1 1 0 $load_cover] contacts fingers
        pads $fingers $y $w_load 1
        pads $fingers $y $w_load -1
        set i 0
        foreach f $fingers {
            if {$i % 2 == 0} {diode $f $y $w_load $side $load_cover} else {jog $f $y $w_load [expr {-$side}]}
            incr i
        }
        set i 0
        foreach c $contacts {
            if {$i % 2 == 1} {
                tap3 $c $track_out
            } elseif {$n == 0} {
                reach $c $y $w_load $rail_vdd $load_cover
            } else {
                tap3 $c $track_source
            }
            incr i
        }
        set x0 [expr {[lindex $contacts 0] - 0.15}]
        set x [expr {$x + [width 0.3 $m] + $gap}]
        if {$n == 0} continue

        # switches, sources to vdda
        lassign [band_switch sg13_lv_pmos $n $x $x0 $y 1 $rail_vdd $track_source $prefix$k] contacts x1 x2
        incr k
        gate_bus $x1 $x2 $y $w_switch $side
        set xl [expr {[lindex $contacts end] + 0.45}]
        gate_bus $x1 [expr {$xl + 0.15}] $y $w_switch [expr {-$side}]
        via via1 $xl [expr {$y - $side * ($w_switch / 2 + 0.29)}]
        lappend links [list $xl $x1 $x2]
        set x [expr {$x + [width 0.13 $n] + $gap}]
    }
    set xd [expr {$x + [width 0.3 1] / 2}]
    dummy sg13_lv_pmos $w_load 0.3 $xd $y $side $rail_vdd
    return [list $links [expr {$xd + [width 0.3 1] / 2}]]
}

lassign [load_row $y1 1 $track_outp $track_vp $rail_vdd1 $x_loads vp] links x_end
load_row $y2 -1 $track_outn $track_vn $rail_vdd2 $x_loads vn
set cell_w [snap [expr {$x_end + 0.9}]]

# band switches of P1 and P2 share their gate, labelled on P1's outer bus
set k 0
foreach link $links {
    lassign $link xl x1 x2
    rect m2 [expr {$xl - 0.1}] [expr {$y1 - $w_switch / 2 - 0.145}] [expr {$xl + 0.1}] [expr {$y2 + $w_switch / 2 + 0.145}]
    via via1 $xl [expr {$y2 + $w_switch / 2 + 0.29}]
    pin t${k}n m1 $x1 [expr {$y1 + $w_switch / 2 + 0.14}] $x2 [expr {$y1 + $w_switch / 2 + 0.44}]
    incr k
}

# vbp bus between the load rows, carried over the input pair on metal3 to the left edge
rect m1 [expr {$x_well - 0.35}] [expr {$y_vbp - 0.15}] $cell_w [expr {$y_vbp + 0.15}]
rect m1 0 [expr {$y_vbp - 0.15}] 0.4 [expr {$y_vbp + 0.15}]
foreach xv [list 0.2 [expr {$x_well - 0.2}]] {
    via via1 $xv $y_vbp
    via via2 $xv $y_vbp
    rect m2 [expr {$xv - 0.2}] [expr {$y_vbp - 0.2}] [expr {$xv + 0.2}] [expr {$y_vbp + 0.2}]
}
track 0 [expr {$x_well - 0.05}] $y_vbp
pin vbp m1 0 [expr {$y_vbp - 0.15}] 0.3 [expr {$y_vbp + 0.15}]

# output trunks over the load rows, alike on both sides
track $x_outp0 $cell_w $track_outp
track $x_outn0 $cell_w $track_outn
pin outp m3 [expr {$cell_w - 0.3}] [expr {$track_outp - 0.15}] $cell_w [expr {$track_outp + 0.15}]
pin outn m3 [expr {$cell_w - 0.3}] [expr {$track_outn - 0.15}] $cell_w [expr {$track_outn + 0.15}]
pin inp m3 0 [expr {$track_outp - 0.15}] 0.3 [expr {$track_outp + 0.15}]
pin inn m3 0 [expr {$track_outn - 0.15}] 0.3 [expr {$track_outn + 0.15}]

# N WELL AND ITS TAPS
rect nwell $x_well [expr {$rail_vdd2 - 0.45}] $cell_w [expr {$rail_vdd1 + 0.45}]
foreach r [list $rail_vdd1 $rail_vdd2] {
    rect nsd [expr {$x_well + 0.3}] [expr {$r - 0.15}] [expr {$cell_w - 0.4}] [expr {$r + 0.15}]
    rect nsc [expr {$x_well + 0.37}] [expr {$r - 0.08}] [expr {$cell_w - 0.47}] [expr {$r + 0.08}]
    rect m1 [expr {$x_well + 0.05}] [expr {$r - 0.15}] [expr {$cell_w - 0.3}] [expr {$r + 0.15}]
}
foreach xv [list [expr {$x_well + 0.45}] [expr {$cell_w - 0.6}]] {
    rect m2 [expr {$xv - 0.1}] [expr {$rail_vdd2 - 0.145}] [expr {$xv + 0.1}] [expr {$rail_vdd1 + 0.145}]
    via via1 $xv $rail_vdd1
    via via1 $xv $rail_vdd2
}
pin vdda m1 [expr {$x_well + 0.05}] [expr {$rail_vdd1 - 0.15}] [expr {$x_well + 0.35}] [expr {$rail_vdd1 + 0.15}]

# TAIL ROW
# Tail legs of 4/0.5 um (two tail units a finger) with gates on the vbn bus above, each
# slice's nmos switch beside its leg with the gate below.
set x 0.6
set xd [expr {$x + [width 0.5 1] / 2}]
dummy sg13_lv_nmos $w_switch 0.5 $xd $y3 -1 $rail_vss
set x [expr {$x + [width 0.5 1] + $gap}]
set x_tail0 ""
set k 0
foreach m $units n $switches {
    set nf [expr {$m / 2}]
    set xc [expr {$x + [width 0.5 $nf] / 2}]
    lassign [device sg13_lv_nmos $w_switch 0.5 $nf $xc $y3 1 0 1] contacts fingers
    if {$x_tail0 == ""} {set x_tail0 [expr {[lindex $contacts 0] - 0.15}]}
    set i 0
    foreach c $contacts {
        if {$i % 2 == 1} {tap3 $c $track_tail} elseif {$n == 0} {reach $c $y3 $w_switch $rail_vss} else {tap3 $c $track_ts}
        incr i
    }
    set x_tail1 [expr {[lindex $contacts end] + 0.15}]
    set x0 [expr {[lindex $contacts 0] - 0.15}]
    set x [expr {$x + [width 0.5 $nf] + $gap}]
    if {$n == 0} continue

    lassign [band_switch sg13_lv_nmos $n $x $x0 $y3 0 $rail_vss $track_ts ts$k] contacts x1 x2
    gate_bus $x1 $x2 $y3 $w_switch -1
    pin t$k m1 $x1 [expr {$y3 - $w_switch / 2 - 0.44}] $x2 [expr {$y3 - $w_switch / 2 - 0.14}]
    incr k
    set x [expr {$x + [width 0.13 $n] + $gap}]
}
set xd [expr {$x + [width 0.5 1] / 2}]
dummy sg13_lv_nmos $w_switch 0.5 $xd $y3 -1 $rail_vss

# tail trunk, joined to the pair's sources
track [expr {min($x_tail0, $x_tail_link - 0.2)}] $x_tail1 $track_tail
name tail m3 $x_tail0 $track_tail
rect m4 [expr {$x_tail_link - 0.15}] [expr {$track_tail - 0.15}] [expr {$x_tail_link + 0.15}] [expr {$track_pair_tail + 0.15}]
via via3 $x_tail_link $track_tail
via via3 $x_tail_link $track_pair_tail

# vbn bus over the tail legs
rect m1 0 [expr {$y_vbn - 0.15}] $cell_w [expr {$y_vbn + 0.15}]
pin vbn m1 0 [expr {$y_vbn - 0.15}] 0.3 [expr {$y_vbn + 0.15}]

# SUBSTRATE TAPS
rect psd 0.3 [expr {$rail_vss - 0.15}] [expr {$cell_w - 0.3}] [expr {$rail_vss + 0.15}]
rect psc 0.37 [expr {$rail_vss - 0.08}] [expr {$cell_w - 0.37}] [expr {$rail_vss + 0.08}]
rect m1 0 [expr {$rail_vss - 0.15}] $cell_w [expr {$rail_vss + 0.15}]
pin vss m1 0 [expr {$rail_vss - 0.15}] 0.3 [expr {$rail_vss + 0.15}]

# OUTPUT
select top cell
puts "delay_cell: [box width] x [box height] um"
drc on
drc check
drc catchup
drc count total
gds write delay_cell.gds
quit -noprompt
