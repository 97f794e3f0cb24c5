v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Integrator 2 OTA: ota_int resized for the 8.4 pF hold load at unity feedback, about 42 uA} -400 -560 0 0 0.25 0.25 {}
T {Same topology. Short, wide devices for gm per uA, since both OTAs share 250 uW.} -400 -535 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -250 0 0 {name=M0
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -220 -250 -250 -250 {lab=ib}
C {devices/lab_pin.sym} -250 -250 0 0 {name=l7 sig_type=std_logic lab=ib}
N -180 -280 -150 -280 {lab=vdd}
C {devices/lab_pin.sym} -150 -280 0 1 {name=l8 sig_type=std_logic lab=vdd}
N -180 -250 -150 -250 {lab=vdd}
C {devices/lab_pin.sym} -150 -250 0 1 {name=l9 sig_type=std_logic lab=vdd}
N -180 -220 -150 -220 {lab=ib}
C {devices/lab_pin.sym} -150 -220 0 1 {name=l10 sig_type=std_logic lab=ib}
T {W/L 4/2: 2 uA reference diode, same L as M5 and M7} -260 -205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=M5
l=2u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
as=4.35p ad=2.9p ps=31.74u pd=21.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 80 -250 50 -250 {lab=ib}
C {devices/lab_pin.sym} 50 -250 0 0 {name=l11 sig_type=std_logic lab=ib}
N 120 -280 150 -280 {lab=vdd}
C {devices/lab_pin.sym} 150 -280 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 120 -250 150 -250 {lab=vdd}
C {devices/lab_pin.sym} 150 -250 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 120 -220 150 -220 {lab=tail}
C {devices/lab_pin.sym} 150 -220 0 1 {name=l14 sig_type=std_logic lab=tail}
T {W/L 20/2: 10 uA tail, Vsd 0.64 V at slow with inputs at 1.5 V} 40 -205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -250 0 0 {name=M7
l=2u
w=60u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
as=10.15p ad=8.7p ps=74.06u pd=63.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 680 -250 650 -250 {lab=ib}
C {devices/lab_pin.sym} 650 -250 0 0 {name=l15 sig_type=std_logic lab=ib}
N 720 -280 750 -280 {lab=vdd}
C {devices/lab_pin.sym} 750 -280 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 720 -250 750 -250 {lab=vdd}
C {devices/lab_pin.sym} 750 -250 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 720 -220 750 -220 {lab=out}
C {devices/lab_pin.sym} 750 -220 0 1 {name=l18 sig_type=std_logic lab=out}
T {W/L 60/2: 30 uA source, stays saturated at 2.22 V out} 640 -205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=1u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
as=11.6p ad=8.7p ps=82.32u pd=61.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 0 -50 0 {lab=inn}
C {devices/lab_pin.sym} -50 0 0 0 {name=l19 sig_type=std_logic lab=inn}
N 20 -30 50 -30 {lab=tail}
C {devices/lab_pin.sym} 50 -30 0 1 {name=l20 sig_type=std_logic lab=tail}
N 20 0 50 0 {lab=tail}
C {devices/lab_pin.sym} 50 0 0 1 {name=l21 sig_type=std_logic lab=tail}
N 20 30 50 30 {lab=d1}
C {devices/lab_pin.sym} 50 30 0 1 {name=l22 sig_type=std_logic lab=d1}
T {W/L 60/1: near weak inversion at 5 uA, 85 uS for the hold bandwidth} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2
l=1u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
as=11.6p ad=8.7p ps=82.32u pd=61.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 280 0 250 0 {lab=inp}
C {devices/lab_pin.sym} 250 0 0 0 {name=l23 sig_type=std_logic lab=inp}
N 320 -30 350 -30 {lab=tail}
C {devices/lab_pin.sym} 350 -30 0 1 {name=l24 sig_type=std_logic lab=tail}
N 320 0 350 0 {lab=tail}
C {devices/lab_pin.sym} 350 0 0 1 {name=l25 sig_type=std_logic lab=tail}
N 320 30 350 30 {lab=x}
C {devices/lab_pin.sym} 350 30 0 1 {name=l26 sig_type=std_logic lab=x}
T {W/L 60/1: matched to M1} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M3
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.9p ad=1.45p ps=21.16u pd=10.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 250 -50 250 {lab=d1}
C {devices/lab_pin.sym} -50 250 0 0 {name=l27 sig_type=std_logic lab=d1}
N 20 220 50 220 {lab=d1}
C {devices/lab_pin.sym} 50 220 0 1 {name=l28 sig_type=std_logic lab=d1}
N 20 250 50 250 {lab=vss}
C {devices/lab_pin.sym} 50 250 0 1 {name=l29 sig_type=std_logic lab=vss}
N 20 280 50 280 {lab=vss}
C {devices/lab_pin.sym} 50 280 0 1 {name=l30 sig_type=std_logic lab=vss}
T {W/L 10/1: one sixth of M6, so the first stage sees matched drains} -60 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M4
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.9p ad=1.45p ps=21.16u pd=10.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 280 250 250 250 {lab=d1}
C {devices/lab_pin.sym} 250 250 0 0 {name=l31 sig_type=std_logic lab=d1}
N 320 220 350 220 {lab=x}
C {devices/lab_pin.sym} 350 220 0 1 {name=l32 sig_type=std_logic lab=x}
N 320 250 350 250 {lab=vss}
C {devices/lab_pin.sym} 350 250 0 1 {name=l33 sig_type=std_logic lab=vss}
N 320 280 350 280 {lab=vss}
C {devices/lab_pin.sym} 350 280 0 1 {name=l34 sig_type=std_logic lab=vss}
T {W/L 10/1: matched to M3} 240 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=M6
l=1u
w=60u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
as=10.15p ad=8.7p ps=74.06u pd=63.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 680 250 650 250 {lab=x}
C {devices/lab_pin.sym} 650 250 0 0 {name=l35 sig_type=std_logic lab=x}
N 720 220 750 220 {lab=out}
C {devices/lab_pin.sym} 750 220 0 1 {name=l36 sig_type=std_logic lab=out}
N 720 250 750 250 {lab=vss}
C {devices/lab_pin.sym} 750 250 0 1 {name=l37 sig_type=std_logic lab=vss}
N 720 280 750 280 {lab=vss}
C {devices/lab_pin.sym} 750 280 0 1 {name=l38 sig_type=std_logic lab=vss}
T {W/L 60/1: 0.45 mS at 30 uA, output pole of the 8.4 pF hold load above the UGF} 640 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 -20 0 0 {name=R1
w=0.5u
l=22u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 500 -50 500 -70 {lab=x}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l39 sig_type=std_logic lab=x}
N 500 10 500 30 {lab=z}
C {devices/lab_pin.sym} 500 30 0 0 {name=l40 sig_type=std_logic lab=z}
T {rppd 0.5/22, about 11 kOhm: zero near the 8.4 pF output pole, PM above 60 deg at slow} 520 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 150 0 0 {name=C1
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X
}
N 500 120 500 100 {lab=z}
C {devices/lab_pin.sym} 500 100 0 0 {name=l41 sig_type=std_logic lab=z}
N 500 180 500 200 {lab=out}
C {devices/lab_pin.sym} 500 200 0 0 {name=l42 sig_type=std_logic lab=out}
T {cmim 28 x 28 um, 1.2 pF: hold UGF about 8 MHz with the faster output stage} 520 140 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 0 0 0 {name=C10
m=1
value=5f
lvs_ignore=open}
N 1000 -30 1000 -50 {lab=tail}
C {devices/lab_pin.sym} 1000 -50 0 0 {name=l43 sig_type=std_logic lab=tail}
N 1000 30 1000 50 {lab=vss}
C {devices/lab_pin.sym} 1000 50 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 0 0 0 {name=C11
m=1
value=5f
lvs_ignore=open}
N 1120 -30 1120 -50 {lab=d1}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l45 sig_type=std_logic lab=d1}
N 1120 30 1120 50 {lab=vss}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 0 0 0 {name=C12
m=1
value=10f
lvs_ignore=open}
N 1240 -30 1240 -50 {lab=x}
C {devices/lab_pin.sym} 1240 -50 0 0 {name=l47 sig_type=std_logic lab=x}
N 1240 30 1240 50 {lab=vss}
C {devices/lab_pin.sym} 1240 50 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1360 0 0 0 {name=C13
m=1
value=20f
lvs_ignore=open}
N 1360 -30 1360 -50 {lab=out}
C {devices/lab_pin.sym} 1360 -50 0 0 {name=l49 sig_type=std_logic lab=out}
N 1360 30 1360 50 {lab=vss}
C {devices/lab_pin.sym} 1360 50 0 0 {name=l50 sig_type=std_logic lab=vss}
