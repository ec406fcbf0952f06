import pytest

from threshager.characterise import interpolate

ROWS = [0.1, 0.2, 0.5]
COLUMNS = [1.0, 2.0, 4.0]
# every corner differs, and each row and column has its own slope
TABLE = [
    [1.0, 3.0, 8.0],
    [2.0, 5.0, 11.0],
    [4.0, 9.0, 21.0],
]


def hand(x, y, i, j):
    sx = (x - ROWS[i]) / (ROWS[i + 1] - ROWS[i])
    sy = (y - COLUMNS[j]) / (COLUMNS[j + 1] - COLUMNS[j])
    a, b, c, d = TABLE[i][j], TABLE[i][j + 1], TABLE[i + 1][j], TABLE[i + 1][j + 1]
    return (1 - sx) * (1 - sy) * a + (1 - sx) * sy * b + sx * (1 - sy) * c + sx * sy * d


def test_on_the_grid():
    for i, x in enumerate(ROWS):
        for j, y in enumerate(COLUMNS):
            assert interpolate.bilinear(ROWS, COLUMNS, TABLE, x, y) == TABLE[i][j]


def test_off_the_grid_in_both_axes():
    # 0.13 and 1.7 lie in the first intervals; by hand: sx = 0.3, sy = 0.7
    value = interpolate.bilinear(ROWS, COLUMNS, TABLE, 0.13, 1.7)
    assert value == pytest.approx(0.7 * 0.3 * 1.0 + 0.7 * 0.7 * 3.0 + 0.3 * 0.3 * 2.0 + 0.3 * 0.7 * 5.0)
    assert value == pytest.approx(hand(0.13, 1.7, 0, 0))


def test_last_interval_in_both_axes():
    # sx = (0.35 - 0.2) / 0.3 = 0.5, sy = (3.5 - 2) / 2 = 0.75
    value = interpolate.bilinear(ROWS, COLUMNS, TABLE, 0.35, 3.5)
    assert value == pytest.approx(0.5 * 0.25 * 5.0 + 0.5 * 0.75 * 11.0 + 0.5 * 0.25 * 9.0 + 0.5 * 0.75 * 21.0)


def test_axes_are_not_swapped():
    # a table transposed by mistake gives a different value here
    assert interpolate.bilinear(ROWS, COLUMNS, TABLE, 0.2, 4.0) == 11.0
    assert interpolate.bilinear(ROWS, COLUMNS, TABLE, 0.5, 2.0) == 9.0


def test_linear_beyond_the_last_index():
    # OpenSTA extends the last interval's slope
    value = interpolate.bilinear(ROWS, COLUMNS, TABLE, 0.8, 4.0)
    assert value == pytest.approx(21.0 + (21.0 - 11.0) / 0.3 * 0.3)
    value = interpolate.bilinear(ROWS, COLUMNS, TABLE, 0.05, 1.0)
    assert value == pytest.approx(1.0 - (2.0 - 1.0) / 0.1 * 0.05)


def test_one_axis():
    assert interpolate.linear([1.0, 2.0, 4.0], [10.0, 20.0, 30.0], 3.0) == pytest.approx(25.0)


@pytest.mark.parametrize("rows, columns, table", [
    ([0.1, 0.1, 0.5], COLUMNS, TABLE),
    ([0.5, 0.2, 0.1], COLUMNS, TABLE),
    (ROWS, COLUMNS, TABLE[:2]),
    (ROWS, COLUMNS, [row[:2] for row in TABLE]),
    ([0.1], [1.0], [[1.0]]),
])
def test_garbled_tables_are_refused(rows, columns, table):
    with pytest.raises(interpolate.TableError):
        interpolate.bilinear(rows, columns, table, 0.2, 2.0)
