# ------------------------------------------------------------------
# layout_png.py: render the detector GDS to a PNG
# ------------------------------------------------------------------

# usage: $PYTHON_EXE scripts/layout_png.py [GDS [PNG]]
# Defaults: build/detector/detector.gds and doc/detector_layout.png.
# Uses KLayout's Python module and the kit's layer colours.

import os
import sys

import pya

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# implant and marker layers hide the devices under a wash of colour
HIDDEN = {(64, 20), (64, 44), (65, 44), (93, 44), (94, 20), (95, 20), (125, 44),
          (78, 44), (81, 4), (235, 4), (236, 0), (64, 59), (125, 20)}

WIDTH = 1800  # pixels; the height follows the cell's aspect ratio


def main(argv):
    if len(argv) > 3:
        sys.exit("usage: layout_png.py [GDS [PNG]]")
    gds = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "detector", "detector.gds")
    png = argv[2] if len(argv) > 2 else os.path.join(ROOT, "doc", "detector_layout.png")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout at {gds}; run make layout first")

    view = pya.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    for name, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                        ("text-visible", "true"), ("default-text-size", "0.4")):
        view.set_config(name, value)

    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = max(200, round(WIDTH * box.height() / box.width() * 1.08))
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, WIDTH, height)
    print(f"layout_png: wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main(sys.argv)
