#!/usr/bin/env python3
"""Run one sizing deck at one corner in its own folder under build/sizing."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
KIT = "ihp-sg13g2"


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "quflat.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def simulation_netlist(cdl, widths):
    # The kit's MOS models are subcircuits, which ngspice binds only to X cards,
    # so the CDL's M cards are renamed on the way into the run folder.
    lines = []
    for line in cdl.read_text().splitlines():
        card = re.match(r"(M\w+)\s", line)
        if card:
            name = card.group(1)
            if name in widths:
                line = re.sub(r"\bw=\S+", f"w={widths[name]}", line)
            line = "X" + line[1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    known = corners()
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="deck name in benches/sizing, without .cir")
    parser.add_argument("corner", choices=sorted(known))
    parser.add_argument("--width", action="append", default=[], metavar="DEVICE=W",
                        help="try another width, for example M12=0.9u")
    parser.add_argument("--tag", default="", help="run folder suffix for a trial size")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    widths = dict(item.split("=", 1) for item in args.width)
    if widths and not args.tag:
        sys.exit("a trial width needs --tag, so that it gets its own run folder")

    deck = BENCHES / f"{args.deck}.cir"
    run = ROOT / "build" / "sizing" / args.deck / (args.corner + (f"-{args.tag}" if args.tag else ""))
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)

    # run folder
    shutil.copy(spiceinit, run / ".spiceinit")
    shutil.copy(deck, run / deck.name)
    corner = known[args.corner]
    (run / "corner.inc").write_text(
        f"* {args.corner}\n"
        f".lib {pdk_root}/{KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}\n"
        f".param vdd={corner['vdd']}\n"
        f".temp {corner['temp']}\n")
    netlists = {}
    for cell in re.findall(r"^\.include\s+(\w+)\.sp\s*$", deck.read_text(), re.M):
        cdl = ROOT / "cells" / cell / f"{cell}.cdl"
        netlists[cell] = simulation_netlist(cdl, widths)
        (run / f"{cell}.sp").write_text(netlists[cell])
    unknown = [name for name in widths
               if not any(re.search(rf"^X{name[1:]}\s", text, re.M) for text in netlists.values())]
    if unknown:
        sys.exit(f"no such device: {' '.join(unknown)}")

    # simulation
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, env=environment,
                            capture_output=True, text=True)
    (run / "ngspice.out").write_text(result.stdout + result.stderr)

    # measurements
    output = result.stdout + result.stderr
    block = output.split("Measurements for Transient Analysis", 1)[-1].split("\n\n\n", 1)[0]
    measured = re.findall(r"^(\w+)\s+=\s+(\S+)", block, re.M)
    problems = re.findall(r"^.*(?:\berror\b|\bfailed\b).*$", output, re.M | re.I)
    for name, value in measured:
        print(f"{name:16s} {value}")
    print(f"run folder {run.relative_to(ROOT)}")
    if result.returncode or problems or not measured:
        print("\n".join(problems), file=sys.stderr)
        sys.exit(f"ngspice run failed, see {run / 'ngspice.out'}")


if __name__ == "__main__":
    main()
