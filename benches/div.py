"""Divider chain: counts over every modulus at 4.2 GHz, the p window, div_clk high time and supply currents."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from waveform import MeasureError, average, crossings  # noqa: E402

FREQUENCY = 4.2e9
AMPLITUDE = 0.075
COMMON_MODE = 0.75
SOURCE_OHMS = 100
LOAD_FARADS = 20e-15
RAMP = 0.2e-9
RESET_RELEASE = 5e-9
MODULI = range(16, 32)
STEP = 8e-12
CELLS = 4
WORKERS = 2

# counter preset and judged cycles of each deck, balanced in simulated time
PARTS = ((15, 9), (8, 7))


# measurement

def count_cycles(times_in, times_out):
    """Input edges in each interval [out_k, out_k+1) of consecutive output edges."""
    if len(times_out) < 2:
        raise MeasureError("fewer than two output edges")
    for name, edges in (("input", times_in), ("output", times_out)):
        if any(b <= a for a, b in zip(edges, edges[1:])):
            raise MeasureError(f"{name} edges not strictly increasing")
    if not times_in or times_out[0] < times_in[0] or times_out[-1] > times_in[-1]:
        raise MeasureError("output edges outside the span of the input edges")
    counts = []
    index = 0
    for start, stop in zip(times_out, times_out[1:]):
        while times_in[index] < start:
            index += 1
        first = index
        while index < len(times_in) and times_in[index] < stop:
            index += 1
        counts.append(index - first)
    return counts


def modulus_errors(counts, expected):
    """Cycles whose count differs from the expected modulus."""
    if len(counts) != len(expected):
        raise MeasureError(f"{len(counts)} counts against {len(expected)} expected moduli")
    return sum(1 for got, want in zip(counts, expected) if got != want)


def high_times(rising, falling):
    """High time of every whole pulse: each rising edge to the one falling edge after it."""
    if not rising or not falling:
        raise MeasureError("no edges")
    highs = []
    for k, start in enumerate(rising):
        stop = rising[k + 1] if k + 1 < len(rising) else None
        falls = [t for t in falling if t > start and (stop is None or t < stop)]
        if stop is None and not falls:
            break
        if len(falls) != 1:
            raise MeasureError(f"{len(falls)} falling edges after the rising edge at {start:g}")
        highs.append(falls[0] - start)
    if not highs:
        raise MeasureError("no whole pulse")
    return highs


def logic_level(times, values, when, vdd):
    """0 or 1 at a time, from a CMOS waveform. A level between 20% and 80% raises."""
    if not times or when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:g} outside the waveform")
    for i in range(1, len(times)):
        if times[i] >= when:
            span = times[i] - times[i - 1]
            share = (when - times[i - 1]) / span if span > 0 else 1.0
            level = values[i - 1] + share * (values[i] - values[i - 1])
            break
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    raise MeasureError(f"level {level:.3f} V at {when:g} is neither 0 nor 1")


def bus_value(times, bits, when, vdd):
    """Unsigned value of a bus given LSB first."""
    return sum(logic_level(times, bit, when, vdd) << k for k, bit in enumerate(bits))


def pulses(times, values, level=0.0):
    """(start, stop) of every whole interval where values are above level."""
    starts = crossings(times, values, level, +1)
    stops = crossings(times, values, level, -1)
    found = []
    for start in starts:
        later = [t for t in stops if t > start]
        if later:
            found.append((start, later[0]))
    return found


def p_window(rising, busy, launches, arrivals=None):
    """Free gap for the p pin edges, as (early, late, conflicts) over every cycle.

    busy holds the intervals in which a cell reads its p bit, and arrivals the time at
    which each pin edge in launches takes effect inside the cell (the pin edge itself by
    default). early is the earliest safe pin edge after the div_clk rising edge before
    it, late the latest safe pin edge after the next rising edge, which begins the cycle
    that the new p counts. The narrowest gap over all edges is kept. conflicts counts
    the edges that take effect inside a busy interval. early and late are None when no
    edge has a busy interval on both sides.
    """
    if arrivals is None:
        arrivals = launches
    if len(rising) < 2 or not busy or not launches or len(arrivals) != len(launches):
        raise MeasureError("need rising edges, busy intervals and one arrival per launch")
    early = None
    late = None
    conflicts = 0
    for launch, arrival in zip(launches, arrivals):
        before = [r for r in rising if r <= launch]
        after = [r for r in rising if r > launch]
        if not before or not after:
            continue
        if any(a <= arrival <= b for a, b in busy):
            conflicts += 1
            continue
        ends = [b for a, b in busy if b < arrival]
        starts = [a for a, b in busy if a > arrival]
        if not ends or not starts:
            continue
        delay = arrival - launch
        gap_start = max(ends) - delay - before[-1]
        gap_stop = min(starts) - delay - after[0]
        early = gap_start if early is None else max(early, gap_start)
        late = gap_stop if late is None else min(late, gap_stop)
    return early, late, conflicts


def arrivals_of(launches, inside):
    """First edge of the cell's own p node at or after each pin edge."""
    found = []
    for launch in launches:
        later = [t for t in inside if t >= launch]
        if not later:
            raise MeasureError(f"p edge at {launch:g} never reaches the cell")
        found.append(later[0])
    return found


def columns(path, count):
    rows = spice.read_table(path, 2 * count)
    return [row[0] for row in rows], [[row[2 * k + 1] for row in rows] for k in range(count)]


# deck

def stop_time(start, judged):
    """Reset, up to one cycle to the first counted edge, one unjudged cycle, the judged ones."""
    cycles = sum(16 + (start + k) % 16 for k in range(1, judged + 1))
    return RESET_RELEASE + 1e-9 + (2 * max(MODULI) + cycles) / FREQUENCY


def counter(start):
    """Ripple counter that leaves reset at start. A bit that starts at 1 takes its value from Q_N."""
    lines = []
    for k in range(CELLS):
        clock = "div_clk" if k == 0 else f"qn{k - 1}"
        if (start >> k) & 1:
            lines.append(f"xcount{k} qn{k} q{k} {clock} q{k} reset_b vdd 0 sg13g2_dfrbp_1")
        else:
            lines.append(f"xcount{k} q{k} qn{k} {clock} qn{k} reset_b vdd 0 sg13g2_dfrbp_1")
    return lines


def deck(c, folder, start, judged, release):
    vdd = c["vdd"]
    stop = stop_time(start, judged)
    vectors = ["v(div_clk)"] + [f"v(p{k})" for k in range(CELLS)]
    vectors += [f"v(m{k + 1}p,m{k + 1}n)" for k in range(CELLS)]
    vectors += ["i(vchain)", "i(vout)"]
    vectors += [f"v(x{k + 1}.pb)" for k in range(CELLS)]
    lines = [
        "* divider chain bench",
        spice.includes(c),
        "",
        "* supplies ramp from zero, so the run needs no operating point; the reset outlasts the start-up",
        f"vchain vdd_chain 0 pwl(0 0 {RAMP:g} {vdd})",
        f"vout vdd_out 0 pwl(0 0 {RAMP:g} {vdd})",
        f"vlogic vdd 0 pwl(0 0 {RAMP:g} {vdd})",
        "",
        "* vco_buf stand-in: 300 mVppd through its output resistance",
        f"vsp sp 0 sin({COMMON_MODE} {AMPLITUDE} {FREQUENCY:g})",
        f"vsn sn 0 sin({COMMON_MODE} {-AMPLITUDE} {FREQUENCY:g})",
        f"rsp sp cip {SOURCE_OHMS}",
        f"rsn sn cin {SOURCE_OHMS}",
        "",
        "* chain as in the divider level, with the output stage on its own supply",
        "x1 vdd_chain 0 cip cin m2p m2n p0 c1p c1n m1p m1n div23",
        "x2 vdd_chain 0 c1p c1n m3p m3n p1 c2p c2n m2p m2n div23",
        "x3 vdd_chain 0 c2p c2n m4p m4n p2 c3p c3n m3p m3n div23",
        "x4 vdd_chain 0 c3p c3n vdd_chain 0 p3 c4p c4n m4p m4n div23",
        "xout vdd_out 0 c4p c4n m4p m4n div_clk div_out",
        "",
        "* div_clk loads",
        "xload load div_clk vdd 0 sg13g2_inv_2",
        f"cload div_clk 0 {LOAD_FARADS:g}",
        "",
        "* p sequence: a ripple counter on the rising edge, launched on the falling edge",
        f"vreset reset_in 0 pwl(0 0 {release:g} 0 {release + 50e-12:g} {vdd})",
        "xreset reset_b reset_in vdd 0 sg13g2_buf_2",
        "xfall clk_fall div_clk vdd 0 sg13g2_inv_1",
    ]
    lines += counter(start)
    for k in range(CELLS):
        lines.append(f"xlaunch{k} pq{k} pqn{k} clk_fall q{k} reset_b vdd 0 sg13g2_dfrbp_1")
        lines.append(f"xdrive{k} p{k} pq{k} vdd 0 sg13g2_buf_2")
    lines += [
        "",
        ".control",
        f"tran {STEP:g} {stop:g} 0 {STEP:g} uic",
        f"wrdata {folder / 'div.txt'} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def input_edges(stop):
    """Rising crossings of the differential source, which starts at its own zero."""
    count = int(stop * FREQUENCY) + 1
    return [n / FREQUENCY for n in range(count)]


def run_part(c, index):
    """One deck of consecutive moduli from a preset counter."""
    folder = c["dir"] / f"part{index}"
    start, judged = PARTS[index]
    spice.run(deck(c, folder, start, judged, RESET_RELEASE), "div_chain", folder)
    return judged, columns(folder / "div.txt", 15)


def measure_pass(vdd, release, judged_cycles, times, waves):
    clock = waves[0]
    bits = waves[1:5]
    rising = [t for t in crossings(times, clock, vdd / 2, +1) if t > release]
    falling = [t for t in crossings(times, clock, vdd / 2, -1) if t > release]
    if len(rising) < judged_cycles + 2:
        raise MeasureError(f"only {len(rising)} div_clk cycles after reset")

    # p launched on falling edge k counts in the cycle from rising edge k+1
    counts = count_cycles(input_edges(times[-1]), rising)
    expected = [16 + bus_value(times, bits, start, vdd) for start in rising[:-1]]
    judged = list(zip(counts, expected))[1:judged_cycles + 1]

    # cell k+1 reads p bit k only while its modulus input is high
    windows = []
    for k in range(CELLS):
        busy = pulses(times, waves[5 + k])
        edges = sorted(crossings(times, bits[k], vdd / 2, +1) + crossings(times, bits[k], vdd / 2, -1))
        node = waves[11 + k]
        inside = sorted(crossings(times, node, vdd / 2, +1) + crossings(times, node, vdd / 2, -1))
        launches = [t for t in edges if rising[0] < t < rising[-1]]
        if launches:
            windows.append(p_window(rising, busy, launches, arrivals_of(launches, inside)))
    gaps = [w for w in windows if w[0] is not None]
    if not gaps:
        raise MeasureError("no p edge between two reads")
    window = (max(w[0] for w in gaps), min(w[1] for w in gaps), sum(w[2] for w in windows))

    highs = high_times(rising, falling)
    span = (rising[1], rising[-1])
    chain_ma = average(times, [-i for i in waves[9]], *span) * 1e3
    out_ma = average(times, [-i for i in waves[10]], *span) * 1e3
    return judged, window, highs, chain_ma, out_ma


def main():
    c = spice.corner()
    # signoff sets the corner's temperature and supply in the header only
    vdd = c["vdd"]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda index: run_part(c, index), range(len(PARTS))))

    judged = []
    windows = []
    highs = []
    chain_ma = []
    out_ma = []
    for judged_cycles, (times, waves) in runs:
        result = measure_pass(vdd, RESET_RELEASE, judged_cycles, times, waves)
        judged += result[0]
        windows.append(result[1])
        highs += result[2]
        chain_ma.append(result[3])
        out_ma.append(result[4])

    missing = [m for m in MODULI if m not in {want for _, want in judged}]
    if missing:
        raise MeasureError(f"moduli never judged: {missing}")
    errors = modulus_errors([got for got, _ in judged], [want for _, want in judged])
    wrong = sorted({(want, got) for got, want in judged if got != want})
    if wrong:
        print("wrong counts (modulus, count): " + ", ".join(f"{w} {g}" for w, g in wrong), file=sys.stderr)

    spice.figure("modulus_errors", errors)
    spice.figure("cycles_judged", len(judged))
    spice.figure("p_window_early_ns", max(w[0] for w in windows) * 1e9)
    spice.figure("p_window_late_ns", min(w[1] for w in windows) * 1e9)
    spice.figure("p_edges_in_read", sum(w[2] for w in windows))
    spice.figure("high_ns", min(highs) * 1e9)
    spice.figure("high_max_ns", max(highs) * 1e9)
    spice.figure("chain_ma", max(chain_ma))
    spice.figure("div_out_ma", max(out_ma))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError) as failure:
        print(f"div bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
