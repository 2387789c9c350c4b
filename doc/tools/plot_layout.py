# ======================================================================
# plot_layout.py : routed controller from the flow's own run
# ======================================================================

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

DESIGN = "pll_controller"


def main(argv):
    if len(argv) != 4:
        print("usage: $PYTHON_EXE plot_layout.py FLOW_WORK_DIR OUT_PNG RUN_NAME", file=sys.stderr)
        return 2
    work, out, run_name = Path(argv[1]), Path(argv[2]), argv[3]
    gds = work / "results" / "asap7" / DESIGN / "base" / "6_final.gds"
    if not gds.is_file():
        print(f"plot_layout.py: no routed layout at {gds}; run the flow bench first", file=sys.stderr)
        return 1
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("plot_layout.py: FLOW_HOME is not set", file=sys.stderr)
        return 1
    properties = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#000000")
    view.set_config("ruler-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # Routing layers and the die only, so that the wiring shows
    colours = {"M1": 0x4060ff, "M2": 0xff4040, "M3": 0x40c040, "M4": 0xffc000,
               "M5": 0xc040ff, "M6": 0x00c0c0, "M7": 0xff80c0, "Die": 0xffffff}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        words = props.name.split()
        props.visible = len(words) > 1 and words[-2] in colours and words[-1] in ("drawing", "Area")
        if props.visible:
            props.fill_color = props.frame_color = colours[words[-2]]
            props.dither_pattern = 1 if words[-2] == "Die" else 2
        view.set_layer_properties(layer, props)
        layer.next()

    # Width and height as dimension rulers, the run name above
    size = "$(sprintf('%.2f', D)) um"
    box = view.active_cellview().cell.dbbox()
    margin = 0.04 * box.width()
    for start, end, text in (
            (db.DPoint(box.left, box.bottom - margin), db.DPoint(box.right, box.bottom - margin), size),
            (db.DPoint(box.left - margin, box.bottom), db.DPoint(box.left - margin, box.top), size),
            (db.DPoint(box.left, box.top + margin), db.DPoint(box.right, box.top + margin),
             f"{DESIGN}, {run_name}")):
        ruler = lay.Annotation()
        ruler.p1, ruler.p2 = start, end
        ruler.fmt = text
        ruler.style = lay.Annotation.StyleArrowBoth if text == size else lay.Annotation.StyleLine
        view.insert_annotation(ruler)

    view.zoom_box(box.enlarged(6 * margin, 3 * margin))
    view.save_image(str(out), 900, 900)
    print(f"{out}: {box.width():.2f} x {box.height():.2f} um from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
