* ==============================================================================
* basesource.spice  DAC base source with gain-boosted cascode
* ==============================================================================
.subckt basesource vdd vring vbase nd vss

* ------------------------------------------------------------------------------
* Source and cascode
* ------------------------------------------------------------------------------
* MBASE: 625 units at L = 2, gm/Id 9.8 to 12 and 10000 um2 of gate for matching, and the DAC current of the L = 1 cell
XMBASE vm vbase vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 mult=625 m=625
* MCAS: 4800 um at L = 1 near weak inversion, own n-well on its source, so 0.16 V of Vsd suffices at slow
XMCAS vring vcas vm vm sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 mult=600 m=600

* ------------------------------------------------------------------------------
* Filtered copy of the mirror line
* ------------------------------------------------------------------------------
* Only MSINK's gate sits on ndf, because nd follows vdd by about 15 mV/V
* through MCOPY and would move vref with it. The cascode and the tail stay on
* nd: their drains follow vdd, and their gate-drain capacitance on ndf would
* carry about 0.3 % of a supply step past the filter.
* RND: 1 MOhm, a 17 us time constant, which holds a supply step for 1 us and lets the source start within 100 us
XRND nd ndf vss sky130_fd_pr__res_xhigh_po W=0.35 L=136 mult=1 m=1
* CND: PMOS gate in accumulation over an n-well at vss, about 17 pF by area
XCND vss ndf vss vss sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 mult=20 m=20

* ------------------------------------------------------------------------------
* Reference, vdd less the sink current across RREF
* ------------------------------------------------------------------------------
* RREF: 7.4 to 10.5 kOhm over the corners, so the sink current drops 0.21 to 0.24 V; body on an n-well at vdd
XRREF vdd vref vdd sky130_fd_pr__res_high_po W=1 L=26 mult=1 m=1
* MSCAS: wide LVT, so ns stays high for MSINK and vref can move with vdd without moving the current
XMSCAS vref nd ns vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 mult=16 m=16
* MSINK: the W/L of two mirror units drawn at L = 8 for output resistance, 22 to 28 uA
XMSINK ns ndf vss vss sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 mult=2 m=2
* CREF: 1.8 pF MIM, so vref follows a fast supply edge
XCREF vdd vref sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* ------------------------------------------------------------------------------
* Booster amplifier
* ------------------------------------------------------------------------------
* MTAIL: four mirror units, 36 uA
XMTAIL tail nd vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=4 m=4
* MINP, MINN: 80 um2 each for offset, small enough that their gate charge barely kicks vref
XMINP vcas vm tail vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 mult=2 m=2
XMINN vdiode vref tail vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 mult=2 m=2
* MLOADP, MLOADN: wide LVT, so vdiode sits high enough to keep MINN saturated
XMLOADP vcas vdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 mult=4 m=4
XMLOADN vdiode vdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 mult=4 m=4
* CC: about 1.7 pF to vdd on the amplifier output, for 60 degrees of margin at the typical and fast corners
XCC vdd vcas vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 mult=2 m=2
.ends
