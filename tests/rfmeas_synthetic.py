import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

F0 = 2.44e9
W0 = 2 * math.pi * F0
ROOT = Path(__file__).resolve().parent.parent


def time_grid(stop, step, seed=1):
    # random steps between 0.5 and 1.5 times the mean, as ngspice's are never uniform
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(1.2 * stop / step) + 10))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(times[times < stop], stop)


def env_for_dbm(power_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .10e", delimiter=" ")


def write_figures(path, figures):
    Path(path).write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))


def run_cli(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "rfmeas", bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return result, figures
