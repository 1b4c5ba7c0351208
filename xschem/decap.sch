v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
decap.sch  Supply decoupling, MIM and MOS
============================================================} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=30 L=30 MF=7 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {30 um is the kit maximum side} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=2 W=5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {inversion cap under the MIM} 350 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2 L=2 W=5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
