import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty


class KitError(RuntimeError):
    pass


# HEADER ATTRIBUTES

HEADER_NUMBERS = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
    "nom_voltage",
    "nom_temperature",
    "nom_process",
]

HEADER_UNITS = [
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
]


@dataclass
class Header:
    numbers: dict
    units: dict
    capacitive_load_unit: list
    operating_conditions: dict
    operating_conditions_name: str
    voltage_maps: list
    driver_model: str
    delay_model: str

    @property
    def vdd(self):
        return self.operating_conditions["voltage"]

    @property
    def temperature(self):
        return self.operating_conditions["temperature"]

    def threshold(self, name):
        return self.numbers[name] / 100.0

    def ramp_time(self, slew):
        lower = self.threshold("slew_lower_threshold_pct_rise")
        upper = self.threshold("slew_upper_threshold_pct_rise")
        return slew * self.numbers["slew_derate_from_library"] / (upper - lower)

    def check_units(self):
        expected = {"time_unit": "1ns", "voltage_unit": "1V"}
        for key, value in expected.items():
            if self.units[key] != value:
                raise KitError(f"kit header {key} is {self.units[key]}, Dapwis writes {value}")
        value, unit = self.capacitive_load_unit
        if value != 1.0 or unit.lower() != "pf":
            raise KitError(f"kit capacitive_load_unit is {value} {unit}, Dapwis writes 1 pf")


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""


@dataclass
class KitCell:
    name: str
    pins: list
    pg_pins: list = field(default_factory=list)

    def inputs(self):
        return [p.name for p in self.pins if p.direction == "input"]

    def outputs(self):
        return [p for p in self.pins if p.direction == "output"]


# KIT PATHS

@dataclass
class Kit:
    pdk_root: Path
    pdk: str
    library: str
    corner: str
    models: str
    section: str

    @classmethod
    def from_config(cls, config):
        kit = config["kit"]
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        made = cls(root, kit["pdk"], kit["library"], kit["corner"], kit["models"], kit["section"])
        made.check()
        return made

    @property
    def base(self):
        return self.pdk_root / self.pdk

    @property
    def models_path(self):
        return self.base / self.models

    @property
    def spice_path(self):
        return self.base / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    @property
    def lef_path(self):
        return self.base / "libs.ref" / self.library / "lef" / f"{self.library}.lef"

    @property
    def liberty_path(self):
        return self.base / "libs.ref" / self.library / "lib" / f"{self.library}__{self.corner}.lib"

    def full_name(self, cell):
        return f"{self.library}__{cell}"

    def check(self):
        if not self.base.is_dir():
            raise KitError(f"process kit {self.pdk} not found under {self.pdk_root}")
        for path in (self.models_path, self.spice_path, self.lef_path, self.liberty_path):
            if not path.is_file():
                raise KitError(f"kit file missing: {path}")


# LIBERTY HEADER

def liberty_header_text(path):
    if not Path(path).is_file():
        raise KitError(f"{path}: Liberty file not found")
    text = Path(path).read_text()
    match = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if match is None or not text.lstrip().startswith("library"):
        raise KitError(f"{path}: not a Liberty library with cells")
    return text[: match.start()] + "}\n"


def read_header(path):
    try:
        group = parse_liberty(liberty_header_text(path))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: Liberty header does not parse: {error}") from error
    return header_from_group(group, path)


def header_from_group(group, path="library"):
    def single(key):
        values = group.get_attributes(key)
        if len(values) != 1:
            raise KitError(f"{path}: header attribute {key} missing or repeated")
        return values[0]

    def text(value):
        return str(getattr(value, "value", value)).strip('"')

    numbers = {}
    for key in HEADER_NUMBERS:
        try:
            numbers[key] = float(single(key))
        except (TypeError, ValueError) as error:
            raise KitError(f"{path}: header attribute {key} is not a number") from error
    units = {key: text(single(key)) for key in HEADER_UNITS}
    load_unit = single("capacitive_load_unit")
    conditions_name = text(single("default_operating_conditions"))
    conditions = group.get_groups("operating_conditions")
    chosen = [g for g in conditions if text(g.args[0]) == conditions_name]
    if len(chosen) != 1:
        raise KitError(f"{path}: operating_conditions {conditions_name} missing")
    operating = {}
    for key in ("voltage", "process", "temperature"):
        values = chosen[0].get_attributes(key)
        if len(values) != 1:
            raise KitError(f"{path}: operating_conditions {key} missing")
        operating[key] = float(values[0])
    operating["tree_type"] = text(chosen[0].get_attributes("tree_type")[0]) if chosen[0].get_attributes("tree_type") else "balanced_tree"
    maps = [(text(a), float(b)) for a, b in group.get_attributes("voltage_map")]
    return Header(
        numbers=numbers,
        units=units,
        capacitive_load_unit=[float(load_unit[0]), text(load_unit[1])],
        operating_conditions=operating,
        operating_conditions_name=conditions_name,
        voltage_maps=maps,
        driver_model=text(single("driver_model")),
        delay_model=text(single("delay_model")),
    )


# LIBERTY CELL FUNCTIONS

def cell_text(path, full_name):
    text = Path(path).read_text()
    match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(full_name) + r'"?\s*\)\s*\{', text, re.MULTILINE)
    if match is None:
        raise KitError(f"{path}: cell {full_name} not found")
    depth = 0
    for index in range(match.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start(): index + 1]
    raise KitError(f"{path}: cell {full_name} is not closed")


def read_cell(path, full_name):
    group = parse_liberty("library (kit) {\n" + cell_text(path, full_name) + "\n}\n").groups[0]

    def text(value):
        return str(getattr(value, "value", value)).strip('"')

    pins = []
    for pin in group.get_groups("pin"):
        direction = text(pin.get_attribute("direction"))
        function = pin.get_attributes("function")
        pins.append(Pin(text(pin.args[0]), direction, text(function[0]) if function else ""))
    pg_pins = []
    for pin in group.get_groups("pg_pin"):
        pg_pins.append({
            "name": text(pin.args[0]),
            "pg_type": text(pin.get_attribute("pg_type")),
            "voltage_name": text(pin.get_attribute("voltage_name")),
        })
    if not pins:
        raise KitError(f"{path}: cell {full_name} has no pins")
    return KitCell(full_name, pins, pg_pins)


# LEF AREA

def lef_area(path, full_name):
    text = Path(path).read_text()
    match = re.search(r"^MACRO\s+" + re.escape(full_name) + r"\s*$(.*?)^END\s+" + re.escape(full_name),
                      text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise KitError(f"{path}: macro {full_name} not found")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE)
    if size is None:
        raise KitError(f"{path}: macro {full_name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# SPICE SUBCIRCUIT

def subcircuit_text(path, full_name):
    lines = Path(path).read_text().splitlines()
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == full_name:
            start = index
            break
    if start is None:
        raise KitError(f"{path}: subcircuit {full_name} not found")
    for index in range(start, len(lines)):
        if lines[index].strip().lower().startswith(".ends"):
            return "\n".join(lines[start: index + 1]) + "\n"
    raise KitError(f"{path}: subcircuit {full_name} has no .ends")


def subcircuit_ports(text):
    first = text.splitlines()[0].split()
    return first[2:]
