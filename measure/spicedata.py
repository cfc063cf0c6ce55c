import math
import os
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class SpiceDataError(Exception):
    pass


def parse_number(field, path, line_number):
    if not NUMBER.fullmatch(field):
        raise SpiceDataError(f"{path}:{line_number}: '{field}' is not a number")
    value = float(field)
    if not math.isfinite(value):
        raise SpiceDataError(f"{path}:{line_number}: '{field}' is not finite")
    return value


def read_lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceDataError(f"{path}: cannot read ({error.strerror})") from error
    if not text.strip():
        raise SpiceDataError(f"{path}: file is empty")
    # Reject a last row without a line end, because a row cut short can still parse.
    if not text.endswith("\n"):
        raise SpiceDataError(f"{path}: last row has no line end, the file is cut")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    return [(number, fields) for number, fields in lines if fields]


def read_pairs(path, minimum_rows=1):
    lines = read_lines(path)

    # header
    header_number, names = lines[0]
    if all(NUMBER.fullmatch(name) for name in names):
        raise SpiceDataError(f"{path}:{header_number}: no header of vector names")
    if len(names) != 2:
        raise SpiceDataError(
            f"{path}:{header_number}: header has {len(names)} names, expected 2"
        )

    # rows
    pairs = []
    for number, fields in lines[1:]:
        if len(fields) != 2:
            raise SpiceDataError(f"{path}:{number}: row has {len(fields)} fields, expected 2")
        pairs.append(tuple(parse_number(field, path, number) for field in fields))
    if len(pairs) < minimum_rows:
        raise SpiceDataError(f"{path}: {len(pairs)} rows, expected at least {minimum_rows}")
    return pairs


def run_command(name, default_file, measure, formats, arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments:
            path = Path(arguments[0])
        elif "SIGNOFF_DIR" in os.environ:
            path = Path(os.environ["SIGNOFF_DIR"]) / default_file
        else:
            raise SpiceDataError("no file given and SIGNOFF_DIR is not set")
        result = measure(read_pairs(path, minimum_rows=2))
    except SpiceDataError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for field, value in result._asdict().items():
        print(f"{field} = {value:{formats[field]}}")
    return 0
