# Layout writer
"""Writes build/gds/CELL.gds for each cell named, or for every generator.

    python -m rampart.layout --list [CONFIGURATION]

lists the cells that have a generator, or those of a sign-off configuration's library.
"""

import sys
import tomllib
from pathlib import Path

from rampart.layout.cells import GENERATORS


def main(arguments):
    if arguments[:1] == ["--list"]:
        print(" ".join(listed(arguments[1:])))
        return 0
    output = Path("build/gds")
    output.mkdir(parents=True, exist_ok=True)
    names = arguments or sorted(GENERATORS)
    for name in names:
        if name not in GENERATORS:
            print(f"layout: no generator for {name}", file=sys.stderr)
            return 2
        print(f"layout: drawing {name}")
        canvas = GENERATORS[name]()
        path = output / f"{name}.gds"
        temporary = path.with_name(path.stem + ".part.gds")
        canvas.write(temporary)
        temporary.replace(path)
        print(f"layout: wrote {path}")
    return 0


def listed(configurations):
    """Return the cells that have a generator, or, given a sign-off configuration, those of its library."""
    if not configurations:
        return sorted(GENERATORS)
    with open(configurations[0], "rb") as file:
        cells = tomllib.load(file)["library"]["cells"]
    return sorted(name for name in GENERATORS if name in cells)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
