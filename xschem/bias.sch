v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=ib_int1}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=ib_int2}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=ib_buf}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=ib_trim}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=ib_cmp}
T {Cascoded NMOS mirror, 10 uA in, five 2 uA sinks out} -400 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=M1
l=1u
w=20u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
as=3.48p ad=3.48p ps=25.74u pd=25.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -220 -100 -250 -100 {lab=ibias}
C {devices/lab_pin.sym} -250 -100 0 0 {name=l9 sig_type=std_logic lab=ibias}
N -180 -130 -150 -130 {lab=ibias}
C {devices/lab_pin.sym} -150 -130 0 1 {name=l10 sig_type=std_logic lab=ibias}
N -180 -100 -150 -100 {lab=vss}
C {devices/lab_pin.sym} -150 -100 0 1 {name=l11 sig_type=std_logic lab=vss}
N -180 -70 -150 -70 {lab=g1}
C {devices/lab_pin.sym} -150 -70 0 1 {name=l12 sig_type=std_logic lab=g1}
T {W/L 20/1 as five fingers: cascode diode, five times M3} -260 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 150 0 0 {name=M0
l=4u
w=10u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.74p ad=1.74p ps=13.74u pd=13.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -220 150 -250 150 {lab=g1}
C {devices/lab_pin.sym} -250 150 0 0 {name=l13 sig_type=std_logic lab=g1}
N -180 120 -150 120 {lab=g1}
C {devices/lab_pin.sym} -150 120 0 1 {name=l14 sig_type=std_logic lab=g1}
N -180 150 -150 150 {lab=vss}
C {devices/lab_pin.sym} -150 150 0 1 {name=l15 sig_type=std_logic lab=vss}
N -180 180 -150 180 {lab=vss}
C {devices/lab_pin.sym} -150 180 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W/L 10/4 as five fingers: 10 uA diode, five times M2} -260 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M3
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 80 -100 50 -100 {lab=ibias}
C {devices/lab_pin.sym} 50 -100 0 0 {name=l17 sig_type=std_logic lab=ibias}
N 120 -130 150 -130 {lab=ib_int1}
C {devices/lab_pin.sym} 150 -130 0 1 {name=l18 sig_type=std_logic lab=ib_int1}
N 120 -100 150 -100 {lab=vss}
C {devices/lab_pin.sym} 150 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
N 120 -70 150 -70 {lab=k1}
C {devices/lab_pin.sym} 150 -70 0 1 {name=l20 sig_type=std_logic lab=k1}
T {W/L 4/1: cascode, low Vov keeps 1.2 V compliance} 40 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=M2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 80 150 50 150 {lab=g1}
C {devices/lab_pin.sym} 50 150 0 0 {name=l21 sig_type=std_logic lab=g1}
N 120 120 150 120 {lab=k1}
C {devices/lab_pin.sym} 150 120 0 1 {name=l22 sig_type=std_logic lab=k1}
N 120 150 150 150 {lab=vss}
C {devices/lab_pin.sym} 150 150 0 1 {name=l23 sig_type=std_logic lab=vss}
N 120 180 150 180 {lab=vss}
C {devices/lab_pin.sym} 150 180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W/L 2/4: 2 uA sink, long L for matching} 40 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 -100 0 0 {name=M5
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 330 -100 300 -100 {lab=ibias}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l25 sig_type=std_logic lab=ibias}
N 370 -130 400 -130 {lab=ib_int2}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l26 sig_type=std_logic lab=ib_int2}
N 370 -100 400 -100 {lab=vss}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l27 sig_type=std_logic lab=vss}
N 370 -70 400 -70 {lab=k2}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l28 sig_type=std_logic lab=k2}
T {W/L 4/1: cascode, low Vov keeps 1.2 V compliance} 290 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 150 0 0 {name=M4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 330 150 300 150 {lab=g1}
C {devices/lab_pin.sym} 300 150 0 0 {name=l29 sig_type=std_logic lab=g1}
N 370 120 400 120 {lab=k2}
C {devices/lab_pin.sym} 400 120 0 1 {name=l30 sig_type=std_logic lab=k2}
N 370 150 400 150 {lab=vss}
C {devices/lab_pin.sym} 400 150 0 1 {name=l31 sig_type=std_logic lab=vss}
N 370 180 400 180 {lab=vss}
C {devices/lab_pin.sym} 400 180 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W/L 2/4: 2 uA sink, long L for matching} 290 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=M7
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 580 -100 550 -100 {lab=ibias}
C {devices/lab_pin.sym} 550 -100 0 0 {name=l33 sig_type=std_logic lab=ibias}
N 620 -130 650 -130 {lab=ib_buf}
C {devices/lab_pin.sym} 650 -130 0 1 {name=l34 sig_type=std_logic lab=ib_buf}
N 620 -100 650 -100 {lab=vss}
C {devices/lab_pin.sym} 650 -100 0 1 {name=l35 sig_type=std_logic lab=vss}
N 620 -70 650 -70 {lab=k3}
C {devices/lab_pin.sym} 650 -70 0 1 {name=l36 sig_type=std_logic lab=k3}
T {W/L 4/1: cascode, low Vov keeps 1.2 V compliance} 540 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=M6
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 580 150 550 150 {lab=g1}
C {devices/lab_pin.sym} 550 150 0 0 {name=l37 sig_type=std_logic lab=g1}
N 620 120 650 120 {lab=k3}
C {devices/lab_pin.sym} 650 120 0 1 {name=l38 sig_type=std_logic lab=k3}
N 620 150 650 150 {lab=vss}
C {devices/lab_pin.sym} 650 150 0 1 {name=l39 sig_type=std_logic lab=vss}
N 620 180 650 180 {lab=vss}
C {devices/lab_pin.sym} 650 180 0 1 {name=l40 sig_type=std_logic lab=vss}
T {W/L 2/4: 2 uA sink, long L for matching} 540 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 -100 0 0 {name=M9
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 830 -100 800 -100 {lab=ibias}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l41 sig_type=std_logic lab=ibias}
N 870 -130 900 -130 {lab=ib_trim}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l42 sig_type=std_logic lab=ib_trim}
N 870 -100 900 -100 {lab=vss}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l43 sig_type=std_logic lab=vss}
N 870 -70 900 -70 {lab=k4}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l44 sig_type=std_logic lab=k4}
T {W/L 4/1: cascode, low Vov keeps 1.2 V compliance} 790 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 150 0 0 {name=M8
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 830 150 800 150 {lab=g1}
C {devices/lab_pin.sym} 800 150 0 0 {name=l45 sig_type=std_logic lab=g1}
N 870 120 900 120 {lab=k4}
C {devices/lab_pin.sym} 900 120 0 1 {name=l46 sig_type=std_logic lab=k4}
N 870 150 900 150 {lab=vss}
C {devices/lab_pin.sym} 900 150 0 1 {name=l47 sig_type=std_logic lab=vss}
N 870 180 900 180 {lab=vss}
C {devices/lab_pin.sym} 900 180 0 1 {name=l48 sig_type=std_logic lab=vss}
T {W/L 2/4: 2 uA sink, long L for matching} 790 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=M11
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1080 -100 1050 -100 {lab=ibias}
C {devices/lab_pin.sym} 1050 -100 0 0 {name=l49 sig_type=std_logic lab=ibias}
N 1120 -130 1150 -130 {lab=ib_cmp}
C {devices/lab_pin.sym} 1150 -130 0 1 {name=l50 sig_type=std_logic lab=ib_cmp}
N 1120 -100 1150 -100 {lab=vss}
C {devices/lab_pin.sym} 1150 -100 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1120 -70 1150 -70 {lab=k5}
C {devices/lab_pin.sym} 1150 -70 0 1 {name=l52 sig_type=std_logic lab=k5}
T {W/L 4/1: cascode, low Vov keeps 1.2 V compliance} 1040 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 150 0 0 {name=M10
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1080 150 1050 150 {lab=g1}
C {devices/lab_pin.sym} 1050 150 0 0 {name=l53 sig_type=std_logic lab=g1}
N 1120 120 1150 120 {lab=k5}
C {devices/lab_pin.sym} 1150 120 0 1 {name=l54 sig_type=std_logic lab=k5}
N 1120 150 1150 150 {lab=vss}
C {devices/lab_pin.sym} 1150 150 0 1 {name=l55 sig_type=std_logic lab=vss}
N 1120 180 1150 180 {lab=vss}
C {devices/lab_pin.sym} 1150 180 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W/L 2/4: 2 uA sink, long L for matching} 1040 195 0 0 0.15 0.15 {}
C {devices/capa.sym} 100 400 0 0 {name=C1
m=1
value=20f
lvs_ignore=open}
N 100 370 100 350 {lab=ibias}
C {devices/lab_pin.sym} 100 350 0 0 {name=l57 sig_type=std_logic lab=ibias}
N 100 430 100 450 {lab=vss}
C {devices/lab_pin.sym} 100 450 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 220 400 0 0 {name=C2
m=1
value=20f
lvs_ignore=open}
N 220 370 220 350 {lab=g1}
C {devices/lab_pin.sym} 220 350 0 0 {name=l59 sig_type=std_logic lab=g1}
N 220 430 220 450 {lab=vss}
C {devices/lab_pin.sym} 220 450 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 340 400 0 0 {name=C3
m=1
value=30f
lvs_ignore=open}
N 340 370 340 350 {lab=ib_int1}
C {devices/lab_pin.sym} 340 350 0 0 {name=l61 sig_type=std_logic lab=ib_int1}
N 340 430 340 450 {lab=vss}
C {devices/lab_pin.sym} 340 450 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 400 0 0 {name=C4
m=1
value=30f
lvs_ignore=open}
N 460 370 460 350 {lab=ib_int2}
C {devices/lab_pin.sym} 460 350 0 0 {name=l63 sig_type=std_logic lab=ib_int2}
N 460 430 460 450 {lab=vss}
C {devices/lab_pin.sym} 460 450 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 580 400 0 0 {name=C5
m=1
value=30f
lvs_ignore=open}
N 580 370 580 350 {lab=ib_buf}
C {devices/lab_pin.sym} 580 350 0 0 {name=l65 sig_type=std_logic lab=ib_buf}
N 580 430 580 450 {lab=vss}
C {devices/lab_pin.sym} 580 450 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 400 0 0 {name=C6
m=1
value=30f
lvs_ignore=open}
N 700 370 700 350 {lab=ib_trim}
C {devices/lab_pin.sym} 700 350 0 0 {name=l67 sig_type=std_logic lab=ib_trim}
N 700 430 700 450 {lab=vss}
C {devices/lab_pin.sym} 700 450 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 400 0 0 {name=C7
m=1
value=30f
lvs_ignore=open}
N 820 370 820 350 {lab=ib_cmp}
C {devices/lab_pin.sym} 820 350 0 0 {name=l69 sig_type=std_logic lab=ib_cmp}
N 820 430 820 450 {lab=vss}
C {devices/lab_pin.sym} 820 450 0 0 {name=l70 sig_type=std_logic lab=vss}
