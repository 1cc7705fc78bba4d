# Interpolator core layout

# Unit counts
set quad_units 4
set pair_units 8
set tail_units 20

# Resistor and capacitor sizes in um, as {w l}
set quad_resistor {1 0.5}
set pair_resistor {1 21.8}
set tail_resistor {0.5 20.7}
set reference_resistor {0.5 55.1}
set load_resistor {2 27.4}
set bleed_resistor {1 20.4}
set bypass_capacitor {18 18}

set output build/layout/interpolator.gds
if {[info exists env(LAYOUT_GDS)]} {set output $env(LAYOUT_GDS)}

# Unit tile: the npn13G2 with its emitter resistor upright below it
set tile 7.1
set npn_offset 3.55
set resistor_x 0.5
set resistor_drop 4.5
set base_x -0.675
set row_gap 0.5

# Metal3 buses: collector tracks on one side of a row, base tracks on the other
set bus_width 0.4
set bus_pitch 1.5
set top_slots [list 5.0 [expr {5.0 + $bus_pitch}] [expr {5.0 + 2 * $bus_pitch}]]
set base_pitch 2.5
set bottom_slots [list -5.0 [expr {-5.0 - $base_pitch}]]
set row_top [expr {5.0 + 2 * $bus_pitch + $bus_width / 2.0}]
set trunk_pitch 2.0

# Trunk columns, from the centre line outward
set inner_trunks {out_p 3.5 out_n 7.5}
set tie_u 5.5
set array_start 9.0

proc round5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Core coordinates: u runs outward from the centre line on the current side (-1 or 1)
set side 1
proc x_of {u} {
    global side
    return [expr {$side * $u}]
}

proc paint_box {layer x1 y1 x2 y2} {
    set left [round5 [expr {min($x1, $x2)}]]
    set right [round5 [expr {max($x1, $x2)}]]
    set bottom [round5 [expr {min($y1, $y2)}]]
    set top [round5 [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc rect {layer u1 y1 u2 y2} {
    paint_box $layer [x_of $u1] $y1 [x_of $u2] $y2
}

proc cut {layer u y {half 0.2}} {
    rect $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

proc place {cell x y {orientation 0}} {
    box [round5 $x]um [round5 $y]um [round5 $x]um [round5 $y]um
    getcell $cell $orientation child 0 0
}

proc port_label {name layer x y} {
    box [round5 [expr {$x - 0.1}]]um [round5 [expr {$y - 0.1}]]um [round5 [expr {$x + 0.1}]]um [round5 [expr {$y + 0.1}]]um
    label $name c $layer
}

# Generate one device cell with the kit's generator, in a scratch cell
proc device {type parameters} {
    load scratch -silent
    box 0 0 0 0
    set instance [magic::gencell_create $type sg13g2 $parameters]
    set name [instance list celldef $instance]
    select cell $instance
    delete
    return $name
}

proc resistor_cell {size} {
    lassign $size width length
    return [device rsil [list w $width l $length bar 0 guard 0 m 1 nx 1]]
}

# Bus taps and route lengths
array set buses {}
array set lengths {}

proc tap_bus {net y u} {
    global buses
    lappend buses($net,[round5 $y]) $u
}

proc record {group length} {
    global lengths
    lappend lengths($group) $length
}

# Metal2 from a device terminal to a metal3 bus
proc strap {u y_from y_to} {
    set end [expr {$y_to + ($y_to < $y_from ? -0.2 : 0.2)}]
    rect metal2 [expr {$u - 0.2}] $y_from [expr {$u + 0.2}] $end
    cut via2 $u $y_to
    return [expr {abs($y_to - $y_from)}]
}

# One npn13G2 unit with its own emitter resistor. A row end keeps an empty tile
# with its gnd bus tap and no transistor, because a dummy HBT with no current
# stalls the self-heating model in every operating point of the extracted core.
# A row with dir -1 is upside down, its collectors below and its resistors above.
proc unit {u0 y0 dir kind collector base emitter resistor group} {
    global npn_cell resistor_x resistor_drop base_x slot_top slot_bottom slot_emitter
    if {$kind eq "dummy"} {
        tap_bus $collector [expr {$y0 + $dir * $slot_top($collector)}] [expr {$u0 - $dir * 0.7}]
        return
    }
    place $npn_cell [x_of $u0] $y0 [expr {$dir > 0 ? 0 : "v"}]

    # Collector to its bus, off centre so that the facing row's straps pass alongside
    set uc [expr {$u0 - $dir * 0.7}]
    set collector_y [expr {$y0 + $dir * $slot_top($collector)}]
    rect via1 [expr {$uc - 0.2}] [expr {$y0 + $dir * 1.01}] [expr {$uc + 0.2}] [expr {$y0 + $dir * 1.25}]
    set collector_length [strap $uc [expr {$y0 + $dir * 1.01}] $collector_y]
    tap_bus $collector $collector_y $uc
    record "$group collector" [list $collector $uc $collector_y $collector_length]

    # Base to its bus, from the left half of the base contact
    set base_y [expr {$y0 - $dir * abs($slot_bottom($base))}]
    set ub [expr {$u0 + $base_x}]
    rect via1 [expr {$ub - 0.2}] [expr {$y0 - $dir * 1.02}] [expr {$ub + 0.2}] [expr {$y0 - $dir * 1.26}]
    set base_length [strap $ub [expr {$y0 - $dir * 1.02}] $base_y]
    tap_bus $base $base_y $ub
    record "$group base" [list $base $ub $base_y $base_length]

    # Emitter down to its resistor, whose far end drops to the emitter bus
    set ur [expr {$u0 + $resistor_x}]
    set near_y [expr {$y0 - $dir * $resistor_drop}]
    rect metal2 [expr {$ur - 0.2}] [expr {$y0 - $dir * 0.3}] [expr {$ur + 0.2}] [expr {$near_y - $dir * 0.15}]
    if {$kind eq "reference"} {
        set emitter_y [expr {$y0 - $dir * abs($slot_bottom($emitter))}]
        set length [expr {[strap $ur [expr {$y0 - $dir * 0.3}] $emitter_y]}]
    } else {
        lassign $resistor cell resistor_length
        place $cell [x_of $ur] [expr {$near_y - $dir * ($resistor_length / 2.0 + 0.2)}]
        set emitter_y [expr {$y0 - $dir * abs($slot_emitter)}]
        set length [expr {$resistor_drop + [strap $ur [expr {$near_y - $dir * ($resistor_length + 0.4)}] $emitter_y]}]
    }
    tap_bus $emitter $emitter_y $ur
    record "$group emitter" [list $emitter $ur $emitter_y $length]
}

# Bus heights of the next row: three nets above, two below, then the emitter bus
proc slots {above below emitter_height} {
    global slot_top slot_bottom slot_emitter top_slots bottom_slots
    array unset slot_top
    array unset slot_bottom
    foreach net $above height $top_slots {
        set slot_top($net) $height
    }
    foreach net $below height $bottom_slots {
        set slot_bottom($net) $height
    }
    set slot_emitter $emitter_height
}

# A row of tiles centred on u_mid; each tile is {kind collector base emitter}
proc row {u_mid y0 dir tiles resistor group} {
    global tile npn_offset
    set u_left [expr {$u_mid - [llength $tiles] * $tile / 2.0}]
    set k 0
    foreach entry $tiles {
        lassign $entry kind collector base emitter
        unit [expr {$u_left + $k * $tile + $npn_offset}] $y0 $dir $kind $collector $base $emitter $resistor $group
        incr k
    }
}

# ABBA ... or BAAB ...
proc interleaved {a b count flip} {
    set pattern {}
    for {set k 0} {$k < $count} {incr k} {
        lappend pattern [expr {((($k + 1) / 2) % 2 == $flip) ? $a : $b}]
    }
    return $pattern
}

proc with_dummies {tiles} {
    set dummy {dummy gnd gnd gnd}
    return [concat [list $dummy] $tiles [list $dummy]]
}

# Substrate tie on a gnd bus
proc substrate_tie {u y} {
    global ptap_cell
    place $ptap_cell [expr {[x_of $u] - 0.39}] [expr {$y - 0.39}]
    cut via1 $u $y
    cut via2 $u $y
}

# Metal4 from one metal3 bus to others, with a via on each
proc jumper {u net heights} {
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    rect metal4 [expr {$u - 0.3}] [expr {$low - 0.3}] [expr {$u + 0.3}] [expr {$high + 0.3}]
    foreach y $heights {
        cut via3 $u $y
    }
}

# Distance from u to the nearest of the points
proc nearest {u points} {
    set best 1e9
    foreach point $points {
        set best [expr {min($best, abs($u - $point))}]
    }
    return $best
}

# One VGA core on the current side
proc core {names} {
    global quad_units pair_units tail_units tile array_start row_gap
    global npn_cell quad_cell pair_cell tail_cell reference_cell capacitor_cell bleed_cell
    global quad_resistor pair_resistor tail_resistor reference_resistor bypass_capacitor bleed_resistor slot_top
    global resistor_drop base_pitch inner_trunks tie_u top_slots row_top bus_width bus_pitch trunk_pitch buses lengths core_top
    array set n $names
    array unset buses
    array set buses {}
    array unset lengths
    array set lengths {}

    # Column plan: the input pair in one row, the tail centred below it, the quad at the centre line
    set pair_tiles [expr {2 * $pair_units + 2}]
    set quad_tiles [expr {$quad_units + 2}]
    set pair_mid [expr {$array_start + $pair_tiles * $tile / 2.0}]
    set pair_right [expr {$array_start + $pair_tiles * $tile}]
    set quad_mid_u [expr {$array_start + $quad_tiles * $tile / 2.0}]
    set quad_right [expr {$array_start + $quad_tiles * $tile}]

    # Emitter-bus heights below each kind of row, and each row's extent on that side
    set drop [expr {$resistor_drop + 1.4}]
    set quad_emitter [expr {-max(5.0 + $base_pitch + $bus_pitch, [lindex $quad_resistor 1] + $drop)}]
    set pair_emitter [expr {-([lindex $pair_resistor 1] + $drop)}]
    set tail_emitter [expr {-([lindex $tail_resistor 1] + $drop)}]
    set half [expr {$bus_width / 2.0}]
    set shared [expr {2 * [lindex $top_slots 0] + 2 * $bus_pitch}]

    # Tail mirror in three rows, the reference unit in the middle of the middle row
    set per_row [expr {int(ceil(($tail_units + 1) / 3.0))}]
    set tail_right [expr {$pair_mid + ($per_row + 2) * $tile / 2.0}]
    set y [expr {$half - $tail_emitter}]
    set placed 0
    set tail_rows {}
    for {set r 0} {$r < 3} {incr r} {
        set tiles {}
        for {set k 0} {$k < $per_row} {incr k} {
            if {$r == 1 && $k == $per_row / 2} {
                lappend tiles [list reference $n(tail_i) $n(tail_base) $n(ri)]
            } elseif {$placed < $tail_units} {
                lappend tiles [list unit $n(ti) $n(tail_base) gnd]
                incr placed
            } else {
                lappend tiles {dummy gnd gnd gnd}
            }
        }
        slots [list $n(ti) $n(tail_i) gnd] [list $n(tail_base) $n(ri)] $tail_emitter
        row $pair_mid $y 1 [with_dummies $tiles] [list $tail_cell [lindex $tail_resistor 1]] tail
        lappend tail_rows $y
        set y [expr {$y + $row_top + $row_gap + $half - $tail_emitter}]
    }
    set tail_top [expr {[lindex $tail_rows end] + $row_top}]

    # Input pair in one row, ABBA ABBA ..., its resistors down to the tail node just above the tail
    set a [list unit $n(ci_p) $n(i_p) $n(ti)]
    set b [list unit $n(ci_n) $n(i_n) $n(ti)]
    set y [expr {[lindex $tail_rows end] + $row_top + $row_gap + $half - $pair_emitter}]
    slots [list $n(ci_p) gnd $n(ci_n)] [list $n(i_p) $n(i_n)] $pair_emitter
    row $pair_mid $y 1 [with_dummies [interleaved $a $b [expr {2 * $pair_units}] 0]] [list $pair_cell [lindex $pair_resistor 1]] pair
    foreach side_name {p n} {set collector_bus($side_name) [expr {$y + $slot_top($n(ci_$side_name))}]}

    # Quad: Q1 Q2 on the outer rows, Q3 Q4 on the inner ones, ABBA and BAAB, so that every
    # transistor has its centroid in the middle; rows face each other in pairs over the output buses
    set q1 [list unit out_p $n(pd_ip) $n(ci_p)]
    set q2 [list unit out_n $n(pd_in) $n(ci_p)]
    set q3 [list unit out_n $n(pd_ip) $n(ci_n)]
    set q4 [list unit out_p $n(pd_in) $n(ci_n)]
    set quad_rows {}
    set y [expr {$y + $row_top + $row_gap + $half - $quad_emitter}]
    set quad_bottom [expr {$y + $quad_emitter - $half}]
    foreach {first second flip above below} [list \
        $q1 $q2 0 {out_p gnd out_n} [list $n(pd_ip) $n(pd_in)] \
        $q3 $q4 0 {out_n gnd out_p} [list $n(pd_in) $n(pd_ip)] \
        $q3 $q4 1 {out_n gnd out_p} [list $n(pd_ip) $n(pd_in)] \
        $q1 $q2 1 {out_p gnd out_n} [list $n(pd_in) $n(pd_ip)]] {
        set dir [expr {[llength $quad_rows] % 2 ? -1 : 1}]
        slots $above $below $quad_emitter
        row $quad_mid_u $y $dir [with_dummies [interleaved $first $second $quad_units $flip]] [list $quad_cell [lindex $quad_resistor 1]] quad
        lappend quad_rows $y
        set y [expr {$dir > 0 ? $y + $shared : $y + 2 * ($half - $quad_emitter) + $row_gap}]
    }
    set core_top [expr {[lindex $quad_rows end] + $half - $quad_emitter}]

    # Outer columns: base trunks and capacitors beside the quad, the reference collector and tail base trunks beside the tail,
    # the reference resistor and a gnd trunk beyond the input pair
    set size [lindex $bypass_capacitor 0]
    set cap_half [expr {$size / 2.0 + 0.6}]
    set pd_in_u [expr {$quad_right + $trunk_pitch}]
    set pd_ip_u [expr {$quad_right + 2 * $trunk_pitch}]
    set capacitor_u [expr {$pd_ip_u + 3.0 + $cap_half}]
    set cap_gnd_u [expr {$capacitor_u + $cap_half + 2.0}]
    set reference_u [expr {$pair_right + 2.5}]
    set gnd_outer [expr {$reference_u + 3.0}]
    set trunks [list \
        out_p [dict get $inner_trunks out_p] $quad_bottom $core_top \
        out_n [dict get $inner_trunks out_n] $quad_bottom $core_top \
        $n(pd_in) $pd_in_u $quad_bottom $core_top \
        $n(pd_ip) $pd_ip_u $quad_bottom $core_top \
        gnd $cap_gnd_u $quad_bottom $core_top \
        $n(tail_i) [expr {$tail_right + $trunk_pitch}] 0 $tail_top \
        $n(tail_base) [expr {$tail_right + 2 * $trunk_pitch}] 0 $tail_top \
        gnd $gnd_outer 0 $core_top]

    # Reference resistor upright beyond the input pair, from the reference bus to the gnd bus above it
    set ri_y [lindex [split [lindex [array names buses $n(ri),*] 0] ,] 1]
    set length [lindex $reference_resistor 1]
    place $reference_cell [x_of $reference_u] [expr {$ri_y + $length / 2.0 + 0.2}]
    cut via2 $reference_u $ri_y
    tap_bus $n(ri) $ri_y $reference_u
    set top_pad [expr {$ri_y + $length + 0.4}]
    set above {}
    foreach key [array names buses gnd,*] {
        set height [lindex [split $key ,] 1]
        if {$height > $top_pad + 0.5} {lappend above $height}
    }
    set gnd_y [tcl::mathfunc::min {*}$above]
    strap $reference_u $top_pad $gnd_y
    tap_bus gnd $gnd_y $reference_u

    # Jumpers from the tail collectors up to the input pair's resistors
    set ti_points {}
    for {set k -3} {$k <= 3} {incr k 2} {lappend ti_points [expr {$pair_mid + $k * $tile}]}
    set heights {}
    foreach key [array names buses $n(ti),*] {lappend heights [lindex [split $key ,] 1]}
    foreach u $ti_points {
        jumper $u $n(ti) $heights
        foreach y $heights {tap_bus $n(ti) $y $u}
    }

    # Jumpers from the input-pair collectors up to the quad emitters, placed mirror-wise
    set ci_points(p) [list [expr {$quad_mid_u - 1.5 * $tile}] [expr {$quad_mid_u + 1.5 * $tile}]]
    set ci_points(n) [list [expr {$quad_mid_u - 0.5 * $tile}] [expr {$quad_mid_u + 0.5 * $tile}]]
    foreach side_name {p n} {
        set net $n(ci_$side_name)
        set heights {}
        foreach key [array names buses $net,*] {lappend heights [lindex [split $key ,] 1]}
        foreach u $ci_points($side_name) {
            jumper $u $net $heights
            foreach y $heights {tap_bus $net $y $u}
        }
    }

    # Bleed resistors beside the tile boundary just beyond the capacitors' gnd trunk
    # Each lower head sits on its own collector bus, so the strap is the via stack alone. The
    # upper head holds the bl port on metal3, which runs clear at its height to the outer edge.
    set bleed_mid [expr {$array_start + ceil(($cap_gnd_u + 2.0 - $array_start) / $tile) * $tile}]
    set bleed_length [lindex $bleed_resistor 1]
    set route(bleed) {}
    foreach side_name {p n} offset {-1.0 1.0} {
        set u [expr {$bleed_mid + $offset}]
        set bus_y $collector_bus($side_name)
        set centre_y [expr {$bus_y + $bleed_length / 2.0 + 0.2}]
        set head_y [expr {$centre_y - $bleed_length / 2.0 - 0.2}]
        set port_y [expr {$centre_y + $bleed_length / 2.0 + 0.2}]
        place $bleed_cell [x_of $u] $centre_y

        # Lower head down to the bus
        rect via2 [expr {$u - 0.4}] [expr {$head_y - 0.2}] [expr {$u + 0.4}] [expr {$head_y + 0.2}]
        tap_bus $n(ci_$side_name) $bus_y $u

        # Upper head up to its port pad
        rect via2 [expr {$u - 0.4}] [expr {$port_y - 0.2}] [expr {$u + 0.4}] [expr {$port_y + 0.2}]
        rect metal3 [expr {$u - 0.5}] [expr {$port_y - 0.3}] [expr {$u + 0.5}] [expr {$port_y + 0.3}]
        port_label $n(bl_$side_name) metal3 [x_of $u] $port_y
        lappend route(bleed) [list $n(bl_$side_name) $n(ci_$side_name) [x_of $u] $bus_y $port_y [expr {abs($head_y - $bus_y)}]]
    }

    # Substrate ties, and each bus to the trunks of its net that reach its height
    array set span {}
    array set trunk_u {}
    set ties {}
    foreach key [lsort [array names buses]] {
        lassign [split $key ,] net y
        if {$net eq "gnd"} {
            if {[nearest $y $ties] > 2.0} {
                substrate_tie $tie_u $y
                lappend ties $y
            }
            lappend buses($key) 0 $tie_u
        }
        foreach {trunk_net u low high} $trunks {
            if {$trunk_net ne $net || $y < $low || $y > $high} continue
            lappend buses($key) $u
            cut via3 $u $y
            lappend span($net,$u) $y
            set trunk_u($net) $u
        }
    }

    # Buses; the input buses end at the pair's outer end, where their ports are
    foreach key [array names buses] {
        lassign [split $key ,] net y
        if {$net eq $n(i_p) || $net eq $n(i_n)} {lappend buses($key) $pair_right}
        set low [tcl::mathfunc::min {*}$buses($key)]
        set high [tcl::mathfunc::max {*}$buses($key)]
        rect metal3 [expr {$low - 0.2}] [expr {$y - $half}] [expr {$high + 0.2}] [expr {$y + $half}]
        if {$net eq $n(i_p) || $net eq $n(i_n)} {
            port_label $net metal3 [x_of $high] $y
        }
    }

    # Bypass capacitors beside the quad, top plates up to topmetal1 and over to their trunks
    set quad_mid [expr {([lindex $quad_rows 0] + [lindex $quad_rows end]) / 2.0}]
    foreach net [list $n(pd_ip) $n(pd_in)] offset {1 -1} {
        set yc [expr {$quad_mid + $offset * ($cap_half + 1.0)}]
        place $capacitor_cell [x_of $capacitor_u] $yc
        set u $trunk_u($net)
        rect metal6 [expr {$u - 1.0}] [expr {$yc - 1.0}] [expr {$capacitor_u - $cap_half + 2.0}] [expr {$yc + 1.0}]
        rect metal5 [expr {$u - 0.6}] [expr {$yc - 0.6}] [expr {$u + 0.6}] [expr {$yc + 0.6}]
        cut via5 $u $yc 0.45
        cut via4 $u $yc
        lappend span($net,$u) $yc
        rect metal5 [expr {$capacitor_u + $cap_half - 0.5}] [expr {$yc - 1.0}] [expr {$cap_gnd_u + 0.6}] [expr {$yc + 1.0}]
        cut via4 $cap_gnd_u $yc
        lappend span(gnd,$cap_gnd_u) $yc
    }

    # Trunk metal, each port labelled at its trunk's lower end
    set port_nets [list $n(tail_i) $n(tail_base) $n(pd_in) $n(pd_ip) gnd]
    foreach key [array names span] {
        lassign [split $key ,] net u
        set low [tcl::mathfunc::min {*}$span($key)]
        set high [tcl::mathfunc::max {*}$span($key)]
        rect metal4 [expr {$u - 0.3}] [expr {$low - 0.3}] [expr {$u + 0.3}] [expr {$high + 0.3}]
        if {$net in $port_nets && ($net ne "gnd" || $u == $gnd_outer)} {
            port_label $net metal4 [x_of $u] $low
        }
    }

    # Route lengths: emitters through the nearest jumper to the nearest collector of the stage below
    set tail_bus [expr {[lindex $tail_rows end] + [lindex $top_slots 0]}]
    set route(pair_emitter) {}
    foreach entry $lengths(pair emitter) {
        lassign $entry net u y length
        set tail_collectors {}
        foreach other $lengths(tail collector) {
            lassign $other other_net other_u other_y
            if {$other_net eq $net && abs($other_y - $tail_bus) < 0.01} {lappend tail_collectors $other_u}
        }
        set best 1e9
        foreach point $ti_points {
            set best [expr {min($best, abs($u - $point) + abs($y - $tail_bus) + [nearest $point $tail_collectors])}]
        }
        lappend route(pair_emitter) [expr {$length + $best}]
    }
    set route(quad_emitter) {}
    foreach entry $lengths(quad emitter) {
        lassign $entry net u y length
        set side_name [expr {$net eq $n(ci_p) ? "p" : "n"}]
        set pair_top -1e9
        foreach other $lengths(pair collector) {
            lassign $other other_net other_u other_y
            if {$other_net eq $net} {set pair_top [expr {max($pair_top, $other_y)}]}
        }
        set pair_collectors {}
        foreach other $lengths(pair collector) {
            lassign $other other_net other_u other_y
            if {$other_net eq $net && abs($other_y - $pair_top) < 0.01} {lappend pair_collectors $other_u}
        }
        set best 1e9
        foreach point $ci_points($side_name) {
            set best [expr {min($best, abs($u - $point) + abs($y - $pair_top) + [nearest $point $pair_collectors])}]
        }
        lappend route(quad_emitter) [expr {$length + $best}]
    }

    # Bases to their ports, collectors to the output trunks
    foreach {group key} {"quad base" quad_base "pair base" pair_base "quad collector" quad_collector} {
        set route($key) {}
        foreach entry $lengths($group) {
            lassign $entry net u y length
            set port_u [expr {[info exists trunk_u($net)] ? $trunk_u($net) : $pair_right}]
            lappend route($key) [list [expr {$length + abs($u - $port_u)}] $y $net]
        }
    }
    set route(channels) [list [expr {[lindex $quad_rows 0] + [lindex $top_slots 1]}] [expr {[lindex $quad_rows 2] + [lindex $top_slots 1]}]]
    return [array get route]
}

proc summary {name values} {
    set values [lsort -real $values]
    set total 0.0
    foreach value $values {set total [expr {$total + $value}]}
    puts [format "layout: %-40s %2d routes, %6.1f to %6.1f um, mean %6.1f um" $name [llength $values] \
        [lindex $values 0] [lindex $values end] [expr {$total / [llength $values]}]]
    set text {}
    foreach value $values {lappend text [format %.1f $value]}
    puts "layout:     [join $text { }]"
}

# Read the kit's npn13G2 and ptap1 as they are
puts "layout: reading the kit's npn13G2"
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set npn_cell npn13G2
set ptap_cell ptap1

# Generate the resistors and capacitors
puts "layout: generating resistors and capacitors"
set quad_cell [resistor_cell $quad_resistor]
set pair_cell [resistor_cell $pair_resistor]
set tail_cell [resistor_cell $tail_resistor]
set reference_cell [resistor_cell $reference_resistor]
set bleed_cell [resistor_cell $bleed_resistor]
set load_cell [resistor_cell $load_resistor]
lassign $bypass_capacitor cap_w cap_l
set capacitor_cell [device cap_cmim [list w $cap_w l $cap_l nx 1 ny 1]]

load interpolator -silent

# Draw the I core left of the centre line and the Q core as its mirror image
puts "layout: drawing the I core"
set side -1
array set route_i [core {i_p i_p i_n i_n pd_ip pd_ip pd_in pd_in tail_i tail_i tail_base tail_base_i ci_p ci_p ci_n ci_n ti ti ri ri bl_p bl_ip bl_n bl_in}]
puts "layout: drawing the Q core"
set side 1
array set route_q [core {i_p q_p i_n q_n pd_ip pd_qp pd_in pd_qn tail_i tail_q tail_base tail_base_q ci_p cq_p ci_n cq_n ti tq ri rq bl_p bl_qp bl_n bl_qn}]

# Summing load on the centre line, between the two output channels of the quads:
# out_p and out_n bars below the resistors, vcc above them
puts "layout: drawing the load"
set side 1
lassign $load_resistor load_w load_l
lassign $route_i(channels) lower upper
set load_y [expr {($lower + $upper) / 2.0 - $load_l / 2.0 - 0.2}]
set vcc_y [expr {$load_y + $load_l + 0.4}]
set out_p_u [dict get $inner_trunks out_p]
set out_n_u [dict get $inner_trunks out_n]
set bar_y(out_p) [expr {$load_y - 1.0}]
set bar_y(out_n) [expr {$load_y + 1.0}]
paint_box metal5 [expr {-$out_p_u - 0.3}] [expr {$bar_y(out_p) - 0.4}] [expr {$out_p_u + 0.3}] [expr {$bar_y(out_p) + 0.4}]
paint_box metal5 [expr {-$out_n_u - 0.3}] [expr {$bar_y(out_n) - 0.4}] [expr {$out_n_u + 0.3}] [expr {$bar_y(out_n) + 0.4}]
foreach sign {-1 1} {
    set side $sign
    cut via4 $out_p_u $bar_y(out_p)
    cut via4 $out_n_u $bar_y(out_n)
}
set side 1
foreach {u net} {-2.5 out_p 2.5 out_n} {
    place $load_cell $u [expr {$load_y + $load_l / 2.0 + 0.2}]
    paint_box metal2 [expr {$u - 0.3}] [expr {min($load_y, $bar_y($net)) - 0.2}] [expr {$u + 0.3}] [expr {max($load_y, $bar_y($net)) + 0.2}]
    foreach layer {via2 via3 via4} {
        cut $layer $u $bar_y($net)
        cut $layer $u $vcc_y
    }
}
paint_box metal5 -3.3 [expr {$vcc_y - 0.5}] 3.3 [expr {$vcc_y + 0.5}]
port_label out_p metal5 0 $bar_y(out_p)
port_label out_n metal5 0 $bar_y(out_n)
port_label vcc metal5 0 $vcc_y

# Route lengths
puts "layout: route lengths in um"
foreach core {I Q} {
    array set route [array get route_[string tolower $core]]
    summary "$core input-pair emitter to the tail" $route(pair_emitter)
    summary "$core quad emitter to the input pair" $route(quad_emitter)
    foreach {name key} {"input-pair base to its port" pair_base "quad base to its trunk" quad_base} {
        set values {}
        foreach entry $route($key) {lappend values [lindex $entry 0]}
        summary "$core $name" $values
    }
    foreach net {out_p out_n} u [list $out_p_u $out_n_u] {
        set values {}
        foreach entry $route(quad_collector) {
            lassign $entry length y collector_net
            if {$collector_net ne $net} continue
            lappend values [expr {$length + abs($bar_y($net) - $y) + abs($u - 2.5) + 1.0}]
        }
        summary "$core quad collector to the $net load" $values
    }
    foreach entry $route(bleed) {
        lassign $entry port net x bus_y port_y length
        puts [format "layout: %s bleed strap %-6s to %-4s %4.1f um, resistor at x = %6.1f um, y = %5.1f to %5.1f um" \
            $core $port $net $length $x $bus_y $port_y]
    }
}

# Write the GDS
select top cell
set bounds [box values]
puts [format "layout: interpolator is %.2f um by %.2f um" [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
file mkdir [file dirname $output]
gds write $output
puts "layout: wrote $output"
quit -noprompt
