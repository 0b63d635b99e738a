import argparse
import sys

from . import spec as spec_file
from .spec import SpecError


def netlist(args):
    from . import netlist as netlists, sizing
    from .netlist import cdac, switches, vcm_network
    from .vcm_network import network

    record = sizing.load(args.record)
    paths = [netlists.write(netlists.comparator(sizing.comparator_sizes(record, args.record)),
                            f"{args.out}/comparator.spice")]
    paths += switches.write_switches(record, args.out)
    side, bits = sizing.array_unit(record, args.record)
    for module in (cdac.cdac(side, bits), cdac.replica(side, bits)):
        paths.append(netlists.write(module, f"{args.out}/{module.name}.spice"))
    module = vcm_network.vcm_network(network(record, args.record)[0])
    paths.append(netlists.write(module, f"{args.out}/{module.name}.spice"))
    for path in paths:
        print(f"wrote {path}")


def layout(args):
    from . import cdac as array, sizing
    from .layout import bottom_switch, cdac as array_drawing, comparator as drawing, top_switch, vcm_network

    record = sizing.load(args.record)
    paths = [drawing.write(sizing.comparator_sizes(record, args.record), f"{args.out}/comparator.gds")]
    side, bits = sizing.array_unit(record, args.record)
    placement = array.placement(bits)
    faults = array.check(placement, bits)
    if faults:
        raise array.PlacementError("; ".join(faults))
    paths.append(array.write_map(placement, f"{args.out}/cdac_placement.txt", args.record))
    paths += array_drawing.write(placement, side, bits, args.out)
    paths += bottom_switch.write(record, args.out)
    paths += top_switch.write(record, args.out)
    paths += vcm_network.write(record, args.out)
    for path in paths:
        print(f"wrote {path}")


def mismatch(args):
    from . import mismatch as draws

    record = draws.measure(args.runs, command=f"pilar mismatch --out {args.out} --runs {args.runs}")
    path = draws.write(record, args.out)
    for kind, entry in record["devices"].items():
        print(f"{kind}: A_VT {entry['a_vt_mv_um']:.2f} mV um, A_beta {entry['a_beta_pct_um']:.3f} % um, "
              f"sigma L {entry['sigma_l_nm']:.2f} nm, sigma W {entry['sigma_w_nm']:.2f} nm")
    print(f"wrote {path}")


def size(args):
    from . import sizing

    spec = spec_file.load(args.spec)
    command = (f"pilar size {args.spec} --tables {args.tables} --mismatch {args.mismatch} --out {args.out} "
               f"--log {args.log} --runs {args.runs}")
    record, tables = sizing.size(spec, args.tables, args.mismatch, args.runs, command=command, workers=args.workers)
    path = sizing.write(record, args.out)
    log = tables.write_log(args.log)
    for item in record["requirements"]:
        print(f"{'met ' if item['met'] else 'MISS'} {item['name']:28s} {item['value']:10.4g} {item['unit']:4s} "
              f"limit {item['limit']:g} at {item['corner']}, {item['temperature']:g} C, {item['vdd']:g} V")
    for note in record["open"]:
        print(f"open: {note}")
    print(f"wrote {path} and {log} ({len(tables.log)} lookups)")


def tables(args):
    from . import tables as sweeps

    spec = spec_file.load(args.spec)
    command = f"pilar tables {args.spec} --out {args.out} --runs {args.runs}"
    if args.workers is not None:
        command += f" --workers {args.workers}"
    for path, seconds in sweeps.sweep(spec, args.out, args.runs, workers=args.workers, command=command):
        print(f"wrote {path} ({seconds:.0f} s of ngspice)")


def verify(args):
    from . import verify as accuracy

    command = f"pilar verify --log {args.log} --report {args.report} --table {args.table} --runs {args.runs}"
    if args.workers is not None:
        command += f" --workers {args.workers}"
    rows = accuracy.verify(args.log, args.report, args.runs, workers=args.workers, command=command,
                           table_path=args.table)
    failed = accuracy.failures(rows)
    size, row, quantity = accuracy.worst(rows)
    print(f"wrote {args.report} and {args.table}: {len(rows)} points, {len(failed)} failed, worst {quantity} error "
          f"{100 * size:.2f} % ({row['point']['label']} at {row['point']['corner']}, {row['point']['temperature']:g} C)")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pilar", description="Sizing and views of the SAR ADC.")
    steps = parser.add_subparsers(dest="step", required=True)

    step = steps.add_parser("netlist", help="Hdl21 netlists from the sizing record under build/netlist")
    step.add_argument("--record", default="build/sizing/sar_adc.json")
    step.add_argument("--out", default="build/netlist")
    step.set_defaults(run=netlist)

    step = steps.add_parser("layout", help="klayout.db layouts from the sizing record under build/gds")
    step.add_argument("--record", default="build/sizing/sar_adc.json")
    step.add_argument("--out", default="build/gds")
    step.set_defaults(run=layout)

    step = steps.add_parser("tables", help="gm/ID tables of every process corner under build/tables")
    step.add_argument("spec", nargs="?", default="specs/sar_adc.toml")
    step.add_argument("--out", default="build/tables")
    step.add_argument("--runs", default="build/runs/tables", help="one run folder a corner")
    step.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    step.set_defaults(run=tables)

    step = steps.add_parser("mismatch", help="the kit's mismatch coefficients from a fixed-seed ngspice run")
    step.add_argument("--out", default="build/sizing/mismatch.json")
    step.add_argument("--runs", default="build/runs/mismatch")
    step.set_defaults(run=mismatch)

    step = steps.add_parser("size", help="size the converter into build/sizing/sar_adc.json")
    step.add_argument("spec", nargs="?", default="specs/sar_adc.toml")
    step.add_argument("--tables", default="build/tables")
    step.add_argument("--mismatch", default="build/sizing/mismatch.json")
    step.add_argument("--out", default="build/sizing/sar_adc.json")
    step.add_argument("--log", default="build/sizing/lookups.json")
    step.add_argument("--runs", default="build/runs/sizing")
    step.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    step.set_defaults(run=size)

    step = steps.add_parser("verify", help="every logged lookup against ngspice, into reports/accuracy.md")
    step.add_argument("--log", default="build/sizing/lookups.json")
    step.add_argument("--report", default="reports/accuracy.md", help="counts and the worst points")
    step.add_argument("--table", default="build/reports/accuracy_points.md", help="the row of every point")
    step.add_argument("--runs", default="build/runs/verify")
    step.add_argument("--workers", type=int, default=None)
    step.set_defaults(run=verify)

    args = parser.parse_args(argv)
    from .cdac import PlacementError
    from .layout.bottom_switch import LayoutError as SwitchLayoutError
    from .layout.cdac import LayoutError
    from .layout.top_switch import LayoutError as TopLayoutError
    from .layout.vcm_network import LayoutError as NetworkLayoutError
    from .lookup import QueryError
    from .mismatch import MismatchError
    from .netlist.switches import SwitchRecordError
    from .ngspice import NgspiceError
    from .sizing.worst import SizingError
    from .tables import TableError
    from .verify import VerifyError
    from .vcm_network import NetworkError

    try:
        return args.run(args) or 0
    except (SpecError, PlacementError, LayoutError, QueryError, NgspiceError, TableError, VerifyError, MismatchError,
            SizingError, SwitchRecordError, SwitchLayoutError, TopLayoutError, NetworkError,
            NetworkLayoutError) as error:
        print(f"pilar: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
