"""Output stage picture: renders build/layout/output_stage.gds to doc/output_stage_layout.png.

Run with the Python that has the klayout module:  $PYTHON_EXE layout/picture.py
"""

import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/output_stage.gds"
PNG = "doc/output_stage_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

SCRIPT = "layout/output_stage.tcl"
WAY_ORDER = (0, 1, 2, 2, 1, 0)
SCALE_UM = 100.0

# Layers drawn, by GDS layer number: colour and dither pattern (0 solid, 1 hollow, 5 sparse)
STYLE = {
    1: (0x00A000, 0),      # Activ
    30: (0x3060FF, 5),     # Metal3: straps and gate tracks
    50: (0x20C0C0, 5),     # Metal4: risers
    126: (0xFF8000, 5),    # TopMetal1: row bands and middle buses
    134: (0x8000A0, 1),    # TopMetal2: verticals, U and supply edges
}


def columns():
    """(centre in um, way) of each column, from the floorplan values at the top of the layout script."""
    text = open(SCRIPT).read()
    value = {}
    for name in ("edge_w", "lane_w", "col_w"):
        match = re.search(rf"^set {name} ([0-9.]+)", text, re.M)
        if not match:
            sys.exit(f"picture: {SCRIPT} does not set {name}")
        value[name] = float(match.group(1))
    pitch = value["lane_w"] + value["col_w"]
    first = value["edge_w"] + value["lane_w"] + value["col_w"] / 2
    return [(first + pitch * index, way) for index, way in enumerate(WAY_ORDER)]


def label(view, x, y, text):
    """A text annotation at (x, y) in um."""
    note = lay.Annotation()
    note.p1 = note.p2 = db.DPoint(x, y)
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    note.fmt = text
    view.insert_annotation(note)


def main():
    if not os.path.exists(GDS):
        sys.exit(f"picture: {GDS} is missing, run make layout first")
    print(f"picture: reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # Keep the layers that show the floorplan
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        style = STYLE.get(props.source_layer) if props.source_datatype == 0 else None
        props.visible = style is not None
        if style:
            props.fill_color = props.frame_color = style[0]
            props.dither_pattern = style[1]
            props.width = 2 if props.source_layer == 134 else 1
        view.set_layer_properties(it, props)
        it.next()

    # Label the columns and sides, and draw a scale bar below the stage
    box = view.active_cellview().layout().top_cell().dbbox()
    for x, way in columns():
        label(view, x, box.top + 12, f"way {way}")
    label(view, box.left - 44, box.top * 0.5, "P side")
    label(view, box.left - 44, box.bottom * 0.5, "N side")
    label(view, box.left - 46, 0.0, "supply buses")
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - 14)
    ruler.p2 = db.DPoint(box.left + SCALE_UM, box.bottom - 14)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{SCALE_UM:.0f} um"
    view.insert_annotation(ruler)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("ruler-font-size", "14")
    view.zoom_box(box.enlarged(db.DVector(52, 30)))
    view.save_image_with_options(PNG, 900, 1200, 0, 0, 0.0, view.box(), False)
    print(f"picture: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
