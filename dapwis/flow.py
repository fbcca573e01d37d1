import hashlib
import json
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit as kitmodule

CORNER = "tt"
WRITTEN_MODELS = {}


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{what} {path} not found")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def load_config(path="flow.toml"):
    return read_toml(path, "configuration")


@dataclass
class Flow:
    config: dict
    kit: kitmodule.Kit
    header: kitmodule.Header
    build: Path
    jobs: int
    cell_set: str = "ci"

    @classmethod
    def open(cls, config_path="flow.toml", build="build", jobs=None, cell_set="ci"):
        config = load_config(config_path)
        kit = kitmodule.Kit.from_config(config)
        header = kitmodule.read_header(kit.liberty_path)
        header.check_units()
        for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                    "output_threshold_pct_rise", "output_threshold_pct_fall"):
            if header.numbers[key] != 50.0:
                raise kitmodule.KitError(f"kit header {key} is {header.numbers[key]}; the pulse decks assume 50")
        return cls(config, kit, header, Path(build), jobs or os.cpu_count() or 1, cell_set)

    def pulse_cells(self, cells):
        # Cells that get pulse tables in this cell set; the others carry delay tables and function only.
        only = self.config["cells"]["nldm_only"]
        if not isinstance(only, dict) or self.cell_set not in only:
            raise ValueError(f"flow configuration: [cells.nldm_only] has no list for the {self.cell_set} set")
        return [cell for cell in cells if cell not in only[self.cell_set]]

    # PATHS

    def corner_dir(self, cell):
        return self.build / CORNER / cell

    def netlist_path(self, cell):
        return self.build / "netlists" / f"{cell}.spice"

    def run_dir(self, stage, cell, job):
        return self.build / "runs" / stage / cell / job

    def liberty_path(self):
        return self.build / "lib" / CORNER / f"dapwis__{self.kit.corner}.lib"

    def verify_dir(self):
        return self.build / "verify"

    @property
    def models_path(self):
        # Written once a process for each kit and build, before any deck names it.
        path = (self.build / "models" / f"{self.kit.section}.lib.spice").resolve()
        key = (tuple(vars(self.kit).values()), path)
        if key not in WRITTEN_MODELS:
            WRITTEN_MODELS[key] = kitmodule.write_trimmed_models(self.kit, path)
        return WRITTEN_MODELS[key]

    # SHARED DECK VALUES

    def deck_values(self, cell_info, title):
        return {
            "title": title,
            "models": str(self.models_path),
            "section": self.kit.section,
            "netlist": str(self.netlist_path(cell_info["cell"]).resolve()),
            "options": "reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear",
            "temp": f"{self.header.temperature:g}",
        }

    # TRANSIENT STEP

    def step_ps(self, deck, ramp_ps, transition_ps):
        return step_rule(self.config["deck"][f"{deck}_step"], ramp_ps, transition_ps)

    # GRID

    def slew_axis(self):
        grid = self.config["grid"]
        return geometric(grid["slew_min_ns"], self.header.numbers["default_max_transition"], grid["points"])

    def load_axis(self, max_load):
        grid = self.config["grid"]
        return geometric(grid["load_min_pf"], max_load, grid["points"])


def geometric(low, high, count):
    return [float(x) for x in np.geomspace(low, high, count)]


def midpoint(a, b):
    return float(np.sqrt(a * b))


def linear(x0, x1, y0, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def step_rule(rule, ramp_ps, transition_ps):
    # A number is a fixed step limit in ps. "auto:N:M" takes the shorter of the input ramp and the
    # expected output transition over N, held between 1 ps and M ps.
    if isinstance(rule, (int, float)) and not isinstance(rule, bool) and rule > 0:
        return float(rule)
    if isinstance(rule, str) and rule.startswith("auto:") and rule.count(":") == 2:
        try:
            divisor, most = (float(part) for part in rule.split(":")[1:])
        except ValueError:
            divisor, most = 0.0, 0.0
        if divisor > 0 and most >= 1:
            return float(min(max(min(ramp_ps, transition_ps) / divisor, 1.0), most))
    raise ValueError(f"step rule {rule!r} is neither a step in ps nor auto:N:M")


def read_spec(path="spec/accuracy.toml"):
    return read_toml(path, "specification")


def delay_bound(path="signoff/dapwis.limits.toml"):
    # The sign-off's bound on delay and transition tables, in percent and ps.
    limits = read_toml(path, "sign-off limits").get("limits", {})
    try:
        percent, picoseconds = float(limits["arc_error_pct"]), float(limits["arc_error_ps"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: no arc_error_pct and arc_error_ps in [limits]") from error
    if percent <= 0 or picoseconds <= 0:
        raise ValueError(f"{path}: arc_error_pct and arc_error_ps must be positive")
    return percent, picoseconds


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def read_json(path, stage):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run the {stage} stage first")
    return json.loads(path.read_text())


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()
