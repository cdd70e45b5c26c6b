# ---------------------------------------------------------------------------
# osc_points.py   Table of the osc bench's figures at every point
# ---------------------------------------------------------------------------
"""python3 tools/osc_points.py SPEC_FOLDER OUTPUT.csv

Reads post.log of every osc run of a signoff run (mismatch samples left out)
and writes one row per corner and point. A run whose post failed keeps its
reason in place of figures.
"""

import csv
import sys
from pathlib import Path

FIGURES = ["f_mid_ghz", "amp_v", "amp_v", "t_start_ns", "buf_mv", "power_mw",
           "lv_margin_v", "hv_margin_v", "hv_junction_margin_v", "creep_pct", "buf_creep_pct"]
HEADER = ["point", "f_mid_ghz", "amp_v_least", "amp_v_greatest", "t_start_ns", "buf_mv", "power_mw",
          "lv_margin_v", "hv_margin_v", "hv_junction_margin_v", "creep_pct", "buf_creep_pct"]


def row(folder):
    lines = (folder / "post.log").read_text().splitlines()
    failed = [line for line in lines if "failed" in line]
    if failed:
        return [folder.name, failed[0]] + [""] * (len(HEADER) - 2)
    printed = [line.split(" = ") for line in lines if " = " in line]
    if [name for name, _ in printed] != FIGURES:
        sys.exit(f"{folder}/post.log: figures {[name for name, _ in printed]}, expected {FIGURES}")
    return [folder.name] + [value for _, value in printed]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[0])
    folders = sorted(path for path in Path(sys.argv[1], "osc").iterdir() if "sample" not in path.name)
    if not folders:
        sys.exit(f"no osc runs under {sys.argv[1]}")
    with open(sys.argv[2], "w", newline="") as stream:
        stream.write(f"# Written by tools/osc_points.py from {sys.argv[1]}\n")
        writer = csv.writer(stream)
        writer.writerow(HEADER)
        writer.writerows(row(folder) for folder in folders)


if __name__ == "__main__":
    main()
