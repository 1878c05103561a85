"""Command line and failing records"""

import numpy as np
import pytest

from records import (AC_FREQUENCY, STABILITY_FREQUENCY, aggressor_pair, drop_vector, edit_line, run_measure,
                     tone_power_amplitude, write_nets, write_noise_terms, write_sparam, write_sparam_node, write_tran,
                     write_wrdata)


def _sparam(folder):
    write_sparam(folder, "high", 0.6, 2.0, -2.0, 3.0, 2.5)
    write_sparam(folder, "low", 0.6, 1.0, -1.0, 1.5, 1.25)
    write_sparam_node(folder)


def _noise(folder):
    density = np.full(AC_FREQUENCY.size, 1.2e-9)
    write_wrdata(folder / "noise.txt", "frequency", AC_FREQUENCY,
                 {"inoise_spectrum": density, "onoise_spectrum": 10 * density})
    write_noise_terms(folder)


def _iip3(folder):
    for name in ("high", "low"):
        for index, level in ((1, -34), (2, -40)):
            pair = aggressor_pair(tone_power_amplitude(level), 4.0, -40.0, 1e-3)
            for suffix, (time, vod, vemf, vrail) in zip(("", "_delayed"), pair):
                write_tran(folder / f"iip3_{name}_{index}{suffix}.txt", time, vod=vod, vemf=vemf, vrail=vrail)
    time = np.arange(10001) * 10e-12
    write_tran(folder / "iip3_off.txt", time, vod=1e-6 * np.sin(2 * np.pi * 0.95e9 * time)
               + 1e-6 * np.sin(2 * np.pi * 1.1e9 * time), vemf=0 * time, vrail=1.8 + 0 * time)


def _psrr(folder):
    frequency = np.logspace(5, 10, 51)
    ones = np.ones(frequency.size, dtype=complex)
    for name in ("high", "low"):
        write_wrdata(folder / f"psrr_{name}.txt", "frequency", frequency,
                     {"vdd": ones, "vop": 0.21 * ones, "von": 0.2 * ones, "vcg": 0.1 * ones,
                      "vcs": 0.1 * ones, "vx": 0.05 * ones})
        write_nets(folder / f"psrr_{name}_nets.raw", frequency,
                   {"xdut.ics": 0.002, "xdut.vcas_cs": 0.001, "xdut.xcore.xcs_g2": 0.003})


def _stability(folder):
    matrix = np.zeros((STABILITY_FREQUENCY.size, 3, 3), dtype=complex)
    matrix[:, 0, 0] = 0.1
    matrix[:, 1, 0], matrix[:, 2, 0] = 2.0, -2.0
    matrix[:, 0, 1], matrix[:, 0, 2] = 0.01, -0.01
    for name in ("high", "low"):
        vectors = {f"s{row + 1}{column + 1}": matrix[:, row, column] for row in range(3) for column in range(3)}
        write_wrdata(folder / f"stability_{name}.txt", "frequency", STABILITY_FREQUENCY, vectors)


def _startup(folder):
    time = np.linspace(0, 30e-6, 3001)
    write_tran(folder / "startup.txt", time, vdd=np.clip(time / 10e-6, 0, 1) * 1.8,
               vx=np.interp(time, [0, 10e-6, 14e-6, 30e-6], [0, 0, 0.4, 0.4]))
    time = np.linspace(0, 6.09e-6, 610)
    write_tran(folder / "startup_fast.txt", time, vdd=np.clip(time / 100e-9, 0, 1) * 1.8,
               vx=np.interp(time, [0, 50e-9, 1e-6, 6.09e-6], [0, 0, 0.4, 0.4]))


def _function(folder):
    time = np.arange(100001) * 10e-12
    vemf = 20e-3 * np.cos(2 * np.pi * 1e9 * time)
    write_tran(folder / "function.txt", time, vod=3.5 * vemf, vemf=vemf, vdd=np.full(time.size, 1.8),
               idd=np.full(time.size, 0.013))


# Each bench with its record writer, one of its files, one vector in it and its figure count
BENCHES = {
    "sparam": (_sparam, "sparam_low.txt", "vcs", 28),
    "noise": (_noise, "noise.txt", "inoise_spectrum", 21),
    "iip3": (_iip3, "iip3_low_2.txt", "vemf", 10),
    "psrr": (_psrr, "psrr_high.txt", "vdd", 40),
    "stability": (_stability, "stability_low.txt", "s32", 4),
    "startup": (_startup, "startup.txt", "vx", 4),
    "function": (_function, "function.txt", "idd", 2),
}


@pytest.mark.parametrize("bench", BENCHES)
def test_valid_records_print_every_figure(tmp_path, bench):
    write, _, _, count = BENCHES[bench]
    write(tmp_path)
    code, figures, errors = run_measure(bench, tmp_path)
    assert code == 0, errors
    assert len(figures) == count
    assert all(np.isfinite(value) for value in figures.values())


@pytest.mark.parametrize("bench", BENCHES)
def test_signoff_dir_names_record_folder(tmp_path, bench):
    write, _, _, count = BENCHES[bench]
    write(tmp_path)
    code, figures, errors = run_measure(bench, tmp_path, environment_folder=True)
    assert code == 0, errors
    assert len(figures) == count


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_file_fails(tmp_path, bench):
    write, name, _, _ = BENCHES[bench]
    write(tmp_path)
    (tmp_path / name).unlink()
    code, figures, errors = run_measure(bench, tmp_path)
    assert code != 0 and not figures
    assert f"{name}: file not found" in errors


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_vector_fails(tmp_path, bench):
    write, name, vector, _ = BENCHES[bench]
    write(tmp_path)
    drop_vector(tmp_path / name, vector)
    code, figures, errors = run_measure(bench, tmp_path)
    assert code != 0 and not figures
    assert f"{name}: vector '{vector}' is missing" in errors


@pytest.mark.parametrize("bench", BENCHES)
def test_garbled_line_fails(tmp_path, bench):
    write, name, _, _ = BENCHES[bench]
    write(tmp_path)
    line = (tmp_path / name).read_text().splitlines()[5].split()
    line[1] = line[1][:6] + "#" + line[1][7:]
    edit_line(tmp_path / name, 6, " ".join(line))
    code, figures, errors = run_measure(bench, tmp_path)
    assert code != 0 and not figures
    assert f"{name}: line 6 holds a non-numeric value" in errors


@pytest.mark.parametrize("bench", BENCHES)
def test_nan_fails(tmp_path, bench):
    write, name, _, _ = BENCHES[bench]
    write(tmp_path)
    line = (tmp_path / name).read_text().splitlines()[-1].split()
    line[-1] = "nan"
    edit_line(tmp_path / name, len((tmp_path / name).read_text().splitlines()), " ".join(line))
    code, figures, errors = run_measure(bench, tmp_path)
    assert code != 0 and not figures
    assert "holds NaN or infinity" in errors


@pytest.mark.parametrize("bench", BENCHES)
def test_empty_record_fails(tmp_path, bench):
    write, name, _, _ = BENCHES[bench]
    write(tmp_path)
    (tmp_path / name).write_text((tmp_path / name).read_text().splitlines()[0] + "\n")
    code, figures, errors = run_measure(bench, tmp_path)
    assert code != 0 and not figures
    assert f"{name}: record has a header but no data" in errors


def test_no_folder_fails():
    code, figures, errors = run_measure("sparam", None)
    assert code != 0 and not figures
    assert "set SIGNOFF_DIR or pass --dir" in errors


def test_absent_folder_fails(tmp_path):
    code, figures, errors = run_measure("sparam", tmp_path / "absent")
    assert code != 0 and not figures
    assert "does not exist" in errors


def test_unknown_bench_fails(tmp_path):
    code, figures, _ = run_measure("model", tmp_path)
    assert code != 0 and not figures
