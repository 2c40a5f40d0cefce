"""Tests of the transfer that the model bench reads from the rt bench"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

RT = 198e3


def write_transfer(path, sweep, current, vod):
    """Rows as wrdata writes them, with the sweep before every vector."""
    rows = [f"{s:.10e} {i:.10e} {s:.10e} {v:.10e}" for s, i, v in zip(sweep, current, vod)]
    path.write_text("\n".join(rows) + "\n")


def sweep_of(points=17):
    sweep = np.linspace(-4.26, 4.26, points)
    current = sweep * 4e-6 / 4.26
    return sweep, current, RT * current


def test_transfer_reads_back(tmp_path):
    print("transfer: 17 points from -4 to +4 uA at 198 kOhm")
    sweep, current, vod = sweep_of()
    write_transfer(tmp_path / "rt_curve.txt", sweep, current, vod)
    read_current, read_vod = model_bench.read_transfer(tmp_path / "rt_curve.txt")
    assert read_current == pytest.approx(current, rel=1e-9)
    assert read_vod == pytest.approx(vod, rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "short", "reversed", "columns", "nan"])
def test_bad_transfer_raises(tmp_path, damage):
    print(f"transfer: {damage} table")
    path = tmp_path / "rt_curve.txt"
    sweep, current, vod = sweep_of()
    if damage == "short":
        write_transfer(path, *sweep_of(16))
    elif damage == "reversed":
        write_transfer(path, sweep[::-1], current[::-1], vod[::-1])
    elif damage == "columns":
        path.write_text("\n".join(f"{i:.10e} {v:.10e}" for i, v in zip(current, vod)) + "\n")
    elif damage == "nan":
        vod[8] = np.nan
        write_transfer(path, sweep, current, vod)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_transfer(path)
