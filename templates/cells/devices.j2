{#- ============================================================================
    devices.j2   unit device and capacitor lines of the cell netlists
    ============================================================================ -#}
{%- macro device(cell, units, name, drain, gate, source) %}
{%- set dev = cell.devices[name] %}
{%- set unit = units[dev.type] %}
{%- set bulk = "VDD" if dev.type == "pmos" else "VSS" %}
{%- for stage in range(dev.stack) %}
{%- set top = drain if stage == 0 else name ~ "_n" ~ stage %}
{%- set bottom = source if stage == dev.stack - 1 else name ~ "_n" ~ (stage + 1) %}
{%- set label = name if dev.stack == 1 else name ~ "_" ~ (stage + 1) %}
X{{ label }} {{ top }} {{ top if dev.diode else gate }} {{ bottom }} {{ bulk }} {{ unit.model }} w={{ unit.w }}u l={{ dev.l }}u ng=1 m={{ dev.m }}
{%- endfor %}
{%- endmacro %}

{%- macro dummy_lines(dummies) %}
{%- for dummy in dummies %}
Xdummy_{{ dummy.array }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.model }} w={{ dummy.w }}u l={{ dummy.l }}u ng=1 m={{ dummy.count }}
{%- endfor %}
{%- endmacro %}

{%- macro capacitor(cell, name) %}
{%- set cap = cell.caps[name] %}
{%- for index in range(cap.count) %}
{%- set label = name if cap.count == 1 else name ~ "_" ~ (index + 1) %}
XC{{ label }} {{ cap.top }} {{ cap.bottom }} cap_cmim w={{ cap.w }}u l={{ cap.l }}u
{%- endfor %}
{%- endmacro %}

{%- macro capacitors(cell) %}
{%- for name in cell.caps %}{{ capacitor(cell, name) }}{% endfor %}
{%- endmacro %}
