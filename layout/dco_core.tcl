# ==============================================================================
# dco_core.tcl  Quadrature ring and MIM banks of dco_core
# ==============================================================================

drc off
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers, all in um
# ------------------------------------------------------------------------------
proc um {value} { return [expr {round($value * 200)}]i }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}
proc via1 {x y} { square metal1 $x $y 0.16; square metal2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square metal2 $x $y 0.2;  square metal3 $x $y 0.2;  square via2 $x $y 0.14 }
proc via3 {x y} { square metal3 $x $y 0.2;  square metal4 $x $y 0.2;  square via3 $x $y 0.16 }

# Kit device with its own origin at (x, y)
proc device {name type x y args} {
    set parent [cellname list self]
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set placed [box values]
    load [instance list celldef $name]
    select top cell
    set own [box values]
    load $parent
    select cell $name
    move e [expr {round($x * 200) + [lindex $own 0] - [lindex $placed 0]}]i
    move n [expr {round($y * 200) + [lindex $own 1] - [lindex $placed 1]}]i
    select clear
}

proc nfet {name x ytop w} {
    device $name sky130_fd_pr__nfet_01v8_lvt $x [expr {$ytop - $w / 2.0 + 0.155}] \
        w $w l 0.15 nf 1 guard 0 topc 1 botc 0
}

# ------------------------------------------------------------------------------
# Floorplan (stage frame: block centre at 0,0, stage in x < 0, y < 0)
# ------------------------------------------------------------------------------
set xc      -17.6
set ytA     -10.5
set ytB     -7.5
set yjA     -1.6
set yjB     -3.0
set yrail   -0.9
set yPtop   -1.8
set yPd     -4.8
set yPpad   -6.12
set yL1     -6.535
set yL2     -6.965
set yNtop   -7.8
set yNd     -9.4
set yvss    -11.6
set yband   {-12.2 -12.7 -13.2 -13.7 -14.2}
set ysw     -15.1
set yswd    -15.31
set ybar    -17.1
set ybank   -17.8
set xnode   0.6
set xgate   1.5
set ring    38.8
set link    0.8

# half-stage columns (x from the stage's centre line)
set xMP -2.8
set xXP -5.41
set xMN {-3.3 -2.3}
set xXN {-5.91 -4.91}
set xedge -7.1

# bank columns and rows
set X3 -2.13
set X2 [expr {$X3 - 6.0}]
set X1 [expr {$X2 - 3.6}]
set X0 [expr {$X1 - 3.6}]
set pitch 2.7
proc rowy {row} { global ybank pitch; return [expr {$ybank - 1.8 - $row * $pitch}] }
set ybottom [expr {[rowy 7] - 1.3}]

# switches: bit, finger centres, width, plate drop
set switches [list \
    4 [list [expr {$X0 + 0.6}] [expr {$X0 + 1.6}]] 1.68 [expr {$X0 + 1.1}] \
    3 [list [expr {$X2 - 1.2}] [expr {$X2 - 0.2}]] 0.84 [expr {$X2 - 0.7}] \
    0 [list [expr {$X3 - 2.98}]]                   0.42 [expr {$X3 - 3.2}] \
    2 [list [expr {$X3 - 1.2}] [expr {$X3 - 0.2}]] 0.42 [expr {$X3 - 0.7}] \
    1 [list [expr {$X3 + 0.8}]]                    0.42 [expr {$X3 + 0.75}]]

# ------------------------------------------------------------------------------
# Half stage: one node, its inverters, switches and bank
# ------------------------------------------------------------------------------
cellname create dco_half
load dco_half

# PMOS, gates at the bottom, sources up to the vring rail
device mp sky130_fd_pr__pfet_01v8_lvt $xMP [expr {$yPtop - 2.18}] \
    w 4 l 0.35 nf 4 guard 0 topc 0 botc 1
device xp sky130_fd_pr__pfet_01v8_lvt $xXP [expr {$yPtop - 1.98}] \
    w 3.6 l 0.35 nf 2 guard 0 topc 0 botc 1
foreach x [list [expr {$xMP - 1.28}] $xMP [expr {$xMP + 1.28}] \
               [expr {$xXP - 0.64}] [expr {$xXP + 0.64}]] {
    vline metal1 $x $yPtop $yrail 0.23
}
foreach x [list [expr {$xMP - 0.64}] [expr {$xMP + 0.64}] $xXP] { via1 $x $yPd }
hline metal2 [expr {$xXP - 0.16}] [expr {-$xnode + 0.16}] $yPd 0.32

# well and its tap under the vring rail
rect nwell $xedge -6.35 0 -0.35
rect nsubdiff [expr {$xedge + 0.2}] -1.25 0 -0.55
rect nsubdiffcont [expr {$xedge + 0.4}] -1.0 -0.3 -0.83
rect locali [expr {$xedge + 0.32}] -1.08 -0.22 -0.75
rect viali [expr {$xedge + 0.4}] -1.0 -0.3 -0.83
hline metal1 $xedge 0 $yrail 0.4

# NMOS, gates at the top, sources down to the vss rail
set index 0
foreach x $xMN { nfet mn$index $x $yNtop 3;   incr index }
foreach x $xXN { nfet xn$index $x [expr {$yNtop - 1.2}] 1.8; incr index }
foreach x [concat $xMN $xXN] {
    vline metal1 [expr {$x - 0.22}] [expr {$yNtop - 3.0}] $yvss 0.23
    via1 [expr {$x + 0.22}] $yNd
}
hline metal2 [expr {[lindex $xXN 0] + 0.06}] [expr {-$xnode + 0.16}] $yNd 0.32

# substrate tap under the vss rail
rect psubdiff [expr {$xedge + 0.2}] -11.95 0 -11.25
rect psubdiffcont [expr {$xedge + 0.4}] -11.685 -0.3 -11.515
rect locali [expr {$xedge + 0.32}] -11.765 -0.22 -11.435
rect viali [expr {$xedge + 0.4}] -11.685 -0.3 -11.515
hline metal1 $xedge 0 $yvss 0.4

# gate straps: main gate through met2, cross gate through met1
hline metal1 [expr {$xMP - 1.115}] [expr {-$xgate + 0.16}] $yPpad 0.23
hline metal1 [expr {[lindex $xMN 0] - 0.145}] [expr {-$xgate + 0.16}] [expr {$yNtop + 0.275}] 0.23
via1 -$xgate $yPpad
via1 -$xgate [expr {$yNtop + 0.275}]
vline metal2 -$xgate $yPpad [expr {$yNtop + 0.275}] 0.32
via2 -$xgate $yPpad
via3 -$xgate $yPpad
square metal3 -$xgate $yPpad 0.25
square metal3 -$xgate $yPpad 0.25
hline metal1 [expr {$xXP - 0.475}] [expr {$xXP + 0.475}] [expr {$yPtop - 3.92}] 0.23
hline metal1 [expr {[lindex $xXN 0] - 0.145}] [expr {[lindex $xXN 1] + 0.145}] [expr {$yNtop - 0.925}] 0.23
vline metal1 $xXP [expr {$yPtop - 3.92}] [expr {$yNtop - 0.925}] 0.23

# node riser from the inverters down to the switches
vline metal2 -$xnode $yPd $yswd 0.32

# band lines
foreach y $yband { hline metal1 -17.3 0 $y 0.23 }

# switches: drains on the node strap, gates up to their band line, sources to the plate
foreach {bit fingers width drop} $switches {
    set index 0
    foreach x $fingers {
        nfet sw${bit}_$index $x $ysw $width
        via1 [expr {$x + 0.22}] $yswd
        via1 $x [expr {$ysw + 0.32}]
        vline metal2 $x [expr {$ysw + 0.32}] [lindex $yband $bit] 0.32
        via1 $x [lindex $yband $bit]
        vline metal1 [expr {$x - 0.22}] [expr {$ysw - $width}] $ybar 0.23
        incr index
    }
    set xs [concat [lmap x $fingers {expr {$x - 0.22}}] $drop]
    hline metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] $ybar 0.32
    via1 $drop $ybar
    via2 $drop $ybar
    via3 $drop $ybar
    square metal3 $drop $ybar 0.25
}
hline metal2 [expr {[lindex $switches 1 0] + 0.06}] [expr {-$xnode + 0.16}] $yswd 0.32

# bank: one met3 bottom plate on vss, top plates strapped on met4 by bit
rect metal3 [expr {$X0 - 1.83}] $ybottom [expr {$X3 + 1.83}] $ybank
set units {}
foreach row {0 1 2 3 4 5 6 7} {
    lappend units $X0 $row 4 $X1 $row 4 $X2 $row 3
}
foreach row {0 1 2 3} { lappend units $X3 $row 2 }
foreach row {4 5}     { lappend units $X3 $row 1 }
lappend units $X3 6 0
set index 0
foreach {x row bit} $units {
    device cap$index sky130_fd_pr__cap_mim_m3_1 $x [rowy $row] w 1.8 l 1.8 wmin 1.8 lmin 1.8
    incr index
}
foreach x [list $X0 $X1 $X2] { vline metal4 [expr {$x - 0.7}] [rowy 7] $ybar 0.6 }
hline metal4 [expr {$X0 - 1.0}] [expr {$X1 - 0.4}] $ybar 0.6
vline metal4 [expr {$X3 - 0.7}] [rowy 3] $ybar 0.6
foreach row {4 5} { hline metal4 [expr {$X3 - 1.0}] [expr {$X3 + 0.9}] [rowy $row] 0.4 }
vline metal4 [expr {$X3 + 0.75}] [rowy 5] $ybar 0.3
hline metal4 [expr {$X3 - 3.35}] [expr {$X3 - 0.4}] [rowy 6] 0.4
vline metal4 [expr {$X3 - 3.2}] [rowy 6] $ybar 0.3

# bottom plate up to the vss rail
vline metal3 -6.5 $ybank $yvss 0.4
via2 -6.5 $yvss
via1 -6.5 $yvss

# ------------------------------------------------------------------------------
# Stage: two mirrored halves, cross-coupling and the node tracks
# ------------------------------------------------------------------------------
cellname create dco_stage
load dco_stage
box 0 0 0 0
getcell dco_half child 0 0 parent [um $xc] 0
getcell dco_half h child 0 0 parent [um $xc] 0
select clear

# cross-coupling: node A to the B cross gate, node B to the A cross gate
hline metal1 [expr {$xc - $xnode}] [expr {$xc - $xXP}] $yL1 0.17
via1 [expr {$xc - $xnode}] $yL1
hline metal1 [expr {$xc + $xXP}] [expr {$xc + $xnode}] $yL2 0.17
via1 [expr {$xc + $xnode}] $yL2

# outputs east on met3
via2 [expr {$xc - $xnode}] $ytA
hline metal3 [expr {$xc - $xnode}] -$link $ytA 0.3
via2 [expr {$xc + $xnode}] $ytB
hline metal3 [expr {$xc + $xnode}] -$link $ytB 0.3

# inputs from the north on met4, with jogs of equal length to the main gates
vline metal4 $ytA -$link $yjA 0.3
hline metal4 [expr {$xc - $xgate - 0.15}] [expr {$ytA + 0.15}] $yjA 0.3
vline metal4 [expr {$xc - $xgate}] $yjA $yPpad 0.3
vline metal4 $ytB -$link $yjB 0.3
hline metal4 [expr {$xc + $xgate - 0.15}] [expr {$ytB + 0.15}] $yjB 0.3
vline metal4 [expr {$xc + $xgate}] $yjB $yPpad 0.3

# supplies to the block centre
hline metal1 [expr {$xc - $xedge}] 1.2 $yrail 0.4
hline metal1 [expr {$xc - $xedge}] -0.7 $yvss 0.4
via1 -1.0 $yvss
vline metal2 -1.0 $yvss 1.2 0.3

# band ring, one side a stage, and the taps to it
foreach bit {0 1 2 3 4} y $yband {
    set xring [expr {-$ring + 0.8 * $bit}]
    hline metal1 $xring [expr {$xc - 17.3}] $y 0.23
    via1 $xring $y
    vline metal2 $xring [expr {$xring - 0.15}] [expr {-$xring + 0.15}] 0.3
}

# ------------------------------------------------------------------------------
# Links to the next stage: one via3 on each track, swapped once around the ring
# ------------------------------------------------------------------------------
cellname create dco_link
load dco_link
hline metal3 -$link 0.6 $ytA 0.3
via3 0.6 $ytA
hline metal4 0.6 $link $ytA 0.3
hline metal3 -$link -0.4 $ytB 0.3
via3 -0.4 $ytB
hline metal4 -0.4 $link $ytB 0.3

cellname create dco_link_cross
load dco_link_cross
hline metal3 -$link 0.25 $ytA 0.3
vline metal3 0.25 [expr {$ytA - 0.15}] [expr {$ytB + 0.15}] 0.3
hline metal3 0.25 0.6 $ytB 0.3
via3 0.6 $ytB
hline metal4 0.6 $link $ytB 0.3
hline metal3 -$link -0.4 $ytB 0.3
via3 -0.4 $ytB
vline metal4 -0.4 [expr {$ytA - 0.15}] [expr {$ytB + 0.15}] 0.3
hline metal4 -0.4 $link $ytA 0.3

# ------------------------------------------------------------------------------
# Top: four stages in a pinwheel, each a quarter turn from the last
# ------------------------------------------------------------------------------
cellname create dco_core
load dco_core
foreach orient {0 270 180 90} link {dco_link dco_link dco_link dco_link_cross} {
    box 0 0 0 0
    getcell dco_stage $orient child 0 0 parent 0 0
    getcell $link $orient child 0 0 parent 0 0
}
select clear

# ports on metal of this cell, in the schematic's order
proc pin {name layer x y index} {
    square $layer $x $y 0.15
    box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name c $layer
    port make $index
}
pin vring metal1 -5.0 $yrail 1
foreach bit {4 3 2 1 0} index {2 3 4 5 6} {
    pin band$bit metal2 [expr {-$ring + 0.8 * $bit}] -20.0 $index
}
set nodes [list p0 -3.0 $ytA  p1 [expr {-$ytB}] -3.0  p2 3.0 [expr {-$ytA}]  p3 $ytB 3.0 \
                p4 -3.0 $ytB  p5 [expr {-$ytA}] -3.0  p6 3.0 [expr {-$ytB}]  p7 $ytA 3.0]
set index 7
foreach {name x y} $nodes { pin $name metal3 $x $y $index; incr index }
pin vss metal2 -1.0 -5.0 15

# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------
select top cell
puts "dco_core bbox [box values]"
file mkdir build/gds
gds write build/gds/dco_core.gds
quit -noprompt
