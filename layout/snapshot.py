import os

import pya

GDS = globals().get("gds", "build/gds/rotsar_comparator.gds")
PNG = globals().get("png", "layout/rotsar_comparator.png")
PORT_TEXT = (30, 25)
NAME_LAYER = (1000, 0)
NAME_PITCH = 4.4     # um
NAME_ROOM = 24       # um
WIDTH, HEIGHT = 1200, 480

view = pya.LayoutView(True)
index = view.load_layout(GDS, True)
layout = view.cellview(index).layout()
comparator = layout.top_cell()

# PORTS
# Neighbouring pins sit as little as 0.6 um apart along one edge, far closer than any readable name, so
# every text of the drawing is removed from the picture and each port name is placed in a fan beside the
# cell, with a leader to its pin.
ports = []
for shape in comparator.shapes(layout.layer(*PORT_TEXT)).each(pya.Shapes.STexts):
    ports.append((shape.text_string, shape.text_dpos))
for cell in layout.each_cell():
    for layer in layout.layer_indexes():
        for text in list(cell.shapes(layer).each(pya.Shapes.STexts)):
            cell.shapes(layer).erase(text)

# TURNED CELL
# The cell is turned a quarter turn clockwise, so the pin edge faces right.
picture = layout.create_cell("rotsar_comparator_picture")
turn = pya.DCplxTrans(1, -90, False, 0, 0)
picture.insert(pya.DCellInstArray(comparator.cell_index(), turn))
box = picture.dbbox()
names = layout.layer(*NAME_LAYER)


def leader(points):
    picture.shapes(names).insert(pya.DPath([pya.DPoint(x, y) for x, y in points], 0.3))


def draw_name(text, x, y):
    name = pya.DText(text, pya.DTrans(x, y))
    name.halign = pya.HAlign.HAlignLeft
    name.valign = pya.VAlign.VAlignCenter
    picture.shapes(names).insert(name)


# FAN
# Names keep the order of their pins, one group a side of the axis, so no two leaders cross.
edge = box.right
pins = sorted(((turn * position).y, name) for name, position in ports)
groups = [[pin for pin in pins if pin[0] < 0], [pin for pin in pins if pin[0] >= 0]]
for group in groups:
    if not group:
        continue
    span = NAME_PITCH * (len(group) - 1)
    middle = sum(y for y, _ in group) / len(group)
    start = min(max(middle - span / 2, box.bottom + NAME_PITCH), box.top - NAME_PITCH - span)
    for number, (y, name) in enumerate(group):
        target = start + NAME_PITCH * number
        leader([(edge - 0.5, y), (edge + 4, y), (edge + 14, target), (edge + 17, target)])
        draw_name(name, edge + 18, target)

# VIEW
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
properties = pya.LayerPropertiesNode()
properties.source = f"{NAME_LAYER[0]}/{NAME_LAYER[1]}@{index + 1}"
properties.name = "port names"
properties.fill_color = properties.frame_color = 0xffffff
properties.dither_pattern = 0
properties.width = 1
view.insert_layer(view.end_layers(), properties)
for style in ("grid-style1", "grid-style2"):
    view.set_config(style, "invisible")
view.select_cell(picture.cell_index(), index)
view.max_hier()
# The names are drawn at a fixed size in pixels and are not part of the cell's box.
frame = picture.dbbox()
frame.right += NAME_ROOM
view.zoom_box(frame.enlarged(4, 4))
view.save_image(PNG, WIDTH, HEIGHT)
