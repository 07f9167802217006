# ==============================================================================
# test_model.py  tests of the error-budget model and its bench
# ==============================================================================
import json
from pathlib import Path

import numpy as np
import pytest

from burca import model, model_bench, records
from burca.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "model"

# Noise plot in ngspice's ASCII raw layout, typed in for these tests: four
# devices whose contributions add in power to the 13 pA total.
NOISE_RAW = """Title: hand-written noise plot of four devices
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 8
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	inoise_spectrum	current-density
	2	onoise_spectrum	voltage-density
	3	onoise.m.xdut.xunits.x1.msky130_fd_pr__nfet_01v8	voltage-density
	4	onoise.m.xdut.xunits.x1.msky130_fd_pr__nfet_01v8.1overf	voltage-density
	5	onoise.m.xdut.xref.xp2.msky130_fd_pr__pfet_01v8	voltage-density
	6	onoise.m.xpro2.msky130_fd_pr__pfet_01v8	voltage-density
	7	onoise_rt0	voltage-density
Values:
 0	1.000000000000000e+03
	1.000000000000000e-06
	1.300000000000000e-11
	1.200000000000000e-11
	1.100000000000000e-11
	4.000000000000000e-12
	3.000000000000000e-12
	0.000000000000000e+00
 1	1.000000000000000e+04
	1.000000000000000e-06
	1.000000000000000e-11
	9.000000000000000e-12
	8.000000000000000e-12
	3.000000000000000e-12
	2.000000000000000e-12
	0.000000000000000e+00
"""
CODES = np.arange(128)
LSB   = 100e-9


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def ideal_segments(unit=LSB, keep=10e-9):
    return model.Segments([16 * unit] * 7, [8 * unit, 4 * unit, 2 * unit, unit], keep)


def ramp(inl=0.0, lsb=LSB, offset=10e-9):
    return offset + lsb * (CODES + inl)


def bump(code, size):
    inl = np.zeros(128)
    inl[code] = size
    return inl


# ------------------------------------------------------------------------------
# Segment currents
# ------------------------------------------------------------------------------
def test_ideal_segments_give_code_times_unit():
    current = model.segment_current(ideal_segments())
    assert current == pytest.approx(10e-9 + CODES * LSB, rel=1e-12)


def test_thermometer_segments_fill_in_order():
    thermometer = np.arange(1, 8) * 1e-6
    segments = model.Segments(thermometer, [8e-9, 4e-9, 2e-9, 1e-9], 0.5e-9)
    current = model.segment_current(segments, [16, 32, 48, 127])
    assert current[0] == pytest.approx(0.5e-9 + 1e-6)
    assert current[1] == pytest.approx(0.5e-9 + 3e-6)
    assert current[2] == pytest.approx(0.5e-9 + 6e-6)
    assert current[3] == pytest.approx(0.5e-9 + 28e-6 + 15e-9)


def test_binary_segments_follow_their_weights():
    segments = model.Segments([1e-6] * 7, [8e-9, 4e-9, 2e-9, 1e-9], 0.0 + 1e-12)
    current = model.segment_current(segments, [1, 2, 4, 8]) - 1e-12
    assert current == pytest.approx([1e-9, 2e-9, 4e-9, 8e-9])


@pytest.mark.parametrize("thermometer, binary", [
    ([1e-6] * 6, [1e-9] * 4),
    ([1e-6] * 7, [1e-9] * 3),
    ([1e-6] * 6 + [-1e-6], [1e-9] * 4),
    ([1e-6] * 6 + [np.nan], [1e-9] * 4),
])
def test_wrong_segments_fail(thermometer, binary):
    with pytest.raises(MeasureError):
        model.Segments(thermometer, binary, 1e-9)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------
def test_identical_ramps_agree():
    assert model.agreement(ramp(), ramp()) == pytest.approx(0, abs=1e-9)


def test_bump_is_measured_in_lsb():
    assert model.agreement(ramp(), ramp(bump(40, 0.3))) == pytest.approx(0.3, abs=1e-6)


def test_agreement_is_the_same_in_both_orders():
    first = ramp(bump(40, 0.3) + bump(90, -0.2))
    second = ramp(bump(90, 0.25))
    assert model.agreement(first, second) == pytest.approx(0.45, abs=1e-6)
    assert model.agreement(second, first) == pytest.approx(0.45, abs=1e-6)


def test_scale_error_alone_leaves_end_point_inl():
    assert model.agreement(ramp(bump(40, 0.3)), ramp(bump(40, 0.3), lsb=2 * LSB)) \
        == pytest.approx(0, abs=1e-6)


def test_falling_ramp_turns_the_sign_of_inl():
    # The same current bump on a falling ramp reads as INL of the other sign.
    rising = ramp(bump(40, 0.3))
    falling = 20e-6 - LSB * CODES + LSB * bump(40, 0.3)
    assert model.agreement(rising, falling) == pytest.approx(0.6, abs=1e-6)


def test_swapped_end_points_disagree():
    swapped = ramp()
    swapped[[0, -1]] = swapped[[-1, 0]]
    assert model.agreement(ramp(), swapped) > 100


@pytest.mark.parametrize("currents", [ramp()[:127], np.full(128, 1e-6)])
def test_bad_sweeps_fail(currents):
    with pytest.raises(MeasureError):
        model.agreement(ramp(), currents)


# ------------------------------------------------------------------------------
# Gain, output resistance, supply and noise
# ------------------------------------------------------------------------------
def test_gain_error_of_ideal_sections_is_zero():
    # 127 units of 100 nA against I_in = 11.4 uA - 1 x 1.4 uA... = 10 Iu
    assert model.gain_error(ideal_segments(), 1.14e-6, 0.14e-6, 1.0) == pytest.approx(0, abs=1e-12)


def test_half_mirror_raises_the_input_current():
    # I_in = 1.14 - 0.5 x 0.14 = 1.07 uA, so 12.7 uA / 1.07 uA / 12.7 - 1
    assert model.gain_error(ideal_segments(), 1.14e-6, 0.14e-6, 0.5) \
        == pytest.approx(1 / 1.07 - 1, rel=1e-9)


def test_copy_above_reference_fails():
    with pytest.raises(MeasureError):
        model.gain_error(ideal_segments(), 0.1e-6, 0.2e-6, 1.0)


def test_compliance_shift_is_span_over_resistance():
    assert model.compliance_shift(1e11) == pytest.approx(6e-12)


def test_output_resistance_term_lowers_high_codes():
    segments = ideal_segments()
    current = model.output_current(segments, 1e9, 12.71e-6)
    drop = model.segment_current(segments) - current
    # 10 kohm x 12.71 uA across 1 Gohm at full scale
    assert drop[-1] == pytest.approx(12.71e-6 * 1e4 / 1e9, rel=1e-6)
    assert drop[1] < drop[-1]


def test_ripple_at_dc_takes_the_magnitude():
    assert model.ripple_at_dc(-0.2e-9 / 1e-3) == pytest.approx(10e-9)


def test_noise_groups_add_in_power():
    assert model.noise_total({"dac": 3e-12, "reference": 4e-12}) == pytest.approx(5e-12)


def test_noise_at_half_scale():
    groups = {"dac": 4e-12, "reference": 6e-12, "amplifiers": 2e-12}
    expected = np.sqrt(4e-12 ** 2 * 0.5 + (6e-12 * 0.5) ** 2 + 2e-12 ** 2)
    assert model.noise_at_code(groups, 63.5) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Mismatch draws
# ------------------------------------------------------------------------------
def spread(sigma_unit=0.0, sigma_pair=0.0):
    return model.Spread(unit=LSB, keep_out=10e-9, reference_pair=1.14e-6 / 24,
                        copy_pair=0.14e-6 / 3, mirror_ratio=1.0,
                        sigma_unit=sigma_unit, sigma_pair=sigma_pair)


def test_draws_without_spread_are_ideal():
    dnl, inl, gain = model.monte_carlo(spread(), 3, seed=1)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(0, abs=1e-12)


def test_draws_follow_the_unit_sigma():
    # A binary-weighted code step 63 to 64 spans all 127 units at worst, so the
    # worst DNL sits well above one unit sigma in LSB and far under ten.
    dnl, inl, _ = model.monte_carlo(spread(sigma_unit=0.02), 200, seed=3)
    assert 0.05 < np.median(dnl) < 0.2
    assert np.median(inl) > 0.02
    dnl_wide, _, _ = model.monte_carlo(spread(sigma_unit=0.04), 200, seed=3)
    assert np.median(dnl_wide) == pytest.approx(2 * np.median(dnl), rel=0.02)


def test_draws_repeat_with_their_seed():
    first = model.monte_carlo(spread(0.02, 0.01), 5, seed=7)
    second = model.monte_carlo(spread(0.02, 0.01), 5, seed=7)
    for a, b in zip(first, second):
        assert np.array_equal(a, b)


def test_zero_draws_fail():
    with pytest.raises(MeasureError):
        model.monte_carlo(spread(), 0, seed=1)


# ------------------------------------------------------------------------------
# Bench parsing
# ------------------------------------------------------------------------------
def test_scalars_read_named_values():
    text = "noise\nseg_t1 = -1.6e-06\nother = 3\nkeep_out = 1.1e-08\n"
    assert model_bench.scalars(text, ["seg_t1", "keep_out"], "deck") \
        == {"seg_t1": -1.6e-06, "keep_out": 1.1e-08}


@pytest.mark.parametrize("text", [
    "seg_t1 = 1e-6\n",
    "seg_t1 = 1e-6\nkeep_out = 1e-8\nseg_t1 = 2e-6\n",
    "seg_t1 = 1e-6\nkeep_out = nan\n",
    "seg_t1 = 1e-6\nkeep_out = 1e-8e\n",
    "",
])
def test_scalars_refuse_missing_repeated_and_garbled(text):
    with pytest.raises(MeasureError):
        model_bench.scalars(text, ["seg_t1", "keep_out"], "deck")


def test_array_roles_from_nets():
    roles = model_bench.array_roles((CASES / "units_small.spice").read_text())
    assert roles == {"x0": "dummy", "x1": "dac", "x2": "reference", "x3": "reference",
                     "x4": "copy", "x5": "copy", "x6": "keep_alive", "x7": "keep_alive",
                     "x8": "keep_alive", "x9": "dac"}


def test_array_roles_need_the_array():
    with pytest.raises(MeasureError):
        model_bench.array_roles(".subckt burca_amp a b\n.ends\n")


def test_noise_groups_from_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(NOISE_RAW)
    raw = model_bench.read_ascii_raw(path)
    roles = model_bench.array_roles((CASES / "units_small.spice").read_text())
    groups = model_bench.noise_groups(raw, roles)
    assert groups["dac"] == pytest.approx(12e-12)
    assert groups["mirror"] == pytest.approx(4e-12)
    assert groups["bench"] == pytest.approx(3e-12)
    assert groups["reference"] == 0


def test_noise_groups_must_add_to_the_total(tmp_path):
    text = NOISE_RAW.replace("1.300000000000000e-11", "1.500000000000000e-11", 1)
    path = tmp_path / "noise.raw"
    path.write_text(text)
    roles = model_bench.array_roles((CASES / "units_small.spice").read_text())
    with pytest.raises(MeasureError):
        model_bench.noise_groups(model_bench.read_ascii_raw(path), roles)


@pytest.mark.parametrize("damage", ["truncate", "garble", "count", "missing"])
def test_bad_raw_files_fail(tmp_path, damage):
    text = NOISE_RAW
    path = tmp_path / "noise.raw"
    if damage == "truncate":
        path.write_text(text[:text.index("Values:") + 40])
    elif damage == "garble":
        path.write_text(text.replace("1.200000000000000e-11", "1.2x0e-11", 1))
    elif damage == "count":
        path.write_text(text.replace("No. Variables: 8", "No. Variables: 9"))
    with pytest.raises(MeasureError):
        model_bench.read_ascii_raw(path)


# ------------------------------------------------------------------------------
# Long records
# ------------------------------------------------------------------------------
def record(mirror=1.0, unit=LSB):
    units = {f"seg_t{k}": 16 * unit for k in range(1, 8)}
    units.update({"seg_b3": 8 * unit, "seg_b2": 4 * unit, "seg_b1": 2 * unit, "seg_b0": unit,
                  "keep_out": 11e-9, "keep_dump": 11e-9, "reference": 1.14e-6, "copy": 0.14e-6})
    return {"parameters": {"units": units, "core": {"mirror_ratio": mirror},
                           "sigma": {"unit": 0.02, "pair": 0.01}},
            "figures": {"inl_error_lsb": 0.001}}


def write_runs(folder, corners):
    for corner, mirrors in corners.items():
        for sample, mirror in enumerate(mirrors, start=1):
            path = folder / f"{corner}_sample_{sample}"
            path.mkdir(parents=True)
            (path / "model.json").write_text(json.dumps(record(mirror)))


def test_mirror_sigma_is_relative_to_the_mean(tmp_path):
    write_runs(tmp_path, {"tt": [0.99, 1.01], "ff_hot": [1.96, 2.04]})
    corners = records.read_runs(tmp_path)
    assert records.mirror_sigma(corners["tt"]) == pytest.approx(np.sqrt(2e-4), rel=1e-9)
    assert records.mirror_sigma(corners["ff_hot"]) == pytest.approx(np.sqrt(8e-4), rel=1e-9)


def test_spread_takes_the_unit_from_the_dac_total(tmp_path):
    write_runs(tmp_path, {"tt": [1.0, 1.0]})
    spread = records.spread_of(records.read_runs(tmp_path)["tt"], 0.0)
    assert spread.unit == pytest.approx(LSB)
    assert spread.reference_pair == pytest.approx(1.14e-6 / 24)
    assert spread.copy_pair == pytest.approx(0.14e-6 / 3)


def test_gain_over_the_limit_is_counted(tmp_path):
    write_runs(tmp_path, {"tt": [1.0, 1.0]})
    samples = records.read_runs(tmp_path)["tt"]
    quiet = records.corner_record(samples, 200, seed=1, sigma_mirror=0.0)
    assert quiet["gain_over_limit"] == 0
    loud = records.corner_record(samples, 200, seed=1, sigma_mirror=0.5)
    assert 0 < loud["gain_over_limit"] < 200


@pytest.mark.parametrize("damage", ["garble", "missing_key", "bad_name", "empty"])
def test_bad_runs_fail(tmp_path, damage):
    write_runs(tmp_path, {"tt": [1.0, 1.0]})
    path = tmp_path / "tt_sample_1" / "model.json"
    if damage == "garble":
        path.write_text(path.read_text()[:40])
    elif damage == "missing_key":
        data = json.loads(path.read_text())
        del data["parameters"]["sigma"]
        path.write_text(json.dumps(data))
    elif damage == "bad_name":
        path.parent.rename(tmp_path / "tt-one")
    elif damage == "empty":
        for folder in tmp_path.iterdir():
            (folder / "model.json").unlink()
    with pytest.raises(MeasureError):
        records.read_runs(tmp_path)


def test_records_refuse_short_runs(tmp_path):
    write_runs(tmp_path, {"tt": [1.0, 1.0]})
    assert records.main([str(tmp_path), "--draws", "999", "--seed", "1",
                         "--out", str(tmp_path / "r.md")]) == 1


def test_share_of_a_model_without_mismatch_is_one():
    transistors = ramp(bump(40, 0.15) + bump(90, -0.1))
    assert model.agreement_share(ramp(), transistors) == pytest.approx(1.0, abs=1e-6)
    assert model.agreement_share(transistors, transistors) == pytest.approx(0, abs=1e-9)


def test_share_of_a_straight_sweep_fails():
    with pytest.raises(MeasureError):
        model.agreement_share(ramp(bump(40, 0.1)), ramp())


# ------------------------------------------------------------------------------
# Reference mirror devices found by their nets
# ------------------------------------------------------------------------------
EXTRACTED_MIRROR = """
.subckt burca_refmirror xref y icopy ga gc vbp vbpc vbn pd pdb pre preb ramp xhigh replica avdd avss
X3 p1 pin avdd avdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X8 p3 pin avdd avdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X9 pin vbpc p1 avdd sky130_fd_pr__pfet_01v8 w=4 l=2
X10 p1 vbpc pin avdd sky130_fd_pr__pfet_01v8 w=4 l=2
X25 y vbpc p3 avdd sky130_fd_pr__pfet_01v8 w=4 l=2
X26 aout vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2
X30 y gc xref avss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X31 aout pdb hold avss
+ sky130_fd_pr__nfet_01v8 w=2 l=1
X40 det vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4
.ends
"""


def test_mirror_probes_sum_every_finger_either_way_round():
    lines = model_bench.mirror_probes(EXTRACTED_MIRROR).splitlines()
    assert lines[0] == ("let mirror_in = abs(@m.xdut.xref.x9.msky130_fd_pr__pfet_01v8[id])"
                        " + abs(@m.xdut.xref.x10.msky130_fd_pr__pfet_01v8[id])")
    assert lines[1] == "let mirror_out = abs(@m.xdut.xref.x25.msky130_fd_pr__pfet_01v8[id])"


def test_mirror_probes_need_both_sides():
    text = EXTRACTED_MIRROR.replace("X25 y vbpc p3", "X25 y vbpc p1")
    with pytest.raises(MeasureError, match="between y and p3"):
        model_bench.mirror_probes(text)
    with pytest.raises(MeasureError, match="no burca_refmirror"):
        model_bench.mirror_probes(EXTRACTED_MIRROR.replace("burca_refmirror", "burca_other"))


def test_reference_roles_by_nets():
    roles = model_bench.reference_roles(EXTRACTED_MIRROR)
    assert [name for name, role in roles.items() if role == "mirror"] == ["x3", "x8", "x9", "x10", "x25"]
    assert [name for name, role in roles.items() if role == "amplifiers"] == ["x26", "x30"]
    assert roles["x31"] == "bias" and roles["x40"] == "bias"
    assert model_bench.device_group("xdut.xref.x25", {}, roles) == "mirror"
    assert model_bench.device_group("xdut.xref.xp2", {}, {}) == "mirror"
    assert model_bench.device_group("xdut.xref.xa1.xmin", {}, roles) == "amplifiers"
