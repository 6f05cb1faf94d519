import subprocess
import sys
from pathlib import Path

import pytest

from fukat import netlist

ROOT = Path(__file__).resolve().parent.parent


def test_cat_stacks_match_their_generator():
    subprocess.run([sys.executable, str(ROOT / "netlist" / "fukat_preamp_cat.py"), "--check"], check=True)


def test_every_pmos_well_on_vdda():
    for path in (ROOT / "netlist").glob("fukat_*.spice"):
        if path.name == "fukat_buffer.spice":
            continue
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].upper().startswith("X") and len(fields) > 5 and "pfet" in fields[5]:
                assert fields[4] == "vdda", f"{path.name}: {fields[0]} well on {fields[4]}"


def test_no_multiplier_on_own_subcircuits():
    for path in (ROOT / "netlist").glob("*.spice"):
        for line in path.read_text().splitlines():
            if line.upper().startswith("X") and " m=" in line.lower():
                pytest.fail(f"{path.name}: m= on {line.split()[0]}")


def test_every_mosfet_has_junction_areas():
    for path in (ROOT / "netlist").glob("fukat_*.spice"):
        text = netlist.resolve(path.read_text())
        for line in text.splitlines():
            if line.upper().startswith("X") and "fet_01v8" in line:
                for key in ("ad=", "as=", "pd=", "ps="):
                    assert key in line, f"{path.name}: {line.split()[0]} has no {key}"


def test_identification_pick_and_cat_sizes_agree_with_the_netlist():
    import tomllib
    result = tomllib.loads((ROOT / "cdi" / "result.toml").read_text())
    sizes = netlist.parameters((ROOT / "netlist" / "fukat_preamp.spice").read_text())
    assert result["pick"].startswith("fukat_preamp.XBLEED")
    assert result["cat"]["netlist_agrees"] is True
    assert result["cat"]["main_width"] == pytest.approx(sizes["main_width"])
    assert result["cat"]["step_width"] == pytest.approx(sizes["step_width"])
    table = (ROOT / "cdi" / "sensitivity.csv").read_text()
    assert result["pick"].split(".")[1] + ",fukat_preamp," in table
