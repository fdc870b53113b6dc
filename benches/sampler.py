import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

PERIOD = 8e-9
FIRST_EDGE = 3e-9
TEST_EDGE = FIRST_EDGE + PERIOD
STOP = TEST_EDGE + 2.5e-9
SOURCE_EDGE = 30e-12
PRESET_PS = 100.0
SWEEP_PS = [-20, -5, -2, -1, 0, 1, 2, 5, 20]
COPIES = 9
RESOLUTION_PS = 0.1

OUTBUF_FREQUENCIES = [3.6e9, 2.8e9]
OUTBUF_COMMON_MODES = [0.65, 0.75, 0.85]
OUTBUF_AMPLITUDE = 0.15
OUTBUF_SETTLE = 12e-9
OUTBUF_CYCLES = 40


class MeasureError(ValueError):
    pass


# measurement

def crossings(times, values, level, direction=+1, start=0.0):
    """Interpolated times where values cross level (+1 rising, -1 falling) after start."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    found = []
    for i in range(1, len(times)):
        if times[i] < start:
            continue
        before = (values[i - 1] - level) * direction
        after = (values[i] - level) * direction
        if before < 0 <= after:
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


def value_at(times, values, when):
    if not times or when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:g} outside the waveform")
    for i in range(1, len(times)):
        if times[i] >= when:
            span = times[i] - times[i - 1]
            share = (when - times[i - 1]) / span if span > 0 else 1.0
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def duty(times, values, level, start):
    """High time over period, averaged over the whole cycles after start."""
    rising = crossings(times, values, level, +1, start)
    falling = crossings(times, values, level, -1, start)
    if len(rising) < 3:
        raise MeasureError("fewer than two whole cycles to measure duty on")
    high = 0.0
    for first, last in zip(rising, rising[1:]):
        fall = [t for t in falling if first < t < last]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges in the cycle at {first:g}")
        high += fall[0] - first
    return high / (rising[-1] - rising[0])


def flip_bracket(offsets, decisions):
    """Neighbouring offsets where early turns from 0 to 1, for decisions monotonic in offset."""
    if len(offsets) != len(decisions) or len(offsets) < 2:
        raise MeasureError("need at least two offsets with one decision each")
    pairs = sorted(zip(offsets, decisions))
    flags = [d for _, d in pairs]
    if any(d not in (0, 1) for d in flags):
        raise MeasureError("decisions must be 0 or 1")
    if flags != sorted(flags):
        raise MeasureError(f"decisions not monotonic in offset: {pairs}")
    if flags[0] != 0 or flags[-1] != 1:
        raise MeasureError(f"early does not flip inside the offsets: {pairs}")
    index = flags.index(1)
    return pairs[index - 1][0], pairs[index][0]


def decision(times, values, vdd, when):
    level = value_at(times, values, when)
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    raise MeasureError(f"early at {level:.3f} V, neither 0 nor 1, at {when:g}")


def average_power(times, currents, vdd, start, stop):
    """Supply power from the current out of the source over [start, stop]."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    charge = 0.0
    for i in range(1, len(times)):
        low = max(times[i - 1], start)
        high = min(times[i], stop)
        if high > low:
            charge += 0.5 * (currents[i - 1] + currents[i]) * (high - low)
    if times[0] > start or times[-1] < stop:
        raise MeasureError("averaging window outside the waveform")
    return vdd * charge / (stop - start)


def columns(path, count):
    rows = spice.read_table(path, count)
    return [list(column) for column in zip(*rows)]


# sampler decks

def clock_source(name, node, edges, vdd):
    points = ["0 0"]
    for rise in edges:
        points.append(f"{rise:.6e} 0")
        points.append(f"{rise + SOURCE_EDGE:.6e} {vdd}")
        fall = rise + PERIOD / 2
        points.append(f"{fall:.6e} {vdd}")
        points.append(f"{fall + SOURCE_EDGE:.6e} 0")
    return f"v{name} {node} 0 pwl({' '.join(points)})"


def sampler_deck(c, cases, data):
    vdd = c["vdd"]
    lines = [
        "* sampler timing",
        spice.includes(c),
        f".temp {c['temp']}",
        f"vsupply vdd 0 {vdd}",
        f"vdut vdd_dut 0 {vdd}",
    ]
    saved = []
    for k, (offset_ps, preset) in enumerate(cases):
        preset_ps = PRESET_PS if preset else -PRESET_PS
        clk_edges = [FIRST_EDGE + preset_ps * 1e-12, TEST_EDGE + offset_ps * 1e-12]
        supply = "vdd_dut" if k == 0 else "vdd"
        lines += [
            f"* copy {k}",
            clock_source(f"d{k}", f"ds{k}", [FIRST_EDGE, TEST_EDGE], vdd),
            clock_source(f"c{k}", f"cs{k}", clk_edges, vdd),
            f"xdi{k}a dm{k} ds{k} vdd 0 sg13g2_inv_1",
            f"xdi{k}b d{k} dm{k} vdd 0 sg13g2_inv_2",
            f"xci{k}a cm{k} cs{k} vdd 0 sg13g2_inv_1",
            f"xci{k}b clk{k} cm{k} vdd 0 sg13g2_inv_2",
            f"xs{k} {supply} 0 clk{k} d{k} early{k} bb_sampler",
            f"* logic flip-flop input",
            f"xl{k} ld{k} early{k} vdd 0 sg13g2_inv_1",
        ]
        saved += [f"v(d{k})", f"v(clk{k})", f"v(early{k})"]
    lines += [
        ".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
        f".tran 0.5p {STOP:.6e} 0 2p",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {data} i(vdut) {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sampler(c, cases, name):
    folder = c["dir"] / name
    data = folder / "wave.txt"
    spice.run(sampler_deck(c, cases, data.name), name, folder)
    table = columns(data, 2 + 3 * len(cases))
    times = table[0]
    vdd = c["vdd"]
    results = []
    for k, (offset_ps, preset) in enumerate(cases):
        d, clk, early = table[2 + 3 * k: 5 + 3 * k]
        if decision(times, early, vdd, TEST_EDGE - 1e-9) != preset:
            raise MeasureError(f"copy {k} did not take its preset decision")
        d_edge = crossings(times, d, vdd / 2, +1, TEST_EDGE - 1e-9)[0]
        clk_edge = crossings(times, clk, vdd / 2, +1, TEST_EDGE - 1e-9)[0]
        result = decision(times, early, vdd, STOP)
        resolve = None
        if result != preset:
            turn = crossings(times, early, vdd / 2, +1 if result else -1, clk_edge)
            resolve = turn[0] - clk_edge
        results.append({"nominal_ps": offset_ps, "offset_ps": (clk_edge - d_edge) * 1e12,
                        "early": result, "resolve": resolve})
    power = average_power(times, [-i for i in table[1]], vdd, FIRST_EDGE, FIRST_EDGE + PERIOD)
    return results, power


def search_threshold(c):
    cases = [(offset, 0 if offset > 0 else 1) for offset in SWEEP_PS]
    results, power = run_sampler(c, cases, "sweep")
    low, high = flip_bracket([r["offset_ps"] for r in results], [r["early"] for r in results])
    skew = sum(r["offset_ps"] - r["nominal_ps"] for r in results) / len(results)
    step = 0
    while high - low > RESOLUTION_PS:
        step += 1
        grid = [low + (high - low) * (i + 1) / (COPIES + 1) for i in range(COPIES)]
        middle = 0.5 * (low + high)
        cases = [(g - skew, 0 if g > middle else 1) for g in grid]
        found, _ = run_sampler(c, cases, f"bisect{step}")
        measured = [r["offset_ps"] for r in found]
        low, high = flip_bracket([low] + measured + [high], [0] + [r["early"] for r in found] + [1])
    return 0.5 * (low + high), skew, power


def resolution(c, threshold, skew):
    cases = [(threshold + RESOLUTION_PS - skew, 0), (threshold - RESOLUTION_PS - skew, 1)]
    results, _ = run_sampler(c, cases, "resolve")
    times = [r["resolve"] for r in results]
    if any(t is None for t in times):
        raise MeasureError("a 0.1 ps input was decided the wrong way")
    return max(times)


# output buffer deck

def outbuf_deck(c, data):
    vdd = c["vdd"]
    lines = [
        "* out_buf duty",
        spice.includes(c),
        f".temp {c['temp']}",
        f"vsupply vdd 0 {vdd}",
        f"vdut vdd_dut 0 {vdd}",
    ]
    saved = []
    k = 0
    for frequency in OUTBUF_FREQUENCIES:
        for common in OUTBUF_COMMON_MODES:
            supply = "vdd_dut" if k == 0 else "vdd"
            lines += [
                f"* copy {k}",
                f"vp{k} sp{k} 0 sin({common} {OUTBUF_AMPLITUDE} {frequency:.6e} 0 0 0)",
                f"vn{k} sn{k} 0 sin({common} {OUTBUF_AMPLITUDE} {frequency:.6e} 0 0 180)",
                f"rp{k} sp{k} inp{k} 100",
                f"rn{k} sn{k} inn{k} 100",
                f"xo{k} {supply} 0 inp{k} inn{k} out{k} out_buf",
                "* specified load",
                f"cl{k} out{k} 0 100f",
            ]
            saved.append(f"v(out{k})")
            k += 1
    stop = OUTBUF_SETTLE + OUTBUF_CYCLES / min(OUTBUF_FREQUENCIES)
    step = 1 / max(OUTBUF_FREQUENCIES) / 50
    lines += [
        ".options method=trap",
        f".tran {step / 10:.4e} {stop:.6e} 0 {step:.4e}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {data} i(vdut) {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def run_outbuf(c):
    folder = c["dir"] / "outbuf"
    data = folder / "wave.txt"
    deck, stop = outbuf_deck(c, data.name)
    spice.run(deck, "outbuf", folder)
    count = len(OUTBUF_FREQUENCIES) * len(OUTBUF_COMMON_MODES)
    table = columns(data, 2 + count)
    times = table[0]
    duties = [duty(times, table[2 + k], c["vdd"] / 2, OUTBUF_SETTLE) for k in range(count)]
    power = average_power(times, [-i for i in table[1]], c["vdd"], OUTBUF_SETTLE, stop)
    return duties, power


def main():
    c = spice.corner()
    threshold, skew, sampler_power = search_threshold(c)
    resolve = resolution(c, threshold, skew)
    duties, outbuf_power = run_outbuf(c)
    spice.figure("offset_ps", threshold)
    spice.figure("resolve_ns", resolve * 1e9)
    spice.figure("duty_min_pct", 100 * min(duties))
    spice.figure("duty_max_pct", 100 * max(duties))
    spice.figure("outbuf_mw", outbuf_power * 1e3)
    spice.figure("sampler_uw", sampler_power * 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
