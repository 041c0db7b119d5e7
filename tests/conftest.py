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


@pytest.fixture(scope="module", params=("sky130", "sg13g2"))
def cases(request: pytest.FixtureRequest, tmp_path_factory: pytest.TempPathFactory) -> tuple[str, Path]:
    """The generated isolation and tap layouts of one kit, in a scratch folder."""
    from olarect.kit import load_kit

    from .cases import layout_cases
    kit = load_kit(request.param, need_pdk=False)
    folder = tmp_path_factory.mktemp(f"cases_{kit.name}")
    print(f"writing {kit.name} test layouts into {folder}")
    for sketch in layout_cases.all_cases(kit):
        sketch.write(folder)
    return kit.name, folder


def one_line_error(capsys: pytest.CaptureFixture[str], *words: str) -> str:
    err = capsys.readouterr().err.strip()
    assert err.startswith("olarect: ") and "\n" not in err, err
    for word in words:
        assert word in err, err
    return err


def pending_rows() -> dict[str, str]:
    """signoff/pending as row key to reason."""
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def listed_miss(request: pytest.FixtureRequest, row: str) -> None:
    """A case that fails and is listed in signoff/pending runs as a strict expected failure: it is reported,
    it does not fail CI, and it fails CI once it passes while its row is still listed."""
    reason = pending_rows().get(row)
    if reason is not None:
        request.applymarker(pytest.mark.xfail(strict=True, reason=f"listed miss {row}: {reason}"))
