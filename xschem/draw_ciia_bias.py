#!/usr/bin/env python3
"""Draw the bias schematic"""

from schematic import Sheet, mos, poly, wire_load

DEVICES = {
    "MENP": mos("pfet_01v8", 0.15, 1, 1),
    "MENN": mos("nfet_01v8", 0.15, 0.5, 1),
    "MTGN": mos("nfet_01v8", 0.15, 1, 1),
    "MTGP": mos("pfet_01v8", 0.15, 1, 1),
    "MOFFN": mos("nfet_01v8", 0.15, 1, 1),
    "MOFFP": mos("pfet_01v8", 0.15, 1, 1),
    "MNREF": mos("nfet_01v8_lvt", 4, 5, 5),
    "MNBUF": mos("nfet_01v8_lvt", 4, 5, 5),
    "MNDAC": mos("nfet_01v8_lvt", 4, 2, 2),
    "MNPB": mos("nfet_01v8_lvt", 4, 1, 1),
    "MNREFOK": mos("nfet_01v8_lvt", 4, 1, 1),
    "MPB": mos("pfet_01v8_lvt", 4, 2, 1),
    "MPTIA": mos("pfet_01v8_lvt", 4, 10, 5),
    "MPCMP": mos("pfet_01v8_lvt", 4, 1.4, 1),
    "MPREFOK": mos("pfet_01v8_lvt", 4, 1, 1),
    **{f"MPLEAK{k}": mos("pfet_01v8", 20, 0.5, 1) for k in range(1, 9)},
    "MPMON": mos("pfet_01v8_lvt", 4, 2, 1),
    "RMONH": poly(22),
    "MPHYS": mos("pfet_01v8", 0.15, 1, 1),
    "RMONF0": poly(28),
    "MNDI": mos("nfet_01v8_lvt", 4, 32, 8),
    **{f"MNZ{k}": mos("nfet_01v8", 8, 3, 1) for k in range(1, 5)},
    **{f"MNC{k}": mos("nfet_01v8", 8, 3, 1) for k in range(1, 5)},
    "MPCEN": mos("pfet_01v8", 0.15, 1, 1),
    "MPGAIN": mos("pfet_01v8_lvt", 1, 1, 1),
    "MNLOAD": mos("nfet_01v8_lvt", 8, 0.5, 1),
    "MNGOFF": mos("nfet_01v8", 0.15, 0.42, 1),
    "MPINV": mos("pfet_01v8", 0.15, 1, 1),
    "MNINV": mos("nfet_01v8", 0.15, 0.5, 1),
    "MNORP1": mos("pfet_01v8", 0.15, 1, 1),
    "MNORP2": mos("pfet_01v8", 0.15, 1, 1),
    "MNORN1": mos("nfet_01v8", 0.15, 0.5, 1),
    "MNORN2": mos("nfet_01v8", 0.15, 0.5, 1),
    "MVCM": mos("pfet_01v8", 0.15, 1, 1),
    **{f"RU{k}": poly(240) for k in range(4)},
    **{f"RL{k}": poly(240) for k in range(4)},
    "CWNG": wire_load("20f"),
    "CWPB": wire_load("15f"),
    "CWIBIAS": wire_load("20f"),
    "CWVCM": wire_load("10f"),
    "CWCMP": wire_load("5f"),
}

VDD = -400
VSS = 700
TOP = -300
BOTTOM = 600
PB_BUS = -360
NG_BUS = 660
GAPS = (-420, -240, -40, 110, 260, 370, 490, 600, 720, 850, 960, 1190, 1350, 1440, 1560, 1700, 1840, 1990)
sheet = Sheet(__file__, DEVICES, VDD, VSS, GAPS)
place, wire, label, note = sheet.place, sheet.wire, sheet.label, sheet.note

sheet.title("Bias, enable and power-good", -700, -700)
sheet.port("iopin", "vdd", -700, VDD, flip=1)
sheet.port("iopin", "vss", -700, VSS, flip=1)
sheet.port("ipin", "ibias", -700, 230)
sheet.port("ipin", "en", -700, -225)
sheet.port("opin", "pg", 1960, 250)
sheet.port("opin", "vcm", 2240, 150)
sheet.port("opin", "itia", 680, -100)
sheet.port("iopin", "idac", 440, 350)
sheet.port("iopin", "ib_buf", 320, 350)
wire("vdd", (-700, VDD), (2120, VDD))
wire("vss", (-700, VSS), (2120, VSS))


def on_row(name, x, drain, gate, nmos):
    # Put a device on its row, its gate on the row's bus or named where it comes from afar
    if nmos:
        rail_device, row, bus, bus_y = sheet.nmos_rail, BOTTOM, "ng", NG_BUS
    else:
        rail_device, row, bus, bus_y = sheet.pmos_rail, TOP, "pb", PB_BUS
    where = rail_device(name, x, row, drain, gate)
    if gate == bus:
        wire(bus, where["G"], (where["G"][0], bus_y))
    elif gate in ("en", "enb", "rsense"):
        label(gate, *where["G"], right=False)
    return where


def sink(name, x, drain, gate="ng"):
    return on_row(name, x, drain, gate, nmos=True)


def source(name, x, drain, gate="pb"):
    return on_row(name, x, drain, gate, nmos=False)


# Draw the enable inverter
upper = sheet.pmos_rail("MENP", -520, TOP, "enb", "en")
lower = place("MENN", -520, -150, {"D": "enb", "G": "en", "S": "vss", "B": "vss"})
sheet.tie_body(lower, "vss")
wire("vss", lower["S"], (-500, -100))
label("vss", -500, -100)
wire("en", upper["G"], lower["G"])
wire("en", (-700, -225), (-540, -225))
wire("enb", upper["D"], lower["D"])
wire("enb", (-500, -225), (-440, -225))
label("enb", -440, -225)
note("Enable and power-down switches", -700, -540, 0.3)
note("MENP, MENN: enable inverter", -700, -40)

# Draw the reference diode and the gate that passes it to ng
reference = sink("MNREF", -320, "ibias", "ibias")
wire("ibias", reference["G"], (-340, 540), (-300, 540))
wire("ibias", reference["D"], (-300, 230))
wire("ibias", (-700, 230), (20, 230))
sheet.hang("CWIBIAS", -200, 290, "ibias", tap=230)
pass_n = place("MTGN", -120, 150, {"D": "ng", "G": "en", "S": "ibias", "B": "vss"})
pass_p = place("MTGP", 40, 150, {"D": "ng", "G": "enb", "S": "ibias", "B": "vdd"}, rotation=2)
sheet.body_label(pass_n)
sheet.body_label(pass_p, "vdd")
label("en", *pass_n["G"], right=False)
label("enb", *pass_p["G"])
wire("ibias", pass_n["S"], (-100, 230))
wire("ibias", pass_p["S"], (20, 230))
wire("ng", pass_n["D"], (-100, 80), (140, 80), (140, NG_BUS))
wire("ng", pass_p["D"], (20, 80))
wire("ng", (140, 370), (80, 370))
sheet.hang("CWNG", 80, 400, "ng")
note("Reference and nmos outputs", -700, 800, 0.3)
note("MNREF: reference diode, 5 uA, one 1 um finger per uA", -700, 850)
note("MTGN, MTGP: pass the reference gate while enabled", -160, 20)
note("CW: wire load estimates", -700, 900)

# Draw the nmos outputs on the ng bus
off_n = sink("MOFFN", 200, "ng", "enb")
wire("ng", off_n["D"], (220, 520), (140, 520))
buffer_sink = sink("MNBUF", 300, "ib_buf")
dac_sink = sink("MNDAC", 420, "idac")
pmos_feed = sink("MNPB", 540, "pb")
wire("ib_buf", buffer_sink["D"], (320, 350))
wire("idac", dac_sink["D"], (440, 350))
wire("ng", (140, NG_BUS), (1360, NG_BUS))
note("MOFFN: pulls the nmos mirror gates to vss when disabled", -100, 760)
sheet.notes(200, 800,
            "MNBUF: 5 uA sunk from the buffer reference",
            "MNDAC: 2 uA sunk from the DAC diode",
            "MNPB: 1 uA into the pmos diode")

# Draw the pmos diode and its outputs on the pb bus
diode = source("MPB", 540, "pb")
wire("pb", pmos_feed["D"], diode["D"])
wire("pb", diode["G"], (520, -240), (560, -240))
off_p = source("MOFFP", 420, "pb", "en")
wire("pb", off_p["D"], (440, -240), (520, -240))
tia_source = source("MPTIA", 660, "itia")
wire("itia", tia_source["D"], (680, -100))
wire("pb", (520, PB_BUS), (1120, PB_BUS))
wire("pb", (560, 100), (620, 100))
sheet.hang("CWPB", 620, 130, "pb")
note("Pmos outputs", 300, -620, 0.3)
sheet.notes(300, -570,
            "MPB: pmos diode, 1 uA, long for the itia copy",
            "MPTIA: 5 uA into the TIA diode, five 2/4 fingers",
            "MOFFP: pulls the pmos mirror gates to vdd when disabled")

# Draw the reference check, 1 uA sunk against 0.5 uA and a leak
check_source = source("MPREFOK", 900, "rsense")
check_sink = sink("MNREFOK", 900, "rsense")
wire("rsense", check_source["D"], check_sink["D"])
label("rsense", 920, 450)
leaks = []
for k in range(1, 9):
    y = TOP + 80 * (k - 1)
    upper_net = "vdd" if k == 1 else f"leak{k - 1}"
    lower_net = "rsense" if k == 8 else f"leak{k}"
    leaks.append(place(f"MPLEAK{k}", 780, y, {"S": upper_net, "D": lower_net, "G": "vss", "B": "vdd"}))
    if k > 1:
        wire(upper_net, leaks[-2]["D"], leaks[-1]["S"])
wire("vdd", leaks[0]["S"], (800, VDD))
sheet.comb("vss", [leak["G"] for leak in leaks], 760, VSS)
sheet.comb("vdd", [leak["B"] for leak in leaks], 820, VDD)
wire("rsense", leaks[-1]["D"], (800, 330), (920, 330))
sheet.notes(600, 900, "MPLEAK1 to MPLEAK8: eight in series, 40 to 130 nA", "leak that holds rsense high without ibias")
note("MNREFOK: 1 uA against 0.5 uA of MPREFOK and the leak", 600, 850)
note("MPREFOK: 0.5 uA, half of MNREFOK from the same reference, so the ratio holds at every corner", 300, -495)

# Draw the supply monitor chain
monitor = source("MPMON", 1020, "mon_s")
hysteresis = place("RMONH", 1040, -150, {"P": "mon_s", "M": "mon_h", "B": "vss"})
shunt = place("MPHYS", 1260, -150, {"S": "mon_s", "D": "mon_h", "G": "vgood_b", "B": "vdd"})
fixed = place("RMONF0", 1040, -20, {"P": "mon_h", "M": "mon_f", "B": "vss"})
label("vss", *hysteresis["B"], right=False)
label("vss", *fixed["B"], right=False)
sheet.body_label(shunt, "vdd")
label("vgood_b", *shunt["G"], right=False)
wire("mon_s", monitor["D"], hysteresis["P"])
wire("mon_s", (1040, -220), (1280, -220), shunt["S"])
wire("mon_h", hysteresis["M"], fixed["P"])
wire("mon_h", shunt["D"], (1280, -80), (1040, -80))
tracking = place("MNDI", 1060, 100, {"D": "mon_f", "G": "mon_f", "S": "mon_z", "B": "vss"}, flip=1)
wire("mon_f", fixed["M"], tracking["D"])
wire("mon_f", tracking["G"], (1080, 40), (1040, 40))
stack = [place(f"MNZ{k}", 1060, 200 + 90 * (k - 1),
               {"D": "mon_z" if k == 1 else f"mon_z{k - 1}", "G": "mon_z", "S": "vss" if k == 4 else f"mon_z{k}",
                "B": "vss"}, flip=1) for k in range(1, 5)]
copy = [place(f"MNC{k}", 1140, 200 + 90 * (k - 1),
              {"D": "cmp" if k == 1 else f"mon_c{k - 1}", "G": "mon_z", "S": "vss" if k == 4 else f"mon_c{k}",
               "B": "vss"}) for k in range(1, 5)]
wire("mon_z", tracking["S"], stack[0]["D"])
wire("mon_z", (1080, 470), (1080, 150), (1040, 150))
for k in range(4):
    wire("mon_z", stack[k]["G"], copy[k]["G"])
    if k:
        wire(f"mon_z{k}", stack[k - 1]["S"], stack[k]["D"])
        wire(f"mon_c{k}", copy[k - 1]["S"], copy[k]["D"])
wire("vss", stack[-1]["S"], (1040, VSS))
wire("vss", copy[-1]["S"], (1160, VSS))
sheet.comb("vss", [tracking["B"]] + [device["B"] for device in stack], 1020, VSS)
sheet.comb("vss", [device["B"] for device in copy], 1180, VSS)
note("Supply detector and power-good", 1000, -700, 0.3)
sheet.notes(1000, -650,
            "The monitor current falls once MPMON runs out of headroom. The trip is taken from the",
            "tightest headroom path of the amplifier (the buffer tail and the common-gate stages at ss and",
            "-20 C), about 1.52 to 1.57 V at ss, 1.42 to 1.53 V at ff. It stays below 1.62 V at 85 C.")
sheet.notes(1000, -550,
            "MPMON: 1 uA monitor current, drops out of saturation at the trip",
            "RMONH: hysteresis share of the margin, shorted while the supply is good",
            "MPHYS: shorts RMONH once the supply is good",
            "RMONF0: 28 um, a small fixed margin, kept short because it follows the resistor corner")
sheet.notes(1000, 760,
            "MNDI: lvt diode in weak inversion, 8 fingers of 4/4 at 1 uA. Its Vgs falls with temperature",
            "as the thresholds of the lvt paths do, and it has no resistor corner.",
            "MNZ1 to MNZ4: four in series, W 3 at 1 uA, low density, so with MNDI",
            "the trip tracks the lvt paths over temperature",
            "MNC1 to MNC4: copy of the monitor current into the comparator, sized as MNZ")

# Draw the comparator load, its gain stage and the inverter
threshold = source("MPCMP", 1140, "cmp")
wire("cmp", threshold["D"], copy[0]["D"])
hold_high = source("MPCEN", 1300, "cmp", "en")
wire("cmp", hold_high["D"], (1320, -240), (1160, -240))
wire("cmp", (1160, 40), (1220, 40))
sheet.hang("CWCMP", 1220, 70, "cmp")
gain = source("MPGAIN", 1380, "vgood", "cmp")
wire("cmp", (1160, -20), (1360, -20), gain["G"])
gain_load = sink("MNLOAD", 1380, "vgood")
hold_low = sink("MNGOFF", 1500, "vgood", "enb")
wire("vgood", gain["D"], gain_load["D"])
wire("vgood", hold_low["D"], (1520, 540), (1400, 540))
inverter_p = source("MPINV", 1620, "vgood_b", "vgood")
inverter_n = sink("MNINV", 1620, "vgood_b", "vgood")
wire("vgood", inverter_p["G"], inverter_n["G"])
wire("vgood", (1400, 200), (1600, 200))
wire("vgood_b", inverter_p["D"], inverter_n["D"])
sheet.notes(1000, -450, "MPCMP: 0.7 uA threshold, 70 % of the monitor current", "MPCEN: holds cmp high while disabled")
sheet.notes(1300, 885,
            "MPGAIN: gain stage, trips close to vdd, far above the low level of cmp",
            "MNLOAD: about 0.25 uA load of the gain stage",
            "MNGOFF: holds vgood low while disabled",
            "MPINV, MNINV: inverter, high while the supply is low")

# Draw the nor of the two fault flags
nor_upper = source("MNORP1", 1760, "nor_m", "vgood_b")
nor_series = place("MNORP2", 1800, -180, {"S": "nor_m", "D": "pg", "G": "rsense", "B": "vdd"}, flip=1)
nor_left = sink("MNORN1", 1760, "pg", "vgood_b")
nor_right = sink("MNORN2", 1880, "pg", "rsense")
sheet.body_label(nor_series, "vdd")
label("rsense", *nor_series["G"])
wire("nor_m", nor_upper["D"], nor_series["S"])
wire("pg", nor_series["D"], nor_left["D"])
wire("pg", nor_right["D"], (1900, 540), (1780, 540))
wire("vgood_b", nor_upper["G"], (1740, 100), nor_left["G"])
wire("vgood_b", (1640, 100), (1740, 100))
label("vgood_b", 1690, 100)
wire("pg", (1780, 250), (1960, 250))
note("MNORP1, MNORP2, MNORN1, MNORN2: nor of the two fault flags", 1600, 985)

# Draw the output common-mode divider
divider_switch = source("MVCM", 2080, "vtop", "enb")
chain = ["vtop", "vu1", "vu2", "vu3", "vcm", "vl1", "vl2", "vl3", "vss"]
names = [f"RU{k}" for k in range(4)] + [f"RL{k}" for k in range(4)]
resistors = [place(name, 2100, -200 + 100 * k, {"P": chain[k], "M": chain[k + 1], "B": "vss"})
             for k, name in enumerate(names)]
wire("vtop", divider_switch["D"], resistors[0]["P"])
for k in range(1, 8):
    wire(chain[k], resistors[k - 1]["M"], resistors[k]["P"])
wire("vss", resistors[-1]["M"], (2100, VSS))
sheet.comb("vss", [resistor["B"] for resistor in resistors], 2060, VSS)
wire("vcm", (2100, 150), (2240, 150))
sheet.hang("CWVCM", 2180, 210, "vcm", tap=150)
note("Output common-mode divider", 2160, -520, 0.3)
sheet.notes(2160, -470,
            "MVCM: disconnects the divider when disabled",
            "RU0 to RU3: upper half, about 1 uA",
            "RL0 to RL3: lower half, matched to the upper")

sheet.write()
