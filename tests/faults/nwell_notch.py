# Deliberate test bug: cuts a notch 0.2 um wide and 0.17 um deep into the bottom edge of the nwell in the
# built GDS of lr_sc__inv_1. Run by the faults check of signoff on a copy of the project, where `make qa`
# must fail wells.edges.
import gds_records

GDS = "build/gds/lr_sc__inv_1.gds"


def damage(items):
    index = gds_records.boundaries(items, 64, 20)[0]
    corners = gds_records.points(items[index][1])
    xs = sorted({x for x, _ in corners})
    ys = sorted({y for _, y in corners})
    if len(xs) != 2 or len(ys) != 2:
        raise SystemExit("the nwell is not one rectangle")
    (left, right), (bottom, top) = xs, ys
    notched = [[left, bottom], [500, bottom], [500, bottom + 170], [700, bottom + 170], [700, bottom],
               [right, bottom], [right, top], [left, top], [left, bottom]]
    items[index][1] = gds_records.payload_of(notched)


gds_records.edit(GDS, damage)
