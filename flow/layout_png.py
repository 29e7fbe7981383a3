"""PNG of a flow run's routed layout, with a note naming the run beside it.

usage: $PYTHON_EXE flow/layout_png.py RUN_FOLDER OUT.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 700
LAYER_PROPERTIES = "platforms/asap7/KLayout/asap7.lyp"

# routing metals M2 to M6 only; the cells' own shapes would hide the wires
SHOWN = {20, 30, 40, 50, 60}


def main(run, png):
    gds = os.path.join(run, "orfs/results/asap7/tonra_logic/base/6_final.gds")
    note = os.path.join(run, "run.txt")
    for path in (gds, note):
        if not os.path.isfile(path):
            sys.exit(f"layout_png: {path} is missing")
    flow_home = os.environ.get("FLOW_HOME", "")
    properties = os.path.join(flow_home, LAYER_PROPERTIES)
    if not os.path.isfile(properties):
        sys.exit(f"layout_png: {properties} is missing (FLOW_HOME)")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN and layer.source_datatype == 0
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#000000")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.save_image(png, SIZE, SIZE)

    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    with open(note) as source:
        run_line = source.read().strip()
    with open(os.path.splitext(png)[0] + ".txt", "w") as out:
        out.write(f"{os.path.basename(png)}: routed tonra_logic, {box.width():.1f} x "
                  f"{box.height():.1f} um, written by flow/layout_png.py from 6_final.gds of {run_line}\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    main(sys.argv[1], sys.argv[2])
