import importlib.util
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("picture", ROOT / "layout" / "picture.py")
picture = importlib.util.module_from_spec(spec)
spec.loader.exec_module(picture)


def write_leaf(folder, name, width_um):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal = layout.layer(68, 20)
    cell.shapes(metal).insert(db.DBox(0, 0, width_um, 10))
    layout.write(str(folder / f"{name}.gds"))


def test_draws_every_leaf(tmp_path):
    for index, name in enumerate(picture.LEAVES):
        write_leaf(tmp_path, name, 20 * (index + 1))
    out = tmp_path / "core.png"
    picture.main(str(tmp_path), str(out))
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_leaf_fails(tmp_path):
    write_leaf(tmp_path, picture.LEAVES[0], 20)
    with pytest.raises(Exception):
        picture.main(str(tmp_path), str(tmp_path / "core.png"))
