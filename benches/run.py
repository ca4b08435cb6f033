#!/usr/bin/env python3
"""Run a block bench by hand at one corner"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/work/DECK-CORNER)")
    parser.add_argument("--cells", nargs="*", help="circuit files to include (default: every circuits/*.sp but lane.sp)")
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed")
    args = parser.parse_args()

    deck = Path(args.deck)
    lines = deck.read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    cells = args.cells if args.cells is not None else [
        str(path) for path in sorted((spice.ROOT / "circuits").glob("*.sp")) if path.name != "lane.sp"]
    includes = "".join(f".include {Path(cell).resolve()}\n" for cell in cells)
    header = spice.header(args.corner, mismatch=args.seed is not None, seed=args.seed or 1)
    folder = Path(args.dir or spice.ROOT / "build" / "work" / f"{deck.stem}-{args.corner}")

    # assemble and run
    print(f"running {deck} at {args.corner} in {folder}", flush=True)
    log = spice.run(f"{title}\n{header}{includes}{body}\n", folder, deck.stem)
    for name, value in spice.measures(log).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
