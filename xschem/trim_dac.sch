v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 -610 0 0 {name=p4 lab=iout}
C {devices/iopin.sym} -400 -580 0 0 {name=p5 lab=d0}
C {devices/iopin.sym} -400 -550 0 0 {name=p6 lab=d1}
C {devices/iopin.sym} -400 -520 0 0 {name=p7 lab=d2}
C {devices/iopin.sym} -400 -490 0 0 {name=p8 lab=d3}
C {devices/iopin.sym} -400 -460 0 0 {name=p9 lab=d4}
C {devices/iopin.sym} -400 -430 0 0 {name=p10 lab=d5}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=dn0}
C {devices/iopin.sym} -400 -370 0 0 {name=p12 lab=dn1}
C {devices/iopin.sym} -400 -340 0 0 {name=p13 lab=dn2}
C {devices/iopin.sym} -400 -310 0 0 {name=p14 lab=dn3}
C {devices/iopin.sym} -400 -280 0 0 {name=p15 lab=dn4}
C {devices/iopin.sym} -400 -250 0 0 {name=p16 lab=dn5}
C {devices/iopin.sym} -400 -220 0 0 {name=p17 lab=half}
C {devices/iopin.sym} -400 -190 0 0 {name=p18 lab=halfn}
T {REFERENCE} -40 -720 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MPD
l=4u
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
N 20 -570 20 -550 {lab=ib}
C {devices/lab_pin.sym} 20 -550 1 0 {name=l1 sig_type=std_logic lab=ib}
N -20 -600 -40 -600 {lab=ib}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l2 sig_type=std_logic lab=ib}
N 20 -630 20 -650 {lab=vdd}
C {devices/lab_pin.sym} 20 -650 3 0 {name=l3 sig_type=std_logic lab=vdd}
N 20 -600 40 -600 {lab=vdd}
C {devices/lab_pin.sym} 40 -600 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {W/L 16/4: 2 uA reference diode} -40 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -600 0 0 {name=MPN
l=4u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.928p
ad=0.928p
ps=6.98u
pd=6.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 -570 440 -550 {lab=vbn}
C {devices/lab_pin.sym} 440 -550 1 0 {name=l5 sig_type=std_logic lab=vbn}
N 400 -600 380 -600 {lab=ib}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l6 sig_type=std_logic lab=ib}
N 440 -630 440 -650 {lab=vdd}
C {devices/lab_pin.sym} 440 -650 3 0 {name=l7 sig_type=std_logic lab=vdd}
N 440 -600 460 -600 {lab=vdd}
C {devices/lab_pin.sym} 460 -600 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {W/L 3.2/4: 0.4 uA into the sink reference} 380 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -270 0 0 {name=MND
l=8u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.61p
ad=2.32p
ps=23.22u
pd=20.64u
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
T {W/L 16/8, 16 fingers: sink reference, 0.4 uA} 380 -190 0 0 0.2 0.2 {layer=8}
T {CASCODE BIAS} 800 -720 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -600 0 0 {name=MPK
l=4u
w=1.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.464p
ad=0.464p
ps=3.78u
pd=3.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 860 -570 860 -550 {lab=vcn}
C {devices/lab_pin.sym} 860 -550 1 0 {name=l13 sig_type=std_logic lab=vcn}
N 820 -600 800 -600 {lab=ib}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l14 sig_type=std_logic lab=ib}
N 860 -630 860 -650 {lab=vdd}
C {devices/lab_pin.sym} 860 -650 3 0 {name=l15 sig_type=std_logic lab=vdd}
N 860 -600 880 -600 {lab=vdd}
C {devices/lab_pin.sym} 880 -600 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {W/L 1.6/4: 0.2 uA} 800 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -270 0 0 {name=MNK
l=20u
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
N 860 -300 860 -320 {lab=vcn}
C {devices/lab_pin.sym} 860 -320 3 0 {name=l17 sig_type=std_logic lab=vcn}
N 820 -270 800 -270 {lab=vcn}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l18 sig_type=std_logic lab=vcn}
N 860 -240 860 -220 {lab=vss}
C {devices/lab_pin.sym} 860 -220 1 0 {name=l19 sig_type=std_logic lab=vss}
N 860 -270 880 -270 {lab=vss}
C {devices/lab_pin.sym} 880 -270 2 0 {name=l20 sig_type=std_logic lab=vss}
T {W/L 0.5/20: weak diode, keeps sink Vds above 0.3 V} 800 -190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -270 0 0 {name=MNJ
l=8u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.45p
ad=1.16p
ps=12.9u
pd=10.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1280 -300 1280 -320 {lab=vcp}
C {devices/lab_pin.sym} 1280 -320 3 0 {name=l21 sig_type=std_logic lab=vcp}
N 1240 -270 1220 -270 {lab=vbn}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l22 sig_type=std_logic lab=vbn}
N 1280 -240 1280 -220 {lab=vss}
C {devices/lab_pin.sym} 1280 -220 1 0 {name=l23 sig_type=std_logic lab=vss}
N 1280 -270 1300 -270 {lab=vss}
C {devices/lab_pin.sym} 1300 -270 2 0 {name=l24 sig_type=std_logic lab=vss}
T {W/L 8/8: 0.2 uA} 1220 -190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -600 0 0 {name=MPJ
l=12u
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
N 1280 -570 1280 -550 {lab=vcp}
C {devices/lab_pin.sym} 1280 -550 1 0 {name=l25 sig_type=std_logic lab=vcp}
N 1240 -600 1220 -600 {lab=vcp}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l26 sig_type=std_logic lab=vcp}
N 1280 -630 1280 -650 {lab=vdd}
C {devices/lab_pin.sym} 1280 -650 3 0 {name=l27 sig_type=std_logic lab=vdd}
N 1280 -600 1300 -600 {lab=vdd}
C {devices/lab_pin.sym} 1300 -600 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {W/L 0.5/12: weak diode, source Vsd near 0.35 V} 1220 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 990 -270 0 0 {name=CN
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
N 990 -300 990 -320 {lab=vcn}
C {devices/lab_pin.sym} 990 -320 3 0 {name=l29 sig_type=std_logic lab=vcn}
N 990 -240 990 -220 {lab=vss}
C {devices/lab_pin.sym} 990 -220 1 0 {name=l30 sig_type=std_logic lab=vss}
T {cmim 26x26: 1 pF, holds vcn against the iout swing} 950 -190 0 0 0.2 0.2 {layer=8}
T {FIXED SOURCE} 1640 -720 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -600 0 0 {name=MPF
l=4u
w=12.6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=3.654p
ad=1.827p
ps=26.36u
pd=13.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1700 -570 1700 -550 {lab=xf}
C {devices/lab_pin.sym} 1700 -550 1 0 {name=l31 sig_type=std_logic lab=xf}
N 1660 -600 1640 -600 {lab=ib}
C {devices/lab_pin.sym} 1640 -600 0 0 {name=l32 sig_type=std_logic lab=ib}
N 1700 -630 1700 -650 {lab=vdd}
C {devices/lab_pin.sym} 1700 -650 3 0 {name=l33 sig_type=std_logic lab=vdd}
N 1700 -600 1720 -600 {lab=vdd}
C {devices/lab_pin.sym} 1720 -600 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {W/L 12.6/4: 31.5 LSB (1.575 uA) into iout} 1640 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -270 0 0 {name=MPFC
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
N 1700 -240 1700 -220 {lab=iout}
C {devices/lab_pin.sym} 1700 -220 1 0 {name=l35 sig_type=std_logic lab=iout}
N 1660 -270 1640 -270 {lab=vcp}
C {devices/lab_pin.sym} 1640 -270 0 0 {name=l36 sig_type=std_logic lab=vcp}
N 1700 -300 1700 -320 {lab=xf}
C {devices/lab_pin.sym} 1700 -320 3 0 {name=l37 sig_type=std_logic lab=xf}
N 1700 -270 1720 -270 {lab=vdd}
C {devices/lab_pin.sym} 1720 -270 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {W/L 4/1: cascode, keeps the current as iout moves} 1640 -190 0 0 0.2 0.2 {layer=8}
T {STEERING CASCODES} 2060 -720 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -270 0 0 {name=MCO
l=1u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=4.64p
ad=2.32p
ps=33.16u
pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2120 -300 2120 -320 {lab=iout}
C {devices/lab_pin.sym} 2120 -320 3 0 {name=l39 sig_type=std_logic lab=iout}
N 2080 -270 2060 -270 {lab=vcn}
C {devices/lab_pin.sym} 2060 -270 0 0 {name=l40 sig_type=std_logic lab=vcn}
N 2120 -240 2120 -220 {lab=yo}
C {devices/lab_pin.sym} 2120 -220 1 0 {name=l41 sig_type=std_logic lab=yo}
N 2120 -270 2140 -270 {lab=vss}
C {devices/lab_pin.sym} 2140 -270 2 0 {name=l42 sig_type=std_logic lab=vss}
T {W/L 16/1: shared cascode to iout, weak inversion up to 3.2 uA} 2060 -190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -270 0 0 {name=MCD
l=1u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=4.64p
ad=2.32p
ps=33.16u
pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2540 -300 2540 -320 {lab=vdd}
C {devices/lab_pin.sym} 2540 -320 3 0 {name=l43 sig_type=std_logic lab=vdd}
N 2500 -270 2480 -270 {lab=vcn}
C {devices/lab_pin.sym} 2480 -270 0 0 {name=l44 sig_type=std_logic lab=vcn}
N 2540 -240 2540 -220 {lab=yd}
C {devices/lab_pin.sym} 2540 -220 1 0 {name=l45 sig_type=std_logic lab=yd}
N 2540 -270 2560 -270 {lab=vss}
C {devices/lab_pin.sym} 2560 -270 2 0 {name=l46 sig_type=std_logic lab=vss}
T {W/L 16/1: twin on the dump side, keeps the sink drains still} 2480 -190 0 0 0.2 0.2 {layer=8}
T {SWITCHED SINKS} -40 270 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 390 0 0 {name=MWh
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 360 20 340 {lab=yo}
C {devices/lab_pin.sym} 20 340 3 0 {name=l47 sig_type=std_logic lab=yo}
N -20 390 -40 390 {lab=half}
C {devices/lab_pin.sym} -40 390 0 0 {name=l48 sig_type=std_logic lab=half}
N 20 420 20 440 {lab=xh}
C {devices/lab_pin.sym} 20 440 1 0 {name=l49 sig_type=std_logic lab=xh}
N 20 390 40 390 {lab=vss}
C {devices/lab_pin.sym} 40 390 2 0 {name=l50 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to iout} -40 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 390 0 0 {name=MVh
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 170 360 170 340 {lab=yd}
C {devices/lab_pin.sym} 170 340 3 0 {name=l51 sig_type=std_logic lab=yd}
N 130 390 110 390 {lab=halfn}
C {devices/lab_pin.sym} 110 390 0 0 {name=l52 sig_type=std_logic lab=halfn}
N 170 420 170 440 {lab=xh}
C {devices/lab_pin.sym} 170 440 1 0 {name=l53 sig_type=std_logic lab=xh}
N 170 390 190 390 {lab=vss}
C {devices/lab_pin.sym} 190 390 2 0 {name=l54 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to the dump} 110 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MSh
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 690 20 670 {lab=xh}
C {devices/lab_pin.sym} 20 670 3 0 {name=l55 sig_type=std_logic lab=xh}
N -20 720 -40 720 {lab=vbn}
C {devices/lab_pin.sym} -40 720 0 0 {name=l56 sig_type=std_logic lab=vbn}
N 20 750 20 770 {lab=vss}
C {devices/lab_pin.sym} 20 770 1 0 {name=l57 sig_type=std_logic lab=vss}
N 20 720 40 720 {lab=vss}
C {devices/lab_pin.sym} 40 720 2 0 {name=l58 sig_type=std_logic lab=vss}
T {W/L 1/8, 1 finger: 0.5 LSB} -40 800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 390 0 0 {name=MW0
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 360 440 340 {lab=yo}
C {devices/lab_pin.sym} 440 340 3 0 {name=l59 sig_type=std_logic lab=yo}
N 400 390 380 390 {lab=d0}
C {devices/lab_pin.sym} 380 390 0 0 {name=l60 sig_type=std_logic lab=d0}
N 440 420 440 440 {lab=x0}
C {devices/lab_pin.sym} 440 440 1 0 {name=l61 sig_type=std_logic lab=x0}
N 440 390 460 390 {lab=vss}
C {devices/lab_pin.sym} 460 390 2 0 {name=l62 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to iout} 380 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 570 390 0 0 {name=MV0
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 590 360 590 340 {lab=yd}
C {devices/lab_pin.sym} 590 340 3 0 {name=l63 sig_type=std_logic lab=yd}
N 550 390 530 390 {lab=dn0}
C {devices/lab_pin.sym} 530 390 0 0 {name=l64 sig_type=std_logic lab=dn0}
N 590 420 590 440 {lab=x0}
C {devices/lab_pin.sym} 590 440 1 0 {name=l65 sig_type=std_logic lab=x0}
N 590 390 610 390 {lab=vss}
C {devices/lab_pin.sym} 610 390 2 0 {name=l66 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to the dump} 530 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 720 0 0 {name=MS0
l=8u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.58p
ad=0.29p
ps=5.16u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 440 690 440 670 {lab=x0}
C {devices/lab_pin.sym} 440 670 3 0 {name=l67 sig_type=std_logic lab=x0}
N 400 720 380 720 {lab=vbn}
C {devices/lab_pin.sym} 380 720 0 0 {name=l68 sig_type=std_logic lab=vbn}
N 440 750 440 770 {lab=vss}
C {devices/lab_pin.sym} 440 770 1 0 {name=l69 sig_type=std_logic lab=vss}
N 440 720 460 720 {lab=vss}
C {devices/lab_pin.sym} 460 720 2 0 {name=l70 sig_type=std_logic lab=vss}
T {W/L 2/8, 2 fingers: 1 LSB} 380 800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 390 0 0 {name=MW1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 860 360 860 340 {lab=yo}
C {devices/lab_pin.sym} 860 340 3 0 {name=l71 sig_type=std_logic lab=yo}
N 820 390 800 390 {lab=d1}
C {devices/lab_pin.sym} 800 390 0 0 {name=l72 sig_type=std_logic lab=d1}
N 860 420 860 440 {lab=x1}
C {devices/lab_pin.sym} 860 440 1 0 {name=l73 sig_type=std_logic lab=x1}
N 860 390 880 390 {lab=vss}
C {devices/lab_pin.sym} 880 390 2 0 {name=l74 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to iout} 800 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 390 0 0 {name=MV1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1010 360 1010 340 {lab=yd}
C {devices/lab_pin.sym} 1010 340 3 0 {name=l75 sig_type=std_logic lab=yd}
N 970 390 950 390 {lab=dn1}
C {devices/lab_pin.sym} 950 390 0 0 {name=l76 sig_type=std_logic lab=dn1}
N 1010 420 1010 440 {lab=x1}
C {devices/lab_pin.sym} 1010 440 1 0 {name=l77 sig_type=std_logic lab=x1}
N 1010 390 1030 390 {lab=vss}
C {devices/lab_pin.sym} 1030 390 2 0 {name=l78 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to the dump} 950 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 720 0 0 {name=MS1
l=8u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.87p
ad=0.58p
ps=7.74u
pd=5.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 860 690 860 670 {lab=x1}
C {devices/lab_pin.sym} 860 670 3 0 {name=l79 sig_type=std_logic lab=x1}
N 820 720 800 720 {lab=vbn}
C {devices/lab_pin.sym} 800 720 0 0 {name=l80 sig_type=std_logic lab=vbn}
N 860 750 860 770 {lab=vss}
C {devices/lab_pin.sym} 860 770 1 0 {name=l81 sig_type=std_logic lab=vss}
N 860 720 880 720 {lab=vss}
C {devices/lab_pin.sym} 880 720 2 0 {name=l82 sig_type=std_logic lab=vss}
T {W/L 4/8, 4 fingers: 2 LSB} 800 800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 390 0 0 {name=MW2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1280 360 1280 340 {lab=yo}
C {devices/lab_pin.sym} 1280 340 3 0 {name=l83 sig_type=std_logic lab=yo}
N 1240 390 1220 390 {lab=d2}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l84 sig_type=std_logic lab=d2}
N 1280 420 1280 440 {lab=x2}
C {devices/lab_pin.sym} 1280 440 1 0 {name=l85 sig_type=std_logic lab=x2}
N 1280 390 1300 390 {lab=vss}
C {devices/lab_pin.sym} 1300 390 2 0 {name=l86 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to iout} 1220 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 390 0 0 {name=MV2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1430 360 1430 340 {lab=yd}
C {devices/lab_pin.sym} 1430 340 3 0 {name=l87 sig_type=std_logic lab=yd}
N 1390 390 1370 390 {lab=dn2}
C {devices/lab_pin.sym} 1370 390 0 0 {name=l88 sig_type=std_logic lab=dn2}
N 1430 420 1430 440 {lab=x2}
C {devices/lab_pin.sym} 1430 440 1 0 {name=l89 sig_type=std_logic lab=x2}
N 1430 390 1450 390 {lab=vss}
C {devices/lab_pin.sym} 1450 390 2 0 {name=l90 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to the dump} 1370 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 720 0 0 {name=MS2
l=8u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.45p
ad=1.16p
ps=12.9u
pd=10.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1280 690 1280 670 {lab=x2}
C {devices/lab_pin.sym} 1280 670 3 0 {name=l91 sig_type=std_logic lab=x2}
N 1240 720 1220 720 {lab=vbn}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l92 sig_type=std_logic lab=vbn}
N 1280 750 1280 770 {lab=vss}
C {devices/lab_pin.sym} 1280 770 1 0 {name=l93 sig_type=std_logic lab=vss}
N 1280 720 1300 720 {lab=vss}
C {devices/lab_pin.sym} 1300 720 2 0 {name=l94 sig_type=std_logic lab=vss}
T {W/L 8/8, 8 fingers: 4 LSB} 1220 800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 390 0 0 {name=MW3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1700 360 1700 340 {lab=yo}
C {devices/lab_pin.sym} 1700 340 3 0 {name=l95 sig_type=std_logic lab=yo}
N 1660 390 1640 390 {lab=d3}
C {devices/lab_pin.sym} 1640 390 0 0 {name=l96 sig_type=std_logic lab=d3}
N 1700 420 1700 440 {lab=x3}
C {devices/lab_pin.sym} 1700 440 1 0 {name=l97 sig_type=std_logic lab=x3}
N 1700 390 1720 390 {lab=vss}
C {devices/lab_pin.sym} 1720 390 2 0 {name=l98 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to iout} 1640 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1830 390 0 0 {name=MV3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1850 360 1850 340 {lab=yd}
C {devices/lab_pin.sym} 1850 340 3 0 {name=l99 sig_type=std_logic lab=yd}
N 1810 390 1790 390 {lab=dn3}
C {devices/lab_pin.sym} 1790 390 0 0 {name=l100 sig_type=std_logic lab=dn3}
N 1850 420 1850 440 {lab=x3}
C {devices/lab_pin.sym} 1850 440 1 0 {name=l101 sig_type=std_logic lab=x3}
N 1850 390 1870 390 {lab=vss}
C {devices/lab_pin.sym} 1870 390 2 0 {name=l102 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to the dump} 1790 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 720 0 0 {name=MS3
l=8u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.61p
ad=2.32p
ps=23.22u
pd=20.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1700 690 1700 670 {lab=x3}
C {devices/lab_pin.sym} 1700 670 3 0 {name=l103 sig_type=std_logic lab=x3}
N 1660 720 1640 720 {lab=vbn}
C {devices/lab_pin.sym} 1640 720 0 0 {name=l104 sig_type=std_logic lab=vbn}
N 1700 750 1700 770 {lab=vss}
C {devices/lab_pin.sym} 1700 770 1 0 {name=l105 sig_type=std_logic lab=vss}
N 1700 720 1720 720 {lab=vss}
C {devices/lab_pin.sym} 1720 720 2 0 {name=l106 sig_type=std_logic lab=vss}
T {W/L 16/8, 16 fingers: 8 LSB} 1640 800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 390 0 0 {name=MW4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2120 360 2120 340 {lab=yo}
C {devices/lab_pin.sym} 2120 340 3 0 {name=l107 sig_type=std_logic lab=yo}
N 2080 390 2060 390 {lab=d4}
C {devices/lab_pin.sym} 2060 390 0 0 {name=l108 sig_type=std_logic lab=d4}
N 2120 420 2120 440 {lab=x4}
C {devices/lab_pin.sym} 2120 440 1 0 {name=l109 sig_type=std_logic lab=x4}
N 2120 390 2140 390 {lab=vss}
C {devices/lab_pin.sym} 2140 390 2 0 {name=l110 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to iout} 2060 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 390 0 0 {name=MV4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2270 360 2270 340 {lab=yd}
C {devices/lab_pin.sym} 2270 340 3 0 {name=l111 sig_type=std_logic lab=yd}
N 2230 390 2210 390 {lab=dn4}
C {devices/lab_pin.sym} 2210 390 0 0 {name=l112 sig_type=std_logic lab=dn4}
N 2270 420 2270 440 {lab=x4}
C {devices/lab_pin.sym} 2270 440 1 0 {name=l113 sig_type=std_logic lab=x4}
N 2270 390 2290 390 {lab=vss}
C {devices/lab_pin.sym} 2290 390 2 0 {name=l114 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to the dump} 2210 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 720 0 0 {name=MS4
l=8u
w=32u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
as=4.93p
ad=4.64p
ps=43.86u
pd=41.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2120 690 2120 670 {lab=x4}
C {devices/lab_pin.sym} 2120 670 3 0 {name=l115 sig_type=std_logic lab=x4}
N 2080 720 2060 720 {lab=vbn}
C {devices/lab_pin.sym} 2060 720 0 0 {name=l116 sig_type=std_logic lab=vbn}
N 2120 750 2120 770 {lab=vss}
C {devices/lab_pin.sym} 2120 770 1 0 {name=l117 sig_type=std_logic lab=vss}
N 2120 720 2140 720 {lab=vss}
C {devices/lab_pin.sym} 2140 720 2 0 {name=l118 sig_type=std_logic lab=vss}
T {W/L 32/8, 32 fingers: 16 LSB} 2060 800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 390 0 0 {name=MW5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2540 360 2540 340 {lab=yo}
C {devices/lab_pin.sym} 2540 340 3 0 {name=l119 sig_type=std_logic lab=yo}
N 2500 390 2480 390 {lab=d5}
C {devices/lab_pin.sym} 2480 390 0 0 {name=l120 sig_type=std_logic lab=d5}
N 2540 420 2540 440 {lab=x5}
C {devices/lab_pin.sym} 2540 440 1 0 {name=l121 sig_type=std_logic lab=x5}
N 2540 390 2560 390 {lab=vss}
C {devices/lab_pin.sym} 2560 390 2 0 {name=l122 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to iout} 2480 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2670 390 0 0 {name=MV5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2690 360 2690 340 {lab=yd}
C {devices/lab_pin.sym} 2690 340 3 0 {name=l123 sig_type=std_logic lab=yd}
N 2650 390 2630 390 {lab=dn5}
C {devices/lab_pin.sym} 2630 390 0 0 {name=l124 sig_type=std_logic lab=dn5}
N 2690 420 2690 440 {lab=x5}
C {devices/lab_pin.sym} 2690 440 1 0 {name=l125 sig_type=std_logic lab=x5}
N 2690 390 2710 390 {lab=vss}
C {devices/lab_pin.sym} 2710 390 2 0 {name=l126 sig_type=std_logic lab=vss}
T {W/L 1/0.5: steers to the dump} 2630 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 720 0 0 {name=MS5
l=8u
w=64u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X
as=9.57p
ad=9.28p
ps=85.14u
pd=82.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2540 690 2540 670 {lab=x5}
C {devices/lab_pin.sym} 2540 670 3 0 {name=l127 sig_type=std_logic lab=x5}
N 2500 720 2480 720 {lab=vbn}
C {devices/lab_pin.sym} 2480 720 0 0 {name=l128 sig_type=std_logic lab=vbn}
N 2540 750 2540 770 {lab=vss}
C {devices/lab_pin.sym} 2540 770 1 0 {name=l129 sig_type=std_logic lab=vss}
N 2540 720 2560 720 {lab=vss}
C {devices/lab_pin.sym} 2560 720 2 0 {name=l130 sig_type=std_logic lab=vss}
T {W/L 64/8, 64 fingers: 32 LSB} 2480 800 0 0 0.2 0.2 {layer=8}
T {ESTIMATED WIRE LOADS} -40 1260 0 0 0.5 0.5 {layer=4}
C {devices/capa.sym} 0 1380 0 0 {name=CW1
m=1
value=10f
lvs_ignore=open
}
N 0 1350 0 1330 {lab=iout}
C {devices/lab_pin.sym} 0 1330 3 0 {name=l131 sig_type=std_logic lab=iout}
N 0 1410 0 1430 {lab=vss}
C {devices/lab_pin.sym} 0 1430 1 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 1380 0 0 {name=CW2
m=1
value=10f
lvs_ignore=open
}
N 160 1350 160 1330 {lab=vbn}
C {devices/lab_pin.sym} 160 1330 3 0 {name=l133 sig_type=std_logic lab=vbn}
N 160 1410 160 1430 {lab=vss}
C {devices/lab_pin.sym} 160 1430 1 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 1380 0 0 {name=CW3
m=1
value=5f
lvs_ignore=open
}
N 320 1350 320 1330 {lab=ib}
C {devices/lab_pin.sym} 320 1330 3 0 {name=l135 sig_type=std_logic lab=ib}
N 320 1410 320 1430 {lab=vss}
C {devices/lab_pin.sym} 320 1430 1 0 {name=l136 sig_type=std_logic lab=vss}
