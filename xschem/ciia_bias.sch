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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=MNREFOK L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 770 0 1 {name=l45 lab=rsense}
C {lab_pin.sym} 680 800 0 0 {name=l46 lab=ng}
C {lab_pin.sym} 720 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l48 lab=vss}
T {1 uA against 0.5 uA of MPREFOK and the leak} 790 790 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 320 0 0 {name=MPCMP L=4 W=1.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 290 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 320 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 1420 350 0 1 {name=l59 lab=cmp}
C {lab_pin.sym} 1420 320 0 1 {name=l60 lab=vdd}
T {0.7 uA threshold, 70 % of the monitor current} 1490 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 480 0 0 {name=MPREFOK L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 450 0 1 {name=l600 lab=vdd}
C {lab_pin.sym} 1380 480 0 0 {name=l601 lab=pb}
C {lab_pin.sym} 1420 510 0 1 {name=l602 lab=rsense}
C {lab_pin.sym} 1420 480 0 1 {name=l603 lab=vdd}
T {0.5 uA, half of MNREFOK from the same reference, so the ratio holds at every corner} 1490 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MPLEAK1 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 610 0 1 {name=l610 lab=vdd}
C {lab_pin.sym} 1380 640 0 0 {name=l611 lab=vss}
C {lab_pin.sym} 1420 670 0 1 {name=l612 lab=leak1}
C {lab_pin.sym} 1420 640 0 1 {name=l613 lab=vdd}
T {eight in series, 40 to 130 nA leak that holds rsense high without ibias} 1490 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MPLEAK2 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 770 0 1 {name=l614 lab=leak1}
C {lab_pin.sym} 1380 800 0 0 {name=l615 lab=vss}
C {lab_pin.sym} 1420 830 0 1 {name=l616 lab=leak2}
C {lab_pin.sym} 1420 800 0 1 {name=l617 lab=vdd}
T {eight in series, 40 to 130 nA leak that holds rsense high without ibias} 1490 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=MPLEAK3 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 930 0 1 {name=l618 lab=leak2}
C {lab_pin.sym} 1380 960 0 0 {name=l619 lab=vss}
C {lab_pin.sym} 1420 990 0 1 {name=l620 lab=leak3}
C {lab_pin.sym} 1420 960 0 1 {name=l621 lab=vdd}
T {eight in series, 40 to 130 nA leak that holds rsense high without ibias} 1490 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=MPLEAK4 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1090 0 1 {name=l622 lab=leak3}
C {lab_pin.sym} 1380 1120 0 0 {name=l623 lab=vss}
C {lab_pin.sym} 1420 1150 0 1 {name=l624 lab=leak4}
C {lab_pin.sym} 1420 1120 0 1 {name=l625 lab=vdd}
T {eight in series, 40 to 130 nA leak that holds rsense high without ibias} 1490 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1280 0 0 {name=MPLEAK5 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1250 0 1 {name=l626 lab=leak4}
C {lab_pin.sym} 1380 1280 0 0 {name=l627 lab=vss}
C {lab_pin.sym} 1420 1310 0 1 {name=l628 lab=leak5}
C {lab_pin.sym} 1420 1280 0 1 {name=l629 lab=vdd}
T {eight in series, 40 to 130 nA leak that holds rsense high without ibias} 1490 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1440 0 0 {name=MPLEAK6 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1410 0 1 {name=l630 lab=leak5}
C {lab_pin.sym} 1380 1440 0 0 {name=l631 lab=vss}
C {lab_pin.sym} 1420 1470 0 1 {name=l632 lab=leak6}
C {lab_pin.sym} 1420 1440 0 1 {name=l633 lab=vdd}
T {eight in series, 40 to 130 nA leak that holds rsense high without ibias} 1490 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MPLEAK7 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1570 0 1 {name=l634 lab=leak6}
C {lab_pin.sym} 1380 1600 0 0 {name=l635 lab=vss}
C {lab_pin.sym} 1420 1630 0 1 {name=l636 lab=leak7}
C {lab_pin.sym} 1420 1600 0 1 {name=l637 lab=vdd}
T {eight in series, 40 to 130 nA leak that holds rsense high without ibias} 1490 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1760 0 0 {name=MPLEAK8 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1730 0 1 {name=l638 lab=leak7}
C {lab_pin.sym} 1380 1760 0 0 {name=l639 lab=vss}
C {lab_pin.sym} 1420 1790 0 1 {name=l640 lab=rsense}
C {lab_pin.sym} 1420 1760 0 1 {name=l641 lab=vdd}
T {eight in series, 40 to 130 nA leak that holds rsense high without ibias} 1490 1750 0 0 0.2 0.2 {}
T {Supply detector and power-good} 2100 -180 0 0 0.3 0.3 {}
T {The monitor current falls once MPMON runs out of headroom. The trip is taken from the
tightest headroom path of the amplifier (the buffer tail and the common-gate stages at ss and
-20 C), about 1.52 to 1.57 V at ss, 1.42 to 1.53 V at ff. It stays below 1.62 V at 85 C.} 2100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MPMON L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l201 lab=pb}
C {lab_pin.sym} 2120 30 0 1 {name=l202 lab=mon_s}
C {lab_pin.sym} 2120 0 0 1 {name=l203 lab=vdd}
T {1 uA monitor current, drops out of saturation at the trip} 2190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 160 0 0 {name=RMONH L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 130 0 1 {name=l204 lab=mon_s}
C {lab_pin.sym} 2100 190 0 1 {name=l205 lab=mon_h}
C {lab_pin.sym} 2080 160 0 0 {name=l206 lab=vss}
T {hysteresis share of the margin, shorted while the supply is good} 2190 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 320 0 0 {name=MPHYS L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 290 0 1 {name=l207 lab=mon_s}
C {lab_pin.sym} 2080 320 0 0 {name=l208 lab=vgood_b}
C {lab_pin.sym} 2120 350 0 1 {name=l209 lab=mon_h}
C {lab_pin.sym} 2120 320 0 1 {name=l210 lab=vdd}
T {shorts RMONH once the supply is good} 2190 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 480 0 0 {name=RMONF0 L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 450 0 1 {name=l290 lab=mon_h}
C {lab_pin.sym} 2100 510 0 1 {name=l291 lab=mon_f}
C {lab_pin.sym} 2080 480 0 0 {name=l292 lab=vss}
T {28 um, a small fixed margin, kept short because it follows the resistor corner} 2190 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 480 0 0 {name=MNDI L=4 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 450 0 1 {name=l293 lab=mon_f}
C {lab_pin.sym} 2380 480 0 0 {name=l294 lab=mon_f}
C {lab_pin.sym} 2420 510 0 1 {name=l295 lab=mon_z}
C {lab_pin.sym} 2420 480 0 1 {name=l296 lab=vss}
T {lvt diode in weak inversion, 8 fingers of 4/4 at 1 uA. Its Vgs falls with temperature as the thresholds of the lvt paths do, and it has no resistor corner.} 2490 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MNZ1 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 610 0 1 {name=l214 lab=mon_z}
C {lab_pin.sym} 2080 640 0 0 {name=l215 lab=mon_z}
C {lab_pin.sym} 2120 670 0 1 {name=l216 lab=mon_z1}
C {lab_pin.sym} 2120 640 0 1 {name=l217 lab=vss}
T {four in series, W 3 at 1 uA: low density, so with MNDI the trip tracks the lvt paths over temperature} 2190 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MNZ2 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 770 0 1 {name=l218 lab=mon_z1}
C {lab_pin.sym} 2080 800 0 0 {name=l219 lab=mon_z}
C {lab_pin.sym} 2120 830 0 1 {name=l220 lab=mon_z2}
C {lab_pin.sym} 2120 800 0 1 {name=l221 lab=vss}
T {four in series, W 3 at 1 uA: low density, so with MNDI the trip tracks the lvt paths over temperature} 2190 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MNZ3 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 930 0 1 {name=l222 lab=mon_z2}
C {lab_pin.sym} 2080 960 0 0 {name=l223 lab=mon_z}
C {lab_pin.sym} 2120 990 0 1 {name=l224 lab=mon_z3}
C {lab_pin.sym} 2120 960 0 1 {name=l225 lab=vss}
T {four in series, W 3 at 1 uA: low density, so with MNDI the trip tracks the lvt paths over temperature} 2190 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1120 0 0 {name=MNZ4 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1090 0 1 {name=l226 lab=mon_z3}
C {lab_pin.sym} 2080 1120 0 0 {name=l227 lab=mon_z}
C {lab_pin.sym} 2120 1150 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 2120 1120 0 1 {name=l229 lab=vss}
T {four in series, W 3 at 1 uA: low density, so with MNDI the trip tracks the lvt paths over temperature} 2190 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1280 0 0 {name=MNC1 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1250 0 1 {name=l230 lab=cmp}
C {lab_pin.sym} 2080 1280 0 0 {name=l231 lab=mon_z}
C {lab_pin.sym} 2120 1310 0 1 {name=l232 lab=mon_c1}
C {lab_pin.sym} 2120 1280 0 1 {name=l233 lab=vss}
T {copy of the monitor current into the comparator, sized as MNZ} 2190 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1440 0 0 {name=MNC2 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1410 0 1 {name=l234 lab=mon_c1}
C {lab_pin.sym} 2080 1440 0 0 {name=l235 lab=mon_z}
C {lab_pin.sym} 2120 1470 0 1 {name=l236 lab=mon_c2}
C {lab_pin.sym} 2120 1440 0 1 {name=l237 lab=vss}
T {copy of the monitor current into the comparator, sized as MNZ} 2190 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MNC3 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1570 0 1 {name=l238 lab=mon_c2}
C {lab_pin.sym} 2080 1600 0 0 {name=l239 lab=mon_z}
C {lab_pin.sym} 2120 1630 0 1 {name=l240 lab=mon_c3}
C {lab_pin.sym} 2120 1600 0 1 {name=l241 lab=vss}
T {copy of the monitor current into the comparator, sized as MNZ} 2190 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1760 0 0 {name=MNC4 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1730 0 1 {name=l242 lab=mon_c3}
C {lab_pin.sym} 2080 1760 0 0 {name=l243 lab=mon_z}
C {lab_pin.sym} 2120 1790 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 2120 1760 0 1 {name=l245 lab=vss}
T {copy of the monitor current into the comparator, sized as MNZ} 2190 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1920 0 0 {name=MPCEN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1890 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 2080 1920 0 0 {name=l247 lab=en}
C {lab_pin.sym} 2120 1950 0 1 {name=l248 lab=cmp}
C {lab_pin.sym} 2120 1920 0 1 {name=l249 lab=vdd}
T {holds cmp high while disabled} 2190 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2080 0 0 {name=MPGAIN L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2050 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 2080 2080 0 0 {name=l251 lab=cmp}
C {lab_pin.sym} 2120 2110 0 1 {name=l252 lab=vgood}
C {lab_pin.sym} 2120 2080 0 1 {name=l253 lab=vdd}
T {gain stage, trips close to vdd, far above the low level of cmp} 2190 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 2240 0 0 {name=MNLOAD L=8 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2210 0 1 {name=l254 lab=vgood}
C {lab_pin.sym} 2080 2240 0 0 {name=l255 lab=ng}
C {lab_pin.sym} 2120 2270 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 2120 2240 0 1 {name=l257 lab=vss}
T {about 0.25 uA load of the gain stage} 2190 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2240 0 0 {name=MNGOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 2210 0 1 {name=l280 lab=vgood}
C {lab_pin.sym} 2380 2240 0 0 {name=l281 lab=enb}
C {lab_pin.sym} 2420 2270 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 2420 2240 0 1 {name=l283 lab=vss}
T {holds vgood low while disabled} 2490 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2400 0 0 {name=MPINV L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2370 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 2080 2400 0 0 {name=l259 lab=vgood}
C {lab_pin.sym} 2120 2430 0 1 {name=l260 lab=vgood_b}
C {lab_pin.sym} 2120 2400 0 1 {name=l261 lab=vdd}
T {inverter, high while the supply is low} 2190 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2560 0 0 {name=MNINV L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2530 0 1 {name=l262 lab=vgood_b}
C {lab_pin.sym} 2080 2560 0 0 {name=l263 lab=vgood}
C {lab_pin.sym} 2120 2590 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 2120 2560 0 1 {name=l265 lab=vss}
T {inverter, high while the supply is low} 2190 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2720 0 0 {name=MNORP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2690 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2080 2720 0 0 {name=l86 lab=vgood_b}
C {lab_pin.sym} 2120 2750 0 1 {name=l87 lab=nor_m}
C {lab_pin.sym} 2120 2720 0 1 {name=l88 lab=vdd}
T {nor of the two fault flags} 2190 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2880 0 0 {name=MNORP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2850 0 1 {name=l89 lab=nor_m}
C {lab_pin.sym} 2080 2880 0 0 {name=l90 lab=rsense}
C {lab_pin.sym} 2120 2910 0 1 {name=l91 lab=pg}
C {lab_pin.sym} 2120 2880 0 1 {name=l92 lab=vdd}
T {nor of the two fault flags} 2190 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3040 0 0 {name=MNORN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 3010 0 1 {name=l93 lab=pg}
C {lab_pin.sym} 2080 3040 0 0 {name=l94 lab=vgood_b}
C {lab_pin.sym} 2120 3070 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 3040 0 1 {name=l96 lab=vss}
T {nor of the two fault flags} 2190 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3200 0 0 {name=MNORN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 3170 0 1 {name=l97 lab=pg}
C {lab_pin.sym} 2080 3200 0 0 {name=l98 lab=rsense}
C {lab_pin.sym} 2120 3230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2120 3200 0 1 {name=l100 lab=vss}
T {nor of the two fault flags} 2190 3190 0 0 0.2 0.2 {}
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
C {capa.sym} 3500 640 0 0 {name=CWCMP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 610 0 1 {name=l137 lab=cmp}
C {lab_pin.sym} 3500 670 0 1 {name=l138 lab=vss}
T {wire load estimate} 3560 630 0 0 0.2 0.2 {}
