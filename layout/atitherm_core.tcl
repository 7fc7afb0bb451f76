set out build/layout
file mkdir $out
snap internal
cellname rename (UNNAMED) atitherm_core

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc tap_tie {x y} {
    square mcon $x $y 0.17
    via1 $x $y
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# device cells from the kit's own procedures

proc device_cell {name kind width length} {
    load $name -silent
    box values 0 0 0 0
    set parameters [sky130::${kind}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    sky130::${kind}_draw $parameters
}

device_cell atitherm_core_mirror sky130_fd_pr__pfet_01v8 11 20
# source tied to its own well ring, which carries vdda
rect locali 10.1 -5.4 10.7 5.4

device_cell atitherm_core_cascode sky130_fd_pr__pfet_01v8_lvt 4 2

load atitherm_core_cout -silent
box values 0 0 0 0
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w 32
dict set parameters l 32
sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

device_cell atitherm_core_clamp sky130_fd_pr__nfet_01v8 1 0.5
# source tied to its own guard ring, which is vss
rect locali -1.05 -0.3 -0.31 0.3

load atitherm_core -silent

# floorplan
set pitch 21.43
set mirror_y 0
set cascode_y -12
set order {dummy h h h h l h h h h r dummy}
set mirror_drain 10.145
set cascode_drain 1.145

proc mirror_x {k} { return [expr {$k * $::pitch}] }
proc cascode_x {k} { return [expr {$k * $::pitch - $::mirror_drain - $::cascode_drain}] }

# mirror row
for {set k 0} {$k < 12} {incr k} {
    set x [mirror_x $k]
    place atitherm_core_mirror $x $mirror_y
    via1 [expr {$x + $mirror_drain}] 3
    via1 $x 5.82
}
set last [mirror_x 11]
rect metal2 -15.2 2.6 [expr {$last + 10.5}] 3.4
rect metal2 [expr {[mirror_x 1] - 9.98}] 5.62 [expr {[mirror_x 10] + 9.98}] 6.02

foreach k {0 11} {
    set x [mirror_x $k]
    via1 [expr {$x - $mirror_drain}] 3
    rect metal2 [expr {$x - 0.16}] 2.6 [expr {$x + 0.16}] 5.98
}

# cascode row and the straps between the rows
for {set k 0} {$k < 12} {incr k} {
    set x [cascode_x $k]
    place atitherm_core_cascode $x $cascode_y
    tap_tie $x [expr {$cascode_y + 2.83}]
}
rect metal2 -15.2 [expr {$cascode_y + 2.67}] [expr {[cascode_x 11] + 1.8}] [expr {$cascode_y + 2.99}]
rect metal2 -15.2 [expr {$cascode_y + 2.67}] -14.4 3.4

foreach k {0 11} {
    set x [cascode_x $k]
    via1 $x [expr {$cascode_y + 2.32}]
    rect metal2 [expr {$x - 0.16}] [expr {$cascode_y + 2.16}] [expr {$x + 0.16}] [expr {$cascode_y + 2.99}]
    foreach side {-1 1} {
        set terminal [expr {$x + $side * $cascode_drain}]
        via1 $terminal [expr {$cascode_y + 1}]
        rect metal2 [expr {$terminal - 0.16}] [expr {$cascode_y + 0.84}] [expr {$terminal + 0.16}] [expr {$cascode_y + 2.99}]
    }
}

set gate_y [expr {$cascode_y - 2.32}]
rect metal2 [expr {[cascode_x 1] - 0.98}] [expr {$gate_y - 0.2}] [expr {[cascode_x 10] + 0.98}] [expr {$gate_y + 0.2}]
set bus_y -18
rect metal2 [expr {[cascode_x 1] - 1.5}] [expr {$bus_y - 0.3}] [expr {[cascode_x 10]}] [expr {$bus_y + 0.3}]

for {set k 1} {$k < 11} {incr k} {
    set x [cascode_x $k]
    set strap [expr {[mirror_x $k] - $mirror_drain}]
    via1 $strap -3
    via2 $strap -3
    via1 $strap [expr {$cascode_y + 0.5}]
    via2 $strap [expr {$cascode_y + 0.5}]
    rect metal3 [expr {$strap - 0.2}] [expr {$cascode_y + 0.5}] [expr {$strap + 0.2}] -3

    via1 $x $gate_y
    set drain [expr {$x - $cascode_drain}]
    via1 $drain [expr {$cascode_y - 1}]
    via2 $drain [expr {$cascode_y - 1}]
    switch [lindex $order $k] {
        h {
            rect metal3 [expr {$drain - 0.2}] $bus_y [expr {$drain + 0.2}] [expr {$cascode_y - 1}]
            via2 $drain $bus_y
        }
        r {
            rect metal3 [expr {$drain - 0.2}] [expr {$cascode_y - 1}] [expr {$drain + 0.2}] 5.82
            via2 $drain 5.82
        }
        l {
            set vbel_x $drain
        }
    }
}

# pnp array, QH in the centre
set array_x 107.5
set array_y -52.5
set unit 6.44
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$array_x + $column * $unit}]
        set y [expr {$array_y + $row * $unit}]
        place sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 $x $y
        # base ring joined to the collector ring, both on vss
        rect locali [expr {$x + 0.13}] [expr {$y + 3.0}] [expr {$x + 1.2}] [expr {$y + 3.7}]
        rect locali [expr {$x + 5.5}] [expr {$y + 3.0}] [expr {$x + 6.57}] [expr {$y + 3.7}]
    }
}

# emitters, ring to vbel and centre to vbeh
set near 3.35
set far [expr {2 * $unit + 3.35}]
foreach y [list $near $far] {
    rect metal1 [expr {$array_x + $near - 0.5}] [expr {$array_y + $y - 0.5}] [expr {$array_x + $far + 0.5}] [expr {$array_y + $y + 0.5}]
}
foreach x [list $near $far] {
    rect metal1 [expr {$array_x + $x - 0.5}] [expr {$array_y + $near - 0.5}] [expr {$array_x + $x + 0.5}] [expr {$array_y + $far + 0.5}]
}
set qh_x [expr {$array_x + $unit + 3.35}]
set qh_y [expr {$array_y + $unit + 3.35}]
via1 $qh_x $qh_y
rect metal2 [expr {$qh_x - 0.2}] $qh_y [expr {$qh_x + 0.2}] $bus_y

# vbel runs down to a metal3 rail above the caps, and the ring rises to it from its top row
set ring_y [expr {$array_y + $far}]
set ring_x [expr {$array_x + $near}]
rect metal3 [expr {$vbel_x - 0.2}] -20.2 [expr {$vbel_x + 0.2}] [expr {$cascode_y - 1}]
rect metal3 [expr {$ring_x - 0.2}] $ring_y [expr {$ring_x + 0.2}] -20
via2 $ring_x $ring_y
via1 $ring_x $ring_y

# cout, top plates on metal4
set cout_y -42
set ch_x 85
set cl_x 151
place atitherm_core_cout $ch_x $cout_y
place atitherm_core_cout $cl_x $cout_y
via2 $ch_x $bus_y
via3 $ch_x $bus_y
rect metal4 [expr {$ch_x - 1}] [expr {$cout_y + 15.5}] [expr {$ch_x + 1}] $bus_y
rect metal3 [expr {$vbel_x - 0.2}] -20.2 [expr {$cl_x + 0.2}] -19.8
via3 $cl_x -20
rect metal4 [expr {$cl_x - 1}] [expr {$cout_y + 15.5}] [expr {$cl_x + 1}] -20

# power-down clamps on the diode nodes, right of CL
set clamp_y -40
set clamp_h_x 190
set clamp_l_x 200
foreach x [list $clamp_h_x $clamp_l_x] {
    place atitherm_core_clamp $x $clamp_y
    via1 [expr {$x + 0.395}] $clamp_y
}
rect metal1 $clamp_h_x [expr {$clamp_y + 0.66}] $clamp_l_x [expr {$clamp_y + 0.89}]
rect metal2 [expr {$clamp_h_x + 0.235}] $clamp_y [expr {$clamp_h_x + 0.555}] $bus_y
rect metal2 [expr {$clamp_l_x + 0.235}] $clamp_y [expr {$clamp_l_x + 0.555}] -20
via2 [expr {$clamp_l_x + 0.395}] -20
rect metal3 $cl_x -20.2 [expr {$clamp_l_x + 0.6}] -19.8

# substrate guard ring on vss
set left -17.75
set right 248.75
set bottom -62.75
set top 9.25
foreach {layer width} {psubdiff 0.6 psc 0.17 locali 0.6 mcon 0.17 metal1 0.6} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}]
    rect $layer [expr {$left - $half}] [expr {$top - $half}] [expr {$right + $half}] [expr {$top + $half}]
    rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}]
    rect $layer [expr {$right - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]
}

# vss to the cout bottom plates and the pnp collectors
foreach x [list $ch_x $cl_x] {
    rect metal3 [expr {$x - 1}] $bottom [expr {$x + 1}] [expr {$cout_y - 16}]
    via2 $x $bottom
    via1 $x $bottom
}
rect locali [expr {$qh_x - 1}] $bottom [expr {$qh_x + 1}] [expr {$array_y + 0.3}]
foreach x [list $clamp_h_x $clamp_l_x] {
    square mcon $x [expr {$clamp_y - 1.285}] 0.17
    rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$clamp_y - 1.17}]
}

# ports in the schematic's order
port_label vdda metal2 -15.2 2.6 -14.4 3.4 1
port_label vss metal1 -18.05 -20 -17.45 -19 2
port_label vpm metal2 [expr {[mirror_x 1] - 9.98}] 5.62 [expr {[mirror_x 1] - 9}] 6.02 3
port_label vcasp metal2 [expr {[cascode_x 1] - 0.98}] [expr {$gate_y - 0.2}] [expr {[cascode_x 1]}] [expr {$gate_y + 0.2}] 4
port_label vbeh metal2 [expr {[cascode_x 1] - 1.5}] [expr {$bus_y - 0.3}] [expr {[cascode_x 1] - 0.5}] [expr {$bus_y + 0.3}] 5
port_label vbel metal3 [expr {$cl_x - 3}] -20.2 [expr {$cl_x - 2}] -19.8 6
port_label enb metal1 [expr {$clamp_h_x + 4}] [expr {$clamp_y + 0.66}] [expr {$clamp_h_x + 5}] [expr {$clamp_y + 0.89}] 7

select top cell
gds write $out/atitherm_core.gds
cd $out
writeall force
quit -noprompt
