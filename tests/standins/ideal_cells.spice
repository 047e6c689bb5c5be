* ----------------------------------------------------------------------
* ideal_cells.spice    Ideal stand-ins for the DAC, front end and buffers
* ----------------------------------------------------------------------
* Every value comes from a standin_* parameter that the test sets, so
* the answer of each bench measurement is known in closed form.

* ----------------------------------------------------------------------
* Kit buffer
* ----------------------------------------------------------------------

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
bout X VGND v = v(VPWR, VGND) * (1 + tanh((v(A, VGND) - v(VPWR, VGND) / 2) / 100m)) / 2
.ends sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* DAC side
* ----------------------------------------------------------------------

* Inverting driver whose plate follows a first-order lag, with its own
* time constant each way. The plate is an ideal source and draws nothing
* from VREF. The lag capacitor is 1 fF because at 1 pF the deck's
* abstol and chgtol together stall the time step.
.subckt ideal_driver IN OUT VREF VSS
btarget target VSS v = v(VREF, VSS) * (1 - tanh((v(IN, VSS) - {vdd / 2}) / 100m)) / 2
bstate  state  VSS v = tanh((v(target, VSS) - {vref / 2}) / 100m)
btau    tau    VSS v = ({standin_tau_rise} * (1 + v(state, VSS)) + {standin_tau_fall} * (1 - v(state, VSS))) / 2
bcharge VSS lag i = 1f * v(target, lag) / v(tau, VSS)
clag    lag VSS 1f
eplate  OUT VSS lag VSS 1
.ends ideal_driver

.subckt brasa_cdac TOP VREF VSS
+ D8A D8B D7A D7B D6A D6B D5A D5B D4A D4B D3A D3B D2A D2B D1A D1B D0

* weighted capacitors, each with its own relative error
c8a     TOP B8A    {128 * standin_unit * (1 + standin_error_b8a)}
c8b     TOP B8B    {128 * standin_unit * (1 + standin_error_b8b)}
c7a     TOP B7A    {64 * standin_unit * (1 + standin_error_b7a)}
c7b     TOP B7B    {64 * standin_unit * (1 + standin_error_b7b)}
c6a     TOP B6A    {32 * standin_unit * (1 + standin_error_b6a)}
c6b     TOP B6B    {32 * standin_unit * (1 + standin_error_b6b)}
c5a     TOP B5A    {16 * standin_unit * (1 + standin_error_b5a)}
c5b     TOP B5B    {16 * standin_unit * (1 + standin_error_b5b)}
c4a     TOP B4A    {8 * standin_unit * (1 + standin_error_b4a)}
c4b     TOP B4B    {8 * standin_unit * (1 + standin_error_b4b)}
c3a     TOP B3A    {4 * standin_unit * (1 + standin_error_b3a)}
c3b     TOP B3B    {4 * standin_unit * (1 + standin_error_b3b)}
c2a     TOP B2A    {2 * standin_unit * (1 + standin_error_b2a)}
c2b     TOP B2B    {2 * standin_unit * (1 + standin_error_b2b)}
c1a     TOP B1A    {standin_unit * (1 + standin_error_b1a)}
c1b     TOP B1B    {standin_unit * (1 + standin_error_b1b)}
c0      TOP B0     {standin_unit * (1 + standin_error_b0)}
cdummy  TOP VSS    {standin_unit}
ctop    TOP VSS    {standin_top}

* drivers
xdrive8a  D8A  B8A  VREF VSS ideal_driver
xdrive8b  D8B  B8B  VREF VSS ideal_driver
xdrive7a  D7A  B7A  VREF VSS ideal_driver
xdrive7b  D7B  B7B  VREF VSS ideal_driver
xdrive6a  D6A  B6A  VREF VSS ideal_driver
xdrive6b  D6B  B6B  VREF VSS ideal_driver
xdrive5a  D5A  B5A  VREF VSS ideal_driver
xdrive5b  D5B  B5B  VREF VSS ideal_driver
xdrive4a  D4A  B4A  VREF VSS ideal_driver
xdrive4b  D4B  B4B  VREF VSS ideal_driver
xdrive3a  D3A  B3A  VREF VSS ideal_driver
xdrive3b  D3B  B3B  VREF VSS ideal_driver
xdrive2a  D2A  B2A  VREF VSS ideal_driver
xdrive2b  D2B  B2B  VREF VSS ideal_driver
xdrive1a  D1A  B1A  VREF VSS ideal_driver
xdrive1b  D1B  B1B  VREF VSS ideal_driver
xdrive0   D0   B0   VREF VSS ideal_driver

.ends brasa_cdac

* ----------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------

* Each sampling switch is a fixed resistance while TRACK is above half the
* supply, so a side tracks with (5 kOhm + standin_switch) times its array.
* The equaliser is fast enough to finish within its half cycle.
.model standin_switch    sw(vt = {vdd / 2} vh = 0 ron = {standin_switch} roff = 1e15)
.model standin_equaliser sw(vt = {vdd / 2} vh = 0 ron = 100 roff = 1e15)

.subckt brasa_frontend VDD VSS VINP VINN TOPP TOPN TRACK EQ
sp      VINP TOPP TRACK VSS standin_switch
sn      VINN TOPN TRACK VSS standin_switch
sequal  TOPP TOPN EQ    VSS standin_equaliser
.ends brasa_frontend
