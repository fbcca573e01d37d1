import argparse
import sys
import time
from pathlib import Path

from . import arcs, fit, liberty, netlist, nominal, pulse
from .flow import Flow, read_spec, write_json
from .kit import KitError
from .simulate import PROGRESS

STAGES = {
    "netlist": netlist.run,
    "arcs": arcs.run,
    "nominal": nominal.run,
    "pulse": pulse.run,
    "width": pulse.run_widths,
    "fit": fit.run,
    "liberty": liberty.run,
}


def cell_list(flow, args):
    if args.cells:
        return args.cells
    return flow.config["cells"][args.set]


# COMMANDS

def command_report(args):
    from . import report
    build = Path(args.build)
    lines = report.report(build / "signoff" / args.signoff / "models" / "reference.tt.csv",
                          build / "verify" / "pulse.json")
    print("\n".join(lines))
    return 0


def command_run(args):
    flow = Flow.open(args.config, args.build, args.jobs, args.set)
    names = args.stages.split(",") if args.stages else list(STAGES)
    for name in names:
        if name not in STAGES:
            raise ValueError(f"unknown stage {name}; stages are {', '.join(STAGES)}")
    run_stages(flow, names, cell_list(flow, args))
    return 0


def run_stages(flow, names, cells):
    # Each stage with its run record and time.
    for name in names:
        stage = STAGES[name]
        started = time.time()
        chosen = flow.pulse_cells(cells) if getattr(stage, "pulse_tables", False) else cells
        if getattr(stage, "whole_library", False):
            stage(flow, chosen)
        else:
            for cell in chosen:
                stage(flow, cell)
        write_json(flow.build / "runs" / "records" / f"{name}.json", {"stage": name, "decks": PROGRESS.take()})
        print(f"{name}: {time.time() - started:.1f} s", flush=True)


def command_verify(args):
    from .verify.limits import verify_limits
    from .verify.map import verify_map
    from .verify.nominal import verify_nominal
    from .verify.pulse import verify_pulse
    flow = Flow.open(args.config, args.build, args.jobs, args.set)
    cells = cell_list(flow, args)
    if args.check == "pulse":
        limit = flow.config["verify"][f"heldout_{args.set}"]
        if args.arc:
            cells = [args.arc.split("/")[0]]
        ok, lines = verify_pulse(flow, cells, limit, args.arc, whole=args.set == "library")
    elif args.check == "nominal":
        ok, lines = verify_nominal(flow, cells, whole=args.set == "library")
    elif args.check == "limits":
        ok, lines = verify_limits(flow, cells)
    elif args.check == "map":
        ok, lines = verify_map(flow)
    else:
        raise ValueError(f"unknown check {args.check}")
    print("\n".join(lines))
    return 0 if ok else 1


def command_study(args):
    from . import study
    if args.final and args.study != "width":
        raise ValueError("--final belongs to the width study")
    if args.built and not args.final:
        raise ValueError("--built belongs to the final-grid width study")
    # The final grids are those of make library, which builds every output width table.
    flow = study.study_flow(Flow.open(args.config, args.build, args.jobs, "library" if args.final else "ci"))
    if args.study == "grid":
        for path in study.grid(flow, args.cells):
            print(f"study grid: wrote {path}")
    elif args.study == "step":
        print("\n".join(study.step(flow, args.cells or flow.config["cells"]["ci"])))
    elif args.study == "surrogate":
        print("\n".join(study.surrogate(flow, args.cells, read_spec()["pulse"])))
    elif args.study == "width" and args.final:
        if not args.cells:
            raise ValueError("study width --final needs the cells to study")
        if args.built:
            for path in study.final_grid(flow, args.cells):
                print(f"study width final: wrote {path}")
        elif not args.again:
            for path in study.width_final(flow, args.cells, read_spec()["pulse"]):
                print(f"study width final: wrote {path}")
        print("\n".join(study.width_final_judge(flow, args.cells, read_spec()["pulse"])))
    elif args.study == "width":
        if not args.again:
            for path in study.width_grid(flow, args.cells):
                print(f"study width: wrote {path}")
        print("\n".join(study.width_forms(flow, args.cells, read_spec()["pulse"])))
    elif args.study == "cost":
        print("\n".join(study.cost(flow, args.cells or flow.config["cells"]["ci"])))
    return 0


def command_cells(args):
    # The CI sample's pulse cells of a CI build, put into the committed library between library
    # builds; the other cells stay as the last library build wrote them.
    flow = Flow.open(args.config, args.build, args.jobs, "ci")
    cells = flow.pulse_cells(flow.config["cells"]["ci"])
    target = Path(args.target)
    note = (f"The cells {', '.join(cells)} were then replaced by those of make test (dapwis run --set ci) by make "
            f"library-cells.")
    target.write_text(liberty.replace_cells(target.read_text(), Path(args.source).read_text(), cells, note))
    print(f"liberty-cells: {', '.join(cells)} from {args.source} into {target}")
    return 0


def command_delays(args):
    # The delay and transition tables of a nominal build of the library set, put into the
    # committed library between library builds; its pulse tables stay as they were built.
    from .liberty_delays import replace_delay_tables
    flow = Flow.open(args.config, args.build, args.jobs, "library")
    cells = flow.config["cells"]["library"]
    target = Path(args.target)
    note = ("The delay and transition tables of every cell were then rewritten on their refined axes from dapwis run "
            "--set library --stages netlist,arcs,nominal by make library-delays.")
    target.write_text(replace_delay_tables(flow, target.read_text(), cells, note))
    print(f"liberty-delays: the delay and transition tables of {', '.join(cells)} into {target}")
    return 0


def command_pending(args):
    from . import pending
    rows = pending.check_rows(pending.read_rows(args.path))
    print(f"{args.path}:")
    for key, reason in rows:
        print(f"  {key}   {reason}")
    print(f"pending: {len(rows)} rows, none on an accuracy gate")
    return 0


# ENTRY

def main(argv=None):
    parser = argparse.ArgumentParser(prog="dapwis")
    parser.add_argument("--config", default="flow.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    parser.add_argument("--verbose", action="store_true", help="print the time of every deck")
    sub = parser.add_subparsers(dest="command", required=True)

    run = sub.add_parser("run", help="run flow stages on a cell set")
    run.add_argument("--stages", default="", help="comma-separated stages (default: all)")
    run.add_argument("--set", default="ci", choices=["ci", "library"])
    run.add_argument("cells", nargs="*")
    run.set_defaults(handler=command_run)

    check = sub.add_parser("verify", help="check the written Liberty against fresh ngspice runs")
    check.add_argument("check", choices=["pulse", "nominal", "limits", "map"])
    check.add_argument("--set", default="ci", choices=["ci", "library"])
    check.add_argument("--arc", default="", help="check one arc only, as CELL/INPUT/OUTPUT")
    check.add_argument("cells", nargs="*")
    check.set_defaults(handler=command_verify)

    study = sub.add_parser("study", help="design studies on cells outside the library")
    study.add_argument("study", choices=["grid", "surrogate", "step", "cost", "width"])
    study.add_argument("--again", action="store_true", help="width: fit the stored grids again without measuring")
    study.add_argument("--built", action="store_true",
                       help="width --final: the cells are built and today's tables written; measure the final grids")
    study.add_argument("--final", action="store_true",
                       help="width: build the cells, measure every output width table's final grid and judge both "
                            "refinement methods on it")
    study.add_argument("cells", nargs="*")
    study.set_defaults(handler=command_study)

    summary = sub.add_parser("report", help="kit-table medians and the worst held-out pulse points")
    summary.add_argument("--signoff", default="dapwis-library", help="signoff run whose kit reference is read")
    summary.set_defaults(handler=command_report)

    cells = sub.add_parser("liberty-cells", help="put the CI sample's pulse cells of a CI build into a library")
    cells.add_argument("source")
    cells.add_argument("target")
    cells.set_defaults(handler=command_cells)

    delays = sub.add_parser("liberty-delays", help="put the library set's refined delay tables into a library")
    delays.add_argument("target")
    delays.set_defaults(handler=command_delays)

    rows = sub.add_parser("pending", help="print the pending list and refuse rows on accuracy gates")
    rows.add_argument("path", nargs="?", default="signoff/pending")
    rows.set_defaults(handler=command_pending)

    args = parser.parse_args(argv)
    PROGRESS.verbose = args.verbose
    try:
        return args.handler(args)
    except (FileNotFoundError, KitError, RuntimeError, ValueError) as error:
        print(f"\ndapwis: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
