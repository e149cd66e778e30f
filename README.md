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

Each figure below comes from the run named in its row. All are simulations
of the schematic transistor netlists, since no layout has been drawn yet.
Run S5 is `signoff run signoff/aldquad.toml` of 2026-12-24 on commit 4bf9b10,
and the per-corner figures of the own benches come from its logs.

Table 1 gives the rows of the specification and the project's main rows.

| Row | Limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| f0 after calibration (MHz) | 0.95 to 1.05 | 1.013 | 0.999 | 1.018 | S5 | met |
| calibration done after reset release (us) | at most 60 | 49.7 | 49.7 | 49.7 | S5 | met |
| final code (AC search gives) | within 2 | 24 (24) | 9 (8) | 47 (48) | S5 | met |
| band-pass Q at the final code | 1.7 to 2.3 | 2.04 | 1.97 | 2.10 | S5 | met |
| gain error of the five outputs (dB) | at most 1 | 0.28 | 0.70 | 0.88 | S5 | met |
| notch depth, worst of 50 mismatch samples (dB) | at least 20 | 23.8 | | | S5 | met |
| decision phase error, 3 sigma of 50 samples (rad) | within 0.1 | 0.536 | | | S5 | not met, pending |
| band-pass THD, 200 mVpp at f0 (%) | at most 1 | | 0.235 | | S5 | met |
| supply current (uA) | at most 400 | 343 | | | S5 | met |
| X loop phase margin, worst of four (deg) | at least 60 | 78.0 | 62.2 | 75.7 | S5 | met |
| bias current after 1 us and 100 us ramps (uA) | at least 1 | 4.92 | 4.85 | 5.17 | S5 | met |
| bias settling from 90 % supply (us) | at most 20 | 2.2 | 3.6 | 1.6 | S5 | met |
| overload recovery | 0.95 to 1.05 | 1.000 | 1.000 | 1.77 | S5 | not met at fast, pending |
| model f0 against transistors (%) | at most 3 | | | | | not built yet |
| SAR bench failures, unknown outputs | 0, 0 | 0, 0 | | | S5 | met |
| SAR flow violations and slack | 0, at least 0 | | | | | not built yet |

Table 2 gives the figures of the project's own block benches.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| DDCC+ X error, ddcc_highpass at +/-0.46 V, 40 kOhm (%) | 0.84 to 1.19 | 0.98 to 4.80 | 0.84 to 1.22 | S5, ddcc_range |
| DDCC+ X error, ddcc at +/-0.2 V, 10 kOhm (%) | 3.40 to 3.62 | 2.75 to 2.88 | 5.00 to 5.04 | S5, ddcc_range |
| DDCC+ DC loop gain, 40 kOhm (dB) | 33.4 | 36.1 | 31.2 | S5, ddcc_range |
| X compression at 0.46 V peak, 1 MHz (%) | -0.04 | -0.09 | 0.03 | S5, ddcc_range |
| Iz/Ix at 1 MHz, ddcc and ddcc_highpass | 1.0028, 1.0112 | 1.0028, 1.0115 | 1.0027, 1.0108 | S5, ddcc_transfer |
| Iz/Ix phase at 1 MHz, ddcc and ddcc_highpass (deg) | 0.22, 0.88 | 0.25, 1.00 | 0.19, 0.75 | S5, ddcc_transfer |
| Z output resistance over VCM +/-0.2 V (MOhm) | 1.85 | 1.67 | 1.91 | S5, ddcc_transfer |
| Z output resistance over VCM +/-0.46 V (MOhm) | 0.017 | 0.008 | 0.048 | S5, ddcc_transfer |
| X node capacitance Cx (fF) | 62.3 | 64.8 | 59.4 | S5, ddcc_transfer |
| X follower crossover, ddcc1, ddcc3, buffer (MHz) | 44.6, 44.2, 36.1 | 73.6, 69.1, 51.1 | 35.5, 37.4, 30.3 | S5, xloop |
| X follower lag at 1 MHz, ddcc1, ddcc3, buffer (deg) | 1.26, 0.51, 1.76 | 1.00, 0.19, 1.52 | 1.46, 0.71, 1.94 | S5, xloop |
| trim capacitance at codes 0, 1, 32, 63 (pF) | 5.37, 5.47, 8.43, 11.40 | 6.13, 6.24, 9.65, 13.05 | 4.67, 4.75, 7.31, 9.87 | S5, trim |
| trim f0 step, largest and smallest (%) | 1.78, 0.85 | 1.79, 0.85 | 1.77, 0.84 | S5, trim |
| comparator delay at 10 mV (ns) | 1.59 | 2.14 | 1.34 | S5, comparator |

The X error of the 10 kOhm ddcc and the Iz/Ix magnitude of ddcc_highpass
miss the project's own limits of 2 % and 1 %, and stand in
`signoff/pending` with their causes.

The full table of every row, with its status, is printed by `signoff run`.
Rows that are not met yet, and parts not built yet, are listed with their
reasons in `signoff/pending`.

## 3. Tools and set-up

`signoff` is a required tool: it is the project's sign-off, and only a
verdict of SIGNOFF PASS is signed off. The other tools are ngspice 45 with
its d_cosim and vlnggen, Verilator, Icarus Verilog, Magic and KLayout with
the SKY130 PDK, GNU make, and Python 3 with its venv module. The core's
layout script runs in the interpreter that `PYTHON_EXE` names, which must
have the klayout module. Both make targets below first build a virtual
environment in `build/venv` with the packages in `requirements.txt`, from the
interpreter that `PYTHON` names (python3 by default).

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
cmp, code[5:0] and done. With rst_n low the code is 63, so every trim plate
is switched to VSS, and the search loads 32 when it starts. rst_n must stay low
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
