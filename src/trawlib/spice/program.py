import math
import os
import re
import subprocess


class DeckError(ValueError):
    pass


_HEADER = "Measurements for Transient Analysis"
_MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def read_measures(text, names):
    """Values of the named measures in ngspice's batch output; any missing or garbled one is an error."""
    if _HEADER not in text:
        raise DeckError("ngspice printed no transient measurements")
    found = {}
    for line in text.split(_HEADER, 1)[1].splitlines():
        match = _MEASURE.match(line)
        if match is None:
            continue
        name = match.group(1).lower()
        if name in names:
            if name in found:
                raise DeckError(f"measure {name} printed twice")
            found[name] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise DeckError(f"measure {name} printed nothing")
        try:
            value = float(found[name])
        except ValueError:
            raise DeckError(f"measure {name} printed '{found[name]}'") from None
        if not math.isfinite(value):
            raise DeckError(f"measure {name} printed '{found[name]}'")
        values[name] = value
    return values


def run_deck(deck, environment, max_points):
    """The ngspice program on one deck in its own folder, stopped after max_points time points."""
    try:
        done = subprocess.run(
            ["ngspice", "-p", deck.name], cwd=deck.parent, env=dict(os.environ, **environment),
            input=f"stop after {max_points}\nrun\nquit\n", capture_output=True, text=True,
        )
    except OSError as error:
        raise DeckError(f"{deck.name}: {error}") from None
    if "condition met: stop" in done.stdout + done.stderr:
        raise DeckError(f"{deck.name}: ngspice stopped the run after {max_points} time points")
    deck.with_suffix(".log").write_text(done.stdout + "\n" + done.stderr)
    if done.returncode != 0:
        raise DeckError(f"{deck.name}: ngspice exited with {done.returncode}")
    errors = [line.strip() for line in done.stderr.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise DeckError(f"{deck.name}: {errors[0]}")
    return done.stdout
