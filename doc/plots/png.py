"""Saves a figure as a small PNG: a palette of 128 colours keeps a line plot well under 60 kB."""
from io import BytesIO
from pathlib import Path

from PIL import Image


def save(figure, out):
    buffer = BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=128).save(out, optimize=True)


def finish(figure, name):
    """Lays out a figure, saves it as doc/plots/NAME, and closes it."""
    import matplotlib.pyplot as plt

    figure.tight_layout()
    out = Path(__file__).resolve().parent / name
    save(figure, out)
    plt.close(figure)
    print(out)
