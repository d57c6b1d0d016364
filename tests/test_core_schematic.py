import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("core_schematic", ROOT / "benches/core_schematic.py")
core_schematic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_schematic)


def test_schematic_files_come_ahead_of_the_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = core_schematic.deck(Path("benches/noise_a.sp")).splitlines()
    assert lines[0].startswith("noise_a_schematic:")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    netlist = includes.index("/run/cells.spice")
    core = [includes.index(str(ROOT / name)) for name in core_schematic.CORE_SCHEMATIC]
    assert includes.index("/run/header.spice") < min(core) and max(core) < netlist
    assert lines.index("op") < lines.index("let core_dp_v = v(xdut.xcore.xamp.dp)")


def test_deck_without_its_title_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(core_schematic, "ROOT", tmp_path)
    (tmp_path / "noise_a.sp").write_text("some other deck\n.control\nop\n.endc\n")
    with pytest.raises(SystemExit, match="title line"):
        core_schematic.deck(Path("noise_a.sp"))
