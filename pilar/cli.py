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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except SpecError as error:
        print(f"pilar: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
