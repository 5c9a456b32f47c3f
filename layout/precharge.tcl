load precharge
snap internal
box 0 0 0 0

# HELPERS

proc u {x} { expr {round($x * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Metal around a cut grows along dir, so the wire it sits on sets the long side.
proc via1 {x1 y1 x2 y2 {dir v}} {
    rect via1 $x1 $y1 $x2 $y2
    if {$dir eq "v"} {
        rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
        rect m2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    } else {
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
        rect m2 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    }
}

proc via2 {x1 y1 x2 y2 {dir v}} {
    rect via2 $x1 $y1 $x2 $y2
    rect m3 [expr {$x1 - 0.025}] [expr {$y1 - 0.025}] [expr {$x2 + 0.025}] [expr {$y2 + 0.025}]
    if {$dir eq "v"} {
        rect m2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    } else {
        rect m2 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    }
}

proc v1 {x y {dir v}} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] $dir
}

proc v2 {x y {dir v}} {
    via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] $dir
}

proc v12 {x y {dir v}} {
    v1 $x $y $dir
    v2 $x $y $dir
}

proc tap {kind x1 x2 yc} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$yc - 0.205}] $x2 [expr {$yc + 0.205}]
    rect $cont [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]
}

proc rail {kind x1 x2 yc} {
    rect m1 $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
    tap $kind [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $yc
}

proc fet {name type x y args} {
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0
}

proc pin {name layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name n $layer
}

# FLOORPLAN

set width 49.2
set top 33.8
set y_nmos 1.35                   ;# NMOS row, gate pads on top
set y_pmos 8.8                    ;# PMOS row, gate pads below
set y_dvdd 14.2                   ;# lower DVDD rails
set row_x 4.0
set pitch 1.66                    ;# one two-finger mirror cell
set row_b 21.4
set row_a 29.2
set bar_x 2.9
set vpp_x 3.165
set row_end [expr {$row_x + 23 * $pitch + 1.73}]

# MIRROR ROWS

# Row B is row A turned about the array centre: F MF, M MDM, K MK, P MPD,
# T MCT, D dummy.
set pattern_a DFMFFMFKFMFFMFFMFKFFMFMPKFFMFFKFMFFMFFMFKFMFFMFD
set pattern_b DFMFFMFKFMFFMFFMFKFFMFFDTMFMFFKFMFFMFFMFKFMFFMFD

proc pair_x {p} { expr {$::row_x + $p * $::pitch} }

proc mirror_row {tag y pattern tracks} {
    set bottom_end 0
    set top_end 0
    for {set p 0} {$p < 24} {incr p} {
        set x [pair_x $p]
        fet $tag$p pfet_01v8 $x $y w 2 l 0.25 nf 2 viadrn +40 viasrc -40
        via1 [expr {$x + 0.735}] [expr {$y + 1.69}] [expr {$x + 0.995}] [expr {$y + 2.27}]
    }

    for {set f 0} {$f < 48} {incr f} {
        set kind [string index $pattern $f]
        set x [pair_x [expr {$f / 2}]]
        if {$f % 2 == 0} {
            set strip [expr {$x + 0.325}]
            set pad [list [expr {$x + 0.45}] [expr {$y + 0.065}] [expr {$x + 0.74}] [expr {$y + 0.295}]]
        } else {
            set strip [expr {$x + 1.405}]
            set pad [list [expr {$x + 0.99}] [expr {$y + 2.705}] [expr {$x + 1.28}] [expr {$y + 2.935}]]
        }
        lassign $pad px1 py1 px2 py2

        # dummy gate and drain onto the DVDD plate
        if {$kind eq "D"} {
            rect m1 [expr {min($px1, $strip - 0.115)}] $py1 [expr {max($px2, $strip + 0.115)}] $py2
            rect m1 [expr {$strip - 0.115}] [expr {min($py1, $y + 0.585)}] \
                [expr {$strip + 0.115}] [expr {max($py2, $y + 2.415)}]
            via1 [expr {$strip - 0.13}] [expr {$y + 1.69}] [expr {$strip + 0.13}] [expr {$y + 2.27}]
            continue
        }

        # gate to its vpp bar
        if {$f % 2 == 0} {
            rect m1 $px1 [expr {$y - 0.5}] $px2 $py2
            set bottom_end $px2
        } else {
            rect m1 $px1 $py1 $px2 [expr {$y + 3.43}]
            set top_end $px2
        }

        # drain to its track
        via1 [expr {$strip - 0.13}] [expr {$y + 0.73}] [expr {$strip + 0.13}] [expr {$y + 1.31}]
        if {$kind eq "P"} {
            rect m2 [expr {$strip - 0.13}] [expr {$y - 0.48}] [expr {$strip + 0.13}] [expr {$y + 1.36}]
            via1 [expr {$strip - 0.13}] [expr {$y - 0.48}] [expr {$strip + 0.13}] [expr {$y - 0.22}] h
        } else {
            set yc [dict get $tracks $kind]
            rect m2 [expr {$strip - 0.13}] [expr {$yc - 0.19}] [expr {$strip + 0.13}] [expr {$y + 1.36}]
            v2 $strip $yc
        }
    }

    # vpp bars
    rect m1 $::bar_x [expr {$y - 0.5}] $bottom_end [expr {$y - 0.2}]
    rect m1 $::bar_x [expr {$y + 3.13}] $top_end [expr {$y + 3.43}]
    via1 [expr {$::vpp_x - 0.13}] [expr {$y - 0.48}] [expr {$::vpp_x + 0.13}] [expr {$y - 0.22}] h
    via1 [expr {$::vpp_x - 0.13}] [expr {$y + 3.15}] [expr {$::vpp_x + 0.13}] [expr {$y + 3.41}] h

    # DVDD plate up to the rail
    rect m2 $::row_x [expr {$y + 1.545}] $::row_end [expr {$y + 4.2}]
    via1 [expr {$::row_x + 0.2}] [expr {$y + 3.77}] [expr {$::row_end - 0.2}] [expr {$y + 4.03}] h
    rail n 0.3 [expr {$::width - 0.4}] [expr {$y + 3.9}]
}

mirror_row ma $row_a $pattern_a [dict create K 28.2 M 27.45 F 26.4]
mirror_row mb $row_b $pattern_b [dict create T 20.4 K 19.7 M 18.75 F 17.55]

# TRACKS AND JOINS

# under row A
rect m3 $row_x 28.0 44.8 28.4             ;# VL
rect m3 $row_x 27.2 45.8 27.7             ;# nd
rect m3 $row_x 25.9 47.5 26.9             ;# nf

# under row B
rect m3 4.6 20.2 24.5 20.6                ;# ct
rect m3 $row_x 19.5 44.8 19.9             ;# VL
rect m3 $row_x 18.3 45.8 19.2             ;# nd
rect m3 $row_x 16.2 47.5 18.0             ;# nf

# VL, nd and nf of row A down to row B
rect m2 44.4 19.5 44.8 28.4
via2 44.46 19.56 44.74 19.84
via2 44.46 28.06 44.74 28.34
rect m2 45.1 18.3 45.8 27.7
via2 45.2 18.45 45.7 19.05
via2 45.2 27.3 45.7 27.6
rect m2 46.1 16.2 47.5 26.9
via2 46.2 16.4 47.4 17.8
via2 46.2 26.05 47.4 26.75

# vpp riser from the bars to MPU and MR2
rect m2 [expr {$vpp_x - 0.13}] 2.3 [expr {$vpp_x + 0.13}] [expr {$row_a + 3.41}]

# SUPPLIES

rect nwell 0 8.3 $width [expr {$top - 0.1}]
rect m1 0.3 13.9 1.1 [expr {$row_a + 4.2}]
rect m1 48.0 13.9 48.8 [expr {$row_a + 4.2}]
rail n 0.3 11.5 $y_dvdd
rail n 21.4 48.8 $y_dvdd
rail p 0.3 48.8 0.6

# BIAS

fet MR1 nfet_01v8 0.6 $y_nmos w 5 l 1 topc 1 botc 0
fet MR2 nfet_01v8 2.58 $y_nmos w 2 l 0.15 topc 1 botc 0
fet MPU pfet_01v8 2.4 $y_pmos w 0.42 l 0.15 topc 0 botc 1
rect m1 0.63 0.6 0.86 1.6
rect m1 1.92 1.9 2.84 2.2
v1 $vpp_x 2.48
v1 $vpp_x 9.51
rect m1 2.61 9.3 2.84 $y_dvdd

# LOOP_EN and VBN to the left edge
rect m1 2.80 3.64 3.09 9.095
rect m1 2.07 7.92 3.09 8.18
v12 2.2 8.05 h
rect m3 0 7.9 2.39 8.2
rect m1 0.1 6.64 1.87 6.87

# COMPARATOR

fet MC1 pfet_01v8_lvt 3.6 $y_pmos w 4 l 0.35 topc 0 botc 1
fet MC2 pfet_01v8_lvt 5.6 $y_pmos w 4 l 0.35 topc 0 botc 1
fet MC3 nfet_01v8 3.78 $y_nmos w 1 l 0.25 topc 1 botc 0
fet MC4 nfet_01v8 5.78 $y_nmos w 1 l 0.25 topc 1 botc 0

# tail from the ct track
v1 4.565 12.6
v1 6.565 12.6
rect m2 4.435 12.42 6.695 12.78
rect m2 4.735 12.42 4.995 20.59
v2 4.865 20.4

# ca: MC1 drain, MC3 diode, MC4 gate
v1 3.925 10.3
v1 3.925 1.98
rect m2 3.795 1.8 4.055 10.48
rect m1 3.81 2.4 4.04 2.87
rect m1 3.81 2.64 6.34 2.87
rect m1 4.35 0.6 4.58 1.6
rect m1 6.35 0.6 6.58 1.6

# cb: MC2 and MC4 drains
v1 5.925 10.3
v1 5.925 1.98
rect m2 5.795 1.8 6.055 10.48

# VREFM and VL gates
rect m1 4.09 6.42 4.40 9.095
rect m1 4.09 6.42 5.03 6.68
v12 4.9 6.55 h
rect m3 0 6.4 5.09 6.7
rect m1 6.09 6.42 6.40 9.095
rect m1 6.09 6.42 7.03 6.68
v12 6.9 6.55 h
rect m3 6.71 6.4 12.6 6.7

# LOGIC CELLS

# One gate column: PMOS over NMOS, strips at c+0.325 and c+0.765, gate at c+0.545.
proc column {tag c wp wn} {
    fet ${tag}P pfet_01v8 $c $::y_pmos w $wp l 0.15 topc 0 botc 1
    fet ${tag}N nfet_01v8 [expr {$c + 0.18}] $::y_nmos w $wn l 0.15 topc 1 botc 0
    rect m1 [expr {$c + 0.40}] [expr {$::y_nmos + 0.29 + $wn}] [expr {$c + 0.69}] [expr {$::y_pmos + 0.295}]
}

proc strip_up {x} {
    rect m1 [expr {$x - 0.115}] [expr {$::y_pmos + 0.5}] [expr {$x + 0.115}] $::y_dvdd
}

proc strip_down {x} {
    rect m1 [expr {$x - 0.115}] 0.6 [expr {$x + 0.115}] [expr {$::y_nmos + 0.5}]
}

proc output {c wp wn} {
    set yp [expr {$::y_pmos + 0.5 + $wp / 2.0}]
    set yn [expr {$::y_nmos + 0.13 + $wn / 2.0}]
    v1 [expr {$c + 0.325}] $yp
    v1 [expr {$c + 0.325}] $yn
    rect m2 [expr {$c + 0.195}] [expr {$yn - 0.18}] [expr {$c + 0.455}] [expr {$yp + 0.18}]
}

proc inverter {tag c wp wn} {
    column $tag $c $wp $wn
    strip_up [expr {$c + 0.765}]
    strip_down [expr {$c + 0.765}]
    output $c $wp $wn
}

proc nand2 {tag c wp wn} {
    column ${tag}A $c $wp $wn
    column ${tag}B [expr {$c + 1.6}] $wp $wn
    strip_up [expr {$c + 0.765}]
    strip_up [expr {$c + 1.925}]
    strip_down [expr {$c + 2.365}]
    output $c $wp $wn
    set yp [expr {$::y_pmos + 0.5 + $wp / 2.0}]
    set yn [expr {$::y_nmos + 0.13 + $wn / 2.0}]
    v1 [expr {$c + 2.365}] $yp
    rect m2 [expr {$c + 0.195}] [expr {$yp - 0.18}] [expr {$c + 2.495}] [expr {$yp + 0.18}]
    rect m1 [expr {$c + 0.65}] [expr {$yn - 0.13}] [expr {$c + 2.04}] [expr {$yn + 0.13}]
}

# Gate A takes its track beside the output riser, so it jogs right first.
proc input_a {c y} {
    rect m1 [expr {$c + 0.40}] [expr {$y - 0.13}] [expr {$c + 1.33}] [expr {$y + 0.13}]
    v12 [expr {$c + 1.2}] $y h
}

proc input_b {c y} {
    v12 [expr {$c + 2.145}] $y
}

proc output_at {c y} {
    v2 [expr {$c + 0.325}] $y
}

# COMPARATOR INVERTERS

inverter MIC1 7.4 0.84 0.42
inverter MIC2 9.4 0.84 0.42

# cb into MIC1
v2 5.925 5.15
input_a 7.4 5.15
rect m3 5.8 5.0 8.79 5.3

# cbn into MIC2
output_at 7.4 5.85
input_a 9.4 5.85
rect m3 7.6 5.7 10.79 6.0

# below across to the fast gate
output_at 9.4 4.45
rect m3 9.6 4.3 24.3 4.6

# FAST SOURCE SWITCH

# MFS sources land on the lower half of the nf track and the row B stubs on
# the upper half, so the two sets never meet in metal2.
fet MFS pfet_01v8 12.5 8.6 w 6 l 0.15 nf 9
for {set k 0} {$k < 10} {incr k} {
    set x [expr {12.825 + 0.48 * $k}]
    if {$k % 2 == 0} {
        via1 [expr {$x - 0.13}] 9.2 [expr {$x + 0.13}] 11.8
        rect m2 [expr {$x - 0.35}] 6.2 [expr {$x + 0.35}] 11.85
        via2 [expr {$x - 0.34}] 6.3 [expr {$x + 0.34}] 7.7
    } else {
        via1 [expr {$x - 0.13}] 12.6 [expr {$x + 0.13}] 15.0
        rect m2 [expr {$x - 0.35}] 12.55 [expr {$x + 0.35}] 16.9
        via2 [expr {$x - 0.34}] 16.35 [expr {$x + 0.34}] 16.85
    }
}

# fastb bars joined on the right
rect m1 12.92 8.665 17.74 8.895
rect m1 13.40 15.305 17.74 15.535
rect m1 17.45 8.665 17.74 15.535
v12 17.595 9.5
rect m3 17.4 9.35 22.5 9.65

# VL STRAP

rect m3 12.5 6.0 20.7 8.0

# MK share from the row B track
rect m2 17.995 6.3 18.295 19.9
via2 18.005 6.4 18.285 7.6
v2 18.145 19.7

# DUMMY SWITCH

fet MDS pfet_01v8 19.0 1.6 w 13 l 0.15 nf 2

# source up to nd, drains down to the strap
via1 19.675 8.4 19.935 14.9
rect m2 19.405 8.35 20.205 16.9
rect m2 19.605 16.9 20.005 19.1
via2 19.665 18.45 19.945 19.05
foreach x {19.325 20.285} {
    via1 [expr {$x - 0.13}] 2.3 [expr {$x + 0.13}] 7.3
    via2 [expr {$x - 0.14}] 6.2 [expr {$x + 0.14}] 7.3
}

# qb around the right side of MDS
rect m1 19.42 1.665 21.1 1.895
rect m1 19.90 15.305 21.1 15.535
rect m1 20.8 1.665 21.1 15.535
v12 20.95 5.1

# LATCH AND FAST GATE

nand2 MNF 22.0 2 2
nand2 MNSA 25.2 0.84 0.84
nand2 MNQA 28.4 0.84 0.84
nand2 MNQAB 31.6 0.84 0.84
nand2 MNSB 34.8 0.84 0.84
nand2 MNQB 38.0 0.84 0.84
nand2 MNQBB 41.2 0.84 0.84

# fastb = PRE_EN nand below
input_a 22.0 5.75
input_b 22.0 4.45
v2 22.325 9.5

# san = DIN nand DRV_EN
input_a 25.2 6.4
input_b 25.2 7.05
output_at 25.2 7.7

# qa = san nand qab
input_a 28.4 7.7
input_b 28.4 4.45
output_at 28.4 8.35

# qab = qa nand DRV_EN
input_a 31.6 8.35
input_b 31.6 7.05
output_at 31.6 4.45

# sbn = san nand qa
input_a 34.8 7.7
input_b 34.8 8.35
output_at 34.8 4.45

# qb = sbn nand qbb
input_a 38.0 4.45
input_b 38.0 4.45
output_at 38.0 5.1

# qbb = qb nand DRV_EN
input_a 41.2 5.1
input_b 41.2 7.05
output_at 41.2 4.45

# channel tracks
rect m3 20.8 4.95 42.55 5.25              ;# qb
rect m3 23.05 5.6 $width 5.9              ;# PRE_EN
rect m3 26.25 6.25 $width 6.55            ;# DIN
rect m3 27.2 6.9 $width 7.2               ;# DRV_EN
rect m3 25.4 7.55 36.15 7.85              ;# san
rect m3 28.6 8.2 37.1 8.5                 ;# qa
rect m3 30.4 4.3 32.05 4.6                ;# qab
rect m3 35.0 4.3 39.35 4.6                ;# sbn
rect m3 40.0 4.3 41.65 4.6                ;# qbb

# PORTS

pin DVDD metal1 2.0 [expr {$row_a + 3.6}] 3.0 [expr {$row_a + 4.2}]
pin VSS metal1 2.0 0.3 3.0 0.9
pin VL metal3 13.0 6.2 14.0 7.8
pin VBN metal1 0.1 6.64 0.5 6.87
pin LOOP_EN metal3 0 7.9 0.4 8.2
pin VREFM metal3 0 6.4 0.4 6.7
pin PRE_EN metal3 [expr {$width - 0.4}] 5.6 $width 5.9
pin DIN metal3 [expr {$width - 0.4}] 6.25 $width 6.55
pin DRV_EN metal3 [expr {$width - 0.4}] 6.9 $width 7.2

file mkdir build/layout
gds write build/layout/precharge.gds
quit -noprompt
