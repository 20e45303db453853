import numpy as np

from trawlib.characterize.plan import side_key
from trawlib.liberty.lookup import lookup, lookup_1d

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


class ModelError(ValueError):
    pass


def edge_energy(edge, load_pf, vdd):
    """Internal energy of one edge in pJ: supply energy less what the load kept."""
    energy = edge["supply_charge_c"] * vdd
    if edge["output"] == "rise":
        energy -= vdd * load_pf * 1e-12 * (edge["v_out_end"] - edge["v_out_start"])
    return energy * 1e12


def point_key(kind, pin, state, slew, load):
    return (kind, pin, side_key(state) if isinstance(state, dict) else tuple(state), round(slew, 9), round(load, 9))


def index_points(points):
    table = {}
    for record in points:
        key = point_key(record["kind"], record["pin"], record["side"], record["slew_ns"], record["load_pf"])
        table[key] = record
    return table


def arc_figures(record, vdd):
    """Six table entries of one arc point, by Liberty table name."""
    if record["status"] != "ok":
        raise ModelError(record["reason"])
    figures = {}
    for edge in record["edges"].values():
        direction = edge["output"]
        if direction == "still":
            raise ModelError("output stayed still on a sensitizing state")
        figures[f"cell_{direction}"] = edge["delay_s"] * 1e9
        figures[f"{direction}_transition"] = edge["transition_s"] * 1e9
        figures[f"{direction}_power"] = edge_energy(edge, record["load_pf"], vdd)
    missing = [name for name in TIMING_TABLES + POWER_TABLES if name not in figures]
    if missing:
        raise ModelError(f"no {', '.join(missing)} from this point")
    return figures


def hidden_figures(record, vdd):
    if record["status"] != "ok":
        raise ModelError(record["reason"])
    figures = {}
    for direction, edge in record["edges"].items():
        if edge["output"] != "still":
            raise ModelError("output moved on a non-sensitizing state")
        figures[f"{direction}_power"] = edge_energy(edge, record["load_pf"], vdd)
    return figures


def arc_tables(points, pin, state, slews, loads, vdd):
    tables = {name: np.zeros((len(slews), len(loads))) for name in TIMING_TABLES + POWER_TABLES}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            key = point_key("arc", pin, state, slew, load)
            if key not in points:
                raise ModelError(f"no point at slew {slew:.6g} ns, load {load:.6g} pF")
            for name, value in arc_figures(points[key], vdd).items():
                tables[name][i, j] = value
    return tables


def hidden_tables(points, pin, state, slews, load, vdd):
    tables = {name: np.zeros(len(slews)) for name in POWER_TABLES}
    for i, slew in enumerate(slews):
        key = point_key("hidden", pin, state, slew, load)
        if key not in points:
            raise ModelError(f"no point at slew {slew:.6g} ns")
        for name, value in hidden_figures(points[key], vdd).items():
            tables[name][i] = value
    return tables


def allowed_error(name, value, limits):
    if name in POWER_TABLES:
        return max(limits["energy_pct"] / 100 * abs(value), limits["energy_fj"] * 1e-3)
    return max(limits["timing_pct"] / 100 * abs(value), limits["timing_ps"] * 1e-3)


def probe_misses(tables, slews, loads, figures, slew, load, limits):
    """Tables whose interpolation misses a probe's figures, with the miss as a share of its allowance."""
    misses = {}
    for name, value in figures.items():
        if loads is None:
            estimate = lookup_1d(slews, tables[name], slew)
        else:
            estimate = lookup(slews, loads, tables[name], slew, load)
        ratio = abs(estimate - value) / allowed_error(name, value, limits)
        if ratio > 1.0:
            misses[name] = ratio
    return misses


def midpoints(values):
    """Interval midpoints in the logarithm, as the grids are spaced."""
    return [float(np.sqrt(a * b)) for a, b in zip(values[:-1], values[1:])]


def arc_probes(slews, loads, pattern="centres"):
    """Probe positions of a grid, each with the axis whose value it would add.

    "centres" probes the centre of each grid cell; a miss there adds both of its values.
    "edges" adds the midpoint of each interval at every value of the other axis.
    """
    if pattern not in ("centres", "edges"):
        raise ValueError(f"unknown probe pattern '{pattern}'")
    probes = []
    slew_mids = midpoints(slews)
    load_mids = midpoints(loads)
    if pattern == "edges":
        for slew in slew_mids:
            for load in loads:
                probes.append((slew, load, "slew"))
        for slew in slews:
            for load in load_mids:
                probes.append((slew, load, "load"))
    for slew in slew_mids:
        for load in load_mids:
            probes.append((slew, load, "both"))
    return probes


def choose_values(candidates, added, limit, rounds, round_number):
    """Axis values to add this round, the largest misses first.

    The room left is spread over the rounds left, so that a later round can still
    reach a miss that an earlier addition uncovered.
    """
    room = limit - added
    share = max(-(-room // (rounds - round_number + 1)), 0)
    chosen = sorted(candidates, key=lambda value: (-candidates[value], value))[:share]
    return sorted(chosen)


def hidden_probes(slews):
    return midpoints(slews)


def groups_agree(first, second, limits):
    """Two states' energy tables agree within the grouping bound at every index."""
    for name in POWER_TABLES:
        a, b = np.asarray(first[name]), np.asarray(second[name])
        if a.shape != b.shape:
            return False
        bound = np.maximum(limits["energy_pct"] / 100 * np.maximum(abs(a), abs(b)), limits["energy_fj"] * 1e-3)
        if np.any(abs(a - b) > bound):
            return False
    return True


def group_states(states, tables, limits):
    """Classes of states whose energies agree pairwise, in the order given."""
    classes = []
    for state in states:
        for members in classes:
            if all(groups_agree(tables[side_key(state)], tables[side_key(other)], limits) for other in members):
                members.append(state)
                break
        else:
            classes.append([state])
    return classes


def class_tables(members, tables):
    """The mean of the members' tables, written for a class."""
    result = {}
    for name in POWER_TABLES:
        result[name] = np.mean([tables[side_key(state)][name] for state in members], axis=0)
    return result


def written_class_tables(states, tables, grouping):
    """The energy tables each state gets in the library: the mean of its class."""
    written = {}
    for members in group_states(states, tables, grouping):
        mean = class_tables(members, tables)
        for state in members:
            written[side_key(state)] = mean
    return written


def written_arc_tables(states, tables, grouping):
    """Each state's own timing tables with the energy tables of its class."""
    energy = written_class_tables(states, tables, grouping)
    return {
        side_key(state): {**tables[side_key(state)], **energy[side_key(state)]}
        for state in states
    }


def judge_probes(probes, tables, written, slews, loads, target, acceptance):
    """Probes over the refinement target, and the worst miss of the written tables over the acceptance bound.

    Each probe is (state key, slew, load or None, figures). The worst is (ratio, table, state key,
    slew, load) or None when every probe is inside the acceptance bound.
    """
    between, worst = 0, None
    for state, slew, load, figures in probes:
        if probe_misses(tables[state], slews, loads, figures, slew, load, target):
            between += 1
        found = probe_misses(written[state], slews, loads, figures, slew, load, acceptance)
        for name in sorted(found):
            if worst is None or found[name] > worst[0]:
                worst = (found[name], name, state, slew, load)
    return between, worst
