# ============================================================================
# values.py : reader of signoff's values.csv
# ============================================================================

import csv
import math
from pathlib import Path

COLUMNS = {"row", "where", "value", "unit"}


class ValuesError(ValueError):
    pass


def read(path):
    """{(row, where): (value, unit)}; a short, garbled or repeated line fails."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError("%s is missing" % path)
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not COLUMNS <= set(reader.fieldnames):
            raise ValuesError("%s has no row, where, value and unit columns" % path)
        for number, line in enumerate(reader, start=2):
            if None in line.values() or None in line:
                raise ValuesError("%s line %d is short or long" % (path, number))
            try:
                value = float(line["value"])
            except ValueError:
                raise ValuesError("%s line %d: value '%s' is not a number"
                                  % (path, number, line["value"]))
            if not math.isfinite(value):
                raise ValuesError("%s line %d: value '%s' is not finite"
                                  % (path, number, line["value"]))
            key = (line["row"], line["where"])
            if key in values:
                raise ValuesError("%s line %d: %s at %s is given twice" % ((path, number) + key))
            values[key] = (value, line["unit"])
    if not values:
        raise ValuesError("%s holds no figure" % path)
    return values
