# BRASA

BRASA is a 10-bit, 100 kS/s differential charge-redistribution SAR ADC hard
macro on SKY130 for the housekeeping channel of a power-management chip. It
converts divided battery, rail and die-temperature voltages from a 1.62 to
1.98 V supply at -40 to 125 C, against a 1.2 V reference, over a full scale
of 2.4 V differential (1 LSB = 2.34 mV). Its comparator offset is trimmed
in production through a 5-bit signed trim code.

Two bootstrapped NMOS switches sample the inputs onto the top plates of two
binary-weighted MIM arrays of 512 units each. Inverters on the reference
rail drive the bottom plates, a StrongARM comparator with a low-threshold
PMOS input pair and a capacitive trim bank compares the top plates, and a
synchronous controller of 14 clock cycles a conversion closes the loop.

```
 VINP -[5k]-[bootstrap]--+-- TOPP --+----------------------------+
                         |          |                            |
                  [array P, 512u]  [EQ]   [StrongARM + trim] ----+-- CMP --> [brasa_sar] --> DOUT[9:0], DONE
                  [17 drivers]      |        ^ CMPCLK  ^ TRIM[4:0]            |  ^ CLK 1.4 MHz, RST_N
                         |          |                                         |
 VINN -[5k]-[bootstrap]--+-- TOPN --+                                         |
                  [array N, 512u]  <----- UP[8:0], DN[8:0] (kit buffers) -----+
                  [17 drivers]     <----- TRACK, EQ (kit buffers) ------------+
```

## 1. Results

The figures below come from the sign-off run `signoff run signoff/brasa.toml`
of RESULTS_RUN, on the schematics of every block (no layout is drawn yet), with the
controller in Icarus through d_cosim. The limits are the specification's.

RESULTS_TABLE

Rows that are not met, and parts that are not built yet, are listed with
their figures in `signoff/pending`, which CI prints.

## 2. Set-up

The machine needs ngspice 45, xschem, Icarus Verilog, Python 3 and the
sky130A kit in `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is
a required tool: its last line decides, and only `SIGNOFF PASS` is signed
off (`SIGNOFF OPEN` means every failure is on the pending list).

Run a conversion at typical, which builds the netlists and the controller
and prints the codes of six conversions at zero input:

    make conversion

Run the tests (controller testbench in Icarus, measurement and netlist
tests in pytest):

    make test

`make signoff` runs `signoff run` on every configuration in `signoff/`, and
`.ci/run` does all three on a fresh machine.

## 3. Run times

CPU_TIMES

## 4. Layout of the project

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: brasa_frontend, brasa_comparator, brasa_cdac_array, brasa_dac_driver |
| `scripts/` | scripts that type out the front-end, comparator and array schematics |
| `spice/` | SPICE levels above the leaf cells: brasa_cdac, brasa_core |
| `rtl/`, `cosim/` | SAR controller in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice benches, the converter harness, the tester procedures (`benches/logic/`) |
| `measure/` | figures from the bench records: codes, transitions, telemetry error, power |
| `tests/` | controller testbench, tester and measurement tests, netlist checks |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
