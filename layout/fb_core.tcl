# fb_core layout, drawn from the kit's device generators (lengths in um)

cellname create fb_core
load fb_core

# Every device is turned so that its gate length runs up the page, with one
# pad at each end and the gate contacts down both sides on metal2. Rotate 90
# puts the generator's D pad on top, rotate 270 puts it at the bottom.
proc place {type name x y rot w l args} {
    global dev
    box -600 -600 -600 -600
    magic::gencell sg13g2::$type $name w $w l $l guard 0 {*}$args
    select cell $name
    if {$rot != 0} {rotate $rot}
    move to $x $y
    select clear
    # the PMOS cell's own n-well adds 0.31 at each end of the channel
    if {[string match *pmos $type]} {set y [expr {$y + 0.31}]}
    set dev($name) [list $x $y [expr {$w + 0.73}] [expr {$l + 0.68}] $w]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {x y args} {
    foreach layer $args {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    # a lone metal3 landing needs 0.144 um2
    if {[llength $args] == 2} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name center $layer
}

# Geometry of a turned device: centre, pads at the ends, gate strips at the sides
proc cx {name} {lassign $::dev($name) x y width; expr {$x + $width / 2.0}}
proc top {name} {lassign $::dev($name) x y width height; expr {$y + $height - 0.15}}
proc bottom {name} {lassign $::dev($name) x y; expr {$y + 0.15}}
proc mid {name} {lassign $::dev($name) x y width height; expr {$y + $height / 2.0}}
proc right {name} {lassign $::dev($name) x y width; expr {$x + $width}}

# A dummy has gate, source and drain under one metal2 plate
proc dummy {name} {
    lassign $::dev($name) x y width height
    rect metal2 $x $y [expr {$x + $width}] [expr {$y + $height}]
}

# Drain tied to the gate strip on its right, for diodes
proc diode_top {name} {
    lassign $::dev($name) x y width height
    rect metal2 [expr {[cx $name] - 0.2}] [expr {$y + $height - 0.9}] [expr {$x + $width}] [expr {$y + $height - 0.05}]
}

# Substrate and well ties, with one row of contacts down the middle. Magic cut
# some wide contact areas into two overlapping grids, which the deck reads as
# broken contact bars, so the contact strip is kept one cut wide.
proc tie {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
        rect metal1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
        rect metal1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    }
}

# Metal1 from the pad at one end of a device to the tie at y
proc strap_end {name y} {
    set x [cx $name]
    set pad [expr {$y > [mid $name] ? [top $name] : [bottom $name]}]
    rect metal1 [expr {$x - 0.4}] [expr {min($y, $pad)}] [expr {$x + 0.4}] [expr {max($y, $pad)}]
}

# Metal1 from a gate strip at the side of a device to the tie at x
proc strap_side {name x} {
    lassign $::dev($name) x0 y0 width
    set y [mid $name]
    set edge [expr {$x < $x0 ? $x0 + 0.25 : $x0 + $width - 0.25}]
    rect metal1 [expr {min($x, $edge)}] [expr {$y - 0.5}] [expr {max($x, $edge)}] [expr {$y + 0.5}]
}

# MN3, MR and MN4 in one column, MR in the middle, with a dummy on each side.
# At 0.5 um width the generator's metal2 end pads would sit too close to the
# gate strips, so these devices come with metal1 pads only and each end that
# needs metal2 gets its own via1 landing just beyond the device.
set column {DL 2.0 88 MN3 4.23 71 MR 6.46 88 MN4 8.69 71 DR 10.92 88}
foreach {name x l} $column {
    set pads [expr {[string match D? $name] ? {} : {viasrc 0 viadrn 0}}]
    place sg13_lv_nmos $name $x 2.0 90 0.5 $l {*}$pads
}
dummy DL
dummy DR
strap_side DL 1.1
strap_side DR 13.55

# Metal1 from an end pad to a via1 landing 0.5 um beyond it, kept clear of the
# gate contact strips that run past the device ends; returns the landing's y.
# The landing sits 0.1 um left of centre, away from the next gate strip.
proc end_landing {name side} {
    set x [cx $name]
    set xl [expr {$x - 0.1}]
    if {$side eq "top"} {
        set pad [top $name]
        set y [expr {$pad + 0.5}]
        rect metal1 [expr {$x - 0.18}] [expr {$pad - 0.15}] [expr {$x + 0.18}] $y
    } else {
        set pad [bottom $name]
        set y [expr {$pad - 0.5}]
        rect metal1 [expr {$x - 0.18}] $y [expr {$x + 0.18}] [expr {$pad + 0.15}]
    }
    rect metal1 [expr {$xl - 0.25}] [expr {$y - 0.25}] [expr {$xl + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$xl - 0.15}] [expr {$y - 0.15}] [expr {$xl + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$xl - 0.2}] [expr {$y - 0.2}] [expr {$xl + 0.2}] [expr {$y + 0.2}]
    return $y
}

# MR is the resistor, and all three gates are on vgr
rect metal2 [expr {[right MN3] - 0.29}] 2.45 [expr {[lindex $dev(MR) 0] + 0.29}] [expr {[top MR] - 0.3}]
set vgr_x 8.2
set vgr_y [expr {[top MN4] - 1.0}]
rect metal2 [expr {[right MR] - 0.29}] 2.45 [expr {[lindex $dev(MN4) 0] + 0.29}] [expr {$vgr_y + 0.2}]

# MN3's drain to its gate strip on the right, above the device
set y [end_landing MN3 top]
rect metal2 [expr {[cx MN3] - 0.3}] [expr {$y - 0.2}] [right MN3] [expr {$y + 0.2}]
rect metal2 [expr {[right MN3] - 0.29}] [expr {[top MN3] - 1.0}] [right MN3] [expr {$y + 0.2}]

# MR and MN4 sources to vss
strap_end MR 1.1
strap_end MN4 1.1

# vm runs from the foot of MN3 to the head of MN4
set vm_low [end_landing MN3 bottom]
set vm_high [end_landing MN4 top]
via [expr {[cx MN3] - 0.1}] $vm_low via2 via3
rect metal4 [expr {[cx MN3] - 0.3}] 1.4 [expr {[cx MN3] + 0.1}] [expr {$vm_high + 0.15}]
via [expr {[cx MN3] - 0.1}] $vm_high via3
rect metal3 [expr {[cx MN3] - 0.1}] [expr {$vm_high - 0.15}] [expr {[cx MN4] - 0.1}] [expr {$vm_high + 0.15}]
via [expr {[cx MN4] - 0.1}] $vm_high via2

# vgr goes up on metal4 past MN4's head, which is vm
via $vgr_x $vgr_y via2 via3
rect metal4 [expr {$vgr_x - 0.2}] $vgr_y [expr {$vgr_x + 0.2}] 99.65
via $vgr_x 99.5 via3

# MN1 and MN2 as a 3 x 3 common-centroid array of 5/16 units, MN1 in the centre,
# inside a ring of dummies
set array_x 14.5
set array_y 2.0
set pitch_x 6.23
set pitch_y 17.48
set count 0
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        set x [expr {$array_x + $col * $pitch_x}]
        set y [expr {$array_y + $row * $pitch_y}]
        if {$row == 0 || $row == 4 || $col == 0 || $col == 4} {
            set name D$row$col
        } elseif {$row == 2 && $col == 2} {
            set name MN1
        } else {
            set name MN2_[incr count]
        }
        set unit($row,$col) $name
        place sg13_lv_nmos $name $x $y 90 5 16
    }
}
for {set i 0} {$i < 5} {incr i} {
    dummy $unit(0,$i)
    dummy $unit(4,$i)
    strap_end $unit(0,$i) 1.1
    strap_end $unit(4,$i) 89.5
}
for {set i 1} {$i < 4} {incr i} {
    dummy $unit($i,0)
    dummy $unit($i,4)
    strap_side $unit($i,0) 13.55
    strap_side $unit($i,4) 46.05
}

# Gate lines across each active row
for {set row 1} {$row < 4} {incr row} {
    set y [mid $unit($row,1)]
    rect metal2 [lindex $dev($unit($row,1)) 0] [expr {$y - 0.2}] [right $unit($row,3)] [expr {$y + 0.2}]
}
diode_top MN1

# Straps on metal4: nd2 and vx down each side, vgn through the middle, and a
# vss drop from the source of MN1 to the dummy row below
set nd2_left 16.6
set vx_left 18.8
set vx_right 41.7
set nd2_right 43.9
set vgn_x 34.3
set vss_x [expr {[cx MN1] - 1.5}]
foreach x [list $nd2_left $vx_left $vx_right $nd2_right] {
    rect metal4 [expr {$x - 0.2}] [expr {[bottom $unit(1,1)] - 0.15}] [expr {$x + 0.2}] [expr {[top $unit(3,1)] + 0.15}]
}
rect metal4 [expr {$nd2_left - 0.2}] [top $unit(1,1)] [expr {$nd2_left + 0.2}] 92.0

# Tracks between the rows on metal3; MN1 breaks the two that cross it
proc track {y x1 x2 straps taps} {
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    foreach x $straps {via $x $y via3}
    foreach x $taps {via $x $y via2}
}
set left [cx $unit(1,1)]
set centre [cx $unit(1,2)]
set right [cx $unit(1,3)]
track [bottom $unit(1,1)] $vx_left $vx_right [list $vx_left $vx_right] [list $left $centre $right]
track [top $unit(1,1)] $nd2_left $nd2_right [list $nd2_left $nd2_right] [list $left $centre $right]
track [bottom $unit(2,1)] $vx_left [expr {$left + 0.9}] $vx_left $left
track [bottom $unit(2,1)] [expr {$right - 0.9}] $vx_right $vx_right $right
track [top $unit(2,1)] $nd2_left [expr {$left + 0.9}] $nd2_left $left
track [top $unit(2,1)] [expr {$right - 0.9}] $nd2_right $nd2_right $right
track [bottom $unit(3,1)] [expr {[cx MR] - 0.1}] $vx_right [list $vx_left $vx_right] [list $left $centre $right]
track [top $unit(3,1)] $nd2_left $nd2_right [list $nd2_left $nd2_right] [list $left $centre $right]

via $vss_x [bottom MN1] via2 via3
rect metal4 [expr {$vss_x - 0.2}] 10.0 [expr {$vss_x + 0.2}] [bottom MN1]
via $vss_x 10.0 via2 via3

rect metal4 [expr {$vgn_x - 0.2}] [mid $unit(1,1)] [expr {$vgn_x + 0.2}] 93.4
for {set row 1} {$row < 4} {incr row} {
    via $vgn_x [mid $unit($row,1)] via2 via3
}

# vx from the head of MR down to the tracks
set vx_y [end_landing MR top]
via [expr {[cx MR] - 0.1}] $vx_y via2 via3
rect metal4 [expr {[cx MR] - 0.3}] [bottom $unit(3,1)] [expr {[cx MR] + 0.1}] $vx_y
via [expr {[cx MR] - 0.1}] [bottom $unit(3,1)] via3

# Substrate ties around the long column and the array
tie psubdiff psubdiffcont 0.7 0.7 48.7 1.5
tie psubdiff psubdiffcont 0.7 0.7 1.5 176.0
tie psubdiff psubdiffcont 13.15 0.7 13.95 176.0
tie psubdiff psubdiffcont 0.7 175.2 13.95 176.0
tie psubdiff psubdiffcont 45.65 0.7 46.45 89.9
tie psubdiff psubdiffcont 13.15 89.1 46.45 89.9
tie psubdiff psubdiffcont 45.65 35.7 48.7 36.5

# MN6 copies vgn into the vcpc diode MB
place sg13_lv_nmos MN6 47.0 37.0 90 1 16
strap_end MN6 36.1
rect metal3 $vgn_x [expr {[mid MN6] - 0.15}] 47.15 [expr {[mid MN6] + 0.15}]
via 47.15 [mid MN6] via2

# NMOS cascodes above the array: MNC2 lies flat, its drains and sources
# strapped on metal3 and its finger gates joined on a metal3 line to MNC1
place sg13_lv_nmos MNC2 15.0 91.0 0 2 1 nf 8
place sg13_lv_nmos MNC1 27.0 92.7 0 0.3 6
set vgp_y 92.865
set nd2_y 91.865
set vgc_y 93.585
rect metal3 15.0 [expr {$vgp_y - 0.15}] 26.34 [expr {$vgp_y + 0.15}]
rect metal3 16.38 [expr {$nd2_y - 0.15}] 24.96 [expr {$nd2_y + 0.15}]
rect metal3 15.69 [expr {$vgc_y - 0.15}] 30.5 [expr {$vgc_y + 0.15}]
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {15.15 + 1.38 * $k}]
    via $x [expr {$k % 2 ? $nd2_y : $vgp_y}] via2
    if {$k < 8} {via [expr {$x + 0.69}] $vgc_y via2}
}
via $nd2_left $nd2_y via3
via 30.34 $vgc_y via2
rect metal2 27.06 92.7 27.75 93.73
rect metal1 26.7 93.11 27.3 93.32
rect metal1 33.38 93.11 33.98 93.32
rect metal2 33.43 93.095 33.9 93.335
rect metal2 33.9 93.065 34.45 93.365
via $vgn_x 93.215 via2 via3

# PMOS mirror: eleven halves of 1/20 (the two of MP7 are 1/21.74) in a
# mirrored row with MP8 in the middle, a dummy at each end, and the five
# cascodes below. MP3 has four halves, because the vgr branch runs at 2 I_C.
set row {DP0 MP1a MP2a MP3a MP3c MP7a MP8 MP7b MP3d MP3b MP2b MP1b DP1}
set track_y {MP1 104.0 MP2 104.7 MP3 105.4 MP7 106.1 MP8 106.8}
set k 0
foreach name $row {
    set l [expr {[string match MP7* $name] ? 21.74 : 20}]
    place sg13_lv_pmos $name [expr {18.0 + 2.23 * $k}] 108.0 270 1 $l
    incr k
}
dummy DP0
dummy DP1
strap_end DP0 131.4
strap_end DP1 131.4
set gate_y [mid MP1a]
rect metal2 [lindex $dev(MP1a) 0] [expr {$gate_y - 0.2}] [right MP1b] [expr {$gate_y + 0.2}]
foreach name [lrange $row 1 end-1] {
    set x [cx $name]
    set y [dict get $track_y [string range $name 0 2]]
    strap_end $name 131.4
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {[bottom $name] + 0.1}]
    via $x $y via2
    lappend reach([string range $name 0 2]) $x
}

set cascodes {MC1 19.98 2 MP1 MC2 24.44 2 MP2 MC3 28.9 4 MP3 MC7 33.36 2 MP7 MC8 37.82 1 MP8}
foreach {name x w mirror} $cascodes {
    place sg13_lv_pmos $name [expr {$x - ($w + 0.73) / 2.0}] 101.4 270 $w 1
    set y [dict get $track_y $mirror]
    rect metal2 [expr {$x - 0.15}] [expr {[top $name] - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via $x $y via2
    lappend reach($mirror) $x
    set xs [lsort -real $reach($mirror)]
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

# vcpc: cascode gates joined on one line that runs on to MB
set vcpc_y [mid MC1]
rect metal2 [lindex $dev(MC1) 0] [expr {$vcpc_y - 0.15}] 49.69 [expr {$vcpc_y + 0.15}]

# vgc and vgp straps from the cascode drains down to MNC1 and MNC2
via 19.98 [bottom MC1] via2 via3
rect metal4 19.78 $vgc_y 20.18 [bottom MC1]
via 19.98 $vgc_y via3
via 24.44 [bottom MC2] via2 via3
via 24.44 $gate_y via2 via3
rect metal4 24.24 $vgp_y 24.64 $gate_y
via 24.44 $vgp_y via3

# vgr from MC3 to the gates of the long column; itrim and icas to the edge
rect metal2 28.75 99.35 29.05 [bottom MC3]
via 28.9 99.5 via2
rect metal3 [expr {$vgr_x - 0.15}] 99.35 29.05 99.65
rect metal2 33.21 99.35 33.51 [bottom MC7]
via 33.36 99.5 via2
rect metal3 33.21 99.35 52.2 99.65
rect metal2 37.67 98.65 37.97 [bottom MC8]
via 37.82 98.8 via2
rect metal3 37.67 98.65 52.2 98.95

# MB, the weak vcpc diode, stands at the right edge in the same well
place sg13_lv_pmos MB 49.4 29.4 270 0.3 100
rect metal2 49.4 [expr {[bottom MB] - 0.1}] 50.43 [expr {[bottom MB] + 0.75}]
rect metal1 [expr {[cx MB] - 0.105}] [expr {[bottom MB] - 0.45}] [expr {[cx MB] + 0.105}] [expr {[bottom MB] + 0.15}]
rect metal1 [expr {[cx MB] - 0.12}] [expr {[top MB] - 0.05}] [expr {[cx MB] + 0.12}] 131.4
rect metal2 [expr {[cx MB] - 0.15}] [expr {[top MB] - 0.05}] [expr {[cx MB] + 0.15}] [expr {[top MB] + 0.5}]
rect metal3 [cx MN6] [expr {[top MN6] - 0.15}] 49.7 [expr {[top MN6] + 0.15}]
via [cx MN6] [top MN6] via2
via 49.545 [top MN6] via2

# N-well and its vdd ties
rect nwell 15.0 100.3 51.9 132.3
rect nwell 49.2 28.9 51.9 100.3
tie nsubdiff nsubdiffcont 15.5 131.0 51.6 131.8
tie nsubdiff nsubdiffcont 50.8 29.5 51.6 131.8
tie nsubdiff nsubdiffcont 15.5 100.55 16.3 131.8
tie nsubdiff nsubdiffcont 15.5 100.55 48.9 101.15

# Ports
pin vdd metal1 17.0 131.32 18.4 131.48
pin vss metal1 2.0 1.02 3.4 1.18
pin vgp metal3 15.0 92.75 16.0 92.98
pin vgr metal3 9.0 99.35 10.0 99.65
pin vcpc metal2 44.0 [expr {$vcpc_y - 0.15}] 45.0 [expr {$vcpc_y + 0.15}]
pin itrim metal3 51.2 99.35 52.2 99.65
pin icas metal3 51.2 98.65 52.2 98.95

select top cell
gds write fb_core.gds
quit -noprompt
