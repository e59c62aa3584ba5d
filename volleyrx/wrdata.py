import numpy as np


def read_table(path, scale):
    try:
        with open(path, errors="replace") as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    names = [name.lower() for name in lines[0][1]]
    if names[0] != scale:
        raise ValueError(f"{path}: first column is '{names[0]}', expected '{scale}' "
                         "(write with wr_singlescale and wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in the header")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, "
                             f"the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in the data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: '{scale}' is not in increasing order")

    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, path, name):
    key = name.lower()
    if key not in table:
        raise ValueError(f"{path}: no column '{name}' (found {', '.join(table)})")
    return table[key]


def read_print(path, names):
    """The columns of an ngspice 'print ... > file' table of constant vectors."""
    try:
        with open(path, errors="replace") as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    header = ["index"] + [name.lower() for name in names]
    starts = [number for number, fields in enumerate(lines)
              if [field.lower() for field in fields] == header]
    if len(starts) != 1:
        raise ValueError(f"{path}: expected one table headed {' '.join(header)}")

    rows = []
    for fields in lines[starts[0] + 1:]:
        if not fields or set("".join(fields)) <= {"-"}:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}: row '{' '.join(fields)}' has {len(fields)} fields")
        try:
            index, *values = int(fields[0]), *(float(field) for field in fields[1:])
        except ValueError:
            raise ValueError(f"{path}: row '{' '.join(fields)}' is not numeric") from None
        if index != len(rows):
            raise ValueError(f"{path}: row {index} out of order")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in the table")
    return {name: list(data[:, column]) for column, name in enumerate(names)}
