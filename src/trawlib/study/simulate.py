import json
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from trawlib.characterize import config as config_module
from trawlib.characterize.worker import breakpoint_times, fine_step
from trawlib.spice import measure
from trawlib.spice.deck import integration_options, pwl_source, template
from trawlib.spice.ngspice import NgspiceError
from trawlib.spice.pool import run_workers
from trawlib.spice.session import Session
from trawlib.study.chains import library, library_ports, read_chains, spice
from trawlib.study.vectors import read_vectors

# slew over the full ramp
SLEW_SHARE = 0.6


class StudyError(RuntimeError):
    pass


def source_name(net):
    return f"vin_{net.lower()}"


def input_waves(vectors, rail, spacing_ns, ramp_ns):
    """PWL pairs (ns, V) of each primary input: toggle k ramps full swing from k times the spacing."""
    waves = {net: [(0.0, level * rail)] for net, level in vectors.initial.items()}
    levels = dict(vectors.initial)
    for k, net in enumerate(vectors.toggles, 1):
        start = k * spacing_ns
        waves[net].append((start, levels[net] * rail))
        levels[net] = 1 - levels[net]
        waves[net].append((start + ramp_ns, levels[net] * rail))
    return waves


def halved(simulation):
    """The same settings with every step half as long."""
    return dict(simulation, step_fraction=simulation["step_fraction"] / 2,
                step_ceiling_ns=simulation["step_ceiling_ns"] / 2,
                settle_step_ns=simulation["settle_step_ns"] / 2)


@dataclass
class ChainJob:
    chain: str
    cells: list
    run_dir: str
    spiceinit: str
    environment: dict
    deck: str
    rail: float
    # power supply sources
    supplies: list
    inputs: list
    outputs: list
    edges_ns: list
    stop_ns: float
    ramp_ns: float
    simulation: dict
    halved: bool = False

    @property
    def cost(self):
        return len(self.cells) * self.stop_ns


def deck_fields(config, chain, cells, ports):
    """Fields every chain template takes: corner, supplies, includes and instances."""
    study = config.section("study")
    names = []
    for stage in chain.stages:
        if stage.cell not in names:
            names.append(stage.cell)
    return {
        **config.model_fields(),
        "chain": chain.name,
        "supplies": config.supply_lines(),
        "includes": "\n".join(f".include {Path(config.netlist(name)).resolve()}" for name in names),
        "instances": "\n".join(spice(chain, cells, ports, config.supplies, study["last_load_ff"])),
    }


def input_sources(config, vectors):
    study = config.section("study")
    waves = input_waves(vectors, config.power_supplies[0].volts, study["spacing_ns"], study["ramp_ns"])
    return "\n".join(pwl_source(source_name(net), net, pairs) for net, pairs in waves.items())


def chain_deck(config, chain, cells, ports, vectors, simulation=None):
    simulation = simulation or config.section("simulation")
    fields = deck_fields(config, chain, cells, ports)
    fields["options"] = integration_options(simulation)
    fields["sources"] = input_sources(config, vectors)
    return template("chain.sp").format(**fields)


def plan_chain(config, chain, cells, ports, vectors, halve=False):
    study = config.section("study")
    simulation = dict(config.section("simulation"))
    count = len(vectors.toggles) + 1
    return ChainJob(
        chain=chain.name,
        cells=[stage.cell for stage in chain.stages],
        run_dir=str((config.study_build_dir() / "run" / chain.name).resolve()),
        spiceinit=config.spiceinit(),
        environment=config.environment,
        deck=chain_deck(config, chain, cells, ports, vectors, simulation),
        rail=config.power_supplies[0].volts,
        supplies=[supply.source for supply in config.power_supplies],
        inputs=list(vectors.initial),
        outputs=[chain.output_net(k) for k in range(len(chain.stages))],
        edges_ns=[k * study["spacing_ns"] for k in range(1, count)],
        stop_ns=count * study["spacing_ns"],
        ramp_ns=study["ramp_ns"],
        simulation=simulation,
        halved=halve,
    )


class ChainBench:
    """One chain's deck, loaded once into one session in the chain's run folder."""

    def __init__(self, job):
        self.job = job
        try:
            self.session = Session(job.run_dir, "chain.sp", job.deck, job.spiceinit, job.environment)
        except NgspiceError as error:
            raise StudyError(f"ngspice refused the deck: {error}") from None

    def transient(self, simulation):
        job = self.job
        slew = job.ramp_ns * SLEW_SHARE
        coarse = simulation["settle_step_ns"]
        if simulation != job.simulation:
            self.session.options(integration_options(simulation))

        # run the transient
        vectors = self.session.transient(
            job.stop_ns, coarse, coarse, breakpoint_times(slew, job.edges_ns, job.stop_ns, simulation),
            simulation["max_time_points"],
            [*(f"{source}#branch" for source in job.supplies), *(net.lower() for net in job.outputs + job.inputs),
             *(f"{source_name(net)}#branch" for net in job.inputs)],
        )

        # waveforms by net
        waves = {"time": vectors["time"], "supply": sum(-vectors[f"{source}#branch"] for source in job.supplies)}
        for net in job.outputs + job.inputs:
            waves[net] = vectors[net.lower()]
        for net in job.inputs:
            waves["current " + net] = -vectors[f"{source_name(net)}#branch"]
        return waves

    def figures(self, waves, simulation):
        job = self.job
        time_ = waves["time"]
        stop = job.stop_ns * 1e-9
        # leakage included; the input sources' own currents are not part of the supply
        energy = job.rail * measure.integral(time_, waves["supply"], 0.0, stop)
        delivered = sum(measure.integral(time_, waves[net] * waves["current " + net], 0.0, stop)
                        for net in job.inputs)
        return {
            "energy_fj": energy * 1e15,
            "static_fj": job.rail * float(waves["supply"][0]) * stop * 1e15,
            "input_sources_fj": delivered * 1e15,
            "time_points": int(len(time_)),
            "latest_crossing_ns": self.latest_crossing(waves),
            "fine_step_ps": fine_step(job.ramp_ns * SLEW_SHARE, simulation) * 1e3,
        }

    def latest_crossing(self, waves):
        """The longest time from a toggle to a half-supply crossing of a stage output before the next."""
        job = self.job
        edges = job.edges_ns + [job.stop_ns]
        latest = 0.0
        for net in job.outputs:
            for direction in (1, -1):
                for at in measure.crossings(waves["time"], waves[net], job.rail / 2, direction) * 1e9:
                    before = [edge for edge in edges[:-1] if edge <= at]
                    if before:
                        latest = max(latest, at - before[-1])
        return latest

    def run(self):
        job = self.job
        session = self.session
        record = {"status": "ok", **self.figures(self.transient(job.simulation), job.simulation)}
        record["cpu_seconds"] = session.cpu_seconds

        # again with halved steps
        if job.halved:
            simulation = halved(job.simulation)
            seconds = session.cpu_seconds
            finer = self.figures(self.transient(simulation), simulation)
            record["halved"] = {"energy_fj": finer["energy_fj"], "time_points": finer["time_points"],
                                "cpu_seconds": session.cpu_seconds - seconds,
                                "difference_fj": record["energy_fj"] - finer["energy_fj"],
                                "difference_pct": 100 * (record["energy_fj"] - finer["energy_fj"]) / finer["energy_fj"]}
        record["transients"] = session.transients
        return record


def simulate_chain(job, link, slots):
    """One chain's record in its worker; a chain that ngspice cannot run is a failed record."""
    try:
        load_started = time.process_time()
        bench = ChainBench(job)
        load_seconds = time.process_time() - load_started
        record = bench.run()
        record["load_cpu_seconds"] = load_seconds
    except (StudyError, NgspiceError, measure.MeasureError) as error:
        record = {"status": "failed", "reason": str(error)}
    record["worker_cpu_seconds"] = time.process_time()
    return record


def run_chains(jobs, slots, quiet=False):
    """Records of the chains that ran and the failures, by chain; at most slots chains at a time."""
    results, failures = {}, []

    def handle(name, message):
        record = message[1]
        if quiet:
            return
        if record["status"] == "ok":
            print(f"{name}: {record['energy_fj']:.3f} fJ, {record['time_points']} time points, "
                  f"{record['cpu_seconds']:.2f} s CPU in ngspice", file=sys.stderr)
        else:
            print(f"{name}: failed: {record['reason']}", file=sys.stderr)

    outcome = run_workers([(job.chain, job.cost, job) for job in jobs], slots, simulate_chain, handle)
    for name, record in outcome.results.items():
        record = dict(record, wall_seconds=outcome.wall_seconds[name])
        if record["status"] == "ok":
            results[name] = record
        else:
            failures.append((name, record["reason"]))
    failures += outcome.failures
    return results, failures


def write_measured(path, config, command, jobs, results, failures, wall_seconds):
    chains = {}
    for job in jobs:
        if job.chain in results:
            chains[job.chain] = {"cells": job.cells, **results[job.chain]}
    data = {
        "config": config.name,
        "command": command,
        "supplies": {supply.pin: supply.volts for supply in config.supplies},
        "study": config.section("study"),
        "simulation": config.section("simulation"),
        "energy": "the power supplies' current integrated over the whole sequence times their level, "
                  "leakage included; the energy the ideal input sources deliver into the input pins is not part of it",
        "chains": chains,
        "failed": [{"chain": name, "reason": reason} for name, reason in failures],
        "wall_seconds": wall_seconds,
    }

    # write through a temporary file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(data, indent=1))
    temporary.replace(path)


def main(args):
    # chains and vectors
    config = config_module.load(args.config)
    study = config.section("study")
    cells = library(config)
    folder = config.study_dir()
    chains = read_chains(folder / "chains.txt", cells)
    vectors = read_vectors(folder / "vectors.txt", chains, cells, study["vectors"])
    count = study["ci_chains"] if args.ci else args.chains or study["chains"]
    if count > len(chains):
        raise StudyError(f"{folder / 'chains.txt'} holds {len(chains)} chains, not {count}")
    chosen = chains[:count]
    ports = library_ports(config, sorted({stage.cell for chain in chosen for stage in chain.stages}))

    # simulate every chain
    jobs = [plan_chain(config, chain, cells, ports, vectors[chain.name], args.halved) for chain in chosen]
    begun = time.monotonic()
    results, failures = run_chains(jobs, args.jobs, quiet=args.quiet)
    wall = time.monotonic() - begun

    # measured file
    command = " ".join(shlex.quote(word) for word in ["trawlib", *args.argv])
    path = config.study_build_dir() / "measured.json"
    write_measured(path, config, command, jobs, results, failures, wall)

    # console summary
    energies = [record["energy_fj"] for record in results.values()]
    cpu = [record["worker_cpu_seconds"] for record in results.values()]
    print(f"wrote {path}")
    if energies:
        print(f"{len(results)} chains simulated at -j {args.jobs}: energy {min(energies):.2f} to "
              f"{max(energies):.2f} fJ, median {float(np.median(energies)):.2f} fJ; "
              f"{sum(record['time_points'] for record in results.values())} time points; "
              f"worker CPU {sum(cpu):.1f} s, {sum(cpu) / len(cpu):.2f} s a chain; wall {wall:.1f} s")
    if args.halved and results:
        worst = max(results.items(), key=lambda item: abs(item[1]["halved"]["difference_pct"]))
        print(f"halved steps: worst difference {worst[0]} {worst[1]['halved']['difference_pct']:+.4f} % "
              f"({worst[1]['halved']['difference_fj']:+.4f} fJ)")
    for name, reason in failures:
        print(f"failed: {name}: {reason}")
    return 1 if failures or not results else 0
