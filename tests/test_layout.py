import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
TEMPLATE_NOTE = ROOT / "doc" / "template.md"

# sky130 GDS layers (layer, datatype)
LICON = (66, 44)
MCON = (67, 44)
TAP = (65, 44)
DIFF = (65, 20)
POLY = (66, 20)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)

CUT_UM = 0.17

# A make started from `make test` must not join the outer make's jobs or print its directory
MAKE_ENV = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


class LayoutError(Exception):
    pass


# CONTACT COUNT
def layer_polygons(gds):
    if not Path(gds).is_file():
        raise LayoutError(f"{gds}: no GDS (run make cells)")
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as error:
        raise LayoutError(f"{gds}: unreadable GDS ({error})") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{gds}: {len(tops)} top cells, expected one")

    polygons = {}
    for polygon in tops[0].get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return polygons


def centre(polygon):
    (x1, y1), (x2, y2) = polygon.bounding_box()
    return ((x1 + x2) / 2, (y1 + y2) / 2)


def covered(point, polygons, layer):
    return any(gdstk.inside([point], [polygon])[0] for polygon in polygons.get(layer, []))


def count_contacts(gds):
    """Counts licon1 cuts by what they land on (psc, nsc, pdc, ndc, pc) and mcon cuts; refuses a cut it cannot place."""
    polygons = layer_polygons(gds)
    counts = Counter()
    for layer in (LICON, MCON):
        for cut in polygons.get(layer, []):
            (x1, y1), (x2, y2) = cut.bounding_box()
            if len(cut.points) != 4 or abs(x2 - x1 - CUT_UM) > 1e-4 or abs(y2 - y1 - CUT_UM) > 1e-4:
                raise LayoutError(f"{gds}: cut on {layer} at ({x1:.3f}, {y1:.3f}) is not a {CUT_UM} um square")
            if layer == MCON:
                counts["mcon"] += 1
                continue

            point = centre(cut)
            n_implant = covered(point, polygons, NSDM)
            p_implant = covered(point, polygons, PSDM)
            if covered(point, polygons, POLY):
                kind = "pc"
            elif covered(point, polygons, TAP) and n_implant != p_implant:
                kind = "nsc" if n_implant else "psc"
            elif covered(point, polygons, DIFF) and n_implant != p_implant:
                kind = "ndc" if n_implant else "pdc"
            else:
                raise LayoutError(f"{gds}: licon at ({point[0]:.3f}, {point[1]:.3f}) lands on no tap, diffusion or poly")
            counts[kind] += 1
    return counts


def stated_tap_contacts(note=TEMPLATE_NOTE):
    """The contact counts of axt_tap_1 from the template note's contact table."""
    lines = Path(note).read_text().splitlines()
    header = "| contact | lands on | count |"
    if header not in lines:
        raise LayoutError(f"{note}: no axt_tap_1 contact table ({header})")
    counts = {}
    for line in lines[lines.index(header) + 2:]:
        if not line.startswith("|"):
            break
        row = [cell.strip() for cell in line.strip("|").split("|")]
        if len(row) != 3 or not re.fullmatch(r"\d+", row[2]) or row[0] in counts:
            raise LayoutError(f"{note}: unreadable contact row {line!r}")
        counts[row[0]] = int(row[2])
    if not counts:
        raise LayoutError(f"{note}: empty axt_tap_1 contact table")
    return counts


def contact_mismatches(counted, stated):
    return [f"{kind}: {counted.get(kind, 0)} drawn, {stated.get(kind, 0)} stated"
            for kind in sorted(set(counted) | set(stated)) if counted.get(kind, 0) != stated.get(kind, 0)]


# BUILDS IN A COPY
def tree_parts(cell):
    return ("Makefile", "axtern", "signoff/axtern.toml", "tech/levels.toml", "scripts/magic_cell.tcl",
            "cells/template.tcl", "cells/rows.tcl", f"cells/{cell}")


def apply_fault(tree, name):
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / f"{name}.patch")], cwd=tree, check=True, timeout=60)


def make_layout(tree, cell):
    return subprocess.run(["make", f"build/gds/{cell}.gds", f"PYTHON3={sys.executable}"], cwd=tree,
                          capture_output=True, text=True, timeout=300, env=MAKE_ENV)


# TAP CONTACTS
def test_tap_contact_table():
    assert stated_tap_contacts() == {"psc": 1, "nsc": 2, "mcon": 2}


def test_built_tap_has_the_stated_contacts():
    counted = count_contacts(ROOT / "build" / "gds" / "axt_tap_1.gds")
    assert contact_mismatches(counted, stated_tap_contacts()) == []


def test_tap_one_ntap_contact_short_is_caught(project_copy):
    tree = project_copy(tree_parts("axt_tap_1"))
    apply_fault(tree, "tap_ntap_contact_removed")
    result = make_layout(tree, "axt_tap_1")
    assert result.returncode == 0, result.stdout + result.stderr

    counted = count_contacts(tree / "build" / "gds" / "axt_tap_1.gds")
    assert contact_mismatches(counted, stated_tap_contacts()) == ["nsc: 1 drawn, 2 stated"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="absent.gds: no GDS"):
        count_contacts(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a GDS stream\n" * 4)
    with pytest.raises(LayoutError, match="garbled.gds: unreadable GDS"):
        count_contacts(gds)


def write_gds(path, shapes):
    library = gdstk.Library()
    cell = library.new_cell("axt_probe")
    for (layer, datatype), corner, size in shapes:
        cell.add(gdstk.rectangle(corner, (corner[0] + size[0], corner[1] + size[1]),
                                 layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def test_contact_kinds_by_implant(tmp_path):
    cut = (CUT_UM, CUT_UM)
    gds = write_gds(tmp_path / "kinds.gds", [
        (TAP, (0, 0), (1, 1)), (NSDM, (0, 0), (1, 1)), (LICON, (0.2, 0.2), cut), (LICON, (0.6, 0.6), cut),
        (TAP, (2, 0), (1, 1)), (PSDM, (2, 0), (1, 1)), (LICON, (2.2, 0.2), cut),
        (DIFF, (4, 0), (1, 1)), (PSDM, (4, 0), (1, 1)), (LICON, (4.2, 0.2), cut),
        (POLY, (6, 0), (1, 1)), (LICON, (6.2, 0.2), cut),
        (MCON, (8.2, 0.2), cut),
    ])
    assert count_contacts(gds) == {"nsc": 2, "psc": 1, "pdc": 1, "pc": 1, "mcon": 1}


def test_contact_on_nothing_fails(tmp_path):
    gds = write_gds(tmp_path / "floating.gds", [(TAP, (0, 0), (1, 1)), (LICON, (2.2, 0.2), (CUT_UM, CUT_UM))])
    with pytest.raises(LayoutError, match="lands on no tap, diffusion or poly"):
        count_contacts(gds)


def test_tap_without_implant_fails(tmp_path):
    gds = write_gds(tmp_path / "bare.gds", [(TAP, (0, 0), (1, 1)), (LICON, (0.2, 0.2), (CUT_UM, CUT_UM))])
    with pytest.raises(LayoutError, match="lands on no tap"):
        count_contacts(gds)


def test_cut_that_is_not_a_square_fails(tmp_path):
    gds = write_gds(tmp_path / "long.gds", [(TAP, (0, 0), (1, 1)), (NSDM, (0, 0), (1, 1)),
                                            (LICON, (0.2, 0.2), (0.51, CUT_UM))])
    with pytest.raises(LayoutError, match=r"is not a 0.17 um square"):
        count_contacts(gds)


@pytest.mark.parametrize("row", ["| nsc | tap in nsdm | two |", "| nsc | tap in nsdm |", "| psc | tap in psdm | 1 |"])
def test_garbled_contact_table_fails(row, tmp_path):
    note = tmp_path / "template.md"
    note.write_text("| contact | lands on | count |\n|---|---|---|\n| psc | tap in psdm | 1 |\n" + row + "\n")
    with pytest.raises(LayoutError, match="unreadable contact row"):
        stated_tap_contacts(note)


def test_missing_contact_table_fails(tmp_path):
    note = tmp_path / "template.md"
    note.write_text("# Row template\n")
    with pytest.raises(LayoutError, match="no axt_tap_1 contact table"):
        stated_tap_contacts(note)


def test_mismatches_in_both_directions():
    assert contact_mismatches({"nsc": 1, "psc": 1}, {"nsc": 2, "psc": 1}) == ["nsc: 1 drawn, 2 stated"]
    assert contact_mismatches({"nsc": 3, "psc": 1}, {"nsc": 2, "psc": 1}) == ["nsc: 3 drawn, 2 stated"]
    assert contact_mismatches({"nsc": 2, "psc": 1, "pc": 1}, {"nsc": 2, "psc": 1}) == ["pc: 1 drawn, 0 stated"]


# NTI POLY CONTACT
def test_nti_poly_contact_distance_as_stated():
    text = TEMPLATE_NOTE.read_text()
    stated = re.search(r"npc at least ([\d.]+) from the side.*?In axt_nti_1 the poly contact is ([\d.]+) in"
                       r"\s+from the side and its npc (\d+\.\d+)", text, re.DOTALL)
    assert stated, "doc/template.md no longer states the NTI poly contact's distance"
    minimum, contact, npc = (float(value) for value in stated.groups())

    polygons = layer_polygons(ROOT / "build" / "gds" / "axt_nti_1.gds")
    contacts = [cut for cut in polygons[LICON] if covered(centre(cut), polygons, POLY)]
    assert len(contacts) == 1
    assert contacts[0].bounding_box()[0][0] == pytest.approx(contact, abs=1e-4)
    assert min(shape.bounding_box()[0][0] for shape in polygons[NPC]) == pytest.approx(npc, abs=1e-4)
    assert npc >= minimum


# STALE VIEWS
@pytest.mark.parametrize("fault", ["tap_finish_removed", "tap_script_error"])
def test_failed_magic_build_leaves_no_view(fault, project_copy):
    tree = project_copy(tree_parts("axt_tap_1"))
    views = [tree / "build" / "gds" / "axt_tap_1.gds", tree / "build" / "mag" / "axt_tap_1.mag",
             tree / "build" / "mag" / "axt_tap_1.lef", tree / "build" / "lef" / "axt_tap_1.lef"]
    for view in views:
        view.parent.mkdir(parents=True, exist_ok=True)
        view.write_text("earlier build\n")
        os.utime(view, (1e9, 1e9))

    apply_fault(tree, fault)
    result = make_layout(tree, "axt_tap_1")
    assert result.returncode != 0
    assert "make: Magic failed to build axt_tap_1; see build/axt_tap_1.magic.log" in result.stderr
    assert (tree / "build" / "axt_tap_1.magic.log").is_file()
    assert [view for view in views if view.exists()] == []


def test_refused_lef_leaves_no_view(project_copy):
    tree = project_copy(tree_parts("axt_tap_1"))
    raw = tree / "build" / "mag" / "axt_wide_30.lef"
    stale = tree / "build" / "lef" / "axt_wide_30.lef"
    for view in (raw, stale):
        view.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "tests" / "cases" / "lef" / "axt_wide_30.lef", raw)
    (tree / "cells" / "axt_wide_30").mkdir()
    (tree / "cells" / "axt_wide_30" / "axt_wide_30.toml").write_text('kind = "fill"\ndescription = "A wide cell."\n')
    stale.write_text("earlier build\n")
    os.utime(stale, (1e9, 1e9))

    result = subprocess.run(["make", "build/lef/axt_wide_30.lef", "VENV=", f"PYTHON={sys.executable}",
                             f"PYTHON3={sys.executable}"], cwd=tree, capture_output=True, text=True, timeout=60,
                            env=MAKE_ENV)
    assert result.returncode != 0
    assert "30 sites is past the 29-site limit" in result.stderr
    assert not stale.exists()
