v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -520 0 0 {name=p2 lab=ib}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -400 0 0 {name=p5 lab=az}
C {devices/ipin.sym} -400 -360 0 0 {name=p6 lab=azn}
C {devices/ipin.sym} -400 -320 0 0 {name=p7 lab=clk}
C {devices/ipin.sym} -400 -280 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=pdn}
C {devices/opin.sym} -400 -200 0 0 {name=p10 lab=out}
T {BIAS AND POWER-DOWN} -400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MPD
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 -800 -60 -800 {lab=pd}
C {devices/lab_pin.sym} -60 -800 0 0 {name=l14 sig_type=std_logic lab=pd}
N 20 -830 60 -830 {lab=vdd}
C {devices/lab_pin.sym} 60 -830 2 0 {name=l16 sig_type=std_logic lab=vdd}
N 20 -800 60 -800 {lab=vdd}
C {devices/lab_pin.sym} 60 -800 2 0 {name=l18 sig_type=std_logic lab=vdd}
N 20 -770 60 -770 {lab=vdd_sw}
C {devices/lab_pin.sym} 60 -770 2 0 {name=l20 sig_type=std_logic lab=vdd_sw}
T {W/L 2/0.4: header, opens every static path in power-down} -70 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -800 0 0 {name=MPB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 -800 340 -800 {lab=ib}
C {devices/lab_pin.sym} 340 -800 0 0 {name=l24 sig_type=std_logic lab=ib}
N 420 -830 460 -830 {lab=vdd_sw}
C {devices/lab_pin.sym} 460 -830 2 0 {name=l26 sig_type=std_logic lab=vdd_sw}
N 420 -800 460 -800 {lab=vdd}
C {devices/lab_pin.sym} 460 -800 2 0 {name=l28 sig_type=std_logic lab=vdd}
N 420 -770 460 -770 {lab=ib}
C {devices/lab_pin.sym} 460 -770 2 0 {name=l30 sig_type=std_logic lab=ib}
T {W/L 4/2: diode for the 2 uA from the bias cell} 330 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -800 0 0 {name=MPT
l=2u
w=12u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
as=2.32p ad=2.32p ps=17.16u pd=17.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 780 -800 740 -800 {lab=ib}
C {devices/lab_pin.sym} 740 -800 0 0 {name=l34 sig_type=std_logic lab=ib}
N 820 -830 860 -830 {lab=vdd_sw}
C {devices/lab_pin.sym} 860 -830 2 0 {name=l36 sig_type=std_logic lab=vdd_sw}
N 820 -800 860 -800 {lab=vdd}
C {devices/lab_pin.sym} 860 -800 2 0 {name=l38 sig_type=std_logic lab=vdd}
N 820 -770 860 -770 {lab=tail}
C {devices/lab_pin.sym} 860 -770 2 0 {name=l40 sig_type=std_logic lab=tail}
T {W/L 12/2 ng 3: three units, 6 uA preamp tail} 730 -750 0 0 0.15 0.15 {}
T {INPUT SWITCHES} -400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSP
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.174p ad=0.174p ps=1.78u pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 0 -60 0 {lab=azn}
C {devices/lab_pin.sym} -60 0 0 0 {name=l45 sig_type=std_logic lab=azn}
N 20 -30 60 -30 {lab=inp}
C {devices/lab_pin.sym} 60 -30 2 0 {name=l47 sig_type=std_logic lab=inp}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 60 0 2 0 {name=l49 sig_type=std_logic lab=vss}
N 20 30 60 30 {lab=pre_in}
C {devices/lab_pin.sym} 60 30 2 0 {name=l51 sig_type=std_logic lab=pre_in}
T {W/L 0.6/0.45: small load on the buffer output} -70 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.174p ad=0.174p ps=1.78u pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 0 340 0 {lab=az}
C {devices/lab_pin.sym} 340 0 0 0 {name=l55 sig_type=std_logic lab=az}
N 420 -30 460 -30 {lab=inn}
C {devices/lab_pin.sym} 460 -30 2 0 {name=l57 sig_type=std_logic lab=inn}
N 420 0 460 0 {lab=vss}
C {devices/lab_pin.sym} 460 0 2 0 {name=l59 sig_type=std_logic lab=vss}
N 420 30 460 30 {lab=pre_in}
C {devices/lab_pin.sym} 460 30 2 0 {name=l61 sig_type=std_logic lab=pre_in}
T {W/L 0.6/0.45: same as MSP, shorts the inputs in auto-zero} 330 50 0 0 0.15 0.15 {}
T {PREAMPLIFIER} 800 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP1
l=1u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
as=6.96p ad=4.64p ps=49.74u pd=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 780 0 740 0 {lab=pre_in}
C {devices/lab_pin.sym} 740 0 0 0 {name=l66 sig_type=std_logic lab=pre_in}
N 820 -30 860 -30 {lab=tail}
C {devices/lab_pin.sym} 860 -30 2 0 {name=l68 sig_type=std_logic lab=tail}
N 820 0 860 0 {lab=tail}
C {devices/lab_pin.sym} 860 0 2 0 {name=l70 sig_type=std_logic lab=tail}
N 820 30 860 30 {lab=pre_n}
C {devices/lab_pin.sym} 860 30 2 0 {name=l72 sig_type=std_logic lab=pre_n}
T {W/L 32/1 ng 4: weak inversion, gm/Id about 20} 730 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2
l=1u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
as=6.96p ad=4.64p ps=49.74u pd=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1180 0 1140 0 {lab=inn}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l76 sig_type=std_logic lab=inn}
N 1220 -30 1260 -30 {lab=tail}
C {devices/lab_pin.sym} 1260 -30 2 0 {name=l78 sig_type=std_logic lab=tail}
N 1220 0 1260 0 {lab=tail}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l80 sig_type=std_logic lab=tail}
N 1220 30 1260 30 {lab=pre_p}
C {devices/lab_pin.sym} 1260 30 2 0 {name=l82 sig_type=std_logic lab=pre_p}
T {W/L 32/1 ng 4: matched to MP1} 1130 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RL1
w=0.5u
l=840u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 -30 1600 -50 {lab=pre_n}
N 1600 -50 1630 -50 {lab=pre_n}
C {devices/lab_pin.sym} 1630 -50 2 0 {name=l87 sig_type=std_logic lab=pre_n}
N 1600 30 1600 50 {lab=vss}
N 1600 50 1630 50 {lab=vss}
C {devices/lab_pin.sym} 1630 50 2 0 {name=l90 sig_type=std_logic lab=vss}
T {rppd 0.5/840 um, 430 kOhm: gain about 25, output near 1.3 V} 1530 65 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RL2
w=0.5u
l=840u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1800 -30 1800 -50 {lab=pre_p}
N 1800 -50 1830 -50 {lab=pre_p}
C {devices/lab_pin.sym} 1830 -50 2 0 {name=l95 sig_type=std_logic lab=pre_p}
N 1800 30 1800 50 {lab=vss}
N 1800 50 1830 50 {lab=vss}
C {devices/lab_pin.sym} 1830 50 2 0 {name=l98 sig_type=std_logic lab=vss}
T {rppd 0.5/840 um, 430 kOhm: matched to RL1} 1730 65 0 0 0.15 0.15 {}
T {OFFSET STORAGE} 2000 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CS1
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
N 2100 -30 2100 -50 {lab=pre_p}
N 2100 -50 2130 -50 {lab=pre_p}
C {devices/lab_pin.sym} 2130 -50 2 0 {name=l104 sig_type=std_logic lab=pre_p}
N 2100 30 2100 50 {lab=lat_p}
N 2100 50 2130 50 {lab=lat_p}
C {devices/lab_pin.sym} 2130 50 2 0 {name=l107 sig_type=std_logic lab=lat_p}
T {290 fF: about 6 times the latch gate load} 2030 65 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CS2
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
N 2300 -30 2300 -50 {lab=pre_n}
N 2300 -50 2330 -50 {lab=pre_n}
C {devices/lab_pin.sym} 2330 -50 2 0 {name=l112 sig_type=std_logic lab=pre_n}
N 2300 30 2300 50 {lab=lat_n}
N 2300 50 2330 50 {lab=lat_n}
C {devices/lab_pin.sym} 2330 50 2 0 {name=l115 sig_type=std_logic lab=lat_n}
T {290 fF: matched to CS1} 2230 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MR1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.145p ad=0.145p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2580 0 2540 0 {lab=az}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l119 sig_type=std_logic lab=az}
N 2620 -30 2660 -30 {lab=inn}
C {devices/lab_pin.sym} 2660 -30 2 0 {name=l121 sig_type=std_logic lab=inn}
N 2620 0 2660 0 {lab=vss}
C {devices/lab_pin.sym} 2660 0 2 0 {name=l123 sig_type=std_logic lab=vss}
N 2620 30 2660 30 {lab=lat_p}
C {devices/lab_pin.sym} 2660 30 2 0 {name=l125 sig_type=std_logic lab=lat_p}
T {W/L 0.5/0.45: latch reference, small charge} 2530 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MR2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.145p ad=0.145p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2980 0 2940 0 {lab=az}
C {devices/lab_pin.sym} 2940 0 0 0 {name=l129 sig_type=std_logic lab=az}
N 3020 -30 3060 -30 {lab=inn}
C {devices/lab_pin.sym} 3060 -30 2 0 {name=l131 sig_type=std_logic lab=inn}
N 3020 0 3060 0 {lab=vss}
C {devices/lab_pin.sym} 3060 0 2 0 {name=l133 sig_type=std_logic lab=vss}
N 3020 30 3060 30 {lab=lat_n}
C {devices/lab_pin.sym} 3060 30 2 0 {name=l135 sig_type=std_logic lab=lat_n}
T {W/L 0.5/0.45: matched to MR1} 2930 50 0 0 0.15 0.15 {}
T {STRONGARM LATCH} -400 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MT
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.74p ad=1.74p ps=12.58u pd=12.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 800 -60 800 {lab=clk}
C {devices/lab_pin.sym} -60 800 0 0 {name=l140 sig_type=std_logic lab=clk}
N 20 770 60 770 {lab=sa_tail}
C {devices/lab_pin.sym} 60 770 2 0 {name=l142 sig_type=std_logic lab=sa_tail}
N 20 800 60 800 {lab=vss}
C {devices/lab_pin.sym} 60 800 2 0 {name=l144 sig_type=std_logic lab=vss}
N 20 830 60 830 {lab=vss}
C {devices/lab_pin.sym} 60 830 2 0 {name=l146 sig_type=std_logic lab=vss}
T {W/L 4/0.45: clocked tail} -70 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MI1
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
as=3.48p ad=2.32p ps=25.74u pd=17.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 800 340 800 {lab=lat_p}
C {devices/lab_pin.sym} 340 800 0 0 {name=l150 sig_type=std_logic lab=lat_p}
N 420 770 460 770 {lab=x_p}
C {devices/lab_pin.sym} 460 770 2 0 {name=l152 sig_type=std_logic lab=x_p}
N 420 800 460 800 {lab=vss}
C {devices/lab_pin.sym} 460 800 2 0 {name=l154 sig_type=std_logic lab=vss}
N 420 830 460 830 {lab=sa_tail}
C {devices/lab_pin.sym} 460 830 2 0 {name=l156 sig_type=std_logic lab=sa_tail}
T {W/L 16/1 ng 4: offset sigma below gain times 0.17 mV} 330 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MI2
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
as=3.48p ad=2.32p ps=25.74u pd=17.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 780 800 740 800 {lab=lat_n}
C {devices/lab_pin.sym} 740 800 0 0 {name=l160 sig_type=std_logic lab=lat_n}
N 820 770 860 770 {lab=x_n}
C {devices/lab_pin.sym} 860 770 2 0 {name=l162 sig_type=std_logic lab=x_n}
N 820 800 860 800 {lab=vss}
C {devices/lab_pin.sym} 860 800 2 0 {name=l164 sig_type=std_logic lab=vss}
N 820 830 860 830 {lab=sa_tail}
C {devices/lab_pin.sym} 860 830 2 0 {name=l166 sig_type=std_logic lab=sa_tail}
T {W/L 16/1 ng 4: matched to MI1} 730 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MC1
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 500 340 500 {lab=op}
C {devices/lab_pin.sym} 340 500 0 0 {name=l170 sig_type=std_logic lab=op}
N 420 470 460 470 {lab=on}
C {devices/lab_pin.sym} 460 470 2 0 {name=l172 sig_type=std_logic lab=on}
N 420 500 460 500 {lab=vss}
C {devices/lab_pin.sym} 460 500 2 0 {name=l174 sig_type=std_logic lab=vss}
N 420 530 460 530 {lab=x_p}
C {devices/lab_pin.sym} 460 530 2 0 {name=l176 sig_type=std_logic lab=x_p}
T {W/L 4/0.6: regeneration, sized for matching} 330 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=MC2
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 780 500 740 500 {lab=on}
C {devices/lab_pin.sym} 740 500 0 0 {name=l180 sig_type=std_logic lab=on}
N 820 470 860 470 {lab=op}
C {devices/lab_pin.sym} 860 470 2 0 {name=l182 sig_type=std_logic lab=op}
N 820 500 860 500 {lab=vss}
C {devices/lab_pin.sym} 860 500 2 0 {name=l184 sig_type=std_logic lab=vss}
N 820 530 860 530 {lab=x_n}
C {devices/lab_pin.sym} 860 530 2 0 {name=l186 sig_type=std_logic lab=x_n}
T {W/L 4/0.6: regeneration, sized for matching} 730 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MC3
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1180 500 1140 500 {lab=op}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l190 sig_type=std_logic lab=op}
N 1220 470 1260 470 {lab=vdd}
C {devices/lab_pin.sym} 1260 470 2 0 {name=l192 sig_type=std_logic lab=vdd}
N 1220 500 1260 500 {lab=vdd}
C {devices/lab_pin.sym} 1260 500 2 0 {name=l194 sig_type=std_logic lab=vdd}
N 1220 530 1260 530 {lab=on}
C {devices/lab_pin.sym} 1260 530 2 0 {name=l196 sig_type=std_logic lab=on}
T {W/L 4/0.6: regeneration, sized for matching} 1130 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 500 0 0 {name=MC4
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1580 500 1540 500 {lab=on}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l200 sig_type=std_logic lab=on}
N 1620 470 1660 470 {lab=vdd}
C {devices/lab_pin.sym} 1660 470 2 0 {name=l202 sig_type=std_logic lab=vdd}
N 1620 500 1660 500 {lab=vdd}
C {devices/lab_pin.sym} 1660 500 2 0 {name=l204 sig_type=std_logic lab=vdd}
N 1620 530 1660 530 {lab=op}
C {devices/lab_pin.sym} 1660 530 2 0 {name=l206 sig_type=std_logic lab=op}
T {W/L 4/0.6: regeneration, sized for matching} 1530 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MPC1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1180 800 1140 800 {lab=clk}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l210 sig_type=std_logic lab=clk}
N 1220 770 1260 770 {lab=vdd}
C {devices/lab_pin.sym} 1260 770 2 0 {name=l212 sig_type=std_logic lab=vdd}
N 1220 800 1260 800 {lab=vdd}
C {devices/lab_pin.sym} 1260 800 2 0 {name=l214 sig_type=std_logic lab=vdd}
N 1220 830 1260 830 {lab=on}
C {devices/lab_pin.sym} 1260 830 2 0 {name=l216 sig_type=std_logic lab=on}
T {W/L 1/0.4: precharge} 1130 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MPC2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1580 800 1540 800 {lab=clk}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l220 sig_type=std_logic lab=clk}
N 1620 770 1660 770 {lab=vdd}
C {devices/lab_pin.sym} 1660 770 2 0 {name=l222 sig_type=std_logic lab=vdd}
N 1620 800 1660 800 {lab=vdd}
C {devices/lab_pin.sym} 1660 800 2 0 {name=l224 sig_type=std_logic lab=vdd}
N 1620 830 1660 830 {lab=op}
C {devices/lab_pin.sym} 1660 830 2 0 {name=l226 sig_type=std_logic lab=op}
T {W/L 1/0.4: precharge} 1530 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MPC3
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1980 800 1940 800 {lab=clk}
C {devices/lab_pin.sym} 1940 800 0 0 {name=l230 sig_type=std_logic lab=clk}
N 2020 770 2060 770 {lab=vdd}
C {devices/lab_pin.sym} 2060 770 2 0 {name=l232 sig_type=std_logic lab=vdd}
N 2020 800 2060 800 {lab=vdd}
C {devices/lab_pin.sym} 2060 800 2 0 {name=l234 sig_type=std_logic lab=vdd}
N 2020 830 2060 830 {lab=x_p}
C {devices/lab_pin.sym} 2060 830 2 0 {name=l236 sig_type=std_logic lab=x_p}
T {W/L 1/0.4: precharge} 1930 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MPC4
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2380 800 2340 800 {lab=clk}
C {devices/lab_pin.sym} 2340 800 0 0 {name=l240 sig_type=std_logic lab=clk}
N 2420 770 2460 770 {lab=vdd}
C {devices/lab_pin.sym} 2460 770 2 0 {name=l242 sig_type=std_logic lab=vdd}
N 2420 800 2460 800 {lab=vdd}
C {devices/lab_pin.sym} 2460 800 2 0 {name=l244 sig_type=std_logic lab=vdd}
N 2420 830 2460 830 {lab=x_n}
C {devices/lab_pin.sym} 2460 830 2 0 {name=l246 sig_type=std_logic lab=x_n}
T {W/L 1/0.4: precharge} 2330 850 0 0 0.15 0.15 {}
T {SR LATCH} -400 1020 0 0 0.3 0.3 {}
T {Equal inverters on on and op keep the latch state off the StrongARM load, so it adds no hysteresis.} -400 1060 0 0 0.2 0.2 {}
T {The NOR on out takes pd as a third input and holds out low in power-down.} -400 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MB1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 1200 -60 1200 {lab=on}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l253 sig_type=std_logic lab=on}
N 20 1170 60 1170 {lab=vdd}
C {devices/lab_pin.sym} 60 1170 2 0 {name=l255 sig_type=std_logic lab=vdd}
N 20 1200 60 1200 {lab=vdd}
C {devices/lab_pin.sym} 60 1200 2 0 {name=l257 sig_type=std_logic lab=vdd}
N 20 1230 60 1230 {lab=set}
C {devices/lab_pin.sym} 60 1230 2 0 {name=l259 sig_type=std_logic lab=set}
T {W/L 1/0.4: same load on on and op} -70 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MB2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.174p ad=0.174p ps=1.78u pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 1500 -60 1500 {lab=on}
C {devices/lab_pin.sym} -60 1500 0 0 {name=l263 sig_type=std_logic lab=on}
N 20 1470 60 1470 {lab=set}
C {devices/lab_pin.sym} 60 1470 2 0 {name=l265 sig_type=std_logic lab=set}
N 20 1500 60 1500 {lab=vss}
C {devices/lab_pin.sym} 60 1500 2 0 {name=l267 sig_type=std_logic lab=vss}
N 20 1530 60 1530 {lab=vss}
C {devices/lab_pin.sym} 60 1530 2 0 {name=l269 sig_type=std_logic lab=vss}
T {W/L 0.6/0.45: same load on on and op} -70 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MB3
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 1200 340 1200 {lab=op}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l273 sig_type=std_logic lab=op}
N 420 1170 460 1170 {lab=vdd}
C {devices/lab_pin.sym} 460 1170 2 0 {name=l275 sig_type=std_logic lab=vdd}
N 420 1200 460 1200 {lab=vdd}
C {devices/lab_pin.sym} 460 1200 2 0 {name=l277 sig_type=std_logic lab=vdd}
N 420 1230 460 1230 {lab=reset}
C {devices/lab_pin.sym} 460 1230 2 0 {name=l279 sig_type=std_logic lab=reset}
T {W/L 1/0.4: same load on on and op} 330 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MB4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.174p ad=0.174p ps=1.78u pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 1500 340 1500 {lab=op}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l283 sig_type=std_logic lab=op}
N 420 1470 460 1470 {lab=reset}
C {devices/lab_pin.sym} 460 1470 2 0 {name=l285 sig_type=std_logic lab=reset}
N 420 1500 460 1500 {lab=vss}
C {devices/lab_pin.sym} 460 1500 2 0 {name=l287 sig_type=std_logic lab=vss}
N 420 1530 460 1530 {lab=vss}
C {devices/lab_pin.sym} 460 1530 2 0 {name=l289 sig_type=std_logic lab=vss}
T {W/L 0.6/0.45: same load on on and op} 330 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MS1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 780 1200 740 1200 {lab=set}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l293 sig_type=std_logic lab=set}
N 820 1170 860 1170 {lab=vdd}
C {devices/lab_pin.sym} 860 1170 2 0 {name=l295 sig_type=std_logic lab=vdd}
N 820 1200 860 1200 {lab=vdd}
C {devices/lab_pin.sym} 860 1200 2 0 {name=l297 sig_type=std_logic lab=vdd}
N 820 1230 860 1230 {lab=stack_outb}
C {devices/lab_pin.sym} 860 1230 2 0 {name=l299 sig_type=std_logic lab=stack_outb}
T {W/L 2/0.4: series pull-up} 730 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MS2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 780 1500 740 1500 {lab=out}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l303 sig_type=std_logic lab=out}
N 820 1470 860 1470 {lab=stack_outb}
C {devices/lab_pin.sym} 860 1470 2 0 {name=l305 sig_type=std_logic lab=stack_outb}
N 820 1500 860 1500 {lab=vdd}
C {devices/lab_pin.sym} 860 1500 2 0 {name=l307 sig_type=std_logic lab=vdd}
N 820 1530 860 1530 {lab=outb}
C {devices/lab_pin.sym} 860 1530 2 0 {name=l309 sig_type=std_logic lab=outb}
T {W/L 2/0.4: series pull-up} 730 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MS3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.174p ad=0.174p ps=1.78u pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1180 1500 1140 1500 {lab=set}
C {devices/lab_pin.sym} 1140 1500 0 0 {name=l313 sig_type=std_logic lab=set}
N 1220 1470 1260 1470 {lab=outb}
C {devices/lab_pin.sym} 1260 1470 2 0 {name=l315 sig_type=std_logic lab=outb}
N 1220 1500 1260 1500 {lab=vss}
C {devices/lab_pin.sym} 1260 1500 2 0 {name=l317 sig_type=std_logic lab=vss}
N 1220 1530 1260 1530 {lab=vss}
C {devices/lab_pin.sym} 1260 1530 2 0 {name=l319 sig_type=std_logic lab=vss}
T {W/L 0.6/0.45: minimum gate} 1130 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MS4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.174p ad=0.174p ps=1.78u pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1180 1800 1140 1800 {lab=out}
C {devices/lab_pin.sym} 1140 1800 0 0 {name=l323 sig_type=std_logic lab=out}
N 1220 1770 1260 1770 {lab=outb}
C {devices/lab_pin.sym} 1260 1770 2 0 {name=l325 sig_type=std_logic lab=outb}
N 1220 1800 1260 1800 {lab=vss}
C {devices/lab_pin.sym} 1260 1800 2 0 {name=l327 sig_type=std_logic lab=vss}
N 1220 1830 1260 1830 {lab=vss}
C {devices/lab_pin.sym} 1260 1830 2 0 {name=l329 sig_type=std_logic lab=vss}
T {W/L 0.6/0.45: minimum gate} 1130 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MS5
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.87p ad=0.87p ps=6.58u pd=6.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1580 1200 1540 1200 {lab=pd}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l333 sig_type=std_logic lab=pd}
N 1620 1170 1660 1170 {lab=vdd}
C {devices/lab_pin.sym} 1660 1170 2 0 {name=l335 sig_type=std_logic lab=vdd}
N 1620 1200 1660 1200 {lab=vdd}
C {devices/lab_pin.sym} 1660 1200 2 0 {name=l337 sig_type=std_logic lab=vdd}
N 1620 1230 1660 1230 {lab=stack_pd}
C {devices/lab_pin.sym} 1660 1230 2 0 {name=l339 sig_type=std_logic lab=stack_pd}
T {W/L 3/0.4: three in series drive out} 1530 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MS6
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.87p ad=0.87p ps=6.58u pd=6.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1580 1500 1540 1500 {lab=reset}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l343 sig_type=std_logic lab=reset}
N 1620 1470 1660 1470 {lab=stack_pd}
C {devices/lab_pin.sym} 1660 1470 2 0 {name=l345 sig_type=std_logic lab=stack_pd}
N 1620 1500 1660 1500 {lab=vdd}
C {devices/lab_pin.sym} 1660 1500 2 0 {name=l347 sig_type=std_logic lab=vdd}
N 1620 1530 1660 1530 {lab=stack_out}
C {devices/lab_pin.sym} 1660 1530 2 0 {name=l349 sig_type=std_logic lab=stack_out}
T {W/L 3/0.4: three in series drive out} 1530 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MS7
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.87p ad=0.87p ps=6.58u pd=6.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1580 1800 1540 1800 {lab=outb}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l353 sig_type=std_logic lab=outb}
N 1620 1770 1660 1770 {lab=stack_out}
C {devices/lab_pin.sym} 1660 1770 2 0 {name=l355 sig_type=std_logic lab=stack_out}
N 1620 1800 1660 1800 {lab=vdd}
C {devices/lab_pin.sym} 1660 1800 2 0 {name=l357 sig_type=std_logic lab=vdd}
N 1620 1830 1660 1830 {lab=out}
C {devices/lab_pin.sym} 1660 1830 2 0 {name=l359 sig_type=std_logic lab=out}
T {W/L 3/0.4: three in series drive out} 1530 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MS8
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.174p ad=0.174p ps=1.78u pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1980 1500 1940 1500 {lab=reset}
C {devices/lab_pin.sym} 1940 1500 0 0 {name=l363 sig_type=std_logic lab=reset}
N 2020 1470 2060 1470 {lab=out}
C {devices/lab_pin.sym} 2060 1470 2 0 {name=l365 sig_type=std_logic lab=out}
N 2020 1500 2060 1500 {lab=vss}
C {devices/lab_pin.sym} 2060 1500 2 0 {name=l367 sig_type=std_logic lab=vss}
N 2020 1530 2060 1530 {lab=vss}
C {devices/lab_pin.sym} 2060 1530 2 0 {name=l369 sig_type=std_logic lab=vss}
T {W/L 0.6/0.45: minimum gate} 1930 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MS9
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.174p ad=0.174p ps=1.78u pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1980 1800 1940 1800 {lab=outb}
C {devices/lab_pin.sym} 1940 1800 0 0 {name=l373 sig_type=std_logic lab=outb}
N 2020 1770 2060 1770 {lab=out}
C {devices/lab_pin.sym} 2060 1770 2 0 {name=l375 sig_type=std_logic lab=out}
N 2020 1800 2060 1800 {lab=vss}
C {devices/lab_pin.sym} 2060 1800 2 0 {name=l377 sig_type=std_logic lab=vss}
N 2020 1830 2060 1830 {lab=vss}
C {devices/lab_pin.sym} 2060 1830 2 0 {name=l379 sig_type=std_logic lab=vss}
T {W/L 0.6/0.45: minimum gate} 1930 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1800 0 0 {name=MS10
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.174p ad=0.174p ps=1.78u pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2380 1800 2340 1800 {lab=pd}
C {devices/lab_pin.sym} 2340 1800 0 0 {name=l383 sig_type=std_logic lab=pd}
N 2420 1770 2460 1770 {lab=out}
C {devices/lab_pin.sym} 2460 1770 2 0 {name=l385 sig_type=std_logic lab=out}
N 2420 1800 2460 1800 {lab=vss}
C {devices/lab_pin.sym} 2460 1800 2 0 {name=l387 sig_type=std_logic lab=vss}
N 2420 1830 2460 1830 {lab=vss}
C {devices/lab_pin.sym} 2460 1830 2 0 {name=l389 sig_type=std_logic lab=vss}
T {W/L 0.6/0.45: minimum gate} 2330 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 1000 0 0 {name=Cpre_p
m=1
value=5f
lvs_ignore=open
}
N 2800 970 2800 950 {lab=pre_p}
N 2800 950 2830 950 {lab=pre_p}
C {devices/lab_pin.sym} 2830 950 2 0 {name=l394 sig_type=std_logic lab=pre_p}
N 2800 1030 2800 1050 {lab=vss}
N 2800 1050 2830 1050 {lab=vss}
C {devices/lab_pin.sym} 2830 1050 2 0 {name=l397 sig_type=std_logic lab=vss}
T {wire load, estimate} 2730 1065 0 0 0.15 0.15 {}
C {devices/capa.sym} 3000 1000 0 0 {name=Cpre_n
m=1
value=5f
lvs_ignore=open
}
N 3000 970 3000 950 {lab=pre_n}
N 3000 950 3030 950 {lab=pre_n}
C {devices/lab_pin.sym} 3030 950 2 0 {name=l402 sig_type=std_logic lab=pre_n}
N 3000 1030 3000 1050 {lab=vss}
N 3000 1050 3030 1050 {lab=vss}
C {devices/lab_pin.sym} 3030 1050 2 0 {name=l405 sig_type=std_logic lab=vss}
T {wire load, estimate} 2930 1065 0 0 0.15 0.15 {}
C {devices/capa.sym} 3200 1000 0 0 {name=Clat_p
m=1
value=3f
lvs_ignore=open
}
N 3200 970 3200 950 {lab=lat_p}
N 3200 950 3230 950 {lab=lat_p}
C {devices/lab_pin.sym} 3230 950 2 0 {name=l410 sig_type=std_logic lab=lat_p}
N 3200 1030 3200 1050 {lab=vss}
N 3200 1050 3230 1050 {lab=vss}
C {devices/lab_pin.sym} 3230 1050 2 0 {name=l413 sig_type=std_logic lab=vss}
T {wire load, estimate} 3130 1065 0 0 0.15 0.15 {}
C {devices/capa.sym} 3400 1000 0 0 {name=Clat_n
m=1
value=3f
lvs_ignore=open
}
N 3400 970 3400 950 {lab=lat_n}
N 3400 950 3430 950 {lab=lat_n}
C {devices/lab_pin.sym} 3430 950 2 0 {name=l418 sig_type=std_logic lab=lat_n}
N 3400 1030 3400 1050 {lab=vss}
N 3400 1050 3430 1050 {lab=vss}
C {devices/lab_pin.sym} 3430 1050 2 0 {name=l421 sig_type=std_logic lab=vss}
T {wire load, estimate} 3330 1065 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 1300 0 0 {name=Con
m=1
value=3f
lvs_ignore=open
}
N 2800 1270 2800 1250 {lab=on}
N 2800 1250 2830 1250 {lab=on}
C {devices/lab_pin.sym} 2830 1250 2 0 {name=l426 sig_type=std_logic lab=on}
N 2800 1330 2800 1350 {lab=vss}
N 2800 1350 2830 1350 {lab=vss}
C {devices/lab_pin.sym} 2830 1350 2 0 {name=l429 sig_type=std_logic lab=vss}
T {wire load, estimate} 2730 1365 0 0 0.15 0.15 {}
C {devices/capa.sym} 3000 1300 0 0 {name=Cop
m=1
value=3f
lvs_ignore=open
}
N 3000 1270 3000 1250 {lab=op}
N 3000 1250 3030 1250 {lab=op}
C {devices/lab_pin.sym} 3030 1250 2 0 {name=l434 sig_type=std_logic lab=op}
N 3000 1330 3000 1350 {lab=vss}
N 3000 1350 3030 1350 {lab=vss}
C {devices/lab_pin.sym} 3030 1350 2 0 {name=l437 sig_type=std_logic lab=vss}
T {wire load, estimate} 2930 1365 0 0 0.15 0.15 {}
C {devices/capa.sym} 3200 1300 0 0 {name=Cout
m=1
value=5f
lvs_ignore=open
}
N 3200 1270 3200 1250 {lab=out}
N 3200 1250 3230 1250 {lab=out}
C {devices/lab_pin.sym} 3230 1250 2 0 {name=l442 sig_type=std_logic lab=out}
N 3200 1330 3200 1350 {lab=vss}
N 3200 1350 3230 1350 {lab=vss}
C {devices/lab_pin.sym} 3230 1350 2 0 {name=l445 sig_type=std_logic lab=vss}
T {wire load, estimate} 3130 1365 0 0 0.15 0.15 {}
C {devices/capa.sym} 3400 1300 0 0 {name=Cpre_in
m=1
value=2f
lvs_ignore=open
}
N 3400 1270 3400 1250 {lab=pre_in}
N 3400 1250 3430 1250 {lab=pre_in}
C {devices/lab_pin.sym} 3430 1250 2 0 {name=l450 sig_type=std_logic lab=pre_in}
N 3400 1330 3400 1350 {lab=vss}
N 3400 1350 3430 1350 {lab=vss}
C {devices/lab_pin.sym} 3430 1350 2 0 {name=l453 sig_type=std_logic lab=vss}
T {wire load, estimate} 3330 1365 0 0 0.15 0.15 {}
