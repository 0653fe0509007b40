"""Command line and CSV writing shared by the sizing generators."""

import argparse
import csv
import tempfile
from contextlib import contextmanager
from pathlib import Path

from rodoc import kit

TABLES = Path(__file__).resolve().parents[2] / "doc" / "tables"


def options(name, description, argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m rodoc.sizing.{name}", description=description)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--output", type=Path, help="CSV to write (default doc/tables/NAME.csv, corner suffix off tt)")
    parser.add_argument("--work", type=Path, help="folder for the decks and raw data (default a temporary one)")
    parsed = parser.parse_args(argv)
    if parsed.output is None:
        suffix = "" if parsed.corner == "tt" else f"_{parsed.corner}"
        parsed.output = TABLES / f"{name}{suffix}.csv"
    return parsed


@contextmanager
def work_folder(folder=None):
    if folder is not None:
        folder.mkdir(parents=True, exist_ok=True)
        yield folder
        return
    with tempfile.TemporaryDirectory(prefix="rodoc_sizing_") as temporary:
        yield Path(temporary)


def write(path, comments, columns, rows, formats):
    """CSV with '#' comment lines first, then a header and the rows."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([format(row[column], formats[column]) for column in columns])
    return path
