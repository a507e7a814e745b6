# Pin and obstruction check of built cells

import argparse
import glob
import json
import math
import os
import re
import sys

import klayout.db as db

KIT = "ihp-sg13g2"
RULE_DECK = os.path.join("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}
LABEL_LAYER = (8, 25)
MINIMUM_RULES = {"Metal1": "M1_a", "Via1": "V1_a", "Metal2": "Mn_a"}
PENDING_PREFIX = "plan:pins:"
SUPPLY_USES = ("POWER", "GROUND")


class PinCheckError(Exception):
    pass


# Lengths and areas in microns

def microns(value, dbu):
    return f"{round(value * dbu, 6):.6f}".rstrip("0").rstrip(".")


def square_microns(value, dbu):
    return f"{round(value * dbu * dbu, 9):.9f}".rstrip("0").rstrip(".")


def box_text(box, dbu):
    return " ".join(microns(value, dbu) for value in (box.left, box.bottom, box.right, box.top))


def to_grid(value, dbu, what):
    units = value / dbu
    whole = round(units)
    if abs(units - whole) > 1e-6:
        raise PinCheckError(f"{what} {value} um is off the {dbu} um grid of the GDS")
    return whole


# Read the rule table, the pending rows and the stick sources

def read_rules(path):
    try:
        with open(path, encoding="utf-8") as table:
            document = json.load(table)
    except OSError as error:
        raise PinCheckError(f"cannot read the rule table {path}: {error.strerror}")
    except ValueError as error:
        raise PinCheckError(f"rule table {path} is not valid JSON ({error})")
    rules = document.get("drc_rules") if isinstance(document, dict) else None
    if not isinstance(rules, dict):
        raise PinCheckError(f"rule table {path} has no drc_rules object")
    return rules


def rule(rules, name, path):
    value = rules.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise PinCheckError(f"rule table {path} gives no positive number for {name}")
    return value


def read_pending(path):
    try:
        with open(path, encoding="utf-8") as pending:
            lines = pending.read().splitlines()
    except OSError as error:
        raise PinCheckError(f"cannot read the pending list {path}: {error.strerror}")
    keys = set()
    for line in lines:
        words = line.split()
        if words and words[0].startswith(PENDING_PREFIX):
            keys.add(words[0][len(PENDING_PREFIX):])
    return keys


def stick_cells(folder):
    sources = sorted(glob.glob(os.path.join(folder, "*.stick")))
    if not sources:
        raise PinCheckError(f"no stick sources in {folder}")
    names = []
    for source in sources:
        with open(source, encoding="utf-8") as stick:
            found = re.search(r"^\s*cell\s+(\S+)\s*$", stick.read(), re.M)
        if not found:
            raise PinCheckError(f"{source} has no cell statement")
        names.append(found.group(1))
    return names


# Read the LEF of one cell

class Macro:
    def __init__(self, name):
        self.name = name
        self.pins = {}
        self.uses = {}
        self.obstruction = None


def statement(words):
    return len(words) >= 2 and words[-1] == ";"


def parse_rect(words, dbu, where):
    if len(words) != 6 or words[-1] != ";":
        raise PinCheckError(f"{where}: unparsed RECT")
    try:
        values = [float(word) for word in words[1:5]]
    except ValueError:
        raise PinCheckError(f"{where}: unparsed RECT")
    if not all(math.isfinite(value) for value in values):
        raise PinCheckError(f"{where}: unparsed RECT")
    x0, y0, x1, y1 = (to_grid(value, dbu, where + ": coordinate") for value in values)
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def read_lef(path, dbu):
    try:
        with open(path, encoding="utf-8") as lef:
            lines = lef.read().splitlines()
    except OSError as error:
        raise PinCheckError(f"cannot read LEF {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise PinCheckError(f"LEF {path} is not text")

    macros = {}
    state, block, macro, pin, layer, ended = "top", None, None, None, None, False
    for number, raw in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword = words[0]
        if ended:
            raise PinCheckError(f"{where}: text after END LIBRARY")

        # Library level
        if state == "top":
            if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE") and statement(words):
                continue
            if words == ["UNITS"]:
                state = "units"
            elif keyword == "SITE" and len(words) == 2:
                state, block = "site", words[1]
            elif keyword == "MACRO" and len(words) == 2:
                if words[1] in macros:
                    raise PinCheckError(f"{where}: MACRO {words[1]} is defined twice")
                macro = macros[words[1]] = Macro(words[1])
                state = "macro"
            elif words == ["END", "LIBRARY"]:
                ended = True
            else:
                raise PinCheckError(f"{where}: unparsed line: {raw.strip()}")
        elif state == "units":
            if words == ["END", "UNITS"]:
                state = "top"
            elif not (keyword == "DATABASE" and statement(words)):
                raise PinCheckError(f"{where}: unparsed line: {raw.strip()}")
        elif state == "site":
            if words == ["END", block]:
                state = "top"
            elif not (keyword in ("CLASS", "SYMMETRY", "SIZE") and statement(words)):
                raise PinCheckError(f"{where}: unparsed line: {raw.strip()}")

        # Macro level
        elif state == "macro":
            if keyword in ("CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE") and statement(words):
                continue
            if keyword == "PIN" and len(words) == 2:
                if words[1] in macro.pins:
                    raise PinCheckError(f"{where}: PIN {words[1]} of {macro.name} is defined twice")
                pin = words[1]
                macro.pins[pin] = {}
                state = "pin"
            elif words == ["OBS"]:
                if macro.obstruction is not None:
                    raise PinCheckError(f"{where}: {macro.name} has a second OBS")
                macro.obstruction = {}
                state, layer = "obs", None
            elif words == ["END", macro.name]:
                state = "top"
            else:
                raise PinCheckError(f"{where}: unparsed line: {raw.strip()}")
        elif state == "pin":
            if keyword in ("DIRECTION", "SHAPE") and statement(words):
                continue
            if keyword == "USE" and len(words) == 3 and words[2] == ";":
                macro.uses[pin] = words[1]
            elif keyword.startswith("ANTENNA") and statement(words):
                continue
            elif words == ["PORT"]:
                state, layer = "port", None
            elif words == ["END", pin]:
                state = "macro"
            else:
                raise PinCheckError(f"{where}: unparsed line: {raw.strip()}")

        # Geometry of a port or of the obstruction
        else:
            section = macro.pins[pin] if state == "port" else macro.obstruction
            if words == ["END"]:
                state = "pin" if state == "port" else "macro"
            elif keyword == "LAYER" and len(words) == 3 and words[2] == ";":
                layer = words[1]
                if layer not in LAYERS:
                    raise PinCheckError(f"{where}: layer {layer} is none of {', '.join(LAYERS)}")
                section.setdefault(layer, [])
            elif keyword == "RECT":
                if layer is None:
                    raise PinCheckError(f"{where}: RECT before any LAYER")
                section[layer].append(parse_rect(words, dbu, where))
            else:
                raise PinCheckError(f"{where}: unparsed line: {raw.strip()}")
    if not ended:
        raise PinCheckError(f"{path}: ends without END LIBRARY")
    return macros


# Read the GDS of one cell and trace its nets from the labels

class Traced:
    def __init__(self, path, name):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise PinCheckError(f"cannot read GDS {path}: {str(error).splitlines()[0]}")
        tops = [cell.name for cell in self.layout.top_cells()]
        if tops != [name]:
            raise PinCheckError(f"GDS {path} has the top cells {', '.join(tops) or 'none'}, not {name} alone")
        self.dbu = self.layout.dbu
        top = self.layout.cell(name)

        # Connect Metal1, Via1 and Metal2
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.regions = {}
        for layer, (number, datatype) in LAYERS.items():
            self.regions[layer] = self.netlist.make_layer(self.layout.layer(number, datatype), layer)
            self.netlist.connect(self.regions[layer])
        self.netlist.connect(self.regions["Metal1"], self.regions["Via1"])
        self.netlist.connect(self.regions["Via1"], self.regions["Metal2"])
        self.netlist.extract_netlist()
        circuit = self.netlist.netlist().circuit_by_name(name)
        self.nets = list(circuit.each_net()) if circuit else []

        # Find the net under each label
        self.labels = {}
        self.pin_nets = {}
        shapes = top.begin_shapes_rec(self.layout.layer(*LABEL_LAYER))
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                self.labels.setdefault(text.string, []).append((text.x, text.y))
                net = self.netlist.probe_net(self.regions["Metal1"], db.Point(text.x, text.y))
                if net is None:
                    raise PinCheckError(f"GDS {path}: label {text.string} at {microns(text.x, self.dbu)} "
                                        f"{microns(text.y, self.dbu)} lies on no Metal1")
                self.pin_nets.setdefault(text.string, {})[net.cluster_id] = net
            shapes.next()

        # Refuse a net that carries two pin names
        owner = {}
        for pin, nets in sorted(self.pin_nets.items()):
            for cluster in nets:
                if cluster in owner:
                    raise PinCheckError(f"GDS {path}: the labels {owner[cluster]} and {pin} lie on one net")
                owner[cluster] = pin
        self.owner = owner

        # Every shape must fall to some net
        for layer, region in self.regions.items():
            traced = db.Region()
            for net in self.nets:
                traced += self.netlist.shapes_of_net(net, region, True)
            drawn = db.Region(top.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
            if not (drawn ^ traced).is_empty():
                raise PinCheckError(f"GDS {path}: tracing left {layer} outside every net")

    def metal(self, nets, layer):
        region = db.Region()
        for net in nets:
            region += self.netlist.shapes_of_net(net, self.regions[layer], True)
        return region.merged()

    # Give a pin's PORT its whole net and OBS every net that no label names
    def owned(self):
        sections = {}
        for pin, nets in self.pin_nets.items():
            sections[pin] = {layer: self.metal(nets.values(), layer) for layer in LAYERS}
        others = [net for net in self.nets if net.cluster_id not in self.owner]
        sections["OBS"] = {layer: self.metal(others, layer) for layer in LAYERS}
        return sections

    # Metal1 of every other net, with the name that a report gives it
    def other_metal1(self, pin):
        result = []
        for net in self.nets:
            if self.owner.get(net.cluster_id) == pin:
                continue
            name = self.owner.get(net.cluster_id, "unlabelled metal")
            for polygon in self.metal([net], "Metal1").each():
                result.append((name, polygon))
        return result


# Distances between a pad and a polygon

def segment_box_distance(start, end, box):
    if db.Edge(start, end).clipped(box) is not None:
        return 0.0
    corners = [db.Point(box.left, box.bottom), db.Point(box.right, box.bottom),
               db.Point(box.right, box.top), db.Point(box.left, box.top)]
    return min([point_box_distance(point, box) for point in (start, end)] +
               [point_segment_distance(corner, start, end) for corner in corners])


def point_box_distance(point, box):
    dx = max(box.left - point.x, 0, point.x - box.right)
    dy = max(box.bottom - point.y, 0, point.y - box.top)
    return math.hypot(dx, dy)


def point_segment_distance(point, start, end):
    ex, ey = end.x - start.x, end.y - start.y
    length = ex * ex + ey * ey
    share = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - start.x) * ex + (point.y - start.y) * ey) / length))
    return math.hypot(point.x - (start.x + share * ex), point.y - (start.y + share * ey))


def polygon_distance(pad, polygon):
    if not (db.Region(pad) & db.Region(polygon)).is_empty():
        return 0.0
    return min(segment_box_distance(edge.p1, edge.p2, pad) for edge in polygon.each_edge())


# Judge one cell

class Check:
    def __init__(self, rules, rules_path, listed):
        self.rules = rules
        self.rules_path = rules_path
        self.listed = listed
        self.tried = set()
        self.unread = set()
        self.failures = []
        self.misses = 0
        self.pads = 0

    def fail(self, message):
        self.failures.append(message)
        print(f"pins: FAILED {message}", flush=True)

    def nm(self, name, dbu):
        return to_grid(rule(self.rules, name, self.rules_path), dbu, f"rule {name}")

    def cell(self, name, gds_path, lef_path):
        try:
            traced = Traced(gds_path, name)
            macros = read_lef(lef_path, traced.dbu)
            if name not in macros:
                raise PinCheckError(f"LEF {lef_path} defines no MACRO {name}")
            if len(macros) > 1:
                raise PinCheckError(f"LEF {lef_path} defines other macros besides {name}")
        except PinCheckError as error:
            self.unread.add(name)
            self.fail(f"{name}: {error}")
            return
        macro = macros[name]
        dbu = traced.dbu
        print(f"pins: {name}: {len(traced.nets)} nets, labels {' '.join(sorted(traced.labels))}, "
              f"LEF pins {' '.join(macro.pins)}", flush=True)

        # Match the LEF pins with the labels
        for pin in macro.pins:
            if pin not in traced.labels:
                self.fail(f"{name} {pin}: the LEF has the pin, but the GDS has no label of it")
        for pin in traced.labels:
            if pin not in macro.pins:
                self.fail(f"{name} {pin}: the GDS labels it, but the LEF has no such pin")
        self.covers(name, traced, macro, dbu)
        self.pads_of(name, traced, macro, dbu)

    def covers(self, name, traced, macro, dbu):
        owned = traced.owned()
        written = {pin: layers for pin, layers in macro.pins.items()}
        written["OBS"] = macro.obstruction or {}
        for section in sorted(set(owned) | set(written)):
            for layer in LAYERS:
                metal = owned.get(section, {}).get(layer, db.Region())
                rectangles = written.get(section, {}).get(layer, [])
                if metal.is_empty() and not rectangles:
                    continue
                what = f"{name} {section} {layer}"
                print(f"pins: {what}: {metal.count()} traced polygons, {len(rectangles)} rectangles", flush=True)
                cover = db.Region()
                for box in rectangles:
                    cover.insert(box)
                missing = metal - cover
                extra = cover - metal
                if not missing.is_empty():
                    self.fail(f"{what}: the rectangles leave {square_microns(missing.area(), dbu)} um2 of the "
                              f"net's metal uncovered, within {box_text(missing.bbox(), dbu)}")
                if not extra.is_empty():
                    self.fail(f"{what}: the rectangles cover {square_microns(extra.area(), dbu)} um2 that "
                              f"is not this section's metal, within {box_text(extra.bbox(), dbu)}")
                minimum = self.nm(MINIMUM_RULES[layer], dbu)
                for box in rectangles:
                    if box.width() < minimum or box.height() < minimum:
                        self.fail(f"{what}: rectangle {box_text(box, dbu)} is narrower than "
                                  f"{microns(minimum, dbu)} um ({MINIMUM_RULES[layer]})")

    def pads_of(self, name, traced, macro, dbu):
        pad_width = self.nm("V1_a", dbu) + 2 * self.nm("V1_c1", dbu)
        pad_height = self.nm("V1_a", dbu) + 2 * self.nm("V1_c", dbu)
        spacing = self.nm("M1_b", dbu)
        for pin in macro.pins:
            use = macro.uses.get(pin)
            if use is None:
                self.fail(f"{name} {pin}: the LEF gives the pin no USE")
                continue
            if use in SUPPLY_USES:
                continue
            key = f"{name}:{pin}"
            self.tried.add(key)
            if pin not in traced.labels:
                continue
            own = traced.metal(traced.pin_nets[pin].values(), "Metal1")
            others = traced.other_metal1(pin)
            results = []
            for x, y in traced.labels[pin]:
                pad = db.Box(x - pad_width // 2, y - pad_height // 2, x + pad_width // 2, y + pad_height // 2)
                self.pads += 1
                outside = (db.Region(pad) - own).area()
                nearest, nearest_name = math.inf, "no other Metal1"
                for other, polygon in others:
                    gap = polygon_distance(pad, polygon)
                    if gap < nearest or (gap == nearest and other < nearest_name):
                        nearest, nearest_name = gap, other
                line = f"{key}: pad {box_text(pad, dbu)} at label {microns(x, dbu)} {microns(y, dbu)}, "
                line += f"inside {pin}" if outside == 0 else f"{square_microns(outside, dbu)} um2 of it outside {pin}"
                if math.isfinite(nearest):
                    line += f", {microns(round(nearest), dbu)} um from {nearest_name}"
                else:
                    line += ", no other Metal1"
                results.append((outside == 0 and nearest >= spacing, nearest >= spacing, line))
            self.judge(key, results, spacing, dbu)

    def judge(self, key, results, spacing, dbu):
        for passed, spaced, line in results:
            if passed and key in self.listed:
                self.fail(f"{line}, which passes now; remove its row from signoff/pending")
            elif passed:
                print(f"pins: {line}", flush=True)
            elif key in self.listed:
                print(f"pins: listed miss {line}", flush=True)
                self.misses += 1
            else:
                self.fail(line + ("" if spaced else f", short of M1_b {microns(spacing, dbu)} um"))

    def finish(self):
        for key in sorted(self.listed):
            if key.count(":") != 1:
                self.fail(f"garbled pins row in signoff/pending: {PENDING_PREFIX}{key}")
            elif key not in self.tried and key.split(":")[0] not in self.unread:
                self.fail(f"signoff/pending lists {PENDING_PREFIX}{key}, which no cell has")
        print(f"pins: {len(self.tried)} signal pins, {self.pads} pads placed, {self.misses} listed misses, "
              f"{len(self.failures)} failures", flush=True)
        return 1 if self.failures else 0


def main(argv):
    parser = argparse.ArgumentParser(description="Check the pin and obstruction sections of built cells "
                                                 "against their GDS, and a Via1 pad at each signal pin's label.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check")
    parser.add_argument("--sticks", metavar="DIR", help="also check the cell of every stick source in DIR")
    parser.add_argument("--gds", default="build/gds", metavar="DIR", help="folder of CELL.gds (default: build/gds)")
    parser.add_argument("--lef", default="build/lef", metavar="DIR", help="folder of CELL.lef (default: build/lef)")
    parser.add_argument("--pending", default="signoff/pending", help="pending list (default: signoff/pending)")
    parser.add_argument("--rules", help="rule table (default: the kit's under $PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        # Read the inputs that every cell shares
        rules_path = args.rules
        if not rules_path:
            if not os.environ.get("PDK_ROOT"):
                raise PinCheckError("PDK_ROOT is not set, so the kit's rule table cannot be found")
            rules_path = os.path.join(os.environ["PDK_ROOT"], KIT, RULE_DECK)
        rules = read_rules(rules_path)
        listed = read_pending(args.pending)
        cells = list(args.cells) + (stick_cells(args.sticks) if args.sticks else [])
        if not cells:
            raise PinCheckError("no cell given")
        if len(set(cells)) != len(cells):
            raise PinCheckError("a cell is named twice")
        check = Check(rules, rules_path, listed)
        for name in ("M1_a", "M1_b", "V1_a", "V1_c", "V1_c1", "Mn_a"):
            rule(rules, name, rules_path)
        print(f"pins: {len(cells)} cells, rules from {rules_path}, {len(listed)} {PENDING_PREFIX} rows in "
              f"{args.pending}", flush=True)
    except PinCheckError as error:
        print(f"pins: FAILED {error}", flush=True)
        return 1

    for name in cells:
        check.cell(name, os.path.join(args.gds, name + ".gds"), os.path.join(args.lef, name + ".lef"))
    return check.finish()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
