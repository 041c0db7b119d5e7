v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -230 0 -250 {lab=P}
N 0 -170 0 -150 {lab=N}
N -20 -200 -40 -200 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -200 0 0 {name=RB
L=tcleval($::rbias_l_um)
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l2 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -260 -260 0 1 {name=p1 lab=P}
C {devices/iopin.sym} -260 -220 0 1 {name=p2 lab=N}
C {devices/iopin.sym} -260 -180 0 1 {name=p3 lab=VSS}
T {Bias resistor of the ISC bias branch: one xhigh_po 0.35 um device of length
segment_l_um x segments; the layout folds it into equal segments in series.
Every size is read from the design record (build/sky130/xschem/sizes.tcl).} -260 -80 0 0 0.3 0.3 {}
