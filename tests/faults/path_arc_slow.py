# Deliberate test bug: scales every cell_rise entry of lr_sc__staoi21_1's A1 arc in the committed tt
# Liberty by 1.5, so that OpenSTA times the decoder's worst path about a third slower than its cells are.
# Run by the faults check of signoff on a copy of the project and its build, where `make block-report
# block-path` must fail on the path delay.
import re

LIBERTY = "lib/lr_sc__tt_025C_1v80.lib"

with open(LIBERTY) as file:
    text = file.read()

cell = text.index("cell (lr_sc__staoi21_1)")
arc = text.index('related_pin : "A1";', text.index("timing ()", cell))
start = text.index("cell_rise (", arc)
values = text.index("values (", start)
end = text.index(");", values)


def scaled(match):
    return f"{float(match.group(0)) * 1.5:.6g}"


text = text[:values] + re.sub(r"[0-9]+\.[0-9]+(e-?[0-9]+)?", scaled, text[values:end]) + text[end:]
with open(LIBERTY, "w") as file:
    file.write(text)
