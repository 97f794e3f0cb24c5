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
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p ad=0.29p ps=2.58u pd=2.58u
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
T {W/L 1/0.45: R_on below 3.5 kOhm at slow, 1.4 pF settles in 500 ns} -70 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.87p ad=0.87p ps=6.58u pd=6.58u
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
T {W/L 3/0.4: carries the upper half of 0.8 to 2.2 V} 330 50 0 0 0.15 0.15 {}
