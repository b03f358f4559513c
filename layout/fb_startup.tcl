# fb_startup layout, drawn from the kit's device generators (lengths in um)

cellname create fb_startup
load fb_startup

# Devices lie flat with their pads on metal1 only and one gate contact on top:
# the generator's own vias on 0.15 um devices break the metal spacing rules.
proc place {type name x y args} {
    box -600 -600 -600 -600
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    move to $x $y
    select clear
}

proc mos {type name x y w l args} {
    place $type $name $x $y w $w l $l viasrc 0 viadrn 0 viagate 0 botc 0 {*}$args
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A via square; a metal between two stacked vias gets a pad of 0.16 um2
proc via {x y size args} {
    set h [expr {$size / 2.0}]
    foreach layer $args {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    foreach {lower upper metal} {via1 via2 metal2 via2 via3 metal3 via3 via4 metal4} {
        if {$lower in $args && $upper in $args} {
            rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name center $layer
}

# Ties with one row of contacts, because Magic split some wider contact areas
# into two overlapping grids of cuts
proc tie {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# NMOS row: the two injector stacks side by side (MSI, MSI2, MSC2, MSC,
# sharing ne in the middle), the long limiter MSL, then MEN, the reset stack
# MRS2 and MRS, and the NOR's pull-downs MNB1 and MNB2
mos sg13_lv_nmos MSI 2.9 1.5 0.15 0.13
mos sg13_lv_nmos MSI2 4.4 1.5 0.15 0.13
mos sg13_lv_nmos MSC2 5.9 1.5 0.15 0.13
mos sg13_lv_nmos MSC 7.4 1.5 0.15 0.13
mos sg13_lv_nmos MSL 9.2 1.5 0.15 120 polycov 80
mos sg13_lv_nmos MEN 131.0 1.5 0.15 0.13
mos sg13_lv_nmos MRS2 133.0 1.5 0.15 0.13
mos sg13_lv_nmos MRS 134.5 1.5 0.15 0.13
mos sg13_lv_nmos MNB1 136.7 1.5 0.15 0.13
mos sg13_lv_nmos MNB2 139.0 1.5 0.15 0.13

# ni, ne, nc and nr between the pads of neighbouring devices
rect metal1 3.49 1.675 4.68 1.835
rect metal1 4.99 1.675 6.18 1.835
rect metal1 6.49 1.675 7.68 1.835
rect metal1 133.61 1.675 134.78 1.835

# ne down and along to MSL
rect metal1 5.45 1.05 5.75 1.835
rect metal1 5.45 1.05 9.48 1.25
rect metal1 9.22 1.05 9.48 1.75

# S: the injector gates joined on a line held 0.4 um above ni, ne and nc
# because long parallel metal1 needs 0.22 um
rect metal1 3.1 2.25 7.965 2.55
foreach x {2.9 4.4 5.9 7.4} {
    rect metal1 [expr {$x + 0.305}] 2.045 [expr {$x + 0.565}] 2.25
}

# PMOS row: the disable device MDP, the en inverter's MEP, the NOR's series
# pull-ups MNA1 and MNA2, and the copy MCP
mos sg13_lv_pmos MDP 0.5 4.2 0.3 1
mos sg13_lv_pmos MEP 4.0 4.2 0.15 1
mos sg13_lv_pmos MNA1 6.7 4.2 0.3 1
mos sg13_lv_pmos MNA2 8.7 4.2 0.3 1
mos sg13_lv_pmos MCP 12.0 4.2 1 20 polycov 80
rect metal1 8.41 4.58 9.29 4.74

# vss: sources of MSL, MEN, MRS2, MNB1 and MNB2
tie psubdiff psubdiffcont 0.3 0.0 150.0 0.8
foreach x {129.66 131.02 133.02 136.72 139.61} {
    rect metal1 $x 0.4 [expr {$x + 0.26}] 1.835
}

# vdd: sources of MDP, MEP, MNA1 and MCP, each led away from its gate contact.
# The well tie keeps clear of MCP, because nsubdiff on its end reads as a
# thick-oxide device.
rect nwell 0.0 3.4 34.5 7.0
tie nsubdiff nsubdiffcont 0.4 6.1 34.1 6.7
rect metal1 2.21 4.58 2.9 4.74
rect metal1 2.6 4.58 2.9 6.4
rect metal1 3.7 4.58 4.59 4.74
rect metal1 3.7 4.58 4.0 6.4
rect metal1 6.4 4.58 7.29 4.74
rect metal1 6.4 4.58 6.7 6.4
rect metal1 12.33 5.3 12.59 6.4

# vgp from the drain of MDP down to the drain of MSI
rect metal1 0.83 4.2 1.09 4.74
via 0.96 4.35 0.26 via1
rect metal1 2.92 1.25 3.18 1.835
via 3.05 1.45 0.26 via1
rect metal2 0.81 2.8 1.11 4.5
rect metal2 0.81 2.8 3.2 3.1
rect metal2 2.9 1.3 3.2 3.1

# en on a metal2 line to the gates of MDP, MEP and MEN
rect metal2 1.5 3.45 131.6 3.75
rect metal1 1.4 4.95 1.9 5.45
via 1.65 5.28 0.26 via1
rect metal2 1.5 3.45 1.8 5.45
rect metal1 4.95 4.885 5.41 5.35
via 5.18 5.15 0.26 via1
rect metal2 5.03 3.45 5.33 5.3
rect metal1 131.255 2.045 131.615 3.35
via 131.435 3.2 0.26 via1
rect metal2 131.285 3.05 131.585 3.75

# vcpc from the drain of MSC
rect metal1 8.25 1.675 8.95 1.835
rect metal1 8.57 1.55 8.93 1.95
via 8.75 1.75 0.26 via1
rect metal2 8.55 1.55 8.95 1.95

# S, cs, enb and vgp run on metal3 tracks below the ties. Each terminal drops
# to its track on metal4 from a via stack on a metal1 landing.
set track {s -0.7 cs -1.3 enb -1.9 vgp -2.5}
set reach {}
proc drop {net x y {landing 1} {vias {via1 via2 via3}}} {
    global track reach
    if {$landing} {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    }
    via $x $y 0.26 {*}$vias
    set y_track [dict get $track $net]
    rect metal4 [expr {$x - 0.15}] [expr {$y_track - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    via $x $y_track 0.26 via3
    dict lappend reach $net $x
}

# S: the injector gate line, MSL's gate, the NOR's output
drop s 4.6 2.4 0
rect metal1 59.82 1.98 60.18 2.53
drop s 60.0 2.35
rect metal1 10.41 4.58 11.2 4.74
drop s 11.1 4.66
rect metal1 137.31 1.675 139.28 1.835
drop s 138.0 1.755

# cs: MCP's drain, the NOR's gates on cs, MRS's drain and the capacitor
drop cs 32.84 5.0
rect metal1 7.67 4.95 8.03 5.45
drop cs 7.85 5.25
rect metal1 135.11 1.675 135.9 1.835
drop cs 135.8 1.755
rect metal1 136.955 2.045 137.315 2.53
drop cs 137.135 2.35

# enb: MEP's and MEN's drains, the gates of MRS2, MRS, MNA2 and MNB2
drop enb 5.95 4.5
rect metal1 9.67 4.95 10.03 5.45
drop enb 9.85 5.25
rect metal1 131.61 1.675 132.3 1.835
drop enb 132.2 1.755
rect metal1 133.255 2.045 133.615 2.53
drop enb 133.435 2.35
rect metal1 134.755 2.045 135.115 2.53
drop enb 134.935 2.35
rect metal1 139.255 2.045 139.615 2.53
drop enb 139.435 2.35

# vgp: MCP's gate and the vgp line
rect metal1 21.5 5.3 21.86 5.81
drop vgp 21.68 5.48
drop vgp 3.05 2.6 0 {via2 via3}

# cs capacitor: top plate (TopMetal1) to cs through a TopVia1 clear of the
# plate, bottom plate (Metal5) to vss
place cap_cmim CS 142.0 1.5 w 12 l 12
rect metal6 139.6 6.3 143.5 8.2
rect metal5 140.1 6.75 141.1 7.75
via 140.6 7.25 0.62 via5
via 140.6 7.25 0.26 via4
rect metal4 140.45 [expr {[dict get $track cs] - 0.2}] 140.75 7.45
via 140.6 [dict get $track cs] 0.26 via3
dict lappend reach cs 140.6
rect metal5 148.0 0.2 149.0 1.6
rect metal1 148.3 0.25 148.7 0.65
via 148.5 0.45 0.26 via1 via2 via3 via4

foreach {net y} $track {
    set xs [lsort -real [dict get $reach $net]]
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}

# Ports
pin vdd metal1 1.0 6.35 2.0 6.45
pin vss metal1 1.0 0.35 2.0 0.45
pin en metal2 20.0 3.45 21.0 3.75
pin vgp metal2 1.5 2.8 2.5 3.1
pin vcpc metal2 8.55 1.55 8.95 1.95

select top cell
gds write fb_startup.gds
quit -noprompt
