#!/usr/bin/env python3
"""Loop gain by Tian's method"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)


class LoopError(Exception):
    pass


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_gates(netlist, subckt, nets):
    """Move every FET gate on each net to NET_brk inside one subcircuit."""
    lines = join_continuations(netlist)
    wanted = {net.lower(): 0 for net in nets}
    inside = False
    found = False
    out = []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
            found = True
        elif head == ".ends" and inside:
            inside = False
        elif inside and head[:1] in ("x", "m") and len(words) > 5:
            model_index = next((i for i, word in enumerate(words) if FET.fullmatch(word)), None)
            if model_index == 5 and words[2].lower() in wanted:
                wanted[words[2].lower()] += 1
                words[2] = words[2] + "_brk"
                line = " ".join(words)
        out.append(line)
    if not found:
        raise LoopError(f"no subcircuit {subckt} in the netlist")
    missing = [net for net, count in wanted.items() if count == 0]
    if missing:
        raise LoopError(f"no gate on {', '.join(missing)} in {subckt}")
    return "\n".join(out) + "\n", wanted


def probe_lines(nets, signs):
    """Tian probe elements for each broken net, to go inside the subcircuit."""
    lines = []
    for net, sign in zip(nets, signs):
        phase = "0" if sign > 0 else "180"
        lines.append(f"vtian_{net} {net}_brk {net} dc 0 ac {{tian_v}} {phase}")
        lines.append(f"itian_{net} 0 {net} dc 0 ac {{tian_i}} {phase}")
    return lines


def insert_into_subckt(netlist, subckt, extra):
    out = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
        elif head == ".ends" and inside:
            out.extend(extra)
            inside = False
        out.append(line)
    return "\n".join(out) + "\n"


def read_wrdata(path, columns):
    """Read ngspice wrdata with one scale column and complex vectors."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"missing simulation output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:
                continue
            raise LoopError(f"{path.name} line {number} is not numeric")
        if len(values) != 1 + 2 * columns:
            raise LoopError(f"{path.name} line {number} has {len(values)} values, expected {1 + 2 * columns}")
        rows.append(values)
    if len(rows) < 10:
        raise LoopError(f"{path.name} holds {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path.name} holds values that are not finite")
    frequency = data[:, 0]
    vectors = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]
    return frequency, vectors


def tian(voltage_run, current_run):
    """Loop gain from the voltage-injection and current-injection runs.

    Each run gives (vx, vy, ixy): the driver-side voltage, the load-side voltage and
    the current from the driver side to the load side through the probe.
    """
    vx, vy, _ = voltage_run
    _, _, ixy = current_run
    voltage_ratio = -vx / vy

    # Use the inverse current ratio, which stays finite where the load is a bare gate
    inverse_current_ratio = ixy / (1 - ixy)
    return (voltage_ratio - inverse_current_ratio) / (1 + (voltage_ratio + 2) * inverse_current_ratio)


def phase_margin(frequency, gain):
    """Worst phase margin over every unity crossing, and the first crossover frequency."""
    if not np.all(np.isfinite(gain)):
        raise LoopError("loop gain is not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    log_magnitude = np.log10(magnitude)
    crossings = np.nonzero(np.sign(log_magnitude[:-1]) != np.sign(log_magnitude[1:]))[0]
    if len(crossings) == 0:
        raise LoopError("loop gain never falls to 1")
    margins = []
    for k in crossings:
        share = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    k = crossings[0]
    share = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
    crossover = 10 ** (np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k])))
    return min(margins), crossover


def node(path, net):
    return f"{path}.{net}".lower()


def build_deck(header, netlist, fixture, subckt, path, nets, signs):
    broken, _ = break_gates(netlist, subckt, nets)
    broken = insert_into_subckt(broken, subckt, probe_lines(nets, signs))
    vectors = []
    for net in nets:
        vectors += [f"v({node(path, net + '_brk')})", f"i(v.{node(path, 'vtian_' + net)})"]
    body = Path(fixture).read_text()
    control = f""".param tian_v=1 tian_i=0
.control
set wr_singlescale
set wr_vecnames
ac dec 40 10 3g
wrdata tian_voltage.txt {' '.join(vectors)}
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 40 10 3g
wrdata tian_current.txt {' '.join(vectors)}
.endc
.end
"""
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE | re.IGNORECASE)
    return body.rstrip() + "\n" + Path(header).read_text() + broken + control, len(vectors)


def combine(vectors, signs, injected):
    """Half-circuit quantities (vx, vy, ixy) of one or two probes.

    The driver side may be a port of the cell, so its voltage is taken as the load
    side less the injected voltage rather than read by name.
    """
    count = len(signs)
    vy = sum(sign * vectors[2 * k] for k, sign in enumerate(signs)) / count
    ixy = sum(-sign * vectors[2 * k + 1] for k, sign in enumerate(signs)) / count
    return vy - injected, vy, ixy


def main():
    parser = argparse.ArgumentParser(description="loop gain and phase margin by Tian's method")
    parser.add_argument("--fixture", required=True, help="deck body with the circuit around the loop")
    parser.add_argument("--cell", required=True, help="subcircuit that holds the loop")
    parser.add_argument("--path", required=True, help="instance path of that subcircuit, such as xdut.xtia")
    parser.add_argument("--net", action="append", required=True, help="gate net to break; twice for a differential loop")
    args = parser.parse_args()

    signs = [1, -1][: len(args.net)]
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise LoopError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    print(f"loopgain: breaking {', '.join(args.net)} in {args.cell}", flush=True)
    deck, columns = build_deck(header, Path(netlist).read_text(), args.fixture, args.cell, args.path, args.net, signs)
    root = Path.cwd().resolve()
    deck = deck.replace("$ROOT", str(root))
    (work / "loop.sp").write_text(deck)
    (work / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise LoopError("ngspice is not on the path")
    result = subprocess.run([ngspice, "-b", "loop.sp"], cwd=work, capture_output=True, text=True)
    (work / "loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise LoopError(f"ngspice failed, see {work / 'loop.log'}")

    frequency, voltage_vectors = read_wrdata(work / "tian_voltage.txt", columns)
    frequency_2, current_vectors = read_wrdata(work / "tian_current.txt", columns)
    if len(frequency) != len(frequency_2) or not np.allclose(frequency, frequency_2):
        raise LoopError("the two runs have different frequencies")
    gain = tian(combine(voltage_vectors, signs, 1), combine(current_vectors, signs, 0))
    margin, crossover = phase_margin(frequency, gain)
    print(f"gain_10hz_db = {20 * np.log10(np.abs(gain[0])):.2f}")
    print(f"ugf_mhz = {crossover / 1e6:.4g}")
    print(f"pm_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
