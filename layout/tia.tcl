# Magic generator for the TIA layout: every size comes from designs/tia/params.tcl.

# PARAMETERS
# TIA_PARAMS and TIA_GDS point the generator at another parameter set. TIA_EXTRACT names a folder
# where the sizer wants the layout's C-only extraction, made in this session.
set params_file designs/tia/params.tcl
set gds_file build/layout/tia.gds
set extract_folder ""
if {[info exists env(TIA_PARAMS)]} {
    set params_file $env(TIA_PARAMS)
}
if {[info exists env(TIA_GDS)]} {
    set gds_file $env(TIA_GDS)
}
if {[info exists env(TIA_EXTRACT)]} {
    set extract_folder $env(TIA_EXTRACT)
}

namespace eval params {}
namespace eval params [list source $params_file]
set instances $params::instances

proc par {name key} {
    dict get [dict get $::instances $name] $key
}

# Finger width: Magic draws w per finger, params.tcl gives the total over ng.
proc finger_width {name} {
    expr {double([par $name w]) / [par $name ng]}
}

# Wire widths follow from the tails' widths. We take 60 uA per um of tail
# width, above the 35 uA per um of M7 at tt, times the 1.35 spread to
# ff, 85 C, and allow 1 mA per um of width on Metal1 to Metal5.
set tail_current_per_um 0.081
set metal_current_per_um 1.0

proc tail_current {name} {
    expr {$::tail_current_per_um * [par $name w]}
}

# The width is rounded up to the grid, never below what the current needs.
# We draw no slits, which Metal1 to Metal5 need over 30 um, so a wire over
# 29 um is refused: vias grow some wires by 0.12 um.
proc current_width {current {layers 1} {minimum 0.6}} {
    set width [expr {max($minimum, $current / ($layers * $::metal_current_per_um))}]
    set width [expr {ceil($width * 200.0 - 1e-6) / 200.0}]
    if {$width > 29.0} {
        error "a wire for [format %.1f $current] mA on $layers metal layer(s) would be $width um wide, and the generator draws no slits, which are needed over 30 um"
    }
    return $width
}

# GEOMETRY HELPERS
# Half-grid values always round up, with a margin for floating-point error,
# so that both edges of a shape move alike and a width of whole grid steps
# survives any offset. Rounding each edge to the nearest point can narrow a
# 0.16 um tap contact to 0.155 um, and Magic then writes no cut in it.
proc on_grid {value} {
    expr {floor($value * 200.0 + 0.5 + 1e-6) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    if {$xa == $xb || $ya == $yb} {
        return
    }
    box values $xa $ya $xb $yb
    paint $layer
}

# A via array between metal n and metal n+1 over the given area, with both
# metals grown 0.06 um around it for the enclosure rules.
proc via {n x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    if {$xb - $xa < 0.199 || $yb - $ya < 0.199} {
        error "via$n area too small at $xa $ya $xb $yb"
    }
    set upper [expr {$n + 1}]
    rect m$n [expr {$xa - 0.06}] [expr {$ya - 0.06}] [expr {$xb + 0.06}] [expr {$yb + 0.06}]
    rect m$upper [expr {$xa - 0.06}] [expr {$ya - 0.06}] [expr {$xb + 0.06}] [expr {$yb + 0.06}]
    rect via$n $xa $ya $xb $yb
}

# Contacted tap strip: psd or nsd diffusion 0.3 um wide, contacts, Metal1.
proc tap_strip {diffusion contact x1 y1 x2 y2 {metal 0.5}} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    if {$xb - $xa >= $yb - $ya} {
        set c [expr {($ya + $yb) / 2.0}]
        rect $diffusion $xa [expr {$c - 0.15}] $xb [expr {$c + 0.15}]
        rect m1 [expr {$xa - 0.1}] [expr {$c - $metal / 2.0}] [expr {$xb + 0.1}] [expr {$c + $metal / 2.0}]
        rect $contact [expr {$xa + 0.07}] [expr {$c - 0.08}] [expr {$xb - 0.07}] [expr {$c + 0.08}]
    } else {
        set c [expr {($xa + $xb) / 2.0}]
        rect $diffusion [expr {$c - 0.15}] $ya [expr {$c + 0.15}] $yb
        rect m1 [expr {$c - $metal / 2.0}] [expr {$ya - 0.1}] [expr {$c + $metal / 2.0}] [expr {$yb + 0.1}]
        rect $contact [expr {$c - 0.08}] [expr {$ya + 0.07}] [expr {$c + 0.08}] [expr {$yb - 0.07}]
    }
}

# Closed tap ring whose strips are centred on the given rectangle.
proc tap_ring {diffusion contact x1 y1 x2 y2 {metal 0.5}} {
    tap_strip $diffusion $contact $x1 $y1 $x2 $y1 $metal
    tap_strip $diffusion $contact $x1 $y2 $x2 $y2 $metal
    tap_strip $diffusion $contact $x1 $y1 $x1 $y2 $metal
    tap_strip $diffusion $contact $x2 $y1 $x2 $y2 $metal
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# KIT CELLS
# Magic names a generated cell by a short hash of its parameters and draws a
# second parameter set whose hash collides into the same cell, so two device
# sizes end up overlaid in every instance of both. Each new transistor and
# resistor cell is therefore renamed after its own parameters at once, and a
# device with the same parameters later places that cell again. CB, the one
# capacitor, is drawn directly.
set kit_cells [dict create]

proc kit_cell {instance device args} {
    global kit_cells
    set name $device
    foreach key {w l nf} {
        if {[dict exists $args $key]} {
            append name _$key[string map {. p} [format %g [dict get $args $key]]]
        }
    }
    if {[dict exists $kit_cells $name]} {
        select cell [getcell $name]
        identify $instance
    } else {
        magic::gencell sg13g2::$device $instance {*}$args
        cellname rename [instance list celldef $instance] $name
        dict set kit_cells $name 1
    }
}

# The selected cell's box must be the one the drawing assumes.
proc placed_or_fail {name want} {
    set got [box values]
    foreach a $got b $want {
        if {abs($a - $b) > 0.006} {
            error "$name: placed at $got, expected $want"
        }
    }
}

# DEVICE UNITS
# A unit is one kit device placed with its diffusion's lower-left corner (or,
# flipped, upper-left corner) at x y. Its local coordinate v runs from the
# diffusion edge towards the gate contacts, so a flipped unit has its gate
# below and its drain and source bars above. Gate contacts are on one side
# only, so the drains (Metal2) and the sources (Metal1) leave on the other.
set unit_gap 0.6
set bar_gap 0.6

proc unit {name model wf l nf x y side} {
    if {$wf < 0.3} {
        error "$name: finger width $wf um is below the 0.3 um this generator draws"
    }
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.30}]
    if {$model eq "sg13_lv_pmos"} {
        set u0 -0.31
        set u1 [expr {$width + 0.31}]
        set v0 -0.31
    } else {
        set u0 0.0
        set u1 $width
        set v0 -0.18
    }
    set v1 [expr {$wf + 0.37}]
    set llx [on_grid [expr {$x + $u0}]]
    if {$side > 0} {
        set lly [on_grid [expr {$y + $v0}]]
    } else {
        set lly [on_grid [expr {$y - $v1}]]
    }
    box values $llx $lly $llx $lly
    kit_cell $name $model w $wf l $l nf $nf m 1 \
        topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 100 \
        doports 0 guard 0
    select cell $name
    if {$side < 0} {
        upsidedown
        select cell $name
    }
    placed_or_fail $name [list $llx $lly [on_grid [expr {$x + $u1}]] [on_grid [expr {$lly + $v1 - $v0}]]]
    select clear
    return [dict create name $name model $model wf $wf l $l nf $nf \
        x $x y $y side $side pitch $pitch width $width]
}

proc unit_get {u key} {
    dict get $u $key
}

proc column {u k} {
    expr {[dict get $u x] + 0.15 + $k * [dict get $u pitch]}
}

proc unit_y {u v} {
    expr {[dict get $u y] + [dict get $u side] * $v}
}

proc unit_rect {u layer x1 v1 x2 v2} {
    rect $layer $x1 [unit_y $u $v1] $x2 [unit_y $u $v2]
}

proc unit_via {u n x1 v1 x2 v2} {
    via $n $x1 [unit_y $u $v1] $x2 [unit_y $u $v2]
}

proc unit_left {u} {
    dict get $u x
}

proc unit_right {u} {
    expr {[dict get $u x] + [dict get $u width]}
}

proc unit_centre {u} {
    expr {[dict get $u x] + [dict get $u width] / 2.0}
}

# Gate bar: Metal1 over the kit's gate contacts and a Metal2 bar above them.
# Returns the Metal2 bar's y range.
proc gate_bar {u} {
    set wf [dict get $u wf]
    set x [dict get $u x]
    set w [dict get $u width]
    unit_rect $u m1 [expr {$x + 0.15}] [expr {$wf + 0.14}] [expr {$x + $w - 0.15}] [expr {$wf + 0.57}]
    unit_via $u 1 [expr {$x + 0.21}] [expr {$wf + 0.31}] [expr {$x + $w - 0.21}] [expr {$wf + 0.51}]
    return [lsort -real [list [unit_y $u [expr {$wf + 0.25}]] [unit_y $u [expr {$wf + 0.57}]]]]
}

# Drain bar on Metal2, next to the diffusion. Returns its y range.
proc drain_bar {u width} {
    set x [dict get $u x]
    set w [dict get $u width]
    set v1 -0.25
    set v0 [expr {-0.25 - $width}]
    for {set k 0} {$k <= [dict get $u nf]} {incr k 2} {
        set c [column $u $k]
        unit_rect $u m2 [expr {$c - 0.1}] $v0 [expr {$c + 0.1}] 0.3
    }
    unit_rect $u m2 [expr {$x + 0.05}] $v0 [expr {$x + $w - 0.05}] $v1
    return [lsort -real [list [unit_y $u $v0] [unit_y $u $v1]]]
}

# Source strips on Metal1 from the diffusion to local v (across the drain bar).
proc source_strips {u v} {
    for {set k 1} {$k <= [dict get $u nf]} {incr k 2} {
        set c [column $u $k]
        unit_rect $u m1 [expr {$c - 0.15}] $v [expr {$c + 0.15}] 0.3
    }
}

# Source bar on Metal1 and Metal2 beyond the drain bar. Returns its y range.
proc source_bar {u drain_width width} {
    set x [dict get $u x]
    set w [dict get $u width]
    set v1 [expr {-0.25 - $drain_width - $::bar_gap}]
    set v0 [expr {$v1 - $width}]
    source_strips $u $v1
    metal12_bar $x [unit_y $u $v0] [expr {$x + $w}] [unit_y $u $v1]
    return [lsort -real [list [unit_y $u $v0] [unit_y $u $v1]]]
}

proc source_bar_v {drain_width} {
    expr {-0.25 - $drain_width - $::bar_gap}
}

# Metal1 and Metal2 together, strapped by a row of Via1.
proc metal12_bar {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    rect m1 $xa $ya $xb $yb
    rect m2 $xa $ya $xb $yb
    via 1 [expr {$xa + 0.06}] [expr {$ya + 0.06}] [expr {$xb - 0.06}] [expr {$yb - 0.06}]
}

# A device of params.tcl as one unit.
proc device {name x y side} {
    unit $name [par $name model] [finger_width $name] [par $name l] [par $name ng] $x $y $side
}

proc device_width {name {nf {}}} {
    if {$nf eq {}} {
        set nf [par $name ng]
    }
    expr {$nf * ([par $name l] + 0.38) + 0.30}
}

proc resistor {name x y} {
    set w [par $name w]
    set l [par $name l]
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    kit_cell $name rppd w $w l $l m 1 nx 1 bar 0 guard 0 doports 0
    set length [expr {$l + 0.86}]
    select cell $name
    placed_or_fail $name [list [on_grid $x] [on_grid $y] [on_grid [expr {$x + $w}]] [on_grid [expr {$y + $length}]]]
    select clear
    return [dict create name $name x $x y $y w $w length $length]
}

# Metal2 over a resistor head: bottom (end 0) or top (end 1), at least 0.6 um
# wide so that pads on narrow resistors keep the minimum metal area.
# Returns x1 y1 x2 y2.
proc resistor_head {r end} {
    set x [dict get $r x]
    set y [dict get $r y]
    set w [dict get $r w]
    set half [expr {max($w - 0.14, 0.6) / 2.0}]
    set c [expr {$x + $w / 2.0}]
    if {$end == 0} {
        set box [list [expr {$c - $half}] [expr {$y + 0.005}] [expr {$c + $half}] [expr {$y + 0.375}]]
    } else {
        set top [expr {$y + [dict get $r length]}]
        set box [list [expr {$c - $half}] [expr {$top - 0.375}] [expr {$c + $half}] [expr {$top - 0.005}]]
    }
    rect m2 {*}$box
    return $box
}

# Via2 onto a resistor head from a Metal3 wire coming from below or above.
proc resistor_via2 {r end} {
    lassign [resistor_head $r $end] x1 y1 x2 y2
    via 2 [expr {$x1 + 0.06}] [expr {$y1 + 0.075}] [expr {$x2 - 0.06}] [expr {$y2 - 0.075}]
    return [list $x1 $y1 $x2 $y2]
}

# A via array across a horizontal band (a bar or a bus), 0.1 um inside it.
proc band_via {n x1 x2 band} {
    via $n $x1 [expr {[lindex $band 0] + 0.1}] $x2 [expr {[lindex $band 1] - 0.1}]
}

proc vwire {layer xc width y1 y2} {
    rect $layer [expr {$xc - $width / 2.0}] $y1 [expr {$xc + $width / 2.0}] $y2
}

# Gap between two via areas whose metal the vias grow by 0.06 um each. Wires
# over 5 um wide need 0.6 um of metal between them (M3.f and the like), so
# their areas stand 0.72 um apart instead of 0.6 um.
proc wire_gap {args} {
    if {[tcl::mathfunc::max {*}$args] + 0.12 > 5.0} {
        return 0.72
    }
    return 0.6
}

proc clear_or_fail {what a1 a2 b1 b2 space} {
    if {$a2 + $space > $b1 && $b2 + $space > $a1} {
        error "$what: ranges $a1..$a2 and $b1..$b2 are closer than $space um"
    }
}

# BUILD
proc main {} {
    global unit_gap bar_gap gds_file
    crashbackups stop
    drc off
    cellname create tia
    load tia
    box values 0 0 0 0

    # CHECKS
    foreach key {model w l ng} {
        if {[par M1 $key] ne [par M2 $key]} {
            error "M1 and M2 differ in $key; the common-centroid pair needs equal devices"
        }
    }
    set ng_pair [par M1 ng]
    if {$ng_pair % 2 != 0 || $ng_pair < 8} {
        error "M1 and M2 need an even finger count of at least 8 for ABBA and BAAB rows, not $ng_pair"
    }
    foreach name {RL1P RL1N RL2P RL2N RFP RFN RB} {
        if {[par $name b] != 0 || [par $name m] != 1} {
            error "$name: the generator draws straight resistors (b 0) with m 1"
        }
    }
    if {[par CB m] != 1} {
        error "CB: the generator draws one capacitor (m 1)"
    }

    # CURRENTS AND WIRE WIDTHS

    set i_tail1 [tail_current M7]
    set i_tail2 [tail_current M8]
    set i_tail3 [tail_current M9]
    set i_bias [tail_current MB]
    set i_supply [expr {$i_tail1 + $i_tail2 + $i_tail3 + $i_bias}]
    set i_x [expr {($i_tail1 + $i_tail3) / 2.0}]
    set i_y [expr {$i_tail2 / 2.0}]

    set w_rail [current_width $i_supply 2 2.0]
    set w_tail1_bar [current_width [expr {$i_tail1 / 2.0}] 2]
    set w_tail1_strap [current_width $i_tail1 1 1.0]
    set w_tail2 [current_width $i_tail2]
    set w_tail3 [current_width $i_tail3]
    set w_x [current_width $i_x]
    set w_y [current_width $i_y]
    set w_bus 0.4
    set bus_space 1.0
    set w_vertical 0.4

    # VSS RAIL
    set y_rail_vss0 0.0
    set y_rail_vss1 $w_rail

    # TAIL ROW
    # Sources of the tails run into the VSS rail; drains on Metal2 above it.
    set wd_tail 0.6
    foreach name {M7 M8 M9} {
        set wd_tail [expr {max($wd_tail, [current_width [expr {[tail_current $name] / 2.0}]])}]
    }
    set y_tail [expr {$y_rail_vss1 + $bar_gap + $wd_tail + 0.25}]
    set v_tail_source [source_bar_v $wd_tail]

    set gap_tail 1.0
    set w7 [device_width M7]
    set w8 [device_width M8]
    set w9 [device_width M9]
    set x7 [expr {-$w7 / 2.0}]
    set x8 [expr {$x7 - $gap_tail - $w8}]
    set x9 [expr {$x7 + $w7 + $gap_tail}]
    # Keep the TAIL2 riser of M8 (Metal5) clear of the TAIL1 strap (Metal5).
    set x8_riser [expr {$x8 + $w8 / 2.0}]
    set w_tail2_riser [current_width $i_tail2 1 0.6]
    set overlap [expr {($x8_riser + $w_tail2_riser / 2.0 + 0.6) - (-$w_tail1_strap / 2.0)}]
    if {$overlap > 0} {
        set x8 [expr {$x8 - $overlap}]
        set x8_riser [expr {$x8 + $w8 / 2.0}]
    }

    set tails {}
    foreach {name x} [list M7 $x7 M8 $x8 M9 $x9] {
        set u [device $name $x $y_tail 1]
        dict set tails $name [dict create unit $u gate [gate_bar $u] drain [drain_bar $u $wd_tail]]
        source_strips $u $v_tail_source
    }
    set y_tail_top 0.0
    foreach name {M7 M8 M9 MB MDN MIN1 MIN2} {
        set y_tail_top [expr {max($y_tail_top, $y_tail + [finger_width $name] + 0.57)}]
    }

    # CHANNEL A
    # VBN on Metal3 over the tail gates, TAIL3 and TAIL2 on Metal4, then the
    # p-tap strip that is also the bottom side of the input pair's guard ring.
    set y_vbn0 [expr {$y_tail_top + 0.6}]
    set y_vbn1 [expr {$y_vbn0 + 0.6}]
    set y_tail3_0 $y_vbn0
    set y_tail3_1 [expr {$y_tail3_0 + $w_tail3}]
    set y_tail2_0 [expr {$y_tail3_1 + 0.6}]
    set y_tail2_1 [expr {$y_tail2_0 + $w_tail2}]
    set y_tap [expr {max($y_vbn1, $y_tail2_1) + 0.75}]

    # Drain and source bars of the middle row, which stands on the p-tap strip.
    set wd_mid [expr {max([current_width [expr {$i_tail2 / 2.0}]], [current_width [expr {$i_tail3 / 2.0}]])}]
    set ws_mid [expr {max([current_width [expr {$i_tail2 / 2.0}] 2], [current_width [expr {$i_tail3 / 2.0}] 2])}]
    set y_mid_bar0 [expr {$y_tap + 0.25 + 0.45}]

    # INPUT PAIR
    # Row 1 (upper) is ABBA with A = M1, row 2 (lower, flipped) is BAAB. A
    # ng of 4k+2 puts k+1 fingers per unit in row 1 and k in row 2; the rows stay
    # symmetric about x = 0 and the centroids still coincide.
    if {$ng_pair % 4 == 0} {
        set nf_row1 [expr {$ng_pair / 4}]
        set nf_row2 $nf_row1
    } else {
        set nf_row1 [expr {($ng_pair + 2) / 4}]
        set nf_row2 [expr {($ng_pair - 2) / 4}]
    }
    set wf_pair [finger_width M1]
    set l_pair [par M1 l]
    set wd_pair [expr {max(0.6, $w_x)}]
    set w_dummy [device_width M1 1]
    set w_row1 [expr {2 * $w_dummy + 4 * [device_width M1 $nf_row1] + 5 * $unit_gap}]
    set w_row2 [expr {2 * $w_dummy + 4 * [device_width M1 $nf_row2] + 5 * $unit_gap}]
    set w_row [expr {max($w_row1, $w_row2)}]

    # x of the input verticals (INP left, INN right) and of the ring's centre line
    set x_inp1 [expr {-$w_row / 2.0 - 0.5}]
    set x_inp0 [expr {$x_inp1 - $w_vertical}]
    set x_inn0 [expr {-$x_inp1}]
    set x_inn1 [expr {-$x_inp0}]
    set x_ring_left [expr {$x_inp0 - 0.75}]
    set x_ring_right [expr {-$x_ring_left}]

    # y from the ring's bottom side upwards
    set y_bus_inp_bottom0 [expr {$y_tap + 0.75}]
    set y_bus_inp_bottom1 [expr {$y_bus_inp_bottom0 + $w_bus}]
    set y_bus_inn_bottom0 [expr {$y_bus_inp_bottom1 + $bus_space}]
    set y_bus_inn_bottom1 [expr {$y_bus_inn_bottom0 + $w_bus}]
    # Row 2 rises when the middle row's source bars are tall, so that XN stays
    # 0.6 um above them and the Metal4 jogs down from them to TAIL2 and TAIL3
    # pass under it.
    set y_row2 [expr {max($y_bus_inn_bottom1 + 0.4 + $wf_pair + 0.57, $y_mid_bar0 + $ws_mid + 0.6 - 0.25)}]
    set y_row1 [expr {$y_row2 + 2 * (0.25 + $wd_pair + $bar_gap) + $w_tail1_bar}]
    set y_bus_inp_top0 [expr {$y_row1 + $wf_pair + 0.57 + 0.4}]
    set y_bus_inp_top1 [expr {$y_bus_inp_top0 + $w_bus}]
    set y_bus_inn_top0 [expr {$y_bus_inp_top1 + $bus_space}]
    set y_bus_inn_top1 [expr {$y_bus_inn_top0 + $w_bus}]
    set y_ring_top [expr {$y_bus_inn_top1 + 0.75}]

    set pair {}
    foreach row {1 2} pattern {{D A B B A D} {D B A A B D}} {
        set nf [set nf_row$row]
        set y [set y_row$row]
        set side [expr {$row == 1 ? 1 : -1}]
        set x [expr {-[set w_row$row] / 2.0}]
        set position 0
        foreach kind $pattern {
            if {$kind eq "D"} {
                set name "MDUMMY${row}_$position"
                set u [unit $name sg13_lv_nmos $wf_pair $l_pair 1 $x $y $side]
            } else {
                set device [expr {$kind eq "A" ? "M1" : "M2"}]
                set name "${device}_${row}_$position"
                set u [unit $name sg13_lv_nmos $wf_pair $l_pair $nf $x $y $side]
            }
            dict set pair $row $position [dict create kind $kind unit $u]
            set x [expr {$x + [unit_get $u width] + $unit_gap}]
            incr position
        }
    }

    # Guard ring, closed and contacted, tied to VSS through the channel A strip.
    tap_ring psd psc $x_ring_left $y_tap $x_ring_right $y_ring_top

    # Dummies: gate, drain and source tied to the ring on Metal1.
    # The kit's Metal2 pad on the drain has no bar to join here. On fingers
    # under 0.78 um it is below the 0.144 um2 of M2.d, so we lengthen it.
    foreach row {1 2} {
        foreach position {0 5} {
            set u [dict get $pair $row $position unit]
            set wf [unit_get $u wf]
            if {$position == 0} {
                unit_rect $u m1 [expr {$x_ring_left + 0.25}] 0.07 [unit_right $u] [expr {$wf + 0.30}]
            } else {
                unit_rect $u m1 [unit_left $u] 0.07 [expr {$x_ring_right - 0.25}] [expr {$wf + 0.30}]
            }
            if {$wf < 0.78} {
                set c [column $u 0]
                unit_rect $u m2 [expr {$c - 0.1}] 0.03 [expr {$c + 0.1}] 0.78
            }
        }
    }

    # Active units: gates, drains, sources.
    set v_pair_source [source_bar_v $wd_pair]
    foreach row {1 2} {
        foreach position {1 2 3 4} {
            set u [dict get $pair $row $position unit]
            dict set pair $row $position gate [gate_bar $u]
            dict set pair $row $position drain [drain_bar $u $wd_pair]
            source_strips $u $v_pair_source
        }
    }

    # TAIL1: one source bar between the rows.
    set x_active0 [expr {min([unit_left [dict get $pair 1 1 unit]], [unit_left [dict get $pair 2 1 unit]])}]
    set x_active1 [expr {max([unit_right [dict get $pair 1 4 unit]], [unit_right [dict get $pair 2 4 unit]])}]
    set y_tail1_bar0 [expr {$y_row2 + 0.25 + $wd_pair + $bar_gap}]
    set y_tail1_bar1 [expr {$y_tail1_bar0 + $w_tail1_bar}]
    metal12_bar $x_active0 $y_tail1_bar0 $x_active1 $y_tail1_bar1

    # XN on Metal4 over row 2's drain bars, XP over row 1's, kept off the
    # gates: the bars are as wide as the buses.
    set y_xn0 [expr {$y_row2 + 0.25}]
    set y_xn1 [expr {$y_xn0 + $wd_pair}]
    set y_xp1 [expr {$y_row1 - 0.25}]
    set y_xp0 [expr {$y_xp1 - $wd_pair}]
    set y_drain_row1 [dict get $pair 1 1 drain]
    set y_drain_row2 [dict get $pair 2 1 drain]

    # Inner units (positions 2 and 3) sit under their own bus: straight stacks.
    foreach position {2 3} {
        foreach row {1 2} {
            set u [dict get $pair $row $position unit]
            set band [dict get $pair $row $position drain]
            set x1 [expr {[unit_left $u] + 0.3}]
            set x2 [expr {[unit_right $u] - 0.3}]
            band_via 2 $x1 $x2 $band
            band_via 3 $x1 $x2 $band
        }
    }

    # Outer units (positions 1 and 4) reach the other row's bus on Metal3.
    # The jogs sit 0.1 um inside the units. Units of two short fingers are too
    # narrow for that, so there the jogs move out until their Metal3, which the
    # vias grow by 0.06 um, keeps 0.24 um. The jogs are 0.4 um wide and longer
    # than 1 um, so M3.e asks that space and not the 0.21 um of M3.b.
    foreach position {1 4} {
        set u1 [dict get $pair 1 $position unit]
        set u2 [dict get $pair 2 $position unit]
        set w_narrow [expr {min([unit_get $u1 width], [unit_get $u2 width])}]
        set inset [expr {min(0.1, floor(($w_narrow - 1.16) * 100.0 + 1e-6) / 200.0)}]
        if {$position == 1} {
            set xn [list [expr {[unit_left $u1] + $inset}] [expr {[unit_left $u1] + $inset + 0.4}]]
            set xp [list [expr {[unit_right $u2] - $inset - 0.4}] [expr {[unit_right $u2] - $inset}]]
        } else {
            set xn [list [expr {[unit_right $u1] - $inset - 0.4}] [expr {[unit_right $u1] - $inset}]]
            set xp [list [expr {[unit_left $u2] + $inset}] [expr {[unit_left $u2] + $inset + 0.4}]]
        }
        clear_or_fail "pair jogs" [expr {[lindex $xn 0] - 0.06}] [expr {[lindex $xn 1] + 0.06}] \
            [expr {[lindex $xp 0] - 0.06}] [expr {[lindex $xp 1] + 0.06}] 0.24
        # row 1 A drain down to XN
        band_via 2 {*}$xn $y_drain_row1
        rect m3 [lindex $xn 0] [lindex $y_drain_row2 0] [lindex $xn 1] [lindex $y_drain_row1 1]
        band_via 3 {*}$xn $y_drain_row2
        # row 2 B drain up to XP
        band_via 2 {*}$xp $y_drain_row2
        rect m3 [lindex $xp 0] [lindex $y_drain_row2 0] [lindex $xp 1] [lindex $y_drain_row1 1]
        band_via 3 {*}$xp $y_drain_row1
    }

    # TAIL1 from the shared source bar down to M7's drain on Metal5.
    set tail1_band [list $y_tail1_bar0 $y_tail1_bar1]
    set a [expr {min($w_tail1_strap / 2.0, $unit_gap / 2.0 + [device_width M1 $nf_row2] - 0.1)}]
    band_via 2 -$a $a $tail1_band
    band_via 3 -$a $a $tail1_band
    band_via 4 -$a $a $tail1_band
    set m7_drain [dict get $tails M7 drain]
    set a7 [expr {min($w_tail1_strap / 2.0, $w7 / 2.0 - 0.3)}]
    band_via 2 -$a7 $a7 $m7_drain
    band_via 3 -$a7 $a7 $m7_drain
    band_via 4 -$a7 $a7 $m7_drain
    rect m5 [expr {-$w_tail1_strap / 2.0}] [lindex $m7_drain 0] [expr {$w_tail1_strap / 2.0}] $y_tail1_bar1

    # Gate risers on Metal2 to the input buses on Metal3.
    set bus_y [dict create \
        1,INP [list $y_bus_inp_top0 $y_bus_inp_top1] 1,INN [list $y_bus_inn_top0 $y_bus_inn_top1] \
        2,INP [list $y_bus_inp_bottom0 $y_bus_inp_bottom1] 2,INN [list $y_bus_inn_bottom0 $y_bus_inn_bottom1]]
    set bus_x [dict create]
    foreach row {1 2} {
        foreach position {1 2 3 4} {
            set entry [dict get $pair $row $position]
            set u [dict get $entry unit]
            set net [expr {[dict get $entry kind] eq "A" ? "INP" : "INN"}]
            lassign [dict get $bus_y $row,$net] b0 b1
            lassign [dict get $entry gate] g0 g1
            set c [unit_centre $u]
            rect m2 [expr {$c - 0.15}] [expr {min($g0, $b0)}] [expr {$c + 0.15}] [expr {max($g1, $b1)}]
            via 2 [expr {$c - 0.1}] [expr {$b0 + 0.1}] [expr {$c + 0.1}] [expr {$b1 - 0.1}]
            dict lappend bus_x $row,$net $c
        }
    }
    foreach row {1 2} {
        lassign [dict get $bus_y $row,INP] b0 b1
        rect m3 $x_inp0 $b0 [expr {[tcl::mathfunc::max {*}[dict get $bus_x $row,INP]] + 0.3}] $b1
        lassign [dict get $bus_y $row,INN] b0 b1
        rect m3 [expr {[tcl::mathfunc::min {*}[dict get $bus_x $row,INN]] - 0.3}] $b0 $x_inn1 $b1
    }

    # MIDDLE ROW
    # Inner devices M3 (right) and M4 (left), outer devices M5 and M6, mirrored
    # about x = 0. Gates on top, drains then sources below. Vertical wires here
    # are Metal3, the XN and XP buses Metal4, the output tracks Metal2.
    set y_mid [expr {$y_mid_bar0 + $ws_mid + $bar_gap + $wd_mid + 0.25}]
    set w_jog2 [current_width [expr {$i_tail2 / 2.0}]]
    set w_jog3 [current_width [expr {$i_tail3 / 2.0}]]
    set w_out_drain [current_width [expr {$i_tail3 / 2.0}]]

    set y_mid_top 0.0
    foreach name {M3 M4 M5 M6} {
        set y_mid_top [expr {max($y_mid_top, $y_mid + [finger_width $name] + 0.57)}]
    }
    set y_out0 [expr {max($y_ring_top + 0.25, $y_mid_top) + 0.6}]
    set y_out1 [expr {$y_out0 + $w_y}]
    set y_res [expr {$y_out1 + 0.8}]

    set bus_net [dict create XN [list $y_xn0 $y_xn1] XP [list $y_xp0 $y_xp1]]
    set side_info {}
    foreach sx {1 -1} {
        if {$sx > 0} {
            lassign {M3 M5 RFN RL2P RL1N XN XP} inner outer rf rl2 rl1 gate_net drain_net
            set x_input [expr {($x_inn0 + $x_inn1) / 2.0}]
        } else {
            lassign {M4 M6 RFP RL2N RL1P XP XN} inner outer rf rl2 rl1 gate_net drain_net
            set x_input [expr {($x_inp0 + $x_inp1) / 2.0}]
        }
        set w_in [device_width $inner]
        set w_out [device_width $outer]
        set ring_edge [expr {$x_ring_right + 0.25 + 1.0}]
        set x_in [expr {$sx > 0 ? $ring_edge : -$ring_edge - $w_in}]
        set u [device $inner $x_in $y_mid 1]
        set gate [gate_bar $u]
        set drain [drain_bar $u $wd_mid]
        set source [source_bar $u $wd_mid $ws_mid]

        # inner gate riser from its bus on the side towards the pair, inner
        # drain riser up to the output track on the far side, or beside the
        # device when it is too narrow for both
        set outside [expr {$w_in < $w_y + 1.7}]
        if {$sx > 0} {
            set xg [list [expr {$x_in + 0.3}] [expr {$x_in + 0.8}]]
            set x_edge [expr {$x_in + $w_in + ($outside ? 0.6 + $w_y : -0.3)}]
            set xd [list [expr {$x_edge - $w_y}] $x_edge]
        } else {
            set xg [list [expr {$x_in + $w_in - 0.8}] [expr {$x_in + $w_in - 0.3}]]
            set x_edge [expr {$x_in + ($outside ? -0.6 - $w_y : 0.3)}]
            set xd [list $x_edge [expr {$x_edge + $w_y}]]
        }
        clear_or_fail "$inner risers" {*}$xg {*}$xd 0.3
        if {$outside} {
            rect m2 [expr {min($x_in, [lindex $xd 0]) + 0.05}] [lindex $drain 0] \
                [expr {max($x_in + $w_in, [lindex $xd 1]) - 0.05}] [lindex $drain 1]
        }
        set x_far [expr {$sx > 0 ? max($x_in + $w_in, [lindex $xd 1]) : min($x_in, [lindex $xd 0])}]
        lassign [dict get $bus_net $gate_net] b0 b1
        lassign $gate g0 g1
        rect m3 [lindex $xg 0] [expr {min($b0, $g0)}] [lindex $xg 1] [expr {max($b1, $g1)}]
        band_via 3 {*}$xg [list $b0 $b1]
        via 2 [expr {[lindex $xg 0] + 0.06}] [expr {$g0 + 0.06}] [expr {[lindex $xg 1] - 0.06}] [expr {$g1 - 0.06}]
        rect m3 [lindex $xd 0] [lindex $drain 0] [lindex $xd 1] $y_out1
        band_via 2 {*}$xd $drain
        band_via 2 {*}$xd [list $y_out0 $y_out1]

        # inner source to TAIL2 on Metal4
        set c [unit_centre $u]
        set a [expr {min($w_in / 2.0 - 0.3, max($w_jog2 / 2.0, 0.3))}]
        band_via 2 [expr {$c - $a}] [expr {$c + $a}] $source
        band_via 3 [expr {$c - $a}] [expr {$c + $a}] $source
        vwire m4 $c $w_jog2 $y_tail2_0 [lindex $source 1]
        dict set side_info $sx jog2 $c

        # feedback resistor over the input vertical; its top returns to the track
        set r [resistor $rf [expr {$x_input - [par $rf w] / 2.0}] $y_res]
        resistor_via2 $r 0
        set x_return [expr {$x_input + $sx * ([par $rf w] / 2.0 + 0.18 + 0.85)}]
        lassign [resistor_via2 $r 1] h0 h1 h2 h3
        rect m3 [expr {min($h0, $x_return - 0.25)}] $h1 [expr {max($h2, $x_return + 0.25)}] $h3
        vwire m3 $x_return 0.5 $y_out0 $h3
        via 2 [expr {$x_return - 0.19}] [expr {$y_out0 + 0.1}] [expr {$x_return + 0.19}] [expr {$y_out1 - 0.1}]
        set top_rf [expr {$y_res + [dict get $r length]}]

        # load of the output node over the inner drain riser
        set w2 [par $rl2 w]
        set c2 [expr {([lindex $xd 0] + [lindex $xd 1]) / 2.0}]
        set limit [expr {$x_return + $sx * (0.25 + 0.6 + 0.18 + $w2 / 2.0)}]
        set c2 [expr {$sx > 0 ? max($c2, $limit) : min($c2, $limit)}]
        set r2 [resistor $rl2 [expr {$c2 - $w2 / 2.0}] $y_res]
        lassign [resistor_head $r2 0] h0 h1 h2 h3
        rect m2 $h0 $y_out0 $h2 $h1

        # load of the X node, straight over its riser
        set w1 [par $rl1 w]
        set c1 [expr {$x_far + $sx * ([wire_gap $w_y $w_x] + $w_x / 2.0)}]
        set limit [expr {$c2 + $sx * ($w2 / 2.0 + 0.18 + 0.6 + 0.18 + $w1 / 2.0)}]
        set c1 [expr {$sx > 0 ? max($c1, $limit) : min($c1, $limit)}]
        set r1 [resistor $rl1 [expr {$c1 - $w1 / 2.0}] $y_res]
        lassign [dict get $bus_net [expr {$sx > 0 ? "XN" : "XP"}]] b0 b1
        vwire m3 $c1 $w_x $b0 [expr {$y_res + 0.375}]
        band_via 3 [expr {$c1 - $w_x / 2.0}] [expr {$c1 + $w_x / 2.0}] [list $b0 $b1]
        resistor_via2 $r1 0

        # outer device: gate riser on Metal2 to the track, drain from its bus
        # The drain riser is as wide as M9's current needs, which may be wider
        # than the device, and the device stands off by the overhang.
        set x_out [expr {$w_x / 2.0 + [wire_gap $w_x $w_out_drain] + max(0.0, ($w_out_drain - $w_out) / 2.0)}]
        set x_out [expr {$sx > 0 ? $c1 + $x_out : $c1 - $x_out - $w_out}]
        set u [device $outer $x_out $y_mid 1]
        set gate [gate_bar $u]
        set drain [drain_bar $u $wd_mid]
        set source [source_bar $u $wd_mid $ws_mid]
        set c [unit_centre $u]
        rect m2 [expr {$c - 0.2}] [lindex $gate 0] [expr {$c + 0.2}] $y_out1
        lassign [dict get $bus_net $drain_net] b0 b1
        vwire m3 $c $w_out_drain [lindex $drain 0] $b1
        band_via 3 [expr {$c - $w_out_drain / 2.0}] [expr {$c + $w_out_drain / 2.0}] [list $b0 $b1]
        band_via 2 [expr {$c - $w_out_drain / 2.0}] [expr {$c + $w_out_drain / 2.0}] $drain
        set a [expr {min($w_out / 2.0 - 0.3, max($w_jog3 / 2.0, 0.3))}]
        band_via 2 [expr {$c - $a}] [expr {$c + $a}] $source
        band_via 3 [expr {$c - $a}] [expr {$c + $a}] $source
        vwire m4 $c $w_jog3 $y_tail3_0 [lindex $source 1]

        # output track on Metal2
        set xs [list $x_return $c2 [expr {([lindex $xd 0] + [lindex $xd 1]) / 2.0}] $c]
        set t0 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set t1 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        rect m2 $t0 $y_out0 $t1 $y_out1

        dict set side_info $sx [dict merge [dict get $side_info $sx] [dict create \
            jog3 $c outer_drain $c rl1_riser $c1 x_outer_left $x_out x_outer_right [expr {$x_out + $w_out}] \
            track [list $t0 $t1] rf_top $top_rf rl_tops [list $r1 $r2] \
            resistor_edge [expr {$c1 + $sx * ($w1 / 2.0 + 0.18)}]]]
    }

    # XN and XP buses across the whole width
    set xn_left [expr {[dict get $side_info -1 outer_drain] - $w_out_drain / 2.0}]
    set xn_right [expr {[dict get $side_info 1 rl1_riser] + $w_x / 2.0}]
    rect m4 $xn_left $y_xn0 $xn_right $y_xn1
    set xp_left [expr {[dict get $side_info -1 rl1_riser] - $w_x / 2.0}]
    set xp_right [expr {[dict get $side_info 1 outer_drain] + $w_out_drain / 2.0}]
    rect m4 $xp_left $y_xp0 $xp_right $y_xp1

    # Input verticals up to the feedback resistors' bottom heads
    rect m3 $x_inp0 $y_bus_inp_bottom0 $x_inp1 [expr {$y_res + 0.375}]
    rect m3 $x_inn0 $y_bus_inn_bottom0 $x_inn1 [expr {$y_res + 0.375}]

    # CHANNEL A BUSES
    # TAIL2 must end short of the outer devices' jogs down to TAIL3. When M8's
    # riser would reach the left jog, the riser moves right within M8. Its
    # Via4 grows TAIL2 by 0.06 um past the riser's edge.
    set jog3_clear [expr {[dict get $side_info -1 jog3] + $w_jog3 / 2.0 + 0.66 + $w_tail2_riser / 2.0}]
    if {$x8_riser < $jog3_clear} {
        set x8_riser [expr {max($x8_riser, min($jog3_clear, $x8 + $w8 - 0.3 - $w_tail2_riser / 2.0))}]
    }
    if {$x8_riser < $jog3_clear - 0.001} {
        error "M8 is too wide for M3 to M6: its TAIL2 riser, [format %.2f $w_tail2_riser] um wide for its current, would reach M6's jog down to TAIL3"
    }
    set c9 [expr {$x9 + $w9 / 2.0}]
    set w_tail3_riser [current_width $i_tail3]
    set tail2_left [expr {min([dict get $side_info -1 jog2] - $w_jog2 / 2.0, $x8_riser - $w_tail2_riser / 2.0)}]
    set tail2_right [expr {[dict get $side_info 1 jog2] + $w_jog2 / 2.0}]
    set tail3_left [expr {[dict get $side_info -1 jog3] - $w_jog3 / 2.0}]
    set tail3_right [expr {max([dict get $side_info 1 jog3] + $w_jog3 / 2.0, $c9 + $w_tail3_riser / 2.0)}]
    foreach sx {1 -1} {
        set c [dict get $side_info $sx jog3]
        clear_or_fail "TAIL2 bus and TAIL3 jog" $tail2_left $tail2_right \
            [expr {$c - $w_jog3 / 2.0}] [expr {$c + $w_jog3 / 2.0}] 0.6
    }
    rect m4 $tail2_left $y_tail2_0 $tail2_right $y_tail2_1
    rect m4 $tail3_left $y_tail3_0 $tail3_right $y_tail3_1

    # M8 up to TAIL2 on Metal5, M9 up to TAIL3 on Metal4
    set m8_drain [dict get $tails M8 drain]
    set a [expr {min($w_tail2_riser / 2.0, $w8 / 2.0 - 0.3)}]
    foreach n {2 3 4} {
        band_via $n [expr {$x8_riser - $a}] [expr {$x8_riser + $a}] $m8_drain
    }
    vwire m5 $x8_riser $w_tail2_riser [lindex $m8_drain 0] $y_tail2_1
    band_via 4 [expr {$x8_riser - $a}] [expr {$x8_riser + $a}] [list $y_tail2_0 $y_tail2_1]
    set m9_drain [dict get $tails M9 drain]
    set a [expr {min($w_tail3_riser / 2.0, $w9 / 2.0 - 0.3)}]
    foreach n {2 3} {
        band_via $n [expr {$c9 - $a}] [expr {$c9 + $a}] $m9_drain
    }
    vwire m4 $c9 $w_tail3_riser [lindex $m9_drain 0] $y_tail3_1

    # Tail gates up to VBN
    foreach name {M7 M8 M9} {
        set u [dict get $tails $name unit]
        lassign [dict get $tails $name gate] g0 g1
        rect m2 [expr {[unit_left $u] + 0.15}] $g0 [expr {[unit_right $u] - 0.15}] $y_vbn1
        via 2 [expr {[unit_left $u] + 0.25}] [expr {$y_vbn0 + 0.1}] [expr {[unit_right $u] - 0.25}] [expr {$y_vbn1 - 0.1}]
    }

    # P-tap strip of channel A, tied to the VSS rail at both ends
    set x_tie_left [expr {min([dict get $side_info -1 x_outer_left], $x8) - 1.0}]
    set x_tie_right [expr {max([dict get $side_info 1 x_outer_right], $x9 + $w9) + 1.0}]
    tap_strip psd psc $x_tie_left $y_tap $x_tie_right $y_tap
    foreach x [list $x_tie_left $x_tie_right] {
        vwire m1 $x 0.6 [expr {$y_rail_vss1 - 0.3}] $y_tap
    }

    # Middle row p-taps
    # Tall drain and source bars can lift the outer devices out of LU.b's
    # 20 um from the strip, so then a p-tap strip runs over the middle row on
    # each side, from the guard ring out to the tie, which rises to meet it.
    if {$y_mid - $y_tap > 18.0} {
        set y_mid_tap [expr {$y_mid_top + 0.5}]
        tap_strip psd psc $x_tie_left $y_mid_tap $x_ring_left $y_mid_tap
        tap_strip psd psc $x_ring_right $y_mid_tap $x_tie_right $y_mid_tap
        foreach x [list $x_tie_left $x_tie_right] {
            vwire m1 $x 0.6 $y_tap $y_mid_tap
        }
    }

    # BIAS AND POWER-DOWN
    # MB, then columns of NMOS under PMOS: MDN under MPD, MIN2 under MIP2, MIN1
    # under MIP1. Gate straps on Metal2 join each column's gates, drains run on
    # Metal3 right of the devices, and Metal4 tracks cross between columns.
    set x_mb [expr {max($x_tie_right, [dict get $side_info 1 resistor_edge]) + 1.5}]
    set u [device MB $x_mb $y_tail 1]
    set w_mb [unit_get $u width]
    set gate [gate_bar $u]
    set drain [drain_bar $u 0.6]
    source_strips $u $v_tail_source
    rect m2 [expr {$x_mb + 0.05}] [lindex $drain 0] [expr {$x_mb + $w_mb + 0.8}] [lindex $drain 1]
    rect m3 [expr {$x_mb + $w_mb + 0.3}] [lindex $drain 0] [expr {$x_mb + $w_mb + 0.7}] $y_vbn1
    band_via 2 [expr {$x_mb + $w_mb + 0.3}] [expr {$x_mb + $w_mb + 0.7}] $drain
    rect m2 [expr {$x_mb + 0.15}] [lindex $gate 0] [expr {$x_mb + $w_mb - 0.15}] $y_vbn1
    via 2 [expr {$x_mb + 0.21}] [expr {$y_vbn0 + 0.1}] [expr {$x_mb + $w_mb - 0.21}] [expr {$y_vbn1 - 0.1}]

    set y_pdi0 [expr {$y_vbn1 + 0.6}]
    set y_pdi1 [expr {$y_pdi0 + 0.5}]
    set y_pdb0 [expr {$y_pdi1 + 0.6}]
    set y_pdb1 [expr {$y_pdb0 + 0.5}]
    set y_nring_bottom [expr {$y_pdb1 + 0.85}]
    set wf_pmos 0.0
    foreach name {MPD MIP1 MIP2} {
        set wf_pmos [expr {max($wf_pmos, [finger_width $name])}]
    }
    set y_pmos [expr {$y_nring_bottom + 0.25 + 0.5 + $wf_pmos + 0.57}]
    set v_pmos_source [source_bar_v 0.6]

    set columns {}
    set x [expr {$x_mb + $w_mb + 1.6}]
    foreach {nname pname} {MDN MPD MIN2 MIP2 MIN1 MIP1} {
        set wmax [expr {max([device_width $nname], [device_width $pname])}]
        set un [device $nname $x $y_tail 1]
        set up [device $pname $x $y_pmos -1]
        set zone [list [expr {$x + $wmax + 0.3}] [expr {$x + $wmax + 0.7}]]
        set strap [list [expr {$x + 0.15}] [expr {$x + 0.55}]]
        set ng [gate_bar $un]
        set pg [gate_bar $up]
        set nd [drain_bar $un 0.6]
        set pd [drain_bar $up 0.6]
        source_strips $un $v_tail_source
        source_strips $up $v_pmos_source
        rect m2 [expr {$x + 0.05}] [lindex $nd 0] [expr {$x + $wmax + 0.8}] [lindex $nd 1]
        rect m2 [expr {$x + 0.05}] [lindex $pd 0] [expr {$x + $wmax + 0.8}] [lindex $pd 1]
        band_via 2 {*}$zone $nd
        band_via 2 {*}$zone $pd
        rect m2 [lindex $strap 0] [lindex $ng 0] [lindex $strap 1] [lindex $pg 1]
        lappend columns [dict create n $un p $up zone $zone strap $strap ndrain $nd pdrain $pd x $x wmax $wmax]
        set x [expr {$x + $wmax + 1.6}]
    }
    lassign $columns col_pulldown col_buffer2 col_buffer1

    # MDN drain to VBN, MIN2 and MIP2 drains (PDI), MIN1 and MIP1 drains (PDB)
    set zone [dict get $col_pulldown zone]
    rect m3 [lindex $zone 0] [lindex [dict get $col_pulldown ndrain] 0] [lindex $zone 1] $y_vbn1
    rect m3 [expr {$x8 + 0.15}] $y_vbn0 [lindex $zone 1] $y_vbn1
    foreach col [list $col_buffer2 $col_buffer1] {
        set zone [dict get $col zone]
        rect m3 [lindex $zone 0] [lindex [dict get $col ndrain] 0] [lindex $zone 1] [lindex [dict get $col pdrain] 1]
    }

    # PDI track from MIN2/MIP2 drains to the MDN/MPD gates, PDB track from
    # MIN1/MIP1 drains to the MIN2/MIP2 gates.
    foreach {from to y0 y1} [list $col_buffer2 $col_pulldown $y_pdi0 $y_pdi1 $col_buffer1 $col_buffer2 $y_pdb0 $y_pdb1] {
        set zone [dict get $from zone]
        set strap [dict get $to strap]
        rect m4 [lindex $strap 0] $y0 [lindex $zone 1] $y1
        via 3 [expr {[lindex $zone 0] + 0.06}] [expr {$y0 + 0.11}] [expr {[lindex $zone 1] - 0.06}] [expr {$y1 - 0.11}]
        via 2 [expr {[lindex $strap 0] + 0.06}] [expr {$y0 + 0.11}] [expr {[lindex $strap 1] - 0.06}] [expr {$y1 - 0.11}]
        via 3 [expr {[lindex $strap 0] + 0.06}] [expr {$y0 + 0.11}] [expr {[lindex $strap 1] - 0.06}] [expr {$y1 - 0.11}]
    }

    # PMOS: local VDD bar, n-tap ring and n-well
    set x_pmos0 [expr {[dict get $col_pulldown x] - 0.31}]
    set x_pmos1 [expr {[dict get $col_buffer1 x] + [dict get $col_buffer1 wmax] + 0.8}]
    set y_vddl0 [expr {$y_pmos - $v_pmos_source}]
    set w_vdd_local [current_width $i_bias 2]
    set y_vddl1 [expr {$y_vddl0 + $w_vdd_local}]
    metal12_bar $x_pmos0 $y_vddl0 $x_pmos1 $y_vddl1
    set x_nring_left [expr {$x_pmos0 - 0.85}]
    set x_nring_right [expr {$x_pmos1 + 0.85}]
    set y_nring_top [expr {$y_vddl1 + 0.85}]
    tap_ring nsd nsc $x_nring_left $y_nring_bottom $x_nring_right $y_nring_top
    rect m1 $x_pmos0 $y_vddl1 $x_pmos1 [expr {$y_nring_top - 0.25}]
    rect nwell [expr {$x_nring_left - 0.5}] [expr {$y_nring_bottom - 0.5}] [expr {$x_nring_right + 0.5}] [expr {$y_nring_top + 0.5}]

    # RB from VBN (bottom) to NR (top), NR track over the PMOS
    set x_rb [expr {$x_nring_right + 0.5 + 1.5}]
    set r [resistor RB $x_rb [expr {$y_vbn0 + 0.1}]]
    set w_rb [par RB w]
    lassign [resistor_head $r 0] h0 h1 h2 h3
    via 2 [expr {$h0 + 0.06}] [expr {$h1 + 0.06}] [expr {$h2 - 0.06}] [expr {$h3 - 0.06}]
    via 3 [expr {$h0 + 0.06}] [expr {$h1 + 0.06}] [expr {$h2 - 0.06}] [expr {$h3 - 0.06}]
    set rb_top [expr {[dict get $r y] + [dict get $r length]}]
    set y_nr0 [expr {max($y_nring_top + 0.85, $rb_top - 0.375)}]
    set y_nr1 [expr {$y_nr0 + 0.5}]
    lassign [resistor_via2 $r 1] h0 h1 h2 h3
    rect m3 $h0 $h1 $h2 $y_nr1
    via 3 [expr {$h0 + 0.06}] [expr {$y_nr0 + 0.11}] [expr {$h2 - 0.06}] [expr {$y_nr1 - 0.11}]
    set zone [dict get $col_pulldown zone]
    rect m3 [lindex $zone 0] [lindex [dict get $col_pulldown pdrain] 0] [lindex $zone 1] $y_nr1
    via 3 [expr {[lindex $zone 0] + 0.06}] [expr {$y_nr0 + 0.11}] [expr {[lindex $zone 1] - 0.06}] [expr {$y_nr1 - 0.11}]
    rect m4 [lindex $zone 0] $y_nr0 $h2 $y_nr1

    # CB: Metal5 bottom plate on VSS, TopMetal1 top plate to VBN through an island
    set x_island [expr {$x_rb + $w_rb + 0.18 + 1.0}]
    set y_vbn_centre [expr {($y_vbn0 + $y_vbn1) / 2.0}]
    rect m4 [lindex [dict get $col_pulldown zone] 0] $y_vbn0 [expr {$x_island + 1.2}] $y_vbn1
    band_via 3 {*}[dict get $col_pulldown zone] [list $y_vbn0 $y_vbn1]
    via 4 [expr {$x_island + 0.1}] [expr {$y_vbn0 + 0.1}] [expr {$x_island + 1.1}] [expr {$y_vbn1 - 0.1}]
    rect m5 $x_island [expr {$y_vbn_centre - 0.6}] [expr {$x_island + 1.2}] [expr {$y_vbn_centre + 0.6}]
    rect via5 [expr {$x_island + 0.1}] [expr {$y_vbn_centre - 0.5}] [expr {$x_island + 1.1}] [expr {$y_vbn_centre + 0.5}]
    set w_cb [par CB w]
    set l_cb [par CB l]
    set x_cb [expr {$x_island + 1.2 + 0.8}]
    set y_cb [expr {max($y_rail_vss1 + 1.0, $y_vbn_centre - ($l_cb + 1.2) / 2.0)}]
    box values [on_grid $x_cb] [on_grid $y_cb] [on_grid $x_cb] [on_grid $y_cb]
    magic::gencell sg13g2::cap_cmim CB w $w_cb l $l_cb m 1 doports 0
    select clear
    set x_cb [on_grid $x_cb]
    set y_cb [on_grid $y_cb]
    rect m6 [expr {$x_island - 0.3}] [expr {min($y_vbn_centre - 1.0, $y_cb + 0.8)}] \
        [expr {$x_cb + 2.8}] [expr {max($y_vbn_centre + 1.0, $y_cb + 2.8)}]
    rect m5 $x_cb [expr {$y_rail_vss0 + 0.3}] [expr {$x_cb + $w_cb + 1.2}] $y_cb
    foreach n {2 3 4} {
        via $n [expr {$x_cb + 0.3}] [expr {$y_rail_vss0 + 0.3}] [expr {$x_cb + $w_cb + 0.9}] [expr {$y_rail_vss1 - 0.3}]
    }

    # VDD strap from the PMOS bar to the VDD rail
    set u [dict get $col_buffer2 p]
    set x_vdd_strap [unit_centre $u]

    # RAILS
    set x_min [expr {min($x_tie_left - 1.0, [dict get $side_info -1 resistor_edge] - 1.0)}]
    set x_max [expr {$x_cb + $w_cb + 1.2 + 1.0}]
    set y_top 0.0
    foreach sx {1 -1} {
        set y_top [expr {max($y_top, [dict get $side_info $sx rf_top])}]
        foreach r [dict get $side_info $sx rl_tops] {
            set y_top [expr {max($y_top, [dict get $r y] + [dict get $r length])}]
        }
    }
    set y_rail_vdd0 [expr {max($y_top + 0.8, $y_nr1 + 0.8, $rb_top + 0.8)}]
    set y_rail_vdd1 [expr {$y_rail_vdd0 + $w_rail}]
    metal12_bar $x_min $y_rail_vss0 $x_max $y_rail_vss1

    # The rail's p-tap runs along its centre. LU.b wants a tie within 20 um of
    # the tail row's N+ diffusion, and the bias devices have no other, so on a
    # rail that puts the centre over 18 um away the tap runs 0.5 um under its
    # top edge instead.
    set y_rail_tap [expr {($y_rail_vss0 + $y_rail_vss1) / 2.0}]
    if {$y_tail - $y_rail_tap > 18.0} {
        set y_rail_tap [expr {$y_rail_vss1 - 0.5}]
    }
    tap_strip psd psc [expr {$x_min + 0.5}] $y_rail_tap [expr {$x_max - 0.5}] $y_rail_tap
    metal12_bar $x_min $y_rail_vdd0 $x_max $y_rail_vdd1
    foreach sx {1 -1} {
        foreach r [dict get $side_info $sx rl_tops] {
            lassign [resistor_head $r 1] h0 h1 h2 h3
            rect m2 $h0 $h1 $h2 [expr {$y_rail_vdd0 + 0.1}]
        }
    }
    vwire m3 $x_vdd_strap 0.6 [expr {$y_vddl0 + 0.1}] [expr {$y_rail_vdd1 - 0.1}]
    via 2 [expr {$x_vdd_strap - 0.24}] [expr {$y_vddl0 + 0.1}] [expr {$x_vdd_strap + 0.24}] [expr {$y_vddl1 - 0.1}]
    via 2 [expr {$x_vdd_strap - 0.24}] [expr {$y_rail_vdd0 + 0.1}] [expr {$x_vdd_strap + 0.24}] [expr {$y_rail_vdd1 - 0.1}]

    # PORTS
    set y_label [expr {$y_ring_top + 0.4}]
    port_label INP m3 $x_inp0 $y_label $x_inp1 [expr {$y_label + 0.5}] 1
    port_label INN m3 $x_inn0 $y_label $x_inn1 [expr {$y_label + 0.5}] 2
    lassign [dict get $side_info 1 track] t0 t1
    port_label OUTP m2 [expr {$t1 - 0.6}] $y_out0 $t1 $y_out1 3
    lassign [dict get $side_info -1 track] t0 t1
    port_label OUTN m2 $t0 $y_out0 [expr {$t0 + 0.6}] $y_out1 4
    set strap [dict get $col_buffer1 strap]
    port_label PD m2 [lindex $strap 0] [expr {$y_pdb1 + 0.1}] [lindex $strap 1] [expr {$y_pdb1 + 0.6}] 5
    port_label VDD m1 $x_min $y_rail_vdd0 [expr {$x_min + 1.0}] $y_rail_vdd1 6
    port_label VSS m1 $x_min $y_rail_vss0 [expr {$x_min + 1.0}] $y_rail_vss1 7

    # OUTPUT
    file mkdir [file dirname $gds_file]
    select top cell
    gds write $gds_file
    if {$::extract_folder ne ""} {
        extract_capacitance $::extract_folder
    }
}

# C-ONLY EXTRACTION FOR THE SIZER
# We extract a flat copy, since in the cell hierarchy Magic finds none of the seven rppd
# resistors of the kit cells. The netlist keeps the devices and every capacitance, to ground and
# between nets, without wire resistance.
proc extract_capacitance {folder} {
    file mkdir $folder
    select top cell
    flatten tia_flat
    load tia_flat
    select top cell
    set here [pwd]
    cd $folder
    extract do local
    extract no resistance
    extract do capacitance
    extract do coupling
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o tia_c.spice tia_flat
    cd $here
    if {![file exists [file join $folder tia_c.spice]]} {
        error "Magic wrote no extracted netlist in $folder"
    }
}

if {[catch main message]} {
    puts stderr "layout/tia.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
