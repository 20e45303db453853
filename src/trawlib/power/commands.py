import shlex

from trawlib.liberty import parse_file
from trawlib.power.model import KINDS, power_sum
from trawlib.power.netlist import read_netlist
from trawlib.power.simulate import Simulator, library_cells, read_vectors
from trawlib.power.vcd import activities, read_vcd, write_vcd


def vcd(args):
    netlist = read_netlist(args.netlist)
    simulator = Simulator(library_cells(args.liberty), netlist)
    vectors = read_vectors(args.vectors, netlist)
    values = [simulator.settle(row) for row in vectors.rows]
    command = " ".join(shlex.quote(word) for word in ["trawlib", *args.argv])
    write_vcd(args.output, netlist, vectors.times(), values, vectors.timescale, comment=f"Written by '{command}'.")
    print(f"wrote {args.output} ({len(values)} vectors of {vectors.period} {vectors.unit}, "
          f"{len(netlist.nets)} nets, {len(netlist.instances)} instances)")
    return 0


def power(args):
    netlist = read_netlist(args.netlist)
    result = power_sum(parse_file(args.liberty), netlist, activities(read_vcd(args.vcd), netlist), args.input_transition)
    print(f"{'instance':<20} {'cell':<20} " + " ".join(f"{kind + ' W':>13}" for kind in (*KINDS, "total")))
    for instance in netlist.instances:
        figures = result.instances[instance.name]
        print(f"{instance.name:<20} {instance.cell:<20} "
              + " ".join(f"{figures[kind]:13.6e}" for kind in (*KINDS, "total")))
    print(f"{'design':<41} " + " ".join(f"{result.total[kind]:13.6e}" for kind in (*KINDS, "total")))
    return 0
