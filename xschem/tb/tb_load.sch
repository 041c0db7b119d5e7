v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load bench: rect5 at 500 mV, 13.56 MHz, into 180 kOhm, at -40, 27 and +60 C in turn, each from the
design record's solved state. The state (.ic) and the wells' junctions come from the kit's sizes.tcl.
Each temperature runs 750 RF cycles at 100 steps a cycle; vout is the mean of the last 150, drift_pct
its change against the 150 before, and vout_w1 and vout_w2 the two windows before it. A window of 150
cycles is longer than the slowest time constant measured so far, 131 cycles (SG13G2, tt, -40 C).} -400 -500 0 0 0.3 0.3 {}
C {rect5_dut.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 100 20 0 0 {name=l3 lab=0}
C {devices/vsource.sym} -300 60 0 0 {name=VRF value="sin(0 \{vdd\} 13.56meg)" savecurrent=false}
C {devices/lab_pin.sym} -300 30 0 0 {name=l4 sig_type=std_logic lab=rf}
C {devices/gnd.sym} -300 90 0 0 {name=l5 lab=0}
C {devices/res.sym} 300 60 0 0 {name=RL value=180k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 300 90 0 0 {name=l7 lab=0}
C {devices/code_shown.sym} -400 200 0 0 {name=STATE only_toplevel=false value="tcleval($::rect5_junctions
$::rect5_ic)"}
C {devices/code_shown.sym} 200 200 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
* -40 C: 300 cycles, then three windows of 150
option temp=-40
tran 7.374631e-10 5.530973e-05 0 7.374631e-10
meas tran vout_w1 avg v(vdd) from=2.212389e-05 to=3.318584e-05
meas tran vout_w2 avg v(vdd) from=3.318584e-05 to=4.424779e-05
meas tran vout_w3 avg v(vdd) from=4.424779e-05 to=5.530973e-05
let p_in = -v(rf)*i(vrf)
let p_out = v(vdd)*v(vdd)/180e3
meas tran pin_w avg p_in from=4.424779e-05 to=5.530973e-05
meas tran pout_w avg p_out from=4.424779e-05 to=5.530973e-05
let vout = vout_w3
let pce_pct = 100*pout_w/pin_w
let drift_pct = 100*abs(vout_w3 - vout_w2)/abs(vout_w3)
let well_drift_mv = 0
foreach well xdut.xs1.xn.pw xdut.xs1.xp.nw xdut.xs2.xn.pw xdut.xs2.xp.nw xdut.xs3.xn.pw xdut.xs3.xp.nw xdut.xs4.xn.pw xdut.xs4.xp.nw xdut.xs5.xn.pw xdut.xs5.xp.nw
  meas tran well_late avg v($well) from=4.424779e-05 to=5.530973e-05
  meas tran well_early avg v($well) from=3.318584e-05 to=4.424779e-05
  let well_move = 1e3*abs(well_late - well_early)
  if well_move > well_drift_mv
    let well_drift_mv = well_move
  end
end
echo temp_c = -40
print vout_w1
print vout_w2
print vout
print pce_pct
print drift_pct
print well_drift_mv
set vout_cold = $&vout
* 27 C: 300 cycles, then three windows of 150
option temp=27
tran 7.374631e-10 5.530973e-05 0 7.374631e-10
meas tran vout_w1 avg v(vdd) from=2.212389e-05 to=3.318584e-05
meas tran vout_w2 avg v(vdd) from=3.318584e-05 to=4.424779e-05
meas tran vout_w3 avg v(vdd) from=4.424779e-05 to=5.530973e-05
let p_in = -v(rf)*i(vrf)
let p_out = v(vdd)*v(vdd)/180e3
meas tran pin_w avg p_in from=4.424779e-05 to=5.530973e-05
meas tran pout_w avg p_out from=4.424779e-05 to=5.530973e-05
let vout = vout_w3
let pce_pct = 100*pout_w/pin_w
let drift_pct = 100*abs(vout_w3 - vout_w2)/abs(vout_w3)
let well_drift_mv = 0
foreach well xdut.xs1.xn.pw xdut.xs1.xp.nw xdut.xs2.xn.pw xdut.xs2.xp.nw xdut.xs3.xn.pw xdut.xs3.xp.nw xdut.xs4.xn.pw xdut.xs4.xp.nw xdut.xs5.xn.pw xdut.xs5.xp.nw
  meas tran well_late avg v($well) from=4.424779e-05 to=5.530973e-05
  meas tran well_early avg v($well) from=3.318584e-05 to=4.424779e-05
  let well_move = 1e3*abs(well_late - well_early)
  if well_move > well_drift_mv
    let well_drift_mv = well_move
  end
end
echo temp_c = 27
print vout_w1
print vout_w2
print vout
print pce_pct
print drift_pct
print well_drift_mv
set vout_room = $&vout
* 60 C: 300 cycles, then three windows of 150
option temp=60
tran 7.374631e-10 5.530973e-05 0 7.374631e-10
meas tran vout_w1 avg v(vdd) from=2.212389e-05 to=3.318584e-05
meas tran vout_w2 avg v(vdd) from=3.318584e-05 to=4.424779e-05
meas tran vout_w3 avg v(vdd) from=4.424779e-05 to=5.530973e-05
let p_in = -v(rf)*i(vrf)
let p_out = v(vdd)*v(vdd)/180e3
meas tran pin_w avg p_in from=4.424779e-05 to=5.530973e-05
meas tran pout_w avg p_out from=4.424779e-05 to=5.530973e-05
let vout = vout_w3
let pce_pct = 100*pout_w/pin_w
let drift_pct = 100*abs(vout_w3 - vout_w2)/abs(vout_w3)
let well_drift_mv = 0
foreach well xdut.xs1.xn.pw xdut.xs1.xp.nw xdut.xs2.xn.pw xdut.xs2.xp.nw xdut.xs3.xn.pw xdut.xs3.xp.nw xdut.xs4.xn.pw xdut.xs4.xp.nw xdut.xs5.xn.pw xdut.xs5.xp.nw
  meas tran well_late avg v($well) from=4.424779e-05 to=5.530973e-05
  meas tran well_early avg v($well) from=3.318584e-05 to=4.424779e-05
  let well_move = 1e3*abs(well_late - well_early)
  if well_move > well_drift_mv
    let well_drift_mv = well_move
  end
end
echo temp_c = 60
print vout_w1
print vout_w2
print vout
print pce_pct
print drift_pct
print well_drift_mv
set vout_hot = $&vout
* Deviation over temperature against 27 C
let deviation = abs($vout_cold - $vout_room)
let hot_deviation = abs($vout_hot - $vout_room)
if hot_deviation > deviation
  let deviation = hot_deviation
end
let tempdev_pct = 100*deviation/abs($vout_room)
print tempdev_pct
.endc"}
