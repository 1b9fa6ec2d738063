# ------------------------------------------------------------------------------
# layout.py                   picture of a built GDS for the datasheet
# ------------------------------------------------------------------------------

# Draws every level of the hierarchy with the kit's layer colours on white.
#
#   $PYTHON_EXE doc/layout.py build/gds/gh_th_diff.gds doc/plots/gh_th_diff_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
HEIGHT_RANGE = (240, 1000)
OVERSAMPLING = 2

# Colours by GDS layer and datatype where the kit has no layer properties
COLOURS = {
    (64, 20): "#7f7f00",   # nwell
    (65, 20): "#00cc66",   # diff
    (65, 44): "#006633",   # tap
    (66, 20): "#ff0000",   # poly
    (66, 44): "#404040",   # licon
    (67, 20): "#cc66ff",   # li1
    (67, 44): "#202020",   # mcon
    (68, 20): "#3366ff",   # met1
    (68, 44): "#000080",   # via
    (69, 20): "#ff66cc",   # met2
    (69, 44): "#800040",   # via2
    (70, 20): "#00cccc",   # met3
    (89, 44): "#ff9900",   # capm
    (70, 44): "#004040",   # via3
    (71, 20): "#996633",   # met4
}


def fail(message):
    sys.stderr.write(f"layout.py: {message}\n")
    sys.exit(1)


def properties_file():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        return None
    folder = os.path.join(kit, os.environ.get("PDK", "sky130A"), "libs.tech", "klayout", "tech")
    path = os.path.join(folder, "sky130A.lyp")
    return path if os.path.isfile(path) else None


def top_cell(layout, gds):
    tops = layout.top_cells()
    if not tops:
        fail(f"{gds} holds no top cell")
    stem = os.path.splitext(os.path.basename(gds))[0]
    named = [cell for cell in tops if cell.name == stem]
    return (named or tops)[0]


# ---- layers --------------------------------------------------------------------

def show_layers(view, lyp):
    if lyp:
        view.load_layer_props(lyp)
    view.add_missing_layers()

    # Every layer is shown, because the kit's file hides some of those a block uses.
    found = view.begin_layers()
    while not found.at_end():
        node = found.current()
        node.visible = True
        key = (node.source_layer, node.source_datatype)
        if not lyp and key in COLOURS:
            colour = int(COLOURS[key][1:], 16)
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 5
        found.next()


# ---- picture -------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        sys.stderr.write("usage: layout.py GDS PNG\n")
        return 2
    gds, png = arguments
    if not os.path.isfile(gds):
        fail(f"no GDS at {gds}")
    if not os.path.isdir(os.path.dirname(os.path.abspath(png))):
        fail(f"no folder for {png}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(gds, True)
    except RuntimeError as error:
        fail(f"{gds} cannot be read: {str(error).splitlines()[0]}")
    cellview = view.cellview(index)
    cell = top_cell(cellview.layout(), gds)
    cellview.cell = cell

    show_layers(view, properties_file())
    view.max_hier()

    # Height follows the cell's outline within a range a page can hold.
    box = cell.dbbox()
    if box.empty() or box.width() <= 0:
        fail(f"top cell {cell.name} of {gds} is empty")
    height = round(WIDTH * box.height() / box.width() * 1.06)
    height = min(max(height, HEIGHT_RANGE[0]), HEIGHT_RANGE[1])
    view.zoom_fit()
    try:
        view.save_image_with_options(png, WIDTH, height, 0, OVERSAMPLING, 0.0, db.DBox(), False)
    except RuntimeError as error:
        fail(f"{png} cannot be written: {str(error).splitlines()[0]}")
    if not os.path.isfile(png):
        fail(f"KLayout wrote no {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
