#!/usr/bin/env python3
"""Compile and run an Icarus testbench of ledtrip_ctrl on the RTL or on the synthesised netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests/rtl/tb_ledtrip_ctrl.sv"
MODEL = ROOT / "model/ledtrip_model.sv"
FIGURES = ("cases", "reset_unknowns", "failures")
FINISHED = "bench finished"


class BenchError(Exception):
    pass


def kit_models(work):
    """Kit cell models with the ifnone paths left out, because Icarus stops on them."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells = (kit / "sg13g2_stdcell.v").read_text()
    cells, removed = re.subn(r"ifnone\s*\n\s*\([^;]*;\n", "", cells)
    if removed == 0:
        raise BenchError("no ifnone path found in the kit model: check the filter")
    filtered = work / "sg13g2_stdcell_noifnone.v"
    filtered.write_text(cells)
    return [filtered, kit / "sg13g2_udp.v"]


def own_warnings(messages, kit_files):
    """Compiler warnings outside the kit's own cell models, which carry one of their own."""
    kit_names = {str(path) for path in kit_files}
    found = []
    for line in messages.splitlines():
        if "warning" not in line.lower():
            continue
        source = line.split(":", 1)[0]
        if source not in kit_names:
            found.append(line)
    return found


def read_figures(output):
    """Each figure exactly once as `name = integer`, and the bench's closing line."""
    figures = {}
    for name in FIGURES:
        lines = [line for line in output.splitlines() if line.startswith(f"{name} =")]
        if len(lines) != 1:
            raise BenchError(f"figure {name} printed {len(lines)} times")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
        if not match:
            raise BenchError(f"unparsed figure line: {lines[0]!r}")
        figures[name] = int(match.group(1))
    if FINISHED not in output.splitlines():
        raise BenchError("bench did not reach its end")
    if figures["cases"] == 0:
        raise BenchError("no case ran")
    return figures


def run(design, bench, work):
    top = bench.stem
    work = work / top / design.name.replace(".", "_")
    work.mkdir(parents=True, exist_ok=True)
    models = kit_models(work)

    image = work / "tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions",
                       "-o", str(image), "-s", top, str(bench), str(MODEL), str(design),
                       *map(str, models)]
    built = subprocess.run(compile_command, capture_output=True, text=True)
    sys.stderr.write(built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed ({built.returncode})")
    warnings = own_warnings(built.stderr, models)
    if warnings:
        raise BenchError(f"{len(warnings)} compiler warnings outside the kit models")

    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    sys.stderr.write(simulation.stderr)
    if simulation.returncode != 0:
        raise BenchError(f"vvp failed ({simulation.returncode})")
    return simulation.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("design", nargs="?", default=str(ROOT / "rtl/ledtrip_ctrl.sv"),
                        help="RTL or synthesised netlist of ledtrip_ctrl")
    parser.add_argument("--bench", default=str(BENCH), help="testbench, whose top module is named as the file")
    parser.add_argument("--work", default=str(ROOT / "build/logic/rtl"))
    parser.add_argument("--only", nargs="+", choices=FIGURES,
                        help="print only these figures, for sign-off rows that judge them")
    parser.add_argument("--report", action="store_true",
                        help="leave the verdict on the figures to the caller: exit non-zero only when the "
                             "bench could not run to its end")
    args = parser.parse_args()

    design = Path(args.design)
    bench = Path(args.bench)
    try:
        for path in (design, bench):
            if not path.is_file():
                raise BenchError(f"missing file: {path}")
        output = run(design, bench, Path(args.work))
        figures = read_figures(output)
    except BenchError as error:
        sys.exit(f"{design.name}, {bench.name}: {error}")

    for line in output.splitlines(keepends=True):
        name = line.split(" =", 1)[0]
        if args.only and name in FIGURES and name not in args.only:
            continue
        sys.stdout.write(line)

    if args.report:
        return
    if figures["failures"] or figures["reset_unknowns"]:
        sys.exit(f"{design.name}, {bench.name}: {figures['failures']} failures, "
                 f"{figures['reset_unknowns']} unknown outputs after reset")
    print(f"{design.name}, {bench.name}: {figures['cases']} cases passed")


if __name__ == "__main__":
    main()
