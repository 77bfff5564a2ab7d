#-------------------------------------------------------------------------------
# test_plots.py  Readers of the datasheet plot script
#-------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

CORNERS = ["tt", "ss_hot"]

WRDATA = """ frequency      gain_db        s11_db
 2.3000000e+09  1.9613902e+01 -1.3536612e+01
 2.4000000e+09  2.0633264e+01 -2.0478281e+01
 2.5000000e+09  2.0995824e+01 -2.3519157e+01
"""

VALUES = """row,where,value,unit,netlist
tx_il,tt,0.912356,dB,schematic
tx_il,ss_hot,1.15199,dB,schematic
tx_il,ss_hot temp=125 vddh=3.6,1.4,dB,schematic
main_tx,tt,0.910067,dB,schematic
main_tx,tt,0.910066,dB,schematic
main_tx,ss_hot,1.15172,dB,schematic
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


#--- wrdata --------------------------------------------------------------------

def test_wrdata_columns_by_name(tmp_path):
    data = plots.read_wrdata(write(tmp_path, "ac.dat", WRDATA), ["s11_db"])
    assert sorted(data) == ["frequency", "s11_db"]
    assert data["frequency"] == pytest.approx([2.3e9, 2.4e9, 2.5e9])
    assert data["s11_db"][1] == pytest.approx(-20.478281)
    assert np.argmin(data["s11_db"]) == 2


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="no data file"):
        plots.read_wrdata(tmp_path / "absent.dat", ["gain_db"])


@pytest.mark.parametrize("text, says", [
    (WRDATA.replace("2.0633264e+01", "2.06332x4e+01"), "not a number"),
    (WRDATA.replace(" -2.3519157e+01\n", "\n"), "line 4: 2 numbers under 3 columns"),
    (WRDATA.replace("1.9613902e+01", "nan"), "not finite"),
    (WRDATA.replace("2.5000000e+09", "2.0000000e+09"), "falls"),
    (WRDATA.replace("gain_db", "gain"), "no column gain_db"),
    (WRDATA.splitlines()[0] + "\n", "holds 0 data lines"),
])
def test_wrdata_garbled(tmp_path, text, says):
    with pytest.raises(plots.PlotError, match=says):
        plots.read_wrdata(write(tmp_path, "ac.dat", text), ["gain_db", "s11_db"])


def test_missing_run_exits_non_zero(tmp_path, capsys):
    # a good values.csv at every corner, so that the missing run is what fails
    every = "row,where,value,unit,netlist\n" + "".join(
        f"{row},{corner},1.0,dB,schematic\n" for row in ("tx_il", "main_tx") for corner in plots.CORNERS)
    values = write(tmp_path, "values.csv", every)
    assert plots.main(["--reuse", "--out", str(tmp_path), "--doc", str(tmp_path), "--values", str(values)]) == 1
    assert "no data file" in capsys.readouterr().err


#--- values.csv ----------------------------------------------------------------

def test_values_by_row_and_corner(tmp_path):
    found, netlists = plots.read_values(write(tmp_path, "values.csv", VALUES), ["tx_il", "main_tx"], CORNERS)
    assert found["tx_il"] == {"tt": [0.912356], "ss_hot": [1.15199]}
    assert found["main_tx"]["tt"] == [0.910067, 0.910066]
    assert netlists == {"schematic"}


def test_values_missing_row(tmp_path):
    text = "".join(line + "\n" for line in VALUES.splitlines() if not line.startswith("main_tx"))
    with pytest.raises(plots.PlotError, match="holds no row main_tx"):
        plots.read_values(write(tmp_path, "values.csv", text), ["tx_il", "main_tx"], CORNERS)


def test_values_missing_corner(tmp_path):
    text = VALUES.replace("main_tx,ss_hot,", "main_tx,ss_cold,")
    with pytest.raises(plots.PlotError, match="main_tx has no value at ss_hot"):
        plots.read_values(write(tmp_path, "values.csv", text), ["tx_il", "main_tx"], CORNERS)


def test_values_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="no values file"):
        plots.read_values(tmp_path / "values.csv", ["tx_il"], CORNERS)


def test_values_garbled(tmp_path):
    text = VALUES.replace("0.912356", "0.91x")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_values(write(tmp_path, "values.csv", text), ["tx_il", "main_tx"], CORNERS)


#--- Netlist source ------------------------------------------------------------

def test_netlist_source(tmp_path):
    cells = write(tmp_path, "cells.spice", "* The cells of bench rx_band\n* trsw, extracted by Magic\n"
                  ".subckt trsw A B\n.ends trsw\n* clamp, extracted by the project\n* lna\n")
    assert plots.netlist_source(cells) == "extracted core (trsw, clamp), other cells from schematic"
    assert plots.netlist_source(write(tmp_path, "plain.spice", "* lna\n")) == "schematic"
