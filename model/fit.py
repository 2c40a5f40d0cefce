"""Model parameters from the block runs"""

import math
import re
from pathlib import Path

import numpy as np

DAC_STEP = 62.5e-9
FULL_SCALE = 4e-6
PIN_BAND = 20e6
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FitError(Exception):
    pass


def read_table(path, columns, min_rows=2):
    """Columns of a whitespace table with a header line, by name.

    The first column is the scale and is returned under the name "scale", whatever
    its header says, because ngspice names it after the swept source.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"missing block output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path.name} is empty")
    header = lines[0]
    names = ["scale"] + header[1:]
    missing = [name for name in columns if name not in names]
    if missing:
        raise FitError(f"{path.name} has no column {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise FitError(f"{path.name} line {number} has {len(words)} values, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FitError(f"{path.name} line {number} is not numeric") from None
    if len(rows) < min_rows:
        raise FitError(f"{path.name} holds {len(rows)} rows, expected at least {min_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path.name} holds values that are not finite")
    return {name: data[:, names.index(name)] for name in ["scale"] + list(columns)}


def read_figures(path, names):
    """Figures printed as "name = value" in a log."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"missing block log {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"{path.name}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{path.name} prints no {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise FitError(f"{path.name}: {name} is not finite")
    return found


def polynomial(x, y, degree):
    """Least-squares coefficients, lowest order first."""
    if len(x) <= degree:
        raise FitError(f"{len(x)} points cannot fit degree {degree}")
    return np.polynomial.polynomial.polyfit(x, y, degree)


def normalised(coefficients, full_scale=FULL_SCALE):
    """Offset, slope and the bow terms k2, k3 of y = slope * x * (1 + k2 x/fs + k3 (x/fs)^2) + offset."""
    offset, slope, second, third = coefficients
    if slope == 0:
        raise FitError("slope is zero")
    return offset, slope, second * full_scale / slope, third * full_scale ** 2 / slope


def pole_frequency(frequency, magnitude, tolerance=0.05):
    """Corner of the one-pole response that best fits a magnitude table.

    The first point sets the low-frequency level, and every point down to the -3 dB
    crossing is fitted by least squares to (level / magnitude)^2 - 1 = (f / corner)^2,
    so the roll-off below the crossing counts as well as the crossing itself.
    """
    if len(frequency) != len(magnitude) or len(frequency) < 4:
        raise FitError("the AC table is too short for a pole")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError("the AC table's frequencies do not rise from above zero")
    if np.any(magnitude <= 0):
        raise FitError("magnitude is not positive")

    # Take the band from the first point to the -3 dB crossing
    level = magnitude[0]
    below = np.nonzero(magnitude < level / math.sqrt(2))[0]
    if len(below) == 0:
        raise FitError("the response never falls by 3 dB")
    band = slice(0, below[0])
    excess = (level / magnitude[band]) ** 2 - 1
    squared = frequency[band] ** 2
    if np.count_nonzero(excess > 0.02) < 3:
        raise FitError("the AC table holds too few points on the roll-off")

    # Fit the corner, then refuse a response that is not one pole in the band
    inverse = np.sum(excess * squared) / np.sum(squared ** 2)
    if not inverse > 0:
        raise FitError("the response does not roll off")
    corner = 1 / math.sqrt(inverse)
    fitted = level / np.sqrt(1 + squared / corner ** 2)
    deviation = np.max(np.abs(fitted / magnitude[band] - 1))
    if deviation > tolerance:
        raise FitError(f"the response departs {100 * deviation:.3g} % from one pole below its -3 dB point")
    return corner


def pin_capacitance(frequency, conductance, susceptance, band=PIN_BAND, tolerance=0.1):
    """Capacitance of each pin from the imaginary part of its differential admittance.

    The susceptance is fitted by least squares to 2 pi f C up to the band's edge, and a
    pin whose susceptance departs from that line where it is large enough to read
    (above a hundredth of the conductance) is refused.
    """
    inside = frequency <= band
    if np.count_nonzero(inside) < 4:
        raise FitError("the pin admittance table holds too few points in its band")
    omega = 2 * math.pi * frequency[inside]
    capacitance = np.sum(omega * susceptance[inside]) / np.sum(omega ** 2)
    if not capacitance > 0:
        raise FitError("the pins are not capacitive")
    readable = np.abs(susceptance[inside]) > 0.01 * np.abs(conductance[inside])
    if np.count_nonzero(readable) < 3:
        raise FitError("the pin susceptance is too small to read in its band")
    deviation = np.max(np.abs(susceptance[inside][readable] / (omega[readable] * capacitance) - 1))
    if deviation > tolerance:
        raise FitError(f"the pin susceptance departs {100 * deviation:.3g} % from one capacitance")
    return capacitance


def fit_pins(levels, gain):
    """Common-gate conductance, its fall with the common-mode current, and the loss at each pin.

    levels holds the pin conductance, current gain, transadmittance corner and common-gate
    current at the corner's icm (first row) and at other common-mode currents. The gain
    falls as the pin conductance does, because a fixed conductance at the pin takes a
    larger share: gain = mirror_gain * (1 - g_loss / pin_g). The rest of the pin conductance is the
    common-gate stage's, whose logarithm is fitted as a line in the pin current through
    the corner's own point.
    """
    if len(levels["scale"]) < 2 or levels["scale"][0] != 0:
        raise FitError("the pin table must start at the corner's icm and hold another level")
    current, conductance = levels["pin_cm"], levels["pin_g"]
    if np.ptp(current) < 5e-6:
        raise FitError("the pin table spans less than 5 uA of common-mode current")
    if np.any(conductance <= 0) or np.any(levels["i_cg"] <= 0):
        raise FitError("the pin table holds a conductance or common-gate current that is not positive")
    intercept, slope = polynomial(1 / conductance, levels["gain"], 1)
    g_loss = -slope / intercept
    if not abs(g_loss) < 0.5 * conductance.min():
        raise FitError(f"a loss conductance of {g_loss * 1e6:.4g} uS is not a small part of the pin's")
    g_cg = conductance - g_loss
    step = current - current[0]
    fall = -np.sum(step * np.log(g_cg / g_cg[0])) / np.sum(step ** 2)
    share = g_cg[0] / conductance[0]

    # Fit the transadmittance corner as a power of the common-gate current
    if np.any(levels["corner"] <= 0):
        raise FitError("the pin table holds a corner frequency that is not positive")
    relative = np.log(g_cg / g_cg[0])
    power = np.sum(relative * np.log(levels["corner"] / levels["corner"][0])) / np.sum(relative ** 2)
    return {
        "i_cg_ref": levels["i_cg"][0],
        "v_cg": levels["i_cg"][0] / g_cg[0],
        "cg_fall": fall,
        "f_buffer_power": power,
        "g_loss": g_loss,
        "mirror_gain": gain / share,
        "rin_dm": 1 / conductance[0],
    }


def fit_buffer(dc, cm, ac, levels, full_scale=FULL_SCALE):
    inside = np.abs(dc["pin_diff"]) <= 1.1 * full_scale
    if np.count_nonzero(inside) < 6 or dc["pin_diff"].min() > -full_scale or dc["pin_diff"].max() < full_scale:
        raise FitError("the buffer sweep does not cover the full scale at the pins")
    pin = dc["pin_diff"][inside]
    offset, gain, k2, k3 = normalised(polynomial(pin, dc["sum_diff"][inside], 3), full_scale)

    # Read the pin voltage, current and supply at balance
    def zero(values):
        return np.polynomial.polynomial.polyval(0.0, polynomial(pin, values[inside], 2))

    # Take the common-mode step, less the differential current that it moved
    if len(cm["pin_cm"]) != 2:
        raise FitError("the common-mode run must have two points")
    cm_step = cm["pin_cm"][1] - cm["pin_cm"][0]
    if abs(cm_step) < 1e-9:
        raise FitError("the common-mode step moved no current")
    diff_step = (cm["sum_diff"][1] - cm["sum_diff"][0]) - gain * (cm["pin_diff"][1] - cm["pin_diff"][0])
    result = fit_pins(levels, gain)
    result.update({
        "buffer_gain": gain,
        "buffer_k2": k2,
        "buffer_k3": k3,
        "input_offset": offset / gain,
        "rin_cm": (cm["pin_vcm"][1] - cm["pin_vcm"][0]) / cm_step,
        "cm_gain": 0.5 * diff_step / cm_step,
        "vpin": zero(dc["pin_vcm"]),
        "icm_ref": zero(dc["pin_cm"]),
        "c_pin": pin_capacitance(ac["scale"], ac["pin_g"], ac["pin_b"]),
        "f_buffer": pole_frequency(ac["scale"], ac["transfer"]),
        "idd_buffer": zero(dc["supply"]),
    })
    return result


def extreme(values, highest):
    """Highest or lowest value of a sweep, where the output stops following the drive.

    The extreme must be a turning point inside the sweep, or else a plateau at its end
    (a last step under a tenth of the first), so that a sweep which stops short of the
    limit raises.
    """
    k = int(np.argmax(values) if highest else np.argmin(values))
    first_step = abs(values[1] - values[0])
    if k == 0 or first_step == 0:
        raise FitError("the output does not move away from its start")
    if k == len(values) - 1 and abs(values[k] - values[k - 1]) > 0.1 * first_step:
        raise FitError("the output does not reach its limit within the sweep")
    return values[k]


def output_limits(up, down):
    """Swing of each output, taking the worse of the two outputs at each rail.

    outp rises and outn falls as the input goes up, and the other way round as it
    goes down.
    """
    high = min(extreme(up["outp"], True), extreme(down["outn"], True))
    low = max(extreme(up["outn"], False), extreme(down["outp"], False))
    if not high > low:
        raise FitError("the output limits are crossed")
    return high, low


def fit_tia(dc, up, down, ac, vdd, full_scale=FULL_SCALE):
    current = dc["scale"]
    if current.min() > -full_scale or current.max() < full_scale:
        raise FitError("the TIA sweep does not cover the full scale")
    vod = dc["outp"] - dc["outn"]
    offset, rt, k2, k3 = normalised(polynomial(current, vod, 3), full_scale)
    common = polynomial(current, 0.5 * (dc["outp"] + dc["outn"]), 2)
    high, low = output_limits(up, down)
    return {
        "rt_tia": rt,
        "tia_k2": k2,
        "tia_k3": k3,
        "tia_offset": offset,
        "cm_error": common[0] - 0.5 * vdd,
        "cm_k2": common[2] * full_scale ** 2,
        "out_high": high,
        "out_low": low,
        "f_tia": pole_frequency(ac["scale"], ac["rt"]),
        "idd_tia": np.polynomial.polynomial.polyval(0.0, polynomial(current, dc["supply"], 2)),
    }


def fit_dac(codes, search):
    """Bit weights of the trim current, as half the difference into the summing nodes."""
    if len(codes["code"]) != 64 or not np.array_equal(codes["code"], np.arange(64)):
        raise FitError("the DAC table must hold codes 0 to 63 in order")
    half_difference = 0.5 * (codes["ip"] - codes["in"])
    bits = (np.arange(64)[:, None] >> np.arange(6)[None, :]) & 1
    design = np.hstack([np.ones((64, 1)), bits])
    solution, *_ = np.linalg.lstsq(design, half_difference, rcond=None)
    result = {"dac_zero": solution[0]}
    result.update({f"dac_w{k}": solution[1 + k] for k in range(6)})

    # Refuse a DAC that the search could not use, so that a broken one fails the bench
    for k in range(6):
        nominal = DAC_STEP * 2 ** k
        if not 0.5 * nominal <= result[f"dac_w{k}"] <= 2 * nominal:
            raise FitError(f"DAC bit {k} weighs {result[f'dac_w{k}'] * 1e9:.4g} nA, "
                           f"outside half to twice its {nominal * 1e9:.4g} nA")
    result["dac_half"] = 0.5 * (search["dac_search_p"] - search["dac_search_n"]) - half_difference[63]
    result["dac_dnl_lsb"] = float(np.max(np.abs(np.diff(half_difference) / (np.ptp(half_difference) / 63) - 1)))
    result["idd_dac"] = float(np.mean(codes["supply"]))
    return result


def trip(inputs, decisions, rising):
    """Input between the last decision against the ramp and the next strobe."""
    target = 1 if rising else 0
    against = np.nonzero(decisions != target)[0]
    along = np.nonzero(decisions == target)[0]
    if len(against) == 0 or len(along) == 0 or against[-1] == len(decisions) - 1:
        raise FitError("the comparator ramp does not cross its trip point")
    if abs(inputs[against[-1]] - inputs[along[0]]) > 1e-3:
        raise FitError("the comparator decisions are not monotonic within 1 mV")
    return 0.5 * (inputs[against[-1]] + inputs[against[-1] + 1])


def fit_comparator(ramp, vdd):
    """Offset as the mean of the trips on the way up and on the way down."""
    inputs = ramp["diff"]
    decisions = (ramp["q"] > 0.5 * vdd).astype(int)
    turn = int(np.argmax(inputs))
    if turn < 3 or turn > len(inputs) - 4:
        raise FitError("the comparator ramp has no rising and falling part")
    up = trip(inputs[: turn + 1], decisions[: turn + 1], True)
    down = trip(inputs[turn:], decisions[turn:], False)
    return {"comp_offset": 0.5 * (up + down), "comp_hysteresis": up - down}


def fit_bias(dc, vdd, nominal=5e-6):
    reference = dc["scale"]
    if abs(reference[0] - nominal) > 1e-9 or not np.all(np.diff(reference) < 0):
        raise FitError("the bias sweep must fall from the nominal reference")
    if dc["pg"][0] < 0.5 * vdd:
        raise FitError("power-good is low at the nominal reference")
    near = reference >= 0.9 * nominal
    slope = polynomial(reference[near], dc["ibias"][near], 1)[1]
    low = np.nonzero(dc["pg"] < 0.5 * vdd)[0]
    if len(low) == 0:
        raise FitError("power-good never falls")
    k = low[0]
    share = (dc["pg"][k - 1] - 0.5 * vdd) / (dc["pg"][k - 1] - dc["pg"][k])
    return {
        "vb_pin": dc["ibias"][0],
        "r_bias": slope,
        "ibias_nom": nominal,
        "ipg": reference[k - 1] + share * (reference[k] - reference[k - 1]),
        "vcm_bias": dc["vcm"][0],
        "idd_bias": dc["supply"][0],
    }


def combine(buffer, tia, dac, comparator, bias, off):
    """Model card parameters from the block fits."""
    parameters = {}
    for name in ("vpin", "icm_ref", "rin_cm", "c_pin", "i_cg_ref", "v_cg", "cg_fall", "g_loss", "input_offset",
                 "f_buffer_power",
                 "mirror_gain", "buffer_k2", "buffer_k3", "cm_gain", "f_buffer"):
        parameters[name] = buffer[name]
    for name in ("rt_tia", "tia_k2", "tia_k3", "tia_offset", "f_tia", "cm_k2", "out_high", "out_low"):
        parameters[name] = tia[name]
    parameters["vcm_out"] = bias["vcm_bias"] + tia["cm_error"]
    for name in ("dac_zero", "dac_w0", "dac_w1", "dac_w2", "dac_w3", "dac_w4", "dac_w5", "dac_half"):
        parameters[name] = dac[name]
    parameters["comp_offset"] = comparator["comp_offset"]
    for name in ("vb_pin", "r_bias", "ibias_nom", "ipg"):
        parameters[name] = bias[name]
    parameters["idd_on"] = buffer["idd_buffer"] + tia["idd_tia"] + dac["idd_dac"] + bias["idd_bias"]
    parameters["idd_off"] = sum(off.values())
    if not parameters["idd_off"] > 0:
        raise FitError("the supply current when off is not positive")
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
    return {name: float(value) for name, value in parameters.items()}


def fit_folder(folder, vdd):
    """Read every block output in one run folder and return (parameters, extra figures)."""
    folder = Path(folder)
    columns = ("pin_diff", "pin_cm", "sum_diff", "pin_vdm", "pin_vcm", "supply")
    buffer = fit_buffer(read_table(folder / "buffer_dc.txt", columns, 8),
                        read_table(folder / "buffer_cm.txt", columns),
                        read_table(folder / "buffer_ac.txt", ("gain", "pin_g", "pin_b", "transfer"), 10),
                        read_table(folder / "buffer_icm.txt", ("pin_cm", "pin_vcm", "pin_g", "gain", "corner", "i_cg")))
    tia = fit_tia(read_table(folder / "tia_dc.txt", ("outp", "outn", "supply"), 8),
                  read_table(folder / "tia_swing_up.txt", ("outp", "outn"), 4),
                  read_table(folder / "tia_swing_down.txt", ("outp", "outn"), 4),
                  read_table(folder / "tia_ac.txt", ("rt",), 10), vdd)
    codes = read_table(folder / "dac_codes.txt", ("ip", "in", "supply"), 64)
    codes["code"] = codes["scale"]
    dac = fit_dac(codes, read_figures(folder / "dac.log", ("dac_search_p", "dac_search_n")))
    comparator = fit_comparator(read_table(folder / "comp_ramp.txt", ("diff", "q"), 8), vdd)
    bias = fit_bias(read_table(folder / "bias_dc.txt", ("ibias", "pg", "vcm", "supply"), 8), vdd)
    off = {}
    for block in ("buffer", "tia", "dac", "bias"):
        off.update(read_figures(folder / f"{block}.log", (f"{block}_off",)))
    parameters = combine(buffer, tia, dac, comparator, bias, off)
    extra = {
        "buffer_gain": buffer["buffer_gain"],
        "rin_dm": buffer["rin_dm"],
        "comp_hysteresis": comparator["comp_hysteresis"],
        "dac_dnl_lsb": dac["dac_dnl_lsb"],
    }
    return parameters, extra
