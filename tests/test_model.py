import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from binnacle import model

IDEAL = Path(__file__).parent / "cases" / "ideal.params"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="the model needs Icarus Verilog")


def parameters_with(tmp_path, **changes):
    lines = []
    for line in IDEAL.read_text().split("\n"):
        words = line.split()
        if words and words[0] in changes:
            value = changes.pop(words[0])
            if value is None:
                continue
            line = f"{words[0]} {value}"
        lines.append(line)
    assert not changes, f"no such parameter: {changes}"
    path = tmp_path / "frontend.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def lsb_span(centre, points=32):
    """Inputs spread evenly over one LSB, so the mean code has no quantization bias."""
    return [centre + (index + 0.5) / points / 224 for index in range(points)]


def mean_shift(tmp_path, path, inputs, chop=None):
    codes = model.model_codes(path, tmp_path / "run", inputs=inputs, chop=chop)
    return float(np.mean(codes) - np.mean(227.5 + 224 * np.asarray(inputs)))


# IDEAL TRANSFER

def test_ideal_model_follows_the_ideal_transfer_within_one_code(tmp_path):
    inputs = np.linspace(-0.99, 0.99, 45)
    codes = model.model_codes(IDEAL, tmp_path, inputs=inputs)
    assert np.max(np.abs(codes - (227.5 + 224 * inputs))) <= 1.0


def test_ideal_model_gives_the_transistors_codes_at_the_five_inputs(tmp_path):
    codes = model.model_codes(IDEAL, tmp_path, inputs=[-0.9, -0.45, 0.0, 0.45, 0.9])
    assert list(codes) == [26, 127, 228, 328, 429]


# GAIN AND OFFSET

@pytest.mark.parametrize("u", [-0.8, 0.8])
def test_reference_sets_the_gain_in_both_directions(tmp_path, u):
    codes = model.model_codes(parameters_with(tmp_path, vref_v=1.25), tmp_path / "run", inputs=[u])
    assert abs(codes[0] - (227.5 + 224 * u / 1.25)) <= 1.0
    assert abs(codes[0] - (227.5 + 224 * u)) > 35


@pytest.mark.parametrize("offset_mv, held, shift", [(10.0, 0, -2.24), (10.0, 1, 2.24), (-10.0, 0, 2.24)])
def test_held_chopper_leaves_the_ota_offset_in_the_code(tmp_path, offset_mv, held, shift):
    path = parameters_with(tmp_path, ota_offset_mv=offset_mv)
    assert mean_shift(tmp_path, path, lsb_span(0.1), chop=held) == pytest.approx(shift, abs=0.1)


def test_chopping_cancels_the_ota_offset(tmp_path):
    path = parameters_with(tmp_path, ota_offset_mv=10.0)
    assert abs(mean_shift(tmp_path, path, lsb_span(0.1))) < 0.15


@pytest.mark.parametrize("offset_mv, shift", [(71.43, -0.5), (-71.43, 0.5)])
def test_common_threshold_offset_moves_the_code_by_its_share_of_a_step(tmp_path, offset_mv, shift):
    # One threshold step at y is g 2/7 Vref = 142.9 mV and moves CODE by one.
    path = parameters_with(tmp_path, **{f"threshold_offset_{index}_mv": offset_mv for index in range(7)})
    assert mean_shift(tmp_path, path, lsb_span(-0.3)) == pytest.approx(shift, abs=0.1)


# PARAMETER FILE

@pytest.mark.parametrize("changes", [{"tau_ns": None}, {"ota_gain_db": "high"}, {"cp_ff": "0 1"}])
def test_missing_or_garbled_parameter_fails(tmp_path, changes):
    with pytest.raises(RuntimeError):
        model.model_codes(parameters_with(tmp_path, **changes), tmp_path / "run", inputs=[0.0])


def test_repeated_or_unknown_parameter_fails(tmp_path):
    text = IDEAL.read_text()
    for extra in ("noise_uv 0\n", "gain_error 0\n"):
        path = tmp_path / "frontend.params"
        path.write_text(text + "\n" + extra)
        with pytest.raises(RuntimeError):
            model.model_codes(path, tmp_path / "run", inputs=[0.0])


# DERIVATION FROM BLOCK FIGURES

NETLIST = """\
.subckt sampler VINP VINN TOPP TOPN SUMP SUMN OUTP OUTN
XCUp0 TOPP BPp0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUp1 TOPP BPp1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUp2 TOPP BPp2 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUp3 TOPP BPp3 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUp4 TOPP BPp4 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUp5 TOPP BPp5 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUp6 TOPP BPp6 sky130_fd_pr__cap_mim_m3_1 w=7.9
+ l=6.9
XCUn0 TOPN BPn0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUn1 TOPN BPn1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUn2 TOPN BPn2 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUn3 TOPN BPn3 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUn4 TOPN BPn4 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUn5 TOPN BPn5 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCUn6 TOPN BPn6 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 m=14
XCFn SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 m=14 mult=14
CWsp SUMP VSS 10f
.ends
.subckt ota SUMP SUMN OUTP OUTN
XM1 DRAINA GATEP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 m=20 mult=20
XM2 DRAINB GATEN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 m=20 mult=20
Cw0 SUMP gatep 2e-15
.ends
"""


def dac_readings(weights, gain, vref, offset=0.0, start=0.02):
    """y at the end of the DAC run's nine phases 2 for units of the given relative charge.

    Cycle 0 has units 2, 4 and 6 high, cycle 1 adds unit 0, and from cycle 2 unit c - 2 flips
    in cycle c. A high unit moves y down by (g / 7) Vref times its weight, a low one up.
    """
    mean = sum(weights) / 7
    high = [index % 2 == 0 for index in range(7)]
    patterns = [[False] + high[1:], list(high)]
    for cycle in range(2, 9):
        high[cycle - 2] = not high[cycle - 2]
        patterns.append(list(high))
    readings = [start]
    for pattern in patterns[1:]:
        step = sum((-1 if on else 1) * gain / 7 * vref * weight / mean for on, weight in zip(pattern, weights))
        readings.append(readings[-1] + step + offset)
    return readings


def dac_run(weights=(1.0,) * 7, gain=0.5, vref=0.9994, offset=0.0):
    mean = sum(weights) / 7
    figures = {"integrator_gain": gain, "vref_pins_v": vref}
    figures.update({f"dac_unit_{index}": weight / mean for index, weight in enumerate(weights)})
    figures.update({f"y_end_{cycle}_v": value for cycle, value in enumerate(dac_readings(weights, gain, vref, offset))})
    return figures


def block_run_figures():
    return {
        "dac": dac_run(gain=0.498),
        "ota_ac": {"dc_gain_db": 73.5},
        "ota_settle": {"slew_v_per_ns": 0.045, "tau_ns": 3.2, "kick_ratio": 0.7, "p2_start_ns": 6.0, "p2_end_ns": 1.5, "error_mv": 0.01},
        "ota_op": {"ota_offset_mv": -0.25},
        "comparator": {f"threshold_offset_{index}_mv": 0.25 * index - 1.0 for index in range(7)},
        "noise": {"sampled_noise_uv": 120.0, "bias_poly_noise_uv": 40.0, "mim_ca_ff_um2": 2.0, "mim_dw_um": 0.1},
    }


def test_parameters_from_known_figures_and_capacitors():
    parameters, details = model.derive(block_run_figures(), NETLIST, 27.0, 1.4, 0.4, 5e6)
    unit = 2.0 * 7.0 ** 2
    wide = (2.0 * 8.0 * 7.0 + unit) / 2          # P side drawn 1 um wider, N side not
    mean_unit = (6 * unit + wide) / 7
    assert parameters["vref_v"] == pytest.approx(1.0)
    assert parameters["cu_ff"] == pytest.approx(mean_unit)
    assert parameters["cf_ff"] == pytest.approx(7 * mean_unit / 0.498)
    assert details["cf_drawn_ff"] == pytest.approx(14 * unit)
    assert details["integrator_gain"] == pytest.approx(0.498)
    # The DAC run's equal units stand, not the wider unit 6 of the netlist.
    assert parameters["dac_unit_6"] == pytest.approx(1.0)
    assert parameters["dac_unit_0"] == pytest.approx(1.0)
    assert parameters["ota_gain_db"] == 73.5
    assert parameters["ota_offset_mv"] == -0.25
    assert parameters["settle_ns"] == pytest.approx(100.0 - 6.0 + 1.5)
    assert parameters["kick_ratio"] == 0.7
    assert parameters["threshold_offset_0_mv"] == -1.0
    assert parameters["threshold_offset_6_mv"] == 0.5
    ktc = 1e6 * math.sqrt(2 * 1.380649e-23 * 300.15 / (7 * mean_unit * 1e-15))
    assert details["ktc_noise_uv"] == pytest.approx(ktc)
    assert parameters["noise_uv"] == pytest.approx(math.hypot(120.0, ktc))
    assert model.COX_FF_UM2 == pytest.approx(8.32, abs=0.01)
    gate = 2 / 3 * model.COX_FF_UM2 * 7.5 * 1.5 * 20
    assert parameters["cp_ff"] == pytest.approx(gate + 2.0 + 10.0)
    # The model's own finite gain lowers the measured g once more.
    share = (1 + (7 * mean_unit + parameters["cp_ff"]) / parameters["cf_ff"]) / 10 ** (73.5 / 20)
    assert details["model_integrator_gain"] == pytest.approx(0.498 / (1 + share), rel=1e-9)


@pytest.mark.parametrize("deck, figure", [("ota_settle", "tau_ns"), ("comparator", "threshold_offset_3_mv"),
                                          ("noise", "mim_ca_ff_um2"), ("ota_ac", "dc_gain_db"),
                                          ("dac", "dac_unit_0")])
def test_missing_block_figure_fails(deck, figure):
    figures = block_run_figures()
    del figures[deck][figure]
    with pytest.raises(RuntimeError):
        model.derive(figures, NETLIST, 27.0, 1.4, 0.4, 5e6)


# DAC RUN

def test_dac_units_and_gain_from_known_readings():
    weights = (1.01, 0.99, 1.0, 1.02, 0.97, 1.0, 1.01)
    readings = dac_readings(weights, 0.49, 0.9994, offset=3e-4)
    units, gain = model.dac_units_and_gain(readings, 0.9994)
    mean = sum(weights) / 7
    assert units == pytest.approx([weight / mean for weight in weights], abs=1e-9)
    assert gain == pytest.approx(0.49, rel=1e-9)


def test_dac_steps_of_equal_units_are_two_unit_steps():
    steps = model.dac_steps(dac_readings((1.0,) * 7, 0.5, 1.0))
    assert steps == pytest.approx([2 * 0.5 / 7] * 7)


@pytest.mark.parametrize("index", [0, 3])
def test_unit_scaled_by_two_is_seen(index):
    weights = [1.0] * 7
    weights[index] = 2.0
    units, gain = model.dac_units_and_gain(dac_readings(weights, 0.5, 1.0), 1.0)
    assert units[index] == pytest.approx(1.75)
    assert units[index - 1] == pytest.approx(0.875)
    assert gain == pytest.approx(0.5)


def test_scaled_unit_reaches_the_model_parameters():
    figures = block_run_figures()
    weights = (1.0, 1.0, 0.5, 1.0, 1.0, 1.0, 1.0)
    figures["dac"] = dac_run(weights, gain=0.48)
    parameters, _ = model.derive(figures, NETLIST, 27.0, 1.4, 0.4, 5e6)
    assert parameters["dac_unit_2"] == pytest.approx(0.5 / (6.5 / 7))
    assert parameters["dac_unit_3"] == pytest.approx(1 / (6.5 / 7))
    assert parameters["cf_ff"] == pytest.approx(7 * parameters["cu_ff"] / 0.48)


@pytest.mark.parametrize("name", ["y_end_4_v", "vref_pins_v", "dac_unit_5", "integrator_gain"])
def test_missing_dac_figure_fails(name):
    figures = block_run_figures()
    del figures["dac"][name]
    with pytest.raises(RuntimeError):
        model.derive(figures, NETLIST, 27.0, 1.4, 0.4, 5e6)


@pytest.mark.parametrize("name, value", [("dac_unit_2", 1.5), ("dac_unit_2", math.nan), ("integrator_gain", 0.25),
                                         ("y_end_3_v", 0.3), ("vref_pins_v", -1.0), ("integrator_gain", math.inf)])
def test_garbled_dac_figure_fails(name, value):
    figures = block_run_figures()
    figures["dac"][name] = value
    with pytest.raises(RuntimeError):
        model.derive(figures, NETLIST, 27.0, 1.4, 0.4, 5e6)


def test_dac_run_without_steps_fails():
    with pytest.raises(RuntimeError):
        model.dac_units_and_gain([0.01] * 9, 1.0)
    with pytest.raises(RuntimeError):
        model.dac_units_and_gain([0.01] * 8, 1.0)


def test_netlist_without_a_unit_fails():
    netlist = NETLIST.replace("XCUn3 TOPN BPn3 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9\n", "")
    with pytest.raises(RuntimeError):
        model.derive(block_run_figures(), netlist, 27.0, 1.4, 0.4, 5e6)


def test_parameter_file_needs_every_name(tmp_path):
    parameters, _ = model.derive(block_run_figures(), NETLIST, 27.0, 1.4, 0.4, 5e6)
    del parameters["seed"]
    with pytest.raises(RuntimeError):
        model.write_parameters(parameters, tmp_path / "frontend.params")


def test_tone_is_coherent_at_998_8_hz():
    frequency = model.tone_frequency(5e6)
    assert frequency == pytest.approx(998.76, abs=0.01)
    assert frequency * model.CONVERSIONS * model.CYCLES_PER_CONVERSION / 5e6 == pytest.approx(27)


def test_block_deck_takes_the_header_and_netlist_in_place_of_its_cells(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("probe: a title\n.param vdd=1.8 vcmi=0.471\n.include cells/ota.spice\nVDD VDD 0 {vdd}\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n.param fclk=5e6\n.temp 105\n")
    text = model.block_deck(deck, header, tmp_path / "cells.spice")
    lines = text.split("\n")
    assert lines[0] == "probe: a title"
    assert "cells/ota.spice" not in text and ".subckt ota" not in text
    assert lines.index(".param vdd=1.62") > lines.index(".param vdd=1.8 vcmi=0.471")
    assert ".param fclk=5e6" not in text


def test_kick_that_settles_leaves_the_ideal_transfer(tmp_path):
    path = parameters_with(tmp_path, kick_ratio=0.7)
    inputs = np.linspace(-0.99, 0.99, 23)
    codes = model.model_codes(path, tmp_path / "run", inputs=inputs)
    assert np.max(np.abs(codes - (227.5 + 224 * inputs))) <= 1.0


def test_slow_slewing_with_a_kick_loses_codes(tmp_path):
    # 0.002 V/ns moves y by 0.18 V in 90 ns, short of a full-scale step thrown back by the kick
    path = parameters_with(tmp_path, slew_v_per_ns=0.002, tau_ns=10, kick_ratio=0.9)
    codes = model.model_codes(path, tmp_path / "run", inputs=[-0.9, 0.9])
    assert np.max(np.abs(codes - (227.5 + 224 * np.array([-0.9, 0.9])))) > 2


def test_output_that_never_moves_in_phase_2_loses_a_third_of_each_step(tmp_path):
    # With Cp = 0 the units keep Cu_tot / (Cf + Cu_tot) = 1/3 of the charge. The loss scales the
    # input and the reference alike, so the conversion gain stays and CODE stays within a code.
    path = parameters_with(tmp_path, slew_v_per_ns=1e-9, tau_ns=1000)
    inputs = np.linspace(-0.9, 0.9, 9)
    codes = model.model_codes(path, tmp_path / "run", inputs=inputs)
    assert np.max(np.abs(codes - (227.5 + 224 * inputs))) <= 1.5


def test_settings_come_after_the_decks_own_parameters():
    text = "probe\n.param decisions=1\n.csparam decisions={decisions}\n.end\n"
    lines = model.with_settings(text, {"decisions": 0}).split("\n")
    assert lines.index(".param decisions=0") > lines.index(".param decisions=1")
    assert lines[-2:] == [".end", ""]
    assert model.with_settings(text, {}) == text


@pytest.mark.parametrize("text", ["probe\n.param other=1\n.end\n", "probe\n.param decisions=1\n"])
def test_setting_without_its_parameter_or_end_fails(text):
    with pytest.raises(RuntimeError):
        model.with_settings(text, {"decisions": 0})


def test_comparator_deck_takes_the_decision_setting():
    text = (model.BENCHES / "comparator.sp").read_text()
    assert "decisions=0" in model.with_settings(text, model.SETTINGS["comparator"])
