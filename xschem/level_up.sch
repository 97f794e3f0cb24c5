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
N -20 -150 -60 -150 {lab=node}
C {devices/lab_pin.sym} -60 -150 0 0 {name=l8 sig_type=std_logic lab=node}
N 20 -180 60 -180 {lab=vdd}
C {devices/lab_pin.sym} 60 -180 2 0 {name=l10 sig_type=std_logic lab=vdd}
N 20 -150 60 -150 {lab=vdd}
C {devices/lab_pin.sym} 60 -150 2 0 {name=l12 sig_type=std_logic lab=vdd}
N 20 -120 60 -120 {lab=node_b}
C {devices/lab_pin.sym} 60 -120 2 0 {name=l14 sig_type=std_logic lab=node_b}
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
N 380 -150 340 -150 {lab=node_b}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l18 sig_type=std_logic lab=node_b}
N 420 -180 460 -180 {lab=vdd}
C {devices/lab_pin.sym} 460 -180 2 0 {name=l20 sig_type=std_logic lab=vdd}
N 420 -150 460 -150 {lab=vdd}
C {devices/lab_pin.sym} 460 -150 2 0 {name=l22 sig_type=std_logic lab=vdd}
N 420 -120 460 -120 {lab=node}
C {devices/lab_pin.sym} 460 -120 2 0 {name=l24 sig_type=std_logic lab=node}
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
N 20 120 60 120 {lab=node_b}
C {devices/lab_pin.sym} 60 120 2 0 {name=l30 sig_type=std_logic lab=node_b}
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
N 420 120 460 120 {lab=node}
C {devices/lab_pin.sym} 460 120 2 0 {name=l40 sig_type=std_logic lab=node}
N 420 150 460 150 {lab=vss}
C {devices/lab_pin.sym} 460 150 2 0 {name=l42 sig_type=std_logic lab=vss}
N 420 180 460 180 {lab=vss}
C {devices/lab_pin.sym} 460 180 2 0 {name=l44 sig_type=std_logic lab=vss}
T {W/L 4/0.45: Vgs only 1.08 V at ss, cold} 330 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=MP3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 780 -150 740 -150 {lab=node_b}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l48 sig_type=std_logic lab=node_b}
N 820 -180 860 -180 {lab=vdd}
C {devices/lab_pin.sym} 860 -180 2 0 {name=l50 sig_type=std_logic lab=vdd}
N 820 -150 860 -150 {lab=vdd}
C {devices/lab_pin.sym} 860 -150 2 0 {name=l52 sig_type=std_logic lab=vdd}
N 820 -120 860 -120 {lab=out}
C {devices/lab_pin.sym} 860 -120 2 0 {name=l54 sig_type=std_logic lab=out}
T {W/L 2/0.4: drives 30 fF in a few ns} 730 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 780 150 740 150 {lab=node_b}
C {devices/lab_pin.sym} 740 150 0 0 {name=l58 sig_type=std_logic lab=node_b}
N 820 120 860 120 {lab=out}
C {devices/lab_pin.sym} 860 120 2 0 {name=l60 sig_type=std_logic lab=out}
N 820 150 860 150 {lab=vss}
C {devices/lab_pin.sym} 860 150 2 0 {name=l62 sig_type=std_logic lab=vss}
N 820 180 860 180 {lab=vss}
C {devices/lab_pin.sym} 860 180 2 0 {name=l64 sig_type=std_logic lab=vss}
T {W/L 1/0.45: drives 30 fF in a few ns} 730 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=MP4
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1180 -150 1140 -150 {lab=node}
C {devices/lab_pin.sym} 1140 -150 0 0 {name=l68 sig_type=std_logic lab=node}
N 1220 -180 1260 -180 {lab=vdd}
C {devices/lab_pin.sym} 1260 -180 2 0 {name=l70 sig_type=std_logic lab=vdd}
N 1220 -150 1260 -150 {lab=vdd}
C {devices/lab_pin.sym} 1260 -150 2 0 {name=l72 sig_type=std_logic lab=vdd}
N 1220 -120 1260 -120 {lab=outb}
C {devices/lab_pin.sym} 1260 -120 2 0 {name=l74 sig_type=std_logic lab=outb}
T {W/L 2/0.4: drives 30 fF in a few ns} 1130 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MN4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1180 150 1140 150 {lab=node}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l78 sig_type=std_logic lab=node}
N 1220 120 1260 120 {lab=outb}
C {devices/lab_pin.sym} 1260 120 2 0 {name=l80 sig_type=std_logic lab=outb}
N 1220 150 1260 150 {lab=vss}
C {devices/lab_pin.sym} 1260 150 2 0 {name=l82 sig_type=std_logic lab=vss}
N 1220 180 1260 180 {lab=vss}
C {devices/lab_pin.sym} 1260 180 2 0 {name=l84 sig_type=std_logic lab=vss}
T {W/L 1/0.45: drives 30 fF in a few ns} 1130 200 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 -150 0 0 {name=Cnode
m=1
value=2f
lvs_ignore=open
}
N 1600 -180 1600 -200 {lab=node}
N 1600 -200 1630 -200 {lab=node}
C {devices/lab_pin.sym} 1630 -200 2 0 {name=l89 sig_type=std_logic lab=node}
N 1600 -120 1600 -100 {lab=vss}
N 1600 -100 1630 -100 {lab=vss}
C {devices/lab_pin.sym} 1630 -100 2 0 {name=l92 sig_type=std_logic lab=vss}
T {wire load, estimate} 1530 -85 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 -150 0 0 {name=Cnode_b
m=1
value=2f
lvs_ignore=open
}
N 1800 -180 1800 -200 {lab=node_b}
N 1800 -200 1830 -200 {lab=node_b}
C {devices/lab_pin.sym} 1830 -200 2 0 {name=l97 sig_type=std_logic lab=node_b}
N 1800 -120 1800 -100 {lab=vss}
N 1800 -100 1830 -100 {lab=vss}
C {devices/lab_pin.sym} 1830 -100 2 0 {name=l100 sig_type=std_logic lab=vss}
T {wire load, estimate} 1730 -85 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 150 0 0 {name=Cout
m=1
value=5f
lvs_ignore=open
}
N 1600 120 1600 100 {lab=out}
N 1600 100 1630 100 {lab=out}
C {devices/lab_pin.sym} 1630 100 2 0 {name=l105 sig_type=std_logic lab=out}
N 1600 180 1600 200 {lab=vss}
N 1600 200 1630 200 {lab=vss}
C {devices/lab_pin.sym} 1630 200 2 0 {name=l108 sig_type=std_logic lab=vss}
T {wire load, estimate} 1530 215 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 150 0 0 {name=Coutb
m=1
value=5f
lvs_ignore=open
}
N 1800 120 1800 100 {lab=outb}
N 1800 100 1830 100 {lab=outb}
C {devices/lab_pin.sym} 1830 100 2 0 {name=l113 sig_type=std_logic lab=outb}
N 1800 180 1800 200 {lab=vss}
N 1800 200 1830 200 {lab=vss}
C {devices/lab_pin.sym} 1830 200 2 0 {name=l116 sig_type=std_logic lab=vss}
T {wire load, estimate} 1730 215 0 0 0.15 0.15 {}
