set out build/layout
file mkdir $out
snap internal
cellname rename (UNNAMED) atitherm_comp

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y width height} {
    set half_x [expr {$width / 2.0}]
    set half_y [expr {$height / 2.0}]
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# via pads carry the wider enclosure on the vertical sides, so the drain and source of
# one device can both drop a via at the same height
proc via1 {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.28 0.37
    pad metal3 $x $y 0.34 0.34
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.5 0.5
    pad metal4 $x $y 0.5 0.5
    pad via3 $x $y 0.32 0.32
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

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc track {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.17}] [expr {$y - 0.17}] [expr {max($x1, $x2) + 0.17}] [expr {$y + 0.17}]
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

device_cell atitherm_comp_precharge sky130_fd_pr__pfet_01v8 0.5 0.15
device_cell atitherm_comp_platch sky130_fd_pr__pfet_01v8 1 0.15
device_cell atitherm_comp_pbuffer sky130_fd_pr__pfet_01v8 0.84 0.15
device_cell atitherm_comp_pnor sky130_fd_pr__pfet_01v8 1.68 0.15
device_cell atitherm_comp_nlatch sky130_fd_pr__nfet_01v8 1 0.15
device_cell atitherm_comp_nbuffer sky130_fd_pr__nfet_01v8 0.84 0.15
device_cell atitherm_comp_input sky130_fd_pr__nfet_01v8 0.5 0.2
device_cell atitherm_comp_tail sky130_fd_pr__nfet_01v8 0.42 0.5

load atitherm_comp_kick -silent
box values 0 0 0 0
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w 22
dict set parameters l 22
sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

load atitherm_comp

# rows and routing tracks
set row_p 0
set row_n -10.1
set row_i -15.8
set t1 2.3
set t2 3.2
set m1 -2.6
set shield_high -3.5
set m2 -4.4
set m3 -5.3
set shield_low -6.2
set m4 -7.1
set m5 -8.0
set b1 -12.1
set b2 -13.0
set b3 -13.9
set c1 -17.6
set cap_y -31.0
set edge 19.5

# device geometry: source and drain offset, ring tie offset, gate pad centre
set geometry {
    atitherm_comp_precharge {0.22 0.79 -0.57}
    atitherm_comp_platch {0.22 0.79 -0.82}
    atitherm_comp_pbuffer {0.22 0.79 -0.74}
    atitherm_comp_pnor {0.22 0.79 -1.16}
    atitherm_comp_nlatch {0.22 0.79 0.775}
    atitherm_comp_nbuffer {0.22 0.79 0.695}
    atitherm_comp_input {0.245 0.815 -0.525}
    atitherm_comp_tail {0.395 0.965 0.485}
}

# the kit's gate pads fall short of the metal1 area rule, so each is lengthened outward
proc gate_pads {cell x y} {
    set centre [expr {abs([lindex [dict get $::geometry $cell] 2])}]
    set half [expr {$cell eq "atitherm_comp_tail" ? 0.23 : 0.145}]
    foreach side {-1 1} {
        set inner_y [expr {$y + $side * ($centre + 0.1)}]
        set outer_y [expr {$y + $side * ($centre + 0.215)}]
        rect metal1 [expr {$x - $half}] [expr {min($inner_y, $outer_y)}] [expr {$x + $half}] [expr {max($inner_y, $outer_y)}]
    }
}

# a device with its ring tied to the row rail on its outer side; a supply source is
# strapped to the ring on local interconnect
proc device {cell x y side supply} {
    lassign [dict get $::geometry $cell] sd tie
    place $cell $x $y
    gate_pads $cell $x $y
    set tie_x [expr {$x + $side * $tie}]
    pad mcon $tie_x $y 0.17 0.17
    via1 $tie_x $y
    via2 $tie_x $y
    if {$supply} {
        set source [expr {$x + $side * $sd}]
        rect locali [expr {min($source, $tie_x)}] [expr {$y - 0.1}] [expr {max($source, $tie_x)}] [expr {$y + 0.1}]
    }
}

proc stub {x y track} {
    via1 $x $y
    vline metal2 $x $y $track 0.26
    via2 $x $track
}

proc gate {cell x y track} {
    set pad_y [expr {$y + [lindex [dict get $::geometry $cell] 2]}]
    vline metal1 $x $pad_y $track 0.23
    via1 $x $track
    via2 $x $track
}

proc link {x args} {
    vline metal2 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] 0.26
    foreach y $args {
        via2 $x $y
    }
}

proc at {k} { expr {$::s * $k} }
proc inner {k} { expr {$::s * ($k - 0.22)} }
proc outer {k} { expr {$::s * ($k + 0.22)} }

# one half of the comparator; side -1 holds outn, xp and setp, side +1 their mirror images
proc half {s} {
    global row_p row_n row_i t1 t2 m1 m2 m3 m4 m5 b1 b2 b3 c1
    if {$s < 0} {
        set own_latch $m2
        set other_latch $m3
        set own_bit $m5
        set other_bit $m4
    } else {
        set own_latch $m3
        set other_latch $m2
        set own_bit $m4
        set other_bit $m5
    }
    set ::s $s

    # precharge and latch pmos, buffer and nor pmos
    device atitherm_comp_precharge [at 3] $row_p $s 1
    stub [inner 3] $row_p $t1
    gate atitherm_comp_precharge [at 3] $row_p $m1
    device atitherm_comp_platch [at 6] $row_p $s 1
    stub [inner 6] $row_p $t1
    device atitherm_comp_precharge [at 9] $row_p $s 1
    stub [inner 9] $row_p $t1
    gate atitherm_comp_precharge [at 9] $row_p $m1
    device atitherm_comp_pbuffer [at 12] $row_p $s 1
    stub [inner 12] $row_p $t1
    device atitherm_comp_pnor [at 15] $row_p $s 1
    stub [inner 15] $row_p $t1
    device atitherm_comp_pnor [at 18] $row_p $s 0
    stub [inner 18] $row_p $t1
    stub [outer 18] $row_p $t2

    # latch nmos, buffer and nor nmos
    device atitherm_comp_nlatch [at 6] $row_n $s 0
    stub [inner 6] $row_n $b1
    stub [outer 6] $row_n $b3
    device atitherm_comp_nbuffer [at 12] $row_n $s 1
    stub [inner 12] $row_n $b3
    device atitherm_comp_nbuffer [at 15] $row_n $s 1
    stub [inner 15] $row_n $b3
    device atitherm_comp_nbuffer [at 18] $row_n $s 1
    stub [inner 18] $row_n $b3

    # gates shared by a pmos and the nmos below it
    foreach {k upper lower track} [list 6 atitherm_comp_platch atitherm_comp_nlatch $other_latch \
            12 atitherm_comp_pbuffer atitherm_comp_nbuffer $own_latch \
            15 atitherm_comp_pnor atitherm_comp_nbuffer $m1 \
            18 atitherm_comp_pnor atitherm_comp_nbuffer $other_bit] {
        set top [expr {$row_p + [lindex [dict get $::geometry $upper] 2]}]
        set bottom [expr {$row_n + [lindex [dict get $::geometry $lower] 2]}]
        vline metal1 [at $k] $top $bottom 0.23
        via1 [at $k] $track
        via2 [at $k] $track
    }

    # input device
    set input_sd 0.245
    device atitherm_comp_input [at 3] $row_i $s 0
    stub [expr {$s * (3 - $input_sd)}] $row_i $b2
    stub [expr {$s * (3 + $input_sd)}] $row_i $b1
    gate atitherm_comp_input [at 3] $row_i $c1

    # tracks: xp, outn, setp, nqb and bitb on the left
    track $t1 [at 4.5] [inner 3]
    track $t1 [inner 9] [inner 6]
    track $t1 [inner 12] [at 10.5]
    track $t1 [inner 18] [inner 15]
    track $t2 [outer 18] [at 16.5]
    track $m1 [at 15] [at 10.5]
    track $own_latch [at 12] [expr {-$s * 6}]
    track $own_bit [at 16.5] [expr {-$s * 18}]
    track $b1 [inner 6] [expr {$s * (3 + $input_sd)}]
    track $b3 [at 7.5] [outer 6]
    track $b3 [inner 12] [at 10.5]
    track $b3 [inner 18] [inner 15]

    # links between the channels
    link [at 4.5] $t1 $b1
    link [at 7.5] $t1 $own_latch $b3
    link [at 10.5] $t1 $m1 $b3
    link [at 16.5] $t2 $own_bit $b3
}

half -1
half 1

# tail on the axis, its drain on ct and its gate straight up to the strobe track
device atitherm_comp_tail 0 $row_i 1 1
stub -0.395 $row_i $b2
gate atitherm_comp_tail 0 $row_i $m1
track $b2 -2.755 2.755
track $m1 -9 9

# one well over the pmos row
rect nwell -19.055 -1.935 19.055 1.935

# supply rails, and shields that keep strobe and bit off outn and outp
track $row_p -$edge $edge
track $shield_high -$edge $edge
track $shield_low -$edge $edge
track $row_n -$edge $edge
track $row_i -$edge $edge
link -$edge $row_p $shield_high
link $edge $row_p $shield_high
link -$edge $shield_low $row_n $row_i $cap_y
link $edge $shield_low $row_n $row_i

# kickback capacitor on inn, bottom plate on vss
place atitherm_comp_kick 0 $cap_y
rect metal3 -$edge [expr {$cap_y - 0.17}] -11.5 [expr {$cap_y + 0.17}]
via3 3 $c1
vline metal4 3 $c1 [expr {$cap_y + 9}] 0.5

# input pins
track $c1 -5 -3
track $c1 3 5

# ports in the schematic's order
port_label vdda metal3 -19.6 -0.17 -18.8 0.17 1
port_label vss metal3 -19.6 [expr {$row_n - 0.17}] -18.8 [expr {$row_n + 0.17}] 2
port_label inp metal3 -5.17 [expr {$c1 - 0.17}] -4.5 [expr {$c1 + 0.17}] 3
port_label inn metal3 4.5 [expr {$c1 - 0.17}] 5.17 [expr {$c1 + 0.17}] 4
port_label strobe metal3 -1.5 [expr {$m1 - 0.17}] -0.8 [expr {$m1 + 0.17}] 5
port_label bit metal3 -1.5 [expr {$m4 - 0.17}] -0.8 [expr {$m4 + 0.17}] 6
port_label bitb metal3 -1.5 [expr {$m5 - 0.17}] -0.8 [expr {$m5 + 0.17}] 7

select top cell
gds write $out/atitherm_comp.gds
cd $out
writeall force
quit -noprompt
