* ---------------------------------------------------------------------------
* loop_behavioural.sp: behavioural loop used to check filter and lock
* ---------------------------------------------------------------------------
* A development aid only: no bench that prints a figure uses it. The
* oscillator is a phase integrator, the PFD XSPICE flip-flops, the pump a
* controlled current. Run with ngspice -b loop_behavioural.sp.
.param vdd=0.7 fref=250e6 nratio=19 icp=47.5u
.param kvco=2.0e9 f0={nratio*fref*1.005} v0=0.35 rfilt=12k c1f=8.8p c2f=220f
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 0.35n 20p 20p {0.5/fref-20p} {1/fref})

* vco phase in cycles on a 1 F node
Gph 0 phase cur='f0 + kvco*(v(vctrl)-v0)'
Cph phase 0 1
Bfb fb 0 v='vdd*(0.5+0.5*tanh(20*sin(2*pi*v(phase)/nratio)))'

* pfd
Aadc [ref fb] [dref dfb] adc1
.model adc1 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
Aup dhi dref dlo drst dup dupb dff1
Adn dhi dfb dlo drst ddn ddnb dff1
Aand [dup ddn] drst and1
.model dff1 d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and1 d_and(rise_delay=50e-12 fall_delay=5e-12)
Ahi dhi pullup1
Alo dlo pulldown1
.model pullup1 d_pullup
.model pulldown1 d_pulldown
Adac [dup ddn] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)

* pump and filter
Gcp 0 vctrl cur='icp*(v(up)-v(dn))/vdd'
R1 vctrl c1 {rfilt}
C1 c1 0 {c1f}
C2 vctrl 0 {c2f}
.ic v(vctrl)=0.35 v(c1)=0.35 v(phase)=0
.options method=trap
.control
tran 1p 400n 0 2p uic
set wr_vecnames
set wr_singlescale
wrdata loop_behavioural.dat v(ref) v(fb) v(vctrl)
.endc
.end
