import json
from pathlib import Path


class RawError(ValueError):
    pass


def read_raw(path, cell, config_name):
    """One cell's raw measurements, refused unless they are of that cell and config."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no raw measurements (run trawlib characterize first)")
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RawError(f"{path}: {error}") from None
    if not isinstance(raw, dict) or not isinstance(raw.get("points"), list) or not isinstance(raw.get("pins"), dict):
        raise RawError(f"{path}: garbled raw measurements (no points or pins)")
    names = (raw.get("cell"), raw.get("config"))
    if names != (cell, config_name):
        raise RawError(f"{path} holds {names[0]} of {names[1]}, not {cell} of {config_name}")
    return raw


def write_raw(path, raw):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(json.dumps(raw, indent=1, sort_keys=True))
    temporary.replace(path)
