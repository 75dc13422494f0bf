import importlib.util
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hebe.sim import SimulationError
from model import ModelError, load_params
from model import noise
from model.calibration import calibrate_all
from model.params import NOISE, parse_params
from test_model import CASES, SYNTHETIC

REFERENCE_HZ = 100e6
MODULUS = 8
CARRIER = MODULUS * REFERENCE_HZ
LOOP_RAD_S = 2 * np.pi * 3e6
BOLTZMANN = 1.380649e-23


def quiet(**given):
    """A noise table with every source silent but a trace of ring noise, then the given values."""
    table = {key: 0.0 for key in NOISE}
    table["vco_white_rad2_hz"] = 1e-30
    table.update(given)
    return table


def first_order(hertz):
    """G = K / s: H = K / (s + K), |1 - H|^2 = w^2 / (w^2 + K^2)."""
    return LOOP_RAD_S / (2j * np.pi * np.asarray(hertz))


def arctan_span(low, high):
    return math.atan(2 * np.pi * high / LOOP_RAD_S) - math.atan(2 * np.pi * low / LOOP_RAD_S)


def spectra_of(table, hertz):
    return noise.output_spectra(first_order(hertz), MODULUS, REFERENCE_HZ, 20e-6, 12e3, 27e-12, table, hertz)


# loop shaping against closed forms

def test_white_reference_edge_through_a_first_order_loop():
    edge = 1e-27
    hertz = noise.integration_grid()
    spectra = spectra_of(quiet(refrx_white_s2_hz=edge), hertz)
    # N^2 |H|^2 (2 pi fref)^2 St integrates to (2 pi f0)^2 St K / (2 pi) x the arctangent span
    area = (2 * np.pi * CARRIER) ** 2 * edge * LOOP_RAD_S / (2 * np.pi) * arctan_span(1e5, 5e7)
    expected = math.sqrt(area) / (2 * np.pi * CARRIER)
    assert noise.rms_jitter(hertz, spectra["reference"], CARRIER) == pytest.approx(expected, rel=1e-4)
    assert noise.rms_jitter(hertz, spectra["divider"], CARRIER) < 1e-20


def test_white_ring_through_a_first_order_loop():
    white = 50.0
    hertz = noise.integration_grid()
    spectra = spectra_of(quiet(vco_white_rad2_hz=white), hertz)
    # white / f^2 x |1 - H|^2 integrates to white 2 pi / K x the arctangent span
    expected = math.sqrt(white * 2 * np.pi / LOOP_RAD_S * arctan_span(1e5, 5e7)) / (2 * np.pi * CARRIER)
    assert noise.rms_jitter(hertz, spectra["vco"], CARRIER) == pytest.approx(expected, rel=1e-4)


def test_reference_edge_reaches_the_output_unchanged_inside_the_loop():
    edge = 4e-28
    hertz = np.array([10.0, 100.0])
    spectra = spectra_of(quiet(detector_white_s2_hz=edge), hertz)
    assert spectra["detector"] / (2 * np.pi * CARRIER) ** 2 == pytest.approx([edge, edge], rel=1e-6)


def test_ring_passes_unshaped_far_outside_the_loop():
    hertz = np.array([1e10])
    spectra = spectra_of(quiet(vco_white_rad2_hz=30.0, vco_flicker_rad2_hz2=3e6), hertz)
    assert spectra["vco"][0] == pytest.approx(30.0 / 1e20 + 3e6 / 1e30, rel=1e-6)


def test_buffer_edge_adds_at_the_output_unshaped():
    hertz = np.geomspace(1e4, 1e8, 9)
    spectra = spectra_of(quiet(buffer_white_s2_hz=1e-30, buffer_flicker_s2=1e-24), hertz)
    expected = (2 * np.pi * CARRIER) ** 2 * (1e-30 + 1e-24 / hertz)
    assert spectra["buffer"] == pytest.approx(expected, rel=1e-9)


def test_pump_current_of_one_radian():
    icp = 25e-6
    assert noise.pump_phase((icp / (2 * np.pi)) ** 2, icp) == pytest.approx(1.0)


def test_resistor_noise_reaches_vctrl_through_its_branch():
    r1, c1, white = 12e3, 27e-12, 4 * BOLTZMANN * 300 * 12e3
    high = noise.resistor_current(white, r1, c1, 1e9)
    low = noise.resistor_current(white, r1, c1, 1e2)
    assert high == pytest.approx(white / r1 ** 2, rel=1e-4)
    assert low == pytest.approx(white * (2 * np.pi * 1e2 * c1) ** 2, rel=1e-4)


def test_resistor_and_equal_pump_current_give_equal_phase():
    r1, c1, white = 12e3, 27e-12, 2e-16
    hertz = np.geomspace(1e5, 5e7, 5)
    spectra = spectra_of(quiet(r1_white_v2_hz=white), hertz)
    current = noise.resistor_current(white, r1, c1, hertz)
    same = spectra_of(quiet(pump_white_a2_hz=1.0), hertz)["pump"] * current
    assert spectra["r1"] == pytest.approx(same, rel=1e-9)


# white and flicker parts

def test_flicker_corner_of_a_table():
    white, corner = 3e-23, 250e3
    hertz = np.geomspace(1e3, 1e8, 51)
    density = noise.white_flicker(white, white * corner, hertz)
    fitted = noise.fit_white_flicker(hertz, density)
    assert fitted[0] == pytest.approx(white, rel=1e-6)
    assert fitted[1] / fitted[0] == pytest.approx(corner, rel=1e-6)
    assert density[np.searchsorted(hertz, corner)] == pytest.approx(2 * white, rel=0.3)


def test_white_table_has_no_flicker():
    white, flicker = noise.fit_white_flicker(np.geomspace(1e3, 1e7, 9), np.full(9, 2e-16))
    assert white == pytest.approx(2e-16, rel=1e-9)
    assert flicker == pytest.approx(0.0, abs=1e-25)


@pytest.mark.parametrize("hertz, density", [
    ([1e3, 1e4, 1e5], [1e-20, float("nan"), 1e-22]),
    ([1e3, 1e4, 1e5], [1e-20, -1e-21, 1e-22]),
    ([1e3, 1e5, 1e4], [1e-20, 1e-21, 1e-22]),
    ([1e3, 1e4], [1e-20, 1e-21]),
    ([1e3, 1e4, 1e5], [1e-20, 1e-21]),
])
def test_garbled_density_table_fails(hertz, density):
    with pytest.raises(ModelError):
        noise.fit_white_flicker(hertz, density)


# integration

def test_integration_of_a_flat_spectrum():
    hertz = noise.integration_grid()
    level = 1e-12
    expected = math.sqrt(level * (5e7 - 1e5)) / (2 * np.pi * CARRIER)
    assert noise.rms_jitter(hertz, np.full(hertz.size, level), CARRIER) == pytest.approx(expected, rel=1e-9)


def test_integration_of_a_steep_spectrum():
    hertz = noise.integration_grid()
    level = 1e3
    expected = math.sqrt(level / 2 * (1e-10 - 1 / 2.5e15)) / (2 * np.pi * CARRIER)
    assert noise.rms_jitter(hertz, level / hertz ** 3, CARRIER) == pytest.approx(expected, rel=1e-5)


def test_integration_keeps_to_the_band():
    hertz = np.geomspace(1e3, 1e9, 6001)
    spectrum = np.where((hertz >= 1e5) & (hertz <= 5e7), 1e-12, 1e-6)
    expected = math.sqrt(1e-12 * (5e7 - 1e5)) / (2 * np.pi * CARRIER)
    assert noise.rms_jitter(hertz, spectrum, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_grid_short_of_the_band_fails():
    hertz = np.geomspace(2e5, 5e7, 100)
    with pytest.raises(ModelError, match="span"):
        noise.rms_jitter(hertz, np.ones(100), CARRIER)


def test_sources_add_as_independent():
    hertz = noise.integration_grid()
    figures = noise.jitter_by_source({"a": np.full(hertz.size, 4e-12), "b": np.full(hertz.size, 9e-12)},
                                     hertz, CARRIER)
    assert figures["total"] == pytest.approx(math.hypot(figures["a"], figures["b"]), rel=1e-12)
    assert figures["b"] == pytest.approx(1.5 * figures["a"], rel=1e-12)


# the model's own loop

def test_model_loop_shapes_both_ends():
    params = load_params(SYNTHETIC)
    hertz = np.array([1e3, 1e9])
    table = quiet(vco_white_rad2_hz=40.0, refrx_white_s2_hz=1e-27)
    spectra = noise.phase_spectra(params, band=10, trim=3, modulus=MODULUS, noise=table, hertz=hertz)
    assert spectra["vco"][0] < 1e-3 * 40.0 / 1e6
    assert spectra["vco"][1] == pytest.approx(40.0 / 1e18, rel=0.01)
    assert spectra["reference"][0] == pytest.approx((2 * np.pi * CARRIER) ** 2 * 1e-27, rel=0.01)
    assert spectra["reference"][1] < 1e-3 * spectra["reference"][0]
    assert list(spectra) == list(noise.SOURCES)


# parameter file and phase-noise table

def noise_toml(table):
    return "\n[noise]\n" + "\n".join(f"{key} = {value!r}" for key, value in table.items()) + "\n"


def test_parameter_file_without_noise_loads():
    assert load_params(SYNTHETIC).noise is None


def test_parameter_file_with_noise_loads(tmp_path):
    path = tmp_path / "noise.toml"
    table = quiet(vco_white_rad2_hz=40.0, pump_white_a2_hz=2e-24)
    path.write_text(SYNTHETIC.read_text() + noise_toml(table))
    assert load_params(path).noise == table


@pytest.mark.parametrize("change", [
    {"pump_flicker_a2": -1e-18},
    {"pump_flicker_a2": float("nan")},
    {"pump_flicker_a2": "small"},
    {"ring_white": 1.0},
])
def test_garbled_noise_table_fails(change):
    tables = tomllib.loads(SYNTHETIC.read_text())
    tables["noise"] = {**quiet(), **change}
    with pytest.raises(ModelError, match="noise"):
        parse_params(tables)


def test_missing_noise_key_fails():
    tables = tomllib.loads(SYNTHETIC.read_text())
    tables["noise"] = quiet()
    del tables["noise"]["buffer_flicker_s2"]
    with pytest.raises(ModelError, match="buffer_flicker_s2"):
        parse_params(tables)


def test_phase_noise_table_round_trip(tmp_path):
    hertz = np.geomspace(1e4, 1e8, 5)
    spectra = {"vco": 1e-9 / hertz, "pump": np.full(5, 2e-13)}
    noise.write_table(tmp_path / "table.csv", hertz, spectra, "from a test")
    comment, grid, columns = noise.read_table(tmp_path / "table.csv")
    assert comment == "from a test"
    assert grid == pytest.approx(hertz, rel=1e-6)
    assert columns["total"] == pytest.approx(1e-9 / hertz + 2e-13, rel=1e-6)


def test_garbled_phase_noise_table_fails(tmp_path):
    with pytest.raises(ModelError, match="fields"):
        noise.read_table(CASES / "noise_garbled.csv")
    lines = (CASES / "noise_garbled.csv").read_text().splitlines()
    del lines[3]
    (tmp_path / "nan.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="non-finite"):
        noise.read_table(tmp_path / "nan.csv")
    with pytest.raises(ModelError, match="cannot read"):
        noise.read_table(tmp_path / "absent.csv")


# pump noise bench and the blocks bench's use of the noise figures

def bench_module(name):
    spec = importlib.util.spec_from_file_location(name, Path(__file__).resolve().parent.parent / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def noise_vectors(total, flicker):
    hertz = np.geomspace(1e3, 1e8, total.size)
    return {"frequency": hertz + 0j, "onoise_spectrum": np.sqrt(total),
            "onoise.m.xpump.x1.msky130_fd_pr__nfet_01v8.1overf": np.sqrt(flicker / 2),
            "onoise.m.xpump.x2.msky130_fd_pr__pfet_01v8.1overf": np.sqrt(flicker / 2),
            "onoise.m.xpump.x1.msky130_fd_pr__nfet_01v8.id": np.sqrt(total - flicker)}


def test_pump_noise_parts_apart():
    pumpnoise = bench_module("pumpnoise")
    hertz = np.geomspace(1e3, 1e8, 11)
    flicker = 1e-18 / hertz
    _, thermal, found = pumpnoise.noise_parts(noise_vectors(np.full(11, 4e-23) + flicker, flicker))
    assert found == pytest.approx(flicker, rel=1e-9)
    assert thermal == pytest.approx(np.full(11, 4e-23), rel=1e-6)


@pytest.mark.parametrize("garble", ["no flicker", "nan", "flicker above total", "no total"])
def test_garbled_pump_noise_table_fails(garble):
    pumpnoise = bench_module("pumpnoise")
    vectors = noise_vectors(np.full(11, 4e-23), np.full(11, 1e-23))
    if garble == "no flicker":
        vectors = {key: value for key, value in vectors.items() if not key.endswith("1overf")}
    elif garble == "nan":
        vectors["onoise_spectrum"][4] = np.nan
    elif garble == "flicker above total":
        vectors["onoise.m.xpump.x1.msky130_fd_pr__nfet_01v8.1overf"] = np.full(11, 1e-11)
    else:
        del vectors["onoise_spectrum"]
    with pytest.raises(SimulationError):
        pumpnoise.noise_parts(vectors)


def test_on_window_weighting():
    pumpnoise = bench_module("pumpnoise")
    assert pumpnoise.windowed(4e-22, 1e-24, 0.025) == pytest.approx(0.025 * 4e-22 + 0.975 * 1e-24)
    assert pumpnoise.windowed(1e-24, 4e-22, 0.025) == pytest.approx(0.025 * 1e-24 + 0.975 * 4e-22)
    for share in (0.0, 1.0, -0.1):
        with pytest.raises(SimulationError):
            pumpnoise.windowed(1.0, 1.0, share)


EDGES = {"vco_white_rad2_hz": 60.0, "vco_flicker_rad2_hz2": 2e7, "buffer_white_s2_hz": 1e-33,
         "buffer_flicker_s2": 1e-28, "divider_white_s2_hz": 4e-33, "divider_flicker_s2": 1e-27,
         "refrx_white_s2_hz": 3e-33, "refrx_flicker_s2": 1e-27, "detector_white_s2_hz": 2e-33,
         "detector_flicker_s2": 1e-27, "vco_f0_hz": 800e6, "vco_isf_rms": 0.4, "vco_isf_dc": 0.05,
         "vco_qmax_c": 1e-13}
LOOP_PART = {"pump_white_a2_hz": 2.5e-24, "pump_flicker_a2": 1.7e-18, "r1_white_v2_hz": 2e-16, "r1_flicker_v2": 0.0}


def stubbed_blocks(monkeypatch, tmp_path, edges):
    blocks = bench_module("blocks")
    monkeypatch.setattr(blocks.edges, "edge_noise", lambda corner, band, vctrl, pool, feedback=None: dict(edges))
    monkeypatch.setattr(blocks.pumpnoise, "pump_noise", lambda *args: (dict(LOOP_PART), {"cp_noise_pa": 2.0}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return blocks


def test_blocks_bench_prints_jitter_by_source(monkeypatch, tmp_path, capsys):
    blocks = stubbed_blocks(monkeypatch, tmp_path, EDGES)
    corner = {"name": "tt", "vdd": 1.8, "temp": 27.0}
    params = load_params(SYNTHETIC)
    result = calibrate_all(params)[MODULUS]
    table = blocks.noise_table(corner, params, result)
    assert set(table) == set(NOISE)
    blocks.jitter(corner, parse_params({**params.tables, "noise": table}), result)

    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    sources = [float(figures[f"rj_{name}_ps"]) for name in noise.SOURCES]
    assert float(figures["rj_rms_ps"]) == pytest.approx(math.sqrt(sum(x ** 2 for x in sources)), abs=2e-3)
    assert min(sources) > 0
    comment, hertz, columns = noise.read_table(tmp_path / "phase_noise.csv")
    assert "estimated" in comment and hertz[0] == pytest.approx(1e4) and hertz[-1] == pytest.approx(1e8)
    assert list(columns) == list(noise.SOURCES) + ["total"]


@pytest.mark.parametrize("garble, error", [
    ({"divider_flicker_s2": None}, SimulationError),
    ({"vco_white_rad2_hz": float("nan")}, ModelError),
    ({"refrx_white_s2_hz": -1e-33}, ModelError),
])
def test_blocks_bench_stops_on_a_missing_or_garbled_edge_figure(monkeypatch, tmp_path, garble, error):
    edges = {**EDGES, **garble}
    edges = {key: value for key, value in edges.items() if value is not None}
    blocks = stubbed_blocks(monkeypatch, tmp_path, edges)
    params = load_params(SYNTHETIC)
    with pytest.raises(error, match=next(iter(garble))):
        blocks.noise_table({"name": "tt", "vdd": 1.8, "temp": 27.0}, params, calibrate_all(params)[MODULUS])
