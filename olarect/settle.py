"""Settle rule"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .errors import OlarectError

# A run is settled only when VDD's window mean moved less than this between its last two windows...
VDD_DRIFT_LIMIT_PCT = 0.5
# ...and every well's window mean less than this.
WELL_DRIFT_LIMIT_V = 0.002


@dataclass(frozen=True)
class Settling:
    """How far a run's last window moved against the window before."""
    vdd_drift_pct: float
    vdd_limit_pct: float
    well_drift_v: dict[str, float]

    @property
    def worst_well(self) -> tuple[str, float]:
        """The well that moved most; a run without wells has none."""
        if not self.well_drift_v:
            return "", 0.0
        name = max(self.well_drift_v, key=lambda well: self.well_drift_v[well])
        return name, self.well_drift_v[name]

    @property
    def settled(self) -> bool:
        return self.vdd_drift_pct < self.vdd_limit_pct and self.worst_well[1] < WELL_DRIFT_LIMIT_V

    def words(self) -> str:
        text = f"VDD drift {self.vdd_drift_pct:.3f} % (limit {self.vdd_limit_pct:g} %)"
        name, drift = self.worst_well
        if name:
            text += f", worst well {name} {1e3 * drift:.2f} mV (limit {1e3 * WELL_DRIFT_LIMIT_V:g} mV)"
        return text


def well_drifts(figures: dict[str, float], wells: list[str] | tuple[str, ...], run: str) -> dict[str, float]:
    """Each well's move between the two windows, from `WELL_early_v` and `WELL_v`; a missing one raises."""
    drifts = {}
    for well in wells:
        try:
            early, late = figures[f"{well}_early_v"], figures[f"{well}_v"]
        except KeyError as error:
            raise OlarectError(f"run {run}: no window mean {error} of well {well}, so its settling is unknown") from None
        if not (math.isfinite(early) and math.isfinite(late)):
            raise OlarectError(f"run {run}: well {well} window means {early} and {late} are not finite")
        drifts[well] = abs(late - early)
    return drifts


def judge(figures: dict[str, float], wells: list[str] | tuple[str, ...], run: str,
          vdd_limit_pct: float = VDD_DRIFT_LIMIT_PCT, drift_name: str = "drift_pct") -> Settling:
    """The settle rule on one run's figures; a caller may hold VDD tighter than the rule, never looser."""
    if not 0 < vdd_limit_pct <= VDD_DRIFT_LIMIT_PCT:
        raise OlarectError(f"a VDD drift limit of {vdd_limit_pct} % is outside the rule's 0 to {VDD_DRIFT_LIMIT_PCT} %")
    if drift_name not in figures:
        raise OlarectError(f"run {run}: no {drift_name}, so its settling is unknown")
    drift = figures[drift_name]
    if not math.isfinite(drift) or drift < 0:
        raise OlarectError(f"run {run}: {drift_name} = {drift} is not a drift")
    return Settling(drift, vdd_limit_pct, well_drifts(figures, wells, run))
