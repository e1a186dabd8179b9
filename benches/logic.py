#!/usr/bin/env python3
# Trim search bench in Verilator

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import crystal, tables, trim  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def table_path(corner):
    return ROOT / "tests" / "cases" / f"trim_table_{corner}.csv"


def missing_coverage(decisions):
    """Bits that no search kept, or that no search cleared."""
    wanted = {(bit, kept) for bit in range(trim.BITS) for kept in (True, False)}
    return sorted(wanted - set(decisions))


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        sys.exit("logic.py: SIGNOFF_DIR is not set")
    nominal = crystal.nominal_hz()
    print(f"f_nom {nominal:.4f} Hz, target {trim.target_count(nominal)} reference cycles", flush=True)

    checks, failures, searches = 0, 0, 0
    started = time.monotonic()
    try:
        for corner in CORNERS:
            table = tables.read_table(table_path(corner))
            crystals = trim.choose_crystals(table, nominal)
            labels = dict((offset, label) for label, offset in crystals)
            decisions = []

            # Report each search as it ends
            def report(result):
                print(f"{corner:8s} {result.offset_ppm:+10.4f} ppm  final code {result.final_code:3d}  "
                      f"residual {result.residual_ppm:+.3f} ppm  {labels[result.offset_ppm]}", flush=True)
                for message in result.messages:
                    print(f"    FAILED {message}", flush=True)

            results = trim.run_searches(table, [offset for _, offset in crystals], nominal,
                                        workdir=workdir, progress=report)
            for result in results:
                checks += result.checks
                failures += result.failures
                decisions += result.decisions
            searches += len(results)

            # Check that every bit was both kept and cleared
            checks += 1
            missing = missing_coverage(decisions)
            if missing:
                failures += 1
                words = ", ".join(f"bit {bit} {'kept' if kept else 'cleared'}" for bit, kept in missing)
                print(f"    FAILED {corner}: no search had {words}", flush=True)
    except (trim.TrimError, tables.TableError) as error:
        sys.exit(f"logic.py: {error}")

    print(f"{searches} searches in {time.monotonic() - started:.1f} s")
    print(f"failures = {failures}")
    print(f"checks = {checks}")


if __name__ == "__main__":
    main()
