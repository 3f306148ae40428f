#======================================================================
# feedback_divider.tcl  range divider string and tap switches
#======================================================================

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y {w 0.26} {h 0.26}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    rect via1 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $hw - 0.03}] [expr {$y - $hh - 0.03}] \
            [expr {$x + $hw + 0.03}] [expr {$y + $hh + 0.03}]
    }
}

proc via2 {x y {size 0.28}} {
    set h [expr {$size / 2.0}]
    rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal2 [expr {$x - $h - 0.045}] [expr {$y - $h - 0.045}] \
        [expr {$x + $h + 0.045}] [expr {$y + $h + 0.045}]
    rect metal3 [expr {$x - $h - 0.03}] [expr {$y - $h - 0.03}] \
        [expr {$x + $h + 0.03}] [expr {$y + $h + 0.03}]
}

# Each device is drawn at the origin of its own cell, placed, and the
# whole is flattened before wiring, because the generators ignore the box.
proc place {device x y settings} {
    set cell [string map {sky130_fd_pr__ ""} $device]_[incr ::placed]
    load $cell -force
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $settings]
    load feedback_divider_placed
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc mark {name layer x1 y1 x2 y2 {port 0}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$port} {
        port make $port
    }
}

#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------
# Twelve string units drawn as one array, so pitch and orientation are
# exactly equal. Positions 0 and 11 are dummies, 1 to 10 are xr1 to xr10.
# The switches sit in one row beside it, PMOS at the ends in their own
# wells: xp12, xn12, xn15, xp15.
set pitch     6.21
set column    0.395
set xp12      43.0
set xn12      48.0
set xn15      53.0
set xp15      58.0
set lane      40.0

set placed 0
place sky130_fd_pr__res_high_po_5p73 0 0 {
    l 65  nx 12  viagl 100  viagr 100
}
set switch {w 10  l 0.5}
place sky130_fd_pr__pfet_g5v0d10v5 $xp12 0 [dict merge $switch {viagl 100}]
place sky130_fd_pr__nfet_g5v0d10v5 $xn12 0 [dict merge $switch {viagl 100}]
place sky130_fd_pr__nfet_g5v0d10v5 $xn15 0 [dict merge $switch {viagl 100}]
place sky130_fd_pr__pfet_g5v0d10v5 $xp15 0 [dict merge $switch {viagr 100}]

load feedback_divider_placed
select top cell
flatten feedback_divider
load feedback_divider
snap internal

#----------------------------------------------------------------------
# String
#----------------------------------------------------------------------
set half_pad  2.845
set pad_low   32.475
set pad_high  34.52
set stub_end  37.5
set ring_x    37.585

proc unit_x {position} {
    return [expr {($position - 5.5) * $::pitch}]
}

# series joins, odd taps at the top ends and even taps at the bottom
for {set tap 1} {$tap <= 9} {incr tap} {
    set x    [expr {($tap - 5) * $pitch}]
    set sign [expr {$tap % 2 ? 1 : -1}]
    set y0   [expr {$sign * $pad_low}]
    set y1   [expr {$sign * $pad_high}]
    set end  [expr {$sign * $stub_end}]
    set left [expr {[unit_x $tap] - $half_pad}]
    set right [expr {[unit_x [expr {$tap + 1}]] + $half_pad}]
    rect metal1 $left [expr {min($y0, $y1)}] $right [expr {max($y0, $y1)}]
    set middle [expr {($y0 + $y1) / 2.0}]
    via1 $x $middle 1.0 1.0
    rect metal2 [expr {$x - 0.53}] [expr {min($middle, $end)}] [expr {$x + 0.53}] [expr {max($middle, $end)}]
    set inside [expr {$end - $sign * 0.5}]
    mark tap$tap metal2 [expr {$x - 0.5}] [expr {min($inside, $end)}] [expr {$x + 0.5}] [expr {max($inside, $end)}]
}

# dummies, both ends on the guard ring, and the GND end beside them
foreach {position side} {0 -1 11 1} {
    set inner [expr {[unit_x $position] - $side * $half_pad}]
    set outer [expr {$side * $ring_x}]
    rect metal1 [expr {min($inner, $outer)}] $pad_low [expr {max($inner, $outer)}] $pad_high
    rect metal1 [expr {min($inner, $outer)}] [expr {-$pad_high}] [expr {max($inner, $outer)}] [expr {-$pad_low}]
}
rect metal1 [unit_x 0] [expr {-$pad_high}] [unit_x 1] [expr {-$pad_low}]

# SENSE end
set x [unit_x 10]
set middle [expr {-($pad_low + $pad_high) / 2.0}]
via1 $x $middle 1.0 1.0
rect metal2 [expr {$x - 0.53}] [expr {-$stub_end}] [expr {$x + 0.53}] $middle

#----------------------------------------------------------------------
# Tap switches
#----------------------------------------------------------------------
# Each device column is lifted to metal2, and metal3 bars at y = 3, 0
# and -3 join tap5, FB and tap4.

# columns to metal2
foreach x [list $xp12 $xn12 $xn15 $xp15] {
    foreach side {-1 1} {
        set center [expr {$x + $side * $column}]
        rect metal1 [expr {$center - 0.16}] -4.6 [expr {$center + 0.16}] 4.6
        rect via1   [expr {$center - 0.13}] -4.5 [expr {$center + 0.13}] 4.5
        rect metal2 [expr {$center - 0.16}] -4.55 [expr {$center + 0.16}] 4.55
    }
}

# wells to their taps
rect metal1 [expr {$xp12 - 1.1}] -0.5 [expr {$xp12 - 0.4}] 0.5
rect metal1 [expr {$xp15 + 0.4}] -0.5 [expr {$xp15 + 1.1}] 0.5

# tap5, FB and tap4 bars
rect metal3 [expr {$lane - 0.3}] 2.75 [expr {$xn12 + $column + 0.3}] 3.25
rect metal3 [expr {$xp12 + $column - 0.3}] -0.25 61.0 0.25
rect metal3 [expr {$lane - 0.3}] -3.25 [expr {$xp15 + $column + 0.3}] -2.75
foreach x [list [expr {$xp12 - $column}] [expr {$xn12 + $column}]] {
    via2 $x 3.0
}
foreach x [list [expr {$xp12 + $column}] [expr {$xn12 - $column}] \
               [expr {$xn15 + $column}] [expr {$xp15 - $column}]] {
    via2 $x 0.0
}
foreach x [list [expr {$xn15 - $column}] [expr {$xp15 + $column}]] {
    via2 $x -3.0
}

# tap5 and tap4 from the string
set top 38.0
rect metal2 -0.53 $stub_end 0.53 [expr {$top + 0.3}]
via2 0.0 $top 0.5
rect metal3 -0.3 [expr {$top - 0.3}] [expr {$lane + 0.3}] [expr {$top + 0.3}]
rect metal3 [expr {$lane - 0.3}] 2.75 [expr {$lane + 0.3}] [expr {$top + 0.3}]
set x4 [expr {-$pitch}]
rect metal2 [expr {$x4 - 0.53}] [expr {-$top - 0.3}] [expr {$x4 + 0.53}] [expr {-$stub_end}]
via2 $x4 [expr {-$top}] 0.5
rect metal3 [expr {$x4 - 0.3}] [expr {-$top - 0.3}] [expr {$lane + 0.3}] [expr {-$top + 0.3}]
rect metal3 [expr {$lane - 0.3}] [expr {-$top - 0.3}] [expr {$lane + 0.3}] -2.75

# gates: SELH on top, SELHB below
foreach x [list $xp12 $xn15] {
    rect metal1 [expr {$x - 0.23}] 5.2 [expr {$x + 0.23}] 7.4
}
rect metal1 [expr {$xp12 - 0.23}] 7.0 [expr {$xp15 + 1.5}] 7.4
foreach x [list $xn12 $xp15] {
    rect metal1 [expr {$x - 0.23}] -7.4 [expr {$x + 0.23}] -5.2
}
rect metal1 [expr {$xn12 - 0.23}] -7.4 [expr {$xp15 + 1.5}] -7.0

# NMOS guard rings to the string ring
rect metal1 [expr {$ring_x - 0.16}] -9.55 [expr {$ring_x + 0.16}] -8.95
via1 $ring_x -9.25
foreach x [list $xn12 $xn15] {
    set side [expr {$x - 1.065}]
    rect metal1 [expr {$side - 0.16}] -5.6 [expr {$side + 0.16}] -4.4
    via1 $side -5.0
    rect metal2 [expr {$side - 0.16}] -9.5 [expr {$side + 0.16}] -5.0
}
rect metal2 [expr {$ring_x - 0.16}] -9.5 [expr {$xn15 - 0.905}] -9.0

#----------------------------------------------------------------------
# Labels
#----------------------------------------------------------------------
mark SENSE metal2 [expr {[unit_x 10] - 0.5}] [expr {-$stub_end}] [expr {[unit_x 10] + 0.5}] [expr {-$stub_end + 0.5}] 1
mark FB    metal3 60.5 -0.25 61.0 0.25 2
mark SELH  metal1 [expr {$xp15 + 1.0}] 7.0 [expr {$xp15 + 1.5}] 7.4 3
mark SELHB metal1 [expr {$xp15 + 1.0}] -7.4 [expr {$xp15 + 1.5}] -7.0 4
mark GND   metal1 -37.7 -1.0 -37.47 1.0 5

#----------------------------------------------------------------------
# Save
#----------------------------------------------------------------------
select top cell
drc check
drc catchup
puts "feedback_divider: [drc listall count total] Magic DRC errors"
save build/layout/feedback_divider
quit -noprompt
