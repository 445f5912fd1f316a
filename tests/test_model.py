import math
from pathlib import Path

import numpy as np
import pytest

from polyphase import model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
SCHEMATIC = "\n".join((ROOT / "ip" / name).read_text() for name in ("lo_core.sp", "ppf2.sp", "lo_driver.sp"))
FILTER_LINE = "xfilter i_p i_n cm cm o0 o90 o180 o270 vss ppf2"
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
SS_HOT = {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs"}
SS_COLD = {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs"}
F_LO = 2.44e9


def measured(**changes):
    inputs = dict(f_lo=F_LO, source_ohm=150.0, load_siemens=2j * math.pi * F_LO * 25e-15, buffer_a3=0.0,
                  switch_ohm=69.0, driver_ampm_deg_per_db=0.0)
    inputs.update(changes)
    return model.Measured(**inputs)


@pytest.fixture(scope="module")
def schematic():
    return model.read_filter(SCHEMATIC)


@pytest.fixture(scope="module")
def nominal(schematic):
    return model.passive_values(schematic, TT)


def oriented(element, values):
    """Nodes and part values of an element, read from its lower-named node."""
    if element.nodes[0] > element.nodes[1]:
        return element.nodes[::-1], tuple(reversed(values))
    return element.nodes, tuple(values)


# Netlist reader

def test_schematic_filter_has_eight_chains_and_eight_capacitors(schematic):
    kinds = sorted((element.kind, len(element.parts)) for element in schematic.elements)
    assert kinds == [("capacitor", 2)] * 8 + [("resistor", 5)] * 8
    assert schematic.outputs == model.OUTPUTS
    assert schematic.wiring == []


def test_extracted_form_reads_as_the_schematic(schematic, nominal):
    extracted = model.read_filter_file(CASES / "lo_core_flat.spice")
    expected = dict(oriented(element, values) for element, values in zip(schematic.elements, nominal.parts))
    found = dict(oriented(element, values) for element, values in
                 zip(extracted.elements, model.passive_values(extracted, TT).parts))
    assert found == expected

    # the drivers' coupling capacitors and every dummy stay out
    assert sum(len(element.parts) for element in extracted.elements) == 56

    assert sorted(extracted.wiring) == sorted([
        ("cm", model.GROUND, 1.38e-14),
        ("cm", "i_p", 1.405e-17),
        ("net_14_5_n30_8", model.GROUND, 4.09756e-15),
        ("net_14_5_n30_8", "xfilter_m0", 1.961e-17),
        ("net_n15_5_n3", model.GROUND, 6.2e-17),
        ("o0", model.GROUND, 3.1e-15),
        ("o0", model.GROUND, 4.1e-17),
        ("o90", model.GROUND, 3.1e-15),
        ("o180", model.GROUND, 3.1e-15),
        ("o270", model.GROUND, 3.1e-15),
        ("xfilter_m0", "xfilter_m90", 2.4e-17),
    ])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such netlist"):
        model.read_filter_file(tmp_path / "lo_core.spice")


@pytest.mark.parametrize("text", ["", "  \n", "* only a title\n"])
def test_empty_netlist_fails(text):
    with pytest.raises(model.ModelError):
        model.read_filter(text)


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace(".ends lo_core", ""), ".subckt inside subckt lo_core"),
    (SCHEMATIC.replace(".ends lo_driver", ""), "lo_driver has no .ends"),
    (SCHEMATIC.replace("xu3 n2 n3 vss rsil w=1u l=27.8u", "xu3 n2 n3 vss rsil w=1u l=2x7.8u"), "not a number"),
    (SCHEMATIC.replace("xc2b c2b o90 cap_cmim w=5.685u l=5.685u", "xc2b c2b o90 cap_cmim l=5.685u"), "without w"),
    (SCHEMATIC.replace("xr2a m0 o0 vss ppf2_r", "xr2a m0 o0 ppf2_r"), "gives 2 nets to ppf2_r"),
    (SCHEMATIC.replace(".subckt lo_core", ".subckt lo_top"), "no subckt lo_core"),
    ("+ w=1u\n" + SCHEMATIC, "nothing to continue"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_filter(text)


def test_broken_chain_fails():
    text = (CASES / "lo_core_flat.spice").read_text()
    broken = text.replace("X61 net_n15_5_2_65 net_n15_5_n3 vss rsil l=27.8u w=1u\n", "")
    with pytest.raises(model.ModelError, match="broken chain"):
        model.read_filter(broken)


def test_filter_that_misses_an_output_fails():
    with pytest.raises(model.ModelError, match="does not reach o270"):
        model.read_filter(SCHEMATIC.replace(FILTER_LINE, FILTER_LINE.replace("o270", "o271")))


def test_capacitor_between_two_capacitors_fails():
    text = (CASES / "lo_core_flat.spice").read_text()
    text = text.replace("X90 xfilter_m270 xfilter_c2c vss rsil l=8.2u w=1u",
                        "X90 xfilter_m270 xfilter_c2c cap_cmim l=5.685u w=5.685u")
    with pytest.raises(model.ModelError, match="cannot complete"):
        model.read_filter(text)


# Kit values

def test_kit_values_match_ngspice(schematic):
    # Figures of an ngspice run of the kit's own rsil (w=1u, l=27.8u and
    # l=4.2u) and cap_cmim (7.895 um square) at each corner section.
    for corner, unit_ohm, series_ohm, farad in ((TT, 199.7843, 37.82353, 94.7597e-15),
                                                 (SS_HOT, 267.4463, 49.42728, 104.132e-15),
                                                 (SS_COLD, 137.3600, 26.81592, 85.3902e-15)):
        values = model.passive_values(schematic, corner)
        for element, parts in zip(schematic.elements, values.parts):
            for part, value in zip(element.parts, parts):
                if part.device == "cap_cmim":
                    if part.w == pytest.approx(7.895e-6):
                        assert value.farad == pytest.approx(farad, rel=1e-5)
                    continue
                ohm = value.body_ohm + 2 * value.contact_ohm
                if part.l > 20e-6:
                    assert ohm == pytest.approx(unit_ohm, rel=1e-5)
                elif part.l < 5e-6:
                    assert ohm == pytest.approx(series_ohm, rel=1e-5)


def test_loaded_filter_matches_ngspice(schematic):
    # ngspice AC of ip/ppf2.sp at tt, 150 ohm per side, 25 fF on each output
    for frequency, o0, o90 in ((2.44e9, -0.077491 - 0.142878j, -0.150309 + 0.081654j),
                               (7.32e9, -0.140515 - 0.040231j, -0.024908 + 0.085925j)):
        values = model.passive_values(schematic, TT)
        outputs = model.filter_outputs(schematic, values, frequency, 150.0, 2j * math.pi * frequency * 25e-15)
        assert abs(outputs["o0"] - o0) < 2e-6
        assert abs(outputs["o90"] - o90) < 2e-6
        assert abs(outputs["o180"] + o0) < 2e-6


def test_mismatch_spread_is_the_kits(schematic):
    # rsil 1 um x 27.8 um: rsh 1.2 %um, w and l 0.01 um^1.5 each, drawn one
    # sigma off (gauss(1, 1, 1)); cap_cmim 1 %um over 7.895 um square
    generator = np.random.default_rng(5)
    units, capacitors = [], []
    for draw in range(200):
        values = model.passive_values(schematic, TT, generator)
        for element, parts in zip(schematic.elements, values.parts):
            for part, value in zip(element.parts, parts):
                if part.device == "rsil" and part.l > 20e-6:
                    units.append(value.body_ohm)
                elif part.device == "cap_cmim" and part.w > 7e-6:
                    capacitors.append(value.farad)
    units, capacitors = np.array(units), np.array(capacitors)
    w_um, l_um, weff_um = 1.01, 27.8, 1.02
    rsh = 1.2e-2 / math.sqrt(l_um * w_um)
    width = 0.01 / math.sqrt(l_um) / weff_um
    length = 0.01 / math.sqrt(w_um) / l_um
    nominal_ohm = 7.0 * l_um / weff_um
    assert units.std() / units.mean() == pytest.approx(math.sqrt(rsh ** 2 + width ** 2 + length ** 2), rel=0.05)
    assert units.mean() / nominal_ohm - 1 == pytest.approx(rsh - width + length, abs=2e-4)
    assert capacitors.std() / capacitors.mean() == pytest.approx(0.01 / 7.895, rel=0.05)


def test_wrong_corner_fails(schematic):
    with pytest.raises(model.ModelError, match="no corner nokit"):
        model.passive_values(schematic, "nokit")
    with pytest.raises(model.ModelError, match="no section .lib res_nokit"):
        model.passive_values(schematic, {**TT, "res": "nokit"})
    with pytest.raises(model.ModelError, match="no process corner"):
        model.passive_values(schematic, {**TT, "process": "nokit"})
    with pytest.raises(model.ModelError, match="needs a process and a temp"):
        model.passive_values(schematic, {"process": "tt"})


def test_missing_kit_fails(schematic, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(model.ModelError, match="no ihp-sg13g2 ngspice models"):
        model.passive_values(schematic, TT)


# Filter

def test_nodal_solve_gives_g2(schematic):
    r1, c1, r2, c2 = 1000.0, 94.7e-15, 1100.0, 49.4e-15
    parts = []
    for element in schematic.elements:
        if element.kind == "resistor":
            first_section = any(node in model.INPUTS for node in element.nodes)
            parts.append(tuple(model.ResistorUnit((r1 if first_section else r2) / 5, 0.0, 0.0)
                               for part in element.parts))
        else:
            capacitor = next(part for part in element.parts if part.device == "cap_cmim")
            farad = c1 if capacitor.w > 7e-6 else c2
            parts.append(tuple(model.Capacitor(farad, 0.0) if part.device == "cap_cmim"
                               else model.ResistorUnit(0.0, 0.0, 0.0) for part in element.parts))
    ideal = model.Values(parts)

    # I-only drive: F2 = I_out / I_in and H2 = Q_out / I_in
    for frequency in (0.3e9, 1.68e9, F_LO, 3 * F_LO, 20e9):
        outputs = model.filter_outputs(schematic, ideal, frequency, 0.0, 0.0)
        nodal = (outputs["o0"] - outputs["o180"]) + 1j * (outputs["o90"] - outputs["o270"])
        closed = model.g2(2 * math.pi * frequency, r1, c1, r2, c2)
        assert abs(nodal / closed - 1) < 1e-9


def test_values_of_another_filter_fail(schematic, nominal):
    with pytest.raises(model.ModelError):
        model.filter_outputs(schematic, model.Values(nominal.parts[:-1]), F_LO, 150.0, 0.0)


# Drivers, mixer and image rejection

def test_swapped_phases_give_negative_rejection(schematic):
    assert model.predict(schematic, TT, measured())["irr_db"] > 40
    swapped = model.read_filter(SCHEMATIC.replace(FILTER_LINE, "xfilter i_p i_n cm cm o0 o270 o180 o90 vss ppf2"))
    assert model.predict(swapped, TT, measured())["irr_db"] < -40


@pytest.mark.parametrize("dbc, finding_deg", [(-50, 0.35), (-44, 0.71)])
def test_third_harmonic_crossing_shift(dbc, finding_deg):
    # Finding 5 takes the harmonic at its level in the four phases, a
    # negative sequence. The worst case puts it in quadrature with the
    # fundamental at the crossings (psi = +/-90 deg), which gives 2 r rad.
    ratio = 10 ** (dbc / 20)
    fundamental = np.exp(-1j * np.radians([0, 90, 180, 270]))
    psi = np.arange(0, 360, 5)
    errors = []
    for angle in np.radians(psi):
        third = ratio * fundamental ** 3 * np.exp(1j * angle) * np.array([1, -1, 1, -1])
        shift = np.array([model.crossing_shift(one, three) for one, three in zip(fundamental, third)])
        errors.append(math.degrees(model.quadrature_error(np.angle(fundamental) - shift)))
    errors = np.abs(errors)
    assert errors.max() == pytest.approx(finding_deg, abs=0.02)
    assert psi[errors.argmax()] % 180 == 90


@pytest.mark.parametrize("dbc, finding_deg", [(-50, 0.35), (-44, 0.71)])
def test_third_harmonic_through_the_filter(schematic, nominal, dbc, finding_deg):
    # Through the unloaded kit filter from an ideal source, 3 f_lo's positive
    # sequence leaves at 0.92 of the fundamental's level: 0.335 and 0.669 deg
    # against the finding's 0.35 and 0.71, which take the harmonic's level at
    # the filter input. The worst a3 sits 90 deg off the fundamental at the
    # driver inputs, which is arg a3 = 110 or 290 deg at the filter input at
    # 2.44 GHz.
    inputs = dict(source_ohm=0.0, load_siemens=0.0)
    base = model.predict(schematic, TT, measured(**inputs), nominal)["phase_error_deg"]
    phases = np.arange(0, 360, 2)
    errors = np.array([model.predict(schematic, TT, measured(**inputs, buffer_a3=10 ** (dbc / 20) * np.exp(1j * math.radians(phase))),
                                     nominal)["phase_error_deg"] - base for phase in phases])

    one = model.filter_outputs(schematic, nominal, F_LO, 0.0, 0.0)
    three = model.filter_outputs(schematic, nominal, 3 * F_LO, 0.0, 0.0)
    positive = (three["o0"] - three["o180"] + 1j * (three["o90"] - three["o270"])) / 4
    fundamental = math.sqrt(abs(one["o0"]) * abs(one["o90"]))
    expected = math.degrees(2 * 10 ** (dbc / 20) * abs(positive) / fundamental)
    assert np.abs(errors).max() == pytest.approx(expected, rel=0.01)
    assert np.abs(errors).max() == pytest.approx(finding_deg, rel=0.07)
    assert phases[np.abs(errors).argmax()] % 180 == pytest.approx(110, abs=4)


def test_harmonic_term_switches_off(schematic, nominal):
    inputs = measured(buffer_a3=10 ** (-44 / 20) * 1j)
    with_term = model.predict(schematic, TT, inputs, nominal)
    without = model.predict(schematic, TT, inputs, nominal, harmonic=False)
    assert abs(with_term["phase_error_deg"] - without["phase_error_deg"]) > 0.2
    assert without["phase_error_deg"] == pytest.approx(without["filter_phase_error_deg"])


def test_driver_skew_and_ampm_move_the_phase(schematic, nominal):
    base = model.predict(schematic, TT, measured(), nominal)
    skewed = model.predict(schematic, TT, measured(driver_skew_deg=(0.0, 0.5, 0.0, 0.5)), nominal)
    assert skewed["phase_error_deg"] - base["phase_error_deg"] == pytest.approx(-0.5, abs=1e-9)

    # the Q phases are larger (0.44 dB), so with a positive AM-PM they switch earlier
    ampm = model.predict(schematic, TT, measured(driver_ampm_deg_per_db=3.0), nominal)
    assert base["amplitude_ratio_db"] == pytest.approx(0.44, abs=0.02)
    assert ampm["phase_error_deg"] - base["phase_error_deg"] == pytest.approx(-3.0 * base["amplitude_ratio_db"], abs=1e-9)


def test_shared_source_with_no_source_impedance_gives_k_one():
    assert model.shared_source_factor(150.0, 0.0) == 1.0
    for p_deg in (0.5, 1.5, -3.0):
        g, e = model.mixer_imbalance(math.radians(p_deg), 150.0, 0.0)
        assert g == pytest.approx(1.0, abs=1e-12)
        assert math.degrees(e) == pytest.approx(p_deg, abs=1e-12)


def test_shared_source_finding_4():
    # 150 ohm switches, 50 ohm per side: k = 1 + (4/pi) 50/200 = 1.32
    g, e = model.mixer_imbalance(math.radians(1.5), 150.0, 50.0)
    assert math.degrees(e) / 1.5 == pytest.approx(model.shared_source_factor(150.0, 50.0), rel=1e-3)
    assert model.image_rejection_db(g, e) == pytest.approx(35.4, abs=0.3)


def test_image_rejection_closed_form():
    assert model.image_rejection_db(1.0, math.radians(1.0)) == pytest.approx(41.18, abs=0.01)
    assert model.image_rejection_db(1.02, 0.0) == pytest.approx(40.09, abs=0.01)
    assert model.image_rejection_db(1.0, math.radians(179.0)) == pytest.approx(-41.18, abs=0.01)


def test_irr_draws_widen_with_driver_sigma(schematic):
    quiet = model.irr_draws(schematic, TT, measured(driver_sigma_deg=0.0), 200, 3)
    noisy = model.irr_draws(schematic, TT, measured(driver_sigma_deg=1.0), 200, 3)
    assert np.percentile(noisy, 5) < np.percentile(quiet, 5) - 5
    assert np.std(10 ** (-noisy / 20)) > 3 * np.std(10 ** (-quiet / 20))
    assert np.array_equal(quiet, model.irr_draws(schematic, TT, measured(driver_sigma_deg=0.0), 200, 3))


@pytest.mark.parametrize("changes", [dict(driver_skew_deg=(0.0, 1.0, 0.0)), dict(switch_ohm=0.0),
                                     dict(f_lo=float("nan")), dict(driver_sigma_deg=-1.0)])
def test_bad_measured_inputs_fail(changes):
    with pytest.raises(model.ModelError):
        measured(**changes)


def test_q_input_on_i_n_moves_the_model():
    # the miswiring of tests/faults/filter_q_input_on_i_n.patch
    wrong = SCHEMATIC.replace(FILTER_LINE, "xfilter i_p i_n i_n cm o0 o90 o180 o270 vss ppf2")
    assert wrong != SCHEMATIC
    inputs = measured(source_ohm=118 - 52j, driver_ampm_deg_per_db=3.5)
    right = model.predict(model.read_filter(SCHEMATIC), TT, inputs)
    faulty = model.predict(model.read_filter(wrong), TT, inputs)
    assert right["irr_db"] > 30 > faulty["irr_db"]
    assert abs(faulty["filter_phase_error_deg"]) > 1
