import argparse
import json
import sys
import time

from . import build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cornersigma")
    sub = parser.add_subparsers(dest="command", required=True)
    corners = sub.add_parser("corners", help="read kit headers, pick grids, derive arcs")
    corners.add_argument("--cells", nargs="+", default=["inv_8"])
    corners.add_argument("--kit-grids", action="store_true",
                         help="use the kit's index grids without the points in cornersigma/grids.toml")
    corners.add_argument("--pins", nargs="*", default=[], metavar="CELL:PIN,PIN",
                         help="build only these related pins' arcs of a cell")
    nodes = sub.add_parser("nodes", help="measure internal-node swings and choose the model's state nodes")
    nodes.add_argument("-j", "--jobs", type=int, default=None)
    nodes.add_argument("--max-nodes", type=int, default=None,
                       help="cap every node set at this many nodes, the largest swings kept (default no cap; "
                            "0 builds single-node models)")
    sub.add_parser("render", help="render every deck into its run folder")
    run = sub.add_parser("run", help="run every rendered deck not yet run")
    run.add_argument("-j", "--jobs", type=int, default=None)
    sub.add_parser("tables", help="parse run folders into CSM tables")
    lib = sub.add_parser("lib", help="solve the models and write one Liberty file per cell and corner")
    lib.add_argument("-j", "--jobs", type=int, default=None)
    sub.add_parser("merge", help="merge the cells of each corner into one library")
    sub.add_parser("time-deck", help="time one nominal CSM deck under taskset -c 0,1, alone and as a pair")
    sub.add_parser("report-corners", help="write reports/corners.md")
    report_holdout = sub.add_parser("report-holdout", help="write reports/holdout.md from the last holdout run")
    report_holdout.add_argument("--out", default="reports/holdout.md")
    refine_grid = sub.add_parser("refine-grid", help="add index points where bilinear lookup misses, judged on the model")
    refine_grid.add_argument("-j", "--jobs", type=int, default=None)
    holdout = sub.add_parser("holdout", help="compare the written Liberty with direct ngspice transients")
    holdout.add_argument("-j", "--jobs", type=int, default=None)
    holdout.add_argument("--sample", nargs="*", default=[], metavar="CELL",
                         help="cells judged on a fixed sample of points instead of every point")
    holdout.add_argument("--cells", nargs="+", default=None, metavar="CELL",
                         help="judge only these cells of the build")
    playback = sub.add_parser("playback", help="play the exported CSM back in ngspice against the transistors and the solver")
    playback.add_argument("-j", "--jobs", type=int, default=None)
    playback.add_argument("--refine", type=int, default=None,
                          help="sample the spline this many times finer in each axis (default 4)")
    report_playback = sub.add_parser("report-playback", help="write reports/playback.md from the last playback run")
    report_playback.add_argument("--out", default="reports/playback.md")
    sub.add_parser("mapping", help="map the designs of tests/cases/mapping with each written library")
    paths = sub.add_parser("paths", help="time the chains of tests/cases/paths in OpenSTA against ngspice")
    paths.add_argument("-j", "--jobs", type=int, default=None)
    report_paths = sub.add_parser("report-paths", help="write reports/paths.md from the last paths run")
    report_paths.add_argument("--out", default="reports/paths.md")
    cost = sub.add_parser("cost", help="time the model decks, the solve and a direct characterisation of three arc-states")
    cost.add_argument("--core", default="0", help="the core every deck runs on, alone")
    compare_solves = sub.add_parser("compare-solves", help="solve every node model on its parts and on its summed tables")
    compare_solves.add_argument("-j", "--jobs", type=int, default=None)
    report_cost = sub.add_parser("report-cost", help="write reports/cost.md from the last cost run")
    report_cost.add_argument("--out", default="reports/cost.md")
    variation = sub.add_parser("variation", help="perturbed sample decks and the first-order fit")
    variation.add_argument("action", choices=["render", "run", "fit", "accept", "probe", "cost"])
    variation.add_argument("--purpose", default="fit", choices=["fit", "direct", "monte_carlo"])
    variation.add_argument("--stats", nargs="+", default=["inv_8"], metavar="CELL[:STATE][@CORNER]",
                           help="the statistics sample: cells, or one arc-state, or one corner of either")
    variation.add_argument("--samples", type=int, default=50,
                           help="antithetic samples per corner (0: plus and minus one sigma of each parameter)")
    variation.add_argument("--setting", default="sample", help="deck setting (sample or reference)")
    variation.add_argument("-j", "--jobs", type=int, default=None)
    variation.add_argument("--cores", nargs="+", default=["0"], help="cores the cost run times its decks on, one a model")
    sub.add_parser("spread", help="read back every altermod line of the rendered variation decks")
    sub.add_parser("sensitivity", help="sensitivities of the fitted models against direct transients")
    sub.add_parser("statistics", help="hitting-time statistics of delay and slew on the fitted models")
    sub.add_parser("lvf", help="write the libraries again with the LVF sigma tables of the statistics, and merge")
    sub.add_parser("sigma", help="the written sigma and the statistics' mean against the Monte Carlo")
    report_sigma = sub.add_parser("report-sigma", help="write reports/sigma.md from the last sigma run")
    report_sigma.add_argument("--out", default="reports/sigma.md")
    sub.add_parser("first-order", help="hitting-time mean and sigma against draws of the same first-order process")
    report_statistics = sub.add_parser("report-statistics", help="write reports/statistics.md from the last runs")
    report_statistics.add_argument("--out", default="reports/statistics.md")
    report_variation = sub.add_parser("report-variation", help="write reports/variation.md from the last runs")
    report_variation.add_argument("--out", default="reports/variation.md")
    args = parser.parse_args(argv)

    started = time.monotonic()
    if args.command == "corners":
        pins = {}
        for item in args.pins:
            cell, _, names = item.partition(":")
            pins[cell] = [name for name in names.split(",") if name]
        build.do_corners(args.cells, kit_grids_only=args.kit_grids, pins=pins)
    elif args.command == "nodes":
        build.do_nodes(workers=args.jobs, most=args.max_nodes)
    elif args.command == "render":
        build.do_render()
    elif args.command == "run":
        build.do_run(workers=args.jobs)
    elif args.command == "tables":
        build.do_tables()
    elif args.command == "lib":
        build.do_lib(workers=args.jobs)
    elif args.command == "merge":
        build.do_merge()
    elif args.command == "time-deck":
        print(json.dumps(build.do_time_deck()))
    elif args.command == "report-corners":
        build.do_report_corners()
    elif args.command == "report-holdout":
        from .checks import holdout as holdout_check
        holdout_check.report(args.out)
    elif args.command == "refine-grid":
        build.do_refine_grid(workers=args.jobs)
    elif args.command == "holdout":
        from .checks import holdout as holdout_check
        if not holdout_check.main(workers=args.jobs, sampled=args.sample, cells=args.cells):
            return 1
    elif args.command == "playback":
        from .checks import playback as playback_check
        refine = playback_check.REFINE if args.refine is None else args.refine
        if not playback_check.main(workers=args.jobs, refine=refine):
            return 1
    elif args.command == "report-playback":
        from .checks import playback as playback_check
        playback_check.report(args.out)
    elif args.command == "mapping":
        from .checks import mapping as mapping_check
        if not mapping_check.main():
            return 1
    elif args.command == "paths":
        from .checks import paths as paths_check
        if not paths_check.main(workers=args.jobs):
            return 1
    elif args.command == "report-paths":
        from .checks import paths as paths_check
        paths_check.report(args.out)
    elif args.command == "cost":
        from . import cost as cost_module
        cost_module.measure(args.core)
    elif args.command == "compare-solves":
        from . import cost as cost_module
        cost_module.compare_paths(args.jobs)
    elif args.command == "report-cost":
        from . import cost as cost_module
        cost_module.report(args.out)
    elif args.command == "spread":
        from .checks import spread as spread_check
        if not spread_check.main():
            return 1
    elif args.command == "report-variation":
        from . import variation_report
        variation_report.report(args.out)
    elif args.command == "statistics":
        from . import statistics as statistics_module
        if not statistics_module.main():
            return 1
    elif args.command == "lvf":
        print(f"lvf: {build.do_lvf()} arcs with LVF tables")
    elif args.command == "sigma":
        from .checks import sigma as sigma_check
        if not sigma_check.main():
            return 1
    elif args.command == "report-sigma":
        from .checks import sigma as sigma_check
        sigma_check.report(args.out)
    elif args.command == "first-order":
        from .checks import first_order
        if not first_order.main():
            return 1
    elif args.command == "report-statistics":
        from . import statistics_report
        statistics_report.report(args.out)
    elif args.command == "sensitivity":
        from .checks import sensitivity as sensitivity_check
        if not sensitivity_check.main():
            return 1
    elif args.command == "variation":
        from . import variation as variation_module
        if args.action == "render":
            variation_module.do_render(args.purpose, args.stats, args.samples, args.setting, workers=args.jobs)
        elif args.action == "run":
            variation_module.do_run(args.purpose, workers=args.jobs)
        elif args.action == "cost":
            variation_module.do_cost(args.stats, args.cores)
        elif args.action == "probe":
            variation_module.do_probe(workers=args.jobs)
        elif args.action == "accept":
            if not variation_module.do_accept(args.stats, workers=args.jobs):
                return 1
        else:
            variation_module.do_fit(args.purpose)
    print(f"{args.command}: {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
