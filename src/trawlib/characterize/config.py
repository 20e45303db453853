import os
import string
import tomllib
from dataclasses import dataclass
from pathlib import Path


class ConfigError(ValueError):
    pass


_SECTIONS = {
    "kit_files": ("liberty", "lef", "spiceinit", "netlist"),
    "corner": ("name", "models", "section", "vdd", "temp"),
    "templates": ("delay", "power", "hidden"),
    "simulation": (
        "method", "reltol", "chgtol", "trtol", "step_fraction", "step_ceiling_ns", "fine_span_ns", "breakpoint_steps",
        "settle_step_ns", "max_time_points", "settle_energy_fj", "settle_current_fraction", "window_doublings",
        "settle_base_ns", "settle_ns_per_pf", "window_ladder",
    ),
    "refinement": ("rounds", "values_per_axis", "probes", "timing_pct", "timing_ps", "energy_pct", "energy_fj"),
    "acceptance": ("timing_pct", "timing_ps", "energy_pct", "energy_fj"),
    "grouping": ("energy_pct", "energy_fj"),
    "unseen": ("seed", "points", "bound_pct", "bound_fj"),
    "study": (
        "seed", "chains", "ci_chains", "shortest", "longest", "least_per_cell", "vectors", "spacing_ns",
        "ramp_ns", "last_load_ff", "timed_paths", "timed_bound_pct",
    ),
}
_TOP = ("name", "library", "kit", "cells", "signoff")
_KITS = ("ihp-sg13g2",)


def expand(text):
    try:
        return string.Template(text).substitute(os.environ)
    except KeyError as missing:
        raise ConfigError(f"'{text}' names {missing}, which is not set in the environment") from None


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
        return self.data[name]

    def kit_file(self, key, **fields):
        return Path(expand(self.data["kit_files"][key].format(**fields)))

    def netlist(self, cell):
        return self.kit_file("netlist", cell=cell)

    @property
    def vdd(self):
        return float(self.data["corner"]["vdd"])

    def run_dir(self, cell):
        return Path("build/run") / self.name / cell

    def raw_path(self, cell):
        return Path("build/raw") / self.name / f"{cell}.json"

    def library_path(self):
        return Path("build/lib") / f"{self.data['library']}.lib"


# a sample names its own library and cells and takes every other setting from its base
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

    unknown = set(data) - set(_TOP) - set(_SECTIONS)
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)}")
    for key in _TOP:
        if key not in data:
            raise ConfigError(f"{path}: missing key '{key}'")
    for section, keys in _SECTIONS.items():
        if section not in data:
            raise ConfigError(f"{path}: missing section [{section}]")
        missing = [key for key in keys if key not in data[section]]
        extra = [key for key in data[section] if key not in keys]
        if missing:
            raise ConfigError(f"{path}: [{section}] lacks {missing}")
        if extra:
            raise ConfigError(f"{path}: [{section}] has unknown keys {extra}")
    if data["kit"] not in _KITS:
        raise ConfigError(f"{path}: kit '{data['kit']}' is not one of {list(_KITS)}")
    if not data["cells"]:
        raise ConfigError(f"{path}: no cells")
    return Config(path, data)
