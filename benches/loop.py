"""Closed loop at one corner in the two-run form.

The settling run has a behavioural oscillator and divider fitted at this corner,
with every other block as transistors and the code path through d_cosim. The
second run is the whole synthesizer on transistors for ten reference cycles,
started in lock from the settled state of the first.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from waveform import MeasureError  # noqa: E402

ROOT = spice.ROOT
TREF = 8e-9
NINT = int(os.environ.get("SIGNOFF_NINT", "28"))
FRAC = int(os.environ.get("SIGNOFF_FRAC", "524289"))
M = 2**20
RATIO = NINT + FRAC / M
FTARGET = RATIO / TREF

PHASE_STEP = 100e-12
SETTLE_CYCLES = 200
LOCK_WINDOW = 32
CHECK_CYCLES = 10
SIGN_DEADBAND = 2e-12
ICP_UNIT = 12.5e-6
ICP_DESIGN = 50e-6
KVCO_DESIGN = 24e6 * RATIO
VCTRL_LOW, VCTRL_HIGH = 0.35, 0.85
BAND_VCTRL = 0.6
BAND_STOP = 1.05
FIT_VCTRL = [0.45, 0.55, 0.65, 0.75]
FIT_TIME = 12e-9
FIT_SKIP = 4e-9
REF_EDGE = 50e-12
REF_SOURCE_OHMS = 50
LOGIC_DELAY = 20e-12

COSIM = ROOT / "build/cosim/loop_cosim.vvp"
LOGIC_OUTPUTS = ["p3", "p2", "p1", "p0"] + [f"c{i}" for i in range(9, -1, -1)] + ["bypass"] + \
    [f"r{i}" for i in range(13, -1, -1)]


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


# decks

def logic_lines(c, folder, outputs):
    """d_cosim instance of the code path and the bridges around it."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    vvp = Path(folder) / "loop_cosim.vvp"
    if not COSIM.exists():
        raise spice.SimulationError(f"{COSIM} is missing: run make")
    vvp.write_bytes(COSIM.read_bytes())
    vdd = c["vdd"]
    levels = " ".join(f"l_{name}" for name in outputs)
    return f"""
abridge_in [div_clk rst_n early] [d_div_clk d_rst_n d_early] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [d_div_clk d_rst_n d_early] [{" ".join(f"d_{name}" for name in LOGIC_OUTPUTS)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp" "+nint={NINT}" "+frac={FRAC}" "+gain={c['gain']:.4f}"]
abridge_out [{" ".join(f"d_{name}" for name in outputs)}] [{levels}] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise={LOGIC_DELAY} t_fall={LOGIC_DELAY}
"""


def pump_code(kvco):
    """Pump code that holds Icp Kvco / N at its design value."""
    if not kvco > 0:
        raise MeasureError(f"oscillator gain {kvco:g} Hz/V is not positive")
    return int(min(15, max(0, round(ICP_DESIGN * KVCO_DESIGN / kvco / ICP_UNIT) - 1)))


def fixed_controls(c, band):
    """Register settings of the loop runs: pump code, no force, bias on, band."""
    vdd = c["vdd"]
    code = c.get("icp_code", 3)
    settings = {f"icp{i}": (code >> i) & 1 for i in range(4)}
    settings.update({"force0": 0, "force1": 0, "en": 1})
    if band is not None:
        settings.update({f"b{i}": (band >> i) & 1 for i in range(3)})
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


def oscillator_fit_deck(c, band, vctrl_points, stop):
    """The oscillator with its real loads: vco_buf, the divider and out_buf."""
    vdd = c["vdd"]
    lines = [f"* oscillator fit, band {band}", spice.includes(c), f".include {ROOT}/circuits/divider.spice",
             f"vdd vdd 0 {vdd}", f"vdd_osc vdd_osc 0 {c['vdd_osc']}", fixed_controls(c, band),
             f"vset_p3 l_p3 0 {vdd}", f"vset_p2 l_p2 0 {vdd}", "vset_p1 l_p1 0 0", "vset_p0 l_p0 0 0"]
    saves = []
    for k, vctrl in enumerate(vctrl_points):
        lines += [
            f"vtune{k} tune{k} 0 {vctrl}",
            f"rtune{k} tune{k} vctrl{k} 10k",
            f"xbias{k} vdd_osc 0 en{k} ib_vco{k} ib_buf{k} ib_cp{k} vlo{k} vmid{k} vhi{k} bias",
            f"xb_en{k} en{k} l_en vdd 0 sg13g2_buf_2",
            f"xb_b0_{k} b0_{k} l_b0 vdd 0 sg13g2_buf_2",
            f"xb_b1_{k} b1_{k} l_b1 vdd 0 sg13g2_buf_2",
            f"xb_b2_{k} b2_{k} l_b2 vdd 0 sg13g2_buf_2",
            f"xb_p0_{k} p0_{k} l_p0 vdd 0 sg13g2_buf_2",
            f"xb_p1_{k} p1_{k} l_p1 vdd 0 sg13g2_buf_2",
            f"xb_p2_{k} p2_{k} l_p2 vdd 0 sg13g2_buf_2",
            f"xb_p3_{k} p3_{k} l_p3 vdd 0 sg13g2_buf_2",
            f"xcp_load{k} ib_cp{k} ib_cp{k} 0 0 sg13_lv_nmos w=1u l=2u",
            f"xvco{k} vdd_osc 0 vctrl{k} ib_vco{k} b0_{k} b1_{k} b2_{k} ring_p{k} ring_n{k} ring_vco",
            f"xvbuf{k} vdd_osc 0 ib_buf{k} ring_p{k} ring_n{k} cml_p{k} cml_n{k} vco_buf",
            f"xdiv{k} vdd 0 cml_p{k} cml_n{k} p0_{k} p1_{k} p2_{k} p3_{k} div_clk{k} divider",
            f"xout{k} vdd 0 cml_p{k} cml_n{k} clk_out{k} out_buf",
            f"cout{k} clk_out{k} 0 100f",
            f"ikick{k} ring_p{k} ring_n{k} pulse(0 200u 20p 20p 20p 100p)",
            spice.bias_nodeset(c, f"xbias{k}"),
        ]
        saves.append(f"v(cml_p{k})-v(cml_n{k})")
    lines += [".option itl1=1000", ".control", f"tran 1p {stop:.4e} 0 {1 / FTARGET / 50:.4e}",
              f"wrdata fit.txt {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def frequency(times, values, skip):
    rising = crossings(times, values, 0.0, +1)
    rising = rising[rising > skip]
    if rising.size < 10:
        raise MeasureError(f"{rising.size} oscillator cycles after {skip:g} s, too few to measure")
    return (rising.size - 1) / (rising[-1] - rising[0])


def measure_oscillator(c, folder):
    """Band for the target frequency and the fitted tuning curve there.

    Bands are measured from band 0 upwards, as band search does, until one
    runs clearly above the target.
    """
    folder = Path(folder)
    at_middle = {}
    for band in range(8):
        spice.run(oscillator_fit_deck(c, band, [BAND_VCTRL], FIT_TIME), f"band{band}", folder)
        data = spice.read_table(folder / "fit.txt", 2)
        t, v = np.array(data).T
        at_middle[band] = frequency(t, v, FIT_SKIP)
        if at_middle[band] > BAND_STOP * FTARGET:
            break
    band = pick_band(at_middle, FTARGET)

    # one deck a point, since several bias cells in one deck defeat the operating point
    measured = []
    for k, vctrl in enumerate(FIT_VCTRL):
        spice.run(oscillator_fit_deck(c, band, [vctrl], FIT_TIME), f"tuning{k}", folder)
        t, v = np.array(spice.read_table(folder / "fit.txt", 2)).T
        measured.append(frequency(t, v, FIT_SKIP))
    fit = fit_tuning(FIT_VCTRL + [BAND_VCTRL], measured + [at_middle[band]], FTARGET)
    if not VCTRL_LOW <= fit["preset"] <= VCTRL_HIGH:
        raise MeasureError(f"preset vctrl {fit['preset']:.3f} V outside {VCTRL_LOW} to {VCTRL_HIGH} V")
    fit.update(band=band, bands=at_middle, points=list(zip(FIT_VCTRL, measured)))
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


def settling_deck(c, fit, dtc_fit, psi0, stop):
    vdd = c["vdd"]
    edges = [(k + 0.5) * TREF for k in range(1, int(stop / TREF))]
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
xosc vdd 0 vctrl ramp r div_raw th osc_div fc={FTARGET:.8e} f0={fit['f0']:.8e} k1={fit['k1']:.6e}
+ k2={fit['k2']:.6e} vfit={fit['vfit']:.4f} nratio={RATIO:.8f} tref={TREF:.4e} cpin={c['vctrl_pin']:.4e}
+ thold={0.875 * TREF:.4e}
xdrive1 div_mid div_raw vdd 0 sg13g2_inv_1
xdrive2 div_clk div_mid vdd 0 sg13g2_inv_2
cw_div_clk div_clk 0 20f
{residue_source()}

* transistor phase path
xphase vdd vdd_osc 0 ref_in div_clk vctrl early ref_clk ib_vco ib_buf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9 l_bypass l_icp0 l_icp1 l_icp2 l_icp3 l_force0 l_force1 l_en
+ phase_path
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
    """Filter nodes at the preset vctrl, and both PFD states cleared as in lock."""
    nodes = [f"{phase_instance}.vcp"] + [f"{phase_instance}.xlf.{node}" for node in FILTER_INTERNAL]
    states = " ".join(f"v({phase_instance}.xpfd.{flop}.{node})={level * vdd:g}"
                      for flop in PFD_FLOPS for node, level in PFD_CLEAR.items())
    return " ".join(f"v({node})={vctrl:.5f}" for node in nodes) + f" v(vctrl)={vctrl:.5f} {states}"


FILTER_INTERNAL = ["zero"]
# both kit flip-flops of the PFD cleared, master and slave, whatever level their clock starts at
PFD_FLOPS = ["xff_up", "xff_dn"]
PFD_CLEAR = {"net5": 0, "net2": 1, "net6": 1, "net4": 0}
VCTRL_PIN = 15e-15


def settling_run(c, fit, dtc_fit):
    folder = c["dir_settle"]
    tvco = TREF / RATIO
    # psi sets where the first divided edge falls: late by PHASE_STEP
    psi0 = 1 + (dtc_fit["d0"] - PHASE_STEP) / tvco
    stop = (SETTLE_CYCLES + 1.5) * TREF
    spice.run(settling_deck(c, fit, dtc_fit, psi0, stop), "settle", folder)
    data = np.array(spice.read_table(Path(folder) / "settle.txt", 8))
    t = data[:, 0]
    ref = crossings(t, data[:, 1], c["vdd"] / 2, +1)
    div = crossings(t, data[:, 3], c["vdd"] / 2, +1)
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


def top_deck(c, band, vctrl, ref_edges, stop, folder, saves):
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
{fixed_controls(c, band)}

xtop vdd vdd_osc 0 ref_in clk_out vctrl early ref_clk div_clk
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9 l_bypass l_icp0 l_icp1 l_icp2 l_icp3 l_force0 l_force1 l_en
+ l_b0 l_b1 l_b2 l_p0 l_p1 l_p2 l_p3
+ pll_top
cload_clk_out clk_out 0 100f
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
tran 1p {stop:.6e} 0 {TREF / RATIO / 50:.4e}
wrdata top.txt {' '.join(saves)}
.endc
.end
"""


TOP_SAVES = ["v(xtop.cml_p)-v(xtop.cml_n)", "v(div_clk)", "v(xtop.xphase.div_dtc)", "v(xtop.xphase.ref_pfd)",
             "i(v.xtop.xphase.vprobe)", "v(xtop.p0)", "v(xtop.p1)", "v(xtop.p2)", "v(xtop.p3)",
             "i(vdd)", "i(vdd_osc)", "v(vctrl)"]


def top_run(c, band, vctrl, ref_edges, stop, name):
    folder = Path(c["dir_top"])
    spice.run(top_deck(c, band, vctrl, ref_edges, stop, folder, TOP_SAVES), name, folder)
    data = np.array(spice.read_table(folder / "top.txt", 2 * len(TOP_SAVES)))
    return {name: data[:, 2 * k + 1] for k, name in
            enumerate(["vco", "div_clk", "div_dtc", "ref_pfd", "pump", "p0", "p1", "p2", "p3",
                       "idd", "idd_osc", "vctrl"])} | {"t": data[:, 0]}


def transistor_run(c, band, vctrl, offset, ref_delay, cycles, step=0.0, lock_point=None):
    """Reference cycles on transistors, started from preset filter voltages.

    The first pass holds the reference low to find the divided edges that the
    reset leaves. Later passes place the reference at each divided edge less
    the expected phase error, first for the edges before the logic's first
    falling edge, then every period from the first edge with a launched code.
    A step makes the divided edges late by that much from the first period on.
    """
    vdd = c["vdd"]
    probe = 3 * TREF

    run = top_run(c, band, vctrl, [], probe, "probe")
    falls = crossings(run["t"], run["div_clk"], vdd / 2, -1)
    if falls.size == 0:
        raise MeasureError("div_clk did not fall within three reference periods")
    early_edges = [t for t in crossings(run["t"], run["div_dtc"], vdd / 2, +1) if t < falls[0]]
    ref_edges = [t - offset - ref_delay for t in early_edges]

    if ref_edges:
        run = top_run(c, band, vctrl, ref_edges, probe, "align")
    div = crossings(run["t"], run["div_dtc"], vdd / 2, +1)
    first = div[div > falls[0]]
    if first.size == 0:
        raise MeasureError("no divided edge after the first falling edge of div_clk")
    start = first[0]
    ref_edges += [start - offset - ref_delay - step + k * TREF for k in range(cycles + 2)]
    stop = start + (cycles + 0.75) * TREF

    run = top_run(c, band, vctrl, ref_edges, stop, "cycles")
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

    window = (t >= start) & (t <= ref[-1])
    power = -(np.trapezoid(run["idd"][window], t[window]) * vdd
              + np.trapezoid(run["idd_osc"][window], t[window]) * c["vdd_osc"]) / (t[window][-1] - t[window][0])
    return {"ref": ref, "errors": errors, "charge": charge, "wrong_sign": wrong_sign, "judged": judged,
            "wrong_count": wrong_count, "counts": counts, "expected": expected, "power": power,
            "t": t, "vctrl": run["vctrl"]}


def measure_ref_delay(c, folder):
    """Delay from the reference source's edge to the PFD's input, with its loads."""
    vdd = c["vdd"]
    edges = [2e-9, 2e-9 + TREF]
    deck = f"""* reference buffer delay
{spice.includes(c)}
.include {ROOT}/circuits/ref_buf.spice
vdd vdd 0 {vdd}
{reference_source(c, edges, 2 * TREF)}
xref vdd 0 ref_in ref_pfd ref_bbs ref_clk ref_buf
xload_pfd q q_n ref_pfd vdd reset_b vdd 0 sg13g2_dfrbp_1
xload_bbs bbs_n ref_bbs vdd 0 sg13g2_inv_2
xload_clk clk_n ref_clk vdd 0 sg13g2_inv_1
vreset reset_b 0 0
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

    oscillator = measure_oscillator(c, base / "oscillator")
    for band, value in sorted(oscillator["bands"].items()):
        spice.figure(f"band{band}_ghz", value / 1e9)
    spice.figure("band", oscillator["band"])
    spice.figure("vctrl_preset", oscillator["preset"])
    spice.figure("kvco_mhz_per_v", oscillator["k1"] / 1e6)
    c["icp_code"] = pump_code(oscillator["k1"])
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
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    c = spice.corner()
    oscillator, dtc_fit = prepare(c)
    measured_cpu = cpu_seconds()

    settled = settling_run(c, oscillator, dtc_fit)
    settle_cpu = cpu_seconds() - measured_cpu
    plot(settled, Path(c["dir"]) / "lock.png")
    spice.figure("initial_error_ps", (settled["errors"][0] - settled["mean"]) * 1e12)
    spice.figure("settled_mean_ps", settled["mean"] * 1e12)
    spice.figure("settle_drift_ps", settled["drift"] * 1e12)
    spice.figure("lock_point_ps", settled["lock_point"] * 1e12)
    spice.figure("settle_sign_errors", settled["sign_errors"])
    spice.figure("settle_judged_cycles", settled["judged"])
    spice.figure("vctrl_settled", settled["vctrl_end"])
    spice.figure("settle_cpu_s", settle_cpu)

    cycles = transistor_run(c, oscillator["band"], settled["vctrl_end"], settled["mean"], c["ref_delay"],
                            CHECK_CYCLES, lock_point=settled["lock_point"])
    spice.figure("check_count_errors", cycles["wrong_count"])
    spice.figure("check_sign_errors", cycles["wrong_sign"])
    spice.figure("check_judged_cycles", cycles["judged"])
    spice.figure("check_error_max_ps", float(np.max(np.abs(cycles["errors"] - settled["mean"]))) * 1e12)
    spice.figure("check_cpu_s", cpu_seconds() - measured_cpu - settle_cpu)

    spice.figure("lock_error_ps", settled["spread"] * 1e12)
    spice.figure("cycle_errors", cycles["wrong_count"] + cycles["wrong_sign"])
    spice.figure("power_mw", cycles["power"] * 1e3)
    spice.figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
