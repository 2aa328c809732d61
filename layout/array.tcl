# havloop cell array

# device widths in um, as in circuits/cell.sp
array set width {
    MN1 0.3  MP1 0.15  MN2 0.4  MP2 1.0
    MNF 0.15 MPF 0.15  MNW 0.2  MPW 0.15  MNR 0.2  MPR 0.15
}

set rows 16
set columns 16
set pitch 3.5
set tie_width 2.0
set track_pitch 0.48
set output build/layout/array.gds

source layout/shapes.tcl

# outline of a generated device from its width
proc active_half {w} { return [expr {max($w, 0.3) / 2.0}] }
proc metal_half {w} { return [expr {max(0.08, ($w - 0.14) / 2.0)}] }
proc poly_half {w} { return [expr {$w / 2.0 + 0.18}] }
proc terminal {w} { return [expr {$w < 0.3 ? 0.285 : 0.255}] }

proc largest {proc names} {
    global width
    set result 0
    foreach name $names { set result [expr {max($result, [$proc $width($name)])}] }
    return $result
}

# generate each device once
foreach name [array names width] {
    set type [expr {[string match MN* $name] ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set device($name) [magic::gencell_makecell sg13g2::$type w $width($name) l 0.13 nf 1 m 1 \
        viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 0]
}

proc place {name x y} {
    global device
    box values 0 0 0 0
    getcell $device($name) child 0 0 parent [grid $x] [grid $y]
    identify $name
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

proc wordline_via {x y} {
    gate_pad $x $y
    centred via1 $x $y 0.1 0.1
}

proc stack {x y} {
    centred m1 $x $y 0.145 0.105
    centred m2 $x $y 0.15 0.24
    centred via1 $x $y 0.1 0.1
    centred via2 $x $y 0.1 0.1
}

# columns of the cell, left to right
set gate_write 0.545
set gate_feedback [expr {$gate_write + 1.2}]
set gate_read [expr {$gate_write + 2.4}]
set x_wbl [expr {$gate_write - 0.285}]
set x_s [expr {$gate_write + 0.285}]
set x_q [expr {$gate_read - 0.285}]
set x_rbl [expr {$gate_read + 0.285}]
set x_sb $gate_feedback
set gate_one [expr {$x_s + 0.4}]
set gate_two [expr {$x_q - 0.255}]
set jog 0.25

# rows of one half, counted from its rail
proc half_rows {inverters gates} {
    set inverter [expr {max(0.31 + [largest metal_half $inverters], [largest poly_half $inverters] + 0.09)}]
    set channel [expr {$inverter + max([largest active_half $inverters] + 0.22, [largest metal_half $inverters] + 0.285)}]
    set gate [expr {$channel + 0.33 + [largest poly_half $gates]}]
    return [list $inverter $channel $gate [expr {[largest active_half $gates] + 0.45}]]
}

lassign [half_rows {MN1 MN2} {MNW MNF MNR}] n_inverter n_channel n_gate n_clear
lassign [half_rows {MP1 MP2} {MPW MPF MPR}] p_inverter p_channel p_gate p_clear
set track(RWL) [expr {$n_gate + $n_clear}]
set track(WWL) [expr {$track(RWL) + $track_pitch}]
set track(WWLB) [expr {$track(WWL) + $track_pitch}]
set track(RWLB) [expr {$track(WWLB) + $track_pitch}]
set height [grid [expr {$track(RWLB) + $p_clear + $p_gate}]]
set well_edge [expr {($n_gate + $height - $p_gate) / 2.0}]

# one half of the cell: inverters at the rail, transmission gates toward the wordlines
proc half {base sign inverter_one inverter_two gates rows} {
    global width gate_write gate_feedback gate_read x_wbl x_s x_q x_rbl x_sb gate_one gate_two
    lassign $rows inverter channel gate
    set y_inverter [expr {$base + $sign * $inverter}]
    set y_channel [expr {$base + $sign * $channel}]
    set y_gate [expr {$base + $sign * $gate}]

    # place the inverters, gate pads over the sources
    place $inverter_one $gate_one $y_inverter
    place $inverter_two $gate_two $y_inverter
    foreach name [list $inverter_one $inverter_two] x [list $gate_one $gate_two] {
        set w $width($name)
        set reach [expr {$y_channel + $sign * 0.065}]
        stub $x $y_inverter $reach
        rect poly [expr {$x - 0.4}] [expr {$y_channel - 0.065}] [expr {$x + 0.065}] [expr {$y_channel + 0.065}]
        gate_pad [expr {$x - 0.4}] $y_channel
        set source [expr {$x - [terminal $w]}]
        rect m1 [expr {$source - 0.13}] $base [expr {$source + 0.13}] $y_inverter
        set drain [expr {$x + [terminal $w]}]
        rect m1 [expr {$drain - 0.13}] $y_inverter [expr {$drain + 0.13}] [expr {$y_channel + $sign * 0.08}]
    }

    # join SB and Q in the channel
    set drain [expr {$gate_one + [terminal $width($inverter_one)]}]
    rect m1 [expr {$drain - 0.13}] [expr {$y_channel - 0.08}] [expr {$gate_two - 0.4}] [expr {$y_channel + 0.08}]
    set drain [expr {$gate_two + [terminal $width($inverter_two)]}]
    rect m1 [expr {min($drain, $x_q) - 0.13}] [expr {$y_channel - 0.08}] [expr {max($drain, $x_q) + 0.13}] [expr {$y_channel + 0.08}]
    stack $x_s $y_channel
    stack $x_sb $y_channel
    stack $x_q $y_channel

    # place the write, feedback and read gates
    lassign $gates write feedback read
    place $write $gate_write $y_gate
    place $feedback $gate_feedback $y_gate
    place $read $gate_read $y_gate
    set half_metal [expr {max([metal_half $width($write)], [metal_half $width($feedback)], [metal_half $width($read)])}]
    rect m1 [expr {$gate_write + [terminal $width($write)] - 0.13}] [expr {$y_gate - $half_metal}] \
        [expr {$gate_feedback - [terminal $width($feedback)] + 0.13}] [expr {$y_gate + $half_metal}]
    rect m1 [expr {$gate_feedback + [terminal $width($feedback)] - 0.13}] [expr {$y_gate - $half_metal}] \
        [expr {$gate_read - [terminal $width($read)] + 0.13}] [expr {$y_gate + $half_metal}]
    foreach x [list $x_wbl $x_rbl] {
        centred m1 $x $y_gate 0.145 0.165
        stack $x $y_gate
    }
    stack $x_s $y_gate
    stack $x_q $y_gate

    # join S and Q of the channel and the gate row
    foreach x [list $x_s $x_q] {
        rect m2 [expr {$x - 0.15}] [expr {min($y_channel, $y_gate) - 0.24}] [expr {$x + 0.15}] [expr {max($y_channel, $y_gate) + 0.24}]
    }
    return $y_gate
}

# draw the cell
load bitcell
set y_n [half 0 1 MN1 MN2 {MNW MNF MNR} [list $n_inverter $n_channel $n_gate]]
set y_p [half $height -1 MP1 MP2 {MPW MPF MPR} [list $p_inverter $p_channel $p_gate]]

# connect the gates to their wordlines
stub $gate_write $y_n $track(WWL)
wordline_via $gate_write $track(WWL)
stub $gate_write $y_p $track(WWLB)
wordline_via $gate_write $track(WWLB)
stub $gate_read $y_n $track(RWL)
wordline_via $gate_read $track(RWL)
stub $gate_read $y_p $track(RWLB)
wordline_via $gate_read $track(RWLB)

# The feedback gates take the wordlines in the opposite order to the write
# gates, so each of their stubs jogs aside to pass the other.
set low [expr {$y_n + [active_half $width(MNF)] + 0.08}]
stub $gate_feedback $y_n [expr {$low + 0.13}]
rect poly [expr {$gate_feedback - $jog - 0.065}] $low [expr {$gate_feedback + 0.065}] [expr {$low + 0.13}]
stub [expr {$gate_feedback - $jog}] $low $track(WWLB)
wordline_via [expr {$gate_feedback - $jog}] $track(WWLB)
set high [expr {$y_p - [active_half $width(MPF)] - 0.08}]
stub $gate_feedback $y_p [expr {$high - 0.13}]
rect poly [expr {$gate_feedback - 0.065}] [expr {$high - 0.13}] [expr {$gate_feedback + $jog + 0.065}] $high
stub [expr {$gate_feedback + $jog}] $high $track(WWL)
wordline_via [expr {$gate_feedback + $jog}] $track(WWL)

# carry S, SB and Q across the wordlines
set top [expr {$height - $p_channel + 0.145}]
foreach x [list $x_s $x_sb $x_q] {
    rect m3 [expr {$x - 0.1}] [expr {$n_channel - 0.145}] [expr {$x + 0.1}] $top
}

# Lines, rails and labels are drawn in the top cell, where signoff reads the
# port labels.
load array
set total_width [expr {3 * $tie_width + $columns * $pitch}]
set total_height [expr {$rows * $height}]

proc column_x {column} {
    global pitch tie_width columns
    return [expr {$tie_width + $column * $pitch + ($column >= $columns / 2 ? $tie_width : 0)}]
}

# place the cells, odd rows mirrored onto the shared rail
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        box values 0 0 0 0
        if {$row % 2 == 0} {
            getcell bitcell child 0 0 parent [grid [column_x $column]] [grid [expr {$row * $height}]]
        } else {
            getcell bitcell v child 0 0 parent [grid [column_x $column]] [grid [expr {($row + 1) * $height}]]
        }
        identify X${row}_$column
    }
}

# draw the rails and n-well bands
for {set row 0} {$row <= $rows} {incr row} {
    rect m1 0 [expr {$row * $height - 0.13}] $total_width [expr {$row * $height + 0.13}]
}
for {set row 0} {$row < $rows} {incr row 2} {
    rect nwell 0 [expr {$row * $height + $well_edge}] $total_width [expr {($row + 2) * $height - $well_edge}]
}

# draw and label the wordlines
for {set row 0} {$row < $rows} {incr row} {
    foreach name {RWL WWL WWLB RWLB} {
        if {$row % 2 == 0} {
            set y [expr {$row * $height + $track($name)}]
        } else {
            set y [expr {($row + 1) * $height - $track($name)}]
        }
        rect m2 0 [expr {$y - 0.1}] $total_width [expr {$y + 0.1}]
        box values 0 [grid [expr {$y - 0.1}]] 0.4 [grid [expr {$y + 0.1}]]
        label $name$row c m2
    }
}

# draw and label the bitlines
for {set column 0} {$column < $columns} {incr column} {
    foreach name {WBL RBL} x [list $x_wbl $x_rbl] {
        set x [expr {[column_x $column] + $x}]
        rect m3 [expr {$x - 0.1}] -0.3 [expr {$x + 0.1}] [expr {$total_height + 0.3}]
        box values [grid [expr {$x - 0.1}]] -0.3 [grid [expr {$x + 0.1}]] 0.1
        label $name$column c m3
    }
}

# Tie columns sit at both edges and in the middle. The n-well tie is painted as
# nsc in nsd, because Magic's ntap types write nBuLay under the whole well.
for {set column 0} {$column <= $columns} {incr column [expr {$columns / 2}]} {
    set x [expr {$column * $pitch + $column / ($columns / 2) * $tie_width}]
    set x_vss [expr {$x + 0.45}]
    set x_vdda [expr {$x + 1.0}]
    set x_vnw [expr {$x + 1.55}]
    for {set row 0} {$row <= $rows} {incr row 2} {
        set y [expr {$row * $height}]
        box values [grid [expr {$x + 0.57}]] [grid [expr {$y - 0.08}]] [grid [expr {$x + 1.43}]] [grid [expr {$y + 0.08}]]
        sg13g2::subconn_draw
        stack $x_vss $y
    }
    for {set row 1} {$row < $rows} {incr row 2} {
        set y [expr {$row * $height}]
        stack $x_vdda $y
        set y [expr {$y + 0.45}]
        rect nsd [expr {$x + 0.43}] [expr {$y - 0.15}] [expr {$x + 1.57}] [expr {$y + 0.15}]
        rect m1 [expr {$x + 0.52}] [expr {$y - 0.08}] [expr {$x + 1.48}] [expr {$y + 0.08}]
        rect nsc [expr {$x + 0.57}] [expr {$y - 0.08}] [expr {$x + 1.43}] [expr {$y + 0.08}]
        stack $x_vnw $y
    }
    foreach name {VSS VDDA VNW} strap [list $x_vss $x_vdda $x_vnw] {
        rect m3 [expr {$strap - 0.1}] -0.3 [expr {$strap + 0.1}] [expr {$total_height + 0.3}]
        if {$column == 0} {
            box values [grid [expr {$strap - 0.1}]] -0.3 [grid [expr {$strap + 0.1}]] 0.1
            label $name c m3
        }
    }
}

# write the layout
puts "array: [grid $total_width] x [grid $total_height] um, cell $pitch x $height um"
file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
