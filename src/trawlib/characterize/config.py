import os
import string
import tomllib
from dataclasses import dataclass
from pathlib import Path

from trawlib.spice.deck import dc_source, spiceinit_text


class ConfigError(ValueError):
    pass


_SECTIONS = {
    "kit_files": ("liberty", "lef", "spiceinit", "netlist"),
    "corner": ("name", "models", "section", "vdd", "temp"),
    "supplies": ("power", "ground"),
    "templates": ("delay", "power", "hidden", "indices"),
    "simulation": (
        "method", "reltol", "chgtol", "trtol", "gmin", "step_fraction", "step_ceiling_ns", "fine_span_ns", "breakpoint_steps",
        "settle_step_ns", "max_time_points", "settle_energy_fj", "settle_current_fraction", "window_doublings",
        "settle_base_ns", "settle_ns_per_pf", "window_ladder",
    ),
    "refinement": ("rounds", "values_per_axis", "probes", "timing_pct", "timing_ps", "energy_pct", "energy_fj"),
    "acceptance": ("timing_pct", "timing_ps", "energy_pct", "energy_fj"),
    "grouping": ("energy_pct", "energy_fj"),
    "leakage": ("gmin",),
    "unseen": ("seed", "points", "bound_pct", "bound_fj"),
    "study": (
        "seed", "chains", "ci_chains", "shortest", "longest", "least_per_cell", "vectors", "spacing_ns",
        "ramp_ns", "last_load_ff", "timed_paths", "timed_bound_pct", "shifted",
    ),
    "fanout_paths": ("driver", "loads", "bound_pct", "pin_loaded_bound_pct"),
}
# sections keyed by kit names
_FREE = ("environment",)
# sections a library may go without: the chain study, the paths with fanout
_OPTIONAL = ("study", "fanout_paths")
_TOP = ("name", "library", "kit", "cells", "signoff")
_KITS = ("ihp-sg13g2", "sky130hd")
# where a cell's first grid comes from
_INDICES = ("template", "cell")


def expand(text):
    try:
        return string.Template(text).substitute(os.environ)
    except KeyError as missing:
        raise ConfigError(f"'{text}' names {missing}, which is not set in the environment") from None


@dataclass(frozen=True)
class Supply:
    """A supply or bias pin of the cells and the level its deck source holds."""

    pin: str
    volts: float
    power: bool

    @property
    def node(self):
        return self.pin.lower()

    @property
    def source(self):
        return f"v{self.node}"


@dataclass
class Config:
    path: Path
    data: dict

    @property
    def name(self):
        return self.data["name"]

    @property
    def cells(self):
        return list(self.data["cells"])

    def section(self, name):
        if name not in self.data:
            raise ConfigError(f"{self.path}: no section [{name}]")
        return self.data[name]

    def kit_file(self, key, **fields):
        return Path(expand(self.data["kit_files"][key].format(**fields)))

    def netlist(self, cell):
        return self.kit_file("netlist", cell=cell)

    @property
    def vdd(self):
        return float(self.data["corner"]["vdd"])

    @property
    def supplies(self):
        """Power pins at VDD, then ground pins at 0 V, each in the order the config lists them."""
        supplies = self.data["supplies"]
        return ([Supply(pin, self.vdd, True) for pin in supplies["power"]]
                + [Supply(pin, 0.0, False) for pin in supplies["ground"]])

    @property
    def power_supplies(self):
        return [supply for supply in self.supplies if supply.power]

    @property
    def primary_power(self):
        return self.data["supplies"]["power"][0]

    @property
    def primary_ground(self):
        return self.data["supplies"]["ground"][0]

    def supply_lines(self):
        return "\n".join(dc_source(supply.source, supply.node, supply.volts) for supply in self.supplies)

    @property
    def environment(self):
        return dict(self.data.get("environment", {}))

    def spiceinit(self):
        return spiceinit_text(self.kit_file("spiceinit"))

    def model_fields(self):
        """Fields every deck template takes for the corner's models and temperature."""
        corner = self.data["corner"]
        return {"corner": corner["name"], "models": expand(corner["models"]), "section": corner["section"],
                "temp": corner["temp"]}

    def short_name(self, cell):
        """A cell's name less the prefix that every cell of the config shares."""
        prefix = os.path.commonprefix(self.cells)
        prefix = prefix[:prefix.rfind("_") + 1]
        return cell[len(prefix):] or cell

    def run_dir(self, cell):
        return Path("build/run") / self.name / cell

    def raw_path(self, cell):
        return Path("build/raw") / self.name / f"{cell}.json"

    def library_path(self):
        return Path("build/lib") / f"{self.data['library']}.lib"

    def study_dir(self):
        return Path("study") / self.name

    def study_build_dir(self):
        return Path("build/study") / self.name


# keys of a sample config
_SAMPLE = ("base", "library", "cells")


def _read(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such config") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def _sample(path, data):
    unknown = set(data) - set(_SAMPLE)
    if unknown:
        raise ConfigError(f"{path}: a config with a base may set only {list(_SAMPLE)}, not {sorted(unknown)}")
    missing = [key for key in _SAMPLE if key not in data]
    if missing:
        raise ConfigError(f"{path}: a config with a base lacks {missing}")
    base_path = path.parent / data["base"]
    base = _read(base_path)
    if "base" in base:
        raise ConfigError(f"{path}: its base {base_path} has a base of its own")
    if data["library"] == base.get("library"):
        raise ConfigError(f"{path}: names the library of its base, {data['library']}")
    outside = [cell for cell in data["cells"] if cell not in base.get("cells", [])]
    if outside:
        raise ConfigError(f"{path}: cells {outside} are not in its base {base_path}")
    return {**base, "library": data["library"], "cells": data["cells"]}


def load(path):
    path = Path(path)
    data = _read(path)
    if "base" in data:
        data = _sample(path, data)

    # top-level keys
    unknown = set(data) - set(_TOP) - set(_SECTIONS) - set(_FREE)
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)}")
    for key in _TOP:
        if key not in data:
            raise ConfigError(f"{path}: missing key '{key}'")

    # required sections
    for section, keys in _SECTIONS.items():
        if section not in data and section in _OPTIONAL:
            continue
        if section not in data:
            raise ConfigError(f"{path}: missing section [{section}]")
        missing = [key for key in keys if key not in data[section]]
        extra = [key for key in data[section] if key not in keys]
        if missing:
            raise ConfigError(f"{path}: [{section}] lacks {missing}")
        if extra:
            raise ConfigError(f"{path}: [{section}] has unknown keys {extra}")

    # kit and cells
    if data["kit"] not in _KITS:
        raise ConfigError(f"{path}: kit '{data['kit']}' is not one of {list(_KITS)}")
    if not data["cells"]:
        raise ConfigError(f"{path}: no cells")
    if data["templates"]["indices"] not in _INDICES:
        raise ConfigError(f"{path}: [templates] indices must be one of {list(_INDICES)}, "
                          f"not {data['templates']['indices']!r}")

    # supply pins
    supplies = data["supplies"]
    for role in ("power", "ground"):
        pins = supplies[role]
        if not isinstance(pins, list) or not pins or not all(isinstance(pin, str) and pin for pin in pins):
            raise ConfigError(f"{path}: [supplies] {role} must list one pin name or more")
    pins = [pin.lower() for pin in supplies["power"] + supplies["ground"]]
    if len(set(pins)) != len(pins):
        raise ConfigError(f"{path}: [supplies] names a pin twice")

    # environment strings
    for name, value in data.get("environment", {}).items():
        if not isinstance(value, str):
            raise ConfigError(f"{path}: [environment] {name} must be a string")
    return Config(path, data)
