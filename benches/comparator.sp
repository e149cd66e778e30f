Comparator offset, delay and supply current at one corner
* ==========================================================================
* comparator.sp  Comparator offset, delay and current
* ==========================================================================

.include ../cells/comparator.spice

* ------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------

vsupply   supply  0       {vdd}
rsupply   supply  vdd     1

* Rising 50 % points at 0.501 us + k us
vclock    clocksrc 0      pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock    clocksrc clk    1k

* ------------------------------------------------------------
* Inputs
* ------------------------------------------------------------

* Decisions 0 to 2 at -10 mV, then 0.5 mV per cycle up to +10 mV at
* decision 42, then -10 mV and +10 mV for the delay. Steps land 100 ns
* after the falling clock edge.
vcommon   cmsrc   0       {0.67*vdd}
rinm      cmsrc   inm     1k
vstep     stepsrc cmsrc   pwl(
+ 0 -10m  3.1u -10m  3.11u -9.5m  4.1u -9.5m  4.11u -9m  5.1u -9m
+ 5.11u -8.5m  6.1u -8.5m  6.11u -8m  7.1u -8m  7.11u -7.5m  8.1u -7.5m
+ 8.11u -7m  9.1u -7m  9.11u -6.5m  10.1u -6.5m  10.11u -6m  11.1u -6m
+ 11.11u -5.5m  12.1u -5.5m  12.11u -5m  13.1u -5m  13.11u -4.5m  14.1u -4.5m
+ 14.11u -4m  15.1u -4m  15.11u -3.5m  16.1u -3.5m  16.11u -3m  17.1u -3m
+ 17.11u -2.5m  18.1u -2.5m  18.11u -2m  19.1u -2m  19.11u -1.5m  20.1u -1.5m
+ 20.11u -1m  21.1u -1m  21.11u -0.5m  22.1u -0.5m  22.11u 0m  23.1u 0m
+ 23.11u 0.5m  24.1u 0.5m  24.11u 1m  25.1u 1m  25.11u 1.5m  26.1u 1.5m
+ 26.11u 2m  27.1u 2m  27.11u 2.5m  28.1u 2.5m  28.11u 3m  29.1u 3m
+ 29.11u 3.5m  30.1u 3.5m  30.11u 4m  31.1u 4m  31.11u 4.5m  32.1u 4.5m
+ 32.11u 5m  33.1u 5m  33.11u 5.5m  34.1u 5.5m  34.11u 6m  35.1u 6m
+ 35.11u 6.5m  36.1u 6.5m  36.11u 7m  37.1u 7m  37.11u 7.5m  38.1u 7.5m
+ 38.11u 8m  39.1u 8m  39.11u 8.5m  40.1u 8.5m  40.11u 9m  41.1u 9m
+ 41.11u 9.5m  42.1u 9.5m  42.11u 10m  43.1u 10m  43.11u -10m  44.1u -10m
+ 44.11u 10m
+ )
rinp      stepsrc inp     1k

* ------------------------------------------------------------
* Comparator with one gate of load
* ------------------------------------------------------------

xcomp     inp     inm     clk     out     vdd     0       comparator
cload     out     0       10f

* Tight tolerance, because at the default reltol the Newton error on the
* latch nodes flips decisions at up to 10 mV of input.
.option reltol=1e-5

.control
set num_threads=1
save v(clk) v(out) v(vdd) v(stepsrc) v(cmsrc) i(vstep) i(vsupply)
tran 1n 44.9u 0 10n

meas tran vsupplied find v(vdd) at=1u
let half = 0.5 * vsupplied

* ------------------------------------------------------------
* Offset from the first 1 on the ramp
* ------------------------------------------------------------

* out must be 0 after the -10 mV decisions and must rise before the ramp
* ends at 42.9 us, otherwise the offset is outside +/-10 mV and no figure
* is printed.
meas tran outstart find v(out) at=2.9u
meas tran tfirst when v(out)=$&half rise=1 td=2.6u
let step = v(stepsrc) - v(cmsrc)
meas tran offset find step at=$&tfirst
let offsetmv = offset / 1m
if outstart < half
  if tfirst < 42.9u
    echo "offset_mv = $&offsetmv"
  else
    echo "no decision of 1 on the ramp"
  end
else
  echo "decision of 1 at -10 mV"
end

* ------------------------------------------------------------
* Delay at 10 mV overdrive, both output edges
* ------------------------------------------------------------

* Decision 43 at -10 mV must clear out and decision 44 at +10 mV must set it.
meas tran delayfall trig v(clk) val=$&half td=43.4u rise=1 targ v(out) val=$&half td=43.4u fall=1
meas tran delayrise trig v(clk) val=$&half td=44.4u rise=1 targ v(out) val=$&half td=44.4u rise=1
let delay = delayfall / 1n
if delayrise > delayfall
  let delay = delayrise / 1n
end
if delay < 400
  echo "delay_ns = $&delay"
else
  echo "no output edge after the overdrive steps"
end

* ------------------------------------------------------------
* Supply current and kickback
* ------------------------------------------------------------

meas tran isupply avg i(vsupply) from=1u to=44u
let idd = -isupply / 1u
echo "idd_ua = $&idd"

* Charge drawn through the inp resistor during one evaluation at 0 mV
meas tran qkick integ i(vstep) from=22.45u to=22.95u
let kickback = abs(qkick) / 1f
echo "kickback_fc = $&kickback"
.endc

.end
