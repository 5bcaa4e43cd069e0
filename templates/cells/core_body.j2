{#- ============================================================================
    core_body.j2   devices of the reference core, for iref_core and iref_top
    ============================================================================ -#}
{%- from "devices.j2" import device as unit_device %}
{%- macro core_devices(cell, units, refn, refp) %}
{%- macro device(name, drain, gate, source) %}{{ unit_device(cell, units, name, drain, gate, source) }}{% endmacro %}
{%- for side in ("a", "b") %}

* ----------------------------------------------------------------------------
* beta-multiplier {{ side | upper }}, K2/K1 = {{ "%g" | format(cell.devices[side ~ "_m2"].m / cell.devices[side ~ "_m1"].m) }}
* ----------------------------------------------------------------------------
{{- device(side ~ "_mp1", side ~ "_p1", side ~ "_pbias", "VDD") }}
{{- device(side ~ "_mp1c", side ~ "_ncas", side ~ "_pcas", side ~ "_p1") }}
{{- device(side ~ "_mp2", side ~ "_pbias", side ~ "_pbias", "VDD") }}
{{- device(side ~ "_mp2c", side ~ "_pcas", side ~ "_pcas", side ~ "_pbias") }}
{{- device(side ~ "_mp3", side ~ "_p3", side ~ "_pbias", "VDD") }}
{{- device(side ~ "_mp3c", side ~ "_g5", side ~ "_pcas", side ~ "_p3") }}
{{- device(side ~ "_m1c", side ~ "_ncas", side ~ "_ncas", side ~ "_nbias") }}
{{- device(side ~ "_m1", side ~ "_nbias", side ~ "_nbias", "VSS") }}
{{- device(side ~ "_m2c", side ~ "_pcas", side ~ "_ncas", side ~ "_d2") }}
{{- device(side ~ "_m2", side ~ "_d2", side ~ "_nbias", side ~ "_s2") }}
{{- device(side ~ "_m5", side ~ "_s2", side ~ "_g5", "VSS") }}
{{- device(side ~ "_m6", side ~ "_g5", side ~ "_g5", "VSS") }}

* start-up: the inverter senses NBIAS and its output pulls the mirror's
* cascode diode down while the loop is off; the kick capacitor lifts the
* output on every rise of VDD, because after a short interruption NBIAS
* comes back charged while g5 does not
{{- device(side ~ "_sun", side ~ "_su", side ~ "_nbias", "VSS") }}
{{- device(side ~ "_sup", side ~ "_su", side ~ "_su", "VDD") }}
{{- device(side ~ "_supd", side ~ "_pcas", side ~ "_su", "VSS") }}
{{- device(side ~ "_suk", "VDD", side ~ "_su", "VDD") }}
{%- endfor %}

* ----------------------------------------------------------------------------
* subtraction, alpha I_A into x less beta I_B out of x
* ----------------------------------------------------------------------------
{{- device("alpha", "a_copy", "a_pbias", "VDD") }}
{{- device("alphac", "x", "a_pcas", "a_copy") }}
{{- device("beta", "b_copy", "b_pbias", "VDD") }}
{{- device("betac", "sb", "b_pcas", "b_copy") }}
{{- device("subdc", "sb", "sb", "sbm") }}
{{- device("subd", "sbm", "sbm", "VSS") }}
{{- device("subc", "x", "sb", "sx") }}
{{- device("sub", "sx", "sbm", "VSS") }}

* ----------------------------------------------------------------------------
* outputs, IREFN sinks and IREFP sources output_ratio times the core
* ----------------------------------------------------------------------------
{{- device("outndc", "x", "x", "xm") }}
{{- device("outnd", "xm", "xm", "VSS") }}
{{- device("outnc", refn, "x", "on") }}
{{- device("outn", "on", "xm", "VSS") }}
{{- device("outn1c", "y", "x", "on1") }}
{{- device("outn1", "on1", "xm", "VSS") }}
{{- device("outpdc", "y", "y", "ym") }}
{{- device("outpd", "ym", "ym", "VDD") }}
{{- device("outpc", refp, "y", "op") }}
{{- device("outp", "op", "ym", "VDD") }}
{%- endmacro %}
