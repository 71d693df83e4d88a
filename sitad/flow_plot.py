"""Routed logic plot"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a routed DEF with KLayout")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--lef", type=Path, action="append", required=True)
    parser.add_argument("--size", type=int, default=500)
    args = parser.parse_args(argv)
    for path in [args.def_file, *args.lef]:
        if not path.is_file():
            print(f"missing {path}", file=sys.stderr)
            return 1

    # Read the DEF over the kit's LEFs
    options = db.LoadLayoutOptions()
    options.lefdef_config.lef_files = [str(path) for path in args.lef]
    options.lefdef_config.read_lef_with_def = False
    view = lay.LayoutView()
    view.load_layout(str(args.def_file), options, True)
    view.max_hier()
    view.zoom_fit()

    # Draw it
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.size, args.size)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
