"""Divider chain behind vco_buf: counts over every modulus at 4.2 GHz, the p window, div_clk high time,
supply currents and vco_buf's swing into the chain and out_buf at 3.6 GHz."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from outbuf import ring_front  # noqa: E402
from waveform import MeasureError, average, crossings  # noqa: E402

FREQUENCY = 4.2e9
SWING_FREQUENCY = 3.6e9
LOAD_FARADS = 20e-15
CLOCK_OUT_FARADS = 100e-15
RAMP = 0.2e-9
RESET_RELEASE = 5e-9
SWING_SETTLE = 4e-9
SWING_CYCLES = 24
MODULI = range(16, 32)
STEP = 8e-12
CELLS = 4
WORKERS = 1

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


def edge_lags(times_in, times_out):
    """Time from the last input edge at or before each output edge to that output edge."""
    lags = []
    for out in times_out:
        before = [t for t in times_in if t <= out]
        if not before:
            raise MeasureError(f"no input edge before the output edge at {out:g}")
        lags.append(out - before[-1])
    return lags


def lag_spread(lags, period):
    """Width of the shortest arc of one period that holds every lag, so a lag that wraps past an
    input edge counts as close to one just after it."""
    if not lags or period <= 0:
        raise MeasureError("no lags or no period")
    phases = sorted(lag % period for lag in lags)
    gaps = [b - a for a, b in zip(phases, phases[1:])] + [phases[0] + period - phases[-1]]
    return period - max(gaps)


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


def swing_per_cycle(times, values, start, period):
    """Peak-to-peak of each whole period after start."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    if period <= 0 or start < times[0]:
        raise MeasureError("bad window")
    swings = []
    for k in range(int((times[-1] - start) / period)):
        low = start + k * period
        window = [v for t, v in zip(times, values) if low <= t < low + period]
        if len(window) < 4:
            raise MeasureError(f"too few samples in the cycle at {low:g}")
        swings.append(max(window) - min(window))
    if not swings:
        raise MeasureError("no whole cycle after the settling time")
    return swings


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


def front_end(c, frequency):
    """Ring stand-in, bias cell and vco_buf, loaded by the chain and out_buf as in the loop."""
    return ring_front(c, frequency, "ring_p", "ring_n") + [
        "xen en vdd vdd 0 sg13g2_buf_2",
        "xvbuf vdd_osc 0 ib_buf ring_p ring_n cml_p cml_n vco_buf",
        "xclock_out vdd 0 cml_p cml_n clk_out out_buf",
        f"cclock_out clk_out 0 {CLOCK_OUT_FARADS:g}",
    ]


def chain():
    return [
        "* chain as in the divider level, with the output stage on its own supply",
        "x1 vdd_chain 0 cml_p cml_n m2p m2n p0 c1p c1n m1p m1n div23",
        "x2 vdd_chain 0 c1p c1n m3p m3n p1 c2p c2n m2p m2n div23",
        "x3 vdd_chain 0 c2p c2n m4p m4n p2 c3p c3n m3p m3n div23",
        "x4 vdd_chain 0 c3p c3n vdd_chain 0 p3 c4p c4n m4p m4n div23",
        "xout vdd_out 0 c4p c4n m4p m4n div_clk div_out",
        "",
        "* div_clk loads",
        "xload load div_clk vdd 0 sg13g2_inv_2",
        f"cload div_clk 0 {LOAD_FARADS:g}",
    ]


def supplies(c, ramp):
    """With ramp, the chain and div_out start unpowered, so the operating point holds only the bias
    cell, vco_buf, out_buf and the logic."""
    vdd = c["vdd"]
    chain_supply = f"pwl(0 0 {RAMP:g} {vdd})" if ramp else f"{vdd}"
    return [
        f"vosc vdd_osc 0 {c['vdd_osc']}",
        f"vchain vdd_chain 0 {chain_supply}",
        f"vout vdd_out 0 {chain_supply}",
        f"vlogic vdd 0 {vdd}",
    ]


def run_with_start(c, make_deck, name, folder):
    """Runs a deck from the operating point of the whole circuit, and where the chain defeats that
    operating point (at ff_wcs), again with the chain's supplies ramped from zero."""
    try:
        spice.run(make_deck(False), name, folder)
    except spice.SimulationError as failure:
        if "operating point" not in str(failure):
            raise
        print(f"{name}: no operating point with the chain powered, rerun with its supplies ramped", file=sys.stderr)
        spice.run(make_deck(True), name, folder)


def operating_point(c):
    """The bias cell finds no start from zero, so each deck begins at an operating point."""
    return [".option itl1=1000 gminfactor=2", spice.bias_nodeset(c, "xbias")]


def deck(c, folder, start, judged, release, ramp=False):
    vdd = c["vdd"]
    stop = stop_time(start, judged)
    vectors = ["v(div_clk)"] + [f"v(p{k})" for k in range(CELLS)]
    vectors += [f"v(m{k + 1}p,m{k + 1}n)" for k in range(CELLS)]
    vectors += ["i(vchain)", "i(vout)"]
    vectors += [f"v(x{k + 1}.pb)" for k in range(CELLS)]
    vectors += ["v(cml_p,cml_n)"]
    lines = ["* divider chain bench", spice.includes(c), ""]
    lines += supplies(c, ramp) + [""] + front_end(c, FREQUENCY) + [""] + chain()
    lines += [
        "",
        "* p sequence: a ripple counter on the rising edge, launched on the falling edge",
        "* the reset outlasts the chain's first irregular cycles",
        f"vreset reset_in 0 pwl(0 0 {release:g} 0 {release + 50e-12:g} {vdd})",
        "xreset reset_b reset_in vdd 0 sg13g2_buf_2",
        "xfall clk_fall div_clk vdd 0 sg13g2_inv_1",
    ]
    lines += counter(start)
    for k in range(CELLS):
        lines.append(f"xlaunch{k} pq{k} pqn{k} clk_fall q{k} reset_b vdd 0 sg13g2_dfrbp_1")
        lines.append(f"xdrive{k} p{k} pq{k} vdd 0 sg13g2_buf_2")
    lines += [""] + operating_point(c) + [
        "",
        ".control",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        f"wrdata {folder / 'div.txt'} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def swing_deck(c, folder, ramp=False):
    """vco_buf at 3.6 GHz into the chain, held at p = 0, and out_buf."""
    vdd = c["vdd"]
    stop = SWING_SETTLE + SWING_CYCLES / SWING_FREQUENCY
    step = 1 / SWING_FREQUENCY / 100
    lines = ["* vco_buf swing into its loads", spice.includes(c), ""]
    lines += supplies(c, ramp) + [""] + front_end(c, SWING_FREQUENCY) + [""] + chain()
    lines += [f"vp{k} p{k} 0 0" for k in range(CELLS)]
    lines += [""] + operating_point(c) + [
        "",
        ".control",
        f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        f"wrdata {folder / 'swing.txt'} v(cml_p,cml_n)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def input_edges(times, values):
    """Rising crossings of vco_buf's differential output."""
    return crossings(times, values, 0.0, +1)


def run_part(c, index):
    """One deck of consecutive moduli from a preset counter."""
    folder = c["dir"] / f"part{index}"
    start, judged = PARTS[index]
    run_with_start(c, lambda ramp: deck(c, folder, start, judged, RESET_RELEASE, ramp), "div_chain", folder)
    return judged, columns(folder / "div.txt", 16)


def vco_buf_swing(c):
    """Smallest peak-to-peak differential swing of vco_buf over the cycles after settling."""
    folder = c["dir"] / "swing"
    run_with_start(c, lambda ramp: swing_deck(c, folder, ramp), "vco_buf_swing", folder)
    times, (values,) = columns(folder / "swing.txt", 1)
    return min(swing_per_cycle(times, values, SWING_SETTLE, 1 / SWING_FREQUENCY))


def measure_pass(vdd, release, judged_cycles, times, waves):
    clock = waves[0]
    bits = waves[1:5]
    rising = [t for t in crossings(times, clock, vdd / 2, +1) if t > release]
    falling = [t for t in crossings(times, clock, vdd / 2, -1) if t > release]
    if len(rising) < judged_cycles + 2:
        raise MeasureError(f"only {len(rising)} div_clk cycles after reset")

    # p launched on falling edge k counts in the cycle from rising edge k+1
    edges = input_edges(times, waves[15])
    counts = count_cycles(edges, rising)
    lags = edge_lags(edges, rising[1:judged_cycles + 2])
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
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

    return judged, window, high_times(rising, falling), lag_spread(lags, period)


def supply_ma(times, current, release):
    """Average supply current from one nanosecond after the reset to the end, also with no div_clk."""
    return average(times, [-i for i in current], release + 1e-9, times[-1]) * 1e3


def main():
    c = spice.corner()
    # signoff sets the corner's temperature and supply in the header only
    vdd = c["vdd"]
    spice.figure("vco_buf_mvppd", vco_buf_swing(c) * 1e3)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda index: run_part(c, index), range(len(PARTS))))

    spice.figure("chain_ma", max(supply_ma(times, waves[9], RESET_RELEASE) for _, (times, waves) in runs))
    spice.figure("div_out_ma", max(supply_ma(times, waves[10], RESET_RELEASE) for _, (times, waves) in runs))

    judged = []
    windows = []
    highs = []
    spreads = []
    for judged_cycles, (times, waves) in runs:
        result = measure_pass(vdd, RESET_RELEASE, judged_cycles, times, waves)
        judged += result[0]
        windows.append(result[1])
        highs += result[2]
        spreads.append(result[3])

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
    # a spread near one input period puts div_clk edges on either side of an input edge
    spice.figure("lag_spread_ps", max(spreads) * 1e12)
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (spice.SimulationError, MeasureError) as failure:
        print(f"div bench failed: {failure}", file=sys.stderr)
        status = 1
    spice.figure("cpu_s", spice.cpu_seconds())
    sys.exit(status)
