"""Waveform measurements of the pulse-shrinking TDC: lap widths, counts, the shrink model and the trim search."""

import math
import re
import sys
from pathlib import Path

import numpy as np

TARGET_ALPHA_PS = 22.5
ACCEPTED_ALPHA_PS = (17.6, 24.2)
ACCEPTED_N_2NS = (83, 97)
# Laps 3 to 8: the drawn ring's shrink moves by up to 0.9 ps from lap to lap in a pattern of
# about six laps, so the fit spans one such period rather than the low laps 3 to 5.
FIT_LAPS = (3, 8)
TREF_PS = 2000.0
STEP_WINDOW = (75, 125)


class MeasureError(ValueError):
    pass


TRIMMED_CODE_DECK = Path(__file__).resolve().parent.parent / "benches" / "trimmed_code.spice"


def trimmed_code(vdd, deck=TRIMMED_CODE_DECK):
    """The code that trims the drawn ring at this supply, from the one line that the decks
    include (benches/trimmed_code.spice), so that decks and Python benches share it."""
    found = re.search(r"^\.param trimmed_code=\{vdd < ([0-9.]+) \? (\d+) : \(vdd > ([0-9.]+) \? (\d+) : (\d+)\)\}\s*$",
                      Path(deck).read_text(), re.MULTILINE)
    if not found:
        raise MeasureError(f"{deck}: no line .param trimmed_code={{vdd < V ? CODE : (vdd > V ? CODE : CODE)}}")
    low_vdd, low_code, high_vdd, high_code, code = found.groups()
    return int(low_code) if vdd < float(low_vdd) else int(high_code) if vdd > float(high_vdd) else int(code)


# Waveform files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if header[:1] != ["time"] or missing:
        raise MeasureError(f"{path}: header {header} lacks time or {missing}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite sample")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time goes backwards")
    # Steps below the printed precision (ten digits) repeat a time; the later sample stands.
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def read_print(path):
    """Values of ngspice 'print' lines (name = number) as {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: '{line.strip()}' holds no number") from None
    return found


def read_rows(path, tag, columns):
    """Rows of numbers from log lines that start with tag, as a list of tuples of the given length."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        try:
            row = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise MeasureError(f"{path}: '{line.strip()}' holds no numbers") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: '{line.strip()}' does not hold {columns} finite numbers")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no '{tag}' lines")
    return rows


# Edges

def crossings(time, value, level, rising):
    """Times at which value crosses level upward (rising) or downward, interpolated linearly."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be arrays of equal length, at least two")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("NaN in the waveform")
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    step = value[index + 1] - value[index]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / step


def lap_widths(time, loop, level, after=0.0):
    """Leading-edge times and widths of the pulses at the loop node after a time, lap 1 first.

    A pulse still high at the end of the waveform has no width and is left out."""
    rises = crossings(time, loop, level, True)
    falls = crossings(time, loop, level, False)
    rises = rises[rises > after]
    leading, widths = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        leading.append(rise)
        widths.append(later[0] - rise)
    if not leading:
        raise MeasureError("no whole pulse at the loop node")
    return np.array(leading), np.array(widths)


def loop_delay(leading, laps=FIT_LAPS):
    """Mean leading-edge round trip between the given laps, counted from 1."""
    first, last = laps
    if len(leading) < last:
        raise MeasureError(f"loop delay needs {last} laps, only {len(leading)} arrived")
    return (leading[last - 1] - leading[first - 1]) / (last - first)


def edge_count(time, signal, level, after=0.0):
    """Number of rising edges after a time."""
    rises = crossings(time, signal, level, True)
    return int(np.count_nonzero(rises > after))


def idle_time(time, busy, level, after):
    """Time at which busy fell for good after a time. Busy must have risen after that time and be low at the end."""
    rises = crossings(time, busy, level, True)
    falls = crossings(time, busy, level, False)
    if not np.any(rises > after):
        raise MeasureError("busy never rose after the pulse")
    if busy[-1] > level:
        raise MeasureError("busy still high at the end of the run")
    return falls[-1]


def window(time, value, start, stop):
    """The samples of value from start to stop."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    return value[inside]


def count_from_bits(levels, high):
    """Count from the counter outputs, q7 first. Every level must sit within 25% of its rail."""
    levels = np.asarray(levels, float)
    if levels.size != 8 or not np.all(np.isfinite(levels)):
        raise MeasureError(f"eight finite counter levels needed, got {levels}")
    ones = levels > 0.75 * high
    zeros = levels < 0.25 * high
    if not np.all(ones | zeros):
        raise MeasureError(f"counter output between the rails: {levels}")
    return int(sum(1 << (7 - bit) for bit in range(8) if ones[bit]))


# Shrink model

def lap_slope(widths, laps=FIT_LAPS):
    """Width lost per lap, least squares over the given laps (counted from 1), and the fitted width at lap 0."""
    first, last = laps
    if len(widths) < last:
        raise MeasureError(f"the fit needs {last} laps, only {len(widths)} measured")
    lap = np.arange(first, last + 1)
    slope, intercept = np.polyfit(lap, np.asarray(widths[first - 1:last], float), 1)
    return -slope, intercept


def offset(alpha, width, count):
    """T_off that puts the count of a short pulse run to extinction in the middle of its step.

    The entry offset of the gate and the faster shrink of the last laps are both inside it. A
    pulse that dies before its first lap (count 0) only shows that T_off is above width - alpha."""
    if count < 0:
        raise MeasureError(f"a count of {count} gives no offset")
    return width - (count + 0.5) * alpha


def line_error(n_2ns, n_1ns, n_0p2ns):
    """Distance of the 0.2 ns count from the line through the 2 ns and 1 ns counts."""
    return abs(n_0p2ns - (n_1ns - 0.8 * (n_2ns - n_1ns)))


def lsb_ps(n_2ns, n_1ns):
    if n_2ns <= n_1ns:
        raise MeasureError(f"the 2 ns count {n_2ns} is not above the 1 ns count {n_1ns}")
    return 1000.0 / (n_2ns - n_1ns)


# Trim

def search_code(alpha_of, target=TARGET_ALPHA_PS, codes=32, start=16, slope=-0.1, limit=8):
    """The code whose alpha is nearest the target, for alpha falling as the code rises.

    Each next code comes from ln(alpha) on a line: between the two known codes that bracket
    the target once there are such, else through the last two codes (or the given slope per
    code from the first). It stays strictly inside the bracket, so the search ends once two
    adjacent codes bracket the target or an end of the range is reached, in about three runs.
    A code whose alpha is zero or negative (the ring widens the pulse there) lies below the
    target but off the log line: the line then uses only the codes with a positive alpha, and
    with none yet the next code is halfway down toward code 0, or halfway into the bracket."""
    known = {}

    def alpha(code):
        if code not in known:
            if len(known) == limit:
                raise MeasureError(f"the trim search took {limit} runs without bracketing {target} ps")
            known[code] = alpha_of(code)
            if not math.isfinite(known[code]):
                raise MeasureError(f"alpha at code {code} is {known[code]}")
        return known[code]

    code = start
    while True:
        alpha(code)
        above = [known_code for known_code, value in known.items() if value >= target]
        below = [known_code for known_code, value in known.items() if value < target]
        low, high = (max(above) if above else None), (min(below) if below else None)
        if high == 0 or low == codes - 1 or (low is not None and high is not None and high - low == 1):
            break
        floor = low + 1 if low is not None else 0
        ceiling = high - 1 if high is not None else codes - 1
        shrinking = [known_code for known_code, value in known.items() if value > 0]
        if low is not None and high is not None:
            first, second = low, high
        elif len(shrinking) > 1:
            first, second = sorted(shrinking, key=lambda known_code: abs(known_code - code))[:2]
        elif shrinking:
            first = second = shrinking[0]
        else:
            first = second = None
        if first is None or known[second] <= 0:
            # No log line to follow: halve the way toward code 0, or into the bracket.
            guess = (floor + ceiling) // 2 if low is not None else high // 2
        else:
            if first == second:
                step = slope
            else:
                step = (math.log(known[second]) - math.log(known[first])) / (second - first)
            guess = code if step >= 0 else round(first + (math.log(target) - math.log(known[first])) / step)
        code = min(max(guess, floor), ceiling)
        if code in known:
            raise MeasureError(f"alpha does not fall with the code: {sorted(known.items())}")
    candidates = [value for value in (low, high) if value is not None]
    return min(candidates, key=lambda candidate: (abs(known[candidate] - target), candidate)), known


def rejection(model_n_2ns, alpha, short_count):
    """Why a trim point is not accepted, or an empty string. short_count is the count of the 0.2 ns pulse."""
    reasons = []
    if short_count < 1:
        reasons.append("the 0.2 ns pulse died before its first lap, so T_off is unknown")
    if not ACCEPTED_N_2NS[0] <= model_n_2ns <= ACCEPTED_N_2NS[1]:
        reasons.append(f"model N(2 ns) {model_n_2ns} is outside {ACCEPTED_N_2NS[0]} to {ACCEPTED_N_2NS[1]}")
    if not ACCEPTED_ALPHA_PS[0] <= alpha <= ACCEPTED_ALPHA_PS[1]:
        reasons.append(f"alpha {alpha:.2f} ps is outside {ACCEPTED_ALPHA_PS[0]} to {ACCEPTED_ALPHA_PS[1]} ps")
    return " and ".join(reasons)


# Report

# Trim steps

def code_table(rows, codes=32):
    """{code: rest of row} from rows that start with the code.

    Each code may appear once. Codes 0 and codes - 1 must be there, and the codes between them
    must form one unbroken run."""
    table = {}
    for row in rows:
        code = int(round(row[0]))
        if code != row[0] or not 0 <= code < codes or code in table:
            raise MeasureError(f"code {row[0]:g} is not a new code from 0 to {codes - 1}")
        table[code] = row[1:]
    if 0 not in table or codes - 1 not in table:
        raise MeasureError(f"codes 0 and {codes - 1} were not both run")
    walked = sorted(set(table) - {0, codes - 1})
    if not walked or walked[-1] - walked[0] != len(walked) - 1:
        raise MeasureError(f"the codes between the ends are not one unbroken run: {walked}")
    return table


def code_order(alpha_ps, codes, *others):
    """Code numbers and the given per-code arrays, sorted by code. All codes when codes is None."""
    alpha = np.asarray(alpha_ps, float)
    codes = np.arange(alpha.size) if codes is None else np.asarray(codes)
    others = [np.asarray(other, float) for other in others]
    if any(array.shape != alpha.shape for array in [codes, *others]) or np.unique(codes).size != codes.size:
        raise MeasureError(f"codes {list(codes)} do not name each alpha once")
    order = np.argsort(codes)
    return [codes[order], alpha[order], *(other[order] for other in others)]


def trim_steps(alpha_ps, codes=None, tref_ps=TREF_PS, window=STEP_WINDOW, target=TARGET_ALPHA_PS):
    """Steps of N = tref/alpha between adjacent codes that were both run, in percent of the smaller N.

    codes gives the code of each alpha (0 up when None). Returns the largest step over the
    steps with either N inside the window (infinite where such a step reaches a code that does
    not shrink), and the step between the two codes whose alpha brackets the target (None if
    none does). Every code with N inside the window needs both neighbours run, except past the
    lowest and highest code given."""
    codes, alpha = code_order(alpha_ps, codes)
    if not np.all(np.isfinite(alpha)):
        raise MeasureError("alpha is not a number at every code")
    # A code whose ring stretches (alpha at or below zero) never empties it, so its N is
    # infinite and outside the window.
    with np.errstate(divide="ignore"):
        count = np.where(alpha > 0, tref_ps / np.where(alpha > 0, alpha, 1.0), np.inf)
    inside = (count >= window[0]) & (count <= window[1])
    run = set(codes.tolist())
    for code in codes[inside].tolist():
        for neighbour in (code - 1, code + 1):
            if codes[0] <= neighbour <= codes[-1] and neighbour not in run:
                raise MeasureError(f"N at code {code} is inside {window[0]} to {window[1]} but code {neighbour} was not run")
    adjacent = np.diff(codes) == 1
    with np.errstate(invalid="ignore"):
        steps = np.abs(np.diff(count)) / np.minimum(count[:-1], count[1:]) * 100
    judged = (inside[:-1] | inside[1:]) & adjacent
    if not judged.any():
        raise MeasureError(f"no code gives N from {window[0]} to {window[1]}")
    near = None
    for index in np.nonzero(adjacent)[0]:
        if min(alpha[index], alpha[index + 1]) <= target <= max(alpha[index], alpha[index + 1]):
            near = float(steps[index])
            break
    return float(steps[judged].max()), near


def alpha_slope(alpha_ps, vbias, codes=None, target=TARGET_ALPHA_PS):
    """At the code nearest the target: d(alpha)/d(vbias) in ps/V and d(ln alpha)/d(vbias) in 1/V,
    from the codes either side (one side at either end of the range), and that code.

    codes gives the code of each alpha (0 up when None), and both neighbours must have been run."""
    codes, alpha, bias = code_order(alpha_ps, codes, vbias)
    index = int(np.argmin(np.abs(alpha - target)))
    code = int(codes[index])
    low, high = max(index - 1, 0), min(index + 1, len(codes) - 1)
    if codes[low] < code - 1 or codes[high] > code + 1:
        raise MeasureError(f"a neighbour of code {code} was not run")
    if bias[high] == bias[low]:
        raise MeasureError(f"vbias does not move between codes {codes[low]} and {codes[high]}")
    slope = (alpha[high] - alpha[low]) / (bias[high] - bias[low])
    return float(slope), float(slope / alpha[index]), code


def run_bench(name, main):
    """Runs a bench's main and turns a measurement error into a message and exit status 1."""
    try:
        main()
    except MeasureError as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)


def figure_lines(figures):
    """'name = number' lines. Integers print as such, other numbers with five significant digits."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise MeasureError(f"figure {name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
        lines.append(f"{name} = {int(value)}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.5g}")
    return lines
