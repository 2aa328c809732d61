# havloop wordline driver

set height 6.215
set output build/layout/wordline_driver.gds

# set the device rows and channel heights, from the lower edge
set n_base 0.30
set p_top 5.80
set low_pad 1.62
set tap_row 0.6
set tap_row_p 5.5
set row_track 4.2
set join_height 2.4
set bridge_height 2.0
array set track {RWL 2.1 WWL 2.58 WWLB 3.06 RWLB 3.54}

source layout/shapes.tcl

proc active_half {w} { return [expr {max($w, 0.3) / 2.0}] }
proc metal_half {w} { return [expr {max(0.08, ($w - 0.14) / 2.0)}] }
proc poly_half {w} { return [expr {$w / 2.0 + 0.18}] }
proc terminal {w} { return [expr {$w < 0.3 ? 0.285 : 0.255}] }

# find the centre heights of the two device rows
proc n_centre {w} { global n_base; return [expr {$n_base + [active_half $w]}] }
proc p_centre {w} { global p_top; return [expr {$p_top - [active_half $w]}] }

# place a generated device with its gate, or the middle of two gates, at x
proc device {type w nf x y name} {
    set cell [magic::gencell_makecell sg13g2::$type w $w l 0.13 nf $nf m 1 \
        viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
}

proc stub {x y1 y2} {
    rect poly [expr {$x - 0.065}] [expr {min($y1, $y2)}] [expr {$x + 0.065}] [expr {max($y1, $y2)}]
}

proc jog {x1 x2 y} {
    rect poly [expr {min($x1, $x2) - 0.065}] [expr {$y - 0.065}] [expr {max($x1, $x2) + 0.065}] [expr {$y + 0.065}]
}

proc gate_pad {x y} {
    centred poly $x $y 0.15 0.15
    centred m1 $x $y 0.22 0.105
    centred pc $x $y 0.08 0.08
}

proc strap {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc hbar {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
}

proc via {x y} {
    centred via1 $x $y 0.1 0.1
}

proc m2_track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# stack a pad up to a Metal3 line, the Metal2 landing along the row
proc stack_wide {x y} {
    centred m2 $x $y 0.24 0.15
    centred via1 $x $y 0.1 0.1
    centred via2 $x $y 0.1 0.1
}

proc stack_tall {x y} {
    centred m2 $x $y 0.15 0.24
    centred via1 $x $y 0.1 0.1
    centred via2 $x $y 0.1 0.1
}

# tie source terminals to the rails
proc to_vss {x w} {
    strap $x -0.13 [expr {[n_centre $w] + [metal_half $w]}]
}

proc to_vdd {x w} {
    global height
    strap $x [expr {[p_centre $w] - [metal_half $w]}] [expr {$height + 0.13}]
}

# draw an inverter, sources on the left and drains joined on the right
# A PMOS of two fingers has its drain in the middle and a poly bar below.
proc inverter {x wn wp fingers name} {
    device sg13_lv_nmos $wn 1 $x [n_centre $wn] XN$name
    to_vss [expr {$x - [terminal $wn]}] $wn
    set bottom [expr {[n_centre $wn] - [metal_half $wn]}]
    if {$fingers == 2} {
        set finger [expr {$wp / 2.0}]
        device sg13_lv_pmos $finger 2 [expr {$x + 0.255}] [p_centre $finger] XP$name
        to_vdd [expr {$x - 0.255}] $finger
        to_vdd [expr {$x + 0.765}] $finger
        set low [expr {[p_centre $finger] - [poly_half $finger]}]
        rect poly [expr {$x - 0.065}] [expr {$low - 0.13}] [expr {$x + 0.575}] $low
        stub $x [expr {[n_centre $wn] + [poly_half $wn]}] $low
        set top [expr {[p_centre $finger] + [metal_half $finger]}]
    } else {
        device sg13_lv_pmos $wp 1 $x [p_centre $wp] XP$name
        to_vdd [expr {$x - [terminal $wp]}] $wp
        stub $x [expr {[n_centre $wn] + [poly_half $wn]}] [expr {[p_centre $wp] - [poly_half $wp]}]
        set top [expr {[p_centre $wp] + [metal_half $wp]}]
    }
    rect m1 [expr {$x + 0.125}] $bottom [expr {$x + 0.385}] $top
    return [expr {$x + 0.255}]
}

# put an input pad left of a gate column
# Its poly is as tall as the pad, because a narrower jog leaves a Gat.b notch.
proc input_pad {x y} {
    rect poly [expr {$x - 0.45}] [expr {$y - 0.15}] [expr {$x + 0.065}] [expr {$y + 0.15}]
    gate_pad [expr {$x - 0.3}] $y
}

# draw the NAND2 of an enable (column at x, NMOS at VSS) and ROW (right)
proc nand {x enable_name row_name} {
    global join_height low_pad row_track tap_row tap_row_p
    set right [expr {$x + 1.5}]
    device sg13_lv_nmos 0.8 1 $x [n_centre 0.8] XN$enable_name
    device sg13_lv_nmos 0.8 1 $right [n_centre 0.8] XN$row_name
    device sg13_lv_pmos 0.8 1 $x [p_centre 0.8] XP$enable_name
    device sg13_lv_pmos 0.8 1 $right [p_centre 0.8] XP$row_name
    to_vss [expr {$x - 0.255}] 0.8
    to_vdd [expr {$x - 0.255}] 0.8
    to_vdd [expr {$right + 0.255}] 0.8
    foreach column [list $x $right] {
        stub $column [expr {[n_centre 0.8] + [poly_half 0.8]}] [expr {[p_centre 0.8] - [poly_half 0.8]}]
    }

    # join the series node and the parallel drains
    rect m1 [expr {$x + 0.125}] [expr {[n_centre 0.8] - 0.13}] [expr {$right - 0.125}] [expr {[n_centre 0.8] + 0.13}]
    rect m1 [expr {$x + 0.125}] [expr {[p_centre 0.8] - [metal_half 0.8]}] [expr {$right - 0.125}] [expr {$tap_row_p + 0.13}]

    # join the PMOS drains to the NMOS drain across the channel
    set middle [expr {$x + 0.6}]
    strap $middle [expr {$join_height - 0.105}] $tap_row_p
    hbar [expr {$middle - 0.13}] [expr {$right + 0.385}] $join_height
    set out [expr {$right + 0.255}]
    strap $out [expr {[n_centre 0.8] - [metal_half 0.8]}] [expr {$join_height + 0.105}]

    # land the enable under its line and ROW on its track
    gate_pad $x $low_pad
    stack_wide $x $low_pad
    input_pad $right $row_track
    via [expr {$right - 0.3}] $row_track

    # take the output onto both row-level tracks
    via $out $tap_row
    via $middle $tap_row_p
    return [list $out $middle]
}

# draw an always-on transmission gate, NMOS and PMOS in columns of their own
# Each gate strap runs to the far rail through the other device's empty slot.
proc pass_gate {x name} {
    global height low_pad tap_row tap_row_p
    set w 0.8
    set next [expr {$x + 1.3}]
    device sg13_lv_nmos $w 1 $x [n_centre $w] XN$name
    stub $x [expr {[n_centre $w] + [poly_half $w]}] $low_pad
    gate_pad $x $low_pad
    strap $x $low_pad [expr {$height + 0.13}]
    via [expr {$x - 0.255}] $tap_row
    via [expr {$x + 0.255}] $tap_row

    set gate_low 3.96
    device sg13_lv_pmos $w 1 $next [p_centre $w] XP$name
    stub $next $gate_low [expr {[p_centre $w] - [poly_half $w]}]
    gate_pad $next $gate_low
    strap $next -0.13 $gate_low
    via [expr {$next - 0.255}] $tap_row_p

    # join the two outputs down a line clear of the PMOS gate strap
    set line [expr {$next + 0.55}]
    rect m1 [expr {$next + 0.125}] [expr {[p_centre $w] - [metal_half $w]}] [expr {$line + 0.08}] [expr {[p_centre $w] + [metal_half $w]}]
    rect m1 [expr {$line - 0.13}] [expr {$tap_row - 0.15}] [expr {$line + 0.13}] [expr {[p_centre $w] + [metal_half $w]}]
    via $line $tap_row
    m2_track [expr {$x + 0.105}] [expr {$line + 0.15}] $tap_row
    return $line
}

# draw one path: the NAND, two inverters to the low-active line, and the
# pass gate and an inverter to the high-active line
proc path {x enable high low} {
    global low_pad bridge_height track tap_row tap_row_p
    lassign [nand $x X${enable}A X${enable}R] out middle

    set second [expr {$x + 2.8}]
    hbar $out [expr {$second - 0.3}] $bridge_height
    input_pad $second $bridge_height
    set delayed [inverter $second 0.4 1.4 1 ${enable}2]

    set third [expr {$x + 4.1}]
    hbar $delayed [expr {$third - 0.3}] $bridge_height
    input_pad $third $bridge_height
    set low_out [inverter $third 1.0 2.0 2 ${enable}3]
    via [expr {$third + 0.255}] $track($low)

    set gate [expr {$x + 5.4}]
    m2_track [expr {$out - 0.15}] [expr {$gate - 0.105}] $tap_row
    m2_track [expr {$middle - 0.15}] [expr {$gate + 1.3 - 0.105}] $tap_row_p
    set line [pass_gate $gate ${enable}T]

    set first [expr {$x + 8.0}]
    hbar $line [expr {$first - 0.3}] $low_pad
    input_pad $first $low_pad
    inverter $first 1.0 2.0 2 ${enable}1
    via [expr {$first + 0.255}] $track($high)
    return [list [expr {$third + 0.255}] [expr {$first + 0.255}]]
}

# tie the substrate on the lower edge and the n-well under the upper rail
proc ties {x} {
    global height
    box values [grid [expr {$x + 0.37}]] -0.08 [grid [expr {$x + 1.23}]] 0.08
    sg13g2::subconn_draw
    set y [expr {$height - 0.45}]
    rect nsd [expr {$x + 0.33}] [expr {$y - 0.15}] [expr {$x + 1.47}] [expr {$y + 0.15}]
    rect m1 [expr {$x + 0.42}] [expr {$y - 0.08}] [expr {$x + 1.38}] [expr {$y + 0.08}]
    rect nsc [expr {$x + 0.47}] [expr {$y - 0.08}] [expr {$x + 1.33}] [expr {$y + 0.08}]
    rect m1 [expr {$x + 0.7}] $y [expr {$x + 1.1}] $height
}

load wordline_driver

ties 0

# draw the write path
set write_x 2.4
lassign [path $write_x W WWL WWLB] wwlb_x wwl_x

# draw the sleep inverter and the write-line clamps beside it
set sleep_x 12.2
set clamp_x [expr {$sleep_x + 1.3}]
set sleep_pad 1.9
set clamp_pad 4.0
device sg13_lv_nmos 0.15 1 $sleep_x [n_centre 0.15] XNS
device sg13_lv_pmos 0.3 1 $sleep_x [p_centre 0.3] XPS
to_vss [expr {$sleep_x - 0.285}] 0.15
to_vdd [expr {$sleep_x - 0.255}] 0.3
stub $sleep_x [expr {[n_centre 0.15] + [poly_half 0.15]}] [expr {[p_centre 0.3] - [poly_half 0.3]}]
set sleep_b [expr {$sleep_x + 0.27}]
rect m1 [expr {$sleep_x + 0.155}] [expr {[n_centre 0.15] - [metal_half 0.15]}] [expr {$sleep_x + 0.385}] [expr {[p_centre 0.3] + [metal_half 0.3]}]
input_pad $sleep_x $sleep_pad
jog $sleep_x $clamp_x $sleep_pad
stack_tall [expr {$sleep_x - 0.3}] $sleep_pad

device sg13_lv_nmos 0.5 1 $clamp_x [n_centre 0.5] XNC
device sg13_lv_pmos 1.0 1 $clamp_x [p_centre 1.0] XPC
to_vss [expr {$clamp_x - 0.255}] 0.5
to_vdd [expr {$clamp_x - 0.255}] 1.0
stub $clamp_x [expr {[n_centre 0.5] + [poly_half 0.5]}] [expr {$sleep_pad + 0.065}]
stub $clamp_x [expr {$clamp_pad - 0.15}] [expr {[p_centre 1.0] - [poly_half 1.0]}]
input_pad $clamp_x $clamp_pad
hbar $sleep_b [expr {$clamp_x - 0.3}] $clamp_pad
set drain [expr {$clamp_x + 0.255}]
strap $drain [expr {[n_centre 0.5] - [metal_half 0.5]}] [expr {$track(WWL) + 0.15}]
strap $drain [expr {$track(WWLB) - 0.15}] [expr {[p_centre 1.0] + [metal_half 1.0]}]
via $drain $track(WWL)
via $drain $track(WWLB)

# draw the read path
set read_x 14.8
lassign [path $read_x R RWL RWLB] rwlb_x rwl_x

# tie the right-hand end
set tie_x 23.9
ties $tie_x
set width 25.7

# draw the rails and the n-well band
# VDD stops 0.3 um short of the right edge, because the array's rail at that
# height is VDDA.
rect m1 0 -0.13 $width 0.13
rect m1 0 [expr {$height - 0.13}] [expr {$width - 0.3}] [expr {$height + 0.13}]
rect nwell 0 2.82 $width $height

# run the lines to the right edge, each from its first drain
m2_track [expr {$wwl_x - 0.15}] $width $track(WWL)
m2_track [expr {$wwlb_x - 0.15}] $width $track(WWLB)
m2_track [expr {$rwlb_x - 0.15}] $width $track(RWLB)
m2_track [expr {$rwl_x - 0.15}] $width $track(RWL)
m2_track 0 [expr {$read_x + 1.5 - 0.15}] $row_track

# cross the cell with the enables and the latched sleep on Metal3
foreach name {SLEEP WEN REN} x [list [expr {$sleep_x - 0.3}] $write_x $read_x] {
    rect m3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    box values [grid [expr {$x - 0.1}]] 0.2 [grid [expr {$x + 0.1}]] 0.6
    label $name c m3
}

# label the ports
foreach name {RWL WWL WWLB RWLB} {
    box values [grid [expr {$width - 0.4}]] [grid [expr {$track($name) - 0.1}]] [grid $width] [grid [expr {$track($name) + 0.1}]]
    label $name c m2
}
box values 0 [grid [expr {$row_track - 0.1}]] 0.4 [grid [expr {$row_track + 0.1}]]
label ROW c m2
box values 2 -0.13 3 0.13
label VSS c m1
box values 2 [grid [expr {$height - 0.13}]] 3 [grid [expr {$height + 0.13}]]
label VDD c m1

# write the layout
puts "wordline_driver: [grid $width] x $height um"
file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
