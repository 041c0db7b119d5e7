{{ title }}
* The {{ kind }}-TCD's bias transistor, diode-connected, source at 0 V: its gate-drain node DG is swept
* from 0 to {{ vg_stop_v }} V for each body voltage from {{ vbs_start_v }} to {{ vbs_stop_v }} V.
* Writes V(dg), V(bb) and the device current for the sizing's I-V table.
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp_c }}

VG dg 0 0
VBB bb 0 0
{{ device }}

.control
set num_threads=1
dc VG 0 {{ vg_stop_v }} {{ vg_step_v }} VBB {{ vbs_start_v }} {{ vbs_stop_v }} {{ vbs_step_v }}
write waves.raw v(dg) v(bb) i(VG)
.endc
.end
