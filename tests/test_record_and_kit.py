"""The design record and kit file loaders refuse what they cannot trust, each just past its limit."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from olarect.design import REQUIRED, kit_sections, load_record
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
    ("swp_w_um = 0.42\n", "", r"\[tcd_p\] swp_w_um"),
    ("segments = 62", "segments = 0", r"\[well_tie\] segments must be a positive"),
    ("segments = 62", "segments = 62.0", r"\[well_tie\] segments must be a whole"),
    ("segment_l_um = 21.87", "segment_l_um = -21.87", r"\[well_tie\] segment_l_um must be a positive"),
    ("segments = 62\n", "", r"\[well_tie\] segments must be a positive"),
    ('kit = "sky130"', 'kit = "nokit"', "not for kit sky130"),
])
def test_record_refused(tmp_path: Path, old: str, new: str, words: str) -> None:
    print(f"record with {old.strip()!r} made {new.strip()!r}")
    with pytest.raises(OlarectError, match=words):
        load_record(record_with(tmp_path, old, new), "sky130")


def test_tcd_n_needs_no_pmos_switch_sizes(tmp_path: Path) -> None:
    """The deep n-well is a port now, so [tcd_n] holds no swp keys, and stray ones are ignored."""
    record = load_record(record_with(tmp_path, "swn_l_um = 0.5\n", "swn_l_um = 0.5\nswp_w_um = 0.42\n"), "sky130")
    print("tcd_n keys:", ", ".join(record["tcd_n"]))
    assert "swp_w_um" not in REQUIRED["tcd_n"] and "swp_l_um" not in REQUIRED["tcd_n"]
    assert "swp_w_um" in REQUIRED["tcd_p"] and "swp_l_um" in REQUIRED["tcd_p"]


def test_well_tie_is_optional_to_the_loader_only(tmp_path: Path) -> None:
    """A SKY130 record without [well_tie] loads, and the kit's cells refuse it; SG13G2 needs none."""
    path = tmp_path / "sky130.toml"
    path.write_text(RECORD[:RECORD.index("[well_tie]")] + RECORD[RECORD.index("[stage]"):])
    record = load_record(path, "sky130")
    print("sky130 record without [well_tie] loads:", "well_tie" not in record)
    with pytest.raises(OlarectError, match=r"no \[well_tie\] section"):
        kit_sections(record, "sky130", path)
    sg13g2 = load_record(ROOT / "designs" / "sg13g2.toml", "sg13g2", cells=("tcd_n", "tcd_p"))
    print("sg13g2 record holds [well_tie]:", "well_tie" in sg13g2)
    assert "well_tie" not in sg13g2
    kit_sections(sg13g2, "sg13g2")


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
