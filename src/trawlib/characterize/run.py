import json
import multiprocessing
import os
import sys
import queue
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from trawlib.characterize import config as config_module
from trawlib.characterize import model
from trawlib.characterize.kit import Kit
from trawlib.characterize.plan import Point, cell_plan, grid_points, side_key


def _write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True))
    temporary.replace(path)


class CellRun:
    """Grid points, refinement rounds and the raw file of one cell, inside one worker."""

    def __init__(self, config, cell, templates, progress=None):
        from trawlib.characterize.worker import CellSimulator

        self.config = config
        self.cell = cell
        self.progress = progress
        self.simulator = CellSimulator(config, cell)
        self.vdd = config.vdd
        self.records = {}
        self.plans = cell_plan(cell, *templates)
        self.limits = config.section("refinement")

    def simulate(self, points):
        for point in points:
            key = model.point_key(point.kind, point.pin, point.side, point.slew, point.load)
            if key in self.records:
                continue
            self.records[key] = self.simulator.run(point)
            if self.progress is not None:
                self.progress.put(1)

    def run(self):
        leakage = self.simulator.all_leakage()
        for plan in self.plans:
            self.simulate(grid_points(plan))
        log = {plan.pin: [] for plan in self.plans}
        status = {}
        for plan in self.plans:
            status[plan.pin] = {
                "arcs": self._refine_arcs(plan, log[plan.pin]),
                "hidden": self._refine_hidden(plan, log[plan.pin]),
            }
        return {
            "cell": self.cell.name,
            "config": self.config.name,
            "vdd": self.vdd,
            "drive": self.cell.drive,
            "area": self.cell.area,
            "inputs": self.cell.inputs,
            "output": self.cell.output,
            "function": self.cell.function.text,
            "simulation": self.simulator.simulation,
            "leakage_a": leakage,
            "pins": {
                plan.pin: {
                    "slews": plan.slews,
                    "loads": plan.loads,
                    "hidden_slews": plan.hidden_slews,
                    "hidden_load": plan.hidden_load,
                    "sensitizing": [[state, sense] for state, sense in plan.sensitizing],
                    "still": [[state, level] for state, level in plan.still],
                    "refinement": log[plan.pin],
                    "arc_status": status[plan.pin]["arcs"],
                    "hidden_status": status[plan.pin]["hidden"],
                }
                for plan in self.plans
            },
            "points": list(self.records.values()),
            "transients": self.simulator.transients,
            "cpu_seconds": self.simulator.cpu_seconds,
        }

    def _arc_tables(self, plan):
        tables = {}
        for state, _ in plan.sensitizing:
            tables[side_key(state)] = model.arc_tables(
                self.records, plan.pin, state, plan.slews, plan.loads, self.vdd
            )
        return tables

    def _refine_arcs(self, plan, log):
        if not plan.sensitizing:
            return "ok"
        probed = set()
        rounds = self.limits["rounds"]
        for round_number in range(1, rounds + 2):
            try:
                tables = self._arc_tables(plan)
            except model.ModelError as error:
                return f"a grid point failed: {error}"
            probes = [
                probe for probe in model.arc_probes(plan.slews, plan.loads)
                if (round(probe[0], 9), round(probe[1], 9)) not in probed
            ]
            points = [
                Point(plan.pin, side_key(state), slew, load, "arc", "probe")
                for state, _ in plan.sensitizing
                for slew, load, _ in probes
            ]
            self.simulate(points)
            probed.update((round(slew, 9), round(load, 9)) for slew, load, _ in probes)

            new_slews, new_loads = {}, {}
            misses, worst = 0, None
            for state, _ in plan.sensitizing:
                for slew, load, axis in probes:
                    record = self.records[model.point_key("arc", plan.pin, state, slew, load)]
                    try:
                        figures = model.arc_figures(record, self.vdd)
                    except model.ModelError as error:
                        return f"a probe failed at slew {slew:.6g} ns, load {load:.6g} pF: {error}"
                    found = model.probe_misses(
                        tables[side_key(state)], plan.slews, plan.loads, figures, slew, load, self.limits
                    )
                    if not found:
                        continue
                    misses += 1
                    name = max(found, key=found.get)
                    if worst is None or found[name] > worst[0]:
                        worst = (found[name], name, state, slew, load)
                    if axis in ("slew", "both"):
                        new_slews[slew] = max(new_slews.get(slew, 0.0), found[name])
                    if axis in ("load", "both"):
                        new_loads[load] = max(new_loads.get(load, 0.0), found[name])
            entry = {"round": round_number, "arc_probes": len(points), "arc_misses": misses}
            log.append(entry)
            if misses == 0:
                return "ok"
            slews = self._take(new_slews, plan.added["slews"], round_number) if round_number <= rounds else []
            loads = self._take(new_loads, plan.added["loads"], round_number) if round_number <= rounds else []
            entry.update(added_slews=slews, added_loads=loads)
            if not slews and not loads:
                return _miss_text(worst, round_number - 1)
            plan.slews = sorted(plan.slews + slews)
            plan.loads = sorted(plan.loads + loads)
            self.simulate(grid_points(plan, hidden_slews=[]))
        return _miss_text(worst, rounds)

    def _refine_hidden(self, plan, log):
        if not plan.still:
            return "ok"
        probed = set()
        rounds = self.limits["rounds"]
        for round_number in range(1, rounds + 2):
            try:
                tables = {
                    side_key(state): model.hidden_tables(
                        self.records, plan.pin, state, plan.hidden_slews, plan.hidden_load, self.vdd
                    )
                    for state, _ in plan.still
                }
            except model.ModelError as error:
                return f"a grid point failed: {error}"
            probes = [slew for slew in model.hidden_probes(plan.hidden_slews) if round(slew, 9) not in probed]
            points = [
                Point(plan.pin, side_key(state), slew, plan.hidden_load, "hidden", "probe")
                for state, _ in plan.still
                for slew in probes
            ]
            self.simulate(points)
            probed.update(round(slew, 9) for slew in probes)

            new_slews = {}
            misses, worst = 0, None
            for state, _ in plan.still:
                for slew in probes:
                    record = self.records[model.point_key("hidden", plan.pin, state, slew, plan.hidden_load)]
                    try:
                        figures = model.hidden_figures(record, self.vdd)
                    except model.ModelError as error:
                        return f"a probe failed at slew {slew:.6g} ns: {error}"
                    found = model.probe_misses(
                        tables[side_key(state)], plan.hidden_slews, None, figures, slew, None, self.limits
                    )
                    if not found:
                        continue
                    misses += 1
                    name = max(found, key=found.get)
                    if worst is None or found[name] > worst[0]:
                        worst = (found[name], name, state, slew, plan.hidden_load)
                    new_slews[slew] = max(new_slews.get(slew, 0.0), found[name])
            entry = {"round": round_number, "hidden_probes": len(points), "hidden_misses": misses}
            log.append(entry)
            if misses == 0:
                return "ok"
            slews = self._take(new_slews, plan.added["hidden_slews"], round_number) if round_number <= rounds else []
            entry.update(added_hidden_slews=slews)
            if not slews:
                return _miss_text(worst, round_number - 1)
            plan.hidden_slews = sorted(plan.hidden_slews + slews)
            self.simulate(grid_points(plan, slews=[], loads=[]))
        return _miss_text(worst, rounds)

    def _take(self, candidates, added, round_number):
        chosen = model.choose_values(
            candidates, len(added), self.limits["values_per_axis"], self.limits["rounds"], round_number
        )
        added.extend(chosen)
        return chosen


def _miss_text(worst, rounds):
    ratio, name, state, slew, load = worst
    where = f"slew {slew:.6g} ns" + (f", load {load:.6g} pF" if load is not None else "")
    when = "&".join(pin if level else "!" + pin for pin, level in state.items()) or "no side input"
    return (
        f"{name} still misses after {rounds} refinement rounds: "
        f"{ratio:.2f} times the allowance at {where} ({when})"
    )


def templates_of(config, kit):
    names = config.section("templates")
    return (
        kit.template_index(names["delay"], "index_1"),
        kit.template_index(names["delay"], "index_2"),
        kit.template_index(names["hidden"], "index_1"),
    )


def _cell_job(config_path, cell_name, progress):
    config = config_module.load(config_path)
    kit = Kit(config)
    cell = kit.cell(cell_name)
    raw_path = config.raw_path(cell_name).resolve()
    root = os.getcwd()
    try:
        raw = CellRun(config, cell, templates_of(config, kit), progress).run()
    finally:
        os.chdir(root)
    _write_json(raw_path, raw)
    failed = sum(1 for record in raw["points"] if record["status"] != "ok")
    return cell_name, raw["transients"], raw["cpu_seconds"], failed


def simulate_cells(config_path, cells, jobs, quiet=False):
    from tqdm import tqdm

    context = multiprocessing.get_context("spawn")
    manager = context.Manager()
    progress = manager.Queue()
    results = []
    bar = tqdm(desc="transients", unit="run", disable=quiet, file=sys.stderr,
               mininterval=0.2 if sys.stderr.isatty() else 30)
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context, max_tasks_per_child=1) as pool:
        futures = [pool.submit(_cell_job, str(config_path), cell, progress) for cell in cells]
        pending = set(futures)
        while pending:
            done = {future for future in pending if future.done()}
            pending -= done
            for future in done:
                results.append(future.result())
            while not progress.empty():
                bar.update(progress.get())
            if pending:
                try:
                    bar.update(progress.get(timeout=0.5))
                except queue.Empty:
                    pass
    bar.close()
    manager.shutdown()
    return sorted(results)
