# Error budget and balance prediction tests

import math

import pytest

from pulley import budget

# Fixed sizes for hand checks, apart from the design's own constants
FIXED = dict(budget.DESIGN, pair_w=4.0, pair_l=4.0, mirror_w=8.0, mirror_l=4.0, fold_w=4.0, fold_l=9.0, pair_gm_id=10.5,
             pair_degeneration=1.0, mirror_degeneration=1.0, dc_gain_db=80.0, divider_w=1.0,
             divider_l=620.0, detector_nfet_w=2.0, detector_nfet_l=1.0,
             detector_pfet_w=2.0, detector_pfet_l=1.0)


def test_ref_term_matches_divider_mismatch_by_hand():
    result = budget.residual_budget(FIXED)
    terms = {name: value for name, _, value in result["terms"]}
    leg = 2.06e-2 / math.sqrt(1.0 * 620.0)
    expected = 3 * 1.8 / 4 * math.sqrt(2) * leg
    print(f"REF term {terms['REF divider mismatch'] * 1e3:.3f} mV, expected {expected * 1e3:.3f} mV")
    assert terms["REF divider mismatch"] == pytest.approx(expected, rel=1e-9)


def test_pair_term_and_total_follow_root_sum_of_squares():
    result = budget.residual_budget(FIXED)
    terms = {name: (kind, value) for name, kind, value in result["terms"]}
    assert terms["Input pair offset"][1] == pytest.approx(3 * math.sqrt(2) * 3.36e-3 / 4.0)
    random = math.sqrt(sum(value ** 2 for kind, value in terms.values() if kind == "random"))
    systematic = sum(value for kind, value in terms.values() if kind == "systematic")
    assert result["total"] == pytest.approx(random + systematic)


def test_fold_term_matches_its_mismatch_by_hand():
    result = budget.residual_budget(FIXED)
    terms = {name: value for name, _, value in result["terms"]}
    # the pair's gm is halved by its degeneration of 1.0 in FIXED
    pair_gm = 10.5 * 8e-6 / 2 / (1 + 1.0)
    fold_gm = 12.0 * 8e-6 / 2
    expected = 3 * math.sqrt(2) * 3.36e-3 / 6.0 * fold_gm / pair_gm
    print(f"fold term {terms['Fold mirror offset, input-referred'] * 1e3:.3f} mV, expected {expected * 1e3:.3f} mV")
    assert terms["Fold mirror offset, input-referred"] == pytest.approx(expected, rel=1e-9)


def test_pair_degeneration_raises_the_mirror_share():
    plain = dict(budget.design_from_cells(), pair_degeneration=0.0, mirror_degeneration=0.0)
    degenerated = dict(plain, pair_degeneration=1.0)
    share = {name: value for name, _, value in budget.residual_budget(plain)["terms"]}
    doubled = {name: value for name, _, value in budget.residual_budget(degenerated)["terms"]}
    key = "Mirror offset, input-referred"
    assert doubled[key] == pytest.approx(2 * share[key])


def test_kit_corner_shifts_match_the_sf_and_fs_parameter_files():
    folder = budget.kit_folder()
    assert budget.vth0_shift(folder, "sf", "nfet_01v8") == pytest.approx(-0.027)
    assert budget.vth0_shift(folder, "sf", "pfet_01v8") == pytest.approx(-0.037)
    assert budget.vth0_shift(folder, "fs", "nfet_01v8") == pytest.approx(0.027)
    assert budget.vth0_shift(folder, "tt", "pfet_01v8") == 0.0


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.vth0_shift(budget.kit_folder(), "xx", "nfet_01v8")
    with pytest.raises(budget.BudgetError):
        budget.kit_folder(tmp_path)


def test_binned_kt1_is_negative_and_pfet_larger():
    folder = budget.kit_folder()
    nfet, tnom = budget.binned_kt1(folder, "nfet_01v8", 2.0, 1.0)
    pfet, _ = budget.binned_kt1(folder, "pfet_01v8", 2.0, 1.0)
    print(f"kt1 nfet {nfet:.3f}, pfet {pfet:.3f}, tnom {tnom:g} C")
    assert -0.5 < nfet < -0.2 and -0.6 < pfet < -0.3 and pfet < nfet


def test_balance_at_tt_is_the_design_well_and_skew_signs_hold():
    rows = {row["condition"]: row for row in budget.balance_prediction()["rows"]}
    assert rows["tt 27 C"]["well"] == pytest.approx(0.2, abs=1e-9)

    # a hotter die lowers the PMOS magnitude faster, so the well must rise
    assert rows["tt 85 C"]["temperature_mv"] > 0 and rows["tt 85 C"]["well"] > 0.2
    assert rows["tt 0 C"]["well"] < 0.2
    assert rows["ss_cold"]["supply_mv"] == pytest.approx(0.5 * 0.16 * (1.62 - 1.8) * 1e3)


def test_sf_skew_scales_with_the_delvto_geometry_terms():
    folder = budget.kit_folder()
    coefficients = budget.skew_coefficients(FIXED)

    # the kit enlarges corner shifts on small devices, here W = 2 um and L = 1 um
    nfet_scale = (0.008 * 8 / 1 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 2 + 0.999)
    pfet_scale = (0.0230 * 8 / 1 + 0.9770) * (0.028 * 7 / 2 + 0.972) * (0.0005 * 56 / 2 + 0.9995)
    assert coefficients["scale_nfet"] == pytest.approx(nfet_scale)
    assert coefficients["scale_pfet"] == pytest.approx(pfet_scale)
    skew = (budget.vth0_shift(folder, "sf", "nfet_01v8") * coefficients["scale_nfet"]
            + budget.vth0_shift(folder, "sf", "pfet_01v8") * coefficients["scale_pfet"])
    swing = skew / (0.5 * 0.29 + 0.5 * 0.16)
    print(f"sf skew {skew * 1e3:.1f} mV wants {swing:.3f} V of well")
    assert swing == pytest.approx((-0.027 * nfet_scale - 0.037 * pfet_scale) / 0.225)
    assert swing < -0.2


def test_sizes_are_read_from_the_cell_netlists(tmp_path):
    (tmp_path / "pb_ota.spice").write_text(
        "* pb_ota\nxinp d g s b sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=1 ad=1 ps=1 pd=1 $ pair\n"
        "xloadl1 m m VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=7\n"
        "xfold1 f f VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6\nxfold2 f f VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6\n"
        "xfoldcopy1 o f VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=9\n")
    (tmp_path / "pb_det.spice").write_text(
        "* pb_det\nxn1 d t2 VSS pw sky130_fd_pr__nfet_01v8 w=240 l=1\nxp1 d t VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.35\n")
    (tmp_path / "pb_ref.spice").write_text(
        "* pb_ref\nxru1 a b VSS sky130_fd_pr__res_high_po w=1 l=100\nxru2 b c VSS sky130_fd_pr__res_high_po w=1 l=50\n")
    design = budget.design_from_cells(folder=tmp_path)
    assert (design["pair_w"], design["pair_l"]) == (12.0, 3.0)
    assert (design["mirror_w"], design["mirror_l"]) == (5.0, 7.0)
    assert (design["fold_w"], design["fold_l"]) == (6.0, 6.0)
    assert (design["divider_w"], design["divider_l"]) == (1.0, 150.0)
    assert (design["detector_nfet_w"], design["detector_nfet_l"]) == (240.0, 1.0)
    assert (design["detector_pfet_w"], design["detector_pfet_l"]) == (100.0, 0.35)
    (tmp_path / "pb_ref.spice").write_text("* pb_ref\nxru1 a b VSS sky130_fd_pr__res_high_po w=1 l=100\n"
                                          "xru2 b c VSS sky130_fd_pr__res_high_po w=2 l=50\n")
    with pytest.raises(budget.BudgetError):
        budget.design_from_cells(folder=tmp_path)


def test_fingers_add_their_widths_and_keep_their_length(tmp_path):
    (tmp_path / "pb_det.spice").write_text(
        "* pb_det\nxn1a d t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1\n"
        "xn1b d t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1\n"
        "xn1c d t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1\n"
        "xn10 d t2 VSS pw sky130_fd_pr__nfet_01v8 w=5 l=1\n"
        "xn1ab d t2 VSS pw sky130_fd_pr__nfet_01v8 w=7 l=1\n"
        "xp11 d t VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.35\n"
        "xp12 d t VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5\n")
    assert budget.fingers("pb_det", "xn1", tmp_path) == (65.0, 1.0)
    with pytest.raises(budget.BudgetError):
        budget.fingers("pb_det", "xp1", tmp_path)
    with pytest.raises(budget.BudgetError):
        budget.fingers("pb_det", "xq", tmp_path)


def test_simulated_rows_are_read_and_a_missing_run_fails(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        'balance_tt,"tt, 3sigma of 30 samples",0.1875,V,schematic\n'
        'residual_stretch,"tt, 3sigma of 30 samples",6.3,mV,schematic\n'
        "vlim,tt,0.389,V,schematic\n")
    assert budget.simulated_rows(tmp_path) == [("balance_tt", "tt, 3sigma of 30 samples", 0.1875, "V")]
    with pytest.raises(budget.BudgetError):
        budget.simulated_rows(tmp_path / "nothing")
