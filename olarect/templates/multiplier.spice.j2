{{ title }}
* Drives RF with {{ amplitude_v }} V at {{ frequency_hz }} Hz from an ideal source into a {{ stages }}-stage
* Greinacher multiplier: flying capacitors from RF to the odd nodes, storage capacitors from the even nodes
* to VSS, an n-TCD and a p-TCD per stage with their bulk switches, well ties where the design record draws
* them, and the junctions of every well at its drawn size. Every n-TCD's deep n-well is tied to VDD.
* Bias: {{ bias_words }}.
* Loads VDD with {{ load_ohm }} Ohm and nothing else.
* Starts from {{ start_words }} and runs {{ settle_cycles }} cycles, then two windows of {{ window_cycles }} cycles.
* Prints over the last window: vdd_v, pin_w, pout_w, pce_pct, each node's mean voltage and each TCD's bias
* ({{ bias_names }}); drift_pct is the change of vdd_v against the window before, and each well's
* window mean is printed for both windows.
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp_c }}

VRF rf 0 sin(0 {{ amplitude_v }} {{ frequency_hz }})
RL vdd 0 {{ load_ohm }}
{% for line in devices %}
{{ line }}
{% endfor %}
{% if ic %}

.ic {{ ic }}
{% endif %}

.control
set num_threads=1
save {{ saves }}
tran {{ step_s }} {{ stop_s }} 0 {{ step_s }}
meas tran vdd_early_v avg v(vdd) from={{ early_s }} to={{ window_s }}
meas tran vdd_v avg v(vdd) from={{ window_s }} to={{ stop_s }}
let p_in = -v(rf)*i(vrf)
let p_out = v(vdd)*v(vdd)/{{ load_ohm }}
meas tran pin_w avg p_in from={{ window_s }} to={{ stop_s }}
meas tran pout_w avg p_out from={{ window_s }} to={{ stop_s }}
{% for name, expression in means %}
let wave_{{ name }} = {{ expression }}
meas tran {{ name }} avg wave_{{ name }} from={{ window_s }} to={{ stop_s }}
{% endfor %}
{% for name, expression in early_means %}
let wave_{{ name }} = {{ expression }}
meas tran {{ name }} avg wave_{{ name }} from={{ early_s }} to={{ window_s }}
{% endfor %}
let pce_pct = 100*pout_w/pin_w
let drift_pct = 100*abs(vdd_v - vdd_early_v)/abs(vdd_v)
print pce_pct
print drift_pct
{% if waveforms %}
write waves.raw {{ saves }}
{% endif %}
.endc
.end
