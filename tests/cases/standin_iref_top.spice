* standin_iref_top: behavioural stand-in for iref_top, for the bench tests only
* ============================================================================
* standin_iref_top.spice   iref_top figures set by parameters
* ============================================================================
* Each source ISRCk drives srck_i0 out of its pin and each sink ISNKk draws
* snkk_i0 into its pin (A at 27 C and 3.3 V), with a linear temperature
* coefficient _tc (1/C), line slope _line (1/V) and white noise current
* _noise (A/rtHz at 27 C) of its own. VDD draws sup_i besides the four
* sources. Each loop holds s2 at n U_T ln(ratio) and g5 at its own value,
* both moving linearly with temperature.
*
* In a transient each output is off until its own _start time, then
* (1 + _dev) times its operating value, raised by the factor 1 + ex1_h over
* ex1_w from ex1_t and 1 + ex2_h over ex2_w from ex2_t, and by 1 + x_gain
* v(x), where x decays through 100 us from any voltage that it starts at.
* The loops hold n_end and g5_end there, so 0 and 0 is a dead loop. From
* down_t, halfway down the supply's fall, each output is off until
* _restart after back_t, where the supply returns, and then
* (1 + _restart_dev) times its operating value, and the loops hold
* n_restart and g5_restart.

.subckt iref_top VDD VSS ISRC1 ISRC2 ISRC3 ISRC4 ISNK1 ISNK2 ISNK3 ISNK4

* clock is 0 V at an operating point and near 1 V through a transient from
* 0 V (uic), which starts with the capacitor empty
vclock clocksource VSS 1
cclock clocksource clock 1
rclock clock VSS 1e9

* transient factor of each output
.func pulses() {1 + ex1_h*(time > ex1_t)*(time < ex1_t + ex1_w) + ex2_h*(time > ex2_t)*(time < ex2_t + ex2_w)}
.func wave(start, dev, restart, redev) {v(clock) > 0.5 ? (time < down_t ?
+ (time > start ? (1 + dev)*pulses()*(1 + x_gain*v(x)) : 0) : (time > back_t + restart ? 1 + redev : 0)) : 1}
.func held(op, last, restart) {v(clock) > 0.5 ? (time < down_t ? last : restart) : op}
.func drift(tc, line) {(1 + tc*(temper - 27))*(1 + line*(v(VDD, VSS) - 3.3))}

* sources
bsrc1 VDD ISRC1 i = src1_i0*drift(src1_tc, src1_line)*wave(src1_start, src1_dev, src1_restart, src1_restart_dev)
bsrc2 VDD ISRC2 i = src2_i0*drift(src2_tc, src2_line)*wave(src2_start, src2_dev, src2_restart, src2_restart_dev)
bsrc3 VDD ISRC3 i = src3_i0*drift(src3_tc, src3_line)*wave(src3_start, src3_dev, src3_restart, src3_restart_dev)
bsrc4 VDD ISRC4 i = src4_i0*drift(src4_tc, src4_line)*wave(src4_start, src4_dev, src4_restart, src4_restart_dev)

* sinks
bsnk1 ISNK1 VSS i = snk1_i0*drift(snk1_tc, snk1_line)*wave(snk1_start, snk1_dev, snk1_restart, snk1_restart_dev)
bsnk2 ISNK2 VSS i = snk2_i0*drift(snk2_tc, snk2_line)*wave(snk2_start, snk2_dev, snk2_restart, snk2_restart_dev)
bsnk3 ISNK3 VSS i = snk3_i0*drift(snk3_tc, snk3_line)*wave(snk3_start, snk3_dev, snk3_restart, snk3_restart_dev)
bsnk4 ISNK4 VSS i = snk4_i0*drift(snk4_tc, snk4_line)*wave(snk4_start, snk4_dev, snk4_restart, snk4_restart_dev)

* output noise, a resistor's thermal noise current copied out
rnsrc1 nsrc1 VSS {4*1.380649e-23*300.15/src1_noise**2}
vnsrc1 nsrc1 VSS 0
fnsrc1 VDD ISRC1 vnsrc1 1
rnsrc2 nsrc2 VSS {4*1.380649e-23*300.15/src2_noise**2}
vnsrc2 nsrc2 VSS 0
fnsrc2 VDD ISRC2 vnsrc2 1
rnsrc3 nsrc3 VSS {4*1.380649e-23*300.15/src3_noise**2}
vnsrc3 nsrc3 VSS 0
fnsrc3 VDD ISRC3 vnsrc3 1
rnsrc4 nsrc4 VSS {4*1.380649e-23*300.15/src4_noise**2}
vnsrc4 nsrc4 VSS 0
fnsrc4 VDD ISRC4 vnsrc4 1
rnsnk1 nsnk1 VSS {4*1.380649e-23*300.15/snk1_noise**2}
vnsnk1 nsnk1 VSS 0
fnsnk1 ISNK1 VSS vnsnk1 1
rnsnk2 nsnk2 VSS {4*1.380649e-23*300.15/snk2_noise**2}
vnsnk2 nsnk2 VSS 0
fnsnk2 ISNK2 VSS vnsnk2 1
rnsnk3 nsnk3 VSS {4*1.380649e-23*300.15/snk3_noise**2}
vnsnk3 nsnk3 VSS 0
fnsnk3 ISNK3 VSS vnsnk3 1
rnsnk4 nsnk4 VSS {4*1.380649e-23*300.15/snk4_noise**2}
vnsnk4 nsnk4 VSS 0
fnsnk4 ISNK4 VSS vnsnk4 1

* supply and start-up pull-ups
bsupply VDD VSS i = sup_i
ra_su a_su VSS 1meg
rb_su b_su VSS 1meg

* loop A
bas2 a_s2 VSS v = held(a_n + a_n_tc*(temper - 27), a_n_end, a_n_restart)*8.617333e-5*(temper + 273.15)*ln(a_ratio)
bag5 a_g5 VSS v = held(a_g5 + a_g5_tc*(temper - 27), a_g5_end, a_g5_restart)
ra_nbias a_nbias VSS 1meg
ra_pbias a_pbias VDD 1meg
ra_pcas a_pcas VDD 1meg

* loop B
bbs2 b_s2 VSS v = held(b_n + b_n_tc*(temper - 27), b_n_end, b_n_restart)*8.617333e-5*(temper + 273.15)*ln(b_ratio)
bbg5 b_g5 VSS v = held(b_g5 + b_g5_tc*(temper - 27), b_g5_end, b_g5_restart)
rb_nbias b_nbias VSS 1meg
rb_pbias b_pbias VDD 1meg
rb_pcas b_pcas VDD 1meg

* subtraction and output mirrors
rx x VSS 1meg
cx x VSS 100p
rxm xm VSS 1meg
ry y VDD 1meg
rym ym VDD 1meg
rsb sb VSS 1meg
rsbm sbm VSS 1meg

* distribution gate lines
rirefn irefn VDD 1meg
rpg pg VDD 1meg
rpf pf VDD 1meg
rirefp irefp VSS 1meg
rng ng VSS 1meg
rnf nf VSS 1meg
.ends iref_top
