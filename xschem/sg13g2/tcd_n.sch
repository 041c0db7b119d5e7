v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {n-TCD. MN conducts from the anode A to the cathode K while the bias branch (MBN and CB here, the bias
resistor outside) holds its gate G above A. MSN1 and MSN2 tie the isolated p-well PW to the lower of A and K,
and no well tie is drawn on SG13G2. DNW is the n-type isolation around PW (nBuLay and its NWell ring), which
the parent ties to VDD, and VSS is the substrate. Neither holds a device here, but both are kept as ports for
LVS and for the well junctions. The top plate of CB (c0) is G.
The kit's symbols write CDL lines (M, C, R) for LVS, which ngspice cannot load, so every device is given
its symbol's SPICE format as lvs_format.
Every size is read from the design record (build/sg13g2/xschem/sizes.tcl).} -260 80 0 0 0.3 0.3 {}
N 20 -350 20 -330 {lab=A}
N -40 -300 -20 -300 {lab=G}
N 20 -270 20 -250 {lab=K}
N 20 -300 40 -300 {lab=PW}
N 260 -350 260 -330 {lab=G}
N 200 -300 220 -300 {lab=G}
N 260 -270 260 -250 {lab=A}
N 260 -300 280 -300 {lab=PW}
N 440 -350 440 -330 {lab=G}
N 440 -270 440 -250 {lab=A}
N 20 -110 20 -90 {lab=A}
N -40 -60 -20 -60 {lab=K}
N 20 -30 20 -10 {lab=PW}
N 20 -60 40 -60 {lab=PW}
N 260 -110 260 -90 {lab=K}
N 200 -60 220 -60 {lab=A}
N 260 -30 260 -10 {lab=PW}
N 260 -60 280 -60 {lab=PW}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MN
w=tcleval($\{::tcd_n_mn_w_um\}u)
l=tcleval($\{::tcd_n_mn_l_um\}u)
ng=tcleval($::tcd_n_mn_nf)
m=1
model=sg13_hv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -300 0 0 {name=MBN
w=tcleval($\{::tcd_n_mbn_w_um\}u)
l=tcleval($\{::tcd_n_mbn_l_um\}u)
ng=tcleval($::tcd_n_mbn_nf)
m=1
model=sg13_hv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {sg13g2_pr/cap_cmim.sym} 440 -300 0 0 {name=CB
w=tcleval($\{::tcd_n_cb_w_um\}u)
l=tcleval($\{::tcd_n_cb_l_um\}u)
m=1
model=cap_cmim
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=MSN1
w=tcleval($\{::tcd_n_swn_w_um\}u)
l=tcleval($\{::tcd_n_swn_l_um\}u)
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -60 0 0 {name=MSN2
w=tcleval($\{::tcd_n_swn_w_um\}u)
l=tcleval($\{::tcd_n_swn_l_um\}u)
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l3 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l4 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 260 -350 0 1 {name=l5 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l8 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 440 -350 0 1 {name=l9 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 440 -250 0 1 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l11 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l12 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l13 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l14 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 260 -110 0 1 {name=l15 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l16 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l17 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 280 -60 0 1 {name=l18 sig_type=std_logic lab=PW}
C {devices/iopin.sym} -260 -340 0 1 {name=p1 lab=A}
C {devices/iopin.sym} -260 -300 0 1 {name=p2 lab=K}
C {devices/iopin.sym} -260 -260 0 1 {name=p3 lab=G}
C {devices/iopin.sym} -260 -220 0 1 {name=p4 lab=DNW}
C {devices/iopin.sym} -260 -180 0 1 {name=p5 lab=VSS}
