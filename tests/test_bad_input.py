"""olarect stops with one clear line and writes nothing half-done on a wrong kit, a missing or garbled
design record, or a missing PDK_ROOT."""
from __future__ import annotations

from pathlib import Path

import pytest

from olarect.cli import main

from .conftest import files_under, one_line_error

COMMANDS = [["layout", "--kit", "{kit}", "--cell", "tcd_n"], ["sizes", "--kit", "{kit}"]]


def run(argv: list[str], kit: str = "sky130") -> int:
    return main([word.format(kit=kit) for word in argv])


@pytest.mark.parametrize("argv", COMMANDS)
def test_unknown_kit(workdir: Path, capsys: pytest.CaptureFixture[str], argv: list[str]) -> None:
    assert run(argv, kit="nokit") == 2
    one_line_error(capsys, "unknown kit 'nokit'", "sky130")
    assert files_under(workdir) == []


@pytest.mark.parametrize("argv", COMMANDS)
def test_missing_record(workdir: Path, capsys: pytest.CaptureFixture[str], argv: list[str]) -> None:
    (workdir / "designs" / "sky130.toml").unlink()
    assert run(argv) == 2
    one_line_error(capsys, "design record", "missing")
    assert files_under(workdir) == []


@pytest.mark.parametrize("argv", COMMANDS)
@pytest.mark.parametrize("text, words", [
    ("[record\nkit = ", ("garbled",)),
    ("[record]\nkit = \"sky130\"\n", ("no [tcd_n] section",)),
    ("\x00\xff\xfe", ("garbled",)),
])
def test_garbled_record(workdir: Path, capsys: pytest.CaptureFixture[str], argv: list[str], text: str,
                        words: tuple[str, ...]) -> None:
    (workdir / "designs" / "sky130.toml").write_bytes(text.encode("latin-1"))
    assert run(argv) == 2
    one_line_error(capsys, *words)
    assert files_under(workdir) == []


@pytest.mark.parametrize("argv", COMMANDS)
def test_wrong_size_value(workdir: Path, capsys: pytest.CaptureFixture[str], argv: list[str]) -> None:
    path = workdir / "designs" / "sky130.toml"
    path.write_text(path.read_text().replace("mn_w_um = 8.0", "mn_w_um = -8.0"))
    assert run(argv) == 2
    one_line_error(capsys, "mn_w_um", "positive")
    assert files_under(workdir) == []


@pytest.mark.parametrize("old, new, words", [
    ("mn_l_um = 0.5", "mn_l_um = 0.495", "least length"),
    ("segment_l_um = 67.8", "segment_l_um = 0.5", "at least one segment"),
    ("segment_l_um = 21.87", "segment_l_um = 0.505", "at least one segment"),
    ("segments = 62", "segments = 63", "must be even"),
])
def test_size_below_kit_least(workdir: Path, capsys: pytest.CaptureFixture[str], old: str, new: str, words: str) -> None:
    """A size the kit cannot draw stops the layout with one line and leaves no GDS."""
    path = workdir / "designs" / "sky130.toml"
    print(f"layout with {new!r}")
    path.write_text(path.read_text().replace(old, new))
    assert main(["layout", "--kit", "sky130"]) == 2
    one_line_error(capsys, words)
    assert files_under(workdir) == []


@pytest.mark.parametrize("argv", COMMANDS + [["layout", "--kit", "{kit}", "--cell", "tcd_p"]])
def test_record_without_well_tie(workdir: Path, capsys: pytest.CaptureFixture[str], argv: list[str]) -> None:
    """The SKY130 cells and schematics draw their well ties from [well_tie], which the loader takes as optional."""
    path = workdir / "designs" / "sky130.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[well_tie]")] + text[text.index("[stage]"):])
    print("olarect", " ".join(argv).format(kit="sky130"), "without [well_tie]")
    assert run(argv) == 2
    one_line_error(capsys, "no [well_tie] section")
    assert files_under(workdir) == []


@pytest.mark.parametrize("argv", COMMANDS)
def test_missing_pdk_root(workdir: Path, capsys: pytest.CaptureFixture[str], monkeypatch: pytest.MonkeyPatch,
                          argv: list[str]) -> None:
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run(argv) == 2
    one_line_error(capsys, "PDK_ROOT is not set")
    assert files_under(workdir) == []


def test_pdk_root_without_kit(workdir: Path, capsys: pytest.CaptureFixture[str], monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PDK_ROOT", str(workdir))
    assert run(COMMANDS[0]) == 2
    one_line_error(capsys, "sky130A does not exist under PDK_ROOT")
    assert files_under(workdir) == []


def test_good_record_builds(workdir: Path) -> None:
    assert run(COMMANDS[0]) == 0
    assert [path.relative_to(workdir).as_posix() for path in files_under(workdir)] == ["build/sky130/gds/tcd_n.gds"]
