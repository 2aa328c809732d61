# havloop write driver

# One column pitch wide, with the origin at the upper left corner, which meets
# the array's lower left corner of its column. The top rail is the array's
# bottom VSS rail.
set pitch 3.5
set output build/layout/write_driver.gds

# Metal3 tracks
set x_wbl 0.26
set x_dl 0.745
set x_vss 1.95
set x_rbl 3.23

source layout/shapes.tcl

proc metal_half {w} { return [expr {max(0.08, ($w - 0.14) / 2.0)}] }
proc poly_half {w} { return [expr {max($w, 0.3) / 2.0 + 0.18}] }

# generate a device once for each size
proc device {type w nf} {
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l 0.13 nf $nf m 1 \
        viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 0]
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# Gate pads sit beside their gate line, so that a drain strap can pass on the
# other side. The pad's poly meets the line's edge to leave no notch.
proc gate_pad {x_gate side y} {
    set x [expr {$x_gate + $side * 0.215}]
    centred poly $x $y 0.15 0.15
    centred m1 $x $y 0.18 0.13
    centred pc $x $y 0.08 0.08
    return $x
}

proc stub {x y1 y2} {
    rect poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2
}

proc strap {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc link {x y1 y2} {
    rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# Metal2 over a via, upright unless it must clear a line above or below
proc via1 {x y {flat 0}} {
    centred m1 $x $y 0.145 0.105
    if {$flat} {
        centred m2 $x $y 0.24 0.15
    } else {
        centred m2 $x $y 0.15 0.24
    }
    centred via1 $x $y 0.1 0.1
}

proc via2 {x y} {
    centred m2 $x $y 0.15 0.24
    centred via2 $x $y 0.1 0.1
    centred m3 $x $y 0.1 0.2
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

load write_driver

# output inverter row, NMOS under the array's rail
set y_n1 [expr {-max(0.31 + [metal_half 1.0], [poly_half 1.0] + 0.09)}]
set n1_bottom [expr {$y_n1 - 0.5}]
set y_pad1 [expr {$n1_bottom - 0.25}]
set y_p1 [expr {$n1_bottom - 0.62 - 0.5}]
set y_vdd [expr {$y_p1 - 0.5 - 0.36}]

# data gate row, mirrored about the VDD rail
set y_p2 [expr {$y_vdd - 0.36 - 0.3}]
set p2_bottom [expr {$y_p2 - 0.3}]
set y_pad2 [expr {$p2_bottom - 0.25}]
set y_n2 [expr {$p2_bottom - 0.62 - 0.3}]
set n2_bottom [expr {$y_n2 - 0.3}]
set y_dl [expr {$n2_bottom - 0.25}]
set y_bottom [grid [expr {$y_dl - 0.13 - 0.18 - 0.13}]]

# rails and the n-well band
foreach y [list 0 $y_vdd $y_bottom] {
    rect m1 0 [expr {$y - 0.13}] $pitch [expr {$y + 0.13}]
}
rect nwell 0 [expr {$n1_bottom - 0.31}] $pitch [expr {$y_n2 + 0.3 + 0.31}]

# place the output inverter: WBL in the middle of the PMOS pair
set x_out 1.0
place [device nmos 1.0 1] MNO $x_out $y_n1
place [device pmos 1.0 2] MPO [expr {$x_out + 0.255}] $y_p1
stub $x_out $y_n1 $y_p1
stub [expr {$x_out + 0.51}] $y_pad1 $y_p1
set x_wn [gate_pad $x_out -1 $y_pad1]
rect poly [expr {$x_out - 0.065}] [expr {$y_pad1 - 0.065}] [expr {$x_out + 0.575}] [expr {$y_pad1 + 0.065}]
strap [expr {$x_out - 0.255}] 0 $y_n1
strap [expr {$x_out - 0.255}] $y_p1 $y_vdd
strap [expr {$x_out + 0.765}] $y_p1 $y_vdd
link [expr {$x_out + 0.255}] $y_n1 $y_p1

# take WBL to its track over the NMOS
via1 [expr {$x_out + 0.255}] $y_n1
rect m2 [expr {$x_wbl - 0.15}] [expr {$y_n1 - 0.1}] [expr {$x_out + 0.255}] [expr {$y_n1 + 0.1}]
via2 $x_wbl $y_n1
rect m3 [expr {$x_wbl - 0.1}] $y_n1 [expr {$x_wbl + 0.1}] 0

# place the NAND of DL and SLEEPB: series NMOS, parallel PMOS
set x_nand [expr {$x_dl + 0.47}]
place [device nmos 0.6 2] MNAB $x_nand $y_n2
place [device pmos 0.6 2] MPAB $x_nand $y_p2
set x_data [expr {$x_nand - 0.255}]
set x_enable [expr {$x_nand + 0.255}]
stub $x_data $y_dl $y_p2
stub $x_enable $y_n2 $y_p2
gate_pad $x_data -1 $y_dl
stack $x_dl $y_dl
gate_pad $x_enable 1 $y_pad2
strap $x_nand $y_vdd $y_p2
strap [expr {$x_nand + 0.51}] $y_n2 $y_bottom
strap [expr {$x_nand - 0.51}] $y_n2 $y_p2

# join the NAND output over the PMOS and carry it up to the output gate
via1 [expr {$x_nand - 0.51}] $y_p2 1
via1 [expr {$x_nand + 0.51}] $y_p2 1
rect m2 [expr {$x_nand - 0.51}] [expr {$y_p2 - 0.1}] [expr {$x_nand + 0.51}] [expr {$y_p2 + 0.1}]
via1 $x_wn $y_pad1
rect m2 [expr {$x_wn - 0.1}] $y_pad1 [expr {$x_wn + 0.1}] $y_p2

# place the SLEEP inverter beside it
set x_sleep 2.65
place [device nmos 0.15 1] MNS $x_sleep $y_n2
place [device pmos 0.3 1] MPS $x_sleep $y_p2
stub $x_sleep $y_n2 $y_p2
via1 [gate_pad $x_sleep 1 $y_pad2] $y_pad2
rect m1 [expr {$x_sleep - 0.385}] $y_n2 [expr {$x_sleep - 0.155}] $y_p2
rect m1 $x_enable [expr {$y_pad2 - 0.105}] [expr {$x_sleep - 0.155}] [expr {$y_pad2 + 0.105}]
strap [expr {$x_sleep + 0.27}] $y_n2 $y_bottom
strap [expr {$x_sleep + 0.255}] $y_vdd $y_p2

# SLEEP line across the column
rect m2 0 [expr {$y_pad2 - 0.1}] $pitch [expr {$y_pad2 + 0.1}]

# substrate and n-well ties
box values 2.0 [grid [expr {$y_bottom - 0.08}]] 2.86 [grid [expr {$y_bottom + 0.08}]]
sg13g2::subconn_draw
rect nsd 2.0 [expr {$y_vdd - 0.15}] 3.14 [expr {$y_vdd + 0.15}]
rect nsc 2.14 [expr {$y_vdd - 0.08}] 3.0 [expr {$y_vdd + 0.08}]

# join the two VSS rails on Metal3
stack $x_vss 0
stack $x_vss $y_bottom
rect m3 [expr {$x_vss - 0.1}] $y_bottom [expr {$x_vss + 0.1}] 0

# bitline tracks: WBL to the top edge, RBL straight through, DL from below
rect m3 [expr {$x_rbl - 0.1}] $y_bottom [expr {$x_rbl + 0.1}] 0
rect m3 [expr {$x_dl - 0.1}] $y_bottom [expr {$x_dl + 0.1}] [expr {$y_dl + 0.35}]

# label the ports
proc port {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}
port WBL m3 [expr {$x_wbl - 0.1}] -0.4 [expr {$x_wbl + 0.1}] 0
port RBL m3 [expr {$x_rbl - 0.1}] -0.4 [expr {$x_rbl + 0.1}] 0
port DL m3 [expr {$x_dl - 0.1}] $y_bottom [expr {$x_dl + 0.1}] [expr {$y_bottom + 0.4}]
port SLEEP m2 0 [expr {$y_pad2 - 0.1}] 0.4 [expr {$y_pad2 + 0.1}]
port VDD m1 0 [expr {$y_vdd - 0.13}] 0.4 [expr {$y_vdd + 0.13}]
port VSS m1 0 -0.13 0.4 0.13

# write the layout
puts "write_driver: $pitch x [expr {-$y_bottom}] um"
file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
