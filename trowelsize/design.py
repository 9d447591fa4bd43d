"""Design point reader."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import pdk

GROUPS = ("CS1P", "CS1N", "CS2P", "CS2N", "CI2P", "CI2N")
PATTERNS = ("ABBA",)

# Devices and capacitors of ota_fd; the template fixes their kind and wiring
OTA_STAGES = {"AB": "class_ab", "A": "class_a"}
OTA_DEVICES = {
    "sg13_hv_nmos": ("MB0", "MBN1", "MBN2", "MBP2S", "MBR", "MT", "MN2", "MN1", "MC", "INV1N", "INV2N", "SWN"),
    "sg13_hv_pmos": ("MBP1", "MBN2S", "MBP2", "MBRS", "MP1A", "MP1B", "MP2", "MPD", "INV1P", "INV2P", "SWP"),
}
OTA_STAGE_DEVICES = {
    "class_ab": {
        "sg13_hv_nmos": ("MABNF", "MABNO", "MABPS", "MFN", "MNO", "RZN"),
        "sg13_hv_pmos": ("MABNS", "MABPF", "MABPO", "MFP", "MPO", "RZP"),
    },
    "class_a": {
        "sg13_hv_nmos": ("MBO", "MNO"),
        "sg13_hv_pmos": ("MBOS", "MPO", "RZP"),
    },
}
OTA_CAPACITORS = ("CS", "CR")
OTA_STAGE_CAPACITORS = ("CC",)

# Switches, bootstrap, DAC and clock logic of cp_integrator
INTEGRATOR_DEVICES = {
    "sg13_hv_nmos": (
        "SIN1N", "SCM1", "SCM2", "SBS", "SVGN", "SSEN", "SREFN", "SZN",
        "BDIS", "BIN", "BLINK", "BOFF", "BCAS", "INVN", "DLYN", "NANDN", "NORN",
    ),
    "sg13_hv_pmos": ("SIN1P", "SVGP", "SSEP", "SREFP", "SZP", "BCHG", "BPASS", "BHOLD", "INVP", "DLYP", "NANDP", "NORP"),
}
INTEGRATOR_CAPACITORS = ("CB",)


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class UnitCap:
    w_um: float
    l_um: float

    @property
    def farads(self):
        return self.w_um * self.l_um * pdk.MIM_CSPEC


@dataclass(frozen=True)
class CapArray:
    units: dict
    upper_halves: tuple
    dummy_rings: int

    @property
    def columns(self):
        return len(self.upper_halves)

    @property
    def rows(self):
        return sum(self.units.values()) // self.columns

    @property
    def half_rows(self):
        return self.rows // 2

    def lower_halves(self):
        return tuple(reversed(self.upper_halves))

    def grid(self):
        """Group of each active unit, indexed [row][column], row 0 at the top."""
        upper, lower = self.upper_halves, self.lower_halves()
        return [
            [upper[c] if r < self.half_rows else lower[c] for c in range(self.columns)]
            for r in range(self.rows)
        ]


@dataclass(frozen=True)
class InputPair:
    finger_w_um: float
    l_um: float
    fingers_per_side: int
    pattern: str
    dummy_gates_per_end: int
    guard_ring_w_um: float

    def finger_order(self):
        """Side of each active finger, left to right: 'A' (INP) or 'B' (INN)."""
        order = []
        repeats = self.fingers_per_side // 4
        for _ in range(repeats):
            for side in self.pattern:
                order += [side, side]
        return order


@dataclass(frozen=True)
class Device:
    w: float
    l: float
    ng: int


@dataclass(frozen=True)
class Capacitor:
    w: float
    l: float

    @property
    def farads(self):
        return self.w * self.l * pdk.MIM_CSPEC


@dataclass(frozen=True)
class Ota:
    output_stage: str
    devices: dict
    capacitors: dict
    stages: dict

    def sizes(self, stage=None):
        """Devices and capacitors of one output stage, by name."""
        stage = stage or self.output_stage
        key = OTA_STAGES[stage]
        devices = dict(self.devices)
        devices.update(self.stages[key]["devices"])
        capacitors = dict(self.capacitors)
        capacitors.update(self.stages[key]["capacitors"])
        return devices, capacitors


@dataclass(frozen=True)
class Integrator:
    devices: dict
    capacitors: dict


@dataclass(frozen=True)
class Design:
    name: str
    status: str
    path: Path
    unit_cap: UnitCap
    cap_array: CapArray
    input_pair: InputPair
    ota: Ota
    integrator: Integrator


def _table(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"{where}: missing table [{key}]")
    return value


def _number(table, key, where, positive=True):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {key} must be a number, got {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{where}: {key} must be positive, got {value}")
    return value


def _integer(table, key, where, least=1):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{where}: {key} must be an integer, got {value!r}")
    if value < least:
        raise DesignError(f"{where}: {key} must be at least {least}, got {value}")
    return value


def _read_unit_cap(data):
    table = _table(data, "unit_cap", "unit_cap")
    return UnitCap(_number(table, "w_um", "unit_cap"), _number(table, "l_um", "unit_cap"))


def _read_cap_array(data):
    table = _table(data, "cap_array", "cap_array")
    units = _table(table, "units", "cap_array")

    # Check group names and counts
    if set(units) != set(GROUPS):
        raise DesignError(f"cap_array.units: groups must be {', '.join(GROUPS)}, got {', '.join(sorted(units))}")
    counts = {group: _integer(units, group, "cap_array.units") for group in GROUPS}

    # Check the half-column floor plan
    upper = table.get("upper_halves")
    if not isinstance(upper, list) or not upper or any(name not in GROUPS for name in upper):
        raise DesignError(f"cap_array.upper_halves: a list of group names is needed, got {upper!r}")
    columns = len(upper)
    total = sum(counts.values())
    if total % (2 * columns):
        raise DesignError(f"cap_array: {total} units do not fill {columns} columns of two equal halves")
    half = total // (2 * columns)
    for group in GROUPS:
        halves = upper.count(group) * 2
        if halves * half != counts[group]:
            raise DesignError(
                f"cap_array: {group} has {counts[group]} units but {halves} half-columns of {half}"
            )
    rings = _integer(table, "dummy_rings", "cap_array")
    return CapArray(counts, tuple(upper), rings)


def _read_input_pair(data):
    table = _table(data, "input_pair", "input_pair")
    where = "input_pair"
    pattern = table.get("pattern")
    if pattern not in PATTERNS:
        raise DesignError(f"{where}: pattern must be one of {PATTERNS}, got {pattern!r}")
    pair = InputPair(
        finger_w_um=_number(table, "finger_w_um", where),
        l_um=_number(table, "l_um", where),
        fingers_per_side=_integer(table, "fingers_per_side", where),
        pattern=pattern,
        dummy_gates_per_end=_integer(table, "dummy_gates_per_end", where),
        guard_ring_w_um=_number(table, "guard_ring_w_um", where),
    )

    # Check sizes against the model's range and the pattern
    limits = pdk.DEVICE_LIMITS["sg13_hv_nmos"]
    if pair.l_um < limits["l_min"] or pair.finger_w_um < limits["w_min"]:
        raise DesignError(f"{where}: W {pair.finger_w_um} um, L {pair.l_um} um is outside the hv nmos model")
    if pair.fingers_per_side % 4:
        raise DesignError(f"{where}: ABBA needs fingers_per_side in multiples of 4, got {pair.fingers_per_side}")
    return pair


def _read_devices(table, kinds, where):
    """MOS sizes of a table that must hold exactly the named devices."""
    wanted = [name for names in kinds.values() for name in names]
    if set(table) != set(wanted):
        missing = sorted(set(wanted) - set(table))
        extra = sorted(set(table) - set(wanted))
        raise DesignError(f"{where}: missing {', '.join(missing) or 'none'}; unknown {', '.join(extra) or 'none'}")
    devices = {}
    for kind, names in kinds.items():
        limits = pdk.DEVICE_LIMITS[kind]
        for name in names:
            entry = _table(table, name, where)
            here = f"{where}.{name}"
            device = Device(_number(entry, "w", here), _number(entry, "l", here), _integer(entry, "ng", here))

            # Check the size against the model's range, finger by finger
            if device.l < limits["l_min"] or device.w / device.ng < limits["w_min"]:
                raise DesignError(f"{here}: W {device.w} um over {device.ng} fingers, L {device.l} um is outside the {kind} model")
            devices[name] = device
    return devices


def _read_capacitors(table, names, where):
    if set(table) != set(names):
        raise DesignError(f"{where}: capacitors must be {', '.join(names)}, got {', '.join(sorted(table))}")
    return {name: Capacitor(_number(table[name], "w", f"{where}.{name}"), _number(table[name], "l", f"{where}.{name}"))
            for name in names}


def _read_ota(data):
    table = _table(data, "ota", "ota")
    stage = table.get("output_stage")
    if stage not in OTA_STAGES:
        raise DesignError(f"ota: output_stage must be one of {', '.join(OTA_STAGES)}, got {stage!r}")
    stages = {}
    for key in OTA_STAGES.values():
        part = _table(table, key, "ota")
        stages[key] = {
            "devices": _read_devices(_table(part, "devices", f"ota.{key}"), OTA_STAGE_DEVICES[key], f"ota.{key}.devices"),
            "capacitors": _read_capacitors(_table(part, "capacitors", f"ota.{key}"), OTA_STAGE_CAPACITORS, f"ota.{key}.capacitors"),
        }
    return Ota(
        output_stage=stage,
        devices=_read_devices(_table(table, "devices", "ota"), OTA_DEVICES, "ota.devices"),
        capacitors=_read_capacitors(_table(table, "capacitors", "ota"), OTA_CAPACITORS, "ota.capacitors"),
        stages=stages,
    )


def _read_integrator(data):
    table = _table(data, "integrator", "integrator")
    return Integrator(
        devices=_read_devices(_table(table, "devices", "integrator"), INTEGRATOR_DEVICES, "integrator.devices"),
        capacitors=_read_capacitors(_table(table, "capacitors", "integrator"), INTEGRATOR_CAPACITORS, "integrator.capacitors"),
    )


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design point at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error

    head = _table(data, "design", "design")
    name = head.get("name")
    if not isinstance(name, str) or not name:
        raise DesignError("design: name is missing")
    return Design(
        name=name,
        status=str(head.get("status", "")),
        path=path,
        unit_cap=_read_unit_cap(data),
        cap_array=_read_cap_array(data),
        input_pair=_read_input_pair(data),
        ota=_read_ota(data),
        integrator=_read_integrator(data),
    )


HEADER = re.compile(r"^\[([A-Za-z0-9_.]+)\]\s*$")


def toml_value(value):
    """A number, string or list of them written as TOML."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(round(value, 6)) if abs(value) >= 1e-3 or value == 0 else f"{value:.6g}"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise DesignError(f"cannot write {value!r} to a design point")


def replace_tables(text, tables, comments=None):
    """Design-point text with the given tables' keys rewritten, and missing tables appended.

    A table's comment lines above its header are kept; its body up to the
    next table's comments is replaced by the new keys.
    """
    comments = comments or {}
    lines = text.splitlines()
    headers = [(index, HEADER.match(line).group(1)) for index, line in enumerate(lines) if HEADER.match(line)]
    bodies = {}
    for place, (index, name) in enumerate(headers):
        if name in bodies:
            raise DesignError(f"table [{name}] appears twice")
        end = headers[place + 1][0] if place + 1 < len(headers) else len(lines)
        while end > index + 1 and (not lines[end - 1].strip() or lines[end - 1].lstrip().startswith("#")):
            end -= 1
        bodies[name] = (index + 1, end)

    # Replace from the bottom up so earlier places stay valid
    def body(keys):
        return [f"{key} = {toml_value(value)}" for key, value in keys.items()]

    for name in sorted((name for name in tables if name in bodies), key=lambda name: -bodies[name][0]):
        start, end = bodies[name]
        lines[start:end] = body(tables[name])
    for name, keys in tables.items():
        if name not in bodies:
            lines += ["", *(f"# {line}" for line in comments.get(name, ()))] + [f"[{name}]"] + body(keys)
    return "\n".join(lines) + "\n"
