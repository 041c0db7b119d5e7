{{ title }}
* The {{ kind }}-TCD's main device, source and bulk at 0 V, in two copies:
* M1 diode-connected with {{ current_a }} A forced through it (0.1 uA x W/L); prints vt_v = V(gate).
* M2 at a drain-source voltage of {{ vds_v }} V with its gate swept from 0 to {{ vgs_stop_v }} V;
* writes V(g2) and the drain current for the max-gm extraction.
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp_c }}

{% if kind == "n" %}
I1 0 dg {{ current_a }}
{% else %}
I1 dg 0 {{ current_a }}
{% endif %}
{{ diode }}
VD d2 0 {{ vds_v }}
VG g2 0 0
{{ transfer }}

.control
set num_threads=1
op
let vt_v = v(dg)
print vt_v
dc VG 0 {{ vgs_stop_v }} {{ vgs_step_v }}
write waves.raw v(g2) i(VD)
.endc
.end
