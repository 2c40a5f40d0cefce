#!/usr/bin/env python3
"""Draw the comparator schematic"""

from schematic import Sheet, mos, wire_load

DEVICES = {
    "M1": mos("nfet_01v8", 2, 8, 2),
    "M2": mos("nfet_01v8", 2, 8, 2),
    "MT": mos("nfet_01v8", 0.15, 2, 1),
    "M3": mos("nfet_01v8", 0.5, 2, 1),
    "M4": mos("nfet_01v8", 0.5, 2, 1),
    "M5": mos("pfet_01v8", 0.5, 2, 1),
    "M6": mos("pfet_01v8", 0.5, 2, 1),
    "M7": mos("pfet_01v8", 0.15, 1, 1),
    "M8": mos("pfet_01v8", 0.15, 1, 1),
    "M9": mos("pfet_01v8", 0.15, 1, 1),
    "M10": mos("pfet_01v8", 0.15, 1, 1),
    "MIa1": mos("pfet_01v8", 0.35, 0.42, 1),
    "MIa2": mos("nfet_01v8", 0.35, 0.42, 1),
    "MIa3": mos("pfet_01v8", 0.35, 0.42, 1),
    "MIa4": mos("nfet_01v8", 0.35, 0.42, 1),
    "MIb1": mos("pfet_01v8", 0.35, 0.42, 1),
    "MIb2": mos("nfet_01v8", 0.35, 0.42, 1),
    "MIb3": mos("pfet_01v8", 0.35, 0.42, 1),
    "MIb4": mos("nfet_01v8", 0.35, 0.42, 1),
    "MA1": mos("pfet_01v8", 0.35, 0.84, 1),
    "MA2": mos("pfet_01v8", 0.35, 0.84, 1),
    "MA3": mos("nfet_01v8", 0.35, 0.84, 1),
    "MA4": mos("nfet_01v8", 0.35, 0.84, 1),
    "MB1": mos("pfet_01v8", 0.35, 0.84, 1),
    "MB2": mos("pfet_01v8", 0.35, 0.84, 1),
    "MB3": mos("nfet_01v8", 0.35, 0.84, 1),
    "MB4": mos("nfet_01v8", 0.35, 0.84, 1),
    "Cwouta": wire_load("5f"),
    "Cwoutb": wire_load("5f"),
    "Cwclk": wire_load("10f"),
    "Cwq": wire_load("10f"),
}

VDD = -300
VSS = 400
sheet = Sheet(__file__, DEVICES, VDD, VSS)
place, wire, label, note = sheet.place, sheet.wire, sheet.label, sheet.note

sheet.title("StrongARM comparator", -640, -560)
sheet.port("iopin", "vdd", -640, VDD, flip=1)
sheet.port("iopin", "vss", -640, VSS, flip=1)
sheet.port("ipin", "inp", -640, 80)
sheet.port("ipin", "inn", -640, 170)
sheet.port("ipin", "clk", -640, 330)
sheet.port("opin", "q", 1660, -210)


# Draw the input pair and its clocked tail
pair_left = place("M1", -120, 80, {"D": "xp", "G": "inp", "S": "tail", "B": "vss"})
pair_right = place("M2", 120, 80, {"D": "xn", "G": "inn", "S": "tail", "B": "vss"}, flip=1)
sheet.body_label(pair_left)
sheet.body_label(pair_right)
wire("inp", (-640, 80), pair_left["G"])
wire("inn", (-640, 170), (160, 170), (160, 80), pair_right["G"])
tail = sheet.nmos_rail("MT", -20, 240, "tail", "clk")
wire("tail", pair_left["S"], (-100, 140), (100, 140), pair_right["S"])
wire("tail", (0, 140), tail["D"])
sheet.notes(180, 60,
            "M1, M2: 8/2 (16 um2), 1.2 mV sigma of the pair",
            "with the kit 3.36 mV um, regular Vt for its lower mismatch")
note("MT: 2/0.15, fast tail switch, the pair sets the current", 40, 290)

# Draw the cross-coupled latch
latch_left = place("M3", -80, -60, {"D": "outa", "G": "outb", "S": "xp", "B": "vss"}, flip=1)
latch_right = place("M4", 80, -60, {"D": "outb", "G": "outa", "S": "xn", "B": "vss"})
load_left = sheet.pmos_rail("M5", -80, -200, "outa", "outb", flip=1)
load_right = sheet.pmos_rail("M6", 80, -200, "outb", "outa")
for latch, load, pair in ((latch_left, load_left, pair_left), (latch_right, load_right, pair_right)):
    sheet.body_label(latch)
    wire("outa" if latch is latch_left else "outb", load["D"], latch["D"])
    wire("xp" if latch is latch_left else "xn", latch["S"], pair["D"])
wire("outb", load_left["G"], latch_left["G"])
wire("outa", load_right["G"], latch_right["G"])
wire("outb", (-60, -130), (100, -130))
wire("outa", (-100, -110), (60, -110))
note("M3, M4: 2/0.5, cascode at first so their offset counts little", -420, 30)
note("M5, M6: 2/0.5, 1 um2 each to hold their offset share under 1 mV", 130, -270)

# Draw the reset switches and the clock line
reset_a = sheet.pmos_rail("M7", -280, -200, "outa", "clk")
reset_b = sheet.pmos_rail("M8", 280, -200, "outb", "clk", flip=1)
reset_xp = sheet.pmos_rail("M9", -400, -60, "xp", "clk")
reset_xn = sheet.pmos_rail("M10", 400, -60, "xn", "clk", flip=1)
wire("outa", reset_a["D"], load_left["D"])
wire("outb", reset_b["D"], load_right["D"])
wire("xp", reset_xp["D"], (-380, 10), (-100, 10))
wire("xn", reset_xn["D"], (380, 10), (100, 10))
wire("clk", reset_a["G"], (-480, -200), (-480, 330), (480, 330), (480, -200), reset_b["G"])
wire("clk", reset_xp["G"], (-480, -60))
wire("clk", reset_xn["G"], (480, -60))
wire("clk", tail["G"], (-480, 240))
wire("clk", (-640, 330), (-480, 330))
sheet.notes(-640, -150, "M7 to M10: 1/0.15, reset in a few ns, xp and xn", "reset too so no decision is remembered")
sheet.hang("Cwclk", -560, 360, "clk", tap=330, rail=VSS)

# Carry the latch outputs to the buffer strips
wire("outa", latch_right["G"], (60, 20), (620, 20), (620, -150), (740, -150))
wire("outb", reset_b["D"], (540, -170), (540, 200), (740, 200))
sheet.hang("Cwouta", 580, 80, "outa", tap=20, rail=VSS)
sheet.hang("Cwoutb", 620, 260, "outb", tap=200, rail=VSS)
note("Cw: wire load estimates, latch nodes 5 fF, clk and q 10 fF", -640, 460)

# Draw the rails
wire("vdd", (-640, VDD), (1320, VDD))
wire("vss", (-640, VSS), (1600, VSS))
wire("vss", (720, 0), (1320, 0))
label("vss", 720, 0, right=False)
wire("vdd", (720, 50), (1320, 50))
label("vdd", 720, 50, right=False)

# Draw the two buffer strips, outa above and outb below
STRIPS = (("MIa", "MA", "outa", "seta", "q", "qb", "na", -300, 0),
          ("MIb", "MB", "outb", "setb", "qb", "q", "nb", 50, VSS))
drains = {}
for inverter, nand, source, setting, output, other, middle, top, bottom in STRIPS:
    pmos_y, nmos_y, stack_y, middle_y = top + 60, bottom - 70, bottom - 150, top + 150
    sheet.rails.update(vdd=top, vss=bottom)

    # Invert twice, so the NAND load stays off the latch
    for stage, (gate, drain) in enumerate(((source, f"{source}_n"), (f"{source}_n", setting))):
        x = 760 + 150 * stage
        upper = sheet.pmos_rail(f"{inverter}{2 * stage + 1}", x, pmos_y, drain, gate)
        lower = sheet.nmos_rail(f"{inverter}{2 * stage + 2}", x, nmos_y, drain, gate)
        wire(gate, upper["G"], lower["G"])
        wire(drain, upper["D"], lower["D"])
    wire(f"{source}_n", (780, middle_y), (890, middle_y))

    # Draw the NAND gate of this side
    pull_set = sheet.pmos_rail(f"{nand}1", 1060, pmos_y, output, setting)
    pull_other = sheet.pmos_rail(f"{nand}2", 1210, pmos_y, output, other)
    series_top = place(f"{nand}3", 1210, stack_y, {"D": output, "G": other, "S": middle, "B": "vss"})
    series_bottom = sheet.nmos_rail(f"{nand}4", 1210, nmos_y, middle, setting)
    sheet.body_label(series_top)
    wire(output, pull_set["D"], pull_other["D"], series_top["D"])
    wire(middle, series_top["S"], series_bottom["D"])
    wire(other, pull_other["G"], series_top["G"])
    wire(setting, pull_set["G"], (1040, nmos_y), series_bottom["G"])
    wire(setting, (930, middle_y), (1040, middle_y))
    drains[output] = pull_other["D"]

# Cross-couple the NAND gates
wire("q", drains["q"], (1660, -210))
wire("q", (1400, -210), (1400, 70), (1190, 70), (1190, 110))
wire("qb", drains["qb"], (1460, 140), (1460, -280), (1190, -280), (1190, -240))
sheet.hang("Cwq", 1600, -120, "q", tap=-210, rail=VSS)
note("Buffers and NAND latch", 720, -400, 0.3)
note("MIa1 to MIb4: inverters 0.42/0.35, small equal load, L 0.35 for low leakage at ff_hot", 720, -370)
sheet.notes(1280, 470,
            "MA1 to MB4: NAND pair, 0.84/0.35, drives one buf_2 input.",
            "Minimum L leaked 75 nA through the off PMOS pair at ff_hot.")
sheet.notes(720, 530,
            "Two inverters per side keep the NAND gates, whose input load follows the held state, off outa and outb.",
            "Driven directly, that load gave about 1 mV of state-dependent offset at ff_hot.")

sheet.write()
