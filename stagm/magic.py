import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit

GRID = 0.005


class MagicError(RuntimeError):
    pass


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def tcl(self):
        return " ".join(f"{snap(v)}um" for v in (self.x0, self.y0, self.x1, self.y1))


def read_mag(path):
    """Rectangles of a .mag file by layer, in um."""
    text = Path(path).read_text()
    if not text.startswith("magic"):
        raise MagicError(f"{path} is not a Magic layout")
    scale = GRID * 2
    match = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    if match:
        scale = 0.01 * int(match.group(1)) / int(match.group(2))
    layers = {}
    layer = None
    for line in text.splitlines():
        if line.startswith("<< ") and line.endswith(" >>"):
            layer = line[3:-3]
            continue
        if line.startswith("rect ") and layer:
            x0, y0, x1, y1 = (int(v) * scale for v in line.split()[1:5])
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return layers


def layer(layers, name, path):
    if not layers.get(name):
        raise MagicError(f"{path} has no {name}")
    return layers[name]


def shapes(rects):
    """Bounding boxes of the groups of touching rectangles."""
    groups = []
    for rect in rects:
        joined = [g for g in groups if any(rect.touches(r) for r in g)]
        merged = [rect]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    boxes = []
    for group in groups:
        box = group[0]
        for rect in group[1:]:
            box = box.union(rect)
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.x0, b.y0))


def run(name, body, folder, kit_name="sky130A", expect=()):
    """Run Tcl in batch Magic inside folder; any Tcl error or a missing output fails."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(
        "if {[catch {\n" + body + "\n} message]} {\n"
        "    puts \"stagm-error: $message\"\n"
        "} else {\n"
        "    puts \"stagm-done\"\n"
        "}\n"
        "quit -noprompt\n")
    for output in expect:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc(kit_name)), script.name],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False)
    transcript = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(transcript)
    errors = [line for line in transcript.splitlines() if line.startswith("stagm-error")]
    if errors or "stagm-done" not in transcript:
        raise MagicError(f"magic failed on {script}: " + (errors[0] if errors else f"no end mark, exit {result.returncode}"))
    missing = [output for output in expect if not (folder / output).is_file()]
    if missing:
        raise MagicError(f"magic did not write {', '.join(missing)} in {folder}")
    return transcript
