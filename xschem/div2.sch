v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
div2.sch  TSPC divide-by-2
============================================================} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -260 0 0 {name=p2 lab=outp}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outn}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
T {q toggles on every rising clk edge, fed back as data} -400 60 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 -270 0 1 {name=l3 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {stage 1 data, 2 GHz at ss} 260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=M2 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -330 0 1 {name=l5 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 600 -300 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 -270 0 1 {name=l7 sig_type=std_logic lab=s1}
C {lab_pin.sym} 640 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {clock side of the stack} 680 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1020 -300 0 0 {name=l10 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum, discharge only} 1100 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -300 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -300 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1480 -270 0 1 {name=l15 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1480 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharge, small clock load} 1520 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=M5 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l17 sig_type=std_logic lab=s2}
C {lab_pin.sym} 180 -80 0 0 {name=l18 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 -50 0 1 {name=l19 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 220 -80 0 1 {name=l20 sig_type=std_logic lab=vss}
T {fast s2 fall speeds q rise} 260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -80 0 0 {name=M6 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -110 0 1 {name=l21 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 600 -80 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 -50 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -80 0 1 {name=l24 sig_type=std_logic lab=vss}
T {same as M5} 680 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -80 0 0 {name=M7 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -80 0 0 {name=l26 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1060 -50 0 1 {name=l27 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 -80 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {q rise, set with M8 and M9 for 50 % duty} 1100 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -80 0 0 {name=M8 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -110 0 1 {name=l29 sig_type=std_logic lab=q}
C {lab_pin.sym} 1440 -80 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1480 -50 0 1 {name=l31 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 1480 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
T {weak so q fall matches q rise} 1520 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M9 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l33 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 180 140 0 0 {name=l34 sig_type=std_logic lab=s2}
C {lab_pin.sym} 220 170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 140 0 1 {name=l36 sig_type=std_logic lab=vss}
T {same as M8} 260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 140 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 110 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 140 0 0 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 640 170 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 140 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {drives div678 clock, about 13 fF} 680 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 140 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 110 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 140 0 0 {name=l42 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 170 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 140 0 1 {name=l44 sig_type=std_logic lab=vss}
T {half of M10 for equal edges} 1100 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 140 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 110 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 140 0 0 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 170 0 1 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 140 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {same as M10, equal dummy load} 1520 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 360 0 0 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 390 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=l52 sig_type=std_logic lab=vss}
T {same as M11} 260 290 0 0 0.2 0.2 {}
