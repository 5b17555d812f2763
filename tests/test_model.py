# Error model tests

import math
from pathlib import Path

import pytest

from nepreg import model
from nepreg.model import Divider, ModelError, Operating

CASES = Path(__file__).parent / "cases"


def operating(supply, load, v_out):
    return Operating(supply=supply, load=load, v_out=v_out, v_os=0.0, v_gain=0.0, v_gate=2.0,
                     v_balance=2.0, gain=1e4)


# Output equation

def test_ideal_amplifier_and_exact_divider_give_twice_the_reference():
    assert model.output_voltage(0.9, 0.0, 0.0, 0.5) == 1.8


def test_divider_ratio_error_by_hand():
    # beta 1% high: 0.9 / 0.505
    assert model.output_voltage(0.9, 0.0, 0.0, 0.505) == pytest.approx(1.782178218, abs=1e-9)


def test_offset_and_finite_gain_by_hand():
    # 0.2 mV of offset, and a gate 0.5 V above balance over a gain of 1000 puts fb 0.5 mV higher,
    # so the output rises by (0.2 + 0.5) mV / 0.5 = 1.4 mV
    v_gain = 0.5 / 1000
    assert model.output_voltage(0.9, 0.2e-3, v_gain, 0.5) == pytest.approx(1.8014, abs=1e-9)


def test_pass_current_adds_divider_and_floor():
    divider = Divider(ratio=0.5, current=9e-6)
    assert model.pass_current(5e-3, 1.8, divider, 20e-6) == pytest.approx(5.029e-3, rel=1e-12)


def test_pass_gate_falls_as_the_output_rises():
    device = model.PassPoint(gate=2.3, gm=1e-2, gds=1e-4)
    assert model.pass_gate(device, 1.81) == pytest.approx(2.3 - 1e-4, abs=1e-12)
    assert model.pass_gate(device, 1.79) == pytest.approx(2.3 + 1e-4, abs=1e-12)


# Matching and noise terms

def test_mismatch_three_sigma_by_hand():
    offset, divider, total = model.mismatch_three_sigma(1e-3, 1e-3, 0.9, 0.5)
    assert offset == pytest.approx(6e-3)
    assert divider == pytest.approx(10.8e-3)
    assert total == pytest.approx(math.hypot(6e-3, 10.8e-3))


def test_flat_noise_integrates_to_density_times_root_bandwidth():
    frequencies = [10.0, 100.0, 1e3, 1e4, 1e5]
    rms = model.integrate_noise(frequencies, [20e-9] * 5)
    assert rms == pytest.approx(20e-9 * math.sqrt(1e5 - 10), rel=1e-9)


def test_noise_outside_the_band_fails():
    with pytest.raises(ModelError, match="covers"):
        model.integrate_noise([100.0, 1e5], [1e-9, 1e-9])


def test_negative_noise_density_fails():
    with pytest.raises(ModelError, match="not a density"):
        model.integrate_noise([10.0, 1e5], [1e-9, -1e-9])


def test_thermal_density_of_one_kilohm():
    assert model.thermal_density(1e3, 26.85) == pytest.approx(4.0705e-9, rel=1e-4)


# Worst pick

def test_worst_keeps_the_sign_in_both_orders():
    assert model.worst([0.5e-3, -2e-3, 1e-3]) == -2e-3
    assert model.worst([-2e-3, 1e-3, 0.5e-3]) == -2e-3
    assert model.worst([1e-3, 2e-3]) == 2e-3
    assert model.worst([2e-3, 1e-3]) == 2e-3


def test_dc_delta_picks_the_worst_point_in_both_orders():
    transistors = model.transistor_outputs((CASES / "model_regulator.log").read_text())
    points = [operating(2.7, "light", 1.8015), operating(3.6, "heavy", 1.7940)]
    worst, deltas = model.dc_delta(points, transistors)
    assert deltas == pytest.approx([0.5e-3, -3e-3])
    assert worst == pytest.approx(-3e-3)
    worst, _ = model.dc_delta(list(reversed(points)), transistors)
    assert worst == pytest.approx(-3e-3)


def test_transistor_outputs_follow_the_supplies():
    transistors = model.transistor_outputs((CASES / "model_regulator.log").read_text())
    assert transistors[(2.7, "light")] == 1.801
    assert transistors[(3.3, "heavy")] == 1.7985
    assert transistors[(3.6, "light")] == 1.803


def test_transistor_outputs_with_a_supply_missing_fail():
    with pytest.raises(ModelError, match="printed 1 times"):
        model.transistor_outputs((CASES / "model_regulator_short.log").read_text())


# Block tables

def test_amplifier_root_gain_and_mirror():
    rows = model.read_table(CASES / "model_amplifier.dat", ["i(vgate)", "v(xea.md)"], "v-sweep")
    point = model.amplifier_point(rows, 2.4)
    assert point.fb == pytest.approx(0.9001, abs=1e-12)
    assert point.gain == pytest.approx(2000, rel=1e-6)
    assert point.mirror == pytest.approx(2.00001, abs=1e-9)


def test_amplifier_without_a_zero_crossing_fails():
    rows = model.read_table(CASES / "model_amplifier.dat", ["i(vgate)", "v(xea.md)"], "v-sweep")
    shifted = [[row[0], row[1] + 1.0, row[2]] for row in rows]
    with pytest.raises(ModelError, match="no zero crossing"):
        model.amplifier_point(shifted, 2.4)


def test_pass_device_gate_gm_and_gds():
    low = model.read_table(CASES / "model_pass_low.dat", ["i(vout)"], "v-sweep")
    high = model.read_table(CASES / "model_pass_high.dat", ["i(vout)"], "v-sweep")
    device = model.pass_point(low, high, 5e-3)
    assert device.gate == pytest.approx(2.3 - 0.05 * math.log(5), abs=1e-9)
    assert device.gds == pytest.approx(0.01 * 5e-3 / 0.01, rel=1e-6)

    # an exponential device has gm = I / 50 mV
    assert device.gm == pytest.approx(5e-3 / 0.05, rel=1e-6)


def test_missing_table_fails():
    with pytest.raises(ModelError, match="missing table"):
        model.read_table(CASES / "model_absent.dat", ["i(vout)"], "v-sweep")


def test_garbled_table_fails():
    with pytest.raises(ModelError, match="not numeric"):
        model.read_table(CASES / "model_garbled.dat", ["i(vout)"], "v-sweep")


def test_table_with_other_columns_fails():
    with pytest.raises(ModelError, match="expected"):
        model.read_table(CASES / "model_pass_low.dat", ["i(vgate)"], "v-sweep")


def test_missing_printed_value_fails():
    with pytest.raises(ModelError, match="no value printed for divider_ratio"):
        model.read_values("divider_current_a = 9e-6\n", ["divider_ratio", "divider_current_a"])


def test_garbled_printed_value_fails():
    with pytest.raises(ModelError, match="unreadable value"):
        model.read_values("divider_ratio = 0.5x\n", ["divider_ratio"])


# Noise shares

def test_noise_shares_add_up():
    shares = model.read_raw_point(CASES / "model_shares.raw")
    assert model.check_noise_shares(shares) == 2


def test_noise_shares_short_of_the_total_fail():
    shares = model.read_raw_point(CASES / "model_shares.raw")
    shares["onoise_spectrum"] = 7e-8
    with pytest.raises(ModelError, match="reads negative"):
        model.check_noise_shares(shares)


def test_noise_share_of_nan_fails():
    shares = model.read_raw_point(CASES / "model_shares.raw")
    shares["onoise.m.xdut.xea.x0.msky130_fd_pr__pfet_g5v0d10v5.id"] = float("nan")
    with pytest.raises(ModelError, match="no valid density"):
        model.check_noise_shares(shares)


def test_missing_raw_file_fails():
    with pytest.raises(ModelError, match="missing raw file"):
        model.read_raw_point(CASES / "model_absent.raw")


# Mismatch header

def test_mismatch_header_sets_switch_and_seed():
    text = ".param MC_MM_SWITCH=0\n.include x.spice\n.option seed=1 \n.temp 27\n"
    changed = model.mismatch_header(text, 17)
    assert ".param MC_MM_SWITCH=1" in changed
    assert ".option seed=17 " in changed
    assert "MC_MM_SWITCH=0" not in changed


def test_mismatch_header_without_switch_fails():
    with pytest.raises(ModelError, match="no mismatch switch"):
        model.mismatch_header(".option seed=1\n", 3)


# Command

def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# Mismatch record

def test_mismatch_record_reads_offsets_and_ratios(tmp_path):
    record = tmp_path / "model_mismatch.csv"
    record.write_text("seed,fb_v,ratio\n1,0.9001,0.5001\n2,0.8999,0.4999\n")
    offsets, ratios = model.read_mismatch_record(record)
    assert offsets == [0.9001, 0.8999]
    assert ratios == [0.5001, 0.4999]


def test_garbled_mismatch_record_fails(tmp_path):
    record = tmp_path / "model_mismatch.csv"
    record.write_text("seed,fb_v,ratio\n1,0.9001\n")
    with pytest.raises(ModelError, match="line 2 is unreadable"):
        model.read_mismatch_record(record)


def test_missing_mismatch_record_fails(tmp_path):
    with pytest.raises(ModelError, match="missing mismatch record"):
        model.read_mismatch_record(tmp_path / "model_mismatch.csv")
