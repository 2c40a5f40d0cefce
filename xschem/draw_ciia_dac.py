#!/usr/bin/env python3
"""Draw the trim DAC schematic"""

from schematic import Sheet, mos, wire_load

UNIT = mos("pfet_01v8_lvt", 16, 0.5, 1)
SWITCH_WIDTHS = (0.5, 0.5, 0.5, 1, 2, 4)
INVERTER_P = mos("pfet_01v8", 0.15, 0.42, 1)
INVERTER_N = mos("nfet_01v8", 0.15, 0.42, 1)

# Build the device list in the order of the netlist
DEVICES = {f"MR{k}": UNIT for k in range(32)}
DEVICES["MCR"] = mos("pfet_01v8_lvt", 1.25, 32, 32)
for group, width in enumerate(SWITCH_WIDTHS):
    DEVICES.update({f"MU{group}_{k}": UNIT for k in range(2 ** group)})
    DEVICES[f"MC{group}"] = mos("pfet_01v8_lvt", 1.25, 2 ** group, 2 ** group)
    DEVICES[f"MSP{group}"] = mos("pfet_01v8_lvt", 0.35, width, 1)
    DEVICES[f"MSN{group}"] = mos("pfet_01v8_lvt", 0.35, width, 1)
    DEVICES[f"MIP{group}"] = INVERTER_P
    DEVICES[f"MIN{group}"] = INVERTER_N
DEVICES.update({f"MK{k}": UNIT for k in range(8)})
DEVICES.update({
    "MNB": mos("nfet_01v8", 12, 8, 16),
    "MNP": mos("nfet_01v8", 12, 31.5, 63),
    "MNN": mos("nfet_01v8", 12, 31.5, 63),
    "MNC": mos("nfet_01v8", 12, 4, 8),
    "MPB1": mos("pfet_01v8_lvt", 16, 1.2, 1),
    "MPB2": mos("pfet_01v8_lvt", 16, 1.2, 1),
    "Cwidac": wire_load("30f"),
    "Cwvbc": wire_load("20f"),
    "Cwsump": wire_load("20f"),
    "Cwsumn": wire_load("20f"),
    "MUH": UNIT,
    "MCH": mos("pfet_01v8_lvt", 1.25, 1, 1),
    "MSHN": mos("pfet_01v8_lvt", 0.35, 0.5, 1),
    "MSHD": mos("pfet_01v8_lvt", 0.35, 0.5, 1),
    "MIPH": INVERTER_P,
    "MINH": INVERTER_N,
    "Cwhold": wire_load("10f"),
})

VDD = -500
VSS = 500
GATE_BUS = -460
UNIT_ROW = -400
DRAIN_LINE = -330
CASCODE_BUS = -260
CASCODE_ROW = -200
SPLIT_LINE = -120
SWITCH_ROW = -60
SUM_P = 60
SUM_N = 120
INVERTER_P_ROW = 250
NMOS_ROW = 380
BIAS_BUS = 440
PITCH = 120
sheet = Sheet(__file__, DEVICES, VDD, VSS)
place, wire, label, note = sheet.place, sheet.wire, sheet.label, sheet.note


def units(names, x0, drain):
    # Draw a row of unit sources on the idac gate bus, drains joined below
    wheres = []
    for k, name in enumerate(names):
        where = sheet.pmos_rail(name, x0 + PITCH * k, UNIT_ROW, drain, "idac")
        wire("idac", where["G"], (where["G"][0], GATE_BUS))
        wire(drain, where["D"], (where["D"][0], DRAIN_LINE))
        wheres.append(where)
    if len(wheres) > 1:
        wire(drain, (wheres[0]["D"][0], DRAIN_LINE), (wheres[-1]["D"][0], DRAIN_LINE))
    return wheres


def cascode(name, x, source, drain):
    # Cascode under the first unit, gate on the vbc bus
    where = place(name, x, CASCODE_ROW, {"S": source, "D": drain, "G": "vbc", "B": "vdd"})
    sheet.body_label(where, "vdd")
    wire("vbc", where["G"], (x - 20, CASCODE_BUS))
    wire(source, where["S"], (x + 20, DRAIN_LINE))
    wire(drain, where["D"], (x + 20, SPLIT_LINE))
    return where


def steer(x, names, nets, control, complement):
    # Draw the switch pair, the inverter for the complement and the control input
    left_name, right_name, upper_name, lower_name = names
    left_net, right_net, split = nets
    left = place(left_name, x - 120, SWITCH_ROW, {"S": split, "D": left_net, "G": complement, "B": "vdd"})
    right = place(right_name, x + 160, SWITCH_ROW, {"S": split, "D": right_net, "G": control, "B": "vdd"}, flip=1)
    wire(split, left["S"], (x - 100, SPLIT_LINE), (x + 140, SPLIT_LINE), right["S"])
    wire("vdd", left["B"], (x - 80, SWITCH_ROW), (x - 80, -10), (x + 120, -10), (x + 120, SWITCH_ROW), right["B"])
    label("vdd", x + 20, -10)
    wire(left_net, left["D"], (x - 100, VSS if left_net == "vss" else SUM_P))
    wire(right_net, right["D"], (x + 140, SUM_N))
    upper = place(upper_name, x + 200, INVERTER_P_ROW, {"S": "vdd", "D": complement, "G": control, "B": "vdd"})
    lower = sheet.nmos_rail(lower_name, x + 200, NMOS_ROW, complement, control)
    sheet.tie_body(upper, "vdd")
    wire("vdd", upper["S"], (x + 220, 190))
    label("vdd", x + 220, 190)
    wire(complement, upper["D"], lower["D"])
    wire(complement, (x + 220, 310), (x - 140, 310), left["G"])
    wire(control, right["G"], (x + 180, 470))
    inputs.append((control, x + 180))


# Draw the rails and pins
sheet.title("Trim DAC, 6 bits of 62.5 nA units with a half step", -300, -900)
sheet.port("iopin", "vdd", -300, VDD, flip=1)
sheet.port("iopin", "vss", -300, VSS, flip=1)
inputs = []

# Draw the reference, its cascode diode and the idac pin
reference = units([f"MR{k}" for k in range(32)], 0, "sref")
reference_cascode = cascode("MCR", 0, "sref", "idac")
wire("idac", (20, SPLIT_LINE), (-80, SPLIT_LINE), (-80, GATE_BUS))
wire("idac", (-300, SPLIT_LINE), (-80, SPLIT_LINE))
sheet.hang("Cwidac", -160, -60, "idac", tap=SPLIT_LINE)
note("Reference: 32 lvt units as the DAC units (separate instances, so the corner width terms match).", 0, -700, 0.25)
note("Diode through the cascode MCR so the units see the same Vsd as the output units.", 0, -660, 0.25)
note("MCR: 32 cascode fingers as the 32 group, same density", 60, -150)

# Draw the six binary groups, each with its cascode and switch pair
x = 32 * PITCH + 300
first_group = x
for group, width in enumerate(SWITCH_WIDTHS):
    count = 2 ** group
    units([f"MU{group}_{k}" for k in range(count)], x, f"s{group}")
    cascode(f"MC{group}", x, f"s{group}", f"c{group}")
    steer(x, (f"MSP{group}", f"MSN{group}", f"MIP{group}", f"MIN{group}"), ("sum_p", "sum_n", f"c{group}"),
          f"d{group}", f"db{group}")
    note(f"Group {group}: {count} unit{'s' if count > 1 else ''}", x - 100, -660, 0.3)
    note(f"MC{group}: {count} finger{'s' if count > 1 else ''} W 1 L 1.25", x - 100, -610)
    note(f"MSP{group}, MSN{group}: W {width:g} L 0.35", x - 100, -585)
    x += max(PITCH * count, 400) + 200
sheet.notes(first_group - 100, -800,
            "MU0_0 to MU5_31: units W 0.5 L 16, lvt, 62.5 nA each at gm/Id near 8, so sigma(I) is near 2 %.",
            "lvt leaves Vsg near 0.9 V at ss and -20 C (1.2 V for the regular device), so MNDAC keeps",
            "its Vds below the supply detector's trip. Separate instances for independent draws.")
note("MC0 to MC5: lvt at the density of MCR. One draw per group is enough because cascode mismatch hardly moves the"
     " current. lvt keeps vbc above the Vdsat of MNC at 1.62 V.", first_group - 100, 560)
note("MSP0 to MSN5: lvt switch pairs, because the regular device with body effect barely turns on from 1.2 V at"
     " ss_cold", first_group - 100, 590)
note("MIP0 to MIN5, MIPH, MINH: minimum inverters for the complement", first_group - 100, 620)

# Draw the half step, steered into sum_n during the search and into vss once held
half = x
units(["MUH"], half, "sh")
cascode("MCH", half, "sh", "ch")
steer(half, ("MSHD", "MSHN", "MIPH", "MINH"), ("vss", "sum_n", "ch"), "hold", "holdb")
wire("hold", (half + 180, 170), (half + 300, 170))
sheet.hang("Cwhold", half + 300, 200, "hold")
sheet.notes(half - 100, -800,
            "Half step: one more unit, into sum_n while hold is low",
            "(search), into vss once the code is held. It moves the",
            "search's decision point by half a step, so the held",
            "residual lies either side of zero.")
sheet.notes(half - 100, -660,
            "MUH: the 64th unit, same size and density as the others,",
            "so its 62.5 nA into one node is half a step at the input")
note("MCH: cascode as MC0, the same Vsd for MUH as for the units", half - 100, 650)
sheet.notes(half - 100, 680,
            "MSHN, MSHD: switch pair as MSP0 and MSN0. MSHD dumps the unit to vss,",
            "where ch sits a threshold above ground and MCH stays saturated.")

# Draw the cascode bias, a stacked lvt diode and its 90 nA sink
bias_x = half + 560
upper = sheet.pmos_rail("MPB1", bias_x, UNIT_ROW, "vbm", "vbc")
lower = place("MPB2", bias_x, UNIT_ROW + 100, {"S": "vbm", "D": "vbc", "G": "vbc", "B": "vdd"})
sheet.body_label(lower, "vdd")
wire("vbm", upper["D"], lower["S"])
wire("vbc", upper["G"], lower["G"], (bias_x - 20, CASCODE_BUS))
wire("vbc", (-20, CASCODE_BUS), (bias_x + 20, CASCODE_BUS))
cascode_sink = sheet.nmos_rail("MNC", bias_x, NMOS_ROW, "vbc", "vbn")
wire("vbc", lower["D"], cascode_sink["D"])
sheet.hang("Cwvbc", bias_x - 100, -200, "vbc", tap=CASCODE_BUS)
sheet.notes(bias_x - 100, -780,
            "MPB1, MPB2: stacked lvt W 1.2 L 16, one W/L 1/27 diode at 90 nA,",
            "tracks the lvt cascodes. It holds the units about 0.15 V above",
            "their Vdsat and leaves the rest to the cascodes,",
            "which run out first at a low supply.")
sheet.notes(bias_x - 100, 740,
            "MNC: 8 fingers, about 90 nA for the cascode bias. Its total W lies in another",
            "model bin than MNB, so it is not an exact half. Only the order of the current matters here.")

# Draw the copy into MNB and the matched common-mode returns
copy_x = bias_x + 300
units([f"MK{k}" for k in range(8)], copy_x, "vbn")
diode = sheet.nmos_rail("MNB", copy_x, NMOS_ROW, "vbn", "vbn")
return_p = sheet.nmos_rail("MNP", copy_x + 200, NMOS_ROW, "sum_p", "vbn")
return_n = sheet.nmos_rail("MNN", copy_x + 400, NMOS_ROW, "sum_n", "vbn")
wire("vbn", (copy_x + 20, DRAIN_LINE), diode["D"])
wire("vbn", diode["G"], (copy_x - 20, 320), (copy_x + 20, 320))
for device in (cascode_sink, diode, return_p, return_n):
    wire("vbn", device["G"], (device["G"][0], BIAS_BUS))
wire("vbn", (bias_x - 20, BIAS_BUS), (copy_x + 380, BIAS_BUS))
wire("sum_p", return_p["D"], (copy_x + 220, SUM_P))
wire("sum_n", return_n["D"], (copy_x + 420, SUM_N))
wire("idac", (-80, GATE_BUS), (copy_x + 7 * PITCH - 20, GATE_BUS))
note("Copy: 8 lvt units into MNB (0.5 uA). No cascode here, so this branch has no start-up loop.", copy_x - 100,
     -620, 0.25)
note("MNB: 16 fingers W 0.5 L 12 at 0.5 uA, moderate inversion, long for low noise", copy_x - 100, 560)
sheet.notes(copy_x - 100, 590,
            "MNP, MNN: 63 fingers as MNB, so 63/16 of 0.5 uA is 1.97 uA,",
            "378 um2 each holds their difference under 10 nA sigma")

# Draw the summing rails out to their pins
end = copy_x + 8 * PITCH + 200
wire("sum_p", (first_group - 340, SUM_P), (end, SUM_P))
wire("sum_n", (first_group - 240, SUM_N), (end, SUM_N))
sheet.hang("Cwsump", first_group - 320, 120, "sum_p", tap=SUM_P)
sheet.hang("Cwsumn", first_group - 220, 180, "sum_n", tap=SUM_N)
wire("vdd", (-300, VDD), (end, VDD))
wire("vss", (-300, VSS), (end, VSS))
sheet.notes(-300, 560,
            "Cw: wire load estimates. Unit gate line across 103 devices 30 fF, cascode gate 20 fF,",
            "summing rails 20 fF each, hold line from its driver 10 fF")

# Put the pins in the order of the subcircuit
sheet.port("iopin", "sum_p", end, SUM_P)
sheet.port("iopin", "sum_n", end, SUM_N)
sheet.port("iopin", "idac", -300, SPLIT_LINE, flip=1)
for net, x in inputs:
    sheet.port("ipin", net, x, 470)

sheet.write()
