* {{ model }} {{ corner }}: drain current, gm and gds against VGS
* ============================================================================
* sweep.sp   device sweep of one type at one process corner
* ============================================================================
* Rendered by truebias characterise from {{ template }}. Source and bulk
* are at ground.{% if kind == "pmos" %} Gate and drain are driven negative, so every figure is
* a magnitude.{% endif %}

.lib cornerMOShv.lib {{ section }}

vg g 0 0
vd d 0 0
{% for device in instances %}
{{ device.name }} d g 0 0 {{ model }} w={{ device.w }}u l={{ device.l }}u
{% endfor %}

.control
* this ngspice is built with OpenMP and ignores OMP_NUM_THREADS
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12
save {{ vectors | join(" ") }}

* one step past each end, so every stored point has a central difference
let table = 0
foreach temp_c {{ temps | join(" ") }}
  set temp = $temp_c
  foreach vds {{ vds | join(" ") }}
    alter vd dc = {{ sign }}$vds
    dc vg {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }}
    let table = table + 1
    echo "table $&table temp $temp_c vds $vds"
    wrdata sweep$&table {{ vectors | join(" ") }}
    destroy all
  end
end
.endc

.end
