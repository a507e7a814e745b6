# Template measurement tests

import json
import os
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "measure_template.py")
CASES = os.path.join(ROOT, "tests", "cases", "template")
COMMITTED = os.path.join(ROOT, "tech", "sg13g2_template.json")
COMMITTED_DOUBLE = os.path.join(ROOT, "tech", "sg13g2_template_dh.json")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, NWELL, BOUNDARY = (
    (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (31, 0), (189, 4))
SITE_WIDTH = 0.48
HEIGHT = 3.78

# Describe a synthetic template unlike the kit's numbers
PLAIN = {
    "nwell": (1.80, 4.10), "nwell_over": (0.20, 0.20),
    "psd_low": (-0.20, 0.20), "psd_high": (1.81, 3.55), "psd_over": (0.10, 0.10),
    "activ_vss": (-0.14, 0.14), "activ_vdd": (3.64, 3.92),
    "rail_vss": (-0.21, 0.21), "rail_vdd": (3.57, 3.99),
    "cont_vss": (-0.08, 0.08), "cont_vdd": (3.70, 3.86), "cont_size": 0.16, "cont_first": 0.24,
    "nwell_right_bottom": None, "nwell_interior_bottom": None, "psd_interior_top": None,
    "rail_gap": False, "cont_shift": 0.0, "cont_step": 1, "metal2": None,
    "height": HEIGHT, "width_extra": 0.0,
}

EXPECTED = {
    "kit": "ihp-sg13g2",
    "site": {"name": "CoreSite", "width": 0.48, "height": 3.78},
    "tracks": {"vertical": 0.48, "horizontal": 0.42},
    "edge": {"Activ": [[-0.14, 0.14], [3.64, 3.92]], "Metal1": [[-0.21, 0.21], [3.57, 3.99]],
             "NWell": [[1.8, 4.1]], "pSD": [[-0.2, 0.2], [1.81, 3.55]]},
    "overhang": {"NWell": 0.2, "pSD": 0.1},
    "rails": {"VSS": [-0.21, 0.21], "VDD": [3.57, 3.99]},
    "ties": {"VSS": {"activ": [-0.14, 0.14], "cont": [-0.08, 0.08], "cont_size": 0.16, "cont_first_x": 0.24,
                     "pitch": 0.48, "implant": "pSD"},
             "VDD": {"activ": [3.64, 3.92], "cont": [3.7, 3.86], "cont_size": 0.16, "cont_first_x": 0.24,
                     "pitch": 0.48, "implant": ""}},
}

# Synthetic template mirrored about y = 3.78 um, with every value written out
DOUBLE_EXPECTED = {
    "kit": "ihp-sg13g2",
    "library": "sg13g2_stdcell",
    "site": {"name": "AvdynDoubleSite", "width": 0.48, "height": 7.56},
    "tracks": {"vertical": 0.48, "horizontal": 0.42},
    "edge": {"Activ": [[-0.14, 0.14], [3.64, 3.92], [7.42, 7.7]], "GatPoly": [],
             "Metal1": [[-0.21, 0.21], [3.57, 3.99], [7.35, 7.77]], "NWell": [[1.8, 5.76]],
             "pSD": [[-0.2, 0.2], [1.81, 3.55], [4.01, 5.75], [7.36, 7.76]]},
    "overhang": {"NWell": 0.2, "pSD": 0.1},
    "rails": {"VSS": [[-0.21, 0.21], [7.35, 7.77]], "VDD": [[3.57, 3.99]]},
    "ties": {"VSS": [{"activ": [-0.14, 0.14], "cont": [-0.08, 0.08], "cont_size": 0.16, "cont_first_x": 0.24,
                      "pitch": 0.48, "implant": "pSD"},
                     {"activ": [7.42, 7.7], "cont": [7.48, 7.64], "cont_size": 0.16, "cont_first_x": 0.24,
                      "pitch": 0.48, "implant": "pSD"}],
             "VDD": [{"activ": [3.64, 3.92], "cont": [3.7, 3.86], "cont_size": 0.16, "cont_first_x": 0.24,
                      "pitch": 0.48, "implant": ""}]},
}
DOUBLE_KEYS = ["generated_by", "kit", "library", "site", "tracks", "edge", "overhang", "rails", "ties"]


# Build synthetic libraries

def add_box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def add_cell(layout, name, sites, **changes):
    spec = dict(PLAIN, **changes)
    cell = layout.create_cell(name)
    width = sites * SITE_WIDTH + spec["width_extra"]
    add_box(cell, layout, BOUNDARY, 0, 0, width, spec["height"])

    # Draw wells and implants
    left_over, right_over = spec["nwell_over"]
    bottom, top = spec["nwell"]
    right_bottom = spec["nwell_right_bottom"]
    if right_bottom is None:
        add_box(cell, layout, NWELL, -left_over, bottom, width + right_over, top)
    else:
        add_box(cell, layout, NWELL, -left_over, bottom, width - SITE_WIDTH, top)
        add_box(cell, layout, NWELL, width - SITE_WIDTH, right_bottom, width + right_over, top)
    if spec["nwell_interior_bottom"] is not None:
        add_box(cell, layout, NWELL, 0.3, spec["nwell_interior_bottom"], width - 0.3, bottom)
    psd_left, psd_right = spec["psd_over"]
    for low, high in (spec["psd_low"], spec["psd_high"]):
        add_box(cell, layout, PSD, -psd_left, low, width + psd_right, high)
    if spec["psd_interior_top"] is not None:
        add_box(cell, layout, PSD, 0.3, spec["psd_low"][0], width - 0.3, spec["psd_interior_top"])

    # Draw tie strips and their contacts
    for rail in ("vss", "vdd"):
        if spec[f"activ_{rail}"] is None:
            continue
        low, high = spec[f"activ_{rail}"]
        add_box(cell, layout, ACTIV, 0, low, width, high)
        low, high = spec[f"cont_{rail}"]
        half = spec["cont_size"] / 2
        step = spec["cont_step"]
        for site in range(0, sites if step else 0, step or 1):
            centre = spec["cont_first"] + site * SITE_WIDTH + (spec["cont_shift"] if site == sites - 1 else 0)
            add_box(cell, layout, CONT, centre - half, low, centre + half, high)

    # Draw rails
    low, high = spec["rail_vss"]
    if spec["rail_gap"]:
        add_box(cell, layout, METAL1, 0, low, 0.5, high)
        add_box(cell, layout, METAL1, 0.501, low, width, high)
    else:
        add_box(cell, layout, METAL1, 0, low, width, high)
    low, high = spec["rail_vdd"]
    add_box(cell, layout, METAL1, 0, low, width, high)

    if spec["metal2"] is not None:
        add_box(cell, layout, METAL2, -0.1, spec["metal2"][0], width + 0.1, spec["metal2"][1])

    # Draw an inner device
    add_box(cell, layout, ACTIV, 0.2, 0.5, width - 0.2, 1.2)
    add_box(cell, layout, ACTIV, 0.2, 2.3, width - 0.2, 3.3)
    add_box(cell, layout, GATPOLY, 0.5, 0.4, 0.63, 3.4)
    add_box(cell, layout, METAL1, 0.25, 0.21, 0.41, 1.1)
    return cell


def write_library(folder, name, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name, sites, changes in cells:
        add_cell(layout, cell_name, sites, **changes)
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def agreeing_cells():
    return [("cell_a", 2, {}), ("cell_b", 3, {}), ("cell_c", 4, {})]


# Run the script

def run(folder, *arguments, environment=None):
    out = os.path.join(folder, "template.json")
    if os.path.exists(out):
        os.remove(out)
    command = [PYTHON, SCRIPT, *arguments, "--out", out]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment, timeout=120)
    template = None
    if result.returncode == 0:
        with open(out, encoding="utf-8") as stream:
            template = json.load(stream)
    return result, template, out


def expect_pass(result):
    if result.returncode != 0:
        return f"exit {result.returncode}: {result.stderr.strip()}"
    return None


def expect_fail(result, *words):
    if result.returncode == 0:
        return "exit 0, expected a failure"
    if result.returncode != 1:
        return f"exit {result.returncode}, expected 1: {result.stderr.strip()}"
    missing = [word for word in words if word not in result.stderr]
    if missing:
        return f"message lacks {missing}: {result.stderr.strip()}"
    return None


def compare(template, expected):
    for key, value in expected.items():
        if template.get(key) != value:
            return f"{key} is {template.get(key)}, expected {value}"
    return None


# Define the cases

def case_agree(folder):
    gds = write_library(folder, "agree", agreeing_cells())
    result, template, out = run(folder, "--gds", gds)
    problem = expect_pass(result)
    if problem:
        return problem
    problem = compare(template, dict(EXPECTED, cells_measured=3, library="agree", notes=[]))
    if problem:
        return problem
    with open(out, encoding="utf-8") as stream:
        first = stream.readline()
    if not first.startswith('{"generated_by": "scripts/measure_template.py from the agree GDS of ihp-sg13g2'):
        return f"first line is {first.strip()}"
    if list(template) != ["generated_by", "kit", "library", "cells_measured", "site", "tracks", "edge", "overhang",
                          "rails", "ties", "notes"]:
        return f"keys are {list(template)}"
    return None


def case_deterministic(folder):
    gds = write_library(folder, "again", agreeing_cells())
    texts = []
    for _ in range(2):
        result, template, out = run(folder, "--gds", gds)
        problem = expect_pass(result)
        if problem:
            return problem
        with open(out, encoding="utf-8") as stream:
            texts.append(stream.read())
    return None if texts[0] == texts[1] else "two runs wrote different files"


def nwell_right_case(bad_name, shift):
    def case(folder):
        cells = [(name, sites, dict(nwell_right_bottom=1.80 + shift) if name == bad_name else {})
                 for name, sites, _ in agreeing_cells()]
        gds = write_library(folder, "right", cells)
        result, _, _ = run(folder, "--gds", gds)
        wrong = f"[[{round(1.80 + shift, 3):g}, 4.1]]"
        return expect_fail(result, f"cell {bad_name}", "NWell", "right edge", wrong, "[[1.8, 4.1]]")
    return case


def case_interior_nwell(folder):
    cells = [("cell_a", 2, {}), ("cell_b", 3, dict(nwell_interior_bottom=1.60)), ("cell_c", 4, {})]
    gds = write_library(folder, "interior", cells)
    result, template, _ = run(folder, "--gds", gds)
    problem = expect_pass(result) or compare(template, dict(EXPECTED, cells_measured=3))
    if problem:
        return problem
    notes = [note for note in template["notes"] if note.startswith("NWell") and "below 1.8 um" in note]
    if len(notes) != 1 or "lowest 1.6 um in cell_b" not in notes[0]:
        return f"notes are {template['notes']}"
    return None


def lowest_nwell_case(first, second):
    def case(folder):
        cells = [("cell_a", 2, dict(nwell_interior_bottom=first)), ("cell_b", 3, dict(nwell_interior_bottom=second)),
                 ("cell_c", 4, {})]
        gds = write_library(folder, "lowest", cells)
        result, template, _ = run(folder, "--gds", gds)
        problem = expect_pass(result)
        if problem:
            return problem
        where = "cell_a" if first < second else "cell_b"
        wanted = f"2 cells, lowest {min(first, second):g} um in {where}"
        if not any(wanted in note for note in template["notes"]):
            return f"no note with '{wanted}': {template['notes']}"
        return None
    return case


def overhang_case(overhangs, expected_value):
    def case(folder):
        cells = [(f"cell_{index}", 2, dict(nwell_over=pair)) for index, pair in enumerate(overhangs)]
        gds = write_library(folder, "overhang", cells)
        result, template, _ = run(folder, "--gds", gds)
        problem = expect_pass(result)
        if problem:
            return problem
        if template["overhang"]["NWell"] != expected_value:
            return f"NWell overhang {template['overhang']['NWell']}, expected {expected_value}"
        if not any(note.startswith(f"NWell runs {expected_value:g} um past") for note in template["notes"]):
            return f"no spread note: {template['notes']}"
        return None
    return case


def case_missing_gds(folder):
    path = os.path.join(folder, "absent.gds")
    result, _, _ = run(folder, "--gds", path)
    return expect_fail(result, path)


def case_garbled_gds(folder):
    path = os.path.join(CASES, "measure_garbled.txt")
    result, _, _ = run(folder, "--gds", path)
    return expect_fail(result, path, "not a GDS stream")


def case_truncated_gds(folder):
    gds = write_library(folder, "truncated", agreeing_cells())
    with open(gds, "rb") as stream:
        data = stream.read()
    with open(gds, "wb") as stream:
        stream.write(data[:len(data) // 2])
    result, _, _ = run(folder, "--gds", gds)
    return expect_fail(result, gds)


def case_no_single_height(folder):
    cells = [("cell_a", 2, dict(height=7.56)), ("cell_b", 3, dict(height=3.779))]
    gds = write_library(folder, "tall", cells)
    result, _, _ = run(folder, "--gds", gds)
    return expect_fail(result, gds, "3.78 um high")


def case_rail_gap(folder):
    cells = [("cell_a", 2, {}), ("cell_b", 3, dict(rail_gap=True)), ("cell_c", 4, {})]
    gds = write_library(folder, "rail", cells)
    result, _, _ = run(folder, "--gds", gds)
    return expect_fail(result, "cell cell_b", "full width", "VSS")


def case_width_off_site(folder):
    cells = [("cell_a", 2, {}), ("cell_b", 3, dict(width_extra=0.001))]
    gds = write_library(folder, "width", cells)
    result, _, _ = run(folder, "--gds", gds)
    return expect_fail(result, "cell cell_b", "1.441 um wide")


def case_contact_off_grid(folder):
    cells = [("cell_a", 2, {}), ("cell_b", 3, dict(cont_shift=0.001)), ("cell_c", 4, {})]
    gds = write_library(folder, "grid", cells)
    result, _, _ = run(folder, "--gds", gds)
    return expect_fail(result, "cell cell_b", "Cont")


def all_cells_case(changes, *words):
    def case(folder):
        cells = [(name, sites, changes) for name, sites, _ in agreeing_cells()]
        gds = write_library(folder, "every", cells)
        result, _, _ = run(folder, "--gds", gds)
        return expect_fail(result, *words)
    return case


def case_pitch_differs(folder):
    cells = [("cell_a", 2, {}), ("cell_b", 4, dict(cont_step=2)), ("cell_c", 4, {})]
    gds = write_library(folder, "pitch", cells)
    result, _, _ = run(folder, "--gds", gds)
    return expect_fail(result, "cell cell_b", "pitch 0.96 um differs from 0.48 um")


def case_metal2_edge(folder):
    cells = [(name, sites, dict(metal2=(1.0, 1.2))) for name, sites, _ in agreeing_cells()]
    gds = write_library(folder, "metal2", cells)
    result, template, _ = run(folder, "--gds", gds)
    problem = expect_pass(result)
    if problem:
        return problem
    edge = dict(EXPECTED["edge"], Metal2=[[1.0, 1.2]])
    return compare(template, {"edge": edge, "overhang": EXPECTED["overhang"]})


def case_interior_psd(folder):
    cells = [("cell_a", 2, {}), ("cell_b", 3, dict(psd_interior_top=0.5)), ("cell_c", 4, {})]
    gds = write_library(folder, "psd", cells)
    result, template, _ = run(folder, "--gds", gds)
    problem = expect_pass(result)
    if problem:
        return problem
    wanted = "pSD of the edge band -0.2 to 0.2 um reaches above 0.2 um inside 1 cell, highest 0.5 um in cell_b"
    if not any(note.startswith(wanted) for note in template["notes"]):
        return f"notes are {template['notes']}"
    return None


def case_lef_without_site(folder):
    gds = write_library(folder, "site", agreeing_cells())
    lef = os.path.join(CASES, "measure_nosite.lef")
    result, _, _ = run(folder, "--gds", gds, "--lef", lef)
    return expect_fail(result, lef, "CoreSite")


def case_tech_lef_without_vertical(folder):
    gds = write_library(folder, "tracks", agreeing_cells())
    lef = os.path.join(CASES, "measure_novertical.lef")
    result, _, _ = run(folder, "--gds", gds, "--tech-lef", lef)
    return expect_fail(result, lef, "vertical routing layer")


def case_tech_lef_without_pitch(folder):
    gds = write_library(folder, "pitch", agreeing_cells())
    lef = os.path.join(CASES, "measure_nopitch.lef")
    result, _, _ = run(folder, "--gds", gds, "--tech-lef", lef)
    return expect_fail(result, lef, "Metal2", "no DIRECTION or PITCH")


def case_wrong_kit_root(folder):
    nokit = os.path.join(folder, "nokit")
    os.makedirs(nokit)
    environment = dict(os.environ, PDK_ROOT=nokit)
    result, _, _ = run(folder, environment=environment)
    return expect_fail(result, nokit)


def case_kit(folder):
    if not os.environ.get("PDK_ROOT"):
        return "PDK_ROOT is not set"
    result, template, _ = run(folder)
    problem = expect_pass(result)
    if problem:
        return problem
    try:
        with open(COMMITTED, encoding="utf-8") as stream:
            committed_text = stream.read()
        committed = json.loads(committed_text)
    except (OSError, ValueError) as error:
        return f"cannot read {COMMITTED}: {error}"
    if not committed_text.startswith('{"generated_by": '):
        return "the committed template does not name its generator on its first line"
    fresh = dict(template, notes=sorted(template["notes"]))
    if dict(committed, notes=sorted(committed.get("notes", []))) != fresh:
        changed = [key for key in fresh if committed.get(key) != fresh[key]]
        return f"committed template differs from a fresh run in {changed}"

    # Check the rails, wells and implants that abutment relies on
    anchors = {"cells_measured": 84, "rails": {"VSS": [-0.22, 0.22], "VDD": [3.56, 4.0]},
               "overhang": {"NWell": 0.24, "pSD": 0.07}}
    problem = compare(template, anchors)
    if problem:
        return problem
    if template["edge"]["NWell"] != [[1.75, 4.17]] or template["edge"]["pSD"] != [[-0.18, 0.18], [1.76, 3.6]]:
        return f"edge is {template['edge']}"
    return None


# Derive double-height templates

def case_path(name):
    return os.path.join(CASES, name)


def derive(folder, source):
    result, template, out = run(folder, "--double-from", source)
    text = None
    if template is not None:
        with open(out, encoding="utf-8") as stream:
            text = stream.read()
    return result, template, text


def case_double_committed(folder):
    result, template, text = derive(folder, COMMITTED)
    problem = expect_pass(result)
    if problem:
        return problem
    try:
        with open(COMMITTED_DOUBLE, encoding="utf-8") as stream:
            committed = stream.read()
    except OSError as error:
        return f"cannot read {COMMITTED_DOUBLE}: {error.strerror}"
    if text != committed:
        return f"{COMMITTED_DOUBLE} differs from the file derived from {COMMITTED}"

    # Check the rails, wells and ties that double-height abutment relies on
    anchors = {
        "site": {"name": "AvdynDoubleSite", "width": 0.48, "height": 7.56},
        "rails": {"VSS": [[-0.22, 0.22], [7.34, 7.78]], "VDD": [[3.56, 4.0]]},
        "overhang": {"NWell": 0.24, "pSD": 0.07},
    }
    problem = compare(template, anchors)
    if problem:
        return problem
    edge = {"Activ": [[-0.15, 0.15], [3.63, 3.93], [7.41, 7.71]], "Metal1": [[-0.22, 0.22], [3.56, 4.0], [7.34, 7.78]],
            "NWell": [[1.75, 5.81]], "pSD": [[-0.18, 0.18], [1.76, 3.6], [3.96, 5.8], [7.38, 7.74]]}
    if template["edge"] != edge:
        return f"edge is {template['edge']}"
    strips = {rail: [(tie["activ"], tie["cont"]) for tie in ties] for rail, ties in template["ties"].items()}
    wanted = {"VSS": [([-0.15, 0.15], [-0.08, 0.08]), ([7.41, 7.71], [7.48, 7.64])],
              "VDD": [([3.63, 3.93], [3.7, 3.86])]}
    return None if strips == wanted else f"tie strips are {strips}"


def case_double_base(folder):
    source = case_path("double_base.json")
    result, template, text = derive(folder, source)
    problem = expect_pass(result) or compare(template, DOUBLE_EXPECTED)
    if problem:
        return problem
    if list(template) != DOUBLE_KEYS:
        return f"keys are {list(template)}"
    lines = text.splitlines()
    starts = ['{"generated_by": ', ' "kit": ', ' "library": ', ' "site": ', ' "tracks": ', ' "edge": ',
              ' "overhang": ', ' "rails": ', ' "ties": {"VSS": ', '          "VDD": ', "}"]
    if len(lines) != len(starts) or any(not line.startswith(start) for line, start in zip(lines, starts)):
        return f"layout is not one line a key: {lines}"
    wanted = ("scripts/measure_template.py from tests/cases/template/double_base.json, the lower half as measured "
              "and the upper half mirrored about the VDD rail; regenerate, do not edit")
    if template["generated_by"] != wanted:
        return f"generated_by is {template['generated_by']}"
    return None


def double_changed_case(name, changes):
    def case(folder):
        result, template, _ = derive(folder, case_path(name))
        problem = expect_pass(result)
        if problem:
            return problem
        expected = json.loads(json.dumps(DOUBLE_EXPECTED))
        for key, value in changes.items():
            expected[key].update(value)
        for key in DOUBLE_KEYS[1:]:
            if template[key] != expected[key]:
                return f"{key} is {template[key]}, the mirror gives {expected[key]}"
        return None
    return case


def double_fail_case(name, *words):
    def case(folder):
        source = case_path(name)
        result, _, _ = derive(folder, source)
        return expect_fail(result, source, *words)
    return case


def case_double_missing(folder):
    source = os.path.join(folder, "absent.json")
    result, _, _ = derive(folder, source)
    return expect_fail(result, source, "cannot read")


def case_double_with_gds(folder):
    result, _, _ = run(folder, "--double-from", case_path("double_base.json"), "--gds", "x.gds")
    if result.returncode == 0 or "reads no GDS" not in result.stderr:
        return f"exit {result.returncode}: {result.stderr.strip()}"
    return None


CASES_RUN = [
    ("three agreeing cells give the synthetic template", case_agree),
    ("two runs write identical files", case_deterministic),
    ("right-edge NWell 0.01 um higher in the first cell fails", nwell_right_case("cell_a", 0.01)),
    ("right-edge NWell 0.01 um higher in the last cell fails", nwell_right_case("cell_c", 0.01)),
    ("right-edge NWell 0.001 um lower fails", nwell_right_case("cell_b", -0.001)),
    ("interior NWell starting lower passes with a note", case_interior_nwell),
    ("lowest interior NWell, lower cell first", lowest_nwell_case(1.60, 1.65)),
    ("lowest interior NWell, lower cell second", lowest_nwell_case(1.65, 1.60)),
    ("usual overhang, wider sides first", overhang_case([(0.3, 0.3), (0.2, 0.2), (0.2, 0.2)], 0.2)),
    ("usual overhang, wider sides last", overhang_case([(0.2, 0.2), (0.2, 0.2), (0.3, 0.3)], 0.2)),
    ("overhang tie picks the smaller, larger first", overhang_case([(0.3, 0.3), (0.2, 0.2)], 0.2)),
    ("overhang tie picks the smaller, smaller first", overhang_case([(0.2, 0.2), (0.3, 0.3)], 0.2)),
    ("missing GDS fails", case_missing_gds),
    ("garbled GDS fails", case_garbled_gds),
    ("truncated GDS fails", case_truncated_gds),
    ("library without 3.78 um cells fails", case_no_single_height),
    ("VSS rail with a gap fails", case_rail_gap),
    ("cell 1 nm wider than its sites fails", case_width_off_site),
    ("tie contact off the grid fails", case_contact_off_grid),
    ("tie contacts at twice the pitch in one cell fails", case_pitch_differs),
    ("tie strip without contacts fails", all_cells_case(dict(cont_step=0), "cell cell_a", "has no Cont")),
    ("oblong tie contacts fail", all_cells_case(dict(cont_vss=(-0.08, 0.081)), "cell cell_a", "not a square")),
    ("no Activ strip under VDD fails", all_cells_case(dict(activ_vdd=None), "cell cell_a", "0 full-width Activ")),
    ("pSD over part of the VSS strip fails", all_cells_case(dict(psd_low=(-0.2, 0.1)), "cell cell_a", "only part")),
    ("VDD strip reaching out of NWell fails", all_cells_case(dict(nwell=(1.8, 3.91)), "cell cell_a", "inside NWell")),
    ("Metal2 crossing both edges is profiled", case_metal2_edge),
    ("interior pSD reaching higher passes with a note", case_interior_psd),
    ("LEF without CoreSite fails", case_lef_without_site),
    ("tech LEF without a vertical routing layer fails", case_tech_lef_without_vertical),
    ("routing layer without a pitch fails", case_tech_lef_without_pitch),
    ("PDK_ROOT without the kit fails", case_wrong_kit_root),
    ("kit GDS matches the committed template", case_kit),
    ("committed template derives the committed double-height file", case_double_committed),
    ("synthetic template mirrors to the values written out", case_double_base),
    ("VDD rail 0.01 um higher moves both mirrored halves",
     double_changed_case("double_vdd_up.json", {
         "edge": {"Metal1": [[-0.21, 0.21], [3.56, 4.0], [7.35, 7.77]]},
         "rails": {"VDD": [[3.56, 4.0]]}})),
    ("NWell band 0.1 um lower moves the merged band",
     double_changed_case("double_nwell_low.json", {"edge": {"NWell": [[1.7, 5.86]]}})),
    ("mirrored bands that overlap or touch merge, 1 nm apart stay apart",
     double_changed_case("double_overlap.json", {"edge": {
         "GatPoly": [[3.0, 3.779], [3.781, 4.56]], "Metal2": [[3.3, 4.26]], "pSD": [[-0.2, 0.2], [1.81, 5.75], [7.36, 7.76]]}})),
    ("garbled single-height template fails", double_fail_case("double_garbled.json", "not valid JSON")),
    ("missing single-height template fails", case_double_missing),
    ("single-height template without a VDD rail fails", double_fail_case("double_no_vdd.json", "rails.VDD")),
    ("edge band given top first fails", double_fail_case("double_lo_hi.json", "edge.NWell", "lo >= hi")),
    ("rail given top first fails", double_fail_case("reader_lo_hi.json", "rails.VDD", "lo >= hi")),
    ("rail with no height fails", double_fail_case("double_flat_rail.json", "rails.VSS", "lo >= hi")),
    ("template of another kit fails", double_fail_case("reader_nokit.json", "nokit")),
    ("VDD tie strip overlapping its mirror fails", double_fail_case("double_tie_off.json", "VDD tie strip", "overlaps")),
    ("double-height mode refuses a GDS", case_double_with_gds),
]


def main():
    passed = failed = 0
    with tempfile.TemporaryDirectory(prefix="measure_template_") as scratch:
        for index, (title, case) in enumerate(CASES_RUN):
            folder = os.path.join(scratch, f"case{index}")
            os.makedirs(folder)
            try:
                problem = case(folder)
            except Exception as error:
                problem = f"{type(error).__name__}: {error}"
            if problem:
                failed += 1
                print(f"FAIL {title}: {problem}")
            else:
                passed += 1
                print(f"pass {title}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
