"""Block testbench control blocks run on known waveforms"""

import re

from hacklet import spice

BENCHES = spice.ROOT / "benches" / "blocks"


def control_block(deck):
    text = (BENCHES / deck).read_text()
    match = re.search(r"^\.control\b.*?^\.endc\b", text, re.S | re.M)
    assert match, f"{deck} has no control block"
    return match.group(0)


def run(tmp_path, title, netlist, control):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    deck = tmp_path / "known.sp"
    deck.write_text(f"{title}\n.include header.spice\n{netlist}\n{control}\n.end\n")
    return spice.measures(spice.run(deck, tmp_path, timeout=300))
