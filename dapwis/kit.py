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
    fet_models: str

    @classmethod
    def from_config(cls, config):
        kit = config["kit"]
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        made = cls(root, kit["pdk"], kit["library"], kit["corner"], kit["models"], kit["section"], kit["fet_models"])
        made.check()
        return made

    @property
    def base(self):
        return self.pdk_root / self.pdk

    @property
    def models_path(self):
        return self.base / self.models

    @property
    def fet_models_path(self):
        return self.base / self.fet_models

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
        for path in (self.models_path, self.fet_models_path, self.spice_path, self.lef_path, self.liberty_path):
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
    for name, lines in subcircuit_blocks(Path(path).read_text(), path):
        if name == full_name.lower():
            return "".join(lines).rstrip("\n") + "\n"
    raise KitError(f"{path}: subcircuit {full_name} not found")


def subcircuit_ports(text):
    first = text.splitlines()[0].split()
    return first[2:]


# MODELS FOR THE DECKS

SUBCIRCUIT_START = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
SUBCIRCUIT_END = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r'^\s*\.include\s+("?)([^"\'\s]+)\1\s*$', re.IGNORECASE)
WORD = re.compile(r"[A-Za-z0-9_]+")
# A nested .lib or an include that INCLUDE does not read would keep a path relative to the kit's
# folder, which the copy in the build folder cannot resolve.
LOADING = re.compile(r"^\s*\.(include|inc|lib)\b", re.IGNORECASE)


def subcircuit_blocks(text_, source):
    # Splits a model file into lines outside any subcircuit and named subcircuit blocks.
    blocks, current = [], None
    for number, line in enumerate(text_.splitlines(keepends=True), 1):
        start = SUBCIRCUIT_START.match(line)
        if start:
            if current is not None:
                raise KitError(f"{source}:{number}: subcircuit {start.group(1)} opens inside {current[0]}")
            current = (start.group(1).lower(), [line])
        elif current is not None:
            current[1].append(line)
            if SUBCIRCUIT_END.match(line):
                blocks.append(current)
                current = None
        elif SUBCIRCUIT_END.match(line):
            raise KitError(f"{source}:{number}: .ends outside a subcircuit")
        else:
            blocks.append((None, [line]))
    if current is not None:
        raise KitError(f"{source}: subcircuit {current[0]} has no .ends")
    return blocks


def called_subcircuits(blocks, wanted):
    # The subcircuits named in wanted, with every subcircuit that a kept one names in its body.
    bodies = {name: "".join(lines).lower() for name, lines in blocks if name}
    keep, todo = set(), [name for name in bodies if name in wanted]
    while todo:
        name = todo.pop()
        if name in keep:
            continue
        keep.add(name)
        todo.extend(other for other in set(WORD.findall(bodies[name])) & bodies.keys() if other not in keep)
    return keep


def section_lines(library_path, section):
    lines = Path(library_path).read_text().splitlines()
    opening = [i for i, line in enumerate(lines) if line.strip().lower() == f".lib {section}".lower()]
    closing = [i for i, line in enumerate(lines) if line.strip().lower() == f".endl {section}".lower()]
    if len(opening) != 1 or len(closing) != 1 or closing[0] < opening[0]:
        raise KitError(f"{library_path}: no single section {section}")
    return lines[opening[0] + 1:closing[0]]


def trimmed_models_text(kit):
    # The kit's model section for the decks, with the FET model file inlined and cut to the
    # subcircuits that the cells call. Its other includes keep their absolute kit paths.
    library = Path(kit.models_path)
    fet_path = kit.fet_models_path.resolve()
    out = [f"* Generated by dapwis from {library} section {kit.section}, with {kit.fet_models} cut to the",
           "* subcircuits that the kit's cells call. Each deck loads it instead of the kit's section.",
           f".lib {kit.section}"]
    for line in section_lines(library, kit.section):
        include = INCLUDE.match(line)
        if not include and LOADING.match(line):
            raise KitError(f"{library}: section {kit.section} loads a file by a line that is not read: {line.strip()}")
        if not include:
            out.append(line)
            continue
        path = Path(include.group(2))
        path = path if path.is_absolute() else (library.parent / path).resolve()
        if not path.is_file():
            raise KitError(f"{library}: included model file {path} not found")
        if path != fet_path:
            out.append(f'.include "{path}"')
            continue
        wanted = {word.lower() for word in WORD.findall(Path(kit.spice_path).read_text())}
        blocks = subcircuit_blocks(path.read_text(), path)
        keep = called_subcircuits(blocks, wanted)
        if not keep:
            raise KitError(f"{path}: none of its subcircuits is called by the kit's cells")
        out.append(f"* {path}, {len(keep)} of {sum(1 for name, _ in blocks if name)} subcircuits")
        out.extend("".join(lines).rstrip("\n") for name, lines in blocks if name is None or name in keep)
    out.append(f".endl {kit.section}")
    return "\n".join(out) + "\n"


def write_trimmed_models(kit, path):
    # Writes only when the text changes, through a rename, so that workers never read half a file.
    text_ = trimmed_models_text(kit)
    path = Path(path)
    if path.is_file() and path.read_text() == text_:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}")
    partial.write_text(text_)
    os.replace(partial, path)
    return path
