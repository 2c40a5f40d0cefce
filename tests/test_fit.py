"""Tests of the model fit"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("fit", ROOT / "model" / "fit.py")
fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit)

VDD = 1.8
FS = fit.FULL_SCALE

# Known answers of the synthetic blocks
GAIN = 1.9
BUFFER_K3 = -0.004
RT_TIA = 210e3
TIA_K3 = -0.002
TIA_OFFSET = 3e-3
RIN_CM = 5e3
VPIN = 0.7
ICM = 20e-6
CM_GAIN = 0.01
F_BUFFER = 12e6
F_TIA = 3e6
STEP = 60e-9
DAC_ZERO = -1.9e-6
HALF = -30e-9
VCM_BIAS = 0.895
CM_ERROR = 4e-3
OUT_HIGH = 1.70
OUT_LOW = 0.05
IPG = 0.9e-6
C_PIN = 0.8e-12
I_CG = 5e-6
V_CG = 0.04
CG_FALL = 8e3
G_LOSS = 5e-6
F_POWER = 0.5
LEVELS = [ICM, 11e-6, 32e-6]


def pin_conductance(current, cg_fall=CG_FALL, g_loss=G_LOSS):
    """Common-gate and loss conductance of a pin at a common-mode current."""
    return I_CG / V_CG * np.exp(-cg_fall * (current - ICM)), g_loss


def write_levels(path, cg_fall=CG_FALL, g_loss=G_LOSS, levels=LEVELS):
    """Pin table with the gain set by the loss share, and GAIN at the corner's own level."""
    g_cg, loss = pin_conductance(np.array(levels), cg_fall, g_loss)
    share = g_cg / (g_cg + loss)
    mirror = GAIN / share[0]
    corner = F_BUFFER * (g_cg / g_cg[0]) ** F_POWER
    names = ["level", "pin_cm", "pin_vcm", "pin_g", "gain", "corner", "i_cg"]
    write_table(path, names, [[0, 10e-6, 30e-6][:len(levels)], levels, VPIN + RIN_CM * (np.array(levels) - ICM),
                              g_cg + loss, mirror * share, corner, g_cg * V_CG])
    return mirror


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def single_pole(frequency, corner, level):
    return level / np.sqrt(1 + (frequency / corner) ** 2)


def write_blocks(folder):
    """A full set of block outputs with the known answers above."""
    frequency = np.logspace(4, 9, 101)

    # Buffer: a cubic gain, linear pins and a common-mode step of 1 uA
    pin = np.linspace(-4.4e-6, 4.4e-6, 23)
    names = ["v-sweep", "pin_diff", "pin_cm", "sum_diff", "pin_vdm", "pin_vcm", "supply"]
    sum_diff = GAIN * pin * (1 + BUFFER_K3 * (pin / FS) ** 2)
    flat = np.ones_like(pin)
    rin_dm = 1 / sum(pin_conductance(ICM))
    write_table(folder / "buffer_dc.txt", names,
                [pin, pin, ICM * flat, sum_diff, rin_dm * pin, VPIN * flat, 80e-6 * flat])
    write_table(folder / "buffer_cm.txt", names,
                [[0, 1], [0, 0], [ICM, ICM + 1e-6], [0, 2 * CM_GAIN * 1e-6], [0, 0], [VPIN, VPIN + RIN_CM * 1e-6],
                 [80e-6, 80e-6]])
    conductance = sum(pin_conductance(ICM)) * np.ones_like(frequency)
    write_table(folder / "buffer_ac.txt", ["frequency", "gain", "pin_g", "pin_b", "transfer"],
                [frequency, single_pole(frequency, F_BUFFER, GAIN), conductance, 2 * np.pi * frequency * C_PIN,
                 single_pole(frequency, F_BUFFER, GAIN * conductance[0])])
    write_levels(folder / "buffer_icm.txt")
    (folder / "buffer.log").write_text("buffer_off = 1e-10\n")

    # TIA: a cubic transimpedance about its common mode, and both swing sweeps
    current = np.linspace(-4e-6, 4e-6, 17)
    vod = RT_TIA * current * (1 + TIA_K3 * (current / FS) ** 2) + TIA_OFFSET
    common = 0.5 * VDD + CM_ERROR
    write_table(folder / "tia_dc.txt", ["i-sweep", "outp", "outn", "sum_p", "sum_n", "supply"],
                [current, common + vod / 2, common - vod / 2, common + 0 * current, common + 0 * current,
                 100e-6 + 0 * current])
    drive = np.linspace(0, 16e-6, 17)
    rise = np.minimum(common + RT_TIA * drive / 2, OUT_HIGH)
    fall = np.maximum(common - RT_TIA * drive / 2, OUT_LOW)
    write_table(folder / "tia_swing_up.txt", ["i-sweep", "outp", "outn"], [drive, rise, fall])
    write_table(folder / "tia_swing_down.txt", ["i-sweep", "outp", "outn"], [-drive, fall, rise])
    write_table(folder / "tia_ac.txt", ["frequency", "rt"], [frequency, single_pole(frequency, F_TIA, RT_TIA)])
    (folder / "tia.log").write_text("tia_off = 2e-10\n")

    # DAC: binary weights of STEP, split evenly between the summing nodes
    codes = np.arange(64)
    difference = DAC_ZERO + STEP * codes
    write_table(folder / "dac_codes.txt", ["code", "ip", "in", "supply"],
                [codes, difference, -difference, 6e-6 + 0 * codes])
    search = difference[63] + HALF
    (folder / "dac.log").write_text(f"dac_search_p = {search:.12e}\ndac_search_n = {-search:.12e}\ndac_off = 3e-10\n")

    # Comparator: a ramp up and down through an offset of 0.5 mV
    write_comparator(folder / "comp_ramp.txt", 0.5e-3)

    # Bias: power-good falls at IPG on the way down from 5 uA
    reference = np.linspace(5e-6, 0, 201)
    write_table(folder / "bias_dc.txt", ["i-sweep", "ibias", "pg", "vcm", "supply"],
                [reference, 0.6 + 2e4 * (reference - 5e-6), np.where(reference > IPG, VDD, 0.0),
                 VCM_BIAS + 0 * reference, 9e-6 + 0 * reference])
    (folder / "bias.log").write_text("bias_off = 4e-10\n")


def write_comparator(path, offset, step=0.2e-3):
    inputs = np.concatenate([np.arange(-3e-3, 3e-3, step), np.arange(3e-3, -3e-3, -step)])
    decisions = np.where(inputs > offset, VDD, 0.0)
    write_table(path, ["strobe", "diff", "q"], [np.arange(len(inputs)), inputs, decisions])


def test_known_answer(tmp_path):
    print("fit: synthetic blocks with known gain, transimpedance and DAC step")
    write_blocks(tmp_path)
    parameters, extra = fit.fit_folder(tmp_path, VDD)
    expected = {
        "mirror_gain": GAIN * (1 + G_LOSS * V_CG / I_CG), "rt_tia": RT_TIA, "dac_w0": STEP, "dac_w5": 32 * STEP,
        "dac_zero": DAC_ZERO, "dac_half": HALF, "rin_cm": RIN_CM, "vpin": VPIN, "icm_ref": ICM, "cm_gain": CM_GAIN,
        "c_pin": C_PIN, "i_cg_ref": I_CG, "v_cg": V_CG, "cg_fall": CG_FALL, "g_loss": G_LOSS,
        "f_buffer_power": F_POWER,
        "tia_offset": TIA_OFFSET, "f_buffer": F_BUFFER, "f_tia": F_TIA, "vcm_out": VCM_BIAS + CM_ERROR,
        "out_high": OUT_HIGH, "out_low": OUT_LOW, "comp_offset": 0.5e-3,
    }
    for name, value in expected.items():
        print(f"fit: {name} = {parameters[name]:.6g}, expected {value:.6g}")
        assert parameters[name] == pytest.approx(value, rel=0.01, abs=1e-15), name
    assert parameters["buffer_k3"] == pytest.approx(BUFFER_K3, rel=0.01)
    assert parameters["tia_k3"] == pytest.approx(TIA_K3, rel=0.01)
    assert parameters["ipg"] == pytest.approx(IPG, abs=25e-9)
    assert parameters["idd_on"] == pytest.approx(80e-6 + 100e-6 + 6e-6 + 9e-6, rel=1e-6)
    assert parameters["idd_off"] == pytest.approx(1e-9, rel=1e-6)
    assert extra["dac_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert extra["buffer_gain"] == pytest.approx(GAIN, rel=1e-6)
    assert extra["rin_dm"] == pytest.approx(1 / (I_CG / V_CG + G_LOSS), rel=1e-6)


def test_swapped_sign_is_kept(tmp_path):
    print("fit: outputs swapped, so the transimpedance must turn negative")
    write_blocks(tmp_path)
    table = fit.read_table(tmp_path / "tia_dc.txt", ("outp", "outn", "sum_p", "sum_n", "supply"))
    write_table(tmp_path / "tia_dc.txt", ["i-sweep", "outp", "outn", "sum_p", "sum_n", "supply"],
                [table["scale"], table["outn"], table["outp"], table["sum_p"], table["sum_n"], table["supply"]])
    parameters, _ = fit.fit_folder(tmp_path, VDD)
    assert parameters["rt_tia"] == pytest.approx(-RT_TIA, rel=0.01)


@pytest.mark.parametrize("first, second", [(1.70, 1.65), (1.65, 1.70)])
def test_output_limits_take_the_worse_side(first, second):
    print(f"fit: high limits {first} and {second}, low limits {first - 1.6:.2f} and {second - 1.6:.2f}")
    drive = np.linspace(0, 16e-6, 9)
    ramp = np.linspace(0.9, 2.0, 9)
    up = {"outp": np.minimum(ramp, first), "outn": np.maximum(1.8 - ramp, second - 1.6)}
    down = {"outp": np.maximum(1.8 - ramp, first - 1.6), "outn": np.minimum(ramp, second)}
    assert len(drive) == len(ramp)
    high, low = fit.output_limits(up, down)
    assert high == pytest.approx(1.65)
    assert low == pytest.approx(0.10)


def test_output_limits_need_saturation():
    print("fit: a swing sweep that stops short of the rails must raise")
    ramp = np.linspace(0.9, 1.3, 9)
    up = {"outp": ramp, "outn": 1.8 - ramp}
    down = {"outp": 1.8 - ramp, "outn": ramp}
    with pytest.raises(fit.FitError):
        fit.output_limits(up, down)


def test_output_limit_at_a_turning_point():
    print("fit: an output that bottoms out and turns back gives its lowest value")
    values = np.array([0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.093, 0.1, 0.12, 0.15])
    assert fit.extreme(values, False) == pytest.approx(0.093)
    assert fit.extreme(1.8 - values, True) == pytest.approx(1.8 - 0.093)


@pytest.mark.parametrize("offset", [-1.1e-3, 0.7e-3])
def test_comparator_offset_sign(tmp_path, offset):
    print(f"fit: comparator offset {offset * 1e3:.1f} mV")
    write_comparator(tmp_path / "comp_ramp.txt", offset)
    ramp = fit.read_table(tmp_path / "comp_ramp.txt", ("diff", "q"))
    result = fit.fit_comparator(ramp, VDD)
    assert result["comp_offset"] == pytest.approx(offset, abs=0.15e-3)
    assert result["comp_hysteresis"] == pytest.approx(0, abs=0.25e-3)


def test_comparator_without_a_trip(tmp_path):
    print("fit: an offset outside the ramp must raise")
    write_comparator(tmp_path / "comp_ramp.txt", 5e-3)
    with pytest.raises(fit.FitError):
        fit.fit_comparator(fit.read_table(tmp_path / "comp_ramp.txt", ("diff", "q")), VDD)


@pytest.mark.parametrize("corner", [0.8e6, 3e6, 25e6])
def test_pole_known_answer(corner):
    print(f"fit: one-pole table with its corner at {corner / 1e6:g} MHz")
    frequency = np.logspace(4, 9, 101)
    found = fit.pole_frequency(frequency, single_pole(frequency, corner, 2e5))
    print(f"fit: corner {found / 1e6:.6g} MHz")
    assert found == pytest.approx(corner, rel=0.002)


def test_pole_of_a_second_order_response():
    print("fit: two poles a decade apart give nearly the lower one")
    frequency = np.logspace(4, 9, 101)
    magnitude = single_pole(frequency, 3e6, 1.0) * single_pole(frequency, 30e6, 1.0)
    assert fit.pole_frequency(frequency, magnitude) == pytest.approx(3e6, rel=0.03)


@pytest.mark.parametrize("damage", ["reversed", "swapped", "garbled", "flat", "peaked"])
def test_bad_pole_table_raises(tmp_path, damage):
    print(f"fit: buffer AC table {damage}")
    write_blocks(tmp_path)
    frequency = np.logspace(4, 9, 101)
    gain = single_pole(frequency, F_BUFFER, GAIN)
    path = tmp_path / "buffer_ac.txt"
    if damage == "reversed":
        write_table(path, ["frequency", "gain"], [frequency[::-1], gain[::-1]])
    elif damage == "swapped":
        write_table(path, ["frequency", "gain"], [gain, frequency])
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace(".", ",", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "flat":
        low = frequency < F_BUFFER / 4
        write_table(path, ["frequency", "gain"], [frequency[low], gain[low]])
    else:
        ratio = frequency / F_BUFFER
        write_table(path, ["frequency", "gain"], [frequency, GAIN / np.abs(1 - ratio ** 2 + 0.3j * ratio)])
    with pytest.raises(fit.FitError):
        fit.fit_folder(tmp_path, VDD)


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "short", "column", "codes"])
def test_bad_input_raises(tmp_path, damage):
    print(f"fit: block outputs with a {damage} input")
    write_blocks(tmp_path)
    if damage == "missing":
        (tmp_path / "tia_ac.txt").unlink()
    elif damage == "garbled":
        with open(tmp_path / "buffer_dc.txt", "a") as table:
            table.write("1.0 2.0 x 4.0 5.0 6.0 7.0\n")
    elif damage == "nan":
        text = (tmp_path / "bias_dc.txt").read_text().splitlines()
        text[5] = text[5].rsplit(" ", 1)[0] + " nan"
        (tmp_path / "bias_dc.txt").write_text("\n".join(text) + "\n")
    elif damage == "short":
        lines = (tmp_path / "buffer_ac.txt").read_text().splitlines()
        (tmp_path / "buffer_ac.txt").write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    elif damage == "column":
        text = (tmp_path / "tia_dc.txt").read_text().replace("outn", "outx", 1)
        (tmp_path / "tia_dc.txt").write_text(text)
    elif damage == "codes":
        lines = (tmp_path / "dac_codes.txt").read_text().splitlines()
        lines[3], lines[4] = lines[4], lines[3]
        (tmp_path / "dac_codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError):
        fit.fit_folder(tmp_path, VDD)


def test_missing_figure_in_log(tmp_path):
    print("fit: a DAC log without its search figures must raise")
    write_blocks(tmp_path)
    (tmp_path / "dac.log").write_text("dac_off = 3e-10\n")
    with pytest.raises(fit.FitError):
        fit.fit_folder(tmp_path, VDD)


@pytest.mark.parametrize("damage", ["dead", "swapped"])
def test_broken_dac_raises(tmp_path, damage):
    print(f"fit: DAC table {damage}")
    write_blocks(tmp_path)
    codes = np.arange(64)
    if damage == "dead":
        difference = DAC_ZERO + 0 * codes
    else:
        swapped = (codes & 0b001111) | ((codes & 0b010000) << 1) | ((codes & 0b100000) >> 1)
        difference = DAC_ZERO + STEP * swapped
    write_table(tmp_path / "dac_codes.txt", ["code", "ip", "in", "supply"],
                [codes, difference, -difference, 6e-6 + 0 * codes])
    with pytest.raises(fit.FitError):
        fit.fit_folder(tmp_path, VDD)


@pytest.mark.parametrize("cg_fall, g_loss", [(CG_FALL, G_LOSS), (-CG_FALL, G_LOSS), (CG_FALL, -0.6 * G_LOSS)])
def test_pins_known_answer(tmp_path, cg_fall, g_loss):
    print(f"fit: pin table with the common-gate conductance falling {cg_fall:g} /A and {g_loss * 1e6:g} uS of loss")
    mirror = write_levels(tmp_path / "buffer_icm.txt", cg_fall, g_loss)
    levels = fit.read_table(tmp_path / "buffer_icm.txt", ("pin_cm", "pin_vcm", "pin_g", "gain", "corner", "i_cg"))
    result = fit.fit_pins(levels, GAIN)
    print(f"fit: cg_fall {result['cg_fall']:.6g} /A, g_loss {result['g_loss'] * 1e6:.6g} uS, "
          f"mirror gain {result['mirror_gain']:.6g}")
    assert result["cg_fall"] == pytest.approx(cg_fall, rel=1e-3)
    assert result["g_loss"] == pytest.approx(g_loss, rel=1e-3)
    assert result["mirror_gain"] == pytest.approx(mirror, rel=1e-6)
    assert result["v_cg"] == pytest.approx(V_CG, rel=1e-6)
    assert result["i_cg_ref"] == pytest.approx(I_CG, rel=1e-6)
    assert result["f_buffer_power"] == pytest.approx(F_POWER, rel=1e-6)


def test_pins_with_two_levels(tmp_path):
    print("fit: pin table at the corner's icm and one other level")
    write_levels(tmp_path / "buffer_icm.txt", levels=[ICM, 32e-6])
    levels = fit.read_table(tmp_path / "buffer_icm.txt", ("pin_cm", "pin_vcm", "pin_g", "gain", "corner", "i_cg"))
    result = fit.fit_pins(levels, GAIN)
    assert result["cg_fall"] == pytest.approx(CG_FALL, rel=1e-3)
    assert result["g_loss"] == pytest.approx(G_LOSS, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing", "one level", "not own first", "narrow", "negative", "no corner",
                                    "big loss", "garbled"])
def test_bad_pin_table_raises(tmp_path, damage):
    print(f"fit: pin table {damage}")
    write_blocks(tmp_path)
    path = tmp_path / "buffer_icm.txt"
    names = ["level", "pin_cm", "pin_vcm", "pin_g", "gain", "corner", "i_cg"]
    table = fit.read_table(path, names[1:])
    columns = [table["scale"]] + [table[name] for name in names[1:]]
    if damage == "missing":
        path.unlink()
    elif damage == "one level":
        write_table(path, names, [column[:1] for column in columns])
    elif damage == "not own first":
        write_table(path, names, [column[::-1] for column in columns])
    elif damage == "narrow":
        columns[1] = ICM + np.array([0, 1e-6, 2e-6])
        write_table(path, names, columns)
    elif damage == "negative":
        columns[6] = -columns[6]
        write_table(path, names, columns)
    elif damage == "no corner":
        columns[5] = 0 * columns[5]
        write_table(path, names, columns)
    elif damage == "big loss":
        columns[4] = GAIN * np.array([1.0, 1.5, 0.6])
        write_table(path, names, columns)
    else:
        path.write_text(path.read_text().replace("e-05", "e-O5", 1))
    with pytest.raises(fit.FitError):
        fit.fit_folder(tmp_path, VDD)


@pytest.mark.parametrize("capacitance", [0.3e-12, 0.8e-12, 2.5e-12])
def test_pin_capacitance_known_answer(capacitance):
    print(f"fit: pin admittance of 130 uS and {capacitance * 1e12:g} pF")
    frequency = np.logspace(4, 9, 101)
    conductance = 130e-6 * np.ones_like(frequency)
    found = fit.pin_capacitance(frequency, conductance, 2 * np.pi * frequency * capacitance)
    print(f"fit: {found * 1e12:.6g} pF")
    assert found == pytest.approx(capacitance, rel=1e-6)


@pytest.mark.parametrize("damage", ["negative", "inductive", "resonant", "above band"])
def test_bad_pin_admittance_raises(damage):
    print(f"fit: pin admittance {damage}")
    frequency = np.logspace(4, 9, 101)
    conductance = 130e-6 * np.ones_like(frequency)
    susceptance = 2 * np.pi * frequency * C_PIN
    if damage == "negative":
        susceptance = -susceptance
    elif damage == "inductive":
        susceptance = susceptance - 1 / (2 * np.pi * frequency * 2e-3)
    elif damage == "resonant":
        susceptance = susceptance * (1 - (frequency / 8e6) ** 2)
    else:
        frequency, conductance, susceptance = frequency[70:], conductance[70:], susceptance[70:]
    with pytest.raises(fit.FitError):
        fit.pin_capacitance(frequency, conductance, susceptance)
