# ==========================================================================
# test_measure.py  measurement code against known answers
# ==========================================================================

import math
import re

import numpy as np
import pytest
from scipy import signal

from aldquad import measure, post


def biquad(numerator, f0, q, freq):
    w0 = 2 * math.pi * f0
    _, response = signal.freqs(numerator, [1, w0 / q, w0**2], worN=2 * math.pi * np.asarray(freq))
    return response


def bandpass(f0, q, freq, gain=1.0):
    w0 = 2 * math.pi * f0
    return biquad([gain * w0 / q, 0], f0, q, freq)


FREQ = np.logspace(5, 7, 201)


# --------------------------------------------------------------------------
# Band-pass fit
# --------------------------------------------------------------------------

@pytest.mark.parametrize("f0, q", [(1.0e6, 2.0), (0.8e6, 1.7), (1.3e6, 2.3), (2.0e6, 4.0)])
def test_fit_bandpass_known(f0, q):
    found_f0, found_q, gain = measure.fit_bandpass(FREQ, bandpass(f0, q, FREQ, 0.9))
    assert found_f0 == pytest.approx(f0, rel=1e-4)
    assert found_q == pytest.approx(q, rel=1e-4)
    assert gain == pytest.approx(0.9, rel=1e-4)


def test_fit_bandpass_with_parasitic_pole():
    response = bandpass(1e6, 2, FREQ) / (1 + 1j * FREQ / 60e6)
    f0, q, _ = measure.fit_bandpass(FREQ, response)
    assert f0 == pytest.approx(1e6, rel=0.01)
    assert q == pytest.approx(2, rel=0.1)


def test_fit_bandpass_swapped_phase_sign():
    with pytest.raises(measure.MeasureError, match="phase sign"):
        measure.fit_bandpass(FREQ, np.conj(bandpass(1e6, 2, FREQ)))


def test_fit_bandpass_inverted_gain():
    with pytest.raises(measure.MeasureError):
        measure.fit_bandpass(FREQ, -bandpass(1e6, 2, FREQ))


# --------------------------------------------------------------------------
# Gain error of the five outputs
# --------------------------------------------------------------------------

def ideal(f0=1e6, q=2.0):
    return measure.ideal_outputs(FREQ, f0, q)


def test_ideal_outputs_match_scipy():
    w0 = 2 * math.pi * 1e6
    outputs = ideal()
    assert np.allclose(outputs["lowpass"], biquad([w0**2], 1e6, 2, FREQ))
    assert np.allclose(outputs["highpass"], biquad([1, 0, 0], 1e6, 2, FREQ))
    assert np.allclose(outputs["notch"], biquad([1, 0, w0**2], 1e6, 2, FREQ))
    assert np.allclose(outputs["allpass"], biquad([-1, w0 / 2, -w0**2], 1e6, 2, FREQ))
    assert np.allclose(np.abs(outputs["allpass"]), 1)


def test_gain_error_zero_for_ideal():
    assert measure.worst_gain_error_db(FREQ, ideal(), 1e6, 2.0) == pytest.approx(0, abs=1e-3)


def test_gain_error_factor_two():
    outputs = ideal()
    outputs["highpass"] = outputs["highpass"] / 2
    assert measure.worst_gain_error_db(FREQ, outputs, 1e6, 2.0) == pytest.approx(6.02, abs=0.02)


@pytest.mark.parametrize("low, high", [(0.5, -2.0), (-2.0, 0.5)])
def test_gain_error_negative_larger_both_orders(low, high):
    outputs = ideal()
    outputs["lowpass"] = outputs["lowpass"] * 10 ** (low / 20)
    outputs["highpass"] = outputs["highpass"] * 10 ** (high / 20)
    assert measure.worst_gain_error_db(FREQ, outputs, 1e6, 2.0) == pytest.approx(2.0, abs=0.01)


def test_gain_error_missing_output():
    outputs = ideal()
    del outputs["notch"]
    with pytest.raises(measure.MeasureError, match="notch"):
        measure.worst_gain_error_db(FREQ, outputs, 1e6, 2.0)


def test_gain_error_point_outside_sweep():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.worst_gain_error_db(FREQ, ideal(3e6), 3e6, 2.0)


# --------------------------------------------------------------------------
# Notch depth
# --------------------------------------------------------------------------

def test_notch_depth_known():
    freq = np.linspace(0.5e6, 2e6, 3001)
    response = ideal()["notch"]
    response = measure.ideal_outputs(freq, 1e6, 2.0)["notch"] + 0.05
    expected = 20 * math.log10(abs(response[0]) / 0.05)
    assert measure.notch_depth_db(freq, response) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("ends", [(1.0, 0.5), (0.5, 1.0)])
def test_notch_depth_takes_lower_passband_both_orders(ends):
    freq = np.linspace(0, 1, 11)
    response = np.array([ends[0], 0.9, 0.5, 0.1, 0.05, 0.01, 0.05, 0.1, 0.5, 0.9, ends[1]])
    assert measure.notch_depth_db(freq, response) == pytest.approx(20 * math.log10(0.5 / 0.01))


def test_notch_at_sweep_edge_fails():
    freq = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError, match="edge"):
        measure.notch_depth_db(freq, np.linspace(0.01, 1, 11))


# --------------------------------------------------------------------------
# THD, tone frequency and average current
# --------------------------------------------------------------------------

def tone(third=0.01, second=0.0, frequency=1e6, cycles=20):
    time = np.sort(np.concatenate([np.linspace(0, cycles / frequency, 40 * cycles), [1.3e-7, 2.9e-6]]))
    phase = 2 * math.pi * frequency * time
    return time, 0.1 * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase + 0.4))


def test_thd_known():
    time, wave = tone(third=0.01, second=0.005)
    assert measure.thd_pct(time, wave + 1.2, 1e6) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=0.02)


def test_thd_factor_two():
    time, wave = tone(third=0.02)
    assert measure.thd_pct(time, wave, 1e6) == pytest.approx(2.0, rel=0.02)


def test_thd_short_record_fails():
    time, wave = tone(cycles=5)
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.thd_pct(time, wave, 1e6)


def test_tone_frequency():
    time, wave = tone(third=0.0, frequency=1.04e6)
    assert measure.tone_frequency(time, wave + 1.0) == pytest.approx(1.04e6, rel=1e-3)


def test_average_known():
    time = np.linspace(0, 10e-6, 1001)
    current = 100e-6 + 50e-6 * np.sin(2 * math.pi * 1e6 * time)
    assert measure.average(time, current, 2e-6, 7e-6) == pytest.approx(100e-6, rel=1e-3)
    assert measure.average(time, np.where(time < 5e-6, 0, 2e-4), 0, 10e-6) == pytest.approx(1e-4, rel=1e-2)


def test_average_window_outside_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.average(time, time, 5e-6, 11e-6)


# --------------------------------------------------------------------------
# Tables: good, truncated and garbled
# --------------------------------------------------------------------------

def write_ac(path, freq, columns):
    names = " ".join(f"{name} {name}" for name in columns)
    rows = [" ".join([f"{f:.8e}"] + [f"{value.real:.8e} {value.imag:.8e}" for value in (column[i] for column in columns.values())])
            for i, f in enumerate(freq)]
    path.write_text(f" frequency {names}\n" + "\n".join(rows) + "\n")


def write_levels(folder, **moved):
    """An operating point listing with every filter node at vcm, except the nodes moved (V)."""
    vcm = 1.206
    lines = [f"v({name}) = {vcm + moved.get(name, 0.0):.6e}" for name in post.OUTPUTS] + [f"v(vcm) = {vcm:.6e}"]
    (folder / "op.txt").write_text("\n".join(lines) + "\n")


def outputs_table(path, f0=1e6, q=2.0):
    responses = measure.ideal_outputs(FREQ, f0, q)
    vcm = np.full(FREQ.size, 0.01 + 0j)
    columns = {f"v({name})": responses[name] * 0.99 + vcm for name in post.OUTPUTS}
    columns["v(vin)"] = np.full(FREQ.size, 1.0 + 0j)
    columns["v(vcm)"] = vcm
    write_ac(path, FREQ, columns)


def test_outputs_bench_known(tmp_path):
    write_levels(tmp_path, lowpass=0.2, bandpass=-0.2)
    outputs_table(tmp_path / "outputs.txt", 1.03e6, 1.9)
    figures = post.outputs(tmp_path)
    assert figures["f0_mhz"] == pytest.approx(1.03, rel=1e-4)
    assert figures["q"] == pytest.approx(1.9, rel=1e-4)
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=0.02)


def test_truncated_table_fails(tmp_path):
    write_levels(tmp_path)
    outputs_table(tmp_path / "outputs.txt")
    text = (tmp_path / "outputs.txt").read_text()
    (tmp_path / "outputs.txt").write_text(text[: len(text) // 2])
    with pytest.raises(measure.MeasureError, match="fields"):
        post.outputs(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_levels(tmp_path)
    outputs_table(tmp_path / "outputs.txt")
    lines = (tmp_path / "outputs.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    (tmp_path / "outputs.txt").write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="not a number"):
        post.outputs(tmp_path)


def test_header_only_table_fails(tmp_path):
    write_levels(tmp_path)
    (tmp_path / "notch.txt").write_text(" frequency v(notch) v(notch)\n")
    with pytest.raises(measure.MeasureError, match="rows"):
        post.notch(tmp_path)


def test_missing_table_fails(tmp_path):
    write_levels(tmp_path)
    with pytest.raises(measure.MeasureError, match="no such table"):
        post.cal(tmp_path)
    assert post.main(["cal", str(tmp_path)]) == 1


def test_missing_vector_fails(tmp_path):
    write_levels(tmp_path)
    write_ac(tmp_path / "cal_ac.txt", FREQ, {"v(bandpass)": bandpass(1e6, 2, FREQ), "v(vin)": np.ones(FREQ.size, complex)})
    with pytest.raises(measure.MeasureError, match="v\\(vcm\\)"):
        post.cal(tmp_path)


def test_idd_sign_swapped_fails(tmp_path):
    write_levels(tmp_path)
    time = np.linspace(0, 40e-6, 401)
    rows = "\n".join(f"{t:.8e} {1e-4:.8e}" for t in time)
    (tmp_path / "idd.txt").write_text(" time i(vsupply)\n" + rows + "\n")
    with pytest.raises(measure.MeasureError, match="sign"):
        post.idd(tmp_path)
    (tmp_path / "idd.txt").write_text(" time i(vsupply)\n" + rows.replace(" 1.0", " -1.0") + "\n")
    assert post.idd(tmp_path)["iavg_ua"] == pytest.approx(100)


# --------------------------------------------------------------------------
# Operating point: clipped, missing and garbled listings
# --------------------------------------------------------------------------

@pytest.mark.parametrize("node, offset", [("bandpass", 0.55), ("lowpass", -0.9), ("highpass", 0.26), ("notch", -0.26)])
def test_clipped_operating_point_fails(tmp_path, node, offset):
    write_levels(tmp_path, **{node: offset})
    outputs_table(tmp_path / "outputs.txt")
    with pytest.raises(measure.MeasureError, match=re.escape(f"v({node}) lies {offset:+.3f} V")):
        post.outputs(tmp_path)
    assert post.main(["outputs", str(tmp_path)]) == 1


def test_operating_point_names_the_worst_node_both_orders(tmp_path):
    for first, second in (("allpass", "notch"), ("notch", "allpass")):
        write_levels(tmp_path, **{first: 0.3, second: -0.7})
        with pytest.raises(measure.MeasureError, match=f"v\\({second}\\)"):
            post.operating_point(tmp_path)


def test_operating_point_missing_node_fails(tmp_path):
    write_levels(tmp_path)
    lines = (tmp_path / "op.txt").read_text().splitlines()
    (tmp_path / "op.txt").write_text("\n".join(line for line in lines if "allpass" not in line))
    with pytest.raises(measure.MeasureError, match="no level of v\\(allpass\\)"):
        post.operating_point(tmp_path)


def test_operating_point_garbled_fails(tmp_path):
    write_levels(tmp_path)
    text = (tmp_path / "op.txt").read_text()
    (tmp_path / "op.txt").write_text(text.replace("v(lowpass) = 1.", "v(lowpass) = x."))
    with pytest.raises(measure.MeasureError, match="op.txt:3: not a"):
        post.operating_point(tmp_path)


def test_operating_point_missing_listing_fails(tmp_path):
    outputs_table(tmp_path / "outputs.txt")
    with pytest.raises(measure.MeasureError, match="no such listing"):
        post.outputs(tmp_path)
    with pytest.raises(measure.MeasureError, match="no such listing"):
        post.notch(tmp_path)
    with pytest.raises(measure.MeasureError, match="no such listing"):
        post.cal(tmp_path)
