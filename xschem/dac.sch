v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dac.sch  Base current and 10-bit segmented current DAC
============================================================} -600 -700 0 0 0.4 0.4 {}
C {ipin.sym} -1200 -400 0 0 {name=p1 lab=unary30}
C {ipin.sym} -1200 -360 0 0 {name=p2 lab=unary29}
C {ipin.sym} -1200 -320 0 0 {name=p3 lab=unary28}
C {ipin.sym} -1200 -280 0 0 {name=p4 lab=unary27}
C {ipin.sym} -1200 -240 0 0 {name=p5 lab=unary26}
C {ipin.sym} -1200 -200 0 0 {name=p6 lab=unary25}
C {ipin.sym} -1200 -160 0 0 {name=p7 lab=unary24}
C {ipin.sym} -1200 -120 0 0 {name=p8 lab=unary23}
C {ipin.sym} -1200 -80 0 0 {name=p9 lab=unary22}
C {ipin.sym} -1200 -40 0 0 {name=p10 lab=unary21}
C {ipin.sym} -1200 0 0 0 {name=p11 lab=unary20}
C {ipin.sym} -1200 40 0 0 {name=p12 lab=unary19}
C {ipin.sym} -1200 80 0 0 {name=p13 lab=unary18}
C {ipin.sym} -1200 120 0 0 {name=p14 lab=unary17}
C {ipin.sym} -1200 160 0 0 {name=p15 lab=unary16}
C {ipin.sym} -1200 200 0 0 {name=p16 lab=unary15}
C {ipin.sym} -1200 240 0 0 {name=p17 lab=unary14}
C {ipin.sym} -1200 280 0 0 {name=p18 lab=unary13}
C {ipin.sym} -1200 320 0 0 {name=p19 lab=unary12}
C {ipin.sym} -1200 360 0 0 {name=p20 lab=unary11}
C {ipin.sym} -1200 400 0 0 {name=p21 lab=unary10}
C {ipin.sym} -1200 440 0 0 {name=p22 lab=unary9}
C {ipin.sym} -1200 480 0 0 {name=p23 lab=unary8}
C {ipin.sym} -1200 520 0 0 {name=p24 lab=unary7}
C {ipin.sym} -1200 560 0 0 {name=p25 lab=unary6}
C {ipin.sym} -1200 600 0 0 {name=p26 lab=unary5}
C {ipin.sym} -1200 640 0 0 {name=p27 lab=unary4}
C {ipin.sym} -1200 680 0 0 {name=p28 lab=unary3}
C {ipin.sym} -1200 720 0 0 {name=p29 lab=unary2}
C {ipin.sym} -1200 760 0 0 {name=p30 lab=unary1}
C {ipin.sym} -1200 800 0 0 {name=p31 lab=unary0}
C {ipin.sym} -1200 840 0 0 {name=p32 lab=binary4}
C {ipin.sym} -1200 880 0 0 {name=p33 lab=binary3}
C {ipin.sym} -1200 920 0 0 {name=p34 lab=binary2}
C {ipin.sym} -1200 960 0 0 {name=p35 lab=binary1}
C {ipin.sym} -1200 1000 0 0 {name=p36 lab=binary0}
C {ipin.sym} -1200 1040 0 0 {name=p37 lab=vbp}
C {iopin.sym} -1200 1080 0 0 {name=p38 lab=vring}
C {iopin.sym} -1200 1120 0 0 {name=p39 lab=vdd}
C {iopin.sym} -1200 1160 0 0 {name=p40 lab=vss}
T {Base current} -600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -300 0 0 {name=MBASE L=1 W=8 nf=1 mult=134 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -270 0 1 {name=l1 sig_type=std_logic lab=vring}
C {lab_pin.sym} -620 -300 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -580 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {134 bias units, 1.15 mA at typical} -540 -320 0 0 0.2 0.2 {}
T {Switched-source rail} -200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=MSPAN L=1 W=205 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l5 sig_type=std_logic lab=nspan}
C {lab_pin.sym} -220 -300 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Span trim: the DAC span scales with this W (205 gives 21 % of the base current, 12 % of frequency)} -140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MSPANN L=1 W=120 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l9 sig_type=std_logic lab=nspan}
C {lab_pin.sym} -220 -100 0 0 {name=l10 sig_type=std_logic lab=nspan}
C {lab_pin.sym} -180 -70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MRAILN L=1 W=120 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 180 -100 0 0 {name=l14 sig_type=std_logic lab=nspan}
C {lab_pin.sym} 220 -70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MRAIL L=0.5 W=0.42 nf=1 mult=960 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l17 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 180 -300 0 0 {name=l18 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 220 -330 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {960 LSB cells at about 230 uA. Gate charge of the switched sources lands here, not on vbp, and the large current keeps the shift small} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CRAIL model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l21 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 600 -270 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {5 pF} 660 -320 0 0 0.2 0.2 {}
T {Unary elements, 32 LSB cells each. The driver swings the source gate between vdd and vbsw} -600 100 0 0 0.3 0.3 {}
T {Driver NMOS W=1.5 so that the source gate settles to vbsw quickly. With W=0.42 the slow turn-on cost about 11 LSB of average current under dithering} -600 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 200 0 0 {name=MPU0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 230 0 1 {name=l23 sig_type=std_logic lab=gU0}
C {lab_pin.sym} -620 200 0 0 {name=l24 sig_type=std_logic lab=unary0}
C {lab_pin.sym} -580 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 200 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 400 0 0 {name=MNU0 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 370 0 1 {name=l27 sig_type=std_logic lab=gU0}
C {lab_pin.sym} -620 400 0 0 {name=l28 sig_type=std_logic lab=unary0}
C {lab_pin.sym} -580 430 0 1 {name=l29 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} -580 400 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -520 650 0 0 {name=MSU0 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 680 0 1 {name=l31 sig_type=std_logic lab=vring}
C {lab_pin.sym} -540 650 0 0 {name=l32 sig_type=std_logic lab=gU0}
C {lab_pin.sym} -500 620 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 650 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -360 200 0 0 {name=MPU1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 230 0 1 {name=l35 sig_type=std_logic lab=gU1}
C {lab_pin.sym} -380 200 0 0 {name=l36 sig_type=std_logic lab=unary1}
C {lab_pin.sym} -340 170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 200 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -360 400 0 0 {name=MNU1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 370 0 1 {name=l39 sig_type=std_logic lab=gU1}
C {lab_pin.sym} -380 400 0 0 {name=l40 sig_type=std_logic lab=unary1}
C {lab_pin.sym} -340 430 0 1 {name=l41 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} -340 400 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -280 650 0 0 {name=MSU1 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 680 0 1 {name=l43 sig_type=std_logic lab=vring}
C {lab_pin.sym} -300 650 0 0 {name=l44 sig_type=std_logic lab=gU1}
C {lab_pin.sym} -260 620 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 650 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -120 200 0 0 {name=MPU2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 230 0 1 {name=l47 sig_type=std_logic lab=gU2}
C {lab_pin.sym} -140 200 0 0 {name=l48 sig_type=std_logic lab=unary2}
C {lab_pin.sym} -100 170 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 200 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -120 400 0 0 {name=MNU2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 370 0 1 {name=l51 sig_type=std_logic lab=gU2}
C {lab_pin.sym} -140 400 0 0 {name=l52 sig_type=std_logic lab=unary2}
C {lab_pin.sym} -100 430 0 1 {name=l53 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} -100 400 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -40 650 0 0 {name=MSU2 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 680 0 1 {name=l55 sig_type=std_logic lab=vring}
C {lab_pin.sym} -60 650 0 0 {name=l56 sig_type=std_logic lab=gU2}
C {lab_pin.sym} -20 620 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 650 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 200 0 0 {name=MPU3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 230 0 1 {name=l59 sig_type=std_logic lab=gU3}
C {lab_pin.sym} 100 200 0 0 {name=l60 sig_type=std_logic lab=unary3}
C {lab_pin.sym} 140 170 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 200 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 400 0 0 {name=MNU3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 370 0 1 {name=l63 sig_type=std_logic lab=gU3}
C {lab_pin.sym} 100 400 0 0 {name=l64 sig_type=std_logic lab=unary3}
C {lab_pin.sym} 140 430 0 1 {name=l65 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 140 400 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 650 0 0 {name=MSU3 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 680 0 1 {name=l67 sig_type=std_logic lab=vring}
C {lab_pin.sym} 180 650 0 0 {name=l68 sig_type=std_logic lab=gU3}
C {lab_pin.sym} 220 620 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 650 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=MPU4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l71 sig_type=std_logic lab=gU4}
C {lab_pin.sym} 340 200 0 0 {name=l72 sig_type=std_logic lab=unary4}
C {lab_pin.sym} 380 170 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=MNU4 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l75 sig_type=std_logic lab=gU4}
C {lab_pin.sym} 340 400 0 0 {name=l76 sig_type=std_logic lab=unary4}
C {lab_pin.sym} 380 430 0 1 {name=l77 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 380 400 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 650 0 0 {name=MSU4 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 680 0 1 {name=l79 sig_type=std_logic lab=vring}
C {lab_pin.sym} 420 650 0 0 {name=l80 sig_type=std_logic lab=gU4}
C {lab_pin.sym} 460 620 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 650 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPU5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l83 sig_type=std_logic lab=gU5}
C {lab_pin.sym} 580 200 0 0 {name=l84 sig_type=std_logic lab=unary5}
C {lab_pin.sym} 620 170 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNU5 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l87 sig_type=std_logic lab=gU5}
C {lab_pin.sym} 580 400 0 0 {name=l88 sig_type=std_logic lab=unary5}
C {lab_pin.sym} 620 430 0 1 {name=l89 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 620 400 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 650 0 0 {name=MSU5 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 680 0 1 {name=l91 sig_type=std_logic lab=vring}
C {lab_pin.sym} 660 650 0 0 {name=l92 sig_type=std_logic lab=gU5}
C {lab_pin.sym} 700 620 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 650 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MPU6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l95 sig_type=std_logic lab=gU6}
C {lab_pin.sym} 820 200 0 0 {name=l96 sig_type=std_logic lab=unary6}
C {lab_pin.sym} 860 170 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 200 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=MNU6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l99 sig_type=std_logic lab=gU6}
C {lab_pin.sym} 820 400 0 0 {name=l100 sig_type=std_logic lab=unary6}
C {lab_pin.sym} 860 430 0 1 {name=l101 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 860 400 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 650 0 0 {name=MSU6 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 680 0 1 {name=l103 sig_type=std_logic lab=vring}
C {lab_pin.sym} 900 650 0 0 {name=l104 sig_type=std_logic lab=gU6}
C {lab_pin.sym} 940 620 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 650 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=MPU7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l107 sig_type=std_logic lab=gU7}
C {lab_pin.sym} 1060 200 0 0 {name=l108 sig_type=std_logic lab=unary7}
C {lab_pin.sym} 1100 170 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 200 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=MNU7 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l111 sig_type=std_logic lab=gU7}
C {lab_pin.sym} 1060 400 0 0 {name=l112 sig_type=std_logic lab=unary7}
C {lab_pin.sym} 1100 430 0 1 {name=l113 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 1100 400 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 650 0 0 {name=MSU7 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 680 0 1 {name=l115 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1140 650 0 0 {name=l116 sig_type=std_logic lab=gU7}
C {lab_pin.sym} 1180 620 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 650 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 200 0 0 {name=MPU8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 230 0 1 {name=l119 sig_type=std_logic lab=gU8}
C {lab_pin.sym} 1300 200 0 0 {name=l120 sig_type=std_logic lab=unary8}
C {lab_pin.sym} 1340 170 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 200 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 400 0 0 {name=MNU8 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l123 sig_type=std_logic lab=gU8}
C {lab_pin.sym} 1300 400 0 0 {name=l124 sig_type=std_logic lab=unary8}
C {lab_pin.sym} 1340 430 0 1 {name=l125 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 1340 400 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 650 0 0 {name=MSU8 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 680 0 1 {name=l127 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1380 650 0 0 {name=l128 sig_type=std_logic lab=gU8}
C {lab_pin.sym} 1420 620 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 650 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MPU9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l131 sig_type=std_logic lab=gU9}
C {lab_pin.sym} 1540 200 0 0 {name=l132 sig_type=std_logic lab=unary9}
C {lab_pin.sym} 1580 170 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 200 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MNU9 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l135 sig_type=std_logic lab=gU9}
C {lab_pin.sym} 1540 400 0 0 {name=l136 sig_type=std_logic lab=unary9}
C {lab_pin.sym} 1580 430 0 1 {name=l137 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 1580 400 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 650 0 0 {name=MSU9 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 680 0 1 {name=l139 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1620 650 0 0 {name=l140 sig_type=std_logic lab=gU9}
C {lab_pin.sym} 1660 620 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 650 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPU10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l143 sig_type=std_logic lab=gU10}
C {lab_pin.sym} 1780 200 0 0 {name=l144 sig_type=std_logic lab=unary10}
C {lab_pin.sym} 1820 170 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNU10 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l147 sig_type=std_logic lab=gU10}
C {lab_pin.sym} 1780 400 0 0 {name=l148 sig_type=std_logic lab=unary10}
C {lab_pin.sym} 1820 430 0 1 {name=l149 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 1820 400 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 650 0 0 {name=MSU10 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 680 0 1 {name=l151 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1860 650 0 0 {name=l152 sig_type=std_logic lab=gU10}
C {lab_pin.sym} 1900 620 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 650 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2040 200 0 0 {name=MPU11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 230 0 1 {name=l155 sig_type=std_logic lab=gU11}
C {lab_pin.sym} 2020 200 0 0 {name=l156 sig_type=std_logic lab=unary11}
C {lab_pin.sym} 2060 170 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 200 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2040 400 0 0 {name=MNU11 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 370 0 1 {name=l159 sig_type=std_logic lab=gU11}
C {lab_pin.sym} 2020 400 0 0 {name=l160 sig_type=std_logic lab=unary11}
C {lab_pin.sym} 2060 430 0 1 {name=l161 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 2060 400 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 650 0 0 {name=MSU11 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 680 0 1 {name=l163 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2100 650 0 0 {name=l164 sig_type=std_logic lab=gU11}
C {lab_pin.sym} 2140 620 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 650 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2280 200 0 0 {name=MPU12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 230 0 1 {name=l167 sig_type=std_logic lab=gU12}
C {lab_pin.sym} 2260 200 0 0 {name=l168 sig_type=std_logic lab=unary12}
C {lab_pin.sym} 2300 170 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 200 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=MNU12 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 1 {name=l171 sig_type=std_logic lab=gU12}
C {lab_pin.sym} 2260 400 0 0 {name=l172 sig_type=std_logic lab=unary12}
C {lab_pin.sym} 2300 430 0 1 {name=l173 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 2300 400 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2360 650 0 0 {name=MSU12 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 680 0 1 {name=l175 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2340 650 0 0 {name=l176 sig_type=std_logic lab=gU12}
C {lab_pin.sym} 2380 620 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 650 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 200 0 0 {name=MPU13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=l179 sig_type=std_logic lab=gU13}
C {lab_pin.sym} 2500 200 0 0 {name=l180 sig_type=std_logic lab=unary13}
C {lab_pin.sym} 2540 170 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 200 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 400 0 0 {name=MNU13 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 370 0 1 {name=l183 sig_type=std_logic lab=gU13}
C {lab_pin.sym} 2500 400 0 0 {name=l184 sig_type=std_logic lab=unary13}
C {lab_pin.sym} 2540 430 0 1 {name=l185 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 2540 400 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 650 0 0 {name=MSU13 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 680 0 1 {name=l187 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2580 650 0 0 {name=l188 sig_type=std_logic lab=gU13}
C {lab_pin.sym} 2620 620 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 650 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2760 200 0 0 {name=MPU14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 230 0 1 {name=l191 sig_type=std_logic lab=gU14}
C {lab_pin.sym} 2740 200 0 0 {name=l192 sig_type=std_logic lab=unary14}
C {lab_pin.sym} 2780 170 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 200 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2760 400 0 0 {name=MNU14 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 370 0 1 {name=l195 sig_type=std_logic lab=gU14}
C {lab_pin.sym} 2740 400 0 0 {name=l196 sig_type=std_logic lab=unary14}
C {lab_pin.sym} 2780 430 0 1 {name=l197 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 2780 400 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2840 650 0 0 {name=MSU14 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 680 0 1 {name=l199 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2820 650 0 0 {name=l200 sig_type=std_logic lab=gU14}
C {lab_pin.sym} 2860 620 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 650 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MPU15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l203 sig_type=std_logic lab=gU15}
C {lab_pin.sym} 2980 200 0 0 {name=l204 sig_type=std_logic lab=unary15}
C {lab_pin.sym} 3020 170 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 200 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MNU15 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l207 sig_type=std_logic lab=gU15}
C {lab_pin.sym} 2980 400 0 0 {name=l208 sig_type=std_logic lab=unary15}
C {lab_pin.sym} 3020 430 0 1 {name=l209 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 3020 400 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3080 650 0 0 {name=MSU15 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 680 0 1 {name=l211 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3060 650 0 0 {name=l212 sig_type=std_logic lab=gU15}
C {lab_pin.sym} 3100 620 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 650 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3240 200 0 0 {name=MPU16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 230 0 1 {name=l215 sig_type=std_logic lab=gU16}
C {lab_pin.sym} 3220 200 0 0 {name=l216 sig_type=std_logic lab=unary16}
C {lab_pin.sym} 3260 170 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 200 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3240 400 0 0 {name=MNU16 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 370 0 1 {name=l219 sig_type=std_logic lab=gU16}
C {lab_pin.sym} 3220 400 0 0 {name=l220 sig_type=std_logic lab=unary16}
C {lab_pin.sym} 3260 430 0 1 {name=l221 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 3260 400 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3320 650 0 0 {name=MSU16 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 680 0 1 {name=l223 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3300 650 0 0 {name=l224 sig_type=std_logic lab=gU16}
C {lab_pin.sym} 3340 620 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 650 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3480 200 0 0 {name=MPU17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 230 0 1 {name=l227 sig_type=std_logic lab=gU17}
C {lab_pin.sym} 3460 200 0 0 {name=l228 sig_type=std_logic lab=unary17}
C {lab_pin.sym} 3500 170 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 200 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3480 400 0 0 {name=MNU17 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 370 0 1 {name=l231 sig_type=std_logic lab=gU17}
C {lab_pin.sym} 3460 400 0 0 {name=l232 sig_type=std_logic lab=unary17}
C {lab_pin.sym} 3500 430 0 1 {name=l233 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 3500 400 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3560 650 0 0 {name=MSU17 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 680 0 1 {name=l235 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3540 650 0 0 {name=l236 sig_type=std_logic lab=gU17}
C {lab_pin.sym} 3580 620 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 650 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3720 200 0 0 {name=MPU18 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 230 0 1 {name=l239 sig_type=std_logic lab=gU18}
C {lab_pin.sym} 3700 200 0 0 {name=l240 sig_type=std_logic lab=unary18}
C {lab_pin.sym} 3740 170 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 200 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3720 400 0 0 {name=MNU18 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 370 0 1 {name=l243 sig_type=std_logic lab=gU18}
C {lab_pin.sym} 3700 400 0 0 {name=l244 sig_type=std_logic lab=unary18}
C {lab_pin.sym} 3740 430 0 1 {name=l245 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 3740 400 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 650 0 0 {name=MSU18 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 680 0 1 {name=l247 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3780 650 0 0 {name=l248 sig_type=std_logic lab=gU18}
C {lab_pin.sym} 3820 620 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 650 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3960 200 0 0 {name=MPU19 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 230 0 1 {name=l251 sig_type=std_logic lab=gU19}
C {lab_pin.sym} 3940 200 0 0 {name=l252 sig_type=std_logic lab=unary19}
C {lab_pin.sym} 3980 170 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 200 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3960 400 0 0 {name=MNU19 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 370 0 1 {name=l255 sig_type=std_logic lab=gU19}
C {lab_pin.sym} 3940 400 0 0 {name=l256 sig_type=std_logic lab=unary19}
C {lab_pin.sym} 3980 430 0 1 {name=l257 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 3980 400 0 1 {name=l258 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4040 650 0 0 {name=MSU19 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4060 680 0 1 {name=l259 sig_type=std_logic lab=vring}
C {lab_pin.sym} 4020 650 0 0 {name=l260 sig_type=std_logic lab=gU19}
C {lab_pin.sym} 4060 620 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4060 650 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 200 0 0 {name=MPU20 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 230 0 1 {name=l263 sig_type=std_logic lab=gU20}
C {lab_pin.sym} 4180 200 0 0 {name=l264 sig_type=std_logic lab=unary20}
C {lab_pin.sym} 4220 170 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 200 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 400 0 0 {name=MNU20 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l267 sig_type=std_logic lab=gU20}
C {lab_pin.sym} 4180 400 0 0 {name=l268 sig_type=std_logic lab=unary20}
C {lab_pin.sym} 4220 430 0 1 {name=l269 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 4220 400 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4280 650 0 0 {name=MSU20 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4300 680 0 1 {name=l271 sig_type=std_logic lab=vring}
C {lab_pin.sym} 4260 650 0 0 {name=l272 sig_type=std_logic lab=gU20}
C {lab_pin.sym} 4300 620 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4300 650 0 1 {name=l274 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4440 200 0 0 {name=MPU21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4460 230 0 1 {name=l275 sig_type=std_logic lab=gU21}
C {lab_pin.sym} 4420 200 0 0 {name=l276 sig_type=std_logic lab=unary21}
C {lab_pin.sym} 4460 170 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4460 200 0 1 {name=l278 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4440 400 0 0 {name=MNU21 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4460 370 0 1 {name=l279 sig_type=std_logic lab=gU21}
C {lab_pin.sym} 4420 400 0 0 {name=l280 sig_type=std_logic lab=unary21}
C {lab_pin.sym} 4460 430 0 1 {name=l281 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 4460 400 0 1 {name=l282 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4520 650 0 0 {name=MSU21 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 680 0 1 {name=l283 sig_type=std_logic lab=vring}
C {lab_pin.sym} 4500 650 0 0 {name=l284 sig_type=std_logic lab=gU21}
C {lab_pin.sym} 4540 620 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4540 650 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4680 200 0 0 {name=MPU22 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 230 0 1 {name=l287 sig_type=std_logic lab=gU22}
C {lab_pin.sym} 4660 200 0 0 {name=l288 sig_type=std_logic lab=unary22}
C {lab_pin.sym} 4700 170 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4700 200 0 1 {name=l290 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4680 400 0 0 {name=MNU22 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 370 0 1 {name=l291 sig_type=std_logic lab=gU22}
C {lab_pin.sym} 4660 400 0 0 {name=l292 sig_type=std_logic lab=unary22}
C {lab_pin.sym} 4700 430 0 1 {name=l293 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 4700 400 0 1 {name=l294 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4760 650 0 0 {name=MSU22 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 680 0 1 {name=l295 sig_type=std_logic lab=vring}
C {lab_pin.sym} 4740 650 0 0 {name=l296 sig_type=std_logic lab=gU22}
C {lab_pin.sym} 4780 620 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 650 0 1 {name=l298 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4920 200 0 0 {name=MPU23 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4940 230 0 1 {name=l299 sig_type=std_logic lab=gU23}
C {lab_pin.sym} 4900 200 0 0 {name=l300 sig_type=std_logic lab=unary23}
C {lab_pin.sym} 4940 170 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4940 200 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4920 400 0 0 {name=MNU23 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4940 370 0 1 {name=l303 sig_type=std_logic lab=gU23}
C {lab_pin.sym} 4900 400 0 0 {name=l304 sig_type=std_logic lab=unary23}
C {lab_pin.sym} 4940 430 0 1 {name=l305 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 4940 400 0 1 {name=l306 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5000 650 0 0 {name=MSU23 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 680 0 1 {name=l307 sig_type=std_logic lab=vring}
C {lab_pin.sym} 4980 650 0 0 {name=l308 sig_type=std_logic lab=gU23}
C {lab_pin.sym} 5020 620 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 650 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5160 200 0 0 {name=MPU24 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 230 0 1 {name=l311 sig_type=std_logic lab=gU24}
C {lab_pin.sym} 5140 200 0 0 {name=l312 sig_type=std_logic lab=unary24}
C {lab_pin.sym} 5180 170 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5180 200 0 1 {name=l314 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5160 400 0 0 {name=MNU24 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 370 0 1 {name=l315 sig_type=std_logic lab=gU24}
C {lab_pin.sym} 5140 400 0 0 {name=l316 sig_type=std_logic lab=unary24}
C {lab_pin.sym} 5180 430 0 1 {name=l317 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 5180 400 0 1 {name=l318 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5240 650 0 0 {name=MSU24 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5260 680 0 1 {name=l319 sig_type=std_logic lab=vring}
C {lab_pin.sym} 5220 650 0 0 {name=l320 sig_type=std_logic lab=gU24}
C {lab_pin.sym} 5260 620 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5260 650 0 1 {name=l322 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5400 200 0 0 {name=MPU25 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 230 0 1 {name=l323 sig_type=std_logic lab=gU25}
C {lab_pin.sym} 5380 200 0 0 {name=l324 sig_type=std_logic lab=unary25}
C {lab_pin.sym} 5420 170 0 1 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 200 0 1 {name=l326 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 400 0 0 {name=MNU25 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 370 0 1 {name=l327 sig_type=std_logic lab=gU25}
C {lab_pin.sym} 5380 400 0 0 {name=l328 sig_type=std_logic lab=unary25}
C {lab_pin.sym} 5420 430 0 1 {name=l329 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 5420 400 0 1 {name=l330 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5480 650 0 0 {name=MSU25 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5500 680 0 1 {name=l331 sig_type=std_logic lab=vring}
C {lab_pin.sym} 5460 650 0 0 {name=l332 sig_type=std_logic lab=gU25}
C {lab_pin.sym} 5500 620 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5500 650 0 1 {name=l334 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5640 200 0 0 {name=MPU26 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5660 230 0 1 {name=l335 sig_type=std_logic lab=gU26}
C {lab_pin.sym} 5620 200 0 0 {name=l336 sig_type=std_logic lab=unary26}
C {lab_pin.sym} 5660 170 0 1 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5660 200 0 1 {name=l338 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5640 400 0 0 {name=MNU26 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5660 370 0 1 {name=l339 sig_type=std_logic lab=gU26}
C {lab_pin.sym} 5620 400 0 0 {name=l340 sig_type=std_logic lab=unary26}
C {lab_pin.sym} 5660 430 0 1 {name=l341 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 5660 400 0 1 {name=l342 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5720 650 0 0 {name=MSU26 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5740 680 0 1 {name=l343 sig_type=std_logic lab=vring}
C {lab_pin.sym} 5700 650 0 0 {name=l344 sig_type=std_logic lab=gU26}
C {lab_pin.sym} 5740 620 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5740 650 0 1 {name=l346 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5880 200 0 0 {name=MPU27 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5900 230 0 1 {name=l347 sig_type=std_logic lab=gU27}
C {lab_pin.sym} 5860 200 0 0 {name=l348 sig_type=std_logic lab=unary27}
C {lab_pin.sym} 5900 170 0 1 {name=l349 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5900 200 0 1 {name=l350 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5880 400 0 0 {name=MNU27 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5900 370 0 1 {name=l351 sig_type=std_logic lab=gU27}
C {lab_pin.sym} 5860 400 0 0 {name=l352 sig_type=std_logic lab=unary27}
C {lab_pin.sym} 5900 430 0 1 {name=l353 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 5900 400 0 1 {name=l354 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5960 650 0 0 {name=MSU27 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 680 0 1 {name=l355 sig_type=std_logic lab=vring}
C {lab_pin.sym} 5940 650 0 0 {name=l356 sig_type=std_logic lab=gU27}
C {lab_pin.sym} 5980 620 0 1 {name=l357 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 650 0 1 {name=l358 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6120 200 0 0 {name=MPU28 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6140 230 0 1 {name=l359 sig_type=std_logic lab=gU28}
C {lab_pin.sym} 6100 200 0 0 {name=l360 sig_type=std_logic lab=unary28}
C {lab_pin.sym} 6140 170 0 1 {name=l361 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6140 200 0 1 {name=l362 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6120 400 0 0 {name=MNU28 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6140 370 0 1 {name=l363 sig_type=std_logic lab=gU28}
C {lab_pin.sym} 6100 400 0 0 {name=l364 sig_type=std_logic lab=unary28}
C {lab_pin.sym} 6140 430 0 1 {name=l365 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 6140 400 0 1 {name=l366 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6200 650 0 0 {name=MSU28 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 680 0 1 {name=l367 sig_type=std_logic lab=vring}
C {lab_pin.sym} 6180 650 0 0 {name=l368 sig_type=std_logic lab=gU28}
C {lab_pin.sym} 6220 620 0 1 {name=l369 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6220 650 0 1 {name=l370 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6360 200 0 0 {name=MPU29 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6380 230 0 1 {name=l371 sig_type=std_logic lab=gU29}
C {lab_pin.sym} 6340 200 0 0 {name=l372 sig_type=std_logic lab=unary29}
C {lab_pin.sym} 6380 170 0 1 {name=l373 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 200 0 1 {name=l374 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6360 400 0 0 {name=MNU29 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6380 370 0 1 {name=l375 sig_type=std_logic lab=gU29}
C {lab_pin.sym} 6340 400 0 0 {name=l376 sig_type=std_logic lab=unary29}
C {lab_pin.sym} 6380 430 0 1 {name=l377 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 6380 400 0 1 {name=l378 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6440 650 0 0 {name=MSU29 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6460 680 0 1 {name=l379 sig_type=std_logic lab=vring}
C {lab_pin.sym} 6420 650 0 0 {name=l380 sig_type=std_logic lab=gU29}
C {lab_pin.sym} 6460 620 0 1 {name=l381 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6460 650 0 1 {name=l382 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 200 0 0 {name=MPU30 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 230 0 1 {name=l383 sig_type=std_logic lab=gU30}
C {lab_pin.sym} 6580 200 0 0 {name=l384 sig_type=std_logic lab=unary30}
C {lab_pin.sym} 6620 170 0 1 {name=l385 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6620 200 0 1 {name=l386 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6600 400 0 0 {name=MNU30 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 370 0 1 {name=l387 sig_type=std_logic lab=gU30}
C {lab_pin.sym} 6580 400 0 0 {name=l388 sig_type=std_logic lab=unary30}
C {lab_pin.sym} 6620 430 0 1 {name=l389 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 6620 400 0 1 {name=l390 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6680 650 0 0 {name=MSU30 L=0.5 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6700 680 0 1 {name=l391 sig_type=std_logic lab=vring}
C {lab_pin.sym} 6660 650 0 0 {name=l392 sig_type=std_logic lab=gU30}
C {lab_pin.sym} 6700 620 0 1 {name=l393 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6700 650 0 1 {name=l394 sig_type=std_logic lab=vdd}
T {Binary elements, one LSB cell per LSB} 6840 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6840 200 0 0 {name=MPB4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6860 230 0 1 {name=l395 sig_type=std_logic lab=gB4}
C {lab_pin.sym} 6820 200 0 0 {name=l396 sig_type=std_logic lab=binary4}
C {lab_pin.sym} 6860 170 0 1 {name=l397 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6860 200 0 1 {name=l398 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6840 400 0 0 {name=MNB4 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6860 370 0 1 {name=l399 sig_type=std_logic lab=gB4}
C {lab_pin.sym} 6820 400 0 0 {name=l400 sig_type=std_logic lab=binary4}
C {lab_pin.sym} 6860 430 0 1 {name=l401 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 6860 400 0 1 {name=l402 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6920 650 0 0 {name=MSB4 L=0.5 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6940 680 0 1 {name=l403 sig_type=std_logic lab=vring}
C {lab_pin.sym} 6900 650 0 0 {name=l404 sig_type=std_logic lab=gB4}
C {lab_pin.sym} 6940 620 0 1 {name=l405 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6940 650 0 1 {name=l406 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7080 200 0 0 {name=MPB3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7100 230 0 1 {name=l407 sig_type=std_logic lab=gB3}
C {lab_pin.sym} 7060 200 0 0 {name=l408 sig_type=std_logic lab=binary3}
C {lab_pin.sym} 7100 170 0 1 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7100 200 0 1 {name=l410 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7080 400 0 0 {name=MNB3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7100 370 0 1 {name=l411 sig_type=std_logic lab=gB3}
C {lab_pin.sym} 7060 400 0 0 {name=l412 sig_type=std_logic lab=binary3}
C {lab_pin.sym} 7100 430 0 1 {name=l413 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 7100 400 0 1 {name=l414 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7160 650 0 0 {name=MSB3 L=0.5 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 680 0 1 {name=l415 sig_type=std_logic lab=vring}
C {lab_pin.sym} 7140 650 0 0 {name=l416 sig_type=std_logic lab=gB3}
C {lab_pin.sym} 7180 620 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7180 650 0 1 {name=l418 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7320 200 0 0 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7340 230 0 1 {name=l419 sig_type=std_logic lab=gB2}
C {lab_pin.sym} 7300 200 0 0 {name=l420 sig_type=std_logic lab=binary2}
C {lab_pin.sym} 7340 170 0 1 {name=l421 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7340 200 0 1 {name=l422 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7320 400 0 0 {name=MNB2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7340 370 0 1 {name=l423 sig_type=std_logic lab=gB2}
C {lab_pin.sym} 7300 400 0 0 {name=l424 sig_type=std_logic lab=binary2}
C {lab_pin.sym} 7340 430 0 1 {name=l425 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 7340 400 0 1 {name=l426 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7400 650 0 0 {name=MSB2 L=0.5 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7420 680 0 1 {name=l427 sig_type=std_logic lab=vring}
C {lab_pin.sym} 7380 650 0 0 {name=l428 sig_type=std_logic lab=gB2}
C {lab_pin.sym} 7420 620 0 1 {name=l429 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7420 650 0 1 {name=l430 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7560 200 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7580 230 0 1 {name=l431 sig_type=std_logic lab=gB1}
C {lab_pin.sym} 7540 200 0 0 {name=l432 sig_type=std_logic lab=binary1}
C {lab_pin.sym} 7580 170 0 1 {name=l433 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7580 200 0 1 {name=l434 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7560 400 0 0 {name=MNB1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7580 370 0 1 {name=l435 sig_type=std_logic lab=gB1}
C {lab_pin.sym} 7540 400 0 0 {name=l436 sig_type=std_logic lab=binary1}
C {lab_pin.sym} 7580 430 0 1 {name=l437 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 7580 400 0 1 {name=l438 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7640 650 0 0 {name=MSB1 L=0.5 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7660 680 0 1 {name=l439 sig_type=std_logic lab=vring}
C {lab_pin.sym} 7620 650 0 0 {name=l440 sig_type=std_logic lab=gB1}
C {lab_pin.sym} 7660 620 0 1 {name=l441 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7660 650 0 1 {name=l442 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 200 0 0 {name=MPB0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 230 0 1 {name=l443 sig_type=std_logic lab=gB0}
C {lab_pin.sym} 7780 200 0 0 {name=l444 sig_type=std_logic lab=binary0}
C {lab_pin.sym} 7820 170 0 1 {name=l445 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7820 200 0 1 {name=l446 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7800 400 0 0 {name=MNB0 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 370 0 1 {name=l447 sig_type=std_logic lab=gB0}
C {lab_pin.sym} 7780 400 0 0 {name=l448 sig_type=std_logic lab=binary0}
C {lab_pin.sym} 7820 430 0 1 {name=l449 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 7820 400 0 1 {name=l450 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7880 650 0 0 {name=MSB0 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7900 680 0 1 {name=l451 sig_type=std_logic lab=vring}
C {lab_pin.sym} 7860 650 0 0 {name=l452 sig_type=std_logic lab=gB0}
C {lab_pin.sym} 7900 620 0 1 {name=l453 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7900 650 0 1 {name=l454 sig_type=std_logic lab=vdd}
