#!/usr/bin/env python3
"""Layout picture of a GDS file"""

import argparse
import pathlib
import sys

import klayout.lay as lay

# SKY130 layer, datatype, fill colour, frame colour and stipple, drawn from the bottom up
LAYERS = [
    ("nwell", 64, 20, 0xb0b0b0, 0x808080, 1),
    ("diff", 65, 20, 0x40c040, 0x208020, 0),
    ("tap", 65, 44, 0x207020, 0x104010, 0),
    ("poly", 66, 20, 0xe04040, 0xa02020, 5),
    ("li1", 67, 20, 0x9070c0, 0x604090, 2),
    ("met1", 68, 20, 0x3060e0, 0x203890, 10),
    ("met2", 69, 20, 0xd040c0, 0x802070, 9),
    ("met3", 70, 20, 0x20a0a0, 0x106060, 10),
    ("mim", 89, 44, 0xf0a0a0, 0xa03030, 0),
    ("met4", 71, 20, 0xe0a000, 0x906000, 11),
]


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Render a GDS layout to a PNG picture")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--size", type=int, default=1000, help="largest side in pixels")
    parser.add_argument("--kilobytes", type=int, default=200, help="largest file size")
    return parser.parse_args(argv)


def top_cell(layout, path):
    tops = layout.top_cells()
    if not tops:
        raise ValueError(f"{path}: no cell")
    top = max(tops, key=lambda cell: cell.bbox().area())
    if top.bbox().empty():
        raise ValueError(f"{path}: cell {top.name} has no shapes")
    return top


def picture_size(box, largest):
    if box.width() >= box.height():
        return largest, max(1, round(largest * box.height() / box.width()))
    return max(1, round(largest * box.width() / box.height())), largest


def render(gds, png, largest, kilobytes):
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ValueError(f"{gds}: no such GDS file, or it is empty")

    # Load the layout into a plain view
    view = lay.LayoutView()
    for name, value in [("background-color", "#ffffff"), ("text-visible", "false"), ("grid-visible", "false")]:
        view.set_config(name, value)
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    top = top_cell(layout, gds)
    used = {(info.layer, info.datatype) for info in layout.layer_infos()}
    drawn = [row for row in LAYERS if (row[1], row[2]) in used]
    if not drawn:
        raise ValueError(f"{gds}: none of the metal, MIM or diffusion layers is drawn")
    view.select_cell(top.cell_index(), index)
    view.clear_layers()

    # Give each layer its own colour and stipple
    for name, layer, datatype, fill, frame, stipple in drawn:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = stipple
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)

    # Show every level of the hierarchy with a small margin
    view.max_hier()
    box = top.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)

    # Shrink the picture until the file fits
    png.parent.mkdir(parents=True, exist_ok=True)
    for attempt in range(6):
        width, height = picture_size(box, round(largest * 0.8 ** attempt))
        view.save_image_with_options(str(png), width, height, 1, 1, 0, box, False)
        if png.stat().st_size <= kilobytes * 1024:
            return width, height, [row[0] for row in drawn]
    png.unlink()
    raise ValueError(f"{png}: over {kilobytes} kB even at {width} x {height} px")


def main(argv=None):
    args = parse_args(argv)
    try:
        width, height, names = render(args.gds, args.png, args.size, args.kilobytes)
    except (ValueError, RuntimeError) as error:
        print(f"render_layout: {error}", file=sys.stderr)
        return 1
    size = args.png.stat().st_size
    print(f"wrote {args.png} ({width} x {height} px, {size // 1024} kB) with {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
