"""Small PNG of a drawn block: python render.py IN.gds OUT.png [WIDTH]"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layer/datatype, fill colour, frame colour, stipple (0 solid), order drawn bottom first
LAYERS = [
    ((31, 0), 0xf0e0a0, 0xb09030, 1, "NWell"),
    ((1, 0), 0x40b040, 0x207020, 0, "Activ"),
    ((14, 0), 0xd08040, 0xa05020, 2, "pSD"),
    ((5, 0), 0xe03030, 0xa01010, 0, "GatPoly"),
    ((28, 0), 0x80a0ff, 0x4060c0, 5, "SalBlock"),
    ((111, 0), 0x808080, 0x404040, 9, "EXTBlock"),
    ((6, 0), 0x202020, 0x000000, 0, "Cont"),
    ((8, 0), 0x4070e0, 0x2040a0, 3, "Metal1"),
    ((19, 0), 0x000000, 0x000000, 0, "Via1"),
    ((10, 0), 0xc040c0, 0x802080, 4, "Metal2"),
    ((29, 0), 0x000000, 0x000000, 0, "Via2"),
    ((30, 0), 0x20b0b0, 0x107070, 4, "Metal3"),
    ((49, 0), 0x000000, 0x000000, 0, "Via3"),
    ((50, 0), 0xe0a000, 0xa07000, 4, "Metal4"),
    ((66, 0), 0x000000, 0x000000, 0, "Via4"),
    ((67, 0), 0x90c020, 0x608010, 4, "Metal5"),
    ((36, 0), 0x606060, 0x303030, 2, "MIM"),
    ((129, 0), 0x000000, 0x000000, 0, "Vmim"),
    ((126, 0), 0xa06030, 0x704020, 4, "TopMetal1"),
    ((134, 0), 0x6080a0, 0x405070, 5, "TopMetal2"),
]


def render(gds, png, width):
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        sys.exit(f"render: no layout in {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), fill, frame, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = 0xff000000 | fill
        props.frame_color = 0xff000000 | frame
        props.dither_pattern = stipple
        props.transparent = False
        props.name = name
        view.insert_layer(view.end_layers(), props)
    labels = lay.LayerPropertiesNode()
    labels.source = "*/25@1"
    labels.fill_color = labels.frame_color = 0xff000000
    view.insert_layer(view.end_layers(), labels)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: render.py IN.gds OUT.png [WIDTH]")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
