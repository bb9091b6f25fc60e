# Shared KLayout helpers for the project's GDS scripts (flow/*.py, tests/cases/damage.py): reading a
# cell out of a GDS, and stopping with a message when that cannot be done.
import sys
import klayout.db as db


def die(tag, msg):
    print(f"{tag}: {msg}")
    sys.exit(1)


def read_cell(path, name, tag):
    """The layout read from path and its cell NAME; stops the script (exit 1) when either is missing."""
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        die(tag, f"cannot read {path}: {e}")
    cell = ly.cell(name)
    if cell is None:
        die(tag, f"no cell {name} in {path}")
    return ly, cell
