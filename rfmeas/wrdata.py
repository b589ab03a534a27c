import os
import re

import numpy as np


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise MeasureError(f"{self.path}: no column named {name} (the header holds {' '.join(self.names)})")
        return self.data[:, self.names.index(key)]

    def matching(self, prefix):
        return [name for name in self.names[1:] if name.startswith(prefix.lower())]


def _read_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    return [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _locate_bad_line(path, names, lines):
    for number, line in lines:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values where the header names {len(names)} columns")
        for name, field in zip(names, fields):
            if not _is_number(field):
                raise MeasureError(f"{path}, line {number}: column {name} holds {field!r}, not a number")
    raise MeasureError(f"{path}: cannot be parsed as numbers")


def read_wrdata(path, names=()):
    path = os.fspath(path)
    lines = _read_lines(path)
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # HEADER
    header = [word.lower() for word in lines[0][1].split()]
    if all(_is_number(word) for word in header):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (the deck must set wr_vecnames)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        # wrdata writes a complex vector as two columns under one name
        raise MeasureError(f"{path}: column names repeated ({' '.join(repeated)}); write real and imaginary parts as separate real vectors")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column named {' '.join(missing)} (the header holds {' '.join(header)})")

    # DATA
    body = lines[1:]
    if not body:
        raise MeasureError(f"{path}: header but no data rows")
    try:
        data = np.loadtxt([line for _, line in body], ndmin=2)
    except ValueError:
        _locate_bad_line(path, header, body)
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} values a row where the header names {len(header)} columns")
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path}, line {body[row][0]}: column {header[column]} is {data[row, column]}")
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if len(backwards):
        raise MeasureError(f"{path}, line {body[backwards[0] + 1][0]}: {header[0]} runs backwards")
    return Table(path, header, data)


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names=()):
    path = os.fspath(path)
    lines = _read_lines(path)
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    figures = {}
    for number, line in lines:
        match = FIGURE_LINE.match(line)
        if not match or not _is_number(match.group(2)):
            raise MeasureError(f"{path}, line {number}: expected 'name = number', found {line.strip()!r}")
        value = float(match.group(2))
        if not np.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {match.group(1)} is {value}")
        figures[match.group(1).lower()] = value
    missing = [name for name in names if name.lower() not in figures]
    if missing:
        raise MeasureError(f"{path}: no value for {' '.join(missing)}")
    return figures
