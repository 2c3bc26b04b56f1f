import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings_table  # noqa: E402

LIMITS = {
    "tx_il": {"name": "tx_il", "max": 4.0, "unit": "dB"},
    "isolation": {"name": "isolation", "min": 18, "unit": "dB"},
    "window": {"name": "window", "min": -0.3, "max": 0.3, "unit": "mV"},
    "tx_il_stretch": {"name": "tx_il_stretch", "max": 3.0, "stretch": True},
}


def write_csv(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},dB,schematic\n" for r, w, v in rows))
    return path


def test_marks_only_values_outside(tmp_path):
    print("a max row, a min row and a two-sided row, each met at one corner and missed at the other")
    values = crossings_table.read_values([write_csv(tmp_path / "v.csv", [
        ("tx_il", "a", 3.9), ("tx_il", "b", 4.1),
        ("isolation", "a", 17.9), ("isolation", "b", 18.1),
        ("window", "a", -0.31), ("window", "b", 0.29),
        ("tx_il_stretch", "a", 3.9),
    ])])
    text, missed = crossings_table.table(LIMITS, values)
    assert missed == 3
    lines = text.splitlines()
    assert lines.index("     - 4.1 (missed)") > lines.index("   * - tx_il")
    assert "     - 3.9" in lines
    assert "     - 17.9 (missed)" in lines
    assert "     - 18.1" in lines
    assert "     - -0.31 (missed)" in lines
    assert "tx_il_stretch" not in text


def test_corner_not_run(tmp_path):
    values = crossings_table.read_values([write_csv(tmp_path / "v.csv", [("tx_il", "a", 3.0), ("isolation", "b", 20)])])
    text, missed = crossings_table.table(LIMITS, values)
    assert missed == 0
    assert text.count("not run") == 2


def test_missing_and_garbled(tmp_path):
    with pytest.raises(crossings_table.TableError, match="missing"):
        crossings_table.read_values([tmp_path / "none.csv"])
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit\ntx_il,a,fast,dB\n")
    with pytest.raises(crossings_table.TableError, match="not a number"):
        crossings_table.read_values([bad])
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(crossings_table.TableError, match="not a values table"):
        crossings_table.read_values([bad])
    values = crossings_table.read_values([write_csv(tmp_path / "v.csv", [("unknown", "a", 1.0)])])
    with pytest.raises(crossings_table.TableError, match="no limit"):
        crossings_table.table(LIMITS, values)


def test_limits_follow_includes(tmp_path):
    (tmp_path / "base.toml").write_text('[[spec]]\nname = "tx_il"\nfigure = "s.x"\nmax = 4.0\n')
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path / "base.toml"}"\n[[spec]]\nname = "own"\nfigure = "s.y"\nmin = 1\n')
    limits = crossings_table.read_limits(tmp_path / "top.toml")
    assert limits["tx_il"]["max"] == 4.0
    assert limits["own"]["min"] == 1
    with pytest.raises(crossings_table.TableError, match="missing"):
        crossings_table.read_limits(tmp_path / "none.toml")
