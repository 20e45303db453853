from importlib import resources
from pathlib import Path


def template(name):
    return resources.files("trawlib.spice").joinpath("decks", name).read_text()


def spiceinit_text(kit_spiceinit):
    """The kit's .spiceinit with one thread a run.

    ngspice 45 starts two OpenMP threads by default, and OMP_NUM_THREADS alone does not stop it.
    """
    text = Path(kit_spiceinit).read_text()
    return text.rstrip("\n") + "\n\n* one thread a run\nset num_threads=1\n"


def integration_options(simulation):
    return (f"reltol={simulation['reltol']} chgtol={simulation['chgtol']} method={simulation['method']} "
            f"trtol={simulation['trtol']} gmin={simulation['gmin']}")


def seconds(value_ns):
    # every digit of the double, so that a corner in the deck falls on the very time that the caller
    # measures from: nine digits left xnor2_1's window end 48 as after the next edge's corner
    return f"{value_ns * 1e-9:.17g}"


def pwl_text(pairs):
    """Corners (ns, V) of a PWL source in seconds and volts."""
    return " ".join(f"{seconds(at)} {volts:.6g}" for at, volts in pairs)


def toggle_pairs(starts, ramp, high):
    """PWL corners (ns, V) of an input that starts low and ramps full swing at each start."""
    pairs = [(0.0, 0.0)]
    level = 0.0
    for start in starts:
        pairs.append((start, level))
        level = high - level
        pairs.append((start + ramp, level))
    return pairs


def pwl_source(name, node, pairs):
    return f"{name} {node} 0 pwl({pwl_text(pairs)})"


def dc_source(name, node, volts):
    return f"{name} {node} 0 {volts:.6g}"


def held_source(name, node):
    """A PWL source held at 0 V, for a session to alter."""
    return f"{name} {node} 0 pwl(0 0 1 0)"
