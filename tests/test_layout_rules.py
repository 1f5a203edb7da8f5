import json
import math
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from measure import layout_rules

CASES = Path(__file__).parent / "cases" / "layout_rules"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def draw(description, gds):
    """Write the boxes of a case description to a GDS and return what the case expects.

    A line is a box (LAYER x1 y1 x2 y2, in um), "cell NAME" to draw into another cell, "place NAME x y",
    or "expect exit N", "expect NAME = VALUE" or "expect NAME absent".
    """
    layout = db.Layout()
    layout.dbu = 0.001

    def cell(name):
        return layout.cell(name) or layout.create_cell(name)

    current = cell("top")
    expected = {}
    for number, line in enumerate(description.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "expect" and len(words) == 3 and words[1] == "exit":
            expected["exit"] = int(words[2])
        elif words[0] == "expect" and len(words) == 3 and words[2] == "absent":
            expected[words[1]] = None
        elif words[0] == "expect" and len(words) == 4 and words[2] == "=":
            expected[words[1]] = float(words[3])
        elif words[0] == "cell" and len(words) == 2:
            current = cell(words[1])
        elif words[0] == "place" and len(words) == 4:
            offset = db.DTrans(float(words[2]), float(words[3]))
            current.insert(db.DCellInstArray(cell(words[1]).cell_index(), offset))
        elif words[0] in layout_rules.LAYERS and len(words) == 5:
            layer = layout.layer(*layout_rules.LAYERS[words[0]])
            current.shapes(layer).insert(db.DBox(*map(float, words[1:])))
        else:
            raise ValueError(f"{description}:{number}: cannot read '{line}'")
    if "exit" not in expected:
        raise ValueError(f"{description}: no expected exit code")
    layout.write(str(gds))
    return expected


def run(capsys, *arguments):
    code = layout_rules.main(["layout_rules", *map(str, arguments)])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
        figures[name] = float(value)
    return code, figures, output.err


# drawn cases

@pytest.mark.parametrize("description", sorted(CASES.glob("*.txt")), ids=lambda path: path.stem)
def test_case(description, tmp_path, capsys):
    expected = draw(description, tmp_path / "case.gds")
    code, figures, errors = run(capsys, tmp_path / "case.gds", "top")
    assert code == expected.pop("exit"), errors
    for name, value in expected.items():
        if value is None:
            assert name not in figures
        elif math.isinf(value):
            assert figures[name] == value
        else:
            assert figures[name] == pytest.approx(value, abs=0.002), name


def test_single_top_cell_needs_no_name(tmp_path, capsys):
    draw(CASES / "lu_b_19um.txt", tmp_path / "case.gds")
    code, figures, _ = run(capsys, tmp_path / "case.gds")
    assert code == 0
    assert figures["lu_b_worst_distance_um"] == pytest.approx(19.0, abs=0.002)


def test_violation_is_named(tmp_path, capsys):
    draw(CASES / "lu_b_21um.txt", tmp_path / "case.gds")
    _, _, errors = run(capsys, tmp_path / "case.gds", "top")
    assert "LU.b" in errors


# layouts that cannot be measured

def test_missing_file(tmp_path, capsys):
    code, figures, errors = run(capsys, tmp_path / "absent.gds", "top")
    assert code == 2 and not figures
    assert "no such file" in errors


def test_text_file(tmp_path, capsys):
    (tmp_path / "case.gds").write_text("Metal2 0 0 0.5 5\n")
    code, figures, errors = run(capsys, tmp_path / "case.gds", "top")
    assert code == 2 and not figures
    assert "not a GDS file" in errors


def test_truncated_gds(tmp_path, capsys):
    draw(CASES / "lu_b_19um.txt", tmp_path / "whole.gds")
    data = (tmp_path / "whole.gds").read_bytes()
    (tmp_path / "case.gds").write_bytes(data[:len(data) // 2])
    code, figures, errors = run(capsys, tmp_path / "case.gds", "top")
    assert code == 2 and not figures
    assert "unreadable GDS" in errors


def test_missing_top_cell(tmp_path, capsys):
    draw(CASES / "lu_b_19um.txt", tmp_path / "case.gds")
    code, figures, errors = run(capsys, tmp_path / "case.gds", "cdac_pair")
    assert code == 2 and not figures
    assert "no cell cdac_pair" in errors


def test_empty_layout(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "case.gds"))
    code, figures, errors = run(capsys, tmp_path / "case.gds", "top")
    assert code == 2 and not figures
    assert "empty" in errors


def test_two_top_cells_without_a_name(tmp_path, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "case.gds"))
    code, figures, errors = run(capsys, tmp_path / "case.gds")
    assert code == 2 and not figures
    assert "2 top cells" in errors


def test_unreadable_description(tmp_path):
    (tmp_path / "case.txt").write_text("expect exit 0\nMetal9 0 0 1 1\n")
    with pytest.raises(ValueError, match="cannot read"):
        draw(tmp_path / "case.txt", tmp_path / "case.gds")


# script against the kit

def test_layers_match_the_kit():
    properties = (KIT / "sg13g2.lyp").read_text()
    kit = {name: (int(layer), int(datatype)) for name, layer, datatype in
           re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)</source>", properties)}
    for name, numbers in layout_rules.LAYERS.items():
        assert kit[name if "." in name else f"{name}.drawing"] == numbers, name


def test_values_match_the_kit():
    rules = json.loads((KIT / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert layout_rules.LU_B_DISTANCE == rules["LU_b"]
    for name, checks in layout_rules.WIDE_SPACING.items():
        keys = {"Metal1": ["M1_e", "M1_f"], "TopMetal2": ["TM2_bR"]}.get(name, ["Mn_e", "Mn_f"])
        assert checks == [(rules[f"{key}_w"], rules[f"{key}_cr"], rules[key]) for key in keys], name
