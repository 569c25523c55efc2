# rc_line layout, painted with the kit's Magic technology

set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build layout rc_line.gds]

if {[catch {
load rc_line -silent

# geometry helpers, all in um

# The left column of tiles is drawn mirrored about the bar: x goes through the frame (ox, sx).
set ox 0
set sx 1

proc rect {type x0 y0 x1 y1} {
    global ox sx
    set a [expr {$ox + $sx * $x0}]
    set b [expr {$ox + $sx * $x1}]
    if {$a > $b} {lassign [list $b $a] a b}
    box [format %.3fum $a] [format %.3fum $y0] [format %.3fum $b] [format %.3fum $y1]
    paint $type
}

proc pin {name type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    label $name c $type
}

# square pad of a via centred on (x, y), with its metal on both sides
proc via {x y from} {
    set cut   [dict get {m1 0.26 m2 0.28 m3 0.32} $from]
    set via   [dict get {m1 via1 m2 via2 m3 via3} $from]
    set upper [dict get {m1 m2 m2 m3 m3 m4} $from]
    set h [expr {$cut / 2.0 + 0.09}]
    rect $from  [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set c [expr {$cut / 2.0}]
    rect $via [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

proc stack {x y from to} {
    set order {m1 m2 m3 m4}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        via $x $y [lindex $order $i]
    }
}

# logic strip: vss rail at 0, nfets from 0.9, gate bar at 3.125, pfets from 3.9, vdd rail at 6.3
set pitch 0.43
set nbase 0.9
set pbase 3.9
set gate_y 3.125

# Rail taps come in short blocks: a continuous contact strip only multiplies the nodes of an
# "rc" extraction.
proc rails {x0 x1 y} {
    rect psd [expr {$x0 - 0.2}] [expr {$y + 0.02}] [expr {$x1 + 0.2}] [expr {$y + 0.46}]
    rect m1 [expr {$x0 - 0.2}] $y [expr {$x1 + 0.2}] [expr {$y + 0.48}]
    rect nwell [expr {$x0 - 0.6}] [expr {$y + 3.5}] [expr {$x1 + 0.6}] [expr {$y + 7.0}]
    rect nsd [expr {$x0 - 0.2}] [expr {$y + 6.32}] [expr {$x1 + 0.2}] [expr {$y + 6.76}]
    rect m1 [expr {$x0 - 0.2}] [expr {$y + 6.3}] [expr {$x1 + 0.2}] [expr {$y + 6.78}]
    for {set t $x0} {$t + 0.6 <= $x1} {set t [expr {$t + 2.58}]} {
        set u [expr {$t + 0.6}]
        rect psc $t [expr {$y + 0.155}] $u [expr {$y + 0.325}]
        rect li $t [expr {$y + 0.07}] $u [expr {$y + 0.41}]
        rect mcon $t [expr {$y + 0.155}] $u [expr {$y + 0.325}]
        rect nsc $t [expr {$y + 6.455}] $u [expr {$y + 6.625}]
        rect li $t [expr {$y + 6.37}] $u [expr {$y + 6.71}]
        rect mcon $t [expr {$y + 6.455}] $u [expr {$y + 6.625}]
    }
}

# One stage of nf fingers of gate length l, columns from x, source columns even. wp = 0 draws an
# nfet alone. The gate contact sits over column 0 in the gap; drains are joined by m1 straps.
# Returns the x of the last column.
proc stage {x y wn wp nf {l 0.15}} {
    global nbase pbase gate_y
    set pitch [expr {0.28 + $l}]
    set wn [expr {double($wn) / $nf}]
    set wp [expr {double($wp) / $nf}]
    set last [expr {$x + $nf * $pitch}]
    set ny0 [expr {$y + $nbase}]
    set ny1 [expr {$ny0 + $wn}]
    set py0 [expr {$y + $pbase}]
    set py1 [expr {$py0 + $wp}]
    set gy [expr {$y + $gate_y}]

    # diffusion and gates
    rect ndiff [expr {$x - 0.145}] $ny0 [expr {$last + 0.145}] $ny1
    if {$wp > 0} {
        rect pdiff [expr {$x - 0.145}] $py0 [expr {$last + 0.145}] $py1
        set top [expr {$py1 + 0.13}]
    } else {
        set top [expr {$gy + 0.165}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set g [expr {$x + $i * $pitch + 0.14}]
        rect poly $g [expr {$ny0 - 0.13}] [expr {$g + $l}] $top
    }
    rect poly [expr {$x - 0.165}] [expr {$gy - 0.165}] [expr {$last - 0.14}] [expr {$gy + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$gy - 0.085}] [expr {$x + 0.085}] [expr {$gy + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$gy - 0.165}] [expr {$x + 0.085}] [expr {$gy + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$gy - 0.085}] [expr {$x + 0.085}] [expr {$gy + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$gy - 0.185}] [expr {$x + 0.115}] [expr {$gy + 0.185}]

    # source and drain columns
    for {set i 0} {$i <= $nf} {incr i} {
        set c [expr {$x + $i * $pitch}]
        set l [expr {$c - 0.085}]
        set r [expr {$c + 0.085}]
        rect ndc $l [expr {$ny0 + 0.06}] $r [expr {$ny1 - 0.06}]
        if {$wp > 0} {rect pdc $l [expr {$py0 + 0.06}] $r [expr {$py1 - 0.06}]}
        if {$i % 2 == 0} {
            rect li $l [expr {$ny0 - 0.02}] $r [expr {$ny1 + 0.02}]
            rect mcon $l [expr {$ny0 + 0.06}] $r [expr {$ny1 - 0.06}]
            rect m1 [expr {$c - 0.115}] $y [expr {$c + 0.115}] [expr {$ny1 + 0.05}]
            if {$wp > 0} {
                rect li $l [expr {$py0 - 0.02}] $r [expr {$py1 + 0.02}]
                rect mcon $l [expr {$py0 + 0.06}] $r [expr {$py1 - 0.06}]
                rect m1 [expr {$c - 0.115}] [expr {$py0 - 0.05}] [expr {$c + 0.115}] [expr {$y + 6.78}]
            }
        } else {
            rect li $l [expr {$ny0 - 0.02}] $r [expr {$ny1 + 0.02}]
            rect mcon $l [expr {$ny0 + 0.06}] $r [expr {$ny1 - 0.06}]
            set strap_top [expr {$wp > 0 ? $py1 : $gy - 0.2}]
            rect m1 [expr {$c - 0.115}] [expr {$ny0 - 0.05}] [expr {$c + 0.115}] $strap_top
            if {$wp > 0} {
                rect li $l [expr {$py0 - 0.02}] $r [expr {$py1 + 0.02}]
                rect mcon $l [expr {$py0 + 0.06}] $r [expr {$py1 - 0.06}]
            }
        }
    }
    return $last
}

# inverter chain from x: sizes as {wn wp nf ?l?} a stage; returns the x of the output strap
proc chain {x y sizes} {
    global gate_y
    set gy [expr {$y + $gate_y}]
    foreach size $sizes {
        lassign $size wn wp nf l
        if {$l eq ""} {set l 0.15}
        set pitch [expr {0.28 + $l}]
        set last [stage $x $y $wn $wp $nf $l]
        set out_left [expr {$x + $pitch - 0.115}]
        set x [expr {$last + 2 * $pitch}]
        rect m1 $out_left [expr {$gy - 0.145}] [expr {$x + 0.115}] [expr {$gy + 0.145}]
    }
    return [expr {$x - 0.115}]
}

# MIM unit of side u centred on (x, y). Its m3 plate has a tab below the capm that holds the
# bottom plate's via, 0.1 clear of the capm; capm.11 then sets a pitch of u + 1.54 by u + 1.94.
set u 1.8
set px [expr {$u + 1.54}]
set py [expr {$u + 1.94}]
set rim [expr {$u / 2.0 + 0.14}]
set tab [expr {$u / 2.0 + 0.54}]
set tab_via [expr {$u / 2.0 + 0.27}]

proc plate {x y} {
    global rim tab
    rect m3 [expr {$x - $rim}] [expr {$y - $tab}] [expr {$x + $rim}] [expr {$y + $rim}]
}

proc mim {x y} {
    global u
    set h [expr {$u / 2.0}]
    rect mimcap [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect mimcc [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# real unit: top plate finger up to the tap strap above its row
proc unit {x y y_top} {
    mim $x $y
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] $y_top
}

# dummy unit: top plate tied down to its own bottom plate in the tab, so it floats shorted
proc dummy {x y} {
    global tab tab_via
    plate $x $y
    mim $x $y
    rect m4 [expr {$x - 0.25}] [expr {$y - $tab + 0.02}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via $x [expr {$y - $tab_via}] m3
}

# vertical m2 track
proc track {x y0 y1} {
    rect m2 [expr {$x - 0.14}] [expr {min($y0, $y1)}] [expr {$x + 0.14}] [expr {max($y0, $y1)}]
}

# geometry of the line, launch resistor first
# Segments 1 to 5 are 2.5 um wide and 6 and 7 are 1.25 um wide. The kit's poly mismatch goes
# with the square root of the area, and at 1 um the short segments alone spread their spacings
# by 4 to 6 ps.
set body {5.24 2.54 3.55 4.07 5.44 7.01 5.52 7.55}
set width {1 2.5 2.5 2.5 2.5 2.5 1.25 1.25}
set tap_poly 0.4
set head 1.2

# poly bar: head, launch resistor, then a tap and a segment by turns
set s 0
rect poly -0.5 [expr {-$head}] 1.5 0
rect pc -0.33 [expr {-$head + 0.15}] 1.33 -0.35
rect li -0.41 [expr {-$head + 0.07}] 1.41 -0.27
rect mcon -0.33 [expr {-$head + 0.15}] 1.33 -0.35
rect m1 -0.45 [expr {-$head + 0.05}] 1.45 -0.2
set taps {}
set edges {}
foreach length $body w $width next [lrange $width 1 end] {
    if {$next eq ""} {set next $w}
    set half [expr {$w / 2.0}]
    set tap_half [expr {max($w, $next) / 2.0}]
    rect poly [expr {0.5 - $half}] $s [expr {0.5 + $half}] [expr {$s + $length}]
    rect npres [expr {0.5 - $half}] $s [expr {0.5 + $half}] [expr {$s + $length}]
    set s [expr {$s + $length}]
    rect poly [expr {0.5 - $tap_half}] $s [expr {0.5 + $tap_half}] [expr {$s + $tap_poly}]
    lappend taps [expr {$s + $tap_poly / 2.0}]
    lappend edges [expr {0.5 + $tap_half}]
    set s [expr {$s + $tap_poly}]
}

# Tiles: tap k on the right of the bar for even k, mirrored on the left for odd k, level k/2.
# Each holds the bank array, its switches and the tap buffer.
set ax 7.2
set ay 7.0
set tile_pitch [expr {$ay + 5.5 * $py + $rim + 1.13}]
set channel 3.4
set strip_gy $gate_y

# tap straps run between core rows, 0.37 above a row's capm
set strap_low [expr {$u / 2.0 + 0.37}]
set strap_high [expr {$u / 2.0 + 0.82}]
set strap_mid [expr {($strap_low + $strap_high) / 2.0}]

# array cell centres, ring included: column j, row i
proc cell_x {j} {global ax px; expr {$ax + $px * ($j + 0.5)}}
proc cell_y {base i} {global ay py; expr {$base + $ay + $py * ($i + 0.5)}}

# Each tap lands on the nearest of its tile's four straps: choose the base of the levels that
# keeps the longest channel wire short.
set best {}
for {set step 0} {$step <= 200} {incr step} {
    set base0 [expr {[lindex $taps 0] - 60 + 0.5 * $step}]
    set worst 0
    for {set k 0} {$k < 8} {incr k} {
        set base [expr {$base0 + $tile_pitch * ($k / 2)}]
        set near 1e9
        for {set i 1} {$i <= 4} {incr i} {
            set d [expr {abs([lindex $taps $k] - [cell_y $base $i] - $strap_mid)}]
            set near [expr {min($near, $d)}]
        }
        set worst [expr {max($worst, $near)}]
    }
    if {$best eq "" || $worst < [lindex $best 1]} {set best [list $base0 $worst]}
}
set base0 [lindex $best 0]

# Core of 4 by 8 units, bottom row first: bit 4 and bit 3 fill whole columns, bits 2, 1, 0
# and one dummy (d) share the two centre columns, every bit point-symmetric about the centre.
set core {
    {4 3 4 2 2 4 3 4}
    {4 3 4 1 d 4 3 4}
    {4 3 4 0 1 4 3 4}
    {4 3 4 2 2 4 3 4}
}

set power_x 0
for {set k 0} {$k < 8} {incr k} {
    set base [expr {$base0 + $tile_pitch * ($k / 2)}]
    set level [expr {$k / 2}]
    if {$k % 2} {set ox 1; set sx -1} else {set ox 0; set sx 1}
    set ty [lindex $taps $k]
    set spine [expr {$ax + $px}]
    set gy [expr {$base + $strip_gy}]
    for {set c 0} {$c < 8} {incr c} {set X($c) [cell_x [expr {$c + 1}]]}
    for {set r 0} {$r < 4} {incr r} {set Y($r) [cell_y $base [expr {$r + 1}]]}

    # ring of dummies
    for {set j 0} {$j < 10} {incr j} {
        dummy [cell_x $j] [cell_y $base 0]
        dummy [cell_x $j] [cell_y $base 5]
    }
    for {set i 1} {$i < 5} {incr i} {
        dummy [cell_x 0] [cell_y $base $i]
        dummy [cell_x 9] [cell_y $base $i]
    }

    # core units, top plates up to the strap above their row
    for {set r 0} {$r < 4} {incr r} {
        set strap_top [expr {$Y($r) + $strap_high}]
        for {set c 0} {$c < 8} {incr c} {
            set kind [lindex $core $r $c]
            if {$kind eq "d"} {
                dummy $X($c) $Y($r)
            } else {
                unit $X($c) $Y($r) $strap_top
            }
        }
    }

    # bottom plates: whole columns as one plate, the bit 2 pairs joined across, single units
    foreach c {0 1 2 5 6 7} {
        rect m3 [expr {$X($c) - $rim}] [expr {$Y(0) - $tab}] [expr {$X($c) + $rim}] [expr {$Y(3) + $rim}]
        via $X($c) [expr {$Y(0) - $tab_via}] m2
    }
    foreach r {0 3} {
        rect m3 [expr {$X(3) - $rim}] [expr {$Y($r) - $tab}] [expr {$X(4) + $rim}] [expr {$Y($r) + $rim}]
        via [expr {$X(3) + $px / 2.0}] $Y($r) m2
    }
    plate $X(3) $Y(1)
    plate $X(3) $Y(2)
    plate $X(4) $Y(2)
    via [expr {$X(3) + 0.3}] [expr {$Y(1) - $tab_via}] m2
    via [expr {$X(3) - 0.5}] [expr {$Y(2) - $tab_via}] m2
    via $X(4) [expr {$Y(2) - $tab_via}] m2

    # tap straps between core rows, a spine on the bar side, a drop to the buffer
    for {set r 0} {$r < 4} {incr r} {
        rect m4 [expr {$spine - 0.2}] [expr {$Y($r) + $strap_low}] [expr {$X(7) + 0.25}] [expr {$Y($r) + $strap_high}]
    }
    rect m4 [expr {$spine - 0.2}] [expr {$Y(0) + $strap_low}] [expr {$spine + 0.2}] [expr {$Y(3) + $strap_high}]
    set drop [expr {$X(5) + $px / 2.0 + 0.1}]
    rect m4 [expr {$drop - 0.2}] [expr {$gy - 0.25}] [expr {$drop + 0.2}] [expr {$Y(0) + $strap_high}]

    # tap stub beside the bar, channel wire to the nearest strap
    set near 0
    for {set r 1} {$r < 4} {incr r} {
        if {abs($ty - $Y($r) - $strap_mid) < abs($ty - $Y($near) - $strap_mid)} {set near $r}
    }
    set sy [expr {$Y($near) + $strap_mid}]
    set track_x [expr {$channel + 0.9 * $level}]
    set e [lindex $edges $k]
    rect poly $e [expr {$ty - $tap_poly / 2.0}] [expr {$e + 0.6}] [expr {$ty + $tap_poly / 2.0}]
    rect poly [expr {$e + 0.6}] [expr {$ty - 0.5}] [expr {$e + 1.6}] [expr {$ty + 0.5}]
    rect pc [expr {$e + 0.75}] [expr {$ty - 0.34}] [expr {$e + 1.45}] [expr {$ty + 0.34}]
    rect li [expr {$e + 0.67}] [expr {$ty - 0.42}] [expr {$e + 1.53}] [expr {$ty + 0.42}]
    rect mcon [expr {$e + 0.75}] [expr {$ty - 0.34}] [expr {$e + 1.45}] [expr {$ty + 0.34}]
    rect m1 [expr {$e + 0.7}] [expr {$ty - 0.4}] [expr {$track_x + 0.2}] [expr {$ty + 0.4}]
    via $track_x $ty m1
    rect m2 [expr {$track_x - 0.23}] [expr {min($ty, $sy)}] [expr {$track_x + 0.23}] [expr {max($ty, $sy)}]
    stack $track_x $sy m2 m4
    rect m4 [expr {$track_x - 0.25}] [expr {$Y($near) + $strap_low}] [expr {$spine + 0.2}] [expr {$Y($near) + $strap_high}]

    # switches under the centre columns, each drain straight below its track
    set bus4 [expr {$base + 7.9}]
    set bus1 [expr {$base + 9.0}]
    set bus3 [expr {$base + 10.1}]
    set switches [list \
        3 [expr {$X(1) - 0.43}] 2 \
        0 [expr {$X(3) - 0.93}] 1 \
        2 [expr {$X(3) + $px / 2.0 - 0.43}] 1 \
        1 [expr {$X(4) - 0.43}] 2 \
        4 [expr {$X(5) - 0.43}] 4]
    foreach {b x nf} $switches {
        set w [expr {0.42 * (1 << $b)}]
        set last [stage $x $base $w 0 $nf]
        for {set i 1} {$i <= $nf} {incr i 2} {
            set c [expr {$x + $i * $pitch}]
            set vy [expr {$gy - 0.6}]
            rect m1 [expr {$c - 0.16}] [expr {$vy - 0.16}] [expr {$c + 0.16}] [expr {$vy + 0.16}]
            rect via1 [expr {$c - 0.13}] [expr {$vy - 0.13}] [expr {$c + 0.13}] [expr {$vy + 0.13}]
            rect m2 [expr {$c - 0.16}] [expr {$vy - 0.16}] [expr {$c + 0.16}] [expr {$vy + 0.16}]
        }
        if {$k == 0} {
            rect m1 [expr {$x - 0.115}] [expr {$base + 0.2}] [expr {$x + 0.115}] $gy
        } else {
            pin c${k}_$b m1 [expr {$x - 0.115}] [expr {$gy - 0.185}] [expr {$x + 0.115}] [expr {$gy + 0.185}]
        }
    }
    set drain [expr {$gy - 0.6}]

    # bit tracks from the plates down to the buses and the switch drains
    set foot [expr {$Y(0) - $tab_via}]
    track $X(0) $foot $bus4
    track $X(2) $foot $bus4
    track $X(7) $foot $bus4
    track $X(5) $foot $drain
    track [expr {$X(5) + 0.86}] $bus4 $drain
    track $X(6) $foot $bus3
    track $X(1) $foot $drain
    track [expr {$X(3) + $px / 2.0}] $Y(3) $drain
    track [expr {$X(3) + 0.3}] [expr {$Y(1) - $tab_via}] $bus1
    track $X(4) [expr {$Y(2) - $tab_via}] $drain
    track [expr {$X(3) - 0.5}] [expr {$Y(2) - $tab_via}] $drain

    # m1 buses joining the tracks of one bit
    rect m1 [expr {$X(0) - 0.22}] [expr {$bus4 - 0.15}] [expr {$X(7) + 0.22}] [expr {$bus4 + 0.15}]
    rect m1 [expr {$X(3) + 0.08}] [expr {$bus1 - 0.15}] [expr {$X(4) + 0.22}] [expr {$bus1 + 0.15}]
    rect m1 [expr {$X(1) - 0.22}] [expr {$bus3 - 0.15}] [expr {$X(6) + 0.22}] [expr {$bus3 + 0.15}]
    foreach x [list $X(0) $X(2) $X(5) [expr {$X(5) + 0.86}] $X(7)] {via $x $bus4 m1}
    foreach x [list [expr {$X(3) + 0.3}] $X(4)] {via $x $bus1 m1}
    foreach x [list $X(1) $X(6)] {via $x $bus3 m1}

    # tap buffer, its input from the drop
    set buffer_x [expr {$X(5) + 2.4}]
    stack $drop $gy m1 m4
    rect m1 $drop [expr {$gy - 0.145}] $buffer_x [expr {$gy + 0.145}]
    set copy_x [chain $buffer_x $base {{3.6 0.84 2 0.3} {0.7 1.4 1} {2 4 2} {6 12 6}}]
    pin copy$k m1 [expr {$copy_x - 0.4}] [expr {$gy - 0.145}] $copy_x [expr {$gy + 0.145}]
    set rail_end [expr {$copy_x + 1.0}]
    rails [expr {$X(1) - 1.2}] $rail_end $base
    set power_x [expr {max($power_x, $rail_end + 1.5, $ax + 10 * $px + 0.5)}]
    set rail_ends($k) $rail_end
}

# Supply straps on each side, joining every strip's rails, and wide m3 crossings above and below
# the tiles. The left column must see the same supply as the right, or its buffers run late.
set top [expr {$base0 + 4 * $tile_pitch + 2.5}]
set driver_y [expr {min($base0, -$head) - 10.0}]
set cross_y [list [expr {$driver_y - 2.0}] [expr {$top}]]
foreach side {0 1} {
    if {$side} {set ox 1; set sx -1} else {set ox 0; set sx 1}
    foreach net {vss vdd} offset {0.24 6.54} strap {0 1.8} step {0 2.8} {
        set x [expr {$power_x + $strap}]
        set y0 [expr {[lindex $cross_y 0] - $step - 1.0}]
        set y1 [expr {[lindex $cross_y 1] + $step + 1.0}]
        rect m2 [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] $y1
        for {set k $side} {$k < 8} {incr k 2} {
            set y [expr {$base0 + $tile_pitch * ($k / 2) + $offset}]
            rect m1 $rail_ends($k) [expr {$y - 0.24}] [expr {$x + 0.3}] [expr {$y + 0.24}]
            via $x $y m1
        }
        via $x [expr {$driver_y + $offset}] m1
        foreach y [list [expr {$y0 + 1.0}] [expr {$y1 - 1.0}]] {
            foreach dx {-0.4 0 0.4} dy {-0.5 0 0.5} {
                via [expr {$x + $dx}] [expr {$y + $dy}] m2
            }
        }
        if {!$side} {label $net c m2}
    }
}
set ox 0
set sx 1
foreach strap {0 1.8} step {0 2.8} {
    foreach y [list [expr {[lindex $cross_y 0] - $step}] [expr {[lindex $cross_y 1] + $step}]] {
        rect m3 [expr {1 - $power_x - $strap - 0.6}] [expr {$y - 1.0}] [expr {$power_x + $strap + 0.6}] [expr {$y + 1.0}]
    }
}

# driver strip below everything, its output up into the head
set driver_x 6.0
set out [chain $driver_x $driver_y {{0.5 1.2 1} {1.5 3.5 2} {5 12 6} {16 40 20}}]
rails [expr {$driver_x - 0.5}] [expr {$out + 0.5}] $driver_y
foreach offset {0.24 6.54} strap {0 1.5} {
    set y [expr {$driver_y + $offset}]
    rect m1 [expr {1 - $power_x - $strap - 0.3}] [expr {$y - 0.24}] [expr {$power_x + $strap + 0.3}] [expr {$y + 0.24}]
}
pin hit m1 [expr {$driver_x - 0.6}] [expr {$driver_y + $gate_y - 0.145}] [expr {$driver_x + 0.115}] [expr {$driver_y + $gate_y + 0.145}]
set gy [expr {$driver_y + $gate_y}]
via $out $gy m1
rect m2 [expr {$out - 0.2}] $gy [expr {$out + 0.2}] [expr {$driver_y + 8.5}]
rect m2 0.3 [expr {$driver_y + 8.1}] [expr {$out + 0.2}] [expr {$driver_y + 8.5}]
rect m2 0.3 [expr {$driver_y + 8.1}] 0.7 [expr {-$head + 0.5}]
via 0.5 [expr {-$head + 0.45}] m1

# Magic's own rules must pass before anything is written
select top cell
drc catchup
set errors [drc list count total]
if {$errors != 0} {
    foreach {why boxes} [drc listall why] {puts stderr "drc: $why ([llength $boxes]) [lrange $boxes 0 3]"}
    error "$errors DRC errors"
}

file mkdir [file dirname $gds]
gds write $gds
puts "wrote $gds"

} error]} {
    puts stderr "rc_line layout failed: $error"
    exit 1
}
quit -noprompt
