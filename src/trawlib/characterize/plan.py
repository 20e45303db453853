from dataclasses import dataclass, field

from trawlib.characterize.logic import side_states


@dataclass(frozen=True)
class Point:
    """One transient: the pin toggles through two cycles with the side inputs held."""

    pin: str
    side: tuple
    slew: float
    load: float
    kind: str
    role: str = "grid"

    @property
    def side_dict(self):
        return dict(self.side)

    def key(self):
        return (self.kind, self.pin, self.side, round(self.slew, 9), round(self.load, 9))

    def as_dict(self):
        return {
            "pin": self.pin,
            "side": dict(self.side),
            "slew_ns": self.slew,
            "load_pf": self.load,
            "kind": self.kind,
            "role": self.role,
        }


@dataclass
class PinPlan:
    pin: str
    sensitizing: list
    still: list
    slews: list
    loads: list
    hidden_slews: list
    hidden_load: float
    added: dict = field(default_factory=lambda: {"slews": [], "loads": [], "hidden_slews": []})


def cell_plan(cell, grid):
    plans = []
    for pin in cell.inputs:
        sensitizing, still = side_states(cell.function, cell.inputs, pin)
        plans.append(PinPlan(
            pin=pin,
            sensitizing=sensitizing,
            still=still,
            slews=list(grid.slews),
            loads=list(grid.loads),
            hidden_slews=list(grid.hidden_slews),
            hidden_load=grid.loads[0],
        ))
    return plans


def side_key(state):
    return tuple(sorted(state.items()))


def grid_points(plan, slews=None, loads=None, hidden_slews=None, role="grid"):
    slews = plan.slews if slews is None else slews
    loads = plan.loads if loads is None else loads
    hidden_slews = plan.hidden_slews if hidden_slews is None else hidden_slews
    points = []
    for state, _ in plan.sensitizing:
        for slew in slews:
            for load in loads:
                points.append(Point(plan.pin, side_key(state), slew, load, "arc", role))
    for state, _ in plan.still:
        for slew in hidden_slews:
            points.append(Point(plan.pin, side_key(state), slew, plan.hidden_load, "hidden", role))
    return points
