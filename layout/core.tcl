# device sizes in um, as in the leaf schematics
set sa_iso_w 2
set sa_iso_l 0.15
set sa_latch_n_w 3
set sa_latch_n_l 0.3
set sa_latch_p_w 2
set sa_latch_p_l 0.3
set sa_tail_w 2
set sa_tail_l 0.15
set sa_chain_p_w {0.84 1.68}
set sa_chain_n_w {0.42 0.84}
set sa_chain_l 0.15
set sa_chain_nets {saen saei}

set cell_pd_w 0.84
set cell_pd_l 0.15
set cell_pu_w 0.42
set cell_pu_l 1.5
set cell_ax_w 0.42
set cell_ax_l 1.2

set unit_front_p_w 0.84
set unit_front_n_w 0.42
set unit_inv_p_w 0.84
set unit_inv_n_w 0.42
set unit_switch_w 0.84
set unit_keeper_w 0.42
set unit_l 0.15
set unit_mim_w 1.6
set unit_mim_l 1.6

set bank_front_p_w 2.52
set bank_front_n_w 1.26
set bank_inv_p_w 1.68
set bank_inv_n_w 0.84
set bank_switch_w 10.08
set bank_keeper_w 6.72
set bank_l 0.15
set bank_mim_w 10.88
set bank_mim_l 10.88

set pre_w 0.75
set pre_l 0.15
set trip_n_w 0.84
set trip_p_w 0.84
set trip_l 0.15

# replica column contents
set replica_cells 16
set trim_units {1 2 4}
# the write bank is one write_bank leaf (front inverter), or units like the trim units (front nor)
set bank_front inverter
set bank_units 1

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
snap internal
drc off

# drawing primitives, in um
proc fmt {value} {return [format %.3f $value]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {half 0.13}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.13}} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a gate pad sits 0.16 um from the ends of the source and drain strips, so its via grows sideways on metal 1
proc gate_via {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x y index} {
    box values [fmt [expr {$x - 0.05}]]um [fmt [expr {$y - 0.05}]]um [fmt [expr {$x + 0.05}]]um [fmt [expr {$y + 0.05}]]um
    label $name c $layer
    port make $index
}

# kit devices, one generated cell for each size, with the gate contact on the channel side (the rail side for a
# dummy) because an unused pad is under the metal 1 area rule
proc device {type w l {dummy 0}} {
    set key $type/$w/$l/$dummy
    if {![info exists ::generated($key)]} {
        set ring [expr {$type eq "pfet" ? "viagt" : "viagb"}]
        set top [expr {($type eq "pfet") == $dummy}]
        set cellname [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l $l nf 1 guard 1 $ring 100 topc $top botc [expr {!$top}]]
        pushstack $cellname
        select top cell
        select area [expr {$type eq "pfet" ? "pmos" : "nmos"}]
        lassign [select bbox] x1 y1 x2 y2
        select top cell
        select area polycont
        lassign [select bbox] px1 py1 px2 py2
        select clear
        popstack
        set ::channel($cellname) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}] \
            [expr {($px1 + $px2) / 400.0}] [expr {($py1 + $py2) / 400.0}]]
        set ::generated($key) $cellname
    }
    return $::generated($key)
}

proc half_size {cellname} {
    lassign [cellname list property $cellname FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

proc place {cellname inst x y} {
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    getcell $cellname child 0 0
    identify $inst
}

# guard rings of unequal height may not overlap across cells, so neighbours keep a gap
set ring_gap 0.5

# a row of devices whose guard rings share the rail line at y
proc row {kind rail x devices} {
    set type [expr {$kind eq "p" ? "pfet" : "nfet"}]
    foreach entry $devices {
        lassign $entry inst w l
        if {$inst eq "gap"} {
            set x [expr {$x + $w}]
            continue
        }
        set cellname [device $type $w $l [string match dummy* $inst]]
        lassign [half_size $cellname] half_w half_h
        set cx [expr {$x + $half_w}]
        set cy [expr {$kind eq "p" ? $rail - $half_h : $rail + $half_h}]
        place $cellname $inst $cx $cy
        lassign $::channel($cellname) chan_x chan_y pad_x pad_y
        set offset [expr {$l / 2.0 + 0.145}]
        set away [expr {($pad_y > $chan_y ? -1 : 1) * ($w / 2.0 - 0.18)}]
        set ::term($inst.a) [list [expr {$cx + $chan_x - $offset}] [expr {$cy + $chan_y + $away}]]
        set ::term($inst.b) [list [expr {$cx + $chan_x + $offset}] [expr {$cy + $chan_y + $away}]]
        set ::term($inst.g) [list [expr {$cx + $pad_x}] [expr {$cy + $pad_y}]]
        set ::edge($inst) [expr {$kind eq "p" ? $cy - $half_h : $cy + $half_h}]
        set x [expr {$cx + $half_w + $::ring_gap}]
        if {$kind eq "p"} {
            if {![info exists low] || $cy - $half_h < $low} {set low [expr {$cy - $half_h}]}
            if {![info exists first]} {set first [expr {$cx - $half_w}]}
        }
    }
    set x [expr {$x - $::ring_gap}]
    if {$kind eq "p"} {rect nwell [expr {$first - 0.265}] [expr {$low - 0.265}] [expr {$x + 0.265}] [expr {$rail + 0.265}]}
    return $x
}

# the gate via edge farthest into the channel between the rows
proc gate_reach {kind devices} {
    set reach {}
    foreach entry $devices {
        set inst [lindex $entry 0]
        if {$inst eq "gap" || [string match dummy* $inst]} continue
        set y [lindex $::term($inst.g) 1]
        set y [expr {$kind eq "p" ? $y - 0.18 : $y + 0.18}]
        if {$reach eq "" || ($kind eq "p" && $y < $reach) || ($kind eq "n" && $y > $reach)} {set reach $y}
    }
    return $reach
}

proc ring_reach {kind devices} {
    set reach {}
    foreach entry $devices {
        set inst [lindex $entry 0]
        if {$inst eq "gap"} continue
        set y $::edge($inst)
        if {$reach eq "" || ($kind eq "p" && $y < $reach) || ($kind eq "n" && $y > $reach)} {set reach $y}
    }
    return $reach
}

# terminal to a track: source or drain via, a metal 2 stub and a via on the track
proc connect {terminal y} {
    lassign $::term($terminal) tx ty
    if {[string match *.g $terminal]} {gate_via $tx $ty} else {via1 $tx $ty}
    vwire m2 $tx $ty $y
    via1 $tx $y
}

# dummy: drain, gate and source under one metal 1 block joined to the rail
proc tie {inst rail} {
    lassign $::term($inst.a) xa y
    lassign $::term($inst.b) xb
    rect m1 [expr {$xa - 0.13}] $y [expr {$xb + 0.13}] $rail
}

proc p_rail {y x1 x2} {rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.2}]}
proc n_rail {y x1 x2} {rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.115}]}

# two rows with a channel between them: n tracks below, gate tracks between, p tracks above
proc frame {n_tracks p_devices n_devices gate_tracks n_x0 p_x0} {
    set pitch 0.5
    set y 0.4
    foreach net [lreverse $n_tracks] {
        set ::track(n.$net) $y
        set y [expr {$y + $pitch}]
    }
    set n_rail [expr {$y + 0.07}]
    set n_end [row n $n_rail $n_x0 $n_devices]
    set reach [gate_reach n $n_devices]
    if {$reach eq ""} {set reach [ring_reach n $n_devices]}
    set y [expr {max($reach + 0.32, [ring_reach n $n_devices] + 0.4)}]
    foreach net $gate_tracks {
        set ::track(g.$net) $y
        set y [expr {$y + $pitch}]
    }
    set top_track [expr {$y - $pitch}]

    # the p row sits where its lowest gate via clears the last gate track, and its well clears the n taps
    set p_rail 0
    foreach entry $p_devices {
        lassign $entry inst w l
        if {$inst eq "gap"} continue
        lassign [half_size [device pfet $w $l]] half_w half_h
        set pad_y [lindex $::channel([device pfet $w $l [string match dummy* $inst]]) 3]
        set rail [expr {$top_track + 0.5 - min($pad_y, 0) + $half_h}]
        set rail [expr {max($rail, [ring_reach n $n_devices] + 0.085 + 0.9 + 2 * $half_h)}]
        set p_rail [expr {max($p_rail, $rail)}]
    }
    set p_end [row p $p_rail $p_x0 $p_devices]
    return [list $n_rail $p_rail $n_end $p_end]
}

proc p_tracks {rail nets} {
    set y [expr {$rail + 0.6}]
    foreach net $nets {
        set ::track(p.$net) $y
        set y [expr {$y + 0.5}]
    }
    return [expr {$y - 0.5 + 0.2}]
}

# sense amplifier, mirrored about x = 0 with the tail on the axis, and its isolation chain to the right
proc sense_amp {} {
    global sa_iso_w sa_iso_l sa_latch_n_w sa_latch_n_l sa_latch_p_w sa_latch_p_l sa_tail_w sa_tail_l
    global sa_chain_p_w sa_chain_n_w sa_chain_l sa_chain_nets
    cellname create sense_amp
    load sense_amp

    lassign [half_size [device pfet $sa_iso_w $sa_iso_l]] iso_hw
    lassign [half_size [device pfet $sa_latch_p_w $sa_latch_p_l]] latch_p_hw
    lassign [half_size [device nfet $sa_latch_n_w $sa_latch_n_l]] latch_n_hw
    lassign [half_size [device nfet $sa_tail_w $sa_tail_l]] tail_hw
    lassign [half_size [device pfet [lindex $sa_chain_p_w 0] $sa_chain_l]] chain_hw
    set p_half [expr {4 * $latch_p_hw + 2 * $iso_hw + 2.5 * $::ring_gap}]
    set n_half [expr {4 * $latch_n_hw + $tail_hw + 2 * $::ring_gap}]
    set edge [expr {max($p_half, $n_half) + 0.6}]
    set chain_x [expr {$edge + 0.6}]
    set chain_gap 0.6
    set stages [llength $sa_chain_nets]
    set left [expr {-$edge - 0.5}]
    set right [expr {$chain_x + $stages * (2 * $chain_hw + $::ring_gap + $chain_gap) + 0.3}]

    set p_devices [list \
        [list dummy_pl $sa_latch_p_w $sa_latch_p_l] [list mpl $sa_latch_p_w $sa_latch_p_l] [list mil $sa_iso_w $sa_iso_l] \
        [list mir $sa_iso_w $sa_iso_l] [list mpr $sa_latch_p_w $sa_latch_p_l] [list dummy_pr $sa_latch_p_w $sa_latch_p_l] \
        [list gap [expr {$chain_x - $p_half - $::ring_gap}]]]
    set n_devices [list \
        [list dummy_nl $sa_latch_n_w $sa_latch_n_l] [list mnl $sa_latch_n_w $sa_latch_n_l] [list mtail $sa_tail_w $sa_tail_l] \
        [list mnr $sa_latch_n_w $sa_latch_n_l] [list dummy_nr $sa_latch_n_w $sa_latch_n_l] \
        [list gap [expr {$chain_x - $n_half - $::ring_gap}]]]
    for {set i 0} {$i < $stages} {incr i} {
        lappend p_devices [list mpe$i [lindex $sa_chain_p_w $i] $sa_chain_l] [list gap $chain_gap]
        lappend n_devices [list mne$i [lindex $sa_chain_n_w $i] $sa_chain_l] [list gap $chain_gap]
    }
    # the bottom track stays empty, so the latch node tracks keep the places they had beside a four-stage chain
    set gate_tracks [concat {spare saet sa sab sae} $sa_chain_nets]
    lassign [frame {latch tail out} [lrange $p_devices 0 end-1] [lrange $n_devices 0 end-1] $gate_tracks \
        [expr {-$n_half}] [expr {-$p_half}]] n_rail p_rail
    set top [p_tracks $p_rail {latch bitline out}]
    p_rail $p_rail $left $right
    n_rail $n_rail $left $right

    foreach inst {dummy_pl dummy_pr} {tie $inst $p_rail}
    foreach inst {dummy_nl dummy_nr} {tie $inst $n_rail}

    # latch nodes, one column on each side
    foreach {node mine other side outer inner} {sa l r -1 a b sab r l 1 b a} {
        set x [expr {$side * $edge}]
        connect mp$mine.$inner $::track(p.latch)
        connect mp$mine.$outer $p_rail
        connect mi$mine.$outer $::track(p.latch)
        connect mn$mine.$outer $::track(n.latch)
        connect mp$other.g $::track(g.$node)
        connect mn$other.g $::track(g.$node)
        hwire m1 $::track(p.latch) $x [lindex $::term(mi$mine.$outer) 0]
        hwire m1 $::track(n.latch) $x [lindex $::term(mn$mine.$outer) 0]
        hwire m1 $::track(g.$node) $x [lindex $::term(mp$other.g) 0]
        vwire m2 $x $::track(n.latch) $::track(p.latch)
        foreach y [list $::track(n.latch) $::track(g.$node) $::track(p.latch)] {via1 $x $y}
    }

    # bitlines leave on one track, BL to the left and BLB to the right
    connect mil.b $::track(p.bitline)
    connect mir.a $::track(p.bitline)
    hwire m1 $::track(p.bitline) $left [lindex $::term(mil.b) 0]
    hwire m1 $::track(p.bitline) [lindex $::term(mir.a) 0] $right

    # tail
    connect mnl.b $::track(n.tail)
    connect mnr.a $::track(n.tail)
    connect mtail.a $::track(n.tail)
    connect mtail.b $n_rail
    hwire m1 $::track(n.tail) [lindex $::term(mnl.b) 0] [lindex $::term(mnr.a) 0]

    # enable chain: each inverter drives a column to its right
    set input sae
    for {set i 0} {$i < $stages} {incr i} {
        set output [lindex $sa_chain_nets $i]
        connect mpe$i.a $p_rail
        connect mne$i.a $n_rail
        connect mpe$i.g $::track(g.$input)
        connect mne$i.g $::track(g.$input)
        connect mpe$i.b $::track(p.out)
        connect mne$i.b $::track(n.out)
        set x [expr {[lindex $::term(mpe$i.g) 0] + $chain_hw + ($::ring_gap + $chain_gap) / 2}]
        set column($output) $x
        hwire m1 $::track(p.out) [lindex $::term(mpe$i.b) 0] $x
        hwire m1 $::track(n.out) [lindex $::term(mne$i.b) 0] $x
        vwire m2 $x $::track(n.out) $::track(p.out)
        foreach y [list $::track(n.out) $::track(g.$output) $::track(p.out)] {via1 $x $y}
        if {$i + 1 < $stages} {
            hwire m1 $::track(g.$output) $x [lindex $::term(mpe[expr {$i + 1}].g) 0]
        }
        set input $output
    }
    hwire m1 $::track(g.sae) [lindex $::term(mpe0.g) 0] $right

    # isolation gates on the last stage, tail on its own enable
    set isolation [lindex $sa_chain_nets end]
    foreach inst {mil mir} {connect $inst.g $::track(g.$isolation)}
    connect mtail.g $::track(g.saet)
    hwire m1 $::track(g.$isolation) [lindex $::term(mil.g) 0] $column($isolation)
    hwire m1 $::track(g.saet) [lindex $::term(mtail.g) 0] $right

    pin BL m1 $left $::track(p.bitline) 1
    pin BLB m1 $right $::track(p.bitline) 2
    pin SAE m1 $right $::track(g.sae) 3
    pin SAET m1 $right $::track(g.saet) 4
    pin SA m2 [expr {-$edge}] $::track(g.sa) 5
    pin SAB m2 $edge $::track(g.sab) 6
    pin VDD m1 $left $p_rail 7
    pin VSS m1 $left $n_rail 8
}

# replica cell and its dummy, with RBL, WL, VDD and VSS columns that join when cells are stacked
proc replica_bit {name dummy} {
    global cell_pd_w cell_pd_l cell_pu_w cell_pu_l cell_ax_w cell_ax_l
    cellname create $name
    load $name

    set columns {wl 0.4 vdd 1.0 vss 1.6 q 2.2}
    set n_x0 3.1
    lassign [half_size [device nfet $cell_pd_w $cell_pd_l]] pd_hw
    lassign [half_size [device pfet $cell_pu_w $cell_pu_l]] pu_hw
    set p_x0 [expr {$n_x0 + $pd_hw - $pu_hw}]
    set prefix [expr {$dummy ? "dummy_" : ""}]
    set n_devices [list [list ${prefix}pdl $cell_pd_w $cell_pd_l] [list ${prefix}pdr $cell_pd_w $cell_pd_l] \
        [list ${prefix}axr $cell_ax_w $cell_ax_l] [list ${prefix}axl $cell_ax_w $cell_ax_l]]
    set p_devices [list [list ${prefix}pul $cell_pu_w $cell_pu_l] [list ${prefix}pur $cell_pu_w $cell_pu_l]]
    lassign [frame {q vdd rbl} $p_devices $n_devices {vdd q wl} $n_x0 $p_x0] n_rail p_rail n_end p_end
    set top [p_tracks $p_rail {q}]
    set height [expr {$top + 0.2}]
    dict for {net x} $columns {set column($net) $x}
    set column(rbl) [expr {max($n_end, $p_end) + 0.6}]
    set width [expr {$column(rbl) + 0.5}]
    p_rail $p_rail 0 $width
    n_rail $n_rail 0 $width
    foreach net {rbl wl vdd vss} {rect m2 [expr {$column($net) - 0.13}] 0 [expr {$column($net) + 0.13}] $height}
    via1 $column(vdd) $p_rail
    via1 $column(vss) $n_rail

    if {$dummy} {
        foreach inst {pdl pdr axl axr} {tie dummy_$inst $n_rail}
        foreach inst {pul pur} {tie dummy_$inst $p_rail}
        return [list $width $height $column(rbl)]
    }

    connect pdl.a $::track(n.q)
    connect pdl.b $n_rail
    connect pdr.a $n_rail
    connect pdr.b $::track(n.vdd)
    connect axl.a $::track(n.q)
    connect axl.b $::track(n.rbl)
    connect axr.a $::track(n.vdd)
    connect axr.b $::track(n.vdd)
    connect pul.a $::track(p.q)
    connect pul.b $p_rail
    connect pur.a $p_rail
    connect pur.b $p_rail
    connect pdl.g $::track(g.vdd)
    connect pul.g $::track(g.vdd)
    connect pdr.g $::track(g.q)
    connect pur.g $::track(g.q)
    connect axl.g $::track(g.wl)
    connect axr.g $::track(g.wl)

    hwire m1 $::track(n.q) $column(q) [lindex $::term(axl.a) 0]
    hwire m1 $::track(n.vdd) $column(vdd) [lindex $::term(axr.b) 0]
    hwire m1 $::track(n.rbl) $column(rbl) [lindex $::term(axl.b) 0]
    hwire m1 $::track(g.vdd) $column(vdd) [lindex $::term(pul.g) 0]
    hwire m1 $::track(g.q) $column(q) [lindex $::term(pur.g) 0]
    hwire m1 $::track(g.wl) $column(wl) [lindex $::term(axl.g) 0]
    hwire m1 $::track(p.q) $column(q) [lindex $::term(pul.a) 0]
    vwire m2 $column(q) $::track(n.q) $::track(p.q)
    foreach {net track} {rbl n.rbl vdd n.vdd vdd g.vdd wl g.wl q n.q q g.q q p.q} {via1 $column($net) $::track($track)}
    return [list $width $height $column(rbl)]
}

proc mim {w l} {
    set cellname [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    pushstack $cellname
    foreach layer {mimcap metal3 via3} {
        select top cell
        select area $layer
        set ::mim($cellname.$layer) [lmap value [select bbox] {expr {$value / 200.0}}]
    }
    select clear
    popstack
    return $cellname
}

# one switched load: a front gate (nor of TRIM and WE, or an inverter of WE), inverter, switch, keeper and a MIM
proc load_unit {name front front_p front_n inv_p inv_n switch keeper l mim_w mim_l} {
    cellname create $name
    load $name

    set columns {enb 0.5 en 1.1}
    dict for {net x} $columns {set column($net) $x}
    set x0 1.7
    # the switch comes first so that RBL stays short
    lassign [half_size [device pfet $switch $l]] switch_hw
    set p_devices [list [list msw $switch $l]]
    set n_devices [list [list gap [expr {2 * $switch_hw + $::ring_gap}]]]
    if {$front eq "nor"} {
        lappend p_devices [list mpn1 $front_p $l] [list mpn2 $front_p $l]
        lappend n_devices [list mnn1 $front_n $l] [list mnn2 $front_n $l]
        set gate_tracks {en enb we trim}
    } else {
        lappend p_devices [list mpw $front_p $l]
        lappend n_devices [list mnw $front_n $l]
        set gate_tracks {en enb we}
    }
    lappend p_devices [list mpi $inv_p $l] [list mkp $keeper $l]
    lappend n_devices [list mni $inv_n $l]
    lassign [frame {enb en} $p_devices $n_devices $gate_tracks $x0 $x0] n_rail p_rail n_end p_end
    set top [p_tracks $p_rail {n1 x enb en rbl}]

    # the top plate is reached from a metal 3 island on the X track, which must keep 1.34 um from the MIM
    set capacitor [mim $mim_w $mim_l]
    lassign $::mim($capacitor.metal3) m3_x1 m3_y1 m3_x2 m3_y2
    lassign $::mim($capacitor.mimcap) cap_x1 cap_y1 cap_x2 cap_y2
    lassign $::mim($capacitor.via3) v3_x1
    set island_x [expr {max($p_end, $n_end) - 0.5}]
    set mim_x [expr {$island_x + 1.6 - $m3_x1}]
    set mim_y [expr {$::track(p.x) - ($cap_y1 + $cap_y2) / 2}]
    place $capacitor cu $mim_x $mim_y
    set width [expr {$mim_x + $m3_x2 + 0.25}]
    set height [expr {max($top, $mim_y + $m3_y2) + 0.2}]
    set plate_x [expr {$mim_x + ($cap_x1 + $cap_x2) / 2}]
    set plate_y $::track(p.x)
    set bottom_x [expr {$mim_x + ($cap_x2 + $v3_x1) / 2}]

    p_rail $p_rail 0 $width
    n_rail $n_rail 0 $width
    hwire m1 $::track(p.rbl) 0.13 [lindex $::term(msw.a) 0]

    if {$front eq "nor"} {
        connect mpn1.a $p_rail
        connect mpn1.b $::track(p.n1)
        connect mpn2.a $::track(p.n1)
        connect mpn2.b $::track(p.enb)
        connect mnn1.a $::track(n.enb)
        connect mnn1.b $n_rail
        connect mnn2.a $n_rail
        connect mnn2.b $::track(n.enb)
        foreach inst {mpn1 mnn1} {connect $inst.g $::track(g.trim)}
        foreach inst {mpn2 mnn2} {connect $inst.g $::track(g.we)}
        hwire m1 $::track(g.trim) 0.13 [lindex $::term(mpn1.g) 0]
        hwire m1 $::track(g.we) 0.13 [lindex $::term(mpn2.g) 0]
        hwire m1 $::track(p.n1) [lindex $::term(mpn1.b) 0] [lindex $::term(mpn2.a) 0]
        set enb_p mpn2.b
        set enb_n mnn2.b
    } else {
        connect mpw.a $p_rail
        connect mpw.b $::track(p.enb)
        connect mnw.a $n_rail
        connect mnw.b $::track(n.enb)
        foreach inst {mpw mnw} {connect $inst.g $::track(g.we)}
        hwire m1 $::track(g.we) 0.13 [lindex $::term(mpw.g) 0]
        set enb_p mpw.b
        set enb_n mnw.b
    }

    # inverter, switch and keeper
    connect mpi.a $p_rail
    connect mpi.b $::track(p.en)
    connect mni.a $::track(n.en)
    connect mni.b $n_rail
    connect msw.a $::track(p.rbl)
    connect msw.b $::track(p.x)
    connect mkp.a $::track(p.x)
    connect mkp.b $p_rail
    foreach inst {mpi mni msw} {connect $inst.g $::track(g.enb)}
    connect mkp.g $::track(g.en)

    # enable columns
    hwire m1 $::track(p.enb) $column(enb) [lindex $::term($enb_p) 0]
    hwire m1 $::track(n.enb) $column(enb) [lindex $::term($enb_n) 0]
    hwire m1 $::track(g.enb) $column(enb) [lindex $::term(mpi.g) 0]
    hwire m1 $::track(p.en) $column(en) [lindex $::term(mpi.b) 0]
    hwire m1 $::track(n.en) $column(en) [lindex $::term(mni.a) 0]
    hwire m1 $::track(g.en) $column(en) [lindex $::term(mkp.g) 0]
    foreach net {enb en} {
        vwire m2 $column($net) $::track(n.$net) $::track(p.$net)
        foreach side {n g p} {via1 $column($net) $::track($side.$net)}
    }

    # capacitor: bottom plate to VSS from below, top plate to X through the island
    via2 $bottom_x $mim_y
    vwire m2 $bottom_x $mim_y $n_rail
    via1 $bottom_x $n_rail
    hwire m1 $::track(p.x) [lindex $::term(msw.b) 0] $island_x
    via1 $island_x $plate_y
    via2 $island_x $plate_y
    via3 $island_x $plate_y
    rect m3 [expr {$island_x - 0.3}] [expr {$plate_y - 0.25}] [expr {$island_x + 0.3}] [expr {$plate_y + 0.25}]
    hwire m4 $plate_y $island_x $plate_x 0.15

    set ::unit_tracks [list rbl $::track(p.rbl) vdd $p_rail we $::track(g.we) vss $n_rail]
    if {$front eq "nor"} {lappend ::unit_tracks trim $::track(g.trim)}
    return [list $width $height]
}

# replica bitline precharge and trip gate, with no equalizer because Magic gives a device whose drain and source
# are one net the whole diffusion of that net a second time
proc periphery {} {
    global pre_w pre_l trip_n_w trip_p_w trip_l
    cellname create replica_periphery
    load replica_periphery

    set columns {rbl 0.4 preb 1.0 trip 1.6 vdd 2.2 vss 2.8}
    dict for {net x} $columns {set column($net) $x}
    set x0 3.3
    set p_devices [list [list mpbl $pre_w $pre_l] [list mpblb $pre_w $pre_l] \
        [list mpa $trip_p_w $trip_l] [list mpb $trip_p_w $trip_l]]
    set skip 0
    foreach entry [lrange $p_devices 0 1] {
        lassign $entry inst w l
        lassign [half_size [device pfet $w $l]] half_w
        set skip [expr {$skip + 2 * $half_w + $::ring_gap}]
    }
    lassign [half_size [device pfet $trip_p_w $trip_l]] p_hw
    lassign [half_size [device nfet $trip_n_w $trip_l]] n_hw
    set n_x0 [expr {$x0 + $skip + $p_hw - $n_hw}]
    set n_devices [list [list mna $trip_n_w $trip_l] [list mnb $trip_n_w $trip_l]]
    lassign [frame {trip x} $p_devices $n_devices {rbl preb} $n_x0 $x0] n_rail p_rail n_end p_end
    set top [p_tracks $p_rail {rbl trip}]
    set width [expr {max($n_end, $p_end) + 0.4}]
    set height [expr {$top + 0.2}]
    p_rail $p_rail 0 $width
    n_rail $n_rail 0 $width

    # precharge, both devices on RBL
    connect mpbl.a $::track(p.rbl)
    connect mpbl.b $p_rail
    connect mpblb.a $p_rail
    connect mpblb.b $::track(p.rbl)
    foreach inst {mpbl mpblb} {connect $inst.g $::track(g.preb)}

    # trip nand with both inputs on RBL
    connect mpa.a $p_rail
    connect mpa.b $::track(p.trip)
    connect mpb.a $::track(p.trip)
    connect mpb.b $p_rail
    connect mna.a $::track(n.trip)
    connect mna.b $::track(n.x)
    connect mnb.a $::track(n.x)
    connect mnb.b $n_rail
    foreach inst {mpa mpb mna mnb} {connect $inst.g $::track(g.rbl)}

    hwire m1 $::track(p.rbl) $column(rbl) [lindex $::term(mpblb.b) 0]
    hwire m1 $::track(g.rbl) $column(rbl) [lindex $::term(mpb.g) 0]
    hwire m1 $::track(g.preb) $column(preb) [lindex $::term(mpblb.g) 0]
    hwire m1 $::track(p.trip) $column(trip) [lindex $::term(mpb.a) 0]
    hwire m1 $::track(n.trip) $column(trip) [lindex $::term(mna.a) 0]
    hwire m1 $::track(n.x) [lindex $::term(mna.b) 0] [lindex $::term(mnb.a) 0]
    foreach {net track} [list rbl $::track(g.rbl) preb $::track(g.preb) trip $::track(n.trip) vdd $p_rail vss $n_rail] {
        rect m2 [expr {$column($net) - 0.13}] [expr {$track - 0.13}] [expr {$column($net) + 0.13}] $height
    }
    foreach {net track} [list rbl $::track(g.rbl) rbl $::track(p.rbl) preb $::track(g.preb) trip $::track(n.trip) \
            trip $::track(p.trip) vdd $p_rail vss $n_rail] {
        via1 $column($net) $track
    }
    set ::periphery_columns $columns
    return [list $width $height]
}

proc extend {net y x1 x2} {
    switch $net {
        vdd {p_rail $y $x1 $x2}
        vss {n_rail $y $x1 $x2}
        default {hwire m1 $y $x1 $x2}
    }
}

# replica column: dummy-ended column of replica cells, trim units and write bank stacked to its right, precharge and trip below
proc replica_column {} {
    global replica_cells trim_units bank_units
    global unit_front_p_w unit_front_n_w unit_inv_p_w unit_inv_n_w unit_switch_w unit_keeper_w unit_l unit_mim_w unit_mim_l
    global bank_front bank_front_p_w bank_front_n_w bank_inv_p_w bank_inv_n_w bank_switch_w bank_keeper_w bank_l
    global bank_mim_w bank_mim_l

    lassign [replica_bit replica_bit 0] bit_w bit_h bit_rbl
    lassign [replica_bit replica_dummy 1] dummy_w dummy_h
    lassign [load_unit trim_unit nor $unit_front_p_w $unit_front_n_w $unit_inv_p_w $unit_inv_n_w \
        $unit_switch_w $unit_keeper_w $unit_l $unit_mim_w $unit_mim_l] unit_w unit_h
    set trim_tracks $::unit_tracks
    set bank_cell [expr {$bank_front eq "nor" ? "bank_unit" : "write_bank"}]
    lassign [load_unit $bank_cell $bank_front $bank_front_p_w $bank_front_n_w $bank_inv_p_w $bank_inv_n_w \
        $bank_switch_w $bank_keeper_w $bank_l $bank_mim_w $bank_mim_l] bank_w bank_h
    set bank_tracks $::unit_tracks
    lassign [periphery] periphery_w periphery_h
    set periphery_x 3.0

    cellname create replica_column
    load replica_column

    # precharge and trip gate, then the strap band, then the column
    place replica_periphery periphery $periphery_x 0
    set band [expr {$periphery_h + 0.4}]
    set strap(rbl) [expr {$band + 0.6}]
    set strap(vdd) [expr {$band + 1.6}]
    set strap(vss) [expr {$band + 2.6}]
    set y0 [expr {$band + 3.4}]

    set y $y0
    place replica_dummy dummy_bottom 0 $y
    set y [expr {$y + $dummy_h}]
    for {set i 0} {$i < $replica_cells} {incr i} {
        place replica_bit bit$i 0 $y
        set y [expr {$y + $bit_h}]
    }
    place replica_dummy dummy_top 0 $y

    # column buses down into the strap band
    set column(rwl) 0.4
    set column(vdd) 1.0
    set column(vss) 1.6
    set column(rbl) $bit_rbl
    foreach net {rbl rwl vdd vss} {rect m2 [expr {$column($net) - 0.13}] $band [expr {$column($net) + 0.13}] $y0}
    foreach net {rbl vdd vss} {via2 $column($net) $strap($net)}

    # periphery columns up into the strap band
    dict for {net x} $::periphery_columns {
        set x [expr {$periphery_x + $x}]
        set periphery($net) $x
        vwire m2 $x $periphery_h [expr {$net eq "rbl" ? $strap(rbl) : $strap(vss) + 0.3}]
    }
    foreach net {rbl vdd vss} {via2 $periphery($net) $strap($net)}

    # load units stacked, each on one TRIM line or on VSS for the write bank
    set rows {}
    set count 0
    foreach units $trim_units {
        for {set k 0} {$k < $units} {incr k} {lappend rows [list trim_unit trim$count $unit_h $trim_tracks]}
        incr count
    }
    for {set k 0} {$k < $bank_units} {incr k} {lappend rows [list $bank_cell vss $bank_h $bank_tracks]}

    # each load reaches the RBL column of the replica cells on metal 3, which crosses the other buses only, because
    # an RBL bus beside them doubled the wire
    set bus_x [expr {max($bit_w, $dummy_w) + 1.0}]
    foreach net {trim0 trim1 trim2 we vdd vss} {
        set bus($net) $bus_x
        set bus_x [expr {$bus_x + 0.6}]
    }
    set drop_x [expr {$bus(vss) + 0.5}]
    set row_x [expr {$drop_x + 0.5}]
    set y $y0
    set row_number 0
    foreach row $rows {
        lassign $row cellname trim height tracks
        place $cellname load$row_number $row_x $y
        foreach {net offset} $tracks {
            set target [expr {$net eq "trim" ? $trim : $net}]
            set track_y [expr {$y + $offset}]
            if {$net eq "rbl"} {
                hwire m1 $track_y $drop_x [expr {$row_x + 0.3}]
                via1 $drop_x $track_y
                via2 $drop_x $track_y
                via2 $column(rbl) $track_y
                hwire m3 $track_y $column(rbl) $drop_x 0.15
                continue
            }
            extend $net $track_y $bus($target) [expr {$row_x + 0.3}]
            via1 $bus($target) $track_y
            set top($target) $track_y
        }
        set y [expr {$y + $height + 0.4}]
        incr row_number
    }
    foreach net {we vdd vss trim0 trim1 trim2} {vwire m2 $bus($net) [expr {$band + 0.3}] $top($net)}
    foreach net {vdd vss} {via2 $bus($net) $strap($net)}

    # straps
    set bus(rbl) $column(rbl)
    foreach net {rbl vdd vss} {
        set ends [lsort -real [list $column($net) $periphery($net) $bus($net)]]
        hwire m3 $strap($net) [lindex $ends 0] [lindex $ends end] 0.2
    }

    pin RBL m3 $column(rbl) $strap(rbl) 1
    pin RWL m2 $column(rwl) [expr {$band + 0.2}] 2
    pin TRIM0 m2 $bus(trim0) [expr {$band + 0.2}] 3
    pin TRIM1 m2 $bus(trim1) [expr {$band + 0.2}] 4
    pin TRIM2 m2 $bus(trim2) [expr {$band + 0.2}] 5
    pin WE m2 $bus(we) [expr {$band + 0.2}] 6
    pin RBLPREB m2 $periphery(preb) [expr {$strap(vss) + 0.3}] 7
    pin TRIP m2 $periphery(trip) [expr {$strap(vss) + 0.3}] 8
    pin VDD m3 $column(vdd) $strap(vdd) 9
    pin VSS m3 $column(vss) $strap(vss) 10
}

sense_amp
replica_column
foreach top {sense_amp replica_column} {
    load $top
    select top cell
    gds write $out_dir/$top.gds
}
quit -noprompt
