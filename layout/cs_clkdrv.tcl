# cs_clkdrv layout: four mirrored driver chains, P0..P3 on the west edge, G0..G3 on the east edge

# Each device is drawn by the PDK's own Magic generator into a cell of its own, with its
# guard ring. Sizes are those of cells/cs_clkdrv.sch (W is the total width, w a finger).
set stages {
    {8    2  4    1}
    {18   3  11.5 2}
    {42   6  18   3}
    {84  12  28   4}
}

set pitch 0.48
set scale 200.0

proc iu {x} {
    global scale
    return [expr {int(round($x * $scale))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

# chain-local coordinates: chains 1 and 3 are mirrored about their own x axis
proc crect {layer x1 y1 x2 y2} {
    global base sense
    rect $layer $x1 [expr {$base + $sense * $y1}] $x2 [expr {$base + $sense * $y2}]
}

proc via1_at {x y} {
    crect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    crect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    crect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    crect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    crect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# ring tie: mcon on the guard ring's west side, up to the rail on metal2
proc tie_at {x y} {
    crect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    crect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    crect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc label_at {name layer x1 y1 x2 y2} {
    crect $layer $x1 $y1 $x2 $y2
    label $name center $layer
}

# device cells
set devices {}
foreach stage $stages index {1 2 3 4} {
    lassign $stage wp nfp wn nfn
    foreach type {pfet nfet} total [list $wp $wn] fingers [list $nfp $nfn] {
        set name cs_clkdrv_[string index $type 0]$index
        load $name
        box values 0 0 0 0
        set finger [expr {$total / double($fingers)}]
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $finger l 0.15 nf $fingers guard 1 topc 1 botc 1 full_metal 0]]
        sky130::sky130_fd_pr__${type}_01v8_draw [sky130::sky130_fd_pr__${type}_01v8_check $parameters]
        set ring [property FIXED_BBOX]
        dict set devices $name [list $finger $fingers \
            [expr {[lindex $ring 2] / $scale}] [expr {[lindex $ring 3] / $scale}]]
    }
}

load cs_clkdrv
snap internal
box values 0 0 0 0

# rows, in chain-local y: pfet diffusion tops at y_ptop, nfet diffusion bottoms at y_nbot
set wmax_p 0
set wmax_n 0
set ring_p 0
set ring_n 0
foreach index {1 2 3 4} {
    lassign [dict get $devices cs_clkdrv_p$index] w nf rx ry
    set wmax_p [expr {max($wmax_p, $w)}]
    set ring_p [expr {max($ring_p, $ry - $w / 2.0)}]
    lassign [dict get $devices cs_clkdrv_n$index] w nf rx ry
    set wmax_n [expr {max($wmax_n, $w)}]
    set ring_n [expr {max($ring_n, $ry - $w / 2.0)}]
}

# the gap between the rows carries the stage-to-stage links on metal2
set gap 3.6
set y_nbot 0.0
set y_ntop [expr {$y_nbot + $wmax_n}]
set y_link [expr {$y_ntop + $ring_n + $gap / 2.0}]
set y_pbot [expr {$y_ntop + $ring_n + $gap + $ring_p}]
set y_ptop [expr {$y_pbot + $wmax_p}]
set rail_p [expr {$y_ptop - 0.7}]
set rail_n [expr {$y_nbot + 0.7}]
set chain_low [expr {$y_nbot - $ring_n - 0.6}]
set chain_high [expr {$y_ptop + $ring_p + 0.6}]

# columns: west straps, four stages, east straps
set x_vdd_w 0.0
set x_vss_w 2.8
set x_first 7.0
set strap 2.0

proc draw_chain {path} {
    global devices pitch y_nbot y_ptop y_link rail_p rail_n x_first x_end wmax_p ring_p chain_high

    set x $x_first
    set previous_out ""
    set nodes [list P$path S1_$path S2_$path S3_$path G$path]
    foreach index {1 2 3 4} {
        lassign [dict get $devices cs_clkdrv_p$index] wp nfp rxp ryp
        lassign [dict get $devices cs_clkdrv_n$index] wn nfn rxn ryn
        set west [expr {$x + 0.9}]
        set xcp [expr {$west + $rxp}]
        set xcn [expr {$west + $rxn}]
        set ycp [expr {$y_ptop - $wp / 2.0}]
        set ycn [expr {$y_nbot + $wn / 2.0}]
        place_device cs_clkdrv_p$index $xcp $ycp
        place_device cs_clkdrv_n$index $xcn $ycn

        # gate strips on both poly contact rows, joined by the input spine
        set spine $x
        foreach {xc yc w nf} [list $xcp $ycp $wp $nfp $xcn $ycn $wn $nfn] {
            set east [expr {$xc + ($nf / 2.0 - 0.5) * $pitch + 0.145}]
            crect metal1 [expr {$spine - 0.15}] [expr {$yc + $w / 2.0 + 0.16}] $east [expr {$yc + $w / 2.0 + 0.435}]
            crect metal1 [expr {$spine - 0.15}] [expr {$yc - $w / 2.0 - 0.435}] $east [expr {$yc - $w / 2.0 - 0.16}]
        }
        crect metal1 [expr {$spine - 0.15}] [expr {$ycn - $wn / 2.0 - 0.435}] \
            [expr {$spine + 0.15}] [expr {$ycp + $wp / 2.0 + 0.435}]
        via1_at $spine $y_link

        # even columns are sources on the rails, odd columns drains on the stage's output bus
        set out [expr {max($xcp + $rxp, $xcn + $rxn) + 0.7}]
        foreach {xc yc w nf rail bus} [list \
                $xcp $ycp $wp $nfp $rail_p [expr {$ycp - $wp / 2.0 + 0.6}] \
                $xcn $ycn $wn $nfn $rail_n [expr {$ycn + $wn / 2.0 - 0.6}]] {
            for {set column 0} {$column <= $nf} {incr column} {
                set xs [expr {$xc + ($column - $nf / 2.0) * $pitch}]
                if {$column % 2 == 0} {
                    via1_at $xs $rail
                } else {
                    via1_at $xs $bus
                }
            }
            crect metal2 [expr {$xc - ($nf / 2.0 - 1) * $pitch - 0.2}] [expr {$bus - 0.25}] \
                [expr {$out + 0.25}] [expr {$bus + 0.25}]
            via2_at $out $bus
        }
        tie_at [expr {$xcp - $rxp}] $rail_p
        tie_at [expr {$xcn - $rxn}] $rail_n
        set ybus_p [expr {$ycp - $wp / 2.0 + 0.6}]
        set ybus_n [expr {$ycn + $wn / 2.0 - 0.6}]
        crect metal3 [expr {$out - 0.2}] [expr {$ybus_n - 0.25}] [expr {$out + 0.2}] [expr {$ybus_p + 0.25}]
        via2_at $out $y_link

        # link into this stage from the previous one (or from the west edge)
        if {$index == 1} {
            label_at [lindex $nodes 0] metal2 0.0 [expr {$y_link - 0.2}] 0.6 [expr {$y_link + 0.2}]
            port make [expr {$path + 1}]
            crect metal2 0.0 [expr {$y_link - 0.2}] [expr {$spine + 0.2}] [expr {$y_link + 0.2}]
        } else {
            crect metal2 $previous_out [expr {$y_link - 0.2}] [expr {$spine + 0.2}] [expr {$y_link + 0.2}]
            set middle [expr {($previous_out + $spine) / 2.0}]
            label_at [lindex $nodes [expr {$index - 1}]] metal2 \
                [expr {$middle - 0.1}] [expr {$y_link - 0.2}] [expr {$middle + 0.1}] [expr {$y_link + 0.2}]
        }
        set previous_out $out
        set x [expr {$out + 1.6}]
    }

    # one nwell over the pfet row, out to the chain's edge so that facing rows merge
    crect nwell [expr {$x_first + 0.9 - 0.3}] [expr {$y_ptop - $wmax_p - $ring_p - 0.3}] \
        [expr {$previous_out - 0.7 + 0.3}] $chain_high

    # G leaves on the east edge, the same length for every chain
    crect metal2 $previous_out [expr {$y_link - 0.2}] $x_end [expr {$y_link + 0.2}]
    label_at G$path metal2 [expr {$x_end - 0.6}] [expr {$y_link - 0.2}] $x_end [expr {$y_link + 0.2}]
    port make [expr {$path + 5}]
    return $previous_out
}

proc place_device {name x y} {
    global base sense
    set yy [expr {$base + $sense * $y}]
    box values [iu $x] [iu $yy] [iu $x] [iu $yy]
    getcell $name child 0 0 parent [iu $x] [iu $yy]
}

# chain span, from a dry run of the stage pitch
set x $x_first
foreach index {1 2 3 4} {
    lassign [dict get $devices cs_clkdrv_p$index] wp nfp rxp ryp
    lassign [dict get $devices cs_clkdrv_n$index] wn nfn rxn ryn
    set x [expr {$x + 0.9 + 2.0 * max($rxp, $rxn) + 0.7 + 1.6}]
}
set x_last_out [expr {$x - 1.6}]
set x_vss_e [expr {$x_last_out + 1.5}]
set x_vdd_e [expr {$x_vss_e + 2.8}]
set x_end [expr {$x_vdd_e + $strap + 0.5}]

# chains 0 and 1 face each other on their nfet rows, 1 and 2 on their pfet rows
set height [expr {$chain_high - $chain_low}]
set top [expr {4 * $height}]
set rails {}
for {set path 0} {$path < 4} {incr path} {
    if {$path % 2 == 0} {
        set sense 1
        set base [expr {$top - $path * $height - $chain_high}]
    } else {
        set sense -1
        set base [expr {$top - $path * $height + $chain_low}]
    }
    draw_chain $path

    # rails run the whole width and meet the straps on metal3
    crect metal2 $x_vdd_w [expr {$rail_p - 0.4}] [expr {$x_vdd_e + $strap}] [expr {$rail_p + 0.4}]
    crect metal2 $x_vdd_w [expr {$rail_n - 0.4}] [expr {$x_vdd_e + $strap}] [expr {$rail_n + 0.4}]
    foreach xs [list [expr {$x_vdd_w + 1.0}] [expr {$x_vdd_e + 1.0}]] {
        via2_at [expr {$xs - 0.5}] $rail_p
        via2_at [expr {$xs + 0.5}] $rail_p
    }
    foreach xs [list [expr {$x_vss_w + 1.0}] [expr {$x_vss_e + 1.0}]] {
        via2_at [expr {$xs - 0.5}] $rail_n
        via2_at [expr {$xs + 0.5}] $rail_n
    }
}

set sense 1
set base 0.0
foreach {name xs} [list VDD $x_vdd_w VSS $x_vss_w VSS $x_vss_e VDD $x_vdd_e] {
    crect metal3 $xs 0.0 [expr {$xs + $strap}] $top
}
box values [iu $x_vdd_w] [iu [expr {$top - 1.0}]] [iu [expr {$x_vdd_w + $strap}]] [iu $top]
label VDD center metal3
port make 9
box values [iu $x_vss_w] [iu [expr {$top - 1.0}]] [iu [expr {$x_vss_w + $strap}]] [iu $top]
label VSS center metal3
port make 10

select top cell
drc check
drc catchup
puts "cs_clkdrv: [drc list count total] DRC errors"
if {[drc list count total] > 0} {
    puts [drc listall why]
}

file mkdir build/layout
gds write build/layout/cs_clkdrv.gds
lef write build/layout/cs_clkdrv.lef
quit -noprompt
