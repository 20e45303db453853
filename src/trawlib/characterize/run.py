import sys
import time
from bisect import bisect_left

from trawlib.characterize import config as config_module
from trawlib.characterize import model
from trawlib.characterize.kit import Kit
from trawlib.characterize.plan import Point, cell_plan, grid_points, side_key
from trawlib.characterize.raw import write_raw
from trawlib.characterize.worker import CellSimulator, fine_step
from trawlib.spice.pool import ChildPool, transient_cost, run_workers


class RunError(RuntimeError):
    pass


def estimated_cost(simulation, point, segment):
    return transient_cost(point.slew / 0.6, segment, fine_step(point.slew, simulation), simulation)


def _bracket(values, value):
    index = bisect_left(values, value)
    found = set()
    if index < len(values):
        found.add(values[index])
    if index > 0:
        found.add(values[index - 1])
    return found


def point_pool(simulator, link, jobs):
    """Children forked from the simulator's load, each running (point, segment) items."""

    def failed(work, reason):
        point, segment = work
        record = point.as_dict()
        record.update(status="failed", reason=reason, segment_ns=segment, doublings=0)
        return record

    return ChildPool(simulator.session, lambda work: simulator.run(*work), failed,
                     lambda work: estimated_cost(simulator.simulation, *work), link, jobs)


class CellRun:
    """Grid points, refinement rounds and the raw file of one cell, inside one worker."""

    def __init__(self, config, cell, grid, pool, simulator):
        self.config = config
        self.cell = cell
        self.pool = pool
        self.simulator = simulator
        self.vdd = config.vdd
        self.records = {}
        self.plans = cell_plan(cell, grid)
        self.limits = config.section("refinement")
        self.acceptance = config.section("acceptance")
        self.grouping = config.section("grouping")
        self.batches = 0

    def first_segment(self, point):
        """The first window: the config formula, or the windows its grid neighbours needed in earlier rounds."""
        neighbours = [
            record for record in self.records.values()
            if record["kind"] == point.kind and record["pin"] == point.pin
            and side_key(record["side"]) == point.side
        ]
        slews = sorted({round(record["slew_ns"], 9) for record in neighbours})
        loads = sorted({round(record["load_pf"], 9) for record in neighbours})
        near_slews = _bracket(slews, round(point.slew, 9))
        near_loads = _bracket(loads, round(point.load, 9))
        longest = max(
            (record["segment_ns"] for record in neighbours
             if round(record["slew_ns"], 9) in near_slews and round(record["load_pf"], 9) in near_loads),
            default=0.0,
        )
        return self.simulator.segment_ns(point, at_least=longest)

    def simulate(self, points):
        # points not yet simulated
        items = []
        seen = set()
        for point in points:
            key = model.point_key(point.kind, point.pin, point.side, point.slew, point.load)
            if key in self.records or key in seen:
                continue
            seen.add(key)
            items.append((key, (point, self.first_segment(point))))
        if not items:
            return

        # one batch through the pool
        self.batches += 1
        self.pool.link.send("plan", len(items))
        found = self.pool.simulate(items)
        missing = [key for key, _ in items if key not in found]
        if missing:
            raise RunError(f"{self.cell.name}: no record for {len(missing)} points")
        self.records.update(found)

    def run(self, quiescent, leakage):
        # grid points first
        self.simulate([point for plan in self.plans for point in grid_points(plan)])

        # refine every input together
        log = {plan.pin: [] for plan in self.plans}
        status = {}
        steps = {}
        for plan in self.plans:
            steps[(plan.pin, "arcs")] = self._refine_arcs(plan, log[plan.pin])
            steps[(plan.pin, "hidden")] = self._refine_hidden(plan, log[plan.pin])
        requests = {}
        for key, step in steps.items():
            self._advance(key, step, requests, status)
        while requests:
            self.simulate([point for points in requests.values() for point in points])
            asked, requests = requests, {}
            for key in asked:
                self._advance(key, steps[key], requests, status)

        # raw measurements
        points = list(self.records.values())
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
            "quiescent_a": quiescent,
            "leakage": leakage,
            "pins": {
                plan.pin: {
                    "slews": plan.slews,
                    "loads": plan.loads,
                    "hidden_slews": plan.hidden_slews,
                    "hidden_load": plan.hidden_load,
                    "sensitizing": [[state, sense] for state, sense in plan.sensitizing],
                    "still": [[state, level] for state, level in plan.still],
                    "refinement": log[plan.pin],
                    "arc_status": status[(plan.pin, "arcs")],
                    "hidden_status": status[(plan.pin, "hidden")],
                }
                for plan in self.plans
            },
            "points": points,
            "transients": sum(record.get("transients", 0) for record in points),
            "cpu_seconds": sum(record.get("cpu_seconds", 0.0) for record in points),
            "doubled": sum(1 for record in points if record.get("doublings", 0) > 0),
            "model_loads": max(self.simulator.session.loads, self.pool.model_loads),
            "children": self.pool.children,
            "child_deaths": [{"point": point.as_dict(), "cause": cause} for (point, _), cause in self.pool.deaths],
        }

    @staticmethod
    def _advance(key, step, requests, status):
        try:
            requests[key] = next(step)
        except StopIteration as stop:
            status[key] = stop.value

    def _arc_tables(self, plan, states):
        return {
            side_key(state): model.arc_tables(self.records, plan.pin, state, plan.slews, plan.loads, self.vdd)
            for state in states
        }

    def _refine_arcs(self, plan, log):
        """Refinement of one input's arcs, a generator that yields the points each step needs."""
        if not plan.sensitizing:
            return "ok"
        probed = set()
        states = [state for state, _ in plan.sensitizing]
        rounds = self.limits["rounds"]
        for round_number in range(1, rounds + 2):
            # tables of this round
            try:
                tables = self._arc_tables(plan, [state for state, _ in plan.sensitizing])
            except model.ModelError as error:
                return f"a grid point failed: {error}"

            # probes not yet run
            probes = [
                probe for probe in model.arc_probes(plan.slews, plan.loads, self.limits["probes"])
                if (round(probe[0], 9), round(probe[1], 9)) not in probed
            ]
            points = [
                Point(plan.pin, side_key(state), slew, load, "arc", "probe")
                for state in states
                for slew, load, _ in probes
            ]
            yield points
            probed.update((round(slew, 9), round(load, 9)) for slew, load, _ in probes)

            # misses against the tables
            new_slews, new_loads = {}, {}
            misses, worst, missing_states = 0, None, []
            for state in states:
                state_missed = False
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
                    state_missed = True
                    name = max(found, key=found.get)
                    if worst is None or found[name] > worst[0]:
                        worst = (found[name], name, state, slew, load)
                    if axis in ("slew", "both"):
                        new_slews[slew] = max(new_slews.get(slew, 0.0), found[name])
                    if axis in ("load", "both"):
                        new_loads[load] = max(new_loads.get(load, 0.0), found[name])
                if state_missed:
                    missing_states.append(state)

            # values added to the grid
            entry = {"round": round_number, "arc_probes": len(points), "arc_misses": misses}
            log.append(entry)
            if misses == 0:
                break
            slews = self._take(new_slews, plan.added["slews"], round_number) if round_number <= rounds else []
            loads = self._take(new_loads, plan.added["loads"], round_number) if round_number <= rounds else []
            entry.update(added_slews=slews, added_loads=loads)
            if not slews and not loads:
                break
            plan.slews = sorted(plan.slews + slews)
            plan.loads = sorted(plan.loads + loads)
            # the new rows and columns are simulated in every state, since all share the grid;
            # the next round probes only the states that missed, whose tables the new values serve
            yield grid_points(plan, hidden_slews=[])
            states = missing_states
        return self._accept(plan, "arc", log)

    def _accept(self, plan, kind, log):
        """Judge every probe of an input against the written tables at the acceptance bound."""
        if kind == "arc":
            states = [state for state, _ in plan.sensitizing]
            slews, loads = plan.slews, plan.loads
            figures_of, written_of = model.arc_figures, model.written_arc_tables
        else:
            states = [state for state, _ in plan.still]
            slews, loads = plan.hidden_slews, None
            figures_of, written_of = model.hidden_figures, model.written_class_tables

        # tables as written
        try:
            if kind == "arc":
                tables = self._arc_tables(plan, states)
            else:
                tables = {
                    side_key(state): model.hidden_tables(self.records, plan.pin, state, slews, plan.hidden_load, self.vdd)
                    for state in states
                }
        except model.ModelError as error:
            return f"a grid point failed: {error}"
        written = written_of(states, tables, self.grouping)

        # probes inside the grid
        probes = []
        for record in self.records.values():
            if record["kind"] != kind or record["pin"] != plan.pin or record["role"] != "probe":
                continue
            slew = record["slew_ns"]
            load = record["load_pf"] if loads is not None else None
            if not slews[0] <= slew <= slews[-1] or (load is not None and not loads[0] <= load <= loads[-1]):
                continue
            try:
                figures = figures_of(record, self.vdd)
            except model.ModelError as error:
                return f"a probe failed at slew {slew:.6g} ns: {error}"
            probes.append((side_key(record["side"]), slew, load, figures))

        # judge at the acceptance bound
        between, worst = model.judge_probes(probes, tables, written, slews, loads, self.limits, self.acceptance)
        log.append({"acceptance": "arcs" if kind == "arc" else "hidden", "probes": len(probes),
                    "probes_over_target": between,
                    "worst_over_acceptance": None if worst is None else round(worst[0], 3)})
        if worst is None:
            return "ok"
        ratio, name, state, slew, load = worst
        return _miss_text((ratio, name, dict(state), slew, plan.hidden_load if load is None else load),
                          "the acceptance bound")

    def _refine_hidden(self, plan, log):
        if not plan.still:
            return "ok"
        probed = set()
        states = [state for state, _ in plan.still]
        rounds = self.limits["rounds"]
        for round_number in range(1, rounds + 2):
            # tables of this round
            try:
                tables = {
                    side_key(state): model.hidden_tables(
                        self.records, plan.pin, state, plan.hidden_slews, plan.hidden_load, self.vdd
                    )
                    for state, _ in plan.still
                }
            except model.ModelError as error:
                return f"a grid point failed: {error}"

            # probes not yet run
            probes = [slew for slew in model.hidden_probes(plan.hidden_slews) if round(slew, 9) not in probed]
            points = [
                Point(plan.pin, side_key(state), slew, plan.hidden_load, "hidden", "probe")
                for state in states
                for slew in probes
            ]
            yield points
            probed.update(round(slew, 9) for slew in probes)

            # misses against the tables
            new_slews = {}
            misses, worst, missing_states = 0, None, []
            for state in states:
                state_missed = False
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
                    state_missed = True
                    name = max(found, key=found.get)
                    if worst is None or found[name] > worst[0]:
                        worst = (found[name], name, state, slew, plan.hidden_load)
                    new_slews[slew] = max(new_slews.get(slew, 0.0), found[name])
                if state_missed:
                    missing_states.append(state)

            # slews added to the grid
            entry = {"round": round_number, "hidden_probes": len(points), "hidden_misses": misses}
            log.append(entry)
            if misses == 0:
                break
            slews = self._take(new_slews, plan.added["hidden_slews"], round_number) if round_number <= rounds else []
            entry.update(added_hidden_slews=slews)
            if not slews:
                break
            plan.hidden_slews = sorted(plan.hidden_slews + slews)
            yield grid_points(plan, slews=[], loads=[])
            states = missing_states
        return self._accept(plan, "hidden", log)

    def _take(self, candidates, added, round_number):
        chosen = model.choose_values(
            candidates, len(added), self.limits["values_per_axis"], self.limits["rounds"], round_number
        )
        added.extend(chosen)
        return chosen


def _miss_text(worst, bound):
    ratio, name, state, slew, load = worst
    where = f"slew {slew:.6g} ns" + (f", load {load:.6g} pF" if load is not None else "")
    when = "&".join(pin if level else "!" + pin for pin, level in state.items()) or "no side input"
    return f"{name} misses {bound} by {ratio:.2f} times its allowance at {where} ({when})"


def planned_points(config, kit, cell_name):
    """Grid points and first-round probes of a cell, the planned work before refinement adds any."""
    count = 0
    for plan in cell_plan(kit.cell(cell_name), kit.grid(cell_name)):
        count += len(grid_points(plan))
        count += len(plan.sensitizing) * len(model.arc_probes(plan.slews, plan.loads, config.section("refinement")["probes"]))
        count += len(plan.still) * len(model.hidden_probes(plan.hidden_slews))
    return count


def characterize_cell(simulator, grid, link, jobs):
    """Refine one loaded cell with children forked from its load; its raw measurements."""
    quiescent = simulator.all_quiescent_currents()
    leakage = simulator.leakage_states()
    pool = point_pool(simulator, link, jobs)
    return CellRun(simulator.config, simulator.cell, grid, pool, simulator).run(quiescent, leakage)


def _cell_worker(job, link, jobs):
    config_path, cell_name = job
    config = config_module.load(config_path)
    kit = Kit(config)
    cell = kit.cell(cell_name)
    raw_path = config.raw_path(cell_name).resolve()
    started = time.process_time()

    # load once, free the slot
    simulator = CellSimulator(config, cell)
    link.send("free")

    # refine and write raw
    raw = characterize_cell(simulator, kit.grid(cell_name), link, jobs)
    raw["worker_cpu_seconds"] = time.process_time() - started
    write_raw(raw_path, raw)
    return {
        "cell": cell_name, "transients": raw["transients"], "cpu_seconds": raw["cpu_seconds"],
        "failed": sum(1 for record in raw["points"] if record["status"] != "ok"), "doubled": raw["doubled"],
        "children": raw["children"], "model_loads": raw["model_loads"],
    }


def simulate_cells(config_path, cells, jobs, quiet=False):
    """One worker a cell; all their children together hold at most jobs slots."""
    from tqdm import tqdm

    # progress over planned points
    config = config_module.load(config_path)
    kit = Kit(config)
    planned = {cell: planned_points(config, kit, cell) for cell in cells}
    sent = dict.fromkeys(cells, 0)
    bar = tqdm(desc="points", unit="pt", total=sum(planned.values()), disable=quiet, file=sys.stderr,
               mininterval=0.5 if sys.stderr.isatty() else 30)

    def handle(cell, message):
        if message[0] == "progress":
            bar.update(message[1])
        elif message[0] == "plan":
            sent[cell] += message[1]
            bar.total = sum(max(planned[name], sent[name]) for name in cells)
            bar.refresh()
        elif message[0] != "result":
            raise RunError(f"unexpected message from the worker of {cell}: {message!r}")

    # one worker a cell
    try:
        outcome = run_workers([(cell, planned[cell], (str(config_path), cell)) for cell in cells], jobs,
                              _cell_worker, handle)
    finally:
        bar.close()

    # failures and missing cells
    if outcome.failures:
        raise RunError("a cell worker failed:\n" + "\n".join(f"{cell}: {text}" for cell, text in outcome.failures))
    missing = sorted(set(cells) - set(outcome.results))
    if missing:
        raise RunError(f"no result from the workers of {', '.join(missing)}")
    return [outcome.results[cell] for cell in sorted(cells)]
