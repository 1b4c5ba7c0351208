v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
dco_core.sch  Pseudo-differential four-stage ring with MIM bands
================================================================} -400 -400 0 0 0.4 0.4 {}
T {Main inverters p(k) to p(k+5): PMOS lvt 16/0.35 in 4 fingers, NMOS lvt 6/0.15 in 2 fingers.
Regular PMOS (|Vt| near 1 V) has no overdrive at vring 1.0 to 1.36 V, so lvt.
The lvt NMOS lowers vring at a given current, which buys band 0 its speed at ss with the floorplan's wire.
Minimum L for the band-0 speed. Each finger is its own device (W per finger, mult = fingers), because ngspice
bins the kit's models by total W when nf is set. Every finger keeps its own drain, more junction than the drawing.} 0 -260 0 0 0.3 0.3 {}
T {Cross-coupled pairs p(k) and p(k+4): PMOS lvt 7.2/0.35 (0.45 of the main), NMOS lvt 3.6/0.15 (0.6).
The NMOS is lvt like the main NMOS, since with a regular one the ring stays latched at typical.
A weaker PMOS speeds band 0, and 0.45 still leaves the latched state within 30 ns at ss.} 1600 -260 0 0 0.3 0.3 {}
T {Band bank: node to nfet_01v8_lvt switch (W 0.21 um per unit, bit 0 at the 0.42 um minimum) to MIM unit 1.8 x 1.8 um (7.6 fF) to vss.
The switch sits on the node side so that an off unit leaves no floating plate that the node can drive
below vss. Half the first width halves the off drain on the node at band 0, and Ron C stays small against a half period.
31 units give about twice the fixed node capacitance (tuning ratio 3).} 0 360 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vring}
C {ipin.sym} -400 40 0 0 {name=p2 lab=band4}
C {ipin.sym} -400 80 0 0 {name=p3 lab=band3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band0}
C {iopin.sym} -400 240 0 0 {name=p7 lab=p0}
C {iopin.sym} -400 280 0 0 {name=p8 lab=p1}
C {iopin.sym} -400 320 0 0 {name=p9 lab=p2}
C {iopin.sym} -400 360 0 0 {name=p10 lab=p3}
C {iopin.sym} -400 400 0 0 {name=p11 lab=p4}
C {iopin.sym} -400 440 0 0 {name=p12 lab=p5}
C {iopin.sym} -400 480 0 0 {name=p13 lab=p6}
C {iopin.sym} -400 520 0 0 {name=p14 lab=p7}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
T {p0 to p5} -40 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vring}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=p5}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=p0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=M2 L=0.15 W=3 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=p5}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=p0}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {p1 to p6} 160 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M3 L=0.35 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vring}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=p6}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=p1}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 120 0 0 {name=M4 L=0.15 W=3 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=p6}
C {lab_pin.sym} 220 150 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 180 120 0 0 {name=l15 lab=p1}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=vss}
T {p2 to p7} 360 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M5 L=0.35 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vring}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=p7}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=p2}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=M6 L=0.15 W=3 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l21 lab=p7}
C {lab_pin.sym} 420 150 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 380 120 0 0 {name=l23 lab=p2}
C {lab_pin.sym} 420 120 0 0 {name=l24 lab=vss}
T {p3 to p0} 560 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M7 L=0.35 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vring}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=p0}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=p3}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 120 0 0 {name=M8 L=0.15 W=3 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l29 lab=p0}
C {lab_pin.sym} 620 150 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 580 120 0 0 {name=l31 lab=p3}
C {lab_pin.sym} 620 120 0 0 {name=l32 lab=vss}
T {p4 to p1} 760 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M9 L=0.35 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=vring}
C {lab_pin.sym} 820 30 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=p4}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 120 0 0 {name=M10 L=0.15 W=3 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l37 lab=p1}
C {lab_pin.sym} 820 150 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 780 120 0 0 {name=l39 lab=p4}
C {lab_pin.sym} 820 120 0 0 {name=l40 lab=vss}
T {p5 to p2} 960 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M11 L=0.35 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=vring}
C {lab_pin.sym} 1020 30 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 980 0 0 0 {name=l43 lab=p5}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 120 0 0 {name=M12 L=0.15 W=3 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 90 0 0 {name=l45 lab=p2}
C {lab_pin.sym} 1020 150 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 980 120 0 0 {name=l47 lab=p5}
C {lab_pin.sym} 1020 120 0 0 {name=l48 lab=vss}
T {p6 to p3} 1160 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M13 L=0.35 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 lab=vring}
C {lab_pin.sym} 1220 30 0 0 {name=l50 lab=p3}
C {lab_pin.sym} 1180 0 0 0 {name=l51 lab=p6}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 120 0 0 {name=M14 L=0.15 W=3 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l53 lab=p3}
C {lab_pin.sym} 1220 150 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1180 120 0 0 {name=l55 lab=p6}
C {lab_pin.sym} 1220 120 0 0 {name=l56 lab=vss}
T {p7 to p4} 1360 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M15 L=0.35 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l57 lab=vring}
C {lab_pin.sym} 1420 30 0 0 {name=l58 lab=p4}
C {lab_pin.sym} 1380 0 0 0 {name=l59 lab=p7}
C {lab_pin.sym} 1420 0 0 0 {name=l60 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 120 0 0 {name=M16 L=0.15 W=3 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 90 0 0 {name=l61 lab=p4}
C {lab_pin.sym} 1420 150 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1380 120 0 0 {name=l63 lab=p7}
C {lab_pin.sym} 1420 120 0 0 {name=l64 lab=vss}
T {p0 to p4} 1560 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M17 L=0.35 W=3.6 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l65 lab=vring}
C {lab_pin.sym} 1620 30 0 0 {name=l66 lab=p4}
C {lab_pin.sym} 1580 0 0 0 {name=l67 lab=p0}
C {lab_pin.sym} 1620 0 0 0 {name=l68 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 120 0 0 {name=M18 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l69 lab=p4}
C {lab_pin.sym} 1620 150 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1580 120 0 0 {name=l71 lab=p0}
C {lab_pin.sym} 1620 120 0 0 {name=l72 lab=vss}
T {p1 to p5} 1760 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M19 L=0.35 W=3.6 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l73 lab=vring}
C {lab_pin.sym} 1820 30 0 0 {name=l74 lab=p5}
C {lab_pin.sym} 1780 0 0 0 {name=l75 lab=p1}
C {lab_pin.sym} 1820 0 0 0 {name=l76 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 120 0 0 {name=M20 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l77 lab=p5}
C {lab_pin.sym} 1820 150 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1780 120 0 0 {name=l79 lab=p1}
C {lab_pin.sym} 1820 120 0 0 {name=l80 lab=vss}
T {p2 to p6} 1960 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M21 L=0.35 W=3.6 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l81 lab=vring}
C {lab_pin.sym} 2020 30 0 0 {name=l82 lab=p6}
C {lab_pin.sym} 1980 0 0 0 {name=l83 lab=p2}
C {lab_pin.sym} 2020 0 0 0 {name=l84 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 120 0 0 {name=M22 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 90 0 0 {name=l85 lab=p6}
C {lab_pin.sym} 2020 150 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1980 120 0 0 {name=l87 lab=p2}
C {lab_pin.sym} 2020 120 0 0 {name=l88 lab=vss}
T {p3 to p7} 2160 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M23 L=0.35 W=3.6 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l89 lab=vring}
C {lab_pin.sym} 2220 30 0 0 {name=l90 lab=p7}
C {lab_pin.sym} 2180 0 0 0 {name=l91 lab=p3}
C {lab_pin.sym} 2220 0 0 0 {name=l92 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 120 0 0 {name=M24 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 90 0 0 {name=l93 lab=p7}
C {lab_pin.sym} 2220 150 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2180 120 0 0 {name=l95 lab=p3}
C {lab_pin.sym} 2220 120 0 0 {name=l96 lab=vss}
T {p4 to p0} 2360 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M25 L=0.35 W=3.6 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l97 lab=vring}
C {lab_pin.sym} 2420 30 0 0 {name=l98 lab=p0}
C {lab_pin.sym} 2380 0 0 0 {name=l99 lab=p4}
C {lab_pin.sym} 2420 0 0 0 {name=l100 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 120 0 0 {name=M26 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 90 0 0 {name=l101 lab=p0}
C {lab_pin.sym} 2420 150 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2380 120 0 0 {name=l103 lab=p4}
C {lab_pin.sym} 2420 120 0 0 {name=l104 lab=vss}
T {p5 to p1} 2560 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=M27 L=0.35 W=3.6 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l105 lab=vring}
C {lab_pin.sym} 2620 30 0 0 {name=l106 lab=p1}
C {lab_pin.sym} 2580 0 0 0 {name=l107 lab=p5}
C {lab_pin.sym} 2620 0 0 0 {name=l108 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 120 0 0 {name=M28 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 90 0 0 {name=l109 lab=p1}
C {lab_pin.sym} 2620 150 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2580 120 0 0 {name=l111 lab=p5}
C {lab_pin.sym} 2620 120 0 0 {name=l112 lab=vss}
T {p6 to p2} 2760 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=M29 L=0.35 W=3.6 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l113 lab=vring}
C {lab_pin.sym} 2820 30 0 0 {name=l114 lab=p2}
C {lab_pin.sym} 2780 0 0 0 {name=l115 lab=p6}
C {lab_pin.sym} 2820 0 0 0 {name=l116 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 120 0 0 {name=M30 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 90 0 0 {name=l117 lab=p2}
C {lab_pin.sym} 2820 150 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2780 120 0 0 {name=l119 lab=p6}
C {lab_pin.sym} 2820 120 0 0 {name=l120 lab=vss}
T {p7 to p3} 2960 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=M31 L=0.35 W=3.6 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l121 lab=vring}
C {lab_pin.sym} 3020 30 0 0 {name=l122 lab=p3}
C {lab_pin.sym} 2980 0 0 0 {name=l123 lab=p7}
C {lab_pin.sym} 3020 0 0 0 {name=l124 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 120 0 0 {name=M32 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 90 0 0 {name=l125 lab=p3}
C {lab_pin.sym} 3020 150 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2980 120 0 0 {name=l127 lab=p7}
C {lab_pin.sym} 3020 120 0 0 {name=l128 lab=vss}
T {p0 bit 0} -40 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C1 W=1.8 L=1.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l129 lab=plate0_0}
C {lab_pin.sym} 0 530 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 630 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 600 0 0 {name=l131 lab=p0}
C {lab_pin.sym} 100 660 0 0 {name=l132 lab=plate0_0}
C {lab_pin.sym} 60 630 0 0 {name=l133 lab=band0}
C {lab_pin.sym} 100 630 0 0 {name=l134 lab=vss}
T {p0 bit 1} 160 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=C2 W=1.8 L=1.8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l135 lab=plate0_1}
C {lab_pin.sym} 200 530 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 630 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 600 0 0 {name=l137 lab=p0}
C {lab_pin.sym} 300 660 0 0 {name=l138 lab=plate0_1}
C {lab_pin.sym} 260 630 0 0 {name=l139 lab=band1}
C {lab_pin.sym} 300 630 0 0 {name=l140 lab=vss}
T {p0 bit 2} 360 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=C3 W=1.8 L=1.8 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l141 lab=plate0_2}
C {lab_pin.sym} 400 530 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 630 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l143 lab=p0}
C {lab_pin.sym} 500 660 0 0 {name=l144 lab=plate0_2}
C {lab_pin.sym} 460 630 0 0 {name=l145 lab=band2}
C {lab_pin.sym} 500 630 0 0 {name=l146 lab=vss}
T {p0 bit 3} 560 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=C4 W=1.8 L=1.8 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l147 lab=plate0_3}
C {lab_pin.sym} 600 530 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 630 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 600 0 0 {name=l149 lab=p0}
C {lab_pin.sym} 700 660 0 0 {name=l150 lab=plate0_3}
C {lab_pin.sym} 660 630 0 0 {name=l151 lab=band3}
C {lab_pin.sym} 700 630 0 0 {name=l152 lab=vss}
T {p0 bit 4} 760 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=C5 W=1.8 L=1.8 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l153 lab=plate0_4}
C {lab_pin.sym} 800 530 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 630 0 0 {name=M37 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 600 0 0 {name=l155 lab=p0}
C {lab_pin.sym} 900 660 0 0 {name=l156 lab=plate0_4}
C {lab_pin.sym} 860 630 0 0 {name=l157 lab=band4}
C {lab_pin.sym} 900 630 0 0 {name=l158 lab=vss}
T {p1 bit 0} 960 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=C6 W=1.8 L=1.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l159 lab=plate1_0}
C {lab_pin.sym} 1000 530 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 630 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 600 0 0 {name=l161 lab=p1}
C {lab_pin.sym} 1100 660 0 0 {name=l162 lab=plate1_0}
C {lab_pin.sym} 1060 630 0 0 {name=l163 lab=band0}
C {lab_pin.sym} 1100 630 0 0 {name=l164 lab=vss}
T {p1 bit 1} 1160 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=C7 W=1.8 L=1.8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l165 lab=plate1_1}
C {lab_pin.sym} 1200 530 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 630 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 600 0 0 {name=l167 lab=p1}
C {lab_pin.sym} 1300 660 0 0 {name=l168 lab=plate1_1}
C {lab_pin.sym} 1260 630 0 0 {name=l169 lab=band1}
C {lab_pin.sym} 1300 630 0 0 {name=l170 lab=vss}
T {p1 bit 2} 1360 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=C8 W=1.8 L=1.8 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l171 lab=plate1_2}
C {lab_pin.sym} 1400 530 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 630 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 600 0 0 {name=l173 lab=p1}
C {lab_pin.sym} 1500 660 0 0 {name=l174 lab=plate1_2}
C {lab_pin.sym} 1460 630 0 0 {name=l175 lab=band2}
C {lab_pin.sym} 1500 630 0 0 {name=l176 lab=vss}
T {p1 bit 3} 1560 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=C9 W=1.8 L=1.8 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l177 lab=plate1_3}
C {lab_pin.sym} 1600 530 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 630 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 600 0 0 {name=l179 lab=p1}
C {lab_pin.sym} 1700 660 0 0 {name=l180 lab=plate1_3}
C {lab_pin.sym} 1660 630 0 0 {name=l181 lab=band3}
C {lab_pin.sym} 1700 630 0 0 {name=l182 lab=vss}
T {p1 bit 4} 1760 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=C10 W=1.8 L=1.8 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l183 lab=plate1_4}
C {lab_pin.sym} 1800 530 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 630 0 0 {name=M42 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 600 0 0 {name=l185 lab=p1}
C {lab_pin.sym} 1900 660 0 0 {name=l186 lab=plate1_4}
C {lab_pin.sym} 1860 630 0 0 {name=l187 lab=band4}
C {lab_pin.sym} 1900 630 0 0 {name=l188 lab=vss}
T {p2 bit 0} 1960 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=C11 W=1.8 L=1.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l189 lab=plate2_0}
C {lab_pin.sym} 2000 530 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 630 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 600 0 0 {name=l191 lab=p2}
C {lab_pin.sym} 2100 660 0 0 {name=l192 lab=plate2_0}
C {lab_pin.sym} 2060 630 0 0 {name=l193 lab=band0}
C {lab_pin.sym} 2100 630 0 0 {name=l194 lab=vss}
T {p2 bit 1} 2160 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 500 0 0 {name=C12 W=1.8 L=1.8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 470 0 0 {name=l195 lab=plate2_1}
C {lab_pin.sym} 2200 530 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 630 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 600 0 0 {name=l197 lab=p2}
C {lab_pin.sym} 2300 660 0 0 {name=l198 lab=plate2_1}
C {lab_pin.sym} 2260 630 0 0 {name=l199 lab=band1}
C {lab_pin.sym} 2300 630 0 0 {name=l200 lab=vss}
T {p2 bit 2} 2360 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 500 0 0 {name=C13 W=1.8 L=1.8 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l201 lab=plate2_2}
C {lab_pin.sym} 2400 530 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 630 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 600 0 0 {name=l203 lab=p2}
C {lab_pin.sym} 2500 660 0 0 {name=l204 lab=plate2_2}
C {lab_pin.sym} 2460 630 0 0 {name=l205 lab=band2}
C {lab_pin.sym} 2500 630 0 0 {name=l206 lab=vss}
T {p2 bit 3} 2560 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 500 0 0 {name=C14 W=1.8 L=1.8 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 470 0 0 {name=l207 lab=plate2_3}
C {lab_pin.sym} 2600 530 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 630 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2700 600 0 0 {name=l209 lab=p2}
C {lab_pin.sym} 2700 660 0 0 {name=l210 lab=plate2_3}
C {lab_pin.sym} 2660 630 0 0 {name=l211 lab=band3}
C {lab_pin.sym} 2700 630 0 0 {name=l212 lab=vss}
T {p2 bit 4} 2760 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 500 0 0 {name=C15 W=1.8 L=1.8 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 470 0 0 {name=l213 lab=plate2_4}
C {lab_pin.sym} 2800 530 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 630 0 0 {name=M47 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 600 0 0 {name=l215 lab=p2}
C {lab_pin.sym} 2900 660 0 0 {name=l216 lab=plate2_4}
C {lab_pin.sym} 2860 630 0 0 {name=l217 lab=band4}
C {lab_pin.sym} 2900 630 0 0 {name=l218 lab=vss}
T {p3 bit 0} 2960 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 500 0 0 {name=C16 W=1.8 L=1.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3000 470 0 0 {name=l219 lab=plate3_0}
C {lab_pin.sym} 3000 530 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3080 630 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 600 0 0 {name=l221 lab=p3}
C {lab_pin.sym} 3100 660 0 0 {name=l222 lab=plate3_0}
C {lab_pin.sym} 3060 630 0 0 {name=l223 lab=band0}
C {lab_pin.sym} 3100 630 0 0 {name=l224 lab=vss}
T {p3 bit 1} 3160 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 500 0 0 {name=C17 W=1.8 L=1.8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 470 0 0 {name=l225 lab=plate3_1}
C {lab_pin.sym} 3200 530 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3280 630 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3300 600 0 0 {name=l227 lab=p3}
C {lab_pin.sym} 3300 660 0 0 {name=l228 lab=plate3_1}
C {lab_pin.sym} 3260 630 0 0 {name=l229 lab=band1}
C {lab_pin.sym} 3300 630 0 0 {name=l230 lab=vss}
T {p3 bit 2} 3360 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 500 0 0 {name=C18 W=1.8 L=1.8 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3400 470 0 0 {name=l231 lab=plate3_2}
C {lab_pin.sym} 3400 530 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 630 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3500 600 0 0 {name=l233 lab=p3}
C {lab_pin.sym} 3500 660 0 0 {name=l234 lab=plate3_2}
C {lab_pin.sym} 3460 630 0 0 {name=l235 lab=band2}
C {lab_pin.sym} 3500 630 0 0 {name=l236 lab=vss}
T {p3 bit 3} 3560 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 500 0 0 {name=C19 W=1.8 L=1.8 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3600 470 0 0 {name=l237 lab=plate3_3}
C {lab_pin.sym} 3600 530 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3680 630 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3700 600 0 0 {name=l239 lab=p3}
C {lab_pin.sym} 3700 660 0 0 {name=l240 lab=plate3_3}
C {lab_pin.sym} 3660 630 0 0 {name=l241 lab=band3}
C {lab_pin.sym} 3700 630 0 0 {name=l242 lab=vss}
T {p3 bit 4} 3760 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 500 0 0 {name=C20 W=1.8 L=1.8 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3800 470 0 0 {name=l243 lab=plate3_4}
C {lab_pin.sym} 3800 530 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3880 630 0 0 {name=M52 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 600 0 0 {name=l245 lab=p3}
C {lab_pin.sym} 3900 660 0 0 {name=l246 lab=plate3_4}
C {lab_pin.sym} 3860 630 0 0 {name=l247 lab=band4}
C {lab_pin.sym} 3900 630 0 0 {name=l248 lab=vss}
T {p4 bit 0} 3960 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 500 0 0 {name=C21 W=1.8 L=1.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 470 0 0 {name=l249 lab=plate4_0}
C {lab_pin.sym} 4000 530 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4080 630 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4100 600 0 0 {name=l251 lab=p4}
C {lab_pin.sym} 4100 660 0 0 {name=l252 lab=plate4_0}
C {lab_pin.sym} 4060 630 0 0 {name=l253 lab=band0}
C {lab_pin.sym} 4100 630 0 0 {name=l254 lab=vss}
T {p4 bit 1} 4160 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 500 0 0 {name=C22 W=1.8 L=1.8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4200 470 0 0 {name=l255 lab=plate4_1}
C {lab_pin.sym} 4200 530 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4280 630 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4300 600 0 0 {name=l257 lab=p4}
C {lab_pin.sym} 4300 660 0 0 {name=l258 lab=plate4_1}
C {lab_pin.sym} 4260 630 0 0 {name=l259 lab=band1}
C {lab_pin.sym} 4300 630 0 0 {name=l260 lab=vss}
T {p4 bit 2} 4360 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 500 0 0 {name=C23 W=1.8 L=1.8 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4400 470 0 0 {name=l261 lab=plate4_2}
C {lab_pin.sym} 4400 530 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4480 630 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4500 600 0 0 {name=l263 lab=p4}
C {lab_pin.sym} 4500 660 0 0 {name=l264 lab=plate4_2}
C {lab_pin.sym} 4460 630 0 0 {name=l265 lab=band2}
C {lab_pin.sym} 4500 630 0 0 {name=l266 lab=vss}
T {p4 bit 3} 4560 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 500 0 0 {name=C24 W=1.8 L=1.8 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4600 470 0 0 {name=l267 lab=plate4_3}
C {lab_pin.sym} 4600 530 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4680 630 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4700 600 0 0 {name=l269 lab=p4}
C {lab_pin.sym} 4700 660 0 0 {name=l270 lab=plate4_3}
C {lab_pin.sym} 4660 630 0 0 {name=l271 lab=band3}
C {lab_pin.sym} 4700 630 0 0 {name=l272 lab=vss}
T {p4 bit 4} 4760 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 500 0 0 {name=C25 W=1.8 L=1.8 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4800 470 0 0 {name=l273 lab=plate4_4}
C {lab_pin.sym} 4800 530 0 0 {name=l274 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4880 630 0 0 {name=M57 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4900 600 0 0 {name=l275 lab=p4}
C {lab_pin.sym} 4900 660 0 0 {name=l276 lab=plate4_4}
C {lab_pin.sym} 4860 630 0 0 {name=l277 lab=band4}
C {lab_pin.sym} 4900 630 0 0 {name=l278 lab=vss}
T {p5 bit 0} 4960 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 500 0 0 {name=C26 W=1.8 L=1.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5000 470 0 0 {name=l279 lab=plate5_0}
C {lab_pin.sym} 5000 530 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5080 630 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5100 600 0 0 {name=l281 lab=p5}
C {lab_pin.sym} 5100 660 0 0 {name=l282 lab=plate5_0}
C {lab_pin.sym} 5060 630 0 0 {name=l283 lab=band0}
C {lab_pin.sym} 5100 630 0 0 {name=l284 lab=vss}
T {p5 bit 1} 5160 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 500 0 0 {name=C27 W=1.8 L=1.8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5200 470 0 0 {name=l285 lab=plate5_1}
C {lab_pin.sym} 5200 530 0 0 {name=l286 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5280 630 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5300 600 0 0 {name=l287 lab=p5}
C {lab_pin.sym} 5300 660 0 0 {name=l288 lab=plate5_1}
C {lab_pin.sym} 5260 630 0 0 {name=l289 lab=band1}
C {lab_pin.sym} 5300 630 0 0 {name=l290 lab=vss}
T {p5 bit 2} 5360 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 500 0 0 {name=C28 W=1.8 L=1.8 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5400 470 0 0 {name=l291 lab=plate5_2}
C {lab_pin.sym} 5400 530 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5480 630 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5500 600 0 0 {name=l293 lab=p5}
C {lab_pin.sym} 5500 660 0 0 {name=l294 lab=plate5_2}
C {lab_pin.sym} 5460 630 0 0 {name=l295 lab=band2}
C {lab_pin.sym} 5500 630 0 0 {name=l296 lab=vss}
T {p5 bit 3} 5560 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 500 0 0 {name=C29 W=1.8 L=1.8 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5600 470 0 0 {name=l297 lab=plate5_3}
C {lab_pin.sym} 5600 530 0 0 {name=l298 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5680 630 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5700 600 0 0 {name=l299 lab=p5}
C {lab_pin.sym} 5700 660 0 0 {name=l300 lab=plate5_3}
C {lab_pin.sym} 5660 630 0 0 {name=l301 lab=band3}
C {lab_pin.sym} 5700 630 0 0 {name=l302 lab=vss}
T {p5 bit 4} 5760 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 500 0 0 {name=C30 W=1.8 L=1.8 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5800 470 0 0 {name=l303 lab=plate5_4}
C {lab_pin.sym} 5800 530 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5880 630 0 0 {name=M62 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5900 600 0 0 {name=l305 lab=p5}
C {lab_pin.sym} 5900 660 0 0 {name=l306 lab=plate5_4}
C {lab_pin.sym} 5860 630 0 0 {name=l307 lab=band4}
C {lab_pin.sym} 5900 630 0 0 {name=l308 lab=vss}
T {p6 bit 0} 5960 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 500 0 0 {name=C31 W=1.8 L=1.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6000 470 0 0 {name=l309 lab=plate6_0}
C {lab_pin.sym} 6000 530 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6080 630 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6100 600 0 0 {name=l311 lab=p6}
C {lab_pin.sym} 6100 660 0 0 {name=l312 lab=plate6_0}
C {lab_pin.sym} 6060 630 0 0 {name=l313 lab=band0}
C {lab_pin.sym} 6100 630 0 0 {name=l314 lab=vss}
T {p6 bit 1} 6160 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 500 0 0 {name=C32 W=1.8 L=1.8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6200 470 0 0 {name=l315 lab=plate6_1}
C {lab_pin.sym} 6200 530 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6280 630 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6300 600 0 0 {name=l317 lab=p6}
C {lab_pin.sym} 6300 660 0 0 {name=l318 lab=plate6_1}
C {lab_pin.sym} 6260 630 0 0 {name=l319 lab=band1}
C {lab_pin.sym} 6300 630 0 0 {name=l320 lab=vss}
T {p6 bit 2} 6360 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 500 0 0 {name=C33 W=1.8 L=1.8 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6400 470 0 0 {name=l321 lab=plate6_2}
C {lab_pin.sym} 6400 530 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6480 630 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6500 600 0 0 {name=l323 lab=p6}
C {lab_pin.sym} 6500 660 0 0 {name=l324 lab=plate6_2}
C {lab_pin.sym} 6460 630 0 0 {name=l325 lab=band2}
C {lab_pin.sym} 6500 630 0 0 {name=l326 lab=vss}
T {p6 bit 3} 6560 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 500 0 0 {name=C34 W=1.8 L=1.8 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6600 470 0 0 {name=l327 lab=plate6_3}
C {lab_pin.sym} 6600 530 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6680 630 0 0 {name=M66 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6700 600 0 0 {name=l329 lab=p6}
C {lab_pin.sym} 6700 660 0 0 {name=l330 lab=plate6_3}
C {lab_pin.sym} 6660 630 0 0 {name=l331 lab=band3}
C {lab_pin.sym} 6700 630 0 0 {name=l332 lab=vss}
T {p6 bit 4} 6760 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6800 500 0 0 {name=C35 W=1.8 L=1.8 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6800 470 0 0 {name=l333 lab=plate6_4}
C {lab_pin.sym} 6800 530 0 0 {name=l334 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6880 630 0 0 {name=M67 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6900 600 0 0 {name=l335 lab=p6}
C {lab_pin.sym} 6900 660 0 0 {name=l336 lab=plate6_4}
C {lab_pin.sym} 6860 630 0 0 {name=l337 lab=band4}
C {lab_pin.sym} 6900 630 0 0 {name=l338 lab=vss}
T {p7 bit 0} 6960 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7000 500 0 0 {name=C36 W=1.8 L=1.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 7000 470 0 0 {name=l339 lab=plate7_0}
C {lab_pin.sym} 7000 530 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7080 630 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7100 600 0 0 {name=l341 lab=p7}
C {lab_pin.sym} 7100 660 0 0 {name=l342 lab=plate7_0}
C {lab_pin.sym} 7060 630 0 0 {name=l343 lab=band0}
C {lab_pin.sym} 7100 630 0 0 {name=l344 lab=vss}
T {p7 bit 1} 7160 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 500 0 0 {name=C37 W=1.8 L=1.8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 7200 470 0 0 {name=l345 lab=plate7_1}
C {lab_pin.sym} 7200 530 0 0 {name=l346 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7280 630 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7300 600 0 0 {name=l347 lab=p7}
C {lab_pin.sym} 7300 660 0 0 {name=l348 lab=plate7_1}
C {lab_pin.sym} 7260 630 0 0 {name=l349 lab=band1}
C {lab_pin.sym} 7300 630 0 0 {name=l350 lab=vss}
T {p7 bit 2} 7360 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7400 500 0 0 {name=C38 W=1.8 L=1.8 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 7400 470 0 0 {name=l351 lab=plate7_2}
C {lab_pin.sym} 7400 530 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7480 630 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7500 600 0 0 {name=l353 lab=p7}
C {lab_pin.sym} 7500 660 0 0 {name=l354 lab=plate7_2}
C {lab_pin.sym} 7460 630 0 0 {name=l355 lab=band2}
C {lab_pin.sym} 7500 630 0 0 {name=l356 lab=vss}
T {p7 bit 3} 7560 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7600 500 0 0 {name=C39 W=1.8 L=1.8 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 7600 470 0 0 {name=l357 lab=plate7_3}
C {lab_pin.sym} 7600 530 0 0 {name=l358 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7680 630 0 0 {name=M71 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7700 600 0 0 {name=l359 lab=p7}
C {lab_pin.sym} 7700 660 0 0 {name=l360 lab=plate7_3}
C {lab_pin.sym} 7660 630 0 0 {name=l361 lab=band3}
C {lab_pin.sym} 7700 630 0 0 {name=l362 lab=vss}
T {p7 bit 4} 7760 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7800 500 0 0 {name=C40 W=1.8 L=1.8 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 7800 470 0 0 {name=l363 lab=plate7_4}
C {lab_pin.sym} 7800 530 0 0 {name=l364 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7880 630 0 0 {name=M72 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7900 600 0 0 {name=l365 lab=p7}
C {lab_pin.sym} 7900 660 0 0 {name=l366 lab=plate7_4}
C {lab_pin.sym} 7860 630 0 0 {name=l367 lab=band4}
C {lab_pin.sym} 7900 630 0 0 {name=l368 lab=vss}
