import argparse

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # GDS layer, datatype, colour, stipple
    (1, 0, 0x2e8b57, 0),   # Activ
    (31, 0, 0xb0c4de, 1),  # NWell
    (5, 0, 0xd03030, 0),   # GatPoly
    (6, 0, 0x202020, 0),   # Cont
    (8, 0, 0x3060ff, 1),   # Metal1
    (10, 0, 0xe0a000, 1),  # Metal2
    (30, 0, 0x20a0a0, 1),  # Metal3
    (50, 0, 0xa030c0, 1),  # Metal4
]

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("-o", "--output", required=True)
parser.add_argument("--width", type=int, default=1200)
parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(args.gds, True)
view.max_hier()
for layer, datatype, colour, stipple in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.remove_unused_layers()

if args.window:
    box = db.DBox(*args.window)
else:
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
view.zoom_box(box)
height = max(1, int(args.width * box.height() / box.width()))
view.save_image(args.output, args.width, height)
