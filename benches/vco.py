"""Ring oscillator bench: band plan, gain, output swing, supply currents and drift."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import plot_vco
import spice

BANDS = list(range(8))
VLO, VMID, VHI = 0.35, 0.6, 0.85
LOOP_HZ = 28.5 * 125e6
FALLBACK_BAND = 4
COLD, HOT = -40.0, 125.0

SOURCE_OHMS = 10e3
STEPS_PER_CYCLE = 50
FASTEST_HZ = 5e9
MIN_CYCLES = 10
SETTLED_PCT = 0.05

# after the kick the frequency settles with a time constant of about 5 ns (0.07% still left at
# 12 ns in band 0 at the slow corner), so the record starts there and holds 12 cycles of the
# slowest band
SETTLE = 12e-9
SLOWEST_HZ = 1.6e9
CYCLES = 12

# other benches share the machine, in CI as well
WORKERS = 3


def deck(c, band, vctrl, folder, name, temp=None):
    bits = [(band >> k) & 1 for k in range(3)]
    drive = "\n".join(f"vb{k}_in b{k}_in 0 {c['vdd'] * bit:g}\nxb{k} b{k} b{k}_in vdd 0 sg13g2_buf_2"
                      for k, bit in enumerate(bits))
    temp_line = f".temp {temp:g}" if temp is not None else ""
    nodeset = spice.bias_nodeset(c, "xbias") + " v(vlo)=0.35 v(vmid)=0.6 v(vhi)=0.85"
    stop = SETTLE + CYCLES / SLOWEST_HZ
    step = 1 / (FASTEST_HZ * STEPS_PER_CYCLE)
    return f"""* ring oscillator, band {band}, vctrl {vctrl:g} V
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
xring vdd_ring 0 vctrl ib_vco b0 b1 b2 rp rn ring_vco
xbuf vdd_buf 0 ib_buf rp rn op on vco_buf

* pump reference diode and ladder taps as the loop sees them
xload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
clo vlo 0 20f
cmid vmid 0 20f
chi vhi 0 20f

* two divider and output-buffer input pairs on each output
xl1a l1n op l1t 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl1b l1p on l1t 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2a l2n op l2t 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2b l2p on l2t 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
rl1n vdd l1n 2k
rl1p vdd l1p 2k
rl2n vdd l2n 2k
rl2p vdd l2p 2k
rl1t l1t 0 1k
rl2t l2t 0 1k
cwp op 0 10f
cwn on 0 10f

* the operating point needs more than 100 direct iterations and gmin steps of 2 rather than 10.
* with coarser steps it falls through to source stepping at the fast corner, whose warnings can
* land inside the resistor model's own log lines and then fail the run
.option itl1=1000 gminfactor=2
{nodeset}

* differential charge kick to start the ring from its balanced operating point
ikick rp rn pulse(0 200u 20p 20p 20p 100p)

.control
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {folder / name}.txt v(op) v(on) i(vring) i(vbuf)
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


def frequency(times, values, start, min_cycles=MIN_CYCLES):
    """Mean frequency from rising crossings after start. Raises unless settled."""
    edges = [t for t in crossings(times, values) if t >= start]
    if len(edges) < min_cycles + 1:
        raise ValueError(f"{len(edges)} rising crossings after {start:g} s, need {min_cycles + 1}")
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


def overlap_pct(ranges):
    """Smallest overlap of adjacent bands, in percent of the upper band's lowest frequency.

    ranges maps band to (f_low, f_high)."""
    bands = sorted(ranges)
    if len(bands) < 2:
        raise ValueError("overlap needs two bands or more")
    worst = None
    for lower, upper in zip(bands, bands[1:]):
        low_top = max(ranges[lower])
        up_bottom = min(ranges[upper])
        if not (math.isfinite(low_top) and math.isfinite(up_bottom)) or up_bottom <= 0:
            raise ValueError(f"band {upper} has no valid range")
        value = (low_top - up_bottom) / up_bottom * 100
        worst = value if worst is None else min(worst, value)
    return worst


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


def simulate(c, folder, band, vctrl, temp=None):
    """One run. Returns frequency, differential swing, common mode and supply currents."""
    tag = f"_t{temp:+g}" if temp is not None else ""
    name = f"vco_b{band}_v{vctrl * 1000:.0f}{tag}"

    # one folder a run, because spice.run rewrites .spiceinit beside the deck each time
    folder = spice.Path(folder) / name
    spice.run(deck(c, band, vctrl, folder, name, temp), name, folder)
    rows = spice.read_table(folder / f"{name}.txt", 8)
    times = [row[0] for row in rows]
    diff = [row[1] - row[3] for row in rows]
    try:
        hz = frequency(times, diff, SETTLE)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from error

    edges = [t for t in crossings(times, diff) if t >= SETTLE]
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
    return {
        "hz": hz,
        "swing": sum(peaks) / len(peaks),
        "cm": mean([(row[1] + row[3]) / 2 for row in rows]),
        "ring": -mean([row[5] for row in rows]),
        "buf": -mean([row[7] for row in rows]),
    }


def run_all(c, folder, cases):
    """cases: list of (band, vctrl, temp). Runs them one thread each."""
    folder = spice.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    workers = max(1, min(len(cases), WORKERS))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, c, folder, *case) for case in cases]
        return [future.result() for future in futures]


def held_bands(ranges, target=LOOP_HZ):
    """Bands whose range holds the target."""
    return [band for band, ends in sorted(ranges.items()) if min(ends) <= target <= max(ends)]


def candidate_bands(ranges, target=LOOP_HZ):
    """Bands that need a middle point: those holding the target, else the fallback band."""
    return held_bands(ranges, target) or [FALLBACK_BAND]


def loop_band(ranges, middles, target=LOOP_HZ):
    """Band that holds the target nearest its middle frequency, else the fallback band.

    middles maps each band that holds the target to its frequency at VMID."""
    held = held_bands(ranges, target)
    missing = [band for band in held if band not in middles]
    if missing:
        raise ValueError(f"bands {missing} hold the target but have no middle frequency")
    if not held:
        return FALLBACK_BAND
    return min(held, key=lambda band: abs(target - middles[band]))


def band_step_pct(ranges, band, reference):
    """Largest frequency step from band to a neighbour at either end of vctrl, in percent of reference."""
    if band not in ranges or reference <= 0:
        raise ValueError(f"band {band} has no range or the reference is not positive")
    steps = []
    for other in (band - 1, band + 1):
        if other in ranges:
            steps += [abs(a - b) for a, b in zip(ranges[band], ranges[other])]
    if not steps:
        raise ValueError(f"band {band} has no neighbour")
    return max(steps) / reference * 100


def write_tuning(path, table):
    """table maps band to {vctrl: Hz}."""
    with open(path, "w") as out:
        out.write("band,vctrl,f_ghz\n")
        for band in sorted(table):
            for vctrl in sorted(table[band]):
                out.write(f"{band},{vctrl:g},{table[band][vctrl] / 1e9:.6f}\n")


def main():
    c = spice.corner()
    folder = c["dir"]

    # band ends
    ends = [(band, vctrl, None) for band in BANDS for vctrl in (VLO, VHI)]
    results = dict(zip(ends, run_all(c, folder, ends)))
    ranges = {b: (results[(b, VLO, None)]["hz"], results[(b, VHI, None)]["hz"]) for b in BANDS}

    # middle of the bands that can hold the loop
    middle_cases = [(b, VMID, None) for b in candidate_bands(ranges)]
    results.update(zip(middle_cases, run_all(c, folder, middle_cases)))
    middles = {b: results[(b, VMID, None)]["hz"] for b, _, _ in middle_cases}
    table = {b: {VLO: ranges[b][0], VHI: ranges[b][1]} for b in BANDS}
    for b, hz in middles.items():
        table[b][VMID] = hz
    write_tuning(folder / "tuning.csv", table)

    # the loop band held from cold to hot, reusing its middle run where the corner sits at either end
    band = loop_band(ranges, middles)
    drift_cases = [(band, VMID, temp) for temp in (COLD, HOT) if temp != c["temp"]]
    results.update(zip(drift_cases, run_all(c, folder, drift_cases)))
    cold, hot = (results.get((band, VMID, temp), results[(band, VMID, None)]) for temp in (COLD, HOT))

    fastest = max((r for (_, _, temp), r in results.items() if temp is None), key=lambda r: r["hz"])
    spice.figure("fmin_ghz", min(min(r) for r in ranges.values()) / 1e9)
    spice.figure("fmax_ghz", max(max(r) for r in ranges.values()) / 1e9)
    spice.figure("overlap_min_pct", overlap_pct(ranges))
    for b in BANDS:
        spice.figure(f"kvco_b{b}_mhz_per_v", slope([VLO, VHI], ranges[b]) / 1e6)
    for b in BANDS:
        low, high = ranges[b]
        spice.figure(f"width_b{b}_pct", (high - low) / ((high + low) / 2) * 100)
    spice.figure("swing_mvppd", fastest["swing"] * 1e3)
    spice.figure("out_cm_v", fastest["cm"])
    spice.figure("ring_ma", fastest["ring"] * 1e3)
    spice.figure("buf_ma", fastest["buf"] * 1e3)

    middle = middles[band]
    drift = (hot["hz"] - cold["hz"]) / ((hot["hz"] + cold["hz"]) / 2) * 100
    fine = (ranges[band][1] - ranges[band][0]) / middle * 100
    step = band_step_pct(ranges, band, middle)
    spice.figure("loop_band", band)
    spice.figure("drift_pct", drift)
    spice.figure("fine_range_pct", fine)
    spice.figure("band_step_pct", step)
    spice.figure("drift_margin_pct", fine - step - abs(drift))

    plot_vco.plot(folder / "tuning.png", [folder / "tuning.csv"], [c["name"]])


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
