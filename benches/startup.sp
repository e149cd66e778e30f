Bias start-up from fast and slow supply ramps
* ==========================================================================
* startup.sp  Bias start-up and settling on supply ramps
* ==========================================================================

.include ../cells/bias.spice

* ------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------

.param ramp = 1u

vsupply   supply  0       pwl(0 0 {ramp} {vdd})
rsupply   supply  vdd     1

* ------------------------------------------------------------
* Bias with DDCC+ diode loads
* ------------------------------------------------------------

xbias     ibias1  ibias2  ibias3  ibias4  ibias5  vref  vdd  0  bias

vmeter    ibias1  load1   0
xload1    load1   load1   0       0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2    ibias2  ibias2  0       0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3    ibias3  ibias3  0       0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4    ibias4  ibias4  0       0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5    ibias5  ibias5  0       0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------
* Resistor unit of the reference string
* ------------------------------------------------------------

vunit     unit    0       1
xunit     unit    0       0    sky130_fd_pr__res_high_po w=1 l=29.6

* Gear integration, because trapezoidal ringing in the meter current
* stays near 10 % long after the node voltages have settled.
.option method=gear

.control
set num_threads=1
save v(vdd) v(vref) i(vmeter) i(vsupply) i(vunit)

* ------------------------------------------------------------
* Fast then slow ramp
* ------------------------------------------------------------

foreach tramp 1u 100u
  alterparam ramp = $tramp
  reset
  let tstop = $tramp + 40u
  let tmax = tstop / 2000
  tran 10n $&tstop 0 $&tmax

  let last = length(time) - 1
  let vfinal = v(vdd)[last]
  let v90 = 0.9 * vfinal
  meas tran t90 when v(vdd)=$&v90 rise=1

  * Settling is the last exit from the 5 % band around the final current.
  let ifinal = i(vmeter)[last]
  let deviation = abs(i(vmeter) / ifinal - 1)
  meas tran tband when deviation=0.05 cross=last
  let settle = (tband - t90) / 1u
  if settle < 0
    let settle = 0
  end

  let iref = ifinal / 1u
  let vreference = v(vref)[last]
  let idd = -i(vsupply)[last] / 1u
  echo "iref_ua = $&iref"
  echo "settle_us = $&settle"
  echo "vref_v = $&vreference"
  echo "idd_ua = $&idd"
end

* ------------------------------------------------------------
* Current times unit resistance against tt
* ------------------------------------------------------------

* 50.5 mV is 5.05 uA times the 10.0 kOhm unit at tt.
let runit = -1 / i(vunit)[last]
let ratio = iref * 1u * runit / 50.5m
echo "iref_r_ratio = $&ratio"
.endc

.end
