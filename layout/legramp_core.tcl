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
proc draw_stage1 {} {
}

# CELLS
foreach cell {legramp_sample legramp_stage1} {
    load $cell -silent
    draw_[string range $cell 8 end]
    select top cell
    gds write $out/$cell.gds
}
quit -noprompt
