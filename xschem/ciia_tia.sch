v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=sum_p}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=sum_n}
C {opin.sym} -400 -440 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -400 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=itia}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=MREF L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 600 0 0 {name=l1 lab=itia}
C {lab_pin.sym} -180 600 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -180 570 0 1 {name=l3 lab=itia}
C {lab_pin.sym} -180 630 0 1 {name=l4 lab=vss}
T {5 uA reference diode, L=2 for matching and output resistance} -140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 800 0 0 {name=MTAIL L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 800 0 0 {name=l5 lab=itia}
C {lab_pin.sym} -180 800 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -180 770 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 830 0 1 {name=l8 lab=vss}
T {4 units, 20 uA pair tail, Vdsat near 0.14 V for ss_cold headroom} -140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1000 0 0 {name=MCTAIL L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 1000 0 0 {name=l9 lab=itia}
C {lab_pin.sym} -180 1000 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -180 970 0 1 {name=l11 lab=cmfb_tail}
C {lab_pin.sym} -180 1030 0 1 {name=l12 lab=vss}
T {2 units, 10 uA tail of the CM error amplifier} -140 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1200 0 0 {name=MBLEEDP L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 1200 0 0 {name=l13 lab=itia}
C {lab_pin.sym} -180 1200 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -180 1170 0 1 {name=l15 lab=stage1_p}
C {lab_pin.sym} -180 1230 0 1 {name=l16 lab=vss}
T {half unit, 2.5 uA pulls stage1 low to escape the all-low state} -140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1400 0 0 {name=MBLEEDN L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 1400 0 0 {name=l17 lab=itia}
C {lab_pin.sym} -180 1400 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -180 1370 0 1 {name=l19 lab=stage1_n}
C {lab_pin.sym} -180 1430 0 1 {name=l20 lab=vss}
T {matched bleed on the other side} -140 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=M1P L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 600 0 0 {name=l21 lab=sum_p}
C {lab_pin.sym} 520 600 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 520 570 0 1 {name=l23 lab=stage1_p}
C {lab_pin.sym} 520 630 0 1 {name=l24 lab=tail}
T {input pair, 10 uA at gm/ID near 20 for gm and low noise} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=M1N L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 800 0 0 {name=l25 lab=sum_n}
C {lab_pin.sym} 520 800 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 520 770 0 1 {name=l27 lab=stage1_n}
C {lab_pin.sym} 520 830 0 1 {name=l28 lab=tail}
T {matched to M1P} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MLP L=0.5 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 200 0 0 {name=l29 lab=cmfb}
C {lab_pin.sym} 520 200 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 520 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 520 230 0 1 {name=l32 lab=stage1_p}
T {12.5 uA load at low gm/ID to keep noise and CM loop gain down} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MLN L=0.5 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 400 0 0 {name=l33 lab=cmfb}
C {lab_pin.sym} 520 400 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 520 370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 520 430 0 1 {name=l36 lab=stage1_n}
T {matched to MLP} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M2P L=0.5 W=28 nf=7 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 200 0 0 {name=l37 lab=stage1_p}
C {lab_pin.sym} 1220 200 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l40 lab=outp}
T {35 uA at the load density, so stage1 rests at the load Vsg; gm sets the output pole} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M2N L=0.5 W=28 nf=7 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 400 0 0 {name=l41 lab=stage1_n}
C {lab_pin.sym} 1220 400 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l44 lab=outn}
T {matched to M2P} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSINKP L=2 W=28 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 600 0 0 {name=l45 lab=itia}
C {lab_pin.sym} 1220 600 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1220 570 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 1220 630 0 1 {name=l48 lab=vss}
T {7 units, 35 uA output sink, Vdsat well below the 0.41 V low swing} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MSINKN L=2 W=28 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 800 0 0 {name=l49 lab=itia}
C {lab_pin.sym} 1220 800 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1220 770 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 1220 830 0 1 {name=l52 lab=vss}
T {matched to MSINKP} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 200 0 0 {name=RZP L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 170 0 1 {name=l53 lab=stage1_p}
C {lab_pin.sym} 1900 230 0 1 {name=l54 lab=miller_p}
C {lab_pin.sym} 1880 200 0 0 {name=l55 lab=vss}
T {5 kOhm nulling resistor, zero near the output pole} 1940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 400 0 0 {name=RZN L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 370 0 1 {name=l56 lab=stage1_n}
C {lab_pin.sym} 1900 430 0 1 {name=l57 lab=miller_n}
C {lab_pin.sym} 1880 400 0 0 {name=l58 lab=vss}
T {matched to RZP} 1940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 600 0 0 {name=CCP W=26.5 L=26.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l59 lab=miller_p}
C {lab_pin.sym} 1900 630 0 1 {name=l60 lab=outp}
T {1.4 pF Miller cap, differential crossover near 9 MHz} 1940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 800 0 0 {name=CCN W=26.5 L=26.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l61 lab=miller_n}
C {lab_pin.sym} 1900 830 0 1 {name=l62 lab=outn}
T {matched to CCP} 1940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 200 0 0 {name=RFP L=210.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 1 {name=l63 lab=sum_p}
C {lab_pin.sym} 2600 230 0 1 {name=l64 lab=outn}
C {lab_pin.sym} 2580 200 0 0 {name=l65 lab=vss}
T {Rf 99.6 kOhm, Rt centred on the geometric mean of its res and temperature extremes} 2640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 400 0 0 {name=RFN L=210.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 370 0 1 {name=l66 lab=sum_n}
C {lab_pin.sym} 2600 430 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 2580 400 0 0 {name=l68 lab=vss}
T {matched to RFP} 2640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=CFP W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 1 {name=l69 lab=sum_p}
C {lab_pin.sym} 2600 630 0 1 {name=l70 lab=outn}
T {Cf 0.45 pF, Rf Cf pole near 3.5 MHz, so a 10 pF sensor still leaves 1.35 MHz} 2640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 800 0 0 {name=CFN W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 770 0 1 {name=l71 lab=sum_n}
C {lab_pin.sym} 2600 830 0 1 {name=l72 lab=outp}
T {matched to CFP} 2640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 200 0 0 {name=RSP L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 170 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 3300 230 0 1 {name=l74 lab=cm_sense}
C {lab_pin.sym} 3280 200 0 0 {name=l75 lab=vss}
T {250 kOhm CM sense, light load beside Rf} 3340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 400 0 0 {name=RSN L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 370 0 1 {name=l76 lab=outn}
C {lab_pin.sym} 3300 430 0 1 {name=l77 lab=cm_sense}
C {lab_pin.sym} 3280 400 0 0 {name=l78 lab=vss}
T {matched to RSP} 3340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 600 0 0 {name=CSP W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3300 570 0 1 {name=l79 lab=cm_sense}
C {lab_pin.sym} 3300 630 0 1 {name=l80 lab=outp}
T {50 fF across the sense resistor cancels its pole with the gate load} 3340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 800 0 0 {name=CSN W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3300 770 0 1 {name=l81 lab=cm_sense}
C {lab_pin.sym} 3300 830 0 1 {name=l82 lab=outn}
T {matched to CSP} 3340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 1000 0 0 {name=ME1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3280 1000 0 0 {name=l83 lab=cm_sense}
C {lab_pin.sym} 3320 1000 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 3320 970 0 1 {name=l85 lab=cmfb}
C {lab_pin.sym} 3320 1030 0 1 {name=l86 lab=cmfb_tail}
T {error pair, 5 uA, narrow and long so the CM loop crosses near the DM loop} 3360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 1200 0 0 {name=ME2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3280 1200 0 0 {name=l87 lab=vcm}
C {lab_pin.sym} 3320 1200 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 3320 1170 0 1 {name=l89 lab=cmfb_ref}
C {lab_pin.sym} 3320 1230 0 1 {name=l90 lab=cmfb_tail}
T {matched to ME1, only a gate on vcm} 3360 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1400 0 0 {name=MPE1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3280 1400 0 0 {name=l91 lab=cmfb_gate}
C {lab_pin.sym} 3320 1400 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 3320 1370 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3320 1430 0 1 {name=l94 lab=cmfb}
T {5 uA diode at the load density, sets cmfb at balance} 3360 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 1400 0 0 {name=RG L=3.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 1370 0 1 {name=l95 lab=cmfb}
C {lab_pin.sym} 4000 1430 0 1 {name=l96 lab=cmfb_gate}
C {lab_pin.sym} 3980 1400 0 0 {name=l97 lab=vss}
T {2 kOhm closes the diode off the cmfb net, so only the loads have gates on cmfb} 4040 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1600 0 0 {name=MPE2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3280 1600 0 0 {name=l98 lab=cmfb_ref}
C {lab_pin.sym} 3320 1600 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 3320 1570 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 3320 1630 0 1 {name=l101 lab=cmfb_ref}
T {matched diode, equal drain voltages in the pair} 3360 1590 0 0 0.2 0.2 {}
C {capa.sym} 4400 200 0 0 {name=Cw_sum_p m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4400 170 0 1 {name=l102 lab=sum_p}
C {lab_pin.sym} 4400 230 0 1 {name=l103 lab=vss}
T {wire load estimate} 4430 190 0 0 0.2 0.2 {}
C {capa.sym} 4400 400 0 0 {name=Cw_sum_n m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4400 370 0 1 {name=l104 lab=sum_n}
C {lab_pin.sym} 4400 430 0 1 {name=l105 lab=vss}
T {wire load estimate} 4430 390 0 0 0.2 0.2 {}
C {capa.sym} 4400 600 0 0 {name=Cw_stage1_p m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4400 570 0 1 {name=l106 lab=stage1_p}
C {lab_pin.sym} 4400 630 0 1 {name=l107 lab=vss}
T {wire load estimate} 4430 590 0 0 0.2 0.2 {}
C {capa.sym} 4400 800 0 0 {name=Cw_stage1_n m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4400 770 0 1 {name=l108 lab=stage1_n}
C {lab_pin.sym} 4400 830 0 1 {name=l109 lab=vss}
T {wire load estimate} 4430 790 0 0 0.2 0.2 {}
C {capa.sym} 4400 1000 0 0 {name=Cw_outp m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4400 970 0 1 {name=l110 lab=outp}
C {lab_pin.sym} 4400 1030 0 1 {name=l111 lab=vss}
T {wire load estimate} 4430 990 0 0 0.2 0.2 {}
C {capa.sym} 4400 1200 0 0 {name=Cw_outn m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4400 1170 0 1 {name=l112 lab=outn}
C {lab_pin.sym} 4400 1230 0 1 {name=l113 lab=vss}
T {wire load estimate} 4430 1190 0 0 0.2 0.2 {}
C {capa.sym} 4400 1400 0 0 {name=Cw_cmfb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4400 1370 0 1 {name=l114 lab=cmfb}
C {lab_pin.sym} 4400 1430 0 1 {name=l115 lab=vss}
T {wire load estimate} 4430 1390 0 0 0.2 0.2 {}
C {capa.sym} 4400 1600 0 0 {name=Cw_cm_sense m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4400 1570 0 1 {name=l116 lab=cm_sense}
C {lab_pin.sym} 4400 1630 0 1 {name=l117 lab=vss}
T {wire load estimate} 4430 1590 0 0 0.2 0.2 {}
