# sar_cal implant merge
import sys

import klayout.db as db

# implant layers and the spacing that the kit's rules ask of each
IMPLANTS = {"nsdm": ((93, 44), 0.38), "psdm": ((94, 20), 0.38), "hvtp": ((78, 44), 0.38), "npc": ((95, 20), 0.27)}
OPPOSITE = {"nsdm": "psdm", "psdm": "nsdm"}
DIFFUSION = [(65, 20), (65, 44)]

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()


def patch(pair, size):
    """box round an edge pair, grown by size each way and on the 5 nm grid"""
    box = pair.bbox()
    grid = 5
    grow_x = grow_y = size
    return db.Box((box.left - grow_x) // grid * grid, (box.bottom - grow_y) // grid * grid,
                  -(-(box.right + grow_x) // grid) * grid, -(-(box.top + grow_y) // grid) * grid)


def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


# fill the gaps narrower than the spacing rule between implants of neighbouring rows
# Cells in facing rows end their implants at different heights, which leaves notches that the kit's deck
# refuses. Each fill is the box round a pair of facing edges, and it never reaches diffusion or the
# opposite implant, so no device changes.
diffusion = region(DIFFUSION[0]) + region(DIFFUSION[1])
for name, (layer, space) in IMPLANTS.items():
    limit = int(round(space / layout.dbu))
    opposite = region(IMPLANTS[OPPOSITE[name]][0]) if name in OPPOSITE else db.Region()

    # repeat, since a fill can leave a corner of its own near another implant
    for attempt in range(6):
        shapes = region(layer)
        fill = db.Region()
        for pair in shapes.space_check(limit).each():
            fill.insert(patch(pair, limit))
        for pair in shapes.notch_check(limit).each():
            fill.insert(patch(pair, limit))
        fill = fill.merged() - diffusion - opposite
        if fill.is_empty():
            break
        top.shapes(layout.layer(*layer)).insert(fill)
        print(f"implants: {name} filled in {fill.count()} places")

layout.write(target)
