import sys
from pathlib import Path

import numpy as np
import pytest

from model.__main__ import corner_supply, other_supplies
from model.fit import Drive, DriveStep, compressed, fit_supply, read_drive, read_p1db, rectified
from rfmeas.wrdata import MeasureError
from rfmeas_synthetic import write_wrdata
from test_rfmeas_cli import p1db_columns

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import sweep  # noqa: E402

SHAPE = {"vfit": 2.5, "vknee": 0.0, "amax": 0.6, "smooth": 2.5, "soft1": -0.2, "soft2": 0.3, "arect": 0.4, "order": 1.5,
         "sharp": 2.0, "gm": 0.042, "asat": 0.5, "iq": 2.4e-3, "ib": 0.4e-3, "irect": 20e-3}
PORTS = {f"y{row}{column}": 0j for row in (1, 2, 3) for column in (1, 2, 3)}


# TRANSISTOR CHECK RUN
def test_p1db_run_reads_as_rfmeas_p1db(tmp_path):
    write_wrdata(tmp_path / "p1db.dat", p1db_columns())
    sweep_ = read_p1db(tmp_path / "p1db.dat")
    point = sweep_.compression()
    # the hand-worked answers of the rfmeas p1db test
    assert point.output_dbm == pytest.approx(10.3333, abs=0.005)
    assert point.input_dbm == pytest.approx(-6.6667, abs=0.005)
    assert sweep_.idle_icc == pytest.approx(2.6e-3, rel=1e-3)


def test_p1db_run_with_an_unsettled_step_fails(tmp_path):
    write_wrdata(tmp_path / "p1db.dat", p1db_columns(slow=3))
    with pytest.raises(MeasureError, match="has not settled"):
        read_p1db(tmp_path / "p1db.dat")


def test_p1db_run_needs_a_no_rf_step_first(tmp_path):
    columns = p1db_columns()
    columns["env"] = np.where(columns["env"] > 0, columns["env"], columns["env"].max())
    write_wrdata(tmp_path / "p1db.dat", columns)
    with pytest.raises(MeasureError, match="no-RF step"):
        read_p1db(tmp_path / "p1db.dat")


def test_fit_staircase_with_an_unsettled_step_fails(tmp_path):
    columns = p1db_columns(slow=3)
    for name in ("vin", "vout", "vpin", "ichoke", "iiref", "viref"):
        columns[name] = columns["icc"] if name == "ichoke" else np.full(len(columns["env"]), 1e-3)
    columns["iiref"] = columns.pop("iref")
    columns.pop("ia"), columns.pop("iq2")
    # without the final no-RF step, which the fit's staircase does not have
    kept = columns["time"] < 7 * 60e-9
    write_wrdata(tmp_path / "drive.dat", {name: values[kept] for name, values in columns.items()})
    with pytest.raises(MeasureError, match="has not settled"):
        read_drive(tmp_path / "drive.dat")


# SUPPLY TERMS
def staircase(supply, scale):
    """Steps of a driver whose iq, ib and irect are SHAPE's times scale[name] and whose asat follows the supply."""
    asat = SHAPE["asat"] * (supply - SHAPE["vknee"]) / (SHAPE["vfit"] - SHAPE["vknee"])
    iq, ib = SHAPE["iq"] * scale["iq"], SHAPE["ib"] * scale["ib"]
    steps = []
    for envelope in (0.05, 0.2, 0.3, 0.4, 0.45, 0.5):
        added = rectified(compressed(envelope, asat, SHAPE["smooth"]), SHAPE["irect"] * scale["irect"],
                          SHAPE["arect"], SHAPE["order"], SHAPE["sharp"])
        steps.append(DriveStep(0, 1, 0, envelope + 0j, 0j, supply + 0j, supply + 0j, 0j, 0j, 0j, 0, 0, 0,
                               iq + ib + added, iq + added))
    return Drive(iq + ib, iq, 1.1, 50e-6, steps, None, supply)


def ports(gm):
    found = dict(PORTS)
    found["y21"] = gm * np.exp(-0.7j)
    return found


def test_supply_terms_recover_known_square_laws():
    terms = {"gm": (0.08, -0.1), "iq": (0.2, 0.1), "ib": (0.3, 0.0), "irect": (-0.1, 0.2)}
    others, other_ports = [], []
    for supply in (2.25, 2.75):
        change = supply - SHAPE["vfit"]
        scale = {name: 1 + linear * change + square * change ** 2 for name, (linear, square) in terms.items()}
        others.append(staircase(supply, scale))
        other_ports.append(ports(SHAPE["gm"] * scale["gm"]))
    found, residuals = fit_supply(SHAPE, ports(SHAPE["gm"]), others, other_ports)
    for name, (linear, square) in terms.items():
        assert found[f"k{name}"] == pytest.approx(linear, abs=1e-6)
        assert found[f"k{name}2"] == pytest.approx(square, abs=1e-6)
    assert residuals["supply_rectified_pct"] < 1e-6


def test_supply_terms_need_two_other_supplies():
    same = {name: 1.0 for name in ("iq", "ib", "irect")}
    with pytest.raises(MeasureError, match="two other supplies"):
        fit_supply(SHAPE, PORTS, [staircase(2.75, same), staircase(2.75, same)], [PORTS, PORTS])
    with pytest.raises(MeasureError, match="two other supplies"):
        fit_supply(SHAPE, PORTS, [staircase(2.5, same), staircase(2.75, same)], [PORTS, PORTS])


def test_fit_supplies_follow_the_corner():
    assert corner_supply("ss_hot", 2.75) == 2.25
    assert corner_supply("ff_cold", 2.25) == 2.75
    assert corner_supply("not_a_corner", 2.6) == 2.6
    assert other_supplies(2.5) == [2.25, 2.75]
    assert other_supplies(2.25) == [2.5, 2.75]


# RECORD
def model_run(transistor_dbm, model_dbm):
    figures = {"fit_vdd": 2.5, "transistor_op1db_dbm": transistor_dbm, "model_op1db_dbm": model_dbm,
               "transistor_pae_pct": 30.0, "model_pae_pct": 31.0, "transistor_icc_ma": 15.0, "model_icc_ma": 14.5,
               "error_db": 0.1}
    return {"figures": figures, "notes": {}, "error": None, "minutes": 9.0}


@pytest.mark.parametrize("reverse", [False, True])
def test_supply_table_names_the_largest_difference(reverse):
    runs = {"tt_vdd_2.25": model_run(10.0, 10.1), "ss_hot_vdd_2.75": model_run(9.0, 8.7),
            "ff_cold_vdd_2.25": model_run(12.0, 12.2)}
    if reverse:
        runs = dict(reversed(list(runs.items())))
    text = "\n".join(sweep.supply_tables(runs))
    assert "-0.300 dB (ss_hot_vdd_2.75), outside the aim of 0.25 dB" in text
    assert "     - +1.000\n" in text and "     - -0.500\n" in text
