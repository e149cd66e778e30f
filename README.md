<!-- ======================================================================
     README.md  aldquad self-calibrating biquad
     ====================================================================== -->

# aldquad

aldquad is a self-calibrating 1 MHz, Q = 2 voltage-mode universal biquad in
SKY130 at 1.8 V for the wake-up path of a wireless sensor chip. One
high-impedance input gives notch, all-pass, low-pass, band-pass and
high-pass outputs at once. The filter is built from three plus-type
differential difference current conveyors (DDCC+) with grounded resistors
and grounded capacitors. At power-up a StrongARM comparator reads the sign
of the band-pass phase at each rising zero crossing of the reference tone,
and a 6-bit SAR in SystemVerilog sets two binary MIM trim banks so that f0
lands on the tone.

## 1. Block diagram

```
                     +-------------------- core ---------------------+
  vin ---------------+--> DDCC1 (y1 vin, y2 bp, y3 vcm) -- x notch ---+--R1--+
                     |         z --+                                  |      |
                     +--> DDCC2 (y1 bp, y2 vin, y3 bp) -- x allpass --+--R2--+
                     |         z --+--> lp --[trim C1]-- vss          |      |
                     |                                                |      |
                     +--> DDCC3 (y1 notch, y2 lp, y3 vcm) -- x hp ----+--R3--+
                               z -----> bp --[trim C2]-- vss          |      |
                     +------------------------------------------------+      |
                                                                             |
  bias --> vref --> buffer DDCC+ (follower) ---------------------------- vcm +
  bp, vcm --> comparator (strobe) --> cmp --> sar_cal --> code[5:0] --> trim
```

R1 = R2 = 10 kOhm and R3 = 40 kOhm return to the signal ground vcm, and C1,
C2 return to vss. Then f0 = 1/(4·pi·R·C) and Q = 2 with C1 = C2 = C.

## 2. Results

Each figure below comes from the run named in its row. All are schematic
simulations of the transistor netlists (no layout has been drawn yet).

RESULTS_TABLE

The full table of every row, with its status, is printed by `signoff run`.
Rows that are not met yet, and parts not built yet, are listed with their
reasons in `signoff/pending`.

## 3. Tools and set-up

`signoff` is a required tool: it is the project's sign-off, and only a
verdict of SIGNOFF PASS is signed off. The other tools are ngspice 45 with
its d_cosim and vlnggen, Verilator, Icarus Verilog, GNU make and Python 3
with the packages in `requirements.txt`.

The typical-corner calibration builds the SAR library and prints f0, Q, the
final code and the done time:

    make sim

The test command runs the measurement tests and `signoff run` on every
configuration in `signoff/`:

    make test

`.ci/run` installs what it needs, builds everything from source and calls
`make test`.

## 4. Ports

The top cell `aldquad` has the ports in the table below.

| Port | Direction | Function |
|---|---|---|
| vin | input | filter input, referenced to vcm |
| notch, allpass, lowpass, bandpass, highpass | output | the five filter outputs |
| vcm | output | signal ground, 0.67 VDD |
| strobe | input | comparator clock, rising at each rising zero crossing of the tone |
| cmp | output | decision, 1 when band-pass is above vcm at the strobe |
| code0 to code5 | input | trim code from sar_cal |
| hold | input | high during reset: filter DDCC+ unbiased, low-pass and band-pass tied to vcm |
| vdd, vss | supply | 1.62 V to 1.98 V |

The logic `sar_cal` (rtl/sar_cal.sv) has the ports clk (the strobe), rst_n,
cmp, code[5:0] and done. With rst_n low the code is 32. rst_n must stay low
for at least 25 us after the supply passes 90 %, which covers bias settling
(20 us at most) and the filter. The hold input of the top must be high
while rst_n is low and fall with it. After release each bit takes eight
strobe periods, and done rises 49.5 us after release with the code frozen.

## 5. Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file: ddcc, ddcc_highpass, core, trim, bias, comparator, aldquad |
| rtl | sar_cal, its d_cosim wrapper and its Icarus testbench |
| benches | ngspice testbenches and the calibration bench script |
| aldquad | measurement code: f0 and Q fit, gain error, notch depth, THD, supply current |
| tests | measurement tests, and planted faults in tests/faults |
| signoff | sign-off configuration, locked limits and the list of open items |
| doc | design review and design notes |
