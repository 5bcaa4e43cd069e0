{#- ============================================================================
    tree_body.j2   devices of the bias tree, for ibias_tree and iref_top
    ============================================================================ -#}
{%- from "devices.j2" import device as unit_device, capacitor %}
{%- macro tree_devices(cell, units, refn, refp) %}
{%- macro device(name, drain, gate, source) %}{{ unit_device(cell, units, name, drain, gate, source) }}{% endmacro %}

* ----------------------------------------------------------------------------
* sources: pMOS diode fed by IREFN, filtered gate pf, four copies
* ----------------------------------------------------------------------------
{{- device("tpd", "pg", "pg", "VDD") }}
{{- device("tpdc", refn, refn, "pg") }}
{{- device("tpr", "pf", refn, "pg") }}
{{- capacitor(cell, "cp") }}
{%- for k in range(1, 5) %}
{{- device("tps" ~ k, "ISRC" ~ k, "pf", "VDD") }}
{%- endfor %}

* ----------------------------------------------------------------------------
* sinks: nMOS diode fed by IREFP, filtered gate nf, four cascoded copies
* ----------------------------------------------------------------------------
{{- device("tnd", "ng", "ng", "VSS") }}
{{- device("tndc", refp, refp, "ng") }}
{{- device("tnr", "nf", refp, "ng") }}
{{- capacitor(cell, "cn") }}
{%- for k in range(1, 5) %}
{{- device("tns" ~ k, "ns" ~ k, "nf", "VSS") }}
{{- device("tnsc" ~ k, "ISNK" ~ k, refp, "ns" ~ k) }}
{%- endfor %}
{%- endmacro %}
