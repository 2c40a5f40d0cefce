#!/usr/bin/env python3
"""Draw the transimpedance amplifier schematic"""

from schematic import Sheet, mim, mos, poly, wire_load

DEVICES = {
    "MREF": mos("nfet_01v8", 2, 4, 1),
    "MTAIL": mos("nfet_01v8", 2, 16, 4),
    "MCTAIL": mos("nfet_01v8", 2, 8, 2),
    "MBLEEDP": mos("nfet_01v8", 2, 2, 1),
    "MBLEEDN": mos("nfet_01v8", 2, 2, 1),
    "M1P": mos("nfet_01v8_lvt", 0.5, 16, 4),
    "M1N": mos("nfet_01v8_lvt", 0.5, 16, 4),
    "MLP": mos("pfet_01v8", 0.5, 10, 2),
    "MLN": mos("pfet_01v8", 0.5, 10, 2),
    "M2P": mos("pfet_01v8", 0.5, 28, 7),
    "M2N": mos("pfet_01v8", 0.5, 28, 7),
    "MSINKP": mos("nfet_01v8", 2, 28, 7),
    "MSINKN": mos("nfet_01v8", 2, 28, 7),
    "RZP": poly(9.5, "res_high_po_0p69"),
    "RZN": poly(9.5, "res_high_po_0p69"),
    "CCP": mim(26.5, 26.5),
    "CCN": mim(26.5, 26.5),
    "RFP": poly(210.5, "res_high_po_0p69"),
    "RFN": poly(210.5, "res_high_po_0p69"),
    "CFP": mim(15, 15),
    "CFN": mim(15, 15),
    "RSP": poly(250),
    "RSN": poly(250),
    "CSP": mim(5, 5),
    "CSN": mim(5, 5),
    "ME1": mos("nfet_01v8_lvt", 1, 4, 1),
    "ME2": mos("nfet_01v8_lvt", 1, 4, 1),
    "MPE1": mos("pfet_01v8", 0.5, 4, 1),
    "RG": poly(3.1, "res_high_po_0p69"),
    "MPE2": mos("pfet_01v8", 0.5, 4, 1),
    "Cw_sum_p": wire_load("20f"),
    "Cw_sum_n": wire_load("20f"),
    "Cw_stage1_p": wire_load("10f"),
    "Cw_stage1_n": wire_load("10f"),
    "Cw_outp": wire_load("20f"),
    "Cw_outn": wire_load("20f"),
    "Cw_cmfb": wire_load("10f"),
    "Cw_cm_sense": wire_load("10f"),
}

VDD = -200
VSS = 580
BIAS = 540
sheet = Sheet(__file__, DEVICES, VDD, VSS)
place, wire, label, note = sheet.place, sheet.wire, sheet.label, sheet.note

sheet.title("Fully differential transimpedance amplifier", -400, -1000)
sheet.port("iopin", "vdd", -400, VDD, flip=1)
sheet.port("iopin", "vss", -400, VSS, flip=1)
sheet.port("ipin", "sum_p", -400, 100)
sheet.port("ipin", "sum_n", -400, 250)
sheet.port("opin", "outp", 2000, 300)
sheet.port("opin", "outn", 2000, 400)
sheet.port("ipin", "vcm", 2560, 100, flip=1)
sheet.port("ipin", "itia", -400, 460)
wire("vdd", (-400, VDD), (2500, VDD))
wire("vss", (-400, VSS), (2500, VSS))


def on_bias(name, x, drain):
    # Sink from the itia mirror, its gate on the bias line below
    where = sheet.nmos_rail(name, x, 460, drain, "itia")
    wire("itia", where["G"], (where["G"][0], BIAS))
    return where


# Draw the itia reference and the bias line
reference = on_bias("MREF", -200, "itia")
wire("itia", (-400, 460), reference["G"], (-220, 400), (-180, 400), reference["D"])
wire("itia", (-220, BIAS), (2270, BIAS))
note("MREF: 5 uA diode, L 2 for matching and output resistance", -380, 640)

# Draw the input pair, its loads and tail
pair_p = place("M1P", 200, 100, {"D": "stage1_p", "G": "sum_p", "S": "tail", "B": "vss"})
pair_n = place("M1N", 420, 100, {"D": "stage1_n", "G": "sum_n", "S": "tail", "B": "vss"}, flip=1)
sheet.body_label(pair_p)
sheet.body_label(pair_n)
load_p = sheet.pmos_rail("MLP", 240, -100, "stage1_p", "cmfb", flip=1)
load_n = sheet.pmos_rail("MLN", 380, -100, "stage1_n", "cmfb")
wire("stage1_p", load_p["D"], pair_p["D"])
wire("stage1_n", load_n["D"], pair_n["D"])
wire("cmfb", load_p["G"], load_n["G"])
label("cmfb", 310, -100)
tail = on_bias("MTAIL", 290, "tail")
wire("tail", pair_p["S"], (220, 190), (400, 190), pair_n["S"])
wire("tail", (310, 190), tail["D"])
wire("sum_p", (-400, 100), pair_p["G"])
wire("sum_n", (-400, 250), (460, 250), (460, 100), pair_n["G"])
sheet.hang("Cw_sum_p", -250, 160, "sum_p", tap=100)
sheet.hang("Cw_sum_n", 0, 310, "sum_n", tap=250)
wire("stage1_p", (220, -40), (120, -40))
sheet.hang("Cw_stage1_p", 120, -10, "stage1_p")
note("M1P, M1N: 16/0.5, 10 uA at gm/ID near 20 for gm and low noise", -160, 40)
note("MLP, MLN: 12.5 uA load at low gm/ID to keep noise and CM loop gain down", 40, -170)
note("MTAIL: 4 units, 20 uA pair tail, Vdsat near 0.14 V for ss_cold headroom", 40, 640)

# Draw the bleeds that pull stage 1 out of the all-low state
bleed_p = on_bias("MBLEEDP", 500, "stage1_p")
bleed_n = on_bias("MBLEEDN", 620, "stage1_n")
wire("stage1_p", (220, -20), (900, -20))
wire("stage1_n", (400, 20), (1200, 20))
wire("stage1_p", bleed_p["D"], (520, -20))
wire("stage1_n", bleed_n["D"], (640, 20))
sheet.notes(460, 670,
            "MBLEEDP, MBLEEDN: half unit, 2.5 uA pulls stage 1 low",
            "to escape the all-low state, matched on both sides")

# Draw the output stages with their Miller networks
driver_p = sheet.pmos_rail("M2P", 920, -100, "outp", "stage1_p")
driver_n = sheet.pmos_rail("M2N", 1220, -100, "outn", "stage1_n")
sink_p = on_bias("MSINKP", 920, "outp")
sink_n = on_bias("MSINKN", 1220, "outn")
wire("stage1_p", (900, -20), driver_p["G"])
wire("stage1_n", (1200, 20), driver_n["G"])
wire("outp", driver_p["D"], sink_p["D"])
wire("outn", driver_n["D"], sink_n["D"])
for side, tap, row, output in (("P", (700, -20), 80, 940), ("N", (1000, 20), 160, 1240)):
    center = tap[0] + 60
    resistor = place(f"RZ{side}", center, row, {"P": f"stage1_{side.lower()}", "M": f"miller_{side.lower()}",
                                                "B": "vss"}, rotation=3)
    capacitor = place(f"CC{side}", center + 120, row, {"P": f"miller_{side.lower()}", "M": f"out{side.lower()}"},
                      rotation=3)
    label("vss", *resistor["B"])
    wire(f"stage1_{side.lower()}", tap, (tap[0], row), resistor["P"])
    wire(f"miller_{side.lower()}", resistor["M"], capacitor["P"])
    wire(f"out{side.lower()}", capacitor["M"], (output, row))
sheet.hang("Cw_stage1_n", 1100, 80, "stage1_n", tap=20)
sheet.notes(980, -170,
            "M2P, M2N: 35 uA at the load density, so stage 1 rests",
            "at the load Vsg, gm sets the output pole")
sheet.notes(980, 640, "MSINKP, MSINKN: 7 units, 35 uA output sink,", "Vdsat well below the 0.41 V low swing")
note("RZP, RZN: 5 kOhm nulling resistor, zero near the output pole", 700, 110)
note("CCP, CCN: 1.4 pF Miller cap, differential crossover near 9 MHz", 1000, 200)

# Carry the outputs to the feedback, the sense network and the pins
wire("outp", (940, 300), (1640, 300), (2000, 300))
wire("outn", (1240, 240), (1600, 240))
wire("outn", (1240, 400), (2000, 400))
sheet.hang("Cw_outp", 1080, 360, "outp", tap=300)
sheet.hang("Cw_outn", 1400, 460, "outn", tap=400)

# Draw the feedback above the rail, Rf across each side to the other output
for resistor, capacitor, source, output, left, right, row in (("RFP", "CFP", "sum_p", "outn", -300, 1600, -340),
                                                             ("RFN", "CFN", "sum_n", "outp", -340, 1640, -620)):
    feedback = place(resistor, 650, row, {"P": source, "M": output, "B": "vss"}, rotation=3)
    bypass = place(capacitor, 650, row - 140, {"P": source, "M": output}, rotation=3)
    label("vss", *feedback["B"])
    wire(source, (left, 100 if source == "sum_p" else 250), (left, row - 140), bypass["P"])
    wire(source, (left, row), feedback["P"])
    wire(output, bypass["M"], (right, row - 140), (right, 240 if output == "outn" else 300))
    wire(output, feedback["M"], (right, row))
note("RFP, RFN: Rf 99.6 kOhm, Rt centred on the geometric mean of its res and temperature extremes", 400, -300)
note("CFP, CFN: Cf 0.45 pF, Rf Cf pole near 3.5 MHz, so a 10 pF sensor still leaves 1.35 MHz", 400, -830)

# Draw the common-mode sense network between the outputs
for resistor, capacitor, output, row, end in (("RSP", "CSP", "outp", 240, 180), ("RSN", "CSN", "outn", 460, 520)):
    upper = row < 300
    sense = place(resistor, 1800, row, {"P": output, "M": "cm_sense", "B": "vss"}, rotation=2 if upper else 0,
                  flip=int(not upper))
    bypass = place(capacitor, 1960, row, {"P": "cm_sense", "M": output}, rotation=0 if upper else 2,
                   flip=int(not upper))
    label("vss", *sense["B"])
    wire(output, sense["P"], (1800, 300 if upper else 400))
    wire(output, bypass["M"], (1960, 300 if upper else 400))
    wire("cm_sense", sense["M"], (1800, end), (2060, end))
    wire("cm_sense", bypass["P"], (1960, end))
wire("cm_sense", (2060, 520), (2060, 100))
wire("cm_sense", (2060, 120), (2120, 120))
sheet.hang("Cw_cm_sense", 2120, 150, "cm_sense")
note("RSP, RSN: 250 kOhm CM sense, light load beside Rf", 1700, 130)
sheet.notes(1700, 620, "CSP, CSN: 50 fF across the sense resistor", "cancels its pole with the gate load")

# Draw the common-mode error amplifier
error_sense = place("ME1", 2200, 100, {"D": "cmfb", "G": "cm_sense", "S": "cmfb_tail", "B": "vss"})
error_ref = place("ME2", 2420, 100, {"D": "cmfb_ref", "G": "vcm", "S": "cmfb_tail", "B": "vss"}, flip=1)
sheet.body_label(error_sense)
sheet.body_label(error_ref)
wire("cm_sense", (2060, 100), error_sense["G"])
wire("vcm", (2560, 100), error_ref["G"])
error_tail = on_bias("MCTAIL", 2290, "cmfb_tail")
wire("cmfb_tail", error_sense["S"], (2220, 190), (2400, 190), error_ref["S"])
wire("cmfb_tail", (2310, 190), error_tail["D"])
load_sense = sheet.pmos_rail("MPE1", 2200, -100, "cmfb", "cmfb_gate")
load_ref = sheet.pmos_rail("MPE2", 2420, -100, "cmfb_ref", "cmfb_ref", flip=1)
wire("cmfb", load_sense["D"], error_sense["D"])
wire("cmfb_ref", load_ref["D"], error_ref["D"])
wire("cmfb_ref", load_ref["G"], (2440, -40), (2400, -40))
closing = place("RG", 2120, -20, {"P": "cmfb", "M": "cmfb_gate", "B": "vss"}, rotation=2)
label("vss", *closing["B"])
wire("cmfb", closing["P"], (2220, 10))
wire("cmfb_gate", closing["M"], (2120, -100), load_sense["G"])
wire("cmfb", (2220, 40), (2300, 40))
label("cmfb", 2300, 40)
sheet.hang("Cw_cmfb", 2300, 70, "cmfb")
note("MCTAIL: 2 units, 10 uA tail of the CM error amplifier", 2100, 640)
sheet.notes(2100, 230,
            "ME1, ME2: 4/1, 5 uA, narrow and long so the CM loop crosses near the DM loop",
            "ME2 is matched to ME1 and has only a gate on vcm")
sheet.notes(2100, -280,
            "MPE1, MPE2: 5 uA diodes at the load density, set cmfb at balance",
            "and hold equal drain voltages in the pair")
sheet.notes(1700, -380, "RG: 2 kOhm closes the diode off the cmfb net,", "so only the loads have gates on cmfb")
note("Cw: wire load estimates, 20 fF on the summing nodes and outputs, 10 fF elsewhere", -380, 700)

sheet.write()
