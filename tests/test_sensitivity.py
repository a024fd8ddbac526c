import pytest

from lna import sensitivity

GHZ = sensitivity.FREQUENCIES


def figures():
    found = {}
    for index, label in enumerate(("none", "HBT wcs", "HBT bcs", "85 C")):
        shift = (0.0, -0.63, 0.63, -0.25)[index]
        found[label] = {"code": 14 + index, "core_ma": 8.954,
                        "s21_db": {GHZ[0]: 6.54 + shift, GHZ[1]: 13.23 + shift, GHZ[2]: 10.88 + 1.35 * shift}}
    return found


def test_changes_are_against_the_unmoved_case():
    moved = sensitivity.changes(figures())
    assert moved["none"] == {frequency: 0.0 for frequency in GHZ}
    assert moved["HBT wcs"][GHZ[1]] == pytest.approx(-0.63)
    assert moved["HBT bcs"][GHZ[2]] == pytest.approx(0.8505)


def test_known_table_reads_back():
    text = sensitivity.table("tt", figures(), 0.1)
    assert "| HBT wcs | 15 | 8.954 | 5.91 | -0.63 | 12.60 | -0.63 | 10.03 | -0.85 |" in text
    found = sensitivity.read_table(text)
    assert found["85 C"]["s21_db"][GHZ[1]] == pytest.approx(12.98)
    assert found["85 C"]["change_db"][GHZ[1]] == pytest.approx(-0.25)
    assert found["none"]["code"] == 14


def test_both_orders_give_one_table():
    forward = figures()
    backward = dict(reversed(list(forward.items())))
    assert sensitivity.table("tt", forward, 0.1) == sensitivity.table("tt", backward, 0.1)

    text = sensitivity.table("tt", forward, 0.1).splitlines()
    rows = [line for line in text if line.startswith("| ") and not line.startswith("| Case")]
    swapped = text[:len(text) - len(rows)] + rows[::-1]
    assert sensitivity.read_table("\n".join(swapped)) == sensitivity.read_table("\n".join(text))


def test_cases_run_in_the_order_of_the_table():
    labels = [label for label, _ in sensitivity.CASES]
    assert labels[0] == sensitivity.BASE
    assert len(set(labels)) == len(labels) == 15
    assert len({sensitivity.folder_name(label) for label in labels}) == len(labels)


def replace_row(text, label, new):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(f"| {label} |"))
    lines[index] = new
    return "\n".join(lines)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("| Case |", "| Corner |"), "no sensitivity table header"),
    (lambda text: replace_row(text, "HBT wcs", "| HBT wcs | 15 | 8.954 | 5.91 | -0.63 | 12.60 |"), "unparsed"),
    (lambda text: replace_row(text, "HBT wcs", "| HBT wcs | 15 | 8.954 | 5.91 | -0.63 | 12.6O | -0.63 | 10.03 | -0.85 |"),
     "unparsed"),
    (lambda text: replace_row(text, "HBT wcs", "| HBT wcs | 15 | 8.954 | nan | -0.63 | 12.60 | -0.63 | 10.03 | -0.85 |"),
     "not finite"),
    (lambda text: replace_row(text, "HBT wcs", "| HBT worst | 15 | 8.954 | 5.91 | -0.63 | 12.60 | -0.63 | 10.03 | -0.85 |"),
     "unknown case"),
    (lambda text: replace_row(text, "HBT bcs", "| HBT wcs | 15 | 8.954 | 5.91 | -0.63 | 12.60 | -0.63 | 10.03 | -0.85 |"),
     "appears twice"),
    (lambda text: replace_row(text, "none", "| 85 C | 17 | 8.954 | 6.29 | -0.25 | 12.98 | -0.25 | 10.54 | -0.34 |"),
     "appears twice"),
])
def test_garbled_tables_fail(garble, message):
    text = sensitivity.table("tt", figures(), 0.1)
    with pytest.raises(ValueError, match=message):
        sensitivity.read_table(garble(text))


def test_missing_unmoved_case_fails():
    found = figures()
    del found["none"]
    with pytest.raises(ValueError, match="no unmoved case"):
        sensitivity.changes(found)
    text = sensitivity.table("tt", figures(), 0.1)
    lines = [line for line in text.splitlines() if not line.startswith("| none |")]
    with pytest.raises(ValueError, match="no unmoved case"):
        sensitivity.read_table("\n".join(lines))


def test_non_finite_figure_fails():
    found = figures()
    found["HBT wcs"]["s21_db"][GHZ[1]] = float("nan")
    with pytest.raises(ValueError, match="not finite|is nan"):
        sensitivity.changes(found)


def test_unknown_case_fails():
    found = figures()
    found["HBT typ"] = found.pop("HBT wcs")
    with pytest.raises(ValueError, match="unknown cases"):
        sensitivity.table("tt", found, 0.1)


def test_moved_corner_sections_are_checked(tmp_path):
    from lna.testbench import BenchError, standalone_corner

    with pytest.raises(BenchError, match="no hbt corner 'worst'"):
        standalone_corner(tmp_path, "tt", moves={"hbt": "worst"})
    with pytest.raises(BenchError, match="no kit corner"):
        standalone_corner(tmp_path, "tt", moves={"kit": "nokit"})
