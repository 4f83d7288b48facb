# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/legramp_core.tcl
# writes the GDS of every leaf of the column strip, the strip and the bank into build/layout

set out build/layout
file mkdir $out

# KIT DEVICE
# The kit's draw procedures paint at the origin whatever the box, and leave the device's outline
# as the cell's FIXED_BBOX, so each cell moves its devices into place and clears that property.
proc device {name params} {
    box values 0 0 0 0
    sky130::${name}_draw [dict merge [sky130::${name}_defaults] $params]
}

# SAMPLING NETWORK
# The kit's draw procedures reset the box and draw at the origin, so devices are queued here and
# drawn last, each at the origin of a cleared area and then moved into place (vertically first, so
# that a device never lands on another one on its way).
proc sample_device {name x y params} {
    global sample_queue
    lappend sample_queue [list $name $x $y $params]
}

proc sample_shift {x1 y1 x2 y2 dx dy} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area
    if {$dy != 0} {
        move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um
    }
    if {$dx != 0} {
        move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um
    }
    select clear
}

proc sample_draw_queue {} {
    global sample_queue
    set away 1000
    sample_shift -20 -20 60 180 $away 0
    foreach entry $sample_queue {
        lassign $entry name x y params
        device $name $params
        sample_shift -9 -9 9 9 [expr {$x + $away}] $y
    }
    sample_shift [expr {$away - 20}] -20 [expr {$away + 60}] 180 [expr {-$away}] 0
    set sample_queue {}

    # each draw leaves its own outline as the cell's fixed bounding box
    property FIXED_BBOX {}
}

proc sample_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc sample_square {layer x y size} {
    set h [expr {$size / 2.0}]
    sample_paint $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack between metal levels, with pads that meet every enclosure rule
proc sample_stack {x y from to} {
    set pads {0 0 0.32 0.40 0.40 0.40}
    set cuts {0 0 {via1 0.26} {via2 0.28} {via3 0.32}}
    for {set level $from} {$level <= $to} {incr level} {
        sample_square m$level $x $y [lindex $pads [expr {$level + 1}]]
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [lindex $cuts [expr {$level + 1}]] cut size
        sample_square $cut $x $y $size
    }
}

proc sample_port {name layer x1 y1 x2 y2} {
    sample_paint $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# source/drain ear to one side (side -1 or 1), via stack up to level top at x +- 0.6
proc sample_ear {x device side top} {
    set mid [expr {([lindex [dict get $device sd] 0] + [lindex [dict get $device sd] 1]) / 2.0}]
    set inner [expr {$x + $side * [dict get $device inner]}]
    set tip [expr {$x + $side * 0.765}]
    sample_paint m1 [expr {min($inner, $tip)}] [expr {$mid - 0.16}] [expr {max($inner, $tip)}] [expr {$mid + 0.16}]
    sample_stack [expr {$x + $side * 0.6}] $mid 1 $top
    return $mid
}

# li pad with a contact up to metal1 and a via stack on to metal3
proc sample_li_stack {x y} {
    sample_square li $x $y 0.33
    sample_square viali $x $y 0.17
    sample_stack $x $y 1 3
}

# Bare gate extended from the diffusion edge at edge (dir 1 up, -1 down) and contacted 0.54 um
# past it, with a grounded li shield between the contact and the diffusion contacts; returns the
# metal1 pad span in y
proc sample_gate_contact {x edge dir l} {
    set half [expr {max($l, 0.33) / 2.0}]
    set y0 [expr {$edge + $dir * 0.46}]
    set y1 [expr {$edge + $dir * 0.79}]
    sample_paint poly [expr {$x - $l / 2.0}] [expr {min($edge, $y1)}] [expr {$x + $l / 2.0}] [expr {max($edge, $y1)}]
    sample_paint poly [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
    set c0 [expr {$edge + $dir * 0.54}]
    set c1 [expr {$edge + $dir * 0.71}]
    foreach layer {li pc viali} {
        set h [expr {$layer eq "li" ? 0.165 : 0.085}]
        sample_paint $layer [expr {$x - $h}] [expr {min($c0, $c1)}] [expr {$x + $h}] [expr {max($c0, $c1)}]
    }
    set m0 [expr {$edge + $dir * 0.51}]
    set m1 [expr {$edge + $dir * 0.74}]
    sample_paint m1 [expr {$x - 0.145}] [expr {min($m0, $m1)}] [expr {$x + 0.145}] [expr {max($m0, $m1)}]
    return [list [expr {min($m0, $m1)}] [expr {max($m0, $m1)}]]
}

# Transmission gate in the device row starting at base, bp on one side (-1 left, 1 right) and the
# outer terminal on the other, both on metal3. Each device is drawn bare; bp's diffusion is
# contacted on li at its far end from the gate contact only and strapped out past that end, so that
# no gate pad, phase line or bp contact strip runs beside the other. Returns the n and p gate pad
# spans.
proc sample_gate {x base w side reach} {
    global sample_late
    set outer [expr {-$side}]
    set bare [expr {$side < 0 ? "viadrn" : "viasrc"}]
    set nbottom [expr {$base + 1.8}]
    set ntop [expr {$nbottom + $w}]
    set ptop [expr {$base + 8.2}]
    set pbottom [expr {$ptop - $w}]
    sample_device sky130_fd_pr__nfet_01v8_lvt $x [expr {$nbottom + $w / 2.0}] \
        [list w $w l 0.15 guard 0 topc 0 botc 0 $bare 0]
    sample_device sky130_fd_pr__pfet_01v8_lvt $x [expr {$pbottom + $w / 2.0}] \
        [list w $w l 0.35 guard 0 topc 0 botc 0 $bare 0]

    # body taps under the rails
    sample_paint psd [expr {$x - 1.0}] [expr {$base + 0.55}] [expr {$x + 1.0}] [expr {$base + 1.0}]
    sample_paint psc [expr {$x - 0.7}] [expr {$base + 0.69}] [expr {$x + 0.7}] [expr {$base + 0.86}]
    sample_paint li [expr {$x - 0.78}] [expr {$base + 0.69}] [expr {$x + 0.78}] [expr {$base + 0.86}]
    sample_paint viali [expr {$x - 0.3}] [expr {$base + 0.69}] [expr {$x + 0.3}] [expr {$base + 0.86}]
    sample_paint nsd [expr {$x - 1.0}] [expr {$base + 8.95}] [expr {$x + 1.0}] [expr {$base + 9.3}]
    sample_paint nsc [expr {$x - 0.7}] [expr {$base + 9.04}] [expr {$x + 0.7}] [expr {$base + 9.21}]
    sample_paint li [expr {$x - 0.78}] [expr {$base + 9.04}] [expr {$x + 0.78}] [expr {$base + 9.21}]
    sample_paint viali [expr {$x - 0.3}] [expr {$base + 9.04}] [expr {$x + 0.3}] [expr {$base + 9.21}]

    # outer terminal
    set n [dict create sd [list $nbottom $ntop] inner 0.105]
    set p [dict create sd [list $pbottom $ptop] inner 0.205]
    set low [sample_ear $x $n $outer 3]
    set high [sample_ear $x $p $outer 3]
    sample_paint m3 [expr {$x + $outer * 0.77}] [expr {$low - 0.2}] [expr {$x + $outer * 0.43}] [expr {$high + 0.2}]

    # bp: the kit's contact strip is replaced, once the devices are drawn, by one contact at the far
    # end, strapped on li past that end to a riser down to the bp line of the row
    set riser [expr {$x + $side * $reach}]
    set nstrap [expr {$nbottom - 0.45}]
    set pstrap [expr {$ptop + 0.45}]
    foreach {l edge dir strap diff contact} [list 0.15 $nbottom 1 $nstrap ndiff ndiffc 0.35 $ptop -1 $pstrap pdiff pdiffc] {
        set near [expr {$x + $side * ($l / 2.0 + 0.06)}]
        set far [expr {$x + $side * ($l / 2.0 + 0.23)}]
        set x0 [expr {min($near, $far)}]
        set x1 [expr {max($near, $far)}]
        set inside [expr {$edge + $dir * $w}]
        set c0 [expr {$edge + $dir * 0.06}]
        set c1 [expr {$edge + $dir * 0.23}]
        set cover [expr {$edge + $dir * 0.31}]
        lappend sample_late [list erase li $x0 [expr {min($edge, $inside) - 0.02}] $x1 [expr {max($edge, $inside) + 0.02}]]
        lappend sample_late [list erase $contact $x0 [expr {min($edge, $inside)}] $x1 [expr {max($edge, $inside)}]]
        lappend sample_late [list paint $diff $x0 [expr {min($edge, $inside)}] $x1 [expr {max($edge, $inside)}]]
        lappend sample_late [list paint $contact $x0 [expr {min($c0, $c1)}] $x1 [expr {max($c0, $c1)}]]
        lappend sample_late [list paint li $x0 [expr {min($cover, $strap)}] $x1 [expr {max($cover, $strap)}]]
        sample_paint li [expr {min($x0, $riser)}] [expr {$strap - 0.165}] \
            [expr {max($x1, $riser)}] [expr {$strap + 0.165}]
        sample_li_stack $riser $strap
    }
    sample_paint m3 [expr {$riser - 0.17}] [expr {$base + 0.3}] [expr {$riser + 0.17}] [expr {$pstrap + 0.2}]
    sample_stack $riser [expr {$base + 0.5}] 2 3

    # Magic counts fringe from the riser onto any gate or phase line within 8 um that no metal
    # covers, so a vdd plate on metal2 covers the gate from its outer stacks to the riser.
    sample_paint m2 [expr {min($x + $outer * 0.26, $riser - $side * 0.34)}] [expr {$base + 1.2}] \
        [expr {max($x + $outer * 0.26, $riser - $side * 0.34)}] [expr {$base + 9.36}]
    sample_stack [expr {$riser - $side * 0.5}] [expr {$base + 9.2}] 1 2

    # gate contacts, each behind a li shield tied to its tap along the outer side
    set npad [sample_gate_contact $x $ntop 1 0.15]
    set ppad [sample_gate_contact $x $pbottom -1 0.35]
    foreach {l edge dir tap} [list 0.15 $ntop 1 [expr {$base + 0.69}] 0.35 $pbottom -1 [expr {$base + 9.21}]] {
        set s0 [expr {$edge + $dir * 0.2}]
        set s1 [expr {$edge + $dir * 0.37}]
        set bpside [expr {$x + $side * ($l / 2.0 + 0.3)}]
        set tie0 [expr {$x + $outer * ($l / 2.0 + 0.4)}]
        set tie1 [expr {$x + $outer * ($l / 2.0 + 0.57)}]
        sample_paint li [expr {min($bpside, $tie1)}] [expr {min($s0, $s1)}] [expr {max($bpside, $tie1)}] [expr {max($s0, $s1)}]
        sample_paint li [expr {min($tie0, $tie1)}] [expr {min($s0, $s1, $tap)}] [expr {max($tie0, $tie1)}] [expr {max($s0, $s1, $tap)}]
    }
    return [list $npad $ppad]
}

# edits queued by sample_gate for after the devices are drawn
proc sample_draw_late {} {
    global sample_late
    foreach entry $sample_late {
        lassign $entry op layer x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        $op $layer
    }
    set sample_late {}
}

# phase from a top-edge pin at pin down on metal2 to a gate pad at x, across on metal1
proc sample_phase {name pin x pad top} {
    lassign $pad y1 y2
    set mid [expr {($y1 + $y2) / 2.0}]
    sample_stack $pin $mid 1 2
    sample_paint m1 [expr {min($pin, $x) - 0.16}] $y1 [expr {max($pin, $x) + 0.16}] $y2
    sample_paint m2 [expr {$pin - 0.2}] [expr {$mid - 0.2}] [expr {$pin + 0.2}] $top
    sample_port $name m2 [expr {$pin - 0.2}] [expr {$top - 0.5}] [expr {$pin + 0.2}] $top
}

# capacitor map, top row first, one column of the strip each: s is a Cs unit (x to bp), a a Ca unit
# (x to vss); a dummy unit closes each column at both ends
set sample_map {
    {a a} {s s} {a a} {s s} {a a} {a a} {s s} {a a} {s s}
    {a a} {s s} {a a} {a a} {s s} {a a} {s s} {a a}
}

# both capacitors must share one centroid, which a map that is point-symmetric about its centre
# gives; the centroids are also compared directly, in units of the pitch
proc sample_check_map {map} {
    set rows [llength $map]
    set columns [llength [lindex $map 0]]
    set count [dict create s 0 a 0]
    set sum [dict create s {0 0} a {0 0}]
    for {set r 0} {$r < $rows} {incr r} {
        if {[llength [lindex $map $r]] != $columns} {
            error "capacitor map row $r has [llength [lindex $map $r]] units, not $columns"
        }
        for {set c 0} {$c < $columns} {incr c} {
            set kind [lindex $map $r $c]
            if {![dict exists $count $kind]} {
                error "capacitor map unit ($r, $c) is '$kind', not s or a"
            }
            if {$kind ne [lindex $map [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]} {
                error "capacitor map unit ($r, $c) has no point-symmetric partner"
            }
            dict incr count $kind
            lassign [dict get $sum $kind] sr sc
            dict set sum $kind [list [expr {$sr + $r}] [expr {$sc + $c}]]
        }
    }
    if {[dict get $count s] != 14 || [dict get $count a] != 20} {
        error "capacitor map holds [dict get $count s] Cs and [dict get $count a] Ca"
    }
    foreach axis {0 1} {
        set s [expr {[lindex [dict get $sum s] $axis] / 14.0}]
        set a [expr {[lindex [dict get $sum a] $axis] / 20.0}]
        if {abs($s - $a) > 1e-9} {
            error "capacitor centroids differ along axis $axis: Cs $s, Ca $a"
        }
    }
}

proc sample_layout {} {
    global sample_queue sample_late sample_map
    set sample_queue {}
    set sample_late {}
    sample_check_map $sample_map
    set active [llength $sample_map]
    set rows [expr {$active + 2}]
    set columns {3.93 11.99}
    set pitch 6.6
    set cy0 4.7
    set cy_top [expr {$cy0 + ($rows - 1) * $pitch}]
    set base 127.6
    set height 138.0
    set channel {15.85 17.75}

    # CAPACITOR COLUMNS
    # a Cs plate lands on its column's bp line, every other plate on the vss line beside it; both
    # lines run under the plates' contact margin, and a dummy's top plate is tied to its bottom plate
    set lowest_s $cy_top
    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {$cy0 + $r * $pitch}]
        for {set c 0} {$c < 2} {incr c} {
            set cx [lindex $columns $c]
            sample_device sky130_fd_pr__cap_mim_m3_1 $cx $cy {w 5 l 5}
            if {$r == 0 || $r == $rows - 1} {
                set kind d
            } else {
                set kind [lindex $sample_map [expr {$rows - 2 - $r}] $c]
            }
            if {$kind eq "s"} {
                sample_stack [expr {$cx + 2.05}] $cy 2 3
                set lowest_s [expr {min($lowest_s, $cy)}]
            } else {
                sample_stack [expr {$cx + 2.6}] $cy 2 3
            }
            if {$kind eq "d"} {
                sample_paint m4 [expr {$cx + 1.575}] [expr {$cy - 1.0}] [expr {$cx + 2.93}] [expr {$cy + 1.0}]
            }
        }
    }
    foreach cx $columns {
        sample_paint m2 [expr {$cx + 1.85}] [expr {$lowest_s - 0.2}] [expr {$cx + 2.25}] [expr {$base + 0.7}]
        sample_paint m2 [expr {$cx + 2.4}] 0.4 [expr {$cx + 2.8}] [expr {$cy_top + 0.2}]
        sample_stack [expr {$cx + 2.6}] 0.6 1 2
    }

    # The right column's bottom plates end 0.43 um short of the az line, so its vss line is widened
    # on metal2 out past the plates' edge to stand between them.
    set plate_edge [expr {[lindex $columns 1] + 3.43}]
    sample_paint m2 [expr {[lindex $columns 1] + 2.8}] 0.4 [expr {$plate_edge + 0.23}] [expr {$cy_top + 0.2}]

    # The neighbour's bottom plates face this column's top plates across the strip edge, so a vss
    # wall on metal4 runs along the right edge over the capacitor columns, taken to the lid at the
    # top dummies; the strip to the right sees it at its left edge.
    set wall_top [expr {$cy_top + 2.0}]
    sample_paint m4 19.2 [expr {$cy0 - 2.0}] 19.5 $wall_top
    sample_paint m4 16.65 [expr {$cy_top + 1.6}] 19.5 $wall_top
    sample_stack 16.8 [expr {$cy_top + 1.8}] 3 4

    # x on metal4: a spine over the top plates of each column, joined in the gap above the bottom
    # dummies, which also takes x to the right of the channel and down to the first stage
    set gap [expr {$cy0 + $pitch / 2.0}]
    foreach cx $columns {
        sample_paint m4 [expr {$cx - 0.93}] [expr {$gap - 0.2}] [expr {$cx - 0.53}] [expr {$cy_top - $pitch + 2.305}]
    }
    sample_paint m4 [expr {[lindex $columns 0] - 0.93}] [expr {$gap - 0.2}] 18.4 [expr {$gap + 0.2}]
    sample_paint m4 18.1 0.4 18.4 [expr {$gap + 0.2}]
    sample_stack 18.25 0.6 2 4
    sample_paint m3 18.05 0.2 18.45 1.0
    sample_port x m2 17.55 0 18.4 0.8

    # AZ CHANNEL
    # az and az_b run down the strip right of the capacitor columns, under a vss lid on metal3 that
    # keeps the top plates and the x route above it off them; a vss line on metal2 stands between
    # az_b and x where they meet the first stage
    lassign $channel lid_left lid_right
    sample_paint m3 $lid_left 0 $lid_right [expr {$base + 0.8}]
    sample_paint m2 17.0 0 17.3 1.7
    sample_stack 17.15 1.45 2 3
    sample_stack 17.15 0.6 1 2
    sample_paint m2 15.8 [expr {$base + 2.05}] 16.75 [expr {$base + 2.35}]
    sample_paint m2 16.45 0 16.75 [expr {$base + 2.35}]
    sample_port az_b m2 15.8 [expr {$base + 2.05}] 16.2 $height

    # The az pin lies beside the ramp gate's bp riser, and az falling there pulled bp down just
    # before smp opens, so az leaves the pin at once over az_b on metal3 and runs down its own
    # line at the strip's right, 3.4 um clear of the riser.
    set az_line 17.9
    set az_turn [expr {$base + 1.4}]
    sample_port az m2 14.8 [expr {$height - 0.7}] 15.2 $height
    sample_stack 15.0 [expr {$height - 0.5}] 2 3
    sample_paint m3 14.8 [expr {$height - 0.7}] [expr {$az_line + 0.2}] [expr {$height - 0.3}]
    sample_stack $az_line [expr {$height - 0.5}] 2 3
    sample_paint m2 [expr {$az_line - 0.15}] $az_turn [expr {$az_line + 0.15}] [expr {$height - 0.5}]
    sample_stack $az_line $az_turn 2 3
    sample_paint m3 16.05 [expr {$az_turn - 0.2}] $az_line [expr {$az_turn + 0.2}]
    sample_stack 16.05 $az_turn 2 3
    sample_paint m2 15.9 0 16.2 $az_turn

    # vss wall on metal2 between the ramp gate's bp riser and the az_b pin, joined to the wall beside
    # the plates, with a metal3 wall beside the riser up to the az crossing
    sample_paint m2 14.85 [expr {$base + 0.35}] 15.15 [expr {$height - 1.1}]
    sample_paint m2 14.85 [expr {$cy_top - 0.3}] [expr {$plate_edge + 0.23}] [expr {$base + 0.35}]
    sample_stack 15.0 [expr {$base + 0.5}] 1 2
    sample_stack 15.0 [expr {$base + 1.6}] 2 3
    sample_paint m3 14.75 [expr {$base + 0.4}] 15.25 [expr {$base + 9.3}]

    foreach {name x} {az 16.05 az_b 16.6} {
        box values [expr {$x - 0.15}]um 0um [expr {$x + 0.15}]um 0.5um
        label $name center m2
        port make
    }

    # DEVICE ROW
    # input gate under the vs pin with bp to its left, ramp gate right of the phase pins with bp
    # to its right, so that no phase line crosses a bp riser
    sample_paint m1 0.6 $base 19.4 [expr {$base + 1.0}]
    sample_paint m1 0.6 [expr {$base + 9.0}] 19.4 [expr {$base + 10.0}]
    sample_paint nwell 4.3 [expr {$base + 5.655}] 15.0 [expr {$base + 9.6}]
    lassign [sample_gate 5.6 $base 1 -1 1.2] input_n input_p
    lassign [sample_gate 13.2 $base 2 1 1.0] ramp_n ramp_p
    sample_phase smp 9.0 5.6 $input_n $height
    sample_phase smp_b 10.0 5.6 $input_p $height
    sample_phase cmp 11.0 13.2 $ramp_n $height
    sample_phase cmp_b 12.0 13.2 $ramp_p $height

    # vs from its pin over the vdd rail to the input gate's riser
    sample_paint m2 4.8 [expr {$base + 9.55}] 5.2 $height
    sample_paint m2 4.8 [expr {$base + 9.55}] 6.4 [expr {$base + 9.95}]
    sample_stack 6.2 [expr {$base + 9.75}] 2 3
    sample_paint m3 6.03 [expr {$base + 7.5}] 6.37 [expr {$base + 9.95}]
    sample_port vs m2 4.8 [expr {$height - 0.5}] 5.2 $height

    # bp across the row to both columns' bp lines and the input gate's riser
    sample_port bp m2 4.2 [expr {$base + 0.3}] [expr {[lindex $columns 1] + 2.25}] [expr {$base + 0.7}]

    # RAMP
    # the bar spans the strip short of its sides; the bank bridges the bars of one line section
    set ramp_bar [list [expr {$base + 4.4}] [expr {$base + 5.6}]]
    sample_stack 12.6 [expr {$base + 5.0}] 3 4
    sample_port ramp m4 1.0 [lindex $ramp_bar 0] 19.0 [lindex $ramp_bar 1]

    # SUPPLIES
    # vss rail under the columns to the vss lines and the channel's line, both rails of the row
    # onto the straps
    sample_paint m1 0.6 0.3 17.35 0.9
    sample_stack 1.0 0.6 1 2
    sample_stack 1.0 [expr {$base + 0.5}] 1 2
    sample_stack 19.0 [expr {$base + 9.5}] 1 2
    sample_port vss m2 0.6 0 1.4 $height
    sample_port vdd m2 18.6 0 19.4 $height

    # DEVICES
    sample_draw_queue
    sample_draw_late

    # CHECK
    select top cell
    lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
    if {$x1 < 0.5 - 1e-6 || $x2 > 19.5 + 1e-6 || abs($y1) > 1e-6 || abs($y2 - $height) > 1e-6} {
        error "drawn from ($x1, $y1) to ($x2, $y2) um, outside the strip's 0.5 um side margins or its height of $height um"
    }
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors != 0} {
        error "$errors DRC errors in Magic's rules: [drc list why]"
    }
}

# a failed draw or a DRC error stops the run before any GDS of the cell is written
proc draw_sample {} {
    if {[catch sample_layout message]} {
        puts stderr "legramp_sample: $message"
        exit 1
    }
}

# FIRST STAGE
# The stage is drawn in its own frame, with the feedback switch on the left, and placed in the
# strip mirrored, so that the switch and the hold node sit on the strip's right beside the
# sampling network's az channel: x in the strip is mirror - x, y is y + lift. Every device is
# flipped at the origin before it is moved, so the drawing is an exact mirror image.
set stage1_mirror 15.75
set stage1_lift 0.4

proc stage1_rect {layer x0 y0 x1 y1} {
    global stage1_mirror stage1_lift
    box values [expr {$stage1_mirror - $x1}]um [expr {$y0 + $stage1_lift}]um \
        [expr {$stage1_mirror - $x0}]um [expr {$y1 + $stage1_lift}]um
    paint $layer
}

# shapes in the strip's own coordinates
proc stage1_strip_rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# flips a device drawn at the origin and moves it to x, y of the stage's frame
proc stage1_place {x y} {
    global stage1_mirror stage1_lift
    sideways
    move n [expr {$y + $stage1_lift}]um
    move e [expr {$stage1_mirror - $x + 100}]um
    select clear
}

# The kit's draw procedures paint at the origin whatever the box, so each device is parked
# 100 um to the right at its place and the set is moved back once every device is drawn.
# A move erases the selected layers wherever the selection passes through, so the vertical
# step is taken first, near the empty origin.
proc stage1_device {name x y params} {
    device $name $params
    box values -8um -8um 8um 8um
    select area
    stage1_place $x $y
}

# The guard-ring procedure also sets the cell's FIXED_BBOX to its last ring, which would be
# written as a stray boundary shape; it is removed here.
proc stage1_unpark {} {
    box values 90um -10um 130um 30um
    select area
    move w 100um
    select clear
    property FIXED_BBOX {}
}

proc stage1_via1 {x y} {
    stage1_rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    stage1_rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    stage1_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stage1_via2 {x y} {
    stage1_rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    stage1_rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    stage1_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stage1_port {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# SIZES
# as circuits/legramp_stage1.spice gives them, w in total; the cascode pfet is count parallel
# devices, drawn in rows of per_row fingers with any remainder in the top row
set stage1_sizes {
    mn1 {type nfet_01v8_lvt w 12 l 0.5 nf 2}
    mnc {type nfet_01v8 w 12 l 1 nf 2}
    mp1 {type pfet_01v8_lvt w 3.2 l 2 nf 1}
    mpc {type pfet_01v8_lvt w 6 l 1 count 2 per_row 2}
}

# Ringed device with its ring's left edge at left and its diffusion (anchor diff) or ring
# (anchor ring) starting at bottom; parked like stage1_device. Returns its ring box, the
# centres of its source/drain strips and gates, its diffusion span and its gate pad span,
# from the kit's offsets of the diffusion and the gate pad against the device's origin.
proc stage1_mos {name left anchor bottom w l nf gate} {
    set finger [expr {double($w) / $nf}]
    device $name [list w $finger l $l nf $nf guard 1 viagb 100 viagt 100 \
        topc [expr {$gate eq "up"}] botc [expr {$gate eq "down"}]]
    lassign [lmap value [property FIXED_BBOX] {magic::i2u $value}] x0 y0 x1 y1
    set n [string match *nfet* $name]
    set shift [expr {($gate eq "up" ? -1 : 1) * ($n ? 0.155 : 0.18)}]
    set x [expr {$left - $x0}]
    if {$anchor eq "diff"} {
        set y [expr {$bottom + $finger / 2.0 - $shift}]
    } else {
        set y [expr {$bottom - $y0}]
    }
    box values [expr {$x0 - 0.5}]um [expr {$y0 - 0.5}]um [expr {$x1 + 0.5}]um [expr {$y1 + 0.5}]um
    select area
    stage1_place $x $y

    set centre [expr {$y + $shift}]
    set diff [list [expr {$centre - $finger / 2.0}] [expr {$centre + $finger / 2.0}]]
    set pitch [expr {$l + 0.29}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {$i < $nf} {lappend gates [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]}
    }
    lassign [expr {$n ? {0.16 0.39} : {0.205 0.435}}] near far
    if {$gate eq "up"} {
        set pad [list [expr {[lindex $diff 1] + $near}] [expr {[lindex $diff 1] + $far}]]
    } else {
        set pad [list [expr {[lindex $diff 0] - $far}] [expr {[lindex $diff 0] - $near}]]
    }
    return [dict create ring [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]] \
        strips $strips gates $gates diff $diff pad $pad l $l]
}

# m1 strap over every gate pad of a device
proc stage1_strap {device} {
    set half [expr {[dict get $device l] / 2.0}]
    lassign [dict get $device pad] y0 y1
    stage1_rect m1 [expr {[lindex [dict get $device gates] 0] - $half}] $y0 \
        [expr {[lindex [dict get $device gates] end] + $half}] $y1
}

# source/drain strips of one parity (0 even, 1 odd)
proc stage1_strips {device parity} {
    set chosen {}
    set i 0
    foreach x [dict get $device strips] {
        if {$i % 2 == $parity} {lappend chosen $x}
        incr i
    }
    return $chosen
}

# the rows of the cascode pfet that have a source/drain strip at x
proc stage1_holding {rows x} {
    set holding {}
    foreach row $rows {
        foreach strip [dict get $row strips] {
            if {abs($strip - $x) < 0.001} {lappend holding $row}
        }
    }
    return $holding
}

proc stage1_mid {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

proc stage1_draw {} {
    global stage1_sizes stage1_mirror stage1_lift
    foreach name {mn1 mnc mp1 mpc} {set $name [dict get $stage1_sizes $name]}

    # DEVICES
    # switch and half dummies in one orientation, gates up, switch in the middle
    # The kit's gate contacts would sit 0.17 um above the diffusion contacts and couple the
    # phases into xfb there, so the gates are drawn bare and contacted higher up below. The
    # left dummy faces two xfb contacts where the switch faces one, so az_b reaches xfb with
    # 0.008 fF more than az.
    stage1_device sky130_fd_pr__nfet_01v8 1.2 4.2 {w 0.42 l 0.15 guard 0 topc 0 botc 0 viasrc 0 viadrn 0}
    stage1_device sky130_fd_pr__nfet_01v8 2.2 4.2 {w 0.84 l 0.15 guard 0 topc 0 botc 0 viadrn 0}
    stage1_device sky130_fd_pr__nfet_01v8 3.2 4.2 {w 0.42 l 0.15 guard 0 topc 0 botc 0}

    # nfet row: both diffusions start at 2.89 um, so the gate pads lie on the x and vbn lines
    # The input nfet is never folded into fingers under 6 um, because narrow fingers move V_QP
    # after extraction (the narrow-width effect). As one finger it reads 0.2 mV under the
    # schematic's V_QP at tt.
    if {[dict get $mn1 nf] > 1 && [dict get $mn1 w] / [dict get $mn1 nf] < 6} {
        error "input nfet fingers of [expr {[dict get $mn1 w] / [dict get $mn1 nf]}] um"
    }
    set input [stage1_mos sky130_fd_pr__[dict get $mn1 type] 4.35 diff 2.89 \
        [dict get $mn1 w] [dict get $mn1 l] [dict get $mn1 nf] down]
    set left [expr {[lindex [dict get $input ring] 2] + 0.6}]
    set ncas [stage1_mos sky130_fd_pr__[dict get $mnc type] $left diff 2.89 \
        [dict get $mnc w] [dict get $mnc l] [dict get $mnc nf] down]
    set ntop [expr {max([lindex [dict get $input ring] 3], [lindex [dict get $ncas ring] 3])}]

    # pfet row clear of the nfet rings; the cascode rows share their ring edges
    set pbottom [expr {max(7.9, $ntop + 0.9)}]
    set pin [stage1_mos sky130_fd_pr__[dict get $mp1 type] 0.3 ring $pbottom \
        [dict get $mp1 w] [dict get $mp1 l] [dict get $mp1 nf] down]
    set count [dict get $mpc count]
    set per_row [dict get $mpc per_row]
    set left [expr {[lindex [dict get $pin ring] 2] + 0.6}]
    set rows {}
    set bottom $pbottom
    for {set done 0} {$done < $count} {incr done $fingers} {
        set fingers [expr {min($per_row, $count - $done)}]
        set row [stage1_mos sky130_fd_pr__[dict get $mpc type] $left ring $bottom \
            [expr {[dict get $mpc w] * $fingers}] [dict get $mpc l] $fingers up]
        lappend rows $row
        set bottom [lindex [dict get $row ring] 3]
    }
    stage1_unpark

    set ptop $bottom
    set pright [lindex [dict get [lindex $rows 0] ring] 2]
    set nright [lindex [dict get $ncas ring] 2]
    set width [expr {ceil(20.0 * (max($pright + 0.265, $nright + 0.115) + 0.3)) / 20.0}]
    set height [expr {ceil(20.0 * ($ptop + 0.6)) / 20.0}]
    stage1_rect nwell 0.035 [expr {$pbottom - 0.265}] [expr {$pright + 0.265}] [expr {$ptop + 0.265}]

    # FEEDBACK SWITCH WIRING
    # xfb contacts on li alone, joined below the devices away from the gates; metal over
    # them would face the gates from 0.03 um
    stage1_rect li 0.895 3.25 1.065 3.97
    stage1_rect li 1.335 3.25 1.505 3.97
    stage1_rect li 1.895 3.25 2.065 3.76
    stage1_rect li 0.15 3.25 2.065 3.42
    stage1_rect viali 0.215 3.25 0.385 3.42
    stage1_rect m1 0.15 3.22 0.81 3.45
    stage1_via1 0.65 3.4
    stage1_rect m2 0 3.2 0.81 3.6

    stage1_rect m1 2.305 4.04 3.095 4.36
    stage1_rect m1 3.29 4.04 3.61 4.36
    foreach x {2.7 3.45} {stage1_via1 $x 4.2}
    stage1_rect m2 2.5 4.0 [expr {$nright + 0.185}] 4.4

    # gate contacts 0.66 um above the dummies' diffusion, and a vss strip on li between the
    # two rows of contacts (it takes 0.011 fF off the phase coupling to xfb)
    foreach {x top} {1.2 4.41 2.2 4.62 3.2 4.41} {
        stage1_rect poly [expr {$x - 0.075}] $top [expr {$x + 0.075}] 5.1
        stage1_rect poly [expr {$x - 0.165}] 5.07 [expr {$x + 0.165}] 5.40
        stage1_rect li [expr {$x - 0.165}] 5.15 [expr {$x + 0.165}] 5.32
        stage1_rect pc [expr {$x - 0.085}] 5.15 [expr {$x + 0.085}] 5.32
        stage1_rect viali [expr {$x - 0.085}] 5.15 [expr {$x + 0.085}] 5.32
        stage1_rect m1 [expr {$x - 0.145}] 5.12 [expr {$x + 0.145}] 5.35
    }
    stage1_rect li 0.7 4.81 4.45 4.98
    stage1_rect viali 4.265 4.81 4.435 4.98

    # phase lines down to the gate contacts
    stage1_rect m1 1.055 5.12 1.345 6.11
    stage1_rect m1 3.055 5.12 3.345 6.11
    stage1_rect m1 2.055 5.12 2.345 7.01
    stage1_via1 1.2 5.95
    stage1_via1 3.2 5.95
    stage1_via1 2.2 6.85
    stage1_rect m2 0 5.8 3.5 6.1
    stage1_rect m2 0 6.7 2.5 7.0

    # INVERTER WIRING
    foreach device [list $input $ncas $pin {*}$rows] {stage1_strap $device}

    set drains [stage1_strips [lindex $rows 0] 1]

    # x along the bottom to the input nfet's gate, and up on metal3 past y to the pfet's
    set gate [lindex [dict get $input gates] 0]
    stage1_rect m2 0 2.4 [expr {$gate + 0.16}] 2.8
    stage1_via1 $gate 2.6
    stage1_via2 4.35 2.6
    set pad [stage1_mid [dict get $pin pad]]
    stage1_rect m3 4.185 2.435 4.515 [expr {$pad + 0.165}]
    stage1_via2 4.35 $pad
    set gate [expr {min([lindex [dict get $pin gates] end], 4.35 - 0.6)}]
    stage1_rect m2 [expr {$gate - 0.16}] [expr {$pad - 0.14}] 4.535 [expr {$pad + 0.14}]
    stage1_via1 $gate $pad

    # a vss line on metal3 beside the riser keeps it from the cascode pfet's drains (0.05 fF
    # less from x to y)
    stage1_rect m3 4.835 7.335 5.165 [expr {$pad + 0.5}]
    stage1_rect m2 4.0 7.35 5.185 7.65
    stage1_via2 5.0 7.5
    if {[lindex $drains 0] - 0.165 < 5.465} {
        error "cascode pfet drain at [lindex $drains 0] um, against the x riser's shield"
    }

    # vbn out beyond the cascode nfet and up to its bus
    if {$stage1_mirror - $width - 1.1 < 1.65} {
        error "stage of [format %.2f $width] um leaves no room for the vbn riser beside the vss strap"
    }
    set gate [lindex [dict get $ncas gates] end]
    stage1_via1 $gate 2.6
    stage1_rect m2 [expr {$gate - 0.16}] 2.4 [expr {$width + 1.1}] 2.8
    stage1_rect m2 [expr {$width + 0.7}] 2.4 [expr {$width + 1.1}] [expr {$height - 1.36}]
    stage1_via2 [expr {$width + 0.9}] [expr {$height - 1.5}]

    # sources to the rings, on the side away from the gate pads
    foreach device [list $input $pin] {
        lassign [dict get $device ring] x0 y0 x1 y1
        lassign [dict get $device diff] low high
        if {[lindex [dict get $device pad] 0] > $high} {
            set span [list [expr {$y0 - 0.115}] $low]
        } else {
            set span [list $high [expr {$y1 + 0.115}]]
        }
        foreach x [stage1_strips $device 0] {
            stage1_rect m1 [expr {$x - 0.115}] [lindex $span 0] [expr {$x + 0.115}] [lindex $span 1]
        }
    }

    # nm on metal2 between the two nfets
    set level [expr {min([lindex [dict get $input diff] 1], [lindex [dict get $ncas diff] 1]) - 0.45}]
    set ends {}
    foreach x [concat [stage1_strips $input 1] [stage1_strips $ncas 0]] {
        stage1_via1 $x $level
        lappend ends $x
    }
    stage1_rect m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.16}] [expr {$level - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.16}] [expr {$level + 0.15}]

    # y: cascode nfet drains on the y line; the cascode pfet drains join on metal3 in the gap
    # between the rows and come down over the cascode nfet's outer ring edge, away from x
    foreach x [stage1_strips $ncas 1] {stage1_via1 $x 4.2}
    set last [lindex $rows end]
    set gap [expr {($ntop + $pbottom) / 2.0}]
    foreach x $drains {
        foreach row [stage1_holding $rows $x] {
            set mid [stage1_mid [dict get $row diff]]
            stage1_via1 $x $mid
            stage1_via2 $x $mid
        }
        stage1_rect m3 [expr {$x - 0.165}] [expr {$gap - 0.165}] [expr {$x + 0.165}] [expr {$mid + 0.165}]
    }
    set down $nright
    stage1_via2 $down 4.2
    stage1_rect m3 [expr {$down - 0.165}] 4.035 [expr {$down + 0.165}] [expr {$gap + 0.165}]
    stage1_rect m3 [expr {min($down, [lindex $drains 0]) - 0.165}] [expr {$gap - 0.165}] \
        [expr {max($down, [lindex $drains end]) + 0.165}] [expr {$gap + 0.165}]

    # pm: pfet drains across to the cascode sources, which run up every row on metal2
    set level [stage1_mid [dict get $pin diff]]
    set first [lindex [dict get [lindex $rows 0] strips] 0]
    foreach x [stage1_strips $pin 1] {stage1_via1 $x $level}
    stage1_rect m2 [expr {[lindex [stage1_strips $pin 1] 0] - 0.16}] [expr {$level - 0.15}] [expr {$first + 0.16}] [expr {$level + 0.15}]
    set sources [stage1_strips [lindex $rows 0] 0]
    set low [expr {[lindex [dict get [lindex $rows 0] diff] 0] - 0.3}]
    stage1_rect m2 [expr {[lindex $sources 0] - 0.16}] [expr {$low - 0.15}] [expr {[lindex $sources end] + 0.16}] [expr {$low + 0.15}]
    foreach x $sources {
        foreach row [stage1_holding $rows $x] {
            set mid [stage1_mid [dict get $row diff]]
            stage1_via1 $x $mid
        }
        stage1_rect m2 [expr {$x - 0.16}] [expr {min($level, $low) - 0.15}] [expr {$x + 0.16}] [expr {$mid + 0.13}]
    }

    # vbp up every row's gate strap to its bus
    set x [lindex [dict get $last gates] 0]
    foreach row $rows {stage1_via1 $x [stage1_mid [dict get $row pad]]}
    stage1_rect m2 [expr {$x - 0.16}] [expr {[stage1_mid [dict get [lindex $rows 0] pad]] - 0.13}] \
        [expr {$x + 0.16}] [expr {$height - 0.51}]
    stage1_via2 $x [expr {$height - 0.65}]

    # y down the cascode nfet's outer ring edge and along the bottom to its pin
    stage1_rect m3 [expr {$nright - 0.165}] 0.435 [expr {$nright + 0.165}] 4.2
    stage1_via2 $nright 0.6
    set pin [expr {$stage1_mirror - 10.0}]
    stage1_rect m2 [expr {$pin - 0.2}] 0.4 [expr {$nright + 0.185}] 0.8
    stage1_rect m2 [expr {$pin - 0.2}] [expr {-$stage1_lift}] [expr {$pin + 0.2}] 0.8

    # SUPPLIES AND SHIELDS
    # vss rail and the nfet rings; vdd along the pfet rings' lower edge
    stage1_rect m1 0 0 [expr {$stage1_mirror - 0.6}] 1.0
    stage1_rect m1 4.235 0 [expr {$nright + 0.115}] [expr {[lindex [dict get $input ring] 1] + 0.115}]
    stage1_rect m1 0 [expr {$pbottom - 0.115}] [expr {$pright + 0.115}] [expr {$pbottom + 0.115}]
    stage1_rect m1 4.235 1.0 4.465 5.2
    foreach y {1.8 3.4 5.0} {
        stage1_rect m2 [expr {$y == 3.4 ? 1.0 : 0}] [expr {$y - 0.2}] 4.51 [expr {$y + 0.2}]
        stage1_via1 4.35 $y
    }
    stage1_rect m2 4.4 3.2 [lindex [dict get $input ring] 2] 3.6

    # The x riser passes the open ends of az and az_b, so a grounded wall on metal2 and
    # metal3 stands between them (it cuts their coupling to x from 0.029 to 0.005 fF).
    stage1_rect m2 3.75 4.8 4.05 7.65
    stage1_via2 3.65 5.0
    stage1_rect m3 3.45 2.9 3.85 7.6

    # The input pfet lies above the phase lines, so a grounded line on metal2 caps the az line
    # and a grounded poly bar stands between the phase gates and the pfet's poly (together
    # they take 0.019 fF off the phase coupling to x).
    stage1_rect m2 0 7.35 4.05 7.65
    stage1_rect poly 0.4 7.235 4.0 7.565
    stage1_rect li 3.435 7.315 3.765 7.485
    stage1_rect pc 3.515 7.315 3.685 7.485
    stage1_rect viali 3.515 7.315 3.685 7.485
    stage1_rect m1 3.455 7.27 4.06 7.63
    stage1_via1 3.9 7.5

    # STRIP
    # x, xfb, az and az_b leave on risers at the strip's right, each stub run out to its own
    # riser in the stubs' order so that none crosses another; a vss riser stands between xfb
    # and az_b
    set top [expr {$height + $stage1_lift}]
    foreach {name y centre} {x 2.4 18.25 xfb 3.2 17.7 vss 4.8 17.15 az_b 5.8 16.6 az 6.7 16.05} {
        set y0 [expr {$y + $stage1_lift}]
        set y1 [expr {$y0 + ($name in {az az_b} ? 0.3 : 0.4)}]
        stage1_strip_rect m2 $stage1_mirror $y0 [expr {$centre + 0.15}] $y1
        stage1_strip_rect m2 [expr {$centre - 0.15}] $y0 [expr {$centre + 0.15}] $top
        if {$name ne "vss"} {
            stage1_port $name m2 [expr {$centre - 0.15}] [expr {$top - 0.5}] [expr {$centre + 0.15}] $top
        }
    }

    # The az riser passes the input pfet over its whole height, so a vss wall on metal2, off
    # the grounded line that caps the az line, stands between them (it cuts az to x from
    # 0.059 to 0.004 fF).
    stage1_strip_rect m2 15.45 [expr {7.35 + $stage1_lift}] $stage1_mirror [expr {$top - 0.3}]

    # bias lines and straps
    # vbn and vbp stay inside the column and drop on metal4 to the bias generator below, at the
    # x of its pins
    foreach {name level riser} {vbn 1.5 12.175 vbp 0.65 8.425} {
        set y [expr {$top - $level}]
        stage1_strip_rect m3 1.0 [expr {$y - 0.2}] 19.0 [expr {$y + 0.2}]
        stage1_port $name m3 1.0 [expr {$y - 0.2}] 1.5 [expr {$y + 0.2}]
        stage1_strip_rect via3 [expr {$riser - 0.16}] [expr {$y - 0.16}] [expr {$riser + 0.16}] [expr {$y + 0.16}]
        stage1_strip_rect m4 [expr {$riser - 0.2}] 0 [expr {$riser + 0.2}] [expr {$y + 0.2}]
    }
    stage1_via1 [expr {$stage1_mirror - 1.0}] 0.5
    stage1_rect m1 [expr {$stage1_mirror - 19.4}] [expr {$pbottom - 0.115}] 0 [expr {$pbottom + 0.115}]
    stage1_via1 [expr {$stage1_mirror - 19.0}] $pbottom
    stage1_strip_rect m2 0.6 0 1.4 $top
    stage1_strip_rect m2 18.6 0 19.4 $top
    stage1_port vss m2 0.6 0 1.4 $top
    stage1_port vdd m2 18.6 0 19.4 $top
    stage1_port y m2 9.8 0 10.2 0.5
    return [list 0.6 0 19.4 $top]
}

proc draw_stage1 {} {
    if {[catch stage1_draw outline]} {
        puts stderr "legramp_stage1: $outline"
        exit 1
    }

    # CHECKS
    # a device left parked or a stray shape moves the outline; Magic's own rules must pass
    select top cell
    set drawn [lmap value [box values] {format %.3f [magic::i2u $value]}]
    set expected [lmap value $outline {format %.3f $value}]
    drc check
    drc catchup
    set errors [drc listall count total]
    if {$drawn ne $expected || $errors != 0} {
        puts stderr "legramp_stage1: outline $drawn um against $expected, $errors DRC errors: [drc listall why]"
        exit 1
    }
}

# STRIP LEAVES
# The test mux, the phase inverters and the gain stage are 20 um wide leaves of the column strip.
# Each carries the vss and vdd straps on metal2 at its sides, its own buses on metal3 from edge to
# edge, and every other shape at least 0.5 um in from the side edges.
set leaf_width 20.0

proc leaf_rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc leaf_square {layer x y size} {
    set h [expr {$size / 2.0}]
    leaf_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack between metal levels 1 to 3
proc leaf_stack {x y from to} {
    set pads {0 0.32 0.40 0.40}
    set cuts {0 {via1 0.26} {via2 0.28}}
    for {set level $from} {$level <= $to} {incr level} {
        leaf_square m$level $x $y [lindex $pads $level]
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [lindex $cuts $level] cut size
        leaf_square $cut $x $y $size
    }
}

proc leaf_port {name layer x0 y0 x1 y1} {
    leaf_rect $layer $x0 $y0 $x1 $y1
    label $name center $layer
    port make
}

# Ringed transistor; an nfet has its gate contact up and its ring's lower edge at edge, a pfet its
# gate contact down and its ring's upper edge at edge. The kit draws at the origin, so the device
# is parked 100 um to the right until leaf_unpark. Returns its centre, ring box, diffusion span,
# gate pad span, the inner and outer edges of its source/drain strips and the x offset of its ears.
proc leaf_mos {name x edge w l} {
    set n [string match *nfet* $name]
    device $name [list w $w l $l topc $n botc [expr {!$n}]]
    lassign [lmap value [property FIXED_BBOX] {magic::i2u $value}] x0 y0 x1 y1
    set y [expr {$n ? $edge - $y0 : $edge - $y1}]
    box values [expr {$x0 - 0.5}]um [expr {$y0 - 0.5}]um [expr {$x1 + 0.5}]um [expr {$y1 + 0.5}]um
    select area
    move [expr {$y > 0 ? "n" : "s"}] [expr {abs($y)}]um
    move e [expr {$x + 100}]um
    select clear

    if {$n} {
        set diff [list [expr {$edge + 0.475}] [expr {$edge + 0.475 + $w}]]
        set pad [list [expr {[lindex $diff 1] + 0.16}] [expr {[lindex $diff 1] + 0.39}]]
    } else {
        set diff [list [expr {$edge - 0.475 - $w}] [expr {$edge - 0.475}]]
        set pad [list [expr {[lindex $diff 0] - 0.435}] [expr {[lindex $diff 0] - 0.205}]]
    }
    return [dict create x $x n $n ring [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]] \
        diff $diff pad $pad inner [expr {$l / 2.0 + 0.03}] outer [expr {$l / 2.0 + 0.26}] ear [expr {$l / 2.0 + 0.525}]]
}

# Each guard ring leaves its outline as the cell's fixed bounding box, which would be written as
# a stray boundary shape, so the property is cleared once the devices are home.
proc leaf_unpark {} {
    box values 90um -10um 130um 40um
    select area
    move w 100um
    select clear
    property FIXED_BBOX {}
}

proc leaf_mid {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# ring contacts under the rail, on the ring's lower edge for an nfet and its upper edge for a pfet
proc leaf_ring_tap {device} {
    lassign [dict get $device ring] x0 y0 x1 y1
    set y [expr {[dict get $device n] ? $y0 : $y1}]
    leaf_rect viali [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
}

# source/drain strip on side (-1 left, 1 right) to the rail
proc leaf_tie {device side} {
    set x [dict get $device x]
    set a [expr {$x + $side * [dict get $device inner]}]
    set b [expr {$x + $side * [dict get $device outer]}]
    lassign [dict get $device ring] x0 y0 x1 y1
    lassign [dict get $device diff] low high
    if {[dict get $device n]} {
        leaf_rect m1 [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $low
    } else {
        leaf_rect m1 [expr {min($a, $b)}] $high [expr {max($a, $b)}] $y1
    }
}

# source/drain strip on side out to a via at the diffusion's middle; returns the via's place
proc leaf_ear {device side} {
    set x [dict get $device x]
    set y [leaf_mid [dict get $device diff]]
    set inner [expr {$x + $side * [dict get $device inner]}]
    set via [expr {$x + $side * [dict get $device ear]}]
    set tip [expr {$via + $side * 0.165}]
    leaf_rect m1 [expr {min($inner, $tip)}] [expr {$y - 0.16}] [expr {max($inner, $tip)}] [expr {$y + 0.16}]
    leaf_stack $via $y 1 2
    return [list $via $y]
}

# strips facing each other on two devices of one row, joined on metal1 across their rings
proc leaf_bridge {left right} {
    lassign [dict get $left diff] a0 a1
    lassign [dict get $right diff] b0 b1
    set low [expr {max($a0, $b0)}]
    set high [expr {min($a1, $b1)}]
    set y [expr {($low + $high) / 2.0}]
    set h [expr {min(0.16, ($high - $low) / 2.0)}]
    leaf_rect m1 [expr {[dict get $left x] + [dict get $left inner]}] [expr {$y - $h}] \
        [expr {[dict get $right x] - [dict get $right inner]}] [expr {$y + $h}]
}

# gate line on metal1 from the gate pad to y
proc leaf_gate {device y} {
    set x [dict get $device x]
    lassign [dict get $device pad] p0 p1
    leaf_rect m1 [expr {$x - 0.145}] [expr {min($p0, $y - 0.16)}] [expr {$x + 0.145}] [expr {max($p1, $y + 0.16)}]
}

# gate lines of an nfet and the pfet above it joined
proc leaf_pair_gate {nfet pfet} {
    set x [dict get $nfet x]
    leaf_rect m1 [expr {$x - 0.145}] [lindex [dict get $nfet pad] 0] [expr {$x + 0.145}] [lindex [dict get $pfet pad] 1]
}

# lines as wide as a via's pad on metal1 and 0.3 um on the upper levels
proc leaf_vline {layer x y0 y1} {
    set h [expr {$layer eq "m1" ? 0.16 : 0.15}]
    leaf_rect $layer [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
}

proc leaf_hline {layer y x0 x1} {
    set h [expr {$layer eq "m1" ? 0.16 : 0.15}]
    leaf_rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

# rails under the ring edges, the straps, and one nwell over the pfet row
proc leaf_supplies {height nfets pfets} {
    global leaf_width
    set low [lindex [dict get [lindex $nfets 0] ring] 1]
    set high [lindex [dict get [lindex $pfets 0] ring] 3]
    leaf_rect m1 0.5 [expr {$low - 0.3}] [expr {$leaf_width - 0.5}] [expr {$low + 0.3}]
    leaf_rect m1 0.5 [expr {$high - 0.3}] [expr {$leaf_width - 0.5}] [expr {$high + 0.3}]
    foreach device [concat $nfets $pfets] {leaf_ring_tap $device}
    leaf_stack 1.0 $low 1 2
    leaf_stack [expr {$leaf_width - 1.0}] $high 1 2
    leaf_port vss m2 0.6 0 1.4 $height
    leaf_port vdd m2 [expr {$leaf_width - 1.4}] 0 [expr {$leaf_width - 0.6}] $height

    set left 100
    set right 0
    set bottom 100
    foreach device $pfets {
        lassign [dict get $device ring] x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set right [expr {max($right, $x1)}]
        set bottom [expr {min($bottom, $y0)}]
    }
    leaf_rect nwell [expr {$left - 0.265}] [expr {$bottom - 0.265}] [expr {$right + 0.265}] [expr {$high + 0.265}]
}

proc leaf_bus {name y} {
    global leaf_width
    leaf_rect m3 0 [expr {$y - 0.2}] $leaf_width [expr {$y + 0.2}]
    box values 0um [expr {$y - 0.2}]um 0.5um [expr {$y + 0.2}]um
    label $name center m3
    port make
}

# a failed draw, a stray shape or a DRC error stops the run before the cell's GDS is written
proc leaf_check {height} {
    global leaf_width
    select top cell
    set drawn [lmap value [box values] {format %.3f [magic::i2u $value]}]
    set expected [lmap value [list 0 0 $leaf_width $height] {format %.3f $value}]
    drc check
    drc catchup
    set errors [drc listall count total]
    if {$drawn ne $expected || $errors != 0} {
        error "outline $drawn um against $expected, $errors DRC errors: [drc listall why]"
    }
}

proc leaf_run {cell} {
    if {[catch ${cell}_layout message]} {
        puts stderr "legramp_$cell: $message"
        exit 1
    }
}

# TEST MUX
proc testmux_layout {} {
    # DEVICES
    # select inverter, signal gate (vin on its left strips), test gate (vtest on its right strips)
    set nfets [list \
        [leaf_mos sky130_fd_pr__nfet_01v8 3.3 1.5 0.42 0.15] \
        [leaf_mos sky130_fd_pr__nfet_01v8_lvt 5.6 1.5 1 0.15] \
        [leaf_mos sky130_fd_pr__nfet_01v8_lvt 7.95 1.5 1 0.15]]
    set pfets [list \
        [leaf_mos sky130_fd_pr__pfet_01v8 3.3 7.0 0.84 0.15] \
        [leaf_mos sky130_fd_pr__pfet_01v8_lvt 5.6 7.0 1 0.35] \
        [leaf_mos sky130_fd_pr__pfet_01v8_lvt 7.95 7.0 1 0.35]]
    leaf_unpark
    lassign $nfets xin xvn xtn
    lassign $pfets xip xvp xtp
    set height 9.4
    leaf_supplies $height $nfets $pfets
    set test 8.0
    set vtest 8.8

    # SELECT INVERTER
    leaf_tie $xin -1
    leaf_tie $xip -1
    lassign [leaf_ear $xin 1] x low
    lassign [leaf_ear $xip 1] x high
    leaf_vline m2 $x $low $high
    set test_b $x
    leaf_pair_gate $xin $xip
    leaf_stack 3.3 4.2 1 3
    leaf_vline m3 3.3 4.2 $test

    # SIGNAL AND TEST GATES
    # vin up to the top edge; vs on both rows' facing strips, down to the bottom edge
    lassign [leaf_ear $xvn -1] x low
    lassign [leaf_ear $xvp -1] x high
    leaf_vline m2 $x $low $height
    leaf_bridge $xvn $xtn
    leaf_bridge $xvp $xtp
    lassign [leaf_ear $xvn 1] x low
    lassign [leaf_ear $xvp 1] x high
    leaf_vline m2 $x $high 0.55
    leaf_hline m2 0.55 5.0 $x
    leaf_vline m2 5.0 0 0.55
    lassign [leaf_ear $xtn 1] x low
    lassign [leaf_ear $xtp 1] x high
    leaf_vline m2 $x $low $vtest
    leaf_stack $x $vtest 2 3

    # test_b on metal1 between the rows to the signal nfet and the test pfet; test on metal3 up
    # from the signal pfet and the test nfet
    leaf_hline m1 4.2 [expr {$test_b - 0.1}] 7.95
    leaf_stack $test_b 4.2 1 2
    leaf_gate $xvn 4.2
    leaf_gate $xtp 4.2
    set y [leaf_mid [dict get $xvp pad]]
    leaf_gate $xvp $y
    leaf_stack 5.6 $y 1 3
    leaf_vline m3 5.6 $y $test
    set y [expr {[lindex [dict get $xtn pad] 0] + 0.18}]
    leaf_gate $xtn $y
    leaf_stack 7.95 $y 1 3
    leaf_vline m3 7.95 $y $test

    # BUSES AND PINS
    leaf_bus test $test
    leaf_bus vtest $vtest
    leaf_port vin m2 4.8 [expr {$height - 0.5}] 5.2 $height
    leaf_port vs m2 4.8 0 5.2 0.5
    leaf_check $height
}

proc draw_testmux {} {
    leaf_run testmux
}

# PHASE INVERTERS
# Each inverter sits over its input and output pins at the lower edge; the input pin runs up to its
# bus, the output pin up the inverter's drain side.
proc phases_layout {} {
    # DEVICES
    # smp and az drain to the right, cmp to the left
    set slots {9.4 1 12.6 -1 15.4 1}
    set nfets {}
    set pfets {}
    foreach {x side} $slots {
        lappend nfets [leaf_mos sky130_fd_pr__nfet_01v8 $x 1.0 0.42 0.15]
        lappend pfets [leaf_mos sky130_fd_pr__pfet_01v8 $x 5.8 0.84 0.15]
    }
    leaf_unpark
    set height 9.0
    leaf_supplies $height $nfets $pfets

    # INVERTERS
    set buses {smp 6.8 cmp 7.6 az 8.4}
    set pins {smp 9.0 cmp 11.0 az 15.0}
    foreach {x side} $slots nfet $nfets pfet $pfets {name y} $buses {
        leaf_tie $nfet [expr {-$side}]
        leaf_tie $pfet [expr {-$side}]
        lassign [leaf_ear $nfet $side] drain low
        lassign [leaf_ear $pfet $side] drain high
        leaf_vline m2 $drain 0 $high
        leaf_port ${name}_b m2 [expr {$drain - 0.2}] 0 [expr {$drain + 0.2}] 0.5
        leaf_pair_gate $nfet $pfet
        set pin [dict get $pins $name]
        leaf_hline m1 3.1 $pin $x
        leaf_stack $pin 3.1 1 2
        leaf_vline m2 $pin 0 $y
        leaf_stack $pin $y 2 3
        leaf_bus $name $y
    }

    # vs passes through from the test mux to the sampling network
    leaf_rect m2 4.8 0 5.2 $height
    leaf_check $height
}

proc draw_phases {} {
    leaf_run phases
}

# GAIN STAGE
# Slots from the left: output inverter, the y pair of NAND1 (n device and its pull-up), the second
# y pull-up alone, the cmp pair, and NAND2's n1 and ramp_en pairs. Between the rows, y runs on
# metal2 at level upper, n2 at level lower on metal3 back to the output inverter.
proc gain_layout {} {
    set xe 2.925
    set xa 6.0
    set xs 10.0
    set xb 13.075
    set xc 15.225
    set xd 17.375
    set nrail 2.2
    set prail 11.6

    # DEVICES
    set xn3 [leaf_mos sky130_fd_pr__nfet_01v8 $xe $nrail 0.42 0.15]
    set xn1y [leaf_mos sky130_fd_pr__nfet_01v8_lvt $xa $nrail 4 0.5]
    set xn1c [leaf_mos sky130_fd_pr__nfet_01v8 $xb $nrail 1 0.15]
    set xn2n [leaf_mos sky130_fd_pr__nfet_01v8 $xc $nrail 0.42 0.15]
    set xn2e [leaf_mos sky130_fd_pr__nfet_01v8 $xd $nrail 0.42 0.15]
    set xp3 [leaf_mos sky130_fd_pr__pfet_01v8 $xe $prail 0.84 0.15]
    set xp1a [leaf_mos sky130_fd_pr__pfet_01v8_lvt $xa $prail 0.42 2]
    set xp1b [leaf_mos sky130_fd_pr__pfet_01v8_lvt $xs $prail 0.42 2]
    set xp1c [leaf_mos sky130_fd_pr__pfet_01v8 $xb $prail 0.42 0.15]
    set xp2n [leaf_mos sky130_fd_pr__pfet_01v8 $xc $prail 0.42 0.15]
    set xp2e [leaf_mos sky130_fd_pr__pfet_01v8 $xd $prail 0.42 0.15]
    leaf_unpark
    set height 13.2
    leaf_supplies $height [list $xn3 $xn1y $xn1c $xn2n $xn2e] [list $xp3 $xp1a $xp1b $xp1c $xp2n $xp2e]
    set lower 7.9
    set upper 8.6
    set top 9.3
    set cmp 12.6
    set ramp_en 0.6

    # NAND1
    # y from the top edge to both pull-ups and the n device
    leaf_tie $xn1y -1
    leaf_tie $xp1a -1
    leaf_bridge $xp1a $xp1b
    leaf_bridge $xn1y $xn1c
    leaf_pair_gate $xn1y $xp1a
    leaf_gate $xp1b $upper
    leaf_stack $xs $upper 1 2
    leaf_stack $xa $upper 1 2
    leaf_hline m2 $upper $xa $xs
    leaf_vline m2 $xs $upper $height

    # n1 from the second pull-up and the cmp pair to NAND2's first gate line. NAND1's series
    # pull-ups are weak near threshold, so n1 crosses the gap between the rows only on that gate
    # line, with short hops to it from each row: metal2 by the pfets and metal3 by the nfets.
    set n1_low 4.5
    set n1_high 9.9
    leaf_tie $xp1c 1
    leaf_bridge $xp1b $xp1c
    lassign [leaf_ear $xp1c -1] x high
    leaf_vline m2 $x $high $n1_high
    leaf_hline m2 $n1_high $x $xc
    leaf_stack $xc $n1_high 1 2
    lassign [leaf_ear $xn1c 1] x low
    leaf_vline m2 $x $low $n1_low
    leaf_stack $x $n1_low 2 3
    leaf_hline m3 $n1_low $x $xc
    leaf_stack $xc $n1_low 1 3
    leaf_pair_gate $xn1c $xp1c
    box values [expr {$xb + 1.0}]um [expr {$n1_high - 0.15}]um [expr {$xb + 1.3}]um [expr {$n1_high + 0.15}]um
    label n1 center m2
    port make
    leaf_stack $xb $top 1 3
    leaf_vline m3 $xb $top $cmp

    # NAND2
    leaf_tie $xp2n -1
    leaf_tie $xp2e 1
    leaf_tie $xn2e 1
    leaf_bridge $xp2n $xp2e
    leaf_bridge $xn2n $xn2e
    leaf_pair_gate $xn2n $xp2n
    leaf_pair_gate $xn2e $xp2e

    # n2 crosses the gap right of n1's gate line, 1.2 um off it
    set n2_line [expr {$xc + 1.175}]
    lassign [leaf_ear $xn2n -1] left low
    lassign [leaf_ear $xp2n 1] right high
    leaf_hline m2 $low $left $n2_line
    leaf_hline m2 $high $right $n2_line
    leaf_vline m2 $n2_line $low $high
    leaf_stack $n2_line $lower 2 3
    leaf_stack $xd $lower 1 3
    leaf_vline m3 $xd $lower $ramp_en

    # OUTPUT INVERTER
    # n2 back on metal3; out down the drain side and along the bottom to the pin
    leaf_tie $xn3 -1
    leaf_tie $xp3 -1
    leaf_pair_gate $xn3 $xp3
    leaf_stack $xe $lower 1 3
    leaf_hline m3 $lower $xe $n2_line
    lassign [leaf_ear $xn3 1] x low
    lassign [leaf_ear $xp3 1] x high
    leaf_vline m2 $x 1.3 $high
    leaf_hline m2 1.3 $x 10.0
    leaf_vline m2 10.0 0 1.3

    # BUSES AND PINS
    leaf_bus cmp $cmp
    leaf_bus ramp_en $ramp_en
    leaf_port y m2 9.8 [expr {$height - 0.5}] 10.2 $height
    leaf_port out m2 9.8 0 10.2 0.5
    leaf_check $height
}

proc draw_gain {} {
    leaf_run gain
}

# BIAS GENERATOR
# Each column keeps its own generator, because bank-wide vbn and vbp lines were kicked by about
# 100 mV when the columns' first stages swung together. Rows from the bottom: the input mirror and
# the vbn cascode replica, the long vbn bottom device, the two long pfets. y passes through on
# metal2 at x = 10 from the first stage above to the gain stage below; ibias comes in on metal4.
proc bias_layout {} {
    set nrail 1.5
    set mrail 12.0
    set prail 18.4
    set height 19.0

    # DEVICES
    set xmn0 [leaf_mos sky130_fd_pr__nfet_01v8 2.6 $nrail 8 2]
    set xmn1 [leaf_mos sky130_fd_pr__nfet_01v8 6.9 $nrail 4 2]
    set xmc [leaf_mos sky130_fd_pr__nfet_01v8 15.0 $nrail 2 1]
    set xmb [leaf_mos sky130_fd_pr__nfet_01v8 10.0 $mrail 0.5 8]
    set xmpk [leaf_mos sky130_fd_pr__pfet_01v8 5.0 $prail 0.42 3.6]
    set xmpf [leaf_mos sky130_fd_pr__pfet_01v8 14.5 $prail 0.42 3.6]
    leaf_unpark
    leaf_supplies $height [list $xmn0 $xmn1 $xmc $xmb] [list $xmpk $xmpf]
    leaf_rect m1 0.5 [expr {$mrail - 0.3}] 19.5 [expr {$mrail + 0.3}]
    # the lower vss rail runs edge to edge and joins the neighbouring columns' rails
    leaf_rect m1 0 [expr {$nrail - 0.3}] 20 [expr {$nrail + 0.3}]
    leaf_stack 1.0 $mrail 1 2

    # INPUT MIRROR
    # ibias on the diode's drain and both gates
    leaf_tie $xmn0 -1
    leaf_tie $xmn1 -1
    lassign [leaf_ear $xmn0 1] xi yi
    leaf_gate $xmn0 10.25
    leaf_stack 2.6 10.25 1 2
    leaf_hline m2 10.25 2.6 $xi
    leaf_vline m2 $xi $yi 10.25
    leaf_stack 6.9 6.25 1 2
    leaf_hline m2 6.25 $xi 6.9
    sample_stack $xi 8.2 2 4
    leaf_rect m3 [expr {$xi - 0.2}] 7.85 [expr {$xi + 0.2}] 8.55
    leaf_port ibias m4 [expr {$xi - 0.5}] 7.7 [expr {$xi + 0.5}] 8.7

    # VBP
    # mirror drain up to the diode pfet and across on metal3 to the copy's gate, clear of y
    lassign [leaf_ear $xmn1 1] xp yp
    leaf_vline m2 $xp $yp $height
    leaf_tie $xmpk -1
    lassign [leaf_ear $xmpk 1] xk yk
    leaf_stack 5.0 17.185 1 2
    leaf_hline m2 17.185 5.0 $xp
    leaf_vline m2 $xk $yk 17.185
    leaf_stack $xp 17.185 2 3
    leaf_stack 14.5 17.185 1 3
    leaf_hline m3 17.185 $xp 14.5
    leaf_port vbp m2 [expr {$xp - 0.2}] [expr {$height - 0.5}] [expr {$xp + 0.2}] $height
    bias_riser $xp $height

    # VBN
    # copy pfet's drain down to the replica's drain and gate and to the bottom device's gate
    leaf_tie $xmpf 1
    lassign [leaf_ear $xmpf -1] xn yn
    leaf_vline m2 $xn 4.25 $height
    leaf_gate $xmb 13.25
    leaf_stack $xn 13.25 1 2
    leaf_hline m1 13.25 10.0 $xn
    lassign [leaf_ear $xmc 1] xd yd
    leaf_stack 15.0 4.25 1 2
    leaf_hline m2 4.25 $xn $xd
    leaf_vline m2 $xd $yd 4.25
    leaf_port vbn m2 [expr {$xn - 0.2}] [expr {$height - 0.5}] [expr {$xn + 0.2}] $height
    bias_riser $xn $height

    # CASCODE TAIL
    # nb from the replica's source up to the bottom device's drain on metal3
    leaf_tie $xmb -1
    lassign [leaf_ear $xmc -1] xs ys
    lassign [leaf_ear $xmb 1] xb yb
    leaf_stack $xs $ys 2 3
    leaf_stack $xb $yb 2 3
    leaf_rect m3 [expr {$xs - 0.2}] [expr {$ys - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]

    # Y
    leaf_port y m2 9.8 0 10.2 $height
    leaf_check $height
}

# metal2 bias line up to the first stage's metal4 riser at the top edge
proc bias_riser {x height} {
    set y [expr {$height - 0.6}]
    sample_stack $x $y 2 4
    leaf_rect m3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    leaf_rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $height
}

proc draw_bias {} {
    leaf_run bias
}


# STRIP
# The six leaves stacked from the logic side up at the heights they are drawn with; they abut,
# so the strip holds nothing of its own.
set strip_leaves {legramp_gain legramp_bias legramp_stage1 legramp_sample legramp_phases legramp_testmux}

# the labels of a leaf as {text layer x0 y0 x1 y1}, read back from its saved .mag
proc strip_labels {cell} {
    global out
    load $cell -silent
    # saved under its own name, because a save to another path renames the cell
    set here [pwd]
    cd $out
    save $cell
    cd $here
    set file [open $out/$cell.mag]
    set scale 0.01
    set labels {}
    foreach line [split [read $file] \n] {
        if {[string match "magscale *" $line]} {
            set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        } elseif {[regexp {^[rf]label } $line]} {
            set layer [lindex $line 1]
            set fields [lrange $line 2 end]
            if {[lindex $fields 0] eq "s"} {set fields [lrange $fields 1 end]}
            lassign $fields x0 y0 x1 y1
            lappend labels [list [lindex $line end] $layer \
                {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]]
        }
    }
    close $file
    return $labels
}

proc strip_layout {} {
    global strip_leaves strip_places strip_labels leaf_width
    set strip_places {}
    set y 0
    foreach cell $strip_leaves {
        load $cell -silent
        select top cell
        lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
        if {$x0 < -0.001 || $x1 > $leaf_width + 0.001} {
            error "$cell spans x $x0 to $x1 um, outside the strip's $leaf_width um"
        }
        dict set strip_places $cell [expr {$y - $y0}]
        dict set strip_labels $cell [strip_labels $cell]
        set y [expr {$y + $y1 - $y0}]
    }

    load legramp_strip -silent
    dict for {cell offset} $strip_places {
        box values 0 ${offset}um 0 ${offset}um
        getcell $cell child 0 0 parent 0 ${offset}um
    }
    select top cell
    return [list $leaf_width $y]
}

# a label of a leaf, moved into the cell above by dx and dy
proc strip_label {cell text dx dy {name ""}} {
    global strip_labels
    foreach label [dict get $strip_labels $cell] {
        lassign $label found layer x0 y0 x1 y1
        if {$found ne $text} continue
        if {$name eq ""} {set name $text}
        leaf_port $name $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
        return [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    error "$cell has no label $text"
}

proc draw_strip {} {
    if {[catch strip_layout message]} {
        puts stderr "legramp_strip: $message"
        exit 1
    }
}

# BANK
# Sixteen strips at the 20 um pitch on one ramp line segment. Columns on one section node of the
# line have their ramp bars bridged on metal4 and the node labelled on the first of them; a gap
# is left between nodes, because the line's resistors and capacitors are the bench's.
set bank_columns 16
set bank_nodes {line1 line2 line2 line3 line4 line4 line5 line5 line6 line7 line7 line8 line9 line9 far far}

# y span of the sampling network's metal4 ramp bar at its ramp label, in the leaf's coordinates;
# the bar must hold metal4 at both ends of the plan's x range, 1.5 and 18.5 um
proc bank_ramp_bar {} {
    global strip_labels leaf_width
    foreach label [dict get $strip_labels legramp_sample] {
        lassign $label text layer x0 y0 x1 y1
        if {$text ne "ramp"} continue
        load legramp_sample -silent
        set y [expr {($y0 + $y1) / 2.0}]
        set low -1e9
        set high 1e9
        foreach x [list 1.5 [expr {$leaf_width - 1.5}]] {
            box values ${x}um ${y}um ${x}um ${y}um
            select clear
            select chunk m4
            lassign [lmap value [select bbox] {magic::i2u $value}] bx0 by0 bx1 by1
            select clear
            if {$bx0 > $x || $bx1 < $x || $by0 > $y || $by1 < $y} {
                error "legramp_sample has no metal4 ramp bar at x $x um beside its ramp label"
            }
            set low [expr {max($low, $by0)}]
            set high [expr {min($high, $by1)}]
        }
        if {$high - $low < 0.999} {
            error "legramp_sample's ramp bar is [expr {$high - $low}] um tall"
        }
        return [list $low $high]
    }
    error "legramp_sample has no ramp label"
}

# END DUMMIES
# The end columns' outer capacitor columns would face a neighbour's across the strip edge, so a
# column of dummy units stands where that neighbour's would, both plates on vss. The units follow
# the sampling network's rows, which are probed in the leaf so that a moved row stops the run.
set bank_dummy_pitch 6.6
set bank_dummy_y0 4.7
set bank_dummy_offsets {-8.01 3.93}

proc bank_dummy_rows {} {
    global sample_map bank_dummy_pitch bank_dummy_y0 leaf_width
    set rows [expr {[llength $sample_map] + 2}]
    load legramp_sample -silent
    set centres {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$bank_dummy_y0 + $row * $bank_dummy_pitch}]
        # the kit's unit has its capacitor 0.73 um left of the drawn device's centre
        foreach x {3.93 11.99} {
            set unit [list [expr {$x - 3.23}] [expr {$y - 2.5}] [expr {$x + 1.77}] [expr {$y + 2.5}]]
            lassign $unit x0 y0 x1 y1
            box values [expr {$x0 - 0.1}]um [expr {$y0 - 0.1}]um [expr {$x1 + 0.1}]um [expr {$y1 + 0.1}]um
            select clear
            select area mimcap
            set found [lmap value [select bbox] {magic::i2u $value}]
            select clear
            if {[llength $found] != 4 || [tcl::mathfunc::max {*}[lmap a $found b $unit {expr {abs($a - $b)}}]] > 0.01} {
                error "legramp_sample has no 5 um capacitor unit at ($x0, $y0) to ($x1, $y1) um"
            }
        }
        lappend centres $y
    }
    return $centres
}

# one column of units centred on x = 0, its vss line on metal2 at the units' right
proc bank_dummy_cell {centres} {
    load legramp_bank_dummy -silent
    foreach y $centres {
        sample_device sky130_fd_pr__cap_mim_m3_1 0 $y {w 5 l 5}
    }
    sample_draw_queue
    foreach y $centres {
        sample_stack 2.6 $y 2 3
        sample_paint m4 1.575 [expr {$y - 1.0}] 2.93 [expr {$y + 1.0}]
    }
    sample_paint m2 2.4 [expr {[lindex $centres 0] - 0.2}] 2.8 [expr {[lindex $centres end] + 0.2}]
    select top cell
}

proc bank_layout {} {
    global bank_columns bank_nodes strip_places leaf_width bank_dummy_offsets
    set pitch $leaf_width
    lassign [bank_ramp_bar] bar_y0 bar_y1
    set dummy_rows [bank_dummy_rows]
    bank_dummy_cell $dummy_rows
    set ramp [dict get $strip_places legramp_sample]
    set bar_y0 [expr {$bar_y0 + $ramp}]
    set bar_y1 [expr {$bar_y1 + $ramp}]
    load legramp_strip -silent
    select top cell
    set height [magic::i2u [lindex [box values] 3]]

    load legramp_bank -silent
    for {set column 0} {$column < $bank_columns} {incr column} {
        set x [expr {$column * $pitch}]
        box values ${x}um 0 ${x}um 0
        getcell legramp_strip child 0 0 parent ${x}um 0
    }
    set right [expr {$bank_columns * $pitch}]

    # END DUMMIES
    set sample [dict get $strip_places legramp_sample]
    foreach x [list [lindex $bank_dummy_offsets 0] [expr {$right + [lindex $bank_dummy_offsets 1]}]] {
        box values ${x}um ${sample}um ${x}um ${sample}um
        getcell legramp_bank_dummy child 0 0 parent ${x}um ${sample}um
        leaf_rect m2 [expr {$x + 2.4}] -1.9 [expr {$x + 2.8}] [expr {$sample + [lindex $dummy_rows 0]}]
        leaf_rect via2 [expr {$x + 2.46}] -1.54 [expr {$x + 2.74}] -1.26
    }

    # RAMP LINE
    set previous ""
    for {set column 0} {$column < $bank_columns} {incr column} {
        set node [lindex $bank_nodes $column]
        set x [expr {$column * $pitch}]
        if {$node eq $previous} {
            leaf_rect m4 [expr {$x - 1.5}] $bar_y0 [expr {$x + 1.5}] $bar_y1
        } else {
            leaf_port $node m4 [expr {$x + 1.0}] $bar_y0 [expr {$x + 2.0}] $bar_y1
        }
        set previous $node
    }

    # SUPPLY BARS
    # The straps of every column meet on metal3 bars beyond both ends of the strips, vss nearer
    # the strips; the column pins run through them to the bank's edges.
    set bottom -4.0
    set top [expr {$height + 4.0}]
    foreach {edge side} [list 0 -1 $height 1] {
        set near [expr {$edge + $side * 1.4}]
        set far [expr {$edge + $side * 3.0}]
        foreach {net y strap} [list vss $near 1.0 vdd $far [expr {$pitch - 1.0}]] {
            leaf_rect m3 [expr {[lindex $bank_dummy_offsets 0] + 2.0}] [expr {$y - 0.5}] \
                [expr {$right + [lindex $bank_dummy_offsets 1] + 3.2}] [expr {$y + 0.5}]
            for {set column 0} {$column < $bank_columns} {incr column} {
                set x [expr {$column * $pitch + $strap}]
                leaf_rect m2 [expr {$x - 0.4}] [expr {min($edge, $y)}] [expr {$x + 0.4}] [expr {max($edge, $y)}]
                leaf_rect m2 [expr {$x - 0.4}] [expr {$y - 0.5}] [expr {$x + 0.4}] [expr {$y + 0.5}]
                leaf_rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            }
        }
    }
    leaf_port vss m3 0 -1.9 0.5 -0.9
    leaf_port vdd m3 0 -3.5 0.5 -2.5

    # COLUMN PINS
    set testmux [dict get $strip_places legramp_testmux]
    set gain [dict get $strip_places legramp_gain]
    set bias [dict get $strip_places legramp_bias]
    for {set column 0} {$column < $bank_columns} {incr column} {
        set dx [expr {$column * $pitch}]
        lassign [strip_label legramp_testmux vin $dx $testmux vin$column] layer x0 y0 x1 y1
        leaf_rect $layer $x0 $y0 $x1 $top
        lassign [strip_label legramp_gain out $dx $gain out$column] layer x0 y0 x1 y1
        leaf_rect $layer $x0 $bottom $x1 $y1
        lassign [strip_label legramp_bias ibias $dx $bias ibias$column] layer x0 y0 x1 y1
        leaf_rect $layer [expr {($x0 + $x1) / 2.0 - 0.2}] $bottom [expr {($x0 + $x1) / 2.0 + 0.2}] $y1
    }

    # SHARED LINES
    # every bus is labelled at column 0; cmp lies in two leaves, joined beyond both ends on metal3
    foreach {cell name} {legramp_testmux vtest legramp_testmux test legramp_phases smp legramp_phases az
            legramp_gain ramp_en} {
        strip_label $cell $name 0 [dict get $strip_places $cell]
    }
    set ends {}
    foreach cell {legramp_phases legramp_gain} {
        lappend ends [strip_label $cell cmp 0 [dict get $strip_places $cell]]
    }
    lassign [lindex $ends 0] layer x0 a0 x1 a1
    lassign [lindex $ends 1] layer x0 b0 x1 b1
    # the joins stand beyond the end dummies, 14 um off the end columns; posts at 1 um gave the end
    # columns' hold nodes 0.08 fF
    foreach {x0 x1 post} [list -14.0 0 -14.0 $right [expr {$right + 14.0}] [expr {$right + 13.2}]] {
        leaf_rect m3 $x0 $a0 $x1 $a1
        leaf_rect m3 $x0 $b0 $x1 $b1
        leaf_rect m3 $post [expr {min($a0, $b0)}] [expr {$post + 0.8}] [expr {max($a1, $b1)}]
    }
    select top cell
}

proc draw_bank {} {
    if {[catch bank_layout message]} {
        puts stderr "legramp_bank: $message"
        exit 1
    }
}

# CELLS
foreach cell {legramp_testmux legramp_phases legramp_sample legramp_stage1 legramp_bias legramp_gain legramp_strip legramp_bank} {
    load $cell -silent
    draw_[string range $cell 8 end]
    load $cell
    select top cell
    gds write $out/$cell.gds
}
quit -noprompt
