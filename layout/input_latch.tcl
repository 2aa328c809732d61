# havloop input latch

# device widths and lengths in um, as in circuits/input_latch.sp
array set width {
    MNA 0.6  MPA 1.2  MNK 0.15 MPK 0.15
    MNI 0.3  MPI 0.6  MNF 0.15 MPF 0.15
    MNO 0.6  MPO 1.2
}
array set length {MNK 0.3 MPK 0.3}
set track_pitch 0.48
set cell_width 3.5
set output build/layout/input_latch.gds

source layout/shapes.tcl

proc gate_length {name} {
    global length
    return [expr {[info exists length($name)] ? $length($name) : 0.13}]
}

# outline of a generated device from its width and length
proc active_half {w} { return [expr {max($w, 0.3) / 2.0}] }
proc metal_half {w} { return [expr {max(0.08, ($w - 0.14) / 2.0)}] }
proc poly_half {w} { return [expr {$w / 2.0 + 0.18}] }
proc terminal {name} {
    global width
    return [expr {[gate_length $name] / 2.0 + ($width($name) < 0.3 ? 0.22 : 0.19)}]
}

proc largest {proc names} {
    global width
    set result 0
    foreach name $names { set result [expr {max($result, [$proc $width($name)])}] }
    return $result
}

# generate each device once
foreach name [array names width] {
    set type [expr {[string match MN* $name] ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set device($name) [magic::gencell_makecell sg13g2::$type w $width($name) l [gate_length $name] nf 1 m 1 \
        viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 0]
}

# The core is drawn in a cell of its own with the NMOS half at the bottom,
# and placed upside down, so that the latch has VDD rails at both edges.
load input_latch_core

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

proc clock_via {x y} {
    gate_pad $x $y
    centred via1 $x $y 0.1 0.1
}

proc stack {x y} {
    centred m1 $x $y 0.145 0.105
    centred m2 $x $y 0.15 0.24
    centred via1 $x $y 0.1 0.1
    centred via2 $x $y 0.1 0.1
}

# Columns of the core, left to right. The input gate and the feedback gate
# sit on the clock pair as the cell's write and feedback gates sit on their
# wordlines, with the storage inverter on X and the keeper on XB.
set gate_input 0.545
set gate_feedback [expr {$gate_input + 1.2}]
set x_d [expr {$gate_input - [terminal MNI]}]
set x_x [expr {$gate_input + 0.285}]
set x_xb $gate_feedback
set x_y [expr {$gate_feedback + 0.285 + 0.72}]
set gate_store [expr {$x_x + 0.4}]
set gate_keeper [expr {$x_y - [terminal MNK]}]
set jog 0.25

# rows of one half, counted from its rail
proc half_rows {inverters gates} {
    set inverter [expr {max(0.31 + [largest metal_half $inverters], [largest poly_half $inverters] + 0.09)}]
    set channel [expr {$inverter + max([largest active_half $inverters] + 0.22, [largest metal_half $inverters] + 0.285)}]
    set gate [expr {$channel + 0.33 + [largest poly_half $gates]}]
    return [list $inverter $channel $gate [expr {max([largest active_half $gates] + 0.45, 0.75)}]]
}

lassign [half_rows {MNA MNK} {MNI MNF}] n_inverter n_channel n_gate n_clear
lassign [half_rows {MPA MPK} {MPI MPF}] p_inverter p_channel p_gate p_clear
set track(CLKB) [expr {$n_gate + $n_clear}]
set track(CLK) [expr {$track(CLKB) + $track_pitch}]
set core [grid [expr {$track(CLK) + $p_clear + $p_gate}]]
set well_edge [expr {($n_gate + $core - $p_gate) / 2.0}]

# one half of the core: inverters at the rail, transmission gates toward the clocks
proc half {base sign inverter_one inverter_two gates rows} {
    global width gate_input gate_feedback x_d x_x x_xb x_y gate_store gate_keeper
    lassign $rows inverter channel gate
    set y_inverter [expr {$base + $sign * $inverter}]
    set y_channel [expr {$base + $sign * $channel}]
    set y_gate [expr {$base + $sign * $gate}]

    # place the storage inverter and the keeper, gate pads over the sources
    place $inverter_one $gate_store $y_inverter
    place $inverter_two $gate_keeper $y_inverter
    foreach name [list $inverter_one $inverter_two] x [list $gate_store $gate_keeper] {
        set reach [expr {$y_channel + $sign * 0.065}]
        set half_gate [expr {[gate_length $name] / 2.0}]
        rect poly [expr {$x - $half_gate}] $y_inverter [expr {$x + $half_gate}] $reach
        set pad [expr {$x - 0.335 - $half_gate}]
        rect poly $pad [expr {$y_channel - 0.065}] [expr {$x + $half_gate}] [expr {$y_channel + 0.065}]
        gate_pad $pad $y_channel
        set source [expr {$x - [terminal $name]}]
        rect m1 [expr {$source - 0.13}] $base [expr {$source + 0.13}] $y_inverter
        set drain [expr {$x + [terminal $name]}]
        rect m1 [expr {$drain - 0.13}] $y_inverter [expr {$drain + 0.13}] [expr {$y_channel + $sign * 0.08}]
    }

    # join XB to the keeper's gate, and take Y from the keeper's drain
    set drain [expr {$gate_store + [terminal $inverter_one]}]
    rect m1 [expr {$drain - 0.13}] [expr {$y_channel - 0.08}] [expr {$gate_keeper - 0.485}] [expr {$y_channel + 0.08}]
    stack $x_x $y_channel
    stack $x_xb $y_channel
    set drain [expr {$gate_keeper + [terminal $inverter_two]}]
    rect m1 [expr {min($drain, $x_y) - 0.13}] [expr {$y_channel - 0.08}] [expr {max($drain, $x_y) + 0.13}] [expr {$y_channel + 0.08}]
    stack $x_y $y_channel

    # place the input and feedback gates
    lassign $gates input feedback
    place $input $gate_input $y_gate
    place $feedback $gate_feedback $y_gate
    set half_metal [expr {max([metal_half $width($input)], [metal_half $width($feedback)])}]
    rect m1 [expr {$gate_input + [terminal $input] - 0.13}] [expr {$y_gate - $half_metal}] \
        [expr {$gate_feedback - [terminal $feedback] + 0.13}] [expr {$y_gate + $half_metal}]
    set right [expr {$gate_feedback + [terminal $feedback]}]
    rect m1 [expr {$right - 0.13}] [expr {$y_gate - $half_metal}] [expr {$x_y + 0.13}] [expr {$y_gate + $half_metal}]
    centred m1 $x_d $y_gate 0.145 0.165
    stack $x_d $y_gate
    stack $x_x $y_gate
    stack $x_y $y_gate

    # join X and Y of the channel and the gate row
    foreach x [list $x_x $x_y] {
        rect m2 [expr {$x - 0.15}] [expr {min($y_channel, $y_gate) - 0.24}] [expr {$x + 0.15}] [expr {max($y_channel, $y_gate) + 0.24}]
    }
    return $y_gate
}

# draw the core
set y_n [half 0 1 MNA MNK {MNI MNF} [list $n_inverter $n_channel $n_gate]]
set y_p [half $core -1 MPA MPK {MPI MPF} [list $p_inverter $p_channel $p_gate]]

# connect the gates to the clock pair
stub $gate_input $y_n $track(CLKB)
clock_via $gate_input $track(CLKB)
stub $gate_input $y_p $track(CLK)
clock_via $gate_input $track(CLK)

# The feedback gates take the clocks in the opposite order to the input
# gates, so each of their stubs jogs aside to pass the other.
set low [expr {$y_n + [active_half $width(MNF)] + 0.08}]
stub $gate_feedback $y_n [expr {$low + 0.13}]
rect poly [expr {$gate_feedback - $jog - 0.065}] $low [expr {$gate_feedback + 0.065}] [expr {$low + 0.13}]
stub [expr {$gate_feedback - $jog}] $low $track(CLK)
clock_via [expr {$gate_feedback - $jog}] $track(CLK)
set high [expr {$y_p - [active_half $width(MPF)] - 0.08}]
stub $gate_feedback $y_p [expr {$high - 0.13}]
rect poly [expr {$gate_feedback - 0.065}] [expr {$high - 0.13}] [expr {$gate_feedback + $jog + 0.065}] $high
stub [expr {$gate_feedback + $jog}] $high $track(CLKB)
clock_via [expr {$gate_feedback + $jog}] $track(CLKB)

# carry X, XB and Y across the clocks
set top [expr {$core - $p_channel + 0.145}]
foreach x [list $x_x $x_xb $x_y] {
    rect m3 [expr {$x - 0.1}] [expr {$n_channel - 0.145}] [expr {$x + 0.1}] $top
}

# place the core upside down: the PMOS half meets the bottom VDD rail and the
# NMOS half the VSS rail at y = core
load input_latch
box values 0 0 0 0
getcell input_latch_core v child 0 0 parent 0 $core
identify CORE
proc flip {u} {
    global core
    return [expr {$core - $u}]
}

# Output inverter above the core, NMOS at the shared VSS rail and PMOS at
# the top VDD rail, where the read receiver above abuts the latch.
set gate_output [expr {$x_xb + 0.4}]
set y_no [expr {$core + 0.75}]
set y_pad [expr {$y_no + [active_half $width(MNO)] + 0.4}]
set y_po [expr {$y_pad + 0.4 + [active_half $width(MPO)]}]
set height [grid [expr {$y_po + [active_half $width(MPO)] + 0.65}]]
place MNO $gate_output $y_no
place MPO $gate_output $y_po
stub $gate_output $y_no $y_po
rect poly [expr {$x_xb - 0.15}] [expr {$y_pad - 0.065}] $gate_output [expr {$y_pad + 0.065}]
gate_pad $x_xb $y_pad
stack $x_xb $y_pad
set source [expr {$gate_output - [terminal MPO]}]
rect m1 [expr {$source - 0.13}] $core [expr {$source + 0.13}] $y_no
rect m1 [expr {$source - 0.13}] $y_po [expr {$source + 0.13}] $height
set drain [expr {$gate_output + [terminal MPO]}]
rect m1 [expr {$drain - 0.13}] $y_no [expr {$drain + 0.13}] $y_po

# XB from the core's NMOS channel row up to the output gate
rect m3 [expr {$x_xb - 0.1}] [flip [expr {$n_channel - 0.145}]] [expr {$x_xb + 0.1}] [expr {$y_pad + 0.145}]

# Q jogs on Metal2 across the PMOS row to the track where the receiver above
# carries it on.
set x_out 0.745
centred m1 $drain $y_po 0.145 0.105
centred via1 $drain $y_po 0.1 0.1
centred m2 $drain $y_po 0.24 0.15
rect m2 $x_out [expr {$y_po - 0.1}] $drain [expr {$y_po + 0.1}]
centred m2 $x_out $y_po 0.24 0.15
centred via2 $x_out $y_po 0.1 0.1
rect m3 [expr {$x_out - 0.1}] [expr {$y_po - 0.2}] [expr {$x_out + 0.1}] $height

# D enters at the bottom edge and Q leaves at the top, both on Metal3
rect m3 [expr {$x_d - 0.1}] 0 [expr {$x_d + 0.1}] [flip [expr {$y_n - 0.145}]]
box values [grid [expr {$x_d - 0.1}]] 0 [grid [expr {$x_d + 0.1}]] 0.4
label D c m3
box values [grid [expr {$x_out - 0.1}]] [grid [expr {$height - 0.4}]] [grid [expr {$x_out + 0.1}]] $height
label Q c m3

# rails, n-wells and ties
foreach y [list 0 $core $height] {
    rect m1 0 [expr {$y - 0.13}] $cell_width [expr {$y + 0.13}]
}
rect nwell 0 0 $cell_width [flip $well_edge]
rect nwell 0 [expr {$y_po - [active_half $width(MPO)] - 0.31}] $cell_width $height

# substrate tie across the VSS rail, clear of the core's inverters
box values 0.15 [expr {$core - 0.5}] 0.45 [expr {$core + 0.5}]
sg13g2::subconn_draw
rect m1 0.15 [expr {$core - 0.55}] 0.45 [expr {$core + 0.55}]

# n-well ties above the bottom rail and beside the output PMOS, each on its VDD rail
proc well_tie {y1 y2} {
    rect nsd 0.25 $y1 0.55 $y2
    rect nsc 0.32 [expr {$y1 + 0.07}] 0.48 [expr {$y2 - 0.07}]
}
well_tie 0.3 1.3
rect m1 0.27 0 0.53 1.35
well_tie [expr {$y_po - 0.5}] [expr {$y_po + 0.5}]
rect m1 0.27 [expr {$y_po - 0.55}] 0.53 $height

# join the two VDD rails past the core on Metal3
set x_vdd 3.3
stack $x_vdd 0.15
stack $x_vdd [expr {$height - 0.15}]
rect m3 [expr {$x_vdd - 0.1}] 0 [expr {$x_vdd + 0.1}] $height

# label the rails and the clock pair
foreach name {CLKB CLK} {
    set y [flip $track($name)]
    rect m2 0 [expr {$y - 0.1}] $cell_width [expr {$y + 0.1}]
    box values 0 [grid [expr {$y - 0.1}]] 0.4 [grid [expr {$y + 0.1}]]
    label $name c m2
}
box values 2.6 [grid [expr {$core - 0.13}]] 3.2 [grid [expr {$core + 0.13}]]
label VSS c m1
box values 2.6 -0.13 3.2 0.13
label VDD c m1

# write the layout
puts "input_latch: $cell_width x $height um, core [grid $core] um"
file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
