import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "plots"))
import table  # noqa: E402

CASE = Path(__file__).parent / "cases" / "datasheet"


def cells(text):
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    header = [word.strip() for word in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[1:]:
        words = [word.strip() for word in line.strip("|").split("|")]
        name = words[0].rsplit("(", 1)[1].rstrip(")")
        rows[name] = dict(zip(header, words))
    return rows


def write_table(tmp_path, *options, extracted=CASE / "extracted"):
    out = tmp_path / "results.md"
    arguments = ["--schematic", str(CASE / "schematic"), "--extracted", str(extracted),
                 "--model", str(tmp_path / "absent"), "--out", str(out), "--datasheet", "-", *options]
    assert table.main(arguments) == 0
    return cells(out.read_text())


def test_known_table(tmp_path):
    rows = write_table(tmp_path)
    assert rows["op1db"]["tt schematic"] == "9.5"
    assert rows["op1db"]["ss_cold extracted"] == "9.822"
    assert rows["op1db"]["ff_hot extracted"] == "no value"
    assert rows["mu_min"]["tt schematic"] == "1.000005"
    assert rows["vce_peak"]["tt schematic"] == "1.21"
    assert rows["pq_mismatch"]["tt extracted"] == "7.78 (highest of 3)"
    assert rows["pq_mismatch"]["ff_hot extracted"] == "9.99 *"
    assert rows["pq"]["ff_hot extracted"] == "8.834 *"
    assert rows["settle"]["tt extracted"] == "n/a"
    assert all(rows[name][f"{corner} model"] == "not run" for name in rows for corner in table.CORNERS)


def test_swapped_folders(tmp_path, capsys):
    arguments = ["--schematic", str(CASE / "extracted"), "--extracted", str(CASE / "schematic"),
                 "--model", str(tmp_path / "absent"), "--out", str(tmp_path / "results.md"), "--datasheet", "-"]
    assert table.main(arguments) == 1
    assert "where the schematic column needs" in capsys.readouterr().err
    assert not (tmp_path / "results.md").exists()


def test_garbled_values(tmp_path, capsys):
    folder = tmp_path / "extracted"
    shutil.copytree(CASE / "extracted", folder)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("9.8216", "9.8x"))
    arguments = ["--schematic", str(CASE / "schematic"), "--extracted", str(folder),
                 "--model", str(tmp_path / "absent"), "--out", str(tmp_path / "results.md"), "--datasheet", "-"]
    assert table.main(arguments) == 1
    assert "line 3: value '9.8x' is not a number" in capsys.readouterr().err


def test_number_keeps_the_margin():
    row = table.Row("mu_min", "mu", "sparam", low=1.0)
    assert table.number(1.000005, row) == "1.000005"
    assert table.number(0.896413322, row) == "0.8964"


def test_table_goes_between_the_markers(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"# Sheet\n\nBefore.\n\n{table.BEGIN}\nold table\n{table.END}\n\nAfter.\n")
    arguments = ["--schematic", str(CASE / "schematic"), "--extracted", str(CASE / "extracted"),
                 "--model", str(tmp_path / "absent"), "--out", str(tmp_path / "results.md"), "--datasheet", str(datasheet)]
    assert table.main(arguments) == 0
    text = datasheet.read_text()
    assert "old table" not in text and "Before." in text and "After." in text
    assert cells(text)["op1db"]["ss_cold extracted"] == "9.822"
    assert text.index(table.BEGIN) < text.index("| Row") < text.index(table.END)


def test_datasheet_without_markers_fails(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("# Sheet\n\nNo markers.\n")
    arguments = ["--schematic", str(CASE / "schematic"), "--extracted", str(CASE / "extracted"),
                 "--model", str(tmp_path / "absent"), "--out", str(tmp_path / "results.md"), "--datasheet", str(datasheet)]
    assert table.main(arguments) == 1
    assert datasheet.read_text() == "# Sheet\n\nNo markers.\n"


def model_run(folder, op1db, missing=None):
    """A model bench run at every corner, printing the model's P1dB as op1db and its other figures."""
    (folder / "spec").mkdir(parents=True)
    (folder / "sweep.json").write_text('{"command": "signoff sim signoff/pa.toml model --corner '
                                       'tt,ss_cold,ss_hot,ff_cold,ff_hot", "commit": "3333333"}')
    lines = ["row,where,value,unit,netlist"]
    for number, corner in enumerate(table.CORNERS):
        lines.append(f"model_error,{corner},0.0{number + 1},dB,schematic")
        figures = {"model_gain_db": 16.0 - number, "model_op1db_dbm": op1db[number], "model_pae_pct": 30.0,
                   "model_icc_ratio": 5.0}
        figures.pop(missing, None)
        run = folder / "spec" / "model" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text("fit residual amam_pct: 0.5\n"
                                         + "".join(f"{name} = {value}\n" for name, value in figures.items()))
        (run / "command.log.cmd").write_text("python3 -m model\n")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_model_column_reads_the_model_figures(tmp_path):
    model_run(tmp_path / "model", [10.9, 9.8, 8.4, 13.0, 11.9])
    out = tmp_path / "results.md"
    arguments = ["--schematic", str(CASE / "schematic"), "--extracted", str(CASE / "extracted"),
                 "--model", str(tmp_path / "model"), "--out", str(out), "--datasheet", "-"]
    assert table.main(arguments) == 0
    rows = cells(out.read_text())
    assert rows["op1db"]["ss_hot model"] == "8.4"
    assert rows["op1db"]["ff_cold model"] == "13"
    assert rows["function"]["ss_cold model"] == "15"
    assert rows["model_error"]["ff_hot model"] == "0.05"
    assert rows["k_min"]["tt model"] == "n/a"


def test_model_column_needs_every_figure(tmp_path, capsys):
    model_run(tmp_path / "model", [10.9, 9.8, 8.4, 13.0, 11.9], missing="model_pae_pct")
    arguments = ["--schematic", str(CASE / "schematic"), "--extracted", str(CASE / "extracted"),
                 "--model", str(tmp_path / "model"), "--out", str(tmp_path / "results.md"), "--datasheet", "-"]
    assert table.main(arguments) == 1
    assert "printed no model_pae_pct" in capsys.readouterr().err


def test_samples_read_where_signoff_left_the_row_out(tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(CASE / "extracted", folder)
    powers = [7.5, 8.3, 6.9, None, 7.1, None, 8.05, 7.0]
    for number, power in enumerate(powers, 1):
        run = folder / "spec" / "idle" / f"ss_hot_sample_{number}"
        run.mkdir(parents=True)
        if power is None:
            (run / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 7.05e-07\n")
        else:
            (run / "run.log").write_text("ngspice done\n")
            (run / "post.log").write_text(f"pq_mw = {power}\niq1_ma = 2.3\n")
    rows = write_table(tmp_path, extracted=folder)
    assert rows["pq_mismatch"]["ss_hot extracted"] == "8.3 (highest of 6, 2 of 8 samples failed) *"
    assert rows["pq_mismatch"]["tt extracted"] == "7.78 (highest of 3)"
    assert rows["pq_mismatch"]["ss_cold extracted"] == "no value"

    # every sample failed
    for number in (1, 2, 3, 5, 7, 8):
        (folder / "spec" / "idle" / f"ss_hot_sample_{number}" / "post.log").write_text("rfmeas idle: garbled\n")
    assert write_table(tmp_path, extracted=folder)["pq_mismatch"]["ss_hot extracted"] == \
        "no value (8 of 8 samples failed)"
