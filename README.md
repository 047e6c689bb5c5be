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
that `.ci/run` made in a fresh clone on 2026-12-24 (commit 39daa66). Every
figure is from the schematics of every block (no layout is drawn yet), with
the controller in Icarus through d_cosim. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low
R and C). The limits are the specification's, and the last seven rows are
the project's own.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Unit capacitor of the DAC array | at most 10 fF | 8.00 fF | 9.79 fF | 6.46 fF | met |
| Telemetry error at typical, 8 inputs, after trim | at most 1 LSB | 0.008 LSB | | | met |
| Telemetry error, 8 inputs, after trim | at most 3 LSB | 0.008 LSB | 3.28 LSB | 1.09 LSB | missed at ss_cold |
| Gain error, two outermost codes (reported) | none | 2.06 % | 2.02 % | 1.79 % | reported |
| Offset after trim, 3 mismatch samples, 27 C | within 1 LSB | -0.18 to 0.91 LSB | | | met |
| Offset before trim, same samples (reported) | none | -2.18 to 2.02 LSB | | | reported |
| Offset at -40 C and 125 C after the 27 C trim | within 5 LSB | -0.23 to 1.33 LSB | | | met |
| Comparator offset, mean and 3 sigma, 20 samples, over the trim half-span | within 1 | -0.42 to 0.31 | | | met |
| Full-scale step error at the end of track | at most 0.5 LSB | | 0.15 LSB | | met |
| Least switch gate-source voltage, share of VDD | at least 0.85 | 0.909 | 0.901 | 0.908 | met |
| Greatest front-end oxide voltage, share of VDD | at most 1 | 1.0020 | 1.0032 | 1.0010 | missed |
| First conversion after power-up against settled code | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| Supply and reference power at 100 kS/s | at most 12 uW | 1.91 uW, analog only | | | open: controller not simulated |
| Model SNDR, agreement, logic bench, reset test, flow | | | | | not built |
| Comparator decision, 0.1 LSB at 0.7 V common mode | at most 100 ns | 7.3 ns | 29.0 ns | 3.8 ns | met |
| CMP held through the reset phase | held | held | held | held | met |
| Mean trim step | 0.55 to 0.85 LSB | 0.73 LSB | 0.33 LSB | 1.14 LSB | met (held at tt only) |
| Trip point monotonic in the signed trim code | monotonic | yes | yes | yes | met |
| Trip-point shift, TRIM = 11111 (raise) | at least 1 LSB | 10.9 LSB | 4.9 LSB | 17.1 LSB | met |
| Trip-point shift, TRIM = 01111 (lower) | at least 1 LSB | 10.9 LSB | 4.9 LSB | 17.2 LSB | met |
| Codes 48 LSB beyond full scale | 1023 and 0 | yes | yes | yes | met |

The telemetry misses at ss_cold because the comparator decides some
residuals of about 2 LSB wrongly at -40 C, so the codes around a transition
disagree over up to 1.8 LSB there (0.30 LSB at ff_hot, none at tt). The cause
is not found yet.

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

One conversion on transistors takes about 13 s of one core. `make
conversion` on 2026-12-24 took 93 s of CPU for its reset and seven
conversions at tt, operating point and netlist parsing included.

The whole of `.ci/run` took 805 s (13.4 min) of wall time on 8 cores in a
fresh clone with an empty HOME on 2026-12-24, of which the sign-off run
took about 12.5 min. The comparator bench is the longest part of it, with
23 runs of about 2.3 min each (20 mismatch samples and three corners).

## 4. Layout of the project

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: brasa_frontend, brasa_comparator and brasa_dac_driver drawn by hand, brasa_cdac_array typed out by its script |
| `scripts/` | script that types out the regular array schematic |
| `spice/` | SPICE levels above the leaf cells: brasa_cdac, brasa_core |
| `rtl/`, `cosim/` | SAR controller in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice benches, the converter harness, the tester procedures (`benches/logic/`) |
| `measure/` | figures from the bench records: codes, transitions, telemetry error, power |
| `tests/` | controller testbench, tester and measurement tests, netlist checks |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
