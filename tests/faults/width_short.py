# Deliberate test bug: makes lr_sc__inv_1 0.005 um narrower than its 3 sites, in the prBoundary and
# areaid.sc boxes of its built GDS and in the SIZE of its LEF. Run by the faults check of signoff on a
# copy of the project, where `make qa` must fail grid.width.
import gds_records

GDS = "build/gds/lr_sc__inv_1.gds"
LEF = "lef/lr_sc__inv_1.lef"


def damage(items):
    for layer, datatype in [(235, 4), (81, 4)]:
        for index in gds_records.boundaries(items, layer, datatype):
            corners = gds_records.points(items[index][1])
            right = max(x for x, _ in corners)
            items[index][1] = gds_records.payload_of([[x - 5 if x == right else x, y] for x, y in corners])


gds_records.edit(GDS, damage)
with open(LEF) as stream:
    text = stream.read()
if "SIZE 1.380 BY 2.380 ;" not in text:
    raise SystemExit(f"{LEF} has no SIZE 1.380 BY 2.380")
with open(LEF, "w") as stream:
    stream.write(text.replace("SIZE 1.380 BY 2.380 ;", "SIZE 1.375 BY 2.380 ;"))
