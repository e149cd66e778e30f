trim bank capacitance against code at 1 MHz
* ==========================================================================
* trim.sp  trim bank capacitance steps and plate swing
* ==========================================================================

.include ../cells/trim.spice

* ------------------------------------------------------------
* ---- Supply and drive ----
* ------------------------------------------------------------

vsupply  vdd      0      dc {vdd}

* top at VCM with the calibration-peak swing of the lp node
vtop     drive    0      dc {0.67*vdd} ac 1 sin({0.67*vdd} 0.46 1meg)
rtop     drive    top    1k

vcode0   source0  0      dc 0
vcode1   source1  0      dc 0
vcode2   source2  0      dc 0
vcode3   source3  0      dc 0
vcode4   source4  0      dc 0
vcode5   source5  0      dc 0
rcode0   source0  code0  1k
rcode1   source1  code1  1k
rcode2   source2  code2  1k
rcode3   source3  code3  1k
rcode4   source4  code4  1k
rcode5   source5  code5  1k

xdut top code0 code1 code2 code3 code4 code5 vdd 0 trim

.control
set num_threads=1

op
let supply = v(vdd)
set high = "$&supply"

* ------------------------------------------------------------
* ---- Capacitance at every code ----
* ------------------------------------------------------------

setplot const
let caps = vector(64)*0
let losses = vector(64)*0
let n = 0
while n < 64
  let k = 0
  while k < 6
    let bit = floor(n/2^k) - 2*floor(n/2^(k+1))
    if bit > 0.5
      alter vcode$&k dc = $high
    else
      alter vcode$&k dc = 0
    end
    let k = k + 1
  end

  * Stale strings must not survive a failed analysis.
  set cap_value = "0"
  set loss_value = "0"
  ac lin 1 1meg 1meg
  let admittance = -vtop#branch/v(top)
  let cap_now = imag(admittance)/(2*pi*1e6)*1e12
  let loss_now = 1e3*real(admittance)/imag(admittance)
  set cap_value = "$&cap_now"
  set loss_value = "$&loss_now"

  setplot const
  destroy all
  let caps[$&n] = $cap_value
  let losses[$&n] = $loss_value
  let n = n + 1
end

* ------------------------------------------------------------
* ---- Figures ----
* ------------------------------------------------------------

let measured = 64*mean(caps gt 0)
if measured < 64
  echo "trim: only $&measured of 64 codes measured, no figures printed"
  quit 1
end

let c0 = caps[0]
let c1 = caps[1]
let c32 = caps[32]
let c63 = caps[63]
let steps = 100*(caps[1,63]/caps[0,62] - 1)
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let ratio = c63/c0
let loss_max = vecmax(abs(losses))
echo "c0_pf = $&c0"
echo "c1_pf = $&c1"
echo "c32_pf = $&c32"
echo "c63_pf = $&c63"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "range_ratio = $&ratio"
echo "loss_max_mrad = $&loss_max"

* ------------------------------------------------------------
* ---- Floating plates at code 0 ----
* ------------------------------------------------------------

let k = 0
while k < 6
  alter vcode$&k dc = 0
  let k = k + 1
end
option noinit
save v(xdut.plate0) v(xdut.plate1) v(xdut.plate2) v(xdut.plate3) v(xdut.plate4) v(xdut.plate5)
tran 2n 20u

let plate_min = 10
let k = 0
while k < 6
  let lowest = vecmin(v(xdut.plate$&k))
  if lowest < plate_min
    let plate_min = lowest
  end
  let k = k + 1
end
if plate_min > 9
  echo "trim: plate transient missing"
  quit 1
end
echo "plate_min_v = $&plate_min"
.endc

.end
