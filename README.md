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

Each figure below comes from the run named in its row. Run S8 is `.ci/run`
in a fresh clone of commit bb9271c of 2026-12-25 (empty HOME, CI=true),
which ran `signoff run` on signoff/aldquad.toml and signoff/core.toml, and
the per-corner figures of the own benches come from its logs. Run B1 is
`signoff sim signoff/aldquad.toml BENCH --corner C` of the same day on the
cells of commit 65de131, before Rs was split into strips. The whole-IP figures are simulations
of the schematic transistor netlists. The core is drawn, and its own rows
are simulated on the extracted layout. The whole-IP benches do not use the
extracted core yet, for the reason that doc/design_notes.rst gives in
section 6.21.

Table 1 gives the rows of the specification and the project's main rows.

| Row | Limit | tt | slow | fast | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|
| f0 after calibration (MHz) | 0.95 to 1.05 | 1.012 | 1.008 | 1.012 | schematic | S8 | met |
| calibration done after reset release (us) | at most 60 | 49.7 | 49.7 | 49.7 | schematic | S8 | met |
| final code (AC search gives) | within 2 | 24 (24) | 8 (8) | 48 (49) | schematic | S8 | met |
| band-pass Q at the final code | 1.7 to 2.3 | 2.02 | 1.98 | 2.05 | schematic | S8 | met |
| gain error of the five outputs (dB) | at most 1 | 0.29 | 0.60 | 0.47 | schematic | S8 | met |
| notch depth, worst of 50 mismatch samples (dB) | at least 20 | 25.2 (49 samples) | | | schematic | S8 | 1 sample latched at power-up, pending |
| decision phase error, 3 sigma of 50 samples (rad) | within 0.1 | 2.34 | | | schematic | S8 | not met, pending |
| band-pass THD, 200 mVpp at f0 (%) | at most 1 | | 0.21 | | schematic | S8 | met |
| supply current (uA) | at most 400 | 354 | | | schematic | S8 | met |
| X loop phase margin, worst of five (deg) | at least 60 | 76.9 | 69.9 | 72.7 | schematic | S8 | met |
| bias reference current after 1 us and 100 us ramps (uA) | at least 1 | 2.64 | 1.85 | 3.65 | schematic | S8 | met |
| bias settling from 90 % supply (us) | at most 20 | 0.41 | 0.62 | 0.29 | schematic | S8 | met |
| overload recovery | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | schematic | S8 | met |
| core notch depth, core alone (dB) | at least 20 | 38.3 | 25.5 | 25.7 | extracted | S8 | met |
| core X loop margin, worst of three (deg) | at least 60 | 74.1 | 65.9 | 74.4 | extracted | S8 | met |
| core DRC errors, LVS | 0, match | 0, match | | | layout | S8 | met |
| model f0 against transistors (%) | at most 3 | | | | | | not built yet |
| SAR bench failures, unknown outputs | 0, 0 | 0, 0 | | | logic | S8 | met |
| SAR flow violations and slack | 0, at least 0 | | | | | | not built yet |

Every whole-IP transient starts from a cold supply ramp through the 25 us
hold. In one of the 50 mismatch samples (sample 31) the filter settles on
its stable latch at power-up (band-pass 1.03 V below vcm), so that sample
sets the phase error of 2.34 rad and is the one notch sample without a
figure. The other 49 samples give a band-pass offset of 31.3 mV sigma with
a mean of 6.3 mV, while the comparator gives 2.6 mV sigma, which puts the
phase error near 0.5 rad as in the earlier runs. A redesigned ddcc met the
row in a scratch run (0.073 rad) but failed the gain error and the overload
recovery, and was not installed (design notes 2.5).

Table 2 gives the figures of the project's own block benches.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| DDCC+ X error, worst pair, ddcc_highpass at +/-0.46 V (%) | 1.17 | 1.05 | 1.14 | S8, ddcc_range |
| DDCC+ X error, worst pair, ddcc at +/-0.2 V (%) | 3.54 | 3.83 | 3.99 | S8, ddcc_range |
| DDCC+ DC loop gain, 40 kOhm (dB) | 33.5 | 35.9 | 31.4 | S8, ddcc_range |
| Iz/Ix at 1 MHz, ddcc and ddcc_highpass | 1.0028, 1.0114 | 1.0027, 1.0109 | 1.0029, 1.0119 | S8, ddcc_transfer |
| Iz/Ix phase at 1 MHz, ddcc and ddcc_highpass (deg) | 0.22, 0.88 | 0.26, 1.01 | 0.19, 0.74 | S8, ddcc_transfer |
| Z output resistance over VCM +/-0.2 V (MOhm) | 1.81 | 1.87 | 1.67 | S8, ddcc_transfer |
| X node capacitance Cx (fF) | 62.3 | 64.8 | 59.3 | S8, ddcc_transfer |
| X follower crossover, ddcc1, ddcc3, buffer, buffer in the IP (MHz) | 44.0, 41.9, 35.9, 10.1 | 58.0, 51.1, 42.8, 10.7 | 39.4, 40.8, 33.4, 10.2 | S8, xloop |
| X follower lag at 1 MHz, ddcc1, ddcc3, buffer (deg) | 1.23, 0.42, 1.74 | 1.09, 0.22, 1.63 | 1.29, 0.50, 1.76 | S8, xloop |
| bias output current (uA), and times R against tt | 5.01, 1.002 | 4.47, 0.982 | 5.82, 1.033 | S8, startup |
| trim capacitance at codes 0, 1, 32, 63 (pF) | 5.37, 5.47, 8.43, 11.40 | 6.13, 6.24, 9.65, 13.05 | 4.67, 4.75, 7.31, 9.87 | S8, trim |
| trim f0 step, largest and smallest (%) | 1.78, 0.85 | 1.79, 0.85 | 1.77, 0.84 | S8, trim |
| comparator delay at 10 mV (ns) | 1.59 | 2.14 | 1.34 | S8, comparator |
| lowest all-pass and notch during calibration (V) | 1.00, 0.93 | 0.87, 0.80 | 1.12, 1.03 | S8, cal |
| kickback residual before the next strobe (mV) | -2.8 | -1.2 | | B1, kickback |
| ddcc offset, one-sigma sum of the device groups (mV) | 22.5 | | | B1, offset_share |

The X error of the 10 kOhm ddcc, the Iz/Ix magnitude of ddcc_highpass and
the Z output resistance at the low-R crossings miss the project's own
limits, and stand in `signoff/pending` with their causes. The crossing
corners are recorded in doc/design_notes.rst, section 7, for the cells of
an earlier commit.

The core layout (doc/core_layout.png) is 213.0 x 982.2 um (0.209 mm2 in
S8). R1 and R2 are two 5 kOhm units each in one common-centroid row with a
dummy at each end, R3 is eight units beside them, and the input devices sit
in isolated p-wells inside a deep n-well. Each input pair sits in a section
with its tails and its Rs, drawn as eight chained strips, so every
pair-source node carries only 26 fF to 27 fF of extracted capacitance and
the extracted X loops keep 65.9 degrees or more. With this core in the
whole IP, the filter stayed on its stable latch after the overload burst
and after the calibration at the slow corner in run S7 (`.ci/run` on commit
c284b38, which failed), so the whole-IP figures above stay on the schematic
core.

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
`make test`. `make layout` writes the core's GDS to build/gds, and
`make crossings` runs each block's shortest bench at four crossing corners
outside CI (build/crossings/summary.txt).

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

If vcm falls below about 0.7 V at any time, the top holds the filter as the
hold input does until vcm has recovered. A calibration that such a fault
interrupts can end on a wrong code without any sign at the ports, so the
calibration must be run again after a supply or vcm fault.

## 5. Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file: ddcc, ddcc_allpass, ddcc_highpass, core, trim, bias, comparator, aldquad |
| rtl | sar_cal, its d_cosim wrapper and its Icarus testbench |
| benches | ngspice testbenches and the calibration bench script |
| aldquad | measurement code: f0 and Q fit, gain error, notch depth, THD, supply current |
| tests | measurement tests, and planted faults in tests/faults |
| layout | klayout.db script of the core and the Tcl that draws its devices with Magic |
| signoff | sign-off configurations (aldquad of kind models, core of kind analog), locked limits and the list of open items |
| doc | design review and design notes |
