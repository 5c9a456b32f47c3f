load outstage
units microns
drc off

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [uplevel 1 [list expr [set $v]]] }
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Kit cell centred on x y
proc place {cell name x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$cell $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2}] [expr {$y - ($y2 - $y1) / 2}]
    select clear
}

proc pin {net layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [uplevel 1 [list expr [set $v]]] }
    box $x1 $y1 $x2 $y2
    paint $layer
    label $net c $layer
}

# Pads from metal $from up to metal $to
proc stack {x y from to} {
    for {set i $from} {$i <= $to} {incr i} {
        rect m$i $x-0.3 $y-0.3 $x+0.3 $y+0.3
    }
    for {set i $from} {$i < $to} {incr i} {
        rect via$i $x-0.24 $y-0.24 $x+0.24 $y+0.24
    }
}

# FINGERED DEVICES
# At l = 0.15 the kit's columns sit 0.48 um apart, so a device spans nf * 0.24
# each side of its centre and its guard ring reaches 0.655 um further. Drains
# are the odd columns counted from the left.
proc mos {kind name x y w nf} {
    place ${kind}_01v8 $name $x $y w $w l 0.15 nf $nf viagate 100 guard 1
}

# Drain columns strapped on m2 over the upper half of the fingers when drain is
# 1, sources over the lower half, and the reverse when drain is -1; via2 and m3
# follow when top is 3.
proc bands {x y w nf drain top} {
    foreach side {1 -1} {
        set first [expr {$side == $drain ? 1 : 0}]
        lassign [lsort -real [list [expr {$y + $side * 0.5}] [expr {$y + $side * ($w / 2.0 - 0.1)}]]] y1 y2
        for {set k $first} {$k <= $nf} {incr k 2} {
            set xk [expr {$x + ($k - $nf / 2.0) * 0.48}]
            rect m1 $xk-0.13 $y1 $xk+0.13 $y2
            rect via1 $xk-0.13 $y1+0.06 $xk+0.13 $y2-0.06
        }
        set xe [expr {$nf * 0.24 + 0.13}]
        rect m2 $x-$xe $y1 $x+$xe $y2
        if {$top > 2} {
            rect m3 $x-$xe $y1 $x+$xe $y2
            rect via2 $x-$xe+0.06 $y1+0.06 $x+$xe-0.06 $y2-0.06
        }
    }
}

# Gate pads alternate between the rows above and below the fingers; both rows
# get a bar, joined right of the guard ring. Returns the joiner's x.
proc gates {kind x y w nf} {
    set lo [expr {$w / 2.0 + ($kind eq "pfet" ? 0.205 : 0.16)}]
    set x1 [expr {$x - $nf * 0.24 + 0.095}]
    set j1 [expr {$x + $nf * 0.24 + 0.905}]
    rect m1 $x1 $y+$lo $j1+0.3 $y+$lo+0.23
    rect m1 $x1 $y-$lo-0.23 $j1+0.3 $y-$lo
    rect m1 $j1 $y-$lo-0.23 $j1+0.3 $y+$lo+0.23
    return [expr {$j1 + 0.15}]
}

# Guard ring tap tied along one side, up to m2 or m3
proc tie {kind x y w nf side top} {
    set r1 [expr {$w / 2.0 + ($kind eq "pfet" ? 0.745 : 0.7)}]
    set xr [expr {$nf * 0.24 + 0.355}]
    set xe [expr {$nf * 0.24 + 0.115}]
    lassign [lsort -real [list [expr {$y + $side * ($r1 - 0.105)}] [expr {$y + $side * ($r1 + 0.47)}]]] y1 y2
    lassign [lsort -real [list [expr {$y + $side * $r1}] [expr {$y + $side * ($r1 + 0.17)}]]] c1 c2
    rect m1 $x-$xr-0.3 $y1 $x+$xr+0.3 $y2
    rect mcon $x-$xr $c1 $x+$xr $c2
    rect m2 $x-$xr $y1 $x+$xr $y2
    rect via1 $x-$xr $y1+0.06 $x+$xr $y2-0.06
    if {$top > 2} {
        rect m3 $x-$xe $y1 $x+$xe $y2
        rect via2 $x-$xe+0.06 $y1+0.06 $x+$xe-0.06 $y2-0.06
    }
}

# FLOORPLAN
# Rows from the bottom: M4, then M3 beside MKP, in one deep n-well whose
# p-wells are split by n-well strips; then M2 and M1, each in its own n-well.

# Fingers of 5 um and MIM sides
set nf1 30
set nf2 65
set nf3 38
set nf4 48
set cfp_side 12.8
set cfn_side 10.2

set ring 3.37                           ;# nfet guard ring above centre, 5 um fingers
set well 3.595                          ;# pfet n-well above centre, 5 um fingers
set gap 0.4                             ;# p-tap to n-well
set strip 0.9
set dn_in 1.1                           ;# n-well ring inside the deep n-well edge
set dn_space 4.6                        ;# deep n-well to other n-wells, 4.5 by nwell.7
set nw_space 1.32                       ;# n-well to n-well, 1.27 by nwell.2a
set y4 0.0
set y3 [expr {$y4 + 2 * $ring + 2 * $gap + $strip}]
set ykp [expr {$y3 + 0.1}]
set dn_top [expr {$ykp + $ring + 0.1 + $gap + $dn_in}]
set dn_bot [expr {$y4 - $ring - $gap - $dn_in}]
set y2 [expr {$dn_top + $dn_space + $well}]
set y1 [expr {$y2 + 2 * $well + $nw_space}]
set ykn [expr {$y1 + 0.17}]                ;# n-well bottoms level with M1's
set xkn [expr {$nf1 * 0.24 + 0.835 + $nw_space + 6 * 0.24 + 0.835}]
set xkp [expr {$nf3 * 0.24 + 0.655 + 2 * $gap + $strip + 5 * 0.24 + 0.655}]
set dn_left [expr {-$nf4 * 0.24 - 0.655 - $gap - $dn_in}]
set dn_right [expr {$xkp + 5 * 0.24 + 0.655 + $gap + $dn_in + 0.5}]

# Plate half widths
foreach name {1 2 3 4} {
    set p$name [expr {[set nf$name] * 0.24 + 0.2}]
}

# Outline and the pad strap's height at the left edge
set x_left -32.8                        ;# room for CFP up to 12.8 um
set x_right 27.1
set y_bot -8.0
set y_top 37.0
set pad_lo 9.8
set pad_hi 16.4

# DEVICES
mos pfet m1 0 $y1 5 $nf1
mos pfet m2 0 $y2 5 $nf2
mos nfet m3 0 $y3 5 $nf3
mos nfet m4 0 $y4 5 $nf4
mos nfet mkp $xkp $ykp 5.2 5

# MKN's 32 um does not split into six fingers on the 5 nm grid; 5.34 um
# fingers give 32.04 um, well inside LVS's 1%.
mos pfet mkn $xkn $ykn 5.34 6

# MIM bottom plates keep 1.4 um from unrelated m3 (capm.11). Each cell is
# pinned at its corner by the stack and the pad strap, so a larger side grows
# toward the left edge; the kit's cell is side + 1.86 um wide, side + 0.4 um tall.
set xcp [expr {-$p2 - 1.1 - ($cfp_side + 1.86) / 2}]
set ycp [expr {$pad_hi + 1.4 + ($cfp_side + 0.4) / 2}]
set xcn [expr {-$p2 - 1.1 - ($cfn_side + 1.86) / 2}]
set ycn [expr {$pad_lo - 1.4 - ($cfn_side + 0.4) / 2}]
place cap_mim_m3_1 cfp $xcp $ycp w $cfp_side l $cfp_side
place cap_mim_m3_1 cfn $xcn $ycn w $cfn_side l $cfn_side

# DEEP N-WELL
# The ring is 0.5 um wider on the right to hold the VDDH tap beside MKP's gate joiner.
rect dnwell $dn_left $dn_bot $dn_right $dn_top
rect nwell $dn_left-0.4 $dn_bot-0.4 $dn_right+0.4 $dn_top+0.4
box [expr {$dn_left + $dn_in}] [expr {$dn_bot + $dn_in}] [expr {$dn_right - $dn_in - 0.5}] [expr {$dn_top - $dn_in}]
erase nwell
rect nwell $dn_left+$dn_in $y4+$ring+$gap $dn_right-$dn_in-0.5 $y4+$ring+$gap+$strip
set x [expr {$xkp - 5 * 0.24 - 0.655 - $gap}]
rect nwell $x-$strip $y3-$ring-$gap $x $dn_top-$dn_in

set xtap [expr {$dn_right - $dn_in + 0.25}]
rect nsd $xtap-0.3 $y4-3.0 $xtap+0.3 $y3+3.5
rect li $xtap-0.165 $y4-3.0 $xtap+0.165 $y3+3.5
rect nsc $xtap-0.085 $y4-2.9 $xtap+0.085 $y3+3.4
rect mcon $xtap-0.085 $y4-2.9 $xtap+0.085 $y3+3.4
rect m1 $xtap-0.3 $y4-3.0 $xtap+0.3 $y3+3.5

# SUBSTRATE RING
lassign [list $x_left+0.3 $y_bot+0.3 $x_right-0.3 $y_top-0.3] left bottom right top
foreach {ax ay bx by} [list $left $bottom $right $bottom+0.5 $left $top-0.5 $right $top \
        $left $bottom $left+0.5 $top $right-0.5 $bottom $right $top] {
    rect psd $ax $ay $bx $by
    rect li $ax+0.085 $ay+0.085 $bx-0.085 $by-0.085
    rect psc $ax+0.165 $ay+0.165 $bx-0.165 $by-0.165
}
set xvss [expr {$x_left + 0.55}]
rect mcon $xvss-0.085 $y4-6.0 $xvss+0.085 $y4+6.0
rect m1 $xvss-0.25 $y4-6.1 $xvss+0.25 $y4+6.1

# STACK
foreach {y nf kind drain} [list $y1 $nf1 pfet -1 $y2 $nf2 pfet -1 $y3 $nf3 nfet 1 $y4 $nf4 nfet 1] {
    bands 0 $y 5 $nf $drain 3
    tie $kind 0 $y 5 $nf [expr {-$drain}] 3
}

# STRAPS
# VDDH
rect m3 -$p1 $y1+0.45 $p1 $y_top-3.0
rect m3 $x_left $y_top-3.0 $x_right $y_top

# YP, narrow through M1's row beside MKN
rect m3 -$p2-1.2 $y2+0.45 $p2 $y2+3.8
rect m3 -$p1 $y2+0.45 $p1 $y1-0.45

# RING_K, narrow beside MKP
rect m3 -$p3 $y3+0.45 $p3 $y2-0.45
rect m3 -$p2 $dn_top $p2 $y2-0.45
rect m3 $x_left $pad_lo -$p3 $pad_hi

# XN
rect m3 -$p2-1.2 $y4+0.45 $p4 $y3-0.45

# VL
rect m3 -$p4 $y_bot+3.0 $p4 $y4-0.45
rect m3 $x_left $y_bot $x_right $y_bot+3.0

# KEEPERS
bands $xkn $ykn 5.34 6 1 2
tie pfet $xkn $ykn 5.34 6 -1 2
# DVDD source band to its ring tap
rect m2 $xkn-1.75 $ykn-3.885 $xkn+1.75 $ykn-0.5
bands $xkp $ykp 5.2 5 1 2
tie nfet $xkp $ykp 5.2 5 -1 2
rect m2 $xkp-1.5 $ykp-3.77 $xkp+1.5 $ykp-0.5

# GATES
set j1 [gates pfet 0 $y1 5 $nf1]
set j2 [gates pfet 0 $y2 5 $nf2]
set j3 [gates nfet 0 $y3 5 $nf3]
set j4 [gates nfet 0 $y4 5 $nf4]
set jkn [gates pfet $xkn $ykn 5.34 6]
set jkp [gates nfet $xkp $ykp 5.2 5]

# TRUNKS
# One m4 trunk per net on the right, reached by m3 runs that pass under the others
set trunks {}
set x [expr {$dn_right + 1.15}]
foreach net {GP PC NC GN YP XN DVDD VDDH} {
    dict set trunks $net $x
    set x [expr {$x + 1.0}]
}

set spans {}
proc reach {net x y from} {
    global trunks spans
    set x [expr $x]
    set y [expr $y]
    set xt [dict get $trunks $net]
    stack $x $y $from 3
    rect m3 $x-0.3 $y-0.3 $xt+0.3 $y+0.3
    rect via3 $xt-0.24 $y-0.24 $xt+0.24 $y+0.24
    dict lappend spans $net $y
}

reach GP $j1 $y1+2.635 1
reach GP $jkp $ykp 1
reach PC $j2 $y2-1.0 1
reach NC $j3 $y3+2.6 1
reach GN $j4 $y4 1
reach GN $jkn $ykn-0.3 1
reach YP $xkp $ykp+1.44 2
reach YP $p2-0.3 $y2+1.4 3
reach XN $xkn $ykn+1.4 2
reach XN $p4-0.3 $y4+2.7 3
reach DVDD $xkn $ykn-1.4 2
reach DVDD $xkp $ykp-1.44 2
reach VDDH $xtap $y4+5.5 1
reach VDDH [dict get $trunks VDDH] $y_top-1.5 3

dict for {net ys} $spans {
    set xt [dict get $trunks $net]
    set ys [lsort -real $ys]
    set y1t [expr {[lindex $ys 0] - 0.3}]
    set y2t [expr {max([lindex $ys end] + 0.3, $y1t + 2.0)}]
    rect m4 $xt-0.3 $y1t $xt+0.3 $y2t
    pin $net m4 $xt-0.3 $y2t-0.6 $xt+0.3 $y2t
}

# PORT LABELS
pin GPB m4 $xcp-2.0 $ycp-1.0 $xcp $ycp+1.0
pin GNB m4 $xcn-2.0 $ycn-1.0 $xcn $ycn+1.0
pin RING_K m3 $x_left $pad_lo+0.5 $x_left+1.0 $pad_hi-0.5
pin VL m3 $x_left $y_bot+0.5 $x_left+1.0 $y_bot+2.5
pin VDDH m3 $x_left $y_top-2.5 $x_left+1.0 $y_top-0.5
pin VSS m1 $xvss-0.25 $y4-2.0 $xvss+0.25 $y4+2.0

file mkdir build/layout
gds write build/layout/outstage.gds
quit -noprompt
