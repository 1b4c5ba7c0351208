v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
outbuf.sch  Ring-to-CMOS level restorer and output driver
============================================================} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {tail, gate at vss so no bias line
W=6: three times the current makes restore fast
enough that device offsets cost few ps} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 150 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 180 0 0 {name=l7 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 150 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {pmos pair: nmos inputs stall at 0.6 V swing} 350 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 150 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 180 0 0 {name=l11 sig_type=std_logic lab=restore}
C {lab_pin.sym} 620 150 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {W=4 at minimum L for quadrature matching
(L=0.3 lowers gm and doubled the spread)} 650 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=M4 L=0.45 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 320 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 280 350 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 380 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 350 0 0 {name=l16 sig_type=std_logic lab=vss}
T {mirror diode, L=0.45 for matching
(L=0.6 lifts the duty at ff 125 C, vring 0.6 V)} 350 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=M5 L=0.45 W=2.85 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l17 sig_type=std_logic lab=restore}
C {lab_pin.sym} 580 350 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 380 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 350 0 0 {name=l20 sig_type=std_logic lab=vss}
T {0.95:1 mirror centres the duty} 650 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M6 L=0.5 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l23 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 250 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {keeper: mirror stays on between edges (ss -40 C)
W scaled with the tail} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=restore}
C {lab_pin.sym} 920 30 0 0 {name=l27 sig_type=std_logic lab=drive}
C {lab_pin.sym} 920 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M8 L=0.15 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l29 sig_type=std_logic lab=drive}
C {lab_pin.sym} 880 250 0 0 {name=l30 sig_type=std_logic lab=restore}
C {lab_pin.sym} 920 280 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l32 sig_type=std_logic lab=vss}
T {nmos 2.3 um trims the duty} 950 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M9 L=0.15 W=5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1220 30 0 0 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {100 fF in under 80 ps at ss} 1250 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M10 L=0.15 W=2.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 250 0 0 {name=l38 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1220 280 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l40 sig_type=std_logic lab=vss}
