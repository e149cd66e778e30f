# ==========================================================================
# cal.py  whole-IP calibration from power-up, then AC at the code
# ==========================================================================

import math
import os
from pathlib import Path

from aldquad import measure, ngspice, post

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
VDD = float(os.environ["SIGNOFF_VDD"])

RAMP_US = 2.0            # supply ramp, 0 to vdd
RESET_LOW_US = 25.0      # minimum reset-low time after the supply passes 90 %
WINDOW_US = 62.0         # calibration window after reset release
SETTLE_US = 8.0          # tone and strobe off, 12 time constants of the pole pair
RELEASE_US = 0.9 * RAMP_US + RESET_LOW_US
QUIET_US = math.ceil(RELEASE_US + WINDOW_US)
STOP_US = QUIET_US + SETTLE_US
STROBES = int(QUIET_US - 3)

CIRCUIT = f"""
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
.include "{ROOT}/cells/aldquad.spice"

xdut      vin notch allpass lowpass bandpass highpass vcm strobe cmp
+         code0 code1 code2 code3 code4 code5 hold vdd 0  aldquad

cnotch    notch     0  20f
callpass  allpass   0  20f
chighpass highpass  0  20f
clowpass  lowpass   0  50f
cband     bandpass  0  50f

* The DC equations also hold clipped solutions. The operating point starts
* from these nodesets, and the AC control block checks it.
.nodeset v(lowpass)={{0.67*vdd}} v(bandpass)={{0.67*vdd}} v(notch)={{0.67*vdd}}
+ v(allpass)={{0.67*vdd}} v(highpass)={{0.67*vdd}} v(vcm)={{0.67*vdd}}
"""

# --------------------------------------------------------------------------
# Calibration transient
# --------------------------------------------------------------------------
# The run starts at time zero with every node and capacitor at 0 V (uic),
# so the power-up state of the filter is part of the calibration. After the
# window, tone and strobe stop at a whole tone period and the filter
# settles, so the levels at the end are those of the calibrated filter at
# rest. The AC deck forces them when its own operating point is rejected.
TRANSIENT = f"""cal  aldquad calibration from power-up
{CIRCUIT}
vsupply   vdd      0      pwl(0 0 {RAMP_US}u {VDD})
btone     tone     vcm    v = time < {QUIET_US}u ? 0.2 * sin(2 * pi * 1e6 * time) : 0
rtone     tone     vin    1k
vstrobe   strobes  0      pulse(0 {VDD} 2.999u 2n 2n 498n 1u {STROBES})
rstrobe   strobes  strobe 1k
vreset    resets   0      pwl(0 0 {RELEASE_US - 0.001}u 0 {RELEASE_US + 0.001}u {VDD})
vhold     holds    0      pwl(0 0 {RAMP_US}u {VDD} {RELEASE_US - 0.001}u {VDD} {RELEASE_US + 0.001}u 0)
rhold     holds    hold   1k

* SAR in the loop
aclock    [strobe resets cmp]  [clockd resetd cmpd]  toDigital
.model toDigital adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1n fall_delay=1n)
asar      [clockd resetd cmpd]  [doned sar5 sar4 sar3 sar2 sar1 sar0]  sar
.model sar d_cosim(simulation="{ROOT}/build/sar_cosim.so" delay=1n)
adrive    [doned sar5 sar4 sar3 sar2 sar1 sar0]  [done codes5 codes4 codes3 codes2 codes1 codes0]  toAnalog
.model toAnalog dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=2n t_fall=2n)
rcode0    codes0   code0  1k
rcode1    codes1   code1  1k
rcode2    codes2   code2  1k
rcode3    codes3   code3  1k
rcode4    codes4   code4  1k
rcode5    codes5   code5  1k
ccmp      cmp      0      10f

.control
save done code0 code1 code2 code3 code4 code5 lowpass bandpass vcm allpass notch
tran 5n {STOP_US}u 0 20n uic
meas tran done_at when v(done)={VDD / 2} rise=1
let done_us = done_at * 1e6 - {RELEASE_US}
print done_us
meas tran allpass_min min v(allpass) from={RELEASE_US}u to={RELEASE_US + WINDOW_US - 0.5}u
meas tran notch_min min v(notch) from={RELEASE_US}u to={RELEASE_US + WINDOW_US - 0.5}u
let code = 0
let bit = 0
while bit < 6
  meas tran level find v(code$&bit) at={(RELEASE_US + WINDOW_US - 0.5) * 1e-6}
  if level > {VDD / 2}
    let code = code + 2 ^ bit
  end
  let bit = bit + 1
end
print code

* Levels at rest and their drift over the last 2 us
let last = length(time) - 1
let level = v(lowpass)[last]
echo "lowpass_up = $&level"
let drift = vecmax((time ge {STOP_US - 2}u) * abs(v(lowpass) - level))
echo "lowpass_drift = $&drift"
let level = v(bandpass)[last]
echo "bandpass_up = $&level"
let drift = vecmax((time ge {STOP_US - 2}u) * abs(v(bandpass) - level))
echo "bandpass_drift = $&drift"
let level = v(vcm)[last]
echo "vcm_up = $&level"
.endc
.end
"""

# --------------------------------------------------------------------------
# AC search and AC at the calibrated code
# --------------------------------------------------------------------------
# The search tries each bit from the MSB and keeps it while the band-pass
# phase at 1 MHz is positive, the sign chain that the SAR follows. Gmin
# stepping can land on a clipped solution with a filter node near a rail.
# Every AC run keeps its own operating point (keepopinfo), which is checked
# on the five filter nodes and, if clipped, found again without gmin
# stepping. A search step still clipped then is counted.
#
# The final AC run also rejects a transient operating point, which ngspice
# takes when gmin and source stepping both fail and which need not solve
# the DC equations (the marker source reads 1 there). When both tries are
# rejected, low-pass, band-pass and vcm are forced at DC, through chokes
# that stay above 0.6 TOhm across the sweep, to the levels at rest at the
# end of the calibration transient. The forced point is accepted only when
# every forcing current stays below 100 nA, so that it solves the unforced
# circuit. Only an accepted point goes to op.txt for the post script.
CLIPPED = " or ".join(f"(abs(v({node}) - v(vcm)) gt 0.25)" for node in post.OUTPUTS)
REJECTED = f"(v(marker) gt 0.5) or {CLIPPED}"

ACDECK = """cal_ac  aldquad code search by AC and AC at the calibrated code
{circuit}
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0
vsupply   vdd      0      {vdd}
vtone     tone     vcm    dc 0 ac 1
rtone     tone     vin    1k
vstrobe   strobe   0      0
rhold     hold     0      1k
vcode0    code0    0      {{bit0 * vdd}}
vcode1    code1    0      {{bit1 * vdd}}
vcode2    code2    0      {{bit2 * vdd}}
vcode3    code3    0      {{bit3 * vdd}}
vcode4    code4    0      {{bit4 * vdd}}
vcode5    code5    0      {{bit5 * vdd}}

vmarker   marker   0      dc 0 pwl(0 1 1 1)

* DC forcing of the integrating nodes and vcm
vforcelp  forcelp   0         dc {lowpass_up}
lforcelp  forcelp   forcelpr  1meg        $ 0.63 TOhm at 100 kHz
rforcelp  forcelpr  lowpass   1e12        $ open, 1 Ohm when closed
vforcebp  forcebp   0         dc {bandpass_up}
lforcebp  forcebp   forcebpr  1meg        $ 0.63 TOhm at 100 kHz
rforcebp  forcebpr  bandpass  1e12        $ open, 1 Ohm when closed
vforcecm  forcecm   0         dc {vcm_up}
lforcecm  forcecm   forcecmr  1meg        $ 0.63 TOhm at 100 kHz
rforcecm  forcecmr  vcm       1e12        $ open, 1 Ohm when closed

* A netlist option, because reset clears those set in the control block.
.option keepopinfo

.control
set wr_singlescale
set wr_vecnames
let ideal_code = 0
let clipped_steps = 0
let phase = 0
let bit = 5
while bit >= 0
  alterparam bit$&bit = 1
  reset
  ac lin 1 1meg 1meg
  let const.phase = ph((v(bandpass) - v(vcm)) / (v(vin) - v(vcm)))
  setplot previous
  let clipped = {clipped}
  if clipped
    option gminsteps=0
    ac lin 1 1meg 1meg
    let const.phase = ph((v(bandpass) - v(vcm)) / (v(vin) - v(vcm)))
    setplot previous
    let clipped = {clipped}
    if clipped
      let const.clipped_steps = const.clipped_steps + 1
    end
  end
  if const.phase > 0
    let const.ideal_code = const.ideal_code + 2 ^ bit
  else
    alterparam bit$&bit = 0
  end
  let const.bit = const.bit - 1
end
print const.ideal_code
print const.clipped_steps
{final}
reset
ac dec 200 100k 10meg
wrdata cal_ac.txt v(bandpass) v(vin) v(vcm)
setplot previous
let rejected = {rejected}
if rejected
  option gminsteps=0
  ac dec 200 100k 10meg
  wrdata cal_ac.txt v(bandpass) v(vin) v(vcm)
  setplot previous
  let rejected = {rejected}
end

* Forced fallback
if rejected
  alter rforcelp = 1
  alter rforcebp = 1
  alter rforcecm = 1
  option gminsteps=1
  ac dec 200 100k 10meg
  set forced = $curplot
  setplot previous
  let force_lp = i(vforcelp)
  let force_bp = i(vforcebp)
  let force_cm = i(vforcecm)
  echo "levels at rest: lowpass {lowpass_up} V, bandpass {bandpass_up} V, vcm {vcm_up} V"
  echo "drift over the last 2 us: lowpass {lowpass_drift} V, bandpass {bandpass_drift} V"
  echo "forcing currents: lowpass $&force_lp A, bandpass $&force_bp A, vcm $&force_cm A"
  let rejected = {rejected}
  + or (abs(v(lowpass) - {lowpass_up}) gt 1m) or (abs(v(bandpass) - {bandpass_up}) gt 1m)
  + or (abs(force_lp) ge 100n) or (abs(force_bp) ge 100n) or (abs(force_cm) ge 100n)
  if rejected
    echo "error: the forced operating point is rejected"
  else
    setplot $forced
    wrdata cal_ac.txt v(bandpass) v(vin) v(vcm)
    setplot previous
  end
end

if rejected
  echo "error: no operating point accepted, op.txt is not written"
else
  print v(lowpass) v(bandpass) v(notch) v(allpass) v(highpass) v(vcm) > op.txt
end
.endc
.end
"""


def main():
    log = ngspice.simulate(FOLDER, "cal_tran", TRANSIENT)
    done_us, code = ngspice.figure(log, "done_us"), int(ngspice.figure(log, "code"))
    allpass_min, notch_min = ngspice.figure(log, "allpass_min"), ngspice.figure(log, "notch_min")
    rest = {name: ngspice.figure(log, name) for name in ("lowpass_up", "lowpass_drift", "bandpass_up", "bandpass_drift", "vcm_up")}

    final = "\n".join(f"alterparam bit{bit} = {code >> bit & 1}" for bit in range(6))
    log = ngspice.simulate(FOLDER, "cal_ac", ACDECK.format(circuit=CIRCUIT, vdd=VDD, final=final, clipped=CLIPPED,
                                           rejected=REJECTED, **rest))
    ideal = int(ngspice.figure(log, "const.ideal_code"))
    clipped_steps = int(ngspice.figure(log, "const.clipped_steps"))
    if clipped_steps:
        raise measure.MeasureError(f"{clipped_steps} steps of the AC code search stayed on a clipped operating point")
    fit = post.cal(FOLDER)

    print(f"done_us = {done_us:.4g}")
    print(f"code = {code}")
    print(f"ideal_code = {ideal}")
    print(f"code_error = {abs(code - ideal)}")
    print(f"allpass_min_v = {allpass_min:.4g}")
    print(f"notch_min_v = {notch_min:.4g}")
    print(f"f0_mhz = {fit['f0_mhz']:.5g}")
    print(f"q = {fit['q']:.4g}")


if __name__ == "__main__":
    ngspice.run(main)
