"""Renders a list of ImageMagick draw primitives and text labels into a small PNG (the docs' plots)."""
import subprocess


def render(path, width, height, draw, text, colours=16):
    args = ["convert", "-size", f"{width}x{height}", "xc:white", "-draw", " ".join(draw), "-font", "DejaVu-Sans",
            "-pointsize", "12", "-fill", "black"]
    for x, y, s in text:
        args += ["-annotate", f"+{x:.0f}+{y:.0f}", s]
    args += ["-strip", "-colors", str(colours), path]
    subprocess.run(args, check=True)
