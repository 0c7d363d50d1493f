drc off
load ring

# band bank, bit 0 to bit 2
set units {1 2 4}
set switch_width {2 4 8}
set unit_length 4.32
set unit_pitch [expr {$unit_length + 1.6}]
set resistor_length 1.2

# rows and tracks
set stage_w 18.5
set p_top 9.31
set n_bottom 10.81
set n_top 20.07
set cap_y 29.5
set bottom_tracks {band0_vreg_below -2.7 band1_vreg_below -3.5 band2_vreg_below -4.3 en_vreg_below -5.1}
set top_tracks {band0_vreg 22.8 band1_vreg 23.6 band2_vreg 24.4 en_vreg 25.2 enb 26.0}
set input_top 27.2

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc box_at {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# via with its metals, the lower one (and via1's upper one) overhanging along dir only
proc via {layer x y {dir y}} {
    lassign [dict get {
        via1 {0.26 metal1 0.03 metal2 0.03 1}
        via2 {0.28 metal2 0.045 metal3 0.025 0}
        via3 {0.32 metal3 0.03 metal4 0.005 0}
    } $layer] size lower lower_grow upper upper_grow upper_along
    set along [expr {$size + 2 * $lower_grow}]
    if {$dir eq "x"} { box_at $lower $x $y $along $size } else { box_at $lower $x $y $size $along }
    set along [expr {$size + 2 * $upper_grow}]
    if {!$upper_along} {
        box_at $upper $x $y $along $along
    } elseif {$dir eq "x"} {
        box_at $upper $x $y $along $size
    } else {
        box_at $upper $x $y $size $along
    }
    box_at $layer $x $y $size $size
}

# vias from metal(first) up to metal(last + 1), with room on metal3 for its area rule
proc stack {x y last {first 1}} {
    for {set level $first} {$level <= $last} {incr level} {
        via via$level $x $y
    }
    if {$first <= 2 && $last >= 3} { box_at metal3 $x $y 0.8 0.33 }
}

# via1 on a gate contact, widened to meet the metal1 area rule
proc gate_via {x y} {
    box_at metal1 $x $y 0.4 0.26
    via via1 $x $y x
}

proc pin {name layer x y index} {
    box [um $x] [um $y] [um [expr {$x + 0.3}]] [um [expr {$y + 0.3}]]
    label $name c $layer
    port make $index
}

proc track {name} {
    foreach {key y} [concat $::bottom_tracks $::top_tracks] {
        if {$key eq $name} { return $y }
    }
    error "no track $name"
}

# metal2 from a point up or down to a metal3 track
proc to_track {name x y} {
    set track_y [track $name]
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $track_y) - 0.13}] [expr {$x + 0.13}] [expr {max($y, $track_y) + 0.13}]
    via via2 $x $track_y
}

# kit device with its lower left corner at x y
proc device {type name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name guard 1 full_metal 0 glc 0 grc 0 {*}$args
}

# nmos in the upper row, bottom on n_bottom, gate contact on top
proc nmos_up {type name cx w l} {
    device $type $name [expr {$cx - 0.79}] $::n_bottom w $w l $l nf 1 topc 1 botc 0 viagt 100
    set top [expr {$::n_bottom + $w + 1.26}]
    rect metal1 [expr {$cx - 0.79}] $top [expr {$cx + 0.79}] $::n_top
    return [list [expr {$::n_bottom + 0.475}] [expr {$::n_bottom + 0.475 + $w}]]
}

# pmos in the lower row, top on p_top, gate contact below
proc pmos_down {type name cx w l} {
    set bottom [expr {$::p_top - $w - 1.31}]
    device $type $name [expr {$cx - 0.89}] $bottom w $w l $l nf 1 topc 0 botc 1 viagb 100
    rect metal1 [expr {$cx - 0.89}] 0 [expr {$cx + 0.89}] $bottom
    return [list [expr {$::p_top - 0.475 - $w}] [expr {$::p_top - 0.475}]]
}

# source stripe to the tied guard ring, around the right side of the device
proc source_to_ring {cx half offset y edge} {
    set x [expr {$cx + $half - 0.14}]
    rect metal1 [expr {$cx + $offset - 0.115}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal1 $x [expr {min($y, $edge)}] [expr {$x + 0.25}] [expr {max($y, $edge)}]
}

# inverter pair across the gap, gates joined in the gap
proc inverter {name cx p_width n_width n_length {n_lvt 0}} {
    set p_bottom [expr {$::p_top - $p_width - 1.31}]
    device pfet_01v8_lvt p$name [expr {$cx - 0.89}] $p_bottom w $p_width l 0.35 nf 1 topc 1 botc 0 viagb 100
    rect metal1 [expr {$cx - 0.89}] 0 [expr {$cx + 0.89}] $p_bottom
    set n_type [expr {$n_lvt ? "nfet_01v8_lvt" : "nfet_01v8"}]
    set n_half [expr {$n_length > 0.2 ? 0.865 : 0.79}]
    set n_offset [expr {$n_length > 0.2 ? 0.295 : 0.22}]
    set n_top_edge [expr {$::n_bottom + $n_width + 1.26}]
    device $n_type n$name [expr {$cx - $n_half}] $::n_bottom w $n_width l $n_length nf 1 topc 0 botc 1 viagt 100
    rect metal1 [expr {$cx - $n_half}] $n_top_edge [expr {$cx + $n_half}] $::n_top

    set p_stripe [list [expr {$::p_top - 0.835 - $p_width}] [expr {$::p_top - 0.835}]]
    set n_stripe [list [expr {$::n_bottom + 0.785}] [expr {$::n_bottom + 0.785 + $n_width}]]
    source_to_ring $cx 0.89 0.32 [expr {[lindex $p_stripe 0] + $p_width / 2.0}] $p_bottom
    source_to_ring $cx $n_half $n_offset [expr {[lindex $n_stripe 0] + $n_width / 2.0}] $n_top_edge

    rect metal1 [expr {$cx - 0.155}] [expr {$::p_top - 0.63}] [expr {$cx + 0.155}] [expr {$::n_bottom + 0.625}]
    set p_drain [expr {[lindex $p_stripe 1] - 0.2}]
    set n_drain [expr {[lindex $n_stripe 0] + 0.2}]
    via via1 [expr {$cx - 0.32}] $p_drain
    via via1 [expr {$cx - $n_offset}] $n_drain
    rect metal2 [expr {$cx - 0.45}] $p_drain [expr {$cx - 0.09}] $n_drain
    return [list $p_drain $n_drain]
}

# gate input of an inverter, from the gap
proc gate_in {cx y} {
    rect metal1 [expr {$cx - 0.155}] [expr {$y - 0.2}] [expr {$cx + 0.65}] [expr {$y + 0.2}]
    via via1 [expr {$cx + 0.48}] $y
}

set gap_trunk [expr {$p_top + 0.45}]
set gap_return [expr {$p_top + 1.1}]

for {set stage 0} {$stage < 3} {incr stage} {
    set number [expr {$stage + 1}]
    set x0 [expr {$stage * $stage_w}]

    # inverter: tail, nmos and pmos
    # generated guard rings stay 0.5 um apart, because abutted rings overlap their contacts between subcells
    device nfet_01v8 ME$number $x0 [expr {$n_bottom + 4.07}] w 2 l 0.15 nf 12 viagt 100
    device nfet_01v8_lvt MN$number [expr {$x0 + 3.84}] $n_bottom w 2 l 0.15 nf 4
    device pfet_01v8_lvt MP$number [expr {$x0 + 0.64}] [expr {$p_top - 3.31}] w 2 l 0.35 nf 8 topc 1 botc 0 viagb 100
    rect metal1 $x0 [expr {$n_bottom + 7.64}] [expr {$x0 + 6.9}] $n_top
    rect metal1 [expr {$x0 + 0.64}] 0 [expr {$x0 + 6.9}] [expr {$p_top - 3.31}]

    set me_stripe [expr {$n_bottom + 4.07 + 0.785}]
    set mn_stripe [expr {$n_bottom + 0.785}]
    set mp_stripe [expr {$p_top - 2.835}]

    # gate strips and their joins
    rect metal1 [expr {$x0 + 0.1}] [expr {$me_stripe + 2.16}] [expr {$x0 + 6.235}] [expr {$me_stripe + 2.39}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$me_stripe - 0.39}] [expr {$x0 + 5.755}] [expr {$me_stripe - 0.16}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$me_stripe - 0.39}] [expr {$x0 + 0.27}] [expr {$me_stripe + 2.39}]
    rect metal1 [expr {$x0 + 3.6}] [expr {$mn_stripe + 2.16}] [expr {$x0 + 6.235}] [expr {$mn_stripe + 2.39}]
    rect metal1 [expr {$x0 + 3.6}] [expr {$mn_stripe - 0.39}] [expr {$x0 + 5.755}] [expr {$mn_stripe - 0.16}]
    rect metal1 [expr {$x0 + 1.375}] [expr {$mp_stripe + 2.205}] [expr {$x0 + 6.165}] [expr {$mp_stripe + 2.435}]
    rect metal1 [expr {$x0 + 3.6}] [expr {$mp_stripe + 2.205}] [expr {$x0 + 3.77}] [expr {$mn_stripe + 2.39}]
    if {$stage > 0} { via via1 [expr {$x0 + 3.685}] $gap_trunk }

    # tail: drains with the nmos sources, sources to vss
    for {set k 0} {$k <= 12} {incr k} {
        set x [expr {$x0 + 0.57 + 0.48 * $k}]
        if {$k % 2 == 0} { via via1 $x [expr {$me_stripe + 0.45}] } else { via via1 $x [expr {$me_stripe + 1.55}] }
    }
    rect metal2 [expr {$x0 + 0.44}] [expr {$me_stripe + 0.32}] [expr {$x0 + 6.46}] [expr {$me_stripe + 0.58}]
    rect metal2 [expr {$x0 + 0.92}] [expr {$me_stripe + 1.42}] [expr {$x0 + 5.98}] [expr {$n_top + 1.4}]
    foreach x {1.2 2.4 3.6 4.8 5.8} { via via1 [expr {$x0 + $x}] [expr {$n_top + 1.0}] }
    via via1 [expr {$x0 + 0.185}] [expr {$me_stripe + 1.2}]
    to_track en_vreg [expr {$x0 + 0.185}] [expr {$me_stripe + 1.2}]

    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$x0 + 4.41 + 0.48 * $k}]
        if {$k % 2 == 0} { via via1 $x [expr {$mn_stripe + 0.45}] } else { via via1 $x [expr {$mn_stripe + 1.55}] }
    }
    rect metal2 [expr {$x0 + 4.76}] [expr {$mn_stripe + 1.42}] [expr {$x0 + 5.98}] [expr {$me_stripe + 0.58}]

    # pmos: drains with the nmos drains, sources to vreg
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$x0 + 1.21 + 0.64 * $k}]
        if {$k % 2 == 0} { via via1 $x [expr {$mp_stripe + 1.55}] } else { via via1 $x [expr {$mp_stripe + 0.45}] }
    }
    rect metal2 [expr {$x0 + 1.08}] [expr {$mp_stripe + 1.42}] [expr {$x0 + 6.46}] [expr {$mp_stripe + 1.68}]
    rect metal2 [expr {$x0 + 1.72}] -1.4 [expr {$x0 + 5.82}] [expr {$mp_stripe + 0.58}]
    foreach x {2.0 3.0 4.0 5.0} { via via1 [expr {$x0 + $x}] -1.0 }

    # d: pmos and nmos drains to the far end of the series resistor, which keeps n short
    rect metal2 [expr {$x0 + 6.2}] [expr {$mp_stripe + 1.42}] [expr {$x0 + 6.46}] [expr {$mn_stripe + 0.58}]
    rect metal2 [expr {$x0 + 4.28}] [expr {$mn_stripe + 0.32}] [expr {$x0 + 7.3}] [expr {$mn_stripe + 0.58}]
    rect metal2 [expr {$x0 + 7.0}] [expr {$mn_stripe + 0.32}] [expr {$x0 + 7.3}] [expr {$n_bottom + $resistor_length + 3.77}]
    rect metal2 [expr {$x0 + 7.0}] [expr {$n_bottom + $resistor_length + 3.51}] [expr {$x0 + 8.295}] [expr {$n_bottom + $resistor_length + 3.77}]

    set resistor_top [expr {$n_bottom + $resistor_length + 5.29}]
    device res_high_po_0p69 RS$number [expr {$x0 + 7.4}] $n_bottom w 0.69 l $resistor_length viagt 100
    rect metal1 [expr {$x0 + 7.4}] $resistor_top [expr {$x0 + 9.22}] $n_top
    via via1 [expr {$x0 + 8.165}] [expr {$resistor_top - 1.65}]
    via via1 [expr {$x0 + 8.465}] [expr {$n_bottom + 0.8}]

    # band switches to vss above the gap, keepers to n below it
    set trunk_end [expr {$stage < 2 ? ($stage_w + 3.815) : 17.2}]
    rect metal2 [expr {$x0 + 8.335}] [expr {$gap_trunk - 0.15}] [expr {$x0 + 8.595}] [expr {$n_bottom + 0.96}]
    rect metal2 [expr {$x0 + 8.335}] [expr {$gap_trunk - 0.15}] [expr {$x0 + $trunk_end}] [expr {$gap_trunk + 0.15}]
    for {set bit 0} {$bit < 3} {incr bit} {
        set cx [expr {$x0 + 10.51 + 2.3 * $bit}]
        set w [lindex $switch_width $bit]
        lassign [nmos_up nfet_01v8 MS$number$bit $cx $w 0.15] n_low n_high
        lassign [pmos_down pfet_01v8_lvt MT$number$bit $cx 0.42 0.35] p_low p_high

        # keeper to the trunk, switch source out to the left side of its ring
        rect metal1 [expr {$cx - 0.435}] [expr {$p_high - 0.1}] [expr {$cx - 0.205}] [expr {$gap_trunk + 0.13}]
        via via1 [expr {$cx - 0.32}] $gap_trunk
        set y [expr {$n_low + $w / 2.0}]
        rect metal1 [expr {$cx - 0.9}] [expr {$y - 0.15}] [expr {$cx - 0.3}] [expr {$y + 0.15}]
        rect metal1 [expr {$cx - 0.9}] [expr {$y - 0.15}] [expr {$cx - 0.65}] [expr {$n_high + 0.785}]

        gate_via $cx [expr {$n_high + 0.275}]
        to_track band${bit}_vreg $cx [expr {$n_high + 0.275}]
        gate_via $cx [expr {$p_low - 0.275}]
        to_track band${bit}_vreg_below $cx [expr {$p_low - 0.275}]

        # plate node across the gap on metal3, clear of n, then up to the bank on metal4
        set x [expr {$cx + 0.27}]
        stack $x [expr {$p_low + 0.21}] 2
        stack $x [expr {$n_low + $w / 2.0}] 3
        rect metal3 [expr {$x - 0.2}] [expr {$p_low + 0.01}] [expr {$x + 0.2}] [expr {$n_low + $w / 2.0 + 0.2}]
        set switch_x($bit) $x
        set switch_y($bit) [expr {$n_low + $w / 2.0}]
    }

    # bank: one array per bit, bit 2 straight above its switch, lower plates on n
    set riser_x [expr {$x0 + 11.66}]
    rect metal2 [expr {$x0 + 2.0}] [expr {$cap_y - 2.85}] [expr {$x0 + 14.5}] [expr {$cap_y - 2.55}]
    rect metal2 [expr {$riser_x - 0.13}] [expr {$gap_trunk - 0.15}] [expr {$riser_x + 0.13}] [expr {$cap_y - 2.55}]
    for {set bit 0} {$bit < 3} {incr bit} {
        set count [lindex $units $bit]
        set cap_x [expr {$x0 + 4.05 + 6.0 * $bit}]
        set top [expr {$cap_y + ($count - 1) * $unit_pitch}]
        box [um [expr {$cap_x - 2.43}]] [um [expr {$top - 1.7}]] [um [expr {$cap_x - 2.43}]] [um [expr {$top - 1.7}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$number$bit w 3 l $unit_length nx 1 ny $count tconnect 1 bconnect 1
        rect metal4 [expr {$cap_x - 0.99}] [expr {$cap_y - 2.3}] [expr {$cap_x - 0.47}] [expr {$cap_y - 1.2}]
        rect metal3 [expr {$cap_x - 2.0}] [expr {$cap_y - 2.9}] [expr {$cap_x - 1.6}] [expr {$cap_y - 1.6}]
        via via2 [expr {$cap_x - 1.8}] [expr {$cap_y - 2.7}]

        set x $switch_x($bit)
        set jog [lindex {23.0 24.5 0} $bit]
        if {$bit == 2} {
            rect metal4 [expr {$x - 0.2}] $switch_y($bit) [expr {$x + 0.2}] [expr {$cap_y - 2.2}]
        } else {
            rect metal4 [expr {$x - 0.2}] $switch_y($bit) [expr {$x + 0.2}] [expr {$jog + 0.2}]
            rect metal4 [expr {$cap_x - 0.99}] [expr {$jog - 0.2}] [expr {$x + 0.2}] [expr {$jog + 0.2}]
            rect metal4 [expr {$cap_x - 0.99}] [expr {$jog - 0.2}] [expr {$cap_x - 0.47}] [expr {$cap_y - 2.2}]
        }
    }
}

# n1 pull-up while stopped, between stages 1 and 2
set cx [expr {$stage_w - 1.11}]
lassign [pmos_down pfet_01v8_lvt MPE $cx 0.5 0.35] p_low p_high
rect metal1 [expr {$cx - 0.435}] [expr {$p_high - 0.1}] [expr {$cx - 0.205}] [expr {$gap_trunk + 0.13}]
via via1 [expr {$cx - 0.32}] $gap_trunk
source_to_ring $cx 0.89 0.32 [expr {$p_low + 0.25}] [expr {$p_low - 0.835}]
gate_via $cx [expr {$p_low - 0.275}]
to_track en_vreg_below $cx [expr {$p_low - 0.275}]

# n2 pull-down while stopped, between stages 2 and 3
set cx [expr {2 * $stage_w - 1.31}]
lassign [nmos_up nfet_01v8 MND $cx 0.42 0.15] n_low n_high
rect metal1 [expr {$cx - 0.335}] [expr {$gap_trunk - 0.13}] [expr {$cx - 0.105}] [expr {$n_low + 0.1}]
via via1 [expr {$cx - 0.22}] $gap_trunk
source_to_ring $cx 0.79 0.22 [expr {$n_low + 0.21}] [expr {$n_high + 0.785}]
gate_via $cx [expr {$n_high + 0.275}]
to_track enb $cx [expr {$n_high + 0.275}]

# n3 back to stage 1 and on to the output buffer
set misc_x [expr {3 * $stage_w}]
set buffer1 [expr {$misc_x + 1.5}]
rect metal4 [expr {3.685 - 0.15}] [expr {$gap_return - 0.15}] [expr {2 * $stage_w + 8.6}] [expr {$gap_return + 0.15}]
stack 3.685 $gap_return 3
stack [expr {2 * $stage_w + 8.465}] $gap_return 3 2
rect metal4 [expr {2 * $stage_w + 16.75}] [expr {$gap_return - 0.15}] [expr {$buffer1 + 0.63}] [expr {$gap_return + 0.15}]
rect metal2 [expr {2 * $stage_w + 16.75}] [expr {$gap_trunk - 0.15}] [expr {2 * $stage_w + 17.05}] [expr {$gap_return + 0.15}]
stack [expr {2 * $stage_w + 16.9}] $gap_return 3 2

# output buffer
inverter B1 $buffer1 6 3 0.3 1
gate_in $buffer1 $gap_return
stack [expr {$buffer1 + 0.48}] $gap_return 3 2
set buffer2 [expr {$buffer1 + 2.6}]
inverter B2 $buffer2 8 4 0.15 1
gate_in $buffer2 $gap_trunk
via via2 [expr {$buffer1 - 0.27}] $gap_trunk
via via2 [expr {$buffer2 + 0.48}] $gap_trunk
rect metal3 [expr {$buffer1 - 0.47}] [expr {$gap_trunk - 0.15}] [expr {$buffer2 + 0.68}] [expr {$gap_trunk + 0.15}]

# logic inputs, each inverted on vreg and inverted again for the nmos gates
proc logic_inverter {name cx input} {
    lassign [inverter $name $cx 0.42 0.42 0.15] p_drain n_drain
    gate_in $cx $::gap_trunk
    rect metal2 [expr {$cx + 0.35}] [expr {$::gap_trunk - 0.13}] [expr {$cx + 1.3}] [expr {$::gap_trunk + 0.13}]
    rect metal2 [expr {$cx + 1.04}] [expr {$::gap_trunk - 0.13}] [expr {$cx + 1.3}] $::input_top
    rect metal2 [expr {$cx + 1.02}] [expr {$::input_top - 0.4}] [expr {$cx + 1.32}] $::input_top
    pin $input metal2 [expr {$cx + 1.02}] [expr {$::input_top - 0.35}] [dict get {band0 2 band1 3 band2 4 en 5} $input]
    return [list $p_drain $n_drain]
}

proc vreg_inverter {name cx p_width n_width} {
    lassign [inverter $name $cx $p_width $n_width 0.15] p_drain n_drain
    gate_in $cx $::gap_trunk
    rect metal2 [expr {$cx + 0.35}] [expr {$::gap_trunk - 0.13}] [expr {$cx + 1.3}] [expr {$::gap_trunk + 0.13}]
    return [list $p_drain $n_drain]
}

# band bits: the complement reaches the second inverter on metal3, whose output feeds both band tracks
for {set bit 0} {$bit < 3} {incr bit} {
    set cx [expr {$buffer2 + 5.2 * $bit + 2.6}]
    logic_inverter I$bit $cx band$bit
    set second [expr {$cx + 2.6}]
    lassign [vreg_inverter V$bit $second 0.42 0.42] p_drain n_drain
    via via2 [expr {$cx - 0.27}] $gap_trunk
    via via2 [expr {$second + 1.1}] $gap_trunk
    rect metal3 [expr {$cx - 0.47}] [expr {$gap_trunk - 0.2}] [expr {$second + 1.3}] [expr {$gap_trunk + 0.2}]
    to_track band${bit}_vreg [expr {$second - 0.27}] $n_drain
    to_track band${bit}_vreg_below [expr {$second - 0.27}] $p_drain
}

# enable inverters, the second one sized for the tail gates
set cx [expr {$buffer2 + 5.2 * 3 + 2.6}]
lassign [logic_inverter I $cx en] p_drain n_drain
to_track enb [expr {$cx - 0.27}] $n_drain
set cx [expr {$cx + 2.6}]
lassign [vreg_inverter VE $cx 4 1] p_drain n_drain
to_track enb [expr {$cx + 1.17}] $gap_trunk
to_track en_vreg [expr {$cx - 0.27}] $n_drain

set cx [expr {$cx + 2.6}]
lassign [nmos_up nfet_01v8 MPD $cx 1 0.15] n_low n_high
rect metal1 [expr {$cx - 0.335}] [expr {$gap_trunk - 0.13}] [expr {$cx - 0.105}] [expr {$n_low + 0.1}]
via via1 [expr {$cx - 0.22}] $gap_trunk
rect metal2 [expr {$cx - 0.35}] -1.4 [expr {$cx - 0.09}] [expr {$gap_trunk + 0.13}]
via via1 [expr {$cx - 0.22}] -1.0
source_to_ring $cx 0.79 0.22 [expr {$n_low + 0.5}] [expr {$n_high + 0.785}]
gate_via $cx [expr {$n_high + 0.275}]
to_track enb $cx [expr {$n_high + 0.275}]

# en_vreg reaches the pull-up below the rows
set en_x [expr {$cx + 1.6}]
rect metal2 [expr {$en_x - 0.13}] [expr {[track en_vreg_below] - 0.13}] [expr {$en_x + 0.13}] [expr {[track en_vreg] + 0.13}]
via via2 $en_x [track en_vreg_below]
via via2 $en_x [track en_vreg]

# rails, tracks and wells
set right_edge [expr {$en_x + 0.6}]
rect metal1 -0.5 -2.0 $right_edge 0
rect metal1 -0.5 $n_top $right_edge [expr {$n_top + 2.0}]
rect nwell -0.5 -0.3 $right_edge [expr {$p_top + 0.265}]
foreach {name y} [concat $bottom_tracks $top_tracks] {
    rect metal3 -0.5 [expr {$y - 0.2}] $right_edge [expr {$y + 0.2}]
}

# remaining ports, the logic inputs being pinned over their first inverters
pin vreg metal1 0 -1.2 1
pin out metal2 [expr {$buffer2 - 0.42}] [expr {$gap_trunk - 0.15}] 6
pin vss metal1 0 [expr {$n_top + 0.8}] 7

select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write ring.gds
quit -noprompt
