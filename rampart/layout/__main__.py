# Layout writer
"""Writes build/gds/CELL.gds for each cell named, or for every generator."""

import sys
from pathlib import Path

from rampart.layout.cells import GENERATORS


def main(arguments):
    if arguments == ["--list"]:
        print(" ".join(sorted(GENERATORS)))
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


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
