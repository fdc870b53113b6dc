* behavioural loop: ideal DTC, PFD and pump, the real filter values and the code path
.include ../../benches/behavioural.spice
.param tref=8n

vdd vdd 0 1.2
vramp ramp 0 pulse(0 1 0 {tref-1p} 1p 0 {tref})
vrst rst 0 pwl(0 0 1n 0 1.01n 1.2)

* 28.5 x 125 MHz, 600 MHz/V, 1 ps LSB, so G = 8000
xosc vdd 0 vctrl ramp r div_clk th osc_div fc=3.5625e9 f0=3.5625e9 k1=6e8 k2=0 vfit=0.6 nratio=28.5
xphase vdd 0 ramp th code vcp early phase_ideal d0=100p lsb=1p icp=50u

* filter, first cut
r1 vcp n1 11k
c1 n1 0 40p
c2 vcp 0 1.3p
r3 vcp vctrl 10k
c3 vctrl 0 0.3p

* code path
abridge_in [div_clk rst early] [d_div_clk d_rst d_early] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
alogic [d_div_clk d_rst d_early] [p3 p2 p1 p0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 bypass
+ r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp" "+nint=28" "+frac=524289" "+gain=8000"]
abridge_out [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+ [a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
bcode code 0 V = 512*v(a9)+256*v(a8)+128*v(a7)+64*v(a6)+32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0)
bresidue r 0 V = (-8192*v(q13)+4096*v(q12)+2048*v(q11)+1024*v(q10)+512*v(q9)+256*v(q8)+128*v(q7)
+ +64*v(q6)+32*v(q5)+16*v(q4)+8*v(q3)+4*v(q2)+2*v(q1)+v(q0))/8192

* 100 ps phase step at the start
.ic v(xosc.psi)=0.9875 v(vctrl)=0.6 v(vcp)=0.6 v(n1)=0.6

.control
tran 20p 3u 0 20p uic
let error_ps = (v(xphase.thd) - 0.5) * 8000
meas tran error_start_ps find error_ps at=20.5n
meas tran error_end_ps find error_ps at=2996.5n
meas tran error_max_end_ps max error_ps from=2740n to=3000n
meas tran error_min_end_ps min error_ps from=2740n to=3000n
.endc
.end
