* {{ model }} L = {{ l }} um: unit pairs for the mismatch Monte Carlo
* ============================================================================
* pairs.sp   diode-connected unit pairs of one device and length
* ============================================================================
* Rendered by truebias.matching from {{ template }}.
* Every device carries its own current, set per square by the one control
* voltage, and the nominal device xn has mismatch off.
{% macro feed(node) %}{% if kind == "nmos" %}0 {{ node }}{% else %}{{ node }} 0{% endif %}{% endmacro %}

.option seed = {{ seed }}
.lib cornerMOShv.lib {{ section }}
{% if not geometry %}

* The kit also draws W and L of every instance, once per instance and
* whatever m is. Those draws are zeroed here so that the pairs show the
* delvto and factuo terms alone. The later .param takes precedence.
.param {{ prefix }}_dw_mm = 0
.param {{ prefix }}_dl_mm = 0
{% endif %}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

vctl ctl 0 0

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------

xn n n 0 0 {{ model }} w={{ w }}u l={{ l }}u mm_ok=0
gn {{ feed("n") }} ctl 0 {{ gain }}
{% for k in range(samples) %}
xa{{ k }} a{{ k }} a{{ k }} 0 0 {{ model }} w={{ w }}u l={{ l }}u
xb{{ k }} b{{ k }} b{{ k }} 0 0 {{ model }} w={{ w }}u l={{ l }}u
ga{{ k }} {{ feed("a" ~ k) }} ctl 0 {{ gain }}
gb{{ k }} {{ feed("b" ~ k) }} ctl 0 {{ gain }}
{% endfor %}

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1
option numdgt = 12
{% for density in densities %}

alter vctl dc = {{ density }}
op
echo "mc_bias {{ loop.index0 }} {{ density }}"
print @n.xn.n{{ model }}[gm] @n.xn.n{{ model }}[ids]
{% for k in range(samples) %}
print v(a{{ k }}) v(b{{ k }})
{% endfor %}
{% endfor %}

echo "mc_drawn"
print @n.xa0.n{{ model }}[w] @n.xa0.n{{ model }}[l]
.endc

.end
