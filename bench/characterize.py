import argparse
import json
import os
import platform
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from trawlib.characterize import config as config_module  # noqa: E402
from trawlib.reporting import commit, provenance, write_report  # noqa: E402

TITLE = "# Characterisation benchmark"
HEAD = (
    "Each section holds the last run of `bench/characterize.py` on one config. A run replaces the section of "
    "its own config and leaves the others as they stand."
)
GOAL_WALL_S = 600
GOAL_EFFICIENCY = 0.8


def bench_config(config, name):
    # a copy under its own name leaves build/raw of the project's config alone
    # a sample config names only its base, library and cells, so the copy is its base's text with the sample's cells
    source = Path(config.path)
    base = tomllib.loads(source.read_text()).get("base")
    if base is not None:
        source = source.parent / base
    lines = []
    for line in source.read_text().splitlines():
        if line.startswith("name = "):
            line = f'name = "{name}"'
        elif line.startswith("library = "):
            line = f'library = "{name}"'
        elif line.startswith("cells = "):
            line = "cells = [" + ", ".join(f'"{cell}"' for cell in config.cells) + "]"
        lines.append(line)
    path = ROOT / "build/bench" / f"{name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    copy = config_module.load(path)
    if (copy.name, copy.cells) != (name, config.cells):
        raise SystemExit(f"{path}: the copy of {config.path} does not name {name} and its cells")
    return path


def machine_seconds():
    """Busy and stolen CPU seconds of the whole machine since boot, from the first line of /proc/stat."""
    fields = Path("/proc/stat").read_text().splitlines()[0].split()
    if fields[0] != "cpu" or len(fields) < 9:
        raise SystemExit(f"/proc/stat: unexpected first line {' '.join(fields)}")
    user, nice, system, idle, iowait, irq, softirq, steal = (int(field) for field in fields[1:9])
    tick = os.sysconf("SC_CLK_TCK")
    return (user + nice + system + irq + softirq) / tick, steal / tick


def timed(command):
    # CPU of the whole process tree, read once it ends
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    busy_before, steal_before = machine_seconds()
    started = time.perf_counter()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.perf_counter() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    busy_after, steal_after = machine_seconds()
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if run.returncode not in (0, 1):
        raise SystemExit(f"{' '.join(command)} exited {run.returncode}:\n{run.stderr[-3000:]}")
    # what the rest of the machine used meanwhile, and what the hypervisor took from it
    machine = {"others": busy_after - busy_before - cpu, "steal": steal_after - steal_before}
    return wall, cpu, run, machine


def characterise(config, cells_of_config, jobs):
    wall, cpu, run, machine = timed([sys.executable, "-m", "trawlib", "characterize", str(config), "-j", str(jobs),
                                     "--quiet"])
    if run.returncode != 0:
        raise SystemExit(f"characterize -j {jobs} failed:\n{run.stdout[-2000:]}\n{run.stderr[-3000:]}")
    cells = {}
    name = Path(config).stem
    for cell in cells_of_config:
        raw = json.loads((ROOT / "build/raw" / name / f"{cell}.json").read_text())
        cells[cell] = {
            "points": len(raw["points"]),
            "transients": raw["transients"],
            "ngspice_cpu": raw["cpu_seconds"],
            "doubled": raw["doubled"],
            "failed": sum(1 for record in raw["points"] if record["status"] != "ok"),
            "model_loads": raw["model_loads"],
            "children": raw["children"],
        }
    return {"wall": wall, "cpu": cpu, "jobs": jobs, "cells": cells, "machine": machine, "output": run.stdout}


def unseen(config, cells, jobs):
    report = ROOT / "build/bench" / f"unseen_{Path(config).stem}.md"
    wall, cpu, run, machine = timed([sys.executable, "-m", "trawlib", "check", "unseen", str(config), "-j", str(jobs),
                                     "--report", str(report)])
    points = 0
    if report.is_file():
        points = sum(1 for line in report.read_text().splitlines() if line.split(" | ")[0][2:] in cells)
    loads = [int(match) for match in re.findall(r"(\d+) model loads?", run.stderr)]
    return {"wall": wall, "cpu": cpu, "jobs": jobs, "rows": points, "passed": run.returncode == 0, "machine": machine,
            "model_loads": loads, "tail": run.stdout.strip().splitlines()[-1:] if run.stdout.strip() else []}


def unseen_plan(config):
    """Transients and simulated time that the unseen-point check plans for each cell."""
    from trawlib.checks.unseen import plan_cell
    from trawlib.liberty import parse_file

    loaded = config_module.load(config)
    library = parse_file(ROOT / "build/lib" / f"{loaded.data['library']}.lib")
    plan = {}
    for cell in loaded.cells:
        job = plan_cell(loaded, library, cell)[0]
        plan[cell] = (len(job.transients), sum(4 * transient.window for transient in job.transients))
    return plan


def loads_text(loads):
    return ", ".join(str(load) for load in sorted(set(loads))) if loads else "not reported"


def machine_text(timing):
    machine = timing.get("machine")
    if machine is None:
        return "not read | not read"
    return f"{machine['others']:.0f} s | {machine['steal']:.0f} s"


def efficiency(result):
    return result["cpu"] / (result["wall"] * result["jobs"])


def sections(text):
    """The lines ahead of the first section, and each section's heading with its text."""
    head, found = [], {}
    current = None
    for line in text.splitlines():
        if line.startswith("## "):
            current = line[3:].strip()
            if current in found:
                raise SystemExit(f"the report holds two sections {current}")
            found[current] = [line]
        elif current is None:
            head.append(line)
        else:
            found[current].append(line)
    return "\n".join(head).strip(), {name: "\n".join(lines).strip() for name, lines in found.items()}


def merged_report(path, name, section):
    """The report at path with the section of name replaced, or added after the others."""
    head, found = sections(path.read_text()) if path.is_file() else ("", {})
    found[name] = f"## {name}\n\n{section.strip()}"
    return "\n\n".join([head or f"{TITLE}\n\n{HEAD}", *found.values()]) + "\n"


def main():
    options = argparse.ArgumentParser(description="characterisation and unseen-point check of the cells of a config")
    options.add_argument("--config", required=True)
    options.add_argument("--jobs", type=int, nargs="+", default=[8, 2])
    options.add_argument("--unseen", type=int, nargs="*", default=None,
                         help="the -j values whose runs also time the unseen-point check (default: all)")
    options.add_argument("--report", help="write the tables to this Markdown file")
    options.add_argument("--saved", action="store_true",
                         help="report the runs saved in build/bench by earlier invocations instead of running")
    args = options.parse_args()
    config = config_module.load(args.config)
    # a sample config shares its base's name, so its file names the section and the copies
    section = Path(args.config).stem

    runs = []
    for jobs in args.jobs:
        name = f"{section}_j{jobs}"
        saved = ROOT / "build/bench" / f"{name}.json"
        if args.saved:
            result = json.loads(saved.read_text())
            if list(result["cells"]) != config.cells:
                raise SystemExit(f"{saved} holds cells {list(result['cells'])}, not those of {args.config}")
        else:
            copy = bench_config(config, name)
            started = commit()
            result = characterise(copy, config.cells, jobs)
            saved.write_text(json.dumps(dict(result, commit=started), indent=1))
            if args.unseen is None or jobs in args.unseen:
                result["unseen"] = unseen(copy, config.cells, jobs)
            else:
                result["unseen_plan"] = unseen_plan(copy)
            result["commit"] = started
            result["finished"] = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
            result["affinity"] = len(os.sched_getaffinity(0))
            saved.write_text(json.dumps(result, indent=1))
        runs.append(result)
        print(f"-j {jobs}: characterisation {result['wall']:.0f} s wall, efficiency {efficiency(result):.2f}", flush=True)

    first = runs[0]
    lines = [
        provenance("python bench/characterize.py " + " ".join(sys.argv[1:])),
        "",
        f"Machine: {os.cpu_count()} processors, {platform.processor() or platform.machine()}. "
        f"Each run characterises the cells of {section} afresh, and where the table gives its figures, then "
        "runs the unseen-point check on the library it wrote. CPU is that of the whole process tree; efficiency is "
        "CPU over wall time times the jobs. Other CPU is what the rest of the machine used meanwhile, and steal is the "
        "time the hypervisor took from the machine's processors, both read from /proc/stat, the first less the "
        "run's own CPU.",
        "",
        "| Run | Commit | Processors | Wall | CPU | Efficiency | Transients | CPU a transient (whole tree) "
        "| Model loads a cell | Other CPU | Steal |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in runs:
        transients = sum(cell["transients"] for cell in result["cells"].values())
        loads = {cell["model_loads"] for cell in result["cells"].values()}
        lines.append(
            f"| characterize -j {result['jobs']} | {result['commit']} | {result['affinity']} "
            f"| {result['wall']:.0f} s | {result['cpu']:.0f} s "
            f"| {efficiency(result):.2f} | {transients} | {1000 * result['cpu'] / transients:.0f} ms "
            f"| {loads_text(sorted(loads))} | {machine_text(result)} |"
        )
        check = result.get("unseen")
        if check is None:
            lines.append(f"| check unseen -j {result['jobs']} | not run | | | | | | | | | |")
            continue
        lines.append(
            f"| check unseen -j {check['jobs']} | {result['commit']} | {result['affinity']} "
            f"| {check['wall']:.0f} s | {check['cpu']:.0f} s "
            f"| {efficiency(check):.2f} | {check['rows']} table rows, {'pass' if check['passed'] else 'miss'} | "
            f"| {loads_text(check.get('model_loads', []))} | {machine_text(check)} |"
        )
    lines += [
        "",
        f"Per cell, run with -j {first['jobs']}:",
        "",
        "| Cell | Points | Transients | ngspice CPU | CPU a transient | Doubled | Failed | Children |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell, figures in first["cells"].items():
        lines.append(
            f"| {cell} | {figures['points']} | {figures['transients']} | {figures['ngspice_cpu']:.0f} s "
            f"| {1000 * figures['ngspice_cpu'] / figures['transients']:.0f} ms | {figures['doubled']} "
            f"| {figures['failed']} | {figures['children']} |"
        )
    plans = [result["unseen_plan"] for result in runs if "unseen_plan" in result]
    if plans:
        lines += [
            "",
            "The unseen-point check was not run here. It plans these transients, "
            "each with a window four times the longest segment of the characterised points around it:",
            "",
            "| Cell | Unseen transients | Simulated time |",
            "|---|---|---|",
        ]
        for cell, (count, simulated_ns) in plans[0].items():
            lines.append(f"| {cell} | {count} | {simulated_ns / 1000:.1f} us |")
    wall8 = [result["wall"] for result in runs if result["jobs"] == 8]
    measured = [cell["model_loads"] for result in runs for cell in result["cells"].values()]
    measured += [load for result in runs for load in result.get("unseen", {}).get("model_loads", [])]
    lowest = min(efficiency(result) for result in runs)
    lines += [
        "",
        f"Goals: the cells of {section} in under {GOAL_WALL_S // 60} minutes wall at -j 8 "
        f"({'met' if wall8 and wall8[0] < GOAL_WALL_S else 'not met' if wall8 else 'not run'}); one model load a cell "
        f"({'met' if measured and set(measured) == {1} else 'not met'}, counted by each session's sources in the "
        f"workers and their children); efficiency at least {GOAL_EFFICIENCY} "
        f"({'met' if lowest >= GOAL_EFFICIENCY else 'not met'}).",
    ]
    text = "\n".join(lines) + "\n"
    print(text)
    if args.report:
        report = Path(args.report)
        write_report(report, merged_report(report, section, text))
        print(f"wrote the {section} section of {args.report}")


if __name__ == "__main__":
    main()
