import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, CONT, METAL1, METAL2, PSD, NWELL, TOPMETAL2 = (1, 0), (6, 0), (8, 0), (10, 0), (14, 0), (31, 0), (134, 0)


def python_with_klayout():
    # rules.py needs KLayout's module, which only the machine's $PYTHON_EXE carries
    executable = os.environ.get("PYTHON_EXE")
    assert executable, "PYTHON_EXE is not set; it names the interpreter with the klayout module"
    return executable


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def nplus(cell, x0, y0, x1, y1):
    rect(cell, ACTIV, x0, y0, x1, y1)


def tie(cell, x0, y0, x1, y1):
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    rect(cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    rect(cell, METAL1, cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)


def write(tmp_path, draw):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    draw(cell)
    path = tmp_path / "test.gds"
    library.write_gds(str(path))
    return path


def run(path):
    return subprocess.run([python_with_klayout(), str(SCRIPT), str(path)],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert set(found) == {"lub_max_um", "wide_space_violations"}, result.stdout
    return float(found["lub_max_um"]), int(found["wide_space_violations"])


def measure(tmp_path, draw):
    return figures(run(write(tmp_path, draw)))


def with_tie_far_away(draw_metal):
    def draw(cell):
        nplus(cell, 100, 100, 101, 101)
        tie(cell, 103, 100, 104, 101)
        draw_metal(cell)
    return draw


# LU.b

def test_tie_25_um_from_far_edge(tmp_path):
    def draw(cell):
        nplus(cell, 0, 0, 2, 1)
        tie(cell, 25, 0, 26, 1)
    distance, _ = measure(tmp_path, draw)
    assert distance == pytest.approx(25.0, abs=0.005)


@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("near_side", ["left", "right"])
def test_nearer_tie_wins_on_either_side_in_either_order(tmp_path, near_first, near_side):
    # N+ spans x = 0..2; the nearer tie is 10 um from one end, the farther 25 um from the other
    if near_side == "left":
        near, far = (-11, -10), (27, 28)      # worst point x = 2: 12 um to the near tie
    else:
        near, far = (12, 13), (-26, -25)      # worst point x = 0: 12 um to the near tie

    def draw(cell):
        nplus(cell, 0, 0, 2, 1)
        for x0, x1 in ([near, far] if near_first else [far, near]):
            tie(cell, x0, 0, x1, 1)
    distance, _ = measure(tmp_path, draw)
    assert distance == pytest.approx(12.0, abs=0.005)


@pytest.mark.parametrize("far_first", [True, False])
def test_farthest_of_several_nplus_areas_counts(tmp_path, far_first):
    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        areas = [(15, 16), (5, 6)] if far_first else [(5, 6), (15, 16)]
        for x0, x1 in areas:
            nplus(cell, x0, 0, x1, 1)
    distance, _ = measure(tmp_path, draw)
    assert distance == pytest.approx(15.0, abs=0.005)


def test_distance_is_euclidean_at_a_corner(tmp_path):
    def draw(cell):
        nplus(cell, 0, 0, 1, 1)
        tie(cell, 5, 5, 6, 6)
    distance, _ = measure(tmp_path, draw)
    assert distance == pytest.approx(5 * 2 ** 0.5, abs=0.005)


def test_nwell_hides_active_from_the_rule(tmp_path):
    def draw(cell):
        nplus(cell, 0, 0, 1, 1)
        nplus(cell, 40, 0, 41, 1)
        rect(cell, NWELL, 39, -1, 42, 2)
        tie(cell, 3, 0, 4, 1)
    distance, _ = measure(tmp_path, draw)
    assert distance == pytest.approx(3.0, abs=0.005)


def test_tie_without_contact_does_not_count(tmp_path):
    def draw(cell):
        nplus(cell, 0, 0, 1, 1)
        tie(cell, 30, 0, 31, 1)
        rect(cell, ACTIV, 3, 0, 4, 1)
        rect(cell, PSD, 2.9, -0.1, 4.1, 1.1)
    distance, _ = measure(tmp_path, draw)
    assert distance == pytest.approx(30.0, abs=0.005)


def test_no_tie_fails(tmp_path):
    result = run(write(tmp_path, lambda cell: nplus(cell, 0, 0, 1, 1)))
    assert result.returncode != 0 and "=" not in result.stdout
    assert "no substrate tie" in result.stderr


def test_no_nplus_fails(tmp_path):
    result = run(write(tmp_path, lambda cell: tie(cell, 0, 0, 1, 1)))
    assert result.returncode != 0 and "=" not in result.stdout


# wide-line spacing

def wide_pair(layer, width, space, run=2.0, neighbour_width=0.2):
    def draw(cell):
        rect(cell, layer, 0, 0, run, width)
        rect(cell, layer, 0, width + space, run, width + space + neighbour_width)
    return with_tie_far_away(draw)


def test_wide_metal1_neighbour_at_020_is_one_violation(tmp_path):
    _, violations = measure(tmp_path, wide_pair(METAL1, 0.5, 0.20))
    assert violations == 1


def test_wide_metal1_neighbour_at_022_passes(tmp_path):
    _, violations = measure(tmp_path, wide_pair(METAL1, 0.5, 0.22))
    assert violations == 0


def test_narrow_metal1_pair_at_020_passes(tmp_path):
    _, violations = measure(tmp_path, wide_pair(METAL1, 0.2, 0.20))
    assert violations == 0


def test_short_parallel_run_passes(tmp_path):
    _, violations = measure(tmp_path, wide_pair(METAL1, 0.5, 0.20, run=0.9))
    assert violations == 0


def test_two_wide_lines_count_once(tmp_path):
    _, violations = measure(tmp_path, wide_pair(METAL1, 0.5, 0.20, neighbour_width=0.5))
    assert violations == 1


def test_each_violation_counts(tmp_path):
    def draw(cell):
        for y in (0, 5):
            rect(cell, METAL1, 0, y, 2, y + 0.5)
            rect(cell, METAL1, 0, y + 0.7, 2, y + 0.9)
    _, violations = measure(tmp_path, with_tie_far_away(draw))
    assert violations == 2


def test_metal2_needs_024(tmp_path):
    _, violations = measure(tmp_path, wide_pair(METAL2, 0.5, 0.22))
    assert violations == 1
    _, violations = measure(tmp_path, wide_pair(METAL2, 0.5, 0.24))
    assert violations == 0


def test_very_wide_metal1_needs_060(tmp_path):
    _, violations = measure(tmp_path, wide_pair(METAL1, 11.0, 0.5, run=12.0))
    assert violations == 1
    _, violations = measure(tmp_path, wide_pair(METAL1, 11.0, 0.6, run=12.0))
    assert violations == 0


def test_wide_topmetal2_needs_5_um_over_a_long_run(tmp_path):
    _, violations = measure(tmp_path, wide_pair(TOPMETAL2, 6.0, 4.0, run=60.0, neighbour_width=2.0))
    assert violations == 1
    _, violations = measure(tmp_path, wide_pair(TOPMETAL2, 6.0, 4.0, run=45.0, neighbour_width=2.0))
    assert violations == 0


# broken input

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0 and "=" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 10)
    result = run(path)
    assert result.returncode != 0 and "=" not in result.stdout


# several files: the worst distance and the sum of violations

def two_files(tmp_path):
    near, far = tmp_path / "near", tmp_path / "far"
    near.mkdir()
    far.mkdir()

    def close(cell):
        nplus(cell, 0, 0, 1, 1)
        tie(cell, 4, 0, 5, 1)

    def distant(cell):
        nplus(cell, 0, 0, 1, 1)
        tie(cell, 12, 0, 13, 1)
        wide_pair(METAL2, 0.5, 0.2)(cell)

    return write(near, close), write(far, distant)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_several_files_in_either_order(tmp_path, reverse):
    paths = list(two_files(tmp_path))
    if reverse:
        paths.reverse()
    result = subprocess.run([python_with_klayout(), str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    distance, violations = figures(result)
    assert distance == pytest.approx(12.0, abs=0.005)
    assert violations == 1


def test_one_bad_file_among_several_fails(tmp_path):
    good, _ = two_files(tmp_path)
    result = subprocess.run([python_with_klayout(), str(SCRIPT), str(good), str(tmp_path / "missing.gds")],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert result.returncode != 0 and "=" not in result.stdout
