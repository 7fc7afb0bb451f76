set out build/layout
file mkdir $out
snap internal
cellname rename (UNNAMED) atitherm_ota

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {x y {upper 3}} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
    if {$upper >= 3} {
        square metal2 $x $y 0.4
        square metal3 $x $y 0.4
        square via2 $x $y 0.28
    }
}

proc via23 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

proc via34 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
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

# channels: gate nets above the row, source and drain nets below
set top_nets {iota en enb vbn vcn vcp m1 inp inn}
set bottom_nets {iota vbn vcn vcp f1 f2 tail m1 s1 s2 out outz}
set pitch 1.0
proc track {side net} {
    set index [lsearch [set ::${side}_nets] $net]
    if {$side eq "top"} { return [expr {7.5 + $index * $::pitch}] }
    return [expr {-7.5 - $index * $::pitch}]
}
set vdda_y 18
set vss_y -21
array set reach {}

proc reach {side net x} {
    lappend ::reach($side,$net) $x
}

proc vertical {x y side net} {
    set t [track $side $net]
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $t)}] [expr {$x + 0.15}] [expr {max($y, $t)}]
    via23 $x $t
    reach $side $net $x
}

# mos devices from the kit's procedures, gate contacts on top only
proc mos {name kind width length fingers x strips gates} {
    set cell atitherm_ota_$name
    load $cell -silent
    box values 0 0 0 0
    set parameters [sky130::${kind}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf $fingers
    dict set parameters botc 0
    sky130::${kind}_draw $parameters
    load atitherm_ota -silent
    place $cell $x 0

    set p [expr {$length + 0.29}]
    set pmos [string match *pfet* $kind]
    set ring_net [expr {$pmos ? "vdda" : "vss"}]
    set gate_y [expr {$width / 2.0 + ($pmos ? 0.14 : 0.12)}]
    set sd_y [expr {$pmos ? -0.18 : -0.155}]
    set ring_y [expr {$width / 2.0 + ($pmos ? 0.655 : 0.63)}]
    set ring_x [expr {$fingers * $p / 2.0 + 0.57}]

    # sources and drains
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$x + ($k - $fingers / 2.0) * $p}]
        set net [lindex $strips $k]
        if {$net eq $ring_net} {
            rect locali [expr {$sx - 0.085}] [expr {-$ring_y}] [expr {$sx + 0.085}] $sd_y
        } else {
            set pin_y [expr {-$ring_y - 0.6}]
            rect metal1 [expr {$sx - 0.115}] $pin_y [expr {$sx + 0.115}] $sd_y
            via $sx $pin_y
            vertical $sx $pin_y bottom $net
        }
    }

    # gates, adjacent fingers of one net joined
    set first 0
    for {set k 1} {$k <= $fingers} {incr k} {
        if {$k == $fingers || [lindex $gates $k] ne [lindex $gates $first]} {
            set left [expr {$x + ($first + 0.5 - $fingers / 2.0) * $p}]
            set right [expr {$x + ($k - 0.5 - $fingers / 2.0) * $p}]
            set gx [expr {($left + $right) / 2.0}]
            rect metal1 $left [expr {$gate_y - 0.115}] $right [expr {$gate_y + 0.115}]
            set pin_y [expr {$ring_y + 0.6}]
            rect metal1 [expr {$gx - 0.115}] $gate_y [expr {$gx + 0.115}] $pin_y
            via $gx $pin_y
            vertical $gx $pin_y top [lindex $gates $first]
            set first $k
        }
    }

    # ring tie to its rail
    set tx [expr {$x - $ring_x}]
    set ty [expr {$pmos ? $ring_y : -$ring_y}]
    set rail [expr {$pmos ? $::vdda_y : $::vss_y}]
    set end [expr {$pmos ? $ty - 0.2 : $ty + 0.2}]
    square mcon $tx $ty 0.17
    rect metal1 [expr {$tx - 0.175}] [expr {min($end, $rail)}] [expr {$tx + 0.175}] [expr {max($end, $rail)}]
    return [expr {$x + $ring_x}]
}

# row, left to right; each entry: name kind w l nf strips gates
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set row [list \
    [list mp4 $pfet 2 4 1 {vdda vcn} {iota}] \
    [list mp3 $pfet 2 4 2 {vdda vbn vdda} {iota iota}] \
    [list mp1a $pfet 2 4 4 {vdda f1 vdda f1 vdda} {iota iota iota iota}] \
    [list mp2a $pfet 2 4 4 {vdda f2 vdda f2 vdda} {iota iota iota iota}] \
    [list mp0 $pfet 2 4 1 {vdda iota} {iota}] \
    [list mp2b $pfet 2 4 4 {vdda f2 vdda f2 vdda} {iota iota iota iota}] \
    [list mp1b $pfet 2 4 4 {vdda f1 vdda f1 vdda} {iota iota iota iota}] \
    [list mp8 $pfet 0.5 0.15 1 {vdda iota} {en}] \
    [list mp9 $pfet 0.5 0.15 1 {vdda vcp} {en}] \
    [list mp5 $plvt 0.5 4 1 {vdda vcp} {vcp}] \
    [list mp6 $plvt 8 1 1 {f1 m1} {vcp}] \
    [list mp7 $plvt 8 1 1 {f2 out} {vcp}] \
    [list mn0a $nfet 1 2 5 {vss tail vss tail vss tail} {vbn vbn vbn vbn vbn}] \
    [list mn3a $nfet 1 2 1 {vss vbn} {vbn}] \
    [list mn5 $nfet 1 2 1 {vss vcp} {vbn}] \
    [list mn3b $nfet 1 2 1 {vss vbn} {vbn}] \
    [list mn0b $nfet 1 2 5 {tail vss tail vss tail vss} {vbn vbn vbn vbn vbn}] \
    [list mn10 $nfet 0.5 0.15 1 {vss vbn} {enb}] \
    [list mn11 $nfet 0.5 0.15 1 {vss vcn} {enb}] \
    [list mn4 $nfet 0.5 4 1 {vss vcn} {vcn}] \
    [list pair $nlvt 5 1 4 {f1 tail f2 tail f1} {inp inn inn inp}] \
    [list mn6 $nfet 4 1 1 {s1 m1} {vcn}] \
    [list mn7 $nfet 4 1 1 {s2 out} {vcn}] \
    [list mn8 $nfet 2 2 1 {vss s1} {m1}] \
    [list mn9 $nfet 2 2 1 {vss s2} {m1}] \
]

load atitherm_ota -silent
set edge 0
foreach device $row {
    lassign $device name kind width length fingers strips gates
    set half [expr {$fingers * ($length + 0.29) / 2.0 + 0.57}]
    set edge [mos $name $kind $width $length $fingers [expr {$edge + 2.7 + $half}] $strips $gates]
}

# series resistor, body on vss
set rz_x [expr {$edge + 3.5}]
load atitherm_ota_rz -silent
box values 0 0 0 0
set parameters [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set parameters l 6
sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
load atitherm_ota -silent
place atitherm_ota_rz $rz_x 0
rect metal1 [expr {$rz_x - 0.125}] 3.85 [expr {$rz_x + 2}] 4.15
via [expr {$rz_x + 2}] 4
vertical [expr {$rz_x + 2}] 4 bottom out
rect metal1 [expr {$rz_x - 0.125}] -6.3 [expr {$rz_x + 0.125}] -4
via $rz_x -6.3
vertical $rz_x -6.3 bottom outz
square mcon [expr {$rz_x - 0.74}] -5.645 0.17
rect metal1 [expr {$rz_x - 0.915}] $vss_y [expr {$rz_x - 0.565}] -5.445

# capacitors from the kit's procedure, top plates on metal4
proc mim {name width length x y} {
    load atitherm_ota_$name -silent
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $width
    dict set parameters l $length
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    load atitherm_ota -silent
    place atitherm_ota_$name $x $y
}

set cap_x [expr {$rz_x + 14}]
mim cl 20 15 $cap_x -33
mim cbn 16 16 [expr {$cap_x + 26}] -33.5
mim cbp 16 16 [expr {$cap_x + 26}] 30

foreach {x y net} [list $cap_x -26 outz [expr {$cap_x + 26}] -26 vcn] {
    rect metal4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [track bottom $net]
    via34 $x [track bottom $net]
    via23 $x [track bottom $net]
    reach bottom $net $x
}
set x [expr {$cap_x + 26}]
rect metal4 [expr {$x - 0.5}] [track top vcp] [expr {$x + 0.5}] 23
via34 $x [track top vcp]
via23 $x [track top vcp]
reach top vcp $x

# bottom plates to the rails
foreach {x y rail} [list [expr {$cap_x - 8}] -26 $vss_y [expr {$cap_x + 18}] -26 $vss_y [expr {$cap_x + 18}] 22.5 $vdda_y] {
    rect metal3 [expr {$x - 0.5}] [expr {min($y, $rail)}] [expr {$x + 0.5}] [expr {max($y, $rail)}]
    via $x $rail
}

# links between the channels
set link_x -1
foreach net {iota vbn vcn vcp m1} {
    rect metal3 [expr {$link_x - 0.15}] [track bottom $net] [expr {$link_x + 0.15}] [track top $net]
    via23 $link_x [track bottom $net]
    via23 $link_x [track top $net]
    reach bottom $net $link_x
    reach top $net $link_x
    set link_x [expr {$link_x - 1.2}]
}

# channel tracks, stubs for the ports at the left
foreach net {en enb iota inp inn} { reach top $net -8 }
reach bottom out -8
foreach key [array names reach] {
    lassign [split $key ,] side net
    set xs [lsort -real $reach($key)]
    set y [track $side $net]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}

# rails
set right [expr {$cap_x + 36}]
rect metal1 -9 [expr {$vdda_y - 0.5}] $right [expr {$vdda_y + 0.5}]
rect metal1 -9 [expr {$vss_y - 0.5}] $right [expr {$vss_y + 0.5}]

# ports in the schematic's order
port_label vdda metal1 -9 [expr {$vdda_y - 0.5}] -8 [expr {$vdda_y + 0.5}] 1
port_label vss metal1 -9 [expr {$vss_y - 0.5}] -8 [expr {$vss_y + 0.5}] 2
set index 3
foreach net {en enb iota inp inn} {
    set y [track top $net]
    port_label $net metal2 -8.2 [expr {$y - 0.15}] -7.6 [expr {$y + 0.15}] $index
    incr index
}
set y [track bottom out]
port_label out metal2 -8.2 [expr {$y - 0.15}] -7.6 [expr {$y + 0.15}] 8

select top cell
gds write $out/atitherm_ota.gds
cd $out
writeall force
quit -noprompt
