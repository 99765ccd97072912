# gm/ID sizing tests

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sizing"))
import gmid  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("ohms", [10e3, 47e3])
def test_resistor_noise_gives_one_over_r(ohms):
    # run a resistor through the sweep deck, parser and noise split at -20 C
    name = f"r{int(ohms / 1e3)}k"
    devices = [(name, "resistor", f"r_{name} d_{name} 0 {ohms:g}")]
    deck = gmid.write_deck(("", 1.8, -20.0), devices, [0.5, 0.6])
    points, spectra, frequency = gmid.parse_log(gmid.run_ngspice(deck))
    print(f"resistor {ohms:g} ohm: {len(spectra)} spectra")

    for vgs in (0.5, 0.6):
        thermal = gmid.thermal_density(frequency, spectra[(name, vgs)])
        assert gmid.gamma_gm(thermal, -20.0) == pytest.approx(1 / ohms, rel=0.02)
        assert gmid.corner_frequency(frequency, spectra[(name, vgs)]) is None
        assert points[(name, vgs)]["id"] == pytest.approx(0.9 / ohms, rel=1e-3)


@pytest.mark.parametrize("exponent", [0.84, 1.0])
def test_flicker_corner_of_a_known_spectrum(exponent):
    # build S = T + F / f**ef with a rise at the top of the span, as long devices show
    frequency = [10 ** (step / 10) for step in range(101)]
    thermal, coefficient = 3e-24, 1e-17
    density = [float(f"{thermal + coefficient / f ** exponent + 1e-45 * f ** 2:.5e}") for f in frequency]

    found = gmid.split_spectrum(frequency, density)
    assert found[0] == pytest.approx(thermal, rel=0.01)
    assert found[2] == pytest.approx(exponent, rel=0.01)
    expected = (coefficient / thermal) ** (1 / exponent)
    assert gmid.corner_frequency(frequency, density) == pytest.approx(expected, rel=0.02)


def test_spectrum_without_floor_fails():
    frequency = [10 ** (step / 10) for step in range(41)]
    with pytest.raises(gmid.SweepError):
        gmid.split_spectrum(frequency, [1e-20] * 40 + [float("nan")])
    with pytest.raises(gmid.SweepError):
        gmid.split_spectrum(frequency, [1e-20] * 40 + [-1e-20])


def test_k_factor_of_lecture_example():
    # VDD 1.2 V, gamma_n = gamma_p, (gm/ID)1 = 7 S/A
    assert gmid.k_factor(1.2, 7.0, 10.0, 0.8, 0.8) == pytest.approx(0.5102041 / 2.4285714, rel=1e-6)
    assert gmid.k_factor(1.2, 7.0, 2.0, 0.8, 0.8) == 0.0

    # compare the grid optimum with the root of H g^2 - 6 g - 4 g1 = 0, H = VDD - 2/g1
    headroom = 1.2 - 2 / 7
    optimum = (6 + math.sqrt(36 + 16 * headroom * 7)) / (2 * headroom)
    assert optimum == pytest.approx(9.715, abs=0.001)
    candidates = [step / 100 for step in range(300, 2500)]
    scores = [gmid.k_factor(1.2, 7.0, value, 0.8, 0.8) for value in candidates]
    print(f"K optimum {gmid.best(candidates, scores):.2f} S/A, analytic {optimum:.3f} S/A")
    assert gmid.best(candidates, scores) == pytest.approx(optimum, abs=0.01)


def test_cascodes_reduce_k():
    assert gmid.k_factor(1.7, 21.0, 11.0, 1.6, 0.9, 0.2) < gmid.k_factor(1.7, 21.0, 11.0, 1.6, 0.9)


@pytest.mark.parametrize("scores, chosen", [([1.0, 3.0, 2.0], "b"), ([2.0, 3.0, 1.0], "b"),
                                            ([3.0, 1.0, 2.0], "a"), ([2.0, 1.0, 3.0], "c")])
def test_best_picks_the_largest_in_either_order(scores, chosen):
    assert gmid.best(["a", "b", "c"], scores) == chosen


def test_best_refuses_bad_scores():
    with pytest.raises(gmid.SweepError):
        gmid.best([], [])
    with pytest.raises(gmid.SweepError):
        gmid.best(["a", "b"], [1.0, float("nan")])


def test_good_sweep_reads():
    rows = gmid.read_sweep(os.path.join(CASES, "gmid_good.csv"))
    assert [row["vgs"] for row in rows] == [1.3, 1.325]
    assert math.isnan(rows[1]["fco"])


def test_missing_sweep_fails():
    with pytest.raises(gmid.SweepError, match="not found"):
        gmid.read_sweep(os.path.join(CASES, "gmid_absent.csv"))


@pytest.mark.parametrize("case", ["gmid_unparsed.csv", "gmid_nan.csv", "gmid_missing_column.csv",
                                  "gmid_short_row.csv"])
def test_garbled_sweep_fails(case):
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(os.path.join(CASES, case))


def test_garbled_ngspice_output_fails():
    with pytest.raises(gmid.SweepError):
        gmid.parse_log("FREQ 1 10 100\nNOISE n1 0.5 1e-12 1e-12\n")
    with pytest.raises(gmid.SweepError):
        gmid.parse_log("FREQ 1 10\nNOISE n1 0.5 1e-12 oops\n")
    with pytest.raises(gmid.SweepError):
        gmid.parse_log("OP n1 0.5 1e-6 1e-5 1e-8 0.1\n")


def test_interpolation_outside_the_sweep_fails():
    rows = gmid.read_sweep(os.path.join(CASES, "gmid_good.csv"))
    assert gmid.interpolate(rows, "gm_id", 8.19, "id_w") == pytest.approx(0.5255, rel=1e-3)
    with pytest.raises(gmid.SweepError):
        gmid.interpolate(rows, "gm_id", 12.0, "id_w")
