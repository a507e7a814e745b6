# Pin check cases

import os
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "pin_check.py")
CASES = os.path.join(ROOT, "tests", "cases", "pins")
RULE_CASES = os.path.join(ROOT, "tests", "cases", "rules")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
CELL = "avd_pins_case"
NUMBERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}
LABEL = (8, 25)

# A single-height cell in nm. A has its own Via1 and Metal2, and the unlabelled net n1 holds a rectangle of exactly
# the minimum width on each layer. The pad of A stands exactly M1_b (0.18 um) from n1 and 0.25 um from B.
SHAPES = [
    ("VSS", "Metal1", (0, -210, 1920, 210)),
    ("VDD", "Metal1", (0, 3570, 1920, 3990)),
    ("A", "Metal1", (700, 1500, 1105, 1860)),
    ("A", "Metal1", (700, 1500, 920, 2600)),
    ("A", "Via1", (715, 2400, 905, 2590)),
    ("A", "Metal2", (665, 2350, 955, 3200)),
    ("B", "Metal1", (700, 1100, 1105, 1325)),
    ("n1", "Metal1", (1285, 1400, 1605, 2200)),
    ("n1", "Metal1", (1285, 2200, 1445, 2600)),
    ("n1", "Via1", (1300, 1950, 1490, 2140)),
    ("n1", "Metal2", (1250, 1900, 1540, 2800)),
    ("n1", "Metal2", (1340, 2800, 1540, 3300)),
]
LABELS = [("A", 960, 1680), ("B", 900, 1210), ("VDD", 960, 3780), ("VSS", 960, 0)]
PINS = [("A", "INPUT", "SIGNAL"), ("B", "INPUT", "SIGNAL"), ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]
PAD_A = "pad 0.815 1.575 1.105 1.785 at label 0.96 1.68"


# Write the cell

def microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def write_gds(path, shapes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for _, layer, box in shapes:
        cell.shapes(layout.layer(*NUMBERS[layer])).insert(db.Box(*box))
    for name, x, y in labels:
        cell.shapes(layout.layer(*LABEL)).insert(db.Text(name, db.Trans(x, y)))
    layout.write(path)


def write_lef(path, sections, pins):
    lines = ["VERSION 5.8 ;", "", "MACRO " + CELL, "  CLASS CORE ;", "  SIZE 1.92 BY 3.78 ;", "  SITE CoreSite ;"]

    def geometry(boxes, indent):
        for layer in NUMBERS:
            rectangles = [box for owner_layer, box in boxes if owner_layer == layer]
            if rectangles:
                lines.append(f"{indent}LAYER {layer} ;")
                lines.extend(f"{indent}  RECT {' '.join(microns(value) for value in box)} ;" for box in rectangles)

    for name, direction, use in pins:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        geometry(sections.get(name, []), "      ")
        lines += ["    END", f"  END {name}"]
    if sections.get("OBS"):
        lines.append("  OBS")
        geometry(sections["OBS"], "    ")
        lines.append("  END")
    lines += [f"END {CELL}", "", "END LIBRARY"]
    with open(path, "w", encoding="utf-8") as lef:
        lef.write("\n".join(lines) + "\n")


def owner_sections(shapes, owner=None):
    pins = {name for name, _, _ in PINS}
    sections = {}
    for net, layer, box in shapes:
        section = owner(net, layer, box) if owner else None
        section = section or (net if net in pins else "OBS")
        sections.setdefault(section, []).append((layer, box))
    return sections


# Variants of the cell

def moved(shapes, net, dx):
    return [(name, layer, (box[0] + dx, box[1], box[2] + dx, box[3]) if name == net else box)
            for name, layer, box in shapes]


def replaced(shapes, old, new):
    return [(name, layer, new if box == old else box) for name, layer, box in shapes]


def split_rectangle(sections, section, old, parts):
    boxes = [item for item in sections[section] if item[1] != old]
    return dict(sections, **{section: boxes + [("Metal1", part) for part in parts]})


NEAR_RIGHT = moved(SHAPES, "n1", -1)
NEAR_BELOW = replaced(moved(SHAPES, "n1", 70), (700, 1100, 1105, 1325), (700, 1100, 1105, 1396))
SPLIT_SUPPLY = SHAPES + [("VSS", "Metal1", (0, 3000, 1920, 3200))]
SPLIT_LABELS = LABELS + [("VSS", 960, 3100)]


def case(name, expect_pass, says, shapes=SHAPES, labels=LABELS, sections=None, lef=None, pending="",
         gds=None, options=(), environment=None, absent=()):
    return dict(name=name, expect_pass=expect_pass, says=says, shapes=shapes, labels=labels,
                sections=sections or owner_sections(shapes), lef=lef, pending=pending, gds=gds,
                options=list(options), environment=environment, absent=absent)


CASES_LIST = [
    # Ownership
    case("own_metal2_in_port", True, [f"{CELL}:A: {PAD_A}, inside A, 0.18 um from unlabelled metal",
                                      "2 signal pins, 2 pads placed, 0 listed misses, 0 failures"]),
    case("own_metal2_under_obs", False,
         [f"{CELL} A Metal2: the rectangles leave 0.2465 um2 of the net's metal uncovered",
          f"{CELL} A Via1: the rectangles leave 0.0361 um2",
          f"{CELL} OBS Metal2: the rectangles cover 0.2465 um2 that is not this section's metal"],
         sections=owner_sections(SHAPES, lambda net, layer, box: "OBS" if net == "A" and layer != "Metal1" else None)),
    case("other_metal2_in_port", False,
         [f"{CELL} A Metal2: the rectangles cover 0.361 um2 that is not this section's metal",
          f"{CELL} OBS Metal2: the rectangles leave 0.361 um2 of the net's metal uncovered"],
         sections=owner_sections(SHAPES, lambda net, layer, box: "A" if net == "n1" and layer == "Metal2" else None)),
    case("split_supply_in_port", True, ["0 failures"], shapes=SPLIT_SUPPLY, labels=SPLIT_LABELS),
    case("split_supply_under_obs", False,
         [f"{CELL} VSS Metal1: the rectangles leave 0.384 um2 of the net's metal uncovered, within 0 3 1.92 3.2"],
         shapes=SPLIT_SUPPLY, labels=SPLIT_LABELS,
         sections=owner_sections(SPLIT_SUPPLY, lambda net, layer, box: "OBS" if box[1] == 3000 else None)),

    # Minimum widths, one nm past each
    case("narrow_metal1", False, [f"{CELL} OBS Metal1: rectangle 1.285 1.4 1.444 2.2 is narrower than 0.16 um (M1_a)"],
         sections=split_rectangle(owner_sections(SHAPES), "OBS", (1285, 1400, 1605, 2200),
                                  [(1285, 1400, 1444, 2200), (1444, 1400, 1605, 2200)]),
         absent=["1.444 1.4 1.605 2.2 is narrower"]),
    case("narrow_via1", False, [f"{CELL} OBS Via1: rectangle 1.3 1.95 1.489 2.14 is narrower than 0.19 um (V1_a)"],
         shapes=replaced(SHAPES, (1300, 1950, 1490, 2140), (1300, 1950, 1489, 2140))),
    case("narrow_metal2", False, [f"{CELL} OBS Metal2: rectangle 1.341 2.8 1.54 3.3 is narrower than 0.2 um (Mn_a)"],
         shapes=replaced(SHAPES, (1340, 2800, 1540, 3300), (1341, 2800, 1540, 3300))),

    # Via1 pad at the label, one nm past each limit, and the nearest metal in both orders
    case("pad_outside_pin", False, [f"{CELL}:A: {PAD_A}, 0.00021 um2 of it outside A, 0.18 um from unlabelled metal"],
         shapes=replaced(SHAPES, (700, 1500, 1105, 1860), (700, 1500, 1104, 1860))),
    case("pad_nearest_right", False,
         [f"{CELL}:A: {PAD_A}, inside A, 0.179 um from unlabelled metal, short of M1_b 0.18 um"], shapes=NEAR_RIGHT),
    case("pad_nearest_below", False, [f"{CELL}:A: {PAD_A}, inside A, 0.179 um from B, short of M1_b 0.18 um"],
         shapes=NEAR_BELOW),

    # Rows of the pending list
    case("listed_miss", True, [f"listed miss {CELL}:A: {PAD_A}, inside A, 0.179 um from unlabelled metal",
                               "1 listed misses, 0 failures"],
         shapes=NEAR_RIGHT, pending=f"plan:pins:{CELL}:A  the pad comes 0.179 um from n1\n"),
    case("listed_passes", False, [f"{CELL}:A: {PAD_A}, inside A, 0.18 um from unlabelled metal, which passes now; "
                                  "remove its row from signoff/pending"],
         pending=f"plan:pins:{CELL}:A  listed before a repair\n"),
    case("listed_unknown", False, [f"signoff/pending lists plan:pins:{CELL}:Q, which no cell has"],
         pending=f"plan:pins:{CELL}:Q  no such pin\n"),
    case("garbled_row_short", False, [f"garbled pins row in signoff/pending: plan:pins:{CELL}"],
         pending=f"plan:pins:{CELL}  the pin is left out\n"),
    case("garbled_row_long", False, [f"garbled pins row in signoff/pending: plan:pins:{CELL}:A:B"],
         pending=f"plan:pins:{CELL}:A:B  two pins in one row\n"),
    case("missing_pending", False, ["cannot read the pending list"], pending=None),

    # Labels
    case("label_without_pin", False, [f"{CELL} C: the GDS labels it, but the LEF has no such pin"],
         labels=LABELS + [("C", 1400, 1800)]),
    case("pin_without_label", False, [f"{CELL} B: the LEF has the pin, but the GDS has no label of it"],
         labels=[label for label in LABELS if label[0] != "B"]),
    case("labels_shorted", False, ["the labels A and B lie on one net"], labels=LABELS + [("B", 800, 2000)]),
    case("label_off_metal", False, ["label B at 1.2 1 lies on no Metal1"],
         labels=[label for label in LABELS if label[0] != "B"] + [("B", 1200, 1000)]),

    # Missing and garbled inputs
    case("missing_gds", False, [f"cannot read GDS"], gds="absent"),
    case("garbled_gds", False, [f"cannot read GDS"], gds="text"),
    case("missing_lef", False, [f"cannot read LEF"], lef="absent"),
    case("lef_rect_three_numbers", False, [f"{CELL}.lef:18: unparsed RECT"], lef="rect_three_numbers.lef"),
    case("lef_truncated", False, ["ends without END LIBRARY"], lef="truncated.lef"),
    case("lef_misspelled_keyword", False, ["unparsed line: DIRECTON INPUT ;"], lef="misspelled_keyword.lef"),
    case("rules_missing", False, ["cannot read the rule table"], options=["--rules", os.path.join(CASES, "absent.json")]),
    case("rules_garbled", False, ["is not valid JSON"], options=["--rules", os.path.join(RULE_CASES, "not_json.json")]),
    case("rules_string", False, ["gives no positive number for M1_b"],
         options=["--rules", os.path.join(RULE_CASES, "string_value.json")]),
    case("no_pdk_root", False, ["PDK_ROOT is not set"], environment={"PDK_ROOT": None}),
]


def run(spec, folder):
    gds_folder, lef_folder = os.path.join(folder, "gds"), os.path.join(folder, "lef")
    os.makedirs(gds_folder)
    os.makedirs(lef_folder)

    # Lay out the inputs of the case
    gds = os.path.join(gds_folder, CELL + ".gds")
    if spec["gds"] is None:
        write_gds(gds, spec["shapes"], spec["labels"])
    elif spec["gds"] == "text":
        with open(gds, "w", encoding="utf-8") as text:
            text.write("not a GDS file\n")
    lef = os.path.join(lef_folder, CELL + ".lef")
    if spec["lef"] is None:
        write_lef(lef, spec["sections"], PINS)
    elif spec["lef"] != "absent":
        with open(os.path.join(CASES, spec["lef"]), encoding="utf-8") as source, open(lef, "w", encoding="utf-8") as copy:
            copy.write(source.read())
    pending = os.path.join(folder, "pending")
    if spec["pending"] is not None:
        with open(pending, "w", encoding="utf-8") as rows:
            rows.write("# Pending rows of the case\n" + spec["pending"])

    # Run the check
    environment = dict(os.environ)
    for key, value in (spec["environment"] or {}).items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = value
    command = [PYTHON, SCRIPT, "--gds", gds_folder, "--lef", lef_folder, "--pending", pending] + spec["options"] + [CELL]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout + result.stderr


def main():
    passed = failed = 0
    for spec in CASES_LIST:
        with tempfile.TemporaryDirectory(prefix="avdyn_pins_") as folder:
            status, output = run(spec, folder)
        problems = []
        if "Traceback" in output:
            problems.append("the check crashed")
        if spec["expect_pass"] != (status == 0):
            problems.append(f"exit status {status}")
        problems += [f"no line says '{text}'" for text in spec["says"] if text not in output]
        problems += [f"a line says '{text}'" for text in spec["absent"] if text in output]
        if problems:
            failed += 1
            print(f"pins cases: {spec['name']} ... FAILED: {'; '.join(problems)}")
            print("\n".join("    " + line for line in output.splitlines()))
        else:
            passed += 1
            print(f"pins cases: {spec['name']} ... ok")
    print(f"pins cases: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
