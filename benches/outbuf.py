"""Output buffer at 3.6 GHz behind vco_buf: duty cycle, full-swing cycles and supply current."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from waveform import MeasureError, average, columns, duty  # noqa: E402

FREQUENCY = 3.6e9
RING_SWING = 0.15
RING_DROP = 0.175
RING_OHMS = 830
RING_FARADS = 150e-15
LOAD_FARADS = 100e-15
SETTLE = 8e-9
CYCLES = 24
STEPS_PER_CYCLE = 100
FULL_LOW = 0.1
FULL_HIGH = 0.9


# measurement

def full_swing_cycles(times, values, vdd, start, period):
    """Cycles of one period each after start that reach both 10% and 90% of vdd."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    if period <= 0 or start < times[0]:
        raise MeasureError("bad window")
    count = 0
    total = int((times[-1] - start) / period)
    for k in range(total):
        low = start + k * period
        high = low + period
        window = [v for t, v in zip(times, values) if low <= t < high]
        if not window:
            raise MeasureError(f"no samples in the cycle at {low:g}")
        if min(window) < FULL_LOW * vdd and max(window) > FULL_HIGH * vdd:
            count += 1
    return count, total


# deck

def divider_load():
    """The first divider cell's clock pairs: two of 10 um and two of 5 um on each side."""
    lines = []
    for k, width in enumerate((10, 10, 5, 5)):
        area = 0.34 * width
        sizes = f"as={area:.3g}p ad={area:.3g}p ps={2 * width + 0.68:.3g}u pd={2 * width + 0.68:.3g}u"
        lines += [f"xl{k}a l{k}n op l{k}t 0 sg13_lv_nmos w={width}u l=0.13u {sizes}",
                  f"xl{k}b l{k}p on l{k}t 0 sg13_lv_nmos w={width}u l=0.13u {sizes}",
                  f"rl{k}n vdd l{k}n 2k",
                  f"rl{k}p vdd l{k}p 2k",
                  f"rl{k}t l{k}t 0 {6000 // width}"]
    return "\n".join(lines)


def ring_front(c, frequency, positive, negative):
    """Ring stand-in through the ring's load resistance at nodes positive and negative, and the bias
    cell with its other loads."""
    common = c["vdd_osc"] - RING_DROP
    return [
        "* ring stand-in through the ring's load resistance",
        f"vrp {positive}_source 0 sin({common:.4f} {RING_SWING} {frequency:.6e} 0 0 0)",
        f"vrn {negative}_source 0 sin({common:.4f} {RING_SWING} {frequency:.6e} 0 0 180)",
        f"rrp {positive}_source {positive} {RING_OHMS}",
        f"rrn {negative}_source {negative} {RING_OHMS}",
        f"crp {positive} 0 {RING_FARADS:g}",
        f"crn {negative} 0 {RING_FARADS:g}",
        "",
        "* bias cell and its other loads",
        "xbias vdd_osc 0 en ib_vco ib_buf ib_cp vlo vmid vhi bias",
        "xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    ]


def deck(c, data, temp):
    vdd = c["vdd"]
    top = c["vdd_osc"]
    front = "\n".join(ring_front(c, FREQUENCY, "rp", "rn"))
    stop = SETTLE + CYCLES / FREQUENCY
    step = 1 / FREQUENCY / STEPS_PER_CYCLE
    temp_line = f".temp {temp:g}" if temp is not None else ""
    nodeset = spice.bias_nodeset(c, "xbias")
    return f"""* output buffer behind vco_buf
.include {c['header']}
{temp_line}
.include {c['netlist']}
.include {spice.STDCELL}

* supplies, the buffer's own sensed
vosc vdd_osc 0 {top}
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
ven en_in 0 {vdd}
xen en en_in vdd 0 sg13g2_buf_2

{front}

xbuf vdd_osc 0 ib_buf rp rn op on vco_buf
xdut vdd_dut 0 op on out out_buf

* the other loads of vco_buf
{divider_load()}
cwp op 0 10f
cwn on 0 10f
cout out 0 {LOAD_FARADS:g}

.option itl1=1000 gminfactor=2
{nodeset}

.control
tran {step:.4g} {stop:.6e} 0 {step:.4g}
wrdata {data} v(out) i(vdut)
.endc
.end
"""


def main():
    c = spice.corner()
    # a row's at = {temp = ...} reaches the command as SIGNOFF_TEMP
    temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None
    folder = c["dir"] / "outbuf"
    data = folder / "out.txt"
    spice.run(deck(c, data, temp), "outbuf", folder)

    table = columns(data, 4)
    times, out, current = table[0], table[1], table[3]
    period = 1 / FREQUENCY
    full, total = full_swing_cycles(times, out, c["vdd"], SETTLE, period)
    spice.figure("toggles", full)
    spice.figure("swing_ok", 1 if full == total else 0)

    # an output that stops toggling is a result of the bench, not a failed simulation: the duty
    # row then stays unmeasured and fails, and swing_ok reads 0
    try:
        spice.figure("duty_pct", 100 * duty(times, out, c["vdd"] / 2, SETTLE))
    except MeasureError as failure:
        print(f"no duty: {failure}", file=sys.stderr)
    span = SETTLE + int((times[-1] - SETTLE) * FREQUENCY) / FREQUENCY
    spice.figure("ma", average(times, [-i for i in current], SETTLE, span) * 1e3)
    spice.figure("cpu_s", spice.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError) as failure:
        print(f"outbuf bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
