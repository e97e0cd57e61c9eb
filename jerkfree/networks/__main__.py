# -----------------------------------------------------------------------------
# __main__.py    Generate networks for one function or every class
# -----------------------------------------------------------------------------

import argparse
import logging
import sys
from pathlib import Path

from .. import switchlevel
from .euler import OrderError, network_order
from .expression import parse
from .methods import METHODS, generate
from .network import NetworkError
from .spice import subckt

log = logging.getLogger("jerkfree.networks")


def gate(args):
    inputs = args.inputs.split(",") if args.inputs else None
    expression = parse(args.expression, inputs)
    methods = METHODS if args.method == "all" else (args.method,)
    for method in methods:
        name = args.name if len(methods) == 1 else f"{args.name}_{method.lower().replace('-', '')}"
        network = generate(expression, method, name)
        order = network_order(network)
        sys.stdout.write(subckt(network))
        print(f"* {method}: {network.transistors} transistors, {network.core_transistors} without inverters, "
              f"stacks {network.pullup_depth} up and {network.pulldown_depth} down, {len(order.columns)} columns, "
              f"{order.breaks} breaks{'' if order.optimal else ' (search cut, not proved least)'}")
        print("* gates: " + " ".join(column.gate for column in order.columns))
    return 0


def classes(args):
    from .survey import run

    rows, text, timings = run(args.out, args.study)
    print(text)
    print()
    print("Times: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in timings.items()))
    print(f"Wrote {args.out / 'summary.csv'} ({len(rows)} networks)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerkfree.networks")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("gate", help="networks of one function, as CDL")
    one.add_argument("expression", help="f in the study's syntax, e.g. 'a*b+b*c+a*c'; the gate gives Y = !f")
    one.add_argument("--method", choices=METHODS + ("all",), default="all")
    one.add_argument("--inputs", help="pin order, comma separated (default: the names sorted)")
    one.add_argument("--name", default="je_gate")
    one.set_defaults(run=gate)

    every = commands.add_parser("classes", help="every 4-input P-class by every method")
    every.add_argument("--out", type=Path, default=Path("build/networks"))
    every.add_argument("--study", type=Path, default=Path("tests/fixtures/study_figures.csv"))
    every.set_defaults(run=classes)

    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(message)s")
    try:
        return args.run(args)
    except (NetworkError, OrderError, switchlevel.SwitchLevelError) as error:
        log.error("error: %s", error)
        return 1


if __name__ == "__main__":
    sys.exit(main())
