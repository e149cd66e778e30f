thd  aldquad band-pass THD with 200 mVpp at f0
* ==========================================================================
* thd.sp  band-pass THD with 200 mVpp at f0
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Supply and tone
* --------------------------------------------------------------------------
vsupply   vdd      0      {vdd}
vtone     tone     vcm    dc 0 ac 1 sin(0 0.1 1meg)
rtone     tone     vin    1k
vstrobe   strobes  0      0
rstrobe   strobes  strobe 1k

* --------------------------------------------------------------------------
* Code 8
* --------------------------------------------------------------------------
* Code 8 brings f0 near 1 MHz at the slow corner, where this row is judged.
vcode     high     0      {vdd}
rcode0    code0    0      1k
rcode1    code1    0      1k
rcode2    code2    0      1k
rcode3    code3    high   1k
rcode4    code4    0      1k
rcode5    code5    0      1k

xdut      vin notch allpass lowpass bandpass highpass vcm strobe cmp
+         code0 code1 code2 code3 code4 code5 hold vdd 0  aldquad
rhold     hold     0      1k

* --------------------------------------------------------------------------
* Next-stage gate loads
* --------------------------------------------------------------------------
cnotch    notch     0  20f
callpass  allpass   0  20f
chighpass highpass  0  20f
clowpass  lowpass   0  50f
cband     bandpass  0  50f
ccmp      cmp       0  10f

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* The DC equations also hold clipped solutions. The operating point starts
* from these nodesets, and the post script fails unless every filter node
* lies within 0.25 V of vcm.
.nodeset v(lowpass)={0.67*vdd} v(bandpass)={0.67*vdd} v(notch)={0.67*vdd}
+ v(allpass)={0.67*vdd} v(highpass)={0.67*vdd} v(vcm)={0.67*vdd}

.control
* Gmin stepping can land on a clipped solution with a filter node near a
* rail. The AC run keeps its own operating point (keepopinfo). When a
* filter node lies more than 0.25 V from vcm there, the run is repeated
* with Newton iteration from the nodesets and no gmin stepping, with
* source stepping as its fallback. The operating point of the last run goes to
* op.txt, and that of the transient to tran_op.txt, for the post script.
set wr_singlescale
set wr_vecnames
option keepopinfo
ac dec 400 300k 3meg
let response = (v(bandpass) - v(vcm)) / (v(vin) - v(vcm))
meas ac phase_zero_hz when vp(response)=0
set tone_hz = "$&phase_zero_hz"
setplot previous
let clipped = (abs(v(lowpass) - v(vcm)) gt 0.25) or (abs(v(bandpass) - v(vcm)) gt 0.25)
+ or (abs(v(notch) - v(vcm)) gt 0.25) or (abs(v(allpass) - v(vcm)) gt 0.25)
+ or (abs(v(highpass) - v(vcm)) gt 0.25)
if clipped
  option gminsteps=0
  ac dec 400 300k 3meg
  let response = (v(bandpass) - v(vcm)) / (v(vin) - v(vcm))
  meas ac phase_zero_hz when vp(response)=0
  set tone_hz = "$&phase_zero_hz"
  setplot previous
end
print v(lowpass) v(bandpass) v(notch) v(allpass) v(highpass) v(vcm) > op.txt

* tone at the band-pass phase zero
alter @vtone[sin] = [ 0 0.1 $tone_hz ]

* 20 us to settle, then 10 cycles for the FFT
save v(bandpass) v(vin) v(vcm) v(lowpass) v(notch) v(allpass) v(highpass)
tran 2n 30u 0 2n
wrdata thd.txt v(bandpass) v(vin) v(vcm)

* operating point of the transient
let level = v(lowpass)[0]
echo "v(lowpass) = $&level" > tran_op.txt
let level = v(bandpass)[0]
echo "v(bandpass) = $&level" >> tran_op.txt
let level = v(notch)[0]
echo "v(notch) = $&level" >> tran_op.txt
let level = v(allpass)[0]
echo "v(allpass) = $&level" >> tran_op.txt
let level = v(highpass)[0]
echo "v(highpass) = $&level" >> tran_op.txt
let level = v(vcm)[0]
echo "v(vcm) = $&level" >> tran_op.txt
.endc
.end
