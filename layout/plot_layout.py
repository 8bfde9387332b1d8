"""Draw build/layout/wl_core.gds as a small PNG for the documentation."""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/wl_core.gds"
PNG = "doc/wl_core_layout.png"
PIXELS_PER_UM = 14

# (layer, datatype, name, colour, filled); later layers are drawn on top
LAYERS = [
    (64, 20, "nwell", 0xC8D8C0, True),
    (65, 20, "diff", 0x4CAF50, True),
    (65, 44, "tap", 0x2E7D32, True),
    (66, 20, "poly", 0xD32F2F, True),
    (86, 20, "high-res poly", 0xF4A3A3, True),
    (67, 20, "li1", 0x8E7CC3, True),
    (68, 20, "met1", 0x1E88E5, True),
    (69, 20, "met2", 0xF9A825, True),
    (70, 20, "met3", 0x5D4037, False),
]


def main():
    layout = db.Layout()
    layout.read(GDS)
    core = layout.cell("wl_core")
    if core is None:
        sys.exit(f"{GDS} has no cell wl_core")

    # Turned a quarter so the long driver column reads across the page.
    page = layout.create_cell("page")
    page.insert(db.CellInstArray(core.cell_index(), db.Trans(db.Trans.R270, 0, 0)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = page
    for number, datatype, name, colour, filled in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if filled else 1
        props.transparent = not filled
        props.width = 2 if not filled else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = page.dbbox()
    width = int(box.width() * PIXELS_PER_UM)
    height = int(box.height() * PIXELS_PER_UM)
    view.save_image(PNG, width, height)
    print(f"wrote {PNG}, {width} x {height} pixels")


if __name__ == "__main__":
    main()
