v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
brasa_reference_decap.sch    VREF decoupling inside the macro
------------------------------------------------------------} -240 -460 0 0 0.4 0.4 {}
T {Each evaluation kicks both top plates, and the kick reaches VREF
through the array and the bottom-plate drivers. Behind the bench's
500 Ohm and with no decoupling, VREF lifts by 12 mV within 0.2 ns
at ff_hot, and the drivers carry it onto the top plates with the
sign of the MSB decision: 1.73 mV of odd bias after the MSB move.
With 30 pF on VREF it is 0.28 mV, with 100 pF -0.10 mV, and at 100 pF
a shift of 0.33 mV remains (ideal capacitors, decision_bias circuit at
ff_hot, reltol 1e-4). The 47 pF here leaves shifts of -0.08 and
+0.14 mV at ff_hot at reltol 1e-5, 0.06 LSB at most, and the model
carries them (design note 2.10).} 140 -380 0 0 0.25 0.25 {}
T {MOS capacitor, gate on VREF, channel, source, drain and body on
VSS: 1.2 V of gate bias keeps it in strong inversion at every
corner (7.8 fF/um2 at ff_hot), below the 1.8 V oxide's rating.
L = 2 um keeps the channel's own RC near 10 ps, far below the
0.2 ns of the kick. 500 fingers of 5 x 2 um: 5000 um2 of gate.} 140 -160 0 0 0.25 0.25 {}
T {MIM capacitor stacked over the MOS array on metal 3, bottom
plate on VSS: 5 plates of 30 x 30 um, 4500 um2, about 8 pF.} 140 60 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -260 0 1 {name=p1 lab=VREF}
C {devices/iopin.sym} -200 140 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1
L=2
W=5
nf=1
mult=500
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=VREF}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l5 lab=VREF}
C {devices/lab_pin.sym} 0 130 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -200 -260 0 0 {name=l7 lab=VREF}
C {devices/lab_pin.sym} -200 140 0 0 {name=l8 lab=VSS}
