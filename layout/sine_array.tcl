# Sine array layout

# Switch devices: name, type, width and length in um
set devices {
    MP1 pmos 0.15 0.13
    MP2 pmos 1.5  0.13
    MPA pmos 1    0.13
    MPB pmos 2    0.13
    MN1 nmos 0.15 0.13
    MN2 nmos 2    0.13
    MNA nmos 1    0.13
    MNB nmos 1    0.13
}

# Device terminals: left diffusion, gate, right diffusion
set terminals {
    MP1 {x sel VDD}
    MP2 {y x VDD}
    MPA {TOP y VA}
    MPB {TOP x VB}
    MN1 {x sel pd}
    MN2 {y x VSS}
    MNA {TOP x VA}
    MNB {TOP y VB}
}
set pmos_order {MP1 MP2 MPA MPB}
set nmos_order {MN1 MN2 MNA MNB}

# Capacitor array constants
set schematic ../../spice/sine_array.spice
set enclosure 0.6
set plate_inset 0.2
set contact_min 1.14
set island_gap 1.0
set dummy_side 2.0

# Routing pitches
set track_pitch 0.55
set track_width 0.3
set strap_width 2.0
set plate_strap 1.64
set strap_pitch 3.64
set riser_width 2.0

set output .

# Snap to the 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Label a port on metal
proc port_label {name layer x1 y1 x2 y2 index} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make $index
}

crashbackups stop
drc off
gds readonly false

# ------------------------------------------------------------------
# Switch cell
# ------------------------------------------------------------------

load array_switch
cellname rename array_switch array_switch
box values 0 0 0 0

# Band tracks, bottom to top
set nmos_tracks {VA VB pd TOP sel x y}
set pmos_tracks {x y sel TOP VA VB}
set nmos_top 3.4
set nmos_band 3.9
set pmos_band [expr {$nmos_band + [llength $nmos_tracks] * $track_pitch + 0.2}]
set pmos_bottom [expr {$pmos_band + [llength $pmos_tracks] * $track_pitch + 0.3}]
foreach net $nmos_tracks {
    set track_y(n,$net) [expr {$nmos_band + [lsearch $nmos_tracks $net] * $track_pitch}]
}
foreach net $pmos_tracks {
    set track_y(p,$net) [expr {$pmos_band + [lsearch $pmos_tracks $net] * $track_pitch}]
}

# Place one row of devices
proc place_row {order row y} {
    global devices row_right
    set x 0.6
    foreach {name type width length} $devices {set size($name) [list $type $width $length]}
    set placed {}
    foreach name $order {
        lassign $size($name) type width length
        if {$width < 0.45} {
            set contacts {topc 0 botc 0}
        } elseif {$row eq "p"} {
            set contacts {topc 0 botc 1}
        } else {
            set contacts {topc 1 botc 0}
        }
        box values [on_grid $x]um 0um [on_grid $x]um 0um
        set instance [magic::gencell sg13g2::sg13_lv_$type $name w $width l $length nf 1 m 1 \
                          viagate 0 {*}$contacts]
        select cell $name
        lassign [box values] x1 y1 x2 y2
        if {$row eq "p"} {
            move to [on_grid $x]um [on_grid $y]um
        } else {
            move to [on_grid $x]um [on_grid [expr {$y - ($y2 - $y1)}]]um
        }
        select clear
        # Leave room for the gate via beside a short device
        set width_um [expr {$x2 - $x1}]
        set x [expr {$x + $width_um + 1.0}]
        lappend placed $name
    }
    set row_right $x
    return $placed
}

set joiners {sel x y TOP VA VB}
set pmos_names [place_row $pmos_order p $pmos_bottom]
set pmos_right $row_right
set nmos_names [place_row $nmos_order n $nmos_top]
set nmos_right $row_right
set cell_width [on_grid [expr {max($pmos_right, $nmos_right) + 0.6 * [llength $joiners] + 0.3}]]

# Terminal positions from the device labels
proc terminal {name pin} {
    findlabel $name/$pin
    lassign [box values] x1 y1 x2 y2
    return [list [on_grid $x1] [on_grid $y1]]
}

# Span of each local track
array set span {}
proc reach {key x} {
    global span
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
    } else {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

set rail_vss 0.5
set cell_height [on_grid [expr {$pmos_bottom + 3.6}]]
set rail_vdd [expr {$cell_height - 0.5}]

# Drop each terminal onto its band track or rail
set rail_taken {}
foreach name [concat $pmos_names $nmos_names] {
    set row [expr {[string index $name 1] eq "P" ? "p" : "n"}]
    lassign [dict get $terminals $name] left gate right
    foreach {pin net} [list D $left S $right] {
        lassign [terminal $name $pin] x y
        if {$net eq "VDD"} {
            set target $rail_vdd
            lappend rail_taken $x
        } elseif {$net eq "VSS"} {
            set target $rail_vss
            lappend rail_taken $x
        } else {
            set target $track_y($row,$net)
            reach $row,$net $x
        }
        # Widen a narrow device's contact metal to the minimum area
        set index [lsearch -exact $devices $name]
        set width [lindex $devices [expr {$index + 2}]]
        if {$width < 0.2} {
            set outward [expr {$pin eq "D" ? -0.3 : 0.3}]
            rect m1 [expr {min($x, $x + $outward) - 0.1}] [expr {$y - 0.105}] [expr {max($x, $x + $outward) + 0.1}] [expr {$y + 0.105}]
        } elseif {$width < 0.45} {
            set away [expr {$row eq "p" ? 0.35 : -0.35}]
            rect m1 [expr {$x - 0.1}] [expr {min($y, $y + $away)}] [expr {$x + 0.1}] [expr {max($y, $y + $away)}]
        }
        rect m2 [expr {$x - 0.1}] [expr {min($y, $target) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $target) + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$target - 0.1}] [expr {$x + 0.1}] [expr {$target + 0.1}]
    }

    # Jog the gate clear of the drain and source verticals
    set index [lsearch -exact $devices $name]
    set width [lindex $devices [expr {$index + 2}]]
    set length [lindex $devices [expr {$index + 3}]]
    if {$width < 0.45} {
        # Contact a narrow gate 0.6 um out, since the generator's own
        # contact sits too close to the dogbone drain and source metal.
        lassign [terminal $name D] xd yd
        lassign [terminal $name S] xs ys
        set xg [on_grid [expr {($xd + $xs) / 2.0}]]
        set toward [expr {$row eq "p" ? -1 : 1}]
        set edge [expr {$yd + $toward * $width / 2.0}]
        set yg [on_grid [expr {$edge + $toward * 0.7}]]
        rect poly [expr {$xg - $length / 2.0}] [expr {min($edge, $yg + $toward * 0.2)}] \
            [expr {$xg + $length / 2.0}] [expr {max($edge, $yg + $toward * 0.2)}]
        rect poly [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
        rect pc [expr {$xg - 0.08}] [expr {$yg - 0.08}] [expr {$xg + 0.08}] [expr {$yg + 0.08}]
    } else {
        lassign [terminal $name G] xg yg
    }
    set xv $xg
    if {$length < 0.5} {
        set xv [expr {$xg + 0.75}]
        rect m1 [expr {$xg - 0.2}] [expr {$yg - 0.1}] [expr {$xv + 0.2}] [expr {$yg + 0.1}]
    }
    rect m1 [expr {$xv - 0.15}] [expr {$yg - 0.15}] [expr {$xv + 0.15}] [expr {$yg + 0.15}]
    rect via1 [expr {$xv - 0.1}] [expr {$yg - 0.1}] [expr {$xv + 0.1}] [expr {$yg + 0.1}]
    set target $track_y($row,$gate)
    reach $row,$gate $xv
    rect m2 [expr {$xv - 0.1}] [expr {min($yg, $target) - 0.15}] [expr {$xv + 0.1}] [expr {max($yg, $target) + 0.15}]
    rect via2 [expr {$xv - 0.1}] [expr {$target - 0.1}] [expr {$xv + 0.1}] [expr {$target + 0.1}]
}

# Join the two bands on Metal4, with sel leaving north and TOP south
set joiner_x [expr {$cell_width - 0.6 * [llength $joiners]}]
foreach net $joiners {
    set x [on_grid $joiner_x]
    set joined($net) $x
    reach n,$net $x
    reach p,$net $x
    set low $track_y(n,$net)
    set high $track_y(p,$net)
    if {$net eq "sel"} {set high $cell_height}
    if {$net eq "TOP"} {set low 0}
    rect m4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    foreach row {n p} {
        set y $track_y($row,$net)
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set joiner_x [expr {$joiner_x + 0.6}]
}

# Band tracks: shared nets across the cell, local nets over their span
set shared {VA VB pd}
foreach key [array names track_y] {
    lassign [split $key ,] row net
    set y $track_y($key)
    if {$net in $shared} {
        set low 0
        set high $cell_width
    } elseif {[info exists span($key)]} {
        lassign $span($key) low high
        set low [expr {$low - 0.15}]
        set high [expr {$high + 0.15}]
    } else {
        continue
    }
    rect m3 $low [expr {$y - $track_width / 2}] $high [expr {$y + $track_width / 2}]
}

# Supply rails on Metal3
rect m3 0 [expr {$rail_vss - 0.3}] $cell_width [expr {$rail_vss + 0.3}]
rect m3 0 [expr {$rail_vdd - 0.3}] $cell_width [expr {$rail_vdd + 0.3}]

# Substrate tap under the ground rail
rect psd 0.3 [expr {$rail_vss - 0.2}] [expr {$cell_width - 0.3}] [expr {$rail_vss + 0.2}]
rect psc 0.4 [expr {$rail_vss - 0.08}] [expr {$cell_width - 0.4}] [expr {$rail_vss + 0.08}]
rect m1 0.35 [expr {$rail_vss - 0.13}] [expr {$cell_width - 0.35}] [expr {$rail_vss + 0.13}]

# Well and well tap under the supply rail
rect nwell 0 [expr {$pmos_bottom - 0.9}] $cell_width $cell_height
rect nsd 0.3 [expr {$rail_vdd - 0.2}] [expr {$cell_width - 0.3}] [expr {$rail_vdd + 0.2}]
rect nsc 0.4 [expr {$rail_vdd - 0.08}] [expr {$cell_width - 0.4}] [expr {$rail_vdd + 0.08}]
rect m1 0.35 [expr {$rail_vdd - 0.13}] [expr {$cell_width - 0.35}] [expr {$rail_vdd + 0.13}]

# Tie both taps up to their rails
for {set x 1.0} {$x < $cell_width - 0.8} {set x [expr {$x + 2.0}]} {
    set clear 1
    foreach taken $rail_taken {
        if {abs($taken - $x) < 0.7} {set clear 0}
    }
    if {!$clear} continue
    foreach y [list $rail_vss $rail_vdd] {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Cell ports
set index 1
foreach {net row} {sel n pd n VA n VB n} {
    set y $track_y($row,$net)
    set x [expr {$net eq "sel" ? $joined(sel) : 0.2}]
    port_label $net m3 $x $y $x $y $index
    incr index
}
port_label TOP m4 $joined(TOP) 0.1 $joined(TOP) 0.1 $index
incr index
port_label VDD m3 0.2 $rail_vdd 0.2 $rail_vdd $index
incr index
port_label VSS m3 0.2 $rail_vss 0.2 $rail_vss $index

box values 0um 0um ${cell_width}um ${cell_height}um
# Give the fixed boundary in microns, the units in use, which Magic converts
property FIXED_BBOX "0 0 $cell_width $cell_height"
puts "array_switch: $cell_width um x $cell_height um"
save $output/array_switch

# ------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------

load sine_array
box values 0 0 0 0

# Read each half's size from the array netlist, so LVS compares like with like
set sizes [open $schematic]
while {[gets $sizes line] >= 0} {
    if {[regexp {^Xcap(\d+)a top\d+ VG cap_cmim l=([0-9.]+)u w=([0-9.]+)u} $line -> i side across]} {
        set size($i) [list $side $across]
    }
}
close $sizes

# Weights from smallest at the ends to largest at the centre
set order {}
for {set k 1} {$k <= 32} {incr k} {lappend order $k [expr {65 - $k}]}
foreach i $order {
    if {![info exists size($i)]} {error "$schematic gives no size for weight $i"}
}

# Spread the halves so that the row spans the switch row
set pitch $cell_width
set islands 0
foreach i $order {set islands [expr {$islands + 2 * ([lindex $size($i) 1] + 2 * $enclosure)}]}
set island_gap [expr {max($island_gap, (64 * $pitch - $islands) / 128.0)}]

# Place position p and its mirror 127 - p
set x 0
set deepest 0
for {set p 0} {$p < 128} {incr p} {
    set i [lindex $order [expr {$p < 64 ? $p : 127 - $p}]]
    lassign $size($i) side across
    set x_mim [expr {$x + $enclosure}]
    set position($p) [list $i [on_grid $x_mim] $across $side]
    set deepest [expr {max($deepest, $side)}]
    set x [expr {$x + $across + 2 * $enclosure + $island_gap}]

    # Open the centre so the inner tracks reach their switch risers
    if {$p == 63} {set x [expr {$x + $pitch}]}
}
set row_width [expr {$x - $island_gap}]
set tab_bottom [on_grid [expr {-$deepest - $enclosure - 1.2}]]

# Halves: Metal5 island, MIM, and its contact under the strap alone
for {set p 0} {$p < 128} {incr p} {
    lassign $position($p) i x1 across side
    set x2 [expr {$x1 + $across}]
    set xs [on_grid [expr {($x1 + $x2) / 2.0}]]
    set strap_x($p) $xs
    rect m5 [expr {$x1 - $enclosure}] $tab_bottom [expr {$x2 + $enclosure}] $enclosure
    rect mimcap $x1 [expr {-$side}] $x2 0

    # Keep TopMetal1 off the MIM's edges, as the kit's generator does. A plate
    # flush with the MIM edge fringes onto the Metal5 ring, which couples each
    # weight to VG in proportion to its perimeter. A contact narrower than
    # 1.14 um gets no Vmim cut, so the smallest MIMs stay covered edge to edge.
    set west [expr {max($x1 + $plate_inset, $xs - $plate_strap / 2)}]
    set east [expr {min($x2 - $plate_inset, $xs + $plate_strap / 2)}]
    if {$east - $west < $contact_min} {
        set west $x1
        set east $x2
    }
    set south [expr {$plate_inset - $side}]
    if {-$south < $contact_min} {set south [expr {-$side}]}
    rect mimcc $west $south $east 0
    set strap_bottom($p) $south
}

# Tie each island's tab down to the VG spine
for {set p 0} {$p < 128} {incr p} {
    for {set k -1} {$k <= 1} {incr k} {
        set xv [expr {$strap_x($p) + $k * 0.5}]
        rect via4 [expr {$xv - 0.1}] [expr {$tab_bottom + 0.3}] [expr {$xv + 0.1}] [expr {$tab_bottom + 0.5}]
    }
}
rect m4 -8 $tab_bottom [expr {$row_width + 2}] [expr {$tab_bottom + 0.8}]
port_label VG m4 -7.5 [expr {$tab_bottom + 0.4}] -7.5 [expr {$tab_bottom + 0.4}] 1

# Top-plate tracks, nested from the centre pair outward
set shield_bottom [expr {$enclosure + 1.0}]
set first_track [expr {$shield_bottom + 2.0}]
for {set p 0} {$p < 64} {incr p} {
    set track($p) [on_grid [expr {$first_track + (63 - $p) * $strap_pitch}]]
}
set top_track $track(0)
set landing [on_grid [expr {$top_track + 4.0}]]
set switch_y [on_grid [expr {$landing + 1.5}]]

for {set p 0} {$p < 64} {incr p} {
    set i [lindex $position($p) 0]
    set y $track($p)
    foreach q [list $p [expr {127 - $p}]] {
        set xs $strap_x($q)
        rect m6 [expr {$xs - $plate_strap / 2}] $strap_bottom($q) [expr {$xs + $plate_strap / 2}] \
            [expr {$y + $strap_width / 2}]
    }
    rect m6 [expr {$strap_x($p) - $plate_strap / 2}] [expr {$y - $strap_width / 2}] \
        [expr {$strap_x([expr {127 - $p}]) + $plate_strap / 2}] [expr {$y + $strap_width / 2}]
    box values [on_grid [expr {$strap_x($p)}]]um [on_grid $y]um [on_grid [expr {$strap_x($p)}]]um [on_grid $y]um
    label top$i c m6
}

# Give each pair, inner pairs first, the free slot nearest its centre
set switch_x [on_grid [expr {($row_width - 64 * $pitch) / 2.0}]]
for {set p 63} {$p >= 0} {incr p -1} {
    set low [expr {$strap_x($p) + 2.0}]
    set high [expr {$strap_x([expr {127 - $p}]) - 2.0}]
    set best -1
    for {set slot 0} {$slot < 64} {incr slot} {
        if {[info exists slot_pair($slot)]} continue
        set xr [expr {$switch_x + $slot * $pitch + $joined(TOP)}]
        if {$xr < $low || $xr > $high} continue
        set distance [expr {abs($xr - ($low + $high) / 2.0)}]
        if {$best < 0 || $distance < $best_distance} {
            set best $slot
            set best_distance $distance
        }
    }
    if {$best < 0} {error "no switch slot lies inside the track of pair $p"}
    set slot_pair($best) $p
}

for {set slot 0} {$slot < 64} {incr slot} {
    set p $slot_pair($slot)
    set i [lindex $position($p) 0]
    set origin [expr {$switch_x + $slot * $pitch}]
    set xr [on_grid [expr {$origin + $joined(TOP)}]]

    # Place the switch cell
    box values [on_grid $origin]um ${switch_y}um [on_grid $origin]um ${switch_y}um
    getcell array_switch
    identify switch$i

    # TopMetal2 riser, landing stack and Metal4 up to the cell
    set y $track($p)
    rect m7 [expr {$xr - $riser_width / 2}] [expr {$y - 1.0}] [expr {$xr + $riser_width / 2}] [expr {$landing + 1.0}]
    rect via6 [expr {$xr - 0.95}] [expr {$y - 0.95}] [expr {$xr + 0.95}] [expr {$y + 0.95}]
    rect m6 [expr {$xr - 1.0}] [expr {$landing - 1.0}] [expr {$xr + 1.0}] [expr {$landing + 1.0}]
    rect via6 [expr {$xr - 0.95}] [expr {$landing - 0.95}] [expr {$xr + 0.95}] [expr {$landing + 0.95}]
    rect m5 [expr {$xr - 0.4}] [expr {$landing - 0.4}] [expr {$xr + 0.4}] [expr {$landing + 0.4}]
    rect via5 [expr {$xr - 0.31}] [expr {$landing - 0.31}] [expr {$xr + 0.31}] [expr {$landing + 0.31}]
    rect via4 [expr {$xr - 0.1}] [expr {$landing - 0.1}] [expr {$xr + 0.1}] [expr {$landing + 0.1}]
    rect m4 [expr {$xr - 0.2}] [expr {$landing - 0.2}] [expr {$xr + 0.2}] [expr {$switch_y + 0.3}]

    # Select port on the cell's Metal4 exit
    set xsel [on_grid [expr {$origin + $joined(sel)}]]
    set ysel [on_grid [expr {$switch_y + $cell_height - 0.1}]]
    rect m4 [expr {$xsel - 0.15}] [expr {$ysel - 0.3}] [expr {$xsel + 0.15}] [expr {$ysel + 0.1}]
    port_label sel$i m4 $xsel $ysel $xsel $ysel [expr {10 + $i}]
}

# VSS shield under the straps, in strips narrower than the slot rule
set shield_top [expr {$landing - 2.0}]
for {set y $shield_bottom} {$y < $shield_top} {set y [expr {$y + 21.0}]} {
    rect m5 -6 $y [expr {$row_width + 6}] [expr {min($y + 20.0, $shield_top)}]
}

# VSS spines on both ends
set south [expr {$tab_bottom - 1.6 - $dummy_side}]
rect m5 -6 [expr {$south - 2.6}] -3 [expr {$switch_y + 1.0}]
rect m5 [expr {$row_width + 3}] [expr {$south - 2.6}] [expr {$row_width + 6}] $shield_top

# Dummy plate: MIM, TopMetal1 down to its own island
proc dummy {x y} {
    global dummy_side
    rect m5 [expr {$x - 0.6}] [expr {$y - 2.6}] [expr {$x + $dummy_side + 0.6}] [expr {$y + $dummy_side + 0.6}]
    rect mimcc $x $y [expr {$x + $dummy_side}] [expr {$y + $dummy_side}]
    rect m6 $x [expr {$y - 2.3}] [expr {$x + $dummy_side}] [expr {$y + $dummy_side}]
    set xc [expr {$x + $dummy_side / 2.0}]
    rect via5 [expr {$xc - 0.31}] [expr {$y - 1.91}] [expr {$xc + 0.31}] [expr {$y - 1.29}]
}

# Dummy ring: the row's two ends and a row along the south side
dummy -4.2 [expr {-$dummy_side}]
dummy [expr {$row_width + 2.2}] [expr {-$dummy_side}]
for {set x -4.2} {$x < $row_width + 1.0} {set x [expr {$x + 4.0}]} {
    dummy $x $south
}
rect m5 -6 [expr {$south - 2.6}] [expr {$row_width + 6}] [expr {$south - 1.6}]

# Tie the west spine to the switch row's ground rail
set rail [expr {$switch_y + 0.5}]
rect m4 -5.0 [expr {$rail - 0.3}] -4.0 [expr {$rail + 0.3}]
rect via4 -4.6 [expr {$rail - 0.1}] -4.4 [expr {$rail + 0.1}]
rect via3 -4.6 [expr {$rail - 0.1}] -4.4 [expr {$rail + 0.1}]
rect m3 -5.0 [expr {$rail - 0.3}] [expr {$switch_x + 0.5}] [expr {$rail + 0.3}]

# Array ports on the switch row's west end
set index 2
foreach {net y} [list VA $track_y(n,VA) VB $track_y(n,VB) pd $track_y(n,pd) VDD $rail_vdd VSS $rail_vss] {
    set yp [on_grid [expr {$switch_y + $y}]]
    set xp [on_grid [expr {$switch_x + 0.1}]]
    rect m3 $switch_x [expr {$yp - 0.15}] [expr {$switch_x + 0.4}] [expr {$yp + 0.15}]
    port_label $net m3 $xp $yp $xp $yp $index
    incr index
}

select top cell
puts "sine_array: [on_grid [expr {$row_width + 12}]] um wide, switch row at $switch_y um"
writeall force
if {![info exists keep_open]} {quit -noprompt}
