# Datasheet plots

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.waves import read_table  # noqa: E402

NS = 1e9

SEARCH = {
    "table": ("row", "tt", "row.dat"),
    "window": (2e-9, 16e-9),
    "traces": [("v(eval)", "eval"), ("v(sl1_15)", "SL1 of the mismatched bit"),
               ("v(xrow.xmlsa.dis)", "discharge gate"), ("v(match)", "match")],
    "title": "One row, one mismatched bit, tt (extracted row, row bench)",
    "legend": "center right",
    "output": "search_tt.png",
}

WAKE = {
    "table": ("rail", "ss_cold", "rail.dat"),
    "window": (0, 20e-9),
    "traces": [("v(enable)", "enable"), ("v(xmacro.vddv)", "VDDV"), ("v(vddl)", "VDDL"),
               ("v(pg)", "pg"), ("v(clk)", "clk")],
    "title": "Wake-up from sleep, ss_cold (extracted row, rail bench)",
    "legend": "center right",
    "output": "wake_ss_cold.png",
}


CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold"]

DELAY_BY_CORNER = {
    "bench": "model",
    "bars": [("transistor_ns", "transistors (extracted row)"), ("search_ns", "model")],
    "title": "Search delay by corner, rows with one mismatched bit (model bench)",
    "output": "delay_corners.png",
}


# Read the figures that a command bench printed at one corner
def printed(path):
    values = {}
    for line in path.read_text().splitlines():
        name, equals, number = line.partition(" = ")
        if equals and name.isidentifier():
            values[name] = float(number)
    return values


# Draw figures of one bench against corner
def draw_corners(folder, plot, here):
    runs = {corner: printed(folder / "spec" / plot["bench"] / corner / "command.log")
            for corner in CORNERS}
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    width = 0.8 / len(plot["bars"])
    for position, (name, label) in enumerate(plot["bars"]):
        places = [index + (position - (len(plot["bars"]) - 1) / 2) * width
                  for index in range(len(CORNERS))]
        axis.bar(places, [runs[corner][name] for corner in CORNERS], width, label=label)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("ns")
    axis.set_title(plot["title"])
    axis.legend(fontsize=7)
    figure.tight_layout()
    output = here / plot["output"]
    figure.savefig(output)
    print(f"wrote {output}")


# Draw one figure from one run's table
def draw(folder, plot, here):
    bench, corner, name = plot["table"]
    table = read_table(folder / "spec" / bench / corner / name)
    start, stop = plot["window"]
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for column, label in plot["traces"]:
        times, values = table.window(column, start, stop)
        axis.plot([when * NS for when in times], values, label=label, linewidth=1.2)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(plot["title"])
    axis.legend(fontsize=7, loc=plot["legend"])
    figure.tight_layout()
    output = here / plot["output"]
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/ninta")
    here = Path(__file__).resolve().parent
    for plot in (SEARCH, WAKE):
        draw(folder, plot, here)
    draw_corners(folder, DELAY_BY_CORNER, here)


if __name__ == "__main__":
    main()
