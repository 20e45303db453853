import os
import time
from pathlib import Path

from trawlib.spice.deck import pwl_text, seconds
from trawlib.spice.ngspice import Ngspice, NgspiceError


class Session:
    """One libngspice instance in its own run folder, with one deck sourced into it.

    Children forked after the load inherit the circuit. Every `source` counts as a model
    load, in this process and in every child that inherits the count.
    """

    def __init__(self, run_dir, deck_name, deck_text, spiceinit, environment):
        # run folder
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        (self.run_dir / ".spiceinit").write_text(spiceinit)
        (self.run_dir / deck_name).write_text(deck_text)

        # one load
        os.environ.update(environment)
        os.chdir(self.run_dir)
        self.ngspice = Ngspice()
        self.loads = 0
        self.transients = 0
        self.cpu_seconds = 0.0
        self._operating_points = {}
        self.source(deck_name)

    def source(self, deck_name):
        self.loads += 1
        try:
            self.ngspice.command(f"source {deck_name}")
        except NgspiceError as error:
            said = " | ".join(line.strip() for line in self.ngspice.output[-4:] if line.strip())
            raise NgspiceError(f"{error}; ngspice said: {said}") from None

    @property
    def exited(self):
        return self.ngspice.exited

    def command(self, text):
        return self.ngspice.command(text)

    def options(self, text):
        self.ngspice.command(f"option {text}")

    def alter(self, element, value):
        self.ngspice.command(f"alter {element} = {value:.9g}")

    def drive(self, source, pairs):
        """Corners (ns, V) of a PWL source."""
        self.ngspice.command(f"alter @{source}[pwl] = [ {pwl_text(pairs)} ]")

    def hold(self, source, volts):
        self.ngspice.command(f"alter @{source}[pwl] = [ 0 {volts:.6g} 1 {volts:.6g} ]")

    def operating_point(self, sources, nodes=()):
        """Current each named source delivers into the circuit (A) and the named node voltages (V) at the DC
        operating point."""
        self.ngspice.command("op")
        try:
            currents = {source: -float(self.ngspice.vector(f"{source}#branch")[0]) for source in sources}
            voltages = {node: float(self.ngspice.vector(node)[0]) for node in nodes}
        finally:
            self.ngspice.command("destroy all")
        return currents, voltages

    def supply_current(self, levels, supplies):
        """What the named supplies deliver together at the operating point, each source held at its level.

        Each set of levels is solved once, and children forked later inherit the answers.
        """
        key = (tuple(sorted(levels.items())), tuple(supplies))
        if key not in self._operating_points:
            for source, volts in levels.items():
                self.hold(source, volts)
            currents, _ = self.operating_point(supplies)
            self._operating_points[key] = sum(currents[source] for source in supplies)
        return self._operating_points[key]

    def transient(self, stop_ns, step_ns, max_step_ns, breakpoints_ns, limit, vectors):
        """One transient to stop_ns; the named vectors, or NgspiceError if it fell short.

        The run pauses at its second time point to take the breakpoints; at the first,
        resume would start over and drop them. A run that takes more than limit time points
        is stopped by ngspice, so a runaway is bounded by a count and not by seconds.
        """
        ng = self.ngspice
        stop = stop_ns * 1e-9
        started = time.process_time()
        # run the transient
        ng.command("delete all")
        if breakpoints_ns:
            ng.command("stop after 2")
            ng.command(f"tran {step_ns * 1e-9:.6g} {seconds(stop_ns)} 0 {max_step_ns * 1e-9:.6g}")
            for at in breakpoints_ns:
                ng.breakpoint(at * 1e-9)
            ng.command("delete all")
            ng.command(f"stop after {limit}")
            ng.command("resume")
        else:
            ng.command(f"stop after {limit}")
            ng.command(f"tran {step_ns * 1e-9:.6g} {seconds(stop_ns)} 0 {max_step_ns * 1e-9:.6g}")
        self.cpu_seconds += time.process_time() - started
        self.transients += 1

        # read the waveforms
        waves = {name: ng.vector(name) for name in ("time", *vectors)}
        ng.command("destroy all")

        # end reached
        reached = waves["time"][-1]
        if abs(reached - stop) > 1e-6 * stop:
            if len(waves["time"]) >= limit:
                raise NgspiceError(f"the transient ran away: ngspice stopped after {limit} time points "
                                   f"at {reached:.4g} s of {stop:.4g} s")
            raise NgspiceError(f"the transient stopped at {reached:.4g} s of {stop:.4g} s")
        return waves
