==================================
Second review of the plan: cases
==================================

The cases below were found by reading the plan and the specification. Each
was checked with the shortest simulation that shows it, and each held for the
plan as written.

1 M2 of each beta-multiplier is not cascoded
============================================

M2's drain sits one pMOS diode stack below VDD and follows the supply. The
loop turns a change of M2's current into a change of V_DS5, and the current
goes with V_DS5 squared, so the drain sensitivity is multiplied by
2 / ln(K2/K1). The subtraction then adds the two subcircuits' figures with a
gain of up to 2G - 1. The plan's core line budget of 1.0 %/V cannot hold.

Run: the line bench (benches/bmult_line.sp), made once, on copies of the rendered bmult_a
and bmult_b with M2C removed and M2's drain on pcas, schematic, tt, 27 C.

======== ============ ==============
Cell     Without M2C  With M2C
======== ============ ==============
bmult_a  12.8 %/V     0.049 %/V
bmult_b  29.9 %/V     0.085 %/V
======== ============ ==============

Mended: both cells cascode M2 with M2C, whose gate comes from the diode stack
of M1C and M1. The rows bmult_line_a and bmult_line_b of
signoff/nanobias.toml hold each subcircuit within 0.125 %/V at tt, ss_cold
and ff_hot on the extracted netlists. The sizer, not built yet, must carry the
loop factor 2 / ln(K2/K1) and the gain G in its line prediction, which the
pending row build:step:sizer says.

2 The mismatch figure can hide one output's sigma
=================================================

branch_dev_pct is the signed deviation of largest magnitude among the eight
outputs. When one output carries a fixed offset, it is the largest in nearly
every sample, and the row reads that output's small sigma.

Run: a NumPy draw of 100 000 samples, made once and not kept, with ISRC1 5 % above the other sources,
a sigma of 0.5 % on every source and 1.5 % on every sink, each deviation taken
against the mean of its kind. The row's statistic came to a sigma of 0.93 %
over all samples and a median of 0.45 % over 30-sample groups, while each sink
had 1.3 %. The row passes and four outputs miss 1 %.

Not built yet: the dc bench and mc500 must keep the row and also fail when
the sigma of any of the eight deviations printed under their own names is
above 1 %. The pending row build:step:mc500 says so.
