load ffetap
snap user

# DRAWING HELPERS
# Coordinates may be given as sums, such as $x-0.13.
proc um {value} {format %.3fum [expr $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc enclose {layer x1 y1 x2 y2 d} {
    rect $layer $x1-$d $y1-$d $x2+$d $y2+$d
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc v1 {x1 y1 x2 y2} {
    enclose m1 $x1 $y1 $x2 $y2 0.03
    enclose m2 $x1 $y1 $x2 $y2 0.03
    rect via1 $x1 $y1 $x2 $y2
}

proc v2 {x1 y1 x2 y2} {
    enclose m2 $x1 $y1 $x2 $y2 0.045
    enclose m3 $x1 $y1 $x2 $y2 0.03
    rect via2 $x1 $y1 $x2 $y2
}

# guard ring ties
proc tie_side {x y1 y2} {
    rect mcon $x-0.085 $y1 $x+0.085 $y2
    enclose m1 $x-0.085 $y1 $x+0.085 $y2 0.06
    v1 $x-0.13 $y1 $x+0.13 $y2
}

proc tie_edge {x1 x2 y} {
    rect mcon $x1 $y-0.085 $x2 $y+0.085
    enclose m1 $x1 $y-0.085 $x2 $y+0.085 0.06
}

# DEVICE CELLS
proc fet {name type w l nf x y} {
    global device
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf \
        viadrn 100 viasrc 100 viagate 100 guard 1
    # At l=0.15 the kit spaces the strips of a multi-finger device 0.48 um
    # apart, but puts a single finger's two strips 0.44 um apart.
    if {$l > 0.2} {set pitch [expr {$l + 0.29}]} elseif {$nf > 1} {set pitch 0.48} else {set pitch 0.44}
    set edge [expr {$type eq "pfet" ? 0.83 : 0.785}]
    set device($name) [dict create x [expr $x] y [expr $y] w $w l $l nf $nf pitch $pitch edge $edge]
}

proc param {name key} {global device; dict get $device($name) $key}
proc strip {name i} {expr {[param $name x] + 0.57 + $i * [param $name pitch]}}
proc finger {name j} {expr {[param $name x] + 0.57 + ($j + 0.5) * [param $name pitch]}}
proc ylow {name} {expr {[param $name y] + [param $name edge]}}
proc yhigh {name} {expr {[ylow $name] + [param $name w]}}
proc xring {name} {expr {[param $name x] + 1.14 + [param $name nf] * [param $name pitch]}}
proc yring {name} {expr {[yhigh $name] + [param $name edge]}}
proc padhalf {name} {expr {[param $name l] > 0.2 ? [param $name l] / 2 - 0.02 : 0.145}}

proc pad {name side} {
    if {$side eq "b"} {
        set y1 [expr {[param $name y] + 0.395}]
    } else {
        set y1 [expr {[yhigh $name] + [param $name edge] - 0.625}]
    }
    list $y1 [expr {$y1 + 0.23}]
}

# gate bar across fingers
proc gate {name side j1 j2} {
    lassign [pad $name $side] y1 y2
    if {$side eq "b"} {set y1 [param $name y]-0.25} else {set y2 [yring $name]+0.25}
    set half [padhalf $name]
    rect m1 [finger $name $j1]-$half $y1 [finger $name $j2]+$half $y2
}

# gate bar edge past dummies
proc spine {name side x1 x2} {
    if {$side eq "b"} {
        set y [param $name y]
        rect m1 $x1 $y-0.25 $x2 $y+0.2
    } else {
        set y [yring $name]
        rect m1 $x1 $y-0.2 $x2 $y+0.25
    }
}

# reference cell to gate bar
proc reference {name side j row} {
    set x [expr {[strip $name 0] - 0.115}]
    set x2 [finger $name $j]+0.23
    lassign [pad $name $side] y1 y2
    if {$side eq "b"} {
        rect m1 $x [param $row y]-0.25 $x2 $y2
        rect m1 $x $y2 $x+0.23 [ylow $name]
    } else {
        rect m1 $x $y1 $x2 [yring $row]+0.25
        rect m1 $x [yhigh $name] $x+0.23 $y1
    }
}

# End fingers are shorted gate, drain and source to their outer strip, so that
# LVS drops them; a dummy on two nets would count as a device.
proc dummy {name j side} {
    set x [strip $name [expr {$j == 0 ? 0 : $j + 1}]]
    set g [finger $name $j]
    set half [padhalf $name]
    lassign [pad $name $side] y1 y2
    rect m1 min($x-0.115,$g-$half) $y1 max($x+0.115,$g+$half) $y2
    if {$side eq "b"} {
        rect m1 $x-0.115 $y1 $x+0.115 [ylow $name]
    } else {
        rect m1 $x-0.115 [yhigh $name] $x+0.115 $y2
    }
}

# A lone pad of an l=0.15 finger is under the metal1 minimum area, so it is
# widened sideways.
proc padfill {name side} {
    lassign [pad $name $side] y1 y2
    rect m1 [param $name x]+0.4 $y1 [xring $name]-0.4 $y2
}

# alternating gate contacts joined
proc switchgate {name port} {
    set x [expr {[xring $name] + 0.15}]
    set y1 [expr {[param $name y] - 0.25}]
    set y2 [expr {[yring $name] + 0.25}]
    rect m1 [finger $name 0]-0.145 $y1 $x [lindex [pad $name b] 1]
    rect m1 [finger $name 1]-0.145 [lindex [pad $name t] 0] $x $y2
    rect m1 $x-0.3 $y1 $x $y2
    pin $port metal1 $x-0.15 ($y1+$y2)/2
}

proc bridge {name i} {
    set y [expr {([ylow $name] + [yhigh $name]) / 2}]
    rect m1 [strip $name $i]-0.115 $y-0.2 [strip $name [expr {$i + 1}]]+0.115 $y+0.2
}

# via column on a strip
proc column {name i y1 y2} {
    set x [strip $name $i]
    rect m1 $x-0.13 $y1 $x+0.13 $y2
    rect m2 $x-0.13 $y1 $x+0.13 $y2
    rect via1 $x-0.13 $y1+0.03 $x+0.13 $y2-0.03
}

proc columns {name strips y1 y2} {
    foreach i $strips {column $name $i $y1 $y2}
}

# metal2 strap across strips
proc strap {name i last k y1 y2} {
    rect m2 [strip $name $i]-0.13 $y1 [strip $last $k]+0.13 $y2
}

# metal3 cover with port label
proc cover {port x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    v2 $x1+0.05 $y1+0.05 $x2-0.05 $y2-0.05
    pin $port metal3 ($x1+$x2)/2 ($y1+$y2)/2
}

proc riser {x ya yb {via 1}} {
    rect m2 $x-0.13 min($ya,$yb) $x+0.13 max($ya,$yb)
    if {$via} {v1 $x-0.13 $yb-0.13 $x+0.13 $yb+0.13}
}

# FLOORPLAN
# VSS and DVDD share one trunk column, VSS below the P switches and DVDD above.
set trunk {-3.5 -2.0}
set yvbpt 0
set yswitch_n 5.83
set ydac 9.0
set yswitch_p 17.3
set yip 23.1
set xright 25.5
set yright 8.5
set xdeep 2.2
set ydeep 29.6

proc to_trunk {y1 y2} {
    global trunk
    lassign $trunk x1 x2
    v2 $x1+0.05 $y1 $x2-0.05 $y2
}

# N TWIN MIRROR AND VL SWITCH
# Rings of unequal height share a side cleanly only when centred on each other,
# or their tap contacts clash: hence the offsets of mtd, mts, mnpd_mtm, mns and mnd.
fet mto_left nfet 4.5 0.5 5 $xright $yright
fet mtd nfet 2 0.5 3 $xright+5.09 $yright+1.25
fet mto_right nfet 4.5 0.5 5 $xright+8.6 $yright
fet mts nfet 4 0.15 3 $xright+13.69 $yright+0.25

set lower [list [ylow mto_left] [expr {[ylow mto_left] + 1.9}]]
set upper [list [expr {[ylow mto_left] + 2.5}] [yhigh mto_left]]
foreach m {mto_left mto_right} {
    gate $m t 1 3
    dummy $m 0 b
    dummy $m 4 b
    columns $m {0 1 3} {*}$upper
    columns $m {2 4 5} {*}$lower
}
spine mto_left t [finger mto_left 3]+0.23 [finger mto_right 1]-0.23
reference mtd t 1 mto_left
dummy mtd 2 b
bridge mtd 0
columns mtd {2 3} [lindex $upper 0] [yhigh mtd]
columns mts {0 2} [ylow mts] [lindex $lower 1]
columns mts {1 3} [lindex $upper 0] [yhigh mts]
switchgate mts TN

# VSS to the trunk
lassign $upper y1 y2
rect m2 $xright-0.16 $y1 [strip mto_right 3]+0.13 $y2
tie_side $xright $y1+0.1 $y2-0.1
rect m3 [lindex $trunk 0] $y1 $xright+1.5 $y2
v2 $xright-0.1 $y1+0.1 $xright+1.4 $y2-0.1
to_trunk $y1+0.1 $y2-0.1
strap mto_left 2 mts 2 {*}$lower
strap mts 1 mts 3 $y1 [yhigh mts]
cover VL [strip mts 1]-0.13 $y1 [strip mts 3]+0.13 [yhigh mts]

# N TAP MIRROR AND XN SWITCH
set y [expr {$yright + 7.5}]
fet mno_left pfet 5 0.5 8 $xright $y
fet mnpd_mtm pfet 4 0.5 4 $xright+7.46 $y+0.5
fet mno_right pfet 5 0.5 8 $xright+11.76 $y
fet mns pfet 4 0.15 6 $xright+19.22 $y+0.5

set lower [list [ylow mno_left] [expr {[ylow mno_left] + 2.2}]]
set upper [list [expr {[ylow mno_left] + 2.8}] [yhigh mno_left]]
foreach m {mno_left mno_right} {
    gate $m t 1 6
    dummy $m 0 b
    dummy $m 7 b
    columns $m {0 1 3 5 7 8} {*}$upper
    columns $m {2 4 6} {*}$lower
}
spine mno_left t [finger mno_left 6]+0.23 [finger mno_right 1]-0.23
reference mnpd_mtm t 2 mno_left
bridge mnpd_mtm 0
bridge mnpd_mtm 3
dummy mnpd_mtm 3 b
column mnpd_mtm 2 [lindex $upper 0] [yhigh mnpd_mtm]
columns mns {0 2 4 6} [ylow mns] [lindex $lower 1]
columns mns {1 3 5} [lindex $upper 0] [yhigh mns]
switchgate mns TNB

# vbnt down to the twin mirror
set x [strip mnpd_mtm 4]
rect m1 $x-0.115 [yring mto_left]-0.1 $x+0.115 [lindex [pad mnpd_mtm b] 1]

lassign $upper y1 y2
rect m2 $xright-0.16 $y1 [xring mno_right]+0.16 $y2
tie_side $xright $y1+0.1 $y2-0.1
tie_side [xring mno_right] $y1+0.1 $y2-0.1
strap mno_left 2 mns 6 {*}$lower
strap mns 1 mns 5 $y1 [yhigh mns]
cover XN [strip mns 1]-0.13 $y1 [strip mns 5]+0.13 [yhigh mns]

# WEIGHT DACS
# Strip nets of both rows, s for VSS and the digit for the leg: one unit at the left
# end, then the pairs in 8 4 8 2 8 4 8 order around the row's centre.
set legs {0 0 s 3 s 2 s 3 s 1 s 3 s 2 s 3 s s}

proc dac {name y flip tracks} {
    global legs trunk span
    fet $name nfet 1 1 17 0 $y
    if {$flip} {set side t; set dummies b} else {set side b; set dummies t}
    gate $name $side 1 15
    dummy $name 0 $dummies
    dummy $name 16 $dummies
    bridge $name 0
    set bottom [list [ylow $name] [expr {[ylow $name] + 0.32}]]
    set top [list [expr {[yhigh $name] - 0.32}] [yhigh $name]]
    if {$flip} {set sources $top; set drains $bottom} else {set sources $bottom; set drains $top}
    for {set i 1} {$i <= 17} {incr i} {
        set leg [lindex $legs $i]
        if {$leg eq "s"} {
            column $name $i {*}$sources
        } else {
            column $name $i {*}$drains
            riser [strip $name $i] [lindex $drains [expr {!$flip}]] [lindex $tracks $leg]
            lappend span($leg) [strip $name $i]
        }
    }
    lassign $sources y1 y2
    rect m2 [lindex $trunk 0] $y1 [strip $name 17]+0.13 $y2
    tie_side 0 $y1+0.03 $y2-0.03
    to_trunk $y1+0.02 $y2-0.02
}

# one DAC select switch
proc selector {name k w x y side tracks ysum port} {
    global span
    fet $name nfet $w 0.15 1 $x $y
    set bottom [list [ylow $name] [expr {[ylow $name] + 0.32}]]
    set top [list [expr {[yhigh $name] - 0.32}] [yhigh $name]]
    if {$side eq "b"} {set source $top; set drain $bottom} else {set source $bottom; set drain $top}
    column $name 0 {*}$source
    riser [strip $name 0] [lindex $source 0] [lindex $tracks $k]
    lappend span($k) [strip $name 0]
    column $name 1 {*}$drain
    riser [strip $name 1] [lindex $drain 0] $ysum 0
    set x [finger $name 0]
    if {$side eq "b"} {
        rect m1 $x-0.145 $y-0.5 $x+0.145 [lindex [pad $name b] 1]
        pin $port metal1 $x $y-0.3
        padfill $name t
    } else {
        rect m1 $x-0.145 [lindex [pad $name t] 0] $x+0.145 [yring $name]+0.5
        pin $port metal1 $x [yring $name]+0.3
        padfill $name b
    }
}

proc tracks {ys} {
    global span
    foreach leg {0 1 2 3} y $ys {
        set xs [lsort -real $span($leg)]
        rect m1 [lindex $xs 0]-0.16 $y-0.16 [lindex $xs end]+0.16 $y+0.16
    }
    array unset span
}

# switch rings to VSS
proc ringline {y x2} {
    global trunk
    lassign $trunk x1 xt
    rect m1 $x1 $y-0.145 $x2 $y+0.145
    v1 $x1+0.05 $y-0.13 $xt-0.05 $y+0.13
    to_trunk $y-0.14 $y+0.14
}

# N DAC and switches
set ntracks {}
foreach d {0.73 1.33 1.93 2.53} {lappend ntracks [expr {$yswitch_n + $d}]}
dac dac_n $ydac 1 $ntracks
foreach k {0 1 2 3} w {0.42 0.84 1.68 3.36} {
    set x [expr {2.58 * ($k + 1)}]
    selector men$k $k $w $x $yswitch_n-$w-1.57 b $ntracks $yvbpt EQN$k
    tie_edge $x+0.3 [xring men$k]-0.3 $yswitch_n
}
tracks $ntracks
ringline $yswitch_n [xring men3]-0.24

# vbpt to the tap mirror
set x [expr {$xright - 1.0}]
set y [expr {[yring mno_left] - 0.23}]
rect m2 [strip men0 1]-0.13 $yvbpt $x+0.13 $yvbpt+0.3
rect m2 $x-0.13 $yvbpt $x+0.13 $y+0.13
set x2 [finger mno_left 2]
rect m2 $x-0.13 $y-0.13 $x2 $y+0.13
v1 $x2-0.13 $y-0.13 $x2+0.13 $y+0.13

# P DAC on the shared ring
set ptracks {}
foreach d {2.44 1.84 1.24 0.64} {lappend ptracks [expr {$yswitch_p - $d}]}
dac dac_p [yring dac_n] 0 $ptracks
set x [finger dac_n 8]
set y [yring dac_n]
rect m1 $x-0.3 $y-0.4 $x+0.3 $y+0.4
pin VBN metal1 $x $y

# P SWITCHES AND CASCODE
foreach k {0 1 2 3} w {0.42 0.84 1.68 3.36} {
    selector mep$k $k $w 2.58*($k+1) $yswitch_p t $ptracks $yip+0.3 EQP$k
}
tracks $ptracks

fet mcas nfet 4 0.15 1 12.9 $yswitch_p
padfill mcas t
foreach m {mep0 mep1 mep2 mep3 mcas} {
    tie_edge [param $m x]+0.3 [xring $m]-0.3 $yswitch_p
}
ringline $yswitch_p [xring mcas]-0.24

# ip into the cascode
column mcas 0 [yhigh mcas]-0.32 [yhigh mcas]
riser [strip mcas 0] [yhigh mcas] $yip+0.3 0
rect m2 [strip mep0 1]-0.13 $yip [strip mcas 0]+0.13 $yip+0.3

# DVDD RAIL
set y1 [expr {$yip + 0.55}]
set y2 [expr {$yip + 1.55}]
rect m3 [lindex $trunk 0] $y1 $xright+2.0 $y2

# cascode gate
set x [expr {[xring mcas] + 0.2}]
set y [expr {$yip + 0.65}]
lassign [pad mcas b] ya yb
rect m1 [finger mcas 0]-0.145 $ya $x+0.3 $yb
rect m1 $x $ya $x+0.3 $y+0.3
v1 $x $y $x+0.3 $y+0.3
v2 $x $y $x+0.3 $y+0.3

# N tap mirror sources
set ya [expr {[ylow mno_left] + 2.8}]
set yb [yhigh mno_left]
rect m3 $xright+0.1 $ya $xright+2.0 $y2
v2 $xright+0.15 $ya+0.1 $xright+1.95 $yb-0.1

# VDDH DIODE AND COPY
fet mpd_mpm pfet 4 0.5 4 15.48 $yswitch_p
gate mpd_mpm b 0 2
dummy mpd_mpm 0 b
dummy mpd_mpm 3 t
bridge mpd_mpm 0
bridge mpd_mpm 3
set y [expr {[ylow mpd_mpm] + 1.57}]
column mcas 1 $y $y+0.5
column mpd_mpm 0 $y $y+0.5
rect m2 [strip mcas 1] $y [strip mpd_mpm 0] $y+0.5
columns mpd_mpm {2 3} [yhigh mpd_mpm]-1.03 [yhigh mpd_mpm]
set x [strip mpd_mpm 2]
set y [yring mpd_mpm]
tie_edge $x-0.23 $x+0.23 $y
v1 $x-0.13 $y-0.13 $x+0.13 $y+0.13

# P TAP MIRROR AND YP SWITCH IN DEEP N-WELL
fet mpo_left nfet 5 0.5 20 $xdeep $ydeep
fet mnd nfet 2 0.5 3 $xdeep+16.94 $ydeep+1.5
fet mpo_right nfet 5 0.5 20 $xdeep+20.45 $ydeep
fet mps nfet 5 0.15 8 $xdeep+37.39 $ydeep

set lower [list [ylow mpo_left] [expr {[ylow mpo_left] + 2.2}]]
set upper [list [expr {[ylow mpo_left] + 2.8}] [yhigh mpo_left]]
set sources {0 1 20}
set drains {}
for {set i 3} {$i < 20} {incr i 2} {lappend sources $i; lappend drains [expr {$i - 1}]}
foreach m {mpo_left mpo_right} {
    gate $m b 1 18
    dummy $m 0 t
    dummy $m 19 t
    columns $m $sources {*}$upper
    columns $m $drains {*}$lower
}
spine mpo_left b [finger mpo_left 18]+0.23 [finger mpo_right 1]-0.23
reference mnd b 1 mpo_left
dummy mnd 2 t
bridge mnd 0
columns mnd {2 3} [lindex $upper 0] [yhigh mnd]
columns mps {0 2 4 6 8} {*}$lower
columns mps {1 3 5 7} {*}$upper
switchgate mps TP

lassign $upper y1 y2
rect m2 [lindex $trunk 0] $y1 [xring mpo_right]+0.16 $y2
tie_side $xdeep $y1+0.1 $y2-0.1
tie_side [xring mpo_right] $y1+0.1 $y2-0.1
to_trunk $y1+0.1 $y2-0.1
strap mpo_left 2 mps 8 {*}$lower
strap mps 1 mps 7 $y1 $y2
cover YP [strip mps 1]-0.13 $y1 [strip mps 7]+0.13 $y2

# vbnh and VDDH risers
riser [strip mpd_mpm 3] [yhigh mpd_mpm] $ydeep-0.025
riser [strip mpd_mpm 2] [yhigh mpd_mpm] $ydeep-1.4

# ISOLATION RING
# The n-well ring overlaps the deep n-well edge by 1.1 um inside and 0.5 um
# outside, for the 1.03 and 0.4 um of nwell.6 and nwell.5, and carries a VDDH
# tap on its centre line.
proc frame {layer inner outer} {
    global ring
    lassign $ring x1 y1 x2 y2
    rect $layer $x1-$outer $y1-$outer $x2+$outer $y1-$inner
    rect $layer $x1-$outer $y2+$inner $x2+$outer $y2+$outer
    rect $layer $x1-$outer $y1-$outer $x1-$inner $y2+$outer
    rect $layer $x2+$inner $y1-$outer $x2+$outer $y2+$outer
}

set ring [list $xdeep $ydeep [xring mps] [yring mps]]
enclose dnwell {*}$ring 1.7
frame nwell 0.6 2.2
frame nsubdiff 1.15 1.65
frame nsc 1.315 1.485
frame li 1.235 1.565
frame mcon 1.315 1.485
frame m1 1.2 1.6
pin VDDH metal1 $xdeep-1.4 $ydeep+3

# SUPPLY TRUNKS
lassign $trunk x1 x2
rect m3 $x1 $yswitch_n-0.3 $x2 $yswitch_p+0.3
rect m3 $x1 $yip+0.55 $x2 [yhigh mpo_left]+0.02
pin VSS metal3 ($x1+$x2)/2 $ydac
pin DVDD metal3 ($x1+$x2)/2 $ydeep+3

file mkdir build/layout
gds write build/layout/ffetap.gds
quit -noprompt
