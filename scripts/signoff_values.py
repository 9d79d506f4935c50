"""Reads one row's figures from the values.csv that signoff writes (row, where, value, ...)."""

import csv


class ValuesError(Exception):
    pass


def read_row(path, row):
    """[(where, value)] of the row, in file order, each value a positive number."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise ValuesError(f"cannot read {path}: {error}")
    except csv.Error as error:
        raise ValuesError(f"{path}: {error}")
    if not lines or "row" not in lines[0] or "where" not in lines[0] or "value" not in lines[0]:
        raise ValuesError(f"{path}: no row, where and value columns")

    figures = []
    for number, line in enumerate(lines, 2):
        if line["row"] != row:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ValuesError(f"{path} line {number}: not a number: {line['value']!r}")
        if not value > 0:
            raise ValuesError(f"{path} line {number}: frequency {value} is not positive")
        figures.append((line["where"] or "", value))
    if not figures:
        raise ValuesError(f"{path}: no values of row {row}")
    return figures
