"""Kit data"""
from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from .errors import OlarectError

KITS_DIR = Path(__file__).parent / "kits"


@dataclass(frozen=True)
class Kit:
    name: str
    data: dict[str, Any]

    @property
    def pdk_root(self) -> Path:
        return pdk_root()

    @property
    def pdk_dir(self) -> Path:
        return self.pdk_root / self.data["kit"]["pdk"]

    def layer(self, key: str) -> tuple[int, int]:
        try:
            number, datatype = self.data["layers"][key]
        except KeyError:
            raise OlarectError(f"kit {self.name}: layer '{key}' is missing from olarect/kits/{self.name}.toml") from None
        return int(number), int(datatype)

    def rule(self, key: str) -> float:
        """A rule value in um; every entry names the kit rule it comes from."""
        return self.rule_entry(key)[0]

    def rule_entry(self, key: str) -> tuple[float, str]:
        try:
            entry = self.data["rules"][key]
            value, name = float(entry["um"]), str(entry["rule"])
        except (KeyError, TypeError, ValueError):
            raise OlarectError(f"kit {self.name}: rule value '{key}' (um and the kit's rule name) is missing "
                               f"from olarect/kits/{self.name}.toml") from None
        if not name:
            raise OlarectError(f"kit {self.name}: rule value '{key}' names no kit rule")
        return value, name

    def device(self, role: str) -> str:
        try:
            return str(self.data["devices"][role])
        except KeyError:
            raise OlarectError(f"kit {self.name}: device role '{role}' is missing from olarect/kits/{self.name}.toml") from None


def known_kits() -> list[str]:
    return sorted(path.stem for path in KITS_DIR.glob("*.toml"))


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise OlarectError("PDK_ROOT is not set: it must name the folder that holds the process kits")
    path = Path(root)
    if not path.is_dir():
        raise OlarectError(f"PDK_ROOT={root} is not a folder")
    return path


def load_kit(name: str, need_pdk: bool = True) -> Kit:
    path = KITS_DIR / f"{name}.toml"
    if not path.is_file():
        raise OlarectError(f"unknown kit '{name}': known kits are {', '.join(known_kits())}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise OlarectError(f"kit file olarect/kits/{name}.toml is not valid TOML: {error}") from None
    kit = Kit(name, data)
    if need_pdk and not kit.pdk_dir.is_dir():
        raise OlarectError(f"kit {name}: {kit.pdk_dir} does not exist under PDK_ROOT")
    return kit
