"""Sweep decks, parsers and fits"""

import math

import numpy as np
import pytest

from pirto import sweep
from pirto.__main__ import main
from pirto.kit import KitError, kit_folder
from pirto.sweep import Run, SweepError


def noise_run():
    return Run("noise", "nfet_g5v0d10v5", "tt", 27, (0.5,))


def noise_lines(run, value="1e-8"):
    count = len(run.lengths_um) * len(sweep.VSB_V)
    return [f"noise {index} {gate} {drain} {value} {value}"
            for index in range(count)
            for gate in range(len(sweep.NOISE_VGS_V))
            for drain in range(len(sweep.NOISE_VDS_V))]


def test_noise_parser_keeps_every_point():
    run = noise_run()
    lines = noise_lines(run)
    noise = sweep.parse_noise("\n".join(lines), run, 5)
    print(f"parsed {len(lines)} noise lines into {noise.shape}")
    assert noise.shape == (2, 1, len(sweep.NOISE_VGS_V), len(sweep.NOISE_VDS_V), 5)
    assert np.all(noise == 1e-8)


@pytest.mark.parametrize("token", ["nan", "-nan", "-1e-9", "0"])
def test_noise_parser_stores_invalid_density_as_nan(token):
    run = noise_run()
    lines = noise_lines(run)
    lines[7] = lines[7].rsplit(" ", 2)[0] + f" {token} 1e-8"
    noise = sweep.parse_noise("\n".join(lines), run, 5)
    print(f"density {token}: {int(np.isnan(noise).sum())} NaN entries")
    assert int(np.isnan(noise).sum()) == 1


@pytest.mark.parametrize("damage", ["garbled", "missing", "repeated", "outside"])
def test_noise_parser_refuses_bad_output(damage):
    run = noise_run()
    lines = noise_lines(run)
    if damage == "garbled":
        lines[3] = "noise 0 3 x 1e-8 1e-8"
    elif damage == "missing":
        del lines[-1]
    elif damage == "repeated":
        lines[-1] = lines[0]
    else:
        lines.append("noise 99 0 0 1e-8 1e-8")
    print(f"noise output {damage}")
    with pytest.raises(SweepError):
        sweep.parse_noise("\n".join(lines), run, 5)


def test_dc_parser_refuses_short_sweep(tmp_path):
    run = Run("dc", "nfet_g5v0d10v5", "tt", 27, (0.5,))
    _, probes = sweep.dc_deck(run)
    for index in range(len(sweep.VDS_V)):
        rows = [" ".join(["0"] * (len(probes) + 1))] * (len(sweep.VGS_V) - 1)
        (tmp_path / f"dc_{index:02d}.txt").write_text("\n".join([" v " + " ".join(probes)] + rows))
    with pytest.raises(SweepError, match="rows"):
        sweep.parse_dc(tmp_path, run, probes)


def test_dc_parser_refuses_other_columns(tmp_path):
    run = Run("dc", "nfet_g5v0d10v5", "tt", 27, (0.5,))
    _, probes = sweep.dc_deck(run)
    (tmp_path / "dc_00.txt").write_text(" v " + " ".join(reversed(probes)) + "\n")
    with pytest.raises(SweepError, match="columns"):
        sweep.parse_dc(tmp_path, run, probes)


def test_mismatch_parser_refuses_missing_sample():
    lines = [f"sample {index} 0.8 1e-5 1e-4" for index in range(sweep.MISMATCH_SAMPLES - 1)]
    with pytest.raises(SweepError, match="samples printed"):
        sweep.parse_mismatch("\n".join(lines))


def test_pelgrom_fit_against_hand_values():
    # sigma of one device is A / sqrt(2 W L); A = 10 mV um gives 5 mV at 2 um^2
    areas = [1.0, 2.0, 16.0]
    sigmas = [10e-3 / math.sqrt(2 * area) for area in areas]
    coefficient, residual = sweep.pelgrom_fit(areas, sigmas)
    print(f"A = {coefficient * 1e3:.4f} mV um, residual {residual:.2e}")
    assert coefficient == pytest.approx(10e-3, rel=1e-9)
    assert residual < 1e-9
    with pytest.raises(SweepError):
        sweep.pelgrom_fit([4.0], [1e-3])


def test_mismatch_statistics_separate_threshold_and_beta():
    rng = np.random.default_rng(5)
    vth = 0.8 + 2e-3 * rng.standard_normal(200)
    beta = 1 + 1e-2 * rng.standard_normal(200)
    gm_id = 5.0
    current = 1e-5 * beta * np.exp(-gm_id * (vth - 0.8))
    first = (vth, current, gm_id * current)
    second = (vth, 1e-5 * beta, gm_id * 1e-5 * beta)
    statistics = sweep.mismatch_statistics(first, second)
    print(statistics)
    assert statistics["sigma_vth_v"] == pytest.approx(np.std(vth, ddof=1))
    assert statistics["sigma_beta_rel"] == pytest.approx(np.std(beta, ddof=1) / np.mean(beta),
                                                          rel=1e-6)

    # another draw in the second run is refused
    with pytest.raises(SweepError, match="other samples"):
        sweep.mismatch_statistics(first, (vth[::-1], current, gm_id * current))


def test_pack_round_trip():
    values = np.array([[1.0, 2.5e-6, -3.3, np.nan], [7e-15, 0.1, 1e3, 0.0]], dtype=np.float32)
    planes = sweep.pack(values, [11, 9])
    back = sweep.unpack(planes, values.shape)
    print(back)
    assert np.allclose(back[0, :3], values[0, :3], rtol=2 ** -11, equal_nan=True)
    assert np.allclose(back[1], values[1], rtol=2 ** -9)
    assert np.isnan(back[0, 3])
    with pytest.raises(ValueError):
        sweep.unpack(planes[:, :-1], values.shape)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kit_folder("nokit")


@pytest.mark.parametrize("arguments", [["--corner", "zz"], ["--temp", "85"],
                                       ["--lengths", "0.7"], ["--device", "nokit_nfet"]])
def test_cli_refuses_choices_outside_the_plan(tmp_path, capsys, arguments):
    code = main(["tables", "-o", str(tmp_path / "out"), "--runs", str(tmp_path / "runs"),
                 *arguments])
    message = capsys.readouterr().err
    print(message)
    assert code == 1 and "pirto tables:" in message


def test_failed_run_names_its_folder(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.lib.spice"
    broken.write_text("* a model library with no sections\n")
    monkeypatch.setattr(sweep, "model_library", lambda kit="sky130A": broken)
    code = main(["tables", "-o", str(tmp_path / "out"), "--runs", str(tmp_path / "runs"),
                 "--device", "nfet_g5v0d10v5", "--corner", "tt", "--temp", "27",
                 "--lengths", "1", "--no-mismatch", "--jobs", "1"])
    message = capsys.readouterr().err
    print(message)
    assert code == 1
    assert str(tmp_path / "runs" / "nfet_g5v0d10v5_tt_27C_") in message
    assert not (tmp_path / "out").exists()
