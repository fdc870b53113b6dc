"""Closed loop at one corner in the two-run form.

The settling run has a behavioural oscillator and divider fitted at this corner,
with every other block as transistors and the code path through d_cosim. The
second run is the whole synthesizer on transistors for ten reference cycles,
started in lock from the settled state of the first.
"""

import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
# model is bound to the package now, before a bench module puts its own folder first
import model  # noqa: E402,F401
import spice  # noqa: E402
from waveform import MeasureError  # noqa: E402

ROOT = spice.ROOT
TREF = 8e-9
M = 2**20
PHASE_STEP = 100e-12
SETTLE_CYCLES = 96
# the model's pump curve reaches past the largest error of the step response
MODEL_CHARGE_ERRORS = [-120e-12, -40e-12, -8e-12, 0.0, 8e-12, 40e-12, 120e-12]
# the behavioural divider holds div_clk high until this share of the first period
HOLD = 0.875
LOCK_WINDOW = 32
CHECK_CYCLES = 10
PROBE_TIMES = [0.75 * TREF, 3 * TREF]
SIGN_DEADBAND = 2e-12
TRIM_CENTRE = 16
VCTRL_LOW, VCTRL_HIGH = 0.35, 0.85
BAND_VCTRL = 0.6
FIT_VCTRL = [0.45, 0.6, 0.75]
FIT_TIME = 12e-9
FIT_SKIP = 4e-9
# the search only ranks settings, so its runs are half as long; the period still
# drifts by about 0.5% between 2 and 10 ns while the ring's bias settles
SEARCH_TIME = 7e-9
SEARCH_SKIP = 2e-9
SEARCH_CYCLES = 5
REF_EDGE = 50e-12
REF_SOURCE_OHMS = 50
LOGIC_DELAY = 20e-12
# p leaves the bridge as a 200 ps ramp, which stands for the clock-to-output time of the
# logic's own flip-flops. The launch flip-flops' hold time relies on it.
NEXT_P_DELAY = 200e-12
RESET_MODULUS = 28

COSIM = ROOT / "build/cosim/loop_cosim.vvp"
LOGIC_OUTPUTS = ["p3", "p2", "p1", "p0"] + [f"c{i}" for i in range(9, -1, -1)] + ["bypass"] + \
    [f"r{i}" for i in range(13, -1, -1)]


def row_ratio():
    """Nint, x, the ratio and the output frequency of the row."""
    nint, frac = spice.ratio_setting()
    ratio = nint + frac / M
    return nint, frac, ratio, ratio / TREF


# waveform measurement


def crossings(times, values, level, direction=+1):
    """Interpolated times where values cross level, rising (+1) or falling (-1).

    Vectorised, unlike waveform.crossings, because a settling record holds about a
    million points.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(times) < 0):
        raise MeasureError("time is not monotonic")
    above = (values - level) * direction >= 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def pair_edges(reference, divided):
    """Phase error of each reference edge against the divided edge nearest to it.

    Positive error means the divided edge is late, so the pump must source
    charge. A reference edge without a divided edge within half a period fails.
    """
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size == 0 or divided.size == 0:
        raise MeasureError("no edges to pair")
    index = np.clip(np.searchsorted(divided, reference), 1, divided.size - 1)
    if divided.size == 1:
        nearest = np.zeros_like(index)
    else:
        before = divided[index - 1]
        after = divided[index]
        nearest = np.where(np.abs(after - reference) < np.abs(reference - before), index, index - 1)
    errors = divided[nearest] - reference
    if np.any(np.abs(errors) > TREF / 2):
        raise MeasureError("a reference edge has no divided edge within half a period")
    return errors


def lock_error(errors, window=LOCK_WINDOW):
    """Largest deviation from the mean over the last window cycles, and that mean."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * window:
        raise MeasureError(f"{errors.size} cycles, need {2 * window} to judge settling")
    last = errors[-window:]
    mean = last.mean()
    return float(np.max(np.abs(last - mean))), float(mean)


def settle_drift(errors, window=LOCK_WINDOW):
    """Change of the mean phase error between the last two windows."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * window:
        raise MeasureError(f"{errors.size} cycles, need {2 * window}")
    return float(errors[-window:].mean() - errors[-2 * window:-window].mean())


def charges(times, current, starts, stops):
    """Charge of current over each window [start, stop]."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if times.shape != current.shape or times.size < 2:
        raise MeasureError("current waveform too short or columns of unequal length")
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(times))])
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if np.any(starts < times[0]) or np.any(stops > times[-1]) or np.any(stops <= starts):
        raise MeasureError("charge window outside the waveform")
    return np.interp(stops, times, cumulative) - np.interp(starts, times, cumulative)


def sign_errors(errors, charge, offset, deadband=SIGN_DEADBAND):
    """Cycles whose pump charge has the wrong sign for their error from the lock point.

    Errors within the deadband of the lock point are not judged, since there the
    sign belongs to the pump's mismatch rather than to the error.
    """
    errors = np.asarray(errors, dtype=float) - offset
    charge = np.asarray(charge, dtype=float)
    if errors.shape != charge.shape:
        raise MeasureError("one charge is needed for each error")
    judged = np.abs(errors) > deadband
    wrong = judged & (np.sign(errors) != np.sign(charge))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def zero_charge_point(errors, charge, centre, span=20e-12):
    """Phase error at which the pump's charge per cycle crosses zero, near the lock point.

    A straight line is fitted to the cycles within span of centre. Its slope must
    be positive, or the pump corrects with the wrong sign on average.
    """
    errors = np.asarray(errors, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if errors.shape != charge.shape:
        raise MeasureError("one charge is needed for each error")
    near = np.abs(errors - centre) < span
    if np.count_nonzero(near) < 8:
        raise MeasureError(f"{np.count_nonzero(near)} cycles near the lock point, need 8")
    slope, intercept = np.polyfit(errors[near], charge[near], 1)
    if not slope > 0:
        raise MeasureError(f"pump charge falls as the phase error grows (slope {slope:g} A)")
    return float(-intercept / slope)


def agreement(transistor, model, step):
    """Largest difference of two phase-error records, cycle by cycle, in percent of the step.

    The model's record must cover every cycle of the transistor record; both start
    at the cycle of the step.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if not step > 0:
        raise MeasureError(f"phase step {step:g} s is not positive")
    if transistor.size < 2 * LOCK_WINDOW:
        raise MeasureError(f"{transistor.size} transistor cycles, need {2 * LOCK_WINDOW}")
    if model.size < transistor.size:
        raise MeasureError(f"the model covers {model.size} of {transistor.size} cycles")
    model = model[:transistor.size]
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("a phase-error record holds a value that is not a number")
    return float(100 * np.max(np.abs(transistor - model)) / step)


def count_errors(vco_rising, div_rising, expected):
    """Divider cycles whose count of oscillator cycles differs from the expected modulus."""
    vco_rising = np.asarray(vco_rising, dtype=float)
    div_rising = np.asarray(div_rising, dtype=float)
    if len(expected) != div_rising.size - 1:
        raise MeasureError("one expected modulus is needed for each divider cycle")
    if vco_rising.size < 2 or div_rising.size < 2:
        raise MeasureError("too few edges to count")
    # place the divided edges mid-way between oscillator edges, so that the
    # divider's latency can't put one on top of the edge it follows
    index = np.clip(np.searchsorted(vco_rising, div_rising), 1, vco_rising.size - 1)
    period = vco_rising[index] - vco_rising[index - 1]
    position = (div_rising - vco_rising[index - 1]) / period
    div_rising = div_rising + (0.5 - np.median(position)) * np.median(period)
    counts = np.diff(np.searchsorted(vco_rising, div_rising))
    return int(np.count_nonzero(counts != np.asarray(expected))), counts


def launch_delays(falls, edges):
    """Time from the latest falling clock edge to each edge of a launched signal."""
    falls = np.sort(np.asarray(falls, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if falls.size == 0:
        raise MeasureError("no falling clock edge")
    index = np.searchsorted(falls, edges, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a launched edge comes before every falling clock edge")
    return edges - falls[index]


def fit_tuning(vctrl, frequency, target):
    """Quadratic fit f(v) about the middle point and the vctrl that gives target."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size < 3 or vctrl.size != frequency.size:
        raise MeasureError("need three or more tuning points")
    if np.any(np.diff(frequency[np.argsort(vctrl)]) <= 0):
        raise MeasureError("frequency does not rise with vctrl")
    middle = float(np.median(vctrl))
    k2, k1, f0 = np.polyfit(vctrl - middle, frequency, 2)
    roots = np.roots([k2, k1, f0 - target]) if abs(k2) > 0 else np.array([-(f0 - target) / k1])
    roots = [r.real + middle for r in roots if abs(r.imag) < 1e-12
             and vctrl.min() - 0.05 <= r.real + middle <= vctrl.max() + 0.05]
    if not roots:
        raise MeasureError(f"{target / 1e9:.4f} GHz is outside the fitted range")
    preset = min(roots, key=lambda v: abs(v - middle))
    return {"f0": f0, "k1": k1, "k2": k2, "vfit": middle, "preset": preset}


def pick_band(frequencies, target):
    """Band whose frequency at the middle of vctrl is closest to the target."""
    if not frequencies:
        raise MeasureError("no band measured")
    return min(frequencies, key=lambda band: abs(frequencies[band] - target))


def bisect_setting(measure, target, count):
    """Setting whose frequency lies closest to the target, by bisection over count settings
    whose frequency rises with the setting; returns it and every frequency measured."""
    measured = {}

    def at(setting):
        if setting not in measured:
            measured[setting] = measure(setting)
        return measured[setting]

    low, high = 0, count - 1
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) < target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda s: abs(at(s) - target)), measured


def coarse_search(measure, target, banks):
    """Coarse setting s = 8 bank + band for the target, measured from low to high.

    With more than one bank, the top band of each bank is measured from bank 0
    upwards to find the bank that holds the target, and that bank is then searched
    from its band 0 until a setting runs above the target. The closer of the two
    settings around the target is kept.
    """
    measured = {}

    def at(setting):
        if setting not in measured:
            measured[setting] = measure(setting)
        return measured[setting]

    bank = 0
    while bank < banks - 1 and at(8 * bank + 7) < target:
        bank += 1
    for setting in range(8 * bank, 8 * bank + 8):
        if at(setting) > target:
            break
    order = sorted(measured)
    for low, high in zip(order, order[1:]):
        if not measured[high] > measured[low]:
            raise MeasureError(f"frequency does not rise from setting {low} to {high}")
    return pick_band(measured, target), measured


# block headers

FULL_PORTS = {
    "ring_vco": "vdd_osc vss vctrl ibias b0 b1 b2 bank0 bank1 bank2 t0 t1 t2 t3 outp outn".split(),
    "cpump": "vdd vss up upb dn dnb out ib icp0 icp1 icp2 icp3 icp4 icp5 icp6".split(),
    "bb_sampler": "vdd vss clk d early trim0 trim1 trim2 trim3 trim4".split(),
}


def subckt_ports(text, name):
    """Pins of one subcircuit of a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            found.append([word.lower() for word in words[2:] if "=" not in word])
    if len(found) != 1:
        raise MeasureError(f"{len(found)} definitions of {name} in the netlist, expected one")
    return found[0]


def block_ports(text):
    """Pins of the blocks that the wiring sets, checked against the netlist of the run."""
    ports = {}
    for name, full in FULL_PORTS.items():
        found = subckt_ports(text, name)
        if found != full:
            raise MeasureError(f"{name} has the pins {' '.join(found)}, the wiring expects {' '.join(full)}")
        ports[name] = found
    return ports


# decks

def logic_lines(c, folder, outputs, image=COSIM):
    """d_cosim instance of the code path and the bridges around it."""
    nint, frac, _, _ = row_ratio()
    Path(folder).mkdir(parents=True, exist_ok=True)
    if not Path(image).exists():
        raise spice.SimulationError(f"{image} is missing: run make")
    vvp = Path(folder).resolve() / Path(image).name
    if vvp != Path(image).resolve():
        vvp.write_bytes(Path(image).read_bytes())
    vdd = c["vdd"]
    lines = f"""
abridge_in [div_clk rst_n early] [d_div_clk d_rst_n d_early] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [d_div_clk d_rst_n d_early] [{" ".join(f"d_{name}" for name in LOGIC_OUTPUTS)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}" "+nint={nint}" "+frac={frac}" "+gain={c['gain']:.4f}"]
"""
    groups = [([name for name in outputs if not name.startswith("p")], "from_logic", LOGIC_DELAY),
              ([name for name in outputs if name.startswith("p")], "from_logic_p", NEXT_P_DELAY)]
    for names, model, delay in groups:
        if names:
            digital = " ".join(f"d_{name}" for name in names)
            levels = " ".join(f"l_{name}" for name in names)
            lines += f"""abridge_{model} [{digital}] [{levels}] {model}
.model {model} dac_bridge out_low=0 out_high={vdd} t_rise={delay} t_fall={delay}
"""
    return lines


def pump_setting(kvco):
    """Pump code for the measured Kvco at the bench's ratio."""
    _, _, ratio, _ = row_ratio()
    from model.pump_code import pump_code

    try:
        return int(pump_code(kvco, ratio))
    except ValueError as error:
        raise MeasureError(f"no pump code for Kvco {kvco / 1e9:.3f} GHz/V: {error}")


def setting_bits(setting):
    """Band and bank bits of a coarse setting s = 8 bank + band."""
    if not 0 <= setting < 64:
        raise MeasureError(f"coarse setting {setting} outside 0 to 63")
    bits = {f"b{i}": (setting >> i) & 1 for i in range(3)}
    bits.update({f"bank{i}": (setting >> (3 + i)) & 1 for i in range(3)})
    return bits


def fixed_controls(c, setting):
    """Register settings of the loop runs: pump code, sampler trim, no force, bias on, coarse setting."""
    vdd = c["vdd"]
    settings = {"force0": 0, "force1": 0, "en": 1}
    if "icp_code" in c:
        settings.update({f"icp{i}": (c["icp_code"] >> i) & 1 for i in range(7)})
        settings.update({f"trim{i}": (TRIM_CENTRE >> i) & 1 for i in range(5)})
    if setting is not None:
        settings.update(setting_bits(setting))
        settings.update(spice.trim_bits())
    return "\n".join(f"vset_{name} l_{name} 0 {vdd * value}" for name, value in settings.items())


def reference_source(c, edges, stop):
    """Reference through the source's own impedance, rising at the given times."""
    vdd = c["vdd"]
    points = ["0 0"]
    for rise in edges:
        points += [f"{rise - REF_EDGE / 2:.6e} 0", f"{rise + REF_EDGE / 2:.6e} {vdd}",
                   f"{rise + TREF / 2 - REF_EDGE / 2:.6e} {vdd}", f"{rise + TREF / 2 + REF_EDGE / 2:.6e} 0"]
    points.append(f"{stop:.6e} 0")
    return f"vref ref_source 0 pwl({' '.join(points)})\nrref ref_source ref_in {REF_SOURCE_OHMS}\n"


def oscillator_fit_deck(c, setting, vctrl, stop):
    """The oscillator with its real loads: vco_buf, the divider and out_buf."""
    _, _, _, ftarget = row_ratio()
    vdd = c["vdd"]
    bits = [f"b{i}" for i in range(3)] + [f"bank{i}" for i in range(3)] + [f"t{i}" for i in range(4)]
    nets = {"vdd_osc": "vdd_osc", "vss": "0", "vctrl": "vctrl", "ibias": "ib_vco", "outp": "ring_p", "outn": "ring_n"}
    nets.update({bit: bit for bit in bits})
    lines = [f"* oscillator fit, coarse setting {setting}", spice.includes(c),
             f".include {ROOT}/circuits/divider.spice",
             f"vdd vdd 0 {vdd}", f"vdd_osc vdd_osc 0 {c['vdd_osc']}", fixed_controls(c, setting),
             f"vset_p3 l_p3 0 {vdd}", f"vset_p2 l_p2 0 {vdd}", "vset_p1 l_p1 0 0", "vset_p0 l_p0 0 0",
             f"vtune tune 0 {vctrl}",
             "rtune tune vctrl 10k",
             "xbias vdd_osc 0 en ib_vco ib_buf ib_cp vlo vmid vhi bias",
             "xb_en en l_en vdd 0 sg13g2_buf_2"]
    lines += [f"xb_{bit} {bit} l_{bit} vdd 0 sg13g2_buf_2" for bit in bits]
    lines += [f"xb_p{i} p{i} l_p{i} vdd 0 sg13g2_buf_2" for i in range(4)]
    lines += [
        "xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=2u",
        "xvco " + " ".join(nets[pin] for pin in FULL_PORTS["ring_vco"]) + " ring_vco",
        "xvbuf vdd_osc 0 ib_buf ring_p ring_n cml_p cml_n vco_buf",
        "xdiv vdd 0 cml_p cml_n p0 p1 p2 p3 div_clk divider",
        "xout vdd 0 cml_p cml_n clk_out out_buf",
        "cout clk_out 0 100f",
        "ikick ring_p ring_n pulse(0 200u 20p 20p 20p 100p)",
        spice.bias_nodeset(c, "xbias"),
        ".option itl1=1000 noopiter", ".control", f"tran 1p {stop:.4e} 0 {1 / ftarget / 50:.4e}",
        "wrdata fit.txt v(cml_p)-v(cml_n)", ".endc", ".end", ""]
    return "\n".join(lines)


def frequency(times, values, skip, cycles=10):
    rising = crossings(times, values, 0.0, +1)
    rising = rising[rising > skip]
    if rising.size < cycles:
        raise MeasureError(f"{rising.size} oscillator cycles after {skip:g} s, too few to measure")
    return (rising.size - 1) / (rising[-1] - rising[0])


def oscillator_frequency(c, setting, vctrl, name, folder, stop=FIT_TIME, skip=FIT_SKIP, cycles=10):
    spice.run(oscillator_fit_deck(c, setting, vctrl, stop), name, folder)
    t, v = np.array(spice.read_table(Path(folder) / "fit.txt", 2)).T
    return frequency(t, v, skip, cycles)


def measure_oscillator(c, folder):
    """Coarse setting for the target frequency and the fitted tuning curve there."""
    _, _, _, ftarget = row_ratio()
    folder = Path(folder)
    setting, at_middle = coarse_search(
        lambda s: oscillator_frequency(c, s, BAND_VCTRL, f"setting{s}", folder, SEARCH_TIME, SEARCH_SKIP,
                                       SEARCH_CYCLES),
        ftarget, 8)

    # one deck a point, since several bias cells in one deck defeat the operating point, and
    # a folder a deck, since every run writes fit.txt
    with ThreadPoolExecutor(max_workers=len(FIT_VCTRL)) as pool:
        measured = list(pool.map(
            lambda point: oscillator_frequency(c, setting, point[1], f"tuning{point[0]}", folder / f"tuning{point[0]}"),
            enumerate(FIT_VCTRL)))
    fit = fit_tuning(FIT_VCTRL, measured, ftarget)
    if not VCTRL_LOW <= fit["preset"] <= VCTRL_HIGH:
        raise MeasureError(f"preset vctrl {fit['preset']:.3f} V outside {VCTRL_LOW} to {VCTRL_HIGH} V")
    fit.update(setting=setting, settings=at_middle, points=list(zip(FIT_VCTRL, measured)),
               kvco=fit["k1"] + 2 * fit["k2"] * (fit["preset"] - fit["vfit"]))
    return fit


def measure_dtc(c, folder):
    import dtc
    first, last = dtc.delays(c, folder, [0, 1023])
    lsb = (last - first) / 1023
    if not lsb > 0:
        raise MeasureError(f"DTC delay does not grow with the code ({first:g} s to {last:g} s)")
    return {"d0": first, "lsb": lsb, "gain": TREF / lsb}


def residue_source():
    """Residue r in oscillator cycles from the logic's Q1.13 output bits."""
    terms = [f"{-8192 if bit == 13 else 2**bit}*v(l_r{bit})" for bit in range(13, -1, -1)]
    return "bresidue r 0 V = (" + " + ".join(terms) + ") / (8192 * {vdd})"


def settling_deck(c, fit, dtc_fit, psi0, stop, early_edges=()):
    _, _, ratio, ftarget = row_ratio()
    vdd = c["vdd"]
    edges = list(early_edges) + [(k + 0.5) * TREF for k in range(1, int(stop / TREF))]
    outputs = [f"c{i}" for i in range(9, -1, -1)] + ["bypass"] + [f"r{i}" for i in range(13, -1, -1)]
    return f"""* settling run, behavioural oscillator and divider
{spice.includes(c)}
.include {ROOT}/benches/behavioural.spice
.include {ROOT}/circuits/ref_buf.spice
.include {ROOT}/circuits/phase_path.spice
.param vdd={vdd}

vdd vdd 0 {vdd}
vdd_osc vdd_osc 0 {c['vdd_osc']}
vramp ramp 0 pulse(0 1 0 {TREF - 1e-12:.6e} 1p 0 {TREF:.6e})
{reference_source(c, edges, stop)}
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
{fixed_controls(c, None)}

* oscillator and divider fitted at this corner
xosc vdd 0 vctrl ramp r div_raw th osc_div fc={ftarget:.8e} f0={fit['f0']:.8e} k1={fit['k1']:.6e}
+ k2={fit['k2']:.6e} vfit={fit['vfit']:.4f} nratio={ratio:.8f} tref={TREF:.4e} cpin={c['vctrl_pin']:.4e}
+ thold={HOLD * TREF:.4e}
xdrive1 div_mid div_raw vdd 0 sg13g2_inv_1
xdrive2 div_clk div_mid vdd 0 sg13g2_inv_2
cw_div_clk div_clk 0 20f
{residue_source()}

* transistor phase path
xphase vdd vdd_osc 0 ref_in div_clk vctrl early ref_clk ib_vco ib_buf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9 l_bypass
+ l_icp0 l_icp1 l_icp2 l_icp3 l_icp4 l_icp5 l_icp6 l_force0 l_force1 l_en
+ l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 win_lo win_hi
+ phase_path
xload_win_lo win_lo_n win_lo vdd 0 sg13g2_inv_1
xload_win_hi win_hi_n win_hi vdd 0 sg13g2_inv_1
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=10u l=1u
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=10u l=1u
xload_ref_clk ref_clk_n ref_clk vdd 0 sg13g2_inv_1
xload_early early_n early vdd 0 sg13g2_inv_1
{logic_lines(c, c['dir_settle'], outputs)}
.ic v(xosc.psi)={psi0:.6f} {filter_preset(fit['preset'], 'xphase', vdd)}
{spice.bias_nodeset(c, 'xphase.xbias')}
.option itl1=1000

.control
tran 10p {stop:.6e} 0 100p
wrdata settle.txt v(xphase.ref_pfd) v(xphase.div_dtc) v(vctrl) i(v.xphase.vprobe)
.endc
.end
"""


def filter_preset(vctrl, phase_instance, vdd):
    """Filter nodes at the preset vctrl, both PFD states cleared as in lock, and the DTC's
    ramp nodes reset.

    The DTC's ramp and bridge nodes see only capacitors and off transistors while div_clk is
    low, so the operating point fails unless they are held at the level that their reset gives.
    """
    nodes = [f"{phase_instance}.vcp"] + [f"{phase_instance}.xlf.{node}" for node in FILTER_INTERNAL]
    states = " ".join(f"v({phase_instance}.xpfd.{flop}.{node})={level * vdd:g}"
                      for flop in PFD_FLOPS for node, level in PFD_CLEAR.items())
    ramps = " ".join(f"v({phase_instance}.xdtc.{node})={vdd:g}" for node in DTC_RAMP_NODES)
    return " ".join(f"v({node})={vctrl:.5f}" for node in nodes) + f" v(vctrl)={vctrl:.5f} {states} {ramps}"


FILTER_INTERNAL = ["zero"]
# both kit flip-flops of the PFD cleared, master and slave, whatever level their clock starts at
PFD_FLOPS = ["xff_up", "xff_dn"]
PFD_CLEAR = {"net5": 0, "net2": 1, "net6": 1, "net4": 0}
DTC_RAMP_NODES = ["x", "y"]
VCTRL_PIN = 15e-15


def start_edges(divided, ref_delay):
    """Reference source edges that meet the divided edges of the hold at the PFD, each
    placed so that its own phase error is zero."""
    divided = np.asarray(divided, dtype=float)
    if divided.size > 1:
        raise MeasureError(f"{divided.size} divided edges during the hold, expected one at most")
    edges = [float(t - ref_delay) for t in divided]
    if any(t < REF_EDGE for t in edges):
        raise MeasureError("the divided edge of the hold comes before a reference edge can meet it")
    return edges


def settling_run(c, fit, dtc_fit):
    _, _, ratio, _ = row_ratio()
    folder = c["dir_settle"]
    tvco = TREF / ratio
    # psi sets where the first divided edge falls: late by PHASE_STEP
    psi0 = 1 + (dtc_fit["d0"] - PHASE_STEP) / tvco
    stop = (SETTLE_CYCLES + 1.5) * TREF

    # div_clk is held high from the start, so the DTC fires once before the first counted
    # edge; without a reference edge beside it the PFD sinks current until the first
    # counted reference edge and pulls vctrl far from its preset
    spice.run(settling_deck(c, fit, dtc_fit, psi0, HOLD * TREF), "probe", folder)
    data = np.array(spice.read_table(Path(folder) / "settle.txt", 8))
    early = start_edges(crossings(data[:, 0], data[:, 3], c["vdd"] / 2, +1), c["ref_delay"])

    spice.run(settling_deck(c, fit, dtc_fit, psi0, stop, early), "settle", folder)
    return settled_record(c, folder)


def settled_record(c, folder):
    """Phase errors, lock point and pump signs of the settling run's record in folder."""
    data = np.array(spice.read_table(Path(folder) / "settle.txt", 8))
    t = data[:, 0]
    ref = crossings(t, data[:, 1], c["vdd"] / 2, +1)
    div = crossings(t, data[:, 3], c["vdd"] / 2, +1)
    # the pair of the hold is not a counted cycle
    ref = ref[ref > HOLD * TREF]
    errors = pair_edges(ref, div)
    spread, mean = lock_error(errors)
    starts = np.minimum(ref, ref + errors) - 0.5e-9
    stops = np.maximum(ref, ref + errors) + 1.5e-9
    keep = stops < t[-1]
    charge = charges(t, data[:, 7], starts[keep], stops[keep])
    lock_point = zero_charge_point(errors[keep], charge, mean)
    wrong, judged = sign_errors(errors[keep], charge, lock_point)
    return {"ref": ref, "errors": errors, "spread": spread, "mean": mean, "drift": settle_drift(errors),
            "lock_point": lock_point,
            "sign_errors": wrong, "judged": judged, "t": t, "vctrl": data[:, 5],
            "vctrl_end": float(data[-1, 5])}


def top_deck(c, setting, vctrl, ref_edges, stop, folder, saves):
    _, _, ratio, _ = row_ratio()
    vdd = c["vdd"]
    outputs = ["p3", "p2", "p1", "p0"] + [f"c{i}" for i in range(9, -1, -1)] + ["bypass"]
    return f"""* whole synthesizer on transistors
{spice.includes(c)}
.include {ROOT}/circuits/ref_buf.spice
.include {ROOT}/circuits/phase_path.spice
.include {ROOT}/circuits/divider.spice
.include {ROOT}/circuits/pll_top.spice
.param vdd={vdd}

vdd vdd 0 {vdd}
vdd_osc vdd_osc 0 {c['vdd_osc']}
{reference_source(c, ref_edges, stop)}
vrst rst_n 0 pwl(0 0 0.5n 0 0.55n {vdd})
{fixed_controls(c, setting)}

xtop vdd vdd_osc 0 ref_in clk_out vctrl early ref_clk div_clk win_lo win_hi
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9 l_bypass
+ l_icp0 l_icp1 l_icp2 l_icp3 l_icp4 l_icp5 l_icp6 l_force0 l_force1 l_en
+ l_trim0 l_trim1 l_trim2 l_trim3 l_trim4
+ l_b0 l_b1 l_b2 l_bank0 l_bank1 l_bank2 l_t0 l_t1 l_t2 l_t3 l_p0 l_p1 l_p2 l_p3
+ pll_top
cload_clk_out clk_out 0 100f
xload_win_lo win_lo_n win_lo vdd 0 sg13g2_inv_1
xload_win_hi win_hi_n win_hi vdd 0 sg13g2_inv_1
xload_ref_clk ref_clk_n ref_clk vdd 0 sg13g2_inv_1
xload_early early_n early vdd 0 sg13g2_inv_1
{logic_lines(c, folder, outputs)}
.ic {filter_preset(vctrl, 'xtop.xphase', vdd)}

* a differential charge kick starts the ring from its balanced operating point, long
* before the first counted cycle
ikick xtop.ring_p xtop.ring_n pulse(0 200u 20p 20p 20p 100p)
{spice.bias_nodeset(c, 'xtop.xphase.xbias')}
.option itl1=1000

.control
tran 1p {stop:.6e} 0 {TREF / ratio / 50:.4e}
wrdata top.txt {' '.join(saves)}
.endc
.end
"""


TOP_SAVES = {"vco": "v(xtop.cml_p)-v(xtop.cml_n)", "div_clk": "v(div_clk)", "div_dtc": "v(xtop.xphase.div_dtc)",
             "ref_pfd": "v(xtop.xphase.ref_pfd)", "pump": "i(v.xtop.xphase.vprobe)",
             "p0": "v(xtop.p0)", "p1": "v(xtop.p1)", "p2": "v(xtop.p2)", "p3": "v(xtop.p3)",
             "idd": "i(vdd)", "idd_osc": "i(vdd_osc)", "vctrl": "v(vctrl)"}


def top_run(c, setting, vctrl, ref_edges, stop, name, extra=None):
    """One transistor run; extra adds named vectors to the saved ones."""
    folder = Path(c["dir_top"])
    saves = TOP_SAVES | (extra or {})
    spice.run(top_deck(c, setting, vctrl, ref_edges, stop, folder, list(saves.values())), name, folder)
    data = np.array(spice.read_table(folder / "top.txt", 2 * len(saves)))
    return {key: data[:, 2 * k + 1] for k, key in enumerate(saves)} | {"t": data[:, 0]}


class DividerSilent(MeasureError):
    """The divider chain on transistors gives no div_clk edge at all."""


def transistor_run(c, setting, vctrl, offset, ref_delay, cycles, step=0.0, lock_point=None, extra=None):
    """Reference cycles on transistors, started from preset filter voltages.

    The first pass holds the reference low to find the divided edges that the
    reset leaves. Later passes place the reference at each divided edge less
    the expected phase error, first for the edges before the logic's first
    falling edge, then every period from the first edge with a launched code.
    A step makes the divided edges late by that much from the first period on.
    """
    _, _, ratio, ftarget = row_ratio()
    vdd = c["vdd"]

    # a short probe first, since div_clk mostly falls within the first period
    for probe in PROBE_TIMES:
        run = top_run(c, setting, vctrl, [], probe, "probe")
        falls = crossings(run["t"], run["div_clk"], vdd / 2, -1)
        if falls.size:
            break
    else:
        raise DividerSilent(f"div_clk did not fall within {PROBE_TIMES[-1] * 1e9:g} ns")
    early_edges = [t for t in crossings(run["t"], run["div_dtc"], vdd / 2, +1) if t < falls[0]]
    ref_edges = [t - offset - ref_delay for t in early_edges]

    if ref_edges:
        run = top_run(c, setting, vctrl, ref_edges, falls[0] + 1.5 * TREF, "align")
    div = crossings(run["t"], run["div_dtc"], vdd / 2, +1)
    first = div[div > falls[0]]
    if first.size == 0:
        raise MeasureError("no divided edge after the first falling edge of div_clk")
    start = first[0]
    # the period after start counts the logic's reset modulus with a residue of zero, so the
    # divided edges after it come (RESET_MODULUS - N) oscillator periods early
    shift = (RESET_MODULUS - ratio) / ftarget
    ref_edges += [start - offset - ref_delay - step + k * TREF + (shift if k else 0.0) for k in range(cycles + 2)]
    stop = start + (cycles + 0.75) * TREF

    run = top_run(c, setting, vctrl, ref_edges, stop, "cycles", extra)
    t = run["t"]
    ref = crossings(t, run["ref_pfd"], vdd / 2, +1)
    div = crossings(t, run["div_dtc"], vdd / 2, +1)
    ref = ref[ref > start - TREF / 2][:cycles + 1]
    errors = pair_edges(ref, div)
    charge = charges(t, run["pump"], np.minimum(ref, ref + errors) - 0.5e-9,
                     np.minimum(np.maximum(ref, ref + errors) + 1.5e-9, t[-1]))
    wrong_sign, judged = sign_errors(errors, charge, offset if lock_point is None else lock_point)

    div_clk = crossings(t, run["div_clk"], vdd / 2, +1)
    div_clk = div_clk[div_clk > start - TREF / 2]
    vco = crossings(t, run["vco"], 0.0, +1)
    # p launched on a falling edge counts from the next rising edge on
    bits = [np.interp(div_clk[:-1] + 0.5e-9, t, run[f"p{i}"]) > vdd / 2 for i in range(4)]
    expected = 16 + sum(bits[i].astype(int) << i for i in range(4))
    wrong_count, counts = count_errors(vco, div_clk, list(expected))
    falls_checked = crossings(t, run["div_clk"], vdd / 2, -1)
    falls_checked = falls_checked[falls_checked > start - TREF / 2]
    if falls_checked.size == 0:
        raise MeasureError("div_clk did not fall in the checked cycles")
    p_edges = np.concatenate([crossings(t, run[f"p{i}"], vdd / 2, direction)
                              for i in range(4) for direction in (+1, -1)])
    p_delays = launch_delays(falls_checked, p_edges[p_edges > falls_checked[0]])

    window = (t >= start) & (t <= ref[-1])
    power = -(np.trapezoid(run["idd"][window], t[window]) * vdd
              + np.trapezoid(run["idd_osc"][window], t[window]) * c["vdd_osc"]) / (t[window][-1] - t[window][0])
    return run | {"ref": ref, "errors": errors, "charge": charge, "wrong_sign": wrong_sign, "judged": judged,
                  "wrong_count": wrong_count, "counts": counts, "expected": expected, "power": power,
                  "start": start, "first_fall": float(falls[0]), "p_delays": p_delays}


def ref_buf_lines(c, edges, stop):
    """ref_buf behind the reference source, with the PFD's flip-flop, the sampler's inverter and
    the logic's clock pin as its loads."""
    return [
        reference_source(c, edges, stop).rstrip("\n"),
        "xref vdd 0 ref_in ref_pfd ref_bbs ref_clk ref_buf",
        "xload_pfd q q_n ref_pfd vdd reset_b vdd 0 sg13g2_dfrbp_1",
        "xload_bbs bbs_n ref_bbs vdd 0 sg13g2_inv_2",
        "xload_clk clk_n ref_clk vdd 0 sg13g2_inv_1",
        "vreset reset_b 0 0",
    ]


def measure_ref_delay(c, folder):
    """Delay from the reference source's edge to the PFD's input, with its loads."""
    vdd = c["vdd"]
    edges = [2e-9, 2e-9 + TREF]
    deck = f"""* reference buffer delay
{spice.includes(c)}
.include {ROOT}/circuits/ref_buf.spice
vdd vdd 0 {vdd}
{chr(10).join(ref_buf_lines(c, edges, 2 * TREF))}
.control
tran 1p {2 * TREF:.4e} 0 2p
wrdata ref.txt v(ref_pfd)
.endc
.end
"""
    spice.run(deck, "ref_delay", folder)
    data = np.array(spice.read_table(Path(folder) / "ref.txt", 2))
    rising = crossings(data[:, 0], data[:, 1], vdd / 2, +1)
    if rising.size != len(edges):
        raise MeasureError(f"{rising.size} reference edges at the PFD, expected {len(edges)}")
    return float(np.mean(rising - np.array(edges)))


def prepare(c):
    """Block measurements at this corner that the loop runs are built from."""
    base = Path(c["dir"])
    c["dir_settle"] = base / "settle"
    c["dir_top"] = base / "top"
    block_ports(Path(c["netlist"]).read_text())

    oscillator = measure_oscillator(c, base / "oscillator")
    for setting, value in sorted(oscillator["settings"].items()):
        spice.figure(f"setting{setting}_ghz", value / 1e9)
    spice.figure("setting", oscillator["setting"])
    spice.figure("vctrl_preset", oscillator["preset"])
    spice.figure("kvco_mhz_per_v", oscillator["kvco"] / 1e6)
    c["icp_code"] = pump_setting(oscillator["kvco"])
    spice.figure("icp_code", c["icp_code"])

    dtc_fit = measure_dtc(c, base / "dtc")
    c["gain"] = dtc_fit["gain"]
    c["vctrl_pin"] = VCTRL_PIN
    spice.figure("dtc_d0_ps", dtc_fit["d0"] * 1e12)
    spice.figure("dtc_lsb_ps", dtc_fit["lsb"] * 1e12)
    spice.figure("dtc_gain_steps", dtc_fit["gain"])

    c["ref_delay"] = measure_ref_delay(c, base / "reference")
    spice.figure("ref_delay_ps", c["ref_delay"] * 1e12)
    return oscillator, dtc_fit


def wide_pump(c, folder, code, voltage):
    """The model's pump fit with its charge curve measured out to the phase step."""
    from model import fit

    charge = fit.run_pump(c, folder, code, voltage, MODEL_CHARGE_ERRORS)
    up, down = fit.outer_currents(*zip(*charge))
    return {"code": code, "charge": charge, "iup": up, "idn": down, "gain": fit.charge_slope(*zip(*charge))}


def model_blocks(c, oscillator, folder):
    """The model's pump charge curve, filter and DTC table at this corner.

    The oscillator fit and pump code are this bench's own.
    """
    from model import fit

    folder = Path(folder)
    lf = fit.measure_filter(c, folder / "filter")
    return {
        "pump": wide_pump(c, folder / "pump", c["icp_code"], oscillator["preset"]),
        "filter": {"r1": lf.r1, "c1": lf.c1, "c2": lf.c2, "r3": lf.r3, "c3": lf.c3},
        "dtc": fit.measure_dtc(c, folder / "dtc"),
    }


def model_response(c, oscillator, blocks, step, cycles, folder):
    """Phase-error response of the behavioural model to a phase step."""
    nint, frac, ratio, _ = row_ratio()
    from model import fit, loop_model

    params = {
        "ratio": ratio, "nint": nint, "frac": frac,
        "oscillator": {key: oscillator[key] for key in ("f0", "k1", "k2", "vfit", "preset", "kvco", "setting")}
        | {"cpin": 0.0},
        **blocks,
        # the sampler only steers the gain trim, which the step response leaves off
        "sampler": {"offset": 0.0},
        "force_levels": tuple(fit.FORCE_LEVELS.values()),
    }
    return loop_model.phase_step_response(params, step, cycles, Path(folder) / "run")


def plot(settled, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(settled["ref"] * 1e6, settled["errors"] * 1e12, ".", markersize=2)
    top.set_ylabel("PFD phase error (ps)")
    top.grid(True, alpha=0.3)
    step = max(1, settled["t"].size // 4000)
    bottom.plot(settled["t"][::step] * 1e6, settled["vctrl"][::step] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def cpu_seconds():
    return spice.cpu_seconds()


def joined(executor, future):
    """Result of a side run, with its process ended so that its CPU time is counted."""
    try:
        return future.result()
    finally:
        executor.shutdown(wait=True)


def compare_with_model(c, oscillator, settled, blocks):
    """Agreement of the model with the settling run, printed as agreement_pct.

    blocks gives the result of model_blocks when called. A failure of the model leaves out
    this figure alone, so that the row model_agreement fails as not measured while the
    transistor rows keep theirs.
    """
    before = cpu_seconds()
    try:
        # Both records are taken from the lock point, where the pump's charge per cycle is zero.
        # The mean of the last cycles is not used, since the filter's zero leaves a slow tail
        # of several percent of the step there.
        transistor = settled["errors"] - settled["lock_point"]
        folder = Path(c["dir"]) / "model"
        response = model_response(c, oscillator, blocks(), transistor[0], transistor.size, folder)
        np.savetxt(folder / "records.txt", np.column_stack([transistor, response]),
                   header="settling run and model, phase error from the lock point (s)")
        spice.figure("model_step_ps", transistor[0] * 1e12)
        spice.figure("agreement_pct", agreement(transistor, response, transistor[0]))
    except Exception as error:  # noqa: BLE001
        print(f"no model agreement: {type(error).__name__}: {error}", file=sys.stderr)
    spice.figure("model_cpu_s", cpu_seconds() - before)


def main():
    c = spice.corner()
    oscillator, dtc_fit = prepare(c)

    # The model's block runs go alongside the settling run, in a process of their own so
    # that their CPU time is counted once the process ends, in model_cpu_s.
    side = ProcessPoolExecutor(max_workers=1)
    blocks = side.submit(model_blocks, c, oscillator, Path(c["dir"]) / "model")
    start_cpu = cpu_seconds()

    settled = settling_run(c, oscillator, dtc_fit)
    plot(settled, Path(c["dir"]) / "lock.png")
    spice.figure("initial_error_ps", (settled["errors"][0] - settled["mean"]) * 1e12)
    spice.figure("settled_mean_ps", settled["mean"] * 1e12)
    spice.figure("settle_drift_ps", settled["drift"] * 1e12)
    spice.figure("lock_point_ps", settled["lock_point"] * 1e12)
    spice.figure("settle_sign_errors", settled["sign_errors"])
    spice.figure("settle_judged_cycles", settled["judged"])
    spice.figure("vctrl_settled", settled["vctrl_end"])
    spice.figure("lock_error_ps", settled["spread"] * 1e12)
    spice.figure("settle_cpu_s", cpu_seconds() - start_cpu)

    compare_with_model(c, oscillator, settled, lambda: joined(side, blocks))

    start_cpu = cpu_seconds()
    try:
        cycles = transistor_run(c, oscillator["setting"], settled["vctrl_end"], settled["mean"], c["ref_delay"],
                                CHECK_CYCLES, lock_point=settled["lock_point"])
    except DividerSilent as silent:
        # a chain that never divides counts every cycle wrong; the settling figures above still stand
        print(f"loop bench: {silent}, so every checked cycle counts wrong", file=sys.stderr)
        spice.figure("check_count_errors", CHECK_CYCLES)
        spice.figure("check_cpu_s", cpu_seconds() - start_cpu)
        spice.figure("cycle_errors", CHECK_CYCLES)
        spice.figure("cpu_s", cpu_seconds())
        return 0
    spice.figure("first_fall_ns", cycles["first_fall"] * 1e9)
    if cycles["p_delays"].size:
        spice.figure("p_launch_min_ps", float(cycles["p_delays"].min()) * 1e12)
        spice.figure("p_launch_max_ps", float(cycles["p_delays"].max()) * 1e12)
    spice.figure("check_count_errors", cycles["wrong_count"])
    spice.figure("check_sign_errors", cycles["wrong_sign"])
    spice.figure("check_judged_cycles", cycles["judged"])
    spice.figure("check_error_max_ps", float(np.max(np.abs(cycles["errors"] - settled["mean"]))) * 1e12)
    spice.figure("check_cpu_s", cpu_seconds() - start_cpu)
    spice.figure("cycle_errors", cycles["wrong_count"] + cycles["wrong_sign"])
    spice.figure("power_mw", cycles["power"] * 1e3)
    spice.figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
