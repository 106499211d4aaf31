# Layout of resonator1 and its cells: magic -dnull -noconsole -rcfile <kit magicrc> layout/resonator1.tcl

# Coordinates are in um. The OTA is mirrored about x = 0, and loops over side (-1 for the
# n half, 1 for the p half) draw both halves from the same numbers.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# contact centred on x y, at least height tall
proc via {type x y {height 0}} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32} $type]
    set half [expr {max($size, $height) / 2.0}]
    rect $type [expr {$x - $size / 2}] [expr {$y - $half}] [expr {$x + $size / 2}] [expr {$y + $half}]
}

# via stack from metal bottom to metal top
# The pads on metal 1 and 2 are flat, so that a stack fits on a tap ring between two gate bars.
proc stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        foreach metal [list $level [expr {$level + 1}]] {
            lassign [dict get {1 {0.18 0.13} 2 {0.2 0.14} 3 {0.25 0.25} 4 {0.25 0.25}} $metal] half_x half_y
            rect m$metal [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
        via via$level $x $y
    }
}

proc label_on {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# one row of a device from the kit's generator, in its own tap ring
# The ring has metal 1 on its top and bottom sides only, so gate bars leave over its ends.
# Returns the cell, the ring's half width and half height, and the offset of the gate pads.
proc mos {model width length fingers} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $width l $length nf $fingers guard 1 viagt 100 viagb 100]
    set scale [cif scale out]
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    set pad [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    return [list $cell [expr {$x2 * $scale}] [expr {$y2 * $scale}] [expr {$width / 2.0 + $pad}]]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# x of each source and drain stripe, the first at the inner end
proc stripes {x fingers length side} {
    set pitch [expr {$length + 0.29}]
    set result {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend result [expr {$side * ($x + ($k - $fingers / 2.0) * $pitch)}]
    }
    return $result
}

# metal 2 bus over the given stripes, out to reach
# Each via gets a metal 1 pad, because the stripes are narrower than via1.
proc bus {xs y1 y2 reach} {
    foreach x $xs {
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
        via via1 $x [expr {($y1 + $y2) / 2}] [expr {abs($y2 - $y1)}]
    }
    set ends [concat $xs $reach]
    rect m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] $y1 [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] $y2
}

# bus ranges over a diffusion, top first
# A bus is at most 1 um tall, because its area over the fingers loads its net.
proc lanes {y width count} {
    set gap 0.3
    set height [expr {min(1.0, ($width - 0.2 - $gap * ($count - 1)) / $count)}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set top [expr {$y + ($count * $height + ($count - 1) * $gap) / 2 - $i * ($height + $gap)}]
        lappend result [list [expr {$top - $height}] $top]
    }
    return $result
}

proc every {list start step} {
    set result {}
    for {set i $start} {$i < [llength $list]} {incr i $step} {
        lappend result [lindex $list $i]
    }
    return $result
}

# bus ranges of the given height spread over a diffusion, top first
# Used where the buses load a fold node, since the gaps set their coupling to one another.
proc spread {y width count height} {
    set step [expr {($width - 0.3 - $height) / ($count - 1)}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set top [expr {$y + $width / 2.0 - 0.15 - $i * $step}]
        lappend result [list [expr {$top - $height}] $top]
    }
    return $result
}

proc ota {} {
    # sizes from xschem/ota.sch: total width, length, fingers
    set pair_w 200;   set pair_l 0.35;  set pair_nf 40     ;# M1 M2
    set tail_w 70;    set tail_l 1;     set tail_nf 36     ;# M3
    set source_w 544; set source_l 1;   set source_nf 68   ;# M4 M5
    set pcasc_w 144;  set pcasc_l 0.4;  set pcasc_nf 24    ;# M6 M7
    set ncasc_w 33;   set ncasc_l 0.5;  set ncasc_nf 11    ;# M8 M9
    set sink_w 16;    set sink_l 1;     set sink_nf 8      ;# M10 M11
    set cmsink_w 18;  set cmsink_l 1;   set cmsink_nf 9    ;# M12 M13
    set comp_w 10.5;  set comp_l 10.5                      ;# C1 C2
    set zero_l 20                                          ;# R1 R2

    # rows each device is folded into
    set tail_rows 3
    set source_rows 4
    set pcasc_rows 2
    set ncasc_rows 1
    set sink_rows 1
    set cmsink_rows 1

    # where the delay cells take the bias pins along their lines
    # They rise on metal 3 through the centre, so the vssa links keep 0.95 um clear of the outermost.
    set pin_x {vbpc 0 vdda 6 vbn 2.4 vbp -2.4 vbnc 3.6 cmfb -3.6}

    cellname create ota
    load ota

    # devices
    # A row of the input pair holds both halves and a dummy finger at each end.
    if {$pair_nf % 4} {error "the input pair needs a multiple of 4 fingers"}
    set units [expr {$pair_nf / 2}]
    foreach {name model w l nf rows} [list \
            pair nfet_01v8_lvt $pair_w $pair_l [expr {$pair_nf + 2}] 1 \
            tail nfet_01v8 $tail_w $tail_l $tail_nf $tail_rows \
            source pfet_01v8 $source_w $source_l $source_nf $source_rows \
            pcasc pfet_01v8 $pcasc_w $pcasc_l $pcasc_nf $pcasc_rows \
            ncasc nfet_01v8 $ncasc_w $ncasc_l $ncasc_nf $ncasc_rows \
            sink nfet_01v8 $sink_w $sink_l $sink_nf $sink_rows \
            cmsink nfet_01v8 $cmsink_w $cmsink_l $cmsink_nf $cmsink_rows] {
        if {$nf % $rows} {error "$name: $nf fingers do not fold into $rows rows"}
        set fingers($name) [expr {$nf / $rows}]
        set rowcount($name) $rows
        set finger_w($name) [expr {double($w) / ($name eq "pair" ? $pair_nf : $nf)}]
        set length($name) $l
        lassign [mos $model $finger_w($name) $l $fingers($name)] cell($name) half_x($name) half_y($name) gate($name)
    }
    set rowcount(pair) 2
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $comp_w l $comp_l]
    set scale [cif scale out]
    lassign [lmap v [cellname list property $cap FIXED_BBOX] {expr {$v * $scale}}] cap_left cap_bottom cap_right cap_top
    set zero [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w 5.73 l $zero_l]
    lassign [lmap v [cellname list property $zero FIXED_BBOX] {expr {$v * $scale}}] - - zero_half_x zero_half_y

    # floorplan across: centre column, channel of trunks, side column, supply trunk
    # Under the sources, the side column holds the nmos above the capacitor, then a vssa trunk, then
    # the resistor.
    set centre [expr {max($half_x(pair), $half_x(tail)) + 0.6}]
    set trunk_in [expr {$centre + 0.8}]
    set trunk_fold [expr {$centre + 2.2}]
    set trunk_out [expr {$centre + 3.6}]
    set trunk_sink [expr {$centre + 5.0}]
    set inner [expr {$centre + 7.0}]
    set gate_x [expr {$inner - 0.8}]
    set cap_x [expr {$inner - $cap_left - 0.2}]
    set ground [expr {$cap_x - $cap_left + 1.8}]
    foreach name {ncasc sink cmsink} {
        set column($name) [expr {$inner + $half_x($name)}]
        set ground [expr {max($ground, $inner + 2 * $half_x($name) + 0.9)}]
    }
    set zero_x [expr {$ground + 1.3 + $zero_half_x}]
    set column(source) [expr {$inner + $half_x(source)}]
    set outer [expr {max($zero_x + $zero_half_x, $inner + 2 * $half_x(source)) + 1.0}]
    set column(pcasc) [expr {$half_x(pcasc) + 0.35}]

    # floorplan down: pmos under the vdda rail at y = 0, then nmos
    # Rings are kept 0.5 um apart, because the contacts of two cells must not overlap.
    foreach name [array names rowcount] {
        set row_pitch($name) [expr {2 * $half_y($name) + 0.5}]
        set height($name) [expr {$row_pitch($name) * $rowcount($name)}]
    }
    set y(source) 0
    set y(pcasc) 0
    set pmos_bottom [expr {-max($height(source), $height(pcasc))}]
    set nmos_top [expr {$pmos_bottom - 2.0}]
    set y(pair) $nmos_top
    set y(tail) [expr {$y(pair) - $height(pair)}]
    set y(ncasc) $nmos_top
    set y(cmsink) [expr {$y(ncasc) - $height(ncasc)}]
    set y(sink) [expr {$y(cmsink) - $height(cmsink)}]
    set active_bottom [expr {min($y(tail) - $height(tail), $y(sink) - $height(sink))}]
    # zero resistors beside the active area, platep and platen at their bottom ends
    set zero_y [expr {$active_bottom + $zero_half_y - 0.5}]
    set plate_y [expr {$zero_y - $zero_l / 2.0 - 1.0}]

    # A bottom plate keeps 1.2 um from other metal 3, and the capacitor sits just under the sinks,
    # low enough that the strap from the resistor's foot crosses its top plate.
    set cap_y [expr {min($y(sink) - $height(sink) - 0.2 - $cap_top, $plate_y + $cap_top - 1.3)}]
    set rail_y [expr {min($active_bottom - 1.2, $cap_y + $cap_bottom - 1.2)}]

    # row centres
    foreach name [array names rowcount] {
        set centres($name) {}
        for {set r 0} {$r < $rowcount($name)} {incr r} {
            lappend centres($name) [expr {$y($name) - $half_y($name) - $r * $row_pitch($name)}]
        }
    }

    # placement
    foreach name {pair tail} {
        foreach yc $centres($name) {
            place $cell($name) 0 $yc
        }
    }
    foreach name {source pcasc ncasc sink cmsink} {
        foreach yc $centres($name) {
            place $cell($name) [expr {-$column($name)}] $yc
            place $cell($name) $column($name) $yc
        }
    }
    place $cap [expr {-$cap_x}] $cap_y
    place $cap $cap_x $cap_y h
    rect nwell [expr {-$outer - 0.8}] 0.6 [expr {$outer + 0.8}] [expr {$pmos_bottom - 0.4}]

    # supply rails and trunks
    rect m1 [expr {-$outer - 0.6}] -0.115 [expr {$outer + 0.6}] 0.6
    rect m3 [expr {-$outer - 0.6}] [expr {$rail_y - 1.2}] [expr {$outer + 0.6}] $rail_y
    foreach side {-1 1} {
        set x_outer [expr {$side * $outer}]
        rect m3 [expr {$x_outer - 0.6}] 0.6 [expr {$x_outer + 0.6}] [expr {$pmos_bottom + 0.3}]
        stack $x_outer 0.25 1 3
        rect m3 [expr {$side * $ground - 0.6}] [expr {$nmos_top + 0.3}] [expr {$side * $ground + 0.6}] $rail_y
    }
    label_on vdda m1 0 0.25
    label_on vssa m3 0 [expr {$rail_y - 0.6}]

    # tap rings
    foreach side {-1 1} {
        foreach name {source ncasc cmsink sink} edge {1 -1 -1 -1} {
            set x_tie [expr {$side * ($name eq "source" ? $outer : $ground)}]
            foreach yc $centres($name) {
                set ring [expr {$yc + $edge * $half_y($name)}]
                rect m1 [expr {$side * ($column($name) + $half_x($name) - 0.3)}] [expr {$ring - 0.115}] $x_tie [expr {$ring + 0.115}]
                stack $x_tie $ring 1 3
            }
        }
        set bar [expr {$side * ($column(pcasc) + $half_x(pcasc) + 0.6)}]
        foreach yc $centres(pcasc) {
            set ring [expr {$yc + $half_y(pcasc)}]
            rect m1 [expr {$side * ($column(pcasc) + $half_x(pcasc) - 0.3)}] [expr {$ring - 0.115}] $bar [expr {$ring + 0.115}]
        }
        rect m1 [expr {$bar - 0.15}] [expr {$ring - 0.115}] [expr {$bar + 0.15}] 0
    }

    # buses, even stripes on the upper one
    set nets(source) {vdda fold_pmos}
    set nets(pcasc) {fold out}
    set nets(ncasc) {out sink}
    set nets(cmsink) {sink vssa}
    set nets(sink) {sink vssa}
    foreach side {-1 1} {
        foreach net {fold fold_pmos out sink vdda vssa} x [list $trunk_fold $trunk_sink $trunk_out $trunk_sink $outer $ground] {
            set trunk_x($net) [expr {$side * $x}]
        }
        foreach name {source pcasc ncasc cmsink sink} {
            foreach yc $centres($name) {
                set xs [stripes $column($name) $fingers($name) $length($name) $side]
                set ranges [expr {$name in {source pcasc} ? [spread $yc $finger_w($name) 2 0.5] : [lanes $yc $finger_w($name) 2]}]
                foreach lane $ranges net $nets($name) parity {0 1} {
                    lassign $lane y1 y2
                    bus [every $xs $parity 2] $y1 $y2 $trunk_x($net)
                    via via2 $trunk_x($net) [expr {($y1 + $y2) / 2}] [expr {min($y2 - $y1, 1.0)}]
                    lappend span($net) $y1 $y2
                }
            }
        }
    }

    # gate bars, rows joined at the inner end
    # Under 0.5 um long, the bottom gate pads are too small alone, so a second bar joins them.
    foreach name {source pcasc ncasc cmsink sink} {
        set pitch [expr {$length($name) + 0.29}]
        set reach [expr {$name eq "pcasc" ? 0 : $gate_x}]
        set bars {}
        foreach yc $centres($name) {
            set y_gate [expr {$yc + $gate($name)}]
            lappend bars $y_gate
            foreach side {-1 1} {
                set far [expr {$column($name) + ($fingers($name) / 2.0 - 0.5) * $pitch + $length($name) / 2 - 0.02}]
                rect m1 [expr {$side * $far}] [expr {$y_gate - 0.115}] [expr {$side * $reach}] [expr {$y_gate + 0.115}]
                if {$length($name) < 0.5} {
                    set near [expr {2 * $column($name) - $far}]
                    rect m1 [expr {$side * $far}] [expr {$yc - $gate($name) - 0.115}] [expr {$side * $near}] [expr {$yc - $gate($name) + 0.115}]
                }
            }
        }
        foreach side {-1 1} {
            rect m1 [expr {$side * $reach - 0.15}] [expr {[lindex $bars end] - 0.115}] \
                [expr {$side * $reach + 0.15}] [expr {[lindex $bars 0] + 0.115}]
        }
        set top_bar($name) [lindex $bars 0]
    }
    label_on vbpc m1 0 $top_bar(pcasc)

    # vbp, vbnc and cmfb across the centre on metal 4
    # The vbp stack sits between the first two rows, because the top row is under the vdda rail.
    foreach name {source ncasc cmsink} net {vbp vbnc cmfb} {
        set y_gate [expr {$rowcount($name) > 1 ? [lindex $centres($name) 0] - $half_y($name) - 0.25 : $top_bar($name) + 0.4}]
        foreach side {-1 1} {
            rect m1 [expr {$side * $gate_x - 0.15}] $top_bar($name) [expr {$side * $gate_x + 0.15}] $y_gate
            stack [expr {$side * $gate_x}] $y_gate 1 4
        }
        rect m4 [expr {-$gate_x}] [expr {$y_gate - 0.25}] $gate_x [expr {$y_gate + 0.25}]
        label_on $net m4 0 $y_gate
        set bias_y($name) $y_gate
    }

    # tail
    # Its top gate bar reaches the sinks' joins at gate_x, so vbn stays on metal 1.
    set pitch [expr {$tail_l + 0.29}]
    set link [expr {$half_x(tail) + 0.5}]
    set xs [stripes 0 $fingers(tail) $tail_l 1]
    set clear [expr {[tcl::mathfunc::max {*}[lmap {name x} $pin_x {expr {$name eq "vdda" ? 0 : abs($x)}}]] + 0.95}]
    set vssa_x [expr {max(round($half_x(tail) / 2 / $pitch), ceil($clear / $pitch)) * $pitch}]
    foreach yc $centres(tail) {
        set y_gate [expr {$yc + $gate(tail)}]
        set reach [expr {$yc == [lindex $centres(tail) 0] ? $gate_x : $link}]
        rect m1 [expr {-$reach}] [expr {$y_gate - 0.115}] $reach [expr {$y_gate + 0.115}]
        lassign [lanes $yc $finger_w(tail) 2] upper lower
        bus [every $xs 0 2] {*}$upper 0
        via via2 0 [expr {([lindex $upper 0] + [lindex $upper 1]) / 2}] [expr {min([lindex $upper 1] - [lindex $upper 0], 1.0)}]
        bus [every $xs 1 2] {*}$lower [list [expr {-$vssa_x}] $vssa_x]
        foreach side {-1 1} {
            via via2 [expr {$side * $vssa_x}] [expr {([lindex $lower 0] + [lindex $lower 1]) / 2}] [expr {min([lindex $lower 1] - [lindex $lower 0], 1.0)}]
        }
        lappend span(tail) {*}$upper
    }
    set vbn_y [expr {[lindex $centres(tail) 0] + $gate(tail)}]
    foreach side {-1 1} {
        rect m1 [expr {$side * $gate_x - 0.15}] [expr {$vbn_y - 0.115}] [expr {$side * $gate_x + 0.15}] [expr {$top_bar(sink) + 0.115}]
    }
    label_on vbn m1 0 $vbn_y

    # vssa links up from the rail, tied to every ring they pass
    foreach side {-1 1} {
        rect m1 [expr {$side * $link - 0.15}] [expr {[lindex $centres(tail) end] + $gate(tail) - 0.115}] \
            [expr {$side * $link + 0.15}] [expr {[lindex $centres(tail) 0] + $gate(tail) + 0.115}]
        rect m3 [expr {$side * $vssa_x - 0.4}] $rail_y [expr {$side * $vssa_x + 0.4}] [expr {[lindex $centres(pair) 0] - $half_y(pair) + 0.3}]
        foreach name {tail pair} {
            foreach yc $centres($name) {
                stack [expr {$side * $vssa_x}] [expr {$yc - $half_y($name)}] 1 3
            }
        }
    }

    # input pair, ABBA over BAAB in two-finger units
    # A is M1 (inp, foldn) and B is M2 (inn, foldp).
    set pitch [expr {$pair_l + 0.29}]
    set half_w [expr {$finger_w(pair) / 2}]
    set edge [expr {max($pair_l / 2 - 0.02, 0.185)}]
    set xs [stripes 0 $fingers(pair) $pair_l 1]
    foreach yc $centres(pair) row {0 1} {
        set drains {A {} B {}}
        set pads {A {} B {}}
        for {set u 0} {$u < $units} {incr u} {
            set kind [string index [expr {$row ? "BAAB" : "ABBA"}] [expr {$u % 4}]]
            dict lappend drains $kind [lindex $xs [expr {2 * $u + 2}]]
            dict lappend pads $kind [expr {([lindex $xs [expr {2 * $u + 1}]] + [lindex $xs [expr {2 * $u + 2}]]) / 2}] \
                [expr {([lindex $xs [expr {2 * $u + 2}]] + [lindex $xs [expr {2 * $u + 3}]]) / 2}]
        }
        lassign [spread $yc $finger_w(pair) 3 0.5] lane_a lane_tail lane_b
        bus [dict get $drains A] {*}$lane_a [expr {-$trunk_fold}]
        bus [concat [lindex $xs 0] [every $xs 1 2] [lindex $xs end]] {*}$lane_tail 0
        bus [dict get $drains B] {*}$lane_b $trunk_fold
        foreach lane [list $lane_a $lane_tail $lane_b] x [list [expr {-$trunk_fold}] 0 $trunk_fold] net {foldn tail foldp} {
            via via2 $x [expr {([lindex $lane 0] + [lindex $lane 1]) / 2}] [expr {min([lindex $lane 1] - [lindex $lane 0], 1.0)}]
            lappend span($net) {*}$lane
        }

        # gates, A from the top pads and B from the bottom pads
        # Each via sits 0.05 um off its pad, away from the stripes, and the pad is stretched to hold it.
        foreach kind {A B} out {1 -1} reach [list [expr {-$trunk_in}] $trunk_in] {
            set y_gate [expr {$yc + $out * ($gate(pair) + 0.05)}]
            foreach x [dict get $pads $kind] {
                rect m1 [expr {$x - $edge}] [expr {$y_gate - $out * 0.05}] [expr {$x + $edge}] [expr {$y_gate + $out * 0.16}]
                via via1 $x $y_gate
                rect m1 [expr {$x - $edge}] [expr {$yc - $out * $gate(pair) - 0.12}] [expr {$x + $edge}] [expr {$yc - $out * $gate(pair) + 0.12}]
            }
            set ends [concat [dict get $pads $kind] $reach]
            rect m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.3}] [expr {$y_gate - 0.16}] [expr {[tcl::mathfunc::max {*}$ends] + 0.3}] [expr {$y_gate + 0.16}]
            via via2 $reach $y_gate
            lappend span(in$kind) $y_gate
        }

        # dummy gates to tail
        foreach side {-1 1} {
            set x0 [expr {$side * [lindex $xs end]}]
            set x1 [expr {$x0 - $side * $pitch}]
            set pad [expr {$x0 - $side * $pitch / 2}]
            rect m1 [expr {$x0 + $side * 0.115}] [expr {$yc + $half_w - 0.2}] [expr {$x1 - $side * 0.115}] [expr {$yc + $half_w}]
            rect m1 [expr {$x0 + $side * 0.115}] [expr {$yc + $half_w - 0.2}] $pad [expr {$yc + $gate(pair) + 0.115}]
            rect m1 [expr {$pad - $edge}] [expr {$yc - $gate(pair) - 0.12}] [expr {$pad + $edge}] [expr {$yc - $gate(pair) + 0.12}]
        }
    }

    # compensation capacitors, bottom plates crossed on metal 4 over the tail
    # Each bottom plate leaves from the metal 4 strip on its inner edge.
    set strip_x [expr {$cap_x + $cap_left + 0.3}]
    foreach side {-1 1} cross {-2.0 2.0} {
        set yb [expr {$cap_y + $cross}]
        rect m4 [expr {-$side * $trunk_out}] [expr {$yb - 0.25}] [expr {$side * $strip_x}] [expr {$yb + 0.25}]
        stack [expr {-$side * $trunk_out}] $yb 3 4
        lappend span(out) $yb
    }

    # zero resistors and their straps
    # The output strap keeps 0.85 um from the bias lines and their stacks at gate_x.
    set head [expr {$zero_y + $zero_l / 2.0 + 1.0}]
    set out_strap {}
    foreach offset {0 0.35 -0.35 0.7 -0.7} {
        set candidate [expr {$head + $offset}]
        if {[tcl::mathfunc::min {*}[lmap {name level} [array get bias_y] {expr {abs($level - $candidate)}}]] >= 0.85} {
            set out_strap $candidate
            break
        }
    }
    if {$out_strap eq ""} {error "the outp strap meets a bias line"}
    if {$zero_y + $zero_half_y > $nmos_top} {error "the resistors reach into the pmos"}
    foreach side {-1 1} {
        place $zero [expr {$side * $zero_x}] $zero_y [flip $side]
        rect m4 [expr {$side * $cap_x}] [expr {$plate_y - 0.25}] [expr {$side * ($zero_x + 0.3)}] [expr {$plate_y + 0.25}]
        stack [expr {$side * $zero_x}] $plate_y 1 4
        rect m4 [expr {$side * $trunk_out}] [expr {$out_strap - 0.25}] [expr {$side * ($zero_x + 0.3)}] [expr {$out_strap + 0.25}]
        stack [expr {$side * $zero_x}] $out_strap 1 4
        stack [expr {$side * $trunk_out}] $out_strap 3 4

        # guard ring to the vssa trunk
        set ring_x [expr {$side * ($zero_x - $zero_half_x)}]
        rect m1 [expr {$side * $ground}] [expr {$zero_y - 0.15}] [expr {$ring_x + $side * 0.23}] [expr {$zero_y + 0.15}]
        rect mcon [expr {$ring_x - $side * 0.085}] [expr {$zero_y - 0.085}] [expr {$ring_x + $side * 0.085}] [expr {$zero_y + 0.085}]
        stack [expr {$side * $ground}] $zero_y 1 3
    }
    lappend span(out) $out_strap

    # second fold trunk
    # The sources have a fold trunk of their own, outside the output trunk, so that their buses
    # never meet the cascodes' output buses. The two trunks join between the pmos and the nmos.
    set band [expr {$pmos_bottom - 1.0}]
    foreach side {-1 1} {
        rect m2 [expr {$side * ($trunk_fold - 0.3)}] [expr {$band - 0.25}] [expr {$side * ($trunk_sink + 0.3)}] [expr {$band + 0.25}]
        foreach x [list $trunk_fold $trunk_sink] {
            via via2 [expr {$side * $x}] $band
        }
        rect m3 [expr {$side * $trunk_sink - 0.4}] [expr {$band - 0.4}] [expr {$side * $trunk_sink + 0.4}] [expr {[tcl::mathfunc::max {*}$span(fold_pmos)] + 0.3}]
    }
    lappend span(fold) $band

    # trunks
    foreach side {-1 1} half {n p} {
        foreach net {fold out sink} x [list $trunk_fold $trunk_out $trunk_sink] {
            set ys [expr {$net eq "fold" ? [concat $span(fold) $span(fold$half)] : $span($net)}]
            set top [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
            rect m3 [expr {$side * $x - 0.4}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$side * $x + 0.4}] $top
        }
        label_on out$half m3 [expr {$side * $trunk_out}] [expr {[tcl::mathfunc::max {*}$span(out)] + 0.15}]
        set ys $span(in[expr {$side < 0 ? "A" : "B"}])
        set top [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect m3 [expr {$side * $trunk_in - 0.4}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$side * $trunk_in + 0.4}] $top
        label_on in[expr {$side < 0 ? "p" : "n"}] m3 [expr {$side * $trunk_in}] [expr {$top - 0.1}]
    }
    rect m3 -0.4 [expr {[tcl::mathfunc::min {*}$span(tail)] - 0.3}] 0.4 [expr {[tcl::mathfunc::max {*}$span(tail)] + 0.3}]

    # pins for the delay cells: x, y and the metal of the line each rises from
    global ota_pins
    set out_y [expr {[tcl::mathfunc::max {*}$span(out)] + 0.15}]
    set ota_pins [dict create \
        outn [list [expr {-$trunk_out}] $out_y 3] outp [list $trunk_out $out_y 3] \
        inp [list [expr {-$trunk_in}] [expr {[tcl::mathfunc::max {*}$span(inA)] + 0.2}] 3] \
        inn [list $trunk_in [expr {[tcl::mathfunc::max {*}$span(inB)] + 0.2}] 3] \
        vbpc [list 0 $top_bar(pcasc) 1] vdda [list 0 0.25 1] vbn [list 0 $vbn_y 1] \
        vbp [list 0 $bias_y(source) 4] vbnc [list 0 $bias_y(ncasc) 4] cmfb [list 0 $bias_y(cmsink) 4] \
        reach $gate_x rail [expr {$rail_y - 0.6}] outer $outer]
}


# resonator1: both delay cells side by side in one row of devices, under one channel of metal 2
# tracks, with the capacitor arrays above the channel. Each device terminal rises on metal 3 (a
# capacitor plate on metal 4) to the track of its net. The row starts at the centre of each delay
# cell, over its OTA, and skips the risers of the OTA pins. Positions along the row are u, measured
# outwards from the centre of a delay cell, and side mirrors them as in the OTA.

set globals {vcm ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa vddd vssd}

proc net {cell name} {
    global ports globals
    if {[dict exists $ports($cell) $name]} {return [dict get $ports($cell) $name]}
    if {$name in $globals} {return $name}
    return ${cell}_$name
}

# terminal joining x y to the track of its net
proc riser {cell name x y layer} {
    global risers
    lappend risers [list [net $cell $name] $x $y $layer]
}

proc terminal {cell name x y bottom} {
    stack $x $y $bottom 3
    riser $cell $name $x $y m3
}

# next stretch of the row on one side that keeps clear of the windows left for the arrays and the
# OTA pins
proc slot {cell side width} {
    global cursor windows
    set start $cursor($cell,$side)
    foreach window [lsort -real -index 0 $windows($cell)] {
        lassign $window from to
        if {$start < $to && $start + $width > $from} {set start $to}
    }
    set cursor($cell,$side) [expr {$start + $width}]
    return $start
}

proc flip {side} {
    return [expr {$side < 0 ? "h" : 0}]
}

# one MOS: nets of the even stripes, the odd stripes, the gate and the body
# The even stripes rise left of the ring and the odd ones too, or right of the gate when nf is 1.
proc device {cell side model w l nf nets} {
    global origin
    lassign $nets even odd gate body
    set finger [expr {double($w) / $nf}]
    lassign [mos $model $finger $l $nf] name half_x half_y gate_y
    set gate_u [expr {1.6 + 2 * $half_x + 0.4}]
    set width [expr {$gate_u + ($nf == 1 ? 1.8 : 1.0)}]
    set u [slot $cell $side $width]
    set x0 $origin($cell)
    set uc [expr {$u + 1.6 + $half_x}]
    place $name [expr {$x0 + $side * $uc}] 0 [flip $side]

    set pitch [expr {$l + 0.29}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x0 + $side * ($uc + ($k - $nf / 2.0) * $pitch)}]
    }
    set even_x [expr {$x0 + $side * ($u + 1.1)}]
    set gate_x [expr {$x0 + $side * ($u + $gate_u)}]
    if {$nf == 1} {
        set odd_x [expr {$x0 + $side * ($u + $gate_u + 0.8)}]
        set half [expr {min(1.0, $finger - 0.16) / 2}]
        set lane_even [list [expr {-$half}] $half]
        set lane_odd $lane_even
    } else {
        set odd_x [expr {$x0 + $side * ($u + 0.3)}]
        lassign [lanes 0 $finger 2] lane_even lane_odd
    }
    foreach parity {0 1} lane [list $lane_even $lane_odd] x [list $even_x $odd_x] name [list $even $odd] {
        lassign $lane y1 y2
        set y [expr {($y1 + $y2) / 2}]
        if {$nf == 1 && $parity == 0} {
            # A single finger's two buses would share a lane less than 0.14 um apart, so the
            # even stripe leaves on metal 1 instead.
            rect m1 $x $y1 [expr {[lindex $xs 0] + $side * 0.13}] $y2
            terminal $cell $name $x $y 1
        } else {
            bus [every $xs $parity 2] $y1 $y2 $x
            terminal $cell $name $x $y 2
        }
    }

    # gate bars, top and bottom, so that no gate pad is left as a scrap of metal 1
    set reach [expr {$x0 + $side * ($uc - ($nf / 2.0 - 0.5) * $pitch - max($l / 2 - 0.02, 0.145))}]
    foreach y [list $gate_y [expr {-$gate_y}]] {
        rect m1 $reach [expr {$y - 0.115}] $gate_x [expr {$y + 0.115}]
    }
    rect m1 [expr {$gate_x - 0.15}] [expr {-$gate_y - 0.115}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.115}]
    terminal $cell $gate $gate_x $gate_y 1

    set body_x [expr {$x0 + $side * ($u + 1.95)}]
    terminal $cell $body $body_x $half_y 1
    return [list $u [expr {$u + $width}]]
}

# one MIM capacitor in the row, never flipped; both plates rise on metal 4
# It sits 0.6 um into its slot, because a MIM keeps 1.34 um from any other metal 3.
proc capacitor {cell side w top bottom} {
    global origin
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    set half [expr {$w / 2.0 + 0.93}]
    set u [slot $cell $side [expr {2 * $half + 1.8}]]
    set xc [expr {$origin($cell) + $side * ($u + 0.6 + $half)}]
    place $cap $xc 0
    riser $cell $top [expr {$xc - 0.73}] [expr {$w / 2.0 - 0.5}] m4
    riser $cell $bottom [expr {$xc + $w / 2.0 + 0.67}] [expr {$w / 2.0 - 0.2}] m4
}

proc tgate {cell side a b on onb {sizes {10 0.15 4 25 0.35 4}}} {
    lassign $sizes nw nl nnf pw pl pnf
    device $cell $side nfet_01v8_lvt $nw $nl $nnf [list $a $b $on vssa]
    device $cell $side pfet_01v8_lvt $pw $pl $pnf [list $a $b $onb vdda]
}

proc bswitch {cell side a b on} {
    device $cell $side nfet_01v8_lvt 8 0.15 2 [list $a $b $on vssa]
}

# common-mode feedback, one half
proc cmfb_half {cell side s} {
    set small {0.42 0.15 1 0.84 0.35 1}
    tgate $cell $side bottom_$s out$s ph2 ph2b $small
    capacitor $cell $side 5 cmfb out$s
    tgate $cell $side top_$s cmfb ph2 ph2b $small
    capacitor $cell $side 3.5 top_$s bottom_$s
    tgate $cell $side bottom_$s vcm ph1 ph1b $small
    tgate $cell $side top_$s vbn ph1 ph1b $small
}

# bootstrapped input switch, from xschem/input_switch.sch
# It sits over its own cut of the substrate, whose taps are vssd, so that vssd and vssa stay apart.
proc input_switch {cell side in out on onb s} {
    set first [slot $cell $side 0.5]
    device $cell $side nfet_01v8_lvt 8 0.15 4 [list $in $out gate$s vssd]
    capacitor $cell $side 14 top$s bottom$s
    device $cell $side pfet_01v8 2 0.15 1 [list top$s vddd gate$s top$s]
    device $cell $side nfet_01v8 2 0.15 1 [list bottom$s vssd $onb vssd]
    device $cell $side nfet_01v8_lvt 2 0.15 1 [list $in bottom$s gate$s vssd]
    device $cell $side pfet_01v8 2 0.15 1 [list gate$s top$s ctl$s top$s]
    device $cell $side pfet_01v8 1 0.15 1 [list bottom$s ctl$s $onb top$s]
    device $cell $side nfet_01v8 1 0.15 1 [list ctl$s bottom$s gate$s vssd]
    device $cell $side pfet_01v8 0.42 0.15 1 [list ctl$s top$s gate$s top$s]
    device $cell $side nfet_01v8 1 0.15 1 [list ctl$s bottom$s $on vssd]
    device $cell $side nfet_01v8_lvt 8 0.15 4 [list gate$s $on vddd vssd]
    capacitor $cell $side 2.5 ctl$s vssd
    global origin cursor
    set from [expr {$origin($cell) + $side * $first}]
    set to [expr {$origin($cell) + $side * $cursor($cell,$side)}]
    rect isosub $from -9 $to 9
}

# switches of one half next to the OTA, those on the virtual ground and the output first
proc delay_half {cell side s ring} {
    bswitch $cell $side sum$s vg$s bph2e
    bswitch $cell $side c3i$s vg$s bph1e
    tgate $cell $side c2o$s out$s ph2 ph2b
    tgate $cell $side c3o$s out$s ph1 ph1b
    tgate $cell $side {*}$ring ph1 ph1b
    cmfb_half $cell $side $s
    bswitch $cell $side c2o$s vcm bph1
    bswitch $cell $side c3o$s vcm bph2
    bswitch $cell $side c3i$s vcm bph2
    bswitch $cell $side sum$s vcm bph1e
}

# the OTA, as a subcell, with its pins rising from inside it
# The bias pins take fixed offsets along their lines, clear of one another. The OTA sits 7 um
# under the row, so that the switches next to its pins fit over it.
proc amplifier {cell} {
    global origin cursor windows ota_pins
    set x0 $origin($cell)
    set dy -7.0
    place ota $x0 $dy
    foreach {name net} {outn outn inp vgn inn vgp outp outp} {
        lassign [dict get $ota_pins $name] x y
        riser $cell $net [expr {$x0 + $x}] [expr {$y + $dy}] m3
    }
    foreach {name x} {vbpc 0 vdda 6 vbn 2.4 vbp -2.4 vbnc 3.6 cmfb -3.6} {
        lassign [dict get $ota_pins $name] - y bottom
        if {abs($x) > [dict get $ota_pins reach] - 1.0} {error "$name pin is off its line"}
        set top [expr {max($bottom, 3)}]
        stack [expr {$x0 + $x}] [expr {$y + $dy}] [expr {min($bottom, 3)}] $top
        riser $cell $name [expr {$x0 + $x}] [expr {$y + $dy}] m3
    }
    set rail [expr {[dict get $ota_pins rail] + $dy}]
    set half [expr {[dict get $ota_pins outer] + 2.65}]
    rect m3 [expr {$x0 - $half}] [expr {$rail - 0.6}] [expr {$x0 + $half}] [expr {$rail + 0.6}]
    foreach side {-1 1} {
        riser $cell vssa [expr {$x0 + $side * ($half - 0.4)}] $rail m3
    }
    foreach u [list [lindex [dict get $ota_pins inn] 0] [lindex [dict get $ota_pins outp] 0] [expr {$half - 0.4}]] {
        lappend windows($cell) [list [expr {$u - 0.8}] [expr {$u + 0.8}]]
    }
}

# MIM array of one delay cell, rows from the bottom, each a list of groups (count top bottom) on the
# p side from the centre out; a ring of dummies goes around it, and the n side is the mirror
# Each row joins its bottom plates on metal 3 and leaves at the outer edge through its side dummy,
# which is shorted to the row's bottom net. A second group in a row leaves at the centre instead.
# The top plates of a row join on metal 5 and drop at the centre, one lane a row, towards the
# switches over the OTA. The lanes keep 1.2 um from the OTA's bias pins.
# The top contact of a unit covers a quarter of it, because a full one puts metal 4 over the bottom
# plate and adds about 9 fF a unit between the plates. Dummies keep the full contact and its short.
proc mim_array {cell y0 rows} {
    global origin windows cursor
    set x0 $origin($cell)
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 8.5 l 8.5 ccov 26]
    set dummy [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 8.5 l 8.5]
    set pitch_x 11.6
    set pitch_y 10.6
    set columns 8
    set top_lanes {4.8 7.2 9.6 12.0}
    set inner 12.4
    set edge [expr {$inner + ($columns + 1) * $pitch_x - 1.24}]
    set dummy_row [list [list 0 vssa vssa]]
    set rows [concat [list $dummy_row] $rows [list $dummy_row]]
    foreach side {-1 1} s {n p} {
        foreach row $rows r [lsearch -all $rows *] {
            set y [expr {$y0 + $r * $pitch_y}]
            set units {}
            foreach group $row {
                lassign $group count top bottom
                for {set i 0} {$i < $count} {incr i} {lappend units [list [string map [list P $s] $top] [string map [list P $s] $bottom]]}
            }
            set last [string map [list P $s] [lindex $row end 2]]
            while {[llength $units] <= $columns} {lappend units [list {} $last]}
            set exit_x [expr {$x0 + $side * ($edge + 1.0 + 2.4 * $r)}]
            set tops {}
            foreach entry $units j [lsearch -all $units *] {
                lassign $entry top bottom
                set uc [expr {$inner + 5.18 + $j * $pitch_x}]
                set xc [expr {$x0 + $side * $uc}]
                if {$top eq ""} {
                    place $dummy $xc $y [flip $side]
                    rect m4 [expr {$xc + $side * 3.2}] [expr {$y - 0.5}] [expr {$xc + $side * 4.8}] [expr {$y + 0.5}]
                } else {
                    place $unit $xc $y [flip $side]
                    set xt [expr {$xc - $side * 0.73}]
                    rect via4 [expr {$xt - 0.6}] [expr {$y - 0.6}] [expr {$xt + 0.6}] [expr {$y + 0.6}]
                    lappend tops $xt
                    set top_net $top
                }
                if {$j > 0 && $bottom eq [lindex $units [expr {$j - 1}] 1]} {
                    rect m3 [expr {$xc - $side * 5.18}] [expr {$y - 4.0}] [expr {$xc - $side * ($pitch_x - 5.18)}] [expr {$y + 4.0}]
                }
            }
            rect m3 [expr {$xc + $side * 5.0}] [expr {$y - 0.5}] [expr {$exit_x + $side * 0.2}] [expr {$y + 0.5}]
            riser $cell $last $exit_x $y m3
            if {[llength $tops]} {
                set lane_x [expr {$x0 + $side * [lindex $top_lanes [expr {$r - 1}]]}]
                rect m5 [expr {$lane_x - $side * 0.8}] [expr {$y - 0.8}] [expr {[lindex $tops end] + $side * 0.8}] [expr {$y + 0.8}]
                rect m4 [expr {$lane_x - 0.8}] [expr {$y - 0.8}] [expr {$lane_x + 0.8}] [expr {$y + 0.8}]
                rect via4 [expr {$lane_x - 0.6}] [expr {$y - 0.6}] [expr {$lane_x + 0.6}] [expr {$y + 0.6}]
                riser $cell $top_net $lane_x $y m4
            }
            if {[llength $row] > 1} {
                set bottom [string map [list P $s] [lindex $row 0 2]]
                set centre_x [expr {$x0 + $side * 1.2}]
                rect m3 [expr {$x0 + $side * ($inner + 0.1)}] [expr {$y - 0.5}] [expr {$centre_x - $side * 0.2}] [expr {$y + 0.5}]
                riser $cell $bottom $centre_x $y m3
            }
        }
    }
    set windows($cell) [list [list [expr {$edge - 1.0}] [expr {$edge + 2.5 + 2.4 * ([llength $rows] - 1)}]]]
    set cursor($cell,-1) [expr {[lindex $top_lanes end] + 0.8}]
    set cursor($cell,1) $cursor($cell,-1)
}

# the other half of a differential net, or nothing
proc partner {name} {
    global globals
    if {$name in $globals || ![regexp {^(.*)([pn])$} $name -> stem half]} {return ""}
    return $stem[expr {$half eq "p" ? "n" : "p"}]
}

proc kind {name quiet shield} {
    foreach pattern $quiet {if {[string match $pattern $name]} {return quiet}}
    if {$name in $shield} {return shield}
    return loud
}

# tracks, lowest first
# The biases and vcm take the bottom tracks in the order given, between vssa and vdda, because
# each fF from a clock or an output onto them moves the common mode of every cell (cold common-mode
# note). Above them the longest nets go first, and a quiet net has only a supply or an empty track
# beside it, so that no two signal tracks and no signal and clock track run side by side. The two
# halves of a net that stays on one side of the centre share a track, so that p and n see mirrored
# neighbours. At ss_hot this took resonator_impulse from 5.2 % to 3.9 %.
proc channel {y0 pitch quiet shield block} {
    global risers
    foreach entry $risers {
        lassign $entry name x
        lappend xs($name) $x
    }
    foreach name [array names xs] {
        set from($name) [expr {[tcl::mathfunc::min {*}$xs($name)] - 1.0}]
        set to($name) [expr {[tcl::mathfunc::max {*}$xs($name)] + 1.0}]
        set class($name) [kind $name $quiet $shield]
    }

    # each net with its mirrored half
    set groups {}
    foreach name [lsort [array names xs]] {
        if {[info exists grouped($name)]} continue
        set members [list $name]
        set other [partner $name]
        if {[info exists xs($other)] && ($from($name) >= $to($other) || $to($name) <= $from($other))} {
            lappend members $other
            set grouped($other) 1
        }
        set length [tcl::mathfunc::max {*}[lmap member $members {expr {$to($member) - $from($member)}}]]
        lappend groups [list $members $length]
    }

    set slots {}
    foreach name $block {
        lappend slots [list $name]
        set track($name) [expr {$y0 + ([llength $slots] - 1) * $pitch}]
        rect m2 [expr {$from($name) + 0.7}] [expr {$track($name) - 0.2}] [expr {$to($name) - 0.7}] [expr {$track($name) + 0.2}]
    }
    foreach group [lsort -real -decreasing -index 1 $groups] {
        set members [lindex $group 0]
        if {[lindex $members 0] in $block} continue
        for {set index [llength $block]} {1} {incr index} {
            set clear 1
            foreach name $members {
                foreach offset {0 -1 1} {
                    if {$index + $offset < 0} continue
                    foreach other [lindex $slots [expr {$index + $offset}]] {
                        if {$from($name) >= $to($other) || $to($name) <= $from($other)} continue
                        set pair [list $class($name) $class($other)]
                        if {$offset == 0 || ("quiet" in $pair && "shield" ni $pair)} {
                            set clear 0
                        }
                    }
                }
            }
            if {$clear} break
        }
        while {[llength $slots] <= $index} {lappend slots {}}
        lset slots $index [concat [lindex $slots $index] $members]
        foreach name $members {
            set track($name) [expr {$y0 + $index * $pitch}]
            rect m2 [expr {$from($name) + 0.7}] [expr {$track($name) - 0.2}] [expr {$to($name) - 0.7}] [expr {$track($name) + 0.2}]
        }
    }

    # risers, each checked against those of other nets on its metal
    set drawn {}
    foreach entry $risers {
        lassign $entry name x y layer
        set ty $track($name)
        set pieces [list [list $layer [expr {min($y, $ty) - 0.25}] [expr {max($y, $ty) + 0.25}]]]
        if {$layer eq "m4"} {lappend pieces [list m3 [expr {$ty - 0.25}] [expr {$ty + 0.25}]]}
        foreach piece $pieces {
            lassign $piece metal low high
            foreach other $drawn {
                lassign $other other_name other_x other_metal other_low other_high
                if {$other_name ne $name && $other_metal eq $metal && abs($other_x - $x) < 0.79
                        && $low < $other_high + 0.3 && $high > $other_low - 0.3} {
                    error "$name and $other_name meet on $metal at x = $x"
                }
            }
        }
        foreach piece $pieces {lappend drawn [concat [list $name $x] $piece]}
        rect $layer [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ty
        stack $x $ty 2 [string index $layer 1]
    }
    return [list [array get track] [llength $slots]]
}

# both delay cells, drawn into the named cell from a plan: the offset of delay_unit_r1 from
# delay_sum_r1 and the number of tracks. Returns the plan that this drawing needs.
proc resonator1 {name plan} {
    global ports origin cursor windows risers
    set risers {}
    array unset cursor
    set ports(s) {outp sump outn sumn ringp outn ringn outp vinp vinp vinn vinn dacp dacp dacn dacn}
    set ports(u) {inp sump inn sumn outp outp outn outn}
    lassign $plan unit_x track_count

    set origin(s) 0
    set origin(u) $unit_x
    set channel_y 10.0
    set track_pitch 0.9
    set array_y [expr {$channel_y + ($track_count - 1) * $track_pitch + 8.0}]

    cellname create $name
    load $name

    # delay_sum_r1
    mim_array s $array_y {{{3 sumP dacP} {3 sumP inplP}} {{8 sumP ringplP}} {{8 vgP c2oP}} {{8 c3iP c3oP}}}
    amplifier s
    foreach side {-1 1} s {n p} {
        delay_half s $side $s [list ring$s ringpl$s]
        if {$side > 0} {
            tgate s $side inplp inpln ph2 ph2b
        } else {
            tgate s $side ringplp ringpln ph2 ph2b
        }
        input_switch s $side vin$s inpl$s ph1 ph1b $s
    }

    # delay_unit_r1, right of delay_sum_r1
    mim_array u $array_y {{{8 sumP inplP}} {{8 vgP c2oP}} {{8 c3iP c3oP}}}
    amplifier u
    foreach side {-1 1} s {n p} {
        delay_half u $side $s [list in$s inpl$s]
        if {$side > 0} {
            tgate u $side inplp inpln ph2 ph2b
        }
    }
    set needed [expr {$cursor(s,1) + $cursor(u,-1) + 4.0}]

    # tracks
    set quiet {outp outn sump sumn *_vg? *_sum? *_c2o? *_c3i? *_c3o? *_inpl? *_ringpl? *_cmfb}
    lassign [channel $channel_y $track_pitch $quiet {vdda vssa vddd vssd vbn vbnc vbp vbpc vcm} {vssa vbn vbnc vcm vbpc vbp vdda}] tracks used
    foreach name {vinp vinn dacp dacn outp outn vcm ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa vddd vssd} {
        set x [tcl::mathfunc::min {*}[lmap entry $risers {expr {[lindex $entry 0] eq $name ? [lindex $entry 1] : [continue]}}]]
        label_on $name m2 $x [dict get $tracks $name]
    }
    return [list $needed $used]
}

# One GDS a run (make layout): Magic drops the resistors' RPM layer when a session writes a cell to
# GDS for the second time, and resonator1 holds the OTA.
ota
if {$env(LAYOUT_TOP) eq "ota"} {
    gds write build/gds/ota.gds
    quit -noprompt
}

# Two drafts find the spacing of the delay cells and the height of the channel.
set plan {1000 60}
foreach draft {1 2} {
    set plan [resonator1 resonator1_draft$draft $plan]
}
if {[resonator1 resonator1 $plan] ne $plan} {error "resonator1 does not keep to its plan"}
gds write build/gds/resonator1.gds
quit -noprompt
