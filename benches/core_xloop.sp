core_xloop  X follower loops of the three DDCC+ inside the drawn core
* ==========================================================================
* core_xloop.sp  X follower loops of the core's DDCC+
* ==========================================================================
.include ../cells/core.spice

* --------------------------------------------------------------------------
* Supply and signal ground
* --------------------------------------------------------------------------
vsupply   vdd      0      {vdd}
vcm       vcm      0      {0.67*vdd}

* --------------------------------------------------------------------------
* Three cores, one for each DDCC+
* --------------------------------------------------------------------------
* Each core has its Z outputs lp and bp held at vcm, which breaks the two
* integrator loops, so every DDCC+ is a follower of its Y inputs with R1,
* R2 or R3 as its X load. The test signal drives y2 of one DDCC+ (bp for
* DDCC1, vin for DDCC2, lp for DDCC3). The tone input sees 1 kOhm as in the
* other benches, and the bias is 5 uA as in core_notch.
vtone1     tone1      vcm      0
rtone1     tone1      vin1     1k
vlowpass1  lowpass1   vcm      0
vbandpass1 bandpass1  vcm      dc 0 ac 1
ibias11    vdd        ibias11  5u
ibias12    vdd        ibias12  5u
ibias13    vdd        ibias13  5u
xcore1     vin1 vcm notch1 allpass1 highpass1 lowpass1 bandpass1 ibias11 ibias12 ibias13 vdd 0 core

vtone2     tone2      vcm      dc 0 ac 1
rtone2     tone2      vin2     1k
vlowpass2  lowpass2   vcm      0
vbandpass2 bandpass2  vcm      0
ibias21    vdd        ibias21  5u
ibias22    vdd        ibias22  5u
ibias23    vdd        ibias23  5u
xcore2     vin2 vcm notch2 allpass2 highpass2 lowpass2 bandpass2 ibias21 ibias22 ibias23 vdd 0 core

vtone3     tone3      vcm      0
rtone3     tone3      vin3     1k
vlowpass3  lowpass3   vcm      dc 0 ac 1
vbandpass3 bandpass3  vcm      0
ibias31    vdd        ibias31  5u
ibias32    vdd        ibias32  5u
ibias33    vdd        ibias33  5u
xcore3     vin3 vcm notch3 allpass3 highpass3 lowpass3 bandpass3 ibias31 ibias32 ibias33 vdd 0 core

* next-stage gate loads
cnotch1    notch1     0        20f
callpass1  allpass1   0        20f
chighpass1 highpass1  0        20f
cnotch2    notch2     0        20f
callpass2  allpass2   0        20f
chighpass2 highpass2  0        20f
cnotch3    notch3     0        20f
callpass3  allpass3   0        20f
chighpass3 highpass3  0        20f

* --------------------------------------------------------------------------
* Analysis
* --------------------------------------------------------------------------
* With H = -Vx/Vy2 the loop gain is T = H/(1 - H). y2 sits on the same
* side of the fold as x, so H carries the common-mode part of the pair
* currents as the loop does, and T is that of the loop while pair A
* matches pair B. A y1 drive counts that part with the wrong sign, which
* a slow NMOS mirror (the low-offset ddcc) turns into a crossover up to a
* third too high and a margin up to 26 degrees too low. Far below
* crossover H is within a percent of one, so T is ill-conditioned there
* and only the crossover and its phase are used.
.control
set num_threads=1
option keepopinfo
ac dec 40 10k 1g
set acplot = $curplot
setplot previous
foreach node notch1 allpass1 highpass1 notch2 allpass2 highpass2 notch3 allpass3 highpass3
  let level = v($node) - v(vcm)
  echo "op_$node = $&level"
  if abs(level) > 0.25
    echo "error: core_xloop: $node sits $&level V from vcm, so the follower is not at its operating point"
    quit 1
  end
end
setplot $acplot

let h1 = -v(notch1)/v(bandpass1)
let h2 = -v(allpass2)/v(vin2)
let h3 = -v(highpass3)/v(lowpass3)
let tdb1 = db(h1/(1 - h1))
let tdb2 = db(h2/(1 - h2))
let tdb3 = db(h3/(1 - h3))
let tph1 = 180/pi*cph(h1/(1 - h1))
let tph2 = 180/pi*cph(h2/(1 - h2))
let tph3 = 180/pi*cph(h3/(1 - h3))

* A loop gain that peaks can cross 0 dB more than once, so the first and
* the last crossing are both taken.
meas ac ugf1 when tdb1=0 fall=1
meas ac ugf2 when tdb2=0 fall=1
meas ac ugf3 when tdb3=0 fall=1
meas ac ugf1last when tdb1=0 fall=last
meas ac ugf2last when tdb2=0 fall=last
meas ac ugf3last when tdb3=0 fall=last
meas ac phase1 find tph1 at=ugf1
meas ac phase2 find tph2 at=ugf2
meas ac phase3 find tph3 at=ugf3
meas ac phase1last find tph1 at=ugf1last
meas ac phase2last find tph2 at=ugf2last
meas ac phase3last find tph3 at=ugf3last

* phases wrapped into -270 to +90 degrees before the margin is taken
let pm1 = 180 + phase1 - 360 * floor((phase1 + 270) / 360)
let pm2 = 180 + phase2 - 360 * floor((phase2 + 270) / 360)
let pm3 = 180 + phase3 - 360 * floor((phase3 + 270) / 360)
let pm1last = 180 + phase1last - 360 * floor((phase1last + 270) / 360)
let pm2last = 180 + phase2last - 360 * floor((phase2last + 270) / 360)
let pm3last = 180 + phase3last - 360 * floor((phase3last + 270) / 360)
if pm1last < pm1
  let pm1 = pm1last
end
if pm2last < pm2
  let pm2 = pm2last
end
if pm3last < pm3
  let pm3 = pm3last
end
let pm = pm1
if pm2 < pm
  let pm = pm2
end
if pm3 < pm
  let pm = pm3
end
let fu1 = ugf1last/1e6
let fu2 = ugf2last/1e6
let fu3 = ugf3last/1e6

echo "pm_deg = $&pm"
echo "ddcc1_pm_deg = $&pm1"
echo "ddcc2_pm_deg = $&pm2"
echo "ddcc3_pm_deg = $&pm3"
echo "ddcc1_ugf_mhz = $&fu1"
echo "ddcc2_ugf_mhz = $&fu2"
echo "ddcc3_ugf_mhz = $&fu3"
.endc

.end
