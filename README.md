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

Each figure below comes from the run named in its row. Run S10 is
`signoff run` on signoff/aldquad.toml and signoff/core.toml in the checkout
of commit ae76437 of 2026-12-26 (2680 s and 46 s), and the per-corner
figures of the own benches come from its logs. Run K2 is
`signoff sim signoff/aldquad.toml BENCH --corner C` on the same commit.
The whole-IP benches simulate the extracted core (DDCC1, DDCC2, DDCC3, R1,
R2 and R3) with the schematic netlists of the trim banks, bias,
comparator, signal-ground buffer and top. The block benches simulate the
schematic cells.

Table 1 gives the rows of the specification and the project's main rows.

| Row | Limit | tt | slow | fast | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|
| f0 after calibration, no mismatch (MHz) | 0.95 to 1.05 | 1.016 | 1.001 | 1.012 | extracted core | S10 | met without mismatch |
| calibration done after reset release (us) | at most 60 | 49.7 | 49.7 | 49.7 | extracted core | S10 | met |
| final code (AC search gives) | within 2 | 22 (23) | 7 (7) | 46 (47) | extracted core | S10 | met |
| band-pass Q at the final code | 1.7 to 2.3 | 1.95 | 1.88 | 2.00 | extracted core | S10 | met |
| gain error of the five outputs, each in its passband at f0/5, f0 and 5 f0 (dB) | at most 1 | 0.50 | 0.82 | 0.68 | extracted core | S10 | met |
| notch depth, worst of 50 mismatch samples (dB) | at least 20 | 31.4 | | | extracted core | S10 | met |
| decision phase error, 3 sigma of 50 samples (rad) | within 0.1 | 0.617 | | | extracted core | S10 | not met, pending |
| band-pass THD, 200 mVpp at f0, strobe stopped (%) | at most 1 | | 0.23 | | extracted core | S10 | met |
| supply current (uA) | at most 400 | 384 | | | extracted core | S10 | met |
| X loop phase margin, worst of four cells alone and four loops in the IP (deg) | at least 60 | 70.6 | 66.2 | 66.5 | schematic cells, extracted core in the IP | S10 | met |
| bias reference current after 1 us and 100 us ramps (uA) | at least 1 | 2.64 | 1.85 | 3.65 | schematic | S10 | met |
| bias settling from 90 % supply (us) | at most 20 | 0.41 | 0.62 | 0.29 | schematic | S10 | met |
| overload recovery | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | extracted core | S10 | met |
| release from the three forced states, worst | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | extracted core | S10 | met |
| core notch depth, core alone (dB) | at least 20 | 43.4 | 25.7 | 24.2 | extracted | S10 | met |
| core X loop margin, worst of three (deg) | at least 60 | 75.9 | 70.3 | 76.2 | extracted | S10 | met |
| core DRC errors, LVS | 0, match | 0, match | | | layout | S10 | met |
| model f0 against transistors (%) | at most 3 | | | | | | not built yet |
| SAR bench failures, unknown outputs | 0, 0 | 0, 0 | | | logic | S10 | met |
| SAR flow violations and slack | 0, at least 0 | | | | | | not built yet |

Every whole-IP transient starts from a cold supply ramp through the 25 us
hold. No mismatch sample latches any more (design notes 2.14), and the
notch is 30 dB deep or more in every sample of S10, which meets its stretch
row.

f0 after calibration is given without mismatch. The untrimmed offsets of
the phase error row, which is not met, move the calibrated f0, and some
mismatch samples end outside 1.00 MHz +/-5 % (failing). The 3 % stretch
row is met only without mismatch. The band-pass offset over the 50 samples
is 38.6 mV sigma, with the comparator at 2.4 mV sigma, which sets the
phase error of 0.617 rad. A redesigned ddcc met the row in a scratch run
(0.073 rad) but failed the gain error, and was not installed (design notes
2.5).

The X loop row covers each DDCC+ cell and the signal-ground buffer alone
with its resistor load, and the three filter DDCC+ and the buffer inside
the whole IP, where vcm is a Y input of the filter DDCC+ and the return of
R1, R2 and R3 (design notes 2.17). While the IP is held at power-up, the
buffer's loop fails the 60-degree row at tt and fast and is not mended: the
scratch run of the in-IP loop deck in the review of the X loop change
(design notes 2.17) gives 55.0, 74.4 and 49.8 degrees at tt, slow and fast.
No bench measures the held state yet, and the finding stands in
`signoff/pending`.

Table 2 gives the figures of the project's own block benches.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| DDCC+ X error, worst pair, ddcc_highpass at +/-0.46 V (%) | 1.17 | 3.83 | 1.14 | S10, ddcc_range |
| DDCC+ X error, worst pair, ddcc_notch at +/-0.2 V (%) | 3.54 | 3.26 | 3.99 | S10, ddcc_range |
| DDCC+ X error, worst pair, ddcc_allpass at +/-0.2 V (%) | 2.63 | 2.26 | 2.96 | S10, ddcc_range |
| DDCC+ DC loop gain, 40 kOhm (dB) | 33.5 | 35.9 | 31.4 | S10, ddcc_range |
| Iz/Ix at 1 MHz, ddcc_notch, ddcc_highpass, ddcc_allpass | 1.0028, 1.0000, 1.0027 | 1.0027, 0.9981, 1.0026 | 1.0029, 1.0006, 1.0028 | S10, ddcc_transfer |
| Iz/Ix phase at 1 MHz, same order (deg) | 0.22, 0.83, 0.59 | 0.26, 0.96, 0.68 | 0.19, 0.70, 0.49 | S10, ddcc_transfer |
| Z output resistance over VCM +/-0.2 V, same order (MOhm) | 1.81, 1.83, 1.67 | 1.87, 1.89, 1.65 | 1.67, 1.69, 1.59 | S10, ddcc_transfer |
| X node capacitance Cx, same order (fF) | 62.3, 57.9, 164.0 | 64.8, 60.8, 172.2 | 59.3, 54.6, 154.3 | S10, ddcc_transfer |
| X follower crossover, cells alone, ddcc1, ddcc2, ddcc3, buffer (MHz) | 21.6, 30.9, 33.2, 35.9 | 22.6, 34.2, 36.6, 42.8 | 22.1, 29.8, 33.9, 33.4 | S10, xloop |
| X follower crossover in the IP, same order (MHz) | 17.6, 32.0, 26.5, 6.0 | 19.1, 37.8, 28.9, 6.2 | 17.4, 29.4, 26.9, 6.2 | S10, xloop |
| X loop margin in the IP, same order (deg) | 80.8, 73.2, 73.7, 70.6 | 81.1, 66.2, 72.2, 74.8 | 79.7, 76.9, 72.7, 66.5 | S10, xloop |
| X follower lag at 1 MHz, ddcc1, ddcc2, ddcc3, buffer (deg) | 2.54, 1.22, 0.71, 1.74 | 2.47, 1.01, 0.52, 1.63 | 2.45, 1.34, 0.77, 1.76 | S10, xloop |
| bias output current (uA), and times R against tt | 5.01, 1.002 | 4.47, 0.982 | 5.82, 1.033 | S10, startup |
| trim capacitance at codes 0, 1, 32, 63 (pF) | 5.37, 5.47, 8.43, 11.40 | 6.13, 6.24, 9.65, 13.05 | 4.67, 4.75, 7.31, 9.87 | S8, trim |
| trim f0 step, largest and smallest (%) | 1.78, 0.85 | 1.79, 0.85 | 1.77, 0.84 | S10, trim |
| comparator delay at 10 mV (ns) | 1.59 | 2.14 | 1.34 | S10, comparator |
| lowest all-pass and notch during calibration (V) | 0.99, 1.01 | 0.86, 0.67 | 1.12, 1.11 | S10, cal |
| kickback residual before the next strobe (mV) | -2.6 | -1.1 | | K2, kickback |
| ddcc_notch offset, one-sigma sum of the device groups (mV) | 22.5 | | | K2, offset_share |

Run S8 is `.ci/run` on commit bb9271c, whose trim bank is unchanged since.
The X error of ddcc_notch and ddcc_allpass, and of ddcc_highpass pair A at the
slow corner, misses the project's own 2 % limit after three attempts, and
stands in `signoff/pending` with its cause. The crossing corners are
recorded in doc/design_notes.rst, section 7.

The core layout (doc/core_layout.png) is 236.6 x 1003.0 um (0.237 mm2 in
S10). R1 and R2 are two 5 kOhm units each in one common-centroid row with a
dummy at each end, R3 is eight units beside them, and the input devices sit
in isolated p-wells inside a deep n-well. Each input pair sits in a section
with its tails and its Rs, drawn as eight chained strips, so every
pair-source node carries only 26 fF to 27 fF of extracted capacitance.
DDCC1 and DDCC2 are drawn from the same rows, DDCC2 with its larger X and
Z stage, and each has its drive-node compensation beside its NMOS mirror.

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
| strobe | input | comparator clock, rising at each rising zero crossing of the tone, needed only until done rises |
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

The strobe is needed only until done rises, and should be stopped then.
Each strobe edge kicks the band-pass node through the comparator, and with
the strobe left running the band-pass THD at 200 mVpp is several times
that of Table 1, which is taken with the strobe stopped (still within 1 %
at the slow corner). The supply current of Table 1 is taken with the
strobe running.

The code is found once, after reset, and is then held, so it does not
track temperature. Under a held code f0 moves with temperature (the
poly resistors alone move it by about 6 % over -40 C to 85 C), and a
calibration made at one end of the temperature range leaves f0 outside
1.00 MHz +/-5 % at the other end.

If vcm falls below about 0.7 V at any time, the top holds the filter as the
hold input does until vcm has recovered. A calibration that such a fault
interrupts can end on a wrong code without any sign at the ports. The
calibration must therefore be run again after a supply or vcm fault, and
after a large change of temperature.

Every figure of this datasheet is taken with the loads in the next table,
which are the most that the outputs may drive. Notch, all-pass and
high-pass are the X nodes of the current conveyors, whose follower loops
lose phase margin with capacitance. The bandwidth of those followers makes
the high-pass and notch outputs fall below the ideal response above 5 f0.
Low-pass and band-pass are the integrating nodes, so any load there moves
f0 and Q unless it is connected during calibration.

| Output | Maximum load |
|---|---|
| notch, allpass, highpass | 20 fF of gate load each |
| lowpass, bandpass | 50 fF of gate load each, connected during calibration |
| cmp | 10 fF |

## 5. Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file: ddcc, ddcc_notch, ddcc_allpass, ddcc_highpass, core, trim, bias, comparator, aldquad |
| rtl | sar_cal, its d_cosim wrapper and its Icarus testbench |
| benches | ngspice testbenches and the calibration bench script |
| aldquad | measurement code: f0 and Q fit, gain error, notch depth, THD, supply current |
| tests | measurement tests, and planted faults in tests/faults |
| layout | klayout.db script of the core and the Tcl that draws its devices with Magic |
| signoff | sign-off configurations (aldquad of kind models, core of kind analog), locked limits and the list of open items |
| doc | design review and design notes |
