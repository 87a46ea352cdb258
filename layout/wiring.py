# usage: $PYTHON_EXE layout/wiring.py TABLE GDS [--currents FILE] [--resistors FILE]
#        [--cell vga_core] [--lef LEF]
# TABLE is build/layout/wiring.txt (conn and piece lines, written by make layout).
# currents FILE: "NAME AMPS", one line for every connection of TABLE.
# resistors FILE: "rl|re DEVICE OHMS" for every RL and RE segment, DEVICE as a
# hierarchical path inside the cell (xgc.XRL1a).
import argparse
import math
import os
import re
import sys

import klayout.db as db

CLASSES = ("leg", "rl_tap", "re_head", "feed", "dc")
GDS_LAYERS = {
    "m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134,
    "via1": 19, "via2": 29, "via3": 49, "via4": 66, "topvia1": 125, "topvia2": 133,
}
LEF_NAMES = {
    "m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
    "tm1": "TopMetal1", "tm2": "TopMetal2", "via1": "Via1", "via2": "Via2", "via3": "Via3",
    "via4": "Via4", "topvia1": "TopVia1", "topvia2": "TopVia2",
}
NAME = re.compile(r"^[A-Za-z0-9_]+$")
TERMINAL = re.compile(r"^[A-Za-z0-9_]+(\.[A-Za-z0-9_]+)*\.([A-Za-z0-9]+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# slice length where a run has slanted edges, um
SLANT_STEP = 0.005


class WiringError(Exception):
    pass


def is_via(layer):
    return layer.startswith("via") or layer.startswith("topvia")


def number(text, where):
    if not NUMBER.match(text):
        raise WiringError(f"{where}: '{text}' is not a number")
    return float(text)


def kit_figures(lef_path):
    """Sheet or cut resistance and DC current limit of each layer, from the kit LEF."""
    try:
        with open(lef_path) as handle:
            text = handle.read()
    except OSError as error:
        raise WiringError(f"cannot read the kit LEF {lef_path}: {error}")
    text = re.sub(r"#[^\n]*", "", text)
    figures = {}
    for layer, lef_name in LEF_NAMES.items():
        block = re.search(r"^\s*LAYER\s+%s\s*\n(.*?)^\s*END\s+%s\b" % (lef_name, lef_name),
                          text, re.S | re.M)
        if not block:
            raise WiringError(f"the kit LEF has no layer {lef_name}")
        body = block.group(1)
        if is_via(layer):
            ohms = re.search(r"^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;", body, re.M)
        else:
            ohms = re.search(r"^\s*RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;", body, re.M)
        limit = re.search(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", body, re.M)
        if not ohms or not limit:
            raise WiringError(f"the kit LEF gives no resistance or DC current density for {lef_name}")
        figures[layer] = (float(ohms.group(1)), float(limit.group(1)))
    return figures


def read_table(path):
    connections = {}
    order = []
    pieces = []
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}")
    for number_, line in enumerate(lines, 1):
        where = f"{path}:{number_}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "conn":
            if len(fields) != 4:
                raise WiringError(f"{where}: a conn line has NAME CLASS TERMINALS: {line}")
            name, kind, terminals = fields[1:]
            if not NAME.match(name):
                raise WiringError(f"{where}: bad connection name '{name}'")
            if name in connections:
                raise WiringError(f"{where}: connection {name} given twice")
            if kind not in CLASSES:
                raise WiringError(f"{where}: {name}: unknown class '{kind}'")
            terminals = terminals.split(",")
            for terminal in terminals:
                if not TERMINAL.match(terminal):
                    raise WiringError(f"{where}: {name}: bad terminal '{terminal}'")
            if kind in ("leg", "rl_tap", "re_head") and len(terminals) != 1:
                raise WiringError(f"{where}: {name}: a {kind} connection names exactly one terminal")
            if kind in ("rl_tap", "re_head") and terminals[0].rsplit(".", 1)[1] not in ("1", "2"):
                raise WiringError(f"{where}: {name}: a {kind} connection names a resistor terminal (1 or 2)")
            connections[name] = {"name": name, "class": kind, "terminals": terminals, "pieces": []}
            order.append(name)
        elif fields[0] == "piece":
            if len(fields) != 8:
                raise WiringError(f"{where}: a piece line has NAME LAYER X1 Y1 X2 Y2 DIR: {line}")
            name, layer = fields[1:3]
            box = [number(text, where) for text in fields[3:7]]
            direction = fields[7]
            if layer not in GDS_LAYERS:
                raise WiringError(f"{where}: {name}: unknown layer '{layer}'")
            if box[0] >= box[2] or box[1] >= box[3]:
                raise WiringError(f"{where}: {name}: the box needs X1 < X2 and Y1 < Y2")
            if is_via(layer) and direction != "-":
                raise WiringError(f"{where}: {name}: a via piece has '-' as its direction")
            if not is_via(layer) and direction not in ("x", "y"):
                raise WiringError(f"{where}: {name}: a metal piece runs along x or y")
            pieces.append((where, name, layer, box, direction))
        else:
            raise WiringError(f"{where}: unread line: {line}")
    for where, name, layer, box, direction in pieces:
        if name not in connections:
            raise WiringError(f"{where}: piece of {name}, which has no conn line")
        connections[name]["pieces"].append({"layer": layer, "box": box, "dir": direction})
    for name in order:
        if not connections[name]["pieces"]:
            raise WiringError(f"connection {name} has no piece")
    if not order:
        raise WiringError(f"{path} holds no connection")
    return [connections[name] for name in order]


class Drawing:
    def __init__(self, path, cell_name):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as error:
            raise WiringError(f"cannot read {path}: {error}")
        if not self.layout.has_cell(cell_name):
            raise WiringError(f"{path} has no cell {cell_name}")
        self.cell = self.layout.cell(cell_name)
        self.dbu = self.layout.dbu
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(GDS_LAYERS[layer], 0)
            if index is None:
                self.regions[layer] = db.Region()
            else:
                self.regions[layer] = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return self.regions[layer]

    def box(self, box):
        x1, y1, x2, y2 = (int(round(value / self.dbu)) for value in box)
        return db.Box(x1, y1, x2, y2)

    def cuts(self, layer, box):
        area = self.box(box)
        found = self.region(layer).overlapping(db.Region(area))
        count = 0
        for polygon in found.each():
            bbox = polygon.bbox()
            if not (area.contains(bbox.p1) and area.contains(bbox.p2)):
                raise WiringError(f"a {layer} cut at ({bbox.center().x * self.dbu:.3f}, "
                                  f"{bbox.center().y * self.dbu:.3f}) crosses the box's edge")
            count += 1
        return count

    def run(self, layer, box, direction):
        """Narrowest cross-section (um) and squares of the metal run through the box."""
        area = self.box(box)
        clipped = (self.region(layer) & db.Region(area)).merged()
        along = 0 if direction == "x" else 1

        def span(bbox):
            return (bbox.left, bbox.right) if along == 0 else (bbox.bottom, bbox.top)

        low, high = span(area)
        runs = [polygon for polygon in clipped.each() if span(polygon.bbox()) == (low, high)]
        if not runs:
            if clipped.is_empty():
                raise WiringError(f"no {layer} in the box")
            raise WiringError(f"no {layer} spans the box along {direction}")
        if len(runs) > 1:
            raise WiringError(f"{len(runs)} separate runs of {layer} span the box along {direction}")
        run = db.Region(runs[0])

        stops = {low, high}
        slanted = False
        for edge in runs[0].each_edge():
            for point in (edge.p1, edge.p2):
                stops.add(point.x if along == 0 else point.y)
            if edge.dx() != 0 and edge.dy() != 0:
                slanted = True
        stops = sorted(stop for stop in stops if low <= stop <= high)
        cuts = []
        for a, b in zip(stops, stops[1:]):
            if slanted:
                count = max(1, math.ceil((b - a) * self.dbu / SLANT_STEP))
                cuts.extend(a + (b - a) * k / count for k in range(count))
            else:
                cuts.append(a)
        cuts.append(high)

        narrowest = None
        squares = 0.0
        for a, b in zip(cuts, cuts[1:]):
            a, b = int(round(a)), int(round(b))
            if b <= a:
                continue
            if along == 0:
                slab = db.Box(a, area.bottom, b, area.top)
            else:
                slab = db.Box(area.left, a, area.right, b)
            length = (b - a) * self.dbu
            width = (run & db.Region(slab)).area() * self.dbu * self.dbu / length
            if width <= 0:
                raise WiringError(f"the {layer} run is open at {a * self.dbu:.3f} um")
            narrowest = width if narrowest is None else min(narrowest, width)
            squares += length / width
        return narrowest, squares


def measure(connections, drawing, kit):
    for connection in connections:
        for piece in connection["pieces"]:
            layer = piece["layer"]
            ohms, limit = kit[layer]
            try:
                if is_via(layer):
                    cuts = drawing.cuts(layer, piece["box"])
                    if cuts == 0:
                        raise WiringError(f"no {layer} cut in the box")
                    piece["cuts"] = cuts
                    piece["ohm"] = ohms / cuts
                    piece["limit_ma"] = limit * cuts
                else:
                    width, squares = drawing.run(layer, piece["box"], piece["dir"])
                    piece["width"] = width
                    piece["squares"] = squares
                    piece["ohm"] = ohms * squares
                    piece["limit_ma"] = limit * width
            except WiringError as error:
                box = " ".join(f"{value:g}" for value in piece["box"])
                raise WiringError(f"connection {connection['name']}, {layer} piece at {box}: {error}")
        connection["ohm"] = sum(piece["ohm"] for piece in connection["pieces"])


def read_pairs(path, columns):
    rows = []
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}")
    for number_, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != columns:
            raise WiringError(f"{path}:{number_}: unread line: {line}")
        rows.append(fields[:-1] + [number(fields[-1], f"{path}:{number_}")])
    if not rows:
        raise WiringError(f"{path} holds nothing")
    return rows


def main():
    parser = argparse.ArgumentParser(prog="wiring.py")
    parser.add_argument("table")
    parser.add_argument("gds")
    parser.add_argument("--currents")
    parser.add_argument("--resistors")
    parser.add_argument("--cell", default="vga_core")
    parser.add_argument("--lef")
    args = parser.parse_args()
    lef = args.lef
    if lef is None:
        if "PDK_ROOT" not in os.environ:
            raise WiringError("PDK_ROOT is not set, so the kit LEF cannot be found")
        lef = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "lef", "sg13g2_tech.lef")

    kit = kit_figures(lef)
    connections = read_table(args.table)
    measure(connections, Drawing(args.gds, args.cell), kit)

    currents = {}
    if args.currents:
        for name, amps in read_pairs(args.currents, 2):
            if name in currents:
                raise WiringError(f"{args.currents}: {name} given twice")
            currents[name] = abs(amps)
        names = [connection["name"] for connection in connections]
        for name in currents:
            if name not in names:
                raise WiringError(f"{args.currents}: {name} is no connection of {args.table}")
        for name in names:
            if name not in currents:
                raise WiringError(f"{args.currents}: no current for {name}")

    # kit figures, as read
    for layer in GDS_LAYERS:
        ohms, limit = kit[layer]
        if is_via(layer):
            print(f"kit {layer} {ohms:g} ohm a cut, {limit:g} mA a cut")
        else:
            print(f"kit {layer} {ohms:g} ohm/sq, {limit:g} mA/um")

    worst = None
    for connection in connections:
        cuts = {}
        widths = []
        for index, piece in enumerate(connection["pieces"], 1):
            line = f"piece {connection['name']} {index} {piece['layer']}"
            if "cuts" in piece:
                cuts[piece["layer"]] = cuts.get(piece["layer"], 0) + piece["cuts"]
                line += f" cuts={piece['cuts']}"
            else:
                widths.append(piece["width"])
                line += f" width_um={piece['width']:.4g} squares={piece['squares']:.4g}"
            line += f" ohm={piece['ohm']:.4g}"
            if currents:
                piece["ratio"] = currents[connection["name"]] * 1e3 / piece["limit_ma"]
                line += f" ratio={piece['ratio']:.4g}"
                if worst is None or piece["ratio"] > worst[0]:
                    worst = (piece["ratio"], connection["name"], index, piece["layer"])
            print(line)
        width = f"{min(widths):.4g}" if widths else "-"
        line = f"conn {connection['name']} class={connection['class']} ohm={connection['ohm']:.4g} width_um={width}"
        line += " cuts=" + (",".join(f"{layer}:{count}" for layer, count in cuts.items()) or "-")
        if currents:
            ratio = max(piece["ratio"] for piece in connection["pieces"])
            line += f" current_ma={currents[connection['name']] * 1e3:.4g} ratio={ratio:.4g}"
        line += " terminals=" + ",".join(connection["terminals"])
        print(line)

    via_pieces = [(piece["cuts"], connection["name"], index, piece["layer"])
                  for connection in connections
                  for index, piece in enumerate(connection["pieces"], 1) if "cuts" in piece]
    if via_pieces:
        fewest = min(via_pieces)
        print(f"fewest cuts: {fewest[1]} piece {fewest[2]} ({fewest[3]})")
        print(f"via_cuts_min = {fewest[0]}")

    if currents:
        print(f"worst current density: {worst[1]} piece {worst[2]} ({worst[3]})")
        print(f"em_ratio_max = {worst[0]:.4g}")
        feeds = [connection for connection in connections if connection["class"] == "feed"]
        if not feeds:
            raise WiringError(f"{args.table} holds no feed connection")
        drop = sum(connection["ohm"] * currents[connection["name"]] for connection in feeds)
        print(f"feed_drop_mv = {drop * 1e3:.4g}")

    if args.resistors:
        values = {}
        for kind, device, ohms in read_pairs(args.resistors, 3):
            if kind not in ("rl", "re") or device in values:
                raise WiringError(f"{args.resistors}: bad or repeated entry {kind} {device}")
            if ohms <= 0:
                raise WiringError(f"{args.resistors}: {device} has {ohms} ohm")
            values[device] = (kind, ohms)
        series = {device: 0.0 for device in values}
        for connection in connections:
            if connection["class"] not in ("rl_tap", "re_head"):
                continue
            device = connection["terminals"][0].rsplit(".", 1)[0]
            kind = "rl" if connection["class"] == "rl_tap" else "re"
            if device not in values or values[device][0] != kind:
                raise WiringError(f"{connection['name']}: {device} is no {kind} segment of {args.resistors}")
            series[device] += connection["ohm"]
        for kind, figure in (("rl", "rl_tap_pct"), ("re", "re_head_pct")):
            shares = []
            for device, (device_kind, ohms) in values.items():
                if device_kind != kind:
                    continue
                if series[device] == 0.0:
                    raise WiringError(f"segment {device} has no {'rl_tap' if kind == 'rl' else 're_head'} connection")
                share = 100.0 * series[device] / ohms
                print(f"segment {device} {ohms:.5g} ohm, wiring {series[device]:.4g} ohm, {share:.4g} %")
                shares.append((share, device))
            if not shares:
                raise WiringError(f"{args.resistors} holds no {kind} segment")
            print(f"{figure} = {max(shares)[0]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except WiringError as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        sys.exit(1)
