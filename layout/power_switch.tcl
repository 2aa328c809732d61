# havloop power switch

set output build/layout/power_switch.gds

source layout/shapes.tcl
source layout/gates.tcl

# Logic rows, measured from the VSS rail of the strip. Gate contacts sit 0.4
# to the left of their gate, on the source side, where no drain strip runs.
set y_n 1.3
set y_p 4.8
set y_vdd 6.6
set y_link 2.45
set pad_offset -0.4
array set track {GA 2.45 SLEEP 2.95 SLEEPB 3.45 GR 3.95}

# Draw a gate column: NMOS and PMOS with their leftmost gates on x, fingers
# joined in poly, and the gate contact beside the spine, either at height
# y_gate or on the line that y_gate names. Returns the terminal x of the NMOS
# and of the PMOS.
proc column {base x nw nnf pw pnf y_gate {nl 0.13} {pl 0.13}} {
    global y_n y_p pad_offset track
    set n [device nmos $x [expr {$base + $y_n}] $nw $nnf $nl]
    set p [device pmos $x [expr {$base + $y_p}] $pw $pnf $pl]
    set n_top [expr {$base + $y_n + [poly_half $nw]}]
    set p_bottom [expr {$base + $y_p - [poly_half $pw]}]
    set n_last [expr {[lindex $n end] - [terminal $nw $nl]}]
    set p_last [expr {[lindex $p end] - [terminal $pw $pl]}]
    rect poly [expr {$x - 0.065}] $n_top [expr {$n_last + 0.065}] [expr {$n_top + 0.13}]
    rect poly [expr {$x - 0.065}] [expr {$p_bottom - 0.13}] [expr {$p_last + 0.065}] $p_bottom
    stub $x $n_top $p_bottom
    if {[info exists track($y_gate)]} {
        set y [expr {$base + $track($y_gate)}]
        via1 [expr {$x + $pad_offset}] $y
    } else {
        set y [expr {$base + $y_gate}]
    }
    rect poly [expr {$x + $pad_offset}] [expr {$y - 0.065}] $x [expr {$y + 0.065}]
    gate_pad [expr {$x + $pad_offset}] $y
    return [list $n $p]
}

# join terminals to the rails of the strip
proc to_vss {base x w} {
    global y_n
    rect m1 [expr {$x - 0.13}] $base [expr {$x + 0.13}] [expr {$base + $y_n}]
}

proc to_vdd {base x w} {
    global y_p y_vdd
    rect m1 [expr {$x - 0.13}] [expr {$base + $y_p}] [expr {$x + 0.13}] [expr {$base + $y_vdd}]
}

# drain strip from an NMOS terminal to a PMOS terminal through the channel
proc strip {base x} {
    global y_n y_p
    rect m1 [expr {$x - 0.13}] [expr {$base + $y_n}] [expr {$x + 0.13}] [expr {$base + $y_p}]
}

# link a drain strip to the next gate contact
proc link {base x1 x2} {
    global y_link
    rect m1 [expr {$x1 - 0.13}] [expr {$base + $y_link - 0.08}] [expr {$x2}] [expr {$base + $y_link + 0.08}]
}

# inverter: input contact at y_gate, output strip on the right terminal
proc inverter {base x nw pw y_gate} {
    lassign [column $base $x $nw 1 $pw 1 $y_gate] n p
    to_vss $base [lindex $n 0] $nw
    to_vdd $base [lindex $p 0] $pw
    strip $base [lindex $n 1]
    return [lindex $n 1]
}

load power_switch

# Decoupling, seven 20 um PMOS gates in rows of two. Each row has its n-well
# tie line, the VDDA line under the sources and drains, and the VSS line on
# the gate bar above. One n-well holds every row.
set decap_w 2.0
set decap_l 2.0
set decap_nf 10
set decap_pitch 4.5
set decap_rows 4
set decap_x {3.14 34.14}
for {set row 0} {$row < $decap_rows} {incr row} {
    set y0 [expr {0.2 + $row * $decap_pitch}]
    set y_tie($row) [expr {$y0 + 0.3}]
    set y_vdda($row) [expr {$y0 + 1.0}]
    set y_vss($row) [expr {$y0 + 3.9}]
    rect nsd 2.0 [expr {$y_tie($row) - 0.15}] 60.0 [expr {$y_tie($row) + 0.15}]
    rect nsc 2.14 [expr {$y_tie($row) - 0.08}] 59.86 [expr {$y_tie($row) + 0.08}]
    rect m1 0.85 [expr {$y_tie($row) - 0.08}] 61.15 [expr {$y_tie($row) + 0.08}]
    rect m1 0.8 [expr {$y_vdda($row) - 0.2}] 61.2 [expr {$y_vdda($row) + 0.2}]
    rect m1 0.85 [expr {$y_vss($row) - 0.1}] 61.15 [expr {$y_vss($row) + 0.1}]
    foreach left $decap_x {
        if {$row * 2 + [lsearch $decap_x $left] >= 7} continue
        set x [expr {$left + 0.31 + 0.19 + $decap_l / 2.0}]
        set y [expr {$y0 + 2.6}]
        set terminals [device pmos $x $y $decap_w $decap_nf $decap_l]
        foreach t $terminals {
            rect m1 [expr {$t - 0.13}] $y_vdda($row) [expr {$t + 0.13}] $y
        }
        set first [expr {[lindex $terminals 0] + [terminal $decap_w $decap_l]}]
        set last [expr {[lindex $terminals end] - [terminal $decap_w $decap_l]}]
        rect poly [expr {$first - $decap_l / 2.0}] [expr {$y_vss($row) - 0.2}] [expr {$last + $decap_l / 2.0}] [expr {$y_vss($row) + 0.2}]
        foreach t [lrange $terminals 0 end-1] {
            set g [expr {$t + [terminal $decap_w $decap_l]}]
            rect pc [expr {$g - 0.5}] [expr {$y_vss($row) - 0.08}] [expr {$g + 0.5}] [expr {$y_vss($row) + 0.08}]
        }
    }
}
rect nwell 1.2 0.1 60.8 [expr {0.2 + ($decap_rows - 1) * $decap_pitch + 4.0}]

# Logic strip above the decoupling, drawn from its VSS rail
set base [expr {0.2 + $decap_rows * $decap_pitch + 0.4}]
set strip_right 31.8
rect m1 0.3 [expr {$base - 0.25}] $strip_right [expr {$base + 0.25}]
rect m1 0.3 [expr {$base + $y_vdd - 0.25}] $strip_right [expr {$base + $y_vdd + 0.25}]
rect nwell 1.5 [expr {$base + 3.45}] 25.0 [expr {$base + $y_vdd + 0.6}]
rect nsd 1.8 [expr {$base + $y_vdd - 0.15}] 24.5 [expr {$base + $y_vdd + 0.15}]
rect nsc 1.94 [expr {$base + $y_vdd - 0.08}] 24.36 [expr {$base + $y_vdd + 0.08}]
foreach x {1.5 7.5 13.5 19.5 25.5} {
    box values [grid $x] [grid [expr {$base - 0.08}]] [grid [expr {$x + 0.86}]] [grid [expr {$base + 0.08}]]
    sg13g2::subconn_draw
}

# sleep complement
set x_invert 2.5
set sleepb [inverter $base $x_invert 0.3 0.6 SLEEP]

# active gate: NAND of SLEEPB and GR, then two inverters
set x_gr 4.0
set x_sleepb 5.5
lassign [column $base $x_gr 0.6 1 0.6 1 GR] n_gr p_gr
lassign [column $base $x_sleepb 0.6 1 0.6 1 SLEEPB] n_sleepb p_sleepb
to_vss $base [lindex $n_gr 0] 0.6
wire m1 [lindex $n_gr 1] [expr {$base + $y_n}] [lindex $n_sleepb 0] [expr {$base + $y_n}] 0.08
to_vdd $base [lindex $p_gr 0] 0.6
to_vdd $base [lindex $p_sleepb 0] 0.6
strip $base [lindex $n_sleepb 1]
via1 [lindex $p_gr 1] [expr {$base + $y_p}]
via1 [lindex $p_sleepb 1] [expr {$base + $y_p}]
wire m2 [lindex $p_gr 1] [expr {$base + $y_p}] [lindex $p_sleepb 1] [expr {$base + $y_p}]
set na [lindex $n_sleepb 1]

set x_nab 7.0
link $base $na [expr {$x_nab + $pad_offset}]
set nab [inverter $base $x_nab 0.3 0.6 $y_link]

# The last inverter drives the active switch, so its PMOS has two fingers and
# its NMOS sits under the first of them.
set x_ga 8.645
link $base $nab [expr {$x_ga + $pad_offset}]
lassign [column $base $x_ga 1.0 1 1.0 2 $y_link] n_ga p_ga
to_vss $base [lindex $n_ga 0] 1.0
to_vdd $base [lindex $p_ga 0] 1.0
to_vdd $base [lindex $p_ga 2] 1.0
strip $base [lindex $n_ga 1]
set ga [lindex $n_ga 1]
via1 $ga [expr {$base + $track(GA)}]

# retention gate: NAND of GA and SLEEP, then two inverters
set x_ga_input 10.8
set x_sleep 12.3
link $base $ga [expr {$x_ga_input + $pad_offset}]
lassign [column $base $x_ga_input 0.6 1 0.6 1 $y_link] n_ga_input p_ga_input
lassign [column $base $x_sleep 0.6 1 0.6 1 SLEEP] n_sleep p_sleep
to_vss $base [lindex $n_ga_input 0] 0.6
wire m1 [lindex $n_ga_input 1] [expr {$base + $y_n}] [lindex $n_sleep 0] [expr {$base + $y_n}] 0.08
to_vdd $base [lindex $p_ga_input 0] 0.6
to_vdd $base [lindex $p_sleep 0] 0.6
strip $base [lindex $n_sleep 1]
via1 [lindex $p_ga_input 1] [expr {$base + $y_p}]
via1 [lindex $p_sleep 1] [expr {$base + $y_p}]
wire m2 [lindex $p_ga_input 1] [expr {$base + $y_p}] [lindex $p_sleep 1] [expr {$base + $y_p}]
set nr [lindex $n_sleep 1]

set x_nrb 13.8
link $base $nr [expr {$x_nrb + $pad_offset}]
set nrb [inverter $base $x_nrb 0.3 0.6 $y_link]
set x_grn 15.3
link $base $nrb [expr {$x_grn + $pad_offset}]
set gr [inverter $base $x_grn 0.3 0.6 $y_link]
via1 $gr [expr {$base + $track(GR)}]

# Both sleep phases run the length of the gates as a pair of lines, and each
# gate input contacts the one it takes.
via1 $sleepb [expr {$base + $track(SLEEPB)}]
wire m2 0.3 [expr {$base + $track(SLEEP)}] 12.6 [expr {$base + $track(SLEEP)}]
wire m2 $sleepb [expr {$base + $track(SLEEPB)}] 12.6 [expr {$base + $track(SLEEPB)}]

# active switch, six fingers from VDD to VDDA
set x_active 17.725
set y_vdda_strip [expr {$base + 1.05}]
set terminals [device pmos $x_active [expr {$base + $y_p}] 2.0 6]
set p_bottom [expr {$base + $y_p - [poly_half 2.0]}]
rect poly [expr {$x_active - 0.065}] [expr {$p_bottom - 0.13}] [expr {[lindex $terminals end] - 0.255 + 0.065}] $p_bottom
stub $x_active [expr {$base + $track(GA) - 0.065}] $p_bottom
rect poly [expr {$x_active - 0.7}] [expr {$base + $track(GA) - 0.065}] [expr {$x_active + 0.065}] [expr {$base + $track(GA) + 0.065}]
gate_pad [expr {$x_active - 0.7}] [expr {$base + $track(GA)}]
via1 [expr {$x_active - 0.7}] [expr {$base + $track(GA)}]
wire m2 $ga [expr {$base + $track(GA)}] [expr {$x_active - 0.7}] [expr {$base + $track(GA)}]
foreach t $terminals index {0 1 2 3 4 5 6} {
    if {$index % 2 == 0} {
        to_vdd $base $t 2.0
    } else {
        rect m1 [expr {$t - 0.13}] $y_vdda_strip [expr {$t + 0.13}] [expr {$base + $y_p}]
    }
}

# retention switch from VRET, its n-well on VDD with the rest
set x_retention 23.0
set terminals [device pmos $x_retention [expr {$base + $y_p}] 1.0 1]
set p_bottom [expr {$base + $y_p - [poly_half 1.0]}]
stub $x_retention [expr {$base + $track(GR) - 0.065}] $p_bottom
rect poly [expr {$x_retention + $pad_offset}] [expr {$base + $track(GR) - 0.065}] [expr {$x_retention + 0.065}] [expr {$base + $track(GR) + 0.065}]
gate_pad [expr {$x_retention + $pad_offset}] [expr {$base + $track(GR)}]
via1 [expr {$x_retention + $pad_offset}] [expr {$base + $track(GR)}]
wire m2 [expr {$x_gr + $pad_offset}] [expr {$base + $track(GR)}] [expr {$x_retention + $pad_offset}] [expr {$base + $track(GR)}]
rect m1 [expr {[lindex $terminals 1] - 0.13}] $y_vdda_strip [expr {[lindex $terminals 1] + 0.13}] [expr {$base + $y_p}]
set y_vret [expr {$base + $y_vdd + 1.2}]
via1 [lindex $terminals 0] [expr {$base + $y_p}]
wire m2 [lindex $terminals 0] [expr {$base + $y_p}] [lindex $terminals 0] $y_vret 0.15
rect m2 20.0 [expr {$y_vret - 0.4}] 26.0 [expr {$y_vret + 0.4}]
rect m1 17.2 [expr {$y_vdda_strip - 0.25}] 31.3 [expr {$y_vdda_strip + 0.25}]

# Supply straps on Metal3. Only the VDDA straps reach the lower edge, where
# they meet the array's VDDA straps, so VDD and VSS stay clear of the
# array's strap ends.
set top_row [expr {$decap_rows - 1}]
foreach x {1.0 31.0 61.0} {
    set top [expr {$x == 31.0 ? $y_vdda_strip : $y_vdda($top_row)}]
    rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$top + 0.15}]
    for {set row 0} {$row < $decap_rows} {incr row} { stack $x $y_vdda($row) }
}
stack 31.0 $y_vdda_strip
foreach x {1.8 30.2 60.2} {
    set top [expr {$x < 31.0 ? $base : $y_vss($top_row)}]
    rect m3 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] [expr {$top + 0.15}]
    for {set row 0} {$row < $decap_rows} {incr row} { stack $x $y_vss($row) }
}
stack 1.8 $base
stack 30.2 $base
foreach x {2.6 31.8 59.4} {
    set top [expr {$x < 32.0 ? $base + $y_vdd : $y_tie($top_row)}]
    rect m3 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] [expr {$top + 0.15}]
    for {set row 0} {$row < $decap_rows} {incr row} { stack $x $y_tie($row) }
}
stack 2.6 [expr {$base + $y_vdd}]
stack 31.8 [expr {$base + $y_vdd}]

# port labels
box values 0.3 [grid [expr {$base + $track(SLEEP) - 0.1}]] 0.7 [grid [expr {$base + $track(SLEEP) + 0.1}]]
label SLEEP c m2
box values 30.8 0 31.2 0.4
label VDDA c m3
box values 30.0 0.3 30.4 0.7
label VSS c m3
box values 31.6 0.3 32.0 0.7
label VDD c m3
box values 20.0 [grid [expr {$y_vret - 0.4}]] 21.0 [grid [expr {$y_vret + 0.4}]]
label VRET c m2

# write the layout
select top cell
set bbox [box values]
puts "power_switch: [grid [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [grid [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
