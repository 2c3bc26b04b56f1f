# Model bench arithmetic, parsing and the model's own known answers

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import plot_model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def rlc(r, l, c, frequencies=model.FREQUENCIES_HZ):
    w = 2 * np.pi * np.asarray(frequencies)
    return r + 1j * (w * l - 1 / (w * c))


def test_model_arithmetic_in_icarus(tmp_path):
    print("running the model's closed-form bench in Icarus")
    image = tmp_path / "math.vvp"
    sources = [ROOT / "model" / "pohtrimswitch_model_pkg.sv", CASES / "corner_wire.sv",
               ROOT / "model" / "pohtrimswitch_model.sv", ROOT / "tests" / "model" / "model_math_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "model_math_tb", "-o", str(image)] + [str(s) for s in sources], check=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    print(text)
    assert re.search(r"^failures = 0$", text, re.MULTILINE)
    assert int(re.search(r"(\d+) checks", text).group(1)) >= 20


def test_fit_branch_recovers_series_rlc():
    print("fitting a series 2 ohm, 10 pH, 100 fF branch")
    r, l, c = model.fit_branch(rlc(2.0, 10e-12, 100e-15))
    assert r == pytest.approx(2.0, rel=1e-9)
    assert l == pytest.approx(10e-12, rel=1e-6)
    assert c == pytest.approx(100e-15, rel=1e-6)


def test_branch_impedance_sign():
    print("a capacitor's reactance is negative, an inductor's positive")
    assert model.branch_impedance((0.0, 0.0, 100e-15), 60e9).imag == pytest.approx(-26.526, rel=1e-4)
    assert model.branch_impedance((0.0, 100e-12, 0.0), 60e9).imag == pytest.approx(37.699, rel=1e-4)


def test_y_from_s_of_series_resistor():
    print("a series 50 ohm two-port has S11 = 1/3 and S21 = 2/3")
    s = np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]])
    assert np.allclose(model.y_from_s(s), [[0.02, -0.02], [-0.02, 0.02]])


def test_tee_recovers_arms_and_substrate():
    print("splitting a known T into its arms and shunt")
    z1, z2, z3 = 0.5 + 1j, 0.1 + 3j, 200 - 50j
    z = np.array([[[z1 + z3, z3], [z3, z2 + z3]]])
    arms = model.tee(np.linalg.inv(z))
    assert arms["DC_PLUS_ARM"][0] == pytest.approx(z1)
    assert arms["DC_MINUS_ARM"][0] == pytest.approx(z2)
    assert arms["DC_SUBSTRATE"][0] == pytest.approx(z3)


def test_dc_block_from_source_currents():
    print("a source's current is minus the block's, so a series 10 ohm gives Y12 = -0.1")
    parts = {"dc_pp": np.full(4, -0.1), "dc_pm": np.full(4, 0.1), "dc_mp": np.full(4, 0.1), "dc_mm": np.full(4, -0.1)}
    y = model.dc_block(parts)
    assert y[0, 0, 0] == pytest.approx(0.1)
    assert y[0, 0, 1] == pytest.approx(-0.1)


def test_characterise_bank_and_inductor():
    print("characterising a bare core with a known bank, detector and inductor")
    frequencies = np.asarray(model.FREQUENCIES_HZ)
    w = 2 * np.pi * frequencies
    block = np.linalg.inv(np.array([[10 + 1000, 1000], [1000, 1j + 1000]], dtype=complex))
    core_y = np.tile(np.eye(8) * 1e-3j, (4, 1, 1))
    for plus, minus in model.CORE_SERIES.values():
        a, b = model.CORE_NODES.index(plus), model.CORE_NODES.index(minus)
        core_y[:, [a, a, b, b], [a, b, a, b]] += block.ravel()
    unit = rlc(3.0, 0.0, 5e-15)
    l, q, cpar = 100e-12, 15.0, 4e-15
    series = w[model.CENTRE] * l / q + 1j * w * l
    parts = {"bank": -15 / unit, "detector": -1 / rlc(100.0, 0.0, 2e-15),
             "inductor_a": -(1 / series + 1j * w * cpar / 2), "inductor_b": 1 / series,
             "dc_pp": np.full(4, -block[0, 0]), "dc_pm": np.full(4, -block[1, 0]),
             "dc_mp": np.full(4, -block[0, 1]), "dc_mm": np.full(4, -block[1, 1])}
    values, bank, detector, inductor, checks = model.characterise(core_y, parts, "TX")
    assert bank[0] == pytest.approx(3.0, rel=1e-6) and bank[2] == pytest.approx(5e-15, rel=1e-6)
    assert detector[2] == pytest.approx(2e-15, rel=1e-6)
    assert inductor["q"] == pytest.approx(15.0, rel=1e-6)
    assert inductor["cpar"] == pytest.approx(4e-15, rel=1e-3)
    assert checks["dc_mismatch"] == pytest.approx(0.0, abs=1e-12)
    assert values["TX_M3"][2] == pytest.approx(1e-3 / w[model.CENTRE], rel=1e-3)
    assert values["TX_NODE_ANTN"][2] == pytest.approx(1e-3 / w[model.CENTRE], rel=1e-3)
    assert values["DC_PLUS_ARM"][0] == pytest.approx(10.0, rel=1e-9)
    assert values["DC_SUBSTRATE"][0] == pytest.approx(1000.0, rel=1e-9)


def test_fit_detector_known_series(tmp_path):
    print("fitting levels made from 0.01 + 5 a^2 - 2 a^4 + 10 a^6")
    amplitude = np.linspace(0.2, 0.3, 5)
    level = 0.01 + 5 * amplitude ** 2 - 2 * amplitude ** 4 + 10 * amplitude ** 6
    path = tmp_path / "levels.txt"
    np.savetxt(path, np.column_stack([amplitude, level]))
    coefficients, error, fitted = model.fit_detector(path)
    assert fitted == (pytest.approx(0.2), pytest.approx(0.3))
    assert coefficients[1] == pytest.approx(5.0, rel=1e-4)
    assert error < 1e-9


def test_fit_detector_bad_inputs(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.fit_detector(tmp_path / "none.txt")
    falling = tmp_path / "falling.txt"
    np.savetxt(falling, np.column_stack([np.linspace(0.2, 0.3, 5), np.linspace(0.5, 0.3, 5)]))
    with pytest.raises(model.ModelError, match="rise"):
        model.fit_detector(falling)
    with pytest.raises(model.ModelError, match="not a numeric table"):
        model.fit_detector(CASES / "table_garbled.txt")


def test_load_table_shape(tmp_path):
    path = tmp_path / "short.txt"
    np.savetxt(path, np.ones((3, 5)))
    with pytest.raises(model.ModelError, match="expected 4 rows"):
        model.load_table(path, 2)
    with pytest.raises(model.ModelError, match="missing"):
        model.load_table(tmp_path / "none.txt", 2)


def test_inductances_from_front_end():
    print("reading L3, L4 and L5 from the front end, and the typical model's copy of them")
    found = model.inductances((ROOT / "spice" / "afe.sp").read_text())
    typ = (ROOT / "model" / "pohtrimswitch_typ.sv").read_text()
    for name, value in found.items():
        assert float(re.search(rf"localparam real {name} = (\S+);", typ).group(1)) == pytest.approx(value)
    with pytest.raises(model.ModelError, match="expected L3"):
        model.inductances(".param l3_lumped=133p\n.param l4_lumped=126p\nXL3 a b vss ind_q15 l=133p\n")


def test_inductances_from_named_values():
    print("reading L3, L4 and L5 from their .param lines, which the instances take by name")
    text = (CASES / "afe_lumped.sp").read_text()
    found = model.inductances(text)
    assert found == {"L3": pytest.approx(133e-12), "L4": pytest.approx(126e-12), "L5": pytest.approx(100e-12)}
    with pytest.raises(model.ModelError, match="expected L3"):
        model.inductances(text.replace(".param l4_lumped=126p\n", ""))
    with pytest.raises(model.ModelError, match="once each"):
        model.inductances(text + ".param l4_lumped=140p\n")
    with pytest.raises(model.ModelError, match="XL4 does not take"):
        model.inductances(text.replace("l={l4_lumped}", "l=126p"))
    with pytest.raises(model.ModelError, match="expected L3"):
        model.inductances("XL3 txn brn vss ind_q15 l=133p\nXL4 antn rxn vss ind_q15 l=126p\n"
                          "XL5 rxn l5n vss ind_q15 l=100p\n")


def test_wiring_known_file():
    print("reading the tx and rx wiring estimates of a known file")
    found = model.wiring(CASES / "wiring_known.sp")
    assert found["wire_tx_l"] == pytest.approx(9.081e-12, rel=1e-9)
    assert found["wire_tx_r"] == pytest.approx(0.13915, rel=1e-9)
    assert found["wire_rx_l"] == pytest.approx(15e-12, rel=1e-9)
    assert found["wire_rx_r"] == pytest.approx(0.212, rel=1e-9)


def test_wiring_bad_files(tmp_path):
    print("refusing a missing wiring file, a garbled value, a missing pin and a stray line")
    with pytest.raises(model.ModelError, match="missing"):
        model.wiring(tmp_path / "none.sp")
    with pytest.raises(model.ModelError, match="wire_rx_r is not a number"):
        model.wiring(CASES / "wiring_garbled.sp")
    known = (CASES / "wiring_known.sp").read_text()
    cases = {
        "no_rx.sp": (known.replace(".param wire_rx_l=1.5000e-11 wire_rx_r=2.1200e-01\n", ""), "no value for wire_rx_l, wire_rx_r"),
        "stray.sp": (known + "wire_ant_l=1e-12\n", "unparsed line"),
        "twice.sp": (known + ".param wire_tx_l=1e-12\n", "wire_tx_l is set twice"),
        "unknown.sp": (known + ".param wire_ant_l=1e-12\n", "no element for wire_ant_l"),
        "negative.sp": (known.replace("wire_tx_r=1.3915e-01", "wire_tx_r=-1.3915e-01"), "zero or more"),
    }
    for name, (text, message) in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(model.ModelError, match=message):
            model.wiring(tmp_path / name)


def test_wiring_of_the_layout_in_the_typical_package():
    print("the typical package holds the wiring estimates that the layout wrote")
    if not model.WIRING.is_file():
        pytest.fail(f"{model.WIRING} is missing, run make layout")
    found = model.wiring()
    typ = (ROOT / "model" / "pohtrimswitch_typ.sv").read_text()
    for name, value in found.items():
        match = re.search(rf"\b{name.upper()} = (\S+?)[,;]", typ)
        assert match, f"{name.upper()} is not in the typical package"
        assert float(match.group(1)) == pytest.approx(value, rel=1e-5)


def test_parse_sweep():
    text = "\n".join(f"code {k} tx_il_db {1 + k / 10} det_v 0.4" for k in range(16))
    table = model.parse_sweep("start\n" + text + "\n")
    assert table[3]["tx_il_db"] == pytest.approx(1.3)
    with pytest.raises(model.ModelError, match="expected 0 to 15"):
        model.parse_sweep(text.replace("code 15", "cod 15"))
    with pytest.raises(model.ModelError, match="unparsed"):
        model.parse_sweep(text.replace("tx_il_db 1.2", "tx_il_db 1.2x"))


def test_worst_difference_both_orders():
    print("the worst is the largest magnitude, whichever side is larger")
    transistors = {0: 2.0, 1: 2.1, 2: 2.2}
    assert model.worst_difference({0: 2.0, 1: 2.4, 2: 2.1}, transistors) == (pytest.approx(0.3), 1)
    assert model.worst_difference({0: 2.0, 1: 2.1, 2: 1.7}, transistors) == (pytest.approx(0.5), 2)
    with pytest.raises(model.ModelError):
        model.worst_difference({0: 2.0}, transistors)


def test_corner_package_names():
    wires = {"wire_tx_l": 9e-12, "wire_tx_r": 0.14, "wire_rx_l": 15e-12, "wire_rx_r": 0.2}
    text = model.corner_package({"TX_M3": (1.0, 2e-12, 3e-14)}, {"q": 15.0, "cpar": 4e-15},
                                {"L3": 1e-10, "L4": 1e-10, "L5": 1e-10}, wires, (0.0, 1.0, 2.0, 3.0), (0.2, 0.3), 0.006,
                                "test")
    assert "localparam real TX_M3_R = 1, TX_M3_L = 2e-12, TX_M3_C = 3e-14;" in text
    assert "DET_K3 = 3" in text and "package pohtrimswitch_corner;" in text
    assert "DET_AMPLITUDE_MIN = 0.2, DET_AMPLITUDE_MAX = 0.3;" in text
    assert "localparam real WIRE_TX_L = 9e-12, WIRE_TX_R = 0.14;" in text
    assert "localparam real WIRE_RX_L = 1.5e-11, WIRE_RX_R = 0.2;" in text


def test_plot_model_worst_and_inputs(tmp_path):
    assert plot_model.worst_error([2.0, 2.1, 2.2], [2.0, 2.4, 2.1]) == (pytest.approx(0.3), 1)
    assert plot_model.worst_error([2.0, 2.4, 2.1], [2.0, 2.1, 2.2]) == (pytest.approx(0.3), 1)
    with pytest.raises(plot_model.TableError, match="missing"):
        plot_model.load_table(tmp_path)
    (tmp_path / "model_table.txt").write_text((CASES / "table_garbled.txt").read_text())
    with pytest.raises(plot_model.TableError):
        plot_model.load_table(tmp_path)
    rows = "\n".join(f"{k} {2 + k / 50} {2 + k / 50 + 0.01} 0.01 0.4" for k in range(16))
    (tmp_path / "model_table.txt").write_text("# header\n" + rows + "\n")
    out = tmp_path / "model.png"
    assert plot_model.main([str(out), "test run", f"typ={tmp_path}"]) == 0
    assert out.stat().st_size > 1000
