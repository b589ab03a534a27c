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


def write_table(tmp_path, *options):
    out = tmp_path / "results.md"
    arguments = ["--schematic", str(CASE / "schematic"), "--extracted", str(CASE / "extracted"),
                 "--model", str(tmp_path / "absent"), "--out", str(out), *options]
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
                 "--out", str(tmp_path / "results.md")]
    assert table.main(arguments) == 1
    assert "where the schematic column needs" in capsys.readouterr().err
    assert not (tmp_path / "results.md").exists()


def test_garbled_values(tmp_path, capsys):
    folder = tmp_path / "extracted"
    shutil.copytree(CASE / "extracted", folder)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("9.8216", "9.8x"))
    arguments = ["--schematic", str(CASE / "schematic"), "--extracted", str(folder),
                 "--out", str(tmp_path / "results.md")]
    assert table.main(arguments) == 1
    assert "line 3: value '9.8x' is not a number" in capsys.readouterr().err


def test_number_keeps_the_margin():
    row = table.Row("mu_min", "mu", "sparam", low=1.0)
    assert table.number(1.000005, row) == "1.000005"
    assert table.number(0.896413322, row) == "0.8964"
