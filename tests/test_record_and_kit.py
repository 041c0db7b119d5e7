"""The design record and kit file loaders refuse what they cannot trust, each just past its limit."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from olarect.design import load_record
from olarect.errors import OlarectError
from olarect.kit import Kit

from .conftest import ROOT

RECORD = (ROOT / "designs" / "sky130.toml").read_text()


def record_with(tmp_path: Path, old: str, new: str) -> Path:
    assert old in RECORD
    path = tmp_path / "sky130.toml"
    path.write_text(RECORD.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("mn_nf = 2", "mn_nf = 2.0", "whole number"),
    ("segments = 20", "segments = 0", "positive"),
    ("cb_w_um = 12.0", "cb_w_um = 0", "positive"),
    ("cb_w_um = 12.0", "cb_w_um = true", "positive"),
    ("cb_w_um = 12.0", 'cb_w_um = "12"', "positive"),
    ("mbn_l_um = 0.5\n", "", "mbn_l_um"),
    ('kit = "sky130"', 'kit = "nokit"', "not for kit sky130"),
])
def test_record_refused(tmp_path: Path, old: str, new: str, words: str) -> None:
    with pytest.raises(OlarectError, match=words):
        load_record(record_with(tmp_path, old, new), "sky130")


def test_smallest_positive_size_is_taken(tmp_path: Path) -> None:
    """Just inside the limit: the loader takes any positive size; the primitives judge the kit's least sizes."""
    record = load_record(record_with(tmp_path, "cb_w_um = 12.0", "cb_w_um = 0.005"), "sky130")
    assert record["tcd_n"]["cb_w_um"] == 0.005


@pytest.mark.parametrize("entry, words", [
    ({"um": "wide", "rule": "licon.1"}, "is missing"),
    ({"rule": "licon.1"}, "is missing"),
    (0.17, "is missing"),
    ({"um": 0.17, "rule": ""}, "names no kit rule"),
])
def test_garbled_rule_entry(kit, entry: object, words: str) -> None:
    data = dict(kit.data)
    data["rules"] = dict(kit.data["rules"]) | {"licon_w": entry}
    with pytest.raises(OlarectError, match=words):
        Kit(kit.name, data).rule("licon_w")


def test_unknown_layer(kit) -> None:
    with pytest.raises(OlarectError, match="layer 'nolayer'"):
        kit.layer("nolayer")


def test_render_fails_on_missing_layout(tmp_path: Path) -> None:
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "olarect" / "render.py"), "-rd", f"gds={tmp_path / 'absent.gds'}",
                          "-rd", f"png={tmp_path / 'absent.png'}"], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "absent.png").exists()
