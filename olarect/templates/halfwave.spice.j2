{{ title }}
* Drives the {{ kind }}-TCD's {{ driven }} at node RF with {{ amplitude_v }} V at {{ frequency_hz }} Hz from an ideal source;
* its {{ output }} is the output OUT{{ " (negative)" if kind == "n" and driven == "cathode" else "" }}.
* The diode is the {{ kind }}-TCD's main device with its bulk switches, its well tie where the design record
* draws one, and its wells' junctions at their drawn sizes{{ (" (deep n-well on " ~ ("VSS" if deep_nwell == "0" else "OUT") ~ ")") if kind == "n" else "" }},
* with an ideal gate bias, {{ "VBN from the anode to the gate" if kind == "n" else "VBP from the gate to the cathode" }}; no bias branch.
* Loads OUT with {{ load_ohm }} Ohm and a {{ hold_pf }} pF hold capacitor to VSS.
* Prints, over {{ window_cycles }} RF cycles after {{ settle_cycles }} cycles of settling:
* vout_v (signed), pin_w, pout_w, pce_pct, vce = |vout_v| / {{ amplitude_v }} V, and drift_pct against the {{ window_cycles }} cycles before;
* the mean of each switched well ({{ wells | join(", ") }}) over both windows.
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp_c }}


VRF rf 0 sin(0 {{ amplitude_v }} {{ frequency_hz }})
{{ bias_line }}
{% for line in devices %}
{{ line }}
{% endfor %}
CL out 0 {{ hold_pf }}p
RL out 0 {{ load_ohm }}

.control
set num_threads=1
save v(rf) v(out) i(vrf){% for well in wells %} v({{ well }}){% endfor %}

tran {{ step_s }} {{ stop_s }} 0 {{ step_s }}
meas tran vout_early_v avg v(out) from={{ early_s }} to={{ window_s }}
meas tran vout_v avg v(out) from={{ window_s }} to={{ stop_s }}
let p_in = -v(rf)*i(vrf)
let p_out = v(out)*v(out)/{{ load_ohm }}
meas tran pin_w avg p_in from={{ window_s }} to={{ stop_s }}
meas tran pout_w avg p_out from={{ window_s }} to={{ stop_s }}
{% for well in wells %}
meas tran {{ well }}_early_v avg v({{ well }}) from={{ early_s }} to={{ window_s }}
meas tran {{ well }}_v avg v({{ well }}) from={{ window_s }} to={{ stop_s }}
{% endfor %}
let pce_pct = 100*pout_w/pin_w
let vce = abs(vout_v)/{{ amplitude_v }}
let drift_pct = 100*abs(vout_v - vout_early_v)/abs(vout_v)
print pce_pct
print vce
print drift_pct
{% if waveforms %}
write waves.raw v(rf) v(out) i(vrf)
{% endif %}
.endc
.end
