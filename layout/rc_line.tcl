# rc_line layout, painted with the kit's Magic technology

set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build layout rc_line.gds]

if {[catch {
load rc_line -silent

# geometry helpers, all in um

proc rect {type x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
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

proc rails {x0 x1 y} {
    rect psd [expr {$x0 - 0.2}] [expr {$y + 0.02}] [expr {$x1 + 0.2}] [expr {$y + 0.46}]
    rect psc $x0 [expr {$y + 0.155}] $x1 [expr {$y + 0.325}]
    rect li $x0 [expr {$y + 0.07}] $x1 [expr {$y + 0.41}]
    rect mcon $x0 [expr {$y + 0.155}] $x1 [expr {$y + 0.325}]
    rect m1 [expr {$x0 - 0.2}] $y [expr {$x1 + 0.2}] [expr {$y + 0.48}]
    rect nwell [expr {$x0 - 0.6}] [expr {$y + 3.5}] [expr {$x1 + 0.6}] [expr {$y + 7.0}]
    rect nsd [expr {$x0 - 0.2}] [expr {$y + 6.32}] [expr {$x1 + 0.2}] [expr {$y + 6.76}]
    rect nsc $x0 [expr {$y + 6.455}] $x1 [expr {$y + 6.625}]
    rect li $x0 [expr {$y + 6.37}] $x1 [expr {$y + 6.71}]
    rect mcon $x0 [expr {$y + 6.455}] $x1 [expr {$y + 6.625}]
    rect m1 [expr {$x0 - 0.2}] [expr {$y + 6.3}] [expr {$x1 + 0.2}] [expr {$y + 6.78}]
}

# One stage of nf fingers, columns from x, source columns even. wp = 0 draws an nfet alone.
# The gate contact sits over column 0 in the gap; drains are joined by m1 straps.
# Returns the x of the last column.
proc stage {x y wn wp nf} {
    global pitch nbase pbase gate_y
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
        rect poly $g [expr {$ny0 - 0.13}] [expr {$g + 0.15}] $top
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
            rect li $l [expr {$y + 0.07}] $r [expr {$ny1 + 0.02}]
            if {$wp > 0} {rect li $l [expr {$py0 - 0.02}] $r [expr {$y + 6.71}]}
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

# inverter chain from x: sizes as {wn wp nf} a stage; returns the x of the output strap
proc chain {x y sizes} {
    global pitch gate_y
    set gy [expr {$y + $gate_y}]
    foreach size $sizes {
        lassign $size wn wp nf
        set last [stage $x $y $wn $wp $nf]
        set out_left [expr {$x + $pitch - 0.115}]
        set x [expr {$last + 2 * $pitch}]
        rect m1 $out_left [expr {$gy - 0.145}] [expr {$x + 0.115}] [expr {$gy + 0.145}]
    }
    return [expr {$x - 0.115}]
}

# MIM unit of 1.26 um: m3 bottom plate, capm, one contact, top plate finger up to y_top
proc unit {x y y_top} {
    rect m3 [expr {$x - 0.77}] [expr {$y - 0.77}] [expr {$x + 0.77}] [expr {$y + 0.77}]
    rect mimcap [expr {$x - 0.63}] [expr {$y - 0.63}] [expr {$x + 0.63}] [expr {$y + 0.63}]
    rect mimcc [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] $y_top
}

# geometry of the line
set body {32 2.64 3.23 4.07 5.35 7.52 11.9 25.06}
set tap_poly 0.4
set bar_x 0
set head 1.2
set slot 2.8
set band 7.6
set row_x 11.5
set channel_x 4.0
set band0 26.7

# Bank slots from the left: an edge dummy, 32 slots mirrored about the centre, an edge dummy.
# d is a dummy, t the tap slot left free for the bank's m3 riser.
set half {x 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
set slots [concat d [lreverse [lreplace $half 0 0 0]] [lreplace $half 0 0 t] d]

# poly bar: head, launch resistor, then a tap and a segment by turns
set s 0
rect poly [expr {$bar_x - 0.5}] [expr {-$head}] [expr {$bar_x + 1.5}] 0
rect pc [expr {$bar_x - 0.33}] [expr {-$head + 0.15}] [expr {$bar_x + 1.33}] -0.35
rect li [expr {$bar_x - 0.41}] [expr {-$head + 0.07}] [expr {$bar_x + 1.41}] -0.27
rect mcon [expr {$bar_x - 0.33}] [expr {-$head + 0.15}] [expr {$bar_x + 1.33}] -0.35
rect m1 [expr {$bar_x - 0.45}] [expr {-$head + 0.05}] [expr {$bar_x + 1.45}] -0.2
set taps {}
foreach length $body {
    rect poly $bar_x $s [expr {$bar_x + 1}] [expr {$s + $length + $tap_poly}]
    rect npres $bar_x $s [expr {$bar_x + 1}] [expr {$s + $length}]
    set s [expr {$s + $length}]
    lappend taps [expr {$s + $tap_poly / 2.0}]
    set s [expr {$s + $tap_poly}]
}

# driver strip below the bar, its output up into the head
set driver_y [expr {-$head - 9.0}]
set driver_x 6.0
set out [chain $driver_x $driver_y {{0.5 1.2 1} {1.5 3.5 2} {5 12 6} {16 40 20}}]
rails [expr {$driver_x - 0.5}] [expr {$out + 0.5}] $driver_y
pin hit m1 [expr {$driver_x - 0.6}] [expr {$driver_y + $gate_y - 0.145}] [expr {$driver_x + 0.115}] [expr {$driver_y + $gate_y + 0.145}]
set gy [expr {$driver_y + $gate_y}]
via $out $gy m1
rect m2 [expr {$out - 0.2}] $gy [expr {$out + 0.2}] [expr {$driver_y + 8.5}]
rect m2 [expr {$bar_x + 0.3}] [expr {$driver_y + 8.1}] [expr {$out + 0.2}] [expr {$driver_y + 8.5}]
rect m2 [expr {$bar_x + 0.3}] [expr {$driver_y + 8.1}] [expr {$bar_x + 0.7}] [expr {-$head + 0.5}]
via [expr {$bar_x + 0.5}] [expr {-$head + 0.45}] m1

# slices, one for each tap
set strip_y 5.5
set logic_x [expr {$row_x + [llength $slots] * $slot + 2.0}]
set power_x 0
for {set k 0} {$k < 8} {incr k} {
    set y [expr {$band0 + $k * $band}]
    set ty [lindex $taps $k]

    # tap stub and contacts beside the bar
    rect poly [expr {$bar_x + 1}] [expr {$ty - $tap_poly / 2.0}] [expr {$bar_x + 1.6}] [expr {$ty + $tap_poly / 2.0}]
    rect poly [expr {$bar_x + 1.6}] [expr {$ty - 0.5}] [expr {$bar_x + 2.6}] [expr {$ty + 0.5}]
    rect pc [expr {$bar_x + 1.75}] [expr {$ty - 0.34}] [expr {$bar_x + 2.45}] [expr {$ty + 0.34}]
    rect li [expr {$bar_x + 1.67}] [expr {$ty - 0.42}] [expr {$bar_x + 2.53}] [expr {$ty + 0.42}]
    rect mcon [expr {$bar_x + 1.75}] [expr {$ty - 0.34}] [expr {$bar_x + 2.45}] [expr {$ty + 0.34}]
    set track [expr {$channel_x + 0.8 * $k}]
    rect m1 [expr {$bar_x + 1.7}] [expr {$ty - 0.4}] [expr {$track + 0.2}] [expr {$ty + 0.4}]

    # channel: m2 from the tap's height to its band's strip, then up to m4
    set sy [expr {$y + $strip_y}]
    via $track $ty m1
    rect m2 [expr {$track - 0.2}] [expr {min($ty, $sy)}] [expr {$track + 0.2}] [expr {max($ty, $sy)}]
    stack $track $sy m2 m4
    rect m4 [expr {$track - 0.25}] [expr {$sy - 0.3}] [expr {$logic_x + 12.0}] [expr {$sy + 0.3}]

    # switches, bit 0 first, drains onto their buses
    set x [expr {$logic_x + 0.6}]
    set drains {}
    foreach b {0 1 2 3 4} nf {1 1 1 2 4} {
        set w [expr {0.42 * (1 << $b)}]
        set last [stage $x $y $w 0 $nf]
        set by [expr {$y + 0.9 + 0.42 * $b + 0.14}]
        for {set i 1} {$i <= $nf} {incr i 2} {
            set c [expr {$x + $i * $pitch}]
            rect m1 [expr {$c - 0.16}] [expr {$by - 0.16}] [expr {$c + 0.16}] [expr {$by + 0.16}]
            rect via1 [expr {$c - 0.13}] [expr {$by - 0.13}] [expr {$c + 0.13}] [expr {$by + 0.13}]
        }
        set gy [expr {$y + $gate_y}]
        if {$k == 0} {
            rect m1 [expr {$x - 0.115}] [expr {$y + 0.2}] [expr {$x + 0.115}] $gy
        } else {
            pin c${k}_$b m1 [expr {$x - 0.115}] [expr {$gy - 0.185}] [expr {$x + 0.115}] [expr {$gy + 0.185}]
        }
        set x [expr {$last + 2 * $pitch}]
    }
    set bus_end [expr {$last + 0.3}]

    # tap buffer, its input from the strip
    set stack_x [expr {$last + 1.1}]
    set buffer_x [expr {$last + 2.0}]
    stack $stack_x $gy m1 m4
    rect m4 [expr {$stack_x - 0.25}] $gy [expr {$stack_x + 0.25}] [expr {$y + $strip_y}]
    rect m1 $stack_x [expr {$gy - 0.145}] $buffer_x [expr {$gy + 0.145}]
    set copy_x [chain $buffer_x $y {{0.42 0.84 1} {0.7 1.4 1} {2 4 2} {6 12 6}}]
    pin copy$k m1 [expr {$copy_x - 0.4}] [expr {$gy - 0.145}] $copy_x [expr {$gy + 0.145}]
    rails $logic_x [expr {$copy_x + 1.0}] $y
    set power_x [expr {max($power_x, $copy_x + 2.0)}]

    # bank row: bit buses on m2, units with m3 tabs down to their bus, top plates up to the strip
    for {set b 0} {$b < 5} {incr b} {
        set by [expr {$y + 0.9 + 0.42 * $b}]
        rect m2 [expr {$row_x}] $by $bus_end [expr {$by + 0.28}]
    }
    set ux [expr {$row_x + $slot / 2.0}]
    set uy [expr {$y + 3.97}]
    foreach kind $slots {
        if {$kind eq "t"} {
        } elseif {$kind eq "d"} {
            unit $ux $uy [expr {$uy + 0.25}]
            rect m3 [expr {$ux - 0.77}] [expr {$uy + 0.77}] [expr {$ux + 0.77}] [expr {$uy + 1.3}]
            rect m4 [expr {$ux - 0.25}] [expr {$uy + 0.25}] [expr {$ux + 0.25}] [expr {$uy + 1.3}]
            via $ux [expr {$uy + 1.1}] m3
        } else {
            set b $kind
            unit $ux $uy [expr {$y + $strip_y}]
            set by [expr {$y + 0.9 + 0.42 * $b + 0.14}]
            rect m3 [expr {$ux - 0.2}] [expr {$by - 0.2}] [expr {$ux + 0.2}] [expr {$uy - 0.7}]
            rect via2 [expr {$ux - 0.14}] [expr {$by - 0.14}] [expr {$ux + 0.14}] [expr {$by + 0.14}]
        }
        set ux [expr {$ux + $slot}]
    }
}

# supply straps joining every strip's rails, the driver's too
set top [expr {$band0 + 7 * $band}]
foreach net {vss vdd} offset {0.24 6.54} strap {0 1.5} {
    set x [expr {$power_x + $strap}]
    rect m2 [expr {$x - 0.3}] [expr {$driver_y + $offset - 0.3}] [expr {$x + 0.3}] [expr {$top + $offset + 0.3}]
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$band0 + $k * $band + $offset}]
        rect m1 [expr {$x - 3.0}] [expr {$y - 0.24}] [expr {$x + 0.3}] [expr {$y + 0.24}]
        via $x $y m1
    }
    set y [expr {$driver_y + $offset}]
    rect m1 [expr {$out + 0.5}] [expr {$y - 0.24}] [expr {$x + 0.3}] [expr {$y + 0.24}]
    via $x $y m1
    label $net c m2
}

# Magic's own rules must pass before anything is written
select top cell
drc catchup
set errors [drc list count total]
if {$errors != 0} {
    foreach {why boxes} [drc listall why] {puts stderr "drc: $why ([llength $boxes])"}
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
