v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
refbuf.sch  Reference clock receiver, four-inverter chain
============================================================} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {wide first stage for low noise at 1 ns input edges} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M2 L=0.15 W=5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 280 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=4.8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M4 L=0.15 W=5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 280 250 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 320 280 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=0.15 W=4.8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 30 0 0 {name=l19 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M6 L=0.15 W=5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l21 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 580 250 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 280 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 L=0.15 W=5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 920 30 0 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {75 fF load: latch clock and logic} 950 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M8 L=0.15 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 250 0 0 {name=l30 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 920 280 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l32 sig_type=std_logic lab=vss}
