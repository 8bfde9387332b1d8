"""Draw a cell of build/layout as a small PNG for the documentation (wl_core unless named)."""

import sys

import klayout.db as db
import klayout.lay as lay

# cell: (pixels per um, turned a quarter, contacts drawn)
CELLS = {
    "wl_core": (14, True, False),
    "bitcell": (90, False, True),
    "decoder": (14, True, False),
    "column_slice": (40, True, True),
}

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

CONTACTS = [
    (66, 44, "licon", 0x000000, True),
    (67, 44, "mcon", 0x6A1B9A, True),
    (68, 44, "via1", 0xE65100, True),
]


def main(arguments):
    name = arguments[0] if arguments else "wl_core"
    if name not in CELLS:
        sys.exit(f"no plot settings for {name}")
    pixels_per_um, turned, contacts = CELLS[name]
    gds = f"build/layout/{name}.gds"
    png = f"doc/{name}_layout.png"

    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"{gds} has no cell {name}")

    # The tall tiles are turned a quarter so that they read across the page.
    page = layout.create_cell("page")
    turn = db.Trans.R270 if turned else db.Trans.R0
    page.insert(db.CellInstArray(cell.cell_index(), db.Trans(turn, 0, 0)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = page
    for number, datatype, layer, colour, filled in LAYERS + (CONTACTS if contacts else []):
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = layer
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if filled else 1
        props.transparent = not filled
        props.width = 2 if not filled else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = page.dbbox()
    width = int(box.width() * pixels_per_um)
    height = int(box.height() * pixels_per_um)
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1:])
