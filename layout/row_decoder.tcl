# havloop row decoder

set height 6.215
set rows 16
set output build/layout/row_decoder.gds

# set the device rows, from the row's VSS edge
set n_base 0.30
set p_top 5.80
set join_height 2.4
set bridge_height 2.0
set row_track 4.2

# place the vertical Metal3 lines, left to right
# The predecoded lines run the whole height at a wide pitch, interleaved to
# keep the coupling between lines that switch together low. The address lines
# end below row 0, so the row gates sit in their place.
set predecoded {PH3 PL3 PH2 PL2 PH1 PL1 PH0 PL0}
set addresses {A3 A2 A1 A0 A3B A2B A1B A0B}
set lines [concat $predecoded $addresses]
foreach name $predecoded {
    set line_x($name) [expr {0.4 + 0.8 * [lsearch $predecoded $name]}]
}
foreach name $addresses {
    set line_x($name) [expr {6.9 + 0.55 * [lsearch $addresses $name]}]
}

# place the gate columns next to the lines and the ties at the right edge
set row_x 7.0
set complement_x 11.6
set first_x 13.6
set second_x 18.0
set tie_x 22.1
set vss_strap [expr {$tie_x + 0.45}]
set vdd_strap [expr {$tie_x + 1.15}]
set well_x 6.2
set width 24.0

source layout/shapes.tcl

# map a row's own heights onto the block
# Rows are mirrored in pairs: an even row has its VSS edge below, an odd row
# above.
proc row_frame {row} {
    global base sign height
    if {$row % 2 == 0} {
        set base [expr {$row * $height}]
        set sign 1
    } else {
        set base [expr {($row + 1) * $height}]
        set sign -1
    }
}

proc Y {local} {
    global base sign
    return [expr {$base + $sign * $local}]
}

proc lrect {layer x1 y1 x2 y2} {
    rect $layer $x1 [Y $y1] $x2 [Y $y2]
}

proc lcentred {layer x y half_x half_y} {
    lrect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc active_half {w} { return [expr {max($w, 0.3) / 2.0}] }
proc metal_half {w} { return [expr {max(0.08, ($w - 0.14) / 2.0)}] }
proc poly_half {w} { return [expr {$w / 2.0 + 0.18}] }
proc n_centre {w} { global n_base; return [expr {$n_base + [active_half $w]}] }
proc p_centre {w} { global p_top; return [expr {$p_top - [active_half $w]}] }

proc device {type w x y {fingers 1}} {
    set cell [magic::gencell_makecell sg13g2::$type w $w l 0.13 nf $fingers m 1 \
        viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid [Y $y]]
}

proc stub {x y1 y2} {
    lrect poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2
}

proc gate_pad {x y} {
    lcentred poly $x $y 0.15 0.15
    lcentred m1 $x $y 0.22 0.105
    lcentred pc $x $y 0.08 0.08
}

# put an input pad left of a gate column
# Its poly is as tall as the pad, because a narrower jog leaves a Gat.b notch.
proc input_pad {x y} {
    lrect poly [expr {$x - 0.45}] [expr {$y - 0.15}] [expr {$x + 0.065}] [expr {$y + 0.15}]
    gate_pad [expr {$x - 0.3}] $y
}

proc strap {x y1 y2} {
    lrect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc hbar {x1 x2 y} {
    lrect m1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
}

proc to_vss {x w} {
    strap $x -0.13 [expr {[n_centre $w] + [metal_half $w]}]
}

proc to_vdd {x w} {
    global height
    strap $x [expr {[p_centre $w] - [metal_half $w]}] [expr {$height + 0.13}]
}

# draw an inverter with its input pad at pad_y, returning the output strap
proc inverter {x pad_y} {
    set wn 0.4
    set wp 0.8
    device sg13_lv_nmos $wn $x [n_centre $wn]
    device sg13_lv_pmos $wp $x [p_centre $wp]
    to_vss [expr {$x - 0.255}] $wn
    to_vdd [expr {$x - 0.255}] $wp
    stub $x [expr {[n_centre $wn] + [poly_half $wn]}] [expr {[p_centre $wp] - [poly_half $wp]}]
    input_pad $x $pad_y
    lrect m1 [expr {$x + 0.125}] [expr {[n_centre $wn] - [metal_half $wn]}] [expr {$x + 0.385}] [expr {[p_centre $wp] + [metal_half $wp]}]
    return [expr {$x + 0.255}]
}

# draw a line driver of four inverters' width, two fingers a side with the
# drains in the middle
proc driver {x pad_y} {
    set wn 0.8
    set wp 1.6
    set middle [expr {$x + 0.255}]
    device sg13_lv_nmos $wn $middle [n_centre $wn] 2
    device sg13_lv_pmos $wp $middle [p_centre $wp] 2
    foreach source [list [expr {$x - 0.255}] [expr {$x + 0.765}]] {
        to_vss $source $wn
        to_vdd $source $wp
    }
    foreach finger [list $x [expr {$x + 0.51}]] {
        stub $finger [expr {[n_centre $wn] + [poly_half $wn]}] [expr {[p_centre $wp] - [poly_half $wp]}]
    }
    lrect poly [expr {$x - 0.45}] [expr {$pad_y - 0.15}] [expr {$x + 0.575}] [expr {$pad_y + 0.15}]
    gate_pad [expr {$x - 0.3}] $pad_y
    lrect m1 [expr {$middle - 0.13}] [expr {[n_centre $wn] - [metal_half $wn]}] [expr {$middle + 0.13}] [expr {[p_centre $wp] + [metal_half $wp]}]
    return $middle
}

# draw a NAND2 and its inverter, returning the pads and the output strap
# Input B is the left column (NMOS at VSS) and A the right (NMOS at the output).
proc gate {x b_y a_y {line_driver 0}} {
    global join_height bridge_height
    set right [expr {$x + 1.5}]
    set w 0.6
    foreach column [list $x $right] {
        device sg13_lv_nmos $w $column [n_centre $w]
        device sg13_lv_pmos $w $column [p_centre $w]
        stub $column [expr {[n_centre $w] + [poly_half $w]}] [expr {[p_centre $w] - [poly_half $w]}]
    }
    to_vss [expr {$x - 0.255}] $w
    to_vdd [expr {$x - 0.255}] $w
    to_vdd [expr {$right + 0.255}] $w

    # join the series node and the parallel drains
    lrect m1 [expr {$x + 0.125}] [expr {[n_centre $w] - 0.13}] [expr {$right - 0.125}] [expr {[n_centre $w] + 0.13}]
    set drains [expr {[p_centre $w] - [metal_half $w]}]
    lrect m1 [expr {$x + 0.125}] $drains [expr {$right - 0.125}] [expr {[p_centre $w] + [metal_half $w]}]

    # join the PMOS drains to the NMOS drain across the channel
    set middle [expr {$x + 0.6}]
    strap $middle [expr {$join_height - 0.105}] $drains
    hbar [expr {$middle - 0.13}] [expr {$right + 0.385}] $join_height
    set out [expr {$right + 0.255}]
    strap $out [expr {[n_centre $w] - [metal_half $w]}] [expr {$join_height + 0.105}]

    gate_pad $x $b_y
    input_pad $right $a_y

    set inverter_x [expr {$x + 2.8}]
    hbar $out [expr {$inverter_x - 0.3}] $bridge_height
    if {$line_driver} {
        set result [driver $inverter_x $bridge_height]
    } else {
        set result [inverter $inverter_x $bridge_height]
    }
    return [list $x [expr {$right - 0.3}] $result]
}

# tap a vertical line onto a pad or strap at gate_x, on Metal2
proc tap {name gate_x y} {
    global line_x line_low line_high
    set x $line_x($name)
    lrect m2 [expr {min($x, $gate_x) - 0.15}] [expr {$y - 0.1}] [expr {max($x, $gate_x) + 0.15}] [expr {$y + 0.1}]
    lcentred via2 $x $y 0.1 0.1
    lcentred via1 $gate_x $y 0.1 0.1
    set at [Y $y]
    if {![info exists line_low($name)] || $at < $line_low($name)} { set line_low($name) $at }
    if {![info exists line_high($name)] || $at > $line_high($name)} { set line_high($name) $at }
}

proc stack {x y} {
    centred m1 $x $y 0.145 0.105
    centred m2 $x $y 0.15 0.24
    centred via1 $x $y 0.1 0.1
    centred via2 $x $y 0.1 0.1
}

# tie the substrate on the VSS edge and the n-well under the VDD rail
proc ties {} {
    global tie_x height
    set x $tie_x
    box values [grid [expr {$x + 0.37}]] [grid [expr {[Y 0] - 0.08}]] [grid [expr {$x + 1.23}]] [grid [expr {[Y 0] + 0.08}]]
    sg13g2::subconn_draw
    set y [expr {$height - 0.45}]
    lrect nsd [expr {$x + 0.33}] [expr {$y - 0.15}] [expr {$x + 1.47}] [expr {$y + 0.15}]
    lrect m1 [expr {$x + 0.42}] [expr {$y - 0.08}] [expr {$x + 1.38}] [expr {$y + 0.08}]
    lrect nsc [expr {$x + 0.47}] [expr {$y - 0.08}] [expr {$x + 1.33}] [expr {$y + 0.08}]
    lrect m1 [expr {$x + 0.7}] $y [expr {$x + 1.1}] $height
    lrect nwell $::well_x 2.82 $::width $height
}

load row_decoder

# draw the predecoder rows below row 0, each with an address complement and
# two predecoded lines
set predecoder {
    -1 A0 {A0B A1B PL0} {A0 A1B PL1}
    -2 A1 {A0B A1 PL2} {A0 A1 PL3}
    -3 A2 {A2B A3B PH0} {A2 A3B PH1}
    -4 A3 {A2B A3 PH2} {A2 A3 PH3}
}
foreach {row address first second} $predecoder {
    row_frame $row
    ties
    set out [driver $complement_x 2.5]
    tap $address [expr {$complement_x - 0.3}] 2.5
    tap ${address}B $out 0.75
    foreach x [list $first_x $second_x] inputs [list $first $second] heights {{1.62 3.0 3.9} {2.05 3.45 4.35}} {
        lassign $inputs b a line
        lassign $heights b_y a_y out_y
        lassign [gate $x $b_y $a_y 1] b_x a_x out
        tap $b $b_x $b_y
        tap $a $a_x $a_y
        tap $line $out $out_y
    }
}

# draw the row gates, ROW leaving the right edge at the wordline driver's height
# Each row gate sits next to the predecoded lines, so their taps stay short.
for {set row 0} {$row < $rows} {incr row} {
    row_frame $row
    ties
    lassign [gate $row_x 1.62 3.0] b_x a_x out
    tap PL[expr {$row % 4}] $b_x 1.62
    tap PH[expr {$row / 4}] $a_x 3.0
    lrect m2 [expr {$out - 0.15}] [expr {$row_track - 0.1}] $width [expr {$row_track + 0.1}]
    lcentred via1 $out $row_track 0.1 0.1
    box values [grid [expr {$width - 0.4}]] [grid [expr {min([Y [expr {$row_track - 0.1}]], [Y [expr {$row_track + 0.1}]])}]] \
        [grid $width] [grid [expr {max([Y [expr {$row_track - 0.1}]], [Y [expr {$row_track + 0.1}]])}]]
    label ROW$row c m2
}

# draw the rails, VSS on even row edges and VDD on odd ones, joined by
# Metal3 straps in the tie column
set bottom [expr {-4 * $height}]
set top [expr {$rows * $height}]
for {set edge -4} {$edge <= $rows} {incr edge} {
    set y [expr {$edge * $height}]
    rect m1 0 [expr {$y - 0.13}] $width [expr {$y + 0.13}]
    stack [expr {$edge % 2 == 0 ? $vss_strap : $vdd_strap}] $y
}
foreach name {VSS VDD} x [list $vss_strap $vdd_strap] {
    rect m3 [expr {$x - 0.1}] [expr {$bottom - 0.15}] [expr {$x + 0.1}] [expr {$top + 0.15}]
    box values [grid [expr {$x - 0.1}]] [grid $bottom] [grid [expr {$x + 0.1}]] [grid [expr {$bottom + 0.4}]]
    label $name c m3
}

# draw the lines, the addresses from the lower edge and the rest between
# their taps
foreach name $lines {
    set x $line_x($name)
    set low [expr {[string match {A[0-3]} $name] ? $bottom : $line_low($name) - 0.15}]
    rect m3 [expr {$x - 0.1}] $low [expr {$x + 0.1}] [expr {$line_high($name) + 0.15}]
    if {[string match {A[0-3]} $name]} {
        box values [grid [expr {$x - 0.1}]] [grid $bottom] [grid [expr {$x + 0.1}]] [grid [expr {$bottom + 0.4}]]
        label $name c m3
    }
}

# write the layout
puts "row_decoder: [grid $width] x [grid [expr {$top - $bottom}]] um, rows from y = 0"
file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
