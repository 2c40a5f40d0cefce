#!/usr/bin/env python3
"""Model bench: block runs, fit, model against transistors"""

import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "ciia_amp.osdi"
BLOCKS = ["bias", "buffer", "tia", "tia_loaded", "dac", "comp"]
BIASED = ["buffer", "tia_loaded"]
TRANSFER = "rt_curve.txt"
TRANSFER_POINTS = 17
WIRING = [0.0, 2e-12, 10e-12]
COMMON_MODE = [10e-6, 30e-6]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
PINS = "vdd vss inp inn outp outn ibias en clk cmp pg en_i clk_i hold t0 t1 t2 t3 t4 t5"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

spec = importlib.util.spec_from_file_location("fit", ROOT / "model" / "fit.py")
fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit)


class BenchError(Exception):
    pass


def run_deck(work, name, text):
    """Run one deck in the work folder and return its log."""
    (work / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}, see {work / (name + '.log')}")

    # A failed measure or a stopped analysis voids the run, while ngspice's own
    # warnings on the way to an operating point do not
    for line in log.splitlines():
        if line.startswith("Warning"):
            continue
        if re.match(r"^Error", line) or re.search(r"\bfailed\b|aborted|timestep too small", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
    return log


def before_end(text, lines):
    """Insert lines ahead of the deck's .end, where signoff puts its own parameters.

    A parameter set there wins over a default in the deck, such as the bridge's
    wiring capacitance.
    """
    head, separator, tail = text.rpartition("\n.end")
    if not separator or tail.strip():
        raise BenchError("the deck does not close with .end")
    return f"{head}\n{lines}{separator}{tail}"


def with_circuit(deck, header, netlist):
    """The deck with the corner's models and the cells."""
    return before_end(Path(deck).read_text(), f".include {header}\n.include {netlist}")


def corner_lines(header):
    """The corner's temperature and parameters, without the kit."""
    lines = [line for line in Path(header).read_text().splitlines()
             if re.match(r"^\.(temp|param)\b", line, re.IGNORECASE)]
    if not any(line.lower().startswith(".temp") for line in lines):
        raise BenchError("the header sets no temperature")
    return "\n".join(lines)


def spice_number(text):
    """A SPICE number with its scale suffix, such as 2p or 10e-12."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parameter(path, name):
    """The last value that a file's .param lines give a parameter, or None."""
    value = None
    for line in Path(path).read_text().splitlines():
        match = re.match(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            value = spice_number(match.group(1))
    return value


def own_condition(header):
    """Wiring and common-mode current of the run, from its header or the bridge's default."""
    icm = parameter(header, "icm")
    if icm is None:
        raise BenchError("the header sets no icm")
    cwire = parameter(header, "cwire")
    if cwire is None:
        cwire = parameter(ROOT / "benches" / "bridge.spice", "cwire")
    if cwire is None:
        raise BenchError("neither the header nor the bridge sets cwire")
    return round(cwire, 16), round(icm, 12)


def conditions(own):
    """Every pair of wiring and common-mode current that the bandwidth is compared at."""
    cwire, icm = own
    wiring = sorted({round(value, 16) for value in WIRING + [cwire]})
    currents = sorted({round(value, 12) for value in COMMON_MODE + [icm]})
    return [(c, i) for c in wiring for i in currents]


def condition_name(cwire, icm):
    """A figure-safe name such as 10pf_30ua."""
    def number(value):
        return f"{value:.4g}".replace(".", "p")
    return f"{number(cwire * 1e12)}pf_{number(icm * 1e6)}ua"


def sweep_control(pairs):
    """A control block that measures the ac bench's bandwidth at each condition.

    alterparam and reset rebuild the circuit in the same session, so the kit is read
    once. A measure that fails leaves no vector in the new plot, so the echo errors.
    """
    lines = [".control"]
    for cwire, icm in pairs:
        lines += [
            f"alterparam cwire = {cwire:.6g}",
            f"alterparam icm = {icm:.6g}",
            "reset",
            "ac dec 40 1k 100meg",
            "let zdb = db(v(outp) - v(outn))",
            "let target = zdb[0] - 3",
            "meas ac bw_hz when zdb = $&target fall = 1",
            "let bw_mhz = bw_hz / 1e6",
            f'echo "bw_{condition_name(cwire, icm)} = $&bw_mhz"',
        ]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def with_sweep(text, pairs):
    """The ac bench's deck with its control block replaced by the sweep over conditions."""
    blocks = re.findall(r"^\.control\s*$.*?^\.endc\s*$\n?", text, re.MULTILINE | re.DOTALL)
    if len(blocks) != 1 or "meas ac bw_hz when zdb" not in blocks[0]:
        raise BenchError("the ac bench no longer has one control block that measures bw_hz")
    return text.replace(blocks[0], sweep_control(pairs))


def chain_deck(header, netlist):
    """The rt bench on transistors, with its 17-point transfer for the linearity record."""
    return before_end(with_circuit(ROOT / "benches" / "rt.sp", header, netlist), ".param curves=1")


def read_transfer(path):
    """Pin current and output of the rt bench's transfer, as its wrdata writes them.

    wrdata repeats the sweep before every vector, so the file holds four columns.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape != (TRANSFER_POINTS, 4):
        raise BenchError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, "
                         f"expected {TRANSFER_POINTS} rows of 4")
    if not np.all(np.isfinite(table)) or not np.array_equal(table[:, 0], table[:, 2]):
        raise BenchError(f"{path} is not one sweep of finite values")
    current, vod = table[:, 1], table[:, 3]
    if np.any(np.diff(current) <= 0):
        raise BenchError(f"{path}: the pin current does not rise through the sweep")
    return current, vod


def model_card(parameters):
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return (f".subckt ciia_core {PINS}\n"
            f"ncore {PINS} ciia_core_fit\n"
            f".model ciia_core_fit ciia_core_va {values}\n"
            ".ends ciia_core\n")


def model_deck(header, bench):
    """A bench with the fitted model where the transistor core stands."""
    deck = ROOT / "benches" / f"{bench}.sp"
    title, _, body = deck.read_text().partition("\n")
    include = re.compile(r"^\.include\s+spice/ciia_amp\.spice\s*$", re.MULTILINE)
    if not include.search(body):
        raise BenchError(f"benches/{bench}.sp no longer includes spice/ciia_amp.spice")
    body = include.sub(".include model_core.spice", body)
    return before_end(f"{title} (model)\n{body}", corner_lines(header))


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def bandwidth_errors(model, transistors, names):
    """Bandwidth error of the model at each condition, in percent of the transistors'."""
    errors = {}
    for name in names:
        if name not in model or name not in transistors:
            raise BenchError(f"no bandwidth {name} from both runs")
        if not transistors[name] > 0 or not model[name] > 0:
            raise BenchError(f"{name} is not a positive bandwidth")
        errors[name] = 100 * abs(model[name] - transistors[name]) / transistors[name]
    return errors


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not OSDI.is_file():
        raise BenchError(f"missing {OSDI}, run make model")
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not on the path")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT + f"osdi '{OSDI}'\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # Run the blocks on transistors, the bias cell first so that the buffer draws its current
    bias = {}
    for block in BLOCKS:
        print(f"model: {corner}: block run {block}", flush=True)
        deck = with_circuit(ROOT / "benches" / "model" / f"{block}.sp", header, netlist)
        if block in BIASED:
            deck = before_end(deck, f".param ib_buf_bias={bias['bias_ib_buf']:.10g}")
        log = run_deck(work, block, deck)
        if block == "bias":
            bias = figures(log, ["bias_ib_buf"])
            if not 2.5e-6 < bias["bias_ib_buf"] < 10e-6:
                raise BenchError(f"the bias cell draws {bias['bias_ib_buf'] * 1e6:.4g} uA from ib_buf, not about 5 uA")

    # Measure the transistor chain as the rt and ac benches do
    print(f"model: {corner}: transistor chain, trim search, -4 and +4 uA, then the transfer", flush=True)
    (work / TRANSFER).unlink(missing_ok=True)
    chain = figures(run_deck(work, "chain", chain_deck(header, netlist)), ["code", "rt_kohm", "id_span_ua"])
    read_transfer(work / TRANSFER)
    own = own_condition(header)
    pairs = conditions(own)
    names = [f"bw_{condition_name(*pair)}" for pair in pairs]
    print(f"model: {corner}: transistor chain, AC at mid code at {len(pairs)} conditions", flush=True)
    ac_text = with_circuit(ROOT / "benches" / "ac.sp", header, netlist)
    chain_ac = figures(run_deck(work, "chain_ac", with_sweep(ac_text, pairs)), names)

    # Fit the model from the block runs alone
    print(f"model: {corner}: fitting", flush=True)
    parameters, extra = fit.fit_folder(work, vdd)
    (work / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    (work / "model_core.spice").write_text(model_card(parameters))

    # Run the model with the same bridge and search
    print(f"model: {corner}: model run, trim search then -4 and +4 uA", flush=True)
    model = figures(run_deck(work, "model_rt", model_deck(header, "rt")), ["code", "rt_kohm", "id_span_ua"])
    print(f"model: {corner}: model run, AC at mid code at {len(pairs)} conditions", flush=True)
    model_ac = figures(run_deck(work, "model_ac", with_sweep(model_deck(header, "ac"), pairs)), names)
    for name, result in (("model", model), ("transistor", chain)):
        if abs(result["id_span_ua"] - 8) > 0.2:
            raise BenchError(f"the {name} run spans {result['id_span_ua']} uA at the pins, not 8 uA")

    rt_model = model["rt_kohm"]
    rt_transistor = chain["rt_kohm"]
    block_product = 0.5 * extra["buffer_gain"] * parameters["rt_tia"] / 1e3
    own_name = f"bw_{condition_name(*own)}"
    errors = bandwidth_errors(model_ac, chain_ac, names)
    results = {
        "rt_model_kohm": rt_model,
        "rt_transistor_kohm": rt_transistor,
        "rt_error_pct": 100 * abs(rt_model - rt_transistor) / rt_transistor,
        "rt_blocks_kohm": block_product,
        "bw_model_mhz": model_ac[own_name],
        "bw_transistors_mhz": chain_ac[own_name],
        "bw_error_pct": max(errors.values()),
        "code_model": model["code"],
        "code_transistor": chain["code"],
        "buffer_gain": extra["buffer_gain"],
        "buffer_k3_pct": 100 * parameters["buffer_k3"],
        "ib_buf_ua": bias["bias_ib_buf"] * 1e6,
        "rin_dm_kohm": extra["rin_dm"] / 1e3,
        "c_pin_pf": parameters["c_pin"] * 1e12,
        "i_cg_ua": parameters["i_cg_ref"] * 1e6,
        "v_cg_mv": parameters["v_cg"] * 1e3,
        "cg_fall_pct_per_ua": 1e-4 * parameters["cg_fall"],
        "g_loss_us": parameters["g_loss"] * 1e6,
        "mirror_gain": parameters["mirror_gain"],
        "rin_cm_kohm": parameters["rin_cm"] / 1e3,
        "vpin_v": parameters["vpin"],
        "rt_tia_kohm": parameters["rt_tia"] / 1e3,
        "tia_k3_pct": 100 * parameters["tia_k3"],
        "vcm_out_v": parameters["vcm_out"],
        "out_high_v": parameters["out_high"],
        "out_low_v": parameters["out_low"],
        "f_buffer_mhz": parameters["f_buffer"] / 1e6,
        "f_buffer_power": parameters["f_buffer_power"],
        "f_tia_mhz": parameters["f_tia"] / 1e6,
        "dac_zero_na": parameters["dac_zero"] * 1e9,
        "dac_lsb_na": parameters["dac_w0"] * 1e9,
        "dac_msb_na": parameters["dac_w5"] * 1e9,
        "dac_half_na": parameters["dac_half"] * 1e9,
        "dac_dnl_lsb": extra["dac_dnl_lsb"],
        "comp_offset_mv": parameters["comp_offset"] * 1e3,
        "comp_hysteresis_mv": extra["comp_hysteresis"] * 1e3,
        "ipg_ua": parameters["ipg"] * 1e6,
        "idd_on_ua": parameters["idd_on"] * 1e6,
    }
    for name in names:
        suffix = name[len("bw_"):]
        results[f"bw_model_{suffix}_mhz"] = model_ac[name]
        results[f"bw_transistors_{suffix}_mhz"] = chain_ac[name]
        results[f"bw_error_{suffix}_pct"] = errors[name]
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
