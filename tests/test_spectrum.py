# ============================================================================
# test_spectrum.py  known tones and bad files for spectrum.py
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import spectrum  # noqa: E402

SCRIPT = ROOT / "benches" / "spectrum.py"


# ============================================================================
# Helpers
# ============================================================================
def record(tones, count=64, offset=0.0):
    """Sum of (bin, amplitude, phase) cosines over one coherent record."""
    n = np.arange(count)
    signal = np.full(count, offset)
    for tone_bin, amplitude, phase in tones:
        signal += amplitude * np.cos(2 * math.pi * tone_bin * n / count + phase)
    return signal


def write_wrdata(path, samples):
    lines = [" time            held"]
    lines += [f" {18e-9 + 50e-9 * k:.8e}  {value:.8e}" for k, value in enumerate(samples)]
    path.write_text("\n".join(lines) + "\n")


def run_script(*arguments, cwd):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=cwd,
                          capture_output=True, text=True)


def printed(output, name):
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"{name} not printed in {output!r}")


# ============================================================================
# Known tone and spur
# ============================================================================
def test_sfdr_of_a_known_spur_at_60_dbc():
    samples = record([(31, 0.6, 0.3), (29, 0.6e-3, 1.1)])
    assert spectrum.sfdr_dbc(samples, 31) == pytest.approx(60.0, abs=0.05)


def test_spur_twice_as_large_reads_6_db_lower():
    samples = record([(31, 0.6, 0.3), (29, 1.2e-3, 1.1)])
    assert spectrum.sfdr_dbc(samples, 31) == pytest.approx(53.98, abs=0.05)


def test_fundamental_amplitude_is_peak_volts():
    samples = record([(31, 0.6, 0.7)])
    assert spectrum.tone_amplitude(samples, 31) == pytest.approx(0.6, rel=1e-9)


def test_dc_offset_is_not_a_spur():
    samples = record([(31, 0.6, 0.0), (7, 0.6e-4, 0.0)], offset=0.05)
    assert spectrum.largest_spur(samples, 31)[0] == 7
    assert spectrum.sfdr_dbc(samples, 31) == pytest.approx(80.0, abs=0.05)


# ============================================================================
# Spur below and above the fundamental, both orders
# ============================================================================
@pytest.mark.parametrize("low, high, worst_bin", [
    (1.0e-3, 0.3e-3, 5),
    (0.3e-3, 1.0e-3, 32),
])
def test_worst_spur_either_side_of_fundamental(low, high, worst_bin):
    # bin 32 is Nyquist, the only bin above 31 of 64, and takes phase 0 to keep its amplitude
    samples = record([(31, 0.6, 0.2), (5, low, 0.4), (32, high, 0.0)])
    spur_bin, spur = spectrum.largest_spur(samples, 31)
    assert spur_bin == worst_bin
    assert spur == pytest.approx(1.0e-3, rel=1e-6)
    assert spectrum.sfdr_dbc(samples, 31) == pytest.approx(20 * math.log10(600), abs=0.05)


@pytest.mark.parametrize("low, high, worst_bin", [
    (2.0e-3, 0.5e-3, 3),
    (0.5e-3, 2.0e-3, 20),
])
def test_worst_spur_with_a_mid_band_fundamental(low, high, worst_bin):
    samples = record([(9, 0.5, 0.0), (3, low, 0.9), (20, high, 2.1)])
    assert spectrum.largest_spur(samples, 9)[0] == worst_bin
    assert spectrum.sfdr_dbc(samples, 9) == pytest.approx(20 * math.log10(250), abs=0.05)


# ============================================================================
# Fundamental amplitude
# ============================================================================
def test_track_loss_at_the_rc_corner():
    # at 2 pi f R C = 1 the RC passes 1/sqrt(2) of the amplitude
    resistance = 1.0 / (2 * math.pi * 1e7 * 1e-12)
    loss = spectrum.track_loss(0.6, 1e7, resistance, 1e-12)
    assert loss == pytest.approx(0.6 * (1 - 1 / math.sqrt(2)), rel=1e-9)


def test_allowed_deviation_of_the_input_network():
    # 1191 ohm and 1 pF at 9.6875 MHz lose 1.570 mV of 0.6 V, plus the 1.2 mV limit
    assert spectrum.allowed_deviation() == pytest.approx(2.770e-3, abs=2e-6)


@pytest.mark.parametrize("amplitude, passes", [
    (0.6, True),
    (0.6 - 2.67e-3, True),
    (0.6 + 2.67e-3, True),
    (0.6 - 2.87e-3, False),
    (0.6 + 2.87e-3, False),
    (0.3, False),
    (1.2, False),
    (-0.6, True),
])
def test_fundamental_against_full_scale(amplitude, passes):
    # a negative amplitude is a phase of 180 degrees, which the record cannot tell apart
    samples = record([(31, amplitude, 0.4), (29, 0.6e-3, 1.1)])
    if passes:
        assert spectrum.check_fundamental(samples, 31) == pytest.approx(abs(amplitude), rel=1e-9)
    else:
        with pytest.raises(spectrum.SampleError):
            spectrum.check_fundamental(samples, 31)


def test_attenuated_record_fails_on_its_amplitude(tmp_path):
    # a clean sine at a twentieth of full scale has a spotless spectrum
    samples = spectrum.read_samples(CASES / "held_twentieth.txt", 64)
    assert spectrum.sfdr_dbc(samples, 31) > 120
    result = run_script("--file", str(CASES / "held_twentieth.txt"), cwd=tmp_path)
    assert result.returncode != 0
    assert printed(result.stdout, "fundamental_v") == pytest.approx(0.03, rel=1e-6)
    assert "sfdr_dbc" not in result.stdout
    assert "fundamental" in result.stderr


def test_record_that_does_not_hold_fails(tmp_path):
    write_wrdata(tmp_path / "held.txt", record([], offset=1e-7))
    result = run_script(cwd=tmp_path)
    assert result.returncode != 0
    assert "sfdr_dbc" not in result.stdout


# ============================================================================
# Tone level for the rejection benches
# ============================================================================
def test_tone_at_bin_4_of_16_samples():
    samples = record([(4, 2.0e-3, 0.8)], count=16, offset=0.3)
    assert spectrum.tone_amplitude(samples, 4) == pytest.approx(2.0e-3, rel=1e-9)


def test_rejection_printed_from_the_command_line(tmp_path):
    write_wrdata(tmp_path / "held.txt", record([(4, 2.0e-3, 0.8)], count=16, offset=0.3))
    result = run_script("--record", "16", "--tone", "4", "--reference", "0.02", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "rej_db") == pytest.approx(20.0, abs=0.01)


# ============================================================================
# Command line on a good record
# ============================================================================
def test_command_line_reads_signoff_dir(tmp_path):
    write_wrdata(tmp_path / "held.txt", record([(31, 0.6, 0.3), (2, 0.6e-3, 0.0)]))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "sfdr_dbc") == pytest.approx(60.0, abs=0.05)
    assert printed(result.stdout, "sfdr_spur_bin") == 2
    assert printed(result.stdout, "fundamental_v") == pytest.approx(0.6, rel=1e-9)


# ============================================================================
# Files that must fail
# ============================================================================
def test_missing_file_fails(tmp_path):
    result = run_script(cwd=tmp_path)
    assert result.returncode != 0
    assert "sfdr_dbc" not in result.stdout


def test_short_file_fails(tmp_path):
    result = run_script("--file", str(CASES / "held_short.txt"), cwd=tmp_path)
    assert result.returncode != 0
    assert "63 samples" in result.stderr


def test_garbled_file_fails(tmp_path):
    result = run_script("--file", str(CASES / "held_garbled.txt"), cwd=tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_empty_file_fails(tmp_path):
    (tmp_path / "held.txt").write_text("")
    assert run_script(cwd=tmp_path).returncode != 0


def test_long_file_fails(tmp_path):
    write_wrdata(tmp_path / "held.txt", record([(31, 0.6, 0.0)], count=68))
    assert run_script(cwd=tmp_path).returncode != 0


def test_nan_sample_fails(tmp_path):
    samples = record([(31, 0.6, 0.0)])
    samples[10] = float("nan")
    write_wrdata(tmp_path / "held.txt", samples)
    assert run_script(cwd=tmp_path).returncode != 0
