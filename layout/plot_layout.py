#!/usr/bin/env python3
"""Tokap layout plot"""

import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PLOT.png")
    source, target = sys.argv[1:]

    # Draw every level of the hierarchy, fitted to the cell
    print(f"plot_layout: reading {source}", flush=True)
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1400, 420)
    print(f"plot_layout: wrote {target}", flush=True)


if __name__ == "__main__":
    main()
