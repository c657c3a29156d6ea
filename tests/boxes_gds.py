#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# boxes_gds.py   Writes a layout case of tests/cases/layout as GDS
# ----------------------------------------------------------------------------
# Usage: boxes_gds.py CASE.txt OUT.gds
# A case holds one box a line: layer datatype x1 y1 x2 y2, in um; '#' starts
# a comment. The top cell is named "case".

import sys

import klayout.db as db


def main():
    source, output = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    with open(source) as lines:
        for number, line in enumerate(lines, 1):
            line = line.split("#", 1)[0].split()
            if not line:
                continue
            if len(line) != 6:
                print(f"{source}:{number}: expected 6 fields, found {len(line)}", file=sys.stderr)
                return 2
            layer, datatype = int(line[0]), int(line[1])
            x1, y1, x2, y2 = (float(value) for value in line[2:])
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
