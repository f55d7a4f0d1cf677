#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# picture.py    small PNG of a drawn cell with a scale bar
# ---------------------------------------------------------------------------
import argparse
import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    import pya as db
    lay = db

WIDTH_PX   = 800
MARGIN_UM  = 1.0
NOTE_UM    = 4.0
# plates, wells and implants as outlines, so the devices under them show
HOLLOW     = {(36, 0), (67, 0), (126, 0), (129, 0), (125, 0), (31, 0), (14, 0), (7, 0),
              (111, 0), (28, 0)}
PALETTE = [0x1f77b4, 0xff7f0e, 0x2ca02c, 0xd62728, 0x9467bd, 0x8c564b,
           0xe377c2, 0x7f7f7f, 0xbcbd22, 0x17becf, 0x393b79, 0x637939]


def kit_properties():
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    return path if os.path.isfile(path) else None


def style_layers(view, kit_colours):
    """Plain colours without the kit file, and outlines for the large plates."""
    iterator = view.begin_layers()
    count = 0
    while not iterator.at_end():
        node = iterator.current().dup()
        if not kit_colours:
            node.fill_color = PALETTE[count % len(PALETTE)]
            node.frame_color = PALETTE[count % len(PALETTE)]
            node.dither_pattern = 5
        source = node.source_layer, node.source_datatype
        if source in HOLLOW:
            node.dither_pattern = 1
        if node.source_datatype == 25:
            node.visible = False
        view.set_layer_properties(iterator, node)
        count += 1
        iterator.next()


def render(gds, png):
    layout = db.Layout()
    layout.read(gds)
    name = layout.top_cell().name
    extent = layout.top_cell().dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    properties = kit_properties()
    if properties:
        view.load_layer_props(properties, index, False)
    style_layers(view, properties is not None)
    view.max_hier()

    # scale bar and cell size in a strip under the cell
    bar = 10.0 if extent.width() > 20 else 1.0
    y = extent.bottom - NOTE_UM / 2
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(extent.left, y)
    ruler.p2 = db.DPoint(extent.left + bar, y)
    ruler.fmt = "%g um" % bar
    ruler.style = lay.Annotation.StyleRuler
    view.insert_annotation(ruler)
    caption = lay.Annotation()
    caption.p1 = caption.p2 = db.DPoint(extent.center().x + bar / 2, y)
    caption.fmt = "%s  %.2f um x %.2f um" % (name, extent.width(), extent.height())
    caption.style = lay.Annotation.StyleLine
    view.insert_annotation(caption)

    frame = db.DBox(extent.left - MARGIN_UM, extent.bottom - NOTE_UM,
                    extent.right + MARGIN_UM, extent.top + MARGIN_UM)
    height_px = int(round(WIDTH_PX * frame.height() / frame.width()))
    view.zoom_box(frame)
    view.save_image_with_options(png, WIDTH_PX, height_px, 0, 1, 0, frame, False)
    return height_px, properties is not None


def main():
    # under klayout -zz the paths come in as -rd gds=... -rd png=...
    if "gds" in globals() and "png" in globals():
        gds, png = globals()["gds"], globals()["png"]
    else:
        parser = argparse.ArgumentParser(description="Write a PNG of a GDS cell.")
        parser.add_argument("gds")
        parser.add_argument("png")
        arguments = parser.parse_args()
        gds, png = arguments.gds, arguments.png
    height_px, kit_colours = render(gds, png)
    print("%s: %d x %d px, %s colours, %d bytes" % (
        png, WIDTH_PX, height_px,
        "kit" if kit_colours else "plain", os.path.getsize(png)))


if __name__ == "__main__":
    sys.exit(main())
elif "gds" in globals():
    main()
