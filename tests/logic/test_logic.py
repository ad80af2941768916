import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import run  # noqa: E402

GOOD_LOG = "\n".join(
    [f"{name} = 0" for name in run.COMMON + run.FIGURES["cold_start"] if name != "lock_time_us"]
    + ["lock_time_us = 9.77", "model/laoquad_model.sv:1: $finish called at 1 (1fs)"]
)


# figures of a log

def test_figures_read_numbers_and_skip_other_lines():
    found = run.figures("locked = 1\nnoise line\n lock_time_us = 9.7700\nband = 13\n")
    assert found == {"locked": 1.0, "lock_time_us": 9.77, "band": 13.0}


@pytest.mark.parametrize("text", ["band = x", "band = 1.2.3", "lock_time_us = nan"])
def test_figures_refuse_garbled_values(text):
    with pytest.raises(run.ModelError):
        run.figures(text)


def test_judge_returns_the_figures_of_a_good_log():
    found = run.judge(GOOD_LOG, "cold_start")
    assert found["lock_time_us"] == 9.77
    assert found["checks_failed"] == 0


def test_judge_raises_on_an_assertion_line():
    text = GOOD_LOG + "\nASSERTION FAILED at 10.000 ns: vctrl 1.9 V outside the rails"
    with pytest.raises(run.ModelAssertion, match="outside the rails"):
        run.judge(text, "cold_start")


def test_judge_raises_on_counted_assertions():
    text = GOOD_LOG.replace("assertions_failed = 0", "assertions_failed = 2")
    with pytest.raises(run.ModelAssertion):
        run.judge(text, "cold_start")


def test_judge_raises_on_a_missing_figure():
    text = GOOD_LOG.replace("lock_time_us = 9.77", "")
    with pytest.raises(run.ModelError, match="lock_time_us"):
        run.judge(text, "cold_start")


@pytest.mark.parametrize("value", [True, "1e-9", math.nan, math.inf, None])
def test_plusargs_refuse_what_is_not_a_finite_number(value):
    with pytest.raises(run.ModelError):
        run.plusargs({"r_ohm": value})


def test_plusargs_keep_full_precision():
    assert run.plusargs({"c2_f": 2.4e-12, "ratio_code": 4}) == ["+c2_f=2.4e-12", "+ratio_code=4"]


# phase error file

def test_phase_errors_read_rows(tmp_path):
    path = tmp_path / "phase_error.txt"
    path.write_text("3.8e-07 2.0e-09\n4.0e-07 -1.5e-10\n")
    assert run.phase_errors(path) == [(3.8e-7, 2.0e-9), (4.0e-7, -1.5e-10)]


@pytest.mark.parametrize("text", ["", "3.8e-07\n", "3.8e-07 two\n"])
def test_phase_errors_refuse_empty_or_garbled_files(tmp_path, text):
    path = tmp_path / "phase_error.txt"
    path.write_text(text)
    with pytest.raises(run.ModelError):
        run.phase_errors(path)


# the model itself

def test_run_model_refuses_an_unknown_case(tmp_path):
    with pytest.raises(run.ModelError, match="unknown case"):
        run.run_model(tmp_path, {}, "warm_start")


def test_run_model_fails_on_a_missing_parameter(tmp_path):
    parameters = logic.corner_parameters("tt") | {"ratio_code": 2, "auto_relock": 0}
    del parameters["r_ohm"]
    with pytest.raises(run.ModelError, match="r_ohm"):
        run.run_model(tmp_path, parameters, "cold_start")


def test_phase_step_starts_with_the_requested_error_of_either_sign(tmp_path):
    base = logic.corner_parameters("tt") | {"ratio_code": 0, "vctrl_start_v": 0.85, "stop_s": 0.1e-6}
    base["band"] = logic.best_band(base, 0)
    for step in (2e-9, -1.2e-9):
        folder = tmp_path / f"step{step}"
        found = run.run_model(folder, base | {"phase_error_s": step}, "phase_step")
        rows = run.phase_errors(folder / "phase_error.txt")
        assert found["phase_error_start_ns"] == pytest.approx(step * 1e9)
        assert rows[0][1] == pytest.approx(step, abs=0.02e-9)
        assert len(rows) == pytest.approx(0.1e-6 * logic.FREF, abs=1)
        assert found["detector_locked"] == 0


# corner parameters

KNOWN = {
    "vdd_v": 1.71, "temp_c": 125, "vmid_v": 0.81,
    "band0_mid_mhz": 1000.0, "band16_mid_mhz": 1000 / 1.8, "band31_mid_mhz": 1000 / 2.55,
    "kvco_over_f_band16_per_v": 0.55, "kvco2_band16_per_v2": -0.1,
    "drift_m40c_pct": 2.0, "drift_125c_pct": -1.3,
    "pump_up_ua": 19.0, "pump_down_ua": 19.5, "lpf_r_kohm": 12.0, "lpf_c1_pf": 90.0, "lpf_c2_pf": 2.5,
    "reset_pulse_ps": 500.0, "wide_late_threshold_ps": 450.0, "wide_early_threshold_ps": 425.0,
    "bias_startup_ns": 300.0, "vtoi_settle_ns": 1500.0, "preset_settle_ns": 250.0, "ring_startup_ns": 0.5,
}


def known_file(tmp_path, **changes):
    path = tmp_path / "corners.json"
    path.write_text(json.dumps({"source": "test", "corners": {"ss": KNOWN | changes}}))
    return path


def test_corner_parameters_from_known_figures(tmp_path):
    parameters = logic.corner_parameters("ss", known_file(tmp_path))
    # 1/f linear in the code: every band of the table lies on that line
    for code in (0, 7, 16, 31):
        assert parameters[f"band{code}_hz"] == pytest.approx(1e9 / (1 + 0.05 * code), rel=1e-9)
    assert parameters["kvco1_per_v"] == 0.55 and parameters["kvco2_per_v2"] == -0.1
    assert parameters["vmid_v"] == 0.81 and parameters["vdd_v"] == 1.71 and parameters["temp_c"] == 125
    assert parameters["drift_per_c"] == pytest.approx(-2e-4)
    assert parameters["icp_up_a"] == pytest.approx(19.0e-6) and parameters["icp_dn_a"] == pytest.approx(19.5e-6)
    assert parameters["r_ohm"] == pytest.approx(12e3) and parameters["c1_f"] == pytest.approx(90e-12)
    assert parameters["wide_late_s"] == pytest.approx(450e-12) and parameters["wide_early_s"] == pytest.approx(425e-12)
    assert parameters["reset_pulse_s"] == pytest.approx(500e-12)


def test_corner_references_take_the_later_of_bias_and_vtoi(tmp_path):
    later_vtoi = logic.corner_parameters("ss", known_file(tmp_path))
    assert later_vtoi["bias_startup_s"] == pytest.approx(1.5e-6)
    later_bias = logic.corner_parameters("ss", known_file(tmp_path, bias_startup_ns=1600.0, vtoi_settle_ns=900.0))
    assert later_bias["bias_startup_s"] == pytest.approx(1.6e-6)


def test_corner_bank_is_monotonic_with_small_steps():
    for corner in ("tt", "ss", "ff"):
        bands = logic.bands(logic.corner_parameters(corner))
        steps = [faster / slower - 1 for faster, slower in zip(bands, bands[1:])]
        assert all(0 < step <= 0.10 for step in steps)


def test_corner_file_with_a_missing_figure_fails(tmp_path):
    figures = dict(KNOWN)
    del figures["band31_mid_mhz"]
    path = tmp_path / "corners.json"
    path.write_text(json.dumps({"corners": {"ss": figures}}))
    with pytest.raises(KeyError):
        logic.corner_parameters("ss", path)


def test_corner_file_with_a_garbled_figure_fails(tmp_path):
    with pytest.raises((TypeError, ValueError)):
        logic.corner_parameters("ss", known_file(tmp_path, band16_mid_mhz="fast"))


# judging the band

def table(frequencies):
    return {f"band{code}_hz": frequency for code, frequency in enumerate(frequencies)}


def test_best_band_is_the_nearest_from_above_or_below():
    above = table([760e6, 712e6] + [600e6] * 30)
    below = table([800e6, 730e6, 693e6] + [600e6] * 29)
    assert logic.best_band(above, 2) == 1
    assert logic.best_band(below, 2) == 2


def test_band_misses_accept_the_best_and_refuse_a_band_two_steps_away():
    bands = table([700e6 * 1.06 ** (16.5 - code) for code in range(32)])
    assert logic.band_misses(bands, 2, 16) == []
    assert logic.band_misses(bands, 2, 17) == []
    assert logic.band_misses(bands, 2, 18)
    assert logic.band_misses(bands, 2, 15)
    assert logic.band_misses(bands, 2, 40)


def test_band_distance_misses_allow_one_band_either_side():
    bands = table([700e6 * 1.03 ** (16.5 - code) for code in range(32)])
    best = logic.best_band(bands, 2)
    assert all(logic.band_distance_misses(bands, 2, code) == [] for code in (best - 1, best, best + 1))
    assert logic.band_distance_misses(bands, 2, best + 2)
    assert logic.band_distance_misses(bands, 2, best - 2)


def test_search_tables_follow_the_corner_file(tmp_path):
    names = [name for name, _, _ in logic.search_tables(known_file(tmp_path))]
    assert names == [f"search_ss_n{ratio}" for ratio in range(12, 17)]


def test_search_sweep_ends_within_one_band_on_a_known_bank(tmp_path):
    tables = logic.search_tables(known_file(tmp_path))[:1]
    results = logic.search_sweep(tmp_path / "search", tables)
    assert results == {"search_ss_n12": ([], 128)}


def test_expect_lists_each_unequal_figure():
    found = {"locked": 1.0, "state": 6.0}
    assert logic.expect(found, locked=1, state=5) == ["state = 6, expected 5"]


# reset test and case judges

def test_reset_test_counts_unknowns_only_without_a_reset(tmp_path):
    assert logic.reset_test(tmp_path / "reset") == 0
    assert logic.reset_test(tmp_path / "released", ["+no_reset"]) > 20


def cold_figures(parameters, **changes):
    band = logic.best_band(parameters, 2)
    found = {name: 0.0 for name in run.REPORT + run.COMMON}
    found |= {"locked": 1, "status_locked": 1, "state": 5, "ratio": 2, "band": band, "band_register": band,
              "search_done": 1, "preset_entries": 1, "lock_time_us": 9.8, "frequency_error_ppm": 30}
    return found | changes


def test_cold_start_judge_passes_a_good_run_and_names_each_fault():
    name, corner, case, settings, judge = logic.cold("tt", 2)
    parameters = logic.corner_parameters("tt")
    assert (name, case, settings["ratio_code"]) == ("cold_tt_n14", "cold_start", 2)
    assert judge(cold_figures(parameters), parameters) == []
    assert len(judge(cold_figures(parameters, lock_time_us=15.5), parameters)) == 1
    assert len(judge(cold_figures(parameters, frequency_error_ppm=-1500), parameters)) == 1
    far = logic.best_band(parameters, 2) + 3
    assert judge(cold_figures(parameters, band=far, band_register=far), parameters)
    assert judge(cold_figures(parameters, locked=0), parameters)


def test_bench_exits_non_zero_without_icarus(tmp_path):
    import subprocess
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--folder", str(tmp_path)],
                          capture_output=True, text=True, env={"PATH": str(tmp_path)})
    assert done.returncode == 1
    assert "could not run" in done.stderr
    assert "failures =" not in done.stdout
