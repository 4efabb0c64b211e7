import os
import sys

import klayout.db as db
import klayout.lay as lay

long_side = 1000
margin = 0.03


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def kit_layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set, and it must name the folder that holds sky130A")
    kit = os.environ.get("PDK") or "sky130A"
    path = os.path.join(root, kit, "libs.tech", "klayout", "tech", f"{kit}.lyp")
    if not os.path.isfile(path):
        fail(f"the kit has no KLayout layer properties at {path}")
    return path


# KLayout also reads CIF, DXF, LEF and Magic files, so a stray text file could load as a layout.
# Only a file that opens with the GDSII HEADER record is taken.
def read_gds(path):
    if not os.path.isfile(path):
        fail(f"no GDS at {path}")
    with open(path, "rb") as gds:
        if gds.read(4) != b"\x00\x06\x00\x02":
            fail(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} does not read as GDS: {str(error).split(', in file:')[0]}")
    return layout


def chosen_cell(layout, path, name):
    if name:
        if not layout.has_cell(name):
            fail(f"{path} has no cell {name}")
        return layout.cell(name)
    tops = layout.top_cells()
    if not tops:
        fail(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        fail(f"{path} has {len(tops)} top cells ({names}), so the cell must be named")
    return tops[0]


def main(arguments):
    if len(arguments) not in (2, 3):
        fail("usage: picture.py GDS PNG [CELL]")
    gds_path, png_path = arguments[:2]
    layout = read_gds(gds_path)
    cell = chosen_cell(layout, gds_path, arguments[2] if len(arguments) == 3 else None)
    box = cell.dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        fail(f"cell {cell.name} of {gds_path} has no shapes")
    properties = kit_layer_properties()

    # VIEW
    # The kit's colours are meant for a dark background, where its near-white li1 and licon show.
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(gds_path, True)
    view.active_cellview().cell = cell
    view.load_layer_props(properties)
    view.add_missing_layers()
    view.max_hier()

    # The kit hides its fill, text and boundary layers. Every layer is shown, so that the
    # picture holds all that the GDS holds.
    layers = view.begin_layers()
    while not layers.at_end():
        layers.current().visible = True
        layers.next()

    # PICTURE
    border = margin * max(box.width(), box.height())
    target = box.enlarged(border, border)
    scale = long_side / max(target.width(), target.height())
    width = round(target.width() * scale)
    height = round(target.height() * scale)
    try:
        view.save_image_with_options(png_path, width, height, oversampling=2, target=target)
    except RuntimeError as error:
        fail(f"cannot write {png_path}: {str(error).split(' in LayoutViewBase')[0]}")
    print(f"{png_path}: {cell.name} of {gds_path}, {width} x {height} px")


if __name__ == "__main__":
    main(sys.argv[1:])
