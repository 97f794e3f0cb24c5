v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p2 lab=in}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=inb}
C {devices/opin.sym} -400 -440 0 0 {name=p4 lab=out}
C {devices/opin.sym} -400 -400 0 0 {name=p5 lab=outb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MP1
l=1.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.145p ad=0.145p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 -150 -60 -150 {lab=out}
C {devices/lab_pin.sym} -60 -150 0 0 {name=l8 sig_type=std_logic lab=out}
N 20 -180 60 -180 {lab=vdd}
C {devices/lab_pin.sym} 60 -180 2 0 {name=l10 sig_type=std_logic lab=vdd}
N 20 -150 60 -150 {lab=vdd}
C {devices/lab_pin.sym} 60 -150 2 0 {name=l12 sig_type=std_logic lab=vdd}
N 20 -120 60 -120 {lab=outb}
C {devices/lab_pin.sym} 60 -120 2 0 {name=l14 sig_type=std_logic lab=outb}
T {W/L 0.5/1.5: weak, the 1.08 V NMOS must overpower it} -70 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=MP2
l=1.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.145p ad=0.145p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 -150 340 -150 {lab=outb}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l18 sig_type=std_logic lab=outb}
N 420 -180 460 -180 {lab=vdd}
C {devices/lab_pin.sym} 460 -180 2 0 {name=l20 sig_type=std_logic lab=vdd}
N 420 -150 460 -150 {lab=vdd}
C {devices/lab_pin.sym} 460 -150 2 0 {name=l22 sig_type=std_logic lab=vdd}
N 420 -120 460 -120 {lab=out}
C {devices/lab_pin.sym} 460 -120 2 0 {name=l24 sig_type=std_logic lab=out}
T {W/L 0.5/1.5: weak, the 1.08 V NMOS must overpower it} 330 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p ad=0.58p ps=9.16u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 150 -60 150 {lab=in}
C {devices/lab_pin.sym} -60 150 0 0 {name=l28 sig_type=std_logic lab=in}
N 20 120 60 120 {lab=outb}
C {devices/lab_pin.sym} 60 120 2 0 {name=l30 sig_type=std_logic lab=outb}
N 20 150 60 150 {lab=vss}
C {devices/lab_pin.sym} 60 150 2 0 {name=l32 sig_type=std_logic lab=vss}
N 20 180 60 180 {lab=vss}
C {devices/lab_pin.sym} 60 180 2 0 {name=l34 sig_type=std_logic lab=vss}
T {W/L 4/0.45: Vgs only 1.08 V at ss, cold} -70 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MN2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p ad=0.58p ps=9.16u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 150 340 150 {lab=inb}
C {devices/lab_pin.sym} 340 150 0 0 {name=l38 sig_type=std_logic lab=inb}
N 420 120 460 120 {lab=out}
C {devices/lab_pin.sym} 460 120 2 0 {name=l40 sig_type=std_logic lab=out}
N 420 150 460 150 {lab=vss}
C {devices/lab_pin.sym} 460 150 2 0 {name=l42 sig_type=std_logic lab=vss}
N 420 180 460 180 {lab=vss}
C {devices/lab_pin.sym} 460 180 2 0 {name=l44 sig_type=std_logic lab=vss}
T {W/L 4/0.45: Vgs only 1.08 V at ss, cold} 330 200 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 -150 0 0 {name=Cout
m=1
value=5f
lvs_ignore=open
}
N 800 -180 800 -200 {lab=out}
N 800 -200 830 -200 {lab=out}
C {devices/lab_pin.sym} 830 -200 2 0 {name=l89 sig_type=std_logic lab=out}
N 800 -120 800 -100 {lab=vss}
N 800 -100 830 -100 {lab=vss}
C {devices/lab_pin.sym} 830 -100 2 0 {name=l92 sig_type=std_logic lab=vss}
T {wire load, estimate} 730 -85 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 -150 0 0 {name=Coutb
m=1
value=5f
lvs_ignore=open
}
N 1000 -180 1000 -200 {lab=outb}
N 1000 -200 1030 -200 {lab=outb}
C {devices/lab_pin.sym} 1030 -200 2 0 {name=l97 sig_type=std_logic lab=outb}
N 1000 -120 1000 -100 {lab=vss}
N 1000 -100 1030 -100 {lab=vss}
C {devices/lab_pin.sym} 1030 -100 2 0 {name=l100 sig_type=std_logic lab=vss}
T {wire load, estimate} 930 -85 0 0 0.15 0.15 {}
T {Up-shifter for controls that change only at start-up and calibration (trim code, half,
input select, integrator reset, comparator power-down). The latch drives the gates directly:
no output stage, since the edges of these controls may take hundreds of ns.} -400 -800 0 0 0.2 0.2 {}
