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
