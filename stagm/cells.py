import math
from dataclasses import dataclass, field
from pathlib import Path

from . import files, kit

# finger width and length limits of the kit's models, in um
DEVICES = {
    "pfet_01v8_lvt": {"wmin": 0.42, "lmin": 0.35, "lmax": 20.0, "well": "n"},
    "pfet_01v8": {"wmin": 0.42, "lmin": 0.15, "lmax": 20.0, "well": "n"},
}

# pfet_01v8 narrower than this with L of 8 um or more stops ngspice at ss
LONG_L = 8.0
LONG_WMIN = 1.1

# diffusion past the gate on each side of a single finger, as the kit's generator draws it
DIFF_EXTENSION = 0.29


def junction(finger_w):
    """Drain and source area (um2) and perimeter (um) of one finger as drawn."""
    return round(finger_w * DIFF_EXTENSION, 6), round(2 * (finger_w + DIFF_EXTENSION), 6)


MIM_MIN = 2.0
MIM_MAX = 30.0


class DescriptionError(ValueError):
    pass


def _positive(cell, key, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise DescriptionError(f"{cell}: {key} must be a positive number, not {value!r}")


def _count(cell, key, value):
    if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
        raise DescriptionError(f"{cell}: {key} must be a positive whole number, not {value!r}")


def _on_grid(value):
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6


@dataclass(frozen=True)
class Quad:
    """Two matched devices A and B, ABBA over BAAB, with a dummy at each row end."""

    name: str
    device: str
    w: float
    l: float
    fingers: int
    kit: str = "sky130A"

    def __post_init__(self):
        kit.kit_root(self.kit)
        if self.device not in DEVICES:
            raise DescriptionError(
                f"{self.name}: unknown device {self.device!r}; a p quad takes {', '.join(DEVICES)}")
        _positive(self.name, "w", self.w)
        _positive(self.name, "l", self.l)
        _count(self.name, "fingers", self.fingers)
        if self.fingers % 4:
            raise DescriptionError(
                f"{self.name}: {self.fingers} fingers per device cannot be split into two rows "
                "that are each symmetric (ABBA); use a multiple of 4")
        limits = DEVICES[self.device]
        if not limits["lmin"] <= self.l <= limits["lmax"]:
            raise DescriptionError(
                f"{self.name}: l = {self.l} um is outside {limits['lmin']} to {limits['lmax']} um for {self.device}")
        if self.finger_w < limits["wmin"]:
            raise DescriptionError(
                f"{self.name}: finger width {self.finger_w:g} um is under {limits['wmin']} um for {self.device}")
        if self.device == "pfet_01v8" and self.l >= LONG_L and self.finger_w <= LONG_WMIN:
            raise DescriptionError(
                f"{self.name}: pfet_01v8 fingers of {self.finger_w:g} um with l = {self.l} um do not simulate at ss; "
                f"keep them wider than {LONG_WMIN} um")
        if not (_on_grid(self.finger_w) and _on_grid(self.l)):
            raise DescriptionError(f"{self.name}: finger width and l must lie on the 5 nm grid")

    @property
    def finger_w(self):
        return self.w / self.fingers

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}"

    @property
    def junction(self):
        return junction(self.finger_w)


@dataclass(frozen=True)
class MimArray:
    """Unit cap_mim_m3_1 capacitors in a common-centroid grid inside a ring of dummy units."""

    name: str
    w: float
    l: float
    rows: int
    cols: int
    capacitors: dict = field(default_factory=dict)
    kit: str = "sky130A"

    def __post_init__(self):
        kit.kit_root(self.kit)
        _positive(self.name, "w", self.w)
        _positive(self.name, "l", self.l)
        for key in ("w", "l"):
            value = getattr(self, key)
            if not MIM_MIN <= value <= MIM_MAX:
                raise DescriptionError(f"{self.name}: unit {key} = {value} um is outside {MIM_MIN} to {MIM_MAX} um")
            if not _on_grid(value):
                raise DescriptionError(f"{self.name}: unit {key} must lie on the 5 nm grid")
        _count(self.name, "rows", self.rows)
        _count(self.name, "cols", self.cols)
        if len(self.capacitors) < 2:
            raise DescriptionError(f"{self.name}: a matched array needs two or more capacitors")
        for cap, units in self.capacitors.items():
            if not cap.isidentifier() or not cap.islower() or cap == "dummy":
                raise DescriptionError(f"{self.name}: capacitor name {cap!r} must be a lower-case word other than dummy")
            _count(self.name, f"units of {cap}", units)
        total = sum(self.capacitors.values())
        if total != self.rows * self.cols:
            raise DescriptionError(
                f"{self.name}: {total} units assigned but the grid holds {self.rows} x {self.cols} = {self.rows * self.cols}")
        odd = [cap for cap, units in self.capacitors.items() if units % 2]
        if len(odd) > (self.rows * self.cols) % 2:
            raise DescriptionError(
                f"{self.name}: capacitor(s) {', '.join(odd)} have an odd unit count, which has no common centroid here")


def load(path):
    """Read the cell descriptions of a TOML file."""
    data = files.read_toml(path, "cell description file", DescriptionError)
    kit_name = data.get("kit", "sky130A")
    cells = []
    for entry in data.get("quad", []):
        cells.append(_make(Quad, entry, kit_name, path))
    for entry in data.get("mim_array", []):
        cells.append(_make(MimArray, entry, kit_name, path))
    names = [cell.name for cell in cells]
    if not cells:
        raise DescriptionError(f"{path}: no [[quad]] or [[mim_array]] entry")
    if len(set(names)) != len(names):
        raise DescriptionError(f"{path}: a cell name is used twice")
    return cells


def _make(kind, entry, kit_name, path):
    known = set(kind.__dataclass_fields__) - {"kit"}
    unknown = set(entry) - known
    if unknown:
        raise DescriptionError(f"{path}: unknown key(s) {', '.join(sorted(unknown))} in {entry.get('name', '?')}")
    missing = known - set(entry)
    if missing:
        raise DescriptionError(f"{path}: {entry.get('name', '?')} lacks {', '.join(sorted(missing))}")
    return kind(kit=kit_name, **entry)
