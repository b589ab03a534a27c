import math
import os
import subprocess

import numpy as np
import pytest

from model.__main__ import compose
from model.fit import (OMEGA, compressed, compression, im3_dbc, least_squares, model_card, phase_shift, read_drive,
                       read_ports, rectified, supply_share, tone_powers)
from rfmeas.waveform import fundamental
from rfmeas.wrdata import MeasureError, read_wrdata
from rfmeas_synthetic import F0, ROOT, W0, time_grid, write_figures, write_wrdata

OSDI = ROOT / "build" / "model" / "pa_driver.osdi"

# A card away from every default, so that a parameter the model ignores shows
CARD = {"f0": F0, "amax": 1.0, "gm": 0.04, "soft1": -0.05, "soft2": 0.1, "asat": 0.5, "smooth": 2.0, "theta21": -45.0,
        "phimax": 20.0, "aphi": 0.2, "phi2": -3.0, "k31_re0": 0.1, "k31_im0": 0.5, "k31_re1": 0.05,
        "k31_im1": 0.25, "a31": 0.15, "iq": 2e-3, "ib": 0.4e-3, "irect": 12e-3, "arect": 0.5, "order": 1.5,
        "sharp": 2.0, "kb": 0.01, "g11_0": 1e-3, "g11_1": -1e-3, "g11_2": 0.0, "g11_3": 0.0, "g11_4": 0.0,
        "c11_0": 0.4e-12, "c11_1": 0.0, "c11_2": 0.0, "c11_3": 0.0, "c11_4": 0.0, "vfit": 2.5, "kgm": 0.1,
        "kgm2": 0.2, "vknee": 0.5, "kiq": 0.2, "kib": 0.15, "kirect": -0.1}


# MODEL EQUATIONS IN NGSPICE
def drive_model(folder, amplitude, supply=2.5):
    """Currents into the compiled model with an ideal sine at rfin and rfout and vdd held at the supply."""
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; run make first")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    (folder / "card.spice").write_text(model_card(CARD))
    (folder / "deck.sp").write_text(f"""model equations
.include card.spice
npa rfin rfout vdd 0 iref 0 pa_model
vin rfin 0 sin(0 {amplitude} {F0})
vout rfout 0 dc {supply}
vsupply vdd 0 dc {supply}
iiref 0 iref dc 50u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2p 60n 0 2p
let vin = v(rfin)
let iin = -i(vin)
let iout = -i(vout)
let ipin = -i(vsupply)
wrdata drive.dat vin iin iout ipin
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout + done.stderr
    table = read_wrdata(folder / "drive.dat", ["vin", "iin", "iout", "ipin"])
    t = table.scale
    start, end = 40e-9, 60e-9
    return {name: fundamental(t, table[name], start, end) for name in ("vin", "iin", "iout", "ipin")}, \
        {name: float(np.mean(table[name][t > start])) for name in ("iout", "ipin")}


@pytest.mark.parametrize("amplitude, supply", [(0.2, 2.5), (0.8, 2.5), (0.8, 2.25), (0.2, 2.75)])
def test_model_follows_its_equations(tmp_path, amplitude, supply):
    phasors, dc = drive_model(tmp_path, amplitude, supply)
    vin = phasors["vin"]
    assert abs(vin) == pytest.approx(amplitude, rel=1e-3)

    change = supply - CARD["vfit"]
    asat = CARD["asat"] * (supply - CARD["vknee"]) / (CARD["vfit"] - CARD["vknee"])
    gm = CARD["gm"] * (1 + CARD["kgm"] * change + CARD["kgm2"] * change ** 2)
    gain = compression(amplitude, gm, CARD["soft1"], CARD["soft2"], asat, CARD["smooth"], CARD["amax"])
    angle = phase_shift(amplitude, CARD["theta21"], CARD["phimax"], CARD["aphi"], CARD["phi2"], CARD["amax"])
    forward = gain * np.exp(1j * np.radians(angle)) * vin
    assert abs(phasors["iout"]) == pytest.approx(abs(forward), rel=0.01)
    assert np.degrees(np.angle(phasors["iout"] / forward)) == pytest.approx(0, abs=1.0)

    share = supply_share(amplitude, complex(CARD["k31_re0"], CARD["k31_im0"]), complex(CARD["k31_re1"], CARD["k31_im1"]),
                         CARD["a31"], CARD["amax"])
    assert abs(phasors["ipin"]) == pytest.approx(abs(share * forward), rel=0.02)

    admittance = CARD["g11_0"] + CARD["g11_1"] * amplitude + 1j * OMEGA * CARD["c11_0"]
    assert abs(phasors["iin"] / vin) == pytest.approx(abs(admittance), rel=0.01)
    assert np.angle(phasors["iin"] / vin) == pytest.approx(np.angle(admittance), abs=0.02)

    added = rectified(compressed(amplitude, asat, CARD["smooth"]), CARD["irect"] * (1 + CARD["kirect"] * change),
                      CARD["arect"], CARD["order"], CARD["sharp"])
    assert dc["iout"] == pytest.approx(CARD["iq"] * (1 + CARD["kiq"] * change) + added, rel=0.01)


@pytest.mark.parametrize("supply", [2.25, 2.75])
def test_model_scales_its_idle_currents_with_the_supply(tmp_path, supply):
    _, dc = drive_model(tmp_path, 0.0, supply)
    change = supply - CARD["vfit"]
    assert dc["iout"] == pytest.approx(CARD["iq"] * (1 + CARD["kiq"] * change), rel=1e-3)
    assert dc["ipin"] == pytest.approx(CARD["ib"] * (1 + CARD["kib"] * change), rel=1e-3)


def test_model_powers_down(tmp_path):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; run make first")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    (tmp_path / "card.spice").write_text(model_card(CARD))
    (tmp_path / "deck.sp").write_text("""model power-down
.include card.spice
npa rfin rfout vdd 0 iref pd pa_model
vin rfin 0 sin(0 0.5 2.44g)
vout rfout 0 dc 2.5
vsupply vdd 0 dc 2.5
vpd pd 0 dc 2.5
iiref 0 iref dc 50u
.control
tran 10p 600n 0 10p
meas tran iout avg i(vout) from=500n to=600n
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    line = next(line for line in done.stdout.splitlines() if line.strip().startswith("iout"))
    assert abs(float(line.split("=")[1].split()[0])) < 1e-6


# FIT
def test_least_squares_finds_a_known_compression():
    envelope = np.linspace(0.05, 1.2, 15)
    truth = (0.035, -0.1, 0.2, 0.55)
    measured = compression(envelope, *truth, 2.5, 0.9)
    found, error = least_squares(lambda q: compression(envelope, *q, 2.5, 0.9) / measured - 1, [0.05, 0.0, 0.0, 0.3])
    assert found == pytest.approx(truth, rel=1e-3)
    assert np.max(np.abs(error)) < 1e-6


def test_least_squares_refuses_a_start_with_no_residual():
    with pytest.raises(MeasureError):
        least_squares(lambda q: np.full(3, np.inf), [1.0])


# MEASUREMENTS
def two_tones(path, powers_dbm, frequencies):
    t = time_grid(150e-9, 5e-12)
    vload = sum(math.sqrt(2 * 50 * 1e-3 * 10 ** (p / 10)) * np.sin(2 * math.pi * f * t + k)
                for k, (p, f) in enumerate(zip(powers_dbm, frequencies)))
    write_wrdata(path, {"time": t, "vload": vload})


@pytest.mark.parametrize("products", [(-23.0, -28.0), (-28.0, -23.0)])
def test_two_tone_powers_and_im3(tmp_path, products):
    frequencies = (2.43e9, 2.45e9, 2.41e9, 2.47e9)
    two_tones(tmp_path / "tones.dat", (2.0, 1.5) + products, frequencies)
    powers = tone_powers(tmp_path / "tones.dat", frequencies, 100e-9)
    assert powers == pytest.approx((2.0, 1.5) + products, abs=0.01)
    assert im3_dbc(powers) == pytest.approx(-23.0 - 1.5, abs=0.02)


def test_ports_need_every_admittance(tmp_path):
    figures = {f"{part}_y{row}{column}": 1e-3 for row in (1, 2, 3) for column in (1, 2, 3) for part in ("re", "im")}
    write_figures(tmp_path / "ports.dat", figures)
    assert read_ports(tmp_path / "ports.dat")["y23"] == pytest.approx(1e-3 + 1e-3j)
    del figures["im_y32"]
    write_figures(tmp_path / "ports.dat", figures)
    with pytest.raises(MeasureError):
        read_ports(tmp_path / "ports.dat")


def test_drive_needs_a_no_rf_step_first(tmp_path):
    t = time_grid(200e-9, 10e-12)
    env = np.where(t < 100e-9, 0.1, 0.2)
    columns = {"time": t, "env": env}
    for name in ("vsrc", "isrc", "vin", "vout", "vpin", "vload", "vsup", "icc", "ichoke", "iiref", "viref"):
        columns[name] = np.full(len(t), 1e-3)
    write_wrdata(tmp_path / "drive.dat", columns)
    with pytest.raises(MeasureError, match="no-RF step"):
        read_drive(tmp_path / "drive.dat")


# DECKS
def test_compose_puts_the_corner_first_and_the_parameters_last(tmp_path, monkeypatch):
    import model.__main__ as bench
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text("title\n.include network.spice\n.param vdd=2.5\nr1 a 0 1\n.end\n")
    monkeypatch.setattr(bench, "BENCHES", tmp_path / "benches")
    path = compose("deck.sp", tmp_path, ["/corner/header.spice"], {"ptone": -14.5, "vdd": 2.75})
    lines = path.read_text().rstrip("\n").split("\n")
    assert lines[:2] == ["title", ".include /corner/header.spice"]
    assert lines[-3:] == [".param ptone=-14.5", ".param vdd=2.75", ".end"]
    assert f".include {tmp_path / 'benches' / 'network.spice'}" in lines
    assert ".param vdd=2.5" not in lines


def test_simulate_runs_every_deck_and_names_the_one_that_failed(tmp_path):
    from model.__main__ import SimulationError, simulate
    (tmp_path / "good.sp").write_text("good\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    (tmp_path / "bad.sp").write_text("bad\nr1 a 0 1\nv1 a 0 {missing}\n.control\nop\n.endc\n.end\n")
    (tmp_path / "late.sp").write_text("late\nr1 a 0 1\nv1 a 0 2\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="bad.sp") as failure:
        simulate(tmp_path / "good.sp", tmp_path / "bad.sp", tmp_path / "late.sp", tmp_path / "good.sp")
    assert "good.sp" not in str(failure.value) and (tmp_path / "late.log").is_file()
