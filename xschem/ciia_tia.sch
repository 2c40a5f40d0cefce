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
N 1240 -200 2720 -200 {lab=vdd}
N 2720 -200 2900 -200 {lab=vdd}
N 2900 -200 3000 -200 {lab=vdd}
N -400 580 -180 580 {lab=vss}
N -180 580 310 580 {lab=vss}
N 310 580 520 580 {lab=vss}
N 520 580 640 580 {lab=vss}
N 640 580 940 580 {lab=vss}
N 940 580 1240 580 {lab=vss}
N 1240 580 2810 580 {lab=vss}
N 2810 580 3000 580 {lab=vss}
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
N 1200 540 2770 540 {lab=itia}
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
N 940 300 1080 300 {lab=outp}
N 1080 300 1640 300 {lab=outp}
N 1640 300 1700 300 {lab=outp}
N 1700 300 2300 300 {lab=outp}
N 2300 300 2460 300 {lab=outp}
N 2460 300 2500 300 {lab=outp}
N 1240 240 1600 240 {lab=outn}
N 1240 400 1700 400 {lab=outn}
N 1700 400 2300 400 {lab=outn}
N 2300 400 2460 400 {lab=outn}
N 2460 400 2500 400 {lab=outn}
N -300 -480 -300 -340 {lab=sum_p}
N -300 -340 -300 100 {lab=sum_p}
N -300 -480 620 -480 {lab=sum_p}
N 680 -480 1600 -480 {lab=outn}
N 1600 -480 1600 -340 {lab=outn}
N 1600 -340 1600 240 {lab=outn}
N -340 -760 -340 -620 {lab=sum_n}
N -340 -620 -340 250 {lab=sum_n}
N -340 -760 620 -760 {lab=sum_n}
N 680 -760 1640 -760 {lab=outp}
N 1640 -760 1640 -620 {lab=outp}
N 1640 -620 1640 300 {lab=outp}
N 2460 270 2460 300 {lab=outp}
N 2300 180 2460 180 {lab=cm_sense}
N 2460 180 2560 180 {lab=cm_sense}
N 2460 180 2460 210 {lab=cm_sense}
N 2460 400 2460 430 {lab=outn}
N 2300 520 2460 520 {lab=cm_sense}
N 2460 520 2560 520 {lab=cm_sense}
N 2460 490 2460 520 {lab=cm_sense}
N 2560 100 2560 120 {lab=cm_sense}
N 2560 120 2560 180 {lab=cm_sense}
N 2560 180 2560 460 {lab=cm_sense}
N 2560 460 2560 520 {lab=cm_sense}
N 2720 100 2740 100 {lab=vss}
N 2740 100 2740 150 {lab=vss}
N 2880 100 2900 100 {lab=vss}
N 2880 100 2880 150 {lab=vss}
N 2560 100 2680 100 {lab=cm_sense}
N 2940 100 3060 100 {lab=vcm}
N 2810 460 2830 460 {lab=vss}
N 2830 460 2830 490 {lab=vss}
N 2810 490 2830 490 {lab=vss}
N 2810 490 2810 580 {lab=vss}
N 2770 460 2770 540 {lab=itia}
N 2720 130 2720 190 {lab=cmfb_tail}
N 2720 190 2810 190 {lab=cmfb_tail}
N 2810 190 2900 190 {lab=cmfb_tail}
N 2900 130 2900 190 {lab=cmfb_tail}
N 2810 190 2810 370 {lab=cmfb_tail}
N 2810 370 2810 430 {lab=cmfb_tail}
N 2720 -100 2740 -100 {lab=vdd}
N 2740 -130 2740 -100 {lab=vdd}
N 2720 -130 2740 -130 {lab=vdd}
N 2720 -200 2720 -130 {lab=vdd}
N 2880 -100 2900 -100 {lab=vdd}
N 2880 -130 2880 -100 {lab=vdd}
N 2880 -130 2900 -130 {lab=vdd}
N 2900 -200 2900 -130 {lab=vdd}
N 2720 -70 2720 10 {lab=cmfb}
N 2720 10 2720 40 {lab=cmfb}
N 2720 40 2720 70 {lab=cmfb}
N 2900 -70 2900 -40 {lab=cmfb_ref}
N 2900 -40 2900 10 {lab=cmfb_ref}
N 2900 10 2900 70 {lab=cmfb_ref}
N 2940 -100 2940 -40 {lab=cmfb_ref}
N 2900 -40 2940 -40 {lab=cmfb_ref}
N 2620 10 2720 10 {lab=cmfb}
N 2720 40 2800 40 {lab=cmfb}
N 2620 -100 2620 -50 {lab=cmfb_gate}
N 2620 -100 2630 -100 {lab=cmfb_gate}
N 2630 -100 2680 -100 {lab=cmfb_gate}
N -300 -340 370 -340 {lab=sum_p}
N 430 -340 490 -340 {}
N 550 -340 610 -340 {}
N 670 -340 730 -340 {}
N 790 -340 850 -340 {}
N 910 -340 970 -340 {}
N 1030 -340 1600 -340 {lab=outn}
N -340 -620 370 -620 {lab=sum_n}
N 430 -620 490 -620 {}
N 550 -620 610 -620 {}
N 670 -620 730 -620 {}
N 790 -620 850 -620 {}
N 910 -620 970 -620 {}
N 1030 -620 1640 -620 {lab=outp}
N 1700 200 1700 200 {lab=outp}
N 1760 200 1790 200 {}
N 1850 200 1880 200 {}
N 1940 200 1970 200 {}
N 2030 200 2060 200 {}
N 2120 200 2150 200 {}
N 2210 200 2240 200 {}
N 2300 200 2300 200 {lab=cm_sense}
N 1700 200 1700 300 {lab=outp}
N 2300 180 2300 200 {lab=cm_sense}
N 1700 480 1700 480 {lab=outn}
N 1760 480 1790 480 {}
N 1850 480 1880 480 {}
N 1940 480 1970 480 {}
N 2030 480 2060 480 {}
N 2120 480 2150 480 {}
N 2210 480 2240 480 {}
N 2300 480 2300 480 {lab=cm_sense}
N 1700 400 1700 480 {lab=outn}
N 2300 480 2300 520 {lab=cm_sense}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 580 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 100 0 0 {name=p3 lab=sum_p}
C {ipin.sym} -400 250 0 0 {name=p4 lab=sum_n}
C {opin.sym} 2500 300 0 0 {name=p5 lab=outp}
C {opin.sym} 2500 400 0 0 {name=p6 lab=outn}
C {ipin.sym} 3060 100 0 1 {name=p7 lab=vcm}
C {ipin.sym} -400 460 0 0 {name=p8 lab=itia}
C {sky130_fd_pr/nfet_01v8.sym} -200 460 0 0 {name=MREF L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 290 460 0 0 {name=MTAIL L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2790 460 0 0 {name=MCTAIL L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1P[3:0] L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 100 0 1 {name=M1N[3:0] L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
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
C {sky130_fd_pr/pfet_01v8.sym} 920 -100 0 0 {name=M2P L=0.5 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -100 0 0 {name=M2N L=0.5 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 920 460 0 0 {name=MSINKP L=2 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1220 460 0 0 {name=MSINKN L=2 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 80 3 0 {name=RZP L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 160 3 0 {name=RZN L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 80 3 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 160 3 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -480 3 0 {name=CFP model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -760 3 0 {name=CFN model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 240 0 0 {name=CSP model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 460 2 1 {name=CSN model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 100 0 0 {name=ME1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 100 0 1 {name=ME2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -100 0 0 {name=MPE1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p69.sym} 2620 -20 2 0 {name=RG L=3.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -100 0 1 {name=MPE2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 150 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 380 150 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 310 -100 0 1 {name=l3 lab=cmfb}
C {lab_pin.sym} 760 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1060 180 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 2740 150 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2880 150 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 2640 -20 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2800 40 0 1 {name=l20 lab=cmfb}
C {lab_wire.sym} 2560 460 0 0 {name=l22 sig_type=std_logic lab=cm_sense}
C {lab_wire.sym} 2630 -100 0 0 {name=l23 sig_type=std_logic lab=cmfb_gate}
C {lab_wire.sym} 2900 10 0 0 {name=l24 sig_type=std_logic lab=cmfb_ref}
C {lab_wire.sym} 2810 370 0 0 {name=l25 sig_type=std_logic lab=cmfb_tail}
C {lab_wire.sym} 1120 160 0 0 {name=l26 sig_type=std_logic lab=miller_n}
C {lab_wire.sym} 820 80 0 0 {name=l27 sig_type=std_logic lab=miller_p}
C {lab_wire.sym} 1000 20 0 0 {name=l28 sig_type=std_logic lab=stage1_n}
C {lab_wire.sym} 300 -20 0 0 {name=l29 sig_type=std_logic lab=stage1_p}
C {lab_wire.sym} 310 370 0 0 {name=l30 sig_type=std_logic lab=tail}
T {Fully differential transimpedance amplifier} -400 -1000 0 0 0.6 0.6 {}
T {MREF: 5 uA diode, L 2 for matching and output resistance} -380 640 0 0 0.2 0.2 {}
T {M1P, M1N: four 4/0.5 units each, 10 uA at gm/ID near 20 for gm and low noise} -160 40 0 0 0.2 0.2 {}
T {MLP, MLN: 12.5 uA load at low gm/ID to keep noise and CM loop gain down} 40 -170 0 0 0.2 0.2 {}
T {MTAIL: 4 units, 20 uA pair tail, Vdsat near 0.14 V for ss_cold headroom} 40 640 0 0 0.2 0.2 {}
T {MBLEEDP, MBLEEDN: half unit, 2.5 uA pulls stage 1 low} 460 670 0 0 0.2 0.2 {}
T {to escape the all-low state, matched on both sides} 460 695 0 0 0.2 0.2 {}
T {M2P, M2N: 50 uA at the load density, so stage 1 rests} 980 -170 0 0 0.2 0.2 {}
T {at the load Vsg, gm keeps the output pole clear of the crossovers with 5 pF loads} 980 -145 0 0 0.2 0.2 {}
T {MSINKP, MSINKN: 10 units, 50 uA output sink for 5 pF loads,} 980 640 0 0 0.2 0.2 {}
T {Vdsat well below the 0.41 V low swing} 980 665 0 0 0.2 0.2 {}
T {RZP, RZN: 5 kOhm nulling resistor, zero near the output pole} 700 110 0 0 0.2 0.2 {}
T {CCP, CCN: 1.8 pF Miller cap, so both loops keep 55 deg with 5 pF loads} 1000 200 0 0 0.2 0.2 {}
T {CFP, CFN: Cf 0.42 pF, Rf Cf pole near 3.8 MHz, so a 10 pF sensor still leaves 1.35 MHz; down from 0.45 pF to win back what the stiffer loops cost} 400 -830 0 0 0.2 0.2 {}
T {CSP, CSN: 180 fF across the sense resistor, large against the drawn sense node} 2200 620 0 0 0.2 0.2 {}
T {cancels its pole with the gate load} 2200 645 0 0 0.2 0.2 {}
T {MCTAIL: 2 units, 10 uA tail of the CM error amplifier} 2600 640 0 0 0.2 0.2 {}
T {ME1, ME2: 4/1, 5 uA, narrow and long so the CM loop crosses near the DM loop} 2600 230 0 0 0.2 0.2 {}
T {ME2 is matched to ME1 and has only a gate on vcm} 2600 255 0 0 0.2 0.2 {}
T {MPE1, MPE2: 5 uA diodes at the load density, set cmfb at balance} 2600 -280 0 0 0.2 0.2 {}
T {and hold equal drain voltages in the pair} 2600 -255 0 0 0.2 0.2 {}
T {RG: 2 kOhm closes the diode off the cmfb net,} 2200 -380 0 0 0.2 0.2 {}
T {so only the loads have gates on cmfb} 2200 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -340 3 0 {name=RFP1 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -320 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 -340 3 0 {name=RFP2 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -320 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 -340 3 0 {name=RFP3 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -320 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 -340 3 0 {name=RFP4 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -320 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 -340 3 0 {name=RFP5 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -320 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 -340 3 0 {name=RFP6 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -320 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -620 3 0 {name=RFN1 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -600 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 -620 3 0 {name=RFN2 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -600 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 -620 3 0 {name=RFN3 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -600 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 -620 3 0 {name=RFN4 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -600 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 -620 3 0 {name=RFN5 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -600 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 -620 3 0 {name=RFN6 L=34.16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -600 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1730 200 3 0 {name=RSP1 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1730 220 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 200 3 0 {name=RSP2 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 220 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1910 200 3 0 {name=RSP3 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1910 220 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 200 3 0 {name=RSP4 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 220 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2090 200 3 0 {name=RSP5 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2090 220 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 200 3 0 {name=RSP6 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 220 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2270 200 3 0 {name=RSP7 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2270 220 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1730 480 3 0 {name=RSN1 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1730 500 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 480 3 0 {name=RSN2 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 500 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1910 480 3 0 {name=RSN3 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1910 500 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 480 3 0 {name=RSN4 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 500 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2090 480 3 0 {name=RSN5 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2090 500 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 480 3 0 {name=RSN6 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 500 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2270 480 3 0 {name=RSN7 L=34.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2270 500 0 1 {name=l126 lab=vss}
T {RFP1-6, RFN1-6: Rf 99.6 kOhm in six 34.16 um segments, interleaved in one row;} 400 -300 0 0 0.2 0.2 {}
T {Rt centred on the geometric mean of its res and temperature extremes} 400 -275 0 0 0.2 0.2 {}
T {segment length trimmed for the five extra heads} 400 -250 0 0 0.2 0.2 {}
T {Dummy segments at the row ends and dummy pair units are shorted to vss, so the sheet leaves them out} 400 -225 0 0 0.2 0.2 {}
T {RSP1-7, RSN1-7: 250 kOhm CM sense in seven 34.89 um segments,} 1700 100 0 0 0.2 0.2 {}
T {light load beside Rf} 1700 125 0 0 0.2 0.2 {}
