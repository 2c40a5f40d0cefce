#!/usr/bin/env python3
"""Electrical characteristics table of the datasheet"""

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"

# Rows of the datasheet, in order: configuration, row, parameter, conditions
ROWS = [
    ("ciia", "transimpedance", "Transimpedance Rt", "-4 to +4 uA, trimmed, icm 10 and 30 uA"),
    ("ciia", "transimpedance_mismatch", "Transimpedance Rt, resistor corners", "16 mismatch samples"),
    ("ciia", "function_corners", "Transimpedance Rt, whole circuit", "calibrated, then -4 and +4 uA steps"),
    ("ciia", "bandwidth", "-3 dB bandwidth", "2 pF wiring, icm 10 and 30 uA"),
    ("ciia", "bandwidth_source", "-3 dB bandwidth", "0 and 10 pF wiring"),
    ("ciia", "cmrr", "CMRR at 100 kHz, tt", "1.62 V, 16 mismatch samples"),
    ("ciia", "cmrr_corners", "CMRR at 100 kHz, other corners", "1.62 V, 16 mismatch samples"),
    ("ciia", "offset", "Input offset after calibration, tt", "1.62 V, 16 mismatch samples"),
    ("ciia", "offset_corners", "Input offset after calibration, other corners", "1.62 V, 16 mismatch samples"),
    ("ciia", "offset_source", "Input offset after calibration", "0 and 10 pF wiring"),
    ("ciia", "noise", "Input current noise at 100 kHz", ".noise estimate, calibrated"),
    ("ciia", "calibration_time", "Enable to done", "whole circuit"),
    ("ciia", "calibration_temperature", "Enable to done", "-20, 27 and 85 C"),
    ("ciia", "ramp_calibration", "Supply ramp to done", "5 us ramp, en high"),
    ("ciia", "startup", "Start-up to settled loops", "en step and 5 us supply ramp"),
    ("ciia", "power", "Power after calibration", "tt, 1.8 V, sensor current excluded"),
    ("ciia", "dac_span", "Trim span at the input", "codes 0 to 63"),
    ("ciia", "dac_step", "Trim step at the input", "mean of 63 steps"),
    ("ciia", "pg_supply_level", "Supply detector trip", "slow ramp, en high"),
    ("ciia", "pg_reference", "ibias at which power-good falls", "-20, 27 and 85 C"),
    ("ciia", "pm_differential", "Phase margin, differential loop", "icm 10 and 30 uA"),
    ("ciia", "pm_cmfb", "Phase margin, CMFB loop", "icm 10 and 30 uA"),
    ("ciia", "pm_separation_source", "Phase margin, separation loop", "0 and 10 pF wiring"),
    ("ciia", "pm_differential_load", "Phase margin, differential loop", "6 pF load, icm 10 and 30 uA"),
    ("ciia", "pm_cmfb_load", "Phase margin, CMFB loop", "6 pF load, icm 10 and 30 uA"),
    ("ciia", "model_transimpedance", "Model against transistor Rt", "same corner"),
    ("ciia", "model_rt", "Model transimpedance", "parameters from block runs"),
    ("ciia", "model_bandwidth", "Model against transistor bandwidth", "0, 2 and 10 pF wiring, icm 10 and 30 uA"),
    ("ciia_buffer", "buffer_gain", "Buffer core current gain", "100 kHz, into a virtual ground"),
    ("ciia_tia", "tia_rt", "TIA transimpedance alone", "current sources at the summing nodes"),
    ("ciia_dac", "dac_cell_span", "DAC span alone, at the input", "codes 0 to 63, virtual grounds"),
    ("ciia_comp", "comp_offset_cell", "Comparator offset alone", "16 mismatch samples"),
    ("ciia_skew", "skew_cg_quiescent", "Common-gate current, skewed corners", "fs and sf, icm 10 and 30 uA"),
    ("ciia_skew", "skew_bandwidth", "-3 dB bandwidth, skewed corners", "10 pF wiring"),
    ("ciia_skew", "skew_pm_cmfb", "Phase margin, CMFB loop, skewed corners", "icm at the corner"),
    ("ciia_skew", "skew_pm_separation", "Phase margin, separation loop, skewed corners", "0 and 10 pF wiring"),
]

# Benches that hold no drawn block, and those that are not transistor runs
SCHEMATIC_ONLY = {"pg_supply_level", "pg_reference"}
MODEL = {"model_transimpedance", "model_rt", "model_bandwidth"}


class TableError(Exception):
    pass


def read_values(path):
    """Rows of a values.csv, keyed by row name."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values table")
            values = {}
            for entry in reader:
                try:
                    number = float(entry["value"])
                except ValueError as error:
                    raise TableError(f"{path}: row {entry['row']} has value {entry['value']!r}") from error
                values.setdefault(entry["row"], []).append((entry["where"], number, entry["unit"]))
    except OSError as error:
        raise TableError(str(error)) from error
    return values


def typical(entries):
    """Median of the tt entries without mismatch, or None where tt has none."""
    picked = [value for where, value, _unit in entries
              if where.split()[0] == "tt" and "sample" not in where]
    return statistics.median(picked) if picked else None


def source(config, row):
    if row in MODEL:
        return "model"
    if row in SCHEMATIC_ONLY:
        return "schematic"
    return "extracted"


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def table(runs, label):
    configs = sorted({config for config, *_rest in ROWS})
    values = {config: read_values(runs / config / "spec" / "values.csv") for config in configs}
    lines = [
        f"Figures from {label}.",
        "Minimum and maximum are taken over the five corners, every condition of the row and",
        "every mismatch sample, and typical is the median at tt without mismatch (none for the",
        "skewed corners).",
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit | Source |",
        "|---|---|---|---|---|---|---|",
    ]
    for config, row, parameter, conditions in ROWS:
        entries = values[config].get(row)
        if not entries:
            raise TableError(f"no row {row} in the {config} run")
        numbers = [value for _where, value, _unit in entries]
        unit = entries[0][2]
        lines.append(f"| {parameter} | {conditions} | {number(min(numbers))} | {number(typical(entries))} "
                     f"| {number(max(numbers))} | {unit} | {source(config, row)} |")
    return "\n".join(lines) + "\n"


def fill(document, text):
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(document)) != 1:
        raise TableError("the datasheet must hold exactly one pair of characteristics markers")
    comment = "<!-- generated by doc/characteristics.py; edit the generator, not this table -->\n"
    return pattern.sub(lambda _match: BEGIN + "\n" + comment + text + END, document)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="build/signoff of a signoff run on every configuration")
    parser.add_argument("label", help="the run, as the datasheet names it")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args()

    try:
        text = table(args.runs, args.label)
        document = fill(args.datasheet.read_text(), text)
    except (TableError, OSError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(document)
    print(f"characteristics: wrote {len(ROWS)} rows into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
