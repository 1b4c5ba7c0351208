v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bbpd.sch  Bang-bang phase detector with retiming flop
============================================================} -600 -500 0 0 0.4 0.4 {}
C {ipin.sym} -1300 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -1300 -240 0 0 {name=p2 lab=inp}
C {ipin.sym} -1300 -180 0 0 {name=p3 lab=inn}
C {opin.sym} -1300 -120 0 0 {name=p4 lab=early}
C {iopin.sym} -1300 -60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1300 0 0 0 {name=p6 lab=vss}
T {Input inverters} -1000 150 0 0 0.3 0.3 {}
T {StrongARM latch, precharged while clk is low} -600 -250 0 0 0.3 0.3 {}
T {NAND SR latch holds the decision during precharge} 1250 -250 0 0 0.3 0.3 {}
T {Output latch, open while clk is low} 2250 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 300 0 0 {name=Mdpp L=0.34 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -920 300 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} -880 330 0 1 {name=l3 sig_type=std_logic lab=sense_reset}
C {lab_pin.sym} -880 300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {L=0.34 delay cancels the latch aperture} -840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 500 0 0 {name=Mdpn L=0.34 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 470 0 1 {name=l5 sig_type=std_logic lab=sense_reset}
C {lab_pin.sym} -920 500 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} -880 530 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 500 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=Mdnp L=0.34 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 330 0 1 {name=l11 sig_type=std_logic lab=sense_set}
C {lab_pin.sym} 920 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {matched to the inp inverter} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=Mdnn L=0.34 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l13 sig_type=std_logic lab=sense_set}
C {lab_pin.sym} 880 500 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 530 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mtail L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2 um tail and pair resolve 1 mV in 0.6 ns} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=Minset L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l21 sig_type=std_logic lab=drain_set}
C {lab_pin.sym} -220 400 0 0 {name=l22 sig_type=std_logic lab=sense_set}
C {lab_pin.sym} -180 430 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {pair gates swapped after the inverters} -140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Minreset L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l25 sig_type=std_logic lab=drain_reset}
C {lab_pin.sym} 180 400 0 0 {name=l26 sig_type=std_logic lab=sense_reset}
C {lab_pin.sym} 220 430 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 500 0 0 {name=Mbleedset L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 470 0 1 {name=l29 sig_type=std_logic lab=drain_set}
C {lab_pin.sym} -620 500 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} -580 530 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} -580 500 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Long-L bleeder keeps the losing drain from floating. Without it a late input edge left the latch creeping for up to 10 ns.} -540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Mbleedreset L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l33 sig_type=std_logic lab=drain_reset}
C {lab_pin.sym} 580 500 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 530 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 500 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=Mnset L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l37 sig_type=std_logic lab=setb}
C {lab_pin.sym} -220 200 0 0 {name=l38 sig_type=std_logic lab=resetb}
C {lab_pin.sym} -180 230 0 1 {name=l39 sig_type=std_logic lab=drain_set}
C {lab_pin.sym} -180 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {regeneration pair} -140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mnreset L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l41 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 180 200 0 0 {name=l42 sig_type=std_logic lab=setb}
C {lab_pin.sym} 220 230 0 1 {name=l43 sig_type=std_logic lab=drain_reset}
C {lab_pin.sym} 220 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=Mpset L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l46 sig_type=std_logic lab=resetb}
C {lab_pin.sym} -180 30 0 1 {name=l47 sig_type=std_logic lab=setb}
C {lab_pin.sym} -180 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mpreset L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l50 sig_type=std_logic lab=setb}
C {lab_pin.sym} 220 30 0 1 {name=l51 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 220 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -450 0 0 0 {name=Mprset L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 -30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -470 0 0 0 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} -430 30 0 1 {name=l55 sig_type=std_logic lab=setb}
C {lab_pin.sym} -430 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {output precharge} -390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=Mprreset L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 0 0 0 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 470 30 0 1 {name=l59 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 470 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -450 250 0 0 {name=Mprdset L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 220 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -470 250 0 0 {name=l62 sig_type=std_logic lab=clk}
C {lab_pin.sym} -430 280 0 1 {name=l63 sig_type=std_logic lab=drain_set}
C {lab_pin.sym} -430 250 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {drain precharge clears the last decision} -390 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 250 0 0 {name=Mprdreset L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 220 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 250 0 0 {name=l66 sig_type=std_logic lab=clk}
C {lab_pin.sym} 470 280 0 1 {name=l67 sig_type=std_logic lab=drain_reset}
C {lab_pin.sym} 470 250 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mqpset L=0.15 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l70 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1320 30 0 1 {name=l71 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mqpfb L=0.15 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 30 0 1 {name=l75 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=Mqnfb L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 200 0 0 {name=l78 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 230 0 1 {name=l79 sig_type=std_logic lab=nand_set}
C {lab_pin.sym} 1420 200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=Mqnset L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l81 sig_type=std_logic lab=nand_set}
C {lab_pin.sym} 1380 400 0 0 {name=l82 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1420 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {setb on the grounded device, so its load does not depend on the held state} 1460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mqbpreset L=0.15 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l86 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1820 30 0 1 {name=l87 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 0 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mqbpfb L=0.15 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 2020 30 0 1 {name=l91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2020 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=Mqbnfb L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1880 200 0 0 {name=l94 sig_type=std_logic lab=q}
C {lab_pin.sym} 1920 230 0 1 {name=l95 sig_type=std_logic lab=nand_reset}
C {lab_pin.sym} 1920 200 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=Mqbnreset L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l97 sig_type=std_logic lab=nand_reset}
C {lab_pin.sym} 1880 400 0 0 {name=l98 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1920 430 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 400 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=Mclkp L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l102 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2320 30 0 1 {name=l103 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2320 0 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=Mclkn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l105 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2280 200 0 0 {name=l106 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2320 230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {local clkb for the output latch} 2360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=Mtgn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l109 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2580 0 0 0 {name=l110 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2620 30 0 1 {name=l111 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2620 0 0 1 {name=l112 sig_type=std_logic lab=vss}
T {SR latch acts as master, so early changes on the falling edge} 2660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=Mtgp L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2580 200 0 0 {name=l114 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2620 230 0 1 {name=l115 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2620 200 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=Mop L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 0 0 0 {name=l118 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2920 30 0 1 {name=l119 sig_type=std_logic lab=early}
C {lab_pin.sym} 2920 0 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {drives the 20 fF line to the logic} 2960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=Mon L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 170 0 1 {name=l121 sig_type=std_logic lab=early}
C {lab_pin.sym} 2880 200 0 0 {name=l122 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2920 230 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 200 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=Mkp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l126 sig_type=std_logic lab=early}
C {lab_pin.sym} 3220 30 0 1 {name=l127 sig_type=std_logic lab=slave_keep_p}
C {lab_pin.sym} 3220 0 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=Mkpc L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l129 sig_type=std_logic lab=slave_keep_p}
C {lab_pin.sym} 3180 200 0 0 {name=l130 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 3220 230 0 1 {name=l131 sig_type=std_logic lab=slave}
C {lab_pin.sym} 3220 200 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=Mknc L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l133 sig_type=std_logic lab=slave}
C {lab_pin.sym} 3180 400 0 0 {name=l134 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3220 430 0 1 {name=l135 sig_type=std_logic lab=slave_keep_n}
C {lab_pin.sym} 3220 400 0 1 {name=l136 sig_type=std_logic lab=vss}
T {clocked keeper, no ratio fight} 3260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=Mkn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l137 sig_type=std_logic lab=slave_keep_n}
C {lab_pin.sym} 3180 600 0 0 {name=l138 sig_type=std_logic lab=early}
C {lab_pin.sym} 3220 630 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l140 sig_type=std_logic lab=vss}
