import argparse

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # GDS layer and datatype, colour, dither pattern
    ((31, 0), 0xd8e8f0, 0),  # NWell
    ((1, 0), 0x3cb371, 0),   # Activ
    ((5, 0), 0xd02020, 0),   # GatPoly
    ((6, 0), 0x000000, 0),   # Cont
    ((8, 0), 0x2050ff, 5),   # Metal1
    ((10, 0), 0xe09000, 9),  # Metal2
    ((30, 0), 0x009090, 6),  # Metal3
    ((50, 0), 0x9030c0, 10), # Metal4
    ((36, 0), 0x806040, 2),  # MIM
]

parser = argparse.ArgumentParser(description="Picture of a drawn cell")
parser.add_argument("gds")
parser.add_argument("-o", "--output", required=True)
parser.add_argument("--width", type=int, default=1100, help="pixels")
parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"), help="um")
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, dither in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)

if args.window:
    box = db.DBox(*args.window)
else:
    box = view.active_cellview().cell.dbbox().enlarged(0.3, 0.3)
view.zoom_box(box)
height = max(1, round(args.width * box.height() / box.width()))
view.save_image(args.output, args.width, height)
