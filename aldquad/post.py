# ==========================================================================
# post.py  bench figures from ngspice tables
# ==========================================================================

import argparse
import sys
from pathlib import Path

from aldquad import measure

OUTPUTS = ("notch", "allpass", "lowpass", "bandpass", "highpass")


def relative(table, name):
    """Output referred to the vcm pin, over the input referred to the vcm pin."""
    return (table[f"v({name})"] - table["v(vcm)"]) / (table["v(vin)"] - table["v(vcm)"])


def operating_point(folder, listing="op.txt"):
    """Stop unless the bench's operating point has every filter node near vcm."""
    names = [f"v({name})" for name in OUTPUTS] + ["v(vcm)"]
    measure.check_operating_point(measure.read_levels(folder / listing, names), "v(vcm)")


def bandpass_fit(folder, file):
    names = ["v(bandpass)", "v(vin)", "v(vcm)"]
    freq, table = measure.read_table(folder / file, names, complex_data=True)
    return measure.fit_bandpass(freq, relative(table, "bandpass"))


# --------------------------------------------------------------------------
# One function per bench
# --------------------------------------------------------------------------

def outputs(folder):
    operating_point(folder)
    names = [f"v({name})" for name in OUTPUTS] + ["v(vin)", "v(vcm)"]
    freq, table = measure.read_table(folder / "outputs.txt", names, complex_data=True)
    responses = {name: relative(table, name) for name in OUTPUTS}
    f0, q, _ = measure.fit_bandpass(freq, responses["bandpass"])
    return {"f0_mhz": f0 / 1e6, "q": q, "gain_err_db": measure.worst_gain_error_db(freq, responses, f0, q)}


def cal(folder):
    operating_point(folder)
    f0, q, _ = bandpass_fit(folder, "cal_ac.txt")
    return {"f0_mhz": f0 / 1e6, "q": q}


def notch(folder):
    operating_point(folder)
    freq, table = measure.read_table(folder / "notch.txt", ["v(notch)", "v(vin)", "v(vcm)"], complex_data=True)
    return {"depth_db": measure.notch_depth_db(freq, relative(table, "notch"))}


def thd(folder):
    operating_point(folder)
    operating_point(folder, "tran_op.txt")
    time, table = measure.read_table(folder / "thd.txt", ["v(bandpass)", "v(vin)", "v(vcm)"])
    tone = measure.tone_frequency(time, table["v(vin)"] - table["v(vcm)"])
    return {"tone_mhz": tone / 1e6,
            "thd_pct": measure.thd_pct(time, table["v(bandpass)"] - table["v(vcm)"], tone)}


def idd(folder, window=(20e-6, 30e-6)):
    operating_point(folder)
    time, table = measure.read_table(folder / "idd.txt", ["i(vsupply)"])
    current = -measure.average(time, table["i(vsupply)"], *window)
    if current <= 0:
        raise measure.MeasureError("the supply delivers no current: is the sign of i(vsupply) swapped?")
    return {"iavg_ua": current * 1e6}


BENCHES = {"outputs": outputs, "cal": cal, "notch": notch, "thd": thd, "idd": idd}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print bench figures from the tables of one ngspice run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench](arguments.folder)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
