import json
import math
import multiprocessing
import os
import signal
import sys
import time
import traceback
from bisect import bisect_left
from multiprocessing.connection import wait
from pathlib import Path

from trawlib.characterize import config as config_module
from trawlib.characterize import model
from trawlib.characterize.kit import Kit
from trawlib.characterize.plan import Point, cell_plan, grid_points, side_key

# exit status of a child whose ngspice took its controlled exit
CONTROLLED_EXIT = 86
SHARE_POINTS = 24


class RunError(RuntimeError):
    pass


def _write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True))
    temporary.replace(path)


def estimated_cost(simulator, point, segment):
    """Time points a transient is expected to take, to start the longest work first."""
    simulation = simulator.simulation
    fine = simulator.fine_step_ns(point)
    span = min(point.slew / 0.6 + simulation["fine_span_ns"], segment)
    return 4 * (1.6 * span / fine + segment / simulation["settle_step_ns"])


def _bracket(values, value):
    index = bisect_left(values, value)
    found = set()
    if index < len(values):
        found.add(values[index])
    if index > 0:
        found.add(values[index - 1])
    return found


class SlotLink:
    """Asks the scheduler of all cells for a slot before each child starts."""

    def __init__(self, connection):
        self.connection = connection
        self.granted = []

    def send(self, *message):
        self.connection.send(message)


class LocalSlots:
    """Slots of a cell run alone in this process, largest share first."""

    def __init__(self, jobs):
        self.free = jobs
        self.waiting = {}
        self.granted = []
        self.connection = None

    def send(self, *message):
        if message[0] == "want":
            self.waiting[message[1]] = message[2]
        elif message[0] == "free":
            self.free += 1
        while self.free > 0 and self.waiting:
            share_id = max(self.waiting, key=self.waiting.get)
            del self.waiting[share_id]
            self.granted.append(share_id)
            self.free -= 1


class ChildPool:
    """Children forked from a worker that holds one loaded circuit.

    Each child runs a share of the points and returns one record a point. A child that
    dies, or whose ngspice takes its controlled exit, fails only the point in flight; that
    point is tried once more and a fresh child takes the rest of the share.
    """

    def __init__(self, simulator, link, jobs, share_points=SHARE_POINTS):
        self.simulator = simulator
        self.link = link
        self.jobs = jobs
        self.share_points = share_points
        self.shares = 0
        self.children = 0
        self.deaths = []

    def simulate(self, items):
        """Records for (key, point, segment) items, as a dict by key."""
        items = sorted(items, key=lambda item: -estimated_cost(self.simulator, item[1], item[2]))
        size = max(1, min(self.share_points, math.ceil(len(items) / max(2 * self.jobs, 1))))
        waiting = {}
        for start in range(0, len(items), size):
            self._request(waiting, items[start:start + size], retried=set())
        records = {}
        running = {}
        while waiting or running:
            self._start_granted(waiting, running)
            sources = [share["reader"] for share in running.values()]
            if self.link.connection is not None:
                sources.append(self.link.connection)
            for source in wait(sources):
                if source is self.link.connection:
                    message = source.recv()
                    if message[0] != "go":
                        raise RunError(f"unexpected message from the scheduler: {message!r}")
                    self.link.granted.append(message[1])
                    continue
                share_id = next(key for key, share in running.items() if share["reader"] is source)
                share = running[share_id]
                try:
                    index, record = source.recv()
                except EOFError:
                    del running[share_id]
                    self._ended(share, waiting, records)
                    continue
                key = share["items"][index][0]
                records[key] = record
                share["done"] = index + 1
                self.link.send("progress", 1)
        return records

    def _request(self, waiting, items, retried):
        self.shares += 1
        share_id = self.shares
        cost = sum(estimated_cost(self.simulator, point, segment) for _, point, segment in items)
        waiting[share_id] = {"items": items, "retried": retried}
        self.link.send("want", share_id, cost)

    def _start_granted(self, waiting, running):
        granted = self.link.granted
        while granted:
            share_id = granted.pop(0)
            share = waiting.pop(share_id)
            reader, writer = multiprocessing.Pipe(duplex=False)
            pid = os.fork()
            if pid == 0:
                reader.close()
                self._child(share["items"], writer)
            writer.close()
            self.children += 1
            running[share_id] = dict(share, reader=reader, pid=pid, done=0)

    def _child(self, items, writer):
        status = 0
        try:
            signal.signal(signal.SIGINT, signal.SIG_DFL)
            for index, (_, point, segment) in enumerate(items):
                transients, seconds = self.simulator.transients, self.simulator.cpu_seconds
                record = self.simulator.run(point, segment)
                if self.simulator.ngspice.exited is not None:
                    status = CONTROLLED_EXIT
                    break
                record["transients"] = self.simulator.transients - transients
                record["cpu_seconds"] = round(self.simulator.cpu_seconds - seconds, 6)
                writer.send((index, record))
        except BaseException:
            traceback.print_exc()
            status = 1
        finally:
            writer.close()
            os._exit(status)

    def _ended(self, share, waiting, records):
        _, status = os.waitpid(share["pid"], 0)
        self.link.send("free")
        items = share["items"]
        done = share["done"]
        if done == len(items) and status == 0:
            return
        if done == len(items):
            raise RunError(f"a child exited with status {status} after its last record")
        if os.WIFSIGNALED(status):
            cause = f"killed by signal {os.WTERMSIG(status)}"
        elif os.WEXITSTATUS(status) == CONTROLLED_EXIT:
            cause = "ngspice took its controlled exit"
        else:
            cause = f"exited with status {os.WEXITSTATUS(status)}"
        key, point, segment = items[done]
        self.deaths.append((point.as_dict(), cause))
        rest = items[done + 1:]
        retried = set(share["retried"])
        if key in retried:
            record = point.as_dict()
            record.update(status="failed", reason=f"the child running it {cause}, also on the retry",
                          segment_ns=segment, doublings=0)
            records[key] = record
            self.link.send("progress", 1)
        else:
            retried.add(key)
            rest = [items[done]] + rest
        if rest:
            self._request(waiting, rest, retried)


class CellRun:
    """Grid points, refinement rounds and the raw file of one cell, inside one worker."""

    def __init__(self, config, cell, templates, pool, simulator):
        self.config = config
        self.cell = cell
        self.pool = pool
        self.simulator = simulator
        self.vdd = config.vdd
        self.records = {}
        self.plans = cell_plan(cell, *templates)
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
        items = []
        seen = set()
        for point in points:
            key = model.point_key(point.kind, point.pin, point.side, point.slew, point.load)
            if key in self.records or key in seen:
                continue
            seen.add(key)
            items.append((key, point, self.first_segment(point)))
        if not items:
            return
        self.batches += 1
        self.pool.link.send("plan", len(items))
        found = self.pool.simulate(items)
        missing = [key for key, _, _ in items if key not in found]
        if missing:
            raise RunError(f"{self.cell.name}: no record for {len(missing)} points")
        self.records.update(found)

    def run(self, leakage):
        self.simulate([point for plan in self.plans for point in grid_points(plan)])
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
                    "arc_status": status[(plan.pin, "arcs")],
                    "hidden_status": status[(plan.pin, "hidden")],
                }
                for plan in self.plans
            },
            "points": points,
            "transients": sum(record.get("transients", 0) for record in points),
            "cpu_seconds": sum(record.get("cpu_seconds", 0.0) for record in points),
            "doubled": sum(1 for record in points if record.get("doublings", 0) > 0),
            "model_loads": 1,
            "children": self.pool.children,
            "child_deaths": [{"point": point, "cause": cause} for point, cause in self.pool.deaths],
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
            try:
                tables = self._arc_tables(plan, [state for state, _ in plan.sensitizing])
            except model.ModelError as error:
                return f"a grid point failed: {error}"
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
                for state in states
                for slew in probes
            ]
            yield points
            probed.update(round(slew, 9) for slew in probes)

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


def templates_of(config, kit):
    names = config.section("templates")
    return (
        kit.template_index(names["delay"], "index_1"),
        kit.template_index(names["delay"], "index_2"),
        kit.template_index(names["hidden"], "index_1"),
    )


def planned_points(config, kit, cell_name):
    """Grid points and first-round probes of a cell, the planned work before refinement adds any."""
    count = 0
    for plan in cell_plan(kit.cell(cell_name), *templates_of(config, kit)):
        count += len(grid_points(plan))
        count += len(plan.sensitizing) * len(model.arc_probes(plan.slews, plan.loads, config.section("refinement")["probes"]))
        count += len(plan.still) * len(model.hidden_probes(plan.hidden_slews))
    return count


def characterize_cell(config, cell, templates, link, jobs, simulator=None, raw_path=None):
    """Load the cell once, refine it with forked children and write its raw file."""
    from trawlib.characterize.worker import CellSimulator

    root = os.getcwd()
    try:
        simulator = simulator or CellSimulator(config, cell)
        leakage = simulator.all_leakage()
        pool = ChildPool(simulator, link, jobs)
        raw = CellRun(config, cell, templates, pool, simulator).run(leakage)
    finally:
        os.chdir(root)
    if raw_path is not None:
        _write_json(raw_path, raw)
    return raw


def _cell_main(config_path, cell_name, connection, jobs):
    link = SlotLink(connection)
    try:
        config = config_module.load(config_path)
        kit = Kit(config)
        cell = kit.cell(cell_name)
        raw_path = config.raw_path(cell_name).resolve()
        message = connection.recv()
        if message[0] != "go":
            raise RunError(f"unexpected message from the scheduler: {message!r}")
        started = time.process_time()
        from trawlib.characterize.worker import CellSimulator

        simulator = CellSimulator(config, cell)
        link.send("free")
        raw = characterize_cell(config, cell, templates_of(config, kit), link, jobs, simulator=simulator)
        raw["worker_cpu_seconds"] = time.process_time() - started
        _write_json(raw_path, raw)
        failed = sum(1 for record in raw["points"] if record["status"] != "ok")
        link.send("result", {
            "cell": cell_name, "transients": raw["transients"], "cpu_seconds": raw["cpu_seconds"],
            "failed": failed, "doubled": raw["doubled"], "children": raw["children"],
            "model_loads": raw["model_loads"],
        })
    except BaseException:
        link.send("error", cell_name, traceback.format_exc())
    finally:
        connection.close()


def serve_slots(links, slots, handle, started=None, closed=None):
    """Grant slots to spawned workers until every link closes; all their children hold at most slots.

    links maps each worker's connection to the cost of its model load, which takes the first
    slot. A worker asks with ('want', share, cost) and gives back with ('free',); the largest
    cost waiting is served first. Every other message goes to handle(connection, message).
    """
    waiting = {(connection, "load"): cost for connection, cost in links.items()}
    held = {connection: 0 for connection in links}
    free = slots
    open_links = set(links)
    while open_links:
        while free > 0 and waiting:
            connection, share_id = max(waiting, key=waiting.get)
            del waiting[(connection, share_id)]
            connection.send(("go", share_id))
            held[connection] += 1
            free -= 1
            if started is not None and share_id == "load":
                started(connection)
        for connection in wait(list(open_links)):
            try:
                message = connection.recv()
            except EOFError:
                # a worker that is gone gives back its slots and its waiting shares
                open_links.discard(connection)
                free += held[connection]
                held[connection] = 0
                for key in [key for key in waiting if key[0] is connection]:
                    del waiting[key]
                if closed is not None:
                    closed(connection)
                continue
            if message[0] == "want":
                waiting[(connection, message[1])] = message[2]
            elif message[0] == "free":
                free += 1
                held[connection] -= 1
            else:
                handle(connection, message)


def simulate_cells(config_path, cells, jobs, quiet=False):
    """Run one worker a cell; all their children together hold at most jobs slots."""
    from tqdm import tqdm

    config = config_module.load(config_path)
    kit = Kit(config)
    context = multiprocessing.get_context("spawn")
    workers = {}
    for cell in cells:
        parent, child = context.Pipe()
        process = context.Process(target=_cell_main, args=(str(config_path), cell, child, jobs), daemon=False)
        process.start()
        child.close()
        workers[parent] = {"cell": cell, "process": process, "planned": planned_points(config, kit, cell), "sent": 0}

    bar = tqdm(desc="points", unit="pt", total=sum(entry["planned"] for entry in workers.values()),
               disable=quiet, file=sys.stderr,
               mininterval=0.5 if sys.stderr.isatty() else 30)
    results = []
    errors = []

    def handle(connection, message):
        kind = message[0]
        if kind == "progress":
            bar.update(message[1])
        elif kind == "plan":
            workers[connection]["sent"] += message[1]
            bar.total = sum(max(entry["planned"], entry["sent"]) for entry in workers.values())
            bar.refresh()
        elif kind == "result":
            results.append(message[1])
        elif kind == "error":
            errors.append(f"{message[1]}: {message[2]}")
        else:
            raise RunError(f"unexpected message from a worker: {message!r}")

    try:
        serve_slots({connection: entry["planned"] for connection, entry in workers.items()}, jobs, handle)
    finally:
        bar.close()
        for entry in workers.values():
            entry["process"].join()
    if errors:
        raise RunError("a cell worker failed:\n" + "\n".join(errors))
    missing = sorted(set(cells) - {result["cell"] for result in results})
    if missing:
        raise RunError(f"no result from the workers of {', '.join(missing)}")
    return sorted(results, key=lambda result: result["cell"])
