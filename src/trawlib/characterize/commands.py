import sys
from pathlib import Path

from trawlib.characterize import config as config_module
from trawlib.characterize.kit import Kit
from trawlib.characterize.convergence import run_study
from trawlib.characterize.library import write_library
from trawlib.characterize.run import simulate_cells


def _written(config, kit):
    path, library, missing = write_library(config, kit)
    print(f"wrote {path} ({len(library.groups('cell'))} cells)")
    for item in missing:
        print(f"left out: {item.row()}")
    return 0


def characterize(args):
    config = config_module.load(args.config)
    cells = args.cells or config.cells
    unknown = [cell for cell in cells if cell not in config.cells]
    if unknown:
        print(f"error: {', '.join(unknown)} not in {args.config}", file=sys.stderr)
        return 1

    # kit cells, checked first
    kit = Kit(config)
    for cell in cells:
        kit.cell(cell)
    results = simulate_cells(config.path, cells, args.jobs, quiet=args.quiet)

    # summary per cell
    total = sum(result["transients"] for result in results)
    seconds = sum(result["cpu_seconds"] for result in results)
    for result in results:
        print(f"{result['cell']}: {result['transients']} transients, {result['cpu_seconds']:.1f} s CPU in ngspice, "
              f"{result['doubled']} points doubled, {result['failed']} failed points, "
              f"{result['model_loads']} model load, {result['children']} children")
    if total:
        print(f"all: {total} transients, {seconds:.1f} s CPU, {1000 * seconds / total:.1f} ms a transient")
    return _written(config, kit)


def build(args):
    config = config_module.load(args.config)
    return _written(config, Kit(config))


def convergence(args):
    return run_study(config_module.load(args.config), args.jobs, Path(args.report))
