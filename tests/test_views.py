# ---------------------------------------------------------------------------
# test_views.py  Touchstone noise block and its 290 K reference
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy
import pytest
import skrf

from larlna.bench import BenchError, simulate
from larlna.views import (NoiseParameters, View, analysis_kelvin, nf_error, read_touchstone,
                          source_at_290_k, write_touchstone)

CASES = Path(__file__).parent / "cases"

FREQUENCY = numpy.array([1e9, 2e9, 3e9])
THRU      = numpy.tile(numpy.array([[0.1, 0.9], [0.9, 0.1]], dtype=complex), (3, 1, 1))

# Known noise parameters: NFmin 2 dB, Gamma_opt 0.3 at 45 deg, Rn 20 ohm
NFMIN_DB  = 2.0
GAMMA_OPT = 0.3*numpy.exp(1j*numpy.radians(45))
RN_OHM    = 20.0

# F = Fmin + 4 Rn/Z0 |Gopt|^2 / |1 + Gopt|^2 for a 50 ohm source, by hand:
# 1.584893 + 0.144/1.514264 = 1.679989
NF_50_DB  = 2.25306

# Matched T pad of power loss 2, Rn = Re(Y22)/|Y21|^2 = 18.75 ohm at the
# circuit's temperature, Gamma_opt 0. For a 290 K source F = 1 + T/290.
PAD_CASES = {-20: (2.72522, 16.36746), 85: (3.49278, 23.15625)}


def known_noise(frequency=FREQUENCY):
    count = len(frequency)
    return NoiseParameters(frequency=frequency, nfmin_db=numpy.full(count, NFMIN_DB),
                           gamma_opt=numpy.full(count, GAMMA_OPT),
                           rn_ohm=numpy.full(count, RN_OHM))


def written(tmp_path, noise=None):
    path = tmp_path / "known.s2p"
    write_touchstone(path, FREQUENCY, THRU, noise or known_noise(), "known numbers")
    return path


# ---------------------------------------------------------------------------
# Writer, read back with scikit-rf
# ---------------------------------------------------------------------------
def test_noise_block_gives_the_hand_nf_at_50_ohm(tmp_path):
    network = skrf.Network(str(written(tmp_path)))
    assert network.noisy
    nf_db = 10*numpy.log10(numpy.real(network.nf(50.0)))
    assert nf_db == pytest.approx(numpy.full(3, NF_50_DB), abs=1e-5)


def test_noise_block_reads_back_as_written(tmp_path):
    network = skrf.Network(str(written(tmp_path)))
    assert network.f_noise.f == pytest.approx(FREQUENCY)
    assert network.nfmin_db == pytest.approx(numpy.full(3, NFMIN_DB), abs=1e-6)
    assert network.g_opt == pytest.approx(numpy.full(3, GAMMA_OPT), abs=1e-6)
    assert network.rn == pytest.approx(numpy.full(3, RN_OHM), rel=1e-6)
    assert network.s == pytest.approx(THRU)


def test_nf_at_the_optimum_source_is_nfmin(tmp_path):
    network = skrf.Network(str(written(tmp_path)))
    z_opt = 50.0*(1 + GAMMA_OPT)/(1 - GAMMA_OPT)
    assert 10*numpy.log10(numpy.real(network.nf(z_opt))) == \
        pytest.approx(numpy.full(3, NFMIN_DB), abs=1e-5)


def test_project_reader_gives_the_same_nf(tmp_path):
    _, noise, nf_50_db = read_touchstone(written(tmp_path))
    assert nf_50_db == pytest.approx(numpy.full(3, NF_50_DB), abs=1e-5)
    assert noise.rn_ohm == pytest.approx(numpy.full(3, RN_OHM), rel=1e-6)


def test_reader_refuses_a_file_without_noise_block(tmp_path):
    path = tmp_path / "plain.s2p"
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY/1e9, unit="ghz"),
                           s=THRU, z0=50.0)
    network.write_touchstone(str(path), form="ri")
    with pytest.raises(BenchError, match="no noise block"):
        read_touchstone(path)


def test_reader_refuses_a_noise_block_off_the_s_frequencies(tmp_path):
    path = written(tmp_path, known_noise(numpy.array([1e9, 2e9])))
    with pytest.raises(BenchError, match="not on the S-parameters' frequencies"):
        read_touchstone(path)


def test_writer_refuses_a_noise_block_above_the_last_s_frequency(tmp_path):
    with pytest.raises(BenchError, match="starts above"):
        written(tmp_path, known_noise(numpy.array([3e9, 4e9, 5e9])))


def test_writer_refuses_an_optimum_source_outside_the_unit_circle(tmp_path):
    noise = known_noise()
    noise = NoiseParameters(noise.frequency, noise.nfmin_db, noise.gamma_opt*4, noise.rn_ohm)
    with pytest.raises(BenchError, match="out of range"):
        written(tmp_path, noise)


# ---------------------------------------------------------------------------
# 290 K reference
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("celsius", sorted(PAD_CASES))
def test_pad_at_the_circuit_temperature_is_referred_to_290_k(celsius):
    nfmin_db, rn_ohm = source_at_290_k(10*numpy.log10(2.0), 18.75, celsius + 273.15)
    assert (nfmin_db, rn_ohm) == pytest.approx(PAD_CASES[celsius], abs=1e-5)


def test_290_k_leaves_the_figures_alone():
    assert source_at_290_k(3.0, 25.0, 290.0) == pytest.approx((3.0, 25.0))


def test_reference_refuses_no_temperature():
    with pytest.raises(BenchError):
        source_at_290_k(3.0, 25.0, 0.0)


def test_analysis_kelvin_reads_the_one_temperature():
    log = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n" * 2
    assert analysis_kelvin(log) == pytest.approx(358.15)


@pytest.mark.parametrize("log", ["", "Doing analysis at TEMP = 85.000000 and TNOM = 27.0\n"
                                     "Doing analysis at TEMP = 27.000000 and TNOM = 27.0\n"])
def test_analysis_kelvin_refuses_none_or_two(log):
    with pytest.raises(BenchError):
        analysis_kelvin(log)


# ngspice itself: the pad's sp noise at both ends of the range, against the
# hand figures and the .noise deck's 290 K definition in the same run
@pytest.mark.parametrize("celsius", sorted(PAD_CASES))
def test_ngspice_sp_noise_takes_the_source_at_the_circuit_temperature(tmp_path, celsius):
    if not shutil.which("ngspice"):
        pytest.fail("needs ngspice")
    deck = (CASES / "pad_sp_noise.sp").read_text().replace(".temp 85", f".temp {celsius}")
    names = ("sp_nfmin_db", "sp_nf_db", "sp_rn_ohm", "sp_sopt_re", "sp_sopt_im", "noise_nf_db")
    figures = simulate(deck, "pad", tmp_path, names)
    kelvin = analysis_kelvin((tmp_path / "pad.log").read_text())
    assert kelvin == pytest.approx(celsius + 273.15)

    # Read at the circuit's temperature, the pad is exactly its loss
    assert figures["sp_nfmin_db"] == pytest.approx(10*numpy.log10(2.0), abs=1e-6)
    assert figures["sp_rn_ohm"] == pytest.approx(18.75, rel=1e-6)
    assert abs(figures["sp_sopt_re"] + 1j*figures["sp_sopt_im"]) < 1e-6

    nfmin_db, rn_ohm = source_at_290_k(figures["sp_nfmin_db"], figures["sp_rn_ohm"], kelvin)
    assert (nfmin_db, rn_ohm) == pytest.approx(PAD_CASES[celsius], abs=1e-5)
    assert nfmin_db == pytest.approx(figures["noise_nf_db"], abs=1e-5)


# ---------------------------------------------------------------------------
# Comparison with the noise deck
# ---------------------------------------------------------------------------
def view(nf_50_db, noise_frequency, nf):
    return View(corner="tt", code=8, core="extracted", frequency=FREQUENCY, s=THRU,
                noise=known_noise(), nf_50_db=numpy.asarray(nf_50_db),
                noise_frequency=numpy.asarray(noise_frequency), nf=numpy.asarray(nf))


@pytest.mark.parametrize("deck, worst_hz", [([2.2, 2.1, 2.7], 3e9), ([2.7, 2.1, 2.2], 1e9)])
def test_nf_error_is_the_greatest_gap_in_either_order(deck, worst_hz):
    error, hertz = nf_error(view([2.3, 2.3, 2.3], FREQUENCY, deck))
    assert (error, hertz) == pytest.approx((0.4, worst_hz))


def test_nf_error_compares_only_shared_points():
    error, hertz = nf_error(view([2.0, 9.0, 2.4], [1e9, 3e9], [2.1, 2.4]))
    assert (error, hertz) == pytest.approx((0.1, 1e9))


def test_nf_error_refuses_a_noise_deck_point_off_the_touchstone():
    with pytest.raises(BenchError, match="no point at 2.5 GHz"):
        nf_error(view([2.0, 2.0, 2.0], [1e9, 2.5e9], [2.0, 2.0]))
