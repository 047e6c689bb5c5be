v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
brasa_dac_driver.sch    Bottom-plate inverter on the VREF rail
------------------------------------------------------------} -240 -400 0 0 0.4 0.4 {}
T {W = 3 um because VSG is only VREF. The 128-unit
half settles to 0.25 LSB in 47 ns at ss_cold.} 60 -140 0 0 0.25 0.25 {}
T {Well on VREF, not VDD. The gate rises to VDD, above
the source, which only holds the PMOS harder off.} 60 -230 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -60 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 200 -60 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -260 0 1 {name=p3 lab=VREF}
C {devices/iopin.sym} -200 140 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M1
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=M2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 lab=VREF}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=VREF}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l4 lab=OUT}
C {devices/lab_pin.sym} -20 20 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 20 20 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -200 -60 0 1 {name=l9 lab=IN}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l10 lab=OUT}
C {devices/lab_pin.sym} -200 -260 0 0 {name=l11 lab=VREF}
C {devices/lab_pin.sym} -200 140 0 0 {name=l12 lab=VSS}
