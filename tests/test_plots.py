"""Datasheet plot tests"""

import os
import shutil

import numpy
import pytest

from noa_design import plots

CASES = "tests/cases"


def test_response_known_answer():
    print("reading gain and CMRR in their own columns")
    frequency, gain_db, cmrr_db = plots.read_response(f"{CASES}/plots_response_small.txt")
    assert list(frequency) == [1.0, 10.0, 100.0, 1000.0]
    assert gain_db[0] == pytest.approx(26.0)
    assert gain_db[-1] == pytest.approx(20.0)
    assert cmrr_db[0] == pytest.approx(94.0)
    assert cmrr_db[-1] == pytest.approx(60.0)


def test_noise_density_known_answer():
    print("reading the noise density")
    frequency, density = plots.read_noise_density(f"{CASES}/plots_noise_small.txt")
    assert frequency[1] == pytest.approx(1.0)
    assert density[1] == pytest.approx(2300.0)


def test_wake_known_answer():
    print("reading the wake-up record and timing PD's fall")
    time, waves = plots.read_wake(f"{CASES}/plots_wake_small.txt")
    assert waves["out"][-1] == pytest.approx(0.8)
    assert waves["ref"][-1] == pytest.approx(0.6)
    assert waves["clamp"][-1] == pytest.approx(0.0)
    assert waves["ready"][-1] == pytest.approx(1.2)

    # Tell the fall from the rise 1.05 us
    assert plots.falling_edge(time, waves["pd"]) == pytest.approx(20.05e-6, abs=1e-12)


def test_edge_that_never_falls_fails():
    print("refusing a PD that never falls")
    time = numpy.array([0.0, 1e-6, 2e-6, 3e-6])
    with pytest.raises(ValueError):
        plots.falling_edge(time, numpy.array([0.0, 1.2, 1.2, 1.2]))
    with pytest.raises(ValueError):
        plots.falling_edge(time, numpy.zeros(4))


def test_garbled_and_missing_records_fail():
    print("refusing garbled, mismatched and missing records")
    with pytest.raises(ValueError):
        plots.read_response(f"{CASES}/plots_response_garbled.txt")
    with pytest.raises(ValueError):
        plots.read_response(f"{CASES}/plots_response_scale.txt")
    with pytest.raises(ValueError):
        plots.read_noise_density(f"{CASES}/plots_noise_negative.txt")
    with pytest.raises(ValueError):
        plots.read_wake(f"{CASES}/plots_response_small.txt")
    with pytest.raises(OSError):
        plots.read_response(f"{CASES}/no_such_file.txt")


def test_samples_in_number_order(tmp_path):
    print("listing mismatch samples 2 and 10 in number order")
    for number in (10, 2):
        folder = tmp_path / "spec" / "response" / f"typical_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "response.txt").write_text(str(number))
    files = plots.sample_files(str(tmp_path), "response", "response.txt")
    assert [os.path.basename(os.path.dirname(path)) for path in files] == ["typical_sample_2", "typical_sample_10"]
    with pytest.raises(FileNotFoundError):
        plots.sample_files(str(tmp_path), "noise_density", "noise_density.txt")


def test_plots_are_drawn(tmp_path):
    print("drawing the three plots from small records")
    nominal = tmp_path / "nominal"
    mismatch = tmp_path / "mismatch"
    records = {
        nominal / "spec" / "response" / "typical": ("plots_response_small.txt", "response.txt"),
        nominal / "spec" / "noise_density" / "typical": ("plots_noise_small.txt", "noise_density.txt"),
        nominal / "spec" / "wake_record" / "typical": ("plots_wake_small.txt", "wake_record.txt"),
        mismatch / "spec" / "response" / "typical_sample_1": ("plots_response_small.txt", "response.txt"),
    }
    for folder, (case, name) in records.items():
        folder.mkdir(parents=True)
        shutil.copy(f"{CASES}/{case}", folder / name)
    output = tmp_path / "doc"
    plots.main([str(nominal), str(mismatch), str(output), "--nominal-command", "nominal run", "--mismatch-command", "mismatch run"])
    for name in ("plot_response.png", "plot_noise.png", "plot_wake.png"):
        size = (output / name).stat().st_size
        assert 0 < size < 100_000, f"{name} is {size} bytes"
