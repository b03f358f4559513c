# fb_tree layout, drawn from the kit's device generators (lengths in um)

cellname create fb_tree
load fb_tree

# Devices lie flat with the channel centred on (x, y): drain column on the left,
# source column on the right, gate strips above and below on metal2
proc place {type name x y w l} {
    global dev
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set dev($name) [list $x $y $w $l]
}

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

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

# Pads on metal3: a drain or source column runs out sideways on metal2 first,
# clear of the gate strips; a gate pad sits on the strip itself
proc pad {name terminal {x {}}} {
    lassign $::dev($name) dx dy w l
    set half [expr {min(0.15, ($w - 0.06) / 2.0)}]
    switch $terminal {
        d {set column [expr {$dx - $l / 2.0 - 0.19}]; set px [expr {$column - 0.55}]}
        s {set column [expr {$dx + $l / 2.0 + 0.19}]; set px [expr {$column + 0.55}]}
        gt - gb {
            set py [expr {$dy + ($terminal eq "gt" ? 1 : -1) * ($w / 2.0 + 0.22)}]
            if {$x eq {}} {set x $dx}
            via $x $py via2
            land $x $py
            return [list $x $py]
        }
    }
    rect metal1 [expr {min($column, $px)}] [expr {$dy - $half}] [expr {max($column, $px)}] [expr {$dy + $half}]
    rect metal2 [expr {min($column, $px)}] [expr {$dy - $half}] [expr {max($column, $px)}] [expr {$dy + $half}]
    via $px $dy via2
    land $px $dy
    return [list $px $dy]
}

# A lone pad is too small for metal3, so each gets a landing
proc land {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Each net runs along its own metal3 track, and every pad drops onto it on
# metal4, so two nets meet only where their metal4 drops share an x
proc drop {point y} {
    lassign $point x y0
    via $x $y0 via3
    via $x $y via3
    wire metal4 $x $y0 $x $y
}

proc track {y points {left {}} {right {}}} {
    set xs {}
    foreach point $points {
        drop $point $y
        lappend xs [lindex $point 0]
    }
    if {$left ne {}} {lappend xs $left}
    if {$right ne {}} {lappend xs $right}
    set xs [lsort -real $xs]
    wire metal3 [lindex $xs 0] $y [lindex $xs end] $y
}

# A pad tied down or up to a tap strip on metal2
proc strap {point y} {
    lassign $point x y0
    rect metal2 [expr {$x - 0.15}] [expr {min($y0, $y)}] [expr {$x + 0.15}] [expr {max($y0, $y)}]
}

# A dummy's gate strip tied straight to a tap strip, with no pad on metal3
proc gate_strap {name side y} {
    lassign $::dev($name) x dy w
    set strip [expr {$dy + ($side eq "gt" ? 1 : -1) * ($w / 2.0 + 0.22)}]
    rect metal2 [expr {$x - 0.15}] [expr {min($strip, $y)}] [expr {$x + 0.15}] [expr {max($strip, $y)}]
}

proc tie {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect via1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

set outputs {lna mix vco bb}

# Rows and tracks, bottom to top
set vss_low 0.8
set nmirror_y 6.0
set vgnm_y 9.72
set ntrack_y {lna 10.9 mix 11.7 vco 12.5 bb 13.3 m 14.1}
set ncascode_y 19.0
set vcas_y 23.22
set sink_y {lna 24.2 mix 25.0 vco 25.8 bb 26.6}
set tn_y 27.4
set vss_high 28.5
set en_y 29.3
set enb_y 30.0
set vdd_low 30.8
set source_y {lna 31.4 mix 32.2 vco 33.0 bb 33.8}
set vcp_y 35.28
set pcascode_y 38.0
set ptrack_y {lna 41.6 mix 42.4 vco 43.2 bb 44.0 k 44.8}
set pmirror_y 49.6
set iset_y 53.82
set vdd_high 55.1

# Tap strips across the whole cell, and the well over the PMOS half
tie psubdiff psubdiffcont 0.5 0.5 206.0 1.1
tie psubdiff psubdiffcont 0.5 28.2 206.0 28.8
tie nsubdiff nsubdiffcont 0.5 30.5 206.0 31.1
tie nsubdiff nsubdiffcont 0.5 54.8 206.0 55.4
rect nwell 0.0 30.0 206.5 56.0

# The two vss strips and the two vdd strips joined at the left edge
foreach {x y1 y2} {3.0 0.8 28.5 4.0 30.7 55.1} {
    drop [list $x $y1] $y2
    foreach y [list $y1 $y2] {
        via $x $y via2
        land $x $y
    }
}

# NMOS mirrors in one row, the sinks' fingers mirrored about the master, a
# dummy at each end; each cascode stands above its own finger
set nrow {DNL lna mix vco bb m bb vco mix lna DNR}
set k 0
foreach unit $nrow {
    set x [expr {80.0 + ($k - 5) * 13.5}]
    if {[string match D* $unit]} {
        place sg13_lv_nmos $unit $x $nmirror_y 7 11
        strap [pad $unit d] $vss_low
        strap [pad $unit s] $vss_low
        gate_strap $unit gb $vss_low
    } else {
        set mirror MN$k
        set cascode MNC$k
        place sg13_lv_nmos $mirror $x $nmirror_y 7 11
        place sg13_lv_nmos $cascode $x $ncascode_y 8 4
        strap [pad $mirror s] $vss_low
        lappend vgnm [pad $mirror gt]
        lappend vcas [pad $cascode gt]
        lappend inner($unit) [pad $mirror d] [pad $cascode s]
        lappend drain($unit) [pad $cascode d]
    }
    incr k
}
foreach unit $outputs {
    track [dict get $ntrack_y $unit] $inner($unit)
    track [dict get $sink_y $unit] $drain($unit) 0.8
}
track [dict get $ntrack_y m] $inner(m)

# PMOS mirrors likewise, with the master diode and the copy in the middle;
# the master has no cascode
set prow {DPL lna mix vco bb m k bb vco mix lna DPR}
set k 0
foreach unit $prow {
    set x [expr {80.0 + ($k - 5.5) * 12.5}]
    if {[string match D* $unit]} {
        place sg13_lv_pmos $unit $x $pmirror_y 8 10
        strap [pad $unit d] $vdd_high
        strap [pad $unit s] $vdd_high
        gate_strap $unit gt $vdd_high
    } else {
        set mirror MP$k
        place sg13_lv_pmos $mirror $x $pmirror_y 8 10
        strap [pad $mirror s] $vdd_high
        lappend iset [pad $mirror gt]
        if {$unit eq "m"} {
            lassign [pad $mirror d] xd yd
            wire metal3 $xd $yd $xd $iset_y
        } else {
            set cascode MPC$k
            place sg13_lv_pmos $cascode $x $pcascode_y 5 2
            lappend vcp [pad $cascode gb]
            lappend inner($unit) [pad $mirror d] [pad $cascode s]
            lappend drain($unit) [pad $cascode d]
        }
    }
    incr k
}
foreach unit $outputs {
    track [dict get $ptrack_y $unit] [lrange $inner($unit) 4 end]
    track [dict get $source_y $unit] [lrange $drain($unit) 2 end] 0.8
}
track [dict get $ptrack_y k] $inner(k)

# Master loop: MNCM under tn, the follower MNF from tn down to vgnm, and its
# load MNFB beside MNEG, the enable pull-down
place sg13_lv_nmos MNFB 172.0 6.0 2.4 11
place sg13_lv_nmos MNEG 172.5 2.9 0.3 10
place sg13_lv_nmos MNF 182.0 21.0 0.3 40
lappend vgnm [pad MNFB d] [pad MNEG d] [pad MNF s]
lassign [pad MNFB gt] x y
wire metal3 $x $y $x $vgnm_y
strap [pad MNFB s] $vss_low
strap [pad MNEG s] $vss_low
track $vgnm_y $vgnm
track $tn_y [list [pad MNC5 d] [pad MPC6 d] [pad MNF gt]]
drop [pad MNF d] $vdd_low
via [lindex [pad MNF d] 0] $vdd_low via2
land [lindex [pad MNF d] 0] $vdd_low

# CF over the master loop's corner: its bottom plate (Metal5) drops to the
# vgnm track through a tab, and its top plate (TopMetal1) reaches the tn
# track through a TopVia1 clear of the bottom plate
place cap_cmim CF 192.0 20.0 18 18
rect metal5 195.5 9.3 196.5 10.6
wire metal4 196.0 $vgnm_y 196.0 $vgnm_y
via 196.0 $vgnm_y via3 via4
rect metal6 178.7 26.58 184.0 28.22
rect metal5 178.99 26.89 180.01 27.91
rect via5 179.19 27.09 179.81 27.71
wire metal4 179.5 $tn_y 179.5 $tn_y
via 179.5 $tn_y via3 via4

# vcas generator: MNCR over MNAR, fed by the quarter copy MPR through MPCR
place sg13_lv_nmos MNCR 172.0 16.0 2.25 4
place sg13_lv_nmos MNAR 182.0 12.5 0.3 31
place sg13_lv_pmos MPCR 178.0 39.5 1.25 2
place sg13_lv_pmos MPR 178.0 44.0 2 10
lassign [pad MNCR d] xd yd
lassign [pad MNCR gt] xg yg
wire metal3 $xd $yd $xd $yg
wire metal3 $xd $yg $xg $yg
track 14.0 [list [pad MNCR s] [pad MNAR d]]
strap [pad MNAR s] $vss_low
lappend vcas [list $xd $yd] [pad MNAR gt 185.0] [pad MPCR d]
track $vcas_y $vcas
track 41.0 [list [pad MPR d] [pad MPCR s]]
lappend vcp [pad MPCR gb]
lappend iset [pad MPR gt]
strap [pad MPR s] $vdd_low

# Enable: MPEI, MPEC and the inverter MPIV/MNIV on the top row, MNIV at the
# top of the NMOS half, and MPD lifting each sink's mirror drain
place sg13_lv_pmos MPEI 185.0 51.0 0.3 1
place sg13_lv_pmos MPEC 192.0 51.0 0.3 1
place sg13_lv_pmos MPIV 199.0 51.0 0.3 4
place sg13_lv_nmos MNIV 190.0 25.5 0.3 4
lassign [pad MPEI d] x y
wire metal3 $x $y $x $iset_y
lappend vcp [pad MPEC d]
foreach name {MPEI MPEC MPIV} {
    strap [pad $name s] $vdd_high
    lappend en_high [pad $name gb]
}
strap [pad MNIV s] $vss_high
set k 0
foreach unit $outputs {
    set name MPD[string toupper $unit]
    place sg13_lv_pmos $name [expr {158.0 + 3.5 * $k}] 47.0 0.3 1
    drop [pad $name d] [dict get $ntrack_y $unit]
    wire metal3 [lindex [pad $name d] 0] [dict get $ntrack_y $unit] [lindex $inner($unit) 0 0] [dict get $ntrack_y $unit]
    strap [pad $name s] $vdd_high
    lappend en_high [pad $name gt]
    incr k
}
track 48.6 $en_high 204.0
drop {204.0 48.6} $en_y
track $en_y [list [pad MNIV gt]] 205.5
track $enb_y [list [pad MNEG gt] [pad MNIV d] [pad MPIV d]]

# Gate lines and the cascode bias to the left edge
track $iset_y $iset 0.8 [lindex [pad MPEI d] 0]
track $vcp_y $vcp 0.8

# Ports
pin vss metal2 1.0 0.65 3.0 0.95
pin vdd metal2 1.0 54.95 3.0 55.25
pin en metal3 204.5 [expr {$en_y - 0.15}] 205.5 [expr {$en_y + 0.15}]
pin iset metal3 0.8 [expr {$iset_y - 0.15}] 1.8 [expr {$iset_y + 0.15}]
pin vcp metal3 0.8 [expr {$vcp_y - 0.15}] 1.8 [expr {$vcp_y + 0.15}]
foreach unit $outputs {
    set y [dict get $sink_y $unit]
    pin isnk_$unit metal3 0.8 [expr {$y - 0.15}] 1.8 [expr {$y + 0.15}]
    set y [dict get $source_y $unit]
    pin isrc_$unit metal3 0.8 [expr {$y - 0.15}] 1.8 [expr {$y + 0.15}]
}

select top cell
gds write fb_tree.gds
quit -noprompt
