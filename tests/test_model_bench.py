"""Model bench tests"""

import subprocess

import numpy as np
import pytest

from nagrin import model, model_bench, plots


# Preamplifier fit

def transimpedance(freq, gain=-1e6, decay=200e-9, rise=10e-9):
    s = 2j * np.pi * freq
    return gain / ((1 + s * decay) * (1 + s * rise))


def test_preamp_fit_recovers_gain_decay_and_rise():
    freq = model.frequency_grid(1.0, 2e9, 40)
    preamp = model_bench.preamp_fit(freq, transimpedance(freq))
    figures = model_bench.preamp_figures(preamp)
    print("preamp fit", figures, preamp.gain)
    assert preamp.gain == pytest.approx(-1e6, rel=1e-6)
    assert figures["preamp_decay_ns"] == pytest.approx(200, rel=1e-6)
    assert figures["preamp_rise_ns"] == pytest.approx(10, rel=1e-6)

    # 1/Cf as the step: gain over decay, 5 mV/fC
    assert figures["preamp_mv_per_fc"] == pytest.approx(5.0, rel=1e-6)


def test_preamp_fit_keeps_sign_and_ignores_the_band_edges():
    freq = model.frequency_grid(1.0, 2e9, 40)
    h = transimpedance(freq, gain=2e6, decay=300e-9, rise=15e-9)

    # a third pole above the fit band must not move the fit
    h = h / (1 + 2j * np.pi * freq / (2 * np.pi * 1e9 / 2))
    preamp = model_bench.preamp_fit(freq, h)
    figures = model_bench.preamp_figures(preamp)
    print("preamp fit with a far pole", figures, preamp.gain)
    assert preamp.gain == pytest.approx(2e6, rel=1e-3)
    assert figures["preamp_decay_ns"] == pytest.approx(300, rel=0.02)
    assert figures["preamp_rise_ns"] == pytest.approx(15, rel=0.05)


# Decks

@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_deck_inlines_the_bench_behind_the_header(signoff_env):
    header, netlist = signoff_env
    text = model_bench.deck_text("benches/model_noise.sp", {"cdet=5p": "cdet=2p"})
    lines = text.splitlines()
    print("\n".join(lines[:4]))
    assert lines[0].startswith("* model_noise")
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert ".include benches/" not in text and ".include cells/" not in text
    assert "cdet=2p" in text and "cdet=5p" not in text

    # the channel's levels above the leaf cells come in, the leaf cells do not
    assert ".subckt nagrin_channel" in text and ".subckt nagrin_holder" in text
    assert ".subckt nagrin_preamp" not in text


def test_deck_refuses_a_replacement_it_cannot_find(signoff_env):
    with pytest.raises(ValueError, match="not found"):
        model_bench.deck_text("benches/model_noise.sp", {"cdet=7p": "cdet=2p"})


def fake_ngspice(log_text, code=0):
    def run(command, cwd, stdout, stderr):
        stdout.write(log_text)
        return subprocess.CompletedProcess(command, code)
    return run


@pytest.mark.parametrize("log_text", [
    "Note: Transient op started\n",
    "Error: no such vector v(xyz)\n",
    "doAnalyses: TRAN:  Timestep too small\n",
    "run simulation(s) aborted\n",
])
def test_run_deck_fails_on_a_bad_log(signoff_env, tmp_path, monkeypatch, log_text):
    monkeypatch.setattr(model_bench.subprocess, "run", fake_ngspice("Circuit: x\n" + log_text))
    print("log:", log_text.strip())
    with pytest.raises(model_bench.SimulationError):
        model_bench.run_deck("benches/model_noise.sp", tmp_path / "run")


def test_run_deck_fails_on_an_exit_code(signoff_env, tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench.subprocess, "run", fake_ngspice("Circuit: x\n", code=1))
    with pytest.raises(model_bench.SimulationError, match="exited with 1"):
        model_bench.run_deck("benches/model_noise.sp", tmp_path / "run")


def test_run_deck_passes_gmin_stepping(signoff_env, tmp_path, monkeypatch):
    log = "Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\n"
    monkeypatch.setattr(model_bench.subprocess, "run", fake_ngspice(log))
    folder = model_bench.run_deck("benches/model_noise.sp", tmp_path / "run")
    assert (folder / "run.sp").is_file()


# Noise table

def write_noise_run(folder, freq, inoise):
    folder.mkdir(parents=True)
    rows = np.column_stack([freq, inoise * 3, freq, inoise])
    header = "frequency onoise_spectrum frequency inoise_spectrum"
    np.savetxt(folder / "model_noise.txt", rows, header=header, comments="")


def test_noise_table_squares_each_run(tmp_path):
    freq = np.array([1e3, 1e4, 1e5])
    folders = {}
    for name, density in (("2p", 1e-12), ("5p", 2e-12), ("10p", 4e-12)):
        folders[name] = tmp_path / name
        write_noise_run(folders[name], freq, np.full(3, density))
    path = model_bench.noise_table(folders, tmp_path / "table.txt")
    table = model.read_noise_table(path, ["frequency", "inoise_2p", "inoise_5p", "inoise_10p"])
    print({name: values[0] for name, values in table.items()})
    np.testing.assert_allclose(table["frequency"], freq)
    np.testing.assert_allclose(table["inoise_5p"], 4e-24)
    np.testing.assert_allclose(table["inoise_10p"], 16e-24)


def test_noise_table_refuses_different_grids(tmp_path):
    write_noise_run(tmp_path / "2p", np.array([1e3, 1e4, 1e5]), np.ones(3) * 1e-12)
    write_noise_run(tmp_path / "5p", np.array([1e3, 1e4, 2e5]), np.ones(3) * 1e-12)
    with pytest.raises(ValueError, match="differ in frequency"):
        model_bench.noise_table({"2p": tmp_path / "2p", "5p": tmp_path / "5p"}, tmp_path / "table.txt")


def test_noise_table_of_a_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        model_bench.noise_table({"2p": tmp_path / "2p"}, tmp_path / "table.txt")


def test_main_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["model_bench", "enc"]) == 2
    assert "is not set" in capsys.readouterr().err
    assert model_bench.main(["model_bench", "nokit"]) == 2


# Plots

def test_plots_fail_without_runs(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path / "none"), "--npn", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


# Holder block run

def write_holder_run(folder, beta=(0.15, 0.15, 0.15), kick=-1e-3):
    """A holder whose output kicks and decays with 2 us after each pulse, into out through a flat gain."""
    folder.mkdir(parents=True, exist_ok=True)
    freq = (1e3, 5.5e3, 1e4, 1e6, 1e9)
    rows = ["frequency beta beta"] + [f"{f:g} {b:g} 0" for f, b in zip(freq, (*beta, beta[-1], beta[-1]))]
    (folder / "model_holder_gain.txt").write_text("\n".join(rows) + "\n")
    times = np.arange(0, 100e-6, 20e-9)
    corr = np.full(times.size, 0.8)
    for start in model_bench.HOLDER_TIMES_S:
        after = times > start
        corr[after] += kick * np.exp(-(times[after] - start) / 2e-6)
    lines = ["time v(out) v(baseline) corr vref"] + [f"{t:.9e} 0.8 0.8 {c:.9e} 0.8" for t, c in zip(times, corr)]
    (folder / "model_holder.txt").write_text("\n".join(lines) + "\n")


def test_holder_run_gives_the_moves_of_out(tmp_path):
    write_holder_run(tmp_path)
    holder, figures = model_bench.read_holder(tmp_path)
    print(figures)
    assert holder.charges[0] == pytest.approx(0.5e-15)
    assert holder.responses[1][100] == pytest.approx(0.15 * -1e-3 * np.exp(-0.5), rel=0.02)
    assert figures["holder_gain"] == pytest.approx(0.15)
    assert figures["holder_area_line_vns"] == pytest.approx(0.15 * -1e-3 * 2e-6 * 1e9, rel=0.02)


def test_holder_run_with_an_uneven_gain_fails(tmp_path):
    write_holder_run(tmp_path, beta=(0.15, 0.1, 0.15))
    with pytest.raises(ValueError, match="not flat"):
        model_bench.read_holder(tmp_path)


def test_garbled_holder_run_fails(tmp_path):
    write_holder_run(tmp_path)
    text = (tmp_path / "model_holder.txt").read_text().splitlines()
    text[40] = text[40].replace("0.8", "zero", 1)
    (tmp_path / "model_holder.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="non-numeric"):
        model_bench.read_holder(tmp_path)


def test_holder_response_is_filtered_into_out(tmp_path):
    # a pole at 1 MHz between the holder's output and out slows the kick's edge but keeps its area
    write_holder_run(tmp_path)
    freq = np.logspace(3, 9, 61)
    gain = 0.15 / (1 + 1j * freq / 1e6)
    rows = ["frequency beta beta"] + [f"{f:.6e} {g.real:.9e} {g.imag:.9e}" for f, g in zip(freq, gain)]
    (tmp_path / "model_holder_gain.txt").write_text("\n".join(rows) + "\n")
    holder, figures = model_bench.read_holder(tmp_path)
    first = holder.responses[1][1]
    print(f"filtered kick after 10 ns: {first:.3e} V")
    assert abs(first) < 0.2 * 0.15 * 1e-3
    assert figures["holder_area_line_vns"] == pytest.approx(0.15 * -1e-3 * 2e-6 * 1e9, rel=0.03)


def test_missing_holder_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        model_bench.read_holder(tmp_path)
