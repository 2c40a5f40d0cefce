#!/usr/bin/env python3
"""Draw the buffer schematic"""

from schematic import Sheet, mim, mos, poly

# Device sizes, as in the layout
DEVICES = {
    "MPL": mos("pfet_01v8_lvt", 4, 96, 12),
    "MPQ": mos("pfet_01v8_lvt", 4, 46.2, 6),
    "MPT": mos("pfet_01v8_lvt", 4, 120, 15),
    "CINP": mim(12, 12),
    "CINN": mim(12, 12),
    "M3A": mos("nfet_01v8_lvt", 8, 9.4, 1),
    "M3B": mos("nfet_01v8_lvt", 8, 9.4, 1),
    "M3C": mos("nfet_01v8_lvt", 8, 9.4, 1),
    "M3D": mos("nfet_01v8_lvt", 8, 9.4, 1),
    "M4A": mos("nfet_01v8_lvt", 8, 9.4, 1),
    "M4B": mos("nfet_01v8_lvt", 8, 9.4, 1),
    "M4C": mos("nfet_01v8_lvt", 8, 9.4, 1),
    "M4D": mos("nfet_01v8_lvt", 8, 9.4, 1),
    "MN1": mos("nfet_01v8_lvt", 1, 20, 1),
    "MN2": mos("nfet_01v8_lvt", 1, 20, 1),
    "MP1A": mos("pfet_01v8_lvt", 2, 24, 1),
    "MP1AC": mos("pfet_01v8_lvt", 1, 24, 1),
    "MP1B": mos("pfet_01v8_lvt", 2, 24, 1),
    "MP1BC": mos("pfet_01v8_lvt", 1, 24, 1),
    "MP1C": mos("pfet_01v8_lvt", 2, 24, 1),
    "MP1CC": mos("pfet_01v8_lvt", 1, 24, 1),
    "MP2A": mos("pfet_01v8_lvt", 2, 24, 1),
    "MP2AC": mos("pfet_01v8_lvt", 1, 24, 1),
    "MP2B": mos("pfet_01v8_lvt", 2, 24, 1),
    "MP2BC": mos("pfet_01v8_lvt", 1, 24, 1),
    "MP2C": mos("pfet_01v8_lvt", 2, 24, 1),
    "MP2CC": mos("pfet_01v8_lvt", 1, 24, 1),
    "MF1AC": mos("nfet_01v8_lvt", 1, 12, 1),
    "MF1A": mos("nfet_01v8_lvt", 4, 12, 1),
    "MF1BC": mos("nfet_01v8_lvt", 1, 12, 1),
    "MF1B": mos("nfet_01v8_lvt", 4, 12, 1),
    "MF2AC": mos("nfet_01v8_lvt", 1, 12, 1),
    "MF2A": mos("nfet_01v8_lvt", 4, 12, 1),
    "MF2BC": mos("nfet_01v8_lvt", 1, 12, 1),
    "MF2B": mos("nfet_01v8_lvt", 4, 12, 1),
    "M1": mos("pfet_01v8_lvt", 2, 10, 1),
    "M2": mos("pfet_01v8_lvt", 2, 10, 1),
    "MNPD": mos("nfet_01v8_lvt", 4, 5, 1),
    "MR1": mos("pfet_01v8_lvt", 2, 10, 1),
    "MNR": mos("nfet_01v8_lvt", 1, 20, 1),
    "MNS": mos("nfet_01v8_lvt", 8, 22, 11),
    "MLA": mos("nfet_01v8_lvt", 1, 20, 1),
    "MLB": mos("nfet_01v8", 1, 1, 1),
    "RZ": poly(23),
    "CZ": mim(39, 39),
    "RLAG": poly(64.6),
    "CLAG": mim(29, 29),
    "MPREF": mos("pfet_01v8_lvt", 4, 40, 5),
    "MPN": mos("pfet_01v8_lvt", 4, 40, 5),
    "MNBC": mos("nfet_01v8_lvt", 8, 10, 5),
    "MNB": mos("nfet_01v8_lvt", 8, 10, 5),
    "MPNC": mos("pfet_01v8_lvt", 4, 16, 2),
    "MNCB": mos("nfet_01v8_lvt", 8, 1, 1),
    "MPCB": mos("pfet_01v8_lvt", 4, 1, 1),
    "MNPC": mos("nfet_01v8_lvt", 8, 4, 2),
}

VDD = -900
VSS = 1100
sheet = Sheet(__file__, DEVICES, VDD, VSS)
place, wire, label, note = sheet.place, sheet.wire, sheet.label, sheet.note
nmos_rail, pmos_rail, body_label = sheet.nmos_rail, sheet.pmos_rail, sheet.body_label


# Place the main band
FOLD_X = 2700
OUTPUT_X = 3750

sheet.title("Common-mode separation buffer", -600, -1150)
sheet.port("iopin", "vdd", -600, VDD, flip=1)
sheet.port("iopin", "vss", -600, VSS, flip=1)
sheet.port("iopin", "inp", -600, 0, flip=1)
sheet.port("iopin", "inn", -600, 100, flip=1)
sheet.port("opin", "sum_p", OUTPUT_X, -380)
sheet.port("opin", "sum_n", OUTPUT_X, -410)
sheet.port("ipin", "ib_buf", -600, 1470)

# Draw the current sources from ib_buf
w = pmos_rail("MPL", 350, -780, "D", "ib_buf")
mpl_drain = w["D"]
w = pmos_rail("MPQ", 550, -780, "G", "ib_buf")
mpq_drain = w["D"]
w = pmos_rail("MPT", 750, -780, "K", "ib_buf")
mpt_drain = w["D"]
for x in (330, 530, 730):
    wire("ib_buf", (x, -780), (x, -720))
wire("ib_buf", (270, -720), (730, -720))
label("ib_buf", 270, -720, right=False)
note("MPL: 12 uA, the gm of MLA at this current sets the kk pole", -560, -875)
note("MPQ: Iq, 5.8 uA through MNR, copied by MN1 and MN2;", -560, -850)
note("46.2 wide, because Iq follows the MPQ to MNS ratio fivefold", -560, -825)
note("MPT: tail 15 uA, pair 2 x 5 uA and MR1 5 uA", -560, -800)

# Draw the input buses and capacitors
wire("inp", (-600, 0), (1020, 0))
wire("inn", (-600, 100), (1720, 100))
for name, net, x in (("CINP", "inp", -400), ("CINN", "inn", -140)):
    w = place(name, x, 400, {"P": net, "M": "vss"})
    wire(net, w["P"], (x, 0 if net == "inp" else 100))
    label("vss", w["M"][0], w["M"][1])
note("CINP, CINN: 0.29 pF MIM floor", -560, 500)
note("on the input capacitance", -560, 525)

# Draw the sinks, M3 on inp and M4 on inn
for k, name in enumerate(["M3A", "M3B", "M3C", "M3D", "M4A", "M4B", "M4C", "M4D"]):
    x = 100 * k
    net = "inp" if name.startswith("M3") else "inn"
    w = nmos_rail(name, x, 900, net, "kk")
    wire(net, w["D"], (x + 20, 0 if net == "inp" else 100))
    wire("kk", w["G"], (x - 20, 980))
note("M3A to M3D, M4A to M4D: four 75 um2 units a side,", -20, 1010)
note("sigma(dgm/gm) near 0.3 % at 16 uA", -20, 1035)

# Draw the common-gate stages
w = place("MN1", 1000, -250, {"D": "d1", "G": "G", "S": "inp", "B": "vss"})
wire("inp", w["S"], (1020, 0))
wire("G", w["G"], (980, -180))
mn1_drain = w["D"]
body_label(w)
w = place("MN2", 1700, -250, {"D": "d2", "G": "G", "S": "inn", "B": "vss"})
wire("inn", w["S"], (1720, 100))
wire("G", w["G"], (1680, -180))
mn2_drain = w["D"]
body_label(w)
note("MN1, MN2: gm/ID near 20", 1130, -300)
note("at 5 to 6.5 uA for the input pole", 1130, -275)

# Route G from MPQ to the common-gate stages and the replica
wire("G", mpq_drain, (570, -180), (1680, -180))
wire("G", (1520, -180), (1520, 470))


def pmirror(group, x0, diode, output_b, output_c):
    names = [f"MP{group}A", f"MP{group}B", f"MP{group}C"]
    drains = {}
    for k, name in enumerate(names):
        x = x0 + 150 * k
        middle = f"x{group}{'abc'[k]}"
        top = pmos_rail(name, x, -780, middle, diode)
        cascode_drain = [diode, output_b, output_c][k]
        cascode = place(name + "C", x, -640, {"S": middle, "G": "vb_pcas", "D": cascode_drain, "B": "vdd"})
        wire(middle, top["D"], cascode["S"])
        wire("vdd", cascode["B"], (x + 50, -640), (x + 50, VDD))
        wire(diode, top["G"], (x - 20, -840))
        wire("vb_pcas", cascode["G"], (x - 20, -580))
        drains[k] = cascode["D"]
    wire(diode, (x0 - 20, -840), (x0 + 280, -840))
    wire("vb_pcas", (x0 - 20, -580), (x0 + 280, -580))
    label("vb_pcas", x0 + 280, -580)
    # Tie the diode
    wire(diode, (x0 - 20, -840), (x0 - 40, -840), (x0 - 40, -500), (x0 + 20, -500))
    return drains


# Draw the cascoded pmos mirrors
d1 = pmirror(1, 1000, "d1", "sum_n", "f1")
d2 = pmirror(2, 1700, "d2", "sum_p", "f2")
wire("d1", d1[0], mn1_drain)
wire("d2", d2[0], mn2_drain)
note("MP1A to MP2C: 24/2 at 6 uA, low Vsg leaves MN1 its Vds", 1000, -1000)
note("MP1AC to MP2CC: 24/1 cascodes", 1000, -975)

# Cross over to the folding mirrors and outputs
wire("f1", d1[2], (1320, -470), (FOLD_X + 20, -470))
wire("f2", d2[2], (2020, -440), (FOLD_X + 370, -440))
wire("sum_n", d1[1], (1170, -410), (OUTPUT_X, -410))
wire("sum_p", d2[1], (1870, -380), (OUTPUT_X, -380))


def nmirror(group, x0, diode, output):
    cascode_a = place(f"MF{group}AC", x0, 600, {"D": diode, "G": "vb_ncas", "S": f"z{group}a", "B": "vss"})
    lower_a = nmos_rail(f"MF{group}A", x0, 800, f"z{group}a", diode)
    cascode_b = place(f"MF{group}BC", x0 + 150, 600, {"D": output, "G": "vb_ncas", "S": f"z{group}b", "B": "vss"})
    lower_b = nmos_rail(f"MF{group}B", x0 + 150, 800, f"z{group}b", diode)
    for cascode, lower, x, middle in ((cascode_a, lower_a, x0, f"z{group}a"), (cascode_b, lower_b, x0 + 150, f"z{group}b")):
        wire(middle, cascode["S"], lower["D"])
        wire("vss", cascode["B"], (x + 50, 600), (x + 50, VSS))
        wire("vb_ncas", cascode["G"], (x - 20, 540))
        wire(diode, lower["G"], (x - 20, 860))
    wire("vb_ncas", (x0 - 20, 540), (x0 + 130, 540))
    wire(diode, (x0 - 20, 860), (x0 + 130, 860))
    wire(diode, (x0 - 20, 860), (x0 - 40, 860), (x0 - 40, 500), (x0 + 20, 500))
    return cascode_a["D"], cascode_b["D"]


# Draw the cascoded nmos folding mirrors
diode_drain, output_drain = nmirror(1, FOLD_X, "f1", "sum_p")
wire("f1", (FOLD_X + 20, -470), diode_drain)
wire("sum_p", output_drain, (FOLD_X + 170, -380))
diode_drain, output_drain = nmirror(2, FOLD_X + 350, "f2", "sum_n")
wire("f2", (FOLD_X + 370, -440), diode_drain)
wire("sum_n", output_drain, (FOLD_X + 520, -410))
wire("vb_ncas", (FOLD_X + 130, 540), (FOLD_X + 330, 540))
wire("vb_ncas", (FOLD_X + 480, 540), (FOLD_X + 600, 540))
label("vb_ncas", FOLD_X + 600, 540)
note("MF1A to MF2B: 12/4 at 6 uA, long for matching", FOLD_X, 1010)
note("MF1AC to MF2BC: 12/1 cascodes", FOLD_X, 1035)

# Draw the pair, its pull-down and the replica
wire("K", mpt_drain, (770, 300), (2030, 300))
w = place("M1", 1000, 400, {"S": "K", "G": "inp", "D": "pd", "B": "K"})
wire("K", (1020, 300), w["S"])
wire("K", w["B"], (1040, 400), (1040, 370), w["S"])
wire("inp", w["G"], (980, 0))
wire("pd", w["D"], (1020, 480))
w = place("M2", 1150, 400, {"S": "K", "G": "inn", "D": "pd", "B": "K"})
wire("K", (1170, 300), w["S"])
wire("K", w["B"], (1190, 400), (1190, 370), w["S"])
wire("inn", w["G"], (1130, 100))
wire("pd", w["D"], (1170, 480))
wire("pd", (1020, 480), (1170, 480))
note("M1, M2, MR1: 10/2 at 5 uA, narrow so that", 860, 240)
note("Vsg sets the pins low, wells on K", 860, 265)
w = place("MNPD", 1100, 620, {"D": "pd", "G": "pd", "S": "vss", "B": "vss"})
wire("pd", (1120, 480), w["D"])
wire("pd", w["G"], (1080, 560), (1120, 560))
wire("vss", w["B"], (1140, 620), (1140, 650), w["S"])
wire("vss", w["S"], (1120, VSS))
note("MNPD: holds the pair drains near B,", 1140, 700)
note("so M1 and MR1 see one Vds", 1140, 725)
w = place("MR1", 1300, 400, {"S": "K", "G": "B", "D": "B", "B": "K"})
wire("K", (1320, 300), w["S"])
wire("K", w["B"], (1340, 400), (1340, 370), w["S"])
wire("B", w["G"], (1280, 460), (1320, 460))
wire("B", w["D"], (1320, 660), (1520, 660))
w = place("MNR", 1500, 500, {"D": "G", "G": "G", "S": "B", "B": "vss"})
wire("G", w["G"], (1460, 500), (1460, 440), (1520, 440))
wire("B", w["S"], (1520, 720))
body_label(w)
note("MNR: copy of MN1", 1610, 490)
w = place("MNS", 1500, 750, {"D": "B", "G": "nb", "S": "vss", "B": "vss"})
wire("vss", w["B"], (1540, 750), (1540, 780), w["S"])
wire("vss", w["S"], (1520, VSS))
wire("nb", w["G"], (1440, 750))
label("nb", 1440, 750, right=False)
note("MNS: MPQ plus the 5 uA of MR1", 1610, 760)

# Draw the level shifter
SHIFTER_X = 2050
w = place("MLA", SHIFTER_X, 500, {"D": "D", "G": "K", "S": "kfvf", "B": "vss"})
wire("K", (SHIFTER_X - 20, 300), w["G"])
body_label(w)
wire("D", mpl_drain, (370, 200), (SHIFTER_X + 20, 200), w["D"])
mla_source = w["S"]
w = place("MLB", SHIFTER_X, 760, {"D": "kfvf", "G": "D", "S": "vss", "B": "vss"})
wire("kfvf", mla_source, w["D"])
wire("vss", w["B"], (SHIFTER_X + 40, 760), (SHIFTER_X + 40, 790), w["S"])
wire("vss", w["S"], (SHIFTER_X + 20, VSS))
wire("D", w["G"], (SHIFTER_X - 60, 760), (SHIFTER_X - 60, 420), (SHIFTER_X + 20, 420))
wire("D", (SHIFTER_X + 20, 420), (SHIFTER_X + 200, 420))
note("MLA: FVF follower, wide for a small Vgs, which lowers K", SHIFTER_X + 40, 840)
note("MLB: FVF shunt, regular vt lifts D so MLA stays saturated", SHIFTER_X + 40, 865)
w = place("RZ", SHIFTER_X + 200, 520, {"P": "D", "M": "dz", "B": "vss"})
wire("D", (SHIFTER_X + 200, 420), w["P"])
wire("vss", w["B"], (SHIFTER_X + 160, 520))
label("vss", SHIFTER_X + 160, 520, right=False)
note("RZ: about 21 kOhm, keeps the pole of D", SHIFTER_X + 320, 500)
note("with its parasitics above the local crossover", SHIFTER_X + 320, 525)
w = place("CZ", SHIFTER_X + 200, 660, {"P": "dz", "M": "vss"})
wire("dz", (SHIFTER_X + 200, 550), w["P"])
wire("vss", w["M"], (SHIFTER_X + 200, 720))
label("vss", SHIFTER_X + 200, 720)
note("CZ: 3 pF MIM, dominant pole of the local loop,", SHIFTER_X + 320, 640)
note("zero with RZ near 2.5 MHz", SHIFTER_X + 320, 665)

# Draw the lag network between the follower and the sink gates
wire("kfvf", (SHIFTER_X + 20, 640), (1860, 640), (1860, 820))
wire("kfvf", (1680, 820), (1860, 820))
w = place("RLAG", 1680, 880, {"P": "kfvf", "M": "kk", "B": "vss"})
wire("kfvf", (1680, 820), w["P"])
wire("kk", w["M"], (1680, 980))
wire("vss", w["B"], (1640, 880))
label("vss", 1640, 880, right=False)
w = place("CLAG", 1860, 880, {"P": "kfvf", "M": "kk"})
wire("kfvf", (1860, 820), w["P"])
wire("kk", w["M"], (1860, 980))
wire("kk", (-20, 980), (1860, 980))
note("RLAG: about 60 kOhm, lag pole near 0.5 MHz with CLAG and the sink gates", 1640, 1010)
note("CLAG: 1.7 pF MIM against 3.4 pF of sink gates,", 1640, 1035)
note("divides the loop gain by 3 above 1.5 MHz", 1640, 1060)


# Draw the rails
wire("vdd", (-600, VDD), (2100, VDD))
wire("vss", (-600, VSS), (FOLD_X + 600, VSS))

# Draw the bias strip
BIAS_VDD, BIAS_VSS = 1300, 2000
sheet.rails["vdd"] = BIAS_VDD
sheet.rails["vss"] = BIAS_VSS
note("Bias from ib_buf", -600, 1220, 0.4)
wire("vdd", (-300, BIAS_VDD), (1000, BIAS_VDD))
label("vdd", -300, BIAS_VDD, right=False)
wire("vss", (-300, BIAS_VSS), (1000, BIAS_VSS))
label("vss", -300, BIAS_VSS, right=False)

w = pmos_rail("MPREF", 0, 1400, "ib_buf", "ib_buf")
wire("ib_buf", w["D"], (20, 1470))
wire("ib_buf", w["G"], (-20, 1470))
note("MPREF: reference diode, one 8/4 finger", 40, 1520)
note("per uA, area for Iq matching", 40, 1545)
wire("ib_buf", (-600, 1470), (630, 1470))
w = pmos_rail("MPN", 300, 1400, "nbc", "ib_buf")
wire("ib_buf", w["G"], (280, 1470))
mpn_drain = w["D"]
note("MPN: 5 uA into the diodes", 340, 1345)
w = place("MNBC", 300, 1620, {"D": "nbc", "G": "nbc", "S": "nb", "B": "vss"})
wire("nbc", mpn_drain, w["D"])
wire("nbc", w["G"], (280, 1560), (320, 1560))
body_label(w)
note("MNBC: lifts the MPN drain near the", 420, 1600)
note("MPREF drain, so the copy is exact", 420, 1625)
mnbc_source = w["S"]
w = nmos_rail("MNB", 300, 1820, "nb", "nb")
wire("nb", mnbc_source, w["D"])
wire("nb", w["G"], (280, 1720), (320, 1720))
note("MNB: nmos bias diode, one 2/8 finger", 340, 1880)
note("per uA, area for Iq matching", 340, 1905)
w = pmos_rail("MPNC", 650, 1400, "vb_ncas", "ib_buf")
wire("ib_buf", w["G"], (630, 1470))
mpnc_drain = w["D"]
note("MPNC: 2 uA into MNCB", 690, 1345)
w = nmos_rail("MNCB", 650, 1820, "vb_ncas", "vb_ncas")
wire("vb_ncas", mpnc_drain, w["D"])
wire("vb_ncas", w["G"], (630, 1760), (670, 1760))
wire("vb_ncas", (670, 1660), (760, 1660))
label("vb_ncas", 760, 1660)
note("MNCB: long diode, cascode", 690, 1880)
note("gate near 0.75 V", 690, 1905)
w = pmos_rail("MPCB", 950, 1400, "vb_pcas", "vb_pcas")
wire("vb_pcas", w["G"], (930, 1460), (970, 1460))
mpcb_drain = w["D"]
note("MPCB: low W/L keeps the", 990, 1320)
note("mirror pmos saturated", 990, 1345)
w = nmos_rail("MNPC", 950, 1820, "vb_pcas", "nb")
wire("vb_pcas", mpcb_drain, w["D"])
wire("nb", w["G"], (900, 1820))
label("nb", 900, 1820, right=False)
wire("vb_pcas", (970, 1620), (1060, 1620))
label("vb_pcas", 1060, 1620)
wire("nb", (160, 1720), (280, 1720))
label("nb", 160, 1720, right=False)
note("MNPC: 2 uA into MPCB", 990, 1880)

sheet.write()
