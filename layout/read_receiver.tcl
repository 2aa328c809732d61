# havloop read receiver

# One column pitch wide, with the origin at the upper left corner, which meets
# the write driver's lower left corner. The bottom rail is VDD, and its n-well
# reaches past the bottom edge around the n-well tie.
set pitch 3.5
set output build/layout/read_receiver.gds

# Metal3 tracks
set x_rbl 3.23
set x_dl 0.745

source layout/shapes.tcl

proc metal_half {w} { return [expr {max(0.08, ($w - 0.14) / 2.0)}] }
proc active_half {w} { return [expr {max($w, 0.3) / 2.0}] }

# generate a device once for each size
proc device {type w {l 0.13}} {
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 m 1 \
        viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 0]
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# A gate pad sits beside its gate line, so that a drain strap can pass on the
# other side. Its poly reaches the line to leave no notch.
proc gate_pad {x_gate offset y} {
    set x [expr {$x_gate + $offset}]
    rect poly [expr {$x_gate - 0.065 * ($offset > 0 ? 1 : -1)}] [expr {$y - 0.15}] [expr {$x + 0.15 * ($offset > 0 ? 1 : -1)}] [expr {$y + 0.15}]
    centred m1 $x $y 0.18 0.13
    centred pc $x $y 0.08 0.08
    return $x
}

proc stub {x y1 y2 {half 0.065}} {
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc strap {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc link {x1 x2 y1 y2} {
    rect m1 [expr {min($x1, $x2) - 0.08}] $y1 [expr {max($x1, $x2) + 0.08}] $y2
}

proc bar {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Metal2 over a via, upright unless it must clear a line above or below
# A via on a narrow terminal takes a taller Metal1 pad for the area rule.
proc via1 {x y {flat 0} {tall 0}} {
    centred m1 $x $y 0.145 [expr {$tall ? 0.165 : 0.105}]
    if {$flat} { centred m2 $x $y 0.24 0.15 } else { centred m2 $x $y 0.15 0.24 }
    centred via1 $x $y 0.1 0.1
}

proc via2 {x y {flat 0}} {
    if {$flat} { centred m2 $x $y 0.24 0.15 } else { centred m2 $x $y 0.15 0.24 }
    centred via2 $x $y 0.1 0.1
    centred m3 $x $y 0.1 0.2
}

proc stack {x y {flat 0} {tall 0}} {
    via1 $x $y $flat $tall
    via2 $x $y $flat
}

proc m3 {x y1 y2} {
    rect m3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

load read_receiver

# bitline row: inverter, bitline holds
# The NMOS keep 0.3 um of gate clear of the substrate tie's implant, which
# sits on the shared rail at the top edge.
set x_sense 0.55
set x_hold 1.75
set x_sleep 2.975
set w_sense 1.0
set y_n1 [expr {-max(0.31 + [metal_half $w_sense], 0.18 + 0.3 + $w_sense / 2.0)}]
set n1_bottom [expr {$y_n1 - $w_sense / 2.0}]
set y_rbl [expr {$n1_bottom - 0.25}]
set y_sleep [expr {$y_rbl - 0.55}]
set y_hold [expr {$y_sleep - 0.46}]
set y_p1 [expr {$n1_bottom - 0.62 - 0.25}]
set y_vdd1 [expr {$y_hold - 0.13 - 0.18 - 0.13}]

# latch gate row, mirrored about the VDD rail
set x_input 0.55
set x_feedback 1.6
set x_enable 2.75
set y_p2 [expr {$y_vdd1 - 0.93}]
set y_w [expr {$y_p2 + 0.51}]
set p2_bottom [expr {$y_p2 - 0.4}]
set y_ren [expr {$p2_bottom - 0.25}]
set y_renb [expr {$y_ren - 0.55}]
set y_n2 [expr {$y_renb - 0.65}]
set n2_bottom [expr {$y_n2 - 0.2}]
set y_vss2 [expr {$y_n2 - 0.165 - 0.18 - 0.13}]

# storage row: output inverter, storage inverter, feedback inverter
set x_out 0.575
set x_store 1.63
set x_keep 2.8
set y_n3 [expr {$y_n2 - 0.38 - 0.18 - 0.48}]
set n3_bottom [expr {$y_n3 - 0.3}]
set y_z [expr {$n3_bottom - 0.25}]
set y_p3 [expr {$n3_bottom - 0.62 - 0.6}]
set y_bottom [grid [expr {$y_p3 - 0.6 - 0.36}]]

# rails and n-well bands
foreach y [list 0 $y_vdd1 $y_vss2 $y_bottom] {
    rect m1 0 [expr {$y - 0.13}] $pitch [expr {$y + 0.13}]
}
rect nwell 0 [expr {$n1_bottom - 0.31}] $pitch [expr {$n2_bottom + 0.4 + 0.31}]
rect nwell 0 [expr {$n3_bottom - 0.31}] $pitch [expr {$y_bottom - 0.4}]

# place the bitline inverter, Y on the left
place [device nmos $w_sense] MNS $x_sense $y_n1
place [device pmos 0.5] MPS $x_sense $y_p1
stub $x_sense $y_n1 $y_p1
set x_y [expr {$x_sense - 0.255}]
strap [expr {$x_sense + 0.255}] 0 $y_n1
strap [expr {$x_sense + 0.255}] $y_p1 $y_vdd1
link $x_y $x_y $y_n1 $y_p1
stack $x_y $y_n1

# place the holds, RBL on the outer terminals
place [device nmos 0.15] MNB $x_hold $y_n1
place [device nmos 0.3] MNH $x_sleep $y_n1
strap [expr {$x_hold + 0.285}] 0 $y_n1
strap [expr {$x_sleep - 0.255}] 0 $y_n1
stub $x_hold $y_n1 $y_hold
stub $x_sleep $y_n1 $y_sleep
via1 [gate_pad $x_hold -0.215 $y_hold] $y_hold 1
via1 [gate_pad $x_sleep -0.215 $y_sleep] $y_sleep 1

# join RBL over the holds and take it down to the inverter's gate
set x_gate [gate_pad $x_sense 0.3 $y_rbl]
via1 $x_gate $y_rbl
via1 [expr {$x_hold - 0.285}] $y_n1 0 1
stack $x_rbl $y_n1 0 1
rect m2 [expr {$x_gate - 0.15}] [expr {$y_n1 - 0.1}] $x_rbl [expr {$y_n1 + 0.1}]
rect m2 [expr {$x_gate - 0.15}] $y_rbl [expr {$x_gate + 0.15}] $y_n1
m3 $x_rbl $y_n1 0

# SLEEP and HOLD lines across the column
bar m2 0 $pitch $y_sleep
bar m2 0 $pitch $y_hold

# place the enable inverter
place [device nmos 0.3] MNE $x_enable $y_n2
place [device pmos 0.6] MPE $x_enable $y_p2
stub $x_enable $y_n2 $y_p2
set x_renb [expr {$x_enable - 0.255}]
link $x_renb $x_renb $y_n2 $y_p2
strap [expr {$x_enable + 0.255}] $y_n2 $y_vss2
strap [expr {$x_enable + 0.255}] $y_vdd1 $y_p2
via1 [gate_pad $x_enable 0.3 $y_ren] $y_ren 1
via1 $x_renb $y_renb 1

# The transmission gates pair across the rows: the input NMOS with the
# feedback PMOS on one gate line, the feedback NMOS with the input PMOS on the
# other. Z lies between the two lines, Y and W outside them.
place [device nmos 0.4] MNI $x_input $y_n2
place [device pmos 0.15] MPF $x_input $y_p2
place [device nmos 0.15] MNF $x_feedback $y_n2
place [device pmos 0.8] MPI $x_feedback $y_p2
stub $x_input $y_n2 $y_p2
stub $x_feedback $y_n2 $y_p2
link [expr {$x_input + 0.255}] [expr {$x_input + 0.285}] $y_n2 $y_p2
link [expr {$x_feedback - 0.285}] [expr {$x_feedback - 0.255}] $y_n2 $y_p2
link [expr {$x_input + 0.285}] [expr {$x_feedback - 0.285}] [expr {$y_ren - 0.08}] [expr {$y_ren + 0.08}]

# latch enables: input NMOS and feedback PMOS on REN, the others on RENB
set x_pad [gate_pad $x_input -0.3 $y_ren]
via1 $x_pad $y_ren 1
set x_pad [gate_pad $x_feedback 0.3 $y_renb]
via1 $x_pad $y_renb 1

# REN line across the column, RENB local to the latch
bar m2 0 $pitch $y_ren
rect m2 [expr {$x_input - 0.45}] [expr {$y_renb - 0.15}] [expr {$x_renb + 0.24}] [expr {$y_renb + 0.15}]

# carry Y from the bitline inverter to both input devices
set x_w [expr {$x_input - 0.285}]
set x_wout [expr {$x_feedback + 0.285}]
m3 $x_y $y_n2 $y_n1
stack $x_y $y_n2 0 1
via2 $x_y $y_p2 1
via1 [expr {$x_feedback + 0.255}] $y_p2 1
bar m2 $x_y [expr {$x_feedback + 0.255}] $y_p2

# bring W to both feedback devices
stack $x_wout $y_n2 0 1
via2 $x_wout $y_w 1
bar m2 $x_w $x_wout $y_w
via1 $x_w $y_w 1
link $x_w $x_w $y_p2 $y_w

# place the output and storage inverters on one Z gate, and the feedback inverter
place [device nmos 0.6] MNO $x_out $y_n3
place [device pmos 1.2] MPO $x_out $y_p3
place [device nmos 0.2] MNA $x_store $y_n3
place [device pmos 0.4] MPA $x_store $y_p3
place [device nmos 0.15 0.3] MNK $x_keep $y_n3
place [device pmos 0.15 0.3] MPK $x_keep $y_p3
stub $x_out $y_n3 $y_p3
stub $x_store $y_n3 $y_p3
stub $x_keep $y_n3 $y_p3 0.15
rect poly [expr {$x_out - 0.065}] [expr {$y_z - 0.065}] [expr {$x_store + 0.065}] [expr {$y_z + 0.065}]

# Z from the transmission gates onto the gate bar
set x_z [expr {$x_feedback - 0.285}]
stack $x_z $y_n2 0 1
m3 $x_z $y_z $y_n2
rect poly [expr {$x_z - 0.15}] [expr {$y_z - 0.15}] [expr {$x_store + 0.065}] [expr {$y_z + 0.15}]
centred pc $x_z $y_z 0.08 0.08
centred m1 $x_z $y_z 0.18 0.13
stack $x_z $y_z

# output inverter drains Q, sources outward
set x_q [expr {$x_out - 0.255}]
link $x_q $x_q $y_n3 $y_p3
strap [expr {$x_out + 0.255}] $y_vss2 $y_n3
strap [expr {$x_out + 0.255}] $y_p3 $y_bottom
stack $x_q $y_z
m3 $x_q $y_bottom $y_z

# storage inverter drives ZB into the feedback gate
set x_zb [expr {$x_store + 0.285}]
link $x_zb $x_zb $y_n3 $y_p3
strap [expr {$x_store - 0.285}] $y_vss2 $y_n3
strap [expr {$x_store - 0.255}] $y_p3 $y_bottom
set x_pad [gate_pad $x_keep -0.3 $y_z]
link $x_zb $x_pad [expr {$y_z - 0.08}] [expr {$y_z + 0.08}]

# feedback inverter drives W up to the latch gates
set x_keep_out [expr {$x_keep + 0.37}]
link $x_keep_out $x_keep_out $y_n3 $y_p3
strap [expr {$x_keep - 0.37}] $y_vss2 $y_n3
strap [expr {$x_keep - 0.37}] $y_p3 $y_bottom
via1 $x_keep_out $y_z
via2 $x_wout $y_z
bar m2 $x_wout $x_keep_out $y_z
m3 $x_wout $y_z $y_w

# substrate and n-well ties, the substrate tie on the shared rail where the
# write driver draws its own
box values 2.0 -0.08 2.86 0.08
sg13g2::subconn_draw
foreach {y x} [list $y_vdd1 2.1 $y_bottom 1.0] {
    rect nsd $x [expr {$y - 0.15}] [expr {$x + 1.14}] [expr {$y + 0.15}]
    rect nsc [expr {$x + 0.14}] [expr {$y - 0.08}] [expr {$x + 1.0}] [expr {$y + 0.08}]
}

# DL passes through to the write driver
m3 $x_dl $y_bottom 0

# label the ports
proc port {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}
port RBL m3 [expr {$x_rbl - 0.1}] -0.4 [expr {$x_rbl + 0.1}] 0
port DL m3 [expr {$x_dl - 0.1}] -0.4 [expr {$x_dl + 0.1}] 0
port Q m3 [expr {$x_q - 0.1}] $y_bottom [expr {$x_q + 0.1}] [expr {$y_bottom + 0.4}]
port REN m2 0 [expr {$y_ren - 0.1}] 0.4 [expr {$y_ren + 0.1}]
port HOLD m2 0 [expr {$y_hold - 0.1}] 0.4 [expr {$y_hold + 0.1}]
port SLEEP m2 0 [expr {$y_sleep - 0.1}] 0.4 [expr {$y_sleep + 0.1}]
port VSS m1 0 -0.13 0.4 0.13
port VSS m1 0 [expr {$y_vss2 - 0.13}] 0.4 [expr {$y_vss2 + 0.13}]
port VDD m1 0 [expr {$y_vdd1 - 0.13}] 0.4 [expr {$y_vdd1 + 0.13}]
port VDD m1 0 [expr {$y_bottom - 0.13}] 0.4 [expr {$y_bottom + 0.13}]

# write the layout
puts "read_receiver: $pitch x [expr {-$y_bottom}] um"
file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
