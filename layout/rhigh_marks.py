"""Adds EXTBlock (111/0) and nSD (7/0) over every rhigh in a GDS written by Magic, which leaves both out."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
MARKS = [(111, 0), (7, 0)]
MARGIN_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
marks = [layout.layer(*mark) for mark in MARKS]
margin = int(round(MARGIN_UM / layout.dbu))

count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(bodies)
    area = (bodies + heads).merged().sized(margin)
    for mark in marks:
        cell.shapes(mark).insert(area)
    count += 1

layout.write(path)
print(f"rhigh marks in {count} cells of {path}")
