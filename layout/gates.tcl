# havloop logic-gate devices and contacts

# outline of a generated device from its finger width and length
proc metal_half {w} { return [expr {max(0.08, ($w - 0.14) / 2.0)}] }
proc poly_half {w} { return [expr {$w / 2.0 + 0.18}] }
proc terminal {w l} { return [expr {($l + ($w < 0.3 ? 0.44 : 0.38)) / 2.0}] }

# Generate each size of device once. The generator can give two sizes the
# same cell name (w 1.0 nf 2 and w 2.0 nf 6), and the second then redraws
# the first, so each cell is renamed after its size as soon as it is made.
proc device_cell {type w nf l} {
    global cells
    set name [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
    if {![info exists cells($name)]} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf m 1 \
            viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 0]
        cellname rename $cell $name
        set cells($name) 1
    }
    return $name
}

# place a device with its leftmost gate at x and return its terminal x
proc device {type x y w nf {l 0.13}} {
    set cell [device_cell $type $w $nf $l]
    set pitch [expr {2 * [terminal $w $l]}]
    set centre [expr {$x + ($nf - 1) * $pitch / 2.0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $centre] [grid $y]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$x + ($i - 0.5) * $pitch}]
    }
    return $result
}

# poly, gate pads and vias
proc stub {x y1 y2} {
    rect poly [expr {$x - 0.065}] [expr {min($y1, $y2)}] [expr {$x + 0.065}] [expr {max($y1, $y2)}]
}

proc gate_pad {x y} {
    centred poly $x $y 0.15 0.15
    centred m1 $x $y 0.22 0.105
    centred pc $x $y 0.08 0.08
}

proc via1 {x y} {
    centred m1 $x $y 0.13 0.15
    centred via1 $x $y 0.1 0.1
    centred m2 $x $y 0.15 0.15
}

proc via2 {x y} {
    centred m2 $x $y 0.25 0.15
    centred via2 $x $y 0.1 0.1
    centred m3 $x $y 0.15 0.15
}

proc stack {x y} {
    centred m1 $x $y 0.145 0.105
    centred m2 $x $y 0.15 0.24
    centred via1 $x $y 0.1 0.1
    centred via2 $x $y 0.1 0.1
    centred m3 $x $y 0.15 0.15
}

proc wire {layer x1 y1 x2 y2 {half 0.1}} {
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    }
}
