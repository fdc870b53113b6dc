* behavioural stand-ins of the loop benches
* ramp runs 0 to 1 over each reference period. psi is the oscillator's excess
* phase in cycles against fc = N fref, so no 3 GHz cycle is simulated.

* oscillator and divider, fitted to their benches at the corner
.subckt osc_div vdd vss vctrl ramp r div_clk th fc=3.5e9 f0=3.5e9 k1=5e8 k2=0 vfit=0.6 nratio=28.5 ddiv=0 tref=8n
+ cpin=0.1p thigh=0.875 edge=1.25m thold=-1n tedge=10p
cpin vctrl vss {cpin}
cpsi psi vss 1n
bpsi vss psi I = 1n*({f0} + {k1}*(v(vctrl)-{vfit}) + {k2}*(v(vctrl)-{vfit})*(v(vctrl)-{vfit}) - {fc})
bth th vss V = 0.5 + {ddiv}/{tref} + (v(r) - v(psi))/{nratio}
bwindow window vss V = 0.25*(1+tanh((v(ramp)-v(th))/{edge}))*(1+tanh(({thigh}-v(ramp))/{edge}))
* held high until thold, so the logic sees a falling edge before the first counted rising edge
bhold hold vss V = 0.5*(1-tanh((time-{thold})/{tedge}))
bdiv div_clk vss V = v(vdd)*(v(window) + v(hold) - v(window)*v(hold))
.ends osc_div

* dtc, pfd, pump and sampler as ideal elements, for the first behavioural loop
.subckt phase_ideal vdd vss ramp th code vcp early d0=100p lsb=1p icp=50u tref=8n edge=1.25m
bthd thd vss V = v(th) + ({d0} + v(code)*{lsb})/{tref}
bcp vss vcp I = {icp}*0.5*(tanh((v(ramp)-0.5)/{edge}) - tanh((v(ramp)-v(thd))/{edge}))
bbs early vss V = v(vdd)*0.5*(1+tanh((v(thd)-0.5)/{edge}))
.ends phase_ideal
