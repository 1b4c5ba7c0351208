v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch  Beta multiplier bias with CTAT term and start-up
============================================================} -600 -700 0 0 0.4 0.4 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=en}
C {opin.sym} -900 -340 0 0 {name=p2 lab=vbp}
C {iopin.sym} -900 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -900 -220 0 0 {name=p4 lab=vss}
T {Beta multiplier core} -400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -300 0 0 {name=M3 L=4 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -270 0 1 {name=l1 sig_type=std_logic lab=n3}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=vpg}
C {lab_pin.sym} -380 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {LVT PMOS: regular |Vt| near 1 V leaves M2 no headroom at ss 1.71 V -40 C} -340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M4 L=4 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=vpg}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 20 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Unit device, W = 32, L = 4, which MCOPY copies. 16 times the area of W = 8, L = 1: with M1 and M2 enlarged as well, the full-scale sigma at slow fell from 3.2 to 1.7 % in 12 samples} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=M1 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l9 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -420 -100 0 0 {name=l10 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -380 -70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 L=4 W=16 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 -100 0 0 {name=l14 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 -70 0 1 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K = 4, drain behind the cascode MC2. M1 and M2 at L = 4 for matching: 16 times the area took the unit sigma from 2.7 to 2.2 % alone} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 20 100 0 0 {name=R1 W=2.85 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 130 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 100 0 0 {name=l19 sig_type=std_logic lab=vss}
T {About 10.1 kOhm, sets the PTAT share. Sized with R3 so the DAC current rises 37 % from -40 to 125 C at typical, as before the core cascodes and the larger core devices. Wide and long rather than W=1 L=5: the short body's voltage coefficient let the operating point land on a false solution} 80 80 0 0 0.2 0.2 {}
T {CTAT term (Vgs/R3 summed into M4)} 500 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MP5 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l20 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 -300 0 0 {name=l21 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 520 -330 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {Quarter of the core current into M5} 560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M5 L=1 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 -100 0 0 {name=l25 sig_type=std_logic lab=na}
C {lab_pin.sym} 520 -70 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l27 sig_type=std_logic lab=vss}
T {Wide, near weak inversion for a steep Vgs(T)} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M6 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l28 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 880 -100 0 0 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 -70 0 1 {name=l30 sig_type=std_logic lab=na}
C {lab_pin.sym} 920 -100 0 1 {name=l31 sig_type=std_logic lab=vss}
T {Follower holds Vgs(M5) across R3} 960 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 100 0 0 {name=R3 W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 70 0 1 {name=l32 sig_type=std_logic lab=na}
C {lab_pin.sym} 920 130 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 100 0 0 {name=l34 sig_type=std_logic lab=vss}
T {About 485 kOhm, positive TC makes Vgs/R3 fall with temperature. Sized with R1 for +37 % DAC current from -40 to 125 C at typical} 980 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -340 0 0 {name=CC model=cap_mim_m3_1 W=40 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -370 0 1 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1100 -310 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Dominant pole of the M5-M6 loop, which rings at 2.7 MHz without it} 1160 -360 0 0 0.2 0.2 {}
T {Start-up} 1400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l37 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1380 -300 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 -330 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {Weak pull-up} 1460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l41 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1380 -100 0 0 {name=l42 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1420 -70 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Weak, so MS3 lets go only once M1 carries real current. W = 1 rather than 0.42: with M1 at L = 4 the narrower device left nx partly up, and MS3 fed a supply-dependent current into vgn (94 ppm/mV at typical, 990 at fast)} 1460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l45 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1780 -100 0 0 {name=l46 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1820 -70 0 1 {name=l47 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1820 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Injects current while nx is high} 1860 -120 0 0 0.2 0.2 {}
T {Enable} 2300 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -270 0 1 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2280 -300 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 2320 -330 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2280 -100 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 2320 -70 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -270 0 1 {name=l57 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 2680 -300 0 0 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 2720 -330 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -300 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {Off: vpg and vbp to vdd} 2760 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=ME2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 1 {name=l61 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2680 -100 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 -70 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -100 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Off: start-up held low} 2760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -100 0 0 {name=ME3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -130 0 1 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3080 -100 0 0 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3120 -70 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -100 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Off: M6 held off} 3160 -120 0 0 0.2 0.2 {}
T {Output filter} 3600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3600 -280 0 0 {name=RF W=0.35 L=2700 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -310 0 1 {name=l69 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 3600 -250 0 1 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3580 -280 0 0 {name=l71 sig_type=std_logic lab=vss}
T {About 20 MOhm (17 to 23 over the corners), corner 340 to 470 Hz with CF. Long and narrow because nothing flows in it, and its own noise reaches the ring only through the replica path and behind the DAC's gate filters} 3660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -60 0 0 {name=CF L=10 W=10 nf=1 mult=37 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -60 0 0 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3620 -90 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 -60 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {MOS capacitor to vdd, 20 pF. Its gate sits one Vsg of the unit below vdd, so it stays inverted at every corner, at 2.6 times the density of MIM} 3660 -80 0 0 0.2 0.2 {}
T {Filter bypass at start} 4200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -300 0 0 {name=MFAST L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -270 0 1 {name=l76 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4180 -300 0 0 {name=l77 sig_type=std_logic lab=release}
C {lab_pin.sym} 4220 -330 0 1 {name=l78 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 4220 -300 0 1 {name=l79 sig_type=std_logic lab=vpg}
T {Shorts RF until release rises, so vbp follows vpg at start and at shut-off instead of in milliseconds. Its well is on vpg, so its junctions at vbp sit at zero bias and leak nothing into RF} 4260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -300 0 0 {name=MTIME L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -270 0 1 {name=l80 sig_type=std_logic lab=release}
C {lab_pin.sym} 4580 -300 0 0 {name=l81 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 4620 -330 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 -300 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {About 20 nA from the core, so MFAST opens 30 to 102 us after en over the corners and crossings, once the core has settled to a few microvolts} 4660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -60 0 0 {name=CTIME model=cap_mim_m3_1 W=21.2 L=21.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 4600 -90 0 1 {name=l84 sig_type=std_logic lab=release}
C {lab_pin.sym} 4600 -30 0 1 {name=l85 sig_type=std_logic lab=vss}
T {1.8 pF, sets the release time with MTIME. At 0.45 pF the filter closed at ff, 125 C while vpg still moved, and vbp kept 11 uV for its 0.4 ms. Doubled with the DAC's CTIME for ss, 125 C with low R and C, so the DAC's release stays after this one} 4660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -100 0 0 {name=MARM L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -130 0 1 {name=l86 sig_type=std_logic lab=release}
C {lab_pin.sym} 4980 -100 0 0 {name=l87 sig_type=std_logic lab=enb}
C {lab_pin.sym} 5020 -70 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5020 -100 0 1 {name=l89 sig_type=std_logic lab=vss}
T {Off: release low, bypass on} 5060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -300 0 0 {name=MCLAMP1 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -270 0 1 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5380 -300 0 0 {name=l91 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5420 -330 0 1 {name=l92 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 5420 -300 0 1 {name=l93 sig_type=std_logic lab=vpg}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -100 0 0 {name=MCLAMP2 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -70 0 1 {name=l94 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 5380 -100 0 0 {name=l95 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 5420 -130 0 1 {name=l96 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5420 -100 0 1 {name=l97 sig_type=std_logic lab=vpg}
T {Clamps across RF, off in operation, wells on vpg as MFAST. Without them the DC solution can land vbp at kilovolts, where the xhigh_po model's voltage term turns its resistance negative} 5460 -320 0 0 0.2 0.2 {}
T {Core cascodes} -400 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -900 0 0 {name=MC3 L=2 W=16 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -870 0 1 {name=lk1 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -420 -900 0 0 {name=lk2 sig_type=std_logic lab=vpc}
C {lab_pin.sym} -380 -930 0 1 {name=lk3 sig_type=std_logic lab=n3}
C {lab_pin.sym} -380 -900 0 1 {name=lk4 sig_type=std_logic lab=n3}
T {Cascode of M3, well on its source. Holds M3 at the Vsd of M4, so the mirror ratio no longer follows vdd. Four units wide for a low Vsg at ss, -40 C} -340 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -900 0 0 {name=MPC1 L=4 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -870 0 1 {name=lk5 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 80 -900 0 0 {name=lk6 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 120 -930 0 1 {name=lk7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -900 0 1 {name=lk8 sig_type=std_logic lab=vdd}
T {Replica of M4 at the core current} 160 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -700 0 0 {name=MPC2 L=2 W=16 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -670 0 1 {name=lk9 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 80 -700 0 0 {name=lk10 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 120 -730 0 1 {name=lk11 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 120 -700 0 1 {name=lk12 sig_type=std_logic lab=nc1}
T {Replica of MC3 at the same current, well on its source, so vpc = vdd - Vsg(M4) - Vsg(MC3)} 160 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=MNP L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=lk13 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 80 -500 0 0 {name=lk14 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 120 -470 0 1 {name=lk15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -500 0 1 {name=lk16 sig_type=std_logic lab=vss}
T {Copy of M1, the core current for MPC1 and MPC2} 160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MC2 L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=lk17 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 580 -700 0 0 {name=lk18 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 620 -670 0 1 {name=lk19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 -700 0 1 {name=lk20 sig_type=std_logic lab=vss}
T {Cascode of M2, as wide as M2. Holds M2 near Vgs(M1), so vpg no longer sets its current} 660 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MNC1 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=lk21 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 1080 -500 0 0 {name=lk22 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 1120 -470 0 1 {name=lk23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -500 0 1 {name=lk24 sig_type=std_logic lab=vss}
T {Replica of M1 at the core current} 1160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -700 0 0 {name=MNC2 L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 1 {name=lk25 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1080 -700 0 0 {name=lk26 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1120 -670 0 1 {name=lk27 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 1120 -700 0 1 {name=lk28 sig_type=std_logic lab=vss}
T {Replica of MC2 at the same current, so vnc = Vgs(M1) + Vgs(MC2)} 1160 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -900 0 0 {name=MPN L=4 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -870 0 1 {name=lk29 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1080 -900 0 0 {name=lk30 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1120 -930 0 1 {name=lk31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -900 0 1 {name=lk32 sig_type=std_logic lab=vdd}
T {Copy of M4, the core current for MNC1 and MNC2} 1160 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -100 0 0 {name=MCLAMP3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -130 0 1 {name=lk41 sig_type=std_logic lab=ns}
C {lab_pin.sym} 5780 -100 0 0 {name=lk42 sig_type=std_logic lab=ns}
C {lab_pin.sym} 5820 -70 0 1 {name=lk43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5820 -100 0 1 {name=lk44 sig_type=std_logic lab=vss}
T {Clamp on ns, off in operation (ns is 0.06 to 0.1 V). With M2 behind its cascode, mismatch samples of the dac bench solved to ns near 2e9 V, the false point of the xhigh_po body. W = 0.42, L = 4 still let one typical sample land there} 5860 -120 0 0 0.2 0.2 {}
