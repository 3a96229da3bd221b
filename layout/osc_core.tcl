# Oscillator core of Rebeq, drawn from the kit's device generators.

# The differential axis is x = 0, with tp to the left and tn to the right.
# The coils are met at the top edge, where tp and tn come up to TopMetal2.

drc off
box values 0 0 0 0
load osc_core

# DRAWING HELPERS

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a shape and its mirror image across the axis
proc pair_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc via_stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# pad where a metal2 line meets metal3, or goes on to metal4
proc pad23 {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}
proc pad234 {x y} {
    via_stack {via2 via3} [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Ports are labelled at the end, in the schematic's pin order.
proc port_label {name layer x y} {
    set ::ports($name) [list $layer $x $y]
}

# Place a generated device so that its own origin lands on (x, y).
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# strip i of an nf-finger device centred on xc
proc strip {xc nf pitch i} {
    return [expr {$xc + ($i - $nf / 2.0) * $pitch}]
}

set pitch13 0.51
set pitch30 0.68
set pitch50 0.88

# FLOORPLAN
set ypair 0.0
set ytail -4.475
set yfoot -8.675
set ymim 8.5
set ytop 12.0
set xtrunk1 20.0
set xtrunk2 21.5
set xstack1 19.0
set xstack2 22.5
set xrow 23.5

# CROSS-COUPLED PAIR
# XM1 (drain tp, gate tn) is split in two halves A on the outside and XM2
# (drain tn, gate tp) in two halves B inside them, A B B A about the axis,
# with a shorted dummy at each end.
set xa 3.9
set xb 1.3
set xdummy 6.0
set pair_args {w 2 l 0.13 nf 4 topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 100}
device xm1a sg13_lv_nmos -$xa $ypair {*}$pair_args
device xm2a sg13_lv_nmos -$xb $ypair {*}$pair_args
device xm2b sg13_lv_nmos $xb $ypair {*}$pair_args
device xm1b sg13_lv_nmos $xa $ypair {*}$pair_args
device xdummy1 sg13_lv_nmos -$xdummy $ypair w 2 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0
device xdummy2 sg13_lv_nmos $xdummy $ypair w 2 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0

# drains on two metal2 bars, tp above tn
foreach xc [list -$xa $xa] {
    foreach i {0 2 4} {
        set x [strip $xc 4 $pitch13 $i]
        rect via1 [expr {$x - 0.13}] [expr {$ypair + 0.2}] [expr {$x + 0.13}] [expr {$ypair + 0.6}]
    }
}
foreach xc [list -$xb $xb] {
    foreach i {0 2 4} {
        set x [strip $xc 4 $pitch13 $i]
        rect via1 [expr {$x - 0.13}] [expr {$ypair - 0.8}] [expr {$x + 0.13}] [expr {$ypair - 0.4}]
    }
}
rect metal2 -$xtrunk2 [expr {$ypair + 0.15}] [expr {$xa + 1.17}] [expr {$ypair + 0.65}]
rect metal2 [expr {-$xb - 1.17}] [expr {$ypair - 0.85}] $xtrunk2 [expr {$ypair - 0.35}]
rect via2 -21.3 [expr {$ypair + 0.15}] -20.2 [expr {$ypair + 0.65}]
rect via2 20.2 [expr {$ypair - 0.85}] 21.3 [expr {$ypair - 0.35}]

# sources straight down to the tail's drain bar
foreach xc [list -$xa -$xb $xb $xa] {
    foreach i {1 3} {
        set x [strip $xc 4 $pitch13 $i]
        rect metal1 [expr {$x - 0.13}] [expr {$ytail + 2.45}] [expr {$x + 0.13}] [expr {$ypair - 0.9}]
    }
}

# gates: B to tp on metal3, A to tn on metal4 above it
foreach xc [list -$xb $xb] {
    rect metal2 [expr {$xc - 1.02}] [expr {$ypair + 0.97}] [expr {$xc + 1.02}] [expr {$ypair + 1.28}]
    rect metal2 [expr {$xc - 0.5}] [expr {$ypair + 1.0}] [expr {$xc + 0.5}] [expr {$ypair + 2.0}]
    rect via2 [expr {$xc - 0.3}] [expr {$ypair + 1.6}] [expr {$xc + 0.3}] [expr {$ypair + 1.9}]
}
rect metal3 -$xtrunk2 [expr {$ypair + 1.55}] [expr {$xb + 0.5}] [expr {$ypair + 1.95}]
foreach xc [list -$xa $xa] {
    rect metal2 [expr {$xc - 1.02}] [expr {$ypair + 0.97}] [expr {$xc + 1.02}] [expr {$ypair + 1.28}]
    rect metal2 [expr {$xc - 0.5}] [expr {$ypair + 1.0}] [expr {$xc + 0.5}] [expr {$ypair + 2.75}]
    via_stack {via2 via3} [expr {$xc - 0.3}] [expr {$ypair + 2.3}] [expr {$xc + 0.3}] [expr {$ypair + 2.7}]
}
rect metal4 [expr {-$xa - 0.5}] [expr {$ypair + 2.25}] $xtrunk2 [expr {$ypair + 2.75}]
rect via3 20.2 [expr {$ypair + 2.3}] 21.3 [expr {$ypair + 2.7}]

# dummies: gate and both strips on a loop to the tap above the pair
foreach side {-1 1} {
    set xc [expr {$side * $xdummy}]
    foreach i {0 1 2} {
        set x [strip $xc 2 $pitch13 $i]
        rect metal1 [expr {$x - 0.13}] [expr {$ypair - 1.5}] [expr {$x + 0.13}] [expr {$ypair - 0.9}]
    }
    rect metal1 [expr {$xc - 0.64 * $side}] [expr {$ypair - 1.5}] [expr {$side * 7.1}] [expr {$ypair - 1.25}]
    rect metal1 [expr {$xc - 0.64 * $side}] [expr {$ypair + 1.02}] [expr {$side * 7.1}] [expr {$ypair + 1.23}]
    rect metal1 [expr {$side * 6.85}] [expr {$ypair - 1.5}] [expr {$side * 7.1}] [expr {$ypair + 3.65}]
}
rect metal1 -7.1 [expr {$ypair + 3.15}] 7.1 [expr {$ypair + 3.65}]
rect psd -7.0 [expr {$ypair + 3.15}] 7.0 [expr {$ypair + 3.65}]
rect psc -6.9 [expr {$ypair + 3.25}] 6.9 [expr {$ypair + 3.55}]

# TAIL AND FOOTER
# The tail's drains rise to the pair's sources, its sources (foot) go down
# on metal2 over both gate bars to the footer.
device xm3 sg13_lv_nmos 0 $ytail w 4 l 0.5 nf 40 topc 0 botc 1 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0
rect metal1 -17.75 [expr {$ytail + 2.45}] 17.75 [expr {$ytail + 2.7}]
for {set i 0} {$i <= 40} {incr i} {
    set x [strip 0 40 $pitch50 $i]
    if {$i % 2 == 0} {
        rect metal1 [expr {$x - 0.13}] [expr {$ytail + 1.9}] [expr {$x + 0.13}] [expr {$ytail + 2.7}]
    } else {
        rect via1 [expr {$x - 0.13}] [expr {$ytail - 0.5}] [expr {$x + 0.13}] [expr {$ytail + 0.7}]
    }
}
rect metal2 -17.75 [expr {$ytail - 0.55}] 17.75 [expr {$ytail + 0.75}]
rect metal1 -19.5 [expr {$ytail - 2.23}] -17.0 [expr {$ytail - 2.02}]

device xm4 sg13_lv_nmos 0 $yfoot w 2 l 0.13 nf 20 topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0
for {set i 0} {$i <= 20} {incr i} {
    set x [strip 0 20 $pitch13 $i]
    if {$i % 2 == 0} {
        rect via1 [expr {$x - 0.13}] [expr {$yfoot - 0.45}] [expr {$x + 0.13}] [expr {$yfoot + 0.55}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$yfoot - 1.5}] [expr {$x + 0.13}] [expr {$yfoot - 0.9}]
    }
}
rect metal2 -5.25 [expr {$yfoot - 0.5}] 5.25 [expr {$yfoot + 0.6}]
foreach x {-4 -2 0 2 4} {
    rect metal2 [expr {$x - 0.3}] [expr {$yfoot + 0.6}] [expr {$x + 0.3}] [expr {$ytail - 0.55}]
}
rect metal1 5.0 [expr {$yfoot + 1.02}] 19.5 [expr {$yfoot + 1.23}]

# footer source tap, joined down both sides to the bottom rail
rect metal1 -18.1 [expr {$yfoot - 2.2}] 18.1 [expr {$yfoot - 1.45}]
rect psd -5.5 [expr {$yfoot - 2.15}] 5.5 [expr {$yfoot - 1.75}]
rect psc -5.4 [expr {$yfoot - 2.05}] 5.4 [expr {$yfoot - 1.85}]

port_label vtail metal1 -19.0 [expr {$ytail - 2.125}]
port_label en metal1 19.0 [expr {$yfoot + 1.125}]

# CAPACITOR BANK
# Each cell is two mirrored rows, tp half left and tn half right, with the
# gates on the tank trunk and the channel on a control line that crosses the
# axis on metal4. Rows run outwards from the trunks, and the gap after b0 holds
# the tier gates. Fingers are about 4 um wide, which cuts the gate contacts
# and poly ends on the tank, and so its wiring capacitance, by more than half
# against 1 um fingers.
set rows {
    xm5 xm6 52 13 0.3 vss
    xm13 xm14 106 26 0.13 t1
    xm15 xm16 105 26 0.13 t2
    xm17 xm18 104 26 0.13 t3
    xm21 xm22 82 20 0.13 t5
    xm23 xm24 81 20 0.13 t6
    xm25 xm26 80 20 0.13 t7
    xm19 xm20 103 26 0.13 t4
    xm11 xm12 52 13 0.13 b2
    xm9 xm10 26 6 0.13 b1
    xm7 xm8 13 3 0.13 b0
    xm31 xm32 12 3 0.13 g2
    xm29 xm30 6 2 0.13 g1
    xm27 xm28 3 1 0.13 g0
}
set xspine1 0
foreach {left right width nf l control} $rows {
    set pitch [expr {$l > 0.2 ? $pitch30 : $pitch13}]
    set xspine1 [expr {max($xspine1, $xrow + $nf * $pitch + 1.2)}]
}
set xspine2 [expr {$xspine1 + 0.8}]

set y -4.0
set previous 0
foreach {left right width nf l control} $rows {
    set w [um [expr {$width / double($nf)}]]
    set half_w [expr {$w / 2.0}]
    if {$previous > 0} {
        set y [expr {$y - $previous - $half_w - 2.2}]
    }
    if {$control eq "g2"} {
        set y [expr {min($y, $ylogic - 2.7 + $half_w + 0.4)}]
    }
    set previous $half_w
    set ybar [expr {$y - $half_w - 0.6}]
    set yline($control) [expr {$ybar + 0.2}]
    set ygate [expr {$y + $half_w - 0.05}]
    set ytap [expr {$y + $half_w + 0.7}]
    set pitch [expr {$l > 0.2 ? $pitch30 : $pitch13}]
    set half [expr {$nf * $pitch / 2.0}]
    set xouter [expr {$xrow + 2 * $half}]
    device $left sg13_lv_nmos [expr {-$xrow - $half}] $y w $w l $l nf $nf topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 100
    device $right sg13_lv_nmos [expr {$xrow + $half}] $y w $w l $l nf $nf topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 100

    # every strip down to the control bar
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xrow + $i * $pitch}]
        pair_rect metal1 [expr {$x - 0.13}] [expr {$ybar + 0.35}] [expr {$x + 0.13}] [expr {$y - $half_w + 0.05}]
    }

    # gates to the trunk
    pair_rect metal2 $xtrunk1 $ygate [expr {$xrow + 0.3}] [expr {$ygate + 0.4}]
    pair_rect via2 20.2 $ygate 21.3 [expr {$ygate + 0.4}]

    # substrate tap above the row
    pair_rect metal1 23.2 $ytap $xspine2 [expr {$ytap + 0.5}]
    pair_rect psd 23.3 $ytap [expr {$xspine1 - 0.1}] [expr {$ytap + 0.5}]
    pair_rect psc 23.4 [expr {$ytap + 0.1}] [expr {$xspine1 - 0.2}] [expr {$ytap + 0.4}]
    if {$control eq "vss"} {
        set ytop_row [expr {$ytap + 0.5}]
    }

    if {$control eq "vss"} {
        pair_rect metal1 [expr {$xrow - 0.3}] $ybar $xspine2 [expr {$ybar + 0.4}]
    } else {
        pair_rect metal1 22.0 $ybar [expr {$xouter + 0.13}] [expr {$ybar + 0.4}]
        pair_rect via1 22.0 $ybar 22.5 [expr {$ybar + 0.4}]
        pair_rect metal2 18.2 $ybar 22.5 [expr {$ybar + 0.4}]
        pair_rect via2 18.2 $ybar 18.8 [expr {$ybar + 0.4}]
        pair_rect via3 18.2 $ybar 18.8 [expr {$ybar + 0.4}]
        rect metal4 -18.8 $ybar 18.8 [expr {$ybar + 0.4}]
        port_label $control metal4 0 $yline($control)
    }
    if {$control eq "b0"} {
        set ylogic [expr {$yline(b0) - 3.0}]
    }
    set ylast $ygate
    set ybottom [expr {$ybar - 1.2}]
}

# TANK TRUNKS AND VSS FRAME
pair_rect metal3 $xtrunk1 $ylast $xtrunk2 $ytop
pair_rect metal1 $xspine1 $ybottom $xspine2 $ytop_row
rect metal1 -$xspine2 $ybottom $xspine2 [expr {$ybottom + 0.6}]
pair_rect metal1 17.7 [expr {$yfoot - 2.2}] 18.1 $ybottom
port_label vss metal1 0 [expr {$ybottom + 0.3}]

# TIER GATES
# g = NAND(b, t4) for each trim cell: N2 (t4) and N1 (b) in series from g
# to vss, P1 (b) and P2 (t4) in parallel to vdd. Gates go up and drains
# down on metal2 to the metal4 control lines they cross. Both gate contacts
# are drawn so that the guard rings clear the gates' select enclosure.
set bit 0
foreach xk {-12 0 12} {
    set xn2 [expr {$xk - 4.25}]
    set xn1 [expr {$xk - 1.75}]
    set xp1 [expr {$xk + 1.75}]
    set xp2 [expr {$xk + 4.25}]
    set small {w 0.5 l 0.13 nf 1 topc 1 botc 1 guard 1 viasrc 0 viadrn 0 viagate 0}
    device xn2_$bit sg13_lv_nmos $xn2 $ylogic {*}$small
    device xn1_$bit sg13_lv_nmos $xn1 $ylogic {*}$small
    device xp1_$bit sg13_lv_pmos $xp1 $ylogic {*}$small
    device xp2_$bit sg13_lv_pmos $xp2 $ylogic {*}$small
    rect nwell [expr {$xp1 - 1.225}] [expr {$ylogic - 1.3}] [expr {$xp2 + 1.225}] [expr {$ylogic + 1.3}]

    # gates up
    foreach {x control} [list $xn2 t4 $xn1 b$bit $xp1 b$bit $xp2 t4] {
        rect metal1 [expr {$x - 0.25}] [expr {$ylogic + 0.37}] [expr {$x + 0.25}] [expr {$ylogic + 0.58}]
        rect metal1 [expr {$x - 0.25}] [expr {$ylogic - 0.58}] [expr {$x + 0.25}] [expr {$ylogic - 0.37}]
        rect via1 [expr {$x - 0.145}] [expr {$ylogic + 0.37}] [expr {$x + 0.145}] [expr {$ylogic + 0.58}]
        rect metal2 [expr {$x - 0.13}] [expr {$ylogic + 0.37}] [expr {$x + 0.13}] $yline($control)
        pad234 $x $yline($control)
    }

    # drains on g down
    foreach x [list $xn1 $xp1 $xp2] {
        set xd [expr {$x - 0.255}]
        rect via1 [expr {$xd - 0.13}] [expr {$ylogic - 0.15}] [expr {$xd + 0.13}] [expr {$ylogic + 0.15}]
        rect metal2 [expr {$xd - 0.13}] $yline(g$bit) [expr {$xd + 0.13}] [expr {$ylogic + 0.15}]
        pad234 $xd $yline(g$bit)
    }

    # series node on metal3
    set ys [expr {$ylogic - 1.9}]
    foreach xv [list [expr {$xn2 - 0.255}] [expr {$xn1 + 0.255}]] {
        rect via1 [expr {$xv - 0.13}] [expr {$ylogic - 0.15}] [expr {$xv + 0.13}] [expr {$ylogic + 0.15}]
        rect metal2 [expr {$xv - 0.13}] $ys [expr {$xv + 0.13}] [expr {$ylogic + 0.15}]
        pad23 $xv $ys
    }
    rect metal3 [expr {$xn2 - 0.405}] [expr {$ys - 0.25}] [expr {$xn1 + 0.405}] [expr {$ys + 0.25}]

    # sources to their own rings, rings to the rails
    foreach x [list $xn2 $xp1 $xp2] {
        rect metal1 [expr {$x + 0.3}] [expr {$ylogic - 0.1}] [expr {$x + 0.7}] [expr {$ylogic + 0.1}]
    }
    foreach x [list $xn2 $xn1] {
        rect metal1 [expr {$x - 0.3}] [expr {$ylogic - 1.2}] [expr {$x + 0.3}] [expr {$ylogic - 0.9}]
    }
    foreach x [list $xp1 $xp2] {
        rect metal1 [expr {$x - 0.3}] [expr {$ylogic + 0.9}] [expr {$x + 0.3}] [expr {$ylogic + 1.15}]
    }
    incr bit
}
rect metal1 -18.1 [expr {$ylogic - 1.5}] 18.1 [expr {$ylogic - 1.2}]
rect metal1 -10.55 [expr {$ylogic + 1.15}] 16.55 [expr {$ylogic + 1.45}]
port_label vdd metal1 0 [expr {$ylogic + 1.3}]

# FIXED MIM PAIR AND PINS
# XC1 (top tp, bottom tn) left, XC2 (top tn, bottom tp) right. The bottom
# plates cross over on metal5 below the caps and on metal4 through them.
device xc1 cap_cmim -8 $ymim w 5 l 5
device xc2 cap_cmim 8 $ymim w 5 l 5
rect metal6 -$xstack2 [expr {$ymim - 1.0}] -8 [expr {$ymim + 1.0}]
rect metal6 8 [expr {$ymim - 1.0}] $xstack2 [expr {$ymim + 1.0}]
rect metal5 -9 [expr {$ymim - 5.0}] -7 [expr {$ymim - 3.1}]
rect metal5 -9 [expr {$ymim - 5.0}] $xstack2 [expr {$ymim - 4.0}]
rect metal5 21.0 [expr {$ymim - 5.0}] $xstack2 [expr {$ymim - 1.75}]
rect metal5 2.5 [expr {$ymim - 1.0}] 4.95 [expr {$ymim + 1.0}]
rect via4 2.6 [expr {$ymim - 0.6}] 4.0 [expr {$ymim + 0.6}]
rect metal4 -$xstack2 [expr {$ymim - 0.5}] 4.0 [expr {$ymim + 0.5}]

foreach side {-1 1} {
    set x1 [expr {$side * $xstack1}]
    set x2 [expr {$side * $xstack2}]
    set ylow [expr {$ymim - 1.75}]
    set yhigh [expr {$ytop - 1.5}]
    via_stack {metal3 via3 via4 metal6} $x1 $ylow $x2 $yhigh
    rect metal7 $x1 $ylow $x2 $ytop

    # top vias inset so that TopMetal1 and TopMetal2 enclose them
    set inset [expr {$side * 0.6}]
    via_stack {via5 via6} [expr {$x1 + $inset}] [expr {$ylow + 0.6}] [expr {$x2 - $inset}] [expr {$yhigh - 0.6}]
}
port_label tp metal7 [expr {-($xstack1 + $xstack2) / 2.0}] [expr {$ytop - 0.75}]
port_label tn metal7 [expr {($xstack1 + $xstack2) / 2.0}] [expr {$ytop - 0.75}]

# PORTS
foreach name {vdd vss tp tn vtail en b0 b1 b2 t1 t2 t3 t4 t5 t6 t7} {
    lassign $ports($name) layer x y
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# OUTPUT
select top cell
gds write osc_core.gds

quit -noprompt
