import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from trawlib.checks.consumers import opensta
from trawlib.liberty import LibertyError
from trawlib.reporting import provenance, write_report

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "report_power.tcl"
KINDS = ("internal", "switching", "leakage")
LIMIT_PCT = 1.0
_ANNOTATED = re.compile(r"Annotated (\d+) pin activities\.")
_MARKS = ("trawlib: instances", "trawlib: design")


class StaPowerError(RuntimeError):
    pass


@dataclass
class StaPower:
    instances: dict
    design: dict
    annotated: int


@dataclass
class Row:
    """One figure of one instance, or of the design, on both sides."""

    name: str
    kind: str
    own: float
    sta: float

    @property
    def difference_pct(self):
        return difference_pct(self.own, self.sta)

    @property
    def passed(self):
        return self.difference_pct <= LIMIT_PCT


def difference_pct(own, reference):
    """Own less OpenSTA over OpenSTA; two zeros agree, and a zero against a figure does not."""
    if reference == 0:
        return 0.0 if own == 0 else math.inf
    return abs(own - reference) / abs(reference) * 100


def _figures(entry, where):
    if not isinstance(entry, dict):
        raise StaPowerError(f"{where}: not an object")
    figures = {}
    for kind in KINDS + ("total",):
        value = entry.get(kind)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StaPowerError(f"{where}: no number for {kind}")
        figures[kind] = float(value)
    return figures


def parse_report(text):
    """The instances and design totals of report_tcl's output; any other line fails."""
    lines = text.splitlines()
    annotated = None
    parts = {}
    current = None
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped in _MARKS:
            if stripped in parts:
                raise StaPowerError(f"line {number}: '{stripped}' twice")
            current = stripped
            parts[current] = []
            continue
        match = _ANNOTATED.fullmatch(stripped)
        if match and current is None and annotated is None:
            annotated = int(match.group(1))
            continue
        if current is None:
            raise StaPowerError(f"line {number}: unexpected output from OpenSTA: {stripped}")
        parts[current].append((number, line))
    missing = [mark for mark in _MARKS if mark not in parts]
    if missing:
        raise StaPowerError(f"OpenSTA's output lacks the section '{missing[0]}'")
    if annotated is None:
        raise StaPowerError("OpenSTA did not say how many pin activities it annotated")

    documents = {}
    for mark, numbered in parts.items():
        body = "\n".join(line for _, line in numbered)
        try:
            documents[mark] = json.loads(body)
        except json.JSONDecodeError as error:
            first = numbered[0][0] if numbered else 0
            raise StaPowerError(f"line {first + error.lineno - 1}: not the JSON of report_power: {error.msg}") from None

    listed = documents["trawlib: instances"]
    if not isinstance(listed, list):
        raise StaPowerError("the instance report is not a list")
    instances = {}
    for entry in listed:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise StaPowerError(f"an instance entry has no name: {entry}")
        if name in instances:
            raise StaPowerError(f"instance {name} is reported twice")
        instances[name] = _figures(entry, f"instance {name}")
    design = documents["trawlib: design"]
    if not isinstance(design, dict) or "Total" not in design:
        raise StaPowerError("the design report has no Total")
    return StaPower(instances, _figures(design["Total"], "design Total"), annotated)


def run_sta(liberty, netlist, top, vcd, input_transition_ns, period_ns, script=SCRIPT, load_ff=None):
    """OpenSTA's report of the netlist; load_ff, when given, is set on every output port."""
    settings = {
        "LIBERTY": str(Path(liberty).resolve()), "NETLIST": str(Path(netlist).resolve()), "TOP": top,
        "VCD": str(Path(vcd).resolve()), "INPUT_TRANSITION": f"{input_transition_ns:g}", "PERIOD": f"{period_ns:g}",
    }
    if load_ff is not None:
        settings["LOAD_FF"] = f"{load_ff:.9g}"
    return parse_report(opensta(script, settings, StaPowerError))


def compare(own, sta, instance_names):
    """Rows of every instance and of the design; an instance missing on either side fails."""
    missing = sorted(set(instance_names) - set(sta.instances))
    if missing:
        raise StaPowerError(f"OpenSTA reports no power for {', '.join(missing)}")
    extra = sorted(set(sta.instances) - set(instance_names))
    if extra:
        raise StaPowerError(f"OpenSTA reports instances the netlist lacks: {', '.join(extra)}")
    rows = []
    for name in instance_names:
        figures = own.instances[name]
        for kind in KINDS:
            rows.append(Row(name, kind, figures[kind], sta.instances[name][kind]))
    for kind in KINDS:
        rows.append(Row("design", kind, own.total[kind], sta.design[kind]))
    return rows


def worst(rows):
    return max(rows, key=lambda row: row.difference_pct)


def _watts(value):
    return f"{value:.6e}"


def report_text(command, design, rows, annotated):
    lines = [
        f"# Own power sum against OpenSTA, {design}",
        "",
        provenance(command),
        "",
        f"OpenSTA 3.1.0 `report_power` and `trawlib power` on the same netlist, library and VCD "
        f"({annotated} pin activities annotated by `read_vcd`). A figure passes within {LIMIT_PCT:g} % of "
        "OpenSTA's, and two zeros agree.",
        "",
        "| instance | kind | own W | OpenSTA W | difference % | result |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row.name} | {row.kind} | {_watts(row.own)} | {_watts(row.sta)} | {row.difference_pct:.6f} | "
            f"{'pass' if row.passed else 'miss'} |"
        )
    found = worst(rows)
    lines += ["", f"Worst: {found.name} {found.kind}, {found.difference_pct:.6f} %."]
    return "\n".join(lines) + "\n"


def check(args):
    from trawlib.liberty import parse_file
    from trawlib.power.model import power_sum
    from trawlib.power.netlist import read_netlist
    from trawlib.power.vcd import activities, read_vcd

    library = parse_file(args.liberty)
    netlist = read_netlist(args.netlist)
    vcd = read_vcd(args.vcd)
    own = power_sum(library, netlist, activities(vcd, netlist), args.input_transition)
    sta = run_sta(args.liberty, args.netlist, netlist.module, args.vcd, args.input_transition, args.period)
    rows = compare(own, sta, [instance.name for instance in netlist.instances])
    for row in rows:
        print(f"{row.name:<16} {row.kind:<9} own {_watts(row.own)}  sta {_watts(row.sta)}  "
              f"{row.difference_pct:10.6f} %  {'pass' if row.passed else 'miss'}")
    found = worst(rows)
    misses = [row for row in rows if not row.passed]
    print(f"worst {found.name} {found.kind} {found.difference_pct:.6f} %; "
          f"{len(misses)} of {len(rows)} figures miss {LIMIT_PCT:g} %")
    if args.report:
        command = (f"trawlib check power {args.liberty} {args.netlist} {args.vcd} "
                   f"--input-transition {args.input_transition:g} --period {args.period:g} --report {args.report}")
        write_report(args.report, report_text(command, netlist.module, rows, sta.annotated))
        print(f"wrote {args.report}")
    return 1 if misses else 0


def main(args):
    try:
        return check(args)
    except (StaPowerError, LibertyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
