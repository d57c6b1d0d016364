import re
from pathlib import Path

ROOT = Path(__file__).parent.parent


def netlist_lines(path, renames):
    lines = set()
    for line in (ROOT / path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not re.match(r"^[xc]", line, re.IGNORECASE) or line.startswith("celectrode"):
            continue
        words = [renames.get(word, word) for word in line.split()]
        lines.add(" ".join(words))
    return lines


def test_stability_bench_repeats_the_core_and_top_level_wiring():
    # The stability bench places the blocks one by one to insert its probes. Apart from the
    # probe nodes and its wire-load estimates it must hold exactly the instances of tia_core
    # and esscat.
    bench = netlist_lines("benches/stability.inc", {"ap_load": "ap", "an_load": "an", "vctl_load": "vctl"})
    core = netlist_lines("cells/tia_core.spice", {"vss": "0", "drive": "drive_load"})
    top = {line for line in netlist_lines("cells/esscat.spice", {"vss": "0"})
           if not line.startswith("xcore")}
    bench = {line for line in bench if not line.startswith(("coutp", "coutn", "cw"))}
    assert bench == core | top
