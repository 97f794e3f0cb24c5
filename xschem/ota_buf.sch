v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 -610 0 0 {name=p4 lab=in}
C {devices/iopin.sym} -400 -580 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -550 0 0 {name=p6 lab=trim}
T {BIAS} -40 -720 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MPB
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=2.32p
ad=2.32p
ps=16.58u
pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 -630 20 -650 {lab=vdd}
C {devices/lab_pin.sym} 20 -650 3 0 {name=l1 sig_type=std_logic lab=vdd}
N -20 -600 -40 -600 {lab=ib}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l2 sig_type=std_logic lab=ib}
N 20 -570 20 -550 {lab=ib}
C {devices/lab_pin.sym} 20 -550 1 0 {name=l3 sig_type=std_logic lab=ib}
N 20 -600 40 -600 {lab=vdd}
C {devices/lab_pin.sym} 40 -600 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {W/L 8/1: 2 uA reference diode, 0.25 uA/sq} -40 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -600 0 0 {name=MPBN
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 -630 440 -650 {lab=vdd}
C {devices/lab_pin.sym} 440 -650 3 0 {name=l5 sig_type=std_logic lab=vdd}
N 400 -600 380 -600 {lab=ib}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l6 sig_type=std_logic lab=ib}
N 440 -570 440 -550 {lab=vbn}
C {devices/lab_pin.sym} 440 -550 1 0 {name=l7 sig_type=std_logic lab=vbn}
N 440 -600 460 -600 {lab=vdd}
C {devices/lab_pin.sym} 460 -600 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {W/L 4/1: 1 uA into the NMOS reference} 380 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -270 0 0 {name=MNB
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 -300 440 -320 {lab=vbn}
C {devices/lab_pin.sym} 440 -320 3 0 {name=l9 sig_type=std_logic lab=vbn}
N 400 -270 380 -270 {lab=vbn}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l10 sig_type=std_logic lab=vbn}
N 440 -240 440 -220 {lab=vss}
C {devices/lab_pin.sym} 440 -220 1 0 {name=l11 sig_type=std_logic lab=vss}
N 440 -270 460 -270 {lab=vss}
C {devices/lab_pin.sym} 460 -270 2 0 {name=l12 sig_type=std_logic lab=vss}
T {W/L 4/1: NMOS reference diode, 1 uA} 380 -190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -270 0 0 {name=MNC
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 860 -300 860 -320 {lab=vcp}
C {devices/lab_pin.sym} 860 -320 3 0 {name=l13 sig_type=std_logic lab=vcp}
N 820 -270 800 -270 {lab=vbn}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l14 sig_type=std_logic lab=vbn}
N 860 -240 860 -220 {lab=vss}
C {devices/lab_pin.sym} 860 -220 1 0 {name=l15 sig_type=std_logic lab=vss}
N 860 -270 880 -270 {lab=vss}
C {devices/lab_pin.sym} 880 -270 2 0 {name=l16 sig_type=std_logic lab=vss}
T {W/L 4/1: 1 uA for the PMOS cascode bias} 800 -190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -600 0 0 {name=MPC
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.145p
ad=0.145p
ps=1.58u
pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 860 -630 860 -650 {lab=vdd}
C {devices/lab_pin.sym} 860 -650 3 0 {name=l17 sig_type=std_logic lab=vdd}
N 820 -600 800 -600 {lab=vcp}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l18 sig_type=std_logic lab=vcp}
N 860 -570 860 -550 {lab=vcp}
C {devices/lab_pin.sym} 860 -550 1 0 {name=l19 sig_type=std_logic lab=vcp}
N 860 -600 880 -600 {lab=vdd}
C {devices/lab_pin.sym} 880 -600 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {W/L 0.5/2: weak diode, sets top source Vsd near 0.3 V} 800 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -600 0 0 {name=MPCN
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1280 -630 1280 -650 {lab=vdd}
C {devices/lab_pin.sym} 1280 -650 3 0 {name=l21 sig_type=std_logic lab=vdd}
N 1240 -600 1220 -600 {lab=ib}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l22 sig_type=std_logic lab=ib}
N 1280 -570 1280 -550 {lab=vcn}
C {devices/lab_pin.sym} 1280 -550 1 0 {name=l23 sig_type=std_logic lab=vcn}
N 1280 -600 1300 -600 {lab=vdd}
C {devices/lab_pin.sym} 1300 -600 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {W/L 4/1: 1 uA for the NMOS cascode bias} 1220 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -270 0 0 {name=MNCN
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.145p
ad=0.145p
ps=1.58u
pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1280 -300 1280 -320 {lab=vcn}
C {devices/lab_pin.sym} 1280 -320 3 0 {name=l25 sig_type=std_logic lab=vcn}
N 1240 -270 1220 -270 {lab=vcn}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l26 sig_type=std_logic lab=vcn}
N 1280 -240 1280 -220 {lab=vss}
C {devices/lab_pin.sym} 1280 -220 1 0 {name=l27 sig_type=std_logic lab=vss}
N 1280 -270 1300 -270 {lab=vss}
C {devices/lab_pin.sym} 1300 -270 2 0 {name=l28 sig_type=std_logic lab=vss}
T {W/L 0.5/3: weak diode, sets mirror Vds near 0.25 V} 1220 -190 0 0 0.2 0.2 {layer=8}
T {CLASS AB BIAS} 1640 -720 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -600 0 0 {name=MPA1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1700 -630 1700 -650 {lab=vdd}
C {devices/lab_pin.sym} 1700 -650 3 0 {name=l29 sig_type=std_logic lab=vdd}
N 1660 -600 1640 -600 {lab=va1}
C {devices/lab_pin.sym} 1640 -600 0 0 {name=l30 sig_type=std_logic lab=va1}
N 1700 -570 1700 -550 {lab=va1}
C {devices/lab_pin.sym} 1700 -550 1 0 {name=l31 sig_type=std_logic lab=va1}
N 1700 -600 1720 -600 {lab=vdd}
C {devices/lab_pin.sym} 1720 -600 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {W/L 1/1: replica of MP7 at 1 uA, sets its 16 uA quiescent current} 1640 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=MPA2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2120 -630 2120 -650 {lab=va1}
C {devices/lab_pin.sym} 2120 -650 3 0 {name=l33 sig_type=std_logic lab=va1}
N 2080 -600 2060 -600 {lab=vabp}
C {devices/lab_pin.sym} 2060 -600 0 0 {name=l34 sig_type=std_logic lab=vabp}
N 2120 -570 2120 -550 {lab=vabp}
C {devices/lab_pin.sym} 2120 -550 1 0 {name=l35 sig_type=std_logic lab=vabp}
N 2120 -600 2140 -600 {lab=va1}
C {devices/lab_pin.sym} 2140 -600 2 0 {name=l36 sig_type=std_logic lab=va1}
T {W/L 2/1: replica of MABP at 1 uA} 2060 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -270 0 0 {name=MNA
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2120 -300 2120 -320 {lab=vabp}
C {devices/lab_pin.sym} 2120 -320 3 0 {name=l37 sig_type=std_logic lab=vabp}
N 2080 -270 2060 -270 {lab=vbn}
C {devices/lab_pin.sym} 2060 -270 0 0 {name=l38 sig_type=std_logic lab=vbn}
N 2120 -240 2120 -220 {lab=vss}
C {devices/lab_pin.sym} 2120 -220 1 0 {name=l39 sig_type=std_logic lab=vss}
N 2120 -270 2140 -270 {lab=vss}
C {devices/lab_pin.sym} 2140 -270 2 0 {name=l40 sig_type=std_logic lab=vss}
T {W/L 4/1: 1 uA for the PMOS stack} 2060 -190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -270 0 0 {name=MNA1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2540 -300 2540 -320 {lab=va3}
C {devices/lab_pin.sym} 2540 -320 3 0 {name=l41 sig_type=std_logic lab=va3}
N 2500 -270 2480 -270 {lab=va3}
C {devices/lab_pin.sym} 2480 -270 0 0 {name=l42 sig_type=std_logic lab=va3}
N 2540 -240 2540 -220 {lab=vss}
C {devices/lab_pin.sym} 2540 -220 1 0 {name=l43 sig_type=std_logic lab=vss}
N 2540 -270 2560 -270 {lab=vss}
C {devices/lab_pin.sym} 2560 -270 2 0 {name=l44 sig_type=std_logic lab=vss}
T {W/L 2/0.5: replica of MN7 at 1 uA} 2480 -190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -270 0 0 {name=MNA2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2960 -300 2960 -320 {lab=vabn}
C {devices/lab_pin.sym} 2960 -320 3 0 {name=l45 sig_type=std_logic lab=vabn}
N 2920 -270 2900 -270 {lab=vabn}
C {devices/lab_pin.sym} 2900 -270 0 0 {name=l46 sig_type=std_logic lab=vabn}
N 2960 -240 2960 -220 {lab=va3}
C {devices/lab_pin.sym} 2960 -220 1 0 {name=l47 sig_type=std_logic lab=va3}
N 2960 -270 2980 -270 {lab=vss}
C {devices/lab_pin.sym} 2980 -270 2 0 {name=l48 sig_type=std_logic lab=vss}
T {W/L 2/1: replica of MABN at 1 uA, bulk on vss as MABN} 2900 -190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 -600 0 0 {name=MPA
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2960 -630 2960 -650 {lab=vdd}
C {devices/lab_pin.sym} 2960 -650 3 0 {name=l49 sig_type=std_logic lab=vdd}
N 2920 -600 2900 -600 {lab=ib}
C {devices/lab_pin.sym} 2900 -600 0 0 {name=l50 sig_type=std_logic lab=ib}
N 2960 -570 2960 -550 {lab=vabn}
C {devices/lab_pin.sym} 2960 -550 1 0 {name=l51 sig_type=std_logic lab=vabn}
N 2960 -600 2980 -600 {lab=vdd}
C {devices/lab_pin.sym} 2980 -600 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {W/L 4/1: 1 uA for the NMOS stack} 2900 -520 0 0 0.2 0.2 {layer=8}
T {INPUT PAIRS} -40 270 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 390 0 0 {name=MPT
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=5.8p
ad=2.9p
ps=41.16u
pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 360 20 340 {lab=vdd}
C {devices/lab_pin.sym} 20 340 3 0 {name=l53 sig_type=std_logic lab=vdd}
N -20 390 -40 390 {lab=ib}
C {devices/lab_pin.sym} -40 390 0 0 {name=l54 sig_type=std_logic lab=ib}
N 20 420 20 440 {lab=sp}
C {devices/lab_pin.sym} 20 440 1 0 {name=l55 sig_type=std_logic lab=sp}
N 20 390 40 390 {lab=vdd}
C {devices/lab_pin.sym} 40 390 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {W/L 20/1: 5 uA tail, weak inversion for low Vsd at 2.05 V input} -40 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 390 0 0 {name=MP1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=5.8p
ad=2.9p
ps=41.16u
pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 360 440 340 {lab=sp}
C {devices/lab_pin.sym} 440 340 3 0 {name=l57 sig_type=std_logic lab=sp}
N 400 390 380 390 {lab=in}
C {devices/lab_pin.sym} 380 390 0 0 {name=l58 sig_type=std_logic lab=in}
N 440 420 440 440 {lab=f2}
C {devices/lab_pin.sym} 440 440 1 0 {name=l59 sig_type=std_logic lab=f2}
N 440 390 460 390 {lab=sp}
C {devices/lab_pin.sym} 460 390 2 0 {name=l60 sig_type=std_logic lab=sp}
T {W/L 20/1: gm/Id near 15, bulk to source} 380 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 390 0 0 {name=MP2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=5.8p
ad=2.9p
ps=41.16u
pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 860 360 860 340 {lab=sp}
C {devices/lab_pin.sym} 860 340 3 0 {name=l61 sig_type=std_logic lab=sp}
N 820 390 800 390 {lab=trim}
C {devices/lab_pin.sym} 800 390 0 0 {name=l62 sig_type=std_logic lab=trim}
N 860 420 860 440 {lab=f1}
C {devices/lab_pin.sym} 860 440 1 0 {name=l63 sig_type=std_logic lab=f1}
N 860 390 880 390 {lab=sp}
C {devices/lab_pin.sym} 880 390 2 0 {name=l64 sig_type=std_logic lab=sp}
T {W/L 20/1: matched to MP1} 800 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 720 0 0 {name=MN1
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.9p
ad=1.45p
ps=21.16u
pd=10.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 690 440 670 {lab=g2}
C {devices/lab_pin.sym} 440 670 3 0 {name=l65 sig_type=std_logic lab=g2}
N 400 720 380 720 {lab=in}
C {devices/lab_pin.sym} 380 720 0 0 {name=l66 sig_type=std_logic lab=in}
N 440 750 440 770 {lab=sn}
C {devices/lab_pin.sym} 440 770 1 0 {name=l67 sig_type=std_logic lab=sn}
N 440 720 460 720 {lab=vss}
C {devices/lab_pin.sym} 460 720 2 0 {name=l68 sig_type=std_logic lab=vss}
T {W/L 10/1: gm/Id near 19} 380 800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 720 0 0 {name=MN2
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.9p
ad=1.45p
ps=21.16u
pd=10.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 860 690 860 670 {lab=g1}
C {devices/lab_pin.sym} 860 670 3 0 {name=l69 sig_type=std_logic lab=g1}
N 820 720 800 720 {lab=trim}
C {devices/lab_pin.sym} 800 720 0 0 {name=l70 sig_type=std_logic lab=trim}
N 860 750 860 770 {lab=sn}
C {devices/lab_pin.sym} 860 770 1 0 {name=l71 sig_type=std_logic lab=sn}
N 860 720 880 720 {lab=vss}
C {devices/lab_pin.sym} 880 720 2 0 {name=l72 sig_type=std_logic lab=vss}
T {W/L 10/1: matched to MN1} 800 800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MNT
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=5.8p
ad=2.9p
ps=41.16u
pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 690 20 670 {lab=sn}
C {devices/lab_pin.sym} 20 670 3 0 {name=l73 sig_type=std_logic lab=sn}
N -20 720 -40 720 {lab=vbn}
C {devices/lab_pin.sym} -40 720 0 0 {name=l74 sig_type=std_logic lab=vbn}
N 20 750 20 770 {lab=vss}
C {devices/lab_pin.sym} 20 770 1 0 {name=l75 sig_type=std_logic lab=vss}
N 20 720 40 720 {lab=vss}
C {devices/lab_pin.sym} 40 720 2 0 {name=l76 sig_type=std_logic lab=vss}
T {W/L 20/1: 5 uA tail, weak inversion for low Vds at 0.95 V input} -40 800 0 0 0.2 0.2 {layer=8}
T {FOLDED CASCODE} -40 1260 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1380 0 0 {name=MP3
l=1u
w=48u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
as=10.44p
ad=6.96p
ps=73.74u
pd=49.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 1350 20 1330 {lab=vdd}
C {devices/lab_pin.sym} 20 1330 3 0 {name=l77 sig_type=std_logic lab=vdd}
N -20 1380 -40 1380 {lab=ib}
C {devices/lab_pin.sym} -40 1380 0 0 {name=l78 sig_type=std_logic lab=ib}
N 20 1410 20 1430 {lab=g1}
C {devices/lab_pin.sym} 20 1430 1 0 {name=l79 sig_type=std_logic lab=g1}
N 20 1380 40 1380 {lab=vdd}
C {devices/lab_pin.sym} 40 1380 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {W/L 48/1: 12 uA, above both tails together, so MN6 keeps current when both pairs steer one way} -40 1460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1380 0 0 {name=MP4
l=1u
w=48u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
as=10.44p
ad=6.96p
ps=73.74u
pd=49.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 1350 440 1330 {lab=vdd}
C {devices/lab_pin.sym} 440 1330 3 0 {name=l81 sig_type=std_logic lab=vdd}
N 400 1380 380 1380 {lab=ib}
C {devices/lab_pin.sym} 380 1380 0 0 {name=l82 sig_type=std_logic lab=ib}
N 440 1410 440 1430 {lab=g2}
C {devices/lab_pin.sym} 440 1430 1 0 {name=l83 sig_type=std_logic lab=g2}
N 440 1380 460 1380 {lab=vdd}
C {devices/lab_pin.sym} 460 1380 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {W/L 48/1: matched to MP3} 380 1460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1710 0 0 {name=MP5
l=0.5u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=3.48p
ad=3.48p
ps=24.58u
pd=24.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 1680 20 1660 {lab=g1}
C {devices/lab_pin.sym} 20 1660 3 0 {name=l85 sig_type=std_logic lab=g1}
N -20 1710 -40 1710 {lab=vcp}
C {devices/lab_pin.sym} -40 1710 0 0 {name=l86 sig_type=std_logic lab=vcp}
N 20 1740 20 1760 {lab=o1a}
C {devices/lab_pin.sym} 20 1760 1 0 {name=l87 sig_type=std_logic lab=o1a}
N 20 1710 40 1710 {lab=vdd}
C {devices/lab_pin.sym} 40 1710 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {W/L 12/0.5: cascode, 9.5 uA} -40 1790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1710 0 0 {name=MP6
l=0.5u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=3.48p
ad=3.48p
ps=24.58u
pd=24.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 1680 440 1660 {lab=g2}
C {devices/lab_pin.sym} 440 1660 3 0 {name=l89 sig_type=std_logic lab=g2}
N 400 1710 380 1710 {lab=vcp}
C {devices/lab_pin.sym} 380 1710 0 0 {name=l90 sig_type=std_logic lab=vcp}
N 440 1740 440 1760 {lab=op}
C {devices/lab_pin.sym} 440 1760 1 0 {name=l91 sig_type=std_logic lab=op}
N 440 1710 460 1710 {lab=vdd}
C {devices/lab_pin.sym} 460 1710 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {W/L 12/0.5: cascode} 380 1790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2040 0 0 {name=MFP
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=2.9p
ad=2.9p
ps=20.58u
pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 2010 20 1990 {lab=o1a}
C {devices/lab_pin.sym} 20 1990 3 0 {name=l93 sig_type=std_logic lab=o1a}
N -20 2040 -40 2040 {lab=vabp}
C {devices/lab_pin.sym} -40 2040 0 0 {name=l94 sig_type=std_logic lab=vabp}
N 20 2070 20 2090 {lab=o1}
C {devices/lab_pin.sym} 20 2090 1 0 {name=l95 sig_type=std_logic lab=o1}
N 20 2040 40 2040 {lab=o1a}
C {devices/lab_pin.sym} 40 2040 2 0 {name=l96 sig_type=std_logic lab=o1a}
T {W/L 10/1: floating source, matched to MABP} -40 2120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2040 0 0 {name=MFN
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.9p
ad=2.9p
ps=20.58u
pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 2010 440 1990 {lab=o1a}
C {devices/lab_pin.sym} 440 1990 3 0 {name=l97 sig_type=std_logic lab=o1a}
N 400 2040 380 2040 {lab=vabn}
C {devices/lab_pin.sym} 380 2040 0 0 {name=l98 sig_type=std_logic lab=vabn}
N 440 2070 440 2090 {lab=o1}
C {devices/lab_pin.sym} 440 2090 1 0 {name=l99 sig_type=std_logic lab=o1}
N 440 2040 460 2040 {lab=vss}
C {devices/lab_pin.sym} 460 2040 2 0 {name=l100 sig_type=std_logic lab=vss}
T {W/L 10/1: floating source, matched to MABN} 380 2120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2370 0 0 {name=MN5
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.32p
ad=2.32p
ps=16.58u
pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 2340 20 2320 {lab=o1}
C {devices/lab_pin.sym} 20 2320 3 0 {name=l101 sig_type=std_logic lab=o1}
N -20 2370 -40 2370 {lab=vcn}
C {devices/lab_pin.sym} -40 2370 0 0 {name=l102 sig_type=std_logic lab=vcn}
N 20 2400 20 2420 {lab=f1}
C {devices/lab_pin.sym} 20 2420 1 0 {name=l103 sig_type=std_logic lab=f1}
N 20 2370 40 2370 {lab=vss}
C {devices/lab_pin.sym} 40 2370 2 0 {name=l104 sig_type=std_logic lab=vss}
T {W/L 8/0.5: cascode} -40 2450 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2370 0 0 {name=MN6
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.32p
ad=2.32p
ps=16.58u
pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 2340 440 2320 {lab=on}
C {devices/lab_pin.sym} 440 2320 3 0 {name=l105 sig_type=std_logic lab=on}
N 400 2370 380 2370 {lab=vcn}
C {devices/lab_pin.sym} 380 2370 0 0 {name=l106 sig_type=std_logic lab=vcn}
N 440 2400 440 2420 {lab=f2}
C {devices/lab_pin.sym} 440 2420 1 0 {name=l107 sig_type=std_logic lab=f2}
N 440 2370 460 2370 {lab=vss}
C {devices/lab_pin.sym} 460 2370 2 0 {name=l108 sig_type=std_logic lab=vss}
T {W/L 8/0.5: cascode, 2 to 17 uA} 380 2450 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MN3
l=0.5u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=3.48p
ad=1.74p
ps=25.16u
pd=12.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 2670 20 2650 {lab=f1}
C {devices/lab_pin.sym} 20 2650 3 0 {name=l109 sig_type=std_logic lab=f1}
N -20 2700 -40 2700 {lab=o1}
C {devices/lab_pin.sym} -40 2700 0 0 {name=l110 sig_type=std_logic lab=o1}
N 20 2730 20 2750 {lab=vss}
C {devices/lab_pin.sym} 20 2750 1 0 {name=l111 sig_type=std_logic lab=vss}
N 20 2700 40 2700 {lab=vss}
C {devices/lab_pin.sym} 40 2700 2 0 {name=l112 sig_type=std_logic lab=vss}
T {W/L 12/0.5: 12 uA mirror, up to 17 uA in a slew} -40 2780 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2700 0 0 {name=MN4
l=0.5u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=3.48p
ad=1.74p
ps=25.16u
pd=12.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 2670 440 2650 {lab=f2}
C {devices/lab_pin.sym} 440 2650 3 0 {name=l113 sig_type=std_logic lab=f2}
N 400 2700 380 2700 {lab=o1}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l114 sig_type=std_logic lab=o1}
N 440 2730 440 2750 {lab=vss}
C {devices/lab_pin.sym} 440 2750 1 0 {name=l115 sig_type=std_logic lab=vss}
N 440 2700 460 2700 {lab=vss}
C {devices/lab_pin.sym} 460 2700 2 0 {name=l116 sig_type=std_logic lab=vss}
T {W/L 12/0.5: matched to MN3} 380 2780 0 0 0.2 0.2 {layer=8}
T {OUTPUT STAGE} 800 1260 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1710 0 0 {name=MABP
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=2.9p
ad=2.9p
ps=20.58u
pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 860 1680 860 1660 {lab=op}
C {devices/lab_pin.sym} 860 1660 3 0 {name=l117 sig_type=std_logic lab=op}
N 820 1710 800 1710 {lab=vabp}
C {devices/lab_pin.sym} 800 1710 0 0 {name=l118 sig_type=std_logic lab=vabp}
N 860 1740 860 1760 {lab=on}
C {devices/lab_pin.sym} 860 1760 1 0 {name=l119 sig_type=std_logic lab=on}
N 860 1710 880 1710 {lab=op}
C {devices/lab_pin.sym} 880 1710 2 0 {name=l120 sig_type=std_logic lab=op}
T {W/L 10/1: class AB control, about 6 uA at tt} 800 1790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1710 0 0 {name=MABN
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.9p
ad=2.9p
ps=20.58u
pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1280 1680 1280 1660 {lab=op}
C {devices/lab_pin.sym} 1280 1660 3 0 {name=l121 sig_type=std_logic lab=op}
N 1240 1710 1220 1710 {lab=vabn}
C {devices/lab_pin.sym} 1220 1710 0 0 {name=l122 sig_type=std_logic lab=vabn}
N 1280 1740 1280 1760 {lab=on}
C {devices/lab_pin.sym} 1280 1760 1 0 {name=l123 sig_type=std_logic lab=on}
N 1280 1710 1300 1710 {lab=vss}
C {devices/lab_pin.sym} 1300 1710 2 0 {name=l124 sig_type=std_logic lab=vss}
T {W/L 10/1: class AB control, about 3 uA at tt} 1220 1790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1380 0 0 {name=MP7
l=1u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=4.64p
ad=2.32p
ps=33.16u
pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 860 1350 860 1330 {lab=vdd}
C {devices/lab_pin.sym} 860 1330 3 0 {name=l125 sig_type=std_logic lab=vdd}
N 820 1380 800 1380 {lab=op}
C {devices/lab_pin.sym} 800 1380 0 0 {name=l126 sig_type=std_logic lab=op}
N 860 1410 860 1430 {lab=out}
C {devices/lab_pin.sym} 860 1430 1 0 {name=l127 sig_type=std_logic lab=out}
N 860 1380 880 1380 {lab=vdd}
C {devices/lab_pin.sym} 880 1380 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {W/L 16/1: Vsg near 0.9 V keeps MP6 saturated, 16 uA quiescent} 800 1460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2370 0 0 {name=MN7
l=0.5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
as=5.22p
ad=3.48p
ps=37.74u
pd=25.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 860 2340 860 2320 {lab=out}
C {devices/lab_pin.sym} 860 2320 3 0 {name=l129 sig_type=std_logic lab=out}
N 820 2370 800 2370 {lab=on}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l130 sig_type=std_logic lab=on}
N 860 2400 860 2420 {lab=vss}
C {devices/lab_pin.sym} 860 2420 1 0 {name=l131 sig_type=std_logic lab=vss}
N 860 2370 880 2370 {lab=vss}
C {devices/lab_pin.sym} 880 2370 2 0 {name=l132 sig_type=std_logic lab=vss}
T {W/L 24/0.5: 16 uA quiescent, sets the second pole with MP7} 800 2450 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1680 1710 0 0 {name=RZP
w=1e-6
l=100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1680 1680 1680 1660 {lab=op}
C {devices/lab_pin.sym} 1680 1660 3 0 {name=l133 sig_type=std_logic lab=op}
N 1680 1740 1680 1760 {lab=czp}
C {devices/lab_pin.sym} 1680 1760 1 0 {name=l134 sig_type=std_logic lab=czp}
T {rppd 1/100: 26 kOhm, LHP zero near the second pole} 1640 1790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1680 2040 0 0 {name=CCP
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
N 1680 2010 1680 1990 {lab=czp}
C {devices/lab_pin.sym} 1680 1990 3 0 {name=l135 sig_type=std_logic lab=czp}
N 1680 2070 1680 2090 {lab=out}
C {devices/lab_pin.sym} 1680 2090 1 0 {name=l136 sig_type=std_logic lab=out}
T {cmim 20x20: 0.6 pF, half of the Miller capacitance} 1640 2120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 1710 0 0 {name=RZN
w=1e-6
l=100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2100 1680 2100 1660 {lab=on}
C {devices/lab_pin.sym} 2100 1660 3 0 {name=l137 sig_type=std_logic lab=on}
N 2100 1740 2100 1760 {lab=czn}
C {devices/lab_pin.sym} 2100 1760 1 0 {name=l138 sig_type=std_logic lab=czn}
T {rppd 1/100: matched to RZP} 2060 1790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2100 2040 0 0 {name=CCN
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
N 2100 2010 2100 1990 {lab=czn}
C {devices/lab_pin.sym} 2100 1990 3 0 {name=l139 sig_type=std_logic lab=czn}
N 2100 2070 2100 2090 {lab=out}
C {devices/lab_pin.sym} 2100 2090 1 0 {name=l140 sig_type=std_logic lab=out}
T {cmim 20x20: 0.6 pF, matched to CCP} 2060 2120 0 0 0.2 0.2 {layer=8}
T {TRIM FEEDBACK} 2520 1260 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/rppd.sym} 2520 1710 0 0 {name=RT
w=0.5e-6
l=58.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2520 1680 2520 1660 {lab=out}
C {devices/lab_pin.sym} 2520 1660 3 0 {name=l141 sig_type=std_logic lab=out}
N 2520 1740 2520 1760 {lab=trim}
C {devices/lab_pin.sym} 2520 1760 1 0 {name=l142 sig_type=std_logic lab=trim}
T {rppd 0.5/58.3: R_t 30 kOhm, 1.5 mV per 50 nA} 2480 1790 0 0 0.2 0.2 {layer=8}
T {ESTIMATED WIRE LOADS} -40 3210 0 0 0.5 0.5 {layer=4}
C {devices/capa.sym} 0 3330 0 0 {name=CW1
m=1
value=5f
lvs_ignore=open
}
N 0 3300 0 3280 {lab=in}
C {devices/lab_pin.sym} 0 3280 3 0 {name=l143 sig_type=std_logic lab=in}
N 0 3360 0 3380 {lab=vss}
C {devices/lab_pin.sym} 0 3380 1 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 3330 0 0 {name=CW2
m=1
value=5f
lvs_ignore=open
}
N 160 3300 160 3280 {lab=trim}
C {devices/lab_pin.sym} 160 3280 3 0 {name=l145 sig_type=std_logic lab=trim}
N 160 3360 160 3380 {lab=vss}
C {devices/lab_pin.sym} 160 3380 1 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 3330 0 0 {name=CW3
m=1
value=10f
lvs_ignore=open
}
N 320 3300 320 3280 {lab=out}
C {devices/lab_pin.sym} 320 3280 3 0 {name=l147 sig_type=std_logic lab=out}
N 320 3360 320 3380 {lab=vss}
C {devices/lab_pin.sym} 320 3380 1 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 3330 0 0 {name=CW4
m=1
value=5f
lvs_ignore=open
}
N 480 3300 480 3280 {lab=op}
C {devices/lab_pin.sym} 480 3280 3 0 {name=l149 sig_type=std_logic lab=op}
N 480 3360 480 3380 {lab=vss}
C {devices/lab_pin.sym} 480 3380 1 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/capa.sym} 640 3330 0 0 {name=CW5
m=1
value=5f
lvs_ignore=open
}
N 640 3300 640 3280 {lab=on}
C {devices/lab_pin.sym} 640 3280 3 0 {name=l151 sig_type=std_logic lab=on}
N 640 3360 640 3380 {lab=vss}
C {devices/lab_pin.sym} 640 3380 1 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 3330 0 0 {name=CW6
m=1
value=5f
lvs_ignore=open
}
N 800 3300 800 3280 {lab=o1}
C {devices/lab_pin.sym} 800 3280 3 0 {name=l153 sig_type=std_logic lab=o1}
N 800 3360 800 3380 {lab=vss}
C {devices/lab_pin.sym} 800 3380 1 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/capa.sym} 960 3330 0 0 {name=CW7
m=1
value=5f
lvs_ignore=open
}
N 960 3300 960 3280 {lab=o1a}
C {devices/lab_pin.sym} 960 3280 3 0 {name=l155 sig_type=std_logic lab=o1a}
N 960 3360 960 3380 {lab=vss}
C {devices/lab_pin.sym} 960 3380 1 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 3330 0 0 {name=CW8
m=1
value=5f
lvs_ignore=open
}
N 1120 3300 1120 3280 {lab=g1}
C {devices/lab_pin.sym} 1120 3280 3 0 {name=l157 sig_type=std_logic lab=g1}
N 1120 3360 1120 3380 {lab=vss}
C {devices/lab_pin.sym} 1120 3380 1 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1280 3330 0 0 {name=CW9
m=1
value=5f
lvs_ignore=open
}
N 1280 3300 1280 3280 {lab=g2}
C {devices/lab_pin.sym} 1280 3280 3 0 {name=l159 sig_type=std_logic lab=g2}
N 1280 3360 1280 3380 {lab=vss}
C {devices/lab_pin.sym} 1280 3380 1 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 3330 0 0 {name=CW10
m=1
value=5f
lvs_ignore=open
}
N 1440 3300 1440 3280 {lab=f1}
C {devices/lab_pin.sym} 1440 3280 3 0 {name=l161 sig_type=std_logic lab=f1}
N 1440 3360 1440 3380 {lab=vss}
C {devices/lab_pin.sym} 1440 3380 1 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 3330 0 0 {name=CW11
m=1
value=5f
lvs_ignore=open
}
N 1600 3300 1600 3280 {lab=f2}
C {devices/lab_pin.sym} 1600 3280 3 0 {name=l163 sig_type=std_logic lab=f2}
N 1600 3360 1600 3380 {lab=vss}
C {devices/lab_pin.sym} 1600 3380 1 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 3330 0 0 {name=CW12
m=1
value=5f
lvs_ignore=open
}
N 1760 3300 1760 3280 {lab=sp}
C {devices/lab_pin.sym} 1760 3280 3 0 {name=l165 sig_type=std_logic lab=sp}
N 1760 3360 1760 3380 {lab=vss}
C {devices/lab_pin.sym} 1760 3380 1 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1920 3330 0 0 {name=CW13
m=1
value=5f
lvs_ignore=open
}
N 1920 3300 1920 3280 {lab=sn}
C {devices/lab_pin.sym} 1920 3280 3 0 {name=l167 sig_type=std_logic lab=sn}
N 1920 3360 1920 3380 {lab=vss}
C {devices/lab_pin.sym} 1920 3380 1 0 {name=l168 sig_type=std_logic lab=vss}
