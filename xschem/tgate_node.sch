v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p0 lab=a}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=b}
C {devices/ipin.sym} -400 -520 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=enb}
C {devices/iopin.sym} -400 -440 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.145p ad=0.145p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 0 -60 0 {lab=en}
C {devices/lab_pin.sym} -60 0 0 0 {name=l8 sig_type=std_logic lab=en}
N 20 -30 60 -30 {lab=a}
C {devices/lab_pin.sym} 60 -30 2 0 {name=l10 sig_type=std_logic lab=a}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 60 0 2 0 {name=l12 sig_type=std_logic lab=vss}
N 20 30 60 30 {lab=b}
C {devices/lab_pin.sym} 60 30 2 0 {name=l14 sig_type=std_logic lab=b}
T {W/L 0.5/0.45: least channel charge on the node, R_on below 6 kOhm} -70 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP
l=0.4u
w=1.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.464p ad=0.464p ps=3.78u pd=3.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 0 340 0 {lab=enb}
C {devices/lab_pin.sym} 340 0 0 0 {name=l18 sig_type=std_logic lab=enb}
N 420 -30 460 -30 {lab=a}
C {devices/lab_pin.sym} 460 -30 2 0 {name=l20 sig_type=std_logic lab=a}
N 420 0 460 0 {lab=vdd}
C {devices/lab_pin.sym} 460 0 2 0 {name=l22 sig_type=std_logic lab=vdd}
N 420 30 460 30 {lab=b}
C {devices/lab_pin.sym} 460 30 2 0 {name=l24 sig_type=std_logic lab=b}
T {W/L 1.6/0.4: carries the upper half of 0.9 to 2.1 V} 330 50 0 0 0.15 0.15 {}
