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
    # switch and half dummies in one orientation, gate contacts on top, switch in the middle
    # Each dummy's gate head faces two xfb contacts where the switch's faces one, so az_b
    # reaches xfb with 0.03 fF more than az. This lowers the extracted mean offset by about
    # 0.2 mV; a switch split into two dummy-sized units balanced the two and measured higher.
    stage1_device sky130_fd_pr__nfet_01v8 1.2 4.355 {w 0.42 l 0.15 guard 0 topc 1 botc 0}
    stage1_device sky130_fd_pr__nfet_01v8 2.2 4.355 {w 0.84 l 0.15 guard 0 topc 1 botc 0}
    stage1_device sky130_fd_pr__nfet_01v8 3.2 4.355 {w 0.42 l 0.15 guard 0 topc 1 botc 0}

    # Fingers of 6 um, not narrower: the input nfet's width sets V_QP through the narrow-width
    # effect (4 x 3 um reads 10 mV above the single 12 um device, 2 x 6 um 2.5 mV).
    stage1_device sky130_fd_pr__nfet_01v8_lvt 5.71 5.735 [dict merge $ring {w 6 l 0.5 nf 2 topc 0 botc 1}]
    stage1_device sky130_fd_pr__nfet_01v8 9.56 5.735 [dict merge $ring {w 6 l 1 nf 2 topc 0 botc 1}]
    stage1_device sky130_fd_pr__pfet_01v8_lvt 5.0 12.47 [dict merge $ring {w 3.2 l 2 nf 1 topc 0 botc 1}]
    stage1_device sky130_fd_pr__pfet_01v8_lvt 9.56 13.87 [dict merge $ring {w 6 l 1 nf 2 topc 1 botc 0}]
    stage1_unpark
    stage1_rect nwell 3.02 9.95 11.685 17.79

    # FEEDBACK SWITCH WIRING
    stage1_rect m1 0.79 4.04 1.11 4.36
    stage1_rect m1 1.305 4.04 2.095 4.36
    stage1_rect m1 2.305 4.04 3.095 4.36
    stage1_rect m1 3.29 4.04 3.61 4.36
    foreach x {0.95 1.7 2.7 3.45} {stage1_via1 $x 4.2}
    stage1_rect m2 0 4.0 1.9 4.4
    stage1_rect m2 2.5 4.0 12.1 4.4

    # phase lines down to the gate contacts
    stage1_rect m1 1.055 4.57 1.345 6.11
    stage1_rect m1 3.055 4.57 3.345 6.11
    stage1_rect m1 2.055 4.78 2.345 7.01
    stage1_via1 1.2 5.95
    stage1_via1 3.2 5.95
    stage1_via1 2.2 6.85
    stage1_rect m2 0 5.8 3.5 6.1
    stage1_rect m2 0 6.7 2.5 7.0

    # INVERTER WIRING
    # gate straps
    stage1_rect m1 5.085 2.47 6.335 2.73
    stage1_rect m1 8.435 2.47 10.685 2.73
    stage1_rect m1 4.02 10.585 5.98 10.845
    stage1_rect m1 8.435 16.895 10.685 17.155

    # x to both input gates, on metal3 across y
    stage1_rect m2 0 2.4 5.6 2.8
    stage1_via1 5.4 2.6
    stage1_via2 4.35 2.6
    stage1_rect m3 4.185 2.435 4.515 10.88
    stage1_via2 4.35 10.715
    stage1_rect m2 4.165 10.575 5.46 10.855
    stage1_via1 5.3 10.715

    # sources to the rings
    stage1_rect m1 5.595 8.85 5.825 9.3
    stage1_rect m1 6.03 14.2 6.26 14.65

    # nm, pm and y
    foreach x {4.92 6.5 9.56} {stage1_via1 $x 7.5}
    stage1_rect m2 4.76 7.35 9.72 7.65
    foreach x {3.855 9.56} {stage1_via1 $x 13.0}
    stage1_rect m2 3.695 12.85 9.72 13.15
    foreach x {8.27 10.85} {
        stage1_via1 $x 4.2
        stage1_via1 $x 11.2
    }
    stage1_rect m2 8.11 11.05 11.01 11.35
    stage1_rect m2 10.69 4.0 11.01 11.35

    # bias inputs
    stage1_via1 10.4 2.6
    stage1_rect m2 10.24 2.4 12.1 2.8
    stage1_via1 10.4 17.025
    stage1_rect m2 10.24 16.895 10.56 18.1

    # SUPPLIES AND SHIELDS
    stage1_rect m1 0 0 12.1 1.0
    stage1_rect m1 4.235 0 11.535 2.22
    stage1_rect m1 0 9.0 3.6 10.0
    stage1_rect m1 3.0 9.0 3.6 10.33
    stage1_rect m1 6.6 10.1 7.85 10.5
    stage1_rect m1 4.235 1.0 4.465 5.2
    foreach y {1.8 3.4 5.0} {
        stage1_rect m2 0 [expr {$y - 0.2}] 4.51 [expr {$y + 0.2}]
        stage1_via1 4.35 $y
    }
    stage1_rect m2 4.4 3.2 6.6 3.6

    # The x riser passes the open ends of az and az_b, so a grounded wall on metal2 and
    # metal3 stands between them (it cuts their coupling to x from 0.032 to 0.010 fF).
    stage1_rect m2 3.75 4.8 4.05 7.3
    stage1_via2 3.65 5.0
    stage1_rect m3 3.45 4.7 3.85 7.6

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
    stage1_port vbn m2 11.6 2.4 12.1 2.8
    stage1_port y m2 11.6 4.0 12.1 4.4
    stage1_port vbp m2 10.24 17.6 10.56 18.1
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
    if {$outline ne {0.000 0.000 12.100 18.100} || $errors != 0} {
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
