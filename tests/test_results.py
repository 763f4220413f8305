import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import results  # noqa: E402

MAX_ROW = {"name": "shift", "max": 5}
MIN_ROW = {"name": "margin", "min": 45}


def records(name, values, corner="ss"):
    return {(name, f"{corner} sample {index + 1}"): (str(value), "schematic") for index, value in enumerate(values)}


def test_worst_sample_of_a_max_row_in_both_orders():
    for values in ([0.5, 9.96, 1.2], [9.96, 1.2, 0.5]):
        picked = results.corner_values(records("shift", values), [MAX_ROW])
        assert float(picked[("shift", "ss")][0]) == pytest.approx(9.96)


def test_worst_sample_of_a_min_row_in_both_orders():
    for values in ([50.1, 47.7, 52.0], [52.0, 50.1, 47.7]):
        picked = results.corner_values(records("margin", values, "ff"), [MIN_ROW])
        assert float(picked[("margin", "ff")][0]) == pytest.approx(47.7)


def test_corner_figures_and_statistics_keep_their_corner():
    found = {("gain", "tt"): ("160.4", "extraction"), ("spread", "ss, sigma/mean of 30 samples"): ("0.011", "x")}
    picked = results.corner_values(found, [])
    assert picked[("gain", "tt")][0] == "160.4"
    assert picked[("spread", "ss")][0] == "0.011"


def test_garbled_sample_place_fails():
    with pytest.raises(SystemExit):
        results.corner_values({("shift", "ss sample x"): ("1.0", "schematic")}, [MAX_ROW])


def test_garbled_sample_value_fails():
    with pytest.raises(ValueError):
        results.corner_values({("shift", "ss sample 1"): ("n/a", "schematic")}, [MAX_ROW])


def test_samples_of_an_unknown_row_fail():
    with pytest.raises(SystemExit):
        results.corner_values(records("other", [1.0, 2.0]), [MAX_ROW])
