* ----------------------------------------------------------------------
* brasa_core.spice    Converter core with its logic boundary
* ----------------------------------------------------------------------

.include brasa_cdac.spice

.subckt brasa_core VDD VSS VREF VINP VINN TRACK EQ CMPCLK
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP

* ----------------------------------------------------------------------
* Logic boundary
* ----------------------------------------------------------------------

* Every digital input reaches the analog blocks through a kit cell,
* so their edges and loads are those of real logic.

* phase strobes
xbuf_track   TRACK   VSS VSS VDD VDD track_drive sky130_fd_sc_hd__buf_2
xbuf_eq      EQ      VSS VSS VDD VDD eq_drive sky130_fd_sc_hd__buf_2
xbuf_cmpclk  CMPCLK  VSS VSS VDD VDD cmpclk_drive sky130_fd_sc_hd__buf_2

* trim code
xbuf_trim4 TRIM4 VSS VSS VDD VDD trim4_drive sky130_fd_sc_hd__buf_1
xbuf_trim3 TRIM3 VSS VSS VDD VDD trim3_drive sky130_fd_sc_hd__buf_1
xbuf_trim2 TRIM2 VSS VSS VDD VDD trim2_drive sky130_fd_sc_hd__buf_1
xbuf_trim1 TRIM1 VSS VSS VDD VDD trim1_drive sky130_fd_sc_hd__buf_1
xbuf_trim0 TRIM0 VSS VSS VDD VDD trim0_drive sky130_fd_sc_hd__buf_1

* DAC moves
* The smallest kit cells serve here: each drives one bottom-plate driver
* gate of a few fF, and every transistor costs simulation time.
* A decision that TOPP is high (DN) pulls the P half at VREF down and
* the N half at VSS up; UP does the reverse. Buffers feed the halves
* that start at VREF, inverters the halves that start at VSS.
xbuf_dn8  DN8 VSS VSS VDD VDD p8a sky130_fd_sc_hd__buf_1
xinv_up8  UP8 VSS VSS VDD VDD p8b sky130_fd_sc_hd__inv_1
xbuf_up8  UP8 VSS VSS VDD VDD n8a sky130_fd_sc_hd__buf_1
xinv_dn8  DN8 VSS VSS VDD VDD n8b sky130_fd_sc_hd__inv_1
xbuf_dn7  DN7 VSS VSS VDD VDD p7a sky130_fd_sc_hd__buf_1
xinv_up7  UP7 VSS VSS VDD VDD p7b sky130_fd_sc_hd__inv_1
xbuf_up7  UP7 VSS VSS VDD VDD n7a sky130_fd_sc_hd__buf_1
xinv_dn7  DN7 VSS VSS VDD VDD n7b sky130_fd_sc_hd__inv_1
xbuf_dn6  DN6 VSS VSS VDD VDD p6a sky130_fd_sc_hd__buf_1
xinv_up6  UP6 VSS VSS VDD VDD p6b sky130_fd_sc_hd__inv_1
xbuf_up6  UP6 VSS VSS VDD VDD n6a sky130_fd_sc_hd__buf_1
xinv_dn6  DN6 VSS VSS VDD VDD n6b sky130_fd_sc_hd__inv_1
xbuf_dn5  DN5 VSS VSS VDD VDD p5a sky130_fd_sc_hd__buf_1
xinv_up5  UP5 VSS VSS VDD VDD p5b sky130_fd_sc_hd__inv_1
xbuf_up5  UP5 VSS VSS VDD VDD n5a sky130_fd_sc_hd__buf_1
xinv_dn5  DN5 VSS VSS VDD VDD n5b sky130_fd_sc_hd__inv_1
xbuf_dn4  DN4 VSS VSS VDD VDD p4a sky130_fd_sc_hd__buf_1
xinv_up4  UP4 VSS VSS VDD VDD p4b sky130_fd_sc_hd__inv_1
xbuf_up4  UP4 VSS VSS VDD VDD n4a sky130_fd_sc_hd__buf_1
xinv_dn4  DN4 VSS VSS VDD VDD n4b sky130_fd_sc_hd__inv_1
xbuf_dn3  DN3 VSS VSS VDD VDD p3a sky130_fd_sc_hd__buf_1
xinv_up3  UP3 VSS VSS VDD VDD p3b sky130_fd_sc_hd__inv_1
xbuf_up3  UP3 VSS VSS VDD VDD n3a sky130_fd_sc_hd__buf_1
xinv_dn3  DN3 VSS VSS VDD VDD n3b sky130_fd_sc_hd__inv_1
xbuf_dn2  DN2 VSS VSS VDD VDD p2a sky130_fd_sc_hd__buf_1
xinv_up2  UP2 VSS VSS VDD VDD p2b sky130_fd_sc_hd__inv_1
xbuf_up2  UP2 VSS VSS VDD VDD n2a sky130_fd_sc_hd__buf_1
xinv_dn2  DN2 VSS VSS VDD VDD n2b sky130_fd_sc_hd__inv_1
xbuf_dn1  DN1 VSS VSS VDD VDD p1a sky130_fd_sc_hd__buf_1
xinv_up1  UP1 VSS VSS VDD VDD p1b sky130_fd_sc_hd__inv_1
xbuf_up1  UP1 VSS VSS VDD VDD n1a sky130_fd_sc_hd__buf_1
xinv_dn1  DN1 VSS VSS VDD VDD n1b sky130_fd_sc_hd__inv_1

* The unit capacitor moves up on one side only.
xinv_up0  UP0 VSS VSS VDD VDD p0 sky130_fd_sc_hd__inv_1
xinv_dn0  DN0 VSS VSS VDD VDD n0 sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------

xfrontend VDD VSS VINP VINN TOPP TOPN track_drive eq_drive brasa_frontend

xdac_p TOPP VREF VSS
+ p8a p8b p7a p7b p6a p6b p5a p5b p4a p4b p3a p3b p2a p2b p1a p1b p0
+ brasa_cdac
xdac_n TOPN VREF VSS
+ n8a n8b n7a n7b n6a n6b n5a n5b n4a n4b n3a n3b n2a n2b n1a n1b n0
+ brasa_cdac

* The reference's decoupling: the comparator's kick reaches VREF
* through the array and the drivers, and the bench's 500 Ohm cannot hold
* it within the evaluation.
xdecap VREF VSS brasa_reference_decap

xcomparator VDD VSS TOPP TOPN cmpclk_drive
+ trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive CMP brasa_comparator

* top-plate wiring between the blocks, estimate
ctop_p TOPP VSS 15f
ctop_n TOPN VSS 15f

.ends brasa_core
