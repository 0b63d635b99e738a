import argparse
import sys

from . import spec as spec_file
from .spec import SpecError


def netlist(args):
    from . import netlist as netlists

    spec = spec_file.load(args.spec)
    path = netlists.write(netlists.comparator(spec.comparator), f"{args.out}/comparator.spice")
    print(f"wrote {path}")


def layout(args):
    from .layout import comparator as drawing

    spec = spec_file.load(args.spec)
    path = drawing.write(spec.comparator, f"{args.out}/comparator.gds")
    print(f"wrote {path}")


def tables(args):
    from . import tables as sweeps

    spec = spec_file.load(args.spec)
    command = f"pilar tables {args.spec} --out {args.out} --runs {args.runs}"
    if args.workers is not None:
        command += f" --workers {args.workers}"
    for path, seconds in sweeps.sweep(spec, args.out, args.runs, workers=args.workers, command=command):
        print(f"wrote {path} ({seconds:.0f} s of ngspice)")


def points(args):
    from . import lookup, points as operating_points

    spec = spec_file.load(args.spec)
    tables = lookup.Tables(args.tables, spec.kit)
    operating_points.look_up(spec, tables)
    path = tables.write_log(args.out)
    print(f"wrote {path} ({len(tables.log)} lookups)")


def verify(args):
    from . import verify as accuracy

    rows = accuracy.verify(args.log, args.report, args.runs, workers=args.workers)
    failed = accuracy.failures(rows)
    size, row, quantity = accuracy.worst(rows)
    print(f"wrote {args.report}: {len(rows)} points, {len(failed)} failed, worst {quantity} error "
          f"{100 * size:.2f} % ({row['point']['label']} at {row['point']['corner']}, {row['point']['temperature']:g} C)")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pilar", description="Sizing and views of the SAR ADC.")
    steps = parser.add_subparsers(dest="step", required=True)

    step = steps.add_parser("netlist", help="Hdl21 netlists under build/netlist")
    step.add_argument("spec", nargs="?", default="specs/sar_adc.toml")
    step.add_argument("--out", default="build/netlist")
    step.set_defaults(run=netlist)

    step = steps.add_parser("layout", help="klayout.db layouts under build/gds")
    step.add_argument("spec", nargs="?", default="specs/sar_adc.toml")
    step.add_argument("--out", default="build/gds")
    step.set_defaults(run=layout)

    step = steps.add_parser("tables", help="gm/ID tables of every process corner under build/tables")
    step.add_argument("spec", nargs="?", default="specs/sar_adc.toml")
    step.add_argument("--out", default="build/tables")
    step.add_argument("--runs", default="build/runs/tables", help="one run folder a corner")
    step.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    step.set_defaults(run=tables)

    step = steps.add_parser("points", help="look the hand-sized devices up at their operating points")
    step.add_argument("spec", nargs="?", default="specs/sar_adc.toml")
    step.add_argument("--tables", default="build/tables")
    step.add_argument("--out", default="build/sizing/lookups.json")
    step.set_defaults(run=points)

    step = steps.add_parser("verify", help="every logged lookup against ngspice, into reports/accuracy.md")
    step.add_argument("--log", default="build/sizing/lookups.json")
    step.add_argument("--report", default="reports/accuracy.md")
    step.add_argument("--runs", default="build/runs/verify")
    step.add_argument("--workers", type=int, default=None)
    step.set_defaults(run=verify)

    args = parser.parse_args(argv)
    from .lookup import QueryError
    from .ngspice import NgspiceError
    from .tables import TableError
    from .verify import VerifyError

    try:
        return args.run(args) or 0
    except (SpecError, QueryError, NgspiceError, TableError, VerifyError) as error:
        print(f"pilar: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
