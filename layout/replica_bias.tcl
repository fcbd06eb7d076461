set top replica_bias
set root [file dirname [file dirname [file normalize [info script]]]]
cellname create $top
load $top

# DRAWING HELPERS
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cut with 0.05 um of metal around it on both sides
proc via {cut lower upper x y} {
    pad $lower $x $y 0.15
    pad $upper $x $y 0.15
    pad $cut $x $y 0.1
}

# Stacked cuts, on pads wide enough for the minimum metal area
proc stack {from to x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level < $to} {incr level} {
        pad [lindex $metals [expr {$level - 1}]] $x $y 0.2
        pad [lindex $metals $level] $x $y 0.2
    }
    for {set level $from} {$level < $to} {incr level} {
        pad via$level $x $y 0.1
    }
}

# DEVICE ROWS
# A device is {name model finger_width length fingers gate strip_nets column}. Strip nets
# run left to right over the fingers' source and drain strips. The row's supply strips drop
# on metal1 to the tap below the row, and every other strip and every gate rises on metal2
# to its net's track in the channel above the row.
set slice_units {1 2 2 3 3 4 4}
set switch_fingers {1 2 2 3 3 4 4}
set rows {}

proc alternate {first second fingers} {
    set nets {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend nets [expr {$strip % 2 ? $second : $first}]
    }
    return $nets
}

# vbn pump
set row {}
lappend row [list MN1 sg13_lv_nmos 0.18 0.5 7 vbni [alternate vss ndleg 7]]
foreach k {0 1 2 3 4 5 6} units $slice_units {
    lappend row [list MN1$k sg13_lv_nmos 0.18 0.5 $units vbni [alternate ndleg ns$k $units]]
    lappend row [list MN1${k}s sg13_lv_nmos $units 0.13 1 t$k [list ns$k vss]]
}
lappend row [list MN3 sg13_lv_nmos 2 0.13 1 dnb {ndleg vbnd}]
lappend row [list MN4 sg13_lv_nmos 2 0.13 1 dn {ndleg vbn}]
lappend row [list R1 rppd 1 4 0 {} {vbn vbni}]
lappend row [list R3 rppd 1 4 0 {} {vbnd vbni}]
foreach k {6 5 4 3 2 1 0} units [lreverse $slice_units] {
    lappend row [list MN3${k}s sg13_lv_nmos $units 0.13 1 t$k [list vss nf$k]]
    lappend row [list MN3$k sg13_lv_nmos 0.18 0.5 $units vbni [alternate nf$k npb $units]]
}
lappend row [list MN2 sg13_lv_nmos 0.18 0.5 7 vbni [alternate npb vss 7]]
lappend rows [list n $row]

# second pump legs
set row {}
foreach side {D U} leg {dnleg upleg} source {ds us} {
    lappend row [list M${side}1 sg13_lv_nmos 1 0.5 6 vbni [alternate vss $leg 6]]
    foreach k {0 1 2 3 4 5 6} units $slice_units {
        lappend row [list M${side}1$k sg13_lv_nmos 1 0.5 $units vbni [alternate $leg $source$k $units]]
        lappend row [list M${side}1${k}s sg13_lv_nmos $units 0.13 1 t$k [list $source$k vss]]
    }
}
lappend rows [list n $row]


# Replica half-stages, each a row of tails under a row of loads. The input device and base
# tail sit under the base loads, and each slice's leg and switch under its load pair and
# switch, in columns that the two rows share.
foreach side {R B} out {rep vbp} tail {rtail btail} source {rs bs} column {r b} {
    set row {}
    lappend row [list M${side}1 sg13_lv_nmos 5 0.13 5 vdda [alternate $out $tail 5] $column]
    lappend row [list M${side}2 sg13_lv_nmos 2 0.5 6 vbni [alternate vss $tail 6]]
    foreach k {0 1 2 3 4 5 6} units $slice_units fingers $switch_fingers {
        lappend row [list M${side}1$k sg13_lv_nmos 2 0.5 $units vbni [alternate $source$k $tail $units] $column$k]
        lappend row [list M${side}1${k}s sg13_lv_nmos 2 0.13 $fingers t$k [alternate vss $source$k $fingers]]
    }
    lappend rows [list n $row]

    set row {}
    if {$side eq "R"} {
        lappend row [list MR3 sg13_lv_pmos 1.95 0.3 6 rep [alternate vdda rep 6] r]
        lappend row [list MR4 sg13_lv_pmos 1.95 0.3 6 vctrl [alternate rep vdda 6]]
        foreach k {0 1 2 3 4 5 6} units $slice_units fingers $switch_fingers {
            lappend row [list MR1${k}v sg13_lv_pmos 2 0.13 $fingers t${k}n [alternate vdda rv$k $fingers] r$k]
            lappend row [list MR1${k}d sg13_lv_pmos 1.95 0.3 $units rep [alternate rv$k rep $units]]
            lappend row [list MR1${k}c sg13_lv_pmos 1.95 0.3 $units vctrl [alternate rep rv$k $units]]
        }
    } else {
        lappend row [list MB3 sg13_lv_pmos 1.95 0.3 18 vbp [alternate vdda vbp 18] b]
        foreach k {0 1 2 3 4 5 6} units $slice_units width {1.5 2 2 2.25 2.25 2 2} fingers {2 3 3 4 4 6 6} {
            lappend row [list MB1${k}v sg13_lv_pmos $width 0.13 $fingers t${k}n [alternate vdda bv$k $fingers] b$k]
            lappend row [list MB1${k}d sg13_lv_pmos 1.95 0.3 [expr {3 * $units}] vbp [alternate bv$k vbp [expr {3 * $units}]]]
        }
    }
    lappend rows [list p $row]
}

# amplifier pmos, input pair as ABBA ABBA ABBA between dummies, mirror as ABBA ABBA with dummy fingers
set row {}
lappend row [list MA3 sg13_lv_pmos 4 0.13 4 pd [alternate vdda ahead 4]]
lappend row [list MA0l sg13_lv_pmos 8 1 1 vdda {vdda vdda}]
foreach half {1 2 2 1 1 2 2 1 1 2 2 1} index {0 1 2 3 4 5 6 7 8 9 10 11} {
    if {$half == 1} {
        lappend row [list MA1$index sg13_lv_pmos 8 1 1 rep {ahead amir}]
    } else {
        lappend row [list MA2$index sg13_lv_pmos 8 1 1 vctrl {ahead aout}]
    }
}
lappend row [list MA0r sg13_lv_pmos 8 1 1 vdda {vdda vdda}]
lappend row [list MA78 sg13_lv_pmos 4 0.5 10 acas {acas acas vdda vbni vdda acas vdda vbni vdda acas acas}]
lappend row [list MQ2 sg13_lv_pmos 0.5 4 1 pd {sense vdda}]
lappend row [list MP1 sg13_lv_pmos 1 0.13 1 pd {pdb vdda}]
lappend row [list MP5 sg13_lv_pmos 4 0.13 1 pdb {vbp vdda}]
lappend row [list MP6 sg13_lv_pmos 1 0.13 1 pdb {acas vdda}]
lappend row [list MN7 sg13_lv_pmos 2 0.5 1 npb {npb vdda}]
lappend row [list MN8 sg13_lv_pmos 2 0.5 1 npb {nuleg vdda}]
lappend row [list MN5 sg13_lv_pmos 2 0.13 1 upb {nuleg vbn}]
lappend row [list MN6 sg13_lv_pmos 2 0.13 1 up {nuleg vbnd}]
lappend rows [list p $row]

# steering switches and amplifier nmos, above the amplifier pmos
set row {}
lappend row [list MS1 sg13_lv_nmos 5 0.13 2 dnb {dnleg vbp dnleg}]
lappend row [list MS2 sg13_lv_nmos 5 0.13 2 dn {dnleg vdda dnleg}]
lappend row [list MS3 sg13_lv_nmos 5 0.13 2 up {upleg vbp upleg}]
lappend row [list MS4 sg13_lv_nmos 5 0.13 2 upb {upleg vdda upleg}]
# MA4 and MA5 as ABBA about their shared vss strips, with a shorted dummy finger at each end
lappend row [list MA45 sg13_lv_nmos 2.45 0.7 6 amir {amir amir vss aout vss amir amir}]
lappend row [list MA6 sg13_lv_nmos 2.45 0.7 2 aout {vss acas vss}]
lappend row [list MA9 sg13_lv_nmos 2 0.5 2 vbni {vss vbni vss}]
lappend row [list MQ1 sg13_lv_nmos 2 0.13 1 vbni {sense vss}]
lappend row [list MQ3 sg13_lv_nmos 4 0.13 1 startup_en {vdda kick}]
lappend row [list MQ4 sg13_lv_nmos 4 0.13 1 sense {kick vbni}]
lappend row [list MP2 sg13_lv_nmos 0.5 0.13 1 pd {pdb vss}]
lappend row [list MP3 sg13_lv_nmos 2 0.13 1 pd {vbni vss}]
lappend row [list MP4 sg13_lv_nmos 2 0.13 1 pd {vbn vss}]
lappend row [list MP7 sg13_lv_nmos 0.5 0.13 1 pd {aout vss}]
lappend row [list MP8 sg13_lv_nmos 0.5 0.13 1 pd {sense vss}]
lappend rows [list n $row]

# PLACEMENT
# Geometry of a generated cell: its box, first strip, strip pitch, strip centre and first gate contact
proc shape {child} {
    global top shapes
    if {[info exists shapes($child)]} {
        return $shapes($child)
    }
    load $child
    select top cell
    set outline [box values]
    set where {}
    foreach names {{D0 D} {S1 S} {G0 G}} {
        foreach name $names {
            box 0 0 0 0
            findlabel $name
            if {[box values] ne {0 0 0 0}} {
                lappend where [lrange [box values] 0 1]
                break
            }
        }
    }
    lassign $where strip next gate
    load $top
    set first [lindex $strip 0]
    set shapes($child) [list $outline $first [expr {[lindex $next 0] - $first}] [lindex $strip 1] $gate]
    return $shapes($child)
}

proc logic {net} {
    return [regexp {^(t[0-6]n?|pdb?|startup_en|upb?|dnb?)$} $net]
}

# The second pump's gate lines, routed alike
proc control {net} {
    return [expr {$net in {dn dnb up upb}}]
}

# Gate exit beyond the last strip. A control gate's riser keeps 0.95 um from the strip riser
# beside it, which is an analog net.
proc clearance {gate} {
    return [expr {[control $gate] ? 1.2 : 0.6}]
}

# Tracks from the row upwards: bias nets each under a supply shield, other analog nets, another
# shield, logic nets, then the control lines in pairs between shields. An empty track lies on
# each side of every control track.
proc tracks {nets shield} {
    set bias {}
    set analog {}
    set digital {}
    foreach net $nets {
        if {[control $net]} {
            continue
        } elseif {$net in {vbn vbp vbnd vbni vctrl}} {
            lappend bias $net
        } elseif {[logic $net]} {
            lappend digital $net
        } elseif {$net ne $shield} {
            lappend analog $net
        }
    }
    set order {}
    foreach net $bias {
        lappend order $net $shield
    }
    if {$bias eq {}} {
        lappend order $shield
    }
    set order [concat $order $analog [list $shield] $digital]
    set group {}
    foreach pair {{dn dnb} {up upb}} {
        set lines [lmap net $pair {expr {$net in $nets ? $net : [continue]}}]
        if {$lines ne {}} {
            if {$group ne {}} {
                lappend group {}
            }
            lappend group shield
            foreach net $lines {
                lappend group {} $net
            }
        }
    }
    if {$group ne {}} {
        lappend group {} shield
    }
    return [concat $order $group]
}

# A shorted dummy at each end of a row, of its neighbour's width and length
proc ends {devices supply row} {
    set ends {}
    foreach {device side} [list [lindex $devices 0] l [lindex $devices end] r] {
        lassign $device name model width length
        if {$model eq "rppd"} {
            lassign [lindex $devices end-1] name model width length
        }
        lappend ends [list MX$row$side $model $width $length 2 $supply [list $supply $supply $supply]]
    }
    return [concat [lrange $ends 0 0] $devices [lrange $ends 1 1]]
}

proc generate {model name width length fingers} {
    set cuts [expr {$width < 0.5 ? 0 : 100}]
    set options [list w $width l $length nf $fingers m 1 guard 0 conn_gates 0 topc 1 botc 0 \
        viasrc $cuts viadrn $cuts viagate 0]
    if {$name eq ""} {
        return [magic::gencell_makecell sg13g2::$model {*}$options]
    }
    magic::gencell sg13g2::$model $name {*}$options
}

# Room that a device takes in its row, its gate exit and the gap included
proc footprint {device} {
    global gap
    lassign $device name model width length fingers gate
    lassign [shape [generate $model "" $width $length $fingers]] outline first pitch
    set last [expr {max($first, $first + $fingers * $pitch)}]
    return [expr {max([lindex $outline 2], $last + [clearance $gate] + 0.15) - [lindex $outline 0] + $gap}]
}

set gap 1.2
set pitch_track 0.55

# COLUMNS
# Each shared column starts where the wider of its two rows needs it.
set placed {}
foreach entry $rows {
    lassign $entry kind devices
    set supply [expr {$kind eq "n" ? "vss" : "vdda"}]
    lappend placed [list $kind [ends $devices $supply [llength $placed]]]
}
set rows $placed
array set columns {}
foreach pass {1 2} {
    foreach entry $rows {
        set devices [lindex $entry 1]
        if {[join [lmap device $devices {lindex $device 7}] ""] eq ""} {
            continue
        }
        set x 1.0
        foreach device $devices {
            set key [lindex $device 7]
            if {$key ne ""} {
                if {[info exists columns($key)]} {
                    set x [expr {max($x, $columns($key))}]
                }
                set columns($key) $x
            }
            set x [expr {$x + [footprint $device]}]
        }
    }
}

# ROWS
set y 0
set taps {}
set channels {}
set widest 0

foreach entry $rows {
    lassign $entry kind devices
    set supply [expr {$kind eq "n" ? "vss" : "vdda"}]
    set tapy [expr {$y + 0.6}]
    set base [expr {$y + 1.8}]
    set x 1.0
    set highest $base
    set stubs {}
    foreach device $devices {
        lassign $device name model width length fingers gate nets key
        if {$key ne ""} {
            set x [expr {max($x, $columns($key))}]
        }
        box [um $x] [um $base] [um $x] [um $base]
        if {$model eq "rppd"} {
            magic::gencell sg13g2::rppd $name w $width l $length bar 0
            # Magic's own GDS leaves the resistor's EXTBlock out, so it goes in as a mask hint
            set child [instance list celldef $name]
            load $child
            set body [expr {$length / 2.0 + 0.43 + 0.18}]
            set side [expr {$width / 2.0 + 0.18}]
            property MASKHINTS_EXTBLOCK "-$side -$body $side $body"
            load $top
            box [um $x] [um $base] [um $x] [um $base]
        } else {
            generate $model $name $width $length $fingers
        }
        select cell $name
        lassign [box values] left bottom right upper
        set highest [expr {max($highest, $upper)}]

        # resistor heads on metal2, the lower one turned up beside the body, guard ring to the tap
        if {$model eq "rppd"} {
            set middle [expr {($left + $right) / 2}]
            set head [expr {$upper - 1.2}]
            set foot [expr {$bottom + 1.2}]
            set side [expr {$right + 0.6}]
            lappend stubs [list $middle $head [lindex $nets 0]]
            rect metal2 [expr {$middle - 0.15}] [expr {$foot - 0.15}] [expr {$side + 0.15}] [expr {$foot + 0.15}]
            pad metal2 $side $foot 0.15
            lappend stubs [list $side $foot [lindex $nets 1]]
            rect metal1 [expr {$middle - 1.0}] $tapy [expr {$middle + 1.0}] [expr {$bottom + 0.45}]
            set x [expr {$side + 0.15 + $gap}]
            continue
        }

        lassign [shape [instance list celldef $name]] outline first pitch stripy gatexy
        set dx [expr {$left - [lindex $outline 0]}]
        set dy [expr {$bottom - [lindex $outline 1]}]
        set stripy [expr {$stripy + $dy}]
        set strips {}
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            lappend strips [expr {$first + $strip * $pitch + $dx}]
        }
        set strips [lsort -real $strips]
        foreach sx $strips net $nets {
            if {$net eq $supply} {
                rect metal1 [expr {$sx - 0.08}] $tapy [expr {$sx + 0.08}] $stripy
                rect metal2 [expr {$sx - 0.1}] [expr {$stripy - 0.4}] [expr {$sx + 0.1}] [expr {$stripy + 0.4}]
            } elseif {$width < 0.5} {
                # A narrow strip's via would crowd the gate contact, so it sits below the diffusion
                set foot [expr {$stripy - 0.6}]
                rect metal1 [expr {$sx - 0.08}] [expr {$foot - 0.15}] [expr {$sx + 0.08}] $stripy
                via via1 metal1 metal2 $sx $foot
                lappend stubs [list $sx $foot $net]
            } else {
                lappend stubs [list $sx $stripy $net]
            }
        }

        # gate risers from every finger's contact to a bar that ends beyond the last strip
        set gy [expr {[lindex $gatexy 1] + $dy}]
        set bar [expr {$gy + 0.55}]
        set exit [expr {[lindex $strips end] + [clearance $gate]}]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set gx [expr {([lindex $strips $finger] + [lindex $strips $finger+1]) / 2}]
            rect metal1 [expr {$gx - 0.08}] $gy [expr {$gx + 0.08}] $bar
        }
        set gx [expr {([lindex $strips 0] + [lindex $strips 1]) / 2}]
        rect metal1 [expr {$gx - 0.08}] [expr {$bar - 0.15}] [expr {$exit + 0.15}] [expr {$bar + 0.15}]
        pad metal2 $exit $bar 0.15
        pad via1 $exit $bar 0.1
        lappend stubs [list $exit $bar $gate]
        set highest [expr {max($highest, $bar + 0.15)}]
        set x [expr {max($right, $exit + 0.15) + $gap}]
    }
    set widest [expr {max($widest, $x)}]

    # tap strip under the row, and the well of a pmos row
    if {$kind eq "n"} {
        rect psd 0.2 [expr {$tapy - 0.3}] [expr {$x - 0.2}] [expr {$tapy + 0.3}]
        rect psc 0.4 [expr {$tapy - 0.08}] [expr {$x - 0.4}] [expr {$tapy + 0.08}]
    } else {
        rect nwell -0.4 [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$highest + 0.6}]
        rect nsd 0.2 [expr {$tapy - 0.3}] [expr {$x - 0.2}] [expr {$tapy + 0.3}]
        rect nsc 0.4 [expr {$tapy - 0.08}] [expr {$x - 0.4}] [expr {$tapy + 0.08}]
    }
    rect metal1 0.35 [expr {$tapy - 0.13}] [expr {$x - 0.35}] [expr {$tapy + 0.13}]
    lappend taps [list $supply $x $tapy]

    set floor [expr {$highest + 1.0}]
    set order [tracks [lsort -unique [lmap stub $stubs {lindex $stub 2}]] $supply]
    lappend channels [list $floor $stubs $order $supply]
    set y [expr {$floor + [llength $order] * $pitch_track + 1.0}]
}

set ceiling $y

# SPINES
# One metal4 spine for each net that meets more than one channel, and for every port.
# vbn sits between the supply spines with vbp beside vdda, and the logic spines lie farthest out.
# A control line's own spine is only its port, from its top track up.
set ports {vdda vss vctrl vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n pd startup_en up upb dn dnb}
array set seen {}
foreach channel $channels {
    foreach net [lindex $channel 2] {
        if {$net ni {"" shield}} {
            incr seen($net)
        }
    }
}
set global {}
foreach net [array names seen] {
    if {$seen($net) > 1 || $net in $ports || $net in {aout vbnd}} {
        lappend global $net
    }
}
set spines {vss vbn vdda vbp vbnd vbni vctrl aout}
foreach net [lsort $global] {
    if {$net ni $spines && ![logic $net]} {
        lappend spines $net
    }
}
foreach net [lsort $global] {
    if {$net ni $spines} {
        lappend spines $net
    }
}
set x [expr {$widest + 1.8}] ;# 1.8 um, so that the ports stay at x = 145.86 to 169.96 um
foreach net $spines {
    set half [expr {$net in {vss vdda} ? 0.6 : 0.15}]
    set spine($net) [expr {$x + $half}]
    set reach($net) {}
    set x [expr {$x + 2 * $half + 0.35}]
}

# CONTROL BUS
# The control lines come down beyond the other spines, each pair between vss shields. Every line's
# bus spans the same height, and its lower and upper tracks run the same lengths back from it, so
# the four lines carry the same wiring. The up and upb bus therefore continues below their lower
# track, and their lower track reaches past their gates to the left.
set bus_pitch 1.95 ;# 1.65 um between neighbours
set x [expr {$x + 0.8}] ;# 1 um from the last spine
set shields {}
foreach net {shield dn dnb shield up upb shield} {
    if {$net eq "shield"} {
        lappend shields $x
    } else {
        set bus($net) $x
        set busy($net) {}
    }
    set x [expr {$x + $bus_pitch}]
}

# A control line's first channel holds its lower track and its last channel the upper one
proc role {net index} {
    global home
    return [expr {$index == [lindex $home($net) end] ? "upper" : "lower"}]
}

set index 0
foreach channel $channels {
    lassign $channel floor stubs order
    foreach net $order {
        if {[control $net]} {
            lappend home($net) $index
            set nearest($index,$net) [tcl::mathfunc::min {*}[lmap stub $stubs {
                expr {[lindex $stub 2] eq $net ? [lindex $stub 0] : [continue]}}]]
        }
    }
    incr index
}
array set span {lower 0 upper 0}
foreach net [array names bus] {
    foreach index $home($net) {
        set role [role $net $index]
        set span($role) [expr {max($span($role), $bus($net) - $nearest($index,$net))}]
    }
}

# CHANNELS
set index 0
foreach channel $channels {
    lassign $channel floor stubs order supply
    set lines [lmap net $order {expr {[control $net] ? $net : [continue]}}]
    set slot 0
    foreach net $order {
        set track [expr {$floor + 0.5 + $slot * $pitch_track}]
        incr slot
        if {$net eq ""} {
            continue
        }

        # shield tracks reach one track pitch past the control lines on the left and span the bus
        if {$net eq "shield"} {
            set left [tcl::mathfunc::min {*}[lmap line $lines {expr {$bus($line) - $span([role $line $index])}}]]
            rect metal3 [expr {$left - $pitch_track - 0.15}] [expr {$track - 0.15}] \
                [expr {[lindex $shields end] + 0.15}] [expr {$track + 0.15}]
            via via3 metal3 metal4 $spine($supply) $track
            lappend reach($supply) $track
            if {$supply eq "vss"} {
                foreach sx $shields {
                    via via3 metal3 metal4 $sx $track
                }
            }
            lappend shieldy $track
            continue
        }

        set xs {}
        foreach stub $stubs {
            if {[lindex $stub 2] eq $net} {
                lappend xs [lindex $stub 0]
            }
        }
        if {[control $net]} {
            set role [role $net $index]
            set xs [list [expr {$bus($net) - $span($role)}] $bus($net)]
            via via3 metal3 metal4 $bus($net) $track
            lappend busy($net) $track
            if {$role eq "upper"} {
                lappend reach($net) $track
                via via3 metal3 metal4 $spine($net) $track
            }
        } elseif {[info exists spine($net)]} {
            lappend xs $spine($net)
            lappend reach($net) $track
            via via3 metal3 metal4 $spine($net) $track
        }
        if {[llength $xs] == 1} {
            set xs [concat $xs [lmap stub $stubs {lindex $stub 0}]]
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$track - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$track + 0.15}]
        if {$net ni $ports && ![info exists named($net)]} {
            set named($net) 1
            set lx [tcl::mathfunc::min {*}$xs]
            box [um [expr {$lx - 0.1}]] [um [expr {$track - 0.1}]] [um [expr {$lx + 0.1}]] [um [expr {$track + 0.1}]]
            label $net c metal3
        }
        foreach stub $stubs {
            lassign $stub sx sy snet
            if {$snet ne $net} {
                continue
            }
            rect metal2 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] $track
            via via2 metal2 metal3 $sx $track
        }
    }
    incr index
}

# control bus and its shields
set low [tcl::mathfunc::min {*}[concat {*}[lmap net [array names busy] {set busy($net)}]]]
set high [tcl::mathfunc::max {*}[concat {*}[lmap net [array names busy] {set busy($net)}]]]
foreach net [array names bus] {
    rect metal4 [expr {$bus($net) - 0.15}] [expr {$low - 0.15}] [expr {$bus($net) + 0.15}] [expr {$high + 0.15}]
}
foreach sx $shields {
    rect metal4 [expr {$sx - 0.15}] [expr {[tcl::mathfunc::min {*}$shieldy] - 0.15}] \
        [expr {$sx + 0.15}] [expr {[tcl::mathfunc::max {*}$shieldy] + 0.15}]
}

# supply taps at the row ends
foreach tap $taps {
    lassign $tap net end tapy
    rect metal1 [expr {$end - 0.5}] [expr {$tapy - 0.13}] $spine($net) [expr {$tapy + 0.13}]
    stack 1 4 $spine($net) $tapy
    lappend reach($net) $tapy
}

# CAPACITORS
# The MIM groups lie over the rows, C1 next to the spines with C2 above it and C3 to its left.
# C1 is nine 26 um squares and C3 four 21 um squares, since the generator clamps a side to 30 um.
# Top plates are bridged on TopMetal1 and reach their spines on TopMetal1 straps, and the
# bottom plates share one Metal5 plane tied to vss.
proc extent {size count} {
    return [expr {($count - 1) * ($size + 2.0) + $size + 1.2}]
}

proc mim {name size count x y} {
    set step [expr {$size + 2.0}]
    set extent [extent $size $count]
    for {set column 0} {$column < $count} {incr column} {
        for {set line 0} {$line < $count} {incr line} {
            set cx [um [expr {$x + $column * $step}]]
            set cy [um [expr {$y + $line * $step}]]
            box $cx $cy $cx $cy
            magic::gencell sg13g2::cap_cmim $name$column$line w $size l $size
        }
    }
    rect metal5 $x $y [expr {$x + $extent}] [expr {$y + $extent}]
    set first [expr {$x + 0.6 + $size / 2.0}]
    set last [expr {$first + ($count - 1) * $step}]
    set lines {}
    for {set line 0} {$line < $count} {incr line} {
        lappend lines [expr {$y + 0.6 + $size / 2.0 + $line * $step}]
        rect metal6 [expr {$first - 1.0}] [expr {[lindex $lines end] - 1.0}] [expr {$last + 1.0}] [expr {[lindex $lines end] + 1.0}]
    }
    rect metal6 [expr {$first - 1.0}] [lindex $lines 0] [expr {$first + 1.0}] [lindex $lines end]
    return [list $extent $first $lines]
}

proc strap {net x1 y x2} {
    global spine reach
    rect metal6 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    pad metal6 $x2 $y 1.0
    pad metal5 $x2 $y 0.5
    pad via5 $x2 $y 0.31
    via via4 metal4 metal5 $x2 $y
    lappend reach($net) $y
}

set capy 6.0
set capx [expr {$widest - 1.5 - [extent 26 3]}]
lassign [mim C1 26 3 $capx $capy] large first lines
strap aout $first [lindex $lines 1] $spine(aout)
rect metal5 [expr {$capx + $large - 3.0}] 12.0 $spine(vss) 13.0
via via4 metal4 metal5 $spine(vss) 12.5
lappend reach(vss) 12.5

set topy [expr {$capy + $large + 6.0}]
lassign [mim C2 26 1 $capx $topy] extent first lines
strap vbn $first [lindex $lines 0] $spine(vbn)
rect metal5 $capx [expr {$capy + $large - 3.0}] [expr {$capx + 1.0}] [expr {$topy + 1.0}]

set leftx [expr {$capx - 4.0 - [extent 21 2]}]
lassign [mim C3 21 2 $leftx $capy] extent first lines
rect metal6 [expr {$first - 1.0}] 2.0 [expr {$first + 1.0}] [lindex $lines 0]
strap vbnd [expr {$first - 1.0}] 2.0 $spine(vbnd)
rect metal5 [expr {$leftx + $extent - 1.0}] $capy [expr {$capx + 1.0}] [expr {$capy + $extent}]

foreach net $spines {
    set half [expr {$net in {vss vdda} ? 0.6 : 0.15}]
    set high [expr {$net in $ports ? $ceiling : [tcl::mathfunc::max {*}$reach($net)] + 0.15}]
    set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.15}]
    rect metal4 [expr {$spine($net) - $half}] $low [expr {$spine($net) + $half}] $high
    if {$net in $ports} {
        box [um [expr {$spine($net) - 0.1}]] [um [expr {$high - 0.5}]] [um [expr {$spine($net) + 0.1}]] [um [expr {$high - 0.3}]]
        label $net c metal4
    }
}

# OUTPUT
select top cell
puts "replica_bias: [box values] um"
file mkdir $root/build/layout
gds write $root/build/layout/$top.gds
quit -noprompt
