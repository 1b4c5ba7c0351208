v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
div678.sch  Synchronous 6/7/8 counter
============================================================} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=nsel1}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=nsel0}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -140 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {TSPC flops, n0 to n3 take a0 to a3 on each rising clk edge} -400 60 0 0 0 0.25 0.25 {}
T {a0 = !(nn3 (n2 + n1 (nsel0 + nsel1)))   a1 = !n0   a2 = !n1   a3 = !(n2 + n0 sel1b)} -400 100 0 0 0 0.25 0.25 {}
T {every start state joins the count within 5 clk cycles} -400 140 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=nn3}
C {lab_pin.sym} 220 -270 0 1 {name=l3 sig_type=std_logic lab=c0}
C {lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {flop 0 gate, stacks of 3 at 650 MHz} 260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -300 0 0 {name=l6 sig_type=std_logic lab=n2}
C {lab_pin.sym} 640 -270 0 1 {name=l7 sig_type=std_logic lab=d0}
C {lab_pin.sym} 640 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l9 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1020 -300 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 -270 0 1 {name=l11 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1060 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -300 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 1 {name=l13 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1440 -300 0 0 {name=l14 sig_type=std_logic lab=nsel0}
C {lab_pin.sym} 1480 -270 0 1 {name=l15 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1480 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l17 sig_type=std_logic lab=e0}
C {lab_pin.sym} 180 -80 0 0 {name=l18 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 220 -50 0 1 {name=l19 sig_type=std_logic lab=c0}
C {lab_pin.sym} 220 -80 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 -80 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -110 0 1 {name=l21 sig_type=std_logic lab=c0}
C {lab_pin.sym} 600 -80 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 -50 0 1 {name=l23 sig_type=std_logic lab=a0}
C {lab_pin.sym} 640 -80 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -80 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 1 {name=l25 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1020 -80 0 0 {name=l26 sig_type=std_logic lab=nn3}
C {lab_pin.sym} 1060 -50 0 1 {name=l27 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1060 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum, settles in half a cycle} 1100 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -80 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -110 0 1 {name=l29 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1440 -80 0 0 {name=l30 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 -50 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l33 sig_type=std_logic lab=x0}
C {lab_pin.sym} 180 140 0 0 {name=l34 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 170 0 1 {name=l35 sig_type=std_logic lab=y0}
C {lab_pin.sym} 220 140 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 140 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 110 0 1 {name=l37 sig_type=std_logic lab=y0}
C {lab_pin.sym} 600 140 0 0 {name=l38 sig_type=std_logic lab=nsel0}
C {lab_pin.sym} 640 170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 140 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 140 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 110 0 1 {name=l41 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1020 140 0 0 {name=l42 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 1060 170 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 140 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 140 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 110 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 140 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1480 170 0 1 {name=l47 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1480 140 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {precharge, minimum clock load} 1520 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=M13 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l49 sig_type=std_logic lab=b0}
C {lab_pin.sym} 180 360 0 0 {name=l50 sig_type=std_logic lab=a0}
C {lab_pin.sym} 220 390 0 1 {name=l51 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 220 360 0 1 {name=l52 sig_type=std_logic lab=vss}
T {b0 falls before n0 can dip far} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=M14 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 330 0 1 {name=l53 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 600 360 0 0 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 390 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 360 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 360 0 0 {name=l58 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1060 390 0 1 {name=l59 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1060 360 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {output high, fans out to 3 or 4 gates} 1100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 360 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 330 0 1 {name=l61 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1440 360 0 0 {name=l62 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1480 390 0 1 {name=l63 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 1480 360 0 1 {name=l64 sig_type=std_logic lab=vss}
T {kept weak to limit the dip} 1520 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 580 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l65 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 180 580 0 0 {name=l66 sig_type=std_logic lab=b0}
C {lab_pin.sym} 220 610 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 580 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 580 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 580 0 0 {name=l70 sig_type=std_logic lab=n0}
C {lab_pin.sym} 640 610 0 1 {name=l71 sig_type=std_logic lab=c1}
C {lab_pin.sym} 640 580 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {flop 1, two-high stack} 680 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 580 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l73 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1020 580 0 0 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 610 0 1 {name=l75 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1060 580 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 580 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 550 0 1 {name=l77 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1440 580 0 0 {name=l78 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1480 610 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 580 0 1 {name=l80 sig_type=std_logic lab=vss}
T {minimum} 1520 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l82 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 830 0 1 {name=l83 sig_type=std_logic lab=b1}
C {lab_pin.sym} 220 800 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {precharge, minimum clock load} 260 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=M22 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l85 sig_type=std_logic lab=b1}
C {lab_pin.sym} 600 800 0 0 {name=l86 sig_type=std_logic lab=a1}
C {lab_pin.sym} 640 830 0 1 {name=l87 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 640 800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {b1 falls before n1 can dip far} 680 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M23 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l89 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1020 800 0 0 {name=l90 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 830 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 800 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 800 0 0 {name=l94 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1480 830 0 1 {name=l95 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1480 800 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {output high, fans out to 3 or 4 gates} 1520 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1020 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l97 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 1020 0 0 {name=l98 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 1050 0 1 {name=l99 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 220 1020 0 1 {name=l100 sig_type=std_logic lab=vss}
T {kept weak to limit the dip} 260 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1020 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 990 0 1 {name=l101 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 600 1020 0 0 {name=l102 sig_type=std_logic lab=b1}
C {lab_pin.sym} 640 1050 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1020 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1020 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 990 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1020 0 0 {name=l106 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 1050 0 1 {name=l107 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1060 1020 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {flop 2, two-high stack} 1100 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1020 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 990 0 1 {name=l109 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1440 1020 0 0 {name=l110 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1480 1050 0 1 {name=l111 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1480 1020 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1210 0 1 {name=l113 sig_type=std_logic lab=a2}
C {lab_pin.sym} 180 1240 0 0 {name=l114 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 1270 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1240 0 1 {name=l116 sig_type=std_logic lab=vss}
T {minimum} 260 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1210 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1240 0 0 {name=l118 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 1270 0 1 {name=l119 sig_type=std_logic lab=b2}
C {lab_pin.sym} 640 1240 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {precharge, minimum clock load} 680 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=M31 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1210 0 1 {name=l121 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 1240 0 0 {name=l122 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1060 1270 0 1 {name=l123 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1060 1240 0 1 {name=l124 sig_type=std_logic lab=vss}
T {b2 falls before n2 can dip far} 1100 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1240 0 0 {name=M32 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1210 0 1 {name=l125 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1440 1240 0 0 {name=l126 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1480 1270 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1240 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1460 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1460 0 0 {name=l130 sig_type=std_logic lab=b2}
C {lab_pin.sym} 220 1490 0 1 {name=l131 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 1460 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {output high, fans out to 3 or 4 gates} 260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1460 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1430 0 1 {name=l133 sig_type=std_logic lab=n2}
C {lab_pin.sym} 600 1460 0 0 {name=l134 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 1490 0 1 {name=l135 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 640 1460 0 1 {name=l136 sig_type=std_logic lab=vss}
T {kept weak to limit the dip} 680 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1460 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l137 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1020 1460 0 0 {name=l138 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1060 1490 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1460 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1460 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1430 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1460 0 0 {name=l142 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 1490 0 1 {name=l143 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1480 1460 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {flop 3 gate, as flop 0} 1520 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1680 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1650 0 1 {name=l145 sig_type=std_logic lab=d3}
C {lab_pin.sym} 180 1680 0 0 {name=l146 sig_type=std_logic lab=n0}
C {lab_pin.sym} 220 1710 0 1 {name=l147 sig_type=std_logic lab=c3}
C {lab_pin.sym} 220 1680 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 1680 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1650 0 1 {name=l149 sig_type=std_logic lab=d3}
C {lab_pin.sym} 600 1680 0 0 {name=l150 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 640 1710 0 1 {name=l151 sig_type=std_logic lab=c3}
C {lab_pin.sym} 640 1680 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1680 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1650 0 1 {name=l153 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1020 1680 0 0 {name=l154 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 1710 0 1 {name=l155 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1060 1680 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1680 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1650 0 1 {name=l157 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1440 1680 0 0 {name=l158 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 1710 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1680 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l161 sig_type=std_logic lab=a3}
C {lab_pin.sym} 180 1900 0 0 {name=l162 sig_type=std_logic lab=n0}
C {lab_pin.sym} 220 1930 0 1 {name=l163 sig_type=std_logic lab=x3}
C {lab_pin.sym} 220 1900 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1900 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1870 0 1 {name=l165 sig_type=std_logic lab=x3}
C {lab_pin.sym} 600 1900 0 0 {name=l166 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 640 1930 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1900 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1900 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1870 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1900 0 0 {name=l170 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 1930 0 1 {name=l171 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1060 1900 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {precharge, minimum clock load} 1100 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1900 0 0 {name=M44 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1870 0 1 {name=l173 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1440 1900 0 0 {name=l174 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1480 1930 0 1 {name=l175 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 1480 1900 0 1 {name=l176 sig_type=std_logic lab=vss}
T {b3 falls before n3 can dip far} 1520 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2120 0 0 {name=M45 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2090 0 1 {name=l177 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 180 2120 0 0 {name=l178 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 2150 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2120 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 2120 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2090 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2120 0 0 {name=l182 sig_type=std_logic lab=b3}
C {lab_pin.sym} 640 2150 0 1 {name=l183 sig_type=std_logic lab=n3}
C {lab_pin.sym} 640 2120 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {output high, fans out to 3 or 4 gates} 680 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2120 0 0 {name=M47 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2090 0 1 {name=l185 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1020 2120 0 0 {name=l186 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 2150 0 1 {name=l187 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 1060 2120 0 1 {name=l188 sig_type=std_logic lab=vss}
T {kept weak to limit the dip} 1100 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2120 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2090 0 1 {name=l189 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 1440 2120 0 0 {name=l190 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1480 2150 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2120 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2340 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2310 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2340 0 0 {name=l194 sig_type=std_logic lab=n3}
C {lab_pin.sym} 220 2370 0 1 {name=l195 sig_type=std_logic lab=nn3}
C {lab_pin.sym} 220 2340 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {n3 complement, four gates} 260 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2340 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2310 0 1 {name=l197 sig_type=std_logic lab=nn3}
C {lab_pin.sym} 600 2340 0 0 {name=l198 sig_type=std_logic lab=n3}
C {lab_pin.sym} 640 2370 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2340 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2340 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2340 0 0 {name=l202 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 1060 2370 0 1 {name=l203 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 1060 2340 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {static, minimum} 1100 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2340 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2310 0 1 {name=l205 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 1440 2340 0 0 {name=l206 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 1480 2370 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2340 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2560 0 0 {name=M53 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2530 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2560 0 0 {name=l210 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 2590 0 1 {name=l211 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 2560 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {outp, detector and logic 30 fF} 260 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2560 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2530 0 1 {name=l213 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 2560 0 0 {name=l214 sig_type=std_logic lab=n2}
C {lab_pin.sym} 640 2590 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2560 0 1 {name=l216 sig_type=std_logic lab=vss}
T {half of the pfet} 680 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2560 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2530 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2560 0 0 {name=l218 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 2590 0 1 {name=l219 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 2560 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {outn, detector 10 fF} 1100 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2560 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2530 0 1 {name=l221 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 2560 0 0 {name=l222 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 2590 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2560 0 1 {name=l224 sig_type=std_logic lab=vss}
