# ==========================================================================
# offset_share.py  DDCC1 offset share of each device group
# ==========================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = Path(os.environ["SIGNOFF_HEADER"])
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])

# --------------------------------------------------------------------------
# Device groups
# --------------------------------------------------------------------------
GROUPS = [
    ("tails",     r"x(mt|rt)\d$"),
    ("inputs",    r"xm[1-4]$"),
    ("rs",        r"xrs[ab]$"),
    ("fold",      r"x(rf|pf)[do]$"),
    ("cascodes",  r"xpc[do]$"),
    ("mirror",    r"x(nm|rm)[do]$"),
    ("drivers",   r"xn[89]$"),
    ("limiters",  r"xnl[89]$"),
    ("ncascodes", r"xnc[89]$"),
    ("loads",     r"x(pp|rp)[xz]$"),
    ("bias",      r".*"),
]

# Resistor geometry of the kit at tt: body = 325*(l + 0.247)/w, head
# = 345.8/(w + 0.156). Only the ratio of the two terms is used here.
SHEET, LENGTH_END, HEAD, HEAD_WIDTH = 325.0, 0.247, 345.83, 0.1558

# nets of the instance xd, pin by pin
TOP_NETS = dict(enumerate(["v(y1)", "v(y2)", "v(y3)", "v(x)", "v(z)", "v(bias1)", "v(vdd)", "0"]))


def kit_mismatch():
    """Mismatch coefficients as the kit applies them, read from its models."""
    header = HEADER.read_text()
    folder = re.search(r'\.include\s+"?(\S+)/models_global\.spice', header)
    if not folder:
        sys.exit("error: offset_share: models_global.spice not found in the header")
    text = (Path(folder.group(1)) / "models_global.spice").read_text()
    names = {"nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
             "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
             "body": "sw_mm_sky130_fd_pr__res_high_po",
             "head": "sw_mm_sky130_fd_pr__res_generic_po_head"}
    found = {}
    for key, name in names.items():
        match = re.search(rf"{name}\s*=\s*([-\d.eE+]+)", text)
        if not match:
            sys.exit(f"error: offset_share: {name} not found in the kit")
        found[key] = float(match.group(1))
    return found


def ddcc_lines():
    text = NETLIST.read_text().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+ddcc_notch\s+(.*?)$(.*?)^\.ends\s+ddcc_notch\b", text, re.M | re.S | re.I)
    if not match:
        sys.exit("error: offset_share: no ddcc_notch subcircuit in the netlist")
    pins = match.group(1).split()
    lines = [l.split("$")[0].strip() for l in match.group(2).splitlines()]
    return pins, [l for l in lines if l and not l.startswith("*")]


def parameters(fields):
    return {k.lower(): float(v) for k, v in (f.split("=") for f in fields if "=" in f)}


# --------------------------------------------------------------------------
# Bench-side copy of the cell
# --------------------------------------------------------------------------
# The cell file is not touched. Its copy (ddcc_steps) puts a voltage source
# in series with every gate and every resistor, each stepped in turn by
# one kit sigma: Avt/sqrt(WL) on a gate, sigma(R) times the resistor
# voltage on a resistor.
def stepped_copy(pins, lines, mismatch):
    body, steps = [], []
    for line in lines:
        fields = line.split()
        name = fields[0].lower()
        model = next((f for f in fields if f.startswith("sky130_fd_pr__")), "")
        if "fet_01v8" in model:
            drain, gate, source, bulk = fields[1:5]
            size = parameters(fields[6:])
            kind = "nfet" if "nfet" in model else "pfet"
            sigma = mismatch[kind] / math.sqrt(size["w"] * size["l"])
            body += [f"vs_{name} {gate} g_{name} 0",
                     f"{name} {drain} g_{name} {source} {bulk} " + " ".join(fields[5:])]
            steps.append((name, f"vs_{name}", f"{sigma:.6g}"))
        elif "res_high_po" in model:
            end_a, end_b, substrate = fields[1:4]
            size = parameters(fields[5:])
            width = size.get("w")
            if width is None:
                width = float(re.search(r"_(\d)p(\d+)$", model).group(0)[1:].replace("p", "."))
            rbody = SHEET * (size["l"] + LENGTH_END) / width
            rhead = HEAD / (width + HEAD_WIDTH)
            fraction = math.hypot(mismatch["body"] / math.sqrt(width * size["l"]) * rbody,
                                  mismatch["head"] / math.sqrt(width) * rhead) / (rbody + rhead)
            body += [f"vs_{name} {end_a} r_{name} 0",
                     f"{name} r_{name} {end_b} {substrate} " + " ".join(fields[4:])]
            node_a = TOP_NETS[pins.index(end_a)] if end_a in pins else f"v(xd.{end_a})"
            node_b = TOP_NETS[pins.index(end_b)] if end_b in pins else f"v(xd.{end_b})"
            steps.append((name, f"vs_{name}", f"{fraction:.6g}*({node_a} - {node_b})"))
        else:
            body.append(line)
    text = f".subckt ddcc_steps {' '.join(pins)}\n" + "\n".join(body) + "\n.ends ddcc_steps\n"
    return text, steps


def main():
    mismatch = kit_mismatch()
    pins, lines = ddcc_lines()
    cell, steps = stepped_copy(pins, lines, mismatch)

    # Each op starts a new plot, so the nominal figures travel as strings.
    control = ["op",
               "let x0 = v(x) - v(cm)",
               "let e0 = 1e4*(i(vz) - i(vix))",
               "set x0 = $&x0",
               "set e0 = $&e0"]
    for name, source, size in steps:
        control += [f"let step = {size}",
                    f"alter v.xd.{source} dc = $&step",
                    "op",
                    "let dvos = 1e3*(v(x) - v(cm) - $x0)",
                    "let dze = 1e3*(1e4*(i(vz) - i(vix)) - $e0)",
                    f"echo STEP {name} $&dvos $&dze",
                    f"alter v.xd.{source} dc = 0"]

    deck = f"""offset_share  DDCC1 offset share of each device group
.include "{HEADER}"
.include "{NETLIST}"
{cell}
* ------------------------------------------------------------
* ---- Bias, inputs at signal ground and the ddcc1 load ----
* ------------------------------------------------------------
vsup    vdd     0       {{vdd}}
vcmref  cm      0       {{0.67*vdd}}
xbias   bias1s vdd vdd vdd vdd vref vdd 0 bias
vbias1  bias1s  bias1   0
ry1     cm      y1      1k
ry2     cm      y2      1k
ry3     cm      y3      1k
xd      y1 y2 y3 x z bias1 vdd 0 ddcc_steps
vix     x       xl      0
xr1a    xl      r1      0       sky130_fd_pr__res_high_po_1p41 l=20.5
xr1b    r1      cm      0       sky130_fd_pr__res_high_po_1p41 l=20.5
cl      xl      0       24f
vz      z       cm      0

.control
set num_threads=1
{chr(10).join(control)}
let offset = 1e3*$x0
echo "NOMINAL $&offset"
.endc
.end
"""
    (FOLDER / "offset_share.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "offset_share.sp"], cwd=FOLDER,
                         capture_output=True, text=True)
    (FOLDER / "offset_share.log").write_text(run.stdout + run.stderr)
    rows = [l.split()[1:] for l in run.stdout.splitlines() if l.startswith("STEP ")]
    nominal = [l.split()[1] for l in run.stdout.splitlines() if l.startswith("NOMINAL ")]
    if run.returncode != 0 or len(rows) != len(steps) or not nominal:
        sys.exit("error: offset_share: the simulation failed, see offset_share.log")

    # Z-to-X error enters the band-pass as R*(Iz - Ix) with R = 10 kOhm.
    shares = {group: [0.0, 0.0, 0.0] for group, _ in GROUPS}
    for name, dvos, dze in rows:
        dvos, dze = float(dvos), float(dze)
        group = next(g for g, pattern in GROUPS if re.match(pattern, name))
        shares[group][0] += dvos ** 2
        shares[group][1] += dze ** 2
        shares[group][2] += (dvos + dze) ** 2

    for group, _ in GROUPS:
        print(f"{group}_mv = {math.sqrt(shares[group][2]):.4g}")
    print(f"y_to_x_mv = {math.sqrt(sum(s[0] for s in shares.values())):.4g}")
    print(f"z_to_x_mv = {math.sqrt(sum(s[1] for s in shares.values())):.4g}")
    print(f"total_mv = {math.sqrt(sum(s[2] for s in shares.values())):.4g}")
    print(f"nominal_mv = {float(nominal[0]):.4g}")


if __name__ == "__main__":
    main()
