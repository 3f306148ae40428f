#======================================================================
# error_amp.tcl  error amplifier layout from the kit's generators
#======================================================================

set build build/layout
file mkdir $build

#----------------------------------------------------------------------
# Geometry helpers
#----------------------------------------------------------------------
proc grid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.2} $level]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::via${level}_draw
}

# tap strip between two points
proc tap {kind x1 y1 x2 y2} {
    lassign [dict get {n {mvnsd mvnsc} p {mvpsd mvpsc}} $kind] diffusion contact
    set horizontal [expr {abs($y2 - $y1) < abs($x2 - $x1)}]
    box values [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um \
        [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um
    if {$horizontal} {
        sky130::draw_contact [expr {abs($x2 - $x1)}] 0 0.12 0.08 0.17 $diffusion $contact li horz
        rect mcon $x1 [expr {$y1 - 0.085}] $x2 [expr {$y1 + 0.085}]
        rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.115}] [expr {$x2 + 0.06}] [expr {$y1 + 0.115}]
    } else {
        sky130::draw_contact 0 [expr {abs($y2 - $y1)}] 0.12 0.08 0.17 $diffusion $contact li vert
        rect mcon [expr {$x1 - 0.085}] $y1 [expr {$x1 + 0.085}] $y2
        rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.06}] [expr {$x1 + 0.115}] [expr {$y2 + 0.06}]
    }
}

#----------------------------------------------------------------------
# Device cells
#----------------------------------------------------------------------
set made {}

proc mos_cell {kind w l nf} {
    set name [string map {. p} "${kind}fet_${w}_${l}_${nf}"]
    if {$name ni $::made} {
        load $name -force
        set p [sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_defaults]
        foreach {key value} [list w $w l $l nf $nf guard 0 botc 0] {dict set p $key $value}
        sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_draw $p
        load error_amp_draft
        lappend ::made $name
    }
    return $name
}

proc res_cell {width l} {
    set name [string map {. p} "res_${width}_${l}"]
    if {$name ni $::made} {
        load $name -force
        set p [sky130::sky130_fd_pr__res_high_po_${width}_defaults]
        foreach {key value} [list l $l nx 1 guard 0] {dict set p $key $value}
        sky130::sky130_fd_pr__res_high_po_${width}_draw $p
        load error_amp_draft
        lappend ::made $name
    }
    return $name
}

proc cap_cell {side units} {
    set name [string map {. p} "cap_${side}_${units}"]
    if {$name ni $::made} {
        load $name -force
        set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        foreach {key value} [list w $side l $side nx 1 ny $units] {dict set p $key $value}
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
        load error_amp_draft
        lappend ::made $name
    }
    return $name
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

#----------------------------------------------------------------------
# Channel tracks
#----------------------------------------------------------------------
# Every net runs on horizontal m2 tracks; nets that leave a channel
# climb an m3 spine in the lane between the transistors and resistors.
set segments [dict create]

proc pin {net x y} {
    dict lappend ::segments $net [list $y $x $x]
    via 1 $x $y
}

proc sd_stub {net x ytop ytrack} {
    rect m1 [expr {$x - 0.13}] $ytop [expr {$x + 0.13}] $ytrack
    pin $net $x $ytrack
}

#----------------------------------------------------------------------
# Transistor rows
#----------------------------------------------------------------------
# Each entry: name kind w l nf even odd gate. The even columns start
# at the left edge; a gate net of "tie" ties a dummy to its sources.
set pitch 0.6
set x_left 0.0
set gap 1.0

proc row {ycursor devices sd_nets gate_nets {tap_kind ""} {gap_tap ""}} {
    global pitch x_left gap
    set spacing [expr {$gap_tap eq "" ? $gap : 2.0}]
    set n [llength $sd_nets]
    set y_low [expr {$ycursor + 0.5}]
    set k [expr {$n - 1}]
    foreach net $sd_nets {
        dict set track $net [expr {$y_low + $k * $pitch}]
        incr k -1
    }
    set ybase [expr {$y_low + ($n - 1) * $pitch + 1.0}]

    # place the devices left to right
    set x $x_left
    set gate_top 0
    set laid {}
    foreach device $devices {
        lassign $device name kind w l nf even odd gate
        set span [expr {$nf * ($l + 0.29) + 0.29}]
        set xc [expr {$x + $span / 2.0}]
        set offset [expr {$kind eq "p" ? 0.18 : 0.155}]
        set rise [expr {$kind eq "p" ? 0.32 : 0.275}]
        place [mos_cell $kind $w $l $nf] $xc [expr {$ybase + $w / 2.0 + $offset}]
        set ygate [expr {$ybase + $w + $rise}]
        set gate_top [expr {max($gate_top, $ygate)}]
        lappend laid [list $xc $w $l $nf $even $odd $gate $ygate]
        set x [expr {$x + $span + $spacing}]
    }
    set x_right [expr {$x - $spacing}]
    set ygt0 [expr {$gate_top + 1.0}]
    set k 0
    foreach net $gate_nets {
        dict set gtrack $net [expr {$ygt0 + $k * $pitch}]
        incr k
    }

    foreach entry $laid {
        lassign $entry xc w l nf even odd gate ygate
        # source and drain columns down to their tracks
        for {set i 0} {$i <= $nf} {incr i} {
            set xcol [expr {$xc + ($i - $nf / 2.0) * ($l + 0.29)}]
            set net [expr {$i % 2 ? $odd : $even}]
            sd_stub $net $xcol [expr {$ybase + 0.1}] [dict get $track $net]
        }
        # gate strap and its stub up to the gate track
        set x0 [expr {$xc - $nf / 2.0 * ($l + 0.29) + 0.145 + 0.04}]
        set x1 [expr {$xc + $nf / 2.0 * ($l + 0.29) - 0.145 - 0.04}]
        rect m1 $x0 [expr {$ygate - 0.115}] $x1 [expr {$ygate + 0.115}]
        if {$gate eq "tie"} {
            set xcol [expr {$xc - $nf / 2.0 * ($l + 0.29)}]
            rect m1 [expr {$xcol - 0.115}] [expr {$ybase + $w - 0.1}] [expr {$xcol + 0.115}] [expr {$ygate + 0.115}]
            rect m1 [expr {$xcol - 0.115}] [expr {$ygate - 0.115}] $x0 [expr {$ygate + 0.115}]
        } else {
            set yt [dict get $gtrack $gate]
            rect m1 [expr {$xc - 0.13}] $ygate [expr {$xc + 0.13}] $yt
            pin $gate $xc $yt
        }
    }

    # well and substrate taps on the supply track
    set supply [lindex $sd_nets end]
    if {$gap_tap ne ""} {
        set wide [tcl::mathfunc::max {*}[lmap entry $laid {lindex $entry 1}]]
        set yt [dict get $track $supply]
        foreach left [lrange $laid 0 end-1] right [lrange $laid 1 end] {
            lassign $left xa wa la nfa
            lassign $right xb wb lb nfb
            set xg [expr {($xa + $nfa / 2.0 * ($la + 0.29) + $xb - $nfb / 2.0 * ($lb + 0.29)) / 2.0}]
            tap $gap_tap $xg $ybase $xg [expr {$ybase + $wide}]
            rect m1 [expr {$xg - 0.115}] $yt [expr {$xg + 0.115}] $ybase
            pin $supply $xg $yt
        }
    }
    if {$tap_kind ne ""} {
        set yt [dict get $track $supply]
        tap $tap_kind [expr {$x_left - 0.5}] $yt [expr {$x_right + 0.5}] $yt
        pin $supply [expr {$x_left - 0.5}] $yt
    }
    set ytop [expr {$ygt0 + ([llength $gate_nets] - 1) * $pitch + 0.8}]
    return [list $ytop $ybase $x_right [dict get $track $supply]]
}

#----------------------------------------------------------------------
# Floorplan: transistors
#----------------------------------------------------------------------
load error_amp_draft -force

set nmos_out {
    {xmn3    n 5 2   18 GND   OUT    IBIAS}
    {xmnoff4 n 4 0.5 1  OUT   GND    ENB}
    {xmnoff3 n 1 0.5 1  V1    MIR    ENB}
    {xmnoff2 n 1 0.5 1  REPN  GND    ENB}
    {xmnoff1 n 1 0.5 1  IBIAS GND    SHDN}
    {xmnss   n 1 0.5 1  REFSS GND    ENB}
    {xmnb0   n 2 2   2  GND   IBIAS  IBIAS}
    {xmnss1  n 2 2   1  GND   SSB    IBIAS}
    {xmnb1   n 4 2   4  BDEG  PBIAS  IBIAS}
}
set nmos_mirror {
    {dummy   n 4 6 1 GND GND tie}
    {xmn1    n 4 6 1 MIR GND MIR}
    {xmn2    n 4 6 1 V1  GND MIR}
    {xmn2    n 4 6 1 V1  GND MIR}
    {xmn1    n 4 6 1 MIR GND MIR}
    {dummy   n 4 6 1 GND GND tie}
}
set nmos_replica {
    {dummy   n 2 6 1 GND  GND tie}
    {xmnlh   n 2 6 1 LSP  GND REPN}
    {xmnrep  n 2 6 1 REPN GND REPN}
    {xmnls   n 2 6 1 V1   GND REPN}
    {xmnls   n 2 6 1 V1   GND REPN}
    {xmnrep  n 2 6 1 REPN GND REPN}
    {xmnlh   n 2 6 1 LSP  GND REPN}
    {dummy   n 2 6 1 GND  GND tie}
}
set pmos_shift {
    {dummy   p 3  6   1 VPUMP VPUMP tie}
    {xmplh   p 3  6   1 LSP   VPUMP LSP}
    {xmpls   p 3  6   1 G2    VPUMP LSP}
    {xmpls   p 3  6   1 G2    VPUMP LSP}
    {xmplh   p 3  6   1 LSP   VPUMP LSP}
    {dummy   p 3  6   1 VPUMP VPUMP tie}
    {xmprep  p 10 1   1 REPP  VPUMP REPP}
    {xmpsw   p 4  0.5 1 REPP  REPT  ENHB}
    {xmpsls  p 4  0.5 1 G2    LST   ENHB}
}
set pmos_out {
    {xmp3    p 10 1   20 VPUMP OUT   G2}
    {xmtail  p 4  4   4  VPUMP TAIL  PBIAS}
    {xmpb0   p 4  4   1  PBIAS VPUMP PBIAS}
    {xmpoff2 p 1  0.5 1  LSP   VPUMP ENH}
    {xmpoff3 p 2  0.5 1  G2    VPUMP ENH}
}
set pmos_soft {
    {xmpss1  p 4  4   1  SSB   VPUMP SSB}
    {xmpss0  p 3  4   1  REFSS VPUMP SSB}
}
# Input pair, A B B A with dummies, wells on the tail; the soft-start
# input is one more finger at the left end, which leaves each half of
# the pair the same neighbour. Well taps sit in
# every gap because the fingers are too long for the ring alone to hold
# latch-up distance.
set pmos_pair {
    {dummy   p 25 2 1 TAIL TAIL tie}
    {xmpss   p 25 2 1 TAIL V1   REFSS}
    {xmp1    p 25 2 4 TAIL V1   INP}
    {xmp2    p 25 2 4 TAIL MIR  INN}
    {xmp2    p 25 2 4 TAIL MIR  INN}
    {xmp1    p 25 2 4 TAIL V1   INP}
    {dummy   p 25 2 1 TAIL TAIL tie}
}

set y 7.0
lassign [row $y $nmos_out {OUT V1 MIR REPN IBIAS REFSS BDEG PBIAS SSB GND} {IBIAS ENB SHDN} p] y - r1
lassign [row $y $nmos_mirror {MIR V1 GND} {MIR} p] y - r2
lassign [row $y $nmos_replica {REPN LSP V1 GND} {REPN} p] y - r3

set y [expr {$y + 2.5}]
set well_bottom [expr {$y - 0.3}]
lassign [row $y $pmos_shift {LSP G2 REPP REPT LST VPUMP} {LSP REPP ENHB} n] y - r4
lassign [row $y $pmos_out {OUT TAIL PBIAS LSP G2 VPUMP} {G2 PBIAS ENH} n] y - r5
lassign [row $y $pmos_soft {SSB REFSS VPUMP} {SSB} n] y - r7
set well_top $y
set x_right [expr {max($r1, $r2, $r3, $r4, $r5, $r7)}]

set y [expr {$y + 3.5}]
lassign [row $y $pmos_pair {V1 MIR TAIL} {REFSS INP INN} "" n] y - r6 tail_y
set x_right [expr {max($x_right, $r6)}]

# guard ring of the pair, tied to the tail
set ring_x1 [expr {$x_left - 1.5}]
set ring_x2 [expr {$r6 + 1.5}]
set ring_y2 [expr {$y + 0.3}]
tap n $ring_x1 $tail_y $ring_x2 $tail_y
tap n $ring_x1 $ring_y2 $ring_x2 $ring_y2
tap n $ring_x1 [expr {$tail_y + 0.3}] $ring_x1 [expr {$ring_y2 - 0.3}]
tap n $ring_x2 [expr {$tail_y + 0.3}] $ring_x2 [expr {$ring_y2 - 0.3}]
foreach xr [list $ring_x1 $ring_x2] {
    rect li [expr {$xr - 0.085}] $tail_y [expr {$xr + 0.085}] $ring_y2
    rect m1 [expr {$xr - 0.115}] $tail_y [expr {$xr + 0.115}] $ring_y2
}
pin TAIL $ring_x1 $tail_y

#----------------------------------------------------------------------
# Wells
#----------------------------------------------------------------------
rect nwell [expr {$x_left - 1.5}] [expr {$well_bottom}] [expr {$x_right + 1.5}] [expr {$well_top - 0.2}]
rect nwell [expr {$ring_x1 - 0.6}] [expr {$tail_y - 0.6}] [expr {$ring_x2 + 0.6}] [expr {$ring_y2 + 0.6}]
set top_of_devices [expr {$ring_y2 + 0.6}]

#----------------------------------------------------------------------
# Spine lane
#----------------------------------------------------------------------
set spine_nets {GND VPUMP IBIAS ENB ENH ENHB SHDN INN INP OUT PBIAS TAIL MIR
                V1 G2 LSP REPN REPP REPT LST REFSS SSB BDEG CZ}
set x_lane [expr {$x_right + 3.0}]
set spine_x [dict create]
foreach net $spine_nets {
    dict set spine_x $net [expr {$x_lane + [dict size $spine_x] * 0.9}]
}

proc pin2 {net x y} {
    dict lappend ::segments $net [list $y $x $x]
    via 2 $x $y
}

#----------------------------------------------------------------------
# Resistor strings
#----------------------------------------------------------------------
# R_LS and R_REP alternate between dummies; every strip's lower head
# sits on one line.
set x_res [expr {$x_lane + [llength $spine_nets] * 0.9 + 2.5}]
set y_res 8.0
set strips {
    {0p35 142 GND   GND}
    {0p35 142 LST   LS1}
    {0p35 142 REPT  REP1}
    {0p35 142 LS2   LS1}
    {0p35 142 REP2  REP1}
    {0p35 142 LS2   LS3}
    {0p35 142 REP2  REP3}
    {0p35 142 LS4   LS3}
    {0p35 142 REPN  REP3}
    {0p35 121 LS4   V1}
    {0p35 142 GND   GND}
    {0p35 34  GND   BDEG}
    {0p69 41  V1    CZ}
}
set lower_order {LS2 0 LS4 0 REP2 1 LST 2 REPT 3 REPN 4 GND 5 V1 6}
set upper_order {LS1 0 LS3 0 REP1 1 REP3 1 V1 2 GND 3 BDEG 4 CZ 5}
set y_upper [expr {$y_res + 142 + 2.0 + 2.05}]

set x $x_res
foreach strip $strips {
    lassign $strip width l lower upper
    place [res_cell $width $l] $x [expr {$y_res + $l / 2.0 + 1.0}]
    set y_low [expr {$y_res - 2.05 - [dict get $lower_order $lower] * $pitch}]
    sd_stub $lower $x $y_res $y_low
    set y_high [expr {$y_upper + [dict get $upper_order $upper] * $pitch}]
    sd_stub $upper $x [expr {$y_res + $l + 2.0}] $y_high
    set x [expr {$x + 2.0}]
}
set x_res_end $x

#----------------------------------------------------------------------
# MIM capacitors
#----------------------------------------------------------------------
# Each is a column of four units no larger than 30 um. The top plate
# leaves through m4 and a via3 below the column, the bottom plate
# through m3.
set caps {
    {28.4  REFSS GND}
    {22.4  REPP  REPN}
    {17.91 G2    V1}
    {23.4  OUT   CZ}
}
set cap_order {REFSS 0 GND 1 REPP 2 REPN 3 G2 4 V1 5 OUT 6 CZ 7}
set y_cap 0.0
set x [expr {$x_res_end + 3.0}]
foreach cap $caps {
    lassign $cap side top bottom
    set half [expr {$side / 2.0 + 0.93}]
    set xc [expr {$x + $half}]
    place [cap_cell $side 4] $xc [expr {$y_cap + 2 * ($side + 1.6)}]

    set xt [expr {$xc - 0.73}]
    set yt [expr {$y_cap - 2.5 - [dict get $cap_order $top] * $pitch}]
    rect m4 [expr {$xc - 0.99}] [expr {$y_cap - 1.6}] [expr {$xc - 0.47}] [expr {$y_cap + 0.1}]
    via 3 $xt [expr {$y_cap - 1.3}]
    rect m3 [expr {$xt - 0.2}] [expr {$y_cap - 1.3}] [expr {$xt + 0.2}] $yt
    pin2 $top $xt $yt

    set xb [expr {$xc + $side / 2.0 + 0.5}]
    set yb [expr {$y_cap - 2.5 - [dict get $cap_order $bottom] * $pitch}]
    rect m3 [expr {$xb - 0.2}] [expr {$y_cap + 1.2}] [expr {$xb + 0.2}] $yb
    pin2 $bottom $xb $yb
    set x [expr {$xc + $half + 2.0}]
}

#----------------------------------------------------------------------
# Tracks and spines
#----------------------------------------------------------------------
set spine_top [dict create]
dict for {net pieces} $segments {
    set spans [dict create]
    foreach piece $pieces {
        lassign $piece y x1 x2
        set key [format %.3f $y]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] a b
            set x1 [expr {min($a, $x1)}]
            set x2 [expr {max($b, $x2)}]
        }
        dict set spans $key [list $x1 $x2]
    }
    set ys {}
    dict for {y span} $spans {
        lassign $span x1 x2
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set x1 [expr {min($x1, $sx)}]
            set x2 [expr {max($x2, $sx)}]
            via 2 $sx $y
            lappend ys $y
        }
        rect m2 [expr {$x1 - 0.13}] [expr {$y - 0.15}] [expr {$x2 + 0.13}] [expr {$y + 0.15}]
    }
    if {[llength $ys] > 0} {
        set sx [dict get $spine_x $net]
        set ys [lsort -real $ys]
        set y1 [lindex $ys 0]
        set y2 [expr {max([lindex $ys end], $y1 + 2.0)}]
        rect m3 [expr {$sx - 0.2}] [expr {$y1 - 0.2}] [expr {$sx + 0.2}] [expr {$y2 + 0.2}]
        dict set spine_top $net $y2
    }
}

#----------------------------------------------------------------------
# Flatten, label and save
#----------------------------------------------------------------------
select top cell
flatten error_amp
load error_amp

set index 1
foreach net {VPUMP GND INP INN OUT IBIAS ENH ENHB ENB SHDN V1} {
    set sx [dict get $spine_x $net]
    set yt [dict get $spine_top $net]
    box values [grid [expr {$sx - 0.2}]]um [grid [expr {$yt - 0.2}]]um [grid [expr {$sx + 0.2}]]um [grid [expr {$yt + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}
# inner nets probed by the regulator testbenches
foreach net {G2 TAIL REFSS} {
    set sx [dict get $spine_x $net]
    set yt [dict get $spine_top $net]
    box values [grid [expr {$sx - 0.2}]]um [grid [expr {$yt - 0.2}]]um [grid [expr {$sx + 0.2}]]um [grid [expr {$yt + 0.2}]]um
    label $net c metal3
}

select top cell
drc check
drc catchup
set errors [drc listall why]
puts "error_amp: [llength [dict keys $errors]] DRC rule kinds"
foreach {why boxes} $errors {puts "  [llength $boxes]  $why  [lrange $boxes 0 2]"}
save $build/error_amp
quit -noprompt
