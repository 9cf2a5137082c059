import os
import sys

import pya

WIDTH_PX = 800
MARGIN = 0.03


def fail(message):
    # KLayout exits 0 on sys.exit with a string, so the message is printed and the status given.
    print(f"picture.py: {message}", file=sys.stderr)
    sys.exit(1)


# klayout -rd name=value hands these over as globals
try:
    source, target, properties = gds, png, lyp
except NameError:
    fail("run as klayout -zz -r layout/picture.py -rd gds=FILE -rd png=FILE -rd lyp=FILE")

for path in (source, properties):
    if not os.path.isfile(path):
        fail(f"{path} not found")

# VIEW
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()

cell = view.active_cellview().cell
if cell is None or cell.dbbox().empty():
    fail(f"{source} has no drawn top cell")
box = cell.dbbox().enlarged(cell.dbbox().width() * MARGIN, cell.dbbox().height() * MARGIN)
view.zoom_box(box)

# IMAGE
height = int(round(WIDTH_PX * box.height() / box.width()))
if os.path.exists(target):
    os.remove(target)
view.save_image(target, WIDTH_PX, height)
if not os.path.isfile(target) or os.path.getsize(target) == 0:
    fail(f"KLayout wrote no {target}")
print(f"{target}: {cell.name}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um, {WIDTH_PX} x {height} px")
