import argparse
import importlib
import os
import sys

from trawlib.liberty import LibertyError


def _jobs(value):
    count = int(value)
    if count < 1:
        raise argparse.ArgumentTypeError("needs at least one worker")
    return count


def _run(target):
    """A command's function by 'module:function', imported when the command runs."""

    def run(args):
        module, function = target.split(":")
        return getattr(importlib.import_module(module), function)(args)

    return run


_CHECKS = {
    "unseen": "trawlib.checks.unseen:main",
    "second": "trawlib.checks.second:main",
    "complete": "trawlib.checks.complete:main",
    "kit": "trawlib.checks.kit_power:main",
    "power": "trawlib.checks.sta_power:main",
    "paths": "trawlib.study.timed_paths:main",
    "outside": "trawlib.checks.outside:main",
    "leakage": "trawlib.checks.leakage:main",
    "corners": "trawlib.checks.corners:main",
    "sta-corners": "trawlib.checks.sta_corners:main",
}


def _check(args):
    if args.check == "paths" and args.fanout:
        return _run("trawlib.study.fanout_paths:main")(args)
    return _run(_CHECKS[args.check])(args)


def parser():
    top = argparse.ArgumentParser(prog="trawlib", description="Liberty editing and power characterisation")
    commands = top.add_subparsers(dest="command", required=True)

    # liberty commands
    read = commands.add_parser("read", help="parse a Liberty file and print a summary")
    read.add_argument("file")
    read.set_defaults(run=_run("trawlib.liberty.commands:read"))

    roundtrip = commands.add_parser("roundtrip", help="parse, write and parse again; print the first difference")
    roundtrip.add_argument("file")
    roundtrip.set_defaults(run=_run("trawlib.liberty.commands:roundtrip"))

    subset = commands.add_parser("subset", help="the header and the named cells")
    subset.add_argument("file")
    subset.add_argument("--cell", nargs="+", action="extend", required=True)
    subset.add_argument("-o", "--output", required=True)
    subset.set_defaults(run=_run("trawlib.liberty.commands:subset"))

    merge = commands.add_parser("merge", help="one header and the cells of every input")
    merge.add_argument("files", nargs="+")
    merge.add_argument("--name", help="library name (default: the first input's)")
    merge.add_argument("-o", "--output", required=True)
    merge.set_defaults(run=_run("trawlib.liberty.commands:merge"))

    scale = commands.add_parser("scale", help="multiply the tables of the named groups of the named cells")
    scale.add_argument("file")
    scale.add_argument("--cell", nargs="+", action="extend", required=True)
    scale.add_argument("--group", required=True)
    scale.add_argument("--factor", required=True)
    scale.add_argument("-o", "--output", required=True)
    scale.set_defaults(run=_run("trawlib.liberty.commands:scale"))

    set_command = commands.add_parser("set", help="set attributes addressed by group paths")
    set_command.add_argument("file")
    set_command.add_argument("pairs", nargs="+", metavar="PATH VALUE",
                             help="a path such as cell(CELL)/pin(A)/capacitance and its value, once or more")
    set_command.add_argument("-o", "--output", required=True)
    set_command.set_defaults(run=_run("trawlib.liberty.commands:set_value"))

    remove = commands.add_parser("remove", help="remove the attributes or groups addressed by group paths")
    remove.add_argument("file")
    remove.add_argument("paths", nargs="+", metavar="path", help="for example voltage_map(VSS) or cell(sg13g2_inv_1)")
    remove.add_argument("--all", action="store_true", help="remove every match of a path, not exactly one")
    remove.add_argument("-o", "--output", required=True)
    remove.set_defaults(run=_run("trawlib.liberty.commands:remove"))

    # characterisation commands
    jobs_default = os.cpu_count() or 1
    characterize = commands.add_parser("characterize", help="simulate, build and write a config's library")
    characterize.add_argument("config")
    characterize.add_argument("-j", "--jobs", type=_jobs, default=jobs_default)
    characterize.add_argument("--cells", nargs="+")
    characterize.add_argument("--quiet", action="store_true")
    characterize.set_defaults(run=_run("trawlib.characterize.commands:characterize"))

    build = commands.add_parser("build", help="rebuild the library from the raw measurements")
    build.add_argument("config")
    build.set_defaults(run=_run("trawlib.characterize.commands:build"))

    convergence = commands.add_parser("convergence", help="integration-setting study at the grid corners")
    convergence.add_argument("config")
    convergence.add_argument("-j", "--jobs", type=_jobs, default=jobs_default)
    convergence.add_argument("--report", required=True)
    convergence.set_defaults(run=_run("trawlib.characterize.commands:convergence"))

    # the project's checks
    check = commands.add_parser("check", help="the project's own checks")
    checks = check.add_subparsers(dest="check", required=True)
    unseen = checks.add_parser("unseen", help="power tables against ngspice at unseen points")
    unseen.add_argument("config")
    unseen.add_argument("--cells", nargs="+")
    unseen.add_argument("--library")
    unseen.add_argument("-j", "--jobs", type=_jobs, default=jobs_default)
    unseen.add_argument("--report")
    second = checks.add_parser("second", help="library figures against second ngspice simulations")
    second.add_argument("config")
    second.add_argument("--cells", nargs="+")
    second.add_argument("--library")
    complete = checks.add_parser("complete", help="every expected arc is written or pending")
    complete.add_argument("config")
    complete.add_argument("--library")
    complete.add_argument("--pending", default="signoff/pending")
    kit = checks.add_parser("kit", help="rise plus fall power of each group against the shipped tables")
    kit.add_argument("config")
    kit.add_argument("--library")
    kit.add_argument("--cells", nargs="+")
    kit.add_argument("--report")
    kit.add_argument("--leakage-report", help="also compare each state's leakage with the kit's, into this report")
    power_check = checks.add_parser("power", help="the own power sum against OpenSTA's report_power")
    power_check.add_argument("liberty")
    power_check.add_argument("netlist")
    power_check.add_argument("vcd")
    power_check.add_argument("--input-transition", type=float, default=0.1, metavar="NS")
    power_check.add_argument("--period", type=float, default=10.0, metavar="NS",
                             help="period of the virtual clock that read_vcd needs; activities do not depend on it")
    power_check.add_argument("--report")
    paths = checks.add_parser("paths", help="OpenSTA's delay of a sensitised path of each chain against ngspice")
    paths.add_argument("config")
    paths.add_argument("--fanout", action="store_true",
                       help="the paths with fanout of [fanout_paths], one for each input of each cell, and the chains "
                       "with fanout on every net of study/fanout_chains.toml, not the study's chains")
    paths.add_argument("--chains", nargs="+", help="chain names (default: the first [study] timed_paths of the list; "
                       "with --fanout, every path and chain with fanout, a path named CELL_PIN)")
    paths.add_argument("--library")
    paths.add_argument("--step", type=float, metavar="PS", help="largest ngspice time step (default 5, and 1 for the chains with fanout)")
    paths.add_argument("-j", "--jobs", type=_jobs, default=jobs_default)
    paths.add_argument("--report")
    outside = checks.add_parser("outside", help="round trip of the Liberty files of other kits and flows on the machine")
    outside.add_argument("config", help="the folders and the fixed list, for example configs/outside_liberty.toml")
    outside.add_argument("-j", "--jobs", type=_jobs, default=jobs_default)
    outside.add_argument("--pending", default="signoff/pending")
    outside.add_argument("--report")
    leakage = checks.add_parser("leakage", help="state leakage of the library against ngspice operating points")
    leakage.add_argument("config")
    leakage.add_argument("--cells", nargs="+")
    leakage.add_argument("--library")
    leakage.add_argument("-j", "--jobs", type=_jobs, default=jobs_default)
    leakage.add_argument("--pending", default="signoff/pending")
    leakage.add_argument("--report")
    corners = checks.add_parser("corners", help="delay order entry by entry across the corner libraries of one kit")
    corners.add_argument("configs", nargs=3, metavar="CONFIG", help="three configs of one kit, slowest corner first")
    corners.add_argument("--pending", default="signoff/pending")
    corners.add_argument("--report")
    sta_corners = checks.add_parser("sta-corners", help="OpenSTA's worst path and power of a design at every corner")
    sta_corners.add_argument("configs", nargs="+", metavar="CONFIG", help="configs of one kit, one a corner")
    sta_corners.add_argument("--netlist", required=True)
    sta_corners.add_argument("--vcd", required=True)
    sta_corners.add_argument("--input-transition", type=float, default=0.1, metavar="NS")
    sta_corners.add_argument("--period", type=float, default=10.0, metavar="NS", help="the VCD's vector period")
    sta_corners.add_argument("--report")
    check.set_defaults(run=_check)

    # power commands
    vcd = commands.add_parser("vcd", help="simulate a netlist over a vector file and write a VCD for OpenSTA")
    vcd.add_argument("liberty")
    vcd.add_argument("netlist")
    vcd.add_argument("vectors")
    vcd.add_argument("-o", "--output", required=True)
    vcd.set_defaults(run=_run("trawlib.power.commands:vcd"))

    power = commands.add_parser("power", help="OpenSTA's average power of each instance from a VCD")
    power.add_argument("liberty")
    power.add_argument("netlist")
    power.add_argument("vcd")
    power.add_argument("--input-transition", type=float, default=0.0, metavar="NS",
                       help="slew of every primary input (default 0, as OpenSTA without set_input_transition)")
    power.set_defaults(run=_run("trawlib.power.commands:power"))

    # chain energy study
    from trawlib.study.commands import add_parsers as add_study

    study = commands.add_parser("study", help="the chain energy study")
    add_study(study.add_subparsers(dest="study", required=True), jobs_default)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(argv)
    args.argv = argv
    try:
        return args.run(args)
    except LibertyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
