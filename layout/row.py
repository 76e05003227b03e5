# Ninta row layout

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw  # noqa: E402
import klayout.db as db  # noqa: E402
from cell import CELL_WIDTH, PORTS as CELL_PORTS, draw_cell  # noqa: E402
from periphery import (HEADER_PORTS, HEADER_WIDTH, MLSA_PORTS, MLSA_WIDTH,  # noqa: E402
                       draw_header, draw_mlsa)

BITS = 16
ROWS = 16

# Name the cell's bus ports in the row
BUS_NAMES = {"bl": "bl{}", "blb": "blb{}", "sl1": "sl1_{}", "sl0": "sl0_{}"}
HEADER_X = -(HEADER_WIDTH + MLSA_WIDTH)
LAST_X = (BITS - 1) * CELL_WIDTH


def label(top, ports, port, name, x, y=0.0, mirrored=False):
    """Label a block's port in the top cell, for a row placed at y, mirrored or upright."""
    metal, x1, y1, x2, y2 = ports[port]
    if mirrored:
        y1, y2 = y - y2, y - y1
    else:
        y1, y2 = y + y1, y + y2
    top.pin(metal, name, x + x1, y1, x + x2, y2)


def draw_body(layout):
    """One row without labels, so that the array can hold 16 of them."""
    cell = draw_cell(layout)
    mlsa = draw_mlsa(layout)
    header = draw_header(layout)
    body = draw.Canvas(layout, "ninta_row_body")

    # Place the header and the sense left of bit 0, then step the cell
    body.place(header, HEADER_X)
    body.place(mlsa, -MLSA_WIDTH)
    for bit in range(BITS):
        body.place(cell, bit * CELL_WIDTH)
    body.box("boundary", HEADER_X, 0, BITS * CELL_WIDTH, draw.ROW_HEIGHT)
    return body


def label_columns(top):
    for bit in range(BITS):
        for port, name in BUS_NAMES.items():
            label(top, CELL_PORTS, port, name.format(bit), bit * CELL_WIDTH)
    label(top, MLSA_PORTS, "eval", "eval", -MLSA_WIDTH)
    label(top, HEADER_PORTS, "sleep", "sleep", HEADER_X)


def draw_row(layout, body):
    top = draw.Canvas(layout, "ninta_row")
    top.place(body)

    # Label every port on metal in the top cell
    label_columns(top)
    for port in ("wl", "vdd", "vddv", "vss"):
        label(top, CELL_PORTS, port, port, LAST_X)
    label(top, MLSA_PORTS, "match", "match", -MLSA_WIDTH)
    return top


def draw_array(layout, body):
    """16 rows abutted, odd rows mirrored so that neighbours share VDDV or VSS."""
    top = draw.Canvas(layout, "ninta_array")
    height = draw.ROW_HEIGHT
    for row in range(ROWS):
        mirrored = row % 2 == 1
        y = (row + 1) * height if mirrored else row * height
        top.place(body, 0.0, y, mirror_x=mirrored)

        # Label the row's own wordline and match output, and each piece of rail
        label(top, CELL_PORTS, "wl", f"wl{row}", LAST_X, y, mirrored)
        label(top, MLSA_PORTS, "match", f"match{row}", -MLSA_WIDTH, y, mirrored)
        for port in ("vdd", "vddv", "vss"):
            label(top, CELL_PORTS, port, port, LAST_X, y, mirrored)
    label_columns(top)
    return top


def build():
    layout = draw.new_layout()
    body = draw_body(layout)
    return layout, draw_row(layout, body), draw_array(layout, body)


def write(layout, top, path):
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    box = top.cell.dbbox()
    print(f"wrote {path}: {top.cell.name}, {box.width():.3f} um by {box.height():.3f} um")


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()

    # Show the sense block and the first two cells, since the whole row is too thin to read
    left, right = -MLSA_WIDTH - 0.5, 2 * CELL_WIDTH + 0.5
    view.zoom_box(db.DBox(left, -0.3, right, draw.ROW_HEIGHT + 0.3))
    width = 1400
    view.save_image(str(png), width, round(width * (draw.ROW_HEIGHT + 0.6) / (right - left)))


def main():
    parser = argparse.ArgumentParser(description="Draw one Ninta row and the array of 16")
    parser.add_argument("--out", required=True, type=Path, help="folder for the GDS files")
    parser.add_argument("--png", type=Path)
    options = parser.parse_args()

    print("drawing ninta_row and ninta_array")
    layout, row, array = build()
    write(layout, row, options.out / "ninta_row.gds")
    write(layout, array, options.out / "ninta_array.gds")
    if options.png:
        picture(options.out / "ninta_row.gds", options.png)
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
