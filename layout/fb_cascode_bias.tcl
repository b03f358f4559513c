# fb_cascode_bias layout, drawn from the kit's device generators (lengths in um)

cellname create fb_cascode_bias
load fb_cascode_bias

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
    box values $x1 $y1 $x2 $y2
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

proc tie {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect via1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# MNA1 and MNA2 stacked between two dummies
set stack {DA0 2.0 MNA1 3.8 MNA2 5.6 DA3 7.4}
foreach {name y} $stack {
    place sg13_lv_nmos $name 27.0 $y 0.3 44
}

# MNC1 and MNC2 side by side between two dummies
set row {DC0 6.0 MNC1 9.5 MNC2 13.0 DC3 16.5}
foreach {name x} $row {
    place sg13_lv_nmos $name $x 10.5 3 1
}

# Substrate ties below the stack and above the cascodes, joined at the right
tie psubdiff psubdiffcont 0.5 0.3 52.5 0.9
tie psubdiff psubdiffcont 3.0 13.2 52.5 13.8
wire metal3 51.5 0.6 51.5 13.5
via 51.5 0.6 via2
via 51.5 13.5 via2

# Dummies: every terminal on one metal3 line to vss
foreach name {DA0 DA3} {
    set y [lindex $dev($name) 1]
    pad $name d
    pad $name s
    wire metal3 4.0 $y 51.5 $y
    lassign [pad $name gt] x ygate
    wire metal3 $x $y $x $ygate
}
foreach name {DC0 DC3} {
    lassign [pad $name d] x1 y
    lassign [pad $name s] x2
    wire metal3 $x1 $y $x2 $y
    lassign [pad $name gt] x ygate
    wire metal3 $x $y $x $ygate
    rect metal2 [expr {$x - 0.15}] [expr {$ygate - 0.1}] [expr {$x + 0.15}] 13.4
}

# Sources of the long pair to the vss line
foreach name {MNA1 MNA2} {
    lassign [pad $name s] x y
    wire metal3 $x $y 51.5 $y
}

# vcn: gates of the long pair joined on metal2, up to the cascode gates and the MNC1 diode
rect metal2 26.85 4.0 27.15 5.4
via 27.0 4.7 via2
wire metal3 8.26 4.7 27.0 4.7
lassign [pad MNC1 d] x y
wire metal3 $x $y $x 12.22
pad MNC1 gt
pad MNC2 gt
wire metal3 $x 12.22 13.0 12.22
via $x 11.3 via3
wire metal4 $x 4.7 $x 11.3
via $x 4.7 via3

# ny1 and ny2 from the cascode sources down to the long drains
foreach {cascode long} {MNC1 MNA1 MNC2 MNA2} {
    lassign [pad $cascode s] xc yc
    lassign [pad $long d] xl yl
    wire metal3 $xl $yl $xc $yl
    via $xc $yl via3
    via $xc $yc via3
    wire metal4 $xc $yl $xc $yc
}

# PMOS side: MPA long and weak, MPC diode beside it
place sg13_lv_pmos MPA 27.0 17.0 0.3 24
place sg13_lv_pmos MPC 12.0 19.5 1.5 2

# pz from the foot of MPA to the source of MPC
lassign [pad MPA d] x1 y1
lassign [pad MPC s] x2 y2
wire metal3 $x1 $y1 $x1 $y2
wire metal3 $x2 $y2 $x1 $y2

# vcp: MNC2 drain up to the MPC diode and the MPA gate
lassign [pad MNC2 d] x y
via $x $y via3
pad MPC gb $x
via $x 18.53 via3
wire metal4 $x $y $x 18.53
lassign [pad MPC d] xd yd
wire metal3 $xd $yd $xd 18.53
wire metal3 $xd 18.53 $x 18.53
pad MPA gb 20.0
via 20.0 16.63 via3
wire metal4 $x 16.63 20.0 16.63

# vdd to the MPA source, then the well and its tie
lassign [pad MPA s] x y
rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] 21.6
rect nwell 8.5 15.3 41.5 22.3
tie nsubdiff nsubdiffcont 9.0 21.3 41.0 21.9

# Ports
pin vss metal2 1.0 0.45 3.0 0.75
pin vdd metal2 10.0 21.45 12.0 21.75
pin vcn metal3 18.0 4.55 20.0 4.85
pin vcp metal4 11.6 14.0 11.9 15.0

select top cell
gds write fb_cascode_bias.gds
quit -noprompt
