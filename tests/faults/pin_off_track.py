# deliberate test bug: moves pin A of aon33__inv_1 in its LEF by 0.1 um to the right, off its met2 track,
# by less than half its width, so that it still overlaps its GDS bar
import re
import sys

path = sys.argv[1] if len(sys.argv) > 1 else "build/lef/aon33__inv_1.lef"
text = open(path).read()
pin = re.search(r"PIN A\b.*?END A\b", text, re.S)
if pin is None:
    sys.exit(f"{path}: no pin A")
rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", pin.group(0))
if rect is None:
    sys.exit(f"{path}: pin A has no RECT")
left, bottom, right, top = (float(value) for value in rect.groups())
moved = f"RECT {left + 0.1:.3f} {bottom:.3f} {right + 0.1:.3f} {top:.3f}"
start = pin.start() + rect.start()
open(path, "w").write(text[:start] + moved + text[pin.start() + rect.end():])
