# ============================================================================
# sleep.py : count nodes left between the rails in sleep
# ============================================================================
import sys

from meas.common import MeasError, folder_parser, run
from meas.readers import node_name, read_raw

INSTANCE = "xdut."
LIMIT    = 0.05     # V from either rail


def inside_cell(name, cells):
    # A node two or more levels below a standard-cell instance path lies inside one kit cell.
    return any(name.startswith(path + ".") and "." in name[len(path) + 1:] for path in cells)


def figures(folder, nodes=(), vdd="vdd", verbose=False, cells=()):
    path = folder / "pd_nodes.raw"
    plot = read_raw(path)[-1]
    if plot.names[0] != "time":
        raise MeasError(f"{path}: the last plot is not a transient ({plot.name})")

    # node voltages at the last time point
    last = plot.values[-1]
    voltages = {node_name(name): last[index]
                for index, (name, kind) in enumerate(zip(plot.names, plot.types))
                if kind == "voltage"}
    supply = node_name(vdd)
    if supply not in voltages:
        raise MeasError(f"{path} has no voltage '{vdd}'")
    named = {node_name(node) for node in nodes}
    missing = sorted(named - voltages.keys())
    if missing:
        raise MeasError(f"{path} has no voltage for {', '.join(missing)}")
    checked = sorted(name for name in voltages if name.startswith(INSTANCE) or name in named)
    if not any(name.startswith(INSTANCE) for name in checked):
        raise MeasError(f"{path} holds no node of the instance {INSTANCE.rstrip('.')}")

    cells = [node_name(path) for path in cells]
    away = [(name, voltages[name]) for name in checked
            if abs(voltages[name]) > LIMIT and abs(voltages[name] - voltages[supply]) > LIMIT]
    floating = [(name, value) for name, value in away if not inside_cell(name, cells)]
    internal = [(name, value) for name, value in away if inside_cell(name, cells)]
    if verbose:
        for name, value in floating:
            print(f"floating: {name} = {value:.4g} V", file=sys.stderr)
        for name, value in internal:
            print(f"inside a kit cell: {name} = {value:.4g} V", file=sys.stderr)
    result = {"floating_nodes": len(floating)}
    if cells:
        result["cell_internal_nodes"] = len(internal)
    return result


def main(argv=None):
    parser = folder_parser("meas.sleep")
    parser.add_argument("--nodes", nargs="+", default=[], metavar="NODE",
                        help="top-level nodes to check besides those of xdut")
    parser.add_argument("--vdd", default="vdd", help="supply vector (default: vdd)")
    parser.add_argument("--cells", nargs="+", default=[], metavar="PATH",
                        help="instances holding kit standard cells, whose transistor-internal "
                             "nodes are counted apart as cell_internal_nodes")
    parser.add_argument("-v", "--verbose", action="store_true",
                        help="list the floating nodes on stderr")
    return run(parser, lambda folder, args: figures(folder, args.nodes, args.vdd, args.verbose,
                                                  args.cells), argv)


if __name__ == "__main__":
    sys.exit(main())
