# cisar_dac layout

# start from an empty folder, since load reads any .mag left there
file delete -force build/layout
file mkdir build/layout
cd build/layout

# paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# label a port on a metal rectangle
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# via2 with its metal landings, centred on x y
proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# via3 with its metal landings, centred on x y
proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# one MIM unit, capm lower left at x y
# The top plate is reached through a strip of mimcc down its middle. Metal4
# over the rest of capm would add about 1 fF per unit of extracted
# top-to-bottom capacitance that capm screens in silicon.
proc mim_plate {x y size} {
    set mid [expr {$x + $size / 2.0}]
    set half [expr {min(0.525, $size / 2.0 - 0.4)}]
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $size + 0.2}] [expr {$y + $size + 0.2}]
    rect mimcc [expr {$mid - $half}] [expr {$y + 0.4}] [expr {$mid + $half}] [expr {$y + $size - 0.4}]
    rect m4 [expr {$mid - $half - 0.1}] [expr {$y + 0.3}] [expr {$mid + $half + 0.1}] [expr {$y + $size - 0.3}]
}

# via1 with its metal landings, centred on x y
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# contact from a diffusion or poly to metal1, centred on x y
proc contact {cut x y {h 0.17}} {
    set half [expr {$h / 2.0}]
    rect $cut [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect locali [expr {$x - 0.085}] [expr {$y - $half - 0.08}] [expr {$x + 0.085}] [expr {$y + $half + 0.08}]
    rect viali [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect m1 [expr {$x - 0.115}] [expr {$y - $half - 0.1}] [expr {$x + 0.115}] [expr {$y + $half + 0.1}]
}

# metal1 wire of 0.23 um, from x y1 to y2 or from x1 to x2 at y
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}
proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.16}] [expr {max($x1, $x2)}] [expr {$y + 0.16}]
}

# transistors in one diffusion, gate lengths in gates, bottom at y
# Ends are end um (0.36 by default) and shared regions 0.43 um, so that every
# contact keeps 0.13 um from its gates. A longer end moves its contact away
# from the gate, to clear a gate contact beside a metal1 line. Gate contacts
# sit 0.35 um past the diffusion on the side given by each gate's entry in
# dirs (1 above, -1 below). Returns the x of each source or drain contact
# followed by the x of each gate.
proc row {x y w diff cut channels gates dirs {end 0.36}} {
    set cy [expr {$y + $w / 2.0}]
    set ends [list [expr {$x + 0.145}]]
    set mids {}
    set at [expr {$x + $end}]
    set first 1
    foreach l $gates channel $channels dir $dirs {
        if {!$first} {
            lappend ends [expr {$at + 0.215}]
            set at [expr {$at + 0.43}]
        }
        set first 0
        set gy [expr {$dir > 0 ? $y + $w + 0.35 : $y - 0.35}]
        rect $channel $at $y [expr {$at + $l}] [expr {$y + $w}]
        if {$dir > 0} {
            rect poly $at [expr {$y - 0.13}] [expr {$at + $l}] $y
            rect poly $at [expr {$y + $w}] [expr {$at + $l}] $gy
        } else {
            rect poly $at $gy [expr {$at + $l}] $y
            rect poly $at [expr {$y + $w}] [expr {$at + $l}] [expr {$y + $w + 0.13}]
        }
        set gx [expr {$at + $l / 2.0}]
        set half [expr {max($l / 2.0, 0.165)}]
        rect poly [expr {$gx - $half}] [expr {$gy - 0.165}] [expr {$gx + $half}] [expr {$gy + 0.165}]
        contact pc $gx $gy
        lappend mids $gx
        set at [expr {$at + $l}]
    }
    lappend ends [expr {$at + $end - 0.145}]
    set at [expr {$at + $end}]
    rect $diff $x $y [expr {$x + $end}] [expr {$y + $w}]
    set left [expr {$x + $end}]
    foreach gx $mids l $gates {
        set left [expr {$gx + $l / 2.0}]
        set span [expr {$gx == [lindex $mids end] ? $end : 0.43}]
        rect $diff $left $y [expr {$left + $span}] [expr {$y + $w}]
    }
    set h [expr {max(0.17, $w - 0.3)}]
    foreach ex $ends { contact $cut $ex $cy $h }
    return [concat $ends $mids]
}

# charge-injection cell, up (pmos) or dn (nmos)
# The output path (out, vb, t, gt, ic, gd, td, vb, dmy) is one diffusion with
# the gate contacts of gt and gd below it, so that ic leaves straight up
# through the reset switch to C_ic above them. The park switch (t, rst, pk,
# td) stands at the right, in the up cell a transmission gate with its pmos
# half over its nmos half, so that t, pk and td are straight metal1 lines.
proc charge_cell {kind} {
    set up [expr {$kind eq "up"}]
    set name cisar_cell_$kind
    load $name -quiet
    set yn -4.0
    set cy 0.21
    set cyn [expr {$yn + 0.21}]
    if {$up} {
        lassign {pdiff pdc pfet pfethvt 0.5 nsubdiff nsc vdd rst_b 1.85} diff cut fet reset_fet reset_l tap tapcut rail reset_gate cic
        set park_fet nfetlvt
    } else {
        lassign {ndiff ndc nfet nfet 0.15 psubdiff psc vss rst 2.0} diff cut fet reset_fet reset_l tap tapcut rail reset_gate cic
        set park_fet nfet
    }

    # output path
    set path [row 0 0 0.42 $diff $cut [lrepeat 4 $fet] {1.0 0.15 0.15 1.0} {1 -1 -1 1}]
    lassign $path out t ic td dmy vb1 gt gd vb2

    # reset switch above the ic contact: ic, reset gate, rail
    set reset [row [expr {$ic - 0.145}] 1.4 0.42 $diff $cut [list $reset_fet] [list $reset_l] {1}]
    lassign $reset ric rrail rrb

    # park switch: t, rst, pk, rst, td, with the pmos half of the up cell
    if {$up} {
        set park [row 4.91 0 0.42 pdiff pdc {pfet pfet} {0.15 0.15} {1 1}]
        lassign $park pt ppk ptd prb1 prb2
    }
    set parkn [row 4.91 $yn 0.42 ndiff ndc [list $park_fet $park_fet] {0.15 0.15} {-1 -1}]
    lassign $parkn nt npk ntd nr1 nr2
    if {!$up} { lassign [list $nt $npk $ntd] pt ppk ptd }

    # well and taps
    if {$up} {
        rect nwell -0.25 -0.25 6.61 2.07
        rect psubdiff 7.0 $yn 7.4 [expr {$yn + 0.42}]
        contact psc 7.2 $cyn
        pin vss m1 7.085 [expr {$cyn - 0.185}] 7.315 [expr {$cyn + 0.185}]
    } else {
        # vdd only passes through this cell
        pin vdd m1 7.0 [expr {$cyn - 0.185}] 7.4 [expr {$cyn + 0.185}]
    }
    rect $tap 3.6 1.4 4.0 1.82
    contact $tapcut 3.8 1.61

    # ic: output path, reset switch and the top of C_ic
    vwire m1 $ic $cy 1.61
    via1 $ic 1.61
    set xs [expr {$ic - 0.255}]
    hwire m2 1.61 $xs $ic
    via2 $xs 1.61
    via3 $xs 1.61
    rect m4 [expr {$xs - 0.3}] 1.31 [expr {$xs + 0.3}] 4.5
    rect m4 [expr {$xs - 0.3}] 3.0 [expr {$ic + 0.3}] 4.5

    # C_ic, bottom plate on the rail with the reset switch's source and the tap
    mim_plate [expr {$ic - 0.925}] 4.0 $cic
    hwire m1 1.61 $rrail 3.8
    vwire m1 3.8 1.61 3.0
    via1 3.8 3.0
    via2 3.8 3.0
    rect m3 3.55 3.0 4.05 4.1
    rect m3 3.0 3.8 4.05 4.1
    pin $rail m1 3.685 2.2 3.915 2.6

    # t, pk and td straight down to the nmos half
    foreach x [list $pt $ppk $ptd] { vwire m1 $x $cy $cyn }
    pin pk m1 [expr {$ppk - 0.115}] [expr {$cyn + 0.2}] [expr {$ppk + 0.115}] [expr {$cy - 0.2}]

    # t and td of the output path across to the park switch
    via1 $t $cy
    vwire m2 $t $cy -1.0
    via1 $t -1.0
    hwire m1 -1.0 $t $pt
    via1 $td $cy
    vwire m2 $td $cy -1.7
    hwire m2 -1.7 $td $ptd
    via1 $ptd -1.7

    # out, dmy, gt and gd pins
    foreach x [list $out $dmy] pinname {out dmy} {
        vwire m1 $x $cy -0.5
        pin $pinname m1 [expr {$x - 0.115}] -0.5 [expr {$x + 0.115}] 0.0
    }
    foreach x [list $gt $gd] pinname {gt gd} {
        vwire m1 $x -0.35 -0.6
        pin $pinname m1 [expr {$x - 0.115}] -0.6 [expr {$x + 0.115}] -0.35
    }

    # vb joined in metal2 over the output path
    set gy 0.77
    via1 $vb1 $gy
    via1 $vb2 $gy
    hwire m2 $gy $vb1 $vb2
    pin vb m2 [expr {$vb1 - 0.16}] [expr {$gy - 0.16}] [expr {$vb1 + 0.16}] [expr {$gy + 0.16}]

    # park gates below the nmos half, and the reset switch's gate
    set gyn [expr {$yn - 0.35}]
    hwire m1 $gyn $nr1 $nr2
    pin rst m1 $nr1 [expr {$gyn - 0.16}] $nr2 [expr {$gyn + 0.16}]
    if {$up} {
        hwire m1 $gy $prb1 $prb2
        via1 $prb1 $gy
        vwire m2 $prb1 $gy 2.17
        hwire m2 2.17 $prb1 $rrb
        pin rst_b m1 $prb1 [expr {$gy - 0.16}] $prb2 [expr {$gy + 0.16}]
    } else {
        set xr [expr {$nr2 + 0.9}]
        hwire m1 $gyn $nr2 $xr
        via1 $xr $gyn
        vwire m2 $xr $gyn 2.17
        hwire m2 2.17 $xr $rrb
    }
    via1 $rrb 2.17
    save $name
}

# steering and reset gates of one select group, up or dn
# Each gate is a pmos strip over an nmos strip with the same inputs at the
# same x. Inputs run on metal2 tracks between the strips and reach each gate
# column in metal1; outputs rise to metal3 at their contacts and drop onto
# their track, or join pmos to nmos straight down where they line up.
proc steer {kind} {
    set cell cisar_steer_$kind
    load $cell -quiet
    if {$kind eq "up"} {
        set tracks {inj inj_b inj_d sel sel_b rst}
        set gates {
            {0.42 {inj inj_b} {inj_b vdd inj_d} {inj_b vss inj_d}}
            {0.42 {sel} {vdd sel_b} {vss sel_b}}
            {0.55 {inj inj_d sel} {gt vdd gt vdd} {gt na0 nb0 vss}}
            {0.55 {inj inj_d sel_b} {gd vdd gd vdd} {gd na1 nb1 vss}}
            {0.55 {inj inj_d} {vdd no rst} {vss rst vss}}
            {0.55 {rst} {vdd rst_b} {vss rst_b}}
        }
    } else {
        set tracks {inj inj_b inj_d sel sel_b gt_b gd_b}
        set gates {
            {0.42 {inj inj_b} {inj_b vdd inj_d} {inj_b vss inj_d}}
            {0.42 {sel} {vdd sel_b} {vss sel_b}}
            {0.42 {inj inj_d sel} {gt_b vdd gt_b vdd} {gt_b na0 nb0 vss}}
            {0.42 {inj inj_d sel_b} {gd_b vdd gd_b vdd} {gd_b na1 nb1 vss}}
            {0.84 {gt_b} {vdd gt} {vss gt}}
            {0.84 {gd_b} {vdd gd} {vss gd}}
            {0.84 {inj inj_d} {vdd no rst} {vss rst vss}}
        }
    }
    set series {na0 nb0 na1 nb1 no}
    set count [llength $tracks]
    set ntop [expr {-1.15 - 0.8 * $count}]
    set wmax [tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 0}]]
    set vdd_y [expr {$wmax + 0.6}]
    set vss_y [expr {$ntop - $wmax - 0.6}]
    set k 0
    foreach track $tracks { dict set ty $track [expr {-1.0 - 0.8 * $k}] ; incr k }
    set x 0
    set taps {}

    foreach gate $gates {
        lassign $gate w inputs pnets nnets
        set n [llength $inputs]
        set yn [expr {$ntop - $w}]
        set ptypes [lrepeat $n pfet]
        set ntypes [lrepeat $n nfet]
        set lengths [lrepeat $n 0.15]
        set pxs [row $x 0 $w pdiff pdc $ptypes $lengths [lrepeat $n -1]]
        set nxs [row $x $yn $w ndiff ndc $ntypes $lengths [lrepeat $n 1]]
        set cxs [lrange $pxs 0 $n]
        set gxs [lrange $pxs [expr {$n + 1}] end]

        # gate columns, each onto its input track
        foreach gx $gxs name $inputs {
            vwire m1 $gx -0.35 [expr {$ntop + 0.35}]
            via1 $gx [dict get $ty $name]
            dict lappend taps $name $gx
        }

        # contacts: rails, and outputs up to metal3
        set cpy [expr {$w / 2.0}]
        set cny [expr {$yn + $w / 2.0}]
        set pfirst [dict create]
        foreach cx $cxs pn $pnets nn $nnets {
            if {$pn eq "vdd"} {
                vwire m1 $cx $cpy $vdd_y
            } elseif {$pn ni $series} {
                via1 $cx $cpy
                via2 $cx $cpy
                if {[dict exists $pfirst $pn]} {
                    hwire m2 $cpy [dict get $pfirst $pn] $cx
                } else {
                    dict set pfirst $pn $cx
                }
            }
            if {$nn eq "vss"} {
                vwire m1 $cx $cny $vss_y
            } elseif {$nn ni $series} {
                via1 $cx $cny
                via2 $cx $cny
            }
        }

        # outputs: pmos and nmos contacts of a net joined in metal3, and
        # dropped onto the net's track from the pmos side
        foreach name [lsort -unique [concat $pnets $nnets]] {
            if {$name in [concat $series vdd vss]} continue
            set px [expr {[dict exists $pfirst $name] ? [dict get $pfirst $name] : ""}]
            set nx [lindex $cxs [lsearch $nnets $name]]
            if {$px eq ""} continue
            if {$px == $nx} {
                rect m3 [expr {$px - 0.15}] $cny [expr {$px + 0.15}] $cpy
            } else {
                set yj [expr {[dict exists $ty $name] ? [dict get $ty $name] : $cny}]
                rect m3 [expr {$px - 0.15}] $yj [expr {$px + 0.15}] $cpy
                rect m3 [expr {$nx - 0.15}] $cny [expr {$nx + 0.15}] $yj
                rect m3 [expr {min($px, $nx) - 0.25}] [expr {$yj - 0.25}] [expr {max($px, $nx) + 0.25}] [expr {$yj + 0.25}]
            }
            if {[dict exists $ty $name]} {
                via2 $px [dict get $ty $name]
                dict lappend taps $name $px
            } else {
                pin $name m3 [expr {$px - 0.15}] [expr {$cny + 0.5}] [expr {$px + 0.15}] [expr {$cpy - 0.5}]
            }
        }
        set x [expr {[lindex $cxs end] + 0.145 + 0.6}]
    }

    # input tracks
    foreach name $tracks {
        set xs [lsort -real [dict get $taps $name]]
        hwire m2 [dict get $ty $name] [lindex $xs 0] [lindex $xs end]
    }
    foreach name [lsearch -all -inline -regexp $tracks {^(inj|sel|rst)$}] {
        set x0 [lindex [lsort -real [dict get $taps $name]] 0]
        pin $name m2 $x0 [expr {[dict get $ty $name] - 0.16}] [expr {$x0 + 0.3}] [expr {[dict get $ty $name] + 0.16}]
    }

    # wells, taps and rails
    rect nwell -0.25 -0.25 [expr {$x + 0.6}] [expr {$wmax + 0.25}]
    rect nsubdiff $x 0.05 [expr {$x + 0.42}] 0.5
    contact nsc [expr {$x + 0.21}] 0.275
    vwire m1 [expr {$x + 0.21}] 0.275 $vdd_y
    set yn [expr {$ntop - 0.45}]
    rect psubdiff $x $yn [expr {$x + 0.42}] [expr {$yn + 0.45}]
    contact psc [expr {$x + 0.21}] [expr {$yn + 0.225}]
    vwire m1 [expr {$x + 0.21}] [expr {$yn + 0.225}] $vss_y
    hwire m1 $vdd_y -0.1 [expr {$x + 0.4}]
    hwire m1 $vss_y -0.1 [expr {$x + 0.4}]
    pin vdd m1 -0.1 [expr {$vdd_y - 0.16}] 0.3 [expr {$vdd_y + 0.16}]
    pin vss m1 -0.1 [expr {$vss_y - 0.16}] 0.3 [expr {$vss_y + 0.16}]
    save $cell
}

# T-switch for a floating node
# The series pair a-x-b and the mid switch x-mid are each a pmos strip over
# an nmos strip with their contacts in line, so every source and drain is a
# straight metal1 line. Gate contacts face outwards; en and en_b cross over
# in metal2 and metal3.
proc tswitch {} {
    load cisar_tswitch -quiet
    set yn -2.0
    set cy 0.21
    set cyn [expr {$yn + 0.21}]
    lassign [row 0 0 0.42 pdiff pdc {pfet pfet} {0.15 0.5} {1 1}] pa px pb pg1 pg2
    lassign [row 0 $yn 0.42 ndiff ndc {nfet nfet} {0.15 0.5} {-1 -1}] na nx nb ng1 ng2
    lassign [row 2.4 0 0.42 pdiff pdc {pfet} {0.15} {1}] qx qmid qg
    lassign [row 2.4 $yn 0.42 ndiff ndc {nfet} {0.15} {-1}] mx mmid mg

    # sources and drains
    foreach x [list $pa $px $pb $qx $qmid] { vwire m1 $x $cy $cyn }
    via1 $px -0.8
    via1 $qx -0.8
    hwire m2 -0.8 $px $qx
    foreach x [list $pa $pb $qmid] name {a b mid} {
        pin $name m1 [expr {$x - 0.115}] -1.3 [expr {$x + 0.115}] -0.5
    }

    # en_b: series pmos gates and the mid nmos gate
    set gy 0.77
    set gyn [expr {$yn - 0.35}]
    hwire m1 $gy $pg1 $pg2
    vwire m1 $pg1 $gy 1.4
    via1 $pg1 1.4
    hwire m2 1.4 $pg1 4.4
    vwire m2 4.4 1.4 $gyn
    hwire m2 $gyn $mg 4.4
    via1 $mg $gyn
    pin en_b m2 4.24 -0.5 4.56 0.0

    # en: series nmos gates and the mid pmos gate
    hwire m1 $gyn $ng1 $ng2
    via1 $ng1 $gyn
    vwire m2 $ng1 $gyn -3.0
    hwire m2 -3.0 -0.8 $ng1
    via2 -0.8 -3.0
    rect m3 -0.95 -3.0 -0.65 2.0
    rect m3 -0.95 1.7 [expr {$qg + 0.15}] 2.0
    rect m3 [expr {$qg - 0.15}] $gy [expr {$qg + 0.15}] 2.0
    via1 $qg $gy
    via2 $qg $gy
    pin en m3 -0.95 -1.0 -0.65 -0.5

    # well and taps
    rect nwell -0.25 -0.25 4.2 0.67
    rect nsubdiff 3.6 0 4.02 0.42
    contact nsc 3.81 $cy
    pin vdd m1 3.695 [expr {$cy - 0.185}] 3.925 [expr {$cy + 0.185}]
    rect psubdiff 3.6 $yn 4.02 [expr {$yn + 0.42}]
    contact psc 3.81 $cyn
    pin vss m1 3.695 [expr {$cyn - 0.185}] 3.925 [expr {$cyn + 0.185}]
    save cisar_tswitch
}

# units of one trim bit on their plate, three across; returns the rows
proc trim_units {x base bit} {
    set units [expr {1 << $bit}]
    set cols [expr {min($units, 3)}]
    set rows [expr {($units + 2) / 3}]
    for {set u 0} {$u < $units} {incr u} {
        set ux [expr {$x + ($u % 3) * 1.84}]
        set uy [expr {$base + ($u / 3) * 1.84}]
        rect mimcap $ux $uy [expr {$ux + 1.0}] [expr {$uy + 1.0}]
        rect mimcc [expr {$ux + 0.34}] [expr {$uy + 0.34}] [expr {$ux + 0.66}] [expr {$uy + 0.66}]
    }
    rect m3 [expr {$x - 0.2}] [expr {$base - 0.2}] [expr {$x + ($cols - 1) * 1.84 + 1.2}] [expr {$base + ($rows - 1) * 1.84 + 1.2}]
    return $rows
}

# trim unit tops joined in metal4 along each row, and the top pin
# A row of units starts at the first bit that reaches it, and the rows meet
# in a spine at the right of the widest bit, to keep metal4 off the plates
# and devices that hold no unit of that row.
proc trim_tops {pitch base rows} {
    set right [expr {6 * $pitch + 4.68}]
    for {set r 0} {$r < $rows} {incr r} {
        set first 0
        while {(((1 << $first) + 2) / 3) <= $r} { incr first }
        set uy [expr {$base + $r * 1.84 + 0.5}]
        rect m4 [expr {$first * $pitch + 0.2}] [expr {$uy - 0.2}] [expr {$right + 0.9}] [expr {$uy + 0.2}]
    }
    rect m4 [expr {$right + 0.3}] [expr {$base + 0.3}] [expr {$right + 0.9}] [expr {$base + ($rows - 1) * 1.84 + 0.7}]
    pin top m4 [expr {$right + 0.3}] [expr {$base + 0.3}] [expr {$right + 0.9}] [expr {$base + 1.0}]
}

# 7-bit trim capacitor of a pull-up set
# One column per bit: the three-device switch to vss at the bottom, the
# preset switch and the inverter above it, and the bit's 1 um units above
# all of them on one bottom plate, which the bit's b net reaches in metal3.
# Columns are 6.22 um apart, so each plate keeps 1.34 um from the next
# bit's capm (capm.11).
proc calcap {} {
    load cisar_calcap -quiet
    set pitch 6.22
    set base 8.0
    set vss_y -0.6
    set pset_y 2.0
    set pre_y 6.2
    set vdd_y 6.8
    set rows_max 0
    for {set bit 0} {$bit < 7} {incr bit} {
        set x [expr {$bit * $pitch}]

        # switch to vss: b cal sa cal sb cal vss
        lassign [row $x 0 0.42 ndiff ndc {nfet nfet nfet} {1.0 1.0 1.0} {1 1 1}] sb sa1 sa2 svss g1 g2 g3
        hwire m1 0.77 $g1 $g3
        pin cal_$bit m1 $g1 0.61 [expr {$g1 + 0.3}] 0.93
        vwire m1 $svss 0.21 $vss_y
        rect psubdiff [expr {$x + 4.85}] 0 [expr {$x + 5.27}] 0.42
        contact psc [expr {$x + 5.06}] 0.21
        vwire m1 [expr {$x + 5.06}] 0.21 $vss_y

        # preset switch: b pre q cb pset
        lassign [row $x 3.0 0.42 ndiff ndc {nfet nfet} {0.5 0.15} {1 1}] rb rq rpset gpre gcb
        vwire m1 $sb 0.21 3.21
        vwire m1 $rpset 3.21 $pset_y
        via1 $rpset $pset_y
        vwire m1 $gpre 3.77 $pre_y
        via1 $gpre $pre_y

        # inverter cal to cb
        set xi [expr {$x + 2.4}]
        lassign [row $xi 3.0 0.42 ndiff ndc {nfet} {0.15} {1} 0.6] icb ivss ig
        lassign [row $xi 5.0 0.42 pdiff pdc {pfet} {0.15} {-1} 0.6] pcb pvdd pg
        vwire m1 $icb 3.21 5.21
        hwire m1 3.77 $gcb $icb
        vwire m1 $ig 0.77 4.65
        hwire m1 3.21 $ivss $svss
        vwire m1 $svss 3.21 0.21
        vwire m1 $pvdd 5.21 $vdd_y
        rect nsubdiff [expr {$x + 4.1}] 5.0 [expr {$x + 4.52}] 5.42
        contact nsc [expr {$x + 4.31}] 5.21
        vwire m1 [expr {$x + 4.31}] 5.21 $vdd_y

        # units on the bit's plate, three across
        set rows_max [expr {max($rows_max, [trim_units $x $base $bit])}]

        # b up to the plate in metal3
        via1 $sb 1.3
        via2 $sb 1.3
        rect m3 [expr {$sb - 0.15}] 1.3 [expr {$sb + 0.15}] $base
    }

    trim_tops $pitch $base $rows_max

    # buses and rails
    set left -0.3
    set end [expr {6 * $pitch + 5.5}]
    hwire m1 $vss_y $left $end
    hwire m2 $pset_y $left $end
    hwire m2 $pre_y $left $end
    hwire m1 $vdd_y $left $end
    rect nwell 2.15 4.75 [expr {6 * $pitch + 4.77}] 5.67
    pin vss m1 $left [expr {$vss_y - 0.16}] 0.2 [expr {$vss_y + 0.16}]
    pin pset m2 $left [expr {$pset_y - 0.16}] 0.2 [expr {$pset_y + 0.16}]
    pin pre m2 $left [expr {$pre_y - 0.16}] 0.2 [expr {$pre_y + 0.16}]
    pin vdd m1 $left [expr {$vdd_y - 0.16}] 0.2 [expr {$vdd_y + 0.16}]
    save cisar_calcap
}

# 7-bit trim capacitor of the pull-down set
# The same columns as the pull-up trim, with one hvt pmos to vdd per bit,
# driven by an inverter from its cal bit.
proc calcap_dn {} {
    load cisar_calcap_dn -quiet
    set pitch 6.22
    set base 5.5
    set vss_y -0.6
    set vdd_y 4.6
    set rows_max 0
    for {set bit 0} {$bit < 7} {incr bit} {
        set x [expr {$bit * $pitch}]
        set xi [expr {$x + 2.4}]

        # switch to vdd and its inverter
        lassign [row $x 3.0 0.42 pdiff pdc {pfethvt} {0.5} {-1}] sb svdd sg
        lassign [row $xi 0 0.42 ndiff ndc {nfet} {0.15} {1} 0.6] ng nvss ngate
        lassign [row $xi 3.0 0.42 pdiff pdc {pfet} {0.15} {-1} 0.6] pg pvdd pgate
        vwire m1 $ngate 0.77 2.65
        pin cal_$bit m1 [expr {$ngate - 0.115}] 1.2 [expr {$ngate + 0.115}] 1.6
        vwire m1 $ng 0.21 3.21
        hwire m1 2.65 $sg $ng
        vwire m1 $nvss 0.21 $vss_y
        vwire m1 $pvdd 3.21 $vdd_y
        vwire m1 $svdd 3.21 $vdd_y

        # taps
        rect nsubdiff [expr {$x + 4.1}] 3.0 [expr {$x + 4.52}] 3.42
        contact nsc [expr {$x + 4.31}] 3.21
        vwire m1 [expr {$x + 4.31}] 3.21 $vdd_y
        rect psubdiff [expr {$x + 4.1}] 0 [expr {$x + 4.52}] 0.42
        contact psc [expr {$x + 4.31}] 0.21
        vwire m1 [expr {$x + 4.31}] 0.21 $vss_y

        # units, and b up to their plate in metal3
        set rows_max [expr {max($rows_max, [trim_units $x $base $bit])}]
        vwire m1 $sb 3.21 3.9
        via1 $sb 3.9
        via2 $sb 3.9
        rect m3 [expr {$sb - 0.15}] 3.9 [expr {$sb + 0.15}] $base
    }
    trim_tops $pitch $base $rows_max

    # rails
    set end [expr {6 * $pitch + 5.5}]
    hwire m1 $vss_y -0.3 $end
    hwire m1 $vdd_y -0.3 $end
    rect nwell -0.25 2.75 [expr {6 * $pitch + 4.77}] 3.67
    pin vss m1 -0.3 [expr {$vss_y - 0.16}] 0.2 [expr {$vss_y + 0.16}]
    pin vdd m1 -0.3 [expr {$vdd_y - 0.16}] 0.2 [expr {$vdd_y + 0.16}]
    save cisar_calcap_dn
}

# park levels
# Every device group is one diffusion of m fingers, stacked top to bottom,
# pmos above nmos. The pmos on vdd share one nwell. Mru and Mfu sit below
# them, each in an nwell of its own tied to its source (au, vpku), because
# their bodies follow their sources. A group's gates join in metal1 above it and
# its sources and drains on two metal2 tracks below it; all three run left
# to one metal3 bus per net. The three res_high_po snakes and the two
# 22 um MIM capacitors sit below, reached the same way.
proc park {} {
    load cisar_park -quiet
    set nets {vdd vss nref pref vbp rpr au gu xu vpku gd ad xd vpkd}
    set k 0
    foreach net $nets { dict set bus $net [expr {-2.0 - 0.8 * $k}] ; incr k }
    set groups {
        {pdiff pdc pfet 0.42 1 24 vbp rpr nref}
        {pdiff pdc pfetlvt 2 4 1 pref vdd pref}
        {pdiff pdc pfetlvt 2 4 4 pref vdd vpku}
        {pdiff pdc pfetlvt 2 4 2 pref vdd gd}
        {pdiff pdc pfetlvt 2 4 3 pref vdd xd}
        {pdiff pdc pfetlvt 1 1 1 xd vdd vpkd}
        {pdiff pdc pfet 8 8 1 xu vdd vdd}
        {pdiff pdc pfetlvt 9 1 8 gu au gu au}
        {pdiff pdc pfetlvt 3.3 1.15 1 gu vpku xu vpku}
        {ndiff ndc nfetlvt 2 4 1 nref vss nref}
        {ndiff ndc nfetlvt 2 4 1 nref vss pref}
        {ndiff ndc nfetlvt 2 4 2 nref vss gu}
        {ndiff ndc nfetlvt 9 1 8 gd ad gd}
        {ndiff ndc nfetlvt 7.4 2 1 gd vpkd xd}
        {ndiff ndc nfetlvt 2 4 4 nref vss vpkd}
        {ndiff ndc nfetlvt 2 4 3 nref vss xu}
        {ndiff ndc nfetlvt 1 1 1 xu vss vpku}
        {ndiff ndc nfet 8 8 1 xd vss vss}
    }
    set y 0
    set right 0
    set pbottom 0
    set nmos_started 0
    foreach group $groups {
        lassign $group diff cut channel w l m gate source drain body
        set pmos [expr {$diff eq "pdiff"}]
        if {$body eq ""} { set body [expr {$pmos ? "vdd" : "vss"}] }
        if {!$pmos && !$nmos_started} {
            set nmos_started 1
            set y [expr {$y - 1.0}]
        }
        set y [expr {$y - $w}]
        set xs [row 0 $y $w $diff $cut [lrepeat $m $channel] [lrepeat $m $l] [lrepeat $m 1]]
        set cxs [lrange $xs 0 $m]
        set gxs [lrange $xs [expr {$m + 1}] end]
        set cy [expr {$y + $w / 2.0}]
        set gy [expr {$y + $w + 0.35}]
        set sy [expr {$y - 0.9}]
        set dy [expr {$y - 1.7}]
        set ty [expr {$y - 2.5}]
        set end [expr {[lindex $cxs end] + 0.145}]
        set right [expr {max($right, $end + 1.5)}]

        # gates
        hwire m1 $gy [dict get $bus $gate] [lindex $gxs end]
        via1 [dict get $bus $gate] $gy
        via2 [dict get $bus $gate] $gy

        # sources and drains on their tracks
        set i 0
        foreach cx $cxs {
            set net [expr {$i % 2 ? $drain : $source}]
            set track [expr {$i % 2 ? $dy : $sy}]
            vwire m1 $cx $cy $track
            via1 $cx $track
            incr i
        }
        hwire m2 $sy [dict get $bus $source] [lindex $cxs end-[expr {$m % 2}]]
        hwire m2 $dy [dict get $bus $drain] [lindex $cxs end-[expr {1 - $m % 2}]]
        via2 [dict get $bus $source] $sy
        via2 [dict get $bus $drain] $dy

        # body tap beside the group, on its own track
        set tx [expr {$end + 0.6}]
        if {$pmos} {
            rect nsubdiff $tx $y [expr {$tx + 0.42}] [expr {$y + 0.42}]
            contact nsc [expr {$tx + 0.21}] [expr {$y + 0.21}]
        } else {
            rect psubdiff $tx $y [expr {$tx + 0.42}] [expr {$y + 0.42}]
            contact psc [expr {$tx + 0.21}] [expr {$y + 0.21}]
        }

        # own nwell for a body off vdd, 2.1 um from the next well
        if {$pmos && $body ne "vdd"} {
            rect nwell -0.4 [expr {$y - 0.3}] [expr {$end + 2.0}] [expr {$y + $w + 1.0}]
        } elseif {$pmos} {
            set pbottom [expr {$y - 0.3}]
        }
        vwire m1 [expr {$tx + 0.21}] [expr {$y + 0.21}] $ty
        via1 [expr {$tx + 0.21}] $ty
        hwire m2 $ty [dict get $bus $body] [expr {$tx + 0.21}]
        via2 [dict get $bus $body] $ty
        set y [expr {$y - 3.4}]
    }
    rect nwell -0.4 $pbottom [expr {$right + 0.5}] 1.0

    # resistors and capacitors below the groups
    set ybase [expr {$y - 120.0}]
    set x 0
    set level 1.0
    foreach {name l a b} {rpr 89.7 rpr vdd ru 113.0 au vdd rd 93.1 vss ad} {
        box [format %.3fum $x] [format %.3fum $ybase] [format %.3fum $x] [format %.3fum $ybase]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r$name w 0.35 l $l nx 40 snake 1 guard 0 m 1
        foreach tx [list [expr {$x + 0.175}] [expr {$x + 32.545}]] net [list $a $b] {
            rect locali [expr {$tx - 0.175}] $ybase [expr {$tx + 0.175}] [expr {$ybase + 2.16}]
            rect viali [expr {$tx - 0.085}] [expr {$ybase + 0.3}] [expr {$tx + 0.085}] [expr {$ybase + 1.86}]
            rect m1 [expr {$tx - 0.145}] [expr {$ybase + 0.25}] [expr {$tx + 0.145}] [expr {$ybase + 1.91}]
            set ty [expr {$ybase - $level}]
            set level [expr {$level + 0.8}]
            vwire m1 $tx [expr {$ybase + 0.5}] $ty
            via1 $tx $ty
            hwire m2 $ty [dict get $bus $net] $tx
            via2 [dict get $bus $net] $ty
        }
        set x [expr {$x + 36.0}]
    }
    set ymim [expr {$ybase - 30.0}]
    foreach net {vpku vpkd} x0 {0 30} ty {23.6 25.0} {
        mim_plate $x0 $ymim 22.0
        set mid [expr {$x0 + 11.0}]
        set ty [expr {$ymim + $ty}]
        rect m4 [expr {$mid - 0.625}] [expr {$ymim + 21.7}] [expr {$mid + 0.625}] [expr {$ty + 0.4}]
        hwire m4 $ty [dict get $bus $net] [expr {$mid + 0.625}]
        via3 [dict get $bus $net] $ty
        rect m3 [expr {$mid - 0.3}] [expr {$ymim - 3.0}] [expr {$mid + 0.3}] [expr {$ymim - 0.2}]
        via2 $mid [expr {$ymim - 2.6}]
        hwire m2 [expr {$ymim - 2.6}] [dict get $bus vss] $mid
        via2 [dict get $bus vss] [expr {$ymim - 2.6}]
    }

    # buses and pins
    set low [expr {$ymim - 3.2}]
    foreach net $nets {
        set bx [dict get $bus $net]
        rect m3 [expr {$bx - 0.15}] $low [expr {$bx + 0.15}] 1.2
    }
    foreach net {vdd vss vbp vpku vpkd} {
        set bx [dict get $bus $net]
        pin $net m3 [expr {$bx - 0.15}] 0.2 [expr {$bx + 0.15}] 1.2
    }
    save cisar_park
}

# capacitor array
# Eight columns by five rows of 50 fF units, every top plate on vs. The inner
# six by three units hold C_S (S), PUC (C), PUF (F) and PDF (D), point
# symmetric about the centre; the outer ring is dummies on vss. Rows are 5 um
# apart so that each row's bottom plates reach their metal2 tracks in the
# channel below it while keeping 1.34 um from the next row's capm (capm.11).
proc capdac {} {
    load cisar_capdac -quiet
    set unit 4.85
    set px 6.8
    set py 9.85
    set pattern {
        {S C S C S C}
        {S C F D C S}
        {C S C S C S}
    }
    set net [dict create S pix C puc F puf D pdf]
    set track [dict create puf 0 pix 1 puc 2 pdf 3]
    set right [expr {8 * $px + 1.0}]

    # dummy ring
    for {set row 0} {$row < 5} {incr row} {
        for {set col 0} {$col < 8} {incr col} {
            if {$row > 0 && $row < 4 && $col > 0 && $col < 7} continue
            set x [expr {$col * $px}]
            set y [expr {$row * $py}]
            mim_plate $x $y $unit
            # tie the bottom plate up to the top plate below the unit
            rect m3 [expr {$x + 1.8}] [expr {$y - 1.5}] [expr {$x + 3.0}] $y
            via3 [expr {$x + 2.4}] [expr {$y - 0.9}]
        }
    }

    # dummy top plates joined in metal4
    set top [expr {4 * $py + $unit}]
    rect m4 0 -1.5 $unit $top
    rect m4 [expr {7 * $px}] -1.5 [expr {7 * $px + $unit}] $top
    rect m4 0 -1.5 [expr {7 * $px + $unit}] $unit
    rect m4 0 [expr {4 * $py - 1.5}] [expr {7 * $px + $unit}] $top
    pin vss m4 0 -1.5 $unit $unit

    # active units and their bottom plate taps
    for {set row 1} {$row < 4} {incr row} {
        set line [lindex $pattern [expr {3 - $row}]]
        for {set col 1} {$col < 7} {incr col} {
            set x [expr {$col * $px}]
            set y [expr {$row * $py}]
            mim_plate $x $y $unit
            set name [dict get $net [lindex $line [expr {$col - 1}]]]
            set ty [expr {$y - 0.75 - 0.8 * [dict get $track $name]}]
            rect m3 [expr {$x + 0.5}] [expr {$ty - 0.25}] [expr {$x + 1.1}] $y
            via2 [expr {$x + 0.8}] $ty
        }

        # metal2 tracks under the row, out to the port columns
        # Each track starts at its leftmost tap, and puf and pdf keep to
        # opposite edges of the channel, to keep coupling off the fine nodes.
        foreach name {pix puc puf pdf} {
            set first [lsearch [lmap code $line {dict get $net $code}] $name]
            if {$first < 0} continue
            set ty [expr {$row * $py - 0.75 - 0.8 * [dict get $track $name]}]
            set xt [expr {$right + 1.0 * [dict get $track $name]}]
            rect m2 [expr {($first + 1) * $px + 0.55}] [expr {$ty - 0.2}] [expr {$xt + 0.25}] [expr {$ty + 0.2}]
            via2 $xt $ty
        }

        # vs: top plates of the row in metal4
        set mid [expr {$y + $unit / 2.0}]
        rect m4 [expr {$px - 1.2}] [expr {$mid - 0.25}] [expr {6 * $px + $unit}] [expr {$mid + 0.25}]
    }

    # vs rows joined left of the inner block
    set y1 [expr {$py + $unit / 2.0 - 0.25}]
    set y2 [expr {3 * $py + $unit / 2.0 + 0.25}]
    rect m4 [expr {$px - 1.2}] $y1 [expr {$px - 0.6}] $y2
    pin vs m4 [expr {$px - 1.2}] $y1 [expr {$px - 0.6}] $y2

    # port columns in metal3
    foreach name {pix puc puf pdf} {
        set k [dict get $track $name]
        set xt [expr {$right + 1.0 * $k}]
        if {$name in {puf pdf}} {
            set y1 [expr {2 * $py - 0.75 - 0.8 * $k - 0.25}]
            set y2 [expr {2 * $py - 0.75 - 0.8 * $k + 0.25}]
        } else {
            set y1 [expr {$py - 0.75 - 0.8 * $k - 0.25}]
            set y2 [expr {3 * $py - 0.75 - 0.8 * $k + 0.25}]
        }
        rect m3 [expr {$xt - 0.25}] $y1 [expr {$xt + 0.25}] $y2
        pin $name m3 [expr {$xt - 0.25}] $y1 [expr {$xt + 0.25}] $y2
    }
    save cisar_capdac
}

# check and write one cell
proc finish {cell} {
    load $cell
    select top cell
    drc catchup
    drc check
    set count [drc listall count total]
    puts "$cell: drc $count"
    foreach {why boxes} [drc listall why] {
        puts "  $why ([llength $boxes])"
        foreach b [lrange $boxes 0 3] { puts "    at [lmap v $b {expr {$v / 200.0}}] um" }
    }
    gds write $cell.gds
}

capdac
finish cisar_capdac
charge_cell up
finish cisar_cell_up
charge_cell dn
finish cisar_cell_dn
steer up
finish cisar_steer_up
steer dn
finish cisar_steer_dn
tswitch
finish cisar_tswitch
calcap
finish cisar_calcap
calcap_dn
finish cisar_calcap_dn
park
finish cisar_park
source ../../layout/cisar_dac_top.tcl
finish cisar_dac
quit -noprompt
