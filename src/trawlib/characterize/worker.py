import itertools
import math
import os
import time
from importlib import resources
from pathlib import Path

import numpy as np

from trawlib.spice import measure
from trawlib.spice.measure import MeasureError
from trawlib.spice.ngspice import Ngspice, NgspiceError

LEAD_NS = 0.05


def deck_template(name):
    return resources.files("trawlib.spice").joinpath("decks", name).read_text()


def spiceinit_text(kit_spiceinit):
    text = Path(kit_spiceinit).read_text()
    return text.rstrip("\n") + "\n\n* one thread a run\nset num_threads=1\n"


def source_name(pin):
    return f"vin_{pin.lower()}"


def integration_options(simulation):
    return (f"reltol={simulation['reltol']} chgtol={simulation['chgtol']} method={simulation['method']} "
            f"trtol={simulation['trtol']}")


def ladder_length(minimum, per_octave):
    """The shortest length of the ladder 2**(k / per_octave) ns that is at least minimum."""
    if not minimum > 0:
        raise ValueError(f"a window must be longer than zero, not {minimum}")
    k = math.ceil(per_octave * math.log2(minimum) - 1e-9)
    return 2.0 ** (k / per_octave)


def write_point_deck(run_dir, config, cell, simulation):
    corner = config.section("corner")
    inputs = "\n".join(f"{source_name(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs)
    deck = deck_template("point.sp").format(
        cell=cell.name,
        corner=corner["name"],
        models=corner["models"],
        section=corner["section"],
        netlist=Path(config.netlist(cell.name)).resolve(),
        temp=corner["temp"],
        options=integration_options(simulation),
        vdd=corner["vdd"],
        inputs=inputs,
        ports=" ".join(port.lower() for port in cell.ports),
        output=cell.output.lower(),
        load="1f",
    )
    path = Path(run_dir) / "point.sp"
    path.write_text(deck)
    return path


def fine_step(slew, simulation):
    return min(simulation["step_fraction"] * slew / 0.6, simulation["step_ceiling_ns"])


def breakpoint_times(slew, edges, stop, simulation):
    """Breakpoints in ns that hold the step fine over each input ramp and the output's response.

    ngspice starts the interval after a breakpoint at a tenth of its length and at most
    doubles the step, so with breakpoints 2.5 fine steps apart a step inside the span
    stays near the fine step (up to 1.33 of it was measured on inv_1); outside it the
    coarse settle step applies.
    """
    ramp = slew / 0.6
    spacing = simulation["breakpoint_steps"] * fine_step(slew, simulation)
    times = []
    for index, start in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else stop
        span = min(ramp + simulation["fine_span_ns"], end - start)
        count = max(math.ceil(span / spacing - 1e-9), 1)
        times.extend(start + span * k / count for k in range(1, count + 1))
    # the stop must not fall on the grid of settle steps after the last breakpoint: a
    # sliver of a few hundred ulps is left there, and ngspice (built with XSPICE, which
    # does not even out the steps before the final time) fails it as "timestep too small"
    last = stop - simulation["settle_step_ns"]
    if last > times[-1]:
        times.append(last)
    return times


class CellSimulator:
    """Owns one run folder and one libngspice load for one cell."""

    def __init__(self, config, cell, simulation=None):
        self.config = config
        self.cell = cell
        self.simulation = dict(simulation or config.section("simulation"))
        self.vdd = config.vdd
        self.run_dir = config.run_dir(cell.name).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        (self.run_dir / ".spiceinit").write_text(spiceinit_text(config.kit_file("spiceinit")))
        deck = write_point_deck(self.run_dir, config, cell, self.simulation)
        os.environ["PDK"] = config.data["kit"]
        os.chdir(self.run_dir)
        self.ngspice = Ngspice()
        self.ngspice.command(f"source {deck.name}")
        self.transients = 0
        self.cpu_seconds = 0.0
        self._leakage = {}

    def set_options(self, simulation):
        self.simulation = dict(simulation)
        self.ngspice.command(f"option {integration_options(simulation)}")

    def _set_level(self, pin, level):
        volts = self.vdd * level
        self.ngspice.command(f"alter @{source_name(pin)}[pwl] = [ 0 {volts:.6g} 1 {volts:.6g} ]")

    def leakage(self, vector):
        """Current delivered by VDD at the DC operating point of an input vector."""
        key = tuple(sorted(vector.items()))
        if key not in self._leakage:
            for pin, level in vector.items():
                self._set_level(pin, level)
            self.ngspice.command("op")
            current = -float(self.ngspice.vector("vvdd#branch")[0])
            self.ngspice.command("destroy all")
            self._leakage[key] = current
        return self._leakage[key]

    def all_leakage(self):
        result = {}
        for levels in itertools.product((0, 1), repeat=len(self.cell.inputs)):
            vector = dict(zip(self.cell.inputs, levels))
            name = "&".join(pin if level else "!" + pin for pin, level in vector.items())
            result[name] = self.leakage(vector)
        return result

    def formula_ns(self, point):
        ramp = point.slew / 0.6
        settle = self.simulation["settle_base_ns"]
        if point.kind == "arc":
            settle += self.simulation["settle_ns_per_pf"] * point.load / self.cell.drive
        return ramp + settle

    def segment_ns(self, point, at_least=0.0):
        """First segment: the ladder length that covers the config formula and at_least."""
        return ladder_length(max(self.formula_ns(point), at_least), self.simulation["window_ladder"])

    def fine_step_ns(self, point):
        return fine_step(point.slew, self.simulation)

    def breakpoints_ns(self, point, edges, stop):
        return breakpoint_times(point.slew, edges, stop, self.simulation)

    def run(self, point, segment=None):
        """Simulate a point, doubling the segment until every edge has settled."""
        segment = segment or self.segment_ns(point)
        doublings = 0
        while True:
            try:
                result = self.transient(point, segment)
            except (NgspiceError, MeasureError) as error:
                return self._failed(point, segment, doublings, f"run failed: {error}")
            unsettled = [edge for edge in result["segments"] if not edge["settled"]]
            wrong = [edge for edge in result["segments"] if not edge["at_rail"]]
            if not unsettled:
                break
            if doublings >= self.simulation["window_doublings"]:
                reason = "did not settle after {} doublings ({:.4g} ns segments)".format(doublings, segment)
                if wrong:
                    reason = f"output did not reach the expected rail ({reason})"
                return self._failed(point, segment, doublings, reason)
            segment *= 2
            doublings += 1
        if wrong:
            return self._failed(point, segment, doublings, "output did not reach the expected rail")
        try:
            edges = self._measure(point, result)
        except MeasureError as error:
            return self._failed(point, segment, doublings, f"measurement failed: {error}")
        record = point.as_dict()
        record.update(status="ok", segment_ns=segment, doublings=doublings, edges=edges)
        return record

    def _failed(self, point, segment, doublings, reason):
        record = point.as_dict()
        record.update(status="failed", reason=reason, segment_ns=segment, doublings=doublings)
        return record

    def transient(self, point, segment):
        ng = self.ngspice
        vdd = self.vdd
        ramp = point.slew / 0.6
        edges = [LEAD_NS + k * segment for k in range(4)]
        stop = LEAD_NS + 4 * segment

        pairs = [(0.0, 0.0)]
        level = 0.0
        for start in edges:
            pairs.append((start, level))
            level = vdd - level
            pairs.append((start + ramp, level))
        pwl = " ".join(f"{t * 1e-9:.9g} {v:.6g}" for t, v in pairs)
        for pin, side_level in point.side:
            self._set_level(pin, side_level)
        ng.command(f"alter @{source_name(point.pin)}[pwl] = [ {pwl} ]")
        ng.command(f"alter cload = {point.load * 1e-12:.9g}")

        # the run pauses at its second time point to take the breakpoints; at the first,
        # resume would start over and drop them
        coarse = self.simulation["settle_step_ns"] * 1e-9
        limit = self.simulation["max_time_points"]
        started = time.process_time()
        ng.command("delete all")
        ng.command("stop after 2")
        ng.command(f"tran {coarse:.6g} {stop * 1e-9:.9g} 0 {coarse:.6g}")
        for at in self.breakpoints_ns(point, edges, stop):
            ng.breakpoint(at * 1e-9)
        ng.command("delete all")
        ng.command(f"stop after {limit}")
        ng.command("resume")
        self.cpu_seconds += time.process_time() - started
        self.transients += 1
        waves = {
            "time": ng.vector("time"),
            "in": ng.vector(point.pin.lower()),
            "out": ng.vector(self.cell.output.lower()),
            "supply": -ng.vector("vvdd#branch"),
            "input_current": -ng.vector(f"{source_name(point.pin)}#branch"),
        }
        ng.command("destroy all")
        if abs(waves["time"][-1] - stop * 1e-9) > 1e-6 * stop * 1e-9:
            if len(waves["time"]) >= limit:
                raise NgspiceError(f"stopped after {limit} time points at {waves['time'][-1]:.4g} s of {stop * 1e-9:.4g} s")
            raise NgspiceError(f"transient stopped at {waves['time'][-1]:.4g} s of {stop * 1e-9:.4g} s")

        side = point.side_dict
        segments = []
        for index, start in enumerate(edges):
            level = 1 if index % 2 == 0 else 0
            end = edges[index + 1] if index + 1 < len(edges) else stop
            segments.append(self._settle(point, waves, side, level, start * 1e-9, end * 1e-9))
        return {"waves": waves, "segments": segments, "edges": edges, "stop": stop, "segment": segment}

    def _settle(self, point, waves, side, level, start, end):
        vdd = self.vdd
        rail = vdd * self.cell.function.evaluate({**side, point.pin: level})
        leak = self.leakage({**side, point.pin: level})
        time_, supply = waves["time"], waves["supply"]
        inside = (time_ >= start) & (time_ <= end)
        peak = float(np.max(np.abs(supply[inside] - leak)))
        final = abs(measure.value_at(time_, supply, end) - leak)
        v_end = measure.value_at(time_, waves["out"], end)
        residual = point.load * 1e-12 * abs(v_end - rail) * vdd
        settled = (
            residual < self.simulation["settle_energy_fj"] * 1e-15
            and final <= self.simulation["settle_current_fraction"] * peak
        )
        return {"settled": bool(settled), "at_rail": abs(v_end - rail) < 0.1 * vdd}

    def _measure(self, point, result):
        waves = result["waves"]
        edges = result["edges"]
        side = point.side_dict
        vdd = self.vdd
        time_ = waves["time"]
        measured = {}
        for index, direction in ((2, "rise"), (3, "fall")):
            start = edges[index] * 1e-9
            end = (edges[index + 1] if index + 1 < len(edges) else result["stop"]) * 1e-9
            before = 0 if direction == "rise" else 1
            after = 1 - before
            out_before = int(self.cell.function.evaluate({**side, point.pin: before}))
            out_after = int(self.cell.function.evaluate({**side, point.pin: after}))
            leak = self.leakage({**side, point.pin: before})
            edge = {
                "output": "still" if out_before == out_after else ("rise" if out_after else "fall"),
                "window_s": end - start,
                "leakage_a": leak,
                "supply_charge_c": measure.integral(time_, waves["supply"], start, end) - leak * (end - start),
                "input_charge_c": measure.integral(time_, waves["input_current"], start, end),
                "v_out_start": measure.value_at(time_, waves["out"], start),
                "v_out_end": measure.value_at(time_, waves["out"], end),
            }
            if edge["output"] != "still":
                delay, transition = measure.edge_timing(
                    time_, waves["in"], waves["out"], vdd,
                    1 if direction == "rise" else -1,
                    1 if edge["output"] == "rise" else -1,
                    start, end,
                )
                edge["delay_s"] = delay
                edge["transition_s"] = transition
            measured[direction] = edge
        return measured
