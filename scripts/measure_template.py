# Cell template measurement

import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
SITE = "CoreSite"
DOUBLE_SITE = "AvdynDoubleSite"
EDGE_LAYERS = ("Activ", "GatPoly", "Metal1", "pSD", "NWell")
OVERHANG_LAYERS = ("NWell", "pSD")
INTERIOR_LAYERS = ("NWell", "pSD")
SIDES = ("left", "right")
RAILS = ("VSS", "VDD")
GDS_HEADER = b"\x00\x06\x00\x02"
PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class MeasureError(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit files cannot be found")
    return os.path.join(root, KIT, *parts)


# Read inputs

def read_lef(lef_path):
    try:
        with open(lef_path, encoding="utf-8", errors="replace") as lef:
            return lef.read()
    except OSError as error:
        raise MeasureError(f"cannot read LEF file {lef_path}: {error.strerror}")


def read_site(lef_path):
    text = read_lef(lef_path)
    block = re.search(rf"^\s*SITE\s+{SITE}\s*$(.*?)^\s*END\s+{SITE}\b", text, re.M | re.S)
    if not block:
        raise MeasureError(f"LEF file {lef_path} defines no SITE {SITE}")
    size = re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block.group(1))
    if not size:
        raise MeasureError(f"SITE {SITE} in {lef_path} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def read_tracks(lef_path):
    text = read_lef(lef_path)
    pitches = {}
    for layer in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        body = layer.group(2)
        if not re.search(r"\bTYPE\s+ROUTING\s*;", body):
            continue
        direction = re.search(r"\bDIRECTION\s+(HORIZONTAL|VERTICAL)\s*;", body)
        pitch = re.search(r"\bPITCH\s+([0-9.]+)\s*;", body)
        if not direction or not pitch:
            raise MeasureError(f"routing layer {layer.group(1)} in {lef_path} has no DIRECTION or PITCH")
        pitches.setdefault(direction.group(1).lower(), (layer.group(1), float(pitch.group(1))))
    if set(pitches) != {"horizontal", "vertical"}:
        raise MeasureError(f"LEF file {lef_path} lacks a horizontal or a vertical routing layer")
    return pitches


def read_layer_names(lyp_path):
    try:
        root = ElementTree.parse(lyp_path).getroot()
    except OSError as error:
        raise MeasureError(f"cannot read layer properties {lyp_path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise MeasureError(f"layer properties {lyp_path} are not valid XML: {error}")
    names = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\S*)?\s*", source or "")
        if name and match:
            names[(int(match.group(1)), int(match.group(2)))] = name.strip()
    wanted = [layer + ".drawing" for layer in EDGE_LAYERS + ("Cont",)] + ["prBoundary.boundary"]
    missing = [name for name in wanted if name not in names.values()]
    if missing:
        raise MeasureError(f"layer properties {lyp_path} lack {', '.join(missing)}")
    return names


def read_gds(gds_path):
    try:
        with open(gds_path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise MeasureError(f"cannot read GDS file {gds_path}: {error.strerror}")
    if header != GDS_HEADER:
        raise MeasureError(f"{gds_path} is not a GDS stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read GDS file {gds_path}: {error}")
    return layout


# Interval helpers

def merge_intervals(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(interval) for interval in merged]


def y_projection(region):
    spans = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            spans.append((box.bottom, box.top))
    return merge_intervals(spans)


def edge_profile(region, x, extent):
    # Clip to a strip 2 dbu wide, so a shape that only touches the line from either side still counts
    strip = db.Region(db.Box(x - 1, extent.bottom - 1, x + 1, extent.top + 1))
    return tuple(y_projection(region & strip))


def full_width_bands(region, width):
    if region.is_empty():
        return []
    extent = region.bbox()
    holes = db.Region(db.Box(0, extent.bottom - 1, width, extent.top + 1)) - region
    bands = []
    low = extent.bottom - 1
    for hole_low, hole_high in y_projection(holes) + [(extent.top + 1, extent.top + 1)]:
        if hole_low > low:
            bands.append((low, hole_low))
        low = max(low, hole_high)
    return bands


def covered_share(region, box):
    inside = (region & db.Region(box)).area()
    if inside == 0:
        return "none"
    return "all" if inside == box.area() else "part"


def majority(values):
    # A tie goes to the value seen first, which follows cell name order
    counts = Counter(values)
    best = max(counts.values())
    return next(value for value in values if counts[value] == best)


def most_common_smallest(values):
    counts = Counter(values)
    best = max(counts.values())
    return min(value for value in counts if counts[value] == best)


class Template:
    def __init__(self, layout, layer_names, site):
        self.layout = layout
        self.dbu = layout.dbu
        self.site_width = self.to_dbu(site[0])
        self.site_height = self.to_dbu(site[1])
        self.site = site
        self.notes = []
        self.drawn = {}
        self.boundary = None
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            key = (info.layer, info.datatype)
            name = layer_names.get(key, f"{info.layer}/{info.datatype}")
            if name.endswith(".drawing") and not name.startswith("prBoundary."):
                self.drawn[name[:-len(".drawing")]] = index
            elif key not in layer_names:
                self.drawn[name] = index
            if name == "prBoundary.boundary":
                self.boundary = index
        self.cells = []

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def um(self, value):
        return round(value * self.dbu, 3) + 0.0

    def text(self, value, doubled=False):
        return f"{round(value * self.dbu / (2 if doubled else 1), 3):g}"

    def ums(self, intervals):
        return [[self.um(low), self.um(high)] for low, high in intervals]

    def note(self, text):
        self.notes.append(text)
        print(f"note: {text}")

    def fail(self, text):
        raise MeasureError(text)

    # Select cells

    def collect(self, gds_path):
        other_height = []
        no_boundary = []
        top_cells = sorted(self.layout.each_top_cell(), key=lambda index: self.layout.cell(index).name)
        for index in top_cells:
            cell = self.layout.cell(index)
            frame = cell.bbox_per_layer(self.boundary) if self.boundary is not None else db.Box()
            if frame.empty():
                no_boundary.append(cell.name)
                continue
            if frame.height() != self.site_height:
                other_height.append(cell.name)
                continue
            if frame.width() % self.site_width:
                self.fail(f"cell {cell.name} is {self.text(frame.width())} um wide, "
                          f"not a whole number of {self.site[0]:g} um sites")
            shift = db.Trans(-frame.left, -frame.bottom)
            regions = {name: db.Region() for name in EDGE_LAYERS + ("Cont",)}
            for name, layer in self.drawn.items():
                regions[name] = db.Region(cell.begin_shapes_rec(layer)).transformed(shift).merged()
            self.cells.append((cell.name, frame.width(), regions))
        print(f"read {len(top_cells)} top cells from {gds_path}")
        if no_boundary:
            self.note(f"{self.cells_text(len(no_boundary))} without prBoundary skipped: {', '.join(no_boundary)}")
        if other_height:
            self.note(f"{self.cells_text(len(other_height))} not {self.site[1]:g} um high skipped: "
                      f"{', '.join(other_height)}")
        if not self.cells:
            self.fail(f"no top cell of {gds_path} has a prBoundary {self.site[1]:g} um high")
        print(f"measuring {self.cells_text(len(self.cells))} {self.site[1]:g} um high")

    # Measure edge profiles

    def measure_edges(self):
        extent = db.Box()
        for _, _, regions in self.cells:
            for region in regions.values():
                extent += region.bbox()
        profiles = {}
        for name, width, regions in self.cells:
            for layer, region in regions.items():
                for side, x in zip(SIDES, (0, width)):
                    profiles[(name, layer, side)] = edge_profile(region, x, extent)
        layers = sorted({layer for _, layer, _ in profiles})
        agreed = {layer: majority([profile for key, profile in profiles.items() if key[1] == layer])
                  for layer in layers}

        # Report the first disagreement in cell order
        for name, _, _ in self.cells:
            for layer in layers:
                for side in SIDES:
                    profile = profiles.get((name, layer, side), ())
                    if profile != agreed[layer]:
                        self.fail(f"cell {name}, layer {layer}, {side} edge: profile {self.ums(profile)} "
                                  f"differs from {self.ums(agreed[layer])}, which the other cells share")
        self.edge = {layer: profile for layer, profile in agreed.items() if profile}
        print(f"edge profiles agree in {len(self.cells)} cells on both sides for "
              f"{', '.join(self.edge)}")

    # Measure overhang past the sides

    def measure_overhang(self):
        self.overhang = {}
        for layer in self.edge:
            sides = []
            for name, width, regions in self.cells:
                extent = regions[layer].bbox()
                sides.append((name, "left", max(0, -extent.left)))
                sides.append((name, "right", max(0, extent.right - width)))
            usual = most_common_smallest([value for _, _, value in sides])
            if layer in OVERHANG_LAYERS:
                self.overhang[layer] = usual
            others = [(name, side, value) for name, side, value in sides if value != usual]
            if others:
                values = sorted({value for _, _, value in others})
                spread = (f"{self.text(values[0])} um" if len(values) == 1
                          else f"{self.text(values[0])} to {self.text(values[-1])} um")
                where = ", ".join(f"{name} {side}" for name, side, _ in others)
                self.note(f"{layer} runs {self.text(usual)} um past {len(sides) - len(others)} of "
                          f"{len(sides)} cell sides and {spread} past {len(others)} ({where})")
        print("overhang " + ", ".join(f"{layer} {self.text(value)} um" for layer, value in self.overhang.items()))

    # Find the rails

    def measure_rails(self):
        found = {rail: [] for rail in RAILS}
        for name, width, regions in self.cells:
            for rail, y in zip(RAILS, (0, self.site_height)):
                bands = [band for band in full_width_bands(regions["Metal1"], width) if band[0] <= y <= band[1]]
                if not bands:
                    edge = "bottom" if rail == "VSS" else "top"
                    self.fail(f"cell {name}: Metal1 does not run the full width along the {edge} edge "
                              f"({rail} rail)")
                found[rail].append((name, bands[0]))
        self.rails = {}
        for rail in RAILS:
            self.rails[rail] = self.agree(f"{rail} rail", found[rail])
        print("rails " + ", ".join(f"{rail} {self.ums([band])[0]}" for rail, band in self.rails.items()))

    def agree(self, what, values, show=None):
        show = show or self.span
        agreed = majority([value for _, value in values])
        for name, value in values:
            if value != agreed:
                self.fail(f"cell {name}: {what} {show(value)} differs from {show(agreed)}, "
                          f"which the other cells share")
        return agreed

    def span(self, interval):
        return str(self.ums([interval])[0])

    def doubled_um(self, value):
        return round(value * self.dbu / 2, 3) + 0.0

    @staticmethod
    def cells_text(count):
        return f"{count} cell" if count == 1 else f"{count} cells"

    # Measure the tie strips

    def measure_ties(self):
        self.ties = {}
        for rail in RAILS:
            strips = []
            sizes = []
            rows = []
            pitches = []
            implants = []
            centres = []
            for name, width, regions in self.cells:
                # Find the full-width Activ strip under the rail
                rail_low, rail_high = self.rails[rail]
                bands = [band for band in full_width_bands(regions["Activ"], width)
                         if band[0] < rail_high and band[1] > rail_low]
                if len(bands) != 1:
                    self.fail(f"cell {name}: {len(bands)} full-width Activ strips under the {rail} rail, "
                              f"expected one")
                low, high = bands[0]
                strips.append((name, bands[0]))

                # Check its well and implant
                strip = db.Box(0, low, width, high)
                well = covered_share(regions["NWell"], strip)
                wanted_well = "all" if rail == "VDD" else "none"
                if well != wanted_well:
                    place = "inside" if rail == "VDD" else "outside"
                    self.fail(f"cell {name}: the {rail} tie strip must lie {place} NWell")
                implant = covered_share(regions["pSD"], strip)
                if implant == "part":
                    self.fail(f"cell {name}: pSD covers only part of the {rail} tie strip")
                implants.append((name, "pSD" if implant == "all" else ""))

                # Collect the contacts inside the strip
                band = db.Region(db.Box(-width, low, 2 * width, high))
                contacts = []
                for polygon in regions["Cont"].inside(band).each():
                    box = polygon.bbox()
                    if not polygon.is_box() or box.width() != box.height():
                        self.fail(f"cell {name}: the Cont at x = {self.text(box.left)} um in the {rail} "
                                  f"tie strip is not a square")
                    contacts.append(box)
                    sizes.append((name, box.width()))
                    rows.append((name, (box.bottom, box.top)))
                if not contacts:
                    self.fail(f"cell {name}: the {rail} tie strip has no Cont")
                contacts.sort(key=lambda box: (box.left, box.bottom))
                # Keep centres doubled so that odd contact widths stay exact in dbu
                doubled = [box.left + box.right for box in contacts]
                centres.append((name, width, doubled))
                gaps = [second - first for first, second in zip(doubled, doubled[1:])]
                if gaps:
                    pitches.append((name, min(gaps)))

            # Require one strip, contact and grid for every cell
            if not pitches:
                self.fail(f"no cell holds more than one Cont in its {rail} tie strip, so the pitch is unknown")
            low, high = self.agree(f"{rail} tie Activ strip", strips)
            size = self.agree(f"{rail} tie Cont size", sizes, show=lambda value: f"{self.um(value)} um")
            row = self.agree(f"{rail} tie Cont row", rows)
            pitch = self.agree(f"{rail} tie Cont pitch", pitches,
                               show=lambda value: f"{self.doubled_um(value)} um")
            implant = self.agree(f"{rail} tie implant", implants, show=lambda value: repr(value or "none"))
            phase = self.agree(f"{rail} tie Cont grid offset", [(name, doubled[0] % pitch) for name, _, doubled in centres],
                               show=lambda value: f"{self.doubled_um(value)} um")
            self.check_grid(rail, centres, pitch, phase, size)
            self.ties[rail] = {"activ": self.ums([(low, high)])[0],
                               "cont": self.ums([row])[0],
                               "cont_size": self.um(size),
                               "cont_first_x": self.doubled_um(phase),
                               "pitch": self.doubled_um(pitch),
                               "implant": implant}
            print(f"{rail} tie strip {self.ties[rail]}")

    def check_grid(self, rail, centres, pitch, phase, size):
        sparse = []
        late = []
        for name, width, doubled in centres:
            for centre in doubled:
                if (centre - phase) % pitch:
                    self.fail(f"cell {name}: the {rail} tie Cont at x = {self.text(centre, doubled=True)} um "
                              f"is off the {self.text(pitch, doubled=True)} um grid")
            places = [place for place in range(phase, 2 * width, pitch)
                      if place - size >= 0 and place + size <= 2 * width]
            if len(doubled) < len(places):
                sparse.append(f"{name} ({len(places) - len(doubled)})")
            if places and doubled[0] != places[0]:
                late.append((name, doubled[0]))
        if sparse:
            self.note(f"the {rail} tie strip leaves grid places without Cont in {self.cells_text(len(sparse))}: "
                      f"{', '.join(sparse)}")
        for name, first in late:
            self.note(f"the first {rail} tie Cont of {name} is at x = {self.text(first, doubled=True)} um")

    # Note interior spread

    def measure_interior(self):
        for layer in INTERIOR_LAYERS:
            if layer not in self.edge:
                continue
            for low, high in self.edge[layer]:
                below = []
                above = []
                for name, width, regions in self.cells:
                    touching = db.Region()
                    for x in (0, width):
                        touching += db.Region(db.Box(x - 1, low, x + 1, high))
                    extent = regions[layer].interacting(touching).bbox()
                    if extent.bottom < low:
                        below.append((extent.bottom, name))
                    if extent.top > high:
                        above.append((extent.top, name))
                span = f"{self.text(low)} to {self.text(high)} um"
                if below:
                    lowest = min(value for value, _ in below)
                    where = next(name for value, name in below if value == lowest)
                    self.note(f"{layer} of the edge band {span} reaches below {self.text(low)} um inside "
                              f"{self.cells_text(len(below))}, lowest {self.text(lowest)} um in {where}: "
                              f"{', '.join(name for _, name in below)}")
                if above:
                    highest = max(value for value, _ in above)
                    where = next(name for value, name in above if value == highest)
                    self.note(f"{layer} of the edge band {span} reaches above {self.text(high)} um inside "
                              f"{self.cells_text(len(above))}, highest {self.text(highest)} um in {where}: "
                              f"{', '.join(name for _, name in above)}")

    # Write the template

    def write(self, out_path, library, tracks):
        site = {"name": SITE, "width": self.um(self.site_width), "height": self.um(self.site_height)}
        edge = {layer: self.ums(profile) for layer, profile in self.edge.items()}
        overhang = {layer: self.um(value) for layer, value in self.overhang.items()}
        rails = {rail: self.ums([band])[0] for rail, band in self.rails.items()}
        generated = (f"scripts/measure_template.py from the {library} GDS of {KIT}; "
                     f"regenerate, do not edit")
        lines = [
            "{" + f'"generated_by": {json.dumps(generated)},',
            f' "kit": {json.dumps(KIT)},',
            f' "library": {json.dumps(library)},',
            f' "cells_measured": {len(self.cells)},',
            f' "site": {json.dumps(site)},',
            f' "tracks": {json.dumps(tracks)},',
            f' "edge": {json.dumps(edge)},',
            f' "overhang": {json.dumps(overhang)},',
            f' "rails": {json.dumps(rails)},',
            f' "ties": {{"VSS": {json.dumps(self.ties["VSS"])},',
            f'          "VDD": {json.dumps(self.ties["VDD"])}}},',
        ]
        if self.notes:
            notes = [json.dumps(note) for note in self.notes]
            lines.append(' "notes": [' + notes[0] + ("," if len(notes) > 1 else "]}"))
            for index, note in enumerate(notes[1:], start=2):
                lines.append("           " + note + ("," if index < len(notes) else "]}"))
        else:
            lines.append(' "notes": []}')
        write_lines(out_path, lines)


def write_lines(out_path, lines):
    text = "\n".join(lines) + "\n"
    json.loads(text)
    folder = os.path.dirname(out_path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(out_path, "w", encoding="utf-8") as out:
        out.write(text)
    print(f"wrote {out_path}")


# Derive the double-height template

def um(value):
    return round(value, 3) + 0.0


def project_path(path):
    relative = os.path.relpath(os.path.abspath(path), PROJECT)
    if relative == os.pardir or relative.startswith(os.pardir + os.sep):
        return path
    return relative.replace(os.sep, "/")


def mirror(interval, axis):
    low, high = interval
    return [um(2 * axis - high), um(2 * axis - low)]


def with_mirror(intervals, axis):
    bands = [tuple(interval) for interval in intervals] + [tuple(mirror(interval, axis)) for interval in intervals]
    return [list(band) for band in merge_intervals(bands)]


class SingleHeight:
    def __init__(self, path):
        self.path = path
        try:
            with open(path, encoding="utf-8") as stream:
                text = stream.read()
        except OSError as error:
            raise MeasureError(f"cannot read template {path}: {error.strerror}")
        except UnicodeDecodeError:
            raise MeasureError(f"template {path} is not UTF-8 text")
        try:
            self.data = json.loads(text)
        except ValueError as error:
            raise MeasureError(f"template {path} is not valid JSON ({error})")
        if not isinstance(self.data, dict):
            raise MeasureError(f"template {path} is not a JSON object")

    def fail(self, key, problem):
        raise MeasureError(f"template {self.path}: key '{key}' {problem}")

    def value(self, key):
        value = self.data
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise MeasureError(f"template {self.path} has no key '{key}'")
            value = value[part]
        return value

    def text(self, key):
        value = self.value(key)
        if not isinstance(value, str):
            self.fail(key, "is not a string")
        return value

    def table(self, key):
        value = self.value(key)
        if not isinstance(value, dict):
            self.fail(key, "is not an object")
        return value

    def number(self, key, value=None):
        value = self.value(key) if value is None else value
        # Refuse true and false too, which Python counts as integers
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(key, "is not a number")
        return um(value)

    def interval(self, key, value=None):
        value = self.value(key) if value is None else value
        if not isinstance(value, list) or len(value) != 2:
            self.fail(key, "is not a [lo, hi] pair")
        low, high = (self.number(key, bound) for bound in value)
        if low >= high:
            self.fail(key, f"has lo >= hi ({value})")
        return [low, high]

    def intervals(self, key, value=None):
        value = self.value(key) if value is None else value
        if not isinstance(value, list):
            self.fail(key, "is not a list of [lo, hi] pairs")
        return [self.interval(key, interval) for interval in value]

    def tie(self, rail):
        key = f"ties.{rail}"
        return {"activ": self.interval(key + ".activ"),
                "cont": self.interval(key + ".cont"),
                "cont_size": self.number(key + ".cont_size"),
                "cont_first_x": self.number(key + ".cont_first_x"),
                "pitch": self.number(key + ".pitch"),
                "implant": self.text(key + ".implant")}


def mirrored_ties(single, rail, axis):
    tie = single.tie(rail)
    image = dict(tie, activ=mirror(tie["activ"], axis), cont=mirror(tie["cont"], axis))
    if image == tie:
        print(f"{rail} tie strip is its own mirror, kept once")
        return [tie]

    # Refuse a strip that overlaps its mirror, because the two Cont rows would collide
    if image["activ"][0] < tie["activ"][1] and tie["activ"][0] < image["activ"][1]:
        raise MeasureError(f"template {single.path}: the {rail} tie strip {tie['activ']} overlaps its mirror "
                           f"{image['activ']} about y = {axis:g} um without matching it")
    return sorted([tie, image], key=lambda strip: (strip["activ"], strip["cont"]))


def write_double(source_path, out_path):
    single = SingleHeight(source_path)

    # Check the header
    kit = single.text("kit")
    if kit != KIT:
        single.fail("kit", f"names kit '{kit}', not {KIT}")
    library = single.text("library")
    width = single.number("site.width")
    axis = single.number("site.height")
    if width <= 0 or axis <= 0:
        single.fail("site", "has no positive width and height")
    print(f"read the {width:g} x {axis:g} um template from {source_path}, mirroring it about y = {axis:g} um")

    # Mirror bands, rails and ties
    edge = {}
    for layer, intervals in single.table("edge").items():
        edge[layer] = with_mirror(single.intervals(f"edge.{layer}", intervals), axis)
    rails = {rail: with_mirror([single.interval(f"rails.{rail}")], axis) for rail in RAILS}
    ties = {rail: mirrored_ties(single, rail, axis) for rail in RAILS}
    print("rails " + ", ".join(f"{rail} {bands}" for rail, bands in rails.items()))

    # Copy the rest
    site = {"name": DOUBLE_SITE, "width": width, "height": um(2 * axis)}
    tracks = {direction: single.number(f"tracks.{direction}") for direction in ("vertical", "horizontal")}
    overhang = {layer: single.number(f"overhang.{layer}", value) for layer, value in single.table("overhang").items()}

    generated = (f"scripts/measure_template.py from {project_path(source_path)}, the lower half as measured "
                 f"and the upper half mirrored about the VDD rail; regenerate, do not edit")
    write_lines(out_path, [
        "{" + f'"generated_by": {json.dumps(generated)},',
        f' "kit": {json.dumps(kit)},',
        f' "library": {json.dumps(library)},',
        f' "site": {json.dumps(site)},',
        f' "tracks": {json.dumps(tracks)},',
        f' "edge": {json.dumps(edge)},',
        f' "overhang": {json.dumps(overhang)},',
        f' "rails": {json.dumps(rails)},',
        f' "ties": {{"VSS": {json.dumps(ties["VSS"])},',
        f'          "VDD": {json.dumps(ties["VDD"])}}}',
        "}",
    ])


def main(argv):
    parser = argparse.ArgumentParser(description="Measure the abutment template of the kit's standard cells.")
    parser.add_argument("--gds", help="cell library GDS (default: the kit's sg13g2_stdcell GDS)")
    parser.add_argument("--lef", help="LEF that defines CoreSite (default: the kit's sg13g2_stdcell LEF)")
    parser.add_argument("--lyp", help="KLayout layer properties (default: the kit's sg13g2.lyp)")
    parser.add_argument("--tech-lef", help="technology LEF with the routing pitches (default: the kit's sg13g2_tech.lef)")
    parser.add_argument("--double-from", metavar="TEMPLATE",
                        help="derive the double-height template from this single-height one; reads no GDS")
    parser.add_argument("--out", help="output JSON (default: tech/sg13g2_template.json, "
                                      "or tech/sg13g2_template_dh.json with --double-from)")
    args = parser.parse_args(argv)
    if args.double_from and (args.gds or args.lef or args.lyp or args.tech_lef):
        parser.error("--double-from reads no GDS, LEF or layer properties")

    # Mirror the single-height template
    if args.double_from:
        try:
            write_double(args.double_from, args.out or os.path.join(PROJECT, "tech", "sg13g2_template_dh.json"))
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        gds = args.gds or kit_file("libs.ref", LIBRARY, "gds", LIBRARY + ".gds")
        lef = args.lef or kit_file("libs.ref", LIBRARY, "lef", LIBRARY + ".lef")
        lyp = args.lyp or kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")
        tech_lef = args.tech_lef or kit_file("libs.ref", LIBRARY, "lef", "sg13g2_tech.lef")

        # Read the site, layer names and cells
        site = read_site(lef)
        print(f"site {SITE} {site[0]} x {site[1]} um from {lef}")
        # Take the track pitches from the lowest routing layer of each direction
        pitches = read_tracks(tech_lef)
        tracks = {"vertical": pitches["vertical"][1], "horizontal": pitches["horizontal"][1]}
        print(f"tracks: vertical every {tracks['vertical']} um ({pitches['vertical'][0]}), "
              f"horizontal every {tracks['horizontal']} um ({pitches['horizontal'][0]})")
        names = read_layer_names(lyp)
        layout = read_gds(gds)
        template = Template(layout, names, site)
        template.collect(gds)

        # Measure abutment geometry
        template.measure_edges()
        template.measure_overhang()
        template.measure_rails()
        template.measure_ties()
        template.measure_interior()

        # Write the result
        library = os.path.splitext(os.path.basename(gds))[0]
        template.write(args.out or os.path.join(PROJECT, "tech", "sg13g2_template.json"), library, tracks)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
