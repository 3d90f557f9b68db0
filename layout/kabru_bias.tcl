# unit devices: generator, w, l
array set unit {
    vref {nfet_01v8 2 2}
    vbn  {nfet_01v8 2 2}
    igm  {pfet_01v8_lvt 4 2}
    vbp  {pfet_01v8_lvt 4 2}
    px   {pfet_01v8_lvt 16 2}
}

# vref array with dummies (X) at its ends
# the order reads the same from both ends, so every group of units shares
# the array's centroid
set vref_order {X P B S P B S V B S O1 P B S O0 P B S O1 P I I P O1 S B P O0 S B P O1 S B V S B P S B P X}
array set vref_drain {
    V vref  B ibleed  S sink  O0 offset0  O1 offset1  P px  I igm
}

# drains of the other arrays in placement order
set igm_order {X sum igm vgate igm sum X}
set vbn_order {X sum copy X}
set vbp_order {X vbp_drain X}
set px_order {X px igm vgate igm px X}
set clamp_order {X clamp_feed tap vclip X}

# single devices: generator, w, l, drain, gate, source, body
array set single {
    M1  {pfet_01v8 0.84 0.5 en_n en vdda vdda}
    M2  {nfet_01v8 0.42 0.5 en_n en vssa vssa}
    M3  {pfet_01v8 0.84 0.5 en_late en_n vdda vdda}
    M4  {nfet_01v8 0.42 0.5 en_late en_n vssa vssa}
    M5  {pfet_01v8 1 1 ref_top en_n vdda vdda}
    M8  {nfet_01v8 0.42 0.5 vref en_n vssa vssa}
    M19 {nfet_01v8_lvt 7 1 px vclip sink vssa}
    M20 {nfet_01v8_lvt 7 1 px vclip sink vssa}
    M35 {nfet_01v8 0.42 0.5 igm trim0 offset0 vssa}
    M36 {nfet_01v8 0.42 0.5 igm trim1 offset1 vssa}
    M41 {pfet_01v8 0.42 0.5 igm en vdda vdda}
    M43 {nfet_01v8 0.42 0.5 sum en vbn vssa}
    M44 {pfet_01v8 0.42 0.5 vbn en vdda vdda}
    M46 {nfet_01v8 1 0.15 vbp_drain en copy vssa}
    M48 {nfet_01v8 0.42 0.5 vbp_drain en vbp vssa}
    M49 {pfet_01v8 0.42 0.5 vbp en_n vbp_drain vring}
    M50 {nfet_01v8 0.42 0.5 vbp en_n vssa vssa}
    M52 {pfet_01v8_lvt 4 2 stack stack vgate vgate}
    M53 {nfet_01v8 1 2 stack stack stack_foot vssa}
    M54 {nfet_01v8 1 0.5 stack_foot en vssa vssa}
    M55 {pfet_01v8 0.42 0.5 vgate en vdda vdda}
    M56 {nfet_01v8 10 10 vssa vgate vssa vssa}
    M58 {pfet_01v8 1 0.5 vring en vdda vdda}
    M59 {nfet_01v8 10 10 vssa vring vssa vssa}
    M60 {nfet_01v8 10 10 vssa vring vssa vssa}
    M61 {nfet_01v8 10 10 vssa vring vssa vssa}
    M75 {pfet_01v8 0.42 0.5 px en vdda vdda}
    M76 {pfet_01v8 5 2 sum clamp_feed vdda vdda}
    M78 {nfet_01v8 1 0.15 div_foot en vssa vssa}
    M80 {pfet_01v8 1 2 clamp_feed clamp_feed vdda vdda}
    M81 {pfet_01v8 0.42 0.5 clamp_feed en vdda vdda}
    M82 {pfet_01v8 1 2 vclamp clamp_feed vdda vdda}
    M83 {nfet_03v3_nvt 4 0.9 vclamp vclamp cmid vssa}
    M84 {nfet_03v3_nvt 4 0.9 cmid vclamp tap vssa}
    M85 {nfet_03v3_nvt 4 0.9 vin vclamp pmid vssa}
    M86 {nfet_03v3_nvt 4 0.9 pmid vclamp vclip vssa}
}

# native follower M57: w of one finger, l, fingers
set follower {10 0.9 4}

# resistor chains: w, l of one segment, segments, nets on the nodes counted
# from the top end, side of the pins
set reference {0.35 380 10 {0 ref_top 10 vref} left}
set divider {0.35 360 9 {0 vring 1 tap 9 div_foot} right}

# start-up capacitor C1: side
set kick 10

# row and channel
set gap 1.4
set track_pitch 0.6
set stub_half 0.14
set resistor_left 1.8

file mkdir build/layout
cd build/layout

# the generated cells live only in memory, so an old top cell must not be reloaded
file delete kabru_bias.mag
load kabru_bias -silent
units microns
box values 0 0 0 0
set pins {}

# drawing
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {name device x0 y0 args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    move to [grid $x0]um [grid $y0]um
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# pins are stub ends that the channel router carries on to their net's m2
# track, down from the row in m1 (m3 for the MIM) and up from the resistor
# chains beside their outer ends, where the row has no pins
proc pin {net x y {layer m1} {way down}} {
    lappend ::pins [list $net [grid $x] $y $layer $way]
}

proc stub {net x y} {
    rect m1 [expr {$x - $::stub_half}] [expr {$y - 0.3}] [expr {$x + $::stub_half}] $y
    pin $net $x [expr {$y - 0.3}]
}

# distances from the well edge that the generators draw, to the diffusion on
# the side without a gate contact (thin oxide), to the diffusion and the gate
# contact on the side with one, and to the middle of the guard ring
set plain_side 0.74

proc contact_side {device} {
    switch -glob $device {
        nfet_03v3* {return 1.29}
        p* {return 1.10}
        default {return 1.05}
    }
}

proc pad_side {device} {
    switch -glob $device {
        nfet_03v3* {return 0.9}
        p* {return 0.665}
        default {return 0.66}
    }
}

proc ring_side {device} {
    if {[string match nfet_03v3* $device]} {return 0.325}
    return 0.265
}

# source or drain strip tied to the guard ring in local interconnect
proc ring_tie {side x0 x1 xc l middle} {
    set inner [expr {$l / 2.0 + 0.06}]
    if {$side < 0} {
        rect li [expr {$x0 + 0.18}] [expr {$middle - 0.1}] [expr {$xc - $inner}] [expr {$middle + 0.1}]
    } else {
        rect li [expr {$xc + $inner}] [expr {$middle - 0.1}] [expr {$x1 - 0.18}] [expr {$middle + 0.1}]
    }
}

# guard ring pin on a tab of local interconnect out of a lower corner
proc ring_pin {net side x0 y0 x1 inset} {
    set y [expr {$y0 + $inset}]
    if {$side < 0} {
        set x [expr {$x0 - 0.35}]
        rect li [expr {$x0 - 0.5}] [expr {$y - 0.085}] [expr {$x0 + $inset}] [expr {$y + 0.085}]
    } else {
        set x [expr {$x1 + 0.35}]
        rect li [expr {$x1 - $inset}] [expr {$y - 0.085}] [expr {$x1 + 0.5}] [expr {$y + 0.085}]
    }
    square mcon $x $y 0.085
    rect m1 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.145}]
    pin $net $x [expr {$y - 0.3}]
}

# single device, gate contact below
# the source and drain stubs step outward past the gate contact, which is wider
# than the gate at l = 0.15
proc single_device {name x} {
    lassign $::single($name) device w l drain gate source body
    set tapped [expr {$source ne $body && $drain ne $body}]
    set x0 [expr {$x + ($tapped ? 0.6 : 0.0)}]
    lassign [place $name $device $x0 0 w $w l $l nf 1 topc 0 botc 1] x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    set bottom [expr {$y0 + [contact_side $device]}]
    set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
    set offset [expr {max($l / 2.0 + 0.13, $pad + 0.15) + $::stub_half}]

    set gate_half [expr {min($::stub_half, $pad)}]
    set y [expr {$y0 + [pad_side $device] + 0.115}]
    rect m1 [expr {$xc - $gate_half}] [expr {$y - 0.3}] [expr {$xc + $gate_half}] $y
    pin $gate $xc [expr {$y - 0.3}]

    set top [expr {$bottom + min(0.3, $w - 0.05)}]
    stub $source [expr {$xc - $offset}] $top
    if {$drain ne $source} {
        stub $drain [expr {$xc + $offset}] $top
    }

    set middle [expr {$bottom + $w / 2.0}]
    if {$source eq $body} {ring_tie -1 $x0 $x1 $xc $l $middle}
    if {$drain eq $body} {ring_tie 1 $x0 $x1 $xc $l $middle}
    if {$tapped} {ring_pin $body -1 $x0 $y0 $x1 [ring_side $device]}
    return $x1
}

# abutted units with shared guard rings and dummies tied to the body
# the gate bar above drops to the channel left of the array
proc unit_array {prefix type drains gate body x} {
    lassign $::unit($type) device w l
    set strip [expr {$l / 2.0 + 0.145}]
    set at [expr {$x + 0.5}]
    set count 0
    foreach drain $drains {
        incr count
        lassign [place $prefix$count $device $at 0 w $w l $l nf 1 topc 1 botc 0] x0 y0 x1 y1
        set at [expr {$x1 - 0.53}]
        set xc [expr {($x0 + $x1) / 2.0}]
        set bottom [expr {$y0 + $::plain_side}]
        set top [expr {$y1 - [contact_side $device]}]
        set pad_top [expr {$y1 - [pad_side $device]}]
        ring_tie -1 $x0 $x1 $xc $l [expr {($bottom + $top) / 2.0}]
        stub $body [expr {$xc - $strip}] [expr {$bottom + 0.3}]
        if {$drain eq "X"} {
            rect m1 [expr {$xc - $strip - 0.115}] [expr {$top - 0.2}] [expr {$xc + $strip + 0.115}] $pad_top
        } else {
            stub $drain [expr {$xc + $strip}] [expr {$bottom + 0.3}]
            rect m1 [expr {$xc - 0.3}] [expr {$pad_top - 0.23}] [expr {$xc + 0.3}] [expr {$y1 + 0.53}]
            set bar_end [expr {$xc + 0.3}]
        }
    }
    set drop [expr {$x + 0.3}]
    rect m1 [expr {$drop - $::stub_half}] [expr {$y1 + 0.25}] $bar_end [expr {$y1 + 0.53}]
    rect m1 [expr {$drop - $::stub_half}] -0.3 [expr {$drop + $::stub_half}] [expr {$y1 + 0.53}]
    pin $gate $drop -0.3
    return $x1
}

# native follower, sources outermost, gate bar above
# its thick-oxide generator puts the diffusion 0.98 um and the gate contacts
# 0.9 um inside the well edge, and the guard ring 0.325 um
proc follower_device {x} {
    lassign $::follower w l fingers
    set pitch [expr {$l + 0.29}]
    lassign [place M57 nfet_03v3_nvt [expr {$x + 0.8}] 0 w $w l $l nf $fingers topc 1 botc 0] x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    set bottom [expr {$y0 + 0.98}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set net [expr {$strip % 2 ? "vdda" : "vring"}]
        stub $net [expr {$xc + ($strip - $fingers / 2.0) * $pitch}] [expr {$bottom + 0.3}]
    }
    set drop [expr {$x + 0.3}]
    set bar_end [expr {$xc + ($fingers - 1) / 2.0 * $pitch + $l / 2.0 - 0.02}]
    rect m1 [expr {$drop - $::stub_half}] [expr {$y1 - 1.13}] $bar_end [expr {$y1 - 0.9}]
    rect m1 [expr {$drop - $::stub_half}] -0.3 [expr {$drop + $::stub_half}] [expr {$y1 - 0.9}]
    pin vgate $drop -0.3
    ring_pin vssa 1 $x0 $y0 $x1 0.325
    return [expr {$x1 + 0.6}]
}

# start-up capacitor
# the top plate (vref) leaves through m4 and via3 on the left, and its m3 keeps
# 1.34 um from the MIM and 1.2 um from the bottom plate (en_late)
proc kick_capacitor {x} {
    lassign [place C1 cap_mim_m3_1 [expr {$x + 2.2}] 0 w $::kick l $::kick] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2.0}]
    set via_x [expr {$x0 - 1.7}]
    rect m4 [expr {$via_x - 0.3}] [expr {$middle - 0.5}] [expr {$x0 + 1.0}] [expr {$middle + 0.5}]
    square via3 $via_x $middle 0.16
    rect m3 [expr {$via_x - 0.21}] -0.3 [expr {$via_x + 0.21}] [expr {$middle + 0.21}]
    pin vref $via_x -0.3 m3
    set plate_x [expr {$x1 - 1.0}]
    rect m3 [expr {$plate_x - 0.21}] -0.3 [expr {$plate_x + 0.21}] [expr {$y0 + 0.5}]
    pin en_late $plate_x -0.3 m3
    return $x1
}

# resistor chain, made at y = 0 and moved below the channel once its depth is known
proc chain_cell {name chain x0} {
    lassign $chain w l segments
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w l $l nx $segments
    select cell $name
    lassign [box values] x0_cell y0_cell x1_cell y1_cell
    if {$y1_cell - $y0_cell > $x1_cell - $x0_cell} {clockwise 90}
    select cell $name
    move to [grid $x0]um 0um
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# pins beside the chain's end on its pin side, the top node nearest, and the
# guard ring's pin on top
proc chain_pins {chain bounds} {
    lassign $chain w l segments nodes side
    lassign $bounds x0 y0 x1 y1
    set sign [expr {$side eq "left" ? -1 : 1}]
    set edge [expr {$side eq "left" ? $x0 : $x1}]
    set pins {}
    set count 0
    foreach {node net} $nodes {
        lappend pins $net [expr {$edge + $sign * (0.6 + 0.8 * $count)}] $node
        incr count
    }
    lappend pins vssa [expr {$edge - $sign * 3.5}] ring
    return $pins
}

# segments run along the row, with end contacts 0.25 um wide from 0.86 to
# 2.965 um inside the well's ends; even nodes sit on the pin side
# a node on the far end comes back over its segment in m2
proc chain {name chain bounds top} {
    lassign $chain w l segments nodes side
    lassign $bounds x0 y0 x1 y1
    select cell $name
    move to [grid $x0]um [grid [expr {$top - ($y1 - $y0)}]]um
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear

    set pitch [expr {$w + 0.48}]
    set yc [expr {($y0 + $y1) / 2.0}]
    set left [list [expr {$x0 + 0.86}] [expr {$x0 + 2.965}]]
    set right [list [expr {$x1 - 2.965}] [expr {$x1 - 0.86}]]
    if {$side eq "left"} {
        set near $left
        set far $right
        set contact [expr {$x0 + 1.9}]
        set far_contact [expr {$x1 - 1.9}]
    } else {
        set near $right
        set far $left
        set contact [expr {$x1 - 1.9}]
        set far_contact [expr {$x0 + 1.9}]
    }
    for {set node 1} {$node < $segments} {incr node} {
        set upper [expr {$yc + (($segments - 1) / 2.0 - $node + 1) * $pitch + 0.125}]
        set lower [expr {$upper - $pitch - 0.25}]
        lassign [expr {$node % 2 ? $far : $near}] end0 end1
        rect m1 $end0 $lower $end1 $upper
    }

    foreach {net x node} [chain_pins $chain $bounds] {
        if {$node eq "ring"} {
            set y [expr {$y1 - 0.265}]
            square mcon $x $y 0.085
            rect m1 [expr {$x - 0.14}] [expr {$y - 0.145}] [expr {$x + 0.14}] [expr {$y + 0.3}]
            pin $net $x [expr {$y + 0.3}] m1 up
            continue
        }
        set segment [expr {max($node - 1, 0)}]
        set y [expr {$yc + (($segments - 1) / 2.0 - $segment) * $pitch}]
        if {$node % 2 == 0} {
            rect m1 [expr {$x - $::stub_half}] [expr {$y - 0.125}] $contact [expr {$y + 0.125}]
            pin $net $x [expr {$y - 0.125}] m1 up
        } else {
            rect m1 [expr {$far_contact - 0.2}] [expr {$y - 0.16}] [expr {$far_contact + 0.2}] [expr {$y + 0.16}]
            square via1 $far_contact $y 0.13
            rect m2 [expr {$far_contact - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            square via1 $x $y 0.13
            rect m1 [expr {$x - $::stub_half}] [expr {$y - 0.2}] [expr {$x + $::stub_half}] $y
            pin $net $x [expr {$y - 0.2}] m1 up
        }
    }
}

# row, left to right
set x [expr {$resistor_left + 4.2}]
foreach name {M1 M2 M3 M4 M5} {
    set x [expr {[single_device $name $x] + $gap}]
}
set x [expr {[kick_capacitor $x] + $gap}]
set x [expr {[single_device M8 $x] + $gap}]

set drains {}
foreach symbol $vref_order {
    lappend drains [expr {$symbol eq "X" ? "X" : $vref_drain($symbol)}]
}
set x [expr {[unit_array ref vref $drains vref vssa $x] + $gap}]
set x [expr {[unit_array clamp vref $clamp_order vref vssa $x] + $gap}]
foreach name {M81 M82 M80 M76 M83 M85 M84 M86 M19 M20 M35 M36} {
    set x [expr {[single_device $name $x] + $gap}]
}
set x [expr {[unit_array injection px $px_order px vdda $x] + $gap}]
set x [expr {[single_device M75 $x] + $gap}]
set x [expr {[unit_array diode vbn $vbn_order vbn vssa $x] + $gap}]
foreach name {M43 M44} {
    set x [expr {[single_device $name $x] + $gap}]
}
set x [expr {[unit_array mirror igm $igm_order igm vdda $x] + $gap}]
foreach name {M41 M46} {
    set x [expr {[single_device $name $x] + $gap}]
}
set x [expr {[unit_array rail vbp $vbp_order vbp vring $x] + $gap}]
foreach name {M49 M48 M50 M52 M53 M54 M55 M56} {
    set x [expr {[single_device $name $x] + $gap}]
}
set x [expr {[follower_device $x] + $gap}]
foreach name {M58 M59 M60 M61 M78} {
    set x [expr {[single_device $name $x] + $gap}]
}

set reference_bounds [chain_cell R1 $reference $resistor_left]
set divider_bounds [chain_cell R11 $divider [expr {[lindex $reference_bounds 2] + $gap}]]
if {$x > [lindex $divider_bounds 2] - 4.0} {
    error "the row ends at x = $x, over the divider's pins"
}

# tracks, packed left to right
foreach {net x node} [concat [chain_pins $reference $reference_bounds] [chain_pins $divider $divider_bounds]] {
    lappend span($net) $x
}
foreach entry $pins {
    lappend span([lindex $entry 0]) [lindex $entry 1]
}
set nets {}
foreach net [array names span] {
    set places [lsort -real $span($net)]
    lappend nets [list $net [lindex $places 0] [lindex $places end]]
}
set ends {}
foreach entry [lsort -real -index 1 $nets] {
    lassign $entry net left right
    set index 0
    while {$index < [llength $ends] && [lindex $ends $index] > $left - 1.0} {incr index}
    if {$index == [llength $ends]} {lappend ends 0}
    lset ends $index $right
    set track($net) [list [expr {-1.0 - $index * $track_pitch}] $left $right]
}
set channel_bottom [expr {-1.0 - ([llength $ends] - 1) * $track_pitch}]

chain R1 $reference $reference_bounds [expr {$channel_bottom - 1.0}]
chain R11 $divider $divider_bounds [expr {$channel_bottom - 1.0}]

# channel
foreach net [lsort [array names track]] {
    lassign $track($net) y left right
    rect m2 [expr {$left - 0.3}] [expr {$y - 0.16}] [expr {$right + 0.3}] [expr {$y + 0.16}]
    box values [grid [expr {$left - 0.3}]] [grid [expr {$y - 0.16}]] [grid $left] [grid [expr {$y + 0.16}]]
    label $net center m2
}
foreach entry $pins {
    lassign $entry net x y layer way
    set track_y [lindex $track($net) 0]
    if {$layer eq "m3"} {
        rect m3 [expr {$x - 0.21}] [expr {$track_y - 0.25}] [expr {$x + 0.21}] $y
        square via2 $x $track_y 0.14
    } elseif {$way eq "down"} {
        rect m1 [expr {$x - $stub_half}] [expr {$track_y - 0.2}] [expr {$x + $stub_half}] $y
        square via1 $x $track_y 0.13
    } else {
        rect m1 [expr {$x - $stub_half}] $y [expr {$x + $stub_half}] [expr {$track_y + 0.2}]
        square via1 $x $track_y 0.13
    }
}

select top cell
puts "kabru_bias [box values]"
save
gds write kabru_bias.gds
quit -noprompt
