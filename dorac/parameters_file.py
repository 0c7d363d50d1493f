import json
import math
from dataclasses import fields
from pathlib import Path

import numpy as np

from dorac.model import LoopParameters

ARRAYS = ("tuning_vctrl_v", "tuning_hz")
TUPLES = ("dac_levels_v", "icp_per_code_a", "wake_vreg_time_s", "wake_vreg_excess_v", "close_shift_time_s",
          "close_shift_s", "charge_offsets_s", "charge_c", "pair_n", "pair_band", "pair_vctrl_v", "pair_low_hz",
          "pair_high_hz", "bleed_time_s", "bleed_a", "fast_switch_levels_v", "fast_open_vctrl_c", "fast_open_c1_c",
          "fast_close_vctrl_c", "fast_close_c1_c")


def to_dict(p):
    data = {}
    for item in fields(LoopParameters):
        value = getattr(p, item.name)
        if item.name in ARRAYS:
            value = np.asarray(value, dtype=float).tolist()
        elif item.name in TUPLES:
            value = [float(v) for v in value]
        elif isinstance(value, (np.integer, np.floating)):
            value = value.item()
        data[item.name] = value
    return data


def from_dict(data):
    names = {item.name for item in fields(LoopParameters)}
    unknown = sorted(set(data) - names - {"generated_by", "corner"})
    if unknown:
        raise ValueError(f"unknown loop parameters {unknown}")
    missing = sorted(set(ARRAYS) - set(data))
    if missing:
        raise ValueError(f"loop parameters lack {missing}")
    values = {}
    for name in names & set(data):
        value = data[name]
        if name in TUPLES:
            value = tuple(float(v) for v in value)
        elif name not in ARRAYS:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        values[name] = value
    return LoopParameters(**values)


def write(p, path, **extra):
    data = dict(extra)
    data.update(to_dict(p))
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read(path):
    return from_dict(json.loads(Path(path).read_text()))


def collect(folder, destination, command):
    """copy the one loop_parameters.json under folder to destination, naming the command that made it"""
    found = sorted(Path(folder).rglob("loop_parameters.json"))
    if len(found) != 1:
        raise SystemExit(f"{len(found)} loop_parameters.json files under {folder}, expected one")
    data = json.loads(found[0].read_text())
    p = from_dict(data)
    write(p, destination, generated_by=command, corner=data.get("corner", ""))


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4:
        raise SystemExit("usage: python -m dorac.parameters_file FOLDER DESTINATION COMMAND")
    collect(*sys.argv[1:])
