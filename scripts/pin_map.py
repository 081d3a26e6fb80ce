#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pin_map.py    pin map of the leerx macro as a small PNG
# -----------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 pin and label layers of metal1 to metal5
PIN_LAYERS = {(68, 5), (69, 5), (70, 5), (71, 5), (72, 5),
              (68, 16), (69, 16), (70, 16), (71, 16), (72, 16)}

# devices drawn in the top cell itself, boxed by their layer
FLAT = {"Cdc": (89, 44), "Rser": (66, 20)}

OUTLINE = (1, 0, 0x404040)
BLOCK   = (2, 0, 0x9fc5e8)
PIN     = (3, 0, 0xcc0000)


def pins(layout, top):
    """Top-level labels on pin layers, as name and position in um."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in PIN_LAYERS:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.setdefault(text.string, (text.x * layout.dbu, text.y * layout.dbu))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    source = db.Layout()
    source.read(args.gds)
    top = source.top_cell()
    if top is None:
        sys.exit(f"{args.gds}: no top cell")
    found = pins(source, top)
    if not found:
        sys.exit(f"{args.gds}: no pin labels in {top.name}")

    # outline, block boxes with their names, and the pins
    drawing = db.Layout()
    drawing.dbu = 0.001
    cell = drawing.create_cell(top.name)
    outline = drawing.layer(OUTLINE[0], OUTLINE[1])
    block = drawing.layer(BLOCK[0], BLOCK[1])
    pin = drawing.layer(PIN[0], PIN[1])
    box = top.dbbox()
    cell.shapes(outline).insert(db.DPolygon(box).to_itype(drawing.dbu))
    for instance in top.each_inst():
        area = instance.dbbox()
        cell.shapes(block).insert(db.DBox(area))
        cell.shapes(block).insert(db.DText(instance.cell.name.replace("leerx_", ""),
                                           db.DTrans(area.center())))
    for name, (layer, datatype) in FLAT.items():
        index = source.find_layer(layer, datatype)
        if index is None or top.shapes(index).is_empty():
            continue
        area = db.Region(top.shapes(index)).bbox().to_dtype(source.dbu)
        cell.shapes(block).insert(db.DBox(area))
        cell.shapes(block).insert(db.DText(name, db.DTrans(area.center())))
    size = max(box.width(), box.height()) / 100.0
    # labels of the pins on the bottom edge are staggered, since they sit close
    bottom = sorted((x, name) for name, (x, y) in found.items() if y < box.bottom + 2 * size)
    level = {name: index % 3 for index, (_, name) in enumerate(bottom)}
    for name, (x, y) in sorted(found.items()):
        cell.shapes(pin).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        if name in level:
            place = db.DVector(x - size / 2, y + size * (1.5 + 2.5 * level[name]))
        else:
            place = db.DVector(x + size, y)
        cell.shapes(pin).insert(db.DText(name, db.DTrans(place)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", f"{size * 1.6:.2f}")
    view.set_config("text-color", "#000000")
    index = view.show_layout(drawing, False)
    view.clear_layers()
    for layer, datatype, colour in (OUTLINE, BLOCK, PIN):
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if (layer, datatype) == OUTLINE[:2] else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(size * 6, size * 3))

    height = max(1, int(args.width * (box.height() + size * 6) / (box.width() + size * 12)))
    view.save_image(args.png, args.width, height)
    print(f"{top.name}: {len(found)} pins, {box.width():.1f} x {box.height():.1f} um, written to {args.png}")


if __name__ == "__main__":
    main()
