# Error model tests

import math
from pathlib import Path

import pytest

from nepreg import model
from nepreg.model import BudgetRow, Divider, ModelError, Operating, Rule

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
    divider = Divider(ratio=0.5, current=9e-6, switches=20e3)
    assert model.pass_current(5e-3, 1.8, divider, 20e-6) == pytest.approx(5.029e-3, rel=1e-12)


def test_pass_gate_falls_as_the_output_rises():
    device = model.PassPoint(gate=2.3, gm=1e-2, gds=1e-4)
    assert model.pass_gate(device, 1.81) == pytest.approx(2.3 - 1e-4, abs=1e-12)
    assert model.pass_gate(device, 1.79) == pytest.approx(2.3 + 1e-4, abs=1e-12)


# Matching and noise terms

def test_flat_noise_integrates_to_density_times_root_bandwidth():
    frequencies = [10.0, 100.0, 1e3, 1e4, 1e5]
    rms = model.integrate_noise(frequencies, [20e-9] * 5)
    assert rms == pytest.approx(20e-9 * math.sqrt(1e5 - 10), rel=1e-9)


def test_switch_noise_is_its_own_share():
    # 20 kOhm at 27 C is 18.2 nV/sqrt(Hz) at fb, 36.4 at the output with beta 0.5
    corner = model.CornerModel(0.9, Divider(ratio=0.5, current=9e-6, switches=20e3), {}, [])
    rows = [[10.0, 40e-9], [100.0, 40e-9]]
    quiet = [[10.0, 30e-9], [100.0, 30e-9]]
    frequencies, total, shares = model.output_noise(corner, rows, rows, quiet, 27.0)
    print(f"switch share {shares['switches'][0]:.4g} V/sqrt(Hz), total {total[0]:.4g}")
    assert shares["switches"][0] == pytest.approx(36.42e-9, rel=1e-3)
    assert shares["divider"][0] == pytest.approx(80e-9, rel=1e-12)
    assert total[0] == pytest.approx(math.sqrt(80e-9 ** 2 * 2 + 36.42e-9 ** 2), rel=1e-3)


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


def test_noise_of_the_code_latches_is_left_out():
    shares = model.read_raw_point(CASES / "model_shares.raw")
    shares["onoise.m.xdut.xtrim.xmon0.msky130_fd_pr__nfet_g5v0d10v5"] = float("nan")
    shares["onoise.m.xdut.xtrim.xmon0.msky130_fd_pr__nfet_g5v0d10v5.id"] = float("nan")
    assert model.check_noise_shares(shares) == 2

    # a latch share large enough to matter still leaves the others short of the total
    shares = model.read_raw_point(CASES / "model_shares.raw")
    total = shares["onoise_spectrum"]
    shares["onoise.m.xdut.xtrim.xmon0.msky130_fd_pr__nfet_g5v0d10v5"] = total / 2
    shares["onoise_spectrum"] = math.sqrt(total ** 2 + (total / 2) ** 2)
    with pytest.raises(ModelError, match="reads negative"):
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


# Budget: devices of the netlist

def case_devices():
    return model.read_devices(model.netlist_text(CASES / "model_cells.spice"))


def test_devices_of_extracted_and_wired_cells():
    devices = {device.tag: device for device in case_devices()}
    print(f"devices: {sorted(devices)}")
    assert devices["ea_x3"].kind == "pfet"
    assert devices["ea_x3"].nets == ("fbf", "fb", "tail", "tail")
    assert dict(devices["ea_x3"].geometry) == {"l": "2", "w": "10"}

    # a wired device's continuation line and quoted expressions
    assert devices["bias_xmn1"].nets == ("nb", "nb", "vss", "vss")
    assert dict(devices["bias_xmn1"].geometry) == {"l": "1", "w": "20", "nf": "1", "mult": "1",
                                                   "m": "1"}
    assert devices["divider_x1"].kind == "res"
    assert "bias_xwires" not in devices


def test_devices_go_to_their_groups():
    budgeting = model.classify(case_devices())
    groups = {group: [device.tag for device in found]
              for group, found in budgeting.members.items()}
    reasons = {device.tag: reason for device, reason in budgeting.left_out.items()}
    print(f"groups: {groups}")
    assert groups == {"pair": ["ea_x2", "ea_x3"], "sinks": ["ea_x4", "ea_x5"],
                      "mirror": ["ea_x0", "ea_x7"], "bias": ["bias_xmn1", "bias_xrs"],
                      "divider": ["divider_x0", "divider_x1", "divider_x2"],
                      "trim": ["divider_x4", "divider_x5", "divider_x6"]}
    assert reasons["divider_x7"] == model.UNBUDGETED_KINDS["nepreg_divider", "nfet"]
    assert reasons["divider_x8"] == model.UNBUDGETED_KINDS["nepreg_divider", "nfet"]
    assert reasons["trim_xmon0"] == model.UNBUDGETED_CELLS["nepreg_trim"]
    assert reasons["ea_x1"] == model.DUMMY
    assert reasons["ea_x6"] == model.DUMMY
    assert reasons["divider_x3"] == model.DUMMY
    assert reasons["bias_xcen"] == model.CAPACITOR
    assert reasons["pass_xmp"] == model.UNBUDGETED_CELLS["nepreg_pass"]
    assert reasons["comp_x0"] == model.UNBUDGETED_CELLS["nepreg_comp"]


def test_group_that_matches_nothing_fails():
    rules = (Rule("spare", "spare string", "nepreg_divider", ("res",), lengths=(30.0,)),
             *model.GROUP_RULES)
    with pytest.raises(ModelError, match="budget group spare matches no device"):
        model.classify(case_devices(), rules)


def test_group_with_only_dummies_fails():
    rules = (Rule("dummies", "end dummies", "nepreg_ea", ("nfet",), gates=("vss",)),
             *model.GROUP_RULES)
    with pytest.raises(ModelError, match="budget group dummies matches no device"):
        model.classify(case_devices(), rules)


def test_rule_by_length_takes_its_units_first():
    rules = (Rule("spare", "spare string", "nepreg_divider", ("res",), lengths=(65.0,)),
             *model.GROUP_RULES)
    with pytest.raises(ModelError, match="budget group divider matches no device"):
        model.classify(case_devices(), rules)


def test_device_that_no_rule_takes_fails():
    rules = tuple(rule for rule in model.GROUP_RULES if rule.group != "sinks")
    with pytest.raises(ModelError, match="ea_x4 .* is in no group"):
        model.classify(case_devices(), rules)


def test_cell_neither_budgeted_nor_left_out_fails():
    devices = model.read_devices(".subckt nepreg_spare a b\n"
                                 "X0 a b sky130_fd_pr__res_high_po_1p41 l=10\n.ends\n")
    with pytest.raises(ModelError, match="nepreg_spare is neither"):
        model.classify(devices)


def test_unreadable_netlist_line_fails():
    with pytest.raises(ModelError, match="unreadable netlist line"):
        model.read_devices(".subckt nepreg_ea a b\nX0 a b c d sky130_fd_pr__pfet_g5v0d10v5 "
                           "ad='2.9\n.ends\n")


def test_missing_netlist_fails():
    with pytest.raises(ModelError, match="missing netlist"):
        model.netlist_text(CASES / "model_absent.spice")


# Budget: operating points and benches

def test_device_names_in_the_decks():
    devices = {device.tag: device for device in case_devices()}
    assert devices["ea_x3"].paths("xdut.") == ["m.xdut.xea.x3.msky130_fd_pr__pfet_g5v0d10v5"]
    assert devices["bias_xrs"].paths() == ["r.xbias.xrs.x0.rhead", "r.xbias.xrs.x0.rbody"]


def test_reversed_device_takes_its_drain_as_source():
    # a PMOS netlisted drain first at the supply: BSIM4 reads vds -0.26 V, vgs 0.887 V
    point = model.mos_point(1.81e-6, 0.886689, -0.260098, -0.260116)
    assert point.vds == pytest.approx(0.260098)
    assert point.vgs == pytest.approx(1.146787)
    assert point.vbs == pytest.approx(-1.8e-5)
    assert point.current == pytest.approx(1.81e-6)
    assert model.mos_point(-2e-6, 1.2, 0.5, -0.1) == model.DevicePoint(2e-6, 1.2, 0.5, -0.1)


def held(gates, drains=None):
    values = {f"v(g{k})": value for k, value in enumerate(gates)}
    values.update({f"v(d{k})": value for k, value in enumerate(drains or [0.5] * len(gates))})
    values["v(dtarget)"] = 0.5
    return values


def test_nodesets_of_circuit_nodes_only():
    values = {"v(out)": 1.8, "v(m.xdut.xea.x3.msky130_fd_pr__pfet_g5v0d10v5#body)": 2.1,
              "i(vsupply)": -1e-4, "v(xdut.xea.tail)": 2.0000001}
    assert model.nodesets(values) == [".nodeset v(out)=1.8", ".nodeset v(xdut.xea.tail)=2.0000001"]
    with pytest.raises(ModelError, match="no node voltage"):
        model.nodesets({"i(vsupply)": -1e-4})


def test_sigma_of_gates_and_of_resistors():
    gates = held([1.0, 1.002, 0.998, 1.0])
    assert model.sigma_of_instances("nfet", gates, 4) == pytest.approx(math.sqrt(8e-6 / 3))
    nodes = {f"v(a{k})": value for k, value in enumerate([0.1, 0.102, 0.098, 0.1])}
    assert model.sigma_of_instances("res", nodes, 4) == pytest.approx(math.sqrt(8e-6 / 3) / 0.1)


def test_sigma_bench_missing_a_copy_fails():
    with pytest.raises(ModelError, match="wrote no v\\(g3\\)"):
        model.sigma_of_instances("pfet", held([1.0] * 3), 4)


def test_sigma_bench_with_a_copy_off_its_drain_voltage_fails():
    values = held([1.0, 1.002, 0.998, 1.0], [0.5, 0.5, -0.49, 0.5002])
    with pytest.raises(ModelError, match="did not hold copy 2 \\(and 0 more\\)"):
        model.sigma_of_instances("nfet", values, 4)


def test_sigma_bench_holds_each_copy_at_the_point():
    item = model.SigmaClass("pfet", "sky130_fd_pr__pfet_g5v0d10v5", (("l", "2"), ("w", "10")),
                            7.5e-7, 1.25, 0.0)
    lines = model.sigma_instances(item, model.DevicePoint(7.5e-7, 1.064, 1.246, 0.0), 2)
    print("\n".join(lines))
    assert "Vgbase gbase 0 dc -1.064" in lines
    assert "Vdtarget dtarget 0 dc -1.246" in lines
    assert "X1 d1 g1 0 bulk sky130_fd_pr__pfet_g5v0d10v5 l=2 w=10" in lines
    assert "I1 d1 0 dc 7.5e-07" in lines
    assert "B1 g1 0 V = v(gbase) + 0.5*tanh(2000*(v(d1) - v(dtarget)))" in lines


def test_shift_commands_step_and_undo():
    devices = {device.tag: device for device in case_devices()}
    lines = model.shift_commands([devices["ea_x3"], devices["divider_x1"]], "regulator", "xdut.")
    text = "\n".join(lines)
    print(text)
    path = "@m.xdut.xea.x3.msky130_fd_pr__pfet_g5v0d10v5[delvto]"
    body = "let shifted = @r.xdut.xdivider.x1.x0.rbody[resistance]"
    assert [line for line in lines if line.startswith(body)] == \
        [f"{body} * 1.01", f"{body} / 1.01", f"{body} * 0.99", f"{body} / 0.99"]
    assert [line for line in lines if line.startswith(f"let shifted = {path}")] == \
        [f"let shifted = {path} {sign} 0.01" for sign in "+--+"]
    assert text.count("print ea_x3_up") == 1 and text.count("print divider_x1_down") == 1


def test_shift_readout_printed_twice_fails():
    devices = [device for device in case_devices() if device.tag == "ea_x3"]
    with pytest.raises(ModelError, match="ea_x3_up printed 2 times"):
        model.read_shifts("ea_x3_up = 1\nea_x3_up = 2\nea_x3_down = 0\n", devices)


def test_sensitivities_by_hand():
    # fb moves 2.6 mV for 20 mV of threshold, beta 0.5
    assert model.amplifier_sensitivity(0.9013, 0.8987, 0.01, 0.5) == pytest.approx(0.26)

    # beta 0.4995 and 0.5005 for +1% and -1%, fb at 0.9 V
    assert model.divider_sensitivity(0.4995, 0.5005, 0.01, 0.9) == \
        pytest.approx(0.9 * (1 / 0.4995 - 1 / 0.5005) / 0.02)
    assert model.divider_sensitivity(0.4995, 0.5005, 0.01, 0.9) == pytest.approx(0.18, rel=1e-5)


# Budget arithmetic

def known_rows():
    # terms of 0.6 and 0.8 mV in the pair, 4/3 mV in the sinks, 4 mV in the divider: group
    # 3 sigma of 3, 4 and 12 mV, and 13 mV in all
    return [BudgetRow("pair", "ea_x2", "pfet", 2e-3, 0.3),
            BudgetRow("pair", "ea_x3", "pfet", 2e-3, -0.4),
            BudgetRow("sinks", "ea_x4", "nfet", 8e-3 / 3, 0.5),
            BudgetRow("divider", "divider_x0", "res", 0.02, 0.2)]


def test_budget_sums_in_squares_within_and_across_groups():
    by_group = model.group_three_sigma(known_rows(), ["pair", "sinks", "mirror", "divider"])
    print(f"by group: {by_group}")
    assert by_group["pair"] == pytest.approx(3e-3, rel=1e-9)
    assert by_group["sinks"] == pytest.approx(4e-3, rel=1e-9)
    assert by_group["mirror"] == 0
    assert by_group["divider"] == pytest.approx(12e-3, rel=1e-9)
    assert model.total_three_sigma(by_group) == pytest.approx(13e-3, rel=1e-9)


def test_budget_without_a_group_falls_short():
    rows = [row for row in known_rows() if row.group != "sinks"]
    total = model.total_three_sigma(model.group_three_sigma(rows, ["pair", "sinks", "divider"]))
    assert total == pytest.approx(math.sqrt(3 ** 2 + 12 ** 2) * 1e-3, rel=1e-9)
    assert total < 13e-3 * 0.99


@pytest.mark.parametrize("predicted, measured, error", [
    (1.1e-3, 1.0e-3, 0.1),
    (1.0e-3, 1.1e-3, -1 / 11),
    (-1.1e-3, -1.0e-3, 0.1),
    (-1.0e-3, -1.1e-3, -1 / 11),
    (1.0e-3, -1.0e-3, -2.0),
    (0.0, 2.5e-3, -1.0),
])
def test_relative_error(predicted, measured, error):
    assert model.relative_error(predicted, measured) == pytest.approx(error, rel=1e-12)


def test_relative_error_with_no_measured_shift_fails():
    with pytest.raises(ModelError, match="did not move"):
        model.relative_error(1e-3, 0.0)
    with pytest.raises(ModelError, match="predicted"):
        model.relative_error(float("nan"), 1e-3)


def test_largest_sensitivity_in_both_orders():
    devices = case_devices()[3:6]
    sensitivities = dict(zip(devices, [0.2, -0.5, 0.4]))
    assert model.largest(devices, sensitivities) is devices[1]
    assert model.largest(list(reversed(devices)), sensitivities) is devices[1]
    sensitivities = dict(zip(devices, [0.3, 0.1, -0.3]))
    assert model.largest(devices, sensitivities) is devices[0]
    assert model.largest(list(reversed(devices)), sensitivities) is devices[2]


def test_largest_without_a_sensitivity_fails():
    devices = case_devices()[3:5]
    with pytest.raises(ModelError, match="no sensitivity"):
        model.largest(devices, {devices[0]: 0.1})


def test_check_of_a_device_that_the_budget_left_out_fails():
    devices = {device.tag: device for device in case_devices()}
    rows = known_rows()
    assert model.predicted_shift(rows, devices["ea_x3"], 0.01) == pytest.approx(-4e-3)
    rows = [row for row in rows if row.group != "sinks"]
    predicted = model.predicted_shift(rows, devices["ea_x4"], 0.01)
    assert predicted == 0
    check = model.CheckRow("sinks", "ea_x4", 0.5, predicted, 5e-3)
    assert abs(check.error) == pytest.approx(1.0)


# Budget table

def test_budget_table_round_trip(tmp_path):
    path = tmp_path / "model_budget.csv"
    model.write_budget(path, known_rows())
    rows = model.read_budget(path)
    assert [(row.group, row.device) for row in rows] == \
        [(row.group, row.device) for row in known_rows()]
    assert rows[2].term == pytest.approx(4e-3 / 3, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("group,device\npair,ea_x2\n", "header"),
    (model.BUDGET_HEADER + "\npair,ea_x2,pfet,2e-3\n", "line 2 is unreadable"),
    (model.BUDGET_HEADER + "\npair,ea_x2,pfet,2e-3,x,6e-4\n", "line 2 is unreadable"),
    (model.BUDGET_HEADER + "\npair,ea_x2,pfet,-2e-3,0.3,6e-4\n", "line 2 is unreadable"),
    (model.BUDGET_HEADER + "\n,ea_x2,pfet,2e-3,0.3,6e-4\n", "line 2 is unreadable"),
    (model.BUDGET_HEADER + "\n", "holds no device"),
])
def test_garbled_budget_table_fails(tmp_path, text, message):
    path = tmp_path / "model_budget.csv"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_budget(path)


def test_missing_budget_table_fails(tmp_path):
    with pytest.raises(ModelError, match="missing budget table"):
        model.read_budget(tmp_path / "model_budget.csv")


def test_record_against_transistor_samples(tmp_path):
    # 2.4 mV of pair and 1.8 mV of divider at 3 sigma make 3 mV
    rows = [BudgetRow("pair", "ea_x2", "pfet", 0.8e-3, 1.0),
            BudgetRow("divider", "divider_x0", "res", 6e-3, 0.1)]
    model.write_budget(tmp_path / "model_budget.csv", rows)
    doc = tmp_path / "record.rst"
    model.write_record(doc, tmp_path, CASES / "mismatch_run", 4, "2027-01-01")
    text = doc.read_text()
    print(text)

    # against the samples' 3 sqrt(14/3) mV
    assert "   * - Model, input pair\n     - 1\n     - 2.40" in text
    assert "   * - Model, divider halves\n     - 1\n     - 1.80" in text
    assert "   * - Model, NMOS sinks and cascodes\n     - 0\n     - 0.00" in text
    assert "   * - Model, all groups\n     - 2\n     - 3.00" in text
    assert f"     - {3 * math.sqrt(14 / 3):.2f}" in text
    assert f"{3 / (3 * math.sqrt(14 / 3)):.3f} times" in text


def test_record_with_an_unknown_group_fails(tmp_path):
    model.write_budget(tmp_path / "model_budget.csv", [BudgetRow("spare", "divider_x9", "res",
                                                                 1e-3, 0.1)])
    with pytest.raises(ModelError, match="groups spare that no rule has"):
        model.write_record(tmp_path / "record.rst", tmp_path, CASES / "mismatch_run", 4,
                           "2027-01-01")
