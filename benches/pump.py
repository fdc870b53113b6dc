import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import vco  # noqa: E402
from waveform import MeasureError, average_power, check, columns, integrate  # noqa: E402

PERIOD = 8e-9
FIRST_EDGE = 2e-9
CYCLES = 2
SOURCE_EDGE = 50e-12
HOLD_OHMS = 100
CODE = 42
CODE_BITS = 7
EDGE_CODES = [17]
VOLTAGES = [0.35, 0.6, 0.85]
REFERENCES = {"vlo": 0.35, "vmid": 0.6, "vhi": 0.85}
SLOPE_PS = 10.0
MAIN_PHASES_PS = (0.0, SLOPE_PS, -SLOPE_PS)
STEP_START = 1e-9
STEP_WIDTH = 2.5e-9
GAIN_PS = [1.0, 10.0, 50.0]
RING_PIN = 0.1e-12
OPERATING_POINT = "itl1=1000 gminfactor=2"
MAX_STEP = 100e-12
SEARCH_LIMIT_PS = 200.0
BRACKET_PS = 5.0
SEARCH_ROUNDS = 4


# measurement

def pulses(times, values, level, start, stop):
    """(rise, fall) pairs of every high pulse that starts and ends inside [start, stop]."""
    check(times, values)
    found = []
    rise = None
    for i in range(1, len(times)):
        t0, t1 = times[i - 1], times[i]
        if t1 < start or t0 > stop:
            continue
        before, after = values[i - 1] - level, values[i] - level
        if (before < 0) == (after < 0):
            continue
        when = t0 + (level - values[i - 1]) / (values[i] - values[i - 1]) * (t1 - t0)
        if when < start or when > stop:
            continue
        if after >= 0:
            if rise is not None:
                raise MeasureError(f"two rising edges without a fall at {when:g}")
            rise = when
        elif rise is not None:
            found.append((rise, when))
            rise = None
        elif found:
            raise MeasureError(f"falling edge without a rise at {when:g}")
    if rise is not None:
        raise MeasureError(f"pulse at {rise:g} does not end inside the window")
    return found


def single_width(times, values, level, start, stop):
    found = pulses(times, values, level, start, stop)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} pulses in the window, expected one")
    rise, fall = found[0]
    return fall - rise


def zero_crossing(phases, charges):
    """Phase error where the net charge per cycle crosses zero, by linear interpolation."""
    if len(phases) != len(charges) or len(phases) < 2:
        raise MeasureError("need at least two phases with one charge each")
    pairs = sorted(zip(phases, charges))
    if any(b[0] == a[0] for a, b in zip(pairs, pairs[1:])):
        raise MeasureError("repeated phase error")
    for (p0, q0), (p1, q1) in zip(pairs, pairs[1:]):
        if q0 <= 0 <= q1 and q1 > q0:
            return p0 + (p1 - p0) * (0 - q0) / (q1 - q0)
    raise MeasureError(f"net charge does not cross zero upwards: {pairs}")


def lock_slope(phases, charges, span):
    """Least-squares slope of charge against phase over the points within span of the lock point."""
    lock = zero_crossing(phases, charges)
    near = [(p, q) for p, q in zip(phases, charges) if abs(p - lock) <= span]
    if len(near) < 2 or len({p for p, _ in near}) < 2:
        raise MeasureError(f"fewer than two phases within {span:g} of the lock point")
    mean_p = sum(p for p, _ in near) / len(near)
    mean_q = sum(q for _, q in near) / len(near)
    spread = sum((p - mean_p) ** 2 for p, _ in near)
    slope = sum((p - mean_p) * (q - mean_q) for p, q in near) / spread
    if slope <= 0:
        raise MeasureError("charge does not rise with phase error near the lock point")
    return slope


def mismatch_pct(up, down):
    if up <= 0 or down <= 0:
        raise MeasureError("currents must be positive")
    return 200 * (up - down) / (up + down)


def worst(values):
    """Value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=abs)


def dead_zone(phases, charges, q_zero):
    """Smallest tested phase error from which on every larger one gives the right sign."""
    if len(phases) != len(charges) or not phases:
        raise MeasureError("need one charge for each phase")
    if any(p == 0 for p in phases):
        raise MeasureError("zero phase error has no sign")
    smallest = None
    for size in sorted({abs(p) for p in phases}, reverse=True):
        right = [(c - q_zero) * p > 0 for p, c in zip(phases, charges) if abs(p) == size]
        if not all(right):
            break
        smallest = size
    if smallest is None:
        raise MeasureError("even the largest phase error gives the wrong sign")
    return smallest


# decks

def cycle_window(cycle):
    edge = FIRST_EDGE + cycle * PERIOD
    return edge - PERIOD / 4, edge + 3 * PERIOD / 4


def clock(name, node, delay, vdd):
    high = PERIOD / 2 - SOURCE_EDGE
    return (f"v{name} {node}_s 0 pulse(0 {vdd} {delay:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} "
            f"{high:.6e} {PERIOD:.6e})")


def supplies(c):
    vdd = c["vdd"]
    lines = [
        spice.includes(c),
        f"vsupply vdd 0 {vdd}",
        f"vdut vdd_dut 0 {vdd}",
        f"vosc vdd_osc 0 {c['vdd_osc']}",
        "* control inputs",
        f"vcode_hi code_hi 0 {vdd}",
        "vcode_lo code_lo 0 0",
    ]
    return lines


def bias_nodeset(k, c):
    """Start point for the bias cell and the ladder nodes it drives."""
    ladder = " ".join(f"v({name}{k})={value}" for name, value in REFERENCES.items())
    return f"{spice.bias_nodeset(c, f'xb{k}')} {ladder}"


def pump_nodeset(k, c, voltage):
    guess = {"pbias": c["vdd"] - 0.57, "nbias": 0.4, "comp": 0.4, "fold": 0.35, "tail": voltage + 0.38,
             "dum": voltage, "src": voltage + 0.1, "snk": voltage - 0.05}
    return ".nodeset " + " ".join(f"v(xq{k}.{node})={value:.3f}" for node, value in guess.items())


def code_lines(k, code):
    if not 0 <= code < 1 << CODE_BITS:
        raise ValueError(f"pump code {code} outside 0..{(1 << CODE_BITS) - 1}")
    lines = []
    for bit in range(CODE_BITS):
        source = "code_hi" if (code >> bit) & 1 else "code_lo"
        lines.append(f"xc{k}_{bit} icp{k}_{bit} {source} vdd 0 sg13g2_buf_2")
    return lines, " ".join(f"icp{k}_{bit}" for bit in range(CODE_BITS))


def block_chain(k, phase, supply, c, out, code=CODE):
    """Reference and divider drivers, bias, pfd and cpump of one copy."""
    vdd = c["vdd"]
    lines = [
        f"* copy {k}",
        clock(f"r{k}", f"ref{k}", FIRST_EDGE, vdd),
        clock(f"d{k}", f"div{k}", FIRST_EDGE + phase, vdd),
        f"xr{k}a ref{k}_m ref{k}_s vdd 0 sg13g2_inv_1",
        f"xr{k}b ref{k} ref{k}_m vdd 0 sg13g2_inv_2",
        f"xd{k}a div{k}_m div{k}_s vdd 0 sg13g2_inv_1",
        f"xd{k}b div{k} div{k}_m vdd 0 sg13g2_inv_2",
        f"xen{k} en{k} code_hi vdd 0 sg13g2_buf_2",
        f"xb{k} vdd_osc 0 en{k} ibv{k} ibb{k} ib{k} vlo{k} vmid{k} vhi{k} bias",
        bias_nodeset(k, c),
        f"xlv{k} ibv{k} ibv{k} 0 0 sg13_lv_nmos w=8u l=1u",
        f"xlb{k} ibb{k} ibb{k} 0 0 sg13_lv_nmos w=8u l=1u",
        f"xp{k} {supply} 0 ref{k} div{k} up{k} upb{k} dn{k} dnb{k} pfd",
    ]
    bits, icp = code_lines(k, code)
    lines += bits
    lines.append(f"xq{k} {supply} 0 up{k} upb{k} dn{k} dnb{k} {out} ib{k} {icp} cpump")
    return lines


def tran(stop, data, saved, steps="", largest_step=MAX_STEP):
    return [
        f".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 {steps}".rstrip(),
        f".tran 0.5p {stop + 100e-12:.6e} 0 {largest_step:.3e}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {data} {' '.join(saved)}",
        ".endc",
        ".end",
    ]


def charge_deck(c, cases, data, code=CODE, cycles=CYCLES):
    """cases: (hold voltage, phase error in seconds[, pump code]); copy 0 alone draws from vdd_dut."""
    lines = ["* pump charge per cycle"] + supplies(c)
    saved = ["i(vdut)"]
    for k, case in enumerate(cases):
        voltage, phase = case[:2]
        supply = "vdd_dut" if k == 0 else "vdd"
        lines += block_chain(k, phase, supply, c, f"out{k}", case[2] if len(case) > 2 else code)
        lines += [pump_nodeset(k, c, voltage), f"rh{k} out{k} h{k} {HOLD_OHMS}", f"vh{k} h{k} 0 {voltage}"]
        saved += [f"i(vh{k})", f"v(up{k})", f"v(dn{k})"]
    stop = cycle_window(cycles - 1)[1]
    return "\n".join(lines + tran(stop, data, saved, OPERATING_POINT)) + "\n"


def run_charges(c, name, cases, code=CODE, cycles=CYCLES):
    """Charge, pulse widths and power of each case in the last of cycles reference cycles."""
    if cycles < 1:
        raise MeasureError(f"{cycles} reference cycles, need one or more")
    folder = c["dir"] / name
    data = folder / "wave.txt"
    spice.run(charge_deck(c, cases, data.name, code, cycles), name, folder)
    table = columns(data, 2 + 3 * len(cases))
    times = table[0]
    start, stop = cycle_window(cycles - 1)
    level = c["vdd"] / 2
    results = []
    for k, case in enumerate(cases):
        current, up, down = table[2 + 3 * k: 5 + 3 * k]
        results.append({
            "voltage": case[0],
            "phase": case[1],
            "code": case[2] if len(case) > 2 else code,
            "charge": integrate(times, current, start, stop),
            "up": single_width(times, up, level, start, stop),
            "down": single_width(times, down, level, start, stop),
        })
    power = average_power(times, [-i for i in table[1]], c["vdd"], start, stop)
    return results, power


def charge_points(c, name, voltage, phases, code=CODE, cycles=CYCLES):
    """Charge per cycle at each phase error, one copy a deck.

    Copies that switch at different instants share every time step of the deck, so one
    deck of eleven phase errors cost about ten times as much as eleven decks of one.
    """
    results = []
    for k, phase in enumerate(phases):
        found, _ = run_charges(c, f"{name}{k}", [(voltage, phase, code)], code=code, cycles=cycles)
        results += found
    return results


def next_phases(phases, charges, step=BRACKET_PS * 1e-12, limit=SEARCH_LIMIT_PS * 1e-12):
    """Two more phase errors towards the lock point, or none when the charge already crosses zero.

    The lock point is extrapolated from the two outermost points on the side where it lies, and
    the new points sit either side of that guess, outside the phases already run. When the charge
    there does not rise with phase error, the search steps out by the span so far.
    """
    try:
        zero_crossing(phases, charges)
        return []
    except MeasureError:
        pass
    pairs = sorted(zip(phases, charges))
    if all(q > 0 for _, q in pairs):
        (p0, q0), (p1, q1) = pairs[0], pairs[1]
        sign = -1
    elif all(q < 0 for _, q in pairs):
        (p0, q0), (p1, q1) = pairs[-1], pairs[-2]
        sign = 1
    else:
        raise MeasureError(f"net charge changes sign but never rises through zero: {pairs}")
    span = pairs[-1][0] - pairs[0][0]
    guess = p0 - q0 * (p1 - p0) / (q1 - q0) if (q1 - q0) * (p1 - p0) > 0 else p0 + sign * span
    if sign * (guess - p0) <= 0:
        guess = p0 + sign * span
    beyond = [p for p in (guess - step, guess + step) if sign * (p - p0) > 0]
    if not beyond:
        beyond = [p0 + sign * step]
    if any(abs(p) > limit for p in beyond):
        raise MeasureError(f"no lock point within {limit * 1e12:g} ps of zero phase error: {pairs}")
    return [round(p, 15) for p in beyond]


def switch_drive(k, name, start, width, vdd, inverted):
    """Kit-inverter drive for one switch input, high from start for width (low if inverted)."""
    high = width - SOURCE_EDGE
    lines = [
        f"v{name}{k} {name}{k}_s 0 pulse(0 {vdd} {start:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {high:.6e} 1)",
        f"x{name}{k}a {name}{k}_m {name}{k}_s vdd 0 sg13g2_inv_1",
    ]
    if inverted:
        lines += [f"x{name}{k}c {name}{k}_n {name}{k}_m vdd 0 sg13g2_inv_2",
                  f"x{name}{k}b {name}{k} {name}{k}_n vdd 0 sg13g2_inv_4"]
    else:
        lines.append(f"x{name}{k}b {name}{k} {name}{k}_m vdd 0 sg13g2_inv_4")
    return lines


def current_deck(c, cases, data):
    """cases: (hold voltage, down on); the up switch is on in every copy for STEP_WIDTH."""
    vdd = c["vdd"]
    lines = ["* pump currents"] + supplies(c)
    saved = []
    for k, (voltage, down) in enumerate(cases):
        lines += [
            f"* copy {k}",
            f"xen{k} en{k} code_hi vdd 0 sg13g2_buf_2",
            f"xb{k} vdd_osc 0 en{k} ibv{k} ibb{k} ib{k} vlo{k} vmid{k} vhi{k} bias",
            bias_nodeset(k, c),
            f"xlv{k} ibv{k} ibv{k} 0 0 sg13_lv_nmos w=8u l=1u",
            f"xlb{k} ibb{k} ibb{k} 0 0 sg13_lv_nmos w=8u l=1u",
        ]
        lines += switch_drive(k, "up", STEP_START, STEP_WIDTH, vdd, False)
        lines += switch_drive(k, "upb", STEP_START, STEP_WIDTH, vdd, True)
        lines += switch_drive(k, "dn", STEP_START if down else 1.0, STEP_WIDTH, vdd, False)
        lines += switch_drive(k, "dnb", STEP_START if down else 1.0, STEP_WIDTH, vdd, True)
        bits, icp = code_lines(k, CODE)
        lines += bits
        lines += [
            f"xq{k} vdd 0 up{k} upb{k} dn{k} dnb{k} out{k} ib{k} {icp} cpump",
            pump_nodeset(k, c, voltage),
            f"rh{k} out{k} h{k} {HOLD_OHMS}",
            f"vh{k} h{k} 0 {voltage}",
        ]
        saved.append(f"i(vh{k})")
    return "\n".join(lines + tran(STEP_START + STEP_WIDTH, data, saved, f"{OPERATING_POINT} rshunt=1e12")) + "\n"


def run_currents(c):
    """Up current, and up minus down with both switches on, at each hold voltage.

    The down current alone is never measured directly: with only the sink on the dummy side
    gets the source current, and the follower would move the sink during the window.
    """
    cases = [(voltage, down) for voltage in VOLTAGES for down in (False, True)]
    folder = c["dir"] / "currents"
    data = folder / "wave.txt"
    spice.run(current_deck(c, cases, data.name), "currents", folder)
    table = columns(data, 1 + len(cases))
    times = table[0]
    start = STEP_START + STEP_WIDTH - 1.2e-9
    stop = STEP_START + STEP_WIDTH - 0.2e-9
    found = {}
    for k, (voltage, down) in enumerate(cases):
        found[voltage, down] = integrate(times, table[1 + k], start, stop) / (stop - start)
    return {voltage: (found[voltage, False], found[voltage, False] - found[voltage, True])
            for voltage in VOLTAGES}


def force_deck(c, data):
    lines = ["* forced filter"] + supplies(c)
    saved = []
    for k, code in enumerate((1, 2, 3)):
        lines += block_chain(k, 0.0, "vdd", c, f"vcp{k}")
        f0 = "code_hi" if code & 1 else "code_lo"
        f1 = "code_hi" if code & 2 else "code_lo"
        lines += [
            f"xf{k}a force{k}_0 {f0} vdd 0 sg13g2_buf_2",
            f"xf{k}b force{k}_1 {f1} vdd 0 sg13g2_buf_2",
            f"xl{k} vdd 0 vcp{k} vctrl{k} force{k}_0 force{k}_1 vlo{k} vmid{k} vhi{k} loop_filter",
            "* ring vctrl pin",
            f"cpin{k} vctrl{k} 0 {RING_PIN:.3e}",
        ]
        target = ["vlo", "vmid", "vhi"][code - 1]
        saved += [f"v(vcp{k})", f"v({target}{k})"]
    stop = cycle_window(1)[1]
    return "\n".join(lines + tran(stop, data, saved, OPERATING_POINT)) + "\n"


def run_force(c):
    folder = c["dir"] / "force"
    data = folder / "wave.txt"
    spice.run(force_deck(c, data.name), "force", folder)
    table = columns(data, 1 + 2 * 3)
    times = table[0]
    start, stop = cycle_window(1)
    errors = []
    for k in range(3):
        vcp = integrate(times, table[1 + 2 * k], start, stop)
        target = integrate(times, table[2 + 2 * k], start, stop)
        errors.append((vcp - target) / (stop - start))
    return errors


def leak_deck(c):
    """Current drawn from vcp with the force off, vcp at each end of the range."""
    lines = [
        "* filter switch leakage",
        spice.includes(c),
        f"vsupply vdd 0 {c['vdd']}",
        "vzero zero 0 0",
        "xf0 force0 zero vdd 0 sg13g2_buf_2",
        "xf1 force1 zero vdd 0 sg13g2_buf_2",
        "vcp vcp 0 0.6",
    ]
    lines += [f"v{name} {name} 0 {value}" for name, value in REFERENCES.items()]
    lines += [
        "xl vdd 0 vcp vctrl force0 force1 vlo vmid vhi loop_filter",
        f"cpin vctrl 0 {RING_PIN:.3e}",
        ".control",
    ]
    for voltage in (VOLTAGES[0], VOLTAGES[-1]):
        lines += [f"alter vcp dc = {voltage}", "op"]
        lines.append(f"echo leak_{int(voltage * 100)} = $&i(vcp)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_leak(c):
    log = spice.run(leak_deck(c), "leak", c["dir"] / "leak")
    names = [f"leak_{int(v * 100)}" for v in (VOLTAGES[0], VOLTAGES[-1])]
    values = spice.measures(log, names)
    return worst(values[name.lower()] for name in names)


# sequence

def charge_cases():
    """Decks of (hold voltage, phase error, code), one deck for each phase error so that every copy
    in a deck switches at the same instants, which keeps the time steps few. The zero-error deck
    also holds +-1 ps at vmid for the dead zone, and the wide gain points at vmid share a deck."""
    middle = REFERENCES["vmid"]
    decks = []
    for phase in MAIN_PHASES_PS:
        cases = [(middle, phase * 1e-12, CODE)]
        cases += [(voltage, phase * 1e-12, CODE) for voltage in VOLTAGES if voltage != middle]
        cases += [(middle, phase * 1e-12, code) for code in EDGE_CODES]
        if phase == 0.0:
            cases += [(middle, sign * GAIN_PS[0] * 1e-12, CODE) for sign in (1, -1)]
        decks.append(cases)
    decks.append([(middle, sign * p * 1e-12, CODE) for p in GAIN_PS if p not in (SLOPE_PS, GAIN_PS[0])
                  for sign in (1, -1)])
    return decks



def window_cases(voltages):
    """Decks of the window thresholds at code CODE, one for each phase error of the main decks."""
    return [[(voltage, phase * 1e-12, CODE) for voltage in voltages] for phase in MAIN_PHASES_PS]


def lock_points(c, results, keys=None, name="search"):
    """Lock point of each (voltage, code), running more phase errors where the net charge does not
    cross zero among those run so far. Adds the new results to the list."""
    if keys is None:
        keys = [(voltage, CODE) for voltage in VOLTAGES] + [(REFERENCES["vmid"], code) for code in EDGE_CODES]

    def points(key):
        found = [r for r in results if (r["voltage"], r["code"]) == key]
        return [r["phase"] for r in found], [r["charge"] for r in found]

    for round_number in range(SEARCH_ROUNDS + 1):
        wanted = [(key[0], phase, key[1]) for key in keys for phase in next_phases(*points(key))]
        if not wanted:
            return {key: zero_crossing(*points(key)) for key in keys}
        if round_number == SEARCH_ROUNDS:
            break
        more, _ = run_charges(c, f"{name}{round_number}", wanted)
        results += more
    raise MeasureError(f"lock point not bracketed after {SEARCH_ROUNDS} search decks")


def main():
    c = spice.corner()
    slope = SLOPE_PS * 1e-12
    middle = REFERENCES["vmid"]
    runs = [run_charges(c, f"charge{k}", cases) for k, cases in enumerate(charge_cases())]
    results = [r for run, _ in runs for r in run]
    power = runs[0][1]
    currents = run_currents(c)
    force_errors = run_force(c)
    leak = run_leak(c)
    locks = lock_points(c, results)

    # lock point at the window's thresholds, where tracking holds vctrl in run, in decks of their own
    win_lo, win_hi, _, _, _ = vco.window_thresholds(c, c["dir"] / "window")
    window = {"win_lo": win_lo, "win_hi": win_hi}
    window_results = [r for k, cases in enumerate(window_cases(list(window.values())))
                      for r in run_charges(c, f"window{k}", cases)[0]]
    window_locks = lock_points(c, window_results, [(voltage, CODE) for voltage in window.values()], "window_search")

    zeros = {r["voltage"]: r for r in results if r["phase"] == 0.0 and r["code"] == CODE}
    resets = [min(zeros[v]["up"], zeros[v]["down"]) for v in VOLTAGES]
    offsets = [locks[v, CODE] for v in VOLTAGES]
    edge_offsets = [locks[middle, code] for code in EDGE_CODES]
    gains = []
    for voltage in VOLTAGES:
        near = [r for r in results if r["voltage"] == voltage and r["code"] == CODE]
        gains.append(lock_slope([r["phase"] for r in near], [r["charge"] for r in near], 1.5 * slope)
                     / currents[voltage][0])
    mismatches = [mismatch_pct(*currents[v]) for v in VOLTAGES]
    reset = max(resets)

    index = VOLTAGES.index(middle)
    by_phase = {r["phase"]: r["charge"] for r in results if r["voltage"] == middle and r["code"] == CODE}
    q_zero = by_phase[0.0]
    signed = [sign * p * 1e-12 for p in GAIN_PS for sign in (1, -1)]
    zone = dead_zone(signed, [by_phase[p] for p in signed], q_zero)
    up, down = currents[middle]
    lock_offset = worst(offsets + edge_offsets)

    spice.figure("reset_ps", min(resets) * 1e12)
    spice.figure("reset_max_ps", max(resets) * 1e12)
    spice.figure("width_skew_ps", worst(zeros[v]["down"] - zeros[v]["up"] for v in VOLTAGES) * 1e12)
    spice.figure("icp_up_ua", up * 1e6)
    spice.figure("icp_dn_ua", down * 1e6)
    spice.figure("mismatch_pct", worst(mismatches))
    spice.figure("mismatch_abs_pct", abs(worst(mismatches)))
    spice.figure("mismatch_offset_ps", abs(worst(mismatches)) / 100 * reset * 1e12)
    for voltage, offset in zip(VOLTAGES, offsets):
        spice.figure(f"offset_{int(round(voltage * 100))}_ps", offset * 1e12)
    for code, offset in zip(EDGE_CODES, edge_offsets):
        spice.figure(f"offset_code{code}_ps", offset * 1e12)
    for tag, voltage in window.items():
        spice.figure(f"{tag}_v", voltage)
        spice.figure(f"offset_{tag}_ps", window_locks[voltage, CODE] * 1e12)
    spice.figure("lock_offset_ps", lock_offset * 1e12)
    spice.figure("offset_abs_ps", abs(lock_offset) * 1e12)
    spice.figure("offset_spread_ps", (max(offsets) - min(offsets)) * 1e12)
    spice.figure("gain_ratio", gains[index])
    spice.figure("gain_ratio_min", min(gains))
    spice.figure("gain_ratio_max", max(gains))
    spice.figure("gain_spread_pct", 100 * (max(gains) - min(gains)) / gains[index])
    spice.figure("dead_zone_ps", zone * 1e12)
    for p in GAIN_PS[1:]:
        for sign, tag in ((1, "p"), (-1, "m")):
            phase = sign * p * 1e-12
            spice.figure(f"gain_{tag}{int(p)}_ua", (by_phase[phase] - q_zero) / phase * 1e6)
    spice.figure("force_error_mv", worst(force_errors) * 1e3)
    spice.figure("force_leak_pa", leak * 1e12)
    spice.figure("power_uw", power * 1e6)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, ValueError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
