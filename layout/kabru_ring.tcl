# device sizes: model, W, L (um)
set sizes {
    pstarve {pfet_01v8_lvt 4    2}
    pswitch {pfet_01v8_lvt 0.96 0.5}
    nswitch {nfet_01v8_lvt 0.96 0.375}
    nstarve {nfet_01v8     2    2}
    load    {pfet_01v8_lvt 4    2}
    input   {nfet_01v8_lvt 0.55 0.375}
    enable  {nfet_01v8     1    0.15}
    sink    {nfet_01v8     2    2}
    dummy6  {pfet_01v8_lvt 1.1  0.5}
    dummy0  {pfet_01v8_lvt 0.6  0.5}
    pcap    {pfet_01v8_lvt 10   12}
    ncap    {nfet_01v8_lvt 10   12}
}

# stage 0 loads from vring through the lone unit to ring0, then the series units back to vring
set load_chain {vring ring0 l0 l1 l2 vring}
set sink_units 3

# contacts on the 4 um units, kept along this much of the diffusion's lower edge (um)
set contact_length {pstarve 1.0 load 1.0}

# Ring node balance (um). Stage 0's two load drains and its ring0 dummy make
# ring0 the heaviest node, so every other output carries a metal2 plate of this
# height over its starving unit, and links run on past their free ends.
set trim_plate 1.48
set extension {ring3 3.6 ring6 4.64}

# The row is the folded order 0 6 1 5 2 4 3 read from the right, so stage 0
# and its extra units sit at the right-hand end and the capacitors at the left.
set order {3 4 2 5 1 6 0}
set pitch 4.0
set unit_pitch 3.2
set track_gap 2.0

# drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

proc area {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via1 with both metals carried 30 nm past it along one axis
proc via1 {x y {axis y}} {
    set dx [expr {$axis eq "x" ? 0.16 : 0.13}]
    set dy [expr {$axis eq "x" ? 0.13 : 0.16}]
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    area m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    area m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via2 {x y} {
    area via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    area m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    area m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# metal1 to metal3
proc stack {x y} {
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    area m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    area via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    area m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    area m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc pin {name index layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# Offsets of a kit MOSFET drawn with nf 1 and no guard ring, from the
# generator's own spacing. Source and drain metal1 strips span the diffusion,
# and gate pads sit above or below it.
proc offset {kind key} {
    global sizes
    lassign [dict get $sizes $kind] model w l
    set half [expr {round($l / 0.01) * 0.005}]
    set gap [expr {[string match p* $model] ? 0.205 : 0.16}]
    switch $key {
        strip { return [expr {$half + 0.145}] }
        strip_inner { return [expr {$half + 0.03}] }
        strip_outer { return [expr {$half + 0.26}] }
        side { return [expr {$half + 0.29}] }
        edge { return [expr {$w / 2.0}] }
        pad { return [expr {$w / 2.0 + $gap + 0.115}] }
        overhang { return [expr {$gap + 0.28}] }
    }
    error "no offset $key"
}

# The generator centres the gate on the 5 nm grid, so an L whose half is off
# the grid (0.375) comes out 5 nm long. One poly edge is pulled in to match the
# schematic.
proc trim_gate {cell l} {
    set half [expr {round($l / 0.01) * 0.005}]
    if {abs(2 * $half - $l) < 0.001} {
        return 0
    }
    load $cell
    box [um [expr {$half - 0.005}]] -20um [um $half] 20um
    erase poly
    load kabru_ring
    return 1
}

# Full-height contact strips put about 0.8 fF of extracted capacitance on
# each drain of a 4 um unit, and ring0 has two such drains. The strips are cut
# back to a stretch at the lower edge, next to the bars that join them.
proc shorten_contacts {cell kind center} {
    global contact_length
    set cut [expr {$center - [offset $kind edge] + [dict get $contact_length $kind]}]
    set reach [expr {[offset $kind strip_outer] + 0.1}]
    load $cell
    box [um -$reach] [um [expr {$cut - 0.1}]] [um $reach] [um [expr {$center + [offset $kind edge] + 0.02}]]
    erase m1
    erase mcon
    erase li

    # metal past the last contacts
    set inner [offset $kind strip_inner]
    set outer [offset $kind strip_outer]
    foreach sign {-1 1} {
        area li [expr {$sign * ($inner + 0.03)}] [expr {$cut - 0.1}] [expr {$sign * ($outer - 0.03)}] $cut
        area m1 [expr {$sign * $inner}] [expr {$cut - 0.1}] [expr {$sign * $outer}] $cut
    }
    load kabru_ring
}

# The generator centres the poly, so a device with a gate pad on one side only
# has its diffusion moved half the pad's overhang away from the pad. The device
# is placed with its diffusion centred on x, y. Each kit cell is generated once,
# because a second call with the same sizes redraws the first cell.
set generated {}
proc device {name kind x y args} {
    global sizes generated contact_length
    lassign [dict get $sizes $kind] model w l
    set shift [expr {round(([offset $kind overhang] - 0.13) / 2 / 0.005) * 0.005}]
    set side [expr {[dict get $args topc] - [dict get $args botc]}]
    set contacts [expr {[dict exists $contact_length $kind] ? [dict get $contact_length $kind] : 0}]
    set key [list $model $w $l $contacts {*}$args]
    if {![dict exists $generated $key]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 {*}$args
        set cell [instance list celldef $name]
        select cell $name
        delete
        set changed [trim_gate $cell $l]
        if {$contacts > 0} {
            shorten_contacts $cell $kind [expr {-$side * $shift}]
            set changed 1
        }

        # an altered kit cell is renamed, so that it cannot clash with the
        # kit's cell of the same name when blocks are merged
        if {$changed} {
            set altered kabru_ring_[string range $cell [string length sky130_fd_pr__] end]
            cellname rename $cell $altered
            set cell $altered
        }
        dict set generated $key $cell
    }
    getcell [dict get $generated $key] child 0 0 parent [um $x] [um [expr {$y + $side * $shift}]]
    identify $name
}

# source or drain strip carried past the diffusion to a bar at height y
proc strip_to {kind x center y} {
    global contact_length
    set bottom [expr {$center - [offset $kind edge]}]
    set top [expr {$center + [offset $kind edge]}]
    if {[dict exists $contact_length $kind]} {
        set top [expr {$bottom + [dict get $contact_length $kind]}]
    }
    area m1 [expr {$x - 0.115}] [expr {min($y, $bottom)}] [expr {$x + 0.115}] [expr {max($y, $top)}]
}

# height at which a via lands on a source or drain strip
proc contact_y {kind center} {
    global contact_length
    if {![dict exists $contact_length $kind]} {
        return $center
    }
    return [expr {$center - [offset $kind edge] + [dict get $contact_length $kind] / 2.0}]
}

# metal2 from a strip down or up to a rail
proc rail_drop {x from rail} {
    global row
    if {$rail eq "vring"} {
        set to [expr {$row(vring_bottom) + 0.15}]
    } else {
        set to [expr {$row(vssa_top) - 0.15}]
    }
    via1 $x $from
    via1 $x $to
    area m2 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $to
}

# starved inverter, with its input on the left and its output on the right for side +1
proc stage {index column side in_track out_track trim} {
    global row

    set strip_pstarve [offset pstarve strip]
    set strip_pswitch [offset pswitch strip]
    set strip_nswitch [offset nswitch strip]
    set strip_nstarve [offset nstarve strip]

    device pstarve$index pstarve $column $row(pstarve) topc 1 botc 0
    device pswitch$index pswitch $column $row(pswitch) topc 0 botc 1
    device nswitch$index nswitch $column $row(nswitch) topc 1 botc 0
    device nstarve$index nstarve $column $row(nstarve) topc 0 botc 1

    # supplies and bias gates
    rail_drop [expr {$column + $side * $strip_pstarve}] [contact_y pstarve $row(pstarve)] vring
    rail_drop [expr {$column + $side * $strip_nstarve}] $row(nstarve) vssa
    stack $column $row(vbp)
    stack $column $row(vbn)

    # links between the series devices
    set bar $row(pbar)
    strip_to pstarve [expr {$column - $side * $strip_pstarve}] $row(pstarve) $bar
    strip_to pswitch [expr {$column - $side * $strip_pswitch}] $row(pswitch) [expr {$bar + 0.26}]
    area m1 [expr {$column - $side * ($strip_pstarve + 0.115)}] $bar [expr {$column - $side * ($strip_pswitch - 0.115)}] [expr {$bar + 0.26}]
    set bar $row(nbar)
    strip_to nstarve [expr {$column - $side * $strip_nstarve}] $row(nstarve) [expr {$bar + 0.26}]
    strip_to nswitch [expr {$column - $side * $strip_nswitch}] $row(nswitch) $bar
    area m1 [expr {$column - $side * ($strip_nstarve + 0.115)}] $bar [expr {$column - $side * ($strip_nswitch - 0.115)}] [expr {$bar + 0.26}]

    # input through the channel to both switch gates
    set low [expr {$row(nswitch) + [offset nswitch pad]}]
    set high [expr {$row(pswitch) - [offset pswitch pad]}]
    area m1 [expr {$column - $side * 0.23}] $low [expr {$column + $side * 0.07}] $high
    stack [expr {$column - $side * 0.35}] $in_track

    # output riser on both drains
    set out [expr {$column + $side * 0.435}]
    via1 $out $row(pswitch)
    via1 $out $row(nswitch)
    area m2 [expr {$out - 0.14}] [expr {$row(nswitch) - 0.16}] [expr {$out + 0.14}] [expr {$row(pswitch) + 0.16}]
    via2 $out $out_track

    # trim plate: vring metal1 over the starving unit, the output's metal2 on top
    set bottom [expr {$row(pstarve) - [offset pstarve edge]}]
    set top [expr {$row(pstarve) + [offset pstarve edge] + 0.05}]
    set reach [expr {[offset pstarve strip_inner] - 0.14}]
    area m1 [expr {$column - $reach}] $bottom [expr {$column + $reach}] $top
    area m1 [expr {$column + $side * $reach}] [expr {$bottom + 0.2}] \
        [expr {$column + $side * [offset pstarve strip_inner]}] [expr {$bottom + 0.8}]
    if {$trim > 0} {
        set reach [expr {$strip_pstarve - 0.13 - 0.14}]
        area m2 [expr {$out - 0.14}] $row(pswitch) [expr {$out + 0.14}] $bottom
        area m2 [expr {$column - $reach}] $bottom [expr {$column + $reach}] [expr {$bottom + $trim}]
    }
}

# Stage 0 is the active-load common source with its enable switch, sinks and
# dummy gates. It returns the ring0 riser's x and the position of the en pad.
proc stage0 {column in_track out_track} {
    global row unit_pitch load_chain sink_units

    # loads: unit k sits between nets k and k + 1 of the chain
    set strip_load [offset load strip]
    set count [expr {[llength $load_chain] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$column + $k * $unit_pitch}]
        device load$k load $x $row(pstarve) topc 1 botc 0
        stack $x $row(vbp)
    }
    set first [expr {$column - $strip_load}]
    set last [expr {$column + ($count - 1) * $unit_pitch + $strip_load}]
    rail_drop $first [contact_y load $row(pstarve)] vring
    rail_drop $last [contact_y load $row(pstarve)] vring
    set bar [expr {$row(pbar) + 0.1}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set left [expr {$column + $k * $unit_pitch + $strip_load}]
        set right [expr {$left + $unit_pitch - 2 * $strip_load}]
        strip_to load $left $row(pstarve) $bar
        strip_to load $right $row(pstarve) $bar
        area m1 [expr {$left - 0.115}] $bar [expr {$right + 0.115}] [expr {$bar + 0.32}]
    }

    # ring0 riser from the bar between the first two units
    set out [expr {$column + $unit_pitch / 2.0 - 0.1}]
    via1 $out [expr {$bar + 0.16}]
    via2 $out $out_track

    # ring6 dummy in the input column, held at vring through the first unit's source
    set strip_dummy6 [offset dummy6 strip]
    device dummy6 dummy6 $column $row(pswitch) topc 0 botc 1
    set tie $row(pbar)
    strip_to dummy6 [expr {$column - $strip_dummy6}] $row(pswitch) [expr {$tie + 0.26}]
    strip_to dummy6 [expr {$column + $strip_dummy6}] $row(pswitch) [expr {$tie + 0.26}]
    strip_to load $first $row(pstarve) $tie
    area m1 [expr {$first - 0.115}] $tie [expr {$column + $strip_dummy6 + 0.115}] [expr {$tie + 0.26}]

    # ring0 dummy under the bar, gate onto the riser, tied to the ring6 dummy
    set strip_dummy0 [offset dummy0 strip]
    device dummy0 dummy0 $out $row(pswitch) topc 0 botc 1
    set tie [expr {$row(pbar) - 0.32}]
    strip_to dummy0 [expr {$out - $strip_dummy0}] $row(pswitch) [expr {$tie + 0.26}]
    strip_to dummy0 [expr {$out + $strip_dummy0}] $row(pswitch) [expr {$tie + 0.26}]
    area m1 [expr {$column + $strip_dummy6 - 0.115}] $tie [expr {$out + $strip_dummy0 + 0.115}] [expr {$tie + 0.26}]
    via1 $out [expr {$row(pswitch) - [offset dummy0 pad]}]

    # input device with its drain under the riser
    set strip_input [offset input strip]
    set input_x [expr {$out - 0.435}]
    device input input $input_x $row(nswitch) topc 1 botc 0
    via1 $out $row(nswitch)
    area m2 [expr {$out - 0.14}] [expr {$row(nswitch) - 0.16}] [expr {$out + 0.14}] [expr {$bar + 0.32}]

    # ring6 to the input gate and the dummy gate, joined at the track's height
    set low [expr {$row(nswitch) + [offset input pad]}]
    set high [expr {$row(pswitch) - [offset dummy6 pad]}]
    area m1 [expr {$input_x - 0.17}] [expr {$low - 0.005}] [expr {$input_x + 0.07}] [expr {$in_track + 0.13}]
    area m1 [expr {$column - 0.51}] [expr {$in_track - 0.13}] [expr {$input_x + 0.07}] [expr {$in_track + 0.13}]
    area m1 [expr {$column - 0.23}] [expr {$in_track - 0.13}] [expr {$column + 0.07}] $high
    stack [expr {$column - 0.35}] $in_track

    # enable switch under the input device, its gate pad clear of the vbn bus
    set strip_enable [offset enable strip]
    set enable_x [expr {$input_x - $strip_input + $strip_enable}]
    set enable_y [expr {$row(nstarve) + 0.4}]
    device enable enable $enable_x $enable_y topc 0 botc 1
    area m1 [expr {$input_x - $strip_input - 0.115}] [expr {$enable_y + [offset enable edge]}] \
        [expr {$input_x - $strip_input + 0.115}] [expr {$row(nswitch) - [offset input edge]}]
    set en_y [expr {$enable_y - [offset enable pad]}]
    stack $enable_x $en_y

    # sinks: even units drain on the left, odd units on the right
    set strip_sink [offset sink strip]
    set f0_bar [expr {$row(nbar) - 0.15}]
    set f0 [expr {$enable_x + $strip_enable}]
    strip_to enable $f0 $enable_y [expr {$f0_bar + 0.26}]
    set reach $f0
    set start [expr {$enable_x + [offset enable side] + 0.66 + [offset sink side]}]
    for {set k 0} {$k < $sink_units} {incr k} {
        set x [expr {$start + $k * $unit_pitch}]
        device sink$k sink $x $row(nstarve) topc 0 botc 1
        stack $x $row(vbn)
        set sign [expr {$k % 2 == 0 ? -1 : 1}]
        strip_to sink [expr {$x + $sign * $strip_sink}] $row(nstarve) [expr {$f0_bar + 0.26}]
        rail_drop [expr {$x - $sign * $strip_sink}] $row(nstarve) vssa
        set reach [expr {max($reach, $x + $sign * $strip_sink)}]
    }
    area m1 [expr {$f0 - 0.115}] $f0_bar [expr {$reach + 0.115}] [expr {$f0_bar + 0.26}]

    return [list $out $enable_x $en_y]
}

# ring link ends: the driver's riser and the next stage's input stack
proc in_x {index} {
    global column
    set side [expr {$index >= 4 || $index == 0 ? 1 : -1}]
    return [expr {[dict get $column $index] - $side * 0.35}]
}

proc out_x {index} {
    global column ring0_x
    if {$index == 0} {
        return $ring0_x
    }
    set side [expr {$index >= 4 ? 1 : -1}]
    return [expr {[dict get $column $index] + $side * 0.435}]
}

# row heights from the vssa rail up, each device row on its bus or its bar
set row(vssa_bottom) 0
set row(vssa_top) 0.8
set row(vbn) 1.325
set row(nstarve) [expr {$row(vbn) + [offset nstarve pad]}]
set row(nbar) [expr {$row(nstarve) + [offset nstarve edge] + 0.3}]
set row(nswitch) [expr {$row(nbar) + 0.42 + [offset nswitch edge]}]
set row(track_b) [expr {$row(nswitch) + [offset nswitch edge] + 1.02}]
set row(track_a) [expr {$row(track_b) + $track_gap}]
set row(well) [expr {($row(track_a) + $row(track_b)) / 2.0}]
set row(pswitch) [expr {$row(track_a) + 0.62 + [offset pswitch pad]}]
set row(pbar) [expr {$row(pswitch) + max([offset pswitch edge] + 0.2, [offset dummy6 edge] + 0.13)}]
set row(pstarve) [expr {$row(pbar) + 0.4 + [offset pstarve edge]}]
set row(vbp) [expr {$row(pstarve) + [offset pstarve pad]}]
set row(vring_bottom) [expr {$row(vbp) + 0.48}]
set row(vring_top) [expr {$row(vring_bottom) + 0.8}]
set row(top) [expr {$row(vring_top) + 0.2}]

# cells go to a folder of their own, which starts empty
file delete -force build/layout/kabru_ring
file mkdir build/layout/kabru_ring
cd build/layout/kabru_ring
load kabru_ring -silent

# capacitors at the left edge, the p one's well clear of stage 3's n devices, then the columns
set well_edge 0.5
set left 0
set ncap_x [expr {$left + 0.6 + [offset ncap side]}]
set pcap_x [expr {$ncap_x + [offset ncap side] + 0.34 + 0.2 + $well_edge + [offset pcap side]}]
set first [expr {$pcap_x + [offset pcap side] + $well_edge + 0.34 + 0.2 + [offset nstarve side]}]
set column {}
for {set k 0} {$k < 7} {incr k} {
    dict set column [lindex $order $k] [expr {$first + $k * $pitch}]
}
set x0 [dict get $column 0]
set right [expr {$x0 + ([llength $load_chain] - 2) * $unit_pitch + [offset load side] + 0.6}]

# stages 1 to 3 drive leftward on track A, stages 4 to 6 rightward on track B
foreach index {1 2 3 4 5 6} {
    set side [expr {$index >= 4 ? 1 : -1}]
    set in_track [expr {$index <= 3 ? $row(track_a) : $row(track_b)}]
    set out_track [expr {$index <= 2 ? $row(track_a) : $row(track_b)}]
    stage $index [dict get $column $index] $side $in_track $out_track $trim_plate
}
lassign [stage0 $x0 $row(track_b) $row(track_a)] ring0_x en_x en_y

# MOS capacitors
set y [expr {$row(vbp) - [offset pcap pad]}]
device pcap pcap $pcap_x $y topc 1 botc 0
stack $pcap_x $row(vbp)
foreach sign {-1 1} {
    rail_drop [expr {$pcap_x + $sign * [offset pcap strip]}] $y vring
}
set y [expr {$row(vbn) + [offset ncap pad]}]
device ncap ncap $ncap_x $y topc 0 botc 1
stack $ncap_x $row(vbn)
foreach sign {-1 1} {
    rail_drop [expr {$ncap_x + $sign * [offset ncap strip]}] $y vssa
}

# ring links, each extension grown at the end that is outermost on its track
set segments {}
for {set k 0} {$k < 7} {incr k} {
    set track [expr {$k <= 2 ? $row(track_a) : $row(track_b)}]
    set ends [lsort -real [list [out_x $k] [in_x [expr {($k + 1) % 7}]]]]
    dict set segments ring$k [list $track {*}$ends]
}
dict for {net segment} $segments {
    lassign $segment track low high
    set lowest $low
    set highest $high
    dict for {other span} $segments {
        if {[lindex $span 0] == $track} {
            set lowest [expr {min($lowest, [lindex $span 1])}]
            set highest [expr {max($highest, [lindex $span 2])}]
        }
    }
    if {[dict exists $extension $net]} {
        set grow [dict get $extension $net]
        if {$low == $lowest} {
            set low [expr {$low - $grow}]
        } elseif {$high == $highest} {
            set high [expr {$high + $grow}]
        } else {
            error "$net has no free end to grow"
        }
    }
    area m3 [expr {$low - 0.165}] [expr {$track - 0.17}] [expr {$high + 0.165}] [expr {$track + 0.17}]
    dict set segments $net [list $track $low $high]
}

# buses
area m3 $left [expr {$row(vbp) - 0.17}] $right [expr {$row(vbp) + 0.17}]
area m3 $left [expr {$row(vbn) - 0.17}] $right [expr {$row(vbn) + 0.17}]
area m3 [expr {$en_x - 0.3}] [expr {$en_y - 0.17}] $right [expr {$en_y + 0.17}]

# rails with their substrate and well taps
proc tap_rail {left right bottom top implant contact} {
    area m1 $left $bottom $right $top
    set base [expr {($bottom + $top) / 2.0}]
    area $implant [expr {$left + 0.3}] [expr {$base - 0.205}] [expr {$right - 0.3}] [expr {$base + 0.205}]
    area $contact [expr {$left + 0.42}] [expr {$base - 0.085}] [expr {$right - 0.42}] [expr {$base + 0.085}]
    area li [expr {$left + 0.3}] [expr {$base - 0.17}] [expr {$right - 0.3}] [expr {$base + 0.17}]
    area mcon [expr {$left + 0.5}] [expr {$base - 0.085}] [expr {$right - 0.5}] [expr {$base + 0.085}]
}
tap_rail $left $right $row(vssa_bottom) $row(vssa_top) psd psc
tap_rail $left $right $row(vring_bottom) $row(vring_top) nsd nsc
set base [expr {($row(vring_bottom) + $row(vring_top)) / 2.0}]

# one well for every p device, tapped under the vring rail
set well_left [expr {$pcap_x - [offset pcap side] - $well_edge}]
area nwell $left [expr {$row(vring_bottom) - 0.2}] $right $row(top)
area nwell $well_left $row(well) $right $row(top)
area nwell $well_left [expr {$row(vbp) - [offset pcap pad] - [offset pcap edge] - $well_edge}] \
    [expr {$pcap_x + [offset pcap side] + $well_edge}] $row(top)

# ports in the schematic's order
pin vring 1 metal1 [expr {$left + 0.4}] $base
pin vssa 2 metal1 [expr {$left + 0.4}] [expr {($row(vssa_bottom) + $row(vssa_top)) / 2.0}]
pin en 3 metal3 [expr {$right - 0.3}] $en_y
pin vbp 4 metal3 [expr {$left + 0.3}] $row(vbp)
pin vbn 5 metal3 [expr {$left + 0.3}] $row(vbn)
for {set k 0} {$k < 7} {incr k} {
    lassign [dict get $segments ring$k] track low high
    pin ring$k [expr {6 + $k}] metal3 [expr {($low + $high) / 2.0}] $track
}

# magic's empty start-up cell is dropped, or writeall tries to save it
cellname delete (UNNAMED)
select top cell
writeall force
gds write ../kabru_ring.gds
quit -noprompt
