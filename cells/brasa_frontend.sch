v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
brasa_frontend.sch    Bootstrapped sampling switches and equaliser
------------------------------------------------------------} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VINP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VINN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=TOPP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=TOPN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TRACK}
C {ipin.sym} -400 280 0 0 {name=p8 lab=EQ}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RP L=4.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l100 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 0 30 0 0 {name=l101 sig_type=std_logic lab=switch_p}
C {lab_pin.sym} -20 0 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {5 kOhm, so a stiff source cannot
push the gate-drain voltage past VDD} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MP1 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l103 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 280 0 0 0 {name=l104 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 320 30 0 0 {name=l105 sig_type=std_logic lab=switch_p}
C {lab_pin.sym} 320 0 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {0.55 kOhm at ss_cold. Two fingers with the top plate
on the shared middle drain: half the junction that
leaks into a plate held at -0.1 V at ff_hot} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MP2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l107 sig_type=std_logic lab=switch_p}
C {lab_pin.sym} 580 0 0 0 {name=l108 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 620 30 0 0 {name=l109 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 620 0 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MP3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l111 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 880 0 0 0 {name=l112 sig_type=std_logic lab=pass_gate_p}
C {lab_pin.sym} 920 30 0 0 {name=l113 sig_type=std_logic lab=base_stack_p}
C {lab_pin.sym} 920 0 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MP4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l115 sig_type=std_logic lab=base_stack_p}
C {lab_pin.sym} 1180 0 0 0 {name=l116 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1220 30 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {reset late, because a high input
already holds the pass gate high} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP5 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l119 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 1480 0 0 0 {name=l120 sig_type=std_logic lab=charge_gate_p}
C {lab_pin.sym} 1520 30 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l122 sig_type=std_logic lab=boost_p}
T {long channel for low
leakage while boosted} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP6 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l123 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 1780 0 0 0 {name=l124 sig_type=std_logic lab=pass_gate_p}
C {lab_pin.sym} 1820 30 0 0 {name=l125 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1820 0 0 0 {name=l126 sig_type=std_logic lab=boost_p}
T {weak, to limit the draw
from the capacitor at hold} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l127 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 2080 0 0 0 {name=l128 sig_type=std_logic lab=pass_gate_p}
C {lab_pin.sym} 2120 30 0 0 {name=l129 sig_type=std_logic lab=charge_gate_p}
C {lab_pin.sym} 2120 0 0 0 {name=l130 sig_type=std_logic lab=boost_p}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MP8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l131 sig_type=std_logic lab=pass_gate_p}
C {lab_pin.sym} 2380 0 0 0 {name=l132 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2420 30 0 0 {name=l133 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 2420 0 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MP9 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l135 sig_type=std_logic lab=pass_gate_p}
C {lab_pin.sym} 2680 0 0 0 {name=l136 sig_type=std_logic lab=settle_n}
C {lab_pin.sym} 2720 30 0 0 {name=l137 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 2720 0 0 0 {name=l138 sig_type=std_logic lab=VDD}
T {low threshold for the start at ss_cold} 2740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP10 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l140 sig_type=std_logic lab=settled}
C {lab_pin.sym} 20 230 0 0 {name=l141 sig_type=std_logic lab=lift_p}
C {lab_pin.sym} 20 200 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {wide and short, lifts the pass gate at
hold before the capacitor drains the base} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP11 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l143 sig_type=std_logic lab=lift_p}
C {lab_pin.sym} 280 200 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 230 0 0 {name=l145 sig_type=std_logic lab=pass_gate_p}
C {lab_pin.sym} 320 200 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {cascode, the pass gate
follows the base below 0 V} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MP12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l147 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 580 200 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l149 sig_type=std_logic lab=gate_stack_p}
C {lab_pin.sym} 620 200 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MP13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l151 sig_type=std_logic lab=gate_stack_p}
C {lab_pin.sym} 880 200 0 0 {name=l152 sig_type=std_logic lab=hold}
C {lab_pin.sym} 920 230 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MP14 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l155 sig_type=std_logic lab=charge_gate_p}
C {lab_pin.sym} 1180 200 0 0 {name=l156 sig_type=std_logic lab=pass_gate_p}
C {lab_pin.sym} 1220 230 0 0 {name=l157 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 1220 200 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MP15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l160 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 1520 230 0 0 {name=l161 sig_type=std_logic lab=gate_stack_p}
C {lab_pin.sym} 1520 200 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {precharges the gate from
the supply, not the capacitor} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=CP1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l163 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 1800 230 0 0 {name=l164 sig_type=std_logic lab=base_p}
T {0.52 pF, droop under 0.02 VDD} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CP2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l165 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2100 230 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {trims the gate drive to 0.9 to 0.96 VDD,
leaving room for the drop across the switch} 2140 240 0 0 0.2 0.2 {}
C {capa.sym} 2400 200 0 0 {name=CPwgate m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 2400 170 0 0 {name=l167 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2400 230 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {wire estimate} 2440 240 0 0 0.2 0.2 {}
C {capa.sym} 2700 200 0 0 {name=CPwboost m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 2700 170 0 0 {name=l169 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 2700 230 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {wire estimate} 2740 240 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=CPwbase m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 0 370 0 0 {name=l171 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 0 430 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {wire estimate} 40 440 0 0 0.2 0.2 {}
C {capa.sym} 300 400 0 0 {name=CPwswitch m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 300 370 0 0 {name=l173 sig_type=std_logic lab=switch_p}
C {lab_pin.sym} 300 430 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {wire estimate} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=RN L=4.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l175 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 600 430 0 0 {name=l176 sig_type=std_logic lab=switch_n}
C {lab_pin.sym} 580 400 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {5 kOhm, so a stiff source cannot
push the gate-drain voltage past VDD} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MN1 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l178 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 880 400 0 0 {name=l179 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 920 430 0 0 {name=l180 sig_type=std_logic lab=switch_n}
C {lab_pin.sym} 920 400 0 0 {name=l181 sig_type=std_logic lab=VSS}
T {0.55 kOhm at ss_cold. Two fingers with the top plate
on the shared middle drain: half the junction that
leaks into a plate held at -0.1 V at ff_hot} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l182 sig_type=std_logic lab=switch_n}
C {lab_pin.sym} 1180 400 0 0 {name=l183 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1220 430 0 0 {name=l184 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 1220 400 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l186 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 1480 400 0 0 {name=l187 sig_type=std_logic lab=pass_gate_n}
C {lab_pin.sym} 1520 430 0 0 {name=l188 sig_type=std_logic lab=base_stack_n}
C {lab_pin.sym} 1520 400 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l190 sig_type=std_logic lab=base_stack_n}
C {lab_pin.sym} 1780 400 0 0 {name=l191 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1820 430 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {reset late, because a high input
already holds the pass gate high} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MN5 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l194 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 2080 400 0 0 {name=l195 sig_type=std_logic lab=charge_gate_n}
C {lab_pin.sym} 2120 430 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 400 0 0 {name=l197 sig_type=std_logic lab=boost_n}
T {long channel for low
leakage while boosted} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MN6 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l198 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 2380 400 0 0 {name=l199 sig_type=std_logic lab=pass_gate_n}
C {lab_pin.sym} 2420 430 0 0 {name=l200 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2420 400 0 0 {name=l201 sig_type=std_logic lab=boost_n}
T {weak, to limit the draw
from the capacitor at hold} 2440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l202 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 2680 400 0 0 {name=l203 sig_type=std_logic lab=pass_gate_n}
C {lab_pin.sym} 2720 430 0 0 {name=l204 sig_type=std_logic lab=charge_gate_n}
C {lab_pin.sym} 2720 400 0 0 {name=l205 sig_type=std_logic lab=boost_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l206 sig_type=std_logic lab=pass_gate_n}
C {lab_pin.sym} -20 600 0 0 {name=l207 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 630 0 0 {name=l208 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 20 600 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MN9 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l210 sig_type=std_logic lab=pass_gate_n}
C {lab_pin.sym} 280 600 0 0 {name=l211 sig_type=std_logic lab=settle_n}
C {lab_pin.sym} 320 630 0 0 {name=l212 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 320 600 0 0 {name=l213 sig_type=std_logic lab=VDD}
T {low threshold for the start at ss_cold} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MN10 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l215 sig_type=std_logic lab=settled}
C {lab_pin.sym} 620 630 0 0 {name=l216 sig_type=std_logic lab=lift_n}
C {lab_pin.sym} 620 600 0 0 {name=l217 sig_type=std_logic lab=VDD}
T {wide and short, lifts the pass gate at
hold before the capacitor drains the base} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MN11 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l218 sig_type=std_logic lab=lift_n}
C {lab_pin.sym} 880 600 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 630 0 0 {name=l220 sig_type=std_logic lab=pass_gate_n}
C {lab_pin.sym} 920 600 0 0 {name=l221 sig_type=std_logic lab=VDD}
T {cascode, the pass gate
follows the base below 0 V} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l222 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1180 600 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 630 0 0 {name=l224 sig_type=std_logic lab=gate_stack_n}
C {lab_pin.sym} 1220 600 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l226 sig_type=std_logic lab=gate_stack_n}
C {lab_pin.sym} 1480 600 0 0 {name=l227 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 630 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MN14 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l230 sig_type=std_logic lab=charge_gate_n}
C {lab_pin.sym} 1780 600 0 0 {name=l231 sig_type=std_logic lab=pass_gate_n}
C {lab_pin.sym} 1820 630 0 0 {name=l232 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 1820 600 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MN15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 600 0 0 {name=l235 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 2120 630 0 0 {name=l236 sig_type=std_logic lab=gate_stack_n}
C {lab_pin.sym} 2120 600 0 0 {name=l237 sig_type=std_logic lab=VSS}
T {precharges the gate from
the supply, not the capacitor} 2140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CN1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l238 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 2400 630 0 0 {name=l239 sig_type=std_logic lab=base_n}
T {0.52 pF, droop under 0.02 VDD} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 600 0 0 {name=CN2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 570 0 0 {name=l240 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2700 630 0 0 {name=l241 sig_type=std_logic lab=VSS}
T {trims the gate drive to 0.9 to 0.96 VDD,
leaving room for the drop across the switch} 2740 640 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=CNwgate m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 0 770 0 0 {name=l242 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 0 830 0 0 {name=l243 sig_type=std_logic lab=VSS}
T {wire estimate} 40 840 0 0 0.2 0.2 {}
C {capa.sym} 300 800 0 0 {name=CNwboost m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 300 770 0 0 {name=l244 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 300 830 0 0 {name=l245 sig_type=std_logic lab=VSS}
T {wire estimate} 340 840 0 0 0.2 0.2 {}
C {capa.sym} 600 800 0 0 {name=CNwbase m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 600 770 0 0 {name=l246 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 600 830 0 0 {name=l247 sig_type=std_logic lab=VSS}
T {wire estimate} 640 840 0 0 0.2 0.2 {}
C {capa.sym} 900 800 0 0 {name=CNwswitch m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 900 770 0 0 {name=l248 sig_type=std_logic lab=switch_n}
C {lab_pin.sym} 900 830 0 0 {name=l249 sig_type=std_logic lab=VSS}
T {wire estimate} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l250 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1180 800 0 0 {name=l251 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 1220 830 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MC2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 800 0 0 {name=l255 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 1520 830 0 0 {name=l256 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 800 0 0 {name=l257 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MC3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l258 sig_type=std_logic lab=delay_in}
C {lab_pin.sym} 1780 800 0 0 {name=l259 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 1820 830 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MC4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 800 0 0 {name=l263 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 2120 830 0 0 {name=l264 sig_type=std_logic lab=delay_in}
C {lab_pin.sym} 2120 800 0 0 {name=l265 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 800 0 0 {name=RC1 L=38.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 770 0 0 {name=l266 sig_type=std_logic lab=delay_in}
C {lab_pin.sym} 2400 830 0 0 {name=l267 sig_type=std_logic lab=delay_out}
C {lab_pin.sym} 2380 800 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {delays both edges of track_late by about
3 ns, so the kick waits for the precharge} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 800 0 0 {name=CC1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 770 0 0 {name=l269 sig_type=std_logic lab=delay_out}
C {lab_pin.sym} 2700 830 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MC5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l271 sig_type=std_logic lab=track_late}
C {lab_pin.sym} -20 1000 0 0 {name=l272 sig_type=std_logic lab=delay_out}
C {lab_pin.sym} 20 1030 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MC6 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l276 sig_type=std_logic lab=delay_out}
C {lab_pin.sym} 320 1030 0 0 {name=l277 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 320 1000 0 0 {name=l278 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MC7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l279 sig_type=std_logic lab=settle_n}
C {lab_pin.sym} 580 1000 0 0 {name=l280 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 620 1030 0 0 {name=l281 sig_type=std_logic lab=settle_mid}
C {lab_pin.sym} 620 1000 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MC8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l283 sig_type=std_logic lab=settle_mid}
C {lab_pin.sym} 880 1000 0 0 {name=l284 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 920 1030 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=l286 sig_type=std_logic lab=VSS}
T {wide, holds settle_mid at VSS
while TRACK falls} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MC9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l288 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 1220 1030 0 0 {name=l289 sig_type=std_logic lab=settle_n}
C {lab_pin.sym} 1220 1000 0 0 {name=l290 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MC10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1000 0 0 {name=l292 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 1520 1030 0 0 {name=l293 sig_type=std_logic lab=settle_n}
C {lab_pin.sym} 1520 1000 0 0 {name=l294 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MC11 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l295 sig_type=std_logic lab=settled}
C {lab_pin.sym} 1780 1000 0 0 {name=l296 sig_type=std_logic lab=settle_n}
C {lab_pin.sym} 1820 1030 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MC12 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1000 0 0 {name=l300 sig_type=std_logic lab=settle_n}
C {lab_pin.sym} 2120 1030 0 0 {name=l301 sig_type=std_logic lab=settled}
C {lab_pin.sym} 2120 1000 0 0 {name=l302 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MC13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l303 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 2380 1000 0 0 {name=l304 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 2420 1030 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1000 0 0 {name=l306 sig_type=std_logic lab=VSS}
T {twice the logic size, so hold_late
and settled stay on their rails} 2440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1000 0 0 {name=MC14 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 970 0 0 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 1000 0 0 {name=l308 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 2720 1030 0 0 {name=l309 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 2720 1000 0 0 {name=l310 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MEQ W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l311 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} -20 1200 0 0 {name=l312 sig_type=std_logic lab=eq_gate}
C {lab_pin.sym} 20 1230 0 0 {name=l313 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 20 1200 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {W/L of 0.05 for low leakage at ff_hot: with its gate at
0 V and a plate held at -0.1 V it conducts at VGS = 0.1 V
across 1.4 V. Its gate rises only to VDD less a threshold
(MEQF), so it equalises at tt and ff_hot and hardly at all
at ss_cold, where the track phase's 8.8 time constants
leave 0.2 LSB of a full-scale step without it} 40 1240 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=Cwtrack m=1 value=10f device="wire estimate"}
C {lab_pin.sym} 300 1170 0 0 {name=l315 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 300 1230 0 0 {name=l316 sig_type=std_logic lab=VSS}
T {wire estimate} 340 1240 0 0 0.2 0.2 {}
C {capa.sym} 600 1200 0 0 {name=Cwhold m=1 value=10f device="wire estimate"}
C {lab_pin.sym} 600 1170 0 0 {name=l317 sig_type=std_logic lab=hold}
C {lab_pin.sym} 600 1230 0 0 {name=l318 sig_type=std_logic lab=VSS}
T {wire estimate} 640 1240 0 0 0.2 0.2 {}
C {capa.sym} 900 1200 0 0 {name=Cwsettled m=1 value=10f device="wire estimate"}
C {lab_pin.sym} 900 1170 0 0 {name=l319 sig_type=std_logic lab=settled}
C {lab_pin.sym} 900 1230 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {wire estimate} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MEQF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l401 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l402 sig_type=std_logic lab=eq_in}
C {lab_pin.sym} 20 1530 0 0 {name=l403 sig_type=std_logic lab=eq_gate}
C {lab_pin.sym} 20 1500 0 0 {name=l404 sig_type=std_logic lab=VSS}
T {follower: eq_gate rises to VDD less a threshold, so the
equaliser's gate stays within VDD of a plate held at -0.1 V} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MEQD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l405 sig_type=std_logic lab=eq_gate}
C {lab_pin.sym} 280 1500 0 0 {name=l406 sig_type=std_logic lab=eq_n}
C {lab_pin.sym} 320 1530 0 0 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1500 0 0 {name=l408 sig_type=std_logic lab=VSS}
T {discharges eq_gate when EQ falls} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MEQI_P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l409 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1500 0 0 {name=l410 sig_type=std_logic lab=eq_in}
C {lab_pin.sym} 620 1530 0 0 {name=l411 sig_type=std_logic lab=eq_n}
C {lab_pin.sym} 620 1500 0 0 {name=l412 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MEQI_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l413 sig_type=std_logic lab=eq_n}
C {lab_pin.sym} 880 1500 0 0 {name=l414 sig_type=std_logic lab=eq_in}
C {lab_pin.sym} 920 1530 0 0 {name=l415 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1500 0 0 {name=l416 sig_type=std_logic lab=VSS}
T {EQ inverted for the discharge} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1500 0 0 {name=REQ L=4.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l501 sig_type=std_logic lab=EQ}
C {lab_pin.sym} 1200 1530 0 0 {name=l502 sig_type=std_logic lab=eq_in}
C {lab_pin.sym} 1180 1500 0 0 {name=l503 sig_type=std_logic lab=VSS}
T {with CEQI, takes the kit buffer's overshoot
off EQ before the follower and the inverter} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1500 0 0 {name=CEQI model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l504 sig_type=std_logic lab=eq_in}
C {lab_pin.sym} 1500 1530 0 0 {name=l505 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1500 0 0 {name=CEQ model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=l506 sig_type=std_logic lab=eq_n}
C {lab_pin.sym} 1800 1530 0 0 {name=l507 sig_type=std_logic lab=VSS}
T {holds eq_n within the supply
while EQ switches} 1840 1540 0 0 0.2 0.2 {}
T {twice the logic size, holds track_late
at VDD while delay_out ramps} 340 1040 0 0 0.2 0.2 {}
T {narrow, so the precharged gate cannot
pull the held base below 0 V} 640 40 0 0 0.2 0.2 {}
T {wide, holds the base at 0 V
against MP2 until the kick} 940 40 0 0 0.2 0.2 {}
T {narrow, so the precharged gate cannot
pull the held base below 0 V} 1240 440 0 0 0.2 0.2 {}
T {wide, holds the base at 0 V
against MN2 until the kick} 1540 440 0 0 0.2 0.2 {}
