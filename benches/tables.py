"""Tables that ngspice's wrdata and the benches' echo lines write."""
import math
import os


class MeasureError(Exception):
    pass


def read_columns(path, least=1):
    """Return {name: [values]} of a table whose first row names its columns.
    A relative path is taken in the run folder, SIGNOFF_DIR, when signoff sets it."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), path)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < least + 1:
        raise MeasureError(f"{path} holds {max(len(lines) - 1, 0)} rows, {least} needed")

    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: not a row of {len(names)} numbers: {' '.join(words)}")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(columns, name):
    """The column NAME, also when wrdata wrote it as v(NAME)."""
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise MeasureError(f"no column {name}; found {', '.join(columns)}")


def logic_supply(given):
    """The logic supply: the value given, else the corner's SIGNOFF_VDD."""
    if given is not None:
        return given
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("no logic supply given (--vdd or SIGNOFF_VDD)")
