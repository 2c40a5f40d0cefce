v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -600 120 0 0 {name=p4 lab=en}
C {opin.sym} -600 160 0 0 {name=p5 lab=pg}
C {opin.sym} -600 200 0 0 {name=p6 lab=vcm}
C {opin.sym} -600 240 0 0 {name=p7 lab=itia}
C {iopin.sym} -600 280 0 0 {name=p8 lab=idac}
C {iopin.sym} -600 320 0 0 {name=p9 lab=ib_buf}
T {Bias, enable and power-good} 0 -120 0 0 0.5 0.5 {}
T {Enable and power-down switches} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {enable inverter} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {enable inverter} 90 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MTGN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=ng}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=ibias}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {passes the reference gate while enabled} 90 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MTGP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=ng}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
T {passes the reference gate while enabled} 90 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MOFFN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=ng}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
T {pulls the nmos mirror gates to vss when disabled} 90 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MOFFP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vdd}
T {pulls the pmos mirror gates to vdd when disabled} 90 790 0 0 0.2 0.2 {}
T {Reference and nmos outputs} 700 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MNREF L=4 W=5 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 1 {name=l25 lab=ibias}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=vss}
T {reference diode, 5 uA, one 1 um finger per uA} 790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=MNBUF L=4 W=5 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 130 0 1 {name=l29 lab=ib_buf}
C {lab_pin.sym} 680 160 0 0 {name=l30 lab=ng}
C {lab_pin.sym} 720 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 160 0 1 {name=l32 lab=vss}
T {5 uA sunk from the buffer reference} 790 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 320 0 0 {name=MNDAC L=4 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 290 0 1 {name=l33 lab=idac}
C {lab_pin.sym} 680 320 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 720 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 320 0 1 {name=l36 lab=vss}
T {2 uA sunk from the DAC diode} 790 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 480 0 0 {name=MNPB L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 450 0 1 {name=l37 lab=pb}
C {lab_pin.sym} 680 480 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 720 510 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 480 0 1 {name=l40 lab=vss}
T {1 uA into the pmos diode} 790 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 640 0 0 {name=MNDET L=8 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 610 0 1 {name=l41 lab=det}
C {lab_pin.sym} 680 640 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 720 670 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 720 640 0 1 {name=l44 lab=vss}
T {0.5 uA through the supply detector stack} 790 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=MNREFOK L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 770 0 1 {name=l45 lab=rsense}
C {lab_pin.sym} 680 800 0 0 {name=l46 lab=ng}
C {lab_pin.sym} 720 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l48 lab=vss}
T {1 uA beats the weak pull-up once the reference flows} 790 790 0 0 0.2 0.2 {}
T {Pmos outputs} 1400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPB L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 1420 30 0 1 {name=l51 lab=pb}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=vdd}
T {pmos diode, 1 uA, long for the itia copy} 1490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=MPTIA L=4 W=10 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 130 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1380 160 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 1420 190 0 1 {name=l55 lab=itia}
C {lab_pin.sym} 1420 160 0 1 {name=l56 lab=vdd}
T {5 uA into the TIA diode, five 2/4 fingers} 1490 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 320 0 0 {name=MPCMP L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 290 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 320 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 1420 350 0 1 {name=l59 lab=vgood_b}
C {lab_pin.sym} 1420 320 0 1 {name=l60 lab=vdd}
T {about 0.25 uA load of the supply comparator} 1490 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=MPWEAK L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 450 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1380 480 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1420 510 0 1 {name=l63 lab=rsense}
C {lab_pin.sym} 1420 480 0 1 {name=l64 lab=vdd}
T {always-on pull-up, well under 1 uA} 1490 470 0 0 0.2 0.2 {}
T {Supply detector and power-good} 2100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MPDET L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l66 lab=det_r}
C {lab_pin.sym} 2120 30 0 1 {name=l67 lab=det_r}
C {lab_pin.sym} 2120 0 0 1 {name=l68 lab=vdd}
T {diode drop of the detector stack} 2190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 160 0 0 {name=RDET0 L=140.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 130 0 1 {name=l69 lab=det_r}
C {lab_pin.sym} 2100 190 0 1 {name=l70 lab=det1}
C {lab_pin.sym} 2080 160 0 0 {name=l71 lab=vss}
T {four 140 um segments set the detected supply level} 2190 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 320 0 0 {name=RDET1 L=140.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 290 0 1 {name=l72 lab=det1}
C {lab_pin.sym} 2100 350 0 1 {name=l73 lab=det2}
C {lab_pin.sym} 2080 320 0 0 {name=l74 lab=vss}
T {four 140 um segments set the detected supply level} 2190 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 480 0 0 {name=RDET2 L=140.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 450 0 1 {name=l75 lab=det2}
C {lab_pin.sym} 2100 510 0 1 {name=l76 lab=det3}
C {lab_pin.sym} 2080 480 0 0 {name=l77 lab=vss}
T {four 140 um segments set the detected supply level} 2190 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 640 0 0 {name=RDET3 L=140.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 610 0 1 {name=l78 lab=det3}
C {lab_pin.sym} 2100 670 0 1 {name=l79 lab=det}
C {lab_pin.sym} 2080 640 0 0 {name=l80 lab=vss}
T {four 140 um segments set the detected supply level} 2190 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 800 0 0 {name=MNCMP L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 770 0 1 {name=l81 lab=vgood_b}
C {lab_pin.sym} 2080 800 0 0 {name=l82 lab=det}
C {lab_pin.sym} 2120 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l84 lab=vss}
T {trips when det reaches its threshold, near 1.3 V of vdd at tt} 2190 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 960 0 0 {name=MNORP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 930 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2080 960 0 0 {name=l86 lab=vgood_b}
C {lab_pin.sym} 2120 990 0 1 {name=l87 lab=nor_m}
C {lab_pin.sym} 2120 960 0 1 {name=l88 lab=vdd}
T {nor of the two fault flags} 2190 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1120 0 0 {name=MNORP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1090 0 1 {name=l89 lab=nor_m}
C {lab_pin.sym} 2080 1120 0 0 {name=l90 lab=rsense}
C {lab_pin.sym} 2120 1150 0 1 {name=l91 lab=pg}
C {lab_pin.sym} 2120 1120 0 1 {name=l92 lab=vdd}
T {nor of the two fault flags} 2190 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1280 0 0 {name=MNORN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1250 0 1 {name=l93 lab=pg}
C {lab_pin.sym} 2080 1280 0 0 {name=l94 lab=vgood_b}
C {lab_pin.sym} 2120 1310 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 1280 0 1 {name=l96 lab=vss}
T {nor of the two fault flags} 2190 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1440 0 0 {name=MNORN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1410 0 1 {name=l97 lab=pg}
C {lab_pin.sym} 2080 1440 0 0 {name=l98 lab=rsense}
C {lab_pin.sym} 2120 1470 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2120 1440 0 1 {name=l100 lab=vss}
T {nor of the two fault flags} 2190 1430 0 0 0.2 0.2 {}
T {Output common-mode divider} 2800 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MVCM L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 2820 30 0 1 {name=l103 lab=vtop}
C {lab_pin.sym} 2820 0 0 1 {name=l104 lab=vdd}
T {disconnects the divider when disabled} 2890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 160 0 0 {name=RU0 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 130 0 1 {name=l105 lab=vtop}
C {lab_pin.sym} 2800 190 0 1 {name=l106 lab=vu1}
C {lab_pin.sym} 2780 160 0 0 {name=l107 lab=vss}
T {upper half, about 1 uA} 2890 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 320 0 0 {name=RU1 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 290 0 1 {name=l108 lab=vu1}
C {lab_pin.sym} 2800 350 0 1 {name=l109 lab=vu2}
C {lab_pin.sym} 2780 320 0 0 {name=l110 lab=vss}
T {upper half, about 1 uA} 2890 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 480 0 0 {name=RU2 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 450 0 1 {name=l111 lab=vu2}
C {lab_pin.sym} 2800 510 0 1 {name=l112 lab=vu3}
C {lab_pin.sym} 2780 480 0 0 {name=l113 lab=vss}
T {upper half, about 1 uA} 2890 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 640 0 0 {name=RU3 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 610 0 1 {name=l114 lab=vu3}
C {lab_pin.sym} 2800 670 0 1 {name=l115 lab=vcm}
C {lab_pin.sym} 2780 640 0 0 {name=l116 lab=vss}
T {upper half, about 1 uA} 2890 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 800 0 0 {name=RL0 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 770 0 1 {name=l117 lab=vcm}
C {lab_pin.sym} 2800 830 0 1 {name=l118 lab=vl1}
C {lab_pin.sym} 2780 800 0 0 {name=l119 lab=vss}
T {lower half, matched to the upper} 2890 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 960 0 0 {name=RL1 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 930 0 1 {name=l120 lab=vl1}
C {lab_pin.sym} 2800 990 0 1 {name=l121 lab=vl2}
C {lab_pin.sym} 2780 960 0 0 {name=l122 lab=vss}
T {lower half, matched to the upper} 2890 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 1120 0 0 {name=RL2 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1090 0 1 {name=l123 lab=vl2}
C {lab_pin.sym} 2800 1150 0 1 {name=l124 lab=vl3}
C {lab_pin.sym} 2780 1120 0 0 {name=l125 lab=vss}
T {lower half, matched to the upper} 2890 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 1280 0 0 {name=RL3 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1250 0 1 {name=l126 lab=vl3}
C {lab_pin.sym} 2800 1310 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2780 1280 0 0 {name=l128 lab=vss}
T {lower half, matched to the upper} 2890 1270 0 0 0.2 0.2 {}
C {capa.sym} 3500 0 0 0 {name=CWNG m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 -30 0 1 {name=l129 lab=ng}
C {lab_pin.sym} 3500 30 0 1 {name=l130 lab=vss}
T {wire load estimate} 3560 -10 0 0 0.2 0.2 {}
C {capa.sym} 3500 160 0 0 {name=CWPB m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 130 0 1 {name=l131 lab=pb}
C {lab_pin.sym} 3500 190 0 1 {name=l132 lab=vss}
T {wire load estimate} 3560 150 0 0 0.2 0.2 {}
C {capa.sym} 3500 320 0 0 {name=CWIBIAS m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 290 0 1 {name=l133 lab=ibias}
C {lab_pin.sym} 3500 350 0 1 {name=l134 lab=vss}
T {wire load estimate} 3560 310 0 0 0.2 0.2 {}
C {capa.sym} 3500 480 0 0 {name=CWVCM m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 450 0 1 {name=l135 lab=vcm}
C {lab_pin.sym} 3500 510 0 1 {name=l136 lab=vss}
T {wire load estimate} 3560 470 0 0 0.2 0.2 {}
C {capa.sym} 3500 640 0 0 {name=CWDET m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 610 0 1 {name=l137 lab=det}
C {lab_pin.sym} 3500 670 0 1 {name=l138 lab=vss}
T {wire load estimate} 3560 630 0 0 0.2 0.2 {}
