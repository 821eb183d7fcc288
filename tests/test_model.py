# ============================================================================
# test_model.py
# Known-answer tests of the channel model and its block-run fits
# ============================================================================

import json
import math
import shutil
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from eurygain import model, model_bench, model_tables, netlist
from eurygain.model_bench import BlockError

CASES = Path(__file__).resolve().parent / "cases" / "model"

DB_OF_TWO = 20.0 * math.log10(2.0)
DB_OF_ROOT_TWO = 10.0 * math.log10(2.0)


# ---------------------------------------------------------------- a channel near the tt fit

def reference_slice(**changes):
    values = dict(tail=210e-9, full_scale=224e-9, linear_range=0.72, beta=2.38, devices=4.8,
                  flicker=1.3e-23, exponent=1.05, lag=1.7e-6, lag2=6e-13,
                  well_capacitance=80e-15, output_capacitance=1e-15)
    values.update(changes)
    return model.Slice(**values)


def reference_channel(**changes):
    values = dict(
        core=reference_slice(),
        follower=reference_slice(tail=350e-9, full_scale=370e-9, linear_range=0.76, devices=5.7,
                                 flicker=4e-23),
        servo_return=reference_slice(tail=70e-9, full_scale=75e-9, linear_range=0.66, devices=5.2),
        servo_gm=2.6e-9,
        core_loads=model.Source(current=69e-9, devices=1.16, flicker=4.3e-24),
        servo_loads=model.Source(current=23e-9, devices=1.1, flicker=1e-24),
        trim=tuple(model.Source(current=(32 + 5 * code) * 1e-9, devices=3.6, flicker=2e-24)
                   for code in range(4)),
        servo_noise=model.Source(current=5.7e-9, devices=2.0),
        amp_capacitance=1.77e-12, out_capacitance=3.72e-12, srv_capacitance=15.7e-12,
        switch_resistance=0.0, source_resistance=0.0)
    values.update(changes)
    return model.Channel(**values)


def scaled_channel(channel, linear_range=1.0, devices=1.0, capacitance=1.0, flicker=1.0):
    """Every slice's V_L, every white count and 1/f coefficient, every capacitance scaled."""
    def kind(item):
        return replace(item, linear_range=item.linear_range * linear_range,
                       devices=item.devices * devices, flicker=item.flicker * flicker)

    def source(item):
        return replace(item, devices=item.devices * devices, flicker=item.flicker * flicker)

    return replace(channel,
                   core=kind(channel.core), follower=kind(channel.follower),
                   servo_return=kind(channel.servo_return),
                   servo_gm=channel.servo_gm / linear_range,
                   core_loads=source(channel.core_loads), servo_loads=source(channel.servo_loads),
                   trim=tuple(source(item) for item in channel.trim),
                   servo_noise=source(channel.servo_noise),
                   amp_capacitance=channel.amp_capacitance * capacitance,
                   out_capacitance=channel.out_capacitance * capacitance,
                   srv_capacitance=channel.srv_capacitance * capacitance)


def noise_db(channel, code=3):
    return 20.0 * math.log10(channel.input_noise_rms(code))


# ---------------------------------------------------------------- the slice's expansion

def test_cubic_term_vanishes_at_w_2():
    series = model.odd_series(lambda x: model.transfer(x, model.beta_of(2.0)), amplitude=0.2)
    assert abs(series[3] / series[1]) < 1e-7


def test_fifth_order_term_is_minus_one_180th():
    series = model.odd_series(lambda x: model.transfer(x, model.beta_of(2.0)), amplitude=0.2)
    assert series[5] / series[1] == pytest.approx(-1.0 / 180.0, rel=1e-3)


def test_linear_term_is_a_third_at_w_2():
    series = model.odd_series(lambda x: model.transfer(x, 2.0), amplitude=0.2)
    assert series[1] == pytest.approx(1.0 / 3.0, rel=1e-6)


@pytest.mark.parametrize("w, sign", [(0.0, -1), (1.0, -1), (4.0, +1), (6.0, +1)])
def test_cubic_returns_off_w_2_with_its_sign(w, sign):
    # sinh x / (beta + cosh x) = (x + (beta - 2) x^3 / (6 (beta + 1)) + ...) / (beta + 1)
    beta = model.beta_of(w)
    series = model.odd_series(lambda x: model.transfer(x, beta), amplitude=0.2)
    ratio = series[3] / series[1]
    assert np.sign(ratio) == sign
    assert ratio == pytest.approx((beta - 2.0) / (6.0 * (beta + 1.0)), rel=1e-4)


def test_w_0_is_tanh_of_half_x():
    x = np.linspace(-3, 3, 61)
    assert np.allclose(model.transfer(x, model.beta_of(0.0)), np.tanh(x / 2.0), atol=1e-14)


def test_slice_thd_follows_the_fifth_order_term():
    # A tone of argument amplitude a through x - x^5/180 puts (5/16) a^5/180 on the third
    # harmonic and (1/16) a^5/180 on the fifth.
    kind = reference_slice(beta=2.0, linear_range=1.0, full_scale=1e-7)
    amplitude = 0.05
    expected = 20.0 * math.log10(math.sqrt(26.0) / 16.0 / 180.0 * amplitude ** 4)
    assert model.slice_thd_db(kind, [amplitude])[0] == pytest.approx(expected, abs=0.05)


def test_slice_thd_of_tanh_is_the_cubic_term():
    kind = reference_slice(beta=1.0, linear_range=1.0, full_scale=1e-7)
    amplitude = 0.02
    expected = 20.0 * math.log10(amplitude ** 2 / 48.0)
    assert model.slice_thd_db(kind, [amplitude])[0] == pytest.approx(expected, abs=0.05)


# ---------------------------------------------------------------- noise scaling

def test_linear_range_doubled_adds_6_db_at_fixed_current():
    # The capacitances halve with every g_m, so each pole stays and only the
    # referral of the fixed noise currents to the input moves.
    channel = reference_channel()
    wide = scaled_channel(channel, linear_range=2.0, capacitance=0.5)
    assert noise_db(wide) - noise_db(channel) == pytest.approx(DB_OF_TWO, abs=1e-3)


def test_device_count_doubled_adds_3_db():
    channel = scaled_channel(reference_channel(), flicker=0.0)
    double = scaled_channel(channel, devices=2.0)
    assert noise_db(double) - noise_db(channel) == pytest.approx(DB_OF_ROOT_TWO, abs=1e-3)


def test_flicker_doubled_adds_3_db_without_white_noise():
    channel = scaled_channel(reference_channel(), devices=0.0)
    double = scaled_channel(channel, flicker=2.0)
    assert noise_db(double) - noise_db(channel) == pytest.approx(DB_OF_ROOT_TWO, abs=1e-3)


def test_slice_white_noise_is_n_shot_sources_of_an_arm():
    kind = reference_slice(flicker=0.0, lag=0.0, lag2=0.0, beta=2.0, full_scale=210e-9)
    expected = kind.devices * 1.5 * model.CHARGE * kind.linear_range ** 2 / kind.tail
    assert kind.input_noise(np.array([1e3]))[0] == pytest.approx(expected, rel=1e-9)


def test_eight_slices_refer_the_core_noise_by_eight():
    channel = reference_channel()
    f = np.array([1e3])
    code0 = channel.input_noise(0, f)["g2"][0]
    code3 = channel.input_noise(3, f)["g2"][0]
    assert code0 / code3 == pytest.approx(64.0, rel=1e-9)


def test_source_resistors_add_their_thermal_noise():
    channel = reference_channel()
    resistive = replace(channel, source_resistance=1e6)
    f = np.array([1e3])
    added = resistive.input_noise(3, f)["source"][0]
    assert added == pytest.approx(8.0 * model.BOLTZMANN * channel.temperature * 1e6, rel=1e-9)


# ---------------------------------------------------------------- gain, edges and mismatch

def test_gain_is_a_count_of_slices():
    channel = reference_channel(servo_gm=1e-30)
    for code in range(4):
        assert abs(channel.gain(code, 1e-1)) == pytest.approx(2 ** code, rel=1e-6)


def test_edges_of_two_equal_poles_and_the_servo():
    core = reference_slice(lag=0.0, lag2=0.0)
    follower = replace(core)
    capacitance = 2e-12
    channel = reference_channel(core=core, follower=follower, servo_return=core,
                                amp_capacitance=capacitance, out_capacitance=capacitance,
                                servo_gm=1e-9, srv_capacitance=20e-12)
    pole = core.gm / (2.0 * math.pi * capacitance)
    highpass, lowpass = channel.edges(3)
    assert lowpass == pytest.approx(pole * math.sqrt(math.sqrt(2.0) - 1.0), rel=0.01)
    assert highpass == pytest.approx(channel.servo_gm / (2.0 * math.pi * 20e-12), rel=0.01)


def test_gain_sigma_from_the_slice_spread():
    assert model.Channel.gain_sigma_db(0, 0.01) == pytest.approx(20 / math.log(10) * 0.01 * math.sqrt(2))
    assert model.Channel.gain_sigma_db(3, 0.01) == pytest.approx(20 / math.log(10) * 0.01 * math.sqrt(1.125))


def test_spread_of_draws_with_a_known_sigma():
    rng = np.random.default_rng(7)
    draws = 1e-7 * (1.0 + 0.02 * rng.standard_normal((400, 9))) * rng.uniform(0.9, 1.1, (400, 1))
    assert model_bench.spread_of(draws) == pytest.approx(0.02, rel=0.05)


def test_sampled_gain_errors_place_g2_last():
    draws = np.ones((2, 9))
    draws[:, 8] = 0.5
    draws[1, 0] = 2.0
    errors = model_bench.sampled_gain_errors(draws)
    assert errors[0] == pytest.approx([DB_OF_TWO, 2 * DB_OF_TWO])
    assert errors[3][0] == pytest.approx(DB_OF_TWO)


# ---------------------------------------------------------------- lowpass setting

TT_SCALES = (1.0, 2.66, 4.97, 9.32)     # G3's g_m at lp = 0 over its g_m at each setting, tt fit


def lowpass_followers(follower, scales=TT_SCALES):
    return tuple(replace(follower, tail=follower.tail / scale, full_scale=follower.full_scale / scale)
                 for scale in scales)


def lowpass_channel(**changes):
    core = reference_slice(lag=0.0, lag2=0.0)
    follower = reference_slice(tail=324e-9, full_scale=343e-9, linear_range=0.75, devices=5.8,
                               flicker=0.0, lag=0.0, lag2=0.0)
    values = dict(core=core, servo_return=core, follower=follower, followers=lowpass_followers(follower),
                  servo_gm=1e-11)
    values.update(changes)
    return reference_channel(**values)


def two_pole_edge(first, second, reference):
    """Where two real poles put the gain 3 dB below its value at reference."""
    level = 2.0 * (1.0 + (reference / first) ** 2) * (1.0 + (reference / second) ** 2)
    a = 1.0 / (first * second) ** 2
    b = 1.0 / first ** 2 + 1.0 / second ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4.0 * a * (1.0 - level))) / (2.0 * a))


@pytest.mark.parametrize("setting", range(4))
def test_edge_at_each_setting_follows_the_scaled_output_pole(setting):
    channel = lowpass_channel()
    amp_pole = channel.core.gm / (2.0 * math.pi * channel.amp_capacitance)
    out_pole = channel.follower.gm / TT_SCALES[setting] / (2.0 * math.pi * channel.out_capacitance)
    expected = two_pole_edge(amp_pole, out_pole, model.LOWPASS_EDGES[setting] / 10.0)
    _, lowpass = channel.edges(3, setting)
    assert lowpass == pytest.approx(expected, rel=1e-3)


def test_edges_fall_with_the_setting():
    channel = lowpass_channel()
    edges = [channel.edges(0, setting)[1] for setting in range(4)]
    assert edges[0] > 8e3 and all(later < earlier for earlier, later in zip(edges, edges[1:]))


def test_setting_0_is_the_reset_channel():
    channel = lowpass_channel()
    alone = replace(channel, followers=())
    f = np.array([10.0, 1e3, 30e3])
    assert np.array_equal(channel.gain(3, f, 0), alone.gain(3, f))
    assert channel.input_noise_rms(3, setting=0) == alone.input_noise_rms(3)
    assert channel.dynamic_range_db(0, setting=0) == alone.dynamic_range_db(0)


@pytest.mark.parametrize("setting, band", [(0, (100.0, 10e3)), (2, (100.0, 10e3)), (2, (100.0, 2.5e3)),
                                           (3, (100.0, 1.25e3))])
def test_follower_noise_over_a_band_with_a_known_density(setting, band):
    # Only G3p and G3n are noisy. Referred to the input their density is
    # 2 S_3 (1 + (f / f_A)^2) / (n g_3)^2, with f_A the pole of G2 on C_A.
    noisy = lowpass_channel()
    quiet = scaled_channel(replace(noisy, followers=()), devices=0.0, flicker=0.0)
    channel = replace(quiet, follower=noisy.follower, followers=noisy.followers)
    follower = channel.followers[setting]
    count = model.Channel.slices(3)
    white = 2.0 * follower.devices * 2.0 * model.CHARGE * follower.tail / 3.0 / (count * follower.gm) ** 2
    amp_pole = channel.core.gm / (2.0 * math.pi * channel.amp_capacitance)
    low, high = band
    expected = white * ((high - low) + (high ** 3 - low ** 3) / (3.0 * amp_pole ** 2))
    assert channel.input_noise_rms(3, band, setting) == pytest.approx(math.sqrt(expected), rel=1e-4)


def test_dynamic_range_takes_the_gain_at_a_tenth_of_the_edge():
    channel = lowpass_channel()
    signal = model.FULL_SCALE_PP / (2 * math.sqrt(2)) * abs(channel.gain(0, 125.0, 3))
    expected = 20 * math.log10(signal / channel.output_noise_rms(0, model.RANGE_BAND, 3))
    assert channel.dynamic_range_db(0, setting=3) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("setting", [4, -1, 1.5, True, "1", None])
def test_setting_outside_0_to_3_fails(setting):
    channel = lowpass_channel()
    with pytest.raises(ValueError, match="is not one of 0 to 3"):
        channel.gain(0, 1e3, setting)
    with pytest.raises(ValueError, match="is not one of 0 to 3"):
        channel.edges(3, setting)
    with pytest.raises(ValueError, match="is not one of 0 to 3"):
        model_bench.follower_body(setting)


def test_channel_without_followers_has_only_the_reset_setting():
    with pytest.raises(ValueError, match="no follower for lowpass setting 2"):
        reference_channel().input_noise_rms(3, setting=2)


def test_channel_refuses_a_wrong_set_of_followers():
    follower = lowpass_channel().follower
    with pytest.raises(ValueError, match="3 followers"):
        lowpass_channel(followers=lowpass_followers(follower)[:3])
    with pytest.raises(ValueError, match="setting 0 is not the channel's follower"):
        lowpass_channel(followers=lowpass_followers(follower, scales=(2.0, 2.66, 4.97, 9.32)))


@pytest.mark.parametrize("setting, pins", [(0, ("0", "0", "0")), (1, ("vdd", "0", "0")),
                                           (2, ("vdd", "vdd", "0")), (3, ("vdd", "vdd", "vdd"))])
def test_bias_cell_takes_the_thermometer_code(setting, pins):
    line = next(line for line in model_bench.follower_body(setting).splitlines() if line.startswith("xbias"))
    words = line.split()
    assert tuple(words[4:7]) == pins and words[2:4] == ["0", "0"] and words[7:10] == ["0", "0", "0"]
    assert words[10] == "vbp" and words[-1] == "bias"


@pytest.mark.parametrize("ratios, index", [([1.05, 0.75, 1.3], 1), ([1.3, 0.75, 1.05], 1),
                                           ([0.75, 1.3], 0), ([1.3, 0.75], 1), ([0.9, 1.2], 1),
                                           ([1.2, 0.9], 0)])
def test_worst_edge_ratio_is_farthest_from_1_in_both_orders(ratios, index):
    assert model_bench.worst_edge_ratio(ratios) == (index, ratios[index])


@pytest.mark.parametrize("ratios", [[], [1.0, float("nan")], [1.0, 0.0], [-1.1]])
def test_worst_edge_ratio_fails_on_garbled_ratios(ratios):
    with pytest.raises(BlockError, match="not positive numbers"):
        model_bench.worst_edge_ratio(ratios)


def test_lowpass_rows_name_every_setting():
    channel = lowpass_channel()
    details = {"followers": [{"kappa": 0.78}] * 4}
    rows = dict(model_bench.lowpass_rows(channel, details, model_bench.lowpass_figures(channel)))
    for setting in range(4):
        for name in ("model_lp_edge_hz", "model_lp_noise_uvrms", "model_lp_noise_edge_uvrms", "model_dr_db"):
            assert math.isfinite(rows[f"{name}_lp{setting}"])
    assert rows["model_dr_db_lp0"] == channel.dynamic_range_db(0)
    with_source = replace(channel, source_resistance=model_bench.SOURCE_OHMS)
    assert rows["model_lp_noise_uvrms_lp0"] == pytest.approx(1e6 * with_source.input_noise_rms(3), rel=1e-12)
    assert rows["model_lp_noise_edge_uvrms_lp3"] < rows["model_lp_noise_uvrms_lp3"]
    assert rows["follower_tail_na_lp3"] == pytest.approx(1e9 * channel.follower.tail / TT_SCALES[3])
    assert "follower_tail_na_lp0" not in rows


@pytest.mark.parametrize("step, line", [(5, "dc vd -0.45 0.45 5m"), (20, "dc vd -0.44 0.44 20m")])
def test_follower_sweep_steps_through_0_v(step, line):
    assert line in model_bench.follower_control("follower", step).splitlines()


def test_follower_decks_check_the_g3_bias_line():
    checked = model_bench.with_op_check(model_bench.follower_body(3), "op\n", (0.23, 1.9), also=["xbias.vb3"])
    assert checked.splitlines()[0] == "set op_vbp = ( vbp xbias.vb3 )"


# ---------------------------------------------------------------- large signal

def linear_follower():
    return reference_slice(linear_range=1e3, full_scale=370e-9 * 1e3 / 0.76)


def test_equal_g1_and_g2_cancel_at_code_0():
    # C_A is small here so that G2 follows G1 closely at 1 kHz; its error current is what is left.
    core = reference_slice(beta=2.0, lag=0.0, lag2=0.0)
    channel = reference_channel(core=core, servo_return=core, follower=linear_follower(),
                                amp_capacitance=0.2e-12, servo_gm=1e-30)
    assert channel.thd_db(0, [0.8])[0] < model.slice_thd_db(core, [0.8])[0] - 30.0


def test_code_3_distortion_is_g2_at_eight_times_the_input():
    # G2 inverts the slice's transfer, so its distortion matches the slice's at its own
    # swing, which is eight times the input at code 3.
    core = reference_slice(beta=2.0, lag=0.0, lag2=0.0)
    channel = reference_channel(core=core, servo_return=core, follower=linear_follower(),
                                amp_capacitance=0.2e-12, servo_gm=1e-30)
    thd = channel.thd_db(3, [0.05])[0]
    assert thd == pytest.approx(model.slice_thd_db(core, [0.4])[0], abs=0.5)


def test_dynamic_range_of_the_reference_channel():
    channel = reference_channel()
    signal = model.FULL_SCALE_PP / (2 * math.sqrt(2)) * abs(channel.gain(0, 1e3))
    assert channel.dynamic_range_db() == pytest.approx(
        20 * math.log10(signal / channel.output_noise_rms(0)), abs=1e-9)
    louder = scaled_channel(channel, devices=4.0, flicker=4.0)
    assert channel.dynamic_range_db() - louder.dynamic_range_db() == pytest.approx(6.02, abs=0.01)


# ---------------------------------------------------------------- fits with known answers

def test_transfer_fit_recovers_eq_19():
    v = np.round(np.arange(-0.45, 0.4501, 0.005), 6)
    current = 224e-9 * model.transfer(model.argument(v, 0.72), 2.38)
    full_scale, linear_range, beta, rms = model_bench.fit_transfer(v, current, 210e-9)
    assert (full_scale, linear_range, beta) == pytest.approx((224e-9, 0.72, 2.38), rel=1e-4)
    assert rms < 1e-6


def test_transfer_fit_refuses_a_curve_that_is_not_eq_19():
    v = np.round(np.arange(-0.45, 0.4501, 0.005), 6)
    current = 2e-7 * np.clip(v / 0.2, -1, 1)
    with pytest.raises(BlockError, match="does not fit"):
        model_bench.fit_transfer(v, current, 210e-9)


def test_transfer_fit_needs_the_whole_span():
    v = np.round(np.arange(-0.1, 0.1001, 0.005), 6)
    with pytest.raises(BlockError, match="does not cover"):
        model_bench.fit_transfer(v, 1e-6 * v, 210e-9)


def test_lag_fit_recovers_both_terms():
    f = np.logspace(1, 6, 51)
    s = 2j * np.pi * f
    g = 1.85e-7 / (1 + s * 1.7e-6 + s * s * 6e-13)
    gm, lag, lag2 = model_bench.fit_lag(f, g)
    assert (gm, lag, lag2) == pytest.approx((1.85e-7, 1.7e-6, 6e-13), rel=1e-3)


def test_noise_fit_recovers_white_and_flicker():
    f = np.logspace(1, 5, 41)
    density = 1.08e-25 + 1.27e-23 / f ** 1.05
    white, flicker, exponent = model_bench.fit_noise(f, density)
    assert (white, flicker, exponent) == pytest.approx((1.08e-25, 1.27e-23, 1.05), rel=1e-3)


def test_noise_fit_refuses_a_negative_density():
    f = np.logspace(1, 5, 41)
    with pytest.raises(BlockError, match="not positive"):
        model_bench.fit_noise(f, 1e-25 - 1e-23 / f)


def test_capacitance_from_an_ac_current():
    f = np.array([100.0, 1e3, 1e4])
    current = 2j * np.pi * f * 0.5 * 80e-15
    assert model_bench.capacitance_at(f, current, drive=0.5) == pytest.approx(80e-15)


def test_slice_kind_from_result_files(tmp_path):
    write_slice_results(tmp_path)
    figures = model_bench.read_figures("itail = 2.1e-07\n", "case")
    kind, extra, _, _ = model_bench.slice_kind(tmp_path, "core", figures, 2)
    assert kind.linear_range == pytest.approx(0.72, rel=1e-4)
    assert kind.devices == pytest.approx(4.8, rel=1e-3)
    assert kind.well_capacitance == pytest.approx(80e-15, rel=1e-3)
    assert kind.lag == pytest.approx(1.7e-6, rel=1e-3)


def write_slice_results(folder):
    v = np.round(np.arange(-0.45, 0.4501, 0.005), 6)
    current = 224e-9 * model.transfer(model.argument(v, 0.72), 2.38)
    np.savetxt(folder / "core_dc.dat", np.column_stack([v, current]))
    f = np.logspace(1, 6, 51)
    s = 2j * np.pi * f
    gm = 2 * 224e-9 / (3.38 * 0.72)
    g = gm / (1 + s * 1.7e-6 + s * s * 6e-13)
    well = s * 0.5 * 80e-15
    np.savetxt(folder / "core_ac.dat", np.column_stack([f, g.real, g.imag, f, well.real, well.imag]))
    noise_f = np.logspace(1, 5, 41)
    white = 4.8 * 2 * model.CHARGE * 210e-9 / 3
    current_density = white + 1.3e-23 / noise_f ** 1.05
    g_at = gm / (1 + 2j * np.pi * noise_f * 1.7e-6 - (2 * np.pi * noise_f) ** 2 * 6e-13)
    np.savetxt(folder / "core_noise.dat", np.column_stack([noise_f, np.sqrt(current_density) / np.abs(g_at)]))


# ---------------------------------------------------------------- missing or garbled results

@pytest.mark.parametrize("case, columns, message", [
    ("dc_garbled.dat",      2, "line 4 is not numeric"),
    ("dc_short.dat",        2, "2 rows"),
    ("ac_columns.dat",      6, "5 columns, 6 expected"),
    ("noise_nan.dat",       2, "not finite"),
    ("noise_backwards.dat", 2, "does not increase"),
])
def test_garbled_tables_fail(case, columns, message):
    with pytest.raises(BlockError, match=message):
        model_bench.read_table(CASES / case, columns)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BlockError, match="no such result file"):
        model_bench.read_table(tmp_path / "core_dc.dat", 2)


@pytest.mark.parametrize("case, message", [
    ("figures_missing.log", "itail was not printed"),
    ("figures_twice.log",   "itail was printed 2 times"),
    ("figures_garbled.log", "is not a number"),
    ("figures_nan.log",     "not finite"),
])
def test_missing_or_garbled_figures_fail(case, message):
    figures = model_bench.read_figures((CASES / case).read_text(), case)
    with pytest.raises(BlockError, match=message):
        figures["itail"]


def test_slice_kind_fails_without_its_noise_table(tmp_path):
    write_slice_results(tmp_path)
    (tmp_path / "core_noise.dat").unlink()
    figures = model_bench.read_figures("itail = 2.1e-07\n", "case")
    with pytest.raises(BlockError, match="core_noise.dat: no such result file"):
        model_bench.slice_kind(tmp_path, "core", figures, 2)


def test_slice_kind_fails_on_a_garbled_sweep(tmp_path):
    write_slice_results(tmp_path)
    shutil.copy(CASES / "dc_garbled.dat", tmp_path / "core_dc.dat")
    figures = model_bench.read_figures("itail = 2.1e-07\n", "case")
    with pytest.raises(BlockError, match="not numeric"):
        model_bench.slice_kind(tmp_path, "core", figures, 2)


def test_mismatch_needs_the_switch_in_the_header(tmp_path):
    with pytest.raises(BlockError, match="MC_MM_SWITCH=0"):
        model_bench.mismatch_block(tmp_path, CASES / "header_without_mismatch.spice", "cells.spice",
                                   {"vbp": 0.0, "vcp": 0.0, "vcn": 0.0})


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    captured = capsys.readouterr()
    assert "not set: SIGNOFF_DIR" in captured.err
    assert " = " not in captured.out


def test_failed_ngspice_run_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    text = "* broken deck\nx1 a b nowhere\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BlockError, match="ngspice failed"):
        model_bench.run_deck(tmp_path, "broken", text)


def test_ngspice_figures_are_read(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    text = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert model_bench.run_deck(tmp_path, "divider", text)["half"] == pytest.approx(0.75)


# ---------------------------------------------------------------- operating-point check of the block runs

BIAS_STANDIN = Path(__file__).resolve().parent / "cases" / "standin_review_bias.spice"

CHECK_BODY = """vsup   vdd    0      1.8
bibias ibias  0      i = 100n
vhold  hold   0      1.2
xbias  ibias  0 0 0 0 0 0 0 0 vbp vcn vcp hold hold hold hold hold hold hold vdd 0 bias
xbias2 ibias2 0 0 0 0 0 0 0 0 vbp2 vcn2 vcp2 hold hold hold hold hold hold hold vdd 0 bias
ribia2 ibias2 0      1meg
vac    drive  0      dc 0 ac 1
rac    drive  0      1k
"""


def test_op_check_follows_every_analysis():
    control = "op\nlet a = 1\ndc vac -1m 1m 1m\nac lin 1 1k 1k\nnoise v(drive) vac dec 2 10 100\nprint a\n"
    checked = model_bench.with_op_check(CHECK_BODY, control, (1, 20)).splitlines()
    include = f'.include "{model_bench.OP_CHECK}"'
    assert checked[:3] == ["set op_vbp = ( vbp vbp2 )", "set op_idd_min_ua = 1", "set op_idd_max_ua = 20"]
    assert checked[3:] == [
        "op", include, "let a = 1",
        "dc vac -1m 1m 1m", include,
        "ac lin 1 1k 1k", "setplot previous", include, "setplot next",
        "noise v(drive) vac dec 2 10 100", "setplot previous", "setplot previous", include,
        "setplot next", "setplot next",
        "print a"]


def test_block_run_with_a_bias_cell_needs_its_supply_range():
    with pytest.raises(BlockError, match="no supply range"):
        model_bench.deck("bias without range", "header.spice", "cells.spice", CHECK_BODY, "op\n")


def check_run(tmp_path, edit=None):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "header.spice").write_text("* no kit\n")
    text = BIAS_STANDIN.read_text()
    (tmp_path / "cells.spice").write_text(edit(text) if edit else text)
    control = "op\nlet headroom = v(vdd) - v(vbp)\nprint headroom\nac lin 1 1k 1k\n"
    return model_bench.run_deck(tmp_path, "check", model_bench.deck(
        "two bias cells", "header.spice", "cells.spice", CHECK_BODY, control, (2, 20)))


def test_live_block_run_passes_the_check(tmp_path):
    assert check_run(tmp_path)["headroom"] == pytest.approx(0.5 + math.sqrt(70e-9 / 15e-6), rel=1e-6)
    assert (tmp_path / "check.log").read_text().count("op_check:") == 2


@pytest.mark.parametrize("old, new", [("v(vdd) - 0.5 - sqrt(70n/15u)", "v(vdd)"), ("vss  5u", "vss  0.5u")],
                         ids=["vbp_at_vdd", "supply_current_low"])
def test_dead_block_run_fails(tmp_path, old, new):
    with pytest.raises(BlockError, match="operating point is not live"):
        check_run(tmp_path, lambda text: text.replace(old, new))


def test_whole_ip_decks_check_the_noise_operating_point(tmp_path):
    board = tmp_path / "board.spice"
    for text in (model_bench.ip_noise_deck(board, "header.spice"), model_bench.ip_range_deck(board, "header.spice")):
        assert text.count(f'.include "{model_bench.OP_CHECK}"') == 1
        assert '.include "op_check.inc"' not in text
        assert ".option keepopinfo" in text and "set op_vbp = xdut.vbp" in text


# ---------------------------------------------------------------- capacitors of a netlist

def walk_case():
    return model_bench.capacitors(netlist.flatten(CASES / "capacitors.spice"))


def test_capacitor_walk_counts_coupling_twice_and_skips_measured_blocks():
    found = walk_case()
    mim = {("sky130_fd_pr__cap_mim_m3_1", 10.0, 10.0): 0.2e-12,
           ("sky130_fd_pr__cap_mim_m3_1", 22.0, 22.0): 1.0e-12}
    amp = model_bench.node_capacitance(found, mim, "xdut.amp", "xdut.amp_n", excluded={"sense"})
    assert amp == pytest.approx(100e-15 + 2 * 10e-15 + 0.2e-12 + 50e-15)
    with_sense = model_bench.node_capacitance(found, mim, "xdut.amp", "xdut.amp_n", excluded=set())
    assert with_sense - amp == pytest.approx(1.0e-12)
    assert model_bench.node_capacitance(found, mim, "outp", "outn") == pytest.approx(2e-12)


def test_capacitor_walk_fails_on_a_bare_node():
    with pytest.raises(BlockError, match="no capacitor found on xdut.nothing"):
        model_bench.node_capacitance(walk_case(), {}, "xdut.nothing")


# ---------------------------------------------------------------- records and tables

def test_record_round_trip_and_tables(tmp_path):
    channel = reference_channel()
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    record = {"corner": "tt", "channel": asdict(channel), "draws": []}
    (folder / model_tables.PARAMETERS).write_text(json.dumps(record))
    ((corner, again),) = model_tables.corner_records(tmp_path)
    assert corner == "tt"
    assert again.input_noise_rms(3) == pytest.approx(channel.input_noise_rms(3), rel=1e-12)
    header, rows = model_tables.density_table([(corner, again)])
    assert len(rows) == 41 and header[2] == "vin_code0_nv_rthz"


def test_record_keeps_the_followers_of_every_setting(tmp_path):
    channel = lowpass_channel()
    record = json.loads(json.dumps({"corner": "tt", "channel": asdict(channel), "draws": []}))
    again = model.channel_from_record(record)
    assert again.followers == channel.followers
    assert again.edges(3, 3) == channel.edges(3, 3)


def test_record_with_three_followers_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    fields = asdict(lowpass_channel())
    fields["followers"] = fields["followers"][:3]
    (folder / model_tables.PARAMETERS).write_text(json.dumps({"corner": "tt", "channel": fields}))
    with pytest.raises(model_tables.TableError, match="3 followers"):
        model_tables.corner_records(tmp_path)


def test_tables_fail_on_a_garbled_record(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / model_tables.PARAMETERS).write_text('{"corner": "tt", "channel": {"core": 1}}')
    with pytest.raises(model_tables.TableError, match="not a model parameter record"):
        model_tables.corner_records(tmp_path)


def test_tables_fail_without_records(tmp_path):
    with pytest.raises(model_tables.TableError, match="no model_parameters.json"):
        model_tables.corner_records(tmp_path)
