import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet_table as dt  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_least_typical_greatest_in_either_order(tmp_path):
    config = write(tmp_path, "c.toml", '[[spec]]\nname = "acc"\nabout = "error"\nfigure = "x.y"\n'
                   'max = 24\nunit = "mV"\n')
    rows = ("typical vdd=1.1,5.0,mV,schematic\nslow vdd=1.1,12.0,mV,schematic\n"
            "typical vdd=1.8,7.0,mV,schematic\nfast vdd=1.8,3.0,mV,schematic\n")
    for order in (rows, "".join(reversed(rows.splitlines(True)))):
        values = write(tmp_path, "v.csv", "row,where,value,unit,netlist\n"
                       + "".join("acc," + line for line in order.splitlines(True)))
        text = dt.table(dt.read_values(values), dt.read_specs(config))
        assert "| acc | error | 3 | 5 to 7 | 12 | ≤ 24 | mV | 4 |" in text


def test_no_typical_point_and_min_limit(tmp_path):
    config = write(tmp_path, "c.toml", '[[spec]]\nname = "pm"\nabout = "margin"\nfigure = "p.q"\n'
                   'min = 45\nunit = "deg"\n')
    values = write(tmp_path, "v.csv", "row,where,value,unit,netlist\npm,slow,50,deg,x\n"
                   "pm,fast,60,deg,x\n")
    text = dt.table(dt.read_values(values), dt.read_specs(config))
    assert "| pm | margin | 50 | not run | 60 | ≥ 45 | deg | 2 |" in text


def test_garbled_or_unknown_rows_fail(tmp_path):
    config = write(tmp_path, "c.toml", '[[spec]]\nname = "acc"\nfigure = "x.y"\nmax = 1\n')
    bad = write(tmp_path, "bad.csv", "row,where,value,unit,netlist\nacc,typical,n/a,mV,x\n")
    with pytest.raises(dt.TableError):
        dt.read_values(bad)
    other = write(tmp_path, "other.csv", "row,where,value,unit,netlist\nzzz,typical,1,mV,x\n")
    with pytest.raises(dt.TableError):
        dt.table(dt.read_values(other), dt.read_specs(config))
    assert dt.main([str(tmp_path / "absent.csv"), "--config", config]) == 1
    empty = write(tmp_path, "empty.csv", "")
    with pytest.raises(dt.TableError):
        dt.read_values(empty)
