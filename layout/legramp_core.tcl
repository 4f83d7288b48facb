# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/legramp_core.tcl
# writes build/layout/legramp_sample.gds and build/layout/legramp_stage1.gds

set out build/layout
file mkdir $out

# DEVICE AT A POINT
# kit procedure, drawn flat into the edit cell with its centre at (x, y) in um
proc device {name x y params} {
    box position ${x}um ${y}um
    box size 0 0
    sky130::${name}_draw [dict merge [sky130::${name}_defaults] $params]
}

# SAMPLING NETWORK
proc draw_sample {} {
}

# FIRST STAGE
proc stage1_rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# The kit's draw procedures paint at the origin whatever the box, so each device is parked
# 100 um to the right at its place and the set is moved back once every device is drawn.
# A move erases the selected layers wherever the selection passes through, so the vertical
# step is taken first, near the empty origin.
proc stage1_device {name x y params} {
    box values 0 0 0 0
    sky130::${name}_draw [dict merge [sky130::${name}_defaults] $params]
    box values -8um -8um 8um 8um
    select area
    move n ${y}um
    move e [expr {$x + 100}]um
    select clear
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

proc stage1_draw {} {
    set ring {viagb 100 viagt 100}

    # DEVICES
    # The switch is drawn as two units equal to the half dummies, all four in one orientation
    # (xfb on the left, gate contact on top): the dummy on xfb, the switch, the dummy on y.
    # A single 0.84 um switch left its gate head facing one xfb contact where each dummy's
    # faces two, which put 0.031 fF more of az_b than of az on xfb; the units leave 0.005 fF.
    foreach x {0.84 1.84 2.84 3.84} {
        stage1_device sky130_fd_pr__nfet_01v8 $x 4.355 {w 0.42 l 0.15 guard 0 topc 1 botc 0}
    }

    # Fingers of 6 um, not narrower: the input nfet's width sets V_QP through the narrow-width
    # effect (4 x 3 um reads 10 mV above the single 12 um device, 2 x 6 um 2.5 mV).
    stage1_device sky130_fd_pr__nfet_01v8_lvt 5.96 5.735 [dict merge $ring {w 6 l 0.5 nf 2 topc 0 botc 1}]
    stage1_device sky130_fd_pr__nfet_01v8 9.81 5.735 [dict merge $ring {w 6 l 1 nf 2 topc 0 botc 1}]
    stage1_device sky130_fd_pr__pfet_01v8_lvt 5.25 12.47 [dict merge $ring {w 3.2 l 2 nf 1 topc 0 botc 1}]
    stage1_device sky130_fd_pr__pfet_01v8_lvt 9.81 13.87 [dict merge $ring {w 6 l 1 nf 2 topc 1 botc 0}]
    stage1_unpark
    stage1_rect nwell 3.27 9.95 11.935 17.79

    # FEEDBACK SWITCH WIRING
    # xfb on metal2 over the first switch unit's y contact, y joined under the second's xfb one
    stage1_rect m1 0.44 4.04 0.76 4.36
    stage1_rect m1 0.945 4.04 1.735 4.36
    stage1_rect m1 2.46 4.04 2.78 4.36
    stage1_rect m1 2.945 4.04 3.735 4.36
    stage1_rect m1 3.9 4.04 4.22 4.36
    foreach x {0.6 1.34 2.62 3.34 4.06} {stage1_via1 $x 4.2}
    stage1_rect m2 0 4.0 2.81 4.4
    stage1_rect m2 3.0 4.0 12.35 4.4
    stage1_rect m1 1.945 3.5 2.175 4.0
    stage1_rect m1 2.945 3.5 3.175 4.0
    stage1_rect m1 1.945 3.5 3.175 3.76

    # phase lines down to the gate contacts
    foreach x {0.84 3.84} {
        stage1_rect m1 [expr {$x - 0.145}] 4.57 [expr {$x + 0.145}] 6.11
        stage1_via1 $x 5.95
    }
    foreach x {1.84 2.84} {
        stage1_rect m1 [expr {$x - 0.145}] 4.57 [expr {$x + 0.145}] 7.01
        stage1_via1 $x 6.85
    }
    stage1_rect m2 0 5.8 4.03 6.1
    stage1_rect m2 0 6.7 3.03 7.0

    # INVERTER WIRING
    # gate straps
    stage1_rect m1 5.335 2.47 6.585 2.73
    stage1_rect m1 8.685 2.47 10.935 2.73
    stage1_rect m1 4.27 10.585 6.23 10.845
    stage1_rect m1 8.685 16.895 10.935 17.155

    # x to both input gates, on metal3 across y
    stage1_rect m2 0 2.4 6.45 2.8
    stage1_via1 6.25 2.6
    stage1_via2 5.55 2.6
    stage1_rect m3 5.385 2.435 5.715 10.88
    stage1_via2 5.55 10.715
    stage1_rect m2 4.665 10.575 5.735 10.855
    stage1_via1 4.85 10.715

    # sources to the rings
    stage1_rect m1 5.845 8.85 6.075 9.3
    stage1_rect m1 6.28 14.2 6.51 14.65

    # nm, pm and y
    foreach x {5.17 6.75 9.81} {stage1_via1 $x 7.5}
    stage1_rect m2 5.01 7.35 9.97 7.65
    foreach x {4.105 9.81} {stage1_via1 $x 13.0}
    stage1_rect m2 3.945 12.85 9.97 13.15
    foreach x {8.52 11.1} {
        stage1_via1 $x 4.2
        stage1_via1 $x 11.2
    }
    stage1_rect m2 8.36 11.05 11.26 11.35
    stage1_rect m2 10.94 4.0 11.26 11.35

    # bias inputs
    stage1_via1 10.65 2.6
    stage1_rect m2 10.49 2.4 12.35 2.8
    stage1_via1 10.65 17.025
    stage1_rect m2 10.49 16.895 10.81 18.1

    # SUPPLIES AND SHIELDS
    stage1_rect m1 0 0 12.35 1.0
    stage1_rect m1 4.485 0 11.785 2.22
    stage1_rect m1 0 9.0 3.85 10.0
    stage1_rect m1 3.25 9.0 3.85 10.33
    stage1_rect m1 6.85 10.1 8.1 10.5
    stage1_rect m1 4.485 1.0 4.715 5.2
    foreach y {1.8 3.4 5.0} {
        stage1_rect m2 0 [expr {$y - 0.2}] 4.76 [expr {$y + 0.2}]
        stage1_via1 4.6 $y
    }
    stage1_rect m2 4.65 3.2 6.85 3.6

    # grounded wall between the open ends of az and az_b and the x riser
    stage1_rect m2 4.5 4.8 4.8 7.3
    stage1_via2 4.65 6.5
    stage1_rect m3 4.45 4.7 4.85 7.6

    # PORTS
    stage1_port vss m1 0 0 0.5 1.0
    stage1_port vss m2 0 1.6 0.5 2.0
    stage1_port x m2 0 2.4 0.5 2.8
    stage1_port vss m2 0 3.2 0.5 3.6
    stage1_port xfb m2 0 4.0 0.5 4.4
    stage1_port vss m2 0 4.8 0.5 5.2
    stage1_port az_b m2 0 5.8 0.5 6.1
    stage1_port az m2 0 6.7 0.5 7.0
    stage1_port vdd m1 0 9.0 0.5 10.0
    stage1_port vbn m2 11.85 2.4 12.35 2.8
    stage1_port y m2 11.85 4.0 12.35 4.4
    stage1_port vbp m2 10.49 17.6 10.81 18.1
}

proc draw_stage1 {} {
    if {[catch stage1_draw problem]} {
        puts stderr "legramp_stage1: $problem"
        exit 1
    }

    # CHECKS
    # a device left parked or a stray shape moves the outline; Magic's own rules must pass
    select top cell
    set outline [lmap value [box values] {format %.3f [magic::i2u $value]}]
    drc check
    drc catchup
    set errors [drc listall count total]
    if {$outline ne {0.000 0.000 12.350 18.100} || $errors != 0} {
        puts stderr "legramp_stage1: outline $outline um, $errors DRC errors"
        exit 1
    }
}

# CELLS
foreach cell {legramp_sample legramp_stage1} {
    load $cell -silent
    draw_[string range $cell 8 end]
    select top cell
    gds write $out/$cell.gds
}
quit -noprompt
