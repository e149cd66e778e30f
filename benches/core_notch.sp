core_notch  AC of the drawn core's notch output with fixed integrating capacitors
* ==========================================================================
* core_notch.sp  notch depth of the core alone
* ==========================================================================
.include ../cells/core.spice

* --------------------------------------------------------------------------
* Supply, signal ground and tone
* --------------------------------------------------------------------------
* vcm comes from a source behind 10 Ohm, which stands in for the buffer's
* output resistance at 1 MHz.
vsupply   vdd      0      {vdd}
vref      vref     0      {0.67*vdd}
rref      vref     vcm    10
vtone     tone     vcm    dc 0 ac 1
rtone     tone     vin    1k

* --------------------------------------------------------------------------
* Bias currents
* --------------------------------------------------------------------------
ibias1    vdd      ibias1 5u
ibias2    vdd      ibias2 5u
ibias3    vdd      ibias3 5u

xdut      vin vcm notch allpass highpass lowpass bandpass ibias1 ibias2 ibias3 vdd 0  core

* --------------------------------------------------------------------------
* Integrating capacitors at code 24
* --------------------------------------------------------------------------
xrlp      lowpass  lpcap  0  sky130_fd_pr__res_high_po_5p73 l=4.88   $ 350 Ohm, as in the IP
xrbp      bandpass bpcap  0  sky130_fd_pr__res_high_po_5p73 l=4.88
xclp      lpcap    0         sky130_fd_pr__cap_mim_m3_1 w=63 l=63    $ 8 pF
xcbp      bpcap    0         sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* --------------------------------------------------------------------------
* Next-stage gate loads
* --------------------------------------------------------------------------
cnotch    notch     0  20f
callpass  allpass   0  20f
chighpass highpass  0  20f

.nodeset v(lowpass)={0.67*vdd} v(bandpass)={0.67*vdd} v(notch)={0.67*vdd}
+ v(allpass)={0.67*vdd} v(highpass)={0.67*vdd} v(vcm)={0.67*vdd}

.control
* Gmin stepping can land on a clipped solution with a filter node near a
* rail. The AC run keeps its own operating point (keepopinfo). When a
* filter node lies more than 0.25 V from vcm there, the run is repeated
* with Newton iteration from the nodesets and no gmin stepping, with
* source stepping as its fallback. The operating point of the last run
* goes to op.txt for the post script.
set wr_singlescale
set wr_vecnames
option keepopinfo
ac dec 3000 200k 5meg
wrdata notch.txt v(notch) v(vin) v(vcm)
setplot previous
let clipped = (abs(v(lowpass) - v(vcm)) gt 0.25) or (abs(v(bandpass) - v(vcm)) gt 0.25)
+ or (abs(v(notch) - v(vcm)) gt 0.25) or (abs(v(allpass) - v(vcm)) gt 0.25)
+ or (abs(v(highpass) - v(vcm)) gt 0.25)
if clipped
  option gminsteps=0
  ac dec 3000 200k 5meg
  wrdata notch.txt v(notch) v(vin) v(vcm)
  setplot previous
end
print v(lowpass) v(bandpass) v(notch) v(allpass) v(highpass) v(vcm) > op.txt
.endc
.end
