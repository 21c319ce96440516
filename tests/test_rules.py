"""Layout rule figure tests"""

import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]

# Put layout/ on the path because the rule script is not part of a package.
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "layout" / "rules.py"
TOP = "nagrin_preamp"
TOLERANCE_UM = 0.002
COUNTS = ("_violations", "_areas", "_ties")


def build_case(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    expected = {}

    def cell(name):
        if name not in cells:
            cells[name] = layout.create_cell(name)
        return cells[name]

    # read shapes, cells, instances and expected figures
    current = cell(TOP)
    for number, line in enumerate(case.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        keyword, arguments = words[0], words[1:]
        if keyword == "cell":
            current = cell(arguments[0])
        elif keyword == "ref":
            x, y = map(float, arguments[1:])
            current.insert(db.DCellInstArray(cell(arguments[0]).cell_index(), db.DTrans(x, y)))
        elif keyword == "expect":
            expected[arguments[0]] = arguments[1]
        elif keyword in rules.LAYERS:
            layer = layout.layer(*rules.LAYERS[keyword])
            current.shapes(layer).insert(db.DBox(*map(float, arguments)))
        else:
            raise ValueError(f"{case.name}:{number}: unknown keyword {keyword}")

    path = folder / f"{case.stem}.gds"
    layout.write(str(path))
    return path, expected


def run_rules(capsys, *arguments):
    started = time.monotonic()
    status = rules.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    elapsed = time.monotonic() - started
    with capsys.disabled():
        print(f"\n  rules.py {Path(str(arguments[0])).name}: exit {status}, {elapsed:.2f} s")
    return status, output.out, output.err


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def write_layout(path, cells):
    layout = db.Layout()
    for name in cells:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*rules.LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


# Layer numbers

def test_layers_match_kit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    sources = {}
    for properties in ElementTree.parse(kit).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source:
            sources[name] = source
    for layer, (number, datatype) in rules.LAYERS.items():
        kit_name = layer if "." in layer else f"{layer}.drawing"
        print(f"{kit_name}: {number}/{datatype}, kit {sources.get(kit_name)}")
        assert sources.get(kit_name) == f"{number}/{datatype}", kit_name


# Cases with known figures

@pytest.mark.parametrize("case", sorted(CASES.glob("rules_*.txt")), ids=lambda path: path.stem)
def test_case(case, tmp_path, capsys):
    gds, expected = build_case(case, tmp_path)
    status, out, err = run_rules(capsys, gds)
    measured = figures(out)
    verdict = expected.pop("rules")
    assert out.splitlines()[-1] == f"rules: {verdict}", out + err
    assert status == (0 if verdict == "PASS" else 1)

    for name, value in expected.items():
        assert name in measured, f"{name} missing from\n{out}"
        if name.endswith(COUNTS):
            assert measured[name] == int(value), name
        else:
            assert measured[name] == pytest.approx(float(value), abs=TOLERANCE_UM), name


def test_every_rule_reported(tmp_path, capsys):
    gds, _ = build_case(CASES / "rules_metal1_pass.txt", tmp_path)
    _, out, _ = run_rules(capsys, gds)
    measured = figures(out)
    assert len(rules.SPACING_RULES) == 11
    for rule in rules.SPACING_RULES:
        assert measured[f"{rule.name}_violations"] == 0, rule.name
        assert measured[f"{rule.name}_worst_shortfall_um"] == 0, rule.name
    assert measured["lub_nplus_areas"] == 0


def test_lub_nothing_to_measure(tmp_path, capsys):
    gds, _ = build_case(CASES / "rules_lub_none.txt", tmp_path)
    status, out, _ = run_rules(capsys, gds)
    assert status == 0
    assert "nothing to measure" in out
    assert "lub_worst_um" not in figures(out)


def test_lub_checks_the_farthest_point():
    # compare with a 20 um disk around the tie of the diagonal case
    nplus = db.Region(db.Box(15000, 12000, 18000, 14000))
    ties = db.Region(db.Box(0, 0, 1000, 1000))
    worst, where = rules.farthest_point(nplus, ties, 20000)
    print(f"diagonal case: {worst} dbu at {where}")
    assert worst == pytest.approx(21401, abs=2)
    assert not rules.uncovered(nplus, ties, 20000).is_empty()
    assert rules.uncovered(nplus, ties, 21403).is_empty()


def test_lub_slanted_tie():
    # measure from a tie with a 45 degree edge (x + y = 10 um)
    nplus = db.Region(db.Box(9000, 9000, 10000, 10000))
    ties = db.Region(db.Polygon([db.Point(0, 0), db.Point(10000, 0), db.Point(0, 10000)]))
    worst, where = rules.farthest_point(nplus, ties, 20000)
    print(f"slanted tie: {worst} dbu at {where}")
    assert worst == pytest.approx(10000 / 2**0.5, abs=2)
    assert (where.x, where.y) == pytest.approx((10000, 10000), abs=10)


# Inputs that must fail

def test_named_cell(tmp_path, capsys):
    gds = write_layout(tmp_path / "two.gds", [TOP, "nagrin_bias"])
    status, out, err = run_rules(capsys, gds, "--cell", TOP)
    assert status == 0, err
    assert f"cell {TOP}" in out


@pytest.mark.parametrize("problem", ["missing", "empty", "garbled", "truncated", "wrong_cell", "no_shapes", "two_tops"])
def test_bad_input_fails(problem, tmp_path, capsys):
    gds = tmp_path / f"{problem}.gds"
    arguments = [gds]
    if problem == "empty":
        gds.write_bytes(b"")
    elif problem == "garbled":
        gds.write_text("Activ 0 0 1 1\nthis is not a stream file\n")
    elif problem == "truncated":
        data = write_layout(tmp_path / "whole.gds", [TOP]).read_bytes()
        gds.write_bytes(data[: len(data) // 2])
    elif problem == "wrong_cell":
        write_layout(gds, [TOP])
        arguments += ["--cell", "nagrin_missing"]
    elif problem == "no_shapes":
        layout = db.Layout()
        layout.create_cell(TOP)
        layout.write(str(gds))
    elif problem == "two_tops":
        write_layout(gds, [TOP, "nagrin_bias"])

    status, out, err = run_rules(capsys, *arguments)
    print(f"{problem}: {err.strip()}")
    assert status == 2
    assert out.splitlines()[-1] == "rules: FAIL"
    assert "PASS" not in out
    assert err.startswith("rules: ")


# Command line

@pytest.mark.parametrize("case, status", [("rules_lub_pass", 0), ("rules_metal3_fail", 1), (None, 2)])
def test_command_line(case, status, tmp_path):
    gds = tmp_path / "missing.gds"
    if case:
        gds, _ = build_case(CASES / f"{case}.txt", tmp_path)
    started = time.monotonic()
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--cell", TOP], capture_output=True, text=True)
    print(f"{SCRIPT.name} {gds.name}: exit {result.returncode}, {time.monotonic() - started:.2f} s")
    print(result.stdout + result.stderr)
    assert result.returncode == status
    assert result.stdout.splitlines()[-1] == ("rules: PASS" if status == 0 else "rules: FAIL")
