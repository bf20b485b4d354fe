# Deliberate test bug: lowers default_max_transition of the committed tt Liberty from 1.28 ns to 1.0 ns,
# below the 1.08 ns slew of the decoder's slowest output. Run by the faults check of signoff on a copy of
# the project and its build, where `make block-report` must fail on the nets above the new limit.
import re

LIBERTY = "lib/lr_sc__tt_025C_1v80.lib"

with open(LIBERTY) as file:
    text = file.read()
text, count = re.subn(r"default_max_transition : [0-9.]+;", "default_max_transition : 1.0;", text)
if count != 1:
    raise SystemExit(f"{LIBERTY}: {count} default_max_transition lines, expected 1")
with open(LIBERTY, "w") as file:
    file.write(text)
