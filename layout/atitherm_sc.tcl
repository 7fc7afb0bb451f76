set out build/layout
file mkdir $out
snap internal
cellname rename (UNNAMED) atitherm_sc

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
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

proc device_cell {name kind width length {extra {}}} {
    load $name -silent
    box values 0 0 0 0
    set parameters [sky130::${kind}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    foreach {key value} $extra { dict set parameters $key $value }
    sky130::${kind}_draw $parameters
}

proc mim_cell {name width length} {
    load $name -silent
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $width
    dict set parameters l $length
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
}

mim_cell atitherm_sc_unit_dummy 9.85 9.85

# an active unit loses the kit's bottom-plate tap on its right, since that metal would
# face the next unit's top plate across the gap and add to this unit's charge
mim_cell atitherm_sc_unit 9.85 9.85
box values 4.395um -5.2um 5.9um 5.2um
erase via3
erase metal4
erase metal3
mim_cell atitherm_sc_trim 1 1
mim_cell atitherm_sc_cint 19.85 14.85

# every switch as kind, w, l, drain, gate, source
set kinds {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt nlb nfet_01v8_lvt plb pfet_01v8_lvt}

# in each integrator segment the out terminals of the p1e and pout switches face each other
# and share one stub, so that no out stub stands next to an inn or nint terminal
set integrator_n {
    MN1d nl 0.42 0.35 inn p1eb inn
    MN1 nlb 0.84 0.35 out p1e inn
    MN2 nlb 1.26 0.15 nint pout out
    MN2d nl 0.63 0.15 nint poutb nint
    MN3 nl 0.5 0.15 inn rst nint
}
set integrator_p {
    MP1d pl 0.42 0.35 inn p1e inn
    MP1 plb 0.84 0.35 out p1eb inn
    MP2 plb 1.26 0.35 nint poutb out
    MP2d pl 0.63 0.35 nint pout nint
    MP3 pl 0.5 0.35 inn rstb nint
}
set switches_n {
    MN4 n 2 0.15 bv p1 vss
    MN5 n 1 0.15 bv p2d vss
    MN6 nl 1 0.15 bv p2v vbeh
    MN7 nl 1.26 0.15 bdr p1 vbeh
    MN8 nl 1.26 0.15 bdr p2v hr
    MN9 nl 1.26 0.15 bdr p2d vbel
    MN15 nl 0.84 0.15 bdc p1 rac
    MN16 nl 0.84 0.15 bdc p2v rac
    MN17 nl 0.84 0.15 bdc p2d rbc
    MN18 nl 2.52 0.15 hr ratiob vbeh
    MN19 nl 2.52 0.15 hr ratio vbel
    MN20 nl 2.52 0.15 rac ratiob vbeh
    MN21 n 0.42 0.15 rac ratio vss
    MN22 nl 2.52 0.15 rbc ratiob vbel
    MN23 n 0.42 0.15 rbc ratio vss
}
set switches_p {
    MP4 p 1 0.15 vbeh p2vb bv
    MP5 p 1.26 0.15 vbeh p1b bdr
    MP6 p 1.26 0.15 hr p2vb bdr
    MP7 p 1.26 0.15 vbel p2db bdr
    MP13 p 0.84 0.15 rac p1b bdc
    MP14 p 0.84 0.15 rac p2vb bdc
    MP15 p 0.84 0.15 rbc p2db bdc
    MP16 p 2.52 0.15 vbeh ratio hr
    MP17 p 2.52 0.15 vbel ratiob hr
    MP18 p 2.52 0.15 vbeh ratio rac
    MP19 p 2.52 0.15 vbel ratio rbc
}

# trim complements and the five trim bits, reference a and b, on and off
foreach bit {0 1 2 3 4} {
    lappend switches_n MN1$bit n 0.42 0.15 trimb$bit trim$bit vss
    lappend switches_p MP1$bit p 0.84 0.15 trimb$bit trim$bit vdda
}
set trim_bits {
    0 vbel vbeh trim0 trimb0
    1 vbel vbeh trim1 trimb1
    2 vbel vbeh trim2 trimb2
    3 vbel vbeh trim3 trimb3
    4 vbeh vbel trimb4 trim4
}
foreach {bit ref_a ref_b on off} $trim_bits {
    set ra xtrim${bit}_ra
    set rb xtrim${bit}_rb
    set bottom bt$bit
    lappend switches_n \
        xtrim${bit}_MNa n 0.42 0.15 $ref_a $on $ra \
        xtrim${bit}_MNpa n 0.42 0.15 vss $off $ra \
        xtrim${bit}_MNb n 0.42 0.15 $rb $on $ref_b \
        xtrim${bit}_MNpb n 0.42 0.15 $rb $off vss \
        xtrim${bit}_MN1 n 0.42 0.15 $ra p1 $bottom \
        xtrim${bit}_MN2 n 0.42 0.15 $ra p2d $bottom \
        xtrim${bit}_MN3 n 0.42 0.15 $bottom p2v $rb
    lappend switches_p \
        xtrim${bit}_MPa p 0.42 0.15 $ra $off $ref_a \
        xtrim${bit}_MPb p 0.42 0.15 $ref_b $off $rb \
        xtrim${bit}_MP1 p 0.42 0.15 $bottom p1b $ra \
        xtrim${bit}_MP2 p 0.42 0.15 $bottom p2db $ra \
        xtrim${bit}_MP3 p 0.42 0.15 $rb p2vb $bottom
}

# channel tracks, drains and sources above the switch row and gates below it; nint floats
# in phase 1, so its track lies next to the row, under vss and away from out, and its stubs
# stay short
# the diode nodes take the top of the channel, where no stub of another net crosses them,
# with vbel, the slowest node, between vdda and vbeh; the plates of the array sit at twice
# the pitch of the trim tracks, whose units are small
set drain_nets {nint 0.8 vss 0.8 bv 1.6 bdr 1.6 bdc 1.6 hr 1.6 rac 1.6 rbc 1.6
    trimb0 1.6 trimb1 0.8 trimb2 0.8 trimb3 0.8 trimb4 0.8 bt0 0.8 bt1 0.8 bt2 0.8 bt3 0.8 bt4 0.8}
foreach bit {0 1 2 3 4} { lappend drain_nets xtrim${bit}_ra 0.8 xtrim${bit}_rb 0.8 }
lappend drain_nets vdda 1.6 vbel 1.6 vbeh 1.6
set gate_nets {rst rstb p1 p1b p1e p1eb p2d p2db p2v p2vb pout poutb trim0 trim1 trim2 trim3 trim4
    trimb0 trimb1 trimb2 trimb3 trimb4 ratio ratiob}
set track {}
set y 5.2
foreach {net pitch} $drain_nets {
    set y [expr {$y + $pitch}]
    dict set track drain $net $y
}
set k 0
foreach net $gate_nets { dict set track gate $net [expr {-1.5 - 0.8 * $k}]; incr k }
set inn_y 48.25
set reach {}

# out leaves the integrator switches downwards, under the gate tracks, because a stub beside
# the nint or inn stub of the same switch couples the OTA's output onto the floating plates
# and Cint then leaks a share of the state in every cycle
set out_y [expr {[dict get $track gate [lindex $gate_nets end]] - 1.6}]
dict set track drain out $out_y

proc out_stub {x y side} {
    global out_y
    set jog [expr {$x + $side * 0.855}]
    hline metal2 $y $x $jog 0.28
    vline metal2 $jog $y [expr {$out_y - 0.185}] 0.28
    via2 $jog $out_y
    tap drain out $jog
}

proc tap {side net x} {
    global reach
    dict lappend reach $side:$net $x
}

proc drain_stub {net x y} {
    global track inn_y
    if {$net eq "inn"} {
        vline metal2 $x $y [expr {$inn_y + 0.185}] 0.28
        via2 $x $inn_y
        via3 $x $inn_y
        hline metal3 $inn_y [expr {$x - 0.4}] [expr {$x + 0.4}] 0.5
        return
    }
    set top [dict get $track drain $net]
    vline metal2 $x $y [expr {$top + 0.185}] 0.28
    via2 $x $top
    tap drain $net $x
}

# switch row: ring bottoms on y = 0, where a metal1 rail ties every ring of a segment
proc device_row {devices x rail} {
    global kinds track
    set start $x
    foreach {name kind width length drain gate source} $devices {
        # the switches between out and a floating plate keep only local interconnect on their
        # terminals, which halves the coupling across the channel
        set bare [expr {[string index $kind end] eq "b"}]
        set cell atitherm_sc_${kind}_[string map {. p} $width]_[string map {. p} $length]
        if {[lsearch [cellname list allcells] $cell] < 0} {
            device_cell $cell sky130_fd_pr__[dict get $kinds $kind] $width $length \
                [expr {$bare ? {viasrc 0 viadrn 0} : {}}]
            load atitherm_sc -silent
        }
        set half [expr {$length / 2.0 + 0.8}]
        set x [expr {$x + $half}]
        set lift [expr {[string index $kind 0] eq "p" ? 0.83 : 0.785}]
        set y [expr {$width / 2.0 + $lift}]
        place $cell $x $y
        square mcon $x 0 0.17

        # the unused upper gate contact grows to the metal1 minimum area
        set upper [expr {$y + $width / 2.0 + $lift - 0.51}]
        rect metal1 [expr {$x - 0.215}] [expr {$upper - 0.115}] [expr {$x + 0.215}] [expr {$upper + 0.15}]

        set offset [expr {$length / 2.0 + 0.145}]
        foreach {net side} [list $source -1 $drain 1] {
            set terminal [expr {$x + $side * $offset}]
            if {$bare} { square mcon $terminal $y 0.17 }
            via1 $terminal $y
            if {$net eq "out"} {
                out_stub $terminal $y $side
            } else {
                drain_stub $net $terminal $y
            }
        }

        rect metal1 [expr {$x - 0.215}] 0.36 [expr {$x + 0.215}] 0.625
        rect metal2 [expr {$x - 0.14}] 0.3325 [expr {$x + 0.14}] 0.6525
        square via1 $x 0.4925 0.26
        set bottom [dict get $track gate $gate]
        vline metal2 $x 0.4925 [expr {$bottom - 0.185}] 0.28
        via2 $x $bottom
        tap gate $gate $x
        set x [expr {$x + $half + 0.4}]
    }

    # rail and its jumper to the supply track
    set jumper [expr {$start - 1.2}]
    hline metal1 0 [expr {$jumper - 0.2}] [expr {$x - 0.4}] 0.23
    via1 $jumper 0
    drain_stub $rail $jumper 0
    return [expr {$x - 0.4}]
}

load atitherm_sc -silent

set row_x 227
set segment_gap 3

# the integrator switches close the row, so that no inn stub crosses a bottom-plate track
set end [device_row $switches_n $row_x vss]
set start [expr {$end + $segment_gap}]
set end [device_row $switches_p $start vdda]
rect nwell [expr {$start - 0.3}] -0.3 [expr {$end + 0.3}] 4.45
set start [expr {$end + $segment_gap}]
set end [device_row $integrator_n $start vss]
set start [expr {$end + $segment_gap}]
set end [device_row $integrator_p $start vdda]
rect nwell [expr {$start - 0.3}] -0.3 [expr {$end + 0.3}] 3.3
set inn_end [expr {$end + 0.5}]
set row_end $end

# trim complements reach the gate channel through jumpers left of the row
set k 0
foreach bit {0 1 2 3 4} {
    set x [expr {222 + 0.6 * $k}]
    drain_stub trimb$bit $x [dict get $track gate trimb$bit]
    via2 $x [dict get $track gate trimb$bit]
    tap gate trimb$bit $x
    incr k
}

# sampling array, 5 x 5 units at 12.5 x 11.75 um with a ring of dummies
set pitch_x 13
set pitch_y 11.75
set array_x 6
set array_y 47.025
set top_offset -0.73
proc unit_x {column} { return [expr {$::array_x + $column * $::pitch_x}] }
proc unit_y {row} { return [expr {$::array_y + $row * $::pitch_y}] }

# rows from the top, as the schematic gives them
set order {
    {dummy dummy dummy dummy dummy}
    {dummy CDR0 dummy CD3 dummy}
    {dummy dummy CV CDR1 dummy}
    {dummy CD4 CDR2 dummy dummy}
    {dummy dummy dummy dummy dummy}
}
set plate {CV bv CD3 bdc CD4 bdc CDR0 bdr CDR1 bdr CDR2 bdr}
set slot {CV 3.0 CDR2 3.6 CDR0 3.0 CD4 3.6 CD3 3.0 CDR1 3.6}

for {set row 0} {$row < 5} {incr row} {
    set units [lindex $order [expr {4 - $row}]]
    for {set column 0} {$column < 5} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        set unit [lindex $units $column]
        if {$unit eq "dummy"} {
            place atitherm_sc_unit_dummy $x $y
            # top plate strapped to the bottom plate on metal4
            rect metal4 [expr {$x + 3.9}] [expr {$y - 0.5}] [expr {$x + 5.45}] [expr {$y + 0.5}]
            continue
        }
        place atitherm_sc_unit $x $y
        set line_x [expr {$x + [dict get $slot $unit]}]
        set tab_y [expr {$y - 5.2}]
        via2 $line_x $tab_y
        drain_stub [dict get $plate $unit] $line_x $tab_y
        vline metal4 [expr {$x + $top_offset}] [expr {$y + 4}] [expr {$y + 0.5 * $pitch_y + 0.3}] 0.6
    }
}

# dummy bottom plates joined on metal3 and taken to vss
foreach row {0 4} {
    for {set column 0} {$column < 4} {incr column} {
        set y [unit_y $row]
        rect metal3 [expr {[unit_x $column] + 5.8}] [expr {$y - 1}] [expr {[unit_x [expr {$column + 1}]] - 5.8}] [expr {$y + 1}]
    }
}
foreach column {0 4} {
    for {set row 0} {$row < 4} {incr row} {
        set x [unit_x $column]
        rect metal3 [expr {$x - 1}] [expr {[unit_y $row] + 5}] [expr {$x + 1}] [expr {[unit_y [expr {$row + 1}]] - 5}]
    }
}
rect metal3 [expr {[unit_x 2] - 1}] [expr {[unit_y 3] + 5}] [expr {[unit_x 2] + 1}] [expr {[unit_y 4] - 5}]
rect metal3 [expr {[unit_x 3] - 1}] [expr {[unit_y 0] + 5}] [expr {[unit_x 3] + 1}] [expr {[unit_y 1] - 5}]
rect metal3 [expr {[unit_x 0] + 5.8}] [expr {[unit_y 2] - 1}] [expr {[unit_x 1] - 5.8}] [expr {[unit_y 2] + 1}]
via2 [expr {[unit_x 0] + 4.55}] [unit_y 0]
drain_stub vss [expr {[unit_x 0] + 4.55}] [unit_y 0]

# inn on metal4 in every row gap of the inner rows, so each unit sees the same edges
set spine_x 64.6
for {set row 0} {$row < 4} {incr row} {
    hline metal4 [expr {[unit_y $row] + 0.5 * $pitch_y}] [expr {[unit_x 1] - 6.25}] [expr {$spine_x + 0.3}] 0.6
}
vline metal4 $spine_x [expr {$inn_y - 0.2}] [expr {[unit_y 3] + 0.5 * $pitch_y + 0.3}] 0.6

# trim row: 31 units, symmetric about the centre unit, with a dummy at each end
set trim_x 68
set trim_y 47.0
set trim_pitch 4
set trim_order {dummy 4 4 4 4 4 4 4 4 3 3 3 3 2 2 1 0 1 2 2 3 3 3 3 4 4 4 4 4 4 4 4 dummy}
set k 0
foreach bit $trim_order {
    set x [expr {$trim_x + $k * $trim_pitch}]
    place atitherm_sc_trim $x $trim_y
    via2 [expr {$x + 0.45}] $trim_y
    if {$bit eq "dummy"} {
        rect metal4 [expr {$x - 0.6}] [expr {$trim_y - 0.2}] [expr {$x + 1.0}] [expr {$trim_y + 0.2}]
        drain_stub vss [expr {$x + 0.45}] $trim_y
    } else {
        drain_stub bt$bit [expr {$x + 0.45}] $trim_y
        vline metal4 [expr {$x + $top_offset}] $trim_y $inn_y 0.4
    }
    incr k
}

# cint over the end of the row, its nint line right of the last switch
set cint_x [expr {$row_end + 2 - 9.85}]
set cint_y 57.4
place atitherm_sc_cint $cint_x $cint_y
via2 [expr {$cint_x + 9.85}] $cint_y
drain_stub nint [expr {$cint_x + 9.85}] $cint_y
vline metal4 [expr {$cint_x + $top_offset}] $inn_y [expr {$cint_y - 5}] 0.6

# inn runs from the spine over the trim row to cint and the integrator switches
hline metal4 $inn_y $spine_x $inn_end 0.6

# tracks
dict for {key xs} $reach {
    lassign [split $key :] side net
    set y [dict get $track $side $net]
    hline metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.4
}

# ports in the schematic's order, each on the left end of its track
set ports {vdda vss vbeh vbel inn out nint rst rstb p1 p1b p1e p1eb p2d p2db p2v p2vb pout poutb
    trim0 trim1 trim2 trim3 trim4 ratio ratiob}
set index 1
foreach name $ports {
    if {$name eq "inn"} {
        port_label inn metal4 [expr {$spine_x - 0.3}] 68.4 [expr {$spine_x + 0.3}] 69.4 $index
    } else {
        set side [expr {[dict exists $track drain $name] ? "drain" : "gate"}]
        set y [dict get $track $side $name]
        set x [expr {[tcl::mathfunc::min {*}[dict get $reach $side:$name]] - 0.3}]
        port_label $name metal3 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}] $index
    }
    incr index
}

select top cell
gds write $out/atitherm_sc.gds
cd $out
writeall force
quit -noprompt
