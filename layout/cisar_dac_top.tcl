# cisar_dac top level

# place an instance with its origin at x y (um), h mirrors it about its y axis
proc place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
}

# port on a rectangle drawn in the top cell over a lower pin or wire
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
}

# metal3 wire of 0.3 um
proc vwire3 {x y1 y2} {
    rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# via1 and via2 stacked, metal1 to metal3
proc via13 {x y} {
    via1 $x $y
    via2 $x $y
}

# via1 to via3 stacked, metal1 to metal4
proc via14 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# metal1 to locali contact on a kit cell pin
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# channel tracks below the cells, slice frame
# Every cell output and every steering output meets its net on its own
# metal2 track, and every vertical is metal3, so no two nets cross on one
# layer and every slice of a set carries the same wire.
array set track {gt -6.2 gd -7.0 rst -7.8 rst_b -8.6 vb -9.4 pk -10.2}
set tap_rail -5.4
set top_rail 7.0
set out_y 7.8

# one cell over its steering copy, with the wires between them
# The cell's outputs leave downwards: gt and gd in metal1 to a via column
# clear of the t and td wires, pk in metal2 left past the rst via, rst_b
# in metal1 right past the park switch. out rises in metal2 between the two
# C_ic plates of a mirrored pair to the node bus above the cells.
proc slice {kind} {
    global track tap_rail top_rail out_y
    set up [expr {$kind eq "up"}]
    set name cisar_dac_slice_$kind
    load $name -quiet
    place cisar_cell_$kind 0 0
    if {$up} {
        set sx 4.3
        set sy -12.2
        set rises [dict create gt 3.665 gd 6.295 rst 10.085 rst_b 11.555]
        set cpy 0.275
        set bottom_rail -7.1
    } else {
        set sx 2.5
        set sy -12.5
        set rises [dict create gt 9.505 gd 10.975 rst 13.025]
        set cpy 0.42
        set bottom_rail -8.19
    }
    place cisar_steer_$kind $sx $sy

    # out up to the node bus
    via1 0.145 0.21
    vwire m2 0.145 0.21 $out_y
    via2 0.145 $out_y
    via3 0.145 $out_y

    # cell outputs down to their tracks
    set rst_x [expr {$up ? 6.4 : 6.825}]
    set drops [dict create gt 0.9 vb 2.75 gd 3.55 pk 5.635 rst $rst_x]
    hwire m1 -0.475 0.9 1.865
    via13 0.9 -0.475
    hwire m1 -0.475 2.445 3.55
    via13 3.55 -0.475
    via2 2.75 0.77
    via13 5.635 -2.8
    rect m1 5.23 -4.54 6.04 -4.16
    if {$up} {
        hwire m1 -4.35 5.925 6.4
        via13 6.4 -4.35
    } else {
        via2 6.825 -4.35
    }
    dict for {net x} $drops {
        set from [dict get {gt -0.475 vb 0.77 gd -0.475 pk -2.8 rst -4.35} $net]
        vwire3 $x $from $track($net)
        via2 $x $track($net)
    }
    if {$up} {
        hwire m1 0.77 5.925 7.1
        via13 7.1 0.77
        vwire3 7.1 0.77 $track(rst_b)
        via2 7.1 $track(rst_b)
        dict set drops rst_b 7.1
    }

    # dmy down to the tap rail, past the gd via in metal2
    via1 4.165 0.21
    hwire m2 0.21 4.165 4.4
    via2 4.4 0.21
    vwire3 4.4 0.21 $tap_rail
    via13 4.4 $tap_rail

    # steering outputs up to the same tracks
    dict for {net offset} $rises {
        set x [expr {$sx + $offset}]
        vwire3 $x [expr {$sy + $cpy}] $track($net)
        via2 $x $track($net)
        hwire m2 $track($net) [dict get $drops $net] $x
    }

    # rails of the cell: the C_ic rail up, the tap down
    vwire m1 3.8 2.6 $top_rail
    hwire m1 -3.79 7.2 7.8
    vwire m1 7.8 -3.79 $tap_rail

    # strobe and select inputs out to the left of the steering copy
    set inj_y [expr {$sy + $bottom_rail - 0.9}]
    set sel_y [expr {$inj_y - 0.8}]
    hwire m2 [expr {$sy - 1.0}] [expr {$sx - 0.9}] [expr {$sx + 0.435}]
    via2 [expr {$sx - 0.9}] [expr {$sy - 1.0}]
    vwire3 [expr {$sx - 0.9}] [expr {$sy - 1.0}] $inj_y
    via2 [expr {$sx - 0.9}] $inj_y
    hwire m2 [expr {$sy - 3.4}] [expr {$sx - 1.7}] [expr {$sx + 2.485}]
    via2 [expr {$sx - 1.7}] [expr {$sy - 3.4}]
    vwire3 [expr {$sx - 1.7}] [expr {$sy - 3.4}] $sel_y
    via2 [expr {$sx - 1.7}] $sel_y
    save $name
    return [list $sy $bottom_rail $inj_y $sel_y $sx]
}

# spines: one metal3 column per shared net left of the sets
# vdd, vss, vbp, vpku and vpkd continue the park's own pin columns.
array set spine {vdd -2.0 vss -2.8 vbn -3.6 vpc -4.4 vbp -5.2 vcm -6.0 pre_fine -6.8 pre_fine_b -7.6 vpku -9.2 vpkd -12.4}
set park_y -35.0
set spine_low [expr {$park_y + 1.2}]
set spine_top 126.0

# join a horizontal wire to its spine
proc to_spine {net layer y x} {
    global spine
    set sx $spine($net)
    if {$layer eq "m1"} {
        hwire m1 $y $sx $x
        via13 $sx $y
    } else {
        hwire m2 $y $sx $x
        via2 $sx $y
    }
}

# one set of eight cells with its precharge, C_inj, trim and strobe
# Cells stand in mirrored pairs that share their output diffusion, which
# halves the output junction on the floating node, and the pairs are 35.5 um
# apart so that the steering copies of neighbouring pairs keep their n-wells
# 1.27 um apart.
proc set_row {name kind y0 bias park pre inj_size groups} {
    global track tap_rail top_rail out_y spine
    set up [expr {$kind eq "up"}]
    lassign [slice_info $kind] sy bottom_rail inj_y sel_y sx
    set pitch 35.5
    set x0 17.6
    load cisar_dac
    set left [expr {$x0 - 17.3}]
    set right [expr {$x0 + 3 * $pitch + 17.3}]

    # slices, cell 2k mirrored left of cell 2k+1
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        place cisar_dac_slice_$kind [expr {$x + 0.29}] $y0 h
        place cisar_dac_slice_$kind $x $y0
    }

    # group tracks: each select group joined across its slices
    # groups lists the cells of each group, left to right
    set nets [expr {$up ? {gt gd rst rst_b} : {gt gd rst}}]
    set drop [dict create gt 0.9 gd 3.55 rst [expr {$up ? 6.4 : 6.825}] rst_b 7.1]
    set rise [dict create gt 3.665 gd 6.295 rst 10.085 rst_b 11.555]
    if {!$up} { set rise [dict create gt 9.505 gd 10.975 rst 13.025] }
    set g 0
    foreach cells $groups {
        set first [lindex $cells 0]
        set last [lindex $cells end]
        foreach net $nets {
            set xs {}
            foreach c $cells {
                set axis [expr {$x0 + ($c / 2) * $pitch}]
                if {$c % 2} {
                    lappend xs [expr {$axis + [dict get $drop $net]}] [expr {$axis + $sx + [dict get $rise $net]}]
                } else {
                    lappend xs [expr {$axis + 0.29 - [dict get $drop $net]}] [expr {$axis + 0.29 - $sx - [dict get $rise $net]}]
                }
            }
            set xs [lsort -real $xs]
            hwire m2 [expr {$y0 + $track($net)}] [lindex $xs 0] [lindex $xs end]
        }

        # select line of the group
        set xs {}
        foreach c $cells {
            set axis [expr {$x0 + ($c / 2) * $pitch}]
            if {$c % 2} {
                lappend xs [expr {$axis + $sx - 1.7}]
            } else {
                lappend xs [expr {$axis + 0.29 - $sx + 1.7}]
            }
        }
        set xs [lsort -real $xs]
        set ys [expr {$y0 + $sel_y}]
        hwire m2 $ys [lindex $xs 0] [lindex $xs end]
        tag sel_${name}_$g m2 [expr {[lindex $xs 0] - 0.15}] [expr {$ys - 0.16}] [expr {[lindex $xs 0] + 0.15}] [expr {$ys + 0.16}]
        incr g
    }

    # rails and buses out to the spines
    set cell_rail [expr {$up ? "vdd" : "vss"}]
    set tap_net [expr {$up ? "vss" : "vdd"}]
    hwire m1 [expr {$y0 + $top_rail}] $left $right
    to_spine $cell_rail m1 [expr {$y0 + $top_rail}] $left
    hwire m1 [expr {$y0 + $tap_rail}] $left $right
    to_spine $tap_net m1 [expr {$y0 + $tap_rail}] $left
    set steer_vdd [expr {$y0 + $sy + ($up ? 1.15 : 1.44)}]
    hwire m1 $steer_vdd $left $right
    to_spine vdd m1 $steer_vdd $left
    set steer_vss [expr {$y0 + $sy + $bottom_rail}]
    hwire m1 $steer_vss $left $right
    to_spine vss m1 $steer_vss $left
    hwire m2 [expr {$y0 + $track(vb)}] $left $right
    to_spine $bias m2 [expr {$y0 + $track(vb)}] $left
    hwire m2 [expr {$y0 + $track(pk)}] $left $right
    to_spine $park m2 [expr {$y0 + $track(pk)}] $left

    # node bus over the cells, from the trim capacitor to the array side
    set ny [expr {$y0 + $out_y}]
    rect m4 -15.0 [expr {$ny - 0.3}] [expr {$right + 2.0}] [expr {$ny + 0.3}]

    # strobe: a local inverter pair left of the spines, onto the strobe line
    set iy [expr {$y0 + $inj_y - 6.0}]
    set ix -21.0
    place sky130_fd_sc_hd__tapvpwrvgnd_1 $ix $iy
    place sky130_fd_sc_hd__inv_2 [expr {$ix + 0.46}] $iy
    place sky130_fd_sc_hd__inv_2 [expr {$ix + 1.84}] $iy
    mcon [expr {$ix + 0.46 + 0.69}] [expr {$iy + 1.19}]
    mcon [expr {$ix + 1.84 + 0.23}] [expr {$iy + 1.19}]
    hwire m1 [expr {$iy + 1.19}] [expr {$ix + 1.15}] [expr {$ix + 2.07}]
    mcon [expr {$ix + 0.46 + 0.23}] [expr {$iy + 1.19}]
    tag inj_$name m1 [expr {$ix + 0.55}] [expr {$iy + 1.05}] [expr {$ix + 0.83}] [expr {$iy + 1.33}]
    mcon [expr {$ix + 1.84 + 0.69}] [expr {$iy + 1.19}]
    via1 [expr {$ix + 2.53}] [expr {$iy + 1.19}]
    vwire m2 [expr {$ix + 2.53}] [expr {$iy + 1.19}] [expr {$y0 + $inj_y}]
    hwire m2 [expr {$y0 + $inj_y}] [expr {$ix + 2.53}] $right
    to_spine vdd m1 [expr {$iy + 2.72}] [expr {$ix + 0.2}]
    to_spine vss m1 $iy [expr {$ix + 0.2}]

    # precharge T-switch above the node bus
    set tx 18.0
    set ty [expr {$ny + 5.7}]
    place cisar_tswitch $tx $ty
    vwire m1 [expr {$tx + 1.655}] [expr {$ty - 0.5}] [expr {$ty - 2.9}]
    via14 [expr {$tx + 1.655}] [expr {$ty - 2.9}]
    rect m4 [expr {$tx + 1.355}] [expr {$ny - 0.3}] [expr {$tx + 1.955}] [expr {$ty - 2.6}]
    via1 [expr {$tx + 0.145}] [expr {$ty - 1.3}]
    via1 [expr {$tx + 3.125}] [expr {$ty - 1.3}]
    hwire m2 [expr {$ty - 1.3}] [expr {$tx + 3.125}] [expr {$tx + 0.145}]
    to_spine [expr {$up ? "vpc" : "vdd"}] m2 [expr {$ty - 1.3}] [expr {$tx + 0.145}]
    vwire m1 [expr {$tx + 3.81}] [expr {$ty + 0.21}] [expr {$ty + 2.6}]
    via1 [expr {$tx + 3.81}] [expr {$ty + 2.6}]
    to_spine vdd m2 [expr {$ty + 2.6}] [expr {$tx + 3.81}]
    vwire m1 [expr {$tx + 3.81}] [expr {$ty - 1.79}] [expr {$ty - 3.6}]
    via1 [expr {$tx + 3.81}] [expr {$ty - 3.6}]
    to_spine vss m2 [expr {$ty - 3.6}] [expr {$tx + 3.81}]
    via2 [expr {$tx - 0.8}] [expr {$ty + 0.5}]
    set en_y [expr {$ty + 0.5}]
    set enb_y [expr {$ty + 1.4}]
    if {$pre eq "puc"} {
        hwire m2 $en_y -13.2 [expr {$tx - 0.8}]
        via2 -13.2 $en_y
        hwire m2 $enb_y -9.0 [expr {$tx + 0.435}]
        tag pre_puc_b m2 -9.0 [expr {$enb_y - 0.16}] -8.5 [expr {$enb_y + 0.16}]
    } else {
        to_spine pre_fine m2 $en_y [expr {$tx - 0.8}]
        to_spine pre_fine_b m2 $enb_y [expr {$tx + 0.435}]
    }

    # C_inj above the node bus, top plate down to it, bottom plate to vss
    set cx 1.0
    set cy [expr {$ny + 3.0}]
    mim_plate $cx $cy $inj_size
    set mid [expr {$cx + $inj_size / 2.0}]
    rect m4 [expr {$mid - 0.3}] [expr {$ny - 0.3}] [expr {$mid + 0.3}] [expr {$cy + 0.4}]
    set vy [expr {$cy + 0.1}]
    rect m3 [expr {$cx - 0.7}] [expr {$vy - 0.25}] $cx [expr {$vy + 0.25}]
    via2 [expr {$cx - 0.45}] $vy
    to_spine vss m2 $vy [expr {$cx - 0.45}]

    return [list $ny $iy]
}

# slice geometry, once per kind
proc slice_info {kind} {
    global slice_geometry
    return $slice_geometry($kind)
}

set slice_geometry(up) [slice up]
set slice_geometry(dn) [slice dn]

load cisar_dac -quiet

# sets: PDF at the bottom, then PUF, then PUC
# Rows are 50 um apart so that each trim capacitor (48.6 um tall) stands
# beside its own row.
lassign [set_row pdf dn 0.0 vbn vpkd fine 14.5 {0 1 {2 3} {4 5 6 7}}] pdf_y pdf_iy
lassign [set_row puf up 50.0 vbp vpku fine 14.4 {0 1 {2 3} {4 5 6 7}}] puf_y puf_iy
lassign [set_row puc up 100.0 vbp vpku puc 6.0 {0 1 {2 3} {4 5 6 7}}] puc_y puc_iy

# trim capacitors left of the spines, top pin on the node bus
set tx -57.5
place cisar_calcap_dn $tx [expr {$pdf_y - 6.15}]
foreach {name y} [list puf $puf_y puc $puc_y] {
    place cisar_calcap $tx [expr {$y - 8.65}]
}
set end [expr {$tx + 42.82}]
to_spine vss m1 [expr {$pdf_y - 6.15 - 0.6}] $end
to_spine vdd m1 [expr {$pdf_y - 6.15 + 4.6}] $end
foreach {name y} [list puf $puf_y puc $puc_y] {
    set base [expr {$y - 8.65}]
    to_spine vss m1 [expr {$base - 0.6}] $end
    to_spine vcm m2 [expr {$base + 2.0}] $end
    to_spine vdd m1 [expr {$base + 6.8}] $end
    if {$name eq "puc"} {
        hwire m2 [expr {$base + 6.2}] $end -13.2
        via2 -13.2 [expr {$base + 6.2}]
        vwire3 -13.2 [expr {$base + 6.2}] [expr {$puc_y + 6.2}]
        tag pre_puc m3 -13.35 [expr {$base + 6.2}] -13.05 [expr {$base + 7.0}]
    } else {
        to_spine pre_fine m2 [expr {$base + 6.2}] $end
    }
}

# trim bits named on the trim capacitors' own pins
foreach {name base kind} [list puc [expr {$puc_y - 8.65}] up puf [expr {$puf_y - 8.65}] up pdf [expr {$pdf_y - 6.15}] dn] {
    for {set bit 0} {$bit < 7} {incr bit} {
        if {$kind eq "up"} {
            set x [expr {$tx + $bit * 6.22 + 0.86}]
            tag cal_${name}_$bit m1 $x [expr {$base + 0.61}] [expr {$x + 0.3}] [expr {$base + 0.93}]
        } else {
            set x [expr {$tx + $bit * 6.22 + 2.96}]
            tag cal_${name}_$bit m1 $x [expr {$base + 1.2}] [expr {$x + 0.23}] [expr {$base + 1.6}]
        }
    }
}

# park below the sets, its pin columns continued as spines
place cisar_park 0 $park_y
foreach {net x} [array get spine] {
    set low [expr {$net in {vdd vss vbp vpku vpkd} ? $spine_low : $spine_low + 0.8}]
    vwire3 $x $low $spine_top
}
foreach net {vdd vss vbn vbp vpc vcm pre_fine pre_fine_b} {
    set x $spine($net)
    pin $net m3 [expr {$x - 0.15}] [expr {$spine_top - 1.0}] [expr {$x + 0.15}] $spine_top
}

# array at the right, mirrored so that its node columns face the sets
set ax 207.0
set ay 30.0
place cisar_capdac $ax $ay h
set right [expr {17.6 + 3 * 35.5 + 17.3 + 2.0}]

# node lines to the array's columns
rect m4 [expr {$ax - 62.3}] [expr {$pdf_y - 0.3}] [expr {$ax - 61.7}] [expr {$ay + 16.85}]
rect m4 $right [expr {$pdf_y - 0.3}] [expr {$ax - 61.7}] [expr {$pdf_y + 0.3}]
via3 [expr {$ax - 61.9}] [expr {$ay + 16.55}]
rect m3 [expr {$ax - 62.2}] [expr {$ay + 16.3}] [expr {$ax - 58.4}] [expr {$ay + 16.8}]
rect m4 $right [expr {$puf_y - 0.3}] [expr {$ax - 60.7}] [expr {$puf_y + 0.3}]
rect m4 [expr {$ax - 61.3}] [expr {$ay + 18.65}] [expr {$ax - 60.7}] [expr {$puf_y + 0.3}]
rect m4 [expr {$ax - 61.3}] [expr {$ay + 18.65}] [expr {$ax - 55.1}] [expr {$ay + 19.25}]
via3 [expr {$ax - 55.4}] [expr {$ay + 18.95}]
rect m4 $right [expr {$puc_y - 0.3}] [expr {$ax - 59.7}] [expr {$puc_y + 0.3}]
rect m4 [expr {$ax - 60.3}] [expr {$ay + 26.9}] [expr {$ax - 59.7}] [expr {$puc_y + 0.3}]
via3 [expr {$ax - 60.0}] [expr {$ay + 27.2}]
rect m3 [expr {$ax - 60.3}] [expr {$ay + 26.95}] [expr {$ax - 57.4}] [expr {$ay + 27.45}]

# hold capacitor: four units below the array, top plates to pix
set hx [expr {$ax - 55.0}]
set hy -1.0
foreach {i j} {0 0 1 0 0 1 1 1} {
    mim_plate [expr {$hx + $i * 13.5}] [expr {$hy + $j * 13.5}] 11.1
    set mid [expr {$hx + $i * 13.5 + 5.55}]
    rect m4 [expr {$mid - 0.625}] [expr {$hy + $j * 13.5 + 0.3}] [expr {$mid + 0.625}] [expr {$hy + 27.6}]
}
rect m4 [expr {$hx + 4.9}] [expr {$hy + 26.9}] [expr {$hx + 20.3}] [expr {$hy + 27.6}]
rect m3 $hx $hy [expr {$hx + 24.8}] [expr {$hy + 24.8}]
vwire3 [expr {$ax - 56.4}] [expr {$hy + 27.2}] [expr {$ay + 8.3}]
via3 [expr {$ax - 56.4}] [expr {$hy + 27.2}]
rect m4 [expr {$ax - 56.7}] [expr {$hy + 26.9}] [expr {$hx + 5.0}] [expr {$hy + 27.6}]
pin pix m3 [expr {$ax - 56.55}] [expr {$ay + 9.0}] [expr {$ax - 56.25}] [expr {$ay + 10.0}]

# vss of the hold plates and the array's dummies from the PDF cell rail
rect m1 [expr {$right - 2.0}] [expr {7.0 - 0.16}] [expr {$hx - 0.3}] [expr {7.0 + 0.16}]
rect m3 [expr {$hx - 0.7}] 6.75 $hx 7.25
via13 [expr {$hx - 0.45}] 7.0
rect m3 [expr {$ax - 50.3}] [expr {$hy + 24.0}] [expr {$ax - 49.7}] [expr {$ay - 1.0}]

# vs named on the array's own column
tag vs m4 [expr {$ax - 6.2}] [expr {$ay + 20.0}] [expr {$ax - 5.6}] [expr {$ay + 21.0}]
save cisar_dac
