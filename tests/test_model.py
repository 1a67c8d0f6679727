# ---------------------------------------------------------------------------
# test_model.py  known answers of the hybrid-pi model and its inputs
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from larlna import model, model_bench
from larlna.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

K = model.BOLTZMANN
T0 = model.T0_K
Q = model.CHARGE
F = np.array([1e9, 4e9])


def grounded(frequency=F):
    """A network whose VSS is the reference, as a bare fixture would be."""
    net = model.Network(frequency)
    net.admittance("vss", "0", 1e9)
    return net


# ---------------------------------------------------------------------------
# Resistor dividers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("ohm", [10.0, 50.0, 220.0])
def test_a_series_resistor_has_its_textbook_s21_and_nf(ohm):
    net = grounded()
    net.resistor("in", "out", ohm, T0)
    s21 = model.network_s(net).s[:, 1, 0]
    assert np.allclose(s21, 2 * 50 / (2 * 50 + ohm), rtol=1e-6)

    factor = 10 ** (model.network_noise_figure_db(net) / 10)
    assert np.allclose(factor, 1 + ohm / 50, rtol=1e-6)


@pytest.mark.parametrize("ohm", [25.0, 500.0])
def test_a_shunt_resistor_has_its_textbook_s21_and_nf(ohm):
    net = grounded()
    net.resistor("in", "out", 1e-6, T0)
    net.resistor("out", "vss", ohm, T0)
    parallel = ohm * 50 / (ohm + 50)
    s21 = model.network_s(net).s[:, 1, 0]
    assert np.allclose(s21, 2 * parallel / (50 + parallel), rtol=1e-5)

    factor = 10 ** (model.network_noise_figure_db(net) / 10)
    assert np.allclose(factor, 1 + 50 / ohm, rtol=1e-5)


def test_a_resistor_noise_follows_its_temperature():
    hot, cold = grounded(), grounded()
    hot.resistor("in", "out", 50.0, 2 * T0)
    cold.resistor("in", "out", 50.0, T0)
    hot_factor = 10 ** (model.network_noise_figure_db(hot) / 10)
    cold_factor = 10 ** (model.network_noise_figure_db(cold) / 10)
    assert np.allclose(hot_factor - 1, 2 * (cold_factor - 1), rtol=1e-6)


# ---------------------------------------------------------------------------
# Common-emitter stage
# ---------------------------------------------------------------------------
IC, BETA = 5e-3, 100.0
GM = Q * IC / (K * T0)
RPI = BETA / GM
RB = 20.0


def bare_transistor(cbe=0.0, cbc=0.0):
    """A hybrid-pi with rb alone; the other resistances are nearly zero."""
    return model.Transistor(gm=GM, rpi=RPI, cbe=cbe, cbc=cbc, cbcx=0.0, ccs=0.0,
                            rbx=RB / 2, rbi=RB / 2, re=1e-7, rc=1e-7, rbp=1e12,
                            rsub=1e12, csub=0.0, ic=IC, ib=IC / BETA, temp_k=T0)


def ce_stage(cbe=0.0, cbc=0.0):
    net = grounded()
    model.stamp_transistor(net, "q", bare_transistor(cbe, cbc), "out", "in", "vss")
    return net


def test_a_common_emitter_stage_has_its_textbook_s21_and_s11():
    s = model.network_s(ce_stage()).s
    assert np.allclose(s[:, 1, 0], -2 * GM * 50 * RPI / (50 + RB + RPI), rtol=1e-5)
    zin = RB + RPI
    assert np.allclose(s[:, 0, 0], (zin - 50) / (zin + 50), rtol=1e-5)


def test_a_common_emitter_stage_has_its_textbook_nf():
    rs = 50.0
    source = 4 * K * T0 * rs
    collector = 2 * Q * IC * ((rs + RB + RPI) / (GM * RPI)) ** 2
    base = 2 * Q * IC / BETA * (rs + RB) ** 2
    expected = 1 + (4 * K * T0 * RB + base + collector) / source
    factor = 10 ** (model.network_noise_figure_db(ce_stage()) / 10)
    assert np.allclose(factor, expected, rtol=1e-5)


@pytest.mark.parametrize("z_source", [50.0, 20 + 30j, 80 - 40j])
def test_the_noise_parameters_give_the_direct_nf(z_source):
    net = ce_stage(cbe=200e-15, cbc=20e-15)
    parameters = model.network_noise_parameters(net)
    direct = model.network_noise_figure_db(net, source_admittance=1 / z_source)
    assert np.allclose(parameters.noise_figure_db(z_source), direct, atol=1e-6)
    assert np.all(parameters.nfmin_db <= direct + 1e-9)


def test_the_optimum_source_gives_nfmin():
    net = ce_stage(cbe=200e-15, cbc=20e-15)
    parameters = model.network_noise_parameters(net)
    at_optimum = model.network_noise_figure_db(net, source_admittance=parameters.y_opt)
    assert np.allclose(at_optimum, parameters.nfmin_db, atol=1e-6)


def test_rn_of_the_bare_stage_is_its_shorted_input_noise():
    # input shorted: e = v(rb) + ib rb + ic (rb + rpi) / (gm rpi)
    parameters = model.network_noise_parameters(ce_stage())
    collector = 2 * Q * IC * ((RB + RPI) / (GM * RPI)) ** 2
    expected = RB + (2 * Q * IC / BETA * RB ** 2 + collector) / (4 * K * T0)
    assert np.allclose(parameters.rn_ohm, expected, rtol=1e-5)


# ---------------------------------------------------------------------------
# Worst figures and the error, in both orders
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("values", [(11.0, 13.0, 12.5), (12.5, 13.0, 11.0)])
def test_the_worst_is_found_in_either_order(values):
    assert model.worst(values, "min") == 11.0
    assert model.worst(values, "max") == 13.0


def test_the_model_error_is_the_same_either_side():
    assert model_bench.nf_error_db(2.3, 2.1) == pytest.approx(0.2)
    assert model_bench.nf_error_db(2.1, 2.3) == pytest.approx(0.2)


@pytest.mark.parametrize("values, sense", [((), "min"), ((1.0, float("nan")), "max"),
                                           ((1.0, 2.0), "worst")])
def test_a_worst_of_nothing_or_of_a_bad_figure_fails(values, sense):
    with pytest.raises(model.ModelError):
        model.worst(values, sense)


# ---------------------------------------------------------------------------
# Missing or garbled parameters
# ---------------------------------------------------------------------------
def operating_point():
    values = dict(ic=3.5e-3, ib=5e-6, gm=0.11, gpi=1.7e-4, gx=0.12, cbe=45e-15, cbc=3e-15,
                  cbep=7e-15, cbcp=6e-15, rbx=3.6, rcx=6.5, rci=6.45, re=3.6, rbp=2.75,
                  cbeo=1.6e-15, cbco=4.7e-15, xrbx=0.9, xrcx=0.245, xre=-0.42, tnom=27,
                  rsub=1100, csub=11e-15, rise=5.1)
    return {f"q1a_{key}": value for key, value in values.items()}


def test_a_full_operating_point_gives_a_transistor():
    q = model_bench.transistor(operating_point(), "q1a", 300.15)
    assert q.rpi == pytest.approx(1 / 1.7e-4)
    assert q.rbi == pytest.approx(1 / 0.12)
    assert q.temp_k == pytest.approx(305.25)
    assert q.rbx == pytest.approx(3.6 * (305.25 / 300.15) ** 0.9)


@pytest.mark.parametrize("key", ["q1a_gm", "q1a_gx", "q1a_rise", "q1a_tnom", "q1a_xre"])
def test_a_missing_operating_point_value_fails(key):
    op = operating_point()
    del op[key]
    with pytest.raises(model.ModelError):
        model_bench.transistor(op, "q1a", 300.15)


@pytest.mark.parametrize("value", ["abc", float("nan"), float("inf"), None, True])
def test_a_garbled_operating_point_value_fails(value):
    op = operating_point()
    op["q1a_gm"] = value
    with pytest.raises(model.ModelError):
        model_bench.transistor(op, "q1a", 300.15)


@pytest.mark.parametrize("build", [lambda: model.Resistor(-5.0),
                                   lambda: model.Resistor(float("nan")),
                                   lambda: model.Capacitor(0.0),
                                   lambda: model.Coil("3n", 0.1),
                                   lambda: model.Ladder(model.Resistor(1e3), 8,
                                                        (None, None, None, None), 1.0),
                                   lambda: model.Ladder(model.Resistor(1e3), 16,
                                                        (1.0, 1.0, 1.0, 1.0), 1.0),
                                   lambda: model.Ladder(model.Resistor(1e3), 0,
                                                        (None, None, None, None), 0.0),
                                   lambda: model.scaled_switches((None,) * 4, 0.0)])
def test_a_bad_element_value_fails(build):
    with pytest.raises(model.ModelError):
        build()


@pytest.mark.parametrize("text, value", [("3n", 3e-9), ("0.158m", 1.58e-4), ("1.5e-6", 1.5e-6),
                                         ("10f", 1e-14), ("2meg", 2e6), ("4.5", 4.5)])
def test_spice_numbers_are_read_with_their_suffix(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "1.2.3", "n3"])
def test_a_garbled_spice_number_fails(text):
    with pytest.raises(BenchError):
        model_bench.spice_number(text)


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
NAMED = {"rb", "rd", "rc", "rtop", "rbot", "re", "rdamp_vcc", "rdamp_vccl", "rtap", "cin",
         "cc", "cout", "cbyp_vcc", "cbyp_vccl", "lch", "le", "unit"}
MACRO = (ROOT / "spice" / "larlna.spice").read_text()


def test_a_flat_core_gives_every_element_and_its_capacitances():
    elements, parasitics = model_bench.read_netlists(
        (CASES / "model_cells_flat.spice").read_text(), MACRO)
    assert set(elements) == NAMED
    capacitances = {(a, b): farad for a, b, farad in parasitics}
    assert capacitances[("sense", "vss")] == pytest.approx(10e-15)
    assert capacitances[("col", "e")] == pytest.approx(1.3e-14)
    assert capacitances[("in", "vss")] == pytest.approx(6e-18)
    assert all("net_" not in a + b for a, b in capacitances)


def in_pieces(text):
    """A flat core as an extraction with resistance names it: every device
    terminal and capacitor end on a piece NET__wN of its net, joined to the
    net by a wire resistor."""
    lines, wires = [], []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XC":
            last = len(fields) - 1 if fields[0][0] == "C" else \
                max(i for i, field in enumerate(fields) if "=" not in field)
            for index in range(1, last):
                piece = f"{fields[index]}__w{len(wires)}"
                wires.append(f"Rw{len(wires)} {fields[index]} {piece} 0.1")
                fields[index] = piece
            line = " ".join(fields)
        if line.startswith(".ends"):
            lines += wires
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_a_core_extracted_with_resistance_gives_every_element():
    flat = (CASES / "model_cells_flat.spice").read_text()
    elements, parasitics = model_bench.read_netlists(in_pieces(flat), MACRO)
    assert set(elements) == NAMED
    capacitances = {(a, b): farad for a, b, farad in parasitics}
    assert capacitances[("sense", "vss")] == pytest.approx(10e-15)
    assert capacitances[("col", "e")] == pytest.approx(1.3e-14)
    assert all("__" not in a + b for a, b in capacitances)
    assert elements["rb"][0][2][:2] == ["col", "xstage_b"]


FEED = """.subckt larlna_core IN OUT VCC VCCL VSS E COL LT CODE0 CODE1 CODE2 CODE3 PD
X1 xstage_b__w1 IN cap_cmim l=50u w=50u
X2 COL xstage_b E VSS npn13g2 nx=8
X3 COL xstage_b__w3 E VSS npn13g2 nx=8
Rw0 xstage_b__w1 xstage_b__w2 0.5
Rw1 xstage_b__w2 xstage_b 3
Rw2 xstage_b__w2 xstage_b__w3 6
Rw3 VSS VSS__w4 0.1
.ends
"""


def test_a_drawn_sense_tap_gives_its_extracted_capacitance():
    flat = (CASES / "model_cells_flat.spice").read_text().replace(
        "XWSENSE SENSE VSS cparasitic C=10f", "C0 SENSE VSS 5.41f\nC1 VCCL SENSE 0.3f")
    _, parasitics = model_bench.read_netlists(flat, MACRO)
    capacitances = {(a, b): farad for a, b, farad in parasitics}
    assert capacitances[("sense", "vss")] == pytest.approx(5.41e-15)
    assert capacitances[("sense", "vccl")] == pytest.approx(0.3e-15)


def test_a_wire_load_without_its_value_fails():
    flat = (CASES / "model_cells_flat.spice").read_text().replace("C=10f", "W=10f")
    with pytest.raises(BenchError):
        model_bench.read_netlists(flat, MACRO)


# ---------------------------------------------------------------------------
# ESD pairs
# ---------------------------------------------------------------------------
PAIRS = (("in", "vccl", "vss"), ("sense", "vccl", "vss"))
OMEGA = 2 * math.pi * model_bench.BLOCK_HZ


def test_the_macro_places_a_pair_at_each_pad():
    assert model_bench.protected_pins(MACRO) == (
        ("in", "vssin", "vssin"), ("out", "vss", "vss"), ("sense", "vccl", "vss"))


def test_a_pair_on_one_ground_keeps_its_pad_capacitances_alone():
    figures = protection_figures(20e-15, 30e-15, 40e-15)
    values = model_bench.protection_values(figures, (("in", "vssin", "vssin"),))
    assert values == (("in", "vssin", pytest.approx(20e-15, rel=1e-12)),
                      ("in", "vssin", pytest.approx(30e-15, rel=1e-12)))


def test_the_protection_deck_holds_a_grounded_rail_at_zero():
    deck, _ = model_bench.protection_deck("* header\n", "cells.spice", (("in", "vssin", "vssin"),))
    lines = deck.splitlines()
    assert "Vr0RAIL r0_rail 0 dc 0 ac 1" in lines
    assert "Vp0RAIL p0_rail 0 dc 0" in lines


def test_a_pair_at_a_pin_of_unknown_bias_fails():
    with pytest.raises(BenchError):
        model_bench.protected_pins(MACRO.replace("XESDOUT   OUT ", "XESDOUT   E   "))


def test_the_protection_deck_drives_each_pair_at_its_bias():
    deck, figures = model_bench.protection_deck("* header\n", "cells.spice", PAIRS)
    lines = deck.splitlines()
    assert "Vp0PAD p0_pad 0 dc 0 ac 1" in lines
    assert "Vr0RAIL r0_rail 0 dc {vdd} ac 1" in lines
    assert "Vp1PAD p1_pad 0 dc {vdd} ac 1" in lines
    assert "Vr1PAD r1_pad 0 dc {vdd}" in lines
    assert len(figures) == 6 and len(set(figures)) == 6


def protection_figures(*farads):
    names = ("pad_rail_im", "pad_ground_im", "rail_ground_im")
    return {f"esd{index // 3}_{names[index % 3]}": OMEGA * farad
            for index, farad in enumerate(farads)}


def test_the_pairs_capacitances_are_their_admittances_over_omega():
    figures = protection_figures(20e-15, 30e-15, 40e-15, 25e-15, 35e-15, 45e-15)
    values = model_bench.protection_values(figures, PAIRS)
    assert [(a, b) for a, b, _ in values] == [
        ("in", "vccl"), ("in", "vss"), ("vccl", "vss"),
        ("sense", "vccl"), ("sense", "vss"), ("vccl", "vss")]
    assert [c for _, _, c in values] == pytest.approx(
        [20e-15, 30e-15, 40e-15, 25e-15, 35e-15, 45e-15], rel=1e-12)


def test_a_negative_pair_capacitance_fails():
    figures = protection_figures(20e-15, 30e-15, 40e-15, 25e-15, -35e-15, 45e-15)
    with pytest.raises(BenchError):
        model_bench.protection_values(figures, PAIRS)


def test_the_base_feed_is_the_wires_from_the_plate_to_both_bases():
    assert model_bench.base_feed_ohm(FEED) == pytest.approx(0.5 + 2.0)


def test_a_base_feed_with_no_wire_to_the_bases_fails():
    with pytest.raises(BenchError):
        model_bench.base_feed_ohm(FEED.replace("Rw0 ", "Rw0 VSS__w5 VSS__w6 0.5\n* "))


def test_the_schematic_core_has_no_base_feed():
    netlist = (ROOT / "build" / "xschem" / "larlna_core.spice").read_text()
    assert model_bench.base_feed_ohm(netlist) == 0.0


def test_the_schematic_core_gives_every_element():
    netlist = "\n".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
                        for cell in ("larlna_core", "lna_sense"))
    elements, parasitics = model_bench.read_netlists(netlist, MACRO)
    assert set(elements) == NAMED
    assert parasitics == ()
    lch = [item for item in elements["lch"]][0]
    assert lch[2][:2] == ["lt", "col"] and lch[3] == "l={3n*lch_scale}"


def test_a_core_that_lacks_an_element_fails():
    text = (CASES / "model_cells_flat.spice").read_text().replace(
        "X10 xbuffer_b2 COL cap_cmim l=16u w=16u\n", "")
    with pytest.raises(BenchError):
        model_bench.read_netlists(text, MACRO)


def test_a_ladder_short_of_a_unit_fails():
    text = (CASES / "model_cells_flat.spice").read_text().replace(
        "X37 xtrim_n3 ladb VSS rsil l=0.158m w=1u\n", "")
    with pytest.raises(BenchError):
        model_bench.read_netlists(text, MACRO)


# ---------------------------------------------------------------------------
# Passive block and trim table
# ---------------------------------------------------------------------------
def test_a_pi_resistor_is_read_back_from_its_admittances():
    omega = 2 * math.pi * model_bench.BLOCK_HZ
    r, c_a, c_b = 1000.0, 10e-15, 12e-15
    figures = {"x_drive_a_re": 1 / r, "x_drive_a_im": omega * c_a,
               "x_held_b_re": -1 / r, "x_held_b_im": 0.0,
               "x_drive_b_im": omega * c_b, "x_held_a_im": 0.0}
    value = model_bench.passive_values(figures, ["x"])["x"]
    assert value["impedance"].real == pytest.approx(r)
    assert value["end_a"] == pytest.approx(c_a)
    assert value["end_b"] == pytest.approx(c_b)


def test_the_trim_ratios_of_an_ideal_stage_follow_the_ladder():
    unit = model.Resistor(1000.0)
    switches = model.scaled_switches((None, None, None, 5.0), 2.5)
    bias = model.BiasPoint(vccl=1.5, vcol=0.8, ic=7e-3, beta=1e12, slope=0.0, r_series=0.0)

    def ladder_at(code):
        return model.Ladder(unit, code, switches, 2.5)

    ratios = model.trim_ratios(bias, ladder_at)
    for code in (0, 5, 8, 15):
        expected = ladder_at(8).resistance() / ladder_at(code).resistance()
        assert ratios[code] == pytest.approx(expected, rel=1e-9)
    assert switches == pytest.approx((40.0, 20.0, 10.0, 5.0))
    assert ladder_at(0).resistance() == pytest.approx(2.5 + 1000.0 / 10)
