"""quflat command line: build cells and their LEF views."""

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

from .layout import cells, devices, layout, tech


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quflat")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("cells", help="generate the GDS and LEF of cells")
    build.add_argument("names", nargs="*", help="cells to build (default: all)")
    build.add_argument("--gds", default="build/gds")
    build.add_argument("--lef", default="build/lef")
    commands.add_parser("list", help="print the known cells")
    timing = commands.add_parser("characterise", help="Liberty and Verilog timing from the extracted netlists")
    timing.add_argument("names", nargs="*", help="cells to characterise (default: all described)")
    timing.add_argument("--lib", default="build/lib")
    timing.add_argument("--verilog", default="build/verilog")
    timing.add_argument("--fresh", action="store_true",
                        help="search every setup and hold over its whole window, not from the committed Liberty")
    study = commands.add_parser("paths", help="energy per transition and discharge paths of adiabatic cells")
    study.add_argument("names", nargs="*", default=["spgal_and2", "cpo_spgal_and2"])
    commands.add_parser("margins", help="setup and hold margins of the SABL capture clocking")
    netlist = commands.add_parser("block", help="write the library block's netlist")
    netlist.add_argument("--out", default="build/library/library_block.v")
    netlist.add_argument("--config", default="signoff/quflat.toml", help="the configuration whose cells it chains")
    cells_study = commands.add_parser("study", help="the cell study: energy and current of every transition")
    cells_study.add_argument("action", choices=["cells", "bench", "mismatch", "table"],
                             help="cells: run at both corners; bench: one cell as signoff runs it; "
                                  "mismatch: one mismatch sample as signoff runs it; "
                                  "table: the table of the last signoff run")
    cells_study.add_argument("names", nargs="*")
    pairs = commands.add_parser("balance", help="rail-pair balance of one cell on its own (signoff takes it from the study bench)")
    pairs.add_argument("cell")
    bench = commands.add_parser("bench", help="one of quflat's own benches, as signoff runs it")
    bench.add_argument("name")
    bench.add_argument("cell")
    sheets = commands.add_parser("datasheet", help="datasheets of the built cells into doc/datasheets")
    sheets.add_argument("action", nargs="?", choices=["results", "plots"],
                        help="results: the study results file from the last signoff run; "
                             "plots: the supply current plots into doc/datasheets")
    sheets.add_argument("--dirty", action="store_true",
                        help="results and plots from a tree with uncommitted changes, named as such")
    timing_profile = commands.add_parser("profile", help="where the last CI run in build spent its time")
    timing_profile.add_argument("--build", default="build")
    multiplier = commands.add_parser("gf16", help="the GF(2^4) multiplier: baseline and dual-rail versions")
    multiplier.add_argument("action", choices=["baseline", "check", "dualrail", "schematic", "blocks", "rails"],
                            help="baseline: map the RTL into build/gf16/baseline.v; "
                                 "check: the RTL and the baseline against the model for every operand pair; "
                                 "dualrail: the three dual-rail versions of the baseline, each against the model; "
                                 "schematic: the baseline's CDL from the kit's subcircuits; "
                                 "blocks: area, cells, wire length and flow time of the routed blocks; "
                                 "rails: the rail-pair wiring of each extracted dual-rail block")
    block_study = commands.add_parser("blocks", help="the block study of the GF(2^4) multiplier's extracted blocks")
    block_study.add_argument("action", choices=["bench", "run", "all", "check"],
                             help="bench: one corner as signoff runs it; run: both corners over the 64 transitions "
                                  "of CI; all: both corners over all 256 operand pairs; check: the baseline's energies "
                                  "with a known capacitor on p0 against C V^2 at the typical corner")
    args = parser.parse_args(argv)

    if args.command == "list":
        print("\n".join(cells.CELLS))
        return 0

    start = time.monotonic()
    if os.environ.get("SIGNOFF_DIR") and args.command in ("bench", "study", "balance", "blocks"):
        # run by signoff as a bench: its wall and processor time go beside its figures, for the CI profile
        status = _command(args, start)
        _record_times(Path(os.environ["SIGNOFF_DIR"]), start)
        return status
    return _command(args, start)


def _record_times(folder, start):
    from .profile import BENCH_TIMES

    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    (folder / BENCH_TIMES).write_text(json.dumps({"wall_s": round(time.monotonic() - start, 3),
                                                  "cpu_s": round(cpu, 3)}) + "\n")


def _command(args, start):
    if args.command == "characterise":
        return _characterise(args, start)
    if args.command == "block":
        from .block import block
        try:
            print(f"wrote {block.write(args.out, args.config)}")
        except block.BlockError as error:
            print(f"quflat: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "margins":
        from .models import margins
        try:
            rows = margins.report()
        except (margins.MarginError, ValueError, OSError) as error:
            print(f"quflat: {error}", file=sys.stderr)
            return 1
        names = ["setup", "hold", "evaluate", "first_fall", "inverter", "SCLK setup", "SCLK hold",
                 "inverted clock setup", "inverted clock hold"]
        print("figure (ns) | " + " | ".join(rows))
        for name in names:
            print(f"{name} | " + " | ".join(f"{values[name]:.3f}" for values in rows.values()))
        return 0
    if args.command == "paths":
        return _paths(args, start)
    if args.command == "study":
        return _study(args, start)
    if args.command == "blocks":
        return _blocks(args, start)
    if args.command == "balance":
        from .models import balance
        try:
            balance.bench(args.cell)
        except (balance.BalanceError, tech.KitError, OSError) as error:
            print(f"quflat: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "datasheet":
        from .study import datasheet
        return datasheet.command(args.action, args.dirty)
    if args.command == "profile":
        from . import profile
        try:
            print(profile.report(args.build))
        except profile.ProfileError as error:
            print(f"quflat: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "gf16":
        return multiplier(args.action)
    if args.command == "bench":
        from .models import bench as benches
        try:
            benches.run(args.name, args.cell)
        except (benches.BenchError, tech.KitError, ValueError) as error:
            print(f"quflat: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        for name in args.names or cells.CELLS:
            cell, gds = cells.build(name, out=args.gds, lef_dir=args.lef)
            area = cell.width * tech.ROW_HEIGHT * tech.DBU * tech.DBU
            print(f"{name}: {gds}, {cell.width * tech.DBU:.2f} x {tech.ROW_HEIGHT * tech.DBU:.2f} um, {area:.2f} um2")
    except (cells.CellError, devices.DeviceError, layout.LayoutError, tech.KitError) as error:
        print(f"quflat: {error}", file=sys.stderr)
        return 1
    print(f"cells built in {time.monotonic() - start:.1f} s")
    return 0


def _paths(args, start):
    from .models import characterise, measure
    from .study import paths

    corners = characterise.corners()
    try:
        for name in args.names:
            netlist = Path("build/extracted") / f"{name}.spice"
            if not netlist.is_file():
                raise paths.PathError(f"no extracted netlist {netlist}; run signoff extract first")
            for corner_name, corner in corners.items():
                energies, found = paths.study(name, corner, netlist.resolve(),
                                              Path("build/paths") / name / corner_name)
                names = paths.schematic_names(paths.devices(netlist, name), Path("cells") / name / f"{name}.cdl")
                print(f"{name} {corner_name}: energy from PC per cycle, fJ")
                for (before, after), energy in energies:
                    print(f"  {before} -> {after}  {energy * 1e15:.3f}")
                print(f"  spread {paths.spread(e for _, e in energies):.2f}%")
                for state, (low, routes) in found.items():
                    text = "; ".join(f"{'-'.join(names[d] for d in route)} ({depth}, {carried * 1e15:.2f} fC"
                                     f"{'' if busy else ', idle'})" for route, depth, carried, busy in routes)
                    print(f"  state {state}, {low} held low: {text}")
    except (paths.PathError, characterise.CharacteriseError, measure.MeasureError) as error:
        print(f"quflat: {error}", file=sys.stderr)
        return 1
    print(f"paths study in {time.monotonic() - start:.1f} s")
    return 0


def _blocks(args, start):
    from .models import characterise
    from .study import blocks, spread

    try:
        if args.action == "bench":
            blocks.bench()
            return 0
        corners = characterise.corners(characterise.ROOT / "signoff" / "gf16.limits.toml")
        if args.action == "check":
            netlists = blocks.netlists_beside(Path(blocks.EXTRACTED) / f"{blocks.VERSIONS['baseline']}.spice")
            rows, failures = blocks.hand_check(corners["typ_1p20V_25C"], netlists, Path("build/blocks/check"))
            print("| Transition | p0 rises | Found fJ | C V^2 fJ |\n|---|---|---|---|")
            for number, rises, found, expected in rows:
                print(f"| {number} | {'yes' if rises else 'no'} | {found * 1e15:.2f} | {expected * 1e15:.2f} |")
            for failure in failures:
                print(f"quflat: {failure}", file=sys.stderr)
            return 1 if failures else 0
        pairs = blocks.every_pair() if args.action == "all" else blocks.operand_pairs(blocks.TRANSITIONS)
        found, failed = blocks.study(pairs, corners, build=f"build/blocks/{args.action}")
    except (blocks.BlockStudyError, spread.SpreadError, tech.KitError, OSError) as error:
        print(f"quflat: {error}", file=sys.stderr)
        return 1
    text = blocks.table(found)
    Path(f"build/blocks/{args.action}/table.md").write_text(text + "\n")
    print(text)
    print(f"block study of {len(pairs) - 2} transitions in {time.monotonic() - start:.0f} s "
          f"on {len(os.sched_getaffinity(0))} cores")
    for corner, failures in failed.items():
        if failures:
            print(f"quflat: {corner}: {blocks.summary(failures)}", file=sys.stderr)
    return 1 if any(failed.values()) else 0


def _study(args, start):
    from .study import spread, study

    try:
        if args.action in ("bench", "mismatch"):
            if len(args.names) != 1:
                raise study.StudyError(f"study {args.action} takes one cell")
            (study.bench if args.action == "bench" else study.mismatch)(args.names[0])
            return 0
        if args.action == "table":
            results = study.collected("build/signoff/quflat-all/spec")
        else:
            unknown = [name for name in args.names if name not in study.SUBJECTS]
            if unknown:
                raise study.StudyError(f"unknown {', '.join(unknown)}; known: {', '.join(study.SUBJECTS)}")
            results = study.study(args.names or study.SUBJECTS)
    except (study.StudyError, spread.SpreadError, tech.KitError, OSError) as error:
        print(f"quflat: {error}", file=sys.stderr)
        return 1
    text = study.table(results)
    print(text)
    if args.action == "cells":
        Path("build/study").mkdir(parents=True, exist_ok=True)
        Path("build/study/table.md").write_text(text + "\n")
        print(f"cell study of {len(results)} cells and corners on {len(os.sched_getaffinity(0))} cores "
              f"in {time.monotonic() - start:.1f} s")
    return 0


def _characterise(args, start):
    from .models import characterise, liberty, measure

    names = args.names or list(characterise.CELLS)
    try:
        stored = {} if args.fresh else committed_constraints(names, characterise.corners())
        timings, corners = characterise.characterise(names, stored=stored)
        for name, timing in timings.items():
            module = cells.generator(name)
            cell = module.layout()
            timing.area = cell.width * tech.ROW_HEIGHT * tech.DBU * tech.DBU
        Path(args.lib).mkdir(parents=True, exist_ok=True)
        Path(args.verilog).mkdir(parents=True, exist_ok=True)
        typical = next(name for name in corners if name.startswith("typ"))
        # one Liberty file a corner for each library whose cells were characterised
        for library in dict.fromkeys(cells.library_of(name) for name in timings):
            members = {name: timing for name, timing in timings.items() if cells.library_of(name) == library}
            for corner_name, corner in corners.items():
                path = Path(args.lib) / f"{library}_{corner_name}.lib"
                path.write_text(liberty.library_text(members, corner_name, corner, library))
                print(f"wrote {path}")
            source = Path(args.lib) / f"{library}_{typical}.lib"
            for name, entry in liberty.read_tables(source).items():
                path = Path(args.verilog) / f"{name}.v"
                path.write_text(liberty.verilog_text(name, entry, f"lib/{library}_{typical}.lib"))
                print(f"wrote {path}")
    except (characterise.CharacteriseError, measure.MeasureError, tech.KitError) as error:
        print(f"quflat: {error}", file=sys.stderr)
        return 1
    print(f"characterised {len(names)} cells at {len(corners)} corners on {len(os.sched_getaffinity(0))} cores "
          f"in {time.monotonic() - start:.1f} s")
    return 0


def committed_constraints(names, corners, folder="lib"):
    """{(cell, corner): {pin: {(kind, edge): ns}}} from the committed Liberty files, for the searches to
    try first; a cell or corner without a file has none."""
    from .models import characterise, liberty

    found = {}
    for name in names:
        for corner_name in corners:
            path = liberty.path_of(name, corner_name, folder)
            if not path.is_file():
                continue
            try:
                tables = liberty.read_tables(path)
            except (ValueError, KeyError, AttributeError) as error:
                raise characterise.CharacteriseError(f"{path}: unreadable Liberty ({error!r})") from None
            if name in tables:
                found[(name, corner_name)] = {pin: checks for pin, (_, checks) in tables[name]["constraints"].items()}
    return found


def multiplier(action):
    """The GF(2^4) commands: the mapped baseline, its check against the model, and the dual-rail versions."""
    from .block import dualrail, gf16

    netlist = gf16.BUILD / "baseline.v"
    if action == "baseline":
        try:
            counts = gf16.baseline(netlist)
        except (gf16.Gf16Error, tech.KitError, OSError) as error:
            print(f"quflat: {error}", file=sys.stderr)
            return 1
        print(f"wrote {netlist}")
        print(gf16.count_table(counts))
        return 0

    if action == "schematic":
        from .block import schematic
        try:
            print(f"wrote {schematic.write(netlist, gf16.BUILD / 'baseline.cdl')}")
        except (schematic.SchematicError, tech.KitError, OSError) as error:
            print(f"quflat: {error}", file=sys.stderr)
            return 1
        return 0

    if action == "blocks":
        from .block import flows
        try:
            found = flows.figures(gf16.BUILD / "blocks")
        except (flows.FlowError, OSError) as error:
            print(f"quflat: {error}", file=sys.stderr)
            return 1
        print(flows.table(found))
        for message in flows.unclean(found):
            print(f"quflat: {message}", file=sys.stderr)
        return 1 if flows.unclean(found) else 0

    if action == "rails":
        from .block import rails

        failed = False
        for style in dualrail.STYLES:
            module = f"{gf16.TOP}_{style}"
            try:
                found = rails.wiring(gf16.BUILD / "dualrail" / f"{module}.cdl",
                                     gf16.ROOT / "build" / "extracted" / f"{module}.spice", module)
            except rails.RailError as error:
                print(f"quflat: {module}: {error}", file=sys.stderr)
                failed = True
                continue
            print(f"{module}: rail-pair wiring of the extracted block, worst first")
            print(rails.table(found))
        return 1 if failed else 0

    if action == "dualrail":
        try:
            found = dualrail.demonstrator(netlist, gf16.BUILD / "dualrail")
        except (dualrail.RewriteError, OSError) as error:
            print(f"quflat: {error}", file=sys.stderr)
            return 1
        return 1 if any(found.values()) else 0

    failed = False
    for name, check, path in (("RTL", gf16.check_rtl, gf16.RTL), ("baseline", gf16.check_baseline, netlist)):
        try:
            print(f"{name}: {check(path, gf16.BUILD / name.lower())} of {gf16.PAIRS} pairs match the model")
        except (gf16.Gf16Error, tech.KitError, OSError) as error:
            print(f"quflat: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
