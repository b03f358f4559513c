#!/usr/bin/env tclsh
# Stability bench: the loop gain of each feedback loop, cut at one gate of a netlist copy

source [file join [file dirname [info script]] fbmeasure.tcl]
source [file join [file dirname [info script]] loopgain.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set outputs {isnk_lna isnk_mix isnk_vco isnk_bb isrc_lna isrc_mix isrc_vco isrc_bb}
set current_columns [lmap name $outputs {string cat "i(vm_" $name ")"}]
set live_min 125e-9
# From 0.1 Hz, below the PTAT follower's dominant pole (about 4 Hz), to 1 THz:
# the extracted cells carry capacitance and no wiring resistance, so the
# coupling between MD's drain and gate wiring leaves a floor near -30 dB whose
# phase reaches -180 degrees only above 10 GHz
set sweep "dec 50 0.1 1000g"
set op_tolerance 3e-3
set settle_tolerance 0.5e-3

# Where each loop is cut. Each cut sits on the gate of a single device that
# the loop passes through alone, so nothing else is opened with it.
#   trim: the follower MF, from itrim to vgt; vgt fans out to the base, the
#     legs and the replica, so the boost loop through MRN and MX stays closed
#   tree: the follower MNF, tn's only gate, from tn to vgnm, which the sinks share
#   core: the diode MP2 under its cascode MC2; MP1, MP3 and the copies stay
#     on vgp, so the core's own positive loop stays closed around the cut
#   ptat: MD, the flipped follower that holds MB at its sink current, from db
#     to MD; MO stays on db, so the output copy keeps its load
# With MP2's gate cut, that positive loop has lost its diode load and
# latches, so the core's cut loop has one right-half-plane pole (poles 1)
# and its T is negative at DC.
set loops {
    trim {cell fb_trim instance xtrim model sg13_lv_nmos gate itrim diffusion {vdd vgt} node xdut.itrim poles 0}
    tree {cell fb_tree instance xtree model sg13_lv_nmos gate tn diffusion {vdd vgnm} node xdut.xtree.tn poles 0}
    core {cell fb_core instance xcore model sg13_lv_pmos gate vgp diffusion {vdd p2} node xdut.vgp poles 1}
    ptat {cell fb_ptat instance xptat model sg13_hv_nmos gate db diffusion {sd vss} node xdut.xptat.db poles 0}
}

# Core and bias nodes whose operating point the AC runs must share with the
# settled transient, besides the cuts
set nodes {
    xdut.vgp xdut.vgr xdut.vcpc xdut.xcore.vgn xdut.xcore.vgc xdut.xcore.vx
    xdut.itrim xdut.xtrim.vgt xdut.vcn xdut.vcp xdut.iset xdut.xtree.tn xdut.xtree.vgnm
    xdut.xptat.g xdut.xptat.s xdut.xptat.nd xdut.xptat.q
}

proc fail {message} {
    puts "stability: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck {title netlist body control} {
    global env block
    return "* $title\n.include $env(SIGNOFF_HEADER)\n.include $netlist\n$block\n.param ramp=10u code=32 ptat_on=1\n$body\n.options method=gear reltol=1e-4\n\n.control\nset wr_singlescale\nset wr_vecnames\n$control\n.endc\n.end\n"
}

set block [fb::inline_deck tb/block_pins.spice $root][fb::inline_deck tb/loads.spice $root]

# Netlist copy with every loop cut; the 0 V and 0 A sources leave it as it was
# until one of them is given an AC magnitude
set text [read_file $env(SIGNOFF_NETLIST)]
set cut_nodes {}
dict for {name loop} $loops {
    dict with loop {
        if {[catch {fb::cut_gate $text $cell $model $gate $diffusion $name} result]} {
            fail "loop $name: $result"
        }
        lassign $result text devices
        puts "loop $name: cut at the gate of [join $devices {, }] in $cell, on $gate"
        lappend cut_nodes xdut.$instance.${gate}_cut
    }
}
set cut_netlist [file join $folder cells_cut.spice]
set channel [open $cut_netlist w]
puts -nonewline $channel $text
close $channel

# Uncut block from a 10 us ramp; its last 20 us show whether it has settled
set probes [concat $nodes [lmap {name loop} $loops {dict get $loop node}]]
set probes [lsort -unique $probes]
set saves [join [concat [lmap node $probes {string cat "v(" $node ")"}] $current_columns]]
if {[catch {fb::run_deck $folder transient [deck "stability, uncut block from a ramped supply" $env(SIGNOFF_NETLIST) \
        ".save $saves" \
        "tran 0.2u 300u\nwrdata [file join $folder transient.dat] $saves"]} message]} {
    fail $message
}
set transient [fb::read_table [file join $folder transient.dat]]
set times [fb::column $transient time]
set end [lindex $times end]
foreach column $current_columns {
    set current [expr {abs([lindex [fb::column $transient $column] end])}]
    if {$current < $live_min} {
        fail "[string range $column 5 end-1] ends at [format %.1f [expr {$current * 1e9}]] nA after the ramp, below half of 250 nA: the block is dead"
    }
}
foreach node $probes {
    set wave [fb::column $transient v($node)]
    set settled($node) [lindex $wave end]
    set drift [expr {$settled($node) - [fb::value_at $times $wave [expr {$end - 20e-6}]]}]
    if {abs($drift) > $settle_tolerance} {
        fail "$node still moves [format %.2f [expr {$drift * 1e3}]] mV over the last 20 us of the transient"
    }
}

# Cut block: the operating point, started from the transient's end, then the
# two injections of each loop. Every AC run solves the same operating point
# as the op run, since only AC magnitudes change between them.
set nodeset ".nodeset"
foreach node $probes {
    append nodeset " v($node)=$settled($node)"
}
foreach {name loop} $loops node $cut_nodes {
    append nodeset " v($node)=$settled([dict get $loop node])"
}
set control "op\nwrdata [file join $folder op.dat] [join [lmap node [concat $probes $cut_nodes] {string cat v( $node )}]] [join $current_columns]"
dict for {name loop} $loops {
    append control \n [fb::injection_runs $name xdut.[dict get $loop instance] [dict get $loop gate] $folder $sweep]
}
if {[catch {fb::run_deck $folder loops [deck "stability, loop gain at each cut" $cut_netlist $nodeset $control]} message]} {
    fail $message
}

# Operating point against the transient
set op [fb::read_table [file join $folder op.dat]]
set worst 0.0
foreach node [concat $probes $cut_nodes] reference [concat $probes [lmap {name loop} $loops {dict get $loop node}]] {
    set difference [expr {[lindex [fb::column $op v($node)] end] - $settled($reference)}]
    if {abs($difference) > $op_tolerance} {
        fail "the AC's operating point differs from the settled transient by [format %.2f [expr {$difference * 1e3}]] mV at $node"
    }
    set worst [expr {max($worst, abs($difference))}]
}
foreach column $current_columns {
    if {abs([lindex [fb::column $op $column] end]) < $live_min} {
        fail "[string range $column 5 end-1] is below half of 250 nA at the AC's operating point"
    }
}
puts "operating point: within [format %.1f [expr {$worst * 1e6}]] uV of the transient at [format %.0f [expr {$end * 1e6}]] us on [llength [concat $probes $cut_nodes]] nodes"

# Margins
set figures [dict create]
dict for {name loop} $loops {
    if {[catch {fb::margins {*}[fb::loop_gain $name $folder] [dict get $loop poles]} result]} {
        fail "loop $name: $result"
    }
    dict set figures $name $result
    if {[dict get $result negative]} {
        puts "loop $name: T is negative at DC, so the gain may fall [format %.2f [dict get $result dc_db]] dB before the loop latches"
    }
    if {[dict get $result gm_bound]} {
        puts "loop $name: T crosses the negative real axis nowhere in the sweep; gm_db is -|T| at its top"
    }
}
dict for {name result} $figures {
    foreach key {dc_db ugf_hz pm_deg gm_db} {
        fb::figure ${name}_$key [dict get $result $key]
    }
}
lassign [fb::smallest $figures pm_deg] name value
puts "smallest phase margin: loop $name"
fb::figure pm_deg $value
lassign [fb::smallest $figures gm_db] name value
puts "smallest gain margin: loop $name"
fb::figure gm_db $value
