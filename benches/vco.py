"""Ring oscillator bench: coarse settings, gain, fine range, output swing, supply currents and drift."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import plot_vco
import spice
from waveform import crossings as crossings_at

VLO, VMID, VHI = 0.35, 0.6, 0.85
LOOP_HZ = 28.5 * 125e6
FREF_HZ = 125e6
RANGE_LOW, RANGE_HIGH = 2.8e9, 3.6e9
COLD, HOT = -40.0, 125.0

# settings that band search can pick at the corner, whose tables are also written at -40 and 125 C
SEARCH_LOW, SEARCH_HIGH = 2.7e9, 3.7e9

SOURCE_OHMS = 10e3

# the time step of a run gives 33 points a cycle at the fastest setting of its bank, from the
# probe's reading raised by TOP_MARGIN. Trapezoidal integration reads the ring about 280/N^2
# percent slow at N points a cycle (0.11% at 50), and at -40 C only about 60% of that, so the
# drift of the slow corner moves with N as well (by 0.07 percentage points from 50 to 30 points
# a cycle). Most of the rest cancels between adjacent settings and between the ends of vctrl.
# A temperature run allows DRIFT_MARGIN more, since the drift has either sign
DRIFT_MARGIN = 1.15
TOP_MARGIN = 1.05
STEPS_PER_CYCLE = 33
MIN_CYCLES = 5

# a probe reads the top of each bank with band 7 at 0.85 V. Bank 7 gives the highest frequency
# and is read at a step of 4 ps. The others only set the time step of their bank's runs and
# which banks are swept, so a step of 10 ps and a record of 4 ns do there: they read at most 1.3%
# low at the fast corner, against TOP_MARGIN, and every corner's tops lie 0.8% or more from the
# output range's end
PROBE_STEP = 4e-12
PROBE_LOW_STEP = 10e-12
PROBE_RECORD = 4e-9

# a second probe reads the bottom of each swept bank (band 0 at 0.35 V), which sizes the record
# of every run of the bank. Its own record holds RECORD_CYCLES periods of half the bank's top
BOTTOM_SPAN = 2.0

# at the slow corner a band still moves by about 0.1% within its record, against 0.01% at
# typical, which is far below every figure's resolution
SETTLED_PCT = 0.2

# each run holds one bank and steps its bands upwards. After the kick the ring settles within
# about 9 ns, and after a band step within about 6 ns (0.01% left), so every band is read from
# 6 ns after its step. With 1 ns the slow corner still moved 0.47% within the record of band 1
# of bank 0 at 0.85 V, and with 5 ns some bands moved 0.2%. The record lasts RECORD_CYCLES
# periods of the slowest setting of the run, or of a lower bound of it. Eight periods of the
# bank's top left band 1 of bank 0 at 0.35 V only 5 rising edges at ff_wcs. With the divider
# cell and out_buf on vco_buf single periods jump by up to 2 ps, and seven periods let the
# halves of a settled record differ by 0.22% (bank 0 at 0.35 V, fast process at 125 C)
SETTLE = 9e-9
BAND_SETTLE = 6e-9
RECORD = 5e-9
RECORD_CYCLES = 10
EDGE = 50e-12
BANKS = 8
BANDS = 8
SETTINGS = BANKS * BANDS

# trim codes read at the loop setting: both ends, the steps at the ends of the range, where the
# step in percent is largest and smallest, and the steps on either side of the reset code, where
# the carry from three bits to t3 lies
TRIM_RESET = spice.TRIM_RESET
TRIM_CODES = (0, 1, 7, 8, 9, 14, 15)
TRIM_SPAN = 1.1

# other benches share the machine, in CI as well
WORKERS = 3


def trim_source(k, high, codes, record=RECORD):
    """Input of trim bit k that steps through codes, one segment each."""
    for code in codes:
        spice.trim_bits(code)
    terms = [f"{high:g}"] if (codes[0] >> k) & 1 else []
    for index in range(1, len(codes)):
        t = SETTLE + (index - 1) * segment(record) + record + 4 * EDGE
        change = ((codes[index] >> k) & 1) - ((codes[index - 1] >> k) & 1)
        if change:
            terms.append(f"{change * high / 2:+g}*(1+tanh((time-{t:.5g})/{EDGE / 4:.3g}))")
    return "v = " + ("".join(terms) if terms else "0")


def bank_bits(bank):
    if not 0 <= bank < BANKS:
        raise ValueError(f"bank {bank} is outside 0 to {BANKS - 1}")
    return [(bank >> k) & 1 for k in range(3)]


def segment(record):
    return BAND_SETTLE + record


def record_length(slowest):
    """Record of each band in a run whose slowest setting runs at slowest Hz or faster."""
    if not (math.isfinite(slowest) and slowest > 0):
        raise ValueError(f"no record for a slowest frequency of {slowest!r} Hz")
    return RECORD_CYCLES / slowest


def band_source(k, high, record=RECORD, last=BANDS - 1, first=0):
    """Input of band bit k that steps the band from first to last, one segment each.

    Smooth edges rather than a PWL, because a PWL breakpoint in the middle of the run stopped
    the transient with a time step too small in the bias cell's start-up transistor."""
    bands(first, last)
    terms = [f"{high:g}"] if (first >> k) & 1 else []
    for band in range(first + 1, last + 1):
        t = SETTLE + (band - first - 1) * segment(record) + record + 4 * EDGE
        change = ((band >> k) & 1) - (((band - 1) >> k) & 1)
        if change:
            terms.append(f"{change * high / 2:+g}*(1+tanh((time-{t:.5g})/{EDGE / 4:.3g}))")
    return "v = " + ("".join(terms) if terms else "0")


def bands(first, last):
    """Bands first to last of a sweep, checked."""
    band_bits(first)
    band_bits(last)
    if first > last:
        raise ValueError(f"band {first} lies above band {last}")
    return range(first, last + 1)


def band_bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
    return [(band >> k) & 1 for k in range(3)]


def time_step(fastest):
    if not (math.isfinite(fastest) and fastest > 0):
        raise ValueError(f"no time step for a fastest frequency of {fastest!r} Hz")
    return 1 / (fastest * STEPS_PER_CYCLE)


def deck(c, bank, vctrl, folder, name, step, temp=None, band=None, record=RECORD, last=BANDS - 1, first=0,
         codes=None):
    """Deck of one bank that steps its bands first to last, or holds one band when band is given.
    With codes, it holds the band and steps the trim through codes, and otherwise holds code 8."""
    if codes is not None and band is None:
        raise ValueError("a trim run holds one band")
    drive = [f"vbank{k}_in bank{k}_in 0 {c['vdd'] * bit:g}\nxbank{k} bank{k} bank{k}_in vdd 0 sg13g2_buf_2"
             for k, bit in enumerate(bank_bits(bank))]
    if band is None:
        sources = [band_source(k, c["vdd"], record, last, first) for k in range(3)]
        title = f"bands {first} to {last}"
    else:
        sources = [f"v = {c['vdd'] * bit:g}" for bit in band_bits(band)]
        title = f"band {band}"
    drive += [f"bb{k}_in b{k}_in 0 {source}\nxb{k} b{k} b{k}_in vdd 0 sg13g2_buf_2"
              for k, source in enumerate(sources)]
    if codes is None:
        trims = [f"v = {c['vdd'] * bit:g}" for bit in spice.trim_bits().values()]
    else:
        trims = [trim_source(k, c["vdd"], codes, record) for k in range(4)]
        title += ", trim codes " + " ".join(str(code) for code in codes)
    drive += [f"bt{k}_in t{k}_in 0 {source}\nxt{k} t{k} t{k}_in vdd 0 sg13g2_buf_2"
              for k, source in enumerate(trims)]
    drive = "\n".join(drive)
    temp_line = f".temp {temp:g}" if temp is not None else ""
    nodeset = spice.bias_nodeset(c, "xbias") + " v(vlo)=0.35 v(vmid)=0.6 v(vhi)=0.85"
    stop = max(stop for _, stop in windows(band, record, last, first, codes).values())
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"bad time step {step!r}")
    return f"""* ring oscillator, bank {bank}, {title}, vctrl {vctrl:g} V
.include {c['header']}
{temp_line}
.include {c['netlist']}
.include {spice.STDCELL}

* supplies, split to sense each block
vring vdd_ring 0 {c['vdd_osc']}
vbuf vdd_buf 0 {c['vdd_osc']}
vosc vdd_osc 0 {c['vdd_osc']}
vdd vdd 0 {c['vdd']}

* controls from kit buffers
ven en_in 0 {c['vdd']}
xen en en_in vdd 0 sg13g2_buf_2
{drive}

* vctrl through the filter's series resistor
vset vset 0 {vctrl}
rset vset vctrl {SOURCE_OHMS:g}

xbias vdd_osc 0 en ib_vco ib_buf ib_cp vlo vmid vhi bias
xring vdd_ring 0 vctrl ib_vco b0 b1 b2 bank0 bank1 bank2 t0 t1 t2 t3 rp rn ring_vco
xbuf vdd_buf 0 ib_buf rp rn op on vco_buf

* pump reference diode and ladder taps as the loop sees them
xload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
clo vlo 0 20f
cmid vmid 0 20f
chi vhi 0 20f

* loads of vco_buf as in the synthesizer: the first divider cell and out_buf
* the cell's modulus input is tied as at the end of the chain, and its outputs carry an estimate
* of the second cell's clock pairs
vp_in p_in 0 0
xp p p_in vdd 0 sg13g2_buf_2
xdiv1 vdd 0 op on vdd 0 p c1p c1n m1p m1n div23
cc1p c1p 0 20f
cc1n c1n 0 20f
xout vdd 0 op on clk_out out_buf
cout clk_out 0 100f
cwp op 0 10f
cwn on 0 10f

* direct iterations never find the operating point (1000 of them fail at every corner), so it
* starts with gmin stepping. Steps of 2 rather than 10 keep it from falling through to source
* stepping at the fast corner, whose warnings can land inside the resistor model's own log lines
* and then fail the run
.option noopiter itl1=1000 gminfactor=2
{nodeset}

* differential charge kick to start the ring from its balanced operating point
ikick rp rn pulse(0 200u 20p 20p 20p 100p)

.control
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {folder / name}.txt v(op) v(on) i(vring) i(vbuf) v(rp) v(rn)
.endc
.end
"""


def crossings(times, values):
    """Rising zero crossings, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values must be equal lists of two or more samples")
    result = []
    for k in range(1, len(times)):
        t0, t1, v0, v1 = times[k - 1], times[k], values[k - 1], values[k]
        if not (math.isfinite(t0) and math.isfinite(t1) and math.isfinite(v0) and math.isfinite(v1)):
            raise ValueError(f"sample {k} is not a number")
        if t1 <= t0:
            raise ValueError(f"time does not increase at sample {k}")
        if v0 < 0 <= v1:
            result.append(t0 + (t1 - t0) * (-v0) / (v1 - v0))
    return result


def frequency(times, values, start, stop=math.inf, min_cycles=MIN_CYCLES):
    """Mean frequency from rising crossings between start and stop. Raises unless settled."""
    edges = [t for t in crossings(times, values) if start <= t <= stop]
    if len(edges) < min_cycles + 1:
        raise ValueError(f"{len(edges)} rising crossings from {start:g} to {stop:g} s, need {min_cycles + 1}")
    cycles = len(edges) - 1
    mean = cycles / (edges[-1] - edges[0])

    # a ring still settling shows as a difference between the two halves of the record
    half = cycles // 2
    first = half / (edges[half] - edges[0])
    second = (cycles - half) / (edges[-1] - edges[half])
    drift = abs(second - first) / mean * 100
    if drift > SETTLED_PCT:
        raise ValueError(f"frequency moves {drift:.3f}% within the record")
    return mean


def checked(table):
    """table maps setting to {vctrl: Hz}. Raises on a missing or invalid entry."""
    if not table:
        raise ValueError("no settings")
    for setting, points in table.items():
        for vctrl in (VLO, VHI):
            hz = points.get(vctrl)
            if hz is None or not math.isfinite(hz) or hz <= 0:
                raise ValueError(f"setting {setting} has no valid frequency at {vctrl:g} V")
    return sorted(table)


def overlap_pct(table):
    """Smallest overlap of adjacent settings in setting order, in percent of the upper one's lowest frequency."""
    settings = checked(table)
    if len(settings) < 2:
        raise ValueError("overlap needs two settings or more")
    return min((table[lower][VHI] - table[upper][VLO]) / table[upper][VLO] * 100
               for lower, upper in zip(settings, settings[1:]))


def order_errors(table):
    """Adjacent pairs whose frequency does not rise with the setting at either end of vctrl."""
    settings = checked(table)
    return sum(1 for lower, upper in zip(settings, settings[1:]) for vctrl in (VLO, VHI)
               if table[upper][vctrl] <= table[lower][vctrl])


def usable(table, low=RANGE_LOW, high=RANGE_HIGH):
    """Settings whose middle frequency lies in the output range."""
    return [s for s in checked(table) if VMID in table[s] and low <= table[s][VMID] <= high]


def swept_banks(tops, high=RANGE_HIGH):
    """Banks swept in full: every bank up to one past the first whose top reaches the output range's end.

    Settings above that never take part in band search, which counts upwards from setting 0 and
    stops at the target, so their sweeps are left out and only their top is probed.
    """
    if sorted(tops) != list(range(len(tops))):
        raise ValueError("bank probes missing")
    for bank in range(len(tops)):
        if not math.isfinite(tops[bank]) or tops[bank] <= 0:
            raise ValueError(f"bank {bank} has no valid top frequency")
    reached = [bank for bank in sorted(tops) if tops[bank] >= high]
    last = min(reached[0] + 1, len(tops) - 1) if reached else len(tops) - 1
    return list(range(last + 1))


def last_reaching_band(table, low=RANGE_LOW, high=RANGE_HIGH):
    """Highest band of each reaching bank whose fine range overlaps the output range."""
    checked(table)
    last = {}
    for s, p in table.items():
        if p[VLO] <= high and p[VHI] >= low:
            last[s // BANDS] = max(last.get(s // BANDS, 0), s % BANDS)
    return dict(sorted(last.items()))


def coarse_step_pct(table, settings):
    """Largest step from one of settings to an adjacent setting, at either end of vctrl, in percent."""
    every = checked(table)
    steps = []
    for lower, upper in zip(every, every[1:]):
        if lower in settings or upper in settings:
            steps += [abs(table[upper][v] - table[lower][v]) / table[lower][v] * 100 for v in (VLO, VHI)]
    if not steps:
        raise ValueError("no step touches the given settings")
    return max(steps)


def fine_halves_pct(points):
    """Fine range below and above the middle, in percent of the middle frequency."""
    if any(points.get(v) is None or not points[v] > 0 for v in (VLO, VMID, VHI)):
        raise ValueError("fine range needs valid frequencies at the ends and the middle")
    middle = points[VMID]
    return (middle - points[VLO]) / middle * 100, (points[VHI] - middle) / middle * 100


def fine_margins_pct(table, settings, step, drift):
    """Smallest margin of the lower and upper half over settings: each half less half the coarse
    step, the drift and a quarter of the reference, all in percent of the middle frequency."""
    if not settings:
        raise ValueError("no setting to judge the fine range at")
    lows, highs = [], []
    for s in settings:
        low, high = fine_halves_pct(table[s])
        need = step / 2 + abs(drift) + FREF_HZ / 4 / table[s][VMID] * 100
        lows.append(low - need)
        highs.append(high - need)
    return min(lows), min(highs)


def drift_pct(cold, hot):
    """Frequency change from cold to hot in percent of their mean."""
    if not (cold > 0 and hot > 0):
        raise ValueError("drift needs two positive frequencies")
    return (hot - cold) / ((hot + cold) / 2) * 100


def worst_drift(drifts):
    """The drift of largest magnitude, with its sign."""
    if not drifts:
        raise ValueError("no drift measured")
    return max(drifts, key=abs)


def nearest(table, target):
    """Setting whose middle frequency lies nearest the target."""
    middles = {s: p[VMID] for s, p in table.items() if VMID in p}
    if not middles:
        raise ValueError("no middle frequency")
    return min(sorted(middles), key=lambda s: abs(middles[s] - target))


def slope(xs, ys):
    """Least-squares slope."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("slope needs two points or more")
    mx = sum(xs) / len(xs)
    my = sum(ys) / len(ys)
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise ValueError("slope needs distinct x values")
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx


def windows(band=None, record=RECORD, last=BANDS - 1, first=0, codes=None):
    """Record window of each band inside a sweep run, of the one band of a single-setting run, or
    of each trim code of a trim run."""
    if codes is not None:
        return {code: (SETTLE + index * segment(record), SETTLE + index * segment(record) + record)
                for index, code in enumerate(codes)}
    if band is not None:
        band_bits(band)
        return {band: (SETTLE, SETTLE + record)}
    return {band: (SETTLE + (band - first) * segment(record), SETTLE + (band - first) * segment(record) + record)
            for band in bands(first, last)}


def simulate(c, folder, bank, vctrl, step, temp=None, band=None, record=RECORD, last=BANDS - 1, first=0,
             codes=None):
    """One sweep over the bands of a bank, one band of it, or the trim codes of one band. Returns
    frequency, swing, common mode and supply currents of each setting, or of each code."""
    tag = f"_t{temp:+g}" if temp is not None else ""
    single = f"_b{band}" if band is not None else f"_b{first}to{last}" if (first, last) != (0, BANDS - 1) else ""
    trim = "_trim" if codes is not None else ""
    name = f"vco_k{bank}{single}_v{vctrl * 1000:.0f}{tag}{trim}"

    # one folder a run, because spice.run rewrites .spiceinit beside the deck each time
    folder = spice.Path(folder) / name
    spice.run(deck(c, bank, vctrl, folder, name, step, temp, band, record, last, first, codes), name, folder)
    rows = spice.read_table(folder / f"{name}.txt", 12)
    times = [row[0] for row in rows]
    diff = [row[1] - row[3] for row in rows]

    # the frequency comes from the ring's own outputs, because the first divider cell's kickback
    # moves single edges of vco_buf by up to 2 ps, which the settling check reads as up to 0.33%
    # at the fast process and 125 C
    ring = [row[9] - row[11] for row in rows]
    edges_all = crossings(times, ring)

    results = {}
    for band, (start, stop) in windows(band, record, last, first, codes).items():
        try:
            hz = frequency(times, ring, start, stop)
        except ValueError as error:
            raise spice.SimulationError(f"{name}, band {band}: {error}") from error
        edges = [t for t in edges_all if start <= t <= stop]
        window = [k for k, t in enumerate(times) if edges[0] <= t <= edges[-1]]

        def mean(values):
            total = 0.0
            for a, b in zip(window, window[1:]):
                total += (values[a] + values[b]) / 2 * (times[b] - times[a])
            return total / (times[window[-1]] - times[window[0]])

        peaks = []
        for t0, t1 in zip(edges, edges[1:]):
            cycle = [diff[k] for k in window if t0 <= times[k] < t1]
            peaks.append(max(cycle) - min(cycle))
        results[band if codes is not None else bank * BANDS + band] = {
            "hz": hz,
            "swing": sum(peaks) / len(peaks),
            "cm": mean([(row[1] + row[3]) / 2 for row in rows]),
            "ring": -mean([row[5] for row in rows]),
            "buf": -mean([row[7] for row in rows]),
        }
    return results


def run_all(c, folder, cases):
    """cases: list of keyword dicts for simulate. Runs them one thread each, in the given order of results."""
    folder = spice.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    workers = max(1, min(len(cases), WORKERS))

    # longest runs first, so that the last worker does not finish long after the others
    order = sorted(range(len(cases)), key=lambda k: -run_cost(**cases[k]))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {k: pool.submit(simulate, c, folder, **cases[k]) for k in order}
        return [futures[k].result() for k in range(len(cases))]


def run_cost(bank, vctrl, step, temp=None, band=None, record=RECORD, last=BANDS - 1, first=0, codes=None):
    """Time steps of a run."""
    return max(stop for _, stop in windows(band, record, last, first, codes).values()) / step


def searchable(table, low=SEARCH_LOW, high=SEARCH_HIGH):
    """Settings whose fine range touches low to high, and their neighbours in the table."""
    settings = checked(table)
    touching = {s for s in settings if table[s][VLO] <= high and table[s][VHI] >= low}
    return {n for s in touching for n in (s - 1, s, s + 1) if n in table}


def slowest(points, vctrl):
    """Frequency of a setting at vctrl, or at 0.35 V where vctrl was not run, which is lower."""
    return points.get(vctrl, points[VLO])


def bank_spans(settings):
    """Lowest and highest band of each bank among settings."""
    spans = {}
    for s in sorted(settings):
        first, last = spans.get(s // BANDS, (s % BANDS, s % BANDS))
        spans[s // BANDS] = (min(first, s % BANDS), max(last, s % BANDS))
    return spans


WINDOW_SWEEP = (0.3, 0.9, 1e-3)


def levels_deck(c, folder, name):
    """Operating point of the bias cell with vctrl_win on its vlo and vhi."""
    nodeset = spice.bias_nodeset(c, "xbias") + " v(vlo)=0.35 v(vmid)=0.6 v(vhi)=0.85"
    return f"""* fine range ends under the window cell's load
{spice.includes(c)}

vosc vdd_osc 0 {c['vdd_osc']}
vdd vdd 0 {c['vdd']}
ven en_in 0 {c['vdd']}
xen en en_in vdd 0 sg13g2_buf_2
xbias vdd_osc 0 en ib_vco ib_buf ib_cp vlo vmid vhi bias

* bias outputs into diodes as in the synthesizer
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

vwin vdd_win 0 {c['vdd']}
vset vctrl 0 {VMID}
xwin vdd_win 0 vctrl vlo vhi win_lo win_hi vctrl_win

.option noopiter itl1=1000 gminfactor=2
{nodeset}

.control
op
let level_lo = v(vlo)
let level_hi = v(vhi)
let window_current = -i(vwin)
print level_lo level_hi window_current
.endc
.end
"""


def window_deck(c, folder, name, low, high):
    """Deck of vctrl_win alone with vlo and vhi held at the bias cell's levels, vctrl swept in .dc."""
    start, stop, step = WINDOW_SWEEP
    return f"""* window comparator thresholds
{spice.includes(c)}

vwin vdd_win 0 {c['vdd']}
vlo vlo 0 {low:.6g}
vhi vhi 0 {high:.6g}
vsweep vctrl 0 {VMID}
xwin vdd_win 0 vctrl vlo vhi win_lo win_hi vctrl_win

.control
dc vsweep {start:g} {stop:g} {step:g}
wrdata {folder / name}.txt v(win_lo) v(win_hi)
.endc
.end
"""


def threshold(inputs, outputs, level, direction):
    """Input at which an output first crosses level (+1 rising, -1 falling), interpolated."""
    found = crossings_at(inputs, outputs, level, direction)
    if not found:
        raise ValueError("output never crosses half the supply")
    return found[0]


def window_thresholds(c, folder):
    """Thresholds of win_lo and win_hi, the bias cell's vlo and vhi, and the cell's supply current.

    The sweep holds vlo and vhi at the bias cell's levels from an operating point, because with
    the bias cell in it every point of the sweep needed gmin stepping at the slow corner (270 s)."""
    name = "vco_levels"
    log = spice.run(levels_deck(c, spice.Path(folder) / name, name), name, spice.Path(folder) / name)
    found = spice.measures(log, ("level_lo", "level_hi", "window_current"))
    low, high = found["level_lo"], found["level_hi"]
    name = "vco_window"
    run_folder = spice.Path(folder) / name
    spice.run(window_deck(c, run_folder, name, low, high), name, run_folder)
    rows = spice.read_table(run_folder / f"{name}.txt", 4)
    inputs = [row[0] for row in rows]
    half = c["vdd"] / 2
    win_lo = threshold(inputs, [row[1] for row in rows], half, -1)
    win_hi = threshold(inputs, [row[3] for row in rows], half, +1)
    return win_lo, win_hi, low, high, found["window_current"]


def trim_steps_pct(frequencies):
    """Steps of one code among the codes read, in percent of the lower code's frequency."""
    codes = sorted(frequencies)
    steps = [(frequencies[b] - frequencies[a]) / frequencies[a] * 100 for a, b in zip(codes, codes[1:]) if b == a + 1]
    if not steps:
        raise ValueError("no two adjacent trim codes were read")
    return steps


def trim_span_pct(frequencies, code):
    """Frequency of a code against the reset code, in percent."""
    return (frequencies[code] - frequencies[TRIM_RESET]) / frequencies[TRIM_RESET] * 100


def write_track(path, corner, frequencies):
    with open(path, "w") as out:
        out.write("corner,code,frequency_hz\n")
        for code in sorted(frequencies):
            out.write(f"{corner},{code},{frequencies[code]:.6e}\n")


def write_tuning(path, table):
    """table maps setting to {vctrl: Hz}."""
    with open(path, "w") as out:
        out.write("setting,vctrl,f_ghz\n")
        for setting in sorted(table):
            for vctrl in sorted(table[setting]):
                out.write(f"{setting},{vctrl:g},{table[setting][vctrl] / 1e9:.6f}\n")


def main():
    c = spice.corner()
    folder = c["dir"]

    # probe of each bank's top, which sets the time step of the bank's runs and the banks swept
    top = BANKS - 1
    cases = [dict(bank=bank, vctrl=VHI, step=PROBE_STEP if bank == top else PROBE_LOW_STEP, band=BANDS - 1,
                  record=RECORD if bank == top else PROBE_RECORD) for bank in range(BANKS)]
    probes = run_all(c, folder, cases)
    tops = {bank: probe[bank * BANDS + BANDS - 1]["hz"] for bank, probe in enumerate(probes)}
    guess = {bank: tops[bank] * TOP_MARGIN for bank in tops}
    banks = swept_banks(tops)

    # probe of each swept bank's bottom, the slowest setting of every run of the bank
    cases = [dict(bank=bank, vctrl=VLO, step=PROBE_LOW_STEP, band=0, record=record_length(tops[bank] / BOTTOM_SPAN))
             for bank in banks]
    bottoms = {case["bank"]: probe[case["bank"] * BANDS]["hz"] for case, probe in zip(cases, run_all(c, folder, cases))}
    record = {bank: record_length(bottoms[bank]) for bank in banks}

    runs = {}
    cases = [dict(bank=bank, vctrl=vctrl, step=time_step(guess[bank]), record=record[bank])
             for vctrl in (VHI, VLO) for bank in banks]
    for case, result in zip(cases, run_all(c, folder, cases)):
        runs.update({(s, case["vctrl"], None): r for s, r in result.items()})
    fastest = {bank: max(runs[(s, VHI, None)]["hz"] for s in range(bank * BANDS, (bank + 1) * BANDS))
               for bank in banks}
    slow_steps = [bank for bank in banks if fastest[bank] > guess[bank]]
    if slow_steps:
        raise spice.SimulationError(f"banks {slow_steps} run faster than their probe allowed for")

    # the middle only where a setting reaches into the output range, to keep the bench short.
    # A run stops after the last such band of its bank, and the bands below it are still swept
    # so that each is read after the same band step as at the ends
    swept = range(banks[-1] * BANDS + BANDS)
    ends = {s: {v: runs[(s, v, None)]["hz"] for v in (VLO, VHI)} for s in swept}
    cases = [dict(bank=bank, vctrl=VMID, step=time_step(guess[bank]), record=record_length(ends[bank * BANDS][VLO]),
                  last=last)
             for bank, last in last_reaching_band(ends).items()]
    for case, result in zip(cases, run_all(c, folder, cases)):
        runs.update({(s, VMID, None): r for s, r in result.items()})
    table = {s: {v: runs[(s, v, None)]["hz"] for v in (VLO, VMID, VHI) if (s, v, None) in runs}
             for s in swept}
    write_tuning(folder / "tuning.csv", table)

    # trim codes at the loop setting and 0.6 V, and the window thresholds
    started = spice.cpu_seconds()
    loop = nearest(table, LOOP_HZ)
    case = dict(bank=loop // BANDS, band=loop % BANDS, vctrl=VMID, codes=TRIM_CODES,
                step=time_step(fastest[loop // BANDS] * TRIM_SPAN),
                record=record_length(table[loop][VMID] / TRIM_SPAN))
    track = {code: r["hz"] for code, r in run_all(c, folder, [case])[0].items()}
    write_track(folder / "track.csv", c["name"], track)
    win_lo, win_hi, level_lo, level_hi, window_current = window_thresholds(c, folder)
    track_cpu = spice.cpu_seconds() - started

    # tables at -40 and 125 C of the settings that band search can pick, each bank's share of
    # them in one run a control voltage. The corner's own table serves at its own temperature
    watched = sorted({nearest(table, target) for target in (RANGE_LOW, LOOP_HZ, RANGE_HIGH)})
    picked = searchable(table) | set(watched)
    temps = [temp for temp in (COLD, HOT) if temp != c["temp"]]
    spans = bank_spans(picked)
    cases = [dict(bank=bank, vctrl=vctrl, step=time_step(fastest[bank] * DRIFT_MARGIN), temp=temp,
                  record=record_length(slowest(table[bank * BANDS + first], vctrl) / DRIFT_MARGIN),
                  first=first, last=last)
             for temp in temps for bank, (first, last) in spans.items() for vctrl in (VLO, VMID, VHI)]
    started = spice.cpu_seconds()
    for case, result in zip(cases, run_all(c, folder, cases)):
        runs.update({(s, case["vctrl"], case["temp"]): r["hz"] for s, r in result.items()})
    tables = {temp: {s: {v: runs[(s, v, temp)] for v in (VLO, VMID, VHI)} for s in sorted(picked)} for temp in temps}
    if c["temp"] in (COLD, HOT):
        tables[c["temp"]] = table
    write_tuning(folder / "tuning_cold.csv", tables[COLD])
    write_tuning(folder / "tuning_hot.csv", tables[HOT])
    spice.figure("temperature_tables_cpu_s", spice.cpu_seconds() - started)

    # drift at the settings nearest the ends and middle of the output range
    in_range = usable(table)
    drifts = {s: drift_pct(tables[COLD][s][VMID], tables[HOT][s][VMID]) for s in watched}
    drift = worst_drift([drifts[s] for s in watched if s in in_range] or list(drifts.values()))
    step = coarse_step_pct(table, in_range)
    low, high = fine_margins_pct(table, in_range, step, drift)

    print("setting  bank band  f_0.35V  f_0.6V  f_0.85V (GHz)")
    for s in swept:
        print(f"{s:7d} {s // BANDS:5d} {s % BANDS:4d}  "
              + "  ".join(f"{table[s][v] / 1e9:7.4f}" if v in table[s] else "      -" for v in (VLO, VMID, VHI)))

    every = [r for (_, _, temp), r in runs.items() if temp is None]
    quickest = max(every, key=lambda r: r["hz"])
    spice.figure("fmin_ghz", min(min(p.values()) for p in table.values()) / 1e9)
    spice.figure("fmax_ghz", max(max(max(p.values()) for p in table.values()), max(tops.values())) / 1e9)
    spice.figure("swept_banks", len(banks))
    spice.figure("overlap_min_pct", overlap_pct(table))
    spice.figure("order_errors", order_errors(table))
    spice.figure("usable_settings", len(in_range))
    kvco = {s: slope([VLO, VHI], [table[s][VLO], table[s][VHI]]) / 1e6 for s in in_range}
    spice.figure("kvco_min_mhz_per_v", min(kvco.values()))
    spice.figure("kvco_max_mhz_per_v", max(kvco.values()))
    for s in watched:
        spice.figure(f"kvco_s{s}_mhz_per_v", slope([VLO, VHI], [table[s][VLO], table[s][VHI]]) / 1e6)
        spice.figure(f"drift_s{s}_pct", drifts[s])
    spice.figure("loop_setting", loop)
    spice.figure("kvco_loop_mhz_per_v", slope([VLO, VHI], [table[loop][VLO], table[loop][VHI]]) / 1e6)
    spice.figure("swing_mvppd", quickest["swing"] * 1e3)
    spice.figure("out_cm_v", quickest["cm"])
    spice.figure("ring_ma", max(r["ring"] for r in every) * 1e3)
    spice.figure("buf_ma", max(r["buf"] for r in every) * 1e3)
    spice.figure("drift_pct", drift)
    spice.figure("coarse_step_pct", step)
    spice.figure("fine_margin_low_pct", low)
    spice.figure("fine_margin_high_pct", high)
    spice.figure("fine_margin_pct", min(low, high))

    steps = trim_steps_pct(track)
    spice.figure("track_reset_ghz", track[TRIM_RESET] / 1e9)
    spice.figure("track_step_min_pct", min(steps))
    spice.figure("track_step_max_pct", max(steps))
    spice.figure("track_span_low_pct", trim_span_pct(track, min(track)))
    spice.figure("track_span_high_pct", trim_span_pct(track, max(track)))
    spice.figure("win_lo_v", win_lo)
    spice.figure("win_hi_v", win_hi)
    spice.figure("win_vlo_v", level_lo)
    spice.figure("win_vhi_v", level_hi)
    spice.figure("win_ua", window_current * 1e6)
    spice.figure("track_cpu_s", track_cpu)

    plot_vco.plot(folder / "tuning.png", [folder / "tuning.csv"], [c["name"]])
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
