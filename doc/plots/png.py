"""Saves a figure as a small PNG: a palette of 128 colours keeps a line plot well under 60 kB."""
from io import BytesIO

from PIL import Image


def save(figure, out):
    buffer = BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=128).save(out, optimize=True)
