# Deliberate test bug: moves one vertex of the first li1 shape in the built GDS of lr_sc__inv_1 right
# by 1 nm, off the 0.005 um grid. Run by the faults check of signoff on a copy of the project, where
# `make qa` must fail grid.vertices.
import gds_records

GDS = "build/gds/lr_sc__inv_1.gds"


def damage(items):
    index = gds_records.boundaries(items, 67, 20)[0]
    corners = gds_records.points(items[index][1])
    corners[1][0] += 1
    items[index][1] = gds_records.payload_of(corners)


gds_records.edit(GDS, damage)
