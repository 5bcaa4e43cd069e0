* standin_ibias_tree_garbled: stand-in for ibias_tree with an unbalanced expression
* ============================================================================
* standin_ibias_tree_garbled.spice   a garbled ibias_tree stand-in
* ============================================================================
* Each source ISRCk drives srck_gain times the current that IREFN draws, and
* each sink ISNKk draws snkk_gain times the current fed into IREFP. An
* output keeps its current from _low to _high volts and loses 100 % of it
* per volt outside, and a notch of depth notch_depth takes it down between
* notch_low and notch_high. Each gate line is a resistor of rp or rn into a
* capacitor of cp or cn, with the diode a resistor of rd.

.subckt ibias_tree VDD VSS IREFN IREFP ISRC1 ISRC2 ISRC3 ISRC4 ISNK1 ISNK2 ISNK3 ISNK4

.func window(v, low, high) {1 - max(v - high, 0) - max(low - v, 0) - notch_depth*(v > notch_low)*(v < notch_high)}

* ----------------------------------------------------------------------------
* Gate lines
* ----------------------------------------------------------------------------

rdp VDD pg {rd}
vinp pg IREFN 0
rsp pg pf {rp}
ccp pf VDD {cp}

rdn ng VSS {rd}
vinn IREFP ng 0
rsn ng nf {rn}
ccn nf VSS {cn}

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------

bsrc1 VDD ISRC1 i = i(vinp)*src1_gain*window(v(ISRC1, VSS), src1_low, src1_high)
bsrc2 VDD ISRC2 i = i(vinp)*src2_gain*window(v(ISRC2, VSS), src2_low, src2_high)
bsrc3 VDD ISRC3 i = i(vinp)*src3_gain*window(v(ISRC3, VSS), src3_low, src3_high)
bsrc4 VDD ISRC4 i = i(vinp)*src4_gain*window(v(ISRC4, VSS), src4_low, src4_high)
bsnk1 ISNK1 VSS i = i(vinn)*snk1_gain*window(v(ISNK1, VSS), snk1_low, snk1_high)
bsnk2 ISNK2 VSS i = i(vinn)*snk2_gain*window(v(ISNK2, VSS), snk2_low, snk2_high)
bsnk3 ISNK3 VSS i = i(vinn)*snk3_gain*window(v(ISNK3, VSS), snk3_low, snk3_high)
bsnk4 ISNK4 VSS i = i(vinn)*snk4_gain*window(v(ISNK4, VSS), snk4_low, snk4_high

.ends ibias_tree
