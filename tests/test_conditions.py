"""Tests of the model bench's conditions and worst bandwidth error"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("10e-12", 1e-11), ("0", 0.0), ("3e-05", 30e-6),
                                         ("1.5u", 1.5e-6), ("4meg", 4e6)])
def test_spice_number(text, value):
    print(f"conditions: {text} reads as {value:g}")
    assert model_bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "2x", "1e-12f3", "{cwire}"])
def test_bad_spice_number_raises(text):
    print(f"conditions: {text!r} must not read as a number")
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number(text)


def test_own_condition_from_header(tmp_path):
    print("conditions: a header with icm 30 uA and 10 pF of wiring")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n.param icm=3e-05\n.param cwire=1e-11\n")
    assert model_bench.own_condition(header) == (1e-11, 30e-6)


def test_own_condition_falls_back_to_the_bridge(tmp_path):
    print("conditions: a header without cwire takes the bridge's 2 pF")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param icm=2e-05\n")
    assert model_bench.own_condition(header) == (2e-12, 20e-6)


def test_own_condition_needs_icm(tmp_path):
    print("conditions: a header without icm must fail")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param cwire=2p\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.own_condition(header)


def test_conditions_at_tt():
    print("conditions: tt at 20 uA gives 3 wirings by 3 currents")
    pairs = model_bench.conditions((2e-12, 20e-6))
    names = [model_bench.condition_name(*pair) for pair in pairs]
    print(f"conditions: {' '.join(names)}")
    assert names == ["0pf_10ua", "0pf_20ua", "0pf_30ua", "2pf_10ua", "2pf_20ua", "2pf_30ua",
                     "10pf_10ua", "10pf_20ua", "10pf_30ua"]


def test_conditions_merge_the_own_point():
    print("conditions: a corner at 30 uA and 10*1e-12 F adds nothing")
    pairs = model_bench.conditions((10 * 1e-12, 30e-6))
    assert len(pairs) == 6
    assert model_bench.condition_name(2.5e-12, 12e-6) == "2p5pf_12ua"


def test_sweep_control_sets_each_condition():
    print("conditions: the control block sets and measures each condition in turn")
    text = model_bench.sweep_control([(0.0, 10e-6), (1e-11, 3e-5)])
    lines = text.splitlines()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert lines.count("reset") == 2
    assert "alterparam cwire = 1e-11" in lines and "alterparam icm = 3e-05" in lines
    assert lines.index("alterparam cwire = 0") < lines.index('echo "bw_0pf_10ua = $&bw_mhz"')
    assert lines.index("alterparam cwire = 1e-11") < lines.index('echo "bw_10pf_30ua = $&bw_mhz"')


def test_sweep_replaces_the_ac_control_block():
    print("conditions: the ac bench's control block is replaced, and a deck without it fails")
    deck = (ROOT / "benches" / "ac.sp").read_text()
    swept = model_bench.with_sweep(deck, [(0.0, 10e-6)])
    assert swept.count(".control") == 1 and "bw_0pf_10ua" in swept and "rt_ac_kohm" not in swept
    with pytest.raises(model_bench.BenchError):
        model_bench.with_sweep(deck.replace("meas ac bw_hz", "meas ac bw_other"), [(0.0, 10e-6)])


@pytest.mark.parametrize("order", ["first worst", "last worst"])
def test_bandwidth_errors_take_the_worst(order):
    print(f"conditions: model 5 % high at one condition and 2 % low at another, {order}")
    names = ["bw_0pf_10ua", "bw_10pf_30ua"]
    transistors = {"bw_0pf_10ua": 3.0, "bw_10pf_30ua": 1.5}
    model = {"bw_0pf_10ua": 3.15, "bw_10pf_30ua": 1.47}
    if order == "last worst":
        model = {"bw_0pf_10ua": 2.94, "bw_10pf_30ua": 1.575}
    errors = model_bench.bandwidth_errors(model, transistors, names)
    worst = max(errors.values())
    assert worst == pytest.approx(5.0, rel=1e-9)
    assert min(errors.values()) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "zero", "negative"])
def test_bad_bandwidth_raises(damage):
    print(f"conditions: a {damage} bandwidth must fail")
    names = ["bw_0pf_10ua", "bw_10pf_30ua"]
    transistors = {"bw_0pf_10ua": 3.0, "bw_10pf_30ua": 1.5}
    model = {"bw_0pf_10ua": 3.1, "bw_10pf_30ua": 1.45}
    if damage == "missing":
        del model["bw_10pf_30ua"]
    elif damage == "zero":
        transistors["bw_0pf_10ua"] = 0.0
    else:
        model["bw_10pf_30ua"] = -1.45
    with pytest.raises(model_bench.BenchError):
        model_bench.bandwidth_errors(model, transistors, names)
