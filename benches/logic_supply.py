#!/usr/bin/env python3
# ============================================================================
# logic_supply.py    Supply current after calibration, the logic's share counted
# ============================================================================
"""Supply current less the outputs after calibration, with the routed logic's
own current counted as the kit's transistor cells.

Run by signoff as the command of bench logic_supply, which sets SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner's parameters. The cal deck
gives the analog supply after DONE with the logic as XSPICE gates, which draw
nothing. benches/logic_cells.sp then runs the routed logic alone as the kit's
transistor cells with CLK running, and its current with the clock gate closed
is added. A whole calibration with the logic as transistors did not finish in
20 minutes of ngspice, so the two are run apart.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from model_bench import HEADER, BenchError, adapted, run, values  # noqa: E402


def kit_cells():
    kit = os.environ.get("PDK_ROOT")
    path = Path(kit or "", "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not kit or not path.is_file():
        raise BenchError(f"no kit cell library at {path}")
    return path


def logic_deck():
    """benches/logic_cells.sp with the corner's models and the kit's cells."""
    lines = (ROOT / "benches" / "logic_cells.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            line = f".include {(ROOT / 'benches' / match[1]).resolve()}"
        body.append(line)
    return "\n".join([lines[0], f".include {HEADER}", f".include {kit_cells()}", *body]) + "\n"


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if key not in os.environ:
            sys.exit(f"logic_supply: {key} is not set; signoff runs this bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        analog = values(run(folder, "cal", adapted("cal.sp")), ["idd_ua", "code"])
        names = ["gated_ua", "search_ua", "gated_b7", "gated_b6", "gated_hold", "search_b7", "search_b6",
                 "search_hold"]
        logic = values(run(folder, "logic", logic_deck()), names)
    except BenchError as error:
        sys.exit(f"logic_supply: {error}")

    # The logic must hold the reset code while gated and start the search
    levels = [logic[name] > vdd / 2 for name in names[2:]]
    if levels != [False, True, False, True, False, True]:
        sys.exit(f"logic_supply: the logic did not hold code 67 and then start the search "
                 f"(bits 7 and 6 and HOLD: {levels[:3]} gated, {levels[3:]} searching); "
                 f"see {folder / 'logic.log'}")

    print(f"code = {analog['code']:.0f}")
    print(f"analog_ua = {analog['idd_ua']:.4f}")
    print(f"logic_gated_ua = {logic['gated_ua']:.4f}")
    print(f"logic_search_ua = {logic['search_ua']:.4f}")
    print(f"idd_ua = {analog['idd_ua'] + logic['gated_ua']:.4f}")


if __name__ == "__main__":
    main()
