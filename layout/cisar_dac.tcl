# cisar_dac layout

# start from an empty folder, since load reads any .mag left there
file delete -force build/layout
file mkdir build/layout
cd build/layout
snap internal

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
proc mim_unit {x y size} {
    set mid [expr {$x + $size / 2.0}]
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $size + 0.2}] [expr {$y + $size + 0.2}]
    rect mimcc [expr {$mid - 0.525}] [expr {$y + 0.4}] [expr {$mid + 0.525}] [expr {$y + $size - 0.4}]
    rect m4 [expr {$mid - 0.625}] [expr {$y + 0.3}] [expr {$mid + 0.625}] [expr {$y + $size - 0.3}]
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
            mim_unit $x $y $unit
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
            mim_unit $x $y $unit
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
    foreach {why boxes} [drc listall why] { puts "  $why ([llength $boxes])" }
    gds write $cell.gds
}

capdac
finish cisar_capdac
quit -noprompt
