"""Tests of the loop-gain measurement"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loopgain", ROOT / "benches" / "loopgain.py")
loopgain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loopgain)


def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def analytic_margin(dc_gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole(middle, dc_gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second)), low


def solve_probe(amplifier, source_impedance, load_impedance, v_inject, i_inject):
    """Driver A with output impedance Zo, load Zi, Tian probe between them."""
    a = (amplifier - 1) / source_impedance - 1 / load_impedance
    b = amplifier * v_inject / source_impedance + i_inject - v_inject / load_impedance
    vx = -b / a
    vy = vx + v_inject
    return vx, vy, vy / load_impedance


def test_tian_known_answer():
    amplifier = np.array([-50 + 10j, -3 - 40j])
    source_impedance = np.array([1000 + 200j, 50 - 10j])
    load_impedance = np.array([5000 - 3000j, 1e6 + 0j])
    expected = -amplifier * load_impedance / (load_impedance + source_impedance)
    voltage_run = solve_probe(amplifier, source_impedance, load_impedance, 1, 0)
    current_run = solve_probe(amplifier, source_impedance, load_impedance, 0, 1)
    assert np.allclose(loopgain.tian(voltage_run, current_run), expected)
    # Swapped runs must not give the same answer
    assert not np.allclose(loopgain.tian(current_run, voltage_run), expected)


def test_phase_margin_two_poles():
    frequency = np.logspace(2, 10, 1601)
    for second, in [(3e6,), (1e7,), (4e7,)]:
        expected, crossover = analytic_margin(1000, 1e3, second)
        margin, found = loopgain.phase_margin(frequency, two_pole(frequency, 1000, 1e3, second))
        assert margin == pytest.approx(expected, abs=0.3)
        assert found == pytest.approx(crossover, rel=0.02)


def test_phase_margin_sign():
    frequency = np.logspace(2, 10, 801)
    gain = two_pole(frequency, 1000, 1e3, 1e7)
    margin, _ = loopgain.phase_margin(frequency, gain)
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, -gain / 2000)
    assert margin > 40


def test_worst_crossing_picked_in_either_order():
    frequency = np.arange(1.0, 8.0)
    magnitude = np.array([10, 0.5, 0.5, 2, 2, 0.5, 0.5])
    early_bad = magnitude * np.exp(1j * np.radians([-170, -170, -90, -90, -90, -90, -90]))
    late_bad = magnitude * np.exp(1j * np.radians([-90, -90, -90, -90, -170, -170, -170]))
    assert loopgain.phase_margin(frequency, early_bad)[0] == pytest.approx(10)
    assert loopgain.phase_margin(frequency, late_bad)[0] == pytest.approx(10)
    # The crossover reported is the first one
    assert loopgain.phase_margin(frequency, late_bad)[1] < 2


def test_garbled_and_missing_output(tmp_path):
    with pytest.raises(loopgain.LoopError):
        loopgain.read_wrdata(tmp_path / "absent.txt", 3)
    short = tmp_path / "short.txt"
    short.write_text("frequency a b\n" + "\n".join("1 2 3" for _ in range(20)))
    with pytest.raises(loopgain.LoopError):
        loopgain.read_wrdata(short, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("f v\n" + "\n".join(f"{k} 1 0" for k in range(20)) + "\n5 x 0\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.read_wrdata(garbled, 1)
    nan = tmp_path / "nan.txt"
    nan.write_text("f v\n" + "\n".join(f"{k} nan 0" for k in range(20)))
    with pytest.raises(loopgain.LoopError):
        loopgain.read_wrdata(nan, 1)


NETLIST = """* cells
.subckt amp a b vdd vss
XM1 d1 kk vss vss sky130_fd_pr__nfet_01v8 l=1 w=1
XM2 d2 kk vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=1 w=1
XM3 kk kk vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1
XR1 kk vss vss sky130_fd_pr__res_high_po_0p35 l=10
.ends amp
.subckt other kk
XM9 a kk b b sky130_fd_pr__nfet_01v8 l=1 w=1
.ends other
"""


def test_break_gates_moves_only_gates_in_the_cell():
    text, counts = loopgain.break_gates(NETLIST, "amp", ["kk"])
    assert counts == {"kk": 3}
    assert "XM1 d1 kk_brk vss vss" in text
    assert "XM3 kk kk_brk vdd vdd" in text
    assert "XR1 kk vss vss" in text
    assert "XM9 a kk b b" in text


def test_break_gates_missing_net_or_cell():
    with pytest.raises(loopgain.LoopError):
        loopgain.break_gates(NETLIST, "amp", ["absent"])
    with pytest.raises(loopgain.LoopError):
        loopgain.break_gates(NETLIST, "nothing", ["kk"])


# Behavioural stand-ins for the kit FETs, so the whole script runs on a loop with a known answer
LOOP_CELLS = """.subckt sky130_fd_pr__nfet_01v8 d g s b
gstage d s g s 1m
.ends
.subckt loop out
XM1 n1 n3 0 0 sky130_fd_pr__nfet_01v8
r1 n1 0 100k
c1 n1 0 {1 / (2 * 3.14159265 * 100k * 1e3)}
XM2 n2 n1 0 0 sky130_fd_pr__nfet_01v8
r2 n2 0 10k
c2 n2 0 {1 / (2 * 3.14159265 * 10k * SECOND)}
XM3 n3 n2 0 0 sky130_fd_pr__nfet_01v8
r3 n3 0 1k
rout n3 out 1
.ends loop
"""


def run_script(tmp_path, second, net):
    """Run the script on the behavioural loop, as a command bench would."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(LOOP_CELLS.replace("SECOND", f"{second:g}"))
    (tmp_path / "fixture.sp").write_text("known loop\n* root $ROOT\nxdut out loop\n.end\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain.py"), "--fixture",
                           str(tmp_path / "fixture.sp"), "--cell", "loop", "--path", "xdut", "--net", net],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


@pytest.mark.parametrize("second", [2e6, 2e7])
def test_script_on_known_loop(tmp_path, second):
    # Loop gain 100 * 10 * 1 = 1000, poles at 1 kHz and SECOND
    result = run_script(tmp_path, second, "n3")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    expected, crossover = analytic_margin(1000, 1e3, second)
    assert float(figures["pm_deg"]) == pytest.approx(expected, abs=1.0)
    assert float(figures["ugf_mhz"]) == pytest.approx(crossover / 1e6, rel=0.05)
    assert float(figures["gain_10hz_db"]) == pytest.approx(60, abs=0.2)
    # The deck that ran names the project root in place of $ROOT
    deck = (tmp_path / "loop.sp").read_text()
    assert "$ROOT" not in deck and f"* root {ROOT}" in deck


def test_script_fails_without_the_net(tmp_path):
    result = run_script(tmp_path, 1e7, "absent")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
