* standin_iref_core: behavioural stand-in for iref_core, for the bench tests only
* ============================================================================
* standin_iref_core.spice   iref_core figures set by parameters
* ============================================================================
* IREFN sinks n_i0 and IREFP sources p_i0 (A at 27 C and 3.3 V), each with
* a linear temperature coefficient (1/C) and line slope (1/V), and each
* with a white noise current of n_noise or p_noise (A/rtHz at 27 C). VDD
* draws sup_i besides IREFP and the two pull-ups, which push a_su_i and
* b_su_i into a_su and b_su. Each loop holds s2 at n U_T ln(ratio) and g5
* at its own value, both moving linearly with temperature.
*
* In a transient each output is off until its own start time,
* then (1 + tran_dev) times its operating value, raised by the factor
* 1 + ex1_h over ex1_w from ex1_t and 1 + ex2_h over ex2_w from ex2_t.
* The loops hold n_end and g5_end there, so 0 and 0 is a dead loop.

.subckt iref_core VDD VSS IREFN IREFP

* clock is 0 V at an operating point and near 1 V through a transient from
* 0 V (uic), which starts with the capacitor empty
vclock clocksource VSS 1
cclock clocksource clock 1
rclock clock VSS 1e9

* outputs
bn IREFN VSS i = n_i0*(1 + n_tc*(temper - 27))*(1 + n_line*(v(VDD, VSS) - 3.3))
+ *(v(clock) > 0.5 ? (time > n_start ? (1 + tran_dev)*(1 + ex1_h*(time > ex1_t)*(time < ex1_t + ex1_w)
+ + ex2_h*(time > ex2_t)*(time < ex2_t + ex2_w)) : 0) : 1)
bp VDD IREFP i = p_i0*(1 + p_tc*(temper - 27))*(1 + p_line*(v(VDD, VSS) - 3.3))
+ *(v(clock) > 0.5 ? (time > p_start ? (1 + tran_dev)*(1 + ex1_h*(time > ex1_t)*(time < ex1_t + ex1_w)
+ + ex2_h*(time > ex2_t)*(time < ex2_t + ex2_w)) : 0) : 1)

* output noise, a resistor's thermal noise current copied out
rnoisen noisen VSS {4*1.380649e-23*300.15/n_noise**2}
vnoisen noisen VSS 0
fnoisen IREFN VSS vnoisen 1
rnoisep noisep VSS {4*1.380649e-23*300.15/p_noise**2}
vnoisep noisep VSS 0
fnoisep VDD IREFP vnoisep 1

* supply and start-up pull-ups
bsupply VDD VSS i = sup_i
basu VDD a_su i = a_su_i
rasu a_su VSS 1meg
casu a_su VSS 10f
bbsu VDD b_su i = b_su_i
rbsu b_su VSS 1meg
cbsu b_su VSS 10f

* loop A
bas2 a_s2 VSS v = (v(clock) > 0.5 ? a_n_end : a_n + a_n_tc*(temper - 27))*8.617333e-5*(temper + 273.15)*ln(a_ratio)
bag5 a_g5 VSS v = v(clock) > 0.5 ? a_g5_end : a_g5 + a_g5_tc*(temper - 27)
ra_nbias a_nbias VSS 1meg
ra_pbias a_pbias VDD 1meg
ra_pcas a_pcas VDD 1meg

* loop B
bbs2 b_s2 VSS v = (v(clock) > 0.5 ? b_n_end : b_n + b_n_tc*(temper - 27))*8.617333e-5*(temper + 273.15)*ln(b_ratio)
bbg5 b_g5 VSS v = v(clock) > 0.5 ? b_g5_end : b_g5 + b_g5_tc*(temper - 27)
rb_nbias b_nbias VSS 1meg
rb_pbias b_pbias VDD 1meg
rb_pcas b_pcas VDD 1meg

* subtraction and output mirrors
rx x VSS 1meg
rxm xm VSS 1meg
ry y VDD 1meg
rym ym VDD 1meg
rsb sb VSS 1meg
rsbm sbm VSS 1meg
.ends iref_core
