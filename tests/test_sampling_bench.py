import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sampling  # noqa: E402


def test_codes_round_each_node_to_its_own_code():
    assert sampling.codes({"vptat": 0.5164, "vbe": 0.7040}, 1.0) == (529, 721)
    assert sampling.codes({"vptat": 0.7040, "vbe": 0.5164}, 1.0) == (721, 529)


def test_codes_follow_the_reference():
    assert sampling.codes({"vptat": 0.5, "vbe": 0.25}, 2.0) == (256, 128)


def test_codes_round_half_an_lsb_up():
    lsb = 1.0 / 1024
    assert sampling.codes({"vptat": 100.5 * lsb, "vbe": 100.49 * lsb}, 1.0) == (101, 100)


def test_missing_node_fails():
    with pytest.raises(KeyError):
        sampling.codes({"vptat": 0.5}, 1.0)


def test_figures_are_read_from_the_deck_output():
    text = "code_ptat = 1\nsampled_error_lsb = 0.15\nnoise\nptat_error_lsb = -0.2\n"
    assert sampling.FIGURE.findall(text) == [("code_ptat", "1"), ("sampled_error_lsb", "0.15"),
                                              ("ptat_error_lsb", "-0.2")]
