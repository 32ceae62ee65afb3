import argparse
import sys
from pathlib import Path

from . import corners, handcalc, model, network, tables
from .sizing import SizingError, load_cascode_filter


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise handcalc.FigureError(f"{path}: cannot read: {error.strerror}") from None


def handcalc_command(args):
    sizing = load_cascode_filter(args.sizing)
    op = handcalc.parse_sim(_read(args.op), "filter_op", args.corner)
    ac = handcalc.parse_sim(_read(args.ac), "filter", args.corner)
    band = handcalc.servo_band(_read(args.config))
    vds_op = handcalc.check_servo(op, band, f"filter_op at {args.corner}")
    vds_ac = handcalc.check_servo(ac, band, f"filter at {args.corner}")
    hand = handcalc.cascode_filter_hand(sizing, op)
    rows = handcalc.compare(hand, ac)

    print(f"cascode_filter at {args.corner}: RF {hand['rf_ohm'] / 1e3:.1f} kOhm, "
          f"CF {hand['cf_farad'] * 1e12:.2f} pF, gate node {hand['gate_farad'] * 1e12:.2f} pF")
    print(f"VIN - VINT {vds_op:.5g} V in filter_op and {vds_ac:.5g} V in filter, "
          f"inside the servo band of {band[0]:g} to {band[1]:g} V")
    print(f"{'figure':<16} {'hand':>12} {'simulated':>12} {'error':>9} {'limit':>9}  result")
    for row in rows:
        error = f"{row['error'] * 100:.1f} %" if row["kind"] == "ratio" else f"{row['error']:.2f} dB"
        limit = f"{row['limit'] * 100:.0f} %" if row["kind"] == "ratio" else f"{row['limit']:.1f} dB"
        print(f"{row['figure']:<16} {row['hand']:>12.5g} {row['sim']:>12.5g} {error:>9} {limit:>9}  "
              f"{'agrees' if row['ok'] else 'DISAGREES'}")
    return 0 if all(row["ok"] for row in rows) else 1


def model_command(args):
    if args.tables:
        tables.measure(args.config, args.tables_dir, jobs=args.jobs)
        print(f"tables written to {args.tables_dir}")
        return 0

    if args.compare_cell:
        from . import filtermodel
        sizing = load_cascode_filter(args.filter_sizing)
        result = filtermodel.compare(_read(args.compare_cell), args.tables_dir, sizing)
        print(filtermodel.report_text(result), end="")
        return 0 if result.agrees else 1

    corner_list = corners.load(args.config)
    if args.corner:
        corner_list = [corner for corner in corner_list if corner.name in args.corner]
        missing = set(args.corner) - {corner.name for corner in corner_list}
        if missing:
            raise model.ModelError(f"no corner {', '.join(sorted(missing))} in {args.config}")
    sizing = model.load_sizing(args.sizing)
    filter_sizing = load_cascode_filter(sizing["cascode_filter"]["sizing"])
    limits = model.load_limits(args.limits)
    if args.vary:
        variations = [model.parse_variation(text, sizing) for text in args.vary]
        print(f"sizing study of {model.CHOSEN} around {args.sizing}: worst corner of "
              f"{', '.join(corner.name for corner in corner_list)}")
        print(model.study(corner_list, lambda name: tables.load(args.tables_dir, name), sizing, filter_sizing,
                          variations, limits), end="")
        return 0
    ctxs = model.contexts(corner_list, lambda name: tables.load(args.tables_dir, name), sizing, filter_sizing)
    results = model.evaluate(model.CANDIDATES, ctxs)
    if args.plot:
        from .plot import psrr_plot
        psrr_plot(results, ctxs, model.CHOSEN, args.plot)
        print(f"plot written to {args.plot}")
        return 0
    header = [f"stage-1 model of ldo_cascode: tables {args.tables_dir}, sizing {args.sizing}, "
              f"corners of {args.config}, limits of {args.limits}"]
    print(model.report(ctxs, results, limits, header), end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ankpsr")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("handcalc", help="cascode_filter bench against the hand calculation")
    check.add_argument("--sizing", default="layout/cascode_filter.toml")
    check.add_argument("--op", required=True, help="signoff sim output of bench filter_op")
    check.add_argument("--ac", required=True, help="signoff sim output of bench filter")
    check.add_argument("--corner", default="tt")
    check.add_argument("--config", default="signoff/ldo_cascode.toml", help="signoff configuration with the servo row")
    check.set_defaults(run=handcalc_command)

    stage1 = commands.add_parser("model", help="stage-1 equation model of ldo_cascode")
    stage1.add_argument("--tables", action="store_true", help="measure the device tables with ngspice")
    stage1.add_argument("--tables-dir", default="tables")
    stage1.add_argument("--jobs", type=int, default=4)
    stage1.add_argument("--config", default="signoff/ldo_cascode.toml")
    stage1.add_argument("--limits", default="signoff/ldo_cascode.limits.toml")
    stage1.add_argument("--sizing", default="layout/ldo_cascode.toml")
    stage1.add_argument("--filter-sizing", default="layout/cascode_filter.toml")
    stage1.add_argument("--corner", action="append", help="one corner (repeat for more); default all")
    stage1.add_argument("--plot", help="write the predicted PSRR curves to this PNG")
    stage1.add_argument("--vary", action="append", metavar="SECTION.KEY=V1,V2",
                        help="sizing study of the chosen core over these values (repeat for more keys)")
    stage1.add_argument("--compare-cell", metavar="RECORD", help="model of cascode_filter against a filter_sweep record")
    stage1.set_defaults(run=model_command)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (SizingError, handcalc.FigureError, model.ModelError, tables.TableError, tables.MeasureError,
            corners.CornerError,
            network.NetworkError) as error:
        print(f"ankpsr: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
