# fb_ptat layout, drawn from the kit's device generators (lengths in um)

cellname create fb_ptat
load fb_ptat

# Coordinates go to magic rounded, since it cannot parse exponents
proc um {value} {format %.3f $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {x y args} {
    foreach layer $args {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc land {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

proc tie {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect via1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# Devices stand upright with the channel centred on (x, y): drain pad on top,
# source pad at the bottom, the gate strips down both sides on metal2
proc place {type name x y w l} {
    global dev
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l guard 0
    select cell $name
    rotate 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set dev($name) [list $x $y $w $l]
}

# Pads on metal3. A drain or source runs out of its end on metal2 first; a
# gate pad sits on the right strip near the top and steps 0.5 um further
# right, so that its drop clears the drain drop of a narrow device.
proc pad {name terminal} {
    lassign $::dev($name) x y w l
    set half [expr {min(0.15, ($w - 0.06) / 2.0)}]
    set sign [expr {$terminal eq "s" ? -1 : 1}]
    if {$terminal eq "g"} {
        set gx [expr {$x + $w / 2.0 + 0.22}]
        set gy [expr {$y + $l / 2.0 - 0.3}]
        via $gx $gy via2
        wire metal3 $gx $gy [expr {$gx + 0.5}] $gy
        return [list [expr {$gx + 0.5}] $gy]
    }
    set column [expr {$y + $sign * ($l / 2.0 + 0.19)}]
    set py [expr {$y + $sign * ($l / 2.0 + 0.74)}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $half}] [expr {min($column, $py)}] [expr {$x + $half}] [expr {max($column, $py)}]
    }
    via $x $py via2
    land $x $py
    return [list $x $py]
}

# Each net has a metal3 track in every channel it uses and a metal4 spine at
# the left edge that joins its tracks. Drops from the row below end on the
# lower tracks of a channel and drops from the row above on the upper ones,
# so two drops of one column never overlap.
proc hook {channel half net point} {
    global hooks order
    lappend hooks($channel,$half) [list $net {*}$point]
    if {[lsearch -exact $order($channel,$half) $net] < 0} {lappend order($channel,$half) $net}
}

proc drop {point y} {
    lassign $point x y0
    via $x $y0 via3
    via $x $y via3
    wire metal4 $x $y0 $x $y
}

# Rows, bottom to top: name, kind, then units as name type w l drain gate source.
# A dummy has every terminal on the rail of its kind.
proc devices {type w l args} {
    set list {}
    foreach {name d g s} $args {lappend list [list $name $type $w $l $d $g $s]}
    return $list
}
proc dummies {type w l name rail} {devices $type $w $l $name $rail $rail $rail}

set hv_p {sg13_hv_pmos 4 8}
set rows {}

# Sinks NB, NA and ND of the 0.3/50 unit, centred on NB
set sink {sg13_lv_nmos 0.3 50}
set row [dummies {*}$sink DN1L vss]
foreach {name d} {NA1 na ND1 nd NA2 na NB nb NA3 na ND2 nd NA4 na} {
    lappend row {*}[devices {*}$sink $name $d nd vss]
}
lappend row {*}[dummies {*}$sink DN1R vss]
lappend rows [list N1 n $row]

# Cascodes, MDC and MOC on vcp
set row [devices sg13_lv_nmos 2 1 NAC1 g vcn na NAC2 g vcn na NAC3 g vcn na NAC4 g vcn na NBC db vcn nb]
for {set k 1} {$k <= 8} {incr k} {lappend row {*}[devices sg13_lv_nmos 1 1 MDC$k s vcp sd]}
lappend row {*}[devices sg13_lv_nmos 1 1 MOC1 q vcp qd MOC2 q vcp qd]
lappend rows [list N2 n $row]

# Follower MD with the two MO units in the middle, then the pull-downs that park the cell and the NAND's NMOS
set follower {sg13_hv_nmos 2 20}
set row [dummies {*}$follower DN3L vss]
foreach name {MD1 MD2 MD3 MD4 MO1 MO2 MD5 MD6 MD7 MD8} {
    set d [expr {[string match MO* $name] ? "qd" : "sd"}]
    lappend row {*}[devices {*}$follower $name $d db vss]
}
lappend row {*}[dummies {*}$follower DN3R vss]
lappend row {*}[devices sg13_hv_nmos 0.3 2 MNG g enb vss MNV vddp enb vss MNDB db enb vss MNQ q enb vss]
lappend row {*}[devices sg13_hv_nmos 0.3 2 MNSD sd enb vss MNQD qd enb vss MNOP op enb vss MNQP qp enb vss]
lappend row {*}[devices sg13_hv_nmos 0.3 1 MNE1 enb en ne MNE2 ne en_ptat vss]
lappend rows [list N3 n $row]

# PTAT pair: 3 x 6 units, MA in the two middle places, in a ring of dummies
for {set r 0} {$r < 5} {incr r} {
    set row {}
    for {set c 0} {$c < 8} {incr c} {
        if {$r == 0 || $r == 4 || $c == 0 || $c == 7} {
            lappend row {*}[dummies {*}$hv_p DP$r$c vdd]
        } elseif {$r == 2 && ($c == 3 || $c == 4)} {
            lappend row {*}[devices {*}$hv_p MA$c g g vddp]
        } else {
            lappend row {*}[devices {*}$hv_p MB$r$c db g s]
        }
    }
    # thick-oxide header, core-copy switch and enb's capacitor beside the pair
    if {$r == 0} {
        lappend row {*}[devices sg13_hv_pmos 8 1 MH vddp enb vdd]
        lappend row {*}[devices sg13_hv_pmos 0.5 1 MPS nd enb pd]
        lappend row {*}[devices sg13_hv_pmos 10 10 MCE vdd enb vdd]
    }
    lappend rows [list P$r p $row]
}

# Output mirror, the two MQ units among the twenty MQO units
set mirror {sg13_lv_pmos 1.25 5}
set row [dummies {*}$mirror DP6L vdd]
for {set k 1} {$k <= 20} {incr k} {
    if {$k == 11} {lappend row {*}[devices {*}$mirror MQ1 qp q vddp MQ2 qp q vddp]}
    lappend row {*}[devices {*}$mirror MQO$k op q vddp]
}
lappend row {*}[dummies {*}$mirror DP6R vdd]
lappend rows [list P6 p $row]

# Output cascodes, MQC over MQ, then MPD and the NAND's PMOS
set row {}
for {set k 1} {$k <= 20} {incr k} {
    if {$k == 11} {lappend row {*}[devices sg13_lv_pmos 1.6 2 MQC1 q vcp qp MQC2 q vcp qp]}
    lappend row {*}[devices sg13_lv_pmos 1.6 2 MQOC$k iptat vcp op]
}
lappend row {*}[devices sg13_lv_pmos 0.3 25 MPD pd vgp vdd]
lappend row {*}[devices sg13_lv_pmos 0.3 2 MPE1 enb en vdd MPE2 enb en_ptat vdd]
lappend rows [list P7 p $row]

set nets {vdd vss en en_ptat vgp vcn vcp iptat enb ne vddp g nd pd db s na nb sd q qd qp op}
set k 0
foreach net $nets {set spine($net) [expr {1.0 + 0.8 * $k}]; incr k}
set x0 [expr {1.0 + 0.8 * [llength $nets] + 2.0}]

# Channel i lies under row i; every channel has the rail of its side
set count [llength $rows]
for {set i 0} {$i <= $count} {incr i} {
    set order($i,low) {}
    set order($i,high) {}
}
set i 0
foreach entry $rows {
    lassign $entry name kind units
    foreach unit $units {
        lassign $unit unit_name type w l d g s
        lappend rowunits($i) $unit
        if {[lsearch -exact $order($i,high) $s] < 0} {lappend order($i,high) $s}
        foreach net [list $d $g] {
            if {[lsearch -exact $order([expr {$i + 1}],low) $net] < 0} {lappend order([expr {$i + 1}],low) $net}
        }
    }
    incr i
}
lappend order(0,high) vddp s

# The channel under P0 holds the n-well edge, between vss at the top of its
# lower half and vdd at the bottom of its upper half
set boundary 3
for {set i 0} {$i <= $count} {incr i} {
    set rail [expr {$i <= $boundary ? "vss" : "vdd"}]
    if {$i == $boundary} {
        set order($i,low) [concat [lsearch -all -inline -not -exact $order($i,low) vss] vss]
        set order($i,high) [concat vdd [lsearch -all -inline -not -exact $order($i,high) vdd]]
    } elseif {[lsearch -exact [concat $order($i,low) $order($i,high)] $rail] < 0} {
        if {$i == $count} {
            set order($i,low) [linsert $order($i,low) 0 $rail]
        } else {
            lappend order($i,high) $rail
        }
    }
}

# Heights: each channel stacks its tracks, each row is as tall as its
# longest device and its pads
set y 0.5
for {set i 0} {$i <= $count} {incr i} {
    set y [expr {$y + 0.7}]
    foreach net $order($i,low) {
        set track($i,low,$net) $y
        set y [expr {$y + 0.8}]
    }
    if {$order($i,low) ne {} && $order($i,high) ne {}} {
        set y [expr {$y + ($i == $boundary ? 2.2 : 0.0)}]
    }
    foreach net $order($i,high) {
        set track($i,high,$net) $y
        set y [expr {$y + 0.8}]
    }
    set channel_top($i) [expr {$y - 0.1}]
    if {$i == $count} break
    set lmax 0
    foreach unit $rowunits($i) {set lmax [expr {max($lmax, [lindex $unit 3])}]}
    set row_y($i) [expr {$y + 0.1 + $lmax / 2.0 + 0.94}]
    set y [expr {$row_y($i) + $lmax / 2.0 + 0.94}]
}
set nwell_low [expr {$track($boundary,low,vss) + 1.5}]

# Place the rows and hook every pad to its channel
set right 0
for {set i 0} {$i < $count} {incr i} {
    set x $x0
    set edges($i) [list $x]
    foreach unit $rowunits($i) {
        lassign $unit name type w l d g s
        set x [expr {$x + $w / 2.0 + 1.1}]
        place $type $name $x $row_y($i) $w $l
        hook $i high $s [pad $name s]
        hook [expr {$i + 1}] low $d [pad $name d]
        hook [expr {$i + 1}] low $g [pad $name g]
        set x [expr {$x + $w / 2.0 + 1.1}]
        lappend edges($i) $x
    }
    set row_right($i) $x
    set right [expr {max($right, $x)}]
}

# rppd as 40 segments of 100 um in series, right of the rows; it is bulked on
# the substrate, so it needs no guard ring of its own
set segments 40
set rx [expr {$right + 6.0 + 0.98 * $segments / 2.0}]
set ry [expr {$channel_top(0) + 51.2}]
box values 0 0 0 0
magic::gencell sg13g2::rppd R w 0.5 l 100 nx $segments guard 0 bar 0
select cell R
lassign [box values] x1 y1 x2 y2
move to [um [expr {$rx - ($x2 - $x1) / 2.0}]] [um [expr {$ry - ($y2 - $y1) / 2.0}]]
select cell R
set resistor_box [box values]
select clear
for {set k 0} {$k < $segments - 1} {incr k} {
    set xa [expr {$rx + ($k - ($segments - 1) / 2.0) * 0.98}]
    set yh [expr {$ry + ($k % 2 ? -1 : 1) * 50.24}]
    rect metal1 [expr {$xa - 0.23}] [expr {$yh - 0.145}] [expr {$xa + 0.98 + 0.23}] [expr {$yh + 0.145}]
    rect metal2 [expr {$xa - 0.18}] [expr {$yh - 0.185}] [expr {$xa + 0.98 + 0.18}] [expr {$yh + 0.185}]
}
set head [expr {$ry - 50.24}]
foreach {k net} [list 0 vddp [expr {$segments - 1}] s] {
    set xa [expr {$rx + ($k - ($segments - 1) / 2.0) * 0.98}]
    rect metal2 [expr {$xa - 0.2}] [expr {$head - 0.2}] [expr {$xa + 0.2}] [expr {$head + 0.2}]
    via $xa $head via2
    land $xa $head
    hook 0 high $net [list $xa $head]
}

# Drops, tracks and ties
for {set i 0} {$i <= $count} {incr i} {
    set reach {}
    foreach half {low high} {
        if {![info exists hooks($i,$half)]} continue
        foreach hook $hooks($i,$half) {
            lassign $hook net x y
            drop [list $x $y] $track($i,$half,$net)
            if {![dict exists $reach $half,$net] || [dict get $reach $half,$net] < $x} {dict set reach $half,$net $x}
        }
    }
    set width $x0
    if {$i > 0} {set width [expr {max($width, $row_right([expr {$i - 1}]))}]}
    if {$i < $count} {set width [expr {max($width, $row_right($i))}]}
    foreach half {low high} {
        foreach net $order($i,$half) {
            set y $track($i,$half,$net)
            set end [expr {[dict exists $reach $half,$net] ? [dict get $reach $half,$net] : $width}]
            if {$net in {vss vdd}} {set end [expr {max($end, $width)}]}
            wire metal3 $spine($net) $y $end $y
            via $spine($net) $y via3
            lappend spine_y($net) $y
            if {$net in {vss vdd} && ![info exists tied($i,$net)]} {
                set tied($i,$net) 1
                set diff [expr {$net eq "vss" ? "psubdiff psubdiffcont" : "nsubdiff nsubdiffcont"}]
                tie {*}$diff [expr {$x0 - 1.0}] [expr {$y - 0.3}] [expr {$width - 0.5}] [expr {$y + 0.3}]
                for {set x [expr {$x0}]} {$x < $width - 1.0} {set x [expr {$x + 8.0}]} {
                    via $x $y via2
                }
            }
        }
    }
}
# The sinks of N1 are 50 um long, so their middles lie over 20 um from the
# vss ties of the channels at their ends (latch-up rule LU.b). A substrate tie
# runs up every gap of the row and past both end units, from the vss tie below
# to the one above (both reach the outer columns), so every unit of the matched sinks has the same ties beside
# it. Each column keeps 0.43 um from the gate poly (Gat.d 0.07) and its pSD
# 0.65 um from the channel (pSD.j 0.3); it has no via, so metal2 stays clear.
proc vss_track {channel} {
    global track
    foreach half {low high} {
        if {[info exists track($channel,$half,vss)]} {return $track($channel,$half,vss)}
    }
    error "channel $channel has no vss track"
}
set y1 [vss_track 0]
set y2 [vss_track 1]
foreach y [list $y1 $y2] {
    tie psubdiff psubdiffcont [expr {[lindex $edges(0) 0] - 0.3}] [expr {$y - 0.3}] \
        [expr {[lindex $edges(0) end] + 0.3}] [expr {$y + 0.3}]
}
foreach x $edges(0) {
    rect psubdiff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect psubdiffcont [expr {$x - 0.23}] [expr {$y1 + 0.07}] [expr {$x + 0.23}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

foreach net $nets {
    set ys [lsort -real $spine_y($net)]
    wire metal4 $spine($net) [lindex $ys 0] $spine($net) [lindex $ys end]
}

# N-well over the PMOS rows and their ties, all on vdd
set pmos_right 0
for {set i [expr {$boundary}]} {$i < $count} {incr i} {set pmos_right [expr {max($pmos_right, $row_right($i))}]}
rect nwell [expr {$x0 - 1.6}] $nwell_low [expr {$pmos_right + 1.0}] [expr {$channel_top($count) + 0.6}]

# Ports on the spines
foreach net {vdd vss en en_ptat vgp vcn vcp iptat} {
    set y [lindex [lsort -real $spine_y($net)] 0]
    pin $net metal4 [expr {$spine($net) - 0.2}] [expr {$y - 0.2}] [expr {$spine($net) + 0.2}] [expr {$y + 0.2}]
}

select top cell
gds write fb_ptat.gds

# Magic writes rppd without EXTBlock (111/0), which both the deck and the
# GDS reader need to see a resistor, so the box is added to the written file
lassign $resistor_box x1 y1 x2 y2
set script "import klayout.db as db
layout = db.Layout()
layout.read('fb_ptat.gds')
top = layout.cell('fb_ptat')
top.shapes(layout.layer(111, 0)).insert(db.DBox($x1, $y1, $x2, $y2))
layout.write('fb_ptat.gds')"
exec $env(PYTHON_EXE) -c $script
quit -noprompt
