# Layout pictures

import os
import sys

import klayout.db as db
import klayout.lay as lay

LIMIT_BYTES = 200 * 1024
WIDTH = 800
MAX_HEIGHT = 1400
SCALES = (1.0, 0.8, 0.6)

# KLayout draws each entry of the layer list over the ones before it, so the list runs
# from the bottom layer up. Entries are (layer, datatype, name, colour, pattern, visible).
LAYERS = (
    (64, 20, "nwell", 0x9E9E9E, 1, True),
    (93, 44, "nsdm", 0xC8C8C8, 1, False),
    (94, 20, "psdm", 0xC8C8C8, 1, False),
    (86, 20, "rpm", 0xB0B0B0, 1, True),
    (65, 44, "tap", 0x7A5A00, 2, True),
    (65, 20, "diff", 0x1F9E3C, 2, True),
    (66, 13, "res poly", 0xA06040, 1, True),
    (66, 20, "poly", 0xD02020, 4, True),
    (66, 44, "licon", 0x202020, 0, True),
    (67, 20, "li", 0x8A2BE2, 8, True),
    (67, 44, "mcon", 0x3050E0, 1, True),
    (68, 20, "met1", 0x2070D0, 5, True),
    (68, 44, "via", 0x103070, 0, True),
    (69, 20, "met2", 0xE08000, 9, True),
    (69, 44, "via2", 0x704000, 0, True),
    (70, 20, "met3", 0x00A0A0, 1, True),
)


def fail(message):
    print(f"pictures: {message}", file=sys.stderr)
    sys.exit(1)


def top_cell_name(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, expected one")
    return tops[0].name


def make_view(path):
    # Set up a plain white view without labels
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("inst-visible", "false")
    view.set_config("bitmap-oversampling", "1")
    view.load_layout(path, False)

    # Replace the default layer list with our own
    view.clear_layers()
    for layer, datatype, name, colour, pattern, visible in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.visible = visible
        view.insert_layer(view.end_layers(), properties)

    # Show every level of the hierarchy
    view.max_hier()
    view.zoom_fit()
    return view


def picture_box(view):
    box = view.active_cellview().cell.dbbox()
    margin = 0.03 * max(box.width(), box.height())
    return box.enlarged(margin, margin)


def picture_size(box, scale):
    width = WIDTH * scale
    height = width * box.height() / box.width()
    if height > MAX_HEIGHT * scale:
        width *= MAX_HEIGHT * scale / height
        height = MAX_HEIGHT * scale
    return round(width), round(height)


def write_picture(view, target):
    box = picture_box(view)

    # Shrink the picture until the file fits
    for scale in SCALES:
        width, height = picture_size(box, scale)
        view.save_image_with_options(target, width, height, 0, 1, 0, box, False)
        size = os.path.getsize(target)
        if size <= LIMIT_BYTES:
            return size

    os.remove(target)
    fail(f"{target} is {size // 1024} kB at {width} x {height} px, over {LIMIT_BYTES // 1024} kB")


def main(arguments):
    if len(arguments) < 2:
        fail("usage: pictures.py OUTDIR GDS [GDS ...]")
    outdir, paths = arguments[0], arguments[1:]

    # Check every input before drawing any
    for path in paths:
        if not os.path.isfile(path) or not os.access(path, os.R_OK):
            fail(f"cannot read {path}")

    # Draw one picture a cell
    os.makedirs(outdir, exist_ok=True)
    for path in paths:
        name = top_cell_name(path)
        view = make_view(path)
        target = os.path.join(outdir, f"{name}.png")
        size = write_picture(view, target)
        print(f"pictures: wrote {target}, {round(size / 1024)} kB")


if __name__ == "__main__":
    main(sys.argv[1:])
