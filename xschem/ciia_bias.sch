v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -700 -400 -500 -400 {lab=vdd}
N -500 -400 800 -400 {lab=vdd}
N 800 -400 980 -400 {lab=vdd}
N 980 -400 1160 -400 {lab=vdd}
N 1160 -400 1340 -400 {lab=vdd}
N 1340 -400 1360 -400 {lab=vdd}
N 1360 -400 1520 -400 {lab=vdd}
N 1520 -400 1700 -400 {lab=vdd}
N 1700 -400 1820 -400 {lab=vdd}
N 1820 -400 2040 -400 {lab=vdd}
N 2040 -400 2180 -400 {lab=vdd}
N 2180 -400 2540 -400 {lab=vdd}
N 2540 -400 2740 -400 {lab=vdd}
N 2740 -400 3180 -400 {lab=vdd}
N 3180 -400 3200 -400 {lab=vdd}
N -700 700 -240 700 {lab=vss}
N -240 700 460 700 {lab=vss}
N 460 700 620 700 {lab=vss}
N 620 700 800 700 {lab=vss}
N 800 700 980 700 {lab=vss}
N 980 700 1300 700 {lab=vss}
N 1300 700 1520 700 {lab=vss}
N 1520 700 1680 700 {lab=vss}
N 1680 700 1700 700 {lab=vss}
N 1700 700 1820 700 {lab=vss}
N 1820 700 1840 700 {lab=vss}
N 1840 700 2180 700 {lab=vss}
N 2180 700 2360 700 {lab=vss}
N 2360 700 2540 700 {lab=vss}
N 2540 700 2740 700 {lab=vss}
N 2740 700 2920 700 {lab=vss}
N 2920 700 3140 700 {lab=vss}
N 3140 700 3180 700 {lab=vss}
N 3180 700 3200 700 {lab=vss}
N -500 -300 -480 -300 {lab=vdd}
N -480 -330 -480 -300 {lab=vdd}
N -500 -330 -480 -330 {lab=vdd}
N -500 -400 -500 -330 {lab=vdd}
N -500 -150 -480 -150 {lab=vss}
N -480 -150 -480 -120 {lab=vss}
N -500 -120 -480 -120 {lab=vss}
N -500 -120 -500 -100 {lab=vss}
N -540 -300 -540 -225 {lab=en}
N -540 -225 -540 -150 {lab=en}
N -700 -225 -540 -225 {lab=en}
N -500 -270 -500 -225 {lab=enb}
N -500 -225 -500 -180 {lab=enb}
N -500 -225 -440 -225 {lab=enb}
N -240 600 -220 600 {lab=vss}
N -220 600 -220 630 {lab=vss}
N -240 630 -220 630 {lab=vss}
N -240 630 -240 700 {lab=vss}
N -280 540 -280 600 {lab=ibias}
N -280 540 -240 540 {lab=ibias}
N -240 230 -240 540 {lab=ibias}
N -240 540 -240 570 {lab=ibias}
N -700 230 -240 230 {lab=ibias}
N -240 230 -80 230 {lab=ibias}
N -80 230 20 230 {lab=ibias}
N 20 230 200 230 {lab=ibias}
N -80 230 -80 260 {lab=ibias}
N 20 150 40 150 {lab=vss}
N 40 150 40 200 {lab=vss}
N 180 150 200 150 {lab=vdd}
N 180 150 180 200 {lab=vdd}
N 20 180 20 230 {lab=ibias}
N 200 180 200 230 {lab=ibias}
N 20 80 20 120 {lab=ng}
N 20 80 200 80 {lab=ng}
N 200 80 380 80 {lab=ng}
N 380 80 380 370 {lab=ng}
N 380 370 380 520 {lab=ng}
N 380 520 380 580 {lab=ng}
N 380 580 380 660 {lab=ng}
N 200 80 200 120 {lab=ng}
N 260 370 380 370 {lab=ng}
N 460 600 480 600 {lab=vss}
N 480 600 480 630 {lab=vss}
N 460 630 480 630 {lab=vss}
N 460 630 460 700 {lab=vss}
N 460 520 460 570 {lab=ng}
N 380 520 460 520 {lab=ng}
N 620 600 640 600 {lab=vss}
N 640 600 640 630 {lab=vss}
N 620 630 640 630 {lab=vss}
N 620 630 620 700 {lab=vss}
N 580 600 580 660 {lab=ng}
N 800 600 820 600 {lab=vss}
N 820 600 820 630 {lab=vss}
N 800 630 820 630 {lab=vss}
N 800 630 800 700 {lab=vss}
N 760 600 760 660 {lab=ng}
N 980 600 1000 600 {lab=vss}
N 1000 600 1000 630 {lab=vss}
N 980 630 1000 630 {lab=vss}
N 980 630 980 700 {lab=vss}
N 940 600 940 660 {lab=ng}
N 620 350 620 570 {lab=ib_buf}
N 800 350 800 570 {lab=idac}
N 380 660 580 660 {lab=ng}
N 580 660 760 660 {lab=ng}
N 760 660 940 660 {lab=ng}
N 940 660 1480 660 {lab=ng}
N 1480 660 2140 660 {lab=ng}
N 980 -300 1000 -300 {lab=vdd}
N 1000 -330 1000 -300 {lab=vdd}
N 980 -330 1000 -330 {lab=vdd}
N 980 -400 980 -330 {lab=vdd}
N 940 -360 940 -300 {lab=pb}
N 980 -270 980 -240 {lab=pb}
N 980 -240 980 100 {lab=pb}
N 980 100 980 460 {lab=pb}
N 980 460 980 570 {lab=pb}
N 940 -300 940 -240 {lab=pb}
N 940 -240 980 -240 {lab=pb}
N 800 -300 820 -300 {lab=vdd}
N 820 -330 820 -300 {lab=vdd}
N 800 -330 820 -330 {lab=vdd}
N 800 -400 800 -330 {lab=vdd}
N 800 -270 800 -240 {lab=pb}
N 800 -240 940 -240 {lab=pb}
N 1160 -300 1180 -300 {lab=vdd}
N 1180 -330 1180 -300 {lab=vdd}
N 1160 -330 1180 -330 {lab=vdd}
N 1160 -400 1160 -330 {lab=vdd}
N 1120 -360 1120 -300 {lab=pb}
N 1160 -270 1160 -100 {lab=itia}
N 940 -360 1120 -360 {lab=pb}
N 1120 -360 1480 -360 {lab=pb}
N 1480 -360 1660 -360 {lab=pb}
N 1660 -360 1780 -360 {lab=pb}
N 980 100 1100 100 {lab=pb}
N 1520 -300 1540 -300 {lab=vdd}
N 1540 -330 1540 -300 {lab=vdd}
N 1520 -330 1540 -330 {lab=vdd}
N 1520 -400 1520 -330 {lab=vdd}
N 1480 -360 1480 -300 {lab=pb}
N 1520 600 1540 600 {lab=vss}
N 1540 600 1540 630 {lab=vss}
N 1520 630 1540 630 {lab=vss}
N 1520 630 1520 700 {lab=vss}
N 1480 600 1480 660 {lab=ng}
N 1520 -270 1520 330 {lab=rsense}
N 1520 330 1520 450 {lab=rsense}
N 1520 450 1520 570 {lab=rsense}
N 1340 -270 1340 -260 {lab=leak1}
N 1340 -260 1340 -250 {lab=leak1}
N 1340 -190 1340 -180 {lab=leak2}
N 1340 -180 1340 -170 {lab=leak2}
N 1340 -110 1340 -100 {lab=leak3}
N 1340 -100 1340 -90 {lab=leak3}
N 1340 -30 1340 -20 {lab=leak4}
N 1340 -20 1340 -10 {lab=leak4}
N 1340 50 1340 60 {lab=leak5}
N 1340 60 1340 70 {lab=leak5}
N 1340 130 1340 140 {lab=leak6}
N 1340 140 1340 150 {lab=leak6}
N 1340 210 1340 220 {lab=leak7}
N 1340 220 1340 230 {lab=leak7}
N 1340 -400 1340 -330 {lab=vdd}
N 1300 -300 1300 -220 {lab=vss}
N 1300 -220 1300 -140 {lab=vss}
N 1300 -140 1300 -60 {lab=vss}
N 1300 -60 1300 20 {lab=vss}
N 1300 20 1300 100 {lab=vss}
N 1300 100 1300 180 {lab=vss}
N 1300 180 1300 260 {lab=vss}
N 1300 260 1300 700 {lab=vss}
N 1340 -300 1360 -300 {lab=vdd}
N 1340 -220 1360 -220 {lab=vdd}
N 1340 -140 1360 -140 {lab=vdd}
N 1340 -60 1360 -60 {lab=vdd}
N 1340 20 1360 20 {lab=vdd}
N 1340 100 1360 100 {lab=vdd}
N 1340 180 1360 180 {lab=vdd}
N 1340 260 1360 260 {lab=vdd}
N 1360 -400 1360 -300 {lab=vdd}
N 1360 -300 1360 -220 {lab=vdd}
N 1360 -220 1360 -140 {lab=vdd}
N 1360 -140 1360 -60 {lab=vdd}
N 1360 -60 1360 20 {lab=vdd}
N 1360 20 1360 100 {lab=vdd}
N 1360 100 1360 180 {lab=vdd}
N 1360 180 1360 260 {lab=vdd}
N 1340 290 1340 330 {lab=rsense}
N 1340 330 1520 330 {lab=rsense}
N 1700 -300 1720 -300 {lab=vdd}
N 1720 -330 1720 -300 {lab=vdd}
N 1700 -330 1720 -330 {lab=vdd}
N 1700 -400 1700 -330 {lab=vdd}
N 1660 -360 1660 -300 {lab=pb}
N 2000 -150 2020 -150 {lab=vdd}
N 2020 -150 2020 -100 {lab=vdd}
N 1700 -270 1700 -220 {lab=mon_s}
N 1700 -220 1700 -180 {lab=mon_s}
N 1700 -220 1760 -220 {lab=mon_s}
N 1760 -220 2000 -220 {lab=mon_s}
N 2000 -220 2000 -180 {lab=mon_s}
N 1700 -120 1700 -80 {lab=mon_h}
N 1700 -80 1700 -50 {lab=mon_h}
N 2000 -120 2000 -80 {lab=mon_h}
N 1700 -80 1970 -80 {lab=mon_h}
N 1970 -80 2000 -80 {lab=mon_h}
N 1700 10 1700 40 {lab=mon_f}
N 1700 40 1700 70 {lab=mon_f}
N 1740 40 1740 100 {lab=mon_f}
N 1700 40 1740 40 {lab=mon_f}
N 1700 130 1700 150 {lab=mon_z}
N 1700 150 1700 170 {lab=mon_z}
N 1740 150 1740 200 {lab=mon_z}
N 1740 200 1740 290 {lab=mon_z}
N 1740 290 1740 380 {lab=mon_z}
N 1740 380 1740 470 {lab=mon_z}
N 1700 150 1730 150 {lab=mon_z}
N 1730 150 1740 150 {lab=mon_z}
N 1740 200 1780 200 {lab=mon_z}
N 1740 290 1780 290 {lab=mon_z}
N 1700 230 1700 250 {lab=mon_z1}
N 1700 250 1700 260 {lab=mon_z1}
N 1820 230 1820 250 {lab=mon_c1}
N 1820 250 1820 260 {lab=mon_c1}
N 1740 380 1780 380 {lab=mon_z}
N 1700 320 1700 340 {lab=mon_z2}
N 1700 340 1700 350 {lab=mon_z2}
N 1820 320 1820 340 {lab=mon_c2}
N 1820 340 1820 350 {lab=mon_c2}
N 1740 470 1780 470 {lab=mon_z}
N 1700 410 1700 430 {lab=mon_z3}
N 1700 430 1700 440 {lab=mon_z3}
N 1820 410 1820 430 {lab=mon_c3}
N 1820 430 1820 440 {lab=mon_c3}
N 1700 500 1700 700 {lab=vss}
N 1820 500 1820 700 {lab=vss}
N 1680 100 1700 100 {lab=vss}
N 1680 200 1700 200 {lab=vss}
N 1680 290 1700 290 {lab=vss}
N 1680 380 1700 380 {lab=vss}
N 1680 470 1700 470 {lab=vss}
N 1680 100 1680 200 {lab=vss}
N 1680 200 1680 290 {lab=vss}
N 1680 290 1680 380 {lab=vss}
N 1680 380 1680 470 {lab=vss}
N 1680 470 1680 700 {lab=vss}
N 1820 200 1840 200 {lab=vss}
N 1820 290 1840 290 {lab=vss}
N 1820 380 1840 380 {lab=vss}
N 1820 470 1840 470 {lab=vss}
N 1840 200 1840 290 {lab=vss}
N 1840 290 1840 380 {lab=vss}
N 1840 380 1840 470 {lab=vss}
N 1840 470 1840 700 {lab=vss}
N 1820 -300 1840 -300 {lab=vdd}
N 1840 -330 1840 -300 {lab=vdd}
N 1820 -330 1840 -330 {lab=vdd}
N 1820 -400 1820 -330 {lab=vdd}
N 1780 -360 1780 -300 {lab=pb}
N 1820 -270 1820 -240 {lab=cmp}
N 1820 -240 1820 -20 {lab=cmp}
N 1820 -20 1820 40 {lab=cmp}
N 1820 40 1820 110 {lab=cmp}
N 1820 110 1820 170 {lab=cmp}
N 2040 -300 2060 -300 {lab=vdd}
N 2060 -330 2060 -300 {lab=vdd}
N 2040 -330 2060 -330 {lab=vdd}
N 2040 -400 2040 -330 {lab=vdd}
N 2040 -270 2040 -240 {lab=cmp}
N 1820 -240 2040 -240 {lab=cmp}
N 1820 40 1940 40 {lab=cmp}
N 2180 -300 2200 -300 {lab=vdd}
N 2200 -330 2200 -300 {lab=vdd}
N 2180 -330 2200 -330 {lab=vdd}
N 2180 -400 2180 -330 {lab=vdd}
N 1820 -20 2140 -20 {lab=cmp}
N 2140 -300 2140 -20 {lab=cmp}
N 2180 600 2200 600 {lab=vss}
N 2200 600 2200 630 {lab=vss}
N 2180 630 2200 630 {lab=vss}
N 2180 630 2180 700 {lab=vss}
N 2140 600 2140 660 {lab=ng}
N 2360 600 2380 600 {lab=vss}
N 2380 600 2380 630 {lab=vss}
N 2360 630 2380 630 {lab=vss}
N 2360 630 2360 700 {lab=vss}
N 2180 -270 2180 200 {lab=vgood}
N 2180 200 2180 460 {lab=vgood}
N 2180 460 2180 540 {lab=vgood}
N 2180 540 2180 570 {lab=vgood}
N 2360 540 2360 570 {lab=vgood}
N 2180 540 2360 540 {lab=vgood}
N 2540 -300 2560 -300 {lab=vdd}
N 2560 -330 2560 -300 {lab=vdd}
N 2540 -330 2560 -330 {lab=vdd}
N 2540 -400 2540 -330 {lab=vdd}
N 2540 600 2560 600 {lab=vss}
N 2560 600 2560 630 {lab=vss}
N 2540 630 2560 630 {lab=vss}
N 2540 630 2540 700 {lab=vss}
N 2500 -300 2500 200 {lab=vgood}
N 2500 200 2500 600 {lab=vgood}
N 2180 200 2500 200 {lab=vgood}
N 2540 -270 2540 100 {lab=vgood_b}
N 2540 100 2540 570 {lab=vgood_b}
N 2740 -300 2760 -300 {lab=vdd}
N 2760 -330 2760 -300 {lab=vdd}
N 2740 -330 2760 -330 {lab=vdd}
N 2740 -400 2740 -330 {lab=vdd}
N 2740 600 2760 600 {lab=vss}
N 2760 600 2760 630 {lab=vss}
N 2740 630 2760 630 {lab=vss}
N 2740 630 2740 700 {lab=vss}
N 2920 600 2940 600 {lab=vss}
N 2940 600 2940 630 {lab=vss}
N 2920 630 2940 630 {lab=vss}
N 2920 630 2920 700 {lab=vss}
N 2720 -180 2740 -180 {lab=vdd}
N 2720 -180 2720 -130 {lab=vdd}
N 2740 -270 2740 -240 {lab=nor_m}
N 2740 -240 2740 -210 {lab=nor_m}
N 2740 -150 2740 250 {lab=pg}
N 2740 250 2740 540 {lab=pg}
N 2740 540 2740 570 {lab=pg}
N 2920 540 2920 570 {lab=pg}
N 2740 540 2920 540 {lab=pg}
N 2700 -300 2700 100 {lab=vgood_b}
N 2700 100 2700 600 {lab=vgood_b}
N 2540 100 2590 100 {lab=vgood_b}
N 2590 100 2700 100 {lab=vgood_b}
N 2740 250 2980 250 {lab=pg}
N 3180 -300 3200 -300 {lab=vdd}
N 3200 -330 3200 -300 {lab=vdd}
N 3180 -330 3200 -330 {lab=vdd}
N 3180 -400 3180 -330 {lab=vdd}
N 3180 -270 3180 -250 {lab=vtop}
N 3180 -250 3180 -230 {lab=vtop}
N 3180 -170 3180 -150 {lab=vu1}
N 3180 -150 3180 -130 {lab=vu1}
N 3180 -70 3180 -50 {lab=vu2}
N 3180 -50 3180 -30 {lab=vu2}
N 3180 30 3180 50 {lab=vu3}
N 3180 50 3180 70 {lab=vu3}
N 3180 130 3180 150 {lab=vcm}
N 3180 150 3180 170 {lab=vcm}
N 3180 230 3180 250 {lab=vl1}
N 3180 250 3180 270 {lab=vl1}
N 3180 330 3180 350 {lab=vl2}
N 3180 350 3180 370 {lab=vl2}
N 3180 430 3180 450 {lab=vl3}
N 3180 450 3180 470 {lab=vl3}
N 3180 530 3180 700 {lab=vss}
N 3140 -200 3160 -200 {lab=vss}
N 3140 -100 3160 -100 {lab=vss}
N 3140 0 3160 0 {lab=vss}
N 3140 100 3160 100 {lab=vss}
N 3140 200 3160 200 {lab=vss}
N 3140 300 3160 300 {lab=vss}
N 3140 400 3160 400 {lab=vss}
N 3140 500 3160 500 {lab=vss}
N 3140 -200 3140 -100 {lab=vss}
N 3140 -100 3140 0 {lab=vss}
N 3140 0 3140 100 {lab=vss}
N 3140 100 3140 200 {lab=vss}
N 3140 200 3140 300 {lab=vss}
N 3140 300 3140 400 {lab=vss}
N 3140 400 3140 500 {lab=vss}
N 3140 500 3140 700 {lab=vss}
N 3180 150 3260 150 {lab=vcm}
N 3260 150 3320 150 {lab=vcm}
N 3260 150 3260 180 {lab=vcm}
C {iopin.sym} -700 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 700 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 230 0 0 {name=p3 lab=ibias}
C {ipin.sym} -700 -225 0 0 {name=p4 lab=en}
C {opin.sym} 2980 250 0 0 {name=p5 lab=pg}
C {opin.sym} 3320 150 0 0 {name=p6 lab=vcm}
C {opin.sym} 1160 -100 0 0 {name=p7 lab=itia}
C {iopin.sym} 800 350 0 0 {name=p8 lab=idac}
C {iopin.sym} 620 350 0 0 {name=p9 lab=ib_buf}
C {sky130_fd_pr/pfet_01v8.sym} -520 -300 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -520 -150 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MTGN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 220 150 2 0 {name=MTGP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=MOFFN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 780 -300 0 0 {name=MOFFP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 600 0 0 {name=MNREF L=4 W=5 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MNBUF L=4 W=5 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 600 0 0 {name=MNDAC L=4 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 600 0 0 {name=MNPB L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MNREFOK L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -300 0 0 {name=MPB L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -300 0 0 {name=MPTIA L=4 W=10 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=MPCMP L=4 W=1.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MPREFOK L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -300 0 0 {name=MPLEAK1 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -220 0 0 {name=MPLEAK2 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -140 0 0 {name=MPLEAK3 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -60 0 0 {name=MPLEAK4 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1320 20 0 0 {name=MPLEAK5 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1320 100 0 0 {name=MPLEAK6 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1320 180 0 0 {name=MPLEAK7 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1320 260 0 0 {name=MPLEAK8 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -300 0 0 {name=MPMON L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -150 0 0 {name=RMONH L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -150 0 0 {name=MPHYS L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -20 0 0 {name=RMONF0 L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 100 0 1 {name=MNDI L=4 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 200 0 1 {name=MNZ1 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 290 0 1 {name=MNZ2 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 380 0 1 {name=MNZ3 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 470 0 1 {name=MNZ4 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNC1 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 290 0 0 {name=MNC2 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 380 0 0 {name=MNC3 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 470 0 0 {name=MNC4 L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -300 0 0 {name=MPCEN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -300 0 0 {name=MPGAIN L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 600 0 0 {name=MNLOAD L=8 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=MNGOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -300 0 0 {name=MPINV L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2520 600 0 0 {name=MNINV L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -300 0 0 {name=MNORP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -180 0 1 {name=MNORP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2720 600 0 0 {name=MNORN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2900 600 0 0 {name=MNORN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -300 0 0 {name=MVCM L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 3180 -200 0 0 {name=RU0 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3180 -100 0 0 {name=RU1 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3180 0 0 0 {name=RU2 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3180 100 0 0 {name=RU3 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3180 200 0 0 {name=RL0 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3180 300 0 0 {name=RL1 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3180 400 0 0 {name=RL2 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3180 500 0 0 {name=RL3 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {capa.sym} 260 400 0 0 {name=CWNG m=1 value=20f}
C {capa.sym} 1100 130 0 0 {name=CWPB m=1 value=15f}
C {capa.sym} -80 290 0 0 {name=CWIBIAS m=1 value=20f}
C {capa.sym} 3260 210 0 0 {name=CWVCM m=1 value=10f}
C {capa.sym} 1940 70 0 0 {name=CWCMP m=1 value=5f}
C {lab_pin.sym} -500 -100 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -440 -225 0 1 {name=l2 lab=enb}
C {lab_pin.sym} -80 320 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 40 200 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=en}
C {lab_pin.sym} 240 150 0 1 {name=l7 lab=enb}
C {lab_pin.sym} 260 430 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 760 -300 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1100 160 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1520 450 0 1 {name=l12 lab=rsense}
C {lab_pin.sym} 1680 -150 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1680 -20 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 2020 -100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1960 -150 0 0 {name=l16 lab=vgood_b}
C {lab_pin.sym} 2000 -300 0 0 {name=l17 lab=en}
C {lab_pin.sym} 1940 100 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2320 600 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 2880 600 0 0 {name=l20 lab=rsense}
C {lab_pin.sym} 2720 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2780 -180 0 1 {name=l22 lab=rsense}
C {lab_pin.sym} 2590 100 0 1 {name=l23 lab=vgood_b}
C {lab_pin.sym} 3140 -300 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 3260 240 0 1 {name=l25 lab=vss}
C {lab_wire.sym} 1820 110 0 0 {name=l26 sig_type=std_logic lab=cmp}
C {lab_wire.sym} 1340 -260 0 0 {name=l27 sig_type=std_logic lab=leak1}
C {lab_wire.sym} 1340 -180 0 0 {name=l28 sig_type=std_logic lab=leak2}
C {lab_wire.sym} 1340 -100 0 0 {name=l29 sig_type=std_logic lab=leak3}
C {lab_wire.sym} 1340 -20 0 0 {name=l30 sig_type=std_logic lab=leak4}
C {lab_wire.sym} 1340 60 0 0 {name=l31 sig_type=std_logic lab=leak5}
C {lab_wire.sym} 1340 140 0 0 {name=l32 sig_type=std_logic lab=leak6}
C {lab_wire.sym} 1340 220 0 0 {name=l33 sig_type=std_logic lab=leak7}
C {lab_wire.sym} 1820 250 0 0 {name=l34 sig_type=std_logic lab=mon_c1}
C {lab_wire.sym} 1820 340 0 0 {name=l35 sig_type=std_logic lab=mon_c2}
C {lab_wire.sym} 1820 430 0 0 {name=l36 sig_type=std_logic lab=mon_c3}
C {lab_wire.sym} 1740 40 0 0 {name=l37 sig_type=std_logic lab=mon_f}
C {lab_wire.sym} 1970 -80 0 0 {name=l38 sig_type=std_logic lab=mon_h}
C {lab_wire.sym} 1760 -220 0 0 {name=l39 sig_type=std_logic lab=mon_s}
C {lab_wire.sym} 1730 150 0 0 {name=l40 sig_type=std_logic lab=mon_z}
C {lab_wire.sym} 1700 250 0 0 {name=l41 sig_type=std_logic lab=mon_z1}
C {lab_wire.sym} 1700 340 0 0 {name=l42 sig_type=std_logic lab=mon_z2}
C {lab_wire.sym} 1700 430 0 0 {name=l43 sig_type=std_logic lab=mon_z3}
C {lab_wire.sym} 380 580 0 0 {name=l44 sig_type=std_logic lab=ng}
C {lab_wire.sym} 2740 -240 0 0 {name=l45 sig_type=std_logic lab=nor_m}
C {lab_wire.sym} 980 460 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_wire.sym} 2180 460 0 0 {name=l47 sig_type=std_logic lab=vgood}
C {lab_wire.sym} 3180 250 0 0 {name=l48 sig_type=std_logic lab=vl1}
C {lab_wire.sym} 3180 350 0 0 {name=l49 sig_type=std_logic lab=vl2}
C {lab_wire.sym} 3180 450 0 0 {name=l50 sig_type=std_logic lab=vl3}
C {lab_wire.sym} 3180 -250 0 0 {name=l51 sig_type=std_logic lab=vtop}
C {lab_wire.sym} 3180 -150 0 0 {name=l52 sig_type=std_logic lab=vu1}
C {lab_wire.sym} 3180 -50 0 0 {name=l53 sig_type=std_logic lab=vu2}
C {lab_wire.sym} 3180 50 0 0 {name=l54 sig_type=std_logic lab=vu3}
T {Bias, enable and power-good} -700 -700 0 0 0.6 0.6 {}
T {Enable and power-down switches} -700 -540 0 0 0.3 0.3 {}
T {MENP, MENN: enable inverter} -700 -40 0 0 0.2 0.2 {}
T {Reference and nmos outputs} -700 800 0 0 0.3 0.3 {}
T {MNREF: reference diode, 5 uA, one 1 um finger per uA} -700 850 0 0 0.2 0.2 {}
T {MTGN, MTGP: pass the reference gate while enabled} -40 20 0 0 0.2 0.2 {}
T {CW: wire load estimates} -700 900 0 0 0.2 0.2 {}
T {MOFFN: pulls the nmos mirror gates to vss when disabled} 20 760 0 0 0.2 0.2 {}
T {MNBUF: 5 uA sunk from the buffer reference} 440 800 0 0 0.2 0.2 {}
T {MNDAC: 2 uA sunk from the DAC diode} 440 825 0 0 0.2 0.2 {}
T {MNPB: 1 uA into the pmos diode} 440 850 0 0 0.2 0.2 {}
T {Pmos outputs} 600 -620 0 0 0.3 0.3 {}
T {MPB: pmos diode, 1 uA, long for the itia copy} 600 -570 0 0 0.2 0.2 {}
T {MPTIA: 5 uA into the TIA diode, five 2/4 fingers} 600 -545 0 0 0.2 0.2 {}
T {MOFFP: pulls the pmos mirror gates to vdd when disabled} 600 -520 0 0 0.2 0.2 {}
T {MPLEAK1 to MPLEAK8: eight in series, 40 to 130 nA} 1020 900 0 0 0.2 0.2 {}
T {leak that holds rsense high without ibias} 1020 925 0 0 0.2 0.2 {}
T {MNREFOK: 1 uA against 0.5 uA of MPREFOK and the leak} 1020 850 0 0 0.2 0.2 {}
T {MPREFOK: 0.5 uA, half of MNREFOK from the same reference, so the ratio holds at every corner} 600 -495 0 0 0.2 0.2 {}
T {Supply detector and power-good} 1660 -700 0 0 0.3 0.3 {}
T {The monitor current falls once MPMON runs out of headroom. The trip is taken from the} 1660 -650 0 0 0.2 0.2 {}
T {tightest headroom path of the amplifier (the buffer tail and the common-gate stages at ss and} 1660 -625 0 0 0.2 0.2 {}
T {-20 C), about 1.52 to 1.57 V at ss, 1.42 to 1.53 V at ff. It stays below 1.62 V at 85 C.} 1660 -600 0 0 0.2 0.2 {}
T {MPMON: 1 uA monitor current, drops out of saturation at the trip} 1660 -550 0 0 0.2 0.2 {}
T {RMONH: hysteresis share of the margin, shorted while the supply is good} 1660 -525 0 0 0.2 0.2 {}
T {MPHYS: shorts RMONH once the supply is good} 1660 -500 0 0 0.2 0.2 {}
T {RMONF0: 28 um, a small fixed margin, kept short because it follows the resistor corner} 1660 -475 0 0 0.2 0.2 {}
T {MNDI: lvt diode in weak inversion, 8 fingers of 4/4 at 1 uA. Its Vgs falls with temperature} 1660 760 0 0 0.2 0.2 {}
T {as the thresholds of the lvt paths do, and it has no resistor corner.} 1660 785 0 0 0.2 0.2 {}
T {MNZ1 to MNZ4: four in series, W 3 at 1 uA, low density, so with MNDI} 1660 810 0 0 0.2 0.2 {}
T {the trip tracks the lvt paths over temperature} 1660 835 0 0 0.2 0.2 {}
T {MNC1 to MNC4: copy of the monitor current into the comparator, sized as MNZ} 1660 860 0 0 0.2 0.2 {}
T {MPCMP: 0.7 uA threshold, 70 % of the monitor current} 1660 -450 0 0 0.2 0.2 {}
T {MPCEN: holds cmp high while disabled} 1660 -425 0 0 0.2 0.2 {}
T {MPGAIN: gain stage, trips close to vdd, far above the low level of cmp} 2020 885 0 0 0.2 0.2 {}
T {MNLOAD: about 0.25 uA load of the gain stage} 2020 910 0 0 0.2 0.2 {}
T {MNGOFF: holds vgood low while disabled} 2020 935 0 0 0.2 0.2 {}
T {MPINV, MNINV: inverter, high while the supply is low} 2020 960 0 0 0.2 0.2 {}
T {MNORP1, MNORP2, MNORN1, MNORN2: nor of the two fault flags} 2500 985 0 0 0.2 0.2 {}
T {Output common-mode divider} 3240 -520 0 0 0.3 0.3 {}
T {MVCM: disconnects the divider when disabled} 3240 -470 0 0 0.2 0.2 {}
T {RU0 to RU3: upper half, about 1 uA} 3240 -445 0 0 0.2 0.2 {}
T {RL0 to RL3: lower half, matched to the upper} 3240 -420 0 0 0.2 0.2 {}
