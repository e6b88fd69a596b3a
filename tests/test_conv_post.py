import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import conv_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def conversion(input_v, code, start=3.7, margin=1.7, w1=0.2, w2_drift=0.1, w2_peak=0.4, idd=95.0, idd_pd=0.2):
    return (f"conversion {input_v} {code} 1 {start} {margin} 2.0 3 "
            f"{w1} {w1} {w2_drift} {w2_peak} {idd} {idd_pd}\n")


def write(tmp_path, lines):
    path = tmp_path / "conv_record.txt"
    path.write_text("".join(lines))
    return path


def ideal_lines():
    codes = {-0.6: -21504, 0.0: 0, 0.3: 10752, 0.6: 21504, 0.00036: 13}
    return [conversion(v, c) for v, c in codes.items()]


def test_ideal_codes_give_no_bow_and_a_tenth_of_a_code_of_range_error(tmp_path):
    result = conv_post.figures(conv_post.read_record(write(tmp_path, ideal_lines())), bow=True)
    assert result["bow_pct_fs"] == 0
    # the function inputs sit on whole codes; 0.36 mV is 12.9 codes, so the ideal code 13 is 0.098
    # codes off, which only the range error holds
    assert result["error_pct_fs"] == pytest.approx(0, abs=1e-9)
    assert result["error_range_pct_fs"] == pytest.approx(100 * 0.0975 / 64512, rel=1e-2)
    assert result["residue_codes"] == 13


def test_the_function_error_leaves_out_the_range_ends(tmp_path):
    codes = {-0.8: -28672 - 300, -0.6: -21504, 0.0: 0, 0.3: 10752 + 20, 0.6: 21504, 0.8: 28672}
    result = conv_post.figures(conv_post.read_record(write(tmp_path, [conversion(v, c) for v, c in codes.items()])),
                               bow=True)
    assert result["error_pct_fs"] == pytest.approx(100 * 20 / 64512)
    assert result["error_range_pct_fs"] == pytest.approx(100 * 300 / 64512)


def test_bow_is_the_third_against_the_midpoint(tmp_path):
    lines = [conversion(v, c) for v, c in {-0.6: -21504, 0.0: 10, 0.3: 10752 + 40, 0.6: 21504}.items()]
    result = conv_post.figures(conv_post.read_record(write(tmp_path, lines)), bow=True)
    # midpoint of 10 and 21504 is 10757; 10792 is 35 codes above it
    assert result["bow_pct_fs"] == pytest.approx(100 * 35 / 64512)
    assert result["error_pct_fs"] == pytest.approx(100 * 40 / 64512)


def test_a_swapped_sign_is_a_full_error(tmp_path):
    lines = [conversion(v, -c) for v, c in {-0.6: -21504, 0.0: 0, 0.3: 10752, 0.6: 21504}.items()]
    result = conv_post.figures(conv_post.read_record(write(tmp_path, lines)), bow=True)
    assert result["error_pct_fs"] == pytest.approx(100 * 43008 / 64512)


def test_a_code_off_by_a_factor_of_two_shows_in_the_error(tmp_path):
    lines = [conversion(v, c) for v, c in {-0.6: -21504, 0.0: 0, 0.3: 10752, 0.6: 43008}.items()]
    result = conv_post.figures(conv_post.read_record(write(tmp_path, lines)), bow=True)
    assert result["error_pct_fs"] == pytest.approx(100 * 21504 / 64512)
    assert result["bow_pct_fs"] == pytest.approx(100 * 10752 / 64512)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_start_and_margin_are_picked_in_either_order(tmp_path, order):
    pairs = [(3.7, 1.7), (4.2, 0.3)]
    first, second = (pairs[i] for i in order)
    lines = [conversion(-0.6, -21504, start=first[0], margin=first[1]),
             conversion(0.0, 0), conversion(0.3, 10752),
             conversion(0.6, 21504, start=second[0], margin=second[1])]
    result = conv_post.figures(conv_post.read_record(write(tmp_path, lines)), bow=True)
    assert result["start_us"] == pytest.approx(4.2)
    assert result["settle_margin_us"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_supply_currents_are_picked_in_either_order(tmp_path, order):
    pairs = [(95.0, 0.2), (101.0, 0.4)]
    first, second = (pairs[i] for i in order)
    lines = [conversion(-0.6, -21504, idd=first[0], idd_pd=first[1]), conversion(0.0, 0),
             conversion(0.3, 10752), conversion(0.6, 21504, idd=second[0], idd_pd=second[1])]
    result = conv_post.figures(conv_post.read_record(write(tmp_path, lines)), bow=True)
    assert result["idd_active_ua"] == pytest.approx(101.0)
    assert result["idd_pd_ua"] == pytest.approx(0.4)


@pytest.mark.parametrize("order", [(0.9, 0.2), (0.2, 0.9)])
def test_worst_sequence_figures_are_picked_in_either_order(tmp_path, order):
    lines = [conversion(-0.6, -21504, w2_peak=order[0], w2_drift=order[1]),
             conversion(0.0, 0), conversion(0.3, 10752),
             conversion(0.6, 21504, w2_peak=order[1], w2_drift=order[0])]
    result = conv_post.figures(conv_post.read_record(write(tmp_path, lines)), bow=True)
    assert result["w2_peak_v"] == 0.9
    assert result["w2_drift_mv"] == 0.9


def test_a_conversion_without_ready_fails(tmp_path):
    lines = ideal_lines()
    lines[1] = lines[1].replace(" 1 3.7", " 0 3.7")
    with pytest.raises(conv_post.RecordError):
        conv_post.figures(conv_post.read_record(write(tmp_path, lines)), bow=True)


def test_a_missing_bow_point_fails(tmp_path):
    lines = [conversion(v, c) for v, c in {-0.6: -21504, 0.0: 0, 0.3: 10752}.items()]
    with pytest.raises(conv_post.RecordError):
        conv_post.figures(conv_post.read_record(write(tmp_path, lines)), bow=True)


def test_a_range_record_has_no_bow_but_its_residue(tmp_path):
    lines = [conversion(v, c) for v, c in {-0.8: -28672, 0.0: 2, 0.00036: 15, 0.8: 28672}.items()]
    result = conv_post.figures(conv_post.read_record(write(tmp_path, lines)))
    assert "bow_pct_fs" not in result
    assert result["residue_codes"] == 13
    assert result["error_pct_fs"] == pytest.approx(100 * 2 / 64512)


def test_the_garbled_record_fails():
    path = CASES / "conv_record_garbled.txt"
    result = subprocess.run([sys.executable, str(Path(conv_post.__file__)), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_a_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, str(Path(conv_post.__file__)),
                             str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert result.returncode != 0


def test_an_empty_record_fails(tmp_path):
    with pytest.raises(conv_post.RecordError):
        conv_post.read_record(write(tmp_path, []))


def test_a_line_with_a_field_missing_fails(tmp_path):
    lines = ideal_lines()
    lines[2] = lines[2].rsplit(" ", 1)[0] + "\n"
    with pytest.raises(conv_post.RecordError):
        conv_post.read_record(write(tmp_path, lines))


@pytest.mark.parametrize("swap", [False, True])
def test_the_agreement_is_the_worse_end_after_the_zero_codes(swap):
    transistor = {-0.6: -21442, 0.0: 36, 0.6: 21511}
    # offsets of 5 and -12 codes at the ends, once the model's zero code of 16 is taken off
    model = {-0.6: -21442 - 20 + 5, 0.0: 16, 0.6: 21511 - 20 - 12}
    if swap:
        model = {-0.6: -21442 - 20 - 12, 0.0: 16, 0.6: 21511 - 20 + 5}
    assert conv_post.agreement_pct_fs(transistor, model) == pytest.approx(100 * 12 / 64512)


def test_an_agreement_with_the_sign_swapped_is_large():
    transistor = {-0.6: -21504, 0.0: 0, 0.6: 21504}
    model = {-0.6: 21504, 0.0: 0, 0.6: -21504}
    assert conv_post.agreement_pct_fs(transistor, model) == pytest.approx(100 * 43008 / 64512)


def test_an_agreement_without_a_code_fails():
    with pytest.raises(conv_post.RecordError):
        conv_post.agreement_pct_fs({-0.6: -21504, 0.0: 0}, {-0.6: -21504, 0.0: 0, 0.6: 21504})
