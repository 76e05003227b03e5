# Ninta row and array layout

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402
from cell import COLUMNS, HEIGHT, RAILS, TRACKS, WIDTH, cell_shapes  # noqa: E402
from draw import box, label, new_layout, place, put  # noqa: E402
from periphery import (EVAL, HEADER_WIDTH, MATCH_Y, MLSA_WIDTH, SLEEP, BUF,  # noqa: E402
                       header_shapes, mlsa_shapes)

BITS = 16
ROWS = 16
NAMES = {"blx": "blx{}", "blxb": "blxb{}", "bly": "bly{}", "blyb": "blyb{}", "sl1": "sl1_{}", "sl0": "sl0_{}"}
SENSE_X = -MLSA_WIDTH
HEADER_X = SENSE_X - HEADER_WIDTH
END_X = BITS * WIDTH


def block(layout, name, shapes):
    cell = layout.create_cell(name)
    put(layout, cell, shapes)
    return cell


def draw_body(layout):
    """One row without labels, so that the array can hold 16 of them."""
    cell = block(layout, "ninta_cell", cell_shapes())
    body = layout.create_cell("ninta_row_body")
    place(body, block(layout, "ninta_header", header_shapes()), HEADER_X)
    place(body, block(layout, "ninta_mlsa", mlsa_shapes()), SENSE_X)
    for bit in range(BITS):
        place(body, cell, bit * WIDTH)
    put(layout, body, box("boundary", HEADER_X, 0, END_X, HEIGHT))
    return body


def row_ports(suffix="", y=0.0, mirrored=False):
    """A row's own ports, as (layer, name, x0, x1, y0, y1), for a row placed at y."""
    def span(y0, y1):
        return (y - y1, y - y0) if mirrored else (y + y0, y + y1)

    last = END_X - WIDTH
    return [
        ("metal1", "vss", last, END_X, *span(*RAILS["vss"][0])),
        ("metal1", "vdd", last, END_X, *span(*RAILS["vdd"][0])),
        ("metal1", "vddv", last, END_X, *span(*RAILS["vddv"][0])),
        ("metal3", "wl" + suffix, last, END_X, *span(*TRACKS["wl"][0])),
        ("metal3", "match" + suffix, SENSE_X, SENSE_X + BUF + 0.145, *span(MATCH_Y - 0.1, MATCH_Y + 0.1)),
    ]


def column_ports(height):
    """Ports that cross every row: bitlines, search lines, eval and sleep."""
    xs = [("eval", SENSE_X + EVAL), ("sleep", HEADER_X + SLEEP)]
    xs += [(name.format(bit), bit * WIDTH + COLUMNS[port]) for bit in range(BITS) for port, name in NAMES.items()]
    return [("metal2", name, x - 0.1, x + 0.1, 0.0, height) for name, x in xs]


def draw_top(layout, body, name, rows):
    top = layout.create_cell(name)
    for row in range(rows):
        mirrored = row % 2 == 1
        y = (row + 1) * HEIGHT if mirrored else row * HEIGHT
        place(top, body, 0.0, y, mirrored)
        suffix = str(row) if rows > 1 else ""
        for layer, port, x0, x1, y0, y1 in row_ports(suffix, y, mirrored):
            label(layout, top, layer, port, x0, y0, x1, y1)
    for layer, port, x0, x1, y0, y1 in column_ports(rows * HEIGHT):
        label(layout, top, layer, port, x0, y0, x1, y1)
    return top


def write(layout, top, path):
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    box_ = top.dbbox()
    print(f"wrote {path}: {top.name}, {box_.width():.3f} um by {box_.height():.3f} um")


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    # Show the sense block and the first two cells, since the whole row is too thin to read
    left, right = SENSE_X - 0.5, 2 * WIDTH + 0.5
    view.zoom_box(db.DBox(left, -0.3, right, HEIGHT + 0.3))
    width = 1400
    view.save_image(str(png), width, round(width * (HEIGHT + 0.6) / (right - left)))


def main():
    parser = argparse.ArgumentParser(description="Draw one Ninta row and the array of 16")
    parser.add_argument("--out", required=True, type=Path, help="folder for the GDS files")
    parser.add_argument("--png", type=Path)
    options = parser.parse_args()

    print("drawing ninta_row and ninta_array")
    layout = new_layout()
    body = draw_body(layout)
    write(layout, draw_top(layout, body, "ninta_row", 1), options.out / "ninta_row.gds")
    write(layout, draw_top(layout, body, "ninta_array", ROWS), options.out / "ninta_array.gds")
    if options.png:
        picture(options.out / "ninta_row.gds", options.png)
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
