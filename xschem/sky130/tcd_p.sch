v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -330 20 -350 {lab=A}
N -20 -300 -40 -300 {lab=G}
N 20 -270 20 -250 {lab=K}
N 20 -300 40 -300 {lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MP
W=tcleval($::tcd_p_mp_w_um)
L=tcleval($::tcd_p_mp_l_um)
nf=tcleval($::tcd_p_mp_nf)
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 260 -330 260 -350 {lab=K}
N 220 -300 200 -300 {lab=G}
N 260 -270 260 -250 {lab=G}
N 260 -300 280 -300 {lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -300 0 0 {name=MBP
W=tcleval($::tcd_p_mbp_w_um)
L=tcleval($::tcd_p_mbp_l_um)
nf=tcleval($::tcd_p_mbp_nf)
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 440 -330 440 -350 {lab=G}
N 440 -270 440 -250 {lab=K}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -300 0 0 {name=CB model=cap_mim_m3_1 W=tcleval($::tcd_p_cb_w_um) L=tcleval($::tcd_p_cb_l_um) MF=1 spiceprefix=X}
N 20 -30 20 -10 {lab=A}
N -20 -60 -40 -60 {lab=K}
N 20 -90 20 -110 {lab=NW}
N 20 -60 40 -60 {lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MSP1
W=tcleval($::tcd_p_swp_w_um)
L=tcleval($::tcd_p_swp_l_um)
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 260 -30 260 -10 {lab=K}
N 220 -60 200 -60 {lab=A}
N 260 -90 260 -110 {lab=NW}
N 260 -60 280 -60 {lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -60 0 0 {name=MSP2
W=tcleval($::tcd_p_swp_w_um)
L=tcleval($::tcd_p_swp_l_um)
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 500 -90 500 -110 {lab=NW}
N 500 -30 500 -10 {lab=K}
N 480 -60 460 -60 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -60 0 0 {name=RT
L=tcleval($::well_tie_l_um)
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l3 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l4 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 260 -350 0 1 {name=l5 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l7 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l8 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 440 -350 0 1 {name=l9 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 440 -250 0 1 {name=l10 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l11 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l12 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l13 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l14 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l15 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l16 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 -110 0 1 {name=l17 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 280 -60 0 1 {name=l18 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 500 -110 0 1 {name=l19 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 500 -10 0 1 {name=l20 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -260 -340 0 1 {name=p1 lab=A}
C {devices/iopin.sym} -260 -300 0 1 {name=p2 lab=K}
C {devices/iopin.sym} -260 -260 0 1 {name=p3 lab=G}
C {devices/iopin.sym} -260 -220 0 1 {name=p4 lab=VSS}
T {p-TCD: MP conducts from anode A to cathode K with its gate G held below K by the bias branch
(MBP, CB here; the bias resistor outside). MSP1/MSP2 tie the n-well NW to the higher of A and K,
and RT gives NW its DC level at K. VSS is the substrate: the layout's taps and RT's body.
Every size is read from the design record (build/sky130/xschem/sizes.tcl).} -260 80 0 0 0.3 0.3 {}
