#!/usr/bin/env python3
# Stand-in for the trim search bench

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import trim  # noqa: E402


def main():
    # Print the reference search on ideal counts in the bench's own format
    # IDEAL_BENCH_FINAL_SHIFT moves every final code, to stand for a search that ends wrong.
    shift = int(os.environ.get("IDEAL_BENCH_FINAL_SHIFT", "0"))
    lines = [line for line in Path(sys.argv[1]).read_text().splitlines() if not line.startswith("#")]
    table = np.array([float(line) for line in lines]).reshape(trim.SELECTS, trim.CODES)
    arguments = sys.argv[2:]
    select = 0
    for index in range(len(arguments) // 2):
        target, offset = int(arguments[2 * index]), float(arguments[2 * index + 1])
        print(f"search {index} {target} {offset:.9f}")
        search = trim.ideal_search(table, offset, target, select)
        for step, value in enumerate(search.path):
            print(f"select {value} {(step + 1) * (trim.WAIT_CYCLES + 1)}")
        for (value, code, _), count in zip(search.trials, search.counts):
            print(f"measure {value} {code} {count}")
        select, code = search.final
        print(f"final {select} {min(code + shift, trim.CODES - 1)} 77000000 38800000")
    print(f"end {len(arguments) // 2}")


if __name__ == "__main__":
    main()
