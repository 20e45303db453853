import itertools
import math
from pathlib import Path

import numpy as np

from trawlib.characterize.logic import when_text
from trawlib.spice import measure
from trawlib.spice.deck import held_source, integration_options, template, toggle_pairs
from trawlib.spice.measure import MeasureError
from trawlib.spice.ngspice import NgspiceError
from trawlib.spice.session import Session

LEAD_NS = 0.05
# an output within this share of VDD of its rail is at the rail
RAIL_SHARE = 0.1


def source_name(pin):
    return f"vin_{pin.lower()}"


def input_states(inputs):
    """Every input vector of a cell, the first input the most significant."""
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, levels))


def ladder_length(minimum, per_octave):
    """The shortest length of the ladder 2**(k / per_octave) ns that is at least minimum."""
    if not minimum > 0:
        raise ValueError(f"a window must be longer than zero, not {minimum}")
    k = math.ceil(per_octave * math.log2(minimum) - 1e-9)
    return 2.0 ** (k / per_octave)


def point_deck(config, cell, simulation):
    return template("point.sp").format(
        cell=cell.name,
        **config.model_fields(),
        netlist=Path(config.netlist(cell.name)).resolve(),
        options=integration_options(simulation),
        supplies=config.supply_lines(),
        inputs="\n".join(held_source(source_name(pin), pin.lower()) for pin in cell.inputs),
        ports=" ".join(port.lower() for port in cell.ports),
        output=cell.output.lower(),
        load="1f",
    )


def fine_step(slew, simulation):
    return min(simulation["step_fraction"] * slew / 0.6, simulation["step_ceiling_ns"])


def breakpoint_times(slew, edges, stop, simulation):
    """Breakpoints in ns that hold the step fine over each input ramp and the output's response.

    ngspice starts the interval after a breakpoint at a tenth of its length and at most
    doubles the step, so breakpoints a few fine steps apart keep a step inside the span
    near the fine step. Outside the spans the settle step applies.
    """
    ramp = slew / 0.6
    spacing = simulation["breakpoint_steps"] * fine_step(slew, simulation)
    times = []
    for index, start in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else stop
        span = min(ramp + simulation["fine_span_ns"], end - start)
        count = max(math.ceil(span / spacing - 1e-9), 1)
        times.extend(start + span * k / count for k in range(1, count + 1))
    # keep the stop off the settle-step grid after the last breakpoint: ngspice with XSPICE does not
    # even out the last steps, and fails the sliver of a few hundred ulps left there as "timestep too small"
    last = stop - simulation["settle_step_ns"]
    if last > times[-1]:
        times.append(last)
    return times


class CellSimulator:
    """One cell's run folder and its one libngspice load."""

    def __init__(self, config, cell, simulation=None):
        self.config = config
        self.cell = cell
        self.simulation = dict(simulation or config.section("simulation"))
        self.vdd = config.vdd
        self.supplies = [supply.source for supply in config.power_supplies]
        self.session = Session(config.run_dir(cell.name), "point.sp", point_deck(config, cell, self.simulation),
                               config.spiceinit(), config.environment)

    def set_options(self, simulation):
        self.simulation = dict(simulation)
        self.session.options(integration_options(simulation))

    def _set_level(self, pin, level):
        self.session.hold(source_name(pin), self.vdd * level)

    def quiescent_current(self, vector):
        """Current the power supplies deliver at the DC operating point of an input vector, at the transients'
        options: the level a transient's supply current settles to."""
        levels = {source_name(pin): self.vdd * level for pin, level in vector.items()}
        return self.session.supply_current(levels, self.supplies)

    def all_quiescent_currents(self):
        result = {}
        for vector in input_states(self.cell.inputs):
            result[when_text(vector)] = self.quiescent_current(vector)
        return result

    def leakage_states(self, gmin=None, reltol=None):
        """Leakage of every input state: what every source of the deck delivers at the DC operating point.

        The operating points run at the leakage gmin, and the transients' gmin and reltol are set again after them.
        """
        gmin = self.config.section("leakage")["gmin"] if gmin is None else gmin
        reltol = self.simulation["reltol"] if reltol is None else reltol
        supplies = {supply.pin: supply.source for supply in self.config.supplies}
        inputs = {pin: source_name(pin) for pin in self.cell.inputs}
        output = self.cell.output.lower()
        states = []
        self.session.options(f"gmin={gmin:.6g} reltol={reltol:.6g}")
        try:
            for vector in input_states(self.cell.inputs):
                states.append(self._leakage_state(vector, supplies, inputs, output))
        finally:
            self.session.options(f"gmin={self.simulation['gmin']:.6g} reltol={self.simulation['reltol']:.6g}")
        return {"gmin": gmin, "reltol": reltol, "supply_sources": supplies, "input_sources": inputs, "states": states}

    def _leakage_state(self, vector, supplies, inputs, output):
        record = {"when": when_text(vector), "state": dict(vector)}

        # sources at their levels
        levels = {supply.source: supply.volts for supply in self.config.supplies}
        for pin, level in vector.items():
            levels[inputs[pin]] = self.vdd * level
            self._set_level(pin, level)

        # operating point
        try:
            currents, voltages = self.session.operating_point(list(levels), [output])
        except NgspiceError as error:
            record.update(status="failed", reason=f"the operating point did not converge: {error}")
            return record
        rail = self.vdd * self.cell.function.evaluate(vector)
        # the currents of all sources sum to zero, so each level is taken against the highest: the
        # sources there, whose currents BSIM4's body resistors leave as small differences of large
        # ones, drop out
        top = max(levels.values())
        power = sum((levels[source] - top) * currents[source] for source in levels)
        record.update(levels_v=levels, currents_a=currents, output_v=voltages[output], rail_v=rail, power_w=power)
        if not all(math.isfinite(value) for value in (*currents.values(), voltages[output])):
            record.update(status="failed", reason="the operating point gave a value that is not a number")
        elif abs(voltages[output] - rail) >= RAIL_SHARE * self.vdd:
            record.update(status="failed",
                          reason=f"the output is at {voltages[output]:.4g} V, not at the {rail:g} V rail of the function")
        else:
            record["status"] = "ok"
        return record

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
        # double until every edge settles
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

        # measure a settled run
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
        ramp = point.slew / 0.6
        edges = [LEAD_NS + k * segment for k in range(4)]
        stop = LEAD_NS + 4 * segment

        # stimulus and load
        for pin, side_level in point.side:
            self._set_level(pin, side_level)
        self.session.drive(source_name(point.pin), toggle_pairs(edges, ramp, self.vdd))
        self.session.alter("cload", point.load * 1e-12)

        # run and waveforms
        coarse = self.simulation["settle_step_ns"]
        vectors = self.session.transient(
            stop, coarse, coarse, self.breakpoints_ns(point, edges, stop), self.simulation["max_time_points"],
            [point.pin.lower(), self.cell.output.lower(), *(f"{source}#branch" for source in self.supplies),
             f"{source_name(point.pin)}#branch"],
        )
        waves = {
            "time": vectors["time"],
            "in": vectors[point.pin.lower()],
            "out": vectors[self.cell.output.lower()],
            "supply": sum(-vectors[f"{source}#branch"] for source in self.supplies),
            "input_current": -vectors[f"{source_name(point.pin)}#branch"],
        }

        # settling of each edge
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
        leak = self.quiescent_current({**side, point.pin: level})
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
        return {"settled": bool(settled), "at_rail": abs(v_end - rail) < RAIL_SHARE * vdd}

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
            leak = self.quiescent_current({**side, point.pin: before})

            # charges and end levels
            edge = {
                "output": "still" if out_before == out_after else ("rise" if out_after else "fall"),
                "window_s": end - start,
                "quiescent_a": leak,
                "supply_charge_c": measure.integral(time_, waves["supply"], start, end) - leak * (end - start),
                "input_charge_c": measure.integral(time_, waves["input_current"], start, end),
                "v_out_start": measure.value_at(time_, waves["out"], start),
                "v_out_end": measure.value_at(time_, waves["out"], end),
            }

            # timing of a moving output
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
