"""Shared fixtures"""
from __future__ import annotations

import copy
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture
def record() -> dict:
    from olarect.design import load_record
    return load_record(ROOT / "designs" / "sky130.toml", "sky130")


@pytest.fixture
def kit():
    from olarect.kit import load_kit
    return load_kit("sky130")


@pytest.fixture
def workdir(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    """A scratch project folder holding a copy of designs/, as the command sees it from its working folder."""
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def kit_without(kit, rule: str):
    """The same kit with one rule value taken out."""
    from olarect.kit import Kit
    data = copy.deepcopy(kit.data)
    del data["rules"][rule]
    return Kit(kit.name, data)


def files_under(folder: Path) -> list[Path]:
    return sorted(path for path in folder.rglob("*") if path.is_file() and "designs" not in path.parts)



def built_gds(cell: str, kit: str = "sky130") -> Path:
    """A layout that `make` built; the tests run after the build, so a missing one is a failure."""
    path = ROOT / "build" / kit / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run `make` first")
    return path
