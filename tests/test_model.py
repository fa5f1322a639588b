import numpy as np
import pytest

from haavi import model

FREQ = np.array([1e9, 24e9, 60e9])


def pad(attenuation_db: float):
    """Matched T attenuator of resistors."""
    k = 10 ** (attenuation_db / 20)
    series_arm = model.Z0 * (k - 1) / (k + 1)
    shunt_arm = 2 * model.Z0 * k / (k ** 2 - 1)
    return (model.series(FREQ, series_arm) ** model.shunt(FREQ, 1 / shunt_arm)
            ** model.series(FREQ, series_arm))


def amplifier():
    s = np.array([[0.2, 0.01], [5.0, 0.3]], dtype=complex)
    return model.from_s(FREQ, np.broadcast_to(s, (FREQ.size, 2, 2)))


# linear cascade

def test_two_attenuators_add_in_db():
    chain = model.cascade([("first", pad(3.0)), ("second", pad(6.0))])
    assert np.allclose(20 * np.log10(abs(chain.s[:, 1, 0])), -9.0, atol=1e-9)
    assert np.allclose(abs(chain.s[:, 0, 0]), 0.0, atol=1e-9)


def test_swapped_amplifier_changes_the_cascade():
    forward = model.cascade([("pad", pad(6.0)), ("amplifier", amplifier())])
    reverse = model.cascade([("pad", pad(6.0)), ("amplifier", amplifier().flipped())])
    assert abs(forward.s[1, 1, 0]) == pytest.approx(5.0 * 10 ** (-6 / 20), rel=1e-9)
    assert abs(reverse.s[1, 1, 0]) == pytest.approx(0.01 * 10 ** (-6 / 20), rel=1e-9)


def test_bridge_capacitor_passes_a_blocked_path():
    open_network = model.series(FREQ, 1e12)
    bridged = model.bridged(open_network, 1e-12)
    expected = model.series(FREQ, 1 / model.capacitor_admittance(FREQ, 1e-12))
    assert np.allclose(bridged.s, expected.s, atol=1e-6)


def test_coil_has_q_of_12_at_24ghz():
    impedance = model.coil_impedance(FREQ, 0.5e-9)
    assert impedance[1].imag / impedance[1].real == pytest.approx(12.0)
    assert impedance[0].real == pytest.approx(impedance[2].real)


def test_band_edges_of_a_known_response():
    freq = np.linspace(1e9, 60e9, 5901)
    gain_db = 20 - 0.01 * ((freq - 24e9) / 1e9) ** 2
    low, high = model.band_edges(freq, gain_db, 1.0)
    assert low == pytest.approx(14e9, rel=1e-4)
    assert high == pytest.approx(34e9, rel=1e-4)
    low3, high3 = model.band_edges(freq, gain_db, 3.0)
    assert 24e9 - low3 == pytest.approx(np.sqrt(300) * 1e9, rel=1e-4)


def test_band_edges_need_both_sides():
    freq = np.linspace(10e9, 40e9, 301)
    with pytest.raises(ValueError):
        model.band_edges(freq, 20 - (freq - 10e9) / 1e9, 1.0)


def test_node_transfer_of_a_matched_pad():
    abcd = pad(6.0).a[1]
    nodes = model.node_transfer([abcd])
    assert abs(nodes[0]) == pytest.approx(0.5)
    assert abs(nodes[1]) == pytest.approx(0.5 / 10 ** (6 / 20))


# noise

def test_friis_by_hand():
    # 3 dB stage with 10 dB gain, then 6 dB stage: 2 + (4 - 1) / 10
    assert model.friis([2.0, 4.0], [10.0, 10.0]) == pytest.approx(2.3)
    assert model.friis([4.0, 2.0], [10.0, 10.0]) == pytest.approx(4.1)


def test_matched_pad_at_t0_has_the_noise_factor_of_its_loss():
    blocks = [(pad(6.0).s[1], None)]
    assert model.chain_noise_factor(blocks, model.T0) == pytest.approx(10 ** 0.6, rel=1e-6)


def test_pad_before_a_matched_stage():
    stage = model.NoiseParameters(fmin=2.0, rn=1.0, yopt=1 / model.Z0)
    s = np.array([[0, 0], [10, 0]], dtype=complex)
    blocks = [(pad(3.0).s[1], None), (s, stage)]
    loss = 10 ** 0.3
    assert model.chain_noise_factor(blocks, model.T0) == pytest.approx(loss * 2.0, rel=1e-6)


def test_noise_parameters_come_back_from_their_factors():
    known = model.NoiseParameters(fmin=1.8, rn=35.0, yopt=complex(0.012, -0.008))
    admittances = 1 / np.array([50, 25, 100, 50 + 50j, 50 - 50j, 25 + 40j])
    fitted = model.fit_noise_parameters(admittances, known.factor(admittances))
    assert fitted.fmin == pytest.approx(known.fmin, rel=1e-9)
    assert fitted.rn == pytest.approx(known.rn, rel=1e-9)
    assert fitted.yopt == pytest.approx(known.yopt, rel=1e-9)


def test_noise_fit_needs_four_sources():
    with pytest.raises(ValueError):
        model.fit_noise_parameters(np.array([0.02, 0.01, 0.03]), np.array([2.0, 2.1, 2.2]))


# compression

def test_p1db_lies_9p6_db_below_iip3():
    a1, a3 = 10.0, -2.0
    ratio_db = 20 * np.log10(model.p1db_amplitude(a1, a3) / model.iip3_amplitude(a1, a3))
    assert ratio_db == pytest.approx(-9.64, abs=0.01)
    x = model.p1db_amplitude(a1, a3)
    assert 20 * np.log10(model.cubic_gain_factor(a1, a3, x)) == pytest.approx(-1.0)


def test_expanding_cubic_has_no_p1db():
    with pytest.raises(ValueError):
        model.p1db_amplitude(10.0, 2.0)


def test_cubic_fit_recovers_its_terms():
    x = np.linspace(0.01, 0.3, 12)
    y = 4.0 * x + 0.75 * -12.0 * x ** 3
    assert model.fit_cubic(x, y) == pytest.approx((4.0, -12.0))


def sweep(drops_db):
    x = np.linspace(0.01, 0.05 * len(drops_db), len(drops_db))
    return x, 3.0 * x * 10 ** (-np.asarray(drops_db) / 20)


def test_fit_points_stop_at_the_limit():
    x, y = sweep([0.0, 0.3, 0.8, 1.2, 2.0])
    assert model.points_within(x, y, 1.0) == 3
    assert model.points_within(x, y, 1.5) == 4
    assert model.points_within(x, y, 3.0) == 5


def test_fit_points_end_at_the_first_fall_past_the_limit():
    # a point that recovers after the first fall past the limit is not taken
    x, y = sweep([0.0, 1.4, 0.5, 0.2])
    assert model.points_within(x, y, 1.0) == 1


def test_fit_points_count_expansion_as_within():
    x, y = sweep([0.0, -0.3, -0.1, 0.9])
    assert model.points_within(x, y, 1.0) == 4


@pytest.mark.parametrize("x, y", [
    ([0.1, 0.2], [0.3]),
    ([0.1], [0.3]),
    ([0.1, 0.0], [0.3, 0.5]),
    ([0.1, 0.2], [0.3, np.nan]),
])
def test_fit_points_reject_a_garbled_sweep(x, y):
    with pytest.raises(ValueError):
        model.points_within(x, y, 1.0)


def test_input_p1db_of_one_stage():
    a1, a3 = 2.0, -3.0
    drive = 0.4
    emf = model.p1db_amplitude(a1, a3) / drive
    expected_dbm = 10 * np.log10(emf ** 2 / (8 * model.Z0) / 1e-3)
    assert model.input_p1db_dbm([drive], [(a1, a3)]) == pytest.approx(expected_dbm, abs=1e-3)


def test_available_power_of_a_source():
    # 0.2 V of EMF behind 50 ohm puts 0.1 V across a matched load, 0.1 mW
    assert model.available_dbm(0.2) == pytest.approx(-10.0)
    assert model.available_dbm(0.2, 25.0) == pytest.approx(-10.0 + 10 * np.log10(2))
    assert model.available_dbm([0.02, 2.0]) == pytest.approx([-30.0, 10.0])


def test_available_power_at_the_p1db_of_one_stage():
    a1, a3 = 2.0, -3.0
    emf = model.p1db_amplitude(a1, a3)
    assert model.available_dbm(emf) == pytest.approx(model.input_p1db_dbm([1.0], [(a1, a3)]), abs=1e-3)


@pytest.mark.parametrize("emf", [0.0, -0.1, np.nan, [0.1, np.inf]])
def test_available_power_rejects_a_missing_tone(emf):
    with pytest.raises(ValueError):
        model.available_dbm(emf)


def test_gain_ahead_moves_p1db_down_by_its_gain():
    linear = (2.0, -1e-9)
    stage = (2.0, -3.0)
    alone = model.input_p1db_dbm([0.5], [stage])
    behind_gain = model.input_p1db_dbm([0.5, 5.0], [linear, stage])
    assert alone - behind_gain == pytest.approx(20.0, abs=1e-3)


# wake-up

def test_first_order_settle_by_hand():
    settle = model.first_order_settle(30e-9, 10e-3, 34e-9, 1e-3)
    assert settle == pytest.approx(30e-9 + 34e-9 * np.log(10))
    assert model.first_order_settle(30e-9, -10e-3, 34e-9, 1e-3) == pytest.approx(settle)
    assert model.first_order_settle(30e-9, 0.5e-3, 34e-9, 1e-3) == pytest.approx(30e-9)


def test_decay_fit_recovers_its_terms():
    t = np.linspace(50e-9, 200e-9, 400)
    v = 0.9 - 4e-3 * np.exp(-(t - 40e-9) / 34e-9)
    final, error, tau = model.fit_decay(t, v, 40e-9)
    assert final == pytest.approx(0.9, abs=1e-9)
    assert error == pytest.approx(-4e-3, rel=1e-6)
    assert tau == pytest.approx(34e-9, rel=1e-6)


def test_decay_fit_of_a_settled_line_gives_a_small_error():
    t = np.linspace(50e-9, 200e-9, 400)
    v = 0.9632 + 2e-5 * np.sin(t / 7e-9)
    final, error, tau = model.fit_decay(t, v, 40e-9)
    assert tau > 0
    assert model.first_order_settle(40e-9, error, tau, 1e-3) < 60e-9
