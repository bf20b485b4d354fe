# Times KLayout reading a GDS file, for `lucidrows bench-read`.
# $PYTHON_EXE tools/bench_read.py GDS REPEATS
# Prints "structures N seconds S", S being the mean wall time of one read.
import sys
import time

import klayout.db

path, repeats = sys.argv[1], int(sys.argv[2])
if repeats < 1:
    sys.exit(f"bench_read.py: REPEATS must be at least 1, not {repeats}")

total = 0.0
for _ in range(repeats):
    layout = klayout.db.Layout()
    start = time.perf_counter()
    layout.read(path)
    total += time.perf_counter() - start

print(f"structures {layout.cells()} seconds {total / repeats:.6f}")
