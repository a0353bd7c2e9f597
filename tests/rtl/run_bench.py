#!/usr/bin/env python3
"""Compile and run the Icarus testbench of ledtrip_ctrl on the RTL or on the synthesised netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests/rtl/tb_ledtrip_ctrl.sv"
FIGURES = ("cases", "reset_unknowns", "failures")


def kit_models(work):
    """Kit cell models with the ifnone paths left out, because Icarus stops on them."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells = (kit / "sg13g2_stdcell.v").read_text()
    cells, removed = re.subn(r"ifnone\s*\n\s*\([^;]*;\n", "", cells)
    if removed == 0:
        sys.exit("no ifnone path found in the kit model: check the filter")
    filtered = work / "sg13g2_stdcell_noifnone.v"
    filtered.write_text(cells)
    return [filtered, kit / "sg13g2_udp.v"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("design", nargs="?", default=str(ROOT / "rtl/ledtrip_ctrl.sv"),
                        help="RTL or synthesised netlist of ledtrip_ctrl")
    parser.add_argument("--work", default=str(ROOT / "build/logic/rtl"))
    parser.add_argument("--only", choices=FIGURES,
                        help="print only this figure, for a sign-off row that judges it alone")
    args = parser.parse_args()

    design = Path(args.design)
    if not design.is_file():
        sys.exit(f"missing design: {design}")
    work = Path(args.work) / design.name.replace(".", "_")
    work.mkdir(parents=True, exist_ok=True)

    image = work / "tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions",
                       "-o", str(image), "-s", "tb_ledtrip_ctrl", str(BENCH), str(design),
                       *map(str, kit_models(work))]
    built = subprocess.run(compile_command, capture_output=True, text=True)
    sys.stderr.write(built.stderr)
    if built.returncode != 0:
        sys.exit(f"iverilog failed ({built.returncode})")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    others = [name for name in FIGURES if args.only and name != args.only]
    for line in run.stdout.splitlines(keepends=True):
        if not any(line.startswith(f"{name} = ") for name in others):
            sys.stdout.write(line)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        sys.exit(f"vvp failed ({run.returncode})")

    # every figure must be printed once, and the bench must reach its end
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", run.stdout, re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"figure {name} printed {len(found)} times")
        figures[name] = int(found[0])
    if "bench finished" not in run.stdout:
        sys.exit("bench did not finish")
    if figures["cases"] == 0:
        sys.exit("no case ran")

    if figures["failures"] or figures["reset_unknowns"]:
        sys.exit(f"{design.name}: {figures['failures']} failures, "
                 f"{figures['reset_unknowns']} unknown outputs after reset")
    print(f"{design.name}: {figures['cases']} cases passed")


if __name__ == "__main__":
    main()
