import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from trawlib.characterize import config as config_module
from trawlib.checks.consumers import opensta
from trawlib.checks.sta_power import KINDS, LIMIT_PCT, StaPowerError, _figures, difference_pct
from trawlib.liberty import LibertyError
from trawlib.reporting import provenance, write_report

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "corners.tcl"
_ANNOTATED = re.compile(r"Annotated (\d+) pin activities\.")
_PATH = re.compile(r"trawlib: path (\S+) (\S+) (\S+) (\S+)")
_POWER = re.compile(r"trawlib: power (\S+)")


class StaCornersError(RuntimeError):
    pass


@dataclass
class Corner:
    """OpenSTA's worst unconstrained path and the design's power at one corner."""

    name: str
    arrival_s: float
    start: str
    end: str
    power: dict


def _arrival(text, number):
    try:
        value = float(text)
    except ValueError:
        raise StaCornersError(f"line {number}: arrival '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise StaCornersError(f"line {number}: arrival {text} is not a positive time")
    return value


def parse_report(text, names):
    """Each corner's path and power from the script's output; a line of any other kind fails.

    The activities are read again before each corner's power, so each corner has its count of annotated pins.
    """
    paths, bodies = {}, {}
    counts = []
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        # OpenSTA's count ends a power report as a path line does
        match = _ANNOTATED.fullmatch(stripped)
        if match:
            counts.append(int(match.group(1)))
            current = None
            continue
        match = _PATH.fullmatch(stripped)
        if match:
            name = match.group(1)
            if name not in names or name in paths:
                raise StaCornersError(f"line {number}: a path of corner '{name}' is not expected")
            paths[name] = (_arrival(match.group(2), number), match.group(3), match.group(4))
            current = None
            continue
        match = _POWER.fullmatch(stripped)
        if match:
            name = match.group(1)
            if name not in names or name in bodies:
                raise StaCornersError(f"line {number}: a power report of corner '{name}' is not expected")
            current = name
            bodies[name] = []
            continue
        if current is None:
            raise StaCornersError(f"line {number}: unexpected output from OpenSTA: {stripped}")
        bodies[current].append(line)

    if len(counts) != len(names) or len(set(counts)) != 1:
        raise StaCornersError(f"OpenSTA annotated pin activities {len(counts)} times ({counts}), where each of the "
                              f"{len(names)} corners needs one and the same count")
    annotated = counts[0]
    corners = []
    for name in names:
        if name not in paths:
            raise StaCornersError(f"OpenSTA reports no path at corner {name}")
        if name not in bodies:
            raise StaCornersError(f"OpenSTA reports no power at corner {name}")
        try:
            document = json.loads("\n".join(bodies[name]))
        except json.JSONDecodeError as error:
            raise StaCornersError(f"corner {name}: not the JSON of report_power: {error.msg}") from None
        if not isinstance(document, dict) or "Total" not in document:
            raise StaCornersError(f"corner {name}: the power report has no Total")
        try:
            power = _figures(document["Total"], f"corner {name} Total")
        except StaPowerError as error:
            raise StaCornersError(str(error)) from None
        arrival, start, end = paths[name]
        corners.append(Corner(name, arrival, start, end, power))
    return corners, annotated


def run(libraries, netlist, top, vcd, input_transition_ns, period_ns, script=SCRIPT):
    """OpenSTA's path and power at each (corner, library), in the given order."""
    settings = {
        "CORNERS": " ".join(f"{name} {Path(path).resolve()}" for name, path in libraries),
        "NETLIST": str(Path(netlist).resolve()), "TOP": top, "VCD": str(Path(vcd).resolve()),
        "INPUT_TRANSITION": f"{input_transition_ns:g}", "PERIOD": f"{period_ns:g}",
    }
    output = opensta(script, settings, StaCornersError)
    return parse_report(output, [name for name, _ in libraries])


def libraries_of(paths):
    """(corner, library) of each config; the kit must be one and the corner names distinct."""
    pairs, kits = [], set()
    for path in paths:
        config = config_module.load(path)
        kits.add(config.data["kit"])
        pairs.append((config.section("corner")["name"], config.library_path()))
    if len(kits) != 1:
        raise StaCornersError(f"the configs name more than one kit: {', '.join(sorted(kits))}")
    names = [name for name, _ in pairs]
    if len(set(names)) != len(names):
        raise StaCornersError(f"corner names repeat: {', '.join(names)}")
    for _, library in pairs:
        if not Path(library).is_file():
            raise StaCornersError(f"{library}: no such library")
    return pairs


def own_totals(libraries, netlist_path, vcd_path, input_transition_ns):
    """The own power sum of the design with each corner's library, by kind."""
    from trawlib.liberty import parse_file
    from trawlib.power.model import power_sum
    from trawlib.power.netlist import read_netlist
    from trawlib.power.vcd import activities, read_vcd

    netlist = read_netlist(netlist_path)
    toggles = activities(read_vcd(vcd_path), netlist)
    return {name: power_sum(parse_file(path), netlist, toggles, input_transition_ns).total for name, path in libraries}


def misses(corners, own):
    """Each (corner, kind) whose OpenSTA figure lies more than the limit from the own sum."""
    found = []
    for corner in corners:
        for kind in KINDS:
            difference = difference_pct(own[corner.name][kind], corner.power[kind])
            if difference > LIMIT_PCT:
                found.append((corner.name, kind, difference))
    return found


def report_text(command, top, corners, annotated, own):
    lines = [
        f"# OpenSTA at every corner, {top}",
        "",
        provenance(command),
        "",
        f"OpenSTA 3.1.0 read the libraries with `define_corners` in one run (`sta/corners.tcl`) and printed no "
        f"warning. `read_vcd` annotated {annotated} pin activities before each corner's power. The path is the worst "
        f"unconstrained one. Each kind of power is compared with the own power sum of the corner's library, "
        f"{LIMIT_PCT:g} %.",
        "",
        "| corner | worst path ps | from | to | kind | OpenSTA W | own W | difference % |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for kind in KINDS:
            difference = difference_pct(own[corner.name][kind], corner.power[kind])
            lines.append(
                f"| {corner.name} | {corner.arrival_s * 1e12:.2f} | {corner.start} | {corner.end} | {kind} | "
                f"{corner.power[kind]:.6e} | {own[corner.name][kind]:.6e} | {difference:.6f} |"
            )
    found = misses(corners, own)
    lines += ["", f"{len(found)} of {len(corners) * len(KINDS)} figures miss {LIMIT_PCT:g} %."]
    return "\n".join(lines) + "\n"


def check(args):
    from trawlib.power.netlist import read_netlist

    libraries = libraries_of(args.configs)
    top = read_netlist(args.netlist).module
    corners, annotated = run(libraries, args.netlist, top, args.vcd, args.input_transition, args.period)
    own = own_totals(libraries, args.netlist, args.vcd, args.input_transition)
    for corner in corners:
        print(f"{corner.name:<6} worst path {corner.arrival_s * 1e12:9.2f} ps  {corner.start} to {corner.end}  "
              f"power {corner.power['total']:.6e} W, own sum {own[corner.name]['total']:.6e} W")
    found = misses(corners, own)
    for name, kind, difference in found:
        print(f"miss: {name} {kind} {difference:.6f} % from the own power sum")
    if args.report:
        command = (f"trawlib check sta-corners {' '.join(args.configs)} --netlist {args.netlist} --vcd {args.vcd} "
                   f"--input-transition {args.input_transition:g} --period {args.period:g} --report {args.report}")
        write_report(args.report, report_text(command, top, corners, annotated, own))
        print(f"wrote {args.report}")
    return 1 if found else 0


def main(args):
    try:
        return check(args)
    except (StaCornersError, StaPowerError, LibertyError, config_module.ConfigError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
