v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -600 120 0 0 {name=p4 lab=inn}
C {opin.sym} -600 160 0 0 {name=p5 lab=sum_p}
C {opin.sym} -600 200 0 0 {name=p6 lab=sum_n}
C {ipin.sym} -600 240 0 0 {name=p7 lab=ib_buf}
T {Common-mode separation buffer} 0 -120 0 0 0.5 0.5 {}
T {Bias from ib_buf} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPREF L=4 W=40 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_buf}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib_buf}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {reference diode, one 8/4 finger per uA, area for Iq matching} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MPT L=4 W=120 nf=15 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ib_buf}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=K}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
T {tail 15 uA, pair 2 x 5 uA and MR1 5 uA} 90 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MPQ L=4 W=48 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=ib_buf}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=G}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {Iq, 6 uA through MNR, copied by MN1 and MN2} 90 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MPL L=4 W=96 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=ib_buf}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=D}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
T {12 uA for the level shifter, the gm of MLA at this current sets the kk pole} 90 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MPN L=4 W=40 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=ib_buf}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=nbc}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
T {5 uA into the nmos bias diode} 90 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPNC L=4 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=ib_buf}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=vb_ncas}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vdd}
T {2 uA into MNCB} 90 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MNB L=8 W=10 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=vss}
T {nmos bias diode, one 2/8 finger per uA, area for Iq matching} 790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=MNBC L=8 W=10 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 130 0 1 {name=l29 lab=nbc}
C {lab_pin.sym} 680 160 0 0 {name=l30 lab=nbc}
C {lab_pin.sym} 720 190 0 1 {name=l31 lab=nb}
C {lab_pin.sym} 720 160 0 1 {name=l32 lab=vss}
T {lifts the MPN drain near the MPREF drain, so the copy is exact} 790 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 320 0 0 {name=MNS L=8 W=22 nf=11 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 290 0 1 {name=l33 lab=B}
C {lab_pin.sym} 680 320 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 720 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 320 0 1 {name=l36 lab=vss}
T {takes MPQ plus the 5 uA of MR1} 790 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 480 0 0 {name=MNPC L=8 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 450 0 1 {name=l37 lab=vb_pcas}
C {lab_pin.sym} 680 480 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 720 510 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 480 0 1 {name=l40 lab=vss}
T {2 uA into MPCB} 790 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 640 0 0 {name=MPCB L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 610 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 680 640 0 0 {name=l42 lab=vb_pcas}
C {lab_pin.sym} 720 670 0 1 {name=l43 lab=vb_pcas}
C {lab_pin.sym} 720 640 0 1 {name=l44 lab=vdd}
T {low W/L keeps the mirror pmos saturated} 790 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=MNCB L=8 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 770 0 1 {name=l45 lab=vb_ncas}
C {lab_pin.sym} 680 800 0 0 {name=l46 lab=vb_ncas}
C {lab_pin.sym} 720 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l48 lab=vss}
T {long diode, cascode gate near 0.75 V} 790 790 0 0 0.2 0.2 {}
T {Pair, replica shift to G, CG stages, level shifter to kk} 1400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M1 L=2 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=K}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 1420 30 0 1 {name=l51 lab=pd}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=K}
T {40/2 in weak inversion at 5 uA keeps K low for the tail, well on K} 1490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=M2 L=2 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 130 0 1 {name=l53 lab=K}
C {lab_pin.sym} 1380 160 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 1420 190 0 1 {name=l55 lab=pd}
C {lab_pin.sym} 1420 160 0 1 {name=l56 lab=K}
T {matched to M1} 1490 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 320 0 0 {name=MNPD L=4 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 290 0 1 {name=l57 lab=pd}
C {lab_pin.sym} 1380 320 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1420 350 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 320 0 1 {name=l60 lab=vss}
T {holds the pair drains near B, so M1 and MR1 see one Vds} 1490 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 480 0 0 {name=MR1 L=2 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 450 0 1 {name=l61 lab=K}
C {lab_pin.sym} 1380 480 0 0 {name=l62 lab=B}
C {lab_pin.sym} 1420 510 0 1 {name=l63 lab=B}
C {lab_pin.sym} 1420 480 0 1 {name=l64 lab=K}
T {copy of M1 at its current density} 1490 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 640 0 0 {name=MNR L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 610 0 1 {name=l65 lab=G}
C {lab_pin.sym} 1380 640 0 0 {name=l66 lab=G}
C {lab_pin.sym} 1420 670 0 1 {name=l67 lab=B}
C {lab_pin.sym} 1420 640 0 1 {name=l68 lab=vss}
T {copy of MN1} 1490 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MN1 L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 770 0 1 {name=l69 lab=d1}
C {lab_pin.sym} 1380 800 0 0 {name=l70 lab=G}
C {lab_pin.sym} 1420 830 0 1 {name=l71 lab=inp}
C {lab_pin.sym} 1420 800 0 1 {name=l72 lab=vss}
T {gm/ID near 20 at 6 uA for the input pole} 1490 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 960 0 0 {name=MN2 L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 930 0 1 {name=l73 lab=d2}
C {lab_pin.sym} 1380 960 0 0 {name=l74 lab=G}
C {lab_pin.sym} 1420 990 0 1 {name=l75 lab=inn}
C {lab_pin.sym} 1420 960 0 1 {name=l76 lab=vss}
T {gm/ID near 20 at 6 uA for the input pole} 1490 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1120 0 0 {name=MLA L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1090 0 1 {name=l77 lab=D}
C {lab_pin.sym} 1380 1120 0 0 {name=l78 lab=K}
C {lab_pin.sym} 1420 1150 0 1 {name=l79 lab=kk}
C {lab_pin.sym} 1420 1120 0 1 {name=l80 lab=vss}
T {FVF follower, wide for a small Vgs, which lowers K} 1490 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1280 0 0 {name=MLB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1250 0 1 {name=l81 lab=kk}
C {lab_pin.sym} 1380 1280 0 0 {name=l82 lab=D}
C {lab_pin.sym} 1420 1310 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1420 1280 0 1 {name=l84 lab=vss}
T {FVF shunt, regular vt lifts D so MLA stays saturated} 1490 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1440 0 0 {name=RZ L=23 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1410 0 1 {name=l85 lab=D}
C {lab_pin.sym} 1400 1470 0 1 {name=l86 lab=dz}
C {lab_pin.sym} 1380 1440 0 0 {name=l87 lab=vss}
T {about 21 kOhm, keeps the pole of D with its parasitics above the local crossover} 1490 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=CZ model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 1 {name=l88 lab=dz}
C {lab_pin.sym} 1400 1630 0 1 {name=l89 lab=vss}
T {3 pF MIM, dominant pole of the local loop, zero with RZ near 2.5 MHz} 1490 1590 0 0 0.2 0.2 {}
T {Sinks and input capacitors} 2100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M3A L=8 W=9.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l90 lab=inp}
C {lab_pin.sym} 2080 0 0 0 {name=l91 lab=kk}
C {lab_pin.sym} 2120 30 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l93 lab=vss}
T {one of four 75 um2 units, sigma(dgm/gm) near 0.3 % at 16 uA} 2190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 160 0 0 {name=M3B L=8 W=9.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 130 0 1 {name=l94 lab=inp}
C {lab_pin.sym} 2080 160 0 0 {name=l95 lab=kk}
C {lab_pin.sym} 2120 190 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 2120 160 0 1 {name=l97 lab=vss}
T {one of four 75 um2 units, sigma(dgm/gm) near 0.3 % at 16 uA} 2190 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 320 0 0 {name=M3C L=8 W=9.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 290 0 1 {name=l98 lab=inp}
C {lab_pin.sym} 2080 320 0 0 {name=l99 lab=kk}
C {lab_pin.sym} 2120 350 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 2120 320 0 1 {name=l101 lab=vss}
T {one of four 75 um2 units, sigma(dgm/gm) near 0.3 % at 16 uA} 2190 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 480 0 0 {name=M3D L=8 W=9.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 450 0 1 {name=l102 lab=inp}
C {lab_pin.sym} 2080 480 0 0 {name=l103 lab=kk}
C {lab_pin.sym} 2120 510 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 2120 480 0 1 {name=l105 lab=vss}
T {one of four 75 um2 units, sigma(dgm/gm) near 0.3 % at 16 uA} 2190 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 640 0 0 {name=M4A L=8 W=9.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 610 0 1 {name=l106 lab=inn}
C {lab_pin.sym} 2080 640 0 0 {name=l107 lab=kk}
C {lab_pin.sym} 2120 670 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=l109 lab=vss}
T {one of four 75 um2 units, sigma(dgm/gm) near 0.3 % at 16 uA} 2190 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 800 0 0 {name=M4B L=8 W=9.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 770 0 1 {name=l110 lab=inn}
C {lab_pin.sym} 2080 800 0 0 {name=l111 lab=kk}
C {lab_pin.sym} 2120 830 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l113 lab=vss}
T {one of four 75 um2 units, sigma(dgm/gm) near 0.3 % at 16 uA} 2190 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 960 0 0 {name=M4C L=8 W=9.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 930 0 1 {name=l114 lab=inn}
C {lab_pin.sym} 2080 960 0 0 {name=l115 lab=kk}
C {lab_pin.sym} 2120 990 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 2120 960 0 1 {name=l117 lab=vss}
T {one of four 75 um2 units, sigma(dgm/gm) near 0.3 % at 16 uA} 2190 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1120 0 0 {name=M4D L=8 W=9.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1090 0 1 {name=l118 lab=inn}
C {lab_pin.sym} 2080 1120 0 0 {name=l119 lab=kk}
C {lab_pin.sym} 2120 1150 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 2120 1120 0 1 {name=l121 lab=vss}
T {one of four 75 um2 units, sigma(dgm/gm) near 0.3 % at 16 uA} 2190 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1280 0 0 {name=CINP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1250 0 1 {name=l122 lab=inp}
C {lab_pin.sym} 2100 1310 0 1 {name=l123 lab=vss}
T {0.29 pF floor on the input capacitance} 2190 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1440 0 0 {name=CINN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1410 0 1 {name=l124 lab=inn}
C {lab_pin.sym} 2100 1470 0 1 {name=l125 lab=vss}
T {0.29 pF floor on the input capacitance} 2190 1430 0 0 0.2 0.2 {}
T {Cascoded pmos mirrors, crossed to the sum nodes} 2800 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MP1A L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l127 lab=d1}
C {lab_pin.sym} 2820 30 0 1 {name=l128 lab=x1a}
C {lab_pin.sym} 2820 0 0 1 {name=l129 lab=vdd}
T {6 uA, low Vsg leaves MN1 its Vds} 2890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 160 0 0 {name=MP1AC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 130 0 1 {name=l130 lab=x1a}
C {lab_pin.sym} 2780 160 0 0 {name=l131 lab=vb_pcas}
C {lab_pin.sym} 2820 190 0 1 {name=l132 lab=d1}
C {lab_pin.sym} 2820 160 0 1 {name=l133 lab=vdd}
T {cascode} 2890 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 320 0 0 {name=MP1B L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 290 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2780 320 0 0 {name=l135 lab=d1}
C {lab_pin.sym} 2820 350 0 1 {name=l136 lab=x1b}
C {lab_pin.sym} 2820 320 0 1 {name=l137 lab=vdd}
T {6 uA, low Vsg leaves MN1 its Vds} 2890 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 480 0 0 {name=MP1BC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 450 0 1 {name=l138 lab=x1b}
C {lab_pin.sym} 2780 480 0 0 {name=l139 lab=vb_pcas}
C {lab_pin.sym} 2820 510 0 1 {name=l140 lab=sum_n}
C {lab_pin.sym} 2820 480 0 1 {name=l141 lab=vdd}
T {cascode} 2890 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 640 0 0 {name=MP1C L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 610 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 2780 640 0 0 {name=l143 lab=d1}
C {lab_pin.sym} 2820 670 0 1 {name=l144 lab=x1c}
C {lab_pin.sym} 2820 640 0 1 {name=l145 lab=vdd}
T {6 uA, low Vsg leaves MN1 its Vds} 2890 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 800 0 0 {name=MP1CC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 770 0 1 {name=l146 lab=x1c}
C {lab_pin.sym} 2780 800 0 0 {name=l147 lab=vb_pcas}
C {lab_pin.sym} 2820 830 0 1 {name=l148 lab=f1}
C {lab_pin.sym} 2820 800 0 1 {name=l149 lab=vdd}
T {cascode} 2890 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 0 0 0 {name=MP2A L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -30 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l151 lab=d2}
C {lab_pin.sym} 3520 30 0 1 {name=l152 lab=x2a}
C {lab_pin.sym} 3520 0 0 1 {name=l153 lab=vdd}
T {6 uA, low Vsg leaves MN1 its Vds} 3590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 160 0 0 {name=MP2AC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 130 0 1 {name=l154 lab=x2a}
C {lab_pin.sym} 3480 160 0 0 {name=l155 lab=vb_pcas}
C {lab_pin.sym} 3520 190 0 1 {name=l156 lab=d2}
C {lab_pin.sym} 3520 160 0 1 {name=l157 lab=vdd}
T {cascode} 3590 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 320 0 0 {name=MP2B L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 290 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 3480 320 0 0 {name=l159 lab=d2}
C {lab_pin.sym} 3520 350 0 1 {name=l160 lab=x2b}
C {lab_pin.sym} 3520 320 0 1 {name=l161 lab=vdd}
T {6 uA, low Vsg leaves MN1 its Vds} 3590 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 480 0 0 {name=MP2BC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 450 0 1 {name=l162 lab=x2b}
C {lab_pin.sym} 3480 480 0 0 {name=l163 lab=vb_pcas}
C {lab_pin.sym} 3520 510 0 1 {name=l164 lab=sum_p}
C {lab_pin.sym} 3520 480 0 1 {name=l165 lab=vdd}
T {cascode} 3590 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 640 0 0 {name=MP2C L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 610 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 3480 640 0 0 {name=l167 lab=d2}
C {lab_pin.sym} 3520 670 0 1 {name=l168 lab=x2c}
C {lab_pin.sym} 3520 640 0 1 {name=l169 lab=vdd}
T {6 uA, low Vsg leaves MN1 its Vds} 3590 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 800 0 0 {name=MP2CC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 770 0 1 {name=l170 lab=x2c}
C {lab_pin.sym} 3480 800 0 0 {name=l171 lab=vb_pcas}
C {lab_pin.sym} 3520 830 0 1 {name=l172 lab=f2}
C {lab_pin.sym} 3520 800 0 1 {name=l173 lab=vdd}
T {cascode} 3590 790 0 0 0.2 0.2 {}
T {Cascoded nmos folding mirrors} 4200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 0 0 0 {name=MF1AC L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -30 0 1 {name=l174 lab=f1}
C {lab_pin.sym} 4180 0 0 0 {name=l175 lab=vb_ncas}
C {lab_pin.sym} 4220 30 0 1 {name=l176 lab=z1a}
C {lab_pin.sym} 4220 0 0 1 {name=l177 lab=vss}
T {cascode} 4290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 160 0 0 {name=MF1A L=4 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 130 0 1 {name=l178 lab=z1a}
C {lab_pin.sym} 4180 160 0 0 {name=l179 lab=f1}
C {lab_pin.sym} 4220 190 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 4220 160 0 1 {name=l181 lab=vss}
T {6 uA, long for matching} 4290 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 320 0 0 {name=MF1BC L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 290 0 1 {name=l182 lab=sum_p}
C {lab_pin.sym} 4180 320 0 0 {name=l183 lab=vb_ncas}
C {lab_pin.sym} 4220 350 0 1 {name=l184 lab=z1b}
C {lab_pin.sym} 4220 320 0 1 {name=l185 lab=vss}
T {cascode} 4290 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 480 0 0 {name=MF1B L=4 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 450 0 1 {name=l186 lab=z1b}
C {lab_pin.sym} 4180 480 0 0 {name=l187 lab=f1}
C {lab_pin.sym} 4220 510 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 4220 480 0 1 {name=l189 lab=vss}
T {6 uA, long for matching} 4290 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 640 0 0 {name=MF2AC L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 610 0 1 {name=l190 lab=f2}
C {lab_pin.sym} 4180 640 0 0 {name=l191 lab=vb_ncas}
C {lab_pin.sym} 4220 670 0 1 {name=l192 lab=z2a}
C {lab_pin.sym} 4220 640 0 1 {name=l193 lab=vss}
T {cascode} 4290 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 800 0 0 {name=MF2A L=4 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 770 0 1 {name=l194 lab=z2a}
C {lab_pin.sym} 4180 800 0 0 {name=l195 lab=f2}
C {lab_pin.sym} 4220 830 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 4220 800 0 1 {name=l197 lab=vss}
T {6 uA, long for matching} 4290 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 960 0 0 {name=MF2BC L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 930 0 1 {name=l198 lab=sum_n}
C {lab_pin.sym} 4180 960 0 0 {name=l199 lab=vb_ncas}
C {lab_pin.sym} 4220 990 0 1 {name=l200 lab=z2b}
C {lab_pin.sym} 4220 960 0 1 {name=l201 lab=vss}
T {cascode} 4290 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 1120 0 0 {name=MF2B L=4 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1090 0 1 {name=l202 lab=z2b}
C {lab_pin.sym} 4180 1120 0 0 {name=l203 lab=f2}
C {lab_pin.sym} 4220 1150 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 4220 1120 0 1 {name=l205 lab=vss}
T {6 uA, long for matching} 4290 1110 0 0 0.2 0.2 {}
C {capa.sym} 4900 0 0 0 {name=CWINP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 -30 0 1 {name=l206 lab=inp}
C {lab_pin.sym} 4900 30 0 1 {name=l207 lab=vss}
T {wire load estimate} 4960 -10 0 0 0.2 0.2 {}
C {capa.sym} 4900 160 0 0 {name=CWINN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 130 0 1 {name=l208 lab=inn}
C {lab_pin.sym} 4900 190 0 1 {name=l209 lab=vss}
T {wire load estimate} 4960 150 0 0 0.2 0.2 {}
C {capa.sym} 4900 320 0 0 {name=CWK m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 290 0 1 {name=l210 lab=K}
C {lab_pin.sym} 4900 350 0 1 {name=l211 lab=vss}
T {wire load estimate} 4960 310 0 0 0.2 0.2 {}
C {capa.sym} 4900 480 0 0 {name=CWKK m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 450 0 1 {name=l212 lab=kk}
C {lab_pin.sym} 4900 510 0 1 {name=l213 lab=vss}
T {wire load estimate} 4960 470 0 0 0.2 0.2 {}
C {capa.sym} 4900 640 0 0 {name=CWG m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 610 0 1 {name=l214 lab=G}
C {lab_pin.sym} 4900 670 0 1 {name=l215 lab=vss}
T {wire load estimate} 4960 630 0 0 0.2 0.2 {}
C {capa.sym} 4900 800 0 0 {name=CWD1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 770 0 1 {name=l216 lab=d1}
C {lab_pin.sym} 4900 830 0 1 {name=l217 lab=vss}
T {wire load estimate} 4960 790 0 0 0.2 0.2 {}
C {capa.sym} 4900 960 0 0 {name=CWD2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 930 0 1 {name=l218 lab=d2}
C {lab_pin.sym} 4900 990 0 1 {name=l219 lab=vss}
T {wire load estimate} 4960 950 0 0 0.2 0.2 {}
C {capa.sym} 4900 1120 0 0 {name=CWF1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 1090 0 1 {name=l220 lab=f1}
C {lab_pin.sym} 4900 1150 0 1 {name=l221 lab=vss}
T {wire load estimate} 4960 1110 0 0 0.2 0.2 {}
C {capa.sym} 4900 1280 0 0 {name=CWF2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 1250 0 1 {name=l222 lab=f2}
C {lab_pin.sym} 4900 1310 0 1 {name=l223 lab=vss}
T {wire load estimate} 4960 1270 0 0 0.2 0.2 {}
C {capa.sym} 4900 1440 0 0 {name=CWIBBUF m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 1410 0 1 {name=l224 lab=ib_buf}
C {lab_pin.sym} 4900 1470 0 1 {name=l225 lab=vss}
T {wire load estimate} 4960 1430 0 0 0.2 0.2 {}
C {capa.sym} 4900 1600 0 0 {name=CWNB m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 1570 0 1 {name=l226 lab=nb}
C {lab_pin.sym} 4900 1630 0 1 {name=l227 lab=vss}
T {wire load estimate} 4960 1590 0 0 0.2 0.2 {}
C {capa.sym} 4900 1760 0 0 {name=CWVBPCAS m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4900 1730 0 1 {name=l228 lab=vb_pcas}
C {lab_pin.sym} 4900 1790 0 1 {name=l229 lab=vss}
T {wire load estimate} 4960 1750 0 0 0.2 0.2 {}
C {capa.sym} 5600 0 0 0 {name=CWVBNCAS m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5600 -30 0 1 {name=l230 lab=vb_ncas}
C {lab_pin.sym} 5600 30 0 1 {name=l231 lab=vss}
T {wire load estimate} 5660 -10 0 0 0.2 0.2 {}
C {capa.sym} 5600 160 0 0 {name=CWD m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5600 130 0 1 {name=l232 lab=D}
C {lab_pin.sym} 5600 190 0 1 {name=l233 lab=vss}
T {wire load estimate} 5660 150 0 0 0.2 0.2 {}
