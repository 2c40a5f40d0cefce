v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -200 0 0 {name=p6 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=xp}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l11 lab=xn}
C {lab_pin.sym} 280 200 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 320 230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 320 200 0 1 {name=l14 lab=vss}
T {M1/M2: W 8 L 2 (16 um2) gives 1.2 mV sigma of the pair with the kit 3.36 mV um, regular Vt for its lower mismatch} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 320 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 170 290 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 130 320 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 170 350 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 170 320 0 1 {name=l18 lab=vss}
T {MT: W 2 minimum L, fast tail switch, the pair sets the current} 190 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 50 0 1 {name=l19 lab=outa}
C {lab_pin.sym} -20 80 0 0 {name=l20 lab=outb}
C {lab_pin.sym} 20 110 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 20 80 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 50 0 1 {name=l23 lab=outb}
C {lab_pin.sym} 280 80 0 0 {name=l24 lab=outa}
C {lab_pin.sym} 320 110 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 320 80 0 1 {name=l26 lab=vss}
T {M3/M4: W 2 L 0.5, cascode at first so their offset counts little} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l28 lab=outb}
C {lab_pin.sym} 20 -10 0 1 {name=l29 lab=outa}
C {lab_pin.sym} 20 -40 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -40 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -70 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 280 -40 0 0 {name=l32 lab=outa}
C {lab_pin.sym} 320 -10 0 1 {name=l33 lab=outb}
C {lab_pin.sym} 320 -40 0 1 {name=l34 lab=vdd}
T {M5/M6: W 2 L 0.5, 1 um2 each to hold their offset share under 1 mV} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -40 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -220 -40 0 0 {name=l36 lab=clk}
C {lab_pin.sym} -180 -10 0 1 {name=l37 lab=outa}
C {lab_pin.sym} -180 -40 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -40 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -70 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 480 -40 0 0 {name=l40 lab=clk}
C {lab_pin.sym} 520 -10 0 1 {name=l41 lab=outb}
C {lab_pin.sym} 520 -40 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 80 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 50 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -220 80 0 0 {name=l44 lab=clk}
C {lab_pin.sym} -180 110 0 1 {name=l45 lab=xp}
C {lab_pin.sym} -180 80 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 80 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 50 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 480 80 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 520 110 0 1 {name=l49 lab=xn}
C {lab_pin.sym} 520 80 0 1 {name=l50 lab=vdd}
T {M7 to M10: W 1 minimum L, reset in a few ns, xp and xn reset too so no decision is remembered} 540 120 0 0 0.2 0.2 {}
T {Two inverters per side keep the NAND gates, whose input load follows the held state, off outa and outb. Driven directly, that load gave about 1 mV of state-dependent offset at ff_hot.} 800 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MIa1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -280 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 780 -250 0 0 {name=l52 lab=outa}
C {lab_pin.sym} 820 -220 0 1 {name=l53 lab=outa_n}
C {lab_pin.sym} 820 -250 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MIa2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -180 0 1 {name=l55 lab=outa_n}
C {lab_pin.sym} 780 -150 0 0 {name=l56 lab=outa}
C {lab_pin.sym} 820 -120 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 820 -150 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 -250 0 0 {name=MIa3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -280 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 930 -250 0 0 {name=l60 lab=outa_n}
C {lab_pin.sym} 970 -220 0 1 {name=l61 lab=seta}
C {lab_pin.sym} 970 -250 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 -150 0 0 {name=MIa4 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -180 0 1 {name=l63 lab=seta}
C {lab_pin.sym} 930 -150 0 0 {name=l64 lab=outa_n}
C {lab_pin.sym} 970 -120 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 970 -150 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MIb1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -280 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1180 -250 0 0 {name=l68 lab=outb}
C {lab_pin.sym} 1220 -220 0 1 {name=l69 lab=outb_n}
C {lab_pin.sym} 1220 -250 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MIb2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -180 0 1 {name=l71 lab=outb_n}
C {lab_pin.sym} 1180 -150 0 0 {name=l72 lab=outb}
C {lab_pin.sym} 1220 -120 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1220 -150 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -250 0 0 {name=MIb3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 -280 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1330 -250 0 0 {name=l76 lab=outb_n}
C {lab_pin.sym} 1370 -220 0 1 {name=l77 lab=setb}
C {lab_pin.sym} 1370 -250 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -150 0 0 {name=MIb4 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 -180 0 1 {name=l79 lab=setb}
C {lab_pin.sym} 1330 -150 0 0 {name=l80 lab=outb_n}
C {lab_pin.sym} 1370 -120 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1370 -150 0 1 {name=l82 lab=vss}
T {MI: inverters W 0.42 L 0.35, small equal load, L 0.35 for low leakage at ff_hot} 800 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=MA1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -70 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 780 -40 0 0 {name=l84 lab=seta}
C {lab_pin.sym} 820 -10 0 1 {name=l85 lab=q}
C {lab_pin.sym} 820 -40 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 950 -40 0 0 {name=MA2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -70 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 930 -40 0 0 {name=l88 lab=qb}
C {lab_pin.sym} 970 -10 0 1 {name=l89 lab=q}
C {lab_pin.sym} 970 -40 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MA3 L=0.35 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 50 0 1 {name=l91 lab=q}
C {lab_pin.sym} 780 80 0 0 {name=l92 lab=qb}
C {lab_pin.sym} 820 110 0 1 {name=l93 lab=na}
C {lab_pin.sym} 820 80 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MA4 L=0.35 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l95 lab=na}
C {lab_pin.sym} 780 200 0 0 {name=l96 lab=seta}
C {lab_pin.sym} 820 230 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -40 0 0 {name=MB1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -70 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1180 -40 0 0 {name=l100 lab=setb}
C {lab_pin.sym} 1220 -10 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 1220 -40 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -40 0 0 {name=MB2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 -70 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1330 -40 0 0 {name=l104 lab=q}
C {lab_pin.sym} 1370 -10 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 1370 -40 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MB3 L=0.35 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 50 0 1 {name=l107 lab=qb}
C {lab_pin.sym} 1180 80 0 0 {name=l108 lab=q}
C {lab_pin.sym} 1220 110 0 1 {name=l109 lab=nb}
C {lab_pin.sym} 1220 80 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MB4 L=0.35 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l111 lab=nb}
C {lab_pin.sym} 1180 200 0 0 {name=l112 lab=setb}
C {lab_pin.sym} 1220 230 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l114 lab=vss}
T {MA/MB: NAND pair, all W 0.84 L 0.35, drives one buf_2 input. Minimum L leaked 75 nA through the off PMOS pair at ff_hot.} 840 250 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=Cwouta m=1 value=5f}
C {lab_pin.sym} 0 470 0 1 {name=l115 lab=outa}
C {lab_pin.sym} 0 530 0 1 {name=l116 lab=vss}
C {capa.sym} 150 500 0 0 {name=Cwoutb m=1 value=5f}
C {lab_pin.sym} 150 470 0 1 {name=l117 lab=outb}
C {lab_pin.sym} 150 530 0 1 {name=l118 lab=vss}
C {capa.sym} 300 500 0 0 {name=Cwclk m=1 value=10f}
C {lab_pin.sym} 300 470 0 1 {name=l119 lab=clk}
C {lab_pin.sym} 300 530 0 1 {name=l120 lab=vss}
C {capa.sym} 450 500 0 0 {name=Cwq m=1 value=10f}
C {lab_pin.sym} 450 470 0 1 {name=l121 lab=q}
C {lab_pin.sym} 450 530 0 1 {name=l122 lab=vss}
T {wire load estimate: latch nodes 5 fF each, clk and q 10 fF} 0 550 0 0 0.25 0.25 {}
