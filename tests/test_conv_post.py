import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import conv_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def conversion(input_v, code, release=10.0, reset=13.7, settled=12.0, w1=0.2, w2_drift=0.1, w2_peak=0.4):
    return (f"conversion {input_v} {code} 1 {release} {reset} {settled} "
            f"{w1} {w1} {w2_drift} {w2_peak}\n")


def write(tmp_path, lines, supply="supply 95.0 0.2\n"):
    path = tmp_path / "conv_record.txt"
    path.write_text("".join(lines) + supply)
    return path


def ideal_lines():
    codes = {-0.6: -21504, 0.0: 0, 0.3: 10752, 0.6: 21504, 0.00036: 13}
    return [conversion(v, c) for v, c in codes.items()]


def test_ideal_codes_give_no_bow_and_half_a_code_of_error(tmp_path):
    result = conv_post.figures(*conv_post.read_record(write(tmp_path, ideal_lines())))
    assert result["bow_pct_fs"] == 0
    # 0.36 mV is 12.9 codes, so the ideal code 13 is 0.098 codes off
    assert result["error_pct_fs"] == pytest.approx(100 * 0.0975 / 64512, rel=1e-2)
    assert result["residue_codes"] == 13


def test_bow_is_the_third_against_the_midpoint(tmp_path):
    lines = [conversion(v, c) for v, c in {-0.6: -21504, 0.0: 10, 0.3: 10752 + 40, 0.6: 21504}.items()]
    result = conv_post.figures(*conv_post.read_record(write(tmp_path, lines)))
    # midpoint of 10 and 21504 is 10757; 10792 is 35 codes above it
    assert result["bow_pct_fs"] == pytest.approx(100 * 35 / 64512)
    assert result["error_pct_fs"] == pytest.approx(100 * 40 / 64512)


def test_a_swapped_sign_is_a_full_error(tmp_path):
    lines = [conversion(v, -c) for v, c in {-0.6: -21504, 0.0: 0, 0.3: 10752, 0.6: 21504}.items()]
    result = conv_post.figures(*conv_post.read_record(write(tmp_path, lines)))
    assert result["error_pct_fs"] == pytest.approx(100 * 43008 / 64512)


def test_a_code_off_by_a_factor_of_two_shows_in_the_error(tmp_path):
    lines = [conversion(v, c) for v, c in {-0.6: -21504, 0.0: 0, 0.3: 10752, 0.6: 43008}.items()]
    result = conv_post.figures(*conv_post.read_record(write(tmp_path, lines)))
    assert result["error_pct_fs"] == pytest.approx(100 * 21504 / 64512)
    assert result["bow_pct_fs"] == pytest.approx(100 * 10752 / 64512)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_start_and_margin_are_picked_in_either_order(tmp_path, order):
    pairs = [(13.7, 12.0), (14.2, 13.9)]
    first, second = (pairs[i] for i in order)
    lines = [conversion(-0.6, -21504, reset=first[0], settled=first[1]),
             conversion(0.0, 0), conversion(0.3, 10752),
             conversion(0.6, 21504, reset=second[0], settled=second[1])]
    result = conv_post.figures(*conv_post.read_record(write(tmp_path, lines)))
    assert result["start_us"] == pytest.approx(4.2)
    assert result["settle_margin_us"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [(0.9, 0.2), (0.2, 0.9)])
def test_worst_sequence_figures_are_picked_in_either_order(tmp_path, order):
    lines = [conversion(-0.6, -21504, w2_peak=order[0], w2_drift=order[1]),
             conversion(0.0, 0), conversion(0.3, 10752),
             conversion(0.6, 21504, w2_peak=order[1], w2_drift=order[0])]
    result = conv_post.figures(*conv_post.read_record(write(tmp_path, lines)))
    assert result["w2_peak_v"] == 0.9
    assert result["w2_drift_mv"] == 0.9


def test_a_conversion_without_ready_fails(tmp_path):
    lines = ideal_lines()
    lines[1] = lines[1].replace(" 1 10.0", " 0 10.0")
    with pytest.raises(conv_post.RecordError):
        conv_post.figures(*conv_post.read_record(write(tmp_path, lines)))


def test_a_missing_bow_point_fails(tmp_path):
    lines = [conversion(v, c) for v, c in {-0.6: -21504, 0.0: 0, 0.6: 21504}.items()]
    with pytest.raises(conv_post.RecordError):
        conv_post.figures(*conv_post.read_record(write(tmp_path, lines)))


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


def test_a_record_without_supply_fails(tmp_path):
    path = write(tmp_path, ideal_lines(), supply="")
    with pytest.raises(conv_post.RecordError):
        conv_post.read_record(path)
