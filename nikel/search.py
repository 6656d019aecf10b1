"""Band search of the control logic."""

import numbers

COUNT_CYCLES = 32
ACCEPT = 3
REF_HZ = 400e6
BANDS = 8
TARGET = COUNT_CYCLES


def expected_count(ring_hz, divide):
    return COUNT_CYCLES * ring_hz / (divide * REF_HZ)


def _checked(band, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not 0 <= value < 1e6:
        raise ValueError(f"band {band}: count {value!r} is not a count")
    return value


def pick_band(count):
    """Return (band, counts_seen, cal_fail) as nikel_ctrl picks them.

    count(band) gives the fb edges over one window, a real number from expected_count or an
    integer from a simulation. counts_seen lists (band, count) in the order of the windows.
    Every band is counted at most once: the next faster band's count from the binary search
    serves as the neighbour count, as it does in the logic.
    """
    seen = []
    counts = {}

    def take(band):
        value = _checked(band, count(band))
        seen.append((band, value))
        counts[band] = value
        return value

    # binary search, MSB first
    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        if take(trial) <= TARGET:
            band = trial

    # slowest band is never a trial, so count it when every trial ran fast
    if band not in counts:
        take(band)

    # neighbour across the target, slower band wins a tie
    if counts[band] < TARGET and band < BANDS - 1:
        faster = band + 1
        if abs(counts[faster] - TARGET) < abs(counts[band] - TARGET):
            band = faster

    error = counts[band] - TARGET
    cal_fail = (band == BANDS - 1 and -error > ACCEPT) or (band == 0 and error > ACCEPT)
    return band, seen, cal_fail


def search_margin(count, band):
    value = _checked(band, count(band))
    return ACCEPT - abs(value - TARGET)


# Band search traces of the logic bench

class TraceError(ValueError):
    pass


def _fields(line, number, names):
    words = line.split()
    values = {}
    for word in words[1:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise TraceError(f"line {number}: {line.strip()!r} is not key=value")
        values[key] = value
    try:
        return [float(values[name]) if name == "expect" else int(values[name]) for name in names]
    except (KeyError, ValueError) as error:
        raise TraceError(f"line {number}: {line.strip()!r}: {error}") from None


def read_trace(text):
    """Return the searches in a logic bench log: ratio, counts [(band, count, expect)], band, cal_fail.

    Check counts after a ratio change are not part of a search. A search cut by a reset is dropped.
    """
    searches = []
    open_counts = []
    for number, line in enumerate(text.splitlines(), 1):
        word = line.split(" ", 1)[0]
        if word == "reset":
            open_counts = []
        elif word == "count":
            ratio, band, kind, count, expect = _fields(line, number, ("ratio", "band", "kind", "count", "expect"))
            if kind not in (0, 1, 2):
                raise TraceError(f"line {number}: unknown count kind {kind}")
            if kind == 2:
                continue
            if open_counts and open_counts[0][0] != ratio:
                raise TraceError(f"line {number}: count of ratio {ratio} inside a search of ratio {open_counts[0][0]}")
            open_counts.append((ratio, band, count, expect))
        elif word == "pick":
            ratio, band, cal_fail = _fields(line, number, ("ratio", "band", "cal_fail"))
            if not open_counts or open_counts[0][0] != ratio:
                raise TraceError(f"line {number}: pick of ratio {ratio} without its counts")
            searches.append({"ratio": ratio, "counts": [entry[1:] for entry in open_counts],
                             "band": band, "cal_fail": bool(cal_fail)})
            open_counts = []
    return searches


def check_trace(searches, tolerance=1.5):
    """Compare every search of a trace with pick_band and the model's expected counts; return the misses."""
    problems = []
    for search in searches:
        label = f"ratio {search['ratio']}"
        counts = {}
        for band, count, expect in search["counts"]:
            if band in counts:
                problems.append(f"{label}: band {band} counted twice")
            counts[band] = count
            if abs(count - expect) > tolerance:
                problems.append(f"{label}: band {band} counted {count}, the model gives {expect:.2f}")
        try:
            band, seen, cal_fail = pick_band(lambda trial: counts[trial])
        except KeyError as error:
            problems.append(f"{label}: the logic did not count band {error.args[0]}")
            continue
        order = [entry[0] for entry in search["counts"]]
        if order != [entry[0] for entry in seen]:
            problems.append(f"{label}: bands counted in the order {order}, the rule gives {[entry[0] for entry in seen]}")
        if (band, cal_fail) != (search["band"], search["cal_fail"]):
            problems.append(f"{label}: the logic picked band {search['band']} cal_fail {int(search['cal_fail'])}, "
                            f"the rule gives band {band} cal_fail {int(cal_fail)}")
    return problems
