import subprocess
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "rules"))
import layout_rules  # noqa: E402

DBU = Decimal("0.001")
GRID = Decimal("0.005")
RULE_FILES = ("rules_lu_b.txt", "rules_metal1.txt", "rules_metal3.txt", "rules_topmetal2.txt")


class CaseError(Exception):
    pass


# CASE FILES

def read_cases(path):
    """Layouts of a case file as (expectation, rule, title, boxes).

    Boxes before the first 'case' line belong to every case. A file without
    'case' lines is one layout expected to pass.
    """
    common, cases = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path.name}:{number}"
        if words[0] == "case":
            if len(words) < 3 or words[1] not in ("pass", "fail"):
                raise CaseError(f"{where}: expected 'case pass TITLE' or 'case fail RULE TITLE'")
            rule = words[2] if words[1] == "fail" else None
            cases.append((words[1], rule, " ".join(words[2:]), []))
        elif words[0] == "box" and len(words) == 6:
            (cases[-1][3] if cases else common).append(parse_box(words[1:], where))
        else:
            raise CaseError(f"{where}: expected 'box LAYER/DATATYPE X1 Y1 X2 Y2' in um")
    if not cases:
        return [("pass", None, path.stem, common)]
    return [(expect, rule, title, common + boxes) for expect, rule, title, boxes in cases]


def parse_box(words, where):
    try:
        number, datatype = (int(part) for part in words[0].split("/"))
        corners = [Decimal(word) for word in words[1:]]
    except (ValueError, InvalidOperation):
        raise CaseError(f"{where}: unreadable box {' '.join(words)}") from None
    if any(value % GRID for value in corners):
        raise CaseError(f"{where}: box off the 5 nm grid")
    x1, y1, x2, y2 = (int(value / DBU) for value in corners)
    return (number, datatype), db.Box(x1, y1, x2, y2)


def write_gds(boxes, path, extra_top=False):
    layout = db.Layout()
    layout.dbu = float(DBU)
    top = layout.create_cell("rules_case")
    for (number, datatype), box in boxes:
        top.shapes(layout.layer(number, datatype)).insert(box)
    if extra_top:
        layout.create_cell("stray").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 200, 200))
    layout.write(str(path))
    return path


def counts(output):
    return {line.split()[0]: int(line.split()[1]) for line in output.splitlines()}


def all_cases():
    for name in RULE_FILES:
        for expect, rule, title, boxes in read_cases(CASES / name):
            yield pytest.param(expect, rule, boxes, id=f"{name[6:-4]}: {expect} {title}")


# RULES

@pytest.mark.parametrize("expect, rule, boxes", list(all_cases()))
def test_planted_case(expect, rule, boxes, tmp_path, capsys):
    code = layout_rules.main([str(write_gds(boxes, tmp_path / "case.gds"))])
    found = counts(capsys.readouterr().out)
    assert set(found) == {"LU.b"} | {wide.name for wide in layout_rules.WIDE_RULES}
    if expect == "pass":
        assert code == 0 and not any(found.values()), found
    else:
        assert code == 1 and found == {name: int(name == rule) for name in found}, found


# INPUTS THAT CAN'T BE MEASURED

def test_garbled_case_file_is_refused():
    with pytest.raises(CaseError, match="rules_garbled.txt:3"):
        read_cases(CASES / "rules_garbled.txt")


def test_missing_gds_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "lna_core.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_unreadable_gds_fails(tmp_path, capsys):
    gds = tmp_path / "lna_core.gds"
    gds.write_bytes((CASES / "rules_metal1.txt").read_bytes())
    assert layout_rules.main([str(gds)]) == 2
    assert "not a GDS file" in capsys.readouterr().err


def test_truncated_gds_fails(tmp_path, capsys):
    whole = write_gds(read_cases(CASES / "rules_no_metal1.txt")[0][3], tmp_path / "whole.gds")
    gds = tmp_path / "lna_core.gds"
    gds.write_bytes(whole.read_bytes()[:60])
    assert layout_rules.main([str(gds)]) == 2
    assert "unreadable GDS" in capsys.readouterr().err


def test_missing_layer_fails(tmp_path, capsys):
    boxes = read_cases(CASES / "rules_no_metal1.txt")[0][3]
    assert layout_rules.main([str(write_gds(boxes, tmp_path / "lna_core.gds"))]) == 2
    assert "no Metal1 (8/0)" in capsys.readouterr().err


def test_second_top_cell_fails(tmp_path, capsys):
    boxes = read_cases(CASES / "rules_metal1.txt")[1][3]
    assert layout_rules.main([str(write_gds(boxes, tmp_path / "lna_core.gds", extra_top=True))]) == 2
    assert "exactly one top cell" in capsys.readouterr().err


def test_command_line_reports_the_worst_place(tmp_path):
    boxes = read_cases(CASES / "rules_metal1.txt")[0][3]
    gds = write_gds(boxes, tmp_path / "lna_core.gds")
    result = subprocess.run(
        [sys.executable, str(ROOT / "rules" / "layout_rules.py"), str(gds)],
        capture_output=True, text=True, check=False,
    )
    assert result.returncode == 1
    assert "M1.e    1 violation, worst at (10.412, 0.502), 0.215 um space over a 1.005 um run" in result.stdout
