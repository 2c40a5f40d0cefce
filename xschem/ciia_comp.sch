v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 80 -80 80 {lab=vss}
N -80 80 -80 130 {lab=vss}
N 80 80 100 80 {lab=vss}
N 80 80 80 130 {lab=vss}
N -640 80 -300 80 {lab=inp}
N -160 80 -140 80 {lab=inp}
N -640 170 160 170 {lab=inn}
N 160 80 160 170 {lab=inn}
N 140 80 160 80 {lab=inn}
N 0 240 20 240 {lab=vss}
N 20 240 20 270 {lab=vss}
N 0 270 20 270 {lab=vss}
N 0 270 0 400 {lab=vss}
N -100 110 -100 140 {lab=tail}
N -100 140 0 140 {lab=tail}
N 0 140 40 140 {lab=tail}
N 40 140 50 140 {lab=tail}
N 40 140 40 210 {lab=tail}
N 40 240 20 240 {lab=vss}
N 40 270 20 270 {lab=vss}
N 50 140 100 140 {lab=tail}
N 100 110 100 140 {lab=tail}
N 0 140 0 210 {lab=tail}
N -120 -200 -100 -200 {lab=vdd}
N -120 -230 -120 -200 {lab=vdd}
N -120 -230 -100 -230 {lab=vdd}
N -100 -300 -100 -230 {lab=vdd}
N 100 -200 120 -200 {lab=vdd}
N 120 -230 120 -200 {lab=vdd}
N 100 -230 120 -230 {lab=vdd}
N 100 -300 100 -230 {lab=vdd}
N -120 -60 -100 -60 {lab=vss}
N -120 -60 -120 -10 {lab=vss}
N -100 -170 -100 -110 {lab=outa}
N -100 -110 -100 -90 {lab=outa}
N -100 -30 -100 10 {lab=xp}
N -100 10 -100 50 {lab=xp}
N 100 -60 120 -60 {lab=vss}
N 120 -60 120 -10 {lab=vss}
N 100 -170 100 -130 {lab=outb}
N 100 -130 100 -90 {lab=outb}
N 100 -30 100 0 {lab=xn}
N 100 0 100 10 {lab=xn}
N 100 10 100 50 {lab=xn}
N -60 -200 -60 -130 {lab=outb}
N -60 -130 -60 -60 {lab=outb}
N 60 -200 60 -110 {lab=outa}
N 60 -110 60 -60 {lab=outa}
N -60 -130 100 -130 {lab=outb}
N -100 -110 60 -110 {lab=outa}
N -260 -200 -240 -200 {lab=vdd}
N -240 -230 -240 -200 {lab=vdd}
N -260 -230 -240 -230 {lab=vdd}
N -260 -300 -260 -230 {lab=vdd}
N 240 -200 260 -200 {lab=vdd}
N 240 -230 240 -200 {lab=vdd}
N 240 -230 260 -230 {lab=vdd}
N 260 -300 260 -230 {lab=vdd}
N -380 -60 -360 -60 {lab=vdd}
N -360 -90 -360 -60 {lab=vdd}
N -380 -90 -360 -90 {lab=vdd}
N -380 -300 -380 -90 {lab=vdd}
N 360 -60 380 -60 {lab=vdd}
N 360 -90 360 -60 {lab=vdd}
N 360 -90 380 -90 {lab=vdd}
N 380 -300 380 -90 {lab=vdd}
N -260 -170 -100 -170 {lab=outa}
N 100 -170 260 -170 {lab=outb}
N -380 -30 -380 10 {lab=xp}
N -380 10 -260 10 {lab=xp}
N -260 10 -170 10 {lab=xp}
N -260 10 -260 50 {lab=xp}
N -260 110 -260 140 {lab=tail}
N -260 140 -100 140 {lab=tail}
N -260 80 -240 80 {lab=vss}
N -240 80 -240 130 {lab=vss}
N -170 10 -100 10 {lab=xp}
N 380 -30 380 10 {lab=xn}
N 100 10 260 10 {lab=xn}
N 260 10 380 10 {lab=xn}
N 260 10 260 50 {lab=xn}
N 260 110 260 140 {lab=tail}
N 100 140 260 140 {lab=tail}
N 260 80 240 80 {lab=vss}
N 240 80 240 130 {lab=vss}
N 300 80 320 80 {lab=inn}
N 320 80 320 170 {lab=inn}
N 160 170 320 170 {lab=inn}
N -480 -200 -300 -200 {lab=clk}
N -480 -200 -480 -60 {lab=clk}
N -480 -60 -480 240 {lab=clk}
N -480 240 -480 330 {lab=clk}
N -480 330 80 330 {lab=clk}
N 80 330 480 330 {lab=clk}
N 80 240 80 330 {lab=clk}
N 480 -200 480 -60 {lab=clk}
N 480 -60 480 330 {lab=clk}
N 300 -200 480 -200 {lab=clk}
N -480 -60 -420 -60 {lab=clk}
N 420 -60 480 -60 {lab=clk}
N -480 240 -40 240 {lab=clk}
N -640 330 -560 330 {lab=clk}
N -560 330 -480 330 {lab=clk}
N 60 -60 60 20 {lab=outa}
N 60 20 580 20 {lab=outa}
N 580 20 620 20 {lab=outa}
N 620 -150 620 -10 {lab=outa}
N 620 -10 620 20 {lab=outa}
N 620 -150 740 -150 {lab=outa}
N 260 -170 540 -170 {lab=outb}
N 540 -170 540 -40 {lab=outb}
N 540 -40 540 200 {lab=outb}
N 540 200 620 200 {lab=outb}
N 620 200 740 200 {lab=outb}
N -640 -300 -380 -300 {lab=vdd}
N -380 -300 -260 -300 {lab=vdd}
N -260 -300 -100 -300 {lab=vdd}
N -100 -300 100 -300 {lab=vdd}
N 100 -300 260 -300 {lab=vdd}
N 260 -300 380 -300 {lab=vdd}
N 380 -300 780 -300 {lab=vdd}
N 780 -300 930 -300 {lab=vdd}
N 930 -300 1080 -300 {lab=vdd}
N 1080 -300 1230 -300 {lab=vdd}
N 1230 -300 1320 -300 {lab=vdd}
N -640 400 -560 400 {lab=vss}
N -560 400 0 400 {lab=vss}
N 0 400 580 400 {lab=vss}
N 580 400 620 400 {lab=vss}
N 620 400 780 400 {lab=vss}
N 780 400 930 400 {lab=vss}
N 930 400 1230 400 {lab=vss}
N 720 0 780 0 {lab=vss}
N 780 0 930 0 {lab=vss}
N 930 0 1230 0 {lab=vss}
N 1230 0 1320 0 {lab=vss}
N 720 50 780 50 {lab=vdd}
N 780 50 930 50 {lab=vdd}
N 930 50 1080 50 {lab=vdd}
N 1080 50 1230 50 {lab=vdd}
N 1230 50 1320 50 {lab=vdd}
N 780 -240 800 -240 {lab=vdd}
N 800 -270 800 -240 {lab=vdd}
N 780 -270 800 -270 {lab=vdd}
N 780 -300 780 -270 {lab=vdd}
N 780 -70 800 -70 {lab=vss}
N 800 -70 800 -40 {lab=vss}
N 780 -40 800 -40 {lab=vss}
N 780 -40 780 0 {lab=vss}
N 740 -240 740 -150 {lab=outa}
N 740 -150 740 -70 {lab=outa}
N 780 -210 780 -150 {lab=outa_n}
N 780 -150 780 -100 {lab=outa_n}
N 930 -240 950 -240 {lab=vdd}
N 950 -270 950 -240 {lab=vdd}
N 930 -270 950 -270 {lab=vdd}
N 930 -300 930 -270 {lab=vdd}
N 930 -70 950 -70 {lab=vss}
N 950 -70 950 -40 {lab=vss}
N 930 -40 950 -40 {lab=vss}
N 930 -40 930 0 {lab=vss}
N 890 -240 890 -150 {lab=outa_n}
N 890 -150 890 -70 {lab=outa_n}
N 930 -210 930 -150 {lab=seta}
N 930 -150 930 -100 {lab=seta}
N 780 -150 870 -150 {lab=outa_n}
N 870 -150 890 -150 {lab=outa_n}
N 1080 -240 1100 -240 {lab=vdd}
N 1100 -270 1100 -240 {lab=vdd}
N 1080 -270 1100 -270 {lab=vdd}
N 1080 -300 1080 -270 {lab=vdd}
N 1230 -240 1250 -240 {lab=vdd}
N 1250 -270 1250 -240 {lab=vdd}
N 1230 -270 1250 -270 {lab=vdd}
N 1230 -300 1230 -270 {lab=vdd}
N 1230 -70 1250 -70 {lab=vss}
N 1250 -70 1250 -40 {lab=vss}
N 1230 -40 1250 -40 {lab=vss}
N 1230 -40 1230 0 {lab=vss}
N 1230 -150 1250 -150 {lab=vss}
N 1250 -150 1250 -100 {lab=vss}
N 1080 -210 1230 -210 {lab=q}
N 1230 -210 1230 -180 {lab=q}
N 1230 -120 1230 -110 {lab=na}
N 1230 -110 1230 -100 {lab=na}
N 1190 -240 1190 -150 {lab=qb}
N 1040 -240 1040 -150 {lab=seta}
N 1040 -150 1040 -100 {lab=seta}
N 1040 -100 1040 -70 {lab=seta}
N 1040 -70 1190 -70 {lab=seta}
N 930 -150 1040 -150 {lab=seta}
N 780 110 800 110 {lab=vdd}
N 800 80 800 110 {lab=vdd}
N 780 80 800 80 {lab=vdd}
N 780 50 780 80 {lab=vdd}
N 780 330 800 330 {lab=vss}
N 800 330 800 360 {lab=vss}
N 780 360 800 360 {lab=vss}
N 780 360 780 400 {lab=vss}
N 740 110 740 200 {lab=outb}
N 740 200 740 330 {lab=outb}
N 780 140 780 200 {lab=outb_n}
N 780 200 780 300 {lab=outb_n}
N 930 110 950 110 {lab=vdd}
N 950 80 950 110 {lab=vdd}
N 930 80 950 80 {lab=vdd}
N 930 50 930 80 {lab=vdd}
N 930 330 950 330 {lab=vss}
N 950 330 950 360 {lab=vss}
N 930 360 950 360 {lab=vss}
N 930 360 930 400 {lab=vss}
N 890 110 890 200 {lab=outb_n}
N 890 200 890 330 {lab=outb_n}
N 930 140 930 200 {lab=setb}
N 930 200 930 300 {lab=setb}
N 780 200 870 200 {lab=outb_n}
N 870 200 890 200 {lab=outb_n}
N 1080 110 1100 110 {lab=vdd}
N 1100 80 1100 110 {lab=vdd}
N 1080 80 1100 80 {lab=vdd}
N 1080 50 1080 80 {lab=vdd}
N 1230 110 1250 110 {lab=vdd}
N 1250 80 1250 110 {lab=vdd}
N 1230 80 1250 80 {lab=vdd}
N 1230 50 1230 80 {lab=vdd}
N 1230 330 1250 330 {lab=vss}
N 1250 330 1250 360 {lab=vss}
N 1230 360 1250 360 {lab=vss}
N 1230 360 1230 400 {lab=vss}
N 1230 250 1250 250 {lab=vss}
N 1250 250 1250 300 {lab=vss}
N 1080 140 1230 140 {lab=qb}
N 1230 140 1230 220 {lab=qb}
N 1230 280 1230 290 {lab=nb}
N 1230 290 1230 300 {lab=nb}
N 1190 110 1190 250 {lab=q}
N 1040 110 1040 200 {lab=setb}
N 1040 200 1040 300 {lab=setb}
N 1040 300 1040 330 {lab=setb}
N 1040 330 1190 330 {lab=setb}
N 930 200 1040 200 {lab=setb}
N 1230 -210 1400 -210 {lab=q}
N 1400 -210 1600 -210 {lab=q}
N 1600 -210 1660 -210 {lab=q}
N 1400 -210 1400 70 {lab=q}
N 1190 70 1400 70 {lab=q}
N 1190 70 1190 110 {lab=q}
N 1230 140 1460 140 {lab=qb}
N 1460 -280 1460 80 {lab=qb}
N 1460 80 1460 140 {lab=qb}
N 1190 -280 1460 -280 {lab=qb}
N 1190 -280 1190 -240 {lab=qb}
C {iopin.sym} -640 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -640 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -640 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -640 170 0 0 {name=p4 lab=inn}
C {ipin.sym} -640 330 0 0 {name=p5 lab=clk}
C {opin.sym} 1660 -210 0 0 {name=p6 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} -120 80 0 0 {name=M1A L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -280 80 0 0 {name=M1B L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 120 80 0 1 {name=M2A L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 280 80 0 1 {name=M2B L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -20 240 0 0 {name=MTA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 60 240 0 1 {name=MTB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -80 -60 0 1 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 80 -60 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -80 -200 0 1 {name=M5 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 80 -200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -280 -200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 280 -200 0 1 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -400 -60 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 760 -240 0 0 {name=MIa1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 760 -70 0 0 {name=MIa2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 910 -240 0 0 {name=MIa3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 910 -70 0 0 {name=MIa4 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 760 110 0 0 {name=MIb1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 760 330 0 0 {name=MIb2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 910 110 0 0 {name=MIb3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 910 330 0 0 {name=MIb4 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -240 0 0 {name=MA1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1210 -240 0 0 {name=MA2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1210 -150 0 0 {name=MA3 L=0.35 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1210 -70 0 0 {name=MA4 L=0.35 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1060 110 0 0 {name=MB1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1210 110 0 0 {name=MB2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1210 250 0 0 {name=MB3 L=0.35 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1210 330 0 0 {name=MB4 L=0.35 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 130 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 80 130 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -120 -10 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 -10 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 720 50 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 1250 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1250 300 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 1230 -110 0 0 {name=l9 sig_type=std_logic lab=na}
C {lab_wire.sym} 1230 290 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_wire.sym} 620 -10 0 0 {name=l11 sig_type=std_logic lab=outa}
C {lab_wire.sym} 870 -150 0 0 {name=l12 sig_type=std_logic lab=outa_n}
C {lab_wire.sym} 540 -40 0 0 {name=l13 sig_type=std_logic lab=outb}
C {lab_wire.sym} 870 200 0 0 {name=l14 sig_type=std_logic lab=outb_n}
C {lab_wire.sym} 1460 80 0 0 {name=l15 sig_type=std_logic lab=qb}
C {lab_wire.sym} 1040 -100 0 0 {name=l16 sig_type=std_logic lab=seta}
C {lab_wire.sym} 1040 300 0 0 {name=l17 sig_type=std_logic lab=setb}
C {lab_wire.sym} 50 140 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_wire.sym} 100 0 0 0 {name=l19 sig_type=std_logic lab=xn}
C {lab_wire.sym} -170 10 0 0 {name=l20 sig_type=std_logic lab=xp}
C {lab_pin.sym} -240 130 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 240 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -160 80 0 0 {name=l23 lab=inp}
T {StrongARM comparator} -640 -560 0 0 0.6 0.6 {}
T {M1A to M2B: 4/2 units, 16 um2 a side, 1.2 mV sigma of the pair} 340 60 0 0 0.2 0.2 {}
T {with the kit 3.36 mV um, regular Vt for its lower mismatch} 340 85 0 0 0.2 0.2 {}
T {two units a side, mirrored in the layout with dummies at the row ends} 340 110 0 0 0.2 0.2 {}
T {MTA, MTB: 1/0.15 each, fast tail switch, the pair sets the current} 100 250 0 0 0.2 0.2 {}
T {split in two halves that mirror about the pair's axis} 100 275 0 0 0.2 0.2 {}
T {M3, M4: 2/0.5, cascode at first so their offset counts little} -420 30 0 0 0.2 0.2 {}
T {M5, M6: 2/0.5, 1 um2 each to hold their offset share under 1 mV} 130 -270 0 0 0.2 0.2 {}
T {M7 to M10: 1/0.15, reset in a few ns, xp and xn} -640 -150 0 0 0.2 0.2 {}
T {reset too so no decision is remembered} -640 -125 0 0 0.2 0.2 {}
T {Buffers and NAND latch} 720 -400 0 0 0.3 0.3 {}
T {MIa1 to MIb4: inverters 0.42/0.35, small equal load, L 0.35 for low leakage at ff_hot} 720 -370 0 0 0.2 0.2 {}
T {MA1 to MB4: NAND pair, 0.84/0.35, drives one buf_2 input.} 1280 470 0 0 0.2 0.2 {}
T {Minimum L leaked 75 nA through the off PMOS pair at ff_hot.} 1280 495 0 0 0.2 0.2 {}
T {Two inverters per side keep the NAND gates, whose input load follows the held state, off outa and outb.} 720 530 0 0 0.2 0.2 {}
T {Driven directly, that load gave about 1 mV of state-dependent offset at ff_hot.} 720 555 0 0 0.2 0.2 {}
