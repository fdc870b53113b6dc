"""Ring oscillator bench: band plan, gain, output swing, supply currents and drift."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import plot_vco
import spice

BANDS = list(range(8))
VCTRLS = [0.35, 0.6, 0.85]
VLO, VMID, VHI = 0.35, 0.6, 0.85
LOOP_HZ = 28.5 * 125e6
COLD, HOT = -40.0, 125.0

SOURCE_OHMS = 10e3
SETTLE = 10e-9
CYCLES = 30
STEPS_PER_CYCLE = 50
FASTEST_HZ = 5e9
SLOWEST_HZ = 2e9
MIN_CYCLES = 20
SETTLED_PCT = 0.1


def deck(c, band, vctrl, folder, name, temp=None):
    bits = [(band >> k) & 1 for k in range(3)]
    drive = "\n".join(f"vb{k}_in b{k}_in 0 {c['vdd'] * bit:g}\nxb{k} b{k} b{k}_in vdd 0 sg13g2_buf_2"
                      for k, bit in enumerate(bits))
    temp_line = f".temp {temp:g}" if temp is not None else ""
    top = c["vdd_osc"]
    guess = {"gate": top - 0.627, "cascode": top - 0.737, "fold": top - 0.607, "drive_hi": top - 0.561,
             "nref": 0.428, "core_a": 0.705, "core_b": 0.705, "delta": 0.650, "tail": 0.430,
             "drive_lo": 0.367, "ref_hi": 0.850, "ref_lo": 0.350, "start": 0.012}
    nodeset = " ".join(f"v(xbias.{node})={value:.3f}" for node, value in guess.items())
    nodeset += " v(vlo)=0.35 v(vmid)=0.6 v(vhi)=0.85"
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

* the bias cell's operating point needs more than the default 100 direct iterations, and the
* fallback steppers print warnings even when they succeed
.option itl1=1000
.nodeset {nodeset}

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
    workers = max(1, min(len(cases), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, c, folder, *case) for case in cases]
        return [future.result() for future in futures]


def tuning(c, folder, bands, vctrls):
    """Frequency in Hz of each band at each vctrl: {band: [f for each vctrl]}."""
    cases = [(band, vctrl, None) for band in bands for vctrl in vctrls]
    results = run_all(c, folder, cases)
    table = {band: [] for band in bands}
    for (band, _, _), result in zip(cases, results):
        table[band].append(result["hz"])
    return table


def loop_band(table, vctrls):
    """Band whose vctrl range holds the loop frequency nearest its centre, else band 4."""
    best, best_distance = 4, None
    for band, freqs in table.items():
        if min(freqs) <= LOOP_HZ <= max(freqs):
            distance = abs(LOOP_HZ - freqs[vctrls.index(VMID)])
            if best_distance is None or distance < best_distance:
                best, best_distance = band, distance
    return best


def write_tuning(path, table, vctrls):
    with open(path, "w") as out:
        out.write("band,vctrl,f_ghz\n")
        for band in sorted(table):
            for vctrl, hz in zip(vctrls, table[band]):
                out.write(f"{band},{vctrl:g},{hz / 1e9:.6f}\n")


def main():
    c = spice.corner()
    folder = c["dir"]

    cases = [(band, vctrl, None) for band in BANDS for vctrl in VCTRLS]
    results = dict(zip(cases, run_all(c, folder, cases)))
    table = {band: [results[(band, v, None)]["hz"] for v in VCTRLS] for band in BANDS}
    write_tuning(folder / "tuning.csv", table, VCTRLS)

    band = loop_band(table, VCTRLS)
    drift_cases = [(band, VMID, COLD), (band, VMID, HOT)]
    cold, hot = run_all(c, folder, drift_cases)

    fastest = max(results.values(), key=lambda r: r["hz"])
    ranges = {b: (min(f), max(f)) for b, f in table.items()}
    spice.figure("fmin_ghz", min(min(f) for f in table.values()) / 1e9)
    spice.figure("fmax_ghz", max(max(f) for f in table.values()) / 1e9)
    spice.figure("overlap_min_pct", overlap_pct(ranges))
    for b in BANDS:
        spice.figure(f"kvco_b{b}_mhz_per_v", slope(VCTRLS, table[b]) / 1e6)
    for b in BANDS:
        low, high = ranges[b]
        spice.figure(f"width_b{b}_pct", (high - low) / ((high + low) / 2) * 100)
    spice.figure("swing_mvppd", fastest["swing"] * 1e3)
    spice.figure("out_cm_v", fastest["cm"])
    spice.figure("ring_ma", fastest["ring"] * 1e3)
    spice.figure("buf_ma", fastest["buf"] * 1e3)

    middle = table[band][VCTRLS.index(VMID)]
    spice.figure("loop_band", band)
    spice.figure("drift_pct", (hot["hz"] - cold["hz"]) / ((hot["hz"] + cold["hz"]) / 2) * 100)
    spice.figure("fine_range_pct",
                 (table[band][VCTRLS.index(VHI)] - table[band][VCTRLS.index(VLO)]) / middle * 100)

    plot_vco.plot(folder / "tuning.png", [folder / "tuning.csv"], [c["name"]])


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
