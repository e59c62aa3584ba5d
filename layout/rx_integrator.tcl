# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rx_integrator.tcl
#
# Every finger is one generator cell, so that fingers of different devices can be interleaved.
# Sizes are per finger: the schematic's w is the finger width times its ng.

source [file join [file dirname [info script]] draw.tcl]
drc off
crashbackups stop
load rx_integrator -silent

set pitch 0.6
set margin 0.9

set devices [dict create]
proc device {name kind width length fingers drain gate source} {
    dict set ::devices $name [dict create kind $kind w $width l $length fingers $fingers \
        drain $drain gate $gate source $source]
}

# input pair
set pair_w 5
set pair_l 1
set pair_fingers 4
device M1P nmos $pair_w $pair_l $pair_fingers PN INP TAILI
device M1N nmos $pair_w $pair_l $pair_fingers PP INN TAILI
device DUMMY nmos $pair_w $pair_l 2 VSS VSS VSS

# cross pair
set cross_w 2.5
set cross_l 2
set cross_base 2
set cross_fast_w 3.75
set cross_fast_l 1
set cross_fast 2
device M3B nmos $cross_w $cross_l $cross_base PN PP TAILX
device M4B nmos $cross_w $cross_l $cross_base PP PN TAILX
device M3F nmos $cross_fast_w $cross_fast_l $cross_fast PN PP TAILXF
device M4F nmos $cross_fast_w $cross_fast_l $cross_fast PP PN TAILXF
device DUMMY_CROSS nmos $cross_fast_w $cross_fast_l 2 VSS VSS VSS

# cascodes
set cascode_w 0.5
set cascode_l 5
set cascode_base 2
set cascode_fast_w 0.975
set cascode_fast_l 2.5
set cascode_fast 2
device M5P nmos $cascode_w $cascode_l $cascode_base DP VCAS PP
device M5N nmos $cascode_w $cascode_l $cascode_base DN VCAS PN
device M5PF nmos $cascode_fast_w $cascode_fast_l $cascode_fast DP VCASF PP
device M5NF nmos $cascode_fast_w $cascode_fast_l $cascode_fast DN VCASF PN
device DUMMY_CASCODE nmos $cascode_w $cascode_l 2 VSS VSS VSS
device DUMMY_CASCODE_FAST nmos $cascode_fast_w $cascode_fast_l 2 VSS VSS VSS

# tail mirrors
set tail_w 2
set tail_l 2
set tail_input 3
set tail_input_fast 9
set tail_cross 1
set tail_cross_fast 3
device MTI nmos $tail_w $tail_l $tail_input TAILI VBN VSS
device MTIF nmos $tail_w $tail_l $tail_input_fast TAILI VBNF VSS
device MTX nmos $tail_w $tail_l $tail_cross TAILX VBN VSS
device MTXF nmos $tail_w $tail_l $tail_cross_fast TAILXF VBNF VSS
device DUMMY_TAIL nmos $tail_w $tail_l 2 VSS VSS VSS

# mode switches
set switch_w 0.5
set switch_l 0.13
device MFB nmos $switch_w $switch_l 1 VBN FAST VBNF
device MFBD nmos $switch_w $switch_l 1 VBNF SLOW VSS
device MFC nmos $switch_w $switch_l 1 VCAS FAST VCASF
device MFCD nmos $switch_w $switch_l 1 VCASF SLOW VSS
device MFCP pmos $switch_w $switch_l 1 VCASF SLOW VCAS

# CS switches
set cs_switch_w 1
set cs_switch_l 0.13
device MCSP nmos $cs_switch_w $cs_switch_l 1 CSBP SLOW VSS
device MCSN nmos $cs_switch_w $cs_switch_l 1 CSBN SLOW VSS

# precharge and steering
set precharge_w 3
set precharge_l 0.13
set precharge_fingers 2
set steer_w 1
set steer_l 0.13
device MPP pmos $precharge_w $precharge_l $precharge_fingers OUTP PRE_N VDD
device MPN pmos $precharge_w $precharge_l $precharge_fingers OUTN PRE_N VDD
device MDP pmos $steer_w $steer_l 1 DP INT_N OUTP
device MDN pmos $steer_w $steer_l 1 DN INT_N OUTN
device MVP pmos $steer_w $steer_l 1 DP INT VDD
device MVN pmos $steer_w $steer_l 1 DN INT VDD

# capacitors
set cf_size 10
set cs_size 12.8

# drawing

# finger orders

proc centroid {a b count} {
    set names {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend names [expr {$i % 4 == 0 || $i % 4 == 3 ? $a : $b}]
    }
    return $names
}

# each device's fingers split in halves about the centre, odd ones in the middle
proc mirrored {args} {
    set left {}
    foreach name $args {set taken($name) 0}
    set more 1
    while {$more} {
        set more 0
        foreach name $args {
            if {$taken($name) < [dict get $::devices $name fingers] / 2} {
                lappend left $name
                incr taken($name)
                set more 1
            }
        }
    }
    set middle {}
    foreach name $args {
        if {[dict get $::devices $name fingers] % 2} {lappend middle $name}
    }
    return [concat $left $middle [lreverse $left]]
}

# zones of metal3 tracks, one a net, from the bottom up (a dash leaves a track free)

set y 0
proc zone {name nets} {
    set ::y [expr {$::y + $::margin}]
    foreach net $nets {
        if {$net ne "-"} {set ::track($name,$net) $::y}
        set ::y [expr {$::y + $::pitch}]
    }
    set ::y [expr {$::y - $::pitch + $::margin}]
}


# a row of fingers with their bottoms at y, on slot centres or at a list of centres
# An up row has its gate contacts below and its strips above, and a down row the reverse.
# Drains face away from x = 0, so the two halves of the block mirror each other.
set fingers {}
proc row {names facing slot {centre 0}} {
    set count [llength $names]
    set top $::y
    set places {}
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $names $i]
        set device [dict get $::devices $name]
        set x [expr {[llength $slot] > 1 ? [lindex $slot $i] :
            $centre + ($i - ($count - 1) / 2.0) * $slot}]
        set contacts [expr {$facing eq "up" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        lassign [place sg13_lv_[dict get $device kind] ${name}_[incr ::copies($name)] $x $::y \
            w [dict get $device w] l [dict get $device l] nf 1 m 1 guard 0 viagate 0 doports 0 {*}$contacts] \
            width height
        set top [expr {max($top, $::y + $height)}]
        set pad [expr {$facing eq "up" ? $::y + 0.15 : $::y + $height - 0.15}]
        set sides [list [dict get $device drain] [dict get $device source]]
        if {$x > 0.01} {set sides [lreverse $sides]}
        lappend ::fingers [dict create x $x middle [expr {$::y + $height / 2}] pad $pad \
            facing $facing offset [expr {[dict get $device l] / 2.0 + 0.19}] sides $sides \
            gate [dict get $device gate]]
        lappend places $x
    }
    set ::y $top
    return $places
}

# each finger's strips and gate, to the zones on either side of its row
# Strips of the nets in down, and all of a dummy's, go to the gate zone instead, which keeps
# them away from PP and PN.
proc wire_row {first gate_zone strip_zone {down {}}} {
    foreach finger [lrange $::fingers $first end] {
        dict with finger {
            set dummy [expr {[lsort -unique [concat $sides $gate]] eq "VSS"}]
            foreach net $sides side {-1 1} {
                set zone [expr {$dummy || $net in $down ? $gate_zone : $strip_zone}]
                set strip [expr {$x + $side * $offset}]
                set level [use $zone $net $strip]
                set end [expr {$level > $middle ? $level + 0.15 : $level - 0.15}]
                rect m2 [expr {$strip - 0.1}] $middle [expr {$strip + 0.1}] $end
                square via2 $strip $level 0.1
            }
            set step [expr {$facing eq "up" ? -0.5 : 0.5}]
            set via [expr {$pad + $step}]
            set level [use $gate_zone $gate $x]
            rect m1 [expr {$x - 0.1}] $pad [expr {$x + 0.1}] $via
            square m1 $x $via 0.15
            square via1 $x $via 0.1
            rect m2 [expr {$x - 0.1}] [expr {$via - $step * 0.3}] [expr {$x + 0.1}] \
                [expr {$level + $step * 0.3}]
            square via2 $x $level 0.1
        }
    }
}



# rows and zones from the bottom up

# finger pitch, 0.32 um more than the cell (l + 0.68)
set pair_slot [slot $pair_l]

set tail_row [list MFB DUMMY_TAIL {*}[mirrored MTIF MTI MTXF MTX] DUMMY_TAIL MFBD]
set pair_row [list DUMMY {*}[centroid M1P M1N $pair_fingers] DUMMY]
set cross_row [list DUMMY_CROSS M3F M4F {*}[centroid M4B M3B $cross_base] M4F M3F DUMMY_CROSS]
set cascode_low [list DUMMY_CASCODE {*}[centroid M5N M5P $cascode_base] DUMMY_CASCODE]
set cascode_high [list DUMMY_CASCODE_FAST {*}[centroid M5PF M5NF $cascode_fast] \
    DUMMY_CASCODE_FAST]
set pmos_row [list MVP MDP {*}[lrepeat $precharge_fingers MPP] MFCP \
    {*}[lrepeat $precharge_fingers MPN] MDN MVN]

set bottom_edge $y
set y [expr {$y + 1.0}]
zone tail_gates {VSS SLOW FAST VBNF VBN}
set first [llength $fingers]
set tail_x [row $tail_row up [slot $tail_l]]
zone tail_strips {VSS VBNF VBN TAILXF TAILX TAILI}
wire_row $first tail_gates tail_strips
tie_strip

zone pair_gates {VSS INP INN TAILI}
set first [llength $fingers]
row $pair_row up $pair_slot
# The pair's drains and the cross pair's gate stubs share a zone, which keeps PP and PN
# short, so the cross fingers are placed clear of the pair's drain strips (1.69 um, 3.69 um
# and on from the centre).
zone pair_strips {PN VSS PP}
wire_row $first pair_gates pair_strips TAILI
set first [llength $fingers]
set cross_half {2.5 6.5 9 11 13}
row $cross_row up [concat [lmap x [lreverse $cross_half] {expr {-$x}}] $cross_half]
zone cross_strips {PN TAILXF TAILX PP}
wire_row $first pair_strips cross_strips
tie_strip

# base cascodes below and fast ones above, each row with its own strips, since their
# lengths differ
zone cascode_gates_low {VSS VCAS}
set first [llength $fingers]
row $cascode_low up [slot $cascode_l]
zone cascode_strips_low {PP DP DN PN}
wire_row $first cascode_gates_low cascode_strips_low
zone cascode_strips {PN DN DP PP}
set first [llength $fingers]
row $cascode_high down [slot $cascode_fast_l]
zone cascode_gates {VCASF VSS}
wire_row $first cascode_gates cascode_strips
tie_strip

set y [expr {$y + 0.5}]
set well_bottom $y
zone pmos_gates {FAST SLOW INT PRE_N INT_N}
set row_y $y
set first [llength $fingers]
set pmos_x [row $pmos_row up 1.75]
set pmos_top $y

# the NMOS switches of this band stand outside the well, the CS switches under their capacitors
set well_x [expr {[lindex $pmos_x end] + 2.0}]
set cf_cell [expr {$cf_size + 1.2}]
set cs_cell [expr {$cs_size + 1.2}]
set centre_gap 1.0
set outer_gap 3.0
set cf_x [expr {$centre_gap / 2 + $cf_cell / 2}]
set cs_x [expr {$centre_gap / 2 + $cf_cell + $outer_gap + $cs_cell / 2}]
foreach name {MFC MFCD MCSP MCSN} x [list [expr {-$well_x - 3.0}] [expr {$well_x + 3.0}] -$cs_x $cs_x] {
    set y $row_y
    row $name up 1.75 $x
}
set y $pmos_top
zone pmos_strips {CSBP VSS OUTP DP VDD DN OUTN VCAS VCASF CSBN}
wire_row $first pmos_gates pmos_strips
set well_top $y

# capacitors: CS, CF, CF, CS, with the output risers in the outer gaps and VSS in the middle
set cap_cell [expr {max($cf_cell, $cs_cell)}]
set cap_y [expr {$y + 2.0 + $cap_cell / 2}]
place cap_cmim CSP -$cs_x [expr {$cap_y - $cs_cell / 2}] w $cs_size l $cs_size doports 0
place cap_cmim CFP -$cf_x [expr {$cap_y - $cf_cell / 2}] w $cf_size l $cf_size doports 0
place cap_cmim CFN $cf_x [expr {$cap_y - $cf_cell / 2}] w $cf_size l $cf_size doports 0
place cap_cmim CSN $cs_x [expr {$cap_y - $cs_cell / 2}] w $cs_size l $cs_size doports 0
set y [expr {$cap_y + $cap_cell / 2}]

set cf_low [expr {$cap_y - $cf_cell / 2}]
set cs_low [expr {$cap_y - $cs_cell / 2}]
rect m5 [expr {-$centre_gap / 2 - 0.1}] $cf_low [expr {$centre_gap / 2 + 0.1}] [expr {$cf_low + 3.0}]
riser VSS 0 pmos_strips [expr {$cf_low + 0.5}]

foreach side {-1 1} output {OUTP OUTN} bottom {CSBP CSBN} {
    set gap_x [expr {$side * ($centre_gap / 2 + $cf_cell + $outer_gap / 2)}]
    set inner [expr {$gap_x - $side * ($outer_gap / 2 + 1.3)}]
    set outer [expr {$gap_x + $side * ($outer_gap / 2 + 1.3)}]
    rect m6 $inner [expr {$cap_y - 1.0}] $outer [expr {$cap_y + 1.0}]
    rect m5 [expr {$gap_x - 0.5}] [expr {$cap_y - 1.6}] [expr {$gap_x + 0.5}] [expr {$cap_y + 0.5}]
    square via5 $gap_x $cap_y 0.31
    riser $output $gap_x pmos_strips [expr {$cap_y - 1.2}]

    set tab_x [expr {$side * $cs_x}]
    rect m5 [expr {$tab_x - 0.5}] [expr {$cs_low - 1.2}] [expr {$tab_x + 0.5}] [expr {$cs_low + 0.1}]
    riser $bottom $tab_x pmos_strips [expr {$cs_low - 0.7}]
}

# risers between zones
set tail_left [lindex $tail_x 0]
set tail_right [lindex $tail_x end]
riser PP -0.5 {pair_strips cross_strips cascode_strips_low cascode_strips}
riser PN 0.5 {pair_strips cross_strips cascode_strips_low cascode_strips}
riser TAILI -2.0 {tail_strips pair_gates}
riser TAILX -3.0 {tail_strips cross_strips}
riser TAILXF 3.0 {tail_strips cross_strips}
riser VBN [expr {$tail_left + 1.0}] {tail_gates tail_strips}
riser VBNF [expr {$tail_right - 1.0}] {tail_gates tail_strips}
riser FAST [expr {$tail_left - 1.0}] {tail_gates pmos_gates}
riser SLOW [expr {$tail_right + 1.0}] {tail_gates pmos_gates}
riser VCAS -1.5 {cascode_gates_low pmos_strips}
riser VCASF 1.5 {cascode_gates pmos_strips}
riser DP -4.5 {cascode_strips_low cascode_strips pmos_strips}
riser DN 4.5 {cascode_strips_low cascode_strips pmos_strips}

# substrate ring and ties, VSS
set ring_x [expr {$extent + 1.5}]
set ring_low [expr {$bottom_edge + 0.3}]
set ring_high [expr {$y + 1.5}]
foreach x [list -$ring_x $ring_x] {
    rect psc [expr {$x - 0.2}] $ring_low [expr {$x + 0.2}] $ring_high
}
foreach level [list $ring_low {*}$ties [expr {$ring_high - 0.4}]] {
    rect psc -$ring_x $level $ring_x [expr {$level + 0.4}]
}
# the vias sit on metal1 stubs beside the ring, not on its contacts
foreach zone {tail_gates tail_strips pair_gates pair_strips cascode_gates_low cascode_gates \
        pmos_strips} {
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
foreach {net zone} {INP pair_gates INN pair_gates OUTP pmos_strips OUTN pmos_strips \
        PRE_N pmos_gates INT pmos_gates FAST tail_gates SLOW tail_gates VBN tail_gates \
        VCAS cascode_gates_low INT_N pmos_gates} {
    port_label $net m3 [expr {[lindex [lsort -real $uses($zone,$net)] 0] - 0.2}] $track($zone,$net)
}
port_label VDD m1 [expr {-$ring_in - 0.45}] $track(pmos_strips,VDD)
port_label VSS m1 [expr {0.4 - $ring_x}] $track(pmos_strips,VSS)

finish rx_integrator
