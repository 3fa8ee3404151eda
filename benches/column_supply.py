#!/usr/bin/env python3
# column supply: a power or idle deck on the joined column netlist

import os
import re
import sys
from pathlib import Path

from balpix import MeasurementError
from balpix.bench import corner_from_environment, run_ngspice, write_spiceinit
from balpix.column import instantiated, joined_netlist, kit_cells, subcircuits, supply_deck
from balpix.decks import ROOT

KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def kit_library():
    if not KIT_CELLS.is_file():
        raise MeasurementError(f"missing kit cell netlist {KIT_CELLS}")
    return KIT_CELLS.read_text()


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: column_supply.py DECK")
    deck_path = ROOT / sys.argv[1]
    corner = corner_from_environment()
    folder = corner.folder
    write_spiceinit(folder)

    # Join the drawn arrays' parallel fingers
    netlist, netlist_text = joined_netlist(corner, corner.header.read_text(), "supply bench")

    # Kit cells that the counter uses and the netlist does not hold
    counter = ROOT / "build/counter_gates.sp"
    if not counter.is_file():
        raise MeasurementError(f"missing {counter}; run make logic")
    counter_text = counter.read_text()
    needed = instantiated(counter_text) - subcircuits(counter_text) - subcircuits(netlist_text)
    cells = folder / "kit_cells.sp"
    cells.write_text(kit_cells(kit_library(), needed))

    # Run the deck and print its figures
    deck = supply_deck(deck_path.read_text(), [corner.header, netlist, ROOT / "circuits/pixel_col.sp",
                                               counter, cells])
    print(f"{deck_path.name} at {corner.name} on the joined netlist", flush=True)
    log = run_ngspice(folder, deck_path.stem, deck)
    figures = [line.strip() for line in log.splitlines() if FIGURE.match(line.strip())]
    if not figures:
        raise MeasurementError(f"{deck_path.name} printed no figures")
    for line in figures:
        print(line)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"column supply failed: {error}", file=sys.stderr)
        sys.exit(1)
