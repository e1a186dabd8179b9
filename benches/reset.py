#!/usr/bin/env python3
# Reset test of the trim search in Icarus

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "xo_trim.sv", ROOT / "benches" / "logic" / "reset_tb.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")


class ResetError(Exception):
    pass


def unknown_outputs(output):
    """The count of unknown output bits that the testbench printed, exactly once."""
    found = [FIGURE.match(line.strip()) for line in output.splitlines()]
    found = [int(match.group(1)) for match in found if match]
    if len(found) != 1:
        raise ResetError(f"the testbench printed unknown_outputs {len(found)} times, not once")
    return found[0]


def run(command, workdir):
    print(" ".join(str(word) for word in command), flush=True)
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if not FIGURE.match(line.strip()):
            print(line, flush=True)
    if result.returncode != 0:
        raise ResetError(f"{Path(command[0]).name} exited with status {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        sys.exit("reset.py: SIGNOFF_DIR is not set")
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ResetError(f"{tool} is not installed")

        # Compile and run the testbench
        image = Path(workdir).resolve() / "reset_tb.vvp"
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + [str(source) for source in SOURCES], workdir)
        unknown = unknown_outputs(run(["vvp", "-n", str(image)], workdir))
    except ResetError as error:
        sys.exit(f"reset.py: {error}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
