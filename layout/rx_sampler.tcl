# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rx_sampler.tcl
#
# Every finger is one generator cell. The n side of the latch (outn, xn, set_n, Q) is drawn
# left of x = 0 and the p side is its mirror image, so the two decision paths are wired alike.

source [file join [file dirname [info script]] draw.tcl]
drc off
crashbackups stop
load rx_sampler -silent

set pitch 0.6
set margin 0.9

set devices [dict create]
proc device {name kind width length drain gate source {drain_side out}} {
    dict set ::devices $name [dict create kind $kind w $width l $length \
        drain $drain gate $gate source $source drain_side $drain_side]
}

# input pair and clocked tail, two fingers each
# M9's drains face the centre, so xn and xp lie side by side and each drain's only other
# neighbour is its own source; facing out, xp sat between two tail strips and xn beside a
# dummy, which gave 2.7 mV of offset
device M9 nmos 2 0.5 xn INP tail in
device M10 nmos 2 0.5 xp INN tail
device DUMMY nmos 2 0.5 VSS VSS VSS
device M11 nmos 0.5 0.13 tail CLK VSS

# latch
device M5 pmos 1 0.13 outn outp VDD
device M6 pmos 1 0.13 outp outn VDD
device M7 nmos 1 0.13 outn outp xn
device M8 nmos 1 0.13 outp outn xp

# reset
device M1 pmos 0.3 0.13 outn CLK VDD
device M2 pmos 0.3 0.13 outp CLK VDD
device M3 pmos 0.3 0.13 xn CLK VDD
device M4 pmos 0.3 0.13 xp CLK VDD

# buffers
device M12 pmos 0.3 0.13 outn_b outn VDD
device M13 nmos 0.3 0.13 outn_b outn VSS
device M14 pmos 0.3 0.13 set_n outn_b VDD
device M15 nmos 0.3 0.13 set_n outn_b VSS
device M16 pmos 0.3 0.13 outp_b outp VDD
device M17 nmos 0.3 0.13 outp_b outp VSS
device M18 pmos 0.3 0.13 reset_n outp_b VDD
device M19 nmos 0.3 0.13 reset_n outp_b VSS

# SR latch
device M20 pmos 0.5 0.13 Q set_n VDD
device M21 pmos 0.5 0.13 Q QN VDD
device M22 nmos 0.5 0.13 Q set_n q_stack
device M23 nmos 0.5 0.13 q_stack QN VSS
device M24 pmos 0.5 0.13 QN reset_n VDD
device M25 pmos 0.5 0.13 QN Q VDD
device M26 nmos 0.5 0.13 QN reset_n qn_stack
device M27 nmos 0.5 0.13 qn_stack Q qn_stack2
device M28 nmos 0.5 0.13 qn_stack2 EN VSS
device M29 pmos 0.5 0.13 QN EN VDD

# zones of metal3 tracks from the bottom up
# A braced group shares one track, each net in its own stretch of it.

set y 0
proc zone {name groups} {
    set ::y [expr {$::y + $::margin}]
    foreach group $groups {
        foreach net $group {
            set ::track($name,$net) $::y
        }
        set ::y [expr {$::y + $::pitch}]
    }
    set ::y [expr {$::y - $::pitch + $::margin}]
}


# metal2 stubs, checked for room against every other net's
set stubs {}
proc stub {net x low high} {
    lassign [lsort -real [list $low $high]] low high
    foreach other $::stubs {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < 0.41 && $low < $other_high + 0.21 \
                && $other_low < $high + 0.21} {
            error "stubs of $net and $other_net collide at x = $x"
        }
    }
    lappend ::stubs [list $net $x $low $high]
    rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# a row of fingers on slot centres with their bottoms at y; a dash leaves a slot empty
# An up row has its gate contacts below and its strips above, and a down row the reverse.
# Drains face away from x = 0 unless a device says in.
set fingers {}
proc row {names facing slot} {
    set count [llength $names]
    set top $::y
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $names $i]
        if {$name eq "-"} continue
        set device [dict get $::devices $name]
        set x [expr {($i - ($count - 1) / 2.0) * $slot}]
        set contacts [expr {$facing eq "up" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        lassign [place sg13_lv_[dict get $device kind] ${name}_[incr ::copies($name)] $x $::y \
            w [dict get $device w] l [dict get $device l] nf 1 m 1 guard 0 viagate 0 doports 0 {*}$contacts] \
            width height
        set top [expr {max($top, $::y + $height)}]
        set pad [expr {$facing eq "up" ? $::y + 0.15 : $::y + $height - 0.15}]
        set sides [list [dict get $device drain] [dict get $device source]]
        if {($x > 0.01) != ([dict get $device drain_side] eq "in")} {set sides [lreverse $sides]}
        lappend ::fingers [dict create x $x middle [expr {$::y + $height / 2}] pad $pad \
            facing $facing offset [expr {[dict get $device l] / 2.0 + 0.19}] sides $sides \
            gate [dict get $device gate] narrow [expr {[dict get $device w] < 0.5}]]
    }
    set ::y $top
}

# each finger's strips and gate, to the zones on either side of its row; a dummy's strips go
# to the gate zone
proc wire_row {first gate_zone strip_zone} {
    foreach finger [lrange $::fingers $first end] {
        dict with finger {
            set dummy [expr {[lsort -unique [concat $sides $gate]] eq "VSS"}]
            foreach net $sides side {-1 1} {
                set zone [expr {$dummy ? $gate_zone : $strip_zone}]
                set strip [expr {$x + $side * $offset}]
                set level [use $zone $net $strip]
                stub $net $strip $middle [expr {$level > $middle ? $level + 0.15 : $level - 0.15}]
                square via2 $strip $level 0.1
                # the generator's metal1 on a 0.3 um strip is under the minimum area
                if {$narrow} {
                    set away [expr {$facing eq "up" ? 0.35 : -0.35}]
                    rect m1 [expr {$strip - 0.15}] $middle [expr {$strip + 0.15}] [expr {$middle + $away}]
                }
            }
            set step [expr {$facing eq "up" ? -0.5 : 0.5}]
            set via [expr {$pad + $step}]
            set level [use $gate_zone $gate $x]
            rect m1 [expr {$x - 0.1}] $pad [expr {$x + 0.1}] $via
            square m1 $x $via 0.15
            square via1 $x $via 0.1
            stub $gate $x [expr {$via - $step * 0.3}] [expr {$level + $step * 0.3}]
            square via2 $x $level 0.1
        }
    }
}


# rows and zones from the bottom up

set slot 1.13
set pair_slot 1.5
set pair_row {M11 DUMMY M9 M10 M10 M9 DUMMY M11}
set nmos_row {- M23 M22 M15 M13 - - M7 M8 - - M17 M19 M26 M27 M28}
set pmos_row {- M21 M20 M14 M12 M3 M1 M5 M6 M2 M4 M16 M18 M24 M25 M29}

set bottom_edge $y
set y [expr {$y + 1.0}]
# VSS.2 is a second VSS track, which gives each net of a pair the same neighbours
zone pair_gates {CLK VSS INP INN VSS.2}
set first [llength $fingers]
row $pair_row up $pair_slot
# the pair's drains and the latch's sources meet in one zone, so the pair needs no riser;
# tracks of pair nets lie below those of latch nets wherever their stubs share a column
zone core {{Q tail QN} VSS xn xp VSS.2 {outn outp} {outn_b outp_b} {set_n reset_n} \
    {q_stack qn_stack} qn_stack2}
wire_row $first pair_gates core
set first [llength $fingers]
row $nmos_row down $slot
set nmos_top $y
# each column's NMOS and PMOS gates are one net, so one stub crosses the zone
zone gates {VSS outn outp VSS.2 CLK {outn_b outp_b} {set_n reset_n} Q {QN EN}}
wire_row $first gates core
set first [llength $fingers]
set pmos_y $y
row $pmos_row up $slot
zone pmos_strips {{outn outp} {xn xp} {outn_b outp_b} {set_n reset_n} {Q QN} VDD}
wire_row $first gates pmos_strips
set top_edge $y

# risers, each side the mirror of the other; xp's reaches down to xn's track unjoined, so
# both are equally long
riser CLK 0 {pair_gates gates}
foreach side {-1 1} suffix {n p} {
    riser out$suffix [expr {$side * 1.2}] {core gates pmos_strips}
    riser x$suffix [expr {$side * 3.0}] {core pmos_strips} {} $track(core,xn)
    riser out${suffix}_b [expr {$side * 4.2}] {core gates pmos_strips}
}
riser set_n -5.4 {core gates pmos_strips}
riser reset_n 5.4 {core gates pmos_strips}
riser Q -6.6 {core gates pmos_strips}
riser QN 6.6 {core gates pmos_strips}

# each net of a pair spans the mirror image of the other's stretch
foreach {zone a b} {pair_gates INP INN core xn xp} {
    set mirror_a [lmap x $uses($zone,$b) {expr {-$x}}]
    set mirror_b [lmap x $uses($zone,$a) {expr {-$x}}]
    lappend uses($zone,$a) {*}$mirror_a
    lappend uses($zone,$b) {*}$mirror_b
}

# well and its ring, VDD
set well_x [expr {([llength $pmos_row] - 1) / 2.0 * $slot + 2.0}]
set well_bottom [expr {$pmos_y - 1.6}]
set well_top $top_edge
set ring_in [well_ring $well_x $well_bottom $well_top]

# substrate ring, VSS
set ring_x [expr {$well_x + 2.3}]
set ring_low [expr {$bottom_edge + 0.3}]
set ring_high [expr {$top_edge + 1.5}]
foreach x [list -$ring_x $ring_x] {
    rect psc [expr {$x - 0.2}] $ring_low [expr {$x + 0.2}] $ring_high
}
foreach level [list $ring_low [expr {$ring_high - 0.4}]] {
    rect psc -$ring_x $level $ring_x [expr {$level + 0.4}]
}
foreach {zone net} {pair_gates VSS pair_gates VSS.2 core VSS core VSS.2 gates VSS gates VSS.2} {
    foreach side {-1 1} {
        set x [expr {$side * ($ring_x - 0.7)}]
        set level [use $zone $net $x]
        rect m1 $x [expr {$level - 0.2}] [expr {$side * ($ring_x - 0.2)}] [expr {$level + 0.2}]
        stack $x $level
    }
}

# tracks, with the stretches that share one checked for room
foreach key [array names uses] {
    lassign [split $key ,] zone net
    set xs [lsort -real $uses($key)]
    set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
    set half [expr {max(([lindex $xs end] - [lindex $xs 0]) / 2 + 0.25, 0.4)}]
    lappend stretches($zone,$track($key)) [list [expr {$middle - $half}] [expr {$middle + $half}] $net]
}
foreach key [array names stretches] {
    lassign [split $key ,] zone level
    set previous {}
    foreach stretch [lsort -real -index 0 $stretches($key)] {
        lassign $stretch left right net
        if {$previous ne {} && $left < [lindex $previous 1] + 0.3} {
            error "$net and [lindex $previous 2] overlap on a track of $zone"
        }
        rect m3 $left [expr {$level - 0.1}] $right [expr {$level + 0.1}]
        set previous $stretch
    }
}

# ports
foreach {net zone} {INP pair_gates INN pair_gates CLK pair_gates EN gates Q pmos_strips \
        QN pmos_strips} {
    port_label $net m3 [expr {[lindex [lsort -real $uses($zone,$net)] 0] + 0.1}] $track($zone,$net)
}
port_label VDD m1 [expr {-$ring_in - 0.45}] $track(pmos_strips,VDD)
port_label VSS m1 [expr {0.4 - $ring_x}] $track(core,VSS)

finish rx_sampler
