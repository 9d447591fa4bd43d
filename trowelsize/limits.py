"""Locked specification limits."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path("signoff/cp_integrator.limits.toml")

# Process and passive corners that a crossing may name
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


class LimitsError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    res: str = "typ"


@dataclass(frozen=True)
class Limits:
    path: Path
    corners: dict
    rows: dict

    def bound(self, row, side):
        """A row's min or max, failing if the specification gives none."""
        spec = self.rows.get(row)
        if spec is None:
            raise LimitsError(f"{self.path}: no row named {row}")
        value = spec.get(side)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LimitsError(f"{self.path}: row {row} has no {side}")
        return float(value)

    def corner(self, name):
        if name not in self.corners:
            raise LimitsError(f"{self.path}: no corner named {name}; corners are {', '.join(self.corners)}")
        return self.corners[name]


def crossing(text):
    """A corner outside the locked ones, from PROCESS,TEMP,VDD,PASSIVES such as ff,125,3.0,wcs."""
    fields = [field.strip() for field in str(text).split(",")]
    if len(fields) != 4:
        raise LimitsError(f"crossing {text!r}: give PROCESS,TEMP,VDD,PASSIVES, such as ff,125,3.0,wcs")
    process, temp, vdd, passives = fields

    # Check each field
    if process not in PROCESSES:
        raise LimitsError(f"crossing {text!r}: process {process!r} is not one of {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise LimitsError(f"crossing {text!r}: passives {passives!r} are not one of {', '.join(PASSIVES)}")
    try:
        temp, vdd = float(temp), float(vdd)
    except ValueError as error:
        raise LimitsError(f"crossing {text!r}: {error}") from error
    if not -55 <= temp <= 175:
        raise LimitsError(f"crossing {text!r}: temperature {temp:g} C lies outside -55 to 175 C")
    if not 0 < vdd <= 5:
        raise LimitsError(f"crossing {text!r}: supply {vdd:g} V lies outside 0 to 5 V")

    name = f"{process}_{temp:g}C_{vdd:g}V_{passives}".replace("-", "m")
    return Corner(name=name, process=process, vdd=vdd, temp=temp, cap=passives, res=passives)


def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise LimitsError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: {error}") from error

    # Read the corners
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(
                name=str(entry["name"]),
                process=str(entry["process"]),
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                cap=str(entry.get("cap", "typ")),
                res=str(entry.get("res", "typ")),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise LimitsError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from error
        corners[corner.name] = corner
    if not corners:
        raise LimitsError(f"{path}: no [[corner]] entries")

    # Read the rows
    rows = {}
    for entry in data.get("spec", []):
        if "name" not in entry:
            raise LimitsError(f"{path}: a [[spec]] row has no name")
        rows[entry["name"]] = entry
    return Limits(path=path, corners=corners, rows=rows)
