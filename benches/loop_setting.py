import random
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import spice  # noqa: E402
from waveform import MeasureError, crossings  # noqa: E402
from model import pump_code, replay  # noqa: E402

VMID = 0.6
DTC_TABLE_SEED = 7
KVCO_STEP = 0.05
SOURCE_OHMS = 10e3

SEARCH_SETTLE = 8e-9
SEARCH_RECORD = 3e-9
SEARCH_STEP = 4e-12


# ring at one coarse setting

def subckt_pins(netlist, name):
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.I | re.M)
    if not found:
        raise MeasureError(f"{netlist} holds no subcircuit {name}")
    return found.group(1).split()


def ring_settings(c):
    pins = subckt_pins(c["netlist"], "ring_vco")
    return 64 if "bank0" in pins else 8


def ring_lines(c, setting, vctrl, tail_step=0.0, sense=False):
    """Ring, its bias and its real loads at one coarse setting, vctrl through the filter's resistor.
    tail_step adds a steady current into the ring's ibias pin; sense puts a zero-volt source
    between the bias cell's ib_vco output and that pin, read as a voltage on node sense."""
    pins = subckt_pins(c["netlist"], "ring_vco")
    nodes = {"vdd_osc": "vdd_ring", "vss": "0", "vctrl": "vctrl", "ibias": "ib_vco", "outp": "rp", "outn": "rn"}
    band, bank = setting % 8, setting // 8
    controls = {f"b{k}": (band >> k) & 1 for k in range(3)}
    controls.update({f"bank{k}": (bank >> k) & 1 for k in range(3)})
    controls.update(spice.trim_bits())
    for pin in pins:
        if pin not in nodes and pin not in controls:
            raise MeasureError(f"ring_vco pin {pin} is not known to the ring deck")
    used = [pin for pin in controls if pin in pins]
    vdd = c["vdd"]
    lines = [
        spice.includes(c),
        f"vring vdd_ring 0 {c['vdd_osc']}",
        f"vosc vdd_osc 0 {c['vdd_osc']}",
        f"vdd vdd 0 {vdd}",
        f"ven en_in 0 {vdd}",
        "xen en en_in vdd 0 sg13g2_buf_2",
    ]
    for pin in used:
        lines += [f"v{pin}_in {pin}_in 0 {vdd * controls[pin]:g}", f"x{pin} {pin} {pin}_in vdd 0 sg13g2_buf_2"]
    lines += [
        f"vset vset 0 {vctrl}",
        f"rset vset vctrl {SOURCE_OHMS:g}",
        f"xbias vdd_osc 0 en {'ib_bias' if sense else 'ib_vco'} ib_buf ib_cp vlo vmid vhi bias",
        "xring " + " ".join(nodes.get(pin, pin) for pin in pins) + " ring_vco",
        "xbuf vdd_osc 0 ib_buf rp rn op on vco_buf",
        "* pump reference diode and ladder taps",
        "xload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "clo vlo 0 20f",
        "cmid vmid 0 20f",
        "chi vhi 0 20f",
        "* one divider and one output-buffer input pair on each buffer output",
        "xl1a l1n op l1t 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xl1b l1p on l1t 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xl2a l2n op l2t 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xl2b l2p on l2t 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "rl1n vdd l1n 2k", "rl1p vdd l1p 2k", "rl2n vdd l2n 2k", "rl2p vdd l2p 2k",
        "rl1t l1t 0 1k", "rl2t l2t 0 1k",
        "cwp op 0 10f", "cwn on 0 10f",
        # plain Newton from the nodesets never converges on this deck and spends its thousand
        # iterations first, so the operating point goes straight to gmin stepping
        ".option itl1=1000 gminfactor=2 noopiter",
        spice.bias_nodeset(c, "xbias") + " v(vlo)=0.35 v(vmid)=0.6 v(vhi)=0.85",
    ]
    if sense:
        lines += ["vsense ib_bias ib_vco 0", "hsense sense 0 vsense 1"]
    if tail_step:
        lines.append(f"itail_step 0 ib_vco dc {tail_step:.6e}")
    return lines


def start_kick():
    # a CML ring sits at its balanced operating point until kicked
    return "istart rp rn pulse(0 200u 20p 20p 20p 100p)"


def frequency_run(c, folder, setting, vctrl, tail_step=0.0):
    name = f"ring_s{setting}_v{round(vctrl * 1000)}" + (f"_i{round(tail_step * 1e9)}" if tail_step else "")
    data = f"{name}.txt"
    stop = SEARCH_SETTLE + SEARCH_RECORD
    lines = [f"* ring frequency, setting {setting}, vctrl {vctrl:g} V, {tail_step:g} A more into ibias"] + \
        ring_lines(c, setting, vctrl, tail_step) + [
        start_kick(),
        ".options method=trap",
        ".control",
        f"tran {SEARCH_STEP:.4g} {stop:.4g} 0 {SEARCH_STEP:.4g}",
        f"wrdata {data} v(rp)-v(rn)",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines) + "\n", name, Path(folder) / name)
    rows = np.array(spice.read_table(Path(folder) / name / data, 2))
    edges = np.array(crossings(rows[:, 0].tolist(), rows[:, 1].tolist(), 0.0, +1, SEARCH_SETTLE))
    if edges.size < 4:
        raise MeasureError(f"{name}: the ring does not oscillate")
    return (edges.size - 1) / (edges[-1] - edges[0])


def pick_setting(c, folder, target):
    """Coarse setting whose frequency at Vmid is closest to the target, by bisection."""
    best, measured = loop.bisect_setting(lambda s: frequency_run(c, folder, s, VMID), target, ring_settings(c))
    return best, measured[best]


# pump code

def pump_setting(kvco, ratio):
    """Pump code from the oscillator gain, held at full scale below the code's range as the
    logic's own code is, and the loop gain that it gives."""
    try:
        code = pump_code.pump_code(kvco, ratio)
    except ValueError:
        if not kvco / ratio < pump_code.KVCO_PER_N_MIN:
            raise
        code = pump_code.CODE_MAX
    return code, pump_code.loop_gain(code, kvco, ratio)


def measure_dtc(c, folder):
    """Delay of every 32nd code at this corner, each edge after an unrelated code as in the loop,
    linear between them."""
    import dtc
    codes = list(range(0, dtc.FULL_SCALE, 32)) + [dtc.FULL_SCALE]
    random.Random(DTC_TABLE_SEED).shuffle(codes)
    delays = dtc.delays(c, folder, codes)
    return replay.Dtc.from_table(dtc.code_table(codes, delays))
