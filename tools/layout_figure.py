import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402


def main():
    p = argparse.ArgumentParser(description="The first stage's picture: the whole block beside its two pin views.")
    p.add_argument("whole")
    p.add_argument("right")
    p.add_argument("left")
    p.add_argument("-o", "--out", required=True)
    a = p.parse_args()

    whole, right, left = (mpimg.imread(path) for path in (a.whole, a.right, a.left))
    fig = plt.figure(figsize=(9.0, 7.0), dpi=110)
    grid = fig.add_gridspec(2, 2, width_ratios=[1.0, 2.3], height_ratios=[1, 1])
    panels = [(grid[:, 0], whole, "tafbridge_fs, 191.5 um x 629.3 um (nofill hidden)"),
              (grid[0, 1], right, "pins on the top edge, right: side 1 and shared nets (Metal4)"),
              (grid[1, 1], left, "pins on the top edge, left: side 2 nets (Metal4)")]
    for place, image, title in panels:
        axis = fig.add_subplot(place)
        axis.imshow(image)
        axis.set_title(title, fontsize=8)
        axis.axis("off")
    fig.tight_layout()
    fig.savefig(a.out)


if __name__ == "__main__":
    main()
