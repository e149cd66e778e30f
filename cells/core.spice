* ==========================================================================
* core.spice  three DDCC+ biquad core with R1, R2, R3
* ==========================================================================

.subckt core vin vcm notch allpass highpass lp bp ibias1 ibias2 ibias3 vdd vss

* --------------------------------------------------------------------------
* Current conveyors
* --------------------------------------------------------------------------
* Each DDCC+ has a cell of its own, with the compensation of its load.
*               y1     y2    y3    x         z    ibias   supplies
xddcc1          vin    bp    vcm   notch     lp   ibias1  vdd vss  ddcc_notch
xddcc2          bp     vin   bp    allpass   lp   ibias2  vdd vss  ddcc_allpass
xddcc3          notch  lp    vcm   highpass  bp   ibias3  vdd vss  ddcc_highpass

* --------------------------------------------------------------------------
* Resistors to signal ground
* --------------------------------------------------------------------------
* Every resistor is built of one unit, 5.0 kOhm at tt with its two heads
* (w = 1.41 um, l = 20.5 um). R1 and R2 take two units in series each, so
* that they can sit in one ABBA row, and R3 takes eight, so the 4:1 ratio
* holds through the heads and the corners.
xr1a            notch     r1        vss  sky130_fd_pr__res_high_po_1p41 l=20.5
xr1b            r1        vcm       vss  sky130_fd_pr__res_high_po_1p41 l=20.5
xr2a            allpass   r2        vss  sky130_fd_pr__res_high_po_1p41 l=20.5
xr2b            r2        vcm       vss  sky130_fd_pr__res_high_po_1p41 l=20.5
xr3a            highpass  r3a       vss  sky130_fd_pr__res_high_po_1p41 l=20.5
xr3b            r3a       r3b       vss  sky130_fd_pr__res_high_po_1p41 l=20.5
xr3c            r3b       r3c       vss  sky130_fd_pr__res_high_po_1p41 l=20.5
xr3d            r3c       r3d       vss  sky130_fd_pr__res_high_po_1p41 l=20.5
xr3e            r3d       r3e       vss  sky130_fd_pr__res_high_po_1p41 l=20.5
xr3f            r3e       r3f       vss  sky130_fd_pr__res_high_po_1p41 l=20.5
xr3g            r3f       r3g       vss  sky130_fd_pr__res_high_po_1p41 l=20.5
xr3h            r3g       vcm       vss  sky130_fd_pr__res_high_po_1p41 l=20.5

.ends core
