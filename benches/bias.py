"""Bias cell: output currents, ladder, power and start-up after en rises."""

import sys

import spice

EN_RISE = 0.5e-6
STOP = 4e-6
SETTLED = 0.01

OUTPUTS = ["ib_vco", "ib_buf", "ib_cp"]
LADDER = ["vlo", "vmid", "vhi"]


def deck(c, analysis, en_source):
    return f"""* bias bench
{spice.includes(c)}
.temp {c['temp']}

vdd_osc vdd_osc 0 {c['vdd_osc']}
vdd vdd 0 {c['vdd']}
{en_source}
xen en en_in vdd 0 sg13g2_buf_2

xbias vdd_osc 0 en ib_vco ib_buf ib_cp vlo vmid vhi bias

* copies of the receiving blocks' input diodes
vsense_vco ib_vco load_vco 0
xload_vco load_vco load_vco 0 0 sg13_lv_nmos w=2u l=1u
vsense_buf ib_buf load_buf 0
xload_buf load_buf load_buf 0 0 sg13_lv_nmos w=2u l=1u
vsense_cp ib_cp load_cp 0
xload_cp load_cp load_cp 0 0 sg13_lv_nmos w=2u l=1u

* ladder loads
vpreset preset 0 0.6
xload_lo vlo preset 0 rppd w=1u l=38u
xload_mid vmid preset 0 rppd w=1u l=38u
xload_hi vhi preset 0 rppd w=1u l=38u

.control
{analysis}
.endc
.end
"""


def main():
    c = spice.corner()
    folder = c["dir"]
    vectors = "i(vsense_vco) i(vsense_buf) i(vsense_cp) v(vlo) v(vmid) v(vhi) i(vdd_osc) v(en)"

    op_analysis = f"op\nwrdata {folder / 'op.txt'} {vectors}"
    spice.run(deck(c, op_analysis, f"ven en_in 0 {c['vdd']}"), "bias_op", folder)
    op = spice.read_table(folder / "op.txt", 16)[0][1::2]

    # en rises at 0.5 us, so the first part also shows the off state
    pulse = f"ven en_in 0 pulse(0 {c['vdd']} {EN_RISE} 30p 30p 1 2)"
    tran_analysis = f"tran 2n {STOP} 0 5n\nwrdata {folder / 'tran.txt'} {vectors}"
    spice.run(deck(c, tran_analysis, pulse), "bias_tran", folder)
    table = spice.read_table(folder / "tran.txt", 16)
    times = [row[0] for row in table]
    rows = [row[1::2] for row in table]

    # trap rings on the capacitive part of the sensed currents, alternating from step to step,
    # so the currents are judged on the mean of neighbouring samples
    rows = [[(a + b) / 2 for a, b in zip(first, second)] for first, second in zip(rows, rows[1:])]
    times = times[1:]

    en_time = next((t for t, row in zip(times, rows) if row[7] > c["vdd"] / 2), None)
    if en_time is None:
        raise spice.SimulationError("en never rose")
    off = [row for t, row in zip(times, rows) if t < EN_RISE]
    off_current = max(max(abs(value) for value in row[:3]) for row in off)

    late = 0.0
    for t, row in zip(times, rows):
        if any(abs(row[k] - op[k]) > SETTLED * abs(op[k]) for k in range(3)):
            late = t
    start = max(late - en_time, 0.0)
    if late >= times[-1]:
        start = STOP - en_time

    with open(folder / "bias_summary.txt", "w") as summary:
        summary.write(f"off-state current {off_current * 1e6:.4g} uA\n")
        summary.write(f"transient end: " + " ".join(f"{v:.6g}" for v in rows[-1]) + "\n")

    for name, value in zip(OUTPUTS, op[:3]):
        spice.figure(f"{name}_ua", value * 1e6)
    for name, value in zip(LADDER, op[3:6]):
        spice.figure(f"{name}_v", value)
    spice.figure("power_mw", -op[6] * c["vdd_osc"] * 1e3)
    spice.figure("start_us", start * 1e6)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"bias bench: {error}", file=sys.stderr)
        sys.exit(1)
