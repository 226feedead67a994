import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from framebias import measure, post

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# step_tran.cir: rc outputs 0.5 V to 5 V at 200 ns, and rlc outputs 5 V to 0.5 V
RC_TAUS = {"iout1": 100e-9, "iout2": 200e-9, "iout3": 150e-9, "iout4": 120e-9}
RLC_ZETAS = {"out1": 0.3, "out2": 0.5}
STEP_START = 200e-9


# ngspice waveforms of the two case decks, made afresh for each session

@pytest.fixture(scope="session")
def waveforms(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    for deck in ("step_tran.cir", "tian_loop.cir"):
        (folder / deck).write_text((CASES / deck).read_text())
        subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True)
    return folder


# helpers

def write_wrdata(path, scale, vectors, complex_values=False):
    columns = []
    for vector in vectors:
        columns.append(scale)
        if complex_values:
            columns += [np.real(vector), np.imag(vector)]
        else:
            columns.append(vector)
    np.savetxt(path, np.column_stack(columns), fmt=" %.8e")
    return path


def run(capsys, *argv):
    code = post.main([str(argument) for argument in argv])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return code, figures, output.err


def step_waveform(t, tau, start=1e-6, initial=0.5, final=5.0):
    return np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))


def ringing_waveform(t, zeta, start=1e-6, initial=0.5, final=5.0, natural_frequency=2 * np.pi * 10e6):
    decay = zeta * natural_frequency
    damped = natural_frequency * np.sqrt(1 - zeta**2)
    elapsed = np.clip(t - start, 0, None)
    response = 1 - np.exp(-decay * elapsed) * (np.cos(damped * elapsed)
                                              + decay / damped * np.sin(damped * elapsed))
    return initial + (final - initial) * response


def overshoot_pct(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))


# reading wrdata files

def test_read_real_layout(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    path = write_wrdata(tmp_path / "tran.txt", t, [t * 2, t * 3])
    scale, vectors = post.read_wrdata(path)
    np.testing.assert_allclose(scale, t, rtol=1e-8)
    np.testing.assert_allclose(vectors[0], t * 2, rtol=1e-8)
    np.testing.assert_allclose(vectors[1], t * 3, rtol=1e-8)


def test_read_complex_layout(tmp_path):
    f = np.logspace(1, 3, 5)
    path = write_wrdata(tmp_path / "ac.txt", f, [1 + 2j * f, 3 - 1j * f], complex_values=True)
    scale, vectors = post.read_wrdata(path, complex_values=True)
    np.testing.assert_allclose(scale, f, rtol=1e-8)
    np.testing.assert_allclose(vectors[0], 1 + 2j * f, rtol=1e-8)
    np.testing.assert_allclose(vectors[1], 3 - 1j * f, rtol=1e-8)


def test_read_skips_vector_name_line(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time            v(out1)         time            v(out2)\n"
                    " 0.0e+00  1.0e+00  0.0e+00  2.0e+00\n"
                    " 1.0e-09  1.5e+00  1.0e-09  2.5e+00\n")
    scale, vectors = post.read_wrdata(path)
    np.testing.assert_allclose(vectors[1], [2.0, 2.5])


def test_read_ngspice_cases(waveforms):
    scale, vectors = post.read_wrdata(waveforms / "rc_rise_tran.txt")
    assert len(vectors) == 4 and scale.size == vectors[0].size
    frequency, vectors = post.read_wrdata(waveforms / "tian_vrun.txt", complex_values=True)
    assert len(vectors) == 2 and np.iscomplexobj(vectors[0])


# garbled input

GARBLED = {
    "empty": "",
    "blank": "\n  \n",
    "text": "simulation failed\n",
    "text_in_data": " 0.0 1.0 0.0 2.0\n 1.0 abc 1.0 2.0\n",
    "nan": " 0.0 1.0 0.0 2.0\n 1.0 nan 1.0 2.0\n 2.0 1.0 2.0 2.0\n",
    "odd_columns": " 0.0 1.0 2.0\n 1.0 1.0 2.0\n",
    "ragged": " 0.0 1.0 0.0 2.0\n 1.0 1.0 1.0\n",
    "single_scale": " 0.0 1.0 2.0 3.0\n 1.0 1.0 2.0 3.0\n",
    "complex_layout": " 1.0 0.5 -0.1 1.0 0.2 0.3\n 2.0 0.4 -0.2 2.0 0.2 0.3\n",
}


@pytest.mark.parametrize("command,name", [("settle", "wake_high_us"), ("overshoot", "overshoot_high_pct")])
@pytest.mark.parametrize("content", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_file_fails(tmp_path, capsys, content, command, name):
    path = tmp_path / "garbled.txt"
    path.write_text(content)
    code, figures, error = run(capsys, command, path, "--start", 0.5, "--name", name)
    assert code != 0
    assert figures == {}
    assert "garbled.txt" in error


def test_binary_file_fails(tmp_path, capsys):
    path = tmp_path / "tran.raw"
    path.write_bytes(bytes(range(256)))
    code, figures, error = run(capsys, "settle", path, "--start", 0.5, "--name", "wake_high_us")
    assert code != 0 and figures == {} and "tran.raw" in error


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, error = run(capsys, "settle", tmp_path / "absent.txt", "--start", 0.5, "--name", "x")
    assert code != 0 and figures == {} and "absent.txt" in error


def test_missing_option_fails(capsys, waveforms):
    with pytest.raises(SystemExit) as exit_info:
        post.main(["settle", str(waveforms / "rc_rise_tran.txt"), "--start", "2e-7"])
    assert exit_info.value.code != 0


# settle

def test_settle_ngspice_rc_case(capsys, waveforms):
    code, figures, _ = run(capsys, "settle", waveforms / "rc_rise_tran.txt", "--start", STEP_START,
                           "--name", "wake_high_us", "--scale", 1e6, "--labels", ",".join(RC_TAUS))
    assert code == 0
    # error 4.5 V exp(-t/tau) reaches 1% of 5 V
    for label, tau in RC_TAUS.items():
        assert figures[f"wake_high_us_{label}"] == pytest.approx(1e6 * tau * np.log(90), rel=0.01)
    assert figures["wake_high_us"] == figures["wake_high_us_iout2"]
    assert set(figures) == {"wake_high_us"} | {f"wake_high_us_{label}" for label in RC_TAUS}


def test_settle_band_option(capsys, waveforms):
    code, figures, _ = run(capsys, "settle", waveforms / "rc_rise_tran.txt", "--start", STEP_START,
                           "--band", 0.05, "--name", "wake_high_s")
    assert code == 0
    assert figures["wake_high_s_out1"] == pytest.approx(100e-9 * np.log(18), rel=0.01)
    assert figures["wake_high_s"] == pytest.approx(200e-9 * np.log(18), rel=0.01)


@pytest.mark.parametrize("taus", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_settle_worst_in_either_order(tmp_path, capsys, taus):
    t = np.linspace(0, 6e-6, 4001)
    path = write_wrdata(tmp_path / "tran.txt", t, [step_waveform(t, tau) for tau in taus])
    code, figures, _ = run(capsys, "settle", path, "--start", 1e-6, "--name", "wake_low_us",
                           "--scale", 1e6, "--labels", "iout1,iout2")
    assert code == 0
    assert figures["wake_low_us"] == pytest.approx(0.3 * np.log(90), rel=0.01)
    assert figures["wake_low_us_iout1"] == pytest.approx(1e6 * taus[0] * np.log(90), rel=0.01)
    assert figures["wake_low_us_iout2"] == pytest.approx(1e6 * taus[1] * np.log(90), rel=0.01)


def test_settle_peak_figures(tmp_path, capsys):
    t = np.linspace(0, 3e-6, 6001)
    path = write_wrdata(tmp_path / "tran.txt", t, [ringing_waveform(t, 0.5, final=5e-6, initial=0),
                                                   step_waveform(t, 100e-9, final=5e-6, initial=0)])
    code, figures, _ = run(capsys, "settle", path, "--start", 1e-6, "--name", "wake_high_us",
                           "--scale", 1e6, "--peak-name", "wake_high_peak_ua", "--peak-scale", 1e6)
    assert code == 0
    expected_peak = 5 * (1 + overshoot_pct(0.5) / 100)
    assert figures["wake_high_peak_ua"] == pytest.approx(expected_peak, rel=1e-3)
    assert figures["wake_high_peak_ua_out1"] == pytest.approx(expected_peak, rel=1e-3)
    assert figures["wake_high_peak_ua_out2"] == pytest.approx(5.0, rel=1e-4)


def test_settle_ratio_figures(tmp_path, capsys):
    t = np.linspace(0, 3e-6, 6001)
    path = write_wrdata(tmp_path / "tran.txt", t, [step_waveform(t, 100e-9, final=5e-6, initial=0),
                                                   ringing_waveform(t, 0.5, final=5e-6, initial=0)])
    code, figures, _ = run(capsys, "settle", path, "--start", 1e-6, "--name", "wake_high_us",
                           "--ratio-name", "peak_ratio_high")
    assert code == 0
    expected = 1 + overshoot_pct(0.5) / 100
    assert figures["peak_ratio_high"] == pytest.approx(expected, rel=1e-3)
    assert figures["peak_ratio_high_out1"] == pytest.approx(1.0, rel=1e-4)
    assert figures["peak_ratio_high_out2"] == pytest.approx(expected, rel=1e-3)


def test_settle_never_settling_output_fails(tmp_path, capsys):
    t = np.linspace(0, 3e-6, 3001)
    runaway = 1 + np.exp((t - t[-1]) / 50e-9)
    path = write_wrdata(tmp_path / "tran.txt", t, [step_waveform(t, 100e-9), runaway])
    code, figures, error = run(capsys, "settle", path, "--start", 1e-6, "--name", "wake_high_us",
                               "--labels", "iout1,iout2")
    assert code != 0
    assert figures == {}
    assert "iout2" in error and "settle" in error


@pytest.mark.parametrize("labels", ["iout1,iout2,iout3", "iout1,iout2,iout3,iout4,iout5", "a,a,b,c", "a,,b,c"])
def test_settle_bad_labels_fail(capsys, labels, waveforms):
    code, figures, error = run(capsys, "settle", waveforms / "rc_rise_tran.txt", "--start", STEP_START,
                               "--name", "wake_high_us", "--labels", labels)
    assert code != 0 and figures == {} and "labels" in error


@pytest.mark.parametrize("start", [-1.0, 1.0, "nan"])
def test_settle_start_outside_fails(capsys, start, waveforms):
    code, figures, error = run(capsys, "settle", waveforms / "rc_rise_tran.txt", "--start", start,
                               "--name", "wake_high_us")
    assert code != 0 and figures == {} and "start" in error


# charge

def supply_waveform(t, amplitude, tau, settled=30e-6, start=1e-6):
    return settled + np.where(t < start, 0.0, amplitude * np.exp(-(t - start) / tau))


@pytest.mark.parametrize("taus", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_charge_until_slowest_output_settles(tmp_path, capsys, taus):
    t = np.linspace(0, 8e-6, 16001)
    outputs = write_wrdata(tmp_path / "outputs.txt", t, [step_waveform(t, tau) for tau in taus])
    supply = write_wrdata(tmp_path / "supply.txt", t, [supply_waveform(t, 100e-6, 0.4e-6)])
    code, figures, _ = run(capsys, "charge", outputs, supply, "--start", 1e-6, "--name", "wake_charge_pc",
                           "--scale", 1e12)
    assert code == 0
    settled = 300e-9 * np.log(90)
    expected = 1e12 * 100e-6 * 0.4e-6 * (1 - np.exp(-settled / 0.4e-6))
    assert figures == {"wake_charge_pc": pytest.approx(expected, rel=2e-3)}


def test_charge_two_supply_vectors_fail(tmp_path, capsys):
    t = np.linspace(0, 8e-6, 4001)
    outputs = write_wrdata(tmp_path / "outputs.txt", t, [step_waveform(t, 100e-9)])
    supply = write_wrdata(tmp_path / "supply.txt", t, [supply_waveform(t, 1e-6, 1e-7)] * 2)
    code, figures, error = run(capsys, "charge", outputs, supply, "--start", 1e-6, "--name", "wake_charge_pc")
    assert code != 0 and figures == {} and "supply current alone" in error


@pytest.mark.parametrize("garbled", ["outputs", "supply"])
def test_charge_garbled_file_fails(tmp_path, capsys, garbled):
    t = np.linspace(0, 8e-6, 4001)
    files = {"outputs": write_wrdata(tmp_path / "outputs.txt", t, [step_waveform(t, 100e-9)]),
             "supply": write_wrdata(tmp_path / "supply.txt", t, [supply_waveform(t, 1e-6, 1e-7)])}
    files[garbled].write_text(GARBLED["text_in_data"])
    code, figures, error = run(capsys, "charge", files["outputs"], files["supply"], "--start", 1e-6,
                               "--name", "wake_charge_pc")
    assert code != 0 and figures == {} and f"{garbled}.txt" in error


def test_charge_supply_shorter_than_settling_fails(tmp_path, capsys):
    t = np.linspace(0, 8e-6, 4001)
    outputs = write_wrdata(tmp_path / "outputs.txt", t, [step_waveform(t, 300e-9)])
    short = np.linspace(0, 1.5e-6, 301)
    supply = write_wrdata(tmp_path / "supply.txt", short, [supply_waveform(short, 1e-6, 1e-7)])
    code, figures, error = run(capsys, "charge", outputs, supply, "--start", 1e-6, "--name", "wake_charge_pc")
    assert code != 0 and figures == {} and "past the end" in error


# overshoot

def test_overshoot_ngspice_rlc_falling_case(capsys, waveforms):
    code, figures, _ = run(capsys, "overshoot", waveforms / "rlc_fall_tran.txt", "--start", STEP_START,
                           "--name", "overshoot_low_pct")
    assert code == 0
    for label, zeta in RLC_ZETAS.items():
        assert figures[f"overshoot_low_pct_{label}"] == pytest.approx(overshoot_pct(zeta), rel=0.01)
    assert figures["overshoot_low_pct"] == figures["overshoot_low_pct_out1"]


def test_overshoot_ngspice_rc_case_is_zero(capsys, waveforms):
    code, figures, _ = run(capsys, "overshoot", waveforms / "rc_rise_tran.txt", "--start", STEP_START,
                           "--name", "overshoot_high_pct")
    assert code == 0
    assert figures["overshoot_high_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("zetas", [(0.7, 0.3), (0.3, 0.7)])
def test_overshoot_worst_in_either_order(tmp_path, capsys, zetas):
    t = np.linspace(0, 2e-6, 8001)
    path = write_wrdata(tmp_path / "tran.txt", t, [ringing_waveform(t, zeta) for zeta in zetas])
    code, figures, _ = run(capsys, "overshoot", path, "--start", 1e-6, "--name", "overshoot_high_pct",
                           "--labels", "iout1,iout2")
    assert code == 0
    assert figures["overshoot_high_pct"] == pytest.approx(overshoot_pct(0.3), rel=0.01)
    assert figures["overshoot_high_pct_iout1"] == pytest.approx(overshoot_pct(zetas[0]), rel=0.01)
    assert figures["overshoot_high_pct_iout2"] == pytest.approx(overshoot_pct(zetas[1]), rel=0.01)


def test_overshoot_initial_option(tmp_path, capsys):
    t = np.linspace(0, 2e-6, 8001)
    path = write_wrdata(tmp_path / "tran.txt", t, [ringing_waveform(t, 0.5, initial=0.5, final=5.0)])
    code, figures, _ = run(capsys, "overshoot", path, "--start", 1e-6, "--name", "overshoot_high_pct",
                           "--initial", 0.0)
    assert code == 0
    # the same excursion against a 5 V step instead of 4.5 V
    assert figures["overshoot_high_pct"] == pytest.approx(overshoot_pct(0.5) * 4.5 / 5.0, rel=0.01)


def test_overshoot_flat_waveform_fails(tmp_path, capsys):
    t = np.linspace(0, 2e-6, 101)
    path = write_wrdata(tmp_path / "tran.txt", t, [np.full_like(t, 5e-6)])
    code, figures, error = run(capsys, "overshoot", path, "--start", 1e-6, "--name", "overshoot_high_pct")
    assert code != 0 and figures == {} and "too small" in error


# phase margin

def tian_case_margin():
    # tian_loop.cir: T(s) = 500 / ((1 + s / (2 pi 1 kHz)) (1 + s / (2 pi 1 MHz)))
    pole1, pole2, dc_gain = 1e3, 1e6, 500.0
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - dc_gain**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2)), unity


def test_pm_ngspice_tian_case(capsys, waveforms):
    code, figures, _ = run(capsys, "pm", waveforms / "tian_vrun.txt", waveforms / "tian_irun.txt",
                           "--name", "pm_high_deg")
    assert code == 0
    margin, unity = tian_case_margin()
    assert figures["pm_high_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["pm_high_deg_ugf_hz"] == pytest.approx(unity, rel=0.005)
    assert set(figures) == {"pm_high_deg", "pm_high_deg_ugf_hz"}


def test_pm_ugf_name_option(capsys, waveforms):
    code, figures, _ = run(capsys, "pm", waveforms / "tian_vrun.txt", waveforms / "tian_irun.txt",
                           "--name", "pm_low_deg", "--ugf-name", "ugf_low_hz")
    assert code == 0
    assert set(figures) == {"pm_low_deg", "ugf_low_hz"}


def test_pm_gain_name_option(capsys, waveforms):
    code, figures, _ = run(capsys, "pm", waveforms / "tian_vrun.txt", waveforms / "tian_irun.txt",
                           "--name", "pm_high_deg", "--gain-name", "loop_gain_high_db")
    assert code == 0
    # lowest frequency of the case is far below its 1 kHz pole, so the gain is 500 (54.0 dB)
    assert figures["loop_gain_high_db"] == pytest.approx(20 * np.log10(500.0), abs=0.05)


def test_pm_never_crossing_fails(tmp_path, capsys):
    f = np.logspace(1, 8, 15)
    ones = np.ones_like(f, dtype=complex)
    # D = v1 = 0.1, so T = 1/9 everywhere
    voltage_run = write_wrdata(tmp_path / "vrun.txt", f, [0.1 * ones, 0 * ones], complex_values=True)
    current_run = write_wrdata(tmp_path / "irun.txt", f, [0 * ones, 0 * ones], complex_values=True)
    code, figures, error = run(capsys, "pm", voltage_run, current_run, "--name", "pm_high_deg")
    assert code != 0 and figures == {} and "never crosses" in error


def test_pm_different_frequencies_fail(tmp_path, capsys, waveforms):
    frequency, vectors = post.read_wrdata(waveforms / "tian_irun.txt", complex_values=True)
    current_run = write_wrdata(tmp_path / "irun.txt", frequency * 1.01, vectors, complex_values=True)
    code, figures, error = run(capsys, "pm", waveforms / "tian_vrun.txt", current_run, "--name", "pm_high_deg")
    assert code != 0 and figures == {} and "frequencies" in error


def test_pm_wrong_vector_count_fails(tmp_path, capsys, waveforms):
    frequency, vectors = post.read_wrdata(waveforms / "tian_irun.txt", complex_values=True)
    current_run = write_wrdata(tmp_path / "irun.txt", frequency, vectors + vectors[:1], complex_values=True)
    code, figures, error = run(capsys, "pm", waveforms / "tian_vrun.txt", current_run, "--name", "pm_high_deg")
    assert code != 0 and figures == {} and "3 vectors" in error


def test_pm_real_file_fails(capsys, waveforms):
    code, figures, error = run(capsys, "pm", waveforms / "rc_rise_tran.txt", waveforms / "tian_irun.txt",
                               "--name", "pm_high_deg")
    assert code != 0 and figures == {} and "complex" in error


def test_pm_missing_current_run_fails(tmp_path, capsys, waveforms):
    code, figures, error = run(capsys, "pm", waveforms / "tian_vrun.txt", tmp_path / "irun.txt",
                               "--name", "pm_high_deg")
    assert code != 0 and figures == {} and "irun.txt" in error


# file lookup

def test_relative_file_found_under_signoff_dir(tmp_path, capsys, monkeypatch, waveforms):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(waveforms))
    code, figures, _ = run(capsys, "pm", "tian_vrun.txt", "tian_irun.txt", "--name", "pm_high_deg")
    assert code == 0 and "pm_high_deg" in figures


def test_current_directory_comes_first(tmp_path, capsys, monkeypatch, waveforms):
    t = np.linspace(0, 6e-6, 4001)
    write_wrdata(tmp_path / "rc_rise_tran.txt", t, [step_waveform(t, 300e-9)])
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(waveforms))
    code, figures, _ = run(capsys, "settle", "rc_rise_tran.txt", "--start", 1e-6, "--name", "wake_us",
                           "--scale", 1e6)
    assert code == 0
    assert figures["wake_us"] == pytest.approx(0.3 * np.log(90), rel=0.01)
    assert set(figures) == {"wake_us", "wake_us_out1"}


def test_file_missing_here_and_under_signoff_dir_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    code, figures, error = run(capsys, "settle", "absent.txt", "--start", 0.5, "--name", "x")
    assert code != 0 and figures == {} and "SIGNOFF_DIR" in error


# command line

def run_module(*argv):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "framebias.post", *map(str, argv)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_module_prints_figures(waveforms):
    result = run_module("settle", waveforms / "rc_rise_tran.txt", "--start", STEP_START, "--name", "wake_high_us",
                        "--scale", 1e6)
    assert result.returncode == 0, result.stderr
    assert re.match(r"wake_high_us = [0-9.]+\n", result.stdout)
    assert len(result.stdout.splitlines()) == 5


def test_module_fails_with_message(waveforms):
    result = run_module("pm", waveforms / "tian_vrun.txt", waveforms / "absent.txt", "--name", "pm_high_deg")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


# trim model against a sweep

def _trim_sweep(path, currents):
    codes = np.arange(-32, 32)
    path.write_text("".join(f"{c:.6e} {i:.9e}\n" for c, i in zip(codes[:len(currents)], currents)))


def test_trim_model_misfit_known_answer(tmp_path, capsys):
    from framebias import model
    netlist = tmp_path / "rset.spice"
    netlist.write_text("\n".join([
        "XR1 a b VSS rhigh w=1e-6 l=49.22e-6 m=1 b=0",
        *[f"XRH{bit} h{bit} h{bit + 1} VSS rhigh w=1e-6 l={3.91 * 2 ** bit}e-6 m=1 b=0" for bit in range(6)]]))
    fixed = model.rhigh(49.22e-6, 1e-6)
    trim = model.Trim(fixed, model.trim_segments(netlist.read_text(), "RH"))
    currents = trim.currents()
    currents[10] *= 1.004
    sweep = tmp_path / "trim_high.txt"
    _trim_sweep(sweep, currents)
    assert post.main(["trim", str(sweep), "--netlist", str(netlist), "--fixed", "R1", "--segments", "RH",
                      "--name", "misfit"]) == 0
    assert capsys.readouterr().out == "misfit = 0.4\n"


def test_trim_model_fails_on_a_short_sweep(tmp_path):
    netlist = tmp_path / "rset.spice"
    netlist.write_text("XR1 a b VSS rhigh w=1e-6 l=49.22e-6\n")
    sweep = tmp_path / "trim_high.txt"
    _trim_sweep(sweep, np.full(63, 5e-6))
    assert post.main(["trim", str(sweep), "--netlist", str(netlist), "--fixed", "R1", "--segments", "RH",
                      "--name", "misfit"]) == 1


# device voltages

MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"


@pytest.fixture(scope="session")
def device_run(tmp_path_factory):
    """device_voltage.cir run on the kit's MOS models: a binary raw file and the expanded netlist."""
    folder = tmp_path_factory.mktemp("devices")
    osdi = MODELS / "osdi/psp103.osdi"
    assert osdi.is_file(), f"the kit's PSP model is not at {osdi}; PDK_ROOT must name the kit's root"
    (folder / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {osdi}\n")
    deck = (CASES / "device_voltage.cir").read_text().replace("MODELS", str(MODELS / "models"))
    (folder / "device_voltage.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "device_voltage.cir"], cwd=folder, check=True, capture_output=True)
    return folder


def test_read_raw_ngspice_case(device_run):
    names, data = post.read_raw(device_run / "run.raw")
    assert names[0] == "time" and data.shape[1] == len(names)
    assert not any("#" in name for name in names)
    drain = data[:, names.index("v(d2)")]
    assert np.min(drain) == pytest.approx(-0.3, abs=1e-6)


def test_mos_listing_ngspice_case(device_run):
    devices = post.read_mos_listing(device_run / "devices.txt", "xdut.")
    assert sorted(devices) == ["n.xdut.xn.nsg13_lv_nmos", "n.xdut.xp.nsg13_lv_pmos"]
    assert devices["n.xdut.xn.nsg13_lv_nmos"] == ("d1", "g1", "0", "0")


def test_device_voltage_known_answer(capsys, device_run):
    code, figures, err = run(capsys, "devices", device_run / "run.raw", device_run / "devices.txt",
                             "--prefix", "xdut.", "--name", "device_max_v")
    assert code == 0, err
    # the PMOS drain at -0.3 V against its gate, source and bulk at 1.2 V; the 3 V device is outside
    assert figures["device_max_v"] == pytest.approx(1.5, abs=1e-3)
    assert "n.xdut.xp.nsg13_lv_pmos" in err


def test_device_voltage_whole_run_takes_every_device(capsys, device_run):
    code, figures, err = run(capsys, "devices", device_run / "run.raw", device_run / "devices.txt",
                             "--prefix", "", "--name", "device_max_v")
    assert code == 0, err
    assert figures["device_max_v"] == pytest.approx(3.0, abs=1e-3)


def test_largest_terminal_voltage_picks_worst_in_both_orders():
    volts = {"a": np.array([0, 0.2, 1.4, 0.2, 0]), "b": np.array([0, -0.1, -0.6, 0, 0]),
             "c": np.full(5, 0.4), "0": np.zeros(5)}
    low = ("a", "c", "0", "0")       # largest a to source: 1.4 V
    high = ("c", "c", "b", "0")      # largest c to b: 1.0 V; b to bulk: 0.6 V
    for devices in ({"m1": low, "m2": high}, {"m2": high, "m1": low}):
        value, name, pair = measure.largest_terminal_voltage(devices, volts.__getitem__)
        assert (value, name, pair) == (pytest.approx(1.4), "m1", "ds")
    # a rail kicked the other way counts by its size
    value, name, pair = measure.largest_terminal_voltage({"m2": high}, volts.__getitem__)
    assert (value, name, pair) == (pytest.approx(1.0), "m2", "ds")


def test_largest_terminal_voltage_not_halved_or_signed():
    volts = {"d": np.array([0.0, -0.8]), "g": np.array([0.0, 0.8]), "0": np.zeros(2)}
    value, _, pair = measure.largest_terminal_voltage({"m": ("d", "g", "0", "0")}, volts.__getitem__)
    assert value == pytest.approx(1.6) and pair == "dg"


def test_largest_terminal_voltage_fails_without_devices():
    with pytest.raises(ValueError, match="no devices"):
        measure.largest_terminal_voltage({}, lambda node: np.zeros(2))
    with pytest.raises(ValueError, match="expected drain, gate, source and bulk"):
        measure.largest_terminal_voltage({"m": ("d", "g", "s")}, lambda node: np.zeros(2))


def test_device_voltage_missing_node_fails(tmp_path, capsys, device_run):
    listing = tmp_path / "devices.txt"
    listing.write_text((device_run / "devices.txt").read_text().replace(" d2 ", " nowhere "))
    code, _, err = run(capsys, "devices", device_run / "run.raw", listing, "--prefix", "xdut.", "--name", "v")
    assert code == 1 and "no voltage of node nowhere" in err


def test_device_voltage_prefix_with_no_device_fails(capsys, device_run):
    code, _, err = run(capsys, "devices", device_run / "run.raw", device_run / "devices.txt",
                       "--prefix", "xnone.", "--name", "v")
    assert code == 1 and "no kit MOS device under xnone." in err


def test_device_voltage_truncated_raw_fails(tmp_path, capsys, device_run):
    raw = tmp_path / "run.raw"
    raw.write_bytes((device_run / "run.raw").read_bytes()[:-8])
    code, _, err = run(capsys, "devices", raw, device_run / "devices.txt", "--prefix", "xdut.", "--name", "v")
    assert code == 1 and "shorter than" in err


def test_device_voltage_text_raw_fails(tmp_path, capsys, device_run):
    raw = tmp_path / "run.raw"
    raw.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    code, _, err = run(capsys, "devices", raw, device_run / "devices.txt", "--prefix", "xdut.", "--name", "v")
    assert code == 1 and "not a binary ngspice raw file" in err


def test_device_voltage_missing_listing_fails(tmp_path, capsys, device_run):
    code, _, err = run(capsys, "devices", device_run / "run.raw", tmp_path / "none.txt",
                       "--prefix", "xdut.", "--name", "v")
    assert code == 1 and "no file" in err
