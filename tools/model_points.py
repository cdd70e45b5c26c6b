# ---------------------------------------------------------------------------
# model_points.py   Table of the model bench's figures at every point
# ---------------------------------------------------------------------------
"""python3 tools/model_points.py SPEC_FOLDER OUTPUT.csv

Reads model.json of every model run of a signoff run and writes one row per
corner and point. A run without model.json stops the table.
"""

import csv
import json
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[0])
    folders = sorted(Path(sys.argv[1], "model").iterdir())
    if not folders:
        sys.exit(f"no model runs under {sys.argv[1]}")
    rows = []
    for folder in folders:
        path = folder / "model.json"
        if not path.is_file():
            sys.exit(f"{folder} has no model.json: its run failed")
        rows.append(dict(point=folder.name, **json.loads(path.read_text())))

    with open(sys.argv[2], "w", newline="") as stream:
        stream.write(f"# Written by tools/model_points.py from {sys.argv[1]}\n")
        names = list(dict.fromkeys(name for row in rows for name in row))
        writer = csv.DictWriter(stream, fieldnames=names, restval="")
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main()
