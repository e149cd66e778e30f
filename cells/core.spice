* ==========================================================================
* core.spice  three DDCC+ biquad core with R1, R2, R3
* ==========================================================================

.subckt core vin vcm notch allpass highpass lp bp ibias1 ibias2 ibias3 vdd vss

* --------------------------------------------------------------------------
* Current conveyors
* --------------------------------------------------------------------------
* DDCC3 drives the 40 kOhm R3 and has its own compensation.
*               y1     y2    y3    x         z    ibias   supplies
xddcc1          vin    bp    vcm   notch     lp   ibias1  vdd vss  ddcc
xddcc2          bp     vin   bp    allpass   lp   ibias2  vdd vss  ddcc
xddcc3          notch  lp    vcm   highpass  bp   ibias3  vdd vss  ddcc_highpass

* --------------------------------------------------------------------------
* Resistors to signal ground
* --------------------------------------------------------------------------
* One unit is w = 1 um, l = 29.6 um, 10.0 kOhm at tt with its two heads.
* R3 is four units in series, so the 4:1 ratio holds through the head
* resistance and the corners.
xr1             notch     vcm   vss  sky130_fd_pr__res_high_po w=1 l=29.6
xr2             allpass   vcm   vss  sky130_fd_pr__res_high_po w=1 l=29.6
xr3a            highpass  r3ab  vss  sky130_fd_pr__res_high_po w=1 l=29.6
xr3b            r3ab      r3bc  vss  sky130_fd_pr__res_high_po w=1 l=29.6
xr3c            r3bc      r3cd  vss  sky130_fd_pr__res_high_po w=1 l=29.6
xr3d            r3cd      vcm   vss  sky130_fd_pr__res_high_po w=1 l=29.6

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cwnotch         notch     vss   4f
cwallpass       allpass   vss   4f
cwhighpass      highpass  vss   4f
cwlp            lp        vss   10f
cwbp            bp        vss   10f
cwvcm           vcm       vss   15f

.ends core
