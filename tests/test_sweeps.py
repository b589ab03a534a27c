import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import sweep  # noqa: E402


def run_folder(folder, post=None, log="", seconds=60):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    start = (folder / "run.log.cmd").stat().st_mtime
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            os.utime(path, (start + seconds, start + seconds))
    return folder


def test_read_run(tmp_path):
    folder = run_folder(tmp_path / "tt", "op1db_dbm = 13.1\nvce_peak_v = 1.28\nvce_peak_device: q1b\n", seconds=180)
    run = sweep.read_run(folder)
    assert run["figures"] == {"op1db_dbm": 13.1, "vce_peak_v": 1.28}
    assert run["notes"] == {"vce_peak_device": "q1b"}
    assert run["error"] is None
    assert run["minutes"] == pytest.approx(3.0, abs=0.02)


def test_read_run_failures(tmp_path):
    run = sweep.read_run(run_folder(tmp_path / "a", "rfmeas p1db: /x/p1db.dat: step from 1 ns has not settled\n"))
    assert run["error"] == "/x/p1db.dat: step from 1 ns has not settled"
    run = sweep.read_run(run_folder(tmp_path / "b", None, "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\n"
                                                       "Error: simulation aborted\n"))
    assert "Timestep too small" in run["error"] and not run["figures"]
    run = sweep.read_run(run_folder(tmp_path / "c", "", ""))
    assert run["error"] == "no figure printed"


@pytest.mark.parametrize("powers", [(6.0, 8.5, 7.0), (8.5, 7.0, 6.0)])
def test_mismatch_table(tmp_path, powers):
    # mean 7.1667 mW, sample sigma 1.2583 mW, one sample over 8 mW
    results = {"tt": sweep.read_run(run_folder(tmp_path / "tt", "pq_mw = 7.4\niq1_ma = 2.3\n"))}
    for index, power in enumerate(powers, 1):
        name = f"tt_sample_{index}"
        results[name] = sweep.read_run(run_folder(tmp_path / name, f"pq_mw = {power}\niq1_ma = 2.0\n"))
    text = "\n".join(sweep.mismatch_table(results))
    highest = f"tt_sample_{powers.index(8.5) + 1}"
    assert "7.167 mW" in text and "1.258 mW" in text and f"8.5 mW ({highest})" in text
    assert "1 over 8 mW" in text and "3 of 3 samples" in text and "gave 7.4 mW" in text


def test_write_section(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "DOC", tmp_path / "sweeps.rst")
    sweep.write_section("updown", ["first"])
    sweep.write_section("mismatch", ["second"])
    sweep.write_section("updown", ["third"])
    text = (tmp_path / "sweeps.rst").read_text()
    assert text.startswith("Sweeps outside CI")
    assert "third" in text and "second" in text and "first" not in text
    assert text.index("Drive up and down") < text.index("Quiescent power over mismatch")


def two_tone_run(tone, im3, error=None):
    return {"figures": {"tone_dbm": tone, "im3_dbc": im3}, "notes": {}, "error": error, "minutes": 1.0}


@pytest.mark.parametrize("reverse", [False, True])
def test_twotone_reads_im3_at_two_dbm(reverse):
    runs = {"tt_ptone_-16.0": two_tone_run(1.0, -30.0), "tt_ptone_-14.5": two_tone_run(2.5, -24.0),
            "ff_cold_ptone_-16.0": two_tone_run(2.4, -22.0), "ff_cold_ptone_-14.5": two_tone_run(3.9, -18.0)}
    if reverse:
        runs = dict(reversed(list(runs.items())))
    text = "\n".join(sweep.twotone_tables(runs))
    summary = text.split("IM3 at 2 dBm")[1]
    assert "- tt\n     - -26" in summary
    assert "- ff_cold\n     - not bracketed" in summary


def test_twotone_needs_corner_and_drive_in_the_name():
    runs = {"tt": two_tone_run(2.0, -30.0)}
    sweep.twotone_tables(runs)
    assert "does not give its corner" in runs["tt"]["error"]


def test_bench_table(tmp_path):
    results = {"tt": sweep.read_run(run_folder(tmp_path / "tt", "gain_db = 14.5\nk_min = 1.02\n")),
               "ff_cold": sweep.read_run(run_folder(tmp_path / "ff_cold", "rfmeas sparam: no data\n"))}
    text = "\n".join(sweep.bench_table(results, ["gain_db", "k_min"]))
    assert "   * - tt\n     - 1.0\n     - 14.5\n     - 1.02\n     - ran" in text
    assert "   * - ff_cold\n     - 1.0\n     - \n     - \n     - failed (below)" in text


def test_netlists(tmp_path):
    folder = tmp_path / "spec" / "sparam" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench sparam\n* pa_rf, extracted by the project\n* pa_rf\n"
                                        ".subckt pa_rf a\n.ends\n* pa_bias, extracted by Magic\n.subckt pa_bias a\n"
                                        ".ends\n* pa_gate\n.subckt pa_gate a\n.ends\n")
    assert sweep.netlists(tmp_path) == ("pa_rf extracted (the project's netlist), pa_bias extracted, "
                                        "pa_gate schematic")
