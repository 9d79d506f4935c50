# ptat_core layout: core pair and CS1/CS2 array, written to ptat_core.gds in the working folder

snap internal
units internal

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# via1 is drawn 0.32 um long, so the metal reaches 0.085 um past its cut along the track
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect via1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# transistor unit: W = 80 um as four 20 um fingers of L = 4 um, a square cell
set mos_w 20
set mos_l 4
set mos_nf 4
set finger [expr {$mos_l + 0.29}]
set gate_y [expr {$mos_w / 2.0 + 0.275}]

load ptat_core_nunit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    [dict create w $mos_w l $mos_l nf $mos_nf guard 0]]

# the generator leaves each finger's gate contact on its own piece of metal1
set finger_edge [expr {$mos_nf * $finger / 2.0 - 0.165}]
rect m1 -$finger_edge [expr {$gate_y - 0.115}] $finger_edge [expr {$gate_y + 0.115}]
rect m1 -$finger_edge [expr {-$gate_y - 0.115}] $finger_edge [expr {-$gate_y + 0.115}]

# capacitor unit: 7 um x 7 um MIM, about 100 fF; the generator also brings the bottom plate up to
# metal4 at its right edge
set cap_side 7

load ptat_core_cunit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [dict create w $cap_side l $cap_side]]

load ptat_core -silent

# transistor array, 5 x 5: M1 in the centre, M2 around it, a ring of dummies.
# Every unit has the same orientation, so the current runs the same way in all of them.
set mos_pitch_x [expr {$mos_nf * $finger + 0.29 + 1.6}]
set mos_pitch_y [expr {$mos_w + 2 * 0.44 + 1.5}]
set mos_plan {
    {D D D D D}
    {D 2 2 2 D}
    {D 2 1 2 D}
    {D 2 2 2 D}
    {D D D D D}
}

# tracks over each row, offsets from the row centre
set track(d1) 6.0
set track(d2) 2.0
set track(s2) -2.0
set track(VSS) -6.0
set track(gate) $gate_y

set array_left [expr {-($mos_nf * $finger / 2.0 + 0.145)}]
set array_right [expr {4 * $mos_pitch_x + $mos_nf * $finger / 2.0 + 0.145}]
set array_bottom [expr {-($mos_w / 2.0 + 0.44)}]
set array_top [expr {4 * $mos_pitch_y + $mos_w / 2.0 + 0.44}]

# substrate ring, 1.5 um clear of the array
set ring_clear 1.5
set ring_left [expr {$array_left - $ring_clear - 0.145}]
set ring_right [expr {$array_right + $ring_clear + 0.145}]
set ring_bottom [expr {$array_bottom - $ring_clear - 0.145}]
set ring_top [expr {$array_top + $ring_clear + 0.145}]

# spines on metal3, left of the ring, and the VSS bar right of it
set spine_width 1.0
set spine_x(gate) [expr {$ring_left - 8.0}]
set spine_x(d1) [expr {$ring_left - 6.0}]
set spine_x(d2) [expr {$ring_left - 4.0}]
set spine_x(s2) [expr {$ring_left - 2.0}]
set vss_bar_left [expr {$ring_right + 1.5}]
set vss_bar_right [expr {$vss_bar_left + 2.0}]

for {set row 0} {$row < 5} {incr row} {
    set y [expr {$row * $mos_pitch_y}]
    set kinds [lindex $mos_plan [expr {4 - $row}]]
    set active [expr {$row >= 1 && $row <= 3}]

    for {set col 0} {$col < 5} {incr col} {
        set x [expr {$col * $mos_pitch_x}]
        set kind [lindex $kinds $col]
        place ptat_core_nunit $x $y

        switch $kind {
            1 {set drain d1; set source VSS}
            2 {set drain d2; set source s2}
            D {set drain VSS; set source VSS}
        }
        for {set k 0} {$k <= $mos_nf} {incr k} {
            set cx [expr {$x + ($k - $mos_nf / 2.0) * $finger}]
            set net [expr {$k % 2 ? $drain : $source}]
            via1 $cx [expr {$y + $track($net)}]
        }

        if {$kind eq "D"} {
            # dummy gate tied to its outer source column
            set cx [expr {$x - $mos_nf * $finger / 2.0}]
            rect m1 [expr {$cx - 0.115}] [expr {$y + $mos_w / 2.0 - 0.1}] [expr {$cx + 0.28}] [expr {$y + $gate_y + 0.115}]
        } else {
            for {set k 0} {$k < $mos_nf} {incr k} {
                via1 [expr {$x + ($k + 0.5 - $mos_nf / 2.0) * $finger}] [expr {$y + $gate_y}] h
            }
        }
    }

    # metal2 tracks: VSS from the ring's left side to the bar, the others from their spine
    set ty [expr {$y + $track(VSS)}]
    rect m2 [expr {$ring_left - 0.25}] [expr {$ty - 0.25}] $vss_bar_right [expr {$ty + 0.25}]
    via1 $ring_left $ty
    via1 $ring_right $ty
    via2 [expr {($vss_bar_left + $vss_bar_right) / 2.0}] $ty
    if {$active} {
        foreach net {d1 d2 s2 gate} {
            set ty [expr {$y + $track($net)}]
            set sx $spine_x($net)
            rect m2 [expr {$sx - 0.5}] [expr {$ty - 0.25}] [expr {$array_right + 0.5}] [expr {$ty + 0.25}]
            via2 $sx $ty
        }
    }
}

foreach net {gate d1 d2 s2} {
    set sx $spine_x($net)
    set y_low [expr {$mos_pitch_y + $track($net) - 0.5}]
    set y_high [expr {3 * $mos_pitch_y + $track($net) + 0.5}]
    rect m3 [expr {$sx - $spine_width / 2.0}] $y_low [expr {$sx + $spine_width / 2.0}] $y_high
    pin $net metal3 [expr {$sx - $spine_width / 2.0}] $y_low [expr {$sx + $spine_width / 2.0}] [expr {$y_low + 1.0}]
}

# substrate taps between the columns as well, since no n-diffusion may sit 15 um or more from a tap
for {set col 0} {$col < 4} {incr col} {
    set x [expr {($col + 0.5) * $mos_pitch_x}]
    rect psd [expr {$x - 0.205}] $ring_bottom [expr {$x + 0.205}] $ring_top
    rect li [expr {$x - 0.085}] $ring_bottom [expr {$x + 0.085}] $ring_top
    rect psc [expr {$x - 0.085}] [expr {$ring_bottom + 0.5}] [expr {$x + 0.085}] [expr {$ring_top - 0.5}]
}

box values [format %.3fum [expr {($ring_left + $ring_right) / 2.0}]] [format %.3fum [expr {($ring_bottom + $ring_top) / 2.0}]] \
    [format %.3fum [expr {($ring_left + $ring_right) / 2.0}]] [format %.3fum [expr {($ring_bottom + $ring_top) / 2.0}]]
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
        sub_type psub viagl 100 viagr 100]]

# capacitor array, 7 x 6: CS1 (A) 14 and CS2 (B) 6 units common-centroid, a ring of dummies
set cap_plan {
    {D D D D D D D}
    {D A A B A A D}
    {D A B A B A D}
    {D A B A B A D}
    {D A A B A A D}
    {D D D D D D D}
}
set cap_pitch 10.0
set cap_x0 [expr {$vss_bar_right + 8.0}]
set cap_y0 [expr {($array_bottom + $array_top) / 2.0 - 2.5 * $cap_pitch}]

# unit geometry as the generator draws it, from the unit's origin
set cap_offset -0.73
set cap_plate_half 3.305
set cap_bottom_half 3.7
set cap_bottom_side 4.43
set cap_strip_left 3.93

set array_cap_left [expr {$cap_x0 - $cap_bottom_side}]
set array_cap_right [expr {$cap_x0 + 6 * $cap_pitch + $cap_bottom_side}]

# Top plates run to metal4 tracks in the gaps between rows, clear of metal3, so that the
# wiring adds little and about in proportion to each capacitor. Every gap carries one net:
# CS1 in the odd gaps, CS2 in the even ones, and a unit reaches the gap above or below it.
set track_net(1) A
set track_net(2) B
set track_net(3) A
set track_net(4) B
set track_net(5) A
set spine_x(A) [expr {$array_cap_left - 2.0}]
set spine_x(B) [expr {$array_cap_right + 2.0}]
set cap_name(A) cs1
set cap_name(B) cs2

proc gap_y {gap} {
    global cap_y0 cap_pitch
    return [expr {$cap_y0 + ($gap - 0.5) * $cap_pitch}]
}

for {set gap 1} {$gap <= 5} {incr gap} {
    set served($gap) {}
}

for {set row 0} {$row < 6} {incr row} {
    set y [expr {$cap_y0 + $row * $cap_pitch}]
    set kinds [lindex $cap_plan [expr {5 - $row}]]

    # bottom plates of a row joined on metal3
    rect m3 $array_cap_left [expr {$y - $cap_bottom_half}] $array_cap_right [expr {$y + $cap_bottom_half}]

    for {set col 0} {$col < 7} {incr col} {
        set x [expr {$cap_x0 + $col * $cap_pitch}]
        set kind [lindex $kinds $col]
        place ptat_core_cunit $x $y

        if {$kind eq "D"} {
            # dummy top plate tied to its own bottom plate
            rect m4 [expr {$x + 2.5}] [expr {$y - 0.5}] [expr {$x + $cap_strip_left + 0.1}] [expr {$y + 0.5}]
            continue
        }

        set gap [expr {$track_net($row) eq $kind ? $row : $row + 1}]
        set plate_x [expr {$x + $cap_offset}]
        set gy [gap_y $gap]
        if {$gap == $row} {
            rect m4 [expr {$plate_x - 0.5}] [expr {$gy - 0.25}] [expr {$plate_x + 0.5}] [expr {$y - $cap_plate_half + 0.5}]
        } else {
            rect m4 [expr {$plate_x - 0.5}] [expr {$y + $cap_plate_half - 0.5}] [expr {$plate_x + 0.5}] [expr {$gy + 0.25}]
        }
        lappend served($gap) $plate_x
    }
}

# tracks from the spine to the farthest unit they serve
for {set gap 1} {$gap <= 5} {incr gap} {
    set net $track_net($gap)
    set gy [gap_y $gap]
    set xs [lsort -real $served($gap)]
    if {$net eq "A"} {
        rect m4 [expr {$spine_x(A) - 0.5}] [expr {$gy - 0.25}] [expr {[lindex $xs end] + 0.5}] [expr {$gy + 0.25}]
    } else {
        rect m4 [expr {[lindex $xs 0] - 0.5}] [expr {$gy - 0.25}] [expr {$spine_x(B) + 0.5}] [expr {$gy + 0.25}]
    }
}

foreach {net first last} {A 1 5 B 2 4} {
    set sx $spine_x($net)
    set y_low [expr {[gap_y $first] - 0.25}]
    set y_high [expr {[gap_y $last] + 0.25}]
    rect m4 [expr {$sx - 0.5}] $y_low [expr {$sx + 0.5}] $y_high
    pin $cap_name($net) metal4 [expr {$sx - 0.5}] $y_low [expr {$sx + 0.5}] [expr {$y_low + 1.0}]
}

# rows joined through the dummy columns, and the array tied to the VSS bar along its bottom row
foreach col {0 6} {
    set x [expr {$cap_x0 + $col * $cap_pitch}]
    rect m3 [expr {$x - $cap_bottom_side}] [expr {$cap_y0 - $cap_bottom_half}] [expr {$x + $cap_bottom_side}] [expr {$cap_y0 + 5 * $cap_pitch + $cap_bottom_half}]
}
rect m3 $vss_bar_left [expr {$ring_bottom - 0.5}] $vss_bar_right [expr {$ring_top + 0.5}]
rect m3 $vss_bar_right [expr {$cap_y0 - 1.0}] $array_cap_left [expr {$cap_y0 + 1.0}]
pin VSS metal3 $vss_bar_left [expr {$ring_bottom - 0.5}] $vss_bar_right [expr {$ring_bottom + 0.5}]

select top cell
gds write ptat_core.gds
quit -noprompt
