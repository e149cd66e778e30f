# ==========================================================================
# xloop.py  X follower loop gains, cells alone and inside the IP
# ==========================================================================

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aldquad import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")

# The calibration ends within one code of these at the three corners, and
# other corners take the typical code. The X loops cross over at 17 MHz
# to 40 MHz, where the trim banks sit behind the integrator leads, so the
# code barely moves their margin.
CODES = {"tt": 23, "slow": 7, "fast": 46}
TYPICAL_CODE = 24

# X node of each filter DDCC+ in the core
X_NETS = {1: "notch", 2: "allpass", 3: "highpass"}

# --------------------------------------------------------------------------
# Cells alone
# --------------------------------------------------------------------------
# Each conveyor has its Y inputs behind 1 kOhm from vcm, y1 driven, and its
# X load. The filter cells carry their resistor plus one gate and wire with
# Z held at vcm. The buffer carries R1, R2 and R3 with Z on X, and a second
# buffer, its y1 quiet, gives the output impedance.
R_UNIT = "sky130_fd_pr__res_high_po_1p41 l=42.2"
R_QUAD = "sky130_fd_pr__res_high_po_1p41 l=168.8"
CONVEYORS = [
    # label, cell, y1 driven, Z tied to X, resistors from X to vcm (in series), X capacitance
    ("ddcc1: R1 plus one gate and wire", "ddcc_notch", True, False, [[R_UNIT]], "24f"),
    ("ddcc2: R2 plus one gate and wire", "ddcc_allpass", True, False, [[R_UNIT]], "24f"),
    ("ddcc3: R3 (four units) plus one gate and wire", "ddcc_highpass", True, False, [[R_UNIT] * 4], "24f"),
    ("signal-ground buffer: R1, R2, R3", "ddcc", True, True, [[R_UNIT], [R_UNIT], [R_QUAD]], "0.1p"),
    ("buffer output impedance", "ddcc", False, True, [[R_UNIT], [R_UNIT], [R_QUAD]], "0.1p"),
]


def conveyor(n, label, cell, driven, z_on_x, resistors, capacitance):
    """Netlist of one conveyor bench."""
    z = f"x{n}" if z_on_x else f"z{n}"
    lines = [f"* {label}"]
    if driven:
        lines.append(f"vs{n}     in{n}     cm      dc 0 ac 1")
    y1 = f"in{n}" if driven else "cm"
    lines += [f"r{n}y1    {y1:8s}y1_{n}    1k",
              f"r{n}y2    cm      y2_{n}    1k",
              f"r{n}y3    cm      y3_{n}    1k",
              f"x{n}      y1_{n} y2_{n} y3_{n} x{n} {z} bias{n} vdd 0 {cell}"]
    for branch, chain in enumerate(resistors):
        nodes = [f"x{n}"] + [f"r{n}{branch}{k}" for k in range(1, len(chain))] + ["cm"]
        for k, device in enumerate(chain):
            lines.append(f"xr{n}{branch}{k}   {nodes[k]:8s}{nodes[k + 1]:8s}0       {device}")
    lines.append(f"c{n}      x{n}      0       {capacitance}")
    lines.append(f"vz{n}     z{n}      cm      0" if not z_on_x else "")
    if not driven:
        lines.append(f"i{n}      0       x{n}      dc 0 ac 1")
    return "\n".join(line for line in lines if line) + "\n"


CELLS = """xloop_cells  DDCC+ X follower loop gain at its four loads
.include "{header}"
.include "{netlist}"

* The bias cell feeds every ibias, so the tails follow the corner exactly
* as in the IP (near 4.5, 5.0 and 5.8 uA at slow, tt and fast).
vsup    vdd     0       dc {{vdd}}
vcm     cm      0       dc {{0.67*vdd}}
xbias   bias1s bias2 bias3 bias4 bias5 vref vdd 0 bias
vbias1  bias1s  bias1   0

{conveyors}
* The only path from y1 to x runs through the follower loop, so the loop
* gain is T = H/(1 - H) with H taken at the y1 gate. The lag of ddcc1 to
* ddcc3 is that of Iz against Vy1 at 1 MHz, so it nets the Cx lead that Z
* copies against the loop lag. The buffer has no Z of its own, so its lag
* is that of Vx against Vy1.
.control
option keepopinfo
ac dec 40 10k 1g
set acplot = $curplot
setplot previous
let ibias = i(vbias1)*1e6
echo "ibias_ua = $&ibias"
foreach node x1 x2 x3 x4 x5
  let level = v($node) - v(cm)
  if abs(level) > 0.25
    echo "error: xloop: $node sits $&level V from vcm, so the follower is not at its operating point"
    quit 1
  end
end
setplot $acplot

let h1 = v(x1)/v(y1_1)
let h2 = v(x2)/v(y1_2)
let h3 = v(x3)/v(y1_3)
let h4 = v(x4)/v(y1_4)
{loops}
let lph1 = -180/pi*cph(i(vz1)/v(y1_1))
let lph2 = -180/pi*cph(i(vz2)/v(y1_2))
let lph3 = -180/pi*cph(i(vz3)/v(y1_3))
let lph4 = -180/pi*cph(h4)
let zmag = abs(v(x5))

meas ac lag1 find lph1 at=1e6
meas ac lag2 find lph2 at=1e6
meas ac lag3 find lph3 at=1e6
meas ac lag4 find lph4 at=1e6
meas ac zout find zmag at=1e6
echo "ddcc1_lag_deg = $&lag1"
echo "ddcc2_lag_deg = $&lag2"
echo "ddcc3_lag_deg = $&lag3"
echo "buffer_lag_deg = $&lag4"
echo "zout_ohm = $&zout"
.endc
.end
"""

# --------------------------------------------------------------------------
# Inside the IP
# --------------------------------------------------------------------------
# Each DDCC+ loop of the core is broken at the gates of its M4 (the X input
# of pair B, every finger), which the netlist copy moves onto a net of
# their own (xbreak1 to xbreak3). A voltage source in series across each
# break, 0 V at DC, carries a series voltage injection, and a current
# source on the X side a shunt current injection. Middlebrook's formula
# combines the two, T = (Tv*Ti - 1)/(Tv + Ti + 2), with Tv = -v(x)/v(gate)
# and Ti the current into the X side over that into the gates.
IP = """xloop_ip  X follower loops inside the whole IP
.include "{header}"
.include "{netlist}"
.include "{root}/cells/aldquad.spice"

vsupply   vdd      0      dc {{vdd}} pwl(0 0 2u {{vdd}})
vtone     tone     vcm    dc 0
rtone     tone     vin    1k
vstrobe   strobes  0      0
rstrobe   strobes  strobe 1k

* code {code}
vcode     high     0      dc {{vdd}} pwl(0 0 2u {{vdd}})
{codes}

xdut      vin notch allpass lowpass bandpass highpass vcm strobe cmp
+         code0 code1 code2 code3 code4 code5 hold vdd 0  aldquad
vhold     holds    0      dc 0 pwl(0 0 2u {{vdd}} 26.8u {{vdd}} 26.802u 0)
rhold     holds    hold   1k

* next-stage gate loads
cnotch    notch     0  20f
callpass  allpass   0  20f
chighpass highpass  0  20f
clowpass  lowpass   0  50f
cband     bandpass  0  50f
ccmp      cmp       0  10f

* loop breaks and injections
vbreak1   xdut.xcore.xbreak1  notch     dc 0 ac 0
vbreak2   xdut.xcore.xbreak2  allpass   dc 0 ac 0
vbreak3   xdut.xcore.xbreak3  highpass  dc 0 ac 0
ishunt1   0  notch     dc 0 ac 0
ishunt2   0  allpass   dc 0 ac 0
ishunt3   0  highpass  dc 0 ac 0
iloop     0  xdut.vref dc 0 ac 0

* marker of a transient operating point, 0 in a DC solution
vmarker   marker    0         dc 0 pwl(0 1 1 1)

* DC forcing of the integrating nodes and vcm, open during the cold start
vforcelp  forcelp   0         dc 0       $ set to the powered-up level
lforcelp  forcelp   forcelpr  1meg       $ 63 GOhm at 10 kHz
rforcelp  forcelpr  lowpass   1e12       $ open, 1 Ohm when closed
vforcebp  forcebp   0         dc 0
lforcebp  forcebp   forcebpr  1meg
rforcebp  forcebpr  bandpass  1e12
vforcecm  forcecm   0         dc 0
lforcecm  forcecm   forcecmr  1meg
rforcecm  forcecmr  vcm       1e12

* The DC equations also hold latched solutions of the filter, so the
* operating point is the powered-up one: a cold start through the hold,
* then low-pass, band-pass and vcm forced at DC to the levels reached.
* Every AC run solves its operating point again, and each is accepted
* only when it is no transient point, every filter node lies within
* 0.25 V of vcm, low-pass and band-pass sit within 1 mV of their forced
* levels, and every forcing current stays below 40 nA, so that it solves
* the unforced circuit.
.control
option keepopinfo
tran 10n 40u 0 20n uic
let last = length(time) - 1
let level = v(lowpass)[last]
set lowpass_up = $&level
let level = v(bandpass)[last]
set bandpass_up = $&level
let level = v(vcm)[last]
set vcm_up = $&level
echo "powered-up levels: lowpass $lowpass_up V, bandpass $bandpass_up V, vcm $vcm_up V"
alter vforcelp dc = $lowpass_up
alter vforcebp dc = $bandpass_up
alter vforcecm dc = $vcm_up
alter rforcelp = 1
alter rforcebp = 1
alter rforcecm = 1
{runs}
{loops}
.endc
.end
"""

RUN = """
* {label}
alter {source} acmag = {magnitude}
ac dec 40 10k 1g
set {label} = $curplot
setplot previous
let force_lp = i(vforcelp)
let force_bp = i(vforcebp)
let force_cm = i(vforcecm)
let rejected = (v(marker) gt 0.5) or (abs(v(lowpass) - v(vcm)) gt 0.25)
+ or (abs(v(bandpass) - v(vcm)) gt 0.25) or (abs(v(notch) - v(vcm)) gt 0.25)
+ or (abs(v(allpass) - v(vcm)) gt 0.25) or (abs(v(highpass) - v(vcm)) gt 0.25)
+ or (abs(v(lowpass) - $lowpass_up) gt 1m) or (abs(v(bandpass) - $bandpass_up) gt 1m)
+ or (abs(force_lp) ge 40n) or (abs(force_bp) ge 40n) or (abs(force_cm) ge 40n)
echo "run {label}: forcing currents $&force_lp, $&force_bp, $&force_cm A"
if rejected
  echo "error: xloop: the operating point of run {label} is rejected (forcing $&force_lp, $&force_bp, $&force_cm A)"
  quit 1
end
setplot ${label}
{vectors}
alter {source} acmag = 0
"""

# The follower's Y inputs all sit on vref, so H is taken from vref to vcm.
# Its low-frequency value (y1 - y2 + y3) is slightly above one, which turns
# the phase of T towards 180 degrees far below crossover, so every crossover
# phase is wrapped into -270 to +90 degrees before the margin is taken. A
# loop gain that peaks can cross 0 dB more than once, so the first and the
# last crossing are both taken.
#
# Inside the IP the gate-to-X path of a filter DDCC+ also runs through the
# integrators, whose loops null it near f0, so T of DDCC1 dips through
# 0 dB around 1 MHz. The X follower crosses over at 17 MHz to 40 MHz,
# where the integrating nodes are held by their capacitors, and only that
# last crossing is taken for these three loops.
LOOP = """
meas ac ugf{n} when tdb{n}=0 fall={first}
meas ac ugf{n}last when tdb{n}=0 fall=last
meas ac phase{n} find tph{n} at=ugf{n}
meas ac phase{n}last find tph{n} at=ugf{n}last
let pm{n} = 180 + phase{n} - 360 * floor((phase{n} + 270) / 360)
let pm{n}last = 180 + phase{n}last - 360 * floor((phase{n}last + 270) / 360)
let fu{n} = ugf{n}/1e6
if pm{n}last < pm{n}
  let pm{n} = pm{n}last
  let fu{n} = ugf{n}last/1e6
end
echo "{name}_pm_deg = $&pm{n}"
echo "{name}_ugf_mhz = $&fu{n}"
"""


def loop_margins(names, filter_loops=()):
    """Control lines that print the margin and crossover of each T{n}."""
    lines = []
    for n in names:
        lines.append(f"let tdb{n} = db(t{n})")
        lines.append(f"let tph{n} = 180/pi*cph(t{n})")
    lines += [LOOP.format(n=n, name=name, first="last" if n in filter_loops else 1) for n, name in names.items()]
    return "\n".join(lines)


def cells_deck():
    loops = "\n".join(f"let t{n} = h{n}/(1 - h{n})" for n in range(1, 5))
    loops += "\n" + loop_margins({1: "ddcc1", 2: "ddcc2", 3: "ddcc3", 4: "buffer"})
    conveyors = "\n".join(conveyor(n, *entry) for n, entry in enumerate(CONVEYORS, start=1))
    return CELLS.format(header=HEADER, netlist=NETLIST, conveyors=conveyors, loops=loops)


def ip_deck(netlist, code):
    codes = "\n".join(f"rcode{bit}    code{bit}    {'high' if code >> bit & 1 else '0'}  1k" for bit in range(6))
    runs = []
    for n, x in X_NETS.items():
        runs.append(RUN.format(label=f"voltage{n}", source=f"vbreak{n}", magnitude=1,
                               vectors=f"let tv{n} = -v({x})/v(xdut.xcore.xbreak{n})"))
        runs.append(RUN.format(label=f"current{n}", source=f"ishunt{n}", magnitude=1,
                               vectors=f"let ti{n} = (1 + i(vbreak{n}))/(-i(vbreak{n}))"))
    runs.append(RUN.format(label="follower", source="iloop", magnitude="1u",
                           vectors="let h4 = v(vcm)/v(xdut.vref)"))
    loops = []
    for n in X_NETS:
        loops.append(f"let t{n} = ({{$voltage{n}}}.tv{n}*{{$current{n}}}.ti{n} - 1)"
                     f"/({{$voltage{n}}}.tv{n} + {{$current{n}}}.ti{n} + 2)")
    loops.append("let t4 = h4/(1 - h4)")
    loops.append(loop_margins({1: "ip_ddcc1", 2: "ip_ddcc2", 3: "ip_ddcc3", 4: "ip_buffer"}, filter_loops=X_NETS))
    return IP.format(header=HEADER, netlist=netlist, root=ROOT, code=code, codes=codes,
                     runs="".join(runs), loops="\n".join(loops))


def break_loops(text):
    """Copy of the netlist with the M4 gates of each core DDCC+ on xbreak1 to xbreak3."""
    lines = text.replace("\n+", " ").splitlines()
    moved = {n: 0 for n in X_NETS}
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1:2] == ["core"]:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[5] == "sky130_fd_pr__nfet_01v8":
            for n, x in X_NETS.items():
                pair, fold = f"xddcc{n}_pair_b2", f"xddcc{n}_fold_diode"
                if words[2] == x and words[4] == pair and {words[1], words[3]} == {pair, fold}:
                    words[2] = f"xbreak{n}"
                    lines[index] = " ".join(words)
                    moved[n] += 1
    missing = [n for n, count in moved.items() if count == 0]
    if missing:
        raise measure.MeasureError(f"no M4 of DDCC{missing[0]} in a flat core: the bench needs the extracted core")
    for n in X_NETS:
        print(f"ddcc{n}_m4_fingers = {moved[n]}")
    return "\n".join(lines) + "\n"


def main():
    code = CODES.get(CORNER, TYPICAL_CODE)
    broken = FOLDER / "cells_xbreak.spice"
    broken.write_text(break_loops(NETLIST.read_text()))
    with ThreadPoolExecutor(2) as pool:
        cells = pool.submit(ngspice.simulate, FOLDER, "xloop_cells", cells_deck())
        ip = pool.submit(ngspice.simulate, FOLDER, "xloop_ip", ip_deck(broken, code))
        cells, ip = cells.result(), ip.result()

    print(f"ip_code = {code}")
    print(f"ibias_ua = {ngspice.figure(cells, 'ibias_ua'):.5g}")
    loops = ["ddcc1", "ddcc2", "ddcc3", "buffer", "ip_ddcc1", "ip_ddcc2", "ip_ddcc3", "ip_buffer"]
    for name in loops:
        log = ip if name.startswith("ip_") else cells
        margin, crossover = ngspice.figure(log, f"{name}_pm_deg"), ngspice.figure(log, f"{name}_ugf_mhz")
        print(f"{name}_pm_deg = {margin:.4g}")
        print(f"{name}_ugf_mhz = {crossover:.4g}")
        print(f"pm_deg = {margin:.4g}")
    for name in loops[:4]:
        print(f"{name}_lag_deg = {ngspice.figure(cells, f'{name}_lag_deg'):.4g}")
    print(f"zout_ohm = {ngspice.figure(cells, 'zout_ohm'):.5g}")


if __name__ == "__main__":
    ngspice.run(main)
