# fb_trim layout: unit mirror and cascode arrays over their buses, switches and enable below

load fb_trim -silent

# Drawing helpers, all in microns
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal $from up to metal $to, with a pad on every metal between
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.1
    }
    for {set level $from} {$level <= $to} {incr level} {
        square metal$level $x $y [expr {$level == 1 ? 0.15 : 0.2}]
    }
}

# Via1 just outside a diffusion contact, on a pad that grows away from the gate; returns its x
proc contact_via {x y outward} {
    set via [expr {$x + 0.1 * $outward}]
    set far [expr {$x + 0.35 * $outward}]
    set near [expr {$x - 0.08 * $outward}]
    rect metal1 [expr {min($near, $far)}] [expr {$y - 0.105}] [expr {max($near, $far)}] [expr {$y + 0.105}]
    square via1 $via $y 0.1
    return $via
}

# Via1 on a gate contact strip, with a flat pad that keeps clear of the diffusion contacts
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
    square via1 $x $y 0.1
}

# One generator cell for each device size, placed again by copies
proc device {type w l gate} {
    set before [cellname list children fb_trim]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type scratch w $w l $l nf 1 guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] \
        full_metal 0 viasrc 0 viadrn 0 viagate 0
    set made {}
    foreach cell [cellname list children fb_trim] {
        if {$cell ni $before} {set made $cell}
    }
    select cell scratch
    delete
    return $made
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Device prototypes
set mirror_unit [device nmos 0.3 20 top]
set cascode_unit [device nmos 0.3 10 top]
set switch [device nmos 0.3 0.13 bottom]
set park [device pmos 0.15 2 bottom]
set follower [device nmos 0.6 10 top]
set boost [device nmos 1.8 2 top]
set filter [device nmos 10 10 top]
set compensation [device pmos 20 20 top]
set gate_pulldown [device nmos 0.3 2 top]
set clamp [device nmos 0.15 40 top]
set inverter_n [device nmos 0.15 10 top]
set inverter_p [device pmos 0.15 10 bottom]

# Floor plan
set width 89.32
set pitch 1.1
set array_y 53.0
set rows 96
set top_y [expr {$array_y + ($rows - 1) * $pitch + 0.8}]
set cascode_x 10.90
set mirror_x 33.64
set taps {0.18 22.62 44.66 66.70 89.14}
set s_nets {sin sbase s0 s1 s2 s3 s4 s5 vdd}
set d_nets {din dbase d0 d1 d2 d3 d4 d5 rd vss vgt}
set buses {vss vdd vgt vcn din dbase d0 d1 d2 d3 d4 d5 rd sin sbase s0 s1 s2 s3 s4 s5 itrim iset en enb}

proc bus_y {net} {
    global buses
    return [expr {51.5 - 0.6 * [lsearch -exact $buses $net]}]
}

# Column x of a track or device in the left column, and its mirror image on the right
proc column_x {x column} {
    global width
    return [expr {$column == 0 ? $x : $width - $x}]
}

proc s_track {net column} {
    global s_nets
    return [column_x [expr {0.96 + 0.5 * [lsearch -exact $s_nets $net]}] $column]
}

proc d_track {net column} {
    global d_nets
    return [column_x [expr {16.84 + 0.5 * [lsearch -exact $d_nets $net]}] $column]
}

# Common-centroid order, bottom to top, of rows 1 to 94 in each column: I input, B base,
# 0 to 5 legs, R replica, M follower load, X dummy. The right column is the left one turned
# through 180 degrees, but for the LSB against the replica and one input unit against a dummy.
set order(0) BI5MB4IB5M3BI5MB4BI5MB2IB5MB4IB5M3BI5MB4IB5MB10IIB5MBI4B5MI3B5MBI4B5MBI2B5MIB4B5MI3B5MBI4B5MIB
set order(1) BIM5B4IBM5B3IM5B4BIM5B2IBM5B4IBM5B3IM5B4IBM5BIXR1BM5BI4BM5IB3M5BI4BM5BI2BM5IB4BM5IB3M5BI4BM5IB
array set s_of {I sin B sbase 0 s0 1 s1 2 s2 3 s3 4 s4 5 s5 R vdd}
array set d_of {I din B dbase 0 d0 1 d1 2 d2 3 d3 4 d4 5 d5 R rd}

# Shorts gate, source and drain of a dummy at one end of its strip
proc dummy_link {x y half side} {
    set inner [expr {$x + $side * ($half - 0.15)}]
    set outer [expr {$x + $side * ($half + 0.27)}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.175}] [expr {max($inner, $outer)}] [expr {$y + 0.355}]
}

# Unit array
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row * $pitch}]
    set contact_y [expr {$y - 0.095}]
    foreach column {0 1} {
        set side [expr {$column == 0 ? 1 : -1}]
        if {$row == 0 || $row == $rows - 1} {
            set group X
        } else {
            set group [string index $order($column) [expr {$row - 1}]]
        }
        set xc [column_x $cascode_x $column]
        set xm [column_x $mirror_x $column]
        place $cascode_unit $xc $y
        place $mirror_unit $xm $y

        set cascode_d [expr {$xc + $side * 5.19}]
        set cascode_s [expr {$xc - $side * 5.19}]
        set mirror_d [expr {$xm - $side * 10.19}]
        set mirror_s [expr {$xm + $side * 10.19}]

        # mirror source to the centre tap
        set tap [lindex $taps 2]
        rect metal1 [expr {min($mirror_s, $tap)}] [expr {$contact_y - 0.08}] [expr {max($mirror_s, $tap)}] [expr {$contact_y + 0.08}]

        set cascode_d [contact_via $cascode_d $contact_y $side]
        set mirror_d [contact_via $mirror_d $contact_y [expr {-$side}]]
        switch $group {
            X {
                foreach end {1 -1} {
                    dummy_link $xc $y 5.0 $end
                    dummy_link $xm $y 10.0 $end
                }
                rect metal2 [expr {min($cascode_d, $mirror_d) - 0.105}] [expr {$contact_y - 0.15}] [expr {max($cascode_d, $mirror_d) + 0.105}] [expr {$contact_y + 0.15}]
            }
            M {
                # follower load: a diode on vgt, its cascode slot a dummy on vss
                foreach end {1 -1} {
                    dummy_link $xc $y 5.0 $end
                }
                gate_via $xm [expr {$y + 0.275}]
                set to_vss [d_track vss $column]
                set to_vgt [d_track vgt $column]
                rect metal2 [expr {min($cascode_d, $to_vss) - 0.105}] [expr {$contact_y - 0.15}] [expr {max($cascode_d, $to_vss) + 0.105}] [expr {$contact_y + 0.15}]
                square via2 $to_vss $contact_y 0.1
                rect metal2 [expr {min($mirror_d, $to_vgt) - 0.105}] [expr {$contact_y - 0.15}] [expr {max($mirror_d, $to_vgt) + 0.105}] [expr {$contact_y + 0.15}]
                square via2 $to_vgt $contact_y 0.1
            }
            default {
                gate_via $xc [expr {$y + 0.275}]
                gate_via $xm [expr {$y + 0.275}]
                set track [d_track $d_of($group) $column]
                rect metal2 [expr {min($cascode_d, $mirror_d) - 0.105}] [expr {$contact_y - 0.15}] [expr {max($cascode_d, $mirror_d) + 0.105}] [expr {$contact_y + 0.15}]
                square via2 $track $contact_y 0.1
                set cascode_s [contact_via $cascode_s $contact_y [expr {-$side}]]
                set track [s_track $s_of($group) $column]
                rect metal2 [expr {min($cascode_s, $track) - 0.105}] [expr {$contact_y - 0.15}] [expr {max($cascode_s, $track) + 0.105}] [expr {$contact_y + 0.15}]
                square via2 $track $contact_y 0.1
            }
        }
    }
}

# Substrate taps between the columns; the right one runs on down past the periphery
set bottom_tap_y [expr {$array_y - 0.8}]
foreach tap $taps {
    set low [expr {$tap == [lindex $taps end] ? 6.3 : $bottom_tap_y}]
    rect psd [expr {$tap - 0.18}] $low [expr {$tap + 0.18}] $top_y
    rect psc [expr {$tap - 0.08}] [expr {$low + 0.07}] [expr {$tap + 0.08}] [expr {$top_y - 0.07}]
    rect metal1 [expr {$tap - 0.08}] [expr {min($low, [bus_y vss])}] [expr {$tap + 0.08}] [expr {$top_y - 0.02}]
    stack $tap [bus_y vss] 1 4
}

# Tracks, gate lines and buses
foreach column {0 1} {
    foreach net $s_nets {
        set x [s_track $net $column]
        rect metal3 [expr {$x - 0.1}] [expr {[bus_y $net] - 0.15}] [expr {$x + 0.1}] $top_y
        square via3 $x [bus_y $net] 0.1
    }
    foreach net $d_nets {
        set x [d_track $net $column]
        rect metal3 [expr {$x - 0.1}] [expr {[bus_y $net] - 0.15}] [expr {$x + 0.1}] $top_y
        square via3 $x [bus_y $net] 0.1
    }
    foreach {x net} [list $cascode_x vcn $mirror_x vgt] {
        set x [column_x $x $column]
        rect metal2 [expr {$x - 0.15}] [expr {[bus_y $net] - 0.2}] [expr {$x + 0.15}] $top_y
        stack $x [bus_y $net] 2 4
    }
}
foreach net $buses {
    rect metal4 0 [expr {[bus_y $net] - 0.15}] $width [expr {[bus_y $net] + 0.15}]
}

# Periphery: a metal5 riser from a point up to a bus, or down to the bottom edge
proc riser {x y net {from 2}} {
    stack $x $y $from 5
    if {$net eq "bottom"} {
        rect metal5 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y
    } else {
        rect metal5 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {[bus_y $net] + 0.15}]
        square via4 $x [bus_y $net] 0.1
    }
}

# metal2 from a contact via to a riser
proc jog {from to y net} {
    rect metal2 [expr {min($from, $to) - 0.105}] [expr {$y - 0.15}] [expr {max($from, $to) + 0.105}] [expr {$y + 0.15}]
    riser $to $y $net
}

set switch_y 34.5
set park_y 31.0
set misc_y 27.5
set large_y 13.0
set ntap_y 32.3

# Switches and parks, one slice each: input, base, legs 0 to 5
set slices {{sin itrim en {}} {sbase iset en dbase} {s0 iset trim0 d0} {s1 iset trim1 d1}
    {s2 iset trim2 d2} {s3 iset trim3 d3} {s4 iset trim4 d4} {s5 iset trim5 d5}}
for {set slice 0} {$slice < 8} {incr slice} {
    lassign [lindex $slices $slice] s_net drain_net gate_net d_net
    set x [expr {4.0 + 7.8 * $slice}]
    place $switch $x $switch_y
    set y [expr {$switch_y + 0.095}]
    jog [contact_via [expr {$x - 0.255}] $y -1] [expr {$x - 2.0}] $y $drain_net
    jog [contact_via [expr {$x + 0.255}] $y 1] [expr {$x + 1.22}] $y $s_net
    rect metal1 [expr {$x - 0.08}] [expr {$switch_y - 1.15}] [expr {$x + 0.08}] [expr {$switch_y - 0.195}]
    set gate_y [expr {$switch_y - 1.0}]
    set park_gate_y [expr {$park_y - 0.75}]
    if {$gate_net eq "en"} {
        riser $x $gate_y en 1
    } else {
        # trim pin: the switch gate and the park gate share one riser to the bottom edge
        stack $x $gate_y 1 5
        riser $x $park_gate_y bottom 1
        rect metal5 [expr {$x - 0.15}] $park_gate_y [expr {$x + 0.15}] $gate_y
        place $park $x $park_y
        contact_via [expr {$x + 1.22}] [expr {$park_y + 0.1}] 1
        stack [expr {$x + 1.22}] [expr {$park_y + 0.1}] 2 5
        rect metal5 [expr {$x + 1.07}] [expr {$park_y + 0.1}] [expr {$x + 1.37}] $y
        rect metal1 [expr {$x - 1.30}] [expr {$park_y + 0.02}] [expr {$x - 1.14}] $ntap_y
        rect metal1 [expr {$x - 0.08}] [expr {$park_gate_y - 0.15}] [expr {$x + 0.08}] [expr {$park_y - 0.125}]
    }
    if {$d_net ne ""} {
        set xq [expr {$x + 3.6}]
        place $park $xq $park_y
        contact_via [expr {$xq - 1.22}] [expr {$park_y + 0.1}] -1
        riser [expr {$xq - 1.22}] [expr {$park_y + 0.1}] $d_net
        rect metal1 [expr {$xq + 1.14}] [expr {$park_y + 0.02}] [expr {$xq + 1.30}] $ntap_y
        rect metal1 [expr {$xq - 0.08}] [expr {$park_gate_y - 0.15}] [expr {$xq + 0.08}] [expr {$park_y - 0.125}]
        riser $xq $park_gate_y en 1
    }
}

# Enable inverter, PMOS half in the park well
set x 70.0
place $inverter_p $x $park_y
contact_via [expr {$x - 5.22}] [expr {$park_y + 0.1}] -1
riser [expr {$x - 5.22}] [expr {$park_y + 0.1}] enb
rect metal1 [expr {$x + 5.14}] [expr {$park_y + 0.02}] [expr {$x + 5.30}] $ntap_y
rect metal1 [expr {$x - 0.08}] [expr {$park_y - 0.9}] [expr {$x + 0.08}] [expr {$park_y - 0.125}]
riser $x [expr {$park_y - 0.75}] en 1

# Park well and its tie to vdd
rect nwell 9.0 30.2 76.2 32.9
rect nsd 9.5 [expr {$ntap_y - 0.18}] 75.8 [expr {$ntap_y + 0.18}]
rect nsc 9.6 [expr {$ntap_y - 0.08}] 75.7 [expr {$ntap_y + 0.08}]
rect metal1 9.55 [expr {$ntap_y - 0.08}] 75.75 [expr {$ntap_y + 0.08}]
riser 10.8 $ntap_y vdd 1

# Substrate ties of the periphery, joined to the right-hand tap
foreach {x0 y} {0.5 29.2 0.5 25.5 24.0 6.5} {
    rect psd $x0 [expr {$y - 0.18}] $width [expr {$y + 0.18}]
    rect psc [expr {$x0 + 0.1}] [expr {$y - 0.08}] [expr {$width - 0.1}] [expr {$y + 0.08}]
    rect metal1 [expr {$x0 + 0.05}] [expr {$y - 0.08}] [expr {$width - 0.05}] [expr {$y + 0.08}]
}

# Disable clamp from itrim to vgt
set x 21.0
set y [expr {$misc_y - 0.1}]
place $clamp $x $misc_y
jog [contact_via [expr {$x - 20.22}] $y -1] 3.0 $y itrim
jog [contact_via [expr {$x + 20.22}] $y 1] 42.0 $y vgt
gate_via 8.7 [expr {$misc_y + 0.205}]
riser 8.7 [expr {$misc_y + 0.205}] enb

# Follower
set x 52.6
set y [expr {$misc_y - 0.095}]
place $follower $x $misc_y
jog [contact_via [expr {$x - 5.19}] $y -1] 47.6 $y vdd
jog [contact_via [expr {$x + 5.19}] $y 1] 57.6 $y vgt
gate_via 55.5 [expr {$misc_y + 0.425}]
riser 55.5 [expr {$misc_y + 0.425}] itrim

# Enable inverter, NMOS half
set x 64.0
set y [expr {$misc_y - 0.1}]
place $inverter_n $x $misc_y
jog [contact_via [expr {$x - 5.22}] $y -1] 63.3 $y enb
rect metal1 [expr {$x + 5.14}] 25.5 [expr {$x + 5.30}] $y
gate_via 66.5 [expr {$misc_y + 0.205}]
riser 66.5 [expr {$misc_y + 0.205}] en

# Mirror gate pull-down and boost
foreach {x drain gate} {72.5 vgt enb 77.0 vgt rd} {
    set y [expr {$misc_y - 0.095}]
    set strip [expr {$x == 72.5 ? 0.275 : 1.025}]
    place [expr {$x == 72.5 ? $gate_pulldown : $boost}] $x $misc_y
    contact_via [expr {$x - 1.19}] $y -1
    riser [expr {$x - 1.19}] $y $drain
    rect metal1 [expr {$x + 1.11}] 25.5 [expr {$x + 1.27}] $y
    gate_via $x [expr {$misc_y + $strip}]
    riser $x [expr {$misc_y + $strip}] $gate
}

# Compensation: PMOS in accumulation, source, drain and its own well on vss
set x 12.0
place $compensation $x $large_y
rect nwell [expr {$x - 11.6}] [expr {$large_y - 11.0}] [expr {$x + 11.6}] [expr {$large_y + 10.4}]
foreach side {-1 1} {
    set tie [expr {$x + $side * 11.0}]
    rect nsd [expr {$tie - 0.18}] [expr {$large_y - 10.6}] [expr {$tie + 0.18}] [expr {$large_y + 9.9}]
    rect nsc [expr {$tie - 0.08}] [expr {$large_y - 10.5}] [expr {$tie + 0.08}] [expr {$large_y + 9.8}]
    rect metal1 [expr {$tie - 0.08}] [expr {$large_y - 10.55}] [expr {$tie + 0.08}] [expr {$large_y + 9.85}]
    set contact [expr {$x + $side * 10.19}]
    rect metal1 [expr {min($contact, $tie) - 0.08}] [expr {$large_y - 10.025}] [expr {max($contact, $tie) + 0.08}] [expr {$large_y + 9.835}]
}
rect metal1 [expr {$x - 11.08}] [expr {$large_y - 10.55}] [expr {$x + 11.08}] [expr {$large_y - 10.39}]
gate_via 3.0 [expr {$large_y + 10.125}]
riser 3.0 [expr {$large_y + 10.125}] itrim
riser [expr {$x - 11.0}] [expr {$large_y + 9.5}] vss 1

# Filter on rd
set x 30.0
place $filter $x $large_y
foreach side {-1 1} {
    set c [expr {$x + $side * 5.19}]
    rect metal1 [expr {$c - 0.08}] 6.5 [expr {$c + 0.08}] [expr {$large_y - 4.9}]
}
gate_via 32.1 [expr {$large_y + 5.125}]
riser 32.1 [expr {$large_y + 5.125}] rd

# Labels: ports in the schematic's order, then inner nets for probes
set index 0
foreach net {vdd vss en itrim iset vcn} {
    box [um 86.0] [um [expr {[bus_y $net] - 0.1}]] [um 86.2] [um [expr {[bus_y $net] + 0.1}]]
    label $net c metal4
    port make [incr index]
}
for {set leg 0} {$leg < 6} {incr leg} {
    set x [expr {4.0 + 7.8 * ($leg + 2)}]
    box [um [expr {$x - 0.1}]] 0 [um [expr {$x + 0.1}]] [um 0.2]
    label trim$leg c metal5
    port make [incr index]
}
foreach net {vgt din dbase d0 d1 d2 d3 d4 d5 rd sin sbase s0 s1 s2 s3 s4 s5 enb} {
    box [um 86.0] [um [expr {[bus_y $net] - 0.1}]] [um 86.2] [um [expr {[bus_y $net] + 0.1}]]
    label $net c metal4
}

select top cell
gds write fb_trim
quit -noprompt
