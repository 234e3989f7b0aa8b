"""Routed sequencer's GDS with every pin shape also on its drawing layer.

The flow streams a port's metal stub on the pin datatype (16) alone, so Magic
sees no metal under the port's label and extracts the port as a net of its
own. The stubs are real metal, so each is copied to the drawing datatype (20)
of its layer.
"""

import argparse

import klayout.db as db

PIN = 16
DRAWING = 20

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("routed", help="the flow's final GDS")
parser.add_argument("output")
parser.add_argument("--cell", default="awaro_seq")
args = parser.parse_args()

layout = db.Layout()
layout.read(args.routed)
top = layout.cell(args.cell)
if top is None:
    raise SystemExit(f"{args.routed} has no cell {args.cell}")

copied = 0
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if info.datatype != PIN or top.shapes(index).is_empty():
        continue
    top.shapes(layout.layer(info.layer, DRAWING)).insert(top.shapes(index))
    copied += top.shapes(index).size()
if copied == 0:
    raise SystemExit(f"{args.routed}: no pin shapes in {args.cell}")

layout.write(args.output)
print(f"{args.output}: {copied} pin shapes copied to their drawing layers")
