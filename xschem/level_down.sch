v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p0 lab=vddl}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p2 lab=in}
C {devices/opin.sym} -400 -480 0 0 {name=p3 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 -150 -60 -150 {lab=in}
C {devices/lab_pin.sym} -60 -150 0 0 {name=l6 sig_type=std_logic lab=in}
N 20 -180 60 -180 {lab=vddl}
C {devices/lab_pin.sym} 60 -180 2 0 {name=l8 sig_type=std_logic lab=vddl}
N 20 -150 60 -150 {lab=vddl}
C {devices/lab_pin.sym} 60 -150 2 0 {name=l10 sig_type=std_logic lab=vddl}
N 20 -120 60 -120 {lab=out}
C {devices/lab_pin.sym} 60 -120 2 0 {name=l12 sig_type=std_logic lab=out}
T {W/L 2/0.4: pulls up with only vddl across it} -70 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.174p ad=0.174p ps=1.78u pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 150 -60 150 {lab=in}
C {devices/lab_pin.sym} -60 150 0 0 {name=l16 sig_type=std_logic lab=in}
N 20 120 60 120 {lab=out}
C {devices/lab_pin.sym} 60 120 2 0 {name=l18 sig_type=std_logic lab=out}
N 20 150 60 150 {lab=vss}
C {devices/lab_pin.sym} 60 150 2 0 {name=l20 sig_type=std_logic lab=vss}
N 20 180 60 180 {lab=vss}
C {devices/lab_pin.sym} 60 180 2 0 {name=l22 sig_type=std_logic lab=vss}
T {W/L 0.6/0.45: gate at 3.3 V, strong enough} -70 200 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 0 0 0 {name=Cout
m=1
value=3f
lvs_ignore=open
}
N 400 -30 400 -50 {lab=out}
N 400 -50 430 -50 {lab=out}
C {devices/lab_pin.sym} 430 -50 2 0 {name=l27 sig_type=std_logic lab=out}
N 400 30 400 50 {lab=vss}
N 400 50 430 50 {lab=vss}
C {devices/lab_pin.sym} 430 50 2 0 {name=l30 sig_type=std_logic lab=vss}
T {wire load, estimate} 330 65 0 0 0.15 0.15 {}
