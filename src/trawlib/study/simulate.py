"""Measured energy of the chains: one ngspice transient a chain over its vectors.

Each chain runs in its own spawned worker, which loads the models and the chain's deck once
through libngspice. All workers together hold at most the given number of slots (serve_slots).
The energy is the integral of the VDD supply current times VDD over the whole sequence, the
leakage included. The ideal sources that drive the primary inputs are separate sources, and
what they deliver into the input pins is not part of it.
"""

import json
import multiprocessing
import os
import sys
import time
import traceback
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numpy as np

from trawlib.characterize.run import serve_slots
from trawlib.characterize.worker import breakpoint_times, fine_step, integration_options, spiceinit_text
from trawlib.spice import measure
from trawlib.spice.ngspice import Ngspice, NgspiceError


class StudyError(RuntimeError):
    pass


def source_name(net):
    return f"vin_{net.lower()}"


def input_waves(vectors, vdd, spacing_ns, ramp_ns):
    """PWL pairs (ns, V) of each primary input: toggle k ramps full swing from k times the spacing."""
    waves = {net: [(0.0, level * vdd)] for net, level in vectors.initial.items()}
    levels = dict(vectors.initial)
    for k, net in enumerate(vectors.toggles, 1):
        start = k * spacing_ns
        waves[net].append((start, levels[net] * vdd))
        levels[net] = 1 - levels[net]
        waves[net].append((start + ramp_ns, levels[net] * vdd))
    return waves


def pwl_text(pairs):
    return " ".join(f"{at * 1e-9:.12g} {volts:.6g}" for at, volts in pairs)


def halved(simulation):
    """The same settings with every step half as long."""
    return dict(simulation, step_fraction=simulation["step_fraction"] / 2,
                step_ceiling_ns=simulation["step_ceiling_ns"] / 2,
                settle_step_ns=simulation["settle_step_ns"] / 2)


@dataclass
class ChainJob:
    chain: str
    cells: list
    kit: str
    run_dir: str
    spiceinit: str
    deck: str
    vdd: float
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


def deck_fields(config, chain, cells, ports, study):
    """Fields every chain template takes: corner, includes and instances."""
    from trawlib.study.chains import spice

    corner = config.section("corner")
    names = []
    for stage in chain.stages:
        if stage.cell not in names:
            names.append(stage.cell)
    return {
        "chain": chain.name,
        "corner": corner["name"],
        "models": corner["models"],
        "section": corner["section"],
        "includes": "\n".join(f".include {Path(config.netlist(name)).resolve()}" for name in names),
        "temp": corner["temp"],
        "vdd": f"{config.vdd:.6g}",
        "instances": "\n".join(spice(chain, cells, ports, study["last_load_ff"])),
    }


def chain_deck(config, chain, cells, ports, vectors, simulation=None):
    study = config.section("study")
    simulation = simulation or config.section("simulation")
    waves = input_waves(vectors, config.vdd, study["spacing_ns"], study["ramp_ns"])
    fields = deck_fields(config, chain, cells, ports, study)
    fields["options"] = integration_options(simulation)
    fields["sources"] = "\n".join(f"{source_name(net)} {net} 0 pwl({pwl_text(pairs)})" for net, pairs in waves.items())
    template = resources.files("trawlib.spice").joinpath("decks", "chain.sp").read_text()
    return template.format(**fields)


def plan_chain(config, chain, cells, ports, vectors, halve=False):
    study = config.section("study")
    simulation = dict(config.section("simulation"))
    count = len(vectors.toggles) + 1
    return ChainJob(
        chain=chain.name,
        cells=[stage.cell for stage in chain.stages],
        kit=config.data["kit"],
        run_dir=str((build_dir(config) / "run" / chain.name).resolve()),
        spiceinit=spiceinit_text(config.kit_file("spiceinit")),
        deck=chain_deck(config, chain, cells, ports, vectors, simulation),
        vdd=config.vdd,
        inputs=list(vectors.initial),
        outputs=[chain.output_net(k) for k in range(len(chain.stages))],
        edges_ns=[k * study["spacing_ns"] for k in range(1, count)],
        stop_ns=count * study["spacing_ns"],
        ramp_ns=study["ramp_ns"],
        simulation=simulation,
        halved=halve,
    )


def build_dir(config):
    return Path("build/study") / config.name


class ChainBench:
    """One libngspice load of one chain's deck, in the chain's run folder."""

    def __init__(self, job):
        self.job = job
        os.environ["PDK"] = job.kit
        run_dir = Path(job.run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / ".spiceinit").write_text(job.spiceinit)
        (run_dir / "chain.sp").write_text(job.deck)
        os.chdir(run_dir)
        self.ngspice = Ngspice()
        try:
            self.ngspice.command("source chain.sp")
        except NgspiceError as error:
            said = " | ".join(line.strip() for line in self.ngspice.output[-4:] if line.strip())
            raise StudyError(f"ngspice refused the deck: {error}; ngspice said: {said}") from None

    def transient(self, simulation):
        job = self.job
        ng = self.ngspice
        slew = job.ramp_ns * 0.6
        coarse = simulation["settle_step_ns"] * 1e-9
        limit = simulation["max_time_points"]
        if simulation != job.simulation:
            ng.command(f"option {integration_options(simulation)}")
        # the run pauses at its second time point to take the breakpoints, as in the characteriser
        ng.command("delete all")
        ng.command("stop after 2")
        ng.command(f"tran {coarse:.6g} {job.stop_ns * 1e-9:.12g} 0 {coarse:.6g}")
        for at in breakpoint_times(slew, job.edges_ns, job.stop_ns, simulation):
            ng.breakpoint(at * 1e-9)
        ng.command("delete all")
        ng.command(f"stop after {limit}")
        ng.command("resume")
        waves = {"time": ng.vector("time"), "supply": -ng.vector("vvdd#branch")}
        for net in job.outputs + job.inputs:
            waves[net] = ng.vector(net.lower())
        for net in job.inputs:
            waves["current " + net] = -ng.vector(f"{source_name(net)}#branch")
        ng.command("destroy all")
        stop = job.stop_ns * 1e-9
        reached = waves["time"][-1]
        if abs(reached - stop) > 1e-6 * stop:
            if len(waves["time"]) >= limit:
                raise StudyError(f"the transient ran away: ngspice stopped it after {limit} time points "
                                 f"at {reached:.4g} s of {stop:.4g} s")
            raise StudyError(f"the transient stopped at {reached:.4g} s of {stop:.4g} s")
        return waves

    def figures(self, waves, simulation):
        job = self.job
        time_ = waves["time"]
        stop = job.stop_ns * 1e-9
        vdd = job.vdd
        energy = vdd * measure.integral(time_, waves["supply"], 0.0, stop)
        delivered = sum(measure.integral(time_, waves[net] * waves["current " + net], 0.0, stop)
                        for net in job.inputs)
        return {
            "energy_fj": energy * 1e15,
            "static_fj": vdd * float(waves["supply"][0]) * stop * 1e15,
            "input_sources_fj": delivered * 1e15,
            "time_points": int(len(time_)),
            "latest_crossing_ns": self.latest_crossing(waves),
            "fine_step_ps": fine_step(job.ramp_ns * 0.6, simulation) * 1e3,
        }

    def latest_crossing(self, waves):
        """The longest time from a toggle to a half-supply crossing of a stage output before the next."""
        job = self.job
        edges = job.edges_ns + [job.stop_ns]
        latest = 0.0
        for net in job.outputs:
            for direction in (1, -1):
                for at in measure.crossings(waves["time"], waves[net], job.vdd / 2, direction) * 1e9:
                    before = [edge for edge in edges[:-1] if edge <= at]
                    if before:
                        latest = max(latest, at - before[-1])
        return latest

    def run(self):
        job = self.job
        started = time.process_time()
        waves = self.transient(job.simulation)
        record = {"status": "ok", "transients": 1, **self.figures(waves, job.simulation)}
        record["cpu_seconds"] = time.process_time() - started
        if job.halved:
            simulation = halved(job.simulation)
            started = time.process_time()
            finer = self.figures(self.transient(simulation), simulation)
            record["transients"] += 1
            record["halved"] = {"energy_fj": finer["energy_fj"], "time_points": finer["time_points"],
                                "cpu_seconds": time.process_time() - started,
                                "difference_fj": record["energy_fj"] - finer["energy_fj"],
                                "difference_pct": 100 * (record["energy_fj"] - finer["energy_fj"]) / finer["energy_fj"]}
        return record


def _chain_main(job, connection):
    try:
        message = connection.recv()
        if message[0] != "go":
            raise StudyError(f"unexpected message from the scheduler: {message!r}")
        try:
            load_started = time.process_time()
            bench = ChainBench(job)
            load_seconds = time.process_time() - load_started
            record = bench.run()
            record["load_cpu_seconds"] = load_seconds
        except (StudyError, NgspiceError, measure.MeasureError) as error:
            record = {"status": "failed", "reason": str(error)}
        record["worker_cpu_seconds"] = time.process_time()
        connection.send(("result", job.chain, record))
    except BaseException:
        connection.send(("error", job.chain, traceback.format_exc()))
    finally:
        connection.close()


def run_chains(jobs, slots, quiet=False, target=_chain_main):
    """One spawned worker a chain, at most slots running; records by chain and the failures.

    A worker starts when the scheduler grants its load, so no more than slots processes are
    alive at a time. A worker that ends without a result fails its chain.
    """
    context = multiprocessing.get_context("spawn")
    workers = {}
    for job in jobs:
        parent, child = context.Pipe()
        workers[parent] = {"job": job, "child": child, "process": None, "started": None, "ended": False}
    results, failures = {}, []

    def started(connection):
        entry = workers[connection]
        entry["process"] = context.Process(target=target, args=(entry["job"], entry["child"]),
                                           name=f"chain {entry['job'].chain}")
        entry["process"].start()
        entry["child"].close()
        entry["started"] = time.monotonic()

    def closed(connection):
        entry = workers[connection]
        entry["process"].join()
        if not entry["ended"]:
            failures.append((entry["job"].chain, f"the worker ended with exit code {entry['process'].exitcode} "
                                                 "and sent no result"))

    def handle(connection, message):
        entry = workers[connection]
        if message[0] == "result":
            entry["ended"] = True
            record = dict(message[2], wall_seconds=time.monotonic() - entry["started"])
            name = entry["job"].chain
            if record["status"] == "ok":
                results[name] = record
                if not quiet:
                    print(f"{name}: {record['energy_fj']:.3f} fJ, {record['time_points']} time points, "
                          f"{record['cpu_seconds']:.2f} s CPU in ngspice, {record['wall_seconds']:.2f} s wall",
                          file=sys.stderr)
            else:
                failures.append((name, record["reason"]))
                if not quiet:
                    print(f"{name}: failed: {record['reason']}", file=sys.stderr)
        elif message[0] == "error":
            entry["ended"] = True
            failures.append((message[1], message[2].rstrip()))
        else:
            raise StudyError(f"unexpected message from a worker: {message!r}")

    try:
        serve_slots({connection: entry["job"].cost for connection, entry in workers.items()}, slots, handle,
                    started=started, closed=closed)
    finally:
        for entry in workers.values():
            if entry["process"] is not None:
                entry["process"].join()
            else:
                entry["child"].close()
    return results, failures


def write_measured(path, config, command, jobs, results, failures, wall_seconds):
    chains = {}
    for job in jobs:
        if job.chain in results:
            chains[job.chain] = {"cells": job.cells, **results[job.chain]}
    data = {
        "config": config.name,
        "command": command,
        "vdd": config.vdd,
        "study": config.section("study"),
        "simulation": config.section("simulation"),
        "energy": "VDD times the VDD supply current integrated over the whole sequence, leakage included; "
                  "the energy the ideal input sources deliver into the input pins is not part of it",
        "chains": chains,
        "failed": [{"chain": name, "reason": reason} for name, reason in failures],
        "wall_seconds": wall_seconds,
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(data, indent=1))
    temporary.replace(path)


def second_deck(config, chain, cells, ports, vectors, step_ns):
    """An independent deck for the ngspice program: fixed steps, the supply charge integrated by .meas."""
    study = config.section("study")
    simulation = config.section("simulation")
    waves = input_waves(vectors, config.vdd, study["spacing_ns"], study["ramp_ns"])
    stop = (len(vectors.toggles) + 1) * study["spacing_ns"]
    fields = deck_fields(config, chain, cells, ports, study)
    fields.update(
        options=f"reltol={simulation['reltol']} method={simulation['method']}",
        sources="\n".join(f"vsource_{net.lower()} {net} 0 pwl({pwl_text(pairs)})" for net, pairs in waves.items()),
        step=f"{step_ns * 1e-9:.6g}",
        stop=f"{stop * 1e-9:.12g}",
        finish=f"{(stop + 0.1) * 1e-9:.12g}",
    )
    template = resources.files("trawlib.spice").joinpath("decks", "second_chain.sp").read_text()
    return template.format(**fields)


def main(args):
    import shlex

    from trawlib.characterize import config as config_module
    from trawlib.study.chains import library_ports, read_chains
    from trawlib.study.commands import library, study_dir
    from trawlib.study.vectors import read_vectors

    config = config_module.load(args.config)
    study = config.section("study")
    cells = library(config)
    folder = study_dir(config)
    chains = read_chains(folder / "chains.txt", cells)
    vectors = read_vectors(folder / "vectors.txt", chains, cells, study["vectors"])
    count = study["ci_chains"] if args.ci else args.chains or study["chains"]
    if count > len(chains):
        raise StudyError(f"{folder / 'chains.txt'} holds {len(chains)} chains, not {count}")
    chosen = chains[:count]
    ports = library_ports(config, sorted({stage.cell for chain in chosen for stage in chain.stages}))
    jobs = [plan_chain(config, chain, cells, ports, vectors[chain.name], args.halved) for chain in chosen]
    begun = time.monotonic()
    results, failures = run_chains(jobs, args.jobs, quiet=args.quiet)
    wall = time.monotonic() - begun
    command = " ".join(shlex.quote(word) for word in ["trawlib", *args.argv])
    path = build_dir(config) / "measured.json"
    write_measured(path, config, command, jobs, results, failures, wall)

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
