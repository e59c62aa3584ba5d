# drawing helpers sourced by every block script; coordinates in um on the 5 nm grid

set grid 0.005
set extent 0

proc on_grid {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a kit generator cell centred on x with its bottom at y; returns its width and height
proc place {generator name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [on_grid [expr {$x - ($x2 - $x1) / 2}]]um [on_grid $y]um
    set ::extent [expr {max($::extent, abs($x) + ($x2 - $x1) / 2)}]
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# metal1 to metal3 on a metal2 pad large enough for its minimum area
proc stack {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via1 $x $y 0.15
    square via2 $x $y 0.15
}

proc port_label {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}

# the track of a net in a zone, with x recorded so that the track spans its uses
proc use {zone net x} {
    if {![info exists ::track($zone,$net)]} {
        error "zone $zone has no track for $net"
    }
    lappend ::uses($zone,$net) $x
    return $::track($zone,$net)
}

# every zone's metal3 tracks, each spanning its uses
proc draw_tracks {} {
    foreach key [array names ::uses] {
        lassign [split $key ,] zone net
        set xs [lsort -real $::uses($key)]
        set level $::track($key)
        set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
        set half [expr {max(([lindex $xs end] - [lindex $xs 0]) / 2 + 0.25, 0.4)}]
        rect m3 [expr {$middle - $half}] [expr {$level - 0.1}] [expr {$middle + $half}] \
            [expr {$level + 0.1}]
    }
}

# a metal4 riser joining one net's tracks in several zones, perhaps a via4 above them, and
# perhaps reaching further levels
set risers {}
proc riser {net x zones {via4 {}} {reach {}}} {
    set levels $reach
    foreach zone $zones {
        set level [use $zone $net $x]
        square via3 $x $level 0.1
        lappend levels $level
    }
    if {$via4 ne {}} {
        square via4 $x $via4 0.1
        lappend levels $via4
    }
    set low [expr {[tcl::mathfunc::min {*}$levels] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$levels] + 0.15}]
    foreach other $::risers {
        lassign $other other_net other_x other_low other_high
        if {abs($other_x - $x) < 0.6 && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
            error "risers of $net and $other_net collide at x = $x"
        }
    }
    lappend ::risers [list $net $x $low $high]
    set ::extent [expr {max($::extent, abs($x) + 0.15)}]
    rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}

# a substrate tie strip across the block at the present height
set ties {}
proc tie_strip {} {
    set ::y [expr {$::y + 0.3}]
    lappend ::ties $::y
    set ::y [expr {$::y + 0.7}]
}

# finger pitch, 0.32 um more than the cell (l + 0.68)
proc slot {length} {
    return [expr {$length + 1.0}]
}

# the n-well from -x to x with its n+ ring, tied to VDD on the pmos_strips track; returns the
# ring's inner x
proc well_ring {well_x well_bottom well_top} {
    rect nwell -$well_x $well_bottom $well_x $well_top
    set ring_in [expr {$well_x - 0.6}]
    foreach side {-1 1} {
        set x [expr {$side * $ring_in}]
        rect nsc [expr {$x - 0.2}] [expr {$well_bottom + 0.4}] [expr {$x + 0.2}] \
            [expr {$well_top - 0.4}]
        set via_x [expr {$side * ($ring_in + 0.7)}]
        set level [use pmos_strips VDD $via_x]
        rect m1 [expr {$x + $side * 0.2}] [expr {$level - 0.2}] $via_x [expr {$level + 0.2}]
        stack $via_x $level
    }
    foreach level [list [expr {$well_bottom + 0.4}] [expr {$well_top - 0.8}]] {
        rect nsc -$ring_in $level $ring_in [expr {$level + 0.4}]
    }
    return $ring_in
}

# the top cell's GDS in build/layout, its generator cells in a folder of their own
proc finish {cell} {
    select top cell
    catch {cellname delete (UNNAMED)}
    set folder [file normalize build/layout/$cell]
    file mkdir $folder
    cd $folder
    writeall force
    gds write ../$cell.gds
    puts "$cell: [lrange [box values] 0 end]"
    quit -noprompt
}
