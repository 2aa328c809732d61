# havloop control

set output build/layout/control.gds

source layout/shapes.tcl
source layout/gates.tcl

# Logic rows, measured from the VSS rail. Gate contacts sit 0.4 to the left
# of their gate, on the source side, where no drain strip runs. Links join a
# drain strip to the next gate contact on Metal1; the lines are Metal2.
set y_n 1.3
set y_p 5.3
set y_vdd 7.1
set y_joint 2.0
set y_link 2.45
set strip_half 0.13
set pad_offset -0.4
array set track {WELB 2.45 RN 2.45 CLK 2.95 CLKI 3.45 SLEEPLB 3.95}

# Draw a gate column: NMOS and PMOS with their leftmost gates on x, fingers
# joined in poly, and the gate contact beside the spine, either at height
# y_gate or on the line that y_gate names. Returns the terminal x of the NMOS
# and of the PMOS.
proc column {x nw nnf pw pnf y_gate {nl 0.13} {pl 0.13}} {
    global y_n y_p pad_offset track
    set n [device nmos $x $y_n $nw $nnf $nl]
    set p [device pmos $x $y_p $pw $pnf $pl]
    set side [expr {$y_p > $y_n ? 1 : -1}]
    set n_top [expr {$y_n + $side * [poly_half $nw]}]
    set p_bottom [expr {$y_p - $side * [poly_half $pw]}]
    set n_last [expr {[lindex $n end] - [terminal $nw $nl]}]
    set p_last [expr {[lindex $p end] - [terminal $pw $pl]}]
    rect poly [expr {$x - 0.065}] $n_top [expr {$n_last + 0.065}] [expr {$n_top + $side * 0.13}]
    rect poly [expr {$x - 0.065}] [expr {$p_bottom - $side * 0.13}] [expr {$p_last + 0.065}] $p_bottom
    stub $x $n_top $p_bottom
    if {[info exists track($y_gate)]} {
        set y $track($y_gate)
        via1 [expr {$x + $pad_offset}] $y
    } else {
        set y $y_gate
    }
    rect poly [expr {$x + $pad_offset}] [expr {$y - 0.065}] $x [expr {$y + 0.065}]
    gate_pad [expr {$x + $pad_offset}] $y
    return [list $n $p]
}

# join terminals to the rails
proc to_vss {args} {
    global y_n
    foreach x $args { rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $y_n }
}

proc to_vdd {args} {
    global y_p y_vdd
    foreach x $args { rect m1 [expr {$x - 0.13}] $y_p [expr {$x + 0.13}] $y_vdd }
}

# Drain strip from an NMOS terminal to a PMOS terminal. Drains apart by more
# than a strip's width meet in a joint just above the NMOS row.
proc strip {xn xp} {
    global y_n y_p y_joint strip_half
    set h $strip_half
    if {abs($xn - $xp) < 0.1} {
        rect m1 [expr {min($xn, $xp) - $h}] $y_n [expr {max($xn, $xp) + $h}] $y_p
    } else {
        rect m1 [expr {$xn - $h}] $y_n [expr {$xn + $h}] $y_joint
        rect m1 [expr {min($xn, $xp) - $h}] [expr {$y_joint - 0.08}] [expr {max($xn, $xp) + $h}] [expr {$y_joint + 0.08}]
        rect m1 [expr {$xp - $h}] $y_joint [expr {$xp + $h}] $y_p
    }
}

# join further PMOS drains to the first one below the PMOS row
proc drain_bar {pw xs} {
    global y_p
    set y [expr {$y_p - [metal_half $pw] - 0.27}]
    foreach x $xs { rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] $y_p }
    rect m1 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.08}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.08}]
}

# link a drain strip to the next gate contact
proc link {x1 x2} {
    global y_link pad_offset
    rect m1 [expr {$x1 - 0.13}] [expr {$y_link - 0.08}] [expr {$x2 + $pad_offset}] [expr {$y_link + 0.08}]
}

# inverter with its sources on the rails, returning the output strip x
proc inverter {x nw nnf pw pnf y_gate {nl 0.13} {pl 0.13}} {
    lassign [column $x $nw $nnf $pw $pnf $y_gate $nl $pl] n p
    set sources {}
    foreach t $n index [lsearch -all $n *] { if {$index % 2 == 0} { lappend sources $t } }
    to_vss {*}$sources
    set sources {}
    set drains {}
    foreach t $p index [lsearch -all $p *] {
        if {$index % 2 == 0} { lappend sources $t } else { lappend drains $t }
    }
    to_vdd {*}$sources
    strip [lindex $n 1] [lindex $p 1]
    if {[llength $drains] > 1} { drain_bar $pw $drains }
    return [lindex $p 1]
}

# NAND column pair or triple: NMOS in series from VSS, PMOS in parallel.
# Columns are given from the VSS end; each is {x input}. Returns the output.
proc nand {nw pw columns} {
    global y_n y_p
    set previous {}
    set drains {}
    foreach entry $columns {
        lassign $entry x input
        lassign [column $x $nw 1 $pw 1 $input] n p
        if {$previous eq ""} {
            to_vss [lindex $n 0]
        } else {
            wire m1 $previous $y_n [lindex $n 0] $y_n 0.08
        }
        set previous [lindex $n 1]
        to_vdd [lindex $p 0]
        lappend drains [lindex $p 1]
    }
    foreach x $drains { via1 $x $y_p }
    wire m2 [lindex $drains 0] $y_p [lindex $drains end] $y_p
    strip $previous [lindex $drains end]
    return $previous
}

load control

# supply rails and ties of the logic row
set right 45.0
rect m1 0.3 -0.25 $right 0.25
rect m1 0.3 [expr {$y_vdd - 0.25}] $right [expr {$y_vdd + 0.25}]
rect nwell 0.3 4.1 $right [expr {$y_vdd + 0.6}]
rect nsd 1.2 [expr {$y_vdd - 0.15}] [expr {$right - 0.5}] [expr {$y_vdd + 0.15}]
rect nsc 1.34 [expr {$y_vdd - 0.08}] [expr {$right - 0.64}] [expr {$y_vdd + 0.08}]
for {set x 1.0} {$x < $right - 1.0} {set x [expr {$x + 6.0}]} {
    box values [grid $x] -0.08 [grid [expr {$x + 0.86}]] 0.08
    sg13g2::subconn_draw
}

# clock buffers
set x 2.2
set clkb [inverter $x 1.0 1 1.0 2 CLK]
set x [expr {$x + 1.9}]
link $clkb $x
set clki [inverter $x 1.5 1 1.5 2 $y_link]
via1 $clki $track(CLKI)
set x_clki $clki

# Latched mode complements. WEL and SLEEPL come in from the upper edge on
# Metal3, dropped onto their gate contacts.
set x [expr {$x + 1.9}]
set x_wel_read [expr {$x + $pad_offset}]
set welb [inverter $x 0.3 1 0.6 1 $y_link]
via1 $welb $track(WELB)
set x [expr {$x + 1.5}]
set x_sleepl [expr {$x + $pad_offset}]
set sleeplb [inverter $x 0.3 1 0.6 1 $track(SLEEPLB)]
via1 $sleeplb $track(SLEEPLB)
via1 $x_sleepl $track(SLEEPLB)
via2 $x_sleepl $track(SLEEPLB)

# read enable: NAND of SLEEPLB, WELB and CLKI, then the driver
set x [expr {$x + 1.5}]
link $sleeplb $x
set x_welb [expr {$x + 1.5 + $pad_offset}]
set renn [nand 1.2 0.8 [list [list $x $y_link] [list [expr {$x + 1.5}] WELB] [list [expr {$x + 3.0}] CLKI]]]
set x [expr {$x + 4.5}]
link $renn $x
set ren [inverter $x 1.0 2 1.0 4 $y_link]

# write enable: NAND of SLEEPLB, WEL and CLKI, then the driver
set x [expr {$x + 2.6}]
set x_sleeplb [expr {$x + $pad_offset}]
set x_wel_write [expr {$x + 1.5 + $pad_offset}]
set wenn [nand 1.2 0.8 [list [list $x SLEEPLB] [list [expr {$x + 1.5}] $y_link] [list [expr {$x + 3.0}] CLKI]]]
set x [expr {$x + 4.5}]
link $wenn $x
set wen [inverter $x 1.5 1 1.5 2 $y_link]

# replica select gate, its second input tied high
set x [expr {$x + 1.9}]
set x_tie $x
lassign [column $x 0.8 1 0.8 1 $y_link] n_tie p_tie
rect m1 [expr {$x + $pad_offset - 0.08}] $y_link [expr {$x + $pad_offset + 0.08}] $y_vdd
to_vss [lindex $n_tie 0]
to_vdd [lindex $p_tie 0]
set x [expr {$x + 1.5}]
lassign [column $x 0.8 1 0.8 1 CLKI] n_rep p_rep
wire m1 [lindex $n_tie 1] $y_n [lindex $n_rep 0] $y_n 0.08
to_vdd [lindex $p_rep 0]
via1 [lindex $p_tie 1] $y_p
via1 [lindex $p_rep 1] $y_p
wire m2 [lindex $p_tie 1] $y_p [lindex $p_rep 1] $y_p
set rn [lindex $n_rep 1]
strip $rn [lindex $p_rep 1]
via1 $rn $track(RN)
set x_clki_end [expr {$x + $pad_offset}]

# The always-on transmission gate has its NMOS gate on VDD and its PMOS gate
# on VSS. Each gate leaves in poly under the strips to a contact beside them.
set x [expr {$x + 1.8}]
set w_pass 0.8
set n_gate [device nmos $x $y_n $w_pass 1]
set p_gate [device pmos $x $y_p $w_pass 1]
strip [lindex $n_gate 0] [lindex $p_gate 0]
strip [lindex $n_gate 1] [lindex $p_gate 1]
via1 [lindex $n_gate 0] $track(RN)
wire m2 $rn $track(RN) [lindex $n_gate 0] $track(RN)
set y_high 3.2
set y_low 3.95
stub $x [expr {$y_n + [poly_half $w_pass]}] [expr {$y_high + 0.065}]
rect poly $x [expr {$y_high - 0.065}] [expr {$x + 0.85}] [expr {$y_high + 0.065}]
gate_pad [expr {$x + 0.85}] $y_high
rect m1 [expr {$x + 0.77}] $y_high [expr {$x + 0.93}] $y_vdd
stub $x [expr {$y_p - [poly_half $w_pass]}] [expr {$y_low - 0.065}]
rect poly [expr {$x - 0.85}] [expr {$y_low - 0.065}] $x [expr {$y_low + 0.065}]
gate_pad [expr {$x - 0.85}] $y_low
rect m1 [expr {$x - 0.93}] 0 [expr {$x - 0.77}] $y_low
set rnt [lindex $n_gate 1]

# replica wordline driver
set x [expr {$x + 1.9}]
link $rnt $x
set rw [inverter $x 1.0 1 1.0 2 $y_link]
set x_rw $rw

# leave room for the margin row, whose CLKR output ends under the NOR contact
set x_margin [expr {$x_rw + 1.3}]
set margin_pitch {1.45 1.45 1.55}
set x_nor [expr {$x_margin + [tcl::mathop::+ {*}$margin_pitch] + 0.255 - $pad_offset}]

# CLKDB = NOR of CLKR and CLK: PMOS in series through ON1, NMOS in parallel
set x $x_nor
lassign [column $x 1.0 1 1.0 4 $y_link] n_clkr p_clkr
via1 [expr {$x + $pad_offset}] $y_link
set x_clk [expr {$x + 2.6}]
lassign [column $x_clk 1.0 2 1.0 4 CLK] n_clk p_clk
to_vss [lindex $n_clkr 0] [lindex $n_clk 0] [lindex $n_clk 2]
to_vdd [lindex $p_clk 0] [lindex $p_clk 2] [lindex $p_clk 4]
foreach t [list [lindex $p_clkr 1] [lindex $p_clkr 3] [lindex $p_clk 1] [lindex $p_clk 3]] { via1 $t $y_p }
wire m2 [lindex $p_clkr 1] $y_p [lindex $p_clk 3] $y_p
set clkdb [lindex $n_clk 1]
rect m1 [expr {[lindex $n_clkr 1] - 0.13}] $y_n [expr {[lindex $n_clkr 1] + 0.13}] [expr {$y_p - 0.43 - 0.27}]
rect m1 [expr {$clkdb - 0.13}] $y_n [expr {$clkdb + 0.13}] [expr {$y_p - 0.43 - 0.27}]
drain_bar 1.0 [list [lindex $p_clkr 0] [lindex $p_clkr 2] [lindex $p_clkr 4]]
rect m1 [expr {[lindex $p_clkr 0] - 0.13}] [expr {$y_p - 0.43 - 0.35}] [expr {$clkdb + 0.13}] [expr {$y_p - 0.43 - 0.19}]

# data-latch clock
set x [expr {$x_clk + 2.6}]
link $clkdb $x
set clkd [inverter $x 1.0 2 1.0 4 $y_link]

# lines between the gates
wire m2 0.3 $track(CLK) [expr {$x_clk + $pad_offset}] $track(CLK)
wire m2 $x_clki $track(CLKI) $x_clki_end $track(CLKI)
wire m2 $welb $track(WELB) $x_welb $track(WELB)
wire m2 $sleeplb $track(SLEEPLB) $x_sleeplb $track(SLEEPLB)

# WEL, SLEEPL, REN and WEN reach the upper edge on Metal3, and the two WEL
# contacts are joined on Metal2 above the VDD rail.
set y_top [expr {$y_vdd + 1.4}]
set y_join [expr {$y_vdd + 0.8}]
foreach x_pad [list $x_wel_read $x_wel_write] {
    via1 $x_pad $y_link
    via2 $x_pad $y_link
    via2 $x_pad $y_join
}
wire m3 $x_wel_read $y_link $x_wel_read $y_top
wire m3 $x_wel_write $y_link $x_wel_write $y_join
wire m2 $x_wel_read $y_join $x_wel_write $y_join
wire m3 $x_sleepl $track(SLEEPLB) $x_sleepl $y_top
foreach x_out [list $ren $wen] {
    via1 $x_out $y_link
    via2 $x_out $y_link
    wire m3 $x_out $y_link $x_out $y_top
}

# The replica wordline is drawn as long as the array's WWL, 62 um of Metal2
# with the lead from the driver, folded into two runs. The first run carries
# the write NMOS gates of a row and the second the feedback PMOS gates.
set wordline_length 62.0
set y_run_one -2.45
set y_run_two -3.45
set lead [expr {$y_link - $y_run_one}]
set branch [expr {1.3 + $pad_offset}]
set run [expr {($wordline_length - $lead - $branch - ($y_run_one - $y_run_two)) / 2.0}]
set x_start 0.95
set x_end [expr {$x_start + $run}]
via1 $x_rw $y_link
rect m2 [expr {$x_rw - 0.1}] $y_run_one [expr {$x_rw + 0.1}] $y_link
rect m2 $x_start [expr {$y_run_one - 0.1}] $x_end [expr {$y_run_one + 0.1}]
rect m2 $x_start [expr {$y_run_two - 0.1}] $x_end [expr {$y_run_two + 0.1}]
rect m2 [expr {$x_end - 0.2}] $y_run_two $x_end $y_run_one

set y_load_n -1.3
set y_load_p -4.6
set y_vdd_low -6.0
for {set i 0} {$i < 16} {incr i} {
    set x [expr {1.5 + $i * 1.75}]
    foreach t [device nmos $x $y_load_n 0.2 1] {
        rect m1 [expr {$t - 0.13}] $y_load_n [expr {$t + 0.13}] 0
    }
    stub $x [expr {$y_load_n - [poly_half 0.2]}] $y_run_one
    gate_pad $x $y_run_one
    centred via1 $x $y_run_one 0.1 0.1
    foreach t [device pmos $x $y_load_p 0.15 1] {
        rect m1 [expr {$t - 0.13}] $y_vdd_low [expr {$t + 0.13}] $y_load_p
    }
    stub $x [expr {$y_load_p + [poly_half 0.15]}] $y_run_two
    gate_pad $x $y_run_two
    centred via1 $x $y_run_two 0.1 0.1
}

# The margin stages sit in a short mirrored row under the VSS rail, NMOS at
# the rail and PMOS below, because wire slows their 0.15 um drivers most.
# RW enters on Metal2 beside the wordline lead, and CLKR returns on Metal2 to
# the NOR's contact straight above.
set y_vdd_high $y_vdd
set y_n -1.2
set y_p -2.8
set y_vdd $y_vdd_low
set y_joint -1.55
set strip_half 0.08
set y_link -1.95
set x $x_margin
via1 [expr {$x + $pad_offset}] $y_link
rect m2 $x_rw [expr {$y_link - 0.1}] [expr {$x + $pad_offset}] [expr {$y_link + 0.1}]
set rm [inverter $x 0.15 1 0.3 1 $y_link]
set x [expr {$x + [lindex $margin_pitch 0]}]
link $rm $x
set rma [inverter $x 0.15 1 0.3 1 $y_link 0.8 0.13]
set x [expr {$x + [lindex $margin_pitch 1]}]
link $rma $x
set rmb [inverter $x 0.15 1 0.15 1 $y_link 0.13 0.8]
set x [expr {$x + [lindex $margin_pitch 2]}]
link $rmb $x
set clkr [inverter $x 0.15 1 0.3 1 $y_link]
via1 $clkr $y_link
rect m2 [expr {$clkr - 0.1}] $y_link [expr {$clkr + 0.1}] 2.45
set margin_right [expr {$x + 1.2}]
rect nwell [expr {$x_margin - 1.0}] [expr {$y_vdd_low - 0.6}] $margin_right -2.3

# VDD rail of the load PMOS, joined to the logic row on Metal3
set low_right $margin_right
rect m1 0.3 [expr {$y_vdd_low - 0.25}] $low_right [expr {$y_vdd_low + 0.25}]
rect nwell 0.3 [expr {$y_vdd_low - 0.6}] $low_right -3.9
rect nsd 1.2 [expr {$y_vdd_low - 0.15}] [expr {$low_right - 0.5}] [expr {$y_vdd_low + 0.15}]
rect nsc 1.34 [expr {$y_vdd_low - 0.08}] [expr {$low_right - 0.64}] [expr {$y_vdd_low + 0.08}]
stack 0.6 $y_vdd_low
stack 0.6 $y_vdd_high
rect m3 0.4 $y_vdd_low 0.8 $y_vdd_high

# port labels
proc port {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}
port CLK m2 0.3 [expr {$track(CLK) - 0.1}] 0.7 [expr {$track(CLK) + 0.1}]
port CLKI m2 [expr {$x_clki + 0.3}] [expr {$track(CLKI) - 0.1}] [expr {$x_clki + 0.7}] [expr {$track(CLKI) + 0.1}]
port CLKB m1 [expr {$clkb - 0.13}] 3.6 [expr {$clkb + 0.13}] 3.8
foreach name {WEL SLEEPL REN WEN} x_top [list $x_wel_read $x_sleepl $ren $wen] {
    port $name m3 [expr {$x_top - 0.1}] [expr {$y_top - 0.4}] [expr {$x_top + 0.1}] $y_top
}
port CLKDB m1 [expr {$clkdb - 0.13}] 3.6 [expr {$clkdb + 0.13}] 3.8
port CLKD m1 [expr {$clkd - 0.13}] 3.6 [expr {$clkd + 0.13}] 3.8
port VDD m3 0.4 0 0.8 0.4
port VSS m1 0.3 -0.25 0.8 0.25

# write the layout
select top cell
set bbox [box values]
puts "control: [grid [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [grid [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
