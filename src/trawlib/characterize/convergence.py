import time
from pathlib import Path

from trawlib.characterize import config as config_module
from trawlib.characterize import model
from trawlib.characterize.kit import Kit
from trawlib.characterize.plan import Point, cell_plan, side_key
from trawlib.characterize.run import estimated_cost
from trawlib.characterize.worker import CellSimulator
from trawlib.reporting import provenance, write_report
from trawlib.spice.pool import ChildPool, run_workers

ENERGY_PCT = 0.25
ENERGY_FJ = 0.05
TIMING_PCT = 0.2
TIMING_PS = 0.05
LEAKAGE_PCT = 0.5


def refined_settings(simulation):
    finer = dict(simulation)
    finer["step_fraction"] = simulation["step_fraction"] / 2
    finer["step_ceiling_ns"] = simulation["step_ceiling_ns"] / 2
    finer["settle_step_ns"] = simulation["settle_step_ns"] / 2
    finer["reltol"] = simulation["reltol"] / 10
    finer["chgtol"] = simulation["chgtol"] / 10
    return finer


def allowance(figure, value):
    if figure.endswith("_power"):
        return max(ENERGY_PCT / 100 * abs(value), ENERGY_FJ * 1e-3)
    return max(TIMING_PCT / 100 * abs(value), TIMING_PS * 1e-3)


def compare(base, finer):
    """Rows of (figure, base, finer, change over allowance) for the figures of both runs."""
    if set(base) != set(finer):
        raise ValueError(f"the two runs give different figures: {sorted(base)} and {sorted(finer)}")
    rows = []
    for figure in sorted(base):
        change = abs(base[figure] - finer[figure])
        rows.append((figure, base[figure], finer[figure], change / allowance(figure, finer[figure])))
    return rows


def leakage_rows(cell_name, base, finer):
    """Rows of (cell, state, base W, finer W, change over allowance) of two leakage runs of a cell."""
    rows = []
    for first, second in zip(base["states"], finer["states"], strict=True):
        for state in (first, second):
            if state["status"] != "ok":
                raise model.ModelError(f"{cell_name} leakage {state['when']}: {state['reason']}")
        if first["when"] != second["when"]:
            raise ValueError(f"{cell_name}: the two leakage runs give the states {first['when']} and {second['when']}")
        change = abs(first["power_w"] - second["power_w"])
        rows.append((cell_name, first["when"], first["power_w"], second["power_w"],
                     change / (LEAKAGE_PCT / 100 * abs(second["power_w"]))))
    return rows


def corner_points(cell, grid):
    points = []
    for plan in cell_plan(cell, grid):
        for state, _ in plan.sensitizing:
            for slew in (plan.slews[0], plan.slews[-1]):
                for load in (plan.loads[0], plan.loads[-1]):
                    points.append(Point(plan.pin, side_key(state), slew, load, "arc"))
        if plan.still:
            state = plan.still[0][0]
            for slew in (plan.hidden_slews[0], plan.hidden_slews[-1]):
                points.append(Point(plan.pin, side_key(state), slew, plan.hidden_load, "hidden"))
    return points


def _figures(record, vdd):
    if record["kind"] == "arc":
        return model.arc_figures(record, vdd)
    return model.hidden_figures(record, vdd)


def _point_study(simulator, point, settings):
    """Figures of one point under each setting, in one child."""
    results = []
    for simulation in settings:
        simulator.set_options(simulation)
        record = simulator.run(point)
        if record["status"] != "ok":
            return {"status": "failed", "reason": record["reason"]}
        results.append(_figures(record, simulator.config.vdd))
    return {"status": "ok", "rows": compare(*results)}


def _cell_study(job, link, jobs):
    # cell and settings
    config_path, cell_name = job
    config = config_module.load(config_path)
    kit = Kit(config)
    cell = kit.cell(cell_name)
    simulation = config.section("simulation")
    settings = (simulation, refined_settings(simulation))

    # load once, fork per corner
    simulator = CellSimulator(config, cell)
    link.send("free")
    simulator.all_quiescent_currents()
    gmin = config.section("leakage")["gmin"]
    leakage = leakage_rows(cell_name, simulator.leakage_states(),
                           simulator.leakage_states(gmin=gmin / 10, reltol=simulation["reltol"] / 10))
    points = corner_points(cell, kit.grid(cell_name))
    pool = ChildPool(
        simulator.session, lambda point: _point_study(simulator, point, settings),
        lambda point, reason: {"status": "failed", "reason": reason},
        lambda point: estimated_cost(simulation, point, simulator.segment_ns(point)), link, jobs,
    )
    records = pool.simulate(list(enumerate(points)))

    # rows in corner order
    rows = []
    transients, seconds = 0, 0.0
    for index, point in enumerate(points):
        record = records.get(index, {"status": "failed", "reason": "no record"})
        if record["status"] != "ok":
            raise model.ModelError(f"{cell_name} {point.as_dict()}: {record['reason']}")
        for figure, base, finer, ratio in record["rows"]:
            rows.append((cell_name, point.pin, dict(point.side), point.slew, point.load, figure, base, finer, ratio))
        transients += record["transients"]
        seconds += record["cpu_seconds"]
    return {"rows": rows, "leakage": leakage, "model_loads": max(simulator.session.loads, pool.model_loads),
            "transients": transients, "cpu_seconds": seconds}


def study_totals(results):
    """Transients, CPU seconds in ngspice and model loads of every cell's study together."""
    totals = {}
    for key in ("transients", "cpu_seconds", "model_loads"):
        values = [result.get(key) for result in results]
        if not values or any(not isinstance(value, (int, float)) or value < 0 for value in values):
            raise model.ModelError(f"a cell's study gave no count of {key.replace('_', ' ')}")
        totals[key] = sum(values)
    return totals


def _unit(figure, value):
    if figure.endswith("_power"):
        return f"{value * 1e3:.4f} fJ"
    return f"{value * 1e3:.3f} ps"


def run_study(config, jobs, report):
    # simulate every cell
    begun = time.monotonic()
    kit = Kit(config)
    work = [(cell, len(corner_points(kit.cell(cell), kit.grid(cell))), (str(config.path), cell)) for cell in config.cells]
    outcome = run_workers(work, jobs, _cell_study, expected=(model.ModelError,))
    if outcome.failures:
        raise model.ModelError("the study failed:\n" + "\n".join(f"{cell}: {text}" for cell, text in outcome.failures))

    # worst and failed figures
    rows = [row for cell in config.cells for row in outcome.results[cell]["rows"]]
    leakage = [row for cell in config.cells for row in outcome.results[cell]["leakage"]]
    if not rows or not leakage:
        raise model.ModelError("the study produced no figures")
    worst = max(rows, key=lambda row: row[-1])
    failed = [row for row in rows if row[-1] > 1.0]
    worst_leakage = max(leakage, key=lambda row: row[-1])
    failed_leakage = [row for row in leakage if row[-1] > 1.0]
    gmin = config.section("leakage")["gmin"]
    simulation = config.section("simulation")
    finer = refined_settings(simulation)
    totals = study_totals([outcome.results[cell] for cell in config.cells])
    cost = (f"{totals['transients']} transients, {totals['cpu_seconds']:.1f} s CPU in ngspice, "
            f"{totals['model_loads']} model loads, {time.monotonic() - begun:.1f} s in all")

    # markdown report
    lines = [
        "# Convergence study",
        "",
        provenance(f"trawlib convergence {config.path} --report {report}"),
        "",
        "Each cell is simulated at the four corners of its grid (hidden power at both ends of its slew axis) "
        "with the settings below, and again with the fine step, its ceiling and the settle step halved and reltol "
        "and chgtol ten times tighter. "
        f"Energies must move by less than {ENERGY_PCT} % or {ENERGY_FJ} fJ, delays and transitions "
        f"by less than {TIMING_PCT} % or {TIMING_PS} ps, whichever is larger.",
        "",
        "| Setting | Run | Finer run |",
        "|---|---|---|",
        f"| method | {simulation['method']} | {finer['method']} |",
        f"| reltol | {simulation['reltol']:g} | {finer['reltol']:g} |",
        f"| maximum step, share of the full input ramp | {simulation['step_fraction']:g} | {finer['step_fraction']:g} |",
        f"| fine step ceiling | {simulation['step_ceiling_ns'] * 1e3:g} ps | {finer['step_ceiling_ns'] * 1e3:g} ps |",
        f"| settle step | {simulation['settle_step_ns'] * 1e3:g} ps | {finer['settle_step_ns'] * 1e3:g} ps |",
        f"| truncation error factor (trtol) | {simulation['trtol']:g} | {finer['trtol']:g} |",
        f"| charge tolerance (chgtol) | {simulation['chgtol']:g} C | {finer['chgtol']:g} C |",
        "",
        f"{len(rows)} figures, {len(failed)} over their allowance. The largest change is "
        f"{worst[-1]:.2f} of its allowance ({worst[0]} {worst[1]} {worst[5]} at slew {worst[3]:g} ns, "
        f"load {worst[4]:g} pF). Cost of the study: {cost}.",
        "",
        "| Cell | Pin | Side | Slew (ns) | Load (pF) | Figure | Run | Finer run | Change / allowance |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, pin, side, slew, load, figure, base, fine, ratio in rows:
        side_text = "&".join(name if level else "!" + name for name, level in side.items()) or "-"
        lines.append(
            f"| {cell} | {pin} | {side_text} | {slew:g} | {load:g} | {figure} | {_unit(figure, base)} "
            f"| {_unit(figure, fine)} | {ratio:.2f} |"
        )

    # leakage section
    lines += [
        "",
        "## Leakage",
        "",
        f"Every input state's leakage at its operating point, with gmin {gmin:g} S and reltol "
        f"{simulation['reltol']:g}, and again with gmin {gmin / 10:g} S and reltol {simulation['reltol'] / 10:g}. "
        f"Each state must move by less than {LEAKAGE_PCT} %.",
        "",
        f"{len(leakage)} states, {len(failed_leakage)} over their allowance. The largest change is "
        f"{worst_leakage[-1] * LEAKAGE_PCT:.2g} % ({worst_leakage[0]} {worst_leakage[1]}).",
        "",
        "| Cell | State | Run (pW) | Finer run (pW) | Change (%) |",
        "|---|---|---|---|---|",
    ]
    for cell, state, base, fine, ratio in leakage:
        lines.append(f"| {cell} | {state} | {base * 1e12:.8g} | {fine * 1e12:.8g} | {ratio * LEAKAGE_PCT:.2g} |")
    write_report(Path(report), "\n".join(lines) + "\n")

    # console summary
    print(f"{len(rows)} figures; largest change {worst[-1]:.2f} of its allowance "
          f"({worst[0]} {worst[1]} {worst[5]} at slew {worst[3]:g} ns, load {worst[4]:g} pF)")
    for row in failed:
        print(f"over: {row[0]} {row[1]} {row[5]} at slew {row[3]:g} ns, load {row[4]:g} pF: {row[-1]:.2f}")
    print(f"{len(leakage)} leakage states; largest change {worst_leakage[-1] * LEAKAGE_PCT:.2g} % "
          f"({worst_leakage[0]} {worst_leakage[1]})")
    for row in failed_leakage:
        print(f"over: {row[0]} leakage {row[1]}: {row[-1] * LEAKAGE_PCT:.2g} %")
    print(cost)
    print(f"wrote {report}")
    return 1 if failed or failed_leakage else 0
