"""Known-answer tests of the datasheet's performance table, from synthetic sign-off folders."""
import pytest

from hogback import datasheet

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def folder(tmp_path, name, lines, table=HEADER):
    spec = tmp_path / name / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    (spec / "table.md").write_text(table)


def row(text, about):
    line = next(line for line in text.splitlines() if line.startswith(f"| {about} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_min_typ_max_of_a_3sigma_row_and_an_at_row(tmp_path):
    folder(tmp_path, "hogback", [
        "spo_mismatch,\"tt, 3sigma of 30 samples\",-20,ps,configured",
        "spo_mismatch,\"tt, 3sigma of 30 samples\",16,ps,configured",
        "spo_mismatch,\"ss_cold, 3sigma of 30 samples\",-31.97,ps,configured",
        "spo_mismatch,\"ss_cold, 3sigma of 30 samples\",30.44,ps,configured",
        "vco_low,tt temp=-40 vdd=1.62,600,MHz,configured",
        "vco_low,ss_hot temp=85 vdd=1.98,695,MHz,configured",
    ], HEADER + "| VCO frequency at a control voltage of 0.5 V, at both ends of the supply and temperature ranges "
       "| at most 850 | 695 | MHz | ss_hot temp=85 vdd=1.98 | 600 | 695 | met on the schematic |\n")
    folder(tmp_path, "cpcore", [])
    text = datasheet.performance(tmp_path)
    spo = row(text, "static phase offset of PFD, pump and filter held at the corner's lock voltage, mean +-3 sigma")
    assert spo[1] == "tt, ss_cold; 30 mismatch samples each, mean +- 3 sigma"
    assert spo[2:6] == ["-31.97", "-2", "30.44", "ps"]   # Typ: the mean at tt, (-20 + 16) / 2
    assert spo[8] == "not in the run's table"
    vco = row(text, "VCO frequency at a control voltage of 0.5 V, at both ends of the supply and temperature ranges")
    assert vco[1] == "tt, ss_hot; each at -40 and 85 C, 1.62 and 1.98 V"
    assert vco[2:5] == ["600", "", "695"]                 # no run at tt's own 1.8 V and 27 C
    assert vco[8] == "met"


def test_a_missing_values_file_fails(tmp_path):
    folder(tmp_path, "cpcore", [])
    with pytest.raises(SystemExit, match="values.csv is missing"):
        datasheet.performance(tmp_path)
