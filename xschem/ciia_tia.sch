v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -200 220 -200 {lab=vdd}
N 220 -200 400 -200 {lab=vdd}
N 400 -200 940 -200 {lab=vdd}
N 940 -200 1240 -200 {lab=vdd}
N 1240 -200 2220 -200 {lab=vdd}
N 2220 -200 2400 -200 {lab=vdd}
N 2400 -200 2500 -200 {lab=vdd}
N -400 580 -180 580 {lab=vss}
N -180 580 310 580 {lab=vss}
N 310 580 520 580 {lab=vss}
N 520 580 640 580 {lab=vss}
N 640 580 940 580 {lab=vss}
N 940 580 1240 580 {lab=vss}
N 1240 580 2310 580 {lab=vss}
N 2310 580 2500 580 {lab=vss}
N -180 460 -160 460 {lab=vss}
N -160 460 -160 490 {lab=vss}
N -180 490 -160 490 {lab=vss}
N -180 490 -180 580 {lab=vss}
N -220 460 -220 540 {lab=itia}
N -400 460 -220 460 {lab=itia}
N -220 400 -220 460 {lab=itia}
N -220 400 -180 400 {lab=itia}
N -180 400 -180 430 {lab=itia}
N -220 540 270 540 {lab=itia}
N 270 540 480 540 {lab=itia}
N 480 540 600 540 {lab=itia}
N 600 540 900 540 {lab=itia}
N 900 540 1200 540 {lab=itia}
N 1200 540 2270 540 {lab=itia}
N 220 100 240 100 {lab=vss}
N 240 100 240 150 {lab=vss}
N 380 100 400 100 {lab=vss}
N 380 100 380 150 {lab=vss}
N 200 -100 220 -100 {lab=vdd}
N 200 -130 200 -100 {lab=vdd}
N 200 -130 220 -130 {lab=vdd}
N 220 -200 220 -130 {lab=vdd}
N 400 -100 420 -100 {lab=vdd}
N 420 -130 420 -100 {lab=vdd}
N 400 -130 420 -130 {lab=vdd}
N 400 -200 400 -130 {lab=vdd}
N 220 -70 220 -40 {lab=stage1_p}
N 220 -40 220 -20 {lab=stage1_p}
N 220 -20 220 70 {lab=stage1_p}
N 400 -70 400 20 {lab=stage1_n}
N 400 20 400 70 {lab=stage1_n}
N 260 -100 310 -100 {lab=cmfb}
N 310 -100 360 -100 {lab=cmfb}
N 310 460 330 460 {lab=vss}
N 330 460 330 490 {lab=vss}
N 310 490 330 490 {lab=vss}
N 310 490 310 580 {lab=vss}
N 270 460 270 540 {lab=itia}
N 220 130 220 190 {lab=tail}
N 220 190 310 190 {lab=tail}
N 310 190 400 190 {lab=tail}
N 400 130 400 190 {lab=tail}
N 310 190 310 370 {lab=tail}
N 310 370 310 430 {lab=tail}
N -400 100 -300 100 {lab=sum_p}
N -300 100 -250 100 {lab=sum_p}
N -250 100 180 100 {lab=sum_p}
N -400 250 -340 250 {lab=sum_n}
N -340 250 0 250 {lab=sum_n}
N 0 250 460 250 {lab=sum_n}
N 460 100 460 250 {lab=sum_n}
N 440 100 460 100 {lab=sum_n}
N -250 100 -250 130 {lab=sum_p}
N 0 250 0 280 {lab=sum_n}
N 120 -40 220 -40 {lab=stage1_p}
N 520 460 540 460 {lab=vss}
N 540 460 540 490 {lab=vss}
N 520 490 540 490 {lab=vss}
N 520 490 520 580 {lab=vss}
N 480 460 480 540 {lab=itia}
N 640 460 660 460 {lab=vss}
N 660 460 660 490 {lab=vss}
N 640 490 660 490 {lab=vss}
N 640 490 640 580 {lab=vss}
N 600 460 600 540 {lab=itia}
N 220 -20 300 -20 {lab=stage1_p}
N 300 -20 520 -20 {lab=stage1_p}
N 520 -20 700 -20 {lab=stage1_p}
N 700 -20 900 -20 {lab=stage1_p}
N 400 20 640 20 {lab=stage1_n}
N 640 20 1000 20 {lab=stage1_n}
N 1000 20 1100 20 {lab=stage1_n}
N 1100 20 1200 20 {lab=stage1_n}
N 520 -20 520 430 {lab=stage1_p}
N 640 20 640 430 {lab=stage1_n}
N 940 -100 960 -100 {lab=vdd}
N 960 -130 960 -100 {lab=vdd}
N 940 -130 960 -130 {lab=vdd}
N 940 -200 940 -130 {lab=vdd}
N 1240 -100 1260 -100 {lab=vdd}
N 1260 -130 1260 -100 {lab=vdd}
N 1240 -130 1260 -130 {lab=vdd}
N 1240 -200 1240 -130 {lab=vdd}
N 940 460 960 460 {lab=vss}
N 960 460 960 490 {lab=vss}
N 940 490 960 490 {lab=vss}
N 940 490 940 580 {lab=vss}
N 900 460 900 540 {lab=itia}
N 1240 460 1260 460 {lab=vss}
N 1260 460 1260 490 {lab=vss}
N 1240 490 1260 490 {lab=vss}
N 1240 490 1240 580 {lab=vss}
N 1200 460 1200 540 {lab=itia}
N 900 -100 900 -20 {lab=stage1_p}
N 1200 -100 1200 20 {lab=stage1_n}
N 940 -70 940 80 {lab=outp}
N 940 80 940 300 {lab=outp}
N 940 300 940 430 {lab=outp}
N 1240 -70 1240 160 {lab=outn}
N 1240 160 1240 240 {lab=outn}
N 1240 240 1240 400 {lab=outn}
N 1240 400 1240 430 {lab=outn}
N 700 -20 700 80 {lab=stage1_p}
N 700 80 730 80 {lab=stage1_p}
N 790 80 820 80 {lab=miller_p}
N 820 80 850 80 {lab=miller_p}
N 910 80 940 80 {lab=outp}
N 1000 20 1000 160 {lab=stage1_n}
N 1000 160 1030 160 {lab=stage1_n}
N 1090 160 1120 160 {lab=miller_n}
N 1120 160 1150 160 {lab=miller_n}
N 1210 160 1240 160 {lab=outn}
N 1100 20 1100 50 {lab=stage1_n}
N 940 300 1080 300 {lab=outp}
N 1080 300 1640 300 {lab=outp}
N 1640 300 1800 300 {lab=outp}
N 1800 300 1960 300 {lab=outp}
N 1960 300 2000 300 {lab=outp}
N 1240 240 1600 240 {lab=outn}
N 1240 400 1400 400 {lab=outn}
N 1400 400 1800 400 {lab=outn}
N 1800 400 1960 400 {lab=outn}
N 1960 400 2000 400 {lab=outn}
N 1080 300 1080 330 {lab=outp}
N 1400 400 1400 430 {lab=outn}
N -300 -480 -300 -340 {lab=sum_p}
N -300 -340 -300 100 {lab=sum_p}
N -300 -480 620 -480 {lab=sum_p}
N -300 -340 620 -340 {lab=sum_p}
N 680 -480 1600 -480 {lab=outn}
N 1600 -480 1600 -340 {lab=outn}
N 1600 -340 1600 240 {lab=outn}
N 680 -340 1600 -340 {lab=outn}
N -340 -760 -340 -620 {lab=sum_n}
N -340 -620 -340 250 {lab=sum_n}
N -340 -760 620 -760 {lab=sum_n}
N -340 -620 620 -620 {lab=sum_n}
N 680 -760 1640 -760 {lab=outp}
N 1640 -760 1640 -620 {lab=outp}
N 1640 -620 1640 300 {lab=outp}
N 680 -620 1640 -620 {lab=outp}
N 1800 270 1800 300 {lab=outp}
N 1960 270 1960 300 {lab=outp}
N 1800 180 1800 210 {lab=cm_sense}
N 1800 180 1960 180 {lab=cm_sense}
N 1960 180 2060 180 {lab=cm_sense}
N 1960 180 1960 210 {lab=cm_sense}
N 1800 400 1800 430 {lab=outn}
N 1960 400 1960 430 {lab=outn}
N 1800 490 1800 520 {lab=cm_sense}
N 1800 520 1960 520 {lab=cm_sense}
N 1960 520 2060 520 {lab=cm_sense}
N 1960 490 1960 520 {lab=cm_sense}
N 2060 100 2060 120 {lab=cm_sense}
N 2060 120 2060 180 {lab=cm_sense}
N 2060 180 2060 460 {lab=cm_sense}
N 2060 460 2060 520 {lab=cm_sense}
N 2060 120 2120 120 {lab=cm_sense}
N 2220 100 2240 100 {lab=vss}
N 2240 100 2240 150 {lab=vss}
N 2380 100 2400 100 {lab=vss}
N 2380 100 2380 150 {lab=vss}
N 2060 100 2180 100 {lab=cm_sense}
N 2440 100 2560 100 {lab=vcm}
N 2310 460 2330 460 {lab=vss}
N 2330 460 2330 490 {lab=vss}
N 2310 490 2330 490 {lab=vss}
N 2310 490 2310 580 {lab=vss}
N 2270 460 2270 540 {lab=itia}
N 2220 130 2220 190 {lab=cmfb_tail}
N 2220 190 2310 190 {lab=cmfb_tail}
N 2310 190 2400 190 {lab=cmfb_tail}
N 2400 130 2400 190 {lab=cmfb_tail}
N 2310 190 2310 370 {lab=cmfb_tail}
N 2310 370 2310 430 {lab=cmfb_tail}
N 2220 -100 2240 -100 {lab=vdd}
N 2240 -130 2240 -100 {lab=vdd}
N 2220 -130 2240 -130 {lab=vdd}
N 2220 -200 2220 -130 {lab=vdd}
N 2380 -100 2400 -100 {lab=vdd}
N 2380 -130 2380 -100 {lab=vdd}
N 2380 -130 2400 -130 {lab=vdd}
N 2400 -200 2400 -130 {lab=vdd}
N 2220 -70 2220 10 {lab=cmfb}
N 2220 10 2220 40 {lab=cmfb}
N 2220 40 2220 70 {lab=cmfb}
N 2400 -70 2400 -40 {lab=cmfb_ref}
N 2400 -40 2400 10 {lab=cmfb_ref}
N 2400 10 2400 70 {lab=cmfb_ref}
N 2440 -100 2440 -40 {lab=cmfb_ref}
N 2400 -40 2440 -40 {lab=cmfb_ref}
N 2120 10 2220 10 {lab=cmfb}
N 2120 -100 2120 -50 {lab=cmfb_gate}
N 2120 -100 2130 -100 {lab=cmfb_gate}
N 2130 -100 2180 -100 {lab=cmfb_gate}
N 2220 40 2300 40 {lab=cmfb}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 580 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 100 0 0 {name=p3 lab=sum_p}
C {ipin.sym} -400 250 0 0 {name=p4 lab=sum_n}
C {opin.sym} 2000 300 0 0 {name=p5 lab=outp}
C {opin.sym} 2000 400 0 0 {name=p6 lab=outn}
C {ipin.sym} 2560 100 0 1 {name=p7 lab=vcm}
C {ipin.sym} -400 460 0 0 {name=p8 lab=itia}
C {sky130_fd_pr/nfet_01v8.sym} -200 460 0 0 {name=MREF L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 290 460 0 0 {name=MTAIL L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2290 460 0 0 {name=MCTAIL L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 500 460 0 0 {name=MBLEEDP L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 620 460 0 0 {name=MBLEEDN L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1P L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 100 0 1 {name=M1N L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 240 -100 0 1 {name=MLP L=0.5 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 380 -100 0 0 {name=MLN L=0.5 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 920 -100 0 0 {name=M2P L=0.5 W=28 nf=7 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -100 0 0 {name=M2N L=0.5 W=28 nf=7 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 920 460 0 0 {name=MSINKP L=2 W=28 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1220 460 0 0 {name=MSINKN L=2 W=28 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 80 3 0 {name=RZP L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 160 3 0 {name=RZN L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 80 3 0 {name=CCP model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 160 3 0 {name=CCN model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 650 -340 3 0 {name=RFP L=210.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 650 -620 3 0 {name=RFN L=210.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -480 3 0 {name=CFP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -760 3 0 {name=CFN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 240 2 0 {name=RSP L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 460 0 1 {name=RSN L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 240 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 460 2 1 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=ME1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 100 0 1 {name=ME2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MPE1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p69.sym} 2120 -20 2 0 {name=RG L=3.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -100 0 1 {name=MPE2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} -250 160 0 0 {name=Cw_sum_p m=1 value=20f}
C {capa.sym} 0 310 0 0 {name=Cw_sum_n m=1 value=20f}
C {capa.sym} 120 -10 0 0 {name=Cw_stage1_p m=1 value=10f}
C {capa.sym} 1100 80 0 0 {name=Cw_stage1_n m=1 value=10f}
C {capa.sym} 1080 360 0 0 {name=Cw_outp m=1 value=20f}
C {capa.sym} 1400 460 0 0 {name=Cw_outn m=1 value=20f}
C {capa.sym} 2300 70 0 0 {name=Cw_cmfb m=1 value=10f}
C {capa.sym} 2120 150 0 0 {name=Cw_cm_sense m=1 value=10f}
C {lab_pin.sym} 240 150 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 380 150 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 310 -100 0 1 {name=l3 lab=cmfb}
C {lab_pin.sym} -250 190 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 0 340 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 120 20 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 760 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1060 180 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1100 110 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1080 390 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1400 490 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 650 -320 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 650 -600 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1820 240 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1820 460 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2120 180 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 2240 150 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2380 150 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 2140 -20 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2300 40 0 1 {name=l20 lab=cmfb}
C {lab_pin.sym} 2300 100 0 1 {name=l21 lab=vss}
C {lab_wire.sym} 2060 460 0 0 {name=l22 sig_type=std_logic lab=cm_sense}
C {lab_wire.sym} 2130 -100 0 0 {name=l23 sig_type=std_logic lab=cmfb_gate}
C {lab_wire.sym} 2400 10 0 0 {name=l24 sig_type=std_logic lab=cmfb_ref}
C {lab_wire.sym} 2310 370 0 0 {name=l25 sig_type=std_logic lab=cmfb_tail}
C {lab_wire.sym} 1120 160 0 0 {name=l26 sig_type=std_logic lab=miller_n}
C {lab_wire.sym} 820 80 0 0 {name=l27 sig_type=std_logic lab=miller_p}
C {lab_wire.sym} 1000 20 0 0 {name=l28 sig_type=std_logic lab=stage1_n}
C {lab_wire.sym} 300 -20 0 0 {name=l29 sig_type=std_logic lab=stage1_p}
C {lab_wire.sym} 310 370 0 0 {name=l30 sig_type=std_logic lab=tail}
T {Fully differential transimpedance amplifier} -400 -1000 0 0 0.6 0.6 {}
T {MREF: 5 uA diode, L 2 for matching and output resistance} -380 640 0 0 0.2 0.2 {}
T {M1P, M1N: 16/0.5, 10 uA at gm/ID near 20 for gm and low noise} -160 40 0 0 0.2 0.2 {}
T {MLP, MLN: 12.5 uA load at low gm/ID to keep noise and CM loop gain down} 40 -170 0 0 0.2 0.2 {}
T {MTAIL: 4 units, 20 uA pair tail, Vdsat near 0.14 V for ss_cold headroom} 40 640 0 0 0.2 0.2 {}
T {MBLEEDP, MBLEEDN: half unit, 2.5 uA pulls stage 1 low} 460 670 0 0 0.2 0.2 {}
T {to escape the all-low state, matched on both sides} 460 695 0 0 0.2 0.2 {}
T {M2P, M2N: 35 uA at the load density, so stage 1 rests} 980 -170 0 0 0.2 0.2 {}
T {at the load Vsg, gm sets the output pole} 980 -145 0 0 0.2 0.2 {}
T {MSINKP, MSINKN: 7 units, 35 uA output sink,} 980 640 0 0 0.2 0.2 {}
T {Vdsat well below the 0.41 V low swing} 980 665 0 0 0.2 0.2 {}
T {RZP, RZN: 5 kOhm nulling resistor, zero near the output pole} 700 110 0 0 0.2 0.2 {}
T {CCP, CCN: 1.4 pF Miller cap, differential crossover near 9 MHz} 1000 200 0 0 0.2 0.2 {}
T {RFP, RFN: Rf 99.6 kOhm, Rt centred on the geometric mean of its res and temperature extremes} 400 -300 0 0 0.2 0.2 {}
T {CFP, CFN: Cf 0.45 pF, Rf Cf pole near 3.5 MHz, so a 10 pF sensor still leaves 1.35 MHz} 400 -830 0 0 0.2 0.2 {}
T {RSP, RSN: 250 kOhm CM sense, light load beside Rf} 1700 130 0 0 0.2 0.2 {}
T {CSP, CSN: 50 fF across the sense resistor} 1700 620 0 0 0.2 0.2 {}
T {cancels its pole with the gate load} 1700 645 0 0 0.2 0.2 {}
T {MCTAIL: 2 units, 10 uA tail of the CM error amplifier} 2100 640 0 0 0.2 0.2 {}
T {ME1, ME2: 4/1, 5 uA, narrow and long so the CM loop crosses near the DM loop} 2100 230 0 0 0.2 0.2 {}
T {ME2 is matched to ME1 and has only a gate on vcm} 2100 255 0 0 0.2 0.2 {}
T {MPE1, MPE2: 5 uA diodes at the load density, set cmfb at balance} 2100 -280 0 0 0.2 0.2 {}
T {and hold equal drain voltages in the pair} 2100 -255 0 0 0.2 0.2 {}
T {RG: 2 kOhm closes the diode off the cmfb net,} 1700 -380 0 0 0.2 0.2 {}
T {so only the loads have gates on cmfb} 1700 -355 0 0 0.2 0.2 {}
T {Cw: wire load estimates, 20 fF on the summing nodes and outputs, 10 fF elsewhere} -380 700 0 0 0.2 0.2 {}
