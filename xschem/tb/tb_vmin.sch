v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Least-amplitude bench: rect5 into 500 kOhm on its operating branch. Each of four trials starts from the
design record's state settled at 500 mV into 500 kOhm, runs at the trial's amplitude for 900 RF cycles, then
two windows of 150; a trial reaches 1.0 V only when its last window does and moved 0.5 % or less against the
window before. 900 cycles hold the step response measured at tt, 27 C, 500 to 425 mV (within 0.5 % a window
after 500 cycles, time constant 102 cycles). The first trial is 400 mV, and each next one bisects the bracket
of the last pass and the last miss. vin_mv is the least amplitude that reached 1.0 V, with its own drift_pct.} -400 -500 0 0 0.3 0.3 {}
C {rect5_dut.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 100 20 0 0 {name=l3 lab=0}
C {devices/res.sym} 300 60 0 0 {name=RL value=500k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 300 90 0 0 {name=l7 lab=0}
C {devices/code_shown.sym} -400 200 0 0 {name=SOURCE only_toplevel=false value=".param amp_mv=400
BRF rf 0 V = \{amp_mv\}/1000 * sin(2*3.141592653589793*13.56e6*time)"}
C {devices/code_shown.sym} -400 300 0 0 {name=STATE only_toplevel=false value="tcleval($::rect5_junctions
$::rect5_ic_500k)"}
C {devices/code_shown.sym} 200 200 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
* Bracket of the search in mV: the floor is never run, the ceiling is the 500 mV operating state
set lo_mv = 200
set hi_mv = 500
set found_mv = 0
set found_drift = 0
set amp_mv = 400
foreach trial 1 2 3 4
  alterparam amp_mv = $amp_mv
  reset
  tran 7.374631e-10 8.849558e-05 0 7.374631e-10
  meas tran vout_w1 avg v(vdd) from=6.637168e-05 to=7.743363e-05
  meas tran vout_w2 avg v(vdd) from=7.743363e-05 to=8.849558e-05
  let trial_drift_pct = 100*abs(vout_w2 - vout_w1)/abs(vout_w2)
  let reached = (vout_w2 ge 1.0) * (trial_drift_pct le 0.5)
  echo trial_mv = $amp_mv
  let trial_vout = vout_w2
  print trial_vout
  print trial_drift_pct
  if reached
    set hi_mv = $amp_mv
    set found_mv = $amp_mv
    set found_drift = $&trial_drift_pct
  else
    set lo_mv = $amp_mv
  end
  let next_mv = ($lo_mv + $hi_mv)/2
  set amp_mv = $&next_mv
end
if $found_mv > 0
  echo vin_mv = $found_mv
  echo drift_pct = $found_drift
else
  echo no trial settled at 1.0 V or more
end
.endc"}
