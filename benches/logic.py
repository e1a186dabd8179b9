#!/usr/bin/env python3
# Trim search bench in Verilator

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import tables, trim  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def table_path(corner):
    return ROOT / "tests" / "cases" / f"trim_table_{corner}.csv"


def missing_coverage(decisions):
    """Bits that no search kept, or that no search cleared."""
    wanted = {(bit, kept) for bit in range(trim.BITS) for kept in (True, False)}
    return sorted(wanted - set(decisions))


def missing_selects(selects):
    """Selects that appear nowhere in selects."""
    return sorted(set(range(trim.SELECTS)) - set(selects))


def coverage_failures(corner, results):
    """Checks and failures of one table's coverage: every bit kept and cleared, every select
    chosen, and a search started from every select."""
    gaps = []
    missing = missing_coverage([decision for result in results for decision in result.decisions])
    if missing:
        gaps.append("no search had " + ", ".join(f"bit {bit} {'kept' if kept else 'cleared'}" for bit, kept in missing))
    for what, selects in (("chose", [result.final_select for result in results]),
                          ("started from", [result.start_select for result in results])):
        absent = missing_selects(selects)
        if absent:
            gaps.append(f"no search {what} select {', '.join(map(str, absent))}")
    for gap in gaps:
        print(f"    FAILED {corner}: {gap}", flush=True)
    return 3, len(gaps)


def search_corner(index, corner, workdir):
    """Checks, failures and results of every search on one corner's table."""
    # Take the MSB crystals at another select on each table
    table = tables.read_table(table_path(corner))
    crystals = trim.choose_crystals(table, msb_select=index % trim.SELECTS)
    print(f"{corner}: {len(crystals)} crystals", flush=True)

    # Report each search as it ends
    def report(result):
        print(f"{corner:8s} {result.crystal.label:52s} select {result.start_select} to "
              f"{result.final_select}, code {result.final_code:3d}, "
              f"residual {result.residual_ppm:+.3f} ppm, {result.search_ms:.2f} ms", flush=True)
        for message in result.messages:
            print(f"    FAILED {message}", flush=True)

    results = trim.run_searches(table, crystals, workdir=workdir, progress=report)
    checks = sum(result.checks for result in results)
    failures = sum(result.failures for result in results)

    # Check what the table's searches covered
    corner_checks, corner_failures = coverage_failures(corner, results)
    return checks + corner_checks, failures + corner_failures, results


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        sys.exit("logic.py: SIGNOFF_DIR is not set")

    # Search the four tables side by side, one bench process each
    started = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            futures = [pool.submit(search_corner, index, corner, workdir) for index, corner in enumerate(CORNERS)]
            outcomes = [future.result() for future in futures]
    except (trim.TrimError, tables.TableError) as error:
        sys.exit(f"logic.py: {error}")

    checks = sum(outcome[0] for outcome in outcomes)
    failures = sum(outcome[1] for outcome in outcomes)
    results = [result for outcome in outcomes for result in outcome[2]]
    longest = max(results, key=lambda result: result.crystal_cycles)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"{len(results)} searches in {time.monotonic() - started:.1f} s, {cpu:.1f} s of bench CPU")
    print(f"longest search: {longest.crystal_cycles} crystal cycles, {longest.cycles} reference cycles "
          f"({longest.crystal.label})")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"search_ms = {longest.search_ms:.3f}")


if __name__ == "__main__":
    main()
