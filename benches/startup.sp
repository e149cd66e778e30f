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
xload1    load1   load1   0       0    sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xload2    ibias2  ibias2  0       0    sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xload3    ibias3  ibias3  0       0    sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xload4    ibias4  ibias4  0       0    sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xload5    ibias5  ibias5  0       0    sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ------------------------------------------------------------
* Filter resistor unit
* ------------------------------------------------------------

* The unit sees about the voltage of one degeneration unit in the core.
vunit     unit    0       20m
xunit     unit    0       0    sky130_fd_pr__res_high_po_1p41 l=42.2

* Gear integration, because trapezoidal ringing in the meter current
* stays near 10 % long after the node voltages have settled.
.option method=gear

.control
set num_threads=1
save v(vdd) v(vref) v(xbias.degen) i(vmeter) i(vsupply) i(vunit)

* ------------------------------------------------------------
* Fast then slow ramp
* ------------------------------------------------------------

* The reference current is that of the beta-multiplier core, read across
* its two-unit degeneration resistor.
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

  let runit = -20m / i(vunit)[last]
  let core = v(xbias.degen) / (2 * runit)
  let output = i(vmeter)

  * Settling is the last exit from the 5 % band around the final current.
  let core_final = core[last]
  let core_deviation = abs(core / core_final - 1)
  meas tran tcore when core_deviation=0.05 cross=last
  let settle = (tcore - t90) / 1u
  if settle < 0
    let settle = 0
  end

  let output_final = output[last]
  let output_deviation = abs(output / output_final - 1)
  meas tran toutput when output_deviation=0.05 cross=last
  let output_settle = (toutput - t90) / 1u
  if output_settle < 0
    let output_settle = 0
  end

  let iref = core_final / 1u
  let ibias = output_final / 1u
  let vreference = v(vref)[last]
  let idd = -i(vsupply)[last] / 1u
  echo "iref_ua = $&iref"
  echo "settle_us = $&settle"
  echo "ibias_ua = $&ibias"
  echo "ibias_settle_us = $&output_settle"
  echo "vref_v = $&vreference"
  echo "idd_ua = $&idd"
end

* ------------------------------------------------------------
* Current times unit resistance against tt
* ------------------------------------------------------------

* 50.0 mV is the 5.0 uA output times the 10.0 kOhm unit at tt.
let ratio = ibias * 1u * runit / 50.0m
let unit_kohm = runit / 1k
echo "ibias_r_ratio = $&ratio"
echo "runit_kohm = $&unit_kohm"
.endc

.end
