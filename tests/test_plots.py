import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from rfmeas_synthetic import W0, write_wrdata
from test_rfmeas_cli import DRIVE, STEP, p1db_columns

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "plots"))
import plots  # noqa: E402

CELLS = "* The cells of bench idle\n* pa_rf, extracted by Magic\n* pa_bias, extracted by Magic\n* pa_gate\n"
PHASES_DEG = [0.0, 1.0, 4.0, 6.0, 9.0, 15.0]   # load tone's phase at each drive step of DRIVE


def p1db_with_phase():
    columns = p1db_columns()
    t = columns["time"]
    plan = [(None, 0.0, 0.0, 0.0)] + list(DRIVE) + [(None, 0.0, 0.0, 0.0)]
    index = np.minimum((t / STEP).astype(int), len(plan) - 1)
    gain = np.array([gain for _, gain, *_ in plan])[index]
    phase = np.radians([0.0] + PHASES_DEG + [0.0])[index]
    columns["vload"] = np.sqrt(2 * 50 * columns["env"] ** 2 / 400 * 10 ** (gain / 10)) * np.cos(W0 * t - 1.2 + phase)
    return columns


def write_run(folder, command, benches):
    folder.mkdir(parents=True)
    (folder / "sweep.json").write_text(json.dumps({"command": command, "commit": "abc1234"}))
    for bench, corners in benches.items():
        for corner, post in corners.items():
            run = folder / "spec" / bench / corner
            run.mkdir(parents=True)
            for name, text in (("cells.spice", CELLS), ("run.log.cmd", "ngspice\n"), ("run.log", ""),
                               ("post.log", post)):
                (run / name).write_text(text)
    return folder


def test_drive_sweep(tmp_path):
    write_wrdata(tmp_path / "p1db.dat", p1db_with_phase())
    curve = plots.drive_sweep(tmp_path)
    assert curve.available_dbm == pytest.approx([power for power, *_ in DRIVE])
    assert curve.gain_db == pytest.approx([gain for _, gain, *_ in DRIVE], abs=0.01)
    assert curve.icc_ma == pytest.approx([1e3 * current for _, _, current, _ in DRIVE], rel=1e-3)
    assert curve.phase_deg == pytest.approx(PHASES_DEG, abs=0.05)
    # the hand-worked PAE at -7 and -6 dBm and the P1dB of test_rfmeas_cli's case
    assert curve.pae_pct[3:5] == pytest.approx([41.081, 37.488], abs=0.03)
    assert curve.op1db_dbm == pytest.approx(10.3333, abs=0.005)
    assert curve.p1db_gain_db == pytest.approx(17.0, abs=0.005)


def test_missing_run_folder(tmp_path, capsys):
    out = tmp_path / "plots"
    status = plots.main(["--extracted", str(tmp_path / "absent"), "--mismatch", str(tmp_path / "absent"),
                         "--out", str(out)])
    assert status == 1
    error = capsys.readouterr().err
    assert str(tmp_path / "absent") in error and "make datasheet-extracted" in error
    assert not out.exists()


def test_failed_corner(tmp_path, capsys):
    corners = {corner: "op1db_dbm = 10.9\n" for corner in plots.CORNERS}
    corners["tt"] = "rfmeas p1db: p1db.dat: step from 1 ns has not settled\n"
    extracted = write_run(tmp_path / "extracted", "signoff sim signoff/pa.toml p1db", {"p1db": corners})
    mismatch = write_run(tmp_path / "mismatch", "signoff sim sweeps/pa_sweeps.toml idle --samples 1",
                         {"idle": {"tt": "pq_mw = 7\n", "tt_sample_1": "pq_mw = 7.1\n"}})
    status = plots.main(["--extracted", str(extracted), "--mismatch", str(mismatch), "--out", str(tmp_path / "out")])
    assert status == 1
    error = capsys.readouterr().err
    assert "p1db/tt" in error and "has not settled" in error


def test_schematic_run_refused(tmp_path):
    folder = write_run(tmp_path / "run", "signoff sim signoff/pa.toml p1db --schematic", {"p1db": {"tt": ""}})
    (folder / "spec" / "p1db" / "tt" / "cells.spice").write_text("* pa_rf\n* pa_bias\n* pa_gate\n")
    with pytest.raises(plots.PlotError, match="not pa_rf extracted"):
        plots.open_run(folder, "datasheet-extracted")


def test_mismatch_powers(tmp_path):
    samples = {f"tt_sample_{index}": f"pq_mw = {power}\n" for index, power in enumerate([6.5, 7.0, 8.25], 1)}
    folder = write_run(tmp_path / "run", "signoff sim sweeps/pa_sweeps.toml idle --samples 3",
                       {"idle": {"tt": "pq_mw = 6.9\n"} | samples})
    powers, nominal = plots.mismatch_powers(plots.open_run(folder, "mismatch"))
    assert sorted(powers) == [6.5, 7.0, 8.25] and nominal == 6.9


def test_mismatch_short_of_samples(tmp_path):
    folder = write_run(tmp_path / "run", "signoff sim sweeps/pa_sweeps.toml idle --samples 300",
                       {"idle": {"tt": "pq_mw = 6.9\n", "tt_sample_1": "pq_mw = 7\n"}})
    with pytest.raises(plots.PlotError, match="1 sample folders where the run asked for 300"):
        plots.mismatch_powers(plots.open_run(folder, "mismatch"))


def test_limit():
    assert math.isclose(plots.limit("pq_mismatch"), 8.0)
