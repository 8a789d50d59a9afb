import re
import shutil
import subprocess

from layout_facts import REPO

CULVERT = REPO / "build/cmake/culvert"
CELL = "culvert_inv_2"
COMMITTED = REPO / "lef" / f"{CELL}.lef"


def rebuild(cells, out):
    assert CULVERT.is_file(), f"{CULVERT} is missing, run make tools"
    result = subprocess.run([str(CULVERT), "cell", CELL, "--cells", str(cells), "--out", str(out)],
                            cwd=REPO, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    lef = out / "lef" / f"{CELL}.lef"
    assert lef.is_file(), f"culvert wrote no {lef}"
    return lef.read_bytes()


def pins(lef):
    blocks = dict(re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", lef.decode(), re.MULTILINE | re.DOTALL))
    assert blocks, "no PIN blocks in the LEF"
    return blocks


def copy_cells(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(REPO / "cells", cells)
    return cells


def test_unmoved_copy_matches_committed_lef(tmp_path):
    rebuilt = rebuild(copy_cells(tmp_path), tmp_path / "build")
    assert rebuilt == COMMITTED.read_bytes()


def test_moved_pin_makes_committed_lef_stale(tmp_path):
    cells = copy_cells(tmp_path)
    sym = cells / CELL / f"{CELL}.sym"
    text, count = re.subn(r"^pin A 1$", "pin A 3", sym.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{sym} has no line 'pin A 1'"
    sym.write_text(text)

    rebuilt = rebuild(cells, tmp_path / "build")
    committed = COMMITTED.read_bytes()
    assert rebuilt != committed
    assert pins(rebuilt)["A"] != pins(committed)["A"]
    assert pins(rebuilt).keys() == pins(committed).keys()
