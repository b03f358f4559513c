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

# NMOS row: MSS, the two injector stacks side by side (MSI, MSI2, MSC2, MSC,
# sharing ne in the middle) and the enable switch MSE
mos sg13_lv_nmos MSS 0.5 1.5 1 1
mos sg13_lv_nmos MSI 2.9 1.5 0.15 0.13
mos sg13_lv_nmos MSI2 4.4 1.5 0.15 0.13
mos sg13_lv_nmos MSC2 5.9 1.5 0.15 0.13
mos sg13_lv_nmos MSC 7.4 1.5 0.15 0.13
mos sg13_lv_nmos MSE 9.2 1.5 1 0.5

# ni, ne and nc between the pads of neighbouring devices
rect metal1 3.49 1.675 4.68 1.835
rect metal1 4.99 1.675 6.18 1.835
rect metal1 6.49 1.675 7.68 1.835

# ne down and along to MSE
rect metal1 5.45 1.05 5.75 1.835
rect metal1 5.45 1.05 9.48 1.25
rect metal1 9.22 1.05 9.48 1.75

# S: the injector gates joined to the drain of MSS, on a line held 0.4 um
# above ni, ne and nc because long parallel metal1 needs 0.22 um
rect metal1 1.9 2.25 7.965 2.55
foreach x {2.9 4.4 5.9 7.4} {
    rect metal1 [expr {$x + 0.305}] 2.045 [expr {$x + 0.565}] 2.25
}

# PMOS row: the disable device MDP and the weak pull-up MSP. MSP's gate
# contact is shortened to 80% so that its ends clear the metal1 of the pads.
mos sg13_lv_pmos MDP 0.5 4.2 0.3 1
mos sg13_lv_pmos MSP 3.3 4.2 0.15 40 polycov 80
rect metal1 3.63 2.55 3.89 4.74

# vss: MSS and MSE sources, and the gate of MSP
tie psubdiff psubdiffcont 0.3 0.0 21.0 0.8
rect metal1 0.52 0.4 0.78 1.75
rect metal1 10.1 0.4 10.36 1.75
rect metal1 20.0 0.4 20.3 5.0

# vdd: sources of MDP and MSP
rect nwell 0.0 3.4 45.0 6.7
tie nsubdiff nsubdiffcont 0.4 5.8 44.6 6.4
rect metal1 2.21 4.58 2.9 4.74
rect metal1 2.6 4.58 2.9 6.1
rect metal1 44.07 4.58 44.33 6.1

# vgp from the drain of MDP down to the drain of MSI
rect metal1 0.83 4.2 1.09 4.74
via 0.96 4.35 0.26 via1
rect metal1 2.92 1.25 3.18 1.835
via 3.05 1.45 0.26 via1
rect metal2 0.81 2.8 1.11 4.5
rect metal2 0.81 2.8 3.2 3.1
rect metal2 2.9 1.3 3.2 3.1

# en to the gates of MDP and MSE
rect metal1 1.4 4.95 1.9 5.45
via 1.65 5.28 0.26 via1
rect metal1 9.5 2.82 10.1 3.35
via 9.8 3.2 0.26 via1
rect metal2 1.5 3.45 9.95 3.75
rect metal2 1.5 3.45 1.8 5.45
rect metal2 9.65 3.05 9.95 3.75

# vcpc from the drain of MSC
rect metal1 8.25 1.675 8.95 1.835
rect metal1 8.57 1.55 8.93 1.95
via 8.75 1.75 0.26 via1
rect metal2 8.55 1.55 8.95 1.95

# Kick capacitor: top plate (TopMetal1) to vdd through a TopVia1 clear of the
# plate, bottom plate (Metal5) to S
place cap_cmim CK 12.0 0.2 w 5 l 5
rect metal5 7.2 1.9 12.2 2.6
via 7.5 2.4 0.26 via1 via2 via3 via4
rect metal6 17.0 2.48 21.3 4.12
rect metal5 20.15 2.79 21.17 6.3
via 20.66 3.3 0.62 via5
rect metal1 20.46 5.9 20.86 6.3
via 20.66 6.1 0.26 via1 via2 via3 via4

# Ports
pin vdd metal1 1.0 6.05 2.0 6.15
pin vss metal1 1.0 0.35 2.0 0.45
pin en metal2 5.0 3.45 6.0 3.75
pin vgp metal2 1.5 2.8 2.5 3.1
pin vgr metal1 0.86 2.82 1.82 2.98
pin vcpc metal2 8.55 1.55 8.95 1.95

select top cell
gds write fb_startup.gds
quit -noprompt
