# Gated-rail ramps, power-good margin, VDDL droop and sequencer answers

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder, supply
from measure.reference import lookup, read_contents
from measure.waves import read_table

RAMP_LEVEL = 0.95
LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7
SETUP = 0.2e-9

RAILS = {"vddv": "v(vddv)", "vddl": "v(vddl)"}
KEY = [f"v(key{bit})" for bit in range(16)]
ADDRESS = [f"v(waddr{bit})" for bit in range(4)]
DATA = [f"v(wdata{bit})" for bit in range(16)]
INDEX = [f"v(index{bit})" for bit in range(4)]
CONTROLS = ["v(rst_n)", "v(pg)", "v(search)", "v(write)"]
ANSWERS = ["v(hit)"] + INDEX + ["v(ready)", "v(clash)"]
REQUIRED = ["v(enable)", "v(clk)"] + list(RAILS.values()) + CONTROLS + KEY + ADDRESS + DATA + ANSWERS


# Time both rails and pg from enable
def ramps(table, vdd):
    half = vdd / 2
    enable = table.crossing("v(enable)", half, rising=True)
    if enable is None:
        raise MeasureError(f"v(enable) never rises through {half:g} V")
    if table.value_at("v(pg)", enable) >= half:
        raise MeasureError("v(pg) is already high when enable rises")

    up = {}
    for rail, name in RAILS.items():
        level = RAMP_LEVEL * vdd
        if table.value_at(name, enable) >= level:
            raise MeasureError(f"{name} is already above {RAMP_LEVEL:g} of the supply when enable rises")
        when = table.crossing(name, level, rising=True, after=enable)
        if when is None:
            raise MeasureError(f"{name} never rises through {level:g} V after enable")
        up[rail] = when

    good = table.crossing("v(pg)", half, rising=True, after=enable)
    if good is None:
        raise MeasureError(f"v(pg) never rises through {half:g} V after enable")
    note(f"enable at {enable * 1e9:.4f} ns, vddv up at {up['vddv'] * 1e9:.4f} ns, "
         f"vddl up at {up['vddl'] * 1e9:.4f} ns, pg at {good * 1e9:.4f} ns")
    return {"vddv_ramp_ns": (up["vddv"] - enable) * 1e9,
            "vddl_ramp_ns": (up["vddl"] - enable) * 1e9,
            "pg_delay_ns": (good - enable) * 1e9,
            "pg_margin_ns": (good - max(up.values())) * 1e9}, enable


# Read one logic level, None between the thresholds
def level(table, name, when, vdd):
    value = table.value_at(name, when)
    if value <= LOW_LEVEL * vdd:
        return 0
    if value >= HIGH_LEVEL * vdd:
        return 1
    return None


def word(table, names, when, vdd):
    bits = [level(table, name, when, vdd) for name in names]
    if None in bits:
        return None
    return sum(bit << position for position, bit in enumerate(bits))


class Sequencer:
    def __init__(self, contents):
        self.contents = list(contents)
        self.reset()

    def reset(self):
        self.awake = 0
        self.pause = 0
        self.search_window = 0
        self.write_window = 0
        self.miss_pending = 0
        self.clash = 0
        self.key = 0
        self.address = 0
        self.data = 0
        self.hit = 0
        self.index = 0

    def answer(self):
        return {"hit": self.hit, "index": self.index,
                "ready": self.awake & (1 - self.pause), "clash": self.clash}

    # Apply one rising edge and return what it accepted
    def clock(self, reset_n, good, search, write, key, address, data):
        if not (reset_n and good):
            self.reset()
            return None
        if not self.awake:
            self.awake = 1
            return None

        ready = 1 - self.pause
        take_write = ready & write
        take_search = ready & search & (1 - write)
        collision = ready & search & write
        rejected = (1 - ready) & (search | write)

        # Finish the cycle that this edge closes
        if self.write_window:
            self.contents[self.address] = self.data
        if self.search_window:
            hit, entry = lookup(self.contents, self.key)
            self.hit, self.index = hit, entry or 0
        elif self.miss_pending:
            self.hit, self.index = 0, 0

        self.pause = take_write
        self.search_window = take_search
        self.write_window = take_write
        self.miss_pending = collision
        self.clash |= collision | rejected
        if take_search:
            self.key = key
        if take_write:
            self.address, self.data = address, data
        if take_search:
            return "hit" if lookup(self.contents, key)[0] else "miss"
        return "write" if take_write else None


def show(answer):
    return " ".join(f"{name} {'x' if value is None else value}" for name, value in answer.items())


# Check the answer pins before every edge against the model
def answers(table, vdd, contents, after):
    half = vdd / 2
    edges = []
    start = after
    for _ in range(len(table.time)):
        edge = table.crossing("v(clk)", half, rising=True, after=start)
        if edge is None:
            break
        edges.append(edge)
        start = edge + SETUP
    if len(edges) < 2:
        raise MeasureError(f"v(clk) rises {len(edges)} times after enable, too few to check")

    model = Sequencer(contents)
    errors = 0
    awake = None
    accepted = set()
    for number, edge in enumerate(edges):
        sample = edge - SETUP
        if level(table, "v(pg)", sample, vdd) == 0 or level(table, "v(rst_n)", sample, vdd) == 0:
            model.reset()

        # Compare the pins with the model
        expected = model.answer()
        seen = {"hit": level(table, "v(hit)", sample, vdd),
                "index": word(table, INDEX, sample, vdd),
                "ready": level(table, "v(ready)", sample, vdd),
                "clash": level(table, "v(clash)", sample, vdd)}
        if seen != expected:
            errors += 1
            note(f"edge {number} at {edge * 1e9:.3f} ns: expected {show(expected)}, "
                 f"seen {show(seen)}")

        # Sample the inputs at the edge
        inputs = {name: level(table, name, edge, vdd) for name in CONTROLS}
        key = word(table, KEY, edge, vdd)
        address = word(table, ADDRESS, edge, vdd)
        data = word(table, DATA, edge, vdd)
        unclear = [name for name, value in inputs.items() if value is None]
        unclear += [name for name, value in (("key", key), ("waddr", address), ("wdata", data))
                    if value is None]
        if unclear:
            raise MeasureError(f"{', '.join(unclear)} between logic levels at the edge at "
                               f"{edge * 1e9:.3f} ns")
        was_awake = model.awake
        done = model.clock(inputs["v(rst_n)"], inputs["v(pg)"], inputs["v(search)"],
                           inputs["v(write)"], key, address, data)
        if done:
            accepted.add(done)
        if awake is None and model.awake and not was_awake:
            awake = edge

    # Refuse a stimulus that proves nothing
    missing = [kind for kind in ("write", "hit", "miss") if kind not in accepted]
    if missing:
        raise MeasureError(f"no accepted {' or '.join(missing)} among {len(edges)} edges")
    note(f"{len(edges)} edges checked, {errors} wrong, awake from {awake * 1e9:.3f} ns")
    return errors, len(edges), awake


def droop(table, vdd, start):
    end = table.span()[1]
    return (vdd - table.minimum("v(vddl)", start, end)) / vdd * 100


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.rail")
    parser.add_argument("--contents", required=True, help="words set by .ic, entry 0 first")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    options = parser.parse_args(arguments)

    vdd = supply(options.vdd)
    contents = read_contents(options.contents)
    table = read_table(run_folder() / "rail.dat", REQUIRED)
    times, enable = ramps(table, vdd)
    errors, edges, awake = answers(table, vdd, contents, enable)

    for name, value in times.items():
        figure(name, value)
    figure("vddl_droop_pct", droop(table, vdd, awake))
    figure("seq_errors", errors)
    figure("seq_edges", edges)


if __name__ == "__main__":
    run("measure.rail", main)
