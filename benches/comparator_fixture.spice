* ----------------------------------------------------------------------
* comparator_fixture.spice    Comparator with its load, clock and search
* ----------------------------------------------------------------------

* The deck gives the frame sources: trim4_source to trim0_source, guess,
* common and force, and the parameter searched_frames.

.param period = {10u/14}
.param frame  = 10u
.param edge   = 2n
.param lsb    = {2.4/1024}
.param area   = 95n

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* The kit buffers run from their own supply, so that vsupply carries
* the comparator alone.

vsupply     vdd_source    0           {vdd}
rsupply     vdd_source    vdd         1
vlogic      logic_source  0           {vdd}
rlogic      logic_source  vdd_logic   1

* ----------------------------------------------------------------------
* Compare clock
* ----------------------------------------------------------------------
* High in the second half of cycles 2 to 11 of every 14-cycle frame.

vclock      clock_source  0  pwl(0 0
+   1784.714n 0  1786.714n {vdd}  2141.857n {vdd}  2143.857n 0
+   2499.000n 0  2501.000n {vdd}  2856.143n {vdd}  2858.143n 0
+   3213.286n 0  3215.286n {vdd}  3570.429n {vdd}  3572.429n 0
+   3927.571n 0  3929.571n {vdd}  4284.714n {vdd}  4286.714n 0
+   4641.857n 0  4643.857n {vdd}  4999.000n {vdd}  5001.000n 0
+   5356.143n 0  5358.143n {vdd}  5713.286n {vdd}  5715.286n 0
+   6070.429n 0  6072.429n {vdd}  6427.571n {vdd}  6429.571n 0
+   6784.714n 0  6786.714n {vdd}  7141.857n {vdd}  7143.857n 0
+   7499.000n 0  7501.000n {vdd}  7856.143n {vdd}  7858.143n 0
+   8213.286n 0  8215.286n {vdd}  8570.429n {vdd}  8572.429n 0
+   10u 0) r=0
rclock      clock_source  clock_in    1k
xclock      clock_in 0 0 vdd_logic vdd_logic  clock  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------

rtrim4      trim4_source  trim4_in    1k
rtrim3      trim3_source  trim3_in    1k
rtrim2      trim2_source  trim2_in    1k
rtrim1      trim1_source  trim1_in    1k
rtrim0      trim0_source  trim0_in    1k
xtrim4      trim4_in 0 0 vdd_logic vdd_logic  trim4  sky130_fd_sc_hd__buf_2
xtrim3      trim3_in 0 0 vdd_logic vdd_logic  trim3  sky130_fd_sc_hd__buf_2
xtrim2      trim2_in 0 0 vdd_logic vdd_logic  trim2  sky130_fd_sc_hd__buf_2
xtrim1      trim1_in 0 0 vdd_logic vdd_logic  trim1  sky130_fd_sc_hd__buf_2
xtrim0      trim0_in 0 0 vdd_logic vdd_logic  trim0  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Search logic
* ----------------------------------------------------------------------
* The node state holds the differential input in volts. Each searched
* frame starts it at the guess, and every decision moves it by half the
* last step, from 32 mV down to 62.5 uV, in the first half of the next
* cycle.

* update window, 95 ns by area
vwindow     window        0  pwl(0 0 20n 0 25n 1 115n 1 120n 0 {period} 0) r=0

bframe      frame_index   0  v = floor(time / {frame})
bcycle      cycle_index   0  v = floor(time / {period}) - 14 * floor(time / {frame})

cstate      state         0  1
rstate      state         0  1T
bstart      0  state  i = (v(frame_index) < {searched_frames - 0.5} && v(cycle_index) < 0.5)
+   ? 0.2G * v(window) * (v(guess) - v(state)) : 0
bsearch     0  state  i = (v(frame_index) < {searched_frames - 0.5} && v(cycle_index) > 2.5 && v(cycle_index) < 12.5)
+   ? v(window) / {area} * 32m * pow(2, 3 - v(cycle_index)) * (1 - 2 * v(decision) / {vdd}) : 0

* ----------------------------------------------------------------------
* Inputs with their array load
* ----------------------------------------------------------------------

binp        inp_source    0  v = v(common) + (v(state) + v(force)) / 2
binn        inn_source    0  v = v(common) - (v(state) + v(force)) / 2
rinp        inp_source    inp         5k
rinn        inn_source    inn         5k

* 4.1 pF top plate on each side
xloadp      inp 0  sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 m=4
xloadn      inn 0  sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 m=4

* ----------------------------------------------------------------------
* Comparator and its logic load
* ----------------------------------------------------------------------

xdut        vdd 0 inp inn clock trim4 trim3 trim2 trim1 trim0 cmp
+           brasa_comparator
xdecision   cmp 0 0 vdd_logic vdd_logic  decision  sky130_fd_sc_hd__buf_2
