import argparse
import sys
from pathlib import Path

from . import (checks, configs, datasheet, dcalc, kitreport, liberty, mapping, paths, pipeline, plans, plots, readback, replay,
               review, spice, sta)
from .cells import ROOT, CellError
from .kit import KitError
from .libreader import LibertyError

STAGES = ("cells", "simulate", "fit", "gate", "liberty")
# a library that cannot map stands in signoff/pending under this key and its name
MAPPING_ROW = "ibdel:mapping:"


def describe(arguments):
    text = "ibdel build --flavour {} --corner {} --cells {}".format(
        " ".join(arguments.flavour), " ".join(arguments.corner), " ".join(arguments.cells))
    return text + (f" --kit {' '.join(arguments.kit)}" if arguments.kit else "")


def command_build(arguments, until):
    return pipeline.build(arguments.flavour, arguments.corner, arguments.cells, arguments.build, describe(arguments), until,
                          arguments.kit, arguments.sample, arguments.kit_sample)


def command_pending(arguments):
    rows = checks.read_pending(arguments.path)
    for row in rows:
        print(f"{row.key:56} {row.reason}")
    print(f"{len(rows)} rows in {arguments.path}")
    wrong = checks.accuracy_rows(rows)
    for row, why in wrong:
        print(f"FAIL line {row.line}: {row.key}: {why}")
    return 1 if wrong else 0


def command_readback(arguments):
    passed = [pipeline.read_back(Path(path), Path(arguments.build) / "fit") for path in arguments.lib]
    return 0 if all(passed) else 1


def command_config(arguments):
    path = configs.write_config(arguments.name, arguments.flavour, arguments.corner, arguments.cells, arguments.kit,
                                arguments.rebuilt, arguments.remake, ROOT, arguments.exchange_corner)
    print(f"config: {path}")
    return 0


def command_kit_report(arguments):
    for text in kitreport.report_configuration(arguments.name, Path(arguments.build).resolve(), ROOT):
        print(text)
    return 0


def command_map(arguments):
    build = Path(arguments.build).resolve()
    path = build / "reports" / "mapping.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        rows = {row.key.removeprefix(MAPPING_ROW): row.reason for row in checks.read_pending(arguments.pending)
                if row.key.startswith(MAPPING_ROW)}
        _, text = mapping.map_all(arguments.lib, arguments.design, arguments.top, build, rows)
    except mapping.MappingError as error:
        if error.report is None:
            raise
        path.write_text(error.report)
        print(error.report, end="")
        print(f"mapping: FAIL, {error}, report {path}")
        return 1
    path.write_text(text)
    print(text, end="")
    print(f"mapping: pass, report {path}")
    return 0


def command_paths(arguments):
    return 0 if paths.time_paths(arguments.lib, arguments.build, arguments.pending) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ibdel")
    verbs = parser.add_subparsers(dest="verb", required=True)
    for verb in (*STAGES, "build"):
        sub = verbs.add_parser(verb)
        sub.add_argument("--flavour", nargs="+", required=True)
        sub.add_argument("--corner", nargs="+", required=True)
        sub.add_argument("--cells", nargs="+", required=True, metavar="KIND_DRIVE")
        sub.add_argument("--build", default=str(ROOT / "build"))
        sub.add_argument("--sample", nargs="+", default=[], metavar="KIND_DRIVE",
                         help="also write a library of these cells under lib/sample, for a committed sample")
        sub.add_argument("--kit", nargs="+", default=[], metavar="KIND_DRIVE",
                         help="hd cells from the kit's netlists, characterised beside the hvt flavour")
        sub.add_argument("--kit-sample", nargs="+", default=[], metavar="KIND_DRIVE",
                         help="also write a library of these kit cells under lib/sample")
    sub = verbs.add_parser("pending")
    sub.add_argument("--path", default=str(ROOT / "signoff" / "pending"))
    sub = verbs.add_parser("config")
    sub.add_argument("name")
    sub.add_argument("--flavour", nargs="+", default=[])
    sub.add_argument("--corner", nargs="+", required=True)
    sub.add_argument("--cells", nargs="+", default=[], metavar="KIND_DRIVE")
    sub.add_argument("--kit", nargs="+", default=[], metavar="KIND_DRIVE", help="hd cells from the kit's netlists")
    sub.add_argument("--rebuilt", action="store_true", help="name the committed samples of these libraries")
    sub.add_argument("--remake", required=True, help="the command that builds these libraries, for a fault's build")
    sub.add_argument("--exchange-corner", help="the corner of the nor3 arc on which the lvt and hvt exchange fault must show")
    sub = verbs.add_parser("kit-report", help="error histograms and reports from signoff's reference tables of the kit cells")
    sub.add_argument("name", help="the signoff configuration of the kit cells")
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub = verbs.add_parser("review", help="every written table against fresh ngspice runs at the grid points and midpoints")
    sub.add_argument("--flavour", nargs="+", default=[])
    sub.add_argument("--corner", nargs="+", required=True)
    sub.add_argument("--cells", nargs="+", default=[], metavar="KIND_DRIVE")
    sub.add_argument("--kit", nargs="+", default=[], metavar="KIND_DRIVE", help="hd cells of the kit library")
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub = verbs.add_parser("readback", help="every table of written libraries against the fit of the flavour and corner in "
                                            "each library's own name")
    sub.add_argument("--lib", nargs="+", required=True, metavar="FILE")
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub = verbs.add_parser("paths", help="build, simulate and time with OpenSTA the delay-line paths of written libraries")
    sub.add_argument("--lib", nargs="+", required=True, metavar="FILE", help="libraries of flavours")
    sub.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub = verbs.add_parser("map")
    sub.add_argument("--lib", nargs="+", required=True, metavar="FILE")
    sub.add_argument("--design", default=str(ROOT / "tests" / "cases" / "adder4.v"))
    sub.add_argument("--top", default="adder4")
    sub.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    sub.add_argument("--build", default=str(ROOT / "build"))
    arguments = parser.parse_args(argv)
    # a line at a time, so that a log written to a file reads as the terminal does
    sys.stdout.reconfigure(line_buffering=True)

    try:
        if arguments.verb == "pending":
            return command_pending(arguments)
        if arguments.verb == "config":
            return command_config(arguments)
        if arguments.verb == "review":
            return review.command(arguments)
        if arguments.verb == "readback":
            return command_readback(arguments)
        if arguments.verb == "map":
            return command_map(arguments)
        if arguments.verb == "paths":
            return command_paths(arguments)
        if arguments.verb == "kit-report":
            return command_kit_report(arguments)
        return command_build(arguments, "liberty" if arguments.verb == "build" else arguments.verb)
    except (KitError, CellError, spice.SpiceError, plans.FitError, checks.CheckError, liberty.DensifyError,
            datasheet.DatasheetError, plots.PlotError, mapping.MappingError, kitreport.ReportError,
            readback.ReadbackError, LibertyError, paths.PathError, sta.StaError, dcalc.DcalcError,
            replay.ReplayError) as error:
        print(f"ibdel {arguments.verb}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
