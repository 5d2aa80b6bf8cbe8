"""Tests of the mismatch bench's skew and averages"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402


def test_half_master_skew_has_a_known_answer():
    # Slave 480 ps, master 470 + 460 ps: half the master is 465 ps, so the slave is 15 ps long
    assert measure.half_master_skew(480e-12, 470e-12, 460e-12) == pytest.approx(15e-12, abs=1e-18)


def test_half_master_skew_takes_half_the_offset_with_its_sign():
    # A SAFF that samples 8 ps late locks the master 8 ps long, so T/4 lies 4 ps below half the master
    late = measure.half_master_skew(480e-12, 470e-12, 460e-12, 8e-12)
    early = measure.half_master_skew(480e-12, 470e-12, 460e-12, -8e-12)
    assert late == pytest.approx(19e-12, abs=1e-18)
    assert early == pytest.approx(11e-12, abs=1e-18)


def test_half_master_skew_is_negative_for_a_short_slave():
    assert measure.half_master_skew(450e-12, 470e-12, 460e-12) == pytest.approx(-15e-12, abs=1e-18)
    assert measure.half_master_skew(450e-12, 460e-12, 470e-12) == pytest.approx(-15e-12, abs=1e-18)


def test_half_master_skew_fails_on_bad_delays():
    with pytest.raises(measure.MeasureError):
        measure.half_master_skew(math.nan, 470e-12, 460e-12)
    with pytest.raises(measure.MeasureError):
        measure.half_master_skew(480e-12, 0.0, 460e-12)
    with pytest.raises(measure.MeasureError):
        measure.half_master_skew(480e-12, 470e-12, 460e-12, math.inf)


def test_mean_delay_weighs_each_sense_alike():
    # Three rising edges at 10 ps and one falling edge at 30 ps average to 20 ps, not 15 ps
    assert measure.mean_delay({"rise": [10e-12, 10e-12, 10e-12], "fall": [30e-12]}) == pytest.approx(20e-12)
    assert measure.mean_delay({"rise": [30e-12], "fall": [10e-12, 10e-12, 10e-12]}) == pytest.approx(20e-12)


def test_mean_delay_fails_without_both_senses():
    with pytest.raises(measure.MeasureError):
        measure.mean_delay({"rise": [10e-12], "fall": []})
    with pytest.raises(measure.MeasureError):
        measure.mean_delay({"rise": [10e-12]})
    with pytest.raises(measure.MeasureError):
        measure.mean([1.0, math.nan])
    with pytest.raises(measure.MeasureError):
        measure.mean([])


def test_sigma_has_a_known_answer():
    # 1, 2, 3, 4, 5: squared deviations add to 10 over 4 degrees of freedom
    assert measure.sigma([1, 2, 3, 4, 5]) == pytest.approx(math.sqrt(2.5))
    assert measure.sigma([5, 4, 3, 2, 1]) == pytest.approx(math.sqrt(2.5))
    assert measure.sigma([2e-12, 4e-12]) == pytest.approx(math.sqrt(2) * 1e-12)


def test_sigma_fails_on_too_few_or_bad_values():
    with pytest.raises(measure.MeasureError):
        measure.sigma([1.0])
    with pytest.raises(measure.MeasureError):
        measure.sigma([1.0, math.nan])


def sample_log(folder, index, skew, fine):
    path = folder / f"tt_sample_{index}" / "command.log"
    path.parent.mkdir()
    path.write_text(f"dll_bench: core run\nstage_fine_a_ps = {fine}\nskew_ps = {skew}\n")
    return path


def test_sample_figures_keep_the_samples_order(tmp_path):
    import dll_bench
    logs = [sample_log(tmp_path, 1, 3.0, 150.0), sample_log(tmp_path, 2, -5.0, 160.0)]
    found = dll_bench.sample_figures(logs)
    assert found["skew_ps"] == [3.0, -5.0]
    assert found["stage_fine_a_ps"] == [150.0, 160.0]


def test_sample_figures_fail_on_a_failed_or_garbled_sample(tmp_path):
    import dll_bench
    good = sample_log(tmp_path, 1, 3.0, 150.0)
    failed = tmp_path / "tt_sample_2" / "command.log"
    failed.parent.mkdir()
    failed.write_text("dll_bench: SAFF aperture run: the trials do not bracket the flip point\n")
    with pytest.raises(measure.MeasureError):
        dll_bench.sample_figures([good, failed])
    failed.write_text("skew_ps = 1.0\nstage_fine_a_ps = nan-ish\n")
    with pytest.raises(measure.MeasureError):
        dll_bench.sample_figures([good, failed])


def mismatch_env(folder):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "header.spice",
            "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_CORNER": "tt"}


def test_mismatch_core_deck_holds_its_registers_by_sources(tmp_path, monkeypatch):
    print("run_mismatch: the core deck holds the registers through the operating point with sources, not .ic lines")
    import dll_bench
    decks = []

    def stop(deck, folder, name, deck_path=None):
        decks.append(deck)
        raise SystemExit("stopped at the core run")

    monkeypatch.setattr(dll_bench, "ngspice", stop)
    with pytest.raises(SystemExit, match="stopped"):
        dll_bench.run_mismatch(mismatch_env(tmp_path))
    lines = decks[0].splitlines()
    assert not any(line.startswith(".ic ") for line in lines)
    assert sum(line.startswith("bhold_") for line in lines) == 96
    assert "bhold_xdut_xsega_xcoarse_xq0_m1 xdut.xsega.xcoarse.xq0.m1 0 " \
        "i=v(latch_hold)*(v(xdut.xsega.xcoarse.xq0.m1)-1.8)" in lines


def test_mismatch_core_run_fails_on_a_garbled_table(tmp_path, monkeypatch):
    import dll_bench

    def garbled(deck, folder, name, deck_path=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "core.txt").write_text("time v(ck)\n0 0\n1e-9 nan-ish\n")
        return "", 1.0

    monkeypatch.setattr(dll_bench, "ngspice", garbled)
    with pytest.raises(SystemExit, match="mismatch core run"):
        dll_bench.run_mismatch(mismatch_env(tmp_path))


def test_mismatch_search_ends_on_a_half_picosecond_bracket():
    import dll_bench
    final = 2 * dll_bench.MISMATCH_BRACKET_PS / 2 ** dll_bench.MISMATCH_HALVINGS
    assert final == pytest.approx(0.5)
    assert dll_bench.MISMATCH_BRACKET_PS / final == int(dll_bench.MISMATCH_BRACKET_PS / final)


def test_window_average_weighs_by_time():
    print("window_average: a 0 to 1 V ramp over 10 ns, sampled unevenly, averages 0.3 V from 2 to 4 ns")
    time = numpy.concatenate([numpy.linspace(0, 3e-9, 301), numpy.linspace(3.5e-9, 10e-9, 14)])
    ramp = time / 10e-9
    assert measure.window_average(time, ramp, 2e-9, 4e-9) == pytest.approx(0.3, abs=1e-3)
    assert measure.window_average(time, 1 - ramp, 2e-9, 4e-9) == pytest.approx(0.7, abs=1e-3)


def test_window_average_fails_on_an_empty_window_or_a_bad_value():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, time, 20e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, time[:-1], 0, 10e-9)
    wave = numpy.ones(11)
    wave[3] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, wave, 0, 10e-9)


def test_pooled_sigma_takes_each_group_about_its_own_mean():
    # Groups 1, 3 and 101, 105: sigmas sqrt(2) and sqrt(8), pooled sqrt(5), though the groups lie 100 apart
    assert measure.pooled_sigma([[1, 3], [101, 105]]) == pytest.approx(math.sqrt(5))
    with pytest.raises(measure.MeasureError):
        measure.pooled_sigma([])
    with pytest.raises(measure.MeasureError):
        measure.pooled_sigma([[1, 3], [2]])


def bias_points(count=36, slopes=(0.8, -0.3), intercept=200.0, residual_sigma=1.5):
    """Fine-stage delays (ps) from vctrl and vbn (mV) by known slopes, plus a residual made orthogonal to both
    levels and to the intercept, so that a least-squares fit returns the slopes and the residual exactly."""
    draw = numpy.random.default_rng(7)
    vctrl = 110 + 6 * draw.standard_normal(count)
    vbn = 520 + 11 * draw.standard_normal(count) + 0.5 * (vctrl - 110)
    design = numpy.column_stack([numpy.ones(count), vctrl, vbn])
    noise = draw.standard_normal(count)
    noise -= design @ numpy.linalg.lstsq(design, noise, rcond=None)[0]
    residual = residual_sigma * noise / noise.std(ddof=1)
    return intercept + slopes[0] * vctrl + slopes[1] * vbn + residual, vctrl, vbn, residual


def test_bias_fit_returns_known_slopes_and_residual():
    print("bias_fit: delays built from 0.8 and -0.3 ps/mV plus a known residual give them back")
    delays, vctrl, vbn, residual = bias_points()
    fit = measure.bias_fit(delays, vctrl, vbn)
    assert fit["slopes"][0] == pytest.approx(0.8, abs=1e-9)
    assert fit["slopes"][1] == pytest.approx(-0.3, abs=1e-9)
    assert fit["intercept"] == pytest.approx(200.0, abs=1e-6)
    assert numpy.allclose(fit["residual"], residual, atol=1e-9)
    assert numpy.allclose(fit["fitted"] + fit["residual"], delays)
    # Swap the levels and each slope follows its own level
    swapped = measure.bias_fit(delays, vbn, vctrl)
    assert swapped["slopes"] == pytest.approx((-0.3, 0.8), abs=1e-9)
    # Double the slopes and flip a sign, and the fit reads both
    doubled, _, _, _ = bias_points(slopes=(1.6, 0.3))
    assert measure.bias_fit(doubled, vctrl, vbn)["slopes"] == pytest.approx((1.6, 0.3), abs=1e-9)


def test_bias_fit_fails_with_too_few_points_or_a_singular_fit():
    delays, vctrl, vbn, _ = bias_points()
    with pytest.raises(measure.MeasureError, match="at least five"):
        measure.bias_fit(delays[:4], vctrl[:4], vbn[:4])
    with pytest.raises(measure.MeasureError, match="singular"):
        measure.bias_fit(delays, vctrl, 2 * vctrl + 300)
    with pytest.raises(measure.MeasureError, match="singular"):
        measure.bias_fit(delays, vctrl, numpy.full_like(vbn, 520.0))


def test_bias_fit_fails_on_a_garbled_or_missing_input():
    delays, vctrl, vbn, _ = bias_points()
    bad = delays.copy()
    bad[5] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.bias_fit(bad, vctrl, vbn)
    with pytest.raises(measure.MeasureError):
        measure.bias_fit(delays, vctrl[:-1], vbn)
    with pytest.raises(measure.MeasureError):
        measure.bias_fit(delays, vctrl, ["520"] * 35 + ["high"])
    with pytest.raises(measure.MeasureError):
        measure.bias_fit(delays, vctrl, [])


def split_samples(slopes=(0.8, -0.3)):
    """The figures of 12 samples for bias_split, with each segment offset as its code would set it."""
    delays, vctrl, vbn, residual = bias_points(slopes=slopes)
    found = {}
    for index, segment in enumerate("abs"):
        part = slice(12 * index, 12 * (index + 1))
        found[f"stage_fine_{segment}_ps"] = list(delays[part])
        found[f"vctrl_{segment}_mv"] = list(vctrl[part])
        found[f"vbn_{segment}_mv"] = list(vbn[part])
    return found, delays - residual, residual


def test_bias_split_pools_each_part_over_the_segments():
    print("bias_split: the bias and cell sigmas of known fitted delays and residuals, pooled by segment")
    import dll_bench
    found, fitted, residual = split_samples()
    split = dll_bench.bias_split(found)
    parts = [slice(12 * index, 12 * (index + 1)) for index in range(3)]
    assert split["sigma_bias_ps"] == pytest.approx(measure.pooled_sigma([fitted[part] for part in parts]))
    assert split["sigma_cells_ps"] == pytest.approx(measure.pooled_sigma([residual[part] for part in parts]))
    assert split["fine_slope_vctrl_ps_per_mv"] == pytest.approx(0.8)
    assert split["fine_slope_vbn_ps_per_mv"] == pytest.approx(-0.3)
    # The bias share grows with the slopes while the cells' stays
    doubled = dll_bench.bias_split(split_samples(slopes=(1.6, -0.6))[0])
    assert doubled["sigma_bias_ps"] == pytest.approx(2 * split["sigma_bias_ps"], rel=1e-6)
    assert doubled["sigma_cells_ps"] == pytest.approx(split["sigma_cells_ps"], rel=1e-6)


def test_bias_split_fails_when_a_sample_lacks_a_bias_level():
    import dll_bench
    found, _, _ = split_samples()
    found["vbn_s_mv"] = found["vbn_s_mv"][:-1]
    with pytest.raises(measure.MeasureError):
        dll_bench.bias_split(found)
    del found["vbn_s_mv"]
    with pytest.raises(KeyError):
        dll_bench.bias_split(found)


def test_mismatch_sigmas_fail_without_the_bias_levels(tmp_path):
    import dll_bench
    for index in (1, 2, 3):
        path = tmp_path / f"tt_sample_{index}" / "command.log"
        path.parent.mkdir()
        path.write_text("".join(f"stage_{stage}_{segment}_ps = {100 + index * (1 + 0.1 * number)}\n"
                                for number, segment in enumerate("abs") for stage in dll_bench.MISMATCH_STAGES)
                        + "skew_ps = 1.0\n")
    with pytest.raises(SystemExit, match="vctrl_a_mv"):
        dll_bench.mismatch_sigmas(tmp_path)
