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
    return _numbers(found, names, "measure")


def _numbers(found, names, what):
    """The printed text of each name as a finite number; a missing or garbled one is an error."""
    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise DeckError(f"{what} {name} printed nothing")
        try:
            value = float(text)
        except ValueError:
            raise DeckError(f"{what} {name} printed '{text}'") from None
        if not math.isfinite(value):
            raise DeckError(f"{what} {name} printed '{text}'")
        values[name] = value
    return values


def _ngspice(deck, environment, commands):
    """The ngspice program on one deck in its own folder, fed commands; its output is kept in a .log beside it."""
    try:
        done = subprocess.run(
            ["ngspice", "-p", deck.name], cwd=deck.parent, env=dict(os.environ, **environment),
            input=commands, capture_output=True, text=True,
        )
    except OSError as error:
        raise DeckError(f"{deck.name}: {error}") from None
    deck.with_suffix(".log").write_text(done.stdout + "\n" + done.stderr)
    if done.returncode != 0:
        raise DeckError(f"{deck.name}: ngspice exited with {done.returncode}")
    return done


def _first_error(deck, text):
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise DeckError(f"{deck.name}: {errors[0]}")


def run_deck(deck, environment, max_points):
    """The ngspice program on one deck in its own folder, stopped after max_points time points."""
    done = _ngspice(deck, environment, f"stop after {max_points}\nrun\nquit\n")
    if "condition met: stop" in done.stdout + done.stderr:
        raise DeckError(f"{deck.name}: ngspice stopped the run after {max_points} time points")
    _first_error(deck, done.stderr)
    return done.stdout


_POINT_BEGIN = "trawlib-operating-point-begin"
_POINT_END = "trawlib-operating-point-end"
_PROMPT = re.compile(r"^ngspice \d+ -> (.*)$")
_VECTOR = re.compile(r"^\s*(\S+) = (\S+)\s*$")


def operating_point_commands(names):
    """Commands that run the operating point and print each named vector between two markers.

    One print a vector keeps each command line short on decks of many instances.
    """
    lines = ["set numdgt=10", "op", f"echo {_POINT_BEGIN}"]
    lines += [f"print {name}" for name in names]
    lines += [f"echo {_POINT_END}", "quit"]
    return "\n".join(lines) + "\n"


def read_operating_point(text, names):
    """Values of the named vectors between the markers; a missing, repeated, garbled or unknown line is an error."""
    # the marked section
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == _POINT_BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == _POINT_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise DeckError("ngspice printed no operating point")

    # every line of it
    commands = set(operating_point_commands(names).splitlines())
    wanted = {name.lower() for name in names}
    found = {}
    for line in lines[begins[0] + 1:ends[0]]:
        if not line.strip():
            continue
        prompt = _PROMPT.match(line)
        if prompt is not None and prompt.group(1).strip() in commands:
            continue
        match = _VECTOR.match(line)
        if match is None:
            raise DeckError(f"unparsed line in the operating point: '{line.strip()}'")
        name = match.group(1).lower()
        if name not in wanted:
            raise DeckError(f"operating point printed {name}, which was not asked for")
        if name in found:
            raise DeckError(f"operating point printed {name} twice")
        found[name] = match.group(2)

    # finite numbers
    return _numbers(found, names, "operating point vector")


def run_operating_point(deck, environment, names):
    """The ngspice program on one deck's DC operating point, and the named vectors it printed.

    The deck's folder must hold the .spiceinit the kit needs.
    """
    done = _ngspice(deck, environment, operating_point_commands(names))
    _first_error(deck, done.stdout + "\n" + done.stderr)
    return read_operating_point(done.stdout, names)
