v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias resistor of the ISC bias branch, one unbent rhigh (b = 0) of length segment_l_um x segments.
The layout folds it into equal segments in series. Its substrate terminal is set by the symbol's body
attribute (VSS), because the symbol has no pin for it.
The kit's symbols write CDL lines (M, C, R) for LVS, which ngspice cannot load, so every device is given
its symbol's SPICE format as lvs_format.
Every size is read from the design record (build/sg13g2/xschem/sizes.tcl).} -260 80 0 0 0.3 0.3 {}
N 0 -250 0 -230 {lab=P}
N 0 -170 0 -150 {lab=N}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=RB
w=tcleval($\{::rbias_r_w_um\}u)
l=tcleval($\{::rbias_l_um\}u)
b=0
m=1
body=VSS
model=rhigh
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l2 sig_type=std_logic lab=N}
C {devices/iopin.sym} -260 -340 0 1 {name=p1 lab=P}
C {devices/iopin.sym} -260 -300 0 1 {name=p2 lab=N}
C {devices/iopin.sym} -260 -260 0 1 {name=p3 lab=VSS}
