"""Draws doc/img/bandgap_layout.png from the bandgap's GDS: $PYTHON_EXE doc/img/bandgap_layout.py GDS PNG"""

import sys

import klayout.lay as lay


def main(arguments):
    if len(arguments) != 2:
        print("usage: bandgap_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = arguments
    view = lay.LayoutView()
    try:
        view.load_layout(gds, True)
    except RuntimeError as error:
        print(f"bandgap_layout: '{gds}' cannot be read: {error}", file=sys.stderr)
        return 1
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 2400, 760)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
