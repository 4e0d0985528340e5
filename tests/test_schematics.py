"""Leaf schematics against their generators"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
GENERATORS = CELLS / "gen"
WRITER = "schematic"
SCHEMATICS = sorted(CELLS.glob("*.sch"))
SCRIPTS = sorted(path for path in GENERATORS.glob("*.py") if path.stem != WRITER)


def test_cells_found():
    assert SCHEMATICS, f"no schematics in {CELLS}"
    assert (GENERATORS / f"{WRITER}.py").is_file(), f"no writer {WRITER}.py in {GENERATORS}"


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_every_schematic_has_a_generator(schematic):
    script = GENERATORS / f"{schematic.stem}.py"
    assert script.is_file(), f"cells/{schematic.name} has no generator cells/gen/{script.name}"


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_every_generator_has_a_schematic(script):
    assert (CELLS / f"{script.stem}.sch").is_file(), f"cells/gen/{script.name} has no cells/{script.stem}.sch"


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_generator_reproduces_schematic(schematic, tmp_path):
    script = GENERATORS / f"{schematic.stem}.py"
    if not script.is_file():
        pytest.fail(f"cells/{schematic.name} has no generator cells/gen/{script.name}")

    # Run from elsewhere so that no path depends on the working folder
    written = tmp_path / schematic.name
    result = subprocess.run([sys.executable, str(script), str(written)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, end="")
    assert result.returncode == 0, f"{script.name} failed:\n{result.stderr}"
    assert written.is_file(), f"{script.name} wrote no {written.name}"

    # Compare byte for byte
    assert written.read_bytes() == schematic.read_bytes(), \
        f"cells/{schematic.name} differs from the output of cells/gen/{script.name}; run the script"
