# cs_swbank layout: four nfet_01v8 path switches in a common centroid around COM

# switch size, as in the schematic
set fingers 32
set finger_width 5.0
set length 0.15

set out build/layout

# finger pitch that the generator draws at L = 0.15 (it spaces the gates as for 0.185 um)
set pitch 0.48

# second metal and vias on the last 44 % of each strip, short of the middle
set via_run [expr {0.44 * $finger_width}]
set track_width 0.26
set track_pitch 0.55
set bus_width 1.2
set bus_space 0.6
set com_width 3.0
set strap_width 1.6
set gate_strap_width 0.4
set gate_strap_pitch 1.0

if {$fingers % 4 != 0} {
    error "fingers must be a multiple of 4: two rows of two-finger pairs"
}

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

proc port_label {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

load cs_swbank -silent
snap internal
tech unlock *

# two-finger device: COM, gate, B, gate, COM
set pair_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $finger_width l $length nf 2 m 1 guard 0 \
    viasrc 100 viadrn 100 viagate 0 topc 1 botc 1]

# Pair order
# The upper row repeats 0123 and the lower row 3210, so each switch is off centre by the same
# amount in opposite directions in the two rows and all four share one centroid. Within a
# row every B strip has the next and the previous phase beside it equally often.
set order(0) {}
set order(1) {}
for {set group 0} {$group < $fingers / 4} {incr group} {
    lappend order(0) 0 1 2 3
    lappend order(1) 3 2 1 0
}
set pairs [llength $order(0)]

# Vertical plan, measured from a row's centre line
set half_width [expr {$finger_width / 2.0}]
set track_first [expr {$half_width + [dict get $sky130::ruleset gate_to_polycont]}]
set track_edge [expr {$track_first + 3 * $track_pitch + $track_width / 2.0}]
set bus_first [grid [expr {$track_edge + 0.35}]]
set bus_outer [expr {$bus_first + 4 * $bus_width + 3 * $bus_space}]
set row_y [expr {$com_width / 2.0 + $bus_first}]

# Horizontal plan
set strip_right [expr {$pitch * $pairs}]
set strip_left [expr {-$strip_right}]

# The dummy pairs sit on diffusion of their own, one diffusion space (0.27 um) from the end
# strips, because LVS drops a dummy only when all four of its terminals are on VSS.
set dummy_offset [expr {0.56 + $pitch}]
set diff_edge [expr {$strip_right + $dummy_offset + $pitch + 0.145}]

# gate straps: G0 innermost on the left, G3 innermost on the right
for {set k 0} {$k < 4} {incr k} {
    set gate_left($k) [expr {-$diff_edge - 0.6 - ($k + 0.5) * $gate_strap_pitch}]
    set gate_right($k) [expr {$diff_edge + 0.6 + (3 - $k + 0.5) * $gate_strap_pitch}]
}
set ring_x [expr {$diff_edge + 1.2 + 4 * $gate_strap_pitch}]
set ring_y [expr {$row_y + $bus_outer + 0.8}]

# Bus slot of each B, counted outward from its row. It is mirrored between the rows, so the
# four paths have the same length of strip.
proc bus_slot {row k} {
    if {$row == 0} {return $k}
    return [expr {3 - $k}]
}

# Gate track of each G, counted outward from the diffusion. The four sets of tracks (upper and
# lower side of each row) take the four rotations of 0123, so every G has each neighbour
# phase beside it equally often and every switch has the same mix of contact lengths.
proc track_index {row side k} {
    set rotation [expr {2 * $row + ($side > 0 ? 0 : 1)}]
    return [expr {($k - $rotation + 4) % 4}]
}

foreach row {0 1} {
    set sign [expr {$row == 0 ? 1 : -1}]
    set yc [expr {$sign * $row_y}]

    # devices
    for {set p 0} {$p < $pairs} {incr p} {
        place $pair_cell [expr {$strip_left + (2 * $p + 1) * $pitch}] $yc
    }

    # Source and drain strips
    # Each strip leaves the diffusion on one side only: COM inward to its bus between the rows,
    # B outward to its own bus. Second metal covers only the via_run at the leaving end, so a
    # COM strip and a B strip never face each other on second metal.
    for {set j 0} {$j <= 2 * $pairs} {incr j} {
        set xs [expr {$strip_left + $j * $pitch}]
        if {$j % 2 == 1} {
            set net [lindex $order($row) [expr {$j / 2}]]
            set dir $sign
        } else {
            set net com
            set dir [expr {-$sign}]
        }
        set edge [expr {$yc + $dir * $half_width}]
        set start [expr {$edge - $dir * $via_run}]
        rect m1 [expr {$xs - 0.13}] $start [expr {$xs + 0.13}] $edge
        rect via1 [expr {$xs - 0.13}] [expr {$start + $dir * 0.1}] [expr {$xs + 0.13}] [expr {$edge - $dir * 0.1}]
        set wide [expr {$yc + $dir * $track_edge}]
        rect m2 [expr {$xs - 0.13}] $start [expr {$xs + 0.13}] $wide

        if {$net eq "com"} {
            rect m2 [expr {$xs - 0.23}] $wide [expr {$xs + 0.23}] 0
            rect via2 [expr {$xs - 0.18}] [expr {$dir * ($com_width / 2.0 - 0.1)}] [expr {$xs + 0.18}] 0
        } else {
            set near [expr {$bus_first + [bus_slot $row $net] * ($bus_width + $bus_space)}]
            set far [expr {$near + $bus_width}]
            rect m2 [expr {$xs - 0.23}] $wide [expr {$xs + 0.23}] [expr {$yc + $dir * ($far - 0.05)}]
            rect via2 [expr {$xs - 0.18}] [expr {$yc + $dir * ($near + 0.06)}] [expr {$xs + 0.18}] [expr {$yc + $dir * ($far - 0.06)}]
        }
    }

    # Gate contacts: the left finger of a pair has its contact below, the right one above.
    # Local interconnect runs under the other tracks to the track of its own G.
    for {set p 0} {$p < $pairs} {incr p} {
        set xp [expr {$strip_left + (2 * $p + 1) * $pitch}]
        set k [lindex $order($row) $p]
        foreach side {-1 1} {
            set xg [expr {$xp + $side * $pitch / 2.0}]
            set ypc [expr {$yc + $side * $track_first}]
            set yt [expr {$ypc + $side * [track_index $row $side $k] * $track_pitch}]
            rect li [expr {$xg - 0.165}] [expr {$ypc - $side * 0.085}] [expr {$xg + 0.165}] [expr {$yt + $side * 0.085}]
            rect mcon [expr {$xg - 0.085}] [expr {$yt - 0.085}] [expr {$xg + 0.085}] [expr {$yt + 0.085}]
        }
    }

    # dummy pairs: gates on li and strips on first metal to the guard ring
    foreach end {-1 1} {
        set xd [expr {$end * ($strip_right + $dummy_offset)}]
        place $pair_cell $xd $yc
        foreach side {-1 1} {
            set xg [expr {$xd + $side * $pitch / 2.0}]
            set ypc [expr {$yc + $side * $track_first}]
            rect li $xg [expr {$ypc - 0.085}] [expr {$end * $ring_x}] [expr {$ypc + 0.085}]
        }
        rect m1 [expr {$xd - $end * ($pitch + 0.115)}] [expr {$yc - 0.5}] [expr {$end * $ring_x}] [expr {$yc + 0.5}]
    }

    # gate tracks, joined by the straps at both ends of the rows
    foreach side {-1 1} {
        for {set k 0} {$k < 4} {incr k} {
            set yt [expr {$yc + $side * ($track_first + [track_index $row $side $k] * $track_pitch)}]
            rect m1 [expr {$gate_left($k) - $gate_strap_width / 2.0}] [expr {$yt - $track_width / 2.0}] \
                [expr {$gate_right($k) + $gate_strap_width / 2.0}] [expr {$yt + $track_width / 2.0}]
            foreach xv [list $gate_left($k) $gate_right($k)] {
                rect via1 [expr {$xv - 0.13}] [expr {$yt - 0.13}] [expr {$xv + 0.13}] [expr {$yt + 0.13}]
            }
        }
    }

    # Grounded second-metal shields between neighbouring B strips on their way to the buses.
    # Without them B1, B2 and B2, B3 had twice the coupling of B3, B0, because their strips run
    # side by side for longer.
    for {set j 0} {$j <= 2 * $pairs} {incr j 2} {
        set xs [expr {$strip_left + $j * $pitch}]
        set ring_edge [expr {$sign * $ring_y}]
        rect m2 [expr {$xs - 0.07}] [expr {$yc + $sign * ($half_width + 0.2)}] [expr {$xs + 0.07}] $ring_edge
        rect m2 [expr {$xs - 0.16}] [expr {$ring_edge - 0.23}] [expr {$xs + 0.16}] [expr {$ring_edge + 0.23}]
        rect via1 [expr {$xs - 0.13}] [expr {$ring_edge - 0.13}] [expr {$xs + 0.13}] [expr {$ring_edge + 0.13}]
    }

    # B buses on the outer side of the row
    for {set k 0} {$k < 4} {incr k} {
        set near [expr {$bus_first + [bus_slot $row $k] * ($bus_width + $bus_space)}]
        set bus_y($row,$k) [list [expr {$yc + $sign * $near}] [expr {$yc + $sign * ($near + $bus_width)}]]
        rect m3 $strip_left [lindex $bus_y($row,$k) 0] $strip_right [lindex $bus_y($row,$k) 1]
    }
}

# p-tap under the COM bus, so that no device lies more than 15 um from a substrate contact
set tap_end [expr {$diff_edge + 0.3}]
box values [grid -$tap_end]um -0.085um [grid $tap_end]um 0.085um
sky130::subconn_draw
box values [grid [expr {-$tap_end + 0.1}]]um -0.085um [grid [expr {$tap_end - 0.1}]]um 0.085um
sky130::mcon_draw horz
rect m1 -$ring_x -0.115 $ring_x 0.115

# gate straps
set gate_top [expr {$row_y + $track_edge}]
for {set k 0} {$k < 4} {incr k} {
    foreach xv [list $gate_left($k) $gate_right($k)] {
        rect m2 [expr {$xv - $gate_strap_width / 2.0}] -$gate_top [expr {$xv + $gate_strap_width / 2.0}] $gate_top
    }
}

# COM bus between the rows, out to the guard ring on both sides
rect m3 -$ring_x [expr {-$com_width / 2.0}] $ring_x [expr {$com_width / 2.0}]

# B straps on fourth metal join the two buses of each B, mirrored about the middle
set strap_order {0 1 2 3 3 2 1 0}
set strap_top [expr {$row_y + $bus_outer}]
for {set i 0} {$i < 8} {incr i} {
    set k [lindex $strap_order $i]
    set xc [expr {$strip_left + ($i + 0.5) * ($strip_right - $strip_left) / 8.0}]
    set x0 [expr {$xc - $strap_width / 2.0}]
    set x1 [expr {$xc + $strap_width / 2.0}]
    rect m4 $x0 -$strap_top $x1 $strap_top
    foreach row {0 1} {
        lassign $bus_y($row,$k) ya yb
        rect via3 [expr {$x0 + 0.1}] [expr {min($ya, $yb) + 0.1}] [expr {$x1 - 0.1}] [expr {max($ya, $yb) - 0.1}]
    }
}

# guard ring: p-tap on VSS
box values 0 0 0 0
set ring [dict merge $sky130::ruleset [dict create \
    plus_diff_type psd plus_contact_type psc sub_type psub \
    viagb 98 viagt 98 viagl 98 viagr 98 full_metal 1]]
sky130::guard_ring [expr {2 * $ring_x}] [expr {2 * $ring_y}] $ring

# the ring generator fixes the bounding box as it would for a device cell; the block keeps its own
property FIXED_BBOX {}

# first metal closes the ring at the corners, clear of the contact rows, and lands the shields
foreach sign {-1 1} {
    rect m1 [expr {-$ring_x - 0.115}] [expr {$sign * $ring_y - 0.23}] [expr {$ring_x + 0.115}] [expr {$sign * $ring_y + 0.23}]
    rect m1 [expr {$sign * $ring_x - 0.115}] [expr {-$ring_y - 0.115}] [expr {$sign * $ring_x + 0.115}] [expr {$ring_y + 0.115}]
}

# ports
for {set k 0} {$k < 4} {incr k} {
    set xv $gate_left($k)
    port_label G$k m2 [expr {$xv - $gate_strap_width / 2.0}] -$gate_top [expr {$xv + $gate_strap_width / 2.0}] $gate_top [expr {$k + 1}]
}
port_label COM m3 -$ring_x [expr {-$com_width / 2.0}] [expr {-$ring_x + 1.0}] [expr {$com_width / 2.0}] 5
for {set k 0} {$k < 4} {incr k} {
    lassign $bus_y(0,$k) ya yb
    port_label B$k m3 $strip_left $ya [expr {$strip_left + 1.0}] $yb [expr {$k + 6}]
}
port_label VSS m1 [expr {-$ring_x - 0.115}] -0.5 [expr {-$ring_x + 0.115}] 0.5 10

tech revert
select top cell
file mkdir $out
gds write $out/cs_swbank.gds
lef write $out/cs_swbank.lef
quit -noprompt
