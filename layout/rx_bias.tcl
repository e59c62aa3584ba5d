# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rx_bias.tcl
#
# Every finger and every resistor segment is one generator cell. Sizes are per finger.

source [file join [file dirname [info script]] draw.tcl]
drc off
crashbackups stop
load rx_bias -silent

set pitch 0.6
set margin 0.9

set devices [dict create]
proc device {name kind width length fingers drain gate source} {
    dict set ::devices $name [dict create kind $kind w $width l $length fingers $fingers \
        drain $drain gate $gate source $source]
}

# beta multiplier core
device M1 nmos 8 1 1 ngate ngate VSS
device M2 nmos 8 1 8 drain2 ngate source2
device DUMMY_CORE nmos 8 1 2 VSS VSS VSS
device M7 nmos 2 0.13 1 pgate EN drain2

# output diode in tail units
device M6 nmos 2 2 4 VBN VBN VSS
device DUMMY_TAIL nmos 2 2 2 VSS VSS VSS

# mirrors
device M3 pmos 2 2 1 pgate pgate VDD
device M4 pmos 2 2 1 ngate pgate VDD
device M5 pmos 2 2 2 VBN pgate VDD
device M16 pmos 2 2 1 hold pgate VDD
device DUMMY_PMOS pmos 2 2 2 VDD VDD VDD

# power-down
device M11 pmos 0.3 0.13 1 en_b EN VDD
device M12 nmos 0.3 0.13 1 en_b EN VSS
device M9 pmos 0.3 0.13 1 pgate EN VDD
device M8 nmos 0.3 0.13 1 ngate en_b VSS
device M10 nmos 0.3 0.13 1 VBN en_b VSS

# start-up
device M13 pmos 0.15 0.13 1 start EN VDD
device M14 pmos 0.15 10 1 start hold VDD
device M15 nmos 8 1 2 start ngate foot
device M17 nmos 0.15 1 1 hold start VSS
device M18 nmos 0.15 1 1 pgate start foot
device M19 nmos 0.5 0.13 1 foot EN VSS

# source resistor: eight series segments of 18.5 um, and a dummy at each end
set segment_w 0.5
set segment_l 18.5
set segments 8
set segment_pitch 1.5

# capacitors
set c1_size 33
set c3_size 6
set c4_size 6

# zones of metal3 tracks, one a net, from the bottom up

set y 0
proc zone {name nets} {
    set ::y [expr {$::y + $::margin}]
    foreach net $nets {
        set ::track($name,$net) $::y
        set ::y [expr {$::y + $::pitch}]
    }
    set ::y [expr {$::y - $::pitch + $::margin}]
}


# a row of fingers on slot centres with their bottoms at y, gate contacts below
# Drains face away from x = 0.
set fingers {}
proc row {names slot {centre 0}} {
    set count [llength $names]
    set top $::y
    set places {}
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $names $i]
        set device [dict get $::devices $name]
        set x [expr {$centre + ($i - ($count - 1) / 2.0) * $slot}]
        set w [dict get $device w]
        set l [dict get $device l]
        # a narrow long gate's full-width contact comes too near the drain and source pads
        set cover [expr {$w < 0.3 && $l > 0.5 ? 40 : 100}]
        lassign [place sg13_lv_[dict get $device kind] ${name}_[incr ::copies($name)] $x $::y \
            w $w l $l nf 1 m 1 guard 0 viagate 0 doports 0 topc 0 botc 1 polycov $cover] width height
        set top [expr {max($top, $::y + $height)}]
        set sides [list [dict get $device drain] [dict get $device source]]
        if {$x > 0.01} {set sides [lreverse $sides]}
        lappend ::fingers [dict create x $x middle [expr {$::y + $height / 2}] pad [expr {$::y + 0.15}] \
            offset [expr {$l / 2.0 + 0.19}] sides $sides gate [dict get $device gate] narrow [expr {$w < 0.5}]]
        lappend places $x
    }
    set ::row_top [expr {max($::row_top, $top)}]
    return $places
}

# each finger's strips to the zone above its row and its gate to the zone below
# A dummy's strips go to the gate zone.
proc wire_row {first gate_zone strip_zone} {
    foreach finger [lrange $::fingers $first end] {
        dict with finger {
            set dummy [expr {[llength [lsort -unique [concat $sides $gate]]] == 1}]
            foreach net $sides side {-1 1} {
                set zone [expr {$dummy ? $gate_zone : $strip_zone}]
                set strip [expr {$x + $side * $offset}]
                set level [use $zone $net $strip]
                set end [expr {$level > $middle ? $level + 0.15 : $level - 0.15}]
                rect m2 [expr {$strip - 0.1}] $middle [expr {$strip + 0.1}] $end
                square via2 $strip $level 0.1
                # the single contacts of a narrow finger sit on pads under the metal1 minimum area
                if {$narrow} {
                    rect m1 [expr {$strip - 0.15}] $middle [expr {$strip + 0.15}] [expr {$middle + 0.35}]
                }
            }
            set via [expr {$pad - 0.5}]
            set level [use $gate_zone $gate $x]
            rect m1 [expr {$x - 0.1}] $pad [expr {$x + 0.1}] $via
            square m1 $x $via 0.15
            square via1 $x $via 0.1
            rect m2 [expr {$x - 0.1}] [expr {$via + 0.15}] [expr {$x + 0.1}] [expr {$level - 0.15}]
            square via2 $x $level 0.1
        }
    }
}




# resistor
set bottom_edge $y
set y [expr {$y + 2.0}]
set res_bottom $y
set columns [expr {$segments + 2}]
set res_x {}
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {($i - ($columns - 1) / 2.0) * $segment_pitch}]
    lassign [place rppd R1_[expr {$i + 1}] $x $y w $segment_w l $segment_l m 1 nx 1 \
        guard 0 bar 0 doports 0] width height
    lappend res_x $x
}
# head contacts, 0.19 um in from the poly ends
set res_top [expr {$y + $height}]
set head_low [expr {$res_bottom + 0.19}]
set head_high [expr {$res_top - 0.19}]
set y $res_top

# segments joined in pairs at alternate ends, both terminals at the top
for {set i 1} {$i < $segments} {incr i} {
    set head [expr {$i % 2 ? $head_low : $head_high}]
    rect m1 [lindex $res_x $i] [expr {$head - 0.145}] [lindex $res_x [expr {$i + 1}]] [expr {$head + 0.145}]
}

# head pads grown to the metal2 minimum area
foreach x $res_x {
    rect m2 [expr {$x - 0.18}] [expr {$head_low - 0.28}] [expr {$x + 0.18}] [expr {$head_low + 0.185}]
    rect m2 [expr {$x - 0.18}] [expr {$head_high - 0.185}] [expr {$x + 0.18}] [expr {$head_high + 0.28}]
}

# Magic writes rppd without EXTBlock, so the top cell carries it as a mask hint.
set extblock [list [expr {[lindex $res_x 0] - 0.43}] [expr {$res_bottom - 0.18}] \
    [expr {[lindex $res_x end] + 0.43}] [expr {$res_top + 0.18}]]

zone core_gates {VSS source2 ngate}
set res_terminals [list VSS VSS {*}[lrepeat [expr {$segments - 2}] {}] source2 VSS]
foreach x $res_x net $res_terminals {
    if {$net eq {}} continue
    set level [use core_gates $net $x]
    rect m2 [expr {$x - 0.1}] $head_high [expr {$x + 0.1}] [expr {$level + 0.15}]
    square via2 $x $level 0.1
}

# beta multiplier: the unit finger in the centre of the eight, start-up fingers outside
set core_row [list M15 DUMMY_CORE M2 M2 M2 M2 M1 M2 M2 M2 M2 DUMMY_CORE M15]
set row_top $y
set first [llength $fingers]
row $core_row [slot 1]
set y $row_top
zone core_strips {VSS ngate drain2 source2 start foot}
wire_row $first core_gates core_strips
tie_strip

# output diode between dummies, power-down and start-up switches either side
zone mid_gates {VSS VBN en_b EN start}
set row_y $y
set row_top $y
set first [llength $fingers]
row [list DUMMY_TAIL M6 M6 M6 M6 DUMMY_TAIL] [slot 2]
row [list M10 M8 M12 M7] 1.75 -13.5
row [list M19 M17 M18] 2.2 13.5
set y $row_top
zone mid_strips {VSS VBN ngate en_b pgate drain2 foot hold}
wire_row $first mid_gates mid_strips
tie_strip

# mirrors, m3 and m4 either side of the centre, m5 split to the ends
set y [expr {$y + 0.5}]
set well_bottom $y
zone pmos_gates {VDD EN pgate hold}
set row_top $y
set first [llength $fingers]
row [list DUMMY_PMOS M5 M3 M16 M4 M5 DUMMY_PMOS] [slot 2]
row [list M11 M9 M13] 1.75 -13.5
set m14_x 16.5
row M14 12 $m14_x
set y $row_top
zone pmos_strips {VSS VDD pgate ngate VBN en_b start hold}
wire_row $first pmos_gates pmos_strips
set well_x [expr {$m14_x + 5.7 + 2.0}]
set well_top $y

# capacitors: c1 on the left, c3 under c4 on the right
set c1_cell [expr {$c1_size + 1.2}]
set c3_cell [expr {$c3_size + 1.2}]
set c4_cell [expr {$c4_size + 1.2}]
set gap 3.0
set caps_low [expr {$y + 2.0}]
set c1_x -5.0
set column_x [expr {$c1_x + $c1_cell / 2 + $gap + $c3_cell / 2}]
set c4_low [expr {$caps_low + $c3_cell + $gap}]
place cap_cmim C1 $c1_x $caps_low w $c1_size l $c1_size wmax 40 lmax 40 doports 0
place cap_cmim C3 $column_x $caps_low w $c3_size l $c3_size doports 0
place cap_cmim C4 $column_x $c4_low w $c4_size l $c4_size doports 0
set y [expr {max($caps_low + $c1_cell, $c4_low + $c4_cell)}]

# top plates out to metal4 through TopMetal1 stubs
proc top_plate {net edge side level riser_x} {
    set inner [expr {$edge - $side * 1.3}]
    set outer [expr {$riser_x + $side * 0.8}]
    rect m6 $inner [expr {$level - 1.0}] $outer [expr {$level + 1.0}]
    rect m5 [expr {$riser_x - 0.5}] [expr {$level - 1.6}] [expr {$riser_x + 0.5}] [expr {$level + 0.5}]
    square via5 $riser_x $level 0.31
    return [expr {$level - 1.2}]
}
set c1_left [expr {$c1_x - $c1_cell / 2}]
set column_right [expr {$column_x + $c3_cell / 2}]
set vbn_x [expr {$c1_left - 1.5}]
set start_x [expr {$column_right + 1.5}]
set hold_x [expr {$column_right + 3.0}]
set vbn_via [top_plate VBN $c1_left -1 [expr {$caps_low + $c1_cell / 2}] $vbn_x]
set start_via [top_plate start $column_right 1 [expr {$caps_low + $c3_cell / 2}] $start_x]
set hold_via [top_plate hold $column_right 1 [expr {$c4_low + $c4_cell / 2}] $hold_x]

# bottom plates: c4 joined to c1 in metal5, c1 and c3 down through vias at their lower edges
rect m5 [expr {$c1_x + $c1_cell / 2 - 0.5}] [expr {$c4_low + 1.0}] \
    [expr {$column_x - $c4_cell / 2 + 0.5}] [expr {$c4_low + 3.0}]

# risers between zones
riser ngate -1.0 {core_gates core_strips mid_strips pmos_strips}
riser source2 1.0 {core_gates core_strips}
riser drain2 -3.0 {core_strips mid_strips}
riser foot 3.0 {core_strips mid_strips}
riser start 5.0 {core_strips mid_gates pmos_strips}
riser en_b -5.0 {mid_gates mid_strips pmos_strips}
riser VBN 7.0 {mid_gates mid_strips pmos_strips}
riser EN -7.0 {mid_gates pmos_gates}
riser pgate -9.0 {mid_strips pmos_gates pmos_strips}
riser hold 9.0 {mid_strips pmos_gates pmos_strips}
riser VDD 11.0 {pmos_gates pmos_strips}
riser VSS -12.0 pmos_strips [expr {$caps_low + 0.3}]
riser VDD $column_x pmos_strips [expr {$caps_low + 0.3}]
riser VBN $vbn_x pmos_strips $vbn_via
riser start $start_x pmos_strips $start_via
riser hold $hold_x pmos_strips $hold_via

# substrate ring and ties, VSS
set ring_x [expr {max($extent, $well_x) + 1.5}]
set ring_low [expr {$bottom_edge + 0.3}]
set ring_high [expr {$y + 1.5}]
foreach x [list -$ring_x $ring_x] {
    rect psc [expr {$x - 0.2}] $ring_low [expr {$x + 0.2}] $ring_high
}
foreach level [list $ring_low {*}$ties [expr {$ring_high - 0.4}]] {
    rect psc -$ring_x $level $ring_x [expr {$level + 0.4}]
}
# the end dummies' lower heads go straight down to the ring
foreach x [list [lindex $res_x 0] [lindex $res_x end]] {
    rect m1 [expr {$x - 0.23}] [expr {$ring_low + 0.2}] [expr {$x + 0.23}] [expr {$head_low + 0.145}]
}
foreach zone {core_gates core_strips mid_gates mid_strips pmos_strips} {
    foreach side {-1 1} {
        set x [expr {$side * ($ring_x - 0.7)}]
        set level [use $zone VSS $x]
        rect m1 $x [expr {$level - 0.2}] [expr {$side * ($ring_x - 0.2)}] [expr {$level + 0.2}]
        stack $x $level
    }
}

# well and its ring, VDD
set ring_in [well_ring $well_x $well_bottom $well_top]

# tracks
draw_tracks

# ports
foreach {net zone} {EN mid_gates VBN mid_gates} {
    port_label $net m3 [expr {[lindex [lsort -real $uses($zone,$net)] 0] - 0.2}] $track($zone,$net)
}
port_label VDD m1 [expr {-$ring_in - 0.45}] $track(pmos_strips,VDD)
port_label VSS m1 [expr {0.4 - $ring_x}] $track(pmos_strips,VSS)

select top cell
property MASKHINTS_EXTBLOCK [join [lmap value $extblock {on_grid $value}]]

finish rx_bias
