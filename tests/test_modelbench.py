from pathlib import Path

import numpy as np
import pytest

from measure import model, modelbench

from test_model import flat

CASES = Path(__file__).with_name("cases")


def test_fundamental_has_the_amplitude_and_phase_of_a_sine():
    frequency = 2.4e9
    t = np.linspace(0, 20 / frequency, 20 * 120 + 1)
    v = 0.7 * np.sin(2 * np.pi * frequency * t) + 0.3 * np.cos(2 * np.pi * frequency * t) + 0.2 * np.sin(6 * np.pi * frequency * t)
    phasor = modelbench.fundamental(t, v, frequency, 4 / frequency, 20 / frequency)
    # sin is -j, cos is 1, in the phasor of e^(-jwt)
    assert phasor == pytest.approx(0.3 - 0.7j, abs=1e-4)


def test_fundamental_refuses_a_short_or_coarse_window():
    frequency = 2.4e9
    t = np.linspace(0, 20 / frequency, 20 * 120 + 1)
    v = np.sin(2 * np.pi * frequency * t)
    with pytest.raises(ValueError):
        modelbench.fundamental(t, v, frequency, 0, 2 / frequency)
    with pytest.raises(ValueError):
        modelbench.fundamental(t[::10], v[::10], frequency, 0, 20 / frequency)


def test_steps_near_the_target_both_orders():
    # Falling curve from 2.70 GHz in 20 MHz steps, one step of 30 MHz near 2.44 GHz and one of 5 MHz.
    curve = [2.70e9 - 20e6 * code for code in range(32)]
    for code in range(14, 32):
        curve[code] -= 10e6
    for code in range(25, 32):
        curve[code] += 15e6
    largest, smallest = modelbench.steps(curve)
    assert largest == pytest.approx(30)
    assert smallest == pytest.approx(5)
    reverse = [2.70e9 - 20e6 * code for code in range(32)]
    for code in range(4, 32):
        reverse[code] += 15e6
    for code in range(16, 32):
        reverse[code] -= 10e6
    assert modelbench.steps(reverse) == pytest.approx((30, 5))


def test_steps_flags_a_curve_that_turns_back():
    curve = [2.70e9 - 20e6 * code for code in range(32)]
    curve[20] = curve[19] + 1e6
    assert modelbench.steps(curve)[1] < 0


def test_steps_refuses_a_curve_outside_the_band():
    with pytest.raises(ValueError):
        modelbench.steps([3.0e9 - 1e6 * code for code in range(32)])


def test_rows_refuses_garbled_lines():
    assert modelbench.rows("acrow 3 1e-4 2e-3\nnoise\n", "acrow", 2) == {3: [1e-4, 2e-3]}
    with pytest.raises(ValueError):
        modelbench.rows("acrow 3 1e-4\n", "acrow", 2)
    with pytest.raises(ValueError):
        modelbench.rows("acrow 3 1e-4 nan-ish\n", "acrow", 2)


def test_bank_fit_recovers_bits_and_couplings():
    truth = flat(cx03=1.5e-15, cx14=-0.8e-15, cfix=180e-15)
    omega = 2 * np.pi * modelbench.F_AC
    off = {code: complex(model.conductance(truth, code) - truth["gpair"][code],
                         omega * (truth["cfix"] + model.bank_capacitance(truth, code))) for code in model.CODES}
    fitted = modelbench.fit_bank(off, 0.2)
    assert fitted["c_fit_residual"] < 1e-20
    for bit in range(model.BITS):
        assert fitted[f"con{bit}"] - fitted[f"coff{bit}"] == pytest.approx(8e-15 * 2 ** bit, rel=1e-6)
        assert fitted[f"coff{bit}"] / fitted[f"con{bit}"] == pytest.approx(0.2, rel=1e-6)
        assert fitted[f"gon{bit}"] == pytest.approx(1e-6 * 2 ** bit, rel=1e-6)
    assert fitted["cx03"] == pytest.approx(1.5e-15, rel=1e-6)
    assert fitted["cx14"] == pytest.approx(-0.8e-15, rel=1e-6)
    # The off units and the fixed part share the code-0 capacitance.
    assert fitted["cfix"] + model.bank_capacitance(fitted, 0) == pytest.approx(180e-15 + model.bank_capacitance(truth, 0), rel=1e-9)


def test_pair_terms_recover_a_known_element():
    truth = flat(cpair=[-20e-15] * 32, camp=[30e-15] * 32, gpair=[0.1e-3] * 32, ktail=[1.4] * 32, vk=[0.08] * 32)
    code, frequency = 16, 2.36e9
    omega = 2 * np.pi * frequency

    def admittance(amplitude):
        return complex(model.conductance(truth, code) - model.pair_conductance(truth, code, amplitude),
                       omega * model.capacitance(truth, code, amplitude))

    small = complex(model.conductance(truth, code) - 1.4 * 1e-3 / (2 * 0.08), 0)
    runs = [(1.2, frequency, admittance(1.2)), (1.02, frequency, admittance(1.02))]
    base = flat()
    found = modelbench.pair_terms(base, code, 1e-3, small, runs)
    assert found["cpair"] == pytest.approx(-20e-15, rel=1e-6)
    assert found["camp"] == pytest.approx(30e-15, rel=1e-6)
    assert found["ktail"] == pytest.approx(1.4, rel=1e-4)
    assert found["vk"] == pytest.approx(0.08, rel=1e-3)
    assert found["gpair"] == pytest.approx(0.1e-3, rel=1e-3)


def test_single_terms_recover_cpair_and_gpair():
    truth = flat(cpair=[-12e-15] * 32, camp=[30e-15] * 32, gpair=[0.05e-3] * 32, ktail=[1.4] * 32, vk=[0.08] * 32)
    code, frequency, amplitude = 10, 2.44e9, 1.1
    admittance = complex(model.conductance(truth, code) - model.pair_conductance(truth, code, amplitude),
                         2 * np.pi * frequency * model.capacitance(truth, code, amplitude))
    known = dict(truth, cpair=[0.0] * 32, gpair=[0.0] * 32)
    found = modelbench.single_terms(known, code, 1e-3, (amplitude, frequency, admittance))
    assert found["cpair"] == pytest.approx(-12e-15, rel=1e-6)
    assert found["gpair"] == pytest.approx(0.05e-3, rel=1e-6)


def test_bias_nodes_take_the_extraction_names():
    names = modelbench.node_names(CASES / "core_flat.sp")
    assert names["xcore.xbank.x4"] == "xcore.xbank_x4" and names["xcore.leg2"] == "xcore.leg2"
    assert modelbench.node_names(CASES / "core_hier.sp")["xcore.xbank.y0"] == "xcore.xbank.y0"


def test_state_of_a_code_without_a_core_run_takes_each_bit_from_a_like_run():
    nodes = modelbench.bias_nodes()
    states = {code: {node: code + index / 100 for index, node in enumerate(nodes)} for code in (0, 16, 31)}
    currents = [0.9e-3 + 20e-6 * code for code in range(32)]
    state = modelbench.state_at(states, currents, 12)
    assert state["vbn"] == states[16]["vbn"]
    assert state["xcore.leg2"] == states[31]["xcore.leg2"] and state["xcore.xbank.y3"] == states[31]["xcore.xbank.y3"]
    assert state["xcore.leg4"] == states[0]["xcore.leg4"] and state["xcore.bias0"] == states[16]["xcore.bias0"]
    with pytest.raises(ValueError):
        modelbench.state_at({16: states[16]}, currents, 12)
