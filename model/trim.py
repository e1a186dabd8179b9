# Trim search reference and its Verilator bench

import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import crystal

ROOT = Path(__file__).resolve().parents[1]
BENCH_BINARY = ROOT / "build" / "logic" / "xo_trim_bench"

REFERENCE_HZ = 50e6
CRYSTAL_HZ = 25e6
WINDOW_CYCLES = 2 ** 22
SELECT_WINDOW_CYCLES = 2 ** 18
SCALE = WINDOW_CYCLES // SELECT_WINDOW_CYCLES
WAIT_CYCLES = 8192
SELECTS = 4
CODES = 128
BITS = 7
MID_CODE = 1 << (BITS - 1)
MEASUREMENTS = SELECTS + BITS + 2
COUNT_TOLERANCE = 1
CLASSES_PF = (6, 8, 10, 12)
CLASS_OFFSETS_PPM = (-20.0, 0.0, 20.0)
BEYOND_PPM = 1.0


class TrimError(Exception):
    pass


@dataclass
class Crystal:
    label: str
    nominal_hz: float
    offset_ppm: float

    @property
    def target(self):
        return target_count(self.nominal_hz)


@dataclass
class Search:
    trials: list
    counts: list
    path: list
    final: tuple


@dataclass
class Record:
    """What the RTL did in one search, as the bench printed it."""
    target: int
    offset_ppm: float
    start_select: int = 0
    selects: list = field(default_factory=list)
    measurements: list = field(default_factory=list)
    final: tuple = None
    cycles: int = None
    crystal_cycles: int = None


@dataclass
class Result:
    crystal: Crystal
    start_select: int
    final_select: int
    final_code: int
    residual_ppm: float
    checks: int
    failures: int
    messages: list
    decisions: list
    cycles: int
    crystal_cycles: int

    @property
    def search_ms(self):
        return search_ms(self.crystal_cycles)


def target_count(nominal_hz):
    return round(REFERENCE_HZ * WINDOW_CYCLES / nominal_hz)


def ideal_count(crystal_hz, window=WINDOW_CYCLES):
    return REFERENCE_HZ * window / crystal_hz


def search_ms(crystal_cycles):
    """Length of a search with a 25 MHz crystal, from its length in crystal cycles."""
    return 1e3 * crystal_cycles / CRYSTAL_HZ


def crystal_hz(table_hz, select, code, offset_ppm):
    return float(table_hz[select][code]) * (1 + 1e-6 * offset_ppm)


def residual_ppm(table_hz, select, code, offset_ppm, nominal_hz):
    return 1e6 * (crystal_hz(table_hz, select, code, offset_ppm) / nominal_hz - 1)


def check_table(table_hz):
    table = np.asarray(table_hz, dtype=float)
    if table.shape != (SELECTS, CODES) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise TrimError(f"a trim table holds {SELECTS} x {CODES} positive frequencies, not {table.shape}")
    return table


def reference_search(measure, target, start_select=0, path=None):
    """The search of rtl/xo_trim.sv, with measure(select, code, window) giving a count.
    Each select step is appended to path as it is made."""
    trials, counts = [], []
    path = [] if path is None else path
    select = start_select

    def take(code, window):
        count = measure(select, code, window)
        trials.append((select, code, window))
        counts.append(count)
        return count

    def step(to):
        nonlocal select
        while select != to:
            select += 1 if to > select else -1
            path.append(select)

    # Measure every select at the mid code, walking up from select 0
    # A tie keeps the lower select.
    step(0)
    best, best_distance = 0, None
    for candidate in range(SELECTS):
        step(candidate)
        distance = abs(SCALE * take(MID_CODE, SELECT_WINDOW_CYCLES) - target)
        if best_distance is None or distance < best_distance:
            best, best_distance = candidate, distance
    step(best)

    # Set the bits from the MSB
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if take(trial, WINDOW_CYCLES) <= target:
            code = trial

    # Keep the nearer of the two neighbours, the lower on a tie
    lower, upper = code, min(code + 1, CODES - 1)
    lower_distance = abs(take(lower, WINDOW_CYCLES) - target)
    upper_distance = abs(take(upper, WINDOW_CYCLES) - target)
    final = upper if upper_distance < lower_distance else lower
    return Search(trials, counts, path, (best, final))


def ideal_search(table_hz, offset_ppm, target, start_select=0):
    """Reference search on counts rounded from the ideal."""
    def measure(select, code, window):
        return round(ideal_count(crystal_hz(table_hz, select, code, offset_ppm), window))
    return reference_search(measure, target, start_select)


def decisions(search, target):
    """Bit and whether it was kept, for each bit step of a search."""
    counts = search.counts[SELECTS:SELECTS + BITS]
    return [(BITS - 1 - step, count <= target) for step, count in enumerate(counts)]


def class_crystals(classes_pf=CLASSES_PF, offsets_ppm=CLASS_OFFSETS_PPM):
    """Crystals specified at each load, at each offset; f_nom is the nominal crystal at its load."""
    return [Crystal(f"{load:g} pF {offset:+g} ppm", float(crystal.loaded_hz(1e-12 * load)), offset)
            for load in classes_pf for offset in offsets_ppm]


def crystal_at(label, hertz, classes_pf=CLASSES_PF):
    """A crystal of the class nearest hertz, offset so that its f_nom falls at hertz on the table."""
    nominals = [float(crystal.loaded_hz(1e-12 * load)) for load in classes_pf]
    nominal = min(nominals, key=lambda candidate: abs(np.log(candidate / hertz)))
    return Crystal(label, nominal, 1e6 * (nominal / hertz - 1))


def largest_steps(table_hz):
    """Select, lower code and size in Hz of the largest step within each select."""
    table = check_table(table_hz)
    steps = np.abs(np.diff(table, axis=1))
    return [(select, int(np.argmax(steps[select])), float(steps[select].max())) for select in range(SELECTS)]


def choose_crystals(table_hz, classes_pf=CLASSES_PF, msb_select=0):
    """Crystals, each with a label, where a search on this table errs most or turns a decision.
    The crystal 1 ppm below the slowest setting comes before the one above the fastest, so that
    a search starts at select 3 and walks down to select 0."""
    table = check_table(table_hz)
    crystals = class_crystals(classes_pf)

    # Reach 1 ppm beyond both ends of the selects together
    crystals.append(crystal_at(f"{BEYOND_PPM:g} ppm below select {SELECTS - 1} code {CODES - 1}",
                               table[-1][-1] * (1 - 1e-6 * BEYOND_PPM), classes_pf))
    crystals.append(crystal_at(f"{BEYOND_PPM:g} ppm above select 0 code 0",
                               table[0][0] * (1 + 1e-6 * BEYOND_PPM), classes_pf))

    # Put f_nom where the select decision flips
    # The two selects' counts there add up to an eighth of the target, so their distances tie.
    for lower in range(SELECTS - 1):
        inverse = 1 / table[lower][MID_CODE] + 1 / table[lower + 1][MID_CODE]
        nominal = crystal_at("", 2 / inverse, classes_pf).nominal_hz
        ratio = REFERENCE_HZ * SELECT_WINDOW_CYCLES * inverse / (2 * target_count(nominal) / SCALE)
        crystals.append(Crystal(f"select {lower} to {lower + 1} flip", nominal, 1e6 * (ratio - 1)))

    # Put f_nom in the middle of the largest step
    select, code, _ = max(largest_steps(table), key=lambda entry: entry[2])
    crystals.append(crystal_at(f"middle of the largest step, select {select} codes {code} and {code + 1}",
                               (table[select][code] + table[select][code + 1]) / 2, classes_pf))

    # Count one either side of the MSB decision, and exactly on it
    nominal = crystal_at("", table[msb_select][MID_CODE], classes_pf).nominal_hz
    target = target_count(nominal)
    for count in (target - 1, target, target + 1):
        hertz = REFERENCE_HZ * WINDOW_CYCLES / count
        crystals.append(Crystal(f"count {count - target:+d} at select {msb_select} code {MID_CODE}", nominal,
                                1e6 * (hertz / table[msb_select][MID_CODE] - 1)))

    # Add crystals until every bit is both kept and cleared
    covered = set()
    for entry in crystals:
        covered.update(decisions(ideal_search(table, entry.offset_ppm, entry.target), entry.target))
    for select in range(SELECTS):
        for code in range(CODES - 1):
            if len(covered) == 2 * BITS:
                break
            entry = crystal_at(f"f_nom between select {select} codes {code} and {code + 1}",
                               (table[select][code] + table[select][code + 1]) / 2, classes_pf)
            new = set(decisions(ideal_search(table, entry.offset_ppm, entry.target), entry.target)) - covered
            if new:
                crystals.append(entry)
                covered |= new
    if len(covered) != 2 * BITS:
        raise TrimError("no crystal on this table keeps and clears every bit")
    return crystals


def residual_crystals(table_hz, classes_pf=CLASSES_PF):
    """Every class at -20, 0 and +20 ppm, and f_nom in the middle of each select's largest step
    for the class within 20 ppm of it."""
    table = check_table(table_hz)
    crystals = class_crystals(classes_pf)
    for select, code, _ in largest_steps(table):
        entry = crystal_at(f"middle of the largest step, select {select} codes {code} and {code + 1}",
                           (table[select][code] + table[select][code + 1]) / 2, classes_pf)
        if abs(entry.offset_ppm) <= max(CLASS_OFFSETS_PPM):
            crystals.append(entry)
    return crystals


def write_bench_table(path, table_hz):
    lines = ["# generated by model/trim.py for the trim search bench; frequency in Hz, "
             "select 0 codes 0 to 127 first, select 3 code 127 last"]
    lines += [repr(float(hertz)) for hertz in check_table(table_hz).ravel()]
    Path(path).write_text("\n".join(lines) + "\n")


def _parse_int(word, line):
    try:
        return int(word)
    except ValueError:
        raise TrimError(f"bench printed an unreadable line: {line!r}") from None


def parse_line(line, records, crystals):
    """Add one line of the bench's output to records; True once the bench has ended."""
    words = line.split()
    if not words:
        raise TrimError("bench printed an empty line")
    kind = words[0]
    open_record = records and records[-1].final is None
    if kind == "search" and len(words) == 4:
        index, target = _parse_int(words[1], line), _parse_int(words[2], line)
        try:
            offset = float(words[3])
        except ValueError:
            raise TrimError(f"bench printed an unreadable line: {line!r}") from None
        if (index != len(records) or index >= len(crystals) or target != crystals[index].target
                or abs(offset - crystals[index].offset_ppm) > 1e-6 or open_record):
            raise TrimError(f"bench started a search that was not asked for: {line!r}")
        start = records[-1].final[0] if records else 0
        records.append(Record(target=target, offset_ppm=crystals[index].offset_ppm, start_select=start))
    elif kind == "select" and len(words) == 3 and open_record:
        select, cycle = _parse_int(words[1], line), _parse_int(words[2], line)
        if not 0 <= select < SELECTS or cycle < 0:
            raise TrimError(f"bench printed a select or cycle out of range: {line!r}")
        records[-1].selects.append((select, cycle))
    elif kind == "measure" and len(words) == 4 and open_record:
        select, code, count = (_parse_int(word, line) for word in words[1:])
        if not 0 <= select < SELECTS or not 0 <= code < CODES or count < 0:
            raise TrimError(f"bench printed a select, code or count out of range: {line!r}")
        records[-1].measurements.append((select, code, count))
    elif kind == "final" and len(words) == 5 and open_record:
        select, code, cycles, crystal_cycles = (_parse_int(word, line) for word in words[1:])
        if not 0 <= select < SELECTS or not 0 <= code < CODES or cycles <= 0 or crystal_cycles <= 0:
            raise TrimError(f"bench printed a final select, code or length out of range: {line!r}")
        records[-1].final, records[-1].cycles, records[-1].crystal_cycles = (select, code), cycles, crystal_cycles
    elif kind == "end" and len(words) == 2:
        if (_parse_int(words[1], line) != len(crystals) or len(records) != len(crystals)
                or records[-1].final is None):
            raise TrimError(f"bench ended before every search was done: {line!r}")
        return True
    else:
        raise TrimError(f"bench printed an unreadable line: {line!r}")
    return False


def parse_output(lines, crystals):
    """Records of every search from the bench's whole output."""
    records = []
    ended = False
    for line in lines:
        if ended:
            raise TrimError(f"bench printed after its end: {line!r}")
        ended = parse_line(line, records, crystals)
    if not ended:
        raise TrimError("bench output stops before its end line")
    return records


def check_search(record, table_hz, entry):
    """Check the RTL's select steps, trials, counts and final setting against the reference search."""
    table = check_table(table_hz)
    target = record.target
    expected = []
    logged = iter(record.measurements)
    checks, failures, messages = 0, 0, []

    # Replay the reference on the RTL's own counts
    class LogEnded(Exception):
        pass

    def measure(select, code, window):
        expected.append((select, code, window))
        logged_entry = next(logged, None)
        if logged_entry is None:
            raise LogEnded
        return logged_entry[2]

    path = []
    try:
        reference = reference_search(measure, target, record.start_select, path)
    except LogEnded:
        reference = None

    # Check every select step, one value at a time and after the wait
    previous = record.start_select
    last_cycle = 0
    for step in range(max(len(path), len(record.selects))):
        checks += 2
        if step >= len(record.selects):
            failures += 2
            messages.append(f"select step {step + 1} to {path[step]} is missing")
            continue
        select, cycle = record.selects[step]
        if step >= len(path) or select != path[step]:
            failures += 1
            wanted = "none" if step >= len(path) else path[step]
            jump = " (a jump)" if abs(select - previous) != 1 else ""
            messages.append(f"select step {step + 1} to {select}{jump}, the reference's is to {wanted}")
        if cycle - last_cycle < WAIT_CYCLES:
            failures += 1
            messages.append(f"select step {step + 1} to {select} came {cycle - last_cycle} reference cycles "
                            f"after the last change, under the {WAIT_CYCLES}-cycle wait")
        previous, last_cycle = select, cycle

    # Check every trial and count
    for step in range(max(MEASUREMENTS, len(record.measurements))):
        checks += 2
        if step >= len(record.measurements):
            failures += 2
            messages.append(f"measurement {step + 1} is missing")
            continue
        select, code, count = record.measurements[step]
        if step >= len(expected):
            failures += 2
            messages.append(f"measurement {step + 1} at select {select} code {code} is one too many")
            continue
        wanted_select, wanted_code, window = expected[step]
        if (select, code) != (wanted_select, wanted_code):
            failures += 1
            messages.append(f"measurement {step + 1} at select {select} code {code}, "
                            f"the reference's is select {wanted_select} code {wanted_code}")
        ideal = ideal_count(crystal_hz(table, select, code, record.offset_ppm), window)
        if abs(count - ideal) > COUNT_TOLERANCE:
            failures += 1
            messages.append(f"count {count} at select {select} code {code} is {count - ideal:+.3f} "
                            f"off the ideal {ideal:.3f} of {window} cycles")

    # Check the final setting
    checks += 1
    if reference is None or record.final != reference.final:
        failures += 1
        wanted = "none" if reference is None else "select {} code {}".format(*reference.final)
        messages.append("final select {} code {}, the reference's is {}".format(*record.final, wanted))

    return Result(crystal=entry, start_select=record.start_select,
                  final_select=record.final[0], final_code=record.final[1],
                  residual_ppm=residual_ppm(table, *record.final, record.offset_ppm, entry.nominal_hz),
                  checks=checks, failures=failures, messages=messages,
                  decisions=[] if reference is None else decisions(reference, target),
                  cycles=record.cycles, crystal_cycles=record.crystal_cycles)


def run_searches(table_hz, crystals, binary=BENCH_BINARY, workdir=None, progress=None):
    """Run the trim search RTL in Verilator on a table of 4 x 128 frequencies in Hz, one search
    per crystal in turn from reset, and check each search step by step.

    Returns a Result per crystal, with the final select and code, the residual in ppm against
    the crystal's f_nom, and the checks made and failed. progress(result) is called as each
    search ends."""
    table = check_table(table_hz)
    crystals = list(crystals)
    if not crystals:
        raise TrimError("no crystals to search")
    binary = Path(binary)
    if not binary.is_file():
        raise TrimError(f"{binary} is missing; build it with make logic")

    with tempfile.TemporaryDirectory(dir=workdir) as scratch:
        table_path = Path(scratch) / "trim_table.txt"
        write_bench_table(table_path, table)
        command = [str(binary), str(table_path)]
        for entry in crystals:
            command += [str(entry.target), repr(float(entry.offset_ppm))]
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

        # Check each search as the bench prints it
        records, results, ended = [], [], False
        try:
            for line in process.stdout:
                if ended:
                    raise TrimError(f"bench printed after its end: {line.strip()!r}")
                ended = parse_line(line, records, crystals)
                if records and records[-1].final is not None and len(results) < len(records):
                    results.append(check_search(records[-1], table, crystals[len(results)]))
                    if progress:
                        progress(results[-1])
        except BaseException:
            process.kill()
            raise
        finally:
            process.stdout.close()
            error = process.stderr.read()
            process.stderr.close()
            status = process.wait()
        if status != 0:
            raise TrimError(f"bench exited with status {status}: {error.strip()}")
        if not ended:
            raise TrimError("bench output stops before its end line")
    return results
